"""Interpolator mismatch bench"""
import numpy as np

from clamon import ROOT, mismatch, monitor, ngspice
from clamon.calibration import load_from_logic
from clamon.corner import output_frequency

CORNER = "ss"
SEEDS = range(1, 21)
EDGE_CELLS = ("phbuf", "interp", "refpath")
ARBITER_CELLS = ("arbiter",)
EDGE_DECK = ROOT / "benches" / "interp_edges.spice"
OFFSET_DECK = ROOT / "benches" / "interp_offsets.spice"

# Arbiter j senses p(j) against p(j + 16); its output m is bit j of the code and its output mb bit j + 16
ARBITERS = [(k, k + 16) for k in range(monitor.PHASES // 2)]

# Five bisection steps from +-125 mV close each offset within 4 mV, on the same grid of trial inputs as
# six steps from +-250 mV. An offset that reads on one side at every step may lie past the bracket, so
# it fails the run rather than being clamped.
BRACKET = 0.125
BISECTIONS = 5

OFFSET_STEP = 2e-12

# Periods after the first edges before the one that is read, because the monitor takes about three
# periods to reach its running state from a zero start (a bus capacitor whose switch is off floats).
# Two periods left one seed with a double crossing and moved the DNL of another by 0.08 LSB.
SETTLE = 3
READS = (150e-12, 315e-12)

# Largest step of the edge deck, a quarter LSB, which moved no crossing by more than 0.07 ps against an eighth
STEPS_PER_LSB = 4


def edges(corner, seed, f_out, load):
    """Interpolated phases over one settled period of a run with offsets on the edge cells."""
    period = 1 / f_out
    rise = monitor.EDGE_SHARE * period / 0.8
    start = rise / 2 + 20e-12
    # Round the end time as the deck writes it, so the end-of-run check holds at any f_out
    stop = float(f"{start + (SETTLE + 1.25) * period:.6g}")
    values = {
        "SUPPLY": corner.vdd, "PERIOD": f"{period:.6g}", "RISE": f"{rise:.6g}", "START": f"{start:.6g}",
        **{f"LOAD{bit}": corner.vdd if (load >> bit) & 1 else 0 for bit in range(monitor.LOAD_BITS)},
        "STEP": f"{period / monitor.PHASES / STEPS_PER_LSB:.4g}", "STOP": f"{stop:.6g}", "DATA": "edges.dat",
    }
    body = ngspice.fill(EDGE_DECK, values)
    _, table = ngspice.run(corner, f"edges_{seed}", body, levels=("monitor",), stop=stop, data="edges.dat",
                           seed=seed)
    return table, start + SETTLE * period


def crossings_of(table, window, period):
    """Zero crossings of each arbiter's input difference and their common levels, rising then falling."""
    time = table["time"]
    found = []
    for a, b in ARBITERS:
        plus, minus = table[f"v(xmon.p{a})"], table[f"v(xmon.p{b})"]
        pair = []
        for rising in (True, False):
            instant = window + monitor.crossing_in_period(time, plus - minus, 0.0, window, period, rising)
            level = (np.interp(instant, time, plus) + np.interp(instant, time, minus)) / 2
            pair.append((instant, level))
        found.append(pair)
    return found


def search(decide, count):
    """Offsets of count decisions by bisection, decide(step, trials) giving the readings at each step."""
    low = np.full(count, -BRACKET)
    high = np.full(count, BRACKET)
    for step in range(BISECTIONS):
        low, high = monitor.bisect(low, high, decide(step, (low + high) / 2))
    beyond = np.flatnonzero((low <= -BRACKET) | (high >= BRACKET))
    if beyond.size:
        raise ValueError(f"offsets of decisions {beyond.tolist()} may lie past +-{BRACKET * 1e3:g} mV")
    return (low + high) / 2


def offsets(corner, seed, levels):
    """Differential input at which each arbiter turns, at its turn-on and its turn-off common level."""
    count = len(ARBITERS)

    def decide(step, middle):
        lines = []
        for j in range(count):
            lines.append(f".param on_cm{j}={levels[j][0]:.5f} on_diff{j}={middle[j]:.5f} "
                         f"off_cm{j}={levels[j][1]:.5f} off_diff{j}={middle[count + j]:.5f}")
        values = {"SUPPLY": corner.vdd, "LEVELS": "\n".join(lines), "STEP": f"{OFFSET_STEP:.3g}",
                  "DATA": "offsets.dat"}
        body = ngspice.fill(OFFSET_DECK, values)
        _, table = ngspice.run(corner, f"offsets_{seed}_{step}", body, stop=READS[-1], data="offsets.dat",
                               seed=seed)
        above = []
        for read in READS:
            above += [np.interp(read, table["time"], table[f"v(m{j})"]) > corner.vdd / 2 for j in range(count)]
        return np.array(above)

    try:
        middle = search(decide, 2 * count)
    except ValueError as error:
        raise SystemExit(f"interp_mismatch: seed {seed}: {error}") from None
    return middle[:count], middle[count:]


def transfer(table, found, window, period, on_levels, off_levels):
    """Turn-on and turn-off instant of each output bit, each arbiter deciding at its own levels.

    Bit j turns on where p(j) - p(j + 16) rises through the arbiter's turn-on level and off where it
    falls through its turn-off level, and bit j + 16 is its complement. Each instant is the crossing
    nearest the zero crossing, taken modulo the period, so one just past the window's end is still found.
    """
    time = table["time"]
    half = monitor.PHASES // 2
    on = np.empty(monitor.PHASES)
    off = np.empty(monitor.PHASES)
    for j, ((a, b), pair) in enumerate(zip(ARBITERS, found)):
        difference = table[f"v(xmon.p{a})"] - table[f"v(xmon.p{b})"]
        (rise, _), (fall, _) = pair
        on[j] = off[j + half] = monitor.crossing_near(time, difference, on_levels[j], rise, period / 4, True)
        off[j] = on[j + half] = monitor.crossing_near(time, difference, off_levels[j], fall, period / 4, False)
    return np.mod(on - window, period), np.mod(off - window, period)


def slew(table, found, vdd):
    """Mean 10-90% time at the arbiter inputs, from the slope where each arbiter decides."""
    time = table["time"]
    durations = []
    for (a, b), pair in zip(ARBITERS, found):
        difference = table[f"v(xmon.p{a})"] - table[f"v(xmon.p{b})"]
        durations += [monitor.crossing_slew(time, difference, instant, vdd) for instant, _ in pair]
    return float(np.mean(durations))


def run(corner):
    f_out = output_frequency()
    if corner.name != CORNER:
        raise SystemExit(f"interp_mismatch: the DNL rows are held at {CORNER} only, not at {corner.name}")
    period = 1 / f_out
    n, band, load = load_from_logic(corner, f_out)
    ngspice.progress(f"interp_mismatch: {corner.name}, {f_out / 1e9:g} GHz, N {n}, band {band}, load setting {load}, "
                     f"seeds {SEEDS[0]} to {SEEDS[-1]}")

    # Offsets on the edge cells in one netlist and on the arbiters in another
    edge_corner, counts = mismatch.seeded(corner, SEEDS[0], EDGE_CELLS, name="edges")
    arbiter_corner, arbiter_counts = mismatch.seeded(corner, SEEDS[0], ARBITER_CELLS, name="arbiters")
    counts = {cell: counts[cell] for cell in EDGE_CELLS}
    counts.update({cell: arbiter_counts[cell] for cell in ARBITER_CELLS})
    ngspice.progress("interp_mismatch: devices with offsets " +
                     " ".join(f"{cell} {counts[cell]}" for cell in EDGE_CELLS + ARBITER_CELLS))

    dnl_worst, inl_worst, alone_worst, slews, missing = 0.0, 0.0, 0.0, [], 0
    for seed in SEEDS:
        table, window = edges(edge_corner, seed, f_out, load)

        # Decision instants at the inputs alone, then with each arbiter's offsets
        found = crossings_of(table, window, period)
        slews.append(slew(table, found, corner.vdd))
        zeros = np.zeros(len(ARBITERS))
        alone_widths, _ = monitor.code_widths(*transfer(table, found, window, period, zeros, zeros), period)
        alone = monitor.linearity(alone_widths)[0]
        levels = [(pair[0][1], pair[1][1]) for pair in found]
        on_offsets, off_offsets = offsets(arbiter_corner, seed, levels)
        on, off = transfer(table, found, window, period, on_offsets, off_offsets)
        widths, garbled = monitor.code_widths(on, off, period)
        dnl, inl = monitor.linearity(widths)

        worst_dnl, code = monitor.worst(dnl)
        worst_inl, inl_code = monitor.worst(inl)
        worst_alone, _ = monitor.worst(alone)
        missing += int(np.sum(widths == 0))
        ngspice.progress(f"interp_mismatch: seed {seed}: DNL {worst_dnl:+.3f} LSB at code {code}, "
                         f"INL {worst_inl:+.3f} LSB at code {inl_code}, inputs alone {worst_alone:+.3f} LSB, "
                         f"offsets {1e3 * np.std(np.concatenate([on_offsets, off_offsets])):.1f} mV rms, "
                         f"slew {slews[-1] * 1e12:.1f} ps, undecoded {garbled:.3f} LSB")
        ngspice.progress("interp_mismatch: seed {}: steps {}".format(seed, " ".join(f"{w:.2f}" for w in widths)))
        dnl_worst = max(dnl_worst, abs(worst_dnl))
        inl_worst = max(inl_worst, abs(worst_inl))
        alone_worst = max(alone_worst, abs(worst_alone))

    ngspice.progress(f"interp_mismatch: slew at the arbiter inputs {np.mean(slews) * 1e12:.1f} ps mean, "
                     f"{1e12 * min(slews):.1f} to {1e12 * max(slews):.1f} ps, "
                     f"{np.mean(slews) * 8 * f_out:.2f} phase spacings")
    return {
        "dnl_lsb": dnl_worst,
        "inl_lsb": inl_worst,
        "dnl_inputs_lsb": alone_worst,
        "missing_codes": float(missing),
        "slew_ps": float(np.mean(slews)) * 1e12,
        "ld": float(load),
    }
