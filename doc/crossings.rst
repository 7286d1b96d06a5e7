Crossings
=========

The sign-off run holds every binding row of the sampler at six corners, all
at 1.08 V with typical capacitors: tt at 27 C, ss at 125 C, ff at -40 C, and
the hot corners ff, fs and tt at 125 C. The crossings are the other
combinations of process, temperature and capacitor corner that the
specification's ranges allow and that are most likely to fail. They are run
once outside CI with the same short sampler bench on the netlists that
``signoff extract`` writes with wire resistance::

    make crossings JOBS=7

The target extracts ``bootswitch`` and ``cs_array``, runs
``python3 -m segprim.crossings`` with one ngspice process and one thread a
crossing, and writes the table to ``build/crossings/crossings.txt``. The
bench is the short form (five staircase levels, 32 held samples,
fin = 15/32 fs) with t_early = 1 ns and the 20 ns transfer gap. cap_bcs and
cap_wcs scale every cap_cmim, so Cb, Cs and Ch move together.

Results
-------

The table below is the output of ``python3 -m segprim.crossings
build/crossings --cells build/extracted --jobs 7`` on the layout of commit
507d448 (sizes from the hand analysis), extracted by ``make extracted``, on
8 cores. Each run took 43 to 50 s with seven runs at once.

============  =======  ======  ====  ======  ===========  ========  =========  ====
crossing      process  temp C  cap   SFDR    residual     Vgs       Ron (ohm)  pass
                                     (dB)    (uV)         (VDD)
============  =======  ======  ====  ======  ===========  ========  =========  ====
ss_cold       ss       -40     typ   75.96   65.47        0.8992    46.80      1
ss_hot_bcs    ss       125     bcs   77.12   52.65        0.8882    51.28      1
ss_hot_wcs    ss       125     wcs   75.48   75.14        0.9067    48.84      1
ff_cold_wcs   ff       -40     wcs   78.98   49.93        0.9009    36.71      1
ff_hot_bcs    ff       125     bcs   77.38   68.58        0.8776    42.68      1
ff_hot_wcs    ff       125     wcs   77.45   77.28        0.8977    41.11      1
sf_hot        sf       125     typ   77.09   59.41        0.8958    47.51      1
============  =======  ======  ====  ======  ===========  ========  =========  ====

Every crossing meets the four binding rows (SFDR at least 66 dB, residual at
most 150 uV, Vgs at least 0.85 VDD, Ron at most 500 ohm). The largest
residual is 77.3 uV at ff 125 C with cap_wcs, where the larger Cs adds to the
charge that the main switch carries while it tracks. The smallest Vgs is
0.878 VDD at ff 125 C with cap_bcs, where the smaller Cb shares its charge
with the gate node less well. The lowest SFDR is 75.48 dB at ss 125 C with
cap_wcs. fs at 125 C is a corner of the sign-off run and is not repeated
here. No crossing missed a row, so none is kept as a further corner or
listed as a miss.

On the layout of commit ea6702e, before the hand analysis narrowed the main
switch from 40 to 35.7 um and Cb from 1022 to 997 fF, the same crossings
gave 75.95 to 79.62 dB, 45.9 to 85.0 uV, 0.873 to 0.903 VDD and 33.1 to
46.1 ohm, the largest residual and the smallest Vgs at the same crossings
as now.

Before the repair of the hot corners, the review ran the same bench on the
first cut (10 um bottom switch, t_early = 2 ns, capacitance-only extraction)
and found ff 125 C failing at every capacitor corner (60.8 to 63.7 dB and
421 to 473 uV) and sf 125 C and ss -40 C passing (77.9 dB and 89.7 uV,
78.9 dB and 47.5 uV). Those figures are the review's and were not rerun
here.
