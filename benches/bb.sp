cowbiq baseband response through the mixer on-state equivalent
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

* OUTPUT CONDUCTANCE
* With g0run=1 both I inputs go to AC ground and a differential current drives the I
* TIA outputs ahead of Ro, so Re(Y) there is (1 + g0)/RT less the small real part of the
* Ro and Co branch. RT comes from xref, which has its squares at ten times its width and
* reads 0.2 % lower.
.param g0run=0
cg0p inip 0 {g0run ? 1 : 1e-18}
cg0n inin 0 {g0run ? 1 : 1e-18}
iyp 0 xip dc 0 ac {g0run} 0
iyn 0 xin dc 0 ac {g0run} 180
xref rref 0 0 rppd w=10u l=190u
vref rref 0 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcm_ref = v(xdut.vcm)
let in_err_mv = 1000*(v(inip)-v(xdut.vcm))
print vcm_ref in_err_mv

* worst over I and Q, upper and lower sideband
set pk = -100
set dr = 100
set at = 100
set runs = 0
foreach side 1 -1
  alterparam sb=$side
  reset
  ac dec 40 100k 100Meg
  * responses for the datasheet plots
  let hi = v(outip)-v(outin)
  let hq = v(outqp)-v(outqn)
  if $side = 1
    wrdata bb_usb.dat mag(hi) mag(hq)
  else
    wrdata bb_lsb.dat mag(hi) mag(hq)
  end
  foreach ch 1 2
    if $ch = 1
      let h = v(outip)-v(outin)
    else
      let h = v(outqp)-v(outqn)
    end
    let hm = mag(h)
    meas ac h1 find hm at=1e6
    let g = db(hm/h1)
    * A measure that fails keeps its old value, so each starts from one that fails its row.
    let gpk = 999
    let gdr = -999
    let g80 = 0
    meas ac gpk max g from=100k to=18e6
    meas ac gdr min g from=100k to=18e6
    meas ac g80 find g at=80e6
    let a80 = -g80
    if gpk gt $pk
      set pk = $&gpk
    end
    if gdr lt $dr
      set dr = $&gdr
    end
    if a80 lt $at
      set at = $&a80
    end
    let runs = $runs + 1
    set runs = $&runs
    * fn where the phase has turned 90 degrees, Q as the gain there over the gain at 100 kHz
    let ph = 180/pi*cph(h)
    meas ac ph0 find ph at=100k
    let phr = ph - ph0
    meas ac fn when phr=-90
    meas ac hfn find hm at=fn
    meas ac h0 find hm at=100k
    let qf = hfn/h0
    let fn_mhz = fn/1e6
    echo "side $side channel $ch: peak $&gpk droop $&gdr at80 $&g80 fn $&fn_mhz MHz Q $&qf"
    echo "q = $&qf"
  end
end
alterparam sb=1
alterparam ain=0
alterparam g0run=1
reset
op
let rt = 1.002*0.1/abs(i(vref))
set rtv = $&rt
ac lin 1 1e6 1e6
let g0 = $rtv*real(1/v(xip)) - 1
echo "g0 = $&g0"
* the figures stand only if both channels of both sidebands were measured
if $runs = 4
  echo "peak_db = $pk"
  echo "droop_db = $dr"
  echo "atten80_db = $at"
else
  echo "only $runs of 4 responses measured"
end
.endc
.end
