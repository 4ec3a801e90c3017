cowbiq TIA channel response through the mixer on-state equivalent, channels alone
.include spice/bias.spice

vdd  vdd  0 {vdd}
vpd  pd   0 0
vtm  tm   0 0

* The bias block has no reference input: its beta multiplier sets its own current, and
* the 10 uA IREF of the macro only feeds the injector, which is not in this deck.
xbias vdd 0 pd tm vcm vpre vgb mixen ten pdb pdi byp csi csq bias

* Both channels are the drawn one. The charge term of the on-state equivalent ties each
* path to the one before it, so the Q paths need their own channel as load.
xti vdd 0 inip inin inip inin xip xin outip outin csi csi vcm vpre pdi pdb byp tia
xtq vdd 0 inqp inqn inqp inqn xqp xqn outqp outqn csq csq vcm vpre pdi pdb byp tia
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p

.param ain=1 sb=1 rnoisy=1
.include benches/onstate.inc

.control
set num_threads=1
op
let in_err_mv = 1000*(v(inip)-v(vcm))
let out_cm_err_mv = 1000*((v(outip)+v(outin))/2-v(vcm))
print in_err_mv out_cm_err_mv

* worst over I and Q, upper and lower sideband
set pk = -100
set dr = 100
set at = 100
set runs = 0
foreach side 1 -1
  alterparam sb=$side
  reset
  ac dec 40 100k 100Meg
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
    echo "side $side channel $ch: peak $&gpk droop $&gdr at80 $&g80"
  end
end
* the figures stand only if both channels of both sidebands were measured
if $runs = 4
  echo "droop_db = $dr"
  echo "peak_db = $pk"
  echo "atten80_db = $at"
else
  echo "only $runs of 4 responses measured"
end
.endc
.end
