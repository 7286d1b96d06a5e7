Design review
=============

A design review of the plan, held before any design work, raised fourteen
findings, and a second set of cases came later from reading the plan and the
specification. This table keeps each finding with the fix adopted in the
design and the test or run that covers it. A figure names the run that
produced it. "Schematic" means the committed ``views/`` netlists with the kit
models, simulated standalone by ``python3 -m segprim.sampler.bench FOLDER
--standalone`` (options as given) and read by ``python3 -m segprim.sampler.post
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
     - The hand analysis sizes the main switch as the wider of the width for
       the Ron row (2.95 um at ss_hot) and the width whose Ron spread gives
       a second harmonic of 50 uV at ss_hot with Cs and Ch at cap_wcs
       (spread 8.86 ohm, 35.68 um). It is drawn as ten fingers of 3.57 um.
       The predicted harmonic at the bench's fin is 26.0 to 40.8 uV over the
       six corners. On the schematic at tt the bench gives 145.3 uV against
       150.8 uV predicted with the switch cut to two fingers, and 42.2 uV
       against 36.4 uV as drawn. After extraction (sign-off run on commit
       ed8bc95) the worst SFDR is 76.48 dB and the worst residual 60.57 uV,
       both at ss_hot.
     - hand analysis report (``make analysis``) and
       ``tests/test_analysis_bench.py``; sfdr and residual rows after
       extraction at six corners in the sign-off run
   * - 2
     - Falling edge of CLK at VIN = 1.0 V: a single cascode with its gate at
       VDD sees its source pulled down while the main gate is still near
       VIN + VDD, and its drain-source voltage peaks over 1.5 V.
     - serious
     - The source of the cascode (gate at VDD) is the output of a NAND of
       the inverted clock and a delayed copy of it. Its pull-down is two
       series devices, one gated by each clock, and its pull-up two parallel
       PMOS to VDD. The delayed clock comes from two inverters, the first
       with a long NMOS, so its rising edge is late and its falling edge
       prompt. On the falling edge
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
       inverted clock, the clkd device reached 1.52 V. The device voltage
       test then found what the edge bench did not measure. The second
       inverter had a long weak pull-up (0.5 x 1.6 um), and when CLK rose,
       the delayed clock, held high only by that device, was lifted to
       2.04 V on the schematic and 1.66 V after extraction (ss -40 C,
       1.32 V). Two paths lift it: the discharge device, whose drain and
       source rise with the cascode source while its gate is high, and the
       rising input of the inverter through the gate of the long device. In
       exploratory runs on the schematic that are not committed, removing
       either path alone still left 1.72 V. The second inverter is now a
       normal one (3 um NMOS and PMOS,
       L 0.13 um), which also loads the first stage so that CLK rising pulls
       its output less far below VSS. The main switch now opens 1.2 to
       2.0 ns after CLK starts to fall instead of 2.4 to 4.4 ns, and the
       edge bench gives 1.25 V on the cascode and 1.37 V on the clkd device
       (``make edges`` on commit ed8bc95). The device voltage test then left
       7 mV of drain-source margin on the pass gate pull-up: when CLK rose,
       the bottom of Cb, released by the inverted clock before the track
       device took it to VIN, dipped to -0.19 V and ``pgate`` followed it
       (1.4932 V, extracted, ss -40 C, 1.32 V). A second ground device on the
       bottom of Cb, gated by the delayed clock, now holds it until the main
       gate is up, and the first delay NMOS is 0.96 um long instead of
       1.6 um, so the fall of the inverted clock takes the delay node less
       far below VSS (the first delay PMOS had 35.5 mV of margin on the
       schematic at ss 125 C, 1.32 V). ``make stress`` on commit cf3dd6f
       leaves every pair at least 71 mV inside its limit, over the nominal
       runs and ten mismatch seeds of the thinnest one.
     - ``make stress`` in ``make test``, with unit tests; ``make edges``
       outside it
   * - 3
     - A stress check at 1.65 V for drain-source would pass a device at
       1.55 V.
     - serious
     - Limits are 1.65 V for gate pairs (SG13G2 Process Specification,
       sections 2.1 and 2.2) and 1.5 V for drain-source (header of the kit's
       low-voltage MOS corner library). ``make stress`` holds every
       sg13_lv device of the schematic and of the extracted netlist to both,
       at every time step of the short sampler bench at 1.08 and 1.32 V at
       tt, ss 125 C, ss -40 C and ff -40 C.
     - ``tests/test_stress.py`` (1.49 and 1.51 V drain-source, 1.64 and
       1.66 V gate pairs, both orders, missing and garbled waveforms);
       ``make stress`` in ``make test``
   * - 4
     - clkp_no_early may not fail its row, because CLKP drives the bottom
       switch directly while the main gate waits on an inverter and the
       discharge path.
     - serious
     - The aligned fault is kept, and clkp_late is added. After extraction
       with wire resistance (the runs of each fault in ``signoff run --only
       faults`` on commit ea6702e, read from their post logs; the run was
       stopped during its clean baseline, after every fault had run), clkp_no_early gives a residual
       of 45.0, 58.2, 38.3, 45.7, 51.4 and 51.8 uV at tt, ss_hot, ff_cold,
       ff_hot, fs_hot and tt_hot, so the residual row does not catch it and
       it stands on the pending list as a miss. clkp_late, with CLKP falling
       6 ns after CLK starts to fall, after the slowest turn-off of the main
       switch (row 5), gives 4.7 to 13.2 mV and is caught.
       On the resized layout (sign-off run on commit 507d448) clkp_no_early
       gives 48.9, 61.5, 41.9, 45.1, 52.9 and 55.5 uV and clkp_late 4.8 to
       13.2 mV. ``make turnoff`` with ``--early 0`` shows why: the bottom
       switch opens 0.72 ns after CLK starts to fall and the main switch
       1.63 to 3.63 ns after it, first at every one of the 32 edges at every
       corner (table in the datasheet). With the second delay inverter
       changed (row 2, sign-off run on commit ed8bc95) the main switch opens
       0.49 to 1.28 ns after the bottom switch at t_early = 0, still last at
       every edge, and clkp_no_early gives 39.9 to 60.4 uV, a miss, while
       clkp_late gives 1.5 to 3.0 mV. The design is not weakened to catch
       the aligned fault.
     - faults check of the sign-off run (clkp_no_early, clkp_late); turn-off
       table of ``make turnoff`` in the datasheet
   * - 5
     - t_early of 20 ns at fin near fs/2 lets BOT follow VIN below VSS and
       leak through the off bottom switch.
     - serious
     - t_early is 1 ns in the sampler bench (2 ns in the first cut, see R1).
       After extraction with wire resistance the main gate falls below
       VIN + 0.3 V between 2.5 and 4.5 ns after CLK starts to fall, over the
       32 sampling edges at the six sign-off corners and the seven crossings
       (read at 0.5 ns steps). The slowest turn-off is at low VIN at ss 125 C,
       where the gate waits for the delayed clock. t_early plus the turn-off
       delay therefore reaches about 5.5 ns, over the plan's bound of about
       4 ns. ``make leakage`` measures the BOT excursion at ff 125 C: from
       -75.5 to +37.0 mV in the early window and down to -86.5 mV in the
       float before the transfer, so the 50 mV bound is not met. The
       residual row holds what that excursion costs, 80.2 uV at ff 125 C.
       The hand analysis gives t_early at least the 1 ns CLKP edge and at
       most -0.52 ns from the bound, so the bound can't be met at any
       t_early, and predicts 69.1 mV. On the resized layout ``make turnoff``
       measures BOT between the two turn-offs from -54.4 mV (ff_cold) to
       -69.9 mV (ss_hot), and the residual is 72.36 uV at ff_hot. Since the
       second delay inverter changed (row 2, commit ed8bc95) the main switch
       opens at most 2.01 ns after CLK over the six corners and seven
       crossings. The analysis then allows t_early up to 1.97 ns and
       predicts 37.8 mV at 1 ns, and ``make turnoff`` measures BOT down to
       -49.4 mV (ss_hot) and -49.5 mV (ss 125 C, cap_wcs), inside the
       bound. The residual at ff_hot fell to 35.62 uV.
     - sampler bench at t_early = 1 ns in the sign-off run; BOT excursion
       from ``make turnoff`` and ``make leakage``
   * - 6
     - CI and make mc budgets at 60 s per run do not fit.
     - moderate
     - Short form: five staircase levels and N = 32. One schematic run takes
       27 s on one thread. One run on the extracted netlists took 50.7 s with
       capacitance only and takes 60.2 s with wire resistance, over the 30 s
       budget. The spec check of the sign-off run, with six corners and 160
       mismatch samples, took 1415 s on 8 cores (180 CPU-minutes), which
       does not fit the budget of 60 minutes for CI on two cores. On the
       resized layout (commit 507d448) the whole sign-off run took 1394 s on
       8 cores, 1048 s of it in the spec check and 346 s in the faults
       check, and on commit ed8bc95 1685 s (spec 1271 s, faults 414 s).
       ``make mc`` at tt took about 72 minutes for 500 samples on 8 cores
       (68.4 s a sample with eight at once), against its budget of 20
       minutes. A largest time step of 200 ps gave 26.5 s a sample but moved
       12 of the 500 samples by 0.2 dB or 2 uV or more, so the runs kept
       50 ps. A study of the simulator's settings (trap, trtol 1.5, reltol
       5e-6, a largest step of 1 ns, only the written vectors kept) then
       held every figure of 86 runs of the sign-off run within 0.159 dB and
       1.77 uV and cut one extracted run from 73.2 s to 22.9 s side by side.
       ``.ci/run`` now takes 48 min 27 s on two cores (commit 8990a42) and
       ``make mc`` 26.7 minutes for 500 samples on eight, so the budget of
       ``make mc`` stays open (``mc500:time``). The short form's record
       then went from five staircase levels and 32 held samples at
       15/32 fs to three levels and 23 samples at 11/23 fs, with the
       residual rebuilt over the input phase: 14.0 s against 19.5 s a run,
       side by side (commit ae4201f, form study of the yield document).
     - timed ``.ci/run`` on two cores, recorded in the datasheet; timed
       ``make mc`` and the settings study, recorded in the yield document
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
     - The well holds only the precharge and pass PMOS and sits inside its
       own closed ntap ring tied to ``boot_top``, 5.04 x 4.05 um (20.4 um2,
       perimeter 18.2 um), each side at the kit's minimum. The hand
       analysis adds its capacitance, 9.5 fF from the kit's
       NWell-to-substrate diode at the boosted voltage, to the boosted node,
       and sizes Cb for 0.91 VDD (1023.9 fF, against 997.4 fF for the
       3.20 x 3.31 um well that a tap strip tied before). After extraction
       the smallest Vgs is 0.8899 VDD (ff_hot, sign-off run on commit
       12b7665), a margin of 0.0399 VDD to the row. At VIN = 1.0 V one
       femtofarad from the boosted node to ground costs about
       (VIN + Vgs) / (Cb + Cpar), 1.8 mV, so the margin covers about 24 fF
       that sign-off can't see.
     - hand analysis report; vgs row in the sign-off run
   * - 10
     - A transient that starts with CLK high, or an operating point in hold,
       hides the start-up of Cb.
     - moderate
     - The sampler bench starts in hold. The device voltage test adds one
       run at 1.32 V whose operating point holds both plates of Cb at 0 V.
     - sampler bench; start-up run of ``make stress``
   * - 11
     - Worst cases not covered: ss 125 C with cap_wcs, stress at ss -40 C and
       1.32 V, mismatch only at tt.
     - moderate
     - ``make crossings`` runs ss at -40 C, ss at 125 C with cap_bcs and
       cap_wcs, ff at -40 C with cap_wcs, ff at 125 C with cap_bcs and
       cap_wcs, and sf at 125 C after extraction. Every crossing meets the
       binding rows, the worst being a residual of 85.0 uV at ff 125 C with
       cap_wcs (77.3 uV on the resized layout of commit 507d448). Mismatch
       is held at tt and at the three hot corners. The device voltage test
       runs ss at -40 C and 1.32 V among its corners.
     - crossings document; mc_yield and mc_yield_hot rows in the sign-off
       run; ``make stress``
   * - 12
     - Faults that divide a width can fall off the grid or under a rule.
     - moderate
     - The main switch is ten equal fingers and Cb four units, so the
       planted faults cut counts, and the layout builds with the main switch
       cut to one finger and Cb cut to one unit. After extraction with wire
       resistance (same run as row 4), cb_quarter gives a smallest Vgs of
       0.646 to 0.670 VDD and an SFDR of 65.45 dB at ss_hot (66.2 to 70.3 dB
       at the other five corners), so both of its rows catch it, the SFDR
       row by 0.55 dB at one corner. switch_tenth gives Ron of 261 to
       356 ohm over the six corners, so the Ron row does not catch it: the
       main switch is sized for linearity at about fourteen times the width
       that the Ron row needs. It stands on the pending list as a miss. On
       the resized layout (commit 507d448), cb_quarter gives 0.655 to
       0.680 VDD and an SFDR of 65.78 dB at tt and 64.94 dB at ss_hot, and
       switch_tenth gives Ron of 296 to 403 ohm, still a miss, since the
       switch is twelve times the Ron row's width. On commit ed8bc95 the
       figures are 0.655 to 0.679 VDD, 65.72 dB at tt and 64.90 dB at
       ss_hot, and 296 to 403 ohm.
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
       switch is never narrowed for it. The hand analysis counts 160.5 fC
       per cycle at tt (1.60 uA), 80.6 fC of it for the boosted node, which
       matches the 81.4 fC that the precharge device draws in the bench. On
       commit 507d448 the bench measured 3.71 uA on the schematic and
       5.39 uA after extraction at tt, most of the rest being crossing
       current through the pull-up of the pass device gate, and three
       changes tried on the schematic reached 2.87 uA at best. The change of
       the second delay inverter (row 2) shortened that current: 3.05 to
       3.91 uA after extraction on commit ed8bc95. The row stays on the open
       items.
     - sampler figure ``clock_current_ua``; charge split of the hand
       analysis against the precharge current in
       ``tests/test_analysis_bench.py``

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
       segprim.sampler.netlist FOLDER --size ch.units=0`` and run by ``python3 -m
       segprim.sampler.bench RUN --standalone --cells FOLDER --gap GAP``. Without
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
       feedthrough is not adopted as a row. ``make leakage`` now measures the
       excursion (row 5 and R1), and the residual row at the 20 ns gap is
       what holds the leakage.
     - sampler bench at the 20 ns gap in the sign-off run (residual and
       SFDR rows); fault ``hold_cap_removed`` in ``signoff/segprim.toml``, which
       must fail the residual row; the BOT excursion figure of the datasheet
       is not covered yet

Repairs after review
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - Hot with a typical or fast NMOS, the first cut misses SFDR and
       residual after extraction: 62.2 dB and 441.8 uV at ff 125 C, 65.3 dB
       and 348.1 uV at fs 125 C, 71.2 dB and 198.1 uV at tt 125 C (the
       review's figures, capacitance-only extraction). None of the three
       sign-off corners was both hot and fast.
     - serious
     - The cause is the off bottom-plate switch. BOT floats from the fall of
       CLKP to the transfer and goes down to -89.5 mV on a falling input,
       and below VSS the switch conducts with a forward gate-source voltage.
       ``make leakage`` at ff 125 C on the first cut gives a float charge of
       up to 3.585 fC through it, whose signal-dependent part is 642 uV on
       Cs, while the main switch leaks under 0.15 fC into TOP. The mend
       narrows the bottom switch from 2 x 5 um to 2 x 1 um and moves CLKP to
       fall 1 ns before CLK instead of 2 ns: the float charge falls to
       0.464 fC (82.8 uV on Cs). Narrower than 2 um was worse, because more
       of the tracking drop stays on BOT when CLKP falls. The sign-off run
       now extracts every cell with wire resistance and holds every binding
       row at ff, fs and tt at 125 C, with 40 mismatch samples at each, and
       all pass: the worst residual is 80.2 uV at ff 125 C (95.6 uV over its
       mismatch samples). The cost is 2.5 to 2.9 dB of SFDR at tt and
       ff -40 C. For the hand analysis, the bottom switch now has an upper
       bound on its width from leakage at ff 125 C as well as a lower bound
       from its on-resistance, and t_early is 1 ns.
     - corners ff_hot, fs_hot and tt_hot and the row mc_yield_hot, now in
       the locked ``signoff/segprim.limits.toml``; ``make leakage``; ``make
       crossings``; figures in the datasheet
   * - R2
     - The short form may understate the residual at ff 125 C. A bench of
       the review's own (64 held samples at 29/64 fs, its own integrator,
       netlists of a2c7097) gave 78.56 dB and 51.4 uV there, where the
       sign-off run gave 83.93 dB and 35.62 uV; at the other five corners
       the two agreed within 0.4 dB and 4 uV.
     - moderate
     - ``make characterise`` runs the long form (128 held samples at
       61/128 fs) beside the short form at the six corners. On commit
       12b7665 the short form reads a residual 0.9 to 4.2 uV below the long
       form at every corner, within 7%, and 31.27 against 33.37 uV at ff
       125 C. The error against the fit is a second harmonic whose extremes
       the 32 phases of the short record reach within 2%, so the short
       record is kept. The review's 51.4 uV is not reproduced by the long
       form, and its cause is not known, because that bench is not the
       project's. The record of 23 samples at 11/23 fs with the residual
       rebuilt over the input phase (commit ae4201f) reads within -0.50%
       and +1.67% of the long form at the six corners, 33.34 against
       33.44 uV at ff 125 C.
     - ``make characterise``, outside CI; long form section of the
       datasheet

Review of the modulator plan
----------------------------

The plan for the modulator was reviewed once, before any of its design
work. Its findings are kept here with the work that answers them; the
system design is in the modulator document.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 15
     - At OSR 64 a single-bit second-order loop reaches 67 to 72 dB of SQNR at
       0.5 to 0.8 of full scale, below the 74 dB row, and the linear textbook
       formula overstates it by about 14 dB.
     - serious
     - OSR 128. The behavioural model gives 84.96 dB mean SQNR at the input
       level (0.653 of full scale) and is held to a second loop written in
       its test, not to the formula.
     - ``tests/test_modulator.py`` (plainer loop within 0.5 dB, the review's
       figures within 1 dB); sndr row once the loop bench exists
   * - 16
     - With TOP switched to the DAC reference, full scale is half the
       reference span, at most 0.54 V at 1.08 V, against the 0.57 V that the
       input needs at -3 dBFS.
     - serious
     - A separate Cdac1 of 1.75 Cs on the summing node sets full scale to
       0.6125 V from references at 0.9 V and 0.2 V; TOP joins
       VCM = 0.6 V + Vx (1 + Cp / Cs) = 0.922 V, which also cancels the
       constant charges of BOT and of the Metal5 plate.
     - unit test of the charge equation at two input levels; modulator
       document
   * - 17
     - CI on two cores: about 190 runs of the extracted sampler at 60 s or
       more cannot end within 60 minutes, before DRC, LVS, extraction or the
       modulator's own runs. The review's clean clone of a2c7097 took
       74 min 2 s on eight cores.
     - serious
     - The settings study (yield document) adopted trap integration,
       trtol 1.5, reltol 5e-6 and a 1 ns largest step for the sampler
       bench, held on the 40 tt and 40 ff_hot seeds and the six corners of
       the sign-off run (largest moves 0.159 dB, 1.77 uV, 0.0003 VDD and
       0.024 ohm). One run takes 22.9 s against 73.2 s side by side. The
       edge bench left ``make test`` and the fault builds skip the hand
       analysis. ``.ci/run`` used 95.0 CPU-minutes against 266 before, and
       took 48 min 27 s on two cores. The settings fell short of the
       review's 15 s a run. The short form's record of 23 samples after
       three staircase levels (commit ae4201f, finding 22) then took a run
       to 14.0 s against 19.5 s side by side, and ``.ci/run`` on two cores
       to 44 min 49 s beside a run of 102e247 (56 min 15 s) and 42 min 23 s
       alone (commit b9843a6).
     - two-core ``.ci/run`` and the CPU table in the datasheet; ``make
       mc-study``
   * - 18
     - A transient holds no device noise, so an OTA with 60 uV rms of in-band
       noise would pass a 74 dB row whose allowance is 56 uV rms.
     - serious
     - The noise budget is 37.97 uV rms in all: kT/C of Cs and Cdac1 at
       125 C, 14.73 uV, and 35 uV for the OTA. The loop bench of the next
       steps adds the computed noise of the extracted netlist.
     - ``make system``; the loop bench's noise term when it is built
   * - 19
     - A bias current drawn from a source that the current row does not count
       hides part of the supply current.
     - moderate
     - The plan draws IBIAS from VDD in the bench; nothing is built yet, and
       the supply_current row stays open until the loop bench exists.
     - supply_current row of the loop bench


Review of the changed modulator plan
------------------------------------

The plan changed after the amplifier and the integrators were built, and a
third review read it with the figures measured then. Its findings are kept
here as the work that answers each one lands; findings 21 and 23 come with
the loop bench and the comparator. Finding 25 came later, from runs outside
the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 20
     - tt: the ota bench's 22.2 uV of in-band noise, taken at the
       amplifier's own input, was added to the loop's noise as if it were
       at VIN. BOT resets to VSS and Cdac1's near plate to VX, so each
       transfer leaves (Cs + Cdac1 + Cp) vn on Cf1 and the noise reaches VIN
       multiplied by about 2.82; with the held white noise folded into the
       band, the amplifier alone gives about 72 uV at tt and 89 uV at
       ss_hot, and the SNDR about 71.5 and 69.8 dB against 74 dB.
     - serious
     - The system design refers the amplifier's in-band noise and its held
       broadband noise, added in power at its input, to VIN through the
       noise gain (Cs + Cdac1 + Cp) / Cs. The noise1 bench measures both
       parts on the extracted ota and the gain from the extracted cs_array
       and integrator1. Measured so, the first design was worse than the
       review's hand figure: its held broadband noise was 40.7 uV at tt
       against 13.5 uV by hand, because the NMOS cascodes' bias node BN2
       carried noise to SUM and the noise on SUM stays near the thermal
       floor up to about 70 MHz, and its noise at VIN was 134.4 uV at tt and
       156.9 uV at ss_hot. The repair widened the reference span to 0.96 V
       (Cdac1 from 14 to 10 half units, noise gain 2.82 to 2.32 by design,
       2.39 extracted), put MOS capacitors on the bias nodes, and enlarged
       the input pair, the load mirror and the PMOS cascodes with Cc at
       1.0 pF; the noise at VIN is 55.70 to 76.06 uV over the six corners
       and the prediction with the measured blocks 71.33 dB. The noise rows
       are missed and stand on signoff/pending with three recorded attempts;
       the way left is more first-stage and cascode current with a larger
       Cc, and chopping (modulator document, section Noise).
     - ``tests/test_noise.py`` (a planted 10 uV at the amplifier reads
       28.2 uV at VIN with the review's capacitors, and a swapped gain
       fails); rows ``ota_noise``, ``ota_sampled_noise``, ``noise_at_vin``
       and ``noise_opinion`` at six corners after extraction, the last
       holding the extracted gain to the gain that three copies of the
       switched integrator1 give a step on the amplifier's input against
       one on VIN; sign-off run on the tree of the commit that adds this
       row
   * - 22
     - CI on two cores: the sampler's spec check is 166 runs of about 26 s
       and its faults about 30 runs more, and the modulator still has to
       add the loop (25 CPU-minutes), its DAC polarity fault, the longer
       integrator benches and the comparator, about 160 CPU-minutes or
       80 minutes on two cores before the build, DRC, LVS and extraction.
     - serious
     - The sampler's short form holds 23 samples at 11/23 fs after a
       staircase of three levels, and its residual is the peak of the held
       error rebuilt over the input phase. The form study held it on the
       166 runs of the sign-off run against the record before (32 samples
       at 15/32 fs) and against the long form: it reads within -0.50% and
       +1.67% of the long form at the six corners, and is outside the
       study's 2% bound on 3 of its 166 runs, which the yield document
       gives with the long form on them. One BLAS thread in each post
       script, the studies of ``make test`` on the sign-off run's
       netlists, and sampler faults that rebuild only the sampler. Side by
       side on one machine, the sampler's sign-off run took 3713 against
       5146 CPU-seconds (72%, against an aim of 60%), and ``.ci/run`` on
       two cores 44 min 49 s and 86.4 CPU-minutes on commit ae4201f against
       56 min 15 s and 110.1 CPU-minutes on commit 102e247. On commit
       b9843a6, alone on two cores, ``.ci/run`` took 42 min 23 s and
       81.4 CPU-minutes. Each later item of the modulator states what it
       adds to the two-core time.
     - two-core ``.ci/run`` and the CPU table in the datasheet; the form
       study of the yield document (``make form-study``);
       ``tests/test_forms.py`` and the rebuilt residual's cases in
       ``tests/test_measure.py``
   * - 24
     - The integrator benches' second opinions (the input held through the
       transfer, an ideal far-plate reset) read a coefficient near zero
       whatever the fitter does, so a doubled or sign-swapped coefficient
       passes.
     - moderate
     - The benches fit 64 pseudo-random transfers with named terms, and each
       new term has a second opinion that the fit does not give. The
       feedthrough is held, sign included, within 30% of the extracted
       coupling from the input's nets to SUM over Cf, or within three
       standard errors where the coupling is too small to judge:
       integrator2 reads -0.316% against -0.319% from 3.48 fF between Cs2's
       bottom plate and SUM. The memory is held in the same way to what the
       far plate leaves at its reset level in the bench's prologue, at most
       7 uV at any corner. The held input reads -0.333% at tt, since the
       coupling acts in track wherever the input moves, and stands as a
       listed miss; the ideal far-plate reset reads a memory within three
       standard errors of zero at tt and ss 125 C. The state is read across
       the feedback capacitor, because OUT also carries the amplifier's input
       transient after the far plate returns, which read as the memory that
       the review's refit found (modulator document, section Integrators).
     - rows ``integrator1_feedthrough_opinion``,
       ``integrator2_feedthrough_opinion``, ``integrator1_memory_opinion``
       and ``integrator2_memory_opinion`` at six corners after extraction;
       ``tests/test_integrator.py`` (each coefficient planted and read back,
       doubled, sign-swapped, 0.65 and 1.35 times); ``make
       integrator-extra`` with ``tests/test_intextra.py``
   * - 25
     - No document named VIN's 10 ohm source, the bench's transfer levels or
       a power-down order, and the in-band claim was false at 125 C.
     - moderate
     - Stated in the bootswitch and modulator documents.
     - none; no bench drives those cases
