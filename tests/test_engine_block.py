import importlib
import math
import pathlib
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from codtank import engine  # noqa: E402
from codtank.engine import EngineError  # noqa: E402

bias = importlib.import_module("codtank.engine.bias")
tank = importlib.import_module("codtank.engine.tank")
design_file = importlib.import_module("codtank.engine.design")


# STAND-INS
class Switch:
    """A switch whose on resistance times width is resistance, with fixed capacitances."""

    vgs = [0.05, 1.2]

    def __init__(self, resistance, drain=0.7e-9, gate=1.1e-9):
        self.resistance, self.drain, self.gate = resistance, drain, gate

    def at(self, vds, vgs):
        return {"id_w": vds / self.resistance, "cgg_w": self.gate, "cdd_w_drawn": self.drain, "cdd_w": self.drain}


def corner(name, cap="typ"):
    return engine.Corner(name, "tt", 27.0, 1.2, "typ", cap, {})


def stand_in(resistances, caps=None):
    """Corners with only what the bank model reads: switches, vdd and the MIM corner."""
    caps = caps or {name: "typ" for name in resistances}
    passives = types.SimpleNamespace(carea={"typ": 1.0, "wcs": 1.1, "bcs": 0.9})
    return types.SimpleNamespace(
        corners={name: corner(name, caps[name]) for name in resistances}, passives=passives,
        switch_n={name: Switch(value) for name, value in resistances.items()},
        switch_p={name: Switch(3 * value) for name, value in resistances.items()})


# BANK SWITCHES
@pytest.mark.parametrize("resistances", [{"tt": 600e-6, "slow": 800e-6}, {"tt": 800e-6, "slow": 600e-6}])
def test_bank_switch_takes_the_slowest_corner_in_either_order(resistances):
    model = tank.bank(stand_in(resistances))
    expected = engine.BANK_Q * 2 * math.pi * 1.8e9 * 800e-6 / 2
    assert model.width_per_farad == pytest.approx(expected)
    assert model.resistance["tt"] == pytest.approx(resistances["tt"] / (2 * expected))


@pytest.mark.parametrize("caps", [{"tt": "typ", "high": "wcs"}, {"tt": "wcs", "high": "typ"}])
def test_bank_switch_takes_the_high_mim_corner(caps):
    model = tank.bank(stand_in({"tt": 700e-6, "high": 700e-6}, caps))
    assert model.width_per_farad == pytest.approx(engine.BANK_Q * 2 * math.pi * 1.8e9 * 700e-6 * 1.1 / 2)


def test_bank_keeps_q_30_at_its_worst_corner():
    corners = stand_in({"tt": 600e-6, "slow": 800e-6})
    model = tank.bank(corners)
    capacitance = 1.3e-12
    side = model.resistance["slow"] / capacitance
    assert 1 / (2 * math.pi * 1.8e9 * side * capacitance) == pytest.approx(engine.BANK_Q)
    # the plan's own figure: about 2.3 ohm a side for 1.3 pF
    assert 1 / (2 * math.pi * 1.8e9 * 1.3e-12 * 30) == pytest.approx(2.27, abs=0.01)


def test_bank_needs_tt():
    with pytest.raises(EngineError, match="no tt corner"):
        tank.bank(stand_in({"slow": 800e-6}))


@pytest.mark.parametrize("resistances", [{"tt": 600e-6, "slow": 800e-6}, {"tt": 800e-6, "slow": 600e-6}])
def test_rl_switch_takes_the_slowest_corner(resistances):
    corners = stand_in(resistances)
    width = tank.rl_switch_width(corners, 2000.0)
    assert 3 * 800e-6 / width == pytest.approx(engine.RL_SWITCH_SHARE * 2000.0)


# BAND LEGS
def curves():
    design, _ = engine.load_design()
    return design.corners


@pytest.mark.parametrize("targets", [(30e-6, 30e-6, 10e-6), (30e-6, 10e-6, 10e-6), (10e-6, 30e-6, 70e-6)])
def test_leg_currents_must_fall_with_the_band(targets):
    corners = curves()
    with pytest.raises(EngineError, match="must fall"):
        bias.leg_widths(corners.nmos["tt"], corners.pmos["tt"], targets, 0.4, 1.2, 0.0, 1e-3)


def test_leg_widths_give_their_targets():
    corners = curves()
    targets = (70e-6, 30e-6, 11e-6)
    resistance = max(corners.switch_resistances().values())
    drop = engine.LEG_SWITCH_DROP * corners.switch_resistances()["tt"] / resistance
    legs = bias.leg_widths(corners.nmos["tt"], corners.pmos["tt"], targets, 0.4, 1.2, drop, resistance)
    for band, on in enumerate(bias.LEGS_ON):
        current = bias.leg_current(corners.nmos["tt"], corners.pmos["tt"], legs, on, 0.4, 1.2,
                                   corners.switch_resistances()["tt"])
        assert current == pytest.approx(targets[band], rel=0.01)


# DRAWN BANK
def test_a_capacitance_between_codes_is_refused():
    design, _ = engine.load_design()
    plan = design.plan
    bias_point = design.corners.bias("tt", design.sizes, 1)
    engine.network(design, "tt", 1, plan.capacitance(1, 7), bias_point)
    with pytest.raises(EngineError, match="no code"):
        engine.network(design, "tt", 1, plan.capacitance(1, 7) + plan.c_step / 2, bias_point)


@pytest.mark.parametrize("band, code, expected", [(0, 5, {"LOW", "18", "T0", "T2"}), (1, 10, {"LOW", "T1", "T3"}),
                                                  (2, 0, set()), (2, 15, {"T0", "T1", "T2", "T3"})])
def test_bits_of_a_code(band, code, expected):
    design, _ = engine.load_design()
    lossless, switched, _ = tank._bank_capacitances(design, "tt", band, design.plan.capacitance(band, code), 1.0)
    assert switched == pytest.approx(sum(design.drawn[bit] for bit in expected))


def test_drawn_capacitors_follow_the_plan():
    design, _ = engine.load_design()
    typical = tank.bank(design.corners).plate["tt"]
    for bit, value in tank.bank_bits(design.plan).items():
        assert design.drawn[bit] == pytest.approx(tank.drawn_bit(value, typical), rel=0.03)


@pytest.mark.parametrize("value", [30e-15, 600e-15])
def test_a_drawn_bit_gives_its_step(value):
    # closed it adds the capacitor; open it leaves the capacitor in series with its plate
    plate = 0.15
    drawn = tank.drawn_bit(value, plate)
    share = plate + tank.PLATE_FIXED / drawn
    assert drawn - drawn * share / (1 + share) == pytest.approx(value, rel=1e-9)


# CONTROL LOGIC
def test_logic_grows_past_its_least_width():
    corners = stand_in({"tt": 600e-6, "slow": 800e-6})
    small = {name: {"w": 1e-6} for loads in design_file.LOADS.values() for name in loads}
    sized = design_file.logic_devices(corners, small)
    assert sized["MN_INV_LG"]["w"] == pytest.approx(engine.LOGIC_LEAST)
    assert sized["MP_L18_0"]["w"] == pytest.approx(6 * engine.LOGIC_LEAST)
    large = dict(small, MS_18={"w": 2e-3})
    grown = design_file.logic_devices(corners, large)
    load = 1.1e-9 * (2e-3 + 2e-6)
    assert grown["MN_B18_0"]["w"] == pytest.approx(800e-6 * load / engine.LOGIC_EDGE, rel=0.01)
    assert grown["MN_INV_LG"]["w"] == pytest.approx(engine.LOGIC_LEAST)


# START-UP
def test_start_up_device_is_off_at_every_corner():
    _, data = engine.load_design()
    for name, leak in data["block"]["start_leak_ua"].items():
        assert leak <= engine.START_LEAK_SHARE * data["block"]["reference_ua"][name], name


def test_start_up_source_too_strong_is_refused(monkeypatch):
    design, _ = engine.load_design()
    monkeypatch.setattr(bias, "START_WIDTH", 1e-3)
    with pytest.raises(EngineError, match="cannot hold the start node down"):
        design.corners.start_leak("tt", design.sizes)
