"""Settling run with a behavioural ring and divider"""
from pathlib import Path

import numpy as np

from clamon import ROOT, ngspice, settle
from clamon.blocks import TRIM, pump_state
from clamon.measure import crossings
from clamon.model import Loop, agreement, phase_response

TARGET = 5e9
F_REF = 250e6
DIVIDE = 20
BANDS = 16
FIT_STEP = 0.15
PHASE_STEP = 200e-12
REF_DELAY = 2e-9
ENABLE = 1e-9
CLOSE = 1.5e-9
STOP = 1e-6
MAX_STEP = 10e-12
LAST = 20
STEP = 2e-12
CYCLES = 6
BAND_STEP = 1.116
START_UP = 0.8e-9
FIRST_RUN = 3.5e-9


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

    # load each phase with its monitor buffer
    lines += [f"Xphbuf{k} ph{k} pb{k} vdd vss phbuf" for k in range(8)]

    # output buffer on clk into the spine
    lines += ["Xoutbuf clk clk_out vdd vss outbuf", "Cspine clk_out vss 20f"]

    # divider input stage as the clk load
    # Only div_logic sees clk, so it is an exact replica of the divider's load, and it costs a tenth of the
    # whole divider in each band run. The divider itself runs on its own for its delay.
    lines += [f"Vn4 n4 0 {vdd * _bits(DIVIDE, 5)[4]}",
              "Xload clk n4 vss vdd load_clk1 load_mod3 load_mod3b load_div vdd vss div_logic"]

    # start from opposite phases and skip the operating point
    # The ring has no stable operating point to find, so the run starts from initial conditions (uic) with
    # ph0 low and ph4 high.
    lines.append(f".ic v(ph0)=0 v(ph4)={vdd}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g} uic",
              "wrdata ring.dat v(clk)", ".endc"]
    return "\n".join(lines)


def _ring_run(corner, band, vc, stop, name):
    # rerun once at half the step if the solver's step collapses
    for step in (STEP, STEP / 2):
        try:
            _, table = ngspice.run(corner, name if step == STEP else f"{name}_half",
                                   _ring_deck(corner, band, vc, stop, step), levels=("ring",), stop=stop,
                                   data="ring.dat")
            return table
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step < STEP:
                raise
            ngspice.progress(f"{name} collapsed at {step * 1e12:.1f} ps steps, rerunning at half")


def _ring_frequency(corner, band, vc, stop, name):
    # run once more, half as long again, if the guess was too short
    stop = float(f"{stop:.4g}")
    for attempt in range(2):
        table = _ring_run(corner, band, vc, stop, name)
        edges = crossings(table["time"], table["v(clk)"], corner.vdd / 2)
        if edges.size >= CYCLES + 2:
            break
        ngspice.progress(f"{name}: {edges.size} rising edges in {stop * 1e9:.2f} ns")
        stop = float(f"{1.5 * stop:.4g}")
    else:
        raise ngspice.SimulationError(f"{name}: ring made {edges.size} rising edges, fewer than {CYCLES + 2}")
    edges = edges[-(CYCLES + 1):]
    frequency = CYCLES / (edges[-1] - edges[0])
    ngspice.progress(f"band {band} at {vc:.4f} V: {frequency / 1e9:.4f} GHz")
    return frequency


def _divider_deck(corner, stop):
    vdd = corner.vdd
    period = 1 / TARGET
    lines = [".options method=trap",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vclk clk_src 0 PULSE(0 {vdd} 50p 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
             "Rclk clk_src clk_in 1k",
             "Nip clk clk_in vdd vdd pmos_rvt l=20n nfin=4",
             "Nin clk clk_in vss vss nmos_rvt l=20n nfin=4",
             "Cclk clk vss {cwire}"]

    # divide by 20 into a detector-sized load
    ratio = _bits(DIVIDE, 5)
    for bit in range(5):
        lines.append(f"Vn{bit} n{bit} 0 {vdd * ratio[bit]}")
    lines += ["Xdiv clk n0 n1 n2 n3 n4 div_clk vdd vss divider",
              "Nfp fbl div_clk vdd vdd pmos_rvt l=20n nfin=4",
              "Nfn fbl div_clk vss vss nmos_rvt l=20n nfin=4",
              "Cfl fbl vss {cwire}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g} uic",
              "wrdata divider.dat v(clk) v(div_clk)", ".endc"]
    return "\n".join(lines)


def _divider_delay(corner):
    stop = 9e-9
    _, table = ngspice.run(corner, "divider", _divider_deck(corner, stop), levels=("divider",),
                           stop=stop, data="divider.dat")
    level = corner.vdd / 2
    clk = crossings(table["time"], table["v(clk)"], level)
    divided = crossings(table["time"], table["v(div_clk)"], level)
    if divided.size < 1:
        raise ngspice.SimulationError(f"divider made no rising edge in {stop * 1e9:.0f} ns")
    delay = settle.last_delay(clk, divided)
    ngspice.progress(f"divider delay {delay * 1e12:.2f} ps at {TARGET / 1e9:.1f} GHz")
    return delay


def _fit(corner):
    middle = corner.vdd / 2
    found = {}

    # find the band nearest the target at mid control
    # Each run lasts the start-up and seven cycles of the frequency that the band steps predict.
    def band_frequency(band):
        if found:
            nearest = min(found, key=lambda known: abs(known - band))
            guess = found[nearest] * BAND_STEP ** (band - nearest)
            stop = START_UP + 7 / (0.75 * guess)
        else:
            stop = FIRST_RUN
        found[band] = _ring_frequency(corner, band, middle, stop, f"ring_band{band}")
        return found[band]

    band, f_middle = settle.choose_band(band_frequency, TARGET, BANDS)

    # fit f(vc) in that band
    voltages = [middle - FIT_STEP, middle, middle + FIT_STEP]
    frequencies = []
    for index, vc in enumerate(voltages):
        if vc == middle:
            frequencies.append(f_middle)
            continue
        guess = f_middle * (0.6 if vc < middle else 1.0)
        frequencies.append(_ring_frequency(corner, band, vc, START_UP + 7 / guess, f"ring_fit{index}"))
    return band, settle.fit_quadratic(voltages, frequencies), _divider_delay(corner)


def _subckt_nodes(netlist, name):
    """Internal nodes of one subcircuit in a netlist."""
    ports, nodes, inside = [], set(), False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].upper() in "RC":
            nodes.update(words[1:3])
    if not inside:
        raise ngspice.SimulationError(f"no subcircuit {name} in {netlist}")
    return sorted(nodes - set(ports) - {"0"})


def _settle_deck(corner, coefficients, delay, max_step, initial):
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
    lines += [f"Ven en_src 0 PWL(0 0 {ENABLE:.4g} 0 {ENABLE + 20e-12:.4g} {vdd})", "Ren en_src en 1k",
              f"Vbias_en bias_en_src 0 {vdd}", "Rbias_en bias_en_src bias_en 1k"]

    # presets hold vc at V_mid, then close the loop
    lines += ["Vsel0 sel0_src 0 0", "Rsel0 sel0_src sel0 1k",
              f"Vsel1 sel1_src 0 PWL(0 {vdd} {CLOSE:.4g} {vdd} {CLOSE + 20e-12:.4g} 0)", "Rsel1 sel1_src sel1 1k"]
    for bit in range(4):
        lines += [f"Vt{bit} t{bit}_src 0 {vdd * trim[bit]}", f"Rt{bit} t{bit}_src t{bit} 1k"]

    # loop, with the ring's own V-to-I stage as the load on vc
    lines += ["Xpfd ref fb up upb dn dnb en vdd vss pfd",
              "Xcp up upb dn dnb t0 t1 t2 t3 ib_cp vctrl vdd vss cp",
              "Xfilter vctrl vss filter",
              "Xbias bias_en ib_cp ib_pre vdd vss bias",
              "Xpresets ib_pre sel0 sel1 vctrl vc vdd vss presets",
              f"Xvco vc fb phase vdd vss settle_vcodiv a0={a0:.9g} a1={a1:.9g} a2={a2:.9g} ndiv={DIVIDE} "
              f"fref={F_REF:.6g} phase0={phase0:.9f} delay={delay:.6g}",
              f".include {ROOT / 'benches' / 'settle_vcodiv.spice'}",
              "Xvtoi vc vbp vbn vdd vss ring_vtoi"]

    # start with the filter charged to V_mid and skip the operating point
    # The detector's flip-flops have no unique operating point, so the run starts from initial conditions (uic).
    # Precharging C1 through the presets would take some 40 ns, so every filter node starts at V_mid.
    held = ["vctrl", "vc"] + [f"xfilter.{node}" for node in _subckt_nodes(corner.netlist, "filter")]
    lines.append(".ic v(phase)=0 " + " ".join(f"v({node})={vdd / 2:.6g}" for node in held))

    # Give the supply its initial value too, because uic otherwise starts every capacitor to vdd
    # (the pump amplifier's compensation) as if vdd were 0 V and kicks its far node above the rail.
    lines.append(f".ic v(vdd)={vdd:.6g}")
    lines.append(initial)

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {STOP:.4g} 0 {max_step:.4g} uic",
              "wrdata settle.dat v(ref) v(fb) v(vc) v(vctrl) v(phase)", ".endc"]
    return "\n".join(lines)


def _settle(corner, coefficients, delay, initial):
    # rerun at half and then a quarter of the step if the solver's step collapses
    # BSIM-CMG decks here can collapse at one step size and run at a smaller one.
    steps = (MAX_STEP, MAX_STEP / 2, MAX_STEP / 4)
    for attempt, max_step in enumerate(steps):
        try:
            name = ("settle", "settle_half", "settle_quarter")[attempt]
            _, table = ngspice.run(corner, name, _settle_deck(corner, coefficients, delay, max_step, initial),
                                   stop=STOP, data="settle.dat")
            return table
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(steps) - 1:
                raise
            ngspice.progress(f"settling run collapsed at {max_step * 1e12:.1f} ps steps, rerunning at half")


def run(corner):
    band, coefficients, delay = _fit(corner)
    a0, a1, a2 = coefficients

    icp, initial = pump_state(corner, corner.vdd / 2, prefix="")
    ngspice.progress(f"settling run, band {band}, {STOP * 1e6:.0f} us")
    table = _settle(corner, coefficients, delay, initial)
    time = table["time"]
    level = corner.vdd / 2
    errors = settle.phase_errors(crossings(time, table["v(ref)"], level), crossings(time, table["v(fb)"], level))
    for cycle in range(0, errors.size, 25):
        ngspice.progress(f"cycle {cycle}: phase error {errors[cycle] * 1e12:.2f} ps")
    figures = settle.settling(errors, LAST)

    # ripple over the last cycles through the gain at the settled control
    start = time[-1] - LAST / F_REF
    settled = settle.average(time, table["v(vc)"], start, time[-1])
    kvco = a1 + 2 * a2 * settled
    ripple = settle.amplitude(time, table["v(vc)"], F_REF, start, LAST)
    figures["spur_dbc"] = settle.spur_dbc(ripple, kvco, F_REF)
    figures["kvco_ghz_per_v"] = kvco / 1e9
    figures["band"] = float(band)
    figures["vc_settled_v"] = settled
    figures["ripple_uv"] = ripple * 1e6
    figures["divider_delay_ps"] = delay * 1e12
    figures["f_mid_ghz"] = (a0 + a1 * level + a2 * level ** 2) / 1e9

    # Compare with the sampled model from this corner's pump current and ring fit
    loop = Loop(icp=icp, kvco=a1 + a2 * (level + settled), n=DIVIDE, f_ref=F_REF, r=5e3 * corner.res_scale,
                c1=17e-12 * corner.cap_scale, c2=0.57e-12 * corner.cap_scale)
    predicted = phase_response(loop, errors[0], errors.size, residue=figures["f_mid_ghz"] * 1e9 - DIVIDE * F_REF)
    for cycle in range(0, errors.size, 25):
        ngspice.progress(f"cycle {cycle}: model {predicted[cycle] * 1e12:.2f} ps, run {errors[cycle] * 1e12:.2f} ps")
    figures["agreement_pct"] = agreement(predicted, errors, errors[0])
    np.savetxt(corner.folder / "response.csv", np.column_stack([np.arange(errors.size), errors, predicted]),
               delimiter=",", header="cycle,run_s,model_s", comments="", fmt="%.6g")
    figures["icp_ua"] = icp * 1e6
    return figures
