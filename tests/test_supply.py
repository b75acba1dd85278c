import json
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import supply_cases as cases  # noqa: E402
from codtank import engine  # noqa: E402
from codtank.checks import supply  # noqa: E402
from ngspice_deck import ERROR_LINE, netlist, simulate  # noqa: E402
from test_agreement import body, header  # noqa: E402


def run(tmp_path, figures=None, values=None, report=True, design=None):
    folder = cases.write_run(tmp_path / "run", figures, values, report)
    path = cases.write_design(tmp_path / "lna.json", design)
    return supply.check(folder, path, cases.CORNERS)


def scaled(corner, band, mode, factor):
    return cases.measured({(corner, band, mode): cases.ENGINE[corner][band, mode] * factor})


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# A PASSING RUN
def test_measured_run_passes(tmp_path):
    ok, message, lines = run(tmp_path)
    assert ok, message
    assert message.startswith("supply: PASS: currents within 5% of the engine's at 18 settings of 3 corners, "
                              "worst ss_hot 21 hi 4.166 mA against 4.118 mA (+1.2%)"), message
    assert len(lines) == 19
    assert "  ff_cold           24 lo    2.570 mA  2.580 mA     +0.37%" in lines


def test_run_of_signoff_sim_without_report_passes(tmp_path):
    ok, message, _ = run(tmp_path, report=False)
    assert ok, message


# TOLERANCE, JUST INSIDE AND JUST PAST, ON THE HIGH AND THE LOW SIDE
@pytest.mark.parametrize("corner, band, mode", [("tt", "18", "hi"), ("ss_hot", "21", "lo"), ("ff_cold", "24", "hi")])
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edges(tmp_path, corner, band, mode, sign):
    ok, message, _ = run(tmp_path / "inside", scaled(corner, band, mode, 1 + sign * 0.049))
    assert ok, message
    ok, message, _ = run(tmp_path / "past", scaled(corner, band, mode, 1 + sign * 0.051))
    assert not ok
    assert ("supply: FAIL: currents differ from the engine's by more than 5% at 1 of 18 settings, "
            f"worst {corner} {band} {mode} ") in message, message
    assert f"({sign * 5.1:+.1f}%)" in message


def test_halved_current_fails(tmp_path):
    figures = {key: value * 0.56 for key, value in cases.measured().items()}
    ok, message, _ = run(tmp_path, figures)
    assert not ok and "by more than 5% at 18 of 18 settings" in message


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_reported_in_both_orders(tmp_path, order):
    worse, better = ("tt", "18", "hi"), ("ff_cold", "24", "lo")
    if order:
        worse, better = better, worse
    figures = cases.measured({worse: cases.ENGINE[worse[0]][worse[1:]] * 0.8,
                              better: cases.ENGINE[better[0]][better[1:]] * 1.1})
    ok, message, _ = run(tmp_path, figures)
    assert not ok
    assert f"by more than 5% at 2 of 18 settings, worst {' '.join(worse)} " in message, message


# TIES TO SIGNOFF'S OWN ROWS
@pytest.mark.parametrize("mode", ["hi", "lo"])
@pytest.mark.parametrize("top", cases.BANDS)
def test_values_row_is_the_largest_band(tmp_path, mode, top):
    """The band of the largest current comes first, in the middle and last; the row holding the
    second largest or the least band must fail."""
    others = [band for band in cases.BANDS if band != top]
    factors = {top: 1.02, others[0]: 1.0, others[1]: 1.01}
    figures = {(corner, band, kind): value for corner, settings in cases.FLAT.items()
               for (band, kind), value in settings.items()}
    figures.update({("tt", band, mode): cases.FLAT["tt"][band, mode] * factors[band] for band in cases.BANDS})
    ok, message, _ = run(tmp_path / "largest", figures, design=cases.design(cases.FLAT))
    assert ok, message
    for other in others:
        ok, message, _ = run(tmp_path / other, figures, values={("tt", mode): figures["tt", other, mode]},
                             design=cases.design(cases.FLAT))
        assert not ok
        assert f"supply: FAIL: not one run: tt: largest idd_{mode} over the bands" in message, message


@pytest.mark.parametrize("mode", ["hi", "lo"])
@pytest.mark.parametrize("top", cases.CORNERS)
def test_report_is_the_largest_corner(tmp_path, mode, top):
    """The corner of the largest current comes first, in the middle and last; the report holding
    the second largest or the least corner must fail."""
    others = [corner for corner in cases.CORNERS if corner != top]
    factors = {top: 1.02, others[0]: 1.0, others[1]: 1.01}
    figures = {(corner, band, kind): cases.FLAT[corner][band, kind] * factors[corner]
               for corner in cases.CORNERS for band in cases.BANDS for kind in ("hi", "lo")}
    ok, message, _ = run(tmp_path / "largest", figures, design=cases.design(cases.FLAT))
    assert ok, message
    for other in others:
        ok, message, _ = run(tmp_path / other, figures, report={mode: cases.largest(figures, other, mode)},
                             design=cases.design(cases.FLAT))
        assert not ok
        assert f"supply: FAIL: not one run: largest idd_{mode} over the corners " in message, message
        assert "in report.json" in message


def test_values_csv_that_disagrees_fails(tmp_path):
    figures = cases.measured()
    ok, message, lines = run(tmp_path, figures, values={("ss_hot", "hi"): figures["ss_hot", "18", "hi"] * 1.001})
    assert not ok
    assert "ss_hot: largest idd_hi over the bands 4.357 mA in run.log, 4.36136 mA in values.csv" in message, message
    assert len(lines) == 19


def test_report_that_disagrees_fails(tmp_path):
    ok, message, _ = run(tmp_path, report={"lo": 2.5798 * 0.999})
    assert not ok and "largest idd_lo over the corners 2.5798 mA in values.csv, 2.57722 mA in report.json" in message


# MISSING INPUTS
def test_missing_corner_fails(tmp_path):
    folder = cases.write_run(tmp_path / "run", corners=("tt", "ss_hot"))
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and message.startswith("supply: FAIL: cannot read ") and "ff_cold/run.log" in message, message


def test_missing_values_rows_of_a_corner_fail(tmp_path):
    folder = cases.write_run(tmp_path / "run")
    csv = folder / "spec" / "values.csv"
    csv.write_text("".join(line for line in csv.read_text().splitlines(True) if ",ff_cold," not in line))
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and "has no idd_hi row at ff_cold" in message, message


def test_corner_outside_the_configuration_fails(tmp_path):
    folder = cases.write_run(tmp_path / "run")
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), ("tt", "ss_hot"))
    assert not ok and "corners that the configuration does not name: ff_cold" in message, message


@pytest.mark.parametrize("setting", ["idd_18_hi_ma", "idd_21_lo_ma", "idd_24_hi_ma"])
def test_missing_setting_fails(tmp_path, setting):
    folder = cases.write_run(tmp_path / "run")
    log = folder / "spec" / "op" / "ss_hot" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith(setting)))
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and message.endswith(f"ss_hot/run.log has no {setting}"), message


def test_missing_values_csv_fails(tmp_path):
    folder = cases.write_run(tmp_path / "run")
    (folder / "spec" / "values.csv").unlink()
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and "cannot read" in message and "values.csv" in message


def test_report_without_the_figure_fails(tmp_path):
    folder = cases.write_run(tmp_path / "run")
    report = json.loads((folder / "report.json").read_text())
    del report["figures"]["spec.idd_lo"]
    (folder / "report.json").write_text(json.dumps(report))
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and "has no figure spec.idd_lo" in message


def test_missing_prediction_fails(tmp_path):
    data = cases.design()
    del data["predictions"]["ss_hot"]["24"]["idd_lo_ma"]
    ok, message, _ = run(tmp_path, design=data)
    assert not ok and "no prediction of idd_lo_ma at ss_hot, band 24" in message, message
    data = cases.design()
    del data["predictions"]["ff_cold"]
    ok, message, _ = run(tmp_path, design=data)
    assert not ok and "no prediction of idd_hi_ma at ff_cold, band 18" in message, message


def test_missing_design_fails(tmp_path):
    folder = cases.write_run(tmp_path / "run")
    ok, message, _ = supply.check(folder, tmp_path / "none.json", cases.CORNERS)
    assert not ok and "cannot read design" in message


# GARBLED INPUTS
@pytest.mark.parametrize("printed, expected", [
    ("idd_21_hi_ma = 4.16x58e+00", "'4.16x58e+00' is not a number"),
    ("idd_21_hi_ma = nan", "'nan' is not finite"),
    ("idd_21_hi_ma = -inf", "'-inf' is not finite"),
    ("idd_21_hi_ma 4.1658e+00", "unparsed line 'idd_21_hi_ma 4.1658e+00'"),
    ("idd_21_hi_ma = 4.1658e+00 mA", "unparsed line"),
])
def test_garbled_log_line_fails(tmp_path, printed, expected):
    folder = cases.write_run(tmp_path / "run")
    log = folder / "spec" / "op" / "ss_hot" / "run.log"
    replace(log, f"idd_21_hi_ma = {cases.MEASURED['ss_hot']['21', 'hi']:.10e}", printed)
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and expected in message and "ss_hot/run.log:" in message, message


def test_setting_printed_twice_fails(tmp_path):
    folder = cases.write_run(tmp_path / "run")
    log = folder / "spec" / "op" / "tt" / "run.log"
    log.write_text(log.read_text() + "idd_24_lo_ma = 2.4140000000e+00\n")
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and "idd_24_lo_ma printed twice" in message


@pytest.mark.parametrize("old, new, expected", [
    ("idd_hi,tt,5.0692000000,mA", "idd_hi,tt,5.06.92,mA", "'5.06.92' is not a number"),
    ("idd_hi,tt,5.0692000000,mA", "idd_hi,tt,5.0692000000,A", "is in 'A', not mA"),
    ("idd_lo,ff_cold,2.5798000000,mA", "idd_lo,ff_cold,NaN,mA", "'NaN' is not finite"),
])
def test_garbled_values_csv_fails(tmp_path, old, new, expected):
    folder = cases.write_run(tmp_path / "run")
    replace(folder / "spec" / "values.csv", old, new)
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and expected in message, message


def test_values_row_listed_twice_fails(tmp_path):
    folder = cases.write_run(tmp_path / "run")
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write("idd_hi,tt,5.0692000000,mA,layout\n")
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and "idd_hi at tt is listed twice" in message


def test_garbled_report_fails(tmp_path):
    folder = cases.write_run(tmp_path / "run")
    (folder / "report.json").write_text(cases.GARBLED_JSON)
    ok, message, _ = supply.check(folder, cases.write_design(tmp_path / "lna.json"), cases.CORNERS)
    assert not ok and "report" in message and "is garbled" in message, message


def test_garbled_design_fails(tmp_path):
    folder = cases.write_run(tmp_path / "run")
    (tmp_path / "lna.json").write_text(cases.GARBLED_JSON)
    ok, message, _ = supply.check(folder, tmp_path / "lna.json", cases.CORNERS)
    assert not ok and "design" in message and "is garbled" in message, message


@pytest.mark.parametrize("value", [float("nan"), "4.0", True, None])
def test_prediction_that_is_not_a_number_fails(tmp_path, value):
    data = cases.design()
    data["predictions"]["tt"]["21"]["idd_hi_ma"] = value
    ok, message, _ = run(tmp_path, design=data)
    assert not ok and "idd_hi_ma at tt, band 21 is not" in message, message


# CORNERS OF THE CONFIGURATION
def test_corners_of_the_project_configurations():
    assert supply.read_corners(ROOT / "signoff" / "lna.toml", ROOT) == ["tt", "ss_hot", "ff_cold"]
    assert supply.read_corners(ROOT / "signoff" / "crossings.toml", ROOT) == [
        "tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_low", "ff_hot_high", "ss_passives_low", "ff_passives_high"]


def test_corners_through_an_include():
    assert supply.read_corners(ROOT / "tests" / "cases" / "supply_crossings.toml", ROOT) == [
        "tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_high"]


def test_garbled_configuration_fails():
    with pytest.raises(supply.SupplyError, match="is garbled"):
        supply.read_corners(ROOT / "tests" / "cases" / "supply_garbled.toml", ROOT)


def test_missing_include_fails(tmp_path):
    config = tmp_path / "lna.toml"
    config.write_text('include = "signoff/none.toml"\n')
    with pytest.raises(supply.SupplyError, match="cannot read configuration"):
        supply.read_corners(config, tmp_path)


def test_configuration_without_corners_fails(tmp_path):
    config = tmp_path / "lna.toml"
    config.write_text('name = "lna"\n')
    with pytest.raises(supply.SupplyError, match="names no corner"):
        supply.read_corners(config, tmp_path)


# COMMAND
def test_command_exit_codes(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = cases.write_run(tmp_path / "run")
    design = cases.write_design(tmp_path / "lna.json")
    assert supply.main([str(folder), "--config", "signoff/lna.toml", "--design", str(design)]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("supply: PASS: currents within 5% of the engine's at 18 settings")
    cases.write_run(folder, scaled("tt", "18", "hi", 0.5))
    assert supply.main([str(folder), "--config", "signoff/lna.toml", "--design", str(design)]) == 1
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("supply: FAIL: currents differ from the engine's by more than 5% at 1 of 18 settings")
    assert supply.main([str(folder), "--config", "signoff/none.toml", "--design", str(design)]) == 1
    assert capsys.readouterr().out.strip().startswith("supply: FAIL: cannot read configuration")


# THE REPORTED CURRENT AGAINST A SECOND SIMULATION
# The op bench runs on the schematic of lna at tt as its own deck, and the check reads the
# figure from its run.log. A DC deck of the same block then gives the current of each branch
# from the supply: the block's own pin and the two tank inductors, which carry M1.
def branch_deck(corner, ltank):
    rtank = 2 * math.pi * 2.1e9 * ltank / corner.stated["tank_q"]
    controls = [f"V{pin} {pin} 0 0" for pin in ("band0", "band1", "trim0", "trim1", "trim2", "trim3", "lg", "att")]
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Vblock vdd vdd_block 0", "Vtank_p vdd tank_p 0", "Vtank_n vdd tank_n 0",
        f"RTP tank_p out_p {rtank:.6g}", f"RTN tank_n out_n {rtank:.6g}",
        "RDP in_p 0 {choke_rdc_ohm}", "RDN in_n 0 {choke_rdc_ohm}", *controls,
        "x1 in_p in_n band0 band1 trim0 trim1 trim2 trim3 lg att out_p out_n vdd_block 0 lna",
        ".control", "op", "let block_ma = i(Vblock)*1000", "let tank_p_ma = i(Vtank_p)*1000",
        "let tank_n_ma = i(Vtank_n)*1000", "print block_ma tank_p_ma tank_n_ma", ".endc", ".end"])


def printed(result, folder):
    errors = [line for line in (result.stdout + result.stderr).splitlines() if ERROR_LINE.search(line)]
    assert result.returncode == 0 and not errors, f"ngspice failed in {folder}: {errors[-4:]}"
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_reported_current_against_the_branches_of_a_second_simulation(tmp_path):
    corner = engine.read_corners()["tt"]
    bench = netlist("tb_lna_op")
    ltank = float(re.search(r"\bltank=([0-9.]+)n\b", bench).group(1)) * 1e-9

    run_folder = tmp_path / "run"
    log = run_folder / "spec" / "op" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    result = simulate(header(corner, "typ") + netlist("lna") + "\n" + body(bench), tmp_path / "bench")
    figures = printed(result, tmp_path / "bench")
    log.write_text(result.stdout)
    (run_folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"idd_hi,tt,{figures['idd_hi_ma']:.10f},mA,schematic\nidd_lo,tt,{figures['idd_lo_ma']:.10f},mA,schematic\n")
    ok, message, lines = supply.check(run_folder, ROOT / "build" / "design" / "lna.json", ["tt"])
    assert ok, message
    row = next(line for line in lines if line.split()[:3] == ["tt", "18", "hi"])
    reported = float(row.split()[5])

    branches = printed(simulate(header(corner, "typ") + netlist("lna") + "\n" + branch_deck(corner, ltank),
                                tmp_path / "branches"), tmp_path / "branches")
    by_hand = branches["block_ma"] + branches["tank_p_ma"] + branches["tank_n_ma"]
    assert reported == pytest.approx(by_hand, rel=2e-4), (reported, branches)
    # the tank inductors carry M1, most of the current
    assert branches["tank_p_ma"] == pytest.approx(branches["tank_n_ma"], rel=1e-3)
    assert 2 * branches["tank_p_ma"] > 0.8 * by_hand
