import copy
import dataclasses
import math

import numpy as np

from codtank import bands, smallsignal
from codtank.engine.bias import _root
from codtank.engine.constants import RS, THETA, EngineError
from codtank.engine.corners import mim_scale
from codtank.engine.tank import BAND_KEYS, CODES, Design, _resonance, network, required_capacitance, tank_rp


# BUDGETS
# The targets at tt and at the worst corner of the sizing plan. The tt targets hold the core
# with ideal bank switches, because the plan carries bank and switch loss as a separate allowance.
BUDGETS = [
    ("idd_tt", "supply current at tt, largest band", "max", 6.6, "mA"),
    ("idd_worst", "supply current at the worst corner or crossing, either gain mode", "max", 7.8, "mA"),
    ("nf_21_tt", "worst NF over the 2.1 GHz band at tt, ideal switches", "max", 3.2, "dB"),
    ("gain_tt", "least high-gain gain over every band at tt, ideal switches", "min", 19.0, "dB"),
    ("s11_tt", "worst Sdd11 over every band at tt, trimmed and half a trim step off", "max", -12.0, "dB"),
    ("s11_worst", "worst Sdd11 over every band at every other corner and crossing, likewise", "max", -11.0, "dB"),
    ("step_centre_tt", "gain step at every band centre at tt, ideal switches", "min", 6.5, "dB"),
    ("loop_tt_low", "least gm2*Rp at a band centre at tt", "min", 0.2, ""),
    ("loop_tt_high", "largest gm2*Rp at a band centre at tt", "max", 0.55, ""),
    ("loop_worst", "open-input loop gain at every corner, band and trim code", "max", 0.7, ""),
]
STEP_EDGE = 6.0  # least gain step at the band edges at tt, which sets RL
STEP_MARGIN = 0.05  # dB above the step targets, so that RL meets them after rounding


# PREDICTIONS
def predict_band(design, name, band, rl=None, code=None, ideal=False, layout=True):
    """Every figure of one band at corner name, at the code that the band search picks or at code.
    layout=False leaves out the layout model and the drawn devices' capacitances, as on the schematic."""
    corners, sizes, plan = design.corners, design.sizes, design.plan
    corner = corners.corners[name]
    key = BAND_KEYS[band]
    high = corners.bias(name, sizes, band, "hi", layout=layout)
    low = corners.bias(name, sizes, band, "lo", layout=layout)
    options = {"rl": rl, "ideal": ideal, "layout": layout}

    def response(trial, frequency):
        result = smallsignal.respond(network(design, name, band, plan.capacitance(band, trial), high, **options),
                                     frequency)
        return result.s11_db, result.gain_db

    choice = bands.search(key, CODES, response) if code is None else None
    code = choice.code if choice else code
    centre = bands.centre(key)
    grid = bands.frequencies(key)
    points = np.concatenate([[centre], grid])
    capacitance = plan.capacitance(band, code)
    on = smallsignal.respond(network(design, name, band, capacitance, high, **options), points)
    off = smallsignal.respond(network(design, name, band, capacitance, low, "lo", **options), points)
    step = on.gain_db - off.gain_db

    # HALF A TRIM STEP EACH WAY
    detuned = [smallsignal.respond(network(design, name, band, capacitance, mode_bias, mode,
                                           detune=sign * plan.c_step / 2, **options), grid)
               for sign in (-1, 1) for mode_bias, mode in ((high, "hi"), (low, "lo"))]

    # LOOP GAIN OVER EVERY TRIM CODE, INPUT OPEN
    scale = mim_scale(corners.passives, corner)
    needed = required_capacitance(design, name, band, high, centre)
    loops = []
    for trial in CODES:
        resonance = _resonance(design, name, band, trial, needed)
        sweep = resonance * np.linspace(0.85, 1.15, 61)
        ratio = smallsignal.open_loop(network(design, name, band, plan.capacitance(band, trial), high, **options),
                                      sweep)
        loops.append(float(np.max(np.abs(ratio))))
    rp = tank_rp(sizes, corner, centre, scale * (capacitance - plan.c_fixed))
    gm1 = sum(device.gm for device in high.m1)
    gamma = high.m1_values["gamma"]

    result = {
        "code": code,
        "s11_hi_db": float(np.max(on.s11_db[1:])),
        "s11_hi_detuned_db": float(max(np.max(response.s11_db) for response in detuned[0::2])),
        "s11_lo_detuned_db": float(max(np.max(response.s11_db) for response in detuned[1::2])),
        "s11_centre_db": float(on.s11_db[0]),
        "gain_hi_detuned_db": float(min(np.min(response.gain_db) for response in detuned[0::2])),
        "step_detuned_db": float(min(np.min(detuned[index].gain_db - detuned[index + 1].gain_db) for index in (0, 2))),
        "gain_hi_db": float(np.min(on.gain_db[1:])),
        "s11_lo_db": float(np.max(off.s11_db[1:])),
        "gain_lo_db": float(np.min(off.gain_db[1:])),
        "step_db": float(np.min(step[1:])),
        "step_centre_db": float(step[0]),
        "nf_hi_db": float(np.max(on.nf_db[1:])),
        "loop_centre": float(high.m2.gm * rp),
        "loop_worst": float(max(loops)),
        "gm1_ms": gm1 * 1e3,
        "gm2_ms": high.m2.gm * 1e3,
        "rp_ohm": rp,
        "zin_eq4_ohm": float(smallsignal.input_impedance(gm1, high.m2.gm, rp)),
        "loop_eq2": float(smallsignal.loop_gain(gm1, high.m2.gm, rp, RS)),
        "nf_eq7_db": float(10 * math.log10(smallsignal.noise_factor(gm1, high.m2.gm, rp, RS, gamma,
                                                                    high.m2.gamma))),
        "m1_vov_v": high.m1_vov,
        "iip3_eq8_dbm": smallsignal.dbm(smallsignal.iip3_watts(high.m1_vov, THETA, RS)),
        "idd_hi_ma": high.supply * 1e3,
        "idd_lo_ma": low.supply * 1e3,
    }
    if key == "21":
        reference = corners.bias(name, sizes, band, "cg", layout=layout)
        cg = smallsignal.respond(network(design, name, band, capacitance, reference, "cg", **options), points)
        result["nf_cg_db"] = float(np.max(cg.nf_db[1:]))
        result["nf_cg_minus_fb_db"] = float(np.min(cg.nf_db[1:] - on.nf_db[1:]))
        result["s11_cg_db"] = float(np.max(cg.s11_db[1:]))
        cg_gm1 = sum(device.gm for device in reference.m1)
        result["gm1_cg_ms"] = cg_gm1 * 1e3
        result["nf_cg_eq7_db"] = float(10 * math.log10(smallsignal.noise_factor(cg_gm1, 0.0, rp, RS,
                                                                                reference.m1_values["gamma"])))
    return result


# BENCH PREDICTIONS
@dataclasses.dataclass(frozen=True)
class Bench:
    """What the lna_core testbenches put around the cell: ideal tank capacitor and bias currents."""
    tank_l: float
    choke_l: float
    ctank: float
    iref_n: float
    iref_p: float


def predict_bench(design, name, bench, res=None, cap=None, band=BAND_KEYS.index("21"), reference=False,
                  layout=False):
    """gm1 of one side, worst Sdd11 and NF over the band and the common-gate reference, as the
    testbenches see them at corner name, with the kit's resistor and MIM corners res and cap in
    place of the corner's own where given. With reference, the constant-gm reference of lna feeds
    the M1 replica in place of the bench's fixed current. With layout, the layout model joins,
    as on the extracted cell."""
    corners = copy.copy(design.corners)
    corners._references = {}
    corner = corners.corners[name]
    corner = dataclasses.replace(corner, res=res or corner.res, cap=cap or corner.cap)
    corners.corners = dict(design.corners.corners, **{name: corner})
    sizes = dataclasses.replace(design.sizes, tank_l=bench.tank_l, choke_l=bench.choke_l)
    trial = Design(corners, sizes, None)
    grid = bands.frequencies(BAND_KEYS[band])
    # The agreement test's deck feeds its M1 replica from the reference, and keeps its vbp current.
    if reference:
        currents = (corners.reference(name, sizes), bench.iref_p)
    else:
        currents = (bench.iref_n, bench.iref_p)
    result = {"reference_ua": currents[0] * 1e6}
    for mode in ("hi", "cg"):
        bias = corners.bias(name, sizes, band, mode, currents=currents, layout=layout)
        ideal = dataclasses.replace(network(trial, name, band, bench.ctank, bias, mode, layout=layout, block=False),
                                    c_fixed=bench.ctank, c_switched=0.0, r_switched=0.0)
        response = smallsignal.respond(ideal, grid)
        result[mode] = {"gm1_ms": sum(device.gm for device in bias.m1) * 1e3,
                        "s11_db": float(np.max(response.s11_db)),
                        "nf_db": float(np.max(response.nf_db)),
                        "nf_curve_db": response.nf_db}
    result["nf_cg_minus_fb_db"] = float(np.min(result["cg"].pop("nf_curve_db") - result["hi"].pop("nf_curve_db")))
    return result


def predict(design):
    return {name: {BAND_KEYS[band]: predict_band(design, name, band) for band in range(len(BAND_KEYS))}
            for name in design.corners.corners}


def size_load_shunt(design):
    """Largest RL that keeps the gain step above STEP_EDGE over every band and the tt budget at
    every band centre, at tt with the codes that the band search picks there."""
    codes = [predict_band(design, "tt", band)["code"] for band in range(len(BAND_KEYS))]
    centre_budget = next(limit for name, _, _, limit, _ in BUDGETS if name == "step_centre_tt")

    def margin(logarithm):
        worst = math.inf
        for band, code in enumerate(codes):
            result = predict_band(design, "tt", band, rl=math.exp(logarithm), code=code)
            worst = min(worst, result["step_db"] - STEP_EDGE - STEP_MARGIN,
                        result["step_centre_db"] - centre_budget - STEP_MARGIN)
        return worst

    logarithm = _root(margin, math.log(20.0), math.log(100e3), tolerance=1e-3)
    if logarithm is None:
        raise EngineError("budget step_centre_tt: no load shunt RL gives the gain step at tt")
    return math.exp(logarithm)


def budgets(predictions, core):
    """Budget rows from the predictions at every corner and the tt core with ideal switches."""
    every = [result for corner in predictions.values() for result in corner.values()]
    figures = {
        "idd_tt": max(result["idd_hi_ma"] for result in predictions["tt"].values()),
        "idd_worst": max(max(result["idd_hi_ma"], result["idd_lo_ma"]) for result in every),
        "nf_21_tt": core["21"]["nf_hi_db"],
        "gain_tt": min(result["gain_hi_db"] for result in core.values()),
        "s11_tt": max(max(result["s11_hi_db"], result["s11_hi_detuned_db"]) for result in predictions["tt"].values()),
        "s11_worst": max(max(result["s11_hi_db"], result["s11_hi_detuned_db"])
                         for name, corner in predictions.items() if name != "tt" for result in corner.values()),
        "step_centre_tt": min(result["step_centre_db"] for result in core.values()),
        "loop_tt_low": min(result["loop_centre"] for result in predictions["tt"].values()),
        "loop_tt_high": max(result["loop_centre"] for result in predictions["tt"].values()),
        "loop_worst": max(result["loop_worst"] for result in every),
    }
    rows = []
    for name, about, sense, limit, unit in BUDGETS:
        value = figures[name]
        met = value <= limit if sense == "max" else value >= limit
        rows.append({"name": name, "about": about, "value": float(value), "limit": limit, "sense": sense,
                     "unit": unit, "met": bool(met)})
    return rows


SCHEMATIC_CORNERS = ("tt", "ss_hot", "ff_cold")


def predict_schematic(design):
    """Predictions without the layout model, as the benches of lna see its schematic."""
    return {name: {BAND_KEYS[band]: predict_band(design, name, band, layout=False) for band in range(len(BAND_KEYS))}
            for name in SCHEMATIC_CORNERS if name in design.corners.corners}


def evaluate(design):
    """Every prediction of a sized design, the tt core with ideal switches, and its budget rows."""
    predictions = predict(design)
    core = {key: predict_band(design, "tt", band, ideal=True) for band, key in enumerate(BAND_KEYS)}
    return predictions, core, budgets(predictions, core)


def _failed(rows):
    return [row for row in rows if not row["met"]]


def _describe(rows):
    def amount(value, unit):
        return f"{value:.3g} {unit}" if unit else f"{value:.3g}"

    return "; ".join(f"budget {row['name']} ({row['about']}) is {amount(row['value'], row['unit'])} against "
                     f"{'at most' if row['sense'] == 'max' else 'at least'} {amount(row['limit'], row['unit'])}"
                     for row in rows)
