import math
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
    # BTEMP reads the run's temperature on a node of its own and touches no pin of the block
    controlled = [words for words in lines if words[0][0] in "IiGgFfHhBb"]
    assert controlled in ([], [["BTEMP", "corner_temp", "0", "V=temper"]])
    assert not [words for words in lines if "corner_temp" in words[1:3] and words[0] not in ("BTEMP", "RTEMP")]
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


@pytest.mark.parametrize("bench", [*BENCHES, "tb_lna_iip3", "tb_lna_iip2"])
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


# TRIM CHOSEN AT 27 C AND 1.2 V, HELD AT THE CORNER
# The stand-in block's gain peaks at the trim code target, 3 at 27 C and 1.2 V and 14.8 at 85 C and 1.14 V.
def held_block():
    code = "(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/v(vdd)"
    target = "(3 + 0.1*(temper - 27) + 100*(1.2 - v(vdd)))"
    return "\n".join([".subckt lna " + " ".join(PINS),
                      "R1 in_p vss 50", "R2 in_n vss 50",
                      f"B1 drive_p vss V=0.3*v(in_p,in_n)/(1 + ({code} - {target})^2)",
                      f"B2 drive_n vss V=-0.3*v(in_p,in_n)/(1 + ({code} - {target})^2)",
                      "R3 drive_p out_p 1k", "R4 drive_n out_n 1k", ".ends"])


def held_deck(bench, temperature, supply):
    corner = CORNER.replace("vdd=1.2", f"vdd={supply}")
    return "\n".join([f"* {bench} at {temperature} C and {supply} V", corner, f".temp {temperature}", held_block(),
                      without_subcircuits(netlist(bench))])


@pytest.mark.parametrize("bench", ["tb_lna_sp", "tb_lna_noise"])
def test_trim_chosen_at_27c_and_held(tmp_path, bench):
    nominal = run(held_deck(bench, 27, 1.2), tmp_path / "nominal")
    corner = run(held_deck(bench, 85, 1.14), tmp_path / "corner")
    bands = ("18", "21", "24") if bench == "tb_lna_sp" else ("21", "24")
    for band in bands:
        assert nominal[f"trim_{band}"] == 3 and corner[f"trim_{band}"] == 3, band
    if bench == "tb_lna_sp":
        # at code 3 the corner's gain is 1/(1 + 11.8^2) of the nominal one
        for band in bands:
            drop = corner[f"gain_{band}_hi_db"] - nominal[f"gain_{band}_hi_db"]
            assert drop == pytest.approx(-20 * math.log10(1 + 11.8 ** 2), abs=0.05), band
