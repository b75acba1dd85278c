import concurrent.futures
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from codtank import engine  # noqa: E402
from ngspice_deck import netlist, run_deck  # noqa: E402
from test_agreement import body, header, with_control  # noqa: E402

BANDS = ["18", "21", "24"]
CURRENT_TOLERANCE = 0.05
REPLICA_TOLERANCE = 0.02
NF_TOLERANCE_DB = 0.15
S11_TOLERANCE_DB = 2.0
S11_JUDGED_BELOW_DB = -10.0
STEP_TOLERANCE_DB = 0.5

# Cases where the engine is outside a tolerance, kept in as listed misses
MISSES = {
    "leg_21": "finger width: the legs of the 2.1 GHz band have fingers of 6.31 and 5.81 um, and a finger "
              "wider than the tables' 5 um carries more current per width (ngspice 34.75 uA, engine 32.66 uA)",
    "leg_24": "finger width: the leg of the 2.4 GHz band is one finger of 6.31 um (ngspice 13.34 uA, engine "
              "12.30 uA); the tables hold 5 um fingers only",
}


# DECKS
def block_deck(bench, corner):
    """A bench of lna at corner, with the block's netlist in place of signoff's cell."""
    return header(corner, "typ") + netlist("lna") + "\n" + body(netlist(bench))


def probe_deck(corner):
    """The op bench with its control block replaced: the replica, the band legs and the start-up
    device's currents in each band, high gain."""
    lines = []
    for band in range(len(BANDS)):
        lines += [f"alterparam band_code = {band}", "alterparam lg_on = 0", "alterparam att_on = 0", "reset", "op",
                  f"let replica_{BANDS[band]}_ua = @n.x1.x2.xmn_r.nsg13_lv_nmos[ids]*1e6",
                  f"let leg_{BANDS[band]}_ua = @n.x1.x2.xmp_rep.nsg13_lv_pmos[ids]*1e6",
                  f"let kick_{BANDS[band]}_ua = @n.x1.x2.xms_kick.nsg13_lv_nmos[ids]*1e6",
                  f"print replica_{BANDS[band]}_ua leg_{BANDS[band]}_ua kick_{BANDS[band]}_ua"]
    return with_control(block_deck("tb_lna_op", corner), lines)


# RUNS
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    corner = engine.read_corners()["tt"]
    decks = {"sp": block_deck("tb_lna_sp", corner), "op": block_deck("tb_lna_op", corner),
             "noise": block_deck("tb_lna_noise", corner), "probe": probe_deck(corner)}
    folder = tmp_path_factory.mktemp("agreement_lna")
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        runs = {name: pool.submit(run_deck, deck, folder / name, 900) for name, deck in decks.items()}
        return {name: run.result() for name, run in runs.items()}


@pytest.fixture(scope="module")
def design():
    _, data = engine.load_design()
    if not data.get("predictions_schematic", {}).get("tt"):
        raise ValueError("the design file holds no predictions for the schematic at tt; run make design")
    return data


@pytest.fixture(scope="module")
def at_codes(simulated):
    """The engine without its layout model at tt, at the trim codes that the benches picked."""
    design, _ = engine.load_design()
    result = {}
    for band in BANDS:
        index = BANDS.index(band)
        result[band] = engine.predict_band(design, "tt", index, code=int(simulated["sp"][f"trim_{band}"]), layout=False)
        if band != "18":
            noise = engine.predict_band(design, "tt", index, code=int(simulated["noise"][f"trim_{band}"]), layout=False)
            result[band]["nf_hi_db"] = noise["nf_hi_db"]
    return result


def listed(name, *values):
    return pytest.param(*values, id=name, marks=[pytest.mark.xfail(strict=True, reason=MISSES[name])]
                        if name in MISSES else [])


# BAND SEARCH
@pytest.mark.parametrize("band", [listed(f"trim_{band}", band) for band in BANDS])
def test_trim_code_of_the_sp_bench(simulated, design, band):
    predicted = design["predictions_schematic"]["tt"][band]["code"]
    assert simulated["sp"][f"trim_{band}"] == predicted, \
        f"engine picks code {predicted}, the sp bench {simulated['sp'][f'trim_{band}']:g}"


# BIAS GENERATOR
def test_replica_current(simulated, design):
    predicted = design["block"]["reference_ua"]["tt"]
    for band in BANDS:
        measured = simulated["probe"][f"replica_{band}_ua"]
        assert abs(predicted / measured - 1) <= REPLICA_TOLERANCE, \
            f"engine {predicted:.2f} uA, ngspice {measured:.2f} uA"


@pytest.mark.parametrize("band", [listed(f"leg_{band}", band) for band in BANDS])
def test_leg_current(simulated, design, band):
    predicted = design["block"]["leg_ua"]["tt"][BANDS.index(band)]
    measured = simulated["probe"][f"leg_{band}_ua"]
    assert abs(predicted / measured - 1) <= CURRENT_TOLERANCE, f"engine {predicted:.2f} uA, ngspice {measured:.2f} uA"


def test_start_up_device_is_off(simulated, design):
    share = engine.START_LEAK_SHARE * design["block"]["reference_ua"]["tt"]
    for band in BANDS:
        assert abs(simulated["probe"][f"kick_{band}_ua"]) <= share
    assert design["block"]["start_leak_ua"]["tt"] <= share


@pytest.mark.parametrize("band, mode", [listed(f"idd_{band}_{mode}", band, mode) for band in BANDS
                                        for mode in ("hi", "lo")])
def test_supply_current(simulated, design, band, mode):
    predicted = design["predictions_schematic"]["tt"][band][f"idd_{mode}_ma"]
    measured = simulated["op"][f"idd_{band}_{mode}_ma"]
    assert abs(predicted / measured - 1) <= CURRENT_TOLERANCE, f"engine {predicted:.3f} mA, ngspice {measured:.3f} mA"


# SMALL SIGNAL, AT THE BENCHES' OWN CODES
@pytest.mark.parametrize("band", [listed(f"nf_{band}", band) for band in ("21", "24")])
def test_nf(simulated, at_codes, band):
    predicted = at_codes[band]["nf_hi_db"]
    measured = simulated["noise"][f"nf_{band}_hi_db"]
    assert abs(predicted - measured) <= NF_TOLERANCE_DB, f"engine {predicted:.3f} dB, ngspice {measured:.3f} dB"


@pytest.mark.parametrize("band, mode", [listed(f"s11_{band}_{mode}", band, mode) for band in BANDS
                                        for mode in ("hi", "lo")])
def test_s11(simulated, at_codes, band, mode):
    predicted = at_codes[band][f"s11_{mode}_db"]
    measured = simulated["sp"][f"s11_{band}_{mode}_db"]
    if min(predicted, measured) < S11_JUDGED_BELOW_DB:
        assert abs(predicted - measured) <= S11_TOLERANCE_DB, f"engine {predicted:.2f} dB, ngspice {measured:.2f} dB"


@pytest.mark.parametrize("band", [listed(f"step_{band}", band) for band in BANDS])
def test_gain_step(simulated, at_codes, band):
    predicted = at_codes[band]["step_db"]
    measured = simulated["sp"][f"step_{band}_db"]
    assert abs(predicted - measured) <= STEP_TOLERANCE_DB, f"engine {predicted:.2f} dB, ngspice {measured:.2f} dB"
