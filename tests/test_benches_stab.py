import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from ngspice_deck import run_deck as run, run_fails  # noqa: E402
from test_benches import NETLIST, FIRST, STEP, bench_lines, bench_param, control_block, trim  # noqa: E402

KICK = {"ikick": 0.5e-3, "tkick": 1e-9, "rise": 10e-12, "width": 80e-12}
RING_FREQUENCY = 2.1e9  # 42 whole periods between the two windows, so the ratio is exactly the decay
WINDOWS = {"early": (6e-9, 11e-9), "late": (26e-9, 31e-9)}


# BENCHES CARRY THE SAME TANK, CHOKE AND BIAS AS THE OP BENCH
def body(bench):
    lines = (NETLIST / f"{bench}.spice").read_text().splitlines()
    return {line for line in lines if line.split()[:1] and line.split()[0][0] in "RLCXE"}


@pytest.mark.parametrize("bench", ["tb_stab", "tb_startup"])
def test_bench_parts_equal_the_op_bench(bench):
    for name in ("ltank", "ctank_first", "ctank", "rtank", "rchoke", "iref_n"):
        assert bench_param(bench, name) == bench_param("tb_op", name)
    ports = {"CBP", "CBN"} if bench == "tb_stab" else set()
    assert body(bench) == {line for line in body("tb_op") if line.split()[0] not in ports}


def test_stab_inputs_are_open():
    lines = [line.split() for line in (NETLIST / "tb_stab.spice").read_text().splitlines() if line.strip()]
    on_inputs = sorted(words[0] for words in lines if words[0][0] in "RLCVIE" and {"in_p", "in_n"} & set(words[1:3]))
    assert on_inputs == ["CCN", "CCP", "LCN", "LCP", "RCN", "RCP"]
    assert ["Ikick", "out_n", "out_p"] == next(words[:3] for words in lines if words[0] == "Ikick")


# RING OF A KNOWN RESONATOR
def resonator(decay_low, decay_high):
    """Each output: a parallel RLC whose C is ctank and whose envelope decays at decay_low at code 0 and
    decay_high at code 15 (1/s, negative for growth), ringing at exactly RING_FREQUENCY. out_p returns to
    the supply and out_n to ground, so a transient that did not start from the operating point rings
    before the kick."""
    lines = [f".param decay={{{decay_low:.6g}+trim_code*({decay_high:.6g}-({decay_low:.6g}))/15}}",
             f".param omega_ring={2 * math.pi * RING_FREQUENCY:.10g}",
             ".param rring={1/(2*decay*ctank)} lring={1/(ctank*(omega_ring*omega_ring+decay*decay))}"]
    for side, node in (("p", "vdd"), ("n", "0")):
        lines += [f"R{side} out_{side} {node} {{rring}}", f"L{side} out_{side} {node} {{lring}}",
                  f"C{side} out_{side} 0 {{ctank}}"]
    return "\n".join(lines)


def stab_deck(load):
    return "\n".join(["* stab bench measurement on a known load", ".param vdd=1.2", trim("tb_stab"),
                      bench_param("tb_stab", "ikick"), bench_lines("tb_stab", ["Vdd", "Ikick"]), load,
                      control_block("tb_stab"), ".end"])


def ring_pp(decay, capacitance):
    """Peak to peak of v(out_p) - v(out_n) in each window, from the impulse response of the parallel RLC
    integrated over the trapezoidal kick, on a 0.1 ps grid."""
    omega = 2 * math.pi * RING_FREQUENCY
    pole = complex(-decay, omega)
    weight = (1 + 1j * decay / omega) / capacitance
    rise, width, start = KICK["rise"], KICK["width"], KICK["tkick"]
    tau = np.linspace(start, start + 2 * rise + width, 20001)
    current = KICK["ikick"] * np.clip(np.minimum(tau - start, start + 2 * rise + width - tau) / rise, 0, 1)
    charge = np.trapezoid(current * np.exp(-pole * tau), tau)
    amplitudes = {}
    for name, (begin, end) in WINDOWS.items():
        time = np.arange(begin, end, 0.1e-12)
        ring = 2 * np.real(weight * charge * np.exp(pole * time))
        amplitudes[name] = ring.max() - ring.min()
    return amplitudes


def hand_growth_db(decay):
    return 20 * math.log10(math.exp(-decay * 20e-9))


@pytest.mark.parametrize("decay_low, decay_high", [(1e8, 3e8), (3e8, 1e8), (-5e7, 2e8)],
                         ids=["code0_worse", "code15_worse", "code0_growing"])
def test_growth_of_each_code_and_the_worse(tmp_path, decay_low, decay_high):
    figures = run(stab_deck(resonator(decay_low, decay_high)), tmp_path)
    for code, decay in ((0, decay_low), (15, decay_high)):
        capacitance = FIRST + code * STEP
        hand = ring_pp(decay, capacitance)
        assert figures[f"ctank_21_code{code}_ff"] == pytest.approx(capacitance * 1e15, rel=1e-9)
        assert figures[f"ring_21_code{code}_early_uv"] == pytest.approx(hand["early"] * 1e6, rel=0.005)
        assert figures[f"ring_21_code{code}_late_uv"] == pytest.approx(hand["late"] * 1e6, rel=0.005)
        assert figures[f"growth_21_code{code}_db"] == pytest.approx(hand_growth_db(decay), abs=0.05)
        assert figures[f"ring_21_code{code}_before_uv"] < 1e-3
    assert figures["growth_db"] == pytest.approx(hand_growth_db(min(decay_low, decay_high)), abs=0.05)
    assert figures["growth_db"] == max(figures["growth_21_code0_db"], figures["growth_21_code15_db"])


def test_growing_ring_reads_positive(tmp_path):
    figures = run(stab_deck(resonator(-5e7, -5e7)), tmp_path)
    assert figures["growth_db"] == pytest.approx(20 * math.log10(math.exp(1.0)), abs=0.05)


# RUNS THAT CANNOT MEASURE
def test_load_without_ring_fails(tmp_path):
    assert "kick_left_no_ring" in run_fails(stab_deck("RP out_p vdd 1k\nRN out_n 0 1k"), tmp_path, "growth_db")


def test_missing_ring_step_fails(tmp_path):
    deck = stab_deck(resonator(1e8, 3e8)).replace(" ring_step=5p", "")
    assert "ring_step" in run_fails(deck, tmp_path, "growth_db")


# SUPPLY CURRENT AFTER THE RAMP
RAMP, SUPPLY = 1e-6, 1.2


def startup_deck(load):
    return "\n".join(["* startup bench measurement on a known load", f".param vdd={SUPPLY}",
                      bench_param("tb_startup", "tramp"), bench_lines("tb_startup", ["Vdd", "Vbias"]),
                      "RB vbias 0 10k", load, control_block("tb_startup"), ".end"])


def test_capacitor_still_charging_reads_high(tmp_path):
    """1 k to ground and a series RC of 0.5 us. After the ramp the capacitor current C*slope*(1 - e^-2)
    decays for another 1 us, so it is e^-2 of that at 2 us, which puts the ratio just above 1.05."""
    capacitance, tau = 520e-12, 0.5e-6
    load = f"R1 vdd 0 1k\nR2 vdd mid {tau / capacitance:.10g}\nC2 mid 0 {capacitance:.10g}"
    figures = run(startup_deck(load), tmp_path)
    charging = capacitance * SUPPLY / RAMP * (1 - math.exp(-RAMP / tau)) * math.exp(-RAMP / tau)
    assert figures["idd_op_ma"] == pytest.approx(1.2, rel=1e-6)
    assert figures["startup_ratio"] == pytest.approx(1 + charging / (SUPPLY / 1e3), abs=1e-3)
    assert figures["startup_ratio"] > 1.05


def test_inductor_lagging_reads_low(tmp_path):
    """A series RL of 0.5 us. Its current trails the ramp by slope*tau/R*(1 - e^-2), and e^-2 of that
    deficit is left at 2 us, which puts the ratio just below 0.95."""
    tau = 0.5e-6
    figures = run(startup_deck(f"R1 vdd mid 1k\nL1 mid 0 {tau * 1e3:.10g}"), tmp_path)
    assert figures["startup_ratio"] == pytest.approx(1 - tau / RAMP * (1 - math.exp(-2)) * math.exp(-2), abs=1e-3)
    assert figures["startup_ratio"] < 0.95


def test_supply_without_current_fails(tmp_path):
    assert "supply_draws_no_current" in run_fails(startup_deck("C1 vdd 0 1p"), tmp_path, "startup_ratio")


def test_missing_supply_source_fails(tmp_path):
    deck = startup_deck("R1 vdd 0 1k").replace(bench_lines("tb_startup", ["Vdd"]) + "\n", "Vx vdd 0 1.2\n")
    run_fails(deck, tmp_path, "startup_ratio")
