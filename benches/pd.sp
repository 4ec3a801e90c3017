cowbiq supply current in power-down, LO running
.include spice/cowbiq_core.spice

vdd  vdd  0 {vdd}
vpd  pd   0 {vdd}
vtm  tm   0 0
vinj inj  0 0
vneg neg  0 0
vqs  qsel 0 0

* IREF from its own supply, so VDD carries the macro alone
viref irefsup 0 1.2
iiref irefsup iref 10u
riref irefsup iref 10meg

* LO phases, 2.0 GHz, 25 % duty, 25 ps edges, 100 ohm, or held low with lorun=0
.param lorun=1
vlo0   lo0s   0 pulse(0 {vdd*lorun} 0      25p 25p 100p 500p)
vlo90  lo90s  0 pulse(0 {vdd*lorun} 125p   25p 25p 100p 500p)
vlo180 lo180s 0 pulse(0 {vdd*lorun} 250p   25p 25p 100p 500p)
vlo270 lo270s 0 pulse(0 {vdd*lorun} 375p   25p 25p 100p 500p)
rlo0   lo0s   lo0   100
rlo90  lo90s  lo90  100
rlo180 lo180s lo180 100
rlo270 lo270s lo270 100

* LNTA Norton source with a tone 10 MHz above the LO
irf  0 lnta sin(0 10u 2.01g)
rlna lnta 0 2k
clna lnta 0 0.2p
ccpl lnta rf 10p

xdut vdd 0 rf lo0 lo90 lo180 lo270 iref pd tm inj neg qsel outip outin outqp outqn
+ cmphi cmplo cowbiq_core
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p

.option method=gear reltol=1e-4
.control
set num_threads=1
* With the LO running, every LO edge moves gate charge into and out of VDD, and at this
* 5 ps Gear step the few uA left on average are below the integration error, so the
* LO-running figure is not a measure of the current. The figure is the larger of the two.
* The LO-running case is averaged over the 40 LO periods from 30 to 50 ns, and the change
* from the first half of that window to the second is printed as its drift.
save vdd#branch iref
set worst = -1e9
foreach run 1 0
  alterparam lorun=$run
  reset
  if $run = 1
    tran 5p 50n
    let from = 30e-9
  else
    tran 5p 20n
    let from = 10e-9
  end
  let to = time[length(time)-1]
  * a failed measure keeps its old value, so each starts from one that fails the row
  let iavg = -1
  let iearly = -1
  let ilate = -1
  meas tran iavg avg i(vdd) from=$&from to=$&to
  meas tran vref avg v(iref) from=$&from to=$&to
  let mid = (from + to)/2
  meas tran iearly avg i(vdd) from=$&from to=$&mid
  meas tran ilate avg i(vdd) from=$&mid to=$&to
  let iua = -iavg*1e6
  let drift = (ilate-iearly)*1e6
  echo "LO running $run: supply current $&iua uA, IREF pin at $&vref V, drift $&drift uA between the two halves"
  if $run = 1
    echo "ipd_lo_running_ua = $&iua"
  else
    echo "ipd_lo_low_ua = $&iua"
  end
  if iua gt $worst
    set worst = $&iua
  end
end
echo "ipd_ua = $worst"
.endc
.end
