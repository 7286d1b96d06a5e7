Bootstrapped sampler
====================

The sampler of the modulator input is two cells. ``bootswitch`` holds the
bootstrapped NMOS main switch, the bottom-plate switch, the bootstrap
capacitor Cb with its charge pump, and the clock inverters. ``cs_array``
holds the sampling capacitor Cs and a hold capacitor Ch from the top plate to
VSS. Every device is ``sg13_lv_nmos``, ``sg13_lv_pmos`` or ``cap_cmim``.

Operation
---------

While CLK is low, Cb is precharged to VDD by a PMOS whose gate is the main
gate and whose n-well is the top plate of Cb (``boot_top``). The bottom plate
(``boot_bot``) is grounded, and the main gate (``gate``) is held at VSS
through a cascode with its gate at VDD.

When CLK rises, the gate of the pass PMOS (``pgate``) is pulled to the bottom
plate of Cb, which connects the top plate to the main gate. The gate rises,
turns on the device that connects the bottom plate of Cb to VIN, and settles
near VIN + VDD. ``pgate`` follows the bottom plate, so that the pass PMOS
keeps a gate-source voltage near VDD while its source rises above VDD.

CLKP opens the bottom-plate switch before CLK falls, and this instant is the
sampling instant. When CLK falls, the inverted clock grounds the bottom plate
of Cb first, which brings the main gate down to about VDD through the pass
PMOS. Then the source of the cascode is pulled to VSS and the gate is
discharged. The cascode source is the output of a NAND of the inverted clock
and a delayed copy of it, so the cascode never sees more than about VDD
across it. The top-plate hold capacitor keeps the floating plates near VSS
while the main gate falls, so the off bottom switch does not conduct before
the charge transfer.

Ports
-----

======  =========  ==================================================
port    direction  function
======  =========  ==================================================
VDD     supply     1.08 V to 1.32 V
VSS     ground     substrate, NMOS bulks, bottom-plate reference
VIN     input      signal, 0.2 V to 1.0 V
TOP     inout      top plate of Cs and Ch
BOT     inout      bottom plate of Cs
CLK     input      track while high
CLKP    input      bottom-plate switch, rises with CLK, falls before it
======  =========  ==================================================

``gate`` and ``boot_top`` are labelled on metal in the top cell of
``bootswitch``.

Timing
------

============================================  ===========================
quantity                                      value
============================================  ===========================
sampling rate                                 10 MS/s (period 100 ns)
CLK                                           high for 50 ns, 1 ns edges
early fall of CLKP before CLK (t_early)       1 ns
longest gap from the fall of CLK to transfer  20 ns
input                                         0.8 Vpp at 0.6 V
============================================  ===========================

The transfer of the held charge may start at any time up to 20 ns after CLK
starts to fall, which leaves 26 ns of the hold phase for the transfer.

Sizes
-----

The sizes come from the hand analysis (see the hand analysis document),
which writes ``segprim/sizing.py``. ``segprim.netlist`` renders
``views/bootswitch.spice`` and ``views/cs_array.spice`` from them, and the
layout and the benches read the same file.

===============================  ========================================
part                             size
===============================  ========================================
main switch                      10 fingers of 3.57 um, L 0.13 um
bottom-plate switch              2 fingers of 1 um, L 0.13 um
Cb                               4 units of 12.84 x 12.84 um, 997.4 fF
Cs                               4 units of 13.42 x 13.42 um, 1089.2 fF
Ch                               2 units of 13.42 x 13.42 um, 544.6 fF
``boot_top`` n-well              3.20 x 3.31 um (10.6 um2), 7.6 fF
``bootswitch`` cell              932.8 um2
``cs_array`` cell                6746.6 um2
===============================  ========================================

The other devices keep the sizes of the first cut (see
``segprim.analysis.GIVEN``).

Results after extraction
------------------------

The figures below come from ``signoff run signoff/segprim.toml`` on commit
507d448, on 8 cores, which took 1394 s in all and 1048 s for the spec check.
Every cell is extracted with wire resistance (``parasitics = "rc"``). The
bench is the short form (five staircase levels, 32 held samples,
fin = 15/32 fs) at 1.08 V, with t_early = 1 ns and the 20 ns transfer gap.
The margin is the distance to the limit at the worst corner.

==================  =============  ======  ======  =======  ======  ======  ======  ========
figure              limit          tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot  margin
==================  =============  ======  ======  =======  ======  ======  ======  ========
SFDR (dB)           at least 66    78.31   76.30   79.65    77.54   77.44   77.52   10.30 dB
residual (uV)       at most 150    49.63   62.79   42.45    72.36   65.42   60.16   77.6 uV
smallest Vgs (VDD)  at least 0.85  0.8956  0.8983  0.8920   0.8886  0.8925  0.8941  0.0386
largest Ron (ohm)   at most 500    41.81   49.92   37.50    41.80   43.30   45.29   450 ohm
clock current (uA)  stretch, 1.0   5.39    5.63    5.28     6.65    5.94    6.05    missed
==================  =============  ======  ======  =======  ======  ======  ======  ========

ff_hot, fs_hot and tt_hot are at 125 C. The SFDR stretch row (74 dB) is met
at every corner, and the clock-current stretch row is missed by a factor of
five to seven (see the hand analysis document for the charge per cycle).

The mismatch rows run 40 fixed-seed samples at tt and at each hot corner, in
the same run. Every sample meets the four binding rows together, so both
mc_yield at tt and mc_yield_hot at ff_hot, fs_hot and tt_hot are 1. The
spread over the samples, read from each sample's post log, is:

=========  ==============  ==============  ================  ==============
corner     SFDR (dB)       residual (uV)   Vgs (VDD)         Ron (ohm)
=========  ==============  ==============  ================  ==============
tt         77.95 to 78.53  48.44 to 51.10  0.8924 to 0.8982  41.32 to 42.21
ff_hot     76.38 to 78.31  58.42 to 89.01  0.8849 to 0.8917  41.32 to 42.06
fs_hot     76.81 to 77.77  57.92 to 74.88  0.8893 to 0.8952  42.78 to 43.58
tt_hot     77.30 to 77.72  58.11 to 65.29  0.8911 to 0.8968  44.73 to 45.59
=========  ==============  ==============  ================  ==============

The area of ``bootswitch`` is 932.8 um2 against 1500 um2.

Against the hand analysis, the extracted layout loses 0.025 to 0.03 VDD
more gate drive (0.8956 against 0.9214 at tt) and adds about 9 ohm of wiring
to Ron (41.81 against 32.99 ohm at tt), which is signal independent. The
crossings outside CI, run on the same layout, are in the crossings document.

One sampler run on the extracted netlists at tt takes 44.6 s on one thread
on the layout of 507d448 (``python3 -m segprim.bench RUN --standalone
--cells build/extracted``, then ngspice timed alone, with the unit tests
running on other cores), and took 60.2 s on an idle machine on the layout of
ea6702e. Both are over the 30 s that the budget allows.

Turn-off instants
-----------------

``make turnoff`` runs the sampler bench on the extracted netlists at the six
sign-off corners with a 0.05 ns output grid and reads, at each of the 32
sampling edges, when each switch opens. A switch counts as open once its
gate drive is below 0.3 V: CLKP over the lower of BOT and VSS for the
bottom switch, the main gate over the higher of VIN and TOP for the main
switch. Times are from the start of the CLK fall. The figures below are
from the run on commit 507d448.

=======  ==============  ============  ============  ============  =================
corner   t_early (ns)    bottom (ns)   main (ns)     skew (ns)     BOT (mV)
=======  ==============  ============  ============  ============  =================
tt       1               -0.28         2.93 to 3.40  3.20 to 3.68  -61.4 to +36.8
ss_hot   1               -0.28         3.74 to 4.35  4.02 to 4.63  -69.9 to +48.8
ff_cold  1               -0.28         2.36 to 2.71  2.63 to 2.98  -54.4 to +28.4
ff_hot   1               -0.28         2.92 to 3.32  3.20 to 3.60  -60.3 to +37.0
fs_hot   1               -0.28         3.30 to 3.85  3.58 to 4.13  -64.9 to +42.6
tt_hot   1               -0.28         3.28 to 3.78  3.55 to 4.06  -63.7 to +42.4
=======  ==============  ============  ============  ============  =================

The bottom switch opens first at every edge. Its instant is fixed by the
CLKP ramp: 1.08 V falling over 1 ns crosses 0.3 V after 0.722 ns, which is
-0.278 ns with t_early = 1 ns, as measured. The main switch opens 2.4 to
4.4 ns after CLK starts to fall, latest at low VIN at ss 125 C, where the
gate waits for the delayed clock. BOT is the lowest and highest bottom-plate
voltage between the two instants, which is the excursion that the plan
bounds at 50 mV (design review, finding 5). It is not met: BOT reaches
-69.9 mV at ss_hot, against 69.1 mV by hand for the latest turn-off.

With CLKP falling with CLK (``--early 0``, the clkp_no_early fault), the
bottom switch opens at 0.72 to 0.73 ns and still first at every edge, 1.63
to 3.63 ns before the main switch:

=======  ============  ============  ============  =================
corner   bottom (ns)   main (ns)     skew (ns)     BOT (mV)
=======  ============  ============  ============  =================
tt       0.72          2.93 to 3.40  2.20 to 2.68  -50.4 to +26.1
ss_hot   0.72          3.74 to 4.35  3.02 to 3.63  -59.0 to +38.1
ff_cold  0.72          2.36 to 2.71  1.63 to 1.98  -43.6 to +17.7
ff_hot   0.72          2.92 to 3.32  2.20 to 2.60  -49.3 to +26.4
fs_hot   0.72          3.30 to 3.85  2.58 to 3.13  -53.9 to +31.9
tt_hot   0.72          3.28 to 3.78  2.55 to 3.06  -52.8 to +31.7
=======  ============  ============  ============  =================

Leakage of the floating plates
------------------------------

Once CLKP has fallen, BOT floats, and it keeps floating until the transfer.
Over that time the off bottom-plate switch (gate at VSS, source at VSS) is
the only device on BOT. When BOT rises above VSS, its channel carries a
small current out of BOT that is limited by the off current. When BOT falls
below VSS, BOT becomes its source, the gate sees a forward gate-source
voltage equal to the depth of BOT, and the current grows by about e for
every 45 mV at 125 C. BOT moves for two reasons. Between the fall of CLKP
and the turn-off of the main switch it follows the input slope through Cs,
and after the turn-off the gate feedthrough and channel charge of the main
switch push both plates down. On a falling input the two add, so BOT goes
furthest below VSS, and the charge lost depends on the slope. The error is
therefore even in the input and appears as a second harmonic.

``make leakage`` measures this at ff and 125 C on the extracted netlists. It
saves the channel current (``ids`` of the PSP model) of every finger of the
bottom-plate switch and of the main switch, integrates it over the early
window (from the end of the CLKP fall to the turn-off of the main switch) and
over the float (from the turn-off to the start of the transfer) for each of
the 32 held samples, and reads the signal-dependent part of the bottom-plate
charge onto Cs as the residual does. It also checks the largest float charge
against a DC operating point of the drawn bottom switch at the lowest BOT.

The first cut was measured with ``python3 -m segprim.leakage RUN --cells
FOLDER --early 2e-9 --rerun`` on the first cut's layout, extracted with wire
resistance, and the repaired design with ``python3 -m segprim.leakage RUN
--rerun`` on the layout of commit ea6702e and on the layout that the hand
analysis resized (commit 507d448). Every run used the study as it stands
after the benches moved to raw files, which integrates each window between
its exact end points.

=================================================  ===========  ===========  ===========
quantity at ff, 125 C, 1.08 V                      first cut    repaired     resized
=================================================  ===========  ===========  ===========
bottom-plate switch                                2 x 5 um     2 x 1 um     2 x 1 um
t_early                                            2 ns         1 ns         1 ns
main switch off after CLK starts to fall           3.0-3.5 ns   3.0-3.5 ns   3.0-3.5 ns
BOT in the early window, rising input, highest     +38.9 mV     +37.0 mV     +36.8 mV
BOT in the early window, falling input, lowest     -79.3 mV     -75.5 mV     -75.4 mV
BOT in the float, rising input, highest            +26.7 mV     +21.6 mV     +20.4 mV
BOT in the float, falling input, lowest            -89.5 mV     -86.5 mV     -82.2 mV
bottom switch charge, early window, signal part    44.9 uV      5.2 uV       5.2 uV
bottom switch charge, float, largest               3.585 fC     0.464 fC     0.419 fC
bottom switch charge, float, signal part           642.4 uV     82.8 uV      73.4 uV
DC bound of the float charge at the lowest BOT     3.762 fC     0.486 fC     0.430 fC
main switch charge into TOP over the float, most   0.148 fC     0.172 fC     0.221 fC
residual of the sampler bench                      456.0 uV     80.2 uV      72.4 uV
SFDR of the sampler bench                          61.61 dB     76.70 dB     77.54 dB
=================================================  ===========  ===========  ===========

The bottom-plate switch is the cause. The float carries almost all of the
signal-dependent charge, and the DC bound agrees with the integrated charge
within 5% in every design. The main switch leaks well under 1 fC into TOP
over the float, and that charge stays on the top plate, which the reference
drives at the transfer. In an exploratory run that is not committed, with the
bottom switch of the extracted first cut (capacitance only, ff at 125 C,
t_early 2 ns) replaced by an ideal switch, the bench gave 82.2 dB and
72.6 uV, which is the floor that the main switch alone sets at that corner.

The mend narrows the bottom-plate switch from 10 um to 2 um, so that its
leakage drops fivefold, and moves CLKP to fall 1 ns before CLK. Its
on-resistance in series with the main switch does not enter the Ron row and
has no signal-dependent part, because BOT stays near VSS while it tracks.
Narrower is not better. In exploratory runs that are not committed, with the
width edited into the extracted netlists at t_early = 1 ns, a total width of
1.5, 2, 3 and 4 um gave 87.7, 78.6, 82.8 and 95.6 uV at ff and 125 C
(first cut, capacitance only), and 2, 3 and 4 um gave 45.7, 39.3 and
37.1 uV at tt (repaired layout, wire resistance), because a smaller switch
leaves more of the tracking current's drop on BOT when CLKP falls. 2 um keeps the worst corner lowest. t_early = 1 ns still
opens the bottom switch well before the main switch at every corner, since
the main gate falls below VIN + 0.3 V only 2.5 to 4.5 ns after CLK starts to
fall. That span was read from the waveforms of ``python3 -m segprim.crossings``
at the six corners (``--corners``) and the seven crossings on this design,
over 32 edges each at 0.5 ns steps.

Changes from the first cut
--------------------------

========================  ===========  ============================
item                      first cut    now
========================  ===========  ============================
sizes                     by hand      from the hand analysis
main switch               10 x 4 um    10 x 3.57 um
Cb                        1022.3 fF    997.4 fF
Cs                        1090.0 fF    1089.2 fF
bottom-plate switch       2 x 5 um     2 x 1 um
t_early                   2 ns         1 ns
extraction                C only       R and C
sign-off corners          3            6
mismatch rows             tt           tt and the three hot corners
========================  ===========  ============================

The first cut's figures at the six corners, extracted with wire resistance
and run standalone with ``--early 2e-9`` on its own layout, were:

==================  ======  ======  =======  ======  ======  ======
figure              tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot
==================  ======  ======  =======  ======  ======  ======
SFDR (dB)           81.83   79.44   82.88    61.61   64.66   70.44
residual (uV)       38.79   68.19   31.13    456.00  355.76  202.17
pass                1       1       1        0       0       0
==================  ======  ======  =======  ======  ======  ======

The repair costs 2.5 to 2.9 dB of SFDR and 7 to 8 uV of residual at tt and
ff_cold, and gains 15 dB and 376 uV at ff_hot. The worst SFDR over the six
corners rises from 61.6 dB to 76.7 dB.

The hand analysis then narrowed the main switch by 11% and Cb by 2.4%.
Against the repaired layout before it (the spec check of ``.ci/run`` on
commit 59b0860), the worst residual fell from 77.80 to 72.36 uV (ff_hot),
the worst Vgs rose from 0.8843 to 0.8886 VDD (ff_hot), the worst SFDR fell
from 76.82 to 76.30 dB (ss_hot) and the largest Ron rose from 45.11 to
49.92 ohm (ss_hot).
