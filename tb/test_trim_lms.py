"""trim_lms against the calibration model."""

import copy
import dataclasses

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from noatak import calibration, counts
from noatak.calibration import Plant, TrimLms
from words import bits, pack, unpack

# A coarse pass takes 22 cycles from the counts to the next request, since the lanes are
# worked one a cycle.
PASS_CYCLES = 24
IDLE_CYCLES = 200
MONITOR = counts.Monitor(rise_delay_ps=37.5, fall_delay_ps=44.0)

# A done run must leave every true position inside the hold, less three sigma of the long
# window's position noise (0.05 degree), which a noisy read can still let through.
TRUE_HOLD_DEG = calibration.HOLD_DEG + 0.15


class Bench:
    """One trim_lms with its model, fed counts that noatak.counts draws from a plant."""

    def __init__(self, dut, plant, seed, monitor=MONITOR):
        self.dut = dut
        self.plant = plant
        self.rng = np.random.default_rng(seed)
        self.monitor = monitor
        self.model = TrimLms()
        self.windows = 0
        self.drift = None
        self.last_moves = None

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
        dut.invalid_count.value = 0
        await ClockCycles(dut.clk, 3)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 4)
        await FallingEdge(dut.clk)
        self.compare("reset")

    def codes(self):
        return unpack(self.dut.cap_codes.value, 4), unpack(self.dut.delay_codes.value, 6)

    def compare(self, where):
        dut, model = self.dut, self.model
        cap, delay = self.codes()
        state = {
            "cap": (cap, model.cap),
            "delay": (delay, model.delay),
            "busy": (int(dut.busy.value), int(model.busy)),
            "done": (int(dut.done.value), int(model.done)),
            "failed": (int(dut.failed.value), int(model.failed)),
            "monitor_flagged": (int(dut.monitor_flagged.value), int(model.monitor_flagged)),
            "confirm": (int(dut.confirm.value), int(model.confirming)),
            "pair_saturated": (bits(dut.pair_saturated.value, 4), model.pair_saturated),
            "delay_saturated": (bits(dut.delay_saturated.value, 8), model.delay_saturated),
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
        if self.drift:
            self.plant = self.drift(self.model, self.plant)
        cap, delay = self.codes()
        rise, fall = self.plant.edges(cap, delay)
        return counts.sample_counts(rise, fall, self.model.window, int(self.rng.integers(1 << 62)),
                                    self.monitor, check=False)

    async def serve(self, drawn):
        """Hand one window's counts to the RTL and the same counts to the model."""
        dut = self.dut
        assert int(dut.window_long.value) == int(self.model.window_long), "window length differs"
        invalid = drawn.invalid or 0
        dut.high_counts.value = pack(drawn.high, 23)
        dut.diff_counts.value = pack(drawn.diff, 23)
        dut.invalid_count.value = invalid
        dut.window_ready.value = 1
        await FallingEdge(dut.clk)
        dut.window_ready.value = 0
        self.last_moves = self.model.update(drawn.high, drawn.diff, invalid)
        self.windows += 1

    def crafted(self, first, second, miss=0, invalid=0):
        """Counts with every H at N/2 and lanes 0 and 1 at 4 s - N = first and second.

        Lane 7 takes the opposite of their sum, so the disagreements add to exactly 2N (less
        miss) and the positions do not change, since no position depends on lane 7.
        """
        n = self.model.window
        lanes = [first, second] + [0] * 5 + [-first - second - 4 * miss]
        return counts.Counts(high=np.full(8, n // 2), diff=np.array([(n + u) // 4 for u in lanes]),
                             n=n, invalid=invalid)

    async def serve_lanes(self, first, second, miss=0, invalid=0):
        drawn = self.crafted(first, second, miss, invalid)
        assert await self.wait_request()
        self.compare(f"before window {self.windows + 1}")
        await self.serve(drawn)
        return self.model.passes["fine" if self.model.fine else "coarse"]

    async def run(self, limit=2 * calibration.PASS_LIMIT + 2, draw=None):
        """Calibrate to the end, comparing every code after every pass."""
        await self.start()
        before = self.codes()
        while await self.wait_request():
            self.compare(f"before window {self.windows + 1}")
            assert self.windows < limit, f"still requesting after {limit} windows"
            before = self.codes()
            await self.serve(draw() if draw else self.draw())
        self.compare(f"end after {self.windows} windows")

        # done only from a confirming window that moved nothing
        if int(self.dut.done.value):
            assert self.codes() == before, "done asserted in a pass that moved a code"
            assert not self.last_moves and self.model.passes["confirm"] > 0

    def true_reading(self):
        """Check a done run against the plant's true positions at the final codes."""
        positions = self.plant.positions_deg(*self.codes())
        worst = float(np.max(np.abs(positions)))
        if int(self.dut.done.value):
            assert worst <= TRUE_HOLD_DEG, (
                f"done with a true position {worst:.3f} degree off: {np.round(positions, 3)}")
        else:
            assert int(self.dut.failed.value), "neither done nor failed"
        return worst

    async def quiet(self):
        """The RTL must stay idle, with no further requests."""
        for _ in range(IDLE_CYCLES):
            await FallingEdge(self.dut.clk)
            assert not int(self.dut.window_req.value), "window request after the end"
            assert not int(self.dut.busy.value), "busy after the end"


def untrimmed_plant(seed):
    return calibration.random_plant(np.random.default_rng(seed))


def shift_at_confirm(phase, degrees):
    """Drift that moves one phase's delay as the first confirming window is drawn."""
    shifted = []

    def drift(model, plant):
        if model.confirming and not shifted:
            shifted.append(model.passes["fine"])
            delay = np.array(plant.delay_error_deg, dtype=float)
            delay[phase] += degrees
            return dataclasses.replace(plant, delay_error_deg=delay)
        return plant

    return drift, shifted


@cocotb.test()
async def calibrates_from_untrimmed(dut):
    """Pair errors within 3 degrees, buffer delays of 1 to 2 degrees, samplers 6.5 ps apart."""
    for seed in (3, 8):
        plant = untrimmed_plant(seed)
        bench = Bench(dut, plant, seed)
        await bench.reset(clock=seed == 3)
        untrimmed = np.max(np.abs(plant.spacing_error_deg(*bench.codes())))
        await bench.run()
        cap, delay = bench.codes()
        trimmed = np.max(np.abs(plant.spacing_error_deg(cap, delay)))
        dut._log.info("seed %d: %d coarse and %d fine passes (%d confirming), spacing error "
                      "%.2f -> %.3f degree", seed, bench.model.passes["coarse"],
                      bench.model.passes["fine"], bench.model.passes["confirm"], untrimmed, trimmed)
        assert int(dut.done.value) == 1 and int(dut.failed.value) == 0
        assert bench.model.passes["fine"] > 0
        assert trimmed < 0.5
        bench.true_reading()
        await bench.quiet()


@cocotb.test()
async def pair_beyond_range_saturates_and_fails(dut):
    """Pair 2 sits 25 degrees late.

    Positions are referred to the mean of all eight, so the other pairs moving late serve as well
    as pair 2 moving early. Its own codes take away 10.4 degrees and the other pairs' codes add
    9.1, which leaves 5.5 degrees that no code can reach.
    """
    plant = Plant(pair_error_deg=np.array([0.5, -0.8, 25.0, 0.3]), delay_error_deg=np.zeros(8))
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
async def delay_code_at_rail_holds(dut):
    """Buffers 1 and 5 are 8 degrees off in opposite ways, beyond their delay range.

    Their codes rail and hold, the confirming windows keep reading both phases outside the hold,
    and the pass limit ends the run failed with both saturation flags set.
    """
    delays = np.array([0.3, 8.0, -0.2, 0.5, -0.4, -8.0, 0.1, -0.3])
    plant = Plant(pair_error_deg=np.array([1.0, -1.5, 0.5, 0.8]), delay_error_deg=delays)
    bench = Bench(dut, plant, 31)
    await bench.reset()

    # Follow buffer 1 and 5 codes once they reach their rails
    railed = {}
    original = bench.serve

    async def serve(drawn):
        await original(drawn)
        _, delay = bench.codes()
        for k, rail in ((1, 0), (5, 63)):
            if delay[k] == rail:
                railed.setdefault(k, bench.windows)
            elif k in railed:
                raise AssertionError(f"buffer {k} left its rail after window {bench.windows}")

    bench.serve = serve
    await bench.run()
    _, delay = bench.codes()
    dut._log.info("%s after %d windows (%d confirming), delay codes %s, rails reached at %s",
                  "done" if int(dut.done.value) else "failed", bench.windows,
                  bench.model.passes["confirm"], delay, railed)
    assert delay[1] == 0 and delay[5] == 63
    assert bits(dut.delay_saturated.value, 8) == [k in (1, 5) for k in range(8)]
    assert int(dut.failed.value) == 1 and int(dut.done.value) == 0
    await bench.quiet()


@cocotb.test()
async def hunting_fails_at_pass_limit(dut):
    """Counts that flip pair 0's error every window never let the coarse step rest."""
    plant = Plant(pair_error_deg=np.zeros(4), delay_error_deg=np.zeros(8))
    bench = Bench(dut, plant, 41)
    await bench.reset()
    flip = iter(range(10 ** 6))

    def draw():
        sign = 1.0 if next(flip) % 2 else -1.0
        shifted = Plant(pair_error_deg=np.array([3.0 * sign, 0.0, 0.0, 0.0]),
                        delay_error_deg=np.zeros(8))
        cap, delay = bench.codes()
        rise, fall = shifted.edges(cap, delay)
        return counts.sample_counts(rise, fall, bench.model.window, int(bench.rng.integers(1 << 62)),
                                    bench.monitor, check=False)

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
            would_move = copy.deepcopy(bench.model).update(drawn.high, drawn.diff, drawn.invalid)
            assert would_move, "the aborted window would have moved no code"
            dut.high_counts.value = pack(drawn.high, 23)
            dut.diff_counts.value = pack(drawn.diff, 23)
            dut.invalid_count.value = drawn.invalid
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
    assert bench.model.delay == [32] * 8
    await bench.serve_lanes(20, 4 * 6208)
    assert bench.model.delay == [33] + [32] * 7
    for _ in range(2):
        await bench.serve_lanes(0, 0)
    assert bench.model.confirming and bench.model.busy

    # Confirm: E(0) = -149128 is inside the hold, so done
    await bench.serve_lanes(16, 4 * 6209)
    await bench.wait_request()
    bench.compare("end")
    assert int(dut.done.value) == 1
    assert bench.model.passes == {"coarse": 4, "fine": 5, "confirm": 1}


@cocotb.test()
async def confirming_window_outside_hold_goes_on(dut):
    """The window after the fine step's end reads buffer 0 just outside the hold.

    The fine step goes on from those counts (buffer 0 one code up), and done comes only after
    a later confirming window reads inside.
    """
    bench = Bench(dut, None, 62)
    await bench.reset()
    await bench.start()
    for _ in range(2):
        await bench.serve_lanes(0, 0)
    assert bench.model.fine

    # Two quiet passes end the fine step, then the confirming window reads E(0) = -149132
    for _ in range(2):
        await bench.serve_lanes(0, 0)
    assert bench.model.confirming
    await bench.serve_lanes(20, 4 * 6208)
    assert bench.model.busy and not bench.model.done and not bench.model.confirming
    assert bench.model.delay == [33] + [32] * 7

    # One quiet pass after a single move ends the step again, then a confirming window
    await bench.serve_lanes(0, 0)
    assert bench.model.confirming
    await bench.serve_lanes(0, 0)
    await bench.wait_request()
    bench.compare("end")
    assert int(dut.done.value) == 1
    assert bench.model.passes == {"coarse": 2, "fine": 5, "confirm": 2}


@cocotb.test()
async def back_and_forth_end_is_confirmed(dut):
    """Buffer 0 steps back and forth across the hold; the rule ends the fine step in a pass that
    moves its code, and done waits for the confirming window at the final code."""
    bench = Bench(dut, None, 63)
    await bench.reset()
    await bench.start()
    for _ in range(2):
        await bench.serve_lanes(0, 0)

    late, early = (-20, -4 * 6208), (20, 4 * 6208)
    for lanes in (late, early, late, early):
        await bench.serve_lanes(*lanes)
        assert bench.last_moves, "buffer 0 did not move"
    assert bench.model.confirming and bench.model.busy and not bench.model.done
    await bench.serve_lanes(0, 0)
    await bench.wait_request()
    bench.compare("end")
    assert int(dut.done.value) == 1
    assert bench.model.passes["confirm"] == 1


@cocotb.test()
async def plant_shifts_as_fine_step_ends(dut):
    """Buffer 3's delay moves 0.8 degree late as the first confirming window is drawn, as a
    plant linearised about other codes does when it is read again.

    Done without the confirming window would leave phase 3 about 0.7 degree off. The run must
    end done with every true position inside the hold, or failed.
    """
    for seed in (3, 12):
        plant = untrimmed_plant(seed)
        bench = Bench(dut, plant, seed)
        bench.drift, shifted = shift_at_confirm(3, 0.8)
        await bench.reset(clock=seed == 3)
        await bench.run()
        worst = bench.true_reading()
        dut._log.info("seed %d: plant moved at fine pass %s, %s after %d fine passes "
                      "(%d confirming), worst true position %.3f degree", seed, shifted,
                      "done" if int(dut.done.value) else "failed", bench.model.passes["fine"],
                      bench.model.passes["confirm"], worst)
        assert shifted, "the fine step never reached a confirming window"
        assert bench.model.passes["confirm"] >= 2
        await bench.quiet()


@cocotb.test()
async def delay_step_coarser_than_hold(dut):
    """Buffer 2's true step is 0.9 degree a code where the plant was linearised at 0.2.

    Its phase sits half a step from its place, so no code puts it inside the hold: the
    back-and-forth rule keeps ending the fine step, every confirming window reads phase 2
    about 0.39 degree off, and the run must end failed rather than done on a false reading.
    """
    steps = np.full(8, 0.2)
    steps[2] = 0.9
    delays = np.zeros(8)
    delays[2] = 0.45
    plant = Plant(pair_error_deg=np.zeros(4), delay_error_deg=delays, delay_step_deg=steps)
    bench = Bench(dut, plant, 5)
    await bench.reset()
    await bench.run()
    worst = bench.true_reading()
    dut._log.info("%s after %d fine passes (%d confirming), delay codes %s, worst true position "
                  "%.3f degree", "done" if int(dut.done.value) else "failed",
                  bench.model.passes["fine"], bench.model.passes["confirm"], bench.codes()[1], worst)
    assert int(dut.failed.value) == 1
    assert bench.model.passes["confirm"] > 1
    await bench.quiet()


@cocotb.test()
async def resumed_after_plant_moves(dut):
    """A done calibration, then every phase moves by up to 0.5 degree and calibration starts
    again from the codes it left, as the spacing bench's next round does.

    The pairs already sit inside their hold, so the coarse step ends after two quiet passes,
    and the fine step brings the moved phases back.
    """
    plant = untrimmed_plant(8)
    bench = Bench(dut, plant, 71)
    await bench.reset()
    await bench.run()
    assert int(dut.done.value) == 1
    first = bench.codes()

    moved = np.array([0.5, -0.4, 0.0, 0.3, -0.5, 0.2, 0.45, -0.1])
    bench.plant = dataclasses.replace(plant, delay_error_deg=plant.delay_error_deg + moved)
    before = float(np.max(np.abs(bench.plant.positions_deg(*first))))
    await bench.run()
    worst = bench.true_reading()
    dut._log.info("resumed from %s: %d coarse and %d fine passes, worst true position "
                  "%.3f -> %.3f degree", first[1], bench.model.passes["coarse"],
                  bench.model.passes["fine"], before, worst)
    assert int(dut.done.value) == 1
    assert bench.model.passes["coarse"] == 2
    assert bench.codes()[0] == first[0]
    await bench.quiet()


@cocotb.test()
async def dead_path_flags_monitor(dut):
    """Input 5 of selector 2 dead, then sampler 6 dead, behind the rotation.

    Either breaks the block of ones on a share of the words, and calibration must end failed with
    the monitor flagged on the first window, its codes unmoved, as the model ends.
    """
    cases = (("input 5 of selector 2", ((2, 5),)),
             ("sampler 6", tuple((6, m) for m in range(8))))
    for index, (name, dead) in enumerate(cases):
        monitor = dataclasses.replace(MONITOR, rotation=counts.ROTATION, dead_paths=dead)
        bench = Bench(dut, untrimmed_plant(3), 81 + index, monitor)
        await bench.reset(clock=index == 0)
        drawn = []
        original = bench.draw

        def draw():
            drawn.append(original())
            return drawn[-1]

        await bench.run(draw=draw)
        window = drawn[0]
        dut._log.info("dead %s: %d of %d words invalid, disagreements %+d from 2N; %s after %d "
                      "windows", name, window.invalid, window.n, int(window.diff.sum()) - 2 * window.n,
                      "monitor flagged" if int(dut.monitor_flagged.value) else "not flagged",
                      bench.windows)
        assert int(dut.failed.value) == 1 and int(dut.monitor_flagged.value) == 1
        assert int(dut.done.value) == 0 and bench.windows == 1
        assert bench.model.monitor_flagged and bench.codes() == ([8] * 8, [32] * 8)
        await bench.quiet()


@cocotb.test()
async def monitor_limits(dut):
    """Invalid words and a disagreement miss of N/200 pass, one more fails."""
    bench = Bench(dut, None, 64)
    await bench.reset()
    n = calibration.SHORT_WINDOW
    for miss, invalid, flagged in ((0, n // 200, False), (n // 200, 0, False),
                                   (-(n // 200), 0, False), (0, n // 200 + 1, True),
                                   (n // 200 + 1, 0, True), (-(n // 200) - 1, 0, True)):
        await bench.start()
        await bench.serve_lanes(0, 0, miss, invalid)
        await bench.wait_request()
        bench.compare(f"miss {miss}, {invalid} invalid")
        dut._log.info("miss %+d, %d invalid words: %s", miss, invalid,
                      "flagged" if int(dut.monitor_flagged.value) else "not flagged")
        assert int(dut.monitor_flagged.value) == int(flagged) == int(dut.failed.value)
        if not flagged:
            dut.abort.value = 1
            bench.model.abort()
            await FallingEdge(dut.clk)
            dut.abort.value = 0
        await bench.quiet()
