"""Bias and preset bench"""
from clamon import ngspice
from clamon.bias import DECKS, SETTLE_BAND, largest_magnitude, levels, precharge, settling_time, startup

WINDOW_EDGE = 0.15


def follow(corner):
    """Follow error and leakage with the loop selected and vctrl held at three levels."""
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    body = ngspice.fill(DECKS / "bias_follow.spice", {"LOW": low, "HIGH": high, "STEP": (high - low) / 2})
    _, table = ngspice.run(corner, "follow", body, data="follow.txt")
    if table["v(vctrl)"].size != 3:
        raise ngspice.SimulationError("follow: expected three vctrl levels")
    return {"follow_error_mv": largest_magnitude(table["v(vc)"] - table["v(vctrl)"]) * 1e3,
            "leak_na": largest_magnitude(table["i(vctrl)"]) * 1e9}


def restart(corner, target):
    """Times for I_b to settle with en held high, after a supply ramp and from the forced zero-current state."""
    stop = 15e-9
    cases = {"ramp": ("pwl(0 0 1n {vdd})", "", 1e-9),
             "zero": ("{vdd}", ".ic v(xbias.vbn)=0 v(xbias.vbp)={vdd}", 0.0)}
    times = {}
    for name, (source, initial, start) in cases.items():
        body = ngspice.fill(DECKS / "bias_restart.spice",
                            {"SUPPLY": source, "INITIAL": initial, "STOP": stop, "DATA": f"{name}.txt"})
        _, table = ngspice.run(corner, name, body, stop=stop, data=f"{name}.txt")
        times[name] = settling_time(table["time"], table["i(vmeter)"], target, SETTLE_BAND * target, start) * 1e9
    return times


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
