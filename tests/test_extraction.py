import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from codtank.checks.extraction import ExtractionError, read, value  # noqa: E402

CASES = ROOT / "tests" / "cases"
PAIR = CASES / "extraction_pair.spice"
FEMTO = 1e-15


# pytest.approx alone allows 1e-12 absolute, which would pass any femtofarad value.
def close(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


def write(tmp_path, body):
    path = tmp_path / "case.spice"
    path.write_text(f"* case\n.subckt pair in_p out_p vss\n{body}\n.ends\n")
    return path


# HAND SUMS
def test_pair_sums():
    extraction = read(PAIR, "pair")
    assert extraction.coupling("in_p", "out_p") == close(5 * FEMTO)
    assert extraction.total("in_p") == close(5 * FEMTO)
    assert extraction.total("out_p") == close(5.7 * FEMTO)
    assert extraction.total("vss") == close(1.8 * FEMTO)


def test_same_net_capacitor_ignored():
    extraction = read(PAIR, "pair")
    assert extraction.couplings("in_p") == close({"out_p": 5 * FEMTO})


def test_pieces_map_to_nets():
    extraction = read(PAIR)
    assert extraction.nets == ("a_120_n40#", "in_p", "out_p", "vss")
    assert extraction.net_of("in_p.t2") == "in_p"
    assert extraction.coupling("vss", "a_120_n40#") == close(1.1 * FEMTO)
    assert extraction.devices[1].nets == ["out_p", "a_120_n40#"]
    assert extraction.resistive


def test_signoff_pieces_map_to_nets(tmp_path):
    extraction = read(write(tmp_path, "Cw0 in_p__label10xn150 out_p__label2xt3 1e-15\n"
                                      "Cw1 out_p vss 2e-15\nCw2 stray__x1 vss 1e-15"))
    assert extraction.coupling("in_p", "out_p") == close(FEMTO)
    assert "stray__x1" in extraction.nets


def test_coupling_is_symmetric_with_unequal_values(tmp_path):
    extraction = read(write(tmp_path, "C0 in_p out_p 1f\nC1 out_p in_p 4f\nC2 vss in_p 2f\nC3 in_p.n1 vss 0.5f"))
    assert extraction.coupling("in_p", "out_p") == close(5 * FEMTO)
    assert extraction.coupling("out_p", "in_p") == close(5 * FEMTO)
    assert extraction.couplings("in_p") == close({"out_p": 5 * FEMTO, "vss": 2.5 * FEMTO})
    assert extraction.total("in_p") == close(7.5 * FEMTO)


# VALUES
@pytest.mark.parametrize("text, farads", [
    ("3.99813f", 3.99813e-15), ("0.1222p", 0.1222e-12), ("2n", 2e-9), ("1.5u", 1.5e-6), ("3m", 3e-3),
    ("2k", 2e3), ("1meg", 1e6), ("1MEG", 1e6), ("1.705e-18", 1.705e-18), ("2pF", 2e-12), ("0", 0.0), (".5f", 0.5e-15),
])
def test_values(text, farads):
    assert value(text) == close(farads)


@pytest.mark.parametrize("text", ["two", "1x", "1e", "f", "1fx", "1..2"])
def test_bad_values(text):
    with pytest.raises(ValueError):
        value(text)


# FAILURES
def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read"):
        read(tmp_path / "absent.spice")


def test_garbled_netlist_fails():
    with pytest.raises(ExtractionError, match=r"extraction_garbled.spice:5: C1 needs two nodes and a value"):
        read(CASES / "extraction_garbled.spice")


@pytest.mark.parametrize("body, reason", [
    ("C0 in_p out_p 3q", "'3q' is not a number"),
    ("C0 in_p out_p", "needs two nodes and a value"),
    ("C0 in_p out_p 1f\nK1 l1 l2 0.5", "unknown element K1"),
    ("C0 in_p out_p 1f\n.ends", ".ends without .subckt"),
    ("X0 in_p out_p cap_cmim w=1u", "no capacitor in .subckt pair"),
    ("R0 in_p in_p.n1 1.5", "no capacitor"),
])
def test_bad_netlist_fails(tmp_path, body, reason):
    with pytest.raises(ExtractionError, match=reason):
        read(write(tmp_path, body))


def test_wrong_top_fails():
    with pytest.raises(ExtractionError, match=r"no .subckt lna_core in .* \(subcircuits: pair\)"):
        read(PAIR, "lna_core")


def test_unknown_net_fails():
    with pytest.raises(ExtractionError, match="no net in_n"):
        read(PAIR).total("in_n")


def test_hierarchical_netlist_fails(tmp_path):
    path = tmp_path / "deep.spice"
    path.write_text(".subckt inner a b\nC0 a b 1f\n.ends\n.subckt top a b\nX0 a b inner\nC0 a b 1f\n.ends\n")
    with pytest.raises(ExtractionError, match="instantiates .subckt inner"):
        read(path, "top")


# MAGIC EXTRACTION
def magic(tmp_path, gds, top):
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    environment = dict(os.environ, EXTRACT_GDS=str(gds), EXTRACT_TOP=top, EXTRACT_DIR=str(tmp_path / "extract"))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "magic/extract.tcl")],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, env=environment, timeout=120)


def two_lines(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    metal1, pin, text = layout.layer(8, 0), layout.layer(8, 2), layout.layer(8, 25)
    strip = layout.create_cell("strip")
    strip.shapes(metal1).insert(db.Box(0, 0, 20000, 1000))
    strip.shapes(text).insert(db.Text("inner", db.Trans(500, 500)))
    top = layout.create_cell("lines")
    top.insert(db.CellInstArray(strip.cell_index(), db.Trans()))
    top.shapes(metal1).insert(db.Box(0, 1200, 20000, 2200))
    for name, y in (("a", 1700), ("b", 500)):
        for layer in (pin, text):
            top.shapes(layer).insert(db.Text(name, db.Trans(500, y)))
    layout.write(str(path))
    return path


# The line in the subcell must couple to the top cell's line. Magic rounds the
# deck's sidewall offset of -0.057 um to -0.05 um, about 5% low at this gap.
def test_magic_extracts_flattened_cells(tmp_path):
    result = magic(tmp_path, two_lines(tmp_path / "lines.gds"), "lines")
    assert result.returncode == 0, result.stdout + result.stderr
    extraction = read(tmp_path / "extract/lines_c.spice", "lines")
    assert sorted(extraction.ports) == ["a", "b"]
    assert "inner" not in extraction.nets
    deck = 28.735e-18 * 20 / (0.2 - 0.057)
    assert extraction.coupling("a", "b") == close(deck, rel=0.1)


# Capacitance is read from the C netlist because the RC one counts a coupling
# twice. Should Magic mend this, the choice can be revisited.
def test_magic_rc_netlist_counts_coupling_twice(tmp_path):
    assert magic(tmp_path, two_lines(tmp_path / "lines.gds"), "lines").returncode == 0
    capacitance = read(tmp_path / "extract/lines_c.spice", "lines")
    both = read(tmp_path / "extract/lines.spice", "lines")
    assert both.total("a") == close(capacitance.total("a") + capacitance.coupling("a", "b"), rel=1e-4)


@pytest.mark.parametrize("gds, top, reason", [
    ("absent.gds", "lines", "couldn't open"),
    ("lines.gds", "lna_core", "has no cell lna_core"),
])
def test_magic_failure_exits_nonzero(tmp_path, gds, top, reason):
    two_lines(tmp_path / "lines.gds")
    result = magic(tmp_path, tmp_path / gds, top)
    assert result.returncode != 0
    assert reason in result.stderr
