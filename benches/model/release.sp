cowbiq model parameters: power-down release of the baseband
.include spice/cowbiq_core.spice

vdd  vdd  0 {vdd}
vpd  pd   0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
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

* The switches stay off: the inputs see no source, as with the LO drivers held low. The
* LNTA and its 10 nF return would otherwise hold the power-down charge for 80 us.
.param ain=0 sb=1 rnoisy=1
.include benches/onstate.inc
.param srcon=0

* LNTA COUPLING CHARGE
* The LNTA's 10 pF at RF leaves power-down empty and charges to VCM through its 2k, from
* each input in turn while the LO runs. A quarter of it at each input (2.5 pF behind 8k)
* carries the same charge with the same 20 ns. rfcharge=0 leaves it out.
.param rfcharge=1
rq0 inip nq0 8k
cq0 nq0 0 {2.5p*rfcharge+1a}
rq1 inqp nq1 8k
cq1 nq1 0 {2.5p*rfcharge+1a}
rq2 inin nq2 8k
cq2 nq2 0 {2.5p*rfcharge+1a}
rq3 inqn nq3 8k
cq3 nq3 0 {2.5p*rfcharge+1a}

.option method=gear
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save outip outin outqp outqn vdd#branch xdut.byp
tran 1n 520n
wrdata release.dat v(outip) v(outin) v(outqp) v(outqn) i(vdd) v(xdut.byp)
alterparam rfcharge=0
reset
tran 1n 520n
wrdata release_open.dat v(outip) v(outin) v(outqp) v(outqn) i(vdd) v(xdut.byp)
.endc
.end
