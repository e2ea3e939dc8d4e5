==========
guard_ring
==========

The guard ring is a closed p+ substrate ring drawn around a keep-out box. It is
made of four Activ sides under one pSD ring, with a row of contacts along each
side and Metal1 over the whole ring, and it is the substrate tap of every NMOS
that it encloses. The keep-out box is the ThickGateOx outline of the devices
inside.

``bazaarcells.primitives.GuardRing`` draws the ring into any cell. Its rule
values are read from the kit's technology file, and an illegal value raises
``RuleError`` before anything is drawn.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Minimum
     - Rule
   * - ``width``
     - 0.5 um
     - 0.30 um
     - one contact (Cnt.a) with its Activ enclosure (Cnt.c) on both sides
   * - ``clearance``, keep-out box to ring
     - 0.3 um
     - 0.27 um
     - TGO.b
   * - ``net``
     - VSS
     -
     - label of the Metal1 pin

Both values must lie on the kit's 5 nm grid.

Signed-off cell
===============

LVS needs a device to compare, so the signed-off cell ``guard_ring`` is the
ring around one hv NMOS (w = 2 um, l = 0.5 um) whose source is tied to the
ring. Its ports are D and G on Metal1 and VSS on the ring. It passed DRC, LVS
and extraction in ``signoff run signoff/primitives.toml`` on 2026-12-22, at an
area of 19.1 um2.
