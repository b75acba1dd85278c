import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from codtank import bands  # noqa: E402
from codtank.bands import BandError  # noqa: E402
from bands_tank import CODE_CAPACITANCE, INDUCTANCE, Tank  # noqa: E402

PEAKS = [2.10e9, 2.17e9, 2.12e9]


def ridge(frequency, peak):
    return np.abs(np.asarray(frequency) - peak) / 70e6


def flat_s11(frequency):
    return np.full(np.shape(frequency), -15.0)


# GRID
@pytest.mark.parametrize("band", ["18", "21", "24"])
def test_grid_edges_and_spacing(band):
    grid = bands.frequencies(band)
    assert (grid[0], grid[-1]) == bands.BANDS[band]
    assert np.all(np.diff(grid) > 0)
    assert np.max(np.diff(grid)) <= 5e6


def test_grid_upper_edge_2g4():
    grid = bands.frequencies("24")
    assert grid[-1] == 2.4835e9
    assert len(grid) == 18


def test_grid_step_as_given():
    assert len(bands.frequencies("18", 5e6)) == 17
    assert len(bands.frequencies("18", 5e6 * (1 - 1e-9))) == 18
    step = 80e6 / 15
    grid = bands.frequencies("18", step)
    assert len(grid) == 16
    assert np.diff(grid) == pytest.approx(step)


@pytest.mark.parametrize("band", ["18", "21", "24"])
def test_grid_fewest_intervals_at_rounding(band):
    low, high = bands.BANDS[band]
    span = high - low
    for count in range(1, 60):
        for step in (np.nextafter(span / count, 0), span / count, np.nextafter(span / count, math.inf)):
            intervals = len(bands.frequencies(band, step)) - 1
            assert span / intervals <= step
            assert intervals == 1 or span / (intervals - 1) > step


@pytest.mark.parametrize("band, step", [("30", 5e6), ("21", 0.0), ("21", -5e6), ("21", math.nan)])
def test_grid_refuses(band, step):
    with pytest.raises(BandError):
        bands.frequencies(band, step)


def test_centre():
    assert bands.centre("21") == 2.135e9
    assert bands.centre("24") == 2.44175e9
    with pytest.raises(BandError, match="30"):
        bands.centre("30")


# WORST AND LEAST
@pytest.mark.parametrize("peak", PEAKS)
def test_worst_s11_both_orders(peak):
    frequency = bands.frequencies("21")
    s11 = -10 - 10 * ridge(frequency, peak)
    assert bands.worst_s11(frequency, s11) == (-10.0, peak)
    assert bands.worst_s11(frequency[::-1], s11[::-1]) == (-10.0, peak)


@pytest.mark.parametrize("peak", PEAKS)
def test_least_gain_both_orders(peak):
    frequency = bands.frequencies("21")
    gain = 12 + 10 * ridge(frequency, peak)
    assert bands.least_gain(frequency, gain) == (12.0, peak)
    assert bands.least_gain(frequency[::-1], gain[::-1]) == (12.0, peak)


@pytest.mark.parametrize("peak", PEAKS)
def test_search_reports_worst_s11_and_least_gain(peak):
    def response(code, frequency):
        return -10 - 10 * ridge(frequency, peak), 12 + 10 * ridge(frequency, peak)

    choice = bands.search("21", [5], response)
    assert (choice.band, choice.code) == ("21", 5)
    assert (choice.s11_worst_db, choice.s11_worst_hz) == (-10.0, peak)
    assert (choice.gain_least_db, choice.gain_least_hz) == (12.0, peak)
    assert choice.gain_centre_db == pytest.approx(12 + 10 * abs(2.135e9 - peak) / 70e6)


# CODE CHOICE
@pytest.mark.parametrize("codes", [[0, 1, 2, 3], [3, 2, 1, 0]])
@pytest.mark.parametrize("gains, expected", [
    ([10.0, 11.0, 12.0, 13.0], 3),
    ([13.0, 12.0, 11.0, 10.0], 0),
    ([10.0, 13.0, 13.0, 12.0], 1),
])
def test_code_choice_at_centre(codes, gains, expected):
    def response(code, frequency):
        at_centre = frequency == 2.135e9
        return flat_s11(frequency), np.where(at_centre, gains[code], -gains[code])

    choice = bands.search("21", codes, response)
    assert choice.code == expected
    assert choice.gain_centre_db == max(gains)


# TIES
# Codes 7 and 8 lie a ratio apart in linear gain, every other code 6 dB lower.
def tie_response(gain_7, gain_8):
    def response(code, frequency):
        linear = {7: gain_7, 8: gain_8}.get(code, 0.5)
        return flat_s11(frequency), np.full(frequency.shape, 20 * math.log10(linear))
    return response


@pytest.mark.parametrize("codes", [list(bands.CODES), list(bands.CODES)[::-1]], ids=["up", "down"])
@pytest.mark.parametrize("within, higher_code, expected", [
    (True, 7, 7), (True, 8, 7), (False, 7, 7), (False, 8, 8),
], ids=["within-lower-better", "within-higher-better", "outside-lower-better", "outside-higher-better"])
def test_tie_keeps_the_lower_code(codes, within, higher_code, expected):
    ratio = 1 + (0.99 if within else 1.01) * bands.TIE
    gains = (ratio, 1.0) if higher_code == 7 else (1.0, ratio)
    choice = bands.search("21", codes, tie_response(*gains))
    assert choice.code == expected
    assert choice.gain_centre_db == pytest.approx(20 * math.log10(gains[expected - 7]), abs=1e-12)


@pytest.mark.parametrize("gains, expected", [
    ([1.0, 1 + 0.6 * bands.TIE, 1 + 1.2 * bands.TIE], 2),
    ([1.0, 1 + 0.6 * bands.TIE, 1 + 0.9 * bands.TIE], 0),
    ([1 + 0.6 * bands.TIE, 1.0, 1 + 1.2 * bands.TIE], 0),
    ([1 + 0.6 * bands.TIE, 1.0, 1 + 1.7 * bands.TIE], 2),
])
def test_tie_is_held_against_the_best_so_far(gains, expected):
    assert bands.pick(dict(enumerate(gains))) == expected
    assert bands.pick(dict(reversed(list(enumerate(gains))))) == expected


def test_tie_is_a_ratio_of_linear_gains():
    assert bands.pick({3: 2.0, 4: 2.0 * (1 + 1.01 * bands.TIE)}) == 4
    assert bands.pick({3: 2e-3, 4: 2e-3 * (1 + 0.99 * bands.TIE)}) == 3


def test_tie_of_zero_takes_any_gain_above_the_best():
    assert bands.pick({3: 1.0, 4: 1.0 + 1e-12}, tie=0) == 4
    assert bands.pick({3: 1.0, 4: 1.0}, tie=0) == 3


# STRADDLING TANK
def test_tank_resonance():
    frequency = 1 / (2 * math.pi * math.sqrt(2.5e-9 * (1.65e-12 + 14 * 40e-15)))
    assert Tank().resonance(14) == pytest.approx(frequency)
    assert abs(Tank().impedance(14, frequency)) == pytest.approx(330)
    assert Tank().input_impedance(14, frequency) == pytest.approx(50)


def check_straddle(tank, band):
    middle = bands.centre(band)
    resonances = [tank.resonance(code) for code in bands.CODES]
    below = next(code for code in bands.CODES if resonances[code] < middle)
    above = below - 1
    assert resonances[above] - 1e6 > middle > resonances[below] + 1e6

    choice = bands.search(band, bands.CODES, tank.response)
    nearer = min((above, below), key=lambda code: abs(resonances[code] - middle))
    assert choice.code == nearer
    assert abs(resonances[choice.code] - middle) <= (resonances[above] - resonances[below]) / 2
    assert choice.s11_worst_db < -10
    return choice


@pytest.mark.parametrize("band, expected", [("21", 14), ("24", 1)])
def test_tank_straddling_centre(band, expected):
    assert check_straddle(Tank(), band).code == expected


@pytest.mark.xfail(strict=True, reason="the largest centre gain picks the code nearer in capacitance, and "
                   "just below the capacitance midpoint that is the code farther in frequency, detuned by "
                   "slightly more than half a step")
def test_tank_centre_near_capacitance_midpoint():
    resonant = 1 / (INDUCTANCE * (2 * math.pi * 2.135e9) ** 2)
    check_straddle(Tank(base=resonant - 14.498 * CODE_CAPACITANCE), "21")


# GARBLED INPUTS
@pytest.mark.parametrize("function, frequency, values", [
    (bands.worst_s11, [1e9, 2e9], [-10.0, math.nan]),
    (bands.worst_s11, [1e9, 2e9], [-10.0]),
    (bands.worst_s11, [], []),
    (bands.least_gain, [1e9, 2e9], [10.0, math.inf]),
    (bands.least_gain, [1e9, math.nan], [10.0, 11.0]),
    (bands.least_gain, [1e9, 2e9, 3e9], [10.0, 11.0]),
])
def test_curve_refuses(function, frequency, values):
    with pytest.raises(BandError):
        function(frequency, values)


def nan_at_code_3(code, frequency):
    s11 = flat_s11(frequency)
    if code == 3:
        s11[4] = math.nan
    return s11, np.zeros_like(frequency)


def short_at_code_2(code, frequency):
    size = len(frequency) - (code == 2)
    return np.full(size, -15.0), np.zeros(size)


@pytest.mark.parametrize("response, match", [
    (nan_at_code_3, "band 21 code 3"),
    (short_at_code_2, "band 21 code 2"),
    (lambda code, frequency: flat_s11(frequency), "band 21 code 0"),
])
def test_search_refuses_garbled_response(response, match):
    with pytest.raises(BandError, match=match):
        bands.search("21", range(4), response)


@pytest.mark.parametrize("band, codes, match", [
    ("21", [], "band 21"),
    ("30", [0], "30"),
    ("21", [16], "band 21 code 16"),
    ("21", [-1], "band 21 code -1"),
    ("21", [2, 2], "band 21"),
])
def test_search_refuses_bad_input(band, codes, match):
    def response(code, frequency):
        return flat_s11(frequency), np.zeros_like(frequency)

    with pytest.raises(BandError, match=match):
        bands.search(band, codes, response)


def test_search_accepts_code_15():
    def response(code, frequency):
        return flat_s11(frequency), np.full(frequency.shape, float(code))

    assert bands.search("21", [14, 15], response).code == 15
