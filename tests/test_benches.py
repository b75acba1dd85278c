import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from ngspice_deck import run_deck as run, simulate  # noqa: E402

NETLIST = ROOT / "build" / "netlist"
BAND = [2.10e9 + 5e6 * step for step in range(15)]


def control_block(bench, folder=NETLIST):
    path = folder / f"{bench}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make netlist")
    text = path.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError(f"{path} has no .control block")
    return match.group(0)


def bench_lines(bench, names, folder=NETLIST):
    """Lines of the bench's own netlist that start with these instance names."""
    lines = (folder / f"{bench}.spice").read_text().splitlines()
    found = [line for line in lines if line.split()[:1] and line.split()[0] in names]
    if len(found) != len(names):
        raise ValueError(f"{bench} lacks some of {', '.join(names)}")
    return "\n".join(found)


def sp_deck(load):
    return "\n".join([
        "* sp bench measurement on a known load",
        "" if "ctank_detune" in load else ".param ctank_detune=0",
        "V1 port_p 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 port_n 0 dc 0 ac 1 180 portnum 2 z0 50",
        load,
        "E1 out_p 0 port_p 0 3",
        "E2 out_n 0 port_n 0 3",
        control_block("tb_sp"),
        ".end",
    ])


def gamma_db(zdiff):
    return 20 * math.log10(abs((zdiff - 100) / (zdiff + 100)))


def gain_db(zside):
    return 20 * math.log10(abs(3 * 2 * zside / (zside + 50)))


# HAND CALCULATIONS

def test_resistive_mismatch(tmp_path):
    figures = run(sp_deck("R1 port_p 0 75\nR2 port_n 0 75"), tmp_path)
    assert figures["s11_21_hi_db"] == pytest.approx(gamma_db(150), abs=0.01)
    assert figures["s11_zin_21_hi_db"] == pytest.approx(gamma_db(150), abs=0.01)
    assert figures["gain_21_hi_db"] == pytest.approx(gain_db(75), abs=0.01)


def test_differential_match_through_cross_resistor(tmp_path):
    figures = run(sp_deck("R1 port_p 0 75\nR2 port_n 0 75\nRX port_p port_n 300"), tmp_path)
    assert figures["s11_21_hi_db"] < -60
    assert figures["s11_zin_21_hi_db"] < -60
    assert figures["gain_21_hi_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)


# WORST AND LEAST OVER THE BAND, BOTH ORDERS

def test_worst_at_upper_edge(tmp_path):
    figures = run(sp_deck("R1 port_p a 50\nL1 a 0 1n\nR2 port_n b 50\nL2 b 0 1n"), tmp_path)
    sides = [50 + 2j * math.pi * frequency * 1e-9 for frequency in BAND]
    assert figures["s11_21_hi_db"] == pytest.approx(max(gamma_db(2 * z) for z in sides), abs=0.01)
    assert figures["s11_21_hi_db"] == pytest.approx(gamma_db(2 * sides[-1]), abs=0.01)
    assert figures["gain_21_hi_db"] == pytest.approx(min(gain_db(z) for z in sides), abs=0.01)


def test_worst_at_lower_edge(tmp_path):
    figures = run(sp_deck("R1 port_p a 50\nC1 a 0 3p\nR2 port_n b 50\nC2 b 0 3p"), tmp_path)
    sides = [50 + 1 / (2j * math.pi * frequency * 3e-12) for frequency in BAND]
    assert figures["s11_21_hi_db"] == pytest.approx(max(gamma_db(2 * z) for z in sides), abs=0.01)
    assert figures["s11_21_hi_db"] == pytest.approx(gamma_db(2 * sides[0]), abs=0.01)
    assert figures["gain_21_hi_db"] == pytest.approx(min(gain_db(z) for z in sides), abs=0.01)


def test_detuned_tank_figures(tmp_path):
    load = ".param ctank_centre=1.86p ctank_detune=0\n.param ctank={ctank_centre+ctank_detune}\nR1 port_p a 50\nC1 a 0 {ctank}\nR2 port_n b 50\nC2 b 0 {ctank}"
    figures = run(sp_deck(load), tmp_path)
    for name, capacitance in (("s11_21_hi_ctank_low_db", 1.84e-12), ("s11_21_hi_ctank_high_db", 1.88e-12)):
        sides = [50 + 1 / (2j * math.pi * frequency * capacitance) for frequency in BAND]
        assert figures[name] == pytest.approx(gamma_db(2 * sides[0]), abs=0.01)


# SUPPLY CURRENT

def test_supply_current(tmp_path):
    deck = "\n".join(["* op bench measurement on a known load", ".param vdd=1.2",
                      "Vdd vdd 0 {vdd}", "RL vdd 0 200", control_block("tb_op"), ".end"])
    figures = run(deck, tmp_path)
    assert figures["idd_hi_ma"] == pytest.approx(6.0, rel=1e-6)


# BROKEN INPUTS

def test_missing_port_fails_naming_it(tmp_path):
    deck = sp_deck("R1 port_p 0 75\nR2 port_n 0 75").replace("V2 port_n 0 dc 0 ac 1 180 portnum 2 z0 50\n", "")
    result = simulate(deck, tmp_path)
    assert result.returncode != 0
    assert "Only one RF Port is found" in result.stdout + result.stderr
    assert "s11_21_hi_db" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        control_block("tb_sp", tmp_path)


def test_netlist_without_control_fails(tmp_path):
    (tmp_path / "tb_sp.spice").write_text("* garbled\nR1 a 0 1\n.end\n")
    with pytest.raises(ValueError):
        control_block("tb_sp", tmp_path)


# NOISE FIGURE
SOURCE = ("Vsrc", "EP", "EN", "RSP", "RSN")


def noise_deck(network):
    """The noise bench's own source and measurement on a network at 290 K, where the NF of a
    matched passive network equals its loss."""
    return "\n".join(["* noise bench measurement on a known network", ".temp 16.85", ".param feedback=1",
                      bench_lines("tb_noise", SOURCE), network, control_block("tb_noise"), ".end"])


def shunt_network(series):
    """Each side: series element to the output, a noisy shunt and a noiseless load there."""
    return "\n".join([".param rsh={100+100*feedback}",
                      f"X1 port_p out_p {series}", f"X2 port_n out_n {series}",
                      "R1 out_p 0 {rsh}", "R2 out_n 0 {rsh}",
                      "RL1 out_p 0 1k noisy=0", "RL2 out_n 0 1k noisy=0"])


def shunt_nf_db(series, shunt):
    """F = 1 + |Zs|^2/(Rsh*Rs) at 290 K, with Zs the source and series element of one side."""
    return [10 * math.log10(1 + abs(50 + series(2 * math.pi * frequency)) ** 2 / (shunt * 50)) for frequency in BAND]


def series_subcircuit(element):
    return f".subckt series a b\n{element}\n.ends"


def test_matched_pad_nf_equals_loss(tmp_path):
    ratio = 10 ** (6 / 20)
    arm, shunt = 50 * (ratio - 1) / (ratio + 1), 100 * ratio / (ratio ** 2 - 1)
    pad = []
    for side in ("p", "n"):
        pad += [f"RA{side} port_{side} mid_{side} {arm}", f"RB{side} mid_{side} 0 {shunt}",
                f"RC{side} mid_{side} out_{side} {arm}", f"RL{side} out_{side} 0 50 noisy=0"]
    figures = run(noise_deck("\n".join(pad)), tmp_path)
    assert figures["nf_21_hi_db"] == pytest.approx(6.0, abs=0.05)
    assert figures["nf_cg_21_db"] == pytest.approx(6.0, abs=0.05)
    assert figures["nf_cg_minus_fb_21_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("element, impedance, worst_index", [
    ("L1 a b 10n", lambda omega: 1j * omega * 10e-9, -1),
    ("C1 a b 0.5p", lambda omega: 1 / (1j * omega * 0.5e-12), 0),
], ids=["rising", "falling"])
def test_worst_nf_and_least_difference_over_band(tmp_path, element, impedance, worst_index):
    network = series_subcircuit(element) + "\n" + shunt_network("series")
    figures = run(noise_deck(network), tmp_path)
    feedback, reference = shunt_nf_db(impedance, 200), shunt_nf_db(impedance, 100)
    assert figures["nf_21_hi_db"] == pytest.approx(max(feedback), abs=0.01)
    assert figures["nf_21_hi_db"] == pytest.approx(feedback[worst_index], abs=0.01)
    assert figures["nf_cg_21_db"] == pytest.approx(max(reference), abs=0.01)
    differences = [cg - fb for cg, fb in zip(reference, feedback)]
    assert figures["nf_cg_minus_fb_21_db"] == pytest.approx(min(differences), abs=0.005)
    assert abs(max(feedback) - min(feedback)) > 0.1


def test_noise_missing_output_fails(tmp_path):
    network = series_subcircuit("R1 a b 10") + "\n" + shunt_network("series").replace("out_n", "out_x")
    with pytest.raises(AssertionError, match="out_n"):
        run(noise_deck(network), tmp_path)


def test_noise_garbled_netlist_fails(tmp_path):
    network = series_subcircuit("R1 a b 10") + "\n" + shunt_network("series").replace("R1 out_p 0 {rsh}", "R1 out_p")
    with pytest.raises(AssertionError, match="not a valid resistor instance line"):
        run(noise_deck(network), tmp_path)


def test_noise_bench_without_source_fails(tmp_path):
    (tmp_path / "tb_noise.spice").write_text("* garbled\nR1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ValueError):
        bench_lines("tb_noise", SOURCE, tmp_path)
