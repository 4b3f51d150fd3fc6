"""bist_count on short windows against a Python count."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

SHORT = 1 << 8
LONG = 1 << 10
RING_PERIOD_PS = 11148
CLOCK_TO_Q_PS = 150
RACE_PS = 200
LFSR_LENGTH = 31
LFSR_TAP = 28


class Samplers:
    """Random sampler decisions, one word a ring cycle, in firing order.

    Each rising ring edge fires the samplers, and their new word shows a clock-to-output time
    later. From race_ps before the next rising edge until then, each bit that changes reads old
    or new at random, as the samplers' own delay races the counters' clock tree, so a counter that
    takes the word on the firing edge counts words that were never decided.
    """

    def __init__(self, dut, seed, bias=0.5, race_ps=RACE_PS):
        self.dut = dut
        self.random = random.Random(seed)
        self.bias = bias
        self.race_ps = race_ps
        self.words = []
        self.dither = []
        self.next_word = self.draw()

    def draw(self):
        word = 0
        for k in range(8):
            word |= int(self.random.random() < self.bias) << k
        return word

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ring_clk)
            if dut.dither.value.is_resolvable:
                self.dither.append(int(dut.dither.value))

            # new decision a clock-to-output time after the firing edge
            await Timer(CLOCK_TO_Q_PS, unit="ps")
            word = self.next_word
            self.words.append(word)
            dut.s.value = word

            # bits racing the next firing edge
            await Timer(RING_PERIOD_PS - CLOCK_TO_Q_PS - self.race_ps, unit="ps")
            self.next_word = self.draw()
            racing = word
            for k in range(8):
                if (word ^ self.next_word) >> k & 1 and self.random.random() < 0.5:
                    racing ^= 1 << k
            dut.s.value = racing


def count(words):
    high = [0] * 8
    diff = [0] * 8
    for word in words:
        for k in range(8):
            bit = (word >> k) & 1
            high[k] += bit
            diff[k] += bit ^ ((word >> ((k + 1) % 8)) & 1)
    return high, diff


def unpack(value, width=23):
    return [(value >> (width * k)) & ((1 << width) - 1) for k in range(8)]


async def setup(dut, seed=5, race_ps=RACE_PS):
    dut.ring_rst_n.value = 0
    dut.rst_n.value = 0
    dut.window_req.value = 0
    dut.window_long.value = 0
    dut.dither_en.value = 1
    dut.s.value = 0
    cocotb.start_soon(Clock(dut.ring_clk, RING_PERIOD_PS, unit="ps").start())
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    samplers = Samplers(dut, seed, race_ps=race_ps)
    cocotb.start_soon(samplers.run())
    await Timer(50, unit="ns")
    dut.ring_rst_n.value = 1
    dut.rst_n.value = 1
    await Timer(50, unit="ns")
    return samplers


async def window(dut, long_window, limit=4000):
    """Request one window and return its counts and the ring edge index at its end."""
    await FallingEdge(dut.clk)
    dut.window_req.value = 1
    dut.window_long.value = int(long_window)
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        if int(dut.window_ready.value):
            dut.window_req.value = 0
            return unpack(int(dut.high_counts.value)), unpack(int(dut.diff_counts.value))
    raise AssertionError("window_ready never came")


def matches(words, n, high, diff):
    """Offsets at which n consecutive sampled words give exactly these counts."""
    found = []
    for start in range(0, len(words) - n + 1):
        if count(words[start:start + n]) == (high, diff):
            found.append(start)
    return found


@cocotb.test()
async def short_window_counts(dut):
    samplers = await setup(dut)
    high, diff = await window(dut, False)
    dut._log.info("short window: H %s, D %s", high, diff)
    assert sum(high) > 0
    assert matches(samplers.words, SHORT, high, diff), "no run of 2^8 samples gives these counts"


@cocotb.test()
async def long_window_counts(dut):
    samplers = await setup(dut, seed=6)
    high, diff = await window(dut, True)
    dut._log.info("long window: H %s, D %s", high, diff)
    assert matches(samplers.words, LONG, high, diff), "no run of 2^10 samples gives these counts"


@cocotb.test()
async def biased_samples_in_turn(dut):
    samplers = await setup(dut, seed=7)
    samplers.bias = 0.8
    first = await window(dut, False)
    second = await window(dut, True)
    assert matches(samplers.words, SHORT, *first), "first window does not match"
    assert matches(samplers.words, LONG, *second), "second window does not match"
    assert sum(second[0]) > sum(first[0]), "long window counted no more than short"


@cocotb.test()
async def snapshot_held_until_next_window(dut):
    await setup(dut, seed=8)
    high, diff = await window(dut, False)
    await Timer(5, unit="us")
    assert unpack(int(dut.high_counts.value)) == high, "snapshot changed without a request"
    assert unpack(int(dut.diff_counts.value)) == diff
    assert int(dut.busy.value) == 0


@cocotb.test()
async def dither_follows_lfsr(dut):
    samplers = await setup(dut, seed=9)
    await Timer(3, unit="us")
    values = samplers.dither[8:]
    assert set(values) == {0, 1, 2, 3}, f"dither took only {sorted(set(values))}"

    # each cycle's two bits, older first, must follow b[m] = b[m - 31] ^ b[m - 28]
    bits = []
    for value in values:
        bits += [value & 1, value >> 1]
    wrong = [m for m in range(LFSR_LENGTH, len(bits))
             if bits[m] != bits[m - LFSR_LENGTH] ^ bits[m - LFSR_TAP]]
    assert not wrong, f"{len(wrong)} of {len(bits) - LFSR_LENGTH} dither bits break the LFSR"

    dut.dither_en.value = 0
    await Timer(200, unit="ns")
    start = len(samplers.dither)
    await Timer(1, unit="us")
    assert set(samplers.dither[start:]) == {0}, "dither with dither_en clear"


@cocotb.test()
async def windows_back_to_back(dut):
    samplers = await setup(dut, seed=10)
    for long_window in (False, False, True):
        await FallingEdge(dut.clk)
        dut.window_req.value = 1
        dut.window_long.value = int(long_window)
        for _ in range(4000):
            await FallingEdge(dut.clk)
            if int(dut.window_ready.value):
                break
        else:
            raise AssertionError("window_ready never came with requests back to back")
        high = unpack(int(dut.high_counts.value))
        diff = unpack(int(dut.diff_counts.value))
        n = LONG if long_window else SHORT
        assert matches(samplers.words, n, high, diff), "window does not match"
    dut.window_req.value = 0


@cocotb.test()
async def capture_clear_of_firing_edge(dut):
    """Sampler bits race the firing edge for 2 ns before it.

    The counters must take each word on the falling ring edge, half a period after the samplers
    fire, so every window counts a run of decided words.
    """
    samplers = await setup(dut, seed=11, race_ps=2000)
    for long_window in (False, True, False):
        high, diff = await window(dut, long_window)
        n = LONG if long_window else SHORT
        found = matches(samplers.words, n, high, diff)
        dut._log.info("%s window: H %s, matching runs at %s", "long" if long_window else "short",
                      high, found)
        assert found, f"no run of {n} decided words gives these counts"
