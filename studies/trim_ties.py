import argparse
import collections
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from codtank import bands  # noqa: E402

CONFIG = "studies/trim_ties.toml"
BENCH = "trim_gains"
DECK = ROOT / "build" / "studies" / "trim_ties" / "tb_lna_trim_gains.spice"
SOURCE = ROOT / "build" / "netlist" / "tb_lna_sp.spice"
CORNERS = ["tt", "ss_hot", "ff_cold"]
BANDS = ["18", "21", "24"]
CODES = range(16)
OLD_TIE = 1e-6
TIMEOUT = 1800

# STUDY CONTROL BLOCK
# The first loop is the search that the sp and noise benches made until commit 3ce5822 (alterparam and reset
# at every code), the second that of the two-tone benches, and of every bench since (alter of the trim sources
# after one reset). Both print every code's gain.
CONTROL = """.control
set numdgt=12
let band_index = 0
let pin_level = 0
op
foreach band 18 21 24
  let const.band_index = ($band - 18)/3
  alterparam band_code = $&const.band_index
  if $band = 18
    set centre = 1.84e9
  end
  if $band = 21
    set centre = 2.135e9
  end
  if $band = 24
    set centre = 2.44175e9
  end
  alterparam lg_on = 0
  alterparam att_on = 0
  alterparam ctank_detune = 0
  alterparam vdd = 1.2
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam trim_code = $code
    reset
    option temp = 27
    ac lin 1 $centre $centre
    let gain_{$band}_code_{$code} = mag(v(out_p) - v(out_n))
    print gain_{$band}_code_{$code}
  end
  reset
  option temp = 27
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let const.pin_level = 1.2*($code - 2*floor($code/2))
    alter @vtrim0[dc] = $&const.pin_level
    let const.pin_level = 1.2*(floor($code/2) - 2*floor($code/4))
    alter @vtrim1[dc] = $&const.pin_level
    let const.pin_level = 1.2*(floor($code/4) - 2*floor($code/8))
    alter @vtrim2[dc] = $&const.pin_level
    let const.pin_level = 1.2*floor($code/8)
    alter @vtrim3[dc] = $&const.pin_level
    ac lin 1 $centre $centre
    let gain_alter_{$band}_code_{$code} = mag(v(out_p) - v(out_n))
    print gain_alter_{$band}_code_{$code}
  end
end
.endc"""

GAIN_LINE = re.compile(r"^(gain(?:_alter)?)_(\d\d)_code_(\d+)\s*=\s*([-+]?\d+\.?\d*(?:e[-+]?\d+)?)$")


class StudyError(Exception):
    pass


# DECK AND RUNS
def study_deck(text):
    """The sp bench with every line kept but its control block, which prints every code's centre gain."""
    deck, count = re.subn(r"(?ms)^\.control$.*?^\.endc$", lambda _: CONTROL, text)
    if count != 1:
        raise StudyError(f"{SOURCE} holds {count} control blocks, expected one")
    return deck


def run_folder(output, run, corner):
    return output / f"run_{run}_{corner}"


def simulate(output, run, corner):
    folder = run_folder(output, run, corner)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(folder)]
    with open(output / f"run_{run}_{corner}.txt", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(command)} ended with {done.returncode}")
    return folder


def gains_of(folder, corner):
    """{(kind, band): {code: gain}} from the run log, every band and code present exactly once."""
    path = folder / "spec" / BENCH / corner / "run.log"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    gains = collections.defaultdict(dict)
    for line in path.read_text().splitlines():
        match = GAIN_LINE.match(line.strip())
        if match:
            kind, band, code, value = match.groups()
            if int(code) in gains[kind, band]:
                raise StudyError(f"{path}: {kind} {band} code {code} printed twice")
            gains[kind, band][int(code)] = float(value)
    for kind in ("gain", "gain_alter"):
        for band in BANDS:
            if sorted(gains[kind, band]) != list(CODES):
                raise StudyError(f"{path}: {kind} of band {band} lacks codes")
            if not all(value > 0 for value in gains[kind, band].values()):
                raise StudyError(f"{path}: {kind} of band {band} holds a gain that is not positive")
    return gains


# NETLISTS
def elements(path):
    """Device and parasitic lines of an extracted netlist by name, as (nets, value words)."""
    result = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "RCX":
            continue
        if words[0][0] == "X":
            plain = [word for word in words[1:] if "=" not in word]
            result[words[0]] = (plain[:-1], [plain[-1], *[word for word in words if "=" in word]])
        else:
            result[words[0]] = (words[1:3], words[3:])
    return result


def base(net):
    return net.split("__")[0]


def compare(first, other):
    """How two extractions of the same layout differ."""
    one, two = elements(first), elements(other)
    if set(one) != set(two):
        raise StudyError(f"{first} and {other} hold other element names")
    parasitics = [collections.Counter((name[0], tuple(sorted(map(base, nets))), *values)
                                      for name, (nets, values) in lines.items() if name[0] in "RC")
                  for lines in (one, two)]
    moved = collections.Counter()
    for name in one:
        if name[0] == "X":
            for net, again in zip(one[name][0], two[name][0]):
                if net != again:
                    moved[base(net)] += 1
    return {
        "identical": first.read_text() == other.read_text(),
        "values_by_name": sum(one[name][1] != two[name][1] for name in one),
        "same_values_by_net": parasitics[0] == parasitics[1],
        "devices_same": all(one[name][1] == two[name][1] for name in one if name[0] == "X"),
        "moved": moved,
        "count": len(one),
    }


# FIGURES
def spread(values):
    return max(values) / min(values) - 1


def gap(gains):
    """Best over second-best centre gain, less one."""
    best, second = sorted(gains.values(), reverse=True)[:2]
    return best / second - 1


def nearest_decision(gains, tie):
    """The smallest distance, as a ratio, of any step of the search from its threshold."""
    best = None
    distance = float("inf")
    for code in sorted(gains):
        if best is not None:
            distance = min(distance, abs(gains[code] / (gains[best] * (1 + tie)) - 1))
        if best is None or gains[code] > gains[best] * (1 + tie):
            best = code
    return distance


def report(results, comparisons, tie, command, commit):
    runs = sorted({run for run, _ in results})
    lines = [f"Generated by `build/venv/bin/python studies/trim_ties.py {command}` from runs on commit {commit}; "
             "do not edit.",
             "",
             f"Extractions: {len(runs)} runs of `signoff sim {CONFIG} {BENCH}` at each of {', '.join(CORNERS)}, "
             f"each extracting lna afresh ({len(results)} in all).",
             "Centre gain |v(out_p) - v(out_n)| of every trim code at 27 C and 1.2 V, with the corner's process "
             "and passives.",
             ""]

    lines.append(f"NETLISTS ({len(comparisons)} runs against run {runs[0]} {CORNERS[0]})")
    same = [key for key, found in comparisons.items() if found["identical"]]
    lines.append(f"  identical: {', '.join(same) or 'none'}")
    kept = all(found["devices_same"] and found["same_values_by_net"] for found in comparisons.values())
    lines.append(f"  same element names, device parameters and R and C values on every net in every run: {kept}")
    renamed = [found["values_by_name"] for found in comparisons.values()]
    lines.append(f"  R and C lines with another value under the same name: {min(renamed)} to {max(renamed)}")
    nets = sorted({net for found in comparisons.values() for net in found["moved"]})
    ranges = [f"{net} {min(found['moved'][net] for found in comparisons.values())} to "
              f"{max(found['moved'][net] for found in comparisons.values())}" for net in nets]
    lines.append(f"  device terminals on another node of their net: {', '.join(ranges) or 'none'}")
    lines.append("")

    lines.append(f"GAINS (spread: largest max/min - 1 of one code over the runs; gap: smallest best/second-best - 1; "
                 f"margin: nearest step of the search to its threshold at tie {tie:g})")
    lines.append(f"{'corner':8} {'band':4} {'spread':>8} {'spread2':>8} {'pair':>8} {'gap':>8} {'alter':>8} "
                 f"{'codes 1e-6':>16} {'codes tie':>16} {'margin':>8}")
    worst = {"spread": 0.0, "pair": 0.0, "alter": 0.0, "margin": float("inf")}
    for corner in CORNERS:
        for band in BANDS:
            per_run = [results[run, corner]["gain", band] for run in runs]
            alter = [results[run, corner]["gain_alter", band] for run in runs]
            every = max(spread([gains[code] for gains in per_run]) for code in CODES)
            top = sorted(per_run[0], key=per_run[0].get, reverse=True)[:2]
            leading = max(spread([gains[code] for gains in per_run]) for code in top)
            pair = spread([gains[top[0]] / gains[top[1]] for gains in per_run])
            least_gap = min(gap(gains) for gains in per_run)
            methods = max(abs(one[code] / two[code] - 1) for one, two in zip(per_run, alter) for code in CODES)
            old = ",".join(str(bands.pick(gains, OLD_TIE)) for gains in per_run)
            new = ",".join(str(bands.pick(gains, tie)) for gains in per_run + alter)
            margin = min(nearest_decision(gains, tie) for gains in per_run + alter)
            worst = {"spread": max(worst["spread"], every), "pair": max(worst["pair"], pair),
                     "alter": max(worst["alter"], methods), "margin": min(worst["margin"], margin)}
            lines.append(f"{corner:8} {band:4} {every:8.1e} {leading:8.1e} {pair:8.1e} {least_gap:8.1e} {methods:8.1e} "
                         f"{old:>16} {new:>16} {margin:8.1e}")
    lines += ["",
              "spread2 is the spread of the two leading codes and pair that of their ratio; alter is the largest",
              "gain ratio less one between the reset search (sp, noise) and the alter search (iip3, iip2) on the",
              "same run; codes 1e-6 lists the old rule on the reset runs, codes tie the rule at the tie on the",
              "reset runs, then on the alter runs.",
              "",
              f"Largest spread {worst['spread']:.1e}, of a ratio of the two leading codes {worst['pair']:.1e}, "
              f"largest reset against alter {worst['alter']:.1e}, "
              f"nearest step from the threshold {worst['margin']:.1e}, at tie {tie:g}."]
    return "\n".join(lines) + "\n"


def commit_of():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    if head.returncode != 0:
        raise StudyError("git rev-parse failed")
    return head.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description="centre gain of every trim code over fresh extractions of lna")
    parser.add_argument("--runs", type=int, default=5)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--tie", type=float, default=bands.TIE)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "studies" / "trim_ties")
    parser.add_argument("--reuse", action="store_true", help="report on the run folders already in the output")
    parser.add_argument("--report", type=pathlib.Path)
    args = parser.parse_args()
    if args.runs < 2:
        parser.error("--runs must be at least 2")

    args.output.mkdir(parents=True, exist_ok=True)
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text(study_deck(SOURCE.read_text()))
    keys = [(run, corner) for run in range(1, args.runs + 1) for corner in CORNERS]
    stamp = args.output / "commit.txt"
    if not args.reuse:
        stamp.write_text(commit_of() + "\n")
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for future in [pool.submit(simulate, args.output, *key) for key in keys]:
                future.result()

    results = {key: gains_of(run_folder(args.output, *key), key[1]) for key in keys}
    cells = {key: run_folder(args.output, *key) / "spec" / BENCH / key[1] / "cells.spice" for key in keys}
    first = cells[keys[0]]
    comparisons = {f"run {run} {corner}": compare(first, path) for (run, corner), path in cells.items()
                   if path != first}

    command = f"--runs {args.runs}" + (f" --tie {args.tie:g}" if args.tie != bands.TIE else "") + \
        (f" --report {args.report}" if args.report else "")
    if not stamp.is_file():
        raise StudyError(f"{stamp} is missing, so the commit of the runs is not known")
    text = report(results, comparisons, args.tie, command, stamp.read_text().strip())
    print(text, end="")
    if args.report:
        args.report.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (StudyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"trim_ties: {error}")
