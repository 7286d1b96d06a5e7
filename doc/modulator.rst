Modulator
=========

The modulator closes a second-order, single-bit, switched-capacitor loop
around the signed-off sampler. It runs at 10 MS/s from one supply of
1.08 V to 1.32 V with an oversampling ratio of 128, so the band is 0 to
39.0625 kHz. Two delaying integrators in the Boser-Wooley form take the
sampler's charge and the charge of their own DAC capacitors in the transfer
phase, and a clocked comparator decides on the second integrator's output
and holds the bit for a period. Its specification is the locked
``signoff/modulator.limits.toml``: an SNDR of at least 74 dB in the band for
the 0.8 Vpp input at 0.6 V, at most 300 uA from VDD, the references and the
bias input, at most 40,000 um2, a comparator offset within 30 mV at three
sigma over 40 seeds, and a comparator that resolves 1 mV.

Every figure below is printed by ``make system`` (``python3 -m
segprim.modulator.system``, the behavioural model of
``segprim.modulator.model`` with the sizes of ``segprim.modulator.system``)
on the commit that adds this document, unless another run is named. The
amplifier and both integrators are drawn and characterised after extraction
(sections Amplifier and Integrators); the DAC's select logic, the clock
generator, the comparator and the top cell are not built yet.

Behavioural model
-----------------

``segprim.modulator.model`` runs the loop in numpy, sample by sample, in
full scales of the DAC (the bit is +1 or -1)::

    x1[n+1] = p1 x1[n] + g1 s(a1 (u[n] - b1 v[n]))
    x2[n+1] = p2 x2[n] + g2 s(a2 (x1[n] - b2 v[n]))
    v[n]    = +1 if x2[n] > offset - v[n-1] hysteresis / 2, else -1

with a1 = a2 = 0.5 and b1 = b2 = 1. The finite OTA gain A at a feedback
factor beta sets the pole p = 1 - (1 - beta) / (A beta + 1) and the gain
factor g = A beta / (A beta + 1), each with an integrator gain error on top.
``s`` is the settling of one transfer: linear over a given number of time
constants, and slewing at a given step a transfer once the step is larger
than the slew rate times the time constant. The input carries a static
nonlinearity (a second and a third-order term) and white input-referred
noise, from a fixed seed. A state that passes 50 full scales ends the run,
which is then reported as a loop that has lost control and not as a low
SNDR. The input-feedforward form (x2 += a2 x1, comparator on
x2 + c1 x1 + u, with a1 = a2 = 1 and c1 = 2) is in the same model.

The SNDR is taken from a periodic-Hann-windowed FFT of 65536 bits with a
coherent input on an odd bin. The signal is its bin and one on either side,
the band runs from bin 2 to bin 256 (fs / 2 OSR), and DC and its neighbour
are left out. The model is held by its tests to a second, plainer loop
written in the test, within 0.5 dB at 0.5 and 0.7 of full scale, and to
within 1 dB of the design review's figures (Boser-Wooley, 65536 points,
Hann window, 69.5 to 69.7 dB at 0.5 to 0.7 of full scale at OSR 64 and 84.4
to 85.9 dB at OSR 128). The SQNR of a single-bit loop moves by 1 to 2 dB
with the position of the tone, so every cost below is taken on the mean
SNDR over four tones at 0.1, 0.2, 0.5 and 0.8 of the band edge.

Form of the loop
----------------

At the input level of the sampler (0.653 of full scale, below), the two
forms compare as follows. The peaks are the largest first and second
states over their first coefficients, which is what the integrating
capacitors must hold.

===============  ==========  ==========  ============  =============  ==============
form             mean SNDR   peak of     peak of       cost of OTA    cost of two
                 (dB)        x1 / a1     x2 / a1 a2    gain 100 (dB)  time constants
===============  ==========  ==========  ============  =============  ==============
Boser-Wooley     84.96       3.03        5.33          0.73           -1.60
feedforward      84.73       1.81        4.41          0.43           -1.39
===============  ==========  ==========  ============  =============  ==============

Both forms give the same SQNR and nearly the same sensitivity to the OTA's
gain and settling; a cost within about 1 dB either way is inside the spread
of the ideal loop over tones. The feedforward form would let the first
integrator swing 1.7 times less, and so its feedback capacitor be 1.7 times
smaller. It needs, however, a passive sum at the comparator of the two
states and of the input, and so a second capacitor that samples VIN beside
the signed-off sampler and loads its input, and the sum attenuates the
comparator's input. The Boser-Wooley form is chosen. Its first integrator's
swing is met by a larger feedback capacitor (below), which the area budget
holds, and the comparator sees the second integrator's output directly.

Charge equation and levels
--------------------------

In track, the top plate of Cs is at VIN and its bottom plate (BOT) at VSS,
the Metal5 bottom plate of Cs (Cp, about 80 fF to substrate) is at VSS, and
the far plate of Cdac sits at Vmid. In the transfer, TOP joins VCM, BOT and
Cp sit at the summing node Vx, and the far plate of Cdac goes to VREFP or
VREFN by the held bit. The charge that enters the first integrator's
summing node is::

    Q = Cs (VIN - 0) - Cs (VCM - Vx) + Cp (Vx - 0) - Cdac (Vref - Vmid)

With VCM = 0.6 V + Vx (1 + Cp / Cs), the constant charge that BOT carries
because it samples against VSS and the charge Cp Vx of the Metal5 plate both
cancel, and::

    Q = Cs (VIN - 0.6 V) - Cdac (Vref - Vmid)

Full scale is the input amplitude whose charge equals Cdac (VREFP - VREFN)
/ 2. Ch lies from TOP to VSS, so its charge Ch (VCM - VIN) each cycle is
drawn from VCM and does not enter the summing node; VCM's source must
supply it. The unit test of ``segprim.modulator.system.first_charge`` holds
the equation to the hand figures Cs x 0.3 V - Cdac x 0.35 V at VIN = 0.9 V
with the bit high and its negative at 0.3 V with the bit low, and to zero at
VIN = 0.6 V plus full scale.

==========  ========  ===================================================
level       value     reason
==========  ========  ===================================================
Vx          0.3 V     input common mode of a PMOS input pair at 1.08 V;
                      keeps BOT near VSS in the transfer
VCM         0.922 V   0.6 V + Vx (1 + Cp / Cs)
VREFP       0.9 V     passed by a PMOS switch at 1.08 V
VREFN       0.2 V     passed by an NMOS switch
Vmid        0.55 V    reset level of Cdac's far plate
==========  ========  ===================================================

===========  ==========  ================================================
capacitor    value       made of
===========  ==========  ================================================
Cs           1089.2 fF   the sampler's, 4 units of 13.42 um
Ch           544.6 fF    the sampler's, 2 units
Cdac1        1906.0 fF   7 units, 1.75 Cs
Cf1          6807.3 fF   25 units
Cs2          544.6 fF    2 units
Cdac2        305.0 fF    b2 = 1: 2 Cs2 k1 / (VREFP - VREFN)
Cf2          1089.2 fF   4 units
===========  ==========  ================================================

Full scale is 0.6125 V, so the 0.4 V input is 0.653 of full scale, where
the loop is far from overload. The first integrator's output moves
0.196 V for each normalised unit of x1, and its largest excursion at the
input level is 0.297 V from its mid level, against the OTA's output range
of 0.3 V. The second integrator moves 0.196 V a unit and peaks at 0.261 V.
The feedback factors in the transfer, with 200 fF of OTA input
capacitance, are 0.675 and 0.509. Each reference delivers
Cdac1 x 0.35 V, 0.67 pC, on the cycles whose bit selects it.

Block budgets
-------------

Each non-ideality was swept alone in the model at the input level, and its
budget is set where its cost is under 1 dB and below the point where the
cost starts to rise. The costs (mean SNDR over four tones against the ideal
84.96 dB) at the budget and at the next harsher value are:

==========================  ===========  =========  ==============  =========
non-ideality                budget       cost (dB)  harsher value   cost (dB)
==========================  ===========  =========  ==============  =========
OTA dc gain                 1000         -0.47      100             0.73
linear settling             5 tau        -0.80      2 tau           -1.60
slew, units a transfer      4            -0.14      2               3.50
integrator gain error       +5%          1.07       +10%            2.48
comparator offset           0.15 units   -0.11      0.5 units       0.00
comparator hysteresis       0.03 units   0.56       0.1 units       3.07
input second-order term     5e-5         -0.36      1e-4            0.68
input third-order term      5e-5         -0.31      3e-4            0.81
==========================  ===========  =========  ==============  =========

Costs between about -1.7 and +1.1 dB are within the spread of the ideal
loop over tones and patterns, so these sweeps resolve a budget only where a
cost clearly rises (slew, hysteresis, second-order term). The linear
settling error is a gain error of the integrator, which a single-bit loop
tolerates, and the comparator's offset is shaped out of the band. In the
units of each block, the budgets are:

====================================  =======================================
block budget                          value
====================================  =======================================
OTA dc gain                           at least 60 dB
OTA unity-gain frequency              at least 26.2 MHz (5 time constants in
                                      the 45 ns transfer at beta = 0.675)
OTA slew rate                         at least 17.4 V/us
OTA output range                      0.3 V either side of its mid level
integrator gain error                 within 5%
comparator offset                     within 29.4 mV (the row allows 30 mV)
comparator hysteresis                 under 5.9 mV
comparator decision                   within 46 ns from strobe to bit
nonlinearity of the input charge      HD2 under 6.5 uV, HD3 under 2.1 uV
reference source and switch           at most 3.4 kohm, for 0.1% DAC settling
====================================  =======================================

The integrator benches fit four more terms of each integrator (section
Integrators): the input's feedthrough, which the loop sees as the first
integrator's output moving during the second one's transfer; the previous
bit's part of the DAC's charge (memory); the part of the previous step that
the amplifier finishes in the next transfer (tail); and the bit times the
previous bit (transition), which is not linear in the bitstream. The model
carries each on one integrator at a time. Its costs are taken on the loop
with every budget above at its limit and the noise, against 76.58 dB, as the
mean over the four tones and three noise seeds, because one noise record
moves the mean by about 0.5 dB from one small change to the next. Each
budget is a swept value at which both signs cost under 0.5 dB and the next
harsher value costs more, except integrator1's feedthrough, which costs
nothing that the sweep resolves up to 0.3 and takes the same 0.1 as
integrator2's (``python3 -m segprim.modulator.system --terms``, which
``make system`` runs, 3.5 CPU-minutes):

===========  ===========  ===========  ==============  ===========
term         integrator   budget       cost at budget  next value,
                                       (dB, + and -)   cost (dB)
===========  ===========  ===========  ==============  ===========
feedthrough  1            0.1          -0.04, -0.16    0.3, -0.06
feedthrough  2            0.1          -0.27, 0.12     0.3, 1.11
memory       1            0.1          0.15, -0.28     0.3, 3.71
memory       2            0.1          0.24, 0.06      0.3, 2.20
tail         1            0.03         0.08, -0.22     0.1, 0.56
tail         2            0.03         0.16, -0.16     0.1, 0.84
transition   1            1e-4         0.23, 0.19      2e-4, 1.04
transition   2            5e-3         -0.00, 0.18     1e-2, 0.65
===========  ===========  ===========  ==============  ===========

The feedthrough is taken over the signal gain (Cs / Cf), and memory,
tail and transition as fractions of the DAC's own charge for one bit or of
the previous step. The memory and the feedthrough are linear and move the
noise transfer function only a little, so their budgets are wide. The first
integrator's transition term adds a charge that follows the density of bit
changes, which depends on the input level, so it acts as distortion at the
input and costs 1 dB at 2e-4. In the units that the
benches print, the budgets are a feedthrough within 1.6% of the input's move
at integrator1's output and 5% at integrator2's, memory within 10%, tail
within 3%, and transition within 0.01% for integrator1 and 0.5% for
integrator2. Each is a row of ``signoff/modulator.toml``.

The sampler's residual of 31 to 60 uV (datasheet) is read with the input
near fs/2, where the tracking error is largest. That error grows with the
input frequency, so at an input inside the band it is more than a hundred
times smaller. The HD2 budget of 6.5 uV therefore applies to the sampler at an
in-band input, which the loop bench of the next step measures.

Noise
-----

The kT/C noise of Cs and of Cdac1, each sampled twice a cycle, referred to
the input and taken over the band at 125 C, is 14.73 uV rms: 8.88 uV from
Cs and 11.75 uV from Cdac1 (2 kT Cdac / Cs^2 over OSR). The second
integrator's noise is shaped by the first integrator and left out. With
35 uV rms of in-band input-referred OTA noise, the total is 37.97 uV rms,
inside the plan's 40 uV.

With every budget above at its limit and that noise, the model predicts a
mean SNDR of 76.66 dB, 2.66 dB above the row. Adding 15.97 uV of
quantisation noise (the ideal 84.96 dB) and the 37.97 uV of noise in power
by hand gives 76.73 dB. The model itself has no corner, so the budgets are
the figures that each block must meet at its own worst corner, and this
prediction is the worst case of the loop.

Clock plan
----------

Times are in ns from the rise of CLK, within the 100 ns period, and every
edge takes 1 ns. The sampler's timing is kept as signed off: CLK is high
for 50 ns, CLKP falls 1 ns before it, and the transfer starts 2 ns after CLK
starts to fall, well inside the 20 ns that the sampler allows.

==============  =====  =====  ================================================
clock           rise   fall   job
==============  =====  =====  ================================================
CLK             0      50     track of the sampler; the second integrator
                              samples the first
strobe          2      4      the comparator decides on the second
                              integrator, settled at the end of the transfer
CLKP            0      49     the bottom-plate switch; its fall is the
                              sampling instant
transfer_early  52     97     the bottom-plate side of every transfer switch
                              opens first
transfer        52     98     both integrators take their charge; the DAC
                              connects Cdac by the held bit
==============  =====  =====  ================================================

The transfer leaves 1 ns after the fall of CLK ends and 1 ns before the
next rise of CLK starts, so neither edge overlaps the other phase. The
comparator has from its strobe at 2 ns until the transfer at 52 ns, less
the DAC's logic, for its decision.

Amplifier
---------

The cell ``ota`` (``segprim.modulator.ota``) is the amplifier of the first
integrator, and ``ota2``, the same circuit with a smaller compensation
capacitor, that of the second. Its input common mode is Vx = 0.3 V, so the input pair is
PMOS; its output rests at 0.55 V (VMID) and must stay within 6 dB of its
peak gain 0.3 V either side. At 1.08 V an NMOS of sg13_lv needs about 0.2 V
of drain-source voltage before its output resistance rises (exploratory
single-device operating points at tt, lengths 0.5 to 8 um, not kept in the
repository: gm/gds is 20 to 41 at 0.3 V and 1.5 to 4.3 at 0.1 V), so a
single cascoded stage cannot swing 0.6 V. The amplifier
is therefore a folded-cascode first stage driving a class-A PMOS output
stage:

* input pair ``input`` (PMOS 40/1 um each, centroid matched pair), tail
  ``tail`` (PMOS 16/1 um, 20 uA);
* NMOS sinks ``sink`` (40/4 um each, abba matched pair, 25 uA) and NMOS
  cascodes ``cascode_n`` (8/0.5 um), which carry 15 uA each;
* PMOS cascodes ``cascode_p`` (16/0.5 um) and the PMOS cascode mirror
  ``load`` (8/1 um each, abba matched pair, gates on the diode side X);
* output ``out_p`` (PMOS 64/0.5 um) and its sink ``out_n`` (NMOS 96/4 um,
  60 uA by its mirror ratio, 69 uA at tt);
* compensation Cc = 0.801 pF (four cap_cmim of 11.5 um) from OUT to F2, the
  source of the output-side NMOS cascode (cascode compensation);
* bias from IBIAS = 5 uA into a diode (``bias_n``, 8/4 um, three devices
  that also pull BP1 and BP2), a PMOS diode for BP1 (``bias_p``, 4/1 um,
  whose twin feeds BN2), a PMOS diode of 2/1 um for BP2 and an NMOS diode of
  0.5/2 um for BN2.

Hand analysis
~~~~~~~~~~~~~

By cascode compensation the first stage's current into Cc sets the
unity-gain frequency, f_u = gm1 / (2 pi Cc), and the loop's crossover is
beta f_u with beta = Cf1 / (Cf1 + Cs + Cdac1 + Cp + Cin) = 0.675. Five time
constants in the 45 ns transfer need a crossover of 17.7 MHz at the worst
corner, so with Cc = 0.8 pF gm1 must be at least 2 pi x 17.7 MHz x
0.8 pF / 0.675 = 0.132 mS; with a margin of 1.45 for the hot corners and
extraction, gm1 = 0.19 mS. A PMOS of 40/1 um at 10 uA is in weak inversion
(gm/Id about 18, Vsg about 0.46 V), and its 40 um2 of gate keeps its
flicker noise low. The tail is 2 x 10 uA. The output stage needs
its pole gm11 / CL well above the crossover: CL is Cf1 in series with the
summing node's 3.28 pF plus the Metal5 plate of Cf1 (about 0.5 pF), about
2.7 pF, so gm11 = 0.97 mS (69 uA at tt) puts it near 57 MHz. The
cascode branches carry 15 uA so that the NMOS cascode's gm (0.27 mS) keeps
the loop gain from rising back above 1 between 30 and 70 MHz, which it did
with 5 uA (a flat loop gain of 1.1 to 1.2 over that range and a second
crossover at about 75 MHz with negative phase margin, in the schematic at tt
on the way here). The output devices run at low current density so that the
gain stays within 6 dB of its peak from 0.21 to 0.87 V at 125 C.

``python3 -m segprim.modulator.ota_analysis`` solves the schematic at dc with
OUT at 0.55 V and takes gm and gds of the output-side devices:

    A0 = gm1 Rout1 gm11 (ro11 || ro12),
    Rout1 = [gm6 ro6 (ro4 || ro2)] || [gm8 ro8 ro10]

At tt it gives 40.49 dB for the first stage and 30.58 dB for the second,
71.07 dB in all, f_u = 38.60 MHz and a crossover of 26.06 MHz. The ota bench
on the same schematic reads 73.55 dB, 39.43 MHz and 25.30 MHz
(``tests/test_ota.py`` holds them within 3 dB and 30%, which a factor of two
would break). The PMOS load mirror runs at 0.12 V drain-source (gds 77 uS),
near the edge of saturation; the cascode above it still leaves the first
stage 40 dB. For the noise, the hand figure is the first stage's thermal
floor, 2 x 4 k T gamma (gm1 + gm4 + gm10) / gm1^2 with gamma = 2/3: 19.3
nV/sqrt(Hz) at tt. The ota bench's noise from 3 to 4 MHz, where the flicker
noise has mostly faded, reads 24.2 nV/sqrt(Hz) (27.6 from 1 to 2 MHz), and
the test holds the ratio between 0.5 and 1, since the hand figure leaves out
the cascodes and excess noise. This checks the bench's referral of the noise
to the input; the in-band figure, which flicker noise sets, has no hand
figure.

The ota bench
~~~~~~~~~~~~~

``build/benches/ota.sp`` (``segprim.modulator.otabench``) opens the
amplifier at its inverting input: a 1 MH inductor closes the loop at dc
through a level shift, so that OUT sits at 0.55 V and INN at the input
level, and a 1 F capacitor drives INN from the ac source. OUT carries the
first integrator's load in its transfer: Cf1 to the summing node, which has
Cs + Cdac1 + Cp + 200 fF to ground, and the Metal5 plate of Cf1 (7.3% of
it) to ground. The post script ``segprim.modulator.otapost`` reads the gain
at 10 Hz, the frequency at which the open-loop gain falls through 1, the
highest crossover of the loop gain (the voltage of the summing node over
INN) and its phase margin, and the output range from the gain at 10 Hz at
operating points of OUT from 0.05 to 1.05 V in 50 mV steps, interpolated
where the gain crosses half its peak. The deck prints the current from VDD
(IBIAS is drawn from it), the input-referred noise from 152.6 Hz to
39.0625 kHz of a ``.noise`` run, and the offset. ``ota_dc.sp`` is the same
deck with only the operating point, for the 40 mismatch samples of the
offset. A dc sweep of the level shift in place of the operating points read
the gain from the step of INN between levels; it jumped between solutions
and was dropped.

Figures after extraction (``signoff run signoff/modulator.toml``, rc
extraction, on the tree of commit abeb1f3; the two-core ``.ci/run`` of
commit 52b20f9 printed the same figures to every digit):

=============  ======  ======  =======  ======  ======  ======  ========
figure         tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot  row
=============  ======  ======  =======  ======  ======  ======  ========
gain (dB)      73.32   71.29   74.33    68.44   71.14   70.50   >= 60
f_u (MHz)      40.25   31.40   49.28    35.34   32.89   33.58   >= 26.2
loop (MHz)     25.28   19.83   30.85    21.44   20.50   20.73   >= 17.7
margin (deg)   67.01   69.52   64.69    68.66   69.25   69.01   >= 60
range low (V)  0.161   0.209   0.128    0.214   0.209   0.210
range high     0.891   0.866   0.906    0.873   0.867   0.869
swing (V)      0.341   0.316   0.356    0.323   0.317   0.319   >= 0.3
noise (uV)     22.17   28.24   17.77    26.03   27.58   27.15   <= 35
current (uA)   142.71  141.73  144.48   145.02  143.81  143.32  <= 150
=============  ======  ======  =======  ======  ======  ======  ========

The offset over 40 fixed-seed mismatch samples at tt runs from -2.55 to
3.67 mV at three sigma about its mean (row: within 20 mV, a tenth of the
0.21 V between the input's peak and full scale). The worst corner is ff_hot
for the gain (68.44 dB), ss_hot for the crossover (19.83 MHz), the swing
(0.316 V) and the noise (28.24 uV), and ff_cold for the phase margin
(64.69 degrees). The current row allots each of the two amplifiers half of
the modulator's 300 uA; both cells draw about 143 uA, which leaves the
comparator, the clocks and the references about 14 uA, so the modulator's
current row is at risk.

``ota2``, integrator2's amplifier, is the same circuit with Cc = 0.50 pF (two
units of 12.86 um). With 0.8 pF its loop crossed over at 0.754 of
integrator1's (the ratio of the feedback factors, 0.509 / 0.675): 15 MHz at
ss_hot, four time constants, and integrator2 settled to 0.49 to 3.05% of its
largest step (first run of this section's benches). With 0.40 pF (two units of
11.5 um) its phase margin was 58.16 degrees at ff_cold after extraction;
0.50 pF meets every row. Its bench, ``ota2.sp``, loads it as integrator2's
transfer does: Cf2 to the summing node, Cs2 + Cdac2 + 200 fF from there to
ground, and the Metal5 plate of Cf2 on OUT. Its gain, range, current and
operating point are those of the ota; its noise and offset reach the input
divided by the first integrator's gain, so they have no rows. Figures after
extraction (``signoff run`` on the tree of commit 72b2c12, and the same to
every digit in the two-core ``.ci/run`` of commit 52b20f9):

=============  ======  ======  =======  ======  ======  ======  ========
ota2           tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot  row
=============  ======  ======  =======  ======  ======  ======  ========
f_u (MHz)      53.03   42.71   63.20    46.84   44.34   44.99   >= 34.8
loop (MHz)     27.95   22.15   33.77    23.75   22.83   23.03   >= 17.7
margin (deg)   67.73   70.10   65.65    69.55   69.92   69.77   >= 60
=============  ======  ======  =======  ======  ======  ======  ========

The f_u row of ota2 is 17.7 MHz over its feedback factor. The cell ``ota``
is 165.64 x 47.48 um (7871 um2 in signoff's figure), ``ota2`` 168.36 x
47.48 um (8000 um2): two rows of
ringed primitives, NMOS below and PMOS above one channel of 26 Metal3 tracks,
each terminal brought to its track by one Metal4 line
(``segprim.blocks.channel``), and Cc right of the rows. The channel has
room for an integrator's nets, which carries it on to the left.

Integrators
-----------

``integrator1`` and ``integrator2`` (``segprim.modulator.integrator``) each
hold the ``ota`` cell, their capacitor arrays and their switches:

* integrator1: BOT to SUM (NMOS 10/0.13 um, transfer_early), TOP to VCM
  (transmission gate, PMOS 10/0.13 um and NMOS 5/0.13 um, transfer), the
  near plate of Cdac1 to SUM (transfer_early) and to VX (CLKP), its far plate
  to VREFP (PMOS, DPB) and VREFN (NMOS, DN), each 5/0.13 um, and to VMID
  through a transmission gate of 40/0.13 um each side (CLK); Cf1 (50 units) and Cdac1 (14 units) of half the sampler's
  Cs unit (10.5 x 8.55 um, 136.2 fF) in one common-centroid array with a ring
  of 36 dummies on VDD;
* integrator2 (holding ``ota2``): IN to A (CLK), A to VMID (transfer) and
  the DAC's far plate to VMID (CLK) through transmission gates of 20/0.13 um
  each side, B to VX (CLKP) and to SUM (transfer_early) and the other DAC
  switches at 2/0.13 um NMOS and 4/0.13 um PMOS; Cs2 (4 units) and Cf2 (8
  units) in one array with its ring of dummies, Cdac2 as two units of
  10.5 x 9.58 um (305.0 fF) in an array of its own with a ring.

The summing-side plate of each capacitor is the TopMetal1 plate. DPB and DN
are the selects that the dac block (next step) makes from the held bit and
the transfer phase. SUM is a port, for the benches' reset. Both cells are
DRC and LVS clean in ``signoff run``. They are large: integrator1 is
209.90 x 170.78 um and integrator2 214.96 x 167.37 um (35733 and 35867 um2
in signoff's figures), against 40,000 um2 for the whole modulator. The
arrays lie above the rows and the ota, stacked, and the bounding box holds
much empty room; a floor plan that fills it is the top cell's work, and the
area row stays on signoff/pending.

The integrator benches
~~~~~~~~~~~~~~~~~~~~~~

``build/benches/integrator1.sp`` and ``integrator2.sp``
(``segprim.modulator.intbench``) run each integrator, extracted with
capacitances only, through the clock plan of the system design. A reset
holds SUM at VX and OUT at VMID for 40 ns, and one period at the input's
reference level follows, whose transfer is not judged. Then come 64
transfers of a fixed-seed pseudo-random sequence (seed 24), steps down
until the largest step fits, and the largest step (input at its top with
the bit low) with a transfer 300 ns long. Each level of the sequence is
drawn uniformly over the input range and held for one to three periods. The bit is the one that keeps the planned state nearest 0.55 V,
as a comparator in the loop would give it, except that one transfer in
three takes the other bit where the state then stays within 0.24 V, so the
record holds runs of equal bits beside alternations and neither bit
follows from the state alone. The inputs are:

===========  ===============  ==============================================
integrator   range            move
===========  ===============  ==============================================
integrator1  0.2 to 1.0 V     VIN at 75 ns, while the sampler holds, into the
                              drawn cs_array with the sampler's two switches
                              as fixtures (conductances of 10 mS that follow
                              their clocks)
integrator2  0.25 to 0.85 V   IN from the start of the transfer on an
                              exponential of 7.9 ns, as integrator1's output
                              settles in the loop
===========  ===============  ==============================================

integrator2's DAC moves its state 4.8 to 5.6 mV more on bit 0 than the
ideal change at the six corners (below), which would walk the state out of
the amplifier's range within the record, so its plan of bits takes 5.3 mV
for bit 0. The levels come through 200 ohm each, and each run is one
ngspice thread that writes OUT, SUM, the input and the DAC's far plate to
a binary raw file. Both benches integrate by the trapezoidal rule at
reltol 1e-5 and trtol 30, integrator1 with a largest step of 1 ns and
integrator2 of 2 ns (section Run time, below).

``segprim.modulator.intpost`` reads the raw file with spicelib, refusing a
missing file, a missing vector, a value that is not finite and a time axis
that does not rise. The state is the voltage across the feedback
capacitor, OUT less SUM (plus VX), read in each track phase 45 ns after the
period starts, since its charge is what the next transfer adds to. Each of
the 66 judged transfers (all but the first and the long one) is fitted by
least squares:

======================  ===================================================
figure                  term, in volts at the output
======================  ===================================================
gain_error_pct          the ideal change (the design's capacitors at the
                        bench's levels), its coefficient less one
offset_high_mv,         an offset for each bit, the DAC levels' own
offset_low_mv           constants
leak_pct                1 - p, on the state's distance from 0.55 V
feedthrough_pct         the input's move between the two reads around the
                        transfer, as a part of the move
memory_pct              the previous bit, as a part of the DAC's change for
                        one bit
tail_pct                the previous transfer's ideal change, the part that
                        the amplifier finishes in this transfer
transition_pct          the bit times the previous bit, as a part of the
                        DAC's change for one bit
step_state_pct_v,       the ideal change times the state before it, and
step_square_pct_v       squared, per volt: the amplifier's settling
input_square_pct_v,     the input's distance from its reference squared and
input_cube_pct_v2       cubed, referred to the input through Cf / Cs
======================  ===================================================

The first seven terms are linear in the input and the bitstream, the
transition term is not, the next two are the amplifier's settling, which
loses a part of each step that grows with the step and the output level,
and the last two the input's second and third order. Each coefficient and
its standard error are printed. The four last terms are fitted with the
others because, left out, they are taken up by the transition term, whose
regressor follows the size of the step and the input's level. On the
extracted integrator1 at ff 125 C (the sign-off run below) the transition
term reads 0.0049 +- 0.0084% with none of them, 0.0111 +- 0.0081% with the
amplifier's two, and -0.0022 +- 0.0062% with all four. The split between
the step squared and the input squared is the fit's, since both hold the
input's part of the step, and neither has a second opinion yet.
nonlinearity_uv is the largest departure from the fit of the named terms
without those four, referred to the input through Cf / Cs, so it keeps
what they add, and nonlinearity_rest_uv is what they leave. On the same runs ``nonlinearity_committed_uv`` gives the
departure from the committed fit of the staircase bench (gain, leak and the
bit offsets alone), so the table shows what the change of fit moved.
settling_pct is how far the state still moves in the long transfer after
the instant at which a normal transfer ends, over the whole step, and
strobe_error_mv the largest distance of OUT from the state in the
comparator's strobe window, 2 to 4 ns into each period.

Each new term has a second opinion that does not come from the fit:

* the feedthrough is held, sign included, within 30% of -C / Cf, or within
  three of the fit's standard errors where C is too small to judge, with C
  the extracted capacitance from the nets that carry the input in track to
  SUM, read from the run folder's netlist: TOP for integrator1 (0.19 fF,
  -0.0028%), IN and Cs2's bottom plate A for integrator2 (3.48 fF,
  -0.319%);
* the memory is held in the same way to what the DAC's far plate leaves at
  its reset level, read after every transfer as CLKP starts to fall and the
  near plate is let go: a far plate left delta_p above its level after
  VREFP and delta_n after VREFN, on average, gives -100 (delta_p - delta_n)
  / (VREFP - VREFN) percent. The far plate is read in the bench's own run
  and not in a second simulation of the reset alone, so that one post
  script holds both figures at each corner, and it is read after every
  transfer of the sequence, whatever the input.

The rows ``*_feedthrough_opinion`` and ``*_memory_opinion`` carry them. The
tests plant each coefficient on a made-up record and read it back, and the
checks fail with the coefficient doubled, with its sign swapped, and at
1.35 and 0.65 times the second opinion, and pass at 0.75 and 1.25 times.
The tail, the amplifier's terms and the input's square and cube have no
second opinion.

The state is read across Cf because OUT alone moves with SUM through the
track phase. As each track phase starts, the far plate returns from the
reference to VMID and drags the floating near plate with it, and the near
plate's charge, about 0.67 pC, then flows into VX through its reset switch.
SUM and OUT follow VX and the near plate (82 fF from the near plate to SUM)
for about 20 ns, and the amplifier's inner nodes settle after that. In a
short run of an earlier form of this bench on the extracted integrator1 at
tt, OUT and SUM still moved together by about 70 uV between the read and
CLKP's fall while OUT less SUM moved by 4 uV. Read from OUT alone, as the
staircase bench read it, the records of the sign-off run below give
integrator1 a memory of 0.096 +- 0.006% at tt and 0.290 +- 0.020% at
ss 125 C, near the 0.11% and 0.36% of a DAC step that the design review's
refit of the staircase found (finding 24), against 0.006 +- 0.004% and
0.017 +- 0.012% across Cf. The same transient sets most of
strobe_error_mv, 24 to 42 mV on integrator1 and 15 to 18 mV on
integrator2, against the comparator's hysteresis budget of 5.9 mV. It
reaches the comparator in the loop, where the strobe falls in this window,
so the clock plan's strobe (design review, finding 23) has to keep its
decision out of the first 20 ns of the track phase, or the DAC has to
return its far plate without a step on VX.

Figures after extraction (capacitances only; ``signoff run`` on the tree of
the commit that adds these tables, and the same figures in its two-core
``.ci/run``; the standard errors are those of the fit):

=====================  ========  ========  =======  ========  ========  ========  ===========
integrator1            tt        ss_hot    ff_cold  ff_hot    fs_hot    tt_hot    row
=====================  ========  ========  =======  ========  ========  ========  ===========
gain error (%)         -0.197    -0.238    -0.182   -0.409    -0.300    -0.329    +-5
offset, bit 1 (mV)     -0.126    0.232     -0.292   0.185     0.137     0.112
offset, bit 0 (mV)     0.421     0.858     0.243    1.096     0.892     0.887
leak 1 - p (%)         0.0095    0.0135    0.0077   0.0224    0.0150    0.0172
feedthrough (%)        -0.0029   -0.0036   -0.0022  -0.0084   -0.0061   -0.0050   +-1.6
memory (%)             0.0058    0.0167    0.0040   0.0147    0.0101    0.0177    +-10
its standard error     0.0043    0.0115    0.0045   0.0162    0.0128    0.0135
tail (%)               0.0006    0.0086    -0.0034  0.0135    0.0088    0.0097    +-3
transition (%)         0.0015    -0.0018   -0.0002  -0.0022   -0.0022   -0.0017   +-0.01
its standard error     0.0017    0.0044    0.0018   0.0062    0.0049    0.0052    <= 0.0033
step squared (%/V)     -0.130    -0.829    -0.103   -0.278    -0.631    -0.567
input squared (%/V)    0.065     -0.345    0.028    -0.418    -0.349    -0.401
its standard error     0.019     0.051     0.020    0.072     0.057     0.061
far plate, VREFP (uV)  -0.22     4.04      -1.05    6.43      6.21      4.66
far plate, VREFN (uV)  -0.14     -1.12     0.96     -2.49     -3.77     -1.56
memory from far (%)    0.0000    -0.0007   0.0003   -0.0013   -0.0014   -0.0009
settling (%)           0.052     0.090     0.018    0.015     0.068     0.069     <= 0.67
swing (V)              0.226     0.232     0.228    0.242     0.231     0.231     <= 0.3
nonlinearity (uV)      240       1701      246      1498      1640      1625      <= 6.5
terms left (uV)        195       645       290      808       731       724
committed fit (uV)     286       1846      254      1781      1791      1836
strobe error (mV)      33.2      42.1      24.4     35.8      36.9      39.0
=====================  ========  ========  =======  ========  ========  ========  ===========

=====================  ========  ========  =======  ========  ========  ========  ===========
integrator2            tt        ss_hot    ff_cold  ff_hot    fs_hot    tt_hot    row
=====================  ========  ========  =======  ========  ========  ========  ===========
gain error (%)         0.174     0.216     0.185    0.162     0.181     0.185     +-5
offset, bit 1 (mV)     -0.252    0.288     -0.533   0.072     0.071     0.138
offset, bit 0 (mV)     5.086     5.613     4.808    5.419     5.418     5.473
leak 1 - p (%)         0.0137    0.0152    0.0128   0.0229    0.0166    0.0173
feedthrough (%)        -0.3164   -0.3164   -0.3175  -0.3177   -0.3170   -0.3165   +-5
memory (%)             -0.0013   0.0013    -0.0014  0.0053    0.0026    0.0013    +-10
tail (%)               0.0295    0.0201    0.0316   0.0188    0.0207    0.0218    +-3
transition (%)         -0.0003   0.0005    0.0006   0.0042    0.0023    0.0018    +-0.5
its standard error     0.0012    0.0012    0.0012   0.0020    0.0016    0.0012    <= 0.16
step squared (%/V)     0.016     -0.037    0.013    0.023     -0.002    -0.004
input squared (%/V)    0.037     0.009     0.047    0.031     0.014     0.018
far plate, VREFP (uV)  0.04      1.45      0.04     1.27      1.08      1.09
far plate, VREFN (uV)  0.06      1.42      0.15     1.04      1.12      1.21
memory from far (%)    0.0000    -0.0000   0.0000   -0.0000   0.0000    0.0000
settling (%)           0.104     0.041     0.113    0.056     0.051     0.056     <= 0.67
swing (V)              0.250     0.225     0.262    0.235     0.235     0.232     <= 0.3
nonlinearity (uV)      54        61        56       80        70        45        <= 6.5
terms left (uV)        35        40        37       62        54        40
committed fit (uV)     2242      2352      2258     2274      2321      2298
strobe error (mV)      17.8      17.6      17.4     15.4      15.3      16.7
=====================  ========  ========  =======  ========  ========  ========  ===========

Every row of the named terms and both second opinions hold at the six
corners; the second opinions agree to within 0.6% for integrator2's
feedthrough (-0.316 against -0.319%) and within three standard errors
elsewhere. The far plate returns to within 7 uV of VMID at every corner,
so the DAC of either integrator keeps no memory of the last bit that the
benches resolve: integrator1's memory, at most 0.018%, is within 1.5
standard errors of zero at every corner and under 0.2% of the row's
allowance. No change was made to the DAC, because three runs show
that the memory and transition terms of the staircase's refit came from
how the state was read and fitted and not from the far plate (integrator1
on the netlists of this sign-off run unless named):

* an ideal switch in place of the gate to VMID (``make integrator-extra``):
  memory 0.0071 +- 0.0041% at tt and 0.014 +- 0.011% at ss 125 C, against 0.0058 +- 0.0043% and 0.017 +- 0.012% in the
  bench;
* VX from an ideal source with no resistance, in an earlier form of this
  bench (a prologue of six periods, a 0.5 ns step, the state read from OUT)
  on the same cells: memory 0.0244 +- 0.0052% at tt against 0.0286 +-
  0.0059% with 200 ohm, so the step on VX alone does not set it;
* the state read across Cf in place of OUT: memory 0.006 +- 0.004% at tt
  against 0.096 +- 0.006% from OUT, on the same records.

The transition row holds, -0.0022 to 0.0015% against 0.01%, but its fit
does not resolve the budget at 125 C: the departures that the fit's terms
leave, 645 to 808 uV at the input, give the transition term a standard
error of 0.0044 to 0.0062%, more than a third of the budget, and the row
``integrator1_transition_resolution`` stands on signoff/pending with that
figure. The feedthrough of integrator2,
-0.316%, is the coupling from A to SUM: A follows IN through the track
phase, so the change of IN between two reads reaches SUM wherever IN moves,
and a run with IN moved after the read and before the sample
(``make integrator-extra``) reads -0.333% at tt and -0.331% at ss 125 C.
That run must read near zero and stands as a listed miss in
``signoff/integrator_misses`` with this reason. integrator2's bit-0 offset
of about 5 mV is the same at every corner and acts in the loop as an offset
at the second integrator's input, which the first integrator's gain divides.

The nonlinearity rows are missed by 7 to 262 times. integrator1's figure is
set mostly by the amplifier's settling: at the four corners at 125 C,
where the amplifier is slowest, a loss of -0.28 to -0.83% of the step per
volt of step takes up to 0.2 mV at the output from the largest step of
0.16 V, and the fit's four nonlinear terms take the figure from 1498 to
1701 uV to 645 to 808 uV. The input's square reads -0.35 to -0.42% per
volt at 125 C, which would be an HD2 of about 0.3 mV at the 0.4 V input if
it were the input's own; the loop bench, which reads the distortion of the
loop itself, is the place to tell. On the schematic at tt, in the earlier
form of this bench with the state read from OUT, a linear amplifier of
gain 1e4 in place of the ota took the figure from 272 to 30 uV.
integrator2's figure of 45 to 80 uV stands against 2242 to 2352 uV for the
committed fit, the difference being its feedthrough, and what sets the
rest is not found. Both rows stay on signoff/pending.

The staircase bench that this one replaced, on the tree of commit 854030d,
read nonlinearities of 244 to 1346 uV for integrator1 and 1243 to 1279 uV
for integrator2, the latter being mostly the feedthrough that its fit did
not hold.

Run time
~~~~~~~~

A run of the pseudo-random bench simulates about 70 periods against about
20 for the staircase, and the extracted amplifier, whose wires carry their
resistance, sets the cost of each (about 0.9 ms of one thread for each of
78,000 Newton iterations on integrator1 at tt, nine tenths of it in device
evaluation). The settings were chosen on the extracted integrators at tt
and ss 125 C, one thread each, against the staircase bench's trapezoidal
integration at reltol 1e-5 and a 0.5 ns largest step:

* a 1 ns largest step ran 12% faster and moved integrator1's nonlinearity
  at ss 125 C by 4% and its memory by a third of its standard error; 2 ns
  ran integrator2 a fifth to a third faster and moved each of its
  coefficients by under a third of its standard error, and ran integrator1
  no faster while moving its nonlinearity at tt by 17%, so integrator1
  keeps 1 ns;
* trtol 30 against ngspice's 7 ran integrator1 a fifth faster at tt and a
  third at ss 125 C, and integrator2 a fifth, moving no coefficient by
  more than half its standard error and the nonlinearity by under 5%;
* the sampler's switches as conductances in place of ideal switches ran
  integrator1 8% faster with the same figures within 2%;
* reltol 2e-5 and 4e-5 saved under 10% and gear integration ran 30%
  slower, and neither was taken.

In the two-core ``.ci/run`` the modulator's sign-off run spends 248
CPU-seconds more than with the staircase bench, and the whole run 196 more
(Bootstrapped sampler, section Run time of CI).

Predicted SNDR with the measured blocks
---------------------------------------

``segprim.modulator.system.measured_prediction`` runs the behavioural model
with the worst figure of each built block after extraction (the tables
above) in place of its budget: an OTA gain of 2146, the lower of the
amplifiers' 68.44 dB (2643) and the gain whose leak equals integrator1's
largest measured leak of 0.0224% at a feedback factor of 0.675; 6.79 time
constants of settling, from the worse settling of the two integrators
(0.113%); gain errors of -0.409% and +0.216%; the named terms of each
integrator at the corner where each is largest, feedthroughs of -0.0084%
and -0.318%, memories of 0.018% and 0.0053%, tails of 0.0135% and 0.032%
and transitions of -0.0022% and 0.0042%; and 28.24 uV of OTA noise, which
makes 31.85 uV in all with the kT/C noise as the section Noise refers it.
Slew, the comparator's offset and hysteresis and the input charge's
nonlinearity keep their budgets, because their blocks are not built or not
measured in the band, and the integrators' missed nonlinearity has no term
in the model. The mean SNDR over the four tones is 78.57 dB, and 78.29 dB
with the named terms left at zero, a difference inside the spread of the
model over tones; with every budget at its limit it is 76.66 dB. The
difference is mostly the noise (31.85 against 37.97 uV).

Sign-off
--------

``signoff/modulator.toml`` includes the copy of the locked limits and lists
the cells ``ota``, ``ota2``, ``integrator1``, ``integrator2`` and
``cs_array`` (the sampler's, which integrator1's bench loads), the benches
``ota``, ``ota_dc``, ``ota2``, ``integrator1`` and ``integrator2``, and
their own rows from the block budgets above, with a row for each named term
of the integrator benches, each second opinion, the transition term's
standard error and the benches' swing. ``make test`` runs it after the
sampler's configuration, and it ends with SIGNOFF OPEN: the locked rows
sndr and supply_current wait for the loop bench and the blocks that it
runs, area for the modulator top cell, comparator_offset and
comparator_resolution for the comparator, and the integrators' rows
integrator1_nonlinearity, integrator2_nonlinearity and
integrator1_transition_resolution are missed and stand in
``signoff/pending`` with their figures. signoff takes a pending row only for
a check of the configuration with an item that fails, and a named cell or
bench whose file does not exist is an error rather than an open item, so the
blocks not built yet are named in the reasons of the rows that wait for
them.
