import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import iip2  # noqa: E402
import iip3  # noqa: E402
from ngspice_deck import netlist, run_deck, run_fails  # noqa: E402
from test_benches import bench_lines, bench_param  # noqa: E402
from test_benches_lna import CONTROLS, CORNER, DEAD, PINS, TRIM_CODE, top_level, without_subcircuits  # noqa: E402
from test_twotone import CASES, GARBLED, STEP, dbm, emf, record  # noqa: E402
from twotone import RecordError  # noqa: E402

BENCHES = ["tb_lna_iip3", "tb_lna_iip2"]
BAND_TONES = {"18": (1.84e9, 1.85e9), "21": (2.14e9, 2.15e9), "24": (2.44e9, 2.45e9)}
WINDOW = {"window_start": 20e-9, "window": 100e-9}
GAIN = 6.7
CUBIC = -35.0


def tones(band, f1=None, f2=None):
    low, high = BAND_TONES[band]
    return {"f1": low if f1 is None else f1, "f2": high if f2 is None else f2, **WINDOW}


def run_bands(folder, bands="18,21,24", slope=False):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "iip3.py"), "--bands", bands,
                           *(["--slope"] if slope else []), str(folder)],
                          capture_output=True, text=True, timeout=60)


def refused(folder, words, bands="18,21,24", slope=False):
    result = run_bands(folder, bands, slope)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert words in result.stderr
    return result


def cubic_of(cubic_term):
    return lambda drive, *_: GAIN * drive + cubic_term * drive ** 3


def cubic_iip3_dbm(cubic_term):
    return dbm(math.sqrt(4 / 3 * abs(GAIN / cubic_term)))


def band_folder(folder, cubics=None, codes=None, skip=()):
    """Records of the three bands, each of its own cubic, at trim codes 7 unless told."""
    for index, band in enumerate(BAND_TONES):
        cubic_term = (cubics or {}).get(band, CUBIC * (1 + index))
        for level, power in (("main", -35.0), ("low", -40.0)):
            if (band, level) in skip:
                continue
            code = (codes or {}).get((band, level), 7)
            record(folder / f"iip3_{band}_{level}.txt", tones(band), power, cubic_of(cubic_term),
                   extra={"trim_code": code})
    return folder


# IIP3 OF EACH BAND
def printed_figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_each_band_reads_its_own_main_record(tmp_path):
    """signoff's post reads the level of the rows alone: the records 5 dB lower are neither needed nor read."""
    band_folder(tmp_path, skip={(band, "low") for band in BAND_TONES})
    result = run_bands(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = printed_figures(result)
    assert set(printed) == {f"iip3_{band}_hi_dbm" for band in BAND_TONES}
    for index, band in enumerate(BAND_TONES):
        assert printed[f"iip3_{band}_hi_dbm"] == pytest.approx(cubic_iip3_dbm(CUBIC * (1 + index)), abs=0.1), band


def test_each_band_reads_its_own_records_with_the_slope(tmp_path):
    result = run_bands(band_folder(tmp_path), slope=True)
    assert result.returncode == 0, result.stderr
    printed = printed_figures(result)
    assert set(printed) == {figure for band in BAND_TONES for figure in
                            (f"iip3_{band}_hi_dbm", f"iip3_{band}_hi_lower_level_dbm", f"im3_slope_{band}_hi")}
    for index, band in enumerate(BAND_TONES):
        hand = cubic_iip3_dbm(CUBIC * (1 + index))
        assert printed[f"iip3_{band}_hi_dbm"] == pytest.approx(hand, abs=0.1), band
        assert printed[f"iip3_{band}_hi_lower_level_dbm"] == pytest.approx(hand, abs=0.1), band
        assert printed[f"im3_slope_{band}_hi"] == pytest.approx(3.0, abs=0.01), band


def test_a_subset_of_bands(tmp_path):
    band_folder(tmp_path, skip={("18", "main"), ("18", "low")})
    assert set(iip3.band_figures(tmp_path, ["24", "21"])) == {"iip3_21_hi_dbm", "iip3_24_hi_dbm"}
    figures = iip3.band_figures(tmp_path, ["24", "21"], slope=True)
    assert set(figures) == {"iip3_21_hi_dbm", "iip3_21_hi_lower_level_dbm", "im3_slope_21_hi",
                            "iip3_24_hi_dbm", "iip3_24_hi_lower_level_dbm", "im3_slope_24_hi"}


def test_bands_read_from_the_signoff_folder(tmp_path):
    band_folder(tmp_path)
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "iip3.py"), "--bands", "21", "--slope"],
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["iip3_21_hi_dbm", "iip3_21_hi_lower_level_dbm", "im3_slope_21_hi"]


def test_without_bands_fails(tmp_path):
    band_folder(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "iip3.py"), "--slope", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "--bands" in result.stderr


def parts_output(band, tone_low, tone_high, product_low, product_high):
    """Two tones and two products of given amplitudes, rising by 1 and 3 dB for each dB of input."""
    f1, f2 = BAND_TONES[band]

    def output(_, time, power_dbm):
        scale = 10 ** ((power_dbm + 35) / 20)
        parts = [(tone_low * scale, f1), (tone_high * scale, f2),
                 (product_low * scale ** 3, 2 * f1 - f2), (product_high * scale ** 3, 2 * f2 - f1)]
        return sum(amplitude * np.cos(2 * math.pi * frequency * time + 0.3) for amplitude, frequency in parts)
    return output


@pytest.mark.parametrize("band", list(BAND_TONES))
@pytest.mark.parametrize("product_low, product_high", [(2e-4, 1e-4), (1e-4, 2e-4)], ids=["lower", "upper"])
def test_larger_product_and_its_own_tone_in_each_band(tmp_path, band, product_low, product_high):
    band_folder(tmp_path)
    tone_low, tone_high = 0.10, 0.08
    for level, power in (("main", -35.0), ("low", -40.0)):
        record(tmp_path / f"iip3_{band}_{level}.txt", tones(band), power,
               parts_output(band, tone_low, tone_high, product_low, product_high), extra={"trim_code": 7})
    figures = iip3.band_figures(tmp_path, list(BAND_TONES), slope=True)
    tone, product = (tone_low, product_low) if product_low > product_high else (tone_high, product_high)
    hand = -35 + 10 * math.log10(tone / product)
    assert figures[f"iip3_{band}_hi_dbm"] == pytest.approx(hand, abs=0.01)
    assert figures[f"im3_slope_{band}_hi"] == pytest.approx(3.0, abs=0.01)
    # signoff's one level picks the larger product the same way
    assert iip3.band_figures(tmp_path, list(BAND_TONES))[f"iip3_{band}_hi_dbm"] == pytest.approx(hand, abs=0.01)


# BAND RECORDS THAT MUST BE REFUSED
@pytest.mark.parametrize("band, level, slope", [("18", "main", False), ("24", "main", True),
                                               ("21", "low", True), ("24", "low", True)])
def test_missing_band_record_fails(tmp_path, band, level, slope):
    band_folder(tmp_path, skip={(band, level)})
    refused(tmp_path, f"iip3_{band}_{level}.txt is missing", slope=slope)


@pytest.mark.parametrize("case, words", GARBLED)
def test_garbled_band_record_fails(tmp_path, case, words):
    band_folder(tmp_path)
    (tmp_path / "iip3_24_main.txt").write_text((CASES / case).read_text())
    refused(tmp_path, words)


@pytest.mark.parametrize("level, slope", [("main", False), ("low", True)])
def test_band_record_without_trim_code_fails(tmp_path, level, slope):
    band_folder(tmp_path)
    path = tmp_path / f"iip3_21_{level}.txt"
    path.write_text(path.read_text().replace("const.trim_code", "const.trim_cole"))
    refused(tmp_path, "does not set trim_code", slope=slope)


@pytest.mark.parametrize("codes", [{("21", "main"): 6}, {("21", "low"): 6}], ids=["main", "low"])
def test_levels_at_other_trim_codes_fail(tmp_path, codes):
    band_folder(tmp_path, codes=codes)
    refused(tmp_path, "band 21: the two levels were run at trim codes", slope=True)


def test_tones_of_another_band_fail(tmp_path):
    band_folder(tmp_path)
    for level, power in (("main", -35.0), ("low", -40.0)):
        record(tmp_path / f"iip3_24_{level}.txt", tones("21"), power, cubic_of(CUBIC), extra={"trim_code": 7})
    refused(tmp_path, "lies outside the band 24")


def edge_folder(folder, band, f1, f2):
    band_folder(folder)
    for level, power in (("main", -35.0), ("low", -40.0)):
        record(folder / f"iip3_{band}_{level}.txt", tones(band, f1, f2), power, cubic_of(CUBIC),
               extra={"trim_code": 7})
    return folder


def test_product_on_the_lower_band_edge_is_taken(tmp_path):
    # 2f1 - f2 lands on 1.80 GHz exactly
    figures = iip3.band_figures(edge_folder(tmp_path, "18", 1.81e9, 1.82e9), list(BAND_TONES))
    assert figures["iip3_18_hi_dbm"] == pytest.approx(cubic_iip3_dbm(CUBIC), abs=0.1)


def test_product_just_below_the_lower_band_edge_fails(tmp_path):
    with pytest.raises(RecordError, match="1.7999e\\+09 Hz lies outside the band 18"):
        iip3.band_figures(edge_folder(tmp_path, "18", 1.8099e9, 1.8199e9), list(BAND_TONES))


def test_product_just_above_the_upper_band_edge_fails(tmp_path):
    # 2f2 - f1 at 2.4836 GHz, 0.1 MHz past the edge of the 2.4 GHz band
    with pytest.raises(RecordError, match="2.4836e\\+09 Hz lies outside the band 24"):
        iip3.band_figures(edge_folder(tmp_path, "24", 2.4636e9, 2.4736e9), list(BAND_TONES))


@pytest.mark.parametrize("bands, words", [("18,19,24", "no band 19"), ("", "no band "),
                                          ("21,21", "names a band twice")])
def test_bands_argument_that_is_not_a_set_of_bands_fails(tmp_path, bands, words):
    refused(band_folder(tmp_path), words, bands)


# THE DECKS: THE BLOCK THROUGH ITS PINS
SOURCE = ["CBP", "RSP", "CBN", "RSN", "VT1", "VT2", "EP", "EN"]
TANK_AND_CHOKE = ["LTP", "RTP", "CEP1", "CEP2", "LTN", "RTN", "CEN1", "CEN2",
                  "LCP", "RCP", "CCP", "RDP", "LCN", "RCN", "CCN", "RDN"]


@pytest.mark.parametrize("bench", BENCHES)
def test_lna_only_through_its_pins(bench):
    lines = top_level(bench)
    assert [words for words in lines if words[0][0] in "Xx"] == [["x1", *PINS[:-1], "0", "lna"]]
    assert [words for words in lines if words[0][0] in "IiGgFfHhBb"] == [["BTEMP", "corner_temp", "0", "V=temper"]]
    assert not [words for words in lines if "corner_temp" in words[1:3] and words[0] not in ("BTEMP", "RTEMP")]
    assert {words[0] for words in lines if words[0][0] in "Ee"} == {"EP", "EN"}
    sources = {words[0]: words[1:] for words in lines if words[0][0] in "Vv"}
    for pin in CONTROLS:
        assert sources.pop(f"V{pin}") == [pin, "0", f"{{level_{pin}}}"]
    assert set(sources) == {"Vdd", "VT1", "VT2"}
    assert sources["Vdd"] == ["vdd", "0", "{vdd}"]


@pytest.mark.parametrize("bench", BENCHES)
def test_tank_and_choke_of_the_sp_bench(bench):
    assert bench_lines(bench, TANK_AND_CHOKE) == bench_lines("tb_lna_sp", TANK_AND_CHOKE)
    for name in ("ltank", "rtank", "rchoke"):
        assert bench_param(bench, name).split()[:2] == bench_param("tb_lna_sp", name).split()[:2]


def test_both_decks_share_source_and_options():
    assert bench_lines("tb_lna_iip3", SOURCE) == bench_lines("tb_lna_iip2", SOURCE)
    assert bench_param("tb_lna_iip3", "vtone") == bench_param("tb_lna_iip2", "vtone")
    options = [re.findall(r"^\.option.*$", netlist(name), re.MULTILINE) for name in BENCHES]
    assert options[0] == options[1] == [".option klu reltol=1e-5 trtol=700"]


@pytest.mark.parametrize("bench, first", [("tb_lna_iip3", "trim_18"), ("tb_lna_iip2", "trim_21")])
def test_no_gain_stops_before_any_figure(tmp_path, bench, first):
    text = "\n".join([f"* {bench} on a block without gain", CORNER, DEAD, without_subcircuits(netlist(bench))])
    assert "trim_search_found_no_gain" in run_fails(text, tmp_path, first)
    assert not list(tmp_path.glob("iip*.txt"))


# THE DECKS ON A STAND-IN BLOCK
# Each output takes the current k*(x + c2*x^2 + c3*x^3) with x = v(in_p) - v(in_n), the n side with the opposite
# sign, into 1 kohm and the bench's tank. k peaks at the trim code target, which lies at 2, 7 and 12 in the three
# bands at 27 C and 1.2 V and 5.9 codes higher at 85 C and 1.14 V. c2 and c3 grow with the band, and by 2 from
# 27 to 85 C and by 1.6 from 1.2 to 1.14 V, so a transient at 27 C reads 3 dB off and one at 1.2 V 2 dB.
HOT, LOW_SUPPLY = 85, 1.14
SCALE = (1 + (HOT - 27) / 58) * (1 + 10 * (1.2 - LOW_SUPPLY))
K0, WIDTH = 0.05, 4.0
HELD = {"18": 2, "21": 7, "24": 12}


def stand_in(square, cubic_term):
    code = TRIM_CODE
    band = "(v(band0) + 2*v(band1))/v(vdd)"
    target = f"(2 + 5*{band} + 0.05*(temper - 27) + 50*(1.2 - v(vdd)))"
    scale = "(1 + (temper - 27)/58)*(1 + 10*(1.2 - v(vdd)))"
    offset = f"(({code} - {target})/{WIDTH})"
    x = "v(in_p,in_n)"
    current = (f"{K0}/(1 + {offset}*{offset})*({x} + {square}*(1 + {band})*{scale}*{x}*{x}"
               f" + {cubic_term}*(1 + {band})*{scale}*{x}*{x}*{x})")
    return "\n".join([".subckt lna " + " ".join(PINS),
                      "R1 in_p vss 50", "R2 in_n vss 50",
                      f"B1 vss out_p I={current}", f"B2 out_n vss I={current}",
                      "R3 out_p vss 1k", "R4 out_n vss 1k", ".ends"])


def stand_in_deck(bench, square, cubic_term):
    corner = CORNER.replace("vdd=1.2", f"vdd={LOW_SUPPLY}")
    return "\n".join([f"* {bench} on a stand-in block at {HOT} C and {LOW_SUPPLY} V", corner, f".temp {HOT}",
                      stand_in(square, cubic_term), without_subcircuits(netlist(bench))])


def input_transfer(frequency):
    """v(in_p) - v(in_n) over the differential EMF: 50 ohm and 100 pF into 50 ohm beside the choke."""
    omega = 2 * math.pi * frequency
    rchoke = 30 * 2 * math.pi * 2.1e9 * 10e-9
    choke = 1 / (1 / (1j * omega * 10e-9) + 1 / rchoke + 1j * omega * 50e-15) + 1.0
    load = 1 / (1 / 50 + 1 / choke)
    return load / (load + 50 + 1 / (1j * omega * 100e-12))


def output_impedance(frequency):
    """Each output: 1 kohm, the tank inductor with its series R, and cend."""
    omega = 2 * math.pi * frequency
    inductor = 1j * omega * 3.6e-9 + 2 * math.pi * 2.1e9 * 3.6e-9 / 10
    return 1 / (1 / 1000 + 1 / inductor + 1j * omega * 25 * 3.6e-15)


def hand_iip3(band, power, cubic_term):
    """Tone and product currents of a cubic for two tones of x, each shaped by the output."""
    c3 = cubic_term * (1 + list(BAND_TONES).index(band)) * SCALE
    f1, f2 = BAND_TONES[band]
    x1, x2 = (emf(power) * abs(input_transfer(frequency)) for frequency in (f1, f2))
    sides = []
    for tone, other, frequency, product in ((x1, x2, f1, 2 * f1 - f2), (x2, x1, f2, 2 * f2 - f1)):
        fundamental = abs((tone + c3 * (0.75 * tone ** 3 + 1.5 * tone * other ** 2)) * output_impedance(frequency))
        sides.append((fundamental, abs(0.75 * c3 * tone ** 2 * other * output_impedance(product))))
    fundamental, product = max(sides, key=lambda side: side[1])
    return power + 10 * math.log10(fundamental / product)


@pytest.fixture(scope="module", params=[1, 2], ids=["signoff", "slope"])
def iip3_stand_in(tmp_path_factory, request):
    """The deck as signoff runs it (one level), and as the study of the slope runs it (level_count 2)."""
    folder = tmp_path_factory.mktemp("iip3_stand_in")
    deck = stand_in_deck("tb_lna_iip3", 0, -60.0)
    assert deck.count(".param level_count=1\n") == 1
    deck = deck.replace(".param level_count=1\n", f".param level_count={request.param}\n")
    return run_deck(deck, folder, timeout=600), folder, request.param


def test_iip3_trim_chosen_at_27c_and_held(iip3_stand_in):
    figures, _, _ = iip3_stand_in
    for band, code in HELD.items():
        assert figures[f"trim_{band}"] == code, band


@pytest.mark.parametrize("band", list(BAND_TONES))
def test_iip3_deck_and_post_on_a_cubic_stand_in(iip3_stand_in, band):
    _, folder, level_count = iip3_stand_in
    assert (folder / f"iip3_{band}_low.txt").exists() == (level_count == 2)
    figures = iip3.band_figures(folder, list(BAND_TONES), slope=level_count == 2)
    assert figures[f"iip3_{band}_hi_dbm"] == pytest.approx(hand_iip3(band, -35.0, -60.0), abs=0.1)
    if level_count == 2:
        assert figures[f"iip3_{band}_hi_lower_level_dbm"] == pytest.approx(hand_iip3(band, -40.0, -60.0), abs=0.1)


def test_iip2_deck_and_post_on_a_square_stand_in(tmp_path):
    """The product at the sum is 2k c2 X1 X2 |Z|, and the .ac gain 2k |H| |Z| from the EMF, so the product
    referred to the input is the EMF c2 X1 X2/|H| at the sum."""
    square = 0.5
    figures = run_deck(stand_in_deck("tb_lna_iip2", square, 0), tmp_path, timeout=600)
    assert figures["trim_21"] == HELD["21"]
    c2 = square * 2 * SCALE
    f1, f2 = 0.90e9, 1.24e9
    x1, x2 = (emf(-30.0) * abs(input_transfer(frequency)) for frequency in (f1, f2))
    hand = 2 * -30.0 - dbm(c2 * x1 * x2 / abs(input_transfer(f1 + f2)))
    assert iip2.figures(tmp_path)["iip2_21_hi_dbm"] == pytest.approx(hand, abs=0.1)

