.subckt injector VDD VSS IREF TEN INJEN INJNEG INIP ININ INQP INQN VNREF

* REFERENCE DIODE
* Every NMOS mirror on VNREF is a self-cascode pair (8u/8u below, 64u/1u above,
* common gate), so copies with drains from 0.35 to 0.75 V stay within about 1%.
* series rppd at the pin, secondary ESD for the mirror gates
xrpin IREF VNREF VSS rppd w=1u l=9.5u
* 64 um2 bottom device, 0.5% sigma in a 1:1 copy
xdiode_lo diode_mid VNREF VSS VSS sg13_lv_nmos w=8u l=8u
* 64x the bottom W/L, so diode_mid sits near 0.2 V
xdiode_hi VNREF VNREF diode_mid VSS sg13_lv_nmos w=64u l=1u ng=8

* CONTROL
* Both NAND3s pull down through one TEN and INJEN stack
xen_n1 en_low INJEN en_mid VSS sg13_lv_nmos w=0.5u l=0.13u
xen_n2 en_mid TEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* rev_b low: source into the N inputs, sink from the P inputs
xrevnand_n rev_b INJNEG en_low VSS sg13_lv_nmos w=0.5u l=0.13u
xrevnand_p1 rev_b INJNEG VDD VDD sg13_lv_pmos w=1u l=0.13u
xrevnand_p2 rev_b INJEN VDD VDD sg13_lv_pmos w=1u l=0.13u
xrevnand_p3 rev_b TEN VDD VDD sg13_lv_pmos w=1u l=0.13u
* fwd_b low: source into the P inputs, sink from the N inputs. rev_b stands in
* for INJNEG inverted, since it only counts while TEN and INJEN are high.
xfwdnand_n fwd_b rev_b en_low VSS sg13_lv_nmos w=0.5u l=0.13u
xfwdnand_p1 fwd_b rev_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xfwdnand_p2 fwd_b INJEN VDD VDD sg13_lv_pmos w=1u l=0.13u
xfwdnand_p3 fwd_b TEN VDD VDD sg13_lv_pmos w=1u l=0.13u
xrevinv_n rev rev_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrevinv_p rev rev_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xfwdinv_n fwd fwd_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xfwdinv_p fwd fwd_b VDD VDD sg13_lv_pmos w=1u l=0.13u

* BIAS
* The NMOS gates stay on VNREF at all times, which IREF keeps alive, and the
* drain is switched instead. With TEN low xpoff holds pbias at VDD. Left to the
* leakage of pref_sw it kept the receive-mode operating point from converging at
* slow in some mismatch samples.
* three units, so pbias slews 3x faster when TEN rises
xpref_lo pref_mid VNREF VSS VSS sg13_lv_nmos w=8u l=8u m=3
xpref_hi pref_drain VNREF pref_mid VSS sg13_lv_nmos w=64u l=1u ng=8 m=3
* 8u: 30 uA through a 2u switch left the copy's drain 0.1 V below the diode's at slow
xpref_sw pbias TEN pref_drain VSS sg13_lv_nmos w=8u l=0.13u
* 64 um2 a unit for 0.25% sigma per device, Vsg 0.64 V at slow leaves 0.45 V for the sources
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 m=3
xpoff pbias TEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* CURRENTS
* One 3x IREF source and one 3x IREF sink a channel, steered to P or N.
* Both collapse while TEN or INJEN is low. When they come back, the sink
* channel charge kicks VNREF by up to 0.25 V and the currents need up to
* 0.5 us to settle within 1%.
xsrc_i src_i pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 m=3
xsrc_q src_q pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 m=3
xsink_i_lo sink_i_mid VNREF VSS VSS sg13_lv_nmos w=8u l=8u m=3
xsink_i_hi sink_i VNREF sink_i_mid VSS sg13_lv_nmos w=64u l=1u ng=8 m=3
xsink_q_lo sink_q_mid VNREF VSS VSS sg13_lv_nmos w=8u l=8u m=3
xsink_q_hi sink_q VNREF sink_q_mid VSS sg13_lv_nmos w=64u l=1u ng=8 m=3

* SWITCHES
* The only devices on the TIA inputs, all off with TEN or INJEN low.
* NMOS switches on the sinks, PMOS on the sources, so each switch sees the far
* rail on its gate. A source NMOS would have 0.1 V of overdrive at slow.
* 4u keeps the sink drain near VNREF at slow, where a 2u switch drops 150 mV
xsw_sink_in ININ fwd sink_i VSS sg13_lv_nmos w=4u l=0.13u
xsw_sink_ip INIP rev sink_i VSS sg13_lv_nmos w=4u l=0.13u
xsw_sink_qn INQN fwd sink_q VSS sg13_lv_nmos w=4u l=0.13u
xsw_sink_qp INQP rev sink_q VSS sg13_lv_nmos w=4u l=0.13u
* 16u, Vsg is only 0.66 V at slow and the source needs the headroom. An 8u switch
* dropped 20 mV more there.
xsw_src_ip INIP fwd_b src_i VDD sg13_lv_pmos w=16u l=0.13u
xsw_src_in ININ rev_b src_i VDD sg13_lv_pmos w=16u l=0.13u
xsw_src_qp INQP fwd_b src_q VDD sg13_lv_pmos w=16u l=0.13u
xsw_src_qn INQN rev_b src_q VDD sg13_lv_pmos w=16u l=0.13u

.ends injector
