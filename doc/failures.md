# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the
bench and corner that showed them; all are schematic runs unless they say otherwise.

## Bias start-up device never let go
- Seen: at slow the beta multiplier's two branches differed by 38 % and gm of its reference device rose 22 % above typical instead of tracking RB (operating point of the bias with one TIA channel).
- Cause: the start-up pull-up (0.5u/4u PMOS) passed 3 uA, more than the release device could sink at ss and -40 C, so the start-up device kept injecting about 2.5 uA into the PMOS diode.
- Fix: a 0.3u/10u pull-up and a 4u release device. The injected current fell to femtoamperes at every corner, and the branch currents now agree within 2 %.

## TIA channel starved at slow
- Seen: at slow the header dropped 30 mV, the CMFB trim sat at its rail and the output common mode was 28 mV below VCM.
- Cause: the first sizing ran each half at 150 uA, which put VCM at 0.52 V and the PMOS at 0.54 V of source-gate drop under a 1.08 V supply.
- Fix: a lower current density (RB from 17 to 30 um), wider inverter devices (14u NMOS, 90u PMOS) and a 60 um header. The header now drops 86 mV at slow and the trim sits mid-range.

## Common-mode loop crossing over at the TIA poles
- Seen: 19 degrees of phase margin at 24 MHz (stab, typical).
- Cause: the CMFB amplifier's gain-bandwidth put the crossover on top of the TIA's own complex poles.
- Fix: half the amplifier gm and a 2 pF dominant-pole capacitor, giving a crossover of 1.5 to 3 MHz and 95 degrees or more. The slower loop would then slew for hundreds of nanoseconds at wake-up, so the trim gate is now held at the header preset while the RT bypass is on and starts from balance.

## Replica preset off by 26 mV
- Seen: during the RT bypass the channel settled 26 mV below VCM at typical, and the CM loop then took 300 ns to pull it in.
- Cause: the replica's devices were single fingers of other widths than the channel's (1.4 um against 7 um NMOS fingers, 3.6 um against 10 um header fingers).
- Fix: the replica is now one finger of each channel device, and the channel header is 20 fingers of that width (17 preset, 3 trim). The bypass state now lands within 1 mV of VCM at slow.

## RT bypass open at slow
- Seen: at slow the output and input of a half differed by 100 mV during the bypass.
- Cause: the 4 um bypass switch has only 0.6 V of gate drive at ss, 1.08 V and -40 C, which left it at several kilohm against 15 pF.
- Fix: a 40 um switch with a half-size dummy on the input side to take back its channel charge.

## Baseband droop at slow
- Seen: -3.53 dB at 18 MHz at slow once the on-state equivalent carried the RF node's charge sharing and the window and injector loaded the TIA (bb, slow).
- Cause: the charge carried over by the RF node capacitance adds about 0.6 mS of complex conductance at each input, which lowers Q on one sideband, and the test circuits added 40 fF to each node.
- Fix: Cin 12 pF and CL 1.8 pF of MIM. Cin/CL nearer (1+g0)/(1+a) raises Q and fn together. Slow droop is now -2.16 dB and fast attenuation 16.6 dB.

## Receive run far over its CPU budget
- Seen: the first whole-circuit receive run took 17 CPU minutes at typical for 0.9 us.
- Cause: the four 25 ps LO edges every 500 ps hold the time step near 6 ps, and every one of about 300 MOS instances is evaluated at each Newton iteration, including the idle window and injector, which were two thirds of that cost.
- Fix: the window and injector were rebuilt with fewer instances (window 126 MOS and 60 rppd down to 58 and 8, injector 55 MOS down to 34) with their edges within 0.03 dB of before, and the receive bench runs with reltol 2e-3 and trtol 20, which moved its figures by 0.02 dB (zconv) and 0.5 % (power) at typical. The receive run now takes 313 to 346 CPU seconds a corner (signoff run).

## Operating point lost at slow
- Seen: at slow the baseband bench's operating point failed every stepping method and fell back to a transient that had not settled, which left the TIA inputs 58 mV below VCM and showed a droop of -3.34 dB (signoff run, bb, slow).
- Cause: the whole macro at slow needs more than ngspice's default 100 Newton iterations for its operating point. Adding four power-down pull-downs had only changed the path of the iteration.
- Fix: `itl1=1000` for every simulation in the sign-off configuration. The same bench then converged with the inputs 0.2 mV from VCM and -2.15 dB of droop. The start-up bench's power-down operating point also needed its reltol of 1e-4 relaxed to the default.

## Self-test window off centre
- Seen: with the datasheet transimpedance set to the simulated 8.77 kOhm, the edges read -1.77 and +2.25 dB at typical (selftest, tt).
- Cause: the edge strings were sized for 9 kOhm and 30 uA, a 270 mV product, where the macro gives 265 mV.
- Fix: both strings shortened by 3.1 % (8.23 and 13.07 RT units to the taps). The edges read -2.01 and +2.01 dB at typical.

## Self-test sweep lost after the TIA change
- Seen: once the window read the TIA outputs ahead of Ro, the selftest bench found no lower edge and put the upper one at +11 dB (selftest, tt).
- Cause: the sweep forced its current into OUTIP and OUTIN, so most of it crossed Ro while the nodes that the window reads hardly moved (about 160 ohm ahead of Ro). d, taken at the outputs, was mostly the drop across Ro.
- Fix: the sweep current goes into the TIA inputs instead, 15 uA either side of It, so d moves through Zt from half to 1.5 times its test value, and the crossings are read at the window's own inputs.

## Self-test window off centre after the TIA change
- Seen: the test-mode transimpedance rose to 9.28 kOhm at typical (mean of 20 mismatch samples, selftest, tt), 0.49 dB above the 8.77 kOhm that the window was sized for, so against the new figure the edges would read -2.48 and +1.51 dB.
- Cause: the re-sized TIA has more loop gain, which brings Zt closer to 2 RT.
- Fix: the datasheet figure in the selftest bench is 9280 ohm and both strings are 5.7 % longer (84.75 and 49.89 um to the taps). At slow the edges then had means of -2.11 and +1.92 dB, with 3-sigma bands from -2.27 to -1.96 dB and from 1.76 to 2.07 dB (selftest, slow, 20 samples).

## Self-test edges low at slow
- Seen: the slow means above lie about 0.1 dB below those at typical.
- Cause: near the upper edge at slow the top of a string sits at 0.31 V of Vsd below VDD, and the 2u switch under the window's bias copy dropped 77 mV, so a string carried 2.1 % less than IREF (window_tb at slow with VCM 0.47 V). The injector lost less: its own 2u bias switch left the copy 0.1 V below the diode's drain, and It fell 1.0 % short of 3 IREF (injector_tb at slow).
- Fix: 8u bias switches in both blocks, 16u source switches in the injector, and window string sources of 32u/8u (four times the area, same W/L) with four units into their diode. The string shortfall at slow fell to 1.3 % and that of It to 0.7 %. The strings were then lengthened by 0.5 % (85.21 and 50.13 um), which puts the edges 0.045 dB above centre at typical and shares the remaining slow offset with fast. make selftest-corners then gave means of -2.04 and +1.98 dB at slow, with 3-sigma bands from -2.17 to -1.91 dB and from 1.84 to 2.11 dB.

## LO driver and mixer
- An 8x coupling capacitor (261 fF) gave 1.28 V of on-state gate-source voltage at fast, because the gate capacitance is only 19 fF over most of its swing and the driver overshoots its rails. Cc is 120 fF, about 4x the on-state gate capacitance, which gives 0.99 V at slow and at most 1.13 V.
- A four-stage driver chain shrank the pulse to 91 ps at slow and once failed to reach 0.9 VDD. The driver is a NAND and one inverter, with the LO devices skewed to keep the pulse just under 25 %.

## Test current mirrors
- Plain 8u/8u NMOS mirrors moved 2 % per 100 mV of drain voltage, several percent of It over the drain range that the TIA inputs see. Every NMOS mirror on the reference is a self-cascode pair.

## Filter edges at the temperature ends
- Seen: atten80 16.02 dB at fast and -40 C and droop -2.68 dB at slow and 85 C (bb with `--at temp`), corners that the locked rows do not run.
- Cause: with G near 12 the RF node's switched capacitance (about 1.7 kOhm at each input) loaded the TIA input, split Q between the sidebands (0.65 and 0.92) and left 0.3 dB between the RT C spread of the process and the three edges.
- Fix: G near 28 from 2.4 times wider inverter devices at the same density, and a third pole (Ro 2.15 kOhm and Co 0.85 pF after CL). Cin and CL were re-centred on the loaded transfer function and then on bb at slow and fast, each at -40 and 85 C.

## Output conductance read through Ro
- Seen: bb printed g0 = -0.006 once Ro was in place.
- Cause: the bench drove the output pins, behind Ro and Co, and read Re(Y) there as if it were the TIA output.
- Fix: the baseband subcircuit brings the TIA outputs out as XIP..XQN, and bb drives those.

## Bypass released into a charging coupling capacitor
- Seen: with the bypass ended by a detector as soon as the channels reached VCM, the output CM rose 15 to 20 mV above its settled value 20 ns after the release and took 50 ns to come back (rx, scratch runs at tt and slow), so wake_cm came out 20 to 40 ns later than with the old timer.
- Cause: the LNTA's 10 pF coupling capacitor charges to VCM through the LNTA's 2 kOhm after every power-down. At the release it still drew 20 uA, a quarter through each input, and through RT that lifts each output by I RT.
- Fix: the release waits about 60 ns after the detector trips (an rppd and MIM delay), while the diode-connected halves supply that current. A watchdog of about 300 ns releases the bypass if the detector never trips.

## Receive-mode offset held to the window's budget
- Seen: one of three mismatch samples gave 6.05 mV of receive-mode output offset against a 6 mV row (match, tt, samples 1 to 3), after the bypass dummies were added and the draws moved.
- Cause: the row applied the self-test window's budget to the receive-mode offset, which the window never sees. In receive mode the RF node's switched capacitance ties each input to its neighbours through about 1.7 kOhm and raises an inverter's offset about fourfold; in test mode the same samples read 0.5 to 1.2 mV at the window inputs.
- Fix: two rows. The test-mode offset at the window inputs keeps the window's 6 mV, and the receive-mode offset is held to 10 mV, 1 % of an ADC range of 1 V peak-to-peak.

## Common-mode kick when the RT bypass opens, drawn channel
- Seen: on the extracted channel the output common mode fell 60 mV and rose 36 mV within 40 ns of the bypass opening, and wake_cm went from 81 to 225 ns (rx, typical, extracted).
- Cause: the bypb trunk ran between the BYP and VPRE trunks, and bypb buses lay beside VPRE and vtrim buses, which gave 21 fF from bypb to VPRE and 11 fF to vtrim. The bypb edge moved the header gate and the trim gate together.
- Fix: the logic nets are now placed beside supplies only, in the rows and in the trunk field. Both couplings fell below 1 fF, and wake_cm is 83 ns against 81 ns on the schematic.

## Model conversion factor counted the LNTA twice
- Seen: the model read 0.48 to 0.49 dB below the transistor reference on both sidebands at tt (model bench, first run).
- Cause: the mixer run that gives the conversion factor was fed from the LNTA Norton source with its 2 kOhm and 0.2 pF, which took 7.5 % of the RF current at 2 GHz. The on-state equivalent that gives the filter already carries that network, as the 8 kOhm source of each path and in the RF node's charge term.
- Fix: the mixer run is fed from an ideal RF current through the 10 pF coupling capacitor. The model then reads within 0.05 dB at tt, 0.14 at slow and 0.25 at fast (make model-params).

## Model filter fitted to the TIA output alone
- Seen: a complex two-pole filter fitted to the response ahead of Ro, with Ro and Co as a separate real pole, missed the output response by up to 0.47 dB between 1 and 30 MHz at tt. The first fit, in unscaled rad/s, gave no usable poles at all.
- Cause: Ro and Co also load the TIA output, so that node has a pole and a zero of its own and is no two-pole response. The unscaled least-squares system spanned 17 decades.
- Fix: one fit of a complex three-pole response to the output itself, in frequency scaled to 20 MHz. The third pole stands for the output network in the model, and the fit is within 0.02 dB from 1 to 30 MHz at each corner.

## Sequencer in the selftest bench lost across a reset
- Seen: with the sequencer in the selftest bench through d_cosim, the dead-part repeat after `alterparam` and `reset` reported "mismatched counts 2/0" and hung (selftest at tt, signoff sim).
- Cause: d_cosim does not survive ngspice's reset, so the Icarus side of the second transient never started.
- Fix: one transient of 11.2 us holds the sequencer's run on the live part, the edge sweep with the controls taken from the bench through a B-source mux, and a second run of the sequencer with PD high. A missing seq.vvp also hangs d_cosim, so the deck compiles it first and quits with an error if the compile fails.

## Model tone awake 100 ns early
- Seen: the model's 10 MHz tone came within 1 dB 82, 104 and 55 ns after PD fell, against 186, 242 and 136 ns on transistors at tt, slow and fast (the previous model and parameter files in the model bench's wake_tb, and the bench's whole-circuit release run, both read by the receive bench's wake routine).
- Cause: the model ran its filter at full gain as soon as its common-mode hold ended, which was taken where the block release reached 10 % of its step. On silicon the RT bypass holds every half diode-connected until the detector trips and its 60 ns delay has passed, and the tone only starts to build then.
- Fix: the model holds its filter at rest for bypass_time after PD falls, which the model bench reads from the bypass gate in the block release, now with the LNTA's coupling charge at the inputs. The block run releases the bypass at 157, 216 and 119 ns against 157, 216 and 118 ns on the whole circuit, and the model's wake_tone is 186, 253 and 139 ns against 186, 242 and 136 ns (model bench at tt, slow and fast).

## False junction area on the shorted dummies, drawn channel
- Seen: the merged extraction gave XP 99.9 um2 of AD + AS and XN 110.1 um2 against 64.5 um2 of drawn diffusion, and INP and INN 22.2 and 25.2 um2 against 16.7 (check_junctions in make extract, first drawing).
- Cause: Magic gives a finger whose drain and source are one net the area and perimeter of that whole net as its AS and PS, and the merge summed them, about 45 fF of junction that silicon does not have on each X.
- Fix: the merge takes each such finger's own two strips from the GDS (layout/diffusion.py), and make extract stops when a net's AD + AS or PD + PS differs from the drawing. On the first drawing this moved bb's droop at slow and 85 C from -1.73 to -1.70 dB and its attenuation at fast and -40 C from 17.26 to 17.15 dB.

## Halves of the drawn channel unequal
- Seen: IN wiring 122.8 against 150.1 fF, X to VPRE 0.21 against 6.84 fF, X to dio 8.05 against 0.26 fF and INN to XP 3.11 against INP to XN 0.50 fF (tia_caps, tt, first drawing with the junction fix).
- Cause: in each MIM array the N half had two TopMetal2 edge lines against the P half's one middle line, and the shared buses and trunks lay beside one half only.
- Fix: mirrored lines in each array, the row buses in the order P, shield, shared, shield, N with the quiet nets between VSS shields, mirrored trunk groups between VSS trunks, and VSS lines framing each array. Every P-to-N difference is now 0.69 fF or less.

## Sense resistor lines shorted to the row buses
- Seen: make extract failed LVS with XP, XN and CMS shorted to VSS once every bus ran across the trunk field.
- Cause: the RCM stripes' Metal2 lines ran across the field at the height of the lowest row's buses.
- Fix: the RCM stripes and their taps sit below the column.

## Unshielded lines and one-sided crossings in the trunk field
- Seen: IN to VSS 107.8 against 111.8 fF and INP to XN 0.99 against INN to XP 0.35 fF, then XN to VSS 0.95 fF above XP and XP to vtrim 0.65 against 0.45 fF (tia_caps, tt, during the redraw).
- Cause: the VSS lines began at the last VSS trunk while the half lines began at the P half's trunk, the VSS line between CL and Cin stopped at CL's end under the wider Cin array, and the buses of the shared nets ended at their own trunks and so crossed the P half's trunks only. The CMFB capacitor faced the lower row of CL, where the end units are XP.
- Fix: the VSS lines start at the P half's first trunk and run the length of the wider array, the shared buses run past the N half's trunks, each row with both halves has a copy of its supply buses on the device side, and the CMFB capacitor is centred on CL.

## DRC at the tap rings
- Seen: M1.b notches where the sides of the ntap rings meet, and M2.d at the via stacks from the ptap ring to the VSS trunks (signoff run signoff/tia.toml --only drc).
- Cause: the ntap1 and ptap1 cells stop their Metal1 0.21 um short of their ends, and a Metal1-to-Metal3 stack of two vias leaves a Metal2 pad under 0.144 um2.
- Fix: a Metal1 frame over each ring with the cells' own inset, and a Metal2 pad at each stack.

## Filter edges moved by the redraw
- Seen: bb's droop at slow and 85 C went from -1.73 to -1.84 dB and its attenuation at fast and -40 C from 17.26 to 17.62 dB (bb, slow and fast, redrawn channel with the old MIMs).
- Cause: the shields and the longer, mirrored routes added about 105 fF to each X, 60 fF to each input, 50 fF to each G and 25 fF to each output.
- Fix: Cin, CL and Co units of 45.4, 18.65 and 11.7 um (from 45.6, 18.9 and 11.9), found by a sweep of bb at slow and fast. The droop is now -1.72 dB and the attenuation 17.28 dB there.

## Wake-up slowed by full-height trunks
- Seen: the output CM settled 119 ns after release against 100 ns on the first drawing (rx, tt), with an overshoot of 15 mV against 7 mV 110 ns after release.
- Cause: every trunk ran the full height of the block, which put 40 to 45 fF more on CMS, CMG and VCM and lengthened the routes of the quiet nets.
- Fix: each trunk spans its own net's junctions, and the two trunks of a pair span the junctions of both. The output CM now settles in 111.5 ns (rx, tt).

## Receive-mode operating point lost over mismatch at slow
- Seen: offset_mv = 999 in 3 of 20 samples at slow (`signoff sim signoff/cowbiq.toml match --corner slow --samples 20`, before the change below). Every Newton, gmin and source stepping failed, and the transient fallback left the TIA outputs 0.2 V above their inputs with the 10 nF Norton returns still uncharged.
- Cause: with TEN low the injector's PMOS bias node was held only by the leakage of its switched mirror, a nearly floating node in the receive-mode operating point.
- Fix: a 0.5 um PMOS pull-up on that node, gated by TEN, as the window already had. One of the failing samples then converged at once by gmin stepping, and none of the 100 samples run since failed (match at tt, slow and fast and at the other temperature ends).

## CM trim out of range over mismatch
- Seen: with the trim range as a figure (match, slow, 20 samples, the 17 whose operating point converged), what the trim could still shed in receive mode spread from -12.7 to 17.7 % of the channel current, 2.6 % on average with 9.7 % at one sigma, and it was negative in 7 samples (11 in test mode), where the CM loop can't reach VCM.
- Cause: seven of the 48 header fingers were trim, which carried 15.4 uA of 299 uA at slow (a schematic operating point), so the trim could shed about 5 %. The replica was one finger of each channel device, whose current spread by about 8 % at one sigma. The preset amplifier's two sides also sit at unequal drain voltages, which put the replica output 4.9 to 9.1 mV above VCM at the three corners, so the replica ran 4 to 8 % above a channel finger and the trim had to shed that as well.
- Fix: 20 of the 48 fingers are trim and the replica is eight fingers of each device. The range left then had a mean of 28.7 % and 4.8 % at one sigma at slow, so mean less 3 sigma was 14.3 % there, 22.6 % at tt and 21.4 % at fast. With the preset amplifier at two fingers a device (below), which cuts its offset's spread by the square root of two, the sigma at slow fell to 3.8 % and mean less 3 sigma rose to 18.2 %, 24.5 % and 22.5 % (rows trim_rx and trim_test, at least 10 %).

## Test-mode CM loop dead at slow
- Seen: in test mode the CM loop gain was -8.8 dB at 10 kHz at slow, with no crossover (stab with its test-mode pass, slow, extracted channel, before the change), against 10.9 dB in receive mode.
- Cause: each window string sources IREF into a TIA output, so each channel's trim shed 20 uA in test mode and was left carrying 4.2 uA, about a third of its receive-mode gm.
- Fix: an NMOS sink under each string (a self-cascode mirror behind a TEN switch) returns the string current to VSS. Both modes now hold the trim at the same point: trim_test reads within 0.2 % of trim_rx in every sample, and the test-mode CM loop gain is 20.3 to 24.8 dB at 10 kHz. At fast, where the low output sits lowest (0.26 V with the test current on), its sink still takes 9.9 uA against the string's 10.2 uA (a schematic operating point with the sinks on their own diode, below).

## Wider trim took a test-mode half under 45 degrees
- Seen: with 28 of 48 fingers as trim and the CMFB amplifier as it was, the Q channel's N half broken alone in test mode had 44.9 degrees at tt, and the receive-mode CM crossover rose to 9 to 12 MHz with 72 to 78 degrees of margin (stab, schematic, tt and fast).
- Cause: four times the trim gm raised the CM crossover to within a factor of two of the TIA's, and a half broken alone sees the CM loop through the shared header.
- Fix: 20 fingers of trim and the CMFB pair and mirror at L = 3 um, which runs the pair at a third of its current. The receive-mode CM crossover is 1.3 to 2.0 MHz with 89 to 97 degrees, and the test-mode halves have 51 to 56 degrees (stab, extracted, tt, slow and fast).

## Trim bench lost a test-mode operating point
- Seen: at slow, sample 20, the test-mode run that turns both channels off to read their supply current failed every method, and the error voided the sample (match, slow, 20 samples, schematic).
- Cause: with the window strings on and the channels pulled to VSS, that operating point is far from anything the circuit sees, and the first version of the bench ran it in both modes.
- Fix: the channel current is read once, in receive mode, and both modes' trim figures are percentages of it. The bench also skips Newton's first 1000 iterations (noopiter), which failed at every operating point and took two thirds of its time; gmin stepping finds the same points, and a sample at slow took 12 s instead of 32 s (ngspice alone on one run folder).

## Window sinks moved the self-test edges
- Seen: with the sinks' gates on VNREF, both edges read 0.08 dB lower at tt and 0.20 dB lower at fast than without sinks (selftest, `--samples 0`, tt and fast). Sinks left on all the time, with no switch, still moved them 0.06 and 0.14 dB, and sinks a sixteenth the size did not copy IREF (4 to 7 uA).
- Cause: the edges are referred to It as read at the first sample, 800 ns after INJEN rises, while the injector is still recovering from its own kick on VNREF. The four sinks added about 4 pF of gate to VNREF and slowed that recovery, so It read 0.8 % high at tt and 2.3 % at fast.
- Fix: the sinks mirror a diode of their own, fed from the window's PMOS bias by a fifth source unit, and a TEN inverter pulls that diode down in receive mode. The edges then read within 0.003 dB of the window without sinks at tt and fast, and the sinks take 9.9 uA at slow and fast with the test current on (schematic operating points).

## Wake-up slower with the wide trim
- Seen: after the trim change, wake_cm rose from 100 to 135 ns at tt and from 124 to 157 ns at slow, and wake_tone at slow from 235 to 265 ns, over the 250 ns stretch goal (rx, tt and slow, extracted).
- Cause: at power-down release VPRE and, through the trim gates, both CMFB capacitors start at VDD and are pulled down by the preset amplifier. The CMFB pair used to help pull its capacitor down, and at L = 3 um it carries a third of the current it did. VPRE then reached its final value 20 to 30 ns later, the channels charged later in the bypass, and they arrived while VPRE was still below its final value, 8 to 11 mV above their settled common mode.
- Fix: the preset amplifier's four devices have two fingers each, twice the current at the same density and so the same offset. On a 300 ns scratch copy of the receive bench the common mode then settled within 10 mV 73 ns after release at tt (127 ns before the fix, 82 ns for the design before the trim change) and 130 ns at slow (159 and 127 ns).
