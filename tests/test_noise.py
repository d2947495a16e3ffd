"""Phase noise and jitter measurements"""
import numpy as np
import pytest

from clamon import noise
from clamon.model import Loop, crossover

LOOP = Loop(icp=44e-6, kvco=5.4e9, n=20, f_ref=250e6, r=5e3, c1=17e-12, c2=0.57e-12)
FREQUENCIES = np.logspace(4, 9, 51)


def synthetic_edges(shifts, kicks, period=200e-12, cycles=120, drift=0.0):
    """Sixteen edge series of a ring whose edges move by shifts[m] after kicks[m], with a slow drift."""
    series = []
    for index in range(16):
        times = 1e-9 + index * period / 16 + period * np.arange(cycles)
        moved = times + drift * ((times - 13e-9) / 1e-9) ** 2
        for kick, shift in zip(kicks, shifts):
            moved = np.where(times > kick, moved + shift, moved)
        series.append(moved)
    return series


def test_kick_shifts_recovers_each_step_and_its_sign():
    print("kick shifts from synthetic edges")
    kicks = 1e-9 + 200e-12 * (5 + 1.5 * np.arange(12)) + 31e-12
    shifts = np.linspace(-0.3e-12, 0.5e-12, 12)
    found, residual = noise.kick_shifts(synthetic_edges(shifts, kicks), kicks, 200e-12, guard=100e-12)
    assert np.allclose(found, shifts, atol=1e-15)
    assert residual < 1e-16


def test_kick_shifts_follows_a_slow_drift():
    kicks = 1e-9 + 200e-12 * (5 + 1.5 * np.arange(12)) + 31e-12
    shifts = np.full(12, 0.2e-12)
    found, _ = noise.kick_shifts(synthetic_edges(shifts, kicks, drift=0.05e-12), kicks, 200e-12, guard=100e-12)
    assert np.allclose(found, shifts, atol=1e-15)


def test_kick_shifts_leaves_out_edges_in_the_guard():
    kicks = np.array([3e-9])
    series = synthetic_edges([0.4e-12], kicks)
    # A kicked cycle still moving: the edge just after the kick is off by 1 ps
    series[0] = np.where((series[0] > 3e-9) & (series[0] < 3.05e-9), series[0] + 1e-12, series[0])
    found, _ = noise.kick_shifts(series, kicks, 200e-12, guard=100e-12)
    assert found[0] == pytest.approx(0.4e-12, abs=1e-16)


def test_kick_shifts_ignores_a_glitch_at_a_kick():
    kicks = 1e-9 + 200e-12 * (5 + 1.5 * np.arange(12)) + 31e-12
    shifts = np.linspace(-0.3e-12, 0.5e-12, 12)
    series = synthetic_edges(shifts, kicks)
    # A large kick pulls a node across the threshold and back: two extra crossings around the kick
    series[0] = np.sort(np.concatenate([series[0], [kicks[4] - 0.5e-12]]))
    series[1] = np.sort(np.concatenate([series[1], [kicks[4] + 0.5e-12]]))
    found, _ = noise.kick_shifts(series, kicks, 200e-12, guard=100e-12, lead=2e-12)
    assert np.allclose(found, shifts, atol=1e-15)
    with pytest.raises(ValueError):
        noise.kick_shifts(series, kicks, 200e-12, guard=100e-12, lead=0.0)


def test_kick_shifts_fails_on_a_window_without_edges():
    kicks = np.array([3e-9, 3.01e-9])
    with pytest.raises(ValueError, match="no usable edge"):
        noise.kick_shifts(synthetic_edges([0.1e-12, 0.1e-12], kicks), kicks, 200e-12, guard=100e-12)


def test_kick_shifts_fails_on_garbled_input():
    kicks = np.array([3e-9])
    with pytest.raises(ValueError):
        noise.kick_shifts([np.array([1e-9, np.nan, 2e-9])], kicks, 200e-12, guard=0)
    with pytest.raises(ValueError):
        noise.kick_shifts([np.array([2e-9, 1e-9])], kicks, 200e-12, guard=0)
    with pytest.raises(ValueError):
        noise.kick_shifts([], kicks, 200e-12, guard=0)


def test_kick_phases_and_periodic_resample():
    phases = noise.kick_phases(np.array([1.05e-9, 1.35e-9]), np.array([1.0e-9, 1.2e-9, 1.4e-9]), 200e-12)
    assert np.allclose(phases, [0.25, 0.75])
    values = noise.periodic_resample(np.array([0.9, 0.1]), np.array([1.0, 3.0]), np.array([0.0, 0.5]))
    # Half-way between 0.9 and 1.1 wraps around the cycle's end
    assert np.allclose(values, [2.0, 2.0])
    with pytest.raises(ValueError):
        noise.kick_phases(np.array([0.5e-9]), np.array([1.0e-9]), 200e-12)


def test_rate_psd_matches_the_isf_phase_noise_formula():
    print("ring phase noise against L = Gamma_rms^2 S_i / (2 q_max^2 (2 pi f)^2)")
    carrier, q_max, white = 5e9, 10e-15, 1e-23
    gamma = 0.4 * np.sin(2 * np.pi * np.arange(20) / 20) + 0.1
    sensitivity = gamma / (q_max * 2 * np.pi * carrier)
    psd = np.full((20, FREQUENCIES.size), white)
    phase = noise.free_phase_psd(FREQUENCIES, noise.rate_psd(sensitivity, psd), carrier)
    expected = np.mean(gamma ** 2) * white / (2 * q_max ** 2 * (2 * np.pi * FREQUENCIES) ** 2)
    assert np.allclose(noise.phase_noise_dbc(phase), 10 * np.log10(expected), atol=1e-9)


def test_rate_psd_flicker_needs_the_isf_mean():
    flicker = 1e-22 * 1e6 / FREQUENCIES + 1e-24
    psd = np.tile(flicker, (20, 1))
    odd = np.where(np.arange(20) % 2, 1.0, -1.0)
    # A sensitivity with zero mean keeps only the white level, one with a mean keeps the flicker
    assert np.allclose(noise.rate_psd(odd, psd), 1e-24)
    assert np.allclose(noise.rate_psd(np.ones(20), psd), flicker)
    assert noise.rate_psd(odd + 0.5, psd)[0] > 100 * noise.rate_psd(odd, psd)[0]


def test_rate_psd_agrees_with_a_random_walk():
    print("delay variance growth of white current noise through a periodic ISF")
    rng = np.random.default_rng(7)
    steps_per_cycle, cycles, runs = 20, 400, 400
    step = 200e-12 / steps_per_cycle
    sensitivity = 1e4 * (np.cos(2 * np.pi * np.arange(steps_per_cycle) / steps_per_cycle) + 0.3)
    white = 1e-22
    currents = rng.normal(0, np.sqrt(white / 2 / step), (runs, cycles * steps_per_cycle))
    delay = np.sum(np.tile(sensitivity, cycles) * currents * step, axis=1)
    rate = noise.rate_psd(sensitivity, np.full((steps_per_cycle, 2), white))[0]
    # A random walk with single-sided rate PSD S grows by S / 2 per second
    expected = rate / 2 * cycles * steps_per_cycle * step
    assert np.var(delay) == pytest.approx(expected, rel=0.15)


def test_gated_psd_white_and_flicker():
    print("gated pump noise against Parseval's share of the pulse train")
    grid = np.logspace(4, 11, 71)
    off = np.full(grid.size, 1e-26)
    white = np.full(grid.size, 1e-22)
    gated = noise.gated_psd(grid, off + white, off, 0.0125, 250e6)
    # A white switched part comes through with the duty itself
    assert np.allclose(gated, 1e-26 + 0.0125 * 1e-22, rtol=1e-9)
    flicker = 1e-22 * 1e6 / grid
    gated = noise.gated_psd(grid, off + white + flicker, off, 0.0125, 250e6)
    # Near the offset the flicker part is scaled by the duty squared
    assert gated[0] - gated[-1] == pytest.approx(0.0125 ** 2 * (flicker[0] - flicker[-1]), rel=0.02)


def test_gated_psd_folds_a_rising_spectrum():
    grid = np.logspace(4, 11, 71)
    off = np.zeros(grid.size)
    rising = np.where(grid > 5e9, 1e-21, 1e-22)
    gated = noise.gated_psd(grid, rising, off, 0.0125, 250e6)[0]
    harmonics = np.arange(1, 401)
    weights = 2 * 0.0125 ** 2 * np.sinc(harmonics * 0.0125) ** 2
    levels = np.interp(np.log(harmonics * 250e6), np.log(grid), rising)
    expected = 0.0125 ** 2 * 1e-22 + weights @ levels + (0.0125 - 0.0125 ** 2 - weights.sum()) * 1e-21
    assert gated == pytest.approx(expected, rel=1e-9)
    assert gated > 2 * 0.0125 * 1e-22


def test_gated_psd_fails_on_garbled_input():
    grid = np.logspace(4, 11, 71)
    with pytest.raises(ValueError):
        noise.gated_psd(grid, np.ones(70), np.ones(71), 0.1, 250e6)
    with pytest.raises(ValueError):
        noise.gated_psd(grid, np.ones(71), np.ones(71), 0.0, 250e6)
    with pytest.raises(ValueError):
        noise.gated_psd(grid[50:], np.ones(21), np.ones(21), 0.1, 250e6)


def test_open_loop_matches_the_model_crossover():
    unity, margin = crossover(LOOP)
    gain = noise.open_loop(LOOP, np.array([unity, 2 * unity]), sampled=False)
    assert abs(gain[0]) == pytest.approx(1, rel=0.01)
    assert 180 + np.degrees(np.angle(gain[0])) == pytest.approx(margin, abs=0.1)
    sampled = noise.open_loop(LOOP, np.array([unity, 2 * unity]))
    assert np.degrees(np.angle(gain[0] / sampled[0])) == pytest.approx(180 * unity / LOOP.f_ref, rel=1e-6)


def test_sampled_error_transfer_against_the_continuous_loop():
    print("sampled model's error transfer against 1 / (1 + G)")
    low = np.array([1e5, 1e6, 2e6])
    sampled = noise.error_transfer(LOOP, low)
    continuous = np.abs(1 / (1 + noise.open_loop(LOOP, low, sampled=False))) ** 2
    assert np.allclose(sampled, continuous, rtol=0.03)
    # Near the crossover the sampled loop peaks more than the continuous one and less than with a half-period delay
    unity, _ = crossover(LOOP)
    near = np.array([2 * unity])
    plain = np.abs(1 / (1 + noise.open_loop(LOOP, near, sampled=False))) ** 2
    delayed = np.abs(1 / (1 + noise.open_loop(LOOP, near))) ** 2
    assert plain[0] < noise.error_transfer(LOOP, near)[0] < delayed[0]


def test_transfers_high_and_low_pass():
    print("loop shaping of oscillator and control noise")
    high = noise.oscillator_transfer(LOOP, FREQUENCIES)
    current = noise.current_transfer(LOOP, FREQUENCIES)
    assert high[0] < 1e-4 and high[-1] == pytest.approx(1, rel=0.02)
    # In band the output follows the reference divided by the pump gain: (2 pi N / Icp)^2
    assert current[0] == pytest.approx((2 * np.pi * LOOP.n / LOOP.icp) ** 2, rel=0.01)
    assert current[-1] < 1e-3 * current[0]
    control = noise.control_transfer(LOOP, FREQUENCIES)
    assert control[-1] == pytest.approx((LOOP.kvco / FREQUENCIES[-1]) ** 2, rel=0.02)


def test_integrate_and_rms_jitter_known_answers():
    print("integrated 1/f^2 phase noise against its closed form")
    level = 1e-10 * (1e6 / FREQUENCIES) ** 2
    exact = 1e-10 * 1e12 * (1 / 1e6 - 1 / 100e6)
    assert noise.integrate(FREQUENCIES, level, 1e6, 100e6) == pytest.approx(exact, rel=1e-9)
    flat = np.full(FREQUENCIES.size, 1e-12)
    assert noise.integrate(FREQUENCIES, flat, 1e6, 100e6) == pytest.approx(99e6 * 1e-12, rel=1e-9)
    jitter = noise.rms_jitter(FREQUENCIES, flat, 5e9, 1e6, 100e6)
    assert jitter == pytest.approx(np.sqrt(99e-6) / (2 * np.pi * 5e9), rel=1e-9)


def test_integrate_fails_outside_the_grid_or_on_garbled_input():
    with pytest.raises(ValueError):
        noise.integrate(FREQUENCIES, np.ones(51), 1e3, 1e6)
    with pytest.raises(ValueError):
        noise.integrate(FREQUENCIES, np.ones(50), 1e6, 1e7)
    bad = np.ones(51)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        noise.integrate(FREQUENCIES, bad, 1e6, 1e7)
    with pytest.raises(ValueError):
        noise.integrate(FREQUENCIES[::-1], np.ones(51), 1e6, 1e7)


def test_phase_noise_dbc_and_resistor():
    assert noise.phase_noise_dbc(np.array([2e-10]))[0] == pytest.approx(-100)
    assert noise.resistor_psd(5e3, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 5e3)


def test_figure_of_merit():
    assert noise.figure_of_merit(1e-12, 1e-3) == pytest.approx(-240)
    assert noise.figure_of_merit(2e-12, 1e-3) == pytest.approx(-240 + 20 * np.log10(2))
    with pytest.raises(ValueError):
        noise.figure_of_merit(0, 1e-3)


def test_worst_in_both_orders():
    assert noise.worst({"ring": 2.0, "pump": 1.0}) == ("ring", 2.0)
    assert noise.worst({"pump": 1.0, "ring": 2.0}) == ("ring", 2.0)
    with pytest.raises(ValueError):
        noise.worst({"ring": float("nan"), "pump": 1.0})
    with pytest.raises(ValueError):
        noise.worst({})
