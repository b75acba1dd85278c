Full block lna
==============

``lna`` is the block that a receiver instantiates. It holds ``lna_core``
(doc/lna_core.rst) and everything around it that the plan puts on chip, in two
cells. ``lna_bias`` holds the constant-gm bias generator with its start-up and
the band legs of the vbp replica, the gain-step and loop switches, the
isolation and decoupling and the gates of lg. ``lna_banks`` holds the fixed
tank capacitor C0, the band bank, the 4-bit trim bank, the load shunt RL and
the gates of band and att. Every device is a kit device (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim, rppd), and the engine sizes all of them; ``codtank
annotate`` writes them into ``xschem/lna_bias.sch`` and
``xschem/lna_banks.sch``, and signoff's rebuilt check holds each committed
schematic equal to the annotated one. The layout of ``lna`` is not drawn yet,
so its benches run on the schematic only.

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
     - low gain: M1B off, loop open, band legs off
   * - att
     - CMOS input
     - load shunt RL across the outputs
   * - vdd, vss
     - supply
     - 1.2 V, ground and substrate

Circuit
-------

Bias generator
~~~~~~~~~~~~~~

- The reference is a beta multiplier: a 20 µm diode MN_A and an 80 µm device
  MN_B with R_REF (rppd, 1 × 9.98 µm, 2.65 kΩ) in its source, both at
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
  at 2.5 to 8.2 mV at the three corners.
- vbp: the PMOS replica MP_REP (10 µm, L = 0.26 µm as M2) is fed by three
  NMOS legs that mirror MN_A, one on in every band, one more in the 1.8 and
  2.1 GHz bands and a third in the 1.8 GHz band alone (5.72, 10.70 and
  27.25 µm). Each leg has its switch in its source. MP_REP's gate drives vbp
  through R_ISO_P (20 kΩ). In low gain every leg is off and MP_LOOP pulls vbp
  to vdd.
- vg1b is fed from vg1 through MN_GAIN_PASS alone in high gain and pulled to
  vss by MN_GAIN_PULL in low gain (DR9). vg1 and vg1b each have 5.93 pF of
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
- An off bit leaves its capacitor in series with its plate's own capacitance
  (the switch junction, 13 % of the capacitor with the estimated plate
  wiring). The engine counts that as fixed capacitance, so each capacitor is
  drawn 13 % above the tank step it gives.
- The band bits are set by the control logic from band0 and band1: the
  2.1 GHz bit is on in the 1.8 and 2.1 GHz bands, the 1.8 GHz bit in the
  1.8 GHz band. The trim pins drive the trim switches directly.
- RL is two rppd halves (1 × 3.54 µm, 983 Ω each) with an sg13_lv_pmos switch
  between them (12.55 µm, n-well at vdd, gate from the inverse of att, SR4).
  The switch is in the middle so that both outputs see the same off
  capacitance. Its on resistance is 162 Ω at tt, a tenth of RL at its slowest
  corner.

.. list-table:: Drawn tank capacitors, per side (from ``make design`` at commit a8b0b89)
   :header-rows: 1

   * - Part
     - cap_cmim
     - Capacitance (typical)
     - Switch
   * - C0
     - 7.0 × 7.0 µm
     - 74.6 fF
     - none
   * - bit of the 1.8 and 2.1 GHz bands (CB_LOW)
     - 16.0 × 16.0 µm
     - 386.6 fF
     - 57.0 µm, 11 fingers
   * - bit of the 1.8 GHz band (CB_18)
     - 19.5 × 19.5 µm
     - 573.5 fF
     - 84.6 µm, 17 fingers
   * - trim0 to trim3 (CB_T0 to CB_T3)
     - 5.0, 7.1, 10.0, 14.2 µm square
     - 38.3, 76.8, 151.6, 304.7 fF
     - 5.7, 11.3, 22.4, 45.0 µm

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

The engine (doc/engine.rst) solves the core and the block together. The new
parts changed the core:

- The drawn PMOS mirror of the reference moves its current more over the
  corners than the exact mirror of the first engine did. The supply current
  at ff_hot_high then pushed M1 from 42 to 50 fingers a half (7.78 mA against
  the 7.8 mA budget), and the reference fell from 33.0 to 25.4 µA at tt.
- The choke moved from 8.2 to 10 nH, CN from 36.8 to 43.0 fF (it follows M1's
  width), and RL from 2.02 to 2.13 kΩ.
- The banks' off-state capacitance, their estimated wiring (40 fF an output)
  and the RL switch took capacitance from C0. The effective fixed capacitance
  fell from 364 to 254 fF, of which 74.6 fF is drawn as C0.
- The wiring of lna_core that is not coupling now grows with M1's width
  (doc/engine.rst), because the 50-finger rows carried 37.3 and 33.8 fF at the
  input and output against 32.4 and 30.2 fF at 42 fingers.
- The tank stayed at 3.8 nH, the trim step at 33.3 fF and M2 at 20 µm.

The lna_core benches follow: their bench capacitor is the plan's capacitance
at each code plus the 40 fF of bank wiring and the RL switch's off
capacitance, so that the core sees the tank that ``lna`` gives it.

Results on the schematic
------------------------

From ``make lna-benches`` on commit a8b0b89 (``signoff sim`` of
signoff/lna_schematic.toml with ``--schematic``), beside the engine's
prediction without its layout model (``predictions_schematic`` in
build/design/lna.json of the same commit). Each pair is bench / engine, each
at the code that it picks by the plan's rule at the band centre. NF is printed
for the 2.1 and 2.4 GHz bands only.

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
   * - tt
     - 1.8
     - 10 / 11
     - −15.49 / −13.47
     - −14.31 / −12.66
     - 19.23 / 19.56
     - −25.58 / −26.92
     - 6.23 / 5.98
     -
     - 5.13 / 5.11
   * - tt
     - 2.1
     - 11 / 11
     - −13.10 / −13.29
     - −11.89 / −12.02
     - 21.05 / 21.00
     - −22.85 / −22.68
     - 6.25 / 6.32
     - 2.28 / 2.25
     - 4.90 / 4.90
   * - tt
     - 2.4
     - 12 / 12
     - −9.26 / −9.50
     - −8.52 / −8.67
     - 22.52 / 22.44
     - −16.31 / −16.28
     - 5.74 / 5.93
     - 2.07 / 2.03
     - 4.80 / 4.80
   * - ss_hot
     - 1.8
     - 6 / 7
     - −17.49 / −15.35
     - −16.36 / −14.58
     - 17.92 / 18.21
     - −19.96 / −20.18
     - 5.66 / 5.37
     -
     - 4.41 / 4.39
   * - ss_hot
     - 2.1
     - 9 / 9
     - −12.56 / −12.72
     - −11.83 / −11.95
     - 20.07 / 20.03
     - −18.47 / −18.24
     - 5.39 / 5.46
     - 2.82 / 2.79
     - 4.24 / 4.21
   * - ss_hot
     - 2.4
     - 10 / 10
     - −10.32 / −10.57
     - −9.57 / −9.74
     - 21.29 / 21.19
     - −14.32 / −14.19
     - 5.52 / 5.67
     - 2.58 / 2.54
     - 4.15 / 4.13
   * - ff_cold
     - 1.8
     - 15 / 15
     - −13.80 / −13.90
     - −12.64 / −12.70
     - 20.41 / 20.37
     - −22.75 / −22.80
     - 6.99 / 6.96
     -
     - 5.49 / 5.50
   * - ff_cold
     - 2.1
     - 15 / 15
     - −10.49 / −10.58
     - −9.60 / −9.65
     - 22.52 / 22.49
     - −21.34 / −21.25
     - 6.69 / 6.81
     - 1.81 / 1.78
     - 5.24 / 5.25
   * - ff_cold
     - 2.4
     - 14 / 14
     - −8.81 / −9.05
     - −7.95 / −8.09
     - 23.47 / 23.39
     - −17.12 / −17.15
     - 6.49 / 6.71
     - 1.62 / 1.59
     - 5.12 / 5.13

- Low gain draws 2.47, 2.13 and 2.63 mA at tt, ss_hot and ff_cold (engine
  2.47, 2.12 and 2.64 mA), the same in every band.
- The common-gate reference (lg on, att off, 2.1 GHz band) is noisier than
  high gain by 1.03, 1.31 and 0.78 dB at the three corners (engine 1.04, 1.33
  and 0.79 dB).
- With the tank half a step off, the least step is 5.35, 5.17 and 6.04 dB
  and the least high-gain gain 19.00, 17.72 and 20.12 dB.
- The start node sits at 4.6, 2.5 and 8.2 mV, so the start-up device is off.
- Run times at tt, one core each: sp 11 s, noise 7 s, op 2 s.

Where the bench and the engine pick the same code, they agree within 0.25 dB
in S11, 0.22 dB in the step, 0.1 dB in gain, 0.04 dB in NF and 1 % in supply
current. In the 1.8 GHz band at tt and ss_hot the codes differ by one. The
gains of the two neighbouring codes at the band centre differ there by a few
thousandths of a dB on the schematic, and the engine's gain curve over the
codes sits about a tenth of a code higher than the bench's in every band, so a
few fF decide the pick. At the bench's own code the engine's S11, step and NF
are inside the tolerances of tests/test_agreement_lna.py.

The schematic is not the block that the rows judge. It has none of the
layout's capacitance: about 71 fF a side of M1 drain-to-source coupling,
which CN (43 fF, 0.6 of it) is there to neutralise, and about 70 fF of
wiring at each output. Two results follow, and the engine predicts both:

- s11_24_hi misses −10 dB on the schematic at tt and ff_cold (−9.26 and
  −8.81 dB), because CN alone couples each output to the opposite input.
  With the layout model the engine puts the worst S11 of every band, half a
  step off included, at −12.7 dB at tt and −11.3 dB over the corners and
  crossings.
- The trim reaches codes 14 and 15 at ff_cold, because the plan centres the
  codes on the tank with its wiring.

The rows of the limits file are judged on the extracted ``lna`` once it is
drawn and its benches move to it, and stay on ``lna_core`` until then.

Tests
-----

- ``tests/test_agreement_lna.py`` runs the sp, op and noise benches of
  ``lna`` on the schematic at tt and holds the engine to them: the trim code
  of every band equal, the replica current within 2 %, each band's leg current
  and the supply current of every setting within 5 %, and, at the benches'
  own codes, NF within 0.15 dB, S11 within 2 dB where below −10 dB and the
  step within 0.5 dB. It also holds the start-up device's current below 1 % of
  the reference in every band. The trim code of the 1.8 GHz band is a listed
  miss (the near tie above).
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
