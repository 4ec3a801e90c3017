cowbiq model reference: whole circuit receiving from the start, one sideband
.include spice/cowbiq_core.spice

* sb = 1 puts the tone 10 MHz above the LO, -1 below
.param sb=1
.param irf=10u

vdd  vdd  0 {vdd}
vpd  pd   0 0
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

irf  0 lnta sin(0 {irf} {2e9+sb*10e6})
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
save outip outin outqp outqn vdd#branch
tran 50p 140n
wrdata reference.dat v(outip) v(outin) v(outqp) v(outqn) i(vdd)
.endc
.end
