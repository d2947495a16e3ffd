"""Block figures that the loop model and the logic's plant take from the benches"""
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

BANDS = 16
CODES = tuple(range(1, 16))
CURVE = ("pump_widths", "pump_charge_up", "pump_charge_down")


class FiguresError(ValueError):
    pass


def _array(value, shape, name):
    array = np.asarray(value, float)
    if array.shape != shape:
        raise FiguresError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise FiguresError(f"{name} holds a value that is not a finite number")
    return array


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FiguresError(f"{name} must be a positive number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class BlockFigures:
    """One corner's block figures.

    controls: rising control voltages (V) of the ring and pump tables. ring_hz[band][k]: ring frequency
    at controls[k]. pump_up[code - 1][k] and pump_down[code - 1][k]: pump currents (A, both positive) for
    trim codes 1 to 15 with vctrl at controls[k]. precharge_s: cold start to vctrl within 5 mV of V_mid,
    bias start included. divider_delay_s: ring edge to divided edge. source: the run that made them.
    """
    source: str
    corner: str
    vdd: float
    f_ref: float
    r: float
    c1: float
    c2: float
    controls: tuple
    ring_hz: tuple
    pump_up: tuple
    pump_down: tuple
    v_lo: float
    v_mid: float
    v_hi: float
    precharge_s: float
    divider_delay_s: float
    pump_widths: tuple = ()
    pump_charge_up: tuple = ()
    pump_charge_down: tuple = ()

    def __post_init__(self):
        for name in ("source", "corner"):
            if not isinstance(getattr(self, name), str) or not getattr(self, name):
                raise FiguresError(f"{name} must be a non-empty text")
        for name in ("vdd", "f_ref", "r", "c1", "c2", "v_lo", "v_mid", "v_hi", "precharge_s", "divider_delay_s"):
            _positive(getattr(self, name), name)
        controls = np.asarray(self.controls, float)
        if controls.ndim != 1 or controls.size < 3 or np.any(np.diff(controls) <= 0) \
                or not np.all(np.isfinite(controls)):
            raise FiguresError("controls must be three or more rising voltages")
        count = controls.size
        ring = _array(self.ring_hz, (BANDS, count), "ring_hz")
        up = _array(self.pump_up, (len(CODES), count), "pump_up")
        down = _array(self.pump_down, (len(CODES), count), "pump_down")
        if np.any(ring <= 0) or np.any(up <= 0) or np.any(down <= 0):
            raise FiguresError("ring frequencies and pump currents must be positive")
        if not self.v_lo < self.v_mid < self.v_hi < self.vdd:
            raise FiguresError(f"presets out of order: {self.v_lo}, {self.v_mid}, {self.v_hi} V")
        if not (controls[0] <= self.v_lo and self.v_hi <= controls[-1]):
            raise FiguresError("the tables do not cover the presets")
        self._check_curve()

    def _check_curve(self):
        for name in CURVE:
            if not isinstance(getattr(self, name), (tuple, list, np.ndarray)):
                raise FiguresError(f"{name} must be a sequence of numbers")
        sizes = [len(getattr(self, name)) for name in CURVE]
        if not any(sizes):
            return
        if len(set(sizes)) != 1 or sizes[0] < 2:
            raise FiguresError(f"the pump curve needs two or more points on each of {', '.join(CURVE)}")
        widths, up, down = (_array(getattr(self, name), (sizes[0],), name) for name in CURVE)
        if not (widths[0] > 0 and np.all(np.diff(widths) > 0)):
            raise FiguresError("pump_widths must be positive and rising")
        for name, charges in (("pump_charge_up", up), ("pump_charge_down", down)):
            if not (charges[0] > 0 and np.all(np.diff(charges) > 0)):
                raise FiguresError(f"{name} must be positive and rise with the width")

    def frequency(self, band, vc):
        """Ring frequency (Hz) in a band at a control voltage, clamped to the table's ends."""
        table = np.asarray(self.ring_hz[self._band(band)], float)
        return float(np.interp(vc, self.controls, table))

    def slope(self, band, vc):
        """Local ring gain (Hz/V) at vc, from the table segment that holds it."""
        controls = np.asarray(self.controls, float)
        table = np.asarray(self.ring_hz[self._band(band)], float)
        index = int(np.clip(np.searchsorted(controls, vc) - 1, 0, controls.size - 2))
        return float((table[index + 1] - table[index]) / (controls[index + 1] - controls[index]))

    def pump(self, code, vc):
        """Up and down pump currents (A) for a trim code at vctrl = vc."""
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
            raise FiguresError(f"trim code must be 1 to 15, not {code!r}")
        up = float(np.interp(vc, self.controls, self.pump_up[code - 1]))
        down = float(np.interp(vc, self.controls, self.pump_down[code - 1]))
        return up, down

    def _band(self, band):
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
            raise FiguresError(f"band must be 0 to {BANDS - 1}, not {band!r}")
        return int(band)


def save(figures, path):
    # Leave out an empty pump curve, so that figures without one keep their files
    data = {key: (np.asarray(value).tolist() if isinstance(value, (tuple, list, np.ndarray)) else value)
            for key, value in asdict(figures).items() if not (key in CURVE and len(value) == 0)}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    """Figures from a JSON file; a missing file, key or value fails."""
    path = Path(path)
    if not path.exists():
        raise FiguresError(f"no block figures at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FiguresError(f"garbled block figures in {path}: {error}") from None
    if not isinstance(data, dict):
        raise FiguresError(f"garbled block figures in {path}")
    expected = set(BlockFigures.__dataclass_fields__)
    missing, extra = expected - set(data) - set(CURVE), set(data) - expected
    if missing or extra:
        raise FiguresError(f"block figures in {path}: missing {sorted(missing)}, unknown {sorted(extra)}")
    for key in ("controls", "ring_hz", "pump_up", "pump_down"):
        data[key] = tuple(map(tuple, data[key])) if key != "controls" else tuple(data[key])
    for key in CURVE:
        if key in data:
            if not isinstance(data[key], list):
                raise FiguresError(f"garbled {key} in {path}")
            data[key] = tuple(data[key])
    return BlockFigures(**data)
