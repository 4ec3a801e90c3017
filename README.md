# cowbiq

cowbiq is a receive baseband macro for the IHP SG13G2 process. A single-ended 4-phase
25 % passive NMOS mixer commutates the RF current of an LNTA into four inverter TIA
halves. Each half has an rppd feedback resistor RT, a MIM capacitor Cin at its input and
CL at its output and no feedback capacitor, so each channel is a second-order current-mode
low-pass filter with complex poles. An output pole (Ro and Co, with the ADC load) follows
CL and steepens the filter between 18 and 80 MHz. A constant-gm bias holds G = gm RT near
28 over corners, a replica presets the TIA headers and a resistive-sense CMFB trims them,
and a self-test checks the transimpedance with mirrored test currents and a window
comparator, with no RF source. Supply is 1.08 to 1.32 V, -40 to 85 C, sg13_lv devices only.

```
 LO0 LO90 LO180 LO270 (2.0 GHz, 25 %)        PD   TMODE
   |    |    |    |                           |     |
  lodrv x4 (NAND with MIXEN, inverter) --Cc-- bias: beta multiplier, VCM, VGB, header preset
                          |                   replica, RT bypass release, control logic
 RF --(LNTA Norton)------ mixer: LO0->I+  LO90->Q+  LO180->I-  LO270->Q-
                          |
        +-----------------+------------------+
      tia I (P, N halves, CMFB, Ro Co)    tia Q (P, N halves, CMFB, Ro Co)
        | OUTIP OUTIN                        | OUTQP OUTQN
  injector (+-It = 3 IREF into all four inputs)
  window (rppd taps on each TIA output ahead of Ro, mux, two comparators) -> CMPHI CMPLO
                                                                              |
  cowbiq_seq (rtl/cowbiq_seq.sv; CLK, RSTN, TEST) -> TMODE INJEN INJNEG QSEL, TDONE TPASS
    routed by flow/seq.sh through OpenROAD-flow-scripts on ihp-sg13g2

  model/cowbiq.sv: real-number model of the core, parameters from the model bench at each
    corner (model/params), for chip simulation and for the sequencer's testbench
```

For an RF tone above the LO, Q leads I by 90 degrees.

## Wake-up

On power-down release the bias starts in about 20 ns (startup, signoff run) and the
header preset settles in about 50 ns (a receive run at tt with the bias nodes saved). Meanwhile an NMOS switch across each RT makes every half a diode-connected
inverter, so Cin and CL charge to the operating point within tens of nanoseconds. A
detector on the CM sense nodes of both channels trips when the lower one is 20 to 25 mV
below VCM, and the bypass opens about 60 ns later. That wait lets the LNTA's coupling
capacitor at RF, which also charges to VCM after a power-down, draw its current from the
inverters instead of through RT. A latch holds the release until the next power-down, and
a watchdog of about 300 ns opens the bypass should the detector never trip.

## Common-mode trim

Each channel's header is 48 fingers shared by both halves: 28 take VPRE from the replica in
the bias block and 20, the trim, take the CMFB amplifier's output. The replica is eight
fingers of each channel device under eight header fingers, and its loop holds its output
at VCM, so VPRE is the gate that a channel needs at its corner. The trim takes up the rest:
mismatch, the channel's own and the replica's, and the replica amplifier's offset, which
puts its output 5 to 9 mV above VCM over the corners and asks the trim to shed 4 to 8 % of
the channel current. The CMFB pair and mirror are 3 um long, which keeps the CM crossover
at 1.3 to 2.0 MHz in receive mode against the wide trim.

In test mode each window string sources IREF into a TIA output. A switched sink under each
string returns it to VSS, so the trim sits where it does in receive mode. The sinks mirror
a diode of their own, fed by a fifth unit of the window's PMOS bias, because on VNREF their
gates slowed the injector's settling and moved both self-test edges down (failures).

The match bench measures the trim range left at balance, in receive mode and in test mode
with the injector off. The CM loop is opened at the amplifier input, which is driven to a
rail to send the trim to one end of its range, and sources hold all four TIA outputs at
VCM. What a channel's sources must supply there is what the trim can still shed (trim off)
or still add (trim fully on), in percent of the channel current (half of what both
channels draw from VDD in receive mode). The figure is the smaller direction of the worse
channel. It is linear in mismatch and goes negative on a part whose trim can't reach VCM,
so rows trim_rx and trim_test hold mean less 3 sigma of 20 samples at tt, slow and fast,
where the worst of 20 draws lies only near 1.9 sigma. Shedding is always the limiting
direction, since fully on the trim could still add 140 % or more.

| Trim range left (%) | tt | slow | fast | slow, 85 C | fast, -40 C |
|---|---|---|---|---|---|
| Receive mode, mean | 31.6 | 29.7 | 31.1 | 30.8 | 30.9 |
| Receive mode, sigma | 2.38 | 3.83 | 2.88 | 2.27 | 3.12 |
| Receive mode, mean less 3 sigma (at least 10) | 24.5 | 18.2 | 22.5 | 24.0 | 21.6 |
| Test mode, mean less 3 sigma (at least 10) | 24.5 | 18.2 | 22.6 | 24.1 | 21.6 |

The 10 % that the rows ask for keeps the trim conducting. With 62 uA forced into the I
channel's outputs at slow, which leaves it 10 % to shed, its CM loop still had 22.7 dB of
gain at 10 kHz, against 27.7 dB at balance (stab's loops at slow with that current added,
a scratch copy of the bench). The same figure with the trim's gate tied to VDD reads
-49 % (match at tt, nominal, a patched scratch copy).

stab breaks nine loops at every corner. In receive mode these are the I channel's
differential loop (row tia_pm) and each channel's CM loop (cmfb_pm for I, cmfb_q_pm for Q).
In test mode, with the mixer open and the injector and window on, each of the four halves
is broken alone (tia_pm_test holds the least margin) and each channel's CM loop
(cmfb_pm_test). A half broken alone sits near 0 dB below a few MHz, where the CM loop
takes up its common-mode part, so every margin is the least over all 0 dB crossings, and a
loop that never reaches 0 dB fails.

| stab, extracted channel | tt | slow | fast | slow, 85 C | fast, -40 C |
|---|---|---|---|---|---|
| TIA loop margin, receive, I differential (deg) | 76.4 | 75.8 | 76.6 | 80.5 | 72.6 |
| CM loop margin, receive, I and Q (deg) | 93.3, 90.8 | 97.0, 94.9 | 91.9, 89.4 | 95.8, 94.1 | 91.3, 88.0 |
| CM loop gain at 10 kHz, receive, I and Q (dB) | 31.1 | 27.7 | 31.3 | 28.3 | 32.2 |
| TIA loop margin, test, least of four halves (deg) | 52.7 | 51.3 | 55.7 | 54.6 | 51.7 |
| CM loop margin, test, worse of I and Q (deg) | 100.4 | 102.3 | 98.7 | 100.3 | 100.9 |
| CM loop gain at 10 kHz, test, I and Q (dB) | 24.2 | 20.3 | 24.8 | 21.1 | 25.7 |

Both channels give the same CM loop gain to 0.01 dB. These come from
`signoff sim signoff/cowbiq.toml stab --corner tt,slow,fast` and the same at slow with
`--at temp=85` and at fast with `--at temp=-40`, and the trim figures from `match` the same
way with `--samples 20`. Before this change the test-mode CM loop had -8.8 dB at 10 kHz
at slow and regulated nothing.

## Results

The figures below come from one CI run of the test command on a clean clone
(`signoff run signoff/cowbiq.toml`, 2026-12-20) with the TIA channel drawn and extracted
(Magic, each transistor's fingers merged) and the other blocks as schematics, at the
corners that the limits lock: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, rppd and MIM at
wcs) and fast (ff, 1.32 V, 85 C, at bcs). Noise figures are estimates from .noise.
Self-test edges are mean plus and minus 3 sigma of 20 mismatch samples at tt, each
referred to the datasheet transimpedance of its corner; the slow and fast columns of the
self-test come from `make selftest-corners` on the same design and extraction. Margin is
the worst distance to the limit, with the stretch goal's in parentheses.

The CM trim was re-sized after that run (see Common-mode trim). The rows of rx, stab,
startup and the self-test, and the mismatch and test-mode rows of the second table, come
from `signoff sim signoff/cowbiq.toml BENCH` runs of the re-sized design with the channel
extracted the same way, at the corners and sample counts that the rows name. bb and noise
were rerun on it before its last change (the preset amplifier's size), and moved by at
most 0.06 dB, so their rows keep the CI run's figures. The power-down row comes from pd in
a CI run of the test command on a clean clone of the final design (2026-12-21, SIGNOFF
PASS): the current from VDD alone, with IREF fed from a supply of its own, 2.57 uA with
the LO held low. IREF's 10 uA is sunk to VSS in addition. The model bench's ipd at fast
from `make model-params` on the final design is the same 2.57 uA. The model bench's other
rows, the sequencer's benches and the flow were not rerun.

The baseband rows are AC runs through the mixer's on-state equivalent. Each TIA input sees
one switch of the mixer's size held on at VGB plus the coupled LO pulse, the LNTA's Norton
resistance times four, and a charge term f_LO C_RF from each path to the one before it,
where C_RF is the RF node's capacitance (0.29 pF: the LNTA's 0.2 pF, the switches and
wiring).

| Figure | Limit | tt | slow | fast | Margin |
|---|---|---|---|---|---|
| Image rejection, tone 10 MHz above the LO (dB) | at least 30 | 78.8 | 82.7 | 82.6 | 48.8 |
| Conversion transimpedance, worse of I and Q (dBohm) | at least 60 | 64.6 | 65.2 | 63.7 | 3.7 |
| Baseband peak, 100 kHz to 18 MHz re 1 MHz (dB) | at most 1.5 | 0.39 | 0.46 | 0.32 | 1.04 |
| Baseband droop, 100 kHz to 18 MHz re 1 MHz (dB) | at least -3 | -0.33 | -1.12 | -0.04 | 1.88 |
| Attenuation at 80 MHz re 1 MHz (dB) | at least 16 | 21.8 | 25.6 | 18.0 | 1.95 |
| Input noise at 1 MHz, estimate from .noise (pA/rtHz) | at most 10 | 2.9 (27 C), 3.2 (85 C) | | | 6.8 |
| Wake-up, output CM within 10 mV (ns) | at most 500 (stretch 250) | 73 | 128 | 49 | 372 (122) |
| Wake-up, 10 MHz tone within 1 dB (ns) | at most 500 (stretch 250) | 165 | 237 | 127 | 263 (13) |
| Active power (mW) | at most 8 at tt | 3.48 | | | 4.52 |
| Power-down current from VDD (uA) | at most 10 at fast | | | 2.57 | 7.43 |
| TIA loop phase margin (deg) | at least 45 | 76.4 | 75.8 | 76.6 | 30.8 |
| CM loop phase margin (deg) | at least 45 | 93.3 | 97.0 | 91.9 | 46.9 |
| Bias start-up (ns) | at most 500 | 19.8 | 27.3 | 12.8 | 473 |
| Self-test upper edge, 3 sigma (dB) | 1.5 to 2.5 | 1.90 to 2.15 | 1.87 to 2.12 | 1.88 to 2.14 | 0.35 |
| Self-test lower edge, 3 sigma (dB) | -2.5 to -1.5 | -2.13 to -1.83 | -2.17 to -1.89 | -2.14 to -1.83 | 0.33 |
| Self-test passes a good part | every sample | 20 of 20 | 20 of 20 | 20 of 20 | |
| Model against transistors, conversion transimpedance (dB) | at most 1 | 0.05 | 0.14 | 0.25 | 0.75 |
| Sequencer bench failures, around the model at each corner's parameters | 0 | 0 | | | |
| Sequencer outputs unknown in reset, Icarus | 0 | 0 | | | |
| Sequencer route violations, OpenROAD flow | 0 | 0 | | | |
| Sequencer setup and hold slack, slow and fast, 5 % derate (ns) | at least 0 | 39.14 and 0.115 | | | 0.115 |

The project's own rows:

| Figure | Limit | Where | Worst | Margin |
|---|---|---|---|---|
| Baseband peak at both temperature ends (dB) | at most 1.5 | slow and fast, -40 and 85 C | 0.46 (slow, -40 C) | 1.04 |
| Baseband droop at both temperature ends (dB) | at least -3 | slow and fast, -40 and 85 C | -1.73 (slow, 85 C) | 1.27 |
| Attenuation at 80 MHz at both temperature ends (dB) | at least 16 | slow and fast, -40 and 85 C | 17.26 (fast, -40 C) | 1.26 |
| Image rejection over mismatch, on-state equivalent at 10 MHz, worse sideband (dB) | at least 30 | 20 samples at tt, slow and fast | 42.0 (slow) | 12.0 |
| Receive-mode differential output offset, worse of I and Q (mV) | at most 10 | 20 samples at tt, slow and fast | 8.50 (slow) | 1.50 |
| Test-mode offset at the window inputs, worse of I and Q (mV) | at most 6 | 20 samples at tt, slow and fast | 1.78 (slow) | 4.22 |
| Trim range left in receive mode, mean less 3 sigma (%) | at least 10 | 20 samples at tt, slow and fast | 18.2 (slow) | 8.2 |
| Trim range left in test mode, mean less 3 sigma (%) | at least 10 | 20 samples at tt, slow and fast | 18.2 (slow) | 8.2 |
| CM loop phase margin of the Q channel (deg) | at least 45 | tt, slow and fast | 89.4 (fast) | 44.4 |
| TIA loop phase margin in test mode, least of the four halves (deg) | at least 45 | tt, slow and fast | 51.3 (slow) | 6.3 |
| CM loop phase margin in test mode, worse of I and Q (deg) | at least 45 | tt, slow and fast | 98.7 (fast) | 53.7 |
| Self-test fails a part held in power-down | every sample | 20 samples at tt | 20 of 20 | |

Beside its rows stab prints the TIA loop gain at 10 kHz (11.4 to 11.5 dB at tt, slow and fast),
the CM loop gains (Common-mode trim) and a half's input impedance at 1 MHz (293 to 317 ohm),
against the RF node's 1.72 kOhm. The
model also agrees with the transistors on the sideband (Q ahead of I by 89.8 to 90.0 degrees
above the LO and by -90.1 to -90.3 below, row model_sideband). The self-test runs the sequencer
in the loop; its slow and fast columns come from `make selftest-corners` (20 samples at each,
2026-12-20) on the same design. The receive run took 774, 782 and 761 s of ngspice at tt, slow and fast, and
the model bench 402, 393 and 393 s, in that run. The whole `.ci/run` took 18 min 53 s of
wall time and 121 CPU minutes on an 8-core machine (about 61 minutes on two cores). The
planted faults are each caught: RB at half its length by atten80, Cin of one half at half
its value (schematic and drawing alike, so LVS matches) by atten80 at fast (14.49 dB), the
sequencer sampling Q one cycle after QSEL by seq_bench (6 failed cases at each corner), and
one RT three squares short in the drawing by LVS. Under the Cin fault the model bench's fit
moves with the circuit (fn above the LO 20.6 to 23.4 MHz and Q 0.88 to 0.83 at tt, a scratch
`signoff sim` of the model bench on a patched copy), so the model follows the part it was
made from and zt_err_db stays at 0.14 dB.

The datasheet transimpedance in test mode (the N output less the P output over the test current) is
9.28 kOhm at typical; at another corner it is that figure scaled by the corner's rppd
sheet resistance, which the selftest bench reads from a reference resistor.

The selftest bench runs the sequencer (`rtl/cowbiq_seq.sv`) in Icarus Verilog through
ngspice's d_cosim, and its pass figure is the sequencer's TPASS. The deck compiles the
sequencer into its own run folder before the transient, so a fresh clone needs no build
step, and a failed compile stops the run with an error. d_cosim does not survive a reset,
so one transient holds the sequencer's run on the live part, the edge sweep with the
controls from the bench, and a second run of the sequencer with PD high.

## Layout of the TIA channel

The TIA channel (`tia`, both halves with their CMFB) is the one drawn block. `layout/tia.py`
draws it with klayout.db from the kit's SG13_dev PCells (nmos, pmos, rppd, cmim, ntap1,
ptap1, via_stack) and plain shapes, and writes `build/gds/tia.gds` with top cell `tia`.
Every size is a constant at the top of the script and follows `spice/tia.spice`, so a
re-sized schematic is redrawn by editing those constants and running `make layout`. The
script asserts what its patterns need: a multiple of eight inverter units, four MIM units
a half and fingers on the 10 nm grid.

### Floorplan

- A column of six device rows on the left: the small NMOS (vsp pull-down, clamps, bypass
  inverter, CMFB pair and trim gate), the inverter NMOS, the RT bypass switches with their
  dummies, the RT and Ro resistors, the inverter PMOS in its own well on vsp, and the
  header and the other PMOS in a well on VDD. In each row every gate and upper resistor end
  goes up on Metal1 to a Metal2 bus above the devices and every other terminal down to a
  bus below. A ptap strip lies over the upper buses of each substrate row. Each of the two
  PMOS rows sits inside a closed ntap ring on its own well net, whose top side is the
  row's tap strip.
- A field of vertical Metal3 trunks that every bus and capacitor line joins. From left to
  right: the logic nets and VDD with VSS between them, then VSS, XP OUTP INP GP, VSS, the
  shared nets (CMG, CMS and VCM, then VPRE, dio and vtrim each between two VSS trunks, then
  vsp), VSS, GN INN OUTN XN and VSS. The N half's trunks mirror the P half's. The VSS
  trunks run the full height, every other trunk spans its own net's junctions, and the two
  trunks of a pair span the junctions of both. Every trunk carries its net's name as Metal3
  text (30/25), the inner nets included.
- The MIM block on the right: Co, then CL with the 2 pF CMFB capacitor beside it, then Cin,
  each array on one Metal5 bottom plate on VSS (the CMFB capacitor has its own plate on
  VDD), with the two RCM stripes under Co.
- A ptap ring on VSS around the whole block, joined by every VSS trunk at both ends, so the
  block can sit next to the LO drivers.

### Matching

- The inverter PMOS and NMOS of both halves are each one row of 24 two-finger units in
  ABBA BAAB order, which puts both centroids at the middle and gives each half one end of
  the row. A shorted dummy finger closes each end.
- The 48 header and trim fingers share one diffusion with an off dummy (gate on VDD) at each
  end. Any split of the 48 between HEADER_FINGERS and TRIM_FINGERS draws and matches LVS.
- The N half's bypass switch and dummies are drawn as the mirror image of the P half's.
- RT, Ro and RCM are drawn in pairs side by side with a dummy stripe at each end. The RCM
  tap strips are at equal distance from the outer stripes, and CMS returns on Metal2 midway
  between the two sense stripes.
- Cin, CL and Co are each four equal units a half (`m=4`) in two rows, ABBA over BAAB. Each
  array has four TopMetal2 lines. The P half has the bottom edge line and the upper middle
  line, the N half the lower middle line and the top edge line, so the array is its own
  mirror image with the halves exchanged. Each unit reaches the nearer line of its half
  over its own plate, and the bottom plate is strapped at the array's centre line.

### Wiring of the two halves

The two halves see the same wiring, and the quiet nets are shielded from both.

- In a row the buses run from the devices outward in this order: a copy of the row's
  supply buses, a VSS shield, the P half's buses, a shield, the shared nets (VPRE, dio and
  vtrim each between two shields), a shield, the N half's buses in mirror order, a shield,
  the supplies, then an empty track and the logic. The logic thus lies beside supplies only.
- A drop of one half continues past its own bus to the level of its partner's bus, so the
  drops of both halves are equally long and cross the same buses.
- The buses of a pair start at the same x and end past the farther of their two trunks. A
  bus whose trunk lies between the halves runs on past the N half's trunks, so it crosses
  the trunks of both halves.
- The capacitor lines of a pair start at the P half's trunk, and every array is framed by
  VSS lines 4.8 um wide, which start there too. The vtrim line to the CMFB capacitor runs
  between two such lines under CL, over the Metal5 strap of that capacitor's VDD plate.

The bench `tia_caps` of `signoff/tia.toml` reads the extracted netlist and prints, for IN,
X, G and OUT of each half, the wiring plus junction capacitance, each half's coupling to
every other net, and the coupling of each node to the other half's nodes. Junctions are
computed from each transistor's AD, AS, PD and PS with the kit's PSP junction parameters at
zero bias (as SWJUNCAP 3 uses them: the gate edge is the width, the sidewall the rest of the
perimeter). The MIMs are left out, as at 12 pF they would hide a 20 % wiring difference.
The project rows hold every P-to-N difference, cross-half pairs included, at 1 fF or less,
and the coupling of any half node to VPRE, dio, vtrim or a logic net under 1 fF. The
couplings that the interdigitated fingers make by design (X and G to vsp, 20 and 22 fF a
half) are held by their difference alone. Before the redraw the same bench gave the
figures in the first column (the drawing of commit 83249c7 with the junction fix below).

| Figure (fF) | Before, P and N | Now, P | Now, N | Now, difference |
|---|---|---|---|---|
| IN, wiring and junction | 142.0 and 169.3 | 217.2 | 217.0 | 0.15 |
| X, wiring and junction | 227.6 and 245.1 | 340.4 | 340.8 | 0.39 |
| G, wiring | 60.2 and 70.6 | 114.9 | 115.3 | 0.36 |
| OUT, wiring | 43.6 and 48.3 | 68.9 | 68.9 | 0.07 |
| X to VPRE | 0.21 and 6.84 | 0.19 | 0.15 | |
| X to dio | 8.05 and 0.26 | 0.19 | 0.15 | |
| X to vtrim | 9.23 and 5.93 | 0.22 | 0.17 | |
| X to vsp | 22.6 and 23.1 | 20.0 | 20.1 | 0.12 |
| IN of one half to X of the other | 0.50 and 3.11 | 0.38 | 0.30 | 0.09 |

The largest remaining differences are 0.69 fF (X to VSS), 0.39 fF (X) and 0.36 fF (G), and
the largest coupling to a quiet or logic net is 0.44 fF (XP to bypb), all from
`signoff run signoff/tia.toml`. The differences are the same at every corner, since the
junctions of both halves scale alike.

### Junction areas

Magic gives a finger whose drain and source are one net (a shorted dummy) the area and
perimeter of that whole net as its AS and PS. On the first drawing this put 35 um2 of
false diffusion on XP, 46 um2 on XN and 5.5 and 8.5 um2 on INP and INN, about 45 fF on
each X. The merge now takes each such finger's own two strips from the drawing
(`layout/diffusion.py` finds every gate finger and the source and drain strips beside it,
and shares a strip between two gates equally, as Magic and the kit's formulas do). `make extract` then checks that each net's
AD + AS and PD + PS in the merged netlist equal the source and drain diffusion drawn on
that net (`layout/check_junctions.py`, to 0.1 %), and stops if one does not. On the first
drawing the check reported these nets.

| Net | AD + AS, Magic (um2) | Drawn (um2) | PD + PS, Magic (um) | Drawn (um) |
|---|---|---|---|---|
| INP | 22.2 | 16.7 | 197 | 97 |
| INN | 25.2 | 16.7 | 234 | 97 |
| XP | 99.9 | 64.5 | 846 | 367 |
| XN | 110.1 | 64.5 | 974 | 367 |
| VSS | 427.6 | 15.5 | 1770 | 106 |
| vsp | 246.6 | 119.2 | 1782 | 670 |

### Dimensions and checks

`layout/tia.py` reports 290.2 x 259.5 um (75,299 um2), of which 21,699 um2 is MIM. The first
drawing was 266.9 x 206.8 um (55,200 um2). The four lines of each array, the VSS lines
between arrays, the shield trunks and the rings account for the difference. The column and
the trunk field leave room above them, which a later floorplan can use.

The simulated netlist is Magic's extraction through `signoff extract` with each
transistor's fingers merged back into one multi-finger device (`layout/merge_fingers.py`,
`make extract`); signoff checks it against the schematic and against Magic's capacitance.
With a transistor for each finger (192 against 26) the receive run took about three times
as long (`signoff sim signoff/cowbiq.toml rx --corner tt`: 41 against 14 CPU minutes on a
loaded machine, before the merge).

The checks and the extracted figures below come from `signoff run signoff/tia.toml` on
this drawing (SIGNOFF PASS). Its bench `tia_ac` drives an I and a Q channel, both drawn,
from the bias block and the mixer's on-state equivalent, with 500 fF on each output, and
reports the worse of both channels and both sidebands. The Q channel is there because the
charge term of the on-state equivalent ties each path to the one before it.

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks | no violation |
| LVS | match |
| Extracted wiring | 1973 fF |
| Area (signoff) | 75,299 um2 |
| Planted fault `tests/faults/rt_short.patch` | caught by lvs |

| tia_ac figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| tia_droop, extracted (dB) | at least -3 | -0.33 | -1.10 | -0.04 |
| Peak, extracted (dB) | | 0.37 | 0.44 | 0.30 |
| Attenuation at 80 MHz, extracted (dB) | | 21.7 | 25.4 | 17.9 |

### Re-centring

The redraw added about 105 fF of wiring to each X, 60 fF to each input, 50 fF to each G
node (which is the input one level up) and 25 fF to each output, while the junction fix took
about 45 fF from each X and 10 fF from each input. That moved bb's droop at slow and 85 C
from -1.73 to -1.84 dB and its attenuation at fast and -40 C from 17.26 to 17.62 dB. The
MIMs now give back what the wiring added: Cin units of 45.4 um (12.4 pF), CL units of
18.65 um (2.09 pF) and Co units of 11.7 um (0.82 pF), against 45.6, 18.9 and 11.9 um
before. Both edges are back at their old margin, 1.28 dB each.

| bb figure (dB) | Limit | First drawing | Junction fix alone | Redrawn | Re-centred |
|---|---|---|---|---|---|
| Droop, slow | at least -3 | -1.12 | -1.10 | -1.23 | -1.12 |
| Droop, slow at 85 C | at least -3 | -1.73 | -1.70 | -1.84 | -1.72 |
| Attenuation at 80 MHz, fast | at least 16 | 17.95 | 17.84 | 18.31 | 17.97 |
| Attenuation at 80 MHz, fast at -40 C | at least 16 | 17.26 | 17.15 | 17.62 | 17.28 |
| Peak, worst of slow and fast at both ends | at most 1.5 | 0.46 | 0.45 | 0.45 | 0.45 |

Each column comes from `make extract` and then `signoff sim signoff/cowbiq.toml bb
--corner slow` and `--corner fast`, which also run each corner at -40 and 85 C for the
project rows. The first column is commit 83249c7, the second that drawing with the new
merge, the third the new drawing with the old MIMs.

The receive run at typical (`signoff sim signoff/cowbiq.toml rx --corner tt`) gives a
wake-up of 111.5 ns for the output CM and 174.4 ns for the tone, against 99.7 and 172.7 ns
on the first drawing and 99.6 and 172.5 ns with the junction fix alone. The VSS shields
load VPRE, vtrim and dio with 45 to 48 fF each, and those three capacitors added to the
first drawing's extraction gave 109.4 ns in the same run, so they account for most of the
change. Conversion gain (64.6 dBOhm), image rejection (81.6 dB) and power (3.28 mW) are
unchanged.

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
| `make rx` | the main job: draws and extracts the TIA channel, then runs the whole-circuit receive bench at typical and prints its figures |
| `make test` | the tests, as CI runs them: unit tests of the measurement scripts, the model's known answers in Icarus, `make extract`, then `signoff run signoff/tia.toml` and `signoff run signoff/cowbiq.toml` |
| `make layout` | draws the TIA channel into `build/gds/tia.gds` (`make layout-png` also redraws `doc/tia_layout.png`) |
| `make extract` | extracts the drawn channel, merges its fingers into `build/extracted/tia_merged.spice` and checks each net's junction area against the drawing |
| `make seq-flow` | runs the sequencer through the kit's OpenROAD flow in `build/flow` and prints its three figures |
| `make model-params` | runs the model bench at tt, slow and fast and copies its parameter files to `model/params` |
| `make model-sweep` | after `make model-params`, the model from 1 to 100 MHz on both sidebands against the on-state AC response, into `doc/model_sweep.png` |
| `make plots` | after `make test`, the datasheet's plots from CI's run folders |

Also needed: ngspice 45 with the OSDI models of the IHP kit at `$PDK_ROOT/ihp-sg13g2`,
Python 3 with NumPy, the klayout Python module (`make layout` runs `$PYTHON_EXE`, or
python3 where that is unset) and make. The model and the sequencer's testbench need Icarus
Verilog (13 was used, with `-g2012`), which also runs the sequencer inside ngspice through
d_cosim. The sequencer's flow needs Yosys, OpenROAD and OpenROAD-flow-scripts at
`$FLOW_HOME`. The plots need matplotlib. `bash .ci/run` installs what is missing and runs
`make test`, except OpenROAD-flow-scripts, which it only looks for.

Longer runs that CI does not make are make targets: `make rx-long` (the receive bench
at slow to 3 us), `make selftest-sweep` (the self-test at fast with It from 30 to
45 uA), `make selftest-corners` (the self-test with mismatch at slow and fast),
`make blocks` (the block benches in `benches/blocks` at typical) and `make crossed` (each
block's shortest bench at the corners of `runs/crossed.toml`, the crossings of process,
passives, supply and temperature that the locked corners leave out). Their results are
kept in `doc/design_review.rst`.

## Interface

The macro that an integrator instantiates is `cowbiq` in `spice/cowbiq.spice`: the analog
core `cowbiq_core` with the test-mode sequencer, which ngspice runs in Icarus through
d_cosim. The testbench compiles the sequencer into its run folder first
(`iverilog -g2012 -o cowbiq_seq.vvp rtl/cowbiq_seq.sv rtl/cowbiq_seq_cosim.sv`), and
d_cosim does not survive an ngspice reset, so a deck runs one transient with it.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V, 1.08 to 1.32 V |
| RF | input | RF current from the LNTA, common node of the four switches |
| LO0, LO90, LO180, LO270 | input | 2.0 GHz, 25 % duty, non-overlapping, CMOS levels |
| IREF | input | 10 uA sunk to VSS by the macro, in power-down too |
| PD | input | power-down, high is off |
| TEST, CLK, RSTN | input | self-test request, 20 MHz test clock, reset of the sequencer |
| OUTIP, OUTIN, OUTQP, OUTQN | output | baseband outputs at VCM, each for a 500 fF ADC load, from Ro (2.15 kOhm) with Co (0.82 pF of MIM and 0.07 pF of wiring) |
| TDONE, TPASS | output | self-test done and its result |

`cowbiq_core` has the same analog ports, with TMODE, INJEN, INJNEG and QSEL as inputs and
CMPHI and CMPLO as outputs in place of the sequencer's pins, for benches that drive test
mode themselves.

Each output is a passive source, Ro with Co behind the TIA, so a sampler that starts its
track phase from unrelated charge kicks the output by up to 37 % of the step, which
decays with 2.5 to 3.4 ns (fast to slow); settling to 0.1 % takes 17 to 20 ns of track.

Wake-up assumes an LNTA whose coupling capacitor at RF charges through its output
resistance in about 20 ns (10 pF and 2 kOhm on the testbenches). A longer time constant
leaves that current flowing when the RT bypass opens, and each output common mode then
rises by a quarter of it times RT until it has decayed.

The self-test interface follows these rules.
- CMPLO is high when the differential output exceeds the lower edge and CMPHI when it
  exceeds the upper edge, so inside the window is CMPLO = 1 and CMPHI = 0. Both are held
  low while the window is off (TMODE low or PD high), so a dead part reads as a failure.
- The window reads each channel's TIA outputs ahead of Ro, N minus P when INJNEG is low
  and P minus N when it is high, so a working part gives a positive difference with
  either sign of test current. At DC no current crosses Ro, so the outputs read the same.
- The sequencer (`rtl/cowbiq_seq.sv`) waits at least four test-clock cycles after every
  change of QSEL or INJNEG before it samples. TEST low aborts any run, leaves test mode
  and clears TDONE and TPASS, so results are valid only while TEST is high.
- The real-number model (`model/cowbiq.sv`) maps the complex envelope of the RF current
  about the LO to I = Re(y) and Q = -Im(y), where y is the envelope through the conversion
  factor and the complex filter, so that Q leads I for a tone above the LO as on silicon.

## Test-mode sequencer

`rtl/cowbiq_seq.sv` runs the self-test from the 20 MHz test clock. TEST, CMPHI and CMPLO
each pass a two-flop synchroniser. When the synchronised TEST goes high, the sequencer
raises TMODE and INJEN with positive current on the I channel and takes four samples, I
and Q with +It and then I and Q with -It. A sample reads inside when CMPLO = 1 and
CMPHI = 0. TDONE rises with the fourth sample, and TPASS with it only if all four read
inside. INJEN falls on the same edge, and QSEL and INJNEG return low. TMODE, TDONE and
TPASS then hold until TEST falls. TEST low at any time returns the sequencer to idle and
clears every output, so each rise of TEST starts a fresh run. TEST must stay low for at
least 60 ns, one clock period with the first synchroniser stage's setup and hold, to be
seen; a shorter low pulse that falls between two rising edges (20 ns, say) is missed and
the run goes on. An unknown TEST in simulation holds the sequencer idle.

| Port | Direction | Description |
|---|---|---|
| CLK | input | 20 MHz test clock |
| RSTN | input | reset, low clears every register |
| TEST | input | self-test request, asynchronous |
| CMPHI, CMPLO | input | window comparators from the macro, asynchronous |
| TMODE, INJEN, INJNEG, QSEL | output | to the macro's pins of the same names |
| TDONE | output | the four samples are taken |
| TPASS | output | all four samples read inside, valid with TDONE |

Each sample is captured on a fixed rising edge of CLK. S0 is the edge at which TMODE and
INJEN rise, the third edge after TEST rises (one more if the first synchroniser stage
resolves late).

| Sample | Current | Captured on edge | Counted from |
|---|---|---|---|
| I | +It | S0 + 16 | 16 edges after INJEN rises |
| Q | +It | S0 + 20 | 4 edges after QSEL rises |
| I | -It | S0 + 36 | 16 edges after INJNEG rises and QSEL falls |
| Q | -It | S0 + 40 | 4 edges after QSEL rises, TDONE and TPASS rise here |

Two cycles of every wait are spent in the comparator synchronisers. The window output must
therefore settle within 100 ns of a QSEL change, less clock-to-output and setup, where the
selftest bench samples 200 ns after each change. In a quick Icarus run, a Q channel that
reads outside from 99.9 ns after QSEL rises failed the test and one that reads outside
from 100.1 ns passed it.

RSTN clears every register asynchronously, so every output is low while RSTN is low, with
CLK stopped too. Its release passes a two-flop synchroniser, so the other registers are
released on the second rising edge after RSTN rises.

### Flow

`flow/seq.sh` runs the sequencer through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform ihp-sg13g2) with `flow/config.mk` and
`flow/constraint.sdc`. It then loads `6_final.odb` and `6_final.spef` in OpenROAD once for
each corner, with that corner's Liberty and the committed SDC, and prints the figures below.
Its work folder is its argument, else `$SIGNOFF_DIR/flow` under signoff, else `build/flow`.
The bench `seq_flow` of `signoff/cowbiq.toml` runs it.

- The clock is 50 ns, with 0.5 ns of uncertainty for setup and 0.1 ns for hold. Every
  output has 10 ns of output delay and drives 20 fF, and every input has a 0.2 ns
  transition. The maximum fanout is 8.
- RSTN, TEST, CMPHI and CMPLO are asynchronous. Each reaches only the first stage of its
  synchroniser (RSTN the reset synchroniser's clear pins), so none has an input delay
  against the clock. Each has a maximum delay of 2 ns from its pin instead, and no hold
  check, which keeps every endpoint constrained.
- The SDC derates every delay by 5 % early and late. The flow repairs at slow and fast
  (CORNERS) with a hold margin of 0.1 ns.
- The core is sized for 30 % utilisation (4,801 um2 of core in 11,214 um2 of die).
- The plain platform tracks stay. With the pitches of 0.48 by 0.42 um on Metal1 to Metal5
  and a layer adjustment of 0.3, detailed routing took 523 s against 84 s on one thread.
  The clock tree meets the fanout limit of 8 without CTS_CLUSTER_SIZE (largest clock
  fanout 6).

`flow/figures.py` reads the route report and both timing logs and prints the worst of the
two corners. The unconstrained endpoints come from `check_setup`. Slew and capacitance
violations are OpenSTA's counts, and the fanout violations are counted from the routed
database against the SDC's limit, because OpenSTA's own fanout count crashes in the
installed OpenROAD.

| Figure | Limit | Result |
|---|---|---|
| Detailed-route violations | 0 | 0 |
| Worst setup slack, slow and fast (ns) | at least 0 | 1.458 (fast, TEST pin to its synchroniser, 2 ns maximum delay) |
| Worst hold slack, slow and fast (ns) | at least 0 | 0.110 (slow, between synchroniser stages) |
| Unconstrained endpoints | 0 | 0 |
| Slew, capacitance and fanout violations | 0 each | 0, 0 and 0 (largest fanout 8) |
| Cells | | 102, of which 21 flip-flops |

These come from `bash flow/seq.sh` on a fresh clone with an empty HOME (149 s of wall
time on eight threads) and again from `signoff sim signoff/cowbiq.toml seq_flow`, which
runs the flow on one thread (221 s). Both gave the same figures. `make lvs` of the flow
fails as installed and is not run.

## Documents

- `doc/datasheet.md`: the datasheet, with its plots in `doc/*.png` (`make plots`, `make model-sweep`).
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/tia_layout.png`: the drawn TIA channel, made by `make layout-png`.
- `signoff/pending`: what is not met or not built yet, with the reason.
