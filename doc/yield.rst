Yield
=====

The sign-off run holds the mismatch row mc_yield with 40 fixed-seed samples
at 1.08 V. ``make mc`` runs the same sampler bench on 500 samples, seeds 1 to
500, and gives the yield of each binding row (SFDR, Ron, Vgs and residual)
and of the four rows together, each with its two-sided 95% Clopper-Pearson
interval, and the mean, sigma and worst value of each figure::

    make mc
    make mc CORNER=ff_hot

The target extracts ``bootswitch`` and ``cs_array`` with wire resistance
(``signoff extract``, the netlists that the sign-off run simulates), runs
``python3 -m segprim.studies.montecarlo run``, and writes the table to
``build/mc/CORNER/yield.txt``. The corner is one of the six sign-off corners
and tt by default. The pool has one worker for each core that the process
may use; ``JOBS=N`` sets another count.

Runs
----

Every sample is one ngspice process (``ngspice -b``) on a deck of its own,
with one thread (``set num_threads=1`` and ``OMP_NUM_THREADS=1``). The deck
is the sampler bench of the sign-off run, short form (three staircase
levels, 23 held samples, fin = 11/23 fs, see `Short form of the record`_),
with the sign-off bench's simulator settings (see below). The 500-sample
runs below were made with the record before it (five staircase levels, 32
held samples at fin = 15/32 fs, the residual the largest held error). Its header reads the mismatch sections of the kit's MOS and MIM
libraries and sets the seed, as in this deck of seed 43, which then
includes the two netlists of ``build/extracted`` by their full paths::

    .lib cornerMOSlv.lib mos_tt_mismatch
    .lib cornerCAP.lib cap_typ_mismatch
    .option seed=43

The kit draws the threshold shift, mobility factor, width and length of every
device with ``agauss`` when the netlist is parsed, so a new process draws a
new set. After the transient each run prints the threshold shift drawn for
the first sg13_lv_nmos of the extracted ``bootswitch`` (``x0``, the 1 um by
0.13 um bottom switch). With the fine settings, the log of seed 43 held::

    Circuit: sampler bench of bootswitch and cs_array
    No. of Data Rows : 79842
    @n.xdut.x0.nsg13_lv_nmos[delvto] = 1.616721e-02

and with the adopted settings a sample has about 19,400 time points.

and seeds 1, 2 and 3 drew 8.606, 2.050 and 9.565 mV. The gather step fails
when two samples hold the same draw, because then a seed did not reach the
models. The runs below printed the draw to seven digits, and every draw of
each run is distinct. At that resolution two honest draws of 500 share a
value with a probability of a few percent, so the deck now prints 16 digits
(``set numdgt=15``). Over the 500 samples of the tt run below, the draws of ``x0`` have a
sigma of 11.41 mV, against 3.9 mV / sqrt(1 um x 0.13 um) = 10.82 mV from the
kit's mismatch library.

A pool of workers (``--jobs``) takes the seeds. Each worker has one run
folder (``build/mc/CORNER/workerN``), which it reuses from sample to sample,
so waveforms never pile up. A sample writes its figures, the drawn threshold
shift, its time, its simulator settings and a hash of the two netlists to
``build/mc/CORNER/samples/seed_NNNN.json``, through a temporary file and a
rename. A later ``make mc`` runs only the seeds without a file, and refuses
files made with other settings, another corner or another netlist. A sample that fails to
simulate or to measure writes its reason, counts as a miss of every row and
is listed under the table. A missing or unreadable sample file stops the
gather step with an error. While it runs, the target prints one progress
line a sample::

    tt: 24 done, 0 failed, 476 remaining

The tt run below was stopped after 24 samples and started again, and went on
from that line.

Each sample is also a command of its own, which a cluster task can run::

    .venv/bin/python -m segprim.studies.montecarlo sample build/mc --corner tt --seed 17
    .venv/bin/python -m segprim.studies.montecarlo gather build/mc --corner tt --samples 500

Agreement with the sign-off run
-------------------------------

With the same settings, the runner's deck gives exactly the figures of the
sign-off run's own sample of the same seed. With the fine settings, seeds 1,
2 and 3 at tt gave 78.3164, 78.3654 and 78.1666 dB, 49.5284, 49.1780 and
50.3169 uV, and the same Vgs and Ron, to every printed digit, as the
sign-off run of commit c8a2269. ``make test`` repeats the comparison for seed 1 after the sign-off
run (``make mc-agree``), within 0.001 dB, 0.001 uV, 1e-5 VDD and
0.001 ohm. The Clopper-Pearson intervals are held by the unit tests to the
binomial tails at 475 of 500, computed by bisection, and to the closed form
(0.025^(1/500) = 0.99265) at 0 and 500 of 500.

Simulator settings
------------------

The sign-off run simulates the sampler bench 166 times (six corners and 40
mismatch samples at each of four corners), and its faults about 36 times
more, so the time of one run sets the time of CI. The bench used to run with
gear integration, reltol 1e-5, ngspice's default trtol of 7 and a largest
step of 50 ps (the fine settings, ``bench.SIMULATION``). The sampler bench
now runs with the settings of ``bench.SAMPLER_SETTINGS``:

==============  ==============  ==============
setting         fine            sampler bench
==============  ==============  ==============
method          gear            trap
reltol          1e-5            5e-6
trtol           7 (default)     1.5
largest step    50 ps           1 ns
saved vectors   all             those written
abstol, vntol   1e-14, 1e-7     1e-14, 1e-7
==============  ==============  ==============

A small trtol lets the truncation error decide the step at the clock edges,
so the large step is taken only between them. The edge bench and the device
voltage test keep the fine settings, because they look for peaks between
time steps.

The study (``segprim.studies.montecarlo.study``, which ``make mc-study``
runs) takes each candidate over the runs of the sign-off run: seeds 1 to 40
at tt and at ff_hot and the six corners without mismatch, 86 runs. A
candidate is adopted only if on every run its SFDR moves by less than
0.2 dB and its residual by less than 2 uV from the same run with the fine
settings. For the table below the study function ran the candidates, and
their moves were taken against the post logs of the sign-off run of commit
9cb1f93 on the same machine, which used the fine settings (the
``--reference`` option does the same); the study's own fine runs of tt and
of tt seed 1 gave the same figures as those logs to every printed digit.
``make mc-study`` runs the fine settings itself instead, 86 more runs of
about 70 s each. An interrupted study resumes from the
record each run leaves in its folder.

The candidates were first run on one or six runs, and those that held were
run on the whole set or until a run moved too far. The table gives the
largest move of either sign over the runs made, and the mean time of one
run with four runs at once on an 8-core machine that was running the
sign-off run of 9cb1f93 on its other four cores.

==================================  ====  ========  ========  ========  =========================
candidate                           runs  time (s)  SFDR      residual  verdict
                                                    (dB)      (uV)
==================================  ====  ========  ========  ========  =========================
fine                                86    70.9      0         0         reference
fine, saving only written vectors   1     76.6      0         0         same figures, no faster
gear, trtol 1, 1 ns                 53    27.7      +0.510    +2.934    outside (ff_hot seeds 5, 8)
gear, trtol 1, 0.5 ns               1     28.6      -0.054    +1.398    slower than 1 ns
gear, trtol 1, 2 ns                 1     26.0      -0.013    +1.967    not faster than 1 ns
gear, trtol 2, 1 ns                 1     22.8      +0.244    -0.517    outside (tt)
gear, trtol 1, 1 ns, reltol 1e-4    1     15.0      -1.103    +19.570   outside (tt)
gear, trtol 1, 1 ns, reltol 5e-6    6     31.2      +0.271    -1.486    outside (ff_hot)
gear, trtol 1, 0.3 ns               6     31.7      -0.251    +2.208    outside (ff_hot)
trap, trtol 1, 1 ns                 86    21.3      -0.174    +2.172    outside (ff_hot seed 21)
trap, trtol 1, 2 ns                 86    21.7      -0.351    +2.549    outside (ff_hot seeds 5, 9)
trap, trtol 1, 0.5 ns               6     24.7      -0.127    -2.050    outside (ff_hot)
trap, trtol 1, 0.3 ns               6     27.0      +0.116    -2.051    outside (ff_hot)
trap, trtol 3, 0.3 ns               6     21.7      -0.243    -1.060    outside (tt seed 2)
trap, trtol 1, 1 ns, reltol 2e-5    10    18.0      +0.420    -1.112    outside (tt seed 2)
trap, trtol 1, 1 ns, reltol 5e-6    86    27.7      +0.132    +1.601    within
trap, trtol 1, 2 ns, reltol 5e-6    6     25.5      +0.187    -1.414    not faster than 1 ns
same, 1 ns, abstol 1e-13            6     25.8      -0.058    +1.422    not faster
trap, trtol 2, 1 ns, reltol 5e-6    86    23.1      -0.207    +1.024    outside (ff_hot seed 34)
trap, trtol 1.5, 1 ns, reltol 5e-6  86    23.5      +0.159    +1.768    within, adopted
==================================  ====  ========  ========  ========  =========================

The fine row's time is the mean of its six corners in the first screening.
The six runs of the middle rows are the runs on which earlier candidates
had moved most: seeds 5, 8, 9 and 21 at ff_hot, seed 2 at tt and ff_hot
without mismatch. Over the runs of every row, Vgs moved by at most
0.0003 VDD and Ron by at most 0.025 ohm. The moves do not shrink steadily
with the step (0.5 ns and 0.3 ns miss where 1 ns holds), because the
residual is a peak over 32 held values, each good to a few parts per
million of the 0.4 V amplitude, so a tighter reltol helped where a smaller
step did not. ngspice's KLU solver was also tried: the operating point of
the extracted netlist, with its wire resistances of a small fraction of an
ohm, fails to converge with it, while the schematic netlist runs.

Timed side by side on one machine (tt and tt seed 1, both settings at once,
four runs on four cores), one run takes 73.2 s with the fine settings and
22.9 s with the adopted ones, 3.2 times faster. ``make mc`` and ``make
mc-agree`` run the adopted settings, which the sign-off run's deck
``build/benches/sampler.sp`` carries.

Before this study, a step-only study with the default trtol (seeds 1 to 3 at
tt, ff_hot and ss_hot, at 50 to 300 ps) found that 200 ps held on those nine
samples, but a 500-sample run at 200 ps moved 12 samples by 0.2 dB or 2 uV
or more, seed 345 by 40.47 uV. That is why the candidates above are held on
86 runs and why the 500-sample run below is compared, as a distribution,
with the 500 fine samples of commit c8a2269.

Short form of the record
------------------------

The record of the short form sets the time of a run as much as the
simulator settings do. Up to commit 102e247 it held five staircase levels and
32 samples at fin = 15/32 fs, 37.5 periods of 100 ns, and its residual was
the largest of the 32 held errors. The sampler bench now holds three
staircase levels (0.2, 0.6 and 1.0 V) and 23 samples at fin = 11/23 fs,
26.5 periods, and its residual is the peak of the held error rebuilt over a
continuous input phase.

In a coherent record of N samples with the fundamental in bin M, sample n
lies at the input phase 2 pi M n / N, and bin b of the DFT of the error
against the fit holds the harmonic k of the input for which k M = b modulo
N, with k taken between -N/2 and N/2. The inverse transform with those
harmonics gives the error as a trigonometric polynomial of the input phase
that passes through every held error. ``measure.residual`` takes its largest
magnitude over 3600 phases of one input cycle and the N sample phases, so a
peak between two samples is read whole. A harmonic above N/2 aliases onto a
lower one and is read as that one. With 23 samples the harmonics up to the
11th are distinct, and with the 32 samples of the record before, a second
harmonic sat on 16 phases 22.5 degrees apart, so one peaking between two of
them read cos(11.25 degrees), 98% of its size (``tests/test_measure.py``).

The form study (``segprim.studies.forms``, ``make form-study``) runs each
candidate record with the sign-off bench's simulator settings on the runs of
the sign-off run, 40 seeds at tt, ff_hot, fs_hot and tt_hot and the six
corners without mismatch, and runs the long form of ``make characterise``
(nine levels, 128 samples at 61/128 fs) at the six corners. Its reference
is the post log of each run of ``signoff run signoff/segprim.toml`` on a
clean clone of commit 102e247 on six cores of this 8-core machine, that is,
the figures that the committed form printed. Every candidate and the long
form read the residual as the rebuilt peak. A candidate holds when, on every
run, it reads the SFDR at most 0.3 dB higher and the residual at most 2%
lower than the committed form, and the same against the long form on each
run where the long form ran, with Vgs at most 0.0003 VDD higher and Ron at
most 0.03 ohm lower (the largest moves of the settings study). The SFDR
bound is held on the high side only. A lower SFDR is a stricter reading of
the row, and the long form itself reads the SFDR 0.16 to 0.51 dB below the
committed form at the six corners, 0.51 dB at ff_hot, where the leakage of
the off bottom switch makes the distortion grow faster than fin.

The candidates were first run at the six corners. The adopted one was then
run on all 166 runs, and the long form on the eight mismatch runs on which
it read lowest against the committed form. The time is the mean of three
runs with the seven forms at once on seven cores (tt, ss_hot and ff_hot).

==========  ======  ===========  ========  =========  =========  ==========  =========================
candidate   runs    time (s)     SFDR      residual   lowest     lowest      verdict
                                 (dB)      (uV)       against    against
                                                      committed  long form
==========  ======  ===========  ========  =========  =========  ==========  =========================
committed   6       19.5         0         +0.909     +0.05%     -5.14%      reference; outside the
32, 15/32,                                                                   long form at 4 corners
5 levels
n23         6       14.8         -0.588    +2.425     +1.56%     -0.48%      within
23, 11/23,
5 levels
n23_three   166     14.0         -1.298    +5.035     -4.08%     -2.70%      adopted, outside on 3
23, 11/23,                                                                   runs (below)
3 levels
n19         6       13.1         -0.339    +1.895     -0.69%     -2.69%      outside (tt and ff_hot
19, 9/19,                                                                    against the long form)
5 levels
n19_three   6       12.0         -0.339    +1.894     -0.69%     -2.69%      outside, as n19
19, 9/19,
3 levels
n16         6       11.4         +2.111    -5.148     -12.59%    -15.86%     outside at every corner
16, 7/16,
5 levels
n15         6       11.0         +0.169    +1.581     -2.18%     -4.67%      outside at 5 corners
15, 7/15,
5 levels
==========  ======  ===========  ========  =========  =========  ==========  =========================

The SFDR and residual columns give the largest move of either sign from
the committed form's printed figures. The committed row is the committed
record read with the rebuilt peak, so its residual moves by what the peak
between samples adds. Over the 166 runs the adopted form moved Vgs by at
most 0.0000143 VDD and Ron by at most 0.0006 ohm, so the staircase of three
levels reads the same largest Ron and smallest Vgs as that of five. On
each of the 14 long-form runs of the study, Ron rises and Vgs falls from
each of its nine levels to the next. The study ran on the bench and
measurement of commit ae4201f, on eight cores::

    make form-study FORMS=n23_three REFERENCE=FOLDER \
        LONG_AT=ff_hot:40,tt:5,ff_hot:6,tt:30,tt_hot:39,tt:3,tt:7,tt:2

where FOLDER is ``build/signoff/segprim/spec/sampler`` of the sign-off run
of commit 102e247; the six-corner screening ran with ``FORMS`` set to the
other candidates and ``CORNERS=none``.

The distortion of the sampler grows with fin, so a record whose coherent
bin lies further below fs/2 reads it lower. Coherent bins with M odd near
fs/2 are M/(2M+1): 7/15, 9/19 and 11/23 are 0.4667, 0.4737 and 0.4783 fs,
against 0.4688 fs for the committed record and 0.4766 fs for the long form.
7/16 (0.4375 fs) reads the second harmonic about 7% lower, and 9/19 reads
2.7% below the long form at tt. 11/23 lies between the long form and
fs/2, and at the six corners it reads within -0.50% and +1.67% of the long
form, where the committed form reads 2.0% to 6.5% below it.

The adopted form misses the bounds on three of the 166 runs. Against the
committed form it reads 2.07% lower at tt seed 5 (49.43 against 50.48 uV)
and 4.08% lower at ff_hot seed 40 (33.46 against 34.88 uV), and the long
form on those two runs reads 49.33 and 33.23 uV, below the adopted form.
The committed form read those runs high from its own record: at tt seed 5
one of its held errors lies 2.6 uV beyond its second and third harmonics,
which is the simulator's error on that one sample, and at ff_hot seed 40 the
harmonics of the leakage add with other phases at 15/32 fs. Against the
long form it reads 2.70% lower at tt_hot seed 39 (51.35 against 52.77 uV),
where the committed form reads 3.09% lower. Held to the same bound against
the long form on the 14 runs where that ran, the figures that the committed
form printed are outside on 9 of them (from -6.49% at ff_hot to +4.96% at
ff_hot seed 40) and the adopted form on 1 (from -2.70% to +1.67%). No record of this length reads
within 2% of both references on every run, because on these runs the two
references differ from each other by more than that. The adopted form is
kept as the one that reads closest to the long form, and the three misses
stand here and in the datasheet.

Results at tt
-------------

``make mc`` on commit ae4201f, with the short form of 23 held samples and
the adopted settings, on the present layout (that of cf3dd6f, extracted
with wire resistance), on eight workers on an 8-core machine with nothing
else running, ran the 500 samples in 1584 s, 26.4 minutes, and took
26 min 54 s with the extraction before it. No sample failed to simulate.

==========  ===========  ==========  =====  =================  ========  ========  ========
row         limit        passed      yield  95% interval       mean      sigma     worst
==========  ===========  ==========  =====  =================  ========  ========  ========
sfdr        >= 66 dB     500 of 500  1      0.9926 to 1        78.156    0.103     77.832
ron         <= 500 ohm   500 of 500  1      0.9926 to 1        41.337    0.214     41.984
vgs         >= 0.85 VDD  500 of 500  1      0.9926 to 1        0.89592   0.000977  0.89233
residual    <= 150 uV    500 of 500  1      0.9926 to 1        50.575    0.699     52.796
all four                 500 of 500  1      0.9926 to 1
==========  ===========  ==========  =====  =================  ========  ========  ========

A sample took 19.9 s on average with eight at once, from 14.8 s to 1350.7 s.
The longest is seed 113, which alone ran for 22.5 of the 26.4 minutes. From
the first time step of its transient the Newton iteration needs about 60
iterations a time point: over the first 15 ns, in the hold phase before
anything switches, it took 115,333 iterations for 1846 time points, where
seed 112 took 580 for 38, and gear integration took as long as trap. The
record before gives the same first period, and its first 25 ns ran as
slowly. The other 499 samples took 17.2 s on average, so without seed 113
the run would end in about 18 minutes against the budget of 20. Its
figures (78.12 dB, 50.67 uV, 0.8971 VDD, 41.21 ohm) lie inside the spread
of the other samples, so the slowness is the simulator's and not the
circuit's. Its cause is not found, and the budget stays open
(``mc500:time``). In the form study, the sign-off run's 160 mismatch
samples (seeds 1 to 40 at four corners) took 13.9 to 24.7 s each with eight
at once.

The runs below were made with the record before (32 held samples at
15/32 fs, the largest held error) and on the layout of commit c8a2269.

The table is the output of ``make mc`` on commit 2cb91e6 with the adopted
settings, on the layout of commit c8a2269 (netlist hash bc1fe74d47ddbbb4 in
every sample file), extracted with wire resistance, on eight workers on an
8-core machine. The 500 samples ran in 1604 s, 26.7 minutes, and ``make mc``
took 27 min 2 s with the extraction before it. A sample took 25.5 s on
average with eight at once (22.2 to 86.6 s, and all but two under 33 s). No
sample failed to simulate.

==========  ===========  ==========  =====  =================  ========  =======  ========
row         limit        passed      yield  95% interval       mean      sigma    worst
==========  ===========  ==========  =====  =================  ========  =======  ========
sfdr        >= 66 dB     500 of 500  1      0.9926 to 1        78.301    0.101    77.983
ron         <= 500 ohm   500 of 500  1      0.9926 to 1        41.81     0.253    42.499
vgs         >= 0.85 VDD  500 of 500  1      0.9926 to 1        0.89554   0.00136  0.89139
residual    <= 150 uV    500 of 500  1      0.9926 to 1        49.696    0.659    51.509
all four                 500 of 500  1      0.9926 to 1
==========  ===========  ==========  =====  =================  ========  =======  ========

With no miss, 500 samples bound the yield from below only, at 99.26%. The
spread from device mismatch is small against every margin: the worst Vgs is
0.041 VDD above its limit, 30 sigma, and the worst SFDR and residual are 12 dB
and 98 uV inside theirs. The budget of 20 minutes for 500 samples on eight
cores is missed by 34%. It would need about 19 s a sample with eight at
once, and the fastest candidate of the study that held every run takes 23 s
to 25 s under that load.

The same 500 seeds with the fine settings (``make mc JOBS=8`` on commit
c8a2269, 72 minutes) gave:

==========  ===========  ==========  =====  =================  ========  =======  ========
row         limit        passed      yield  95% interval       mean      sigma    worst
==========  ===========  ==========  =====  =================  ========  =======  ========
sfdr        >= 66 dB     500 of 500  1      0.9926 to 1        78.326    0.112    77.954
ron         <= 500 ohm   500 of 500  1      0.9926 to 1        41.827    0.255    42.522
vgs         >= 0.85 VDD  500 of 500  1      0.9926 to 1        0.89538   0.00138  0.89114
residual    <= 150 uV    500 of 500  1      0.9926 to 1        49.42     0.587    51.074
all four                 500 of 500  1      0.9926 to 1
==========  ===========  ==========  =====  =================  ========  =======  ========

The means moved by -0.025 dB and +0.28 uV and the sigmas by -0.011 dB and
+0.07 uV, and the worst values by under 0.5 uV and 0.03 dB, so no sample of
the adopted run stands out as the 200 ps samples did. The per-sample files
of the fine run were not kept, so the two runs are compared as
distributions and not sample by sample. A first run at 200 ps with the
default trtol, compared sample by sample with the fine run, had moved 12 of
the 500 samples by 0.2 dB or 2 uV or more, the largest being seed 345
(-0.61 dB, +40.47 uV), seed 43 (+8.85 uV) and seed 398 (+7.85 uV). Its
residual sigma was 1.94 uV against 0.587 uV with the fine settings, so the
step error, not the mismatch, set the spread of that run.

Results at ff_hot
-----------------

``make mc CORNER=ff_hot JOBS=8`` on commit c8a2269, with the fine settings,
on the same layout and netlist hash ran the 500 samples in 3940 s on eight
cores, 62.6 s a sample on average with eight
at once (49.8 to 85.2 s). No sample failed to simulate. The seeds are those
of the tt run, and so are the draws, so the two tables compare the same
devices at two corners.

==========  ===========  ==========  =====  =================  ========  =======  ========
row         limit        passed      yield  95% interval       mean      sigma    worst
==========  ===========  ==========  =====  =================  ========  =======  ========
sfdr        >= 66 dB     500 of 500  1      0.9926 to 1        84.13     1.07     81.403
ron         <= 500 ohm   500 of 500  1      0.9926 to 1        41.821    0.236    42.49
vgs         >= 0.85 VDD  500 of 500  1      0.9926 to 1        0.88824   0.00161  0.88346
residual    <= 150 uV    500 of 500  1      0.9926 to 1        35.688    1.04     39.602
all four                 500 of 500  1      0.9926 to 1
==========  ===========  ==========  =====  =================  ========  =======  ========

The residual and SFDR spread about twice as much as at tt. In both runs
they follow the threshold shift drawn for the bottom switch ``x0``: over
the 500 samples its correlation with the residual is 0.45 at tt and 0.53 at
ff_hot, and with the SFDR -0.53 and -0.71. The worst residual is still
110 uV inside its limit. ss_hot, where the plan expects the thinnest
margins, has not been run with 500 samples, and the sign-off run holds no
mismatch samples there (its mismatch rows run at tt and at the three hot
corners with a typical or fast NMOS).

Cluster runs
------------

On a cluster, a Slurm job array runs the same per-seed command, one task a
seed on one core, and a second job gathers the sample files once every task
has ended. The extracted netlists are built once with ``make extracted`` on
a shared file system. This job script is written out here and has not been
run::

    #!/bin/bash
    #SBATCH --job-name=segprim-mc
    #SBATCH --array=1-500
    #SBATCH --ntasks=1
    #SBATCH --cpus-per-task=1
    #SBATCH --mem=1G
    #SBATCH --output=build/mc/slurm/%A_%a.out
    export OMP_NUM_THREADS=1
    .venv/bin/python -m segprim.studies.montecarlo sample build/mc --corner "${CORNER:-tt}" \
        --seed "$SLURM_ARRAY_TASK_ID" --work "${TMPDIR:-/tmp}/segprim_mc_$SLURM_ARRAY_TASK_ID"

and the gather step::

    array=$(sbatch --parsable --export=ALL,CORNER=tt mc_array.sh)
    sbatch --dependency=afterany:$array --wrap \
        ".venv/bin/python -m segprim.studies.montecarlo gather build/mc --corner tt --samples 500"

``afterany`` starts the gather step also when some tasks failed. A task
whose simulation failed has written its record and exits with 1, and the
gather step counts it as a miss of every row. A task that died before
writing leaves no file, and the gather step then stops with the missing
seed. Running the array again only for those seeds (``--array=17,203``)
completes the set.
