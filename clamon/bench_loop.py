"""Whole-loop transistor run"""
import numpy as np

from clamon import ngspice
from clamon.blocks import EDGE, TRIM, bits, pump_state, window
from clamon.count import count_error, cycles_per_period
from clamon.measure import crossings
from clamon.model import Loop, agreement, phase_response
from clamon.monitor import decode, error_lsb, load_setting, subtract_zero
from clamon.response import correction
from clamon.settle import choose_band, phase_errors

N = 20
F_REF = 250e6
T_REF = 1 / F_REF
STEP = 100e-12
ZERO_CYCLES = 2
STEP_CYCLES = 10
START_TOLERANCE = 2.5e-4
SEARCH_RUNS = 6
CHECK_RUNS = 3
SEARCH_STOP = 2.5e-9
CHECK_STOP = 3.5e-9
PHASE_STOP = 11.5e-9
LEVELS = ("ring", "divider", "monitor", "clamon")
MONITOR_BITS = [f"m{index}" for index in range(32)]


def band_bits(band):
    """Thermometer enables c1..c15: band b connects every element above b."""
    return [1 if element > band else 0 for element in range(1, 16)]


def logic_inputs(corner, band):
    """Static logic levels of the IP, each through the logic's output resistance."""
    load = load_setting(N)
    levels = {"en": 1, "sel0": 0, "sel1": 0, "ld0": load & 1, "ld1": load >> 1}
    levels |= {f"t{index}": bit for index, bit in enumerate(bits(TRIM, 4))}
    levels |= {f"n{index}": bit for index, bit in enumerate(bits(N, 5))}
    levels |= {f"c{index + 1}": bit for index, bit in enumerate(band_bits(band))}
    lines = []
    for name, level in levels.items():
        lines += [f"V{name} {name}_src 0 {corner.vdd * level}", f"R{name} {name}_src {name} 1k"]
    return "\n".join(lines)


def square(rising, vdd):
    """PWL of a 50% square wave with real edges, rising at the given times."""
    points = ["0 0"]
    for edge in rising:
        for instant, level in ((edge, 0), (edge + EDGE, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + EDGE, 0)):
            points.append(f"{instant:.6e} {level}")
    return "pwl(" + " ".join(points) + ")"


def transient(stop, probes):
    return f"""
.options method=trap
.tran 1p {stop:.6e} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt {' '.join(probes)}
.endc
"""


def reduced_deck(corner, band, vc, stop):
    """Ring, phase buffers, divider and output buffer: the search deck."""
    phases = " ".join(f"ph{index}" for index in range(8))
    enables = " ".join(f"c{index}" for index in range(1, 16))
    buffers = "\n".join(f"Xpb{index} ph{index} pb{index} vdd 0 phbuf" for index in range(8))
    return f"""
Vdd vdd 0 {{vdd}}
Vvc vc_src 0 {vc:.6f}
Rvc vc_src vc 1k
Cvc vc 0 1p
{logic_inputs(corner, band)}
Xring vc {enables} {phases} clk vdd 0 ring
{buffers}
Xdivider clk n0 n1 n2 n3 n4 div_clk vdd 0 divider
Xoutbuf clk clk_out vdd 0 outbuf
Cspine clk_out 0 20f
.ic v(vc)={vc:.6f} v(ph0)=0 v(ph4)={corner.vdd}
""" + transient(stop, ["v(ph0)"])


def full_deck(corner, band, vc, stop, reference, pfd_en, zero, probes, settled=""):
    """The whole IP at N = 20 with its spine load."""
    return f"""
Vdd vdd 0 {{vdd}}
Vref ref_src 0 {reference}
Rref ref_src ref_in 1k
Vpfd_en pfd_en_src 0 {pfd_en}
Rpfd_en pfd_en_src pfd_en 1k
Vzero zero_src 0 {zero}
Rzero zero_src zero 1k
{logic_inputs(corner, band)}
Xip ref_in en pfd_en sel0 sel1 t0 t1 t2 t3 n0 n1 n2 n3 n4
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ld0 ld1 zero
+ clk_out div_clk ref_clk {' '.join(MONITOR_BITS)} vdd 0 clamon
Cspine clk_out 0 20f
Cspine_wire clk_out 0 {{cwire}}
Cref_clk ref_clk 0 2f
.ic v(xip.vctrl)={vc:.6f} v(xip.xfilter.vz)={vc:.6f} v(xip.vc)={vc:.6f}
.ic v(xip.ph0)=0 v(xip.ph4)={corner.vdd}
{settled}
""" + transient(stop, probes)


def ring_frequency(time, ph0, vdd, settle):
    edges = crossings(time, ph0, vdd / 2)
    edges = edges[edges > settle]
    if edges.size < 5:
        raise ngspice.SimulationError(f"the ring made {edges.size} edges after {settle * 1e9:.1f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def reduced_frequency(corner, band, vc, name):
    body = reduced_deck(corner, band, vc, SEARCH_STOP)
    _, table = ngspice.run(corner, name, body, levels=("ring", "divider"), stop=SEARCH_STOP, data="loop.txt")
    return ring_frequency(table["time"], table["v(ph0)"], corner.vdd, 0.8e-9)


def full_free_run(corner, band, vc, name, settled, stop):
    """Whole IP with the detector held off: ring frequency, divided edges and the reference buffer delay."""
    reference = square(np.arange(1e-9, stop, T_REF), corner.vdd)
    body = full_deck(corner, band, vc, stop, reference, 0, 0,
                     ["v(xip.ph0)", "v(div_clk)", "v(xip.ref)", "v(ref_in)"], settled)
    _, table = ngspice.run(corner, name, body, levels=LEVELS, stop=stop, data="loop.txt")
    t = table["time"]
    frequency = ring_frequency(t, table["v(xip.ph0)"], corner.vdd, 1.5e-9)
    divided = crossings(t, table["v(div_clk)"], corner.vdd / 2)
    driven = crossings(t, table["v(ref_in)"], corner.vdd / 2)
    buffered = crossings(t, table["v(xip.ref)"], corner.vdd / 2)
    count = min(driven.size, buffered.size)
    if count == 0:
        raise ngspice.SimulationError(f"{name}: no reference edge")
    return frequency, divided, float(np.median(buffered[:count] - driven[:count]))


def steady_edge(divided, frequency, after):
    """Last divided edge of a run, checked to follow the one before by one full period.

    The divider starts from an arbitrary state, so its first output after start-up can come early
    (a glitch at t = 0) or late (up to about 1.6 N ring cycles).
    """
    period = N / frequency
    steady = divided[divided > after]
    if steady.size < 2 or abs(steady[-1] - steady[-2] - period) > 0.01 * period:
        raise ngspice.SimulationError(f"no two steady divided edges after {after * 1e9:.1f} ns: {divided * 1e9}")
    return steady[-1]


def secant(points, target, vdd):
    """Next control voltage from the two points closest to the target frequency."""
    if len(points) == 1:
        vc, frequency = points[0]
        return vc + (0.04 if frequency < target else -0.04)
    (v0, f0), (v1, f1) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    if f1 == f0:
        raise ngspice.SimulationError("the ring frequency does not move with vc")
    return float(np.clip(v0 + (target - f0) * (v1 - v0) / (f1 - f0), 0.1, vdd - 0.1))


def find_control(corner, band):
    """Search vc on the reduced deck, then correct it on the whole IP until it starts within tolerance."""
    target = N * F_REF
    points = []
    vc = corner.vdd / 2
    for attempt in range(SEARCH_RUNS):
        frequency = reduced_frequency(corner, band, vc, f"search{attempt}")
        points.append((vc, frequency))
        ngspice.progress(f"loop: search vc {vc:.5f} V, {frequency / 1e9:.5f} GHz")
        if abs(frequency / target - 1) < START_TOLERANCE / 4:
            break
        vc = secant(points, target, corner.vdd)
    (v0, f0), (v1, f1) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    kvco = (f1 - f0) / (v1 - v0)

    # Correct for the loads that the reduced deck lacks
    for attempt in range(CHECK_RUNS):
        icp, settled = pump_state(corner, vc)
        frequency, _, _ = full_free_run(corner, band, vc, f"check{attempt}", settled, CHECK_STOP)
        error = frequency / target - 1
        ngspice.progress(f"loop: whole IP at vc {vc:.5f} V, {frequency / 1e9:.5f} GHz ({error * 1e6:+.0f} ppm)")
        if abs(error) < START_TOLERANCE:
            return vc, kvco, icp, settled
        vc -= (frequency - target) / kvco
    raise ngspice.SimulationError(f"the whole IP did not start within {START_TOLERANCE * 1e6:.0f} ppm")


def run(corner):
    band, _ = choose_band(lambda band: reduced_frequency(corner, band, corner.vdd / 2, f"band{band}"), N * F_REF)
    ngspice.progress(f"loop: band {band}")
    vc, kvco, icp, settled = find_control(corner, band)

    # Find the steady divided edges of the free-running IP
    frequency, divided, buffer_delay = full_free_run(corner, band, vc, "phase", settled, PHASE_STOP)
    ngspice.progress(f"loop: free run {frequency / 1e9:.5f} GHz, divided edges (ns) {np.round(divided * 1e9, 3)}")
    last = steady_edge(divided, frequency, 2e-9)

    # Align the first reference edge with a predicted divided edge after the free-run window
    period = N / frequency
    first = last + np.ceil((PHASE_STOP - last) / period) * period
    cycles = ZERO_CYCLES + STEP_CYCLES + 1
    rising = first - buffer_delay + np.arange(cycles) * T_REF
    rising[ZERO_CYCLES:] += STEP
    stop = rising[-1] + 0.5 * T_REF + 0.5e-9
    probes = ["v(xip.ref)", "v(div_clk)", "v(xip.ph0)", "v(xip.vctrl)", "i(vdd)"]
    probes += [f"v({bit})" for bit in MONITOR_BITS]
    body = full_deck(corner, band, vc, stop, square(rising, corner.vdd),
                     window(corner.vdd, first - 1.5e-9, stop + 1e-9),
                     window(corner.vdd, first - 1.5e-9, rising[ZERO_CYCLES] - 1e-9), probes, settled)
    ngspice.progress(f"loop: whole transistor run of {stop * 1e9:.1f} ns, first aligned edge {first * 1e9:.3f} ns")
    _, table = ngspice.run(corner, "loop", body, levels=LEVELS, stop=stop, data="loop.txt")
    loop = Loop(icp=icp, kvco=kvco, n=N, f_ref=F_REF, r=5e3 * corner.res_scale,
                c1=17e-12 * corner.cap_scale, c2=0.57e-12 * corner.cap_scale)
    figures = analyse(table, corner.vdd, first, rising, frequency, loop, corner.folder)
    return figures | {
        "start_error_ppm": abs(frequency / (N * F_REF) - 1) * 1e6,
        "icp_ua": icp * 1e6,
        "kvco_ghz_per_v": kvco / 1e9,
        "band": float(band),
        "vc_v": vc,
    }


def analyse(table, vdd, first, rising, frequency, loop, folder):
    """Figures of the whole transistor run: count, correction, model agreement, monitor and power."""
    cycles = rising.size
    t = table["time"]
    half = vdd / 2
    reference_edges = crossings(t, table["v(xip.ref)"], half)
    reference_edges = reference_edges[reference_edges > first - T_REF / 2][:cycles]
    divided_edges = crossings(t, table["v(div_clk)"], half)
    ph0_edges = crossings(t, table["v(xip.ph0)"], half)
    if reference_edges.size != cycles:
        raise ngspice.SimulationError(f"expected {cycles} reference edges, found {reference_edges.size}")

    # Count ring cycles in each divided-clock period
    counts = cycles_per_period(ph0_edges, divided_edges[divided_edges > first - T_REF / 2])
    ngspice.progress(f"loop: ring cycles per divided period {list(counts)}")

    # Phase error at the detector inputs, against the model from the same start
    errors = phase_errors(reference_edges, divided_edges)
    after_step = errors[ZERO_CYCLES:]
    predicted = phase_response(loop, errors[0], cycles, residue=frequency - N * F_REF, steps={ZERO_CYCLES: STEP})
    ngspice.progress("loop: phase error by cycle (ps) " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    ngspice.progress("loop: model phase error (ps) " + " ".join(f"{value * 1e12:.1f}" for value in predicted))
    np.savetxt(folder / "response.csv", np.column_stack([np.arange(cycles), errors, predicted]),
               delimiter=",", header="cycle,run_s,model_s", comments="", fmt="%.6g")

    # Monitor readings in the middle of each reference cycle
    readings = []
    for edge in reference_edges:
        index = np.searchsorted(t, edge + T_REF / 2)
        if index >= t.size:
            raise ngspice.SimulationError("the run ends before the last monitor reading")
        readings.append(decode([int(table[f"v({bit})"][index] > half) for bit in MONITOR_BITS]))
    zero_code = readings[ZERO_CYCLES - 1]
    monitor_errors = []
    for edge, reading in zip(reference_edges[ZERO_CYCLES:], readings[ZERO_CYCLES:]):
        previous = ph0_edges[ph0_edges <= edge]
        if previous.size == 0:
            raise ngspice.SimulationError("no ph0 edge before a reference edge")
        monitor_errors.append(error_lsb(subtract_zero(reading, zero_code), edge - previous[-1], frequency))
    ngspice.progress(f"loop: raw monitor readings {readings}, zero reading {zero_code}")
    ngspice.progress("loop: monitor error by cycle (LSB) " + " ".join(f"{value:+.2f}" for value in monitor_errors))

    # Supply power over the cycles after the step
    inside = (t >= rising[ZERO_CYCLES]) & (t <= rising[-1])
    power = -np.trapezoid(table["i(vdd)"][inside], t[inside]) / (t[inside][-1] - t[inside][0]) * vdd

    return {
        "count_error": float(count_error(counts, N)),
        "correction_ps": correction(after_step) * 1e12,
        "agreement_pct": agreement(predicted[ZERO_CYCLES:], after_step, STEP),
        "power_mw": power * 1e3,
        "monitor_error_lsb": float(np.max(np.abs(monitor_errors))),
        "start_phase_ps": errors[0] * 1e12,
        "monitor_zero_code": float(zero_code),
    }
