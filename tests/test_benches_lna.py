import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from ngspice_deck import netlist, run_deck as run, run_fails  # noqa: E402

BENCHES = ["tb_lna_sp", "tb_lna_op", "tb_lna_noise"]
PINS = "in_p in_n band0 band1 trim0 trim1 trim2 trim3 lg att out_p out_n vdd vss".split()
CONTROLS = PINS[2:10]
SUPPLY_AND_PORTS = {"Vdd", "V1", "V2", "Vsrc"}
CORNER = ".param vdd=1.2 tank_q=10 tank_cend_ff_per_nh=25 choke_q=30 choke_rdc_ohm=1 choke_cpar_ff=50"


def without_subcircuits(text):
    return re.sub(r"^\.subckt .*?^\.ends\b.*?$\n?", "", text, flags=re.MULTILINE | re.DOTALL)


def top_level(bench):
    """Element lines of the bench itself, outside its subcircuits and its control block."""
    text = re.sub(r"^\.control$.*?^\.endc$", "", without_subcircuits(netlist(bench)), flags=re.MULTILINE | re.DOTALL)
    return [line.split() for line in text.splitlines() if line.strip() and line[0] not in "*."]


# THE BLOCK THROUGH ITS PINS ONLY
@pytest.mark.parametrize("bench", BENCHES)
def test_lna_only_through_its_pins(bench):
    lines = top_level(bench)
    assert [words for words in lines if words[0][0] in "Xx"] == [["x1", *PINS[:-1], "0", "lna"]]
    assert not [words for words in lines if words[0][0] in "IiGgFfHhBb"]
    sources = {words[0]: words[1:] for words in lines if words[0][0] in "Vv"}
    for pin in CONTROLS:
        assert sources.pop(f"V{pin}") == [pin, "0", f"{{level_{pin}}}"]
    assert set(sources) <= SUPPLY_AND_PORTS
    assert sources["Vdd"] == ["vdd", "0", "{vdd}"]
    subcircuit = re.search(r"^\.subckt lna (.*)$", netlist("lna"), re.MULTILINE)
    assert subcircuit.group(1).split() == PINS


# TRIM AND BAND BITS
def levels_deck(bench):
    """The bench's own control levels and their sources, stepped through every trim and band code."""
    text = netlist(bench)
    params = re.findall(r"^\.param (?:band_code|level_).*$", text, re.MULTILINE)
    sources = [" ".join(words) for words in top_level(bench) if words[0] in {f"V{pin}" for pin in CONTROLS}]
    control = [".control",
               "foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
               "  alterparam trim_code = $code", "  reset", "  op",
               *[f"  let trim_{{$code}}_bit{bit} = v(trim{bit})" for bit in range(4)],
               "  print " + " ".join(f"trim_{{$code}}_bit{bit}" for bit in range(4)),
               "end",
               "foreach band 0 1 2",
               "  alterparam band_code = $band", "  reset", "  op",
               *[f"  let band_{{$band}}_bit{bit} = v(band{bit})" for bit in range(2)],
               "  print band_{$band}_bit0 band_{$band}_bit1",
               "end", ".endc"]
    return "\n".join([f"* {bench} control levels", ".param vdd=1.2", *params, *sources, *control, ".end"])


@pytest.mark.parametrize("bench", BENCHES)
def test_codes_give_the_pin_levels(tmp_path, bench):
    figures = run(levels_deck(bench), tmp_path)
    for code in range(16):
        for bit in range(4):
            assert figures[f"trim_{code}_bit{bit}"] == pytest.approx(1.2 * (code >> bit & 1), abs=1e-9), (code, bit)
    for band in range(3):
        for bit in range(2):
            assert figures[f"band_{band}_bit{bit}"] == pytest.approx(1.2 * (band >> bit & 1), abs=1e-9), (band, bit)


# A BLOCK WITHOUT GAIN
DEAD = "\n".join([".subckt lna " + " ".join(PINS),
                  "R1 in_p vss 50", "R2 in_n vss 50", "R3 out_p vss 1k", "R4 out_n vss 1k", ".ends"])


@pytest.mark.parametrize("bench, first", [("tb_lna_sp", "trim_18"), ("tb_lna_noise", "trim_21")])
def test_no_gain_stops_before_any_figure(tmp_path, bench, first):
    text = "\n".join([f"* {bench} on a block without gain", CORNER, DEAD, without_subcircuits(netlist(bench))])
    assert "trim_search_found_no_gain" in run_fails(text, tmp_path, first)
