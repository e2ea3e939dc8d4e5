==========
guard_ring
==========

The guard ring is a closed p+ substrate ring drawn around a keep-out box. It is
made of four Activ sides under one pSD ring, with an array of contacts along
each side and Metal1 over the whole ring, and it is the substrate tap of every
NMOS that it encloses. The keep-out box is the ThickGateOx outline of the
devices inside.

``bazaarcells.primitives.GuardRing`` is a frozen dataclass, like every other
primitive. ``enclose(canvas, cell, box)`` draws the ring into any cell around
``box`` and returns its outer edge, ``draw(canvas)`` draws the signed-off cell
below, and ``netlist()`` writes that cell's subcircuit. Its rule values are
read from the kit's technology file, and an illegal value raises ``RuleError``
before anything is drawn.

The contacts of each side are counted in whole 5 nm grid steps and centred,
so a side exactly one contact wide (0.30 um) holds its row. A side that can
hold no contact raises ``RuleError``. When a side is wide enough for more than
four rows of contacts, the whole ring is drawn at the larger space of Cnt.b1
(0.20 um).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Legal range
     - Rule
   * - ``width``
     - 0.5 um
     - 0.30 to 2 um
     - one contact (Cnt.a) with its Activ enclosure (Cnt.c) on both sides
   * - ``clearance``, keep-out box to ring
     - 0.3 um
     - 0.27 to 5 um
     - TGO.b at the least, and well inside the 20 um of LU.b
   * - ``net``
     - VSS
     -
     - label of the Metal1 pin
   * - ``name``
     - guard_ring
     -
     - name of the cell and subcircuit

Both lengths must lie on the kit's 5 nm grid.

Signed-off cell
===============

LVS needs a device to compare, so the signed-off cell ``guard_ring`` is the
ring around one hv NMOS (w = 2 um, l = 0.5 um) whose source is tied to the
ring. Its ports are D and G on Metal1 and VSS on the ring. It passed DRC, LVS
and extraction in ``signoff run signoff/primitives.toml`` on 2026-12-22, at an
area of 19.1 um2.

Two non-default instances of the same cell are signed off for DRC and LVS in
``signoff run signoff/variants.toml`` (2026-12-22):

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Clearance (um)
     - Area (um2)
   * - guard_ring_smallest
     - 0.30
     - 0.27
     - 15.3
   * - guard_ring_largest
     - 2.0
     - 5.0
     - 283.0

The mirror variants in the mirror datasheet draw the ring at both ends of its
range too.
