import concurrent.futures
import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from codtank import engine, kit  # noqa: E402
from ngspice_deck import netlist, run_deck  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
PASSIVES = ["typ", "wcs", "bcs"]  # cornerRES and cornerCAP, both at once
POINTS = [(corner, passive) for corner in CORNERS for passive in PASSIVES]
GM1_TOLERANCE = 0.05
NF_TOLERANCE_DB = 0.15
S11_TOLERANCE_DB = 2.0
S11_JUDGED_BELOW_DB = -10.0
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# Points where the engine is outside a tolerance, kept in as listed misses
MISSES = {}


# DECKS
def bench_values(text):
    """The bench's values, with the tank capacitor at its own trim_code, which is what a deck that
    replaces the control block runs at."""
    values = {}
    for key in ("ltank", "lchoke", "ctank_first", "ctank_step", "trim_code", "iref_n", "iref_p"):
        found = re.search(rf"\b{key}=([0-9.]+)([fpnu]?)(?![\w.])", text)
        if found is None:
            raise ValueError(f"the bench sets no {key}")
        values[key] = float(found.group(1)) * UNITS[found.group(2)]
    if values["trim_code"] not in range(16):
        raise ValueError(f"trim_code {values['trim_code']:g} is not a code from 0 to 15")
    ctank = values["ctank_first"] + values["trim_code"] * values["ctank_step"]
    return engine.Bench(values["ltank"], values["lchoke"], ctank, values["iref_n"], values["iref_p"])


def header(corner, passive):
    _, models, _ = kit.kit_paths()
    lines = [f"* engine agreement at {corner.name}, res and cap {passive}",
             f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
             f".lib {models / 'cornerRES.lib'} res_{passive}",
             f".lib {models / 'cornerCAP.lib'} cap_{passive}",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.stated.items()]
    return "\n".join(lines) + "\n"


def body(text):
    """The bench netlist without xschem's title line."""
    return text.split("\n", 1)[1]


GM1_HI = ["let gm1_hi_ms = (@n.x1.xm1a_p.nsg13_lv_nmos[gm] + @n.x1.xm1b_p.nsg13_lv_nmos[gm])*1000",
          "print gm1_hi_ms"]


def with_control(text, lines):
    control = "\n".join([".control", *lines, ".endc"])
    return re.sub(r"^\.control$.*?^\.endc$", lambda _: control, text, flags=re.MULTILINE | re.DOTALL)


def op_deck(text):
    return with_control(text, ["op", *GM1_HI, "alterparam feedback = 0", "reset", "op",
                               "let gm1_cg_ms = @n.x1.xm1a_p.nsg13_lv_nmos[gm]*1000", "print gm1_cg_ms"])


def reference_deck(text, devices):
    """The op deck with its M1 replica fed from the constant-gm reference of lna as drawn, its PMOS
    mirror and start-up included, in place of the bench's fixed current."""
    def mos(name, drain, gate, source, bulk, model):
        size = devices[name]
        return (f"X{name} {drain} {gate} {source} {bulk} {model} w={size['w'] * 1e6:.6g}u l={size['l'] * 1e6:.6g}u "
                f"ng={size['ng']}")

    resistor = devices["R_REF"]
    reference = "\n".join([
        mos("MP_A", "refn", "refp", "vbias", "vbias", "sg13_lv_pmos"),
        mos("MP_B", "refp", "refp", "vbias", "vbias", "sg13_lv_pmos"),
        mos("MP_R", "refr", "refp", "vbias", "vbias", "sg13_lv_pmos"),
        mos("MN_A", "refn", "refn", "0", "0", "sg13_lv_nmos"),
        mos("MN_B", "refp", "refn", "refs", "0", "sg13_lv_nmos"),
        f"XR_REF refs 0 0 rppd w={resistor['w'] * 1e6:.6g}e-6 l={resistor['l'] * 1e6:.6g}u m=1 b=0",
        mos("MS_P", "start", "refn", "vbias", "vbias", "sg13_lv_pmos"),
        mos("MS_SENSE", "start", "refn", "0", "0", "sg13_lv_nmos"),
        mos("MS_KICK", "refp", "start", "0", "0", "sg13_lv_nmos"),
        "VREF refr nrep 0"])
    replaced, count = re.subn(r"^I1 vbias nrep \{iref_n\}$", reference, text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the op bench has no single I1 to feed from the reference")
    return with_control(replaced, ["op", "let reference_ua = i(VREF)*1e6", "print reference_ua", *GM1_HI])


def fixed_trim(text):
    """The bench without its trim search, so that it runs at its own trim_code, where the engine
    predicts it."""
    fixed, count = re.subn(r"^\* TRIM AT THE BAND CENTRE$.*?^reset$\n", "", text, flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise ValueError("the bench has no single trim search to take out")
    return fixed


def common_gate(text):
    changed, count = re.subn(r"\bfeedback=1\b", "feedback=0", text)
    if count != 1:
        raise ValueError("the bench has no single feedback=1 to turn into the common-gate reference")
    return changed


# RUNS
def simulated_point(folder, corner, passive, decks):
    runs = {name: header(corner, passive) + body(text) for name, text in decks.items()}
    figures = {}
    for name, deck in runs.items():
        found = run_deck(deck, folder / name, timeout=900)
        figures.update({f"{name}.{key}": value for key, value in found.items()})
    return {"gm1_hi_ms": figures["op.gm1_hi_ms"], "gm1_cg_ms": figures["op.gm1_cg_ms"],
            "reference_ua": figures["reference.reference_ua"], "gm1_reference_ms": figures["reference.gm1_hi_ms"],
            "s11_hi_db": figures["sp.s11_21_hi_db"], "s11_cg_db": figures["sp_cg.s11_21_hi_db"],
            "nf_hi_db": figures["noise.nf_21_hi_db"], "nf_cg_db": figures["noise.nf_cg_21_db"],
            "nf_cg_minus_fb_db": figures["noise.nf_cg_minus_fb_21_db"]}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    sp = fixed_trim(netlist("tb_sp"))
    _, data = engine.load_design()
    decks = {"op": op_deck(netlist("tb_op")), "reference": reference_deck(netlist("tb_op"), data["schematic"]["lna_bias"]),
             "sp": sp, "sp_cg": common_gate(sp), "noise": fixed_trim(netlist("tb_noise"))}
    corners = engine.read_corners()
    folder = tmp_path_factory.mktemp("agreement")
    workers = min(len(POINTS), len(os.sched_getaffinity(0)))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {point: pool.submit(simulated_point, folder / f"{point[0]}_{point[1]}", corners[point[0]],
                                      point[1], decks) for point in POINTS}
        return {point: future.result() for point, future in futures.items()}


@pytest.fixture(scope="module")
def predicted():
    design, _ = engine.load_design()
    bench = bench_values(netlist("tb_sp"))
    results = {}
    for corner, passive in POINTS:
        result = engine.predict_bench(design, corner, bench, res=passive, cap=passive)
        through = engine.predict_bench(design, corner, bench, res=passive, cap=passive, reference=True)
        results[(corner, passive)] = {
            "reference_ua": through["reference_ua"], "gm1_reference_ms": through["hi"]["gm1_ms"],
            "gm1_hi_ms": result["hi"]["gm1_ms"], "gm1_cg_ms": result["cg"]["gm1_ms"],
            "s11_hi_db": result["hi"]["s11_db"], "s11_cg_db": result["cg"]["s11_db"],
            "nf_hi_db": result["hi"]["nf_db"], "nf_cg_db": result["cg"]["nf_db"],
            "nf_cg_minus_fb_db": result["nf_cg_minus_fb_db"]}
    return results


def listed(point, figure):
    return pytest.param(*point, figure, id=f"{point[0]}-{point[1]}-{figure}",
                        marks=[pytest.mark.xfail(strict=True, reason=MISSES[(point, figure)])]
                        if (point, figure) in MISSES else [])


def cases(figures):
    return [listed(point, figure) for point in POINTS for figure in figures]


# AGREEMENT
@pytest.mark.parametrize("corner, passive, figure", cases(["gm1_hi_ms", "gm1_cg_ms", "gm1_reference_ms"]))
def test_gm1(simulated, predicted, corner, passive, figure):
    simulated_value, predicted_value = simulated[(corner, passive)][figure], predicted[(corner, passive)][figure]
    assert abs(predicted_value / simulated_value - 1) <= GM1_TOLERANCE, \
        f"engine {predicted_value:.3f} mS, ngspice {simulated_value:.3f} mS"


@pytest.mark.parametrize("corner, passive, figure", cases(["nf_hi_db", "nf_cg_db", "nf_cg_minus_fb_db"]))
def test_nf(simulated, predicted, corner, passive, figure):
    simulated_value, predicted_value = simulated[(corner, passive)][figure], predicted[(corner, passive)][figure]
    assert abs(predicted_value - simulated_value) <= NF_TOLERANCE_DB, \
        f"engine {predicted_value:.3f} dB, ngspice {simulated_value:.3f} dB"


@pytest.mark.parametrize("corner, passive, figure", cases(["s11_hi_db", "s11_cg_db"]))
def test_s11(simulated, predicted, corner, passive, figure):
    simulated_value, predicted_value = simulated[(corner, passive)][figure], predicted[(corner, passive)][figure]
    if min(simulated_value, predicted_value) < S11_JUDGED_BELOW_DB:
        assert abs(predicted_value - simulated_value) <= S11_TOLERANCE_DB, \
            f"engine {predicted_value:.2f} dB, ngspice {simulated_value:.2f} dB"


def test_common_gate_noisier_than_feedback(simulated, predicted):
    for point in POINTS:
        assert simulated[point]["nf_cg_minus_fb_db"] > 0, point
        assert predicted[point]["nf_cg_minus_fb_db"] > 0, point



# TABLE FOR THE ENGINE NOTES
def test_agreement_table(simulated, predicted):
    """Writes build/agreement/table.rst, engine against ngspice at every point."""
    rows = [("gm1_hi_ms", "gm1 mS"), ("gm1_reference_ms", "gm1 ref. mS"), ("nf_hi_db", "NF dB"),
            ("nf_cg_db", "NF CG dB"), ("s11_hi_db", "S11 dB"), ("s11_cg_db", "S11 CG dB")]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - res, cap"]
    lines += [f"     - {title}" for _, title in rows]
    for point in POINTS:
        lines += [f"   * - {point[0]}", f"     - {point[1]}"]
        lines += [f"     - {predicted[point][name]:.2f} / {simulated[point][name]:.2f}" for name, _ in rows]
    folder = ROOT / "build" / "agreement"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.rst").write_text("\n".join(lines) + "\n")


# BROKEN INPUTS
def test_missing_bench_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make netlist"):
        netlist("tb_sp", tmp_path)


def test_bench_without_a_value_fails():
    with pytest.raises(ValueError, match="iref_p"):
        bench_values(".param ltank=3.6n lchoke=12n\n.param ctank_first=740.2f ctank_step=35.15f trim_code=7\n"
                     ".param iref_n=16.6u\n")
    with pytest.raises(ValueError, match="ctank_step"):
        bench_values(".param ltank=3.6n lchoke=12n\n.param ctank_first=740.2f trim_code=7\n"
                     ".param iref_n=16.6u iref_p=60.9u\n")


@pytest.mark.parametrize("code", ["7.5", "16"])
def test_bench_with_a_code_out_of_the_trim_fails(code):
    with pytest.raises(ValueError, match="trim_code"):
        bench_values(f".param ltank=3.6n lchoke=12n\n.param ctank_first=740.2f ctank_step=35.15f trim_code={code}\n"
                     ".param iref_n=16.6u iref_p=60.9u\n")


def test_bench_without_a_trim_search_fails():
    with pytest.raises(ValueError, match="trim search"):
        fixed_trim(".control\nop\n.endc\n")


def test_bench_tank_is_taken_at_its_trim_code():
    bench = bench_values(".param ltank=3.6n lchoke=12n\n.param ctank_first=740.2f ctank_step=35.15f trim_code=7 "
                         "ctank_detune=0\n.param iref_n=16.6u iref_p=60.9u\n")
    assert bench.ctank == pytest.approx(740.2e-15 + 7 * 35.15e-15, rel=1e-12)
    assert (bench.tank_l, bench.choke_l, bench.iref_n, bench.iref_p) == pytest.approx((3.6e-9, 12e-9, 16.6e-6, 60.9e-6))


def test_common_gate_needs_one_switch():
    with pytest.raises(ValueError, match="feedback=1"):
        common_gate(".param iref_n=16.6u\n")


def test_reference_needs_the_bias_source():
    _, data = engine.load_design()
    with pytest.raises(ValueError, match="single I1"):
        reference_deck("I2 prep 0 {iref_p}\n.control\nop\n.endc\n", data["schematic"]["lna_bias"])


def test_failed_run_fails(tmp_path):
    with pytest.raises(AssertionError, match="ngspice failed"):
        run_deck("* garbled\nR1 a\n.control\nop\n.endc\n.end\n", tmp_path)
