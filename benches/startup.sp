cowbiq bias start-up after power-down release and after a supply ramp
.include spice/cowbiq_core.spice

* The bias is read as the drop across RB in the beta multiplier and as VCM, against an
* operating point of the same corner found from a live guess. mode 0 is that operating
* point, mode 1 releases PD at 100 ns on a steady supply, mode 2 ramps VDD from 0 over 1 us
* with PD low.
.param mode=0

vdd  vdd  0 pwl(0 {mode == 2 ? 0 : vdd} 1u {vdd})
vpd  pd   0 pwl(0 {mode == 1 ? vdd : 0} 100n {mode == 1 ? vdd : 0} 100.1n 0)
vtm  tm   0 0
vinj inj  0 0
vneg neg  0 0
vqs  qsel 0 0
viref irefsup 0 1.2
iiref irefsup iref 10u
riref irefsup iref 10meg
vlo  lo 0 0
rlna rf 0 2k

xdut vdd 0 rf lo lo lo lo iref pd tm inj neg qsel outip outin outqp outqn
+ cmphi cmplo cowbiq_core
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p

* The beta multiplier also has a state with no current, so the reference operating point
* starts Newton from a live one.
.nodeset v(xdut.xbb.xbias.vbn)=0.45 v(xdut.xbb.xbias.vbp)=0.6

.option method=gear
.control
set num_threads=1

* REFERENCE
* A reference in the dead state, or far from the design's bias, fails the row: RB drops
* 80 to 135 mV and VCM sits near 0.45 V at every corner.
op
let rb_ref = v(xdut.xbb.xbias.nrb)
let vcm_ref = v(xdut.xbb.vcm)
let rb_ref_mv = rb_ref*1000
let vcm_ref_mv = vcm_ref*1000
echo "reference: RB drop $&rb_ref_mv mV, VCM $&vcm_ref_mv mV"
set rb_ref = $&rb_ref
set vcm_ref = $&vcm_ref
set alive = 1
if rb_ref lt 0.02 or rb_ref gt 0.2 or vcm_ref lt 0.3 or vcm_ref gt 0.6
  echo "the reference operating point is not a live bias"
  set alive = 0
end

* TRANSIENTS
* Settled means the RB drop within 5 % of the reference and VCM within 10 mV of it from
* then on. A bias that never settles reads as the whole time left after its event.
set worst = 0
foreach m 1 2
  alterparam mode=$m
  reset
  if $m = 1
    tran 1n 3u
    let tevent = 100e-9
  else
    * the ramp starts from a dead circuit, every node at 0 V
    tran 1n 3u uic
    let vsupply = v(vdd)
    let v90 = 0.9*vsupply[length(vsupply)-1]
    let tevent = -1
    meas tran tevent when v(vdd)=$&v90 rise=1
    if tevent lt 0
      let tevent = 0
    end
  end
  let ib = v(xdut.xbb.xbias.nrb)
  let vc = v(xdut.xbb.vcm)
  let outside = (abs(ib/{$rb_ref}-1) gt 0.05) or (abs(vc-$vcm_ref) gt 0.01)
  let tlast = vecmax(time*outside)
  let tend = time[length(time)-1]
  let tl_ns = (tlast - tevent)*1e9
  if tl_ns lt 0
    let tl_ns = 0
  end
  if outside[length(outside)-1] = 1
    let tl_ns = (tend - tevent)*1e9
  end
  let rb_mv = ib[length(ib)-1]*1000
  let vc_mv = vc[length(vc)-1]*1000
  echo "mode $m: RB drop $&rb_mv mV, VCM $&vc_mv mV at the end, settled $&tl_ns ns after the event"
  if tl_ns gt $worst
    set worst = $&tl_ns
  end
end
if $alive = 0
  set worst = 3000
end
echo "bias_ns = $worst"
.endc
.end
