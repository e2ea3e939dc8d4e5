=============
Design review
=============

The table below records the review of the architecture that was made before
design work began. The reviewers had only the requirements, the plan and the
locked limits. They worked concrete cases (headroom, range, stability, start-up
and the budgets) with the kit's models, and the architecture was then fixed.

So far the NMOS guard ring, the common-centroid hv mirror and the sizing code
(``doc/sizing.rst``) exist. None of the channel is built (binary array,
reference, OTA, ramp, stimulator, sequencer and the pulse, rect and loop
benches), so R1 and R9 are covered in part, by the sizing code's own checks,
and every other case by a bench or row that is not built yet. Issue 4 builds
the binary array with its gain-boosted cascode and the diff pair. The stimulator has no issue yet, and its rows stand in
``signoff/pending`` until it is built.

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
       set for 16 at tt.
     - The sizing code computes the stack-to-leg ratio, sets the segment
       width for 16 at tt (6 segments of 65.59 um, 196.8 um2) and compares
       the ratio with ngspice at the three locked corners and at the two
       crossings (``make check-sizing``, within 0.4%; ngspice gives 15.79 to
       16.25). The rect bench at the locked corners
       and the crossings and the 40-sample Monte Carlo follow when the
       stimulator is built (``stimulator:spec:full_scale``,
       ``stimulator:spec:full_scale_sigma``).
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
       0.25 to 0.27% of drift. The OTA's figures and the channel's compliance
       row follow when the stimulator is built
       (``stimulator:spec:compliance``).
   * - R3
     - The rect loop had two high-impedance nodes, the OTA output and the
       reference drain. At tt and code 15 the loop gain is 125 dB at DC and
       reaches -180 degrees at 150 kHz, a phase margin of -88 degrees. The DC
       rect benches cannot see it, but the rect phase of a pulse oscillates.
     - Block does not work.
     - Buffered diode. The stack feeds a replica cascode whose drain drives
       the buffer, and the OTA holds the replica source at 0.2 V through the
       replica cascode gate.
     - Loop bench with the loop_margin row (45 degrees at codes 0 and 15) and
       a rect-step transient, when the stimulator is built
       (``stimulator:spec:loop_margin``).
   * - R4
     - In idle the cascode gate was pulled to VSS, and the break-before-make
       gaps of the sequencer decoded as idle. After the rise start Iout stayed
       at or below zero for about 3.6 us (ln RMS 3.0 against 0.1). The two
       gaps in a pulse lost 0.8 nC of 14.7 nC (-5.2% against the 5% charge
       row).
     - Binding rows fail at every corner.
     - ACTIVE holds the legs and the cascode from a 10 us arm slot before the
       rise to the end of the fall. Gaps switch only the OTA and capacitor
       switches. In idle the cascode gate sits at a replica bias.
     - The binary array holds the idle replica. ``benches/array_op.sp``
       prints the idle cascode gate 11 to 14 mV above the gate that code 15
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
     - The binary array alone is 12,211 um2 against its 7,000 um2 share of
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

Second review
=============

Three more cases were found later by reading the plan and the specification.
Nothing was simulated for them, and because the stimulator does not exist, no
simulation can show them yet. Each case sets a rule that the stimulator must
follow. The pending list can only narrow the rows of the locked list, so each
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
     - At fast_cold and code 1 the rise starts from about 12 nA. After a long
       idle, X has drifted about 0.2 V above its 0.20 V set-point, and its
       2 pF or so holds about 0.4 pC that must be removed. The 10 us arm slot
       removes only about 0.12 pC, while the gain-boost amplifier drives the
       cascode gate down. Iout stays near zero into the rise, and the
       ln(Iout) fit fails at code 1 although code 15 passes.
     - Not built yet.
     - In idle X is held at its set-point, with the gain-boost amplifier in
       regulation, until the legs turn on. The pulse bench runs the
       exponential and charge rows at code 1 as well as at code 15.
     - ``stimulator:spec:exponential``, ``stimulator:spec:charge``
   * - Control inputs
     - One PRIME level cannot encode both the tracking step and the 100 us
       discharge step of the prime. If C is discharged whenever PRIME is
       high, VC falls by about 315 mV and the rise ends about 100 times too
       low. Arm (ACTIVE high with every select low) cannot be told from a
       break-before-make gap, so VG would float for 10 us.
     - Not built yet.
     - Separate select inputs for prime tracking, prime discharge and arm.
       One truth table gives the states of the OTA, capacitor, ramp-source
       and leg switches for every input combination, idle and gaps included.
     - ``release:part:sequencer``, ``release:cell:stimulator``
   * - Reference start-up
     - No bench starts the reference from zero current. Every bench begins
       from a DC operating point, and a start-up circuit that fails (too weak
       at ss, -40 C, 2.97 V, or not re-arming after EN toggles) passes every
       row.
     - Not built yet.
     - A transient bench ramps VDDH from 0 V with every node discharged and
       then toggles EN, at every locked corner and at ss, -40 C, 2.97 V.
       I_REF must settle within a stated time from EN to the prime.
     - ``release:cell:stimulator``
