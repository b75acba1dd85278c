import sys

import twotone
from twotone import RecordError, db


def frequencies(record):
    """The tones and the third-order products below and above them."""
    low, high = record.setting("f1"), record.setting("f2")
    return low, high, 2 * low - high, 2 * high - low


def levels(record, pair=None):
    """Levels (dB) of a tone and a product, by default of the larger product and the tone next to it."""
    low, high, below, above = tones = frequencies(record)
    time, values = twotone.window(record, tones)
    if pair is None:
        larger = twotone.amplitude(time, values, below) >= twotone.amplitude(time, values, above)
        pair = (low, below) if larger else (high, above)
    return pair, db(twotone.amplitude(time, values, pair[0])), db(twotone.amplitude(time, values, pair[1]))


def figures(folder):
    main, lower = twotone.Record(folder / "iip3_main.txt"), twotone.Record(folder / "iip3_low.txt")
    if frequencies(main) != frequencies(lower):
        raise RecordError("the two levels were run at other tones")
    power, below = main.setting("ptone_dbm"), lower.setting("ptone_dbm")
    if not 3 <= power - below <= 10:
        raise RecordError(f"the second level {below:g} dBm is not 3 to 10 dB below {power:g} dBm")

    # The lower level is read at the pair chosen at the main level, so that the slope compares like with like.
    pair, tone, product = levels(main)
    _, lower_tone, lower_product = levels(lower, pair)
    return {"iip3_21_hi_dbm": power + (tone - product) / 2,
            "iip3_21_hi_lower_level_dbm": below + (lower_tone - lower_product) / 2,
            "im3_slope_21_hi": (product - lower_product) / (power - below)}


if __name__ == "__main__":
    sys.exit(twotone.main(figures, sys.argv[1:]))
