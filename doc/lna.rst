Full block lna
==============

``lna`` is the block that a receiver instantiates. It holds ``lna_core``
(lna_core notes) and everything around it that the plan puts on chip, in two
cells. ``lna_bias`` holds the constant-gm bias generator with its start-up and
the band legs of the vbp replica, the gain-step and loop switches, the
isolation and decoupling and the gates of lg. ``lna_banks`` holds the fixed
tank capacitor C0, the band bank, the 4-bit trim bank, the load shunt RL and
the gates of band and att. Every device is a kit device (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim, rppd), and the engine sizes all of them; ``codtank
annotate`` writes them into ``xschem/lna_bias.sch`` and
``xschem/lna_banks.sch``, and signoff's rebuilt check holds each committed
schematic equal to the annotated one. signoff runs every bench on the
extracted ``lna``, driven through its pins: sp, op, noise, iip3, iip2, stab
and startup (the last four in Transient benches).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - in_p, in_n
     - RF input
     - 100 Ω differential source, DC return through the external chokes
   * - out_p, out_n
     - RF output
     - tank pins, external inductors to vdd
   * - band0, band1
     - CMOS input
     - 2·band1 + band0 = 0, 1, 2 for the 1.8, 2.1 and 2.4 GHz bands
   * - trim0 to trim3
     - CMOS input
     - tank trim code, trim0 the least bit
   * - lg
     - CMOS input
     - low gain with att high (M1B off, loop open, band legs off). lg alone,
       with att low, is the common-gate reference
   * - att
     - CMOS input
     - load shunt RL across the outputs, high in low gain
   * - vdd, vss
     - supply
     - 1.2 V, ground and substrate

Circuit
-------

Bias generator
~~~~~~~~~~~~~~

- The reference is a beta multiplier: a 20 µm diode MN_A and an 80 µm device
  MN_B with R_REF (rppd, 1 × 9.83 µm, 2.61 kΩ) in its source, both at
  L = 0.15 µm. A PMOS mirror (MP_A, MP_B, MP_R, 20 µm at L = 0.5 µm) feeds
  both branches and the M1 replica MN_R (10 µm, as M1's fingers). MN_R's gate
  drives vg1 through R_ISO_N (20 kΩ).
- The reference diode is twice the replica's width so that the band legs,
  which mirror it, come to fingers near 5 µm. A 3 µm finger carries about
  16 % less current per width than the tables' 5 µm finger.
- Start-up: MS_P (sg13_lv_pmos, 0.15/1 µm, gate on the reference's gate line)
  pulls the start node up while the reference is off, and MS_KICK then pulls
  the mirror's gate line down. MS_SENSE, a copy of MN_A, holds the start node
  near vss as soon as the reference runs, so MS_KICK is off by construction.
  The engine puts MS_KICK's current below 7 nA at every corner and crossing
  (1 % of the reference is the limit), and the op bench reads the start node
  at 2.5 to 8.1 mV at the three corners (Results on the schematic).
- vbp: the PMOS replica MP_REP (10 µm, L = 0.26 µm as M2) is fed by three
  NMOS legs that mirror MN_A, one on in every band, one more in the 1.8 and
  2.1 GHz bands and a third in the 1.8 GHz band alone (6.31, 11.62 and
  29.79 µm). Each leg has its switch in its source. MP_REP's gate drives vbp
  through R_ISO_P (20 kΩ). In low gain every leg is off and MP_LOOP pulls vbp
  to vdd.
- vg1b is fed from vg1 through MN_GAIN_PASS alone in high gain and pulled to
  vss by MN_GAIN_PULL in low gain (DR9). vg1 and vg1b each have 5.70 pF of
  cap_cmim to vss (ten times the M1A or M1B gate capacitance of both sides),
  and vbp has 1.19 pF to vdd (reactance at 1.8 GHz a hundredth of RB).

Tank capacitance and load shunt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- C0 is a cap_cmim from each output to vss. Each bank bit is a cap_cmim from
  each output to its own bottom plate, an NMOS switch between the two plates,
  and on each plate a small NMOS to vss gated by the same bit, so a plate has
  its DC path whenever its switch is on (SR1) and an off cell has no resistive
  loss (RV3).
- The switches are 147.6 µm per pF of their capacitor, which keeps Q = 30 at
  1.8 GHz at the corner of the largest on resistance times MIM capacitance
  (RV2).
- An off bit leaves its capacitor in series with its plate's own capacitance:
  the switch junction (10 % of the capacitor) and the plate's wiring, 7.2 %
  of the capacitor and 2.96 fF, measured on the layout of lna. The engine
  counts that as fixed capacitance, so each capacitor is drawn above the tank
  step it gives (by 25 % for the least trim bit and 19 % for the band bits).
- The band bits are set by the control logic from band0 and band1: the
  2.1 GHz bit is on in the 1.8 and 2.1 GHz bands, the 1.8 GHz bit in the
  1.8 GHz band. The trim pins drive the trim switches directly.
- RL is two rppd halves (1 × 3.43 µm, 956 Ω each) with an sg13_lv_pmos switch
  between them (12.91 µm, n-well at vdd, gate from the inverse of att, SR4).
  The switch is in the middle so that both outputs see the same off
  capacitance. Its on resistance is 157 Ω at tt, a tenth of RL at its slowest
  corner.

.. list-table:: Drawn tank capacitors, per side (from ``make design`` at commit 84eb406)
   :header-rows: 1

   * - Part
     - cap_cmim
     - Capacitance (typical)
     - Switch
   * - C0
     - 6.1 × 6.1 µm
     - 56.8 fF
     - none
   * - bit of the 1.8 and 2.1 GHz bands (CB_LOW)
     - 16.8 × 16.8 µm
     - 426.0 fF
     - 62.9 µm, 13 fingers
   * - bit of the 1.8 GHz band (CB_18)
     - 20.4 × 20.4 µm
     - 627.5 fF
     - 92.6 µm, 19 fingers
   * - trim0 to trim3 (CB_T0 to CB_T3)
     - 5.4, 7.5, 10.6, 14.9 µm square
     - 44.6, 85.6, 170.2, 335.4 fF
     - 6.6, 12.6, 25.1, 49.5 µm

Control logic
~~~~~~~~~~~~~

Three inverters give lgb, attb and the 2.1 GHz band bit from lg, att and
band1. Two-input NOR gates give the 1.8 GHz band bit (band0, band1) and the
2.1 GHz leg (band1, lg), and a three-input NOR gives the 1.8 GHz leg (band0,
band1, lg). Every gate is drawn from sg13_lv_nmos and sg13_lv_pmos at
L = 0.13 µm and sized for a 2 ns edge into the switch gates it drives at the
slowest corner; at these loads every gate comes to the least widths (0.5 µm
NMOS, 1 µm PMOS per series device).

Sizing
------

The engine (Design engine) solves the core and the block together:

- The drawn PMOS mirror of the reference moves its current over the corners,
  and the supply current at ff_hot_high sets the width of M1 (48 fingers a
  half, 7.65 mA against the 7.8 mA budget).
- The banks' off-state capacitance, their wiring and the RL switch take
  capacitance from the tank. With the plate wiring measured on the layout of
  ``lna``, the tank is 3.6 nH, which leaves C0 above its 50 fF with that M1.
  The effective fixed capacitance is 319 fF, of which 56.8 fF is drawn as C0.
- The wiring of ``lna_core`` that is not coupling grows with M1's width
  (Design engine, Drawn devices and layout model).

Layout
------

``make layout`` draws ``lna_core`` (lna_core notes), ``lna_bias`` and
``lna_banks``, each from its own device cells (``magic/devices_bias.tcl`` and
``magic/devices_banks.tcl``, with the sizing helpers of
``magic/device_sizes.tcl``) and klayout.db script (``codtank/layout/``), and
places them in ``lna`` (``codtank/layout/lna.py``). The floorplan is symmetric
about the core's axis:

- ``lna_core`` in the middle, its inputs at the bottom edge.
- ``lna_banks`` above it, 131 × 120 µm. The out_p and out_n buses on
  TopMetal1 continue the core's output straps upwards, every capacitor of the
  p side sits left of the axis and its mirror right of it, and each bit's
  switch and pull-downs sit on the axis. C0 is at the bottom, then the trim
  bits, the band bits, RL with its switch and the logic of band and att at
  the top, where the trim and att pins are.
- ``lna_bias`` below it, 147 × 132 µm: the PMOS row of the mirror and the
  replicas, the matched NMOS row (MS_SENSE, MN_A, MN_B, MN_R and the legs),
  the switches and the logic of lg, the isolation resistors and the two
  decoupling capacitors of vg1 and vg1b at the bottom, where the lg, band0
  and band1 pins are.
- vg1, vg1b, vbp, vdd and vss leave the bias block on columns at both sides
  of the core, so that the two signal sides see the same wiring. vg1 and vg1b
  meet the core's gate bars at its side edges, vss its guard ring, vdd its
  well ring from above, and vbp its bar between the two RB from above on
  Metal5 over the core's top edge. vdd and vss continue to the banks, and
  band0 and band1 run from the bias block's top edge up the left side to the
  banks.

signoff checks each of the four cells in DRC on the kit's full deck and in LVS
with pins and device sizes, and extracts them. In the ``.ci/run`` of commit
84eb406 the areas are 6 607 µm² (lna_core), 19 430 µm² (lna_bias),
15 759 µm² (lna_banks) and 50 236 µm² for ``lna``, 0.5 % above the stretch
row's 50 000 µm² (signoff/pending, codtank:stretch:area). The two decoupling
capacitors of 5.7 pF take 7 600 µm² of it.

The own checks run on ``lna`` too (``make guardring symmetry parasitics``):
the M1 row inside its closed p+ ring with dummies at both ends, the 24 p/n
items of the symmetry check, and the parasitic budgets and the layout model.
From that command on the tree of commit 5a85a77:

- the series resistance from each input pin to its M1 sources is 0.246 and
  0.245 Ω (at most 0.5 Ω);
- the output wiring to everything but the own input is 80.1 and 80.0 fF (at
  most 150 fF), with the 67.9 fF of M1 drain-to-source coupling beside it;
- the banks add 45.7 fF to each output's wiring against the model's 44.8 fF,
  and every bottom plate is within 3 % of the model.

Results on the schematic
------------------------

From ``make lna-benches`` on commit 84eb406 (``signoff sim`` of
signoff/lna_schematic.toml with ``--schematic``), beside the engine's
prediction without its layout model (``predictions_schematic`` in
build/design/lna.json of the same commit). Each pair is bench / engine, at tt
and at the code that each picks by the plan's rule at the band centre. The sp
and noise benches of that commit chose their code at the corner of the run,
so only tt is shown, where the code held from 27 °C and 1.2 V is the same.

.. list-table::
   :header-rows: 1

   * - Band
     - Code
     - S11 hi (dB)
     - S11 hi, half a step off (dB)
     - Gain hi (dB)
     - S11 lo (dB)
     - Step (dB)
     - NF (dB)
     - idd hi (mA)
   * - 1.8
     - 11 / 11
     - −14.36 / −14.42
     - −13.48 / −13.52
     - 18.98 / 18.96
     - −24.96 / −25.00
     - 5.97 / 6.01
     -
     - 5.04 / 5.02
   * - 2.1
     - 12 / 12
     - −12.72 / −13.02
     - −11.69 / −11.92
     - 20.71 / 20.63
     - −23.55 / −23.35
     - 6.09 / 6.15
     - 2.38 / 2.35
     - 4.81 / 4.79
   * - 2.4
     - 13 / 13
     - −9.82 / −10.00
     - −9.03 / −9.15
     - 21.99 / 21.92
     - −17.08 / −16.98
     - 5.78 / 5.90
     - 2.16 / 2.12
     - 4.70 / 4.68

- The bench and the engine pick the same code in every band, and agree
  within 0.3 dB in S11, 0.12 dB in the step, 0.08 dB in gain, 0.04 dB in NF
  and 0.4 % in supply current.
- The op bench, whose code does not move its DC state, draws at most 5.04,
  4.34 and 5.41 mA in high gain at tt, ss_hot and ff_cold (engine 5.02, 4.31
  and 5.41 mA), and 2.41, 2.08 and 2.57 mA in low gain (engine 2.40, 2.06 and
  2.57 mA). The start node sits at 4.5, 2.5 and 8.1 mV, so the start-up
  device is off.
- The common-gate reference (lg on, att off, 2.1 GHz band) is noisier than
  high gain by 1.06 dB (engine 1.08 dB).
- Run times at tt, one core each: sp 11 s, noise 7 s, op 2 s.

The schematic is not the block that the rows judge. It has none of the
layout's capacitance: about 68 fF a side of M1 drain-to-source coupling,
which CN (41 fF, 0.6 of it) is there to neutralise, and about 80 fF of
wiring at each output. So s11_24_hi misses −10 dB on the schematic (−9.82 dB),
because CN alone couples each output to the opposite input. The engine
predicts it, and with the layout model puts the worst S11 of every band, half
a step off included, at −12.9 dB at tt and −11.2 dB over the corners and
crossings.

Results on the extracted block
------------------------------

signoff's benches run on the extracted ``lna`` (parasitics "rc"), driven only
through its pins. Each band's code is chosen
at the band centre at 27 °C and 1.2 V with the corner's process, and held at
the corner's own temperature and supply (SR3). From ``signoff run
signoff/lna.toml`` in the ``.ci/run`` of commit 0f7a297 on a clean clone:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Code
     - S11 hi (dB)
     - S11 hi, half a step off (dB)
     - Gain hi (dB)
     - S11 lo (dB)
     - Step (dB)
     - NF (dB)
     - idd hi (mA)
     - idd lo (mA)
   * - tt
     - 1.8
     - 6
     - −14.46
     - −13.69
     - 18.38
     - −20.27
     - 5.74
     -
     - 5.07
     - 2.42
   * - tt
     - 2.1
     - 6
     - −16.24
     - −14.86
     - 20.27
     - −24.81
     - 5.92
     - 2.47
     - 4.83
     - 2.42
   * - tt
     - 2.4
     - 6
     - −15.72
     - −14.12
     - 21.59
     - −28.04
     - 5.99
     - 2.25
     - 4.70
     - 2.42
   * - ss_hot
     - 1.8
     - 2
     - −16.11
     - −15.42
     - 17.08
     - −18.95
     - 5.28
     -
     - 4.36
     - 2.08
   * - ss_hot
     - 2.1
     - 4
     - −20.41
     - −18.62
     - 19.23
     - −19.96
     - 5.31
     - 3.04
     - 4.17
     - 2.08
   * - ss_hot
     - 2.4
     - 5
     - −20.90
     - −18.45
     - 20.87
     - −18.42
     - 5.41
     - 2.78
     - 4.06
     - 2.08
   * - ff_cold
     - 1.8
     - 11
     - −13.31
     - −12.47
     - 19.58
     - −18.41
     - 6.41
     -
     - 5.45
     - 2.58
   * - ff_cold
     - 2.1
     - 9
     - −14.75
     - −13.33
     - 21.38
     - −21.13
     - 6.60
     - 1.97
     - 5.17
     - 2.58
   * - ff_cold
     - 2.4
     - 8
     - −15.01
     - −13.17
     - 22.71
     - −23.59
     - 6.40
     - 1.78
     - 5.01
     - 2.58

- Every row of the sp, op and noise benches is met at every corner. The worst
  S11 is −13.31 dB (1.8 GHz, ff_cold), the least gain 17.08 dB and the least
  step 5.28 dB (both 1.8 GHz, ss_hot), and the worst NF 3.04 dB (2.1 GHz,
  ss_hot).
- With the tank half a step off, the worst high-gain S11 is −12.47 dB (1.8 GHz,
  ff_cold).
- The supply current is largest in the 1.8 GHz band at every corner, 5.45 mA
  at ff_cold in high gain and 2.58 mA in low gain. It includes the bias
  generator's own current.
- The common-gate reference is noisier than high gain by 1.13, 1.41 and
  0.88 dB at tt, ss_hot and ff_cold.
- The extracted block picks code 6 at tt in every band, where the schematic
  picks 11 to 13, because the layout's capacitance tunes the tank down.

The 2.4 GHz band, which misses on the schematic, is matched on the extracted
block with 5 dB to spare, as the engine's layout model foresaw.

The ``.ci/run`` of commit c0d43d5 on a clean clone gave the same worst, least
and greatest figure of every sp, op and noise row (only those were compared),
with IIP3 met in every band by 1.02 dB at least and every IIP2 sample met
(Transient benches, Two-tone benches of lna). In the review of commit 5a85a77,
separate decks on the extracted netlists of its own CI run gave NF, S11 and
gain within 0.01 dB of signoff's figures, and IIP3 within 0.13 dB.

Crossings
~~~~~~~~~

The five crossings of the crossings configuration (ss_cold, ff_hot_low,
ff_hot_high, ss_passives_low and ff_passives_high) were run once on the
extracted ``lna``, outside CI, with::

    signoff sim signoff/crossings.toml op sp noise stab startup iip3 \
        --corner ss_cold,ff_hot_low,ff_hot_high,ss_passives_low,ff_passives_high \
        --samples 0 -j 6

on the layout built from commit 5f77f10 (unchanged since) with the benches of
commit c0d43d5, in 20 min 38 s. The three corners of the table are those of
the ``.ci/run`` of commit c0d43d5. ``--samples 0`` leaves out the iip2 row,
whose 40 samples the limits file puts at the typical corner only; the area
row needs no simulation.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - Worst over the crossings
     - Crossing
     - Worst over tt, ss_hot, ff_cold
     - Corner
   * - s11_18_hi
     - dB
     - −13.15
     - ff_hot_high
     - −13.31
     - ff_cold
   * - s11_21_hi
     - dB
     - −14.77
     - ff_hot_high
     - −14.75
     - ff_cold
   * - s11_24_hi
     - dB
     - −14.93
     - ss_passives_low
     - −15.01
     - ff_cold
   * - s11_18_lo
     - dB
     - −17.02
     - ss_cold
     - −18.41
     - ff_cold
   * - s11_21_lo
     - dB
     - −17.28
     - ss_cold
     - −19.96
     - ss_hot
   * - s11_24_lo
     - dB
     - −16.51
     - ss_cold
     - −18.42
     - ss_hot
   * - gain_18_hi
     - dB
     - 17.04
     - ss_cold
     - 17.08
     - ss_hot
   * - gain_21_hi
     - dB
     - 19.29
     - ss_cold
     - 19.23
     - ss_hot
   * - gain_24_hi
     - dB
     - 20.92
     - ss_cold
     - 20.87
     - ss_hot
   * - step_18
     - dB
     - 5.56
     - ss_cold
     - 5.28
     - ss_hot
   * - step_21
     - dB
     - 5.68
     - ss_cold
     - 5.31
     - ss_hot
   * - step_24
     - dB
     - 5.72
     - ff_hot_low
     - 5.41
     - ss_hot
   * - nf_21_hi
     - dB
     - 2.69
     - ff_hot_low
     - 3.04
     - ss_hot
   * - nf_cg_above_fb
     - dB
     - 1.02
     - ff_hot_high
     - 0.88
     - ff_cold
   * - iip3_18_hi
     - dBm
     - 0.37
     - ff_hot_high
     - −0.15
     - ff_cold
   * - iip3_21_hi
     - dBm
     - −3.21
     - ss_cold
     - −3.41
     - ff_cold
   * - iip3_24_hi
     - dBm
     - −8.02
     - ss_cold
     - −8.98
     - ff_cold
   * - idd_hi
     - mA
     - 7.76
     - ff_hot_high
     - 5.45
     - ff_cold
   * - idd_lo
     - mA
     - 3.69
     - ff_hot_high
     - 2.58
     - ff_cold
   * - stable
     - dB
     - −75.05
     - ff_hot_high
     - −71.59
     - ff_cold
   * - startup
     - 
     - 1.0000
     - ss_cold
     - 1.0000
     - ss_hot
   * - nf_24_hi (stretch)
     - dB
     - 2.43
     - ff_hot_low
     - 2.78
     - ss_hot

- Every row holds at every crossing; none needed mending.
- The supply current peaks at the fast, hot, high-supply crossing (SR2):
  7.76 mA in high gain against the row's 8 mA, 0.24 mA of margin, in the
  1.8 GHz band. At ss_cold the same row reads 2.78 mA: the constant-gm
  reference lowers the current where the devices are slow and cold.
- The least gain (17.04 dB) and the least IIP3 of the 2.1 and 2.4 GHz bands
  (−3.21 and −8.02 dBm) are at ss_cold, but stay above the corners' worst IIP3
  at ff_cold (−8.98 dBm).
- The kick's worst growth is −75.05 dB at ff_hot_high.
- The iip3 figures of the table come from the bench of commit c0d43d5, which
  stepped at 16 ps in every band. Since commit 3ce5822 the 1.8 and 2.1 GHz
  bands step at 25 ps, which moved them by +0.03 and −0.10 dB on the same
  netlist at tt (Transient benches, Steps and settling); the crossings were
  not run again.


Layout increments
-----------------

The engine predicts every figure of ``lna`` with and without its layout model
(Design engine, Drawn devices and layout model). The difference between the
two is what the engine expects the layout to add to the schematic, and we hold
it to the difference between the extracted ``lna`` and its schematic in the
same benches. Both are taken at tt and at the trim code that the sp bench picks
on the extracted block, which is 6 in every band. The schematic on its own
picks 11 to 13, so at code 6 it is tuned above the band, and the increments of
gain and S11 mostly measure how well the model retunes the tank.

``studies/layout_increments.py`` runs tb_lna_sp and tb_lna_noise in ngspice,
one thread a run, on the extracted netlist that it is given and on the
schematic netlist of ``lna``. The extracted sp bench runs first with its own
search. Every other run holds the code that it found in place of the search,
and checks that it printed that code. The engine's figures come from
``predict_band`` at the same codes, with and without the layout model. An
increment is the extracted figure minus the schematic one, or the figure with
the layout model minus the one without. S11 must agree within 1 dB, gain and
the step within 0.5 dB, and NF within 0.1 dB. The study fails when a setting
is outside its tolerance without being a listed miss, or when a listed miss
comes within.

The table is from the study run on the clean clone of commit 0f7a297 after
its ``.ci/run``, on the extracted netlist of that run's sp bench at tt
(build/signoff/lna/spec/sp/tt/cells.spice). It took 1 min 38 s.

.. list-table:: Layout increments at tt, trim codes 6 (1.8 GHz), 6 (2.1 GHz), 6 (2.4 GHz), ngspice on the tree of commit 0f7a297
   :header-rows: 1

   * - Setting
     - Schematic (dB)
     - Extracted (dB)
     - Extracted − schematic (dB)
     - Engine without (dB)
     - Engine with (dB)
     - With − without (dB)
     - Difference (dB)
     - Tolerance (dB)
     - Result
   * - s11_18_hi
     - −11.85
     - −14.46
     - −2.61
     - −11.84
     - −13.60
     - −1.76
     - +0.86
     - 1
     - within
   * - gain_18_hi
     - 16.21
     - 18.38
     - +2.17
     - 16.13
     - 18.78
     - +2.65
     - +0.48
     - 0.5
     - within
   * - s11_18_lo
     - −21.61
     - −20.27
     - +1.35
     - −21.65
     - −20.87
     - +0.78
     - −0.57
     - 1
     - within
   * - gain_18_lo
     - 11.08
     - 12.48
     - +1.40
     - 11.04
     - 12.67
     - +1.63
     - +0.22
     - 0.5
     - within
   * - step_18
     - 5.14
     - 5.74
     - +0.60
     - 5.09
     - 6.11
     - +1.02
     - +0.42
     - 0.5
     - within
   * - s11_21_hi
     - −11.89
     - −16.24
     - −4.35
     - −11.88
     - −15.28
     - −3.40
     - +0.95
     - 1
     - within
   * - gain_21_hi
     - 15.92
     - 20.27
     - +4.35
     - 15.78
     - 20.58
     - +4.81
     - +0.46
     - 0.5
     - within
   * - nf_21_hi
     - 2.36
     - 2.47
     - +0.12
     - 2.32
     - 2.32
     - +0.00
     - −0.12
     - 0.1
     - outside, listed
   * - s11_21_lo
     - −27.45
     - −24.81
     - +2.63
     - −27.44
     - −26.24
     - +1.20
     - −1.43
     - 1
     - outside, listed
   * - gain_21_lo
     - 11.28
     - 14.23
     - +2.95
     - 11.21
     - 14.37
     - +3.16
     - +0.22
     - 0.5
     - within
   * - step_21
     - 4.64
     - 5.92
     - +1.28
     - 4.57
     - 6.21
     - +1.64
     - +0.37
     - 0.5
     - within
   * - s11_24_hi
     - −11.52
     - −15.72
     - −4.20
     - −11.50
     - −14.93
     - −3.43
     - +0.77
     - 1
     - within
   * - gain_24_hi
     - 14.82
     - 21.59
     - +6.77
     - 14.64
     - 21.74
     - +7.10
     - +0.33
     - 0.5
     - within
   * - nf_24_hi
     - 2.12
     - 2.25
     - +0.13
     - 2.07
     - 2.08
     - +0.01
     - −0.12
     - 0.1
     - outside, listed
   * - s11_24_lo
     - −28.64
     - −28.04
     - +0.60
     - −28.42
     - −27.10
     - +1.31
     - +0.72
     - 1
     - within
   * - gain_24_lo
     - 10.72
     - 15.55
     - +4.83
     - 10.61
     - 15.62
     - +5.01
     - +0.17
     - 0.5
     - within
   * - step_24
     - 4.10
     - 5.99
     - +1.88
     - 4.03
     - 6.12
     - +2.09
     - +0.21
     - 0.5
     - within

Fourteen of the 17 settings are within their tolerance. The three outside are
listed misses, and all three come from the wiring resistance, which the layout
model leaves out:

- NF in the 2.1 and 2.4 GHz bands rises by 0.12 and 0.13 dB on the extracted
  block, and the engine puts it at +0.00 and +0.01 dB.
- Sdd11 in low gain in the 2.1 GHz band rises by 2.63 dB on the bench and by
  1.20 dB in the engine. At −25 to −27 dB this is a small error in the
  reflection coefficient, 0.057 on the bench against 0.049 in the engine.

On the C-only extraction of the same layout (``signoff sim`` with ``lna`` at
parasitics c) both NF increments are +0.01 dB, within 0.01 dB of the engine,
the low-gain Sdd11 increment at 2.1 GHz is +1.06 dB against the engine's
+1.20 dB, and every gain and step increment agrees within 0.08 dB. Four
scratch runs of the noise bench at code 6, each with one group of extracted
resistors set to 1 mΩ, took NF down by 0.06 dB for the M1 gate lines vg1 and
vg1b, by 0.03 to 0.04 dB for the outputs with the banks and for the inputs,
and up by 0.02 dB for vdd and vss, which we have not explained.

Two more results lean on the resistance:

- The engine's gain increment in high gain is 0.33 to 0.48 dB above the
  bench's, close to the 0.5 dB tolerance. On the C-only extraction the two
  agree within 0.06 dB.
- On the C-only extraction the engine's Sdd11 increment in high gain falls
  0.95, 1.46 and 1.49 dB short of the bench's in the three bands, so the
  extracted block is better matched than the model predicts. The resistance
  takes 0.1 to 0.7 dB of that back on the rc extraction. We have not found
  the cause of the shortfall.

The study's extracted runs print the same figures as ``signoff sim`` of the
same benches, all 57 sp figures within 5·10⁻⁷ dB and the noise figures within
5·10⁻⁶ dB.

``tests/test_layout_increments.py`` holds the judging to each tolerance just
inside and just past it in both senses, fails a missing, infinite or non-numeric
figure, an unknown kind of figure, a missing or garbled extracted netlist and
a bench with other cells, and reports an unlisted miss and a listed miss that
comes within. It checks the sign of the increments against a hand difference
of the printed Sdd11 of the 2.1 GHz band in high gain (−16.24085 dB extracted
minus −11.88770 dB schematic is −4.35315 dB), and runs the noise bench on the
schematic with codes 3 and 9 held, which it must print.

Supply-current check
--------------------

The op bench prints the supply current of every band in both gain modes, and
the rows idd_hi and idd_lo judge the largest of the three bands against 8 mA.
A fault that lowers the current passes them: with M1 halved the current falls
by 43 to 47 % and both rows are met. The own check ``codtank/checks/supply.py``
(``make supply``) holds each of the six settings at each corner of a run to
the engine's prediction for the same corner and setting (``predictions`` in
build/design/lna.json) within 5 %.

The corners are those of the configuration given (signoff/lna.toml unless
told, with the files that it includes), and each setting's figure is read from
spec/op/<corner>/run.log. The check ties these figures to signoff's own result
of the same run, so that a stale or mixed folder fails:

- the largest over the bands at each corner must equal that corner's idd_hi or
  idd_lo row in spec/values.csv;
- where report.json exists, its spec.idd_hi and spec.idd_lo must equal the
  largest over the corners.

A missing corner, setting, run.log, row or prediction fails, and so do an
unparsed or non-finite value and garbled JSON. Every comparison is printed.
``.ci/run`` runs ``make supply`` on build/signoff/lna after the sign-off run.
A fault runs in a copy of the project made before report.json exists, so
``make supply-op`` first runs ``signoff sim signoff/lna.toml op --out
build/supply_op`` at tt, ss_hot and ff_cold and then the check on that folder.

The extracted ``lna`` agrees with the engine within 1.34 % at every setting of
the three corners and the five crossings, and reads higher at all but one. We
set the tolerance to 5 %, a factor of 3.7 over the worst. The table is from
``signoff sim signoff/crossings.toml op --out build/supply_crossings`` on the
working tree of commit 9515ac6, whose design and layout are those of commit
5a85a77 (eight corners in 28 s on three cores). The low-gain current of the
three bands is the same within 0.06 µA, so it is given once. The check on the
folder of ``signoff run signoff/lna.toml`` of commit 5a85a77 reads the same
figures at tt, ss_hot and ff_cold and passes, worst +1.17 % (ss_hot, 2.1 GHz,
high gain).

================  ====================  ===========  =============  ==============
Corner            Setting               Engine (mA)  Measured (mA)  Difference (%)
================  ====================  ===========  =============  ==============
tt                1.8 GHz, high gain    5.020        5.069          +0.98
tt                2.1 GHz, high gain    4.786        4.832          +0.97
tt                2.4 GHz, high gain    4.680        4.698          +0.40
tt                every band, low gain  2.399        2.415          +0.65
ss_hot            1.8 GHz, high gain    4.307        4.357          +1.17
ss_hot            2.1 GHz, high gain    4.118        4.166          +1.17
ss_hot            2.4 GHz, high gain    4.031        4.059          +0.67
ss_hot            every band, low gain  2.063        2.081          +0.89
ff_cold           1.8 GHz, high gain    5.408        5.446          +0.69
ff_cold           2.1 GHz, high gain    5.132        5.169          +0.72
ff_cold           2.4 GHz, high gain    5.008        5.011          +0.06
ff_cold           every band, low gain  2.570        2.580          +0.37
ss_cold           1.8 GHz, high gain    2.755        2.775          +0.74
ss_cold           2.1 GHz, high gain    2.632        2.653          +0.78
ss_cold           2.4 GHz, high gain    2.578        2.585          +0.30
ss_cold           every band, low gain  1.318        1.322          +0.31
ff_hot_low        1.8 GHz, high gain    6.832        6.916          +1.23
ff_hot_low        2.1 GHz, high gain    6.507        6.586          +1.22
ff_hot_low        2.4 GHz, high gain    6.357        6.395          +0.61
ff_hot_low        every band, low gain  3.271        3.300          +0.88
ff_hot_high       1.8 GHz, high gain    7.654        7.755          +1.33
ff_hot_high       2.1 GHz, high gain    7.272        7.367          +1.32
ff_hot_high       2.4 GHz, high gain    7.097        7.142          +0.63
ff_hot_high       every band, low gain  3.652        3.688          +0.99
ss_passives_low   1.8 GHz, high gain    4.513        4.534          +0.45
ss_passives_low   2.1 GHz, high gain    4.313        4.332          +0.44
ss_passives_low   2.4 GHz, high gain    4.222        4.218          −0.10
ss_passives_low   every band, low gain  2.165        2.168          +0.14
ff_passives_high  1.8 GHz, high gain    5.317        5.389          +1.34
ff_passives_high  2.1 GHz, high gain    5.054        5.121          +1.33
ff_passives_high  2.4 GHz, high gain    4.935        4.970          +0.72
ff_passives_high  every band, low gain  2.530        2.554          +0.96
================  ====================  ===========  =============  ==============

With tests/faults/m1_halved.patch applied in a scratch copy of commit 9515ac6
and ``make layout``, ``make supply-op`` fails at all 18 settings, from −43.0 %
(ff_cold, 1.8 GHz, high gain) to −47.4 % (ff_cold, low gain). At tt the
block draws 2.846 mA in the 1.8 GHz band in high gain against the engine's
5.020 mA. The replica sets the gate voltage of M1 and not its current, so the M1 current
halves with the width: on the schematic at tt each tank inductor carries
1.160 mA against 2.265 mA. ``signoff sim signoff/lna.toml sp`` of the same copy
gives gain_18_hi of 14.07 dB at ss_hot against the row's 15 dB (15.70 dB at tt
and 16.46 dB at ff_cold), and the low-gain S11 rows miss as well, worst
−8.07 dB (1.8 GHz, ss_hot). On the clean tree ``make supply-op`` passes and the
sp bench gives 17.08 dB at ss_hot. signoff/lna.toml enters the fault on
nf_21_hi, on gain_18_hi and on this check (m1_halved, m1_halved_gain and
m1_halved_supply).

The check itself takes under 0.1 s. The fault on the check runs the op bench
at three corners twice, in the clean copy and in the faulted one, 18 s and
13 s on two cores (25 s and 18 s of CPU time). The fault on gain_18_hi runs
the sp bench at three corners, 124 s on two cores (185 s of CPU time). The
two faults add about 230 s of CPU time to the sign-off run. With
``taskset -c 5,6,7 signoff run signoff/lna.toml --only faults`` on the tree of
commit 9515ac6, all 13 faults were caught, the new ones by gain_18_hi
(14.07 dB at ss_hot) and by the check's failing line.

``tests/test_supply.py`` holds the tolerance just inside and just past it on
the high and the low side, the worst setting in both orders, and the ties with
the largest band and the largest corner in every position. A values.csv or a
report.json that disagrees fails, as does every missing or garbled input of
the list above. It runs the op bench on the schematic of ``lna`` at tt as its
own deck, lets the check read its run.log, and holds the reported current of
the 1.8 GHz band in high gain to the sum of the branch currents of a second,
DC-only simulation of the same block within 0.02 % (5.039 mA at commit
9515ac6).

Tests
-----

- ``tests/test_agreement_lna.py`` runs the sp, op and noise benches of
  ``lna`` on the schematic at tt and holds the engine to them: the trim code
  of every band equal, the replica current within 2 %, each band's leg current
  and the supply current of every setting within 5 %, and, at the benches'
  own codes, NF within 0.15 dB, S11 within 2 dB where below −10 dB and the
  step within 0.5 dB. It also holds the start-up device's current below 1 % of
  the reference in every band. The legs of the 2.1 and 2.4 GHz bands are
  listed misses, because their fingers of 5.81 to 6.31 µm carry more current
  per width than the tables' 5 µm finger (34.75 and 13.34 µA against the
  engine's 32.66 and 12.30 µA, ``make test`` on the tree of commit 5a85a77).
- ``tests/test_engine_block.py`` holds the bank model to the slowest corner
  and the high MIM corner in either order, Q = 30 at 1.8 GHz and the plan's
  2.3 Ω per 1.3 pF, the RL switch's share, the band legs against their target
  currents and against targets that do not fall, a capacitance between codes
  (refused), the bits of a code, the control logic's least widths and its
  growth past them, and the start-up's off state.
- ``tests/test_bench_values.py`` holds the values that every bench carries
  by hand (tank and choke L, trim capacitance and step, bias currents) to the
  design file within 0.05 %.
- ``tests/test_benches_lna.py`` holds that each bench drives ``lna`` only
  through its pins, that the trim and band levels follow every code, and that
  a trim search that finds no gain ends the run before any figure.

Start-up study
--------------

The reference of ``lna`` starts on the supply ramp without its start-up path.
With MS_KICK's drain moved from ref_p to vss, in the schematic and in the
device table of the layout alike, DRC and LVS pass and the startup bench read
startup_ratio = 1.000 at tt, ss_hot and ff_cold. The study below asks whether
the reference's zero-current state holds anywhere without the kick, above all
at the slow and cold corners, where leakage is least.

``studies/startup_study.py`` runs the block as drawn and the block with
MS_KICK's drain on vss (the study moves that terminal in the netlist) at every
corner of the limits file and every crossing, each with the kit's
cornerMOSlv, cornerRES and cornerCAP libraries of the corner, its temperature
and its vdd. The block sees the tank, choke and terminations of the startup
bench, in high gain in the 1.8 GHz band at trim code 15. There are four runs
of each:

- forced, DC: the supply and the pins stand at their levels, and ``.ic``
  holds ref_n at 0 V and ref_p at vdd through the initial operating point
  (without uic), so every other node starts consistent with that state. The
  lines are let go at t = 0;
- forced, uic: the same ``.ic`` with uic, as in the case, so every other
  node starts at 0 V with the supply up;
- sweep: ``.dc`` of vdd from 0 V to the corner's vdd in 5 mV steps, with the
  pins following vdd;
- ramp: the bench's ramp of vdd and the pins from 0 in 1 µs.

Each transient runs for 50 µs at a 10 ns step, and again for 20 ms at a 1 µs
step where its current has not reached 95 % of the .op current by 50 µs. Each
cell of the tables gives the time from which the supply current stays above
95 % of the .op current of the block as drawn, and the current at 6 µs, where
the bench reads. The sweep column gives the current at 0.6 V. The schematic
table comes from ``make startup-study`` on commit 05c2d5c (183 CPU-s on one
core). The extracted table comes from::

    build/venv/bin/python studies/startup_study.py --netlist build/studies/lna_extracted.spice \
        --output build/studies/startup_extracted --jobs 2 --report studies/startup_study_extracted.txt

on the same commit, where lna_extracted.spice is the cells.spice of
``signoff sim signoff/lna.toml startup --corner tt`` (30 CPU-minutes, 15 min
on two cores). Both reports are committed as studies/startup_study.txt and
studies/startup_study_extracted.txt, with the currents at 0.3 to 1.0 V and
the CPU time of each run.

.. list-table:: Schematic of lna (currents in mA)
   :header-rows: 1

   * - Corner
     - MS_KICK
     - .op
     - Forced, DC
     - Forced, uic
     - Sweep at 0.6 V
     - Ramp
   * - tt
     - yes
     - 5.039
     - 1.26 µs, 5.037
     - 1.29 µs, 5.039
     - 1.490
     - 1.85 µs, 5.039
   * - tt
     - no
     - 5.039
     - 8.51 µs, 0.0004691
     - 1.31 µs, 5.039
     - 1.490
     - 1.85 µs, 5.039
   * - ss_hot
     - yes
     - 4.337
     - 1.57 µs, 4.341
     - 1.6 µs, 4.337
     - 1.376
     - 2.16 µs, 4.337
   * - ss_hot
     - no
     - 4.337
     - 5.54 µs, 4.28
     - 1.63 µs, 4.337
     - 1.376
     - 2.16 µs, 4.337
   * - ff_cold
     - yes
     - 5.407
     - 0.994 µs, 5.409
     - 1.04 µs, 5.407
     - 1.489
     - 1.58 µs, 5.407
   * - ff_cold
     - no
     - 5.407
     - 25.6 µs, 0.0006952
     - 1.06 µs, 5.407
     - 1.489
     - 1.61 µs, 5.407
   * - ss_cold
     - yes
     - 2.768
     - 1.73 µs, 2.771
     - 1.84 µs, 2.768
     - 0.345
     - 2.59 µs, 2.768
   * - ss_cold
     - no
     - 2.768
     - 1.29 ms, 0.00002054
     - 4.76 µs, 2.763
     - 0.345
     - 2.69 µs, 2.768
   * - ff_hot_low
     - yes
     - 6.863
     - 0.972 µs, 6.867
     - 0.966 µs, 6.863
     - 2.839
     - 1.39 µs, 6.863
   * - ff_hot_low
     - no
     - 6.863
     - 1.13 µs, 6.863
     - 0.968 µs, 6.863
     - 2.839
     - 1.39 µs, 6.863
   * - ff_hot_high
     - yes
     - 7.686
     - 0.955 µs, 7.685
     - 0.95 µs, 7.686
     - 2.839
     - 1.34 µs, 7.686
   * - ff_hot_high
     - no
     - 7.686
     - 1.1 µs, 7.686
     - 0.951 µs, 7.686
     - 2.839
     - 1.34 µs, 7.686
   * - ss_passives_low
     - yes
     - 4.516
     - 1.09 µs, 4.514
     - 1.13 µs, 4.516
     - 1.017
     - 1.8 µs, 4.516
   * - ss_passives_low
     - no
     - 4.516
     - 64.7 µs, 0.0000886
     - 1.23 µs, 4.516
     - 1.017
     - 1.81 µs, 4.516
   * - ff_passives_high
     - yes
     - 5.348
     - 1.45 µs, 5.348
     - 1.47 µs, 5.348
     - 1.872
     - 1.93 µs, 5.348
   * - ff_passives_high
     - no
     - 5.348
     - 2.82 µs, 5.348
     - 1.48 µs, 5.348
     - 1.872
     - 1.93 µs, 5.348

.. list-table:: Extracted lna (currents in mA)
   :header-rows: 1

   * - Corner
     - MS_KICK
     - .op
     - Forced, DC
     - Forced, uic
     - Sweep at 0.6 V
     - Ramp
   * - tt
     - yes
     - 5.069
     - 1.32 µs, 5.069
     - 1.33 µs, 5.069
     - 1.483
     - 1.88 µs, 5.069
   * - tt
     - no
     - 5.069
     - 11 µs, 0.0003547
     - 1.38 µs, 5.069
     - 1.483
     - 1.88 µs, 5.069
   * - ss_hot
     - yes
     - 4.357
     - 1.63 µs, 4.359
     - 1.65 µs, 4.357
     - 1.370
     - 2.2 µs, 4.357
   * - ss_hot
     - no
     - 4.357
     - 6.84 µs, 2.394
     - 1.71 µs, 4.357
     - 1.370
     - 2.2 µs, 4.357
   * - ff_cold
     - yes
     - 5.446
     - 1.03 µs, 5.445
     - 1.08 µs, 5.446
     - 1.481
     - 1.63 µs, 5.446
   * - ff_cold
     - no
     - 5.446
     - 37.5 µs, 0.0005212
     - 1.13 µs, 5.446
     - 1.481
     - 1.63 µs, 5.446
   * - ss_cold
     - yes
     - 2.775
     - 1.77 µs, 2.776
     - 1.9 µs, 2.775
     - 0.311
     - 2.7 µs, 2.775
   * - ss_cold
     - no
     - 2.775
     - 2.08 ms, 0.00001531
     - 8.89 µs, 0.00004055
     - 0.311
     - 2.74 µs, 2.775
   * - ff_hot_low
     - yes
     - 6.916
     - 1.01 µs, 6.916
     - 1 µs, 6.916
     - 2.833
     - 1.41 µs, 6.916
   * - ff_hot_low
     - no
     - 6.915
     - 1.22 µs, 6.915
     - 1.01 µs, 6.915
     - 2.833
     - 1.41 µs, 6.915
   * - ff_hot_high
     - yes
     - 7.755
     - 0.991 µs, 7.755
     - 0.981 µs, 7.755
     - 2.833
     - 1.34 µs, 7.755
   * - ff_hot_high
     - no
     - 7.755
     - 1.19 µs, 7.755
     - 0.985 µs, 7.755
     - 2.833
     - 1.34 µs, 7.755
   * - ss_passives_low
     - yes
     - 4.534
     - 1.14 µs, 4.535
     - 1.17 µs, 4.533
     - 1.016
     - 1.84 µs, 4.534
   * - ss_passives_low
     - no
     - 4.534
     - 89.5 µs, 0.00006814
     - 1.41 µs, 4.534
     - 1.016
     - 1.84 µs, 4.534
   * - ff_passives_high
     - yes
     - 5.389
     - 1.5 µs, 5.389
     - 1.52 µs, 5.389
     - 1.868
     - 1.96 µs, 5.389
   * - ff_passives_high
     - no
     - 5.389
     - 3.31 µs, 5.389
     - 1.53 µs, 5.389
     - 1.868
     - 1.96 µs, 5.389

We read the tables as follows:

- With the kick, the block reaches 95 % of its .op current 0.96 to 1.77 µs
  after it is let go from the forced state and 1.34 to 2.70 µs after the
  start of the ramp, at every corner, on the schematic and on the extracted
  block.
- Without the kick, the forced state holds past the bench's 6 µs wherever
  leakage is small. On the extracted block the reference waits 11 µs at tt,
  37.5 µs at ff_cold, 89.5 µs at ss_passives_low and 2.08 ms at ss_cold, and
  reaches only 2.39 mA (0.55 of its .op) at 6 µs at ss_hot. The schematic
  starts sooner at every corner, but still after 6 µs at tt, ff_cold,
  ss_passives_low and ss_cold. At the fast, hot crossings and at
  ff_passives_high it starts by itself within 1.1 to 3.3 µs.
- The uic state of the case is not the zero-current state. Every other node
  starts at 0 V under a supply that is up, the block draws 13.7 to 20.2 mA at
  t = 0, and the reference then starts without the kick within 1.71 µs at
  every corner but ss_cold (4.8 µs on the schematic, 8.9 µs on the
  extracted block).
- The sweep reads the same current with and without the kick at every
  corner, within 0.02 % (1.49 mA at 0.6 V at tt on the schematic, as in the
  case). Each
  point of a DC sweep starts from the last, and from 0 V on the reference
  carries its subthreshold current, so the sweep follows the running state
  and cannot show the zero-current one.
- The ramp starts the reference by itself. With and without the kick the
  times agree within 0.1 µs at every corner, so the ramp of the bench cannot
  see the kick, which is why the case read 1.000.

The zero-current state therefore holds without the kick for longer than the
bench's window at tt and ff_cold on the schematic, at all three CI corners on
the extracted block, and for milliseconds at ss_cold. The models need the
start-up path, so it is kept. As the case requires, the startup bench now
also starts from that state: its last transient lets the reference go from
the forced DC state above, and startup_ratio is the one of the two ratios,
ramp and forced, that lies farther from 1 (bench notes, Startup bench of
lna). signoff writes the bench's ``.ic`` and the read-back of the gate lines
as x1.x2_ref_n and x1.x2_ref_p on the extracted block, and the rc
extraction's other pieces of those nets follow through the initial operating
point. The forced state draws 0.39, 0.41 and 0.62 µA from the supply at tt,
ss_hot and ff_cold, against 4.36 to 5.45 mA at the .op, so the ``.ic``
reaches the nets.

The case is kept as the fault kick_disconnected, whose patch is
tests/faults/kick_disconnected.patch. It fails spec:startup and is built with
``make netlist layout``. The table comes from ``signoff sim signoff/lna.toml
startup --corner C``, one core a run, on commit be76781 for the block as
drawn and on a copy of commit 05c2d5c with the patch applied and ``make
netlist layout`` run for the block without the kick. The two commits differ
in the study script only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Block
     - startup_ramp_ratio
     - startup_forced_ratio
     - startup_ratio
     - CPU time
   * - tt
     - as drawn
     - 1.0000000
     - 1.0000000
     - 1.0000000
     - 96 s
   * - tt
     - without kick
     - 1.0000000
     - 0.0000703
     - 0.0000703
     - 89 s
   * - ss_hot
     - as drawn
     - 0.9999989
     - 0.9999998
     - 0.9999989
     - 96 s
   * - ss_hot
     - without kick
     - 0.9999990
     - 0.6966
     - 0.6966
     - 92 s
   * - ff_cold
     - as drawn
     - 1.0000001
     - 1.0000000
     - 1.0000001
     - 101 s
   * - ff_cold
     - without kick
     - 1.0000000
     - 0.0000958
     - 0.0000958
     - 86 s

The clean block holds the row at all three corners, and the block without
the kick misses it at all three. At ss_hot the catch rests on the 6 µs
window, because the reference without the kick is already rising there.
At the crossing ss_cold the extracted block as drawn reads 0.9999906 after
the ramp and 0.9999992 after the forced state (``signoff sim
signoff/crossings.toml startup --corner ss_cold`` on commit a77b47c, 93 s),
so the forced run holds at the slowest start as well.

``signoff run`` with ``--only faults`` of a scratch configuration that holds
the lna cell, this bench and the kick_disconnected fault alone passes the
fault on two cores: caught by spec:startup at tt, with all three corners
outside (364 s, 542 CPU-s). That copy of commit 05c2d5c had newer file times
than its build folder, so the fault's build also remade the Python
environment and every netlist and device.

The CPU times are those of ``signoff sim``, with the extraction. ngspice
alone takes 88.9 to 91.0 s at tt for the bench of commit 05c2d5c against
77.5 to 78.8 s for that of commit 5a85a77 (two runs each on the extracted
block), so the forced run adds about 12 s a corner. With the three runs of the fault,
about 90 s each, CI gains about 5 CPU-minutes, some 2.5 minutes on two
cores.

Known limits:

- The forced state is the one zero-current state of the two gate lines. A
  state in which only part of the block is off is not forced.
- The time the reference takes to leave that state without the kick
  follows the subthreshold leakage of the models, which no run here checks.
- The study's block without the kick on the extracted netlist moves one
  terminal of the extracted netlist. The layout with the patch applied was
  run at the three CI corners only.
