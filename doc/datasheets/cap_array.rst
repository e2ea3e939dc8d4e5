=========
cap_array
=========

The cap array is a set of equal cap_cmim units drawn with the kit's cmim PCell
and split into groups of given unit counts. The units of every group are
placed so that the group's centroid lies at the centre of the array, and a
ring of dummy units closes the array on all four sides, so that every active
unit has a unit beside it in every direction. A dummy has both plates on the
bottom plate's net. The bottom plates (Metal5) of all units, dummies included,
are one sheet, which is the bottom port.

Two arrangements are drawn from the same generator.

- One group is placed as the most compact full rectangle of units. Its top
  plates (TopMetal1) are joined by one TopMetal1 fill over the core, so the
  units inside the core need only the MIM.b space of 0.6 um between them, and
  the dummies of the ring are joined into one TopMetal1 ring in the same way.
  The channel's ramp capacitor (``cap_ramp``) is drawn like this.
- Several groups are placed in one row, mirror-symmetric about its middle.
  The group of odd count, if any, takes the middle unit, and the others take
  pairs outward from it in order of increasing count. Each unit feeds its top
  plate up on TopMetal2 over the dummy above it to its group's TopMetal1 bus
  above the array. The ratioed instance (``cap_array``) is drawn like this.

The layout and the SPICE subcircuit are both written by
``bazaarcells.primitives.CapArray`` from one set of parameters. The netlist
holds one ``cap_cmim`` line for every unit, dummies included (with both plates
on the bottom net, which LVS drops as shorted devices), and no multiplier.
The top plate comes first on every line.

Wiring of a ratioed row
=======================

The wiring capacitance of a group must grow in proportion to its unit count,
so the ratio holds with the wiring included. Every unit of a ratioed row is
therefore wired the same way, whatever its group.

- Each feed runs over exactly one dummy and crosses every bus track. A track
  carries its group's bus in the middle and a bottom-net line on either side,
  so each feed crosses one line in every track.
- Each bus is as long as its group's share (the same length per unit for
  every group), centred on the group's feeds, and ends in a column gap.
- TopMetal1 shields on the bottom net lie below, between and above the bus
  tracks, so each bus sees the same neighbours along its whole length.
- Where the row's gap allows (at least 5.04 um), a TopMetal1 line on the
  bottom net lies between every two plates, and a TopMetal2 line on the
  bottom net between every two feeds. Before these lines were drawn, the
  row had a gap of 1.8 um, and its extracted group of eight carried 1.0% less
  capacitance per unit than its group of one (the sum of the extracted
  capacitances of each group). Most of that was the coupling of a plate to a
  neighbour of another group, which every plate of the group of one has on
  both sides.

No wiring runs below Metal5, so the area under an array stays free for
routing on Metal1 to Metal4. The Metal5 sheet ends at the dummy ring, because
a sheet wider than 30 um without MIM over it would need slits (Slt.c).

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - one per group (``C1 C2 C4 C8`` for ``cap_array``, ``VC`` for ``cap_ramp``)
     - TopMetal1, at the left end of the group's bus, or in the middle of the core for one group
     - top plates of the group's units
   * - ``bottom`` (``B`` for ``cap_array``, ``VSS`` for ``cap_ramp``)
     - Metal5, along the left edge of the sheet
     - bottom plates of every unit, and both plates of the dummies

Group ports are named ``C`` and the unit count when the counts differ, ``C``
and the group's index when two counts repeat, or by ``tops``.

Parameters
==========

Every length must lie on the kit's 5 nm grid. A shape that the generator
centres (a line or feed in a column gap, a dummy's tie, a bus or a cut) is
placed by its lower edge, snapped to the grid, with its width added to it. A
centre between two grid points therefore moves the shape 2.5 nm down or to
the left, and never narrows it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - cap_array
     - cap_ramp
     - Legal range
   * - ``side``, unit side (square)
     - 10 um
     - 10 um
     - 2.4 to 72.975 um
   * - ``gap``, MIM to MIM between units of two nets
     - 5.04 um
     - 1.8 um
     - 1.76 to 10 um
   * - ``groups``, unit counts
     - 1, 2, 4, 8
     - 27
     - 1 to 8 groups of at least one unit, at most one of odd count when there are several, at most 32 units in a ratioed row and 256 in one group
   * - ``tops``, group port names
     - (from the counts)
     - ``VC``
     - one name for each group, or none
   * - ``bottom``, bottom port name
     - ``B``
     - ``VSS``
     - any net name other than a group's

The least side is the least at which the PCell draws two columns of Vmim
cuts. With one column its TopMetal1 plate is 1.26 um wide, under TM1.a
(1.64 um). The largest side is the largest whose capacitance stays under the
kit's cmim_maxC of 8 pF (the MIM.g area of 5625 um2 allows 75 um). The least
gap keeps two plates of different nets TM1.b (1.64 um) apart, with the PCell's
plate reaching up to 0.06 um past its MIM. The TopMetal1 line between plates
needs a gap of 5.04 um and the TopMetal2 line between feeds a pitch of 8 um.

The MIM of every unit, dummies included, must not exceed 174,800 um2 in
total, the largest MIM area per chip that the kit recommends (MIM.gR, read as
``Mim_gR`` from the DRC deck's rule file). The side and the unit count
therefore limit each other. Every legal set of groups fits up to a side of
15.175 um (the worst is one group of 251 units, 759 with its ring), and at
the largest side at most 32 units, ring included, fit.

Values outside these ranges raise ``RuleError`` before anything is drawn, and
``tests/test_cap_array.py`` tries each limit one step past both sides. For the
area it tries a single group of 100 units of 34.845 um (174,841 um2 with the
ring, refused) and of 34.84 um (174,791 um2, accepted).

Figures
=======

The figures below are from ``signoff run signoff/primitives.toml`` on
2026-12-23, on the netlists that Magic extracted with wire resistance
(``parasitics = "rc"``). The bench (``benches/caparray.sp``) drives one group
of a copy of ``cap_array`` at a time with 1 V of AC at 100 kHz over a DC level
of half the supply, with the other groups, the bottom plate and the substrate
at ground, and reads the capacitance from the imaginary part of the current.
The unit is the group of one, and the ratio error is the worst of
\|C_group / (k C_unit) - 1\| over the other groups. The ramp capacitor is
measured the same way.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot (wcs)
     - fast_cold (bcs)
     - Limit
   * - ratio error, worst group
     - 0.082%
     - 0.075%
     - 0.090%
     - 1%
   * - group of one (``C1``)
     - 167.77 fF
     - 182.81 fF
     - 152.74 fF
     -
   * - group of two (``C2``)
     - 335.82 fF
     - 365.90 fF
     - 305.76 fF
     -
   * - group of four (``C4``)
     - 671.38 fF
     - 731.52 fF
     - 611.25 fF
     -
   * - group of eight (``C8``)
     - 1342.63 fF
     - 1462.92 fF
     - 1222.38 fF
     -
   * - ramp capacitor (``VC`` to ``VSS``)
     - 4.135 pF
     - 4.541 pF
     - 3.729 pF
     -

The worst group is the group of two at every corner. As a second method, the
bench charges the group of eight of a further copy with a 1 V ramp in 1 us
and integrates its current. The charge gives 1342.96 fF at tt, 0.024% above
the AC figure, and the same 0.024% at the other two corners.

From the extracted netlist, each unit of ``cap_array`` carries 16.17 to
16.31 fF of wiring (the group of one 16.17 fF, two 16.31 fF, four 16.25 fF
and eight 16.23 fF per unit), which is about 10% of the unit. The spread of
0.14 fF per unit is what the ratio error shows.

Hand calculation
================

``bazaarcells.sizing.cmim_unit`` gives one unit from the kit's model as
CJ times the area plus CJSW times the perimeter, 1.5 fF/um2 and 0.04 fF/um at
tt. A 10 um unit is 151.6 fF at tt, 166.6 fF at wcs and 136.6 fF at bcs.
``tests/test_cap_array.py`` runs ngspice on the schematic netlists of both
signed-off instances at the three corners and holds every group to k times
this value within 2%. The extracted group of one is 16.2 fF (10.7%) above the
hand value at tt because of its wiring. The extracted ramp capacitor,
4.135 pF at tt, is 1.0% above the 27 x 151.6 fF = 4.093 pF that
``sizing.ramp`` sizes the ramp current for, because of the TopMetal1 fill over
the core's gaps (41.6 fF to the bottom plate), so the ramp swing is about 1%
under its design value.

Area
====

``cap_ramp`` is 121.28 um by 57.68 um, 6995.4 um2 (``cap_ramp.area_um2``).
The area budget gives the ramp capacitor no area of its own, because it lies
over the output array, whose budget is 7000 um2. The capacitor with its dummy
ring fits that budget by 4.6 um2 (the stretch row ``ramp_cap_area``). The
drawn binary array is 12303 um2 (``signoff run signoff/primitives.toml``,
2026-12-25). The 27 units alone would take 125 um2 each,
as the budget assumes, and the ring of 28 dummies about doubles that.

``cap_array`` is 253.52 um by 74.34 um, 18846.7 um2. It is not part of the
channel and has no budget.

Non-default instances
=====================

These instances are built by ``make`` into ``build/gds/variants`` and
``cells/variants``, and ``signoff run signoff/variants.toml`` signs them off
for DRC and LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - side, gap (um)
     - groups
     - Area (um2)
   * - cap_array_smallest
     - 2.4, 1.76
     - 1, 2
     - 666.8
   * - cap_array_largest
     - 72.975, 10
     - 1, 2
     - 105455.6
   * - cap_array_odd
     - 5, 5.04
     - 2, 3, 6
     - 6682.4
   * - cap_array_even
     - 4, 1.8
     - 2, 4 (bottom ``VSS``)
     - 1676.0
   * - cap_array_single
     - 7.005, 1.8
     - 6 (``TOP``)
     - 1498.9
   * - cap_array_single_smallest
     - 2.4, 1.76
     - 2
     - 225.8
   * - cap_array_odd_pitch
     - 10.52, 7.855
     - 2, 2, 14, 1, 2, 6, 2
     - 108567.4
   * - cap_array_odd_side
     - 5.415, 7.405
     - 2, 2, 2, 4, 2, 16, 2, 2
     - 108736.2

The areas are the ``CELL.area_um2`` figures of ``signoff run
signoff/variants.toml`` on 2026-12-23, which passed.

``cap_array_odd`` has three groups, one of odd count larger than one unit,
``cap_array_even`` has no odd group, so its row has no middle unit, and
``cap_array_single`` has a side of an odd number of 5 nm steps. At that side
every cut was once centred halfway between grid points and drawn one step
narrow (TV1.a and TV2.a).
In ``cap_array_single_smallest`` the ties of neighbouring dummies once stood
1.36 um apart, under TM1.b, and the ties of a joined ring now form one band
around it.
``cap_array_odd_pitch`` has a pitch of an odd number of steps (18.375 um),
and ``cap_array_odd_side`` a side and a gap of odd numbers of steps. Both are
ratioed rows. Their lines, feeds, ties and buses were once placed by their
centres with each edge rounded on its own, which left some of them 5 nm
narrow, and ``signoff run signoff/variants.toml --only drc`` on 2026-12-23
found 7 and 22 TM1.a errors in them. The same cause gave TM1.b, TV2.d and
TM2.a errors in other legal rows.
``cap_array_smallest`` and ``cap_array_even`` have a gap too narrow for the
lines between plates and feeds, so their wiring is not equal per unit. No
ratio is judged on the variants.

Note that signoff runs the deck once over all the cells of a configuration,
so MIM.gR is judged on their sum. The cap variants hold 95,659 um2 of MIM
together, and a new variant must keep that sum under the limit.

Layout check
============

``python -m bazaarcells.checks.layout --caps FILE.gds`` reads a built GDS and
traces the nets of the MIM, Metal5, TopMetal1 and TopMetal2 shapes from the
labels. It fails unless the units are of one size and fill every site of a
rectangular grid, every unit on the grid's outer ring is a dummy (top plate
on the bottom plate's net), the area-weighted centroid of each group lies at
the centre of the array within 10 nm in x and in y, every labelled top net
reaches a unit, and all bottom plates share one net. It runs on both
signed-off instances and every variant in ``make check``. The check does not
compare the group counts with the schematic, which LVS does, and it does not
look at the wiring.
