"""Self-checking cases of the logic around the plant"""
import json
import os
from dataclasses import replace

import cocotb

from clamon import figures as block_figures
from clamon.monitor import load_setting
from clamon.cocotb.harness import (BAND, CTRL, COUNT, GAIN, PHASE, SELFTEST, STATUS, TRIM, ZERO, Harness,
                                   ctrl_word)
from clamon.plant import PHASES, Options, Plant

LOCK_LIMIT_S = 4e-6
CALIBRATION_CYCLES = 1500
GAIN_Q12 = 1692

# STATUS bits
LOCKED, CAL_FAIL, BUSY, BAD_WRITE, OUT_OF_REACH, CLAMPED, GAIN_BAD, ACQUIRE_TIMEOUT, LOST = (1 << k for k in range(9))


def typical():
    return block_figures.load(os.environ["CLAMON_FIGURES"])


def record(name, passed, **details):
    """Append the case's outcome for the bench's listing."""
    line = {"case": name, "passed": bool(passed), **details}
    with open(os.environ["CLAMON_RESULTS"], "a") as stream:
        stream.write(json.dumps(line) + "\n")


def check(name, problems, **details):
    record(name, not problems, problems=problems, **details)
    assert not problems, f"{name}: {'; '.join(problems)}"


async def start(dut, options=Options(), block=None, n=20, **fields):
    harness = Harness(dut, Plant(block or typical(), options))
    await harness.reset()
    await harness.write(CTRL, ctrl_word(enable=1, n=n, **fields))
    harness.enabled = harness.plant.time - harness.plant.period
    return harness


def locked(harness):
    return bool(int(harness.dut.locked.value))


def failed(harness):
    return bool(int(harness.dut.cal_fail.value))


async def lock(harness, cycles=CALIBRATION_CYCLES):
    await harness.run(cycles, until=lambda h: locked(h) or failed(h))
    return locked(harness)


def ratio_error(harness, n):
    """Ring frequency at the last period against N f_ref."""
    frequency = harness.plant.log[-1][4]
    return frequency / (n * harness.plant.figures.f_ref) - 1


def closest_bands(block, n):
    """Bands whose V_mid frequency lies within one count (1/64) of the best band's error."""
    target = n * block.f_ref
    errors = [abs(block.frequency(band, block.v_mid) / target - 1) for band in range(16)]
    best = min(errors)
    return [band for band, error in enumerate(errors) if error <= best + 1 / 64]


async def cold_start_case(dut, n):
    name = f"lock_n{n}"
    dut._log.info("%s: cold start at N = %d", name, n)
    harness = await start(dut, n=n)
    problems = []
    if not await lock(harness):
        problems.append("no lock")
    lock_time = harness.plant.time - harness.plant.period - harness.enabled
    if lock_time > LOCK_LIMIT_S:
        problems.append(f"lock after {lock_time * 1e6:.2f} us")
    await harness.run(64)
    if not locked(harness):
        problems.append("lock not held for 64 cycles")
    error = ratio_error(harness, n)
    if abs(error) > 0.005:
        problems.append(f"ring {error * 100:+.2f}% from N f_ref")
    band = await harness.read(BAND)
    if band not in closest_bands(harness.plant.figures, n):
        problems.append(f"band {band} is not among the closest {closest_bands(harness.plant.figures, n)}")
    load = int(dut.mon_load.value)
    if load != load_setting(band, n):
        problems.append(f"monitor load {load} at band {band}, not {load_setting(band, n)}")
    check(name, problems, lock_time_us=lock_time * 1e6, band=band, trim=int(dut.trim.value),
          mon_load=load, ring_error_pct=error * 100, states=harness.summary())


@cocotb.test()
async def lock_n10(dut):
    await cold_start_case(dut, 10)


@cocotb.test()
async def lock_n15(dut):
    await cold_start_case(dut, 15)


@cocotb.test()
async def lock_n20(dut):
    await cold_start_case(dut, 20)


def trim_case_figures(block, n, low_fraction, high_fraction):
    """Figures whose band nearest N f_ref runs a known number of cycles per reference cycle at each preset."""
    band = min(range(16), key=lambda b: abs(block.frequency(b, block.v_mid) - n * block.f_ref))
    low = (n - 1 + low_fraction) * block.f_ref
    high = (n + (0 if n < 15 else 1) + high_fraction) * block.f_ref
    slope = (high - low) / (block.v_hi - block.v_lo)
    row = tuple(low + slope * (v - block.v_lo) for v in block.controls)
    ring = tuple(row if b == band else block.ring_hz[b] for b in range(16))
    return replace(block, ring_hz=ring, source=block.source + "; one band replaced for a trim case"), band, \
        (high - low) / block.f_ref


async def trim_case(dut, n, low_fraction, high_fraction, monitor):
    name = f"trim_n{n}_{monitor}"
    block, band, expected = trim_case_figures(typical(), n, low_fraction, high_fraction)
    dut._log.info("%s: advance %.2f and %.2f of a cycle at the presets, D = %.4f", name, low_fraction,
                  high_fraction, expected)
    harness = Harness(dut, Plant(block, Options(monitor=monitor)))
    await harness.reset()
    await harness.write(BAND, band)
    await harness.write(CTRL, ctrl_word(enable=1, n=n, band_override=1))
    problems = []
    if not await harness.run(600, until=lambda h: h.state() in ("precharge", "fail")):
        problems.append(f"trim did not finish, state {harness.state()}")
    gain = await harness.read(GAIN) / 2048
    trim = await harness.read(TRIM)
    error = gain / expected - 1
    if abs(error) > 0.005:
        problems.append(f"D {gain:.4f} against {expected:.4f}")
    wanted = GAIN_Q12 / 4096 * n / expected
    if abs(wanted - round(wanted)) < 0.45 and trim != round(wanted):
        problems.append(f"trim {trim} against {wanted:.2f}")
    if int(dut.u_gain_trim.retried.value):
        problems.append("measurement refused once")
    check(name, problems, d=gain, d_expected=expected, d_error_pct=error * 100, trim=trim, trim_wanted=wanted)


@cocotb.test()
async def trim_n10_ideal(dut):
    await trim_case(dut, 10, 0.47, 0.51, "ideal")


@cocotb.test()
async def trim_n10_inl(dut):
    await trim_case(dut, 10, 0.47, 0.51, "inl")


@cocotb.test()
async def trim_n15_ideal(dut):
    await trim_case(dut, 15, 0.51, 0.47, "ideal")


@cocotb.test()
async def trim_n15_inl(dut):
    await trim_case(dut, 15, 0.51, 0.47, "inl")


@cocotb.test()
async def trim_n20_ideal(dut):
    await trim_case(dut, 20, 0.49, 0.50, "ideal")


@cocotb.test()
async def trim_n20_inl(dut):
    await trim_case(dut, 20, 0.49, 0.50, "inl")


async def failing_case(dut, name, options, flag, n=20, cycles=CALIBRATION_CYCLES):
    harness = await start(dut, options, n=n)
    problems = []
    ever_locked = False
    for _ in range(cycles):
        await harness.cycle()
        ever_locked |= locked(harness)
        if failed(harness):
            break
    status = await harness.read(STATUS)
    if not failed(harness):
        problems.append(f"no cal_fail within {cycles} cycles")
    if ever_locked:
        problems.append("false lock")
    if not status & flag:
        problems.append(f"STATUS {status:#06x} lacks flag {flag:#06x}")
    check(name, problems, cycles=harness.cycle_index, status=status, states=harness.summary())


@cocotb.test()
async def end_band_short(dut):
    # Band 15 tops out at 0.99 N f_ref at the window's edge
    block = typical()
    scale = 0.99 * 20 * block.f_ref / block.frequency(15, 0.55)
    dut._log.info("end_band_short: ring table scaled by %.4f", scale)
    await failing_case(dut, "end_band_short", Options(ring_scale=scale), OUT_OF_REACH)


@cocotb.test()
async def trim_clamps(dut):
    # A ring gain that asks for trim 20 in the band that N = 20 finds
    block = typical()
    gain = (block.frequency(14, block.v_hi) - block.frequency(14, block.v_lo)) / block.f_ref
    scale = GAIN_Q12 / 4096 * 20 / gain / 20
    dut._log.info("trim_clamps: tuning scaled by %.4f", scale)
    await failing_case(dut, "trim_clamps", Options(gain_scale=scale), CLAMPED)


@cocotb.test()
async def monitor_garbled(dut):
    # Two bad gain measurements end in cal_fail with the gain flag
    await failing_case(dut, "monitor_garbled", Options(monitor="garbled"), GAIN_BAD)


@cocotb.test()
async def acquire_timeout(dut):
    # A dead pump never locks: two time-outs, then cal_fail
    await failing_case(dut, "acquire_timeout", Options(pump_scale=0.0), ACQUIRE_TIMEOUT, cycles=2500)


@cocotb.test()
async def late_phase(dut):
    name = "late_phase"
    dut._log.info("%s: ring phase 3 late by 1.5 LSB", name)
    harness = await start(dut, Options(monitor="late_phase"), n=20)
    problems = []
    if not await lock(harness):
        problems.append("no lock")
    if int(dut.u_gain_trim.retried.value):
        problems.append("gain measurement refused")
    spread = int(dut.u_gain_trim.highest.value.to_signed()) - int(dut.u_gain_trim.lowest.value.to_signed())

    # The late phase moves single readings, not the summed advance
    block = harness.plant.figures
    band = await harness.read(BAND)
    expected = (block.frequency(band, block.v_hi) - block.frequency(band, block.v_lo)) / block.f_ref
    gain = await harness.read(GAIN) / 2048
    if abs(gain / expected - 1) > 0.005:
        problems.append(f"D {gain:.4f} against {expected:.4f}")
    check(name, problems, spread_lsb=spread, d=gain, d_expected=expected, trim=int(dut.trim.value),
          states=harness.summary())


@cocotb.test()
async def loss_and_relock(dut):
    name = "loss_and_relock"
    harness = await start(dut, n=20)
    problems = []
    if not await lock(harness):
        problems.append("no first lock")
    await harness.run(32)

    # Disturb the control node
    harness.plant.kick(-0.15)
    if not await harness.run(200, until=lambda h: not locked(h)):
        problems.append("loss not detected")
    status = await harness.read(STATUS)
    if not status & LOST:
        problems.append(f"STATUS {status:#06x} lacks the loss flag")
    if not await lock(harness):
        problems.append("no relock")
    searches = sum(1 for state in harness.summary() if state["state"] == "band")
    if searches != 2:
        problems.append(f"{searches} band searches")
    check(name, problems, states=harness.summary())


def circular(codes):
    """Difference of two monitor codes, modulo 32 and within -16 to +16."""
    return (codes + PHASES / 2) % PHASES - PHASES / 2


@cocotb.test()
async def zero_at_lock(dut):
    name = "zero_at_lock"
    n = 20
    path_offset = 206e-12
    block = typical()

    # Scale the ring so that the search ends in the top band with the ring 5% slow at V_mid
    scale = 0.95 * n * block.f_ref / block.frequency(15, block.v_mid)
    dut._log.info("%s: path offset %.0f ps, ring scaled by %.4f", name, path_offset * 1e12, scale)
    harness = await start(dut, Options(ring_scale=scale, path_offset_s=path_offset), n=n)
    problems = []
    if not await lock(harness):
        problems.append("no lock")
    await harness.run(32)
    band = await harness.read(BAND)
    free_error = harness.plant.frequency(band, block.v_mid) / (n * block.f_ref) - 1
    if band != 15 or abs(free_error + 0.05) > 0.001:
        problems.append(f"band {band} runs {free_error * 100:+.2f}% at V_mid, not the top band at -5%")

    # The zero follows the acquisition, so it is read at the lock frequency
    order = [state["state"] for state in harness.summary()]
    if "zero" not in order or "acquire" not in order or order.index("zero") < order.index("acquire"):
        problems.append(f"states {order}: no zero after the acquisition")

    # Compare PHASE with the ring phase at the reference edge; an ideal monitor is within one code
    phase = await harness.read(PHASE)
    zero = await harness.read(ZERO)
    true_code = PHASES * (harness.plant.phase % 1.0)
    error = circular(phase - true_code)
    if abs(error) > 1:
        problems.append(f"PHASE {phase} against {true_code:.2f} codes, {error:+.2f} off")
    free_zero = (PHASES * harness.plant.frequency(band, block.v_mid) * path_offset) % PHASES
    check(name, problems, band=band, free_error_pct=free_error * 100, phase=phase, zero=zero,
          true_code=true_code, error_codes=error, zero_at_v_mid_codes=free_zero, states=harness.summary())


@cocotb.test()
async def n_write_locked(dut):
    name = "n_write_locked"
    harness = await start(dut, n=15)
    problems = []
    if not await lock(harness):
        problems.append("no lock at N = 15")
    await harness.run(16)
    change = harness.plant.time
    await harness.write(CTRL, ctrl_word(enable=1, n=20))
    if not await harness.run(8, until=lambda h: not locked(h)):
        problems.append("no restart after the write of N")
    if not await lock(harness):
        problems.append("no lock at N = 20")
    await harness.run(16)
    error = ratio_error(harness, 20)
    if abs(error) > 0.005:
        problems.append(f"ring {error * 100:+.2f}% from 20 f_ref")

    # No count window may start before the mixed division and its synchroniser delay have passed
    mixed = [entry for entry in harness.plant.mixed if len(entry) == 6]
    if len(mixed) != 1:
        problems.append(f"{len(mixed)} mixed divisions seen")
    else:
        clear = mixed[0][5] + 3 * harness.plant.period
        early = [time for time in harness.window_starts if change <= time < clear]
        if early:
            problems.append(f"count windows start at {early} s, before {clear} s")
    check(name, problems, states=harness.summary(), ring_error_pct=error * 100)


@cocotb.test()
async def n_write_calibrating(dut):
    name = "n_write_calibrating"
    harness = await start(dut, n=20)
    problems = []

    # Cut the band search and then the trim short with new values of N
    for step, n in (("band", 15), ("trim", 18)):
        if not await harness.run(CALIBRATION_CYCLES, until=lambda h: h.state() == step):
            problems.append(f"no {step} state")
        await harness.run(40)
        await harness.write(CTRL, ctrl_word(enable=1, n=n))
    if not await lock(harness):
        problems.append("no lock at N = 18")
    await harness.run(16)
    error = ratio_error(harness, 18)
    if abs(error) > 0.005:
        problems.append(f"ring {error * 100:+.2f}% from 18 f_ref")
    check(name, problems, states=harness.summary(), ring_error_pct=error * 100)


@cocotb.test()
async def load_table(dut):
    name = "load_table"
    harness = await start(dut, n=20)
    problems = []

    # Step the band override over every band and read the table at three ratios
    for n in (10, 16, 20):
        for band in range(16):
            await harness.write(BAND, band)
            await harness.write(CTRL, ctrl_word(enable=1, n=n, band_override=1))
            await harness.run(2)
            load = int(dut.mon_load.value)
            if load != load_setting(band, n):
                problems.append(f"N {n}, band {band}: load {load}, table {load_setting(band, n)}")

    # Override the load with each four-bit value and read it back
    for value in (10, 5):
        await harness.write(CTRL, ctrl_word(enable=1, n=20, load_override=1, load=value))
        await harness.run(2)
        if int(dut.mon_load.value) != value:
            problems.append(f"override {value}: load {int(dut.mon_load.value)}")
        readback = await harness.read(CTRL)
        if readback >> 11 & 15 != value or not readback >> 10 & 1:
            problems.append(f"override {value}: CTRL reads {readback:#06x}")
    check(name, problems)


@cocotb.test()
async def bad_write(dut):
    name = "bad_write"
    harness = await start(dut, n=20)
    problems = []
    if not await lock(harness):
        problems.append("no lock")
    starts = len([state for state in harness.summary() if state["state"] == "start"])

    # Refuse N out of range, unknown addresses and read-only registers
    for address, data in ((CTRL, ctrl_word(n=9)), (CTRL, ctrl_word(n=21)), (CTRL, ctrl_word(n=20) | 1 << 15),
                          (12, 1), (COUNT, 3), (TRIM, 0)):
        await harness.write(STATUS, BAD_WRITE)
        await harness.write(address, data)
        status = await harness.read(STATUS)
        if not status & BAD_WRITE:
            problems.append(f"write of {data:#06x} to {address} not flagged")
    await harness.run(64)
    if int(dut.div_n.value) != 20 or int(dut.trim.value) == 0:
        problems.append(f"configuration changed: N = {int(dut.div_n.value)}")
    if not locked(harness):
        problems.append("lock dropped")
    if len([state for state in harness.summary() if state["state"] == "start"]) != starts:
        problems.append("calibration restarted")

    # Clear the flag
    await harness.write(STATUS, BAD_WRITE)
    if await harness.read(STATUS) & BAD_WRITE:
        problems.append("flag not cleared")
    check(name, problems)


async def selftest_case(dut, name, extra_pulses, expected):
    harness = await start(dut, n=20)
    problems = []
    if not await lock(harness):
        problems.append("no lock")
    await harness.run(16)
    await harness.write(CTRL, ctrl_word(enable=1, n=20, selftest=1))

    # Add glitch pulses on div_clk inside the window that the self-test checks, 1 ns apart
    if extra_pulses:
        if await harness.run(80, until=lambda h: int(h.dut.u_selftest.armed.value)):
            for pulse in range(extra_pulses):
                harness.plant.add_pulse(harness.plant.time + 1.5e-9 + pulse * 1e-9)
        else:
            problems.append("self-test window not seen")
    await harness.run(1100, until=lambda h: not int(h.dut.u_selftest.running.value))
    result = await harness.read(SELFTEST)
    if result != expected:
        problems.append(f"SELFTEST {result:#07b} against {expected:#07b}")
    check(name, problems, selftest=result)


@cocotb.test()
async def selftest_pass(dut):
    await selftest_case(dut, "selftest_pass", 0, 0b01111)


@cocotb.test()
async def selftest_count_fail(dut):
    # Two extra pulses, since one count either side of 64 is within the counter's resolution. The lock
    # detector reads the same window with the same tolerance, so lock ends with it.
    await selftest_case(dut, "selftest_count_fail", 2, 0b01001)


SELFTEST_RUNS = 24
EDGE_JITTER_PS = 2


def count_windows(harness, windows):
    """Add the count of a window that ended in the last period to windows; never stops a run."""
    dut = harness.dut
    if int(dut.u_freq_count.done.value):
        windows.append(int(dut.u_freq_count.count.value))
    return False


@cocotb.test()
async def selftest_edge_on_reference(dut):
    """Self-tests of a locked loop whose divided edge reaches the logic within 2 ps of the ref_clk edge."""
    name = "selftest_edge_on_reference"
    harness = await start(dut, n=20)
    problems = []
    if not await lock(harness):
        problems.append("no lock")
    await harness.run(16)

    # The plant's locked divided edge lies on the reference edge; the jitter puts it on either side
    harness.jitter_ps = EDGE_JITTER_PS
    first = len(harness.div_offsets)
    windows = []
    results = []
    for _ in range(SELFTEST_RUNS):
        await harness.write(CTRL, ctrl_word(enable=1, n=20, selftest=1))
        await harness.run(1100, until=lambda h: count_windows(h, windows) or not int(h.dut.u_selftest.running.value))
        results.append(await harness.read(SELFTEST))
    offsets = harness.div_offsets[first:]
    spread = max(abs(offset) for offset in offsets) if offsets else None
    if spread is None or spread > EDGE_JITTER_PS + 1:
        problems.append(f"divided edges up to {spread} ps from the reference edge")
    uneven = [count for count in windows if count != 64]
    if not uneven:
        problems.append("every window read 64, so no count changed on the sampling edge")
    if any(abs(count - 64) > 1 for count in windows):
        problems.append(f"window counts {sorted(set(windows))} beyond one count of 64")
    count_clear = sum(1 for result in results if not result & 0b00010)
    others = [result for result in results if result | 0b00010 != 0b01111]
    if count_clear:
        problems.append(f"{count_clear} of {SELFTEST_RUNS} self-tests with the count bit clear")
    if others:
        problems.append(f"SELFTEST {', '.join(f'{result:#07b}' for result in others)} beyond the count bit")
    check(name, problems, windows=len(windows), windows_not_64=len(uneven), counts=sorted(set(windows)),
          count_clear=count_clear, spread_ps=spread, selftest=sorted(set(results)))
