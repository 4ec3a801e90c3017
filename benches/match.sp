cowbiq I/Q match and output offset through the mixer on-state equivalent
.include spice/cowbiq_core.spice

vdd  vdd  0 {vdd}
vpd  pd   0 0
.param tmode=0
vtm  tm   0 {tmode*vdd}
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

* OUTPUT OFFSET
* Receive mode at the operating point. An operating point that drifted off VCM leaves the
* failing value in place.
op
let cm_err = (v(outip)+v(outin)+v(outqp)+v(outqn))/4 - v(xdut.vcm)
let os_i = 1000*(v(outip)-v(outin))
let os_q = 1000*(v(outqp)-v(outqn))
echo "offset I $&os_i mV, Q $&os_q mV, output CM $&cm_err V from VCM"
let os_worst = 999
if abs(cm_err) lt 0.02
  let os_worst = abs(os_i)
  if abs(os_q) gt os_worst
    let os_worst = abs(os_q)
  end
end
set offset = $&os_worst

* IMAGE REJECTION
* A tone on each sideband at 10 MHz from the LO. z is Q over I with the ideal quadrature
* taken out, so a perfect pair gives z = 1.
set irr = 0
set gerr = 999
set perr = 999
set sides = 0
foreach side 1 -1
  alter @is1[acphase] = 90*($side)
  alter @is3[acphase] = 180+90*($side)
  ac lin 1 10meg 10meg
  let z = (v(outqp)-v(outqn))/(v(outip)-v(outin))
  let g = mag(z)
  let p = 180/pi*cph(z) - 90*($side)
  let p = p - 360*floor((p+180)/360)
  let c = g*cos(p*pi/180)
  let irr_side = 10*log10((1+2*c+g*g)/(1-2*c+g*g))
  let g_db = 20*log10(g)
  echo "sideband $side: gain error $&g_db dB, phase error $&p deg, image rejection $&irr_side dB"
  if irr_side gt 0 and g gt 0.5 and g lt 2
    let sides = $sides + 1
    set sides = $&sides
    if $sides = 1 or irr_side lt $irr
      set irr = $&irr_side
      set gerr = $&g_db
      set perr = $&p
    end
  end
end

* Both sidebands must be measured, or the failing values stand.
if $sides = 2
  echo "irr_db = $irr"
  echo "gain_err_db = $gerr"
  echo "phase_err_deg = $perr"
else
  echo "only $sides of 2 sidebands measured"
  echo "irr_db = 0"
end
echo "offset_mv = $offset"

* TEST-MODE OFFSET
* Test mode with the injector off: the mixer is open, so the on-state switches are held
* off too, and each input sees only its own TIA.
alterparam tmode=1
alterparam srcon=0
reset
op
let cm_err = (v(outip)+v(outin)+v(outqp)+v(outqn))/4 - v(xdut.vcm)
let ts_i = 1000*(v(xip)-v(xin))
let ts_q = 1000*(v(xqp)-v(xqn))
echo "test-mode offset I $&ts_i mV, Q $&ts_q mV at the window inputs, output CM $&cm_err V from VCM"
let ts_worst = 999
if abs(cm_err) lt 0.02
  let ts_worst = abs(ts_i)
  if abs(ts_q) gt ts_worst
    let ts_worst = abs(ts_q)
  end
end
echo "offset_test_mv = $&ts_worst"
rusage time
.endc
.end
