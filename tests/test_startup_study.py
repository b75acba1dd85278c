import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import startup_study as study  # noqa: E402

SCHEMATIC = """.subckt lna_bias lg band0 band1 vg1 vg1b vbp vdd vss
XMN_B ref_p ref_n ref_s vss sg13_lv_nmos w=80u l=0.15u ng=16 m=1
XMS_KICK ref_p start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP_B ref_p ref_p vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
.ends
"""

# As Magic writes it: a device's terminals on pieces of the net, in either order of drain and source.
EXTRACTED = """.subckt lna in_p vdd vss
X216 x2_ref_n x2_ref_n__a_1t8 vss__label21xt4 vss__label21xt3 sg13_lv_nmos w=5u l=0.15u
X341 vss__label21xt21 x2_start x2_ref_p__a_1t16 vss__label21xt20 sg13_lv_nmos w=1u l=0.13u
Rw1 x2_ref_p x2_ref_p__a_1t16 11.2
Rw2 x2_ref_n x2_ref_n__a_1t8 36.9
.ends
"""


# THE BLOCK WITHOUT ITS KICK
def test_kick_drain_moves_to_vss_in_the_schematic():
    text = study.without_kick(SCHEMATIC)
    assert "XMS_KICK vss start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1" in text
    assert text.replace("XMS_KICK vss", "XMS_KICK ref_p") == SCHEMATIC


def test_kick_terminal_moves_to_its_bulk_in_the_extraction():
    text = study.without_kick(EXTRACTED)
    assert "X341 vss__label21xt21 x2_start vss__label21xt20 vss__label21xt20 sg13_lv_nmos" in text
    assert text.count("x2_ref_p__a_1t16") == 1


def test_no_kick_fails():
    with pytest.raises(study.StudyError, match="found 0"):
        study.without_kick(SCHEMATIC.replace("XMS_KICK ref_p", "XMS_KICK vss"))


def test_two_kicks_fail():
    doubled = SCHEMATIC.replace(".ends", "XMS_KICK2 ref_p start vss vss sg13_lv_nmos w=1u l=0.13u\n.ends")
    with pytest.raises(study.StudyError, match="found 2"):
        study.without_kick(doubled)


# GATE LINES
def test_gate_lines_of_the_schematic():
    assert study.reference_nets(SCHEMATIC) == {"ref_n": ["x1.x2.ref_n"], "ref_p": ["x1.x2.ref_p"]}


def test_gate_lines_of_the_extraction_with_their_pieces():
    assert study.reference_nets(EXTRACTED) == {"ref_n": ["x1.x2_ref_n", "x1.x2_ref_n__a_1t8"],
                                               "ref_p": ["x1.x2_ref_p", "x1.x2_ref_p__a_1t16"]}


def test_extraction_without_a_gate_line_fails():
    with pytest.raises(study.StudyError, match="x2_ref_n"):
        study.reference_nets(EXTRACTED.replace("x2_ref_n ", "x2_other "))


# RECORDS
def write(tmp_path, text):
    path = tmp_path / "idd.txt"
    path.write_text(text)
    return path


def test_record_is_read(tmp_path):
    assert study.record(write(tmp_path, " 0.0 1e-9\n 1e-6 2e-3\n\n")) == [(0.0, 1e-9), (1e-6, 2e-3)]


@pytest.mark.parametrize("text", ["0 1e-9\n1e-6 2e-3 5\n", "0 1e-9\n1e-6 nan-ish\n", "0 1e-9\n", ""],
                         ids=["three_columns", "garbled", "one_point", "empty"])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(study.StudyError):
        study.record(write(tmp_path, text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.record(tmp_path / "idd.txt")


# SETTLING
RISE = [(0.0, 0.0), (1e-6, 0.5), (2e-6, 1.0), (3e-6, 1.0)]


def test_settled_time_is_interpolated():
    assert study.settled_at(RISE, 0.95) == pytest.approx(1.9e-6)


@pytest.mark.parametrize("end, settles", [(0.951, True), (0.949, False)])
def test_end_just_either_side_of_the_target(end, settles):
    pairs = RISE[:-1] + [(3e-6, end)]
    assert (study.settled_at(pairs, 0.95) is not None) == settles


def test_dip_after_the_first_crossing_counts_from_the_last():
    pairs = [(0.0, 0.0), (1e-6, 1.0), (2e-6, 0.5), (3e-6, 1.0), (4e-6, 1.0)]
    assert study.settled_at(pairs, 0.95) == pytest.approx(2.9e-6)


def test_record_above_from_the_start_settles_at_its_start():
    assert study.settled_at([(0.0, 1.0), (1e-6, 1.0)], 0.95) == 0.0


def test_value_between_points():
    assert study.value_at(RISE, 1.5e-6) == pytest.approx(0.75)
    assert study.value_at(RISE, 3e-6) == 1.0


@pytest.mark.parametrize("x", [-1e-9, 3.1e-6])
def test_value_outside_the_record_fails(x):
    with pytest.raises(study.StudyError, match="outside"):
        study.value_at(RISE, x)


# CORNERS
def test_every_corner_and_crossing_is_studied():
    corners = study.corners()
    assert list(corners) == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_low", "ff_hot_high", "ss_passives_low",
                             "ff_passives_high"]
    assert corners["ss_cold"]["temp"] == -40 and corners["ss_cold"]["res"] == "wcs"
