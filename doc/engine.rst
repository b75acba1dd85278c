Design engine
=============

The engine (``codtank design``, ``make design``) sizes the fully differential
shunt positive-feedback common-gate LNA from the device tables of
Device tables and the stated tank and choke of every locked corner and
crossing. It writes ``build/design/lna.json`` whole or not at all, prints the
prediction table and the budget rows, and ``codtank annotate`` then writes the
sizes of ``lna_core`` into ``xschem/lna_core.sch`` and those of the rest of
the full block into ``xschem/lna_bias.sch`` and ``xschem/lna_banks.sch``
(Full block lna). signoff's rebuilt check holds each
committed schematic equal to the one annotated from the design just built. The
engine is the package ``codtank/engine/``, one module a step: corners and the
kit's passives, operating point and bias generator, tank and banks, solve,
predictions and budgets, and the design file.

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
     - \|16·Vov²·(2 + θ·Vov)²/(3·Rs)\|, θ = 1.6 V⁻¹
     - Section II.C, eq. 8

The engine reports these beside its nodal model and rests no budget on them.
Eq. 8 assumes strong inversion. The solved M1 sits at its threshold (VGS − Vth
of −6, 5 and 24 mV at ss_hot, tt and ff_cold), where eq. 8 reads −18.4, −19.1
and −6.1 dBm at 2.1 GHz and means little (``make design`` on the tree of
commit 5a85a77). The IIP3 rows rest on the two-tone bench (Transient benches).

Nodal model
-----------

``smallsignal.respond`` builds the admittance matrix of both sides at every
frequency and solves it with numpy. Each side holds:

- the 50 Ω source behind the 100 pF board capacitor;
- the choke (L with its parallel loss resistance choke_q·2π·2.1 GHz·L and
  choke_cpar_ff across it, then choke_rdc_ohm to ground);
- M1A and M1B with gm, gmb and gds, gate at AC ground, the self capacitances
  css at the source and cdd at the drain, and the intrinsic transcapacitances
  cds and csd between them;
- the tank inductor with its series R (2π·2.1 GHz·L/tank_q) and the shunt C
  tank_cend_ff_per_nh·L at the pin end;
- the fixed tank capacitor C0, and the band and trim capacitance in series
  with the resistance that gives it Q = 30 at 1.8 GHz;
- CC, RB and M2, whose gate follows its own output and whose drain feeds the
  other input, with gm and gds, cgg at the gate, cdd at the drain and the
  gate-drain pair cgd and cdg;
- CN, the neutralisation capacitor from the input to the opposite output;
- the layout model below;
- RL across the two tank pins in low gain.

Sdd11 is taken from the differential input impedance against 100 Ω, the gain
is \|v(out_p) − v(out_n)\| over half the differential source EMF, and NF counts
the noise of M1 and M2 (γ from the tables at the corner temperature) and of
every resistor at the corner temperature against the source at 290 K, as the
benches define them. In the limit of vanishing gds, gmb and capacitances the
model gives eq. 4, 6 and 7 exactly (``tests/test_engine.py``).

The capacitances are those that a node sees with the other terminals held,
as PSP reports them (Device tables). Note that the gate's charge response cgs
does not belong at the source of M1. At the solved operating point it is about
40 % larger than the intrinsic css, and taken at the source it overstates the
input capacitance by about 75 fF a side, which reads Sdd11 0.7 to 0.9 dB
better than ngspice. The transcapacitance cds (negative in saturation, about
−0.11 fF/µm) is kept as well, because it acts at the drain with the whole
input swing.

The loop gain is reported two ways: gm2·Rp at each band centre (Rp of the
inductor and the switched capacitance), and the return ratio of the whole
model with the input ports open, broken at the M2 currents and taken as its
largest magnitude within ±15 % of each trim code's resonance.

Drawn devices and layout model
------------------------------

The design is judged on the extracted cell, so every sizing and prediction
uses the devices as extraction writes them. Magic writes each finger of a row
as a device of its own with half of each shared diffusion and pre_layout=0.
That trims the kit's overlap, but gives every finger the gate fringe that the
schematic device shares among its fingers, so the drain of an M1 row carries
about 13 % more capacitance than the schematic device of the same width. The
tables hold a third instance drawn that way (Device tables), and
``engine.capacitances(..., drawn=True)`` takes the capacitances from it. The
agreement test with ngspice on the schematic uses the schematic values.

The wiring comes from the project's own extraction of ``lna_core`` (``make
extract``, the C-only netlist). The coupling between the drain and source
strips of M1 is a second feedback path rather than wiring. The drain moves in
phase with the source at A ≈ 13 times its amplitude, so a capacitance C from
an input to its own output loads the input with (1 − A)·C. The constants of
``codtank/engine/tank.py`` are:

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Measured on
   * - DEVICE_COUPLING, drain to source strips
     - 0.1305 fF/µm of M1 width
     - the generated m1_half cell extracted alone (49.6 fF for 380 µm)
   * - STRAP_COUPLING, the rest of input to own output
     - 0.0109 fF/µm (4.6 fF a side at 420 µm)
     - lna_core less the devices' own part
   * - CROSS_COUPLING, input to opposite output beside CN
     - 1.03 fF
     - lna_core
   * - INPUT_COUPLING, OUTPUT_COUPLING
     - 5.05 fF, 0.48 fF
     - lna_core
   * - WIRE_IN, WIRE_OUT, everything else to ground
     - 6.62 fF + 0.0614 fF/µm, 11.35 fF + 0.0449 fF/µm of M1 width (37.3 and
       33.8 fF at 500 µm)
     - lna_core at 420 µm (commit 46f27e6) and 500 µm (``.ci/run`` of commit
       96e228d)
   * - BANK_WIRING, each output to the banks, C0 and RL
     - 44.8 fF
     - lna, less lna_core (78.6 − 33.8 fF), first layout of lna
   * - PLATE_WIRING, PLATE_FIXED, each bank bottom plate
     - 0.072 of its capacitor and 2.96 fF, with the coupling to the other
       plate of its bit counted twice
     - lna, a fit of the six bits of the first layout of lna

The wiring of each input and output grows with M1's width, from the layouts
of commits 46f27e6 and 96e228d. ``make parasitics``
(``codtank/checks/parasitics.py``) holds every constant within 10 % or 0.5 fF,
whichever is larger, of the extraction of the current layout, and counts each
coupling once. On the tree of commit 5a85a77 every constant is within 1.1 %
on ``lna_core`` and ``lna``, and every bank plate within 2.8 %. The layout
keeps the drain straps above the strip ends and away from the source straps,
which holds the straps' part of the coupling to STRAP_COUPLING.

Neutralisation
--------------

Each input is tied to the opposite output by a cap_cmim CN. The opposite
output moves against the input at −A times its amplitude, so CN loads the
input with (1 + A)·CN, which cancels the negative capacitance of the
same-side coupling as A turns with frequency and corner. Full cancellation
(CN equal to the coupling) leaves the input capacitive and detuned towards the
upper band edge at 2.4 GHz, so the engine sets CN to NEUTRAL_RATIO = 0.6 of
the modelled same-side coupling, drawn as the nearest square cap_cmim above
it. CN follows the MIM corner and the coupling does not, which the corner
predictions carry.

Operating point
---------------

- The bias generator of ``lna`` is solved from the tables at every corner
  with the corner's rppd sheet resistance and temperature coefficients, read
  from the kit's cornerRES.lib and resistors_mod.lib. Its beta multiplier has
  a 20 µm diode and a device four times wider with the reference rppd in its
  source. A PMOS mirror (20 µm, L = 0.5 µm) feeds both branches and the 10 µm
  M1 replica from its diode on the wide branch, and each copy follows its own
  drain voltage. gm1 therefore moves with the rppd corner (DR12). The rppd is
  the one that gives the replica the design's reference current at tt.
- vg1 is the gate voltage of the replica. M1 runs at that gate voltage with
  its source lifted by the choke's DC resistance and its drain lowered by the
  tank's series R. The body effect of the lifted source is taken to first order
  through gmb/gm, because the tables hold VSB = 0 only.
- vbp comes from a 10 µm sg13_lv_pmos diode fed by the band legs, NMOS
  mirrors of the reference diode with their switches in their sources. Their
  widths give each band its target current at tt, taken from the tables at
  the replica's gate voltage and the switches' drop (DR10). At the other
  corners each leg's current is solved at that corner's drain voltage and
  switch resistance.
- The supply current is both M1, both M2, the reference's two branches, the
  replica, the start-up source and the band's legs. In low gain the legs are
  off.

Solve
-----

The MIM capacitance comes from the kit's cornerCAP.lib (±10 % at wcs and bcs).
For a given tank L, the capacitance each band needs at its centre is found at
every corner from the model's own output admittance, wiring and CN included.
The trim step is the largest that leaves at most 20 MHz of detuning at half a
step, and the band bank centres the corner spread in the sixteen codes.

Every bank bit has an NMOS switch between its two bottom plates, 147.6 µm per
pF of its capacitor, which keeps Q = 30 at 1.8 GHz at the corner of the largest
on resistance times MIM capacitance. Its on resistance at each corner comes
from the tables. An off bit leaves its capacitor in series with its plate's
capacitance (the switch's junction, drawn, and the plate's wiring,
PLATE_WIRING times the capacitor and PLATE_FIXED), which counts as fixed.
Each capacitor is therefore drawn above the step it gives (19 to 25 %), C0 is
what the plan's fixed capacitance leaves, and C0 as drawn must stay above
50 fF. The RL switch's off capacitance sits on each
output too. Once sized, every prediction takes the bits of its code as drawn
on the generator's 0.1 µm grid. On the schematic (layout=False) the plate
carries the switch junction of its own finger count and no wiring.

The solver then works down in 0.2 nH steps from the largest tank L that the
plan allows with the narrowest M1, because a wider M1 only leaves less
capacitance to the tank. At each L it takes:

1. the fewest M1 fingers (5 µm each, 30 to 100 a half in steps of two) whose
   supply current meets the two current budgets at every corner and crossing,
   found by bisection because the current falls as M1 widens, below the widest
   M1 whose CN still leaves the tank a capacitance plan;
2. the first choke of the E12 list (from two steps below the one that
   resonates M1's input capacitance at 2.1 GHz) that holds both Sdd11 budgets
   with gm2·Rp inside its budget, or else the closest;
3. for that choke, gm1 (through the reference current) so that the three
   loop gains average LOOP_TARGET = 0.35, and gm2 of each band so that the real
   part of Zin is exactly Rs at its centre;
4. RL, the largest that keeps the step at 6 dB at every band edge and 6.5 dB
   at every centre at tt, each with 0.05 dB to spare.

The first design that meets every budget is written. Where none does, the
engine stops with the budgets of the closest attempt and writes nothing. M2
has four fingers of 5 µm at L = 0.26 µm (sized for gm/ID = 8 in the 2.1 GHz
band), CC is ten times the gate capacitance of M2 and RB sets RB·CC to 3 ns.
Every finger count is even, so that each device has sources at both ends, as
the layout's straps and the finger interpolation of the capacitances assume.

The loop target was 0.5 in the plan. With the coupling in the model, Zin turns
across a band at a rate that goes as G/(1 − G) with the loop gain G, and at
0.5 no choke and CN held the band edges. A scan of the model over M1 fingers
(60, 70, 76, 82, 90 a half), chokes (4.7 to 12 nH), CN (0 to 1.2 times the
coupling) and loop targets (0.3 to 0.5) showed the edges held only with CN
between 0.6 and 0.8 and a loop target of 0.3 to 0.4, where the gain at tt
stays above 19 dB. We took 0.6 and 0.35 as constants, as the channel lengths
are. The scans were run by hand with ``engine.size`` and are not kept.

Budgets
-------

The S11 budgets are held at the band edges. The band search picks the code at
each corner, and the worst Sdd11 is taken over the band with the tank at that
code and moved half a trim step each way, with the drawn banks and the layout
model. The budgets below are from ``make design`` at commit 84eb406. The gain, step and NF targets at tt are held on the core with ideal
bank switches, because the sizing plan carries bank and switch loss as a
separate allowance.

.. list-table::
   :header-rows: 1

   * - Budget
     - Limit
     - Solved design
   * - supply current at tt, largest band
     - ≤ 6.6 mA
     - 5.02 mA
   * - supply current, worst corner or crossing, either mode
     - ≤ 7.8 mA
     - 7.65 mA (ff_hot_high, 1.8 GHz band)
   * - NF over the 2.1 GHz band at tt
     - ≤ 3.2 dB
     - 2.25 dB
   * - least gain over every band at tt
     - ≥ 19 dB
     - 20.05 dB (1.8 GHz band)
   * - worst Sdd11 over every band at tt, trimmed and half a step off
     - ≤ −12 dB
     - −12.90 dB (1.8 GHz band)
   * - the same at every other corner and crossing
     - ≤ −11 dB
     - −11.21 dB (ff_hot_high, 1.8 GHz band)
   * - gain step at every band centre at tt
     - ≥ 6.5 dB
     - 6.85 dB
   * - gm2·Rp at every band centre at tt
     - 0.2 to 0.55
     - 0.27 to 0.43
   * - open-input loop gain, every corner, band and trim code
     - ≤ 0.7
     - 0.57 (ff_cold, 1.8 GHz band)

Solved design
-------------

From ``make design`` at commit 84eb406. The sizes of the rest of ``lna`` are
in Full block lna.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - M1A, M1B (each, per side)
     - 48 fingers of 5 µm (240 µm), L = 0.15 µm
   * - M2 (per side)
     - 4 fingers of 5 µm (20 µm), L = 0.26 µm
   * - CN (per side)
     - 5.2 × 5.2 µm, 41.4 fF
   * - tank inductor
     - 3.6 nH
   * - input choke
     - 10 nH
   * - fixed capacitance, band bank, trim step (per side, effective, typical MIM)
     - 319 fF (56.8 fF of it drawn as C0); 890 fF (1.8 GHz), 360 fF (2.1 GHz), 0 (2.4 GHz); 35.15 fF
   * - CC
     - 16.3 × 16.3 µm, 401 fF
   * - RB
     - rppd 0.5 × 14.3 µm, 7.49 kΩ
   * - RL (differential, switch included)
     - 2.07 kΩ
   * - reference (M1 replica current at tt)
     - 25.8 µA, 2.61 kΩ rppd, ratio 4
   * - vbp legs at tt
     - 78.9, 32.7 and 12.3 µA (1.8, 2.1, 2.4 GHz)

Predictions
-----------

Worst in-band Sdd11 in high gain, over the chosen code and half a trim step
each way, least gain, worst low-gain Sdd11, least step, worst NF and the
open-input loop gain over every trim code, with the drawn banks and the layout
model, from the same run. Every corner uses the code the band search picks
there.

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
     - 6 / 7 / 7
     - −12.9 / −16.7 / −14.5
     - 18.8 / 21.1 / 22.5
     - −20.9 / −27.1 / −24.5
     - 6.1 / 6.1 / 6.1
     - 2.67 / 2.33 / 2.09
     - 0.43 / 0.38 / 0.32
   * - ss_hot
     - 1.8 / 2.1 / 2.4
     - 3 / 4 / 5
     - −16.5 / −17.7 / −17.6
     - 17.8 / 19.6 / 21.1
     - −19.1 / −19.6 / −17.9
     - 5.5 / 5.8 / 5.8
     - 3.25 / 2.87 / 2.59
     - 0.31 / 0.28 / 0.24
   * - ff_cold
     - 1.8 / 2.1 / 2.4
     - 11 / 10 / 8
     - −11.4 / −14.8 / −12.5
     - 20.0 / 22.2 / 23.0
     - −18.9 / −22.9 / −24.8
     - 6.9 / 7.0 / 6.9
     - 2.14 / 1.84 / 1.64
     - 0.57 / 0.50 / 0.41
   * - ss_cold
     - 1.8 / 2.1 / 2.4
     - 3 / 4 / 6
     - −17.2 / −18.9 / −15.5
     - 17.8 / 19.7 / 21.7
     - −17.0 / −17.2 / −15.7
     - 5.8 / 6.1 / 5.9
     - 2.53 / 2.23 / 2.03
     - 0.31 / 0.27 / 0.24
   * - ff_hot_low
     - 1.8 / 2.1 / 2.4
     - 11 / 9 / 8
     - −12.2 / −13.4 / −13.8
     - 19.2 / 20.9 / 22.3
     - −19.3 / −23.2 / −28.1
     - 6.4 / 6.4 / 6.4
     - 2.92 / 2.53 / 2.25
     - 0.51 / 0.44 / 0.36
   * - ff_hot_high
     - 1.8 / 2.1 / 2.4
     - 11 / 10 / 8
     - −11.2 / −14.7 / −12.4
     - 19.8 / 21.9 / 22.7
     - −17.7 / −21.3 / −22.8
     - 6.6 / 6.6 / 6.5
     - 2.86 / 2.47 / 2.19
     - 0.56 / 0.49 / 0.40
   * - ss_passives_low
     - 1.8 / 2.1 / 2.4
     - 11 / 9 / 8
     - −13.6 / −15.0 / −15.3
     - 18.6 / 20.5 / 22.1
     - −20.7 / −25.3 / −23.7
     - 6.2 / 6.4 / 6.5
     - 2.73 / 2.39 / 2.16
     - 0.41 / 0.35 / 0.29
   * - ff_passives_high
     - 1.8 / 2.1 / 2.4
     - 3 / 5 / 6
     - −13.7 / −15.1 / −13.3
     - 19.3 / 21.4 / 22.8
     - −21.3 / −28.8 / −25.2
     - 6.2 / 6.0 / 5.9
     - 2.64 / 2.29 / 2.04
     - 0.44 / 0.39 / 0.34

The supply current is 4.68 to 5.02 mA at tt and 7.65 mA at its worst
(ff_hot_high, 1.8 GHz band), and 2.40 mA in low gain at tt.

The common-gate reference (M1B off, loop open, RL off) at 2.1 GHz has gm1 of
19.5 mS at tt, close to 1/Rs. Its predicted NF is 3.41 dB at tt against 2.33 dB
for the feedback design, and it is higher at every corner (by 0.82 to 1.37 dB).
Eq. 7 gives 3.70 and 2.47 dB.

The 1.8 GHz band sets the margins: its worst Sdd11 half a step off is
−12.90 dB at tt and −11.21 dB at ff_hot_high, against budgets of −12 and −11 dB.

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

The op deck also runs with its M1 replica fed from the constant-gm reference
of ``lna`` as drawn (its diode, wide device, rppd, PMOS mirror and start-up,
with the sizes of the design file), which the engine models at the same corner
(DR12). The vbp leg keeps the bench's current.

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

The benches trim their tank at the corner they run at. The agreement decks
take the search out and run at the bench's own trim_code, the engine's code at
tt, so that both sides see the same capacitor.

Engine against ngspice (engine / ngspice), written to build/agreement/table.rst
by the test in the ``.ci/run`` of commit 3d6754f on a clean clone. "gm1 ref."
is gm1 with the bias from the reference.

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
     - 38.32 / 38.30
     - 38.32 / 38.42
     - 2.25 / 2.28
     - 3.31 / 3.33
     - −16.28 / −16.21
     - −19.42 / −19.55
   * - tt
     - wcs
     - 38.32 / 38.30
     - 36.60 / 36.69
     - 2.25 / 2.27
     - 3.31 / 3.32
     - −17.45 / −17.36
     - −18.52 / −18.67
   * - tt
     - bcs
     - 38.32 / 38.30
     - 40.36 / 40.39
     - 2.25 / 2.28
     - 3.32 / 3.33
     - −15.28 / −15.24
     - −20.31 / −20.41
   * - ss_hot
     - typ
     - 34.39 / 34.37
     - 33.97 / 34.10
     - 2.69 / 2.73
     - 3.97 / 3.99
     - −18.22 / −18.16
     - −16.15 / −16.22
   * - ss_hot
     - wcs
     - 34.39 / 34.37
     - 32.36 / 32.52
     - 2.69 / 2.72
     - 3.96 / 3.98
     - −17.92 / −18.07
     - −15.63 / −15.71
   * - ss_hot
     - bcs
     - 34.39 / 34.37
     - 35.83 / 35.89
     - 2.70 / 2.73
     - 3.97 / 3.99
     - −17.12 / −17.08
     - −16.66 / −16.71
   * - ff_cold
     - typ
     - 42.01 / 41.97
     - 41.22 / 41.22
     - 1.80 / 1.83
     - 2.65 / 2.67
     - −14.75 / −14.70
     - −23.59 / −23.87
   * - ff_cold
     - wcs
     - 42.01 / 41.97
     - 39.39 / 39.40
     - 1.80 / 1.83
     - 2.64 / 2.66
     - −15.80 / −15.71
     - −21.76 / −22.04
   * - ff_cold
     - bcs
     - 42.01 / 41.97
     - 43.35 / 43.31
     - 1.81 / 1.83
     - 2.65 / 2.67
     - −13.86 / −13.83
     - −25.68 / −25.96

Every figure is within its tolerance at all nine points, so the test lists no
miss. gm1 agrees within 0.5 %, NF within 0.04 dB and Sdd11 within 0.35 dB. On
the extracted block the layout model is held by the layout increments study
(Full block lna, Layout increments).

Known limits
------------

- The channel lengths of M1 (0.15 µm) and M2 (0.26 µm) and the gm/ID of M2
  are constants of the engine, not searched. While the engine was written, M1
  at 0.13 µm missed the worst-corner current budget at every finger count
  tried and M2 at 0.13 µm missed the open-input loop gain at ff_cold. Those
  runs used code that is not committed and their figures are not kept.
- The capacitance plan takes the off bits' plate capacitance as scaling with
  the MIM corner, which it does not, and the sized design's predictions use
  the drawn bits. The trim search absorbs the difference, and the codes stay
  inside the bank at every corner and crossing.
- LOOP_TARGET and NEUTRAL_RATIO are constants chosen from a scan of the model
  (Solve), not searched by the solver.
- The banks' wiring (BANK_WIRING, PLATE_WIRING, PLATE_FIXED) was measured on
  the first layout of lna, extracted in the working tree of commit 304f8d4
  with the layouts of lna_bias and lna_banks, and ``make parasitics`` holds it
  within 10 % of the extraction of the current lna (within 2.8 % on the tree
  of commit 5a85a77). The plate's coupling to
  its own output, about 0.6 % of the capacitor, is left out.
- The model has no series resistance of the wiring. On the extracted lna it
  shows as 0.12 and 0.13 dB of NF at tt in the 2.1 and 2.4 GHz bands and
  1.43 dB of low-gain Sdd11 at 2.1 GHz that the model leaves out (Full block
  lna, Layout increments).
- The reference's wide device and the body effect of M1 use first-order gmb
  corrections on tables taken at VSB = 0, and the leg switches' drop is taken
  without body effect. The agreement tests hold gm1 through the drawn
  reference within 5 % at nine points, and the replica and leg currents of
  ``lna`` at tt within 2 and 5 %.
- The tables hold 5 µm fingers only. A narrower finger carries less current
  per width (16 % less at 3 µm), so every device takes the finger count
  nearest to 5 µm a finger, and the logic and the small switches, whose
  current does not matter, are the only narrower ones. A wider finger carries
  more, so the legs of the 2.1 and 2.4 GHz bands (5.81 to 6.31 µm a finger)
  run 6 and 8 % above the engine's currents on the schematic at tt, listed
  misses of ``tests/test_agreement_lna.py`` (``make test`` on the tree of
  commit 5a85a77).
- ``make design`` took 75 s in the two-core ``.ci/run`` of the review of
  commit 5a85a77. The finger bisection assumes the current falls
  monotonically with width, below the widest M1 that leaves a capacitance
  plan.
- Halving M1, the fault first planned for s11_21_lo (DR7), is predicted to
  leave s11_21_lo at −9.91 dB at tt at the held code (``engine.predict_band``
  on the design of ``make design`` on the tree of commit 5a85a77). The engine
  test that holds the faulted figure above −9 dB is a listed miss. The study
  deck ``studies/review_dr7.sp`` holds the sizes of commit 26d52e0.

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
``tests/test_agreement_lna.py`` and ``tests/test_engine_block.py`` hold the
block's parts (Full block lna).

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
