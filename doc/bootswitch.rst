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

The sizes come from ``segprim.sizing`` and are written into
``views/bootswitch.spice`` and ``views/cs_array.spice`` by
``segprim.netlist``. They are a first cut from schematic runs, with the
bottom-plate switch narrowed after extraction (see `Leakage of the floating
plates`_). The hand analysis will replace them.

===============================  ========================================
part                             size
===============================  ========================================
main switch                      10 fingers of 4 um, L 0.13 um
bottom-plate switch              2 fingers of 1 um, L 0.13 um
Cb                               4 units of 13 x 13 um, about 1.02 pF
Cs                               4 units of 13.425 x 13.425 um, 1.09 pF
Ch                               2 units of 13.425 x 13.425 um, 0.545 pF
``boot_top`` n-well              3.20 x 3.31 um (10.6 um2)
``bootswitch`` cell              30.14 x 31.27 um (942.5 um2)
===============================  ========================================

Results after extraction
------------------------

The figures below come from ``signoff run signoff/segprim.toml --only spec``
on commit ea6702e, on 8 cores, which took 1415 s (180 CPU-minutes). Every
cell is extracted with wire resistance (``parasitics = "rc"``). The bench is
the short form (five staircase levels, 32 held samples, fin = 15/32 fs) at
1.08 V, with t_early = 1 ns and the 20 ns transfer gap.

==================  =============  ======  ======  =======  ======  ======  ======
figure              limit          tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot
==================  =============  ======  ======  =======  ======  ======  ======
SFDR (dB)           at least 66    78.96   76.81   80.33    76.70   77.25   77.79
residual (uV)       at most 150    45.66   59.15   38.99    80.18   67.11   58.33
smallest Vgs (VDD)  at least 0.85  0.8915  0.8943  0.8877   0.8846  0.8884  0.8901
largest Ron (ohm)   at most 500    37.65   44.86   33.82    37.64   38.97   40.74
clock current (uA)  stretch, 1.0   5.49    5.73    5.38     6.76    6.05    6.15
==================  =============  ======  ======  =======  ======  ======  ======

ff_hot, fs_hot and tt_hot are at 125 C. The smallest margin is on the
residual at ff_hot, 80.2 uV against 150 uV. The SFDR stretch row (74 dB) is
met at every corner, and the clock-current stretch row is missed by a factor
of five to seven.

The mismatch rows run 40 fixed-seed samples at tt and at each hot corner, in
the same run. Every sample meets the four binding rows together, so both
mc_yield at tt and mc_yield_hot at ff_hot, fs_hot and tt_hot are 1. The
spread over the samples, read from each sample's post log, is:

=========  ==============  ==============  ================  ==============
corner     SFDR (dB)       residual (uV)   Vgs (VDD)         Ron (ohm)
=========  ==============  ==============  ================  ==============
tt         78.65 to 79.17  44.80 to 46.96  0.8892 to 0.8936  37.24 to 38.02
ff_hot     75.59 to 78.06  62.44 to 95.58  0.8821 to 0.8869  37.15 to 38.07
fs_hot     76.58 to 77.92  58.26 to 78.22  0.8862 to 0.8906  38.46 to 39.43
tt_hot     77.48 to 78.12  55.29 to 61.76  0.8880 to 0.8922  40.18 to 41.22
=========  ==============  ==============  ================  ==============

The area of ``bootswitch`` is 942.5 um2 against 1500 um2. The crossings
outside CI are in the crossings document.

One sampler run on the extracted netlists at tt takes 60.2 s on one thread
of an idle machine (``python3 -m segprim.bench RUN --standalone --cells
build/extracted``, then ngspice timed alone). Wire resistance made the run
slower: the first cut took 50.7 s with capacitance-only extraction. Both are
over the 30 s that the budget allows.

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
--rerun`` on the layout of commit ea6702e. Both runs used the study as it
stands after the benches moved to raw files, which integrates each window
between its exact end points.

=================================================  ===========  ===========
quantity at ff, 125 C, 1.08 V                      first cut    repaired
=================================================  ===========  ===========
bottom-plate switch                                2 x 5 um     2 x 1 um
t_early                                            2 ns         1 ns
main switch off after CLK starts to fall           3.0-3.5 ns   3.0-3.5 ns
BOT in the early window, rising input, highest     +38.9 mV     +37.0 mV
BOT in the early window, falling input, lowest     -79.3 mV     -75.5 mV
BOT in the float, rising input, highest            +26.7 mV     +21.6 mV
BOT in the float, falling input, lowest            -89.5 mV     -86.5 mV
bottom switch charge, early window, signal part    44.9 uV      5.2 uV
bottom switch charge, float, largest               3.585 fC     0.464 fC
bottom switch charge, float, signal part           642.4 uV     82.8 uV
DC bound of the float charge at the lowest BOT     3.762 fC     0.486 fC
main switch charge into TOP over the float, most   0.148 fC     0.172 fC
residual of the sampler bench                      456.0 uV     80.2 uV
SFDR of the sampler bench                          61.61 dB     76.70 dB
=================================================  ===========  ===========

The bottom-plate switch is the cause. The float carries almost all of the
signal-dependent charge, and the DC bound agrees with the integrated charge
within 5% in both designs. The main switch leaks well under 1 fC into TOP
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

========================  ===========  ========
item                      first cut    now
========================  ===========  ========
bottom-plate switch       2 x 5 um     2 x 1 um
t_early                   2 ns         1 ns
extraction                C only       R and C
sign-off corners          3            6
mismatch rows             tt           tt and the three hot corners
========================  ===========  ========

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
