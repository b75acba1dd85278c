import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import parasitics_cases as cases  # noqa: E402
from codtank.checks import parasitics  # noqa: E402


def run(tmp_path, netlist=None, design=None):
    netlist_path = tmp_path / "lna_core_c.spice"
    design_path = tmp_path / "lna.json"
    netlist_path.write_text(cases.netlist() if netlist is None else netlist)
    design_path.write_text(cases.design() if design is None else design)
    return parasitics.check(netlist_path, design_path)


# HAND SUMS
def test_figures_equal_the_hand_sum(tmp_path):
    path = tmp_path / "lna_core_c.spice"
    path.write_text(cases.netlist())
    figures = parasitics.measure(parasitics.extraction.read(path, "lna_core"))
    for side in ("p", "n"):
        for key, value in cases.MODEL.items():
            assert figures[side][key] == pytest.approx(value * 1e-15, rel=1e-9), key


def test_model_equal_to_extraction_passes(tmp_path):
    ok, message, _ = run(tmp_path)
    assert ok, message
    assert message.startswith("parasitics: PASS: worst ")


# JUST INSIDE AND JUST PAST THE TOLERANCE
@pytest.mark.parametrize("key", ["coupling_ff", "wire_in_ff", "wire_out_ff"])
@pytest.mark.parametrize("modelled, ok", [(91.0, True), (90.5, False), (111.0, True), (111.2, False)])
def test_tolerance_edges(tmp_path, key, modelled, ok):
    scale = cases.MODEL[key] / 100.0
    result, message, _ = run(tmp_path, design=cases.design(**{key: modelled * scale}))
    assert result is ok, message


# Below 5 fF the 0.5 fF floor is the tolerance
@pytest.mark.parametrize("key", ["cross_ff", "inputs_ff", "outputs_ff"])
@pytest.mark.parametrize("offset, ok", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_floor_edges(tmp_path, key, offset, ok):
    result, message, _ = run(tmp_path, design=cases.design(**{key: cases.MODEL[key] + offset}))
    assert result is ok, message


# THE WORSE SIDE IS REPORTED, IN BOTH ORDERS
@pytest.mark.parametrize("worse", ["p", "n"])
def test_worse_side_is_named(tmp_path, worse):
    other = "n" if worse == "p" else "p"
    netlist = cases.netlist(**{worse: {"coupling": (60.0, 52.0)}, other: {"coupling": (60.0, 45.0)}})
    ok, message, _ = run(tmp_path, netlist=netlist)
    assert not ok
    assert message.startswith(f"parasitics: FAIL: {worse} coupling 112.00 fF"), message


# INPUTS THAT MUST FAIL
def test_missing_netlist_fails(tmp_path):
    ok, message, _ = parasitics.check(tmp_path / "none.spice", tmp_path / "none.json")
    assert not ok and message.startswith("parasitics: FAIL: ")


def test_garbled_netlist_fails(tmp_path):
    ok, message, _ = run(tmp_path, netlist=cases.netlist().replace("60.0f", "sixtyf"))
    assert not ok and "not a number" in message


def test_netlist_without_an_output_fails(tmp_path):
    netlist = "\n".join(line for line in cases.netlist().splitlines() if "out_n" not in line or "subckt" in line)
    ok, message, _ = run(tmp_path, netlist=netlist.replace(" out_n", ""))
    assert not ok and "no net out_n" in message


@pytest.mark.parametrize("design, reason", [
    ("{", "garbled"),
    (json.dumps({"sizes": {}}), "no layout_model"),
    (json.dumps({"layout_model": dict(cases.MODEL, wire_out_ff=None)}), "wire_out_ff is missing"),
    (cases.design(coupling_ff=0.0), "not a positive number"),
    (cases.design(coupling_ff="100"), "not a positive number"),
])
def test_bad_design_fails(tmp_path, design, reason):
    ok, message, _ = run(tmp_path, design=design)
    assert not ok and reason in message, message


def test_command_exit_codes(tmp_path, capsys):
    (tmp_path / "lna_core_c.spice").write_text(cases.netlist())
    (tmp_path / "lna.json").write_text(cases.design())
    assert parasitics.main([str(tmp_path / "lna_core_c.spice"), "--design", str(tmp_path / "lna.json")]) == 0
    (tmp_path / "lna.json").write_text(cases.design(wire_in_ff=40.0))
    assert parasitics.main([str(tmp_path / "lna_core_c.spice"), "--design", str(tmp_path / "lna.json")]) == 1
    assert capsys.readouterr().out.strip().endswith("(+25.0%, tolerance 10% or 0.5 fF)")
