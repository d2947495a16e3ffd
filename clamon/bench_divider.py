"""Divider bench"""
import resource

from clamon import ngspice
from clamon.count import count_error, cycles_per_period, edge_delay, miscounted, window_mean
from clamon.measure import crossings

RATIOS = (8, 10, 15, 20, 31)
NOMINAL = 5e9
HIGHEST = {"tt": 10.0e9, "ss": 7.5e9, "ff": 12.0e9}
LOWEST = 2.5e9
LOWEST_RATIO = 10
EDGE = 15e-12
SOURCE = "1k"
MEASURED_PERIODS = 2
STARTUP_PERIODS = 1.7
STEP = 4e-12
FINE_STEP = 2e-12
STEPS_PER_CYCLE = 50
POWER_RATIO = 20


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck(corner, frequency, ratio, stop, step):
    vdd = corner.vdd
    period = 1 / frequency
    width = period / 2 - EDGE
    lines = [f"Vvdd vdd 0 {vdd}", f"Vdiv vdiv 0 {vdd}"]

    # clock through a source resistance into an inverter pair
    lines += [f"Vclk src 0 PULSE(0 {vdd} {period / 2:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {period:.6g})",
              f"Rclk src ref_in {SOURCE}",
              "Cref_in ref_in 0 {cwire}",
              "Xclk ref_in clk clk_spare vdd 0 refbuf"]

    # static ratio bits
    for bit in range(5):
        level = vdd * ((ratio >> bit) & 1)
        lines += [f"Vn{bit} n{bit}_src 0 {level}", f"Rn{bit} n{bit}_src n{bit} 1k"]

    # divider on its own supply, loaded by the detector fb input and the counter clock
    lines += ["Xdiv clk n0 n1 n2 n3 n4 div_clk vdiv 0 divider",
              "Nfbp fb div_clk vdd vdd pmos_rvt l=20n nfin=2",
              "Nfbn fb div_clk 0 0 nmos_rvt l=20n nfin=2",
              "Ncnp cnt div_clk vdd vdd pmos_rvt l=20n nfin=1",
              "Ncnn cnt div_clk 0 0 nmos_rvt l=20n nfin=1",
              "Cfb fb 0 {cwire}", "Ccnt cnt 0 {cwire}"]

    # Start from zero with uic, because the dynamic TSPC nodes leave the operating point singular
    lines += [".options method=trap",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
              "wrdata divider.txt v(clk) v(div_clk) i(vdiv)", ".endc"]
    return "\n".join(lines)


def _transient(corner, name, frequency, ratio, stop, step):
    # Retry once at half the step when the solver collapses on a clock edge
    try:
        _, table = ngspice.run(corner, name, deck(corner, frequency, ratio, stop, step), levels=("divider",),
                               stop=stop, data="divider.txt")
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        ngspice.progress(f"divider: {name} collapsed its time step, rerun at {step / 2 * 1e12:.2f} ps")
        _, table = ngspice.run(corner, name, deck(corner, frequency, ratio, stop, step / 2), levels=("divider",),
                               stop=stop, data="divider.txt")
    return table


def run_case(corner, frequency, ratio):
    """Counts per divided period, with delay and power over the counted periods."""
    period = 1 / frequency
    # Round the end time as the deck writes it, so the end-of-run check compares like with like
    stop = float(f"{(ratio * (STARTUP_PERIODS + MEASURED_PERIODS) + 8) * period:.6g}")
    step = min(STEP, period / STEPS_PER_CYCLE)

    # Halve the step where the delay is taken, because 4 ps steps read it 1.5 ps late
    if frequency == NOMINAL and ratio == POWER_RATIO:
        step = FINE_STEP
    name = f"divider_{frequency / 1e9:.1f}g_n{ratio}"
    started = _cpu()
    table = _transient(corner, name, frequency, ratio, stop, step)
    t = table["time"]
    half = corner.vdd / 2
    clock = crossings(t, table["v(clk)"], half)
    divided = crossings(t, table["v(div_clk)"], half)

    # Drop the power-up step of div_clk, before the first clock edge
    counted = divided[divided > clock[0]] if clock.size else divided[:0]
    counts = cycles_per_period(clock, counted) if counted.size >= 2 else []
    errors = miscounted(counts, ratio, MEASURED_PERIODS)
    worst = count_error(counts, ratio) if counts else float("nan")

    # Take delay and power over the counted periods
    delay = power = float("nan")
    if counts:
        delay = edge_delay(clock, counted)
        power = -window_mean(t, table["i(vdiv)"], counted[0], counted[-1]) * corner.vdd

    first = (counted[0] - clock[0]) / period if counted.size else float("nan")
    ngspice.progress(f"divider: {frequency / 1e9:.2f} GHz, N {ratio}: first edge after {first:.1f} cycles, "
                     f"counts {counts}, worst error {worst}, "
                     f"delay {delay * 1e12:.1f} ps, power {power * 1e3:.3f} mW, "
                     f"cpu {_cpu() - started:.0f} s")
    return errors, delay, power


def run(corner):
    total_errors = 0
    fmax_ok = 0.0
    delay = power = float("nan")
    for frequency in (NOMINAL, HIGHEST[corner.name]):
        errors = 0
        for ratio in RATIOS:
            case_errors, case_delay, case_power = run_case(corner, frequency, ratio)
            errors += case_errors
            if frequency == NOMINAL and ratio == POWER_RATIO:
                delay, power = case_delay, case_power
        total_errors += errors
        if errors == 0:
            fmax_ok = max(fmax_ok, frequency)

    # Check the slowest use too, where the last cells hold their dynamic nodes longest
    low_errors, _, _ = run_case(corner, LOWEST, LOWEST_RATIO)
    total_errors += low_errors

    return {
        "count_errors": float(total_errors),
        "fmax_ok_ghz": fmax_ok / 1e9,
        "delay_ps": delay * 1e12,
        "power_mw": power * 1e3,
    }
