"""Settling-run measurement tests"""
import math

import numpy as np
import pytest

from clamon import settle

PERIOD = 4e-9


def _ref(count=40):
    return np.arange(count) * PERIOD + 1e-9


# phase errors
def test_constant_offset_gives_its_sign():
    ref = _ref()
    late = settle.phase_errors(ref, ref + 30e-12)
    early = settle.phase_errors(ref, ref - 30e-12)
    assert np.allclose(late, 30e-12, atol=1e-16)
    assert np.allclose(early, -30e-12, atol=1e-16)


def test_nearest_edge_is_paired():
    ref = _ref(5)
    fb = np.sort(np.concatenate([ref + 30e-12, ref + PERIOD / 2 + 500e-12]))
    assert np.allclose(settle.phase_errors(ref, fb), 30e-12, atol=1e-16)


def test_extra_and_missing_feedback_edges():
    ref = _ref(4)
    errors = settle.phase_errors(ref, [ref[0] - 100e-12, ref[2] + 40e-12])
    assert np.allclose(errors, [-100e-12, 4.04e-9, 40e-12, -3.96e-9], atol=1e-15)


@pytest.mark.parametrize("ref, fb", [([], [1e-9]), ([1e-9], []), ([2e-9, 1e-9], [1e-9]),
                                     ([1e-9, math.nan], [1e-9]), ([[1e-9]], [1e-9])])
def test_garbled_edges_fail(ref, fb):
    with pytest.raises(ValueError):
        settle.phase_errors(ref, fb)


# settling figures
def test_settling_figures_known_answer():
    errors = np.concatenate([[-150e-12], np.linspace(-100e-12, 0, 30), np.full(10, 5e-12), np.full(10, 15e-12)])
    figures = settle.settling(errors, 20)
    assert figures["start_ps"] == pytest.approx(150)
    assert figures["end_ps"] == pytest.approx(15)
    assert figures["static_error_ps"] == pytest.approx(10)


def test_settling_worst_in_either_order():
    head = np.full(30, 1e-12)
    rising = np.concatenate([head, np.full(10, 3e-12), np.full(10, -12e-12)])
    falling = np.concatenate([head, np.full(10, -12e-12), np.full(10, 3e-12)])
    for errors in (rising, falling):
        figures = settle.settling(errors, 20)
        assert figures["end_ps"] == pytest.approx(12)
        assert figures["static_error_ps"] == pytest.approx(4.5)


def test_static_error_is_magnitude_of_mean():
    errors = np.concatenate([[200e-12], np.full(20, -7e-12)])
    assert settle.settling(errors, 20)["static_error_ps"] == pytest.approx(7)


@pytest.mark.parametrize("errors", [np.zeros(20), np.append(np.zeros(30), math.inf), np.zeros((30, 2))])
def test_settling_rejects_short_or_garbled(errors):
    with pytest.raises(ValueError):
        settle.settling(errors, 20)


# ripple and spur
def test_ripple_amplitude_and_spur_of_known_sinusoid():
    f_ref = 250e6
    time = np.sort(np.concatenate([np.linspace(0, 100e-9, 20001), np.linspace(0, 100e-9, 777)]))
    voltage = 0.35 + 1e-3 * np.sin(2 * np.pi * f_ref * time + 0.4) + 0.5e-3 * np.sin(4 * np.pi * f_ref * time)
    ripple = settle.amplitude(time, voltage, f_ref, 20e-9, 20)
    assert ripple == pytest.approx(1e-3, rel=1e-3)

    # 2.5 GHz/V through 1 mV at 250 MHz gives beta = 0.01, so -46.02 dBc
    assert settle.spur_dbc(ripple, 2.5e9, f_ref) == pytest.approx(20 * math.log10(0.005), abs=0.01)


def test_average_of_unevenly_sampled_waveform():
    # dense samples on the high half must not pull the average up
    time = np.sort(np.concatenate([np.linspace(0, 80e-9, 641), np.linspace(0, 2e-9, 400) + 40e-9]))
    voltage = 0.4 + 0.1 * np.sin(2 * np.pi * 250e6 * time)
    assert settle.average(time, voltage, 0, 80e-9) == pytest.approx(0.4, abs=2e-3)
    assert settle.average(time, voltage + 0.05, 0, 80e-9) == pytest.approx(0.45, abs=2e-3)
    with pytest.raises(ValueError):
        settle.average(time, voltage, 10e-9, 5e-9)


def test_spur_rises_with_gain_and_ripple():
    base = settle.spur_dbc(1e-3, 2.5e9, 250e6)
    assert settle.spur_dbc(2e-3, 2.5e9, 250e6) == pytest.approx(base + 6.02, abs=0.01)
    assert settle.spur_dbc(1e-3, 5e9, 250e6) == pytest.approx(base + 6.02, abs=0.01)


@pytest.mark.parametrize("window", [(-1e-9, 20), (30e-9, 20), (0, 0)])
def test_ripple_window_outside_fails(window):
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        settle.amplitude(time, np.zeros_like(time), 250e6, *window)


def test_ripple_garbled_waveform_fails():
    time = np.linspace(0, 100e-9, 1001)
    voltage = np.zeros_like(time)
    voltage[500] = math.nan
    with pytest.raises(ValueError):
        settle.amplitude(time, voltage, 250e6, 0, 20)
    with pytest.raises(ValueError):
        settle.amplitude(time[:-1], np.zeros_like(time), 250e6, 0, 20)
    with pytest.raises(ValueError):
        settle.spur_dbc(0.0, 2.5e9, 250e6)


# gain fit
def test_quadratic_fit_known_answer():
    voltages = [0.2, 0.35, 0.5]
    frequencies = [4e9 + 3e9 * v - 2e9 * v * v for v in voltages]
    assert np.allclose(settle.fit_quadratic(voltages, frequencies), [4e9, 3e9, -2e9], rtol=1e-9)


@pytest.mark.parametrize("voltages, frequencies", [([0.2, 0.35], [4e9, 5e9]), ([0.2, 0.2, 0.5], [4e9, 4e9, 5e9]),
                                                   ([0.2, 0.35, 0.5], [4e9, math.nan, 5e9])])
def test_quadratic_fit_rejects_bad_points(voltages, frequencies):
    with pytest.raises(ValueError):
        settle.fit_quadratic(voltages, frequencies)


# divider delay
def test_divider_delay_known_answer():
    clk = np.arange(100) * 200e-12
    out = clk[[19, 39, 59]] + 45e-12
    assert settle.last_delay(clk, out) == pytest.approx(45e-12, abs=1e-16)
    assert settle.last_delay(clk, clk[[19]] + 45e-12) == pytest.approx(45e-12, abs=1e-16)


def test_divider_delay_without_clock_fails():
    with pytest.raises(ValueError):
        settle.last_delay([5e-9], [1e-9])
    with pytest.raises(ValueError):
        settle.last_delay([1e-9], [])


# settled cycle
def test_settled_cycle_of_geometric_decay():
    # 200 ps shrinking by 0.9 a cycle is within 1 ps from cycle 51 (0.9 ** 51 = 1/214)
    decay = 200e-12 * 0.9 ** np.arange(120)
    assert settle.settled_cycle(decay, 1e-12) == 51
    assert settle.settled_cycle(decay * (-1) ** np.arange(120), 1e-12) == 51
    assert settle.settled_cycle(decay + 5e-12, 1e-12, 5e-12) == 51
    assert settle.settled_cycle(decay + 5e-12, 1e-12) == 120
    assert settle.settled_cycle(np.full(30, 0.5e-12), 1e-12) == 0


def test_settled_cycle_takes_the_last_excursion():
    errors = np.zeros(60)
    errors[[10, 40]] = [3e-12, -3e-12]
    assert settle.settled_cycle(errors, 1e-12) == 41
    errors[[10, 40]] = [-3e-12, 3e-12]
    assert settle.settled_cycle(errors, 1e-12) == 41


@pytest.mark.parametrize("errors, tolerance", [([], 1e-12), ([1e-12, math.nan], 1e-12), ([[1e-12]], 1e-12),
                                               ([1e-12, 0.0], 0.0), ([1e-12, 0.0], -1e-12)])
def test_settled_cycle_rejects_garbled(errors, tolerance):
    with pytest.raises(ValueError):
        settle.settled_cycle(errors, tolerance)
