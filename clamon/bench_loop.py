"""Whole-loop transistor run"""
import time

import numpy as np

from clamon import ngspice
from clamon.count import count_error, cycles_per_period
from clamon.measure import crossings
from clamon.monitor import decode, error_lsb, subtract_zero
from clamon.response import correction, phase_errors

N = 20
F_REF = 250e6
T_REF = 1 / F_REF
TRIM = 8
STEP = 100e-12
ZERO_CYCLES = 2
STEP_CYCLES = 10
START_TOLERANCE = 2e-4
SEARCH_RUNS = 7
SEARCH_STOP = 5e-9
EDGE = 20e-12
LEVELS = ("ring", "divider", "monitor", "clamon")
MONITOR_BITS = [f"m{index}" for index in range(32)]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def band_bits(band):
    """Thermometer enables c1..c15: band b connects every element above b."""
    return [1 if element > band else 0 for element in range(1, 16)]


def controls(corner, band, pfd_en, zero):
    """Static logic inputs of the IP, each through the logic's output resistance."""
    levels = {"en": 1, "sel0": 0, "sel1": 0, "ld0": 0, "ld1": 0}
    levels |= {f"t{index}": bit for index, bit in enumerate(bits(TRIM, 4))}
    levels |= {f"n{index}": bit for index, bit in enumerate(bits(N, 5))}
    levels |= {f"c{index + 1}": bit for index, bit in enumerate(band_bits(band))}
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_src 0 {corner.vdd * level}")
        lines.append(f"R{name} {name}_src {name} 1k")
    lines.append(f"Vpfd_en pfd_en_src 0 {pfd_en}")
    lines.append("Rpfd_en pfd_en_src pfd_en 1k")
    lines.append(f"Vzero zero_src 0 {zero}")
    lines.append("Rzero zero_src zero 1k")
    return "\n".join(lines)


def pwl_edges(times, vdd, high_first=False):
    """PWL text of a square wave that toggles at the given times with real edges."""
    points = ["0 0"] if not high_first else [f"0 {vdd}"]
    level = 1 if not high_first else 0
    for instant in times:
        points.append(f"{instant:.6e} {vdd * (1 - level)}")
        points.append(f"{instant + EDGE:.6e} {vdd * level}")
        level = 1 - level
    return "pwl(" + " ".join(points) + ")"


def reference_toggles(rising):
    """Rising edges at the given times with a 50% duty cycle."""
    toggles = []
    for edge in rising:
        toggles += [edge, edge + T_REF / 2]
    return toggles


def step_source(vdd, low_until, high_until):
    """A logic level that is high between two times."""
    return (f"pwl(0 0 {low_until:.6e} 0 {low_until + EDGE:.6e} {vdd} "
            f"{high_until:.6e} {vdd} {high_until + EDGE:.6e} 0)")


def deck(corner, band, vc, stop, reference, pfd_en, zero, probes):
    return f"""
Vdd vdd 0 {{vdd}}
Vref ref_src 0 {reference}
Rref ref_src ref_in 1k
{controls(corner, band, pfd_en, zero)}
Xip ref_in en pfd_en sel0 sel1 t0 t1 t2 t3 n0 n1 n2 n3 n4
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ld0 ld1 zero
+ clk_out div_clk ref_clk {' '.join(MONITOR_BITS)} vdd 0 clamon
Cspine clk_out 0 20f
Cspine_wire clk_out 0 {{cwire}}
Cref_clk ref_clk 0 2f
.ic v(xip.vctrl)={vc:.6f} v(xip.xfilter.mid)={vc:.6f} v(xip.vc)={vc:.6f}
.ic {ring_kick(corner)}
.options method=trap
.tran 1p {stop:.6e} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt {' '.join(probes)}
.endc
"""


def ring_kick(corner):
    return f"v(xip.ph0)=0 v(xip.ph4)={corner.vdd}"


def free_run(corner, band, vc, name):
    """Loop open, monitor and divider running: the ring frequency and divider edges at vc."""
    reference = pwl_edges(reference_toggles(np.arange(1e-9, SEARCH_STOP, T_REF)), corner.vdd)
    body = deck(corner, band, vc, SEARCH_STOP, reference, 0, 0,
                ["v(xip.ph0)", "v(xip.div_clk)", "v(xip.ref)", "v(ref_in)"])
    _, table = ngspice.run(corner, name, body, levels=LEVELS, stop=SEARCH_STOP, data="loop.txt")
    ph0 = crossings(table["time"], table["v(xip.ph0)"], corner.vdd / 2)
    settled = ph0[ph0 > 1.5e-9]
    if settled.size < 5:
        raise ngspice.SimulationError(f"{name}: ring made {settled.size} edges after 1.5 ns")
    frequency = (settled.size - 1) / (settled[-1] - settled[0])
    divided = crossings(table["time"], table["v(xip.div_clk)"], corner.vdd / 2)
    reference_in = crossings(table["time"], table["v(ref_in)"], corner.vdd / 2)
    reference_out = crossings(table["time"], table["v(xip.ref)"], corner.vdd / 2)
    buffer_delay = float(np.median(reference_out[:reference_in.size] - reference_in[:reference_out.size]))
    return frequency, divided, buffer_delay


def find_control(corner, band, vdd):
    """Regula falsi on vc until the free-running ring is within START_TOLERANCE of N f_ref."""
    target = N * F_REF
    points = []
    vc = vdd / 2
    for attempt in range(SEARCH_RUNS):
        frequency, divided, buffer_delay = free_run(corner, band, vc, f"search{attempt}")
        error = frequency / target - 1
        ngspice.progress(f"loop: vc {vc:.5f} V gives {frequency / 1e9:.5f} GHz ({error * 1e6:+.0f} ppm)")
        points.append((vc, frequency))
        if abs(error) < START_TOLERANCE:
            return vc, frequency, divided, buffer_delay, points
        vc = next_control(points, target, vdd)
    raise ngspice.SimulationError(f"no control voltage within {START_TOLERANCE * 1e6:.0f} ppm in {SEARCH_RUNS} runs")


def next_control(points, target, vdd):
    """Next trial from the two closest points, bracketed where a bracket exists."""
    if len(points) == 1:
        vc, frequency = points[0]
        return vc + 0.05 if frequency < target else vc - 0.05
    ordered = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (v0, f0), (v1, f1) = ordered
    if f1 == f0:
        raise ngspice.SimulationError("ring frequency does not move with vc")
    trial = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return float(np.clip(trial, 0.1, vdd - 0.1))


def search_band(corner):
    """Band whose free-running frequency at mid-window lies closest to N f_ref."""
    target = N * F_REF
    low, high = 0, 15
    found = {}
    for _ in range(5):
        band = (low + high) // 2
        frequency, _, _ = free_run(corner, band, corner.vdd / 2, f"band{band}")
        found[band] = frequency
        ngspice.progress(f"loop: band {band} at mid-window makes {frequency / 1e9:.3f} GHz")
        if frequency < target:
            low = band + 1
        else:
            high = band
        if low >= high:
            break
    if low not in found:
        found[low], _, _ = free_run(corner, low, corner.vdd / 2, f"band{low}")
    candidates = [band for band in (low - 1, low) if band in found]
    return min(candidates, key=lambda band: abs(found[band] - target))


def run(corner):
    started = time.process_time()
    band = search_band(corner)
    vc, frequency, divided, buffer_delay, points = find_control(corner, band, corner.vdd)
    start_error = frequency / (N * F_REF) - 1

    # Align the first reference edge with a predicted divided edge
    period = N / frequency
    first = divided[divided > 1.0e-9][0]
    while first < 3e-9:
        first += period
    cycles = ZERO_CYCLES + STEP_CYCLES + 1
    rising = first - buffer_delay + np.arange(cycles) * T_REF
    rising[ZERO_CYCLES:] += STEP
    stop = rising[-1] + 1e-9
    reference = pwl_edges(reference_toggles(rising), corner.vdd)
    pfd_en = step_source(corner.vdd, first - 2e-9, stop + 1e-9)
    zero = step_source(corner.vdd, first - 2e-9, rising[ZERO_CYCLES] - 1e-9)
    probes = ["v(xip.ref)", "v(xip.div_clk)", "v(xip.ph0)", "v(xip.vctrl)", "i(vdd)"]
    probes += [f"v({bit})" for bit in MONITOR_BITS]
    body = deck(corner, band, vc, stop, reference, pfd_en, zero, probes)
    ngspice.progress(f"loop: whole transistor run, band {band}, vc {vc:.5f} V, {stop * 1e9:.1f} ns")
    _, table = ngspice.run(corner, "loop", body, levels=LEVELS, stop=stop, data="loop.txt")
    t = table["time"]
    half = corner.vdd / 2
    reference_edges = crossings(t, table["v(xip.ref)"], half)
    divided_edges = crossings(t, table["v(xip.div_clk)"], half)
    ph0_edges = crossings(t, table["v(xip.ph0)"], half)

    # Count ring cycles in each divided-clock period after the first aligned edge
    counted = divided_edges[divided_edges > first - 0.5 * T_REF]
    counts = cycles_per_period(ph0_edges, counted)
    ngspice.progress(f"loop: ring cycles per divided period {list(counts)}")

    # Phase error at the detector, before and after the step
    errors = phase_errors(reference_edges[reference_edges > first - T_REF / 2], divided_edges)
    ngspice.progress("loop: phase error by cycle (ps) " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    after_step = errors[ZERO_CYCLES:ZERO_CYCLES + STEP_CYCLES + 1]

    # Monitor readings in the middle of each reference cycle
    readings = []
    for edge in reference_edges[reference_edges > first - T_REF / 2][:cycles]:
        index = np.searchsorted(t, edge + T_REF / 2)
        readings.append(decode([int(table[f"v({bit})"][index] > half) for bit in MONITOR_BITS]))
    zero_code = readings[ZERO_CYCLES - 1]
    ngspice.progress(f"loop: raw monitor readings {readings}, zero reading {zero_code}")
    monitor_errors = []
    for edge, reading in zip(reference_edges[reference_edges > first - T_REF / 2][ZERO_CYCLES:cycles],
                             readings[ZERO_CYCLES:]):
        previous = ph0_edges[ph0_edges <= edge]
        if previous.size == 0:
            raise ngspice.SimulationError("no ph0 edge before a reference edge")
        corrected = subtract_zero(reading, zero_code)
        monitor_errors.append(error_lsb(corrected, edge - previous[-1], frequency))
    ngspice.progress("loop: monitor error by cycle (LSB) " + " ".join(f"{value:+.2f}" for value in monitor_errors))

    # Supply power over the cycles after the step
    window = (t >= rising[ZERO_CYCLES]) & (t <= rising[-1])
    power = -np.trapezoid(table["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0]) * corner.vdd
    ngspice.progress(f"loop: CPU {time.process_time() - started:.0f} s in this process")

    return {
        "start_error_ppm": abs(start_error) * 1e6,
        "count_error": float(count_error(counts, N)),
        "correction_ps": correction(after_step) * 1e12,
        "start_phase_ps": errors[0] * 1e12,
        "step_error_ps": after_step[0] * 1e12,
        "end_error_ps": after_step[-1] * 1e12,
        "power_mw": power * 1e3,
        "monitor_error_lsb": float(np.max(np.abs(monitor_errors))),
        "monitor_zero_code": float(zero_code),
        "band": float(band),
        "vc_v": vc,
    }
