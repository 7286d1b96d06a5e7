Crossings
=========

The sign-off run holds every binding row of the sampler at six corners, all
at 1.08 V with typical capacitors: tt at 27 C, ss at 125 C, ff at -40 C, and
the hot corners ff, fs and tt at 125 C. The crossings are the other
combinations of process, temperature and capacitor corner that the
specification's ranges allow and that are most likely to fail. They are run
once outside CI with the same short sampler bench on the netlists that
``signoff extract`` writes with wire resistance::

    make crossings

The target extracts ``bootswitch`` and ``cs_array``, runs
``python3 -m segprim.studies.crossings`` with one ngspice process and one thread a
crossing, and writes the table to ``build/crossings/crossings.txt``. The
bench is the short form of the sign-off run (three staircase levels, 23
held samples at fin = 11/23 fs, the residual rebuilt over the input phase)
with t_early = 1 ns and the 20 ns transfer gap. cap_bcs and
cap_wcs scale every cap_cmim, so Cb, Cs and Ch move together.

Results
-------

The table below is the output of ``make crossings`` on commit ae4201f (the
layout of cf3dd6f, with the boot_top ring, the second ground device and the
shorter first delay NMOS), with the sampler bench's settings of the yield
document, on four cores of an 8-core machine while the other four ran
two clean-clone CI runs. Each run took 15 to 21 s with four runs at once.

============  =======  ======  ====  ======  ===========  ========  =========  ====
crossing      process  temp C  cap   SFDR    residual     Vgs       Ron (ohm)  pass
                                     (dB)    (uV)         (VDD)
============  =======  ======  ====  ======  ===========  ========  =========  ====
ss_cold       ss       -40     typ   75.94   66.40        0.8989    46.33      1
ss_hot_bcs    ss       125     bcs   77.20   51.15        0.8881    50.72      1
ss_hot_wcs    ss       125     wcs   75.43   76.49        0.9067    48.32      1
ff_cold_wcs   ff       -40     wcs   78.79   51.31        0.9016    36.27      1
ff_hot_bcs    ff       125     bcs   85.83   26.97        0.8791    42.12      1
ff_hot_wcs    ff       125     wcs   82.67   42.16        0.8990    40.60      1
sf_hot        sf       125     typ   77.33   56.96        0.8962    46.96      1
============  =======  ======  ====  ======  ===========  ========  =========  ====

Every crossing meets the four binding rows (SFDR at least 66 dB, residual at
most 150 uV, Vgs at least 0.85 VDD, Ron at most 500 ohm). The largest
residual is 76.5 uV and the lowest SFDR 75.43 dB, both at ss 125 C with
cap_wcs, where the larger Cs and Ch and the highest Ron give the largest
tracking error. The smallest Vgs is 0.879 VDD at ff 125 C with cap_bcs,
where the smaller Cb shares its charge with the gate node less well. fs at
125 C is a corner of the sign-off run and is not repeated here. No crossing
missed a row, so none is kept as a further corner or listed as a miss.

On the same layout, the record before (five staircase levels, 32 held
samples at 15/32 fs, the largest held error; commit 12b7665) gave 75.71 to
86.57 dB and 24.97 to 73.54 uV with the same Vgs and Ron, so the new record
reads the SFDR 0.20 to 0.74 dB lower and the residual 0.55 to 2.95 uV
higher at every crossing.

On the layout of commit ed8bc95, with the fine settings, the same crossings
gave 75.63 to 85.40 dB, 29.8 to 73.6 uV, 0.877 to 0.907 VDD and 36.7 to
51.3 ohm. Earlier layouts gave, 75.95 to 79.62 dB, 45.9 to
85.0 uV, 0.873 to 0.903 VDD and 33.1 to 46.1 ohm (commit ea6702e, main
switch 40 um), and 75.48 to 78.98 dB, 49.9 to 77.3 uV, 0.878 to 0.907 VDD
and 36.7 to 51.3 ohm (commit 507d448, before the second delay inverter was
changed). The largest residual moved from ff 125 C to ss 125 C once the
main switch opened earlier and the off bottom switch leaked less.

Before the repair of the hot corners, the review ran the same bench on the
first cut (10 um bottom switch, t_early = 2 ns, capacitance-only extraction)
and found ff 125 C failing at every capacitor corner (60.8 to 63.7 dB and
421 to 473 uV) and sf 125 C and ss -40 C passing (77.9 dB and 89.7 uV,
78.9 dB and 47.5 uV). Those figures are the review's and were not rerun
here.
