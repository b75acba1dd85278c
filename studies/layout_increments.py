import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from codtank import engine  # noqa: E402
from ngspice_deck import netlist, run_deck  # noqa: E402
from test_agreement import body, header, with_control  # noqa: E402

BANDS = ["18", "21", "24"]
NOISE_BANDS = ["21", "24"]
CELLS = {"lna", "lna_core", "lna_bias", "lna_banks"}
BENCH_FILES = ["xschem/tb_lna_sp.sch", "xschem/tb_lna_noise.sch"]
CORNER = "tt"
TIMEOUT = 1800

# TOLERANCES
# The step is a difference of two gains, so it is held to the gain's tolerance.
TOLERANCES_DB = {"s11": 1.0, "gain": 0.5, "step": 0.5, "nf": 0.1}

# Settings outside their tolerance on the rc extraction, kept in as listed misses
RESISTANCE = "wiring resistance, which the layout model leaves out (within on the C-only extraction of the layout)"
MISSES = {"nf_21_hi": RESISTANCE, "nf_24_hi": RESISTANCE, "s11_21_lo": RESISTANCE}


def settings():
    """Every judged figure as (setting, bench, printed name, engine key)."""
    rows = []
    for band in BANDS:
        rows += [(f"s11_{band}_hi", "sp", f"s11_{band}_hi_db", "s11_hi_db"),
                 (f"gain_{band}_hi", "sp", f"gain_{band}_hi_db", "gain_hi_db")]
        if band in NOISE_BANDS:
            rows.append((f"nf_{band}_hi", "noise", f"nf_{band}_hi_db", "nf_hi_db"))
        rows += [(f"s11_{band}_lo", "sp", f"s11_{band}_lo_db", "s11_lo_db"),
                 (f"gain_{band}_lo", "sp", f"gain_{band}_lo_db", "gain_lo_db"),
                 (f"step_{band}", "sp", f"step_{band}_db", "step_db")]
    return rows


SETTINGS = [setting for setting, _, _, _ in settings()]


# JUDGING
@dataclasses.dataclass(frozen=True)
class Row:
    setting: str
    schematic: float
    extracted: float
    without_layout: float
    with_layout: float
    tolerance: float

    @property
    def simulated(self):
        return self.extracted - self.schematic

    @property
    def predicted(self):
        return self.with_layout - self.without_layout

    @property
    def difference(self):
        return self.predicted - self.simulated

    @property
    def within(self):
        return abs(self.difference) <= self.tolerance


def tolerance(setting):
    kind = setting.split("_", 1)[0]
    if kind not in TOLERANCES_DB:
        raise ValueError(f"{setting}: no tolerance for figures of kind {kind}")
    return TOLERANCES_DB[kind]


def judge(setting, extracted, schematic, with_layout, without_layout):
    """The bench's increment (extracted minus schematic) against the engine's (with its layout model
    minus without) for one setting."""
    values = {"extracted": extracted, "schematic": schematic, "engine with layout": with_layout,
              "engine without layout": without_layout}
    for source, value in values.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{setting}: the {source} figure is missing or not a number ({value!r})")
    return Row(setting, float(schematic), float(extracted), float(without_layout), float(with_layout),
               tolerance(setting))


def compare(extracted, schematic, with_layout, without_layout):
    """A row for every setting, from four dictionaries of figures keyed by setting."""
    return [judge(setting, extracted.get(setting), schematic.get(setting), with_layout.get(setting),
                  without_layout.get(setting)) for setting in SETTINGS]


def unexpected(rows, misses):
    """Settings outside their tolerance without a listed cause, and listed ones that came within."""
    problems = [f"{row.setting} is outside its tolerance and not a listed miss" for row in rows
                if not row.within and row.setting not in misses]
    problems += [f"{row.setting} is a listed miss but within its tolerance" for row in rows
                 if row.within and row.setting in misses]
    return problems


def result(row, misses):
    if row.within:
        return "within"
    return "outside, listed" if row.setting in misses else "outside"


# DECKS
def cell_netlist(path):
    text = pathlib.Path(path).read_text()
    if not re.search(r"^\.subckt lna\s", text, re.MULTILINE | re.IGNORECASE):
        raise ValueError(f"{path} holds no subcircuit lna")
    return text


def block_deck(bench, cells, corner):
    """The bench with its own copies of the cells dropped and the given netlist of lna in their place."""
    found = set()

    def drop(match):
        found.add(match.group(1).lower())
        return ""

    text = re.sub(r"^\.subckt (\S+).*?^\.ends\b.*?$\n?", drop, body(bench), flags=re.MULTILINE | re.DOTALL)
    if found != CELLS:
        raise ValueError(f"the bench defines the subcircuits {sorted(found)}, not those of lna {sorted(CELLS)}")
    return header(corner, corner.res) + cells + "\n" + text


def held(bench, codes):
    """The bench with its trim search replaced by the given code of each band, so that the rest
    of the control block runs at that code."""
    control = re.search(r"^\.control$\n(.*?)^\.endc$", bench, re.MULTILINE | re.DOTALL)
    if control is None:
        raise ValueError("the bench has no control block")
    bands = re.search(r"^foreach band ([0-9 ]+)$", control.group(1), re.MULTILINE)
    if bands is None:
        raise ValueError("the bench has no loop over the bands")
    lines = []
    for band in bands.group(1).split():
        code = codes.get(band)
        if code is None:
            raise ValueError(f"no code to hold in the {band} band")
        if code not in range(16):
            raise ValueError(f"code {code!r} of the {band} band is not a code from 0 to 15")
        lines += [f"  if $band = {band}", f"    let const.best_code = {code}", "  end"]
    text, count = re.subn(r"^  while const\.code < 16$.*?^  end$\n", lambda _: "\n".join(lines) + "\n",
                          control.group(1), flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise ValueError("the bench has no single trim search to replace")
    return with_control(bench, text.splitlines())


def codes_of(figures, bands):
    codes = {}
    for band in bands:
        value = figures.get(f"trim_{band}")
        if value is None or not math.isfinite(value) or value != round(value) or round(value) not in range(16):
            raise ValueError(f"the bench printed no trim code from 0 to 15 in the {band} band ({value!r})")
        codes[band] = int(round(value))
    return codes


# RUNS
def simulate(deck, folder, codes=None):
    figures = run_deck(deck, folder, TIMEOUT)
    (folder / "figures.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
    if codes is not None and codes_of(figures, codes) != codes:
        raise ValueError(f"{folder}: the run held {codes_of(figures, codes)}, not {codes}")
    return figures


def by_setting(figures):
    """Printed figures of the sp and noise runs, keyed by setting."""
    return {setting: figures[bench].get(name) for setting, bench, name, _ in settings()}


def predictions(design, codes, layout):
    results = {band: engine.predict_band(design, CORNER, BANDS.index(band), code=code, layout=layout)
               for band, code in codes.items()}
    return {setting: results[setting.split("_")[1]][key] for setting, _, _, key in settings()}


def run_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *BENCH_FILES], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.split()[1::2]
    if not changed:
        return f"ngspice on the tree of commit {commit}"
    return f"ngspice on the tree of commit {commit} with {' and '.join(changed)} of its working tree"


# TABLE
def number(value, signed=False):
    """A figure as the documents print it, with a true minus sign."""
    text = f"{value:+.2f}" if signed else f"{value:.2f}"
    return text.replace("-", "−")


def table(rows, codes, name, misses=MISSES):
    columns = ["Setting", "Schematic (dB)", "Extracted (dB)", "Extracted − schematic (dB)",
               "Engine without (dB)", "Engine with (dB)", "With − without (dB)", "Difference (dB)",
               "Tolerance (dB)", "Result"]
    at = ", ".join(f"{code} ({band[0]}.{band[1]} GHz)" for band, code in codes.items())
    lines = [f".. list-table:: Layout increments at {CORNER}, trim codes {at}, {name}", "   :header-rows: 1", ""]
    for cells in [columns] + [[row.setting, number(row.schematic), number(row.extracted), number(row.simulated, True),
                               number(row.without_layout), number(row.with_layout), number(row.predicted, True),
                               number(row.difference, True), f"{row.tolerance:g}",
                               result(row, misses)] for row in rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="The engine's layout increments against the extraction of lna "
                                                 "at tt, at the trim code of the extracted sp bench")
    parser.add_argument("extracted", type=pathlib.Path,
                        help="netlist of the extracted lna, such as the cells.spice of signoff sim")
    parser.add_argument("table", type=pathlib.Path, help="reStructuredText table to write")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "studies" / "layout_increments")
    args = parser.parse_args()

    corner = engine.read_corners()[CORNER]
    design, _ = engine.load_design()
    cells = {"schematic": netlist("lna"), "extracted": cell_netlist(args.extracted)}
    benches = {"sp": netlist("tb_lna_sp"), "noise": netlist("tb_lna_noise")}
    name = run_name()

    # CODE OF THE EXTRACTED SP BENCH
    extracted = {"sp": simulate(block_deck(benches["sp"], cells["extracted"], corner), args.output / "extracted_sp")}
    codes = codes_of(extracted["sp"], BANDS)
    print("trim codes of the extracted sp bench: " + ", ".join(f"{band} {code}" for band, code in codes.items()))

    # EVERY OTHER RUN AT THAT CODE
    noise_codes = {band: codes[band] for band in NOISE_BANDS}
    runs = {("schematic", "sp"): (held(benches["sp"], codes), cells["schematic"], codes),
            ("schematic", "noise"): (held(benches["noise"], noise_codes), cells["schematic"], noise_codes),
            ("extracted", "noise"): (held(benches["noise"], noise_codes), cells["extracted"], noise_codes)}
    schematic = {}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futures = {key: pool.submit(simulate, block_deck(bench, netlist_text, corner),
                                    args.output / f"{key[0]}_{key[1]}", held_codes)
                   for key, (bench, netlist_text, held_codes) in runs.items()}
        for (view, bench), future in futures.items():
            (extracted if view == "extracted" else schematic)[bench] = future.result()

    rows = compare(by_setting(extracted), by_setting(schematic), predictions(design, codes, True),
                   predictions(design, codes, False))
    text = table(rows, codes, name)
    args.table.write_text(text)
    print(text)
    outside = [row.setting for row in rows if not row.within]
    print(f"{len(rows) - len(outside)} of {len(rows)} settings within their tolerance")
    for setting in outside:
        print(f"{setting}: {MISSES.get(setting, 'not a listed miss')}")
    problems = unexpected(rows, MISSES)
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
