"""Bias bench measurements"""
from pathlib import Path

import numpy as np
import pytest

from clamon import bench_bias, bias, ngspice
from clamon.bias import first_edge, largest_magnitude, settling_time
from clamon.corner import Corner


def exponential(tau, start=1e-9, stop=2e-6, points=20001, final=0.35, initial=0.0):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


# Settling of a known exponential
def test_settling_time_matches_exponential():
    tau = 100e-9
    time, value = exponential(tau)
    expected = tau * np.log(0.35 / 5e-3)
    assert settling_time(time, value, 0.35, 5e-3, 1e-9) == pytest.approx(expected, rel=1e-3)


# Settling from above the target
def test_settling_time_from_above():
    tau = 50e-9
    time, value = exponential(tau, initial=0.7)
    expected = tau * np.log(0.35 / 5e-3)
    assert settling_time(time, value, 0.35, 5e-3, 1e-9) == pytest.approx(expected, rel=1e-3)


# Target given as a waveform
def test_settling_time_against_waveform_target():
    tau = 100e-9
    time, value = exponential(tau)
    target = np.full_like(time, 0.352)
    assert settling_time(time, value, target, 5e-3, 1e-9) == pytest.approx(tau * np.log(0.35 / 3e-3), rel=1e-3)


# Settling measured from the given start
def test_settling_time_counts_from_start():
    tau = 100e-9
    time, value = exponential(tau, start=200e-9)
    assert settling_time(time, value, 0.35, 5e-3, 200e-9) == pytest.approx(tau * np.log(70), rel=1e-3)


# Already settled
def test_settling_time_zero_when_inside_band():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.full(101, 0.351), 0.35, 5e-3, 0.0) == 0.0


# Failures
def test_settling_time_unsettled_fails():
    time, value = exponential(1e-6, stop=1e-6)
    with pytest.raises(ValueError):
        settling_time(time, value, 0.35, 5e-3, 1e-9)


def test_settling_time_garbled_input_fails():
    time, value = exponential(100e-9)
    with pytest.raises(ValueError):
        settling_time(time[:-1], value, 0.35, 5e-3, 1e-9)
    with pytest.raises(ValueError):
        settling_time(time, np.where(time > 1e-7, np.nan, value), 0.35, 5e-3, 1e-9)
    with pytest.raises(ValueError):
        settling_time(time[::-1], value, 0.35, 5e-3, 1e-9)
    with pytest.raises(ValueError):
        settling_time([], [], 0.35, 5e-3, 0.0)
    with pytest.raises(ValueError):
        settling_time(time, value, 0.35, 5e-3, 5e-6)


# Worst value in both orders and with either sign
def test_largest_magnitude():
    assert largest_magnitude([0.2e-9, -7e-9, 3e-9]) == pytest.approx(7e-9)
    assert largest_magnitude([3e-9, -7e-9, 0.2e-9]) == pytest.approx(7e-9)
    assert largest_magnitude([1.0, 2.0]) == 2.0
    assert largest_magnitude([2.0, 1.0]) == 2.0


def test_largest_magnitude_bad_input_fails():
    with pytest.raises(ValueError):
        largest_magnitude([])
    with pytest.raises(ValueError):
        largest_magnitude([1.0, np.nan])


# Edge of the enable input
def test_first_edge_rising_and_falling():
    time = np.linspace(0, 10e-9, 1001)
    voltage = np.clip((time - 2e-9) / 20e-12, 0, 1) * 0.7 - np.clip((time - 6e-9) / 20e-12, 0, 1) * 0.7
    assert first_edge(time, voltage, 0.35) == pytest.approx(2.01e-9, abs=1e-12)
    assert first_edge(time, voltage, 0.35, rising=False) == pytest.approx(6.01e-9, abs=1e-12)


def test_first_edge_missing_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        first_edge(time, np.zeros(101), 0.35)


# bench decks
class Captured(Exception):
    pass


@pytest.fixture
def bodies(monkeypatch):
    found = {}

    def run(corner, name, body, **options):
        found[name] = body
        raise Captured

    monkeypatch.setattr(ngspice, "run", run)
    return found


def test_decks_fill_for_every_run(bodies):
    corner = Corner("tt", "tt", 0.7, 25, 1, 1, Path("header.spice"), Path("cells.spice"), Path("."))
    for measure in (bias.levels, bench_bias.follow):
        with pytest.raises(Captured):
            measure(corner)
    for measure in (bias.startup, bench_bias.restart, bias.precharge):
        with pytest.raises(Captured):
            measure(corner, 1e-5)
    assert "dc Vsel0 0 0.7 0.7 Vsel1 0 0.7 0.7\n" in bodies["levels"]
    assert "dc Vctrl 0.15 0.5499999999999999 0.19999999999999996\n" in bodies["follow"]
    assert "tran 5p 1.5e-08 0 5p\n" in bodies["startup"] and "Ven en_src vss pulse(" in bodies["startup"]
    assert "Vdd vdd 0 pwl(0 0 1n {vdd})\n" in bodies["ramp"] and "wrdata ramp.txt i(Vmeter)\n" in bodies["ramp"]
    assert "tran 100p 1.5e-06 0 1n\n" in bodies["precharge"]
    assert all("set num_threads=1\n" in body for body in bodies.values())
