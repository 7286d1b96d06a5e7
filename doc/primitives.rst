Layout primitives
=================

The primitives are the parts from which the analog blocks are drawn: a tap
ring, a switch array, a cap_cmim unit array and a matched pair. Each is a
Python module under ``segprim/primitives`` that checks its parameters, draws
into a Magic script and writes a schematic whose ports are labelled on metal
in the layout. A parameter that is off the 5 nm grid, below a kit minimum or
above the sg13_lv model's range is refused with a ``ValueError`` that names
the parameter, its value and the rule.

Tap ring
--------

The ring is a closed loop of contacted tie, ptap on the substrate or ntap in
an NWell that also covers everything inside the ring. Its Metal1 follows the
Activ, and the bulk net is labelled on the bottom side.

============  =======  =====================================================
parameter     default  range
============  =======  =====================================================
kind          ptap     ptap or ntap
inner_width   4.0 um   at least Act.b (0.21 um)
inner_height  4.0 um   at least Act.b (0.21 um)
ring_width    0.5 um   at least Cnt.a + 2 Cnt.c (0.30 um)
net           VSS      name of the tie net
============  =======  =====================================================

Switch array
------------

The switch array is a row of equal sg13_lv_nmos or sg13_lv_pmos switches,
each on its own Activ, flanked by dummy devices. Drains are joined on a
Metal2 plate over the channel, sources on a Metal1 bar below it and gates on
a Metal1 strip above it. Every terminal of a dummy is tied to the bulk
through the ring.

============  ============  ================================================
parameter     default       range
============  ============  ================================================
device        sg13_lv_nmos  sg13_lv_nmos or sg13_lv_pmos
width         2.0 um        0.49 um to 10 um per finger
length        0.13 um       0.13 um to 10 um
fingers       2             at least 1
switches      1             at least 1
dummies       1             at least 0, dummy fingers at each end
ring          true          false only inside a block that ties the bulk
ring_width    0.5 um        as for the tap ring
bulk          B             name of the bulk net
============  ============  ================================================

The finger width of 0.49 um is the narrowest contacted finger whose drain
column holds a Via1 and the Metal1 area (Cnt.a, Cnt.c, V1.a, V1.c1, M1.d).
The upper limits are those of the sg13_lv model.

Cap array
---------

The cap array places cap_cmim units of one size on a grid, groups of units
about a common centroid, with an optional ring of dummy units. Bottom plates
are joined on Metal3 buses below the array and top plates on TopMetal1 buses
above it.

============  ========  =====================================================
parameter     default   range
============  ========  =====================================================
unit_width    10.0 um   2.04 um (MIM.a, TM1.a) to 28.8 um (Slt.c, MIM.c)
unit_length   10.0 um   as unit_width
groups        one of 4  units and top and bottom nets of each group
dummy_ring    false     true adds a ring of dummy units
dummy_net     VSS       net of both plates of the dummies
============  ========  =====================================================

A unit's area is at least 1.3 um2 (MIM.f) and at most 5625 um2 (MIM.g).
With more than one group, every group must have an even number of units.

Matched pair
------------

The matched pair holds two equal devices A and B with a shared source. Each
device is split into two halves of ``fingers / 2`` fingers, and every half
sits on its own Activ. With pattern ``abba`` the halves form one row, A at
both ends and the two halves of B joined into one device in the middle. With
pattern ``centroid`` they form a two-by-two, A and B in the bottom row and B
and A in the row above, so that both devices have their centroid at the
centre of the array. Every row ends in dummy fingers at both sides, tied to
the bulk through the pair's own tap ring, ptap for sg13_lv_nmos and ntap in
an NWell for sg13_lv_pmos.

The finger orders for four fingers per device and one dummy finger at each
end are, with d for a dummy:

==========  ==============================
pattern     rows, bottom first
==========  ==============================
abba        ``daabbbbaad``
centroid    ``daabbd`` and ``dbbaad``
==========  ==============================

The source bars of all halves are joined on Metal1. In the ``abba`` row the
outer halves of A are joined above the row, the gates on Metal1 and the
drains on Metal2. In the ``centroid`` array the diagonals cross in a channel
between the two columns, which holds one vertical line each for GA and DA on
Metal2, S on Metal1, and DB and GB on Metal3. The wiring of A and B is
therefore not alike (in ``abba`` the nets of A loop over B, while those of
B stay local), so the two devices see different wire resistance and
capacitance.

============  ============  ================================================
parameter     default       range
============  ============  ================================================
device        sg13_lv_nmos  sg13_lv_nmos or sg13_lv_pmos
width         2.0 um        0.49 um to 10 um per finger
length        0.13 um       0.13 um to 10 um
fingers       2             even, at least 2, fingers of each device
pattern       abba          abba or centroid
dummies       1             at least 1, dummy fingers at each end
ring_width    0.5 um        as for the tap ring
bulk          B             name of the bulk net, none of the other ports
============  ============  ================================================

======  =================================================
port    function
======  =================================================
DA      drain of A, on the Metal2 plate of its first half
DB      drain of B, on the Metal2 plate of its first half
GA      gate of A, on a Metal1 gate strip
GB      gate of B, on a Metal1 gate strip
S       shared source, on the Metal1 source bar
B       bulk, on the bottom side of the ring
======  =================================================

The schematic holds one instance per half (``XA1``, ``XA2``, ``XB1`` and,
for ``centroid``, ``XB2``), each with the width and finger count that is
drawn. The dummies are left out of the schematic, because the LVS check drops
devices whose terminals are all shorted.

Cells at two sizes
------------------

Every primitive is built at two sizes by ``make`` into ``tests/cases`` and
listed in ``signoff/segprim.toml``. The signoff run needs a device in every
schematic, so each ring cell holds one cap_cmim of the given sides inside
the ring. Areas are from ``signoff run signoff/segprim.toml --only
drc,lvs,pex`` on commit ba22f8b, in which every cell below passed DRC, LVS
and extraction.

The kit's DRC deck that the sign-off run executes holds the latch-up rule
LU.b (N+ Activ within 20 um of a substrate tie) and the wide-metal spacings
M1.e, M1.f, M2.e, M2.f, TM2.b and TM2.bR. Its log of the sign-off run of
commit 9cb1f93 (``build/signoff/segprim/drc/front.log``) names each of them
as executed, so the project has no check of its own for these rules.

=======================  =======================================================  ==========
cell                     parameters                                               area (um2)
=======================  =======================================================  ==========
ring_ptap_small          ptap, 6 x 6 um inside, ring 0.3 um, cap 3 x 3            44.36
ring_ptap_large          ptap, 14 x 10 um inside, ring 1 um, cap 7 x 5            193.68
ring_ntap_small          ntap, 6 x 6 um inside, ring 0.3 um, cap 3 x 3            50.13
ring_ntap_large          ntap, 12 x 8 um inside, ring 1 um, cap 6 x 4             151.75
switch_nmos_small        W 1 um, L 0.13 um, 2 fingers, 1 switch                   30.60
switch_nmos_large        W 5 um, L 0.5 um, 6 fingers, 2 switches, 2 dummies       165.73
switch_pmos_small        W 1 um, L 0.13 um, 2 fingers, 1 switch                   35.60
switch_pmos_large        W 5 um, L 0.2 um, 4 fingers, 2 switches, 2 dummies       116.62
cap_array_small          5 x 4 um units, one group of 2                           135.2
cap_array_large          12 x 12 um units, two groups of 4, dummy ring            6049.2
matched_pair_nmos_small  W 1 um, L 0.13 um, 2 fingers, abba                       53.54
matched_pair_nmos_large  W 4 um, L 0.5 um, 4 fingers, centroid, 2 dummies         234.82
matched_pair_pmos_small  W 1 um, L 0.13 um, 2 fingers, centroid                   101.44
matched_pair_pmos_large  W 4 um, L 0.5 um, 4 fingers, abba, 2 dummies             157.12
=======================  =======================================================  ==========

W is per finger, and fingers are per switch or per device. A cell without a
dummy count has one dummy finger at each end.

Centroids
---------

``make centroid`` extracts each built cap array and matched pair with Magic
and reads the devices from the extraction, not from the generator. Devices
are grouped by the nets they connect (the gate net of a MOS, the two plate
nets of a cap_cmim), and dummies, whose terminals all sit on one net, are
left out. Magic gives each device a corner point rather than its centre, so
the check refuses a cell whose grouped devices differ in size. The centroid
of each group is the area-weighted mean of those points, and the largest
distance between two groups must stay within one 5 nm grid step. From
``make centroid`` on the commit that adds the check:

=======================  ======  ================  ===================
cell                     groups  devices a group   centroids apart
=======================  ======  ================  ===================
cap_array_small          1       2                 (one group)
cap_array_large          2       4                 0.0 nm
matched_pair_nmos_small  2       2                 0.0 nm
matched_pair_nmos_large  2       4                 0.0 nm
matched_pair_pmos_small  2       2                 0.0 nm
matched_pair_pmos_large  2       4                 0.0 nm
=======================  ======  ================  ===================

Matched pair mismatch
---------------------

``make pair-mismatch`` extracts the four matched pairs with wire
resistance, connects each device as a diode at the same drain current
(1 uA a square, VDD 1.2 V for the PMOS pairs), and runs an operating point
at tt and 27 C with ``mos_tt_mismatch`` for 40 fixed seeds (1 to 40). The
figure is the standard deviation of V(GA) - V(GB). Every extracted finger
is its own instance and draws its own mismatch. The hand figure follows
Pelgrom with the kit's one-sigma parameters (delvto, factuo, dw and dl of
the low-voltage MOS mismatch library), for devices of n fingers of width W
and length L::

    sigma(dVt)       = delvto / sqrt(n W L)
    sigma(dbeta/beta) = sqrt(factuo^2 / (n W L) + ((dl/L)^2 + (dw/W)^2) / n)
    sigma(dVgs)      = sqrt(2 (sigma(dVt)^2 + (sigma(dbeta/beta) / (gm/Id))^2))

with gm/Id read from the operating point of one finger of device A without
mismatch. The check fails when the ratio of the two leaves 0.7 to 1.4,
which still takes in the 11% spread of a 40-sample estimate and catches a
factor of 2. From ``make pair-mismatch`` on the commit that adds the bench:

=======================  ===============  =====  =========  ==========  =========  =====
cell                     W x L x n (um)   gm/Id  mean (mV)  sigma (mV)  hand (mV)  ratio
=======================  ===============  =====  =========  ==========  =========  =====
matched_pair_nmos_small  1 x 0.13 x 2     13.50  -0.248     12.267      10.929     1.12
matched_pair_nmos_large  4 x 0.5 x 4      17.41  -0.034     1.895       1.962      0.97
matched_pair_pmos_small  1 x 0.13 x 2     11.21  -0.733     6.378       6.317      1.01
matched_pair_pmos_large  4 x 0.5 x 4      11.14  -0.216     1.331       1.140      1.17
=======================  ===============  =====  =========  ==========  =========  =====

The unit test runs the same bench on the schematic of the large NMOS pair,
whose halves are single instances, and holds it to the same band.

Ring closure
------------

``make rings`` reads each built GDS of the sign-off configuration and finds
the tap rings from the layout alone. A ptap ring is Activ under pSD outside
NWell, and an ntap ring is Activ inside NWell without pSD. A merged tap shape
is a ring when its bounding box, less the shape, leaves a part that touches at
most one side of the box, which is the inside of the ring whether it is closed
or not. The ring is closed in a layer when that layer's merged shapes on the
ring form a polygon whose hole takes in the inside. Activ and Metal1 are
judged as drawn. Each contact is grown by half of Cnt.a + 2 Cnt.b (0.52 um),
less 1 nm, so a space between neighbouring contacts that could hold one more
contact at minimum spacing breaks the row. Kissing corners do not join. Every
MOS gate (GatPoly over Activ) outside NWell must lie inside a ptap ring, and
every one inside NWell inside an ntap ring. A cell that cannot be read fails,
as does a listed miss that no longer occurs. The listed misses stand in
``signoff/ring_misses`` with their reasons.

From ``make rings`` on commit 12b7665:

=======================  =====  ===========  ======================  =====  =========
cell                     rings  kind         Activ, Cont, Metal1     width  MOS gates
=======================  =====  ===========  ======================  =====  =========
ring_ptap_small          1      ptap         closed                  0.30   0
ring_ptap_large          1      ptap         closed                  1.00   0
ring_ntap_small          1      ntap         closed                  0.30   0
ring_ntap_large          1      ntap         closed                  1.00   0
switch_nmos_small        1      ptap         closed                  0.50   4
switch_nmos_large        1      ptap         closed                  0.50   16
switch_pmos_small        1      ntap         closed                  0.50   4
switch_pmos_large        1      ntap         closed                  0.50   12
cap_array_small          0                                                  0
cap_array_large          0                                                  0
matched_pair_nmos_small  1      ptap         closed                  0.50   6
matched_pair_nmos_large  1      ptap         closed                  0.50   16
matched_pair_pmos_small  1      ntap         closed                  0.50   8
matched_pair_pmos_large  1      ntap         closed                  0.50   12
cs_array                 1      ptap         closed                  1.00   0
bootswitch               3      ptap, ntap   closed                  0.36   35
=======================  =====  ===========  ======================  =====  =========

Widths are the smallest Activ width of the ring in um. ``bootswitch`` has
its cell's ptap ring, the VDD ntap ring around the PMOS whose bulk is VDD,
and an ntap ring tied to ``boot_top`` around the precharge and pass PMOS
(three gates), which is drawn by the ring primitive and whose NWell is the
boosted well. No miss is listed, and ``signoff/ring_misses`` is empty. The
fault ``ring_open`` leaves out the top right corner of every tap ring in
the generator, and the check then fails with ``open ring``.

Random sizes
------------

``make random-primitives SEED=N COUNT=K`` draws K legal parameter sets of
each primitive with a fixed seed (a set that the primitive refuses is drawn
again), builds them into ``build/random``, writes a sign-off configuration
for them and runs its DRC and LVS. It is a score and not part of
``make test``. With ``SEED=20261225 COUNT=8`` on the commit that adds it,
all 32 draws were clean in DRC and LVS: rings of 5 to 20 um inside with
ring widths of 0.30 to 1.5 um, switch arrays and matched pairs of 0.5 to
10 um fingers and 0.13 to 1 um lengths, and cap arrays of 2.1 to 20 um
units in one or two groups, with and without the dummy ring.

Open points
-----------

The mismatch bench does not separate the part of the spread that the
unequal wiring of A and B adds (see the matched pair section).
