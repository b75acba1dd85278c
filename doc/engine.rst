Design engine
=============

The engine (``codtank design``, ``make design``) sizes the fully differential
shunt positive-feedback common-gate LNA from the device tables of
``doc/tables.rst`` and the stated tank and choke of every locked corner and
crossing. It writes ``build/design/lna.json`` whole or not at all, prints the
prediction table and the budget rows, and ``codtank annotate`` then writes the
sizes of ``lna_core`` into ``xschem/lna_core.sch``. signoff's rebuilt check holds
the committed schematic equal to the one annotated from the design just built.

Equations
---------

The closed forms come from "A 0.13 μm CMOS Front-End, for DCS1800/UMTS/802.11b-g
With Multiband Positive Feedback Low-Noise Amplifier", with Rs = 50 Ω per side.
They are in ``codtank/smallsignal.py``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Expression
     - Source
   * - loop gain
     - G_loop = Rs·gm1/(1 + Rs·gm1)·gm2·Zload
     - Section II.A, eq. 2
   * - input impedance
     - Zin = 1/(gm1·(1 − gm2·Zload))
     - Section II.A, eq. 4
   * - match
     - gm1 = 1/(Rs·(1 − gm2·Rp)), so gm2·Rp = 1/2 gives gm1 = 40 mS
     - Section II.A, eq. 5, and Section III.A
   * - transconductance
     - Gm = gm1/(1 + gm1·Rs·(1 − Zload·gm2)), gm1/2 when matched
     - Section II.A, eq. 6
   * - noise factor
     - F = 1 + γ/(gm1·Rs) + γ·gm2·Rs + (1 + gm1·Rs)²/(gm1²·Rs·Rp)
     - Section II.B, eq. 7
   * - IIP3
     - |16·Vov²·(2 + θ·Vov)²/(3·Rs)|, θ = 1.6 V⁻¹
     - Section II.C, eq. 8

The engine reports these beside its nodal model and rests no budget on them.
Eq. 8 assumes strong inversion. The solved M1 sits at its threshold (VGS − Vth
from −20 to +6 mV over the corners, −11 mV at tt), where eq. 8 reads −8 to
−81 dBm and means nothing, so the IIP3 rows wait for the two-tone bench.

Nodal model
-----------

``smallsignal.respond`` builds the admittance matrix of both sides at every
frequency and solves it with numpy. Each side holds:

- the 50 Ω source behind the 100 pF board capacitor;
- the choke (L with its parallel loss resistance choke_q·2π·2.1 GHz·L and
  choke_cpar_ff across it, then choke_rdc_ohm to ground);
- M1A and M1B with gm, gmb, gds, cgs, cgd, cdb and csb from the tables, gate
  at AC ground;
- the tank inductor with its series R (2π·2.1 GHz·L/tank_q) and the shunt C
  tank_cend_ff_per_nh·L at the pin end;
- the fixed tank capacitor C0, and the band and trim capacitance in series
  with the resistance that gives it Q = 30 at 1.8 GHz;
- CC, RB and M2, whose gate follows its own output and whose drain feeds the
  other input, with gm, gds, cgs, cgd and cdb from the tables;
- RL across the two tank pins in low gain.

Sdd11 is taken from the differential input impedance against 100 Ω, the gain
is |v(out_p) − v(out_n)| over half the differential source EMF, and NF counts
the noise of M1 and M2 (γ from the tables at the corner temperature) and of
every resistor at the corner temperature against the source at 290 K, as the
benches define them. In the limit of vanishing gds, gmb and capacitances the
model gives eq. 4, 6 and 7 exactly (``tests/test_engine.py``).

The loop gain is reported two ways: gm2·Rp at each band centre (Rp of the
inductor and the switched capacitance), and the return ratio of the whole
model with the input ports open, broken at the M2 currents and taken as its
largest magnitude within ±15 % of each trim code's resonance.

Operating point
---------------

- A beta multiplier (a 10 µm diode and a device four times wider with the
  reference rppd in its source) is solved from the tables at every corner with
  the corner's rppd sheet resistance and temperature coefficients, read from
  the kit's cornerRES.lib and resistors_mod.lib. gm1 therefore moves with the
  rppd corner (DR12): 40.3 mS at ss_hot, 46.2 mS at tt and 51.2 mS at ff_cold.
- vg1 is the gate voltage of a 10 µm diode replica fed with the reference
  current. M1 runs at that gate voltage with its source lifted by the choke's
  DC resistance and its drain lowered by the tank's series R. The body effect
  of the lifted source is taken to first order through gmb/gm, because the
  tables hold VSB = 0 only.
- vbp comes from a 10 µm sg13_lv_pmos diode fed by a leg current per band.
  The legs are set at tt from the tables at the real drain voltages of the
  replica and of M2 (DR10), and follow the reference current at the other
  corners.
- The supply current is both M1, both M2, three reference-sized branches and
  the band's leg.

Solve
-----

The MIM capacitance comes from the kit's cornerCAP.lib (±10 % at wcs and bcs).
For a given tank L, the capacitance each band needs at its centre is found at
every corner from the model's own output admittance. The trim step is the
largest that leaves at most 20 MHz of detuning at half a step, the band bank
centres the corner spread in the sixteen codes, and C0 must stay above the
150 fF that the layout may add as wiring at each output.

The solver then works down from the largest tank L that this plan allows, in
0.2 nH steps. At each L it takes:

1. the fewest M1 fingers (5 µm each, 30 to 100 a half in steps of five, found
   by bisection because the current falls as M1 widens) whose supply current
   meets the two current budgets at every corner and crossing;
2. the smallest choke of the E12 list (from two steps below the one that
   resonates M1's input capacitance at 2.1 GHz) that meets the Sdd11 budget at
   every band centre with gm2·Rp within 0.45 to 0.55;
3. for that choke, gm1 (through the reference current) so that the three
   loop gains average 1/2, and gm2 of each band so that the real part of Zin
   is exactly Rs at its centre;
4. RL, the largest that keeps the step at 6 dB at every band edge and 6.5 dB
   at every centre at tt, each with 0.05 dB to spare.

The first design that meets every budget is written. Where none does, the
engine stops with the budgets of the closest attempt and writes nothing. M2
has four fingers of 5 µm at L = 0.26 µm (sized for gm/ID = 8 in the 2.1 GHz
band), CC is ten times the gate capacitance of M2 and RB sets RB·CC to 3 ns.

Budgets
-------

The tt targets are held on the core with ideal bank switches, because the
sizing plan carries bank and switch loss as a separate allowance. The corner
figures are held with the Q = 30 bank.

.. list-table::
   :header-rows: 1

   * - Budget
     - Limit
     - Solved design
   * - supply current at tt, largest band
     - ≤ 6.6 mA
     - 5.69 mA
   * - supply current, worst corner or crossing, either mode
     - ≤ 7.8 mA
     - 7.73 mA (ff_hot_high, 1.8 GHz band)
   * - NF over the 2.1 GHz band at tt
     - ≤ 3.2 dB
     - 2.13 dB
   * - least gain over every band at tt
     - ≥ 19 dB
     - 20.95 dB (1.8 GHz band)
   * - Sdd11 at every band centre at tt
     - ≤ −18 dB
     - −19.97 dB
   * - gain step at every band centre at tt
     - ≥ 6.5 dB
     - 7.06 dB
   * - gm2·Rp at every band centre at tt (DR2)
     - 0.45 to 0.55
     - 0.458 to 0.545
   * - open-input loop gain, every corner, band and trim code
     - ≤ 0.7
     - 0.65 (ff_cold, 1.8 GHz band)

Solved design
-------------

From ``make design`` in the ``.ci/run`` of commit 3f6a499 on a clean clone.
The ``.ci/run`` of commit afbaa93 wrote a byte-identical design file.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - M1A, M1B (each, per side)
     - 70 fingers of 5 µm (350 µm), L = 0.15 µm
   * - M2 (per side)
     - 4 fingers of 5 µm (20 µm), L = 0.26 µm
   * - tank inductor
     - 3.4 nH
   * - input choke
     - 8.2 nH
   * - C0, band bank, trim step (per side, typical MIM)
     - 400 fF; 948 fF (1.8 GHz), 383 fF (2.1 GHz), 0 (2.4 GHz); 37.2 fF
   * - CC
     - 17.4 × 17.4 µm, 457 fF
   * - RB
     - rppd 0.5 × 12.6 µm, 6.61 kΩ
   * - RL (differential)
     - 2.90 kΩ
   * - reference
     - 18.3 µA, 2.71 kΩ rppd, ratio 4
   * - vbp legs
     - 141, 66.9 and 32.8 µA (1.8, 2.1, 2.4 GHz)

Predictions
-----------

Worst in-band Sdd11 in high gain and low gain, least gain and step, worst NF
and the open-input loop gain over every trim code, with the Q = 30 bank, from
the same run. Every corner uses the code the band search picks there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Code
     - S11 hi (dB)
     - Gain hi (dB)
     - S11 lo (dB)
     - Step (dB)
     - NF (dB)
     - Loop
   * - tt
     - 1.8 / 2.1 / 2.4
     - 7 / 7 / 7
     - −14.5 / −14.7 / −12.3
     - 19.6 / 21.6 / 23.0
     - −19.8 / −22.2 / −18.6
     - 6.1 / 6.2 / 6.2
     - 2.57 / 2.21 / 1.97
     - 0.53 / 0.51 / 0.51
   * - ss_hot
     - 1.8 / 2.1 / 2.4
     - 3 / 4 / 5
     - −16.4 / −16.5 / −13.3
     - 18.8 / 20.6 / 22.1
     - −24.7 / −24.7 / −18.1
     - 5.6 / 5.8 / 5.9
     - 3.05 / 2.65 / 2.39
     - 0.44 / 0.43 / 0.43
   * - ff_cold
     - 1.8 / 2.1 / 2.4
     - 12 / 10 / 9
     - −13.4 / −14.9 / −12.3
     - 20.6 / 22.3 / 23.7
     - −16.8 / −18.4 / −17.3
     - 6.8 / 6.9 / 6.9
     - 2.09 / 1.79 / 1.59
     - 0.65 / 0.62 / 0.61
   * - ss_cold
     - 1.8 / 2.1 / 2.4
     - 3 / 4 / 5
     - −16.1 / −15.9 / −12.8
     - 19.1 / 21.0 / 22.6
     - −25.6 / −24.8 / −18.1
     - 5.9 / 6.2 / 6.4
     - 2.30 / 2.00 / 1.79
     - 0.46 / 0.45 / 0.47
   * - ff_hot_low
     - 1.8 / 2.1 / 2.4
     - 12 / 10 / 9
     - −13.9 / −14.5 / −11.8
     - 20.0 / 21.7 / 23.1
     - −18.1 / −20.6 / −18.2
     - 6.3 / 6.4 / 6.3
     - 2.85 / 2.45 / 2.18
     - 0.61 / 0.57 / 0.55
   * - ff_hot_high
     - 1.8 / 2.1 / 2.4
     - 12 / 10 / 9
     - −13.3 / −15.6 / −13.2
     - 20.2 / 21.9 / 23.1
     - −16.6 / −18.5 / −17.7
     - 6.4 / 6.4 / 6.4
     - 2.80 / 2.40 / 2.14
     - 0.62 / 0.58 / 0.57
   * - ss_passives_low
     - 1.8 / 2.1 / 2.4
     - 12 / 10 / 9
     - −14.1 / −14.2 / −11.4
     - 19.9 / 21.8 / 23.2
     - −19.7 / −21.1 / −17.8
     - 6.2 / 6.5 / 6.4
     - 2.58 / 2.23 / 2.00
     - 0.58 / 0.55 / 0.53
   * - ff_passives_high
     - 1.8 / 2.1 / 2.4
     - 3 / 5 / 6
     - −14.2 / −13.3 / −10.6
     - 19.4 / 21.7 / 23.4
     - −20.1 / −22.4 / −18.0
     - 6.0 / 5.7 / 5.5
     - 2.57 / 2.21 / 1.97
     - 0.49 / 0.47 / 0.49

The supply current is 5.15 to 5.69 mA at tt and 7.73 mA at its worst
(ff_hot_high, 1.8 GHz band), and 2.59 mA in low gain at tt.

The common-gate reference (M1B off, loop open, RL off) at 2.1 GHz has gm1 of
23.6 mS at tt, close to 1/Rs. Its predicted NF is 3.03 dB at tt against 2.21 dB
for the feedback design, and it is higher at every corner (by 0.60 to 1.03 dB).
Eq. 7 gives 3.21 and 2.26 dB.

Note the 2.4 GHz band. Its worst in-band Sdd11 is −10.6 dB at ff_passives_high
and −11.4 dB at ss_passives_low, so the match at the band edges has little
margin in the crossings where the fast devices meet high MIM.

The extracted ``lna_core`` in the same CI run, with the bench bias set to the
engine's reference and 2.1 GHz leg currents and the ideal tank capacitor at
the engine's tt value, gave s11_21_hi −13.42 dB, gain_21_hi 20.74 dB and
idd_hi 5.12 mA at tt, against −14.69 dB, 21.60 dB and 5.20 mA predicted for
the core (5.32 mA with the bias branches, which the bench feeds from its own
supply). The comparison at the
three corners with the stated tolerances belongs to the agreement test, which
is not built yet.

Known limits
------------

- The channel lengths of M1 (0.15 µm) and M2 (0.26 µm) and the gm/ID of M2
  are constants of the engine, not searched. While the engine was written, M1
  at 0.13 µm missed the worst-corner current budget at every finger count
  tried and M2 at 0.13 µm missed the open-input loop gain at ff_cold. Those
  runs used code that is not committed and their figures are not kept.
- The bank switches' own capacitance and resistance are not sized yet. The
  model takes a Q of 30 at 1.8 GHz for every switched capacitor and reserves
  150 fF of C0 for wiring.
- The reference's wide device and the body effect of M1 use first-order gmb
  corrections on tables taken at VSB = 0.
- A full solve takes about 45 s on one core, most of it in the finger and
  choke searches at tank L values that fail. The finger bisection assumes the
  current falls monotonically with width. At 3.8 nH the widest M1 finds no
  match, so that L is dropped without a finger count.
- Halving M1, the fault planned for s11_21_lo (DR7), is predicted to leave
  s11_21_lo at −12.5 dB at tt, not above −9 dB as the design review expects.
  In low gain the remaining 175 µm of M1A still gives gm + gmb of about
  12.7 mS, so Zin is near 80 Ω rather than 100 Ω. The study deck
  ``studies/review_dr7.sp`` (``make studies``, ngspice at tt on the schematic
  devices, RL as an ideal 2.9 kΩ and an ideal tank capacitor) confirms it:
  −12.2 dB with M1 halved and −19.2 dB without. The engine test that holds the
  faulted figure above −9 dB is a listed miss.
- The engine's tank capacitance comes out slightly low against the extracted
  ``lna_core``, whose worst Sdd11 sits at the lower band edge in every corner
  (doc/lna_core.rst). The drain capacitance of M1 is taken as cgd + cdb of
  the tables, not as PSP's own drain self-capacitance.

Tests
-----

``tests/test_engine.py`` holds the paper's cases (eq. 5 at gm2·Zload = 1/2,
Gm = gm1/2, eq. 8 at θ = 1.6 V⁻¹ against a hand calculation), the nodal model
against eq. 4, 6 and 7 in the limit of vanishing gds, gmb and capacitances
(with γ of M2 above and below that of M1), the budget rows of the solved
design, DR2, DR7, a code grid straddling the 2.1 GHz centre on the engine's
own tank, gm1 against the tables at its own operating point, and the errors
(missing or garbled corner files, tank and choke parameters, tables and kit,
and a missed budget), none of which leaves a design file behind. The band
search has its own tests in ``tests/test_bands.py`` and the annotation in
``tests/test_schematic.py``.
