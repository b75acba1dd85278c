# codtank

codtank takes the fully differential shunt positive-feedback common-gate LNA from its design equations to a laid-out, extracted and signed-off block on IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, 1.2 V). The circuit is the one of "A 0.13 μm CMOS Front-End, for DCS1800/UMTS/802.11b-g With Multiband Positive Feedback Low-Noise Amplifier" (Sections II and III.A).

The block `lna` holds three cells. `lna_core` carries the common-gate input devices M1A and M1B, the cross-coupled PMOS feedback devices M2 with their MIM coupling capacitors and rppd gate resistors, and the MIM capacitors CN that neutralise part of the M1 drain-to-source coupling. `lna_bias` holds the constant-gm bias generator with its start-up, the band legs of the vbp replica and the gain-step and loop switches. `lna_banks` holds the fixed tank capacitor C0, the band and 4-bit trim banks and the load shunt RL. The sizing engine reads gm/ID, fT and intrinsic-gain tables of sg13_lv_nmos and sg13_lv_pmos, solves the design over every corner and crossing and annotates its sizes into the three schematics. Every cell is drawn from Magic devices by klayout.db scripts, and is DRC and LVS clean.

signoff runs the op, sp, noise, iip3, iip2, stab and startup benches on the extracted `lna`, driven through its pins, at tt, ss_hot and ff_cold. On a clean clone of commit a2f74db, `taskset -c 0,1 bash .ci/run` ended in SIGNOFF PASS after 64 min 3 s, of which signoff took 3418 s; that is past the 60-minute budget on two cores, which signoff/pending keeps open as codtank:ci:time. signoff/pending lists every part and row that is still open. Our notes in doc/ cover the full block, lna_core, the transient benches, the design engine, the device tables and the design review.

## Use

On a new machine, from the project root:

| Command | What it does |
|---|---|
| `make` | builds the Python environment, the device tables (ngspice), the design (engine), the netlists (xschem), the devices (Magic), the layout (klayout.db), runs the guard-ring and row-dummy rule check, extracts the layout with Magic, holds its two sides equal and the layout model against it, and runs `signoff run signoff/lna.toml` and the supply-current check on its op figures |
| `make test` | builds the Python environment, the device tables, the design and the netlists, and runs the tests (pytest, as two processes at once) |

Both need the tools of the machine image on PATH (ngspice 45, xschem, Magic, KLayout, signoff) and PDK_ROOT holding ihp-sg13g2. codtank and its Python packages (klayout, numpy, matplotlib, pytest) are installed from the project and PyPI into build/venv, which also gives the `codtank` command. CI runs .ci/run, which calls both on a clean clone with an empty HOME.

Single steps:
- `make tables` runs `codtank tables --plot` and caches the tables in build/gmid/. It moves build/gmid/stamp only when it built a table, so that `make design` solves again after any change of the tables and not otherwise. `make figures` writes the tt plots into doc/figures/.
- `make design` runs `codtank design`, which prints the prediction table and the budget rows and writes build/design/lna.json. It took 140 s in the two-core run above.
- `make annotate` runs `codtank annotate`, which writes the design's sizes into xschem/lna_core.sch, xschem/lna_bias.sch and xschem/lna_banks.sch. Run it and commit the schematics after every change of the design, because signoff's rebuilt check compares each committed schematic with the one annotated from the design just built.
- `make extract` extracts lna_core into build/extract/ and lna into build/extract_lna/ with Magic, each as an RC netlist and a C-only netlist (lna_core_c.spice, lna_c.spice). Capacitance must be summed from the C-only netlist, because Magic's RC netlist counts every coupling capacitance a second time as ground capacitance and drops the couplings of unlabelled nets.
- `make guardring`, `make symmetry` and `make parasitics` run the own checks on lna_core and lna: the guard ring and row dummies of M1, the p/n symmetry of the extraction, and the engine's layout model and the parasitic budgets against it.
- `make startup-study` lets the reference of lna go from its zero-current state with and without MS_KICK, and sweeps and ramps its supply, on the schematic at every corner and crossing. It writes studies/startup_study.txt in about 3 minutes on one core.
- `make supply` holds the supply current of every band and gain mode at every corner of the last `signoff run` (build/signoff/lna) within 5 % of the engine's prediction, and ties it to signoff's own rows. `make supply-op` first runs the op bench with `signoff sim` into build/supply_op and then checks that folder.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at tt, ss_hot and ff_cold, and holds every figure against the specification table in signoff/lna.limits.toml, a copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

These run outside CI:
- the crossings of the corners, with the `signoff sim signoff/crossings.toml` command of the full block notes (Crossings);
- the short decks of the design-review cases and the SR1 plate-path study, with `make studies`;
- the benches of lna on its schematic at tt, ss_hot and ff_cold, with `make lna-benches` (signoff/lna_schematic.toml, printouts in build/lna_benches);
- the start-up study, with `make startup-study` (full block notes, Start-up study);
- the trim ties study, `build/venv/bin/python studies/trim_ties.py --runs 10 --report studies/trim_ties.txt`, which extracts lna afresh ten times at each CI corner and prints the centre gain of every trim code (bench notes, Trim ties); run it again after a change of the design or the layout;
- `build/venv/bin/python studies/layout_increments.py CELLS TABLE`, which holds the engine's layout increments against the extracted lna at tt, where CELLS is the cells.spice of a `signoff sim` run of the sp bench (full block notes, Layout increments).

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | schematics and symbols of lna, lna_core, lna_bias and lna_banks, the sp, op, noise, stab, startup, iip3 and iip2 testbenches of lna (tb_lna_*), and the op, sp and noise testbenches of lna_core, which the engine's agreement test runs |
| benches/ | post scripts of the two-tone benches: coherent single-bin DFT, IIP3 and IIP2 |
| codtank/tables.py | device table runs, cache and lookup; `codtank tables` is in codtank/cli.py |
| codtank/spice.py | the run folder of every ngspice run the project starts: the kit's .spiceinit with one thread |
| codtank/engine/, codtank/smallsignal.py | the paper's equations, the nodal model, the solver and the design file (`codtank design`), one module a step: corners and kit passives, operating point and bias generator, tank and banks, solve, predictions and budgets, design file |
| codtank/kit.py | the kit's paths and model files, read by the tables, the engine and the ngspice runner |
| codtank/bands.py | the band search of the trim code |
| codtank/schematic.py | annotation of the xschem schematic (`codtank annotate`) |
| magic/ | device generation with the kit's Magic generators (devices.tcl, devices_bias.tcl, devices_banks.tcl, with the sizes of device_sizes.tcl) and the RC and C extraction (extract.tcl), with the device cells flattened |
| codtank/layout/ | klayout.db placement and wiring of lna_core, lna_bias and lna_banks, and their placement in lna |
| codtank/checks/guardring.py | the guard-ring and row-dummy rule check (KLayout Python) |
| codtank/checks/extraction.py | reader of extracted netlists, parasitic capacitance summed by net pair |
| codtank/checks/symmetry.py | the p/n symmetry check of the extraction (`make symmetry`) |
| codtank/checks/parasitics.py | the engine's layout model against the extraction (`make parasitics`) |
| codtank/checks/supply.py | the supply current of a signoff run against the engine (`make supply`) |
| signoff/ | signoff configuration, the locked limits, the crossings variant and the pending list |
| tests/ | pytest; tests/cases for own inputs, tests/faults for planted test bugs |
| studies/ | short decks of the design-review cases, the SR1 plate-path study, the layout increments study, the start-up study and the trim ties study of lna, with their reports, run outside CI |
| doc/ | notes on lna, lna_core, the transient benches, the device tables, the engine and the design review; doc/figures/ holds plots generated by `make figures` |
