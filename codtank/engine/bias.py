import dataclasses
import math

import numpy as np

from codtank import tables
from codtank.engine.constants import (DECOUPLING_RATIO, F_STATED, FINGER_WIDTH, GATE_SWITCH_TIME, ISOLATION,
                                      ISOLATION_WIDTH, KICK_WIDTH, LEG_SWITCH_DROP, LOGIC_LEAST, M1_LENGTH,
                                      M2_LENGTH, MIRROR_LENGTH, MIRROR_WIDTH, NMOS, PMOS, REFERENCE_RATIO,
                                      REPLICA_WIDTH, START_LENGTH, START_WIDTH, SWITCH_LENGTH, VBP_RATIO,
                                      REFERENCE_WIDTH, EngineError)
from codtank.engine.corners import mim_side, mim_value, resistor_scale, rppd_length, rppd_value
from codtank.kit import KitError
from codtank.smallsignal import Device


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
# resistor in its source. Its gm stays near a fixed multiple of 1/R, so gm1 follows the rppd corner.
# A PMOS mirror of MIRROR_WIDTH, (pmos curves, vdd), feeds both branches and the M1 replica from
# its diode on the wide device's branch, so each copy follows its own drain voltage.
@dataclasses.dataclass(frozen=True)
class Reference:
    diode: float  # current of the reference diode
    wide: float  # current of the wide device and the resistor
    replica: float  # current of the M1 replica, which sets vg1
    vgs: float  # gate voltage of the diode, which the band legs mirror
    vsg_mirror: float = 0.0


def _mirrored(nmos, mirror, current, width):
    """Current of an NMOS diode of this width fed from the mirror whose own diode carries current."""
    pmos, vdd = mirror
    vsg = pmos.gate(current / MIRROR_WIDTH)
    diode = current
    for _ in range(40):
        vds = vdd - nmos.gate(diode / width)
        following = pmos.at(vds, vsg)["id_w"] * MIRROR_WIDTH
        if abs(following - diode) < 1e-12:
            break
        diode = following
    return diode, vsg


def _reference_point(nmos, current, resistance, mirror):
    """Reference with this current in the wide branch, and the error of its loop."""
    diode, vsg = _mirrored(nmos, mirror, current, REFERENCE_WIDTH)
    replica = _mirrored(nmos, mirror, current, REPLICA_WIDTH)[0]
    vgs_diode = nmos.gate(diode / REFERENCE_WIDTH)
    source = current * resistance
    drain = mirror[1] - vsg
    vds = max(drain - source, float(nmos.vds[0]))
    vgs_wide = nmos.gate(current / (REFERENCE_RATIO * REFERENCE_WIDTH), vds)
    values = nmos.at(vds, vgs_wide)
    error = vgs_diode - source - vgs_wide - values["gmb_w"] / values["gm_w"] * source
    return Reference(diode, current, replica, vgs_diode, vsg), error


def reference_current(nmos, resistance, mirror):
    def error(logarithm):
        try:
            return _reference_point(nmos, math.exp(logarithm), resistance, mirror)[1]
        except EngineError:
            return -1.0

    current = _root(error, math.log(1e-6), math.log(1e-3), tolerance=1e-9)
    if current is None:
        raise EngineError(f"the constant-gm reference of {nmos.where} has no operating point at {resistance:.4g} ohm")
    return _reference_point(nmos, math.exp(current), resistance, mirror)[0]


def reference_resistance(nmos, current, mirror):
    """Resistor that gives the M1 replica this current."""
    def error(value):
        try:
            return math.log(reference_current(nmos, value, mirror).replica / current)
        except EngineError:
            return math.nan

    resistance = _root(error, 0.02 / current, 0.4 / current, tolerance=1e-7)
    if resistance is None or not math.isfinite(resistance):
        raise EngineError(f"no reference resistor sets {current * 1e6:.1f} uA in {nmos.where}")
    return resistance


# BAND LEGS
# The vbp replica is fed by NMOS legs that mirror the reference diode: one in every band, one more
# in the 1.8 and 2.1 GHz bands and a third in the 1.8 GHz band alone. Their drains sit at the
# replica's gate, not at the diode's, and the tables give each leg's current there. Each leg has
# its switch in its source, which at the tt current drops LEG_SWITCH_DROP times the switch's on
# resistance at tt over its largest, and which the legs carry in their gate and drain voltage.
LEGS = ("all", "low", "18")
LEGS_ON = ((0, 1, 2), (0, 1), (0,))  # per band, 1.8, 2.1 and 2.4 GHz


@dataclasses.dataclass(frozen=True)
class Legs:
    widths: tuple
    switches: tuple  # switch widths


def _leg(nmos, width, resistance, vds, vgs):
    """Current of one leg with this switch resistance in its source."""
    current = nmos.at(vds, vgs)["id_w"] * width
    for _ in range(30):
        drop = current * resistance
        following = nmos.at(vds - drop, vgs - drop)["id_w"] * width
        if abs(following - current) < 1e-12:
            break
        current = following
    return current


def leg_current(nmos, pmos, legs, on, vgs, vdd, switch_resistance):
    """Current of the legs on, into a replica diode of REPLICA_WIDTH; switch_resistance is the on
    resistance times width of the leg switches."""
    if not on:
        return 0.0

    def total(vds):
        return sum(_leg(nmos, legs.widths[index], switch_resistance / legs.switches[index], vds, vgs)
                   for index in on)

    def error(logarithm):
        current = math.exp(logarithm)
        try:
            return math.log(total(vdd - pmos.gate(current / REPLICA_WIDTH)) / current)
        except EngineError:
            return math.nan

    guess = total(vdd / 2)
    found = _root(error, math.log(guess / 4), math.log(guess * 4), tolerance=1e-9)
    if found is None:
        raise EngineError(f"the band legs of {nmos.where} have no operating point")
    return math.exp(found)


def leg_widths(nmos, pmos, targets, vgs, vdd, drop, worst):
    """Widths of the three legs and their switches that give the target currents of the three
    bands, with drop across each switch; worst is the largest switch on resistance times width."""
    if not targets[0] > targets[1] > targets[2] > 0:
        raise EngineError("the vbp leg currents must fall from the 1.8 to the 2.4 GHz band: "
                          + ", ".join(f"{target * 1e6:.1f} uA" for target in targets))
    widths, densities = [0.0, 0.0, 0.0], []
    for band, leg in ((2, 0), (1, 1), (0, 2)):
        vds = vdd - pmos.gate(targets[band] / REPLICA_WIDTH)
        densities.append(nmos.at(vds - drop, vgs - drop)["id_w"])
        widths[leg] = targets[band] / densities[-1] - sum(widths)
    if min(widths) <= 0:
        raise EngineError("a band leg comes to no width")
    switches = tuple(worst * width * densities[-1] / LEG_SWITCH_DROP for width in widths)
    return Legs(tuple(widths), switches)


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
        self.nmos, self.pmos, self.mirror, self.switch_n, self.switch_p, self.start = {}, {}, {}, {}, {}, {}
        for name, corner in corners.items():
            try:
                loaded = (load or tables.load)(tables.table_key(corner.process, corner.temp))
                self.nmos[name] = Curves(loaded[NMOS], M1_LENGTH)
                self.pmos[name] = Curves(loaded[PMOS], M2_LENGTH)
                self.mirror[name] = Curves(loaded[PMOS], MIRROR_LENGTH)
                self.switch_n[name] = Curves(loaded[NMOS], SWITCH_LENGTH)
                self.switch_p[name] = Curves(loaded[PMOS], SWITCH_LENGTH)
                self.start[name] = Curves(loaded[PMOS], START_LENGTH)
            except (tables.TableError, KitError) as error:
                raise EngineError(f"corner {name}: {error}") from None
        self._references = {}
        self._legs = {}

    def _mirror(self, name):
        return self.mirror[name], self.corners[name].vdd

    def reference_point(self, name, sizes):
        """The reference at this corner, its resistor set at tt for sizes.reference in the M1 replica."""
        key = (name, sizes.reference)
        if key not in self._references:
            resistance = self.reference_resistor(sizes)
            scale = resistor_scale(self.passives, self.corners[name])
            self._references[key] = reference_current(self.nmos[name], resistance * scale, self._mirror(name))
        return self._references[key]

    def reference_resistor(self, sizes):
        key = ("resistor", sizes.reference)
        if key not in self._references:
            self._references[key] = reference_resistance(self.nmos["tt"], sizes.reference, self._mirror("tt"))
        return self._references[key]

    def reference(self, name, sizes):
        return self.reference_point(name, sizes).replica

    def switch_resistances(self):
        """On resistance times width of an NMOS switch at full gate drive, per corner."""
        if not hasattr(self, "_switches"):
            self._switches = {name: switch_resistance(self.switch_n[name], corner.vdd)
                              for name, corner in self.corners.items()}
        return self._switches

    def legs(self, sizes):
        """Leg and switch widths that give each band its target current at tt."""
        key = (sizes.reference, sizes.leg_ratio)
        if key not in self._legs:
            point = self.reference_point("tt", sizes)
            targets = [ratio * sizes.reference for ratio in sizes.leg_ratio]
            resistances = self.switch_resistances()
            worst = max(resistances.values())
            self._legs[key] = leg_widths(self.nmos["tt"], self.pmos["tt"], targets, point.vgs,
                                         self.corners["tt"].vdd, LEG_SWITCH_DROP * resistances["tt"] / worst, worst)
        return self._legs[key]

    def leg(self, name, sizes, band):
        # The widths give every band its target at tt, so tt needs none while the bands are matched
        # one at a time.
        if name == "tt":
            return sizes.leg_ratio[band] * sizes.reference
        point = self.reference_point(name, sizes)
        return leg_current(self.nmos[name], self.pmos[name], self.legs(sizes), LEGS_ON[band], point.vgs,
                           self.corners[name].vdd, self.switch_resistances()[name])

    def start_current(self, name, sizes):
        """Current of the start-up source once the reference runs, its drain held near vss."""
        corner = self.corners[name]
        vgs = self.reference_point(name, sizes).vgs
        return self.start[name].at(corner.vdd, corner.vdd - vgs)["id_w"] * START_WIDTH

    def start_leak(self, name, sizes):
        """Current of the start-up device on the mirror's gate once the reference runs. The sense
        device, a copy of the reference diode, holds the start node where it sinks the source's current."""
        point = self.reference_point(name, sizes)
        nmos, switch = self.nmos[name], self.switch_n[name]
        source = self.start_current(name, sizes)
        axis = nmos.vds
        currents = [nmos.at(float(vds), point.vgs)["id_w"] * REFERENCE_WIDTH for vds in axis]
        if source > currents[-1]:
            raise EngineError(f"corner {name}: the start-up sense device cannot hold the start node down")
        start = float(np.interp(source, currents, axis))
        drain = self.corners[name].vdd - point.vsg_mirror
        return switch.at(drain, max(start, float(switch.vgs[0])))["id_w"] * KICK_WIDTH, start

    def bias(self, name, sizes, band, mode="hi", currents=None, layout=True):
        """Operating point through the replicas, with the DC drops of the choke and of the tank
        inductor's series resistance in the path of M1. In lo and cg, M1B is off and the legs are off,
        so vbp sits at vdd. currents, as (reference, vbp leg), replaces the reference of the corner and
        its legs by fixed currents, as the lna_core benches have them.
        With layout, the devices carry the capacitances of the extracted layout."""
        corner = self.corners[name]
        nmos, pmos = self.nmos[name], self.pmos[name]
        loop = mode == "hi"
        if currents is None:
            point = self.reference_point(name, sizes)
            reference = point.replica
            leg = self.leg(name, sizes, band) if loop else 0.0
            overhead = point.diode + point.wide + point.replica + self.start_current(name, sizes)
        else:
            reference = currents[0]
            leg = currents[1] if loop else 0.0
            overhead = 3 * reference
        vg1 = nmos.gate(reference / REPLICA_WIDTH)
        rdc = corner.stated["choke_rdc_ohm"]
        rtank = 2 * math.pi * F_STATED * sizes.tank_l / corner.stated["tank_q"]
        width = sizes.m1_width * (1.0 if loop else 0.5)

        vsg2 = pmos.gate(leg / REPLICA_WIDTH) if loop else 0.0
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
        supply = 2 * current + 2 * m2_current + overhead + leg
        return Bias(reference, vg1, current, vds, values["vgs"] - values["vth"], m1, values,
                    vsg2, m2_current, m2, supply)


# DEVICES OF THE BIAS GENERATOR
REFERENCE_GRID = 0.01e-6  # rppd length grid of the reference resistor, whose current goes as 1/R^2
WIDTH_GRID = 0.01e-6


def mos(width, length, fingers=None):
    """A device whose fingers come as near FINGER_WIDTH as the width allows, because the tables
    hold no other finger and a 3 um finger carries about 16 % less current per width."""
    width = round(width / WIDTH_GRID) * WIDTH_GRID
    return {"w": width, "l": length, "ng": fingers or max(1, round(width / FINGER_WIDTH))}


def square(passives, capacitance):
    side = mim_side(passives, capacitance) * 1e-6
    return {"w": side, "l": side}


def switch_resistance(curves, vdd, vgs=None):
    """On resistance times width of a switch at the table's least VDS."""
    probe = float(curves.vds[0])
    return probe / curves.at(probe, vdd if vgs is None else vgs)["id_w"]


def bias_devices(corners, sizes, rb):
    """Instances of the bias generator, its start-up, the band legs, the gain-step and loop
    switches, the isolation and the decoupling, and the figures that set them."""
    passives = corners.passives
    devices, figures = {}, {}

    # REFERENCE AND ITS START-UP
    for name in ("MN_A", "MS_SENSE"):
        devices[name] = mos(REFERENCE_WIDTH, M1_LENGTH)
    devices["MN_R"] = mos(REPLICA_WIDTH, M1_LENGTH)
    devices["MN_B"] = mos(REFERENCE_RATIO * REFERENCE_WIDTH, M1_LENGTH)
    for name in ("MP_A", "MP_B", "MP_R"):
        devices[name] = mos(MIRROR_WIDTH, MIRROR_LENGTH)
    devices["MS_P"] = mos(START_WIDTH, START_LENGTH, 1)
    devices["MS_KICK"] = mos(KICK_WIDTH, SWITCH_LENGTH, 1)
    resistance = corners.reference_resistor(sizes)
    length = rppd_length(passives, resistance, 1e-6, REFERENCE_GRID)
    devices["R_REF"] = {"w": 1e-6, "l": length}
    figures["r_reference_ohm"] = resistance
    figures["r_reference_drawn_ohm"] = rppd_value(passives, length, 1e-6)
    figures["start_leak_ua"] = {name: corners.start_leak(name, sizes)[0] * 1e6 for name in corners.corners}
    figures["start_source_ua"] = {name: corners.start_current(name, sizes) * 1e6 for name in corners.corners}
    figures["reference_ua"] = {name: corners.reference(name, sizes) * 1e6 for name in corners.corners}

    # BAND LEGS
    legs = corners.legs(sizes)
    worst_n = max(corners.switch_resistances().values())
    devices["MP_REP"] = mos(REPLICA_WIDTH, M2_LENGTH)
    for leg, width, switch in zip(LEGS, legs.widths, legs.switches):
        devices[f"MN_LEG_{leg.upper()}"] = mos(width, M1_LENGTH)
        devices[f"MSW_LEG_{leg.upper()}"] = mos(switch, SWITCH_LENGTH)
    figures["leg_width_um"] = {leg: width * 1e6 for leg, width in zip(LEGS, legs.widths)}
    figures["leg_ua"] = {name: [corners.leg(name, sizes, band) * 1e6 for band in range(len(LEGS_ON))]
                         for name in corners.corners}

    # ISOLATION AND DECOUPLING
    length = rppd_length(passives, ISOLATION, ISOLATION_WIDTH)
    for name in ("R_ISO_N", "R_ISO_P"):
        devices[name] = {"w": ISOLATION_WIDTH, "l": length}
    gate = corners.nmos["tt"].at(corners.corners["tt"].vdd, corners.reference_point("tt", sizes).vgs)["cgg_w"]
    half = sizes.m1_width  # one half of M1 on each side
    decoupling = DECOUPLING_RATIO * gate * half
    devices["C_DEC_N"] = square(passives, decoupling)
    devices["C_DEC_B"] = square(passives, decoupling)
    devices["C_DEC_P"] = square(passives, VBP_RATIO / (2 * math.pi * 1.8e9 * rb))
    held = mim_value(passives, devices["C_DEC_B"]["w"] * 1e6)
    vbp = mim_value(passives, devices["C_DEC_P"]["w"] * 1e6)

    # GAIN-STEP AND LOOP SWITCHES
    # The pass switch has vg1 on its source, so its gate drive is vdd - vg1 at the slowest corner.
    worst_p = max(switch_resistance(corners.switch_p[name], corner.vdd) for name, corner in corners.corners.items())
    passing = max(switch_resistance(corners.switch_n[name], corner.vdd,
                                    corner.vdd - corners.reference_point(name, sizes).vgs)
                  for name, corner in corners.corners.items())
    devices["MN_GAIN_PASS"] = mos(max(LOGIC_LEAST, passing * held / GATE_SWITCH_TIME), SWITCH_LENGTH)
    devices["MN_GAIN_PULL"] = mos(max(LOGIC_LEAST, worst_n * held / GATE_SWITCH_TIME), SWITCH_LENGTH)
    devices["MP_LOOP"] = mos(max(2 * LOGIC_LEAST, worst_p * vbp / GATE_SWITCH_TIME), SWITCH_LENGTH)
    return devices, figures
