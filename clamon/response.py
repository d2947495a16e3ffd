"""Loop response measurements"""
import numpy as np


def phase_errors(reference_edges, feedback_edges):
    """Feedback minus reference edge time, pairing each reference edge with the nearest feedback edge."""
    reference = _edges(reference_edges, "reference")
    feedback = _edges(feedback_edges, "feedback")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(np.abs(reference - before) <= np.abs(after - reference), before, after)
    return nearest - reference


def correction(errors):
    """Phase error removed toward zero from the first to the last value; negative if it grew or turned the wrong way."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("need two or more finite phase errors")
    if errors[0] == 0:
        raise ValueError("no phase error to correct at the first cycle")
    return float(np.sign(errors[0]) * (errors[0] - errors[-1]))


def _edges(edges, name):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError(f"need two or more {name} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges must be finite and increasing")
    return edges
