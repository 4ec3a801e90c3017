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
| `make test` | the tests, as CI runs them: unit tests of the measurement script, then `signoff run signoff/cowbiq.toml` |

Also needed: ngspice 45 with the OSDI models of the IHP kit at `$PDK_ROOT/ihp-sg13g2`,
Python 3 with NumPy, and make. `bash .ci/run` installs what is missing and runs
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
- `signoff/pending`: what is not met or not built yet, with the reason.
