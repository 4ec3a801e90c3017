.subckt window_comparator VDD VSS HIGH REF VNREF TEN TAIL OUT

* INPUT STAGE
* about 15 uA, plain device on VNREF, source switched in common with the other comparator
xtail common VNREF TAIL VSS sg13_lv_nmos w=4u l=4u m=2
* REF is on the output side, so stage2 falls above the edge and one inverter
* gives the output sense. 40 um2 per side for 0.9 mV sigma across the pair.
xhigh load HIGH common VSS sg13_lv_nmos w=20u l=2u ng=2
xref stage1 REF common VSS sg13_lv_nmos w=20u l=2u ng=2
* Vsg 0.6 V at slow leaves the pair in saturation
xload load load VDD VDD sg13_lv_pmos w=8u l=2u
xload_out stage1 load VDD VDD sg13_lv_pmos w=8u l=2u

* GAIN STAGE
* twice the load at the same Vsg against a copy of the tail, so stage2 trips
* exactly where the pair is balanced
xgain stage2 stage1 VDD VDD sg13_lv_pmos w=8u l=2u m=2
xsink stage2 VNREF TAIL VSS sg13_lv_nmos w=4u l=4u m=2

* OFF STATE
* stage2 at VDD puts OUT low with TEN low, also with VNREF dead
xstage2_off stage2 TEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT
xout_n OUT stage2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xout_p OUT stage2 VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends window_comparator


.subckt window VDD VSS VNREF TEN QSEL INJNEG OUTIP OUTIN OUTQP OUTQN CMPHI CMPLO

* CONTROL
* sel_q_b and sel_i_b are both high with TEN low, so no output reaches a comparator
xselq_n1 sel_q_b QSEL selq_mid VSS sg13_lv_nmos w=0.5u l=0.13u
xselq_n2 selq_mid TEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xselq_p1 sel_q_b QSEL VDD VDD sg13_lv_pmos w=1u l=0.13u
xselq_p2 sel_q_b TEN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND of TEN and sel_q_b, low for TEN high and QSEL low
xseli_n1 sel_i_b sel_q_b seli_mid VSS sg13_lv_nmos w=0.5u l=0.13u
xseli_n2 seli_mid TEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xseli_p1 sel_i_b sel_q_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xseli_p2 sel_i_b TEN VDD VDD sg13_lv_pmos w=1u l=0.13u
xneginv_n injnegb INJNEG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xneginv_p injnegb INJNEG VDD VDD sg13_lv_pmos w=1u l=0.13u
xteninv_n tenb TEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xteninv_p tenb TEN VDD VDD sg13_lv_pmos w=1u l=0.13u

* BIAS
* The NMOS gates stay on VNREF, which IREF keeps alive, and the drain is
* switched instead, so with TEN low nothing is drawn from VDD.
* Self-cascode copy of the reference diode, so a drain near 0.6 V costs under 1%.
* Four units into the diode, so pbias slews back from VDD against the larger PMOS gates.
xpref_lo pref_mid VNREF VSS VSS sg13_lv_nmos w=8u l=8u m=4
xpref_hi pref_drain VNREF pref_mid VSS sg13_lv_nmos w=64u l=1u ng=8 m=4
* 8u: at slow a 2u switch dropped 77 mV and the copy lost 0.5 % against the diode
xpref_sw pbias TEN pref_drain VSS sg13_lv_nmos w=8u l=0.13u
* 256 um2 a unit for 0.14% sigma per device. 8u long keeps a source within 1 % of the
* diode at 0.3 V of Vsd, where the top of a string sits near the upper edge at slow.
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=32u l=8u ng=4 m=4
xpoff pbias TEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* STRINGS
* IREF into the top of every string, so all four outputs carry the same DC load.
* Only the taps of the low output are used. At slow near the upper edge the
* string of the high output runs out of headroom and takes about 8 uA, which
* moves d by under 1 mV through the 160 ohm or so of a TIA half.
xsrc_ip ip_hi pbias VDD VDD sg13_lv_pmos w=32u l=8u ng=4
xsrc_in in_hi pbias VDD VDD sg13_lv_pmos w=32u l=8u ng=4
xsrc_qp qp_hi pbias VDD VDD sg13_lv_pmos w=32u l=8u ng=4
xsrc_qn qn_hi pbias VDD VDD sg13_lv_pmos w=32u l=8u ng=4
* 8.75 and 5.16 units of 1u by 9.5u in one instance each, for the test-mode
* transimpedance of 9.28k at 30 uA. The edges sit 0.045 dB above centre at tt,
* because slow reads about 0.05 dB lower than tt and fast 0.01 dB higher, so slow
* and fast keep equal margins. Each instance carries two heads (70 ohm) against
* the units' 2 per unit, made up in its length.
xlo_ip OUTIP ip_lo VSS rppd w=1u l=85.21u
xhi_ip ip_lo ip_hi VSS rppd w=1u l=50.13u
xlo_in OUTIN in_lo VSS rppd w=1u l=85.21u
xhi_in in_lo in_hi VSS rppd w=1u l=50.13u
xlo_qp OUTQP qp_lo VSS rppd w=1u l=85.21u
xhi_qp qp_lo qp_hi VSS rppd w=1u l=50.13u
xlo_qn OUTQN qn_lo VSS rppd w=1u l=85.21u
xhi_qn qn_lo qn_hi VSS rppd w=1u l=50.13u

* SINKS
* A sink under each string returns its IREF to VSS, so the strings don't load the TIA
* outputs in common mode and the CM trim sits where it does in receive mode. The switch
* is on the output side, so an output sees only its drain in receive mode.
* The sinks mirror a diode of their own, fed by a fifth source unit. On VNREF their
* gates slowed the injector's recovery, so It read 2.3 % higher at the first sample at
* fast than without sinks, which moved both edges 0.2 dB down.
xsbias_src sbias pbias VDD VDD sg13_lv_pmos w=32u l=8u ng=4
xsbias_hi sbias sbias sbias_mid VSS sg13_lv_nmos w=64u l=1u ng=8
xsbias_lo sbias_mid sbias VSS VSS sg13_lv_nmos w=8u l=8u
xsbias_off sbias tenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsink_ip_sw OUTIP TEN sink_ip VSS sg13_lv_nmos w=2u l=0.13u
xsink_in_sw OUTIN TEN sink_in VSS sg13_lv_nmos w=2u l=0.13u
xsink_qp_sw OUTQP TEN sink_qp VSS sg13_lv_nmos w=2u l=0.13u
xsink_qn_sw OUTQN TEN sink_qn VSS sg13_lv_nmos w=2u l=0.13u
xsink_ip_hi sink_ip sbias sink_ip_mid VSS sg13_lv_nmos w=64u l=1u ng=8
xsink_in_hi sink_in sbias sink_in_mid VSS sg13_lv_nmos w=64u l=1u ng=8
xsink_qp_hi sink_qp sbias sink_qp_mid VSS sg13_lv_nmos w=64u l=1u ng=8
xsink_qn_hi sink_qn sbias sink_qn_mid VSS sg13_lv_nmos w=64u l=1u ng=8
xsink_ip_lo sink_ip_mid sbias VSS VSS sg13_lv_nmos w=8u l=8u
xsink_in_lo sink_in_mid sbias VSS VSS sg13_lv_nmos w=8u l=8u
xsink_qp_lo sink_qp_mid sbias VSS VSS sg13_lv_nmos w=8u l=8u
xsink_qn_lo sink_qn_mid sbias VSS VSS sg13_lv_nmos w=8u l=8u

* MUX
* PMOS pass devices into comparator gates only, so no DC flows through them.
* Every node they pass sits above VCM near an edge, 0.5 V or more, which keeps
* them on at slow. First level picks the channel. The taps get 2u because they
* sit behind up to 35 kOhm of string, the outputs 1u to keep the TIA load small.
xmi_out_p OUTIP sel_i_b p_out VDD sg13_lv_pmos w=1u l=0.13u
xmi_out_n OUTIN sel_i_b n_out VDD sg13_lv_pmos w=1u l=0.13u
xmi_lo_p ip_lo sel_i_b p_lo VDD sg13_lv_pmos w=2u l=0.13u
xmi_lo_n in_lo sel_i_b n_lo VDD sg13_lv_pmos w=2u l=0.13u
xmi_hi_p ip_hi sel_i_b p_hi VDD sg13_lv_pmos w=2u l=0.13u
xmi_hi_n in_hi sel_i_b n_hi VDD sg13_lv_pmos w=2u l=0.13u
xmq_out_p OUTQP sel_q_b p_out VDD sg13_lv_pmos w=1u l=0.13u
xmq_out_n OUTQN sel_q_b n_out VDD sg13_lv_pmos w=1u l=0.13u
xmq_lo_p qp_lo sel_q_b p_lo VDD sg13_lv_pmos w=2u l=0.13u
xmq_lo_n qn_lo sel_q_b n_lo VDD sg13_lv_pmos w=2u l=0.13u
xmq_hi_p qp_hi sel_q_b p_hi VDD sg13_lv_pmos w=2u l=0.13u
xmq_hi_n qn_hi sel_q_b n_hi VDD sg13_lv_pmos w=2u l=0.13u

* Second level: INJNEG low compares the N output against the P taps
xmf_high n_out INJNEG high VDD sg13_lv_pmos w=1u l=0.13u
xmf_lo p_lo INJNEG ref_lo VDD sg13_lv_pmos w=2u l=0.13u
xmf_hi p_hi INJNEG ref_hi VDD sg13_lv_pmos w=2u l=0.13u
xmr_high p_out injnegb high VDD sg13_lv_pmos w=1u l=0.13u
xmr_lo n_lo injnegb ref_lo VDD sg13_lv_pmos w=2u l=0.13u
xmr_hi n_hi injnegb ref_hi VDD sg13_lv_pmos w=2u l=0.13u

* COMPARATORS
* one switch for both tails and both gain stage sinks, about 60 uA
xtail_sw tail TEN VSS VSS sg13_lv_nmos w=4u l=0.13u
xcmp_lo VDD VSS high ref_lo VNREF TEN tail CMPLO window_comparator
xcmp_hi VDD VSS high ref_hi VNREF TEN tail CMPHI window_comparator

.ends window
