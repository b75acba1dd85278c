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
from −24 to +2 mV over the corners, −15 mV at tt), where eq. 8 reads −6 to
−30 dBm and means nothing, so the IIP3 rows wait for the two-tone bench.

Nodal model
-----------

``smallsignal.respond`` builds the admittance matrix of both sides at every
frequency and solves it with numpy. Each side holds:

- the 50 Ω source behind the 100 pF board capacitor;
- the choke (L with its parallel loss resistance choke_q·2π·2.1 GHz·L and
  choke_cpar_ff across it, then choke_rdc_ohm to ground);
- M1A and M1B with gm, gmb, gds, cgs, cgd, cdb and csb from the tables, gate
  at AC ground, the capacitances at the drawn finger count (doc/tables.rst);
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
  rppd corner (DR12): 41.3 mS at ss_hot, 47.5 mS at tt and 52.7 mS at ff_cold.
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

1. the fewest M1 fingers (5 µm each, 30 to 100 a half in steps of two, found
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
Every finger count is even, so that each device has sources at both ends, as
the layout's straps and the finger interpolation of the capacitances assume.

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
     - 5.62 mA
   * - supply current, worst corner or crossing, either mode
     - ≤ 7.8 mA
     - 7.66 mA (ff_hot_high, 1.8 GHz band)
   * - NF over the 2.1 GHz band at tt
     - ≤ 3.2 dB
     - 2.01 dB
   * - least gain over every band at tt
     - ≥ 19 dB
     - 21.51 dB (1.8 GHz band)
   * - Sdd11 at every band centre at tt
     - ≤ −18 dB
     - −19.57 dB
   * - gain step at every band centre at tt
     - ≥ 6.5 dB
     - 7.01 dB
   * - gm2·Rp at every band centre at tt (DR2)
     - 0.45 to 0.55
     - 0.455 to 0.545
   * - open-input loop gain, every corner, band and trim code
     - ≤ 0.7
     - 0.65 (ff_cold, 1.8 GHz band)

Solved design
-------------

From ``make design`` in the ``.ci/run`` of commit 26d52e0 on a clean clone.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - M1A, M1B (each, per side)
     - 76 fingers of 5 µm (380 µm), L = 0.15 µm
   * - M2 (per side)
     - 4 fingers of 5 µm (20 µm), L = 0.26 µm
   * - tank inductor
     - 3.6 nH
   * - input choke
     - 12 nH
   * - C0, band bank, trim step (per side, typical MIM)
     - 380 fF; 891 fF (1.8 GHz), 360 fF (2.1 GHz), 0 (2.4 GHz); 35.2 fF
   * - CC
     - 17.2 × 17.2 µm, 447 fF
   * - RB
     - rppd 0.5 × 12.9 µm, 6.77 kΩ
   * - RL (differential)
     - 3.04 kΩ
   * - reference
     - 16.6 µA, 2.94 kΩ rppd, ratio 4
   * - vbp legs
     - 126, 60.9 and 29.4 µA (1.8, 2.1, 2.4 GHz)

The previous design (commit 16db99b) had 70 fingers a half, a 3.4 nH tank and
an 8.2 nH choke. It was solved with the capacitances of the two-finger table
device, which read the input and tank capacitance of M1 too high (doc/tables.rst).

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
     - −13.9 / −13.9 / −12.2
     - 20.2 / 22.2 / 23.5
     - −20.7 / −20.6 / −18.5
     - 6.1 / 6.2 / 6.2
     - 2.42 / 2.10 / 1.87
     - 0.53 / 0.52 / 0.51
   * - ss_hot
     - 1.8 / 2.1 / 2.4
     - 3 / 4 / 5
     - −14.9 / −15.7 / −13.3
     - 19.4 / 21.2 / 22.7
     - −28.9 / −23.1 / −18.5
     - 5.6 / 5.8 / 5.9
     - 2.88 / 2.52 / 2.26
     - 0.44 / 0.43 / 0.43
   * - ff_cold
     - 1.8 / 2.1 / 2.4
     - 12 / 10 / 9
     - −12.4 / −14.0 / −12.2
     - 21.1 / 22.8 / 24.1
     - −16.9 / −17.5 / −16.9
     - 6.8 / 6.9 / 6.9
     - 1.97 / 1.69 / 1.50
     - 0.65 / 0.62 / 0.61
   * - ss_cold
     - 1.8 / 2.1 / 2.4
     - 3 / 4 / 5
     - −14.4 / −14.9 / −12.6
     - 19.6 / 21.5 / 23.2
     - −29.4 / −22.6 / −18.1
     - 5.8 / 6.2 / 6.3
     - 2.17 / 1.89 / 1.70
     - 0.46 / 0.45 / 0.47
   * - ff_hot_low
     - 1.8 / 2.1 / 2.4
     - 12 / 10 / 9
     - −12.6 / −13.7 / −11.7
     - 20.6 / 22.3 / 23.6
     - −18.6 / −19.5 / −18.1
     - 6.2 / 6.4 / 6.2
     - 2.69 / 2.32 / 2.07
     - 0.61 / 0.58 / 0.55
   * - ff_hot_high
     - 1.8 / 2.1 / 2.4
     - 12 / 10 / 9
     - −13.1 / −15.2 / −13.3
     - 20.7 / 22.4 / 23.6
     - −16.7 / −18.0 / −17.6
     - 6.4 / 6.4 / 6.3
     - 2.64 / 2.28 / 2.02
     - 0.62 / 0.59 / 0.57
   * - ss_passives_low
     - 1.8 / 2.1 / 2.4
     - 12 / 10 / 9
     - −12.8 / −13.6 / −11.4
     - 20.5 / 22.3 / 23.8
     - −20.1 / −19.9 / −17.8
     - 6.2 / 6.4 / 6.3
     - 2.43 / 2.11 / 1.89
     - 0.58 / 0.55 / 0.54
   * - ff_passives_high
     - 1.8 / 2.1 / 2.4
     - 3 / 5 / 6
     - −14.8 / −12.6 / −10.4
     - 20.0 / 22.3 / 23.9
     - −21.3 / −20.5 / −17.7
     - 6.0 / 5.7 / 5.5
     - 2.42 / 2.10 / 1.86
     - 0.49 / 0.48 / 0.49

The supply current is 5.14 to 5.62 mA at tt and 7.66 mA at its worst
(ff_hot_high, 1.8 GHz band), and 2.59 mA in low gain at tt.

The common-gate reference (M1B off, loop open, RL off) at 2.1 GHz has gm1 of
24.3 mS at tt, close to 1/Rs. Its predicted NF is 2.87 dB at tt against 2.10 dB
for the feedback design, and it is higher at every corner (by 0.58 to 1.00 dB).
Eq. 7 gives 3.07 and 2.16 dB.

Note the 2.4 GHz band. Its worst in-band Sdd11 is −10.4 dB at ff_passives_high
and −11.4 dB at ss_passives_low, so the match at the band edges has little
margin in the crossings where the fast devices meet high MIM.

Agreement with ngspice
----------------------

``tests/test_agreement.py`` compares the engine with ngspice on the annotated
schematic and the benches' own decks, in the 2.1 GHz high-gain setting and the
common-gate reference. ``engine.predict_bench`` puts the engine in the benches'
conditions: their ideal tank capacitor, their fixed bias currents into the
replicas, and their tank inductor and choke. The points are tt, ss_hot and
ff_cold, each with cornerRES and cornerCAP at typ, wcs and bcs, so the MOS
corner, temperature and supply are the corner's own and the passives are
swept. Each point is four ngspice runs (op, sp, sp of the reference, noise),
one thread each, all in parallel.

The op deck also runs with its bias currents taken from a constant-gm
reference of kit devices (a 10 µm diode, a 40 µm device with the drawn rppd in
its source, an ideal 1:1 mirror), which the engine models at the same corner
(DR12). That mirror is limited to 0 to 1 mA and given a start-up, because an
ideal mirror also rests at zero, at a negative current and at a runaway one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
     - What it must expose
   * - gm1 of one side (M1A + M1B, and M1A in the reference)
     - 5 %
     - a gm1 off by a factor of two; the rppd corner through the reference
   * - worst NF over 2.10 to 2.17 GHz, feedback and reference, and their least difference
     - 0.15 dB
     - γ replaced by 1/γ (about 0.3 dB at γ = 0.88), the gm1 and gm2 terms exchanged
   * - worst Sdd11 over the band, feedback and reference
     - 2 dB where either figure is below −10 dB
     - a wrong input network

Engine against ngspice (engine / ngspice), written to build/agreement/table.rst
by the test in the ``.ci/run`` of commit 26d52e0. "gm1 ref." is gm1 with the bias
from the reference.

.. list-table::
   :header-rows: 1

   * - corner
     - res, cap
     - gm1 mS
     - gm1 ref. mS
     - NF dB
     - NF CG dB
     - S11 dB
     - S11 CG dB
   * - tt
     - typ
     - 47.52 / 47.50
     - 47.53 / 47.49
     - 2.01 / 2.03
     - 2.76 / 2.77
     - −11.73 / −10.85
     - −21.94 / −22.25
   * - tt
     - wcs
     - 47.52 / 47.50
     - 44.68 / 44.71
     - 2.01 / 2.03
     - 2.76 / 2.77
     - −11.50 / −10.64
     - −21.94 / −22.24
   * - tt
     - bcs
     - 47.52 / 47.50
     - 50.81 / 50.69
     - 2.02 / 2.03
     - 2.77 / 2.78
     - −12.00 / −11.10
     - −21.94 / −22.27
   * - ss_hot
     - typ
     - 42.26 / 42.25
     - 44.05 / 44.05
     - 2.41 / 2.43
     - 3.36 / 3.37
     - −11.82 / −11.06
     - −20.52 / −20.79
   * - ss_hot
     - wcs
     - 42.26 / 42.25
     - 41.32 / 41.41
     - 2.40 / 2.42
     - 3.35 / 3.36
     - −11.63 / −10.89
     - −20.48 / −20.75
   * - ss_hot
     - bcs
     - 42.26 / 42.25
     - 47.15 / 47.10
     - 2.41 / 2.43
     - 3.36 / 3.37
     - −12.04 / −11.27
     - −20.57 / −20.85
   * - ff_cold
     - typ
     - 52.84 / 52.84
     - 49.47 / 49.32
     - 1.62 / 1.63
     - 2.18 / 2.19
     - −10.77 / −9.98
     - −19.68 / −19.79
   * - ff_cold
     - wcs
     - 52.84 / 52.84
     - 46.53 / 46.54
     - 1.62 / 1.63
     - 2.18 / 2.18
     - −10.49 / −9.73
     - −19.71 / −19.81
   * - ff_cold
     - bcs
     - 52.84 / 52.84
     - 52.68 / 52.53
     - 1.63 / 1.64
     - 2.18 / 2.19
     - −11.11 / −10.29
     - −19.65 / −19.76

Every figure is within its tolerance at all nine points, so the test lists no
miss. gm1 agrees within 0.3 % and NF within 0.02 dB. Sdd11 is the loosest: the
engine reads the worst in-band Sdd11 of the feedback design 0.7 to 0.9 dB
better than ngspice. The rppd corners move gm1 through the reference by −6 %
(wcs) and +7 % (bcs) at tt, and the engine follows within 0.3 %.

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
  corrections on tables taken at VSB = 0. The agreement test holds the result
  within 0.3 % of gm1 at nine points, with the reference's mirror ideal.
- A full solve takes about 90 s on one core, most of it in the finger and
  choke searches at tank L values that fail. The finger bisection assumes the
  current falls monotonically with width. From 4.8 down to 3.8 nH the widest M1
  finds no match, so those L are dropped without a finger count.
- Halving M1, the fault planned for s11_21_lo (DR7), is predicted to leave
  s11_21_lo at −13.4 dB at tt, not above −9 dB as the design review expects.
  In low gain the remaining 190 µm of M1A still gives gm + gmb of about
  13.6 mS, so each side presents about 74 Ω to the 50 Ω source. The study deck
  ``studies/review_dr7.sp`` (ngspice at tt on the schematic devices, RL as an
  ideal 3.04 kΩ and an ideal tank capacitor, run by hand on the sizes of commit
  26d52e0) confirms it: −13.0 dB with M1 halved and −21.5 dB without. The engine test that holds the
  faulted figure above −9 dB is a listed miss.
- The benches' tank capacitor is the engine's tt value for the schematic, and
  the extracted ``lna_core`` adds wiring at the outputs, so its worst Sdd11
  sits at the upper band edge in every corner (doc/lna_core.rst). In the full
  block the trim code takes up that wiring. The engine holds Sdd11 at the band
  centres only, and the worst in-band Sdd11 of the feedback design on the
  schematic is −10.85 dB at tt and −9.98 dB at ff_cold (agreement table), which
  no row judges because the rows are taken after extraction.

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
``tests/test_schematic.py``. ``tests/test_agreement.py`` holds the engine
against ngspice as above, and its own deck handling against a missing netlist,
a bench without its values or its switch, and a garbled run.

Four planted faults, each a patch on a copy of codtank, must be caught in
signoff's faults check:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - engine_gm1_doubled
     - each M1 half gets the whole side's device in high gain
     - test_agreement.py, test_gm1
   * - engine_gamma_inverted
     - the channel noise of M1 uses 1/γ
     - test_agreement.py, test_nf
   * - engine_noise_terms_exchanged
     - M1 carries the channel noise of gm2 and M2 that of gm1
     - test_agreement.py, test_nf
   * - band_search_best_for_worst
     - the band search reports the best Sdd11 in place of the worst
     - test_bands.py, test_worst_s11_both_orders
