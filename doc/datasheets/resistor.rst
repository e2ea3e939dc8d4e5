========
resistor
========

The resistor is a string of straight rppd segments of one width and length,
each drawn with the kit's rppd PCell (b = 0). The segments stand side by side
at one pitch and are joined in series on Metal1, alternately across their top
and bottom heads. Segments of one string that are not neighbours are joined on
Metal2 tracks above or below the row, with a column of Via1 cuts on each head.
A dummy segment closes each end of the row. Both heads of a dummy are strapped
on Metal1 over its body and tied to a p+ guard ring on VSS that encloses the
row. One pSD, EXTBlock and SalBlock shape covers the whole row, so no legal
space between segments leaves a notch in them.

The generator draws either of two forms.

- One string from PLUS to MINUS with an optional 3-bit trim. The fixed
  segments are followed, at the MINUS end, by trim groups of 1, 2 and 4
  segments. TRIM bit b turns on an hv NMOS switch that bypasses the group of
  2^b segments, so the string holds (segments + 7 - code) segments. The
  switches lie in one hv NMOS row with dummies and a p+ ring of their own (the
  project's row placer, ``rows.Block``), with their bodies on VSS. That block
  sits above the resistor's ring, drawn mirrored so that its Metal3 port trunks
  end toward the row, and each trim node runs on a Metal2 track to its trunk.
- Two strings, A of k times as many segments as B, interleaved in one row
  about a common centre and sharing the two end dummies. The row order is a
  palindrome, with the B segments spread evenly over each half, so both
  strings have the centroid of the row.

The layout and the SPICE subcircuit are both written by
``bazaarcells.primitives.Resistor`` from one set of parameters. The netlist has
one rppd line for every drawn segment, the dummies included with all three
terminals on VSS, and one sg13_hv_nmos line for every switch and switch-row
dummy.

Two instances are signed off: ``resistor_trim``, the reference's PTAT resistor
R1 with its trim, and ``resistor_ratio``, two strings of the same segment in a
ratio of 4:1 for the resistor_ratio row.

Ports
=====

.. list-table:: resistor_trim and every single-string instance
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - PLUS
     - Metal1, head of the last segment
     - string end
   * - MINUS
     - Metal1, bottom head of the first segment
     - string end at the trim groups, normally on VSS
   * - TRIM0, TRIM1, TRIM2
     - Metal3, trunks of the switch block
     - trim code, 3.3 V logic, high bypasses 1, 2 and 4 segments
   * - VSS
     - Metal1, bottom of the ring
     - dummies, ring, switch bodies and the rppd substrate

.. list-table:: resistor_ratio and every two-string instance
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - PLUSA, MINUSA
     - Metal1, heads of the end segments of A
     - string A, k times the segments of B
   * - PLUSB, MINUSB
     - Metal1, heads of the end segments of B
     - string B
   * - VSS
     - Metal1, bottom of the ring
     - dummies, ring and the rppd substrate

A cell with fewer trim bits has only the TRIM ports of its bits.

Parameters
==========

Every length must lie on the kit's 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Parameter
     - resistor_trim
     - resistor_ratio
     - Legal range
   * - ``w``, segment width
     - 0.5 um
     - 0.5 um
     - 0.5 (rppd_minW) to 10 um
   * - ``l``, segment length
     - 20.975 um
     - 20.975 um
     - 0.5 (rppd_minL) to 100 um
   * - ``space``, poly to poly
     - 0.3 um
     - 0.3 um
     - 0.18 (Gat.b) to 5 um
   * - ``bits``, trim bits
     - 3
     - 0
     - 0 to 3, and 0 with two strings
   * - ``segments``
     - 14 fixed
     - 2 in string B
     - one string: 1 to 64 - (2^bits - 1); two strings: 1 to 8
   * - ``ratio``, k
     - 0 (one string)
     - 4
     - 0 to 8; segments and k must not both be odd, or no common centre exists
   * - ``switch_w``, ``switch_l``
     - 10 um, 0.45 um
     - not drawn
     - the kit's nmosHV range, 0.3 to 10 um and 0.45 to 10 um, judged only with bits above 0
   * - ``ring``
     - width 0.5 um, clearance 0.6 um
     - width 0.5 um, clearance 0.6 um
     - clearance at least 0.5 um (EXTB.c to the ring's pSD), otherwise as the guard_ring datasheet

Sizes outside these ranges raise ``RuleError`` naming the parameter and its
range before anything is drawn. Every refusal just past each limit, on both
sides, is tested in ``tests/test_resistor.py``.

Choice of size
==============

R1 follows the law of ``doc/sizing.rst``: n UT ln 8 / 400 nA = 183.45 kOhm at
tt, drawn as 17 segments at code 4, so a step is one segment, 5.88%. At the
kit's least width a segment of 10.79 kOhm is 20.975 um long, 140 Ohm of it in
the two heads. The least width was chosen for area. Twice the width would
halve the relative width error of each segment (smm_w of 10 nm in the kit's
mismatch model), but at 2199 um2 the trimmed cell alone would take half of the
reference's area share.

A switch of 10 um by 0.45 um was chosen so that its on-resistance stays near
2% of a step at every corner (table below). A 4 um switch was drawn first, on
segments 1 um wide, and its steps spread from 5.65% to 6.06% at tt.

Figures
=======

The figures below are from ``signoff run signoff/primitives.toml`` on
2026-12-23, which ended SIGNOFF OPEN with only the cap_ratio row of the cap
array open, on netlists that Magic extracted with wire resistance
(``parasitics = "rc"``). Magic's rc extraction ran on ``resistor_ratio``,
which holds no MOS, without a failure, so no cell falls back to "c". The
resistor bench (``benches/resistor.sp``) holds each string of
``resistor_ratio`` across 0.1 V. The trim bench (``benches/trim.sp``) drives
400 nA from PLUS to MINUS at VSS into eight copies of ``resistor_trim``, one
at each code with its TRIM inputs at VSS or VDDH.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - ratio error, \|R_a / (4 R_b) - 1\|
     - 0.0226%
     - 0.0204%
     - 0.0253%
     - 0.5% (resistor_ratio)
   * - R_a, R_b
     - 86.45, 21.62 kOhm
     - 95.97, 24.00 kOhm
     - 77.25, 19.32 kOhm
     -
   * - smallest step, share of code 4
     - 5.766%
     - 5.751%
     - 5.777%
     - at least 4% (trim_step_min)
   * - largest step, share of code 4
     - 5.958%
     - 5.973%
     - 5.945%
     - at most 8% (trim_step_max)

The ratio error is the same sign at every corner (R_a low, -0.020% to
-0.025%). It comes from the extracted wires and contacts, because the schematic
gives 6e-7% on the same bench.

.. list-table:: resistor_trim at each code (kOhm), same run
   :header-rows: 1

   * - Code
     - Segments
     - tt
     - slow_hot
     - fast_cold
   * - 0
     - 21
     - 226.88
     - 251.86
     - 202.74
   * - 1
     - 20
     - 216.28
     - 240.12
     - 193.25
   * - 2
     - 19
     - 205.47
     - 228.13
     - 183.59
   * - 3
     - 18
     - 194.82
     - 216.33
     - 174.05
   * - 4
     - 17
     - 183.86
     - 204.14
     - 164.29
   * - 5
     - 16
     - 173.26
     - 192.40
     - 154.80
   * - 6
     - 15
     - 162.41
     - 180.36
     - 145.09
   * - 7
     - 14
     - 151.75
     - 168.56
     - 135.55

From code 4 the range is +23.4% (code 0) to -17.5% (code 7) at every corner.
The switches' on-resistance, taken as R(2^b) - (R(0) - 2^b R(0) / 21) for bit
b, is 201 to 202 Ohm at tt, 252 to 254 Ohm at slow_hot and 162 to 164 Ohm at
fast_cold, wiring included. That is 1.9%, 2.1% and 1.7% of a step. A step
that leaves one more switch on than before is one on-resistance short of a
segment (codes 0 to 1, 2 to 3, 4 to 5 and 6 to 7), and the step from code 3
to 4, which leaves one fewer on, is one on-resistance long.

The layouts are 985.3 um2 (``resistor_trim``) and 323.8 um2
(``resistor_ratio``), with 92.9 fF and 35.7 fF of extracted wiring
capacitance.

Comparison with the kit
=======================

At typ and 27 C one segment is 260 x 20.975 / 0.512 + 2 x 35 / 0.5 = 10791.4
Ohm, and the 17 segments of code 4 are 183.45 kOhm. On the schematic, ngspice
gives 226.62 kOhm at code 0 (21 segments, 10791.4 Ohm each) and 183.59 kOhm
at code 4, where the bit 2 switch adds 0.07% (``signoff sim`` with
``--schematic`` on a configuration that lists these two cells, 2026-12-23).
The extracted string of the run above is 0.11% higher per segment (10803.6
Ohm at code 0) and 0.22% higher at code 4. With ``parasitics = "rc"`` signoff
sets postsim = 1 on each rppd, so the model leaves its heads out and the
extracted contacts and wires stand in for them. ``tests/test_resistor_sim.py``
holds every code of the schematic within 3% of sheet x squares + heads at each
locked corner, and each step within 0.25 points of 100 / 17 = 5.88% against
the architecture's 6%.

Trim at the crossings
=====================

Outside CI, the trim bench was run once on the extracted ``resistor_trim``
with the resistor corners crossed against the transistor corners, with
``signoff sim build/proto/crossing.toml trim --corner ss_bcs,ff_wcs --at
temp=-40,85`` on 2026-12-23. That scratch configuration lists the two cells
and two own corners, ss_bcs (ss, bcs, 2.97 V) and ff_wcs (ff, wcs, 3.63 V).
The target is the tt value at code 4, 183.86 kOhm.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 4 (kOhm)
     - Untrimmed error
     - Code that comes nearest
     - R at that code (kOhm)
     - Remaining error
   * - ss MOS, bcs rppd, -40 C
     - 164.31
     - -10.6%
     - 2
     - 183.62
     - -0.13%
   * - ss MOS, bcs rppd, 85 C
     - 167.52
     - -8.9%
     - 2
     - 187.20
     - +1.8%
   * - ff MOS, wcs rppd, -40 C
     - 200.15
     - +8.9%
     - 5
     - 188.55
     - +2.5%
   * - ff MOS, wcs rppd, 85 C
     - 204.10
     - +11.0%
     - 6
     - 180.27
     - -2.0%

Every step stayed within 5.72% to 5.99% of code 4 at these four points. The
codes above restore the resistor alone. The code that a production test sets
restores I_REF, whose spread at the crossings also holds the MOS terms of the
reference, so it is chosen on the reference and not here.

Area
====

The architecture gives the reference, with both resistors, the PTAT pair and
the trim, 4,500 um2. ``resistor_trim`` takes 985.3 um2 (22%), of which the
switch block with its ring is 187 um2. R2 is not drawn yet, and the
remaining 3,515 um2 must hold it, the PTAT pair (100 and 800 um2 of gate by
the mismatch budget) and the reference's mirrors.

Non-default instances
=====================

These instances are built by ``make`` into ``build/gds/variants`` and
``cells/variants``, and ``signoff run signoff/variants.toml`` signs them off
for DRC and LVS. The areas are from that run on 2026-12-23, which passed.

.. list-table::
   :header-rows: 1

   * - Cell
     - w, l, space (um)
     - Segments, bits, ratio
     - Switch, ring (um)
     - Area (um2)
   * - resistor_smallest
     - 0.5, 0.5, 0.18
     - 1, 0, 0
     - none; ring 0.3 wide, 0.5 clear
     - 15.5
   * - resistor_largest
     - 10, 100, 5
     - 2 fixed, 3, 0
     - 10 x 10; ring 2 wide, 5 clear
     - 23890
   * - resistor_longest_string
     - 0.5, 2, 0.3
     - 64, 0, 0
     - none
     - 320.6
   * - resistor_no_switch
     - 0.5, 10, 0.3
     - 4, 0, 0
     - none
     - 102.8
   * - resistor_one_switch
     - 0.5, 10, 0.3
     - 4 fixed, 1, 0
     - 0.3 x 0.45
     - 200.6
   * - resistor_ratio_largest
     - 0.5, 10, 0.3
     - 1 in B, 0, 8
     - none
     - 167.4
   * - resistor_ratio_odd
     - 0.5, 10, 0.3
     - 2 in B, 0, 3
     - none
     - 174.3

Layout check
============

``python -m bazaarcells.checks.layout --resistor FILE.gds`` reads a built GDS,
finds every rppd segment by its PolyRes body and traces each head to its net
through GatPoly, contacts and Metal1 to Metal3. A segment whose two heads are on
one net is a dummy. The check fails unless every row of segments has a dummy at
both ends and holds segments of one size, and unless the strings that share a
row, found by their shared end nets, have the row's centroid within 10 nm. It
runs on every resistor, variants included, in ``make check``. It does not look
at the ring, which the guard-ring check and DRC cover, and it would take an
active segment shorted end to end for a dummy.
