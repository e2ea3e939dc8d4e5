======
mirror
======

The mirror is a 1:1 hv NMOS current mirror drawn with the kit's nmosHV PCell.
Each side is made of unit devices that are interdigitated in the order ABBA
along one row, so the input devices (A) and the output devices (B) share one
centroid. The devices in the left half of the row have their sources on the
left and those in the right half on the right, so each side holds as many
devices of one orientation as of the other. A dummy device with every terminal
on VSS closes each end of the row, and a p+ guard ring with contacts on Metal1
encloses the row. The input side is diode-connected inside the cell.

The sources join a Metal2 bus that runs to the VSS pin at the left edge. The
guard ring meets that bus at one point, under the pin, so the mirror's current
reaches VSS without flowing through the substrate tie. Every source and drain
strip and the ring tie land on their bus with a column of Via1 cuts, two on
the narrowest bus and as many as the bus width holds on a wider one.

The layout and the SPICE subcircuit (``cells/mirror.spice``) are both written by
``bazaarcells.primitives.Mirror`` from one set of parameters.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - IN
     - Metal2, left edge
     - input current, drain and gate of the A devices
   * - OUT
     - Metal2, right edge
     - output current, drain of the B devices
   * - VSS
     - Metal2, left edge, over the ring tie
     - sources, dummies and substrate

Parameters
==========

Every length must lie on the kit's 5 nm grid, and ``w`` on 10 nm, because the
PCell draws no contacts on a finger off that grid.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Signed-off value
     - Legal range
   * - ``w``, unit width
     - 10 um
     - 0.3 to 10 um, in steps of 10 nm
   * - ``l``, unit length
     - 10 um
     - 0.45 to 10 um, in steps of 5 nm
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

Sizes outside these ranges raise ``RuleError`` before anything is drawn. The
smallest and largest value of every parameter are drawn in the non-default
instances below, which are signed off for DRC, LVS and the ratio.

Choice of size
==============

The signed-off instance is sized for 10 uA at a gate overdrive of about 0.3 V,
because matching per area is better in strong inversion. At tt the gate sits at
0.907 V and gm/Id is 5.81 per volt (ngspice, one unit at the mirror's
operating point).

With sigma(VT) = 7 mV um / sqrt(W L), each side of 200 um2 has a sigma of
0.49 mV, so the difference between the sides has 0.70 mV and the ratio a sigma
of 0.41%. That is less than half of the 1% that the specification allows over
40 samples, which leaves room for the scatter of a 40-sample estimate. Units of
5 um length would give 0.58% and were not chosen because the margin would be
thin. The kit limits the length of one nmosHV to 10 um, so a longer device
would need units in series.

Figures
=======

The figures below are from ``signoff run signoff/primitives.toml`` on
2026-12-22, on the netlist that Magic extracted with wire resistance
(``parasitics = "rc"``). The bench (``benches/mirror.sp``) drives 10 uA into IN
and holds OUT at the voltage of IN. The earlier layout, whose source bus was
tied to the ring at both ends through single cuts, is shown beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Earlier layout (tt, slow_hot, fast_cold)
     - Limit
   * - ratio error, \|Iout / Iin - 1\|
     - 0.0054%
     - 0.0048%
     - 0.0061%
     - 0.0063%, 0.0056%, 0.0072%
     - 1%
   * - sigma/mean of Iout, 40 mismatch samples
     - 0.366%
     -
     -
     - 0.366%
     - 1%

The sigma is set by the devices' mismatch, which the layout change leaves
alone, so it is the same to three digits.

The bench was also run once at the crossings that the specification's ranges
allow, with ``signoff sim signoff/primitives.toml mirror --samples 0`` on
2026-12-22. At ss, -40 C and 2.97 V (``--corner slow_hot --at temp=-40``) the
ratio error was 0.0059% (0.0069% on the earlier layout), and at ff, 85 C and
2.97 V (``--corner fast_cold --at temp=85 --at vdd=2.97``) it was 0.0050%
(0.0059%). The mirror has no resistor or capacitor, so the crossing of
passives against transistors does not apply to it.

The layout is 1097.0 um2 and carries 80.0 fF of extracted wiring capacitance.

Non-default instances
=====================

These instances are built by ``make`` into ``build/gds/variants`` and
``cells/variants``, and ``signoff run signoff/variants.toml`` signs them off
for DRC, LVS and the ratio at the three locked corners, on netlists extracted
with wire resistance. The bench (``benches/mirror_variants.sp``) drives each
with 10 uA and holds its output at the voltage of its input, and each is held
to the 1% of the mirror_ratio row. The figures are from that run on
2026-12-22, and those of mirror_odd_ring from the run on 2026-12-23.

.. list-table::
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

With both drains at the same voltage the schematic has no systematic error, so
what remains is the resistance of the wiring. The sources of all four devices
join one Metal2 bus 0.7 um wide, which reaches the VSS pin at the left end of
the row. Each unit carries 5 uA, so the bus carries 20 uA from the first source
strip to the pin and 5 uA less past each strip. At 88 mOhm per square the
sources sit 30.6 uV (A), 51.6 uV (B), 78.7 uV (B) and 85.8 uV (A) above the
pin, so the B sources are on average 7.0 uV higher than the A sources, which
lowers Iout by 5.81 x 7.0 uV, or 0.0041%. The extracted netlist gives
-0.0054% at tt (the bench's ``ratio_signed_pct``, from ``signoff sim
signoff/primitives.toml mirror --corner tt --samples 0``), with the same sign.
The remaining 0.0013% comes from the vias and the Metal1 strips, which the hand
calculation leaves out. A linear gradient along the row cancels in the common
centroid, which the hand calculation assumes.

When the output drain is higher than the input drain, the output current
rises by the output conductance of the B devices alone. At tt and a step of
0.5 V the mirror gives +0.432%, and one unit at the same gate voltage gives
+0.432% (``tests/test_mirror_systematic.py``, which compares the two within
10%).

Layout check
============

``python -m bazaarcells.checks.layout build/gds/mirror.gds`` reads the built
GDS and traces the nets from the labels. It fails unless every row has a dummy
at both ends, the devices of each drain net share the centroid of all active
devices (area-weighted, within 10 nm in x and in y), and each such group holds
as many devices with its source on the left as on the right. The guard ring
must be a closed p+ ring at least 0.30 um wide, outside NWell, covered by
Metal1, tied by a label to a net and carrying contacts on each of its four
sides, and it must enclose every NMOS Activ shape whole. The check does not
look at the spacing of the contacts along the ring, and it compares nets by
their label text, so a dummy on a Metal1 island labelled VSS counts as tied to
VSS even where the island reaches no other VSS shape.
