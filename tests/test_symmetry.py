import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import symmetry_cases as cases  # noqa: E402
from codtank.checks import extraction, symmetry  # noqa: E402


def run(tmp_path, text):
    path = tmp_path / "lna_core_c.spice"
    path.write_text(text)
    return symmetry.check(path)


def other(side):
    return "n" if side == "p" else "p"


def test_balanced_cell_passes(tmp_path):
    ok, message, lines = run(tmp_path, cases.netlist())
    assert ok, message
    assert message.startswith("symmetry: PASS: 24 p/n items")
    assert len(lines) == 24


def test_sum_against_a_hand_sum(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(".subckt lna_core in_p out_p vss\nC1 in_p out_p 3f\nC2 in_p.n4 out_p.t1 2f\n.ends\n")
    netlist = extraction.read(path, "lna_core")
    assert netlist.coupling("in_p", "out_p") == pytest.approx(5e-15, rel=1e-12)
    assert netlist.total("in_p") == pytest.approx(5e-15, rel=1e-12)


# EACH TOLERANCE, JUST INSIDE AND JUST PAST, THE LARGER SIDE P AND THEN N
# The extra capacitance is taken from the same net's coupling to net1, which no rule names, so
# that only the item under test moves; a pair with net1 itself moves that net's total alone.
CASES = [
    # total of in, 98.5 fF: 2 % is below the 2 fF floor
    ("total in_p/in_n", ("in_p", "net1"), 1.95, 2.05),
    # total of out, 101 fF: 2 % of the larger side, above the floor
    ("total out_p/out_n", ("out_p", "net1"), 2.05, 2.08),
    # in to vg1b, 13 fF: 10 % is below the 2 fF floor
    ("in_p/in_n to vg1b", ("in_p", "vg1b"), 1.95, 2.05),
    # same-side out to in, 60 fF: the smaller of 0.5 fF and 1 %
    ("in_p-out_p/in_n-out_n", ("in_p", "out_p"), 0.49, 0.51),
    # cross-side out to in, 1 fF: 1 % of the larger side
    ("in_p-out_n/in_n-out_p", ("in_p", "out_n"), 0.0099, 0.0103),
    # M2 gate to the opposite input, 0.9 fF: 1 % of the larger side
    ("in_p-gate_n/in_n-gate_p", ("in_n", "gate_p"), 0.0089, 0.0093),
]


def shifted(side, pair, extra, base=None):
    """The cell with extra fF on one side's pair, taken from that side's coupling to net1."""
    values = dict(base or {})
    key = pair if side == "p" else cases.mirrored(*pair)
    values[key] = values.get(key, cases.BALANCED.get(pair, 0.0)) + extra
    if "net1" not in pair:
        donor = (key[0], "net1") if key[0] in ("in_p", "in_n", "out_p", "out_n") else (key[1], "net1")
        values[donor] = values.get(donor, cases.BALANCED[cases.mirrored(*donor)] if donor not in cases.BALANCED
                                   else cases.BALANCED[donor]) - extra
    return cases.netlist(**{side: values})


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("what, pair, inside, past", CASES)
def test_tolerance_edges(tmp_path, side, what, pair, inside, past):
    ok, message, _ = run(tmp_path, shifted(side, pair, inside))
    assert ok, message
    ok, message, _ = run(tmp_path, shifted(side, pair, past))
    assert not ok
    assert f"1 of 24 p/n items differ, worst {what} " in message, message


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("extra, ok", [(2.95, True), (3.4, False)])
def test_shared_tolerance_above_its_floor(tmp_path, side, extra, ok):
    # in to vss raised to 30 fF on both sides: 10 % of the larger side, above the 2 fF floor
    base = {("in_p", "vss"): 30.0, ("in_n", "vss"): 30.0}
    result, message, _ = run(tmp_path, shifted(side, ("in_p", "vss"), extra, base))
    assert result is ok, message


def test_worst_item_is_reported_in_both_orders(tmp_path):
    for side in ("p", "n"):
        key = ("in_p", "out_p") if side == "p" else ("in_n", "out_n")
        ok, message, _ = run(tmp_path, shifted(side, ("in_p", "out_p"), 1.0))
        assert not ok
        expected = "p 61.000 fF, n 60.000 fF" if side == "p" else "p 60.000 fF, n 61.000 fF"
        assert "worst in_p-out_p/in_n-out_n " + expected in message, message


def test_small_same_side_imbalance_with_totals_inside_fails(tmp_path):
    # 0.6 fF more from out_p to in_p keeps every total within 2 %, and must still fail
    ok, message, lines = run(tmp_path, shifted("p", ("in_p", "out_p"), 0.6))
    assert not ok
    assert "1 of 24 p/n items differ" in message
    assert "in_p-out_p/in_n-out_n" in message


# INPUTS THAT MUST FAIL
def test_net_missing_on_one_side_fails(tmp_path):
    ok, message, _ = run(tmp_path, cases.netlist(drop=("out_n",)))
    assert not ok and "out_n has no capacitance" in message
    text = cases.netlist(drop=("out_n",)).replace(" out_n ", " ")
    ok, message, _ = run(tmp_path, text)
    assert not ok and "no net out_n" in message


def test_gate_net_not_found_fails(tmp_path):
    text = cases.netlist().replace("X2 vdd a_30_20# in_p vdd sg13_lv_pmos", "X2 vdd a_30_20# vdd vdd sg13_lv_pmos")
    ok, message, _ = run(tmp_path, text)
    assert not ok and "gate_n: 0 distinct" in message


def test_missing_netlist_fails(tmp_path):
    ok, message, _ = symmetry.check(tmp_path / "none.spice")
    assert not ok and message.startswith("symmetry: FAIL: cannot read")


def test_garbled_netlist_fails(tmp_path):
    ok, message, _ = run(tmp_path, cases.netlist().replace("60.0f", "60.0xf", 1))
    assert not ok and "not a number" in message


def test_command_exit_codes(tmp_path, capsys):
    path = tmp_path / "lna_core_c.spice"
    path.write_text(cases.netlist())
    assert symmetry.main([str(path)]) == 0
    path.write_text(shifted("n", ("in_p", "out_p"), 2.0))
    assert symmetry.main([str(path)]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("symmetry: FAIL: 1 of 24")
