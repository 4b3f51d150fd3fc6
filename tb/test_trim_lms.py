"""trim_lms against the calibration model."""

import copy

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from noatak import calibration, counts
from noatak.calibration import Plant, TrimLms
from words import bits, pack, unpack

PASS_CYCLES = 20
IDLE_CYCLES = 200
MONITOR = counts.Monitor(rise_delay_ps=37.5, fall_delay_ps=44.0)


class Bench:
    """One trim_lms with its model, fed counts that noatak.counts draws from a plant."""

    def __init__(self, dut, plant, seed, monitor=MONITOR):
        self.dut = dut
        self.plant = plant
        self.rng = np.random.default_rng(seed)
        self.monitor = monitor
        self.model = TrimLms()
        self.windows = 0

    async def reset(self, clock=True):
        dut = self.dut
        if clock:
            cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
        dut.rst_n.value = 0
        dut.start.value = 0
        dut.abort.value = 0
        dut.window_ready.value = 0
        dut.high_counts.value = 0
        dut.diff_counts.value = 0
        await ClockCycles(dut.clk, 3)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 4)
        await FallingEdge(dut.clk)
        self.compare("reset")

    def codes(self):
        return unpack(self.dut.cap_codes.value, 4), unpack(self.dut.offset_codes.value, 5)

    def compare(self, where):
        dut, model = self.dut, self.model
        cap, offset = self.codes()
        state = {
            "cap": (cap, model.cap),
            "offset": (offset, model.offset),
            "busy": (int(dut.busy.value), int(model.busy)),
            "done": (int(dut.done.value), int(model.done)),
            "failed": (int(dut.failed.value), int(model.failed)),
            "pair_saturated": (bits(dut.pair_saturated.value, 4), model.pair_saturated),
            "offset_saturated": (bits(dut.offset_saturated.value, 8), model.offset_saturated),
        }
        for name, (rtl, python) in state.items():
            assert rtl == python, f"{where}: {name} is {rtl} in the RTL and {python} in the model"

    async def start(self):
        await FallingEdge(self.dut.clk)
        self.dut.start.value = 1
        self.model.start()
        await FallingEdge(self.dut.clk)
        self.dut.start.value = 0

    async def wait_request(self):
        """Wait for the next window request or the end of the run; return True on a request."""
        dut = self.dut
        for _ in range(PASS_CYCLES):
            if int(dut.window_req.value) or not int(dut.busy.value):
                break
            await FallingEdge(dut.clk)
        else:
            raise AssertionError(f"no window request or end within {PASS_CYCLES} cycles")
        return bool(int(dut.window_req.value))

    def draw(self):
        cap, offset = self.codes()
        rise, fall = self.plant.edges(cap, offset)
        return counts.sample_counts(rise, fall, self.model.window, int(self.rng.integers(1 << 62)),
                                    self.monitor)

    async def serve(self, drawn):
        """Hand one window's counts to the RTL and the same counts to the model."""
        dut = self.dut
        assert int(dut.window_long.value) == int(self.model.window_long), "window length differs"
        dut.high_counts.value = pack(drawn.high, 23)
        dut.diff_counts.value = pack(drawn.diff, 23)
        dut.window_ready.value = 1
        await FallingEdge(dut.clk)
        dut.window_ready.value = 0
        self.model.update(drawn.high, drawn.diff)
        self.windows += 1

    def crafted(self, first, second):
        """Counts with every H at N/2 and lanes 0 and 1 at 4 s - N = first and second."""
        n = self.model.window
        lanes = [first, second] + [0] * 6
        return counts.Counts(high=np.full(8, n // 2), diff=np.array([(n + u) // 4 for u in lanes]), n=n)

    async def serve_lanes(self, first, second):
        drawn = self.crafted(first, second)
        assert await self.wait_request()
        self.compare(f"before window {self.windows + 1}")
        await self.serve(drawn)
        return self.model.passes["fine" if self.model.fine else "coarse"]

    async def run(self, limit=2 * calibration.PASS_LIMIT + 2, draw=None):
        """Calibrate to the end, comparing every code after every pass."""
        await self.start()
        while await self.wait_request():
            self.compare(f"before window {self.windows + 1}")
            assert self.windows < limit, f"still requesting after {limit} windows"
            await self.serve(draw() if draw else self.draw())
        self.compare(f"end after {self.windows} windows")

    async def quiet(self):
        """The RTL must stay idle, with no further requests."""
        for _ in range(IDLE_CYCLES):
            await FallingEdge(self.dut.clk)
            assert not int(self.dut.window_req.value), "window request after the end"
            assert not int(self.dut.busy.value), "busy after the end"


def untrimmed_plant(seed):
    return calibration.random_plant(np.random.default_rng(seed))


@cocotb.test()
async def calibrates_from_untrimmed(dut):
    """Pair errors within 3 degrees, buffer offsets of 1 to 2 degrees, samplers 6.5 ps apart."""
    for seed in (3, 8):
        plant = untrimmed_plant(seed)
        bench = Bench(dut, plant, seed)
        await bench.reset(clock=seed == 3)
        untrimmed = np.max(np.abs(plant.spacing_error_deg(*bench.codes())))
        await bench.run()
        cap, offset = bench.codes()
        trimmed = np.max(np.abs(plant.spacing_error_deg(cap, offset)))
        dut._log.info("seed %d: %d coarse and %d fine passes, spacing error %.2f -> %.3f degree",
                      seed, bench.model.passes["coarse"], bench.model.passes["fine"], untrimmed, trimmed)
        assert int(dut.done.value) == 1 and int(dut.failed.value) == 0
        assert bench.model.passes["fine"] > 0
        assert trimmed < 0.5
        await bench.quiet()


@cocotb.test()
async def pair_beyond_range_saturates_and_fails(dut):
    """Pair 2 sits 25 degrees late.

    Positions are referred to the mean of all eight, so the other pairs moving late serve as well
    as pair 2 moving early. Its own codes take away 10.4 degrees and the other pairs' codes add
    9.1, which leaves 5.5 degrees that no code can reach.
    """
    plant = Plant(pair_error_deg=np.array([0.5, -0.8, 25.0, 0.3]), offset_error_deg=np.zeros(8))
    bench = Bench(dut, plant, 21)
    await bench.reset()
    await bench.run()
    cap, _ = bench.codes()
    saturated = bits(dut.pair_saturated.value, 4)
    dut._log.info("failed after %d passes, cap codes %s, saturated pairs %s", bench.windows, cap,
                  [p for p in range(4) if saturated[p]])
    assert int(dut.failed.value) == 1 and int(dut.done.value) == 0
    assert any(saturated)
    for pair in range(4):
        if saturated[pair]:
            assert cap[pair] == cap[pair + 4] and cap[pair] in (0, 15)
    assert bench.windows <= calibration.PASS_LIMIT
    await bench.quiet()


@cocotb.test()
async def offset_code_at_rail_holds(dut):
    """Buffers 1 and 5 are 7 degrees of edge off in opposite ways, beyond their offset range."""
    offsets = np.array([0.3, 7.0, -0.2, 0.5, -0.4, -7.0, 0.1, -0.3])
    plant = Plant(pair_error_deg=np.array([1.0, -1.5, 0.5, 0.8]), offset_error_deg=offsets)
    bench = Bench(dut, plant, 31)
    await bench.reset()

    # Follow buffer 1 and 5 codes once they reach their rails
    railed = {}
    original = bench.serve

    async def serve(drawn):
        await original(drawn)
        _, offset = bench.codes()
        for k, rail in ((1, 0), (5, 31)):
            if offset[k] == rail:
                railed.setdefault(k, bench.windows)
            elif k in railed:
                raise AssertionError(f"buffer {k} left its rail after window {bench.windows}")

    bench.serve = serve
    await bench.run()
    _, offset = bench.codes()
    dut._log.info("%s after %d windows, offset codes %s, rails reached at %s",
                  "done" if int(dut.done.value) else "failed", bench.windows, offset, railed)
    assert offset[1] == 0 and offset[5] == 31
    assert bits(dut.offset_saturated.value, 8) == [k in (1, 5) for k in range(8)]
    assert not int(dut.busy.value)
    await bench.quiet()


@cocotb.test()
async def hunting_fails_at_pass_limit(dut):
    """Counts that flip pair 0's error every window never let the coarse step rest."""
    plant = Plant(pair_error_deg=np.zeros(4), offset_error_deg=np.zeros(8))
    bench = Bench(dut, plant, 41)
    await bench.reset()
    flip = iter(range(10 ** 6))

    def draw():
        sign = 1.0 if next(flip) % 2 else -1.0
        shifted = Plant(pair_error_deg=np.array([3.0 * sign, 0.0, 0.0, 0.0]),
                        offset_error_deg=np.zeros(8))
        cap, offset = bench.codes()
        rise, fall = shifted.edges(cap, offset)
        return counts.sample_counts(rise, fall, bench.model.window, int(bench.rng.integers(1 << 62)),
                                    bench.monitor)

    await bench.run(draw=draw)
    dut._log.info("failed after %d passes", bench.windows)
    assert int(dut.failed.value) == 1
    assert bench.windows == calibration.PASS_LIMIT
    assert not any(bits(dut.pair_saturated.value, 4))
    await bench.quiet()


@cocotb.test()
async def abort_keeps_codes(dut):
    """Abort while waiting for a window, and again while a window is being worked out."""
    plant = untrimmed_plant(9)
    bench = Bench(dut, plant, 51)
    await bench.reset()

    for served in (3, 2):
        await bench.start()
        for _ in range(served):
            assert await bench.wait_request()
            bench.compare(f"window {bench.windows + 1}")
            await bench.serve(bench.draw())
        assert await bench.wait_request()
        before = bench.codes()

        # Abort in the request state, or one cycle after counts that move every pair arrive
        if served == 2:
            drawn = bench.crafted(0, 40000)
            would_move = copy.deepcopy(bench.model).update(drawn.high, drawn.diff)
            assert would_move, "the aborted window would have moved no code"
            dut.high_counts.value = pack(drawn.high, 23)
            dut.diff_counts.value = pack(drawn.diff, 23)
            dut.window_ready.value = 1
            await FallingEdge(dut.clk)
            dut.window_ready.value = 0
        dut.abort.value = 1
        bench.model.abort()
        await FallingEdge(dut.clk)
        dut.abort.value = 0
        for _ in range(5):
            await FallingEdge(dut.clk)
        dut._log.info("aborted after %d windows, codes kept %s", bench.windows, bench.codes())
        assert bench.codes() == before
        assert not int(dut.busy.value) and not int(dut.done.value)
        bench.compare("after abort")
        await bench.quiet()

    # A new start after an abort runs to the end from the kept codes
    bench.model = TrimLms(*bench.codes())
    await bench.run()
    assert int(dut.done.value) == 1


@cocotb.test()
async def dead_zone_edges(dut):
    """Errors just inside and just outside both dead zones.

    With H(k) = N/2, lanes 0 and 1 at 4y and 4z give a pair 0 sum of -24y - 16z and
    E(0) = -28y - 24z, so the values below sit on either side of 37282 and 149130.
    """
    bench = Bench(dut, None, 61)
    await bench.reset()
    await bench.start()

    # Coarse: pair 0 sum -37280 holds, -37288 steps cell 0 up
    await bench.serve_lanes(0, 4 * 2330)
    assert bench.model.cap == [8] * 8
    await bench.serve_lanes(4, 4 * 2329)
    assert bench.model.cap == [9, 8, 8, 8, 8, 8, 8, 8]
    for _ in range(2):
        await bench.serve_lanes(0, 0)
    assert bench.model.fine

    # Fine: E(0) = -149128 holds, -149132 steps buffer 0 up
    await bench.serve_lanes(16, 4 * 6209)
    assert bench.model.offset == [16] * 8
    await bench.serve_lanes(20, 4 * 6208)
    assert bench.model.offset == [17] + [16] * 7
    for _ in range(2):
        await bench.serve_lanes(0, 0)
    await bench.wait_request()
    bench.compare("end")
    assert int(dut.done.value) == 1
