import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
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


def run(deck, tmp_path):
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def sp_deck(load):
    return "\n".join([
        "* sp bench measurement on a known load",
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

def test_missing_port_gives_no_figure(tmp_path):
    deck = sp_deck("R1 port_p 0 75\nR2 port_n 0 75").replace("V2 port_n 0 dc 0 ac 1 180 portnum 2 z0 50\n", "")
    figures = run(deck, tmp_path)
    assert "s11_21_hi_db" not in figures


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        control_block("tb_sp", tmp_path)


def test_netlist_without_control_fails(tmp_path):
    (tmp_path / "tb_sp.spice").write_text("* garbled\nR1 a 0 1\n.end\n")
    with pytest.raises(ValueError):
        control_block("tb_sp", tmp_path)
