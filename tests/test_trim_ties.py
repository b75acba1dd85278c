import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
sys.path.insert(0, str(ROOT / "tests"))

import trim_ties as study  # noqa: E402
from ngspice_deck import netlist, simulate  # noqa: E402
from test_benches_lna import CORNER, tie_block, without_subcircuits  # noqa: E402

TIE = 1e-3


def log_lines():
    """Every band and kind, code c at gain 1 + c/100."""
    return [f"{kind}_{band}_code_{code} = {1.0 + code / 100:.12e}"
            for kind in ("gain", "gain_alter") for band in study.BANDS for code in study.CODES]


def write_log(folder, lines, corner="tt"):
    path = folder / "spec" / study.BENCH / corner / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(["Circuit: trim", *lines, "ngspice done"]) + "\n")
    return folder


# STUDY DECK
def test_deck_replaces_the_one_control_block():
    deck = study.study_deck("* title\nR1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert deck == f"* title\nR1 a 0 1\n{study.CONTROL}\n.end\n"


@pytest.mark.parametrize("text", ["* title\nR1 a 0 1\n.end\n", "* title\n.control\nop\n.endc\n.control\nop\n.endc\n"])
def test_deck_without_one_control_block_fails(text):
    with pytest.raises(study.StudyError, match="control blocks"):
        study.study_deck(text)


def test_deck_prints_every_code_on_a_stand_in(tmp_path):
    """Codes 5 and 6 carry gains 1.25 and 1.5 on the stand-in block of the bench tests, every other code 0.5."""
    text = study.study_deck(without_subcircuits(netlist("tb_lna_sp")))
    result = simulate("\n".join(["* trim gains on a stand-in", CORNER, tie_block(1.25, 1.5), text]), tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    output = tmp_path / "spec" / study.BENCH / "tt"
    output.mkdir(parents=True)
    (output / "run.log").write_text(result.stdout)
    gains = study.gains_of(tmp_path, "tt")
    for kind in ("gain", "gain_alter"):
        for band in study.BANDS:
            values = gains[kind, band]
            assert values[6] / values[5] == pytest.approx(1.2, rel=1e-9)
            assert values[5] / values[0] == pytest.approx(2.5, rel=1e-9)
            assert len({values[code] for code in study.CODES if code not in (5, 6)}) == 1


# RUN LOGS
def test_log_gives_every_gain(tmp_path):
    gains = study.gains_of(write_log(tmp_path, log_lines()), "tt")
    assert set(gains) == {(kind, band) for kind in ("gain", "gain_alter") for band in study.BANDS}
    assert gains["gain_alter", "24"][15] == pytest.approx(1.15)


def test_missing_log_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.gains_of(tmp_path, "tt")


@pytest.mark.parametrize("change, match", [
    (lambda lines: [line for line in lines if not line.startswith("gain_21_code_7 ")], "gain of band 21 lacks"),
    (lambda lines: [line.replace("1.070000000000e+00", "nan") for line in lines], "lacks"),
    (lambda lines: [line.replace("1.070000000000e+00", "1.07x") for line in lines], "lacks"),
    (lambda lines: lines + ["gain_18_code_3 = 1.0"], "printed twice"),
    (lambda lines: [line.replace("gain_alter_24_code_0 = 1.0", "gain_alter_24_code_0 = 0.0") for line in lines],
     "not positive"),
])
def test_garbled_log_fails(tmp_path, change, match):
    with pytest.raises(study.StudyError, match=match):
        study.gains_of(write_log(tmp_path, change(log_lines())), "tt")


# FIGURES
@pytest.mark.parametrize("values", [[1.0, 1.0 + 3e-5, 1.0 + 1e-5], [1.0 + 3e-5, 1.0 + 1e-5, 1.0]])
def test_spread_both_orders(values):
    assert study.spread(values) == pytest.approx(3e-5, rel=1e-6)


@pytest.mark.parametrize("gains", [{3: 2.0, 4: 2.02, 5: 1.0}, {3: 2.02, 4: 2.0, 5: 1.0}])
def test_gap_of_the_two_leading_codes_both_orders(gains):
    assert study.gap(gains) == pytest.approx(0.01)


@pytest.mark.parametrize("ratio, distance", [(1 + 0.99 * TIE, 0.01 * TIE), (1 + 1.01 * TIE, 0.01 * TIE)])
def test_nearest_decision_just_inside_and_past_the_tie(ratio, distance):
    assert study.nearest_decision({3: 1.0, 4: ratio, 5: 0.5}, TIE) == pytest.approx(distance, rel=1e-3)
    assert study.nearest_decision({3: ratio, 4: 1.0, 5: 0.5}, TIE) == pytest.approx(1 - 1 / (ratio * (1 + TIE)),
                                                                                    rel=1e-6)


# NETLISTS
FIRST = """* lna
X0 in_p__label1xt3 vg1 out_p vss sg13_lv_nmos w=5u l=0.15u
X1 in_p__label1xt4 vg1 out_p vss sg13_lv_nmos w=5u l=0.15u
Rw0 in_p in_p__label1xt3 10.5
Rw1 in_p in_p__label1xt4 20.5
Cw0 in_p__label1xt3 vss 1e-16
"""


def compare(tmp_path, other):
    (tmp_path / "one.spice").write_text(FIRST)
    (tmp_path / "two.spice").write_text(other)
    return study.compare(tmp_path / "one.spice", tmp_path / "two.spice")


def test_same_extraction(tmp_path):
    found = compare(tmp_path, FIRST)
    assert found["identical"] and found["same_values_by_net"] and found["devices_same"]
    assert found["values_by_name"] == 0 and not found["moved"]


def test_terminal_on_another_node_and_values_under_other_names(tmp_path):
    other = FIRST.replace("X0 in_p__label1xt3", "X0 in_p__label1xt9").replace("10.5", "@").replace("20.5", "10.5")
    found = compare(tmp_path, other.replace("@", "20.5"))
    assert not found["identical"] and found["same_values_by_net"] and found["devices_same"]
    assert found["values_by_name"] == 2 and found["moved"] == {"in_p": 1}


def test_other_value_on_a_net(tmp_path):
    found = compare(tmp_path, FIRST.replace("20.5", "20.6"))
    assert not found["same_values_by_net"]


def test_other_element_names_fail(tmp_path):
    with pytest.raises(study.StudyError, match="other element names"):
        compare(tmp_path, FIRST.replace("Rw1 ", "Rw2 "))


# REPORT
def results_with_a_tie(ratios):
    """Every band a peak at code 6 but the 1.8 GHz band at ff_cold, where codes 10 and 11 lie each ratio apart."""
    results = {}
    for run, ratio in enumerate(ratios, start=1):
        for corner in study.CORNERS:
            gains = {}
            for band in study.BANDS:
                values = {code: 1.0 / (1 + abs(code - 6)) for code in study.CODES}
                if corner == "ff_cold" and band == "18":
                    values = {code: 0.5 for code in study.CODES} | {10: 1.0, 11: ratio}
                gains["gain", band] = values
                gains["gain_alter", band] = dict(values)
            results[run, corner] = gains
    return results


def test_report_shows_the_old_rule_flip_and_the_tie_holding():
    moved = {"identical": False, "values_by_name": 3, "same_values_by_net": True, "devices_same": True,
             "moved": {"in_p": 2}, "count": 5}
    keys = [(run, corner) for run in (1, 2) for corner in study.CORNERS][1:]
    comparisons = {f"run {run} {corner}": moved for run, corner in keys}
    text = study.report(results_with_a_tie([1 + 2e-6, 1 - 2e-6]), comparisons, TIE, "--runs 2", "abc1234")
    row = next(line for line in text.splitlines() if line.startswith("ff_cold  18"))
    assert row.split()[7:9] == ["11,10", "10,10,10,10"]
    assert "tie 0.001" in text and "commit abc1234" in text
    assert "device terminals on another node of their net: in_p 2 to 2" in text
