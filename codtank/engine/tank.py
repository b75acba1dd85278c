import dataclasses
import math

from codtank import bands, smallsignal, tables
from codtank.engine.bias import Corners, Sizes, capacitances, mos, square, switch_resistance
from codtank.engine.constants import (BANK_Q, C0_LEAST, C_BOARD, F_STATED, FINGER_WIDTH, LOGIC_LEAST, PULLDOWN_TIME,
                                      RL_SWITCH_SHARE, RL_WIDTH, RS, SWITCH_LENGTH, TRIM_RESIDUAL, EngineError)
from codtank.engine.corners import mim_scale, mim_value, resistor_scale, rppd_length
from codtank.smallsignal import Network


# LAYOUT MODEL
# From the project's own extraction of lna_core (make extract, C netlist). The drain-to-source
# coupling of M1 scales with its width, in the generated device's strips and in the straps of the
# row. The rest of the wiring of each input and output is taken as a capacitance to ground, apart
# from the couplings between the four signal nets, which the loop multiplies.
DEVICE_COUPLING = 0.1305e-15 / 1e-6  # F per m of M1 width, m1_half extracted alone
STRAP_COUPLING = 0.0109e-15 / 1e-6  # F per m of M1 width, lna_core less the devices
COUPLING_PER_WIDTH = DEVICE_COUPLING + STRAP_COUPLING
CROSS_COUPLING = 1.03e-15  # each input to the opposite output, beside CN
INPUT_COUPLING = 5.05e-15  # in_p to in_n
OUTPUT_COUPLING = 0.48e-15  # out_p to out_n
# The rest of each net's wiring grows with the rows of M1: 32.4 and 30.2 fF at 420 um a side
# (commit 46f27e6), 37.31 and 33.79 fF at 500 um (the CI run of commit 96e228d).
WIRE_IN = 6.62e-15  # each input to everything but the other three signal nets, at no M1 width
WIRE_IN_PER_WIDTH = 0.0614e-15 / 1e-6  # F per m of M1 width
WIRE_OUT = 11.35e-15  # each output likewise
WIRE_OUT_PER_WIDTH = 0.0449e-15 / 1e-6
# From the extraction of the first layout of lna (make extract, C netlist). A bottom plate's wiring
# counts its coupling to the other plate of its bit twice, as the differential signal sees it.
BANK_WIRING = 44.8e-15  # each output to the banks, C0 and RL
PLATE_WIRING = 0.072  # each bottom plate's wiring over its capacitor, and
PLATE_FIXED = 2.96e-15  # a part that does not grow with it


# BANKS AND LOAD SHUNT
# Every bank bit is a cap_cmim pair with an NMOS switch between the bottom plates, as wide as its
# capacitor needs for BANK_Q at 1.8 GHz at the corner of the largest on resistance times MIM
# capacitance. An off bit leaves its capacitor in series with its plate's capacitance (the
# switch's junction and PLATE_WIRING), which the capacitance plan counts as fixed. The RL switch is
# an sg13_lv_pmos whose on resistance at its slowest corner is RL_SWITCH_SHARE of RL.
BANK_FREQUENCY = 1.8e9
RL_GRID = 0.01e-6  # RL is a few squares, so a 0.1 um grid would move it by up to 3 %
SWITCH_PROBE = 0.01  # VDS at which the tables give a switch's on resistance


@dataclasses.dataclass(frozen=True)
class Bank:
    width_per_farad: float  # switch width per F of drawn capacitor
    plate: dict  # off plate capacitance over drawn capacitor, per corner
    resistance: dict  # on resistance of one side times drawn capacitor, ohm F, per corner
    rl_on: dict  # RL switch on resistance times width, ohm m, per corner
    rl_off: dict  # RL switch off capacitance of each terminal per width, F/m, per corner
    plate_unlaid: dict  # as plate and rl_off, for the schematic: the devices' own junctions, no wiring
    rl_off_unlaid: dict
    off: dict  # table values of an off NMOS switch, per corner
    n_on: dict  # NMOS switch on resistance times width at full gate drive, ohm m
    n_gate: dict  # NMOS gate capacitance per width when on, F/m


def bank(corners):
    if getattr(corners, "_bank", None) is None:
        if "tt" not in corners.corners:
            raise EngineError("the corner files have no tt corner")
        n_on, n_off, n_bare, n_gate, p_on, p_off, p_bare, n_values = {}, {}, {}, {}, {}, {}, {}, {}
        for name, corner in corners.corners.items():
            switch, pswitch = corners.switch_n[name], corners.switch_p[name]
            n_on[name] = SWITCH_PROBE / switch.at(SWITCH_PROBE, corner.vdd)["id_w"]
            n_gate[name] = switch.at(SWITCH_PROBE, corner.vdd)["cgg_w"]
            off = switch.at(SWITCH_PROBE, float(switch.vgs[0]))
            n_off[name], n_bare[name], n_values[name] = off["cdd_w_drawn"], off["cdd_w"], off
            p_on[name] = SWITCH_PROBE / pswitch.at(SWITCH_PROBE, corner.vdd)["id_w"]
            off = pswitch.at(SWITCH_PROBE, float(pswitch.vgs[0]))
            p_off[name], p_bare[name] = off["cdd_w_drawn"], off["cdd_w"]
        worst = max(n_on[name] * mim_scale(corners.passives, corner) for name, corner in corners.corners.items())
        per_farad = BANK_Q * 2 * math.pi * BANK_FREQUENCY * worst / 2
        corners._bank = Bank(
            width_per_farad=per_farad, plate={name: per_farad * value + PLATE_WIRING for name, value in n_off.items()},
            resistance={name: value / (2 * per_farad) for name, value in n_on.items()}, rl_on=p_on, rl_off=p_off,
            plate_unlaid={name: per_farad * value for name, value in n_bare.items()}, rl_off_unlaid=p_bare,
            n_on=n_on, n_gate=n_gate, off=n_values)
    return corners._bank


def rl_switch_width(corners, rl):
    model = bank(corners)
    return max(model.rl_on.values()) / (RL_SWITCH_SHARE * rl)


def _unlaid_plate(model, name, capacitance):
    """Off plate capacitance over drawn capacitor on the schematic, for the switch's own finger
    count: a switch of many fingers shares its drains, so its junction per width is smaller."""
    width = model.width_per_farad * capacitance
    fingers = max(1, round(width / FINGER_WIDTH))
    if fingers < tables.FINGERS:
        return model.plate_unlaid[name]
    return capacitances(model.off[name], width, fingers)["cdd"] / capacitance


def _bank_capacitances(design, name, band, capacitance, scale, layout=True, detune=0.0):
    """Lossless and switched capacitance per side at this corner, and the switched part's series
    resistance, for an effective capacitance of the plan. The capacitors are drawn for the layout,
    and layout=False leaves their plates without wiring, as on the schematic. Once the design holds
    its drawn capacitors, the capacitance must be that of a code, and the bits of that code count as
    drawn; detune is then a bench capacitor beside them."""
    plan, model = design.plan, bank(design.corners)
    typical = model.plate["tt"]
    plate = model.plate[name] if layout else model.plate_unlaid[name]
    if design.drawn:
        code = round((capacitance - plan.c_fixed - plan.c_band[band]) / plan.c_step)
        if code not in CODES or abs(plan.capacitance(band, code) - capacitance) > 1e-3 * plan.c_step:
            raise EngineError(f"{capacitance * 1e15:.1f} fF is no code of band {BAND_KEYS[band]}")
        on = [bit for bit in BITS if bit in BAND_BITS[band] or bit.startswith("T") and code >> int(bit[1]) & 1]
        switched = sum(design.drawn[bit] for bit in on)
        lossless = design.drawn["C0"] * scale + detune
        for bit in BITS:
            if bit not in on:
                drawn = design.drawn[bit]
                share = plate + PLATE_FIXED / drawn if layout else _unlaid_plate(model, name, drawn)
                lossless += drawn * scale * share / (scale + share)
        return lossless, switched * scale, model.resistance[name] / switched if switched > 0 else 0.0
    capacitance += detune
    delta = capacitance - plan.c_fixed
    on = max(delta, 0.0) * (1 + typical)
    off = max(plan.bits() * (1 + typical) - on, 0.0)
    c0 = plan.c_fixed - typical * plan.bits() + min(delta, 0.0)
    lossless = c0 * scale + off * scale * plate / (scale + plate)
    return lossless, on * scale, model.resistance[name] / on if on > 0 else 0.0


# TANK
@dataclasses.dataclass(frozen=True)
class Plan:
    """On-chip tank capacitance per side at typical MIM."""
    c_fixed: float
    c_band: tuple  # per band
    c_step: float

    def capacitance(self, band, code):
        return self.c_fixed + self.c_band[band] + code * self.c_step

    def bits(self):
        """Every bit of the band and trim banks, as the tank sees it when on."""
        return self.c_band[0] + (len(bands.CODES) - 1) * self.c_step

    def drawn_fixed(self, plate, fixed=PLATE_FIXED):
        """C0 as drawn, with plate the off plate capacitance over drawn capacitor at tt and fixed
        the part of it that does not grow with the capacitor."""
        return self.c_fixed - sum(value * (plate + fixed / drawn_bit(value, plate, fixed))
                                  for value in bank_bits(self).values())


@dataclasses.dataclass
class Design:
    corners: Corners
    sizes: Sizes
    plan: Plan = None
    drawn: dict = None  # C0 and every bank bit as drawn, once the design is sized


BAND_KEYS = list(bands.BANDS)
CODES = list(bands.CODES)
MIDDLE_CODE = (len(CODES) - 1) // 2  # where the capacitance plan puts tt


def network(design, name, band, capacitance, bias, mode="hi", rl=None, ideal=False, layout=True, block=True,
            detune=0.0):
    """One setting at corner name with this effective tank capacitance of the plan, moved by detune.
    ideal takes the bank switches and the RL switch as ideal, and block=False leaves out the banks,
    RL's switch and their wiring, as on lna_core."""
    corners, sizes = design.corners, design.sizes
    corner = corners.corners[name]
    stated = corner.stated
    scale = mim_scale(corners.passives, corner)
    plan = design.plan
    rscale = resistor_scale(corners.passives, corner)
    total = sizes.rl if rl is None else rl

    # TANK CAPACITANCE
    # None leaves the tank's capacitors out, for the susceptance of everything else
    if capacitance is None:
        c_fixed, c_switched, r_switched = 0.0, 0.0, 0.0
    elif plan is None or not block or ideal:
        capacitance += detune
        fixed = min(plan.c_fixed, capacitance) if plan else capacitance
        c_fixed, c_switched, r_switched = fixed * scale, (capacitance - fixed) * scale, 0.0
    else:
        c_fixed, c_switched, r_switched = _bank_capacitances(design, name, band, capacitance, scale, layout, detune)

    # LOAD SHUNT
    shunt, c_shunt = math.inf, 0.0
    if math.isfinite(total):
        if not block or ideal:
            shunt = total * rscale
        else:
            model = bank(corners)
            width = rl_switch_width(corners, total)
            shunt = (total - model.rl_on["tt"] / width) * rscale + model.rl_on[name] / width
            if mode != "lo":
                c_shunt = width * (model.rl_off if layout else model.rl_off_unlaid)[name]
    return Network(
        m1=bias.m1, m2=bias.m2,
        tank_l=sizes.tank_l, tank_r=2 * math.pi * F_STATED * sizes.tank_l / stated["tank_q"],
        tank_cend=stated["tank_cend_ff_per_nh"] * sizes.tank_l * 1e-6,
        c_fixed=c_fixed, c_switched=c_switched, r_switched=r_switched, c_shunt=c_shunt,
        choke_l=sizes.choke_l, choke_r=stated["choke_q"] * 2 * math.pi * F_STATED * sizes.choke_l,
        choke_rdc=stated["choke_rdc_ohm"], choke_c=stated["choke_cpar_ff"] * 1e-15,
        cc=sizes.cc * scale, rb=sizes.rb * rscale, rl=shunt if mode == "lo" else math.inf, rs=RS, c_board=C_BOARD,
        temp=corner.temp, c_neutral=sizes.cn * scale, **(layout_capacitances(sizes, block) if layout else {}))


def layout_capacitances(sizes, block=True):
    return {"c_coupling": COUPLING_PER_WIDTH * sizes.m1_width, "c_cross": CROSS_COUPLING,
            "c_inputs": INPUT_COUPLING, "c_outputs": OUTPUT_COUPLING,
            "c_wire_in": WIRE_IN + WIRE_IN_PER_WIDTH * sizes.m1_width,
            "c_wire_out": WIRE_OUT + WIRE_OUT_PER_WIDTH * sizes.m1_width + (BANK_WIRING if block else 0.0)}


def required_capacitance(design, name, band, bias, frequency):
    """Tank MIM capacitance per side, at this corner's MIM, that resonates the output at frequency."""
    bare = dataclasses.replace(network(design, name, band, None, bias), tank_l=1e3, tank_cend=0.0, c_fixed=0.0,
                               c_switched=0.0)
    omega = 2 * math.pi * frequency
    rest = smallsignal.output_admittance(bare, frequency)[0]
    inductor = dataclasses.replace(bare, tank_l=design.sizes.tank_l)
    branch = 1 / (inductor.tank_r + 1j * omega * inductor.tank_l)
    cend = design.corners.corners[name].stated["tank_cend_ff_per_nh"] * design.sizes.tank_l * 1e-6
    return -(rest.imag + branch.imag) / omega - cend


def tank_rp(sizes, corner, frequency, switched=0.0):
    """Parallel resistance of the inductor and the switched capacitance at frequency."""
    omega = 2 * math.pi * frequency
    series = 2 * math.pi * F_STATED * sizes.tank_l / corner.stated["tank_q"]
    conductance = 1 / (series * (1 + (omega * sizes.tank_l / series) ** 2))
    if switched > 0:
        resistance = 1 / (2 * math.pi * 1.8e9 * switched * BANK_Q)
        conductance += 1 / (resistance * (1 + 1 / (omega * switched * resistance) ** 2))
    return 1 / conductance


# CAPACITANCE PLAN
def plan_tank(design, biases, inductance=None):
    """Capacitance plan at this tank L, or at the largest L whose trim covers every corner in every
    band with C0 above the wiring reserve."""
    corners = design.corners
    rest = {}
    for name, corner in corners.corners.items():
        for band, key in enumerate(BAND_KEYS):
            bare = dataclasses.replace(network(design, name, band, None, biases[name][band]), tank_l=1e3,
                                       tank_cend=0.0, c_fixed=0.0, c_switched=0.0)
            rest[name, band] = smallsignal.output_admittance(bare, bands.centre(key))[0].imag
    scales = {name: mim_scale(corners.passives, corner) for name, corner in corners.corners.items()}
    steps = len(CODES) - 1

    def plan(inductance):
        needed = {}
        for (name, band), susceptance in rest.items():
            corner = corners.corners[name]
            omega = 2 * math.pi * bands.centre(BAND_KEYS[band])
            series = 2 * math.pi * F_STATED * inductance / corner.stated["tank_q"]
            branch = (1 / (series + 1j * omega * inductance)).imag
            cend = corner.stated["tank_cend_ff_per_nh"] * inductance * 1e-6
            needed[name, band] = (-(susceptance + branch) / omega - cend) / scales[name]
        step = min(4 * TRIM_RESIDUAL / (bands.centre(BAND_KEYS[band]) * scales[name])
                   / ((2 * math.pi * bands.centre(BAND_KEYS[band])) ** 2 * inductance)
                   for name, band in needed)
        lows, spans = [], []
        for band in range(len(BAND_KEYS)):
            values = [needed[name, band] for name in corners.corners]
            lows.append(min(values))
            spans.append(max(values) - min(values))
        if any(span > steps * step for span in spans):
            return None, "the trim range cannot cover the MIM and device corners"
        starts = [low + (span - steps * step) / 2 for low, span in zip(lows, spans)]
        fixed = starts[-1]
        result = Plan(fixed, tuple(start - fixed for start in starts), step)
        drawn = result.drawn_fixed(bank(corners).plate["tt"])
        if drawn < C0_LEAST:
            return None, f"C0 {drawn * 1e15:.0f} fF is below its least value"
        return result, None

    if inductance is not None:
        result, reason = plan(inductance)
        if result is None:
            raise EngineError(f"no capacitance plan at tank L {inductance * 1e9:.2f} nH: {reason}")
        return inductance, result
    if plan(0.3e-9)[0] is None:
        raise EngineError(f"no tank inductance gives a feasible capacitance plan: {plan(0.3e-9)[1]}")
    low, high = 0.3e-9, 20e-9
    for _ in range(50):
        middle = math.sqrt(low * high)
        if plan(middle)[0] is None:
            high = middle
        else:
            low = middle
    return low, plan(low)[0]


# TRIM CODES
def _resonance(design, name, band, code, needed):
    """Resonance of a trim code, from the capacitance needed at the band centre."""
    corner = design.corners.corners[name]
    centre = bands.centre(BAND_KEYS[band])
    total = 1 / ((2 * math.pi * centre) ** 2 * design.sizes.tank_l)
    scale = mim_scale(design.corners.passives, corner)
    present = total - needed + scale * design.plan.capacitance(band, code)
    return centre * math.sqrt(total / present)


# DEVICES OF THE BANKS AND THE LOAD SHUNT
BITS = ("LOW", "18", "T0", "T1", "T2", "T3")
BAND_BITS = (("LOW", "18"), ("LOW",), ())  # band bits on in the 1.8, 2.1 and 2.4 GHz bands
BIT_GATES = {"LOW": "bank_low", "18": "bank_18", "T0": "trim0", "T1": "trim1", "T2": "trim2", "T3": "trim3"}


def bank_bits(plan):
    """Each bit's capacitance as the tank sees it: the bit of the 1.8 and 2.1 GHz bands, the one of
    the 1.8 GHz band alone, and the four trim bits."""
    values = [plan.c_band[1], plan.c_band[0] - plan.c_band[1]]
    values += [plan.c_step * 2 ** bit for bit in range(len(BITS) - 2)]
    if min(values[:2]) < 0:
        raise EngineError("the band capacitances do not fall from the 1.8 to the 2.4 GHz band")
    return dict(zip(BITS, values))


def drawn_bit(value, plate, fixed=PLATE_FIXED):
    """Capacitor that gives the tank value when its switch closes, its plate being plate times
    the capacitor and fixed beside that when the switch is open."""
    scaled = value * (1 + plate)
    return (scaled + (scaled ** 2 + 4 * value * fixed) ** 0.5) / 2


def drawn_bank(design):
    """C0 and every bank bit as drawn, square cap_cmim on the generator's grid."""
    passives, plan = design.corners.passives, design.plan
    typical = bank(design.corners).plate["tt"]
    values = {bit: drawn_bit(value, typical) for bit, value in bank_bits(plan).items()}
    values["C0"] = plan.drawn_fixed(typical)
    return {bit: mim_value(passives, square(passives, value)["w"] * 1e6) for bit, value in values.items()}


def bank_devices(design):
    """Instances of C0, both banks and the load shunt, with their drawn capacitances."""
    corners, sizes, plan = design.corners, design.sizes, design.plan
    passives, model = corners.passives, bank(corners)
    typical = model.plate["tt"]
    worst_n = max(switch_resistance(corners.switch_n[name], corner.vdd) for name, corner in corners.corners.items())
    devices = {}
    for side in ("p", "n"):
        devices[f"C0_{side}"] = square(passives, plan.drawn_fixed(typical))
    drawn = drawn_bank(design)
    for bit in BITS:
        capacitor = square(passives, drawn_bit(bank_bits(plan)[bit], typical))
        capacitance = drawn[bit]
        for side in ("p", "n"):
            devices[f"CB_{bit}_{side}"] = capacitor
            devices[f"MD_{bit}_{side}"] = mos(max(LOGIC_LEAST, worst_n * capacitance / PULLDOWN_TIME), SWITCH_LENGTH)
        devices[f"MS_{bit}"] = mos(model.width_per_farad * capacitance, SWITCH_LENGTH)

    width = rl_switch_width(corners, sizes.rl)
    devices["MP_RL"] = mos(width, SWITCH_LENGTH)
    body = (sizes.rl - model.rl_on["tt"] / devices["MP_RL"]["w"]) / 2
    for side in ("p", "n"):
        devices[f"RL_{side}"] = {"w": RL_WIDTH, "l": rppd_length(passives, body, RL_WIDTH, RL_GRID)}
    return devices, {"drawn_ff": {name: value * 1e15 for name, value in drawn.items()},
                     "rl_body_ohm": body, "rl_switch_ohm": model.rl_on["tt"] / devices["MP_RL"]["w"],
                     "width_per_pf_um": model.width_per_farad * 1e-6,
                     "plate_ratio": dict(model.plate)}
