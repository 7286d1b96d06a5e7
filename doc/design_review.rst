Design review
=============

The plan of the sampler was reviewed before any design work, and a second
set of cases was raised later by reading the plan and the specification. This
table keeps each finding with the fix adopted in the design and the test or
run that covers it. A figure names the run that produced it. "Schematic" means
the committed ``views/`` netlists with the kit models, simulated standalone by
``python3 -m segprim.bench FOLDER --standalone`` (options as given) and read
by ``python3 -m segprim.post FOLDER``. "Sign-off" means
``signoff run signoff/segprim.toml`` on the extracted layout.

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
       Schematic at 1.08 V gives Ron 30.5 ohm at tt and 37.3 ohm at ss 125 C.
       The hand analysis with the predicted harmonic per corner is not built
       yet.
     - sfdr and residual rows after extraction at tt, ss_hot and ff_cold in
       the sign-off run; the hand analysis prediction is not covered yet
   * - 2
     - Falling edge of CLK at VIN = 1.0 V: a single cascode with its gate at
       VDD sees its source pulled down while the main gate is still near
       VIN + VDD, and its drain-source voltage peaks over 1.5 V.
     - serious
     - The discharge path is the cascode (gate at VDD) over two series
       devices: one gated by the inverted clock and one by a copy of it whose
       rising edge is delayed by two skewed inverters. The inverted clock
       grounds the bottom plate of Cb first, so the gate falls to about VDD
       through the pass PMOS before the cascode source is pulled down. Note
       that this order differs from the plan, which opens the pass PMOS
       first. Its gate would have to rise to the boosted top plate of Cb,
       which no VDD-referenced clock can reach while VIN is near VDD. The
       series device on the inverted clock also turns the path off at once
       when CLK rises, which kept 40 mV of gate drive that the slow delayed
       clock had been losing. Schematic edge bench (``make edges``): largest
       cascode drain-source voltage 1.09 V at 1.08 V and 1.07 V at 1.32 V,
       tt, VIN = 1.0 V.
     - ``make edges`` and its unit test at tt, 1.32 V; the device voltage
       test over every device, corner and supply is not covered yet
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
     - To be measured: the turn-off order and skew at t_early = 0 per corner.
       The design is not weakened to catch the fault.
     - not covered yet (faults not built)
   * - 5
     - t_early of 20 ns at fin near fs/2 lets BOT follow VIN below VSS and
       leak through the off bottom switch.
     - serious
     - t_early is 2 ns in the sampler bench.
     - sampler bench at t_early = 2 ns; the BOT excursion figure is not
       covered yet
   * - 6
     - CI and make mc budgets at 60 s per run do not fit.
     - moderate
     - Short form: five staircase levels and N = 32. One schematic run takes
       about 27 s on one thread.
     - timed sign-off run, recorded in the closing note of the issue that
       built the bench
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
     - Schematic at ss 125 C with cap_wcs: SFDR 82.0 dB, residual 43.4 uV,
       Vgs 0.916 VDD, Ron 36.5 ohm. The crossings are not run yet.
     - not covered yet (crossings, device voltage test)
   * - 12
     - Faults that divide a width can fall off the grid or under a rule.
     - moderate
     - The main switch is ten equal fingers and Cb four units, so the
       planted faults cut counts. The layout builds clean with the main
       switch cut to one finger and Cb cut to one unit.
     - ``tests/test_bootswitch_layout.py`` builds the Tcl of both cuts; the
       faults themselves are not built yet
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
     - The case held. Without a fix, the schematic at tt with a DC input
       takes BOT to -0.32 V at VIN = 0.2 V and -0.43 V at VIN = 1.0 V. The
       sampler bench then gives 88.6 dB and 20.5 uV with a 1 ns gap but
       60.4 dB and 413 uV with a 5 ns gap. The fix is a hold capacitor of two
       Cs units (about 545 fF) from TOP to VSS in ``cs_array``. It adds to
       the capacitance of the floating pair without loading the integrator,
       because TOP is driven by the reference during the transfer. With it
       the plates stay within -0.1 V, and the schematic at tt gives
       83.5 dB and 29.2 uV with a 1 ns gap, 83.5 dB and 29.2 uV with 5 ns,
       and 83.6 dB and 30.0 uV with 20 ns. The longest gap from the fall of
       CLK to the transfer is 5 ns, and the sampler bench uses it. The
       50 mV bound on the BOT excursion is not met once the feedthrough is
       counted (about -0.1 V at VIN = 1.0 V); the residual row at the 5 ns
       gap is what holds the leakage.
     - sampler bench at a 5 ns gap in the sign-off run (residual and SFDR
       rows); the BOT excursion figure of the datasheet is not covered yet
