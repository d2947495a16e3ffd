"""Settling run with a behavioural ring and divider"""
import numpy as np

from clamon import ROOT, ngspice, settle
from clamon.measure import crossings

TARGET = 5e9
F_REF = 250e6
DIVIDE = 20
TRIM = 8
BANDS = 16
FIT_STEP = 0.15
PHASE_STEP = 200e-12
REF_DELAY = 1e-9
STOP = 1e-6
LAST = 20


def _bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def _ring_deck(corner, band, vc, stop, step):
    vdd = corner.vdd
    lines = [".options method=trap",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vvc vc 0 {vc}"]

    # select the band elements
    for element in range(1, BANDS):
        lines.append(f"Vc{element} c{element} 0 {vdd if element > band else 0}")
    phases = " ".join(f"ph{k}" for k in range(8))
    controls = " ".join(f"c{element}" for element in range(1, BANDS))
    lines.append(f"Xring vc {controls} {phases} clk vdd vss ring")

    # load each phase with a 4-fin inverter
    for k in range(8):
        lines += [f"Nlp{k} pl{k} ph{k} vdd vdd pmos_rvt l=20n nfin=4",
                  f"Nln{k} pl{k} ph{k} vss vss nmos_rvt l=20n nfin=4",
                  f"Cl{k} pl{k} vss {{cwire}}"]

    # output buffer on clk into the spine
    lines += ["Xoutbuf clk clk_out vdd vss outbuf", "Cspine clk_out vss 20f"]

    # divider on clk, set to N = 20, loaded like the detector input
    ratio = _bits(DIVIDE, 5)
    for bit in range(5):
        lines.append(f"Vn{bit} n{bit} 0 {vdd * ratio[bit]}")
    lines += ["Xdiv clk n0 n1 n2 n3 n4 div_clk vdd vss divider",
              "Nfp fbl div_clk vdd vdd pmos_rvt l=20n nfin=4",
              "Nfn fbl div_clk vss vss nmos_rvt l=20n nfin=4",
              "Cfl fbl vss {cwire}"]

    # kick the ring out of its balanced operating point
    lines.append(f".ic v(ph0)=0 v(ph4)={vdd}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              "wrdata ring.dat v(clk) v(div_clk)", ".endc"]
    return "\n".join(lines)


def _ring(corner, band, vc, stop, step, name):
    _, table = ngspice.run(corner, name, _ring_deck(corner, band, vc, stop, step), levels=("ring", "divider"),
                           stop=stop, data="ring.dat")
    return table


def _last_frequency(table, level, cycles=6):
    edges = crossings(table["time"], table["v(clk)"], level)
    if edges.size < cycles + 2:
        raise ngspice.SimulationError(f"ring made {edges.size} edges, fewer than {cycles + 2}")
    edges = edges[-(cycles + 1):]
    return cycles / (edges[-1] - edges[0])


def _fit(corner):
    vdd = corner.vdd
    middle = vdd / 2

    # find the band nearest the target at mid control
    def band_frequency(band):
        table = _ring(corner, band, middle, 3e-9, 2e-12, f"ring_band{band}")
        frequency = _last_frequency(table, middle)
        ngspice.progress(f"band {band} at {middle:.4f} V: {frequency / 1e9:.4f} GHz")
        return frequency

    band, _ = settle.choose_band(band_frequency, TARGET, BANDS)

    # fit f(vc) in that band, and take the divider delay from the long middle run
    voltages = [middle - FIT_STEP, middle, middle + FIT_STEP]
    frequencies = []
    delay = None
    for index, vc in enumerate(voltages):
        stop = 10e-9 if vc == middle else 3e-9
        table = _ring(corner, band, vc, stop, 1e-12, f"ring_fit{index}")
        frequencies.append(_last_frequency(table, middle))
        ngspice.progress(f"band {band} at {vc:.4f} V: {frequencies[-1] / 1e9:.4f} GHz")
        if vc == middle:
            clk = crossings(table["time"], table["v(clk)"], middle)
            divided = crossings(table["time"], table["v(div_clk)"], middle)
            if divided.size < 2:
                raise ngspice.SimulationError(f"divider made {divided.size} rising edges in {stop * 1e9:.0f} ns")
            delay = settle.last_delay(clk, divided)
            ngspice.progress(f"divider delay {delay * 1e12:.2f} ps")
    return band, settle.fit_quadratic(voltages, frequencies), delay


def _settle_deck(corner, band, coefficients, delay):
    vdd = corner.vdd
    a0, a1, a2 = coefficients
    fdiv = (a0 + a1 * vdd / 2 + a2 * (vdd / 2) ** 2) / DIVIDE

    # first feedback edge lands PHASE_STEP after the first reference edge
    phase0 = (-fdiv * (REF_DELAY + PHASE_STEP - delay)) % 1.0
    trim = _bits(TRIM, 4)
    edge = "15p"
    lines = [".options method=trap",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vref ref_src 0 PULSE(0 {vdd} {REF_DELAY - 15e-12:.6g} {edge} {edge} {0.5 / F_REF - 15e-12:.6g} "
             f"{1 / F_REF:.6g})",
             "Rref ref_src ref_in 1k",
             "Xrefbuf ref_in ref ref_clk vdd vss refbuf",
             "Nrp rcl ref_clk vdd vdd pmos_rvt l=20n nfin=2",
             "Nrn rcl ref_clk vss vss nmos_rvt l=20n nfin=2",
             "Crl rcl vss {cwire}"]

    # bias on from the start, detector enabled after its flip-flops are cleared
    lines += [f"Ven en_src 0 PWL(0 0 200p 0 220p {vdd})", "Ren en_src en 1k",
              f"Vbias_en bias_en_src 0 {vdd}", "Rbias_en bias_en_src bias_en 1k"]

    # presets precharge vctrl and vc to V_mid, then close the loop
    lines += ["Vsel0 sel0_src 0 0", "Rsel0 sel0_src sel0 1k",
              f"Vsel1 sel1_src 0 PWL(0 {vdd} 300p {vdd} 320p 0)", "Rsel1 sel1_src sel1 1k"]
    for bit in range(4):
        lines += [f"Vt{bit} t{bit}_src 0 {vdd * trim[bit]}", f"Rt{bit} t{bit}_src t{bit} 1k"]

    lines += ["Xpfd ref fb up upb dn dnb en vdd vss pfd",
              "Xcp up upb dn dnb t0 t1 t2 t3 ib_cp vctrl vdd vss cp",
              "Xfilter vctrl vss filter",
              "Xbias bias_en ib_cp ib_pre vdd vss bias",
              "Xpresets ib_pre sel0 sel1 vctrl vc vdd vss presets",
              f"Xvco vc fb phase vdd vss settle_vcodiv a0={a0:.9g} a1={a1:.9g} a2={a2:.9g} ndiv={DIVIDE} "
              f"fref={F_REF:.6g} phase0={phase0:.9f} delay={delay:.6g}",
              f".include {ROOT / 'benches' / 'settle_vcodiv.spice'}",
              ".ic v(phase)=0"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {STOP:.4g} 0 10p",
              "wrdata settle.dat v(ref) v(fb) v(vc) v(vctrl) v(phase)", ".endc"]
    return "\n".join(lines)


def run(corner):
    band, coefficients, delay = _fit(corner)
    a0, a1, a2 = coefficients

    ngspice.progress(f"settling run, band {band}, {STOP * 1e6:.0f} us")
    _, table = ngspice.run(corner, "settle", _settle_deck(corner, band, coefficients, delay),
                           stop=STOP, data="settle.dat")
    time = table["time"]
    level = corner.vdd / 2
    errors = settle.phase_errors(crossings(time, table["v(ref)"], level), crossings(time, table["v(fb)"], level))
    for cycle in range(0, errors.size, 25):
        ngspice.progress(f"cycle {cycle}: phase error {errors[cycle] * 1e12:.2f} ps")
    figures = settle.settling(errors, LAST)

    # ripple over the last cycles through the gain at the settled control
    start = time[-1] - LAST / F_REF
    window = time >= start
    settled = float(np.mean(table["v(vc)"][window]))
    kvco = a1 + 2 * a2 * settled
    ripple = settle.amplitude(time, table["v(vc)"], F_REF, start, LAST)
    figures["spur_dbc"] = settle.spur_dbc(ripple, kvco, F_REF)
    figures["kvco_ghz_per_v"] = kvco / 1e9
    figures["band"] = float(band)
    figures["vc_settled_v"] = settled
    figures["ripple_uv"] = ripple * 1e6
    figures["divider_delay_ps"] = delay * 1e12
    figures["f_mid_ghz"] = (a0 + a1 * level + a2 * level ** 2) / 1e9
    return figures
