"""Monitor DNL and INL tests"""
import numpy as np
import pytest

from clamon import monitor

F_OUT = 5e9
PERIOD = 1 / F_OUT
LSB = PERIOD / 32


def ideal(shift_lsb=0.0):
    """Turn-on and turn-off instants of an ideal monitor, every code one LSB wide."""
    on = (np.arange(32) + 0.5 + shift_lsb) * LSB % PERIOD
    off = (np.arange(32) + 16.5 + shift_lsb) * LSB % PERIOD
    return on, off


def moved(moves):
    """Ideal instants with some turn-on instants moved, in LSB."""
    on, off = ideal()
    for bit, lsb in moves.items():
        on[bit] = (on[bit] + lsb * LSB) % PERIOD
    return on, off


# Code widths and DNL
def test_ideal_monitor_has_no_dnl_or_inl():
    print("dnl: ideal monitor")
    widths, garbled = monitor.code_widths(*ideal(), PERIOD)
    dnl, inl = monitor.linearity(widths)
    assert garbled == 0
    assert np.allclose(widths, 1, atol=1e-9)
    assert np.allclose(dnl, 0, atol=1e-9) and np.allclose(inl, 0, atol=1e-9)


def test_common_shift_moves_no_code():
    widths, _ = monitor.code_widths(*ideal(0.37), PERIOD)
    assert np.allclose(widths, 1, atol=1e-9)


@pytest.mark.parametrize("lsb", [0.25, 0.5, -0.3])
def test_late_turn_on_widens_the_code_below(lsb):
    print(f"dnl: bit 5 turns on {lsb} LSB late")
    widths, _ = monitor.code_widths(*moved({5: lsb}), PERIOD)
    dnl, _ = monitor.linearity(widths)
    assert dnl[4] == pytest.approx(lsb, abs=1e-9)
    assert dnl[5] == pytest.approx(-lsb, abs=1e-9)
    assert np.allclose(np.delete(dnl, [4, 5]), 0, atol=1e-9)


def test_frequency_sets_the_lsb():
    on, off = moved({9: 0.5})
    widths, _ = monitor.code_widths(on * 2, off * 2, 2 * PERIOD)
    assert monitor.linearity(widths)[0][8] == pytest.approx(0.5, abs=1e-9)


def test_turn_on_past_two_others_misses_a_code():
    # Bit 12 turns on after bits 13 and 14, and the bubble filter reads code 12 until bit 14 is up
    print("dnl: bit 12 turns on 2.2 LSB late")
    widths, _ = monitor.code_widths(*moved({12: 2.2}), PERIOD)
    dnl, _ = monitor.linearity(widths)
    assert widths[13] == 0
    assert dnl[13] == -1
    assert dnl[11] == pytest.approx(1.0, abs=1e-9)
    assert dnl[12] == pytest.approx(0.0, abs=1e-9)


def test_turn_off_moves_no_code_of_a_clean_run():
    on, off = ideal()
    off[3] = (off[3] + 0.4 * LSB) % PERIOD
    widths, _ = monitor.code_widths(on, off, PERIOD)
    assert np.allclose(widths, 1, atol=1e-9)


def test_swapped_turn_on_and_turn_off_is_caught():
    on, off = ideal()
    on[7], off[7] = off[7], on[7]
    widths, garbled = monitor.code_widths(on, off, PERIOD)
    dnl, _ = monitor.linearity(widths)
    assert garbled > 0 or np.max(np.abs(dnl)) >= 1


def test_inl_is_each_lower_edge_against_its_place():
    widths, _ = monitor.code_widths(*moved({10: 0.5, 20: -0.5}), PERIOD)
    _, inl = monitor.linearity(widths)
    expected = np.zeros(32)
    expected[10] = 0.5
    expected[20] = -0.5
    assert np.allclose(inl, expected, atol=1e-9)


@pytest.mark.parametrize("moves, value, index", [
    ({5: 0.3, 20: -0.6}, 0.6, 20),
    ({5: -0.6, 20: 0.3}, 0.6, 5),
    ({5: 0.6, 20: -0.3}, 0.6, 4),
])
def test_worst_picks_the_largest_magnitude_in_either_order(moves, value, index):
    widths, _ = monitor.code_widths(*moved(moves), PERIOD)
    worst, code = monitor.worst(monitor.linearity(widths)[0])
    assert abs(worst) == pytest.approx(value, abs=1e-9)
    assert code == index


@pytest.mark.parametrize("on, off", [
    (ideal()[0][:31], ideal()[1]),
    (ideal()[0], np.append(ideal()[1][:31], np.nan)),
    (ideal()[0], np.append(ideal()[1][:31], PERIOD)),
    (np.append(ideal()[0][:31], -1e-12), ideal()[1]),
    (None, ideal()[1]),
])
def test_code_widths_reject_garbled_instants(on, off):
    with pytest.raises((ValueError, TypeError)):
        monitor.code_widths(on, off, PERIOD)


@pytest.mark.parametrize("widths", [np.ones(31), np.append(np.ones(31), np.nan), np.append(np.ones(31), -0.1),
                                    np.ones((2, 16))])
def test_linearity_rejects_garbled_widths(widths):
    with pytest.raises(ValueError):
        monitor.linearity(widths)


def test_worst_rejects_an_empty_list():
    with pytest.raises(ValueError):
        monitor.worst([])


# Decision instants
def triangle(peak):
    """Difference wave rising from -peak to peak over the first half of each period and falling back."""
    time = np.linspace(0, 2 * PERIOD, 4001)
    phase = time % PERIOD
    slope = 4 * peak / PERIOD
    wave = np.where(phase < PERIOD / 2, -peak + slope * phase, peak - slope * (phase - PERIOD / 2))
    return time, wave, slope


@pytest.mark.parametrize("offset", [0.02, -0.03])
def test_offset_moves_rising_and_falling_crossings_apart(offset):
    time, wave, slope = triangle(0.6)
    print(f"instant: rising and falling crossings of a {offset * 1e3:g} mV offset")
    late = monitor.crossing_in_period(time, wave, offset, PERIOD / 2, PERIOD, True)
    early = monitor.crossing_in_period(time, wave, offset, PERIOD / 2, PERIOD, False)
    assert late == pytest.approx(0.75 * PERIOD + offset / slope, abs=1e-15)
    assert early == pytest.approx(0.25 * PERIOD - offset / slope, abs=1e-15)


def test_crossing_just_before_the_window_comes_back_after_it():
    # Period a part in a thousand longer than the window's, so the next crossing lands past its end
    drifting = PERIOD * 1.001
    time = np.linspace(0, 2 * drifting, 8001)
    phase = time % drifting
    wave = np.where(phase < drifting / 2, -0.6 + 2.4 / drifting * phase, 0.6 - 2.4 / drifting * (phase - drifting / 2))
    start = drifting / 4 + 1e-15
    print("instant: rising crossing a hair before the window, found one drifting period on")
    found = monitor.crossing_in_period(time, wave, 0.0, start, PERIOD, True)
    assert found == pytest.approx(drifting - 1e-15, abs=2e-16)
    assert found > PERIOD


def test_two_crossings_in_one_period_fail():
    time = np.linspace(0, 2 * PERIOD, 4001)
    wave = np.sin(2 * np.pi * 2 * time / PERIOD)
    print("instant: a wave at twice the rate crosses twice a period and is refused")
    with pytest.raises(ValueError, match="2 rising"):
        monitor.crossing_in_period(time, wave, 0.0, 0.1 * PERIOD, PERIOD, True)


def test_instant_needs_exactly_one_crossing():
    time, wave, _ = triangle(0.6)
    with pytest.raises(ValueError, match="0 rising"):
        monitor.crossing_in_period(time, wave, 0.7, 0, PERIOD, True)
    with pytest.raises(ValueError, match="whole period"):
        monitor.crossing_in_period(time, wave, 0.0, 1.5 * PERIOD, PERIOD, True)
    with pytest.raises(ValueError):
        monitor.crossing_in_period(time, wave, float("nan"), 0, PERIOD, True)


# Bisection of the arbiter offsets
def test_bisection_closes_on_each_offset():
    offsets = np.array([0.031, -0.12, 0.0004, 0.2])
    low, high = np.full(4, -0.25), np.full(4, 0.25)
    for _ in range(12):
        middle = (low + high) / 2
        low, high = monitor.bisect(low, high, middle > offsets)
    assert np.all((low <= offsets) & (offsets <= high))
    assert np.all(high - low == pytest.approx(0.5 / 2 ** 12))


def test_bisection_rejects_garbled_readings():
    low, high = np.full(2, -0.25), np.full(2, 0.25)
    with pytest.raises(ValueError):
        monitor.bisect(low, high, np.array([1.0, 0.0]))
    with pytest.raises(ValueError):
        monitor.bisect(low, high, np.array([True]))
    with pytest.raises(ValueError):
        monitor.bisect(high, low, np.array([True, False]))


# Edge at the arbiter inputs
def test_crossing_slew_reads_half_the_difference_slope():
    time, wave, slope = triangle(0.6)
    print("slew: straight difference of known slope")
    rising = monitor.crossing_slew(time, wave, 0.25 * PERIOD, 0.7)
    falling = monitor.crossing_slew(time, wave, 0.75 * PERIOD, 0.7)
    assert rising == pytest.approx(0.8 * 0.7 / (slope / 2), rel=1e-3)
    assert falling == pytest.approx(rising, rel=1e-3)
    steeper = monitor.crossing_slew(time, 2 * wave, 0.25 * PERIOD, 0.7)
    assert steeper == pytest.approx(rising / 2, rel=1e-3)


def test_crossing_slew_rejects_a_flat_or_short_wave():
    time, wave, _ = triangle(0.6)
    with pytest.raises(ValueError):
        monitor.crossing_slew(time, np.zeros_like(wave), 0.25 * PERIOD, 0.7)
    with pytest.raises(ValueError):
        monitor.crossing_slew(time, wave, 3 * PERIOD, 0.7)
    with pytest.raises(ValueError):
        monitor.crossing_slew(time[:10], wave, 0.25 * PERIOD, 0.7)


def test_crossing_near_takes_the_nearest_one_past_a_window_edge():
    time, wave, slope = triangle(0.6)
    print("near: offset crossing just after the zero crossing")
    found = monitor.crossing_near(time, wave, 0.05, 1.25 * PERIOD, PERIOD / 4, True)
    assert found == pytest.approx(1.25 * PERIOD + 0.05 / slope, abs=1e-15)
    falling = monitor.crossing_near(time, wave, 0.05, 0.75 * PERIOD, PERIOD / 4, False)
    assert falling == pytest.approx(0.75 * PERIOD - 0.05 / slope, abs=1e-15)


def test_crossing_near_fails_out_of_reach():
    time, wave, _ = triangle(0.6)
    with pytest.raises(ValueError, match="no rising"):
        monitor.crossing_near(time, wave, 0.7, 0.25 * PERIOD, PERIOD / 4, True)
    with pytest.raises(ValueError):
        monitor.crossing_near(time, wave, 0.0, 0.25 * PERIOD, 0.0, True)


# Offset search of the mismatch bench
OFFSETS = np.array([0.031, -0.062, 0.0004, -0.111, 0.1, -0.0035])


def test_search_closes_on_each_offset_within_half_a_bracket():
    from clamon import bench_interp_mismatch as bench
    print("search: six known offsets from -111 to +100 mV")
    found = bench.search(lambda step, trials: trials > OFFSETS, OFFSETS.size)
    width = 2 * bench.BRACKET / 2 ** bench.BISECTIONS
    assert width < 0.008
    assert np.all(np.abs(found - OFFSETS) <= width / 2)


def test_search_gives_the_trials_of_six_steps_from_250_mv():
    from clamon import bench_interp_mismatch as bench
    rng = np.random.default_rng(7)
    offsets = rng.uniform(-0.117, 0.117, 200)
    print("search: 200 offsets against six steps from +-250 mV")
    low, high = np.full(200, -0.25), np.full(200, 0.25)
    for _ in range(6):
        low, high = monitor.bisect(low, high, (low + high) / 2 > offsets)
    found = bench.search(lambda step, trials: trials > offsets, 200)
    assert np.array_equal(found, (low + high) / 2)


@pytest.mark.parametrize("offset", [0.2, -0.13])
def test_search_fails_on_an_offset_past_the_bracket(offset):
    from clamon import bench_interp_mismatch as bench
    offsets = np.array([0.01, offset])
    with pytest.raises(ValueError, match="decisions \\[1\\]"):
        bench.search(lambda step, trials: trials > offsets, 2)


def test_search_fails_on_swapped_readings():
    from clamon import bench_interp_mismatch as bench
    with pytest.raises(ValueError, match="past"):
        bench.search(lambda step, trials: trials < OFFSETS, OFFSETS.size)


def test_search_fails_on_garbled_readings():
    from clamon import bench_interp_mismatch as bench
    with pytest.raises(ValueError):
        bench.search(lambda step, trials: (trials > OFFSETS)[:-1], OFFSETS.size)
    with pytest.raises(ValueError):
        bench.search(lambda step, trials: (trials > OFFSETS).astype(float), OFFSETS.size)


ON_OFFSETS = np.linspace(-0.05, 0.05, 16)
OFF_OFFSETS = -ON_OFFSETS + 0.01


def arbiter_readings(body, vdd):
    """Outputs of 16 arbiters with known offsets at the two reads of an offset deck."""
    from clamon import bench_interp_mismatch as bench
    params = dict(item.split("=") for line in body.splitlines() if line.startswith(".param on_cm")
                  for item in line.split()[1:])
    table = {"time": np.array([0.0, bench.READS[0], bench.READS[1]])}
    for j in range(16):
        on = vdd * (float(params[f"on_diff{j}"]) > ON_OFFSETS[j])
        off = vdd * (float(params[f"off_diff{j}"]) > OFF_OFFSETS[j])
        table[f"v(m{j})"] = np.array([0.0, on, off])
    return table


def test_offset_deck_reads_turn_on_then_turn_off(monkeypatch):
    from clamon import bench_interp_mismatch as bench
    from clamon import ngspice
    vdd = 0.665
    monkeypatch.setattr(ngspice, "run", lambda corner, name, body, **options: ("", arbiter_readings(body, vdd)))
    corner = type("Corner", (), {"vdd": vdd})()
    print("offsets: turn-on and turn-off offsets of opposite sign through the deck")
    on, off = bench.offsets(corner, 1, [(0.31, 0.32)] * 16)
    assert np.all(np.abs(on - ON_OFFSETS) < 0.004)
    assert np.all(np.abs(off - OFF_OFFSETS) < 0.004)


# Output instants of the 16 arbiters
def phase_table(vdd=0.7):
    """Phases p0 to p31 as triangles from 0 to vdd, phase k delayed by k LSB, over three periods."""
    time = np.linspace(0, 3 * PERIOD, 24001)
    table = {"time": time}
    for k in range(32):
        phase = (time - k * LSB) % PERIOD
        table[f"v(xmon.p{k})"] = np.where(phase < PERIOD / 2, 2 * vdd * phase / PERIOD,
                                          2 * vdd * (PERIOD - phase) / PERIOD)
    return table


def test_arbiter_outputs_of_ideal_phases_give_equal_codes():
    from clamon import bench_interp_mismatch as bench
    table = phase_table()
    window = PERIOD
    print("transfer: ideal phases, zero offsets")
    found = bench.crossings_of(table, window, PERIOD)
    zeros = np.zeros(len(bench.ARBITERS))
    on, off = bench.transfer(table, found, window, PERIOD, zeros, zeros)
    widths, garbled = monitor.code_widths(on, off, PERIOD)
    dnl, _ = monitor.linearity(widths)
    assert np.max(np.abs(dnl)) < 0.01
    assert garbled == 0


def test_arbiter_offset_moves_its_bit_and_the_complement():
    from clamon import bench_interp_mismatch as bench
    table = phase_table()
    window = PERIOD
    found = bench.crossings_of(table, window, PERIOD)
    zeros = np.zeros(len(bench.ARBITERS))
    on0, off0 = bench.transfer(table, found, window, PERIOD, zeros, zeros)
    levels = zeros.copy()
    levels[3] = 0.05
    print("transfer: 50 mV turn-on offset on arbiter 3")
    on, off = bench.transfer(table, found, window, PERIOD, levels, zeros)
    shift = 0.05 / (4 * 0.7 / PERIOD)
    assert on[3] - on0[3] == pytest.approx(shift, rel=0.02)
    assert off[19] - off0[19] == pytest.approx(shift, rel=0.02)
    others = [bit for bit in range(32) if bit != 3]
    assert np.allclose(on[others], on0[others], atol=1e-15)
    assert np.allclose(np.delete(off, 19), np.delete(off0, 19), atol=1e-15)


def test_arbiter_level_out_of_reach_fails():
    from clamon import bench_interp_mismatch as bench
    table = phase_table()
    found = bench.crossings_of(table, PERIOD, PERIOD)
    levels = np.zeros(len(bench.ARBITERS))
    levels[0] = 0.9
    with pytest.raises(ValueError):
        bench.transfer(table, found, PERIOD, PERIOD, levels, np.zeros(len(bench.ARBITERS)))


@pytest.mark.parametrize("f_out", [2.5e9, 4.0e9, 4.25e9, 5.0e9])
def test_edge_deck_end_time_matches_the_check(monkeypatch, f_out):
    from clamon import bench_interp_mismatch as bench
    from clamon import ngspice
    seen = {}

    def fake_run(corner, name, body, stop=None, **options):
        seen["body"], seen["stop"] = body, stop
        return "", {"time": np.array([0.0, stop])}

    monkeypatch.setattr(ngspice, "run", fake_run)
    corner = type("Corner", (), {"vdd": 0.665})()
    print(f"edges: end time of the edge deck at {f_out / 1e9:g} GHz")
    bench.edges(corner, 1, f_out, 1)
    written = [line.split() for line in seen["body"].splitlines() if line.startswith("tran ")]
    assert len(written) == 1
    assert float(written[0][2]) == seen["stop"]


@pytest.mark.parametrize("f_out", [2.5e9, 5.0e9])
def test_edge_deck_phases_cross_at_their_eighths(monkeypatch, tmp_path, f_out):
    import subprocess
    from clamon import bench_interp_mismatch as bench
    from clamon import ngspice
    from clamon.measure import crossings
    seen = {}

    def fake_run(corner, name, body, stop=None, **options):
        seen["body"] = body
        return "", {"time": np.array([0.0, stop])}

    monkeypatch.setattr(ngspice, "run", fake_run)
    vdd = 0.665
    corner = type("Corner", (), {"vdd": vdd})()
    _, window = bench.edges(corner, 1, f_out, 1)
    period = 1 / f_out
    start = window - bench.SETTLE * period
    rise = monitor.EDGE_SHARE * period / 0.8

    # Run the deck's phase sources alone
    sources = [line for line in seen["body"].splitlines() if line.startswith((".param supply", ".func", "Bph"))]
    nodes = " ".join(f"v(phs{i})" for i in range(8))
    lines = ["* phase sources"] + sources + [f"Rph{i} phs{i} 0 1k" for i in range(8)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.5p {start + 3 * period:.6g} 0 0.5p",
              f"wrdata phases.dat {nodes}", ".endc", ".end"]
    (tmp_path / "phases.sp").write_text("\n".join(lines) + "\n")
    print(f"edges: phase sources at {f_out / 1e9:g} GHz")
    subprocess.run(["ngspice", "-b", "phases.sp"], cwd=tmp_path, capture_output=True, check=True)
    table = ngspice.read_table(tmp_path / "phases.dat")

    # Phase i rises through half the supply at start + i period/8, phase i + 4 falls there
    for i in range(8):
        wave = table[f"v(phs{i})"]
        first = start + (i % 4) * period / 8
        up = crossings(table["time"], wave, vdd / 2, i < 4)
        down = crossings(table["time"], wave, vdd / 2, i >= 4)
        assert up[0] == pytest.approx(first, abs=0.05e-12)
        assert np.allclose(np.diff(up), period, atol=0.05e-12)
        assert down[down > up[0]][0] == pytest.approx(first + period / 2, abs=0.05e-12)
        assert wave[0] == pytest.approx(0 if i < 4 else vdd, abs=1e-9)
        ramp = abs(np.interp(up[0] + 0.4 * rise, table["time"], wave) - np.interp(up[0] - 0.4 * rise, table["time"], wave))
        assert ramp == pytest.approx(0.8 * vdd, rel=0.01)
