cowbiq I/Q match, output offset and trim range through the mixer on-state equivalent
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
+ vgb mixen gip gin gqp gqn csi cgi csq cgq xip xin xqp xqn cowbiq_bb
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p

.param ain=1 sb=1 rnoisy=1
.include benches/onstate.inc

* LOOP SWITCHES
* Every loop is closed through 1 mOhm, and the trim runs below open them with alter.
rgip gip inip 1m
rgin gin inin 1m
rgqp gqp inqp 1m
rgqn gqn inqn 1m
vgoff goff 0 {vdd}
rgipo gip goff 1e12
rgino gin goff 1e12
rgqpo gqp goff 1e12
rgqno gqn goff 1e12
rcgi cgi csi 1m
rcgq cgq csq 1m
vcmd cmd 0 0
rcgid cgi cmd 1e12
rcgqd cgq cmd 1e12
vfip fip 0 0
vfin fin 0 0
vfqp fqp 0 0
vfqn fqn 0 0
rfip xip fip 1e12
rfin xin fin 1e12
rfqp xqp fqp 1e12
rfqn xqn fqn 1e12

.control
set num_threads=1
* Newton alone fails at most corners and spends itl1 iterations first; gmin stepping
* finds the same point three times faster.
option noopiter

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
let supply = -i(vdd)
set supply_on = $&supply
let vcm_op = v(xdut.vcm)
set vcm_op = $&vcm_op
let vdd_op = v(vdd)
set vdd_op = $&vdd_op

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

* TRIM RANGE
* For each mode, from that mode's operating point above. The channel current is half of
* what both channels stop drawing from VDD in receive mode when their amplifier inputs are
* pulled to VDD, and both modes' figures are percentages of it. Then each CM loop is
* opened at CMG and its amplifier input driven to a rail, which sends the trim gate to that
* end of its range, and sources hold all four X nodes at VCM. What a channel's sources
* must supply there is the trim range left in that direction. Current into X with the trim
* off is what it can still shed, and current out of X with the trim fully on is what it
* can still add. Both are linear in mismatch and go negative once the trim can't reach VCM.
foreach mode 0 1
  if $mode = 1
    * test mode, injector off: the mixer is open, so the switches are held off too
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
    let vcm_op = v(xdut.vcm)
    set vcm_op = $&vcm_op
  end

  * channel current, in receive mode only
  if $mode = 0
    alter rgip = 1e12
    alter rgin = 1e12
    alter rgqp = 1e12
    alter rgqn = 1e12
    alter rgipo = 1m
    alter rgino = 1m
    alter rgqpo = 1m
    alter rgqno = 1m
    op
    let ich = ($supply_on + i(vdd))/2
    set ich = $&ich
    alter rgip = 1m
    alter rgin = 1m
    alter rgqp = 1m
    alter rgqn = 1m
    alter rgipo = 1e12
    alter rgino = 1e12
    alter rgqpo = 1e12
    alter rgqno = 1e12
  end

  * trim off, then fully on
  alter rcgi = 1e12
  alter rcgq = 1e12
  alter rcgid = 1m
  alter rcgqd = 1m
  alter rfip = 1m
  alter rfin = 1m
  alter rfqp = 1m
  alter rfqn = 1m
  alter vfip dc = $vcm_op
  alter vfin dc = $vcm_op
  alter vfqp dc = $vcm_op
  alter vfqn dc = $vcm_op
  alter vcmd dc = $vdd_op
  op
  let shed_i = -100*(i(vfip)+i(vfin))/$ich
  let shed_q = -100*(i(vfqp)+i(vfqn))/$ich
  let vtrim_off = v(xdut.xti.vtrim)
  set shed_i = $&shed_i
  set shed_q = $&shed_q
  set vtrim_off = $&vtrim_off
  alter vcmd dc = 0
  op
  let add_i = 100*(i(vfip)+i(vfin))/$ich
  let add_q = 100*(i(vfqp)+i(vfqn))/$ich
  let vtrim_on = v(xdut.xti.vtrim)
  alter rcgi = 1m
  alter rcgq = 1m
  alter rcgid = 1e12
  alter rcgqd = 1e12
  alter rfip = 1e12
  alter rfin = 1e12
  alter rfqp = 1e12
  alter rfqn = 1e12

  let ich_ua = 1e6*$ich
  echo "trim range, mode $mode: I sheds $shed_i % and adds $&add_i %, Q sheds $shed_q % and adds $&add_q % of $&ich_ua uA, trim gate $vtrim_off to $&vtrim_on V"
  let worst = -999
  if $ich gt 20e-6
    let worst = $shed_i
    if $shed_q lt worst
      let worst = $shed_q
    end
    if add_i lt worst
      let worst = add_i
    end
    if add_q lt worst
      let worst = add_q
    end
  end
  if $mode = 0
    echo "trim_rx_pct = $&worst"
  else
    echo "trim_test_pct = $&worst"
  end
end
rusage time
.endc
.end
