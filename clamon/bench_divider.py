"""Divider bench"""
import time

import numpy as np

from clamon import ngspice
from clamon.count import count_error, cycles_per_period
from clamon.measure import crossings

RATIOS = (8, 10, 15, 20, 31)
NOMINAL = 5e9
HIGHEST = {"tt": 9.0e9, "ss": 6.5e9, "ff": 11.0e9}
EDGE = 15e-12
SOURCE = "1k"
MEASURED_PERIODS = 2
STEP = {NOMINAL: 1e-12}
COARSE_STEP = 2e-12
POWER_RATIO = 20


def deck(corner, frequency, ratio, stop, step):
    vdd = corner.vdd
    period = 1 / frequency
    width = period / 2 - EDGE
    lines = [f"Vvdd vdd 0 {vdd}", f"Vdiv vdiv 0 {vdd}"]

    # clock through a source resistance into an inverter pair
    lines += [f"Vclk src 0 PULSE(0 {vdd} {period / 2:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {period:.6g})",
              f"Rclk src ref_in {SOURCE}",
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

    lines += [".options method=trap rshunt=1e12",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              "wrdata divider.txt v(clk) v(div_clk) i(vdiv)", ".endc"]
    return "\n".join(lines)


def run_case(corner, frequency, ratio):
    """Counts per divided period, with delay and power over the counted periods."""
    period = 1 / frequency
    stop = (ratio * (2 + MEASURED_PERIODS) + 8) * period
    step = STEP.get(frequency, COARSE_STEP)
    name = f"divider_{frequency / 1e9:.1f}g_n{ratio}"
    started = time.process_time()
    _, table = ngspice.run(corner, name, deck(corner, frequency, ratio, stop, step), levels=("divider",),
                           stop=stop, data="divider.txt")
    t = table["time"]
    half = corner.vdd / 2
    clock = crossings(t, table["v(clk)"], half)
    divided = crossings(t, table["v(div_clk)"], half)

    # Skip the first divided edge, which follows power-up
    counted = divided[1:]
    if counted.size < 2:
        counts = []
    else:
        counts = cycles_per_period(clock, counted)
    errors = sum(1 for count in counts if count != ratio)
    errors += max(0, MEASURED_PERIODS - len(counts))

    # Take delay and power over the counted periods
    delay = power = float("nan")
    if len(counts) >= 1:
        before = np.searchsorted(clock, counted, side="left") - 1
        delay = float(np.mean(counted - clock[before]))
        window = (t >= counted[0]) & (t <= counted[-1])
        current = -np.trapezoid(table["i(vdiv)"][window], t[window]) / (t[window][-1] - t[window][0])
        power = current * corner.vdd

    ngspice.progress(f"divider: {frequency / 1e9:.2f} GHz, N {ratio}: counts {counts}, "
                     f"delay {delay * 1e12:.1f} ps, power {power * 1e3:.3f} mW, "
                     f"cpu {time.process_time() - started:.0f} s")
    return errors, delay, power


def run(corner):
    rates = [NOMINAL, HIGHEST[corner.name]]
    total_errors = 0
    fmax_ok = 0.0
    delay = power = float("nan")
    for frequency in rates:
        errors = 0
        for ratio in RATIOS:
            case_errors, case_delay, case_power = run_case(corner, frequency, ratio)
            errors += case_errors
            if frequency == NOMINAL and ratio == POWER_RATIO:
                delay, power = case_delay, case_power
        total_errors += errors
        if errors == 0:
            fmax_ok = max(fmax_ok, frequency)
    return {
        "count_errors": float(total_errors),
        "fmax_ok_ghz": fmax_ok / 1e9,
        "delay_ps": delay * 1e12,
        "power_mw": power * 1e3,
    }
