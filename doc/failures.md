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

## LO driver and mixer
- An 8x coupling capacitor (261 fF) gave 1.28 V of on-state gate-source voltage at fast, because the gate capacitance is only 19 fF over most of its swing and the driver overshoots its rails. Cc is 120 fF, about 4x the on-state gate capacitance, which gives 0.99 V at slow and at most 1.13 V.
- A four-stage driver chain shrank the pulse to 91 ps at slow and once failed to reach 0.9 VDD. The driver is a NAND and one inverter, with the LO devices skewed to keep the pulse just under 25 %.

## Test current mirrors
- Plain 8u/8u NMOS mirrors moved 2 % per 100 mV of drain voltage, several percent of It over the drain range that the TIA inputs see. Every NMOS mirror on the reference is a self-cascode pair.

## Common-mode kick when the RT bypass opens, drawn channel
- Seen: on the extracted channel the output common mode fell 60 mV and rose 36 mV within 40 ns of the bypass opening, and wake_cm went from 81 to 225 ns (rx, typical, extracted).
- Cause: the bypb trunk ran between the BYP and VPRE trunks, and bypb buses lay beside VPRE and vtrim buses, which gave 21 fF from bypb to VPRE and 11 fF to vtrim. The bypb edge moved the header gate and the trim gate together.
- Fix: the logic nets are now placed beside supplies only, in the rows and in the trunk field. Both couplings fell below 1 fF, and wake_cm is 83 ns against 81 ns on the schematic.
