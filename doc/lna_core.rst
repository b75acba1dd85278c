lna_core
========

``lna_core`` is the signal path of the LNA without its bias generator, banks and
switches. Each side has a common-gate input device split into equal halves M1A
and M1B, whose sources are the RF input and whose drains are the tank pin. A PMOS
feedback device M2 senses its own side's output through the MIM capacitor CC and
drives the opposite input, which makes the loop positive for the differential
signal. The rppd resistor RB biases the gate of M2 from vbp. Every size is the
engine's (doc/engine.rst), written into ``xschem/lna_core.sch`` by
``codtank annotate``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - in_p, in_n
     - RF inputs, sources of M1A and M1B, drains of the opposite M2
   * - out_p, out_n
     - tank pins, drains of M1A and M1B, top plates of CC
   * - vg1
     - gates of M1A
   * - vg1b
     - gates of M1B
   * - vbp
     - bias end of both RB
   * - vdd
     - sources and n-well of M2
   * - vss
     - substrate, guard ring and rppd bodies

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device (per side)
     - Kind
     - Size
   * - M1A, M1B
     - sg13_lv_nmos
     - W = 350 µm each, 70 fingers of 5 µm, L = 0.15 µm (700 µm per side)
   * - M2
     - sg13_lv_pmos
     - W = 20 µm, 4 fingers, L = 0.26 µm
   * - CC
     - cap_cmim
     - 17.4 × 17.4 µm, about 0.46 pF
   * - RB
     - rppd
     - w = 0.5 µm, l = 12.6 µm, about 6.6 kΩ, so RB·CC is about 3 ns

Layout
------

The layout is drawn by ``codtank/layout/lna_core.py`` from the Magic devices of
``magic/devices.tcl``. M1A and M1B of both sides stand in one row in the order
dummy, M1A_p, M1B_p, M1B_n, M1A_n, dummy, the n side mirrored, inside a p+ guard
ring tied to vss. The dummies are shorted to vss. Drains are strapped on Metal2
in the upper half of the fingers and sources in the lower half. vg1 is taken from
the top gate bars of M1A and vg1b from the bottom bars of M1B. The inputs leave on
Metal3 and Metal4 trunks at the bottom, and the outputs rise on Metal3 to
TopMetal1, which also reaches the top plates of CC. M2_p and M2_n share one n-well
with an n+ ring tied to vdd. Their crossed drains run on Metal4 (M2_p to in_n)
and Metal5 (M2_n to in_p). Magic leaves EXTBlock off the rppd, so the layout adds
it over each body.

The guard ring is invisible to the kit's rules and to extraction. The project's
own check ``python -m codtank.checks.guardring`` (``make guardring``) requires
every instance of an ``m1_`` cell to lie inside one closed p+ ring whose nets all
carry a vss label.

Benches
-------

Both testbenches hold the 2.1 GHz high-gain setting with the stated tank and
choke of the locked corners. Bench-level parts stand in for what is not built:

- vg1 and vg1b come from a diode-connected sg13_lv_nmos replica (10 µm,
  L = 0.15 µm) fed by 18.26 µA, and vbp from an sg13_lv_pmos replica (10 µm,
  L = 0.26 µm) fed by 66.94 µA, each through 10 kΩ and decoupled by 10 pF.
  These are the engine's reference current and 2.1 GHz leg current at tt. The
  replicas draw from their own supply, so idd_hi_ma is the current of the core
  alone.
- A 1.044 pF capacitor from each tank pin to ground stands in for the fixed
  capacitor and the banks, the engine's tank capacitance at the 2.1 GHz code at
  tt.
- The tank inductor is 3.4 nH and the input choke 8.2 nH, the engine's values,
  both with the locked loss models. Every port is AC-coupled through 100 pF.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - op
     - .op
     - idd_hi_ma, the current of the vdd source
   * - sp
     - two-port .sp at in_p and in_n, 2.10 to 2.17 GHz in 5 MHz steps, then .ac
     - s11_21_hi_db, the worst Sdd11; gain_21_hi_db, the least of
       |v(out_p) − v(out_n)| over half the differential source EMF;
       s11_zin_21_hi_db, the worst S11 from the differential input impedance of the
       .ac run, printed as the second method; s11_21_hi_ctank_low_db and
       s11_21_hi_ctank_high_db, the worst Sdd11 with the tank capacitor moved by
       half a 40 fF trim step each way

The measurement lines of both decks are tested in ``tests/test_benches.py`` on
resistive and reactive loads against hand calculations, with the worst value at
either band edge.

Results
-------

Figures of the extracted ``lna_core`` (parasitics "rc") from ``.ci/run`` on a
clean clone of commit 3f6a499, the first with the engine's sizes. The last two
columns are the worst Sdd11 with the tank capacitor 20 fF low and 20 fF high.

.. list-table::
   :header-rows: 1

   * - Corner
     - s11_21_hi_db
     - s11_zin_21_hi_db
     - gain_21_hi_db
     - idd_hi_ma
     - ctank low
     - ctank high
   * - tt
     - −13.42
     - −13.79
     - 20.74
     - 5.12
     - −11.28
     - −16.26
   * - ss_hot
     - −14.39
     - −14.73
     - 19.88
     - 4.85
     - −12.35
     - −16.96
   * - ff_cold
     - −12.06
     - −12.45
     - 21.67
     - 5.22
     - −9.94
     - −14.96

The two S11 methods agree within 0.4 dB on the extracted cell. The Zin method
assumes a purely differential excitation, and the layout is not exactly
symmetric (the crossed drains use Metal4 on one side and Metal5 on the other),
so a little signal converts to common mode.

The worst Sdd11 sits at 2.10 GHz in every corner and improves with 20 fF more
tank capacitance, so the extracted tank resonates above the band centre. The
engine's tank capacitance is therefore slightly low for the extracted cell. At
ff_cold, 20 fF less capacitance reads −9.94 dB, a figure that no row judges yet
(SR3).

The crossings were run once outside CI on the same circuit, benches and layout
(commit 3f6a499) with ``signoff run signoff/crossings.toml --only spec``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - s11_21_hi_db
     - gain_21_hi_db
     - idd_hi_ma
     - ctank low
     - ctank high
   * - ss_cold (ss, −40 °C, 1.14 V, wcs)
     - −14.26
     - 20.62
     - 4.36
     - −11.86
     - −15.32
   * - ff_hot_low (ff, 85 °C, 1.14 V, bcs)
     - −13.10
     - 20.46
     - 5.46
     - −11.23
     - −15.53
   * - ff_hot_high (ff, 85 °C, 1.26 V, bcs)
     - −12.43
     - 20.94
     - 5.79
     - −10.57
     - −14.89
   * - ss_passives_low (ss, 27 °C, 1.2 V, bcs)
     - −14.10
     - 20.46
     - 4.78
     - −11.85
     - −17.12
   * - ff_passives_high (ff, 27 °C, 1.2 V, wcs)
     - −12.75
     - 21.10
     - 5.38
     - −10.68
     - −15.51

Note that the bench bias is an ideal current into a replica, not the constant-gm
reference of the full block. The supply current over the crossings is therefore
not the one the plan budgets (the engine predicts 7.73 mA at ff_hot_high with
its reference modelled), and the ff_hot_high figure does not close the second
review's case SR2.

Known limits
------------

- The vg1 and vg1b buses are Metal2 lines 1.35 µm wide along the row. Their
  resistance is in series with the gates, which are differential virtual grounds
  only at the bus midpoint. On the earlier hand-sized cell, widening them from
  0.4 µm moved s11_21_hi at ff_cold from −15.14 to −15.67 dB. The row is now
  about twice as long, and their effect on the noise figure is not known until
  the noise bench exists.
- The planted fault with the M2_p drain open is caught by LVS only. With that
  drain left open in the schematic of the earlier hand-sized cell, gain_21_hi at
  tt fell from 18.98 to 17.94 dB and s11_21_hi from −16.52 to −14.19 dB
  (``signoff sim --schematic`` at tt, outside CI, on commit c7e52a8), which still
  met every row. It has not been run again on the engine's sizes.
- The series resistance from in_p to the M1 sources and the wiring capacitance at
  each output have not been measured against the plan's targets (0.5 Ω and 150 fF).
  signoff reports 543.1 fF of wiring capacitance for the whole cell (commit
  3f6a499), against 319.8 fF for the hand-sized cell.
- The bench currents, the tank capacitor, the tank inductor and the choke are
  the engine's tt values for the 2.1 GHz band. A test holds the benches equal to
  ``build/design/lna.json`` within 0.5 %.
