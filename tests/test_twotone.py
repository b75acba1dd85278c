import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import iip2  # noqa: E402
import twotone  # noqa: E402
from twotone import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases"
# Garbled records of tests/cases and the words of their refusal, for every reader of two-tone records.
GARBLED = [
    ("twotone_garbled_value.txt", "is not a number"),
    ("twotone_cut_row.txt", "1 fields where the header names 2"),
    ("twotone_no_header.txt", "is not a header of time and vectors"),
    ("twotone_nan.txt", "is not finite"),
]
STEP = 10e-12
IIP3_TONES = {"f1": 2.14e9, "f2": 2.15e9, "window_start": 20e-9, "window": 100e-9}
IIP2_TONES = {"f1": 0.90e9, "f2": 1.24e9, "window_start": 20e-9, "window": 50e-9}
IIP3_OPTIONS = ("--bands", "21", "--slope")


def emf(power_dbm):
    """Peak EMF of one tone of this available power from the 100 ohm differential source."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (power_dbm / 10))


def dbm(peak):
    return 10 * math.log10(peak ** 2 / 800 / 1e-3)


def write(path, settings, time, values, names=("time", "vout")):
    """A record as the benches write it: print lines, then wrdata with vector names."""
    lines = [f"const.{name} = {value:.10e}" for name, value in settings.items()]
    lines.append(" " + "  ".join(f"{name:<16}" for name in names))
    lines += [f" {moment: .10e} {value: .10e} " for moment, value in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def record(path, tones, power_dbm, output, extra=None, samples=None, offset=0.0):
    """Write the output (a function of the input EMF and time) over the window of these tones."""
    settings = {**tones, "ptone_dbm": power_dbm, "tran_step": STEP, **(extra or {})}
    count = round(tones["window"] / STEP) if samples is None else samples
    settings.setdefault("steps_in_window", round(tones["window"] / STEP))
    time = tones["window_start"] + offset + STEP * np.arange(count + 1)
    peak = emf(power_dbm)
    drive = peak * (np.cos(2 * math.pi * tones["f1"] * time) + np.cos(2 * math.pi * tones["f2"] * time))
    return write(path, settings, time, output(drive, time, power_dbm))


def run_post(module, folder, options=()):
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{module}.py"), *options, str(folder)],
                          capture_output=True, text=True, timeout=60)


def refused(module, folder, words, options=()):
    result = run_post(module, folder, options)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert words in result.stderr
    return result


# RECORDS OF THE 2.1 GHZ BAND AT BOTH LEVELS
GAIN = 6.7
CUBIC = -35.0


def cubic(drive, *_):
    return GAIN * drive + CUBIC * drive ** 3


def iip3_record(path, power, tones=IIP3_TONES, **extra):
    return record(path, tones, power, cubic, extra={"trim_code": 7, **extra})


def iip3_folder(folder, main=-35.0, lower=-40.0):
    iip3_record(folder / "iip3_21_main.txt", main)
    iip3_record(folder / "iip3_21_low.txt", lower)
    return folder


# IIP2 FROM A KNOWN SQUARE LAW
SQUARE = 0.8


def iip2_folder(folder, gain_sum, square=SQUARE, power=-30.0):
    """The tones pass at half the gain that the product sees at the sum, as out of band."""
    def output(drive, *_):
        return 0.5 * gain_sum * drive + square * drive ** 2 + CUBIC * drive ** 3
    record(folder / "iip2.txt", IIP2_TONES, power, output, extra={"gain_sum": gain_sum})
    return folder


@pytest.mark.parametrize("gain_sum", [6.7, 2.0])
def test_iip2_of_a_square_law(tmp_path, gain_sum):
    # The product at f1+f2 is square*A1*A2, and the input that gives it in band is that over gain_sum.
    hand = 2 * -30.0 - dbm(SQUARE * emf(-30.0) ** 2 / gain_sum)
    figures = iip2.figures(iip2_folder(tmp_path, gain_sum))
    assert figures["iip2_21_hi_dbm"] == pytest.approx(hand, abs=0.1)


def test_iip2_command_prints_its_figure(tmp_path):
    result = run_post("iip2", iip2_folder(tmp_path, 6.7))
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("iip2_21_hi_dbm = ") and result.stdout.count("\n") == 1


def test_iip2_without_gain_fails(tmp_path):
    iip2_folder(tmp_path, 6.7)
    path = tmp_path / "iip2.txt"
    path.write_text(path.read_text().replace("const.gain_sum", "const.gain_sun"))
    refused("iip2", tmp_path, "does not set gain_sum")


# RECORDS THAT MUST BE REFUSED
def test_record_one_sample_too_long_is_off_the_grid(tmp_path):
    iip3_folder(tmp_path)
    tones = dict(IIP3_TONES, window=IIP3_TONES["window"] + STEP)
    iip3_record(tmp_path / "iip3_21_main.txt", -35.0, tones, steps_in_window=round(tones["window"] / STEP))
    refused("iip3", tmp_path, "not a whole number", IIP3_OPTIONS)


def test_tone_just_off_the_grid(tmp_path):
    for level, power in (("main", -35.0), ("low", -40.0)):
        iip3_record(tmp_path / f"iip3_21_{level}.txt", power, dict(IIP3_TONES, f2=2.1502e9))
    refused("iip3", tmp_path, "not a whole number", IIP3_OPTIONS)


def test_record_a_sample_too_short(tmp_path):
    iip3_folder(tmp_path)
    record(tmp_path / "iip3_21_main.txt", IIP3_TONES, -35.0, cubic, extra={"trim_code": 7},
           samples=round(IIP3_TONES["window"] / STEP) - 1)
    refused("iip3", tmp_path, "where the window is", IIP3_OPTIONS)


def test_record_before_the_settling_time(tmp_path):
    record(tmp_path / "iip2.txt", IIP2_TONES, -30.0, cubic, extra={"gain_sum": 6.7}, offset=-1e-9)
    refused("iip2", tmp_path, "before the settling time")


def test_unevenly_sampled_record(tmp_path):
    iip2_folder(tmp_path, 6.7)
    path = tmp_path / "iip2.txt"
    lines = path.read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if line.split()[:1] == ["time"])
    row = lines[header + 600].split()
    lines[header + 600] = f" {float(row[0]) + 0.3 * STEP:.10e} {row[1]}"
    path.write_text("\n".join(lines) + "\n")
    refused("iip2", tmp_path, "not sampled uniformly")


def test_simulator_steps_other_than_the_record_step(tmp_path):
    iip3_folder(tmp_path)
    iip3_record(tmp_path / "iip3_21_low.txt", -40.0, steps_in_window=5623)
    refused("iip3", tmp_path, "the simulator took 5623 steps", IIP3_OPTIONS)


def test_record_at_another_step_than_the_deck(tmp_path):
    iip3_folder(tmp_path)
    iip3_record(tmp_path / "iip3_21_main.txt", -35.0, tran_step=2 * STEP)
    refused("iip3", tmp_path, "where the deck steps at", IIP3_OPTIONS)


def test_second_level_not_below_fails(tmp_path):
    iip3_folder(tmp_path, lower=-35.0)
    refused("iip3", tmp_path, "is not 3 to 10 dB below", IIP3_OPTIONS)


def test_missing_folder_fails(tmp_path):
    refused("iip2", tmp_path / "absent", "is missing")


@pytest.mark.parametrize("case, words", GARBLED)
def test_garbled_record_fails(tmp_path, case, words):
    (tmp_path / "iip2.txt").write_text((CASES / case).read_text())
    refused("iip2", tmp_path, words)


def test_without_a_folder_the_post_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RecordError, match="no run folder"):
        twotone.folder([])

