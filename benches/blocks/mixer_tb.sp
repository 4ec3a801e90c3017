mixer block bench: four LO drivers into the mixer, gate levels, switch stress, Ron, phase gap, driver power

.option method=gear reltol=1e-4

* SUPPLY
vdd vdd 0 {vdd}
vdd0 vdd vdd0 0   ; ammeters, one a phase
vdd90 vdd vdd90 0
vdd180 vdd vdd180 0
vdd270 vdd vdd270 0

* LO PHASES
* 2.0 GHz, 25 ps edges, 125 ps between the 50 % crossings of a pulse
vlo0 los0 0 pulse(0 {vdd} 0p 25p 25p 100p 500p)
vlo90 los90 0 pulse(0 {vdd} 125p 25p 25p 100p 500p)
vlo180 los180 0 pulse(0 {vdd} 250p 25p 25p 100p 500p)
vlo270 los270 0 pulse(0 {vdd} 375p 25p 25p 100p 500p)
rlo0 los0 lo0 100
rlo90 los90 lo90 100
rlo180 los180 lo180 100
rlo270 los270 lo270 100

* DRIVERS AND MIXER
xdrv0 lo0 en d0 vdd0 0 lodrv
xdrv90 lo90 en d90 vdd90 0 lodrv
xdrv180 lo180 en d180 vdd180 0 lodrv
xdrv270 lo270 en d270 vdd270 0 lodrv
xmix rf d0 d90 d180 d270 vgb inip inqp inin inqn 0 mixer

* BIAS
* The bias block gives VGB, VCM and the drivers' enable at this corner. The CM sense inputs
* sit at VCM, as in a settled channel, and VPRE carries the two channels' header gates.
vpd pd 0 0
vtm tm 0 0
xbias vdd 0 pd tm vcm vpre vgb en ten pdb pdi byp cms cms bias
cvpre vpre 0 0.3p
cwvgb vgb 0 30f

* The Ron and capacitance runs below hold the gates through VGB with this source, which the
* transient leaves open.
vvgb vgbs 0 0
rvgb vgbs vgb 1e12

* TIA INPUTS AT VCM
* The TIAs' loops hold their inputs at the bias block's VCM.
ecm cms 0 vcm 0 1
rip cms inip 100
rqp cms inqp 100
rin cms inin 100
rqn cms inqn 100
cip inip 0 10p
cqp inqp 0 10p
cin inin 0 10p
cqn inqn 0 10p

* RF LOAD
crf rf rfr 10p
rrf rfr 0 2k
irf 0 rf dc 0   ; zero in the transient, drives the Ron check afterwards

.control
set num_threads=1
save v(vdd) v(vgb) v(vcm) v(d0) v(rf) v(inip) v(inqp) v(inin) v(inqn)
save v(xmix.g0) v(xmix.g90) v(xmix.g180) v(xmix.g270)
save i(vdd0) i(vdd90) i(vdd180) i(vdd270)

* Set the stop time to 1u to time the drivers and mixer as the whole-circuit bench runs them.
tran 10p 100n
rusage time

* A failed measure either keeps its old value or returns 0, so every result starts from a
* sentinel and is checked against both.
let failed = 0

* GATE LEVELS
* The gate bias and the VGB node settle together with a time constant of about 28 ns, so every
* figure comes from the last four LO periods of 100 ns. The on level is read at the middle of
* the pulse, the off level 250 ps later.
let vgpeak = -1
let vgmin = -1
meas tran vgpeak max v(xmix.g0) from=98n to=100n
meas tran vgmin min v(xmix.g0) from=98n to=100n
let vmid = (vgpeak + vgmin) / 2
let tr0 = -1
let tf0 = -1
meas tran tr0 when v(xmix.g0)=$&vmid rise=1 from=98n
meas tran tf0 when v(xmix.g0)=$&vmid fall=1 from=$&tr0
let tcenter = (tr0 + tf0) / 2
let toff = tcenter + 250p
let vgon = -1
let vgoff = -1
let vgbias = -1
meas tran vgon find v(xmix.g0) at=$&tcenter
meas tran vgoff find v(xmix.g0) at=$&toff
meas tran vgbias avg v(vgb) from=98n to=100n
if vgpeak <= 0 or vgmin <= 0 or tr0 <= 0 or tf0 <= 0 or vgon <= 0 or vgoff <= 0 or vgbias <= 0
  let failed = failed + 1
end

* SWITCH STRESS
let vgs0 = v(xmix.g0) - v(inip)
let vgs90 = v(xmix.g90) - v(inqp)
let vgs180 = v(xmix.g180) - v(inin)
let vgs270 = v(xmix.g270) - v(inqn)
let vgd0 = v(xmix.g0) - v(rf)
let vgd90 = v(xmix.g90) - v(rf)
let vgd180 = v(xmix.g180) - v(rf)
let vgd270 = v(xmix.g270) - v(rf)
let vgsmax0 = -9
let vgsmax90 = -9
let vgsmax180 = -9
let vgsmax270 = -9
let vgdmax0 = -9
let vgdmax90 = -9
let vgdmax180 = -9
let vgdmax270 = -9
let vgson = -9
let vgsoff = -9
meas tran vgsmax0 max vgs0 from=98n to=100n
meas tran vgsmax90 max vgs90 from=98n to=100n
meas tran vgsmax180 max vgs180 from=98n to=100n
meas tran vgsmax270 max vgs270 from=98n to=100n
meas tran vgdmax0 max vgd0 from=98n to=100n
meas tran vgdmax90 max vgd90 from=98n to=100n
meas tran vgdmax180 max vgd180 from=98n to=100n
meas tran vgdmax270 max vgd270 from=98n to=100n
meas tran vgson find vgs0 at=$&tcenter
meas tran vgsoff find vgs0 at=$&toff
let vgsworst = max(max(vgsmax0, vgsmax90), max(vgsmax180, vgsmax270))
let vgdworst = max(max(vgdmax0, vgdmax90), max(vgdmax180, vgdmax270))
if vgsworst <= 0 or vgdworst <= 0 or vgson < -1 or vgsoff < -1
  let failed = failed + 1
end

* PHASE GAP AT THE GATES
* Crossings at 50 % of the on-state swing, positive for a gap and negative for an overlap.
* Each rise is searched from half a period before the fall it follows, so an overlap is found.
let vhalf = (vgon + vgoff) / 2
let tf0 = -1
let tf90 = -1
let tf180 = -1
let tf270 = -1
let tr0 = -1
let tr90 = -1
let tr180 = -1
let tr270 = -1
let tfnext = -1
meas tran tf0 when v(xmix.g0)=$&vhalf fall=1 from=97n
meas tran tf90 when v(xmix.g90)=$&vhalf fall=1 from=$&tf0
meas tran tf180 when v(xmix.g180)=$&vhalf fall=1 from=$&tf90
meas tran tf270 when v(xmix.g270)=$&vhalf fall=1 from=$&tf180
let start90 = tf0 - 250p
let start180 = tf90 - 250p
let start270 = tf180 - 250p
let start0 = tf270 - 250p
meas tran tr90 when v(xmix.g90)=$&vhalf rise=1 from=$&start90
meas tran tr180 when v(xmix.g180)=$&vhalf rise=1 from=$&start180
meas tran tr270 when v(xmix.g270)=$&vhalf rise=1 from=$&start270
meas tran tr0 when v(xmix.g0)=$&vhalf rise=1 from=$&start0
meas tran tfnext when v(xmix.g0)=$&vhalf fall=1 from=$&tr0
if tf0 <= 0 or tf90 <= 0 or tf180 <= 0 or tf270 <= 0 or tr0 <= 0 or tr90 <= 0 or tr180 <= 0 or tr270 <= 0 or tfnext <= 0
  let failed = failed + 1
end
let gap90 = tr90 - tf0
let gap180 = tr180 - tf90
let gap270 = tr270 - tf180
let gap0 = tr0 - tf270
let gapmin = min(min(gap90, gap180), min(gap270, gap0))
let ton = tfnext - tr0

* DRIVER EDGES
let vsupply = -1
meas tran vsupply avg v(vdd) from=98n to=100n
let v10 = 0.1 * vsupply
let v90 = 0.9 * vsupply
let trise = -1
let tfall = -1
meas tran trise trig v(d0) val=$&v10 rise=1 from=98n targ v(d0) val=$&v90 rise=1 from=98n
meas tran tfall trig v(d0) val=$&v90 fall=1 from=98n targ v(d0) val=$&v10 fall=1 from=98n
if vsupply <= 0 or trise <= 0 or tfall <= 0
  let failed = failed + 1
end

* DRIVER POWER
let idd0 = -1
let idd90 = -1
let idd180 = -1
let idd270 = -1
meas tran idd0 avg i(vdd0) from=98n to=100n
meas tran idd90 avg i(vdd90) from=98n to=100n
meas tran idd180 avg i(vdd180) from=98n to=100n
meas tran idd270 avg i(vdd270) from=98n to=100n
if idd0 <= 0 or idd90 <= 0 or idd180 <= 0 or idd270 <= 0
  let failed = failed + 1
end
let pphase = vsupply * (idd0 + idd90 + idd180 + idd270) / 4

* TRANSIENT RESULTS
echo
let vcmbias = -1
meas tran vcmbias avg v(vcm) from=98n to=100n
echo "gate of switch 0 (V): on $&vgon  off $&vgoff  peak $&vgpeak  minimum $&vgmin  VGB $&vgbias  VCM $&vcmbias"
echo "on Vgs $&vgson V, off Vgs $&vgsoff V, worst Vgs $&vgsworst V, worst Vgd $&vgdworst V"
echo "smallest gap between phases $&gapmin s, on-time $&ton s"
echo "driver 10-90 rise $&trise s, fall $&tfall s, power $&pphase W a phase"

* Each op below opens a new plot, so values that cross over are kept as variables.
set failures = "$&failed"
set vgonhold = "$&vgon"
set vgoffhold = "$&vgoff"

* RON
* Every gate held at the on level through VGB, 100 uA in each switch
alter vvgb dc = $vgonhold
alter rvgb = 1
alter irf dc = 400u
op
let ids0 = @n.xmix.xm0.nsg13_lv_nmos[ids]
let ron = (v(rf) - v(inip)) / ids0
echo "Ron $&ron ohm at gate $vgonhold V"
let failed = $failures
if ids0 < 90u or ids0 > 110u
  let failed = failed + 1
end
set failures = "$&failed"
set cjon = "$&@n.xmix.xm0.nsg13_lv_nmos[cjd]"
set covon = "$&@n.xmix.xm0.nsg13_lv_nmos[cgdol]"
set cdon = "$&@n.xmix.xm0.nsg13_lv_nmos[cdd]"

* RF NODE CAPACITANCE
* Junction, gate overlap and intrinsic drain capacitance of one switch, off and on. At any
* instant one switch is on and three are off.
alter vvgb dc = $vgoffhold
alter irf dc = 0
op
let cjoff = @n.xmix.xm0.nsg13_lv_nmos[cjd]
let covoff = @n.xmix.xm0.nsg13_lv_nmos[cgdol]
let cdoff = @n.xmix.xm0.nsg13_lv_nmos[cdd]
let crf4 = 3 * (cjoff + covoff + cdoff) + $cjon + $covon + $cdon
let crfjov = 3 * (cjoff + covoff) + $cjon + $covon
echo "one switch at RF (F): junction $&cjoff off $cjon on, overlap $&covoff off $covon on, intrinsic $&cdoff off $cdon on"
echo "four switches at RF: $&crf4 F, junctions and overlap only $&crfjov F"
echo "failed checks $failures"
.endc
.end
