=============
Design review
=============

The table below records the review of the architecture that was made before
design work began. The reviewers had only the requirements, the plan and the
locked limits. They worked concrete cases (headroom, range, stability, start-up
and the budgets) with the kit's models, and the architecture was then fixed.

So far the primitives, the binary array with its gain-boosted cascode, the
reference with its mirror bank, the sizing code (``doc/sizing.rst``) and the
stimulator's schematic exist. The schematic joins the reference, the array,
the rect loop, the shared OTA and the VG selector
(``doc/datasheets/stimulator.rst``), and its rect, compliance, power, loop
and operating-point benches meet their rows at the operating point on the
schematic at the three locked corners (``signoff run
signoff/stimulator.toml``, 2026-12-23), which the channel does not hold
(R24). The ramp generator, the pulse bench, the sequencer and the
stimulator's layout are not built. R1, R3, R4, R8 and R9 are therefore
covered in part, and R5 to R7, R13, R14, R21 and R23 by a bench or row that
is not built yet. The stimulator's rows stand in ``signoff/pending`` until it
is laid out. A review of the built array and of the analog core added R10 to
R14, and a review of the reference and of the ramp's temperature law added
R15 to R23, each below the first table. R24, in the second table, came from a
transient of the stimulator's schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single 3.1 um long reference device at the legs' VG gives a
       leg-to-reference ratio of 2.1 to 2.7 at tt instead of 16, and 1.4 to
       5.3 over the locked corners (full scale 8 to 25 uA). At the legs' L of
       0.5 um it has only 5.2 um2 and 8.6% sigma.
     - Binding rows fail at every corner.
     - Reference stack of six L = 0.5 um segments in series, about 62 um wide
       (190 um2). The ratio is 16.5 to 17.1 over the corners, and the width is
       set at tt (for I_LSB / I_REF = 16.67 since R16).
     - The sizing code computes the stack-to-leg ratio, sets the segment
       width for 16.67 at tt on the drawn leg of 16 fingers (6 segments of
       59.7 um, 179.1 um2) and compares the ratio with ngspice at the three
       locked corners and at the two crossings (``make check-sizing``, within
       0.4%; ngspice gives 16.42 to 16.96). On the stimulator's schematic the
       rect bench's operating points meet the full_scale row at the locked
       corners (R16, R24), and the 40-sample Monte Carlo gives a sigma /
       mean of 2.00% against 5% (``stimulator:spec:full_scale_sigma``). The
       rect bench at the crossings follows with the corner study
       (``release:study:crossings``).
   * - R2
     - Both loop amplifiers sense nodes near 0.2 V, but the OTA must drive
       1.30 V (tt) to 1.55 V (ss, -40 C) and the gain-boost amplifier 0.83 to
       0.95 V. One PMOS-input stage at 300 to 400 nA reaches only 0.62 to
       0.81 V. VG stays low, and full scale, DNL and compliance fail.
     - Block does not work.
     - Folded-cascode OTA, and a gain-boost amplifier with an output stage
       that reaches 1.8 V at 2.97 V. The power budget carries about 300 nA
       more.
     - ``benches/array_op.sp`` prints the gain-boost amplifier's output at
       code 15 and OUT = 0.3 V and its margin below the highest level it can
       reach, at each locked corner and at -40 C. At ss, -40 C and 2.97 V it
       drives 0.933 V with 2.04 V of margin, and it reaches 2.97 V (rows
       boost_reach, boost_margin and boost_cold_margin of
       ``signoff/primitives.toml``). The array_compliance row holds with
       0.25 to 0.27% of drift. On the stimulator's schematic
       ``benches/stimulator_op.sp`` prints the OTA's output at the rect level
       (1.22 V at tt, 1.48 V at ss, -40 C, 2.97 V), its top (2.80 V at
       slow_hot the lowest, row ota_top, at least 1.8 V) and its margin
       above that output (1.60 V at slow_hot and 1.37 V at ss, -40 C,
       2.97 V, rows ota_margin and ota_cold_margin, at least 0.2 V), and the
       gain-boost amplifier's margin on the channel's own set-point (2.07 V
       the least, rows boost_margin and boost_cold_margin). The channel's
       compliance row holds with 0.24 to 0.28% of drift
       (``stimulator:spec:compliance``).
   * - R3
     - The rect loop had two high-impedance nodes, the OTA output and the
       reference drain. At tt and code 15 the loop gain is 125 dB at DC and
       reaches -180 degrees at 150 kHz, a phase margin of -88 degrees. The DC
       rect benches cannot see it, but the rect phase of a pulse oscillates.
     - Block does not work.
     - Buffered diode. The stack feeds a replica cascode whose drain drives
       the buffer, and the OTA holds the replica source at 0.2 V through the
       replica cascode gate (since R13 a replica boost amplifier of its own).
     - The loop bench (``benches/stimulator_loop.sp``) with the loop_margin
       row (45 degrees at codes 0 and 15), in which the rect loop has at
       least 54.02 degrees on the stimulator's schematic at the locked corners
       (R12, ``stimulator:spec:loop_margin``). The rect-step transient is not
       built yet.
   * - R4
     - In idle the cascode gate was pulled to VSS, and the break-before-make
       gaps of the sequencer decoded as idle. After the rise start Iout stayed
       at or below zero for about 3.6 us (ln RMS 3.0 against 0.1). The two
       gaps in a pulse lost 0.8 nC of 14.7 nC (-5.2% against the 5% charge
       row).
     - Binding rows fail at every corner.
     - ACTIVE holds the legs and the cascode from an arm slot before the
       rise (now 20 us, R11) to the end of the fall. Gaps switch only the OTA
       and capacitor switches. In idle the cascode gate sits at a replica
       bias.
     - The binary array holds the idle replica (R10). ``benches/array_op.sp``
       prints the idle cascode gate 8.6 to 8.8 mV below the gate that code 15
       needs at its rise start, at every locked corner. The exponential and charge rows of the pulse bench, the
       edge_settling figure and a charge comparison of a run with gaps
       against a gap-free run (within 0.5%) follow when the stimulator is
       built (``stimulator:spec:exponential``, ``stimulator:spec:charge``).
   * - R5
     - With the ramp capacitor shorted, VG stays at 0 and Iout is a flat
       18 pA. A straight line fits the logarithm of a constant exactly, so
       the exponential row passed with an RMS of 0.000 once R4 was fixed.
     - A named fault goes uncaught.
     - The exponential figure is not printed, and the row fails, when
       Iout <= 0 in the phase or ln(Iout) rises by less than 2 across it. The
       design rises by 2.9 to 4.9.
     - The ramp-short fault and a unit case of the fit with a flat current,
       when the stimulator is built (``release:fault:ramp_cap_short``).
   * - R6
     - Between pulses the capacitor holds VG_ref - dV and droops. At 1 mV/ms
       and 85 C a 10 ms gap moved the end of the next rise 21% below the rect
       current, and after 1 s no rise was left. A one-pulse bench never sees
       it.
     - Block fails at low pulse rates.
     - The prime (tracking, then one fall with the legs off) runs before
       every pulse.
     - A corner-study pulse run with two pulses 100 ms apart at slow_hot and
       at ff, 85 C (rise_end figure), when the stimulator is built
       (``release:cell:stimulator``).
   * - R7
     - The untrimmed reference misses full scale at both crossings of the
       resistor and MOS corners, by about +21% (ss with bcs rppd) and -18.5%
       (ff with wcs rppd). Reweighting PTAT against CTAT does not help. The
       plan had named only the first crossing.
     - Row misses at allowed crossings.
     - 3-bit reference trim in steps of about 6%. CI rows stay at the
       untrimmed mid code. The crossings are run untrimmed and trimmed, and
       the untrimmed misses are listed.
     - Corner-study rect bench at ss, bcs, -40 C, 3.63 V and at ff, wcs,
       85 C, 2.97 V, when the stimulator is built
       (``release:study:crossings``).
   * - R8
     - With the PCell overheads of the kit the area came to 17,400 to
       21,000 um2 against the 15,000 um2 stretch row.
     - Stretch row misses.
     - The cap_cmim array is placed over the output array (Metal5 to
       TopMetal1), and routing stays on Metal1 to Metal4. Set-points come
       from diode-connected devices instead of resistor dividers.
     - The binary array alone is 12,303 um2 (``signoff run
       signoff/primitives.toml``, 2026-12-25) against its 7,000 um2 share of
       the budget (``doc/datasheets/binary_array.rst``), so the miss is still
       open. stimulator.area_um2 in the sign-off report follows when the
       stimulator is built (``release:cell:stimulator``).
   * - R9
     - A charge law with nominal values differs from the integrated charge by
       +3.1% and -2.2% from corner spread alone. The 5% charge row would then
       test the corners and not the waveform laws.
     - Binding row measures the wrong thing.
     - The law uses the measured code 15 current and ramp swing of the corner
       being run.
     - The pulse charge law in the sizing code takes the measured rect
       current and the corner's fitted n. The charge check of
       ``make check-sizing`` integrates a transient of the code 15 legs under
       the channel's gate waveform and meets the law within 0.52% at the three
       locked corners. The charge
       row at the three locked corners follows when the stimulator is built
       (``stimulator:spec:charge``).

Review of the built array and of the analog core
=================================================

The signed-off binary array was later worked through by simulation on its
extracted and schematic netlists at four corners, and two cases failed (R10
and R11). A second reviewer, who had only the requirements and the plan,
worked the rect loop and the shared OTA before they were built and found R12
to R14.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The array's operating-point bench judged the idle replica with VG at
       the rect level. At the end of the prime VG sits one ramp swing lower,
       and there the idle cascode gate waited 130 mV (tt), 160 mV (slow_hot)
       and 96 mV (fast_cold) below what code 15 needs at its rise start. The
       replica leg was a 1 um switch under a 40 um replica cascode, 50 times
       under the cascode's current density, so the rise started from a
       starved cascode.
     - A datasheet figure had the wrong sign. The rise starts from a starved
       cascode.
     - A replica leg of 10 um by 0.5 um fingers at the width ratio of the
       legs and the cascode (5 fingers under the 4-finger replica cascode),
       judged with VG at each corner's rise-start level.
     - ``benches/array_op.sp`` with VG at the rise start of each corner
       (4.25, 3.18 and 6.13 e-folds below rect when the ramp current was flat
       in temperature, 4.00, 3.28 and 4.97 since R15) prints the idle gate 8.7
       to 8.8 mV below the code 15 need at the three locked corners, and the old netlist gives -130, -160 and
       -96 mV on the same bench. ``tests/test_binary_array.py`` holds the
       replica leg's fingers (5, 4 and 15 for the signed-off cell and the two
       variants) and ``tests/test_array_edge.py`` holds the bench's e-folds to
       the sizing code.
   * - R11
     - With VG at a rise-start level and ACTIVE rising, the code 1 current of
       the extracted array took 11 to 13 us to settle within 1% at 4.2
       e-folds. At each corner's own rise start (6.13 e-folds, about 14 nA at
       fast_cold) it takes tens of microseconds, because X floats 0.16 to
       0.28 V above its set-point in idle and steps up by 0.08 to 0.10 V more
       when the leg gates rise, and the gain-boost amplifier pulls the cascode
       gate down until the legs have discharged X.
     - edge_settling and the low-code exponential and charge rows at risk.
     - A 20 us arm slot, and every leg on for the first microsecond of the
       arm at nonzero codes (the sequencer drives every code bit high), with
       the kick's charge in the pulse charge law and the charge check. Met at
       tt and slow_hot. At fast_cold, code 1 still misses. After the kick the
       gain-boost loop rings at about 120 kHz, and however it is compensated
       its decay time cannot be shorter than 2 C_X / gm of the cascode, the
       pole at X. A 2 mV step of VSET at code 1 rang down with a time
       constant of about 2.6 us on the schematic netlist, so the large
       disturbance of the turn-on needs about 20 us. Scratch runs of ``benches/array_edge.sp`` at fast_cold on
       2026-12-23, not kept in the project, tried other fixes. On the
       extracted netlist, kicks of 2 and 3 us gave 22.2 and 23.4 us. On the
       schematic netlist, sensing the replica during the kick gave 11.3 to
       22.4 us for kicks of 1.5 to 4 us, with no trend, a second hold with a
       replica at the code's density gave 14.2 to 27.6 us, and 100 nA of
       amplifier bias gave 12.8 to 18.4 us at a loop margin below the
       architecture's. The extracted netlist with the rise start 4.7 e-folds
       below rect, which a ramp swing proportional to absolute temperature
       gives at fast_cold, settled in 9.0 us, and at 5.2 e-folds in 13.8 us.
       The open case is therefore passed to the design of the ramp and the
       arm.
     - ``benches/array_edge.sp`` with rows array_settle_code1 and
       array_settle_code15 (16 us) of ``signoff/primitives.toml``, VG at each
       corner's own rise start, run by ``signoff run
       signoff/primitives.toml`` on 2026-12-23. Code 15 settles in 0.95 to
       7.4 us. Code 1 settles in 7.9 us (tt) and 4.1 us (slow_hot) but takes
       21.6 us at fast_cold. The row was printed only (stretch) until the
       ramp current became PTAT (R15), and is binding again. At the new rise
       start the run of 2026-12-23 gives 5.1, 4.3 and 12.1 us for code 1 and
       2.1, 0.93 and 3.2 us for code 15.
   * - R12
     - The rect loop broken at the stack's gate in rect, with 4 pF on VG,
       had a phase margin of -6 degrees at tt and code 15, -7.5 degrees at tt
       and code 0, and -5.4 to -8.5 degrees at the other corners. The
       buffer's pole, loaded by the legs' 2.74 pF of gate, falls below the
       crossover that the stack's gm sets at D.
     - The binding loop_margin row fails, and rect oscillates.
     - About 3 pF from D to ground as the dominant pole (49 to 59 degrees at
       the three corners), raised to about 8 pF by R20.
     - The loop bench (``benches/stimulator_loop.sp``) and the loop_margin
       row on the stimulator's schematic, with 54 units of cap_cmim (about
       8 pF) at D and a cap_cmim of the ramp capacitor's area on VGR. The
       rect loop's margin is 56.51, 58.68 and 54.02 degrees at tt, slow_hot
       and fast_cold, and at tt the rect loop at code 15 is the weakest of
       every case (crossover at 150 kHz). The smallest margin of all three
       loops is 52.66 degrees, in the gain-boost loop at fast_cold
       (``stimulator:spec:loop_margin``, ``signoff run
       signoff/stimulator.toml``, schematic, 2026-12-23).
   * - R13
     - One OTA served both the rect loop and the ramp follower. During the
       rise the stack's gate followed the low VG and D went to VDDH, and at
       the rise-to-rect edge VG jumped to 1.32 V. That put 3.3 mA into the
       load and 31 nC into the first 10 us of rect, against a pulse of
       15 nC.
     - The binding charge row fails.
     - The rect loop runs in every phase with its own buffer (VGR), the
       shared OTA is only the ramp follower (VGF), and VG is switched
       between the two.
     - The split into two loops is built in the stimulator's schematic. The
       rect loop holds VGR in every phase, the OTA follows VC on VGF, and
       PHI_RECT switches VG between them
       (``doc/datasheets/stimulator.rst``). The edge bench that prints D and
       the peak current at each edge, and the pulse bench's charge row,
       come with the ramp generator and are not built yet
       (``stimulator:spec:charge``).
   * - R14
     - For the same cause, at the rect-to-fall edge the OTA's output had to
       move 0.5 V, its buffer turned off, and Iout fell from 106 uA to
       0.35 uA for about 4.5 us.
     - edge_settling misses, and 1% of the charge is lost.
     - As R13, so the OTA never changes its job. Its offset sets the step at
       each switch, so its input pair is sized for an offset sigma of at
       most 0.5 mV.
     - The split of R13. The OTA's pair has 200 um2 of gate per side, for an
       offset sigma of 0.45 mV by the hv PMOS matching law. With its folding
       sinks and mirror, the whole OTA's offset sigma is 0.70 mV (a scratch
       40-sample Monte Carlo at tt on the schematic, 2026-12-23), which the
       stimulator's datasheet lists as open. The edge bench
       of the ramp generator and rise_end over the Monte Carlo are not built
       yet (``stimulator:spec:edge_settling``,
       ``stimulator:spec:rise_end``).
   * - R24
     - The rect loop's replica boost loop is unstable at every locked
       corner, so rect and idle oscillate and full scale fails at
       fast_cold.
     - Binding rows fail.
     - Not fixed.
     - Listed in ``signoff/pending`` (``stimulator:spec:full_scale``,
       ``stimulator:spec:loop_margin``).

Review of the reference and of the ramp's temperature law
=========================================================

After the reference was drawn, its mirror bank and the plan's changes to the
channel were worked through by simulation on the schematic and extracted
netlists, at the corners and over 40 extracted samples. R17 to R19 concern
the reference's start-up and its benches, and were closed by a later change
to the reference.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - With a ramp current flat in temperature the rise starts 6.13 e-folds
       below rect at fast_cold (about 14 nA at code 1), and the extracted
       array settles code 1 in 21.6 us after ACTIVE, against 16 us. Longer
       kicks, sensing the replica, a second hold and more amplifier bias
       gave 11 to 28 us (R11).
     - A binding row of the array misses at a locked corner.
     - I_ramp is a copy of the reference's PTAT branch, so the e-fold count
       is k ln 8 T / (R1 C), and the swing is 4.0 e-folds at tt. The
       reference gains a PTAT-only output (IRAMP, one PMOS unit of the PTAT
       mirror's seven) that feeds both ramp sources.
     - ``bazaarcells.sizing.ramp`` and its e-fold table (``python3 -m
       bazaarcells.sizing``): 4.00, 3.28 and 4.97 e-folds at the locked
       corners and at most 4.97 at the crossings, compared with
       k ln 8 T / (R1 C) by hand in ``tests/test_sizing.py``. The binding
       row array_settle_code1 (5.1, 4.3 and 12.1 us) in ``signoff run
       signoff/primitives.toml``, and ``python3 -m bazaarcells.checks.edge``
       on the extracted array at the crossings (at most 13.5 us) and at
       fast_cold with the ramp current three sigma high (14.3 us), both on
       2026-12-23. The reference's rows iramp (55.96, 61.69 and 47.91 nA)
       and iramp_sigma (1.55% over 40 extracted samples, against 2%) in
       ``signoff/reference.toml``.
   * - R16
     - The reference sources 400 nA into the stack, but the stack was set for
       a ratio of 16 (I_LSB / 16 = 417 nA). Full scale is then 95.7 uA at tt
       and about 91 uA at slow_hot.
     - Most of the full-scale margin lost.
     - The stack is set for I_LSB / I_REF = 16.67 at tt, on the drawn leg of
       16 fingers (6 segments of 59.7 um).
     - The stack check of ``make check-sizing`` (ngspice 16.62, 16.42 and
       16.96 at the locked corners, within 0.34% of the sizing code), which
       prints the full scale at 400 nA (99.75, 98.50 and 101.74 uA). On the
       stimulator's schematic the rect bench gives a full scale of 99.88,
       95.40 and 105.13 uA at tt, slow_hot and fast_cold, against 85 to
       115 uA (``stimulator:spec:full_scale``, ``signoff run
       signoff/stimulator.toml``, 2026-12-23).
   * - R17
     - The start-up kick is charged from the supply ramp, so it fires once.
       On a 100 ms VDDH ramp its gate reaches 1.22 V at 27 C but 0.06 V at
       85 C, and after a brown-out with EN high the zero state is stable.
     - The channel can stay dead.
     - A diode-connected hv PMOS from the PTAT cascode gate and a second hv
       PMOS gated by SENSE lift KICK whenever SENSE is low, and the start-up
       device fires from any zero state. In operation the pair carries at
       most 1.2 pA, so it draws nothing once the reference is up.
     - Rows ``startup_slow_ramp`` (100 ms ramp, at the locked corners and at
       85 C at tt and ff), ``startup_rearm`` (the core held at zero for
       20 us with VDDH up, at the locked corners and at tt, 85 C) and
       ``startup_brownout`` in ``signoff/reference.toml``, and the fault
       ``rearm_removed``, which must fail ``startup_rearm``: 0 us after the
       100 ms ramp everywhere, 1.86 to 2.65 us after the hold and 2.11 to
       2.92 us after the brown-out on the extracted netlist, and the fault
       caught (``signoff run``, 2026-12-23). The partial
       re-arm (only the mirror gates held, SENSE left charged) is met at the
       locked corners and missed at tt, -40 C and at ss, 0 C, on the
       schematic in ``tests/test_reference_sim.py`` (an expected failure).
   * - R18
     - Every transient bench of the reference converged only by ngspice's
       transient fallback, and with KLU the DC points were false ones. The
       inner nodes had no DC path in the off and zero states, and the held
       ports sat at 1.2 V while VDDH was 0 V.
     - Figures rest on a solver setting.
     - Every node between two devices that are off with EN low is held by a
       switch on EN or its inverse, and the re-arm gives KICK a path in the
       zero state. The held ports follow VDDH, the benches from VDDH at 0 V
       start from that state (``uic``), and every bench runs on the default
       solver with no shunt, the transient ones with gear and a relative
       tolerance of 1e-5.
     - No reference bench carries the transient fallback's note in
       ``signoff run signoff/reference.toml`` (2026-12-23), and the off
       current is 0.04 to 0.14 nA. On the schematic the re-arm and brown-out
       benches still need the fallback for their first operating point at
       tt, -40 C, a condition that no row holds.
   * - R19
     - The isolated PTAT device's junction to its isolation (about 1.7 pF
       for eight tiles) is in no extracted netlist.
     - Start-up and supply rejection figures optimistic.
     - Every reference bench adds the kit's isolbox device, sized as the
       drawn isolation (w = 45.14 um, l = 59.98 um), on both netlists.
     - The start-up rows with the junction, the size test in
       ``tests/test_reference.py``, and the supply-rejection rows
       ``iref_supply_1khz``, ``iref_supply_100khz`` and
       ``iref_supply_1mhz`` (stretch): 36.6 nA at 100 kHz and 122 nA at
       1 MHz for 100 mV at tt, about 30 times the figures without the
       junction.
   * - R20
     - In rect and in the prime's tracking the ramp capacitor is on VGR,
       which puts about 7.2 pF on the rect buffer at code 15. With 3 pF at D
       the rect loop's phase margin is 34.7, 35.6 and 33.6 degrees at tt,
       slow_hot and fast_cold, and 38 to 40 degrees with a buffer five to
       twenty times wider.
     - The binding loop_margin row fails.
     - About 8 pF at D (54 degrees at tt), or C joined to VGR through a
       series resistance that hides it above the crossover.
     - The loop bench with a cap_cmim of the ramp capacitor's area
       (27 units) on VGR at codes 0 and 15, and 54 units of cap_cmim (about
       8 pF) at D, with the figures of R12
       (``stimulator:spec:loop_margin``).
   * - R21
     - The plan switched the 6 nA ramp sources on only for the prime, rise
       and fall. A down source switched at its gate takes 33 us to come
       within 1% and loses 10.6% of the phase's charge, and an up source
       whose bias restarts from VDDH takes over 300 us. A 7 us time
       constant already moves rise_end by -24%, and 33 us fails the
       exponential row.
     - The binding exponential row at risk.
     - Both sources stay biased in every phase, and their currents are
       steered to a dummy node held at the level of VC when unused.
     - The pulse bench (exponential and rise_end) and the edge bench, with
       the ramp generator (``stimulator:spec:exponential``). Not built yet.
   * - R22
     - With the bank's users drawing their own currents, the channel at
       code 0 draws 4.33 to 4.40 uA at tt, 14.3 to 14.5 uW against 15 uW,
       before the re-arm and the DC paths.
     - The binding static power row at risk.
     - OTA at 300 nA, OTA follower buffer at 200 nA, and the bank's copy of
       I_REF halved to 200 nA, for about 3.84 uA (12.7 uW).
     - The reference's part is built: the bank's copy is 200 nA (each copy
       device half its stack output in 4 um by 10 um units) and IBUFF sinks
       200 nA, and the whole cell draws 2.299, 2.289 and 2.284 uA at the
       locked corners with its ports held, against 2.442, 2.419 and
       2.442 uA before (``signoff run signoff/reference.toml``, 2026-12-23;
       bank_ratio 0.16 to 0.17%). On the stimulator's schematic the power
       bench draws 3.856 uA at tt, 12.726 uW against 15 uW, and 11.365 and
       14.065 uW at slow_hot and fast_cold against 25 uW
       (``stimulator:spec:static_power_typical``,
       ``stimulator:spec:static_power``, ``signoff run
       signoff/stimulator.toml``, 2026-12-23). The bench prints the total
       only. ``tests/test_stimulator_sim.py`` compares the current of each
       block with the budget on a copy of the netlist with one supply per
       block: 2.302, 0.493, 0.552 and 0.508 uA for the reference, the array,
       the rect loop and the OTA against 2.39, 0.45, 0.50 and 0.50.
   * - R23
     - rise_end at fast_cold is 5.3% at one sigma (a 1% ratio of the ramp
       sources times 5.0 e-folds, with 0.5 mV of OTA offset), above the
       plan's 5%.
     - Stretch row.
     - A sigma of the ramp sources' ratio of at most 0.8%.
     - rise_end over the Monte Carlo, with the ramp generator. Not built
       yet.

Second review
=============

Three more cases were found later by reading the plan and the specification.
Nothing was simulated for them, and no simulation can show them until the
ramp generator, the pulse bench and the channel's start-up bench exist. Each
case sets a rule that the stimulator must follow. The pending list can only narrow the rows of the locked list, so each
case is named in the reason of the row that the stimulator must close, and that
row stays in ``signoff/pending`` until a bench shows the rule is met.

.. list-table::
   :header-rows: 1
   :widths: 10 36 8 28 18

   * - Case
     - Failing case
     - Status
     - Rule
     - Pending row
   * - Low-code rise start
     - At fast_cold and code 1 the rise starts from about 14 nA. After a long
       idle, X has drifted about 0.25 V above its 0.20 V set-point, and its
       capacitance holds charge that must be removed before the rise. The
       10 us arm slot removed only part of it, while the gain-boost amplifier
       drives the cascode gate down. Iout stays near zero into the rise, and
       the ln(Iout) fit fails at code 1 although code 15 passes.
     - Array built, settling missed at fast_cold (R11).
     - X is not held in idle, because the pre-biased cascode would then pass
       the rise-start current into the electrode. The arm slot is 20 us, and
       every leg is on for its first microsecond at nonzero codes. The output
       must be within 1% of its settled value 16 us after ACTIVE rises, at
       codes 1 and 15, with VG at each corner's own rise-start level. The
       pulse bench runs the exponential and charge rows at code 1 as well as
       at code 15.
     - ``stimulator:spec:exponential``, ``stimulator:spec:charge``
   * - Control inputs
     - One PRIME level cannot encode both the tracking step and the 100 us
       discharge step of the prime. If C is discharged whenever PRIME is
       high, VC falls by about 315 mV and the rise ends about 100 times too
       low. Arm (ACTIVE high with every select low) cannot be told from a
       break-before-make gap, so VG would float for 10 us.
     - The stimulator's schematic has the separate selects, and its truth
       table is in ``doc/datasheets/stimulator.rst``. The ramp generator's
       switches and the sequencer are not built yet.
     - Separate select inputs for prime tracking, prime discharge and arm.
       One truth table gives the states of the OTA, capacitor, ramp-source
       and leg switches for every input combination, idle and gaps included.
     - ``release:part:sequencer``, ``release:cell:stimulator``
   * - Reference start-up
     - No bench starts the reference from zero current. Every bench begins
       from a DC operating point, and a start-up circuit that fails (too weak
       at ss, -40 C, 2.97 V, or not re-arming after EN toggles) passes every
       row.
     - Reference drawn and signed off on its extracted netlist in
       ``signoff/reference.toml``. ``benches/reference_ramp.sp`` and
       ``benches/reference_ms_ramp.sp`` ramp VDDH from 0 V in 10 us and in
       1 ms with every node at 0 V, and ``benches/reference_enable.sp``
       raises EN twice, each at the locked corners (rows ``startup_ramp``,
       ``startup_ms_ramp``, ``startup_enable``) and at ss, -40 C, 2.97 V
       (the same rows with ``_slow_cold``). The 100 ms ramp, the re-arm and
       the brown-out have their own rows since R17. A copy that ends below half of
       I_REF reads 1e6 us. The fault ``startup_gate_grounded`` (the start-up
       device's gate on VSS) must fail ``startup_ramp``
       (``doc/datasheets/reference.rst``). The channel's own EN toggle bench
       is not written yet.
     - A transient bench ramps VDDH from 0 V with every node discharged and
       then toggles EN, at every locked corner and at ss, -40 C, 2.97 V.
       I_REF must settle within a stated time from EN to the prime.
     - ``release:cell:stimulator``
