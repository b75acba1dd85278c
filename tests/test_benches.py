import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from ngspice_deck import run_deck as run, run_fails, simulate  # noqa: E402

NETLIST = ROOT / "build" / "netlist"
BAND = [2.10e9 + 5e6 * step for step in range(15)]
BENCHES = ["tb_sp", "tb_noise", "tb_op"]
CENTRE = 2.135e9
CODES = range(16)
FIRST, STEP = 700e-15, 30e-15  # trim range of the known loads, not the design's


def control_block(bench, folder=NETLIST):
    """The .control block with the .csparam lines that feed it."""
    path = folder / f"{bench}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make netlist")
    text = path.read_text()
    match = re.search(r"^(\.csparam .*\n)*\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError(f"{path} has no .control block")
    return match.group(0)


def bench_param(bench, name, folder=NETLIST):
    """The bench's own .param line that defines name."""
    found = re.findall(rf"^\.param {name}=.*$", (folder / f"{bench}.spice").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{bench} has no single .param {name}")
    return found[0]


def trim(bench, step=STEP):
    """The trim range of the known loads, with the bench's own rule for ctank."""
    given = f" ctank_step={step:.6g}" if step is not None else ""
    return "\n".join([f".param ctank_first={FIRST:.6g}{given} trim_code=7 ctank_detune=0", bench_param(bench, "ctank")])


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
        trim("tb_sp"),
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


# SUPPLY CURRENT

def test_supply_current(tmp_path):
    figures = run(trim_deck("tb_op", tank_load(4.2) + "\nRL vdd 0 200"), tmp_path)
    assert figures["idd_hi_ma"] == pytest.approx(6.0, rel=1e-6)
    assert figures["trim_21"] == 4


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
                      trim("tb_noise"), bench_lines("tb_noise", SOURCE), network, control_block("tb_noise"), ".end"])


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


# TRIM SEARCH
STIMULUS = {"tb_sp": ["V1", "V2"], "tb_op": ["V1", "V2", "Vdd"], "tb_noise": list(SOURCE)}


def resonant(code):
    """The inductance that resonates with the tank capacitance of code (a fraction too) at the centre."""
    return 1 / ((2 * math.pi * CENTRE) ** 2 * (FIRST + code * STEP))


def tank_load(peak, shift="0", terminated=True):
    """Each output: a transconductance from its port into a parallel RLC whose C is ctank (plus shift),
    resonant at the centre frequency when the code is peak. The ports see 75 ohm, so Sdd11 is not 0."""
    lines = []
    for side in ("p", "n"):
        lines += [f"RT{side} port_{side} 0 75"] if terminated else []
        lines += [f"G{side} out_{side} 0 port_{side} 0 10m", f"R{side} out_{side} 0 1k",
                  f"L{side} out_{side} 0 {resonant(peak):.15g}", f"C{side} out_{side} 0 {{ctank+{shift}}}"]
    return "\n".join(lines)


def trim_deck(bench, load, step=STEP):
    """A bench's own stimulus and control block on a known load."""
    return "\n".join([f"* {bench} trim search on a known load", ".param vdd=1.2 feedback=1", trim(bench, step),
                      bench_lines(bench, STIMULUS[bench]), load, control_block(bench), ".end"])


def hand_code(peak):
    """The code of the largest |Z| of the tank at the centre, the lower one on a tie."""
    omega = 2 * math.pi * CENTRE
    inductance = resonant(peak)
    gains = [abs(1 / (1e-3 + 1j * (omega * (FIRST + code * STEP) - 1 / (omega * inductance)))) for code in CODES]
    return next(code for code in CODES if gains[code] >= max(gains) * (1 - 1e-9))


# The peak near the low end and then near the high end, with the runner-up once above and once below
@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("peak, code", [(2.3, 2), (12.7, 13)], ids=["low", "high"])
def test_trim_takes_the_code_of_largest_gain(tmp_path, bench, peak, code):
    assert hand_code(peak) == code
    figures = run(trim_deck(bench, tank_load(peak)), tmp_path)
    assert figures["trim_21"] == code
    assert figures["ctank_21_ff"] == pytest.approx((FIRST + code * STEP) * 1e15, rel=1e-6)


@pytest.mark.parametrize("bench", BENCHES)
def test_trim_tie_takes_the_lower_code(tmp_path, bench):
    assert hand_code(5.5) == 5
    figures = run(trim_deck(bench, tank_load(5.5)), tmp_path)
    assert figures["trim_21"] == 5
    assert figures["ctank_21_ff"] == pytest.approx((FIRST + 5 * STEP) * 1e15, rel=1e-6)


def buffered_tank_load(peak, shift):
    """tank_load with noiseless parts, read through a buffer, a noisy 1k in series and a noiseless 1k load,
    so that the NF falls as the tank's |Z| rises."""
    inductance = resonant(peak)
    lines = []
    for side in ("p", "n"):
        lines += [f"RT{side} port_{side} 0 75 noisy=0", f"G{side} tank_{side} 0 port_{side} 0 10m",
                  f"R{side} tank_{side} 0 1k noisy=0", f"L{side} tank_{side} 0 {inductance:.15g}",
                  f"C{side} tank_{side} 0 {{ctank+{shift}}}", f"EB{side} buffer_{side} 0 tank_{side} 0 1",
                  f"RO{side} buffer_{side} out_{side} 1k", f"RL{side} out_{side} 0 1k noisy=0"]
    return "\n".join(lines), inductance


def buffered_nf_db(inductance, capacitance):
    """NF over the band with only the two 1k series resistors noisy, at 290 K. Each source half drives
    75 ohm through 50 ohm, and the 1k load halves the buffer output and the series resistor noise alike."""
    output = 2 * 4 * 1.380649e-23 * 290 * 1e3 / 4
    nf = []
    for frequency in BAND:
        omega = 2 * math.pi * frequency
        tank = abs(1 / (1e-3 + 1j * (omega * capacitance - 1 / (omega * inductance))))
        gain = 10e-3 * tank * (2 * 0.5 * 75 / 125) * 0.5
        nf.append(10 * math.log10(1 + output / gain ** 2 / (4 * 1.380649e-23 * 290 * 100)))
    return nf


def test_sdd11_at_the_chosen_code_and_half_a_step_either_side(tmp_path):
    """The gain peaks at code 10.3. Each port sees 50 ohm and a series LC whose C is ctank, resonant at
    code 10.4, so that Sdd11 follows the detuning closely."""
    inductance = resonant(10.4)
    ports = [f"RS{side} port_{side} a_{side} 50\nLS{side} a_{side} b_{side} {inductance:.15g}\n"
             f"CS{side} b_{side} 0 {{ctank}}" for side in ("p", "n")]
    figures = run(trim_deck("tb_sp", "\n".join([tank_load(10.3, terminated=False), *ports])), tmp_path)
    assert figures["trim_21"] == 10
    for name, capacitance in (("s11_21_hi_db", FIRST + 10 * STEP), ("s11_21_hi_ctank_low_db", FIRST + 9.5 * STEP),
                              ("s11_21_hi_ctank_high_db", FIRST + 10.5 * STEP)):
        sides = [50 + 2j * math.pi * frequency * inductance + 1 / (2j * math.pi * frequency * capacitance)
                 for frequency in BAND]
        assert figures[name] == pytest.approx(max(gamma_db(2 * side) for side in sides), abs=0.01)


def test_noise_runs_at_the_high_gain_code(tmp_path):
    """In common gate the tank takes 200 fF more, which would move the peak from code 9.2 to 2.5.
    Both noise runs must stay at code 9."""
    load, inductance = buffered_tank_load(9.2, "(1-feedback)*200f")
    figures = run(trim_deck("tb_noise", ".temp 16.85\n" + load), tmp_path)
    assert figures["trim_21"] == 9
    feedback = buffered_nf_db(inductance, FIRST + 9 * STEP)
    reference = buffered_nf_db(inductance, FIRST + 9 * STEP + 200e-15)
    assert figures["nf_21_hi_db"] == pytest.approx(max(feedback), abs=0.01)
    assert figures["nf_cg_21_db"] == pytest.approx(max(reference), abs=0.01)
    differences = [cg - fb for cg, fb in zip(reference, feedback)]
    assert figures["nf_cg_minus_fb_21_db"] == pytest.approx(min(differences), abs=0.005)


@pytest.mark.parametrize("bench", BENCHES)
def test_trim_without_step_fails(tmp_path, bench):
    result = simulate(trim_deck(bench, tank_load(5.2), step=None), tmp_path)
    assert result.returncode != 0
    assert "ctank_step" in result.stdout + result.stderr
    assert "trim_21" not in result.stdout


@pytest.mark.parametrize("bench", BENCHES)
def test_trim_without_any_gain_fails(tmp_path, bench):
    dead = tank_load(5.2).replace("10m", "0")
    assert "trim_search_found_no_gain" in run_fails(trim_deck(bench, dead), tmp_path, "ctank_21_ff")
