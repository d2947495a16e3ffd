"""Loop response measurements"""
import numpy as np


def correction(errors):
    """Phase error removed toward zero from the first to the last value; negative if it grew or turned the wrong way."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("need two or more finite phase errors")
    if errors[0] == 0:
        raise ValueError("no phase error to correct at the first cycle")
    return float(np.sign(errors[0]) * (errors[0] - errors[-1]))
