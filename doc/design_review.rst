Design review
=============

The block is the fully differential shunt positive-feedback common-gate LNA of
"A 0.13 μm CMOS Front-End, for DCS1800/UMTS/802.11b-g With Multiband Positive
Feedback Low-Noise Amplifier" (Sections II and III.A), sized for IHP SG13G2 as
set out in codtank architecture. It is built as ``lna`` from the cells
``lna_core``, ``lna_bias`` and ``lna_banks``, and signoff runs every bench on
the extracted ``lna`` at tt, ss_hot and ff_cold, driven through its pins.

Design review of the LNA plan worked failing cases through the plan before any
design work, and the plan was changed where a case showed a fault. A second
review, made by reading the plan and the specification without simulation,
added four cases, and three later reviews follow. We keep every case with its
identifier and the figure names used by the benches. Each "Covered by" cell
names the row, bench, test or study that covers the case today, with the run
of every figure, and a case that is still open names its row in
signoff/pending.

.. list-table:: Findings of Design review of the LNA plan
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - At tt, low gain as first planned (M1B off, loop open) stepped the gain
       by only 3.8, 4.4 and 4.8 dB in the three bands. The hand-run deck gave
       20.1 dB against 15.5 dB at 2.10 GHz, a step of 4.6 dB (3.7 dB at
       2.025 GHz). The output conductance of M1 (gm·ro ≈ 28) loads a tank of
       about 300 Ω, and turning M1B off only halves that load.
     - serious
     - Low gain also switches the differential rppd shunt RL (pin att) across
       the tank pins. The engine sizes RL from its nodal model, gds included,
       for at least 6 dB at every band edge. The common-gate reference keeps
       RL off. The switch must be a PMOS (SR4).
     - step_18, step_21 and step_24 of the sp bench on the extracted ``lna``,
       least 5.28 dB against 5 dB (1.8 GHz, ss_hot, CI of 0f7a297).
       ``tests/test_agreement_lna.py`` holds the engine's step within 0.5 dB of
       the sp bench on the schematic at tt.
   * - DR2
     - With the locked series-R tank and capacitive tuning, Rp is about 257,
       333 and 449 Ω, so a single gm2 puts gm2·Rp anywhere from 0.38 to 0.68.
       At tt s11_24_hi reads −7.6 to −8.1 dB and gain_18_hi 16.3 to 17.1 dB
       before the bank and corner allowances. With the input open, the loop
       gain reaches 0.82 at the highest code, low MIM and ff_cold.
     - serious
     - The band select also sets the M2 bias current, which holds gm2·Rp near
       0.5 in each band. The engine solves gm1, gm2 per band, L and the
       capacitances over all bands and corners at once. L is the largest that
       the smallest capacitance at 2.44 GHz allows.
     - ``tests/test_engine.py`` holds gm2·Rp inside its budget (0.2 to 0.55
       around 0.35 since ER1) in every band at tt, and the solved design has
       0.27 to 0.43. The s11 and gain rows of every band run on the extracted
       ``lna``, and the stab bench covers every band and trim code (DR13).
   * - DR3
     - Eight codes spanning three bands and ±10 % MIM give a step of about
       0.24 pF and leave up to ±85 MHz at 2.4 GHz. With ±0.12 pF of residual
       at tt, s11_21_hi is −8.8 dB and s11_24_hi −7.0 dB. With a code grid
       straddling 2.14 GHz, the largest-gain rule picked the code at −9.5 dB
       over the one at −12.6 dB.
     - serious
     - A coarse band bank is selected by band0 and band1, and a 4-bit trim
       bank with a step of about 40 fF leaves at most ±20 MHz in every band.
       The S11 and gain budgets carry that residual.
     - ``tests/test_bands.py`` and ``tests/test_engine.py`` hold the band
       search on a code grid straddling the band centre, on a synthetic tank
       and on the engine's own tank. The s11 rows of every band run on the
       extracted ``lna`` at the held code and half a trim step off (SR3). The
       largest-gain rule picks the code nearest in capacitance, which just
       below the midpoint between two codes is not the one nearest in frequency
       (a listed miss of the band-search tests).
   * - DR4
     - A lumped series R of 2π·2.1 GHz·L/30 is 44 Ω for the 100 nH choke of
       the hand run. With the gate voltage held, M1 falls from 3.29 to 1.28 mA
       per side, gm1 drops by 30 % or more and S11 fails.
     - serious
     - The locked choke is a parallel loss resistance at 2.1 GHz (choke_q),
       a 1 Ω DC resistance (choke_rdc_ohm) and 50 fF across it
       (choke_cpar_ff). The engine puts the DC drop into the operating point
       and picks the smallest choke that holds S11. Every source and port is
       AC-coupled in the same way.
     - idd_hi_ma and idd_lo_ma from the op bench of the extracted ``lna``, at
       most 5.45 mA (CI of 0f7a297). The engine chose a 10 nH choke.
       ``tests/test_agreement.py`` holds its gm1 against the .op of the
       annotated schematic within 5 % at nine points, and found it within 0.1 %
       (CI of 3d6754f).
   * - DR5
     - Tones at the 2.4 GHz band centre (2441.75 and 2451.75 MHz) in a 100 ns
       window leak −64.7 dBc of their negative-frequency images into the IM3
       bin. The IM3 is about −59 dBc, so IIP3 reads 2 to 3 dB wrong against a
       4 dB margin.
     - serious
     - The tones sit on a 10 MHz grid (1.84, 2.14 and 2.44 GHz, each with a
       second tone 10 MHz above). The post-processing refuses a record in
       which any tone or product is not a whole number of cycles.
     - The iip3 bench of ``lna`` puts its tones on this grid in 100 ns windows.
       ``tests/test_twotone.py`` and ``tests/test_twotone_lna.py`` hold the
       post-processing on synthetic records of a known cubic term (within 0.1
       dB), and its refusal of records off the grid, short, unevenly sampled or
       outside their band.
   * - DR6
     - On the plan's numbers tt draws 7.18 mA and the fast corner 8.18 mA.
       The constant-gm reference holds gm1 against temperature, so the current
       peaks at the ff_hot_low crossing at about 9.2 mA in all (4.28 mA per
       side).
     - serious
     - M1 is sized for the worst crossing (about 390 µm per side at 2.9 mA at
       tt). The budget is 6.6 mA at tt and 7.8 mA at the worst corner or
       crossing, computed from the sized design. SR2 adds a crossing at
       1.26 V.
     - The engine sizes M1 for both current budgets over every corner and
       crossing with the bias generator modelled: 5.02 mA at tt and 7.65 mA at
       ff_hot_high, with 480 µm of M1 per side at L = 0.15 µm (``make design``
       at 84eb406). The extracted ``lna`` draws at most 5.45 mA at the three
       corners (CI of 0f7a297) and 7.76 mA at ff_hot_high (Full block lna,
       Crossings).
   * - DR7
     - Halving M1 raises the high-gain Zin by only about 1.6 times. With
       gm2 = 0.75 mS, s11_21_hi reads −12.0 dB and the fault passes.
     - serious
     - The plan first named s11_21_lo for the fault (ER5). On ``lna`` the
       high-gain s11 rows stay met with M1 halved, since gm1 sits above 1/Rs
       and half of M1 lands on the other side of 50 Ω. The fault has three
       entries: nf_21_hi, gain_18_hi and the supply-current check (LR2).
     - The [[fault]] m1_halved draws all four M1 halves at 24 fingers in place
       of 48, rebuilds the layout and must fail nf_21_hi; m1_halved_gain and
       m1_halved_supply, the same patch, must fail gain_18_hi and ``make
       supply-op``. In the review of commit 5a85a77 the faulted, extracted
       ``lna`` kept every high-gain s11 row at tt and ss_hot (−11.4 dB at
       worst) and read nf_21_hi of 4.558 dB (0.058 dB past its limit) at
       ss_hot. ``signoff sim signoff/lna.toml sp`` on a faulted copy of commit
       9515ac6 read gain_18_hi of 14.07 dB at ss_hot (0.93 dB past its limit)
       and low-gain s11 rows past their limit at ss_hot, worst s11_18_lo at
       −8.07 dB; no fault entry is on those rows. The engine test that holds
       the faulted s11_21_lo above −9 dB is a listed miss (−9.9 dB at tt).
   * - DR8
     - The bench runs, samples and fault copies are independent, so two cores
       take four times as long as eight, not twice. The 25 minutes first
       planned becomes about 68 minutes.
     - serious
     - The budget is 60 minutes on two cores. The benches use the shortest
       exact windows and keep the M2 gate coupling (RB·CC) to a few ns. Where
       the budget is exceeded, the costliest run is made cheaper, never its
       samples, corners, bands or settings.
     - The stage times that .ci/run prints. ``taskset -c 0,1 bash .ci/run``
       on a clean clone, with nothing else running, took 61 min 22 s at
       commit 3ce5822 and 64 min 3 s at commit a2f74db (signoff 3002 s and
       3418 s), after the trim searches of the sp, noise and stab benches,
       the iip3 steps of two bands and the tests were made cheaper (Transient
       benches, Two-tone benches of lna, Time). signoff/pending
       keeps the case open as codtank:ci:time. RB·CC is about 3 ns (7.49 kΩ
       rppd, 0.40 pF cmim).
   * - DR9
     - The low-gain pull-down held vg1b at vss, and a resistor from the
       replica gate to vg1b drew about VGS/R (24 µA of 110 µA at 20 kΩ). M1A
       then dropped by 22 %.
     - minor
     - vg1b is fed from vg1 through the gain-step switch alone.
     - idd_lo_ma from the op bench of the extracted ``lna``, 2.08 to 2.58 mA
       (CI of 0f7a297), and ``tests/test_agreement_lna.py``, which holds the
       engine's supply current of every setting within 5 % of the schematic at
       tt.
   * - DR10
     - At tt a diode replica carries 1/1.60 (NMOS) and 1/1.67 (PMOS) of the
       current density of M1 and M2 at a drain voltage of 1.2 V.
     - minor
     - The engine takes the mirror ratio from the tables at the real drain
       voltages.
     - ``tests/test_agreement_lna.py`` holds the replica current within 2 % and
       each band's leg current within 5 % of the schematic at tt. The 2.1 and
       2.4 GHz legs, with fingers of 5.81 to 6.31 µm, are listed misses at
       34.75 and 13.34 µA against the engine's 32.66 and 12.30 µA (``make
       test`` on the tree of 5a85a77).
   * - DR11
     - At the kit's overdrive (0.064 V, θ = 1.6 V⁻¹) the paper's eq. 8 gives
       +2.9 dBm, where the hand run shows −5.4 dBm.
     - minor
     - The engine reports the closed form beside the two-tone figures, and no
       budget rests on it. The IIP3 budget comes from two-tone runs in every
       band and corner.
     - The iip3 rows of all three bands on the extracted ``lna``, least margin
       1.02 dB (2.4 GHz, ff_cold, CI of c0d43d5). At 2.1 GHz they read −0.85,
       1.57 and −3.41 dBm at tt, ss_hot and ff_cold, where eq. 8 gives −19.1,
       −18.4 and −6.1 dBm (design file of ``make design`` on the tree of
       5a85a77).
   * - DR12
     - The rppd corners move gm1 by −9 % and +11 % through the constant-gm
       reference, more than the 5 % agreement allows if the engine leaves the
       reference out.
     - minor
     - The engine models the reference with its rppd corner. Where it still
       misses 5 %, the miss is listed.
     - ``tests/test_agreement.py``, test_gm1 on gm1_reference_ms: the op bench
       fed from a reference of kit devices with the drawn rppd, at tt, ss_hot
       and ff_cold with cornerRES at typ, wcs and bcs. In the CI of 3d6754f the
       rppd corners moved gm1 by −4.5 % and +5.1 % at tt, and the engine was
       within 0.5 % at all nine points.
   * - DR13
     - The largest loop gain is at the highest band with trim code 0, low MIM
       and the fast corner, not at 2.1 GHz where the stability budget was
       first taken.
     - minor
     - The stab bench covers every band and trim code with the input open.
     - The stable row (growth_db) at every corner. The stab bench of the
       extracted ``lna`` checks the tank admittance at all 48 band and trim
       codes and kicks the worst code of each band. Code 0 and ff_cold are the
       worst, as the case says, but the worst band is 1.8 GHz, 15 dB worse than
       2.4 GHz at ff_cold. growth_db is −90.1, −107.8 and −71.6 dB at tt,
       ss_hot and ff_cold (``signoff sim`` of the bench of 203d4ad, Transient
       benches, Stab bench of lna).

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 32 8 26 16 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - SR1
     - Each bank switch joins two MIM bottom plates, and nothing else sets
       their DC level. With band 0 selected and vdd ramped from 0, the outputs
       rise to 1.2 V and the floating plates follow to about 1 V. The switch
       then sees VGS ≈ 0.2 V and stays off until junction leakage (about
       1 pA) discharges the plates, around a second later. Meanwhile the tank
       sits far above 1.8 GHz. A later change to band 0 fails in the same way.
       The .op solution puts the plates near 0 V, so the sp, noise, iip3 and
       stab benches all pass.
     - serious
     - Every bank bottom plate gets a DC path to vss through a high-value
       rppd or a small NMOS.
     - The startup bench of the extracted ``lna``, which rings the tank at
       code 15 of the 1.8 GHz band after the supply ramp and after a change
       from the 2.4 GHz band, and ends in an error when either ring lies
       above the 1.84 GHz band centre.
     - Built. Every bit's plates have a small NMOS pull-down (MD_*) gated by
       the bit. The extracted ``lna`` rings at 1.65 to 1.79 GHz after the ramp
       and the band change at the corners and at ss_cold (``signoff sim`` of
       the bench of 02a478c). The study sr1_plate_path shows the schematic
       without the pull-downs of bit 18 ringing at 2.07 GHz, and that its own
       .op also holds the plates up (1.10 V, gate leakage), so the .op does not
       put the plates near 0 V as the case assumed.
   * - SR2
     - The worst-current crossing (fast, hot, low rppd) runs at 1.14 V,
       although vdd may reach 1.26 V. With gds of about 1.5 mS per side, the
       extra 0.12 V adds about 0.18 mA per side, so 7.8 mA becomes 8.16 mA
       against the 8 mA limit. The op bench also names no band, while M2
       draws most in band 0 (gm2 of 1.9 mS against 1.1 mS in band 2).
     - serious
     - A crossing at mos_ff, 85 °C, 1.26 V and rppd bcs is added, and M1 is
       sized for it. idd_hi_ma and idd_lo_ma are reported as the largest
       value over the three bands.
     - That crossing of the op bench on the full block.
     - Built. The op bench of the extracted ``lna`` reports idd_hi_ma and
       idd_lo_ma as the largest over the three bands, with the bias generator's
       own current (5.45 mA at ff_cold, 1.8 GHz band, CI of 0f7a297). At
       ff_hot_high it draws 7.76 mA in high gain, 0.24 mA inside the row (Full
       block lna, Crossings).
   * - SR3
     - The sp bench picks the trim code again at each corner's own temperature
       and supply, so each row sees only the residual of one capacitance
       value. At 2.44 GHz a 40 fF step in 1.7 pF moves the tank by 29 MHz,
       and other dice sit up to 14 MHz off, with drift on top. With
       gm1 = 40 mS, gm2·Rp = 0.5, Rp = 450 Ω and L = 2.5 nH, S11 is −15.3 dB
       at 42 MHz offset and −13.1 dB at 62 MHz. A block reading −11 dB in
       every corner passes, while dice between codes reach about −9 dB.
     - serious
     - Each process corner's code is chosen at 27 °C and 1.2 V and then held
       at that corner's temperature and supply. The worst S11, gain and step
       are also reported with the tank detuned by half a trim step each way.
     - The s11, gain and step rows of the sp bench with the held code, and
       the figures with the detuned tank, printed and judged by no row.
     - Built. The sp and noise benches of the extracted ``lna`` choose each
       band's code at 27 °C and 1.2 V and hold it at the corner. With the
       tank half a step off, the worst high-gain S11 over the bands and
       corners is −12.47 dB (1.8 GHz, ff_cold, CI of 0f7a297), and −13.17 dB
       or better in the 2.4 GHz band of the case.
   * - SR4
     - The case holds as stated. The external inductors hold out_p and out_n
       at vdd, so the source and drain of an NMOS switch across them sit at
       1.2 V. With att asserted its gate is also at 1.2 V, VGS = 0 and the
       switch stays off in every corner. RL never loads the tank, and low
       gain falls back to the 3 to 5 dB step of DR1.
     - serious
     - The RL switch is an sg13_lv_pmos with its n-well at vdd and its gate
       driven by the inverse of att. Its off capacitance is carried in the
       tank budget.
     - step_18, step_21 and step_24 at every corner on the extracted ``lna``,
       least 5.28 dB (CI of 0f7a297).
     - Built in ``lna_banks``. The study deck review_sr4 (tt) shows the case: a
       20 µm sg13_lv_nmos with its channel held at 1.2 V by the tank inductors
       and its gate at 1.2 V has 8.4 GΩ of channel resistance, against 31.5 Ω
       with its channel at ground.

The plan changed after the engine's ``lna_core`` was extracted. The cases
found on the changed plan are kept below.

.. list-table:: Cases of the review of the changed plan
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - ER1
     - The extracted ``lna_core`` of commit 1b27ed8 held 122 fF between each
       input and its own output, 99 fF of it in the strips of the generated
       M1 devices. The drain moves in phase with the source at about 13 times
       its amplitude, so the input saw about 1.4 pF of negative capacitance.
       s11_21_hi was met (−11.65 dB at tt) only because the bench's fixed tank
       capacitor left the resonance 110 MHz below the band. With the capacitor
       lowered to centre it, the worst in-band Sdd11 was −9.5 to −7.5 dB at tt
       and down to −6.2 dB at ff_cold. The engine held Sdd11 at the band
       centres only and read it 0.7 to 0.9 dB better than ngspice on the
       schematic.
     - serious
     - The engine models the coupling in proportion to the M1 width, the
       rest of the wiring, and the devices as Magic extracts them, from the
       project's own extraction. Its nodal model takes the source and drain
       charges of M1 as PSP reports them, which was the cause of the Sdd11
       offset. A MIM capacitor CN from each input to the opposite output
       neutralises 0.6 of the coupling, the loop target is 0.35, and S11 is
       budgeted at every band edge, at every corner and crossing, with the
       tank at the code the trim rule picks and half a step off. The layout
       moves the drain straps off the source straps (the strap part fell from
       22 to 4.6 fF a side). The benches trim their tank by the plan's rule.
     - The s11 rows of every band on the extracted ``lna``, worst −13.31 dB and
       −12.47 dB half a step off (1.8 GHz, ff_cold, CI of 0f7a297), −13.15 dB
       over the crossings. ``make parasitics`` holds the layout model within 10
       % of the extraction, and the layout increments study holds the model
       against the extracted block (Full block lna, Layout increments).
   * - ER3
     - The extracted ``lna_core`` of commit 1b27ed8 was not a mirror image.
       in_n carried 8.5 fF more wiring than in_p and coupled 28.5 fF to vg1b
       against 18.3 fF, because the vg1b bus ran over M1A_n but not over
       M1A_p. Sdd11 and the Zin-based S11 of the same deck differed by
       0.15 dB at every corner. A symmetry rule on totals alone would pass an
       imbalance of the input-to-output coupling that reaches the input
       multiplied by the stage gain.
     - medium
     - Both gate buses run pin to pin, every p/n pair of the wiring is
       mirrored, and the pins of the inputs and of the shared nets sit
       mirrored or on the axis. The own check ``make symmetry`` holds totals
       within 2 fF or 2 %, couplings to the shared nets within 2 fF or 10 %
       (the larger of each), and every coupling between two signal nets
       within the smaller of 0.5 fF and 1 % of its mirror.
     - ``make symmetry`` on ``lna_core`` and ``lna`` in CI, its tests (a 0.6 fF
       same-side imbalance with every total inside 2 % fails) and the [[fault]]
       vg1b_bus_one_sided. On the tree of 5a85a77 the worst item is the
       cross-side coupling from output to input, 1.023 against 1.029 fF, within
       its 1 %.
   * - ER5
     - A second M1-halved entry on s11_21_lo could not fail: the remaining
       half of M1A keeps each side near 74 Ω in low gain.
     - low
     - No entry on s11_21_lo. The fault's entries are on nf_21_hi, gain_18_hi
       and the supply-current check (DR7, LR2).
     - The [[fault]] m1_halved and its two copies (DR7).


The plan changed again around the bias generator, the banks and the switches
of the full block ``lna``. One reviewer who had no part in it got the
requirements and the plan only, and worked cases by hand and in short ngspice
decks on devices sized from the plan, since ``lna`` had no sizes yet. Each
deck is kept in studies/ and runs with ``make studies``.

.. list-table:: Cases of the review of the full block's plan
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RV1
     - A constant-gm reference with the textbook one-device start-up (a
       diode-connected NMOS from the PMOS gate line to the NMOS gate line)
       never turns off at the fast corners. At ff_cold its branch carries
       8.15 µA against 5.41 µA for the same reference kicked once without
       it (1.51 times), 1.54 times at ff_hot_high. startup_ratio would not
       see it, because the .op holds the same wrong state (study
       review_rv1).
     - medium
     - The start-up of ``lna`` forces its own off state. A weak
       sg13_lv_pmos source (0.15/1 µm, gated by the reference's own gate
       line) pulls the start node up, and a sense device, a copy of the
       reference diode, pulls it down as soon as the reference runs. The
       start-up device on the mirror's gate sees the start node as its gate.
       The engine reports that device's current at every corner and holds
       it below 1 % of the reference (at most 6 nA, at ff_hot_high).
     - ``tests/test_agreement_lna.py`` (the start-up device's current in the
       schematic at tt, every band), the op bench of ``lna``, which prints the
       start node in every setting, and the startup bench of the extracted
       ``lna`` at the three corners and at ss_cold (Transient benches, Startup
       bench of lna).
   * - RV2
     - A bank switch sized at the nominal capacitance (177 µm for 2.27 Ω a
       side at 1.3 pF) leaves Q = 26.6 at ss_hot with cap_wcs (1.43 pF a
       side) at 1.84 GHz. 200 µm gives 29.9 (study review_rv2).
     - low
     - The engine sizes every bank switch for Q = 30 at 1.8 GHz at the corner
       of the largest on resistance times MIM capacitance, 147.6 µm of
       switch per pF of drawn capacitor.
     - The gain rows of the 1.8 GHz band, least 17.08 dB at ss_hot (CI of
       0f7a297), and the engine's bank model, which takes each switch's on
       resistance from the tables at the corner.
   * - RV3
     - With an rppd of about 12 kΩ as the bottom-plate DC path, an off
       1.3 pF cell at ss_hot and 2.44 GHz leaves 119 fF a side at Q = 24.6,
       about 3 % of Rp in the 2.4 GHz band (study review_rv3).
     - low
     - Each bottom plate is pulled to vss by a small NMOS gated by its own
       bit. A plate has its DC path whenever its switch is on, which is the
       state that SR1 fails in, and an off cell carries no resistive path at
       all, so it adds no loss.
     - The sp bench of ``lna`` in every band, and the startup bench, which
       rings the tank after a change from the 2.4 GHz band (SR1).
   * - RV4
     - A band leg whose drain sits at vbp while its diode sits at VGS
       carries −18 % to +23 % of its tt ratio over the corners at
       L = 0.13 µm (0.85 at ss_cold, 1.28 at ff_hot_high; study
       review_rv4).
     - low
     - The engine computes every leg's current at the replica's gate
       voltage and with its switch's drop, at every corner, and the loop
       budget (gm2·Rp at most 0.7 with the input open) holds over them. The
       legs stay at the reference diode's length; the reviewer found no
       failing row at 0.13 µm, and longer legs would not mirror the diode.
     - ``tests/test_agreement_lna.py`` (the leg current of each band within 5 %
       at tt, with the 2.1 and 2.4 GHz legs as listed misses, DR10), and the
       loop_worst budget of the engine at every corner and crossing.
   * - RV5
     - If L is the largest that the smallest capacitance at 2.44 GHz allows
       and the device capacitance is low (0.52 pF assumed), L comes to
       6.81 nH and a 40 fF trim step moves the tank 58.5 MHz at 2.4 GHz,
       ±29 MHz of residual (study review_rv5).
     - medium
     - No change: the engine already sets the trim step from the ±20 MHz
       residual at every corner (TRIM_RESIDUAL in its capacitance plan), so
       a larger L gets a smaller step. On ``lna`` the step is 35.15 fF at
       3.6 nH.
     - The engine's capacitance plan, and the s11 rows detuned by half a
       step.

The review of the signed-off ``lna`` (the ``.ci/run`` of commit 5a85a77)
recomputed the noise, S11, gain and IIP3 figures with its own decks, and left
the cases below. The figures of each cell name their runs.

.. list-table:: Cases of the review of the signed-off lna
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - LR1
     - MS_KICK's drain moved from ref_p to vss, in the schematic and the
       layout alike, passes DRC, LVS and the startup row at every corner
       (1.000), because the reference starts on the supply ramp without the
       kick. Let go from its zero-current state with the supply up, the
       extracted block without the kick waits for leakage: 11 µs at tt,
       6.8 µs at ss_hot, 37.5 µs at ff_cold and 2.1 ms at ss_cold, against
       1.0 to 1.8 µs with it (Full block lna, Start-up study).
     - medium
     - The start-up path is kept. The startup bench also lets the reference
       go from a forced zero-current state with the supply up, and its
       startup_ratio is the ratio of the two runs farther from 1.
     - The row startup at tt, ss_hot and ff_cold, and the [[fault]]
       kick_disconnected, which it catches at all three (7.0·10⁻⁵ at tt, 0.697
       at ss_hot, in the ``.ci/run`` of commit 3ce5822).
   * - LR2
     - m1_halved was caught by nf_21_hi alone, at ss_hot, by 0.058 dB
       (4.558 dB against 4.5 dB). A better NF would lose the catch. The
       supply rows do not see it, since the current falls: 2.85 mA against
       5.07 mA at tt.
     - serious
     - The fault gets two more entries: gain_18_hi (m1_halved_gain) and the
       own supply-current check, ``make supply-op`` (m1_halved_supply), which
       holds each of the six settings at each corner to the engine's
       prediction within 5 %. The extracted ``lna`` agrees with the engine
       within 1.34 % at the three corners and the five crossings (``signoff
       sim signoff/crossings.toml op`` on the tree of commit 9515ac6). The
       patch's comment now says that the current halves with the width.
     - The faults m1_halved, m1_halved_gain and m1_halved_supply. On a faulted
       copy of commit 9515ac6, gain_18_hi read 14.07 dB at ss_hot (0.93 dB
       past its limit) and the check failed at all 18 settings, by −43.0 to
       −47.4 % (Full block lna, Supply-current check). In the ``.ci/run`` of
       commit 3ce5822 the three entries failed as they must: nf_21_hi 4.558 dB
       and gain_18_hi 14.07 dB at ss_hot, and the check at all 18 settings
       (worst −47.4 %, ff_cold, low gain).
   * - LR3
     - The trim searches took a code only if it beat the best gain by 1 ppm.
       At ff_cold in the 1.8 GHz band codes 10 and 11 tie within a few ppm,
       and each fresh extraction picked either: one of five iip3 runs took 10,
       moving IIP3 by 0.08 dB.
     - medium
     - Every bench search and the engine's band search keep the lower code
       within a gain ratio of 10⁻³. Thirty fresh extractions move a code's
       centre gain by at most 3.6·10⁻⁵ (studies/trim_ties.py on commit
       0012e33), and every search step of the study lies at least 10⁻³ from
       its threshold.
     - The study's report studies/trim_ties.txt (every run took the same
       codes), tests/test_bands.py and tests/test_benches_lna.py (two codes
       0.99 and 1.01 ties apart, the better gain on either code), and the
       bench notes (Two-tone benches of lna, Trim ties). The study must be
       run again after a change of the design or the layout.
   * - LR4
     - The ports table named lg alone as low gain. With att low, lg gives the
       common-gate reference, whose step missed 5 dB in a later session's run.
     - medium
     - The table gives low gain as lg and att high.
     - None.

Two more faults were found while ``lna`` was sized, and are kept here.

- The legs that mirror the reference first came to 3 µm for the
  2.4 GHz band. A 3 µm finger carries about 16 % less current per width than
  the tables' 5 µm finger (ngspice at tt, VGS 0.4175 V, VDS 0.777 V), and a
  10 mV drop across the leg switch cost about as much again, so the band legs
  ran 19 to 28 % below the engine's currents on the schematic. The reference diode is now twice the
  replicas' width, so that every leg comes to fingers near 5 µm, every device
  of the block takes the finger count nearest to 5 µm a finger, and the leg
  switches drop 2 mV, which the engine carries.
- The first engine reference took its PMOS mirror as exact. With the drawn
  mirror the replica ran 25 % above the engine's figure at tt. The engine now
  models the mirror, each copy at its own drain voltage, and
  tests/test_agreement.py feeds the M1 replica of the op bench from the
  reference of ``lna`` as drawn.
