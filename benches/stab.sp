cowbiq TIA and common-mode loop gains, broken at the amplifier inputs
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

* The I channel is broken at both amplifier inputs, driven in antiphase, which gives the
* differential loop; its CMFB is broken at the amplifier input cgi. Every other loop is
* closed.
xdut vdd 0 iref pd tm inj neg qsel inip inqp inin inqn outip outin outqp outqn cmphi cmplo
+ vgb mixen gip gin inqp inqn csi cgi csq csq xip xin xqp xqn cowbiq_bb
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p

.param ain=0 sb=1 rnoisy=1
.include benches/onstate.inc

* PROBES
* Tian's two injections: a series voltage and a shunt current at the amplifier side.
.param vt=0 it=0 vc=0 ic=0
vpt gip inip dc 0 ac {vt}
ipt 0 gip dc 0 ac {it}
vptn gin inin dc 0 ac {-vt}
iptn 0 gin dc 0 ac {-it}
vpc cgi csi dc 0 ac {vc}
.param zrun=0
izp 0 inip dc 0 ac {zrun} 0
izn 0 inin dc 0 ac {zrun} 180
ipc 0 cgi dc 0 ac {ic}

.control
set num_threads=1
op
let tia_in_err_mv = 1000*(v(inip)-v(xdut.vcm))
let out_cm_err_mv = 1000*((v(outip)+v(outin))/2-v(xdut.vcm))
print tia_in_err_mv out_cm_err_mv

foreach k 1 2
  if $k = 1
    alterparam vt=1
    alterparam it=0
    alterparam vc=0
    alterparam ic=0
  else
    alterparam vt=0
    alterparam it=0
    alterparam vc=1
    alterparam ic=0
  end
  reset
  ac dec 40 10k 2g
  if $k = 1
    let vx1 = v(inip)
    let vy1 = v(gip)
    let i1 = -i(vpt)
  else
    let vx1 = v(csi)
    let vy1 = v(cgi)
    let i1 = -i(vpc)
  end
  set run1 = $curplot
  if $k = 1
    alterparam vt=0
    alterparam it=1
  else
    alterparam vc=0
    alterparam ic=1
  end
  reset
  ac dec 40 10k 2g
  if $k = 1
    let v2 = v(inip)
    let i2 = -i(vpt)
  else
    let v2 = v(csi)
    let i2 = -i(vpc)
  end
  let det = {$run1}.i1*v2 - {$run1}.vy1*i2
  let hh = ({$run1}.i1*v2 - {$run1}.vx1*i2)/det
  let zo = v2/det
  let zi = {$run1}.vy1/{$run1}.i1
  let t = -hh*zi/(zi+zo)
  let tdb = db(t)
  let ph = 180/pi*cph(t)
  let ph = ph - 360*floor((ph[0]+180)/360)
  * A measure that fails keeps its old value, so each starts from one that fails its row.
  let fc = 0
  let phc = -999
  meas ac t0_db find tdb at=10k
  meas ac fc when tdb=0 fall=1
  meas ac phc find ph at=fc
  let pm = 180+phc
  let fc_mhz = fc/1e6
  if $k = 1
    echo "tia loop: $&t0_db dB at 10 kHz, crossover $&fc_mhz MHz"
    echo "tia_loop_db = $&t0_db"
    echo "tia_pm_deg = $&pm"
    wrdata loop_tia tdb ph
  else
    echo "cmfb loop: $&t0_db dB at 10 kHz, crossover $&fc_mhz MHz"
    echo "cmfb_pm_deg = $&pm"
    wrdata loop_cmfb tdb ph
  end
end

* INPUT IMPEDANCE
* Both loops closed and the mixer's switches held off, a differential test current into the
* I inputs; a half's input impedance at 1 MHz against the 1/(f_lo crf) of the RF node.
alterparam vt=0
alterparam it=0
alterparam vc=0
alterparam ic=0
alterparam srcon=0
alterparam zrun=1
reset
ac lin 1 1e6 1e6
let zin = mag(v(inip))
let zrf = 1/(2e9*0.29e-12)
echo "zin_ohm = $&zin"
echo "input impedance at 1 MHz $&zin ohm a half, RF node $&zrf ohm"
.endc
.end
