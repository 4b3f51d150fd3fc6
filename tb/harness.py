"""Closed-loop testbench around noatak_ctrl."""

import math

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from noatak import calibration, counts, model
from plant import LoopModel, RailedLoop

PHASE_WINDOW_S = 1e-9
RING_HZ = 89.7e6
SAMPLER_DELAY_PS = 150

# register addresses
CONTROL = 0x00
STATUS = 0x01
SATURATION = 0x02
BAND = 0x03
CAP_OVERRIDE = 0x04
DELAY_OVERRIDE = 0x05
DELAY_HIGH = 0x06
TRIM = 0x07
DTRIM = 0x08
DTRIM_HIGH = 0x09
INVALID_COUNT = 0x0A
HIGH_COUNT = 0x10
DIFF_COUNT = 0x18

# search status codes
IDLE, BIAS, SEARCH, WAITING, LOCKED, RETRY, OUT_LOW, OUT_HIGH, FAILED, HELD = range(10)


class Bench:
    """Reference, tap200, phase_err and the window flags, made from the loop model as the
    logic sets band, pump scale, preset and DIV16 reset."""

    def __init__(self, dut, fit, fref_hz, start_phase_s=0.5e-9):
        self.dut = dut
        self.fit = fit
        self.period_ps = round(1e12 / fref_hz)
        self.start_phase_s = start_phase_s
        self.faults = {}
        self.first_fault = None
        self.plant = None
        self.held = True
        self.cycle = 0
        self.history = []
        self.problems = []
        self.reference_on = True
        self.tap_hz = 0.0
        self.tap_running = False
        self.next_tap_ps = None
        self.release_cycles = []
        self.sampler = None
        self._previous = None
        self._reset_run = 0

    @property
    def period_s(self):
        return self.period_ps * 1e-12

    # start-up

    async def start(self, enable=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.enable.value = 0
        dut.ref_clk.value = 0
        dut.ring_clk.value = 0
        dut.tap200.value = 0
        dut.phase_err.value = 1
        dut.low.value = 0
        dut.high.value = 0
        dut.s.value = 0
        dut.reg_addr.value = 0
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        cocotb.start_soon(self._reference())
        cocotb.start_soon(self._ring())
        await self.cycles(4)
        dut.rst_n.value = 1
        await self.cycles(4)
        if enable:
            dut.enable.value = 1

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, condition, limit):
        """Wait up to limit reference cycles for condition(); return the cycles taken or None."""
        for taken in range(limit):
            if condition():
                return taken
            await RisingEdge(self.dut.ref_clk)
        return None

    # clocks

    async def _reference(self):
        dut = self.dut
        while True:
            if not self.reference_on:
                dut.ref_clk.value = 0
                await Timer(self.period_ps, unit="ps")
                continue
            start = get_sim_time("ps")
            half = self.period_ps // 2
            events = [(start, "rise"), (start + half, "fall")]
            if self.tap_running and self.tap_hz > 0:
                if self.next_tap_ps is None or self.next_tap_ps < start:
                    self.next_tap_ps = float(start)
                step = 0.5e12 / self.tap_hz
                while self.next_tap_ps < start + self.period_ps:
                    events.append((max(round(self.next_tap_ps), start), "tap"))
                    self.next_tap_ps += step
            events.sort(key=lambda item: (item[0], item[1] != "rise"))
            now = start
            for when, kind in events:
                if when > now:
                    await Timer(when - now, unit="ps")
                    now = when
                if kind == "rise":
                    dut.ref_clk.value = 1
                elif kind == "fall":
                    dut.ref_clk.value = 0
                    self._step()
                elif self.tap_running:
                    dut.tap200.value = 0 if int(dut.tap200.value) else 1
            if start + self.period_ps > now:
                await Timer(start + self.period_ps - now, unit="ps")

    async def _ring(self):
        dut = self.dut
        half = round(0.5e12 / RING_HZ)
        while True:
            # the samplers fire on the rising edge and settle a clock-to-output time later
            if str(dut.ring_en.value) == "1":
                dut.ring_clk.value = 1
                await Timer(SAMPLER_DELAY_PS, unit="ps")
                if self.sampler is not None:
                    rot = dut.rot.value
                    dut.s.value = self.sampler(int(rot) if rot.is_resolvable else 0)
                await Timer(half - SAMPLER_DELAY_PS, unit="ps")
                dut.ring_clk.value = 0
                await Timer(half, unit="ps")
            else:
                await Timer(half, unit="ps")

    # loop

    def _new_plant(self, band, icp):
        if band in self.faults:
            plant = self.faults[band](band)
        else:
            plant = LoopModel(self.fit, band, icp)
        plant.preset(self.fit.preset_v)
        return plant

    def inject(self, plant):
        """Swap the running loop for another plant, carrying its present phase error."""
        error = self.history[-1]["error"] if self.history else 0.0
        plant.preset(self.fit.preset_v)
        plant.release(0.0 if math.isnan(error) else error)
        self.plant = plant

    def _step(self):
        """Run the loop model over the reference cycle that has just begun."""
        dut = self.dut
        self.cycle += 1
        band = int(dut.band.value)
        icp = int(dut.icp.value)
        preset = int(dut.preset.value)
        div16_rst = int(dut.div16_rst.value)
        lock = int(dut.lock.value)
        previous = self._previous or {"preset": 1, "div16_rst": 1}

        if icp != model.pump_code(band):
            self._problem(f"pump code {icp} on band {band}")

        # a new band or pump code, which must come with the preset held
        if self.plant is None or (band, icp) != (self.plant.band, getattr(self.plant, "icp_code", icp)):
            if not preset:
                self._problem(f"band or pump code changed to {band}/{icp} with the loop released")
            self.plant = self._new_plant(band, icp)
            self.held = True

        if preset and not self.held:
            self.plant.preset(self.fit.preset_v)
            self.held = True

        # release, which must free DIV16 and the preset on one edge
        if previous["preset"] and not preset:
            if not (previous["div16_rst"] and not div16_rst):
                self._problem("preset released without DIV16 on the same edge")
            if previous.get("run", 0) < 2:
                self._problem("DIV16 held in reset for under 2 cycles before the release")
            if self.first_fault is not None and not self.release_cycles:
                self.faults[band] = self.first_fault
                self.plant = self._new_plant(band, icp)
            self.plant.release(self.start_phase_s)
            self.held = False
            self.release_cycles.append(self.cycle)
        if not preset and div16_rst:
            self._problem("DIV16 in reset with the preset released")

        result = self.plant.cycle(self.period_s)
        error = result["phase_error_s"]
        mid = result["mid_v"]
        dut.phase_err.value = 0 if abs(error) <= PHASE_WINDOW_S else 1
        dut.low.value = int(mid < self.fit.window_low_v)
        dut.high.value = int(mid > self.fit.window_high_v)

        # tap200 runs whenever DIV16 is out of reset
        self.tap_running = not div16_rst
        if div16_rst:
            dut.tap200.value = 0
            self.next_tap_ps = None
        self.tap_hz = self.plant.frequency_hz(result["vctrl_v"]) / 16

        record = {"cycle": self.cycle, "band": band, "icp": icp, "preset": preset,
                  "div16_rst": div16_rst, "lock": lock, "error": error, "mid": mid,
                  "status": int(dut.registers.search_status.value)}
        self.history.append(record)
        self._reset_run = self._reset_run + 1 if div16_rst else 0
        self._previous = {"preset": preset, "div16_rst": div16_rst, "run": self._reset_run}

    def _problem(self, text):
        if text not in self.problems:
            self.problems.append(text)
            self.dut._log.error("bench: %s at cycle %d", text, self.cycle)

    # registers

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        return int(dut.reg_rdata.value)

    def status(self):
        return int(self.dut.registers.search_status.value)


def railed(fit, offset, window_inside=False):
    """Fault factory: the loop stuck at a rail with this relative frequency error."""
    return lambda band: RailedLoop(fit, band, offset, window_inside)


def selected(phases):
    """Sampler function of eight selectors over fixed phases: sampler j reads phase (j + r)
    mod 8 while rot is bit r, and reads low while rot is zero."""

    def sampler(rot):
        if rot not in [1 << r for r in range(8)]:
            return 0
        r = rot.bit_length() - 1
        return sum(((phases >> ((j + r) % 8)) & 1) << j for j in range(8))

    return sampler


class CountSource:
    """Monitor counts for calibration windows, deposited into bist_count's snapshot.

    An RTL run cannot count 2^18 or 2^22 ring cycles, so the design is built with short
    windows and, as each window ends, its snapshot registers are overwritten with counts that
    noatak.counts draws for the full window from the phases the present trim codes give, the
    invalid words included. The counts are drawn unchecked, so the logic sees what a faulty
    monitor would hand it.
    """

    def __init__(self, dut, plant_seed=3, seed=11, monitor=counts.Monitor()):
        self.dut = dut
        self.plant = calibration.random_plant(np.random.default_rng(plant_seed))
        self.seed = seed
        self.monitor = monitor
        self.windows = []
        self.invalid = []

    def codes(self):
        trim = int(self.dut.trim.value)
        dtrim = int(self.dut.dtrim.value)
        return ([(trim >> (4 * k)) & 0xF for k in range(8)],
                [(dtrim >> (6 * k)) & 0x3F for k in range(8)])

    def spacing_error_deg(self):
        return float(np.max(np.abs(self.plant.spacing_error_deg(*self.codes()))))

    async def run(self):
        monitor = self.dut.monitor
        while True:
            await RisingEdge(monitor.ready)
            long_window = int(monitor.long_window.value)
            n = calibration.LONG_WINDOW if long_window else calibration.SHORT_WINDOW
            rise, fall = self.plant.edges(*self.codes())
            drawn = counts.sample_counts(rise, fall, n, self.seed + len(self.windows),
                                         self.monitor, check=False)
            monitor.high_snapshot.value = pack(drawn.high)
            monitor.diff_snapshot.value = pack(drawn.diff)
            monitor.invalid_snapshot.value = drawn.invalid
            self.windows.append(long_window)
            self.invalid.append(drawn.invalid)


def pack(values, width=23):
    word = 0
    for k, value in enumerate(values):
        word |= int(value) << (width * k)
    return word
