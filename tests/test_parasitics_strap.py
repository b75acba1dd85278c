import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from codtank.checks import extraction, parasitics  # noqa: E402
from codtank.layout.geometry import Canvas  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
MAGIC_RC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
PROCESS = KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
STRAP_WIDTH = 1.0
LENGTHS = (100.0, 200.0)
# the generated device's drain strip, which the strap leaves from
DRAIN_LEFT, DRAIN_RIGHT = -0.395, -0.135


def magic(script, folder, **environment):
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(script)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, **environment))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def sheet_resistance(metal):
    """The kit's process description, not Magic's tech file."""
    found = re.search(rf"^CONDUCTOR {metal}\s*\{{[^}}]*RPSQ=([0-9.]+)", PROCESS.read_text(), re.MULTILINE)
    assert found, f"no {metal} in {PROCESS}"
    return float(found.group(1))


def strap_resistance(folder, length):
    """Metal1 strap of this length from a device's drain to a pin, drawn, extracted by the
    project's own RC extraction and read back: the resistance from the pin to the drain."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(folder / "strap_device.gds"))
    device = layout.cell("strap_device")
    top = layout.create_cell("strap")
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    canvas = Canvas(layout, top)
    canvas.box("Metal1", DRAIN_RIGHT - length, 0.0, DRAIN_RIGHT, STRAP_WIDTH)
    canvas.label("Metal1", "a", DRAIN_RIGHT - length, 0.0, DRAIN_RIGHT - length + 0.5, STRAP_WIDTH)
    canvas.label("Metal1", "s", 0.135, -2.43, 0.395, 2.43)
    canvas.label("Metal1", "g", -0.265, 2.64, 0.265, 2.8)
    gds = folder / f"strap_{length:g}.gds"
    layout.write(str(gds))
    out = folder / f"extract_{length:g}"
    magic(ROOT / "magic" / "extract.tcl", ROOT, EXTRACT_GDS=str(gds), EXTRACT_TOP="strap", EXTRACT_DIR=str(out))
    netlist = extraction.read(out / "strap.spice", "strap")
    drains = [pin for device in netlist.devices for pin, net in zip(device.pins, device.nets) if net == "a"]
    return parasitics.resistance(netlist, "a", drains, "the drain")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("strap")
    magic(ROOT / "tests" / "cases" / "strap_device.tcl", folder, STRAP_DIR=str(folder))
    return folder


def test_strap_against_the_sheet_resistance(folder):
    # The difference of two straps leaves out the drain strip and the pin's end.
    short, long = (strap_resistance(folder, length) for length in LENGTHS)
    squares = (LENGTHS[1] - LENGTHS[0]) / STRAP_WIDTH
    expected = sheet_resistance("Metal1") * squares
    assert long - short == pytest.approx(expected, rel=0.10), \
        f"extraction {long - short:.3f} ohm for {squares:g} squares, by hand {expected:.3f} ohm"


def test_metal_missing_from_the_process_file_fails():
    with pytest.raises(AssertionError, match="no Metal9"):
        sheet_resistance("Metal9")
