# codtank

codtank takes the fully differential shunt positive-feedback common-gate LNA from its design equations to a laid-out, extracted and signed-off block on IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, 1.2 V). The circuit is the one of "A 0.13 μm CMOS Front-End, for DCS1800/UMTS/802.11b-g With Multiband Positive Feedback Low-Noise Amplifier" (Sections II and III.A).

The first cell, `lna_core`, is built: the common-gate input devices M1A and M1B, the cross-coupled PMOS feedback devices M2 with their MIM coupling capacitors and rppd gate resistors. Its notes are in doc/lna_core.rst, and the design review in doc/design_review.rst. The sizing engine, the device tables, the bias generator, the banks and the full block are not built yet. signoff/pending lists every part and row that is still open.

## Use

On a new machine, from the project root:

| Command | What it does |
|---|---|
| `make` | builds the Python environment, the netlists (xschem), the devices (Magic), the layout (klayout.db), runs the guard-ring rule check and `signoff run signoff/lna.toml` |
| `make test` | builds the Python environment and the netlists, and runs the tests (pytest) |

Both need the tools of the machine image on PATH (ngspice 45, xschem, Magic, KLayout, signoff) and PDK_ROOT holding ihp-sg13g2. The Python packages (klayout, numpy, pytest) come from PyPI into build/venv. CI runs .ci/run, which calls both on a clean clone with an empty HOME.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at tt, ss_hot and ff_cold, and holds every figure against the specification table in signoff/lna.limits.toml, a copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The crossings of the corners (slow and cold, fast and hot at low and high supply, passives against transistors) run outside CI with `signoff run signoff/crossings.toml --only spec`, and the short decks of the design-review cases with `make studies`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | lna_core schematic and symbol, the op and sp testbenches |
| magic/devices.tcl | device generation with the kit's Magic generators |
| codtank/layout/ | klayout.db placement and wiring of lna_core |
| codtank/checks/guardring.py | the guard-ring rule check (KLayout Python) |
| signoff/ | signoff configuration, the locked limits, the crossings variant and the pending list |
| tests/ | pytest; tests/cases for own inputs, tests/faults for planted test bugs |
| studies/ | short decks of the design-review cases, run outside CI |
| doc/ | notes on lna_core and the design review |
