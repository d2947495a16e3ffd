"""Sampled loop model and its agreement measure"""
import numpy as np
import pytest

from clamon.model import Loop, agreement, crossover, phase_response

NOMINAL = Loop(icp=85e-6, kvco=2.5e9, n=20, f_ref=250e6, r=5e3, c1=17e-12, c2=0.57e-12)


def test_open_loop_residue_drifts_linearly():
    loop = Loop(icp=1e-15, kvco=2.5e9, n=20, f_ref=250e6, r=5e3, c1=17e-12, c2=0.57e-12)
    errors = phase_response(loop, 0.0, 5, residue=5e6)
    # 5 MHz over 4 ns is 0.02 ring cycles, a divided phase of 1/1000 cycle, or 4 ps early each cycle
    assert np.diff(errors) == pytest.approx(np.full(4, -4e-12), rel=1e-3)


def test_integrator_limit_first_correction():
    loop = Loop(icp=85e-6, kvco=2.5e9, n=20, f_ref=250e6, r=1e-3, c1=17e-12, c2=0.57e-12)
    errors = phase_response(loop, 100e-12, 2)
    volts = 85e-6 * 100e-12 / (17e-12 + 0.57e-12)
    expected = 100e-12 - 2.5e9 * volts * 4e-9 / (20 * 250e6)
    assert errors[1] == pytest.approx(expected, rel=1e-3)


def test_late_feedback_is_pulled_in_and_early_pushed_out():
    late = phase_response(NOMINAL, 100e-12, 12)
    early = phase_response(NOMINAL, -100e-12, 12)
    assert abs(late[-1]) < 50e-12 and late[1] < late[0]
    assert early == pytest.approx(-late)


def test_reference_step_lowers_error():
    errors = phase_response(NOMINAL, 0.0, 6, steps={2: 100e-12})
    assert errors[:2] == pytest.approx([0, 0])
    assert errors[2] == pytest.approx(-100e-12)
    assert errors[-1] > errors[2]


def test_crossover_near_plan():
    unity, margin = crossover(NOMINAL)
    assert 7e6 < unity < 10e6
    assert 60 < margin < 80


def test_offset_term_decides_agreement():
    # A 30 ps step with a 0.1% frequency offset
    measured = phase_response(NOMINAL, 0.0, 12, residue=5e6, steps={2: 30e-12})
    with_offset = phase_response(NOMINAL, 0.0, 12, residue=5e6, steps={2: 30e-12})
    without = phase_response(NOMINAL, 0.0, 12, steps={2: 30e-12})
    assert agreement(with_offset, measured, 30e-12) < 1
    assert agreement(without, measured, 30e-12) > 20


def test_agreement_takes_worst_in_either_order():
    base = np.zeros(4)
    early = np.array([9e-12, 1e-12, 0, 0])
    late = np.array([0, 0, 1e-12, 9e-12])
    assert agreement(base, early, 100e-12) == pytest.approx(9)
    assert agreement(base, late, 100e-12) == pytest.approx(9)
    assert agreement(late, base, -100e-12) == pytest.approx(9)


@pytest.mark.parametrize("model, measured, step", [
    ([], [], 1e-12), ([0, 1e-12], [0], 1e-12), ([0, np.nan], [0, 0], 1e-12), ([0, 0], [0, 0], 0.0),
])
def test_agreement_rejects_bad_input(model, measured, step):
    with pytest.raises(ValueError):
        agreement(model, measured, step)


def test_loop_rejects_bad_figures():
    with pytest.raises(ValueError):
        Loop(icp=-1e-6, kvco=2.5e9, n=20, f_ref=250e6, r=5e3, c1=17e-12, c2=0.57e-12)
    with pytest.raises(ValueError):
        Loop(icp=85e-6, kvco=float("nan"), n=20, f_ref=250e6, r=5e3, c1=17e-12, c2=0.57e-12)
