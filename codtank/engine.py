import copy
import dataclasses
import json
import math
import pathlib
import re
import tomllib

import numpy as np

import codtank
from codtank import bands, files, smallsignal, tables
from codtank.smallsignal import Device, Network

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "design" / "lna.json"
CORNER_FILES = tables.CORNER_FILES
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# DESIGN CHOICES
RS = 50.0  # source resistance per side
C_BOARD = 100e-12  # board coupling capacitor of every port
F_STATED = 2.1e9  # frequency at which the stated tank and choke Q apply
# With the drain-to-source coupling in the model, a loop gain of 0.5 turns Zin too fast across a
# band for the edges to match, and a lower one flattens it (the slope goes as G/(1 - G)).
LOOP_TARGET = 0.35  # mean gm2*Rp of the three bands at tt
NEUTRAL_RATIO = 0.6  # neutralisation capacitor over the modelled drain-to-source coupling
FINGER_WIDTH = tables.FINGER_WIDTH
M1_LENGTH = 0.15e-6
M2_LENGTH = 0.26e-6
# Finger counts are even, so that every device has sources at both ends, which the row's
# straps and the tables' finger interpolation both rely on.
M1_FINGERS = range(30, 101, 2)  # fingers of each half, M1A and M1B
M2_GM_ID = 8.0  # gm/ID of M2 in the 2.1 GHz band at tt
TANK_STEP = 0.2e-9  # tank L search step
TANK_LEAST = 1.5e-9
REFERENCE_WIDTH = 2 * FINGER_WIDTH  # reference diode, M1 replica and vbp replica
REFERENCE_RATIO = 4  # width of the second reference device over the first
TRIM_BITS = 4
TRIM_RESIDUAL = 20e6  # largest tank detuning left by half a trim step
C0_LEAST = 50e-15  # smallest fixed tank capacitor; the wiring is in the layout model
BANK_Q = 30.0  # quality factor of a switched capacitor at 1.8 GHz
CC_RATIO = 10.0  # CC over the gate capacitance of M2
GATE_TIME = 3e-9  # RB*CC
RB_WIDTH = 0.5e-6
THETA = 1.6  # 1/V, mobility and velocity-saturation factor of eq. 8
CHOKES = [value * 1e-9 for value in (3.9, 4.7, 5.6, 6.8, 8.2, 10, 12, 15, 18, 22, 27, 33, 39, 47, 56, 68, 82, 100)]
PASSIVE_CORNERS = ("typ", "wcs", "bcs")
STATED = ["tank_q", "tank_cend_ff_per_nh", "choke_q", "choke_rdc_ohm", "choke_cpar_ff"]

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
WIRE_IN = 32.4e-15  # each input to everything but the other three signal nets
WIRE_OUT = 30.2e-15  # each output likewise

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


class EngineError(Exception):
    pass


# CORNERS
@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str
    stated: dict


def read_corners(files=CORNER_FILES):
    corners = {}
    for path in files:
        try:
            config = tomllib.loads(pathlib.Path(path).read_text())
        except FileNotFoundError:
            raise EngineError(f"corner file {path} is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise EngineError(f"corner file {path} is garbled: {error}") from None
        for entry in config.get("corner", []):
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise EngineError(f"a corner in {path} has no name")
            if name in corners:
                raise EngineError(f"corner {name} is defined twice ({path})")
            numbers = {}
            for key in ("temp", "vdd"):
                value = entry.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise EngineError(f"corner {name} in {path}: {key} is "
                                      f"{'missing' if value is None else f'garbled ({value!r})'}")
                numbers[key] = float(value)
            process = entry.get("process")
            if not isinstance(process, str) or not process:
                raise EngineError(f"corner {name} in {path} has no process")
            passives = {}
            for key in ("res", "cap"):
                value = entry.get(key, "typ")
                if value not in PASSIVE_CORNERS:
                    raise EngineError(f"corner {name} in {path}: {key} = {value!r} is not one of "
                                      f"{', '.join(PASSIVE_CORNERS)}")
                passives[key] = value
            params = entry.get("params")
            if not isinstance(params, dict):
                raise EngineError(f"corner {name} in {path} states no tank and choke (params)")
            stated = {}
            for key in STATED:
                value = params.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise EngineError(f"corner {name} in {path}: tank or choke parameter {key} is "
                                      f"{'missing' if value is None else f'garbled ({value!r})'}")
                if value < 0 or (value == 0 and key in ("tank_q", "choke_q")):
                    raise EngineError(f"corner {name} in {path}: tank or choke parameter {key} = {value} is out of range")
                stated[key] = float(value)
            corners[name] = Corner(name, process, numbers["temp"], numbers["vdd"], passives["res"], passives["cap"],
                                   stated)
    if not corners:
        raise EngineError("no corners in " + ", ".join(str(path) for path in files))
    return corners


# PASSIVES OF THE KIT
def _sections(text):
    return {name.lower(): body for name, body in
            re.findall(r"^\.LIB\s+(\S+)\s*\n(.*?)^\.ENDL", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)}


def _number(expression):
    if not re.fullmatch(r"[0-9.eE+\-*/ ]+", expression):
        raise EngineError(f"cannot read '{expression}' in the kit's corner files")
    return float(eval(expression, {"__builtins__": {}}))  # digits and * / only, checked above


@dataclasses.dataclass(frozen=True)
class Passives:
    rsh: dict  # rppd sheet resistance per corner (typ, wcs, bcs)
    tc1: float
    tc2: float
    carea: dict  # MIM area capacitance per corner, F/um^2
    cperimeter: float  # F/um
    head: float  # rppd head resistance times width, ohm m
    width_offset: float  # rppd effective width over drawn width, m


def read_passives(kit=tables.KIT):
    try:
        _, models, _ = tables.kit_paths(kit)
    except tables.TableError as error:
        raise EngineError(str(error)) from None
    try:
        resistors = _sections((models / "cornerRES.lib").read_text())
        capacitors = _sections((models / "cornerCAP.lib").read_text())
        resistor_model = (models / "resistors_mod.lib").read_text()
        capacitor_model = (models / "capacitors_mod.lib").read_text()
    except FileNotFoundError as error:
        raise EngineError(f"kit file missing: {error.filename}") from None
    rsh, carea = {}, {}
    for corner in ("typ", "wcs", "bcs"):
        found = re.search(r"rsh_rppd\s*=\s*([^\n]+)", resistors.get(f"res_{corner}", ""))
        area = re.search(r"cap_carea\s*=\s*([^\n]+)", capacitors.get(f"cap_{corner}", ""))
        if not found or not area:
            raise EngineError(f"the kit's cornerRES.lib or cornerCAP.lib has no {corner} section")
        rsh[corner] = _number(found.group(1).strip())
        carea[corner] = _number(area.group(1).strip())  # per um^2, as the model takes w and l in um
    model = re.search(r"\.model res_rppd r3_cmc(.*?)\n\.ends", resistor_model, flags=re.DOTALL)
    core = re.search(r"\.model cmim_core C \(([^)]*)\)", capacitor_model)
    if not model or not core:
        raise EngineError("the kit's rppd or cmim model is not where expected")
    rppd = re.search(r"\.subckt rppd (.*?)\.ends", resistor_model, flags=re.DOTALL)
    head = re.search(r"rzspec=([-+0-9.eE]+)", rppd.group(1)) if rppd else None
    offset = re.search(r"weff=w\+([-+0-9.eE]+)", rppd.group(1)) if rppd else None
    tc1 = re.search(r"\btc1=([-+0-9.eE]+)", model.group(1))
    tc2 = re.search(r"\btc2=([-+0-9.eE]+)", model.group(1))
    cjsw = re.search(r"CJSW=([-+0-9.eE]+)", core.group(1))
    if not (tc1 and tc2 and cjsw and head and offset):
        raise EngineError("the kit's rppd or cmim model lacks tc1, tc2, rzspec, weff or CJSW")
    return Passives(rsh, float(tc1.group(1)), float(tc2.group(1)), carea, float(cjsw.group(1)),
                    float(head.group(1)), float(offset.group(1)))


def resistor_scale(passives, corner):
    delta = corner.temp - 27.0
    return passives.rsh[corner.res] / passives.rsh["typ"] * (1 + passives.tc1 * delta + passives.tc2 * delta ** 2)


def mim_scale(passives, corner):
    return passives.carea[corner.cap] / passives.carea["typ"]


def mim_side(passives, capacitance):
    """Side in um of a square cap_cmim of this capacitance at typical, on a 0.1 um grid."""
    area, perimeter = passives.carea["typ"], passives.cperimeter
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return math.ceil(side * 10 - 1e-9) / 10


def mim_value(passives, side, corner="typ"):
    return passives.carea[corner] * side ** 2 + passives.cperimeter * 4 * side


def rppd_length(passives, resistance, width):
    """Body length of an rppd of this resistance at typical, head resistance included."""
    body = resistance - 2 * passives.head / width
    if body <= 0:
        raise EngineError(f"an rppd of {resistance:.4g} ohm is below the head resistance at w {width * 1e6:g} um")
    return math.ceil(body * (width + passives.width_offset) / passives.rsh["typ"] * 1e7 - 1e-9) / 1e7


# TABLES AT ONE LENGTH
class Curves:
    def __init__(self, table, length):
        matches = np.flatnonzero(np.isclose(table.lengths, length, rtol=1e-6))
        if not len(matches):
            raise EngineError(f"L {length * 1e6:g} um is not a length of the {table.device} table")
        self.table = table
        self.length = length
        self.where = f"{table.device} at {table.corner}"
        self.vgs = np.asarray(table.vgs, dtype=float)
        self.vds = np.asarray(table.vds, dtype=float)
        self.data = {name: np.asarray(table.data[name][matches[0]], dtype=float) for name in tables.QUANTITIES}

        # DIODE, VDS = VGS
        inside = (self.vgs >= self.vds[0]) & (self.vgs <= self.vds[-1])
        position = np.interp(self.vgs[inside], self.vds, np.arange(len(self.vds)))
        low = np.minimum(np.floor(position).astype(int), len(self.vds) - 2)
        fraction = position - low
        columns = np.flatnonzero(inside)
        self.diode_vgs = self.vgs[inside]
        self.diode = {name: (1 - fraction) * values[low, columns] + fraction * values[low + 1, columns]
                      for name, values in self.data.items()}

    def _row(self, vds):
        index, fraction = self._bracket(self.vds, vds, "VDS")
        return {name: (1 - fraction) * values[index] + fraction * values[index + 1] for name, values in self.data.items()}

    def _bracket(self, axis, value, name):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise EngineError(f"{name} {value:.4g} V is outside the table of {self.where} ({axis[0]:g} to {axis[-1]:g} V)")
        index = int(min(max(np.searchsorted(axis, value) - 1, 0), len(axis) - 2))
        return index, min(max((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0), 1.0)

    def at(self, vds, vgs):
        drain, across = self._bracket(self.vds, vds, "VDS")
        gate, up = self._bracket(self.vgs, vgs, "VGS")
        weights = ((drain, gate, (1 - across) * (1 - up)), (drain + 1, gate, across * (1 - up)),
                   (drain, gate + 1, (1 - across) * up), (drain + 1, gate + 1, across * up))
        values = {name: float(sum(weight * values[row, column] for row, column, weight in weights))
                  for name, values in self.data.items()}
        return dict(values, vgs=vgs, vds=vds)

    def gate(self, density, vds=None):
        """VGS that carries this current per width at VDS, or as a diode without VDS."""
        if vds is None:
            gates, current = self.diode_vgs, self.diode["id_w"]
        else:
            gates, current = self.vgs, self._row(vds)["id_w"]
        if not (density > 0 and current[0] <= density <= current[-1]) or np.any(np.diff(current) <= 0):
            raise EngineError(f"{self.where} cannot carry {density:.4g} A/m "
                              f"{'as a diode' if vds is None else f'at VDS {vds:.3g} V'}")
        return float(np.interp(math.log(density), np.log(current), gates))

    def diode_at(self, vgs, name):
        if not self.diode_vgs[0] <= vgs <= self.diode_vgs[-1]:
            raise EngineError(f"VGS {vgs:.4g} V is outside the diode curve of {self.where}")
        return float(np.interp(vgs, self.diode_vgs, self.diode[name]))

    def gate_for_gm(self, gm_w, vds):
        row = self._row(vds)["gm_w"]
        top = int(np.argmax(row)) + 1
        if not row[0] <= gm_w <= row[top - 1]:
            raise EngineError(f"{self.where} cannot reach gm {gm_w:.4g} S/m at VDS {vds:.3g} V")
        return float(np.interp(gm_w, row[:top], self.vgs[:top]))


def capacitances(values, width, fingers, drawn=False):
    """Capacitances of a device of this many fingers, from the two finger counts of the tables.
    The kit gives an odd count a source and a drain alike, so there it is close but not exact.
    drawn gives them as the extracted layout has them, one single-finger device a finger."""
    if fingers < tables.FINGERS:
        raise EngineError(f"a device of {fingers} finger(s) is below the tables' {tables.FINGERS}")
    if drawn:
        return {name[:3]: values[f"{name}_drawn"] * width for name in tables.CAPACITANCES}
    weight = (1 / tables.FINGERS - 1 / fingers) / (1 / tables.FINGERS - 1 / tables.WIDE_FINGERS)
    return {name[:3]: (values[name] + weight * (values[f"{name}_wide"] - values[name])) * width
            for name in tables.CAPACITANCES}


def instance(curves, width, fingers, vds, vgs, vsb=0.0, drawn=False):
    """Values of one instance, with the body effect of a source above the bulk taken to first order."""
    values = curves.at(vds, vgs)
    if vsb:
        values = curves.at(vds, vgs - values["gmb_w"] / values["gm_w"] * vsb)
    return values, Device(gm=values["gm_w"] * width, gmb=values["gmb_w"] * width, gds=values["gds_w"] * width,
                          gamma=values["gamma"], **capacitances(values, width, fingers, drawn))


def off_instance(curves, width, fingers, vds, drawn=False):
    return Device(**capacitances(curves.at(vds, float(curves.vgs[0])), width, fingers, drawn))


def _root(function, low, high, tolerance=1e-6, steps=80):
    """Root of a bracketed function by the Illinois method, or None without a bracket or without
    convergence in the given steps."""
    value_low, value_high = function(low), function(high)
    if value_low * value_high > 0:
        return None
    side = 0
    for _ in range(steps):
        middle = (low * value_high - high * value_low) / (value_high - value_low)
        value = function(middle)
        if abs(value) < tolerance or abs(high - low) < tolerance * abs(middle):
            return middle
        if value * value_high > 0:
            high, value_high = middle, value
            if side == -1:
                value_low /= 2
            side = -1
        else:
            low, value_low = middle, value
            if side == 1:
                value_high /= 2
            side = 1
    return None


# CONSTANT-GM REFERENCE
# A beta multiplier: a diode of REFERENCE_WIDTH and a device REFERENCE_RATIO times wider with the
# resistor in its source carry the same current. Its gm stays near a fixed multiple of 1/R, so gm1
# follows the rppd corner.
def _reference_error(nmos, current, resistance):
    vgs_diode = nmos.gate(current / REFERENCE_WIDTH)
    source = current * resistance
    vds = max(vgs_diode - source, float(nmos.vds[0]))
    vgs_wide = nmos.gate(current / (REFERENCE_RATIO * REFERENCE_WIDTH), vds)
    values = nmos.at(vds, vgs_wide)
    return vgs_diode - source - vgs_wide - values["gmb_w"] / values["gm_w"] * source


def reference_current(nmos, resistance):
    def error(logarithm):
        try:
            return _reference_error(nmos, math.exp(logarithm), resistance)
        except EngineError:
            return -1.0

    current = _root(error, math.log(1e-6), math.log(1e-3), tolerance=1e-9)
    if current is None:
        raise EngineError(f"the constant-gm reference of {nmos.where} has no operating point at {resistance:.4g} ohm")
    return math.exp(current)


def reference_resistance(nmos, current):
    resistance = _root(lambda value: _reference_error(nmos, current, value), 1.0, 0.4 / current, tolerance=1e-9)
    if resistance is None:
        raise EngineError(f"no reference resistor sets {current * 1e6:.1f} uA in {nmos.where}")
    return resistance


# SIZES AND BIAS
@dataclasses.dataclass(frozen=True)
class Sizes:
    m1_fingers: int  # of each half
    m2_fingers: int
    choke_l: float
    tank_l: float
    reference: float  # reference current at tt, which sets the rppd of the reference
    leg_ratio: tuple  # vbp leg current over the reference current, per band
    cc: float
    rb: float
    rl: float = math.inf
    cn: float = 0.0  # neutralisation capacitor from each input to the opposite output

    @property
    def m1_width(self):
        return 2 * self.m1_fingers * FINGER_WIDTH

    @property
    def m2_width(self):
        return self.m2_fingers * FINGER_WIDTH


@dataclasses.dataclass
class Bias:
    """One side at one corner and setting; supply is the whole block's."""
    reference: float
    vg1: float
    m1_current: float
    m1_vds: float
    m1_vov: float
    m1: tuple
    m1_values: dict
    vsg2: float
    m2_current: float
    m2: Device
    supply: float


class Corners:
    """The corners with their tables at the device lengths, and the reference resistor of each."""

    def __init__(self, corners, passives, load=None):
        self.corners = corners
        self.passives = passives
        self.nmos, self.pmos = {}, {}
        for name, corner in corners.items():
            try:
                loaded = (load or tables.load)(tables.table_key(corner.process, corner.temp))
                self.nmos[name] = Curves(loaded[NMOS], M1_LENGTH)
                self.pmos[name] = Curves(loaded[PMOS], M2_LENGTH)
            except tables.TableError as error:
                raise EngineError(f"corner {name}: {error}") from None
        self._references = {}

    def reference(self, name, sizes):
        key = (name, sizes.reference)
        if key not in self._references:
            resistance = reference_resistance(self.nmos["tt"], sizes.reference)
            scale = resistor_scale(self.passives, self.corners[name])
            self._references[key] = (reference_current(self.nmos[name], resistance * scale)
                                     if name != "tt" or scale != 1.0 else sizes.reference)
        return self._references[key]

    def bias(self, name, sizes, band, mode="hi", currents=None, layout=True):
        """Operating point through the replicas, with the DC drops of the choke and of the tank
        inductor's series resistance in the path of M1. In lo and cg, M1B is off and vbp sits at vdd.
        currents, as (reference, vbp leg), replaces the reference of the corner by fixed currents.
        With layout, the devices carry the capacitances of the extracted layout."""
        corner = self.corners[name]
        nmos, pmos = self.nmos[name], self.pmos[name]
        reference = self.reference(name, sizes) if currents is None else currents[0]
        vg1 = nmos.gate(reference / REFERENCE_WIDTH)
        rdc = corner.stated["choke_rdc_ohm"]
        rtank = 2 * math.pi * F_STATED * sizes.tank_l / corner.stated["tank_q"]
        loop = mode == "hi"
        width = sizes.m1_width * (1.0 if loop else 0.5)

        leg = (sizes.leg_ratio[band] * reference if currents is None else currents[1]) if loop else 0.0
        vsg2 = pmos.gate(leg / REFERENCE_WIDTH) if loop else 0.0
        current, m2_current, previous = 0.0, 0.0, -1.0
        while abs(current - previous) > 1e-9:
            previous = current
            source = (current + m2_current) * rdc
            vds = corner.vdd - current * rtank - source
            values, on = instance(nmos, width, sizes.m1_fingers, vds, vg1 - source, vsb=source, drawn=layout)
            current = values["id_w"] * width
            if loop:
                m2_values, m2 = instance(pmos, sizes.m2_width, sizes.m2_fingers, corner.vdd - source, vsg2,
                                         drawn=layout)
                m2_current = m2_values["id_w"] * sizes.m2_width
        if loop:
            half = on.scaled(0.5)
            m1 = (half, half)
        else:
            m1 = (on, off_instance(nmos, width, sizes.m1_fingers, vds, layout))
            m2 = off_instance(pmos, sizes.m2_width, sizes.m2_fingers, corner.vdd, layout)
        supply = 2 * current + 2 * m2_current + 3 * reference + leg
        return Bias(reference, vg1, current, vds, values["vgs"] - values["vth"], m1, values,
                    vsg2, m2_current, m2, supply)


# TANK
@dataclasses.dataclass(frozen=True)
class Plan:
    """On-chip tank capacitance per side at typical MIM."""
    c_fixed: float
    c_band: tuple  # per band
    c_step: float

    def capacitance(self, band, code):
        return self.c_fixed + self.c_band[band] + code * self.c_step


BAND_KEYS = list(bands.BANDS)
CODES = list(bands.CODES)
MIDDLE_CODE = (len(CODES) - 1) // 2  # where the capacitance plan puts tt


def network(design, name, band, capacitance, bias, mode="hi", rl=None, ideal=False, layout=True):
    corners, sizes = design.corners, design.sizes
    corner = corners.corners[name]
    stated = corner.stated
    scale = mim_scale(corners.passives, corner)
    plan = design.plan
    fixed = min(plan.c_fixed, capacitance) if plan else capacitance
    switched = capacitance - fixed
    rscale = resistor_scale(corners.passives, corner)
    if rl is None:
        rl = sizes.rl if mode == "lo" else math.inf
    return Network(
        m1=bias.m1, m2=bias.m2,
        tank_l=sizes.tank_l, tank_r=2 * math.pi * F_STATED * sizes.tank_l / stated["tank_q"],
        tank_cend=stated["tank_cend_ff_per_nh"] * sizes.tank_l * 1e-6,
        c_fixed=fixed * scale, c_switched=switched * scale,
        r_switched=1 / (2 * math.pi * 1.8e9 * switched * BANK_Q) if switched > 0 and not ideal else 0.0,
        choke_l=sizes.choke_l, choke_r=stated["choke_q"] * 2 * math.pi * F_STATED * sizes.choke_l,
        choke_rdc=stated["choke_rdc_ohm"], choke_c=stated["choke_cpar_ff"] * 1e-15,
        cc=sizes.cc * scale, rb=sizes.rb * rscale, rl=rl * rscale, rs=RS, c_board=C_BOARD, temp=corner.temp,
        c_neutral=sizes.cn * scale, **(layout_capacitances(sizes) if layout else {}))


def layout_capacitances(sizes):
    return {"c_coupling": COUPLING_PER_WIDTH * sizes.m1_width, "c_cross": CROSS_COUPLING,
            "c_inputs": INPUT_COUPLING, "c_outputs": OUTPUT_COUPLING, "c_wire_in": WIRE_IN, "c_wire_out": WIRE_OUT}


def required_capacitance(design, name, band, bias, frequency):
    """Tank MIM capacitance per side, at this corner's MIM, that resonates the output at frequency."""
    bare = dataclasses.replace(network(design, name, band, 0.0, bias), tank_l=1e3, tank_cend=0.0, c_fixed=0.0,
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


# SOLVE
@dataclasses.dataclass
class Design:
    corners: Corners
    sizes: Sizes
    plan: Plan = None


def _leg(design, reference, gm2, source=0.005):
    """Leg ratio of the vbp replica that gives this gm2 at tt."""
    pmos = design.corners.pmos["tt"]
    vsd = design.corners.corners["tt"].vdd - source
    vsg = pmos.gate_for_gm(gm2 / design.sizes.m2_width, vsd)
    return pmos.diode_at(vsg, "id_w") * REFERENCE_WIDTH / reference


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


def plan_tank(design, biases, inductance=None):
    """Capacitance plan at this tank L, or at the largest L whose trim covers every corner in every
    band with C0 above the wiring reserve."""
    corners = design.corners
    rest = {}
    for name, corner in corners.corners.items():
        for band, key in enumerate(BAND_KEYS):
            bare = dataclasses.replace(network(design, name, band, 0.0, biases[name][band]), tank_l=1e3,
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
        if fixed < C0_LEAST:
            return None, f"C0 {fixed * 1e15:.0f} fF is below its least value"
        return Plan(fixed, tuple(start - fixed for start in starts), step), None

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

    guess = nmos.diode_at(nmos.gate_for_gm(2 / RS / design.sizes.m1_width, vdd), "id_w") * REFERENCE_WIDTH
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
    reference = nmos.diode_at(nmos.gate_for_gm(2 / RS / width, vdd), "id_w") * REFERENCE_WIDTH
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


# PREDICTIONS
def _resonance(design, name, band, code, needed):
    """Resonance of a trim code, from the capacitance needed at the band centre."""
    corner = design.corners.corners[name]
    centre = bands.centre(BAND_KEYS[band])
    total = 1 / ((2 * math.pi * centre) ** 2 * design.sizes.tank_l)
    scale = mim_scale(design.corners.passives, corner)
    present = total - needed + scale * design.plan.capacitance(band, code)
    return centre * math.sqrt(total / present)


def predict_band(design, name, band, rl=None, code=None, ideal=False):
    corners, sizes, plan = design.corners, design.sizes, design.plan
    corner = corners.corners[name]
    key = BAND_KEYS[band]
    high = corners.bias(name, sizes, band, "hi")
    low = corners.bias(name, sizes, band, "lo")

    def response(trial, frequency):
        result = smallsignal.respond(network(design, name, band, plan.capacitance(band, trial), high, ideal=ideal),
                                     frequency)
        return result.s11_db, result.gain_db

    choice = bands.search(key, CODES, response) if code is None else None
    code = choice.code if choice else code
    centre = bands.centre(key)
    grid = bands.frequencies(key)
    points = np.concatenate([[centre], grid])
    capacitance = plan.capacitance(band, code)
    on = smallsignal.respond(network(design, name, band, capacitance, high, ideal=ideal), points)
    off = smallsignal.respond(network(design, name, band, capacitance, low, "lo", rl=rl, ideal=ideal), points)
    step = on.gain_db - off.gain_db

    # HALF A TRIM STEP EACH WAY
    detuned = [smallsignal.respond(network(design, name, band, capacitance + sign * plan.c_step / 2, mode_bias, mode,
                                           rl=rl, ideal=ideal), grid)
               for sign in (-1, 1) for mode_bias, mode in ((high, "hi"), (low, "lo"))]

    # LOOP GAIN OVER EVERY TRIM CODE, INPUT OPEN
    scale = mim_scale(corners.passives, corner)
    needed = required_capacitance(design, name, band, high, centre)
    loops = []
    for trial in CODES:
        resonance = _resonance(design, name, band, trial, needed)
        sweep = resonance * np.linspace(0.85, 1.15, 61)
        ratio = smallsignal.open_loop(network(design, name, band, plan.capacitance(band, trial), high), sweep)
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
        reference = corners.bias(name, sizes, band, "cg")
        cg = smallsignal.respond(network(design, name, band, capacitance, reference, "cg", ideal=ideal), points)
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
    place of the corner's own where given. With reference, the constant-gm reference and its
    vbp leg feed the bench in place of its fixed currents. With layout, the layout model joins,
    as on the extracted cell."""
    corners = copy.copy(design.corners)
    corners._references = {}
    corner = corners.corners[name]
    corner = dataclasses.replace(corner, res=res or corner.res, cap=cap or corner.cap)
    corners.corners = dict(design.corners.corners, **{name: corner})
    sizes = dataclasses.replace(design.sizes, tank_l=bench.tank_l, choke_l=bench.choke_l)
    trial = Design(corners, sizes, None)
    grid = bands.frequencies(BAND_KEYS[band])
    currents = None if reference else (bench.iref_n, bench.iref_p)
    result = {"reference_ua": (corners.reference(name, sizes) if reference else bench.iref_n) * 1e6}
    for mode in ("hi", "cg"):
        bias = corners.bias(name, sizes, band, mode, currents=currents, layout=layout)
        ideal = dataclasses.replace(network(trial, name, band, bench.ctank, bias, mode, layout=layout),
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
    fingers = M1_FINGERS[len(M1_FINGERS) // 2]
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
        _, _, rows = evaluate(design)
    except EngineError as error:
        report(f"design: {label}: {error}")
        return None
    failed = _failed(rows)
    report(f"design: {label}, M1 {fingers} fingers a half, choke {design.sizes.choke_l * 1e9:g} nH: "
           + ("every budget met" if not failed else "misses " + ", ".join(row["name"] for row in failed)))
    return design, rows


# DESIGN FILE
def _plain(value):
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def record(design, predictions, core, rows):
    corners, sizes, plan = design.corners, design.sizes, design.plan
    passives = corners.passives
    nmos = corners.nmos["tt"]
    resistance = reference_resistance(nmos, sizes.reference)
    _, _, cc_side, rb_length = _coupling(design, _all_biases(design)["tt"])
    half = sizes.m1_fingers * FINGER_WIDTH
    legs = [ratio * sizes.reference for ratio in sizes.leg_ratio]
    code = predictions["tt"]["21"]["code"]
    mos = {"M1A_p": (half, M1_LENGTH, sizes.m1_fingers), "M1B_p": (half, M1_LENGTH, sizes.m1_fingers),
           "M1B_n": (half, M1_LENGTH, sizes.m1_fingers), "M1A_n": (half, M1_LENGTH, sizes.m1_fingers),
           "M2_p": (sizes.m2_width, M2_LENGTH, sizes.m2_fingers), "M2_n": (sizes.m2_width, M2_LENGTH, sizes.m2_fingers)}
    schematic = {name: {"w": w, "l": l, "ng": ng} for name, (w, l, ng) in mos.items()}
    cn_side = mim_side(passives, sizes.cn)
    for side in ("p", "n"):
        schematic[f"CC_{side}"] = {"w": cc_side, "l": cc_side}
        schematic[f"RB_{side}"] = {"w": RB_WIDTH, "l": rb_length}
        schematic[f"CN_{side}"] = {"w": cn_side * 1e-6, "l": cn_side * 1e-6}
    return _plain({
        "generator": "codtank design (codtank/engine.py); generated, not edited",
        "version": codtank.__version__,
        "corners": list(corners.corners),
        "sizes": {
            "m1_fingers_per_half": sizes.m1_fingers, "m1_width_per_side_um": sizes.m1_width * 1e6,
            "m1_length_um": M1_LENGTH * 1e6, "m2_fingers": sizes.m2_fingers, "m2_width_um": sizes.m2_width * 1e6,
            "m2_length_um": M2_LENGTH * 1e6, "finger_width_um": FINGER_WIDTH * 1e6,
            "reference_ua": sizes.reference * 1e6, "reference_ratio": REFERENCE_RATIO,
            "reference_width_um": REFERENCE_WIDTH * 1e6, "r_reference_ohm": resistance,
            "r_reference_length_um": rppd_length(passives, resistance, 1e-6) * 1e6, "r_reference_width_um": 1.0,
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
            **{name[2:] + "_ff": value * 1e15 for name, value in layout_capacitances(sizes).items()}),
        "bench": {
            "ltank": sizes.tank_l, "lchoke": sizes.choke_l, "ctank_centre_21": plan.capacitance(1, code),
            "ctank_first_21": plan.capacitance(1, 0), "ctank_step": plan.c_step, "trim_21": code,
            "iref_n": sizes.reference, "iref_p": legs[1], "replica_n_width": REFERENCE_WIDTH,
            "replica_n_length": M1_LENGTH, "replica_p_width": REFERENCE_WIDTH, "replica_p_length": M2_LENGTH,
        },
        "budgets": rows,
        "predictions": predictions,
        "core_tt": core,
        "schematic": {"lna_core": schematic},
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
    data = record(design, predictions, core, rows)
    path = write(data, output)
    report(table(data))
    report(f"design: written to {path}")
    return data
