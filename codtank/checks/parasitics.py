import argparse
import json
import math
import sys
import types

import numpy as np

from codtank import checks
from codtank.checks import extraction
from codtank.engine import tank

TOLERANCE = 0.10  # the engine's layout model against the extraction
FLOOR = 0.5e-15  # least tolerance, for the small couplings between the sides
SIDES = (("p", "in_p", "out_p", "in_n", "out_n"), ("n", "in_n", "out_n", "in_p", "out_p"))
MODEL = ("coupling_ff", "cross_ff", "inputs_ff", "outputs_ff", "wire_in_ff", "wire_out_ff")

# BUDGETS OF THE LAYOUT
SERIES_LIMIT = 0.5  # ohm, each input pin to the sources of its M1 devices
WIRING_LIMIT = 150e-15  # F, each output to everything but its own input, beyond the devices
GATES = ("vg1", "vg1b")  # gate nets of M1A and M1B


class ParasiticsError(Exception):
    pass


def read_design(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParasiticsError(f"cannot read design {path} ({error.strerror})")
    except json.JSONDecodeError as error:
        raise ParasiticsError(f"design {path} is garbled: {error}")
    if not isinstance(data, dict):
        raise ParasiticsError(f"design {path} is garbled: not an object")
    return data


def read_model(path):
    """The engine's layout model at the M1 width of the design file. The model comes from the engine
    as it stands, not from the file, so that a model that no longer solves is still held here."""
    data = read_design(path)
    try:
        width = data["sizes"]["m1_width_per_side_um"]
    except (KeyError, TypeError):
        raise ParasiticsError(f"design {path} has no sizes.m1_width_per_side_um") from None
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
        raise ParasiticsError(f"design {path}: sizes.m1_width_per_side_um is not a positive number ({width!r})")
    capacitances = tank.layout_capacitances(types.SimpleNamespace(m1_width=width * 1e-6), block=False)
    return {key: capacitances["c_" + key[:-3]] for key in MODEL}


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


# BANK PLATES
def read_banks(path):
    """The engine's model of the banks' wiring, and each bank capacitor's drawn side and value."""
    data = read_design(path)
    values = {"bank_wiring_ff": tank.BANK_WIRING * 1e15, "plate_wiring": tank.PLATE_WIRING,
              "plate_fixed_ff": tank.PLATE_FIXED * 1e15}
    try:
        sizes = data["schematic"]["lna_banks"]
        drawn = data["block"]["drawn_ff"]
        sides = {name[3:-2]: sizes[name]["w"] for name in sizes if name.startswith("CB_") and name.endswith("_p")}
        capacitors = {bit: (side, drawn[bit] * 1e-15) for bit, side in sides.items()}
    except (KeyError, TypeError) as error:
        raise ParasiticsError(f"design {path} has no bank capacitors ({error!r})") from None
    if not capacitors:
        raise ParasiticsError(f"design {path} has no bank capacitors")
    return values, capacitors


def plates(netlist, capacitors):
    """Per bank bit and side, the plate's capacitance as the differential signal sees it: to
    everything but its own output, with the coupling to the other plate of its bit counted twice."""
    plate_of = {}
    for device in netlist.devices:
        if device.model != "cap_cmim" or len(device.nets) != 2 or device.nets[0] not in ("out_p", "out_n"):
            continue
        side = device.parameters.get("w")
        bit = next((bit for bit, (drawn, _) in capacitors.items()
                    if isinstance(side, float) and abs(side - drawn) < 1e-9), None)
        if bit is not None:
            plate_of[bit, device.nets[0][-1]] = device.nets[1]
    figures = {}
    for bit in capacitors:
        if (bit, "p") not in plate_of or (bit, "n") not in plate_of:
            raise ParasiticsError(f"no pair of bank capacitors of bit {bit} from out_p and out_n")
        for side, other in (("p", "n"), ("n", "p")):
            plate, mirror = plate_of[bit, side], plate_of[bit, other]
            across = netlist.coupling(plate, mirror)
            figures[bit, side] = netlist.total(plate) - netlist.coupling(plate, f"out_{side}") + across
    return figures


def judge_plates(figures, model, capacitors, tolerance=TOLERANCE, floor=FLOOR):
    lines, failures = [], []
    for (bit, side), measured in figures.items():
        modelled = model["plate_fixed_ff"] * 1e-15 + model["plate_wiring"] * capacitors[bit][1]
        difference = measured - modelled
        lines.append(f"  {side} plate {bit:<4} {measured * 1e15:8.2f} fF  model {modelled * 1e15:8.2f} fF  "
                     f"{difference / modelled:+7.1%}")
        if abs(difference) > max(tolerance * modelled, floor):
            failures.append(f"{side} plate {bit} {measured * 1e15:.2f} fF against the model's "
                            f"{modelled * 1e15:.2f} fF")
    return lines, failures


def m1_sources(netlist, net):
    """Pieces of net at the source of every M1 device, the sg13_lv_nmos devices gated by vg1 or vg1b."""
    sources = []
    for device in netlist.devices:
        if device.model != "sg13_lv_nmos" or len(device.pins) != 4 or device.nets[1] not in GATES:
            continue
        sources += [pin for pin, owner in zip(device.pins[0:3:2], device.nets[0:3:2]) if owner == net]
    if not sources:
        raise ParasiticsError(f"no M1 device has its source on {net}")
    return sources


def series_resistance(netlist, net):
    """Resistance from the pin of net to the sources of its M1 devices, all joined."""
    return resistance(netlist, net, m1_sources(netlist, net), "an M1 source")


def resistance(netlist, net, terminals, what="a terminal"):
    """Resistance from the pin of net to the terminal pieces, all joined, through the extraction's
    resistors within net."""
    if not netlist.resistive:
        raise ParasiticsError(f"{netlist.path} holds no wiring resistance; an RC extraction is needed")
    sources = set(terminals)
    nodes, edges = {net: 0}, []
    for resistor in netlist.resistors:
        if netlist.net_of(resistor.first) != net or netlist.net_of(resistor.second) != net:
            continue
        if not resistor.ohms > 0 or not math.isfinite(resistor.ohms):
            raise ParasiticsError(f"resistor {resistor.name} of {net} has {resistor.ohms!r} ohm")
        ends = []
        for piece in (resistor.first, resistor.second):
            piece = "sources" if piece in sources else piece
            ends.append(nodes.setdefault(piece, len(nodes)))
        edges.append((*ends, 1 / resistor.ohms))
    if "sources" not in nodes:
        raise ParasiticsError(f"no resistor of {net} reaches {what}")

    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, siemens in edges:
        if first != second:
            conductance[first, first] += siemens
            conductance[second, second] += siemens
            conductance[first, second] -= siemens
            conductance[second, first] -= siemens

    # the sources are the reference node; the pin takes 1 A
    kept = [index for piece, index in nodes.items() if piece != "sources"]
    reduced = conductance[np.ix_(kept, kept)]
    current = np.zeros(len(kept))
    current[kept.index(0)] = 1.0
    try:
        voltages = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise ParasiticsError(f"the resistors of {net} do not join its pin to {what}") from None
    return float(voltages[kept.index(0)])


def budgets(resistive, capacitive):
    """Per side: the series resistance of the input and the output wiring to everything but its own
    input, with the drain-to-source coupling beside it, counted once."""
    figures = {}
    for side, node_in, node_out, _, _ in SIDES:
        coupling = capacitive.coupling(node_in, node_out)
        figures[side] = {"series_ohm": series_resistance(resistive, node_in),
                         "wiring_out_ff": capacitive.total(node_out) - coupling, "coupling_ff": coupling}
    return figures


def judge_budgets(figures):
    """Lines of the budget figures and the failures, the worse side of each budget first."""
    lines, failures = [], []
    for key, limit, unit, scale in (("series_ohm", SERIES_LIMIT, "ohm", 1.0),
                                    ("wiring_out_ff", WIRING_LIMIT, "fF", 1e15)):
        worst = max(figures, key=lambda side: figures[side][key])
        for side in sorted(figures, key=lambda side: side != worst):
            value = figures[side][key]
            lines.append(f"  {side} {key.rsplit('_', 1)[0]:<11} {value * scale:8.3f} {unit}  limit {limit * scale:g} {unit}")
        if figures[worst][key] > limit:
            failures.append(f"{worst} {key.rsplit('_', 1)[0]} {figures[worst][key] * scale:.3f} {unit} "
                            f"above {limit * scale:g} {unit}")
    for side in figures:
        lines.append(f"  {side} coupling    {figures[side]['coupling_ff'] * 1e15:8.2f} fF  input to its own output, "
                     "counted once, not in the wiring")
    return lines, failures


def check(netlist_path, design_path, rc_path, top="lna_core", tolerance=TOLERANCE, banks=False):
    """banks holds the full block to the model: its outputs carry the banks' wiring beside
    lna_core's, and every bank plate its own."""
    try:
        model = read_model(design_path)
        netlist = extraction.read(netlist_path, top)
        if banks:
            bank_model, capacitors = read_banks(design_path)
            model["wire_out_ff"] += bank_model["bank_wiring_ff"] * 1e-15
        rows, worst = compare(measure(netlist), model, tolerance)
        budget_lines, failures = judge_budgets(budgets(extraction.read(rc_path, top), netlist))
        if banks:
            plate_lines, plate_failures = judge_plates(plates(netlist, capacitors), bank_model, capacitors,
                                                       tolerance)
            budget_lines += plate_lines
            failures += plate_failures
    except (ParasiticsError, extraction.ExtractionError) as error:
        return False, f"parasitics: FAIL: {' '.join(str(error).split())}", []
    lines = [f"  {side} {key[:-3]:<9} {measured * 1e15:8.2f} fF  model {modelled * 1e15:8.2f} fF  {error:+7.1%}"
             for side, key, measured, modelled, error, _ in rows] + budget_lines
    side, key, measured, modelled, error, excess = worst
    summary = (f"{side} {key[:-3]} {measured * 1e15:.2f} fF against the model's {modelled * 1e15:.2f} fF "
               f"({error:+.1%}, tolerance {tolerance:.0%} or {FLOOR * 1e15:g} fF)")
    if failures:
        return False, "parasitics: FAIL: " + "; ".join(failures), lines
    if excess > 1:
        return False, f"parasitics: FAIL: {summary}", lines
    return True, f"parasitics: PASS: worst {summary}; series and wiring budgets met", lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codtank.checks.parasitics",
                                     description="Hold the engine's layout model against an extraction of the cell, and the "
                                                 "cell's series resistance and output wiring against their budgets.")
    parser.add_argument("netlist", help="C netlist of the extraction (build/extract/lna_core_c.spice)")
    parser.add_argument("--rc", required=True, help="RC netlist of the same extraction (build/extract/lna_core.spice)")
    parser.add_argument("--design", default="build/design/lna.json")
    parser.add_argument("--top", default="lna_core")
    parser.add_argument("--banks", action="store_true", help="the cell holds lna_banks: hold its wiring too")
    args = parser.parse_args(argv)
    return checks.report(check(args.netlist, args.design, args.rc, args.top, banks=args.banks))


if __name__ == "__main__":
    sys.exit(main())
