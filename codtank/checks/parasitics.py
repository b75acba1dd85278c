import argparse
import json
import math
import sys

from codtank import checks
from codtank.checks import extraction

TOLERANCE = 0.10  # the engine's layout model against the extraction
FLOOR = 0.5e-15  # least tolerance, for the small couplings between the sides
SIDES = (("p", "in_p", "out_p", "in_n", "out_n"), ("n", "in_n", "out_n", "in_p", "out_p"))
MODEL = ("coupling_ff", "cross_ff", "inputs_ff", "outputs_ff", "wire_in_ff", "wire_out_ff")


class ParasiticsError(Exception):
    pass


def read_model(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParasiticsError(f"cannot read design {path} ({error.strerror})")
    except json.JSONDecodeError as error:
        raise ParasiticsError(f"design {path} is garbled: {error}")
    model = data.get("layout_model") if isinstance(data, dict) else None
    if not isinstance(model, dict):
        raise ParasiticsError(f"design {path} has no layout_model")
    values = {}
    for key in MODEL:
        value = model.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParasiticsError(f"design {path}: layout_model {key} is "
                                  f"{'missing' if value is None else f'not a positive number ({value!r})'}")
        values[key] = value * 1e-15
    return values


def measure(netlist):
    """The couplings between the four signal nets and the remaining wiring of each input and output,
    per side. Each coupling is counted once, and not again in the wiring."""
    figures = {}
    inputs = netlist.coupling("in_p", "in_n")
    outputs = netlist.coupling("out_p", "out_n")
    for side, node_in, node_out, other_in, other_out in SIDES:
        coupling = netlist.coupling(node_in, node_out)
        cross = netlist.coupling(node_in, other_out)
        figures[side] = {"coupling_ff": coupling, "cross_ff": cross, "inputs_ff": inputs, "outputs_ff": outputs,
                         "wire_in_ff": netlist.total(node_in) - coupling - cross - inputs,
                         "wire_out_ff": netlist.total(node_out) - coupling - netlist.coupling(node_out, other_in)
                         - outputs}
    return figures


def compare(figures, model, tolerance=TOLERANCE, floor=FLOOR):
    """Rows of (side, figure, measured, modelled, relative error, excess), the excess being the
    difference over its tolerance, and the row of the largest excess."""
    rows = []
    for side, values in figures.items():
        for key in MODEL:
            difference = values[key] - model[key]
            rows.append((side, key, values[key], model[key], difference / model[key],
                         abs(difference) / max(tolerance * model[key], floor)))
    worst = max(rows, key=lambda row: row[5])
    return rows, worst


def check(netlist_path, design_path, top="lna_core", tolerance=TOLERANCE):
    try:
        model = read_model(design_path)
        netlist = extraction.read(netlist_path, top)
        rows, worst = compare(measure(netlist), model, tolerance)
    except (ParasiticsError, extraction.ExtractionError) as error:
        return False, f"parasitics: FAIL: {' '.join(str(error).split())}", []
    lines = [f"  {side} {key[:-3]:<9} {measured * 1e15:8.2f} fF  model {modelled * 1e15:8.2f} fF  {error:+7.1%}"
             for side, key, measured, modelled, error, _ in rows]
    side, key, measured, modelled, error, excess = worst
    summary = (f"{side} {key[:-3]} {measured * 1e15:.2f} fF against the model's {modelled * 1e15:.2f} fF "
               f"({error:+.1%}, tolerance {tolerance:.0%} or {FLOOR * 1e15:g} fF)")
    if excess > 1:
        return False, f"parasitics: FAIL: {summary}", lines
    return True, f"parasitics: PASS: worst {summary}", lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codtank.checks.parasitics",
                                     description="Hold the engine's layout model against an extraction of the cell.")
    parser.add_argument("netlist", help="C netlist of the extraction (build/extract/lna_core_c.spice)")
    parser.add_argument("--design", default="build/design/lna.json")
    parser.add_argument("--top", default="lna_core")
    args = parser.parse_args(argv)
    return checks.report(check(args.netlist, args.design, args.top))


if __name__ == "__main__":
    sys.exit(main())
