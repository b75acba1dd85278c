import json
import pathlib

import numpy as np

import codtank
from codtank import files
from codtank.engine.bias import Corners, Sizes, bias_devices, mos
from codtank.engine.constants import (BANK_Q, FINGER_WIDTH, LOGIC_EDGE, LOGIC_LEAST, LOOP_TARGET, M1_LENGTH,
                                      M2_LENGTH, NEUTRAL_RATIO, RB_WIDTH, REFERENCE_RATIO, REFERENCE_WIDTH,
                                      REPLICA_WIDTH, SWITCH_LENGTH, EngineError)
from codtank.engine.corners import mim_side, read_corners, read_passives
from codtank.engine.predict import _describe, _failed, evaluate, predict_schematic
from codtank.engine.solve import _all_biases, _coupling, solve
from codtank.engine.tank import (BAND_KEYS, BANK_WIRING, DEVICE_COUPLING, PLATE_FIXED, PLATE_WIRING, STRAP_COUPLING,
                                 WIRE_IN_PER_WIDTH, WIRE_OUT_PER_WIDTH, Design, Plan,
                                 bank, bank_devices, drawn_bank, layout_capacitances, rl_switch_width)

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "design" / "lna.json"


# DESIGN FILE
def _plain(value):
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


# CONTROL LOGIC
# Each gate: its output, its NMOS and PMOS instances, and the PMOS in series in its stack.
GATES = {
    "lgb": (["MN_INV_LG"], ["MP_INV_LG"], 1),
    "attb": (["MN_INV_ATT"], ["MP_INV_ATT"], 1),
    "bank_low": (["MN_INV_BAND"], ["MP_INV_BAND"], 1),
    "bank_18": (["MN_B18_0", "MN_B18_1"], ["MP_B18_0", "MP_B18_1"], 2),
    "leg_low_on": (["MN_LL_0", "MN_LL_1"], ["MP_LL_0", "MP_LL_1"], 2),
    "leg_18_on": (["MN_L18_0", "MN_L18_1", "MN_L18_2"], ["MP_L18_0", "MP_L18_1", "MP_L18_2"], 3),
}
LOADS = {
    "lgb": ["MP_LOOP", "MN_GAIN_PASS", "MSW_LEG_ALL"],
    "attb": ["MP_RL"],
    "bank_low": ["MS_LOW", "MD_LOW_p", "MD_LOW_n"],
    "bank_18": ["MS_18", "MD_18_p", "MD_18_n"],
    "leg_low_on": ["MSW_LEG_LOW"],
    "leg_18_on": ["MSW_LEG_18"],
}


def logic_devices(corners, devices):
    """Gates sized for LOGIC_EDGE into the gates they drive at the slowest corner."""
    model = bank(corners)
    worst_n = max(model.n_on.values())
    worst_p = max(model.rl_on.values())
    gate = max(model.n_gate.values())
    sized = {}
    for output, (nmos, pmos, stack) in GATES.items():
        load = gate * sum(devices[name]["w"] for name in LOADS[output])
        for name in nmos:
            sized[name] = mos(max(LOGIC_LEAST, worst_n * load / LOGIC_EDGE), SWITCH_LENGTH)
        for name in pmos:
            sized[name] = mos(max(2 * LOGIC_LEAST * stack, stack * worst_p * load / LOGIC_EDGE), SWITCH_LENGTH)
    return sized


# The gates of band and att sit with the banks they drive, those of lg with the bias generator.
BANK_GATES = ("attb", "bank_low", "bank_18")


def block_devices(design):
    """The instances of lna_bias and of lna_banks, and the figures that set them."""
    bias, figures = bias_devices(design.corners, design.sizes, design.sizes.rb)
    banks, bank_figures = bank_devices(design)
    logic = logic_devices(design.corners, dict(bias, **banks))
    for output, (nmos, pmos, _) in GATES.items():
        for name in nmos + pmos:
            (banks if output in BANK_GATES else bias)[name] = logic[name]
    figures.update(bank_figures)
    return {"lna_bias": bias, "lna_banks": banks}, figures


def record(design, predictions, core, rows, unlaid=None):
    corners, sizes, plan = design.corners, design.sizes, design.plan
    passives = corners.passives
    _, _, cc_side, rb_length = _coupling(design, _all_biases(design)["tt"])
    half = sizes.m1_fingers * FINGER_WIDTH
    legs = [ratio * sizes.reference for ratio in sizes.leg_ratio]
    code = predictions["tt"]["21"]["code"]
    mos = {"M1A_p": (half, M1_LENGTH, sizes.m1_fingers), "M1B_p": (half, M1_LENGTH, sizes.m1_fingers),
           "M1B_n": (half, M1_LENGTH, sizes.m1_fingers), "M1A_n": (half, M1_LENGTH, sizes.m1_fingers),
           "M2_p": (sizes.m2_width, M2_LENGTH, sizes.m2_fingers), "M2_n": (sizes.m2_width, M2_LENGTH, sizes.m2_fingers)}
    schematic = {name: {"w": w, "l": l, "ng": ng} for name, (w, l, ng) in mos.items()}
    cn_side = mim_side(passives, sizes.cn)
    devices, figures = block_devices(design)

    # The lna_core benches stand one capacitor in for the banks, so it also carries the banks'
    # wiring and the RL switch's off capacitance that lna puts on each output.
    outside = BANK_WIRING + rl_switch_width(corners, sizes.rl) * bank(corners).rl_off["tt"]
    for side in ("p", "n"):
        schematic[f"CC_{side}"] = {"w": cc_side, "l": cc_side}
        schematic[f"RB_{side}"] = {"w": RB_WIDTH, "l": rb_length}
        schematic[f"CN_{side}"] = {"w": cn_side * 1e-6, "l": cn_side * 1e-6}
    return _plain({
        "generator": "codtank design (codtank/engine/); generated, not edited",
        "version": codtank.__version__,
        "corners": list(corners.corners),
        "sizes": {
            "m1_fingers_per_half": sizes.m1_fingers, "m1_width_per_side_um": sizes.m1_width * 1e6,
            "m1_length_um": M1_LENGTH * 1e6, "m2_fingers": sizes.m2_fingers, "m2_width_um": sizes.m2_width * 1e6,
            "m2_length_um": M2_LENGTH * 1e6, "finger_width_um": FINGER_WIDTH * 1e6,
            "reference_ua": sizes.reference * 1e6, "reference_ratio": REFERENCE_RATIO,
            "reference_width_um": REFERENCE_WIDTH * 1e6, "replica_width_um": REPLICA_WIDTH * 1e6,
            "leg_ua": {key: leg * 1e6 for key, leg in zip(BAND_KEYS, legs)},
            "tank_l_nh": sizes.tank_l * 1e9, "choke_l_nh": sizes.choke_l * 1e9,
            "cc_ff": sizes.cc * 1e15, "cc_side_um": cc_side * 1e6, "rb_ohm": sizes.rb,
            "rb_length_um": rb_length * 1e6, "rl_ohm": sizes.rl,
            "c_fixed_ff": plan.c_fixed * 1e15, "c_band_ff": {key: value * 1e15 for key, value in zip(BAND_KEYS, plan.c_band)},
            "c_step_ff": plan.c_step * 1e15, "bank_q": BANK_Q,
            "cn_ff": sizes.cn * 1e15, "cn_side_um": cn_side, "neutral_ratio": NEUTRAL_RATIO,
            "loop_target": LOOP_TARGET,
        },
        "layout_model": dict(
            {"device_coupling_ff_per_um": DEVICE_COUPLING * 1e9, "strap_coupling_ff_per_um": STRAP_COUPLING * 1e9},
            **{name[2:] + "_ff": value * 1e15 for name, value in layout_capacitances(sizes, block=False).items()},
            bank_wiring_ff=BANK_WIRING * 1e15, plate_wiring=PLATE_WIRING, plate_fixed_ff=PLATE_FIXED * 1e15,
            wire_in_ff_per_um=WIRE_IN_PER_WIDTH * 1e9, wire_out_ff_per_um=WIRE_OUT_PER_WIDTH * 1e9),
        "bench": {
            "ltank": sizes.tank_l, "lchoke": sizes.choke_l, "ctank_centre_21": plan.capacitance(1, code) + outside,
            "ctank_first_21": plan.capacitance(1, 0) + outside, "ctank_step": plan.c_step, "trim_21": code,
            "iref_n": sizes.reference, "iref_p": legs[1], "replica_n_width": REPLICA_WIDTH,
            "replica_n_length": M1_LENGTH, "replica_p_width": REPLICA_WIDTH, "replica_p_length": M2_LENGTH,
        },
        "budgets": rows,
        "predictions": predictions,
        "core_tt": core,
        "predictions_schematic": unlaid or {},
        "block": figures,
        "schematic": dict({"lna_core": schematic}, **devices),
    })


def write(data, path=OUTPUT):
    """Writes the design file whole or not at all."""
    text = json.dumps(data, indent=1, allow_nan=False) + "\n"
    return files.write_whole(pathlib.Path(path), text.encode())


def load_design(path=OUTPUT, corners=None):
    """A solved design back from its file, for predictions without solving again."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        sizes = data["sizes"]
        for key in ("m1_fingers_per_half", "m2_fingers"):
            if sizes[key] != int(sizes[key]) or sizes[key] < 1:
                raise ValueError(f"{key} = {sizes[key]!r} is not a whole positive number")
        for key in ("choke_l_nh", "tank_l_nh", "reference_ua", "cc_ff", "rb_ohm", "rl_ohm", "c_fixed_ff", "c_step_ff"):
            if not sizes[key] > 0:
                raise ValueError(f"{key} = {sizes[key]!r} is not positive")
        corners = corners or Corners(read_corners(), read_passives())
        design = Design(corners, Sizes(
            m1_fingers=int(sizes["m1_fingers_per_half"]), m2_fingers=int(sizes["m2_fingers"]),
            choke_l=sizes["choke_l_nh"] * 1e-9, tank_l=sizes["tank_l_nh"] * 1e-9, reference=sizes["reference_ua"] * 1e-6,
            leg_ratio=tuple(sizes["leg_ua"][key] / sizes["reference_ua"] for key in BAND_KEYS),
            cc=sizes["cc_ff"] * 1e-15, rb=sizes["rb_ohm"], rl=sizes["rl_ohm"], cn=sizes["cn_ff"] * 1e-15),
            Plan(sizes["c_fixed_ff"] * 1e-15, tuple(sizes["c_band_ff"][key] * 1e-15 for key in BAND_KEYS),
                 sizes["c_step_ff"] * 1e-15))
        design.drawn = drawn_bank(design)
    except FileNotFoundError:
        raise EngineError(f"no design file at {path}; run make design") from None
    except (KeyError, TypeError, ValueError) as error:
        raise EngineError(f"design file {path} is garbled: {error!r}") from None
    return design, data


# REPORT
def table(data):
    lines = []
    header = (f"{'corner':<17} {'band':>4} {'code':>4} {'s11 hi':>7} {'detuned':>7} {'gain hi':>7} {'s11 lo':>7} {'step':>6} "
              f"{'nf hi':>6} {'loop':>5} {'loop max':>8} {'idd hi':>6} {'idd lo':>6}")
    lines.append(header)
    lines.append("-" * len(header))
    for name, corner in data["predictions"].items():
        for key, result in corner.items():
            lines.append(f"{name:<17} {key:>4} {result['code']:>4} {result['s11_hi_db']:>7.2f} "
                         f"{result['s11_hi_detuned_db']:>7.2f} {result['gain_hi_db']:>7.2f} "
                         f"{result['s11_lo_db']:>7.2f} {result['step_db']:>6.2f} {result['nf_hi_db']:>6.2f} "
                         f"{result['loop_centre']:>5.2f} {result['loop_worst']:>8.2f} {result['idd_hi_ma']:>6.2f} "
                         f"{result['idd_lo_ma']:>6.2f}")
    lines.append("")
    lines.append(f"{'corner':<17} {'nf cg':>6} {'nf fb':>6} {'cg - fb':>7} {'gm1':>6} {'gm1 cg':>6} {'nf eq7':>6} "
                 f"{'cg eq7':>6} {'iip3 eq8':>8}")
    for name, corner in data["predictions"].items():
        result = corner["21"]
        lines.append(f"{name:<17} {result['nf_cg_db']:>6.2f} {result['nf_hi_db']:>6.2f} {result['nf_cg_minus_fb_db']:>7.2f} "
                     f"{result['gm1_ms']:>6.1f} {result['gm1_cg_ms']:>6.1f} {result['nf_eq7_db']:>6.2f} "
                     f"{result['nf_cg_eq7_db']:>6.2f} {result['iip3_eq8_dbm']:>8.2f}")
    lines.append("")
    for row in data["budgets"]:
        relation = "<=" if row["sense"] == "max" else ">="
        lines.append(f"budget {row['name']:<15} {row['value']:>8.3f} {relation} {row['limit']:<6g} {row['unit']:<3} "
                     f"{'met' if row['met'] else 'MISSED'}")
    return "\n".join(lines)


def run(output=OUTPUT, report=print):
    corners = Corners(read_corners(), read_passives())
    design = solve(corners, report)
    predictions, core, rows = evaluate(design)
    failed = _failed(rows)
    if failed:
        raise EngineError(_describe(failed))
    data = record(design, predictions, core, rows, predict_schematic(design))
    path = write(data, output)
    report(table(data))
    report(f"design: written to {path}")
    return data
