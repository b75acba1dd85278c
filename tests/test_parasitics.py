import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import parasitics_cases as cases  # noqa: E402
from codtank.checks import parasitics  # noqa: E402


@pytest.fixture(autouse=True)
def engine_model(monkeypatch):
    """Sets the engine's layout constants to the cases' model, changed by the keywords given."""
    def apply(**changes):
        for name, value in cases.constants(**changes).items():
            monkeypatch.setattr(parasitics.tank, name, value)
    apply()
    return apply


def run(tmp_path, netlist=None, design=None, resistive=None):
    """The check on a synthetic extraction, which serves as both its C and its RC netlist."""
    netlist_path = tmp_path / "lna_core_c.spice"
    design_path = tmp_path / "lna.json"
    rc_path = tmp_path / "lna_core.spice"
    netlist_path.write_text(cases.netlist() if netlist is None else netlist)
    design_path.write_text(cases.design() if design is None else design)
    rc_path.write_text(netlist_path.read_text() if resistive is None else resistive)
    return parasitics.check(netlist_path, design_path, rc_path)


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
def test_tolerance_edges(tmp_path, engine_model, key, modelled, ok):
    scale = cases.MODEL[key] / 100.0
    engine_model(**{key: modelled * scale})
    result, message, _ = run(tmp_path)
    assert result is ok, message


# Below 5 fF the 0.5 fF floor is the tolerance
@pytest.mark.parametrize("key", ["cross_ff", "inputs_ff", "outputs_ff"])
@pytest.mark.parametrize("offset, ok", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_floor_edges(tmp_path, engine_model, key, offset, ok):
    engine_model(**{key: cases.MODEL[key] + offset})
    result, message, _ = run(tmp_path)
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
    ok, message, _ = parasitics.check(tmp_path / "none.spice", tmp_path / "none.json", tmp_path / "none_rc.spice")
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
    ("[]", "not an object"),
    (json.dumps({}), "no sizes.m1_width_per_side_um"),
    (json.dumps({"sizes": {}}), "no sizes.m1_width_per_side_um"),
    (cases.design(width=0.0), "not a positive number"),
    (cases.design(width="100"), "not a positive number"),
])
def test_bad_design_fails(tmp_path, design, reason):
    ok, message, _ = run(tmp_path, design=design)
    assert not ok and reason in message, message


# THE MODEL IS THE ENGINE'S, AT THE FILE'S WIDTH
def test_model_scales_with_the_width(tmp_path):
    # the coupling grows with M1; at half the width the model gives 50 fF against 100 fF extracted
    ok, message, _ = run(tmp_path, design=cases.design(width=50.0))
    assert not ok and "coupling 100.00 fF against the model's 50.00 fF" in message, message


def test_model_equals_the_engine_constants_by_hand(tmp_path, monkeypatch):
    monkeypatch.undo()
    (tmp_path / "lna.json").write_text(cases.design(width=100.0))
    model = parasitics.read_model(tmp_path / "lna.json")
    # (0.1305 + 0.0109) fF/um, 6.62 + 0.0614 fF/um and 11.35 + 0.0449 fF/um, at 100 um
    assert model["coupling_ff"] == pytest.approx(14.14e-15, rel=1e-9)
    assert model["wire_in_ff"] == pytest.approx(12.76e-15, rel=1e-9)
    assert model["wire_out_ff"] == pytest.approx(15.84e-15, rel=1e-9)
    assert model["cross_ff"] == pytest.approx(1.03e-15, rel=1e-9)


def test_command_exit_codes(tmp_path, engine_model, capsys):
    (tmp_path / "lna_core_c.spice").write_text(cases.netlist())
    (tmp_path / "lna.json").write_text(cases.design())
    arguments = [str(tmp_path / "lna_core_c.spice"), "--rc", str(tmp_path / "lna_core_c.spice"),
                 "--design", str(tmp_path / "lna.json")]
    assert parasitics.main(arguments) == 0
    engine_model(wire_in_ff=40.0)
    assert parasitics.main(arguments) == 1
    assert capsys.readouterr().out.strip().endswith("(+25.0%, tolerance 10% or 0.5 fF)")


# SERIES RESISTANCE AND OUTPUT WIRING BUDGETS
def test_series_resistance_equals_the_hand_sum(tmp_path):
    path = tmp_path / "lna_core.spice"
    path.write_text(cases.netlist(p={"series": (0.1, 0.3, 0.6)}))
    netlist = parasitics.extraction.read(path, "lna_core")
    # 0.1 ohm, then 0.3 and 0.6 ohm in parallel; the M2 drain's 0.01 ohm branch carries nothing
    assert parasitics.series_resistance(netlist, "in_p") == pytest.approx(0.1 + 0.3 * 0.6 / 0.9, rel=1e-9)
    assert parasitics.series_resistance(netlist, "in_n") == pytest.approx(0.4, rel=1e-9)


def test_output_wiring_equals_the_hand_sum(tmp_path):
    path = tmp_path / "lna_core.spice"
    path.write_text(cases.netlist())
    figures = parasitics.budgets(*(2 * [parasitics.extraction.read(path, "lna_core")]))
    # to vss and vg1, from the other input and to the other output; not the 100 fF to its own input
    assert figures["p"]["wiring_out_ff"] == pytest.approx((35.0 + 15.0 + 2.0 + 3.0) * 1e-15, rel=1e-9)
    assert figures["p"]["coupling_ff"] == pytest.approx(100e-15, rel=1e-9)


@pytest.mark.parametrize("last, ok", [(1.18, True), (1.22, False)])
def test_series_limit_edges(tmp_path, last, ok):
    # 0.2 ohm, then 0.4 and last in parallel: 0.4985 and 0.5012 ohm
    result, message, _ = run(tmp_path, netlist=cases.netlist(n={"series": (0.2, 0.4, last)}))
    assert result is ok, message
    if not ok:
        assert "n series 0.501 ohm above 0.5 ohm" in message


@pytest.mark.parametrize("extra, ok", [(94.9, True), (95.1, False)])
def test_wiring_limit_edges(tmp_path, engine_model, extra, ok):
    # 55 fF of wiring, and extra to vss; the model's wire_out moves with it, so only the budget judges
    netlist = cases.netlist(p={"out_vss": 35.0 + extra})
    engine_model(wire_out_ff=50.0 + extra)
    result, message, _ = run(tmp_path, netlist=netlist)
    if ok:
        assert "wiring_out" not in message, message
    else:
        assert not result and "p wiring_out 150.100 fF above 150 fF" in message, message


@pytest.mark.parametrize("worse", ["p", "n"])
def test_worse_side_of_each_budget_is_named(tmp_path, engine_model, worse):
    other = "n" if worse == "p" else "p"
    netlist = cases.netlist(**{worse: {"series": (0.3, 0.5, 0.5), "out_vss": 140.0},
                               other: {"series": (0.28, 0.5, 0.5), "out_vss": 130.0}})
    engine_model(wire_out_ff=150.0)
    ok, message, _ = run(tmp_path, netlist=netlist)
    assert not ok
    assert f"{worse} series 0.550 ohm above 0.5 ohm" in message, message
    assert f"{worse} wiring_out 160.000 fF above 150 fF" in message, message


def test_capacitance_only_netlist_fails_for_resistance(tmp_path):
    capacitive = "\n".join(line for line in cases.netlist().splitlines() if not line.startswith("R"))
    ok, message, _ = run(tmp_path, resistive=capacitive)
    assert not ok and "RC extraction is needed" in message, message


def test_garbled_rc_netlist_fails(tmp_path):
    ok, message, _ = run(tmp_path, resistive=cases.netlist().replace(" 0.3\n", " three\n"))
    assert not ok and "not a number" in message, message


def test_missing_rc_netlist_fails(tmp_path):
    (tmp_path / "lna_core_c.spice").write_text(cases.netlist())
    (tmp_path / "lna.json").write_text(cases.design())
    ok, message, _ = parasitics.check(tmp_path / "lna_core_c.spice", tmp_path / "lna.json", tmp_path / "none.spice")
    assert not ok and message.startswith("parasitics: FAIL: ")


def test_input_without_m1_fails(tmp_path):
    netlist = cases.netlist().replace("vg1 in_p.t5", "gate_p in_p.t5").replace("vg1b out_p.t3", "gate_p out_p.t3")
    ok, message, _ = run(tmp_path, resistive=netlist)
    assert not ok and "no M1 device has its source on in_p" in message, message


def test_source_cut_from_the_pin_fails(tmp_path):
    netlist = cases.netlist().replace("Rp3 in_p.n1 in_p.t5", "Rp3 in_p.t8 in_p.t5").replace(
        "Rp4 in_p.n1 in_p.t6", "Rp4 in_p.t8 in_p.t6")
    ok, message, _ = run(tmp_path, resistive=netlist)
    assert not ok and "do not join its pin" in message, message


# BANK PLATES OF THE FULL BLOCK
def bank_netlist(p_ground=5.0, n_ground=5.0, across=3.0, own=1.0):
    return "\n".join([
        "* synthetic extraction of a bank bit",
        ".subckt lna in_p in_n out_p out_n vss",
        "XC1 out_p plate_p cap_cmim w=16u l=16u",
        "XC2 out_n plate_n cap_cmim w=16u l=16u",
        "XC3 out_p gate_p cap_cmim w=16.3u l=16.3u",
        "XS1 plate_p bank plate_n vss sg13_lv_nmos w=60u l=0.13u",
        f"C1 plate_p vss {p_ground}f", f"C2 plate_n vss {n_ground}f", f"C3 plate_p plate_n {across}f",
        f"C4 plate_p out_p {own}f", f"C5 plate_n out_n {own}f",
        ".ends", ".end"]) + "\n"


def bank_design():
    return {"sizes": {"m1_width_per_side_um": cases.WIDTH}, "schematic": {"lna_banks": {"CB_LOW_p": {"w": 16e-6, "l": 16e-6}}},
            "block": {"drawn_ff": {"LOW": 400.0}}}


def read_bank(tmp_path, netlist, design):
    (tmp_path / "lna_c.spice").write_text(netlist)
    (tmp_path / "lna.json").write_text(json.dumps(design))
    model, capacitors = parasitics.read_banks(tmp_path / "lna.json")
    return model, capacitors, parasitics.extraction.read(tmp_path / "lna_c.spice", "lna")


def test_plate_equals_the_hand_sum(tmp_path):
    model, capacitors, netlist = read_bank(tmp_path, bank_netlist(), bank_design())
    figures = parasitics.plates(netlist, capacitors)
    # to vss, and the other plate twice; not the coupling to its own output
    assert figures["LOW", "p"] == pytest.approx((5.0 + 2 * 3.0) * 1e-15, rel=1e-9)
    assert figures["LOW", "n"] == pytest.approx((5.0 + 2 * 3.0) * 1e-15, rel=1e-9)


@pytest.mark.parametrize("ground, ok", [(6.1, True), (6.3, False)])
def test_plate_tolerance_edges(tmp_path, ground, ok):
    # the model gives 3 + 0.02 * 400 = 11 fF; 11 * 1.1 = 12.1 fF is the edge
    model, capacitors, netlist = read_bank(tmp_path, bank_netlist(p_ground=ground), bank_design())
    _, failures = parasitics.judge_plates(parasitics.plates(netlist, capacitors), model, capacitors)
    assert (not failures) is ok, failures


@pytest.mark.parametrize("worse", ["p", "n"])
def test_worse_plate_is_named(tmp_path, worse):
    grounds = {"p_ground": 5.0, "n_ground": 5.0, f"{worse}_ground": 7.0}
    model, capacitors, netlist = read_bank(tmp_path, bank_netlist(**grounds), bank_design())
    _, failures = parasitics.judge_plates(parasitics.plates(netlist, capacitors), model, capacitors)
    assert failures == [f"{worse} plate LOW 13.00 fF against the model's 11.00 fF"]


def test_bit_without_its_mirror_fails(tmp_path):
    netlist = bank_netlist().replace("XC2 out_n plate_n cap_cmim w=16u", "XC2 out_n plate_n cap_cmim w=15u")
    _, capacitors, extracted = read_bank(tmp_path, netlist, bank_design())
    with pytest.raises(parasitics.ParasiticsError, match="no pair of bank capacitors of bit LOW"):
        parasitics.plates(extracted, capacitors)


@pytest.mark.parametrize("design, reason", [
    ({"sizes": {"m1_width_per_side_um": cases.WIDTH}}, "no bank capacitors"),
    (dict(bank_design(), block={}), "no bank capacitors"),
    (dict(bank_design(), schematic={"lna_banks": {}}), "no bank capacitors"),
])
def test_bad_bank_design_fails(tmp_path, design, reason):
    (tmp_path / "lna.json").write_text(json.dumps(design))
    with pytest.raises(parasitics.ParasiticsError, match=reason):
        parasitics.read_banks(tmp_path / "lna.json")
