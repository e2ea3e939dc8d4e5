======
mirror
======

The mirror is a common-centroid hv current mirror with one diode-connected
input and one or more outputs, each a whole number of units of the input's
size. It comes from two generators. ``bazaarcells.primitives.Mirror`` draws
the 1:1 hv NMOS mirror ``mirror`` by hand, and
``bazaarcells.primitives.RatioMirror`` draws hv NMOS or hv PMOS mirrors with
any set of unit counts (for example 1 : 1 : 4 : 12) with the row placer of the
diff pair and the device. In both, the layout and the SPICE subcircuit
(``cells/NAME.spice``) are written from one set of parameters.

Ratioed mirror
==============

The unit counts are given input first, so ``units = (1, 1, 4, 12)`` is an
input of one unit and outputs of 1, 4 and 12 units. Every unit is drawn as two
equal devices. The devices of the first half of the array are spread over it,
each side's as evenly as its count allows, and the second half is the first
turned by 180 degrees about the array's centre. Every side therefore has its
centroid at the centre of the array for any set of counts, odd ones included.
The devices of the second half are mirrored, so each side holds as many
devices with the source on the left as on the right, also for an odd number of
fingers. The array is one row, or two rows of equal length, and every row has a
dummy device at each end with every terminal on the body net.

Every device's gate is on IN, its source on the supply and its drain on IN
(input) or on its output. The NMOS mirror has its sources, dummies and body on
VSS, in a p+ ring on VSS with a p+ tap strip under each row. The PMOS mirror
sits in an NWell on VDDH with a closed n+ tie ring, its sources and dummies on
VDDH, and a p+ ring on VSS encloses the well. Source and drain strips land on
Metal2 tracks over each row, the gates on a track below it, and a Metal3 trunk
for each net runs to its pin at the top edge of the cell.

1:1 NMOS mirror
===============

``mirror`` is drawn by ``Mirror``. Each side is made of single-finger units
interdigitated in the order ABBA along one row, so the input devices (A) and
the output devices (B) share one centroid. The devices in the left half of the
row have their sources on the left and those in the right half on the right. A
dummy with every terminal on VSS closes each end of the row, and a p+ guard
ring with contacts on Metal1 encloses the row.

The sources join a Metal2 bus that runs to the VSS pin at the left edge. The
guard ring meets that bus at one point, under the pin, so the mirror's current
reaches VSS without flowing through the substrate tie. Every source and drain
strip and the ring tie land on their bus with a column of Via1 cuts, two on the
narrowest bus and as many as the bus width holds on a wider one.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - IN
     - Metal3 at the top edge (``Mirror``: Metal2, left edge)
     - input current, the drain and gate of the input devices and the gate of every output device
   * - OUT, or OUT1 to OUTn
     - Metal3 at the top edge (``Mirror``: Metal2, right edge)
     - output currents, OUT when there is one output, else numbered in the order of ``units``
   * - VDDH
     - Metal3 at the top edge, PMOS only
     - sources, dummies, the NWell and its n+ tie ring
   * - VSS
     - Metal3 at the top edge (``Mirror``: Metal2, left edge, over the ring tie)
     - the p+ ring, and for the NMOS mirror the sources and dummies

Parameters
==========

Every length must lie on the kit's 5 nm grid, and ``w`` on 10 nm, because the
PCell draws no contacts on a finger off that grid. Sizes outside these ranges
raise ``RuleError``, naming the parameter and its range, before anything is
drawn.

.. list-table:: RatioMirror
   :header-rows: 1

   * - Parameter
     - Legal range
   * - ``kind``
     - nmos or pmos
   * - ``w``, finger width
     - 0.3 to 10 um, in steps of 10 nm
   * - ``l``, length
     - 0.45 (nmos) or 0.4 (pmos) to 10 um
   * - ``units``, unit counts, input first
     - 2 to 6 counts, each 1 to 16, at most 32 in all
   * - ``fingers``, per device
     - 1 to 4
   * - ``rows``
     - 1 or 2
   * - ``ring``
     - see the guard_ring datasheet; clearance at least 0.62 um beside the NWell (NW.f1) and at least 0.4 um around NMOS rows, where the tap strip's implant must stay 0.31 um from the ring's (pSD.b)

.. list-table:: Mirror
   :header-rows: 1

   * - Parameter
     - Signed-off value
     - Legal range
   * - ``w``, unit width
     - 10 um
     - 0.3 to 10 um, in steps of 10 nm
   * - ``l``, unit length
     - 10 um
     - 0.45 to 10 um
   * - ``units``, per side
     - 2
     - 2, 4, 6 or 8 (ABBA is repeated)
   * - ``gap``, Activ to Activ
     - 0.5 um
     - 0.21 (Act.b) to 5 um
   * - ``bus``, Metal2 bus width
     - 0.7 um
     - 0.61 to 2 um (0.61 um holds two Via1 cuts with their M2.c enclosure)
   * - ``ring``
     - width 0.5 um, clearance 0.3 um
     - see the guard_ring datasheet

Signed-off instances
====================

.. list-table::
   :header-rows: 1

   * - Cell
     - kind
     - w, l (um)
     - units, fingers, rows
     - Current
     - Area (um2)
     - Wiring (fF)
   * - mirror
     - nmos
     - 10, 10
     - 1 : 1 (two ABBA units per side)
     - 10 uA
     - 1097.0
     - 80.0
   * - mirror_pmos
     - pmos
     - 2, 10
     - 1 : 1, 1, 1
     - 400 nA
     - 756.5
     - 34.0
   * - mirror_nmos_bank
     - nmos
     - 0.4, 10
     - 1 : 1 : 4 : 12, 1, 2
     - 200 nA per unit
     - 3960.6
     - 300.5
   * - mirror_pmos_bank
     - pmos
     - 1, 10
     - 1 : 1 : 4 : 12, 1, 2
     - 200 nA per unit
     - 4285.4
     - 334.9

Choice of size
==============

The mirrors are operated in strong inversion, at a gate overdrive of about
0.3 V, because matching per area is better there than in weak inversion. In
strong inversion the current error of a pair is 2 sigma(dVT) / Vov, so at a
given current it falls only with the length, and the kit's 10 um limit on one
device sets the best match that a unit can reach.

``mirror_pmos`` is the reference's PMOS mirror at 400 nA with 40 um2 of gate
per side, two devices of 2 um by 10 um. At tt its gate sits 0.917 V below VDDH
and gm/Id is 6.92 per volt, about 0.29 V of overdrive (ngspice, one device of
the side's 4 um at tt). With sigma(VT) = 4.5 mV um / sqrt(W L), each side has
0.71 mV and their difference 1.01 mV, so the ratio's sigma is 0.70%.

The bank mirrors are sized for a unit of 200 nA, the current of the bank's
smallest users, at the same overdrive. A PMOS unit is two devices of 1 um by
10 um (gm/Id 7.01 per volt, 0.910 V of gate) and an NMOS unit two devices of
0.4 um by 10 um (gm/Id 7.44 per volt, 0.831 V of gate). With sigma(VT) =
7 mV um / sqrt(W L) for the NMOS, a single NMOS unit of 8 um2 against the
input has a sigma of 2.6%, and a PMOS unit of 20 um2 1.0%. No row holds the
bank mirrors' mismatch, and a user that needs a closer copy needs longer
devices than the kit draws in one piece.

``mirror`` is sized for 10 uA. At tt its gate sits at 0.907 V and gm/Id is
5.81 per volt. Each side of 200 um2 has a sigma(VT) of 0.49 mV, so the
difference between the sides has 0.70 mV and the ratio a sigma of 0.41%.
Units of 5 um length would give 0.58% and were not chosen because the margin
would be thin.

Figures
=======

The figures are from ``signoff run signoff/primitives.toml`` on 2026-12-23, on
the netlists that Magic extracted with wire resistance (``parasitics = "rc"``).
``benches/mirror.sp`` drives 10 uA into ``mirror``, ``benches/mirror_pmos.sp``
draws 400 nA from ``mirror_pmos``, and ``benches/mirror_bank.sp`` feeds
200 nA to the input of each bank mirror. Every bench holds each output at the
voltage of its input.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - mirror_ratio
     - \|Iout / Iin - 1\| of ``mirror``
     - 0.0054%
     - 0.0048%
     - 0.0061%
     - 1%
   * - mirror_sigma
     - sigma/mean of Iout of ``mirror``, 40 mismatch samples
     - 0.366%
     -
     -
     - 1%
   * - mirror_pmos_ratio
     - \|Iout / Iin - 1\| of ``mirror_pmos``
     - 0.000059%
     - 0.000052%
     - 0.000069%
     - 1%
   * - mirror_pmos_sigma
     - sigma/mean of Iout of ``mirror_pmos``, 40 mismatch samples
     - 0.861%
     -
     -
     - 1%
   * - mirror_nmos_bank_ratio
     - worst \|Iout_k / (k Iin) - 1\| of ``mirror_nmos_bank``
     - 0.0034%
     - 0.0030%
     - 0.0038%
     - 1%
   * - mirror_pmos_bank_ratio
     - worst \|Iout_k / (k Iin) - 1\| of ``mirror_pmos_bank``
     - 0.0037%
     - 0.0032%
     - 0.0043%
     - 1%

The 40-sample sigma of ``mirror_pmos`` lies 23% above the hand calculation of
0.70%. The schematic gave 0.689% over the same 40 seeds (``signoff sim
signoff/primitives.toml mirror_pmos --corner tt --schematic --samples 40``).
The two sets of samples are independent (their correlation is 0.09), because
extraction numbers the devices differently, so each seed falls on other
devices. Both lie within the scatter of a 40-sample estimate, whose own sigma
is about 11%.

The bank mirrors' spread per output was measured once with ``signoff sim
signoff/primitives.toml mirror_bank --corner tt --samples 40`` on 2026-12-23,
on the extracted netlists. It gives a sigma of the ratio error of 2.72%,
1.87% and 1.71% for OUT1, OUT2 and OUT3 of ``mirror_nmos_bank``, and 1.05%,
0.86% and 0.80% for those of ``mirror_pmos_bank``, in line with the hand
calculation above.

The bench of ``mirror`` was also run once at the crossings that the
specification's ranges allow, with ``signoff sim signoff/primitives.toml
mirror --samples 0`` on 2026-12-22. At ss, -40 C and 2.97 V the ratio error was
0.0059%, and at ff, 85 C and 2.97 V it was 0.0050%. The mirrors have no
resistor or capacitor, so the crossing of passives against transistors does
not apply to them.

Non-default instances
=====================

These instances are built by ``make`` into ``build/gds/variants`` and
``cells/variants``, and ``signoff run signoff/variants.toml`` signs them off
for DRC and LVS. The instances of ``Mirror`` are also held to the 1% of the
mirror_ratio row at the three locked corners, on netlists extracted with wire
resistance, by ``benches/mirror_variants.sp``, which drives each with 10 uA and
holds its output at the voltage of its input. The figures of the ``Mirror``
instances are from that run on 2026-12-22 (mirror_odd_ring on 2026-12-23), and
the ``RatioMirror`` instances were signed off for DRC and LVS in the run on
2026-12-23.

.. list-table:: RatioMirror
   :header-rows: 1

   * - Cell
     - kind, w, l (um)
     - units, fingers, rows
     - ring width, clearance (um)
     - Area (um2)
   * - mirror_nmos_smallest
     - nmos, 0.3, 0.45
     - 1 : 1, 1, 1
     - 0.3, 0.4
     - 79.6
   * - mirror_pmos_smallest
     - pmos, 0.3, 0.4
     - 1 : 1, 1, 1
     - 0.3, 0.62
     - 152.0
   * - mirror_nmos_largest
     - nmos, 10, 10
     - 16 : 4 : 4 : 4 : 2 : 2, 4, 2
     - 2, 5
     - 60,144
   * - mirror_pmos_largest
     - pmos, 10, 10
     - 16 : 4 : 4 : 4 : 2 : 2, 4, 2
     - 2, 5
     - 62,206
   * - mirror_nmos_odd
     - nmos, 1, 2
     - 3 : 5 : 1, 3, 2
     - 0.5, 0.65
     - 1410
   * - mirror_pmos_odd
     - pmos, 1.5, 0.405
     - 1 : 3, 1, 1
     - 0.5, 0.65
     - 226.1

The largest instances hold the most sides, the largest count, the largest sum
of counts, the most fingers and both rows. The odd instances have odd counts,
and mirror_nmos_odd an odd number of fingers, so its orientations balance only
between the two halves of the array.

.. list-table:: Mirror
   :header-rows: 1

   * - Cell
     - w, l (um)
     - units, gap, bus (um)
     - ring width, clearance (um)
     - Area (um2)
     - Worst ratio error
   * - mirror_smallest
     - 0.3, 0.45
     - 2, 0.21, 0.61
     - 0.3, 0.27
     - 53.8
     - 0.0010%
   * - mirror_largest
     - 10, 10
     - 8, 5, 2
     - 2, 5
     - 9401.1
     - 0.0012%
   * - mirror_thin_ring
     - 2, 1
     - 2, 0.5, 0.7
     - 0.3, 0.27
     - 108.5
     - 0.0019%
   * - mirror_odd_length
     - 3, 0.455
     - 2, 0.5, 0.7
     - 0.5, 0.3
     - 104.9
     - 0.0027%
   * - mirror_six_units
     - 0.5, 2
     - 6, 0.3, 0.7
     - 0.5, 0.3
     - 280.2
     - 0.0006%
   * - mirror_odd_ring
     - 10, 10
     - 2, 0.5, 0.7
     - 0.305, 0.3
     - 1064.0
     - 0.0061%

``mirror_thin_ring`` is the size at which the top row of ring contacts was once
lost to rounding (LU.d1), and ``mirror_odd_length`` is the nearest legal
length to 0.453 um, which was once accepted and drawn off the grid.
``mirror_odd_ring`` has a ring width of an odd number of 5 nm steps, which
once put the tie's Via1 column halfway between grid points, where no cut fit.
Every via column is now centred on the grid point nearest its place, the lower
one when it lies halfway, and the tie's Metal1 pad still lies on the ring.

Systematic error
================

With every drain at the voltage of the input the schematic has no systematic
error, so what remains is the resistance of the wiring. In ``mirror`` the
sources of all four devices join one Metal2 bus 0.7 um wide, which reaches the
VSS pin at the left end of the row. Each unit carries 5 uA, so the bus carries
20 uA from the first source strip to the pin and 5 uA less past each strip. At
88 mOhm per square the sources sit 30.6 uV (A), 51.6 uV (B), 78.7 uV (B) and
85.8 uV (A) above the pin, so the B sources are on average 7.0 uV higher than
the A sources, which lowers Iout by 5.81 x 7.0 uV, or 0.0041%. The extracted
netlist gives -0.0054% at tt, with the same sign. The remaining 0.0013% comes
from the vias and the Metal1 strips, which the hand calculation leaves out. A
linear gradient along the row cancels in the common centroid, which the hand
calculation assumes. The ratioed mirrors carry much less current, so their
wiring leaves at most 0.0043%.

When the output drain is higher than the input drain, the output current
rises by the output conductance of the output devices alone. At tt and a step
of 0.5 V ``mirror`` gives +0.432%, and one unit at the same gate voltage gives
+0.432% (``tests/test_mirror_systematic.py``, which compares the two within
10%). ``tests/test_ratio_mirror.py`` compares the 1:4 and 1:12 outputs of the
schematic ``mirror_nmos_bank`` with 8 and 24 single devices at the mirror's
gate and drain voltage, within 1%.

Layout check
============

``python -m bazaarcells.checks.layout FILE.gds`` reads the built GDS and traces
the nets from the labels. Every mirror is judged in its matched mode, in which
each drain net other than the body is one group. It fails unless every row has
a dummy at both ends, every group shares the centroid of all active devices
(area-weighted, within 10 nm in x and in y), and each group holds as many
fingers with its source on the left as on the right. The p+ ring must be closed,
at least 0.30 um wide, outside NWell, covered by Metal1, tied by a label to a
net and carry contacts on each of its four sides, and it must enclose every
NMOS Activ shape whole. Around PMOS devices a closed n+ tie ring in NWell must
meet the same rules. The check does not compare the gate area of each group
with its unit count, which LVS does against the netlist. It also does not look
at the spacing of the contacts along a ring, and it compares nets by their
label text, so a dummy on a Metal1 island labelled VSS counts as tied to VSS
even where the island reaches no other VSS shape.
