"""Calibration stand-in for the model bench's tests"""
import numpy as np

GAIN = 0.413
CYCLES = 784


def calibrate(figures, n, folder, gain=GAIN):
    """Band nearest the target at V_mid, trim = round(G N / D), lock where the band makes N f_ref.

    The lock time is the precharge and the planned cycle count, not a simulation of the sequencer.
    """
    target = n * figures.f_ref
    band = int(np.argmin([abs(figures.frequency(b, figures.v_mid) - target) for b in range(16)]))
    d = (figures.frequency(band, figures.v_hi) - figures.frequency(band, figures.v_lo)) / figures.f_ref
    wanted = int(round(gain * n / d))
    trim = int(np.clip(wanted, 1, 15))
    grid = np.linspace(figures.controls[0], figures.controls[-1], 2001)
    curve = np.array([figures.frequency(band, v) for v in grid])
    inside = curve[0] <= target <= curve[-1]
    v_lock = float(np.interp(target, curve, grid)) if inside else float("nan")
    failed = wanted != trim or not inside
    return {"band": band, "trim": trim, "v_lock": v_lock, "cal_fail": failed,
            "lock_time_s": None if failed else figures.precharge_s + CYCLES / figures.f_ref}
