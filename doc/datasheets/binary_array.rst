============
binary_array
============

The binary array is the output stage of one stimulator channel. Fifteen unit
legs of hv NMOS in weak inversion are grouped into legs of 1, 2, 4 and 8 units
that share one drain node X. An hv NMOS cascode carries the sum from OUT to X,
and a gain-boost amplifier holds X at the set-point VSET by driving the cascode
gate, so the legs keep the same drain voltage while OUT moves over its
compliance range. Each leg's gate is switched to VG while its code bit and
ACTIVE are high and to VSS otherwise, so with ACTIVE low no current can flow
into OUT whatever the code. The output current is

    I_out = code x I_unit(VG)

where I_unit is the current of one unit leg at the gate voltage VG and a drain
voltage of VSET.

The units of the legs lie in five rows of three, in a point-symmetric order
about the middle unit, which is the single unit of the 1x leg. Each leg
therefore has its centroid at the centre of the array in both directions. Each
row ends in a two-finger dummy on VSS and every leg row has the same pitch. A
p+ tap strip under each row, and one more over the switch row, keep every part
of every NMOS's n+ within 20 um of a substrate tie (LU.b). The switch row needs
the second strip because the replica leg's 10 um fingers stand over its eleven
gate tracks and reach 21.06 um above its own strip, and the NWell lies above it.
The row placer draws that strip over any top row that reaches past 20 um, and
refuses a block in which any n+ still lies farther from the ring and the
strips. The sources of each leg row join a Metal2 track 3 um wide, and a
Metal3 trunk 2 um wide near the middle of the array takes them to VSS.

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - 0
     - 8, 4, 8
   * - 1
     - 4, 8, 2
   * - 2
     - 8, 1, 8
   * - 3
     - 2, 8, 4
   * - 4
     - 8, 4, 8

The amplifier senses X with the hv PMOS diff pair primitive (ABBA with
dummies). It is a symmetric OTA: the pair's NMOS diode loads are mirrored to
the output, one of them through an hv PMOS mirror, so the output swings from
near VSS to near VDDH and the cascode gate is its only high-impedance node. Its
tail takes four times the bias current IBIAS, which the cell draws from its
IBIAS port into a PMOS diode, so with IBIAS = 50 nA the amplifier takes 450 nA
in all.

In idle (ACTIVE low) the amplifier's sense input is switched from X to the
source of a replica cascode, a four-finger copy of the cascode with its gate on
the same node, over a five-finger replica leg whose gate is then on VG. Both
are 10 um by 0.5 um fingers, and the replica leg and cascode have the width
ratio of the 15 legs and the cascode (2400 um to 1920 um), so the replica runs
at the cascode's current density at code 15. The amplifier holds the replica
source at VSET. At the end of the prime, just before ACTIVE rises, VG sits at
the rise-start level, so the cascode gate waits at the level that code 15
needs at its rise start, within 9 mV (see Figures). The replica leg and its
current are off while ACTIVE is high.

With every leg off in idle, X floats up to 0.36 to 0.48 V, because the
cascode still sees OUT and only leakage pulls X down, and it steps up by 0.08
to 0.10 V more when the leg gates rise with ACTIVE (see Figures). The amplifier then sees X far
above VSET and pulls the cascode gate down until the legs have discharged X.
At code 1 the legs alone would take tens of microseconds for that, so the
sequencer drives every code bit high for the first microsecond after ACTIVE
rises (at nonzero codes), and the charge of that kick is part of the pulse
charge law (``doc/sizing.rst``).

The layout and the SPICE subcircuit (``cells/binary_array.spice``) are both
written by ``bazaarcells.primitives.BinaryArray`` from one set of parameters,
through the row placer in ``bazaarcells/primitives/rows.py``. Every source and
drain net runs on a Metal2 track over its row, every gate net on a track below
it, and every net that leaves a row has a Metal3 trunk over the rows.

Ports
=====

Every port is a Metal3 pin at the top edge of the cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - OUT
     - analog
     - drain of the cascode, the stimulus current sink
   * - VG
     - analog input
     - gate voltage of the enabled legs, from the rect loop or the ramp
   * - VSET
     - analog input
     - set-point of X, 0.2 V; drives only gates
   * - IBIAS
     - current
     - bias of the amplifier, 50 nA drawn out of the cell by the mirror bank
   * - CODE0 to CODE3
     - 3.3 V input
     - code bits of the 1x, 2x, 4x and 8x legs
   * - ACTIVE
     - 3.3 V input
     - legs and cascode enabled; low selects the idle replica
   * - VDDH
     - supply
     - 3.3 V supply, amplifier, inverters and the replica cascode
   * - VSS
     - supply
     - ground, sources of the legs and the substrate ring

Parameters
==========

.. list-table::
   :header-rows: 1

   * - Parameter
     - Signed-off value
     - Legal range
   * - ``unit_fingers``, fingers of 10 um by 0.5 um per unit leg
     - 16
     - even, 2 to 24
   * - ``cascode_fingers``, fingers of 10 um by 0.5 um per cascode unit
     - 16
     - even, 2 to 24
   * - ``cascode_units``
     - 12
     - multiples of 4, 4 to 24
   * - ``tail_units``, amplifier tail as a multiple of IBIAS
     - 4
     - 1 to 8
   * - ``replica_fingers``, fingers of the replica cascode
     - 4
     - 1 to 24, and no more than keeps the replica leg within 64 fingers
   * - ``pair``, the amplifier's input pair
     - hv PMOS, 2 units of 10 um by 2 um per side
     - a PMOS diff pair within the diff_pair ranges

The replica leg gets replica_fingers x 15 x unit_fingers / (cascode_units x
cascode_fingers) fingers, rounded to a whole finger and at least one (5 in the
signed-off cell, 4 in binary_array_smallest, 15 in binary_array_largest). Sizes
outside these ranges raise ``RuleError`` before anything is drawn.

Choice of size
==============

The legs are sized with the sizing code. ``sizing.output_array(100e-6, 1200)``
gives 16 fingers per unit (1200 um2 of gate in all), with an inversion
coefficient at 100 uA of 0.052 at tt, 0.041 at slow_hot and 0.070 at
fast_cold, under the weak-inversion bound of 0.1, and a gate voltage of
0.563 V at tt. The cascode has 960 um2 of gate, above the 834 um2 that
``sizing.least_array_area(100e-6)`` gives for weak inversion at every locked
corner. ``tests/test_binary_array.py`` holds the signed-off instance to both.

Figures
=======

The figures below are from ``signoff run signoff/primitives.toml`` on
2026-12-25, on the netlist that Magic extracted with
wire resistance (``parasitics = "rc"``). ``benches/array.sp`` drives the legs' gates from a
diode-connected unit leg carrying 6.667 uA, sets the codes 0 to 15 with OUT at
VDDH - 0.5 V, and then sweeps OUT from 0.3 V to 2.8 V at code 15.
``benches/array_op.sp`` reads the amplifier at code 15 with OUT at 0.3 V, its
highest level with VSET raised to VDDH, the same two at -40 C, and the idle
replica with VG at the corner's rise-start level (4.00, 3.28 and 4.97 e-folds
below rect, from the sizing code's ramp, ``python3 -m bazaarcells.sizing``). ``benches/array_edge.sp``
holds VG with an ideal buffer at the same rise-start level, ties OUT through
1 kOhm to VDDH, raises ACTIVE with every code bit high for 1 us and then the
code alone, and reports how long after ACTIVE rises the output current last
leaves a band of 1% around its value 45 us later.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - largest \|DNL\|, codes 1 to 15
     - 0.016 LSB
     - 0.014 LSB
     - 0.020 LSB
     - 0.25 LSB (array_dnl)
   * - monotonic
     - 1
     - 1
     - 1
     - 1 (array_monotonic)
   * - drift of the code 15 current, OUT 0.3 to 2.8 V
     - 0.26%
     - 0.25%
     - 0.27%
     - 1% (array_compliance)
   * - code 15 current from the diode reference
     - 82.5 uA
     - 84.5 uA
     - 79.4 uA
     -
   * - X at code 15, OUT = 0.3 V
     - 0.201 V
     - 0.201 V
     - 0.201 V
     -
   * - amplifier output at code 15, OUT = 0.3 V
     - 0.820 V
     - 0.829 V
     - 0.809 V
     -
   * - highest amplifier output
     - 3.300 V
     - 2.970 V
     - 3.630 V
     - 1.8 V (boost_reach)
   * - margin below the highest output
     - 2.48 V
     - 2.14 V
     - 2.82 V
     - 0.5 V (boost_margin)
   * - amplifier output at -40 C, OUT = 0.3 V
     - 0.871 V
     - 0.933 V
     - 0.809 V
     -
   * - margin at -40 C
     - 2.43 V
     - 2.04 V
     - 2.82 V
     - 0.5 V (boost_cold_margin)
   * - idle cascode gate, above the gate at the code 15 rise start
     - -8.7 mV
     - -8.8 mV
     - -8.7 mV
     -
   * - idle cascode gate, above the gate at the code 1 rise start
     - +84 mV
     - +103 mV
     - +62 mV
     -
   * - X in idle
     - 0.452 V
     - 0.482 V
     - 0.384 V
     -
   * - step of X as the leg gates rise
     - +97 mV
     - +84 mV
     - +110 mV
     -
   * - settled current at the rise start, code 1
     - 111.2 nA
     - 230.1 nA
     - 42.0 nA
     -
   * - settling to 1% after ACTIVE, code 1
     - 5.1 us
     - 4.3 us
     - 12.1 us
     - 16 us (array_settle_code1)
   * - settling to 1% after ACTIVE, code 15
     - 2.1 us
     - 0.93 us
     - 3.2 us
     - 16 us (array_settle_code15)

At slow_hot the -40 C figures are those of ss, -40 C and 2.97 V, the corner
that finding R2 names: the amplifier drives the cascode gate to 0.933 V and can
reach 2.97 V. The boost_reach, boost_margin and boost_cold_margin rows are the
project's own, in ``signoff/primitives.toml``.

The idle gate sits a little below the code 15 need because the replica
cascode's drain is at VDDH while the cascode's is at OUT, 0.5 V lower in the
bench. The settling rows are the project's own. With a ramp current flat in
temperature the code 1 rise started 6.13 e-folds below rect at fast_cold and
took 21.6 us. The ramp current now copies the reference's PTAT branch, which
puts the rise start at 4.97 e-folds there (design review, R11 and R15).

The edge bench was also run once outside CI, by ``python3 -m
bazaarcells.checks.edge --netlist`` on the extracted netlist of the signoff run
above, on 2026-12-25, at the crossings of resistor and MOS corners (untrimmed)
and at fast_cold with the ramp current three sigma high (the 2% bound of the
reference's iramp_sigma row, so the swing is 6% larger). The study fails a
case over 16 us.

.. list-table::
   :header-rows: 1

   * - Case
     - Rise start (e-folds)
     - Code 1
     - Code 15
   * - ss, bcs, -40 C, 3.63 V
     - 4.97
     - 13.2 us
     - 3.5 us
   * - ss, bcs, 85 C, 3.63 V
     - 4.87
     - 13.5 us
     - 3.9 us
   * - ff, wcs, -40 C, 2.97 V
     - 3.34
     - 4.3 us
     - 0.59 us
   * - ff, wcs, 85 C, 2.97 V
     - 3.28
     - 4.3 us
     - 0.72 us
   * - fast_cold, ramp current +6%
     - 5.27
     - 14.3 us
     - 3.8 us

The trim code that a production test sets at a crossing moves R1, and with it
the ramp current, so the trimmed rise starts differ from these by up to about
15%. At both ss crossings the trim raises R1, which lowers the e-fold count.

The code 15 current is below 100 uA because the reference diode of the bench
has its drain at VG (about 0.56 V) while the legs have theirs at 0.2 V, and
the legs' drain-induced barrier lowering weights that by about 1/1.19. The
rect loop of the channel sets VG with its reference stack at the X set-point
instead, so full scale is the stimulator's row, not this cell's.

Most of the drift is not the legs' current. With a probe between the cascode
and X in the schematic netlist (``tests/test_array_sim.py``, tt), the legs'
current moves by only 0.0024% over the sweep while X moves by 42 uV, which the
sizing table's drain sensitivity of 0.56 per volt turns into 0.0023%. The
current at OUT rises by 0.20 uA more between OUT = 2.3 V and 2.8 V, and that
current leaves the cascode's drain without reaching X, so it flows into the
substrate at a drain-source voltage of 2.1 to 2.6 V. The sizing code does not
model it.

The layout is 12,303 um2 and carries 1401 fF of extracted wiring capacitance.
The architecture's budget for the output array with its cascode, dummies,
switches and ring is 7,000 um2, so the cell is 76% over it. The Activ of the
legs, the cascode and their dummies is about 4,250 um2 (35%), counted from the
PCells' widths (16 fingers of 0.88 um and 0.3 um of end per unit, 10 um tall).
Most of the rest is the gate tracks and tap strip below each of the nine large
rows and the switch row, whose 19 source and drain tracks stand above devices
only 1 um tall, and the second strip over the switch row.

Comparisons
===========

``tests/test_array_sim.py`` compares the array bench with the sizing code at
tt on the schematic netlist:

- With each unit of the 8x leg at half its fingers, as the fault
  leg8_sized_4x plants it, the sizing law gives a largest \|DNL\| of
  -(3 x 15 / 11) - 1 = -5.09 LSB at code 8. The bench gives 5.090 LSB and
  reports the array as not monotonic. Sign-off, which runs the fault on the
  extracted netlist, reported 5.090 LSB at slow_hot.
- Without the fault the law gives a DNL of exactly 0, and the bench under
  0.01 LSB.
- A step of VSET from 0.2 V to 0.3 V moves the code 15 current by +5.4% in
  the sizing table's drain factor and within 10% of that in the bench. This is
  the drain sensitivity that turns any movement of X into drift.
- ``tests/test_array_edge.py`` runs the edge bench at tt on the schematic
  netlist and reads the settling times again from the written waveforms,
  within 0.15 us of the bench's own figures. The settled code 15 current at
  the rise start is 15 x 6.667 uA x exp(-4.000) = 1.832 uA by hand, less the
  sizing table's drain factor between the diode's drain near 0.4 V and X at
  0.2 V (1/1.109), which is 1.652 uA. The test holds the bench to it within 3%. A window too
  short for the current to settle reports the whole window.
- Over the OUT sweep the legs' current drifts as the movement of X and the
  sizing table's drain factor predict, within 30% (0.0024% against 0.0023%),
  and the drift at OUT is more than ten times larger (see Figures).

Faults
======

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by, in the run above
   * - leg8_sized_4x
     - ``tests/faults/leg8_sized_4x.patch``: the 8x leg drawn and netlisted
       with half of its fingers
     - array_dnl, 5.09 LSB at every corner
   * - boost_feedback_open
     - ``tests/faults/boost_feedback_open.patch``: the amplifier senses VSET
       in place of X
     - array_compliance, 30.3% to 72.5% drift

Non-default instances
=====================

``signoff run signoff/variants.toml`` on 2026-12-25 signed off these for DRC
and LVS, extracted with wire resistance.

.. list-table::
   :header-rows: 1

   * - Cell
     - unit and cascode fingers, cascode units, tail units, replica fingers
     - pair
     - Area (um2)
   * - binary_array_smallest
     - 2, 2, 4, 1, 1
     - default
     - 11,725
   * - binary_array_largest
     - 24, 24, 24, 8, 24
     - 4 units of 2 fingers, 10 um by 4 um
     - 30,839

Known limits
============

- The gain-boost loop has its dominant pole on the cascode gate and a second
  pole at X, whose frequency falls with the current (gm of the cascode over
  the capacitance of X). At the rise-start current of code 1 (about 100 nA)
  the two come near each other, so the loop's phase margin there must be
  shown by the loop bench of the stimulator (stimulator:spec:loop_margin).
- The replica waits at the code 15 density, so at the rise start of code 1
  the cascode gate waits 62 to 103 mV above what that code needs (see
  Figures).
- At fast_cold the code 1 rise starts from 42 nA, where the pole at X sets a
  decay time of the gain-boost loop of a few microseconds, and the current
  takes 12.1 us to settle within 1% after ACTIVE rises. The margin to the
  16 us row rests on the PTAT ramp current: with a current flat in
  temperature the rise started at 14 nA and took 21.6 us (design review, R11).
- The bench's own ACTIVE and code edges couple into OUT through the extracted
  wiring. The first microsecond after ACTIVE rises carries a spike of up to
  365 times the settled code 1 current at fast_cold, which the settling
  figure counts but no row limits.
