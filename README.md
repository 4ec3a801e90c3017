# cowbiq

cowbiq is a receive baseband macro for the IHP SG13G2 process. A single-ended 4-phase
25 % passive NMOS mixer commutates the RF current of an LNTA into four inverter TIA
halves. Each half has an rppd feedback resistor RT, a MIM capacitor Cin at its input and
CL at its output and no feedback capacitor, so each channel is a second-order current-mode
low-pass filter with complex poles. A constant-gm bias holds gm RT over corners, a
replica presets the TIA headers and a resistive-sense CMFB trims them, and a self-test
checks the transimpedance with mirrored test currents and a window comparator, with no RF
source. Supply is 1.08 to 1.32 V, -40 to 85 C, sg13_lv devices only.

```
 LO0 LO90 LO180 LO270 (2.0 GHz, 25 %)        PD   TMODE
   |    |    |    |                           |     |
  lodrv x4 (NAND with MIXEN, inverter) --Cc-- bias: beta multiplier, VCM, VGB, header preset
                          |                   replica, RT bypass timer, control logic
 RF --(LNTA Norton)------ mixer: LO0->I+  LO90->Q+  LO180->I-  LO270->Q-
                          |
        +-----------------+------------------+
      tia I (P, N halves, CMFB)           tia Q (P, N halves, CMFB)
        | OUTIP OUTIN                        | OUTQP OUTQN
  injector (+-It = 3 IREF into all four inputs)
  window (rppd taps on each output, mux, two comparators) -> CMPHI CMPLO
```

For an RF tone above the LO, Q leads I by 90 degrees.

## Results

All figures below are runs on the schematic (no layout yet) at the corners that the
limits lock: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, rppd and MIM at wcs) and fast
(ff, 1.32 V, 85 C, at bcs). They come from one `signoff run signoff/cowbiq.toml` after
the TIA was re-sized, except the self-test and dead-part figures at slow and fast, which
come from `make selftest-corners`. Noise figures are estimates from .noise. Self-test
edges are mean plus and minus 3 sigma of 20 mismatch samples, each referred to the
datasheet transimpedance of its corner, and the mismatch rows give the worst of 20
samples at tt.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Image rejection, tone 10 MHz above the LO (dB) | at least 30 | 85.6 | 80.8 | 100.4 |
| Conversion transimpedance, worse of I and Q (dBohm) | at least 60 | 64.6 | 65.2 | 63.7 |
| Baseband peak, 100 kHz to 18 MHz re 1 MHz (dB) | at most 1.5 | 0.38 | 0.46 | 0.30 |
| Baseband droop, 100 kHz to 18 MHz re 1 MHz (dB) | at least -3 | -0.34 | -1.16 | -0.03 |
| Attenuation at 80 MHz re 1 MHz (dB) | at least 16 | 21.9 | 25.7 | 18.0 |
| Input noise at 1 MHz, estimate from .noise (pA/rtHz) | at most 10 | 2.9 (27 C), 3.2 (85 C) | | |
| Wake-up, output CM within 10 mV (ns) | at most 500 (stretch 250) | 81 | 124 | 54 |
| Wake-up, 10 MHz tone within 1 dB (ns) | at most 500 (stretch 250) | 196 | 276 | 142 |
| Active power (mW) | at most 8 at tt | 3.25 | | |
| Power-down current (uA) | at most 10 at fast | | | 2.20 |
| TIA loop phase margin (deg) | at least 45 | 76.3 | 75.6 | 76.5 |
| CM loop phase margin (deg) | at least 45 | 107.1 | 112.8 | 106.6 |
| Bias start-up (ns) | at most 500 | 20.2 | 26.4 | 12.9 |
| Self-test upper edge (dB) | 1.5 to 2.5 | 1.89 to 2.15 | 1.84 to 2.11 | 1.89 to 2.16 |
| Self-test lower edge (dB) | -2.5 to -1.5 | -2.11 to -1.84 | -2.17 to -1.91 | -2.10 to -1.82 |
| Self-test passes a good part | every sample | 20 of 20 | 20 of 20 | 20 of 20 |
| Self-test fails a part in power-down | every sample | 20 of 20 | 20 of 20 | 20 of 20 |
| Image rejection over mismatch, on-state equivalent at 10 MHz, worse sideband (dB) | at least 30 | 43.6 | | |
| Differential output offset in receive mode, worse of I and Q (mV) | at most 6 | 4.79 | | |

The slow wake-up of the tone (276 ns) misses the 250 ns stretch goal, which gates
nothing. The rows of the real-number model and of the sequencer are not built yet and
stand on `signoff/pending`. The receive run took 886, 858 and 848 CPU seconds at tt,
slow and fast in that run.

The datasheet transimpedance in test mode (OUTxN - OUTxP over the test current) is
9.28 kOhm at typical; at another corner it is that figure scaled by the corner's rppd
sheet resistance, which the selftest bench reads from a reference resistor.

## Layout of the TIA channel

The TIA channel (`tia`, both halves with their CMFB) is the one drawn block. `layout/tia.py`
draws it with klayout.db from the kit's SG13_dev PCells (nmos, pmos, rppd, cmim, ntap1,
ptap1, via_stack) and plain shapes, and writes `build/gds/tia.gds` with top cell `tia`.
Every size is a constant at the top of the script and follows `spice/tia.spice`, so a
re-sized schematic is redrawn by editing those constants and running `make layout`. The
script asserts what its patterns need: an even finger count for each inverter device, an
even number of MIM units and fingers on the 10 nm grid.

The floorplan has three parts.
- A column of six device rows on the left: the small NMOS (clamps, vsp pull-down, CMFB
  pair, trim gate and bypass inverter), the inverter NMOS, the RT bypass switches with
  their dummies, the RT and Ro resistors, the inverter PMOS in its own well on vsp, and
  the header and the other PMOS in a well on VDD. In each row every gate and upper
  resistor end goes up on Metal1 to a Metal2 bus above the devices, every other terminal
  down to a bus below, and a tap strip (ptap1, or ntap1 in a well) lies over the upper
  buses, so every device has its substrate or well tie in its own row.
- A field of vertical Metal3 trunks, one for each net, which every bus and capacitor line
  joins. The port labels are on these trunks (Metal3 text, 30/25).
- The MIM block on the right: Co, then CL with the 2 pF CMFB capacitor beside it, then Cin,
  all on one Metal5 bottom plate on VSS (the CMFB capacitor has its own plate on VDD),
  with the two RCM stripes under it.

Matching follows the usual rules.
- The inverter PMOS and NMOS of both halves are each one row of 50 fingers: two-finger
  units of the P and N halves in ABBA order, which puts both centroids at the middle,
  and a shorted dummy finger at each end.
- RT, Ro and RCM are drawn in pairs side by side with a dummy stripe at each end.
- Cin, CL and Co are each four equal units a half (the schematic says `m=4`), in two rows
  ABBA over BAAB. The P half's TopMetal2 line runs between the rows and the N half's lines
  along the outer edges, and each unit reaches its line over its own plate, so no line
  crosses a unit of the other half.
- The buses of the P half, then the quiet analog ones, then the N half's are stacked in
  that order, so no bus of one half runs beside one of the other. With the line scheme
  above, this took the extracted coupling from XP to XN from 73 fF to 14 fF.
- The logic nets (PD, PDB, BYP, bypb) run beside supplies only, in the rows and in the
  trunk field, so their edges reach neither VPRE nor vtrim (see `doc/failures.md`).

The drawn channel measures 266.9 x 210.8 um (56,267 um2), of which 23,179 um2 is MIM. The
column and the trunk field leave room above them, which a later floorplan can use.

The checks and the extracted figures below come from one `signoff run signoff/tia.toml`
(SIGNOFF PASS, 31 s, 67 CPU seconds). Its bench `tia_ac` drives an I and a Q channel, both
drawn, from the bias block and the mixer's on-state equivalent, with 500 fF on each
output, and reports the worse of both channels and both sidebands. The Q channel is
there because the charge term of the on-state equivalent ties each path to the one
before it.

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks | no violation |
| LVS | 35 devices and 17 ports match |
| Extracted wiring | 1094 fF (XP 154, XN 172, OUTP 44, OUTN 48 fF to all other nets) |
| Planted fault `tests/faults/rt_short.patch` | caught by lvs |

| tia_ac figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| tia_droop, extracted (dB) | at least -3 | -0.53 | -1.42 | -0.06 |
| tia_droop, schematic (dB) | | -0.35 | -1.14 | -0.03 |
| Peak, extracted (dB) | | 0.36 | 0.43 | 0.28 |
| Attenuation at 80 MHz, extracted (dB) | | 22.6 | 26.3 | 18.7 |

The schematic figures are `signoff sim signoff/tia.toml tia_ac --corner C --schematic`.
The extracted channel loses 0.2 dB of droop at tt and 0.3 dB at slow against the
schematic. Its wiring adds about 160 fF to XP and XN (some 7 % of CL) and 46 fF to OUTP
and OUTN (5 % of Co).

`signoff/cowbiq.toml` gives `tia` its layout, so every cowbiq bench now runs the
extracted channel, and the estimated wire loads on XIP to XQN are gone. The baseband
bench, `signoff sim signoff/cowbiq.toml bb --corner C` with and without `--schematic`:

| bb figure | tt extracted | tt schematic | slow extracted | slow schematic |
|---|---|---|---|---|
| Droop (dB) | -0.53 | -0.35 | -1.44 | -1.15 |
| Peak (dB) | 0.37 | 0.38 | 0.44 | 0.45 |
| Attenuation at 80 MHz (dB) | 22.6 | 21.8 | 26.4 | 25.6 |

The other cowbiq benches were run the same way on the extracted channel at the corners
that the limits lock, and every row of rx, noise, pd, stab and startup is met. The
receive bench:

| rx figure | tt extracted | tt schematic | slow extracted | fast extracted |
|---|---|---|---|---|
| Conversion transimpedance (dBohm) | 64.6 | 64.6 | 65.1 | 63.7 |
| Image rejection (dB) | 86.3 | 86.8 | 79.9 | 92.8 |
| Wake-up, output CM (ns) | 83 | 81 | 126 | 55 |
| Wake-up, tone (ns) | 197 | 196 | 277 | 143 |
| Active power (mW) | 3.25 | 3.25 | 2.34 | 4.47 |
| CPU minutes | 41 | 14 | 40 | 39 |

The extraction has a transistor for each finger, 184 in a channel where the schematic has
22, so the receive run takes about three times as long (on a loaded machine), and its
time-out in `signoff/cowbiq.toml` is now 90 minutes. The self-test bench finds no window
edge at this revision on the schematic as well as on the extracted channel (its measures
tlo_up to thi_dn fail); that predates the drawn channel.

The Results table above predates the drawn channel and was taken on the schematic.

## Running it

The design is hand-written SPICE under `spice/`, one block a file, with plain ngspice
testbenches under `benches/`. Sign-off uses `signoff`, a tool installed on the design
machine that this project needs and does not contain; it runs the testbenches at the
corners and with the mismatch samples that `signoff/cowbiq.limits.toml` locks, and
judges each figure. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on `signoff/pending`, which lists what is not met or not
built yet.

| Command | What it does |
|---|---|
| `make rx` | the main job: the whole-circuit receive bench at typical, printing its figures |
| `make test` | the tests, as CI runs them: unit tests of the measurement script, `make layout`, then `signoff run signoff/tia.toml` and `signoff run signoff/cowbiq.toml` |
| `make layout` | draws the TIA channel into `build/gds/tia.gds` (`make layout-png` also redraws `doc/tia_layout.png`) |

Also needed: ngspice 45 with the OSDI models of the IHP kit at `$PDK_ROOT/ihp-sg13g2`,
Python 3 with NumPy, the klayout Python module (`make layout` runs `$PYTHON_EXE`, or
python3 where that is unset) and make. `bash .ci/run` installs what is missing and runs
`make test`.

Longer runs that CI does not make are make targets: `make rx-long` (the receive bench
at slow to 3 us), `make selftest-sweep` (the self-test at fast with It from 30 to
45 uA), `make selftest-corners` (the self-test with mismatch at slow and fast) and
`make blocks` (the block benches in `benches/blocks` at typical). Their results are kept
in `doc/design_review.rst`.

## Interface

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V, 1.08 to 1.32 V |
| RF | input | RF current from the LNTA, common node of the four switches |
| LO0, LO90, LO180, LO270 | input | 2.0 GHz, 25 % duty, non-overlapping, CMOS levels |
| IREF | input | 10 uA sunk to VSS by the macro, in power-down too |
| PD | input | power-down, high is off |
| TMODE, INJEN, INJNEG, QSEL | input | test mode, injector on, negative test current, Q channel to the window |
| OUTIP, OUTIN, OUTQP, OUTQN | output | baseband outputs at VCM, each for a 500 fF ADC load |
| CMPHI, CMPLO | output | window comparators |

The self-test interface follows these rules.
- CMPLO is high when the differential output exceeds the lower edge and CMPHI when it
  exceeds the upper edge, so inside the window is CMPLO = 1 and CMPHI = 0. Both are held
  low while the window is off (TMODE low or PD high), so a dead part reads as a failure.
- The window compares OUTxN - OUTxP when INJNEG is low and OUTxP - OUTxN when it is high,
  so a working part gives a positive difference with either sign of test current.
- The sequencer, not built yet, must wait four test-clock cycles after every change of
  QSEL or INJNEG before it samples. TEST low aborts any run, leaves test mode and clears
  TDONE and TPASS; results are valid only while TEST is high.
- The real-number model, not built yet, maps the complex envelope of the RF current about
  the LO to I = K Re(envelope) and Q = -K Im(envelope), so that Q leads I for a tone
  above the LO as on silicon.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/tia_layout.png`: the drawn TIA channel, made by `make layout-png`.
- `signoff/pending`: what is not met or not built yet, with the reason.
