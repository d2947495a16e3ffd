"""Whole-loop transistor run"""
import numpy as np

from clamon import ROOT, bias, ngspice
from clamon.bands import calibrate
from clamon.blocks import EDGE, bits, edge_frequency, first_steady_edge, pump_state, window
from clamon.count import count_error, cycles_per_period
from clamon.measure import crossings
from clamon.model import Loop, agreement, phase_response
from clamon.monitor import LOAD_BITS, decode, error_lsb, load_setting, subtract_zero
from clamon.response import correction
from clamon.settle import phase_errors

N = 20
F_REF = 250e6
T_REF = 1 / F_REF
STEP = 100e-12
# Take the zero as the logic does after lock: the loop closed at N f_ref, the zero pin high, and the last
# zero-mode word stored. The logic holds the pin for 8 cycles to cover its register latency. The bench
# drives the pin directly and stores the second word, because the first can still read one code off
# while the monitor settles from the run's start.
ZERO_CYCLES = 2
STEP_CYCLES = 10
START_TOLERANCE = 2.5e-4
START_PHASE_LIMIT = 25e-12
SEARCH_RUNS = 6
CHECK_RUNS = 3
SEARCH_STOP = 2.5e-9
SEARCH_SETTLE = 0.8e-9
CHECK_STOP = 3e-9
CHECK_SETTLE = 1e-9
ENABLE_LEAD = 1.5e-9
# The arbiters settle within 0.45 ns of a reference edge (tt, ss and ff), so a reading a quarter cycle
# later has time to spare and the run can end 1 ns sooner than with a reading at mid-cycle.
READ_DELAY = T_REF / 4
LEVELS = ("ring", "divider", "monitor", "clamon")
SEARCH_DECK = ROOT / "benches" / "loop_search.spice"
WHOLE_DECK = ROOT / "benches" / "loop.spice"
MONITOR_BITS = [f"m{index}" for index in range(32)]

# Maximum steps in steps a ring cycle at N x 250 MHz: the reduced deck at 50, then 100 (2 ps), and the
# whole IP at 50, then 66 and 80
# The ring frequency moves with the step, so the check runs and the main run share one step for the start
# to hold within START_TOLERANCE. At 40 steps a cycle the monitor's zero at ss read one code off those at
# 50, 66 and 80. At ff the ring collapsed at 40 steps a cycle on either deck and at 50 on the reduced
# deck, so a bench whose reduced deck collapsed starts the whole IP at 66.
REDUCED_STEPS = (50, 100)
WHOLE_STEPS = (50, 66, 80)

# Ring slowdown against 100 steps a cycle, and the whole IP against the reduced deck at one step
# The search aims above N f_ref by the whole IP's slowdown at its step less the reduced deck's at its own,
# plus LOAD_OFFSET. The whole IP at 66 ran 0.06 to 0.11% and at 80 0.05 to 0.07% slower than the reduced
# deck at 100 (tt, ss, ff). The reduced deck at 40 ran 0.23 and 0.29% slower than at 100, and the whole
# IP 0.016 and 0.026% slower than it at 40 (tt, ss). The value at 50 is scaled from 40 by the square of
# the step, and the first checks at 50 then started 37 and 96 ppm slow (tt, ss).
SLOWDOWN = {50: 1.5e-3, 66: 6e-4, 80: 3.5e-4, 100: 0.0}
LOAD_OFFSET = 2e-4

# Divider start state, nodes high (all other divider nodes start low)
# These are the levels of a running divider at N = 20, read from a reduced-deck run at tt with the clock
# low, eight clock cycles before its output rises, and rounded to the rails. Starting there gives the
# first divided edge 1.6 to 2 ns into a run, with no glitch at t = 0.
DIVIDER_HIGH = """f2 f4 m1_b m2_b m3_b m4 mod3 xlogic.clk_b
xcell1.a xcell1.a6 xcell1.b1 xcell1.b2 xcell1.xb xcell1.ya xcell1.yb xcell1.ym
xcell2.a1 xcell2.a2 xcell2.a5 xcell2.b xcell2.b3 xcell2.xa xcell2.ya xcell2.yb xcell2.ym
xcell3.a xcell3.a1 xcell3.a2 xcell3.b1 xcell3.m1 xcell3.m2 xcell3.yb xcell3.ym
xcell4.a1 xcell4.a2 xcell4.a5 xcell4.b xcell4.b3 xcell4.m1 xcell4.m4 xcell4.xa xcell4.ya xcell4.yb
xcell4.ym""".split()
DIVIDER_LOW = """clk1 f1 f3 m1 m2 m3 m4_b mod3_b xlogic.e1 xlogic.n4_b
xcell1.a1 xcell1.a2 xcell1.a3 xcell1.a4 xcell1.a5 xcell1.b xcell1.b3 xcell1.m1 xcell1.m2 xcell1.m3
xcell1.m4 xcell1.xa xcell1.xm
xcell2.a xcell2.a3 xcell2.a4 xcell2.a6 xcell2.b1 xcell2.b2 xcell2.m1 xcell2.m2 xcell2.m3 xcell2.m4
xcell2.xb xcell2.xm
xcell3.a3 xcell3.a4 xcell3.a5 xcell3.a6 xcell3.b xcell3.b2 xcell3.b3 xcell3.m3 xcell3.m4 xcell3.xa
xcell3.xb xcell3.xm xcell3.ya
xcell4.a xcell4.a3 xcell4.a4 xcell4.a6 xcell4.b1 xcell4.b2 xcell4.m2 xcell4.m3 xcell4.xb xcell4.xm""".split()


def band_bits(band):
    """Thermometer enables c1..c15: band b connects every element above b."""
    return [1 if element > band else 0 for element in range(1, 16)]


def ring_levels(corner, band):
    """Levels of the band enables, divider ratio and monitor load, which the reduced deck takes too."""
    load = load_setting(band, N)
    levels = {f"LD{bit}": (load >> bit) & 1 for bit in range(LOAD_BITS)}
    levels |= {f"N{index}": bit for index, bit in enumerate(bits(N, 5))}
    levels |= {f"C{index + 1}": bit for index, bit in enumerate(band_bits(band))}
    return {name: f"{corner.vdd * level:.6g}" for name, level in levels.items()}


def static_levels(corner, band, trim):
    """Levels of the logic's static outputs after calibration."""
    levels = {"EN": 1, "SEL0": 0, "SEL1": 0} | {f"T{index}": bit for index, bit in enumerate(bits(trim, 4))}
    return ring_levels(corner, band) | {name: f"{corner.vdd * level:.6g}" for name, level in levels.items()}


def divider_start(vdd, prefix):
    """.ic lines that start the divider in its known state."""
    conditions = [f"v({prefix}{node})={vdd:.6g}" for node in DIVIDER_HIGH]
    conditions += [f"v({prefix}{node})=0" for node in DIVIDER_LOW]
    return "\n".join(".ic " + " ".join(conditions[index:index + 6]) for index in range(0, len(conditions), 6))


def step_time(steps):
    """Maximum step that takes the given number of steps a ring cycle at N f_ref."""
    return 1 / (steps * N * F_REF)


def search_offset(reduced, whole):
    """Share by which the whole IP at one step runs slower than the reduced deck at another."""
    return LOAD_OFFSET + SLOWDOWN[whole] - SLOWDOWN[reduced]


def collapsed(error):
    return "timestep too small" in str(error).lower()


def transient(stop, probes, step):
    return {"STEP": f"{step:.6g}", "STOP": f"{stop:.6e}", "PROBES": " ".join(probes)}


def square(rising, vdd):
    """PWL of a 50% square wave with real edges, rising at the given times."""
    points = ["0 0"]
    for edge in rising:
        for instant, level in ((edge, 0), (edge + EDGE, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + EDGE, 0)):
            points.append(f"{instant:.6e} {level}")
    return "pwl(" + " ".join(points) + ")"


def search_deck(corner, band, vc, stop, steps):
    values = ring_levels(corner, band)
    values |= {"VC": f"{vc:.6f}", "VDD": f"{corner.vdd:.6g}", "START": divider_start(corner.vdd, "xdivider.")}
    return ngspice.fill(SEARCH_DECK, values | transient(stop, ["v(ph0)"], step_time(steps)))


def whole_deck(corner, band, trim, vc, stop, step, reference, pfd_en, zero, probes, settled):
    values = static_levels(corner, band, trim)
    values |= {"VC": f"{vc:.6f}", "VDD": f"{corner.vdd:.6g}", "REFERENCE": reference, "PFD_EN": pfd_en,
               "ZERO": zero, "START": divider_start(corner.vdd, "xip.xdivider."), "SETTLED": settled}
    return ngspice.fill(WHOLE_DECK, values | transient(stop, probes, step))


def ring_frequency(time, ph0, vdd, settle):
    edges = crossings(time, ph0, vdd / 2)
    edges = edges[edges > settle]
    if edges.size < 5:
        raise ngspice.SimulationError(f"the ring made {edges.size} edges after {settle * 1e9:.1f} ns")
    return edge_frequency(edges)


def reduced_frequency(corner, band, vc, name, steps):
    body = search_deck(corner, band, vc, SEARCH_STOP, steps)
    _, table = ngspice.run(corner, name, body, levels=("ring", "divider"), stop=SEARCH_STOP, data="loop.txt")
    return ring_frequency(table["time"], table["v(ph0)"], corner.vdd, SEARCH_SETTLE)


def check_run(corner, band, trim, vc, step, name, settled):
    """Whole IP with the detector held off: ring frequency, first divided edge, reference buffer delay."""
    reference = square(np.arange(1e-9, CHECK_STOP, T_REF), corner.vdd)
    body = whole_deck(corner, band, trim, vc, CHECK_STOP, step, reference, 0, 0,
                      ["v(xip.ph0)", "v(div_clk)", "v(xip.ref)", "v(ref_in)"], settled)
    _, table = ngspice.run(corner, name, body, levels=LEVELS, stop=CHECK_STOP, data="loop.txt")
    t = table["time"]
    frequency = ring_frequency(t, table["v(xip.ph0)"], corner.vdd, CHECK_SETTLE)
    divided = crossings(t, table["v(div_clk)"], corner.vdd / 2)
    divided = divided[divided > 0.5e-9]
    driven = crossings(t, table["v(ref_in)"], corner.vdd / 2)
    buffered = crossings(t, table["v(xip.ref)"], corner.vdd / 2)
    count = min(driven.size, buffered.size)
    if count == 0:
        raise ngspice.SimulationError(f"{name}: no reference edge")
    if divided.size == 0:
        raise ngspice.SimulationError(f"{name}: no divided edge from the known divider start")
    return frequency, float(divided[0]), float(np.median(buffered[:count] - driven[:count]))


def secant(points, target, vdd):
    """Next control voltage from the two points closest to the target frequency."""
    if len(points) == 1:
        vc, frequency = points[0]
        return vc + (0.04 if frequency < target else -0.04)
    (v0, f0), (v1, f1) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    if f1 == f0:
        raise ngspice.SimulationError("the ring frequency does not move with vc")
    return float(np.clip(v0 + (target - f0) * (v1 - v0) / (f1 - f0), 0.1, vdd - 0.1))


def search_control(corner, band, points, steps, whole):
    """Control voltage and ring gain from the reduced deck, searched from the band's (vc, f) at the presets.

    The search aims above the target by the offset of the whole IP at its first step, whole.
    """
    target = N * F_REF * (1 + search_offset(steps, whole))
    points = list(points)
    vc = secant(points, target, corner.vdd)
    for attempt in range(SEARCH_RUNS):
        frequency = reduced_frequency(corner, band, vc, f"search{attempt}_{steps}", steps)
        points.append((vc, frequency))
        ngspice.progress(f"loop: search vc {vc:.5f} V, {frequency / 1e9:.5f} GHz")
        if abs(frequency / target - 1) < START_TOLERANCE / 4:
            break
        vc = secant(points, target, corner.vdd)
    (v0, f0), (v1, f1) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    return vc, (f1 - f0) / (v1 - v0)


def start_control(corner, band, trim, vc, kvco, step, suffix):
    """Correct vc on the whole IP until it starts within tolerance.

    The first correction uses the reduced deck's gain, and later ones the secant of the whole-IP runs.
    """
    target = N * F_REF
    checks = []
    for attempt in range(CHECK_RUNS):
        icp, settled = pump_state(corner, vc, trim)
        frequency, first, buffer_delay = check_run(corner, band, trim, vc, step, f"check{attempt}{suffix}", settled)
        checks.append((vc, frequency))
        error = frequency / target - 1
        ngspice.progress(f"loop: whole IP at vc {vc:.5f} V, {frequency / 1e9:.5f} GHz ({error * 1e6:+.0f} ppm), "
                         f"first divided edge {first * 1e9:.4f} ns")
        if abs(error) < START_TOLERANCE:
            return vc, icp, settled, frequency, first, buffer_delay
        vc = vc - (frequency - target) / kvco if len(checks) == 1 else secant(checks, target, corner.vdd)
    raise ngspice.SimulationError(f"the whole IP did not start within {START_TOLERANCE * 1e6:.0f} ppm")


def calibration(corner, levels, steps):
    """Band and trim code of the calibration logic at N, from the reduced deck at the corner's presets."""
    found = calibrate(lambda band, preset: reduced_frequency(corner, band, levels[preset],
                                                             f"band{band}_{preset}_{steps}", steps), N)
    ngspice.progress(f"loop: band {found.band} ({found.f_mid / 1e9:.5f} GHz at V_mid), {found.f_low / 1e9:.5f} and "
                     f"{found.f_high / 1e9:.5f} GHz at V_lo and V_hi, trim {found.code}")
    points = [(levels["v_lo"], found.f_low), (levels["v_mid"], found.f_mid), (levels["v_hi"], found.f_high)]
    return found.band, found.code, points


def run(corner):
    levels = bias.levels(corner)
    ngspice.progress(f"loop: presets {levels['v_lo']:.4f}, {levels['v_mid']:.4f} and {levels['v_hi']:.4f} V")

    # Calibrate and search at one step, both again at the finer step if a reduced run collapses
    for reduced in REDUCED_STEPS:
        wholes = WHOLE_STEPS if reduced == REDUCED_STEPS[0] else WHOLE_STEPS[1:]
        try:
            band, trim, points = calibration(corner, levels, reduced)
            vc, kvco = search_control(corner, band, points, reduced, wholes[0])
            break
        except ngspice.SimulationError as error:
            if not collapsed(error) or reduced == REDUCED_STEPS[-1]:
                raise
            ngspice.progress(f"loop: reduced deck collapsed at {reduced} steps a cycle, calibration and search "
                             f"again at {REDUCED_STEPS[-1]}")

    # Run the checks and the main run at one step, all again at the finer step if one collapses
    # A finer step runs the whole IP faster, so its first check starts lower on the reduced deck's gain.
    for index, whole in enumerate(wholes):
        shift = search_offset(reduced, whole) - search_offset(reduced, wholes[0])
        try:
            return whole_runs(corner, band, trim, vc + N * F_REF * shift / kvco, kvco, step_time(whole),
                              "" if index == 0 else f"_{whole}")
        except ngspice.SimulationError as error:
            if not collapsed(error) or index == len(wholes) - 1:
                raise
            ngspice.progress(f"loop: whole IP collapsed at {whole} steps a cycle, checks and main run again at "
                             f"{wholes[index + 1]}")


def whole_runs(corner, band, trim, vc, kvco, step, suffix):
    vc, icp, settled, frequency, divided, buffer_delay = start_control(corner, band, trim, vc, kvco, step, suffix)

    # Align the first reference edge with the check run's first divided edge
    # The main run starts from the same state as the check, so its divided edges match the check's until
    # the detector acts. The detector is enabled ENABLE_LEAD before the first reference edge, so an
    # edge too early for that is moved on by whole periods. The main run itself shows that this edge is
    # steady (the next follows one period later) and where it fell.
    period = N / frequency
    first = divided + np.ceil(max(0.0, ENABLE_LEAD + EDGE - divided) / period) * period
    cycles = ZERO_CYCLES + STEP_CYCLES + 1
    rising = first - buffer_delay + np.arange(cycles) * T_REF
    rising[ZERO_CYCLES:] += STEP
    stop = rising[-1] + READ_DELAY + 0.1e-9
    probes = ["v(xip.ref)", "v(div_clk)", "v(xip.ph0)", "v(xip.vctrl)", "i(vdd)"]
    probes += [f"v({bit})" for bit in MONITOR_BITS]
    body = whole_deck(corner, band, trim, vc, stop, step, square(rising, corner.vdd),
                      window(corner.vdd, first - ENABLE_LEAD, stop + 1e-9),
                      window(corner.vdd, first - ENABLE_LEAD, rising[ZERO_CYCLES] - 1e-9), probes, settled)
    ngspice.progress(f"loop: whole transistor run of {stop * 1e9:.1f} ns, first aligned edge {first * 1e9:.3f} ns")
    _, table = ngspice.run(corner, f"loop{suffix}", body, levels=LEVELS, stop=stop, data="loop.txt")
    loop = Loop(icp=icp, kvco=kvco, n=N, f_ref=F_REF, r=5e3 * corner.res_scale,
                c1=17e-12 * corner.cap_scale, c2=0.57e-12 * corner.cap_scale)
    figures = analyse(table, corner.vdd, first, rising, frequency, loop, corner.folder)
    return figures | {
        "start_error_ppm": abs(frequency / (N * F_REF) - 1) * 1e6,
        "icp_ua": icp * 1e6,
        "kvco_ghz_per_v": kvco / 1e9,
        "band": float(band),
        "trim": float(trim),
        "vc_v": vc,
        "step_ps": step * 1e12,
    }


def monitor_readings(table, edges, vdd):
    """Monitor code READ_DELAY after each reference edge."""
    t = table["time"]
    readings = []
    for edge in edges:
        index = np.searchsorted(t, edge + READ_DELAY)
        if index >= t.size:
            raise ngspice.SimulationError("the run ends before the last monitor reading")
        readings.append(decode([int(table[f"v({bit})"][index] > vdd / 2) for bit in MONITOR_BITS]))
    return readings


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
    try:
        first_steady_edge(divided_edges, N / frequency, first - T_REF / 2)
    except ValueError as error:
        raise ngspice.SimulationError(f"the aligned divided edge is not steady: {error}") from None

    # Count ring cycles in each divided-clock period
    counts = cycles_per_period(ph0_edges, divided_edges[divided_edges > first - T_REF / 2])
    ngspice.progress(f"loop: ring cycles per divided period {list(counts)}")

    # Phase error at the detector inputs, against the model from the same start
    errors = phase_errors(reference_edges, divided_edges)
    if abs(errors[0]) > START_PHASE_LIMIT:
        raise ngspice.SimulationError(f"the run starts {errors[0] * 1e12:.1f} ps out of phase, so the divided edge "
                                      "was not where the check run put it")
    after_step = errors[ZERO_CYCLES:]
    predicted = phase_response(loop, errors[0], cycles, residue=frequency - N * F_REF, steps={ZERO_CYCLES: STEP})
    ngspice.progress("loop: phase error by cycle (ps) " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    ngspice.progress("loop: model phase error (ps) " + " ".join(f"{value * 1e12:.1f}" for value in predicted))
    np.savetxt(folder / "response.csv", np.column_stack([np.arange(cycles), errors, predicted]),
               delimiter=",", header="cycle,run_s,model_s", comments="", fmt="%.6g")

    # Monitor readings a quarter cycle after each reference edge
    readings = monitor_readings(table, reference_edges, vdd)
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
