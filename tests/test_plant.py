"""Plant tests"""
import math

import numpy as np
import pytest

from clamon import monitor, planned
from dataclasses import replace

from clamon.plant import (LOOP, V_HI, V_LO, V_MID, Options, Outputs, Plant, PlantError, band_of, pulse_time,
                          thresholds)

BLOCK = planned.typical()


def enables(band):
    return sum(1 << (i - 1) for i in range(band + 1, 16))


def outputs(band=8, ctl_sel=V_MID, pfd_en=0, trim=4, n=20, bias_en=1, zero=0):
    return Outputs(bias_en=bias_en, pfd_en=pfd_en, ctl_sel=ctl_sel, trim=trim, div_n=n, band_en=enables(band),
                   zero=zero)


def run(plant, settings, periods):
    edges = []
    for _ in range(periods):
        edges.extend(plant.advance(settings).edges)
    return edges


def test_band_from_enables():
    print("plant: thermometer band enables")
    assert band_of(enables(0)) == 0
    assert band_of(enables(8)) == 8
    assert band_of(enables(15)) == 15
    assert band_of((1 << 15) - 1) == 0
    with pytest.raises(PlantError):
        band_of(0b000000000000101)


@pytest.mark.parametrize("band, preset, voltage", [(14, V_MID, 0.350), (3, V_LO, 0.298), (9, V_HI, 0.400)])
def test_divided_edges_follow_the_ring(band, preset, voltage):
    print(f"plant: divided edges in band {band} at {voltage} V")
    plant = Plant(BLOCK)
    n = 15
    edges = run(plant, outputs(band=band, ctl_sel=preset, n=n), 256)
    expected = 256 / BLOCK.f_ref * BLOCK.frequency(band, voltage) / n
    assert abs(len(edges) - expected) <= 1
    spacing = (edges[-1] - edges[0]) / (len(edges) - 1)
    assert spacing == pytest.approx(n / BLOCK.frequency(band, voltage), rel=1e-6)


def test_nothing_runs_before_bias():
    plant = Plant(BLOCK)
    assert run(plant, outputs(bias_en=0), 16) == []
    assert plant.vctrl == 0.0


def test_precharge_reaches_v_mid_in_its_time():
    print("plant: precharge from 0 V")
    plant = Plant(BLOCK)
    periods = math.ceil(BLOCK.precharge_s * BLOCK.f_ref)
    run(plant, outputs(), periods // 2)
    assert BLOCK.v_mid - plant.vctrl > 5e-3
    run(plant, outputs(), periods - periods // 2)
    assert abs(BLOCK.v_mid - plant.vctrl) <= 5e-3


@pytest.mark.parametrize("band, direction", [(13, 1), (15, -1)])
def test_pump_pulls_toward_the_target(band, direction):
    # Band 13 runs slow at N = 20 and V_mid, so the reference leads and the pump charges vctrl
    print(f"plant: detector sign in band {band}")
    plant = Plant(BLOCK)
    run(plant, outputs(band=band), 150)
    start = plant.vctrl
    run(plant, outputs(band=band, ctl_sel=LOOP, pfd_en=1), 6)
    assert (plant.vctrl - start) * direction > 5e-3


def test_dead_pump_leaves_vctrl():
    plant = Plant(BLOCK, Options(pump_scale=0.0))
    run(plant, outputs(band=13), 150)
    start = plant.vctrl
    run(plant, outputs(band=13, ctl_sel=LOOP, pfd_en=1), 6)
    assert plant.vctrl == pytest.approx(start, abs=1e-4)


def code(result):
    return monitor.decode([(result.mon >> k) & 1 for k in range(32)])


def test_monitor_reads_the_ring_phase():
    print("plant: monitor word against the ring phase, path offset in seconds")
    plant = Plant(BLOCK, Options(path_offset_s=50e-12))
    frequency = plant.frequency(8, BLOCK.v_mid)
    offset = 32 * frequency * 50e-12
    for _ in range(20):
        result = plant.advance(outputs())
        assert result.true_code == pytest.approx(32 * (plant.phase % 1.0))
        assert code(result) == math.floor((result.true_code + offset) % 32)
    result = plant.advance(outputs(zero=1))
    assert code(result) == math.floor(offset)


def test_zero_scales_with_the_ring_frequency():
    print("plant: zero-mode code of a 206 ps path at two ring frequencies")
    plant = Plant(BLOCK, Options(path_offset_s=206e-12))
    slow = plant.advance(outputs(band=8, zero=1))
    fast = plant.advance(outputs(band=14, zero=1))
    assert code(slow) == math.floor(32 * plant.frequency(8, BLOCK.v_mid) * 206e-12) % 32
    assert code(fast) == math.floor(32 * plant.frequency(14, BLOCK.v_mid) * 206e-12) % 32
    assert code(slow) != code(fast)


def test_late_phase_moves_its_codes():
    edges = thresholds(Options(monitor="late_phase", late_phase=3, late_lsb=1.5))
    assert edges[12] == pytest.approx(13.5)
    assert edges[11] == pytest.approx(12.125)
    assert edges[16] == pytest.approx(16.0)
    inl = thresholds(Options(monitor="inl"))
    assert max(abs(inl - range(32))) == pytest.approx(0.5)


def test_change_of_n_mixes_one_division():
    print("plant: change of N from 10 to 20")
    plant = Plant(BLOCK)
    run(plant, outputs(band=3, n=10), 20)
    edges = run(plant, outputs(band=3, n=20), 40)
    (_, old, new, last, end, *_), = plant.mixed
    assert (old, new) == (10, 20)
    assert end - last == 15
    spacings = [b - a for a, b in zip(edges[1:], edges[2:])]
    assert spacings[-1] == pytest.approx(20 / BLOCK.frequency(3, BLOCK.v_mid), rel=1e-6)


def test_extra_pulse_reaches_the_logic_alone():
    plant = Plant(BLOCK)
    run(plant, outputs(), 4)
    plant.add_pulse(plant.time + 1e-9)
    with_pulse = plant.advance(outputs()).edges
    clean = Plant(BLOCK)
    run(clean, outputs(), 4)
    assert len(with_pulse) == len(clean.advance(outputs()).edges) + 1
    assert plant.pending == clean.pending


def test_bad_inputs_fail():
    with pytest.raises(PlantError):
        Options(monitor="perfect")
    with pytest.raises(PlantError):
        Options(gain_scale=0)
    with pytest.raises(PlantError):
        Options(path_offset_s=-1e-12)
    plant = Plant(BLOCK)
    with pytest.raises(PlantError):
        plant.advance(outputs(ctl_sel=LOOP, pfd_en=1, trim=0))
    with pytest.raises(PlantError):
        plant.advance(outputs(n=9))
    with pytest.raises(PlantError):
        Plant("blocks_tt.json")


# Charge curves of 40 uA: one linear, one that gives half the linear charge past 1 ns
WIDTHS = (30e-12, 0.5e-9, 1e-9, 2e-9, 3e-9)
LINEAR = tuple(40e-6 * width for width in WIDTHS)
HALVED = (40e-6 * 30e-12, 40e-6 * 0.5e-9, 40e-6 * 1e-9, 40e-6 * 1.5e-9, 40e-6 * 2e-9)


def test_linear_curve_gives_the_linear_charge():
    print("plant: pulse time of a linear curve, inside and past the curve")
    for elapsed in (0.0, 10e-12, 0.2e-9, 1.7e-9, 3e-9, 8e-9):
        assert pulse_time(WIDTHS, LINEAR, elapsed) == pytest.approx(elapsed, rel=1e-12, abs=1e-21)


def test_saturating_curve_gives_less_and_keeps_its_last_rate():
    print("plant: pulse time of a curve that saturates")
    assert pulse_time(WIDTHS, HALVED, 0.8e-9) == pytest.approx(0.8e-9)
    assert pulse_time(WIDTHS, HALVED, 2e-9) == pytest.approx(1.5e-9)
    assert pulse_time(WIDTHS, HALVED, 2.5e-9) == pytest.approx(1.75e-9)

    # Past the widest pulse the charge grows at the last segment's rate, half the linear one here
    assert pulse_time(WIDTHS, HALVED, 5e-9) == pytest.approx(2e-9 + 0.5 * 2e-9)


def test_pulse_time_scales_with_the_first_point():
    # A curve at 80 uA gives the same pulse times, because the first point sets the linear current
    doubled = tuple(2 * charge for charge in HALVED)
    assert pulse_time(WIDTHS, doubled, 2.5e-9) == pytest.approx(pulse_time(WIDTHS, HALVED, 2.5e-9))


def test_bad_pulse_time_fails():
    for elapsed in (-1e-12, float("nan"), float("inf")):
        with pytest.raises(PlantError):
            pulse_time(WIDTHS, LINEAR, elapsed)


def curved(up, down):
    return replace(BLOCK, pump_widths=WIDTHS, pump_charge_up=up, pump_charge_down=down)


@pytest.mark.parametrize("up, down", [(LINEAR, HALVED), (HALVED, LINEAR)])
def test_detector_takes_each_side_from_its_own_curve(up, down):
    print("plant: up pulses from the up curve and down pulses from the down curve")
    expected = {LINEAR: 2.5e-9, HALVED: 1.75e-9}
    plant = Plant(curved(up, down))

    # Up from a reference edge to a divided edge 2.5 ns later, split over two windows
    first = plant._detector([(0.0, "ref")], 0.0, 1e-9)
    second = plant._detector([(2.5e-9, "div")], 1e-9, 4e-9)
    assert first[1] == second[1] == 0.0
    assert first[0] + second[0] == pytest.approx(expected[up])

    # Down from a divided edge to a reference edge 2.5 ns later
    plant = Plant(curved(up, down))
    pulse = plant._detector([(0.0, "div"), (2.5e-9, "ref")], 0.0, 4e-9)
    assert pulse[0] == 0.0
    assert pulse[1] == pytest.approx(expected[down])


def test_plant_without_a_curve_keeps_the_linear_pump():
    plant = Plant(BLOCK)
    assert plant._detector([(0.0, "ref"), (2.5e-9, "div")], 0.0, 4e-9) == (2.5e-9, 0.0)
    linear = Plant(curved(LINEAR, LINEAR))
    assert linear._detector([(0.0, "ref"), (2.5e-9, "div")], 0.0, 4e-9)[0] == pytest.approx(2.5e-9)


def test_saturating_pump_moves_vctrl_less_in_acquisition():
    print("plant: vctrl after six loop periods with the linear and the saturating up curve")
    steps = {}
    for name, block in (("linear", curved(LINEAR, LINEAR)), ("saturating", curved(HALVED, LINEAR))):
        plant = Plant(block)
        run(plant, outputs(band=13), 150)
        start = plant.vctrl
        run(plant, outputs(band=13, ctl_sel=LOOP, pfd_en=1), 6)
        steps[name] = plant.vctrl - start
    assert steps["linear"] > steps["saturating"] > 0
    assert np.isfinite(steps["saturating"])
