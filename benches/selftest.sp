cowbiq self-test in test mode: mixer open, LO stopped, test currents from the injector
.include spice/cowbiq_core.spice

vdd  vdd  0 {vdd}
* pddead=1 holds the macro in power-down, where the test must fail
.param pddead=0
vpd  pd   0 {vdd*pddead}
vtm  tms  0 {vdd}
rtm  tms  tm 100

* SEQUENCE
* +It from 100 ns, I sampled at 900 ns, Q at 1.1 us; -It from 1.1 us, I sampled at
* 1.9 us, Q at 2.1 us. Then +It again and a differential current added at the
* inputs sweeps the window up and down to find its edges.
vinj  injs  0 pwl(0 0 100n 0 101n {vdd})
vneg  negs  0 pwl(0 0 1.1u 0 1.101u {vdd} 2.1u {vdd} 2.101u 0)
vqs   qsels 0 pwl(0 0 900n 0 901n {vdd} 1.1u {vdd} 1.101u 0 1.9u 0 1.901u {vdd} 2.1u {vdd} 2.101u 0)
rinj  injs  inj  100
rneg  negs  neg  100
rqs   qsels qsel 100

* Extra differential input current, rising from -isw to +isw over 3 us, then back, so d
* sweeps from half to one and a half times It Zt. It goes into the TIA inputs, where d
* follows it through Zt whatever the output resistance of the TIA.
.param isw=15u
isweep xdut.inin xdut.inip pwl(0 0 2.6u 0 2.7u {-isw} 5.7u {isw} 8.7u {-isw} 8.8u 0)

viref irefsup 0 1.2
iiref irefsup iref 10u
riref irefsup iref 10meg
vlo  lo 0 0
rlo  lo lod 100
ccpl rf lnta 10p
rlnr lnta 0 2k
clna lnta 0 0.2p

xdut vdd 0 rf lod lod lod lod iref pd tm inj neg qsel outip outin outqp outqn
+ cmphi cmplo cowbiq_core
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p
chi cmphi 0 10f
clo cmplo 0 10f

* Reference resistor with the squares of RT at ten times its width, so its own mismatch
* does not move the reference. It reads 4941 ohm at typical, and RT 0.2 % more.
xref rref 0 0 rppd w=10u l=190u
vref rref 0 0.1

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd outip outin outqp outqn cmphi cmplo xdut.inip xdut.inin xdut.xip xdut.xin vref#branch
tran 1n 9u

* FUNCTION
let half = v(vdd)[0]/2
set halfv = $&half
meas tran lo_ip find v(cmplo) at=0.9u
meas tran hi_ip find v(cmphi) at=0.9u
meas tran lo_qp find v(cmplo) at=1.1u
meas tran hi_qp find v(cmphi) at=1.1u
meas tran lo_in find v(cmplo) at=1.9u
meas tran hi_in find v(cmphi) at=1.9u
meas tran lo_qn find v(cmplo) at=2.1u
meas tran hi_qn find v(cmphi) at=2.1u
let inside = (lo_ip gt half) * (hi_ip lt half) * (lo_qp gt half) * (hi_qp lt half)
let inside = inside * (lo_in gt half) * (hi_in lt half) * (lo_qn gt half) * (hi_qn lt half)
echo "pass = $&inside"

* TEST CURRENT AND TRANSIMPEDANCE
* zttyp is the datasheet transimpedance at typical, the differential DC figure in test
* mode. Each corner's figure is zttyp scaled by the rppd drift of that corner. All of It
* crosses RT at DC, because the open mixer leaves the input no other path.
let zttyp = 9280
let rcorner = 0.1/abs(i(vref)[0])
let scale = rcorner/4941
let rt = rcorner*1.002
let d = v(outin)-v(outip)
let drp = v(xdut.inip)-v(outip)
let drn = v(outin)-v(xdut.inin)
meas tran dp find d at=0.9u
meas tran vp find drp at=0.9u
meas tran vn find drn at=0.9u
let it = (vp+vn)/(2*rt)
let it_ua = it*1e6
let zt = dp/it
let zds = zttyp*scale
let zt_db = 20*log10(zt/zds)
echo "test current $&it_ua uA, transimpedance $&zt ohm, datasheet $&zds ohm at this corner"
echo "zt_err_db = $&zt_db"

* EDGES
* Up and down through each edge; the mean of the two crossings cancels the comparator delay.
* The window reads the TIA outputs ahead of Ro, so d is taken there while it moves. At DC it
* equals the output difference.
let dx = v(xdut.xin)-v(xdut.xip)
meas tran tlo_up when v(cmplo)=$halfv rise=1 from=2.7u to=5.7u
meas tran thi_up when v(cmphi)=$halfv rise=1 from=2.7u to=5.7u
meas tran tlo_dn when v(cmplo)=$halfv fall=1 from=5.7u to=8.7u
meas tran thi_dn when v(cmphi)=$halfv fall=1 from=5.7u to=8.7u
meas tran dlo_up find dx at=tlo_up
meas tran dlo_dn find dx at=tlo_dn
meas tran dhi_up find dx at=thi_up
meas tran dhi_dn find dx at=thi_dn
let vlo = (dlo_up+dlo_dn)/2
let vhi = (dhi_up+dhi_dn)/2
let vlo_mv = vlo*1000
let vhi_mv = vhi*1000
let elo = 20*log10(vlo/(it*zds))
let ehi = 20*log10(vhi/(it*zds))
let elo1 = 20*log10(vlo/(it*zttyp))
let ehi1 = 20*log10(vhi/(it*zttyp))
echo "edges $&vlo_mv mV and $&vhi_mv mV"
echo "edge_lo_single_db = $&elo1"
echo "edge_hi_single_db = $&ehi1"
echo "edge_lo_db = $&elo"
echo "edge_hi_db = $&ehi"

* DEAD PART
* The same sequence in power-down: the window is off and must read outside.
alterparam pddead=1
reset
tran 1n 2.2u
let half = v(vdd)[0]/2
meas tran dlo_ip find v(cmplo) at=0.9u
meas tran dhi_ip find v(cmphi) at=0.9u
meas tran dlo_qp find v(cmplo) at=1.1u
meas tran dhi_qp find v(cmphi) at=1.1u
meas tran dlo_in find v(cmplo) at=1.9u
meas tran dhi_in find v(cmphi) at=1.9u
meas tran dlo_qn find v(cmplo) at=2.1u
meas tran dhi_qn find v(cmphi) at=2.1u
let dead = (dlo_ip gt half) * (dhi_ip lt half) * (dlo_qp gt half) * (dhi_qp lt half)
let dead = dead * (dlo_in gt half) * (dhi_in lt half) * (dlo_qn gt half) * (dhi_qn lt half)
echo "pass_dead = $&dead"
.endc
.end
