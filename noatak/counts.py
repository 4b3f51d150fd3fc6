"""Monitor count generator."""

import numbers
from dataclasses import dataclass

import numpy as np

PHASES = 8
PHASE_HZ = 1.6e9
COUNT_BITS = 23
PHASE_BITS = 40

# The tt ring runs at 89.7 MHz. That frequency exactly is 897/16000 of the phase frequency and
# puts every instant on 897 points of the period, so the default sits 0.07% above it.
RING_HZ = 89.7e6 * (1.0 + 0.001 / np.sqrt(2.0))


class CountError(ValueError):
    """Counts or a sampling set-up that cannot give a spacing."""


class CoherenceError(CountError):
    """Sampling instants that do not cover the phase period evenly."""


@dataclass(frozen=True)
class Counts:
    high: np.ndarray
    diff: np.ndarray
    n: int


@dataclass(frozen=True)
class Monitor:
    """Ring clock and samplers as the count generator sees them.

    The ring period is (1 + dither_step * d) / ring_hz for the 2-bit dither value d, the two newest
    bits of an LFSR that shifts lfsr_shifts times a ring cycle (the older bit is the high one). The
    LFSR's period must exceed the window. A 16-bit LFSR repeats 64 times in 2^22 samples, and where
    its period advances the ring by nearly whole phase periods the repeats fall on the same
    instants and the spacing noise grows 3 to 4 times. A sampler reads phase k high from rise_delay_ps after its
    rising edge until fall_delay_ps after its falling edge. The delays may be scalars or one a
    sampler.
    """

    ring_hz: float = RING_HZ
    dither_step: float = 0.031
    rise_delay_ps: object = 37.5
    fall_delay_ps: object = 44.0
    phase_hz: float = PHASE_HZ
    lfsr_length: int = 31
    lfsr_tap: int = 28
    lfsr_shifts: int = 1


def lfsr_bits(state, count, tap):
    """Output bits of the Fibonacci LFSR b[m] = b[m - L] ^ b[m - tap], from an L-bit start state.

    The sequence also obeys b[m] = b[m - L s] ^ b[m - tap s] for every power of two s, so each
    step fills a block as long as tap s at once.
    """
    state = np.asarray(state, dtype=np.uint8)
    length = state.size
    if not 0 < tap < length or not state.any() or np.any(state > 1):
        raise CountError(f"bad LFSR: {length} bits, tap {tap}, state {state}")
    bits = np.empty(max(count, length), dtype=np.uint8)
    bits[:length] = state
    known = length
    while known < count:
        scale = 1 << ((known // length).bit_length() - 1)
        end = min(known + tap * scale, count)
        bits[known:end] = (bits[known - length * scale:end - length * scale]
                           ^ bits[known - tap * scale:end - tap * scale])
        known = end
    return bits[:count]


def edges_from_positions(positions_deg, duties):
    """Rising and falling edges in degrees from positions (about 45 k) and duties (0 to 1)."""
    positions = _lanes(positions_deg, "positions_deg")
    duty = _lanes(duties, "duties")
    if np.any(duty <= 0) or np.any(duty >= 1):
        raise CountError(f"duties must lie between 0 and 1, got {duty}")
    rise = 45.0 * np.arange(PHASES) + positions
    return rise, rise + 360.0 * duty


def edges_from_times(rise_s, fall_s, phase_hz=PHASE_HZ):
    """Rising and falling edges in degrees from edge times in seconds."""
    rise = _lanes(rise_s, "rise_s") * phase_hz * 360.0
    fall = _lanes(fall_s, "fall_s") * phase_hz * 360.0
    return rise, fall


def _lanes(values, name):
    try:
        data = np.broadcast_to(np.asarray(values, dtype=float), (PHASES,)).copy()
    except (TypeError, ValueError):
        raise CountError(f"{name} needs one number or {PHASES} numbers, got {values!r}") from None
    if not np.all(np.isfinite(data)):
        raise CountError(f"{name} contains NaN or inf")
    return data


def sample_counts(rise_deg, fall_deg, n, seed, monitor=Monitor(), check=True, chunk=1 << 16):
    """Draw n ring-clock sampling instants and count H(k) and D(k) on them.

    rise_deg and fall_deg are each phase's edges in degrees of the phase period. The seed sets the
    ring's starting phase and the LFSR's starting state. With check set, a set-up whose instants
    do not cover the period evenly raises CoherenceError.
    """
    if not isinstance(n, numbers.Integral) or n <= 0 or n >= 1 << COUNT_BITS:
        raise CountError(f"n must be a positive integer below 2^{COUNT_BITS}, got {n!r}")
    if monitor.ring_hz <= 0 or monitor.phase_hz <= 0 or not 0 <= monitor.dither_step < 0.5:
        raise CountError(f"bad monitor set-up {monitor}")

    # Shift each sampler's edges by its decision delays
    degrees_per_ps = monitor.phase_hz * 360e-12
    rise = _lanes(rise_deg, "rise_deg") + _lanes(monitor.rise_delay_ps, "rise_delay_ps") * degrees_per_ps
    fall = _lanes(fall_deg, "fall_deg") + _lanes(monitor.fall_delay_ps, "fall_delay_ps") * degrees_per_ps
    width = np.mod(fall - rise, 360.0)
    if np.any(width <= 0):
        raise CountError(f"a phase has no high time: rise {rise}, fall {fall}")

    # Hold phases in units of 2^-40 of the phase period, so sums wrap exactly and the counts do
    # not depend on the chunk size.
    unit = float(1 << PHASE_BITS) / 360.0
    mask = np.uint64((1 << PHASE_BITS) - 1)
    rise = (np.round(np.mod(rise, 360.0) * unit).astype(np.uint64) & mask)[:, None]
    width = np.round(width * unit).astype(np.uint64)[:, None]

    # Ring period steps for each dither value
    base = monitor.phase_hz / monitor.ring_hz
    steps = np.round(np.mod(360.0 * base * (1.0 + monitor.dither_step * np.arange(4)), 360.0) * unit)
    steps = steps.astype(np.uint64) & mask

    # Draw the ring's starting phase and the LFSR's starting state
    rng = np.random.default_rng(seed)
    phase = np.uint64(rng.integers(0, 1 << PHASE_BITS))
    state = np.zeros(monitor.lfsr_length, dtype=np.uint8)
    while not state.any():
        state = rng.integers(0, 2, monitor.lfsr_length, dtype=np.uint8)
    shifts = monitor.lfsr_shifts
    bits = lfsr_bits(state, shifts * (n - 1) + 2, monitor.lfsr_tap)
    dither = 2 * bits[0::shifts][:n] + bits[1::shifts][:n]

    high = np.zeros(PHASES, dtype=np.int64)
    diff = np.zeros(PHASES, dtype=np.int64)
    bins = coverage_bins(n)
    histogram = np.zeros(bins, dtype=np.int64)
    done = 0
    while done < n:
        size = min(chunk, n - done)

        # Place this chunk's instants
        instants = (phase + np.cumsum(steps[dither[done:done + size]], dtype=np.uint64)) & mask
        phase = instants[-1]
        histogram += np.bincount((instants >> np.uint64(PHASE_BITS - 16)).astype(np.int64)
                                 * bins >> 16, minlength=bins)

        # Sample every phase at every instant
        levels = ((instants[None, :] - rise) & mask) < width
        high += np.count_nonzero(levels, axis=1)
        diff += np.count_nonzero(levels != np.roll(levels, -1, axis=0), axis=1)
        done += size

    if check:
        coverage_check(histogram, n)
    return Counts(high=high, diff=diff, n=n)


def coverage_bins(n):
    """Histogram bins over the phase period for the coverage check, about 64 instants a bin."""
    return max(64, min(1 << 16, n // 64))


def coverage_check(histogram, n):
    """Raise CoherenceError unless the instants spread evenly over the phase period.

    The largest gap between the instants' cumulative distribution and a uniform one bounds the
    error of any count. Independent instants keep it near 1/sqrt(n), and instants on a few points
    give at least 1/(2 points). A ring period that is a ratio of small integers of the phase period
    puts the instants on a lattice, which leaves bins nearly empty, and its counts stop improving
    with n, so every bin must hold at least a quarter of its share.
    """
    histogram = np.asarray(histogram)
    bins = histogram.size
    if histogram.sum() != n:
        raise CountError(f"coverage histogram holds {histogram.sum()} instants, not {n}")
    spread = np.max(np.abs(np.cumsum(histogram) / n - np.arange(1, bins + 1) / bins))
    limit = 4.0 / np.sqrt(n) + 1.0 / bins
    sparse = int(np.count_nonzero(histogram < n / bins / 4))
    if spread > limit or sparse:
        raise CoherenceError(f"sampling instants are coherent with the phases: distribution off by "
                             f"{spread:.5f} of a period (limit {limit:.5f}), {sparse} of {bins} "
                             f"bins under a quarter of their share")
    return spread


def check_counts(high, diff, n):
    """Return H and D as int64 arrays, or raise CountError for a missing or garbled count."""
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n <= 0:
        raise CountError(f"n must be a positive integer, got {n!r}")
    arrays = []
    for name, values in (("high", high), ("diff", diff)):
        if values is None:
            raise CountError(f"{name} counts are missing")
        values = list(values) if not isinstance(values, np.ndarray) else list(values.ravel())
        if len(values) != PHASES:
            raise CountError(f"{name} needs {PHASES} counts, got {len(values)}")
        for k, value in enumerate(values):
            if value is None:
                raise CountError(f"{name}[{k}] is missing")
            if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
                raise CountError(f"{name}[{k}] is not an integer: {value!r}")
            if not 0 <= value <= n:
                raise CountError(f"{name}[{k}] = {value} lies outside 0 to {n}")
        arrays.append(np.array([int(value) for value in values], dtype=np.int64))
    return arrays[0], arrays[1]


def spacings_deg(high, diff, n):
    """Rising-edge spacing S(k) from phase k to phase k+1, in degrees."""
    high, diff = check_counts(high, diff, n)
    return 180.0 * (diff + high - np.roll(high, -1)) / n


def positions_deg(high, diff, n):
    """Rising-edge position error of each phase, referred to the mean of all eight, in degrees."""
    spacing = spacings_deg(high, diff, n)
    position = np.concatenate(([0.0], np.cumsum(spacing[:-1]))) - 45.0 * np.arange(PHASES)
    return position - position.mean()


def duties(high, n):
    """Duty of each phase as read by its sampler (0 to 1)."""
    high, _ = check_counts(high, [0] * PHASES, n)
    return high / n
