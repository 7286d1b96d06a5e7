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
capacitances only, through the clock plan of the system design: a reset
holds SUM at VX and OUT at VMID for 40 ns, one period after it is not
judged, then a staircase of inputs (0.2 to 1.0 V in 0.1 V steps into
integrator1 through the drawn cs_array with the sampler's two switches as
ideal fixtures; 0.3 to 0.8 V in 0.05 V steps into integrator2's IN), each
with the DAC bit that keeps the ideal state nearest 0.55 V, then the largest
step (input at its top with the bit low), its opposite, and the largest step
again with a transfer 400 ns long. The levels come through 200 ohm each.
``segprim.modulator.intpost`` reads the state in each track phase and fits
each transfer's change to g times the ideal change plus an offset for each
bit and minus (1 - p) times the state's distance from 0.55 V, the
behavioural model's x[n+1] = p x[n] + g u[n]: gain_error_pct is g less one,
leak_pct 1 - p, and nonlinearity_uv the largest departure from the fit
referred to the input through Cf / Cs. settling_pct is how far the output
still moves in the long transfer after the instant at which a normal one
ends, over the whole step. On the rc-extracted integrator1 at tt, with a
staircase of 17 levels, one thread each: gear at reltol 1e-5 read 0.0678%
in 153 s, trapezoidal integration at the same reltol 0.0671% in 114 s;
extraction with capacitances only, trapezoidal, read 0.0774% in 55 s. The
run with gear at 1e-6 was stopped before it ended.

Figures after extraction (capacitances only; ``signoff run`` on the tree
of commit 854030d, and the same figures to every digit in the two-core
``.ci/run`` of commit 52b20f9):

=====================  ======  ======  =======  ======  ======  ======  =======
figure                 tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot  row
=====================  ======  ======  =======  ======  ======  ======  =======
1: gain error (%)      -0.311  -0.310  -0.281   -0.343  -0.241  -0.350  +-5
1: leak 1 - p (%)      -0.028  0.093   -0.009   0.053   0.120   0.065
1: settling (%)        0.076   0.282   0.058    0.302   0.321   0.334   <= 0.67
1: nonlinearity (uV)   415     1346    244      1059    656     1240    <= 6.5
2: gain error (%)      0.743   0.780   0.759    0.719   0.751   0.745   +-5
2: leak 1 - p (%)      -0.008  0.018   -0.010   0.014   0.009   0.010
2: settling (%)        0.138   0.046   0.144    0.070   0.062   0.071   <= 0.67
2: nonlinearity (uV)   1266    1247    1279     1243    1247    1246    <= 6.5
=====================  ======  ======  =======  ======  ======  ======  =======

The behavioural model's settling term is e^-N with N the transfer time over
the loop's time constant, 2 pi f_loop x 45 ns. With the ota bench's
crossover of 25.28 MHz at tt it predicts 0.079% for integrator1, which reads
0.076%; at ss_hot 19.83 MHz predicts 0.37% against 0.282%. For integrator2
ota2's crossover of 27.95 MHz at tt predicts 0.037% against 0.138%, about
four times more: its steps are 0.22 V at the output, a third larger than
integrator1's over a quarter of the load, and it slews for part of the
transfer, which the linear term leaves out. Both meet the row.

The nonlinearity rows are missed by 37 to 207 times. Three runs on the
schematic at tt, with the bench unchanged, tell where the departures come
from (scripts of the session that made them, not kept in the repository):

* with every MOS switch of integrator1 replaced by an ideal switch (50 ohm)
  and the amplifier by a linear one of gain 1e5, the bench reads 0.003 uV
  and a gain error of -0.0014%, so the measurement itself adds nothing that
  matters;
* with the linear amplifier and the MOS switches it read 658 uV against
  737 uV with the ota, so the amplifier did not set the departures; keeping
  one group of MOS switches at a time, the transmission gate that takes
  Cdac1's far plate to VMID gave 269 uV alone, the near-plate switches
  13.8 uV and the gate that takes TOP to VCM 0.005 uV;
* at 0.55 V on a 1.08 V supply both halves of that gate are near their
  thresholds, and at 5 um it did not bring the far plate back to VMID within
  the track phase, so each transfer's charge remembered the bit before it.
  With that gate four times wider, and every other switch still MOS, the
  bench read 18.7 uV.

The gates to VMID are now 40 um wide in integrator1 and 20 um in
integrator2, whose input gate (IN to A, which tracks levels about 0.55 V) is
widened with them. On the schematic integrator1 then reads 145 uV at tt and
272 uV at ss_hot, integrator2 56 uV at ss_hot; after extraction the figures
above are larger, most for integrator2 (about 1250 uV at every corner
against 56 uV on the schematic). Their source after extraction is not
found. The two rows stand on
signoff/pending with their figures. integrator2's departures reach the
modulator's input divided by the first integrator's gain in the band, so
its row is harsher than the loop needs, but it is the budget as written.

Predicted SNDR with the measured blocks
---------------------------------------

``segprim.modulator.system.measured_prediction`` runs the behavioural model
with the worst figure of each built block after extraction (the run of the
tables above) in place of its budget: an OTA gain of 399.5, the lower of the
amplifiers' 68.44 dB (2643) and the gain whose leak equals integrator1's
largest measured leak of 0.120% at a feedback factor of 0.675; 5.70 time
constants of settling, from the worse settling of the two integrators
(0.334%); gain errors of -0.350% and +0.780%; and 28.24 uV of OTA noise,
which makes 31.85 uV in all with the kT/C noise. Slew, the comparator's
offset and hysteresis and the input charge's nonlinearity keep their budgets,
because their blocks are not built or not measured in the band, and the
integrators' missed staircase nonlinearity has no term in the model. The
mean SNDR over the four tones is 78.53 dB, against 76.66 dB with every
budget at its limit; the difference is mostly the noise (31.85 against
37.97 uV).

Sign-off
--------

``signoff/modulator.toml`` includes the copy of the locked limits and lists
the cells ``ota``, ``ota2``, ``integrator1``, ``integrator2`` and
``cs_array`` (the sampler's, which integrator1's bench loads), the benches
``ota``, ``ota_dc``, ``ota2``, ``integrator1`` and ``integrator2``, and their own rows from the
block budgets above. ``make test`` runs it after the sampler's
configuration, and it ends with SIGNOFF OPEN: the locked rows sndr and
supply_current wait for the loop bench and the blocks that it runs, area
for the modulator top cell, comparator_offset and comparator_resolution for
the comparator, and the integrators' rows integrator1_nonlinearity and
integrator2_nonlinearity are missed and stand in ``signoff/pending`` with
their figures. signoff takes a pending row only for
a check of the configuration with an item that fails, and a named cell or
bench whose file does not exist is an error rather than an open item, so the
blocks not built yet are named in the reasons of the rows that wait for
them.
