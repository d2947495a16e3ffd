"""Loop response measurements"""
import numpy as np
import pytest

from clamon.response import correction, phase_errors

PERIOD = 4e-9


def test_feedback_late_is_positive():
    reference = np.arange(10) * PERIOD
    assert phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))


def test_feedback_early_is_negative():
    reference = np.arange(10) * PERIOD + 1e-9
    assert phase_errors(reference, reference - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_pairs_nearest_edge_not_next():
    reference = np.arange(5) * PERIOD + 1e-9
    feedback = np.concatenate([[0.2e-9], reference - 50e-12, [30e-9]])
    assert phase_errors(reference, feedback) == pytest.approx(np.full(5, -50e-12))


def test_correction_toward_zero_either_sign():
    assert correction([-100e-12, -60e-12, -20e-12]) == pytest.approx(80e-12)
    assert correction([100e-12, 60e-12, 20e-12]) == pytest.approx(80e-12)


def test_correction_growing_error_is_negative():
    assert correction([-100e-12, -120e-12]) == pytest.approx(-20e-12)
    assert correction([30e-12, 50e-12]) == pytest.approx(-20e-12)


@pytest.mark.parametrize("errors", [[], [1e-12], [np.nan, 1e-12], [0.0, 1e-12], [[1e-12, 2e-12]]])
def test_correction_rejects_bad_input(errors):
    with pytest.raises(ValueError):
        correction(errors)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, np.nan]])
def test_phase_errors_reject_bad_edges(edges):
    with pytest.raises(ValueError):
        phase_errors(edges, [0, 4e-9, 8e-9])
    with pytest.raises(ValueError):
        phase_errors([0, 4e-9, 8e-9], edges)
