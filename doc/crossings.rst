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

The table below is the output of ``make crossings JOBS=7`` on commit
ea6702e, on 8 cores. Each run took 61 to 64 s with seven runs at once.

============  =======  ======  ====  ======  ===========  ========  =========  ====
crossing      process  temp C  cap   SFDR    residual     Vgs       Ron (ohm)  pass
                                     (dB)    (uV)         (VDD)
============  =======  ======  ====  ======  ===========  ========  =========  ====
ss_cold       ss       -40     typ   76.71   59.94        0.8951    42.11      1
ss_hot_bcs    ss       125     bcs   77.68   48.97        0.8838    46.12      1
ss_hot_wcs    ss       125     wcs   75.95   71.65        0.9030    43.87      1
ff_cold_wcs   ff       -40     wcs   79.62   45.91        0.8969    33.08      1
ff_hot_bcs    ff       125     bcs   76.32   76.67        0.8732    38.44      1
ff_hot_wcs    ff       125     wcs   76.82   85.00        0.8940    37.00      1
sf_hot        sf       125     typ   77.55   55.86        0.8918    42.72      1
============  =======  ======  ====  ======  ===========  ========  =========  ====

Every crossing meets the four binding rows (SFDR at least 66 dB, residual at
most 150 uV, Vgs at least 0.85 VDD, Ron at most 500 ohm). The largest
residual is 85.0 uV at ff 125 C with cap_wcs, where the larger Cs adds to the
charge that the main switch carries while it tracks. The smallest Vgs is
0.873 VDD at ff 125 C with cap_bcs, where the smaller Cb shares its charge
with the gate node less well. fs at 125 C is a corner of the sign-off run and
is not repeated here. No crossing missed a row, so none is kept as a further
corner or listed as a miss.

Before the repair of the hot corners, the review ran the same bench on the
first cut (10 um bottom switch, t_early = 2 ns, capacitance-only extraction)
and found ff 125 C failing at every capacitor corner (60.8 to 63.7 dB and
421 to 473 uV) and sf 125 C and ss -40 C passing (77.9 dB and 89.7 uV,
78.9 dB and 47.5 uV). Those figures are the review's and were not rerun
here.
