import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from ngspice_deck import netlist, run_deck as run, run_fails  # noqa: E402
from test_benches import bench_lines, bench_param, control_block  # noqa: E402
from test_benches_lna import CONTROLS, PINS, TRIM_CODE, levels_deck, top_level  # noqa: E402

BENCH = "tb_lna_stab"
BANDS = (18, 21, 24)
CODES = range(16)
RING = {18: 1.85e9, 21: 2.1e9, 24: 2.45e9}  # whole periods in the 20 ns between the windows
# At the bench's 10 ps step the trapezoidal rule reads up to 1.4 % less decay at 2.45 GHz (0.1 % at 5 ps).
KICK_REL = 0.015
SPAN = 20e-9
STATED = "LTP RTP CEP1 CEP2 LTN RTN CEN1 CEN2 LCP RCP CCP RDP LCN RCN CCN RDN".split()
TANK_FIRST, TANK_STEP = {18: 1.6e-12, 21: 1.1e-12, 24: 0.8e-12}, 30e-15


def hand_growth_db(decay):
    return -20 * math.log10(math.e) * decay * SPAN


def decay_for(growth_db):
    return -growth_db / (20 * math.log10(math.e) * SPAN)


# THE BLOCK THROUGH ITS PINS ONLY
def test_lna_only_through_its_pins():
    lines = top_level(BENCH)
    assert [words for words in lines if words[0][0] in "Xx"] == [["x1", *PINS[:-1], "0", "lna"]]
    assert not [words for words in lines if words[0][0] in "GgFfHhBbEe"]
    assert [words[:3] for words in lines if words[0][0] in "Ii"] == [["Ikick", "out_n", "out_p"]]
    sources = {words[0]: words[1:] for words in lines if words[0][0] in "Vv"}
    for pin in CONTROLS:
        assert sources.pop(f"V{pin}") == [pin, "0", f"{{level_{pin}}}"]
    assert sources == {"Vdd": ["vdd", "0", "{vdd}"]}


def test_inputs_see_the_chokes_only():
    lines = top_level(BENCH)
    on_inputs = sorted(words[0] for words in lines if words[0][0] in "RLCVIE" and {"in_p", "in_n"} & set(words[1:3]))
    assert on_inputs == ["CCN", "CCP", "LCN", "LCP", "RCN", "RCP"]


def test_tank_and_choke_equal_the_sp_bench():
    def parts(bench):
        return {words[0]: words for words in top_level(bench) if words[0] in STATED}
    assert parts(BENCH) == parts("tb_lna_sp")
    assert len(parts(BENCH)) == len(STATED)
    for name in ("rtank", "rchoke"):
        assert bench_param(BENCH, name) == bench_param("tb_lna_sp", name)
    assert bench_param(BENCH, "ltank").split()[1:3] == bench_param("tb_lna_sp", "ltank").split()[1:3]


def test_codes_give_the_pin_levels(tmp_path):
    figures = run(levels_deck(BENCH), tmp_path)
    for code in CODES:
        for bit in range(4):
            assert figures[f"trim_{code}_bit{bit}"] == pytest.approx(1.2 * (code >> bit & 1), abs=1e-9), (code, bit)
    for band in range(3):
        for bit in range(2):
            assert figures[f"band_{band}_bit{bit}"] == pytest.approx(1.2 * (band >> bit & 1), abs=1e-9), (band, bit)


# KNOWN LOADS
def resonator(decays, rails=("vdd", "0")):
    """A parallel RLC from each output to its rail, ringing at RING of the band with the decay of
    decays[band][code] (1/s, negative for growth). The block reads its code from the trim pins: each
    code has its own RLC on each side, which loads the output only where the decoded pins give that
    code, and the band comes from band_code. C steps with the trim code as a bank would, and out_p
    returns to the supply and out_n to ground, so a transient that did not start from the operating
    point rings before the kick."""
    def table(values, code):
        text = "0"
        for band in BANDS:
            text = f"(band_code=={(band - 18) // 3})?{values[band][code]:.10g}:({text})"
        return "{" + text + "}"
    capacitance = {band: [TANK_FIRST[band] + code * TANK_STEP for code in CODES] for band in BANDS}
    inductance = {band: [1 / (capacitance[band][code] * ((2 * math.pi * RING[band]) ** 2 + decays[band][code] ** 2))
                         for code in CODES] for band in BANDS}
    resistance = {band: [1 / (2 * decays[band][code] * capacitance[band][code]) for code in CODES] for band in BANDS}
    lines = []
    for code in CODES:
        lines += [f".param cring{code}={table(capacitance, code)}", f".param lring{code}={table(inductance, code)}",
                  f".param rring{code}={table(resistance, code)}",
                  f"BSEL{code} sel{code} 0 V=abs({TRIM_CODE} - {code}) < 0.5 ? 1 : 0"]
        # ngspice's switches read as open in .ac, so each code's RLC hangs on a copy of the output's voltage
        # and only the decoded code's current returns to the output. The 1 mohm in series with L leaves
        # the copies' currents defined at DC (at 1 nohm the ring before the kick grew to 29 uV) and adds
        # r/2L, about 1e5/s, to the decay: 0.3 % of the least decay here, that of the +6 dB ring.
        for side, rail in zip("pn", rails):
            lines += [f"ER{side}{code} copy_{side}{code} {rail} out_{side} {rail} 1",
                      f"VR{side}{code} copy_{side}{code} ring_{side}{code} 0",
                      f"RR{side}{code} ring_{side}{code} {rail} {{rring{code}}}",
                      f"LR{side}{code} ring_{side}{code} coil_{side}{code} {{lring{code}}}",
                      f"RL{side}{code} coil_{side}{code} {rail} 1m",
                      f"CR{side}{code} ring_{side}{code} {rail} {{cring{code}}}",
                      f"BR{side}{code} out_{side} {rail} I=v(sel{code})*i(VR{side}{code})"]
    return "\n".join(lines)


def stab_deck(load):
    params = re.findall(r"^\.param (?:band_code|level_trim|ikick|sweep_start).*$", netlist(BENCH), re.MULTILINE)
    trims = [f"Vtrim{bit}" for bit in range(4)]
    return "\n".join(["* lna stab bench measurement on a known load", ".param vdd=1.2", *params,
                      bench_lines(BENCH, ["Vdd", "Ikick", *trims]), load, control_block(BENCH), ".end"])


def decays_with_worst(worst, growth_db, others_db=-90.0):
    """Decays whose growth is growth_db[band] at worst[band], falling linearly to others_db at the far
    end of the trim range."""
    table = {}
    for band in BANDS:
        far = max(worst[band], 15 - worst[band])
        table[band] = [decay_for(growth_db[band] + (others_db - growth_db[band]) * abs(code - worst[band]) / far)
                       for code in CODES]
    return table


@pytest.mark.parametrize("worst, growth", [
    ({18: 0, 21: 15, 24: 6}, {18: -40.0, 21: -55.0, 24: -70.0}),
    ({18: 15, 21: 6, 24: 0}, {18: -70.0, 21: -55.0, 24: -40.0}),
], ids=["low_band_worst", "high_band_worst"])
def test_worst_code_of_each_band_and_worst_band(tmp_path, worst, growth):
    decays = decays_with_worst(worst, growth)
    figures = run(stab_deck(resonator(decays)), tmp_path)
    for band in BANDS:
        for code in CODES:
            decay = decays[band][code]
            capacitance = TANK_FIRST[band] + code * TANK_STEP
            natural = math.sqrt((2 * math.pi * RING[band]) ** 2 + decay ** 2) / (2 * math.pi)
            assert figures[f"adm_{band}_code{code}_freq_mhz"] == pytest.approx(natural / 1e6, rel=1e-4)
            # each side has G = 2*decay*C, and the two sides in series halve it
            assert figures[f"adm_{band}_code{code}_g_us"] == pytest.approx(decay * capacitance * 1e6, rel=1e-3)
            assert figures[f"adm_{band}_code{code}_growth_db"] == pytest.approx(hand_growth_db(decay), rel=2e-3)
        assert figures[f"stab_worst_code_{band}"] == worst[band]
        assert figures[f"kick_code_{band}"] == worst[band]
        assert figures[f"stab_margin_{band}_db"] == pytest.approx(-20 - growth[band], abs=0.1)
        assert figures[f"growth_{band}_db"] == pytest.approx(growth[band], rel=KICK_REL)
        assert figures[f"ring_{band}_before_uv"] < 1e-3
    assert figures["growth_db"] == pytest.approx(max(growth.values()), rel=KICK_REL)
    assert figures["growth_db"] == max(figures[f"growth_{band}_db"] for band in BANDS)


@pytest.mark.parametrize("limit_side", [-19.9, -20.1])
def test_growth_on_each_side_of_the_row(tmp_path, limit_side):
    worst = {18: 3, 21: 3, 24: 3}
    growth = {18: -60.0, 21: limit_side, 24: -60.0}
    figures = run(stab_deck(resonator(decays_with_worst(worst, growth))), tmp_path)
    assert figures["growth_db"] == pytest.approx(limit_side, abs=0.1)
    assert (figures["growth_db"] > -20) == (limit_side > -20)
    assert (figures["stab_margin_21_db"] < 0) == (limit_side > -20)


def test_growing_ring_reads_positive(tmp_path):
    worst = {18: 9, 21: 0, 24: 0}
    figures = run(stab_deck(resonator(decays_with_worst(worst, {18: 6.0, 21: -60.0, 24: -60.0}))), tmp_path)
    assert figures["adm_18_code9_g_us"] < 0
    assert figures["adm_18_code9_growth_db"] == pytest.approx(6.0, abs=0.05)
    assert figures["growth_db"] == pytest.approx(6.0, abs=0.05)


def test_second_resonance_is_judged_too(tmp_path):
    """A second, lighter-damped parallel tank in series on each side rings at 2.9 GHz. The kick source
    sees the poles of both tanks, so every code reads the second tank's decay."""
    decays = decays_with_worst({18: 0, 21: 0, 24: 0}, {18: -70.0, 21: -70.0, 24: -70.0})
    second = decay_for(-30.0)
    capacitance = 0.5e-12
    inductance = 1 / (capacitance * ((2 * math.pi * 2.9e9) ** 2 + second ** 2))
    resistance = 1 / (2 * second * capacitance)
    load = resonator(decays, rails=("mid_p", "mid_n"))
    load += "".join(f"\nRS{side} mid_{side} {rail} {resistance:.10g}\nLS{side} mid_{side} {rail} {inductance:.10g}"
                    f"\nCS{side} mid_{side} {rail} {capacitance:.10g}" for side, rail in (("p", "vdd"), ("n", "0")))
    figures = run(stab_deck(load), tmp_path)
    for band in BANDS:
        assert figures[f"adm_{band}_code0_freq_mhz"] == pytest.approx(2900, rel=1e-3)
        assert figures[f"adm_{band}_code0_growth_db"] == pytest.approx(-30.0, abs=0.3)


# RUNS THAT CANNOT MEASURE
def test_load_without_resonance_fails(tmp_path):
    output = run_fails(stab_deck("RP out_p vdd 1k\nRN out_n 0 1k"), tmp_path, "adm_18_code0_growth_db")
    assert "code_shows_no_resonance" in output


def test_resonance_at_the_sweep_edge_fails(tmp_path):
    decays = decays_with_worst({18: 0, 21: 0, 24: 0}, {18: -60.0, 21: -60.0, 24: -60.0})
    deck = stab_deck(resonator(decays)).replace("sweep_start=1.2e9", "sweep_start=1.84e9")
    assert "resonance_at_sweep_edge" in run_fails(deck, tmp_path, "adm_18_code0_growth_db")


def test_kick_without_ring_fails(tmp_path):
    decays = decays_with_worst({18: 0, 21: 0, 24: 0}, {18: -60.0, 21: -60.0, 24: -60.0})
    deck = stab_deck(resonator(decays)).replace("ikick=0.5m", "ikick=0")
    output = run_fails(deck, tmp_path, "growth_db")
    assert "kick_left_no_ring" in output
    assert not re.search(r"^growth_18_db\s*=", output, re.MULTILINE)


def test_missing_ring_step_fails(tmp_path):
    decays = decays_with_worst({18: 0, 21: 0, 24: 0}, {18: -60.0, 21: -60.0, 24: -60.0})
    deck = stab_deck(resonator(decays)).replace(" ring_step=10p", "")
    assert "ring_step" in run_fails(deck, tmp_path, "growth_db")
