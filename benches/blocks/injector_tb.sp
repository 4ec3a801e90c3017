injector block bench: test currents into the four TIA inputs held at VCM

* vcm is the VCM of the bias block at tt (0.47 V at slow). The deck sets it after signoff's
* parameters, so change it here to run another corner.
.param vcm=0.42
.option method=gear reltol=1e-4
.option noinit

* SUPPLIES
vdd vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref_pin 10u

* CONTROL, driven through 1 kOhm
* The PWL parts are for the settling run at the end, the operating points use dc.
vten ten_drive 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
vinjen injen_drive 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
vinjneg injneg_drive 0 dc 0 pwl(0 0 3u 0 3.001u {vdd})
rten ten_drive ten 1k
rinjen injen_drive injen 1k
rinjneg injneg_drive injneg 1k

* TIA INPUTS HELD AT VCM
* Each input has its own 0 V ammeter, so the current into an input is -i(vhold_x).
vcm vcm 0 {vcm} ac 1
vhold_ip vcm inip 0
vhold_in vcm inin 0
vhold_qp vcm inqp 0
vhold_qn vcm inqn 0

xdut vdd 0 iref_pin ten injen injneg inip inin inqp inqn vnref injector

.control
set num_threads=1
echo "case        I(INIP)uA   I(ININ)uA   I(INQP)uA   I(INQN)uA   IDD uA"

* INJNEG low
op
let vdd_value = v(vdd)
set vdd_value = "$&vdd_value"
let iip = -i(vhold_ip)*1e6
let iin = -i(vhold_in)*1e6
let iqp = -i(vhold_qp)*1e6
let iqn = -i(vhold_qn)*1e6
let idd = -i(vdd)*1e6
echo "injneg=0    $&iip  $&iin  $&iqp  $&iqn  $&idd"
print v(iref_pin) v(vnref)
let avg_it = (iip - iin + iqp - iqn)/4
let err_pct = (avg_it/30 - 1)*100
echo "injneg=0 mean |It| $&avg_it uA, $&err_pct % from 3 x IREF"

* INJNEG high
alter vinjneg dc = $vdd_value
op
let iip = -i(vhold_ip)*1e6
let iin = -i(vhold_in)*1e6
let iqp = -i(vhold_qp)*1e6
let iqn = -i(vhold_qn)*1e6
let idd = -i(vdd)*1e6
echo "injneg=1    $&iip  $&iin  $&iqp  $&iqn  $&idd"
let avg_it = (-iip + iin - iqp + iqn)/4
let err_pct = (avg_it/30 - 1)*100
echo "injneg=1 mean |It| $&avg_it uA, $&err_pct % from 3 x IREF"

* INJEN low, currents in nA
alter vinjneg dc = 0
alter vinjen dc = 0
op
let iip = -i(vhold_ip)*1e9
let iin = -i(vhold_in)*1e9
let iqp = -i(vhold_qp)*1e9
let iqn = -i(vhold_qn)*1e9
let idd = -i(vdd)*1e9
echo "injen=0 nA  $&iip  $&iin  $&iqp  $&iqn  $&idd"

* TEN low, currents in nA
alter vinjen dc = $vdd_value
alter vten dc = 0
op
let iip = -i(vhold_ip)*1e9
let iin = -i(vhold_in)*1e9
let iqp = -i(vhold_qp)*1e9
let iqn = -i(vhold_qn)*1e9
let idd = -i(vdd)*1e9
echo "ten=0 nA    $&iip  $&iin  $&iqp  $&iqn  $&idd"

* Capacitance on each input with TEN low, from the AC current at 10 MHz
ac lin 1 10meg 10meg
let cip = imag(i(vhold_ip))/(2*pi*10e6)*1e15
let cin = imag(i(vhold_in))/(2*pi*10e6)*1e15
let cqp = imag(i(vhold_qp))/(2*pi*10e6)*1e15
let cqn = imag(i(vhold_qn))/(2*pi*10e6)*1e15
echo "ten=0 cap fF $&cip  $&cin  $&cqp  $&cqn"

* Settling: TEN and INJEN rise together at 1 us, INJNEG rises at 3 us, and INJEN
* drops at 5 us and returns at 6 us. Each time runs from the event until the
* current last leaves a band of 1% of 3 x IREF around its final value.
tran 1n 8u
let iip = -i(vhold_ip)
let iin = -i(vhold_in)
foreach event 1 3 6
  let t_event = $event*1e-6
  let t_final = t_event + 1.9e-6
  foreach input iip iin
    let i_final = 0
    meas tran i_final find $input at=$&t_final
    let outside = abs($input - i_final) - 0.3e-6
    let t_last = t_event
    meas tran t_last when outside=0 cross=last from=$&t_event to=$&t_final
    let settle = (t_last - t_event)*1e9
    let i_final_ua = i_final*1e6
    echo "SETTLE $input after the event at $event us: $&settle ns to $&i_final_ua uA"
  end
end
let vnref_0 = 0
meas tran vnref_0 find v(vnref) at=0.9u
let vnref_move = abs(v(vnref) - vnref_0)*1e3
let move_ten = 0
let move_injen = 0
meas tran move_ten max vnref_move from=1u to=3u
meas tran move_injen max vnref_move from=6u to=8u
echo "VNREF moves by up to $&move_ten mV after TEN and INJEN, $&move_injen mV after INJEN alone"
.endc

.end
