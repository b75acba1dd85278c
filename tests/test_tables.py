import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

from codtank import cli, engine, kit, rawfile, tables  # noqa: E402
from ngspice_deck import run_deck  # noqa: E402
from tables_raw import sweep, write_raw  # noqa: E402

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def check_deck(device, process, temp, vgs, vds, length, width=10, fingers=2):
    nmos = tables.DEVICES[device] == "nmos"
    return (CASES / "tables_check.sp").read_text().format(
        process=process, temp=temp, supply=tables.SUPPLY, device=device, width=width, fingers=fingers,
        length=length, gate_reference="0" if nmos else "sup", gate=vgs if nmos else -vgs,
        drain=vds if nmos else round(tables.SUPPLY - vds, 6), source="0" if nmos else "sup")


@pytest.fixture(scope="module")
def typical():
    return tables.load("tt")


# RAW FILE
def test_raw_round_trip(tmp_path):
    vectors = {"v(g)": np.array([0.0, 0.5, 1.0]), "@n.x[gm]": np.array([1e-3, 2e-3, 3e-3])}
    read = rawfile.read(write_raw(tmp_path / "a.raw", vectors))
    assert set(read) == set(vectors)
    assert np.array_equal(read["@n.x[gm]"], vectors["@n.x[gm]"])


def test_raw_missing_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="missing"):
        rawfile.read(tmp_path / "none.raw")


def test_raw_truncated_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"v(g)": np.arange(10.0)}, cut_bytes=8)
    with pytest.raises(rawfile.RawFileError, match="stopped early or the file is cut"):
        rawfile.read(path)


def test_raw_point_count_garbled_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"v(g)": np.arange(10.0)}, points=11)
    with pytest.raises(rawfile.RawFileError, match="stopped early"):
        rawfile.read(path)


def test_raw_complex_plot_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"v(g)": np.arange(4.0)}, flags="complex")
    with pytest.raises(rawfile.RawFileError, match="not real"):
        rawfile.read(path)


def test_raw_text_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: * ascii\nValues:\n 0 1.0\n")
    with pytest.raises(rawfile.RawFileError, match="no binary section"):
        rawfile.read(path)


# SWEEP TO TABLE
def test_synthetic_sweep_builds():
    built = tables.build(sweep(), 27)
    assert set(built) == set(tables.DEVICES)
    shape = (len(tables.LENGTHS), len(tables.grid(tables.VDS)), len(tables.grid(tables.VGS)))
    for data in built.values():
        assert set(data) == set(tables.QUANTITIES)
        assert all(values.shape == shape for values in data.values())


def test_gamma_uses_corner_temperature():
    cold = tables.build(sweep(), -40)[NMOS]["gamma"]
    hot = tables.build(sweep(), 85)[NMOS]["gamma"]
    assert np.allclose(cold / hot, (85 + 273.15) / (-40 + 273.15))


def test_nan_fails():
    vectors = sweep()
    vectors[tables.probe(NMOS, 4, "gm")][500] = np.nan
    with pytest.raises(tables.TableError, match="gm_id is not finite at L 0.26 um"):
        tables.build(vectors, 27)


def test_missing_point_fails():
    vectors = {name: np.delete(values, 100) for name, values in sweep().items()}
    with pytest.raises(tables.TableError, match="grid has a gap"):
        tables.build(vectors, 27)


def test_misplaced_point_fails():
    vectors = sweep()
    vectors["v(d)"][300] += 0.01
    with pytest.raises(tables.TableError, match="grid has a gap"):
        tables.build(vectors, 27)


def test_missing_probe_fails():
    vectors = sweep()
    del vectors[tables.probe(PMOS, 4, "cgdol")]
    with pytest.raises(tables.TableError, match=r"lacks @n.xp4.nsg13_lv_pmos\[cgdol\]"):
        tables.build(vectors, 27)


def test_negative_current_fails():
    vectors = sweep()
    vectors[f"i({tables.probe(NMOS, 0, 'ids')})"][40] *= -1
    with pytest.raises(tables.TableError, match="sg13_lv_nmos id_w is not positive"):
        tables.build(vectors, 27)


def test_zero_current_fails():
    vectors = sweep()
    vectors[f"i({tables.probe(PMOS, 0, 'ids')})"][40] = 0.0
    with pytest.raises(tables.TableError, match="sg13_lv_pmos gm_id is not finite"):
        tables.build(vectors, 27)


def test_negative_capacitance_fails():
    vectors = sweep()
    vectors[tables.probe(PMOS, 1, "cgd")][700] = -1e-13
    with pytest.raises(tables.TableError, match="sg13_lv_pmos cgd_w is not positive"):
        tables.build(vectors, 27)


# RUNS AND CACHE
def test_failed_ngspice_run_fails(tmp_path):
    text = tables.deck("tt", 27).replace(f"{NMOS} w=", "nokit w=", 1)
    with pytest.raises(tables.TableError, match="(?s)ngspice failed.*unknown subckt"):
        tables.run_ngspice(tmp_path / "run", text)


def test_run_without_sweep_fails(tmp_path):
    text = tables.deck("tt", 27).replace("dc vgs", "dc vmissing")
    with pytest.raises(tables.TableError, match="ngspice failed"):
        tables.run_ngspice(tmp_path / "run", text)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tables.TableError, match="ngspice is not on PATH"):
        tables.run_ngspice(tmp_path / "run", tables.deck("tt", 27))


def test_unknown_kit_fails(capsys):
    assert cli.main(["tables", "--kit", "nokit"]) == 1
    assert "kit nokit is not under PDK_ROOT" in capsys.readouterr().err


def test_unknown_device_fails(capsys, tmp_path):
    assert cli.main(["tables", "--device", "nokit", "--output", str(tmp_path)]) == 1
    assert "device nokit is not in the kit's model library" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unknown_corner_fails(capsys, tmp_path):
    assert cli.main(["tables", "--corner", "nokit_27", "--output", str(tmp_path)]) == 1
    assert "no corner nokit_27" in capsys.readouterr().err


def test_cache_reused_only_when_unchanged(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(tables, "run_ngspice", lambda folder, text, kit: runs.append(text) or sweep())
    assert tables.make_corner("tt_27", "tt", 27.0, tmp_path)[0] == "built"
    assert tables.make_corner("tt_27", "tt", 27.0, tmp_path)[0] == "reused"
    monkeypatch.setattr(tables.codtank, "__version__", "0.0.0-test")
    assert tables.make_corner("tt_27", "tt", 27.0, tmp_path)[0] == "built"
    monkeypatch.setattr(tables, "SUPPLY", 1.3)
    assert tables.make_corner("tt_27", "tt", 27.0, tmp_path)[0] == "built"
    assert len(runs) == 3


def test_cache_rebuilt_when_a_model_file_changes(tmp_path, monkeypatch):
    spiceinit, models, osdi = kit.kit_paths()
    copies = [tmp_path / "kit" / "models", tmp_path / "kit" / "osdi"]
    for folder in copies:
        folder.mkdir(parents=True)
    shutil.copy(spiceinit, tmp_path / "kit" / ".spiceinit")
    for name in kit.MODEL_FILES:
        shutil.copy(models / name, copies[0] / name)
    for name in kit.OSDI_FILES:
        shutil.copy(osdi / name, copies[1] / name)
    monkeypatch.setattr(tables, "kit_paths", lambda name=kit.KIT: (tmp_path / "kit" / ".spiceinit", *copies))
    monkeypatch.setattr(tables, "run_ngspice", lambda folder, text, kit: sweep())
    output = tmp_path / "tables"
    assert tables.make_corner("tt_27", "tt", 27.0, output)[0] == "built"
    assert tables.make_corner("tt_27", "tt", 27.0, output)[0] == "reused"
    with open(copies[0] / "sg13g2_moslv_parm.lib", "a") as handle:
        handle.write("* changed\n")
    assert tables.make_corner("tt_27", "tt", 27.0, output)[0] == "built"


def test_corner_pairs_of_the_locked_corners_and_crossings():
    assert set(tables.table_corners()) == {"tt_27", "ss_85", "ff_m40", "ss_m40", "ff_85", "ss_27", "ff_27"}
    assert tables.corner_pairs()["ff_hot_low"] == ("ff", 85.0)


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nprocess = \n")
    with pytest.raises(tables.TableError, match="garbled"):
        tables.corner_pairs([path])


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="run make tables"):
        tables.load("tt", tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27" / "table.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.load("tt", tmp_path)


def test_table_without_grid_fails(tmp_path):
    (tmp_path / "tt_27").mkdir()
    np.savez(tmp_path / "tt_27" / "table.npz", key=np.array("0"), process=np.array("tt"))
    with pytest.raises(tables.TableError, match="lacks temp, vgs, vds, lengths"):
        tables.load("tt", tmp_path)


def test_stale_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", lambda folder, text, kit: sweep())
    tables.make_corner("tt_27", "tt", 27.0, tmp_path)
    assert tables.load("tt", tmp_path).key == "tt_27"
    monkeypatch.setattr(tables, "SUPPLY", 1.3)
    with pytest.raises(tables.TableError, match="out of date; run make tables"):
        tables.load("tt", tmp_path)


# LOOKUP RANGE
@pytest.mark.parametrize("name, options", [
    ("VGS", {"vgs": 1.2601, "vds": 1.2, "l": 0.13e-6}),
    ("VGS", {"vgs": 0.0499, "vds": 1.2, "l": 0.13e-6}),
    ("VDS", {"vgs": 0.5, "vds": 1.2601, "l": 0.13e-6}),
    ("VDS", {"vgs": 0.5, "vds": 0.0099, "l": 0.13e-6}),
    ("L", {"vgs": 0.5, "vds": 1.2, "l": 0.1299e-6}),
    ("L", {"vgs": 0.5, "vds": 1.2, "l": 1.0001e-6}),
])
def test_lookup_just_past_range_fails(typical, name, options):
    with pytest.raises(tables.TableRangeError, match=f"^{name} .* outside the swept range"):
        typical[NMOS].at(**options)


@pytest.mark.parametrize("options", [
    {"vgs": 1.26, "vds": 1.26, "l": 1.0e-6},
    {"vgs": 0.05, "vds": 0.01, "l": 0.13e-6},
    {"vgs": 1.2599, "vds": 0.0101, "l": 0.9999e-6},
])
def test_lookup_just_inside_range_passes(typical, options):
    for device in (NMOS, PMOS):
        values = typical[device].at(**options)
        assert all(math.isfinite(value) for value in values.values())


def test_gm_id_just_past_range_fails(typical):
    curve = typical[NMOS].data["gm_id"][0, int(np.argmin(np.abs(typical[NMOS].vds - 1.2)))]  # L 0.13 um
    low, high = curve[curve.argmax():][[-1, 0]]
    with pytest.raises(tables.TableRangeError, match="gm/ID .* outside the swept range"):
        typical[NMOS].at(gm_id=high * 1.001, vds=1.2, l=0.13e-6)
    with pytest.raises(tables.TableRangeError, match="gm/ID .* outside the swept range"):
        typical[NMOS].at(gm_id=low * 0.999, vds=1.2, l=0.13e-6)
    assert typical[NMOS].at(gm_id=high * 0.999, vds=1.2, l=0.13e-6)["gm_id"] == pytest.approx(high * 0.999)
    assert typical[NMOS].at(gm_id=low * 1.001, vds=1.2, l=0.13e-6)["gm_id"] == pytest.approx(low * 1.001)


def test_lookup_needs_one_bias(typical):
    with pytest.raises(tables.TableError, match="either vgs or gm_id"):
        typical[NMOS].at(vds=1.2, l=0.13e-6)
    with pytest.raises(tables.TableError, match="either vgs or gm_id"):
        typical[NMOS].at(vgs=0.5, gm_id=12, vds=1.2, l=0.13e-6)


def test_unknown_corner_and_device_fail(typical):
    with pytest.raises(tables.TableError, match="no corner nokit"):
        tables.load("nokit")
    with pytest.raises(tables.TableError, match="no table of nokit"):
        typical["nokit"]


# INTERPOLATION
def test_grid_point_is_exact(typical):
    table = typical[NMOS]
    values = table.at(vgs=0.48, vds=1.2, l=0.13e-6)
    gate = int(np.argmin(np.abs(table.vgs - 0.48)))
    drain = int(np.argmin(np.abs(table.vds - 1.2)))
    assert table.vgs[gate] == pytest.approx(0.48) and table.vds[drain] == pytest.approx(1.2)
    assert values["gm_id"] == pytest.approx(table.data["gm_id"][0, drain, gate], rel=1e-12)


@pytest.mark.parametrize("axis", ["vgs", "vds", "l"])
def test_interpolation_lies_between_neighbours(typical, axis):
    table = typical[PMOS]
    point = {"vgs": 0.48, "vds": 0.6, "l": 0.18e-6}
    step = {"vgs": 0.01, "vds": 0.01, "l": 0.04e-6}[axis]
    below = table.at(**point)
    above = table.at(**dict(point, **{axis: point[axis] + step}))
    middle = table.at(**dict(point, **{axis: point[axis] + step / 2}))
    for name in tables.QUANTITIES:
        low, high = sorted([below[name], above[name]])
        assert low <= middle[name] <= high, name
        assert middle[name] != below[name] or low == high, name


def test_gm_id_lookup_inverts_vgs(typical):
    for device in (NMOS, PMOS):
        forward = typical[device].at(vgs=0.523, vds=0.9, l=0.26e-6)
        inverse = typical[device].at(gm_id=forward["gm_id"], vds=0.9, l=0.26e-6)
        assert inverse["vgs"] == pytest.approx(0.523, abs=2e-4)


def test_named_corner_reads_its_pair():
    assert tables.load("ss_hot").key == "ss_85"
    assert tables.load("ff_cold").key == "ff_m40"
    assert tables.load("ff_hot_low").key == "ff_85"


# SECOND METHOD
# fT against gm over the gate capacitance from an ac run, so a missing overlap term shows
@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_ft_against_separate_op(tmp_path, typical, device):
    figures = run_deck(check_deck(device, "tt", 27, 0.48, 1.2, 0.13), tmp_path)
    expected = figures["gm"] / (2 * math.pi * figures["cgg"])
    assert typical[device].at(vgs=0.48, vds=1.2, l=0.13e-6)["ft"] == pytest.approx(expected, rel=0.02)


# gamma against the white part of the drain noise of a noise run, at 27 C and at 85 C
@pytest.mark.parametrize("device, corner, process, temp", [
    (NMOS, "tt", "tt", 27), (PMOS, "tt", "tt", 27), (NMOS, "ss_hot", "ss", 85)])
def test_gamma_against_separate_noise(tmp_path, device, corner, process, temp):
    figures = run_deck(check_deck(device, process, temp, 0.48, 1.2, 0.13), tmp_path)
    expected = figures["white"] / (4 * tables.BOLTZMANN * (temp + 273.15) * figures["gm"])
    gamma = tables.load(corner)[device].at(vgs=0.48, vds=1.2, l=0.13e-6)["gamma"]
    assert gamma == pytest.approx(expected, rel=0.02)


# the remaining capacitances and conductances from the admittances of an ac run, where
# each terminal is driven in turn, and vth and vdsat from an op of that deck
@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_admittances_against_separate_ac(tmp_path, typical, device):
    nmos = tables.DEVICES[device] == "nmos"
    supply = tables.SUPPLY
    deck = (CASES / "tables_admittance.sp").read_text().format(
        process="tt", temp=27, device=device, width=10, length=0.13, fingers=2,
        gate=0.48 if nmos else round(supply - 0.48, 6), drain=1.2 if nmos else round(supply - 1.2, 6),
        source=0 if nmos else supply)
    figures = run_deck(deck, tmp_path)
    table = typical[device].at(vgs=0.48, vds=1.2, l=0.13e-6)
    for name in ["gds", "gmb", "cgs", "cgd", "cdb", "csb", "cgg", "css", "cdd", "cdg", "cds"]:
        assert table[f"{name}_w"] * 10e-6 == pytest.approx(figures[name], rel=0.02), name
    # csd is tens of aF in saturation (2 aF from the op, 57 aF from the 10 MHz ac of the nmos),
    # so it is held in absolute terms
    assert table["csd_w"] * 10e-6 == pytest.approx(figures["csd"], abs=1e-16)
    for name in ["vth", "vdsat"]:
        assert table[name] == pytest.approx(figures[name], rel=0.005), name


# capacitances at the finger counts of M1 (beyond the wide instance) and M2 (between the two),
# from the same ac run on a device of that many fingers
@pytest.mark.parametrize("device, length, fingers", [(NMOS, 0.15, 76), (PMOS, 0.26, 4)])
def test_finger_count_capacitances_against_separate_ac(tmp_path, typical, device, length, fingers):
    nmos = tables.DEVICES[device] == "nmos"
    supply = tables.SUPPLY
    width = tables.FINGER_WIDTH * 1e6 * fingers
    deck = (CASES / "tables_admittance.sp").read_text().format(
        process="tt", temp=27, device=device, width=width, length=length, fingers=fingers,
        gate=0.48 if nmos else round(supply - 0.48, 6), drain=1.2 if nmos else round(supply - 1.2, 6),
        source=0 if nmos else supply)
    figures = run_deck(deck, tmp_path)
    values = typical[device].at(vgs=0.48, vds=1.2, l=length * 1e-6)
    drawn = engine.capacitances(values, width * 1e-6, fingers)
    two_finger = {name: values[f"{name}_w"] * width * 1e-6 for name in drawn}
    for name in ["cgs", "cgd", "cdb", "csb", "cgg", "css", "cdd", "cdg", "cds"]:
        assert drawn[name] == pytest.approx(figures[name], rel=0.02), name
    # the two-finger values alone would miss the source junction by more than 5 %
    assert abs(two_finger["csb"] / figures["csb"] - 1) > 0.05


# capacitances of a row as Magic extracts it, one single-finger device a finger with half of each
# shared diffusion and pre_layout=0, from an op of such a row
@pytest.mark.parametrize("device, length, fingers", [(NMOS, 0.15, 42), (PMOS, 0.26, 4)])
def test_drawn_capacitances_against_extracted_row(tmp_path, typical, device, length, fingers):
    nmos = tables.DEVICES[device] == "nmos"
    supply = tables.SUPPLY
    gate, drain, source = (0.48, 1.2, 0) if nmos else (round(supply - 0.48, 6), round(supply - 1.2, 6), supply)
    names = {"css": "css cgsol cjs", "cdd": "cdd cgdol cjd", "cgg": "cgg cgsol cgdol", "cdg": "cdg cgdol", "cds": "cds"}
    lines = [f"* row of {fingers} extracted fingers", ".lib cornerMOSlv.lib mos_tt",
             f"vg g 0 {gate}", f"vd d 0 {drain}", f"vs s 0 {source}"]
    lines += [f"xm{index} d g s s {device} w=5u l={length}u ad=0.95p as=0.95p pd=5.38u ps=5.38u pre_layout=0"
              for index in range(fingers)]
    lines += [".control", "op"]
    for name, terms in names.items():
        total = " + ".join(f"@n.xm{index}.n{device}[{term}]" for index in range(fingers) for term in terms.split())
        lines += [f"let {name} = {total}", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    figures = run_deck("\n".join(lines) + "\n", tmp_path)
    values = typical[device].at(vgs=0.48, vds=1.2, l=length * 1e-6)
    drawn = engine.capacitances(values, fingers * tables.FINGER_WIDTH, fingers, drawn=True)
    for name in names:
        assert drawn[name] == pytest.approx(figures[name], rel=0.02), name
    # pre_layout=0 trims the overlap, and the nmos gives every finger its own gate fringe, so the
    # schematic device's drain capacitance would be more than 5 % off
    schematic = engine.capacitances(values, fingers * tables.FINGER_WIDTH, fingers)
    assert abs(drawn["cdd"] / schematic["cdd"] - 1) > 0.05


def test_finger_count_below_the_tables_fails(typical):
    values = typical[NMOS].at(vgs=0.48, vds=1.2, l=0.15e-6)
    with pytest.raises(engine.EngineError, match="1 finger"):
        engine.capacitances(values, 5e-6, 1)


def test_missing_wide_probe_fails():
    vectors = sweep()
    del vectors[tables.probe(NMOS, 2, "cjs", wide=True)]
    with pytest.raises(tables.TableError, match=r"lacks @n.xnw2.nsg13_lv_nmos\[cjs\]"):
        tables.build(vectors, 27)


# HAND-RUN POINT
# The hand run used 10 um fingers (W 300 um, 30 fingers) and the tables use the layout's
# 5 um fingers, so the table is held to an op of its own geometry and the hand-run
# geometry to the hand run's figures.
def test_hand_run_point(tmp_path, typical):
    table = typical[NMOS].at(vgs=0.48, vds=1.2, l=0.13e-6)
    same = run_deck(check_deck(NMOS, "tt", 27, 0.48, 1.2, 0.13), tmp_path / "same")
    hand = run_deck(check_deck(NMOS, "tt", 27, 0.48, 1.2, 0.13, width=300, fingers=30), tmp_path / "hand")
    assert table["gm_w"] * 10e-6 == pytest.approx(same["gm"], rel=0.005)
    assert table["gamma"] == pytest.approx(same["sid"] / (4 * tables.BOLTZMANN * 300.15 * same["gm"]), rel=0.005)
    assert hand["gm"] == pytest.approx(41.5e-3, rel=0.01)
    assert hand["id"] == pytest.approx(3.29e-3, rel=0.01)
    assert hand["gm"] / hand["id"] == pytest.approx(12.6, rel=0.01)


@pytest.mark.xfail(strict=True, reason="the model gives gamma 0.907 at the hand-run point (0.913 in the table "
                                       "at 5 um fingers), 3 % above the hand run's 0.88")
def test_hand_run_gamma(typical):
    assert typical[NMOS].at(vgs=0.48, vds=1.2, l=0.13e-6)["gamma"] == pytest.approx(0.88, rel=0.02)
