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
import iip3  # noqa: E402
import twotone  # noqa: E402
from ngspice_deck import run_deck  # noqa: E402
from test_benches import (FIRST, NETLIST, STEP as TRIM_STEP, bench_lines, bench_param, control_block,  # noqa: E402
                          hand_code, resonant, tank_load, trim)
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
IIP3_TONES = {"f1": 2.14e9, "f2": 2.16e9, "window_start": 30e-9, "window": 50e-9}
IIP2_TONES = {"f1": 0.88e9, "f2": 1.28e9, "window_start": 30e-9, "window": 12.5e-9}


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


def run_post(module, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{module}.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)


def refused(module, folder, words):
    result = run_post(module, folder)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert words in result.stderr
    return result


# IIP3 FROM A KNOWN CUBIC
GAIN = 6.7
CUBIC = -35.0


def cubic(drive, *_):
    return GAIN * drive + CUBIC * drive ** 3


def cubic_iip3_dbm():
    return dbm(math.sqrt(4 / 3 * abs(GAIN / CUBIC)))


def iip3_folder(folder, output, main=-35.0, lower=-40.0):
    record(folder / "iip3_main.txt", IIP3_TONES, main, output)
    record(folder / "iip3_low.txt", IIP3_TONES, lower, output)
    return folder


def test_iip3_of_a_cubic(tmp_path):
    figures = iip3.figures(iip3_folder(tmp_path, cubic))
    assert figures["iip3_21_hi_dbm"] == pytest.approx(cubic_iip3_dbm(), abs=0.1)
    assert figures["iip3_21_hi_lower_level_dbm"] == pytest.approx(cubic_iip3_dbm(), abs=0.1)
    assert figures["im3_slope_21_hi"] == pytest.approx(3.0, abs=0.01)


def test_iip3_command_prints_its_figures(tmp_path):
    result = run_post("iip3", iip3_folder(tmp_path, cubic))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"iip3_21_hi_dbm", "iip3_21_hi_lower_level_dbm", "im3_slope_21_hi"}
    assert float(printed["iip3_21_hi_dbm"]) == pytest.approx(cubic_iip3_dbm(), abs=0.1)


def tones_and_products(tone_low, tone_high, product_low, product_high):
    """An output made of the two tones and the two third-order products at given amplitudes, which
    grow by 1 and 3 dB for each dB of input."""
    def output(_, time, power_dbm):
        scale = 10 ** ((power_dbm + 35) / 20)
        f1, f2 = IIP3_TONES["f1"], IIP3_TONES["f2"]
        parts = [(tone_low * scale, f1), (tone_high * scale, f2),
                 (product_low * scale ** 3, 2 * f1 - f2), (product_high * scale ** 3, 2 * f2 - f1)]
        return sum(amplitude * np.cos(2 * math.pi * frequency * time + 0.3) for amplitude, frequency in parts)
    return output


@pytest.mark.parametrize("product_low, product_high", [(2e-4, 1e-4), (1e-4, 2e-4)], ids=["lower", "upper"])
def test_iip3_takes_the_larger_product_and_its_own_tone(tmp_path, product_low, product_high):
    tone_low, tone_high = 0.10, 0.08
    figures = iip3.figures(iip3_folder(tmp_path, tones_and_products(tone_low, tone_high, product_low, product_high)))
    tone, product = (tone_low, product_low) if product_low > product_high else (tone_high, product_high)
    assert figures["iip3_21_hi_dbm"] == pytest.approx(-35 + 10 * math.log10(tone / product), abs=0.01)
    assert figures["im3_slope_21_hi"] == pytest.approx(3.0, abs=0.01)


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
    iip3_folder(tmp_path, cubic)
    tones = dict(IIP3_TONES, window=IIP3_TONES["window"] + STEP)
    record(tmp_path / "iip3_main.txt", tones, -35.0, cubic, extra={"steps_in_window": round(tones["window"] / STEP)})
    refused("iip3", tmp_path, "not a whole number")


def test_tone_just_off_the_grid(tmp_path):
    for name, power in (("iip3_main.txt", -35.0), ("iip3_low.txt", -40.0)):
        record(tmp_path / name, dict(IIP3_TONES, f2=2.1602e9), power, cubic)
    refused("iip3", tmp_path, "not a whole number")


def test_record_a_sample_too_short(tmp_path):
    iip3_folder(tmp_path, cubic)
    record(tmp_path / "iip3_main.txt", IIP3_TONES, -35.0, cubic, samples=round(IIP3_TONES["window"] / STEP) - 1)
    refused("iip3", tmp_path, "where the window is")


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
    iip3_folder(tmp_path, cubic)
    record(tmp_path / "iip3_low.txt", IIP3_TONES, -40.0, cubic, extra={"steps_in_window": 5623})
    refused("iip3", tmp_path, "the simulator took 5623 steps")


def test_record_at_another_step_than_the_deck(tmp_path):
    iip3_folder(tmp_path, cubic)
    record(tmp_path / "iip3_main.txt", IIP3_TONES, -35.0, cubic, extra={"tran_step": 2 * STEP})
    refused("iip3", tmp_path, "where the deck steps at")


def test_second_level_not_below_fails(tmp_path):
    iip3_folder(tmp_path, cubic, lower=-35.0)
    refused("iip3", tmp_path, "is not 3 to 10 dB below")


def test_missing_record_fails(tmp_path):
    iip3_folder(tmp_path, cubic)
    (tmp_path / "iip3_low.txt").unlink()
    refused("iip3", tmp_path, "iip3_low.txt is missing")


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


# THE DECKS
BENCHES = ["tb_iip3", "tb_iip2"]
STIMULUS = ["RSP", "RSN", "VT1", "VT2", "EP", "EN"]


def parts(bench):
    lines = (NETLIST / f"{bench}.spice").read_text().splitlines()
    return {line for line in lines if line.split()[:1] and line.split()[0][0] in "RLCXE"}


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_parts_equal_the_op_bench_but_the_source(bench):
    for name in ("ltank", "ctank_first", "ctank", "rtank", "rchoke", "iref_n"):
        assert bench_param(bench, name) == bench_param("tb_op", name)
    source = {"RSP", "RSN", "EP", "EN"}
    assert {line for line in parts(bench) if line.split()[0] not in source} == parts("tb_op")
    assert {line.split()[0] for line in parts(bench)} >= source


def tone_deck(bench, load):
    """A bench's source, tones, options and control block on a known load."""
    own = "\n".join(bench_param(bench, name) for name in ("f1", "vtone", "tran_step"))
    option = next(line for line in (NETLIST / f"{bench}.spice").read_text().splitlines() if line.startswith(".option"))
    return "\n".join([f"* {bench} on a known load", ".param vdd=1.2 feedback=1", trim(bench), own, option,
                      bench_lines(bench, STIMULUS), load, control_block(bench), ".end"])


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("peak, code", [(2.3, 2), (12.7, 13)], ids=["low", "high"])
def test_trim_takes_the_code_of_largest_gain(tmp_path, bench, peak, code):
    assert hand_code(peak) == code
    figures = run_deck(tone_deck(bench, tank_load(peak)), tmp_path)
    assert figures["trim_21"] == code
    assert figures["ctank_21_ff"] == pytest.approx((FIRST + code * TRIM_STEP) * 1e15, rel=1e-6)


def tank_impedance(frequency, peak, code):
    omega = 2 * math.pi * frequency
    return 1 / (1e-3 + 1j * omega * (FIRST + code * TRIM_STEP) + 1 / (1j * omega * resonant(peak)))


def polynomial_load(peak, linear, square, cubic_term):
    """Each output: a current k(x + square*x^2 + cubic*x^3) into a 1k parallel tank whose C is ctank, with
    x = v(port_p) - v(port_n). The n side takes the whole current with the opposite sign, so that the
    square term reaches the differential output as mismatch would make it."""
    x = "(v(port_p)-v(port_n))"
    lines = ["RTP port_p 0 50", "RTN port_n 0 50"]
    for side, sign in (("p", 1), ("n", -1)):
        current = f"{sign}*{linear}*({x}+{square}*{x}*{x}+{cubic_term}*{x}*{x}*{x})"
        lines += [f"B{side} 0 out_{side} I={current}", f"R{side} out_{side} 0 1k",
                  f"L{side} out_{side} 0 {resonant(peak):.15g}", f"C{side} out_{side} 0 {{ctank}}"]
    return "\n".join(lines)


def test_iip3_deck_and_post_on_a_cubic_load(tmp_path):
    """x carries each tone at half its EMF. The currents at a tone and at a product are
    k(X + 9/4 c X^3) and k 3/4 c X^3, and the tank shapes both."""
    peak, code, cubic_term = 7.3, 7, -20.0
    figures = run_deck(tone_deck("tb_iip3", polynomial_load(peak, 1e-2, 0, cubic_term)), tmp_path)
    assert figures["trim_21"] == code
    figures = iip3.figures(tmp_path)

    def hand(power):
        tone = emf(power) / 2
        f1, f2 = IIP3_TONES["f1"], IIP3_TONES["f2"]
        sides = [(abs((tone + 9 / 4 * cubic_term * tone ** 3) * tank_impedance(frequency, peak, code)),
                  abs(3 / 4 * cubic_term * tone ** 3 * tank_impedance(product, peak, code)))
                 for frequency, product in ((f1, 2 * f1 - f2), (f2, 2 * f2 - f1))]
        fundamental, product = max(sides, key=lambda side: side[1])
        return power + 10 * math.log10(fundamental / product)

    assert figures["iip3_21_hi_dbm"] == pytest.approx(hand(-35.0), abs=0.1)
    assert figures["iip3_21_hi_lower_level_dbm"] == pytest.approx(hand(-40.0), abs=0.1)


def test_iip2_deck_and_post_on_a_square_load(tmp_path):
    """The product current at the sum is k c X1 X2 on each side and the .ac gain is k|Z| from the EMF,
    so the product referred to the input is an EMF of c X^2 * 2 with X half the EMF of a tone."""
    peak, code, square = 7.3, 7, 0.05
    figures = run_deck(tone_deck("tb_iip2", polynomial_load(peak, 1e-2, square, 0)), tmp_path)
    assert figures["trim_21"] == code
    tone = emf(-30.0) / 2
    hand = 2 * -30.0 - dbm(2 * square * tone ** 2)
    assert iip2.figures(tmp_path)["iip2_21_hi_dbm"] == pytest.approx(hand, abs=0.1)
