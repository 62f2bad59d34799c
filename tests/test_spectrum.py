import numpy as np
import pytest

from model.spectrum import coherent_cycles, sine_codes, sndr

SAMPLES = 4096


@pytest.mark.parametrize("bits", [10, 8])
def test_ideal_quantizer_full_scale(bits):
    cycles = coherent_cycles(SAMPLES, 401)
    assert sndr(sine_codes(bits, SAMPLES, cycles)) == pytest.approx(6.02 * bits + 1.76, abs=0.3)


def test_half_amplitude_loses_six_db():
    cycles = coherent_cycles(SAMPLES, 401)
    full = sndr(sine_codes(10, SAMPLES, cycles))
    half = sndr(sine_codes(10, SAMPLES, cycles, amplitude=256))
    assert full - half == pytest.approx(6.02, abs=0.4)


def test_harmonics_count_as_distortion():
    n = np.arange(SAMPLES)
    cycles = coherent_cycles(SAMPLES, 101)
    signal = np.sin(2 * np.pi * cycles * n / SAMPLES) + 0.01 * np.sin(2 * np.pi * 3 * cycles * n / SAMPLES)
    assert sndr(signal) == pytest.approx(40.0, abs=0.01)


def test_dc_is_left_out():
    n = np.arange(SAMPLES)
    cycles = coherent_cycles(SAMPLES, 101)
    signal = np.sin(2 * np.pi * cycles * n / SAMPLES) + 0.01 * np.sin(2 * np.pi * 7 * cycles * n / SAMPLES)
    assert sndr(signal + 500.0) == pytest.approx(sndr(signal), abs=1e-6)


def test_given_signal_bin():
    n = np.arange(SAMPLES)
    signal = np.sin(2 * np.pi * 101 * n / SAMPLES) + 0.1 * np.sin(2 * np.pi * 303 * n / SAMPLES)
    assert sndr(signal, signal_bin=101) == pytest.approx(20.0, abs=0.01)
    assert sndr(signal, signal_bin=303) == pytest.approx(-20.0, abs=0.01)


def test_coherent_cycles_share_no_factor():
    assert coherent_cycles(4096, 400) == 399
    assert coherent_cycles(1000, 10) == 9
