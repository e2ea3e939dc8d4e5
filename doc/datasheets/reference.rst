=========
reference
=========

The reference is the PTAT plus CTAT current source of the channel, with the
mirror bank that copies its current to every user of the channel. It sources
I_REF = 400 nA at trim code 4 from the stack port ISTACK into the rect loop's
reference stack, and its bank sources or sinks the bias of each other user.
A copy of the PTAT branch alone, about 56 nA, is sourced from IRAMP for the
channel's ramp sources.
It is drawn from the primitives' rows, the resistor primitive and an isolated
p-well, and signed off on its extracted netlist in ``signoff/reference.toml``.

``bazaarcells.blocks.Reference`` draws the cell ``reference`` and writes its
subcircuit from the same parameters, with the subcircuits of R1 and R2 that
the ``Resistor`` primitive writes. Every element is an sg13_hv_nmos,
sg13_hv_pmos or rppd of the kit, and no line carries ``m``.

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
and 3 units copy 3/7 of the PTAT current to ISTACK. The CTAT input has 4 units
and 2 units copy half the CTAT current to ISTACK. A second set of outputs
copies I_REF / 2 into the mirror bank with the same unit: one CTAT unit, and
for the PTAT side one unit in parallel with two units in series, which act as
one unit of twice the length. Their cascodes are drawn the same way, so every
cascode of the bank's copy runs at the density of its input's. In the kit's
model two units in series carry 0.84% more than half of one unit at the PTAT
gate voltage (a scratch op at tt), and with each of the copy's devices drawn as
such a pair the bank's ratio error was 0.88% at tt (a schematic run of the
reference bench). With the pair kept to the odd unit it is 0.16% at tt. The CTAT
units run at about twice the current of the PTAT units, so their cascode gate is the lowest node
of the mirrors. It sets the least supply, at which I_REF is still within 1% of
its value at 3.63 V: 2.63 V at ss, -40 C, and below 2.4 V (the end of the
sweep) at the three locked corners. With 2 CTAT input units and cascodes
2.5 um long it was 2.82 V at ss, -40 C (scratch DC sweeps of VDDH). The sizes
follow ``sizing.reference_core`` (``doc/sizing.rst``).

PTAT output
-----------

IRAMP is one PTAT unit under one cascode unit, on the gates of the PTAT
input, so it sources one seventh of the PTAT branch, n UT ln 8 / R1 / 7. With
the fit's n at tt, UT at 27 C and R1 at code 4 that is 73.38 mV / 183.45 kOhm / 7
= 57.14 nA. The drain factor of the pair (``sizing.pair_voltage``) leaves
72.12 mV across R1, which gives 56.16 nA, and the schematic gives 56.06 nA
(``tests/test_reference_sim.py``). In the channel the output feeds an NMOS
diode that biases both ramp sources, so the ramp's swing follows n UT.

The benches hold IRAMP at 0.7 V, the gate voltage of a long hv NMOS diode at
56 nA and tt (0.74 V for 0.5 um by 10 um and 0.67 V for 1 um by 10 um, a
scratch op). From 0.3 to 1.8 V the output moves by less than 0.01% at the
three corners (scratch DC sweeps of the schematic), because the cascode's
gate sits at 1.39 to 2.00 V.

Start-up and enable
-------------------

With EN low, two PMOS switches pull the gates of both mirrors to VDDH, and an
NMOS switch on an inverted copy of EN (ENB, from an hv CMOS inverter) holds
SENSE at VSS, which turns the follower off. Every node that would otherwise sit
between two devices that are off is held as well, so that the off state has
one solution: the two cascode gates and the inner node of every unit and
cascode pair of the mirrors (and of the series pairs of the bank's copy) are
pulled to VDDH by PMOS switches on EN, and the drains of the PTAT pair, the
bank's diode and cascode gate and the sources of the bank's NMOS cascodes are
pulled to VSS by NMOS switches on ENB, with the bank's PMOS feed and its
cascode held at VDDH. The follower's own series switch of the first layout is
gone, because SENSE at VSS keeps it off. Before these switches, SENSE floated
at 1.85 V with EN low at fast_cold (a scratch operating point), and the
operating point of the off state needed ngspice's transient fallback at
tt, -40 C and 2.97 V. Each switch is 1 um by 0.5 um and, with EN high, adds
only its off leakage to a node of the running core.

The start-up device pulls the PTAT cascode gate down while node KICK is high,
through a switch on EN that sits between it and the cascode gate, so that the
node between the two is held at VSS by the start-up device while EN is low.
KICK is charged to VDDH by a PMOS while EN is low, and the gate of an hv PMOS
of 10 um by 5 um, whose source, drain and body are on VDDH, lifts it when VDDH
ramps with EN already high. Once CTAT has risen, the detector NMOS (gate on
CTAT) discharges KICK and the start-up device turns off. Without that
capacitor the 1 ms ramp at ss, -40 C, 2.97 V took 62 us and the 10 us ramp
22 us (scratch runs of the schematic, 2026-12-23).

The capacitor's charge is spent once, and at 85 C it leaks away during a slow
ramp, so the start-up re-arms: a diode-connected hv PMOS from the PTAT cascode
gate and a second hv PMOS with its gate on SENSE lift KICK whenever SENSE is
low. At zero current SENSE is at VSS and the cascode gate sits near VDDH, so
KICK rises to about one threshold below VDDH and the start-up device fires. In
operation the cascode gate lies 0.31 V below SENSE (ss, -40 C, 2.97 V) to
1.45 V above it (ff, 85 C, 3.63 V), under the two devices' thresholds, and the
pair carries at most 1.2 pA (scratch operating points of the schematic at the
corners and their crossings), so the re-arm draws nothing once the reference is
up and I_REF is unchanged to four digits. Two other ways were drawn and
dropped. A pair from the cascode gate straight to VSS gave a start-up current
too small to restart the core within 50 us at tt and below, and a comparison
of one PTAT unit with a small CTAT copy, which lifted KICK when the PTAT half
stopped while the CTAT half still ran, shortened the partial re-arm below
(73.8 us at ss, 0 C, 56.7 us at tt, -40 C, schematic runs of its bench on
2026-12-23) but took 15 devices, about 5 nA and
3,200 um2 of core. A long PMOS pull-up of a few nA, the architecture's
example, would need several thousand um of hv PMOS gate length (five devices of 0.5 um
by 100 um in series carry 95 nA at tt).

The re-arm needs SENSE low. When only the mirror gates are held at VDDH for
20 us and then released, SENSE discharges only through pair1 with CTAT near
VSS, which at ss and 0 C or at -40 C takes longer than the hold. The core then
sits in a partial state with the PTAT half off and the CTAT half coasting at
about 70 nA at the stack port, and the re-arm fires only when SENSE has fallen
under the cascode gate by two thresholds. The partial re-arm bench
(``benches/reference_rearm_partial.sp``, run on the schematic by
``tests/test_reference_sim.py``) comes back within 50 us at the locked
corners, but only after 69.9 us at tt, -40 C and not within 170 us at ss, 0 C,
2.97 V, which the same file keeps as an expected failure.

Mirror bank
===========

The bank takes its copy of I_REF / 2 (200 nA) into an hv NMOS diode (node
IBANK) and serves the users in the architecture's table. Its port currents are the
users' bias inputs, not their total consumption: an amplifier that mirrors
its bias inside (the gain-boost amplifier of binary_array takes 50 nA at its
IBIAS) gets 50 nA, and a source follower gets its whole current.

.. list-table::
   :header-rows: 1

   * - Port
     - Sources or sinks
     - Design current
     - Held at in the benches
     - User
   * - ISTACK
     - sources
     - 400 nA (I_REF)
     - 1.2 V
     - reference stack of the rect loop
   * - IBUFR
     - sinks
     - 300 nA
     - 0.6 V
     - rect-loop buffer, the current of its source follower
   * - IBUFF
     - sinks
     - 200 nA
     - 0.6 V
     - OTA follower buffer, the current of its source follower
   * - IOTA
     - sinks
     - 50 nA
     - VDDH - 1 V
     - bias input of the shared OTA, into its PMOS diode
   * - IBOOST
     - sinks
     - 50 nA
     - VDDH - 1 V
     - bias input of the gain-boost amplifier (binary_array IBIAS)
   * - IREPLICA
     - sinks
     - 50 nA
     - VDDH - 1 V
     - bias input of the replica boost amplifier
   * - IRAMP
     - sources
     - 56.2 nA (PTAT branch / 7)
     - 0.7 V
     - the core's PTAT-only output, into the channel's NMOS diode that biases both ramp sources
   * - IXBIAS
     - sources
     - 200 nA
     - 0.5 V
     - X set-point and idle cascode bias, into diode-connected devices

ISTACK and IRAMP are the reference's own cascoded PMOS outputs, so neither
the stack nor the ramp sources see a bank stage. The rect loop's stack is
sized for a stack-to-leg ratio of 100 uA / 15 / 400 nA = 16.67, so that
ISTACK's 400 nA gives full scale (``doc/sizing.rst``, design review R16).

The NMOS side is two ratioed mirrors of the mirror primitive's form on one
gate node IBANK, with units of 0.5 um by 5 um and 50 nA per unit: units
2 : 6 : 4 : 4 for IBANK, IBUFR, IBUFF and the PMOS feed XFEED, and
2 : 1 : 1 : 1 for IBANK, IOTA, IBOOST and IREPLICA. The PMOS side is
a 4 : 4 mirror of 1 um by 5 um units from XFEED to IXBIAS. The outputs that sit
far from their diode's voltage are cascoded as in a cascode mirror: the copy
of I_REF / 2 enters through a diode-connected NMOS cascode (four fingers of
10 um by 1 um) on node IBANK_TOP, whose gate drives a one-finger cascode on
each 50 nA sink and a four-finger one on XFEED, each at the same current
density, and the PMOS feed enters through a diode-connected PMOS cascode whose
gate drives the cascode of IXBIAS. Every cascoded output device then sits at
its diode's voltage. The sinks IBUFR and IBUFF sit near the NMOS diode's
voltage and have none. Every bank device has its source on the left, where the
mirror primitive turns half of them the other way: Magic writes a turned device
with source and drain swapped, and with one such device first in the extracted
netlist, transients stopped with too small a time step at its VSS side and
passed with that device's terminals written the other way round.

Without cascodes the ratio errors of the far outputs were 6.6% to 8.3% at tt
(a schematic run of the reference bench). Cascodes under SENSE and under the
PTAT mirrors' cascode gate brought them to 0.67% to 1.13%, but left the
outputs' inner nodes to be pulled to VSS while the core started, and the
start-up benches of the extracted netlist then stopped with too small a time
step at one of those devices in several runs. With the bank's own cascode
diodes the worst error was 0.27% with I_REF into the bank, and the inner nodes
rise with IBANK. With I_REF / 2 it is at most 0.17% (``bank_ratio``).

Halving the bank's copy took the whole cell's supply current from 2.442,
2.419 and 2.442 uA to 2.299, 2.289 and 2.284 uA at tt, slow_hot and
fast_cold, with IRAMP's 56 nA included (the reference bench on the extracted
netlist). The core and start-up alone draw 1.246, 1.264 and 1.207 uA, as
before.

Layout
======

The cell is four blocks side by side, bottoms level, joined in a channel
above them (``bazaarcells/blocks/assembly.py``): pair8, the core, R1 and the
two strings of R2 (one cell placed twice).

- pair8 is eight tiles of 20 fingers in four rows, in a p-well on its source
  PTAT over nBuLay, closed by an NWell ring with an n+ tie on VDDH and a p+
  ring on VSS, as device_nmos_isolated draws its tile.
- The core is one block of the row placer: an NMOS row with pair1, the
  cascodes, the follower, the start-up devices, the enable inverter's NMOS,
  the switches on ENB and the bank's NMOS cascodes, and three rows of the
  bank's NMOS mirrors, in a p+ ring on VSS; above them, in one NWell on VDDH,
  three rows of PMOS mirror units with dummies, a row of cascodes, switches,
  the re-arm pair and the kick PMOS, and the bank's PMOS mirror. Every PMOS
  row has an n+ tap strip under it, because five rows put the middle ones more
  than 20 um from the tie ring (LU.a, seen in the first drc run).
- R1 is resistor_trim under its own name, and R2 a string of 17 segments of
  0.5 um by 56.25 um with the same trim.
- Each pin of a block rises on a Metal4 stub over the blocks, which use Metal3
  at the most, to its net's Metal3 track in the channel. Tracks share a level
  where their spans leave room. The ports are pins at the right end of their
  tracks; the inner nets CTAT, PTAT, DRAIN8 and R2_1 are labelled on their
  tracks, and SENSE, KICK, PGATE and CGATE at their pins, so that the benches
  can reach them on the extracted netlist.

The cell is 254.1 um by 120.9 um, 30,708 um2, against the architecture's
share of 4,500 um2 for the reference (a stretch row that prints, ``area``).
The core alone is 15,817 um2, pair8 2,917 um2, R1 985 um2 and each string of
R2 1,728 um2 (bounding boxes of the cells that ``Reference().draw`` places,
read by a scratch script on 2026-12-23). The re-arm pair, the enable inverter
and the 22 switches that hold the off state took the core from 15,075 um2
(135.8 um by 111.0 um) to its present 135.8 um by 116.5 um: its width is
unchanged, and the added nets need more routing tracks between the rows. The rows of hv PMOS mirror units
(4 um by 10 um, 34 of them with their dummies, 1,360 um2 of gate) set the
core's width. A first placement with rows of unequal length was 39,745 um2
(``signoff run signoff/reference.toml --only drc,lvs``, the same day), and
the cell was 29,477 um2 before the bank's copy was halved, which took six
units out of the NMOS bank's rows.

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
   * - ISTACK
     - output
     - I_REF, sourced into the rect loop's reference stack
   * - IBUFR, IBUFF, IOTA, IBOOST, IREPLICA
     - output
     - the bank's sinks, see the bank's table
   * - IRAMP
     - output
     - one seventh of the PTAT branch (56 nA at tt), sourced into the channel's ramp bias
   * - IXBIAS
     - output
     - the bank's 200 nA source

All ports are pins on Metal3 at the right end of their tracks, at the top of
the cell.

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
     - the enable inverter, the precharge switch and every switch that holds a node while EN is low
   * - ``start_w``, ``start_l``
     - 2 um, 1 um
     - the start-up device and its enable switch
   * - ``rearm_w``, ``rearm_l``
     - 1 um, 2 um
     - the re-arm pair that lifts KICK from the PTAT cascode gate while SENSE is low
   * - ``detect_w``, ``detect_l``, ``detect_fingers``
     - 10 um, 0.5 um, 2
     - the detector that discharges KICK
   * - ``kick_w``, ``kick_l``
     - 10 um, 5 um
     - the hv PMOS whose gate is the capacitor from VDDH to KICK
   * - ``bank_w``, ``bank_l``
     - 0.5 um, 5 um
     - the bank's NMOS unit device, two per 50 nA unit
   * - ``bank_pmos_w``, ``bank_pmos_l``
     - 1 um, 5 um
     - the bank's PMOS unit device
   * - ``bank_cascode_w``, ``bank_cascode_l``
     - 10 um, 1 um
     - the bank's NMOS cascodes: four fingers on its input, four on XFEED and one on each 50 nA sink
   * - ``pair_rows``
     - 4
     - rows of pair8's tiles

``netlist()`` raises ``RuleError`` for a finger, ratio or string count that is
not a positive whole number, mirror units that are not two positive whole
numbers, a resistor that is not one string with 3 trim bits, and R1 and R2
under one cell name.

Operating point
===============

Schematic of the core before the bank was added, code 4, its output held at
1 V, from the nodes that the reference bench printed
(``python3 -m bazaarcells.checks.reference`` and a scratch op of the same
deck, 2026-12-23). The bank and the stack port's 1.2 V leave the core's nodes
as they were: CTAT is 0.451, 0.435 and 0.467 V on the extracted netlist.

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

The figures below are from ``signoff run signoff/reference.toml`` on
2026-12-23, on the netlist extracted with parasitics "rc", at
trim code 4 with every port held at its operating voltage. The bounds are the
configuration's own rows, taken from the architecture's budgets.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt
     - slow_hot
     - fast_cold
     - Bound
   * - stack port current (iref)
     - 398.8 nA (-0.3%)
     - 385.1 nA (-3.7%)
     - 411.6 nA (+2.9%)
     - within 7% of 400 nA
   * - change for VDDH from 2.97 to 3.63 V (iref_line)
     - 0.053%
     - 0.053%
     - 0.057%
     - at most 1%
   * - change for the stack port from 0.5 to 1.5 V
     - 0.0006%
     - 0.0006%
     - 0.0037%
     -
   * - worst bank ratio error (bank_ratio)
     - 0.16%
     - 0.16%
     - 0.17%
     - at most 2%
   * - IBUFR
     - 299.1 nA
     - 289.3 nA
     - 308.1 nA
     -
   * - IBUFF
     - 199.4 nA
     - 192.9 nA
     - 205.4 nA
     -
   * - IOTA, IBOOST and IREPLICA, each
     - 49.93 nA
     - 48.22 nA
     - 51.54 nA
     -
   * - IXBIAS
     - 199.7 nA
     - 192.8 nA
     - 206.1 nA
     -
   * - PTAT output IRAMP (iramp)
     - 55.96 nA
     - 61.69 nA
     - 47.91 nA
     - printed only
   * - supply current of the core and start-up (supply_typical, supply)
     - 1.246 uA
     - 1.264 uA
     - 1.207 uA
     - at most 1.6 uA at tt, 2.0 uA at any corner
   * - supply current of the whole cell, EN high
     - 2.299 uA
     - 2.289 uA
     - 2.284 uA
     -
   * - supply current with EN low (off_current)
     - 0.04 nA
     - 0.14 nA
     - 0.06 nA
     - at most 10 nA
   * - smallest and largest trim step (trim_step_min, trim_step_max)
     - 5.16%, 7.38%
     - 5.17%, 7.39%
     - 5.14%, 7.36%
     - 4% to 8%
   * - trim monotonic (trim_monotonic)
     - yes
     - yes
     - yes
     - monotonic
   * - start-up after a 10 us VDDH ramp (startup_ramp)
     - 2.80 us
     - 2.78 us
     - 2.09 us
     - at most 50 us
   * - start-up after a 1 ms VDDH ramp (startup_ms_ramp)
     - 0 us
     - 0 us
     - 0 us
     - at most 50 us
   * - start-up from VDDH at 90% of a 100 ms ramp (startup_slow_ramp; at 85 C, startup_slow_ramp_hot)
     - 0 us; 0 us at 85 C
     - 0 us
     - 0 us; 0 us at 85 C
     - at most 50 us
   * - start-up after EN rises, first and second time (startup_enable)
     - 2.71, 2.71 us
     - 3.17, 3.17 us
     - 2.35, 2.35 us
     - at most 50 us
   * - start-up after the core is held at zero for 20 us (startup_rearm; at 85 C, startup_rearm_hot)
     - 2.30 us; 2.65 us at 85 C
     - 2.64 us
     - 1.86 us
     - at most 50 us
   * - start-up after VDDH is at 0 V for 100 us (startup_brownout)
     - 2.92 us
     - 2.79 us
     - 2.11 us
     - at most 50 us
   * - change of I_REF for 100 mV of VDDH at 1 kHz, 100 kHz and 1 MHz (iref_supply_1khz, _100khz, _1mhz)
     - 0.40, 36.6, 122 nA
     - 0.42, 37.7, 124 nA
     - 0.38, 35.1, 115 nA
     - printed only

At ss, -40 C and 2.97 V (the slow_hot corner's process and rppd) the start-up
takes 2.08 us after the 10 us ramp, 0 us after the 1 ms ramp and 2.71 us after
EN rises, and I_REF settles at 392.7 nA (rows ending in ``_slow_cold``). After
the 1 ms ramp the copy is within 1% at 618 to 888 us, with VDDH at 2.0 to
2.6 V, and on the 100 ms ramp at 46.9 to 70.7 ms, long before VDDH reaches 90%.
On that ramp KICK reaches 1.10 V at tt and 27 C but only 0.12 V at tt, 85 C and
0.026 V at ff, 85 C, so there the core starts on the re-arm pair and on
leakage. During the re-arm bench's hold the stack port carries 0.03 to
0.06 nA, and at the end of the brown-out's 100 us at 0 V 0.0004 to 0.0014 nA.

Supply rejection is set by the isolation junction. The kit's isolbox puts
about 1.7 pF from VDDH onto PTAT, whose impedance is about R1, so 100 mV of
VDDH moves I_REF by 9% at 100 kHz. Without the isolbox the same schematic
bench gives 0.034, 1.15 and 5.0 nA at 1 kHz, 100 kHz and 1 MHz against 0.40,
37 and 119 nA with it (scratch runs, tt, 2026-12-23). Tying the isolation's
NWell ring to PTAT instead of VDDH would put that capacitance between PTAT and
the substrate, and is left to the charge-pump release that needs it.

Over -40, 27 and 85 C at tt the stack port gives 401.4, 398.8 and 394.9 nA,
so it moves by at most 0.98% from its 27 C value (iref_temperature, bound 4%).
Over the 40 mismatch samples at tt the stack port's sigma / mean is 0.70%
(iref_sigma, bound 2%), and IRAMP's is 1.68% (iramp_sigma, bound 2%). Before
the PTAT output and the halved copy were added the same seeds gave the stack
port 0.66%, because the added devices change the draw that each device of
the core receives from a seed. The same samples give the bank outputs a
sigma / mean of 3.6% and 3.8% (IBUFR, IBUFF), 5.4% to 6.0% (the three 50 nA
sinks) and 5.3% (IXBIAS), and their worst ratio error against the stack port
reaches 12.8% in one sample: the bank row holds the systematic error only.

IRAMP's sigma lies close to its bound. The schematic's 40 samples of the
sign-off seeds give 2.05% since the re-arm and the switches were added, which
change the draw that each device receives from a seed (``signoff sim
signoff/reference.toml reference --schematic``, 2026-12-23). Before that
change the runner's own 40 (``python3 -m bazaarcells.checks.reference``) gave
1.82%, and 200 samples of the schematic (seeds 1000 to 1199, a scratch run)
1.92%, of which the PTAT branch itself carried 1.45% and the one-unit mirror
ratio 1.08%. The
fixed seeds of the sign-off row meet the bound, but a draw of other seeds
can miss it.

The schematic gives the same figures within 0.2% for the currents
(``python3 -m bazaarcells.checks.reference``, 2026-12-23): I_REF 399.3, 385.6
and 412.1 nA, and the trim table below.

In the figure table a trim step is one code's move as a share of the current
it moves from. Because I_REF goes with 1 / R and each code removes one segment
of 17 from both resistors, the steps grow toward code 7. Taken as a share of
the code 4 current instead, as the resistor's steps are, they run from 4.14%
(code 0 to 1) to 8.41% (code 6 to 7) at tt, and the largest would then miss
the 8% bound. Even with ideal switches that step is 17 / (14 x 15) = 8.10%, so
under that reading the bound is out of reach for a trim that removes equal
segments from R1 and R2, and ``tests/test_reference_sim.py`` keeps it as an
expected failure. The range is -19.7% (code 0) to +22.3% (code 7).

.. list-table:: I_REF at each trim code (nA), schematic, ``signoff sim signoff/reference.toml trim --schematic``, 2026-12-23
   :header-rows: 1

   * - Code
     - tt
     - slow_hot
     - fast_cold
   * - 0
     - 320.6
     - 309.4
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
     - 439.2
     - 468.9
   * - 7
     - 488.2
     - 471.6
     - 503.4

Crossings
=========

Outside CI, ``python3 -m bazaarcells.checks.reference --crossings`` ran the
reference, trim and start-up benches once on the schematic at the crossings
of resistor and MOS corners (2026-12-23). Untrimmed, I_REF leaves the 7% of
its row by up to 20.7%; the code that a production test would set brings it
back within 2.4% of 400 nA, the bank's ratio error stays at most 0.99% (at
ss, -40 C, 3.63 V, and 0.13% to 0.77% at the others) and the start-up takes at
most 3.5 us.

.. list-table::
   :header-rows: 1

   * - Crossing
     - I_REF at code 4
     - Nearest code
     - I_REF there
     - Slowest start-up
   * - ss MOS, bcs rppd, -40 C, 3.63 V
     - 482.8 nA (+20.7%)
     - 1
     - 408.4 nA (+2.1%)
     - 2.44 us
   * - ss MOS, bcs rppd, 85 C, 3.63 V
     - 475.0 nA (+18.8%)
     - 1
     - 400.8 nA (+0.2%)
     - 2.76 us
   * - ff MOS, wcs rppd, -40 C, 2.97 V
     - 335.2 nA (-16.2%)
     - 7
     - 409.5 nA (+2.4%)
     - 3.16 us
   * - ff MOS, wcs rppd, 85 C, 2.97 V
     - 329.9 nA (-17.5%)
     - 7
     - 404.2 nA (+1.0%)
     - 3.49 us

Benches
=======

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
   * - ``benches/reference.sp``
     - the current of the stack port, of every bank output and of IRAMP, each held at its operating voltage, the bank outputs' ratio errors against the stack port, the supply current of the core and start-up, and CTAT
   * - ``benches/reference_line.sp``
     - I_REF at VDDH of 2.97 and 3.63 V, and over the stack port's voltage from 0.5 to 1.5 V
   * - ``benches/reference_temperature.sp``
     - I_REF over -40 to 85 C in 1 C steps against its 27 C value
   * - ``benches/reference_trim.sp``
     - I_REF at each code, set one after the other on one copy, the steps both ways and monotonicity
   * - ``benches/reference_off.sp``
     - the supply current over 80 to 100 us, after VDDH ramps from 0 V with EN high and EN falls at 30 us
   * - ``benches/reference_supply.sp``
     - the change of I_REF for 100 mV of VDDH at 1 kHz, 100 kHz and 1 MHz (small-signal)
   * - ``benches/reference_ramp.sp``
     - the time to within 1% after VDDH ramps from 0 V in 10 us with EN tied to VDDH
   * - ``benches/reference_ms_ramp.sp``
     - the same for a ramp of 1 ms
   * - ``benches/reference_slow_ramp.sp``
     - the time to within 1% from VDDH reaching 90% of a ramp of 100 ms
   * - ``benches/reference_enable.sp``
     - the time to within 1% after EN rises at 10 us and again at 100 us, with EN low from 70 us
   * - ``benches/reference_rearm.sp``
     - the time to within 1% after the core was held at zero for 20 us with EN high (mirror gates at VDDH, SENSE at VSS)
   * - ``benches/reference_rearm_partial.sp``
     - the same with only the mirror gates held, so that SENSE keeps its charge (schematic only, in ``tests/test_reference_sim.py``)
   * - ``benches/reference_brownout.sp``
     - the time to within 1% after VDDH falls to 0 V in 10 us, stays there 100 us and returns in 10 us, EN tied to VDDH

The benches instantiate ``reference`` by name and take ``{vdd}`` and the
corner as sign-off supplies them. Every bench adds the kit's isolbox device
from PTAT to VDDH and VSS, sized as the drawn isolation (the p-well inside the
NWell ring, 43.04 um by 57.88 um, plus the model's own 1.05 um ring on each
side, so w = 45.14 um and l = 59.98 um), because extraction does not see the
p-well's junction to its isolation (``tests/test_reference.py`` compares the
size with the drawn ring). The DC benches set the operating point with
``.nodeset`` on CTAT and SENSE. Every bench uses ngspice's default solver and
no shunt, and no run of the sign-off needs the transient fallback for its
operating point. The benches that start from VDDH at 0 V (ramp, ms_ramp, slow_ramp, off)
take that state as their initial condition with ``uic``, because an operating
point at VDDH = 0 V found a false state (PTAT at -6.4 V at tt) once the isolbox
was in. Their held ports follow VDDH in proportion through voltage-controlled
sources, so that no port sits above the supply while it ramps, and the 50 nA
sinks are tied to VDDH. The transient benches integrate with gear, because
trapezoidal steps ring on the source currents after a fast edge, with a
relative tolerance of 1e-5. The kit models the isolation junction's
capacitance as a diode, and ngspice holds a diode's current to its absolute
tolerance, so while VDDH moves the junction voltage must settle to a few tens
of nV in each step. At a tolerance of 1e-4 that test stopped four of the six
brownout runs and the enable and off benches at ss, -40 C, 2.97 V, and at 1e-5
every run passed (scratch runs of the extracted netlist at the locked corners,
at 85 C at tt and ff and at ss, -40 C, 2.97 V, 2026-12-23). Longer steps
failed the same test where the core takes off inside a ramp: up to 2 us on
the 1 ms ramp (two of four sign-off runs) and 20 or 100 us on the 100 ms ramp
(one and four of six), so those benches keep steps of 0.5 us and 10 us. A
start-up copy that ends below 200 nA has not left its zero-current state and
reads 1e6 us. The re-arm benches' switches are conductances of 1 mS times a
control that rises and falls in 0.1 us.

``signoff/reference.toml`` runs them on the extracted netlist, with the 40
mismatch samples on the reference bench. ``python3 -m
bazaarcells.checks.reference`` runs the same benches on the schematic at the
locked corners and the start-up benches also at ss, -40 C, 2.97 V with the
typical rppd, draws 40 mismatch samples of its own, and with ``--crossings``
runs the study below. ``tests/test_reference_sim.py`` holds the schematic's
figures to the rows' bounds in CI, and compares the PTAT and CTAT currents,
IRAMP and the temperature weights with their laws.

Faults
======

``signoff/reference.toml`` plants three faults, each in a copy of the
project: ``startup_gate_grounded`` ties the start-up device's gate to VSS, and
``startup_ramp`` must fail; ``rearm_removed`` removes the re-arm pair, and
``startup_rearm`` must fail (on the schematic the core then stays below 0.11 nA
for 170 us after the hold at every locked corner and at -40, 27 and 85 C);
``bank_unit_dropped`` draws the bank's PMOS mirror with three output units for
four, and ``bank_ratio`` must fail.

Open items
==========

- The area is 30,708 um2 against the 4,500 um2 share, a stretch row that
  prints.
- IRAMP's sigma / mean is 1.55% in the sign-off samples against a bound of
  2%, and 1.92% over 200 samples of the schematic.
- The partial re-arm misses 50 us at tt, -40 C (69.9 us) and at ss, 0 C,
  2.97 V (not within 170 us) on the schematic, an expected failure of
  ``tests/test_reference_sim.py``.
- The re-arm and brown-out benches start from the operating point of the
  running core. On the schematic at tt, -40 C, a condition that no row holds,
  that point needs ngspice's transient fallback, and nodesets on the mirror
  gates as well led one mismatch sample at slow_hot to a false state of 100 uA
  (scratch runs, 2026-12-23).
- The transient benches need a relative tolerance of 1e-5 on the extracted
  netlist, because of the isolbox model's junction capacitance. They take
  minutes each, and the 100 ms ramp the longest.
- The trim row reads a step between adjacent codes as a share of the current
  it moves from. As a share of the code 4 current the largest step is 8.40%,
  out of reach for equal segments, and ``tests/test_reference_sim.py`` keeps
  that reading as an expected failure.
- The stack port gives 400 nA, not the architecture's I_LSB / 16 = 417 nA; the
  rect loop sets the stack's width for a ratio of 16.67.
- Stability was looked at only in a scratch transient of the first schematic
  at the three corners and at ss, -40 C: a 10 nA step into CTAT moved I_REF by
  5 nA with an overshoot of 1.4% to 1.6% of the step and no ringing, and a
  1 nA step into SENSE with no overshoot. No loop bench is kept.
