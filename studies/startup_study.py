import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from codtank import spice  # noqa: E402
from codtank.kit import kit_paths  # noqa: E402

CORNER_FILES = [ROOT / "signoff" / "lna.limits.toml", ROOT / "signoff" / "crossings.toml"]
BENCH = ROOT / "build" / "netlist" / "tb_lna_startup.spice"
PINS = ["band0", "band1", "trim0", "trim1", "trim2", "trim3", "lg", "att"]
VARIANTS = ["kick", "no_kick"]
KINDS = ["forced_dc", "forced_uic", "sweep", "ramp"]
SETTLED = 0.95
INPUTS = ["xschem", "codtank", "studies/startup_study.py", "signoff", "Makefile"]

# WINDOWS
# Every transient first runs the short window at a fine step. One that has not settled by its end runs
# again over the long window, because a reference that leaves its zero-current state by leakage alone
# can take milliseconds.
SHORT = (10e-9, 50e-6)
LONG = (1e-6, 20e-3)
SWEEP_STEP = 0.005
SWEEP_POINTS = [0.3, 0.4, 0.5, 0.6, 0.8, 1.0]


class StudyError(Exception):
    pass


# CORNERS
def corners(files=CORNER_FILES):
    found = {}
    for path in files:
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            found[corner["name"]] = corner
    return found


def header(corner, netlist):
    _, models, _ = kit_paths()
    params = " ".join(f"{name}={value}" for name, value in corner.get("params", {}).items())
    return "\n".join([
        f"* startup study at {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} {params}",
        f".include {netlist.resolve()}",
    ])


# BLOCK VARIANTS
# The same match serves the schematic (ref_p, start inside lna_bias) and the flat extraction
# (x2_ref_p and its pieces x2_ref_p__*).
KICK = re.compile(r"^(X\S+) (\S+) ((?:x2_)?start(?:__\S+)?) (\S+) (\S+) (sg13_lv_nmos\b.*)$", re.MULTILINE)
REF_P = re.compile(r"(?:x2_)?ref_p(?:__\S+)?")


def without_kick(text):
    """The block with MS_KICK's drain on vss: the terminal on ref_p moved to the device's own bulk."""
    found = [match for match in KICK.finditer(text)
             if REF_P.fullmatch(match[2]) or REF_P.fullmatch(match[4])]
    if len(found) != 1:
        raise StudyError(f"expected one NMOS with its gate on start and a terminal on ref_p, found {len(found)}")
    match = found[0]
    drain, source = (match[5], match[4]) if REF_P.fullmatch(match[2]) else (match[2], match[5])
    line = f"{match[1]} {drain} {match[3]} {source} {match[5]} {match[6]}"
    return text[:match.start()] + line + text[match.end():]


def reference_nets(text):
    """The probe names of ref_n and ref_p in a deck that places the block as x1, and every piece of each."""
    if re.search(r"^\.subckt lna_bias\b", text, re.MULTILINE):
        return {"ref_n": ["x1.x2.ref_n"], "ref_p": ["x1.x2.ref_p"]}
    nets = {}
    for net in ("ref_n", "ref_p"):
        pieces = sorted(set(re.findall(rf"(?<!\S)(x2_{net}(?:__\S+)?)(?!\S)", text)))
        if f"x2_{net}" not in pieces:
            raise StudyError(f"the netlist has no net x2_{net}")
        pieces.remove(f"x2_{net}")
        nets[net] = [f"x1.x2_{net}"] + [f"x1.{piece}" for piece in pieces]
    return nets


# DECKS
def bench_body(text):
    """The bench's parameters and its tank, choke and port elements, without its sources and analyses."""
    text = re.sub(r"^\.control$.*?^\.endc$", "", text, flags=re.MULTILINE | re.DOTALL)
    text = re.sub(r"^\.subckt .*?^\.ends\b.*?$", "", text, flags=re.MULTILINE | re.DOTALL)
    kept = [line for line in text.splitlines()[1:]
            if line.startswith(".param") or line.startswith(".option") or line[:1] in ("L", "R", "C", "x")]
    if not any(line.startswith("x1 ") for line in kept) or not any(line.startswith("LTP ") for line in kept):
        raise StudyError("the bench has no x1 or no tank")
    return kept


def sources(kind):
    if kind == "sweep":
        return ["Vdd vdd 0 dc 0"] + [f"E{pin} {pin} 0 vdd 0 {{level_{pin}/vdd}}" for pin in PINS]
    if kind == "ramp":
        return ["Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})"] + \
            [f"V{pin} {pin} 0 dc {{level_{pin}}} pwl(0 0 {{tramp}} {{level_{pin}}})" for pin in PINS]
    return ["Vdd vdd 0 dc {vdd}"] + [f"V{pin} {pin} 0 dc {{level_{pin}}}" for pin in PINS]


def analysis(kind, window, vdd):
    step, stop = window
    lines = [".control", "op", "let idd_op = -vdd#branch", "print idd_op"]
    if kind == "sweep":
        lines += [f"dc Vdd 0 {vdd} {SWEEP_STEP}", "let idd = -vdd#branch", "wrdata idd.txt idd"]
    else:
        uic = " uic" if kind == "forced_uic" else ""
        lines += [f"tran {step:g} {stop:g}{uic}", "let idd = -vdd#branch", "wrdata idd.txt idd"]
    return lines + [".endc", ".end"]


def deck(corner, netlist, body, kind, nets, window):
    lines = [header(corner, netlist), *body, *sources(kind)]
    if kind.startswith("forced"):
        # Without uic the .ic holds these nets through the initial operating point and lets go at t = 0,
        # so every other node starts from the zero-current state that they force. With uic the other
        # nodes start at 0 V instead, and each piece of an extracted net needs its own value.
        pieces = nets if kind == "forced_uic" else {net: names[:1] for net, names in nets.items()}
        values = {"ref_n": "0", "ref_p": str(corner["vdd"])}
        lines.append(".ic " + " ".join(f"v({name})={values[net]}" for net, names in pieces.items() for name in names))
    return "\n".join(lines + analysis(kind, window, corner["vdd"])) + "\n"


# RECORDS
def record(path):
    """The (x, y) pairs of a one-vector wrdata file."""
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    pairs = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            x, y = (float(word) for word in words)
        except ValueError:
            raise StudyError(f"{path}: unread line {line!r}") from None
        pairs.append((x, y))
    if len(pairs) < 2:
        raise StudyError(f"{path} holds {len(pairs)} points")
    return pairs


def settled_at(pairs, target):
    """The time from which the current stays at or above target to the end of the record, or None."""
    if pairs[-1][1] < target:
        return None
    time = pairs[0][0]
    for (t0, i0), (t1, i1) in zip(pairs, pairs[1:]):
        if i0 < target <= i1:
            time = t0 + (target - i0) * (t1 - t0) / (i1 - i0)
    return time


def value_at(pairs, x):
    """The record linearly interpolated at x, which must lie within it."""
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise StudyError(f"{x:g} lies outside the record ({pairs[0][0]:g} to {pairs[-1][0]:g})")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    return pairs[-1][1]


# RUNS
@dataclasses.dataclass
class Result:
    corner: str
    variant: str
    kind: str
    idd_op: float
    pairs: list
    window: tuple
    seconds: float


def simulate(folder, text):
    spice.prepare(folder)
    (folder / "run.sp").write_text(text)
    (folder / "idd.txt").unlink(missing_ok=True)
    # wait4 gives this run's own CPU time, which the children's totals of a pool of runs do not
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=spice.environment(folder))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "run.log").read_text()
    errors = [line for line in output.splitlines() if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if process.returncode != 0 or errors:
        raise StudyError(f"ngspice failed in {folder}: {' | '.join(errors[-3:])}")
    op = re.findall(r"^idd_op\s*=\s*(\S+)", output, re.MULTILINE)
    if len(op) != 1:
        raise StudyError(f"{folder}/run.log has no idd_op")
    return float(op[0]), record(folder / "idd.txt"), usage.ru_utime + usage.ru_stime


def run(case, folder):
    corner, netlist, body, kind, nets, variant, target = case
    window = SHORT
    idd_op, pairs, seconds = simulate(folder, deck(corner, netlist, body, kind, nets, window))
    if kind != "sweep" and settled_at(pairs, SETTLED * target(corner["name"], idd_op)) is None:
        window = LONG
        idd_op, pairs, more = simulate(folder, deck(corner, netlist, body, kind, nets, window))
        seconds += more
    return Result(corner["name"], variant, kind, idd_op, pairs, window, seconds)


# REPORT
def microseconds(seconds):
    return f"{seconds * 1e6:.3g} us" if seconds < 1e-3 else f"{seconds * 1e3:.3g} ms"


def transient_cell(result, reference, measured_at):
    """Time to 95 % of the reference, and the current at the bench's measuring time and at the end."""
    settled = settled_at(result.pairs, SETTLED * reference)
    reached = microseconds(settled) if settled is not None else f"not by {microseconds(result.window[1])}"
    at_bench = value_at(result.pairs, measured_at)
    # adding 0.0 prints a current of -0.0 as 0
    return (f"{result.pairs[0][1] * 1e3 + 0.0:.4g} mA at 0, {reached}, {at_bench * 1e3:.4g} mA at "
            f"{microseconds(measured_at)}, {result.pairs[-1][1] * 1e3:.4g} mA at {microseconds(result.pairs[-1][0])}")


def sweep_cell(result, vdd):
    points = [point for point in SWEEP_POINTS if point < vdd] + [vdd]
    return ", ".join(f"{value_at(result.pairs, point) * 1e3:.4g} mA at {point:g} V" for point in points)


def bench_time(text):
    found = re.findall(r"^\.param .*\btkick=([\d.]+)u\b", text, re.MULTILINE)
    if len(found) != 1:
        raise StudyError("the bench has no single tkick")
    return float(found[0]) * 1e-6


def report(results, corner_names, vdds, measured_at, source, command):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *INPUTS], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    lines = [f"Generated by studies/startup_study.py; not edited. Command: {command}",
             f"Commit {commit.stdout.strip()}{' with uncommitted changes to its inputs' if changed else ''}; "
             f"block {source}.",
             f"Times to {SETTLED:.0%} of the .op current of the block as drawn at each corner; currents at 0 s, at "
             f"the bench's measuring time and at the end of the window; CPU seconds of each run.",
             "no_kick is the same netlist with MS_KICK's terminal on ref_p moved to its bulk, vss.", ""]
    by_key = {(result.corner, result.variant, result.kind): result for result in results}
    for name in corner_names:
        reference = by_key[name, "kick", "forced_dc"].idd_op
        for variant in VARIANTS:
            lines.append(f"{name} {variant}: .op {by_key[name, variant, 'forced_dc'].idd_op * 1e3:.4g} mA")
            for kind in KINDS:
                result = by_key[name, variant, kind]
                cell = sweep_cell(result, vdds[name]) if kind == "sweep" else \
                    transient_cell(result, reference, measured_at)
                lines.append(f"  {kind:<10} {cell} ({result.seconds:.1f} s)")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Start-up of lna from its zero-current state, with and without "
                                                 "MS_KICK, at every corner and crossing")
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "build" / "netlist" / "lna.spice",
                        help="the schematic netlist of lna, or the cells.spice of a signoff run of the extracted lna")
    parser.add_argument("--corners", help="comma-separated corner names (default: every corner and crossing)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "studies" / "startup")
    parser.add_argument("--report", type=pathlib.Path, help="the text report to write (default: print only)")
    args = parser.parse_args()

    every = corners()
    names = args.corners.split(",") if args.corners else list(every)
    unknown = [name for name in names if name not in every]
    if unknown:
        raise SystemExit(f"unknown corners: {', '.join(unknown)}")
    bench = BENCH.read_text()
    body, measured_at = bench_body(bench), bench_time(bench)
    drawn = args.netlist.read_text()
    nets = reference_nets(drawn)
    netlists = {"kick": args.netlist}
    args.output.mkdir(parents=True, exist_ok=True)
    netlists["no_kick"] = args.output / "lna_no_kick.spice"
    netlists["no_kick"].write_text(without_kick(drawn))

    # The kick variant's own .op is the reference of both, so its forced_dc run goes first.
    cases = {(name, variant, kind): (every[name], netlists[variant], body, kind, nets, variant)
             for name in names for variant in VARIANTS for kind in KINDS}
    results = []
    references = {}

    def target(name, idd_op):
        return references.get(name, idd_op)

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        first = {pool.submit(run, cases[name, "kick", "forced_dc"] + (target,),
                             args.output / name / "kick" / "forced_dc"): name for name in names}
        for future in concurrent.futures.as_completed(first):
            result = future.result()
            references[result.corner] = result.idd_op
            results.append(result)
        rest = [pool.submit(run, case + (target,), args.output / key[0] / key[1] / key[2])
                for key, case in cases.items() if key[1:] != ("kick", "forced_dc")]
        results += [future.result() for future in rest]

    text = report(results, names, {name: every[name]["vdd"] for name in names}, measured_at,
                  os.path.relpath(args.netlist, ROOT), " ".join(["studies/startup_study.py", *sys.argv[1:]]))
    print(text)
    if args.report:
        args.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
