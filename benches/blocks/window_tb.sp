window block bench: edges of the self-test window against a slow differential ramp

* vcm is the VCM of the bias block at tt (0.47 V at slow). The deck sets it after signoff's
* parameters, so change it here to run another corner.
.param vcm=0.42
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCE
* VNREF comes from the injector's own diode, with the injector idle.
vdd vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref_pin 10u
vcm vcm 0 {vcm} ac 1
* The injector has its own supply, so IDD is the window alone.
vdd_inj vdd_inj 0 {vdd}
xinj vdd_inj 0 iref_pin vdd_inj 0 0 vcm vcm vcm vcm vnref injector

* CONTROL, driven through 1 kOhm
vten ten_drive 0 pwl(0 {vdd} 1 {vdd})
vqsel qsel_drive 0 pwl(0 0 1 0)
vinjneg injneg_drive 0 pwl(0 0 1 0)
rten ten_drive ten 1k
rqsel qsel_drive qsel 1k
rinjneg injneg_drive injneg 1k

* TIA OUTPUTS
* The ramp is the wanted differential d. sign_i and sign_q set which output of
* each channel goes up, the unselected channel gets the opposite sign so that a
* wrong mux selection fails. Each output has the 160 ohm or so of a TIA half ahead of Ro.
vramp ramp 0 pwl(0 0.15 1u 0.15 21u 0.42 41u 0.15)
vsign_i sign_i 0 pwl(0 1 1 1)
vsign_q sign_q 0 pwl(0 -1 1 -1)
bdrv_ip drv_ip 0 v = v(vcm) - v(sign_i)*v(ramp)/2
bdrv_in drv_in 0 v = v(vcm) + v(sign_i)*v(ramp)/2
bdrv_qp drv_qp 0 v = v(vcm) - v(sign_q)*v(ramp)/2
bdrv_qn drv_qn 0 v = v(vcm) + v(sign_q)*v(ramp)/2
rout_ip drv_ip outip_src 160
rout_in drv_in outin_src 160
rout_qp drv_qp outqp_src 160
rout_qn drv_qn outqn_src 160
vam_ip outip_src outip 0
vam_in outin_src outin 0
vam_qp outqp_src outqp 0
vam_qn outqn_src outqn 0

xdut vdd 0 vnref ten qsel injneg outip outin outqp outqn cmphi cmplo window
chi cmphi 0 10f
clo cmplo 0 10f

* RT UNIT
* One rppd unit at the string current, to refer the edges to rppd at this corner.
irunit 0 runit 10u
xrunit runit 0 0 rppd w=1u l=9.5u

.control
set num_threads=1

* Reference: d0 = 281.7 mV, the test-mode output of the whole macro at typical
* (Zt 9.28k, It 30.4 uA).
* The second dB figure also divides out the rppd unit at this corner over its tt
* value of 2511 ohm, since the window is meant to follow rppd as Zt does.
op
let vdd_value = v(vdd)
set vdd_value = "$&vdd_value"
let runit = v(runit)/10e-6
set runit = "$&runit"
echo "rppd unit $runit ohm"
let fed_ip = -i(vam_ip)*1e6
let fed_in = -i(vam_in)*1e6
let idd_on = -i(vdd)*1e6
echo "TEN high: fed into OUTIP $&fed_ip uA, OUTIN $&fed_in uA, IDD $&idd_on uA"

* Four selections, each a ramp up and down. The edge is the mean of the two
* crossings, which removes the comparator delay, and half their difference is shown.
* The offset is the tap minus the high output at the crossing, input-referred.
foreach qsel_text 0 1
  foreach neg_text 0 1
    let qv = $qsel_text*$vdd_value
    let nv = $neg_text*$vdd_value
    let si = (1 - 2*$neg_text)*(1 - 2*$qsel_text)
    let sq = -si
    alter @vqsel[pwl] = [ 0 $&qv 1 $&qv ]
    alter @vinjneg[pwl] = [ 0 $&nv 1 $&nv ]
    alter @vsign_i[pwl] = [ 0 $&si 1 $&si ]
    alter @vsign_q[pwl] = [ 0 $&sq 1 $&sq ]
    tran 20n 41u
    let sn = 1 - 2*$neg_text
    let dsel = (1 - $qsel_text)*(v(outin) - v(outip))*sn + $qsel_text*(v(outqn) - v(outqp))*sn
    let in_lo = v(xdut.ref_lo) - v(xdut.high)
    let in_hi = v(xdut.ref_hi) - v(xdut.high)
    let half = $vdd_value/2
    let lo_up = -1
    let lo_dn = -1
    let hi_up = -1
    let hi_dn = -1
    meas tran lo_up find dsel when v(cmplo)=half rise=1
    meas tran lo_dn find dsel when v(cmplo)=half fall=1
    meas tran hi_up find dsel when v(cmphi)=half rise=1
    meas tran hi_dn find dsel when v(cmphi)=half fall=1
    let os_lo_up = 0
    let os_lo_dn = 0
    let os_hi_up = 0
    let os_hi_dn = 0
    meas tran os_lo_up find in_lo when v(cmplo)=half rise=1
    meas tran os_lo_dn find in_lo when v(cmplo)=half fall=1
    meas tran os_hi_up find in_hi when v(cmphi)=half rise=1
    meas tran os_hi_dn find in_hi when v(cmphi)=half fall=1
    let os_lo = (os_lo_up + os_lo_dn)/2*1e3
    let os_hi = (os_hi_up + os_hi_dn)/2*1e3
    if (lo_up > 0) & (lo_dn > 0) & (hi_up > 0) & (hi_dn > 0)
      let edge_lo = (lo_up + lo_dn)/2*1e3
      let edge_hi = (hi_up + hi_dn)/2*1e3
      let skew_lo = (lo_up - lo_dn)/2*1e3
      let skew_hi = (hi_up - hi_dn)/2*1e3
      let db_lo = 20*log10(edge_lo/281.7)
      let db_hi = 20*log10(edge_hi/281.7)
      let db_lo_r = 20*log10(edge_lo/281.7*2511/$runit)
      let db_hi_r = 20*log10(edge_hi/281.7*2511/$runit)
      let units_lo = edge_lo*1e-3/(10e-6*$runit)
      let units_hi = edge_hi*1e-3/(10e-6*$runit)
      echo "EDGE qsel=$qsel_text injneg=$neg_text lo $&edge_lo mV $&db_lo dB ($&db_lo_r dB re rppd, $&units_lo units, skew $&skew_lo mV)"
      echo "EDGE qsel=$qsel_text injneg=$neg_text hi $&edge_hi mV $&db_hi dB ($&db_hi_r dB re rppd, $&units_hi units, skew $&skew_hi mV)"
      echo "OFFSET qsel=$qsel_text injneg=$neg_text lo $&os_lo mV hi $&os_hi mV"
    else
      echo "EDGE qsel=$qsel_text injneg=$neg_text MISSING lo_up $&lo_up lo_dn $&lo_dn hi_up $&hi_up hi_dn $&hi_dn"
    end
  end
end

* Settling. d is 282 mV when TEN rises at 1 us, steps to +2.5 dB at 3 us and to
* -2.6 dB at 5 us, and returns to 282 mV at 7 us with INJNEG and the sign of the
* I channel flipped together. At 9 us QSEL selects the Q channel, which reads -d,
* so CMPLO must fall. The levels scale with rppd, so the overdrive is about 6%
* of the edge at every corner. Each figure is the time from the event to the
* last crossing of either output, and the final states follow.
let d_mid = 0.282*$runit/2511
let d_above = 1.333*d_mid
let d_below = 0.741*d_mid
alter @vqsel[pwl] = [ 0 0 9u 0 9.001u $vdd_value ]
alter @vinjneg[pwl] = [ 0 0 7u 0 7.001u $vdd_value ]
alter @vsign_i[pwl] = [ 0 1 7u 1 7.001u -1 ]
alter @vsign_q[pwl] = [ 0 -1 7u -1 7.001u 1 ]
alter @vten[pwl] = [ 0 0 1u 0 1.001u $vdd_value ]
alter @vramp[pwl] = [ 0 $&d_mid 3u $&d_mid 3.001u $&d_above 5u $&d_above 5.001u $&d_below 7u $&d_below 7.001u $&d_mid ]
tran 2n 11u
let half = $vdd_value/2
let lo_off = -1
let hi_off = -1
meas tran lo_off find v(cmplo) at=0.9u
meas tran hi_off find v(cmphi) at=0.9u
echo "TEN low, d inside the window: CMPLO $&lo_off V, CMPHI $&hi_off V"
foreach event 1 3 5 7 9
  let t_start = $event*1e-6
  let t_stop = t_start + 2e-6
  let t_lo = t_start
  let t_hi = t_start
  meas tran t_lo when v(cmplo)=half cross=last from=$&t_start to=$&t_stop
  meas tran t_hi when v(cmphi)=half cross=last from=$&t_start to=$&t_stop
  let settle = (t_lo - t_start)*1e9
  if t_hi > t_lo
    let settle = (t_hi - t_start)*1e9
  end
  let t_end = t_stop - 0.1e-6
  let lo_end = -1
  let hi_end = -1
  meas tran lo_end find v(cmplo) at=$&t_end
  meas tran hi_end find v(cmphi) at=$&t_end
  echo "SETTLE event at $event us: $&settle ns, then CMPLO $&lo_end V, CMPHI $&hi_end V"
end

* Receive mode: TEN low, DC current and capacitance on each output
alter @vten[pwl] = [ 0 0 1 0 ]
alter @vinjneg[pwl] = [ 0 0 1 0 ]
alter @vsign_i[pwl] = [ 0 1 1 1 ]
alter @vsign_q[pwl] = [ 0 -1 1 -1 ]
op
let fed_ip = -i(vam_ip)*1e9
let fed_in = -i(vam_in)*1e9
let fed_qp = -i(vam_qp)*1e9
let fed_qn = -i(vam_qn)*1e9
let idd_off = -i(vdd)*1e9
echo "TEN low: fed into OUTIP $&fed_ip nA, OUTIN $&fed_in nA, OUTQP $&fed_qp nA, OUTQN $&fed_qn nA, IDD $&idd_off nA"
ac lin 1 10meg 10meg
let c_ip = imag(i(vam_ip)/v(outip))/(2*pi*10e6)*1e15
let c_in = imag(i(vam_in)/v(outin))/(2*pi*10e6)*1e15
let c_qp = imag(i(vam_qp)/v(outqp))/(2*pi*10e6)*1e15
let c_qn = imag(i(vam_qn)/v(outqn))/(2*pi*10e6)*1e15
echo "TEN low: cap OUTIP $&c_ip fF, OUTIN $&c_in fF, OUTQP $&c_qp fF, OUTQN $&c_qn fF"
.endc

.end
