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
across it. The delayed copy comes from two inverters. The first has a long
NMOS, so its output falls slowly, and the second is a normal inverter that
holds the delayed clock firmly in both states. The top-plate hold capacitor keeps the floating plates near VSS
while the main gate falls, so the off bottom switch does not conduct before
the charge transfer.

VDD is removed only while CLK is low, or with VIN brought down with it.
Removed in a track phase with VIN still driven, it leaves the main gate and
``boot_top`` boosted with VDD at 0, and the precharge PMOS (gate-source) and
the cascode (drain-source) stay above the limits of `Device voltages`_
until the boosted node leaks away.

Ports
-----

======  =========  ==================================================
port    direction  function
======  =========  ==================================================
VDD     supply     1.08 V to 1.32 V
VSS     ground     substrate, NMOS bulks, bottom-plate reference
VIN     input      signal, 0.2 V to 1.0 V, driven from 10 ohm as in
                   the sampler bench. A larger source resistance
                   raises the residual at 125 C, and a much larger
                   one fails the residual and SFDR rows there.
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
which writes ``segprim/sampler/sizing.py``. ``segprim.sampler.netlist`` renders
``views/bootswitch.spice`` and ``views/cs_array.spice`` from them, and the
layout and the benches read the same file.

===============================  ========================================
part                             size
===============================  ========================================
main switch                      10 fingers of 3.61 um, L 0.13 um
bottom-plate switch              2 fingers of 1 um, L 0.13 um
ground devices of Cb's bottom    2 fingers of 2 um on the inverted clock,
                                 2 fingers of 2 um on the delayed clock
Cb                               4 units of 13.01 x 13.01 um, 1023.9 fF
Cs                               4 units of 13.42 x 13.42 um, 1089.2 fF
Ch                               2 units of 13.42 x 13.42 um, 544.6 fF
delay inverters                  NMOS 0.5 x 0.96 um and PMOS 1 um, then
                                 NMOS and PMOS of 3 um, L 0.13 um
``boot_top`` n-well              5.04 x 4.05 um (20.4 um2), 9.5 fF
``bootswitch`` cell              1026.5 um2
``cs_array`` cell                6746.6 um2
===============================  ========================================

The boosted n-well sits inside its own closed ntap ring tied to
``boot_top``, drawn by the ring primitive. Each side of the ring is as
close to the devices as the kit's rules allow (M1.b from the gate landings
at the sides, M1.e below the gate wires, pSD.i and pSD.d1 above the
gates), and moving any side in by one 5 nm step breaks that rule. Against
the tap strip that tied the well before (3.20 x 3.31 um, 7.6 fF at ff
-40 C), the ring adds 1.9 fF to the boosted node, about 5 mV of gate drive
at VIN = 1.0 V by the rule of 2.6 mV per fF, and the hand analysis
restores it by sizing Cb 2.7% larger (997.4 to 1023.9 fF) and the main
switch 1% wider for the larger Cpar. The delay inverters and the second
ground device are sized for the device voltage test (see `Device
voltages`_), and the other devices keep the sizes of the first cut
(``segprim.sampler.analysis.GIVEN`` gives the reason for each).

Results after extraction
------------------------

The figures below come from ``signoff run signoff/segprim.toml`` in the
two-core ``.ci/run`` of commit ae4201f (see `Run time of CI`_), with 1457 s
in the spec check and 433 s in the faults. A run of the same bench and
layout on eight cores, 350 s in the spec check, wrote the same post log for
every one of the 166 runs and of the fault runs. Every cell is extracted with wire
resistance (``parasitics = "rc"``). The bench is the short form (three
staircase levels, 23 held samples at fin = 11/23 fs, the residual the peak
of the held error rebuilt over the input phase, see the yield document) at
1.08 V, with VIN driven from 10 ohm, t_early = 1 ns, the 20 ns transfer gap
and the simulator settings of the yield document. The bench takes the held
charge through ideal switches of 1 kohm, BOT into a virtual ground at 0 V
and TOP to a 0.6 V reference. With integrator1's levels in their place (BOT
to Vx and TOP to VCM, modulator document, section Charge equation and
levels), the residual at 125 C with the 20 ns gap is higher than in the
table. The margin is the distance to the limit at the worst corner.

==================  =============  ======  ======  =======  ======  ======  ======  ========
figure              limit          tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot  margin
==================  =============  ======  ======  =======  ======  ======  ======  ========
SFDR (dB)           at least 66    78.19   76.32   79.40    84.16   80.41   78.55   10.32 dB
residual (uV)       at most 150    50.64   62.91   44.03    33.34   42.60   50.30   87.1 uV
smallest Vgs (VDD)  at least 0.85  0.8960  0.8983  0.8928   0.8899  0.8933  0.8948  0.0399
largest Ron (ohm)   at most 500    41.33   49.38   37.04    41.27   42.78   44.75   451 ohm
clock current (uA)  stretch, 1.0   2.97    3.05    2.97     3.56    3.23    3.23    missed
==================  =============  ======  ======  =======  ======  ======  ======  ========

ff_hot, fs_hot and tt_hot are at 125 C. The SFDR stretch row (74 dB) is met
at every corner, and the clock-current stretch row is missed by a factor of
three to four (see the hand analysis document for the charge per cycle).

The mismatch rows run 40 fixed-seed samples at tt and at each hot corner, in
the same run. Every sample meets the four binding rows together, so both
mc_yield at tt and mc_yield_hot at ff_hot, fs_hot and tt_hot are 1. The
spread over the samples, read from each sample's post log, is:

=========  ==============  ==============  ================  ==============
corner     SFDR (dB)       residual (uV)   Vgs (VDD)         Ron (ohm)
=========  ==============  ==============  ================  ==============
tt         77.83 to 78.39  49.09 to 52.55  0.8939 to 0.8975  40.98 to 41.98
ff_hot     81.32 to 87.71  30.49 to 39.47  0.8873 to 0.8920  41.03 to 41.89
fs_hot     79.16 to 81.57  39.91 to 47.07  0.8911 to 0.8951  42.51 to 43.42
tt_hot     77.77 to 79.18  47.43 to 53.95  0.8927 to 0.8965  44.43 to 45.46
=========  ==============  ==============  ================  ==============

The circuit and layout are those of commit 12b7665, whose sign-off run
with the record before (five levels, 32 held samples at 15/32 fs, the
largest held error) read 78.39, 76.57, 79.60, 84.75, 80.76 and 78.87 dB and
49.86, 60.49, 42.27, 31.27, 40.88 and 48.37 uV at the six corners, and the
same Vgs and Ron. The new record reads the SFDR 0.20 to 0.59 dB lower and
the residual 0.77 to 2.43 uV higher at every corner, closer to the long
form (see `Long form`_). The spread of the residual over the mismatch
samples moved from 47.96 to 51.03 uV to 49.09 to 52.55 uV at tt and from
29.20 to 37.16 uV to 30.49 to 39.47 uV at ff_hot.

Against the run of commit ed8bc95 (fine settings, the tap strip, one ground
device on the bottom of Cb), the smallest Vgs rose from 0.8883 to
0.8899 VDD, because the hand analysis sized Cb for the ring's larger well.
The clock current fell from 3.05 to 3.91 uA to
2.97 to 3.56 uA. The settings alone moved it by under 0.002 uA (two-core
run of 8990a42), and the hand analysis' charge per cycle rose from 160.5
to 165.4 fC at tt (the gate of the second ground device), so the fall comes
from current that the hand analysis does not count. The likely cause is
the shorter crowbar of the second delay inverter, whose input now falls
faster, but no run has traced it.

``make mc`` repeated the tt row with 500 samples on the present layout
and the short form of commit ae4201f (the yield document). All 500 met the
four rows, a yield of 1 with a 95% interval of 0.9926 to 1, and the worst
values were 77.83 dB, 52.80 uV, 0.8923 VDD and 41.98 ohm. On the layout of
c8a2269 and the record before, the same run gave worst values of 77.98 dB,
51.51 uV, 0.8914 VDD and 42.50 ohm, and at ff_hot, with the fine settings,
81.40 dB, 39.60 uV, 0.8835 VDD and 42.49 ohm. ff_hot has not been run with
500 samples on the present layout.

The area of ``bootswitch`` is 1026.5 um2 against 1500 um2.

Against the hand analysis, the extracted layout loses 0.025 to 0.03 VDD
more gate drive (0.8960 against 0.9212 at tt) and adds about 9 ohm of wiring
to Ron (41.33 against 32.60 ohm at tt), which is signal independent. The
crossings outside CI, run on the same layout, are in the crossings document.

One sampler run on the extracted netlists at tt takes 14.0 s on one thread
with the short form of 23 held samples, against 19.5 s with the record of
32 before it, timed side by side with seven runs at once (yield document,
form study). With the fine settings that the bench used before the settings
study, the record of 32 took 73.2 s against 22.9 s with the present
settings, side by side with four runs at once on the layout of 9cb1f93.

Run time of CI
--------------

``.ci/run`` on a clean clone of commit ae4201f with an empty HOME,
restricted to two cores (``taskset -c 2,3``), ended with SIGNOFF OPEN and
exit status 0 in 44 min 49 s, against the budget of 60 minutes. The same
run of commit 102e247, the last before the new record, ran at the same time
on two other cores of the same 8-core machine (``taskset -c 0,1``) and
ended with SIGNOFF OPEN and exit status 0 in 56 min 15 s. The other four
cores ran short studies for part of the time. Every job count follows the
cores that the process may use, so the sign-off runs and the Python runners
ran two jobs at once.

The table gives the CPU time (user and system) and the wall time of each
part of ``.ci/run`` in those two runs, from ``/usr/bin/time`` around every
recipe line of ``make test`` (make's ``SHELL``), so the lines of the fault
builds, which run inside the sampler's sign-off run, are counted in it and
given again on their own.

======================================  ==========  ==========  ==========  ==========
part                                    before      after       before      after
                                        (CPU s)     (CPU s)     (wall s)    (wall s)
======================================  ==========  ==========  ==========  ==========
virtual environment                     21          21          22          22
make (views, cases, benches, analysis)  81          82          49          50
unit tests                              73          67          49          46
centroid and ring checks                6           6           6           6
matched-pair mismatch                   220         218         111         110
device voltage test                     573         617         290         320
signoff run of the sampler              5146        3713        2588        1891
of it, the fault builds                 122         134         124         135
agreement of make mc with signoff       24          22          24          22
signoff run of the modulator            463         440         239         225
all                                     6606        5187        3378        2691
======================================  ==========  ==========  ==========  ==========

The sampler's sign-off run went from 5146 to 3713 CPU-seconds, 72% of what
it cost on commit 102e247, against the aim of 60%. Its spec check took
2094 s before and 1457 s after, and its faults check 493 s and 433 s. Most
of the saving is the record (yield document): 26.5 periods of 100 ns
against 37.5, 14.0 s against 19.5 s a run. The records that would reach 60%
(19 held samples at 9/19 fs with three levels, 12.0 s a run, or 15 or 16
samples) read the residual more than 2% below the long form at tt and
ff_hot, so they were not taken. numpy's BLAS started a thread for every
core that the post script of each run may use, and those threads spent CPU
time waiting, so the library now sets one thread. A post script at tt took
0.26 against 1.14 CPU-seconds on eight cores, about 180 CPU-seconds over
the 202 runs of the spec and faults checks there, and about 0.24 against
0.30 CPU-seconds on two, where the saving is under 20 CPU-seconds. The matched-pair mismatch and the device voltage test now run
after the sign-off run and read the netlists that it extracted, in place of
two more ``signoff extract`` calls (about 8 CPU-seconds), and so does the
agreement of ``make mc``. The faults of the sampler rebuild only the
sampler's netlists, its two cells and its bench (``make sampler-build``)
since the run above, in place of every cell and bench of both
configurations, about 12 CPU-seconds a fault. The rest proves something
that no other part does and stays: the unit tests, the centroid and ring
checks, the matched-pair mismatch against its Pelgrom figure, the device
voltage test and the agreement of the yield runner with the sign-off run.
The device voltage test and the matched-pair mismatch differ between the
two runs by the load on the machine, since their runs did not change.

On commit b9843a6, whose faults of the sampler rebuild only the sampler,
``.ci/run`` on a clean clone with an empty HOME, alone on two cores of the
same machine (``taskset -c 0,1``, the other six idle), ended with SIGNOFF
OPEN and exit status 0 in 42 min 23 s and 81.4 CPU-minutes. Its sampler
sign-off run took 3442 CPU-seconds (1390 s in the spec check and 362 s in
the faults), and the fault builds inside it 51 CPU-seconds against 134 in
the run of ae4201f. That run had no run of 102e247 beside it, so the share
of 72% above, measured side by side, is the one to hold against the aim.

The integrator benches of the modulator's configuration went from a
staircase of about 20 periods to a pseudo-random record of about 70
(modulator document, section Integrators). ``.ci/run`` on clean clones of
commit 1fe20ff, the last before, and of commits 63e25ba and 1cff493, with
an empty HOME, ran at the same time on two cores each of the same 8-core
machine (``taskset -c 0,1``, ``2,3`` and ``4,5``), and each ended with
SIGNOFF OPEN and exit status 0:

======================================  ==========  ==========  ==========  ==========
part                                    1fe20ff     1cff493     1fe20ff     1cff493
                                        (CPU s)     (CPU s)     (wall s)    (wall s)
======================================  ==========  ==========  ==========  ==========
virtual environment                     29          33          30          35
make (views, cases, benches, analysis)  97          104         59          62
unit tests                              91          116         64          96
centroid and ring checks                7           7           7           7
matched-pair mismatch                   216         221         109         111
device voltage test                     687         700         348         359
signoff run of the sampler              4404        4300        2238        2177
of it, the fault builds                 58          56          59          56
agreement of make mc with signoff       23          21          23          21
signoff run of the modulator            500         748         258         390
all                                     6053        6249        3135        3259
======================================  ==========  ==========  ==========  ==========

The modulator's sign-off run spends 248 CPU-seconds more (4.1
CPU-minutes, against the 8 that the repair allowed), and the unit tests
25 more, most of it the test of the first integrator's transition budget
in the behavioural model. The sampler's parts differ between the runs by
the load on the machine. 63e25ba, whose code differs from 1cff493 only in
a helper and a refusal, spent 6291 CPU-seconds, 748 of them in the
modulator's sign-off run. The run of 1cff493
took 54 min 17 s against 52 min 13 s for 1fe20ff, with three runs on the
machine at once; the figures of the modulator's sign-off run are the same to
every digit as those of ``signoff run`` on the same tree alone on eight
cores.

Before this change, the settings study had taken the sign-off run from 252
to 83 CPU-minutes (two-core run of 8990a42, 48 min 27 s), most of it through
the sampler bench's simulator settings, and the edge bench had left ``make
test``, because the device voltage test holds the same devices at every time
step, at the same corners, supplies and input levels.

The noise repair of the modulator (modulator document, section Noise) added
the noise1 bench and larger amplifiers. ``.ci/run`` on a clean clone of
commit 4ea1ac9 with an empty HOME, alone on two cores of the same machine
(``taskset -c 0,1``, the other six idle), ended with SIGNOFF OPEN and exit
status 0 in 69 min 19 s, over the budget of 60 minutes:

======================================  ==========  ==========  ==========  ==========
part                                    1cff493     4ea1ac9     1cff493     4ea1ac9
                                        (CPU s)     (CPU s)     (wall s)    (wall s)
======================================  ==========  ==========  ==========  ==========
virtual environment                     33          33          35          35
make (views, cases, benches, analysis)  104         103         62          63
unit tests                              116         123         96          104
centroid and ring checks                7           8           7           8
matched-pair mismatch                   221         230         111         116
device voltage test                     700         919         359         465
signoff run of the sampler              4300        5079        2177        2587
of it, the fault builds                 56          69          56          70
agreement of make mc with signoff       21          25          21          25
signoff run of the modulator            748         1501        390         758
all                                     6249        8022        3259        4162
======================================  ==========  ==========  ==========  ==========

The modulator's sign-off run spends 753 CPU-seconds more. The parts that
did not change ran slower on the machine than before: the sampler's
sign-off run 18% and the device voltage test 31% over the run of 1cff493,
which had two other runs beside it, and the sampler's run 48% over that of
b9843a6 alone. Scaled by the sampler's 18%, this run would have taken
about 58 minutes on the machine of the run of 1cff493. The two-core time is
at the budget, and the modulator's loop bench, DAC fault and comparator are
still to come, so the cost of the next blocks has to be met by cuts
elsewhere.

Long form
---------

``make characterise`` runs the sampler bench in its long form on the
extracted netlists at the six sign-off corners, beside the short form that
the sign-off run uses. The long form has nine staircase levels (0.2 V to
1.0 V in 0.1 V steps) and 128 held samples at fin = 61/128 fs, and takes
about 75 s a run with the bench's settings. The figures below are from the
runs of the form study of the yield document on the bench and layout of
commit ae4201f, the same decks that ``make characterise`` writes. The peak
is the largest error of the held values against the fit, rebuilt over the
input phase, given by its phase and its signed size, and the last column
is the largest error at the samples alone.

=======  =====  =========  =============  =========  =========  =========  ==========  =========
corner   form   SFDR (dB)  residual (uV)  Vgs (VDD)  Ron (ohm)  peak at    peak (uV)   sampled
                                                                                       (uV)
=======  =====  =========  =============  =========  =========  =========  ==========  =========
tt       short  78.19      50.64          0.8960     41.33      308.7 deg  +50.64      49.91
tt       long   78.21      50.89          0.8960     41.33      41.5 deg   -50.89      50.76
ss_hot   short  76.32      62.91          0.8983     49.38      33.9 deg   -62.91      62.61
ss_hot   long   76.35      62.84          0.8983     49.38      35.3 deg   -62.84      62.74
ff_cold  short  79.40      44.03          0.8928     37.04      218.4 deg  -44.03      44.01
ff_cold  long   79.44      43.31          0.8928     37.04      310.8 deg  +43.31      43.20
ff_hot   short  84.16      33.34          0.8899     41.27      22.4 deg   -33.34      32.23
ff_hot   long   84.24      33.44          0.8899     41.27      23.7 deg   -33.44      33.37
fs_hot   short  80.41      42.60          0.8933     42.78      27.3 deg   -42.60      42.20
fs_hot   long   80.46      42.46          0.8933     42.78      28.2 deg   -42.46      42.46
tt_hot   short  78.55      50.30          0.8948     44.75      36.0 deg   -50.30      49.71
tt_hot   long   78.61      49.94          0.8948     44.75      40.8 deg   -49.94      49.67
=======  =====  =========  =============  =========  =========  =========  ==========  =========

At every corner the short form reads a residual within -0.50% and +1.67%
of the long form's and an SFDR 0.02 to 0.08 dB below it. The record before
(32 held samples at 15/32 fs, the largest held error) read the residual
2.0% to 6.5% below the long form (31.27 against 33.37 uV at ff_hot, commit
12b7665) and the SFDR up to 0.51 dB above it. The error of the held values
against the fit is mostly a second harmonic of the input at every corner
(below), whose extremes lie 90 degrees apart, near 35, 125, 215 and 305
degrees, so the two forms may pick different extremes where two are of
nearly equal size (tt and ff -40 C). The rebuilt peak reads an extreme
whole wherever it falls between samples. At ff_hot the leakage of the off
bottom switch adds a third and a fourth harmonic of 11 and 5 uV whose
phases move with fin, and 11/23 fs lies nearer to the long form's 61/128 fs
than 15/32 fs does. At ff 125 C the review's own bench (64 held samples at
29/64 fs, its own integrator, netlists of a2c7097) gave 51.4 uV where the
sign-off run gave 35.62 uV on that layout. The long form here, on the
present layout, reads 33.44 uV, so the difference is not a phase that the
short record misses. Its cause is not known, because that bench is not part
of the project.

.. image:: figures/spectrum.png

.. image:: figures/residual_phase.png

.. image:: figures/ron_vgs.png

The plots are written by ``make characterise`` (``segprim.studies.characterise``)
from the long-form runs and committed with it: the spectrum of the 128 held
values against the fundamental, the held values less the fit against the
input phase at each sample, and Ron and the smallest Vgs over each
staircase level.

Turn-off instants
-----------------

``make turnoff`` runs the sampler bench on the extracted netlists at the six
sign-off corners with a 0.05 ns output grid and reads, at each sampling
edge of the held record, when each switch opens. A switch counts as open once its
gate drive is below 0.3 V: CLKP over the lower of BOT and VSS for the
bottom switch, the main gate over the higher of VIN and TOP for the main
switch. Times are from the start of the CLK fall. The figures below are
from ``make turnoff`` on commit 12b7665 (the layout of cf3dd6f), with the
sampler bench's settings and the record of that time (32 sampling edges).

=======  ==============  ============  ============  ============  =================
corner   t_early (ns)    bottom (ns)   main (ns)     skew (ns)     BOT (mV)
=======  ==============  ============  ============  ============  =================
tt       1               -0.28         1.26 to 1.49  1.54 to 1.76  -44.8 to +21.3
ss_hot   1               -0.28         1.48 to 1.77  1.76 to 2.05  -47.1 to +23.4
ff_cold  1               -0.28         1.10 to 1.29  1.38 to 1.56  -44.4 to +19.9
ff_hot   1               -0.28         1.18 to 1.40  1.45 to 1.67  -43.2 to +20.0
fs_hot   1               -0.28         1.35 to 1.59  1.62 to 1.87  -45.8 to +21.3
tt_hot   1               -0.28         1.31 to 1.56  1.59 to 1.84  -44.7 to +21.4
=======  ==============  ============  ============  ============  =================

The bottom switch opens first at every edge. Its instant is fixed by the
CLKP ramp: 1.08 V falling over 1 ns crosses 0.3 V after 0.722 ns, which is
-0.278 ns with t_early = 1 ns, as measured. The main switch opens 1.1 to
1.8 ns after CLK starts to fall, latest at low VIN at ss 125 C, where the
gate waits for the delayed clock. The shorter first delay NMOS opens it
0.1 to 0.25 ns earlier than on commit ed8bc95 (1.21 to 2.00 ns). BOT is the
lowest and highest bottom-plate voltage between the two instants, which is
the excursion that the plan bounds at 50 mV (design review, finding 5). It
stays inside, at -47.1 mV at ss_hot, against 37.8 mV by hand for the slope
alone. The seven crossings (``--crossings``) give the main switch at 1.10
to 1.78 ns and BOT down to -47.3 mV (ss 125 C, cap_wcs). Before the delayed
clock was driven by a normal inverter (commit 507d448), the main switch
opened 2.36 to 4.35 ns after CLK and BOT reached -69.9 mV.

With CLKP falling with CLK (``--early 0``, the clkp_no_early fault), the
bottom switch opens at 0.72 to 0.74 ns and still first at every edge, 0.38
to 1.05 ns before the main switch:

=======  ============  ============  ============  =================
corner   bottom (ns)   main (ns)     skew (ns)     BOT (mV)
=======  ============  ============  ============  =================
tt       0.72          1.26 to 1.49  0.54 to 0.76  -33.9 to +10.6
ss_hot   0.72          1.48 to 1.77  0.76 to 1.05  -36.3 to +12.6
ff_cold  0.72          1.10 to 1.29  0.38 to 0.56  -33.8 to +8.9
ff_hot   0.72          1.18 to 1.40  0.45 to 0.67  -32.5 to +7.0
fs_hot   0.72          1.35 to 1.59  0.62 to 0.87  -35.0 to +10.6
tt_hot   0.72          1.31 to 1.56  0.59 to 0.84  -34.0 to +10.6
=======  ============  ============  ============  =================

Device voltages
---------------

``make stress`` runs a short sampler bench (the five staircase levels and
eight held samples) on the schematic and on the extracted netlists at tt,
ss 125 C, ss -40 C and ff -40 C, each at 1.08 V and 1.32 V, and once on the
schematic at 1.32 V from an operating point with both plates of Cb at 0 V.
At every time step of the simulator it takes, for every sg13_lv device,
gate-source, gate-drain and drain-source, and gate-bulk while the channel
is off (gate less than 0.3 V above the lower of source and drain for an
NMOS, the mirror for a PMOS). The limits are 1.65 V for the gate pairs
(SG13G2 Process Specification, sections 2.1 and 2.2) and 1.5 V for
drain-source (the header of the kit's low-voltage MOS corner library). The
run with the least margin on any pair is then run again with the mismatch
libraries at seeds 1 to 10. The largest of each kind over the 17 nominal
runs, from ``make stress`` on commit cf3dd6f:

==============  ===========  ==========  =====================  ===========================
pair            largest (V)  margin (V)  device                 run
==============  ===========  ==========  =====================  ===========================
gate-source     1.5776       0.0724      bottom switch          extracted, ss_hot, 1.32 V
gate-drain      1.5776       0.0724      bottom switch          extracted, ss_hot, 1.32 V
gate-bulk, off  1.3201       0.3299      cascode                extracted, ss_hot, 1.32 V
drain-source    1.4087       0.0913      second delay NMOS      schematic, ss -40 C, 1.32 V
==============  ===========  ==========  =====================  ===========================

The thinnest run is the extracted one at ss 125 C and 1.32 V. Over its ten
mismatch seeds the largest gate pair is 1.5788 V (margin 71.2 mV, bottom
switch, seed 1) and the largest drain-source 1.4061 V (margin 93.9 mV,
first delay PMOS, seed 9). Every pair keeps at least 50 mV at every corner,
supply and seed of the test.

The gate pairs of the bottom switch peak at the start of the first track
phase, when TOP steps from the 0.6 V reference to VIN and pulls the still
floating BOT to about -0.26 V while CLKP rises.

Two mends gave the drain-source margins. On commit 2fa9cf8 the pass gate
pull-up reached 1.4932 V (extracted, ss -40 C, 1.32 V): when CLK rose, the
inverted clock released the bottom of Cb before the track device took it
to VIN, the bottom of Cb dipped to -0.19 V as Cb started to charge the main
gate, and ``pgate`` followed it. A second ground device on the bottom of Cb
(``xground_late``, 2 x 2 um), gated by the delayed clock, now holds it at
VSS until the main gate is up. The same test gave 1.4645 V on the PMOS of
the first delay inverter (schematic, ss 125 C, 1.32 V), because the fall of
the inverted clock coupled the channel of the 0.5 x 1.6 um NMOS of that
inverter into the delay node and took it 0.14 V below VSS. That NMOS is
now 0.96 um long. Variants were run on the schematic at ss -40 C, ss 125 C,
tt and ff -40 C at 1.32 V, and ss -40 C at 1.08 V:

===================================================  ============  ============  ==============
variant                                              pull-up (V)   delay PMOS    least margin
                                                                   (V)           (mV)
===================================================  ============  ============  ==============
as on 2fa9cf8                                        1.4634        1.4645        35.5
second ground device 1 um, on the delayed clock      below 1.4575  1.4641        35.9
same, second delay NMOS 5 um                         1.4077        1.4482        51.8
same, first delay NMOS 0.3 x 0.96 um                 1.4314        1.3828        68.6
second ground device 2 x 2 um, first delay NMOS      1.3420        1.3974        82.2
0.5 x 0.96 um (adopted)
second ground device 2 x 2 um, first delay NMOS      1.3421        1.4223        77.7
0.5 x 1.2 um
===================================================  ============  ============  ==============

Splitting the first delay NMOS into two devices in series was also run,
and its middle node went 80 to 220 mV past the drain-source limit of the
device above it. A first delay NMOS narrower than 0.5 um is refused by the
finger-width rule of the generators. Before the second delay inverter was
changed (commit 62bfdeb), the same test gave 2.04 V drain-source on its
NMOS on the schematic and 1.66 V after extraction (see the design review,
row 2).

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
therefore even in the input and appears as a second harmonic. A resistive
source on VIN absorbs less of the turn-off charge, so more of it stays on
TOP, BOT goes deeper, and the leak grows with the source resistance.

``make leakage`` measures this at ff and 125 C on the extracted netlists. It
saves the channel current (``ids`` of the PSP model) of every finger of the
bottom-plate switch and of the main switch, integrates it over the early
window (from the end of the CLKP fall to the turn-off of the main switch) and
over the float (from the turn-off to the start of the transfer) for each
held sample, and reads the signal-dependent part of the bottom-plate
charge onto Cs as the residual does. It also checks the largest float charge
against a DC operating point of the drawn bottom switch at the lowest BOT.

The first cut was measured with ``python3 -m segprim.studies.leakage RUN --cells
FOLDER --early 2e-9 --rerun`` on the first cut's layout, extracted with wire
resistance, and the repaired design with ``python3 -m segprim.studies.leakage RUN
--rerun`` on the layout of commit ea6702e, on the layout that the hand
analysis resized (commit 507d448) and on the layout with the second delay
inverter changed (commit ed8bc95, "now"). Every run used the study as it
stands after the benches moved to raw files, which integrates each window
between its exact end points. The early window here runs from the end of
the CLKP fall to the first 0.5 ns point after the main switch opens, so it
takes in more of the turn-off than the window of ``make turnoff``.

=================================================  ===========  ===========  ===========  ===========
quantity at ff, 125 C, 1.08 V                      first cut    repaired     resized      now
=================================================  ===========  ===========  ===========  ===========
bottom-plate switch                                2 x 5 um     2 x 1 um     2 x 1 um     2 x 1 um
t_early                                            2 ns         1 ns         1 ns         1 ns
main switch off after CLK starts to fall           3.0-3.5 ns   3.0-3.5 ns   3.0-3.5 ns   1.5-2.0 ns
BOT in the early window, rising input, highest     +38.9 mV     +37.0 mV     +36.8 mV     +18.3 mV
BOT in the early window, falling input, lowest     -79.3 mV     -75.5 mV     -75.4 mV     -65.0 mV
BOT in the float, rising input, highest            +26.7 mV     +21.6 mV     +20.4 mV     +10.5 mV
BOT in the float, falling input, lowest            -89.5 mV     -86.5 mV     -82.2 mV     -68.0 mV
bottom switch charge, early window, signal part    44.9 uV      5.2 uV       5.2 uV       3.7 uV
bottom switch charge, float, largest               3.585 fC     0.464 fC     0.419 fC     0.304 fC
bottom switch charge, float, signal part           642.4 uV     82.8 uV      73.4 uV      35.3 uV
DC bound of the float charge at the lowest BOT     3.762 fC     0.486 fC     0.430 fC     0.309 fC
main switch charge into TOP over the float, most   0.148 fC     0.172 fC     0.221 fC     0.563 fC
residual of the sampler bench                      456.0 uV     80.2 uV      72.4 uV      35.6 uV
SFDR of the sampler bench                          61.61 dB     76.70 dB     77.54 dB     83.93 dB
=================================================  ===========  ===========  ===========  ===========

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
fall on that layout. That span was read from the waveforms of ``python3 -m segprim.studies.crossings``
at the six corners (``--corners``) and the seven crossings on this design,
over 32 edges each at 0.5 ns steps.

Changes from the first cut
--------------------------

========================  ===========  ============================
item                      first cut    now
========================  ===========  ============================
sizes                     by hand      from the hand analysis
second delay inverter     long PMOS    3 um NMOS and PMOS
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

Since then, the hand analysis has narrowed the main switch by 11% and Cb by
2.4%, and the device voltage test has made the second delay inverter a
normal one, which opens the main switch about 2 ns earlier.

==================  ===========  ===========  ===========
worst over six      repaired     resized      now
corners             (59b0860)    (507d448)    (ed8bc95)
==================  ===========  ===========  ===========
SFDR (dB)           76.82        76.30        76.48
residual (uV)       77.80        72.36        60.57
Vgs (VDD)           0.8843       0.8886       0.8883
Ron (ohm)           45.11        49.92        49.95
clock current (uA)  6.76         6.65         3.91
==================  ===========  ===========  ===========

The figures are the worst corner of the spec check of ``.ci/run`` on
59b0860 and of ``signoff run`` on 507d448 and ed8bc95.
