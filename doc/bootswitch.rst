Bootstrapped sampler
====================

The sampler of the modulator input is two cells. ``bootswitch`` holds the
bootstrapped NMOS main switch, the bottom-plate switch, the bootstrap
capacitor Cb with its charge pump, and the clock inverters. ``cs_array``
holds the sampling capacitor Cs and a hold capacitor Ch from the top plate to
VSS. Every device is ``sg13_lv_nmos``, ``sg13_lv_pmos`` or ``cap_cmim``.

Operation
---------

While CLK is low, Cb is precharged to VDD by a PMOS whose gate is the main
gate and whose n-well is the top plate of Cb (``boot_top``). The bottom plate
(``boot_bot``) is grounded, and the main gate (``gate``) is held at VSS
through a cascode with its gate at VDD.

When CLK rises, the gate of the pass PMOS (``pgate``) is pulled to the bottom
plate of Cb, which connects the top plate to the main gate. The gate rises,
turns on the device that connects the bottom plate of Cb to VIN, and settles
near VIN + VDD. ``pgate`` follows the bottom plate, so that the pass PMOS
keeps a gate-source voltage near VDD while its source rises above VDD.

CLKP opens the bottom-plate switch before CLK falls, and this instant is the
sampling instant. When CLK falls, the inverted clock grounds the bottom plate
of Cb first, which brings the main gate down to about VDD through the pass
PMOS. Then the source of the cascode is pulled to VSS and the gate is
discharged. The cascode source is the output of a NAND of the inverted clock
and a delayed copy of it, so the cascode never sees more than about VDD
across it. The top-plate hold capacitor keeps the floating plates near VSS
while the main gate falls, so the off bottom switch does not conduct before
the charge transfer.

Ports
-----

======  =========  ==================================================
port    direction  function
======  =========  ==================================================
VDD     supply     1.08 V to 1.32 V
VSS     ground     substrate, NMOS bulks, bottom-plate reference
VIN     input      signal, 0.2 V to 1.0 V
TOP     inout      top plate of Cs and Ch
BOT     inout      bottom plate of Cs
CLK     input      track while high
CLKP    input      bottom-plate switch, rises with CLK, falls before it
======  =========  ==================================================

``gate`` and ``boot_top`` are labelled on metal in the top cell of
``bootswitch``.

Timing
------

============================================  ===========================
quantity                                      value
============================================  ===========================
sampling rate                                 10 MS/s (period 100 ns)
CLK                                           high for 50 ns, 1 ns edges
early fall of CLKP before CLK (t_early)       2 ns
longest gap from the fall of CLK to transfer  20 ns
input                                         0.8 Vpp at 0.6 V
============================================  ===========================

The transfer of the held charge may start at any time up to 20 ns after CLK
starts to fall, which leaves 26 ns of the hold phase for the transfer.

Sizes
-----

The sizes come from ``segprim.sizing`` and are written into
``views/bootswitch.spice`` and ``views/cs_array.spice`` by
``segprim.netlist``. They are a first cut from schematic runs; the hand
analysis will replace them.

===============================  ========================================
part                             size
===============================  ========================================
main switch                      10 fingers of 4 um, L 0.13 um
bottom-plate switch              2 fingers of 5 um, L 0.13 um
Cb                               4 units of 13 x 13 um, about 1.02 pF
Cs                               4 units of 13.425 x 13.425 um, 1.09 pF
Ch                               2 units of 13.425 x 13.425 um, 0.545 pF
``boot_top`` n-well              3.20 x 3.31 um (10.6 um2)
``bootswitch`` cell              30.14 x 31.27 um (942.5 um2)
===============================  ========================================

Results after extraction
------------------------

The figures below come from ``signoff run signoff/segprim.toml``, run by
``.ci/run`` in a clean clone of commit e8f1393 on 8 cores. The bench is the short
form (five staircase levels, 32 held samples, fin = 15/32 fs) at 1.08 V, with
t_early = 2 ns and the 20 ns transfer gap.

=====================  ==============  ========  ========  ========
figure                 limit           tt        ss_hot    ff_cold
=====================  ==============  ========  ========  ========
SFDR (dB)              at least 66     81.90     79.48     82.98
residual (uV)          at most 150     38.29     69.76     30.74
smallest Vgs (VDD)     at least 0.85   0.8904    0.8933    0.8863
largest Ron (ohm)      at most 500     31.81     39.03     27.98
clock current (uA)     stretch, 1.0    5.69      5.93      5.58
=====================  ==============  ========  ========  ========

All 40 mismatch samples at tt pass the four binding rows together. Over them,
SFDR lies between 81.72 and 82.15 dB, the residual between 37.06 and
39.81 uV, the smallest Vgs between 0.8881 and 0.8924 VDD and Ron between
31.35 and 32.23 ohm. The area of ``bootswitch`` is 942.5 um2 against
1500 um2. The clock-current stretch row is missed by a factor of about six.

One sampler run on the extracted netlists at tt, run standalone, takes 50.7 s
on one thread, over the 30 s that the budget allowed. ``.ci/run`` as a whole,
with the sign-off run and its six faults, took 8 min 29 s on 8 cores
(48.6 CPU-minutes).
