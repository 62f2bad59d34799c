import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.charge import SarModel, UNIT_SIZES
from model.linearity import from_transitions

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
LSB = VDD / 1024
UNIT = 32.5e-15


def ideal_codes(vin):
    return np.clip(np.floor(np.asarray(vin) / VDD * 1024), 0, 1023)


def test_ideal_codes_match_floor():
    model = SarModel.ideal(UNIT, VDD)
    vin = np.random.default_rng(7).uniform(-0.05, VDD + 0.05, 50000)
    assert np.array_equal(model.codes(vin), ideal_codes(vin))


def test_ideal_codes_mid_code_and_review_points():
    model = SarModel.ideal(UNIT, VDD)
    middle = (np.arange(1024) + 0.5) * LSB
    assert np.array_equal(model.codes(middle), np.arange(1024))
    assert list(model.codes([0.1, VDD / 2 + LSB / 3, 1.1])) == [85, 512, 938]


def test_ideal_transitions_at_whole_lsb():
    transitions = SarModel.ideal(UNIT, VDD).transitions()
    assert np.allclose(transitions / LSB, np.arange(1, 1024), atol=1e-6)


def test_precharge_voltages_after_halving():
    model = SarModel.ideal(UNIT, VDD)
    assert model.tie_voltage() == pytest.approx(VDD / 2)
    expected_units = [VDD] * 5 + [VDD / 2, VDD / 4, VDD / 8, VDD / 16, VDD / 16]
    assert np.allclose(model.unit_voltages(), expected_units)
    assert np.allclose(model.twin_voltages(), np.array(expected_units) / 2)


def test_halving_uses_real_unit_capacitance():
    units = np.array(UNIT_SIZES, dtype=float) * UNIT
    units[6] *= 1.1
    model = SarModel(cs=32 * UNIT, units=units, twins=np.array(UNIT_SIZES) * UNIT, c_r0=32 * UNIT)
    c0 = VDD * UNIT / (UNIT + 1.1 * UNIT)
    assert model.unit_voltages()[5] == pytest.approx(c0)
    assert model.unit_voltages()[6] == pytest.approx(c0 * 1.1 * UNIT / (1.1 * UNIT + UNIT))


def test_tie_moves_quarter_lsb_per_femtofarad_of_unmatched_r_load():
    model = SarModel.ideal(UNIT, VDD)
    loaded = SarModel(cs=model.cs, units=model.units, twins=model.twins, c_r0=model.c_r0,
                      c_r_parasitic=1e-15)
    replica = SarModel(cs=model.cs, units=model.units, twins=model.twins, c_r0=model.c_r0,
                       c_r_parasitic=1e-15, c_replica=1e-15)
    assert (loaded.tie_voltage() - VDD / 2) / LSB == pytest.approx(0.246, abs=0.005)
    assert replica.tie_voltage() == pytest.approx(VDD / 2)


def test_positive_offset_moves_transitions_down():
    ideal = SarModel.ideal(UNIT, VDD).transitions()
    shifted = SarModel.ideal(UNIT, VDD, offset=LSB).transitions()
    shift = (shifted - ideal) / LSB

    # the MSB compares at C(S) = Cs, the last decision at 67/32 of it
    assert shift[511] == pytest.approx(-1.0, abs=1e-6)
    assert shift[0] == pytest.approx(-67 / 32, abs=1e-6)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_one_millivolt_of_offset_gives_1_04_lsb_of_dnl_at_1_08_v(offset):
    vdd = 1.08
    lsb = vdd / 1024
    result = from_transitions(SarModel.ideal(UNIT, vdd, offset=offset).transitions())

    # code 511 is bounded by the MSB transition (factor 1) and the last decision's (67/32)
    expected = (67 / 32 - 1) * 1e-3 / lsb
    assert expected == pytest.approx(1.037, abs=1e-3)
    assert abs(result.worst_dnl) == pytest.approx(expected, abs=1e-6)
    assert result.missing_codes == 1

    half = from_transitions(SarModel.ideal(UNIT, vdd, offset=offset / 2).transitions())
    assert abs(half.worst_dnl) == pytest.approx(expected / 2, abs=1e-6)
    assert half.missing_codes == 0


def test_tie_error_acts_as_an_offset_that_the_trim_removes():
    alone = from_transitions(SarModel.ideal(UNIT, VDD, tie_error=LSB).transitions())
    trimmed = from_transitions(SarModel.ideal(UNIT, VDD, tie_error=LSB, offset=LSB).transitions())

    # At decision 10 the offset acts on C(S) = 67 units, the tie error on C_R0, ru2 to ru6
    # and rc0 to rc3, whose chain twins carry it at 1/2, 1/4, 1/8 and 1/16.
    on_r = 32 + 31 + 1 / 2 + 1 / 4 + 1 / 8 + 1 / 16
    assert abs(trimmed.worst_dnl) == pytest.approx((67 - on_r) / 32, abs=1e-6)
    assert abs(alone.worst_dnl) > 0.9


def test_referral_factors_grow_from_one_to_67_over_32():
    factors = SarModel.ideal(UNIT, VDD).referral_factors()
    assert factors[0] == pytest.approx(1.0)
    assert factors[1] == pytest.approx(1.5)
    assert factors[-1] == pytest.approx(67 / 32)


def test_sampler_injection_constant_shifts_every_transition():
    ideal = SarModel.ideal(UNIT, VDD).transitions()
    charge = 32 * UNIT * LSB
    shifted = SarModel.ideal(UNIT, VDD, sampler_injection=charge).transitions()
    assert np.allclose((shifted - ideal) / LSB, -1.0, atol=1e-6)


def test_sampler_injection_two_point_fit():
    cs = 32 * UNIT
    points = ((0.0, cs * LSB), (VDD, -cs * LSB))
    model = SarModel.ideal(UNIT, VDD, sampler_injection=points)
    transitions = model.transitions() / LSB

    # input seen on S is vin (1 - 2 LSB/VDD) + LSB, so code k starts at (k - 1) LSB / (1 - 2/1024)
    expected = (np.arange(1, 1024) - 1) / (1 - 2 / 1024)
    assert np.allclose(transitions, expected, atol=1e-6)
    assert transitions[[0, 511, 1022]] == pytest.approx([0.0, 512.0, 1024.0], abs=1e-6)


def test_sampler_injection_callable_matches_points():
    cs = 32 * UNIT
    by_points = SarModel.ideal(UNIT, VDD, sampler_injection=((0.0, cs * LSB), (VDD, 0.0)))
    by_function = SarModel.ideal(UNIT, VDD, sampler_injection=lambda vin: cs * LSB * (1 - vin / VDD))
    assert np.allclose(by_points.transitions(), by_function.transitions(), atol=1e-12)


def test_dump_injection_on_msb_unit_loses_code_512():
    charge = {"u2": 32 * UNIT * LSB}
    model = SarModel.ideal(UNIT, VDD, dump_injection=charge)
    result = from_transitions(model.transitions())
    assert result.missing_codes == 1
    assert result.dnl[511] == pytest.approx(-1.0, abs=1e-3)
    assert model.transitions()[511] / LSB == pytest.approx(512.0, abs=1e-6)


def test_kept_leakage_on_msb_unit_loses_code_511():
    model = SarModel.ideal(UNIT, VDD, leakage_kept={"u2": -32 * UNIT * LSB})
    result = from_transitions(model.transitions())
    assert result.missing_codes == 1
    assert result.dnl[510] == pytest.approx(-1.0, abs=1e-3)


def test_dumped_leakage_adds_to_dump_injection():
    quarter = 8 * UNIT * LSB
    both = SarModel.ideal(UNIT, VDD, dump_injection=quarter, leakage_dumped=quarter).transitions()
    single = SarModel.ideal(UNIT, VDD, dump_injection=2 * quarter).transitions()
    assert np.allclose(both, single, atol=1e-12)


def test_tie_error_moves_msb_transition_up():
    shifted = SarModel.ideal(UNIT, VDD, tie_error=LSB).transitions()
    assert shifted[511] / LSB == pytest.approx(513.0, abs=1e-6)


def test_s_leakage_per_cycle_acts_from_the_first_decision():
    current = 32 * UNIT * LSB / 62.5e-9
    shifted = SarModel.ideal(UNIT, VDD, leakage_s=current).transitions()
    assert shifted[511] / LSB == pytest.approx(511.0, abs=1e-6)
    assert shifted[0] / LSB == pytest.approx(1 - 10, abs=1e-6)


def test_bad_per_unit_argument_raises():
    with pytest.raises(ValueError):
        SarModel.ideal(UNIT, VDD, dump_injection={"u7": 1e-18})
    with pytest.raises(ValueError):
        SarModel.ideal(UNIT, VDD, leakage_kept=[0.0, 1.0])


def test_command_line_prints_one_code_per_line():
    result = subprocess.run(
        [sys.executable, "-m", "model.charge", "--netlist", str(CASES / "dac_pair.spice"),
         "--corner", "typ", "--vdd", "1.2", "--vin", "0.1", "0.6", "1.1"],
        cwd=ROOT, capture_output=True, text=True, check=True)
    lines = result.stdout.split()
    assert len(lines) == 3
    codes = [int(line) for line in lines]
    assert codes == sorted(codes)
    assert all(0 <= code <= 1023 for code in codes)


def test_r_leakage_moves_the_msb_transition_by_its_charge():
    from model.charge import Leakage
    current = -20e-9
    model = SarModel.ideal(UNIT, VDD, leakage=Leakage(r_current=current))
    base = SarModel.ideal(UNIT, VDD).transitions()[511]
    # R floats from the end of the tie, half a period before the first decision
    expected = current * model.clock_period / 2 / (32 * UNIT)
    assert model.transitions()[511] - base == pytest.approx(expected, rel=1e-6)


def test_waiting_unit_leakage_onto_s_reaches_the_first_decision():
    from model.charge import Leakage
    onto_s = {"u3": 10e-9}
    model = SarModel.ideal(UNIT, VDD, leakage=Leakage(kept_onto_s=onto_s))
    base = SarModel.ideal(UNIT, VDD).transitions()[511]
    expected = -10e-9 * model.clock_period / (32 * UNIT)
    assert model.transitions()[511] - base == pytest.approx(expected, rel=1e-6)


def test_kept_injection_matches_kept_leakage():
    charge = -32 * UNIT * LSB
    by_injection = SarModel.ideal(UNIT, VDD, kept_injection={"u2": charge}).transitions()
    by_leakage = SarModel.ideal(UNIT, VDD, leakage_kept={"u2": charge}).transitions()
    assert np.allclose(by_injection, by_leakage)


def test_trim_at_27_c_leaves_the_tie_drift_and_the_residual():
    from model.blocks import after_trim

    model = SarModel.ideal(UNIT, VDD, tie_error=1.5 * LSB)
    inputs = {"tie_error_27c_lsb": 1.0, "offset_residual_mv": 0.2}
    plus = after_trim(model, inputs, 1)
    minus = after_trim(model, inputs, -1)

    assert plus.tie_voltage() == pytest.approx(VDD / 2 + 0.5 * LSB)
    assert (plus.offset, minus.offset) == pytest.approx((0.2e-3, -0.2e-3))
    assert model.offset == 0 and model.tie_error == pytest.approx(1.5 * LSB)
