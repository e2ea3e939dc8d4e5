==========
stimulator
==========

The stimulator is one monophasic channel of the current stimulator of "Design
Trade-offs for Neural Stimulators optimization", Section II-B. Its output
stage is the binary array (``doc/datasheets/binary_array.rst``), an NMOS sink
of binary-weighted legs on the drain node X behind a gain-boosted cascode. The
gates of the enabled legs are driven from one node VG, which is switched
between two low-impedance sources, each closed in its own loop in every phase.
In rect, VG is on VGR, the output of the rect loop, which sets the gate
voltage at which each unit leg carries I_REF times the stack-to-leg ratio. In
every other phase VG is on VGF, the output of the shared OTA, which follows the
ramp capacitor's node VC. The reference (``doc/datasheets/reference.rst``)
sources I_REF into the rect loop and biases every other part from its mirror
bank.

The ramp generator is not built in this release. No device of the cell drives
VC, and each bench sets VC itself in place of the ramp capacitor. The ramp
capacitor, its up and down sources and the pulse come with the ramp generator.

The stimulator exists as a schematic only. ``bazaarcells.blocks.Stimulator``
writes it (``cells/stimulator.spice``) from the reference, the binary array,
the rect loop (``bazaarcells/blocks/rect_loop.py``), the shared OTA
(``bazaarcells/blocks/ota.py``) and a control block with the VG selector and
the bias diodes. It has no layout yet.

Design
======

Rect loop
---------

I_REF (400 nA from the reference's ISTACK) enters node D and flows through
the replica cascode (10 um by 0.5 um) into the reference stack. The stack is
six segments in series at the legs' length, each of 6 fingers of 9.95 um by
0.5 um, with 179.1 um2 of gate in all and every gate on VGR. The sizing code
sets the segment width at tt for a stack-to-leg ratio of 16.67
(100 uA / 15 / 400 nA) on the drawn leg of 16 fingers, and
``tests/test_stimulator.py`` holds the cell to it. D drives the gate of the
rect buffer, an NMOS source follower of 4 fingers of 10 um by 0.5 um whose
source is VGR, and the bank sinks the buffer's 300 nA from VGR (IBUFR). VGR is
the stack's gate, so the loop settles where the stack carries I_REF.

The replica boost amplifier holds the top of the stack (XS) at the set-point
VSET through the replica cascode's gate (VCR), so that the stack sees the
legs' drain voltage. It is a copy of the array's gain-boost amplifier, with an
hv PMOS pair of 2 units of 10 um by 2 um per side and a tail of 2 units. It is
biased with 50 nA from IREPLICA and draws 200 nA in all. Its loop is not
compensated and is unstable on the schematic at every locked corner, so in
rect and in idle XS, VCR and the output current oscillate about the
operating point.

The hold capacitor on D (54 units of 10 um by 10 um cap_cmim, about 8 pF) is
the loop's dominant pole. In rect and in the prime's tracking the ramp
capacitor is on VGR as well, and the loop bench includes it. Scratch AC runs
with the loop bench's method on a hand-written netlist of the same loop
(2026-12-23, before the rect buffer was widened) gave 35.1 degrees at tt and
code 15 with 3 pF at D and 56.7 degrees with 8 pF, and at least 56.3 degrees
with 8 pF at slow_hot and fast_cold, in line with the design review (R20).

Shared OTA
----------

The shared OTA is a folded cascode with an hv PMOS input pair (the diff_pair
primitive, 2 units per side of 10 um by 10 um). Its bias enters a PMOS diode
on IOTA, which the bank sinks at 50 nA, and PMOS units of 2 um by 10 um copy
it. Two units form the tail (100 nA), and one feeds the NMOS bias stack. The
folding sinks are 8 devices in series, each of 2 fingers of 4 um by 10 um,
and the bias stack has the same form at half that width, so each sink carries
100 nA. The
NMOS cascodes above the sinks (2 fingers of 10 um by 0.5 um) share the sinks'
gate NBIAS, so each sink's drain sits one cascode gate-source voltage below
NBIAS. A cascoded PMOS mirror folds the two branches into the output GF,
which 10 units of cap_cmim (about 1.5 pF) load for compensation. Each of the
mirror's devices is 2 devices in series of 2 fingers of 2 um by 10 um, under
a cascode of 10 um by 1 um. The sinks and the mirror's devices have the W/L
of 4 and 1 single fingers in series, at 4 times their gate area, which
lowers their share of the offset. The OTA has its own NMOS follower (2
fingers of 10 um by 1 um) from GF to VGF, and the bank sinks its 200 nA
(IBUFF).

The pair takes VC on its A side and VGF on its B side, so VGF follows VC. The
OTA draws 300 nA and its follower 200 nA. The step of the current at each
switch between VGR and VGF is set by the OTA's offset and the ramp error. The
pair's offset sigma is 4.5 mV um x sqrt(2) / sqrt(200 um2) = 0.45 mV, under
the 0.5 mV that the ramp budget allows. The whole OTA's offset sigma is
0.70 mV (a scratch 40-sample Monte Carlo at tt on the schematic with VC at
0.45 V, 2026-12-23), and the open items give the attempts.

VG selector, set-point and ramp bias
------------------------------------

Two NMOS switches (2 fingers of 5 um by 0.6 um) join VG to VGR while PHI_RECT
is high and to VGF otherwise. The gate of the second switch is RECTB, the
output of an hv inverter on PHI_RECT.

The X set-point VSET is the drain of the lower device of a self-cascode pair
that IXBIAS (200 nA) feeds. The upper device has 8 fingers of 10 um by
0.5 um, and the lower one is 2 um by 10 um. The array's gain-boost amplifier
and the replica boost amplifier both take VSET as their set-point. It is
highest at 85 C, where the legs need the most drain voltage.

.. list-table:: VSET, ``benches/stimulator_op.sp`` (vset_v and cold_vset_v), signoff run of 2026-12-23
   :header-rows: 1

   * - Case
     - VSET
   * - tt
     - 0.200 V
   * - slow_hot
     - 0.209 V
   * - fast_cold
     - 0.189 V
   * - tt, -40 C
     - 0.179 V
   * - ss, -40 C, 2.97 V
     - 0.167 V

IRAMP, the reference's PTAT-only output, feeds an NMOS diode of 1 um by
10 um, on which the ramp sources will be biased.

Enable
------

With EN low, switches hold the inner nodes of the OTA and of the rect loop.
Switches on ENB, the output of an hv
inverter on EN, pull the OTA's tail, NBIAS, FA, FB, GF and VGF and the rect
loop's D, VGR, VCR and the replica amplifier's tail to VSS. Switches on EN
pull the OTA's IOTA, PA, OA and PB and the rect loop's IREPLICA to VDDH. Each
is 1 um by 0.5 um. The reference holds its own nodes as its datasheet
describes. A scratch operating point of the power bench with EN low drew
55 pA from VDDH at tt.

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
   * - OUT
     - analog
     - stimulus current sink to the electrode, the drain of the array's cascode
   * - EN
     - input
     - 3.3 V logic, high enables the reference, the rect loop and the OTA
   * - ACTIVE
     - input
     - 3.3 V logic, legs and cascode enabled, high from the arm slot to the end of the fall
   * - PRIME_TRACK
     - input
     - select of the prime's tracking step
   * - PRIME_DISCHARGE
     - input
     - select of the prime's discharge step
   * - ARM
     - input
     - select of the arm slot
   * - PHI_RISE
     - input
     - select of the rise
   * - PHI_RECT
     - input
     - select of rect, switches VG to VGR
   * - PHI_FALL
     - input
     - select of the fall
   * - CODE0 to CODE3
     - input
     - amplitude code bits of the 1x, 2x, 4x and 8x legs, latched by the sequencer
   * - TRIM0 to TRIM2
     - input
     - reference trim, 4 (TRIM2 high) is the untrimmed design

PRIME_TRACK, PRIME_DISCHARGE, ARM, PHI_RISE and PHI_FALL reach no device
until the ramp generator is built. At most one select is high at a time, and
with all of them low the channel is idle or in a break-before-make gap.

Control
=======

The table gives the state of every switch for every input state, idle and
the break-before-make gaps included. The leg gate switches (binary_array pa,
pb, da and db), the sense switches (sx and sr) and the replica gate switches
(rga and rgb) decode ACTIVE and the code bits, and the VG selector decodes
PHI_RECT. The last three
columns belong to the ramp generator, which is not built yet, and give the
architecture's plan.

.. list-table::
   :header-rows: 1
   :widths: 16 12 11 10 11 10 10 10 10

   * - Inputs
     - Leg gate Gk
     - Amplifier senses
     - Replica gate GR
     - VG
     - EN clamps
     - C to VGR (not built yet)
     - Down source (not built yet)
     - Up source (not built yet)
   * - EN low, any other inputs
     - as set by CODEk and ACTIVE, at VSS either way
     - as set by ACTIVE, amplifier unbiased
     - as set by ACTIVE, at VSS either way
     - as set by PHI_RECT, VGR and VGF both at VSS
     - on
     - as set by the selects
     - as set by the selects, unbiased
     - as set by the selects, unbiased
   * - EN high, ACTIVE low, no select (idle)
     - VSS
     - XR
     - VG
     - VGF
     - off
     - off, C holds
     - dummy
     - dummy
   * - ACTIVE low, PRIME_TRACK
     - VSS
     - XR
     - VG
     - VGF
     - off
     - on
     - dummy
     - dummy
   * - ACTIVE low, PRIME_DISCHARGE
     - VSS
     - XR
     - VG
     - VGF
     - off
     - off
     - VC
     - dummy
   * - ACTIVE high, ARM
     - VG if CODEk, else VSS
     - X
     - VSS
     - VGF
     - off
     - off, C holds
     - dummy
     - dummy
   * - ACTIVE high, PHI_RISE
     - VG if CODEk, else VSS
     - X
     - VSS
     - VGF
     - off
     - off
     - dummy
     - VC
   * - ACTIVE high, PHI_RECT
     - VG if CODEk, else VSS
     - X
     - VSS
     - VGR
     - off
     - on
     - dummy
     - dummy
   * - ACTIVE high, PHI_FALL
     - VG if CODEk, else VSS
     - X
     - VSS
     - VGF
     - off
     - off
     - VC
     - dummy
   * - ACTIVE high, no select (gap)
     - VG if CODEk, else VSS
     - X
     - VSS
     - VGF
     - off
     - off, C holds
     - dummy
     - dummy
   * - more than one select high (not allowed, the sequencer never drives it)
     - as set by CODEk and ACTIVE
     - as set by ACTIVE
     - as set by ACTIVE
     - VGR if PHI_RECT is high, else VGF
     - off
     - not defined
     - not defined
     - not defined

A gap with ACTIVE low, before and after each step of the prime, is the idle
row. The legs and the cascode return to idle only when ACTIVE falls at the end
of the fall, and the gaps switch only the OTA and capacitor switches. A source
that is not in use is steered into its dummy node, held at the level of VC, so
that both ramp sources stay biased in every phase. For the first microsecond
of the arm at a nonzero code the sequencer drives every code bit high, which
brings X down from its idle level. With EN low the reference and the bank are
off, so no amplifier or ramp source has a bias.

Benches
=======

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
     - VC
   * - rect (``benches/stimulator_rect.sp``)
     - the output current at codes 0 to 15 in rect with OUT at VDDH - 0.5 V, the largest \|DNL\|, monotonicity, the full scale, the code 0 current and the LSB
     - copies VGR, as the ramp capacitor tracks VGR in rect
   * - compliance (``benches/stimulator_compliance.sp``)
     - the drift of the code 15 current in rect while OUT sweeps 0.3 V to 2.8 V, and the current at both ends
     - copies VGR
   * - power (``benches/stimulator_power.sp``)
     - the power and current from VDDH in idle at code 0 with EN high, and VG in idle
     - the rise start, efolds x n UT below VGR, with 4.000, 3.276 and 4.970 e-folds and n UT of 35.289, 42.995 and 27.175 mV at tt, slow_hot and fast_cold
   * - loop (``benches/stimulator_loop.sp``)
     - the phase margin and crossover of the rect loop, the OTA follower loop and the gain-boost loop in 14 cases, and the smallest margin of each loop
     - a bench source at VGR's code 15 rect level or at the rise start, with a cap_cmim of the ramp capacitor's area on VGR
   * - channel_op (``benches/stimulator_op.sp``)
     - the levels and margins of the OTA, the rect loop and both boost amplifiers at code 15 with OUT at 0.3 V, at the corner and again at -40 C
     - a bench source, at VGR's level, at the rise start and swept for the OTA's top

The loop bench runs the rect loop at codes 0 and 15 in rect, the OTA follower
loop at codes 0 and 15 in the rise with VC at VGR's level and at the rise
start, and the gain-boost loop at codes 1 and 15 in the rise with VC at both
levels and OUT at 0.3 V and 2.8 V. The cap_cmim on VGR is 51.96 um square,
the area of the ramp capacitor's 27 units of 10 um by 10 um. The rect loop's
return ratio is Z0 / Z - 1 at D, where Z is the impedance at D with the loop
closed and Z0 the same with VGR held by a bench capacitor of 1 F. The OTA
follower and the gain-boost amplifier compare their input with the node that
they return, so their return ratio is H / (1 - H), with H from VC to VGF and
from VSET to the array amplifier's sense input.

The operating-point bench finds the OTA's top by sweeping VC from 0.3 V to
2.5 V, as the highest output GF at which VGF is still within 1 mV of VC. It
finds the tops of both boost amplifiers by forcing VSET to VDDH through 1 Ohm.
Its second pass at -40 C keeps the corner's process and supply, so at
slow_hot it runs at ss, -40 C and 2.97 V.

Every bench holds the trim at code 4, adds the kit's isolbox device on the
reference's PTAT node as the reference's own benches do, and sets CTAT and
SENSE with ``.nodeset``. ``signoff/stimulator.toml`` runs them at the three
locked corners, and the rect bench also over 40 mismatch samples at tt.

Figures
=======

The figures below are from ``signoff run signoff/stimulator.toml`` on
2026-12-23 (the run after the OTA's sinks and mirror were enlarged), on the
schematic, because the stimulator has no layout yet. The table gives
operating points and AC runs about them. In a transient the channel
oscillates (see Rect loop), full scale fails at fast_cold, and loop_margin
fails in the replica boost loop. Every row stays open in
``signoff/pending`` until the stimulator is laid out.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt
     - slow_hot
     - fast_cold
     - Bound
   * - largest \|DNL\|, codes 1 to 15 (dnl)
     - 0.000086 LSB
     - 0.000067 LSB
     - 0.00014 LSB
     - at most 0.5 LSB
   * - monotonic (monotonic)
     - yes
     - yes
     - yes
     - monotonic
   * - code 15 current (full_scale)
     - 99.88 uA
     - 95.40 uA
     - 105.13 uA
     - 85 to 115 uA
   * - LSB, (I(15) - I(0)) / 15
     - 6.659 uA
     - 6.360 uA
     - 7.009 uA
     -
   * - code 0 current
     - 0.021 nA
     - 0.346 nA
     - 0.0004 nA
     -
   * - drift of the code 15 current, OUT 0.3 to 2.8 V (compliance)
     - 0.259%
     - 0.242%
     - 0.282%
     - at most 2%
   * - power in idle at code 0 (static_power_typical, static_power)
     - 12.726 uW
     - 11.365 uW
     - 14.065 uW
     - at most 15 uW at tt, 25 uW at any corner
   * - supply current in idle at code 0
     - 3.856 uA
     - 3.827 uA
     - 3.875 uA
     -
   * - sigma / mean of the code 15 current, 40 samples (full_scale_sigma)
     - 2.00%
     -
     -
     - at most 5%
   * - smallest phase margin of the three loops (loop_margin)
     - 56.51 deg
     - 58.68 deg
     - 52.66 deg
     - at least 45 deg

The rows exponential and charge and the stretch rows efficiency, droop,
edge_settling and rise_end need the pulse bench, and the stretch row area
needs the layout, so none of them is measured.

.. list-table:: Loop bench, smallest margin of each loop and its crossover
   :header-rows: 1

   * - Loop
     - tt
     - slow_hot
     - fast_cold
   * - rect loop, code 15
     - 56.51 deg, 150 kHz
     - 58.68 deg, 110 kHz
     - 54.02 deg, 216 kHz
   * - rect loop, code 0
     - 66.93 deg, 160 kHz
     - 67.75 deg, 116 kHz
     - 66.22 deg, 234 kHz
   * - OTA follower, code 15, VC at VGR's level
     - 62.80 deg, 86 kHz
     - 65.99 deg, 64 kHz
     - 58.95 deg, 121 kHz
   * - gain boost, code 1, rise start, OUT = 2.8 V
     - 60.50 deg, 204 kHz
     - 69.50 deg, 178 kHz
     - 52.66 deg, 208 kHz

The OTA follower is weakest at code 15 with VC at VGR's level at every
corner, and the gain-boost loop at code 1 with VC at the rise start and OUT at
2.8 V, where the architecture expected it.

The channel's own margin rows are stretch rows of
``signoff/stimulator.toml``, each held by a goal on its schematic figure until
the layout exists, because no new item can join the locked pending list. The
operating-point bench prints them with the figures below. In the -40 C column
tt runs at -40 C and 3.3 V, slow_hot at ss, -40 C and 2.97 V, and fast_cold is
already at -40 C, so its figures repeat.

.. list-table:: ``benches/stimulator_op.sp`` at code 15 with OUT at 0.3 V
   :header-rows: 1

   * - Figure (row)
     - tt
     - slow_hot
     - fast_cold
     - tt, -40 C
     - ss, -40 C, 2.97 V
     - Bound
   * - gain-boost amplifier output (boost_out_v)
     - 0.827 V
     - 0.847 V
     - 0.804 V
     -
     -
     -
   * - highest gain-boost amplifier output (boost_high_v)
     - 3.300 V
     - 2.970 V
     - 3.630 V
     -
     -
     -
   * - gain-boost margin (boost_margin, boost_cold_margin)
     - 2.473 V
     - 2.123 V
     - 2.826 V
     - 2.447 V
     - 2.070 V
     - at least 0.2 V
   * - replica boost amplifier output, VCR (replica_out_v)
     - 0.801 V
     - 0.817 V
     - 0.780 V
     -
     -
     -
   * - highest replica boost amplifier output (replica_high_v)
     - 3.300 V
     - 2.970 V
     - 3.630 V
     -
     -
     -
   * - replica boost margin (replica_margin, replica_cold_margin)
     - 2.499 V
     - 2.153 V
     - 2.850 V
     - 2.473 V
     - 2.098 V
     - at least 0.2 V
   * - node D (d_v)
     - 1.150 V
     - 1.157 V
     - 1.139 V
     -
     -
     -
   * - VDDH above D (rect_headroom, rect_cold_headroom)
     - 2.150 V
     - 1.813 V
     - 2.491 V
     - 2.016 V
     - 1.541 V
     - at least 1.0 V
   * - OTA output GF at the rect level (ota_out_v, cold_ota_out_v)
     - 1.219 V
     - 1.205 V
     - 1.226 V
     - 1.356 V
     - 1.483 V
     -
   * - OTA output GF at the rise start (ota_start_v)
     - 1.042 V
     - 1.025 V
     - 1.059 V
     -
     -
     -
   * - VGF at the rise start, the IBUFF sink's drain (follower_sink, follower_cold_sink)
     - 0.423 V
     - 0.423 V
     - 0.426 V
     - 0.482 V
     - 0.544 V
     - at least 0.3 V
   * - OTA top (ota_top, cold_ota_top_v)
     - 3.150 V
     - 2.795 V
     - 3.488 V
     - 3.177 V
     - 2.846 V
     - at least 1.8 V at the corner
   * - OTA top above its rect-level output (ota_margin, ota_cold_margin)
     - 1.931 V
     - 1.590 V
     - 2.262 V
     - 1.822 V
     - 1.363 V
     - at least 0.2 V

The -40 C column of the OTA top carries no row. The stack port holds its
current within 0.1% while D stays at least 0.57 V below VDDH at ss, -40 C and
2.97 V, well inside the 1.0 V of the rect_headroom rows.

Crossings
=========

Outside CI, ``python3 -m bazaarcells.checks.channel --crossings`` ran the rect
bench once on the schematic at the four crossings of resistor and MOS corners
(2026-12-23), at code 4 and at the trim code that the reference's own trim
bench gives there (``reference.nearest_code``, the codes of the reference's
datasheet). Untrimmed, full scale leaves the 85 to 115 uA of its row at every
crossing, and the trim code brings it back within 3.7% of 100 uA at the
operating point. DNL and monotonicity hold everywhere.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Full scale at code 4
     - Trim code
     - Full scale there
     - Largest DNL there
   * - ss MOS, bcs rppd and cmim, -40 C, 3.63 V
     - 122.40 uA
     - 1
     - 103.05 uA
     - 0.00015 LSB
   * - ss MOS, bcs rppd and cmim, 85 C, 3.63 V
     - 118.83 uA
     - 1
     - 99.92 uA
     - 0.00013 LSB
   * - ff MOS, wcs rppd and cmim, -40 C, 2.97 V
     - 84.41 uA
     - 7
     - 103.64 uA
     - 0.00006 LSB
   * - ff MOS, wcs rppd and cmim, 85 C, 2.97 V
     - 82.05 uA
     - 7
     - 100.88 uA
     - 0.00007 LSB

Open items
==========

- Layout. The stimulator is not drawn, so DRC, LVS, extraction and the area
  row are not run, and every row stays in ``signoff/pending`` until it is.
- The ramp generator with the pulse bench. The ramp capacitor, its up and
  down sources with their dummy nodes, the rows exponential and charge and
  the stretch rows efficiency, droop, edge_settling and rise_end wait for it,
  as do the edge bench that shows the split of the two loops at each phase
  edge (design review, R13 and R14) and the ramp-short fault.
- The channel's own EN toggle start-up bench is not written.
- The replica boost amplifier's loop is unstable, so full_scale and
  loop_margin fail on the schematic.
- The power bench prints the total supply current only. The current of each
  part is compared with the architecture's budget by
  ``tests/test_stimulator_sim.py`` on a copy of the netlist with one supply
  per block (tt, 2026-12-23): the reference with its bank draws 2.302 uA
  against 2.39, the binary array 0.493 against 0.45 (its idle replica
  cascode carries 38.5 nA that the budget has no row for), the rect loop
  0.552 against 0.50 (the replica boost amplifier draws 253 nA against its
  200 nA row) and the shared OTA 0.508 against 0.50.
- The OTA's offset. The pair alone is sized for 0.45 mV, but the folding
  sinks and the PMOS mirror add their own, and the whole OTA's offset sigma
  is 0.70 mV, above the 0.5 mV that the ramp budget takes for rise_end.
  Scratch 40-sample Monte Carlo runs of the whole OTA at tt (schematic, VC at
  0.45 V, 2026-12-23) gave 0.86 mV with sinks of 4 single fingers in series
  and single-device loads, 0.75 mV with sinks of 8 and loads of 2 in series
  (a lower W/L), and 0.52 mV with sinks of 8 and loads of 4 in series, whose
  operating points failed in the loop and channel_op benches at tt and
  fast_cold. The drawn OTA keeps each W/L and quadruples the gate area of the
  sinks and the mirror (0.70 mV), with the compensation raised from 7 to 10
  units to keep the follower's margin (49.7 degrees at fast_cold with 7).
  The ramp generator's rise_end figure over the Monte Carlo will show the
  effect.
- CI time. The stimulator's sign-off took 8.3 minutes on 8 cores and about
  60 CPU-minutes (2026-12-23), most of it the rect bench's 40-sample Monte
  Carlo at about a minute a sample, because each of its 16 operating points
  needs ngspice's dynamic gmin stepping. The array alone needs it at each
  code change too, and neither a DC sweep of the code in Gray order nor one
  with gradual bit transitions avoided it (scratch runs, 2026-12-23).
