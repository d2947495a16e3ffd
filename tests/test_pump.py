"""Pump and detector measurements"""
import numpy as np
import pytest

from clamon import pump


def square(time, start, stop, high=0.7):
    # Trapezoid pulse with 1 ps edges
    return np.interp(time, [0, start, start + 1e-12, stop, stop + 1e-12, 1], [0, 0, high, high, 0, 0])


TIME = np.linspace(0, 1e-9, 20001)


def test_charge_of_known_pulse():
    # 80 uA for 30 ps is 2.4 fC
    current = 80e-6 * (square(TIME, 100e-12, 130e-12, 1.0))
    assert pump.charge(TIME, current, 0, 1e-9) == pytest.approx(2.4e-15, rel=0.02)
    assert pump.charge(TIME, -current, 0, 1e-9) == pytest.approx(-2.4e-15, rel=0.02)


def test_charge_window_cuts_the_pulse():
    current = np.full_like(TIME, 10e-6)
    assert pump.charge(TIME, current, 200e-12, 300e-12) == pytest.approx(1e-15)


def test_average_of_constant():
    assert pump.average(TIME, np.full_like(TIME, 5e-6), 0.1e-9, 0.9e-9) == pytest.approx(5e-6)


def test_charge_rejects_bad_input():
    with pytest.raises(ValueError):
        pump.charge(TIME, np.ones(10), 0, 1e-9)
    with pytest.raises(ValueError):
        pump.charge(TIME, np.full_like(TIME, np.nan), 0, 1e-9)
    with pytest.raises(ValueError):
        pump.charge(TIME, np.ones_like(TIME), 0, 2e-9)


def test_overlap_of_offset_pulses():
    # up from 100 to 160 ps, dn from 130 to 170 ps, so both are high for 30 ps
    up = square(TIME, 100e-12, 160e-12)
    dn = square(TIME, 130e-12, 170e-12)
    assert pump.overlap(TIME, up, dn, 0.35, 0, 1e-9) == pytest.approx(30e-12, abs=0.5e-12)
    assert pump.overlap(TIME, dn, up, 0.35, 0, 1e-9) == pytest.approx(30e-12, abs=0.5e-12)


def test_overlap_of_disjoint_pulses_is_zero():
    up = square(TIME, 100e-12, 160e-12)
    dn = square(TIME, 300e-12, 340e-12)
    assert pump.overlap(TIME, up, dn, 0.35, 0, 1e-9) == 0


def test_overlap_counts_a_pulse_open_at_the_window_end():
    up = square(TIME, 100e-12, 160e-12)
    dn = square(TIME, 80e-12, 160e-12)
    assert pump.overlap(TIME, up, dn, 0.35, 120e-12, 1e-9) == pytest.approx(40e-12, abs=0.5e-12)


def test_overlap_rejects_garbled_input():
    with pytest.raises(ValueError):
        pump.overlap(TIME, square(TIME, 1e-10, 2e-10), np.ones(5), 0.35, 0, 1e-9)


def test_mismatch_picks_the_worst_in_either_order():
    # 90 against 81 is 10.5% of their mean, 80 against 80 is none
    assert pump.mismatch_pct([80, 90], [80, 81]) == pytest.approx(200 * 9 / 171)
    assert pump.mismatch_pct([90, 80], [81, 80]) == pytest.approx(200 * 9 / 171)
    assert pump.mismatch_pct([81, 80], [90, 80]) == pytest.approx(200 * 9 / 171)


def test_mismatch_rejects_bad_input():
    with pytest.raises(ValueError):
        pump.mismatch_pct([], [])
    with pytest.raises(ValueError):
        pump.mismatch_pct([80, 90], [80])
    with pytest.raises(ValueError):
        pump.mismatch_pct([0], [0])
    with pytest.raises(ValueError):
        pump.mismatch_pct([np.nan], [80])


def test_transfer_of_linear_detector():
    # 85 uA pump with a -0.6 fC offset charge at zero
    charges = {k: -0.6e-15 + 85e-6 * k * 1e-12 for k in (-30, -10, 0, 10, 30)}
    ratio, sign = pump.transfer(charges)
    assert ratio == pytest.approx(1 / 3)
    assert sign == 1.0


def test_transfer_flags_dead_zone_and_swapped_sign():
    # A 15 ps dead zone leaves no charge for 10 ps
    dead = {k: 85e-6 * np.sign(k) * max(0, abs(k) - 15) * 1e-12 for k in (-30, -10, 0, 10, 30)}
    ratio, sign = pump.transfer(dead)
    assert ratio == pytest.approx(0)
    assert sign == 0.0
    swapped = {k: -85e-6 * k * 1e-12 for k in (-30, -10, 0, 10, 30)}
    ratio, sign = pump.transfer(swapped)
    assert ratio == pytest.approx(1 / 3)
    assert sign == 0.0


def test_transfer_rejects_missing_offset():
    with pytest.raises(ValueError):
        pump.transfer({-30: -1e-15, -10: 0, 0: 0, 10: 0})
    with pytest.raises(ValueError):
        pump.transfer({-30: 0.0, -10: 0.0, 0: 0.0, 10: 0.0, 30: 0.0})
