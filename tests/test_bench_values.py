import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from codtank import engine  # noqa: E402

CORE_BENCHES = ["tb_op", "tb_sp", "tb_noise"]
BLOCK_BENCHES = ["tb_lna_sp", "tb_lna_op", "tb_lna_noise"]
# Each bench carries the engine's values by hand, written to four significant digits.
TOLERANCE = 5e-4
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
CORE_KEYS = {"ltank": "ltank", "lchoke": "lchoke", "ctank_first": "ctank_first_21", "ctank_step": "ctank_step",
             "iref_n": "iref_n", "iref_p": "iref_p"}


def values(text):
    """Plain numbers set on the bench's .param lines."""
    found = {}
    for line in re.findall(r"^\.param (.*)$", text, re.MULTILINE):
        for key, number, unit in re.findall(r"\b(\w+)=(\d+(?:\.\d+)?)([fpnu]?)(?![\w.])", line):
            found.setdefault(key, float(number) * UNITS.get(unit, 1.0))
    return found


def schematic(bench):
    return (ROOT / "xschem" / f"{bench}.sch").read_text()


@pytest.fixture(scope="module")
def bench_values():
    _, data = engine.load_design()
    return data["bench"]


def check(text, expected, keys):
    carried = values(text)
    for key, name in keys.items():
        assert key in carried, f"the bench sets no {key}"
        assert carried[key] == pytest.approx(expected[name], rel=TOLERANCE, abs=0), f"{key} is {carried[key]:g}, " \
            f"the engine's {expected[name]:g}"


@pytest.mark.parametrize("bench", CORE_BENCHES)
def test_lna_core_bench_carries_the_engine_values(bench, bench_values):
    check(schematic(bench), bench_values, CORE_KEYS)


@pytest.mark.parametrize("bench", BLOCK_BENCHES)
def test_lna_bench_carries_the_engine_values(bench, bench_values):
    keys = {"ltank": "ltank", "lchoke": "lchoke"}
    if bench == "tb_lna_sp":
        keys["ctank_step"] = "ctank_step"
    check(schematic(bench), bench_values, keys)


def test_a_stale_value_is_caught(bench_values):
    stale = schematic("tb_sp").replace("lchoke=10n", "lchoke=8.2n")
    assert stale != schematic("tb_sp")
    with pytest.raises(AssertionError, match="lchoke"):
        check(stale, bench_values, CORE_KEYS)


def test_a_value_just_past_the_rounding_is_caught(bench_values):
    expected = dict(bench_values, ctank_step=33.3e-15)
    check(".param ctank_step=33.31f", expected, {"ctank_step": "ctank_step"})
    with pytest.raises(AssertionError, match="ctank_step"):
        check(".param ctank_step=33.32f", expected, {"ctank_step": "ctank_step"})


def test_a_missing_value_is_caught(bench_values):
    with pytest.raises(AssertionError, match="sets no iref_p"):
        check(".param iref_n=25.42u\n.param ctank_step=33.3f", bench_values, {"iref_p": "iref_p"})
