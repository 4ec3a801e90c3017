cowbiq input-referred noise estimate from .noise, through the mixer on-state equivalent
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

.param ain=0 sb=1 rnoisy=0
.include benches/onstate.inc

* test current into INIP and out of ININ
itest inin inip dc 0 ac 1

.control
set num_threads=1
op
noise v(outip,outin) itest dec 10 100k 20Meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
* point 10 of the sweep is 1 MHz
let f1 = frequency[10]
let in_pa = inoise_spectrum[10]*1e12
let on_nv = onoise_spectrum[10]*1e9
if abs(f1-1e6) lt 1
  echo "output noise at 1 MHz $&on_nv nV/rtHz, estimate from .noise"
  echo "in_pa = $&in_pa"
else
  echo "noise sweep does not land on 1 MHz"
end
.endc
.end
