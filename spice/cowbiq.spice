* MACRO
* cowbiq_core with its test-mode sequencer, which ngspice runs in Icarus through d_cosim.
* The testbench compiles the sequencer into its run folder before the first analysis:
*   iverilog -g2012 -o cowbiq_seq.vvp rtl/cowbiq_seq.sv rtl/cowbiq_seq_cosim.sv
* d_cosim does not survive an ngspice reset, so a deck runs one transient with it.
.subckt cowbiq VDD VSS RF LO0 LO90 LO180 LO270 IREF PD TEST CLK RSTN
+ OUTIP OUTIN OUTQP OUTQN TDONE TPASS
xcore VDD VSS RF LO0 LO90 LO180 LO270 IREF PD tmode injen injneg qsel
+ OUTIP OUTIN OUTQP OUTQN cmphi cmplo cowbiq_core

* SEQUENCER
* d_cosim maps the first node of each vector to the top bit of the wrapper's port. The
* bridges switch at half the supply with 100 ps edges, and 1k stands for the output
* resistance of a small standard cell.
abits [CLK RSTN TEST cmphi cmplo] [dclk drstn dtest dcmphi dcmplo] cowbiq_tobits
aseq  [dclk drstn dtest dcmphi dcmplo] [dtmode dinjen dinjneg dqsel dtdone dtpass] cowbiq_seq
aout  [dtmode dinjen dinjneg dqsel dtdone dtpass] [tmode_c injen_c injneg_c qsel_c tdone_c tpass_c]
+ cowbiq_tovolts
rtm  tmode_c  tmode  1k
rinj injen_c  injen  1k
rneg injneg_c injneg 1k
rqs  qsel_c   qsel   1k
rdn  tdone_c  TDONE  1k
rps  tpass_c  TPASS  1k
.model cowbiq_tobits  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model cowbiq_seq     d_cosim simulation="ivlng" sim_args=["cowbiq_seq.vvp"]
.model cowbiq_tovolts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* wire loads, estimated
cw1 tmode  VSS 10f
cw2 injen  VSS 10f
cw3 injneg VSS 10f
cw4 qsel   VSS 10f
cw5 cmphi  VSS 10f
cw6 cmplo  VSS 10f
.ends
