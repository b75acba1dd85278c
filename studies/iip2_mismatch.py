import argparse
import concurrent.futures
import pathlib
import re
import shutil
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import iip2  # noqa: E402
import twotone  # noqa: E402
from codtank import spice  # noqa: E402

# DEVICE GROUPS OF THE EXTRACTED LNA_CORE AND THE BENCH
# Each keeps the mismatch of its own groups. The m1_ entries also zero the other NMOS mismatch terms of the kit.
GROUPS = {
    "all": (None, ()),
    "none": (set(), ()),
    "m1": ({"m1"}, ()),
    "m2": ({"m2"}, ()),
    "cc_rb": ({"cc", "rb"}, ()),
    "cn": ({"cn"}, ()),
    "bench": ({"replica"}, ()),
    "m1_threshold": ({"m1"}, ("factuo", "dw", "dl")),
    "m1_mobility": ({"m1"}, ("delvto", "dw", "dl")),
    "m1_size": ({"m1"}, ("delvto", "factuo")),
}
KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


def group_of(line):
    """The group of an instance line, or None for a line that draws no mismatch."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    kind = next((word for word in words[1:] if word in KINDS), None)
    if kind is None:
        return None
    if words[0].lower() in ("xmr1", "xmr2"):
        return "replica"
    if kind == "sg13_lv_nmos":
        return "m1"
    if kind == "sg13_lv_pmos":
        return "m2"
    if kind == "rppd":
        return "rb"
    length = re.search(r"\bl=([0-9.]+)u", line)
    return "cc" if length and float(length[1]) > 10 else "cn"


def switched(text, kept):
    """The netlist with mm_ok=0 on every instance whose group is not kept."""
    lines = []
    for line in text.splitlines():
        group = group_of(line)
        if group is not None and kept is not None and group not in kept:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(source, folder, group, seed):
    kept, zeroed = GROUPS[group]
    shutil.rmtree(folder, ignore_errors=True)
    spice.prepare(folder)
    deck = (source / "run.sp").read_text()
    deck, count = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", deck)
    if count != 1:
        raise SystemExit(f"{source}/run.sp has no single .option seed line")

    # The last .param of a name wins, so these override the kit's mismatch library.
    zeros = "".join(f".param sg13g2_lv_nmos_{term}_mm=0\n" for term in zeroed)
    deck = re.sub(r"(?m)^\.end[ \t]*$", lambda _: zeros + ".end", switched(deck, kept))
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(switched((source / "cells.spice").read_text(), kept))


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=spice.environment(folder), timeout=1800)
    if done.returncode != 0:
        raise twotone.RecordError(f"ngspice ended with {done.returncode}; see {folder / 'run.log'}")
    return iip2.figures(folder)["iip2_21_hi_dbm"]


def main():
    parser = argparse.ArgumentParser(description="IIP2 over mismatch samples with one device group's mismatch at a time")
    parser.add_argument("source", type=pathlib.Path, help="a signoff iip2 sample folder with run.sp and cells.spice")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "studies" / "iip2_mismatch")
    args = parser.parse_args()

    runs = {}
    for group in args.groups.split(","):
        seeds = [1] if GROUPS[group][0] == set() else range(1, args.samples + 1)
        for seed in seeds:
            folder = args.output / group / f"seed_{seed}"
            prepare(args.source, folder, group, seed)
            runs[group, seed] = folder

    figures = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        done = {pool.submit(simulate, folder): key for key, folder in runs.items()}
        for future in concurrent.futures.as_completed(done):
            try:
                figures[done[future]] = future.result()
            except (twotone.RecordError, subprocess.TimeoutExpired) as error:
                print(f"{done[future]}: {error}", file=sys.stderr)

    print("group     samples    least    mean   sigma    most  (iip2_21_hi_dbm)")
    for group in args.groups.split(","):
        values = [figures[key] for key in runs if key[0] == group and key in figures]
        if not values:
            print(f"{group:<9} no value")
            continue
        sigma = statistics.stdev(values) if len(values) > 1 else 0.0
        mean = statistics.fmean(values)
        print(f"{group:<9} {len(values):>7} {min(values):8.2f} {mean:7.2f} {sigma:7.2f} {max(values):7.2f}")
    with open(args.output / "figures.csv", "w") as table:
        table.write("group,seed,iip2_21_hi_dbm\n")
        for (group, seed), value in sorted(figures.items()):
            table.write(f"{group},{seed},{value:.4f}\n")
    return 0 if len(figures) == len(runs) else 1


if __name__ == "__main__":
    sys.exit(main())
