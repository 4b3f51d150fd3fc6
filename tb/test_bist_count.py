"""bist_count on short windows against a Python count."""

import random

import numpy as np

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
PHASES = 8
SETTLE_CYCLES = 4


class Samplers:
    """Random sampler decisions, one word a ring cycle, in firing order.

    Each rising ring edge fires the samplers, and their new word shows a clock-to-output time
    later. From race_ps before the next rising edge until then, each bit that changes reads old
    or new at random, as the samplers' own delay races the counters' clock tree, so a counter that
    takes the word on the firing edge counts words that were never decided.

    With a source set, the word is source(rot) instead, read after the edge that may step rot.
    rots holds rot as each word was fired, so words[i] and rots[i] belong to ring edge i.
    """

    def __init__(self, dut, seed, bias=0.5, race_ps=RACE_PS):
        self.dut = dut
        self.random = random.Random(seed)
        self.bias = bias
        self.race_ps = race_ps
        self.source = None
        self.words = []
        self.rots = []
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
            rot = int(dut.rot.value) if dut.rot.value.is_resolvable else -1
            self.rots.append(rot)
            word = self.source(rot) if self.source else self.next_word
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

    def settling(self):
        """True on the edge that steps rot and on the next three."""
        rots = self.rots
        return any(0 < i <= len(rots) - 1 and rots[i] != rots[i - 1]
                   for i in range(len(rots) - SETTLE_CYCLES, len(rots)))


class Selectors:
    """Eight selectors and samplers over eight phases that always hold one block of ones.

    Sampler j reads phase (j + r) mod 8 while rot is bit r, and every selector holds its output
    low while rot is zero. On the edge that steps rot and the next three the selectors are still
    switching, so the samplers read random words, which the counters must not count.
    dead_sampler, where given, reads low whatever its selector passes. phases[i] holds the phases
    of ring edge i, as the samplers' words do.
    """

    def __init__(self, samplers, seed, dead_sampler=None):
        self.samplers = samplers
        self.random = random.Random(seed)
        self.dead_sampler = dead_sampler
        self.phases = [0] * len(samplers.words)

    def __call__(self, rot):
        start, length = self.random.randrange(PHASES), self.random.randrange(1, PHASES)
        phases = [int((m - start) % PHASES < length) for m in range(PHASES)]
        self.phases.append(sum(bit << m for m, bit in enumerate(phases)))
        if rot == 0:
            word = 0
        elif self.samplers.settling():
            word = self.random.randrange(256)
        else:
            r = rot.bit_length() - 1
            word = sum(phases[(j + r) % PHASES] << j for j in range(PHASES))
        if self.dead_sampler is not None:
            word &= ~(1 << self.dead_sampler)
        return word


def unrotate(word, r):
    """The sampled word with bit k back on phase k: sampler j read phase (j + r) mod 8."""
    return ((word << r) | (word >> (PHASES - r))) & 0xFF


def count(words):
    """H, D and the words with other than two disagreements."""
    high = [0] * 8
    diff = [0] * 8
    invalid = 0
    for word in words:
        changes = 0
        for k in range(8):
            bit = (word >> k) & 1
            change = bit ^ ((word >> ((k + 1) % 8)) & 1)
            high[k] += bit
            diff[k] += change
            changes += change
        invalid += changes != 2
    return high, diff, invalid


def counted_words(words, start, n, rotated=True):
    """The words that a window starting on ring edge start counts, eight parts of n/8, each
    after four uncounted edges; sampled words are rotated back by their part's rotation."""
    part = n // PHASES
    chosen = []
    for r in range(PHASES):
        first = start + r * (part + SETTLE_CYCLES) + SETTLE_CYCLES
        chosen += [unrotate(word, r if rotated else 0) for word in words[first:first + part]]
    return chosen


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
    """Request one window and return its counts."""
    await FallingEdge(dut.clk)
    dut.window_req.value = 1
    dut.window_long.value = int(long_window)
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        if int(dut.window_ready.value):
            dut.window_req.value = 0
            return snapshot(dut)
    raise AssertionError("window_ready never came")


def snapshot(dut):
    return (unpack(int(dut.high_counts.value)), unpack(int(dut.diff_counts.value)),
            int(dut.invalid_count.value))


def matches(words, n, found_counts):
    """Ring edges on which a window that gives exactly these counts can start."""
    bits = np.array([[(word >> k) & 1 for k in range(PHASES)] for word in words], dtype=np.int64)
    if len(bits) < n + PHASES * SETTLE_CYCLES:
        return []
    changes = bits != np.roll(bits, -1, axis=1)
    invalid = np.concatenate(([0], np.cumsum(changes.sum(axis=1) != 2)))
    starts = np.arange(len(bits) - n - PHASES * SETTLE_CYCLES + 1)
    high = np.zeros((len(starts), PHASES), dtype=np.int64)
    diff = np.zeros((len(starts), PHASES), dtype=np.int64)
    wrong = np.zeros(len(starts), dtype=np.int64)
    part = n // PHASES
    for r in range(PHASES):

        # Sum each part's words, rotated back by its rotation, with running sums
        word_high = np.concatenate((np.zeros((1, PHASES), dtype=np.int64),
                                    np.cumsum(np.roll(bits, r, axis=1), axis=0)))
        word_diff = np.concatenate((np.zeros((1, PHASES), dtype=np.int64),
                                    np.cumsum(np.roll(changes, r, axis=1), axis=0)))
        first = starts + r * (part + SETTLE_CYCLES) + SETTLE_CYCLES
        high += word_high[first + part] - word_high[first]
        diff += word_diff[first + part] - word_diff[first]
        wrong += invalid[first + part] - invalid[first]
    high_found, diff_found, invalid_found = found_counts
    same = ((high == np.array(high_found)).all(axis=1) & (diff == np.array(diff_found)).all(axis=1)
            & (wrong == invalid_found))
    return [int(start) for start in starts[same]]


def window_starts(rots):
    """Ring edges on which rot rises from zero."""
    return [i for i in range(1, len(rots)) if rots[i] and not rots[i - 1]]


@cocotb.test()
async def short_window_counts(dut):
    samplers = await setup(dut)
    found = await window(dut, False)
    dut._log.info("short window: H %s, D %s, %d invalid", *found)
    assert sum(found[0]) > 0 and found[2] > 0
    assert matches(samplers.words, SHORT, found), "no window of 2^8 samples gives these counts"


@cocotb.test()
async def long_window_counts(dut):
    samplers = await setup(dut, seed=6)
    found = await window(dut, True)
    dut._log.info("long window: H %s, D %s, %d invalid", *found)
    assert matches(samplers.words, LONG, found), "no window of 2^10 samples gives these counts"


@cocotb.test()
async def biased_samples_in_turn(dut):
    samplers = await setup(dut, seed=7)
    samplers.bias = 0.8
    first = await window(dut, False)
    second = await window(dut, True)
    assert matches(samplers.words, SHORT, first), "first window does not match"
    assert matches(samplers.words, LONG, second), "second window does not match"
    assert sum(second[0]) > sum(first[0]), "long window counted no more than short"


@cocotb.test()
async def snapshot_held_until_next_window(dut):
    await setup(dut, seed=8)
    found = await window(dut, False)
    await Timer(5, unit="us")
    assert snapshot(dut) == found, "snapshot changed without a request"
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
        n = LONG if long_window else SHORT
        assert matches(samplers.words, n, snapshot(dut)), "window does not match"
    dut.window_req.value = 0


@cocotb.test()
async def capture_clear_of_firing_edge(dut):
    """Sampler bits race the firing edge for 2 ns before it.

    The counters must take each word on the falling ring edge, half a period after the samplers
    fire, so every window counts a run of decided words.
    """
    samplers = await setup(dut, seed=11, race_ps=2000)
    for long_window in (False, True, False):
        drawn = await window(dut, long_window)
        n = LONG if long_window else SHORT
        found = matches(samplers.words, n, drawn)
        dut._log.info("%s window: H %s, matching windows at %s",
                      "long" if long_window else "short", drawn[0], found)
        assert found, f"no window of {n} decided words gives these counts"


@cocotb.test()
async def rotation_steps_and_settles(dut):
    """rot is zero after reset and while idle, then bit r for n/8 + 4 ring cycles each, r = 0 to
    7, and zero again once the window ends."""
    samplers = await setup(dut, seed=12)
    await Timer(2, unit="us")
    assert set(samplers.rots) == {0}, f"rot {sorted(set(samplers.rots))} before any request"
    for long_window in (False, True):
        before = len(samplers.rots)
        await window(dut, long_window)
        await Timer(1, unit="us")
        rots = samplers.rots[before:]
        n = LONG if long_window else SHORT
        starts = window_starts(rots)
        assert len(starts) == 1, f"rot rose from zero at {starts}"
        steps = rots[starts[0]:starts[0] + n + PHASES * SETTLE_CYCLES]
        expected = [1 << (i // (n // PHASES + SETTLE_CYCLES)) for i in range(len(steps))]
        assert steps == expected, "rot does not step through the eight parts in turn"
        after = rots[starts[0] + len(steps):]
        assert after and set(after) == {0}, f"rot {sorted(set(after))} after the window"
        dut._log.info("window of %d: rot one-hot for %d ring cycles, zero before and after", n,
                      len(steps))


@cocotb.test()
async def rotated_words_counted_per_phase(dut):
    """Samplers behind rotated selectors over phases of one block of ones, with random words in
    the four cycles after each step; the counts must be the phases' own, with no invalid word."""
    samplers = await setup(dut, seed=13)
    selectors = Selectors(samplers, 14)
    samplers.source = selectors
    for long_window in (False, True):
        before = len(samplers.words)
        found = await window(dut, long_window)
        n = LONG if long_window else SHORT
        start = before + window_starts(samplers.rots[before:])[0]
        phases = counted_words(selectors.phases, start, n, rotated=False)
        expected = count(phases)
        dut._log.info("window of %d from edge %d: H %s, D %s, %d invalid", n, start, *found)
        assert found == expected, f"counts {found}, the phases give {expected}"
        assert matches(samplers.words, n, found) == [start], "counts match another window"


@cocotb.test()
async def dead_sampler_counted_invalid(dut):
    """Sampler 5 stuck low: the counters count what it reads, rotated back, and the words with
    other than two disagreements."""
    samplers = await setup(dut, seed=15)
    selectors = Selectors(samplers, 16, dead_sampler=5)
    samplers.source = selectors
    before = len(samplers.words)
    found = await window(dut, True)
    start = before + window_starts(samplers.rots[before:])[0]
    expected = count(counted_words(samplers.words, start, LONG))
    dut._log.info("dead sampler: H %s, D %s, %d of %d words invalid", *found, LONG)
    assert found == expected, f"counts {found}, the sampled words give {expected}"
    assert found[2] * 200 > LONG, "a dead sampler must fail the 0.5% limit"
