import argparse
import sys

import twotone
from twotone import RecordError, db

BANDS = {"18": (1.80e9, 1.88e9), "21": (2.10e9, 2.17e9), "24": (2.40e9, 2.4835e9)}  # edges, Hz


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


def intercepts(main, lower, band):
    """IIP3 at both levels and the slope of the product, named for the band."""
    if frequencies(main) != frequencies(lower):
        raise RecordError("the two levels were run at other tones")
    power, below = main.setting("ptone_dbm"), lower.setting("ptone_dbm")
    if not 3 <= power - below <= 10:
        raise RecordError(f"the second level {below:g} dBm is not 3 to 10 dB below {power:g} dBm")

    # The lower level is read at the pair chosen at the main level, so that the slope compares like with like.
    pair, tone, product = levels(main)
    _, lower_tone, lower_product = levels(lower, pair)
    return {f"iip3_{band}_hi_dbm": power + (tone - product) / 2,
            f"iip3_{band}_hi_lower_level_dbm": below + (lower_tone - lower_product) / 2,
            f"im3_slope_{band}_hi": (product - lower_product) / (power - below)}


def band_figures(folder, bands, slope=False):
    """The record iip3_BAND_main.txt of every band asked for, and with slope also iip3_BAND_low.txt,
    the run 5 dB lower (the deck's level_count = 2)."""
    found = {}
    for band in bands:
        if band not in BANDS:
            raise RecordError(f"no band {band}; the bands are {', '.join(BANDS)}")
        main = twotone.Record(folder / f"iip3_{band}_main.txt")

        # Tones and products must lie in their own band, and both levels at one trim code.
        first, last = BANDS[band]
        for frequency in frequencies(main):
            if not first <= frequency <= last:
                raise RecordError(f"{main.path}: {frequency:.6g} Hz lies outside the band {band} "
                                  f"({first:.6g} to {last:.6g} Hz)")
        code = main.setting("trim_code")
        if not slope:
            _, tone, product = levels(main)
            found[f"iip3_{band}_hi_dbm"] = main.setting("ptone_dbm") + (tone - product) / 2
            continue
        lower = twotone.Record(folder / f"iip3_{band}_low.txt")
        if code != lower.setting("trim_code"):
            raise RecordError(f"band {band}: the two levels were run at trim codes "
                              f"{code:g} and {lower.setting('trim_code'):g}")
        found.update(intercepts(main, lower, band))
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description="IIP3 from the records of a two-tone run")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--bands", required=True, help="comma-separated bands, e.g. 18,21,24")
    parser.add_argument("--slope", action="store_true",
                        help="also read the records 5 dB lower and print the slope of the products")
    options = parser.parse_args(arguments)
    rest = [options.folder] if options.folder else []
    bands = options.bands.split(",")
    if len(set(bands)) != len(bands):
        print(f"iip3: --bands {options.bands} names a band twice", file=sys.stderr)
        return 1
    return twotone.main(lambda folder: band_figures(folder, bands, options.slope), rest)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
