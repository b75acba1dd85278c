import concurrent.futures
import dataclasses
import hashlib
import math
import os
import pathlib
import subprocess
import time
import tomllib
import zipfile

import numpy as np

import codtank
from codtank import rawfile, spice
from codtank.kit import CORNER_LIBRARY, KIT, MODEL_FILES, OSDI_FILES, kit_paths

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gmid"
CORNER_FILES = [ROOT / "signoff" / "lna.limits.toml", ROOT / "signoff" / "crossings.toml"]

DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# GRID
# Each instance is one pair of 5 um fingers, the layout's finger width, so its shared
# drain has the junction area per width of the inside of a finger row.
FINGER_WIDTH = 5e-6
FINGERS = 2
WIDTH = FINGER_WIDTH * FINGERS
# A second instance of many fingers carries the capacitances only. The kit's diffusion areas and
# perimeters and the overlap at the gate ends make every capacitance per width a + b/fingers,
# so the two instances give it at any even finger count.
WIDE_FINGERS = 20
WIDE_WIDTH = FINGER_WIDTH * WIDE_FINGERS
# A third instance is one finger as Magic extracts a drawn row: every finger a device of its own,
# half of each shared diffusion (0.19 um, so area and perimeter as below) and pre_layout=0,
# which trims the overlap but gives every instance its own gate fringe.
DRAWN_AREA = FINGER_WIDTH * 0.19e-6
DRAWN_PERIMETER = FINGER_WIDTH + 0.38e-6
LENGTHS = (0.13e-6, 0.15e-6, 0.18e-6, 0.22e-6, 0.26e-6, 0.35e-6, 0.5e-6, 0.7e-6, 1.0e-6)
# At VGS = 0 and |VDS| above 1.2 V the long PMOS has a slightly negative gm at ff_m40
# (gate-induced drain leakage), where gm/ID means nothing, so VGS starts at 50 mV.
VGS = (0.05, 1.26, 0.01)
VDS = (0.01, 1.26, 0.01)  # VDS = 0 leaves gm/ID undefined
SUPPLY = 1.2


@dataclasses.dataclass(frozen=True)
class Sweep:
    lengths: tuple = LENGTHS
    vgs: tuple = VGS
    vds: tuple = VDS


BOLTZMANN = 1.380649e-23
PROBES = ["ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdb", "csb", "cgsol", "cgdol", "cjd", "cjs",
          "vth", "vdss", "sid", "css", "cdd", "cds", "csd", "cdg"]
QUANTITIES = ["id_w", "gm_id", "gm_w", "gmb_w", "gds_w", "gm_gds", "cgg_w", "cgs_w", "cgd_w", "cdb_w",
              "csb_w", "css_w", "cdd_w", "cdg_w", "cds_w", "csd_w", "ft", "vth", "vdsat", "gamma"]
# css, cdd and cdg are the self and gate-to-drain terms that a node sees with the other
# terminals held. cds and csd are PSP's intrinsic transcapacitances, -dQd/dVs and -dQs/dVd; they
# are signed, and in saturation cds is negative.
CAPACITANCES = ["cgs_w", "cgd_w", "cdb_w", "csb_w", "cgg_w", "css_w", "cdd_w", "cdg_w", "cds_w", "csd_w"]
TRANSCAPACITANCES = ["cds_w", "csd_w"]
WIDE_PROBES = ["cgs", "cgd", "cdb", "csb", "cgsol", "cgdol", "cjd", "cjs", "cgg", "css", "cdd", "cds", "csd", "cdg"]
QUANTITIES += [f"{name}_wide" for name in CAPACITANCES] + [f"{name}_drawn" for name in CAPACITANCES]


class TableError(Exception):
    pass


class TableRangeError(TableError):
    pass


def grid(axis):
    start, stop, step = axis
    return np.round(np.arange(round((stop - start) / step) + 1) * step + start, 6)


def temperature_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


# CORNERS
def corner_pairs(files=CORNER_FILES):
    """Signoff corner name to (process, temperature), from the limits and the crossings."""
    pairs = {}
    for path in files:
        try:
            config = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise TableError(f"corner file {path} is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"corner file {path} is garbled: {error}") from None
        for corner in config.get("corner", []):
            try:
                pairs[corner["name"]] = (corner["process"], float(corner["temp"]))
            except (KeyError, TypeError, ValueError):
                raise TableError(f"corner file {path}: a corner lacks name, process or temp") from None
    if not pairs:
        raise TableError("no corners in " + ", ".join(str(path) for path in files))
    return pairs


def table_key(process, temp):
    return f"{process}_{temperature_label(temp)}"


def table_corners(files=CORNER_FILES):
    keys = {}
    for process, temp in corner_pairs(files).values():
        keys[table_key(process, temp)] = (process, temp)
    return dict(sorted(keys.items()))


# KIT
def check_devices(devices, models):
    try:
        text = (models / "sg13g2_moslv_mod.lib").read_text().lower()
    except FileNotFoundError:
        raise TableError(f"{models} has no sg13g2_moslv_mod.lib") from None
    for device in devices:
        if f".subckt {device.lower()} " not in text:
            raise TableError(f"device {device} is not in the kit's model library")
        if device not in DEVICES:
            raise TableError(f"device {device} has no table set-up; the devices are {', '.join(DEVICES)}")


def instance(device, index, wide=False, drawn=False):
    return f"x{DEVICES[device][0]}{'w' if wide else ''}{'d' if drawn else ''}{index}"


def probe(device, index, name, wide=False, drawn=False):
    return f"@n.{instance(device, index, wide, drawn)}.n{device}[{name}]"


# DECK
def deck(process, temp, devices=tuple(DEVICES), sweep=Sweep()):
    lines = [f"* codtank device tables, mos_{process} at {temp:g} C",
             f".lib {CORNER_LIBRARY} mos_{process}",
             f".temp {temp:g}",
             "vgs g 0 0",
             "vds d 0 0",
             f"vsup sup 0 {SUPPLY}",
             "egp gp sup g 0 -1",
             "edp dp sup d 0 -1"]
    saves = ["v(g)", "v(d)"]
    for device in devices:
        for index, length in enumerate(sweep.lengths):
            nodes = "d g 0 0" if DEVICES[device] == "nmos" else "dp gp sup sup"
            lines.append(f"{instance(device, index)} {nodes} {device} w={WIDTH * 1e6:g}u "
                         f"l={length * 1e6:g}u ng={FINGERS}")
            lines.append(f"{instance(device, index, wide=True)} {nodes} {device} w={WIDE_WIDTH * 1e6:g}u "
                         f"l={length * 1e6:g}u ng={WIDE_FINGERS}")
            lines.append(f"{instance(device, index, drawn=True)} {nodes} {device} w={FINGER_WIDTH * 1e6:g}u "
                         f"l={length * 1e6:g}u ng=1 ad={DRAWN_AREA * 1e12:g}p as={DRAWN_AREA * 1e12:g}p "
                         f"pd={DRAWN_PERIMETER * 1e6:g}u ps={DRAWN_PERIMETER * 1e6:g}u pre_layout=0")
            saves += [probe(device, index, name) for name in PROBES]
            saves += [probe(device, index, name, wide=True) for name in WIDE_PROBES]
            saves += [probe(device, index, name, drawn=True) for name in WIDE_PROBES]
    vgs_start, vgs_stop, vgs_step = sweep.vgs
    vds_start, vds_stop, vds_step = sweep.vds
    lines += [".control",
              "save " + " ".join(saves),
              f"dc vgs {vgs_start} {vgs_stop} {vgs_step} vds {vds_start} {vds_stop} {vds_step}",
              "set filetype=binary",
              "write table.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def cache_key(text, kit=KIT):
    spiceinit, models, osdi = kit_paths(kit)
    digest = hashlib.sha256()
    digest.update(codtank.__version__.encode())
    digest.update(pathlib.Path(__file__).read_bytes())
    digest.update(text.encode())
    for path in [spiceinit] + [models / name for name in MODEL_FILES] + [osdi / name for name in OSDI_FILES]:
        digest.update(path.name.encode())
        try:
            digest.update(path.read_bytes())
        except FileNotFoundError:
            raise TableError(f"kit {kit} has no model file {path.name}") from None
    return digest.hexdigest()


# RUN
def run_ngspice(folder, text, kit=KIT):
    folder = spice.prepare(folder, kit)
    for stale in ["table.raw", "ngspice.log"]:
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    environment = spice.environment(folder, kit)
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        except FileNotFoundError:
            raise TableError("ngspice is not on PATH") from None
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in log_text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "could not find" in line.lower()]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log_text.splitlines())[-8:])
        raise TableError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    return rawfile.read(folder / "table.raw")


def capacitance_data(raw, width):
    return {
        "cgs_w": (raw["cgs"] + raw["cgsol"]) / width,
        "cgd_w": (raw["cgd"] + raw["cgdol"]) / width,
        "cdb_w": (raw["cdb"] + raw["cjd"]) / width,
        "csb_w": (raw["csb"] + raw["cjs"]) / width,
        "cgg_w": (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / width,
        "css_w": (raw["css"] + raw["cgsol"] + raw["cjs"]) / width,
        "cdd_w": (raw["cdd"] + raw["cgdol"] + raw["cjd"]) / width,
        "cdg_w": (raw["cdg"] + raw["cgdol"]) / width,
        "cds_w": raw["cds"] / width,
        "csd_w": raw["csd"] / width,
    }


def wide_data(raw):
    return {f"{name}_wide": values for name, values in capacitance_data(raw, WIDE_WIDTH).items()}


def drawn_data(raw):
    return {f"{name}_drawn": values for name, values in capacitance_data(raw, FINGER_WIDTH).items()}


def table_data(raw, thermal):
    # PSP reports currents, conductances and thresholds in the device's own frame, positive
    # for both types, so no magnitude is taken and a sign error fails the positivity check.
    current = raw["ids"]
    gm = raw["gm"]
    capacitances = capacitance_data(raw, WIDTH)
    return capacitances | {
        "id_w": current / WIDTH,
        "gm_id": gm / current,
        "gm_w": gm / WIDTH,
        "gmb_w": raw["gmb"] / WIDTH,
        "gds_w": raw["gds"] / WIDTH,
        "gm_gds": gm / raw["gds"],
        "ft": gm / (2 * math.pi * capacitances["cgg_w"] * WIDTH),
        "vth": raw["vth"],
        "vdsat": raw["vdss"],
        "gamma": raw["sid"] / (thermal * gm),
    }


def build(vectors, temp, devices=tuple(DEVICES), sweep=Sweep()):
    vgs = grid(sweep.vgs)
    vds = grid(sweep.vds)
    shape = (len(vds), len(vgs))
    points = shape[0] * shape[1]
    for name in ["v(g)", "v(d)"]:
        if name not in vectors:
            raise TableError(f"sweep output lacks {name}")
        if len(vectors[name]) != points:
            raise TableError(f"sweep has {len(vectors[name])} points where the grid has {points}; "
                             "the grid has a gap")
    gate = vectors["v(g)"].reshape(shape)
    drain = vectors["v(d)"].reshape(shape)
    expected_gate, expected_drain = np.meshgrid(vgs, vds)
    misplaced = np.argwhere((np.abs(gate - expected_gate) > 1e-6) | (np.abs(drain - expected_drain) > 1e-6))
    if len(misplaced):
        row, column = misplaced[0]
        raise TableError(f"sweep point ({gate[row, column]:.4g}, {drain[row, column]:.4g}) V stands where the grid "
                         f"has VGS {vgs[column]:.4g} V, VDS {vds[row]:.4g} V; the grid has a gap")

    thermal = 4 * BOLTZMANN * (temp + 273.15)
    tables = {}
    for device in devices:
        def columns(names, *variant):
            raw = {name: [] for name in names}
            for index in range(len(sweep.lengths)):
                for name in names:
                    key = probe(device, index, name, *variant)
                    column = next((vectors[candidate] for candidate in [key, f"i({key})", f"v({key})"]
                                   if candidate in vectors), None)
                    if column is None:
                        raise TableError(f"sweep output lacks {key}")
                    raw[name].append(column.reshape(shape))
            return {name: np.array(stack) for name, stack in raw.items()}

        with np.errstate(divide="ignore", invalid="ignore"):
            data = table_data(columns(PROBES, False), thermal)
            data.update(wide_data(columns(WIDE_PROBES, True)))
            data.update(drawn_data(columns(WIDE_PROBES, False, True)))
        for name, values in data.items():
            bad = np.argwhere(~np.isfinite(values))
            if len(bad):
                length, row, column = bad[0]
                raise TableError(f"{device} {name} is not finite at L {sweep.lengths[length] * 1e6:g} um, "
                                 f"VGS {vgs[column]:.4g} V, VDS {vds[row]:.4g} V")
        signed = TRANSCAPACITANCES + [f"{name}_{variant}" for name in TRANSCAPACITANCES for variant in ("wide", "drawn")]
        for name, values in data.items():
            if name not in signed and np.any(values <= 0):
                raise TableError(f"{device} {name} is not positive everywhere; the sweep is garbled")
        tables[device] = data
    return tables


def save(path, key, process, temp, tables, sweep=Sweep()):
    arrays = {"key": np.array(key), "process": np.array(process), "temp": np.array(temp),
              "vgs": grid(sweep.vgs), "vds": grid(sweep.vds), "lengths": np.array(sweep.lengths)}
    for device, data in tables.items():
        for name, values in data.items():
            arrays[f"{device}.{name}"] = values
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part.npz")
    np.savez(partial, **arrays)
    partial.replace(path)


def make_corner(key, process, temp, output=OUTPUT, kit=KIT, devices=tuple(DEVICES), force=False):
    folder = output / key
    text = deck(process, temp, devices)
    wanted = cache_key(text, kit)
    table_path = folder / "table.npz"
    if not force and table_path.is_file():
        try:
            with np.load(table_path) as stored:
                if str(stored["key"]) == wanted:
                    return "reused", 0.0
        except (OSError, ValueError, KeyError, zipfile.BadZipFile):
            pass

    start = time.monotonic()
    vectors = run_ngspice(folder, text, kit)
    save(table_path, wanted, process, temp, build(vectors, temp, devices))
    return "built", time.monotonic() - start


def make(keys=None, output=OUTPUT, kit=KIT, devices=tuple(DEVICES), jobs=None, force=False, report=print):
    _, models, _ = kit_paths(kit)
    check_devices(devices, models)
    corners = table_corners()
    keys = list(corners) if keys is None else keys
    unknown = [key for key in keys if key not in corners]
    if unknown:
        raise TableError(f"no corner {', '.join(unknown)}; the corners are {', '.join(corners)}")

    results = {}
    jobs = jobs or len(os.sched_getaffinity(0))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(make_corner, key, *corners[key], output, kit, devices, force): key for key in keys}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            state, seconds = future.result()
            process, temp = corners[key]
            timing = f" in {seconds:.1f} s" if state == "built" else " from the cache"
            report(f"tables: {key} (mos_{process}, {temp:g} C) {state}{timing}")
            results[key] = (state, seconds)
    return results


# LOOKUP
class DeviceTable:
    def __init__(self, device, corner, vgs, vds, lengths, data):
        self.device = device
        self.corner = corner
        self.vgs = vgs
        self.vds = vds
        self.lengths = lengths
        self.data = data

    def _where(self):
        return f"{self.device} at {self.corner}"

    def _check(self, name, value, axis, unit):
        low, high = float(axis[0]), float(axis[-1])
        slack = 1e-9 * max(abs(low), abs(high))
        if not low - slack <= value <= high + slack:
            raise TableRangeError(f"{name} {value:g} {unit} is outside the swept range {low:g} to {high:g} {unit} "
                                  f"of {self._where()}")
        return min(max(value, low), high)

    @staticmethod
    def _bracket(axis, value):
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, min(max(fraction, 0.0), 1.0)

    def _curve(self, name, length_index, vds):
        drain, fraction = self._bracket(self.vds, vds)
        values = self.data[name][length_index]
        return (1 - fraction) * values[drain] + fraction * values[drain + 1]

    def _at_length(self, length_index, vds, vgs, gm_id):
        if gm_id is not None:
            vgs = self._gate_for(gm_id, length_index, vds)
        gate, fraction = self._bracket(self.vgs, vgs)
        result = {"vgs": vgs}
        for name in QUANTITIES:
            curve = self._curve(name, length_index, vds)
            result[name] = float((1 - fraction) * curve[gate] + fraction * curve[gate + 1])
        return result

    def at(self, l, vds, vgs=None, gm_id=None):
        if (vgs is None) == (gm_id is None):
            raise TableError("give either vgs or gm_id")
        l = self._check("L", l * 1e6, self.lengths * 1e6, "um") * 1e-6
        vds = self._check("VDS", vds, self.vds, "V")
        if vgs is not None:
            vgs = self._check("VGS", vgs, self.vgs, "V")

        # Between two lengths every quantity is interpolated as a power of L, at equal VGS or
        # at equal gm/ID, which follows the channel-length scaling far better than linear.
        index, fraction = self._bracket(np.log(self.lengths), np.log(l))
        shorter = self._at_length(index, vds, vgs, gm_id)
        if fraction == 0:
            result = shorter
        else:
            longer = self._at_length(index + 1, vds, vgs, gm_id)
            result = {"vgs": (1 - fraction) * shorter["vgs"] + fraction * longer["vgs"]}
            for name in QUANTITIES:
                if shorter[name] > 0 and longer[name] > 0:
                    result[name] = float(shorter[name] ** (1 - fraction) * longer[name] ** fraction)
                else:
                    # a transcapacitance can change sign, so it is interpolated linearly in log L
                    result[name] = float((1 - fraction) * shorter[name] + fraction * longer[name])
        return dict(result, vds=vds, l=l)

    def _gate_for(self, gm_id, length_index, vds):
        curve = self._curve("gm_id", length_index, vds)
        peak = int(np.argmax(curve))
        branch = curve[peak:]
        length = self.lengths[length_index]
        if np.any(np.diff(branch) >= 0):
            raise TableError(f"gm/ID of {self._where()} is not monotonic above its peak at "
                             f"L {length * 1e6:g} um, VDS {vds:g} V")
        low, high = float(branch[-1]), float(branch[0])
        if not low <= gm_id <= high:
            raise TableRangeError(f"gm/ID {gm_id:g} S/A is outside the swept range {low:.4g} to {high:.4g} S/A "
                                  f"of {self._where()} at L {length * 1e6:g} um, VDS {vds:g} V")
        index = int(np.searchsorted(-branch, -gm_id, side="right")) - 1
        index = min(max(index, 0), len(branch) - 2)
        fraction = (branch[index] - gm_id) / (branch[index] - branch[index + 1])
        return float(self.vgs[peak + index] + fraction * (self.vgs[peak + index + 1] - self.vgs[peak + index]))


class CornerTables:
    def __init__(self, key, process, temp, devices):
        self.key = key
        self.process = process
        self.temp = temp
        self.devices = devices

    def __getitem__(self, device):
        try:
            return self.devices[device]
        except KeyError:
            raise TableError(f"no table of {device} at {self.key}; the devices are "
                             f"{', '.join(self.devices)}") from None


def load(corner, output=OUTPUT, files=CORNER_FILES):
    keys = table_corners(files)
    if corner not in keys:
        pairs = corner_pairs(files)
        if corner not in pairs:
            raise TableError(f"no corner {corner}; the corners are {', '.join(list(pairs) + list(keys))}")
        corner = table_key(*pairs[corner])
    path = output / corner / "table.npz"
    if not path.is_file():
        raise TableError(f"no table of {corner} at {path}; run make tables")
    try:
        with np.load(path) as stored:
            arrays = {name: stored[name] for name in stored.files}
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is unreadable: {error}") from None
    missing = [name for name in ["key", "process", "temp", "vgs", "vds", "lengths"] if name not in arrays]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")

    present = tuple(device for device in DEVICES if all(f"{device}.{name}" in arrays for name in QUANTITIES))
    if not present:
        raise TableError(f"{path} holds no device table")
    process, temp = str(arrays["process"]), float(arrays["temp"])
    if str(arrays["key"]) != cache_key(deck(process, temp, present)):
        raise TableError(f"table of {corner} at {path} is out of date; run make tables")
    devices = {}
    for device in present:
        data = {name: arrays[f"{device}.{name}"] for name in QUANTITIES}
        devices[device] = DeviceTable(device, corner, arrays["vgs"], arrays["vds"], arrays["lengths"], data)
    return CornerTables(corner, process, temp, devices)


# PLOTS
def plot(corner, path, vds=1.2):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    for device, table in corner.devices.items():
        figure, axes = pyplot.subplots(1, 3, figsize=(13, 4.2))
        drain = int(np.argmin(np.abs(table.vds - vds)))
        for index, length in enumerate(table.lengths):
            gm_id = table.data["gm_id"][index, drain]
            above = gm_id.argmax()
            label = f"L = {length * 1e6:g} um"
            axes[0].semilogy(gm_id[above:], table.data["id_w"][index, drain, above:], label=label)
            axes[1].plot(gm_id[above:], table.data["ft"][index, drain, above:] / 1e9, label=label)
            axes[2].semilogy(gm_id[above:], table.data["gm_gds"][index, drain, above:], label=label)
        for axis, title in zip(axes, ["ID/W (A/m)", "fT (GHz)", "gm/gds"]):
            axis.set_xlabel("gm/ID (S/A)")
            axis.set_ylabel(title)
            axis.grid(True, which="both", alpha=0.3)
        axes[0].legend(fontsize=8)
        figure.suptitle(f"{device}, mos_{corner.process} at {corner.temp:g} C, |VDS| = {table.vds[drain]:g} V, "
                        f"{FINGERS} fingers of {FINGER_WIDTH * 1e6:g} um")
        figure.text(0.99, 0.01, "codtank tables --plot", ha="right", fontsize=7, color="grey")
        figure.tight_layout()
        target = path / f"gmid_{device}_{corner.key}.png"
        figure.savefig(target, dpi=90, metadata={"Software": None})
        pyplot.close(figure)
        yield target
