======
Sizing
======

``bazaarcells.sizing`` turns the channel's targets (full-scale current, ramp
swing, phase times and supply) into device sizes and predicted figures. It
rests on three laws of "Design Trade-offs for Neural Stimulators
optimization", Section II-B, with the kit's own numbers at every corner.

Laws
====

The output legs run in weak inversion, where equation (2) of the paper gives
the drain current

.. code-block:: text

   I = I0 (W/L) exp(VG / (n UT))

with UT = kT/q the thermal voltage (written VT in the paper). The ramp
generator follows equation (6), Vrise = Voffset + Ibias t / C, so the gate
swings by dV = I_ramp T / C in one phase of length T, which is a = dV / (n UT)
e-folds of current. The charge of a phase is equation (1), Q = I T.

I_ramp is k times the reference's PTAT branch, which carries the pair's
voltage V_pair across R1 (see The reference core). V_pair is n UT times 2.042
to 2.045 over the corners (ln 8 = 2.079 less the pair's drain factor), so

.. code-block:: text

   a = k (V_pair / (n UT)) T / (R1 C)

and the swing follows n UT. What is left of its spread is that of R1 C.
``ramp`` sets k for 4.0 e-folds at tt with R1 at its mid trim code.

Over a whole pulse the gate waits a below its rect level during the arm slot,
climbs a e-folds linearly in ln(I) during the rise, holds during rect and
descends a e-folds during the fall. For the first T_kick of the arm every leg
is on, whatever the code, so that node X is pulled down from its idle level
(see the binary_array datasheet). With I the current of the code at rect
(code / 15 of the code 15 current I_15), the charge of one pulse is

.. code-block:: text

   Q = (I (T_arm - T_kick) + I_15 T_kick) exp(-a) + I ((T_rise + T_fall) (1 - exp(-a)) / a + T_rect)

``pulse_charge`` evaluates it. It refuses a code outside 0 to 15, a rise, rect
or fall time that is zero or negative, a negative arm or kick time, a kick
longer than the arm, and a swing that is not positive. An arm time of zero is a
pulse without an arm slot. Code 0 carries no charge, because the sequencer
gives it no kick.

The fit
=======

``python3 -m bazaarcells.fit`` runs ``benches/subthreshold.sp`` on one
sg13_hv_nmos finger of 10 um by 0.5 um at each locked corner and at the two
crossings of the corner study, and writes ``bazaarcells/data/sg13g2_hv.toml``.
``make`` runs it, and CI fails when the committed table differs from the one
it writes. The bench sweeps the gate with the drain at 0.2 V (the set-point of
node X), then the drain and the source at a gate voltage that gives 2 nA per
square, and also takes the current of single fingers from 5 to 20 um wide.

The exponential law is fitted by least squares to ln(I) over 0.1 to 30 nA per
square, which holds the pulse of every code from the start of the rise
(about 0.3 nA per square) to full scale (20 nA per square). A fit whose RMS
residual in ln(I) is above 0.03, or that finds fewer than 20 points in the
window, fails with an error, as does a sweep file that is missing, holds a
line that is not two numbers, or whose first column does not rise.

The table also holds the following, all measured with the same bench.

- The weak-inversion bound (weak limit), the current per square at which the
  local slope of ln(I) has fallen to 1 / (0.5 + sqrt(0.35)) = 0.916 of 1 / (n UT).
  In the interpolation gm n UT / I = 1 / (0.5 + sqrt(0.25 + IC)) that is an
  inversion coefficient of 0.1.
- The source coefficient, the slope of ln(I) against the source voltage in
  units of 1 / UT with VDS held at 0.2 V. It is 1 in the textbook weak-inversion
  model and 0.94 to 0.96 in the kit's.
- The drain factor, I(VDS) / I(0.2 V) divided by the weak-inversion drain term
  (1 - exp(-VDS / UT)) / (1 - exp(-0.2 V / UT)). What remains is the drain's
  pull on the barrier. It is smooth down to VDS = 0, so it interpolates well
  on the bench's 5 mV grid.
- The current per square of fingers from 5 to 20 um wide, relative to the
  10 um finger. It changes by about 1.2% per um near 10 um (at tt, 1.054 at
  7 um and 0.968 at 14 um), so every device that is sized here is drawn from
  fingers near 10 um.
- The threshold and mobility mismatch parameters of sg13_hv_nmos and
  sg13_hv_pmos, read from sg13g2_moshv_mismatch.lib, and the area and
  perimeter capacitance of cap_cmim at typ, bcs and wcs, read from
  cornerCAP.lib and capacitors_mod.lib.

The fit at each corner, from ``python3 -m bazaarcells.fit`` run on 2026-12-22
with ngspice-45:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, temperature
     - n
     - n UT (mV)
     - Residual
     - Weak limit (nA per square)
     - Source coefficient
   * - tt
     - tt, 27 C
     - 1.364
     - 35.3
     - 0.0076
     - 39.7
     - 0.953
   * - slow_hot
     - ss, 85 C
     - 1.393
     - 43.0
     - 0.0052
     - 50.4
     - 0.960
   * - fast_cold
     - ff, -40 C
     - 1.353
     - 27.2
     - 0.0146
     - 30.0
     - 0.941
   * - slow_cold
     - ss, -40 C
     - 1.358
     - 27.3
     - 0.0155
     - 26.6
     - 0.941
   * - fast_hot
     - ff, 85 C
     - 1.400
     - 43.2
     - 0.0055
     - 57.3
     - 0.960

Sizing functions
================

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
     - Refuses
   * - ``output_array(full_scale, gate_area)``
     - unit legs of whole 10 um fingers, W/L, inversion coefficient and gate
       voltage at each corner, sigma of full scale
     - a current or area that is not positive, and a current that leaves weak
       inversion (inversion coefficient above 0.1) at any locked corner, with
       the least area that would hold it
   * - ``least_array_area(full_scale)``
     - the least gate area that keeps full scale in weak inversion at the worst
       corner
     - a current that is not positive
   * - ``ramp(efolds, period, capacitance)``
     - the least whole number of 10 um cap_cmim units that holds at least
       capacitance (4 pF), the ratio k of each ramp source to the PTAT branch
       for efolds (4.0) at tt, and the PTAT current, swing and e-folds at any
       fitted law with R1 and C at their own corners
     - e-folds, phase time or capacitance that is not positive, and an unknown
       rppd or cap_cmim corner
   * - ``law_for(corner)``
     - the fitted law of a corner's process and temperature
     - a process and temperature that the fit does not hold
   * - ``reference_stack(leg_fingers, target, segments)``
     - segment width and fingers of the rect loop's reference stack, set for
       the target stack-to-leg ratio at tt, and the ratio at every corner
     - fingers, target or segments that are not positive, and fingers outside
       the fitted 5 to 20 um
   * - ``mismatch_sigma(device, width, length, n=... or overdrive=...)``
     - relative sigma of one device's current, sigma(VT) / (n UT) in weak
       inversion or 2 sigma(VT) / Vov in strong inversion, with the mobility
       term in quadrature
     - a device other than nmos or pmos, a size that is not positive, both or
       neither of n and overdrive, n below 1, an overdrive that is not positive

Sizes are in um, currents in A, times in s and voltages in V. Every function
raises ``SizingError`` with the reason.

The reference stack
-------------------

The stack-to-leg ratio (finding R1 of the design review) is computed from the
fitted law. Each segment carries I0 (W/L) exp(VG / (n UT)) times
exp(-c VS / UT), with c the source coefficient, times the drain factor and the
weak-inversion drain term of its own VDS. The node voltages are found from the
bottom up for a trial current, and the current is bisected until the top node
sits at 0.2 V. In the textbook model (c = 1, no drain pull) the stack of k
segments is exactly one device of length k L. The kit's drain pull gives the
leg at 0.2 V more current than the stack's segments, whose drains sit 5 to
150 mV above their sources, so the ratio comes out about 4% above k times the
width ratio. ``reference_stack`` therefore narrows the segments until the
predicted ratio is the target at tt, with the current per square of the
finger width that results.

Figures for the channel
=======================

Sized for 100 uA full scale on the binary array's drawn unit leg of 16 fingers,
a swing of 4.0 e-folds in 100 us at tt, and a stack ratio of
I_LSB / I_REF = 100 uA / 15 / 400 nA = 16.67, because the reference sources
I_REF into the stack. The sizes are those that the charge and stack checks
and ``python3 -m bazaarcells.sizing`` printed in the runs named below, and
the predictions are the sizing functions' own on the table of the fit above.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Predicted
   * - output array
     - 15 units of 16 fingers of 10 um by 0.5 um (W/L = 4800, 1200 um2)
     - gate voltage 0.563 V (tt), 0.566 V (slow_hot), 0.559 V (fast_cold);
       inversion coefficient 0.053, 0.041 and 0.070; sigma of full scale 0.57%
   * - least array area for 100 uA
     - 834 um2
     - set by fast_cold
   * - ramp capacitor and sources
     - 27 units of 10 um cap_cmim, 4.09 pF; each source 0.01470 of the PTAT
       branch (5.78 nA at tt)
     - see the e-fold table below
   * - reference stack
     - 6 segments of 6 fingers of 9.95 um by 0.5 um (59.7 um, 179.1 um2)
     - ratio 16.67 (tt), 16.46 (slow_hot), 17.01 (fast_cold), sigma 1.48%

The ramp's swing at the locked corners and at the crossings of the corner
study, untrimmed, from ``python3 -m bazaarcells.sizing`` run on 2026-12-23.
The last column is a current flat in temperature (5.78 nA at every corner),
for comparison.

.. list-table::
   :header-rows: 1

   * - Case
     - Fitted law
     - rppd and cap_cmim
     - I_ramp (nA)
     - dV (mV)
     - e-folds
     - e-folds, flat current
   * - tt
     - tt
     - typ
     - 5.778
     - 141.2
     - 4.00
     - 4.00
   * - slow_hot
     - slow_hot
     - wcs
     - 6.337
     - 140.9
     - 3.28
     - 2.99
   * - fast_cold
     - fast_cold
     - bcs
     - 4.981
     - 135.1
     - 4.97
     - 5.76
   * - ss, -40 C, 3.63 V
     - slow_cold
     - bcs
     - 5.001
     - 135.6
     - 4.97
     - 5.74
   * - ss, 85 C, 3.63 V
     - slow_hot
     - bcs
     - 7.726
     - 209.5
     - 4.87
     - 3.64
   * - ff, -40 C, 2.97 V
     - fast_cold
     - wcs
     - 4.087
     - 90.9
     - 3.34
     - 4.73
   * - ff, 85 C, 2.97 V
     - fast_hot
     - wcs
     - 6.370
     - 141.6
     - 3.28
     - 2.97

The trim of the reference moves R1, so a trimmed part's e-fold count differs
from these by up to about 15%. ``tests/test_sizing.py`` compares the e-folds
at the three locked corners with k ln 8 T / (R1 C) worked by hand from the
rppd and cap_cmim models, within 2.5% (the pair's drain factor makes up 1.7%
of it).

The array's sigma of 0.57% and the stack's of 1.48% agree with the mismatch
budget of the architecture (0.55% for 1250 um2 and 1.4% for 190 um2).

Charge check
============

``python3 -m bazaarcells.checks.charge`` runs ``benches/charge.sp`` at each
locked corner. The four legs of the code 15 array (1, 2, 4 and 8 units, ideal
sources, drains at 0.2 V) are driven by a gate that steps to its arm level,
waits 20 us, rises linearly by the corner's swing in 100 us, holds for
100 us and falls again in 100 us. The rect level is the law's gate voltage
for 100 uA. The script integrates the current over the whole run (trapezoids
on the 0.1 us steps) and compares it with ``pulse_charge``, which takes the
current that the bench measured during rect and the corner's fitted n. The
check fails above 5%. Code 1 is leg 1 alone in the same run, with the other
three legs added for the first microsecond of the arm, the kick.

Figures from ``python3 -m bazaarcells.checks.charge`` run on 2026-12-23 with
ngspice-45:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - I rect (uA)
     - dV (mV)
     - e-folds
     - Q law (nC)
     - Q integrated (nC)
     - Error
   * - tt
     - 15
     - 98.83
     - 141.2
     - 4.00
     - 14.771
     - 14.839
     - +0.46%
   * - tt
     - 1
     - 6.589
     - 141.2
     - 4.00
     - 0.9864
     - 0.9905
     - +0.42%
   * - slow_hot
     - 15
     - 99.61
     - 140.9
     - 3.28
     - 15.887
     - 15.929
     - +0.26%
   * - slow_hot
     - 1
     - 6.641
     - 140.9
     - 3.28
     - 1.0627
     - 1.0648
     - +0.20%
   * - fast_cold
     - 15
     - 98.04
     - 135.1
     - 4.97
     - 13.736
     - 13.827
     - +0.66%
   * - fast_cold
     - 1
     - 6.536
     - 135.1
     - 4.97
     - 0.9164
     - 0.9221
     - +0.63%

The integrated charge is above the law at every corner because n rises with
the current (in the fit's gate sweep at tt the local n is 1.36 at 1 nA per
square and 1.42 at 20 nA per square). ln(I) is then concave in VG, and the
law draws it as a straight line with one n fitted over the whole window, so
the bend is left out of the law. Every leg runs at the same current per
square, so code 1 carries about the same error as code 15. The kick adds
14 / 15 of the code 15 rise-start current for 1 us, 1.7 pC at tt, which is
0.17% of the code 1 pulse and is in both the law and the integral. The swing
at each corner is the PTAT law's, with R1 and the capacitor at the corner's
passives, and the law converts it into e-folds with the corner's own n UT.

Stack check
===========

``python3 -m bazaarcells.checks.stack`` runs ``benches/stack.sp``: one unit
leg (the drawn 16 fingers) and the six-segment stack at one gate voltage, both
drains at 0.2 V, with the gate at the law's voltage for the leg's LSB current
of 6.67 uA. It compares the ngspice ratio with the one ``reference_stack``
predicts, at the three locked corners and at the two crossings, fails above
1%, and prints the full scale that the ngspice ratio gives with the design's
I_REF of 400 nA (15 x 400 nA x ratio).

Figures from ``python3 -m bazaarcells.checks.stack`` run on 2026-12-23 with
ngspice-45:

.. list-table::
   :header-rows: 1

   * - Corner
     - VG (V)
     - Leg (uA)
     - Stack (nA)
     - Sizing
     - ngspice
     - Full scale (uA)
     - Error
   * - tt
     - 0.5633
     - 6.589
     - 396.3
     - 16.671
     - 16.624
     - 99.75
     - +0.28%
   * - slow_hot
     - 0.5656
     - 6.641
     - 404.5
     - 16.456
     - 16.416
     - 98.50
     - +0.24%
   * - fast_cold
     - 0.5588
     - 6.536
     - 385.5
     - 17.014
     - 16.956
     - 101.74
     - +0.34%
   * - slow_cold (ss, -40 C)
     - 0.6841
     - 6.509
     - 383.9
     - 17.019
     - 16.952
     - 101.71
     - +0.39%
   * - fast_hot (ff, 85 C)
     - 0.4400
     - 6.668
     - 406.2
     - 16.447
     - 16.415
     - 98.49
     - +0.19%

Over the corners the ngspice ratio moves from -1.3% to +2.0% about its tt
value, within the architecture's budget of -1.4% to +2.3% for the ratio after
the width is set at tt. With I_REF exactly 400 nA the full scale would be
99.75 uA at tt. Before the drain factor and the finger-width factor entered
the model, the same comparison was off by 0.8% to 1.4% (drain factor
tabulated without the weak-inversion term) and by a further 0.6% (fingers of
9.5 um taken as 10 um).

Comparisons
===========

Each kind of figure is compared once with a hand calculation or a second
simulation in ``tests/test_sizing.py`` and ``tests/test_sizing_sim.py``. The
simulated figures below are from the decks of those tests, run on 2026-12-22
with ngspice-45.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Agreement
   * - current, equation (2)
     - hand value for I0 = 1e-15 A, W/L = 100, VG = 0.5 V, n = 1.4
     - 1e-4
   * - current at the law's gate voltage
     - ngspice op of the code 15 array at each locked corner
     - within 3% (98.83, 99.61 and 98.04 uA in the charge bench)
   * - swing, equation (6), and ramp capacitor
     - hand values (151.6 fF per unit, 27 units, 141.2 mV and 5.78 nA at tt,
       166.6 and 136.6 fF per unit at wcs and bcs, where only the area term
       moves), and k ln 8 T / (R1 C) with R1 and C worked by hand at each
       locked corner
     - 1e-4, and 2.5%
   * - charge
     - hand value of the pulse law (14.705 nC for a = 4.2), a numerical
       integral of an ideal exponential, and the charge check above
     - 1e-5, 1e-5 and 0.5%
   * - sigma, weak inversion
     - 200-device ngspice Monte Carlo (mos_tt_mismatch, seed 11) of a 10 um by
       0.5 um finger at 2 nA per square
     - 8.87% predicted against 8.54% simulated, test bound 20%
   * - sigma, strong inversion
     - the same Monte Carlo of a 10 um by 10 um device at VG = 1.1 V,
       VD = 1.5 V, with the overdrive taken as 2 I / gm from the same model
     - 0.283% predicted against 0.270% simulated, test bound 20%
   * - stack-to-leg ratio
     - the stack check above, and the textbook law, where the stack of k
       segments equals one device of length k L
     - 0.4% and 1e-3

The reference's trimmed resistor
================================

The PTAT branch of the reference carries the difference of the gate voltages
of two weak-inversion hv NMOS devices of width ratio 8 across R1, so with the
branch at I_REF

.. code-block:: text

   R1 = n UT ln 8 / I_REF

``ptat_resistance`` evaluates it with n from the fit table and UT at the
corner's temperature. For I_REF = 400 nA at tt (n = 1.364, UT = 25.86 mV) it
gives 73.38 mV / 400 nA = 183.45 kOhm. R1 rather than R2 is signed off as the
trimmed resistor, because its law holds only the fitted n and no gate voltage.

``trimmed_resistor`` draws R1 as a string of equal rppd segments. The mid code
(4) holds round(1 / 0.06) = 17 segments, which are 14 fixed segments and the
trim groups of 1 and 2 segments, so one segment is a step of 5.88%. Each code
then holds 21 - code segments, from +23.5% at code 0 to -17.6% at code 7. The
segment length follows from the kit's model, read by ``read_rppd`` from
``cornerRES.lib`` and ``resistors_mod.lib``:

.. code-block:: text

   R_segment = R_sheet (1 + tc1 dT + tc2 dT^2) l / (w + 0.012 um) + 2 (35 Ohm um / w) (1 + tc1rc dT)

where 0.012 um is the 6 nm of the subcircuit's weff and the 6 nm of the
r3_cmc model's xw, 35 Ohm um is rzspec for each head, tc1 = 170 ppm/K,
tc2 = 0.4 ppm/K2, tc1rc = -950 ppm/K and dT is taken from 27 C. The sheet
resistance is 260 Ohm per square at typ, 234 at bcs and 286 at wcs. The law
agreed with ngspice to the seven digits it printed on single segments of
1 um by 41.48 um and 0.5 um by 10 um (op with 1 uA, 2026-12-23), at typ
(-40, 27 and 85 C), bcs (-40 and 27 C) and wcs (27 and 85 C), within
4e-7. At w = 0.5 um a segment must be 183.45 kOhm / 17 = 10.791 kOhm, of
which the heads are 140 Ohm, so l = 10651.3 Ohm x 0.512 um / 260 Ohm =
20.975 um on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Corner
     - rppd
     - R1 for 400 nA in the PTAT branch (kOhm)
     - String at code 4 (kOhm)
   * - tt (27 C)
     - typ
     - 183.45
     - 183.45
   * - slow_hot (85 C)
     - wcs
     - 223.51
     - 203.66
   * - fast_cold (-40 C)
     - bcs
     - 141.27
     - 163.93

The string's value at each corner comes from the model alone, with ideal
switches. The PTAT branch alone would need R1 to follow n UT, which rises by
22% from tt to slow_hot, while rppd rises by 11%. The CTAT branch is weighted
to cancel that difference, so the string is not trimmed to the third column. ``TrimDesign.nearest_code`` gives the code whose string is nearest a
target. ``tests/test_resistor_sizing.py`` compares the law, the segment and
the trim step with the hand values above, and ``tests/test_resistor_sim.py``
compares the string at every code with sheet x squares + heads in ngspice at
each locked corner (within 3%) and the step with the architecture's 6% (one
segment of 17, within 0.25 points). The resistor datasheet gives the figures
of the drawn cell.

The reference core
==================

The reference sums a PTAT and a CTAT current in hv PMOS mirrors. The PTAT
branch is R1 under the wider device of the pair (8 times the fingers of the
other). The smaller device of the pair is also the CTAT diode. Its gate node
is driven by a follower, and R2 hangs from that node to VSS, so R2 carries the
diode's gate voltage at the PTAT current:

.. code-block:: text

   I_PTAT = V_pair / R1
   I_CTAT = VGS(I_PTAT) / R2
   I_REF  = (p_out / p_in) I_PTAT + (c_out / c_in) I_CTAT

R1 is the trimmed resistor above, sized by n UT ln 8 / 400 nA. Cascodes hold
both drains of the pair near 0.43 V. The wider device's source sits on R1, so
its drain-source voltage is short of the diode's by the voltage across R1, and
the fitted drain factor gives it less current per square. ``pair_voltage``
solves

.. code-block:: text

   V_pair = n UT ln(8 f(V_D - V_pair) / f(V_D))

with f the drain factor and V_D = 0.4 V, the top of the fitted drain sweep.
At tt, f is 1.10863 at 0.4 V and 1.06958 at 0.328 V, so V_pair is 72.12 mV
against n UT ln 8 = 73.38 mV, and I_PTAT is 393.10 nA in R1's 183.45 kOhm.
``diode_gate`` takes VGS from the fitted law with the same drain factor, and
``ctat_resistance`` is VGS / I.

First-order temperature coefficients at 27 C are

.. code-block:: text

   TC_PTAT = 1 / T + (dn/dT) / n - tc(R1)
   TC_CTAT = (dVGS/dT) / VGS - tc(R2)
   share of I_REF from the PTAT branch = -TC_CTAT / (TC_PTAT - TC_CTAT)

The fit holds tt only at 27 C, so ``temperature_weights`` takes dn/dT and
dVGS/dT as the mean of the ss pair (slow_cold and slow_hot) and the ff pair
(fast_cold and fast_hot), each from -40 to 85 C. The diode's current at those
temperatures follows n T / R1, as the PTAT branch does. tc(R) is the slope of
one segment of the kit's rppd model at 27 C, heads included, so it is
155.5 ppm/K for R1's segment and 164.5 ppm/K for R2's longer one.

``mirror_units`` turns the PTAT weight (the share times I_REF / I_PTAT) into
the nearest ratio of whole PMOS units with at most 8 input units, the fewer
inputs winning a tie. The CTAT mirror is 2:4. ``reference_core`` then sets the CTAT current so that the two
add up to I_REF at tt, and cuts R2 into two equal trimmed strings, each of 17
segments at code 4 like R1, so that one code moves R1 and R2 by the same
share.

.. list-table:: Figures of ``reference_core()`` for I_REF = 400 nA and R1 sized for 400 nA
   :header-rows: 1

   * - Quantity
     - Value
   * - PTAT branch, V_pair / R1
     - 72.12 mV / 183.45 kOhm = 393.10 nA
   * - diode (20 fingers of 10 um by 0.5 um, 400 squares), VGS at 393.10 nA
     - 0.45193 V
   * - dn/dT, dVGS/dT
     - 3.314e-4 per K, -1.2199 mV/K
   * - TC_PTAT, TC_CTAT
     - +3419 ppm/K, -2864 ppm/K
   * - PTAT share that cancels them
     - 0.4558
   * - PTAT mirror
     - 3 of 7 units (a share of 0.4212 of 400 nA)
   * - CTAT mirror, CTAT current
     - 2 of 4 units, 463.06 nA
   * - R2
     - 975.95 kOhm, two strings of 17 segments of 0.5 um by 56.25 um
   * - I_REF temperature coefficient left by the rounding to 3 / 7
     - -218 ppm/K
   * - current of the core's branches (2 I_PTAT + I_CTAT)
     - 1.249 uA

Every function refuses a current, gate voltage, drain voltage, width, weight
or count that is not positive, a unit count below one, a weight that needs
more than the allowed input units, a string whose segment would be shorter
than its heads, trim bits outside 1 to 3, and drains too low to leave the
wider device any drain voltage. ``tests/test_reference_sizing.py`` works each
figure above by hand.

``tests/test_reference_sim.py`` compares the laws with the block's netlist on
the schematic at tt (code 4, I_REF held at 1 V), with zero-volt sources in
series with R1 and R2. Figures from that test's decks, run on 2026-12-23 with
ngspice-45:

.. list-table::
   :header-rows: 1

   * - Figure
     - Law
     - ngspice
     - Test bound
   * - PTAT current, n UT ln 8 / R1
     - 400.0 nA
     - 392.4 nA (-1.9%)
     - 5%
   * - PTAT current, V_pair / R1
     - 393.1 nA
     - 392.4 nA (-0.17%)
     - 1%
   * - diode gate voltage
     - 0.4519 V
     - 0.4513 V (-0.14%)
     - 2%
   * - CTAT current, VGS / R2
     - 463.1 nA
     - 462.3 nA (-0.17%)
     - 5%
   * - TC_PTAT, -40 to 85 C
     - +3419 ppm/K
     - +3539 ppm/K
     - 15%
   * - TC_CTAT, -40 to 85 C
     - -2864 ppm/K
     - -2794 ppm/K
     - 15%
   * - PTAT share that cancels them
     - 0.456
     - 0.441
     - 0.03

In ngspice the wider device's drain-source voltage is 0.365 V and the diode's
0.434 V. The simulated PTAT coefficient is 3.5% above the law's, so the share
that ngspice would cancel with is 0.441, and the 0.421 of the 3 / 7 mirror
leaves I_REF 1% lower at 85 C than at 27 C (``doc/datasheets/reference.rst``).
