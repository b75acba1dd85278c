import dataclasses
import math

import numpy as np

BANDS = {"18": (1.80e9, 1.88e9), "21": (2.10e9, 2.17e9), "24": (2.40e9, 2.4835e9)}
CODES = range(16)  # 4-bit trim bank
STEP = 5e6
# Centre gains within this ratio are a tie, which keeps the lower code. Fresh extractions of lna move a
# code's centre gain by up to 4e-5 (studies/trim_ties.py), and the trim search of every lna bench takes the same tie.
TIE = 1e-3


class BandError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Choice:
    band: str
    code: int
    gain_centre_db: float
    s11_worst_db: float
    s11_worst_hz: float
    gain_least_db: float
    gain_least_hz: float


# GRID
def edges(band):
    try:
        return BANDS[band]
    except (KeyError, TypeError):
        raise BandError(f"unknown band {band!r}, expected one of {', '.join(BANDS)}") from None


def centre(band):
    low, high = edges(band)
    return (low + high) / 2


def frequencies(band, step=STEP):
    low, high = edges(band)
    if not (step > 0 and math.isfinite(step)):
        raise BandError(f"band {band}: frequency step {step!r} must be positive and finite")
    span = high - low
    intervals = max(1, math.ceil(span / step))
    while intervals > 1 and span / (intervals - 1) <= step:
        intervals -= 1
    while span / intervals > step:
        intervals += 1
    return np.linspace(low, high, intervals + 1)


# WORST AND LEAST
def curve(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise BandError(f"{name}: {values.shape} values against {frequency.shape} frequencies")
    if frequency.size == 0:
        raise BandError(f"{name}: no points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise BandError(f"{name}: NaN or infinite value")
    return frequency, values


def worst_s11(frequency, s11_db):
    frequency, s11_db = curve(frequency, s11_db, "S11")
    index = int(np.argmax(s11_db))
    return float(s11_db[index]), float(frequency[index])


def least_gain(frequency, gain_db):
    frequency, gain_db = curve(frequency, gain_db, "gain")
    index = int(np.argmin(gain_db))
    return float(gain_db[index]), float(frequency[index])


# SEARCH
def pick(gains, tie=TIE):
    """The code whose gain the search keeps: going up from the lowest code, a code is taken only if its
    linear gain beats the best so far by more than the ratio 1 + tie."""
    best = None
    for code in sorted(gains):
        if best is None or gains[code] > gains[best] * (1 + tie):
            best = code
    return best


def evaluate(band, code, response, points):
    result = response(code, points.copy())
    try:
        s11_db, gain_db = result
    except (TypeError, ValueError):
        raise BandError(f"band {band} code {code}: response is not an (S11, gain) pair") from None
    try:
        curve(points, s11_db, "S11")
        curve(points, gain_db, "gain")
    except BandError as error:
        raise BandError(f"band {band} code {code}: {error}") from None
    return np.asarray(s11_db, dtype=float), np.asarray(gain_db, dtype=float)


def search(band, codes, response, step=STEP):
    grid = frequencies(band, step)
    points = np.concatenate([[centre(band)], grid])
    codes = list(codes)
    if not codes:
        raise BandError(f"band {band}: no trim codes to search")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
            raise BandError(f"band {band} code {code!r}: not a trim code 0 to {CODES[-1]}")
    if len(set(codes)) != len(codes):
        raise BandError(f"band {band}: trim code listed twice in {codes}")

    curves = {int(code): evaluate(band, code, response, points) for code in sorted(codes)}
    code = pick({code: 10 ** (gain_db[0] / 20) for code, (_, gain_db) in curves.items()})
    s11_db, gain_db = curves[code]
    s11_worst = worst_s11(grid, s11_db[1:])
    gain_least = least_gain(grid, gain_db[1:])
    return Choice(band, code, float(gain_db[0]), *s11_worst, *gain_least)
