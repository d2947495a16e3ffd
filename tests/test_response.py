"""Loop response measurements"""
import numpy as np
import pytest

from clamon.response import correction


def test_correction_toward_zero_either_sign():
    assert correction([-100e-12, -60e-12, -20e-12]) == pytest.approx(80e-12)
    assert correction([100e-12, 60e-12, 20e-12]) == pytest.approx(80e-12)


def test_correction_counts_first_to_last():
    assert correction([-100e-12, -10e-12, -50e-12]) == pytest.approx(50e-12)


def test_correction_growing_error_is_negative():
    assert correction([-100e-12, -120e-12]) == pytest.approx(-20e-12)
    assert correction([30e-12, 50e-12]) == pytest.approx(-20e-12)


def test_correction_wrong_way_past_zero_is_large_but_real():
    assert correction([-100e-12, 40e-12]) == pytest.approx(140e-12)


@pytest.mark.parametrize("errors", [[], [1e-12], [np.nan, 1e-12], [0.0, 1e-12], [[1e-12, 2e-12]]])
def test_correction_rejects_bad_input(errors):
    with pytest.raises(ValueError):
        correction(errors)
