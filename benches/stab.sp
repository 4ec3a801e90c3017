cowbiq TIA and common-mode loop gains in receive and test mode, broken at the amplifier inputs
.include spice/cowbiq_core.spice

vdd  vdd  0 {vdd}
vpd  pd   0 0
.param tmode=0 injen=0
vtm  tm   0 {tmode*vdd}
vinj inj  0 {injen*vdd}
vneg neg  0 0
vqs  qsel 0 0
viref irefsup 0 1.2
iiref irefsup iref 10u
riref irefsup iref 10meg

xdut vdd 0 iref pd tm inj neg qsel inip inqp inin inqn outip outin outqp outqn cmphi cmplo
+ vgb mixen gip gin gqp gqn csi cgi csq cgq xip xin xqp xqn cowbiq_bb
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p

.param ain=0 sb=1 rnoisy=1
.include benches/onstate.inc

* PROBES
* Tian's two injections at each amplifier input: a series voltage and a shunt current on
* the amplifier side. All are zero except those of the loop being measured.
.param vip=0 iip=0 vin=0 iin=0 vqp=0 iqp=0 vqn=0 iqn=0 vci=0 ici=0 vcq=0 icq=0
vpip gip inip dc 0 ac {vip}
ipip 0 gip dc 0 ac {iip}
vpin gin inin dc 0 ac {vin}
ipin 0 gin dc 0 ac {iin}
vpqp gqp inqp dc 0 ac {vqp}
ipqp 0 gqp dc 0 ac {iqp}
vpqn gqn inqn dc 0 ac {vqn}
ipqn 0 gqn dc 0 ac {iqn}
vpci cgi csi dc 0 ac {vci}
ipci 0 cgi dc 0 ac {ici}
vpcq cgq csq dc 0 ac {vcq}
ipcq 0 cgq dc 0 ac {icq}
.param zrun=0
izp 0 inip dc 0 ac {zrun} 0
izn 0 inin dc 0 ac {zrun} 180

.control
set num_threads=1
op
let tia_in_err_mv = 1000*(v(inip)-v(xdut.vcm))
let out_cm_err_mv = 1000*((v(outip)+v(outin))/2-v(xdut.vcm))
print tia_in_err_mv out_cm_err_mv

* LOOPS
* Receive mode: the I channel's differential loop, both halves broken in antiphase, and
* each channel's CM loop. Test mode (mixer open, injector and window on, +It into the I
* channel): each half alone and each channel's CM loop. Every other loop stays closed.
set test_tia_pm = 999
set test_cm_pm = 999
* Loops by number: 1 the I channel's differential loop, 2 and 3 the CM loops of I and Q,
* then in test mode 4 to 7 the halves IP, IN, QP and QN and 8 and 9 the CM loops.
foreach loop 1 2 3 4 5 6 7 8 9
  if $loop = 4
    alterparam tmode=1
    alterparam injen=1
    alterparam srcon=0
  end
  set pair = 0
  set mode = receive
  if $loop gt 3
    set mode = test
  end
  if $loop = 1
    set vp = vip
    set ip = iip
    set pair = 1
    set src = vpip
    set xn = inip
    set yn = gip
  end
  if $loop = 4
    set vp = vip
    set ip = iip
    set src = vpip
    set xn = inip
    set yn = gip
  end
  if $loop = 5
    set vp = vin
    set ip = iin
    set src = vpin
    set xn = inin
    set yn = gin
  end
  if $loop = 6
    set vp = vqp
    set ip = iqp
    set src = vpqp
    set xn = inqp
    set yn = gqp
  end
  if $loop = 7
    set vp = vqn
    set ip = iqn
    set src = vpqn
    set xn = inqn
    set yn = gqn
  end
  if $loop = 2 or $loop = 8
    set vp = vci
    set ip = ici
    set src = vpci
    set xn = csi
    set yn = cgi
  end
  if $loop = 3 or $loop = 9
    set vp = vcq
    set ip = icq
    set src = vpcq
    set xn = csq
    set yn = cgq
  end

  * voltage injection
  alterparam $vp=1
  if $pair = 1
    alterparam vin=-1
  end
  reset
  ac dec 40 10k 2g
  let vx1 = v($xn)
  let vy1 = v($yn)
  let i1 = -i($src)
  set run1 = $curplot
  alterparam $vp=0
  alterparam vin=0

  * current injection
  alterparam $ip=1
  if $pair = 1
    alterparam iin=-1
  end
  reset
  ac dec 40 10k 2g
  let v2 = v($xn)
  let i2 = -i($src)
  alterparam $ip=0
  alterparam iin=0

  let det = {$run1}.i1*v2 - {$run1}.vy1*i2
  let hh = ({$run1}.i1*v2 - {$run1}.vx1*i2)/det
  let zo = v2/det
  let zi = {$run1}.vy1/{$run1}.i1
  let t = -hh*zi/(zi+zo)
  let tdb = db(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor((ph[0]+180)/360)
  meas ac t0_db find tdb at=10k

  * The least margin over every 0 dB crossing. A half broken alone in test mode sits near
  * 0 dB below a few MHz, where the CM loop takes up its common-mode part, and may cross
  * there as well as at its crossover. A loop that never reaches 0 dB keeps the failing
  * values.
  let freq = real(frequency)
  let npts = length(tdb)
  let k = 1
  let pm = -819
  let fc = 0
  let crossings = 0
  while k lt npts
    let a = tdb[k-1]
    let b = tdb[k]
    if (a gt 0 and b le 0) or (a le 0 and b gt 0)
      let fr = a/(a-b)
      let margin = 180 + ph[k-1] + fr*(ph[k]-ph[k-1])
      if crossings = 0 or margin lt pm
        let pm = margin
        let fc = freq[k-1] + fr*(freq[k]-freq[k-1])
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  let fc_mhz = fc/1e6
  echo "$mode mode, loop at $yn: $&t0_db dB at 10 kHz, crossover $&fc_mhz MHz, margin $&pm deg"
  if $loop = 1
    echo "tia_loop_db = $&t0_db"
    echo "tia_pm_deg = $&pm"
    wrdata loop_tia tdb ph
  end
  if $loop = 2
    echo "cmfb_loop_db = $&t0_db"
    echo "cmfb_pm_deg = $&pm"
    wrdata loop_cmfb tdb ph
  end
  if $loop = 3
    echo "cmfb_q_loop_db = $&t0_db"
    echo "cmfb_q_pm_deg = $&pm"
  end
  if $loop = 8
    echo "test_cmfb_loop_db = $&t0_db"
  end
  if $loop = 9
    echo "test_cmfb_q_loop_db = $&t0_db"
  end
  if $loop gt 7
    if pm lt $test_cm_pm
      set test_cm_pm = $&pm
    end
  end
  if $loop gt 3 and $loop lt 8
    if pm lt $test_tia_pm
      set test_tia_pm = $&pm
    end
  end
end
echo "test_tia_pm_deg = $test_tia_pm"
echo "test_cmfb_pm_deg = $test_cm_pm"

* INPUT IMPEDANCE
* Receive mode with both loops closed and the mixer's switches held off, a differential
* test current into the I inputs; a half's input impedance at 1 MHz against the
* 1/(f_lo crf) of the RF node.
alterparam tmode=0
alterparam injen=0
alterparam srcon=0
alterparam zrun=1
reset
ac lin 1 1e6 1e6
let zin = mag(v(inip))
let zrf = 1/(2e9*0.29e-12)
echo "zin_ohm = $&zin"
echo "input impedance at 1 MHz $&zin ohm a half, RF node $&zrf ohm"
rusage time
.endc
.end
