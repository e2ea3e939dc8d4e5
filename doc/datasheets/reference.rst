=========
reference
=========

The reference is the PTAT plus CTAT current source of the channel. It sources
I_REF = 400 nA at trim code 4 into the mirror bank, which holds its output
near 1 V with an hv NMOS diode. It exists as a schematic only. The layout, the
mirror bank and the sign-off on extracted netlists are not done, and the cell
is in neither ``bazaarcells/build.py`` nor any sign-off configuration.

``bazaarcells.blocks.Reference`` writes the subcircuit ``reference`` from its
parameters, with the subcircuits of R1 and R2 that the ``Resistor`` primitive
writes. Every element is an sg13_hv_nmos, sg13_hv_pmos, rppd or cap_cmim of
the kit, and no line carries ``m``.

Design
======

The PTAT pair is two hv NMOS of 10 um by 0.5 um fingers, pair1 with 20 fingers
and pair8 with 160, on one gate node CTAT. R1 lies between the source of
pair8 and VSS, and the body of pair8 is tied to its own source. When both
devices carry the same current, the difference of their gate-source voltages,
n UT ln 8, stands across R1, so the PTAT current is n UT ln 8 / R1. With the
body on VSS the voltage across R1 would instead be about UT ln 8 (55.7 mV), and
I_REF falls to 356.6 nA at tt with a temperature drift of 5.4% (scratch runs
of the reference and temperature benches with that one change).

The drains of the pair are held at one voltage by two equal NMOS cascodes
(10 um by 1 um) whose gates are on node SENSE. The cascode over pair1 is
diode-connected, so SENSE is the drain of pair1 lifted by one gate-source
voltage. A PMOS copy of the PTAT current feeds SENSE, and SENSE drives the
follower, whose source sets CTAT. pair1 is therefore held at the PTAT current
by a loop, and CTAT is its gate voltage at that current. R2 (two trimmed
strings in series) hangs from CTAT to VSS, so the follower carries the CTAT
current, VGS / R2, into the CTAT mirror.

Both mirrors are hv PMOS units of 4 um by 10 um under cascodes of 4 um by
1 um. Each input is two diodes in series, the unit and its cascode, and
every output's cascode takes its gate from the input's cascode, so the output
units sit at the input's source-drain voltage whatever the output node does.
The PTAT input (7 units) and its copy to SENSE (7 units) close the PTAT loop,
and 3 units copy 3/7 of the PTAT current to IREF. The CTAT input has 4 units
and 2 units copy half the CTAT current to IREF. The CTAT units run at about
twice the current of the PTAT units, so their cascode gate is the lowest node
of the mirrors. It sets the least supply, at which I_REF is still within 1% of
its value at 3.63 V: 2.63 V at ss, -40 C, and below 2.4 V (the end of the
sweep) at the three locked corners. With 2 CTAT input units and cascodes
2.5 um long it was 2.82 V at ss, -40 C (scratch DC sweeps of VDDH). The sizes
follow ``sizing.reference_core`` (``doc/sizing.rst``). These mirrors are plain device
lines until the mirror primitive draws hv PMOS with ratioed outputs.

Start-up and enable
-------------------

With EN low, two PMOS switches pull the gates of both mirrors to VDDH and an
NMOS switch in series with the follower opens, so no branch conducts. Without
that switch the follower, fed through the mirror cascodes from the pulled-up
gates, held CTAT up, and 187 nA flowed at fast_cold (a scratch run of the off
bench).

The start-up device pulls the PTAT cascode gate down while node KICK is high,
through a switch that is open while EN is low. KICK is charged to VDDH by a
PMOS while EN is low, and a 10 um by 10 um cap_cmim from VDDH lifts it when
VDDH ramps with EN already high. Once CTAT has risen, the detector NMOS (gate
on CTAT) discharges KICK and the start-up device turns off. In operation KICK
sits at 0 V, so the start-up path carries only the leakage of an off device,
and nothing in it draws current while EN is low. With the start-up device
removed, the same bench ends (1.1 ms) with 9.4 nA, 10.8 nA and 0.3 pA in the
three copies at tt, and fails (``tests/test_reference_sim.py``). At slow_hot
the copy of the 10 us ramp then starts by itself, and at fast_cold all three
copies did, so the bench shows the start-up device at work at tt and slow_hot
only.

The start-up is armed only by a VDDH ramp or by EN going low and high. A
reference that fell into its zero-current state with EN high and VDDH steady
would stay there.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDH
     - supply
     - 3.3 V supply, 2.97 to 3.63 V
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - 3.3 V logic, high enables the reference
   * - TRIM0, TRIM1, TRIM2
     - input
     - trim code, 3.3 V logic, 4 (TRIM2 high) is the untrimmed design; high bypasses 1, 2 and 4 segments of R1 and of each string of R2
   * - IREF
     - output
     - I_REF, sourced into the mirror bank, held near 1 V there

Parameters
==========

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``pair_fingers``, ``ratio``
     - 20, 8
     - fingers of pair1, and pair8 has ratio times as many
   * - ``pair_w``, ``pair_l``
     - 10 um, 0.5 um
     - finger of the pair, the fitted size of ``doc/sizing.rst``
   * - ``cascode_w``, ``cascode_l``
     - 10 um, 1 um
     - the two NMOS cascodes of the pair
   * - ``follower_w``, ``follower_l``, ``follower_fingers``
     - 10 um, 1 um, 2
     - the follower that drives CTAT
   * - ``unit_w``, ``unit_l``
     - 4 um, 10 um
     - one hv PMOS mirror unit
   * - ``cascode_unit_w``, ``cascode_unit_l``
     - 4 um, 1 um
     - the cascode of one mirror unit
   * - ``ptat_units``
     - (3, 7)
     - PTAT mirror, output units and input units
   * - ``ctat_units``
     - (2, 4)
     - CTAT mirror, output units and input units
   * - ``r1``
     - ``Resistor(name="reference_r1")``, 14 fixed segments of 0.5 um by 20.975 um, 3 trim bits
     - R1, the signed-off resistor_trim under its own name
   * - ``r2``, ``r2_strings``
     - ``Resistor(l=56.25, name="reference_r2")``, 2
     - each string of R2, and the strings in series
   * - ``switch_w``, ``switch_l``
     - 1 um, 0.5 um
     - the PMOS enable and precharge switches
   * - ``enable_w``
     - 10 um
     - the NMOS switch in series with the follower
   * - ``start_w``, ``start_l``
     - 2 um, 1 um
     - the start-up device and its enable switch
   * - ``detect_w``, ``detect_l``, ``detect_fingers``
     - 10 um, 0.5 um, 2
     - the detector that discharges KICK
   * - ``kick_side``
     - 10 um
     - side of the cap_cmim from VDDH to KICK

``netlist()`` raises ``RuleError`` for a finger, ratio or string count that is
not a positive whole number, mirror units that are not two positive whole
numbers, a resistor that is not one string with 3 trim bits, and R1 and R2
under one cell name.

Operating point
===============

Schematic, code 4, IREF held at 1 V, from the nodes that the reference bench
prints (``python3 -m bazaarcells.checks.reference`` and a scratch op of the
same deck, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - CTAT (gate of the pair)
     - 0.451 V
     - 0.435 V
     - 0.467 V
   * - across R1
     - 72.0 mV
     - 88.2 mV
     - 55.1 mV
   * - drains of the pair
     - 0.434, 0.437 V
     - 0.408, 0.409 V
     - 0.458, 0.463 V
   * - SENSE
     - 1.119 V
     - 1.082 V
     - 1.148 V
   * - PTAT and CTAT mirror gates below VDDH
     - 0.721, 0.778 V
     - 0.709, 0.753 V
     - 0.730, 0.797 V
   * - CTAT cascode gate (the follower's drain)
     - 1.580 V
     - 1.301 V
     - 1.875 V

At tt the PTAT branch carries 392.4 nA and the CTAT branch 462.3 nA, and
3/7 x 392.4 + 462.3 / 2 = 399.3 nA is I_REF.

Figures
=======

The figures below are from ``python3 -m bazaarcells.checks.reference`` run on
2026-12-23 with ngspice-45, on the schematic netlist, at trim code 4 with
IREF held at 1 V. Beside them are the bounds that the reference's sign-off
configuration will hold, which has not been written yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Bound
   * - I_REF
     - 399.3 nA (-0.2%)
     - 385.6 nA (-3.6%)
     - 412.1 nA (+3.0%)
     - within 7% of 400 nA
   * - change of I_REF for VDDH from 2.97 to 3.63 V
     - 0.054%
     - 0.053%
     - 0.054%
     - at most 1%
   * - change of I_REF for IREF from 0.5 to 1.5 V
     - 0.0002%
     - 0.0006%
     - 0.0068%
     -
   * - supply current with EN high, I_REF not counted
     - 1.247 uA
     - 1.266 uA
     - 1.208 uA
     - at most 1.6 uA at tt, 2.0 uA at any corner
   * - supply current with EN low
     - 0.014 nA
     - 0.038 nA
     - 0.003 nA
     - at most 10 nA
   * - smallest and largest trim step
     - 5.17%, 7.38%
     - 5.18%, 7.38%
     - 5.15%, 7.35%
     - 4% to 8%
   * - trim monotonic
     - yes
     - yes
     - yes
     - monotonic
   * - start-up after a 10 us VDDH ramp
     - 0 us
     - 0.97 us
     - 0 us
     - at most 50 us
   * - start-up after a 1 ms VDDH ramp
     - 0 us
     - 0 us
     - 0 us
     - at most 50 us
   * - start-up after EN rises, first and second time
     - 2.47, 2.50 us
     - 3.04, 3.06 us
     - 2.20, 2.10 us
     - at most 50 us

At ss, -40 C and 2.97 V (typical rppd), the start-up bench gives 1.75 us after
the 10 us ramp, 0 us after the 1 ms ramp and 2.59 and 2.67 us after EN rises,
and I_REF settles at 433.3 nA there.

Over -40, 27 and 85 C at tt, I_REF is 401.8, 399.3 and 395.5 nA, so it moves by
at most 0.96% from its 27 C value (bound 4%). The drift over the whole sweep
in 1 C steps is also 0.96%. Over 40 samples of the kit's mismatch at tt (seeds
23 to 62, one run per seed, ``mos_tt_mismatch`` and ``res_typ_mismatch``) the
mean is 399.3 nA and sigma / mean is 1.09% (bound 2%). ``signoff sim`` with
``--schematic --samples 40`` on a scratch configuration that lists the
reference and its benches (2026-12-23) drew its own 40 samples and gave a
sigma of 3.67 nA, 0.92%. Its runs of the reference bench at tt and of the trim
and start-up benches at the three corners printed the figures of the table
above.

In the figure table a trim step is one code's move as a share of the current
it moves from. Because I_REF goes with 1 / R and each code removes one segment
of 17 from both resistors, the steps grow toward code 7. Taken as a share of
the code 4 current instead, as the resistor's steps are, they run from 4.15%
(code 0 to 1) to 8.40% (code 6 to 7) at tt and from 4.14% to 8.41% over the
three corners, and the largest would then miss the 8% bound. Even with ideal
switches that step is 17 / (14 x 15) = 8.10%, so under that reading the bound
is out of reach for a trim that removes equal segments from R1 and R2, and
``tests/test_reference_sim.py`` keeps it as an expected failure. The range is
-19.7% (code 0) to +22.3% (code 7) at every corner.

.. list-table:: I_REF at each trim code (nA), same run
   :header-rows: 1

   * - Code
     - tt
     - slow_hot
     - fast_cold
   * - 0
     - 320.6
     - 309.3
     - 331.2
   * - 1
     - 337.1
     - 325.4
     - 348.3
   * - 2
     - 355.6
     - 343.3
     - 367.3
   * - 3
     - 376.1
     - 363.0
     - 388.3
   * - 4
     - 399.3
     - 385.6
     - 412.1
   * - 5
     - 425.1
     - 410.5
     - 438.6
   * - 6
     - 454.6
     - 439.1
     - 468.9
   * - 7
     - 488.2
     - 471.6
     - 503.4

Start-up is timed from the end of each ramp and from each EN rise until I_REF
last crosses 1% of its value at the end of the run (1.1 ms). The three copies
of the bench start with every node at 0 V. A copy that is already within 1%
when its ramp ends reads 0: after the 1 ms ramp at every corner (it settles at
VDDH of 2.1 to 2.7 V), and after the 10 us ramp at tt and fast_cold. At the end
of the run KICK sits below 2 uV at every corner.

Crossings
=========

Outside CI, the trim and start-up benches were run once at the crossings of
resistor and MOS corners (``bazaarcells.checks.reference.run`` with four own
corners, 2026-12-23). The code that a production test would set brings I_REF
back within 2.4% of 400 nA, and the start-up takes at most 3.1 us.

.. list-table::
   :header-rows: 1

   * - Crossing
     - I_REF at code 4
     - Nearest code
     - I_REF there
   * - ss MOS, bcs rppd, -40 C, 3.63 V
     - 482.8 nA (+20.7%)
     - 1
     - 408.4 nA (+2.1%)
   * - ss MOS, bcs rppd, 85 C, 3.63 V
     - 475.0 nA (+18.8%)
     - 1
     - 400.8 nA (+0.2%)
   * - ff MOS, wcs rppd, -40 C, 2.97 V
     - 335.2 nA (-16.2%)
     - 7
     - 409.5 nA (+2.4%)
   * - ff MOS, wcs rppd, 85 C, 2.97 V
     - 329.9 nA (-17.5%)
     - 7
     - 404.2 nA (+1.0%)

Benches
=======

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
   * - ``benches/reference.sp``
     - I_REF, the supply current with I_REF taken off, CTAT and the voltage across R1, I_REF at 2.97 and 3.63 V, and I_REF over IREF from 0.5 to 1.5 V
   * - ``benches/reference_temperature.sp``
     - I_REF over -40 to 85 C in 1 C steps against its 27 C value
   * - ``benches/reference_trim.sp``
     - I_REF at each code (eight copies), the steps both ways and monotonicity
   * - ``benches/reference_off.sp``
     - the supply current with EN low
   * - ``benches/reference_startup.sp``
     - three copies from 0 V: a 10 us VDDH ramp, a 1 ms ramp, and EN raised, lowered and raised again, with gear integration because trapezoidal steps ring on the source currents

The benches instantiate ``reference`` by name and take ``{vdd}`` and the
corner from ``corner.inc``, as sign-off supplies them. The DC benches set the
operating point with ``.nodeset`` on CTAT and SENSE, and the start-up bench is
the one that shows the reference leaves its zero-current state.
``bazaarcells.checks.reference`` runs them at the locked corners, the
start-up bench also at ss, -40 C and 2.97 V, and the mismatch samples, and
``tests/test_reference_sim.py`` holds every figure above to its bound in CI.

Open items
==========

- pair8 has its body on its source, so its layout needs an isolated p-well.
  The device primitive draws one with ``isolated=True``, and
  device_nmos_isolated, 20 of pair8's fingers, is signed off as its tile
  (``doc/datasheets/device.rst``). The junctions of the isolation (about
  0.21 pF per tile from the source to ISO) are in no extracted netlist.
- The layout, the mirror bank and the sign-off on extracted netlists are not
  done. The benches read CTAT, PTAT and KICK inside the cell and set SENSE
  with ``.nodeset``, so the layout must label those four nets.
- The PMOS mirrors are written as device lines, to become the mirror
  primitive's hv PMOS form.
- The MOS devices hold 1972 um2 of gate, which at the 2.1 times of the kit's
  PCell is about 4100 um2 before R1 (985 um2 as drawn for resistor_trim) and
  R2, whose 42 segments have 5.4 times R1's length of poly. The reference will
  therefore not fit the architecture's 4,500 um2 share. This is a count from
  the netlist, not a drawn layout.
- Stability was looked at only in a scratch transient at the three corners and
  at ss, -40 C: a 10 nA step into CTAT moved I_REF by 5 nA with an overshoot
  of 1.4% to 1.6% of the step and no ringing, and a 1 nA step into SENSE with
  no overshoot. No loop bench is kept.
