Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete
cases by hand. A second reading of the plan added four cases (R1 to R4). Every case below
is a fault that the plan had; the fix column says what the design does about it now, and
the last column names the run that covers it and what that run showed. Runs are
schematic runs at the named corner; "signoff run" is the whole run in CI.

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
     - The loaded transfer function sets Cin and CL; with the RF node's charge
       sharing (R1) the values became Cin 12 pF and CL 1.8 pF of MIM. g0 came out at
       0.4 to 0.5, above the plan's 0.3, because the NMOS intrinsic gain at L = 0.5 um
       is only about 23; Cin/CL was moved to hold Q instead.
     - bb at every corner prints g0, fn and Q beside its rows (signoff run): g0 0.37,
       0.32 and 0.42, fn 24, 20 and 29 MHz at tt, slow and fast; droop -2.15 dB at
       slow, attenuation 16.5 dB at fast.
   * - 2
     - The window edges are IREF times rppd, so against one typical datasheet figure
       both edges move +0.74 dB at slow and -0.82 dB at fast and leave their bands.
     - critical
     - The datasheet gives the test-mode transimpedance per corner (typical scaled by
       the corner's rppd), and the selftest bench refers each edge to it.
     - selftest prints the edges against the per-corner figure and against the single
       one. signoff run holds them at tt. After the TIA change and the fixes in
       failures, make selftest-corners (20 samples at slow and at fast) gave means of
       -2.04/+1.98 dB (slow) and -1.96/+2.02 dB (fast) per corner, against
       -1.30/+2.72 dB and -2.78/+1.21 dB with the single reference. The 3-sigma bands
       keep at least 0.32 dB from the band limits at slow and fast (-2.17 to -1.91 and
       1.84 to 2.11 dB at slow, -2.10 to -1.82 and 1.89 to 2.16 dB at fast), against
       0.10 dB at slow before.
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
     - make selftest-sweep (fast, schematic): at 45 uA the rising output's PMOS keeps
       34 mV of saturation margin and the output is 0.52 % below linear; the margin
       reaches zero near 53 uA.
   * - 4
     - After QSEL switches, the mux, comparator and synchronisers delay the new result,
       so the Q sample could read the I result.
     - major
     - Four cycles after every QSEL or INJNEG change before a sample.
     - Waits for the sequencer; the selftest bench already samples 200 ns after each
       change. Listed as pending.
   * - 5
     - With the header in triode at slow, the CM loop gain falls about 20 dB and a loop
       compensated at typical settles too slowly for 500 ns.
     - major
     - The header gate is preset from a replica in the bias block; the CMFB only
       trims three of twenty header fingers, and its gate starts at the preset.
     - stab (signoff run): CM loop margin 104, 111 and 103 degrees at tt, slow and
       fast. make rx-long (rx at slow to 3 us): the settled common mode and tone
       amplitude of the 0.9 us window lie 1.06 mV and 0.055 dB from their 3 us values.
   * - 6
     - The on-state equivalent returned its 8 kOhm Norton resistor to ground, drawing
       55 uA from each TIA input; a series 10 pF instead made a 1.9 MHz high-pass.
     - major
     - The Norton resistor returns through 10 nF.
     - bb prints the input's offset from VCM at its operating point, 2.2, 0.2 and
       4.2 mV at tt, slow and fast, and its peak and droop from 100 kHz (signoff run).
   * - 7
     - After a long power-down Cin recharges through RT (126 ns at slow), which the
       wake-up budget left out.
     - minor
     - An NMOS switch across each RT for about 100 ns after the bias is up, with a
       half-size dummy against its charge injection.
     - rx at slow starts from the power-down operating point: wake_cm 158 ns (signoff
       run).
   * - 8
     - The CPU budget had no margin: rx near 9 CPU minutes a corner, run again by the
       model bench, and again by any fault aimed at it.
     - minor
     - The model's transistor reference will be a short settled run; faults will be
       aimed at AC benches; rx has a minutes limit. The first rx took 17 CPU minutes,
       see failures.
     - rx prints its CPU time: 346, 319 and 313 s at tt, slow and fast (signoff run),
       after the fixes in failures. rx-long at slow took 1210 s. Since the TIA was
       re-sized rx takes 886, 858 and 848 s (signoff run), near three quarters of its
       20 minute limit; the TIA change alone, with the old window and injector, gave
       908 s at tt (signoff sim).
   * - 9
     - With the IREF source returned to VDD, power-down current is 10 uA plus leakage;
       with the pin opened, the source drives it to a junction clamp.
     - minor
     - IREF is sunk to VSS through a diode that is always on; the bench feeds it from
       its own supply.
     - pd at fast (signoff run): 1.52 uA with the LO stopped, -2.43 uA with it running,
       since the LO sources return charge into VDD through the driver inputs; the
       figure is the larger. The IREF pin sits at 0.42 V.
   * - 10
     - A synchronous reset can't clear the sequencer while CLK is stopped, so TMODE
       could power up high.
     - minor
     - RSTN clears every register asynchronously, released through a synchroniser.
     - Waits for the sequencer; listed as pending.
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
     - Waits for the model; its bench must fail unless Q leads I. Listed as pending.
   * - R3
     - With "both low means inside", an unpowered or dead window reads as inside and a
       dead part passes.
     - major
     - Each comparator output is high when the signal exceeds its edge, so inside is
       CMPLO = 1 and CMPHI = 0, and both are held low when the window is off.
     - selftest repeats its sequence in power-down and prints pass_dead, which the
       row selftest_dead holds at 0 in every sample: 20 of 20 at tt, slow and fast
       (signoff sim, make selftest-corners).
   * - R4
     - Nothing says what TEST falling does, so a repeated test can return the old
       result, or a tester that lowers TEST before reading sees a good part fail.
     - minor
     - TEST low aborts any run, leaves test mode and clears TDONE and TPASS; results
       are valid only while TEST is high.
     - Waits for the sequencer; its bench must run a pass then a fail without reset.
       Listed as pending.
