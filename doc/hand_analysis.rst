Hand analysis
=============

``segprim.sampler.analysis`` sizes the sampler from the binding rows of the
specification, the input range and a noise target. It reads the device
parameters it needs from ngspice operating points of single ``sg13_lv_nmos``
and ``sg13_lv_pmos`` devices, biased as they sit in the track phase, and the
n-well capacitance of ``boot_top`` from the kit's NWell-to-substrate diode
(``ddnwpsub``) with the drawn well, by a 1 MHz small signal. Everything else
is arithmetic. ``make analysis`` writes the report to
``build/analysis/report.txt`` and the sizes to ``build/analysis/sizing.py``.
``make commit-sizes`` copies them over ``segprim/sampler/sizing.py``, which the
netlist writer, the layout and the benches read, and signoff compares the
two in its ``rebuilt`` check.

Inputs
------

=================  ============  =================================================
input              value         reason
=================  ============  =================================================
VDD                1.08 V        the lowest supply, where every row is judged
input range        0.2 to 1.0 V  0.8 Vpp at 0.6 V
fin                5 MHz         near fs/2 (the short bench uses 11/23 fs)
noise target       71.0 uV rms   kT/C at 125 C, 6 dB below the spur that the
                                 sfdr row allows (0.4 V at -66 dB, as rms)
HD2 target         50 uV         a third of the residual row, because the
                                 off bottom switch takes up to 80 uV at ff
                                 and 125 C and mismatch needs the rest
Vgs target         0.91 VDD      0.03 for what the analysis leaves out
                                 (wiring, MIM plates) and 0.03 for mismatch
                                 and margin
track time         46 ns         half a period less t_early, the CLK edge and
                                 the rise of the gate
BOT bound          50 mV         BOT excursion before the main switch opens
                                 (design review, finding 5)
turn-off delay     2.01 ns       latest opening of the main switch after
                                 CLK starts to fall, over the six corners
                                 and seven crossings (``make turnoff``)
counts             10 and 4      main fingers, units of Cs and Cb, so that
                                 the planted faults cut a count
Ch                 2 units       half of Cs (hold_cap_removed study)
=================  ============  =================================================

The sizes of the clock inverters, the delay chain, the pass and precharge
devices and the discharge path are carried over from the first cut, because
no row sets them. The bottom-plate switch is carried over from the leakage
study of the second repair (2 um, the width that kept the worst corner
lowest). The analysis checks its on-resistance against the track time.

Equations
---------

The sampling capacitor comes from kT/C at 125 C::

    vn = A * 10^(-SFDR/20) / sqrt(2) * 10^(-6/20)
    Cs = k * T / vn^2

and is split into four square MIM units. It must also settle within the
track time, to the HD2 target, from the largest step between samples (2A),
which bounds it from above::

    (Ron + Ron,bottom) * (Cs + Ch) <= t_track / ln(2A / e)

The boosted node (main gate and top of Cb) holds Cb and the device
capacitances listed below. A capacitance whose far side follows VIN in the
track phase is uncharged before the gate rises. One to a fixed node starts
at 0 V on the gate side and at VDD on the Cb side. Charge conservation then
gives the gate-source voltage of the main switch::

    Vgs(VIN) = (Cb*VDD + Ctop*(VDD - VIN) - Cgate*VIN) / (Cb + Ctop + Cgate + Cin)

=================  ==========================================  ===============
device             capacitance taken                           class
=================  ==========================================  ===============
main, track,       cgg - cgb + cgsol + cgdol                   follows VIN
pgate follower     cgb                                         gate, fixed
pass PMOS          cgg + cgsol + cgdol (gate on ``pgate``)     follows VIN
precharge PMOS     cgd + cgdol (drain at VDD)                  gate, fixed
                   cjd (drain to its n-well)                   top, fixed
cascode            cgd + cgdol + cjd                           gate, fixed
``boot_top`` well  NWell to substrate at VIN + Vgs              top, fixed
=================  ==========================================  ===============

PSP reports the overlap capacitances (cgsol, cgdol) apart from cgg. Their
sum agrees with the gate current of a 1 MHz small signal within 3% (unit
test). Cb follows from the same equation at the top of the input range, at
cap_bcs, for the Vgs target, and the largest value over the six corners is
drawn.

On-resistance is ``1/gds`` of the whole main switch at Vds = 0, with its
gate at VIN + Vgs(VIN) and its bulk at VSS. The held value carries a
tracking error of ``(Cs + Ch) * Ron(VIN) * dVIN/dt``, whose part that varies
with VIN is a second harmonic::

    HD2 = pi * fin * (Cs + Ch) * (Ron,max - Ron,min) / 2

The main switch is the wider of the width that meets the ron row at ss_hot
and the width whose spread gives the HD2 target at ss_hot with Cs and Ch at
cap_wcs and Cb at cap_bcs. Both scale as the inverse of the width, and the
loop repeats until width, Cb and the well agree.

The main switch leaves charge on the floating top plate as it opens, half
its channel charge and the charge through the source overlap as its gate
falls from VIN + Vth::

    Q = (cgg - cgb) * (Vgs - Vth) / 2 + cgsol * (VIN + Vth)

Both plates drop by about Q / Ch, which Ch limits.

On the falling edge of CLK the cascode first sees VIN + Vgs - VDD (gate
boosted, source at VDD) and then about Vgs once the bottom of Cb is
grounded and its source is pulled to VSS. The larger of the two at 1.32 V
is held against 1.5 V.

t_early must be at least the CLKP edge, so that the bottom switch is open
before CLK starts to fall. From above, BOT follows the input slope while
both the early fall and the turn-off delay run::

    2 * pi * fin * A * (t_early + t_off) <= 50 mV

The charge drawn each cycle is split by node. The boosted node takes
``C * dV`` for every capacitance above (Cb returns it from VDD in hold),
each clock node inside the cell takes its gate and junction capacitance
times VDD, and the clock inputs are counted the same way.

Results
-------

The figures below are from ``make analysis`` on commit cf3dd6f, with the
boot_top well inside its own ntap ring (5.04 x 4.05 um, 9.46 fF at ff
-40 C, against 3.20 x 3.31 um and 7.60 fF with the tap strip before).

====================================  ==========  =========  =====================
quantity                              analysis    reference  row met by hand
====================================  ==========  =========  =====================
Cs                                    1089.2 fF   500 fF     4 x 13.42 um
Cb needed at cap_bcs, nominal         1023.1 fF
Cb drawn                              1023.9 fF   700 fF     4 x 13.01 um
Cb / Cs                               0.940       1.4
Cpar of the boosted node (ff_cold)    89.3 fF
Cb / (Cb + Cpar)                      0.920
main switch for the ron row           2.95 um                ron
largest Ron spread for 50 uV          8.86 ohm
main switch for linearity             36.00 um               sfdr, residual
main switch drawn                     36.1 um                10 x 3.61 um
bottom switch Ron at ss_hot           534 ohm
track time constants (needed 9.7)     44.6
bottom switch channel charge          0.80 fC                signal independent
charge left on TOP at turn-off        31.1 fC
drop of the floating plates on Ch     57.2 mV
cascode drain-source peak at 1.32 V   1.226 V                under 1.5 V
t_early, lower bound                  1.00 ns
t_early, upper bound                  1.97 ns                met
t_early chosen                        1.00 ns     20 ns
BOT excursion at t_early              37.8 mV     277 mV
====================================  ==========  =========  =====================

t_early is the shortest that opens the bottom switch before CLK starts to
fall, and it meets the BOT bound, since the main switch opens at most
2.01 ns after CLK starts to fall. Before the delayed clock was driven by a
normal inverter (see the design review, row 2), the main switch opened up
to 4.5 ns after CLK and the bound could not be met at any t_early (upper
bound -0.52 ns, 69.1 mV at 1 ns). The reference's 20 ns would let BOT
follow the input by about 0.28 V.

Per corner, at typical capacitance and the bench's fin of 4.7826 MHz
(``make analysis`` on commit ae4201f):

=======  =========  =========  ============  ========  ========
corner   Vgs (VDD)  Ron (ohm)  spread (ohm)  HD2 (uV)  HD2 (dB)
=======  =========  =========  ============  ========  ========
tt       0.9212     32.60      7.52          36.93     80.69
ss_hot   0.9246     40.04      8.44          41.41     79.70
ff_cold  0.9183     28.70      6.64          32.59     81.78
ff_hot   0.9201     32.92      5.37          26.38     83.62
fs_hot   0.9215     34.30      6.09          29.89     82.53
tt_hot   0.9225     35.97      6.92          33.96     81.42
=======  =========  =========  ============  ========  ========

At the 15/32 fs of the record before it the same analysis gave HD2 figures
2% lower (36.19 uV at tt), which the comparison below uses.

By hand, vgs, ron, residual and sfdr are met at every corner, the last two
counting the tracking error alone, and the drawn ``bootswitch`` is 1026.5 um2
against 1500 um2. The ring's larger well costs the analysis 0.0002 VDD of
Vgs after Cb is resized for it.

Second opinion
--------------

``tests/test_analysis_bench.py`` runs the sampler bench on the schematic at
tt and 1.08 V, once with the drawn sizes and once with the main switch cut
to two fingers, where the tracking error is the largest error, and compares
the analysis of the same sizes. The bench's HD2 is the alias bin of the
second harmonic in the held record. The figures below are from two runs
of the same benches outside the test, on the netlists of commit ed8bc95,
with the record of 32 samples at 15/32 fs of that time.

==================  ==========  ==========  ===========  ===========
figure              drawn,      drawn,      2 fingers,   2 fingers,
                    analysis    bench       analysis     bench
==================  ==========  ==========  ===========  ===========
Vgs (VDD)           0.9214      0.9106      0.9611       0.9516
largest Ron (ohm)   32.99       34.00       148.39       150.81
HD2 (uV)            36.37       42.14       150.82       145.27
==================  ==========  ==========  ===========  ===========

The test holds the Vgs loss (1 - Vgs/VDD) within 25%, Ron within 10% and the
HD2 of the two-finger switch within 25%, so a factor of 2 in Cb, Cpar, the
width or the capacitance on TOP fails it. The analysis sees about 0.011 VDD
less loss than the schematic and about 0.03 VDD less than the extracted
layout, which is the wiring and MIM plate capacitance that its Vgs target
allows for.

After extraction, the second harmonic of the sign-off run on commit 12b7665
(``python3 -m segprim.studies.harmonics`` on its run folders) compares with the
tracking error alone as follows:

=======  ==============  ===============  =====
corner   predicted (uV)  extracted (uV)   ratio
=======  ==============  ===============  =====
tt       36.19           48.38            1.34
ss_hot   40.59           59.71            1.47
ff_cold  31.94           42.10            1.32
ff_hot   25.85           23.27            0.90
fs_hot   29.29           36.82            1.26
tt_hot   33.29           45.81            1.38
=======  ==============  ===============  =====

The rest is the charge of the off bottom switch over the float, which is
even in the input as well (see the leakage section of the datasheet), and
the gate drive that the wiring takes. On the layout before the second delay
inverter was changed (commit 507d448), the main switch opened 2 ns later,
BOT went further below VSS, and the extracted harmonic was 53.37 uV at
ff_hot and 54.02 uV at fs_hot (ratios 2.05 and 1.83). That is why the HD2
target is a third of the residual row.

Charge per cycle
----------------

At tt the analysis counts 165.4 fC per cycle, 1.65 uA at 10 MS/s (commit
cf3dd6f): 82.3 fC for the boosted node (58 fC of it the main gate), 69.7 fC
for the clock nodes inside the cell (25 fC on the inverted clock and 20 fC
on the delayed clock, which now drives the second ground device) and
13.5 fC for the clock inputs. The boosted node's share is what the precharge device returns
from VDD each cycle. A run of the sampler bench with the drawn sizes on the
schematic at tt (commit ed8bc95) measures 81.4 fC through it, and the
second-opinion test holds the two within 25%.

On the layout before the second delay inverter was changed (commit
507d448), the sampler bench measured 3.71 uA on the schematic and 5.39 uA
after extraction at tt. Saving the current of every PMOS in the schematic
run showed where the rest went: 210 fC per cycle through the pull-up of the
pass device gate (``xpgate_up``). When CLK falls, it turns on while the main
gate is still high, and the gate follower (``xpgate_follow``) still
connects ``pgate`` to the bottom of Cb, which the inverted clock has just
grounded. Three changes aimed at that current were tried on the schematic
at tt (exploratory runs with the sizes or the netlist edited, not
committed):

==========================================  ============  =============
change                                      clock (uA)    Vgs (VDD)
==========================================  ============  =============
none                                        3.71          0.9106
pass gate pull-up 0.5 um long               3.32          0.9114
pass gate pull-up gated by the main gate    3.75          0.9116
gate follower 1 um long                     2.93          0.9047
both lengths                                2.87          0.9055
==========================================  ============  =============

A longer pull-up moves the current into the precharge and pass devices,
because the pass device then stays on while the gate discharges. Gating
the pull-up by the main gate does the same. A longer follower cuts the
crossing current but adds its gate to the boosted node and costs 0.006 VDD
of gate drive. None of them was adopted.

The change that the device voltage test required, a normal second delay
inverter, discharges the main gate about 2 ns earlier and so shortens that
crossing current: 2.35 uA on the schematic at tt (exploratory run before
the commit) and 3.05 to 3.91 uA after extraction over the six corners
(sign-off run on commit ed8bc95), and 2.97 to 3.56 uA with the second
ground device and the shorter first delay NMOS (sign-off run on commit
12b7665). The clock-current stretch row (1.0 uA) stays out of reach with
this circuit, because the charge that the analysis counts is 1.65 uA by
itself. The row stays on the open items with its best
figure.
