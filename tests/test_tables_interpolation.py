import math
import pathlib
import sys
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from codtank import tables  # noqa: E402
from ngspice_deck import run_deck  # noqa: E402

TEMPLATE = ROOT / "tests" / "cases" / "tables_interpolation_op.sp"
COMPARED = ["id_w", "gm_id", "gm_w", "gmb_w", "gds_w", "gm_gds", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "csb_w",
            "ft", "vth", "vdsat", "gamma"]
DESIGN_RANGE = (6, 20)  # gm/ID, S/A

# OFF-GRID SWEEP
# Every length lies between two table lengths, and VGS and VDS sit halfway between grid
# points, so all three axes are interpolated at once.
OFF_GRID = tables.Sweep(lengths=(0.14e-6, 0.165e-6, 0.2e-6, 0.24e-6, 0.3e-6, 0.42e-6, 0.6e-6, 0.85e-6),
                        vgs=(0.305, 0.905, 0.01), vds=(0.305, 1.205, 0.1))

# TOLERANCES
# About 1.5 times the worst error over the design range on the 9-length grid. Linear
# interpolation in L or in 1/L misses ft or gds_w by 6 to 15 % there.
AT_VGS = {"id_w": 0.042, "gm_id": 0.013, "gm_w": 0.04, "gmb_w": 0.04, "gds_w": 0.045, "gm_gds": 0.034,
          "cgg_w": 0.008, "cgs_w": 0.013, "cgd_w": 0.014, "cdb_w": 0.009, "csb_w": 0.007, "ft": 0.045,
          "vth": 0.004, "vdsat": 0.007, "gamma": 0.015}
AT_GM_ID = {"id_w": 0.019, "gm_id": 1e-9, "gm_w": 0.016, "gmb_w": 0.022, "gds_w": 0.024, "gm_gds": 0.027,
            "cgg_w": 0.006, "cgs_w": 0.006, "cgd_w": 0.007, "cdb_w": 0.007, "csb_w": 0.007, "ft": 0.016,
            "vth": 0.004, "vdsat": 0.006, "gamma": 0.013}


def off_grid_truth(folder):
    vectors = tables.run_ngspice(folder, tables.deck("tt", 27, sweep=OFF_GRID))
    return tables.build(vectors, 27, sweep=OFF_GRID)


def worst_errors(table, truth, by_gm_id):
    vgs = tables.grid(OFF_GRID.vgs)
    vds = tables.grid(OFF_GRID.vds)
    worst = {name: (0.0, None) for name in COMPARED}
    for length_index, length in enumerate(OFF_GRID.lengths):
        for drain_index, drain in enumerate(vds):
            for gate_index, gate in enumerate(vgs):
                reference = {name: truth[name][length_index, drain_index, gate_index] for name in COMPARED}
                if not DESIGN_RANGE[0] <= reference["gm_id"] <= DESIGN_RANGE[1]:
                    continue
                bias = {"gm_id": reference["gm_id"]} if by_gm_id else {"vgs": gate}
                looked = table.at(l=length, vds=drain, **bias)
                for name in COMPARED:
                    error = abs(looked[name] / reference[name] - 1)
                    if error > worst[name][0]:
                        worst[name] = (error, (round(length * 1e6, 3), round(float(drain), 3), round(float(gate), 3)))
    return worst


@pytest.fixture(scope="module")
def truth(tmp_path_factory):
    return off_grid_truth(tmp_path_factory.mktemp("off_grid"))


@pytest.fixture(scope="module")
def typical():
    return tables.load("tt")


@pytest.mark.parametrize("device", list(tables.DEVICES))
@pytest.mark.parametrize("by_gm_id", [False, True], ids=["at_vgs", "at_gm_id"])
def test_off_grid_sweep(typical, truth, device, by_gm_id):
    tolerances = AT_GM_ID if by_gm_id else AT_VGS
    worst = worst_errors(typical[device], truth[device], by_gm_id)
    failing = {name: f"{100 * error:.2f} % at (L um, VDS, VGS) {where}"
               for name, (error, where) in worst.items() if error > tolerances[name]}
    assert not failing, failing


# INDEPENDENT DECK
def operating_point(folder, length, vgs, vds):
    deck = TEMPLATE.read_text().format(vgs=vgs, vds=vds, length=length, width=f"{tables.WIDTH * 1e6:g}",
                                       fingers=tables.FINGERS)
    raw = run_deck(deck, folder)
    probes = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "sid"]
    missing = [name for name in probes if name not in raw]
    assert not missing, f"ngspice gave no {', '.join(missing)}"
    current = abs(raw["ids"])
    gm = abs(raw["gm"])
    cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    return {"id_w": current / tables.WIDTH, "gm_id": gm / current, "gds_w": raw["gds"] / tables.WIDTH,
            "cgg_w": cgg / tables.WIDTH, "ft": gm / (2 * math.pi * cgg),
            "gamma": raw["sid"] / (4 * tables.BOLTZMANN * 300.15 * gm)}


def test_off_grid_point_against_op(tmp_path, typical):
    looked = typical["sg13_lv_nmos"].at(l=0.3e-6, vgs=0.485, vds=0.905)
    direct = operating_point(tmp_path, 0.3, 0.485, 0.905)
    for name, value in direct.items():
        assert looked[name] == pytest.approx(value, rel=AT_VGS[name]), name


def test_gm_id_lookup_against_op(tmp_path, typical):
    looked = typical["sg13_lv_nmos"].at(l=0.42e-6, gm_id=15.0, vds=0.605)
    direct = operating_point(tmp_path, 0.42, round(looked["vgs"], 6), 0.605)
    assert direct["gm_id"] == pytest.approx(15.0, rel=AT_VGS["gm_id"])


# REPORT
if __name__ == "__main__":
    corner = tables.load("tt")
    reference = off_grid_truth(pathlib.Path(tempfile.mkdtemp()))
    for device in tables.DEVICES:
        for by_gm_id in (False, True):
            worst = worst_errors(corner[device], reference[device], by_gm_id)
            print(f"{device} at equal {'gm/ID' if by_gm_id else 'VGS'}: " +
                  ", ".join(f"{name} {100 * error:.2f} %" for name, (error, _) in worst.items()))
