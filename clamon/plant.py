"""Sampled plant of the analog IP for the logic bench"""
import bisect
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from clamon.figures import BANDS, BlockFigures

PHASES = 32
SUBSTEPS = 8

# ctl_sel codes
LOOP, V_LO, V_MID, V_HI = 0, 1, 2, 3


class PlantError(RuntimeError):
    pass


@dataclass(frozen=True)
class Options:
    """Monitor and ring deviations for the bench's cases.

    monitor: "ideal" (quantised), "inl" (0.5 LSB sinusoidal pattern), "late_phase" (ring phase
    late_phase late by late_lsb) or "garbled" (every eighth word all ones). ring_scale scales the whole ring table, gain_scale the tuning about
    V_mid, pump_scale both pump currents. path_offset_s is the reference path's delay to the arbiter
    clock beyond the ring phase's, which the monitor reads as 32 f path_offset_s codes at the ring
    frequency f of the moment. mix sets the ratio of a division in progress at a change of N, between the old (0)
    and the new N (1).
    """
    monitor: str = "ideal"
    late_phase: int = 3
    late_lsb: float = 1.5
    inl_lsb: float = 0.5
    ring_scale: float = 1.0
    gain_scale: float = 1.0
    pump_scale: float = 1.0
    path_offset_s: float = 206e-12
    mix: float = 0.5
    start_phase: float = 0.3

    def __post_init__(self):
        if self.monitor not in ("ideal", "inl", "late_phase", "garbled"):
            raise PlantError(f"unknown monitor option {self.monitor!r}")
        if not 0 <= self.late_phase < 8:
            raise PlantError("late_phase must be a ring phase 0 to 7")
        if not (self.ring_scale > 0 and self.gain_scale > 0 and self.pump_scale >= 0 and 0 <= self.mix <= 1
                and self.path_offset_s >= 0):
            raise PlantError("ring_scale and gain_scale must be positive, pump_scale and path_offset_s not "
                             "negative, mix within 0 to 1")


def thresholds(options):
    """Sampling instant (LSB after phase 0) at which each code's arbiter turns, per monitor option."""
    codes = np.arange(PHASES, dtype=float)
    if options.monitor == "inl":
        return codes + options.inl_lsb * np.sin(2 * np.pi * codes / 16)
    if options.monitor == "late_phase":
        # An interpolated phase takes the late ring phase's delay in proportion to its weight
        centre = 4 * options.late_phase
        distance = np.abs((codes - centre + PHASES / 2) % PHASES - PHASES / 2)
        return codes + options.late_lsb * np.clip(1 - distance / 4, 0, None)
    return codes


def arbiter_bits(position, edges):
    """Arbiter outputs for a sampling instant in LSB; arbiter k is high from its edge to its complement's."""
    bits = []
    for k in range(PHASES):
        start = edges[k]
        width = (edges[(k + PHASES // 2) % PHASES] - start) % PHASES
        bits.append(1 if (position - start) % PHASES < width else 0)
    return bits


def pulse_time(widths, charges, elapsed):
    """Time (s) over which the linear pump delivers what a pulse gives in its first `elapsed` s.

    widths and charges are one side's measured curve (s and C, rising), whose first point sets the
    linear current. Up to the first width the pump is linear, between widths the charge is
    interpolated, and past the last width it grows at the rate of the last segment, so that a pulse
    that the detector holds over reference edges takes the rate that the widest pulses reached.
    """
    if not (math.isfinite(elapsed) and elapsed >= 0):
        raise PlantError(f"pulse time must be finite and not negative, not {elapsed!r}")
    widths = [0.0] + [float(width) for width in widths]
    current = charges[0] / widths[1]
    times = [0.0] + [float(charge) / current for charge in charges]
    if elapsed <= widths[-1]:
        return float(np.interp(elapsed, widths, times))
    slope = (times[-1] - times[-2]) / (widths[-1] - widths[-2])
    return times[-1] + slope * (elapsed - widths[-1])


def band_of(band_en):
    """Band from the thermometer enables c1..c15 (bit i-1 is c_i); a code that is not a thermometer fails."""
    enables = [(band_en >> (i - 1)) & 1 for i in range(1, BANDS)]
    band = BANDS - 1 - sum(enables)
    if enables != [1 if i > band else 0 for i in range(1, BANDS)]:
        raise PlantError(f"band enables {band_en:015b} are not a thermometer code")
    return band


@dataclass
class Outputs:
    """Pins that the logic drives into the IP during one reference period."""
    bias_en: int
    pfd_en: int
    ctl_sel: int
    trim: int
    div_n: int
    band_en: int
    zero: int


@dataclass
class Period:
    """What the IP gives back for one reference period: divided edges (s) and the next monitor word."""
    edges: list = field(default_factory=list)
    mon: int = 0
    reading: float = 0.0
    true_code: float = 0.0


class Plant:
    """The IP at one corner, stepped one reference period at a time."""

    def __init__(self, figures: BlockFigures, options: Options = Options()):
        if not isinstance(figures, BlockFigures):
            raise PlantError("the plant needs BlockFigures")
        self.figures = figures
        self.options = options
        self.period = 1 / figures.f_ref
        self.step = self.period / SUBSTEPS
        self.edges = thresholds(options)
        self.controls = [float(v) for v in figures.controls]
        self.ring = [[float(f) for f in row] for row in figures.ring_hz]
        self.curves = None
        if len(figures.pump_widths):
            self.curves = {"up": (figures.pump_widths, figures.pump_charge_up),
                           "down": (figures.pump_widths, figures.pump_charge_down)}

        # Precharge: from 0 V to within 5 mV of V_mid in precharge_s
        self.precharge_tau = figures.precharge_s / math.log(figures.v_mid / 5e-3)
        self.precharge_decay = math.exp(-self.step / self.precharge_tau)

        # Filter over one sub-step: series R with C1, shunt C2 on vctrl
        tau1 = figures.r * figures.c1
        tau2 = figures.r * figures.c2
        matrix = np.array([[-1 / tau1, 1 / tau1], [1 / tau2, -1 / tau2]])
        self.transition = expm(matrix * self.step).tolist()

        self.time = 0.0
        self.v1 = 0.0
        self.vctrl = 0.0
        self.phase = options.start_phase
        self.n = None
        self.next_edge = None
        self.detector = None
        self.detector_since = 0.0
        self.pending = []
        self.extra = []
        self.mixed = []
        self.running = False
        self.words = 0
        self.log = []

    def frequency(self, band, vc):
        """Ring frequency with the case's table and gain scaling."""
        row = self.ring[band]
        controls = self.controls
        index = min(max(bisect.bisect_right(controls, vc) - 1, 0), len(controls) - 2)
        position = (vc - controls[index]) / (controls[index + 1] - controls[index])
        position = min(max(position, 0.0), 1.0)
        frequency = row[index] + position * (row[index + 1] - row[index])
        if self.options.gain_scale != 1.0:
            middle = self.figures.frequency(band, self.figures.v_mid)
            frequency = middle + self.options.gain_scale * (frequency - middle)
        return frequency * self.options.ring_scale

    def kick(self, volts):
        """Step vctrl and the series capacitor, as a disturbance on the control node would."""
        self.vctrl += volts
        self.v1 += volts

    def add_pulse(self, time):
        """Add one divided pulse on the logic's div_clk alone, as a glitch would."""
        self.extra.append(time)

    def _pulse(self, side, begin, end):
        """Linear-pump time of [begin, end) within the pulse that began at detector_since."""
        if self.curves is None:
            return end - begin
        widths, charges = self.curves[side]
        since = self.detector_since
        return pulse_time(widths, charges, end - since) - pulse_time(widths, charges, begin - since)

    def _detector(self, events, start, stop):
        """Up and down time within [start, stop) of a tristate detector, as linear-pump time."""
        up = down = 0.0
        for time, kind in events:
            if self.detector == "up":
                if kind == "div":
                    up += self._pulse("up", max(self.detector_since, start), time)
                    self.detector = None
            elif self.detector == "down":
                if kind == "ref":
                    down += self._pulse("down", max(self.detector_since, start), time)
                    self.detector = None
            else:
                self.detector = "up" if kind == "ref" else "down"
                self.detector_since = time
        if self.detector == "up":
            up += self._pulse("up", max(self.detector_since, start), stop)
        elif self.detector == "down":
            down += self._pulse("down", max(self.detector_since, start), stop)
        return up, down

    def advance(self, outputs: Outputs):
        """Run one reference period from the current reference edge with the logic's outputs."""
        figures = self.figures
        start = self.time
        result = Period()
        if outputs.ctl_sel not in (LOOP, V_LO, V_MID, V_HI):
            raise PlantError(f"ctl_sel {outputs.ctl_sel} out of range")
        if not 10 <= outputs.div_n <= 20:
            raise PlantError(f"divider ratio {outputs.div_n} out of range")
        band = band_of(outputs.band_en)

        # Keep everything off until bias is enabled
        if not outputs.bias_en:
            self.running = False
            self.v1 = self.vctrl = 0.0
            self.detector = None
            self.pending = [edge for edge in self.pending if edge >= start]
            self.time = start + self.period
            result.mon = 0
            result.reading = float("nan")
            return result
        if not self.running:
            self.running = True
            self.n = outputs.div_n
            self.next_edge = math.floor(self.phase) + self.n

        # Mix the old and new ratios in the division in progress at a change of N
        if outputs.div_n != self.n:
            last = self.next_edge - self.n
            mixed = round(self.n + self.options.mix * (outputs.div_n - self.n))
            self.next_edge = max(last + mixed, math.floor(self.phase) + 1)
            self.mixed.append((start, self.n, outputs.div_n, last, self.next_edge))
            self.n = outputs.div_n

        if outputs.pfd_en and not 1 <= outputs.trim <= 15:
            raise PlantError(f"trim code {outputs.trim} out of range with the detector on")
        if not outputs.pfd_en:
            self.detector = None

        for index in range(SUBSTEPS):
            begin = start + index * self.step
            end = begin + self.step
            vc = {LOOP: self.vctrl, V_LO: figures.v_lo, V_MID: figures.v_mid, V_HI: figures.v_hi}[outputs.ctl_sel]
            frequency = self.frequency(band, vc)

            # Find ring edges that end a division
            advanced = self.phase + frequency * self.step
            while self.next_edge <= advanced:
                crossing = begin + (self.next_edge - self.phase) / frequency
                self.pending.append(crossing + figures.divider_delay_s)
                result.edges.append(crossing + figures.divider_delay_s)
                self.next_edge += self.n
                if self.mixed and self.mixed[-1][4] == self.next_edge - self.n:
                    self.mixed[-1] = self.mixed[-1] + (crossing + figures.divider_delay_s,)
            self.phase = advanced

            # Pump while the detector is on
            charge = 0.0
            if outputs.pfd_en:
                events = [(edge, "div") for edge in self.pending if edge < end]
                self.pending = [edge for edge in self.pending if edge >= end]
                if index == 0:
                    events.append((start, "ref"))
                events.sort(key=lambda event: (event[0], event[1] != "ref"))
                up, down = self._detector(events, begin, end)
                current_up, current_down = figures.pump(int(outputs.trim), self.vctrl)
                charge = (current_up * up - current_down * down) * self.options.pump_scale
            else:
                self.pending = [edge for edge in self.pending if edge >= end]

            # Propagate the filter, or precharge it toward V_mid
            if outputs.ctl_sel == LOOP:
                (a, b), (c, d) = self.transition
                self.v1, self.vctrl = a * self.v1 + b * self.vctrl, c * self.v1 + d * self.vctrl
                self.vctrl += charge / figures.c2
            else:
                self.v1 = figures.v_mid + (self.v1 - figures.v_mid) * self.precharge_decay
                self.vctrl = figures.v_mid + (self.vctrl - figures.v_mid) * self.precharge_decay

        # Read the monitor at the next reference edge
        # The zero mode clocks the arbiters from the next ph0 edge through the reference path, so it
        # reads the path's delay alone, in codes of the ring frequency of the moment.
        self.time = start + self.period
        result.edges.extend(edge for edge in self.extra if start <= edge < self.time)
        result.edges.sort()
        self.extra = [edge for edge in self.extra if edge >= self.time]
        offset = PHASES * frequency * self.options.path_offset_s
        result.true_code = PHASES * (self.phase % 1.0)
        position = offset if outputs.zero else result.true_code + offset
        position %= PHASES
        bits = arbiter_bits(position, self.edges)
        result.mon = sum(bit << k for k, bit in enumerate(bits))
        self.words += 1
        if self.options.monitor == "garbled" and self.words % 8 == 0:
            result.mon = (1 << PHASES) - 1
        result.reading = position
        self.log.append((start, band, vc, self.vctrl, frequency))
        return result
