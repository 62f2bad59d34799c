import math

import numpy as np
import pytest

import model.noise
from model.blocks import BenchError
from model.charge import SarModel
from model.noise import (NODES, boxcar_sigma, charge_covariance, comparator_noise, ktc_sigma, noisy_codes,
                         open_switches, read_spectrum, root_sum_square, thermal_energy)

UNIT = 32.5e-15
KT_27 = 1.380649e-23 * 300.15


def test_thermal_energy():
    assert thermal_energy(27) == pytest.approx(KT_27)
    assert thermal_energy(85) / thermal_energy(0) == pytest.approx(358.15 / 273.15)


def test_root_sum_square():
    assert root_sum_square(3.0, 4.0) == pytest.approx(5.0)
    assert root_sum_square(2.0) == pytest.approx(2.0)


def test_parting_two_capacitors():
    kt = 4e-21
    capacitances = np.array([1e-12, 3e-12])
    # from exact charges, the parting leaves kT C1 C2 / (C1 + C2), anti-correlated
    covariance = open_switches(np.zeros((2, 2)), capacitances, [0, 1], kt)
    series = kt * 1e-12 * 3e-12 / 4e-12
    assert covariance[0, 0] == pytest.approx(series)
    assert covariance[1, 1] == pytest.approx(series)
    assert covariance[0, 1] == pytest.approx(-series)
    # from two resets the joined pair is already at equilibrium and stays there
    covariance = open_switches(np.diag(kt * capacitances), capacitances, [0, 1], kt)
    assert np.allclose(covariance, np.diag(kt * capacitances), rtol=0, atol=1e-40)


def test_covariance_of_the_arrays_is_kt_c():
    model = SarModel.ideal(UNIT)
    covariance = charge_covariance(model, 27)
    assert covariance.shape == (NODES, NODES)
    assert covariance[0, 0] == pytest.approx(KT_27 * 32 * UNIT)
    assert np.allclose(covariance - np.diag(np.diag(covariance)), 0, atol=1e-45)


def test_ktc_at_first_and_last_decision():
    # S and R carry kT/Cs each at the MSB, and the LSB decisions weigh them by the referral factor
    model = SarModel.ideal(UNIT)
    cs = 32 * UNIT
    assert ktc_sigma(model, 27, decision=0) == pytest.approx(math.sqrt(2 * KT_27 / cs))
    referral = model.referral_factors()[-1]
    assert referral == pytest.approx(67 / 32)
    assert ktc_sigma(model, 27) == pytest.approx(math.sqrt(2 * KT_27 * referral / cs))
    with pytest.raises(ValueError):
        ktc_sigma(model, 27, decision=10)


def test_boxcar_sigma_of_a_flat_density():
    integration = 1e-9
    frequency = np.linspace(0, 2000 / integration, 400001)
    density = np.full(frequency.size, 10e-9)
    assert boxcar_sigma(frequency, density, integration) == pytest.approx(
        10e-9 / math.sqrt(2 * integration), rel=0.01)
    # twice the time, half the variance
    assert boxcar_sigma(frequency, density, 2 * integration) == pytest.approx(
        10e-9 / math.sqrt(4 * integration), rel=0.01)


def test_boxcar_sigma_rejects_bad_spectra():
    with pytest.raises(ValueError):
        boxcar_sigma([1.0, 1.0], [1e-9, 1e-9], 1e-9)
    with pytest.raises(ValueError):
        boxcar_sigma([1.0, 2.0], [1e-9, float("nan")], 1e-9)
    with pytest.raises(ValueError):
        boxcar_sigma([1.0], [1e-9], 1e-9)


def test_noise_free_codes_match_the_model():
    model = SarModel.ideal(UNIT)
    vin = np.random.default_rng(3).uniform(0, 1.2, 2000)
    codes = noisy_codes(model, vin, 0.0, -273.15, np.random.default_rng(4))
    assert np.array_equal(codes, model.codes(vin))


def test_comparator_noise_at_the_msb():
    model = SarModel.ideal(UNIT)
    transition = model.transitions()[511]
    sigma = 1e-3
    vin = np.full(40000, transition + 2 * sigma)
    codes = noisy_codes(model, vin, sigma, -273.15, np.random.default_rng(5))
    assert np.mean(codes >= 512) == pytest.approx(0.9772, abs=0.004)


def test_ktc_noise_at_the_msb():
    model = SarModel.ideal(UNIT)
    temperature = 1e6
    sigma = math.sqrt(2 * thermal_energy(temperature) / (32 * UNIT))
    vin = np.full(40000, model.transitions()[511] - sigma)
    codes = noisy_codes(model, vin, 0.0, temperature, np.random.default_rng(6))
    assert np.mean(codes >= 512) == pytest.approx(0.1587, abs=0.005)


def test_noise_draws_repeat_with_the_seed():
    model = SarModel.ideal(UNIT)
    vin = np.linspace(0.1, 1.1, 500)
    first = noisy_codes(model, vin, 0.3e-3, 85, np.random.default_rng(9))
    again = noisy_codes(model, vin, 0.3e-3, 85, np.random.default_rng(9))
    assert np.array_equal(first, again)


def test_read_spectrum(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1e3 2e-8 \n 1e4 1e-8 \n")
    frequency, density = read_spectrum(good)
    assert frequency.tolist() == [1e3, 1e4]
    assert density.tolist() == [2e-8, 1e-8]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 2e-8\n1e4\n")
    with pytest.raises(ValueError):
        read_spectrum(garbled)
    with pytest.raises(FileNotFoundError):
        read_spectrum(tmp_path / "missing.txt")


def fake_benches(monkeypatch, rows, points, figures):
    """Stand-ins for the noise and noise_timing runs: the first writes rows of the spectrum."""
    def run(bench, header, netlist, folder, names):
        if bench == "noise":
            if rows:
                (folder / "noise_density.txt").write_text("".join(f"{f} 1e-8\n" for f in np.logspace(3, 11, rows)))
            return {"noise_points": points}
        return figures
    monkeypatch.setattr(model.noise, "block_figures", run)


def test_comparator_noise_from_both_runs(tmp_path, monkeypatch):
    fake_benches(monkeypatch, 161, 161, {"integration_ns": 2.0})
    sigma, integration = comparator_noise("h", "n", tmp_path)
    assert integration == pytest.approx(2e-9)
    # white 10 nV/sqrt(Hz) over a noise bandwidth of 1/(2T)
    assert sigma == pytest.approx(1e-8 * math.sqrt(0.5 / 2e-9), rel=0.02)


def test_comparator_noise_ignores_an_old_spectrum(tmp_path, monkeypatch):
    (tmp_path / "noise_density.txt").write_text("1e3 1e-8\n1e4 1e-8\n")
    fake_benches(monkeypatch, 0, 2, {"integration_ns": 2.0})
    with pytest.raises(FileNotFoundError):
        comparator_noise("h", "n", tmp_path)


def test_comparator_noise_refuses_a_short_spectrum(tmp_path, monkeypatch):
    fake_benches(monkeypatch, 40, 61, {"integration_ns": 2.0})
    with pytest.raises(BenchError):
        comparator_noise("h", "n", tmp_path)
