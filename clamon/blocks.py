"""Block characterisation shared by the loop benches"""
import numpy as np

from clamon import ROOT, ngspice, settle
from clamon.measure import crossings, edge_times

EDGE = 20e-12
DIVIDER_CLOCK = 5e9
DIVIDER_RATIO = 20
DIVIDER_EDGE = 15e-12
DIVIDER_STEP = 4e-12
DIVIDER_STOP = 7.2e-9
DIVIDER_START = 1e-9


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def window(vdd, start, stop, inverted=False):
    """PWL of a logic level that is high from start to stop, or low there if inverted."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    return f"pwl(0 {low} {start:.6e} {low} {start + EDGE:.6e} {high} {stop:.6e} {high} {stop + EDGE:.6e} {low})"


def pump_state(corner, vc, trim, prefix="xip."):
    """Bias, presets and pump settled from zero at vc and trim code trim, then down held on.

    Returns the down current, which the pump's amplifier sets the up current equal to on the dump node
    between pulses, and .ic lines that start a deck with these blocks settled, because the amplifier
    takes about 30 ns to settle from zero. prefix is the hierarchical path of the blocks' parent in that
    deck.
    """
    if not 1 <= trim <= 15:
        raise ValueError(f"trim code {trim} lies outside 1 to 15")
    idle, pulse = 40e-9, 10e-9
    trims = "\n".join(f"Vt{index} t{index} 0 {corner.vdd * bit}" for index, bit in enumerate(bits(trim, 4)))
    drives = "\n".join(f"Vdn{suffix} dn{suffix}_src 0 {window(corner.vdd, idle, idle + pulse, inverted=bool(suffix))}\n"
                        f"Rdn{suffix} dn{suffix}_src dn{suffix} 1k" for suffix in ("", "b"))
    drives += f"\nVup up 0 0\nVupb upb 0 {corner.vdd}"
    body = f"""
Vdd vdd 0 {{vdd}}
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vsel sel 0 0
{trims}
{drives}
Vctrl vctrl 0 {vc:.6f}
Xbias en ib_cp ib_pre vdd 0 bias
Xcp up upb dn dnb t0 t1 t2 t3 ib_cp vctrl vdd 0 cp
Xpresets ib_pre sel sel vctrl vc vdd 0 presets
.options method=gear rshunt=1e11
.tran 10p {idle + pulse:.6e} 0 10p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump.txt all
.endc
"""
    _, table = ngspice.run(corner, "pump", body, stop=idle + pulse, data="pump.txt")
    t = table["time"]
    current = table["vctrl#branch"]
    down_current = -float(np.mean(current[(t > idle + pulse - 2e-9) & (t < idle + pulse)]))
    ngspice.progress(f"pump down {down_current * 1e6:.2f} uA at {vc:.4f} V, trim {trim}, up matched to it")
    if not down_current > 0:
        raise ngspice.SimulationError("pump: down current has the wrong sign")
    settled = int(np.searchsorted(t, idle - 0.1e-9))
    conditions = [f"v({prefix}{name})={table[name][settled]:.6f}" for name in table
                  if name.split(".")[0] in ("xbias", "xcp", "xpresets", "ib_cp", "ib_pre") and "#" not in name]
    lines = [".ic " + " ".join(conditions[index:index + 6]) for index in range(0, len(conditions), 6)]
    return down_current, "\n".join(lines)


def first_steady_edge(edges, period, after):
    """First divided edge after a time that the next edge follows by one period, within 1%."""
    edges = edge_times(edges, "divided edges")
    if not (period > 0 and np.isfinite(period)):
        raise ValueError(f"period must be positive, not {period!r}")
    edges = edges[edges > after]
    if edges.size < 2:
        raise ValueError(f"{edges.size} divided edges after {after * 1e9:.2f} ns, need two")
    if abs(edges[1] - edges[0] - period) > 0.01 * period:
        raise ValueError(f"divided edges {edges[0] * 1e9:.4f} and {edges[1] * 1e9:.4f} ns are not one period "
                         f"({period * 1e9:.4f} ns) apart")
    return float(edges[0])


def edge_frequency(edges):
    """Frequency of a run of rising edges, one a cycle, from the least-squares slope of edge time on index.

    The fit weighs every edge, so the interpolation error of a single crossing on the time grid counts
    less than in the span from first to last edge.
    """
    edges = edge_times(edges, "edges")
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges, need three or more")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return float(1 / slope)


def _divider_run(corner, step, name):
    vdd = corner.vdd
    period = 1 / DIVIDER_CLOCK
    ratio = bits(DIVIDER_RATIO, 5)
    values = {"VDD": f"{vdd:.6g}", "HIGH": f"{period / 2 - DIVIDER_EDGE:.6g}", "PERIOD": f"{period:.6g}",
              "STEP": f"{step:.4g}", "STOP": f"{DIVIDER_STOP:.4g}"}
    values.update({f"N{bit}": f"{vdd * ratio[bit]:.6g}" for bit in range(5)})
    _, table = ngspice.run(corner, name, ngspice.fill(ROOT / "benches" / "settle_divider.spice", values), levels=("divider",),
                           stop=DIVIDER_STOP, data="divider.dat")
    return table

def divider_delay(corner):
    """Delay from a clock edge to the divided edge at N = 20 and 5 GHz, from the transistor divider."""
    # run at 50 steps a clock cycle, and once more at half the step if the solver's step collapses
    # The delay only offsets the behavioural edge, whose start phase is set from the same delay, so it
    # needs no finer step. At ss it moved by 0.9 ps between 4 and 2 ps steps.
    try:
        table = _divider_run(corner, DIVIDER_STEP, "divider")
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        ngspice.progress(f"divider collapsed at {DIVIDER_STEP * 1e12:g} ps steps, rerunning at half")
        table = _divider_run(corner, DIVIDER_STEP / 2, "divider_half")
    vdd = corner.vdd

    # measure at the last divided edge, clear of the start-up
    # From rest the divider's first full count ends at 6.8 ns at every corner. The edge that the start
    # leaves near 0 ns must not be taken for it.
    level = vdd / 2
    clk = crossings(table["time"], table["v(clk)"], level)
    divided = crossings(table["time"], table["v(div_clk)"], level)
    if divided.size < 1 or divided[-1] < DIVIDER_START:
        raise ngspice.SimulationError(f"divider made no rising edge between {DIVIDER_START * 1e9:g} and "
                                      f"{DIVIDER_STOP * 1e9:g} ns")
    delay = settle.last_delay(clk, divided)
    ngspice.progress(f"divider delay {delay * 1e12:.2f} ps at {DIVIDER_CLOCK / 1e9:.1f} GHz")
    return delay


def detector_edges(vdd, start, offsets, period=4e-9, edge=15e-12):
    """PWL of ref and fb for the detector, one offset (ps) of fb a reference period."""
    ref = ["0 0"]
    fb = ["0 0"]
    for index, offset in enumerate(offsets):
        t_ref = start + index * period
        for points, t in ((ref, t_ref), (fb, t_ref + offset * 1e-12)):
            points += [f"{t:.5e} 0", f"{t + edge:.5e} {vdd}", f"{t + period / 2:.5e} {vdd}",
                       f"{t + period / 2 + edge:.5e} 0"]
    return " ".join(ref), " ".join(fb)
