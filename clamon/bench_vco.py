"""Ring oscillator bench"""
import resource

import numpy as np

from clamon import bands, ngspice

BANDS = 16
TARGET = 5.0e9
CYCLES = 6
SKIP = 2
MAX_STEP = 4e-12
START = 0.1e-9
FIRST_GUESS = 3.8e9
BAND_STEP = 1.0665


def controls(vdd):
    low, high = 0.15, vdd - 0.15
    return np.array([low, (low + vdd / 2) / 2, vdd / 2, (vdd / 2 + high) / 2, high])


def bias(corner, settings):
    """Bias node voltages of the V-to-I alone at each control voltage, to start the ring runs settled."""
    spacing = settings[1] - settings[0]
    body = f"""
vdd vdd 0 {corner.vdd}
vset vc 0 {settings[0]:.4f}
Xvtoi vc vbp vbn vdd 0 ring_vtoi

.control
set wr_singlescale
set wr_vecnames
dc vset {settings[0]:.6f} {settings[-1] + spacing / 10:.6f} {spacing:.6f}
wrdata bias.txt v(vbp) v(vbn)
.endc
"""
    ngspice.run(corner, "vco_bias", body)
    table = ngspice.read_table(corner.folder / "bias.txt")
    if table["v(vbp)"].size != len(settings):
        raise ngspice.SimulationError(f"V-to-I sweep gave {table['v(vbp)'].size} points, not {len(settings)}")
    return list(zip(table["v(vbp)"], table["v(vbn)"]))


def body(corner, band, settings, stops, step, start_bias):
    vdd = corner.vdd
    enables = "\n".join(f"vband{i} c{i} 0 {vdd if i > band else 0}" for i in range(1, BANDS))
    phases = " ".join(f"ph{k}" for k in range(8))
    start = " ".join(f"v(ph{k})={0 if k < 4 else vdd}" for k in range(8))
    start += " v(xring.vbp)={pstart} v(xring.vbn)={nstart} "
    start += " ".join(f"v(xring.xs{stage}.h{side})={vdd - 0.05:.3f} v(xring.xs{stage}.f{side})=0.05"
                      for stage in range(4) for side in "pn")
    loads = "\n".join(f"Xphbuf{k} ph{k} mon{k} vdd 0 phbuf\nCmon{k} mon{k} 0 2f" for k in range(8))
    runs = "\n".join(f"alterparam vstart={value:.4f}\nalterparam pstart={bias[0]:.4f}\n"
                     f"alterparam nstart={bias[1]:.4f}\nreset\nalter vset dc={value:.4f}\n"
                     f"tran 1p {stop:.6g} 0 {step:.3g} uic\n"
                     f"wrdata point{index}.txt v(ph0) i(vring)\ndestroy all"
                     for index, (value, stop, bias) in enumerate(zip(settings, stops, start_bias)))
    return f"""
.options method=trap klu reltol=2e-3
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vset vset 0 {vdd / 2}
Rset vset vc 1k
Cset vc 0 1p
{enables}

* ring on its own supply
Xring vc {' '.join(f'c{i}' for i in range(1, BANDS))} {phases} clk vring 0 ring

* loads: monitor phase buffers, output buffer and the divider's input cell
{loads}
Xoutbuf clk clk_out vdd 0 outbuf
Cspine clk_out 0 {{20f*cap_scale}}
Xdivin clk 0 0 0 clk1 mod3 mod3_b div_clk vdd 0 div_logic
Cdiv clk1 0 1f

* start every point from a running state, because the balanced operating point fails to converge at ff
.param vstart={vdd / 2} pstart={start_bias[0][0]:.4f} nstart={start_bias[0][1]:.4f}
.ic v(vc)={{vstart}} {start}

.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
"""


def point(table, vdd, stop):
    time_axis = table["time"]
    if time_axis[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"transient stopped at {time_axis[-1]:.4g} s of {stop:.4g} s")
    found = bands.cycles(time_axis, table["v(ph0)"], -table["i(vring)"], vdd / 2, SKIP, CYCLES)
    if found is None:
        return None
    frequency, current = found
    return frequency, current * vdd


def sweep_band(corner, band, settings, guesses, start_bias, step=MAX_STEP):
    """Frequency and ring power of one band at each control voltage, and the step that worked.

    guesses: the lowest frequency expected at each control voltage, which sizes each transient.
    """
    name = f"vco_band{band:02d}"
    stretch = 1.0
    for attempt in range(4):
        stops = [np.ceil((START + (SKIP + CYCLES + 2.5) * stretch / guess) / 1e-12) * 1e-12 for guess in guesses]
        for index in range(len(settings)):
            (corner.folder / f"point{index}.txt").unlink(missing_ok=True)
        try:
            ngspice.run(corner, name, body(corner, band, settings, stops, step, start_bias), levels=("ring",))
        except ngspice.SimulationError as error:
            # Halve the step once when Newton stalls, a hazard of these models at the fast corner
            if "timestep too small" not in str(error).lower() or step < MAX_STEP * 0.99:
                raise
            ngspice.progress(f"band {band}: timestep collapsed, rerunning at {step / 2 * 1e12:.2f} ps")
            step /= 2
            continue
        results = [point(ngspice.read_table(corner.folder / f"point{index}.txt"), corner.vdd, stop)
                   for index, stop in enumerate(stops)]
        if all(result is not None for result in results):
            return np.array(results), step
        ngspice.progress(f"band {band}: too few cycles, running longer")
        stretch *= 1.6
    raise ngspice.SimulationError(f"band {band} did not make {CYCLES} cycles; see {corner.folder / name}.log")


def sweep(corner, settings):
    """Frequency (Hz) and ring power (W) of every band at each control voltage, one row a band."""
    frequency = np.zeros((BANDS, settings.size))
    power = np.zeros((BANDS, settings.size))

    # Sweep from the fastest band down, sizing each run from the two bands above and keeping a halved step
    guesses = np.full(settings.size, FIRST_GUESS)
    start_bias = bias(corner, settings)
    step = MAX_STEP
    for band in reversed(range(BANDS)):
        results, step = sweep_band(corner, band, settings, guesses, start_bias, step)
        frequency[band], power[band] = results[:, 0], results[:, 1]
        ratio = frequency[band + 1] / frequency[band] if band < BANDS - 1 else np.full(settings.size, BAND_STEP)
        guesses = 0.97 * frequency[band] / ratio
        ngspice.progress(f"band {band:2d}: " + " ".join(f"{value / 1e9:6.3f}" for value in frequency[band]) + " GHz")
    return frequency, power


def run(corner):
    settings = controls(corner.vdd)
    middle = 2
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    frequency, power = sweep(corner, settings)

    # Keep the tuning table for the datasheet plot
    header = "band," + ",".join(f"f_at_{value:.4f}V_hz" for value in settings)
    rows = np.column_stack([np.arange(BANDS), frequency])
    np.savetxt(corner.folder / "tuning.csv", rows, delimiter=",", header=header, comments="", fmt="%.6g")

    # Coverage, overlap and reach
    lows, highs = bands.limits(frequency)
    overlap = bands.overlaps(lows, highs)
    reach_low, reach_high = bands.reaches(lows, frequency[:, middle], highs)
    spread = np.array([bands.gain_spread(settings, row) for row in frequency])

    # Report every band
    ngspice.progress(f"vco at {corner.name}: control " + " ".join(f"{value:.3f}" for value in settings) + " V")
    ngspice.progress("band  f_low   f_mid   f_high GHz  reach -/+ %  gain spread %  overlap to next %  power at V_mid mW")
    for band in range(BANDS):
        following = f"{overlap[band]:7.1f}" if band < BANDS - 1 else "      -"
        ngspice.progress(f"{band:4d}  {lows[band] / 1e9:6.3f}  {frequency[band, middle] / 1e9:6.3f}  "
                         f"{highs[band] / 1e9:6.3f}  {reach_low[band]:6.1f} {reach_high[band]:6.1f}  "
                         f"{spread[band]:8.1f}  {following}  {power[band, middle] * 1e3:7.3f}")

    # Gain and power where the ring makes 5 GHz, in the band whose V_mid frequency is nearest
    order = np.argsort(np.abs(np.log(frequency[:, middle] / TARGET)))
    found = None
    for band in order:
        found = bands.operating_point(settings, frequency[band], TARGET, power[band])
        if found is not None:
            break
    control, gain, watts = found if found is not None else (np.nan, np.nan, np.nan)
    if found is not None:
        ngspice.progress(f"5 GHz in band {band} at vc {control:.3f} V")
    ngspice.progress(f"ngspice cpu {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.0f} s")

    return {
        "fmin_ghz": lows[0] / 1e9,
        "fmax_ghz": highs[-1] / 1e9,
        "overlap_min_pct": float(overlap.min()),
        "reach_low_min_pct": float(reach_low.min()),
        "reach_high_min_pct": float(reach_high.min()),
        "gain_spread_max_pct": float(spread.max()),
        "kvco_ghz_per_v": gain / 1e9,
        "ring_power_mw": watts * 1e3,
    }
