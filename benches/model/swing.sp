cowbiq model parameters: output swing, a 10 MHz tone through the mixer on-state equivalent at rising levels
.include spice/cowbiq_core.spice

* conv is the mixer's conversion at this corner, so each level is an RF current amplitude
.param conv=0.22
.param hold=300n

vdd  vdd  0 {vdd}
vpd  pd   0 0
vtm  tm   0 0
vinj inj  0 0
vneg neg  0 0
vqs  qsel 0 0
viref irefsup 0 1.2
iiref irefsup iref 10u
riref irefsup iref 10meg

xdut vdd 0 iref pd tm inj neg qsel inip inqp inin inqn outip outin outqp outqn cmphi cmplo
+ vgb mixen inip inin inqp inqn csi csi csq csq xip xin xqp xqn cowbiq_bb
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p

.param ain=0 sb=1 rnoisy=1
.include benches/onstate.inc

* RF amplitude 10u, 100u, 200u, 300u, 450u, 600u, 800u and 1m, each held for hold
vlvl lvl 0 pwl(0 10u {hold} 10u {hold+1n} 100u {2*hold} 100u {2*hold+1n} 200u
+ {3*hold} 200u {3*hold+1n} 300u {4*hold} 300u {4*hold+1n} 450u {5*hold} 450u
+ {5*hold+1n} 600u {6*hold} 600u {6*hold+1n} 800u {7*hold} 800u {7*hold+1n} 1m {8*hold} 1m)

* each path's share of the RF current, in the phases of the upper sideband
bl0 0 n0 i={conv}*v(lvl)*cos(2*pi*10e6*time)
bl1 0 n1 i={conv}*v(lvl)*cos(2*pi*10e6*time+pi/2)
bl2 0 n2 i={conv}*v(lvl)*cos(2*pi*10e6*time+pi)
bl3 0 n3 i={conv}*v(lvl)*cos(2*pi*10e6*time+3*pi/2)

.option method=gear
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save outip outin outqp outqn lvl
tran 0.2n 2.4u 0 0.5n
wrdata swing.dat v(outip) v(outin) v(outqp) v(outqn) v(lvl)
.endc
.end
