cowbiq model reference: whole circuit, power-down release at 20 ns, then receiving a tone 10 MHz above the LO
.include spice/cowbiq_core.spice

.param irf=10u

vdd  vdd  0 {vdd}
vpd  pd   0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vtm  tm   0 0
vinj inj  0 0
vneg neg  0 0
vqs  qsel 0 0
viref irefsup 0 1.2
iiref irefsup iref 10u
riref irefsup iref 10meg

vlo0   lo0s   0 pulse(0 {vdd} 0      25p 25p 100p 500p)
vlo90  lo90s  0 pulse(0 {vdd} 125p   25p 25p 100p 500p)
vlo180 lo180s 0 pulse(0 {vdd} 250p   25p 25p 100p 500p)
vlo270 lo270s 0 pulse(0 {vdd} 375p   25p 25p 100p 500p)
rlo0   lo0s   lo0   100
rlo90  lo90s  lo90  100
rlo180 lo180s lo180 100
rlo270 lo270s lo270 100

irf  0 lnta sin(0 {irf} 2.01g)
rlna lnta 0 2k
clna lnta 0 0.2p
ccpl lnta rf 10p

xdut vdd 0 rf lo0 lo90 lo180 lo270 iref pd tm inj neg qsel outip outin outqp outqn
+ cmphi cmplo cowbiq_core
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p

* the same tolerances as the receive bench
.option reltol=2e-3 trtol=20

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save outip outin outqp outqn vdd vdd#branch xdut.xbb.byp
tran 50p 500n
wrdata wake.dat v(outip) v(outin) v(outqp) v(outqn) v(vdd) i(vdd) v(xdut.xbb.byp)
.endc
.end
