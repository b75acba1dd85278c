import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

from codtank import checks

BANDS = ("18", "21", "24")
MODES = ("hi", "lo")
# The extracted lna agrees with the engine within 1.34 % at every setting of the three corners and
# the five crossings (worst +1.34 %, ff_passives_high); 5 % leaves a factor of 3.7 over that.
TOLERANCE = 0.05
# the values.csv row and the largest over the bands are the same printed figure
SAME = 1e-6

FIGURE_LINE = re.compile(r"^(idd_\w*?)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SupplyError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text):
        if text.strip("+-").lower() in ("nan", "inf", "infinity"):
            raise SupplyError(f"{where}: {text!r} is not finite")
        raise SupplyError(f"{where}: {text!r} is not a number")
    return float(text)


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SupplyError(f"{where} is not a number ({value!r})")
    if not math.isfinite(value):
        raise SupplyError(f"{where} is not finite ({value!r})")
    return float(value)


# CORNERS OF THE CONFIGURATION
def read_corners(config, root="."):
    """Corner names of a signoff configuration and of every file that it includes, whose paths are
    relative to the project root."""
    names, seen = [], set()

    def read(path):
        path = pathlib.Path(path)
        if path.resolve() in seen:
            raise SupplyError(f"{path} is included twice")
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except OSError as error:
            raise SupplyError(f"cannot read configuration {path} ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise SupplyError(f"configuration {path} is garbled: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(pathlib.Path(root) / name)
        for corner in data.get("corner", []):
            name = corner.get("name") if isinstance(corner, dict) else None
            if not isinstance(name, str) or not name:
                raise SupplyError(f"configuration {path} has a corner without a name")
            if name in names:
                raise SupplyError(f"corner {name} is named twice in the configuration")
            names.append(name)

    read(config)
    if not names:
        raise SupplyError(f"configuration {config} names no corner")
    return names


# FIGURES OF THE RUN
def read_log(path):
    """Supply current of every setting, from the op bench's name = value lines."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise SupplyError(f"cannot read {path} ({error.strerror})") from None
    printed = {}
    for index, line in enumerate(text.splitlines(), 1):
        if not line.startswith("idd_"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise SupplyError(f"{path}:{index}: unparsed line {line.strip()!r}")
        name, value = match.groups()
        if name in printed:
            raise SupplyError(f"{path}:{index}: {name} printed twice")
        printed[name] = number(value, f"{path}:{index}: {name}")
    figures = {}
    for band in BANDS:
        for mode in MODES:
            name = f"idd_{band}_{mode}_ma"
            if name not in printed:
                raise SupplyError(f"{path} has no {name}")
            figures[band, mode] = printed[name]
    return figures


def read_values(path, corners):
    """The idd_hi and idd_lo rows of values.csv at each corner, in mA."""
    rows = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise SupplyError(f"{path} has no row, where, value and unit columns")
            for index, entry in enumerate(reader, 2):
                if entry["row"] not in ("idd_hi", "idd_lo"):
                    continue
                key = (entry["row"], entry["where"])
                if key in rows:
                    raise SupplyError(f"{path}:{index}: {key[0]} at {key[1]} is listed twice")
                if entry["unit"] != "mA":
                    raise SupplyError(f"{path}:{index}: {key[0]} at {key[1]} is in {entry['unit']!r}, not mA")
                rows[key] = number(entry["value"] or "", f"{path}:{index}: {key[0]} at {key[1]}")
    except OSError as error:
        raise SupplyError(f"cannot read {path} ({error.strerror})") from None
    except csv.Error as error:
        raise SupplyError(f"{path} is garbled: {error}") from None
    extra = sorted({where for _, where in rows} - set(corners))
    if extra:
        raise SupplyError(f"{path} holds corners that the configuration does not name: {', '.join(extra)}")
    for corner in corners:
        for mode in MODES:
            if (f"idd_{mode}", corner) not in rows:
                raise SupplyError(f"{path} has no idd_{mode} row at {corner}")
    return {(where, row[4:]): value for (row, where), value in rows.items()}


def read_json(path, what):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise SupplyError(f"cannot read {what} {path} ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SupplyError(f"{what} {path} is garbled: {error}") from None
    if not isinstance(data, dict):
        raise SupplyError(f"{what} {path} is garbled: not an object")
    return data


def read_report(path):
    """signoff's spec.idd_hi and spec.idd_lo, each the largest over the corners."""
    figures = read_json(path, "report").get("figures")
    if not isinstance(figures, dict):
        raise SupplyError(f"report {path} has no figures")
    report = {}
    for mode in MODES:
        key = f"spec.idd_{mode}"
        if key not in figures:
            raise SupplyError(f"report {path} has no figure {key}")
        report[mode] = finite(figures[key], f"report {path}: {key}")
    return report


def read_predictions(path, corners):
    predictions = read_json(path, "design").get("predictions")
    if not isinstance(predictions, dict):
        raise SupplyError(f"design {path} has no predictions")
    engine = {}
    for corner in corners:
        for band in BANDS:
            for mode in MODES:
                try:
                    value = predictions[corner][band][f"idd_{mode}_ma"]
                except (KeyError, TypeError):
                    raise SupplyError(f"design {path} has no prediction of idd_{mode}_ma at {corner}, "
                                      f"band {band}") from None
                engine[corner, band, mode] = finite(value, f"design {path}: idd_{mode}_ma at {corner}, band {band}")
                if engine[corner, band, mode] <= 0:
                    raise SupplyError(f"design {path}: idd_{mode}_ma at {corner}, band {band} is not positive")
    return engine


# AGREEMENT AND TIES
def same(first, second):
    return abs(first - second) <= SAME * max(abs(first), abs(second))


def ties(measured, values, report, corners):
    """Mismatches between the op figures and signoff's own rows of the same run."""
    mismatches = []
    for mode in MODES:
        for corner in corners:
            largest = max(measured[corner, band, mode] for band in BANDS)
            if not same(largest, values[corner, mode]):
                mismatches.append(f"{corner}: largest idd_{mode} over the bands {largest:.6g} mA in run.log, "
                                  f"{values[corner, mode]:.6g} mA in values.csv")
        if report is not None:
            largest = max(values[corner, mode] for corner in corners)
            if not same(largest, report[mode]):
                mismatches.append(f"largest idd_{mode} over the corners {largest:.6g} mA in values.csv, "
                                  f"{report[mode]:.6g} mA in report.json")
    return mismatches


def compare(measured, engine, tolerance=TOLERANCE):
    """Rows of (corner, band, mode, engine, measured, relative difference), and those outside."""
    rows = []
    for (corner, band, mode), value in measured.items():
        predicted = engine[corner, band, mode]
        rows.append((corner, band, mode, predicted, value, value / predicted - 1))
    return rows, [row for row in rows if abs(row[5]) > tolerance]


def check(run, design, corners, tolerance=TOLERANCE):
    run = pathlib.Path(run)
    try:
        measured = {}
        for corner in corners:
            for (band, mode), value in read_log(run / "spec" / "op" / corner / "run.log").items():
                measured[corner, band, mode] = value
        values = read_values(run / "spec" / "values.csv", corners)
        report = read_report(run / "report.json") if (run / "report.json").exists() else None
        engine = read_predictions(design, corners)
    except SupplyError as error:
        return False, f"supply: FAIL: {' '.join(str(error).split())}", []

    rows, outside = compare(measured, engine, tolerance)
    lines = [f"  {'corner':<17} {'setting':<7} {'engine':>9} {'measured':>9} {'difference':>10}"]
    lines += [f"  {corner:<17} {band} {mode:<4} {predicted:6.3f} mA {value:6.3f} mA {difference:+10.2%}"
              for corner, band, mode, predicted, value, difference in rows]
    mismatches = ties(measured, values, report, corners)
    if mismatches:
        return False, f"supply: FAIL: not one run: {'; '.join(mismatches)}", lines

    corner, band, mode, predicted, value, difference = max(rows, key=lambda row: abs(row[5]))
    worst = f"{corner} {band} {mode} {value:.3f} mA against {predicted:.3f} mA ({difference:+.1%})"
    if outside:
        return False, (f"supply: FAIL: currents differ from the engine's by more than {tolerance:.0%} at "
                       f"{len(outside)} of {len(rows)} settings, worst {worst}"), lines
    return True, (f"supply: PASS: currents within {tolerance:.0%} of the engine's at {len(rows)} settings of "
                  f"{len(corners)} corners, worst {worst}"), lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codtank.checks.supply",
                                     description="Hold the supply current of every setting and corner of a signoff "
                                                 "run of the op bench to the engine's prediction.")
    parser.add_argument("run", help="signoff run folder (build/signoff/lna) or signoff sim output folder")
    parser.add_argument("--config", default="signoff/lna.toml", help="configuration of the run, for its corners")
    parser.add_argument("--design", default="build/design/lna.json")
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.config)
    except SupplyError as error:
        return checks.report((False, f"supply: FAIL: {' '.join(str(error).split())}", []))
    return checks.report(check(args.run, args.design, corners))


if __name__ == "__main__":
    sys.exit(main())
