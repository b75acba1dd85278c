import sys

import twotone
from twotone import RecordError


def figures(folder):
    record = twotone.Record(folder / "iip2.txt")
    low, high = record.setting("f1"), record.setting("f2")
    time, values = twotone.window(record, (low, high, high - low, low + high))
    gain = record.setting("gain_sum")
    if gain <= 0:
        raise RecordError(f"the in-band gain at {low + high:.6g} Hz is {gain}")

    # The product is referred to the input through the deck's own small-signal gain at the sum.
    product = twotone.amplitude(time, values, low + high)
    if product <= 0:
        raise RecordError("the second-order product has no amplitude")
    power = record.setting("ptone_dbm")
    return {"iip2_21_hi_dbm": 2 * power - twotone.available_dbm(product / gain)}


if __name__ == "__main__":
    sys.exit(twotone.main(figures, sys.argv[1:]))
