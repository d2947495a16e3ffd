"""Bias and preset bench"""
import numpy as np

from clamon import ngspice
from clamon.measure import crossings

# Ideal stand-in for the loop filter (series R into C1, shunt C2), since the filter cell is not in this bench
FILTER = "Rfilt{tag} vctrl{tag} fz{tag} {{5k*res_scale}}\nCfz{tag} fz{tag} vss {{17p*cap_scale}}\n" \
         "Cfp{tag} vctrl{tag} vss {{0.57p*cap_scale}}\n"

# Replica of the ring's degenerated V-to-I input on vc
RING_INPUT = "Nvi{tag} vi{tag} vc{tag} vs{tag} vss nmos_lvt l=20n nfin=4\nRvi{tag} vs{tag} vss {{2k*res_scale}}\n" \
             "Npvi{tag} vi{tag} vi{tag} vdd vdd pmos_lvt l=20n nfin=4\n"

# Replica of the pump's diode load on ib_cp, with a meter in series
PUMP_LOAD = "Npla dl dl pl vdd pmos_slvt l=20n nfin=4\nNplb pl dl vdd vdd pmos_slvt l=20n nfin=4\nVmeter dl ib_cp 0\n"

EDGE = 20e-12
SETTLE_BAND = 0.05
PRECHARGE_BAND = 5e-3
WINDOW_EDGE = 0.15


def driver(net, source):
    """A logic input: a source through 1 kOhm into an rvt inverter, so the source carries the complement."""
    return (f"V{net} {net}_src vss {source}\nR{net} {net}_src {net}_in 1k\n"
            f"N{net}p {net} {net}_in vdd vdd pmos_rvt l=20n nfin=2\n"
            f"N{net}n {net} {net}_in vss vss nmos_rvt l=20n nfin=2\n")


def supply():
    # Shunt every node with 100 GOhm, because with en low the stacks' internal nodes sit at picoamperes
    # and the operating point does not converge without it (3.5 pA at mid-rail, far below the leakage measured)
    return "Vdd vdd 0 {vdd}\nVss vss 0 0\n.options rshunt=1e11\n"


def settling_time(time, value, target, band, start):
    """Time after start from which value stays within band of target to the end of the record."""
    time = np.asarray(time, float)
    error = np.asarray(value, float) - np.asarray(target, float)
    if time.ndim != 1 or time.size < 2 or error.shape != time.shape:
        raise ValueError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(error)) or np.any(np.diff(time) <= 0):
        raise ValueError("waveform has non-finite values or time does not increase")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    outside = np.flatnonzero((np.abs(error) > band) & (time >= start))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("waveform has not settled by the end of the record")
    # Interpolate where the error re-enters the band
    e0, e1 = abs(error[last]), abs(error[last + 1])
    t0, t1 = time[last], time[last + 1]
    return t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - start


def largest_magnitude(values):
    """Largest absolute value of a non-empty list of finite numbers."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst from")
    return float(np.max(np.abs(values)))


def first_edge(time, voltage, level, rising=True):
    edges = crossings(time, voltage, level, rising)
    if edges.size == 0:
        raise ValueError("no edge found")
    return float(edges[0])


def wrdata(name, vectors):
    return f".control\nset wr_singlescale\nset wr_vecnames\n{{analysis}}\nwrdata {name} {' '.join(vectors)}\n.endc\n"


def levels(corner):
    """Preset levels and I_b, from a DC sweep of the four select codes."""
    body = supply() + driver("en", "dc 0") + driver("sel0", "dc 0") + driver("sel1", "dc 0")
    body += "Xbias en ib_cp ib_pre vdd vss bias\n" + PUMP_LOAD
    body += "Xpre ib_pre sel0 sel1 vctrl vc vdd vss presets\n" + FILTER.format(tag="") + RING_INPUT.format(tag="")
    # Sweep the complements: sel0 inner, sel1 outer, so the rows run 11, 10, 01, 00
    sweep = "dc Vsel0 0 {} {} Vsel1 0 {} {}".format(*[corner.vdd] * 4)
    body += wrdata("levels.txt", ["v(sel0)", "v(sel1)", "v(vc)", "v(vctrl)", "i(Vmeter)"]).replace("{analysis}", sweep)
    _, table = ngspice.run(corner, "levels", body, data="levels.txt")
    code = (table["v(sel1)"] > corner.vdd / 2) * 2 + (table["v(sel0)"] > corner.vdd / 2)
    if sorted(code.tolist()) != [0, 1, 2, 3]:
        raise ngspice.SimulationError(f"levels: select codes {code.tolist()} are not the four codes")
    vc = {int(c): float(v) for c, v in zip(code, table["v(vc)"])}

    # Check that every preset code also holds vctrl at V_mid
    held = table["v(vctrl)"][code != 0] - vc[2]
    if largest_magnitude(held) > 1e-3:
        raise ngspice.SimulationError(f"levels: vctrl is {held.tolist()} V off V_mid under a preset code")
    current = table["i(vmeter)"]
    return {"ib_ua": float(current[code == 0][0]) * 1e6, "v_lo": vc[1], "v_mid": vc[2], "v_hi": vc[3]}


def follow(corner):
    """Follow error and leakage with the loop selected and vctrl held at three levels."""
    body = supply() + driver("en", "dc 0") + driver("sel0", "dc {vdd}") + driver("sel1", "dc {vdd}")
    body += "Xbias en ib_cp ib_pre vdd vss bias\n" + PUMP_LOAD
    body += "Xpre ib_pre sel0 sel1 vctrl vc vdd vss presets\n" + RING_INPUT.format(tag="")
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    body += "Vctrl vctrl vss 0\n"
    sweep = f"dc Vctrl {low} {high} {(high - low) / 2}"
    body += wrdata("follow.txt", ["v(vc)", "v(vctrl)", "i(Vctrl)"]).replace("{analysis}", sweep)
    _, table = ngspice.run(corner, "follow", body, data="follow.txt")
    if table["v(vctrl)"].size != 3:
        raise ngspice.SimulationError("follow: expected three vctrl levels")
    return {"follow_error_mv": largest_magnitude(table["v(vc)"] - table["v(vctrl)"]) * 1e3,
            "leak_na": largest_magnitude(table["i(vctrl)"]) * 1e9}


def startup(corner, target):
    """Time from en rising until I_b is within 5% of its DC value."""
    stop = 15e-9
    rise = 2e-9
    pulse = f"pulse({{vdd}} 0 {rise} {EDGE} {EDGE} 1 2)"
    body = supply() + driver("en", pulse) + driver("sel0", "dc 0") + driver("sel1", "dc {vdd}")
    body += "Xbias en ib_cp ib_pre vdd vss bias\n" + PUMP_LOAD
    body += "Xpre ib_pre sel0 sel1 vctrl vc vdd vss presets\n" + FILTER.format(tag="") + RING_INPUT.format(tag="")
    body += wrdata("startup.txt", ["v(en)", "i(Vmeter)"]).replace("{analysis}", f"tran 5p {stop} 0 5p")
    body += ".options method=trap\n"
    _, table = ngspice.run(corner, "startup", body, stop=stop, data="startup.txt")
    edge = first_edge(table["time"], table["v(en)"], corner.vdd / 2)
    current = table["i(vmeter)"]
    off = current[table["time"] < edge].max()
    ngspice.progress(f"bias {corner.name}: {off * 1e9:.3g} nA with en low")
    if off > SETTLE_BAND * target:
        raise ngspice.SimulationError("startup: bias current flows while en is low")
    return settling_time(table["time"], current, target, SETTLE_BAND * target, edge) * 1e9


def restart(corner, target):
    """Times for I_b to settle with en held high, after a supply ramp and from the forced zero-current state."""
    stop = 15e-9
    cases = {"ramp": ("pwl(0 0 1n {vdd})", "", 1e-9),
             "zero": ("{vdd}", ".ic v(xbias.vbn)=0 v(xbias.vbp)={vdd}\n", 0.0)}
    times = {}
    for name, (source, initial, start) in cases.items():
        body = f"Vdd vdd 0 {source}\nVss vss 0 0\n.options rshunt=1e11\n" + initial
        body += driver("en", "dc 0") + driver("sel0", "dc 0") + driver("sel1", "dc {vdd}")
        body += "Xbias en ib_cp ib_pre vdd vss bias\n" + PUMP_LOAD
        body += "Xpre ib_pre sel0 sel1 vctrl vc vdd vss presets\n" + FILTER.format(tag="") + RING_INPUT.format(tag="")
        body += wrdata(f"{name}.txt", ["i(Vmeter)"]).replace("{analysis}", f"tran 5p {stop} 0 5p")
        # Use gear here, because trap rings from step to step on the metered current at ff with +20% passives
        body += ".options method=gear\n"
        _, table = ngspice.run(corner, name, body, stop=stop, data=f"{name}.txt")
        times[name] = settling_time(table["time"], table["i(vmeter)"], target, SETTLE_BAND * target, start) * 1e9
    return times


def precharge(corner, target):
    """Time for vctrl to come within 5 mV of the settled V_mid from each rail after a preset is selected."""
    stop = 1.5e-6
    step = f"pulse({{vdd}} 0 1n {EDGE} {EDGE} 1 2)"
    body = supply() + driver("en", "dc 0") + "Xbias en ib_a ib_b vdd vss bias\n"

    # Copy a goes from 00 to 10 starting at ground, copy b from 00 to 01 starting at VDD
    cases = (("a", "0", "dc {vdd}", step, "sel1a"), ("b", "{vdd}", step, "dc {vdd}", "sel0b"))
    for tag, start, sel0, sel1, _ in cases:
        body += driver(f"sel0{tag}", sel0) + driver(f"sel1{tag}", sel1)
        body += f"Xpre{tag} ib_{tag} sel0{tag} sel1{tag} vctrl{tag} vc{tag} vdd vss presets\n"
        body += FILTER.format(tag=tag) + RING_INPUT.format(tag=tag)
        body += f".ic v(vctrl{tag})={start} v(fz{tag})={start}\n"
    vectors = ["v(sel1a)", "v(sel0b)", "v(vctrla)", "v(vctrlb)"]
    body += wrdata("precharge.txt", vectors).replace("{analysis}", f"tran 100p {stop} 0 1n")
    # Use gear here, because trap rings and stalls when the precharge switch dumps C2 onto V_mid
    body += ".options method=gear\n"
    _, table = ngspice.run(corner, "precharge", body, stop=stop, data="precharge.txt")

    times = []
    for tag, _, _, _, select in cases:
        edge = first_edge(table["time"], table[f"v({select})"], corner.vdd / 2)
        times.append(settling_time(table["time"], table[f"v(vctrl{tag})"], target, PRECHARGE_BAND, edge))
    return max(times) * 1e9


def run(corner):
    ngspice.progress(f"bias {corner.name}: preset levels")
    figures = levels(corner)
    figures["v_step_mv"] = (figures["v_hi"] - figures["v_lo"]) * 1e3
    ngspice.progress(f"bias {corner.name}: follow error and leakage")
    figures.update(follow(corner))
    ngspice.progress(f"bias {corner.name}: start-up")
    figures["startup_ns"] = startup(corner, figures["ib_ua"] * 1e-6)
    ngspice.progress(f"bias {corner.name}: restart with en high")
    for name, time in restart(corner, figures["ib_ua"] * 1e-6).items():
        ngspice.progress(f"bias {corner.name}: I_b settled {time:.2f} ns after start ({name})")
    ngspice.progress(f"bias {corner.name}: precharge")
    figures["precharge_ns"] = precharge(corner, figures["v_mid"])
    return figures
