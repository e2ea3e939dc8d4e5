======
mirror
======

The mirror is a 1:1 hv NMOS current mirror drawn with the kit's nmosHV PCell.
Each side is made of unit devices that are interdigitated in the order ABBA
along one row, so the input devices (A) and the output devices (B) share one
centroid. A dummy device with every terminal on VSS closes each end of the row,
and a p+ guard ring with contacts on Metal1 encloses the row and ties the
substrate to VSS. The input side is diode-connected inside the cell.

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
     - Metal2, left edge, and the Metal1 guard ring
     - sources, dummies and substrate

Parameters
==========

.. list-table::
   :header-rows: 1

   * - Parameter
     - Signed-off value
     - Allowed range
   * - ``w``, unit width
     - 10 um
     - 0.3 to 10 um, in steps of 10 nm
   * - ``l``, unit length
     - 10 um
     - 0.45 to 10 um
   * - ``units``, per side
     - 2
     - even, at least 2 (ABBA is repeated)
   * - ``gap``, Activ to Activ
     - 0.5 um
     - at least 0.21 um (Act.b)
   * - ``ring``
     - width 0.5 um, clearance 0.3 um
     - see the guard_ring datasheet

Sizes outside these ranges raise ``RuleError`` before anything is drawn.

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
and holds OUT at the voltage of IN.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - ratio error, \|Iout / Iin - 1\|
     - 0.0063%
     - 0.0056%
     - 0.0072%
     - 1%
   * - sigma/mean of Iout, 40 mismatch samples
     - 0.366%
     -
     -
     - 1%

The bench was also run once at the crossings that the specification's ranges
allow, with ``signoff sim signoff/primitives.toml mirror --samples 0`` on
2026-12-22: ss at -40 C and 2.97 V (``--corner slow_hot --at temp=-40``) gave a
ratio error of 0.0069%, and ff at 85 C and 2.97 V (``--corner fast_cold --at
temp=85 --at vdd=2.97``) gave 0.0059%. The mirror has no resistor or capacitor,
so the crossing of passives against transistors does not apply to it.

The layout is 1076.3 um2 and carries 79.5 fF of extracted wiring capacitance.

Systematic error
================

With both drains at the same voltage the schematic has no systematic error, so
what remains is the resistance of the wiring. The sources of all four devices
join one Metal2 bus 0.6 um wide, which reaches VSS at both ends of the row.
Each unit carries 5 uA. Because the ABBA row is symmetric, no current crosses
its centre, and the inner B devices sit one device pitch (11.18 um) further up
the bus than the outer A devices. At 88 mOhm per square the B sources are
5 uA x 1.64 Ohm = 8.2 uV higher, which lowers Iout by 5.81 x 8.2 uV, or
0.0048%. The extracted netlist gives -0.0063% at tt (the bench's
``ratio_signed_pct``), with the same sign. The remaining 0.0015% comes from the
vias and the ring, which the hand calculation leaves out. A linear gradient
along the row cancels in the common centroid, which the hand calculation
assumes.

When the output drain is higher than the input drain, the output current
rises by the output conductance of the B devices alone. At tt and a step of
0.5 V the mirror gives +0.432%, and one unit at the same gate voltage gives
+0.432% (``tests/test_mirror_systematic.py``, which compares the two within
10%).

Layout check
============

``python -m bazaarcells.checks.layout build/gds/mirror.gds`` reads the built
GDS, traces the nets from the labels, and fails unless every row has a dummy
at both ends, the devices of each drain net share the centroid of all active
devices, and a closed p+ ring with contacts, covered by Metal1 and at least
0.30 um wide, encloses every NMOS Activ shape. The check does not look at the
spacing of the contacts along the ring.
