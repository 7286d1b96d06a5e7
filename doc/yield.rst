Yield
=====

The sign-off run holds the mismatch row mc_yield with 40 fixed-seed samples
at 1.08 V. ``make mc`` runs the same sampler bench on 500 samples, seeds 1 to
500, and gives the yield of each binding row (SFDR, Ron, Vgs and residual)
and of the four rows together, each with its two-sided 95% Clopper-Pearson
interval, and the mean, sigma and worst value of each figure::

    make mc JOBS=8
    make mc CORNER=ff_hot JOBS=8

The target extracts ``bootswitch`` and ``cs_array`` with wire resistance
(``signoff extract``, the netlists that the sign-off run simulates), runs
``python3 -m segprim.montecarlo run``, and writes the table to
``build/mc/CORNER/yield.txt``. The corner is one of the six sign-off corners
and tt by default.

Runs
----

Every sample is one ngspice process (``ngspice -b``) on a deck of its own,
with one thread (``set num_threads=1`` and ``OMP_NUM_THREADS=1``). The deck
is the sampler bench of the sign-off run, short form (five staircase levels,
32 held samples, fin = 15/32 fs), at the sign-off bench's largest time step
of 50 ps. Its header reads the mismatch sections of the kit's MOS and MIM
libraries and sets the seed, as in this deck of seed 43, which then
includes the two netlists of ``build/extracted`` by their full paths::

    .lib cornerMOSlv.lib mos_tt_mismatch
    .lib cornerCAP.lib cap_typ_mismatch
    .option seed=43

The kit draws the threshold shift, mobility factor, width and length of every
device with ``agauss`` when the netlist is parsed, so a new process draws a
new set. After the transient each run prints the threshold shift drawn for
the first sg13_lv_nmos of the extracted ``bootswitch`` (``x0``, the 1 um by
0.13 um bottom switch). The log of seed 43 holds::

    Circuit: sampler bench of bootswitch and cs_array
    No. of Data Rows : 79842
    @n.xdut.x0.nsg13_lv_nmos[delvto] = 1.616721e-02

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
shift, its time, its step and a hash of the two netlists to
``build/mc/CORNER/samples/seed_NNNN.json``, through a temporary file and a
rename. A later ``make mc`` runs only the seeds without a file, and refuses
files made with another step, corner or netlist. A sample that fails to
simulate or to measure writes its reason, counts as a miss of every row and
is listed under the table. A missing or unreadable sample file stops the
gather step with an error. While it runs, the target prints one progress
line a sample::

    tt: 24 done, 0 failed, 476 remaining

The tt run below was stopped after 24 samples and started again, and went on
from that line.

Each sample is also a command of its own, which a cluster task can run::

    .venv/bin/python -m segprim.montecarlo sample build/mc --corner tt --seed 17
    .venv/bin/python -m segprim.montecarlo gather build/mc --corner tt --samples 500

Agreement with the sign-off run
-------------------------------

With the same step, the runner's deck gives exactly the figures of the
sign-off run's own sample of the same seed. Seeds 1, 2 and 3 at tt gave
78.3164, 78.3654 and 78.1666 dB, 49.5284, 49.1780 and 50.3169 uV, and the
same Vgs and Ron, to every printed digit, as the sign-off run of commit
c8a2269. ``make test`` repeats the comparison for seed 1 after the sign-off
run (``make mc-agree``), within 0.001 dB, 0.001 uV, 1e-5 VDD and
0.001 ohm. The Clopper-Pearson intervals are held by the unit tests to the
binomial tails at 475 of 500, computed by bisection, and to the closed form
(0.025^(1/500) = 0.99265) at 0 and 500 of 500.

Time step study
---------------

One sample on the extracted netlists takes 59.5 s on one thread of an idle
machine (seed 70001 at tt) and 68.4 s on average with eight at once, so
500 samples take about 72 minutes on eight cores, against the budget of
20 minutes, which needs about 19 s a run. A larger largest time step was studied. The bench has no
settling periods to shorten, because the five staircase levels are the
residual measurement and the 32 samples are the FFT record.

``make mc-study`` runs seeds 1 to 3 at tt, ff_hot and ss_hot at five steps.
The table gives the largest move of each figure from the 50 ps run and the
mean time of one run, with eight runs at once. Vgs moved by less than
0.0001 VDD and Ron by less than 0.01 ohm at every step.

=====  ==============  ===============  ==============  ===============  ==============  ===============  ========
step   tt SFDR (dB)    tt residual      ff_hot SFDR     ff_hot residual  ss_hot SFDR     ss_hot residual  time (s)
                       (uV)             (dB)            (uV)             (dB)            (uV)
=====  ==============  ===============  ==============  ===============  ==============  ===============  ========
50 ps  0               0                0               0                0               0                59 to 70
100    0.017           0.064            0.083           0.406            0.021           0.199            34 to 42
150    0.036           0.114            0.260           0.865            0.070           0.641            28 to 32
200    0.134           0.786            0.537           1.635            0.106           0.920            24 to 28
300    0.598           4.067            0.912           1.396            0.869           9.179            19 to 23
=====  ==============  ===============  ==============  ===============  ==============  ===============  ========

On these nine samples 200 ps was within 0.2 dB and 2 uV at tt and ss_hot,
and a first 500-sample run at tt used it (1666 s on eight workers, 26.5 s a
sample). Its table showed a worst residual of 89.99 uV at seed 345, against
a mean of 50.34 uV and a sigma of 1.94 uV. Run again at 50 ps, seed 345 gave
49.52 uV and 78.34 dB instead of 89.99 uV and 77.73 dB, and seed 43 gave
49.86 uV instead of 58.71 uV. Seeds 1 to 40 of the same run moved by at
most 0.198 dB and 1.04 uV from the sign-off run's samples. The step error is
therefore rare but large, nine samples cannot bound it, and 200 ps was not
adopted (the comparison over all 500 samples is under the results below). 150 ps already moved the SFDR at ff_hot by 0.26 dB. 100 ps stayed
within the bounds on the nine samples and on seeds 43 and 345 (49.80 and
49.48 uV, within 0.06 uV of 50 ps), but it would still take about
40 minutes for 500 samples, and rare errors like those at 200 ps are only
excluded by a 500-sample comparison. ``make mc`` keeps 50 ps, and the
budget of 20 minutes is missed by a factor of 3.6.

Results at tt
-------------

The table is the output of ``make mc JOBS=8`` on the layout of commit
c8a2269 (netlist hash bc1fe74d47ddbbb4 in every sample file), extracted
with wire resistance, at the 50 ps step, on eight cores. The run was
stopped after 24 samples and resumed, and the second part ran 476 samples
in 4100 s, so the 500 samples took about 72 minutes. A sample took 68.4 s on
average with eight at once (56.6 to 98.4 s). No sample failed to simulate.

==========  ===========  ==========  =====  =================  ========  =======  ========
row         limit        passed      yield  95% interval       mean      sigma    worst
==========  ===========  ==========  =====  =================  ========  =======  ========
sfdr        >= 66 dB     500 of 500  1      0.9926 to 1        78.326    0.112    77.954
ron         <= 500 ohm   500 of 500  1      0.9926 to 1        41.827    0.255    42.522
vgs         >= 0.85 VDD  500 of 500  1      0.9926 to 1        0.89538   0.00138  0.89114
residual    <= 150 uV    500 of 500  1      0.9926 to 1        49.42     0.587    51.074
all four                 500 of 500  1      0.9926 to 1
==========  ===========  ==========  =====  =================  ========  =======  ========

With no miss, 500 samples bound the yield from below only, at 99.26%. The
spread from device mismatch is small against every margin: the worst Vgs is
0.041 VDD above its limit, 30 sigma, and the worst SFDR and residual are 12 dB
and 99 uV inside theirs. The 40 samples of the sign-off run span 77.95 to
78.55 dB and 48.14 to 51.07 uV at tt, inside the 500-sample range.

Compared sample by sample with this run, the first run at 200 ps moved 12 of
the 500 samples by 0.2 dB or 2 uV or more, the largest being seed 345
(-0.61 dB, +40.47 uV), seed 43 (+8.85 uV) and seed 398 (+7.85 uV). Its
residual sigma was 1.94 uV against 0.587 uV here, so the step error, not the
mismatch, set the spread of that run.

Results at ff_hot
-----------------

``make mc CORNER=ff_hot JOBS=8`` on the same layout and netlist hash ran the
500 samples in 3940 s on eight cores, 62.6 s a sample on average with eight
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
    .venv/bin/python -m segprim.montecarlo sample build/mc --corner "${CORNER:-tt}" \
        --seed "$SLURM_ARRAY_TASK_ID" --work "${TMPDIR:-/tmp}/segprim_mc_$SLURM_ARRAY_TASK_ID"

and the gather step::

    array=$(sbatch --parsable --export=ALL,CORNER=tt mc_array.sh)
    sbatch --dependency=afterany:$array --wrap \
        ".venv/bin/python -m segprim.montecarlo gather build/mc --corner tt --samples 500"

``afterany`` starts the gather step also when some tasks failed. A task
whose simulation failed has written its record and exits with 1, and the
gather step counts it as a miss of every row. A task that died before
writing leaves no file, and the gather step then stops with the missing
seed. Running the array again only for those seeds (``--array=17,203``)
completes the set.
