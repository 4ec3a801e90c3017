Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete
cases by hand. A second reading of the plan added four cases (R1 to R4). A review of the
first cut found six more (F1 to F6), and the change that answered them (the TIA at a
higher loop gain with a third pole, and the RT bypass ended on the channels' own state)
was read against the specification by a reviewer who had no part in it, who found five
(C1 to C5). X1 records the runs at crossed corners, and S1 and S2 two findings of the
selftest bench once the sequencer ran in it. A review of the signed-off design for every
mode the macro runs in found M1 to M13 and L1 to L4 (the drawn channel), and the review of
the plan for that work found P1 to P4. Every case below is a fault that the
plan or the design had; the fix column says what the design does about it now, and the
last column names the run that covers it and what that run showed. "signoff run" is
the whole `signoff run signoff/cowbiq.toml` of the CI run on a clean clone, with the
TIA channel extracted (Magic, fingers merged) and the other blocks as schematics;
other runs name their command and say schematic or extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The filter budget ignored the inverter's output conductance and the source
       loading. With g0 = 0.2 and the 8 kOhm on-state source, the first values gave
       Q = 0.60 and -3.8 dB at 18 MHz at slow.
     - critical
     - The loaded transfer function sets Cin and CL. g0 is G over the inverter's
       intrinsic gain, 0.8 at G near 28 against the plan's 0.1 to 0.3; the search in F1
       found that it costs under 0.1 dB of margin there, so the devices keep
       L = 0.5 um for headroom and Cin/CL holds Q instead.
     - bb at every corner prints g0, fn and Q beside its rows (signoff run): g0 0.82, 0.70 and 0.95
       at tt, slow and fast; the rows are in F1.
   * - 2
     - The window edges are IREF times rppd, so against one typical datasheet figure
       both edges move +0.74 dB at slow and -0.82 dB at fast and leave their bands.
     - critical
     - The datasheet gives the test-mode transimpedance per corner (typical scaled by
       the corner's rppd), and the selftest bench refers each edge to it.
     - selftest prints the edges against the per-corner figure and against the single
       one. signoff run holds them at tt. After the TIA change and the fixes in
       failures, make selftest-corners (extracted channel, 20 samples at slow and at
       fast) gave 3-sigma bands of -2.17 to -1.89 and 1.87 to 2.12 dB at slow and
       -2.11 to -1.80 and 1.91 to 2.17 dB at fast, with -2.12 to -1.82 and 1.91 to
       2.16 dB at tt (signoff run): at least 0.30 dB inside every band, against 0.10 dB
       at slow before. With the sequencer in the bench the bands are -2.13 to -1.83 and
       1.90 to 2.15 dB at tt (signoff run), -2.17 to -1.89 and 1.87 to 2.12 dB at slow
       and -2.14 to -1.83 and 1.88 to 2.14 dB at fast (make selftest-corners), at least
       0.33 dB inside every band.
       The mirror copies that set an edge stay m= copies. The kit divides the
       threshold and mobility draw of a device by the square root of its m, so such a
       copy draws like the mean of separate instances. Only its 2 nm length and 4 nm
       width draws are shared, which move the current of these long devices by about
       0.05 % or less, against 0.1 to 0.3 % from the threshold draw.
   * - 3
     - At fast a 40 uA test current drives the rising output near the edge of PMOS
       saturation, so a part 2 dB high could read low and pass.
     - major
     - It = 3 IREF = 30 uA, edge resistors scaled to suit, comparator offset under
       7 mV at 3 sigma.
     - make selftest-sweep (fast, schematic, G near 28): at 30 uA the rising output's
       PMOS keeps 95 mV of saturation margin; at 45 uA it keeps 31 mV and the output is
       0.42 % below linear; the margin reaches zero near 53 uA.
   * - 4
     - After QSEL switches, the mux, comparator and synchronisers delay the new result,
       so the Q sample could read the I result.
     - major
     - Four cycles after every QSEL or INJNEG change before a sample.
     - seq_tb (signoff run, model parameters of tt, slow and fast): a part with only Q
       outside fails, and the reverse, also with the model's comparator delay raised to
       90 ns, where a sequencer that samples earlier than four cycles reads the I result;
       each of the four samples alone outside fails. The planted fault
       tests/faults/seq_early_q.patch (Q sampled one cycle after QSEL) fails six cases
       at each corner and is caught by seq_bench.
       The selftest bench runs the sequencer itself through d_cosim against the transistor
       macro, and a good part passes at tt, slow and fast (signoff sim).
   * - 5
     - With the header in triode at slow, the CM loop gain falls about 20 dB and a loop
       compensated at typical settles too slowly for 500 ns.
     - major
     - The header gate is preset from a replica in the bias block; the CMFB only
       trims seven of 48 header fingers, and its gate starts at the preset.
     - stab (signoff run): CM loop margin 105.4, 111.9 and 104.4 degrees at tt, slow and fast. make
       rx-long (rx at slow to 3 us, extracted): the settled common mode and tone
       amplitude of the 0.65 us run lie 1.7 mV and 0.015 dB from their 3 us values.
   * - 6
     - The on-state equivalent returned its 8 kOhm Norton resistor to ground, drawing
       55 uA from each TIA input; a series 10 pF instead made a 1.9 MHz high-pass.
     - major
     - The Norton resistor returns through 10 nF.
     - bb prints the input's offset from VCM at its operating point, 2.2, 0.3 and 4.3 mV at
       tt, slow and fast, and its peak and droop from 100 kHz (signoff run).
   * - 7
     - After a long power-down Cin recharges through RT (126 ns at slow), which the
       wake-up budget left out.
     - minor
     - An NMOS switch across each RT from power-down release until the channels have
       charged (F3), with half-size dummies on both sides against its charge.
     - rx at slow starts from the power-down operating point: wake_cm 124 ns (signoff
       run).
   * - 8
     - The CPU budget had no margin: rx near 9 CPU minutes a corner, run again by the
       model bench, and again by any fault aimed at it.
     - minor
     - The model's transistor reference will be a short settled run; faults will be
       aimed at AC benches; rx has a minutes limit. The first rx took 17 CPU minutes,
       see failures.
     - rx prints its ngspice analysis time; see F6 for the figures of the CI run. The
       first whole run of the re-sized TIA on the schematic took 886, 858 and 848 s at
       0.9 us (signoff run before the drawn channel).
   * - 9
     - With the IREF source returned to VDD, power-down current is 10 uA plus leakage;
       with the pin opened, the source drives it to a junction clamp.
     - minor
     - IREF is sunk to VSS through a diode that is always on; the bench feeds it from
       its own supply.
     - pd at fast (signoff run): 2.57 uA with the LO stopped. The IREF pin sits at
       0.42 V.
   * - 10
     - A synchronous reset can't clear the sequencer while CLK is stopped, so TMODE
       could power up high.
     - minor
     - RSTN clears every register asynchronously, released through a synchroniser.
     - seq_tb (signoff run): with CLK held low from time 0, RSTN low gives no unknown
       output (unknown_outputs 0, row seq_reset); mid-run with CLK stopped, RSTN low
       clears every output and every register, read hierarchically, and a new run
       after release passes.
   * - R1
     - The on-state equivalent left out the charge that the RF node capacitance carries
       from one phase to the next, f C (Vk - Vprevious) at each input, about
       0.6 mS (1 +- j) beside the Norton's 0.125 mS. It lowers the conversion by about
       2 dB and makes the two sidebands differ.
     - major
     - The equivalent carries that term with C = 0.29 pF (LNTA, switches, wire). bb
       drives the four paths in quadrature for both sidebands and reports the worse;
       noise and stab use the same equivalent.
     - bb, noise and stab (signoff run). The model will take its parameters from
       these runs.
   * - R2
     - The model's output mapping is undefined; I = K Re and Q = K Im gives Q lagging
       I for a tone above the LO, the other sideband, and the model bench compares
       only magnitudes.
     - major
     - The model's outputs are defined as I = K Re(envelope), Q = -K Im(envelope).
     - model (signoff run): sideband_ok is 1 at tt, slow and fast only if the model and
       the transistor reference both give Q leading I by 45 to 135 degrees above the LO
       and lagging below (row model_sideband). The model gave +90/-90 and the
       transistors +89.8 to +90.0/-90.1 to -90.3 degrees (make model-params).
   * - R3
     - With "both low means inside", an unpowered or dead window reads as inside and a
       dead part passes.
     - major
     - Each comparator output is high when the signal exceeds its edge, so inside is
       CMPLO = 1 and CMPHI = 0, and both are held low when the window is off.
     - selftest runs the sequencer a second time with PD high and prints its TPASS as
       pass_dead, which the row selftest_dead holds at 0 in every sample. The bench
       that drove the controls itself read 0 in 20 of 20 at tt, slow and fast (signoff
       sim, make selftest-corners); with the sequencer it read 0 in 20 of 20 at tt
       (signoff run) and at slow and fast (make selftest-corners).
   * - R4
     - Nothing says what TEST falling does, so a repeated test can return the old
       result, or a tester that lowers TEST before reading sees a good part fail.
     - minor
     - TEST low aborts any run, leaves test mode and clears TDONE and TPASS; results
       are valid only while TEST is high.
     - seq_tb (signoff run): TEST falling mid-run clears TMODE, INJEN, TDONE and TPASS
       within four edges and no TDONE follows; a pass, then TEST low, the part made bad
       and TEST high again gives TPASS 0, and TPASS is never high with that run's
       TDONE.
       The selftest bench runs a pass, then TEST low and high with PD high and a fail, without
       RSTN, at tt, slow and fast (signoff sim).
   * - F1
     - The filter edges sit on their limits at the temperature ends that the locked
       corners leave out: atten80 16.02 dB at fast and -40 C, droop -2.68 dB at slow
       and 85 C, on the first cut's schematic.
     - critical
     - The loaded transfer function, with the RF node's term a = RT (1/8k + f_LO C_RF)
       plus or minus j RT f_LO C_RF for each sideband and the RT C spread of about 20 %
       between slow and fast, was searched for the best Cin and CL. Without a third pole
       the worst margin over peak, droop and atten80 is about 0.15 dB at G = 12,
       0.6 to 0.7 dB at G = 16 to 28 and 0.7 to 0.8 dB at G = 30 to 35 with Cin of
       31 to 43 pF. An output pole (Ro and Co after CL, with the ADC load) adds 0.3 to
       0.4 dB at G near 28 with Cin near 16 pF, because it steepens the transition from
       18 to 80 MHz. The design takes G near 28 (inverter devices 2.4 times wider at the
       same density), Ro 2.15 kOhm, Co 0.85 pF, and Cin and CL re-centred on bb at slow
       and fast, each at -40 and 85 C, first on the schematic, then on the extracted
       channel (Cin 12.5 pF, CL 2.14 pF).
     - Project rows bb_peak_temp, bb_droop_temp and atten80_temp (signoff run): worst
       peak 0.46 dB, droop -1.73 dB at slow and 85 C, atten80 17.26 dB at fast and -40 C,
       so the margins are 1.04, 1.27 and 1.26 dB. make crossed (extracted, eleven
       crossed corners): worst peak 0.53 dB, droop -1.73 dB, atten80 17.26 dB.
   * - F2
     - The TIA loop gain against the RF node's switched capacitance (about
       1/(f_LO C_RF) = 1.7 kOhm at each input) was 6 dB at 10 kHz, which cost
       conversion (zconv 61.9 dBohm at fast) and split Q between the sidebands (0.65
       and 0.92 at slow, 85 C).
     - major
     - G near 28 for 0.7 mW more: 3.28 mW of active power at typical against 8 mW.
       stab prints the loop gain at 10 kHz and a half's input impedance at 1 MHz.
     - stab (signoff run): 11.38, 11.43 and 11.51 dB at 10 kHz and 307, 318 and 294 ohm at tt, slow and fast. rx
       (signoff run): zconv 64.6, 65.2 and 63.7 dBohm at tt, slow and fast, at least 3.7 dB over its
       limit. bb (schematic, tt): Q of 0.88 and 0.96 on the two sidebands.
   * - F3
     - The RT bypass ended on a fixed timer 75 to 90 ns after the channels had
       settled, so the tone appeared late and wake_tone missed its 250 ns stretch at
       slow (271 ns).
     - minor
     - A detector ends the bypass: two NMOS in series on the CM sense nodes of both
       channels against one on VCM trip 20 to 25 mV below VCM (DC, tt, slow, fast and
       their other temperature ends); an rppd and MIM delay of about 60 ns follows, for
       the LNTA's coupling capacitor (failures); a latch holds the release until
       power-down, and a watchdog of about 300 ns releases it should the detector never
       trip.
     - rx (signoff run): wake_cm 100, 124 and 72 ns and wake_tone 173, 235 and 131 ns at tt, slow and fast,
       against 105/193, 158/271 and 149/139 ns with the timer.
   * - F4
     - The dead-part check was a grep of signoff's run logs in the test script.
     - minor
     - The project row selftest_dead holds selftest.pass_dead at 0 over 20 samples.
     - signoff run: 0 in 20 of 20 samples at tt.
   * - F5
     - The block benches named the kit's install path in their .lib lines.
     - minor
     - They are benches of signoff/cowbiq.toml with no rows, fed by signoff.
     - make blocks (tt, schematic): mixer_tb, injector_tb and window_tb run with no
       failed check.
   * - F6
     - rx took 794 to 847 CPU s a corner on a clean clone, not the 313 to 346 s
       recorded, and the extracted channel, with a transistor for each finger (192
       fingers against 26 devices), took it to about 40 CPU minutes a corner
       (signoff sim on a loaded machine).
     - minor
     - The simulated netlist is Magic's extraction with each transistor's fingers
       merged into one device (layout/merge_fingers.py, make extract), which signoff
       checks against the schematic and Magic's capacitance. The receive run ends at
       0.65 us instead of 0.9 us, since wake-up now ends by 250 ns.
     - CI run on a clean clone with the model and sequencer in place: rx 774, 782 and
       761 s of ngspice at tt, slow and fast, the model bench 402, 393 and 393 s (its
       transistor reference two runs of 140 ns), a selftest sample 115 to 138 s; the whole
       .ci/run took 18 min 53 s of wall time and 121 CPU minutes on this 8-core machine.
   * - C1
     - The higher G raised the test-mode transimpedance from 8.77 to 9.28 kOhm while
       the window and the datasheet figure stayed at 8.77 kOhm, and the selftest bench
       swept through Ro and found no edge, so edge_hi and edge_lo failed.
     - critical
     - The edge strings were lengthened for 9.28 kOhm and the selftest bench sweeps
       its current at the TIA inputs, reading the window's own inputs (failures).
     - make selftest-corners and signoff run (20 samples, extracted channel, sequencer
       in the bench): 3-sigma bands at least 0.33 dB inside both edge bands at tt, slow
       and fast; selftest_pass 20 of 20 at each.
   * - C2
     - The first detector tripped 90 to 120 mV below VCM and its current-starved
       delay spread from 16 to 53 ns, so at slow the bypass opened into the coupling
       capacitor's charging tail and wake_cm rose to 193 ns.
     - minor
     - The detector was re-sized to trip 20 to 25 mV below VCM, the delay became an
       rppd and MIM RC, and the old timer stays as a watchdog.
     - As F3.
   * - C3
     - With the output pole inside the biquad's band, bb's fn and Q no longer describe
       a biquad, and a model built from them alone misses by 0.46 dB at 10 MHz.
     - minor
     - The model carries a third pole. The model bench fits the complex two-pole filter
       and a third pole to the on-state AC of both sidebands at once; the third pole
       lands at 71 to 98 MHz (slow to fast), above Ro with Co and the ADC load alone,
       because Ro also loads the TIA output.
     - model (make model-params): the fit is within 0.02 dB of the AC response from 1 to
       30 MHz at each corner, and make model-sweep puts the model within 0.013 dB of it to
       30 MHz and 0.14 dB to 100 MHz; model_zt 0.05, 0.14 and 0.25 dB at tt, slow and fast.
   * - C4
     - The ADC samples from a passive source of 2.15 kOhm and 0.85 pF, so a sampler
       that starts each track phase from unrelated charge kicks OUT by up to 37 % and
       needs 17 to 20 ns to settle to 0.1 %.
     - minor
     - No change: the specification loads each output with a fixed 500 fF. The
       output source is stated in the README's Interface section, for the ADC's
       designers; a lower Ro with a larger Co at the same pole is the remedy if they
       need it.
     - README, Interface.
   * - C5
     - Documents and comments described the old design (8.77 kOhm, the bypass timer,
       twenty header fingers, the old results).
     - minor
     - Updated with the new runs.
     - This table and the README.
   * - S1
     - TMODE and INJEN rise on the same clock edge, so the first sample follows the start
       of the injector and the window as well as the current step. At tt the window
       input overshoots to about twice its final value 75 ns later, CMPHI stays high
       until 352 ns, and the input is still about 0.5 % high when I+ is read 800 ns
       after the step.
     - minor
     - No change: 0.5 % is 0.04 dB against at least 0.30 dB between each 3-sigma edge
       band and its limit. Raising INJEN some cycles after TMODE is the remedy should
       a later design settle more slowly.
     - selftest with the sequencer (signoff run, 20 samples at tt): edges 1.90 to 2.15
       and -2.13 to -1.83 dB, 0.01 dB lower than with test mode held from the start;
       the overshoot from a scratch run at tt with the waveforms written out.
   * - S2
     - Two of the four cycles after a QSEL or INJNEG change go to the comparator
       synchronisers, so the window has 100 ns, not four cycles, to settle.
     - minor
     - No change: the comparators answer a step of test current in 23 to 26 ns at tt,
       slow and fast, and a QSEL change moves nothing that has to settle longer.
     - model bench (signoff run): cmp_delay 23.4, 26.5 and 24.2 ns. seq_tb runs the
       one-channel-outside cases with the model's comparator delay at 90 ns, and the
       four-cycle sequencer still fails the part there.
   * - X1
     - The locked corners pair slow with -40 C and fast with 85 C and leave out the
       crossings that the specification's ranges allow.
     - minor
     - runs/crossed.toml adds slow at 85 C and at 1.32 V, fast at -40 C and at 1.08 V
       (hot and cold), slow transistors with bcs passives and fast transistors with
       wcs passives (hot and cold), and tt at -40 and 85 C; make crossed runs each
       block's shortest bench there. Nothing failed.
     - make crossed (extracted channel): bb worst peak 0.53 dB (ss with bcs passives,
       -40 C), droop -1.73 dB (slow at 85 C), atten80 17.26 dB (fast at -40 C); tia_pm
       at least 70.9 and cmfb_pm at least 104.5 degrees; startup at most 24 ns;
       power-down current at most 2.22 uA (ff with wcs passives, 85 C); selftest two
       samples a corner, both passing, dead part failing, edges from -2.13 to -1.89 dB
       and 1.83 to 2.12 dB.
   * - M1
     - The start-up bench referred the RB drop to its own final value, so a bias stuck
       at leakage read "settled at 0 ns", and its supply-ramp case timed from the end of
       the ramp, where a live bias also reads 0.
     - major
     - startup first finds the operating point from a live guess, which must lie in a
       band around the design's bias (RB drop 20 to 200 mV, VCM 0.3 to 0.6 V), and then
       times each event until the RB drop is within 5 % and VCM within 10 mV of it for
       good; a bias that never gets there reads as the whole time left. The ramp case
       times from VDD crossing 90 %. The planted fault tests/faults/startup_kick.patch
       wires the start-up kick to vbn instead of vbp. Without the kick at all, the bias
       still started at tt and fast (790 and 82 ns) but stayed dead at slow.
     - startup (signoff run): 21.5, 25.5 and 13.6 ns at tt, slow and fast. With the kick
       on vbn the bias stays dead after release at every corner and after the ramp at tt
       and slow, and the fault is caught by startup (signoff run, faults).
   * - M2
     - With the release detector held off, the watchdog, a quarter unit of the bias
       current into 0.94 pF, opened the RT bypass 372 ns after release at tt and 552 ns
       at slow, so wake_tone missed 500 ns at slow.
     - major
     - The watchdog is an rppd and MIM time constant (161 kOhm, 2 pF) like the release
       delay, so it follows the passives only. Its NOR falls 195, 241 and 313 ns after
       release at fast, tt and slow, later than the detector (69, 96 and 135 ns) at each.
     - make wake-backup (the receive run to 1 us on a copy with the detector's sense
       device off, extracted channel, final design): wake_tone 331, 430 and 266 ns and
       wake_cm 116, 130 and 79 ns at tt, slow and fast. With the old watchdog the
       bypass alone opened 552 ns after release at slow (a scratch baseband run).
   * - M3
     - The power-down figure with the LO running came from the 10 to 20 ns window of a
       20 ns run, while the figure read at the 5 ps step was still drifting.
     - minor
     - pd averages the LO-running current over the 40 LO periods from 30 to 50 ns and
       prints both figures; the row takes the larger, the current with the LO held low.
     - pd at fast (signoff run): 2.57 uA with the LO held low.
   * - M4
     - The mixer bench fed VGB and the TIA inputs from fixed voltages of tt, so its gate
       levels at slow and fast, and the comments in spice/mixer.spice, were guesses.
     - minor
     - mixer_tb takes VCM, VGB and the drivers' enable from the bias block at its corner.
     - make blocks and signoff sim mixer_tb at slow and fast (schematic): on-state Vgs
       0.91, 1.02 and 1.12 V and peaks of 1.02, 1.09 and 1.19 V at slow, tt and fast; Ron
       84, 52 and 43 ohm. The comments in spice/mixer.spice quote these.
   * - M5
     - The sequencer bench's abort case checked four of the six outputs, so a step
       register not cleared on abort (INJNEG left high) passed; an unknown TEST started a
       run; nothing stated how long TEST must stay low.
     - minor
     - TEST high, and only that, lets the sequencer run, so an unknown TEST holds it
       idle. The bench checks all six outputs after two aborts (INJNEG high, and QSEL
       high), runs 60 cycles with TEST unknown, and aborts a run with a 60 ns low pulse
       just after a clock edge. The README gives 60 ns as TEST's minimum low time.
     - seq_tb (signoff run): 21 cases at each parameter file, no failure. On scratch
       copies, the step register left uncleared failed four cases and the earlier RTL
       failed test_unknown.
   * - M6
     - The sequencer's constraints had no clock uncertainty, input transition or output
       load, gave the asynchronous inputs a clock-relative delay, and nothing counted
       unconstrained endpoints or slew, capacitance and fanout violations.
     - minor
     - flow/constraint.sdc adds 0.5 and 0.1 ns of setup and hold uncertainty, 0.2 ns
       input transitions, 20 fF output loads and a fanout limit of 8; RSTN, TEST, CMPHI
       and CMPLO get a 2 ns maximum delay to their first flop and no hold check. A false
       path instead left the three synchroniser inputs unconstrained. flow/figures.py
       prints the counts, and rows seq_unconstrained, seq_slew, seq_cap and seq_fanout
       hold each at 0.
     - seq_flow (signoff run) and tests/test_flow_figures.py.
   * - M7
     - No netlist had the macro's pins: the selftest bench wired the sequencer to the
       core itself.
     - minor
     - spice/cowbiq.spice is the macro at its pins, the core with the sequencer through
       d_cosim, and the selftest bench runs it, pausing CLK in a second run of the
       sequencer for the edge sweep.
     - selftest (signoff run).
   * - M8
     - In test mode the window strings sourced IREF into each TIA output, so each
       channel's trim had to shed about 20 uA. At slow the CM loop gain at 10 kHz fell to
       -8.8 dB and regulated nothing, and stab ran receive mode only, with the I
       channel's CM loop alone broken.
     - major
     - A switched sink under each string returns its IREF to VSS, so the strings leave
       the CM loop alone; the sinks mirror a diode of their own, because on VNREF they
       slowed the injector and moved both self-test edges. stab breaks nine loops at
       every corner: in receive mode the I channel's differential loop and each
       channel's CM loop, in test mode each of the four halves alone and each channel's
       CM loop. Rows cmfb_q_pm, tia_pm_test and cmfb_pm_test hold the new ones at 45
       degrees or more.
     - stab (signoff run); the CM loop gain at 10 kHz is printed for both modes and both
       channels.
   * - M9
     - The trim covered about 5 % of the channel current at slow in receive mode and
       1.5 % in test mode, while the one-finger header replica mismatched by about 8 % at
       one sigma; match at slow left the output CM more than 20 mV off VCM in 2 of 20
       samples, and no row ran mismatch away from tt.
     - major
     - 20 of the 48 header fingers trim (7 before), the replica is eight fingers of each
       channel device, the CMFB pair is 3 um long against the wider trim, and the preset
       amplifier runs at twice the current so the trim's capacitors follow VPRE at
       wake-up. match prints the trim range left at balance in both modes, the smaller
       direction of the worse channel, which is linear in mismatch; rows trim_rx and
       trim_test hold its mean less 3 sigma over 20 samples at 10 % or more at tt, slow
       and fast, and irr_match, offset and offset_test run there too.
     - match (signoff run, 20 samples at each corner); make selftest-corners for the
       self-test at slow and fast.
   * - M10
     - rx_post took the tone envelope as hypot(I, Q), so one channel 1.9 dB low read
       -0.86 dB, and unequal settled amplitudes put a synthetic wake-up at 928 ns instead
       of 106 ns.
     - minor
     - Each channel is read against its own settled amplitude and phase, and wake_tone is
       the later of the two (wake_tone_i_ns and wake_tone_q_ns are printed).
     - tests/test_rx_post.py (unequal channels in both orders, one channel low, I and Q
       each); rx (signoff run).
   * - M11
     - The model's hold ended where the CM reached 10 % of a release with the mixer open,
       and the RT bypass was not modelled, so the model's tone was within 1 dB 82, 104
       and 55 ns after release against 186, 242 and 136 ns on transistors.
     - major
     - The model holds its filter for bypass_time, read from the bypass gate in a block
       release that carries the LNTA's coupling charge (leaving it out moves the release
       by 1.6 to 3.6 ns). The model bench makes its own whole-circuit release, which is
       also its settled reference above the LO, and reads model and transistors with
       rx_post's wake routine; row model_wake holds the difference within 20 ns.
     - model (signoff run) at tt, slow and fast.
   * - M12
     - Nothing compared the committed model parameters with a fresh fit, an unstable pole
       was accepted, and five model mutations (no wake hold, CM stuck at the power-down
       level, idd swapped between modes, no comparator delay, wake_tau 1000 times too
       slow) passed every test.
     - major
     - read_params refuses unstable poles, edges or levels out of order and values out
       of range, NaN included. The model bench prints the largest difference of the
       committed file from its fresh fit (row model_params, 1 %), tests/model_tb.sv has
       known answers for power-down, CM wake-up, idd in each mode, the test step and the
       comparator delay, and each mutation is a planted fault that runs the model's
       tests.
     - tests/test_model.sh (54 checks); faults model_no_wake_hold, model_cm_stuck,
       model_idd_swapped, model_no_cmp_delay and model_slow_wake (signoff run).
   * - M13
     - The model's outputs were unbounded, I and Q shared one conversion gain, no module
       had the macro's pins, and nothing said what the model assumes.
     - major
     - An output limit fitted to a large-signal run of 10 uA to 1 mA, a clamp at the
       rails, conv_i and conv_q, the wrapper cowbiq_macro with the macro's pins, and the
       datasheet's sections on what the model assumes and leaves out.
     - model (signoff run), row model_swing within 0.5 dB; the swing, rails and macro
       known answers in tests/model_tb.sv.
   * - L1
     - Magic gives a shorted dummy finger its whole net's area and perimeter, so the
       merged netlist carried about 45 fF of junction that silicon does not have on each
       X and 5 to 9 um2 on each input.
     - minor
     - The merge takes each shorted finger's own diffusion from the GDS
       (layout/diffusion.py), and make extract stops when a net's AD + AS or PD + PS
       differs from the drawing.
     - make extract in CI (11 nets agree); tests/test_check_junctions.py, where the old
       extraction fails.
   * - L2
     - The halves were unequal: IN wiring 122.8 against 150.1 fF, X to VPRE 0.21 against
       6.84 fF, X to dio 8.05 against 0.26 fF, INN to XP 3.11 against INP to XN 0.50 fF.
     - major
     - Mirrored TopMetal2 lines in each MIM array, row buses in the order P, shield,
       shared, shield, N with VPRE, dio and vtrim each between VSS shields, mirrored trunk
       groups, and VSS lines framing each array. benches/tia_caps.py prints each half's
       wiring plus junction capacitance and couplings.
     - The tia_caps rows of signoff/tia.toml (signoff run of tia): every P-to-N
       difference at 1 fF or less and every coupling to VPRE, dio, vtrim and the logic
       nets under 1 fF.
   * - L3
     - Inverter rows ended on the P half at both ends, the header and trim row had no end
       dummies, the block had no guard ring for its place beside the LO drivers, and the
       README's height was not the script's.
     - minor
     - ABBA BAAB units, an off dummy at each end of the header row, a ptap ring around
       the block and ntap rings around both PMOS wells; the README takes the size from
       the script's output.
     - signoff run of tia (DRC, LVS).
   * - L4
     - The redraw moved the filter edges (droop at slow and 85 C from -1.73 to
       -1.84 dB, atten80 at fast and -40 C from 17.26 to 17.62 dB), and full-height trunks
       slowed wake_cm at tt from 100 to 119 ns.
     - minor
     - Cin, CL and Co re-centred on bb at slow and fast (units of 45.4, 18.65 and
       11.7 um), and each trunk spans only its own net's junctions.
     - bb_droop_temp and atten80_temp (signoff run); rx (signoff run).
   * - P1
     - Moving every mismatch row to slow and fast, self-test included, adds about 100 CPU
       minutes, so CI would take 21 to 29 minutes on 8 cores.
     - major
     - Mismatch at slow and fast runs on operating-point and AC benches only; the
       self-test's 20 samples at slow and fast stay in make selftest-corners; every bench
       has a CPU budget (minutes), the two longest start first, and the selftest bench
       runs at a 4 ns step (40 % less CPU, edges within 0.001 dB).
     - CI's "time of each bench" step (doc/bench_times.py) and its wall time, in the
       README.
   * - P2
     - A row that asks the CM loop to be alive in all of 20 samples passes most seed sets
       with a trim of two sigma, and stab broke only the I channel's CM loop.
     - major
     - As M8 and M9: the trim range left, linear in mismatch, at 3 sigma over 20
       samples at three corners, and stab breaks each channel and each half.
     - trim_rx, trim_test, cmfb_q_pm, tia_pm_test and cmfb_pm_test (signoff run).
   * - P3
     - A model wake-up row within 10 % is 13 ns at fast, under one time constant of the
       LNTA coupling charge, which a block run with the mixer open does not carry; a
       whole-circuit release run adds about 5 CPU minutes a corner.
     - major
     - As M11: within 20 ns, the same wake routine on both, the release run doubling as
       the reference above the LO, the block run given the RF-side charge, and a
       measured budget of 25 minutes.
     - model_wake (signoff run).
   * - P4
     - Per-half capacitance with the MIMs hides a 20 % wiring difference, an absolute
       1 fF bound on X to vsp can never pass (about 20 fF a half by design), and the
       cross-half couplings were left out.
     - medium
     - As L2: wiring plus junction per half, P-to-N differences at 1 fF or less with the
       cross-half pairs, absolute bounds only for the shielded and logic nets.
     - The tia_caps rows (signoff run of tia).
   * - D1
     - Power-down row stale (2.22 uA) and silent that it counts VDD alone; on-state
       equivalent undescribed.
     - minor
     - Final figure, named as VDD current beside IREF's 10 uA; equivalent described.
     - pd at fast (signoff run): 2.57 uA.
   * - D2
     - Documents gave -1.46 uA with the LO running as charge returned into VDD; it is
       integration error at pd's 5 ps Gear step.
     - minor
     - That figure and its reason dropped.
     - pd at fast (signoff run): 2.57 uA, LO held low.
