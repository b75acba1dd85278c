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
     - W = 380 µm each, 76 fingers of 5 µm, L = 0.15 µm (760 µm per side)
   * - M2
     - sg13_lv_pmos
     - W = 20 µm, 4 fingers, L = 0.26 µm
   * - CC
     - cap_cmim
     - 17.2 × 17.2 µm, about 0.45 pF
   * - RB
     - rppd
     - w = 0.5 µm, l = 12.9 µm, about 6.8 kΩ, so RB·CC is about 3 ns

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

The guard ring and the row dummies are invisible to the kit's rules and to
extraction. The project's own check ``python -m codtank.checks.guardring``
(``make guardring``) requires every instance of an ``m1_`` cell to lie inside
one closed p+ ring whose nets all carry a vss label, and every M1 row inside it
to end in an ``m1_dummy`` instance on each side. The gate poly and the
diffusion on both sides of each dummy's gate must each reach a vss label
through the drawn contacts, metals and vias. Rows are the M1 devices whose
active areas overlap in y. The check does not look at the spacing of a dummy
from the row or at its size, and a vss-labelled island counts as vss.

Benches
-------

The three testbenches hold the 2.1 GHz high-gain setting with the stated tank
and choke of the locked corners. Bench-level parts stand in for what is not
built:

- vg1 comes from a diode-connected sg13_lv_nmos replica (10 µm, L = 0.15 µm)
  fed by 16.60 µA, and vbp from an sg13_lv_pmos replica (10 µm, L = 0.26 µm)
  fed by 60.90 µA, each through 10 kΩ and decoupled by 10 pF. These are the
  engine's reference current and 2.1 GHz leg current at tt. The replicas draw
  from their own supply, so idd_hi_ma is the current of the core alone.
- vg1b and the bias end of vbp are fed through ideal voltage-controlled
  sources set by the parameter ``feedback``. At 1 they copy the replica
  voltages. At 0 they put vg1b at vss and vbp at vdd, which turns M1B and M2
  off and gives the common-gate reference until the block's own switches
  exist.
- A 0.9862 pF capacitor from each tank pin to ground stands in for the fixed
  capacitor and the banks, the engine's tank capacitance at the 2.1 GHz code at
  tt.
- The tank inductor is 3.6 nH and the input choke 12 nH, the engine's values,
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
   * - noise
     - .noise from one source through two noiseless 50 Ω resistors
       (noisy=0), 2.10 to 2.17 GHz in 5 MHz steps, in high gain and then with
       feedback = 0
     - nf_21_hi_db, the worst NF = 10·log10(1 + N_added/N_source) with the
       source noise taken at 290 K; nf_cg_21_db, the worst NF of the
       reference; nf_cg_minus_fb_21_db, the least difference of the two over
       the band

The noise deck reads both outputs in an .op first, because ngspice's .noise
takes an output node that does not exist as ground and reports a figure.

The measurement lines of the three decks are tested in ``tests/test_benches.py``
against hand calculations, with the worst value at either band edge:

- sp on resistive and reactive loads, and a missing port, which must end in
  ngspice's error that only one RF port is found;
- noise on a matched 6 dB resistive pad at 290 K, whose NF must equal its
  loss within 0.05 dB; on a series inductor and a series capacitor ahead of a
  noisy shunt, whose NF rises and falls over the band as
  F = 1 + |Zs|²/(Rsh·Rs) within 0.01 dB, with the shunt halved in the
  reference setting; and on a missing output and a garbled instance line,
  which must fail.

Results
-------

Figures of the extracted ``lna_core`` (parasitics "rc") from ``.ci/run`` on a
clean clone of commit 26d52e0. The ctank columns are the worst Sdd11 with the
tank capacitor 20 fF low and 20 fF high.

.. list-table::
   :header-rows: 1

   * - Corner
     - s11_21_hi_db
     - s11_zin_21_hi_db
     - gain_21_hi_db
     - idd_hi_ma
     - nf_21_hi_db
     - nf_cg_minus_fb_21_db
     - ctank low
     - ctank high
   * - tt
     - −11.66
     - −11.51
     - 18.46
     - 5.09
     - 2.18
     - 0.85
     - −12.27
     - −11.15
   * - ss_hot
     - −12.32
     - −12.19
     - 17.70
     - 4.82
     - 2.59
     - 1.05
     - −12.85
     - −11.88
   * - ff_cold
     - −10.84
     - −10.69
     - 19.21
     - 5.20
     - 1.76
     - 0.66
     - −11.48
     - −10.33

The two S11 methods agree within 0.2 dB on the extracted cell. The Zin method
assumes a purely differential excitation, and the layout is not exactly
symmetric (the crossed drains use Metal4 on one side and Metal5 on the other),
so a little signal converts to common mode.

The worst Sdd11 and the least gain sit at 2.17 GHz in every corner, and Sdd11
improves with 20 fF less tank capacitance, so the extracted tank resonates
below the band centre. The bench's tank capacitor is the engine's value for
the schematic, and extraction adds 584 fF of wiring capacitance over the whole
cell, part of it at the outputs. At ff_cold the margin to the s11_21_hi row is
0.84 dB, against 2.06 dB for the previous sizes (commit 16db99b), whose
extracted tank resonated above the band centre. In the full block the trim code
is chosen on the extracted tank (SR3), which this bench does not do yet.

The extracted NF is 0.15 dB above the schematic's at tt (2.18 against 2.03 dB
in the agreement table of doc/engine.rst), and the common-gate reference stays
0.66 dB or more above the feedback design at every corner.

The crossings were run once outside CI on the same circuit, benches and layout
(commit 26d52e0) with ``signoff run signoff/crossings.toml --only spec``. Every
row holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - s11_21_hi_db
     - gain_21_hi_db
     - idd_hi_ma
     - nf_21_hi_db
     - nf_cg_minus_fb_21_db
     - ctank low
     - ctank high
   * - ss_cold (ss, −40 °C, 1.14 V, wcs)
     - −10.92
     - 18.20
     - 4.33
     - 1.86
     - 0.75
     - −11.37
     - −10.54
   * - ff_hot_low (ff, 85 °C, 1.14 V, bcs)
     - −12.31
     - 18.30
     - 5.45
     - 2.50
     - 0.97
     - −12.97
     - −11.77
   * - ff_hot_high (ff, 85 °C, 1.26 V, bcs)
     - −12.31
     - 18.75
     - 5.78
     - 2.45
     - 0.93
     - −13.09
     - −11.68
   * - ss_passives_low (ss, 27 °C, 1.2 V, bcs)
     - −11.85
     - 18.20
     - 4.75
     - 2.22
     - 0.89
     - −12.46
     - −11.35
   * - ff_passives_high (ff, 27 °C, 1.2 V, wcs)
     - −11.43
     - 18.77
     - 5.36
     - 2.14
     - 0.81
     - −12.06
     - −10.91

Note that the bench bias is an ideal current into a replica, not the constant-gm
reference of the full block. The supply current over the crossings is therefore
not the one the plan budgets (the engine predicts 7.66 mA at ff_hot_high with
its reference modelled), and the ff_hot_high figure does not close the second
review's case SR2.

Known limits
------------

- The vg1 and vg1b buses are Metal2 lines 1.35 µm wide along the row. Their
  resistance is in series with the gates, which are differential virtual grounds
  only at the bus midpoint. On the earlier hand-sized cell, widening them from
  0.4 µm moved s11_21_hi at ff_cold from −15.14 to −15.67 dB. The row is now
  about twice as long. Extraction as a whole adds 0.15 dB to the NF at tt, and
  the share of the buses in it has not been separated.
- The planted fault with the M2_p drain open is caught by LVS only. With that
  drain left open in the schematic of the earlier hand-sized cell, gain_21_hi at
  tt fell from 18.98 to 17.94 dB and s11_21_hi from −16.52 to −14.19 dB
  (``signoff sim --schematic`` at tt, outside CI, on commit c7e52a8), which still
  met every row. It has not been run again on the engine's sizes.
- The series resistance from in_p to the M1 sources and the wiring capacitance at
  each output have not been measured against the plan's targets (0.5 Ω and 150 fF).
  signoff reports 584.3 fF of wiring capacitance for the whole cell (commit
  26d52e0), against 543.1 fF for the 70-finger cell and 319.8 fF for the
  hand-sized cell.
- The bench currents, the tank capacitor, the tank inductor and the choke are
  the engine's tt values for the 2.1 GHz band. A test holds the three benches
  equal to ``build/design/lna.json`` within 0.5 %.
- The common-gate reference of the noise bench is set by bench sources, not by
  the block's lg and att pins, which do not exist on lna_core.
