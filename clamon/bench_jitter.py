"""Jitter estimate bench"""
import re

import numpy as np

from clamon import ROOT, bias, ngspice, noise, tuning
from clamon.bands import band_search, divided_count, trim_code
from clamon.measure import crossings
from clamon.model import Loop
from clamon.monitor import load_setting

F_REF = 250e6
N = 20
CARRIER = N * F_REF
BANDS = 16
BAND_LOW, BAND_HIGH = 1e6, 100e6
FREQUENCIES = np.logspace(4, 9, 51)

# The control deck's grid runs on to 100 GHz at 40 points a decade, so that the pump's gated noise folds
# from every harmonic and its resonance near 1.3 GHz is resolved
CONTROL_FREQUENCIES = np.logspace(4, 11, 281)
ANALYSIS = slice(0, 201, 4)

# Ring runs
FREQUENCY_STEP = 4e-12
JITTER_STEP = 1e-12
STARTUP_CYCLES = 8
FREQUENCY_CYCLES = 6
QUIET_CYCLES = 3
KICKS_PER_NODE = 20
KICK_SPACING = 1.5 + 1 / 60
KICK_CHARGE = 0.25e-15
KICK_WIDTH = 2e-12
KICK_GUARD = 0.5
LOCK_TOLERANCE = 0.01
KICKED = (("out", "op", "ph0"), ("head", "hp", "xring.xs0.hp"), ("foot", "fp", "xring.xs0.fp"))
HALVES = 8

# Stage 0's ports in the ring, and the columns that hold their waveforms
STAGE_NETS = {"ip": "v(ph3)", "in": "v(ph7)", "op": "v(ph0)", "on": "v(ph4)", "hp": "v(xring.xs0.hp)",
              "fp": "v(xring.xs0.fp)", "vbp": "v(xring.vbp)", "vbn": "v(xring.vbn)"}
SUPPLIES = ("vdd", "vss")

# Detector overlap run
OVERLAP_PERIOD = 1e-9
OVERLAP_EDGE = 0.2e-9

DECKS = ROOT / "benches"
VALUE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+.\deE]+)\s*$", re.M)


def enables(band, vdd):
    """Band element levels c1 to c15: element i is on in every band below i."""
    return {f"C{i}": (vdd if i > band else 0) for i in range(1, BANDS)}


def trim_levels(code, vdd):
    return {f"T{bit}": (vdd if (code >> bit) & 1 else 0) for bit in range(4)}


def kick_schedule(start, period, nodes=len(KICKED), per_node=KICKS_PER_NODE):
    """Kick times and the node of each, the nodes taking turns KICK_SPACING cycles apart."""
    count = nodes * per_node
    times = start + period * KICK_SPACING * np.arange(count)
    return times, np.arange(count) % nodes


def kick_pwl(times, stop):
    """PWL text of 2 ps current triangles carrying KICK_CHARGE each."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    points.append(f"{stop:.6e} 0")
    return " ".join(points)


def ring_run(corner, name, band, vc, start_bias, stop, step, kicks=None):
    """One transient of the ring at a band and control voltage, with kicks on the named nodes."""
    kicks = kicks or {}
    values = {"VC": f"{vc:.5f}", "VBP": f"{start_bias[0]:.5f}", "VBN": f"{start_bias[1]:.5f}",
              "STOP": f"{stop:.6e}", "STEP": f"{step:.3g}", "DATA": f"{name}.txt"}
    values.update(enables(band, corner.vdd))
    values.update(tuning.held_levels(load_setting(band, N), corner.vdd))
    for label, _, _ in KICKED:
        times = kicks.get(label, [])
        values[f"KICK_{label.upper()}"] = kick_pwl(times, stop) if len(times) else f"0 0 {stop:.6e} 0"
    body = ngspice.fill(DECKS / "jitter_ring.spice", values)
    _, table = ngspice.run(corner, name, body, levels=("ring",), stop=stop, data=f"{name}.txt")
    return table


def ring_frequency(table, vdd, start):
    """Mean frequency of ph0 over whole cycles after start."""
    edges = crossings(table["time"], table["v(ph0)"], vdd / 2)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ngspice.SimulationError("ring run holds fewer than three edges after its start-up")
    return (edges.size - 1) / (edges[-1] - edges[0])


def measure_frequency(corner, name, band, vc, start_bias, guess):
    """Ring frequency at one band and control voltage, at the ring bench's 4 ps step."""
    start = STARTUP_CYCLES / guess
    stop = start + (FREQUENCY_CYCLES + 0.5) / guess
    try:
        table = ring_run(corner, name, band, vc, start_bias, stop, FREQUENCY_STEP)
    except ngspice.SimulationError as error:
        # Halve the step once when Newton stalls, a hazard of these models at the fast corner
        if "timestep too small" not in str(error).lower():
            raise
        ngspice.progress(f"jitter: {name} timestep collapsed, rerunning at {FREQUENCY_STEP * 1e12 / 2:.2f} ps")
        table = ring_run(corner, name, band, vc, start_bias, stop, FREQUENCY_STEP / 2)
    return ring_frequency(table, corner.vdd, start)


def lock_voltage(controls, frequencies, target=CARRIER):
    """Control voltage where a quadratic through three (vc, f) points meets the target, and its slope there."""
    controls = np.asarray(controls, float)
    frequencies = np.asarray(frequencies, float)
    if controls.size != 3 or frequencies.size != 3 or np.any(np.diff(controls) <= 0):
        raise ValueError("need three rising control voltages and their frequencies")
    coefficients = np.polyfit(controls, frequencies, 2)
    roots = np.roots(coefficients - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    slopes = np.polyval(np.polyder(coefficients), roots)
    usable = roots[slopes > 0]
    if usable.size == 0:
        raise ValueError("the band does not reach the target on a rising slope")
    root = usable[np.argmin(np.abs(usable - controls[1]))]
    return float(root), float(np.polyval(np.polyder(coefficients), root))


def edge_series(table, vdd, start):
    """Rising and falling crossings of the eight phases after start, one array each."""
    series = []
    for phase in range(HALVES):
        for rising in (True, False):
            edges = crossings(table["time"], table[f"v(ph{phase})"], vdd / 2, rising)
            series.append(edges[edges >= start])
    return series


def sensitivities(table, vdd, start, kick_times, kick_nodes, period):
    """ISF of each kicked node (s/C) on a grid of KICKS_PER_NODE phases after a ph0 rising edge."""
    shifts, residual = noise.kick_shifts(edge_series(table, vdd, start), kick_times, period, KICK_GUARD * period,
                                         lead=KICK_WIDTH)
    reference = crossings(table["time"], table["v(ph0)"], vdd / 2)
    phases = noise.kick_phases(kick_times, reference, period)
    grid = np.arange(KICKS_PER_NODE) / KICKS_PER_NODE
    isf = {}
    for index, (label, net, _) in enumerate(KICKED):
        chosen = kick_nodes == index
        isf[net] = noise.periodic_resample(phases[chosen], shifts[chosen] / KICK_CHARGE, grid)
    return isf, residual, grid


def ring_devices(netlist):
    """Device lines of ring_stage from the corner's cell netlist: name, nets (d, g, s, b) and the rest."""
    devices, inside = [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "ring_stage"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Nn":
            if len(words) < 6:
                raise ValueError(f"ring_stage device line too short: {line}")
            devices.append((words[0], [word.lower() for word in words[1:5]], " ".join(words[5:])))
    if not devices:
        raise ValueError(f"no ring_stage devices in {netlist}")
    return devices


def noisy_devices(devices, kicked_nets):
    """Devices whose drain or source is a kicked net, and the ones left out."""
    kept = [device for device in devices if device[1][0] in kicked_nets or device[1][2] in kicked_nets]
    left = [device[0] for device in devices if device not in kept]
    return kept, left


def bias_points(table, vdd, start, period, count):
    """Node voltages of stage 0 at count equally spaced instants of one cycle from a ph0 rising edge."""
    edges = crossings(table["time"], table["v(ph0)"], vdd / 2)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise ngspice.SimulationError("no quiet ring cycle to take bias points from")
    instants = edges[0] + period * np.arange(count) / count
    points = []
    for instant in instants:
        voltages = {net: float(np.interp(instant, table["time"], table[column])) for net, column in STAGE_NETS.items()}
        voltages.update({"vdd": vdd, "vss": 0.0})
        points.append(voltages)
    return points


def fixtures(devices, points):
    """Fixture lines and noise analyses of every device at every bias point."""
    lines, analyses = [], []
    for instant, voltages in enumerate(points):
        for name, nets, rest in devices:
            tag = f"{name.lower()}_{instant}"
            drain, gate, source, bulk = (voltages[net] for net in nets)
            lines += [f"Vd_{tag} d_{tag} 0 {drain:.6f}", f"Vg_{tag} g_{tag} 0 {gate:.6f} ac 1",
                      f"Vs_{tag} s_{tag} 0 {source:.6f}", f"Vb_{tag} b_{tag} 0 {bulk:.6f}",
                      f"Vsense_{tag} d_{tag} x_{tag} 0",
                      f"N{tag} x_{tag} g_{tag} s_{tag} b_{tag} {rest}",
                      f"Hsense_{tag} o_{tag} 0 Vsense_{tag} 1"]
            analyses += [f"noise v(o_{tag}) Vg_{tag} dec 10 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
                         "destroy", f"wrdata fixture_{tag}.txt onoise_spectrum inoise_spectrum"]
    return "\n".join(lines), "\n".join(analyses)


def read_spectrum(path, grid=FREQUENCIES):
    """Output noise and input-referred noise of one wrdata'd noise analysis on the given grid."""
    table = ngspice.read_table(path)
    if not {"frequency", "onoise_spectrum", "inoise_spectrum"} <= set(table):
        raise ngspice.SimulationError(f"{path} lacks a noise column")
    if table["frequency"].size != grid.size or not np.allclose(table["frequency"], grid, rtol=1e-6):
        raise ngspice.SimulationError(f"{path} is not on the analysis grid")
    return table["onoise_spectrum"], table["inoise_spectrum"]


def device_noise(corner, devices, points):
    """Drain noise PSD (A^2/Hz) and gm (S) of each device at each bias point: {name: (psd[K, F], gm[K])}."""
    text, analyses = fixtures(devices, points)
    body = ngspice.fill(DECKS / "jitter_devices.spice", {"FIXTURES": text, "ANALYSES": analyses})
    ngspice.run(corner, "jitter_devices", body)
    found = {}
    for name, _, _ in devices:
        psd, gm = [], []
        for instant in range(len(points)):
            output, referred = read_spectrum(corner.folder / f"fixture_{name.lower()}_{instant}.txt")
            psd.append(output ** 2)
            gm.append(output[0] / referred[0] if referred[0] > 0 else 0.0)
        found[name] = (np.array(psd), np.array(gm))
    return found


def device_sensitivity(nets, isf, size):
    """ISF of a device's drain current (s/C), source node minus drain node, zero on the supplies."""
    def node(net):
        if net in SUPPLIES:
            return np.zeros(size)
        if net not in isf:
            raise ValueError(f"no ISF for net {net}")
        return isf[net]
    return node(nets[2]) - node(nets[0])


def control_analyses(vdd):
    """Control-deck commands: the idle state, then the pump's currents and on-state noise with vp and dump held.

    The idle state (both switches on dump) closes the dump loop, so it gives the pump-off noise, the
    leakage and the power, and sets the up-source gate vp, whose noise it reads as well. The later points
    hold vp and dump at their idle values, as over a reset overlap too short for the amplifier to answer,
    and the last one reads the up source's gm from the vp hold to vctrl. Each point tries Newton
    iteration first and falls back on a 20 ns transient (optran). Each noise analysis leaves its
    integrated-noise plot current, and destroying it brings back the spectra.
    """
    sweep = f"dec 40 {CONTROL_FREQUENCIES[0]:g} {CONTROL_FREQUENCIES[-1]:g}"
    return "\n".join([
        "optran 1 1 1 10p 20n 0",
        "op", "let off_power = -i(vdd) * v(vdd)", "print off_power",
        "let off_current = i(vsense)", "print off_current",
        "let idle_vp = v(xcp.vp)", "print idle_vp", "set idle_vp = $&idle_vp",
        "let idle_dump = v(xcp.dump)", "print idle_dump", "set idle_dump = $&idle_dump",
        f"noise v(isc) vlock {sweep}", "destroy", "wrdata control_off.txt onoise_spectrum inoise_spectrum",
        f"noise v(probe) vlock {sweep}", "destroy", "wrdata control_probe.txt onoise_spectrum inoise_spectrum",
        f"noise v(xcp.vp) vlock {sweep}", "destroy", "wrdata control_gate.txt onoise_spectrum inoise_spectrum",
        "alter vhold_vp = $idle_vp", "alter vhold_dump = $idle_dump", "alter rhold_vp = 1m", "alter rhold_dump = 1m",
        f"alter vup = {vdd}", "alter vupb = 0", "op", "let up_current = -i(vsense)", "print up_current",
        "alter vup = 0", f"alter vupb = {vdd}", f"alter vdn = {vdd}", "alter vdnb = 0", "op",
        "let down_current = i(vsense)", "print down_current",
        f"alter vup = {vdd}", "alter vupb = 0", "op", "let held_vp = v(xcp.vp)", "print held_vp",
        f"noise v(isc) vlock {sweep}", "destroy", "wrdata control_on.txt onoise_spectrum inoise_spectrum",
        f"noise v(isc) vhold_vp {sweep}", "destroy", "wrdata control_gm.txt onoise_spectrum inoise_spectrum",
    ])


def printed(log, name):
    """Value that a deck printed as 'name = value'; a missing one fails."""
    values = dict(VALUE.findall(log))
    if name not in values:
        raise ngspice.SimulationError(f"the deck printed no {name}")
    return float(values[name])


def bounded_jitter(total_ps, held_ps, gate_ps):
    """Jitter with the held pump share replaced by its sum with the gate share, a bound for any correlation."""
    if not (0 <= held_ps <= total_ps and gate_ps >= 0):
        raise ValueError("need 0 <= held share <= total and a gate share >= 0")
    return float(np.sqrt(total_ps ** 2 - held_ps ** 2 + (held_ps + gate_ps) ** 2))


def control_noise(corner, code, v_lock, tails, weights):
    """Pump currents, control-path power and the noise spectra of the control path at lock."""
    values = {"VLOCK": f"{v_lock:.5f}", "VHEAD": f"{tails['head']:.5f}", "VFOOT": f"{tails['foot']:.5f}",
              "TAILS": tails["lines"], "WEIGHT_P": f"{weights[0]:.6e}", "WEIGHT_N": f"{weights[1]:.6e}",
              "ANALYSES": control_analyses(corner.vdd)}
    values.update(trim_levels(code, corner.vdd))
    log = ngspice.run(corner, "jitter_control", ngspice.fill(DECKS / "jitter_control.spice", values))
    off, _ = read_spectrum(corner.folder / "control_off.txt", CONTROL_FREQUENCIES)
    on, _ = read_spectrum(corner.folder / "control_on.txt", CONTROL_FREQUENCIES)
    probe, referred = read_spectrum(corner.folder / "control_probe.txt", CONTROL_FREQUENCIES)
    gate, _ = read_spectrum(corner.folder / "control_gate.txt", CONTROL_FREQUENCIES)
    through, applied = read_spectrum(corner.folder / "control_gm.txt", CONTROL_FREQUENCIES)
    if np.any(applied <= 0):
        raise ngspice.SimulationError("the up source's gm analysis gave no input-referred noise")
    return {"up": printed(log, "up_current"), "down": printed(log, "down_current"),
            "power": printed(log, "off_power"), "leakage": printed(log, "off_current"), "off": off ** 2, "on": on ** 2,
            "probe_gain": probe[0] / referred[0], "referred": referred ** 2, "gate": (through / applied * gate) ** 2}


def overlap(corner, code, v_lock):
    """Time both pump switches conduct at one pair of simultaneous edges (s), from up and dn above VDD/2."""
    stop = OVERLAP_EDGE + 1.5 * OVERLAP_PERIOD
    values = {"EDGE": f"{OVERLAP_EDGE:.4g}", "HIGH": f"{OVERLAP_PERIOD / 2:.4g}", "PERIOD": f"{OVERLAP_PERIOD:.4g}",
              "VLOCK": f"{v_lock:.5f}", "STOP": f"{stop:.4g}", "DATA": "overlap.txt"}
    values.update(trim_levels(code, corner.vdd))
    _, table = ngspice.run(corner, "jitter_overlap", ngspice.fill(DECKS / "jitter_overlap.spice", values),
                           stop=stop, data="overlap.txt")
    second = OVERLAP_EDGE + OVERLAP_PERIOD
    widths = []
    for column in ("v(up)", "v(dn)"):
        rising = crossings(table["time"], table[column], corner.vdd / 2)
        falling = crossings(table["time"], table[column], corner.vdd / 2, False)
        rising = rising[rising > second - 0.05e-9]
        if rising.size == 0:
            raise ngspice.SimulationError(f"overlap run: no {column} pulse at the second edge pair")
        falling = falling[falling > rising[0]]
        if falling.size == 0:
            raise ngspice.SimulationError(f"overlap run: {column} does not reset")
        widths.append(falling[0] - rising[0])
    return float(np.mean(widths)), widths


def run(corner):
    # Find the band, trim and lock voltage that calibration reaches at N = 20
    levels = bias.levels(corner)
    v_lo, v_mid, v_hi = levels["v_lo"], levels["v_mid"], levels["v_hi"]
    ngspice.progress(f"jitter {corner.name}: presets {v_lo:.4f} {v_mid:.4f} {v_hi:.4f} V, ring at V_mid in "
                     f"every band")
    searched_loads = [load_setting(trial, N) for trial in range(BANDS)]
    at_mid, _ = tuning.sweep(corner, np.array([v_mid]), loads=searched_loads)
    at_mid = at_mid[:, 0]
    band = band_search(lambda trial: divided_count(at_mid[trial], N))
    start_bias = tuning.bias(corner, [v_lo, v_mid, v_hi])
    f_lo = measure_frequency(corner, "jitter_vlo", band, v_lo, start_bias[0], at_mid[band])
    f_hi = measure_frequency(corner, "jitter_vhi", band, v_hi, start_bias[2], at_mid[band])
    code, clamped = trim_code(f_lo, f_hi, N)
    ngspice.progress(f"band {band} ({at_mid[band] / 1e9:.4f} GHz at V_mid), {f_lo / 1e9:.4f} and "
                     f"{f_hi / 1e9:.4f} GHz at V_lo and V_hi, trim {code}{' clamped' if clamped else ''}")
    if clamped:
        raise ngspice.SimulationError("the gain trim clamps at N = 20")
    v_lock, kvco = lock_voltage([v_lo, v_mid, v_hi], [f_lo, at_mid[band], f_hi])

    # Kick the ring at lock, once more at a corrected voltage if it runs off 5 GHz
    period = 1 / CARRIER
    for _ in range(2):
        lock_bias = tuning.bias(corner, [v_lock])[0]
        quiet = STARTUP_CYCLES * period
        first = quiet + QUIET_CYCLES * period
        times, nodes = kick_schedule(first, period)
        stop = times[-1] + 2 * period
        kicks = {label: times[nodes == index] for index, (label, _, _) in enumerate(KICKED)}
        ngspice.progress(f"ring at {v_lock:.4f} V, {times.size} kicks of {KICK_CHARGE * 1e15:.2f} fC, "
                         f"{stop * 1e9:.1f} ns at {JITTER_STEP * 1e12:.0f} ps")
        table = ring_run(corner, "jitter_kicks", band, v_lock, lock_bias, stop, JITTER_STEP, kicks)
        quiet_edges = crossings(table["time"], table["v(ph0)"], corner.vdd / 2)
        quiet_edges = quiet_edges[(quiet_edges >= quiet) & (quiet_edges < first)]
        if quiet_edges.size < 2:
            raise ngspice.SimulationError("no quiet cycles before the kicks")
        carrier = (quiet_edges.size - 1) / (quiet_edges[-1] - quiet_edges[0])
        if abs(carrier / CARRIER - 1) <= LOCK_TOLERANCE:
            break
        ngspice.progress(f"ring ran at {carrier / 1e9:.4f} GHz, moving vc by the gain")
        v_lock += (CARRIER - carrier) / kvco
    else:
        raise ngspice.SimulationError(f"ring at {carrier / 1e9:.4f} GHz after correction, not within "
                                      f"{LOCK_TOLERANCE:.0%} of 5 GHz")
    return estimate(corner, band, code, v_lock, kvco, carrier, table, times, nodes, quiet, first)


def estimate(corner, band, code, v_lock, kvco, carrier, table, times, nodes, quiet, first):
    """Phase noise by source and the jitter figures, from the kick run at lock."""
    figures = {}
    period = 1 / carrier
    window = (table["time"] >= quiet) & (table["time"] <= first)
    ring_power = float(np.trapezoid(-table["i(vring)"][window], table["time"][window])
                       / (table["time"][window][-1] - table["time"][window][0]) * corner.vdd)

    # Extract the ISF of each kicked node
    isf, residual, grid = sensitivities(table, corner.vdd, quiet, times, nodes, period)
    ngspice.progress(f"ISF fit residual {residual * 1e15:.1f} fs; peak " + ", ".join(
        f"{net} {np.max(np.abs(values)) * 1e-3:.3g} ps/fC" for net, values in isf.items()))

    # Find device noise at bias points of the cycle
    devices, left = noisy_devices(ring_devices(corner.netlist), set(isf))
    points = bias_points(table, corner.vdd, quiet, period, grid.size)
    device = device_noise(corner, devices, points)
    ngspice.progress(f"device noise at {grid.size} instants of the cycle: {', '.join(name for name, _, _ in devices)}; "
                     f"not kicked: {', '.join(left)} (the other half-stages are the same shifted in time, and the tap "
                     f"inverters drive no ring node)")

    # Add the ring devices over the eight half-stages
    rates, weight_p, weight_n = {}, 0.0, 0.0
    for name, nets, _ in devices:
        psd, gm = device[name]
        sensitivity = device_sensitivity(nets, isf, grid.size)
        rates[name] = HALVES * noise.rate_psd(sensitivity, psd)
        if nets[1] == "vbp":
            weight_p += HALVES * float(np.mean(sensitivity * gm))
        elif nets[1] == "vbn":
            weight_n += HALVES * float(np.mean(sensitivity * gm))

    # Measure the control path at lock, with the ring tails as the V-to-I's load
    tail_lines = []
    for name, nets, rest in devices:
        if nets[1] in ("vbp", "vbn"):
            drain = "head" if nets[1] == "vbp" else "foot"
            supply = "ring_supply" if nets[2] == "vdd" else "vss"
            tail_lines += [f"Ntail_{name.lower()}_{half} {drain} {nets[1]} {supply} {supply} {rest}"
                           for half in range(HALVES)]
    tails = {"head": float(np.mean([point["hp"] for point in points])),
             "foot": float(np.mean([point["fp"] for point in points])), "lines": "\n".join(tail_lines)}
    control = control_noise(corner, code, v_lock, tails, (-weight_p, -weight_n))
    width, widths = overlap(corner, code, v_lock)
    duty = width * F_REF
    # Take the smaller current as the detector gain, because the loop settles on its side
    icp = min(control["up"], control["down"])
    kvco_isf = control["probe_gain"] * carrier
    ngspice.progress(f"pump up {control['up'] * 1e6:.2f} uA, down {control['down'] * 1e6:.2f} uA at code {code}; "
                     f"overlap up {widths[0] * 1e12:.1f} ps, dn {widths[1] * 1e12:.1f} ps; ring gain "
                     f"{kvco / 1e9:.3f} GHz/V measured, {kvco_isf / 1e9:.3f} GHz/V from the ISF")

    # Shape each source by the loop
    loop = Loop(icp=icp, kvco=kvco, n=N, f_ref=F_REF, r=5e3 * corner.res_scale, c1=17e-12 * corner.cap_scale,
                c2=0.57e-12 * corner.cap_scale)
    high_pass = noise.oscillator_transfer(loop, FREQUENCIES)
    low_pass = noise.current_transfer(loop, FREQUENCIES)
    resistor = noise.resistor_psd(loop.r, corner.temp) / np.abs(loop.r + 1 / (2j * np.pi * FREQUENCIES * loop.c1)) ** 2
    gated = noise.gated_psd(CONTROL_FREQUENCIES, control["on"], control["off"], duty, F_REF) - control["off"]
    analysis = ANALYSIS
    if not np.allclose(CONTROL_FREQUENCIES[analysis], FREQUENCIES, rtol=1e-9):
        raise ValueError("the control grid does not start with the analysis grid")
    sources = {
        "ring_tail": sum(rates[name] for name, nets, _ in devices if nets[1] in ("vbp", "vbn")),
        "ring_switch": sum(rates[name] for name, nets, _ in devices if nets[1] not in ("vbp", "vbn")),
        "vtoi": np.abs(control["probe_gain"]) ** 2 * control["referred"][analysis],
    }
    output = {name: noise.free_phase_psd(FREQUENCIES, rate, carrier) * high_pass for name, rate in sources.items()}
    output["pump_bias"] = np.clip(gated[analysis], 0, None) * low_pass
    gate = noise.gated_psd(CONTROL_FREQUENCIES, control["gate"], np.zeros_like(control["gate"]), duty,
                           F_REF)[analysis] * low_pass
    output["filter"] = resistor * low_pass
    output["pump_off_presets"] = np.clip(control["off"][analysis] - resistor, 0, None) * low_pass
    total = sum(output.values())

    # Integrate and report
    jitter = noise.rms_jitter(FREQUENCIES, total, carrier, BAND_LOW, BAND_HIGH)
    power = ring_power + control["power"]
    for name, psd in output.items():
        share = noise.integrate(FREQUENCIES, np.maximum(psd, 1e-300), BAND_LOW, BAND_HIGH)
        figures[f"{name}_ps"] = float(np.sqrt(share) / (2 * np.pi * carrier) * 1e12)
    dominant, _ = noise.worst({name: figures[f"{name}_ps"] for name in output})

    # Bound the pump share with the amplifier's gate noise, which the held analysis leaves out
    gate_share = noise.integrate(FREQUENCIES, np.maximum(gate, 1e-300), BAND_LOW, BAND_HIGH)
    figures["pump_gate_ps"] = float(np.sqrt(gate_share) / (2 * np.pi * carrier) * 1e12)
    bound = bounded_jitter(jitter * 1e12, figures["pump_bias_ps"], figures["pump_gate_ps"])
    ngspice.progress(f"pump gate noise through the up source's gm {figures['pump_gate_ps']:.3f} ps, not in the "
                     f"total; with it the jitter is at most {bound:.3f} ps")
    at_1mhz = float(np.interp(6.0, np.log10(FREQUENCIES), noise.phase_noise_dbc(total)))
    np.savetxt(corner.folder / "phase_noise.csv",
               np.column_stack([FREQUENCIES] + [noise.phase_noise_dbc(np.maximum(psd, 1e-300))
                                                for psd in output.values()] + [noise.phase_noise_dbc(total)]),
               delimiter=",", header="frequency_hz," + ",".join(f"{name}_dbc_hz" for name in output) + ",total_dbc_hz",
               comments="", fmt="%.6g")
    ngspice.progress(f"estimate from simulated sensitivities and device noise: {jitter * 1e12:.3f} ps rms from "
                     f"1 to 100 MHz at {carrier / 1e9:.4f} GHz, L(1 MHz) {at_1mhz:.1f} dBc/Hz, largest share "
                     f"{dominant}")
    ngspice.progress(f"figure of merit from the ring's power ({ring_power * 1e3:.3f} mW, kick run) and the pump, "
                     f"bias and presets ({control['power'] * 1e3:.3f} mW, control deck)")
    figures.update({
        "rms_ps": jitter * 1e12,
        "rms_bound_ps": bound,
        "fom_db": noise.figure_of_merit(jitter, power),
        "fom_power_mw": power * 1e3,
        "ring_power_mw": ring_power * 1e3,
        "l_1mhz_dbc": at_1mhz,
        "carrier_ghz": carrier / 1e9,
        "band": float(band),
        "trim": float(code),
        "v_lock": v_lock,
        "kvco_ghz_per_v": kvco / 1e9,
        "kvco_isf_ghz_per_v": kvco_isf / 1e9,
        "icp_ua": icp * 1e6,
        "overlap_ps": width * 1e12,
        "leak_na": control["leakage"] * 1e9,
        "isf_residual_fs": residual * 1e15,
    })
    return figures
