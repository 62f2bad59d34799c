import numpy as np
import pytest

from model.charge import SarModel
from model.mismatch import (array_errors, cmim_sigma, draw_node_errors, mismatched, with_errors)
from model.netlist import Capacitor, Subcircuit, cmim_capacitance

UNIT_W = 4.6e-6


def arrays(units_per_node=1):
    """Signal and reference DACs with one 4.6 um unit on every node the draw needs."""
    signal = Subcircuit("sar_sigdac", [])
    reference = Subcircuit("sar_refdac", [])
    for node in ("s", "u2", "u3", "u4", "u5", "u6", "c0", "c1", "c2", "c3", "c4", "slope3a", "slope0a"):
        for k in range(units_per_node):
            signal.cmim.append(Capacitor(f"XC{node}_{k}", (node, "vss"), w=UNIT_W, l=UNIT_W))
    for node in ("r", "ru2", "ru3", "ru4", "ru5", "ru6", "rc0", "rc1", "rc2", "rc3", "rc4", "slope3a", "load"):
        for k in range(units_per_node):
            reference.cmim.append(Capacitor(f"XC{node}_{k}", (node, "vss"), w=UNIT_W, l=UNIT_W))
    return {"sar_sigdac": signal, "sar_refdac": reference}


def test_sigma_follows_the_kit_figure():
    assert cmim_sigma(UNIT_W, UNIT_W) == pytest.approx(0.01 / 4.6)
    assert cmim_sigma(10e-6, 10e-6) == pytest.approx(0.001)
    with pytest.raises(ValueError):
        cmim_sigma(0.0, 1e-6)


def test_draw_repeats_with_its_seed():
    first = array_errors(arrays(), seed=3)
    again = array_errors(arrays(), seed=3)
    other = array_errors(arrays(), seed=4)
    assert np.array_equal(first["units"], again["units"])
    assert first["cs"] == again["cs"]
    assert not np.array_equal(first["units"], other["units"])


def test_draw_has_the_kit_sigma_over_many_instances():
    capacitors = [Capacitor(f"X{k}", (f"n{k}", "vss"), w=UNIT_W, l=UNIT_W) for k in range(20000)]
    errors = np.array(list(draw_node_errors(capacitors, "typ", np.random.default_rng(1)).values()))
    expected = cmim_capacitance(UNIT_W, UNIT_W) * 0.01 / 4.6
    assert errors.std() == pytest.approx(expected, rel=0.03)
    assert abs(errors.mean()) < 4 * expected / np.sqrt(errors.size)


def test_instances_on_a_node_add_independently():
    capacitors = [Capacitor(f"X{k}_{j}", (f"n{k}", "vss"), w=UNIT_W, l=UNIT_W)
                  for k in range(5000) for j in range(16)]
    errors = np.array(list(draw_node_errors(capacitors, "typ", np.random.default_rng(2)).values()))
    expected = 4 * cmim_capacitance(UNIT_W, UNIT_W) * 0.01 / 4.6
    assert errors.std() == pytest.approx(expected, rel=0.05)


def test_roles_of_the_slope_trim_and_replica():
    subcircuits = arrays()
    # slope bit 3 samples VIN at code 8, bit 0 is held, and the replica is not drawn into R
    rng = np.random.default_rng(5)
    signal = draw_node_errors(subcircuits["sar_sigdac"].cmim, "typ", rng)
    reference = draw_node_errors(subcircuits["sar_refdac"].cmim, "typ", rng)
    errors = array_errors(subcircuits, seed=5, slope_code=8)
    assert errors["cs"] == pytest.approx(signal["s"] + signal["slope3a"])
    assert errors["c_hold"] == pytest.approx(signal["slope0a"])
    assert errors["c_r0"] == pytest.approx(reference["r"] + reference["slope3a"])
    assert errors["twins"][0] == pytest.approx(reference["ru2"])


def test_missing_node_fails():
    subcircuits = arrays()
    subcircuits["sar_sigdac"].cmim = [c for c in subcircuits["sar_sigdac"].cmim if c.nodes[0] != "u4"]
    with pytest.raises(ValueError, match="u4"):
        array_errors(subcircuits)


def test_errors_are_added_and_the_model_kept():
    model = SarModel.ideal(offset=1e-4)
    errors = {"cs": 1e-15, "c_hold": 0.0, "c_r0": -2e-15, "units": np.arange(10) * 1e-16,
              "twins": np.zeros(10)}
    changed = with_errors(model, errors)
    assert changed.cs == pytest.approx(model.cs + 1e-15)
    assert changed.c_r0 == pytest.approx(model.c_r0 - 2e-15)
    assert changed.units[3] == pytest.approx(model.units[3] + 3e-16)
    assert changed.offset == model.offset
    assert model.units[3] == pytest.approx(32.5e-15 * 2)
    with pytest.raises(ValueError):
        with_errors(model, {**errors, "cs": -2 * model.cs})


def test_mismatch_moves_the_linearity():
    from model.linearity import from_transitions

    model = SarModel.ideal()
    clean = from_transitions(model.transitions())
    drawn = from_transitions(mismatched(model, arrays(16), seed=1).transitions())
    assert abs(clean.worst_dnl) < 1e-6
    assert 0.01 < abs(drawn.worst_dnl) < 1.0
