import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from codtank.bands import TIE  # noqa: E402
from ngspice_deck import netlist, run_deck as run, run_fails  # noqa: E402

BENCHES = ["tb_lna_sp", "tb_lna_op", "tb_lna_noise"]
SEARCHED_BANDS = {"tb_lna_sp": ["18", "21", "24"], "tb_lna_noise": ["21", "24"], "tb_lna_iip3": ["18", "21", "24"],
                  "tb_lna_iip2": ["21"]}
SEARCHING = list(SEARCHED_BANDS)
TWO_TONE = ["tb_lna_iip3", "tb_lna_iip2"]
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
# The trim code that the bench's levels set, and a stand-in block whose differential gain is 0.3 times the
# expression given.
TRIM_CODE = "(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/v(vdd)"


def stand_in_block(gain):
    return "\n".join([".subckt lna " + " ".join(PINS),
                      "R1 in_p vss 50", "R2 in_n vss 50",
                      f"B1 drive_p vss V=0.3*v(in_p,in_n)*({gain})",
                      f"B2 drive_n vss V=-0.3*v(in_p,in_n)*({gain})",
                      "R3 drive_p out_p 1k", "R4 drive_n out_n 1k", ".ends"])


def held_block():
    target = "(3 + 0.1*(temper - 27) + 100*(1.2 - v(vdd)))"
    return stand_in_block(f"1/(1 + ({TRIM_CODE} - {target})^2)")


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


# TRIM TIES
# The stand-in block's gain is 0.5 at every code but 5 and 6, whose gains lie a given ratio apart.
def deck_tie(bench):
    found = re.findall(r"^let trim_tie = (\S+)$", netlist(bench), re.MULTILINE)
    assert len(found) == 1, f"{bench} sets trim_tie {len(found)} times"
    return float(found[0])


@pytest.mark.parametrize("bench", SEARCHING)
def test_tie_of_every_search_is_the_engine_tie(bench):
    assert deck_tie(bench) == TIE
    assert "best_gain*(1 + const.trim_tie)" in netlist(bench)


def tie_block(gain_5, gain_6):
    return stand_in_block(f"abs({TRIM_CODE} - 5) < 0.5 ? {gain_5!r} : (abs({TRIM_CODE} - 6) < 0.5 ? {gain_6!r} : 0.5)")


def tie_deck(bench, gain_5, gain_6):
    """The bench on the tie block at 27 C and 1.2 V, with a two-tone bench's window cut to 1 ns, which the
    search does not read."""
    text = without_subcircuits(netlist(bench))
    if bench in TWO_TONE:
        text, count = re.subn(r"^(\.param tran_step=\S+) window_start=\S+ window=\S+$",
                              r"\1 window_start=0.5n window=0.5n", text, flags=re.MULTILINE)
        assert count == 1, bench
    return "\n".join([f"* {bench} on codes 5 and 6 at {gain_5!r} and {gain_6!r}", CORNER, tie_block(gain_5, gain_6),
                      text])


@pytest.mark.parametrize("bench", SEARCHING)
@pytest.mark.parametrize("within, higher_code, expected", [
    (True, 5, 5), (True, 6, 5), (False, 5, 5), (False, 6, 6),
], ids=["within-lower-better", "within-higher-better", "outside-lower-better", "outside-higher-better"])
def test_trim_tie(tmp_path, bench, within, higher_code, expected):
    ratio = 1 + (0.99 if within else 1.01) * TIE
    gains = (ratio, 1.0) if higher_code == 5 else (1.0, ratio)
    figures = run(tie_deck(bench, *gains), tmp_path, timeout=600)
    for band in SEARCHED_BANDS[bench]:
        assert figures[f"trim_{band}"] == expected, band


def test_every_bench_with_a_trim_search_is_held():
    decks = (ROOT / "build" / "netlist").glob("tb_lna_*.spice")
    searching = {path.stem for path in decks if "best_gain" in path.read_text()}
    assert searching == set(SEARCHING)
