# cowbiq datasheet

cowbiq is a receive baseband macro for IHP SG13G2. It takes the RF current of an LNTA,
down-converts it in a 4-phase 25 % passive mixer and turns it into I and Q baseband
voltages for a pair of ADCs. Each channel is a pair of inverter TIAs with complex poles,
so the macro filters as it amplifies: about 64 dBohm of conversion transimpedance, flat
within 1.5 dB to 18 MHz and at least 16 dB down at 80 MHz. A constant-gm bias holds the
filter over corners, a CMFB loop holds the outputs at VCM, and a built-in self-test checks
the transimpedance of both channels with no RF source. The analog core is hand-written
SPICE on the kit's sg13_lv devices, the TIA channel is drawn and extracted, the self-test
sequencer is synthesisable SystemVerilog, and a real-number model serves chip-level
simulation.

## Block diagram

```
 LO0 LO90 LO180 LO270 (2.0 GHz, 25 %)        PD
   |    |    |    |                           |
  lodrv x4 (NAND with MIXEN, inverter) --Cc-- bias: beta multiplier, VCM, VGB, header
                          |                   preset, RT bypass release, control logic
 RF --(LNTA)------------- mixer: LO0->I+  LO90->Q+  LO180->I-  LO270->Q-
                          |
        +-----------------+------------------+
      tia I (P, N halves, CMFB, Ro Co)    tia Q (P, N halves, CMFB, Ro Co)
        | OUTIP OUTIN                        | OUTQP OUTQN
  injector (+-It = 3 IREF into all four inputs)          ^ TMODE INJEN INJNEG QSEL
  window (taps on each TIA output, mux, two comparators) -> CMPHI CMPLO
                                                         |                 ^
                                   cowbiq_seq (CLK, RSTN, TEST) -> TDONE TPASS
```

For an RF tone above the LO, Q leads I by 90 degrees.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| RF | input | RF current from the LNTA, the common node of the four switches |
| LO0, LO90, LO180, LO270 | input | 2.0 GHz, 25 % duty, non-overlapping, CMOS levels |
| IREF | input | 10 uA reference, sunk to VSS, defined in power-down too |
| PD | input | power-down, high is off |
| OUTIP, OUTIN, OUTQP, OUTQN | output | baseband outputs at VCM, each for a 500 fF ADC load |
| TEST | input | self-test request, asynchronous (sequencer) |
| CLK | input | 20 MHz test clock (sequencer) |
| RSTN | input | reset, low clears the sequencer asynchronously |
| TDONE, TPASS | output | self-test done, and passed (valid with TDONE while TEST is high) |
| TMODE, INJEN, INJNEG, QSEL | internal | from the sequencer to the analog core |
| CMPHI, CMPLO | internal | window comparators, from the analog core to the sequencer |

Each output is a passive source, 2.15 kOhm (Ro) with 0.85 pF (Co) behind the TIA. A sampler
that starts its track phase from unrelated charge kicks the output by up to 37 % of the step,
which decays with 2.5 to 3.4 ns; settling to 0.1 % takes 17 to 20 ns of track.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| LO | 2.0 GHz, 25 % duty, 25 ps edges from 100 ohm |
| LNTA (as on the testbenches) | Norton source with 2 kOhm and 0.2 pF, coupled to RF through 10 pF |
| IREF | 10 uA |
| Output load | 500 fF on each output |
| Test clock | 20 MHz |

The signed-off corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, rppd and MIM at wcs)
and fast (ff, 1.32 V, 85 C, at bcs). The filter rows also hold at slow and fast at both ends
of the temperature range, and the short benches at eleven crossed corners.

## Performance

Every figure below comes from one CI run of the test command on a clean clone
(`signoff run signoff/cowbiq.toml`, 2026-12-20, SIGNOFF PASS) unless the row says
otherwise. In that run the TIA channel is drawn and extracted (Magic, fingers merged) and
the other blocks are schematics, which the Run column calls "extracted TIA". Noise figures
are estimates from .noise. Self-test edges are mean plus and minus 3 sigma over 20 mismatch
samples, each referred to its corner's test-mode transimpedance.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Conversion transimpedance, 10 MHz, worse of I and Q (dBohm) | at least 60 | 64.6 | 65.2 | 63.7 | rx, extracted TIA |
| Image rejection, tone 10 MHz above the LO (dB) | at least 30 | 81.1 | 84.3 | 85.7 | rx, extracted TIA |
| Baseband peak, 100 kHz to 18 MHz re 1 MHz (dB) | at most 1.5 | 0.39 | 0.46 | 0.32 | bb, extracted TIA |
| Baseband droop, 100 kHz to 18 MHz re 1 MHz (dB) | at least -3 | -0.33 | -1.12 | -0.04 | bb, extracted TIA |
| Attenuation at 80 MHz re 1 MHz (dB) | at least 16 | 21.8 | 25.6 | 18.0 | bb, extracted TIA |
| Same three at -40 and 85 C, worst (dB) | as above | | 0.46, -1.73 (85 C), 25.6 | 0.45, -0.04, 17.3 (-40 C) | bb, extracted TIA |
| Input noise at 1 MHz (pA/rtHz) | at most 10 | 2.9 (27 C), 3.2 (85 C) | | | noise, extracted TIA |
| Wake-up, output CM within 10 mV (ns) | at most 500 (stretch 250) | 100 | 124 | 72 | rx, extracted TIA |
| Wake-up, 10 MHz tone within 1 dB (ns) | at most 500 (stretch 250) | 173 | 235 | 131 | rx, extracted TIA |
| Active power, LO drivers included (mW) | at most 8 at tt | 3.28 | | | rx, extracted TIA |
| Power-down current from VDD (uA) | at most 10 at fast | | | 2.57 | pd, extracted TIA, CI run of 2026-12-21 on the final design |
| TIA loop phase margin (deg) | at least 45 | 75.9 | 75.5 | 75.9 | stab, extracted TIA |
| CM loop phase margin (deg) | at least 45 | 105.4 | 111.9 | 104.4 | stab, extracted TIA |
| Bias start-up (ns) | at most 500 | 21.0 | 26.8 | 12.9 | startup, extracted TIA |
| Self-test upper edge, 3 sigma (dB) | 1.5 to 2.5 | 1.90 to 2.15 | 1.87 to 2.12 | 1.88 to 2.14 | selftest, extracted TIA |
| Self-test lower edge, 3 sigma (dB) | -2.5 to -1.5 | -2.13 to -1.83 | -2.17 to -1.89 | -2.14 to -1.83 | selftest, extracted TIA |
| Self-test passes a good part, sequencer in the loop | every sample | 20 of 20 | 20 of 20 | 20 of 20 | selftest, extracted TIA |
| Self-test fails a part held in power-down | every sample | 20 of 20 | 20 of 20 | 20 of 20 | selftest, extracted TIA |
| Image rejection over mismatch, on-state equivalent (dB) | at least 30 | 45.2 worst of 20 | | | match, extracted TIA |
| Receive-mode output offset, worst of 20 samples (mV) | at most 10 | 6.55 | | | match, extracted TIA |
| Test-mode offset at the window, worst of 20 samples (mV) | at most 6 | 2.15 | | | match, extracted TIA |
| Model against transistors, conversion transimpedance (dB) | at most 1 | 0.06 | 0.16 | 0.24 | model, signoff sim (see Real-number model) |
| Model and transistors agree on the sideband | 1 | 1 | 1 | 1 | model, signoff sim |
| Model against transistors, wake_tone (ns) | at most 20 | 0.0 | 11.2 | 2.8 | model, signoff sim |
| Model against transistors, compression to 1 mA of RF (dB) | at most 0.5 | 0.09 | 0.06 | 0.10 | model, signoff sim |
| Committed model parameters against the fresh fit (%) | at most 1 | 3e-07 | 3e-07 | 4e-07 | model, signoff sim |
| Sequencer bench failures, and unknown outputs in reset | 0 | 0 and 0 | | | seq_tb, model parameters of all three corners |
| Sequencer route violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 39.14, 0.115 | | | seq_flow, slow and fast with 5 % derate |

The baseband rows are AC runs through the mixer's on-state equivalent. Each TIA input sees
one switch of the mixer's size held on at VGB plus the coupled LO pulse, the LNTA's Norton
resistance times four, and a charge term f_LO C_RF from each path to the one before it,
where C_RF is the RF node's capacitance (0.29 pF: the LNTA's 0.2 pF, the switches and
wiring).

The slow and fast self-test columns come from `make selftest-corners` (20 mismatch samples
at each corner, sequencer in the loop, same design). The image
rejection rows see no mismatch except in the match row. The stretch goals of 250 ns are met
with 126 ns (wake_cm) and 15 ns (wake_tone) to spare, both at slow.

## Self-test

Raise TEST with CLK running and RSTN high. About 45 clock cycles (2.3 us) later TDONE
rises, and TPASS with it if both channels read inside the window with both signs of test
current. Read TPASS while TEST is still high, then lower TEST, which leaves test mode and
clears TDONE and TPASS. The RF input may stay connected; the mixer is open in test mode.

```
 edge           S0          +16     +20             +36     +40
 TEST   ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____
 TMODE  ________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_
 INJEN  ________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________
 QSEL   ______________________/~~~~~~~\_______________/~~~~~~~\___________
 INJNEG ______________________________/~~~~~~~~~~~~~~~~~~~~~~~\___________
 sample                      I+      Q+              I-      Q-
 TDONE  ______________________________________________________/~~~~~~~~~\_
 TPASS  ______________________________________________________/~~~~~~~~~\_  (a good part)
```

Edges are rising edges of CLK, not to scale, counted from S0. TMODE, TDONE and TPASS
fall three edges after TEST falls.

S0 is the third rising edge of CLK after TEST rises (the fourth if the first synchroniser
stage resolves late). The sequencer waits 16 cycles after each step of the test current and
4 cycles after each change of QSEL or INJNEG; two cycles of each wait go to the
synchronisers of CMPHI and CMPLO, so the window has 100 ns to settle after a change, where
the comparators take about 25 ns at every corner (model bench).

The test current It is three times IREF into each TIA input. The window reads each
channel's TIA outputs ahead of Ro, N minus P for positive current and P minus N for
negative, and accepts 2 dB either side of the test-mode transimpedance. That
transimpedance and the edges are ratios of rppd, so they move with its sheet resistance;
the datasheet figure is the one of the part's own corner.

The figures below come from the model bench at each corner (`make model-params`, which
runs the test-mode block deck `benches/model/testmode.sp` on the transistor netlist). The
edges are the window thresholds on the differential window input, and the dB figures refer
them to It times the test-mode transimpedance of the same corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| Test current It (uA) | 30.5 | 30.0 | 30.9 |
| Test-mode transimpedance, N less P over It (kOhm) | 9.28 | 10.13 | 8.41 |
| Same, re the typical 9.28 kOhm (dB) | 0 | +0.77 | -0.86 |
| Lower edge (mV) | 224.8 | 239.6 | 208.4 |
| Upper edge (mV) | 357.3 | 380.8 | 331.3 |
| Lower edge re It Zt (dB) | -2.00 | -2.01 | -2.03 |
| Upper edge re It Zt (dB) | +2.02 | +2.02 | +2.03 |
| Comparator delay, It step (ns) | 23.4 | 26.5 | 24.2 |

A part passes when both channels read between the edges with both signs of current, so the
self-test accepts a transimpedance within about 2 dB of its corner's figure. The 3-sigma
spread of the edges over mismatch is in the performance table.

## Power-down and wake-up

With PD high the analog core draws only leakage from VDD, and IREF's 10 uA is still sunk
to VSS in addition. IREF must stay connected. The LO drivers hold low and the mixer is
open. The outputs sit at ground and CMPHI and CMPLO are low. The power-down row counts the
VDD current alone, with IREF fed from a supply of its own, and the LO held low (2.57 uA at
fast).

When PD falls, the bias starts in about 20 ns. A switch across each RT makes every TIA half
a diode-connected inverter, so Cin and CL charge to VCM within tens of nanoseconds. A
detector on both channels' common mode opens the switches about 60 ns after the channels
reach VCM, and a watchdog of about 300 ns opens them if the detector never trips. The
output common mode is within 10 mV of its final value after wake_cm, and a 10 MHz tone
within 1 dB of its final amplitude after wake_tone (performance table, and
`doc/wake_up.png`). The wake-up assumes an LNTA whose coupling capacitor at RF charges
through its output resistance in about 20 ns.

The model holds its common mode at the power-down level for wake_hold after PD falls and
then moves it to VCM with time constant wake_tau. Its filter stays at rest until
bypass_time, where the RT bypass opens. The model bench takes all three from a release of
the baseband alone with the LNTA's coupling charge at its inputs: 48, 66 and 32 ns of hold,
14, 15 and 11 ns of time constant and a bypass release at 157, 216 and 119 ns at tt, slow and
fast, against 157, 216 and 118 ns on the whole circuit. The model's tone is then within
1 dB of its final amplitude 186, 253 and 139 ns after PD falls, against 186, 242 and 136 ns
on transistors, both read by the receive bench's wake routine (model bench, Real-number
model below).

## Real-number model

`model/cowbiq.sv` holds a real-number model of the analog core for chip simulation, in
SystemVerilog that Icarus 13 runs with `-g2012`. Module `cowbiq` is the model itself, and
`cowbiq_macro` wraps it under the macro's own pin names. The RF input is the complex
envelope of the RF current about the LO, in amperes, and the outputs are the four baseband
voltages, the two window comparators and the supply current. The model steps at a fixed
interval (parameter STEP, 0.1 ns by default; 1 ns is enough for the self-test).

```
cowbiq_macro #(.STEP(1.0)) u_rx (
  .RF_RE(rf_re), .RF_IM(rf_im), .LO0(lo0), .LO90(lo90), .LO180(lo180), .LO270(lo270),
  .IREF(iref), .PD(pd), .TMODE(tmode), .INJEN(injen), .INJNEG(injneg), .QSEL(qsel),
  .OUTIP(outip), .OUTIN(outin), .OUTQP(outqp), .OUTQN(outqn),
  .CMPHI(cmphi), .CMPLO(cmplo), .IDD(idd));
```

```
iverilog -g2012 -o chip.vvp model/cowbiq.sv rtl/cowbiq_seq.sv chip_tb.sv
vvp chip.vvp +cowbiq_params=model/params/slow.txt
```

### Pins of cowbiq_macro

| Pin | Direction | Type | Description |
|---|---|---|---|
| RF_RE, RF_IM | input | real | envelope of the RF current about the LO (A), I = Re and Q = -Im of the filtered envelope |
| LO0, LO90, LO180, LO270 | input | logic | the mixer converts only while each phase has risen within the last LO_TIMEOUT |
| IREF | input | real | reference current (A); the test current and both window edges scale with IREF / IREF_NOM, and below half of IREF_NOM the injector and window are dead |
| PD | input | logic | power-down, high or unknown is off |
| TMODE, INJEN, INJNEG, QSEL | input | logic | test mode, injector on, negative test current, Q channel to the window |
| OUTIP, OUTIN, OUTQP, OUTQN | output | real | baseband outputs (V), with the ADC load in place |
| CMPHI, CMPLO | output | logic | window comparators |
| IDD | output | real | supply current (A) |

| Parameter | Default | Description |
|---|---|---|
| PARAMS | `cowbiq_params.txt` | parameter file, unless `+cowbiq_params=FILE` is given |
| STEP | 0.1 | time step (ns) |
| LO_IDEAL | 0 | 1 takes the LO as running and leaves its pins unread, for a simulation without a 2 GHz clock |
| LO_TIMEOUT | 2.0 | time without an LO edge before the mixer stops (ns) |
| IREF_NOM | 10e-6 | IREF at which the parameters were made (A) |

Module `cowbiq` has the older lower-case ports (`rf_re`, `rf_im`, `pd`, `tmode`, `injen`,
`injneg`, `qsel`, `iref_ok`, `outip` to `outqn`, `cmphi`, `cmplo`, `idd`), no LO pins and a
logic `iref_ok` in place of IREF. The sequencer's testbench uses it directly.

### Behaviour

| Behaviour | Equations and parameters |
|---|---|
| Receive | y = k p1 p2 / ((s - p1)(s - p2)) / (1 + s/(2 pi fp)) e, I = conv_i Re y, Q = -conv_q Im y, each pole a first-order section exact for a held input |
| Outputs | OUTIP = cm + L(I/2), OUTIN = cm + L(-I/2), likewise Q, then held between 0 and vdd |
| Output limit | L(v) = v / (1 + abs(v/r)^knee)^(1/knee), with r = swing_hi - cm above cm and cm - swing_lo below |
| Power-down | outputs at vpd, comparators low, idd = ipd, filter and test path cleared |
| Wake-up, common mode | cm held at vpd for wake_hold after PD falls, then moves to vcm with time constant wake_tau |
| Wake-up, signal | filter and test path held at rest for bypass_time after PD falls, then running from rest |
| Test mode | mixer open; I = -s it zt_test_i (IREF / IREF_NOM), s = +1 or -1 with INJNEG, first order with test_tau; likewise Q with zt_test_q |
| Window | d = (QSEL ? Q : I) times (INJNEG ? 1 : -1), taken before the output limit; CMPLO = d > edge_lo, CMPHI = d > edge_hi, both scaled by IREF / IREF_NOM and delayed by cmp_delay, both low unless TMODE, PD low and the reference present |
| Supply | ipd in power-down, iact while receiving and during the wake hold, itest in test mode |

The two poles p1 and p2 are not a conjugate pair. The RF node couples each path to the one
before it, so in the complex baseband the filter has complex coefficients and a tone below
the LO sees a slightly different response from one above. The bypass_time hold stands for
the RT bypass. While it is on, every TIA half is a diode-connected inverter, and in the
release runs at slow and fast the tone at the outputs was 24 to 34 dB below its final level.
The model leaves it at zero.

### Parameters

Each file in `model/params` comes from block runs at its corner, made by the model bench
(`benches/model/model_bench.py`, bench `model` of `signoff/cowbiq.toml`) through the same
models and cells as every other bench, with the TIA extracted. `make model-params` runs it
at tt, slow and fast and copies the files, which must not be edited. The model stops with
an error on a missing or garbled file, an unknown, missing or repeated name, a pole with a
real part that is not negative, edges or levels out of order (edge_lo below edge_hi, vpd
below vcm below vdd, swing_lo below vcm below swing_hi) and any value outside its
plausible range.

| Parameter | Unit | Block run |
|---|---|---|
| k_re, k_im, p1, p2, fp | ohm, rad/s, Hz | the baseband through the mixer's on-state equivalent, AC, both sidebands, fitted with one complex three-pole response |
| conv_i, conv_q | | lodrv and mixer, transient, an ideal RF current into the TIA inputs held at VCM, each channel on its own |
| swing_hi, swing_lo, knee | V, V, | the baseband through the on-state equivalent, transient, RF amplitudes of 10 uA to 1 mA (`swing.sp`), fitted to the compression of the fundamental and the output extremes |
| vdd, vcm, iact | V, V, A | the corner's supply, the baseband operating point, and the LO drivers' current in the mixer run |
| vpd, wake_hold, wake_tau, bypass_time | V, s, s, s | release of the baseband from power-down with the mixer open and the LNTA's coupling charge at the inputs (`release.sp`); bypass_time is where the RT bypass gate falls through VDD/2 |
| ipd | A | the whole core in power-down, the larger of LO running and LO held low |
| it, zt_test_i, zt_test_q, edge_lo, edge_hi, test_tau, cmp_delay, itest | A, ohm, ohm, V, V, s, s, A | test mode, a step of test current |

The release block run gives each TIA input a quarter of the LNTA's 10 pF coupling capacitor
behind four times its 2 kOhm (2.5 pF and 8 kOhm), empty at the release, because that charge
is what the bypass release waits for. The bench also runs the release without it
(bypass_open_ns), to show what leaving it out costs: 1.6 to 3.6 ns.

### Assumptions

The parameters hold for the conditions of the testbenches, and the model knows no other.
- The LNTA is the bench's Norton source, 2 kOhm and 0.2 pF, coupled to RF through 10 pF.
  Another source impedance moves the filter and the conversion, and a longer coupling time
  constant moves the bypass release.
- Each output carries a 500 fF ADC load behind the macro's own Ro (2.15 kOhm) and Co
  (0.85 pF). The outputs are ideal voltages with that load already in the response, so a
  different load or a sampler's kick is not modelled.
- The LO is 2.0 GHz with 25 % duty and 25 ps edges from 100 ohm, IREF is 10 uA unless IREF
  says otherwise, and the supply and temperature are those of the parameter file's corner
  for the whole simulation.

### What the model leaves out

- Noise, offset, mismatch and any I/Q error other than the separate conv_i and conv_q.
- Distortion other than the output limit, so no intermodulation from the TIA input, no
  conversion at the LO harmonics, and no common-mode shift at large swing (the common
  mode rose 20 mV at 1 mA in the swing run at tt).
- The phase of the mixer against the LO: the envelope's phase reference is the model's
  own. The LO pins only gate the conversion, so their order and duty are not read.
- The small tone during the RT bypass, the watchdog path of the bypass release and the
  common-mode kick when the bypass opens.
- A differential step in the Q channel of the transistors as the bypass opens, about 6 mV
  10 ns later at slow and gone within about 20 ns. The model's Q channel therefore comes
  within 1 dB 19 ns later than the transistors' at slow, 7 ns at fast and 3 ns at tt. The
  later channel, which wake_tone reports, is within the model_wake row.
- Any effect of the supply, temperature or IREF in power-down on the outputs.

### Model bench

The bench runs the model in Icarus on a 10 MHz tone of 10 uA above and below the LO, at
each level of the swing run, and through a power-down release, and compares each with
transistor runs of its own. The release run (`wake.sp`) is the whole circuit with PD
falling at 20 ns and the tone running throughout, to 500 ns. Its last 200 ns are the
settled reference above the LO, and a whole-circuit run receiving from the start gives the
one below (`reference.sp`, 40 to 140 ns). The wake-up of both is read by the receive
bench's own routine (`benches/rx_post.py`), each channel against its own settled amplitude.
The model's envelope is first turned so that its settled I has the transistors' phase, so
that both release on the same phase of the tone.

The figures below come from `signoff sim signoff/cowbiq.toml model --corner tt,slow,fast
-j 3` on the extracted TIA channel and the other blocks as schematics.

| Model bench figure | Row | tt | slow | fast |
|---|---|---|---|---|
| zt_err_db, worst of I and Q and both sidebands (dB) | model_zt, at most 1 | 0.06 | 0.16 | 0.24 |
| wake_tone, transistors (ns) | | 186.3 | 241.6 | 135.8 |
| wake_tone, model (ns) | | 186.2 | 252.7 | 138.5 |
| wake_err_ns (ns) | model_wake, at most 20 | 0.0 | 11.2 | 2.8 |
| Bypass release, block run with the coupling charge (ns) | | 157.3 | 216.5 | 119.3 |
| Bypass release, block run without it (ns) | | 154.9 | 212.9 | 117.7 |
| Bypass release, whole circuit (ns) | | 156.7 | 215.8 | 118.0 |
| swing_err_db, compression at 10 uA to 1 mA (dB) | model_swing, at most 0.5 | 0.09 | 0.06 | 0.10 |
| Compression at 1 mA, transistors / model (dB) | | -4.68 / -4.74 | -4.51 / -4.53 | -5.04 / -5.13 |
| swing_hi / swing_lo (V), knee | | 0.916 / 0.065, 4.19 | 0.978 / 0.054, 5.17 | 0.856 / 0.083, 3.25 |
| params_diff_pct, committed file against the fresh fit (%) | model_params, at most 1 | 3e-07 | 3e-07 | 4e-07 |
| conv_i / conv_q | | 0.2233 / 0.2233 | 0.2257 / 0.2256 | 0.2267 / 0.2266 |
| fn / Q above the LO, as bb reads them (MHz) | | 20.6 / 0.88 | 17.4 / 0.90 | 24.8 / 0.87 |
| fn / Q below the LO (MHz) | | 23.0 / 0.95 | 19.7 / 0.96 | 27.2 / 0.95 |
| fp, third pole (MHz) | | 82.8 | 70.8 | 98.3 |
| CPU time of the whole bench (s) | | 867 | 834 | 816 |

The release run takes about 550 s of that. The CPU times were taken on a machine running
other simulations at the same time. params_diff_pct compares the parameter file of
`model/params` with the bench's fresh fit, each value against its own size (vpd against
vcm, k and each pole against their magnitude, ipd against iact). The bench and its runs
are deterministic, so a file made by `make model-params` on the same design differs by
rounding only, and the row's 1 % is below any design change that matters to the model.

Between 1 and 100 MHz the model follows the on-state AC response within 0.013 dB up to
30 MHz and within 0.14 dB up to 100 MHz at every corner (`make model-sweep`,
`doc/model_sweep.png`, made before the output limit and separate conversion of I and Q,
which leave a 10 uA tone unchanged).

`tests/test_model.sh` checks the model on hand-written parameters (`tests/cases`): the
closed-form response on both sidebands, known answers in `tests/model_tb.sv` for
power-down, the common-mode hold and time constant, the bypass hold, idd in each mode, I
and Q at DC and beyond the output limit, the test step and the comparator delay, the
wrapper's LO and IREF, and the refusal of each kind of bad file. Five planted faults in
`tests/faults/model_*.patch` (no wake hold, common mode stuck at the power-down level, idd
swapped between receive and test mode, no comparator delay, wake_tau 1000 times too slow)
are each caught by it.

## Sequencer

`rtl/cowbiq_seq.sv` (module `cowbiq_seq`) is the self-test sequencer, synthesisable
SystemVerilog on one clock. TEST, CMPHI and CMPLO pass two-flop synchronisers. RSTN clears
every register asynchronously, with CLK stopped too, and its release passes a two-flop
synchroniser. The README gives the port table and the sample edges.

It is checked three ways.
- `benches/seq_tb.sv` runs it around the model with the parameters of tt, slow and fast:
  a good part passes; parts 3 dB high and 3 dB low fail; a part with one channel outside
  fails, also with the comparator delay raised to 90 ns, and so does a part with any one of
  the four samples outside; a dead part (PD high, or no reference) fails; TEST falling
  aborts and clears; a pass then a fail without reset reports the fail; RSTN with CLK
  stopped clears every register. A reset test with CLK never started counts the outputs
  that are unknown while RSTN is low.
- The selftest bench runs it inside ngspice through d_cosim against the transistor macro,
  for a good part and for one held in power-down.
- `flow/seq.sh` takes it through the kit's stock OpenROAD flow and times it at slow and
  fast with a 5 % derate.

| Flow figure (seq_flow, CI run) | Result |
|---|---|
| Detailed-route violations | 0 |
| Worst setup slack, slow and fast, 5 % derate (ns) | 39.14 (slow) |
| Worst hold slack, slow and fast, 5 % derate (ns) | 0.115 (fast, between the stages of the TEST synchroniser) |
| Cells | 92, of which 21 flip-flops (1,684 um2), in a core of 4,801 um2 |

The sequencer's own area and power are not part of the analog figures above.

## Not yet met

Every locked row is met in the CI run above, and `signoff/pending` is empty. The thinnest
margins are the hold slack of the sequencer (0.115 ns at fast), wake_tone at slow against
its stretch goal (235 against 250 ns), the baseband peak (1.04 dB) and atten80 at fast and
-40 C (1.26 dB).

What the figures leave out:
- Only the TIA channel is drawn. The mixer, LO drivers, bias, injector and window are
  simulated as schematics with estimated wire loads, and no top-level layout exists.
- Noise figures are estimates from .noise on the on-state equivalent, not a periodic noise
  analysis of the switching mixer.
- The model leaves out noise, offset, mismatch and all distortion but its output limit
  (Real-number model).

## Plots

The first three are made by `make plots` from the run folders of `make test` (here the CI
run above), the model sweep by `make model-sweep` and the layout by `make layout-png`.

Baseband response of the I channel at tt, slow and fast, above and below the LO:

![baseband response](bb_response.png)

Output common mode and I signal after PD falls, 10 MHz tone of 10 uA above the LO:

![wake-up](wake_up.png)

Differential input-referred noise at tt, 27 and 85 C, estimate from .noise:

![input noise](noise.png)

The model in Icarus against the on-state AC response it was fitted to, at the three corners:

![model sweep](model_sweep.png)

The drawn TIA channel (266.9 x 210.8 um):

![TIA channel layout](tia_layout.png)
