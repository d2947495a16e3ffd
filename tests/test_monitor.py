"""Monitor reading tests"""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from clamon import monitor

ROOT = Path(__file__).resolve().parent.parent

F_OUT = 5e9
LSB = 1 / (32 * F_OUT)


def sampled(instant_lsb):
    """Ideal arbiter outputs for a sampling edge at instant_lsb after phase 0 rises."""
    return [1 if (instant_lsb - k) % 32 < 16 else 0 for k in range(32)]


# Known-answer codes
@pytest.mark.parametrize("instant, code", [(0.5, 0), (3.3, 3), (10.1, 10), (17.6, 17), (29.2, 29), (31.9, 31)])
def test_decode_known_answer(instant, code):
    print(f"decode: sampling edge at {instant} LSB")
    assert monitor.decode(sampled(instant)) == code


def test_decode_reads_the_end_of_the_run():
    # Ones at 4..19 means phases 4 to 19 are up, so phase 19 rose last
    bits = [1 if 4 <= k <= 19 else 0 for k in range(32)]
    assert monitor.decode(bits) == 19
    assert monitor.decode([1 - bit for bit in bits]) == 3


def test_decode_wraps():
    bits = [1 if k >= 28 or k <= 11 else 0 for k in range(32)]
    assert monitor.decode(bits) == 11


def test_decode_removes_single_bubbles():
    bits = sampled(20.5)
    bits[12] = 0
    bits[27] = 1
    assert monitor.decode(bits) == 20


def test_decode_accepts_a_run_one_longer_or_shorter():
    bits = sampled(9.5)
    assert monitor.decode(bits[:25] + [1] + bits[26:]) == 9
    bits[9] = 0
    bits[8] = 0
    assert monitor.decode(bits) == 7


@pytest.mark.parametrize("bits", [
    [0] * 32, [1] * 32, [1, 0] * 16, [1] * 4 + [0] * 4 + [1] * 12 + [0] * 12,
])
def test_decode_rejects_other_patterns(bits):
    with pytest.raises(ValueError):
        monitor.decode(bits)


@pytest.mark.parametrize("bits", [None, "1" * 16 + "0" * 16, sampled(3.5)[:31], sampled(3.5) + [0],
                                  sampled(3.5)[:31] + [2], sampled(3.5)[:31] + [0.5], sampled(3.5)[:31] + [True]])
def test_decode_rejects_garbled_input(bits):
    with pytest.raises(ValueError):
        monitor.decode(bits)


# Zero subtraction
def test_subtract_zero_sign_and_wrap():
    assert monitor.subtract_zero(20, 7) == 13
    assert monitor.subtract_zero(7, 20) == 19
    assert monitor.subtract_zero(3, 30) == 5
    assert monitor.subtract_zero(12, 12) == 0


@pytest.mark.parametrize("code, zero", [(32, 0), (-1, 0), (0, 32), (1.0, 0), (None, 0), (True, 0)])
def test_subtract_zero_rejects_garbled_codes(code, zero):
    with pytest.raises(ValueError):
        monitor.subtract_zero(code, zero)


# Time conversion
def test_to_time_scales_with_frequency():
    assert monitor.to_time(8, 5e9) == pytest.approx(50e-12)
    assert monitor.to_time(8, 2.5e9) == pytest.approx(100e-12)
    assert monitor.to_time(1, 5e9) == pytest.approx(6.25e-12)


@pytest.mark.parametrize("f_out", [0, -5e9, float("nan"), float("inf"), None, "5e9"])
def test_to_time_rejects_bad_frequency(f_out):
    with pytest.raises(ValueError):
        monitor.to_time(3, f_out)


def test_error_lsb_sign_and_wrap():
    assert monitor.error_lsb(10, 9.5 * LSB, F_OUT) == pytest.approx(0.5)
    assert monitor.error_lsb(9, 9.5 * LSB, F_OUT) == pytest.approx(-0.5)
    assert monitor.error_lsb(0, 31.5 * LSB, F_OUT) == pytest.approx(0.5)
    assert monitor.error_lsb(31, 0.5 * LSB, F_OUT) == pytest.approx(-1.5)
    assert monitor.error_lsb(3, 3 * LSB + 1 / F_OUT, F_OUT) == pytest.approx(0)
    assert monitor.error_lsb(6, 3 * 2 * LSB, F_OUT / 2) == pytest.approx(3)


@pytest.mark.parametrize("expected", [None, float("nan"), "1e-12"])
def test_error_lsb_rejects_bad_time(expected):
    with pytest.raises(ValueError):
        monitor.error_lsb(3, expected, F_OUT)


def test_round_trip_through_zero():
    # Path offset of 7.4 LSB, reference 17.6 LSB after phase 0
    zero = monitor.decode(sampled(7.4))
    code = monitor.decode(sampled(7.4 + 17.6))
    reading = monitor.subtract_zero(code, zero)
    assert reading == 18
    assert abs(monitor.error_lsb(reading, 17.6 * LSB, F_OUT)) <= 1


# Load setting
def test_load_setting_at_the_searched_bands():
    print("load: bands that the search reaches at tt, ss and ff at N = 10, 16 and 20")
    assert monitor.load_setting(4, 10) == 6
    assert monitor.load_setting(7, 10) == 3
    assert monitor.load_setting(0, 10) == 14
    assert monitor.load_setting(10, 16) == 3
    assert monitor.load_setting(12, 16) == 1
    assert monitor.load_setting(6, 16) == 8
    assert monitor.load_setting(13, 20) == 2
    assert monitor.load_setting(15, 20) == 0
    assert monitor.load_setting(10, 20) == 4


def test_load_setting_at_minus_40():
    print("load: bands that the search reaches at -40 C, where the buffers need more load than the band shows")
    assert monitor.load_setting(9, 14) == 4
    assert monitor.load_setting(5, 10) == 8
    assert monitor.load_setting(14, 20) == 2
    assert monitor.load_setting(15, 20) == 0


def test_load_setting_unloaded_pairs():
    print("load: every band and N pair that takes setting 0")
    unloaded = sorted((band, n) for band in range(16) for n in range(10, 21) if monitor.load_setting(band, n) == 0)
    assert unloaded == [(13, 18), (14, 19), (15, 20)]


def test_load_table_rows_hold_a_digit_for_every_band():
    for n, row in monitor.LOAD_TABLE.items():
        assert re.fullmatch(r"[0-9A-F]{4}(_[0-9A-F]{4}){3}", row), f"N {n}"
    assert sorted(monitor.LOAD_TABLE) == list(range(10, 21))


def rtl_table(folder, source=ROOT / "rtl" / "mon_load.sv"):
    """Setting of rtl/mon_load.sv at every band and ratio from an Icarus run, as {(band, n): load}."""
    binary = folder / "mon_load_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), str(ROOT / "tests" / "logic" / "mon_load_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    if "mon_load_tb: done" not in run.stdout:
        raise RuntimeError("mon_load_tb did not finish")
    found = re.findall(r"^band (\d+) n (\d+) load (\d+)$", run.stdout, re.MULTILINE)
    return {(int(band), int(n)): int(load) for band, n, load in found}


def test_rtl_load_table_equals_load_setting(tmp_path):
    print("load: rtl/mon_load.sv in Icarus at every band and ratio")
    table = rtl_table(tmp_path)
    assert len(table) == 16 * 11
    for (band, n), load in table.items():
        assert load == monitor.load_setting(band, n), f"band {band}, N {n}"


@pytest.mark.parametrize("n, band", [(14, 8), (16, 12), (20, 15), (10, 0)])
def test_rtl_load_table_check_sees_a_changed_digit(tmp_path, n, band):
    source = tmp_path / "mon_load.sv"
    text = (ROOT / "rtl" / "mon_load.sv").read_text()
    row = monitor.LOAD_TABLE[n]
    digits = list(row.replace("_", ""))
    place = monitor.BANDS - 1 - band
    digits[place] = "F" if digits[place] != "F" else "E"
    changed = "_".join("".join(digits[k:k + 4]) for k in range(0, 16, 4))
    assert text.count(f"64'h{row};") == 1
    source.write_text(text.replace(f"64'h{row};", f"64'h{changed};"))
    table = rtl_table(tmp_path, source)
    wrong = [key for key, load in table.items() if load != monitor.load_setting(*key)]
    assert wrong == [(band, n)]


def test_rtl_load_table_that_cannot_compile_fails(tmp_path):
    source = tmp_path / "mon_load.sv"
    source.write_text((ROOT / "rtl" / "mon_load.sv").read_text().replace("endmodule", ""))
    with pytest.raises(subprocess.CalledProcessError):
        rtl_table(tmp_path, source)


@pytest.mark.parametrize("band, n", [(0, 9), (0, 21), (-1, 10), (16, 10), (3.0, 10), (3, 15.0), (None, 10), (True, 10)])
def test_load_setting_rejects_other_inputs(band, n):
    with pytest.raises(ValueError):
        monitor.load_setting(band, n)


# Decision instants and steps
def phase_waves(f_out, offsets_lsb, points=4000):
    """Ideal differences v(k) - v(k+16) with phase k rising at its offset, over two periods."""
    period = 1 / f_out
    time = np.linspace(0, 2 * period, points)
    waves = []
    for k in range(16):
        angle = 2 * np.pi * (time / period - offsets_lsb[k] / 32)
        waves.append(np.sin(angle))
    return time, waves


def test_instants_and_steps_of_uniform_phases():
    time, waves = phase_waves(F_OUT, np.arange(16, dtype=float))
    instants = monitor.decision_instants(time, waves, 0.1 / F_OUT, F_OUT)
    steps = monitor.fine_steps(instants, F_OUT)
    print(f"steps from {steps.min():.4f} to {steps.max():.4f}")
    assert np.allclose(steps, 1, atol=0.01)


def test_steps_find_a_short_and_a_long_step():
    offsets = np.arange(16, dtype=float)
    offsets[5] += 0.3
    time, waves = phase_waves(F_OUT, offsets)
    steps = monitor.fine_steps(monitor.decision_instants(time, waves, 0.1 / F_OUT, F_OUT), F_OUT)
    assert steps[4] == pytest.approx(1.3, abs=0.01) and steps[5] == pytest.approx(0.7, abs=0.01)
    assert steps[20] == pytest.approx(1.3, abs=0.01) and steps[21] == pytest.approx(0.7, abs=0.01)


def test_steps_at_half_frequency_stay_in_lsb():
    time, waves = phase_waves(F_OUT / 2, np.arange(16, dtype=float))
    steps = monitor.fine_steps(monitor.decision_instants(time, waves, 0.1 * 2 / F_OUT, F_OUT / 2), F_OUT / 2)
    assert np.allclose(steps, 1, atol=0.01)


def test_swapped_phases_show_as_a_wrapped_step():
    offsets = np.arange(16, dtype=float)
    offsets[[6, 7]] = offsets[[7, 6]]
    time, waves = phase_waves(F_OUT, offsets)
    steps = monitor.fine_steps(monitor.decision_instants(time, waves, 0.1 / F_OUT, F_OUT), F_OUT)
    assert steps.max() > 30 and steps.min() == pytest.approx(1, abs=0.01)


def test_crossing_a_hair_before_the_window_is_found_after_it():
    # Run the phases a part in ten thousand slower than f_out, with phase 9 rising just before start
    slower = F_OUT / 1.0001
    time, waves = phase_waves(slower, np.arange(16, dtype=float), points=40000)
    start = 9 / 32 / slower + 1e-15
    print("instants: phase 9 crosses a hair before the window and is taken one period on")
    instants = monitor.decision_instants(time, waves, start, F_OUT)
    assert instants[9] > 1 / F_OUT
    steps = monitor.fine_steps(instants, F_OUT)
    assert np.allclose(steps, 1, atol=0.01)


def test_instants_reject_bad_input():
    time, waves = phase_waves(F_OUT, np.arange(16, dtype=float))
    with pytest.raises(ValueError):
        monitor.decision_instants(time, waves[:15], 0.1 / F_OUT, F_OUT)
    with pytest.raises(ValueError):
        monitor.decision_instants(time, waves, 1.5 / F_OUT, F_OUT)
    with pytest.raises(ValueError):
        monitor.decision_instants(time, [np.ones_like(time)] + waves[1:], 0.1 / F_OUT, F_OUT)
    with pytest.raises(ValueError):
        monitor.fine_steps(np.arange(31.0), F_OUT)


def test_edge_time_of_a_ramp():
    time = np.linspace(0, 200e-12, 2001)
    ramp = np.clip((time - 50e-12) / 100e-12, 0, 1) * 0.7
    assert monitor.edge_time(time, ramp, 0.07, 0.63, 0) == pytest.approx(80e-12, rel=1e-3)
    assert monitor.edge_time(time, 0.7 - ramp, 0.07, 0.63, 0, rising=False) == pytest.approx(80e-12, rel=1e-3)
    with pytest.raises(ValueError):
        monitor.edge_time(time, ramp, 0.07, 0.63, 160e-12)


# Load setting forced for a study
@pytest.mark.parametrize("text, setting", [("0", 0), ("1.0", 1), ("7", 7), ("15", 15)])
def test_forced_load_setting(monkeypatch, text, setting):
    from clamon import calibration
    monkeypatch.setattr(calibration, "searched_band", lambda corner, n: 13)
    monkeypatch.delenv("SIGNOFF_LOAD_SETTING", raising=False)
    assert calibration.load_from_logic(None, 4.0e9) == (16, 13, monitor.load_setting(13, 16))
    monkeypatch.setenv("SIGNOFF_LOAD_SETTING", text)
    print(f"load: setting forced with {text!r}")
    assert calibration.load_from_logic(None, 4.0e9) == (16, 13, setting)


@pytest.mark.parametrize("text", ["16", "-1", "0.5", "one", ""])
def test_forced_load_setting_rejects_other_values(text):
    from clamon import calibration
    with pytest.raises(SystemExit):
        calibration.forced_setting(text)


def clock_wave(rises, stop=10e-9, step=1e-12, width=50e-12):
    """Arbiter clock that sits high and drops for width before each rise."""
    time = np.arange(0, stop, step)
    clock = np.ones_like(time)
    for rise in rises:
        clock[(time > rise - width) & (time <= rise)] = 0.0
    return time, clock


SLOTS = [("zero", 1e-9, 2e-9, 3e-9), (3.3, 4e-9, 5e-9, 6e-9), (10.1, 7e-9, 8e-9, 9e-9)]


def test_unclocked_slots_passes_one_clock_a_slot():
    from clamon import bench_interp
    print("interp: one clock in each of three slots")
    time, clock = clock_wave([1.5e-9, 4.6e-9, 7.2e-9])
    assert bench_interp.unclocked_slots(time, clock, 0.5, SLOTS) == []


def test_unclocked_slots_finds_a_lost_zero_pulse_and_a_double_clock():
    from clamon import bench_interp
    print("interp: no clock in the zero slot, two in the last")
    time, clock = clock_wave([0.5e-9, 4.6e-9, 7.2e-9, 8.1e-9])
    assert bench_interp.unclocked_slots(time, clock, 0.5, SLOTS) == [("zero", 0), (10.1, 2)]


def test_unclocked_slots_ignores_a_clock_after_the_read():
    from clamon import bench_interp
    time, clock = clock_wave([3.5e-9, 4.6e-9, 7.2e-9])
    assert bench_interp.unclocked_slots(time, clock, 0.5, SLOTS) == [("zero", 0)]


def test_unclocked_slots_rejects_a_garbled_clock():
    from clamon import bench_interp
    time, clock = clock_wave([1.5e-9])
    with pytest.raises(ValueError):
        bench_interp.unclocked_slots(time, clock[:-5], 0.5, SLOTS)
    clock[100] = np.nan
    with pytest.raises(ValueError):
        bench_interp.unclocked_slots(time, clock, 0.5, SLOTS)


# Phase sources of the interp deck
def phase_deck(tmp_path, f_out, vdd):
    """Run the interp deck's phase sources alone in ngspice and return their waveforms."""
    from clamon import bench_interp, ngspice
    corner = type("Corner", (), {"vdd": vdd})()
    body, start, _, _ = bench_interp.deck(corner, f_out, 4)
    sources = [line for line in body.splitlines() if line.startswith((".func", "Bph"))]
    nodes = " ".join(f"v(phs{i})" for i in range(8))
    lines = ["* phase sources"] + sources + [f"Rph{i} phs{i} 0 1k" for i in range(8)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.5p {start + 3 / f_out:.6g} 0 0.5p",
              f"wrdata phases.dat {nodes}", ".endc", ".end"]
    (tmp_path / "phases.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "phases.sp"], cwd=tmp_path, capture_output=True, check=True)
    return start, ngspice.read_table(tmp_path / "phases.dat")


@pytest.mark.parametrize("f_out", [2.5e9, 3.5e9])
def test_interp_deck_phases_cross_at_their_eighths(tmp_path, f_out):
    from clamon.measure import crossings
    vdd = 0.7
    period = 1 / f_out
    rise = monitor.EDGE_SHARE * period / 0.8
    print(f"interp deck: phase sources at {f_out / 1e9:g} GHz")
    start, table = phase_deck(tmp_path, f_out, vdd)
    for i in range(8):
        wave = table[f"v(phs{i})"]
        up = crossings(table["time"], wave, vdd / 2, True)
        down = crossings(table["time"], wave, vdd / 2, False)
        first = start + i * period / 8
        assert up[0] == pytest.approx(first, abs=0.05e-12)
        assert np.allclose(np.diff(up), period, atol=0.05e-12)
        assert down[down > up[0]][0] == pytest.approx(first + period / 2, abs=0.05e-12)
        ramp = crossings(table["time"], wave, 0.9 * vdd, True)[0] - crossings(table["time"], wave, 0.1 * vdd, True)[0]
        assert ramp == pytest.approx(0.8 * rise, abs=0.05e-12)
        assert np.all(wave[table["time"] < first - rise / 2] == 0)


@pytest.mark.parametrize("f_out, step", [(2.5e9, 2e-12), (4.0e9, 1.5625e-12), (5.0e9, 1.25e-12)])
def test_interp_deck_step_is_a_fifth_of_an_lsb_up_to_2_ps(f_out, step):
    from clamon import bench_interp
    corner = type("Corner", (), {"vdd": 0.7})()
    body, _, _, stop = bench_interp.deck(corner, f_out, 4)
    written = [line.split() for line in body.splitlines() if line.startswith("tran ")]
    print(f"interp deck: step at {f_out / 1e9:g} GHz")
    assert len(written) == 1
    assert float(written[0][1]) == pytest.approx(step, rel=1e-3)
    assert float(written[0][4]) == pytest.approx(step, rel=1e-3)
    assert float(written[0][2]) == pytest.approx(stop, rel=1e-6)


def tran_step(body):
    return float(next(line.split()[4] for line in body.splitlines() if line.startswith("tran ")))


def test_interp_step_collapse_reruns_at_1_ps(monkeypatch):
    from clamon import bench_interp, ngspice
    steps = []

    def collapsing_run(corner, name, body, stop=None, **options):
        steps.append(tran_step(body))
        if len(steps) == 1:
            raise ngspice.SimulationError("interp: ngspice failed (Timestep too small); see interp.log")
        return "", {"time": np.array([0.0, stop])}

    monkeypatch.setattr(ngspice, "run", collapsing_run)
    corner = type("Corner", (), {"vdd": 0.735})()
    print("interp: step collapse at 2 ps, rerun at 1 ps")
    table, _, _ = bench_interp.simulate(corner, 2.5e9, 14)
    assert steps == [pytest.approx(2e-12), pytest.approx(1e-12)]
    assert table["time"][-1] == pytest.approx(bench_interp.schedule(2.5e9)[2])


@pytest.mark.parametrize("reasons", [["Timestep too small", "Timestep too small"], ["exit code 1"]])
def test_interp_other_failure_or_a_second_collapse_fails(monkeypatch, reasons):
    from clamon import bench_interp, ngspice
    left = list(reasons)

    def failing_run(corner, name, body, **options):
        raise ngspice.SimulationError(f"interp: ngspice failed ({left.pop(0)}); see interp.log")

    monkeypatch.setattr(ngspice, "run", failing_run)
    corner = type("Corner", (), {"vdd": 0.735})()
    with pytest.raises(ngspice.SimulationError):
        bench_interp.simulate(corner, 2.5e9, 14)
    assert left == []
