import numpy as np
import pytest

from model.linearity import from_histogram, from_transitions, worst

IDEAL = np.arange(1, 1024, dtype=float)


def ramp_codes(transitions, points_per_lsb=64):
    vin = np.arange(-2 * points_per_lsb, 1026 * points_per_lsb) / points_per_lsb + 0.5 / points_per_lsb
    return np.searchsorted(transitions, vin, side="right")


def test_ideal_transitions_are_flat():
    result = from_transitions(IDEAL * 1.2 / 1024)
    assert np.allclose(result.dnl, 0, atol=1e-9)
    assert np.allclose(result.inl, 0, atol=1e-9)
    assert result.missing_codes == 0


def test_missing_code_reads_minus_one():
    transitions = IDEAL.copy()
    transitions[299] = transitions[300]
    result = from_transitions(transitions)
    assert result.missing_codes == 1
    assert result.dnl[298] == pytest.approx(1.0, abs=1e-3)
    assert result.dnl[299] == pytest.approx(-1.0, abs=1e-3)
    assert abs(result.worst_dnl) == pytest.approx(1.0, abs=1e-3)


def test_moved_transition_signs():
    transitions = IDEAL.copy()
    transitions[511] += 0.5
    result = from_transitions(transitions)
    assert result.dnl[510] == pytest.approx(0.5)
    assert result.dnl[511] == pytest.approx(-0.5)
    assert result.inl[511] == pytest.approx(0.5)
    assert result.worst_inl == pytest.approx(0.5)


def test_end_point_fit_removes_gain():
    result = from_transitions(IDEAL * 1.03 + 0.4)
    assert np.allclose(result.inl, 0, atol=1e-9)
    assert np.allclose(result.dnl, 0, atol=1e-9)


def test_ramp_histogram_of_ideal_converter():
    result = from_histogram(ramp_codes(IDEAL))
    assert np.allclose(result.dnl, 0, atol=1e-9)
    assert result.missing_codes == 0


def test_ramp_histogram_missing_code():
    codes = ramp_codes(IDEAL)
    codes[codes == 300] = 301
    result = from_histogram(codes)
    assert result.missing_codes == 1
    assert result.dnl[299] == pytest.approx(-1.0, abs=0.01)
    assert result.dnl[300] == pytest.approx(1.0, abs=0.01)
    assert result.inl[299] == pytest.approx(0.0, abs=0.01)
    assert result.inl[300] == pytest.approx(-1.0, abs=0.01)


def test_histogram_agrees_with_transitions():
    transitions = IDEAL + np.random.default_rng(3).normal(0, 0.2, IDEAL.size)
    transitions.sort()
    direct = from_transitions(transitions)
    counted = from_histogram(ramp_codes(transitions, points_per_lsb=256))
    assert np.allclose(counted.dnl, direct.dnl, atol=0.02)
    assert np.allclose(counted.inl, direct.inl, atol=0.05)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.3, -0.8]) == -0.8
    assert worst([-0.8, 0.3]) == -0.8
    assert worst([0.8, -0.3]) == 0.8
    assert worst([-0.3, 0.8]) == 0.8
    assert worst([0.1, 0.5, -0.2]) == 0.5


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        from_transitions(IDEAL[:-1])
    with pytest.raises(ValueError):
        from_histogram([0, 1024])
    with pytest.raises(ValueError):
        worst([])
