import dataclasses
import math
import pathlib
import re
import tomllib

from codtank import tables
from codtank.engine.constants import EngineError
from codtank.kit import KIT, KitError, kit_paths

CORNER_FILES = tables.CORNER_FILES
PASSIVE_CORNERS = ("typ", "wcs", "bcs")
STATED = ["tank_q", "tank_cend_ff_per_nh", "choke_q", "choke_rdc_ohm", "choke_cpar_ff"]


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


def read_passives(kit=KIT):
    try:
        _, models, _ = kit_paths(kit)
    except KitError as error:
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


def rppd_length(passives, resistance, width, grid=0.1e-6):
    """Body length of an rppd of this resistance at typical, head resistance included, on grid."""
    body = resistance - 2 * passives.head / width
    if body <= 0:
        raise EngineError(f"an rppd of {resistance:.4g} ohm is below the head resistance at w {width * 1e6:g} um")
    return math.ceil(body * (width + passives.width_offset) / passives.rsh["typ"] / grid - 1e-9) * grid


def rppd_value(passives, length, width):
    """Resistance of a drawn rppd at typical."""
    return passives.rsh["typ"] * length / (width + passives.width_offset) + 2 * passives.head / width
