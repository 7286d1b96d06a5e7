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
on the commit that adds this document, unless another run is named. No
block of the modulator is drawn or simulated at transistor level yet.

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

===============  ==========  ==========  ============  ============  ==============
form             mean SNDR   peak of     peak of       cost of OTA   cost of two
                 (dB)        x1 / a1     x2 / a1 a2    gain 100 (dB) time constants
===============  ==========  ==========  ============  ============  ==============
Boser-Wooley     84.96       3.03        5.33          0.73          -1.60
feedforward      84.73       1.81        4.41          0.43          -1.39
===============  ==========  ==========  ============  ============  ==============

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

Sign-off
--------

``signoff/modulator.toml`` includes the copy of the locked limits. No block
is drawn yet, so the configuration lists no cell and no bench, and every row
stands in ``signoff/pending`` with its reason: sndr and supply_current wait
for the loop bench and the blocks that it runs, area for the modulator top
cell, and comparator_offset and comparator_resolution for the comparator
and its bench. ``make test`` runs the configuration after the sampler's and
it ends with SIGNOFF OPEN. The blocks (clockgen, ota, integrator1,
integrator2, dac, comparator and modulator) join as cells, and the ota,
integrator and clockgen benches with their own rows, with the parts that
they build. signoff takes a pending row only for a check of the
configuration with an item that fails, and a named cell or bench whose file
does not exist is an error rather than an open item, so those parts are
named in the reasons of the rows that wait for them.
