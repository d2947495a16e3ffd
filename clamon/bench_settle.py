"""Settling run with a behavioural ring and divider"""
import resource
from pathlib import Path

import numpy as np

from clamon import ROOT, bias, ngspice, settle
from clamon.calibration import calibrated
from clamon.blocks import divider_delay, pump_state
from clamon.measure import crossings
from clamon.model import Loop, agreement, phase_response

TARGET = 5e9
F_REF = 250e6
DIVIDE = 20
PHASE_STEP = 200e-12
REF_DELAY = 2e-9
EDGE = 15e-12
ENABLE = 1e-9
CLOSE = 1.5e-9
LAST = 20
SETTLED = 2e-12
LONGEST = 750
SETTLE_RUNS = (("settle", 40e-12, 40e9, 12e9), ("settle_fine", 30e-12, 50e9, 15e9),
               ("settle_5ps", 5e-12, 40e9, 12e9), ("settle_2.5ps", 2.5e-12, 40e9, 12e9))
PACED_START = 2.6e-9
DECKS = ROOT / "benches"


def _simulator_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def _fit(levels, calibration):
    # fit f(vc) through the calibration's own runs at the three presets
    # The presets bracket the settled control, and f(vc) is not quadratic over a much wider span.
    voltages = [levels["v_lo"], levels["v_mid"], levels["v_hi"]]
    frequencies = [calibration.f_low, calibration.f_mid, calibration.f_high]
    return settle.fit_quadratic(voltages, frequencies)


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


def _loop(corner, icp, coefficients, start, vc):
    _, a1, a2 = coefficients
    return Loop(icp=icp, kvco=a1 + a2 * (start + vc), n=DIVIDE, f_ref=F_REF, r=5e3 * corner.res_scale,
                c1=17e-12 * corner.cap_scale, c2=0.57e-12 * corner.cap_scale)


def _residue(coefficients, start):
    a0, a1, a2 = coefficients
    return a0 + a1 * start + a2 * start ** 2 - DIVIDE * F_REF


def run_cycles(corner, icp, coefficients, start):
    """Reference cycles of the settling run: until the model has settled within SETTLED, then LAST more.

    start: the control voltage that the run starts from.
    """
    predicted = phase_response(_loop(corner, icp, coefficients, start, start), PHASE_STEP, LONGEST,
                               residue=_residue(coefficients, start))
    settled = settle.settled_cycle(predicted, SETTLED)
    if settled > LONGEST - LAST:
        raise ngspice.SimulationError(f"the model does not settle within {SETTLED * 1e12:g} ps in {LONGEST} cycles")
    return settled + LAST


def _settle_deck(corner, coefficients, delay, step, stop, initial, trim, start, pace=(40e9, 12e9)):
    vdd = corner.vdd
    a0, a1, a2 = coefficients
    fdiv = (a0 + a1 * start + a2 * start ** 2) / DIVIDE

    # first feedback edge lands PHASE_STEP after the first reference edge
    phase0 = (-fdiv * (REF_DELAY + PHASE_STEP - delay)) % 1.0
    trim = _bits(trim, 4)
    held = ["vctrl", "vc"] + [f"xfilter.{node}" for node in _subckt_nodes(corner.netlist, "filter")]
    values = {
        "VDD": f"{vdd:.6g}",
        "REF_START": f"{REF_DELAY - EDGE:.6g}", "REF_HIGH": f"{0.5 / F_REF - EDGE:.6g}", "REF_PERIOD": f"{1 / F_REF:.6g}",
        "ENABLE": f"{ENABLE:.4g}", "ENABLE_END": f"{ENABLE + 20e-12:.4g}",
        "CLOSE": f"{CLOSE:.4g}", "CLOSE_END": f"{CLOSE + 20e-12:.4g}",
        "VCODIV": str(ROOT / "benches" / "settle_vcodiv.spice"),
        "A0": f"{a0:.9g}", "A1": f"{a1:.9g}", "A2": f"{a2:.9g}", "NDIV": str(DIVIDE), "FREF": f"{F_REF:.6g}",
        "PHASE0": f"{phase0:.9f}", "DELAY": f"{delay:.6g}",
        "REF_END": f"{REF_DELAY:.6g}", "PACE_START": f"{PACED_START:.4g}",
        "FINE": f"{pace[0]:.4g}", "COARSE": f"{pace[1]:.4g}",
        "HELD": " ".join(f"v({node})={start:.6g}" for node in held),
        "PUMP_STATE": initial,
        "STEP": f"{step:.4g}", "STOP": f"{stop:.6g}",
    }
    values.update({f"T{bit}": f"{vdd * trim[bit]:.6g}" for bit in range(4)})
    return ngspice.fill(DECKS / "settle.spice", values)


def _settle(corner, coefficients, delay, stop, initial, trim, start):
    # rerun with a finer pacer and then at short fixed steps if the solver's step collapses
    # A collapse depends on where the steps fall on an edge, so a second paced run with other step sizes can
    # complete (at ff one did where the first collapsed at 52 ns). The fixed steps come last, because they
    # cost about two and four times as much.
    for attempt, (name, step, fine, coarse) in enumerate(SETTLE_RUNS):
        try:
            deck = _settle_deck(corner, coefficients, delay, step, stop, initial, trim, start, (fine, coarse))
            _, table = ngspice.run(corner, name, deck, stop=stop, data="settle.dat")
            return table
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(SETTLE_RUNS) - 1:
                raise
            ngspice.progress(f"{name} collapsed, rerunning as {SETTLE_RUNS[attempt + 1][0]}")


def run(corner):
    # calibrate and fit the ring and divider, then settle the pump, reporting each stage's simulator time
    started = _simulator_seconds()
    levels = bias.levels(corner)
    middle = levels["v_mid"]
    ngspice.progress(f"presets {levels['v_lo']:.4f}, {middle:.4f} and {levels['v_hi']:.4f} V")
    calibration = calibrated(corner, levels, DIVIDE)
    band, trim = calibration.band, calibration.code
    coefficients = _fit(levels, calibration)
    delay = divider_delay(corner)
    fitted = _simulator_seconds()
    ngspice.progress(f"calibration and divider: {fitted - started:.1f} s of simulator CPU")
    a0, a1, a2 = coefficients
    level = corner.vdd / 2
    icp, initial = pump_state(corner, middle, trim, prefix="")
    pumped = _simulator_seconds()
    ngspice.progress(f"pump start: {pumped - fitted:.1f} s of simulator CPU")

    # run until the model has settled, then the held cycles
    cycles = run_cycles(corner, icp, coefficients, middle)

    # run once more, half as long again, if the run itself had not settled before its held cycles
    for attempt in range(2):
        stop = REF_DELAY + (cycles - 0.5) / F_REF
        ngspice.progress(f"settling run, band {band}, {cycles} cycles, {stop * 1e9:.1f} ns")
        table = _settle(corner, coefficients, delay, stop, initial, trim, middle)
        time = table["time"]
        errors = settle.phase_errors(crossings(time, table["v(ref)"], level),
                                     crossings(time, table["v(fb)"], level))
        settled = settle.settled_cycle(errors, SETTLED, np.mean(errors[-LAST:]))
        ngspice.progress(f"run within {SETTLED * 1e12:g} ps of its held mean from cycle {settled} of {errors.size}")
        if settled <= errors.size - LAST:
            break
        cycles = int(1.5 * cycles)
    else:
        raise ngspice.SimulationError(f"settling run had not settled {LAST} cycles before its end")
    ngspice.progress(f"settling run: {_simulator_seconds() - pumped:.1f} s of simulator CPU")
    for cycle in range(0, errors.size, 25):
        ngspice.progress(f"cycle {cycle}: phase error {errors[cycle] * 1e12:.2f} ps")
    figures = settle.settling(errors, LAST)
    figures["cycles"] = float(errors.size)
    figures["settled_cycle"] = float(settled)

    # ripple over the last cycles through the gain at the settled control
    start = time[-1] - LAST / F_REF
    vc_settled = settle.average(time, table["v(vc)"], start, time[-1])
    kvco = a1 + 2 * a2 * vc_settled
    ripple = settle.amplitude(time, table["v(vc)"], F_REF, start, LAST)
    figures["spur_dbc"] = settle.spur_dbc(ripple, kvco, F_REF)
    figures["kvco_ghz_per_v"] = kvco / 1e9
    figures["band"] = float(band)
    figures["trim"] = float(trim)
    figures["vc_settled_v"] = vc_settled
    figures["ripple_uv"] = ripple * 1e6
    figures["divider_delay_ps"] = delay * 1e12
    figures["f_mid_ghz"] = (a0 + a1 * middle + a2 * middle ** 2) / 1e9

    # compare with the sampled model from this corner's pump current and ring fit
    predicted = phase_response(_loop(corner, icp, coefficients, middle, vc_settled), errors[0], errors.size,
                               residue=_residue(coefficients, middle))
    for cycle in range(0, errors.size, 25):
        ngspice.progress(f"cycle {cycle}: model {predicted[cycle] * 1e12:.2f} ps, run {errors[cycle] * 1e12:.2f} ps")
    figures["agreement_pct"] = agreement(predicted, errors, errors[0])
    np.savetxt(corner.folder / "response.csv", np.column_stack([np.arange(errors.size), errors, predicted]),
               delimiter=",", header="cycle,run_s,model_s", comments="", fmt="%.6g")
    figures["icp_ua"] = icp * 1e6
    return figures
