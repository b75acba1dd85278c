import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from ngspice_deck import netlist, run_deck as run, run_fails  # noqa: E402
from test_bench_values import check, schematic  # noqa: E402
from test_benches_lna import CORNER, PINS, top_level, without_subcircuits  # noqa: E402
from codtank import engine  # noqa: E402

BENCH = "tb_lna_startup"
CONTROLS = PINS[2:10]

# Known block: per side a fixed capacitor and one bank bit, a capacitor from the output to its own
# plate and a switch between the two plates, on in the 1.8 GHz band (band1 low).
FIXED, BANK, PLATE = 1.5e-12, 0.6e-12, 60e-15
LTANK, TANK_Q, CEND = 3.6e-9, 10, 25 * 3.6e-15
RTANK = 2 * math.pi * 2.1e9 * LTANK / TANK_Q
VDD = 1.2
UNITS = {"n": 1e-9, "u": 1e-6}


def timing(name):
    """A time that the bench sets on its .param lines."""
    found = re.findall(rf"^\.param .*\b{name}=([\d.]+)([nu])\b", netlist(BENCH), re.MULTILINE)
    assert len(found) == 1, name
    return float(found[0][0]) * UNITS[found[0][1]]


RAMP, SWITCH, KICK = timing("tramp"), timing("tswitch"), timing("tkick")


# THE BLOCK THROUGH ITS PINS ONLY
def test_lna_only_through_its_pins():
    lines = top_level(BENCH)
    assert [words for words in lines if words[0][0] in "Xx"] == [["x1", *PINS[:-1], "0", "lna"]]
    assert not [words for words in lines if words[0][0] in "GgFfHhBbEe"]
    assert [words[:3] for words in lines if words[0][0] in "Ii"] == [["Ikick", "out_n", "out_p"]]
    sources = {words[0]: " ".join(words[1:]) for words in lines if words[0][0] in "Vv"}
    assert sources.pop("Vdd") == "vdd 0 dc {vdd} pwl(0 {vdd*forced} {tramp} {vdd})"
    for pin in CONTROLS:
        level = f"{{level_{pin}}}"
        start = f"from_{pin}" if pin.startswith("band") else f"level_{pin}"
        switch = f" {{tswitch}} {{{start}}} {{tswitch+tedge}} {level}" if pin.startswith("band") else ""
        assert sources.pop(f"V{pin}") == f"{pin} 0 dc {level} pwl(0 {{{start}*forced}} {{tramp}} {{{start}}}{switch})", pin
    # the grid source drives no net but its own
    assert sources.pop("Vgrid").startswith("ring_grid 0 pulse(0 0 {tkick}")
    assert not sources
    assert sum("ring_grid" in words[1:3] for words in lines) == 1


def test_forced_state_holds_the_gate_lines_only():
    assert re.findall(r"^\.ic .*$", netlist(BENCH), re.MULTILINE) == [".ic v(x1.x2.ref_n)=0 v(x1.x2.ref_p)={vdd*forced}"]
    assert re.findall(r"^\.param forced=.*$", netlist(BENCH), re.MULTILINE) == [".param forced=0"]


def test_bench_carries_the_engine_values():
    _, data = engine.load_design()
    check(schematic(BENCH), data["bench"], {"ltank": "ltank", "lchoke": "lchoke"})


# CONTROL LEVELS AND THE BAND CHANGE
def levels_deck(band_from, band_code, trim_code, forced=0):
    text = netlist(BENCH)
    params = [line for line in re.findall(r"^\.param .*$", text, re.MULTILINE)
              if re.match(r"\.param (band_code|band_from|level_|from_|tramp|forced)", line)]
    sources = [" ".join(words) for words in top_level(BENCH) if words[0] in {f"V{pin}" for pin in CONTROLS}]
    probes = [f"  meas tran {pin}_{name} find v({pin}) at={time:.6g}" for pin in CONTROLS
              for name, time in (("before", SWITCH - 0.1e-6), ("after", KICK - 0.1e-6))]
    control = [".control", f"alterparam band_from = {band_from}", f"alterparam band_code = {band_code}",
               f"alterparam trim_code = {trim_code}", f"alterparam forced = {forced}", "reset", "op",
               *[f"let {pin}_op = v({pin})" for pin in CONTROLS], "print " + " ".join(f"{pin}_op" for pin in CONTROLS),
               f"tran 5n {KICK:.6g}", *probes, *[f"let {pin}_start = v({pin})[0]" for pin in CONTROLS],
               "print " + " ".join(f"{pin}_start" for pin in CONTROLS), ".endc"]
    return "\n".join([f"* {BENCH} control levels", ".param vdd=1.2", *params,
                      ".param trim_code=0 lg_on=0 att_on=0", *sources, *control, ".end"])


@pytest.mark.parametrize("band_from, band_code, trim_code", [(2, 0, 15), (0, 2, 5), (1, 1, 10)])
def test_pins_follow_the_codes_and_the_band_change(tmp_path, band_from, band_code, trim_code):
    figures = run(levels_deck(band_from, band_code, trim_code), tmp_path)
    final = {f"band{bit}": band_code >> bit & 1 for bit in range(2)} | {f"trim{bit}": trim_code >> bit & 1 for bit in range(4)}
    final |= {"lg": 0, "att": 0}
    start = dict(final, **{f"band{bit}": band_from >> bit & 1 for bit in range(2)})
    for pin in CONTROLS:
        assert figures[f"{pin}_op"] == pytest.approx(VDD * final[pin], abs=1e-9), pin
        assert figures[f"{pin}_before"] == pytest.approx(VDD * start[pin], abs=1e-9), pin
        assert figures[f"{pin}_after"] == pytest.approx(VDD * final[pin], abs=1e-9), pin
        assert figures[f"{pin}_start"] == pytest.approx(0, abs=1e-9), pin


# The forced run keeps the band it runs in, so the pins stand at their final levels from t = 0.
@pytest.mark.parametrize("band_code, trim_code", [(0, 15), (2, 5), (1, 10)])
def test_pins_stand_at_their_levels_in_the_forced_run(tmp_path, band_code, trim_code):
    figures = run(levels_deck(band_code, band_code, trim_code, forced=1), tmp_path)
    final = {f"band{bit}": band_code >> bit & 1 for bit in range(2)} | {f"trim{bit}": trim_code >> bit & 1 for bit in range(4)}
    final |= {"lg": 0, "att": 0}
    for pin in CONTROLS:
        for moment in ("start", "before", "after"):
            assert figures[f"{pin}_{moment}"] == pytest.approx(VDD * final[pin], abs=1e-9), (pin, moment)


# RING OF A KNOWN BANK
def conducts(control, siemens):
    """Conductance of a switch that turns on smoothly 0.6 V above vss, for a B source."""
    return f"({siemens}*0.5*(1+tanh(({control}-0.6)/0.02))+1e-12)"


# STAND-IN REFERENCES
# Each is the block's x2 with its gate lines ref_n and ref_p. The quiet one draws nothing in any state.
QUIET = "\n".join([".subckt reference vdd vss", "RN ref_n vss 1meg", "RP ref_p vdd 1meg", ".ends"])


def reference(current, start_up=False, held=False):
    """A stand-in that draws current from vdd in proportion to ref_n, which relaxes in 0.5 us towards vdd/2
    once it stands above 0.2 V and towards 0 below it. Its zero-current state holds while vdd is steady, and
    the supply ramp couples ref_n over the threshold, as it starts the drawn reference without MS_KICK.
    start_up adds a resistor from vdd that leaves no zero-current state, and held ties ref_n to 0.6 V."""
    lines = [".subckt reference vdd vss", "BTARGET target vss V=v(vdd)*0.25*(1+tanh((v(ref_n)-0.2)/0.02))",
             "RREF target ref_n 1k", "CREF ref_n vss 0.25n", "CCOUPLE vdd ref_n 0.25n", "RP ref_p vdd 1meg",
             f"BREF vdd vss I=v(ref_n)*{current / (VDD / 2):.10g}"]
    lines += ["RSTART vdd ref_n 4k"] if start_up else []
    lines += ["VHELD ref_n vss 0.6"] if held else []
    # the .op would take the zero-current state from its first guess
    return "\n".join(lines + [".ends", ".nodeset v(x1.x2.ref_n)=0.6"])


def block(pull_down, supply="RSUP vdd vss 1k", stand_in=QUIET):
    """The known block. pull_down names what holds the plates at vss: the bit itself (as drawn), nothing,
    band1 in place of the bit, or the bit during the first 1.5 us only."""
    bank = conducts("v(bit)-(v(plate_p)+v(plate_n))/2", 10)
    lines = [stand_in, ".subckt lna " + " ".join(PINS), "x2 vdd vss reference", supply,
             f"CFP out_p vss {FIXED:.6g}", f"CFN out_n vss {FIXED:.6g}",
             f"CBP out_p plate_p {BANK:.6g}", f"CBN out_n plate_n {BANK:.6g}",
             f"CPP plate_p vss {PLATE:.6g}", f"CPN plate_n vss {PLATE:.6g}",
             "RLP plate_p vss 1e12", "RLN plate_n vss 1e12",
             "EBIT bit vss vdd band1 1", f"BBIT plate_p plate_n I=(v(plate_p)-v(plate_n))*{bank}"]
    gate = {"bit": "v(bit)", "band1": "v(band1)", "until": "v(bit)"}
    if pull_down in gate:
        hold = conducts(gate[pull_down], 1e-3)
        if pull_down == "until":
            hold += "*" + conducts("v(hold)", 1)
            lines.append("VHOLD hold vss pwl(0 1.2 1.5u 1.2 1.51u 0)")
        lines += [f"BDP plate_p vss I=v(plate_p)*{hold}", f"BDN plate_n vss I=v(plate_n)*{hold}"]
    return "\n".join(lines + [".ends"])


def startup_deck(known):
    return "\n".join([f"* {BENCH} measurement on a known block", CORNER, known, without_subcircuits(netlist(BENCH))])


def natural(capacitance):
    """Ring of the tank inductor with its series loss across a capacitor: the root of s^2 LC + sRC + 1."""
    return math.sqrt(1 / (LTANK * capacitance) - (RTANK / (2 * LTANK)) ** 2) / (2 * math.pi)


def zero_phase(capacitance):
    """Frequency at which that tank's impedance is real."""
    return math.sqrt(1 / (LTANK * capacitance) - (RTANK / LTANK) ** 2) / (2 * math.pi)


ON = FIXED + CEND + BANK
OFF = FIXED + CEND + BANK * PLATE / (BANK + PLATE)


def printed(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.MULTILINE)
            if re.fullmatch(r"[-+0-9.eE]+", value)}


def check_rings(figures, ramp, band):
    assert figures["fres_op_ghz"] == pytest.approx(zero_phase(ON) / 1e9, rel=5e-4)
    assert figures["fres_ramp_ghz"] == pytest.approx(natural(ramp) / 1e9, rel=5e-4)
    assert figures["fres_band_ghz"] == pytest.approx(natural(band) / 1e9, rel=5e-4)
    assert figures["fres_ramp_ratio"] == pytest.approx(natural(ramp) / zero_phase(ON), rel=1e-3)
    assert figures["fres_band_ratio"] == pytest.approx(natural(band) / zero_phase(ON), rel=1e-3)


def test_ring_after_the_ramp_and_the_band_change(tmp_path):
    figures = run(startup_deck(block("bit")), tmp_path)
    check_rings(figures, ON, ON)
    assert figures["startup_ratio"] == pytest.approx(1.0, abs=1e-3)


# The bank left off puts the tank above the 1.84 GHz band centre, and the run ends without startup_ratio.
@pytest.mark.parametrize("pull_down, ramp, band", [("none", OFF, OFF), ("band1", OFF, ON), ("until", ON, OFF)])
def test_tank_above_the_band_after_start_fails(tmp_path, pull_down, ramp, band):
    output = run_fails(startup_deck(block(pull_down)), tmp_path, "startup_ratio")
    assert "tank_above_band_after_start" in output
    check_rings(printed(output), ramp, band)


def test_known_block_straddles_the_band_centre():
    # the gate at 1.84 GHz must sit between the block with its bank and the block without it
    assert natural(ON) < 1.84e9 < natural(OFF)


def test_stuck_plates_read_high():
    # the tank without the bank rings far above the one with it, so the figure's sense cannot pass unseen
    assert natural(OFF) / zero_phase(ON) > 1.15
    assert 1.003 < natural(ON) / zero_phase(ON) < 1.006


# SUPPLY CURRENT AFTER THE RAMP
def charging(tau):
    """Current of a series RC of time constant tau across the supply at the kick, over vdd/1k."""
    capacitance = tau / 100
    slope = VDD / RAMP
    return capacitance * slope * (1 - math.exp(-RAMP / tau)) * math.exp(-(KICK - RAMP) / tau) / (VDD / 1e3)


def lagging(tau):
    """Share of the current of a series RL of time constant tau that still trails the ramp at the kick."""
    return tau / RAMP * (1 - math.exp(-RAMP / tau)) * math.exp(-(KICK - RAMP) / tau)


def solve(share, target):
    """The time constant, between 10 ns and the kick, at which share reaches target (share rises with it)."""
    low, high = 10e-9, KICK
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if share(middle) < target else (low, middle)
    return low


def test_capacitor_still_charging_reads_high(tmp_path):
    tau = solve(charging, 0.06)
    supply = f"RSUP vdd vss 1k\nRSC vdd charge 100\nCSC charge vss {tau / 100:.10g}"
    figures = run(startup_deck(block("bit", supply)), tmp_path)
    assert figures["idd_op_ma"] == pytest.approx(1.2, rel=1e-6)
    assert figures["startup_ratio"] == pytest.approx(1 + charging(tau), abs=1e-3)
    assert 1.05 < figures["startup_ratio"] < 1.07
    assert figures["startup_forced_ratio"] == pytest.approx(1, abs=1e-6)
    assert figures["startup_ratio"] == figures["startup_ramp_ratio"]


def test_inductor_lagging_reads_low(tmp_path):
    tau = solve(lagging, 0.06)
    supply = f"RSUP vdd lag 1k\nLSUP lag vss {tau * 1e3:.10g}"
    figures = run(startup_deck(block("bit", supply)), tmp_path)
    assert figures["startup_ratio"] == pytest.approx(1 - lagging(tau), abs=1e-3)
    assert 0.93 < figures["startup_ratio"] < 0.95
    assert figures["startup_forced_ratio"] == pytest.approx(1, abs=1e-6)
    assert figures["startup_ratio"] == figures["startup_ramp_ratio"]


# SUPPLY CURRENT AFTER THE FORCED ZERO-CURRENT STATE
def test_reference_with_a_start_up_passes(tmp_path):
    figures = run(startup_deck(block("bit", "", reference(1.2e-3, start_up=True))), tmp_path)
    for name in ("startup_ramp_ratio", "startup_forced_ratio", "startup_ratio"):
        assert figures[name] == pytest.approx(1, abs=1e-3), name


def test_reference_that_waits_for_leakage_fails(tmp_path):
    figures = run(startup_deck(block("bit", "", reference(1.2e-3))), tmp_path)
    assert figures["idd_op_ma"] == pytest.approx(1.2, rel=1e-3)
    assert figures["idd_release_ua"] < 0.01
    assert figures["startup_ramp_ratio"] == pytest.approx(1, abs=1e-3)
    assert figures["startup_forced_ratio"] < 1e-3
    assert figures["startup_ratio"] == figures["startup_forced_ratio"]


# RSUP with a charging RC gives the ramp its excess, and a stand-in that waits for leakage draws the rest of
# the .op current, which the forced run misses.
@pytest.mark.parametrize("excess, deficit", [(0.06, 0.03), (0.02, 0.04)], ids=["ramp_farther", "forced_farther"])
def test_ratio_farther_from_one_is_kept(tmp_path, excess, deficit):
    total = VDD / 1e3 / (1 - deficit)
    tau = solve(charging, excess * total / (VDD / 1e3))
    supply = f"RSUP vdd vss 1k\nRSC vdd charge 100\nCSC charge vss {tau / 100:.10g}"
    figures = run(startup_deck(block("bit", supply, reference(total - VDD / 1e3))), tmp_path)
    assert figures["startup_ramp_ratio"] == pytest.approx(1 + excess, abs=1e-3)
    assert figures["startup_forced_ratio"] == pytest.approx(1 - deficit, abs=1e-3)
    kept = "startup_ramp_ratio" if excess > deficit else "startup_forced_ratio"
    assert figures["startup_ratio"] == figures[kept]


# RUNS THAT CANNOT MEASURE
def test_supply_without_current_fails(tmp_path):
    deck = startup_deck(block("bit", "CSUP vdd vss 1p"))
    assert "supply_draws_no_current" in run_fails(deck, tmp_path, "startup_ratio")


def test_tank_outside_the_sweep_fails(tmp_path):
    deck = startup_deck(block("bit", "RSUP vdd vss 1k\nCLP out_p vss 20p\nCLN out_n vss 20p"))
    assert "ac_found_no_resonance" in run_fails(deck, tmp_path, "startup_ratio")


@pytest.mark.parametrize("shunt", ["10", "30"], ids=["overdamped", "dies_in_two_periods"])
def test_ring_too_damped_to_count_fails(tmp_path, shunt):
    deck = startup_deck(block("bit", f"RSUP vdd vss 1k\nRQP out_p vss {shunt}\nRQN out_n vss {shunt}"))
    assert "kick_left_no_ring" in run_fails(deck, tmp_path, "startup_ratio")


def test_missing_grid_fails(tmp_path):
    deck = "\n".join(line for line in startup_deck(block("bit")).splitlines() if not line.startswith("Vgrid"))
    assert "ring_step_not_kept" in run_fails(deck, tmp_path, "startup_ratio")


def test_gate_line_held_from_outside_fails(tmp_path):
    deck = startup_deck(block("bit", stand_in=reference(1.2e-3, held=True)))
    assert "forced_state_not_reached" in run_fails(deck, tmp_path, "startup_ratio")


def test_block_without_its_gate_lines_fails(tmp_path):
    stand_in = "\n".join([".subckt reference vdd vss", "RP ref_p vdd 1meg", ".ends"])
    deck = startup_deck(block("bit", stand_in=stand_in))
    assert "forced_state_not_reached" in run_fails(deck, tmp_path, "startup_ratio")


def test_missing_supply_source_fails(tmp_path):
    deck = startup_deck(block("bit")).replace("Vdd vdd 0 dc {vdd}", "Vsupply vdd 0 dc {vdd}")
    run_fails(deck, tmp_path, "startup_ratio")


# The read-back of the forced state holds each gate line within 1 mV of its .ic. The .ic moved 0.9 mV
# leaves the run to its figures, and moved 1.1 mV ends it, on either line.
FORCED_IC = ".ic v(x1.x2.ref_n)=0 v(x1.x2.ref_p)={vdd*forced}"


@pytest.mark.parametrize("line, offset", [("ref_n", 0.9e-3), ("ref_p", 0.9e-3), ("ref_n", 1.1e-3), ("ref_p", 1.1e-3)],
                         ids=["ref_n_within", "ref_p_within", "ref_n_past", "ref_p_past"])
def test_forced_state_read_back_at_1_mv(tmp_path, line, offset):
    moved = (f".ic v(x1.x2.ref_n)={offset!r} v(x1.x2.ref_p)={{vdd*forced}}" if line == "ref_n"
             else f".ic v(x1.x2.ref_n)=0 v(x1.x2.ref_p)={{vdd*forced - {offset!r}}}")
    deck = startup_deck(block("bit"))
    assert deck.count(FORCED_IC) == 1
    deck = deck.replace(FORCED_IC, moved)
    if offset < 1e-3:
        figures = run(deck, tmp_path)
        assert figures["startup_forced_ratio"] == pytest.approx(1, abs=1e-3)
    else:
        assert "forced_state_not_reached" in run_fails(deck, tmp_path, "startup_ratio")
