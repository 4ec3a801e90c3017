cowbiq model parameters: baseband through the mixer on-state equivalent
.include spice/cowbiq_core.spice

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

.param ain=1 sb=1 rnoisy=1
.include benches/onstate.inc

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let ibb = -i(vdd)
print v(xdut.vcm) v(outip) v(vgb) ibb
wrdata op.dat v(xdut.vcm) v(outip) v(outin) v(vgb) ibb

* EACH SIDEBAND
* Both differential outputs per ampere in each path
foreach side 1 -1
  alterparam sb=$side
  reset
  ac dec 40 100k 200Meg
  let hi = v(outip)-v(outin)
  let hq = v(outqp)-v(outqn)
  if $side = 1
    wrdata ac_usb.dat real(hi) imag(hi) real(hq) imag(hq)
  else
    wrdata ac_lsb.dat real(hi) imag(hi) real(hq) imag(hq)
  end
end
.endc
.end
