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


def test_trim_pins_and_cp_line():
    print("pump: trim pins and the cp instance line")
    assert pump.trim_pins(4) == "vss vss vdd vss"
    assert pump.trim_pins(9, "on") == "on vss vss on"
    assert pump.cp_instance("cp", "u", "ub", "d", "db", 3, "ib", "out") == "Xcp u ub d db vdd vdd vss vss ib out vdd vss cp"
    for code in (0, 16, True, 4.0):
        with pytest.raises(ValueError):
            pump.trim_pins(code)


def test_width_run_schedule():
    print("pump: width run offsets, edges and windows")
    offsets = pump.width_offsets()
    assert offsets[:2] == (0, 0)
    for width in pump.WIDTHS_PS:
        assert offsets.count(width) == offsets.count(-width) == 1
        index = offsets.index(width)
        assert offsets[index - pump.WIDTH_RECOVERY:index] == (0,) * pump.WIDTH_RECOVERY
    assert offsets.index(-pump.WIDTHS_PS[0]) < offsets.index(pump.WIDTHS_PS[0])

    # fb follows ref by the offset, and each window holds its own pulse alone
    ref, fb = pump.width_edges(0.7, 40e-9, offsets)
    fb_times = [float(value) for value in fb.split()[0::2]]
    ref_times = [float(value) for value in ref.split()[0::2]]
    index = offsets.index(-3000)
    assert fb_times[1 + 4 * index] - ref_times[1 + 4 * index] == pytest.approx(-3e-9)
    windows = pump.width_windows(40e-9, offsets)
    assert all(end == pytest.approx(start) for (_, end), (start, _) in zip(windows[:-1], windows[1:]))
    for (start, end), offset, position in zip(windows, offsets, range(len(offsets))):
        edge = 40e-9 + position * pump.WIDTH_PERIOD
        assert start < min(edge, edge + offset * 1e-12) and max(edge, edge + offset * 1e-12) + 0.1e-9 < end


def test_width_schedule_with_clashing_pulses_fails():
    with pytest.raises(ValueError):
        pump.width_edges(0.7, 40e-9, (0, 3900, -3900))
    with pytest.raises(ValueError):
        pump.width_windows(40e-9, (0, 3900, -3900))


def synthetic(i_up=40e-6, i_down=50e-6, zero=-0.2e-15, saturate=None, unsettled=0.0):
    """Cycle charges of the width run for linear currents, the up side flat above `saturate` s and the
    aligned cycles after the first pulse off by `unsettled` C."""
    charges = []
    started = False
    for offset in pump.width_offsets():
        width = abs(offset) * 1e-12
        started = started or offset != 0
        if offset > 0:
            if saturate is not None:
                width = min(width, saturate)
            charges.append(zero + i_up * width)
        elif offset < 0:
            charges.append(zero - i_down * width)
        else:
            charges.append(zero + (unsettled if started else 0.0))
    return charges


def test_width_curve_of_linear_pump():
    print("pump: width curve of a linear pump, 40 uA up and 50 uA down")
    widths, up, down, aligned = pump.width_curve(synthetic(), pump.width_offsets())
    assert widths[-1] == pytest.approx(3e-9)
    assert up == pytest.approx(40e-6 * widths, rel=1e-9)
    assert down == pytest.approx(50e-6 * widths, rel=1e-9)
    assert aligned == pytest.approx(-0.2e-15)
    figures = pump.curve_figures(widths, up, down)
    assert figures["i_up_linear_ua"] == pytest.approx(40)
    assert figures["i_dn_linear_ua"] == pytest.approx(50)
    assert figures["q_ratio_max_up"] == pytest.approx(1) and figures["q_ratio_min_dn"] == pytest.approx(1)
    assert figures["linear_up_ns"] == figures["linear_dn_ns"] == pytest.approx(3)


def test_width_curve_of_saturating_pump_on_either_side():
    print("pump: up side clamped at 1 ns, then the same curve swapped onto the down side")
    widths, up, down, _ = pump.width_curve(synthetic(saturate=1e-9), pump.width_offsets())
    ratio, linear = pump.linearity(widths, up + widths * 1e-9)

    # Up and down keep their sides
    assert down == pytest.approx(50e-6 * widths, rel=1e-9)
    assert up[-1] == pytest.approx(40e-6 * 1e-9)
    assert linear == pytest.approx(1e-9)
    assert ratio[-1] < 0.4
    # The run only rises where the charge rises, so a flat curve fails
    with pytest.raises(ValueError):
        pump.curve_figures(widths, up, down)
    rising = up + widths * 4e-6
    figures = pump.curve_figures(widths, rising, down)
    assert figures["q_ratio_min_up"] < 0.5 and figures["q_ratio_min_dn"] == pytest.approx(1)
    assert figures["linear_up_ns"] == pytest.approx(1) and figures["linear_dn_ns"] == pytest.approx(3)
    swapped = pump.curve_figures(widths, down, rising)
    assert swapped["q_ratio_min_dn"] == pytest.approx(figures["q_ratio_min_up"])
    assert swapped["linear_dn_ns"] == pytest.approx(1) and swapped["linear_up_ns"] == pytest.approx(3)


def test_linearity_of_a_pump_that_gives_more():
    widths = np.array([30e-12, 1e-9, 2e-9, 3e-9])
    ratio, linear = pump.linearity(widths, 40e-6 * widths * np.array([1, 1.05, 1.5, 1.2]))
    assert ratio == pytest.approx([1, 1.05, 1.5, 1.2])
    assert linear == pytest.approx(1e-9)


def test_width_curve_takes_each_side_from_its_own_aligned_cycle():
    print("pump: aligned charge moved by the down side, both sides still linear")
    widths, up, down, _ = pump.width_curve(synthetic(unsettled=0.5e-15), pump.width_offsets())
    assert up == pytest.approx(40e-6 * widths, rel=1e-9)
    assert down == pytest.approx(50e-6 * widths, rel=1e-9)


def test_width_curve_unsettled_or_garbled_fails():
    offsets = pump.width_offsets()
    recovering = synthetic()
    recovering[offsets.index(pump.WIDTHS_PS[0]) - 1] += 0.5e-15
    with pytest.raises(ValueError, match="settled"):
        pump.width_curve(recovering, offsets)
    opening = synthetic()
    opening[1] += 0.5e-15
    with pytest.raises(ValueError, match="settled"):
        pump.width_curve(opening, offsets)
    with pytest.raises(ValueError):
        pump.width_curve(synthetic()[:-1], offsets)
    bad = synthetic()
    bad[5] = float("nan")
    with pytest.raises(ValueError):
        pump.width_curve(bad, offsets)
    with pytest.raises(ValueError):
        pump.width_curve(synthetic(i_up=-40e-6), offsets)
    with pytest.raises(ValueError):
        pump.linearity([30e-12, 1e-9], [1e-15])


def test_width_csv(tmp_path):
    widths, up, down, _ = pump.width_curve(synthetic(), pump.width_offsets())
    path = tmp_path / "pump_width.csv"
    pump.write_width_csv(widths, up, down, path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("width_ns,q_up_fc,q_down_fc")
    assert len(lines) == 1 + len(pump.WIDTHS_PS)
    assert lines[-1].split(",")[:3] == ["3.000", "120.00000", "150.00000"]


def test_width_curve_refuses_a_pulse_without_aligned_cycles_before_it():
    offsets = list(pump.width_offsets())
    charges = synthetic()
    index = offsets.index(pump.WIDTHS_PS[3])
    offsets[index - 1] = pump.WIDTHS_PS[3]
    with pytest.raises(ValueError):
        pump.width_curve(charges, offsets)
