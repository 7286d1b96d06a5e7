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

At the input level of the sampler (0.667 of full scale, below), the two
forms compare as follows. The peaks are the largest first and second
states over their first coefficients, which is what the integrating
capacitors must hold.

===============  ==========  ==========  ============  =============  ==============
form             mean SNDR   peak of     peak of       cost of OTA    cost of two
                 (dB)        x1 / a1     x2 / a1 a2    gain 100 (dB)  time constants
===============  ==========  ==========  ============  =============  ==============
Boser-Wooley     85.35       3.00        5.16          0.67           -1.11
feedforward      84.45       1.77        4.68          -1.29          -1.75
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
the equation to the hand figures Cs x 0.3 V - Cdac x 0.48 V at VIN = 0.9 V
with the bit high and its negative at 0.3 V with the bit low, and to zero at
VIN = 0.6 V plus full scale.

==========  ========  ===================================================
level       value     reason
==========  ========  ===================================================
Vx          0.3 V     input common mode of a PMOS input pair at 1.08 V;
                      keeps BOT near VSS in the transfer
VCM         0.922 V   0.6 V + Vx (1 + Cp / Cs)
VREFP       1.03 V    passed by a PMOS switch, 50 mV inside the supply at
                      1.08 V (section Noise: the span sets the noise gain)
VREFN       0.07 V    passed by an NMOS switch
Vmid        0.55 V    reset level of Cdac's far plate
==========  ========  ===================================================

===========  ==========  ================================================
capacitor    value       made of
===========  ==========  ================================================
Cs           1089.2 fF   the sampler's, 4 units of 13.42 um
Ch           544.6 fF    the sampler's, 2 units
Cdac1        1361.5 fF   5 units (ten half units), 1.25 Cs
Cf1          6807.3 fF   25 units
Cs2          544.6 fF    2 units
Cdac2        217.8 fF    b2 = 1: 2 Cs2 k1 / (VREFP - VREFN)
Cf2          1089.2 fF   4 units
===========  ==========  ================================================

Full scale is 0.600 V, so the 0.4 V input is 0.667 of full scale, where
the loop is far from overload. The first integrator's output moves
0.192 V for each normalised unit of x1, and its largest excursion at the
input level is 0.288 V from its mid level, against the OTA's output range
of 0.3 V. The second integrator moves 0.192 V a unit and peaks at 0.248 V.
The feedback factors in the transfer, with 280 fF of OTA input
capacitance, are 0.708 and 0.511. Each reference delivers
Cdac1 x 0.48 V, 0.65 pC, on the cycles whose bit selects it. The first
design had VREFP = 0.9 V, VREFN = 0.2 V and Cdac1 of 14 half units
(1906.0 fF, full scale 0.6125 V); the noise repair widened the span so that
a smaller Cdac1 lowers the noise gain (section Noise).

Block budgets
-------------

Each non-ideality was swept alone in the model at the input level, and its
budget is set where its cost is under 1 dB and below the point where the
cost starts to rise. The costs (mean SNDR over four tones against the ideal
85.35 dB, at the levels and capacitors of the noise repair) at the budget
and at the next harsher value are:

==========================  ===========  =========  ==============  =========
non-ideality                budget       cost (dB)  harsher value   cost (dB)
==========================  ===========  =========  ==============  =========
OTA dc gain                 1000         0.03       100             0.67
linear settling             5 tau        -0.53      2 tau           -1.11
slew, units a transfer      4            -0.47      2               4.13
integrator gain error       +5%          1.83       +10%            2.17
comparator offset           0.15 units   0.45       0.5 units       -0.00
comparator hysteresis       0.03 units   0.52       0.1 units       2.68
input second-order term     5e-5         0.14       1e-4            0.56
input third-order term      5e-5         -0.12      3e-4            1.47
==========================  ===========  =========  ==============  =========

Costs between about -1.7 and +1.1 dB are within the spread of the ideal
loop over tones and patterns, so these sweeps resolve a budget only where a
cost clearly rises (slew, hysteresis, second-order term). The +5% gain
error reads 1.83 dB at these levels, against 1.07 dB at the first design's,
over the 1 dB of the rule, and -5% reads -0.62 dB; the sweep does not tell
it from the spread, since +10% costs only 0.34 dB more, and the integrators'
measured gain errors lie within 0.3%, so the budget and its rows are kept.
The linear settling error is a gain error of the integrator, which a
single-bit loop tolerates, and the comparator's offset is shaped out of the
band. In the units of each block, the budgets are (the rows keep the first
design's figures where these are looser):

====================================  =======================================
block budget                          value
====================================  =======================================
OTA dc gain                           at least 60 dB
OTA unity-gain frequency              at least 25.0 MHz (5 time constants in
                                      the 45 ns transfer at beta = 0.708);
                                      the row keeps 26.2 MHz
OTA slew rate                         at least 17.1 V/us
OTA output range                      0.3 V either side of its mid level
integrator gain error                 within 5%
comparator offset                     within 28.8 mV (the row allows 30 mV)
comparator hysteresis                 under 5.8 mV
comparator decision                   within 46 ns from strobe to bit
nonlinearity of the input charge      HD2 under 6.7 uV, HD3 under 2.2 uV;
                                      the rows keep 6.5 uV
reference source and switch           at most 4.8 kohm, for 0.1% DAC settling
====================================  =======================================

The integrator benches fit four more terms of each integrator (section
Integrators): the input's feedthrough, which the loop sees as the first
integrator's output moving during the second one's transfer; the previous
bit's part of the DAC's charge (memory); the part of the previous step that
the amplifier finishes in the next transfer (tail); and the bit times the
previous bit (transition), which is not linear in the bitstream. The model
carries each on one integrator at a time. Its costs are taken on the loop
with every budget above at its limit and the noise, against 76.25 dB, as the
mean over the four tones and three noise seeds, because one noise record
moves the mean by about 0.5 dB from one small change to the next. Each
budget is a swept value at which both signs cost under 0.5 dB and the next
harsher value costs more, except integrator1's feedthrough, which costs
nothing that the sweep resolves up to 0.3 and takes the same 0.1 as
integrator2's (``python3 -m segprim.modulator.system --terms``, which
``make system`` runs, 3.5 CPU-minutes):

===========  ===========  ===========  ==============  ===========
term         integrator   budget       cost at budget  next value,
                                       (dB, + and -)   worse sign (dB)
===========  ===========  ===========  ==============  ===========
feedthrough  1            0.1          -0.16, 0.04     0.3, -0.05
feedthrough  2            0.1          -0.29, 0.24     0.3, 1.29
memory       1            0.1          0.11, -0.23     0.3, 6.05
memory       2            0.1          0.25, 0.12      0.3, 1.88
tail         1            0.03         0.33, -0.24     0.1, 0.53
tail         2            0.03         0.19, -0.25     0.1, 0.62
transition   1            1e-4         0.07, 0.27      2e-4, 0.81
transition   2            5e-3         0.06, 0.20      1e-2, 0.60
===========  ===========  ===========  ==============  ===========

The feedthrough is taken over the signal gain (Cs / Cf), and memory,
tail and transition as fractions of the DAC's own charge for one bit or of
the previous step. The memory and the feedthrough are linear and move the
noise transfer function only a little, so their budgets are wide. The first
integrator's transition term adds a charge that follows the density of bit
changes, which depends on the input level, so it acts as distortion at the
input and costs 0.8 dB at 2e-4. In the units that the
benches print, the budgets are a feedthrough within 1.6% of the input's move
at integrator1's output and 5% at integrator2's, memory within 10%, tail
within 3%, and transition within 0.01% for integrator1 and 0.5% for
integrator2. Each is a row of ``signoff/modulator.toml``.

The sampler's residual of 33.34 to 62.91 uV over the six corners (sign-off
run of ae4201f, bootswitch document, section Results after extraction) is
read with the input near fs/2, where the tracking error is largest. That
error grows with the input frequency, so at tt an input inside the band
leaves far less of it. At 125 C the in-band error is set by the leakage of
the floating plates instead (bootswitch document, section Leakage of the
floating plates). The charge that the off bottom-plate switch conducts while
BOT floats below VSS does not fall with the input frequency, and it grows
with the time to the transfer, the source resistance of VIN and the
temperature. Runs outside the project's benches (design review, finding 25)
show that with VIN driven from 50 ohm and the 20 ns gap that the sampler
allows, the sampler's in-band second harmonic at ff 125 C fails the HD2
budget of 6.5 uV. No bench of the project drives an in-band input yet, so
the in-band error with the clock plan's 2 ns gap is not measured here. The
loop bench of the next step will be the first to drive one.

Noise
-----

Two sources reach VIN in the band: the kT/C noise of Cs and of Cdac1, each
sampled twice a cycle, and the first amplifier's own noise. The second
integrator's noise is shaped by the first integrator and left out.

In track BOT resets to VSS and Cdac1's near plate to VX, and in the
transfer both join SUM, which the amplifier holds at VX plus its own input
noise vn. Each transfer therefore leaves (Cs + Cdac1 + Cp) vn on Cf1 where
the signal leaves Cs VIN, and vn reaches VIN multiplied by the noise gain
(Cs + Cdac1 + Cp) / Cs. The capacitance that stays on SUM (its wiring and
the amplifier's gate) is not reset, so what it takes in a transfer it gives
back in track, and it does not count. The gain holds for the amplifier's
in-band noise, which is the same in both phases, and for its broadband
noise, of which each transfer holds the value at the instant its
bottom-plate side opens. The held samples spread that noise's variance over
0 to fs/2, so 1/OSR of it lies in the band. The two parts add in power at
the amplifier's input before the gain (``system.amplifier_at_input``).

The first form of this section (design review, finding 20) added the ota
bench's in-band noise at the amplifier's own input to the kT/C noise as if
it were at VIN, and left the held broadband noise out. With the capacitors
of then (Cdac1 1906.0 fF, a reference span of 0.7 V) the noise gain is
2.823, and the unit test plants 10 uV at the amplifier and reads 28.2 uV at
VIN, and fails with the factor the other way up. The hand figure of the
held broadband noise is the amplifier's thermal floor over pi/2 times the
loop's crossover and 1/OSR: 24.2 nV/sqrt(Hz) and 25.3 MHz give 13.48 uV at
the amplifier (``make system`` prints it). At tt the bench below reads
21.28 uV, 1.58 times that, and 40.69 uV, 3.02 times, on the first design:
the noise on SUM does not fall at the crossover but stays near
the thermal floor up to about 70 MHz, where the loop gain's second pole
lifts it, and in the first design the NMOS cascodes' gate BN2, a diode of
0.5/2 um with no capacitance, carried the bias chain's noise to SUM and
doubled it (525 against 238 uV on SUM at tt on the schematic, with and
without 1 pF on BN2, BP1 and BP2).

The noise1 bench
~~~~~~~~~~~~~~~~

``build/benches/noise1.sp`` (``segprim.modulator.noisebench``, post script
``segprim.modulator.noisepost``) holds two circuits. The extracted ota is
closed as in the first integrator's transfer, with Cf1 from OUT to SUM and
Cs + Cdac1 + Cp from SUM to ground, a source in series with its
non-inverting input and a 1 Gohm resistor that holds OUT at its mid level at
dc. Its ``.noise`` gives the amplifier's in-band noise at its input from
152.6 Hz to 39.0625 kHz (``amp_inband_uv``, which reads within 2.5% of the
ota bench's open-loop figure at every corner), and its noise on SUM from
5 MHz to 3 GHz over sqrt(128) (``amp_sampled_uv``). ``noise_gain`` is
(Cs + Cdac1 + Cp) / Cs from the run's extracted netlists: Cs the cap_cmim
from TOP to BOT in cs_array with the wiring between them, Cdac1 the
cap_cmim from integrator1's near plate to its far plate, and Cp every other
extracted capacitance on BOT and on the near plate but those to SUM and
between the two, which the transfer joins. ``vin_noise_uv`` is the noise
gain times the two parts in power.

The second opinion lets the switched loop do the referral. Three copies of
the extracted integrator1 with the drawn cs_array run four periods of the
clock plan with VIN at 0.6 V and alternate bits: one as it is, one with its
amplifier's non-inverting input 5 mV higher from 51 to 98 ns of periods 1
and 2, which is in series with the amplifier's input while CP is low and
gone before CP joins the near plate to VX again, and one with VIN 5 mV
higher through the track phases of the same periods. The change of state
across Cf1 from the read before period 1 to the read after period 2,
against the plain copy, gives ``loop_gain``, the ratio of the two, and
``noise_opinion`` is 1 when it lies within 30% of ``noise_gain``. The
tests hold the gain to a made-up netlist and the opinion to made-up reads,
and the opinion fails at 0.69 and 1.31 times and at a factor of two. The
transient runs with trapezoidal integration at reltol 1e-4, trtol 30 and a
1 ns step, with the closed ota's supply and bias turned off after its
``.noise``. At ss 125 C on the sign-off run's netlists, three moved periods
at reltol 1e-5 with the closed ota left on read a loop gain of 2.4007 in
55 CPU-seconds (five runs at once), and two moved periods at reltol 1e-5
read 2.4013 in 46 CPU-seconds against 2.4015 in 40 for the run as it is
(two at once); the ota closed at dc through an inductor in place of the
resistor ran the transient eight times slower.

Figures after extraction (``signoff run`` on the tree of the commit that
adds these tables; the loop's gain from the two-core ``.ci/run`` of commit
4ea1ac9, which cut the stepped periods from three to two and moved it by
under 0.1%):

==========================  ======  ======  =======  ======  ======  ======  ========
noise1                      tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot  row
==========================  ======  ======  =======  ======  ======  ======  ========
in band at the input (uV)   16.42   20.77   13.22    19.26   20.28   20.01   <= 11.48
folded at the input (uV)    21.28   24.09   19.18    24.89   24.37   24.58   <= 11.48
both (uV)                   26.88   31.81   23.29    31.47   31.70   31.70
noise gain, extracted       2.391   2.391   2.391    2.391   2.391   2.391
noise gain of the loop      2.404   2.402   2.405    2.403   2.402   2.402   within 30%
at VIN (uV)                 64.27   76.06   55.70    75.25   75.80   75.80   <= 37.72
==========================  ======  ======  =======  ======  ======  ======  ========

The extracted noise gain, 2.391, is 2.9% above the design's 2.324: beside
Cp (79.9 fF from BOT to VSS), the near plate has 51.6 fF to VDD, 14.0 fF to
the far plate and 15 fF to other nets. The loop agrees with it to 0.6% at
every corner. The folded line is the row ``ota_sampled_noise``; the in-band
line is this bench's own figure, and the row ``ota_noise`` holds the ota
bench's, 2.0 to 2.5% higher (section Amplifier), to the same limit.

On the first design, the same bench on the extracted cells of commit
e502f62 (standalone, at tt and ss 125 C) reads 21.75 and 27.71 uV in band,
40.69 and 46.20 uV folded, a noise gain of 2.913 (the loop 2.921, with
three stepped periods), and
134.4 and 156.9 uV at VIN.

The budget
~~~~~~~~~~

The plan allows 40 uV rms at VIN in all. kT/C at 125 C is 13.32 uV
(Cs 8.88 uV and Cdac1 9.93 uV, 2 kT Cdac / Cs^2 over OSR), which leaves the
amplifier 37.72 uV at VIN and 16.23 uV at its input through the design's
noise gain of 2.324; the rows split that evenly in power, 11.48 uV in band
and 11.48 uV folded, and hold the noise at VIN from the extracted gain to
37.72 uV. With every budget at its limit and the noise at 40 uV, the model
predicts a mean SNDR of 76.54 dB, 2.54 dB above the row, and adding
15.28 uV of quantisation noise (the ideal 85.35 dB) and the 40 uV in power
by hand gives 76.40 dB. The model itself has no corner, so the budgets are
the figures that each block must meet at its own worst corner.

The choice
~~~~~~~~~~

The noise at VIN is the noise gain times the amplifier's noise, so either
can come down. The options, by hand and on the schematic with the design's
load at ss 125 C (the worst corner), the amplifier's noise at its input in
band and folded, and at VIN through the design's noise gain (the first row
takes the first design's gain with the new load; the noise1 bench on its own
extracted cells reads 156.9 uV, above):

=========================  ======  ============  ========  ===================  ===============
option                     gain    in band,      at VIN    area                 current
                                   folded (uV)   (uV)
=========================  ======  ============  ========  ===================  ===============
first design               2.82    29.6, 60.2    189
span 0.7 to 0.96 V         2.32                            4 half units less    none
bias nodes decoupled               29.6, 26.9    93 with   about 200 um2        none
                                                 the span
pair and mirror (built)            21.3, 23.4    74 with   ota 7871 to          none
                                                 both      10,351 um2
chopping                           about 4, 24   about 57  two choppers         a clock at fs/2
k x Cc and current                 --, 24 /                k x the area of Cc   k x the first
                                   sqrt(k)                                      stage's
=========================  ======  ============  ========  ===================  ===============

* The reference span. Full scale is Cdac1 (VREFP - VREFN) / 2 Cs, so a
  wider span keeps full scale with a smaller Cdac1. VREFP = 1.03 V and
  VREFN = 0.07 V, 50 and 70 mV inside the supply at 1.08 V, give 0.96 V,
  and Cdac1 falls from 14 to 10 half units (1361.5 fF), which keeps full
  scale at 0.600 V against 0.6125 V (the 0.4 V input is then 0.667 of it)
  and lowers the noise gain from 2.823 to 2.324. Cdac1 is the only
  capacitor that moves; Cf1 keeps its 50 half units, and the first
  integrator's peak falls from 0.297 to 0.288 V. It costs no current, saves
  four half units of MIM, and raises the feedback factor from 0.675 to
  0.708. A span of 1.0 V would give 2.30 and leave the references 40 mV
  from the rails.
* The bias chain's capacitors. The held broadband noise was twice what it
  had to be, because BN2 carried noise to SUM; MOS capacitors of 20/4 um on
  BN2 and 16/4 um on BP1 and BP2 halve it (60.2 to 26.9 uV folded) at no
  current and a few hundred um2.
* The amplifier's in-band noise is flicker noise: on the first design at tt,
  by ngspice's device noise, 40% from the PMOS load mirror (8/1 um at
  15 uA), 35% from the input pair, 14% from the NMOS sinks and 13% from the
  PMOS cascodes. The pair at 60/1 um, the load mirror at 12/1.5 um and the
  PMOS cascodes at 24/0.5 um take it from 29.6 to 21.3 uV at ss 125 C; the
  longer mirror adds a pole that a compensation capacitor of 1.0 pF against
  0.8 pF and the wider PMOS cascodes pay for in phase margin. The pair's
  higher gm lowers the loads' share and raises the loop's bandwidth, which
  folds more noise, so the folded part stays near 23 to 24 uV.
* Chopping the first amplifier would move the flicker noise out of the band
  and leave its thermal part, about 4 uV, but not the held broadband noise,
  24 uV at ss 125 C, which alone gives 57 uV at VIN. It needs a chopper at
  the input and one inside the folded cascode, a clock at fs/2 from the
  clock generator that is not built yet, and it adds a residual offset and
  spikes at SUM. It is not built.
* The held noise falls as one over the square root of Cc at a fixed
  crossover, so k times Cc and k times the first stage's current (20 uA in
  the tail and 50 uA in the sinks now) lower it by sqrt(k). In the second
  attempt below, a pair of 80/1 um and 30 uA in its tail with Cc at 1.4 pF,
  the loop gain came back near 1 at 75 to 84 MHz (5.6 to 8.5 dB of peaking
  in the closed loop on the schematic), because the NMOS cascode at the
  compensation node carried the same 15 uA, and the extracted integrator1
  rang after each transfer and settled to -0.8 to -5.3%. More current must
  therefore go to the cascodes as well, which the current repair (the two
  amplifiers at most 220 uA) has to find room for.

The design takes the span, the bias chain's capacitors and the larger pair
and mirror, which cost area and no current. The ota is 218.00 x 47.48 um
(10,359 um2 in signoff's figure) against 165.64 x 47.48 um, and each
integrator grew with it. Three attempts, each on the schematic at ss 125 C
with the design's load and then after extraction where it was drawn:

1. the span and the bias chain's capacitors alone: 29.6 uV in band and
   26.9 uV folded, 40.0 uV at the input and about 93 uV at VIN;
2. with the pair at 80/1 um, 30 uA in its tail, sinks of 30 uA, the load
   mirror at 12/1.5 um, the output sink at 0.8 of its width and Cc at
   1.4 pF: 27.3 uV at the input and about 63 uV at VIN, but the closed loop
   peaked and the extracted integrator1 missed its settling row at every
   corner (-0.84 to -5.30%), so it was not kept;
3. the pair at 60/1 um, the mirror at 12/1.5 um, the PMOS cascodes at
   24/0.5 um and Cc at 1.0 pF, as built: 31.8 uV at the input and 76.06 uV
   at VIN after extraction (the table above).

The noise at VIN stays 2.0 times over its 37.72 uV row, and the rows
ota_noise, ota_sampled_noise and noise_at_vin stand on signoff/pending with
these figures. The way to the row is more first-stage and cascode current
with a larger Cc and, for the flicker part, chopping, once the current
repair has cut the output stages.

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

* input pair ``input`` (PMOS 60/1 um each, centroid matched pair), tail
  ``tail`` (PMOS 16/1 um, 20 uA);
* NMOS sinks ``sink`` (40/4 um each, abba matched pair, 25 uA) and NMOS
  cascodes ``cascode_n`` (8/0.5 um), which carry 15 uA each;
* PMOS cascodes ``cascode_p`` (24/0.5 um) and the PMOS cascode mirror
  ``load`` (12/1.5 um each, abba matched pair, gates on the diode side X);
* output ``out_p`` (PMOS 64/0.5 um) and its sink ``out_n`` (NMOS 96/4 um,
  60 uA by its mirror ratio, 69 uA at tt);
* compensation Cc = 1.001 pF (five cap_cmim of 11.5 um) from OUT to F2, the
  source of the output-side NMOS cascode (cascode compensation);
* bias from IBIAS = 5 uA into a diode (``bias_n``, 8/4 um, three devices
  that also pull BP1 and BP2), a PMOS diode for BP1 (``bias_p``, 4/1 um,
  whose twin feeds BN2), a PMOS diode of 2/1 um for BP2 and an NMOS diode of
  0.5/2 um for BN2;
* gate capacitance on the bias nodes that the loop's crossover must not
  see: ``decap_n`` (NMOS 20/4 um) on BN2 and ``decap_p`` (PMOS 16/4 um each)
  on BP1 and BP2, their drains and sources on the rails.

The first design had an input pair of 40/1 um, a load mirror of 8/1 um,
PMOS cascodes of 16/0.5 um, Cc = 0.801 pF and no capacitance on the bias
nodes; the noise repair changed these (section Noise).

Hand analysis
~~~~~~~~~~~~~

By cascode compensation the first stage's current into Cc sets the
unity-gain frequency, f_u = gm1 / (2 pi Cc), and the loop's crossover is
beta f_u with beta = Cf1 / (Cf1 + Cs + Cdac1 + Cp + Cin) = 0.708. Five time
constants in the 45 ns transfer need a crossover of 17.7 MHz at the worst
corner, so with Cc = 1.0 pF gm1 must be at least 2 pi x 17.7 MHz x
1.0 pF / 0.708 = 0.157 mS; the pair gives 0.22 mS at tt, a margin of 1.4
for the hot corners and extraction. A PMOS of 60/1 um at 10 uA is in weak
inversion (gm/Id about 20.5, Vsg about 0.44 V), and its 60 um2 of gate keeps
its flicker noise low. The tail is 2 x 10 uA. The output stage needs its
pole gm11 / CL well above the crossover: CL is Cf1 in series with the
summing node's 2.81 pF plus the Metal5 plate of Cf1 (about 0.5 pF), about
2.5 pF, so gm11 = 0.97 mS (69 uA at tt) puts it near 62 MHz. The cascode
branches carry 15 uA so that the NMOS cascode's gm (0.27 mS) keeps the loop
gain from rising back above 1 between 30 and 70 MHz, which it did with 5 uA
(a flat loop gain of 1.1 to 1.2 over that range and a second crossover at
about 75 MHz with negative phase margin, in the schematic at tt on the way
here); with the pair's gm raised by half at the same cascode current, the
closed loop peaked by 5.6 to 8.5 dB at 75 to 84 MHz (section Noise). The
output devices run at low current density so that the gain stays within
6 dB of its peak from 0.21 to 0.87 V at 125 C. The pair's gate is 272 to
278 fF at INN of the schematic at tt from 0.1 to 1 MHz, the figure that the
system design takes for Cin (200 fF with the first design's 40/1 um).

``python3 -m segprim.modulator.ota_analysis`` solves the schematic at dc with
OUT at 0.55 V and takes gm and gds of the output-side devices:

    A0 = gm1 Rout1 gm11 (ro11 || ro12),
    Rout1 = [gm6 ro6 (ro4 || ro2)] || [gm8 ro8 ro10]

At tt it gives 44.33 dB for the first stage and 30.58 dB for the second,
74.91 dB in all, f_u = 34.90 MHz and a crossover of 24.70 MHz. The ota bench
on the same schematic reads 76.73 dB, 36.17 MHz and 24.06 MHz
(``tests/test_ota.py`` holds them within 3 dB and 30%, which a factor of two
would break). The PMOS load mirror runs at 0.14 V drain-source (gds 50 uS),
near the edge of saturation; the cascode above it still leaves the first
stage 44 dB. For the noise, the hand figure is the first stage's thermal
floor, 2 x 4 k T gamma (gm1 + gm4 + gm10) / gm1^2 with gamma = 2/3: 17.6
nV/sqrt(Hz) at tt. The ota bench's noise from 3 to 4 MHz, where the flicker
noise has mostly faded, reads 21.7 nV/sqrt(Hz) (24.6 from 1 to 2 MHz), and
the test holds the ratio between 0.5 and 1, since the hand figure leaves out
the cascodes and excess noise. This checks the bench's referral of the noise
to the input; the in-band figure, which flicker noise sets, has no hand
figure, and the held broadband noise is compared with its hand figure in
section Noise.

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
extraction, on the tree of the commit that adds the noise repair; the
figures of the first design, on the tree of commit abeb1f3, are in the
history of this document):

=============  ======  ======  =======  ======  ======  ======  ========
figure         tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot  row
=============  ======  ======  =======  ======  ======  ======  ========
gain (dB)      76.58   74.32   77.89    71.32   74.26   73.61   >= 60
f_u (MHz)      36.52   28.99   44.89    31.60   29.96   30.36   >= 26.2
loop (MHz)     24.33   19.24   29.85    20.60   19.78   19.95   >= 17.7
margin (deg)   65.36   67.80   62.71    66.85   67.57   67.36   >= 60
range low (V)  0.160   0.209   0.128    0.215   0.208   0.210
range high     0.890   0.866   0.905    0.874   0.866   0.868
swing (V)      0.340   0.316   0.355    0.324   0.316   0.318   >= 0.3
noise (uV)     16.82   21.28   13.53    19.65   20.77   20.48   <= 11.48
current (uA)   142.76  141.77  144.53   145.05  143.85  143.36  <= 150
=============  ======  ======  =======  ======  ======  ======  ========

The offset over 40 fixed-seed mismatch samples at tt runs from -1.48 to
2.01 mV at three sigma about its mean (row: within 20 mV, a tenth of the
0.21 V between the input's peak and full scale). The worst corner is ff_hot
for the gain (71.32 dB), ss_hot for the crossover (19.24 MHz), the swing
(0.316 V) and the noise (21.28 uV), and ff_cold for the phase margin
(62.71 degrees). Every row holds but the noise row, which the noise repair
set at 11.48 uV from the budget at VIN and which stands on signoff/pending
(section Noise). The current row allots each of the two amplifiers half of
the modulator's 300 uA; both cells draw about 143 uA, which leaves the
comparator, the clocks and the references about 14 uA, so the modulator's
current row is at risk.

``ota2``, integrator2's amplifier, is the same circuit with Cc = 0.60 pF
(three units of 11.5 um). In the first design, with the first stage of then,
0.8 pF made its loop cross over at 0.754 of integrator1's (the ratio of the
feedback factors, 0.509 / 0.675): 15 MHz at ss_hot, four time constants,
and integrator2 settled to 0.49 to 3.05% of its largest step; 0.40 pF left
58.16 degrees of phase margin at ff_cold after extraction, and 0.50 pF met
every row. With the noise repair's first stage, 0.60 pF gives 40.0 MHz and
61.6 degrees at the worst corners on the schematic. Its bench, ``ota2.sp``,
loads it as integrator2's transfer does: Cf2 to the summing node, Cs2 +
Cdac2 + 280 fF from there to ground, and the Metal5 plate of Cf2 on OUT.
Its gain, range, current and operating point are those of the ota; its
noise and offset reach the input divided by the first integrator's gain, so
they have no rows. Figures after extraction (the same sign-off run):

=============  ======  ======  =======  ======  ======  ======  ========
ota2           tt      ss_hot  ff_cold  ff_hot  fs_hot  tt_hot  row
=============  ======  ======  =======  ======  ======  ======  ========
f_u (MHz)      49.39   40.01   59.30    42.86   41.15   41.51   >= 34.8
loop (MHz)     26.28   20.98   31.85    22.25   21.51   21.64   >= 17.7
margin (deg)   63.91   66.27   61.55    65.55   66.07   65.92   >= 60
=============  ======  ======  =======  ======  ======  ======  ========

The f_u row of ota2 is 17.7 MHz over the first design's feedback factor of
0.509. The cell ``ota`` is 218.00 x 47.48 um (10,359 um2 in signoff's
figure, 7871 um2 before the noise repair), ``ota2`` 191.40 x 47.48 um
(9095 um2): two rows of ringed primitives, NMOS below and PMOS above one
channel of 26 Metal3 tracks, each terminal brought to its track by one
Metal4 line (``segprim.blocks.channel``), and Cc right of the rows. The
channel has room for an integrator's nets, which carries it on to the left.
Two lines of one net land on their track at one place or with their Metal4
pads 0.21 um apart (Mn.b, which keeps their Via3 cuts apart too); the
router's check of that came with the decoupling devices, whose drains reach
the rails through the VSS and VDD tracks.

Integrators
-----------

``integrator1`` and ``integrator2`` (``segprim.modulator.integrator``) each
hold the ``ota`` cell, their capacitor arrays and their switches:

* integrator1: BOT to SUM (NMOS 10/0.13 um, transfer_early), TOP to VCM
  (transmission gate, PMOS 10/0.13 um and NMOS 5/0.13 um, transfer), the
  near plate of Cdac1 to SUM (transfer_early) and to VX (CLKP), its far plate
  to VREFP (PMOS, DPB) and VREFN (NMOS, DN), each 5/0.13 um, and to VMID
  through a transmission gate of 40/0.13 um each side (CLK); Cf1 (50 units)
  and Cdac1 (10 units, 14 in the first design) of half the sampler's Cs unit
  (10.5 x 8.55 um, 136.2 fF) in one common-centroid array of 6 x 10 with a
  ring of 36 dummies on VDD;
* integrator2 (holding ``ota2``): IN to A (CLK), A to VMID (transfer) and
  the DAC's far plate to VMID (CLK) through transmission gates of 20/0.13 um
  each side, B to VX (CLKP) and to SUM (transfer_early) and the other DAC
  switches at 2/0.13 um NMOS and 4/0.13 um PMOS; Cs2 (4 units) and Cf2 (8
  units) in one array with its ring of dummies, Cdac2 as two units of
  10.5 x 6.83 um (217.8 fF, 305.0 fF in the first design) in an array of
  its own with a ring.

The summing-side plate of each capacitor is the TopMetal1 plate. DPB and DN
are the selects that the dac block (next step) makes from the held bit and
the transfer phase. SUM is a port, for the benches' reset. Both cells are
DRC and LVS clean in ``signoff run``. They are large: integrator1 is
262.26 x 150.08 um and integrator2 238.00 x 159.12 um (39,263 and
37,766 um2 in signoff's figures, against 35,733 and 35,867 um2 before the
noise repair widened the ota), against 40,000 um2 for the whole modulator. The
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

integrator2's DAC moved its state 4.8 to 5.6 mV more on bit 0 than the
ideal change at the six corners in the first design, which would walk the
state out of the amplifier's range within the record, so its plan of bits
takes 5.3 mV for bit 0; after the noise repair the figure is 5.9 to 6.5 mV
(below) and the swing row still holds. The levels come through 200 ohm each, and each run is one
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
plate's charge, about 0.65 pC, then flows into VX through its reset switch.
SUM and OUT follow VX and the near plate (52 fF from the near plate to SUM)
for about 20 ns, and the amplifier's inner nodes settle after that. In a
short run of an earlier form of this bench on the extracted integrator1 at
tt, OUT and SUM still moved together by about 70 uV between the read and
CLKP's fall while OUT less SUM moved by 4 uV. Read from OUT alone, as the
staircase bench read it, the records of the first design's sign-off run
(tree of commit 97fdc98) gave integrator1 a memory of 0.096 +- 0.006% at tt
and 0.290 +- 0.020% at ss 125 C, near the 0.11% and 0.36% of a DAC step
that the design review's refit of the staircase found (finding 24), against
0.006 +- 0.004% and 0.017 +- 0.012% across Cf. The same transient sets most
of strobe_error_mv, 20.9 to 29.0 mV on integrator1 and 12.2 to 15.9 mV on
integrator2 (below), against the comparator's hysteresis budget of 5.8 mV. It
reaches the comparator in the loop, where the strobe falls in this window,
so the clock plan's strobe (design review, finding 23) has to keep its
decision out of the first 20 ns of the track phase, or the DAC has to
return its far plate without a step on VX.

Figures after extraction (capacitances only; ``signoff run`` on the tree of
the commit that adds the noise repair; the standard errors are those of the
fit; the first design's tables, from the sign-off run on the tree of commit
97fdc98, are in the history of this document):

=====================  ========  ========  =======  ========  ========  ========  ===========
integrator1            tt        ss_hot    ff_cold  ff_hot    fs_hot    tt_hot    row
=====================  ========  ========  =======  ========  ========  ========  ===========
gain error (%)         -0.226    -0.170    -0.123   -0.248    -0.223    -0.212    +-5
offset, bit 1 (mV)     -0.492    -0.194    -0.556   -0.141    -0.234    -0.249
offset, bit 0 (mV)     0.428     0.624     0.170    0.811     0.670     0.645
leak 1 - p (%)         0.0078    0.0109    0.0044   0.0157    0.0116    0.0128
feedthrough (%)        -0.0039   -0.0026   -0.0025  -0.0074   -0.0051   -0.0037   +-1.6
memory (%)             -0.0059   -0.0054   0.0034   -0.0045   -0.0063   -0.0057   +-10
its standard error     0.0079    0.0113    0.0055   0.0147    0.0122    0.0128
tail (%)               0.0086    0.0134    -0.0072  0.0124    0.0149    0.0137    +-3
transition (%)         0.0012    -0.0014   0.0007   -0.0016   -0.0016   -0.0014   +-0.01
its standard error     0.0030    0.0043    0.0021   0.0056    0.0047    0.0049    <= 0.0033
step squared (%/V)     -0.198    -0.925    0.189    -0.588    -0.786    -0.744
input squared (%/V)    -0.121    -0.351    0.163    -0.385    -0.363    -0.395
its standard error     0.035     0.051     0.025    0.066     0.055     0.058
far plate, VREFP (uV)  0.04      1.62      0.03     3.59      0.93      1.70
far plate, VREFN (uV)  0.07      1.62      -0.14    3.94      0.92      1.79
memory from far (%)    0.0000    0.0000    0.0000   0.0000    0.0000    0.0000
settling (%)           0.034     0.071     -0.069   -0.024    0.057     0.032     <= 0.67
swing (V)              0.237     0.232     0.240    0.228     0.232     0.232     <= 0.3
nonlinearity (uV)      836       1559      603      1320      1533      1468      <= 6.5
terms left (uV)        530       393       265      450       466       413
committed fit (uV)     942       1695      631      1513      1709      1622
strobe error (mV)      21.7      29.0      20.9     22.8      24.0      26.1
=====================  ========  ========  =======  ========  ========  ========  ===========

=====================  ========  ========  =======  ========  ========  ========  ===========
integrator2            tt        ss_hot    ff_cold  ff_hot    fs_hot    tt_hot    row
=====================  ========  ========  =======  ========  ========  ========  ===========
gain error (%)         0.199     0.262     0.199    0.210     0.225     0.233     +-5
offset, bit 1 (mV)     -1.998    -1.657    -2.188   -1.856    -1.836    -1.769
offset, bit 0 (mV)     6.133     6.465     5.946    6.290     6.311     6.362
leak 1 - p (%)         0.0030    0.0047    0.0037   0.0125    0.0037    0.0072
feedthrough (%)        -0.3171   -0.3174   -0.3161  -0.3169   -0.3166   -0.3182   +-5
memory (%)             -0.0016   -0.0006   -0.0023  -0.0052   0.0013    0.0014    +-10
tail (%)               0.0328    0.0139    0.0462   0.0189    0.0116    0.0141    +-3
transition (%)         0.0009    0.0013    -0.0011  0.0024    0.0010    0.0039    +-0.5
its standard error     0.0018    0.0016    0.0019   0.0026    0.0021    0.0019    <= 0.16
step squared (%/V)     0.025     -0.060    0.037    0.015     -0.052    -0.017
input squared (%/V)    0.028     -0.004    0.029    0.015     0.009     -0.010
far plate, VREFP (uV)  0.04      1.55      0.07     4.62      0.99      1.77
far plate, VREFN (uV)  0.07      1.50      0.05     4.45      1.04      1.85
memory from far (%)    0.0000    0.0000    0.0000   0.0000    0.0000    0.0000
settling (%)           0.012     -0.071    0.050    -0.063    -0.063    -0.063    <= 0.67
swing (V)              0.264     0.249     0.273    0.258     0.257     0.254     <= 0.3
nonlinearity (uV)      70        78        88       97        83        78        <= 6.5
terms left (uV)        54        53        58       86        74        69
committed fit (uV)     2271      2327      2291     2233      2293      2271
strobe error (mV)      13.7      13.6      15.9     12.2      12.2      13.2
=====================  ========  ========  =======  ========  ========  ========  ===========

Every row of the named terms and both second opinions hold at the six
corners; the second opinions agree to within 0.6% for integrator2's
feedthrough (-0.316 to -0.318% against -0.319%) and within three standard
errors elsewhere. The far plate returns to within 5 uV of VMID at every
corner, so the DAC of either integrator keeps no memory of the last bit that
the benches resolve: integrator1's memory, at most 0.0063%, is within one
standard error of zero at every corner and under 0.1% of the row's
allowance. No change was made to the DAC, because three runs of the first
design (integrator1 on the netlists of the sign-off run on the tree of
commit 97fdc98) show that the memory and transition terms of the
staircase's refit came from how the state was read and fitted and not from
the far plate:

* an ideal switch in place of the gate to VMID (``make integrator-extra``):
  memory 0.0071 +- 0.0041% at tt and 0.014 +- 0.011% at ss 125 C, against
  0.0058 +- 0.0043% and 0.017 +- 0.012% in the bench, and on the noise
  repair's netlists -0.0056 +- 0.0077% and -0.0047 +- 0.011% against
  -0.0059% and -0.0054%;
* VX from an ideal source with no resistance, in an earlier form of this
  bench (a prologue of six periods, a 0.5 ns step, the state read from OUT)
  on the same cells: memory 0.0244 +- 0.0052% at tt against 0.0286 +-
  0.0059% with 200 ohm, so the step on VX alone does not set it;
* the state read across Cf in place of OUT: memory 0.006 +- 0.004% at tt
  against 0.096 +- 0.006% from OUT, on the same records.

The transition row holds, -0.0016 to 0.0012% against 0.01%, but its fit
does not resolve the budget at 125 C: the departures that the fit's terms
leave, 393 to 466 uV at the input there, give the transition term a
standard error of 0.0043 to 0.0056%, more than a third of the budget, and
the row ``integrator1_transition_resolution`` stands on signoff/pending
with that figure. The feedthrough of integrator2, -0.316 to -0.318%, is the
coupling from A to SUM: A follows IN through the track phase, so the change
of IN between two reads reaches SUM wherever IN moves, and a run of the
first design with IN moved after the read and before the sample (``make
integrator-extra``) read -0.333% at tt and -0.331% at ss 125 C, and on the
noise repair's netlists -0.333% and -0.319%. That run
must read near zero and stands as a listed miss in
``signoff/integrator_misses`` with this reason. integrator2's bit-0 offset
of about 6 mV is the same at every corner and acts in the loop as an offset
at the second integrator's input, which the first integrator's gain divides.

The nonlinearity rows are missed by 11 to 240 times. integrator1's figure
is set mostly by the amplifier's settling: at the four corners at 125 C,
where the amplifier is slowest, a loss of -0.59 to -0.92% of the step per
volt of step takes up to 0.24 mV at the output from the largest step of
0.16 V, and the fit's four nonlinear terms take the figure from 1320 to
1559 uV to 393 to 466 uV. The input's square reads -0.35 to -0.40% per
volt at 125 C, which would be an HD2 of about 0.3 mV at the 0.4 V input if
it were the input's own; the loop bench, which reads the distortion of the
loop itself, is the place to tell. On the schematic at tt, in the earlier
form of this bench with the state read from OUT, a linear amplifier of
gain 1e4 in place of the ota took the figure from 272 to 30 uV.
integrator2's figure of 70 to 97 uV stands against 2233 to 2327 uV for the
committed fit, the difference being its feedthrough, and what sets the
rest is not found. Both rows stay on signoff/pending. Against the first
design (240 to 1701 uV and 45 to 80 uV), integrator1's figure rose at tt
and ff_cold, where its step squared term changed sign, and integrator2's by
about a quarter.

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
(Bootstrapped sampler, section Run time of CI). The noise repair doubled
the modulator's sign-off run, from 748 to 1501 CPU-seconds in the two-core
runs of commits 1cff493 and 4ea1ac9: the noise1 bench takes about 40
CPU-seconds a corner at ss 125 C, and integrator2's bench about a fifth more
with the larger ota2 (62 against 51 CPU-seconds at ss 125 C).

Predicted SNDR with the measured blocks
---------------------------------------

``segprim.modulator.system.measured_prediction`` runs the behavioural model
with the worst figure of each built block after extraction (the tables
above) in place of its budget: an OTA gain of 2628, the lower of the
amplifiers' 71.32 dB (3681) and the gain whose leak equals integrator1's
largest measured leak of 0.0157% at a feedback factor of 0.708; 7.25 time
constants of settling, from the worse settling of the two integrators
(0.0708%); gain errors of -0.248% and +0.262%; the named terms of each
integrator at the corner where each is largest, feedthroughs of -0.0074%
and -0.318%, memories of -0.0063% and -0.0052%, tails of 0.0149% and
0.046% and transitions of -0.0016% and 0.0039%; and the noise of the noise1
bench at ss 125 C, 20.77 uV in band and 24.09 uV folded at the amplifier,
76.05 uV at VIN through the extracted noise gain of 2.391 and 77.21 uV with
the kT/C noise. Slew, the comparator's offset and hysteresis and the input
charge's nonlinearity keep their budgets, because their blocks are not
built or not measured in the band, and the integrators' missed
nonlinearity has no term in the model. The mean SNDR over the four tones
and three noise seeds is 71.33 dB, 2.67 dB under the row, and 82.17 dB with
kT/C alone, so the amplifier's noise sets the gap: by hand, the 74 dB row
leaves the amplifier 51.95 uV at VIN against its 76.05 uV. The first
section's prediction of 78.57 dB, which took the amplifier's 28.24 uV as if
it were at VIN, was wrong by the noise gain and the folded noise; by hand,
the first design's 156.9 uV at VIN (section Noise) would have given about
65 dB. ``make system`` prints these figures, and the test that held the
prediction above the row stands as a listed miss (``tests/test_modulator.py``,
marked xfail with its reason) until the noise rows are met.

Sign-off
--------

``signoff/modulator.toml`` includes the copy of the locked limits and lists
the cells ``ota``, ``ota2``, ``integrator1``, ``integrator2`` and
``cs_array`` (the sampler's, which integrator1's bench loads), the benches
``ota``, ``ota_dc``, ``ota2``, ``noise1``, ``integrator1`` and
``integrator2``, and their own rows from the block budgets above, with a
row for each named term of the integrator benches, each second opinion, the
transition term's standard error, the benches' swing, and the noise rows of
section Noise. ``make test`` runs it after the sampler's configuration, and
it ends with SIGNOFF OPEN: the locked rows sndr and supply_current wait for
the loop bench and the blocks that it runs, area for the modulator top
cell, comparator_offset and comparator_resolution for the comparator, and
the rows ota_noise, ota_sampled_noise, noise_at_vin,
integrator1_nonlinearity, integrator2_nonlinearity and
integrator1_transition_resolution are missed and stand in
``signoff/pending`` with their figures. signoff takes a pending row only for
a check of the configuration with an item that fails, and a named cell or
bench whose file does not exist is an error rather than an open item, so the
blocks not built yet are named in the reasons of the rows that wait for
them.
