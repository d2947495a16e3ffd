"""Pump and detector bench

The pump's ibias is fed by a 10 uA current source ramped with the supply, standing in for the bias
cell's ib_cp output until that cell is in the library. Every run starts from zero with uic, because
the operating point of the pump's amplifier loop fails to converge at ff. Held on alone, the up current
runs away from the down current that the amplifier matches it to on the dump node between pulses, so
the up current is measured in pulsed operation, from the charges of the detector run. The width run
feeds the pump from the bias cell, at the trim code that the calibration gives at N = 20, as in the IP.
"""
from clamon import bias, ngspice
from clamon.blocks import detector_edges
from clamon.calibration import calibrated
from clamon.pump import (WIDTHS_PS, average, charge, cp_instance, curve_figures, linearity, mismatch_pct, overlap,
                         static_error, transfer, width_run, write_width_csv)

TRIM = 8
BIAS = 10e-6
RAMP = 0.5e-9
SETTLE = 30e-9
HOLD = 40e-9
AVERAGE = 2e-9
PERIOD = 4e-9
EDGE = 15e-12
OFFSETS_PS = (0, 10, -10, 30, -30)
STATES = {"dn": (0, 1), "off": (0, 0)}
N = 20


def supplies(corner):
    vdd = corner.vdd
    return (f"Vdd vdd 0 pwl(0 0 {RAMP} {vdd})\nVss vss 0 0\n"
            f"Ibias_ref ibr vss pwl(0 0 {RAMP} {BIAS})\n")


def static_run(corner):
    # Step vctrl from mid to the top and then the bottom of the window
    vdd = corner.vdd
    levels = {"mid": vdd / 2, "hi": vdd - 0.15, "lo": 0.15}
    points = ["0 0", f"{RAMP} {levels['mid']}"]
    ends = {}
    t = SETTLE
    for name in ("mid", "hi", "lo"):
        if name != "mid":
            points += [f"{t:.4e} {points[-1].split()[1]}", f"{t + 0.2e-9:.4e} {levels[name]}"]
            t += HOLD
        ends[name] = t
    body = supplies(corner) + f"Vx vx 0 pwl({' '.join(points)})\n"

    # one pump per switch state, each with its own bias feed and ammeter
    for state, (up, dn) in STATES.items():
        logic = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}
        for pin, high in logic.items():
            body += f"V{pin}_{state} {pin}s_{state} 0 pwl(0 0 {RAMP} {vdd * high})\n"
            body += f"R{pin}_{state} {pin}s_{state} {pin}_{state} 1k\n"
        body += f"Ib_{state} ib_{state} vss pwl(0 0 {RAMP} {BIAS})\n"
        body += f"Vm_{state} vx vc_{state} 0\n"
        body += cp_instance(f"cp_{state}", f"up_{state}", f"upb_{state}", f"dn_{state}", f"dnb_{state}", TRIM,
                            f"ib_{state}", f"vc_{state}") + "\n"
    # Run with the pump settling before each window's last 2 ns
    stop = ends["lo"]
    body += f"""
.control
set num_threads=1
tran 5p {stop:.4e} 0 5p uic
set wr_singlescale
set wr_vecnames
wrdata static.txt i(Vm_dn) i(Vm_off)
.endc
"""
    ngspice.progress(f"pump {corner.name}: static currents at trim {TRIM}")
    _, table = ngspice.run(corner, "pump_static", body, stop=stop, data="static.txt")
    time = table["time"]
    # Average each state's current at the end of each level
    figures = {}
    leaks = []
    for name in ("lo", "mid", "hi"):
        start, end = ends[name] - AVERAGE, ends[name]
        # Ammeter current runs from vx into the pump
        i_dn = average(time, table["i(vm_dn)"], start, end)
        i_off = average(time, table["i(vm_off)"], start, end)
        figures[f"i_dn_{name}_ua"] = i_dn * 1e6
        if name != "mid":
            leaks.append(abs(i_off))
    figures["leak_na"] = max(leaks) * 1e9
    return figures


def detector_run(corner):
    # Drive ref and fb through refbuf, one offset a reference cycle, into the pump and filter
    vdd = corner.vdd
    ref, fb = detector_edges(vdd, SETTLE, OFFSETS_PS)
    stop = SETTLE + len(OFFSETS_PS) * PERIOD
    body = supplies(corner) + f"""
Vref refs 0 pwl({ref})
Vfb fbs 0 pwl({fb})
Rref refs ref_in 1k
Rfb fbs fb_in 1k
Xref ref_in ref ref_clk vdd vss refbuf
Xfb fb_in fb fb_clk vdd vss refbuf
Ven ens 0 pwl(0 0 5n 0 5.02n {vdd})
Ren ens en 1k
Xpfd ref fb up upb dn dnb en vdd vss pfd
{cp_instance("cp", "up", "upb", "dn", "dnb", TRIM, "ibr", "vc")}
Vm vc vctrl 0
Xfilter vctrl vss filter
.ic v(vctrl)={vdd / 2} v(xfilter.vz)={vdd / 2}

.control
set num_threads=1
tran 1p {stop:.4e} 0 1p uic
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(up) v(dn) i(Vm)
.endc
"""
    ngspice.progress(f"pump {corner.name}: detector with offsets {OFFSETS_PS} ps")
    _, table = ngspice.run(corner, "pump_detector", body, levels=(), stop=stop, data="detector.txt")
    time = table["time"]

    # Window each cycle from 1 ns before its reference edge
    charges = {}
    figures = {}
    for index, offset in enumerate(OFFSETS_PS):
        start = SETTLE + index * PERIOD - 1e-9
        end = start + PERIOD
        charges[offset] = charge(time, table["i(vm)"], start, end)
        if offset == 0:
            figures["reset_ps"] = overlap(time, table["v(up)"], table["v(dn)"], vdd / 2, start, end) * 1e12
    for offset in OFFSETS_PS:
        side = "zero" if offset == 0 else ("lead" if offset > 0 else "lag") + str(abs(offset))
        figures[f"q_{side}_fc"] = charges[offset] * 1e15
    # Check the transfer for a dead zone and its sign
    ratio, sign = transfer(charges)
    figures["charge_ratio_10_30"] = ratio
    figures["sign_ok"] = sign
    figures["gain_ua"] = (charges[30] - charges[-30]) / 60e-12 * 1e6

    # Take up and down from the charge over 30 ps of lead and lag
    error, up, down = static_error(charges[0], charges[30], charges[-30], 30e-12)
    figures["i_up_pulsed_ua"] = up * 1e6
    figures["i_dn_pulsed_ua"] = down * 1e6
    figures["mismatch_pulsed_pct"] = mismatch_pct([up], [down])
    figures["static_error_ps"] = error * 1e12
    return figures


def width_figures(corner):
    """Charge against pulse width on both sides at the trim that calibration reaches at N = 20."""
    ngspice.progress(f"pump {corner.name}: calibration at N = {N}")
    calibration = calibrated(corner, bias.levels(corner), N)
    ngspice.progress(f"pump {corner.name}: charge against pulse width, {WIDTHS_PS[0]} to {WIDTHS_PS[-1]} ps "
                     f"on both sides at trim {calibration.code}")
    widths, up, down, aligned = width_run(corner, calibration.code)
    ngspice.progress("aligned cycles " + " ".join(f"{value * 1e15:.4f}" for value in aligned) + " fC")
    ratio_up, _ = linearity(widths, up)
    ratio_down, _ = linearity(widths, down)
    for width, q_up, q_down, r_up, r_down in zip(widths, up, down, ratio_up, ratio_down):
        ngspice.progress(f"{width * 1e12:6.0f} ps: up {q_up * 1e15:8.3f} fC ({r_up:.4f} of linear), "
                         f"down {q_down * 1e15:8.3f} fC ({r_down:.4f} of linear)")
    write_width_csv(widths, up, down, corner.folder / "pump_width.csv")
    figures = curve_figures(widths, up, down)
    figures.update({"width_trim": float(calibration.code), "width_band": float(calibration.band)})
    return figures


def run(corner):
    figures = static_run(corner)
    figures.update(detector_run(corner))
    figures.update(width_figures(corner))
    return figures
