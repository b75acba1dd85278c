import argparse
import itertools
import sys

from codtank import checks
from codtank.checks import extraction

SIGNALS = ("in_p", "in_n", "out_p", "out_n", "gate_p", "gate_n")
SHARED = ("vg1", "vg1b", "vbp", "vdd", "vss")
MIRROR = {"in_p": "in_n", "in_n": "in_p", "out_p": "out_n", "out_n": "out_p", "gate_p": "gate_n", "gate_n": "gate_p"}
PAIRS = (("in_p", "in_n"), ("out_p", "out_n"), ("gate_p", "gate_n"))

# (absolute tolerance, tolerance relative to the larger side, which of the two applies)
TOTAL = (2e-15, 0.02, max)
TO_SHARED = (2e-15, 0.10, max)
# A coupling between two signal nets reaches the input multiplied by the stage gain, so
# here the smaller of the two applies.
BETWEEN = (0.5e-15, 0.01, min)

FEEDBACK_MODEL = "sg13_lv_pmos"


class SymmetryError(Exception):
    pass


def gate_nets(netlist):
    """The M2 gate nets, as Magic leaves them unlabelled: gate_p drives the PMOS whose drain is
    in_n, and gate_n the one on in_p."""
    found = {}
    for device in netlist.devices:
        if device.model != FEEDBACK_MODEL or len(device.nets) < 3:
            continue
        drain, gate, source = device.nets[:3]
        for node, name in (("in_n", "gate_p"), ("in_p", "gate_n")):
            if node in (drain, source):
                found.setdefault(name, set()).add(gate)
    for name in ("gate_p", "gate_n"):
        if len(found.get(name, ())) != 1:
            raise SymmetryError(f"{name}: {len(found.get(name, ()))} distinct {FEEDBACK_MODEL} gate nets "
                                f"on {'in_n' if name == 'gate_p' else 'in_p'} in {netlist.path}, expected one")
    return {name: nets.pop() for name, nets in found.items()}


def items(netlist, names):
    """Every mirrored comparison as (what, p value, n value, and its tolerance rule)."""
    real = lambda net: names.get(net, net)
    rows = []
    for p, n in PAIRS:
        rows.append((f"total {p}/{n}", netlist.total(real(p)), netlist.total(real(n)), *TOTAL))
        for shared in SHARED:
            rows.append((f"{p}/{n} to {shared}", netlist.coupling(real(p), real(shared)),
                         netlist.coupling(real(n), real(shared)), *TO_SHARED))
    seen = set()
    for a, b in itertools.combinations(SIGNALS, 2):
        mirror = frozenset((MIRROR[a], MIRROR[b]))
        if mirror == frozenset((a, b)) or frozenset((a, b)) in seen:
            continue
        seen.update((frozenset((a, b)), mirror))
        rows.append((f"{a}-{b}/{MIRROR[a]}-{MIRROR[b]}", netlist.coupling(real(a), real(b)),
                     netlist.coupling(real(MIRROR[a]), real(MIRROR[b])), *BETWEEN))
    return rows


def judge(rows):
    """Rows with their tolerance and their difference over it, the worst first."""
    judged = []
    for what, p, n, absolute, relative, rule in rows:
        tolerance = rule(absolute, relative * max(abs(p), abs(n)))
        difference = abs(p - n)
        judged.append((what, p, n, tolerance, difference / tolerance if tolerance > 0 else float(difference > 0)))
    return sorted(judged, key=lambda row: -row[4])


def check(path, top="lna_core"):
    try:
        netlist = extraction.read(path, top)
        names = gate_nets(netlist)
        for net in SIGNALS + SHARED:
            if netlist.total(names.get(net, net)) <= 0:
                raise SymmetryError(f"{net} has no capacitance in {path}")
        judged = judge(items(netlist, names))
    except (extraction.ExtractionError, SymmetryError) as error:
        return False, f"symmetry: FAIL: {' '.join(str(error).split())}", []
    lines = [f"  {what:<24} p {p * 1e15:9.3f} fF  n {n * 1e15:9.3f} fF  tolerance {tolerance * 1e15:6.3f} fF"
             for what, p, n, tolerance, _ in judged]
    failed = [row for row in judged if row[4] > 1]
    what, p, n, tolerance, _ = judged[0]
    worst = f"{what} p {p * 1e15:.3f} fF, n {n * 1e15:.3f} fF, tolerance {tolerance * 1e15:.3f} fF"
    if failed:
        return False, f"symmetry: FAIL: {len(failed)} of {len(judged)} p/n items differ, worst {worst}", lines
    return True, f"symmetry: PASS: {len(judged)} p/n items, worst {worst}", lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codtank.checks.symmetry",
                                     description="Hold the p and n sides of an extraction equal.")
    parser.add_argument("netlist", help="C netlist of the extraction (build/extract/lna_core_c.spice)")
    parser.add_argument("--top", default="lna_core")
    args = parser.parse_args(argv)
    return checks.report(check(args.netlist, args.top))


if __name__ == "__main__":
    sys.exit(main())
