lna_core
========

``lna_core`` is the signal path of ``lna`` (Full block lna) without its bias
generator, banks and switches. Each side has a common-gate input device split
into equal halves M1A and M1B, whose sources are the RF input and whose drains
are the tank pin. A PMOS feedback device M2 senses its own side's output through
the MIM capacitor CC and drives the opposite input, which makes the loop
positive for the differential signal. The rppd resistor RB biases the gate of
M2 from vbp. A small MIM capacitor CN ties each input to the opposite output and
neutralises part of the coupling between the drain and source strips of M1,
which would otherwise load the input with a negative capacitance about 13 times
its own value. Every size is the engine's (Design engine), written into
``xschem/lna_core.sch`` by ``codtank annotate``.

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
engine's layout model against it (Design engine). From ``make symmetry
parasitics`` on the tree of commit 5a85a77, per side (p and n agree within
0.07 fF):

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Own output or input
     - Opposite output or input
     - Other input or output
     - vg1, vg1b, vss, vdd
   * - in_p
     - 110.0 fF
     - 67.9 fF (out_p)
     - 1.0 fF (out_n)
     - 5.1 fF (in_n)
     - 6.1, 14.9, 10.6, 3.6 fF
   * - out_p
     - 102.3 fF
     - 67.9 fF (in_p)
     - 1.0 fF (in_n)
     - 0.5 fF (out_n)
     - 13.3, 5.3, 12.0, 0.2 fF

The 67.9 fF between each input and its own output is the M1 drain-to-source
coupling. The layout model puts 62.6 fF of it in the generated devices' own
strips (0.1305 fF/µm, from the m1_half cell extracted alone) and 5.2 fF in the
straps, and the extraction matches their sum within 0.03 fF. ``make
parasitics`` also holds the layout's two budgets on the same extraction:

- The series resistance from each input pin to the sources of its M1
  devices, all joined, through the RC netlist's resistors of that net, is at
  most 0.5 Ω. The M2 drain and CN on the same net carry no current in it.
- The wiring capacitance of each output to everything but its own input,
  from the C netlist, beyond the devices, is at most 150 fF. The M1
  drain-to-source coupling is reported beside it and counted once.

In the same run the series resistance is 0.246 Ω on in_p and 0.233 Ω on in_n
and the output wiring 34.4 fF on each side. Magic lumps via arrays, so the
resistance is an estimate. The test ``tests/test_parasitics_strap.py`` draws a
Metal1 strap of 100 and of 200 µm from a generated device's drain, extracts both
with ``magic/extract.tcl`` and reads them with the check's own resistance
solver. The difference is 11.000 Ω against 11.0 Ω from the kit's sheet
resistance (0.110 Ω per square in its process file), within the test's 10 %.
The same budgets are held on ``lna`` (Full block lna, Layout).

The two sides are held equal by the own check ``make symmetry``
(``codtank/checks/symmetry.py``) on the same C netlist. It finds the unlabelled
M2 gate nets through the PMOS devices on the inputs and compares 24 mirrored
items. The worst of each kind in the same run:

.. list-table::
   :header-rows: 1

   * - Items
     - Tolerance
     - Worst
   * - total of in, out and the M2 gate, p against n
     - 2 fF or 2 % of the larger side, whichever is larger
     - 0.03 fF (in)
   * - coupling of in, out and the M2 gate to vg1, vg1b, vbp, vdd and vss
     - 2 fF or 10 %, whichever is larger
     - 0.065 fF (in to vss)
   * - coupling between two signal nets against its mirror (same-side and
       cross-side out to in, M2 gate to in and out)
     - 0.5 fF or 1 %, whichever is smaller
     - 0.006 fF of 1.03 fF (cross-side out to in)

The tolerance between signal nets is the tight one, because such a coupling
reaches the input multiplied by the stage gain. The two crossing bars of the
M2 drains, which sit 2 µm apart in height, cause the small remaining
differences. A net without capacitance, a missing M2 gate net, a missing file
or a garbled line fails the check.

Benches
-------

signoff judges every row on the extracted ``lna`` (Full block lna). The op, sp
and noise testbenches of ``lna_core`` stay because ``tests/test_agreement.py``
holds the engine against them on the annotated schematic (Design engine,
Agreement with ngspice). They hold the 2.1 GHz high-gain setting with the
stated tank and choke of the locked corners, and bench-level parts stand in for
the rest of ``lna``:

- vg1 comes from a diode-connected sg13_lv_nmos replica (10 µm, L = 0.15 µm)
  fed by 25.79 µA, and vbp from an sg13_lv_pmos replica (10 µm, L = 0.26 µm)
  fed by 32.66 µA, each through 10 kΩ and decoupled by 10 pF. These are the
  engine's reference current and 2.1 GHz leg current at tt. The replicas draw
  from their own supply, so idd_hi_ma is the current of the core alone.
- vg1b and the bias end of vbp are fed through ideal voltage-controlled
  sources set by the parameter ``feedback``. At 1 they copy the replica
  voltages. At 0 they put vg1b at vss and vbp at vdd, which turns M1B and M2
  off and gives the common-gate reference.
- A capacitor ctank from each tank pin to ground stands in for C0 and the
  banks. It takes the sixteen values of the engine's 2.1 GHz trim range,
  ctank_first + code·ctank_step (730.7 fF and 35.15 fF), which include the
  banks' wiring and the RL switch's off capacitance that ``lna`` puts on each
  output.
- The tank inductor is 3.6 nH and the input choke 10 nH, the engine's values,
  both with the locked loss models. Every port is AC-coupled through 100 pF.

Each bench first trims its tank by the plan's rule, at the corner it runs at.
It runs a one-point .ac at 2.135 GHz for each of the sixteen codes, takes the
code with the largest \|v(out_p) − v(out_n)\| (the lower of two codes that agree
within 1 ppm), prints it as trim_21 with the capacitance as ctank_21_ff, and
runs every measurement at that code. A search that finds no gain at any code
ends the run in an ngspice error before any figure is printed. The agreement
decks replace the search by the engine's code.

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
       least of \|v(out_p) − v(out_n)\| over half the differential source EMF;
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

The noise deck runs its trim search first, which reads both outputs, because
ngspice's .noise takes an output node that does not exist as ground and
reports a figure.

``tests/test_benches.py`` holds the measurement lines and the trim search of
the three decks against hand calculations, with the worst value at either band
edge:

- sp on resistive and reactive loads, and a missing port, which must end in
  ngspice's error that only one RF port is found;
- noise on a matched 6 dB resistive pad at 290 K, whose NF must equal its
  loss within 0.05 dB; on a series inductor and a series capacitor ahead of a
  noisy shunt, whose NF rises and falls over the band as
  F = 1 + \|Zs\|²/(Rsh·Rs) within 0.01 dB, with the shunt halved in the
  reference setting; and on a missing output and a garbled instance line,
  which must fail;
- the trim search of each bench on a resonator whose gain peaks at a known
  code near the low end and near the high end, with the runner-up once above
  and once below, an exact tie, a missing ctank_step and a load with no gain,
  the last two of which must fail.

Planted faults
--------------

Each is a patch on ``lna_core`` or the engine whose first lines say that it is
a deliberate test bug, and a [[fault]] entry of ``signoff/lna.toml`` that must
fail as planned. The spec faults are judged on the extracted ``lna``.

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
     - s11_18_hi (−7.83 dB at ff_cold in a ``signoff sim`` of the sp bench on
       the planted copy of 0f7a297's tree)
   * - m1_halved
     - all four M1 halves at 24 fingers in place of 48 in the schematic
     - nf_21_hi at ss_hot (Design review, DR7)
   * - vg1b_bus_one_sided
     - the vg1b bus starts at M1B_p, as in the first layout
     - ``make symmetry`` on ``lna_core`` alone, because ``lna`` cannot place
       the faulted core
   * - coupling_model_halved
     - the engine takes half the extracted strip coupling
     - ``make parasitics``

Known limits
------------

- The trim search is repeated in each of the three benches, and
  ``tests/test_benches.py`` runs each copy.
- The bench's tank capacitor is ideal and does not follow the MIM corner.
- The vg1 and vg1b buses are Metal2 lines 1.35 µm wide along the row. Their
  resistance is in series with the gates, which are differential virtual
  grounds only at the bus midpoint.
- The M2_p drain opened in the layout is caught by LVS alone. No bench run of
  the opened drain is kept for the current design.
- The bench currents, the tank inductor, the choke and the trim range are the
  engine's tt values for the 2.1 GHz band. ``tests/test_bench_values.py``
  holds the three benches equal to ``build/design/lna.json`` within 0.05 %.
- The common-gate reference of the noise bench is set by bench sources, not by
  the lg and att pins of ``lna``.
