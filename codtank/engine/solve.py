import dataclasses
import math

import numpy as np

from codtank import bands, smallsignal, tables
from codtank.engine.bias import Sizes, _root
from codtank.engine.constants import (CC_RATIO, CHOKES, F_STATED, FINGER_WIDTH, GATE_TIME, LOOP_TARGET, M1_FINGERS,
                                      M2_GM_ID, NEUTRAL_RATIO, RB_WIDTH, REPLICA_WIDTH, RS, TANK_LEAST, TANK_STEP,
                                      EngineError)
from codtank.engine.corners import mim_scale, mim_side, mim_value, rppd_length
from codtank.engine.predict import BUDGETS, _describe, _failed, evaluate, predict_band, size_load_shunt
from codtank.engine.tank import (BAND_KEYS, COUPLING_PER_WIDTH, MIDDLE_CODE, Design, drawn_bank, network,
                                 plan_tank, required_capacitance, tank_rp)


# SIZING
def _leg(design, reference, gm2, source=0.005):
    """Leg ratio of the vbp replica that gives this gm2 at tt."""
    pmos = design.corners.pmos["tt"]
    vsd = design.corners.corners["tt"].vdd - source
    vsg = pmos.gate_for_gm(gm2 / design.sizes.m2_width, vsd)
    return pmos.diode_at(vsg, "id_w") * REPLICA_WIDTH / reference


def _m2_fingers(corners, gm2):
    pmos = corners.pmos["tt"]
    vsd = corners.corners["tt"].vdd
    try:
        gm_w = pmos.table.at(pmos.length, vsd, gm_id=M2_GM_ID)["gm_w"]
    except tables.TableError as error:
        raise EngineError(f"M2 at gm/ID {M2_GM_ID:g}: {error}") from None
    return 2 * max(1, math.ceil(gm2 / gm_w / FINGER_WIDTH / 2 - 1e-9))


def _coupling(design, biases):
    """CC at CC_RATIO times the gate capacitance of M2 in its widest band, RB for GATE_TIME."""
    gate = max(bias.m2.cgg for bias in biases)
    passives = design.corners.passives
    side = mim_side(passives, CC_RATIO * gate)
    cc = mim_value(passives, side)
    length = rppd_length(passives, GATE_TIME / cc, RB_WIDTH)
    rb = passives.rsh["typ"] * length / (RB_WIDTH + passives.width_offset) + 2 * passives.head / RB_WIDTH
    return cc, rb, side * 1e-6, length


def _centre(design, band, bias):
    """Response at the band centre at tt with the tank tuned there."""
    centre = bands.centre(BAND_KEYS[band])
    needed = required_capacitance(design, "tt", band, bias, centre)
    scale = mim_scale(design.corners.passives, design.corners.corners["tt"])
    return smallsignal.respond(network(design, "tt", band, needed / scale, bias), [centre]), needed / scale


def _rp_tt(design, band, capacitance):
    switched = max(capacitance - design.plan.c_fixed, 0.0) if design.plan else 0.0
    corner = design.corners.corners["tt"]
    return tank_rp(design.sizes, corner, bands.centre(BAND_KEYS[band]), switched)


def _match_band(design, band):
    """gm2 of one band that sets the real part of Zin to Rs at the band centre at tt."""
    rp = _rp_tt(design, band, design.plan.capacitance(band, MIDDLE_CODE) if design.plan else 0.0)

    def excess(loop):
        legs = list(design.sizes.leg_ratio)
        legs[band] = _leg(design, design.sizes.reference, loop / rp)
        trial = Design(design.corners, dataclasses.replace(design.sizes, leg_ratio=tuple(legs)), design.plan)
        response, _ = _centre(trial, band, design.corners.bias("tt", trial.sizes, band))
        return float(response.zin[0].real) / 2 - RS

    loop = _root(excess, 0.05, 0.95, tolerance=1e-4)
    if loop is None:
        raise EngineError(f"no gm2 matches band {BAND_KEYS[band]} at tt with gm1 of this reference")
    return _leg(design, design.sizes.reference, loop / rp), loop


def _match(design, target=LOOP_TARGET):
    """gm1 (through the reference current) and gm2 of every band for a match at every band centre at
    tt, with gm1 chosen so that the three loop gains average the target."""
    nmos = design.corners.nmos["tt"]
    vdd = design.corners.corners["tt"].vdd

    def matched(reference):
        design.sizes = dataclasses.replace(design.sizes, reference=reference)
        legs, loops = zip(*(_match_band(design, band) for band in range(len(BAND_KEYS))))
        design.sizes = dataclasses.replace(design.sizes, leg_ratio=tuple(legs))
        return loops

    def error(logarithm):
        try:
            return float(np.mean(matched(math.exp(logarithm)))) - target
        except EngineError:
            return math.nan

    guess = nmos.diode_at(nmos.gate_for_gm(2 / RS / design.sizes.m1_width, vdd), "id_w") * REPLICA_WIDTH
    # a larger gm1 needs more feedback for the same match, so the error rises with the reference
    grid = np.linspace(math.log(guess / 4), math.log(guess * 3), 13)
    low = high = None
    for value in grid:
        sign = error(value)
        if math.isnan(sign):
            continue
        if sign < 0:
            low = value
        elif low is not None:
            high = value
            break
    if low is None or high is None:
        raise EngineError("no gm1 matches the three bands with gm2*Rp near its target at tt "
                          f"(reference {guess / 4 * 1e6:.0f} to {guess * 3 * 1e6:.0f} uA)")
    logarithm = _root(error, low, high, tolerance=1e-4)
    if logarithm is None:
        raise EngineError("the gm1 search at tt did not converge")
    loops = matched(math.exp(logarithm))
    return loops


def _all_biases(design):
    return {name: [design.corners.bias(name, design.sizes, band) for band in range(len(BAND_KEYS))]
            for name in design.corners.corners}


def _neutral_capacitor(passives, capacitance):
    """The drawn cap_cmim nearest above this capacitance, or none."""
    return mim_value(passives, mim_side(passives, capacitance)) if capacitance > 0 else 0.0


def size(corners, fingers, choke, inductance=None, passes=2, neutral=NEUTRAL_RATIO, loop=LOOP_TARGET):
    """Sizes for M1 of this many fingers a half, this choke and this tank L (None for the largest
    that the capacitance plan allows), matched at the band centres at tt. neutral sets the
    neutralisation capacitor as a multiple of the modelled drain-to-source coupling of M1."""
    nmos = corners.nmos["tt"]
    vdd = corners.corners["tt"].vdd
    width = 2 * fingers * FINGER_WIDTH
    reference = nmos.diode_at(nmos.gate_for_gm(2 / RS / width, vdd), "id_w") * REPLICA_WIDTH
    sizes = Sizes(m1_fingers=fingers, m2_fingers=None, choke_l=choke, tank_l=inductance or 2.5e-9,
                  reference=reference, leg_ratio=(1.0, 1.0, 1.0), cc=0.3e-12, rb=10e3,
                  cn=_neutral_capacitor(corners.passives, neutral * COUPLING_PER_WIDTH * width))
    corner = corners.corners["tt"]
    gm2 = loop / tank_rp(sizes, corner, bands.centre(BAND_KEYS[1]))
    sizes = dataclasses.replace(sizes, m2_fingers=_m2_fingers(corners, gm2))
    design = Design(corners, sizes)
    design.sizes = dataclasses.replace(sizes, leg_ratio=tuple(
        _leg(design, reference, loop / tank_rp(sizes, corner, bands.centre(key))) for key in BAND_KEYS))
    loops = None
    for _ in range(passes):
        biases = _all_biases(design)
        cc, rb, _, _ = _coupling(design, biases["tt"])
        design.sizes = dataclasses.replace(design.sizes, cc=cc, rb=rb)
        chosen, plan = plan_tank(design, biases, inductance)
        design.sizes = dataclasses.replace(design.sizes, tank_l=chosen)
        design.plan = plan
        loops = _match(design, loop)
    return design, loops


# SEARCH
def _current_rows(design):
    """The two current budgets from the operating points alone."""
    worst = tt = 0.0
    for name in design.corners.corners:
        for band in range(len(BAND_KEYS)):
            for mode in ("hi", "lo"):
                supply = design.corners.bias(name, design.sizes, band, mode).supply * 1e3
                worst = max(worst, supply)
                if name == "tt" and mode == "hi":
                    tt = max(tt, supply)
    limits = {row[0]: row[3] for row in BUDGETS}
    return tt <= limits["idd_tt"] and worst <= limits["idd_worst"]


def solve(corners, report=print):
    """Tank L from the largest that the capacitance plan allows downwards, the fewest M1 fingers that
    meet the current budgets, the smallest choke that meets the Sdd11 budget, then RL; the first
    design that meets every budget is taken."""
    if "tt" not in corners.corners:
        raise EngineError("the corner files have no tt corner")
    # The narrowest M1 leaves the tank the most capacitance, so its plan bounds L from above; an L
    # that no wider M1 can take fails its attempt and the search moves down.
    fingers = M1_FINGERS[0]
    design, _ = size(corners, fingers, _resonant_choke(corners, fingers), None, passes=1)
    largest = plan_tank(design, _all_biases(design))[0]
    inductance = math.floor(largest / TANK_STEP) * TANK_STEP
    closest = None
    while inductance >= TANK_LEAST - 1e-15:
        attempt = _attempt(corners, inductance, report)
        if attempt is not None:
            design, rows = attempt
            if not _failed(rows):
                return design
            if closest is None or len(_failed(rows)) < len(_failed(closest[1])):
                closest = attempt
            # the gain only falls with a smaller tank L
            if any(row["name"] == "gain_tt" for row in _failed(rows)):
                break
        inductance -= TANK_STEP
    if closest is None:
        raise EngineError("no tank L from the largest the capacitance plan allows down to "
                          f"{TANK_LEAST * 1e9:g} nH gives a design")
    design, rows = closest
    raise EngineError(f"no design meets every budget; closest at tank L {design.sizes.tank_l * 1e9:.1f} nH, "
                      f"M1 {design.sizes.m1_fingers} fingers a half: " + _describe(_failed(rows)))


def _s11_rows(design):
    """The two Sdd11 budgets in high gain alone, which the choke search holds."""
    tt = worst = -math.inf
    for name in design.corners.corners:
        for band in range(len(BAND_KEYS)):
            result = predict_band(design, name, band)
            value = max(result["s11_hi_db"], result["s11_hi_detuned_db"])
            if name == "tt":
                tt = max(tt, value)
            else:
                worst = max(worst, value)
    limits = {row[0]: row[3] for row in BUDGETS}
    return max(tt - limits["s11_tt"], worst - limits["s11_worst"])


def _resonant_choke(corners, fingers):
    """The listed choke nearest to resonating the input capacitance of M1 at 2.1 GHz, for the finger
    search before the choke itself is chosen."""
    nmos = corners.nmos["tt"]
    width = 2 * fingers * FINGER_WIDTH
    vdd = corners.corners["tt"].vdd
    values = nmos.at(vdd, nmos.gate_for_gm(2 / RS / width, vdd))
    inductance = 1 / ((2 * math.pi * F_STATED) ** 2 * values["css_w"] * width)
    return min(CHOKES, key=lambda choke: abs(math.log(choke / inductance)))


def _attempt(corners, inductance, report):
    label = f"tank L {inductance * 1e9:.1f} nH"
    try:
        def sized(fingers):
            try:
                return size(corners, fingers, _resonant_choke(corners, fingers), inductance, passes=1)[0]
            except EngineError:
                return None

        def meets(fingers):
            design = sized(fingers)
            return design is not None and _current_rows(design)

        # The supply current falls as M1 widens, so the fewest fingers are found by bisection, below
        # the widest M1 whose neutralisation capacitor still leaves the tank a capacitance plan.
        high = len(M1_FINGERS) - 1
        while high > 0 and sized(M1_FINGERS[high]) is None:
            high -= 2
        low = 0
        if not meets(M1_FINGERS[high]):
            report(f"design: {label}: M1 of {M1_FINGERS[high]} fingers a half has no match or misses the current budgets")
            return None
        while low < high:
            middle = (low + high) // 2
            if meets(M1_FINGERS[middle]):
                high = middle
            else:
                low = middle + 1
        fingers = M1_FINGERS[high]

        # Chokes well below resonance with the input capacitance only add loss, so the scan starts
        # two list steps below it.
        # The first choke that holds both Sdd11 budgets is taken, or else the closest.
        limits = {row[0]: row[3] for row in BUDGETS}
        first = max(CHOKES.index(_resonant_choke(corners, fingers)) - 2, 0)
        best = None
        for choke in CHOKES[first:]:
            try:
                trial, loops = size(corners, fingers, choke, inductance)
            except EngineError:
                continue
            if not limits["loop_tt_low"] <= min(loops) <= max(loops) <= limits["loop_tt_high"]:
                continue
            excess = _s11_rows(trial)
            if best is None or excess < best[0]:
                best = (excess, trial)
            if excess <= 0:
                break
        if best is None:
            raise EngineError(f"no choke from {CHOKES[first] * 1e9:g} nH matches with the loop gain in its budget")
        design = best[1]
        design.sizes = dataclasses.replace(design.sizes, rl=size_load_shunt(design))
        # The budgets are judged with the capacitors as drawn, as the design file will hold them.
        design.drawn = drawn_bank(design)
        _, _, rows = evaluate(design)
    except EngineError as error:
        report(f"design: {label}: {error}")
        return None
    failed = _failed(rows)
    report(f"design: {label}, M1 {fingers} fingers a half, choke {design.sizes.choke_l * 1e9:g} nH: "
           + ("every budget met" if not failed else "misses " + ", ".join(row["name"] for row in failed)))
    return design, rows
