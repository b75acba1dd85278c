import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
sys.path.insert(0, str(ROOT / "tests"))

import layout_increments as study  # noqa: E402
from codtank import engine  # noqa: E402
from ngspice_deck import netlist, run_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"


def row(setting, difference):
    """A row whose engine increment lies difference above an increment of 1 dB on the benches."""
    return study.judge(setting, extracted=-15.0, schematic=-16.0, with_layout=-14.0 + difference,
                       without_layout=-15.0)


def figures(value=-12.0):
    return {setting: value for setting in study.SETTINGS}


# TOLERANCES
@pytest.mark.parametrize("setting, limit", [("s11_21_hi", 1.0), ("gain_18_lo", 0.5), ("step_24", 0.5),
                                            ("nf_24_hi", 0.1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edges(setting, limit, sign):
    assert row(setting, sign * (limit - 0.005)).within
    assert not row(setting, sign * (limit + 0.005)).within


def test_every_setting_has_its_tolerance():
    kinds = {setting: study.tolerance(setting) for setting in study.SETTINGS}
    assert len(kinds) == 17
    assert {value for key, value in kinds.items() if key.startswith("s11")} == {1.0}
    assert {value for key, value in kinds.items() if key.startswith(("gain", "step"))} == {0.5}
    assert sorted(key for key, value in kinds.items() if value == 0.1) == ["nf_21_hi", "nf_24_hi"]


def test_unknown_kind_of_figure_fails():
    with pytest.raises(ValueError, match="no tolerance"):
        study.judge("iip3_21_hi", -5.0, -5.0, -5.0, -5.0)


# LISTED MISSES
def test_unlisted_miss_and_listed_pass_are_reported():
    inside, outside = row("s11_18_hi", 0.5), row("nf_21_hi", 0.2)
    assert study.unexpected([inside, outside], {"nf_21_hi": "cause"}) == []
    assert study.unexpected([inside, outside], {}) == ["nf_21_hi is outside its tolerance and not a listed miss"]
    assert study.unexpected([inside, outside], {"s11_18_hi": "cause", "nf_21_hi": "cause"}) == \
        ["s11_18_hi is a listed miss but within its tolerance"]
    assert [study.result(item, {"nf_21_hi": "cause"}) for item in (inside, outside)] == ["within", "outside, listed"]
    assert study.result(outside, {}) == "outside"


def test_every_listed_miss_is_a_setting():
    assert set(study.MISSES) <= set(study.SETTINGS)


# MISSING AND GARBLED FIGURES
@pytest.mark.parametrize("source", ["extracted", "schematic", "with_layout", "without_layout"])
def test_missing_figure_fails(source):
    sets = {name: figures() for name in ("extracted", "schematic", "with_layout", "without_layout")}
    del sets[source]["nf_24_hi"]
    with pytest.raises(ValueError, match="nf_24_hi"):
        study.compare(**sets)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "-12.0", True])
def test_garbled_figure_fails(value):
    with pytest.raises(ValueError, match="missing or not a number"):
        study.judge("s11_18_lo", value, -12.0, -12.0, -12.0)


def test_equal_figures_give_zero_increments():
    rows = study.compare(figures(), figures(), figures(), figures())
    assert [item.setting for item in rows] == study.SETTINGS
    assert all(item.within and item.difference == 0 for item in rows)


# SIGN OF THE INCREMENTS
def test_sign_against_a_hand_difference():
    # s11_21_hi at trim code 6 and tt, as the sp bench printed it on the extracted lna and on its schematic in the
    # study's run on commit 9c09381, and the engine with and without its layout model at that code
    item = study.judge("s11_21_hi", extracted=-16.24085, schematic=-11.8877, with_layout=-15.28391,
                       without_layout=-11.88038)
    assert item.simulated == pytest.approx(-4.35315, abs=1e-9)
    assert item.predicted == pytest.approx(-3.40353, abs=1e-9)
    assert item.difference == pytest.approx(0.94962, abs=1e-9)
    text = study.table([item], {"21": 6}, "hand case")
    cells = ["s11_21_hi", "−11.89", "−16.24", "−4.35", "−11.88", "−15.28", "−3.40", "+0.95", "1", "within"]
    assert "\n".join(f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)) in text, text


# HELD TRIM CODE
@pytest.mark.parametrize("bench, bands", [("tb_lna_sp", study.BANDS), ("tb_lna_noise", study.NOISE_BANDS)])
def test_held_code_replaces_the_search(bench, bands):
    codes = {band: 3 + index for index, band in enumerate(bands)}
    text = study.held(netlist(bench), codes)
    assert "while const.code < 16" not in text
    for band, code in codes.items():
        assert f"  if $band = {band}\n    let const.best_code = {code}\n  end\n" in text
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert "print trim_{$band}" in text


def test_held_code_needs_every_band():
    with pytest.raises(ValueError, match="24 band"):
        study.held(netlist("tb_lna_sp"), {"18": 6, "21": 6})


@pytest.mark.parametrize("code", [16, -1, 6.5])
def test_held_code_outside_the_trim_fails(code):
    with pytest.raises(ValueError, match="not a code"):
        study.held(netlist("tb_lna_noise"), {"21": 6, "24": code})


def test_bench_without_a_search_fails():
    text = netlist("tb_lna_noise").replace("while const.code < 16", "while const.code < 8")
    with pytest.raises(ValueError, match="no single trim search"):
        study.held(text, {"21": 6, "24": 6})


@pytest.mark.parametrize("printed", [{"trim_21": 6.0}, {"trim_21": 6.0, "trim_24": 6.5},
                                     {"trim_21": 6.0, "trim_24": 16.0}, {"trim_21": 6.0, "trim_24": math.nan}])
def test_printed_code_missing_or_garbled_fails(printed):
    with pytest.raises(ValueError, match="24 band"):
        study.codes_of(printed, study.NOISE_BANDS)


def test_held_code_reaches_the_run(tmp_path):
    corner = engine.read_corners()["tt"]
    codes = {"21": 3, "24": 9}
    deck = study.block_deck(study.held(netlist("tb_lna_noise"), codes), netlist("lna"), corner)
    found = run_deck(deck, tmp_path, 300)
    assert study.codes_of(found, study.NOISE_BANDS) == codes
    assert 1.0 < found["nf_21_hi_db"] < 5.0 and 1.0 < found["nf_24_hi_db"] < 5.0


# DECKS OF THE BLOCK
def test_block_deck_takes_the_given_cells():
    corner = engine.read_corners()["tt"]
    deck = study.block_deck(netlist("tb_lna_sp"), study.cell_netlist(CASES / "layout_increments_lna.spice"), corner)
    assert re.findall(r"^\.subckt (\S+)", deck, re.MULTILINE) == ["lna"]
    assert "RSTAND_IN in_p vss 50" in deck
    assert deck.count("\nx1 in_p in_n band0 band1") == 1
    assert deck.startswith("* engine agreement at tt")


def test_garbled_cells_fail():
    with pytest.raises(ValueError, match="no subcircuit lna"):
        study.cell_netlist(CASES / "layout_increments_garbled.spice")


def test_missing_cells_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        study.cell_netlist(tmp_path / "cells.spice")


def test_bench_with_other_cells_fails():
    corner = engine.read_corners()["tt"]
    text = netlist("tb_lna_sp").replace(".subckt lna_banks ", ".subckt lna_bank ")
    with pytest.raises(ValueError, match="subcircuits"):
        study.block_deck(text, netlist("lna"), corner)
