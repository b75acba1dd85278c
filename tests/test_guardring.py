import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from codtank.checks.guardring import check  # noqa: E402
from guardring_cases import CASES, write_case, write_garbled  # noqa: E402


def run_case(tmp_path, name, **options):
    return check(write_case(tmp_path / f"{name}.gds", **CASES[name]), **options)


def assert_fail(result, reason):
    ok, message = result
    assert not ok, message
    assert message.startswith("guardring: FAIL: "), message
    assert reason in message, message


# GEOMETRY CASES
def test_ring_passes(tmp_path):
    assert run_case(tmp_path, "ring") == (
        True, "guardring: PASS: 2 M1 devices inside one closed p+ ring tied to vss")


def test_ring_removed_fails(tmp_path):
    assert_fail(run_case(tmp_path, "no_ring"), "no closed p+ ring")


def test_ring_gap_fails(tmp_path):
    assert_fail(run_case(tmp_path, "gap"), "no closed p+ ring")


def test_ring_labelled_vdd_fails(tmp_path):
    assert_fail(run_case(tmp_path, "label_vdd"), "not tied to vss")


def test_vss_label_on_isolated_metal_fails(tmp_path):
    assert_fail(run_case(tmp_path, "label_isolated"), "not tied to vss")


def test_ring_around_one_device_fails(tmp_path):
    assert_fail(run_case(tmp_path, "one_inside"), "encloses M1 devices m1_half@(9.000,0.000)")


def test_no_device_fails(tmp_path):
    assert_fail(run_case(tmp_path, "no_devices"), "no M1 device found")


def test_vss_through_via_passes(tmp_path):
    assert run_case(tmp_path, "via_stack")[0]


def test_missing_via_fails(tmp_path):
    assert_fail(run_case(tmp_path, "via_stack_no_via"), "not tied to vss")


# INPUT ERRORS
def test_missing_gds_fails(tmp_path):
    assert_fail(check(tmp_path / "absent.gds"), "GDS missing")


def test_garbled_gds_fails(tmp_path):
    assert_fail(check(write_garbled(tmp_path / "garbled.gds")), "GDS unreadable")


def test_wrong_top_cell_fails(tmp_path):
    assert_fail(run_case(tmp_path, "ring", top="lna_top"), "top cell lna_top missing")


# COMMAND LINE
def test_cli_exit_codes(tmp_path):
    good = write_case(tmp_path / "ring.gds", **CASES["ring"])
    bad = write_case(tmp_path / "gap.gds", **CASES["gap"])
    for path, code, prefix in [(good, 0, "guardring: PASS: "), (bad, 1, "guardring: FAIL: ")]:
        result = subprocess.run([sys.executable, "-m", "codtank.checks.guardring", str(path), "--top", "lna_core"],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == code, result.stdout + result.stderr
        assert result.stdout.startswith(prefix), result.stdout
