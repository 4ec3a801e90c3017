cowbiq self-test run by its sequencer: mixer open, LO stopped, test currents from the injector
.include spice/cowbiq_core.spice
.include spice/cowbiq.spice

vdd  vdd  0 {vdd}

* SCHEDULE
* d_cosim does not survive reset, so three runs of the sequencer share one transient.
* Run one is the live part: TEST rises at 100 ns, INJEN on the edge at 225.5 ns and TDONE
* on the edge at 2225.5 ns. Run two starts at 2.45 us, and CLK stops after the two edges
* that follow INJEN, so the macro holds test mode with +It on the I channel while the
* bench sweeps the window. Run three, from 9.55 us, has the macro in power-down.
* CLK edges cross half supply at 25.5 ns + k 50 ns. Each edge is a breakpoint, so the
* clock stops during the sweep; the second source restarts it in phase.
vclk1 clk  clk2 pulse(0 {vdd} 25n 1n 1n 24n 50n 54)
vclk2 clk2 0    pulse(0 {vdd} 9425n 1n 1n 24n 50n)
vrstn rstn 0 pwl(0 0 10n 0 11n {vdd})
vtest test 0 pwl(0 0 100n 0 101n {vdd} 2.3u {vdd} 2.301u 0 2.45u 0 2.451u {vdd}
+ 9.35u {vdd} 9.351u 0 9.55u 0 9.551u {vdd})
vpd   pd   0 pwl(0 0 9.35u 0 9.351u {vdd})

* Extra differential input current, rising from -isw to +isw over 3 us, then back, so d
* sweeps from half to one and a half times It Zt. It goes into the TIA inputs, where d
* follows it through Zt whatever the output resistance of the TIA.
.param isw=15u
isweep xdut.xcore.inin xdut.xcore.inip pwl(0 0 3.1u 0 3.2u {-isw} 6.2u {isw} 9.2u {-isw} 9.3u 0)

viref irefsup 0 1.2
iiref irefsup iref 10u
riref irefsup iref 10meg
vlo  lo 0 0
rlo  lo lod 100
ccpl rf lnta 10p
rlnr lnta 0 2k
clna lnta 0 0.2p

xdut vdd 0 rf lod lod lod lod iref pd test clk rstn outip outin outqp outqn tdone tpass
+ cowbiq
cadc1 outip 0 0.5p
cadc2 outin 0 0.5p
cadc3 outqp 0 0.5p
cadc4 outqn 0 0.5p
cdone tdone 0 10f
cpass tpass 0 10f

* Reference resistor with the squares of RT at ten times its width, so its own mismatch
* does not move the reference. It reads 4941 ohm at typical, and RT 0.2 % more.
xref rref 0 0 rppd w=10u l=190u
vref rref 0 0.1

.option method=gear reltol=1e-4
.control
set num_threads=1

* A failed compile must stop the run here, because d_cosim hangs on a missing vvp.
shell iverilog -g2012 -o cowbiq_seq.vvp $ROOT/rtl/cowbiq_seq.sv $ROOT/rtl/cowbiq_seq_cosim.sv
if $shellstatus ne 0
  echo "Error: iverilog could not build cowbiq_seq.vvp, status $shellstatus"
  quit 1
end

save vdd outip outin outqp outqn vref#branch tdone tpass
save xdut.cmphi xdut.cmplo xdut.xcore.inip xdut.xcore.inin xdut.xcore.xip xdut.xcore.xin
save xdut.tmode xdut.injen xdut.injneg xdut.qsel
* A 4 ns step, which is also the longest, took 40 % less CPU than 1 ns and moved no edge by
* more than 0.001 dB (two samples at tt).
tran 4n 11.75u

* FUNCTION
* Samples fall on the clock edges where QSEL rises, INJNEG rises, QSEL rises again and
* TDONE rises. The synchronisers read CMPHI and CMPLO two edges (100 ns) before each.
* A sequencer that never raises TDONE reads as a fail.
let half = v(vdd)[0]/2
set halfv = $&half
meas tran t_ip when v(xdut.qsel)=$halfv rise=1 to=2.25u
meas tran t_qp when v(xdut.injneg)=$halfv rise=1 to=2.25u
meas tran t_in when v(xdut.qsel)=$halfv rise=2 to=2.25u
meas tran t_qn when v(tdone)=$halfv rise=1 to=2.25u
meas tran tdone_good find v(tdone) at=2.25u
meas tran tpass_good find v(tpass) at=2.25u
let inside = (tdone_good gt half) * (tpass_good gt half)
echo "pass = $&inside"

* TEST CURRENT AND TRANSIMPEDANCE
* zttyp is the datasheet transimpedance at typical, the differential DC figure in test
* mode. Each corner's figure is zttyp scaled by the rppd drift of that corner. All of It
* crosses RT at DC, because the open mixer leaves the input no other path. The figures
* are read at the I+ sample. The sequencer raises TMODE and INJEN on the same edge, so It
* is still up to 0.4 % high there, and the edges read up to 0.03 dB lower than when test
* mode is held from the operating point.
let zttyp = 9280
let rcorner = 0.1/abs(i(vref)[0])
let scale = rcorner/4941
let rt = rcorner*1.002
let d = v(outin)-v(outip)
let drp = v(xdut.xcore.inip)-v(outip)
let drn = v(outin)-v(xdut.xcore.inin)
meas tran dp find d at=t_ip
meas tran vp find drp at=t_ip
meas tran vn find drn at=t_ip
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
let dx = v(xdut.xcore.xin)-v(xdut.xcore.xip)
meas tran tlo_up when v(xdut.cmplo)=$halfv rise=1 from=3.2u to=6.2u
meas tran thi_up when v(xdut.cmphi)=$halfv rise=1 from=3.2u to=6.2u
meas tran tlo_dn when v(xdut.cmplo)=$halfv fall=1 from=6.2u to=9.2u
meas tran thi_dn when v(xdut.cmphi)=$halfv fall=1 from=6.2u to=9.2u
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
* The second run of the sequencer, with the macro in power-down and the window off. It
* must end with TDONE, or the run has no pass_dead.
meas tran t_done_dead when v(tdone)=$halfv rise=1 from=9.35u
meas tran tpass_dead find v(tpass) at=11.7u
let dead = (t_done_dead gt 9.35e-6) * (tpass_dead gt half)
echo "pass_dead = $&dead"
.endc
.end
