"""Interpolator and arbiter bench"""
import numpy as np

from clamon import monitor, ngspice
from clamon.calibration import load_from_logic
from clamon.corner import output_frequency
from clamon.measure import crossings

REF_EDGE = 18e-12
DELAYS_LSB = (3.3, 10.1, 17.6, 29.2)
STEP_PERIOD = 3

# Largest time step, a fifth of an LSB and at most 2 ps. The step error of the fine steps follows the step
# over the period, and 2 ps moved them by 0.002 at 2.5 GHz but by 0.007 at 5 GHz. A quarter LSB at
# 2.5 GHz (3.1 ps) stopped with a step collapse.
STEPS_PER_LSB = 5
LONGEST_STEP = 2e-12

# Step of the rerun after a step collapse. At ff and -40 C, 2.5 and 4.0 GHz, the step collapsed on node ph0
# at the first phase edges with 2 ps and 1.56 ps, with pulse or B sources, and ran through at 1 ps.
FALLBACK_STEP = 1e-12


def pwl(points):
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def schedule(f_out):
    """Reference edges: one zero-mode cycle, then one cycle for each known delay."""
    period = 1 / f_out
    lsb = period / monitor.PHASES
    start = 0.3e-9
    slots = []

    # Keep the reference low for most of a period before each edge, because the replica bus edge
    # in refpath takes most of a period at ss and a shorter low time is swallowed there.
    t = start + (STEP_PERIOD + 1) * period
    slots.append(("zero", t + 0.1 * period, t + 4.5 * period, t + 4.5 * period))
    t += 5.0 * period
    for delay in DELAYS_LSB:
        edge = t + delay * lsb
        slots.append((delay, edge, edge + 1.2 * period, t + 3.0 * period - 10e-12))
        t += 3.0 * period
    return start, slots, t


def deck(corner, f_out, load, step=None):
    period = 1 / f_out
    rise = monitor.EDGE_SHARE * period / 0.8
    start, slots, stop = schedule(f_out)
    if step is None:
        step = min(LONGEST_STEP, period / monitor.PHASES / STEPS_PER_LSB)
    vdd = corner.vdd
    lines = ["Vdd vdd 0 {vdd}"]

    # Ring phases, 50% rising crossing of ph(i) at start + i T/8
    # B sources draw the trapezoids, because each corner of a pulse source is a breakpoint after which
    # ngspice cuts the step tenfold, and those corners added a fifth to the time points at 2 ps.
    lines.append(f".func phase_wave(x) {{trapezoid(x - {period:.6g} * floor(x / {period:.6g}))}}")
    lines.append(f".func trapezoid(x) {{x < {rise:.6g} ? x / {rise:.6g} : (x < {period / 2:.6g} ? 1 : "
                 f"(x < {period / 2 + rise:.6g} ? 1 - (x - {period / 2:.6g}) / {rise:.6g} : 0))}}")
    for i in range(8):
        delay = start + i * period / 8 - rise / 2
        lines.append(f"Bph{i} phs{i} 0 V = {vdd} * (time < {delay:.6g} ? 0 : phase_wave(time - {delay:.6g}))")
        lines.append(f"Rph{i} phs{i} ph{i} 1k")

    # Reference through an inverter like the reference buffer
    ref_points, zero_points = [(0, vdd)], [(0, 0)]
    for kind, edge, fall, _ in slots:
        ref_points += [(edge - REF_EDGE / 2, vdd), (edge + REF_EDGE / 2, 0),
                       (fall - REF_EDGE / 2, 0), (fall + REF_EDGE / 2, vdd)]
        if kind == "zero":
            zero_points += [(edge - 0.1 * period, 0), (edge - 0.1 * period + REF_EDGE, vdd),
                            (fall + 2 * REF_EDGE, vdd), (fall + 3 * REF_EDGE, 0)]
    lines.append(f"Vrs rs 0 PWL({pwl(ref_points)})")
    lines.append("Rrs rs refin 1k")
    lines.append("Nrp ref refin vdd vdd pmos_rvt l=20n nfin=4")
    lines.append("Nrn ref refin 0 0 nmos_rvt l=20n nfin=4")
    lines.append("Cref ref 0 {cwire}")
    lines.append(f"Vzs zs 0 PWL({pwl(zero_points)})")
    lines.append("Rzs zs zero 1k")

    # Load setting from the logic
    for bit in range(monitor.LOAD_BITS):
        level = vdd if (load >> bit) & 1 else 0
        lines.append(f"Vld{bit} lds{bit} 0 {level}")
        lines.append(f"Rld{bit} lds{bit} ld{bit} 1k")

    # Monitor, each output loaded by a logic input
    outputs = " ".join(f"m{k}" for k in range(monitor.PHASES))
    lines.append(f"Xmon ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref zero ld0 ld1 ld2 ld3 {outputs} vdd 0 monitor")
    for k in range(monitor.PHASES):
        lines.append(f"Nlp{k} mb{k} m{k} vdd vdd pmos_rvt l=20n nfin=1")
        lines.append(f"Nln{k} mb{k} m{k} 0 0 nmos_rvt l=20n nfin=1")

    vectors = ["v(ref)", "v(ph0)", "v(xmon.aclk)"]
    vectors += [f"v(xmon.p{k})" for k in range(monitor.PHASES)]
    vectors += [f"v(m{k})" for k in range(monitor.PHASES)]

    # Start from zero with uic, because the arbiter latches and the dynamic flip-flops leave the
    # operating point undetermined; the phases run four periods before anything is read.
    lines += [
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
        "wrdata interp.dat " + " ".join(vectors),
        ".endc",
    ]
    return "\n".join(lines), start, slots, stop


def simulate(corner, f_out, load):
    """Waveforms of the interp deck, rerun once at the fallback step if the step collapses."""
    body, start, slots, stop = deck(corner, f_out, load)
    try:
        _, table = ngspice.run(corner, "interp", body, levels=("monitor",), stop=stop, data="interp.dat")
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        ngspice.progress(f"interp: step collapse, rerun at {FALLBACK_STEP * 1e12:g} ps")
        body, start, slots, stop = deck(corner, f_out, load, FALLBACK_STEP)
        _, table = ngspice.run(corner, "interp", body, levels=("monitor",), stop=stop, data="interp.dat")
    return table, start, slots


def unclocked_slots(time, clock, level, slots):
    """Slots whose arbiter clock does not rise exactly once between the reference edge and the read."""
    rises = crossings(time, clock, level)
    wrong = []
    for kind, edge, _, read in slots:
        count = int(np.count_nonzero((rises > edge) & (rises < read)))
        if count != 1:
            wrong.append((kind, count))
    return wrong


def write_steps(path, instants, steps):
    """Table of each code's decision instant in the idle period and its step over 1/(32 f_out)."""
    rows = np.column_stack([np.arange(monitor.PHASES), np.asarray(instants) * 1e12, steps])
    np.savetxt(path, rows, delimiter=",", header="code,instant_ps,step_ratio", comments="", fmt="%.6g")


def run(corner):
    f_out = output_frequency()
    period = 1 / f_out
    n, band, load = load_from_logic(corner, f_out)
    ngspice.progress(f"interp: {corner.name}, {f_out / 1e9:g} GHz, N {n}, band {band}, load setting {load}")

    table, start, slots = simulate(corner, f_out, load)
    time = table["time"]
    half = corner.vdd / 2

    # Decision instants and fine steps in an idle period
    window = start + STEP_PERIOD * period - period / 2
    phase = [table[f"v(xmon.p{k})"] for k in range(monitor.PHASES)]
    differences = [phase[k] - phase[k + 16] for k in range(16)]
    instants = monitor.decision_instants(time, differences, window, f_out)
    steps = monitor.fine_steps(instants, f_out)
    ngspice.progress("interp: steps " + " ".join(f"{s:.2f}" for s in steps))

    # Keep the steps of every code for the fine-step plot
    write_steps(corner.folder / "steps.csv", instants, steps)

    # Edge at the arbiter inputs
    edges = [monitor.crossing_slew(time, differences[k % 16], window + instants[k], corner.vdd)
             for k in range(monitor.PHASES)]
    slew = float(np.mean(edges))

    # Check one arbiter clock in every slot
    # A slot without one leaves the arbiters holding an earlier decision, which decodes as a plausible
    # but wrong code, as a zero-mode pulse lost on a slow replica bus does.
    wrong = unclocked_slots(time, table["v(xmon.aclk)"], half, slots)
    if wrong:
        raise SystemExit("interp: arbiter clock count wrong in slot " + ", ".join(f"{kind} ({count} rises)" for kind, count in wrong))

    # Arbiter readings
    ref_edges = crossings(time, table["v(ref)"], half)
    ph0_edges = crossings(time, table["v(ph0)"], half)
    zero = None
    errors = []
    for kind, edge, _, read in slots:
        index = np.searchsorted(time, read)
        bits = [int(table[f"v(m{k})"][index] > half) for k in range(monitor.PHASES)]
        code = monitor.decode(bits)
        if kind == "zero":
            zero = code
            ngspice.progress(f"interp: zero code {code}")
            continue
        measured = ref_edges[np.argmin(abs(ref_edges - edge))]
        earlier = ph0_edges[ph0_edges <= measured]
        delay = measured - earlier[-1]
        reading = monitor.subtract_zero(code, zero)
        error = monitor.error_lsb(reading, delay, f_out)
        ngspice.progress(f"interp: delay {delay * 32 * f_out:.2f} LSB, code {code}, reading {reading}, "
                         f"error {error:+.2f} LSB")
        errors.append(abs(error))

    return {
        "step_min_ratio": float(steps.min()),
        "step_max_ratio": float(steps.max()),
        "slew_ps": slew * 1e12,
        "ld": float(load),
        "band": float(band),
        "code_error_lsb": float(max(errors)),
    }
