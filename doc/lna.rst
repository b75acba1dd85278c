Full block lna
==============

``lna`` is the block that a receiver instantiates. It holds ``lna_core``
(doc/lna_core.rst) and everything around it that the plan puts on chip: the
constant-gm bias generator with its start-up and the band legs of the vbp
replica, the gain-step and loop switches, the fixed tank capacitor C0, the
band bank, the 4-bit trim bank, the load shunt RL and the control logic.
Every device is a kit device (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd),
and the engine sizes all of them; ``codtank annotate --cell lna`` writes them
into ``xschem/lna.sch``, and signoff's rebuilt check holds the committed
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
  MN_B with R_REF (rppd, 1 × 9.99 µm, 2.65 kΩ) in its source, both at
  L = 0.15 µm. A PMOS mirror (MP_A, MP_B, MP_R, 10 µm at L = 0.5 µm) feeds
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
  2.1 GHz bands and a third in the 1.8 GHz band alone (5.72, 10.72 and
  27.33 µm). Each leg has its switch in its source. MP_REP's gate drives vbp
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

.. list-table:: Drawn tank capacitors, per side (from ``make design`` at commit 96e228d)
   :header-rows: 1

   * - Part
     - cap_cmim
     - Capacitance (typical)
     - Switch
   * - C0
     - 7.2 × 7.2 µm
     - 78.9 fF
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
  fell from 364 to 258 fF, of which 78.9 fF is drawn as C0.
- The tank stayed at 3.8 nH, the trim step at 33.3 fF and M2 at 20 µm.

The lna_core benches follow: their bench capacitor is the plan's capacitance
at each code plus the 40 fF of bank wiring and the RL switch's off
capacitance, so that the core sees the tank that ``lna`` gives it.

Results on the schematic
------------------------

From ``make lna-benches`` on commit 96e228d (``signoff sim`` of
signoff/lna_schematic.toml with ``--schematic``), beside the engine's
prediction without its layout model (``predictions_schematic`` in
build/design/lna.json of the same commit). Each pair is bench / engine. Both
pick the trim code at the band centre by the plan's rule. NF is printed for
the 2.1 and 2.4 GHz bands only. The op figures are from the same schematic
after the start node was added to the op bench's printout.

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
     - 10 / 10
     - −15.16 / −15.38
     - −14.04 / −14.22
     - 19.29 / 19.23
     - −25.72 / −25.76
     - 6.25 / 6.21
     -
     - 5.12 / 5.11
   * - tt
     - 2.1
     - 11 / 11
     - −12.75 / −12.93
     - −11.62 / −11.75
     - 21.12 / 21.07
     - −22.70 / −22.54
     - 6.20 / 6.27
     - 2.28 / 2.25
     - 4.90 / 4.89
   * - tt
     - 2.4
     - 12 / 12
     - −9.05 / −9.26
     - −8.36 / −8.50
     - 22.51 / 22.52
     - −16.22 / −16.18
     - 5.64 / 5.84
     - 2.07 / 2.03
     - 4.80 / 4.79
   * - ss_hot
     - 1.8
     - 6 / 6
     - −17.15 / −17.33
     - −16.07 / −16.23
     - 17.97 / 17.91
     - −19.99 / −19.83
     - 5.63 / 5.64
     -
     - 4.41 / 4.38
   * - ss_hot
     - 2.1
     - 8 / 9
     - −14.43 / −12.48
     - −13.31 / −11.76
     - 19.74 / 20.07
     - −18.28 / −18.26
     - 5.75 / 5.40
     - 2.82 / 2.79
     - 4.23 / 4.21
   * - ss_hot
     - 2.4
     - 10 / 10
     - −10.08 / −10.31
     - −9.40 / −9.55
     - 21.37 / 21.28
     - −14.30 / −14.16
     - 5.44 / 5.59
     - 2.58 / 2.54
     - 4.15 / 4.13
   * - ff_cold
     - 1.8
     - 15 / 15
     - −13.50 / −13.59
     - −12.40 / −12.46
     - 20.47 / 20.43
     - −22.83 / −22.88
     - 7.02 / 7.00
     -
     - 5.49 / 5.50
   * - ff_cold
     - 2.1
     - 14 / 15
     - −12.41 / −10.34
     - −11.04 / −9.47
     - 22.14 / 22.54
     - −22.59 / −21.09
     - 7.12 / 6.73
     - 1.80 / 1.78
     - 5.23 / 5.25
   * - ff_cold
     - 2.4
     - 14 / 14
     - −8.59 / −8.80
     - −7.80 / −7.91
     - 23.54 / 23.47
     - −16.98 / −17.00
     - 6.39 / 6.61
     - 1.62 / 1.59
     - 5.12 / 5.13

- Low gain draws 2.47, 2.13 and 2.63 mA at tt, ss_hot and ff_cold (engine
  2.46, 2.12 and 2.64 mA), the same in every band.
- The common-gate reference (lg on, att off, 2.1 GHz band) is noisier than
  high gain by 1.03, 1.31 and 0.78 dB at the three corners (engine 1.04, 1.33
  and 0.79 dB).
- With the tank half a step off, the least step is 5.25, 5.12 and 5.92 dB
  and the least high-gain gain 19.06, 17.77 and 20.19 dB.
- Run times at tt, one core each: sp 11 s, noise 7 s, op 2 s.

Where the bench and the engine pick the same code, they agree within 0.25 dB
in S11, 0.22 dB in the step, 0.1 dB in gain, 0.04 dB in NF and 1 % in supply
current. At ss_hot and ff_cold in the 2.1 GHz band the two codes differ by
one: the gain at the band centre of the two neighbouring codes differs there
by a few hundredths of a dB, so a few fF decide the pick.

The schematic is not the block that the rows judge. It has none of the
layout's capacitance: about 71 fF a side of M1 drain-to-source coupling,
which CN (43 fF, 0.6 of it) is there to neutralise, and about 70 fF of
wiring at each output. Two results follow, and the engine predicts both:

- s11_24_hi misses −10 dB on the schematic at tt and ff_cold (−9.05 and
  −8.59 dB), because CN alone couples each output to the opposite input.
  With the layout model the engine puts the worst S11 of every band, half a
  step off included, at −12.7 dB at tt and −11.2 dB over the corners and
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
  and the supply current of every setting within 5 %, NF within 0.15 dB, S11
  within 2 dB where below −10 dB, and the step within 0.5 dB. It also holds
  the start-up device's current below 1 % of the reference in every band.
- ``tests/test_benches_lna.py`` holds that each bench drives ``lna`` only
  through its pins, that the trim and band levels follow every code, and that
  a trim search that finds no gain ends the run before any figure.
