import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from codtank.layout.geometry import Canvas  # noqa: E402
from codtank.layout.lna_core import strap  # noqa: E402


class Fingers:
    def __init__(self, drains, sources):
        self.centre_y = 0.0
        self.drains = drains
        self.sources = sources


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, layout.create_cell("case"))


def boxes(canvas, name):
    return sorted((shape.dbbox() for shape in canvas.cell.shapes(canvas.index[name]).each()),
                  key=lambda box: (box.left, box.bottom))


def gaps(boxes, axis):
    starts = sorted({round(getattr(box, axis), 3) for box in boxes})
    return {round(second - first - 0.19, 3) for first, second in zip(starts, starts[1:])}


# CUT ARRAYS
@pytest.mark.parametrize("width, height, space", [
    (0.31, 2.0, 0.22),  # one column
    (2.0, 1.2, 0.22),  # three rows
    (2.0, 2.0, 0.29),  # more than three rows and columns (V1.b1)
])
def test_via_space_follows_array_size(width, height, space):
    case = canvas()
    case.cuts("Via1", 0, 0, width, height, margin=0.06)
    cuts = boxes(case, "Via1")
    assert len(cuts) > 1
    assert gaps(cuts, "left") | gaps(cuts, "bottom") == {space}


def test_cuts_that_do_not_fit_fail():
    with pytest.raises(ValueError, match="does not fit"):
        canvas().cuts("TopVia1", 0, 0, 1.0, 1.0)


# STRAPS
STRIP = 0.26
DRAINS = [db.DBox(x, -2.43, x + STRIP, 2.43) for x in (0.0, 1.06, 2.12)]
SOURCES = [db.DBox(x, -2.43, x + STRIP, 2.43) for x in (0.53, 1.59)]


def test_strap_in_band_leaves_the_other_strips_bare():
    case = canvas()
    box = strap(case, [Fingers(DRAINS, SOURCES)], lambda mos: mos.drains, (1.6, 2.33), "Metal4", (2.9, 5.0))
    assert (box.bottom, box.top) == (2.9, 5.0)
    assert [(b.bottom, b.top) for b in boxes(case, "Metal4")] == [(2.9, 5.0)]
    for name, top in (("Metal2", 2.33), ("Metal3", 5.0)):
        pads = boxes(case, name)
        assert [(pad.left, pad.right) for pad in pads] == [(drain.left, drain.right) for drain in DRAINS]
        assert {(pad.bottom, pad.top) for pad in pads} == {(1.6, top)}
    assert all(cut.bottom > 2.9 for cut in boxes(case, "Via3"))
    assert all(cut.top < 2.33 for cut in boxes(case, "Via1") + boxes(case, "Via2"))


def test_strap_on_metal2_has_no_pads():
    case = canvas()
    box = strap(case, [Fingers(DRAINS, SOURCES)], lambda mos: mos.sources, (-2.25, -0.35))
    assert box == db.DBox(SOURCES[0].left, -2.25, SOURCES[-1].right, -0.35)
    assert boxes(case, "Metal2") == [box]
    assert len(boxes(case, "Via1")) == 2 * 4
    assert not boxes(case, "Metal3") and not boxes(case, "Via2")
