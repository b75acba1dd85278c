lna_core
========

``lna_core`` is the signal path of the LNA without its bias generator, banks and
switches. Each side has a common-gate input device split into equal halves M1A
and M1B, whose sources are the RF input and whose drains are the tank pin. A PMOS
feedback device M2 senses its own side's output through the MIM capacitor CC and
drives the opposite input, which makes the loop positive for the differential
signal. The rppd resistor RB biases the gate of M2 from vbp. A small MIM
capacitor CN ties each input to the opposite output and neutralises part of the
coupling between the drain and source strips of M1, which would otherwise load
the input with a negative capacitance about 13 times its own value. Every size
is the engine's (doc/engine.rst), written into ``xschem/lna_core.sch`` by
``codtank annotate``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - in_p, in_n
     - RF inputs, sources of M1A and M1B, drains of the opposite M2, top plates
       of CN
   * - out_p, out_n
     - tank pins, drains of M1A and M1B, top plates of CC, bottom plates of the
       opposite CN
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
     - W = 240 µm each, 48 fingers of 5 µm, L = 0.15 µm (480 µm per side)
   * - M2
     - sg13_lv_pmos
     - W = 20 µm, 4 fingers, L = 0.26 µm
   * - CC
     - cap_cmim
     - 16.3 × 16.3 µm, about 0.40 pF
   * - RB
     - rppd
     - w = 0.5 µm, l = 14.3 µm, about 7.5 kΩ, so RB·CC is about 3 ns
   * - CN
     - cap_cmim
     - 5.2 × 5.2 µm, about 41 fF, from the input to the opposite output

Layout
------

The layout is drawn by ``codtank/layout/lna_core.py`` from the Magic devices of
``magic/devices.tcl``. M1A and M1B of both sides stand in one row in the order
dummy, M1A_p, M1B_p, M1B_n, M1A_n, dummy, the n side mirrored about the axis
between M1B_p and M1B_n, inside a p+ guard ring tied to vss. The dummies are
shorted to vss.

The straps keep the drain and source metal apart, because every femtofarad
between an input and its own output reaches the input multiplied by the stage
gain. The sources are taken up on Metal2 pads to a Metal3 strap over the lower
half of the fingers. The drains get Metal2 and Metal3 pads of strip width,
with vias near the top ends of the strips only, and the Metal3 pads run past
the strip ends to a Metal4 strap above the row, so no output metal lies over a
source strip. vg1 is taken from the top gate bars of M1A and vg1b from the
bottom bars of M1B, and both buses run on Metal2 from pin to pin across the
whole row. The inputs leave on Metal3 and Metal4 trunks at the bottom, and the
outputs rise to TopMetal1, which also reaches the top plates of CC.

M2_p and M2_n share one n-well with an n+ ring tied to vdd. Each M2 drain comes
down on a TopMetal1 column over its own half of the row next to the axis, turns
across the axis below the ring on a Metal5 bar and lands on the opposite input
trunk, so that in_n passes only over out_p and in_p only over out_n. CN_n sits
beside the in_n column, its top plate on the column and its bottom plate on
the out_p strap, and CN_p is its mirror image. The two crossing bars sit 2 µm
apart in height, which is the only part of the wiring that is not mirrored.
Magic leaves EXTBlock off the rppd, so the layout adds it over each body.
The pins of the inputs sit at the outer ends of their trunks, mirrored, and
the pins of vg1, vg1b, vbp, vdd and vss on the axis, because a bench part on a
shared net that sits off the axis loads one side through more metal than the
other. Where the M1 row is too short for the two coupling capacitors and
their resistors side by side, the capacitors and the output risers move out
past the ends of the row.

The guard ring and the row dummies are invisible to the kit's rules and to
extraction. The project's own check ``python -m codtank.checks.guardring``
(``make guardring``) requires every instance of an ``m1_`` cell to lie inside
one closed p+ ring whose nets all carry a vss label, and every M1 row inside it
to end in an ``m1_dummy`` instance on each side. The gate poly and the
diffusion on both sides of each dummy's gate must each reach a vss label
through the drawn contacts, metals and vias. Rows are the M1 devices whose
active areas overlap in y. The check does not look at the spacing of a dummy
from the row or at its size, and a vss-labelled island counts as vss.

Extraction and parasitic check
------------------------------

``make extract`` extracts the layout with Magic into ``build/extract/`` with the
device cells flattened, so that the couplings between the devices' strips and
the wiring are found. It writes an RC netlist and a C-only netlist. Magic's RC
netlist counts every coupling once more as ground capacitance and drops the
couplings of unlabelled nets, so capacitance is read from the C-only netlist,
whose totals equal those of signoff's netlist. ``make parasitics`` holds the
engine's layout model against it (doc/engine.rst). From the working tree of
commit 46f27e6, per side (p and n agree within 0.07 fF):

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Own output or input
     - Opposite output or input
     - Other input or output
     - vg1, vg1b, vss, vdd
   * - in_p
     - 97.9 fF
     - 59.4 fF (out_p)
     - 1.0 fF (out_n)
     - 5.0 fF (in_n)
     - 5.3, 13.1, 9.5, 3.6 fF
   * - out_p
     - 91.1 fF
     - 59.4 fF (in_p)
     - 1.0 fF (in_n)
     - 0.5 fF (out_n)
     - 11.7, 4.6, 11.6, 0.2 fF

Of the 59.4 fF between each input and its own output, 54.8 fF are the
generated devices' own strips (0.1305 fF/µm, from the m1_half cell extracted
alone) and 4.6 fF the straps. On the previous layout with 760 µm of M1 a side
the two parts were 99 and 22 to 23 fF. ``make parasitics`` also holds the layout's two budgets on the same
extraction:

- The series resistance from each input pin to the sources of its M1
  devices, all joined, through the RC netlist's resistors of that net, is at
  most 0.5 Ω. The M2 drain and CN on the same net carry no current in it.
- The wiring capacitance of each output to everything but its own input,
  from the C netlist, beyond the devices, is at most 150 fF. The M1
  drain-to-source coupling is reported beside it and counted once.

At 48 fingers (``make parasitics`` in the working tree of commit 84eb406) the
series resistance is 0.246 Ω on in_p and 0.233 Ω on in_n, the output wiring
34.4 fF on each side, and the coupling 67.9 fF. Magic lumps via arrays, so the
resistance is an estimate. The test
``tests/test_parasitics_strap.py`` draws a Metal1 strap of 100 and of 200 µm
from a generated device's drain, extracts both with ``magic/extract.tcl`` and
reads them with the check's own resistance solver: the difference is 11.000 Ω
against 11.0 Ω from the kit's sheet resistance (0.110 Ω per square in its
process file), within the test's 10 %. The same budgets are held on the full
block ``lna`` (doc/lna.rst).

The two sides are held equal by the own check ``make symmetry``
(``codtank/checks/symmetry.py``) on the same C netlist. It finds the unlabelled
M2 gate nets through the PMOS devices on the inputs and compares 24 mirrored
items:

.. list-table::
   :header-rows: 1

   * - Items
     - Tolerance
     - Worst on the drawn layout
   * - total of in, out and the M2 gate, p against n
     - 2 fF or 2 % of the larger side, whichever is larger
     - 0.03 fF (in)
   * - coupling of in, out and the M2 gate to vg1, vg1b, vbp, vdd and vss
     - 2 fF or 10 %, whichever is larger
     - 0.065 fF (in to vss)
   * - coupling between two signal nets against its mirror (same-side and
       cross-side out to in, M2 gate to in and out)
     - 0.5 fF or 1 %, whichever is smaller
     - 0.005 fF of 0.99 fF (cross-side out to in)

The tolerance between signal nets is the tight one, because such a coupling
reaches the input multiplied by the stage gain. The two crossing bars of the
M2 drains, which sit 2 µm apart in height, are the cause of the small
remaining differences. A net without capacitance, a missing M2 gate net, a
missing file or a garbled line fails the check.

Benches
-------

The three testbenches hold the 2.1 GHz high-gain setting with the stated tank
and choke of the locked corners. Bench-level parts stand in for what is not
built:

- vg1 comes from a diode-connected sg13_lv_nmos replica (10 µm, L = 0.15 µm)
  fed by 25.79 µA, and vbp from an sg13_lv_pmos replica (10 µm, L = 0.26 µm)
  fed by 32.66 µA, each through 10 kΩ and decoupled by 10 pF. These are the
  engine's reference current and 2.1 GHz leg current at tt. The replicas draw
  from their own supply, so idd_hi_ma is the current of the core alone.
- vg1b and the bias end of vbp are fed through ideal voltage-controlled
  sources set by the parameter ``feedback``. At 1 they copy the replica
  voltages. At 0 they put vg1b at vss and vbp at vdd, which turns M1B and M2
  off and gives the common-gate reference until the block's own switches
  exist.
- A capacitor ctank from each tank pin to ground stands in for the fixed
  capacitor and the banks. It takes the sixteen values of the engine's
  2.1 GHz trim range, ctank_first + code·ctank_step (730.7 fF and 35.15 fF).
  It carries the bank wiring and the RL switch's off capacitance that lna puts
  on each output, beside the plan's capacitance.
- The tank inductor is 3.6 nH and the input choke 10 nH, the engine's values,
  both with the locked loss models. Every port is AC-coupled through 100 pF.

Each bench first trims its tank by the plan's rule, at the corner it runs at.
It runs a one-point .ac at 2.135 GHz for each of the sixteen codes, takes the
code with the largest |v(out_p) − v(out_n)| (the lower of two codes that agree
within 1 ppm), prints it as trim_21 with the capacitance as ctank_21_ff, and
runs every measurement at that code. A search that finds no gain at any code
ends the run in an ngspice error before any figure is printed. The search
costs sixteen operating points, about 30 s a bench on the extracted cell. The trim is not yet held from 27 °C
and 1.2 V to the corner's temperature and supply (SR3).

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - op
     - .op
     - trim_21, ctank_21_ff; idd_hi_ma, the current of the vdd source
   * - sp
     - two-port .sp at in_p and in_n, 2.10 to 2.17 GHz in 5 MHz steps, then .ac
     - trim_21, ctank_21_ff; s11_21_hi_db, the worst Sdd11; gain_21_hi_db, the
       least of |v(out_p) − v(out_n)| over half the differential source EMF;
       s11_zin_21_hi_db, the worst S11 from the differential input impedance
       of the .ac run, printed as the second method; s11_21_hi_ctank_low_db and
       s11_21_hi_ctank_high_db, the worst Sdd11 with the tank capacitor moved
       by half a trim step each way
   * - noise
     - .noise from one source through two noiseless 50 Ω resistors
       (noisy=0), 2.10 to 2.17 GHz in 5 MHz steps, in high gain and then with
       feedback = 0 at the same code
     - trim_21, ctank_21_ff; nf_21_hi_db, the worst NF =
       10·log10(1 + N_added/N_source) with the source noise taken at 290 K;
       nf_cg_21_db, the worst NF of the reference; nf_cg_minus_fb_21_db, the
       least difference of the two over the band

The iip3, iip2, stab and startup benches hold the same parts and are
described in doc/benches.rst.

The noise deck runs its trim search first, which reads both outputs, because
ngspice's .noise takes an output node that does not exist as ground and
reports a figure.

The measurement lines and the trim search of the three decks are tested in
``tests/test_benches.py`` against hand calculations, with the worst value at
either band edge:

- sp on resistive and reactive loads, and a missing port, which must end in
  ngspice's error that only one RF port is found;
- noise on a matched 6 dB resistive pad at 290 K, whose NF must equal its
  loss within 0.05 dB; on a series inductor and a series capacitor ahead of a
  noisy shunt, whose NF rises and falls over the band as
  F = 1 + |Zs|²/(Rsh·Rs) within 0.01 dB, with the shunt halved in the
  reference setting; and on a missing output and a garbled instance line,
  which must fail;
- the trim search of each bench on a resonator whose gain peaks at a known
  code near the low end and near the high end, with the runner-up once above
  and once below, an exact tie, a missing ctank_step and a load with no gain,
  the last two of which must fail.

Results
-------

Figures of the extracted ``lna_core`` (parasitics "rc") from ``signoff run
signoff/lna.toml`` in the ``.ci/run`` of commit 3d6754f on a clean clone,
each at the code its bench chose there. The ctank columns are the worst Sdd11
half a trim step low and high. The core has 48 fingers a half since the banks'
measured wiring joined the engine (doc/lna.rst); the figures of the 42- and
50-finger cores are in the history of this file.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_21 (ctank)
     - s11_21_hi_db
     - s11_zin_21_hi_db
     - gain_21_hi_db
     - idd_hi_ma
     - nf_21_hi_db
     - nf_cg_minus_fb_21_db
     - ctank low
     - ctank high
   * - tt
     - 7 (977 fF)
     - −17.92
     - −17.92
     - 21.84
     - 4.61
     - 2.39
     - 1.10
     - −15.87
     - −16.53
   * - ss_hot
     - 6 (942 fF)
     - −17.11
     - −17.12
     - 20.93
     - 4.37
     - 2.84
     - 1.31
     - −15.73
     - −18.44
   * - ff_cold
     - 7 (977 fF)
     - −14.81
     - −14.82
     - 22.42
     - 4.68
     - 1.92
     - 0.89
     - −13.25
     - −16.99

Every met row stays met with the tank trimmed. The worst Sdd11 sits at the
lower band edge at every corner. Before this layout and design, the extracted
core met s11_21_hi (−11.65 dB at tt) only because its fixed bench capacitor
left the resonance 110 MHz below the band; with the capacitor lowered to centre
it, the same core read −9.5 to −7.5 dB at tt and down to −6.2 dB at ff_cold.

The two S11 methods agree within 0.005 dB at every corner. With the wiring
mirrored but the input pins both at the left ends of their trunks and the
shared pins at one end of their buses (commit 46f27e6), they still differed by
0.11 to 0.15 dB. With every resistor of the extraction shorted the two agreed
within 0.0001 dB, so the difference came from the unequal metal between the
pins and the devices, which the capacitance check cannot see.

The crossings were run once outside CI on the 50-finger core, its benches and
layout, with ``signoff run signoff/crossings.toml --only spec`` on the clean
clone of commit 775ff1b after its ``.ci/run`` (6 min 49 s on eight cores).
Every row holds at every crossing: the worst s11_21_hi of all eight corners is
−14.52 dB at ff_cold, the least gain 21.40 dB at ss_hot, the worst NF 2.75 dB
at ss_hot, IIP3 at least −6.72 dBm, growth_db at most −69.5 dB and
startup_ratio 1.000. The 42-finger core of commit 46f27e6 also held every row,
with −12.80 dB at worst. The crossings were not run again on the 48-finger core;
the full block takes them over (doc/lna.rst).

.. list-table::
   :header-rows: 1

   * - Crossing
     - trim_21
     - s11_21_hi_db
     - gain_21_hi_db
     - idd_hi_ma
     - nf_21_hi_db
     - nf_cg_minus_fb_21_db
     - ctank low
     - ctank high
   * - ss_cold (ss, −40 °C, 1.14 V, wcs)
     - 6
     - −16.33
     - 22.44
     - 4.03
     - 1.97
     - 0.95
     - −14.69
     - −16.54
   * - ff_hot_low (ff, 85 °C, 1.14 V, bcs)
     - 7
     - −16.15
     - 21.68
     - 5.02
     - 2.63
     - 1.20
     - −14.63
     - −18.17
   * - ff_hot_high (ff, 85 °C, 1.26 V, bcs)
     - 7
     - −15.22
     - 21.90
     - 5.32
     - 2.58
     - 1.16
     - −13.78
     - −17.16
   * - ss_passives_low (ss, 27 °C, 1.2 V, bcs)
     - 7
     - −16.75
     - 22.15
     - 4.41
     - 2.36
     - 1.11
     - −14.98
     - −17.92
   * - ff_passives_high (ff, 27 °C, 1.2 V, wcs)
     - 6
     - −14.77
     - 22.02
     - 4.95
     - 2.25
     - 1.04
     - −13.43
     - −16.59

Note that the bench bias is an ideal current into a replica, not the constant-gm
reference of the full block. The supply current over the crossings is therefore
not the one the plan budgets (the engine predicts 7.78 mA at ff_hot_high with
the bias generator of lna modelled), and the ff_hot_high figure does not close
the second review's case SR2.

Planted faults
--------------

Each is a patch whose first lines say that it is a deliberate test bug, and a
[[fault]] entry of ``signoff/lna.toml`` that must fail as planned.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - guard_ring_removed
     - the guard ring is not drawn
     - ``make guardring``
   * - dummy_removed
     - the right row dummy is not drawn
     - ``make guardring``
   * - feedback_drain_open
     - the M2_p drain column is cut from its drain
     - lvs
   * - m2_width_doubled
     - both M2 at twice their width in the schematic
     - s11_21_hi
   * - m1_halved
     - all four M1 halves at 24 fingers in place of 48 in the schematic
     - not caught: s11_21_hi holds at −11.02, −10.37 and −11.45 dB (CI of
       a8b0b89), so the entry is out of signoff/lna.toml and on the pending
       list
   * - vg1b_bus_one_sided
     - the vg1b bus starts at M1B_p, as in the first layout
     - ``make symmetry`` (in to vg1b 8.8 against 13.1 fF)
   * - coupling_model_halved
     - the engine takes half the extracted strip coupling
     - ``make parasitics``

Known limits
------------

- The trim search is repeated in each of the three benches, and
  ``tests/test_benches.py`` runs each copy.
- The bench's tank capacitor is ideal and does not follow the MIM corner, so
  the benches pick other codes than the engine with its Q = 30 bank at ss_hot
  and ff_cold.
- The vg1 and vg1b buses are Metal2 lines 1.35 µm wide along the row. Their
  resistance is in series with the gates, which are differential virtual
  grounds only at the bus midpoint.
- The planted fault with the M2_p drain open is caught by LVS only. Its gain
  loss was shown by ``signoff sim --schematic`` on the hand-sized cell of
  commit c7e52a8 and has not been run again.
- The bench currents, the tank inductor, the choke and the trim range are the
  engine's tt values for the 2.1 GHz band. A test holds the three benches
  equal to ``build/design/lna.json`` within 0.5 %.
- The common-gate reference of the noise bench is set by bench sources, not by
  the block's lg and att pins, which do not exist on lna_core.
