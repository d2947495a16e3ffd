"""Block characterisation shared by the loop benches"""
import numpy as np

from clamon import ngspice
from clamon.measure import edge_times

EDGE = 20e-12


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
