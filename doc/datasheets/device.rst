======
device
======

The device is one hv NMOS or hv PMOS drawn with the kit's nmosHV or pmosHV
PCell, for the switches and source followers of the channel. Its fingers lie
in one row that the row placer of the other primitives draws, with source and
drain on alternate strips, the source first. The row has no dummies, because
nothing is matched to a lone device. The fingers share one poly bar below the
row, and every source, drain and gate strip lands on a Metal2 track, from which
a Metal3 trunk runs to the pin at the top edge of the cell.

The NMOS sits in a p+ guard ring on its body B, with a p+ tap strip under its
gate track. Because that ring ties the substrate, B must be joined to VSS at
the level above, as for the NMOS diff pair. The PMOS sits in an NWell on B with
a closed n+ tie ring, and a p+ ring on VSS encloses the well.

The layout and the SPICE subcircuit (``cells/device_nmos.spice``,
``cells/device_pmos.spice``, ``cells/device_nmos_isolated.spice``) are both written by
``bazaarcells.primitives.Transistor`` from one set of parameters. The
subcircuit holds one device line with the total width and ``ng`` set to the
finger count, and no ``m``.

Signed-off instances
====================

Two instances are signed off. device_nmos is sized as the switch on the
0.4 to 0.7 V nodes of the gate drive, which are VG (switched between VGR and
VGF), the ramp capacitor's switches and the trim switches of the reference.
It is 10 um wide in two fingers, so the drain strip between them is shared.
Its length is 0.6 um rather than the kit's least 0.45 um to keep the off
leakage of a capacitor switch small. ngspice on the schematic device at ff and
85 C, outside the locked corners, gives 63 pA at 0.45 um and 14 pA at 0.6 um
with 0.7 V on the drain. device_pmos is sized as the enable switch that pulls a
PMOS mirror's gate to VDDH and as the switch in series with the up ramp source,
where a few kOhm are of no consequence.

Ports
=====

Every port is a Metal3 pin at the top edge of the cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - D
     - drain
   * - G
     - gate
   * - S
     - source
   * - B
     - body: the p+ ring and tap strip (NMOS), or the NWell and its n+ ring (PMOS)
   * - VSS
     - the p+ ring around the NWell, PMOS only

Parameters
==========

.. list-table::
   :header-rows: 1

   * - Parameter
     - device_nmos
     - device_pmos
     - Legal range
   * - ``kind``
     - nmos
     - pmos
     - nmos or pmos
   * - ``w``, finger width
     - 5 um
     - 2 um
     - 0.3 to 10 um, in steps of 10 nm
   * - ``l``, length
     - 0.6 um
     - 0.4 um
     - 0.45 (nmos) or 0.4 (pmos) to 10 um, on the 5 nm grid
   * - ``fingers``
     - 2
     - 1
     - 1 to 64
   * - ``name``
     - device_nmos
     - device_pmos
     - a letter followed by letters, digits or underscores, ``device_`` and the kind when empty

The guard rings are 0.5 um wide with 0.65 um of clearance, and the n+ tie ring
of the PMOS is 0.5 um wide. Sizes outside these ranges raise ``RuleError``
naming the parameter and its range before anything is drawn.

Figures
=======

The figures are from ``signoff run signoff/primitives.toml`` on 2026-12-23, on
the netlists extracted with wire resistance. ``benches/device.sp`` drives each
switch with its gate at the rail that turns it on (the corner's supply for the
NMOS, 0 V for the PMOS) and passes 10 mV through it. The NMOS is measured with
its source at 0 V and at 0.7 V, the top of the VC range. Its off leakage is the
drain current with gate, source and body at 0 V and 0.7 V on the drain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - device_nmos on-resistance, source at 0 V
     - 218 Ohm
     - 295 Ohm
     - 159 Ohm
     -
   * - device_nmos on-resistance, source at 0.7 V
     - 269 Ohm
     - 407 Ohm
     - 180 Ohm
     -
   * - device_nmos off leakage
     - 0.060 pA
     - 1.37 pA
     - 0.002 pA
     - 6 pA (device_nmos_off)
   * - device_pmos on-resistance, source at the supply
     - 2250 Ohm
     - 3486 Ohm
     - 1473 Ohm
     -

The gate is driven from the corner's own supply, so slow_hot has 2.97 V on the
gate and fast_cold 3.63 V. An off switch on the ramp capacitor adds its
leakage to one ramp source, whose ratio to the other is held to 1% (60 pA of
the 6 nA I_ramp), and the device_nmos_off row holds the leakage to a tenth of
that.

The same bench on the schematic netlist at tt gives 189 Ohm for device_nmos
and 2216 Ohm for device_pmos, and a drain sweep of the bare devices through
zero agrees with both within 0.2% (``tests/test_device.py``). The extracted
NMOS is 15% higher than its schematic because of the resistance of its drain
and source wiring (16 and 13 Ohm in the extracted netlist),
while the PMOS, at ten times the resistance, is 1.5% higher.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Extracted wiring capacitance (fF)
   * - device_nmos
     - 59.6
     - 6.1
   * - device_pmos
     - 86.6
     - 4.9

Isolated NMOS
=============

With ``isolated=True`` the NMOS and its p+ ring on B sit in a p-well that is
isolated from the substrate, so that B can be tied to the source or to any
other node. The isolated p-well is closed below by nBuLay and at its sides by
a ring of NWell, which carries a closed n+ tie ring on the port ISO, and a p+
ring on VSS encloses the NWell. ISO must stay at least as high as B and VSS,
so that both junctions of the isolation stay reverse biased, and is normally
tied to VDDH. VSS ties the substrate, and B no longer needs to be
joined to VSS at the level above.

device_nmos_isolated is sized as a tile of the reference's pair8, which has
160 fingers of 10 um by 0.5 um with its body on its source. It holds 20 such
fingers, so eight tiles make pair8, each in its own isolated p-well with B
joined to S at the level above.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - D, G, S
     - drain, gate and source
   * - B
     - body: the p+ ring and tap strip inside the isolated p-well
   * - ISO
     - the NWell ring with its n+ tie and the nBuLay below the p-well, to VDDH
   * - VSS
     - the p+ ring around the NWell, the substrate

Every port is a Metal3 pin at the top edge of the cell.

.. list-table::
   :header-rows: 1

   * - Parameter
     - device_nmos_isolated
     - Legal range
   * - ``isolated``
     - True
     - True or False, and True for nmos only
   * - ``w``, ``l``, ``fingers``
     - 10 um, 0.5 um, 20
     - as for device_nmos
   * - ``iso_tie``, width of the n+ tie ring
     - 0.5 um
     - 0.3 um (one contact in Activ and Metal1) to 2 um
   * - ``iso_space``, space from the body ring's Activ to the NWell
     - 0.39 um
     - 0.39 um (nmosi.c, and NW.f at 0.24 um) to 4 um
   * - ``name``
     - device_nmos_isolated
     - ``device_nmos_isolated`` when empty

``iso_tie`` and ``iso_space`` are refused on a device that is not isolated.
The other dimensions follow from these two and the kit's rules, which
``bazaarcells.primitives.isolation`` reads from the technology file.

- The nBuLay reaches into the NWell by the larger of nmosi.d (0.62 um) and
  nmosi.b (1.24 um) less ``iso_space``, so that it encloses every Activ of the
  isolated p-well by nmosi.b. At the default space the reach is 0.85 um.
- The NWell encloses the n+ tie by NW.e (0.24 um) on both sides and is at
  least as wide as the nBuLay's reach and NW.a, so the nBuLay ends inside the
  NWell. At the default tie the NWell is 0.98 um wide.
- The p+ ring on VSS is 0.5 um wide. It lies at least NW.f (0.24 um) and the
  guard ring's least clearance (0.27 um) from the NWell, and NBL.f (0.5 um)
  from the nBuLay. At the defaults it lies 0.37 um from the NWell.

The isolation and the body ring are drawn around the same row as in
device_nmos, and a design with the option off is drawn exactly as before.

Extraction and LVS
------------------

Magic reads nBuLay as its deep n-well (DNWELL), and the kit's extraction
takes a p-well over it out of the substrate, so the device's body is the
net of the p+ ring on B. With ``parasitics = "rc"`` the body of each finger
reaches B through the p-well resistance of the kit's extraction. Magic
extracts no junction of the wells, so the subcircuit holds the one
sg13_hv_nmos on D G S B and no diode, and ISO and VSS reach no device in
either netlist. With the nBuLay removed from the smallest variant's layout,
``signoff run --only lvs`` on a scratch configuration failed with "the ports
B and VSS are shorted (that net is the substrate's)", which is the error a
body left on the substrate gives.

The junctions of the isolation are missing from every simulation
of the extracted cell. For the size of device_nmos_isolated, the kit's
isolbox model (``diodes.lib``, isolbox w = 23.62 um, l = 18.43 um, the
isolated p-well plus 1.05 um on each side) gives 0.21 pF and 19 pA from B to
ISO at 0.1 V on B and 3.3 V on ISO, in a scratch ngspice run at 27 C. Eight
tiles load pair8's source with about eight times that.

An NWell ring that is open on one side is not seen by sign-off. The kit's
deck judges only the width of the NWell over nBuLay (nmosi.d), and Magic takes
any p-well over nBuLay out of the substrate. With a 2 um gap cut through the
NWell of the smallest variant and its n+ tie cut back with whole contacts, a
scratch ``signoff run --only drc,lvs`` passed both. The layout check
(``python3 -m bazaarcells.checks.layout --ring-only``) therefore requires every
NMOS over nBuLay to lie in the hole of a closed NWell ring that nBuLay fills,
and the isolation_ring_opened fault of ``signoff/primitives.toml`` draws the
NWell without its left side to show that it does.

Figures
-------

``benches/device_iso.sp`` measures two copies of the extracted cell with
their sources 0.1 V above VSS, 0.45 V from gate to source, 1 V on the drain
and ISO at the corner's supply. One has its body on its source and the other
its body on VSS. The device_nmos_isolated_body row holds the ratio of their
drain currents to at least 1.5, because a body left on the substrate gives a
ratio of exactly 1. The figures are from ``signoff run signoff/primitives.toml``
on 2026-12-23, on the netlist extracted with wire resistance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - drain current, body on source
     - 474.2 nA
     - 756.5 nA
     - 235.5 nA
     -
   * - drain current, body on VSS
     - 213.6 nA
     - 363.6 nA
     - 93.1 nA
     -
   * - ratio of the two
     - 2.220
     - 2.081
     - 2.530
     - at least 1.5 (device_nmos_isolated_body)

The same bench on the schematic netlist gives 2.2199, 2.0809 and 2.5298, and
at tt the schematic agrees with the bare sg13_hv_nmos within 0.1%
(``tests/test_device.py``). The cell is 521.6 um2 with 58.5 fF of extracted
wiring capacitance.

Non-default instances
=====================

``signoff run signoff/variants.toml`` on 2026-12-23 signed these off for DRC
and LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - kind, w, l (um)
     - fingers
     - Area (um2)
   * - device_nmos_smallest
     - nmos, 0.3, 0.45
     - 1
     - 30.8
   * - device_pmos_smallest
     - pmos, 0.3, 0.4
     - 1
     - 79.0
   * - device_nmos_largest
     - nmos, 10, 10
     - 64
     - 10,625
   * - device_pmos_largest
     - pmos, 10, 10
     - 64
     - 12,283
   * - device_nmos_many_fingers
     - nmos, 1, 0.5
     - 16
     - 125.0
   * - device_pmos_many_fingers
     - pmos, 1, 0.4
     - 16
     - 188.7
   * - device_nmos_odd_length
     - nmos, 2, 0.455
     - 3
     - 47.5
   * - device_pmos_odd_length
     - pmos, 2, 0.405
     - 3
     - 102.7

The isolated variants take the least and greatest ``iso_tie`` and
``iso_space`` together and crossed. In device_nmos_isolated_wide_tie the
NWell's width is set by the tie, and in device_nmos_isolated_far_well by the
nBuLay's reach of 0.62 um (nmosi.d).

.. list-table::
   :header-rows: 1

   * - Cell
     - w, l (um), fingers
     - iso_tie, iso_space (um)
     - Area (um2)
   * - device_nmos_isolated_smallest
     - 0.3, 0.45, 1
     - 0.3, 0.39
     - 102.1
   * - device_nmos_isolated_largest
     - 10, 10, 64
     - 2, 4
     - 20,749
   * - device_nmos_isolated_wide_tie
     - 1, 0.5, 2
     - 2, 0.39
     - 180.5
   * - device_nmos_isolated_far_well
     - 1, 0.5, 2
     - 0.3, 4
     - 302.8

With an odd number of fingers and a length of an odd number of 5 nm steps, the
middle of the gate lies halfway between grid points, and its via column is
placed on the lower one, as in the diff pair.
