=========
diff_pair
=========

The diff pair is an hv MOS differential pair drawn with the kit's nmosHV or
pmosHV PCell. Each side is made of unit devices interdigitated in the order
ABBA along one row, so side A (D1, G1) and side B (D2, G2) share one centroid.
The devices in the right half of the row are mirrored, so each side holds as
many devices of one source-drain orientation as of the other. A dummy with
every terminal on the body net closes each end of the row. Both sides share
the source S.

The PMOS pair sits in an NWell on the body net B, with a closed n+ tie ring,
and a p+ ring on VSS encloses the well. The NMOS pair sits in a p+ ring on B.
The gain-boost amplifier of the binary array uses the PMOS pair as its input,
placed by the same row description, with its body on VDDH.

The layout and the SPICE subcircuit (``cells/diff_pair.spice``) are both
written by ``bazaarcells.primitives.DiffPair`` from one set of parameters.

Ports
=====

Every port is a Metal3 pin at the top edge of the cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - D1, D2
     - drains of side A and side B
   * - G1, G2
     - gates of side A and side B
   * - S
     - common source
   * - B
     - body: the NWell and its n+ ring (PMOS), or the p+ ring (NMOS)
   * - VSS
     - the p+ ring around the NWell, PMOS only

Parameters
==========

.. list-table::
   :header-rows: 1

   * - Parameter
     - Signed-off value
     - Legal range
   * - ``kind``
     - pmos
     - pmos or nmos
   * - ``w``, finger width
     - 10 um
     - 0.3 to 10 um, in steps of 10 nm
   * - ``l``, length
     - 2 um
     - 0.4 (pmos) or 0.45 (nmos) to 10 um, on the 5 nm grid
   * - ``units``, per side
     - 2
     - 2, 4, 6 or 8 (ABBA is repeated)
   * - ``fingers``, per unit
     - 1
     - 1 to 8
   * - ``ring``
     - width 0.5 um, clearance 0.65 um
     - see the guard_ring datasheet; at least 0.62 um beside an NWell (NW.f1), and at least 0.4 um around the NMOS pair, where the tap strip's implant must stay 0.31 um from the ring's (pSD.b)

Sizes outside these ranges raise ``RuleError`` before anything is drawn.

Figures
=======

The figures are from ``signoff run signoff/primitives.toml`` on 2026-12-22, on
the extracted netlist. ``benches/diffpair.sp`` feeds the PMOS pair a tail of
200 nA, holds both drains at 0.6 V and G2 at 0.2 V, the operating point of the
gain-boost amplifier, and sweeps G1 until the drain currents are equal. The
offset is G1 - G2 at that point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - sigma of the offset, 40 mismatch samples at tt
     - 1.13 mV
     - 2 mV (diff_pair_offset)
   * - area
     - 489.7 um2
     -
   * - extracted wiring capacitance
     - 36.0 fF
     -

With sigma(VT) = 4.5 mV um / sqrt(W L) for hv PMOS, each side of 40 um2 has
0.71 mV and the difference of the two sides 1.01 mV. The 40-sample estimate of
1.13 mV lies 12% above that, within the scatter of a 40-sample sigma (about
11% at one sigma).

Non-default instances
=====================

``signoff run signoff/variants.toml`` on 2026-12-22 signed these off for DRC
and LVS, and on 2026-12-23 the two instances of odd length.

.. list-table::
   :header-rows: 1

   * - Cell
     - kind, w, l (um)
     - units, fingers
     - Area (um2)
   * - diff_pair_nmos
     - nmos, 10, 2
     - 2, 1
     - 359.6
   * - diff_pair_smallest
     - pmos, 0.3, 0.4, ring width 0.3 um
     - 2, 1
     - 181.7
   * - diff_pair_largest
     - nmos, 10, 10
     - 8, 8
     - 25,406
   * - diff_pair_odd_length
     - pmos, 10, 0.425
     - 2, 1
     - 308.4
   * - diff_pair_nmos_odd_length
     - nmos, 10, 0.455
     - 2, 1
     - 203.7

The gate's via column sits at the middle of its fingers, which lies halfway
between grid points when both the fingers and the length in 5 nm steps are odd,
and the ring's tie does the same for a ring width of an odd number of steps.
Such a column is placed on the lower of the two grid points, so these sizes
draw like any other.
