cowbiq model parameters: test mode, a step of positive test current
.include spice/cowbiq_core.spice

vdd  vdd  0 {vdd}
vpd  pd   0 0
vtm  tm   0 {vdd}
vinj injs 0 pwl(0 0 20n 0 20.1n {vdd})
rinj injs inj 100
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
chi cmphi 0 10f
clo cmplo 0 10f

* mixer open in test mode
.param ain=0 sb=1 rnoisy=1
.include benches/onstate.inc
.param srcon=0

* Reference resistor with the squares of RT at ten times its width; RT reads 0.2 % more.
xref rref 0 0 rppd w=10u l=190u
vref rref 0 0.1

.option method=gear
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save xip xin xqp xqn inip inin inqp inqn cmplo cmphi vdd#branch vref#branch
+ xdut.xwin.ip_lo xdut.xwin.ip_hi
tran 0.5n 620n
wrdata testmode.dat v(xip) v(xin) v(xqp) v(xqn) v(inip) v(inin) v(inqp) v(inqn) v(cmplo) v(cmphi) i(vdd) i(vref) v(xdut.xwin.ip_lo) v(xdut.xwin.ip_hi)
.endc
.end
