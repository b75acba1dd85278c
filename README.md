# codtank

codtank takes the fully differential shunt positive-feedback common-gate LNA from its design equations to a laid-out, extracted and signed-off block on IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, 1.2 V). The circuit is the one of "A 0.13 μm CMOS Front-End, for DCS1800/UMTS/802.11b-g With Multiband Positive Feedback Low-Noise Amplifier" (Sections II and III.A).

The first cell, `lna_core`, is built: the common-gate input devices M1A and M1B, the cross-coupled PMOS feedback devices M2 with their MIM coupling capacitors and rppd gate resistors, and the MIM capacitors that neutralise part of the M1 drain-to-source coupling. Its notes are in doc/lna_core.rst, and the design review in doc/design_review.rst. The gm/ID, fT and intrinsic-gain tables of sg13_lv_nmos and sg13_lv_pmos are built by `make tables` and described in doc/tables.rst. The sizing engine reads them, solves the design over every corner and crossing, predicts its figures and writes build/design/lna.json (doc/engine.rst), and its sizes are annotated into xschem/lna_core.sch. A test holds the engine's gm1, NF and S11 against ngspice on that schematic at nine corner points. The iip3 and iip2 testbenches drive lna_core with two tones, and their post-processing in benches/ reads the products (doc/benches.rst). The full block `lna` places `lna_core` between `lna_bias` (the constant-gm bias generator with its start-up, the band legs of the vbp replica, the gain-step and loop switches) and `lna_banks` (the fixed tank capacitor C0, the band and 4-bit trim banks and the load shunt RL); its schematic, annotated by the engine, and its layout are built, DRC and LVS clean, and its notes are in doc/lna.rst. signoff runs every bench (sp, op, noise, iip3, iip2, stab and startup) on the extracted lna, driven through its pins; the whole sign-off run took 1492 s on eight cores in the `.ci/run` of commit 0c047e4, over the plan's 15-minute budget (bench notes, Two-tone benches of lna, Time). signoff/pending lists every part and row that is still open.

## Use

On a new machine, from the project root:

| Command | What it does |
|---|---|
| `make` | builds the Python environment, the device tables (ngspice), the design (engine), the netlists (xschem), the devices (Magic), the layout (klayout.db), runs the guard-ring and row-dummy rule check, extracts the layout with Magic, holds its two sides equal and the layout model against it, and runs `signoff run signoff/lna.toml` |
| `make test` | builds the Python environment, the device tables, the design and the netlists, and runs the tests (pytest) |

Both need the tools of the machine image on PATH (ngspice 45, xschem, Magic, KLayout, signoff) and PDK_ROOT holding ihp-sg13g2. codtank and its Python packages (klayout, numpy, matplotlib, pytest) are installed from the project and PyPI into build/venv, which also gives the `codtank` command. CI runs .ci/run, which calls both on a clean clone with an empty HOME.

Single steps:
- `make tables` (`codtank tables --plot`, cached in build/gmid/, with build/gmid/stamp moved only when a table is built, so that `make design` solves again after any change of the tables and not otherwise) and `make figures`, which writes the tt plots into doc/figures/;
- `make design` (`codtank design`), which prints the prediction table and the budget rows and writes build/design/lna.json, about 20 s on one core;
- `make extract`, which extracts build/gds/lna_core.gds with Magic into build/extract/ in a few seconds: lna_core.spice with resistance and lna_core_c.spice with capacitance only. Capacitance must be summed from lna_core_c.spice, because Magic's RC netlist counts every coupling capacitance a second time as ground capacitance and drops the couplings of unlabelled nets;
- `make symmetry`, which holds the p and n sides of that extraction equal in wiring and in every coupling between the signal nets;
- `make parasitics`, which holds the engine's layout model (the M1 drain-to-source coupling and the wiring) within 10 % of that extraction;
- `make supply`, which holds the supply current of every band and gain mode at every corner of the last `signoff run` (build/signoff/lna) within 5 % of the engine's prediction and ties it to signoff's own rows; `make supply-op` runs the op bench with `signoff sim` into build/supply_op first and checks that folder;
- `make annotate` (`codtank annotate`), which writes the design's sizes into xschem/lna_core.sch. Run it and commit the schematic after every change of the design, because signoff's rebuilt check compares the committed schematic with the one annotated from the design just built.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at tt, ss_hot and ff_cold, and holds every figure against the specification table in signoff/lna.limits.toml, a copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The crossings of the corners (slow and cold, fast and hot at low and high supply, passives against transistors) run outside CI with `signoff run signoff/crossings.toml --only spec`, the short decks of the design-review cases with `make studies`, and the benches of the full block lna on its schematic at tt, ss_hot and ff_cold with `make lna-benches` (signoff/lna_schematic.toml, printouts in build/lna_benches). `build/venv/bin/python studies/layout_increments.py CELLS TABLE` holds the engine's layout increments against the extracted lna at tt, where CELLS is the cells.spice of a `signoff sim` run of the sp bench (doc/lna.rst, Layout increments).

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | schematics and symbols of lna, lna_core, lna_bias and lna_banks, the op, sp, noise, iip3, iip2, stab and startup testbenches of lna_core, and the sp, op, noise, stab, startup, iip3 and iip2 testbenches of lna (tb_lna_*) |
| benches/ | post scripts of the two-tone benches: coherent single-bin DFT, IIP3 and IIP2 |
| codtank/tables.py | device table runs, cache and lookup; `codtank tables` is in codtank/cli.py |
| codtank/spice.py | the run folder of every ngspice run the project starts: the kit's .spiceinit with one thread |
| codtank/engine/, codtank/smallsignal.py | the paper's equations, the nodal model, the solver and the design file (`codtank design`), one module a step: corners and kit passives, operating point and bias generator, tank and banks, solve, predictions and budgets, design file |
| codtank/kit.py | the kit's paths and model files, read by the tables, the engine and the ngspice runner |
| codtank/bands.py | the band search of the trim code |
| codtank/schematic.py | annotation of the xschem schematic (`codtank annotate`) |
| magic/devices.tcl | device generation with the kit's Magic generators |
| magic/extract.tcl | Magic RC and C extraction of lna_core, with the device cells flattened |
| codtank/layout/ | klayout.db placement and wiring of lna_core |
| codtank/checks/guardring.py | the guard-ring and row-dummy rule check (KLayout Python) |
| codtank/checks/extraction.py | reader of extracted netlists, parasitic capacitance summed by net pair |
| codtank/checks/symmetry.py | the p/n symmetry check of the extraction (`make symmetry`) |
| codtank/checks/parasitics.py | the engine's layout model against the extraction (`make parasitics`) |
| codtank/checks/supply.py | the supply current of a signoff run against the engine (`make supply`) |
| signoff/ | signoff configuration, the locked limits, the crossings variant and the pending list |
| tests/ | pytest; tests/cases for own inputs, tests/faults for planted test bugs |
| studies/ | short decks of the design-review cases, the IIP2 mismatch study and the layout increments study of lna, run outside CI |
| doc/ | notes on lna_core, its benches, the device tables, the engine and the design review; doc/figures/ holds plots generated by `make figures` |
