"""Band coverage measurement"""
import numpy as np
import pytest

from clamon import bands
from clamon.ngspice import SimulationError


def test_limits_take_each_band_extremes():
    table = [[2.0, 2.2, 2.5], [2.6, 2.4, 3.0]]
    lows, highs = bands.limits(table)
    assert lows == pytest.approx([2.0, 2.4])
    assert highs == pytest.approx([2.5, 3.0])


def test_limits_reject_missing_point():
    with pytest.raises(ValueError):
        bands.limits([[2.0, np.nan, 2.5], [2.6, 2.8, 3.0]])
    with pytest.raises(ValueError):
        bands.limits([[2.0, 0.0, 2.5]])
    with pytest.raises(ValueError):
        bands.limits([2.0, 2.5])


def test_overlap_known_answer():
    # Bands 1.0-1.2 and 1.1-1.3 share 1.1-1.2, whose middle is 1.15
    overlap = bands.overlaps([1.0, 1.1], [1.2, 1.3])
    assert overlap == pytest.approx([100 * 0.1 / 1.15])


def test_overlap_gap_is_negative():
    overlap = bands.overlaps([1.0, 1.3], [1.2, 1.5])
    assert overlap == pytest.approx([-100 * 0.1 / 1.25])


def test_overlap_same_in_either_band_order():
    # A band that falls below its neighbour gives the same overlap as the usual order
    rising = bands.overlaps([1.0, 1.1], [1.2, 1.3])
    falling = bands.overlaps([1.1, 1.0], [1.3, 1.2])
    assert falling == pytest.approx(rising)


def test_overlap_worst_found_in_both_orders():
    lows = np.array([1.0, 1.1, 1.3])
    highs = np.array([1.2, 1.32, 1.6])
    forward = bands.overlaps(lows, highs)
    assert forward.argmin() == 1
    assert forward.min() == pytest.approx(100 * 0.02 / 1.31)
    backward = bands.overlaps(lows[::-1], highs[::-1])
    assert backward.argmin() == 0
    assert backward.min() == pytest.approx(forward.min())


def test_overlap_rejects_garbled_bands():
    with pytest.raises(ValueError):
        bands.overlaps([1.0], [1.2])
    with pytest.raises(ValueError):
        bands.overlaps([1.0, 1.1], [1.2])
    with pytest.raises(ValueError):
        bands.overlaps([1.3, 1.1], [1.2, 1.3])
    with pytest.raises(ValueError):
        bands.overlaps([1.0, np.inf], [1.2, 1.3])


def test_reach_known_answer_and_sign():
    low, high = bands.reaches([0.9, 1.8], [1.0, 2.0], [1.2, 2.1])
    assert low == pytest.approx([10.0, 10.0])
    assert high == pytest.approx([20.0, 5.0])


def test_reach_rejects_missing_mid():
    with pytest.raises(ValueError):
        bands.reaches([0.9], [np.nan], [1.2])
    with pytest.raises(ValueError):
        bands.reaches([0.9, 1.0], [1.0], [1.2, 1.3])


def test_gain_spread_of_straight_and_bent_curves():
    controls = [0.15, 0.35, 0.55]
    assert bands.gain_spread(controls, [4.0, 5.0, 6.0]) == pytest.approx(0.0)
    # Segment gains 3 and 7 against an average of 5
    assert bands.gain_spread(controls, [4.0, 4.6, 6.0]) == pytest.approx(40.0)
    assert bands.gain_spread(controls, [4.0, 5.4, 6.0]) == pytest.approx(40.0)


def test_gain_spread_rejects_falling_band():
    with pytest.raises(ValueError):
        bands.gain_spread([0.15, 0.35, 0.55], [6.0, 5.0, 4.0])
    with pytest.raises(ValueError):
        bands.gain_spread([0.35, 0.15, 0.55], [4.0, 5.0, 6.0])


def test_operating_point_interpolates_gain_and_power():
    controls = [0.15, 0.25, 0.35]
    found = bands.operating_point(controls, [4.0e9, 4.5e9, 5.5e9], 5.0e9, extra=[1.0, 2.0, 4.0])
    control, gain, power = found
    assert control == pytest.approx(0.30)
    assert gain == pytest.approx(1.0e10)
    assert power == pytest.approx(3.0)


def test_operating_point_out_of_band():
    assert bands.operating_point([0.15, 0.35], [3.0e9, 4.0e9], 5.0e9) is None
    with pytest.raises(ValueError):
        bands.operating_point([0.15, 0.35], [3.0e9], 5.0e9)


def square(frequency, stop, delay=0.0, step=1e-12):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((phase < 0.5) & (time >= delay), 0.7, 0.0)


def test_cycles_known_frequency_and_current():
    time, voltage = square(3e9, 4e-9)
    current = np.full(time.size, 1e-3)
    frequency, mean = bands.cycles(time, voltage, current, 0.35, 2, 6)
    assert frequency == pytest.approx(3e9, rel=1e-3)
    assert mean == pytest.approx(1e-3, rel=1e-6)


def test_cycles_skip_start_up_edges():
    # A slow first cycle must not enter the figure
    slow_time, slow = square(1.5e9, 1e-9)
    time, voltage = square(3e9, 4e-9, delay=1e-9)
    time = np.concatenate([slow_time, time[time >= 1e-9]])
    voltage = np.concatenate([slow, voltage[-(time.size - slow.size):]])
    frequency, _ = bands.cycles(time, voltage, np.zeros(time.size), 0.35, 2, 6)
    assert frequency == pytest.approx(3e9, rel=1e-3)


def test_cycles_current_sign_is_kept():
    time, voltage = square(3e9, 4e-9)
    _, mean = bands.cycles(time, voltage, np.full(time.size, -2e-3), 0.35, 2, 6)
    assert mean == pytest.approx(-2e-3, rel=1e-6)


def test_cycles_too_short_or_garbled():
    time, voltage = square(3e9, 2e-9)
    assert bands.cycles(time, voltage, np.zeros(time.size), 0.35, 2, 6) is None
    with pytest.raises(ValueError):
        bands.cycles(time, voltage[:-1], np.zeros(time.size), 0.35, 2, 6)
    voltage = voltage.copy()
    voltage[10] = np.nan
    with pytest.raises(ValueError):
        bands.cycles(time, voltage, np.zeros(time.size), 0.35, 2, 6)


def stepped(frequencies, lengths, step=0.5e-12):
    # Square wave that changes frequency at each segment bound, phase continuous
    time = np.arange(0, sum(lengths) + step / 2, step)
    bounds = np.concatenate([[0.0], np.cumsum(lengths)])
    rate = np.array(frequencies)[np.clip(np.searchsorted(bounds, time, side="right") - 1, 0, len(lengths) - 1)]
    phase = np.cumsum(rate) * step
    return time, np.where(phase % 1.0 < 0.5, 0.7, 0.0), bounds


def test_segments_known_frequencies_and_currents():
    time, voltage, bounds = stepped([3e9, 2e9], [2e-9, 3e-9])
    current = np.where(time < 2e-9, 1e-3, 2e-3)
    found = bands.segments(time, voltage, current, 0.35, bounds, [1, 1], 2)
    assert found[:, 0] == pytest.approx([3e9, 2e9], rel=2e-3)
    assert found[:, 1] == pytest.approx([1e-3, 2e-3], rel=1e-6)


def test_segments_mean_over_whole_cycles():
    # A ripple at the ring frequency averages out only over whole cycles
    time, voltage, bounds = stepped([2e9], [4e-9])
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 2e9 * time + 0.3)
    found = bands.segments(time, voltage, current, 0.35, bounds, [0], 3)
    assert found[0, 1] == pytest.approx(1e-3, rel=1e-3)


def test_segments_skip_slow_start():
    time, voltage, bounds = stepped([1e9, 3e9], [1.2e-9, 2.8e-9])
    found = bands.segments(time, voltage, np.zeros(time.size), 0.35, [0.0, 4e-9], [2], 4)
    assert found[0, 0] == pytest.approx(3e9, rel=2e-3)
    found = bands.segments(time, voltage, np.zeros(time.size), 0.35, [0.0, 4e-9], [0], 4)
    assert found[0, 0] < 2.9e9


def test_segments_sign_and_order_kept():
    time, voltage, bounds = stepped([2e9, 3e9], [3e-9, 2e-9])
    found = bands.segments(time, voltage, np.full(time.size, -1e-3), 0.35, bounds, 1, 2)
    assert found[:, 0] == pytest.approx([2e9, 3e9], rel=2e-3)
    assert found[:, 1] == pytest.approx([-1e-3, -1e-3], rel=1e-6)


def test_segments_short_segment_is_nan():
    time, voltage, bounds = stepped([3e9, 2e9], [2e-9, 1e-9])
    found = bands.segments(time, voltage, np.zeros(time.size), 0.35, bounds, [1, 1], 2)
    assert np.isfinite(found[0]).all()
    assert np.isnan(found[1]).all()


def test_segments_reject_garbled_input():
    time, voltage, bounds = stepped([3e9, 2e9], [2e-9, 3e-9])
    current = np.zeros(time.size)
    with pytest.raises(ValueError):
        bands.segments(time, voltage, current, 0.35, [0.0, 3e-9, 2e-9], 1, 2)
    with pytest.raises(ValueError):
        bands.segments(time, voltage, current, 0.35, [0.0, 6e-9], 1, 2)
    with pytest.raises(ValueError):
        bands.segments(time, voltage[:-1], current, 0.35, bounds, 1, 2)
    with pytest.raises(ValueError):
        bands.segments(time, voltage, current, 0.35, bounds, [1, -1], 2)
    voltage = voltage.copy()
    voltage[100] = np.nan
    with pytest.raises(ValueError):
        bands.segments(time, voltage, current, 0.35, bounds, 1, 2)


def test_segments_take_earliest_phase():
    # At 2 GHz the early phase rises at 0.5 ns and the late one, a quarter period behind, at 0.25 ns
    time, early, bounds = stepped([2e9], [3e-9])
    late = np.roll(early, int(round(0.25e-9 / 0.5e-12)))
    current = np.where(time < 0.6e-9, 1e-3, 3e-3)
    for phases in ([early, late], [late, early]):
        found = bands.segments(time, phases, current, 0.35, [0.2e-9, 3e-9], 0, 1)
        assert found[0, 0] == pytest.approx(2e9, rel=2e-3)
        # The window 0.25 to 0.75 ns holds 0.35 ns at 1 mA and 0.15 ns at 3 mA
        assert found[0, 1] == pytest.approx(1.6e-3, rel=1e-2)


def test_segments_reject_phases_of_other_length():
    time, voltage, bounds = stepped([2e9], [3e-9])
    with pytest.raises(ValueError):
        bands.segments(time, [voltage, voltage[:-1]], np.zeros(time.size), 0.35, bounds, 0, 1)


# Ring at V_mid over the 16 bands (bench jitter, tt, schematic)
AT_MID_TT = np.array([1.910, 2.176, 2.331, 2.496, 2.672, 2.860, 3.060, 3.272, 3.498, 3.737, 3.989, 4.256, 4.536,
                      4.830, 5.137, 5.459]) * 1e9


def search(frequencies, n=20):
    return bands.band_search(lambda band: bands.divided_count(frequencies[band], n))


def test_band_search_finds_the_nearest_band():
    print("band search replica on the tt ring")
    assert search(AT_MID_TT) == 14
    assert search(AT_MID_TT, n=10) == 3

    # Band 13 made 5.0 GHz exactly, so it wins over band 14
    table = AT_MID_TT.copy()
    table[13] = 5.0e9
    assert search(table) == 13


def test_band_search_ends():
    assert search(np.full(16, 3e9) * np.linspace(1, 1.1, 16)) == 15
    assert search(np.full(16, 7e9) * np.linspace(1, 1.1, 16)) == 0


def test_divided_count():
    assert bands.divided_count(5.0e9, 20) == 64
    assert bands.divided_count(4.99e9, 20) == 63
    assert bands.divided_count(2.5e9, 10) == 64
    with pytest.raises(ValueError):
        bands.divided_count(0.0, 20)


def test_gain_is_read_from_the_rtl(tmp_path):
    assert bands.gain_q12() == 1692
    garbled = tmp_path / "gain_trim.sv"
    garbled.write_text("module gain_trim #(parameter int GAIN = 1692) ();\nendmodule\n")
    with pytest.raises(ValueError, match="GAIN_Q12"):
        bands.gain_q12(garbled)
    twice = tmp_path / "twice.sv"
    twice.write_text("parameter int GAIN_Q12 = 1692,\nparameter int GAIN_Q12 = 846\n")
    with pytest.raises(ValueError, match="GAIN_Q12"):
        bands.gain_q12(twice)


def test_trim_code_known_answers():
    print("gain trim replica")
    assert bands.trim_code(4.8638e9, 5.4132e9, 20) == (4, False)

    # Half the gain doubles the code, and half the gain constant halves it
    assert bands.trim_code(5.0e9, 5.275e9, 20) == (8, False)
    assert bands.trim_code(5.0e9, 5.55e9, 20) == (4, False)
    assert bands.trim_code(5.0e9, 5.275e9, 20, gain=846) == (4, False)

    # Twice N doubles the code
    assert bands.trim_code(5.0e9, 5.55e9, 10) == (2, False)


def test_trim_code_clamps():
    assert bands.trim_code(5.0e9, 5.0e9, 20) == (15, True)
    assert bands.trim_code(5.2e9, 5.0e9, 20) == (15, True)
    assert bands.trim_code(5.0e9, 5.05e9, 20) == (15, True)
    assert bands.trim_code(3.0e9, 8.0e9, 10) == (1, True)


def test_trim_code_rejects_garbled_frequencies():
    for low, high in ((0.0, 5.0e9), (5.0e9, np.nan), (-5.0e9, 5.5e9), (5.0e9, np.inf)):
        with pytest.raises(ValueError):
            bands.trim_code(low, high, 20)


def ring(at_mid, low, high, asked):
    """Ring of a fixed table at V_mid, and low and high at the other presets in every band."""
    def frequency(band, preset):
        asked.append((band, preset))
        return {"v_lo": low, "v_mid": at_mid[band], "v_hi": high}[preset]
    return frequency


def test_calibrate_searches_at_v_mid_and_trims_in_the_band_found():
    print("calibration on the tt ring at N = 20")
    asked = []
    found = bands.calibrate(ring(AT_MID_TT, 4.8638e9, 5.4132e9, asked), 20)
    assert found == (14, AT_MID_TT[14], 4.8638e9, 5.4132e9, 4)
    middle = [band for band, preset in asked if preset == "v_mid"]
    assert len(middle) == len(set(middle))
    assert asked[-2:] == [(14, "v_lo"), (14, "v_hi")]
    assert all(preset == "v_mid" for _, preset in asked[:-2])

    # Half the ring gain doubles the code
    assert bands.calibrate(ring(AT_MID_TT, 5.0e9, 5.275e9, []), 20).code == 8


def test_calibrate_fails_on_a_clamp_or_swapped_presets():
    with pytest.raises(SimulationError, match="clamps"):
        bands.calibrate(ring(AT_MID_TT, 5.0e9, 5.05e9, []), 20)
    with pytest.raises(SimulationError, match="clamps"):
        bands.calibrate(ring(AT_MID_TT, 5.4132e9, 4.8638e9, []), 20)


def test_calibrate_fails_on_a_missing_frequency():
    table = AT_MID_TT.copy()
    table[8] = np.nan
    with pytest.raises(ValueError):
        bands.calibrate(ring(table, 4.8638e9, 5.4132e9, []), 20)
    with pytest.raises(ValueError):
        bands.calibrate(ring(AT_MID_TT, 0.0, 5.4132e9, []), 20)
