"""Closes the logic's loops around the plant"""
import random

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from clamon.plant import Outputs, Plant

PERIOD_PS = 4000
SETTLE_PS = 1
MON_DELAY_PS = 10
DIV_HIGH_PS = 400

STATES = ("idle", "start", "band", "zero", "trim", "precharge", "acquire", "locked", "fail")

# Registers
CTRL, STATUS, BAND, TRIM, COUNT, PHASE, ZERO, GAIN, SELFTEST = range(9)


def ctrl_word(enable=1, n=20, restart=0, selftest=0, band_override=0, trim_override=0, load_override=0,
              load=0):
    return (enable | n << 1 | restart << 6 | selftest << 7 | band_override << 8 | trim_override << 9
            | load_override << 10 | load << 11)


class HarnessError(RuntimeError):
    pass


class Harness:
    """Drives ref_clk, div_clk and mon of clamon_logic from the plant, one reference period at a time.

    jitter_ps moves each divided pulse at the logic's pin by a whole number of picoseconds drawn
    uniformly from -jitter_ps to jitter_ps with a fixed seed, as jitter between the logic's two clocks
    would. It is 0 unless a case sets it.
    """

    def __init__(self, dut, plant: Plant, seed=1):
        self.dut = dut
        self.plant = plant
        self.jitter_ps = 0
        self.random = random.Random(seed)
        self.div_offsets = []
        self.cycle_index = 0
        self.origin_ps = None
        self.mon = 0
        self.bus = None
        self.bus_hold = 0
        self.rdata = 0
        self.div_high = False
        self.queue = []
        self.states = []
        self.outputs = None
        self.window_starts = []
        self.enabled = None

    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.mon.value = 0
        self.idle_bus()
        await Timer(PERIOD_PS, unit="ps")
        for _ in range(cycles):
            await self.cycle()
        dut.rst_n.value = 1
        await self.cycle()

    def idle_bus(self):
        dut = self.dut
        dut.bus_sel.value = 0
        dut.bus_wr.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0

    def read_outputs(self):
        dut = self.dut
        try:
            return Outputs(
                bias_en=int(dut.bias_en.value), pfd_en=int(dut.pfd_en.value), ctl_sel=int(dut.ctl_sel.value),
                trim=int(dut.trim.value), div_n=int(dut.div_n.value), band_en=int(dut.band_en.value),
                zero=int(dut.zero.value))
        except ValueError as error:
            raise HarnessError(f"unknown output of the logic at cycle {self.cycle_index}: {error}") from None

    def state(self):
        return STATES[int(self.dut.u_ctrl.state.value)]

    def time_s(self):
        """Plant time of the current reference edge."""
        return self.plant.time

    async def cycle(self):
        """One reference period: rising edge, plant step, monitor word, falling edge, divided edges."""
        dut = self.dut
        if self.origin_ps is None:
            self.origin_ps = round(get_sim_time("ps"))
        start_ps = self.origin_ps + self.cycle_index * PERIOD_PS

        dut.ref_clk.value = 1
        await Timer(SETTLE_PS, unit="ps")
        self.rdata = dut.bus_rdata.value
        outputs = self.read_outputs()
        self.outputs = outputs
        name = self.state()
        if not self.states or self.states[-1][0] != name:
            self.states.append([name, self.cycle_index, 0])
        self.states[-1][2] += 1
        if int(dut.u_freq_count.start.value) and not int(dut.u_freq_count.busy.value):
            self.window_starts.append(self.plant.time)

        # Step the plant, with the IP held off while the reset is asserted
        if int(dut.rst_n.value):
            result = self.plant.advance(outputs)
        else:
            result = self.plant.advance(Outputs(0, 0, 2, 4, 20, (1 << 15) - 1, 0))
        mon, self.mon = self.mon, result.mon

        # Schedule this period's pin changes
        events = [(start_ps + MON_DELAY_PS, "mon", mon), (start_ps + PERIOD_PS // 2, "ref", 0),
                  (start_ps + PERIOD_PS // 2, "bus", None)]
        for edge in result.edges:
            rise = start_ps + round((edge - (self.plant.time - self.plant.period)) * 1e12)
            if self.jitter_ps:
                rise += self.random.randint(-self.jitter_ps, self.jitter_ps)

            # Offset of the pulse from the nearest reference edge, before the settling rule below
            self.div_offsets.append((rise - self.origin_ps + PERIOD_PS // 2) % PERIOD_PS - PERIOD_PS // 2)
            self.queue.append((rise, "div", 1))
            self.queue.append((rise + DIV_HIGH_PS, "div", 0))
        self.queue.sort()
        end_ps = start_ps + PERIOD_PS
        events.extend(event for event in self.queue if event[0] < end_ps)
        self.queue = [event for event in self.queue if event[0] >= end_ps]
        events.sort(key=lambda event: event[0])

        now = start_ps + SETTLE_PS
        for time, kind, value in events:
            # An edge on the reference edge itself moves by the settling picosecond
            if now - SETTLE_PS <= time < now:
                time = now
            if time < now:
                raise HarnessError(f"{kind} event at {time} ps lies before {now} ps")
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            if kind == "mon":
                dut.mon.value = value
            elif kind == "ref":
                dut.ref_clk.value = 0
            elif kind == "bus":
                self.drive_bus()
            else:
                if value == self.div_high:
                    raise HarnessError(f"divided edges overlap at {time} ps")
                self.div_high = bool(value)
                dut.div_clk.value = value
        if end_ps > now:
            await Timer(end_ps - now, unit="ps")
        self.cycle_index += 1

    def drive_bus(self):
        if self.bus is not None and self.bus_hold == 0:
            write, address, data = self.bus
            dut = self.dut
            dut.bus_sel.value = 1
            dut.bus_wr.value = int(write)
            dut.bus_addr.value = address
            dut.bus_wdata.value = data
            self.bus = None
            self.bus_hold = 1
        elif self.bus_hold:
            self.bus_hold = 0
            self.idle_bus()

    async def write(self, address, data):
        self.bus = (True, address, data & 0xFFFF)
        await self.cycle()
        await self.cycle()

    async def read(self, address):
        self.bus = (False, address, 0)
        await self.cycle()
        await self.cycle()
        value = self.rdata
        try:
            return int(value)
        except ValueError:
            raise HarnessError(f"unknown read data from register {address}: {value}") from None

    async def run(self, cycles, until=None):
        """Run up to `cycles` periods, stopping early once until(self) holds; returns whether it did."""
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return True
        return until is None

    def summary(self):
        return [{"state": name, "start": start, "cycles": cycles} for name, start, cycles in self.states]
