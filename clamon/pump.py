"""Charge pump and detector measurements"""
from pathlib import Path

import numpy as np

from clamon import ngspice
from clamon.measure import crossings

# Charge against pulse width: the 30 ps point sets each side's linear current
WIDTHS_PS = (30, 100, 200, 300, 500, 750, 1000, 1500, 2000, 2500, 3000)
WIDTH_RECOVERY = 8
WIDTH_PERIOD = 4e-9
WIDTH_HIGH = 0.5e-9
WIDTH_EDGE = 15e-12
WIDTH_RAMP = 0.5e-9
WIDTH_ENABLE = 5e-9
WIDTH_SETTLE = 40e-9
WIDTH_STEP = 1e-12
WIDTH_MAXSTEP = 400e-12
WIDTH_GRID = 5e-12
WIDTH_GRID_BEFORE = 10e-12
WIDTH_GRID_AFTER = 150e-12
WIDTH_GRID_INSIDE = 50e-12
WIDTH_FALL_AFTER = 60e-12
WIDTH_TAIL = 0.1e-9
WIDTH_SETTLED = 0.05
LINEAR_TOLERANCE = 0.1


def _checked(time, *signals):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be a rising 1-D array of two or more points")
    out = []
    for signal in signals:
        signal = np.asarray(signal, float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise ValueError("signal must match time and be finite")
        out.append(signal)
    return time, out


def _window(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    return t, v


def charge(time, current, start, stop):
    """Integral of current over start to stop (C)."""
    time, (current,) = _checked(time, current)
    t, i = _window(time, current, start, stop)
    return float(np.trapezoid(i, t))


def average(time, signal, start, stop):
    """Mean of a signal over start to stop."""
    return charge(time, signal, start, stop) / (stop - start)


def _high_intervals(time, signal, level, start, stop):
    t, v = _window(time, signal, start, stop)
    rises = list(crossings(t, v, level, rising=True))
    falls = list(crossings(t, v, level, rising=False))
    if v[0] > level:
        rises.insert(0, start)
    if v[-1] > level:
        falls.append(stop)
    if len(rises) != len(falls) or any(f < r for r, f in zip(rises, falls)):
        raise ValueError("unpaired edges in window")
    return list(zip(rises, falls))


def overlap(time, up, dn, level, start, stop):
    """Time for which up and dn are both above level within start to stop (s)."""
    time, (up, dn) = _checked(time, up, dn)
    total = 0.0
    for a0, a1 in _high_intervals(time, up, level, start, stop):
        for b0, b1 in _high_intervals(time, dn, level, start, stop):
            total += max(0.0, min(a1, b1) - max(a0, b0))
    return total


def mismatch_pct(up, dn):
    """Largest |up - dn| over their mean across the given points (%)."""
    up = np.asarray(up, float)
    dn = np.asarray(dn, float)
    if up.shape != dn.shape or up.size == 0 or not np.all(np.isfinite(up)) or not np.all(np.isfinite(dn)):
        raise ValueError("up and dn must be equal, finite and not empty")
    if np.any(up + dn <= 0):
        raise ValueError("pump currents must be positive")
    return float(np.max(200 * np.abs(up - dn) / (up + dn)))


def transfer(charges):
    """Detector transfer near zero from net charges keyed by offset in ps (ref leading positive).

    Returns the ratio of the 10 ps span to the 30 ps span (1/3 for a linear detector), and 1.0 when
    every lead adds charge and every lag removes it, growing with the offset, else 0.0.
    """
    needed = (-30, -10, 0, 10, 30)
    missing = [k for k in needed if k not in charges or not np.isfinite(charges[k])]
    if missing:
        raise ValueError(f"no charge for offsets {missing}")
    q = charges
    span30 = q[30] - q[-30]
    if span30 == 0:
        raise ValueError("no charge difference across 30 ps")
    ratio = (q[10] - q[-10]) / span30
    ordered = q[-30] < q[-10] < q[0] < q[10] < q[30]
    return float(ratio), 1.0 if ordered else 0.0


def static_error(q_zero, q_lead, q_lag, offset):
    """Static phase error (s) and the up and down currents (A) from the charges of three cycles.

    q_zero, q_lead and q_lag are the net charges into vctrl over one reference cycle with fb aligned
    to ref, fb late by offset (ref leading) and fb early by offset. The error is the phase, ref leading
    positive, at which the cycle's net charge is zero. The loop settles on the side that cancels q_zero,
    where only one current acts: down for a positive q_zero, up for a negative one. Where the reset
    overlap sets q_zero, that is the smaller current.
    """
    values = np.asarray([q_zero, q_lead, q_lag, offset], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("charges and offset must be finite")
    if not offset > 0:
        raise ValueError(f"offset must be positive, not {offset!r}")
    up = (q_lead - q_zero) / offset
    down = (q_zero - q_lag) / offset
    if not (up > 0 and down > 0):
        raise ValueError(f"charge does not rise with the phase: up {up:.3g} A, down {down:.3g} A")
    acting = down if q_zero > 0 else up
    return float(-q_zero / acting), float(up), float(down)


def extremes(values):
    """Lowest and highest of a non-empty list of finite numbers."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the extremes from")
    return float(values.min()), float(values.max())


def trim_pins(code, high="vdd", low="vss"):
    """Nets on the pump's trim pins for a code, t0 first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 1 <= code <= 15:
        raise ValueError(f"trim code must be 1 to 15, not {code!r}")
    return " ".join(high if code >> bit & 1 else low for bit in range(4))


def cp_instance(name, up, upb, dn, dnb, code, ibias, out, vdd="vdd", vss="vss", high=None):
    """Instance line of the cp cell, its trim pins tied to high (vdd unless given) or vss."""
    return f"X{name} {up} {upb} {dn} {dnb} {trim_pins(code, high or vdd, vss)} {ibias} {out} {vdd} {vss} cp"


def width_offsets():
    """Detector offsets (ps, ref leading positive) of the width run, one a reference cycle.

    Each pulse stands alone, with WIDTH_RECOVERY aligned cycles after it, because a train of long
    pulses drives the dump loop from cycle to cycle (at ff a 1 ns up pulse gave 0 to 160 uA). A down
    and an up pulse of each width follow each other, so that vctrl returns near its start, and every
    fb edge follows the one before.
    """
    offsets = [0, 0]
    for width in WIDTHS_PS:
        for sign in (-1, 1):
            offsets += [sign * width] + [0] * WIDTH_RECOVERY
    return tuple(offsets)


def width_edges(vdd, start, offsets):
    """PWL texts of ref and fb, each high for WIDTH_HIGH from its edge."""
    sources = ([], [])
    for index, offset in enumerate(offsets):
        ref = start + index * WIDTH_PERIOD
        for points, edge in zip(sources, (ref, ref + offset * 1e-12)):
            points += [edge, edge + WIDTH_EDGE, edge + WIDTH_HIGH, edge + WIDTH_HIGH + WIDTH_EDGE]
    texts = []
    for points in sources:
        if np.any(np.diff(points) <= 0):
            raise ValueError("width run: an fb pulse overlaps the next one")
        levels = [0, vdd, vdd, 0] * len(offsets)
        texts.append(" ".join(["0 0"] + [f"{t:.6e} {v:g}" for t, v in zip(points, levels)]))
    return texts[0], texts[1]


def width_grid(start, offsets):
    """PWL text with a corner at every forced time point of the width run.

    Points every WIDTH_GRID around each rising edge and every WIDTH_GRID_INSIDE over each pulse resolve
    the pulse, so the long quiet stretches may take long steps. Alternate corners are 1 mV high.
    """
    times = list(np.arange(20e-12, 2 * WIDTH_RAMP, 20e-12))
    for index, offset in enumerate(offsets):
        ref = start + index * WIDTH_PERIOD
        fb = ref + offset * 1e-12
        for edge in sorted({ref, fb}):
            times += list(np.arange(edge - WIDTH_GRID_BEFORE, edge + WIDTH_GRID_AFTER, WIDTH_GRID))
            fall = edge + WIDTH_HIGH
            times += list(np.arange(fall - WIDTH_GRID_BEFORE, fall + WIDTH_FALL_AFTER, WIDTH_GRID))
        times += list(np.arange(min(ref, fb), max(ref, fb), WIDTH_GRID_INSIDE))
    times = np.unique(np.round(np.asarray(times) / 1e-15) * 1e-15)
    return " ".join(["0 0"] + [f"{t:.6e} {1e-3 * (index % 2):g}" for index, t in enumerate(times)])


def width_windows(start, offsets):
    """Charge window of each cycle, split halfway across the quiet time between pulses."""
    begins, ends = [], []
    for index, offset in enumerate(offsets):
        ref = start + index * WIDTH_PERIOD
        begins.append(ref + min(0, offset) * 1e-12)
        ends.append(ref + max(0, offset) * 1e-12 + WIDTH_TAIL)
    bounds = [begins[0] - WIDTH_HIGH] + [(end + begin) / 2 for end, begin in zip(ends[:-1], begins[1:])]
    bounds.append(ends[-1] + WIDTH_HIGH)
    if np.any(np.diff(bounds) <= 0) or any(begin <= end for end, begin in zip(ends[:-1], begins[1:])):
        raise ValueError("width run: pulses of adjacent cycles overlap")
    return list(zip(bounds[:-1], bounds[1:]))


def width_deck(corner, code):
    """Detector, pump, bias, filter and presets as in the IP, driven through the width run's offsets."""
    vdd = corner.vdd
    offsets = width_offsets()
    ref, fb = width_edges(vdd, WIDTH_SETTLE, offsets)
    stop = width_windows(WIDTH_SETTLE, offsets)[-1][1] + WIDTH_TAIL
    body = f"""
.options method=gear klu
Vdd vdd 0 pwl(0 0 {WIDTH_RAMP:.4e} {vdd})
Vss vss 0 0
Vref refs 0 pwl({ref})
Vfb fbs 0 pwl({fb})
Rref refs ref_in 1k
Rfb fbs fb_in 1k
Xref ref_in ref ref_clk vdd vss refbuf
Xfb fb_in fb fb_clk vdd vss refbuf
Ven ens 0 pwl(0 0 {WIDTH_ENABLE:.4e} 0 {WIDTH_ENABLE + 20e-12:.4e} {vdd})
Ren ens en 1k
Rbias_en vdd bias_en 1k
Rlow vss low 1k
Xbias bias_en ib_cp ib_pre vdd vss bias
Xpfd ref fb up upb dn dnb en vdd vss pfd
{cp_instance("cp", "up", "upb", "dn", "dnb", code, "ib_cp", "out")}
Vm out vctrl 0
Xfilter vctrl vss filter
Xpresets ib_pre low low vctrl vc vdd vss presets
Xvtoi vc vbp vbn vdd vss ring_vtoi
Vgrid grid 0 pwl({width_grid(WIDTH_SETTLE, offsets)})
Rgrid grid 0 1k
.ic v(vctrl)={vdd / 2:.6f} v(xfilter.vz)={vdd / 2:.6f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {WIDTH_STEP:.3g} {stop:.6e} 0 {WIDTH_MAXSTEP:.3g} uic
wrdata pump_width.txt i(Vm) v(vctrl)
.endc
"""
    return body, stop


def width_curve(cycle_charges, offsets):
    """Charge curve of both sides from the net charge of each cycle of the width run.

    A pulse of width t delivers its cycle's charge less that of the aligned cycle before it, taken
    positive on both sides. The two aligned cycles before every pulse must agree within WIDTH_SETTLED
    of the smaller 30 ps charge, else the pump had not settled or recovered and the run fails.
    Returns widths (s), up and down charges (C) and the charges of the aligned cycles, in run order.
    """
    offsets = list(offsets)
    charges = np.asarray(cycle_charges, float)
    if charges.shape != (len(offsets),) or not np.all(np.isfinite(charges)):
        raise ValueError("width run: one finite charge a cycle is needed")
    pulses = {}
    for index, offset in enumerate(offsets):
        if offset == 0:
            continue
        if index < 2 or offsets[index - 1] != 0 or offsets[index - 2] != 0:
            raise ValueError(f"width run: the pulse at {offset} ps does not follow two aligned cycles")
        if offset in pulses:
            raise ValueError(f"width run: two pulses at {offset} ps")
        pulses[offset] = index
    missing = [sign * width for width in WIDTHS_PS for sign in (1, -1) if sign * width not in pulses]
    if missing:
        raise ValueError(f"width run: no pulse at {missing} ps")
    up = np.array([charges[pulses[width]] - charges[pulses[width] - 1] for width in WIDTHS_PS])
    down = np.array([charges[pulses[-width] - 1] - charges[pulses[-width]] for width in WIDTHS_PS])
    if not (up[0] > 0 and down[0] > 0):
        raise ValueError(f"width run: 30 ps pulses give {up[0] * 1e15:.3f} fC up and {down[0] * 1e15:.3f} fC down")

    # Compare the two aligned cycles before every pulse
    tolerance = WIDTH_SETTLED * min(up[0], down[0])
    for offset, index in pulses.items():
        before, start = charges[index - 2], charges[index - 1]
        if abs(start - before) > tolerance:
            raise ValueError(f"width run: aligned cycles before the pulse at {offset} ps give {before * 1e15:.4f} "
                             f"and {start * 1e15:.4f} fC, the pump has not settled")
    aligned = [index for index, offset in enumerate(offsets) if offset == 0]
    return np.asarray(WIDTHS_PS) * 1e-12, up, down, charges[aligned]


def linearity(widths, charges):
    """Charge over the linear charge at each width, and the widest width up to which it stays within
    LINEAR_TOLERANCE of 1. The first point sets the linear current; charges must rise with the width."""
    widths = np.asarray(widths, float)
    charges = np.asarray(charges, float)
    if widths.ndim != 1 or widths.size < 2 or widths.shape != charges.shape or not np.all(np.isfinite(widths)) \
            or not np.all(np.isfinite(charges)):
        raise ValueError("widths and charges must be equal, finite and hold two or more points")
    if not (widths[0] > 0 and np.all(np.diff(widths) > 0)):
        raise ValueError("widths must be positive and rising")
    if not (charges[0] > 0 and np.all(np.diff(charges) > 0)):
        raise ValueError("charge must be positive and rise with the width")
    current = charges[0] / widths[0]
    ratio = charges / (current * widths)
    within = np.abs(ratio - 1) <= LINEAR_TOLERANCE
    last = int(np.argmin(within)) - 1 if not np.all(within) else widths.size - 1
    return ratio, float(widths[last])


def width_run(corner, code, name="pump_width"):
    """Charge against pulse width on both sides at a trim code, from one run of the detector and pump."""
    body, stop = width_deck(corner, code)
    offsets = width_offsets()
    _, table = ngspice.run(corner, name, body, stop=stop, data="pump_width.txt")
    if not {"i(vm)", "v(vctrl)"} <= set(table):
        raise ngspice.SimulationError(f"{name}: no column i(vm) or v(vctrl)")
    ngspice.progress(f"{name}: vctrl from {table['v(vctrl)'].min():.4f} to {table['v(vctrl)'].max():.4f} V")
    cycle_charges = [charge(table["time"], table["i(vm)"], start, end)
                     for start, end in width_windows(WIDTH_SETTLE, offsets)]
    return width_curve(cycle_charges, offsets)


def write_width_csv(widths, up, down, path):
    """Curve of both sides with each side's linear charge and ratio, one row a width."""
    ratio_up, _ = linearity(widths, up)
    ratio_down, _ = linearity(widths, down)
    lines = ["width_ns,q_up_fc,q_down_fc,linear_up_fc,linear_down_fc,ratio_up,ratio_down"]
    for row in zip(widths, up, down, up / ratio_up, down / ratio_down, ratio_up, ratio_down):
        width, q_up, q_down, linear_up, linear_down, r_up, r_down = row
        lines.append(f"{width * 1e9:.3f},{q_up * 1e15:.5f},{q_down * 1e15:.5f},{linear_up * 1e15:.5f},"
                     f"{linear_down * 1e15:.5f},{r_up:.5f},{r_down:.5f}")
    Path(path).write_text("\n".join(lines) + "\n")


def curve_figures(widths, up, down):
    """Largest and smallest ratio to the linear charge and the widest linear width (ns) of each side."""
    figures = {}
    for side, charges in (("up", up), ("dn", down)):
        ratio, linear = linearity(widths, charges)
        figures[f"q_ratio_max_{side}"] = float(ratio.max())
        figures[f"q_ratio_min_{side}"] = float(ratio.min())
        figures[f"linear_{side}_ns"] = linear * 1e9
        figures[f"i_{side}_linear_ua"] = charges[0] / widths[0] * 1e6
    return figures
