import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import guardring_cases as ring_cases  # noqa: E402
import guardring_dummy_cases as dummy_cases  # noqa: E402
from codtank.checks.guardring import check  # noqa: E402

ROW_PASS = "guardring: PASS: 4 M1 devices inside one closed p+ ring tied to vss, 1 M1 row ending in dummies tied to vss"
RIGHT_DUMMY = "m1_dummy@(8.600,0.000)"


def run_case(tmp_path, cases, name, **options):
    return check(cases.write_case(tmp_path / f"{name}.gds", **cases.CASES[name]), **options)


def assert_fail(result, reason):
    ok, message = result
    assert not ok, message
    assert message.startswith("guardring: FAIL: "), message
    assert reason in message, message


# RING CASES
@pytest.mark.parametrize("name, reason", [
    ("no_ring", "no closed p+ ring"),
    ("gap", "no closed p+ ring"),
    ("label_vdd", "not tied to vss"),
    ("label_isolated", "not tied to vss"),
    ("one_inside", "encloses M1 devices m1_half@(9.000,0.000)"),
    ("no_devices", "no M1 device found"),
    ("via_stack_no_via", "not tied to vss"),
])
def test_ring_fault_fails(tmp_path, name, reason):
    assert_fail(run_case(tmp_path, ring_cases, name), reason)


# These rows have no dummies, so reaching the row-end rule shows that the ring itself passed.
@pytest.mark.parametrize("name", ["ring", "via_stack"])
def test_good_ring_without_dummies_fails_on_row_ends(tmp_path, name):
    ok, message = run_case(tmp_path, ring_cases, name)
    assert not ok, message
    assert message == ("guardring: FAIL: no dummy at the left end of the M1 row at y=0.500"
                       " (m1_half@(0.000,0.000) is outermost); no dummy at the right end of the M1 row"
                       " at y=0.500 (m1_half@(4.000,0.000) is outermost)")


# DUMMY CASES
def test_dummies_pass(tmp_path):
    assert run_case(tmp_path, dummy_cases, "dummies") == (True, ROW_PASS)


@pytest.mark.parametrize("name, reason", [
    ("no_left_dummy", "no dummy at the left end of the M1 row at y=0.500 (m1_half@(1.800,0.000) is outermost)"),
    ("no_right_dummy", "no dummy at the right end of the M1 row at y=0.500 (m1_half@(4.800,0.000) is outermost)"),
    ("gate_loose", f"dummy {RIGHT_DUMMY} not tied to vss: no path to a 'vss' label from gate poly"),
    ("drain_loose", f"dummy {RIGHT_DUMMY} not tied to vss: no path to a 'vss' label from diffusion at x=8.432"),
    ("source_loose", f"dummy {RIGHT_DUMMY} not tied to vss: no path to a 'vss' label from diffusion at x=7.967"),
])
def test_dummy_fault_fails(tmp_path, name, reason):
    ok, message = run_case(tmp_path, dummy_cases, name)
    assert_fail((ok, message), reason)
    assert "; " not in message, message


def test_dummy_pattern_matching_nothing_fails(tmp_path):
    assert_fail(run_case(tmp_path, dummy_cases, "dummies", dummy_cells="^m1_spare"), "no dummy at the left end")


# INPUT ERRORS
def test_missing_gds_fails(tmp_path):
    assert_fail(check(tmp_path / "absent.gds"), "GDS missing")


def test_garbled_gds_fails(tmp_path):
    assert_fail(check(ring_cases.write_garbled(tmp_path / "garbled.gds")), "GDS unreadable")


def test_wrong_top_cell_fails(tmp_path):
    assert_fail(run_case(tmp_path, dummy_cases, "dummies", top="lna_top"), "top cell lna_top missing")


def test_bad_dummy_pattern_fails(tmp_path):
    assert_fail(run_case(tmp_path, dummy_cases, "dummies", dummy_cells="(m1_dummy"), "bad dummy-cell pattern")


# COMMAND LINE
@pytest.mark.parametrize("cases, name, code, output", [
    (dummy_cases, "dummies", 0, ROW_PASS),
    (dummy_cases, "no_right_dummy", 1, "guardring: FAIL: no dummy at the right end"),
    (ring_cases, "gap", 1, "guardring: FAIL: no closed p+ ring"),
    (None, "absent", 1, "guardring: FAIL: GDS missing"),
])
def test_cli_exit_codes(tmp_path, cases, name, code, output):
    path = tmp_path / f"{name}.gds"
    if cases:
        cases.write_case(path, **cases.CASES[name])
    result = subprocess.run([sys.executable, "-m", "codtank.checks.guardring", str(path), "--top", "lna_core"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == code, result.stdout + result.stderr
    assert result.stdout.startswith(output), result.stdout
