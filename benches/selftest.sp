cowbiq self-test run by its sequencer: mixer open, LO stopped, test currents from the injector
.include spice/cowbiq_core.spice

vdd  vdd  0 {vdd}

* SCHEDULE
* d_cosim does not survive reset, so the live run, the edge sweep and the dead run share
* one transient. The sequencer drives the controls up to 2.25 us and again from 8.8 us,
* when PD rises and TEST falls and rises to start a second run. In between, the bench
* holds the part in test mode with +It on the I channel and sweeps the window.
* CLK edges cross half supply at 25.5 ns + k 50 ns. INJEN rises on the edge at 225.5 ns
* and TDONE on the edge at 2225.5 ns, and in the dead run on those at 9125.5 ns and
* 11125.5 ns. The bridges and d_cosim add about 2.7 ns to each.
* CLK stops during the sweep, because each of its edges is a breakpoint and running it
* throughout added 11 % more time steps. The second source restarts it in phase.
vclk1 clk  clk2 pulse(0 {vdd} 25n 1n 1n 24n 50n 46)
vclk2 clk2 0    pulse(0 {vdd} 8825n 1n 1n 24n 50n)
vrstn rstn 0 pwl(0 0 10n 0 11n {vdd})
vtest test 0 pwl(0 0 100n 0 101n {vdd} 8.8u {vdd} 8.801u 0 9u 0 9.001u {vdd})
vpd   pd   0 pwl(0 0 8.8u 0 8.801u {vdd})
vsel  sel  0 pwl(0 0 2.25u 0 2.251u 1 8.8u 1 8.801u 0)

* SEQUENCER
* d_cosim maps the first node of each vector to the top bit of the wrapper's port.
* seq.vvp is compiled into the run folder by the control block before the transient.
abits [clk rstn test cmphi cmplo] [dclk drstn dtest dcmphi dcmplo] tobits
aseq  [dclk drstn dtest dcmphi dcmplo] [dtmode dinjen dinjneg dqsel dtdone dtpass] seq
aout  [dtmode dinjen dinjneg dqsel dtdone dtpass] [tmseq injseq negseq qselseq tdone tpass] tovolts
.model tobits  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq     d_cosim simulation="ivlng" sim_args=["seq.vvp"]
.model tovolts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* CONTROL MUX
* sel = 1 hands the controls to the bench for the edge sweep: test mode, +It, I channel
btm  tms   0 v = v(tmseq) + v(sel)*(v(vdd)-v(tmseq))
binj injs  0 v = v(injseq) + v(sel)*(v(vdd)-v(injseq))
bneg negs  0 v = v(negseq)*(1-v(sel))
bqs  qsels 0 v = v(qselseq)*(1-v(sel))
rtm  tms   tm   100
rinj injs  inj  100
rneg negs  neg  100
rqs  qsels qsel 100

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

* A failed compile must stop the run here, because d_cosim hangs on a missing vvp.
shell iverilog -g2012 -o seq.vvp $ROOT/rtl/cowbiq_seq.sv $ROOT/benches/selftest_seq.sv
if $shellstatus ne 0
  echo "Error: iverilog could not build seq.vvp, status $shellstatus"
  quit 1
end

save vdd outip outin outqp outqn cmphi cmplo xdut.inip xdut.inin xdut.xip xdut.xin vref#branch
save tmseq injseq negseq qselseq tdone tpass
tran 1n 11.2u

* FUNCTION
* Samples fall on the clock edges where QSEL rises, INJNEG rises, QSEL rises again and
* TDONE rises. The synchronisers read CMPHI and CMPLO two edges (100 ns) before each.
* A sequencer that never raises TDONE reads as a fail.
let half = v(vdd)[0]/2
set halfv = $&half
meas tran t_ip when v(qselseq)=$halfv rise=1 to=2.25u
meas tran t_qp when v(negseq)=$halfv rise=1 to=2.25u
meas tran t_in when v(qselseq)=$halfv rise=2 to=2.25u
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
let drp = v(xdut.inip)-v(outip)
let drn = v(outin)-v(xdut.inin)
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
* The second run of the sequencer, with the macro in power-down and the window off. It
* must end with TDONE, or the run has no pass_dead.
meas tran t_done_dead when v(tdone)=$halfv rise=1 from=8.8u
meas tran tpass_dead find v(tpass) at=11.15u
let dead = (t_done_dead gt 8.8e-6) * (tpass_dead gt half)
echo "pass_dead = $&dead"
.endc
.end
