cowbiq model parameters: mixer conversion with its LO drivers into held inputs
.include spice/cowbiq_core.spice

* vcm_op and vgb_op are the baseband operating point at this corner
.param vcm_op=0.42 vgb_op=0.72
.param irf=10u

vdd  vdd  0 {vdd}
ven  mixen 0 {vdd}
vgb  vgb  0 {vgb_op}

* LO phases, 2.0 GHz, 25 % duty, 25 ps edges, 100 ohm
vlo0   lo0s   0 pulse(0 {vdd} 0      25p 25p 100p 500p)
vlo90  lo90s  0 pulse(0 {vdd} 125p   25p 25p 100p 500p)
vlo180 lo180s 0 pulse(0 {vdd} 250p   25p 25p 100p 500p)
vlo270 lo270s 0 pulse(0 {vdd} 375p   25p 25p 100p 500p)
rlo0   lo0s   lo0   100
rlo90  lo90s  lo90  100
rlo180 lo180s lo180 100
rlo270 lo270s lo270 100

* An ideal RF current, tone 10 MHz above the LO. The LNTA's own 2k and 0.2 pF stay out:
* the on-state equivalent carries them, as the Norton resistance and in the RF node charge.
irf  0 lnta sin(0 {irf} 2.01g)
rdc  lnta 0 100meg
ccpl lnta rf 10p

* drivers, switches and the wire loads of cowbiq_core
xd0   lo0   mixen d0   vdd 0 lodrv
xd90  lo90  mixen d90  vdd 0 lodrv
xd180 lo180 mixen d180 vdd 0 lodrv
xd270 lo270 mixen d270 vdd 0 lodrv
xmix  rf d0 d90 d180 d270 vgb inip inqp inin inqn 0 mixer
cw1 rf   0 30f
cw2 inip 0 30f
cw3 inqp 0 30f
cw4 inin 0 30f
cw5 inqn 0 30f
cw6 mixen 0 40f
cw7 d0   0 10f
cw8 d90  0 10f
cw9 d180 0 10f
cw10 d270 0 10f

* TIA inputs held at the common mode, an ideal virtual ground
vip inip 0 {vcm_op}
vqp inqp 0 {vcm_op}
vin inin 0 {vcm_op}
vqn inqn 0 {vcm_op}

.option reltol=2e-3 trtol=20
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save vip#branch vin#branch vqp#branch vqn#branch vdd#branch
tran 50p 140n
wrdata mixer.dat i(vip) i(vin) i(vqp) i(vqn) i(vdd)
.endc
.end
