Design review
=============

A design review of the plan, held before any design work, raised fourteen
findings, and a second set of cases came later from reading the plan and the
specification. This table keeps each finding with the fix adopted in the
design and the test or run that covers it. A figure names the run that
produced it. "Schematic" means the committed ``views/`` netlists with the kit
models, simulated standalone by ``python3 -m segprim.bench FOLDER
--standalone`` (options as given) and read by ``python3 -m segprim.post
FOLDER``. "After extraction" means ``signoff run signoff/segprim.toml`` on
the extracted layout, or the netlists that it extracted, run standalone with
``--cells``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 1
     - Main switch sized from the Ron row alone: the spread of Ron over the
       input range gives a second harmonic that fails the residual and SFDR
       rows while Ron passes.
     - serious
     - First cut sizes the main switch at ten fingers of 4 um (40 um), about
       thirteen times the Ron row's need, so that the spread stays small.
       Schematic at 1.08 V gives Ron 30.3 ohm at tt and 37.1 ohm at ss 125 C.
       The hand analysis with the predicted harmonic per corner is not built
       yet.
     - sfdr and residual rows after extraction at tt, ss_hot and ff_cold in
       the sign-off run; the hand analysis prediction is not covered yet
   * - 2
     - Falling edge of CLK at VIN = 1.0 V: a single cascode with its gate at
       VDD sees its source pulled down while the main gate is still near
       VIN + VDD, and its drain-source voltage peaks over 1.5 V.
     - serious
     - The source of the cascode (gate at VDD) is the output of a NAND of
       the inverted clock and a delayed copy of it. Its pull-down is two
       series devices, one gated by each clock, and its pull-up two parallel
       PMOS to VDD. The delayed clock comes from two skewed inverters, so its
       rising edge is late and its falling edge prompt. On the falling edge
       of CLK the inverted clock grounds the bottom plate of Cb first, and
       the gate falls to about VDD through the pass PMOS before the cascode
       source is pulled down. On the rising edge the cascode source returns
       to VDD at once, so it neither floats near ground while the gate jumps
       to VIN + VDD nor loads the gate drive. Note that this order differs
       from the plan, which opens the pass PMOS first. Its gate would have to
       rise to the boosted top plate of Cb, which no VDD-referenced clock can
       reach while VIN is near VDD. Edge bench (``make edges``, schematic, tt,
       ss at 125 C and -40 C, ff at -40 C, 1.08 V and 1.32 V, VIN of 0.2 V,
       0.6 V and 1.0 V): largest drain-source voltage 1.05 V on the cascode,
       1.33 V on the clkd device and 1.20 V on the clkb device, all at ss
       -40 C and 1.32 V. Two earlier forms were rejected on this bench: with
       the cascode source floating in the track phase, the cascode reached
       1.41 V at the start of track, and with one pull-up PMOS on the
       inverted clock, the clkd device reached 1.52 V.
     - ``make edges`` in ``make test``, with its unit test at tt and 1.32 V;
       the device voltage test over every device and pair is not covered yet
   * - 3
     - A stress check at 1.65 V for drain-source would pass a device at
       1.55 V.
     - serious
     - Limits are 1.65 V for gate pairs (SG13G2 Process Specification,
       sections 2.1 and 2.2) and 1.5 V for drain-source (header of the kit's
       low-voltage MOS corner library). The edge bench holds the discharge
       path to 1.5 V.
     - not covered yet (the device voltage test)
   * - 4
     - clkp_no_early may not fail its row, because CLKP drives the bottom
       switch directly while the main gate waits on an inverter and the
       discharge path.
     - serious
     - The aligned fault is kept, and clkp_late is added. After extraction,
       clkp_no_early gives a residual of 37.5, 61.1 and 31.0 uV at tt,
       ss_hot and ff_cold, so the residual row does not catch it and it
       stands on the pending list as a miss. clkp_late, with CLKP falling
       6 ns after CLK starts to fall, after the slowest turn-off of the main
       switch (row 5), gives 8.1 to 14.5 mV and is caught.
       The turn-off order and skew at t_early = 0 are not measured yet. The
       design is not weakened to catch the aligned fault.
     - faults check of the sign-off run (clkp_no_early, clkp_late); the
       turn-off skew table is not covered yet
   * - 5
     - t_early of 20 ns at fin near fs/2 lets BOT follow VIN below VSS and
       leak through the off bottom switch.
     - serious
     - t_early is 2 ns in the sampler bench. After extraction the main gate
       falls below VIN + 0.3 V between 2.1 and 4.5 ns after CLK starts to
       fall, over the 32 sampling edges at tt, ss_hot and ff_cold (read from
       the sign-off waveforms, which are kept at 0.5 ns steps). The slowest
       turn-off is at low VIN at ss_hot, where the gate waits for the delayed
       clock. t_early plus the turn-off delay therefore reaches about 6.5 ns,
       over the plan's bound of about 4 ns, so the BOT excursion from the
       input slope alone may exceed 50 mV. It is not measured yet, and the
       residual row at the 20 ns gap still passes.
     - sampler bench at t_early = 2 ns; the BOT excursion figure is not
       covered yet
   * - 6
     - CI and make mc budgets at 60 s per run do not fit.
     - moderate
     - Short form: five staircase levels and N = 32. One schematic run takes
       27 s on one thread, but one run on the extracted netlists takes
       50.7 s, over the 30 s budget. ``.ci/run`` as a whole took 8 min 29 s
       on 8 cores (48.6 CPU-minutes), which is about 25 minutes on two
       cores. ``make mc`` is not built yet, so its budget is not measured.
     - timed ``.ci/run`` on 8 cores, recorded in the datasheet
   * - 7
     - A bench floor of 120 dB with ngspice switches on 1 ns edges is out of
       reach, because the switch control overshoots within a time step.
     - moderate
     - Floor at a tenth of each row (86 dB, 15 uV), ideal sampling switch on
       a 1 ps edge. The floor bench gives 122.4 dB and 0.75 uV.
     - ``tests/test_bench_floor.py``
   * - 8
     - The pass figure could read the stretch SFDR row of 74 dB.
     - moderate
     - Limits are read by row name, a stretch row is refused, and a missing
       file or row exits non-zero.
     - ``tests/test_post.py``
   * - 9
     - The n-well of the precharge PMOS on the Cb top node is in neither the
       model nor Magic's extraction.
     - moderate
     - The well holds only the precharge and pass PMOS and is 3.20 x 3.31 um
       (10.6 um2, perimeter 13.0 um), tied by a tap strip. Its capacitance is
       not yet added to the hand analysis.
     - not covered yet (hand analysis)
   * - 10
     - A transient that starts with CLK high, or an operating point in hold,
       hides the start-up of Cb.
     - moderate
     - The sampler bench starts in hold.
     - sampler bench; the start-up case of the device voltage test is not
       covered yet
   * - 11
     - Worst cases not covered: ss 125 C with cap_wcs, stress at ss -40 C and
       1.32 V, mismatch only at tt.
     - moderate
     - Schematic at ss 125 C with cap_wcs: SFDR 82.2 dB, residual 42.7 uV,
       Vgs 0.918 VDD, Ron 36.3 ohm. The crossings are not run yet.
     - not covered yet (crossings, device voltage test)
   * - 12
     - Faults that divide a width can fall off the grid or under a rule.
     - moderate
     - The main switch is ten equal fingers and Cb four units, so the
       planted faults cut counts, and the layout builds with the main switch
       cut to one finger and Cb cut to one unit. After extraction,
       cb_quarter gives a smallest Vgs of 0.650 to 0.667 VDD and an SFDR of
       65.35 dB at ss_hot (67.8 dB at the other corners), so both of its
       rows catch it, the SFDR row by 0.65 dB at one corner. switch_tenth
       gives Ron of 267, 331 and 236 ohm at tt, ss_hot and ff_cold, so the
       Ron row does not catch it: the first cut is sized for linearity at
       about thirteen times the Ron row's need. It stands on the pending
       list as a miss.
     - faults check of the sign-off run (cb_quarter_vgs, cb_quarter_sfdr,
       switch_tenth); ``tests/test_bootswitch_layout.py`` builds the Tcl of
       both cuts
   * - 13
     - An unlabelled main gate voids the Vgs run under a planted layout
       fault.
     - moderate
     - ``gate`` and ``boot_top`` are labelled on metal in the top cell of
       ``bootswitch``.
     - ``tests/test_bootswitch_layout.py``
   * - 14
     - The clock-current stretch row is nearly used up by recharging the
       gate node.
     - moderate
     - The row stays a stretch row and is reported as missed. The main
       switch is never narrowed for it.
     - sampler figure ``clock_current_ua``; the per-cycle charge split of the
       hand analysis is not covered yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - S1
     - Once CLKP has fallen, BOT floats. When the main gate then falls, its
       feedthrough and channel charge pull both floating plates below VSS,
       and the off bottom switch conducts. A bench that transfers the charge
       at once hides this, while a modulator with a gap before the transfer
       fails.
     - serious
     - The case held. The fix is a hold capacitor of two Cs units (about
       545 fF) from TOP to VSS in ``cs_array``. It adds to the capacitance of
       the floating pair, so the same charge moves the plates less, and it
       does not load the integrator, because TOP is driven by the reference
       during the transfer. The timing now states the longest gap from the
       fall of CLK to the transfer as 20 ns, which leaves the modulator 26 ns
       for the transfer itself, and the sampler bench uses it.

       Schematic at tt, 1.08 V, the netlist written by ``python3 -m
       segprim.netlist FOLDER --size ch.units=0`` and run by ``python3 -m
       segprim.bench RUN --standalone --cells FOLDER --gap GAP``. Without
       the hold capacitor, 88.7 dB and 18.9 uV at a 1 ns gap, 59.7 dB and
       432 uV at 5 ns, and 59.2 dB and 446 uV at 20 ns. With it, 83.5 dB and
       28.9 uV at 1 ns, 83.6 dB and 29.0 uV at 5 ns, and 83.8 dB and 30.7 uV
       at 20 ns.

       Extracted netlists from the sign-off run, same bench: the extracted
       plate wiring adds about 56 fF from BOT and 37 fF from TOP to VSS,
       which delays the failure. Without the hold capacitor the residual is
       21.5, 36.0 and 469 uV at tt and 29.0, 44.8 and 975 uV at ss 125 C for
       gaps of 1, 5 and 20 ns. With it, 34.9, 35.4 and 38.3 uV at tt and
       41.9, 44.5 and 69.8 uV at ss 125 C. The hold capacitor costs 3 to
       6 dB of SFDR (81.8 dB against 87.7 dB at tt, 5 ns), because it adds
       to the charge that flows through the main switch while it tracks.

       The suggested bound of 50 mV on the BOT excursion including the
       feedthrough is not adopted as a figure yet. No committed bench
       measures the excursion, and the residual row at the 20 ns gap is what
       holds the leakage.
     - sampler bench at the 20 ns gap in the sign-off run (residual and
       SFDR rows); fault ``hold_cap_removed`` in ``signoff/segprim.toml``, which
       must fail the residual row; the BOT excursion figure of the datasheet
       is not covered yet
