"""Monitor count generator."""

import numbers
from dataclasses import dataclass

import numpy as np

PHASES = 8
PHASE_HZ = 1.6e9
COUNT_BITS = 23
PHASE_BITS = 40

# Rotation value of each part of a window, and the ring cycles left uncounted after each step
ROTATION = tuple(range(PHASES))
SETTLE_CYCLES = 4

# A checked window fails where a fault exceeds one in 200 (0.5%) of its samples
FLAG_SHARE = 200

# The tt ring runs at 89.7 MHz. That frequency exactly is 897/16000 of the phase frequency and
# puts every instant on 897 points of the period, so the default sits 0.07% above it.
RING_HZ = 89.7e6 * (1.0 + 0.001 / np.sqrt(2.0))


class CountError(ValueError):
    """Counts or a sampling set-up that cannot give a spacing."""


class CoherenceError(CountError):
    """Sampling instants that do not cover the phase period evenly."""


class MonitorError(CountError):
    """A window that the monitor's own checks fail, so calibration must end with the monitor
    flagged."""


@dataclass(frozen=True)
class Counts:
    """Counts of one window of n counted samples.

    invalid counts the words with other than two disagreements around the ring. parts holds the
    counted samples at each rotation value, and is None for a monitor without the rotation.
    """

    high: np.ndarray
    diff: np.ndarray
    n: int
    invalid: int = None
    parts: np.ndarray = None


@dataclass(frozen=True)
class Monitor:
    """Ring clock, selectors and samplers as the count generator sees them.

    The ring period is (1 + dither_step * d) / ring_hz for the 2-bit dither value d, the two newest
    bits of an LFSR that shifts lfsr_shifts times a ring cycle (the older bit is the high one). The
    LFSR's period must exceed the window. A 16-bit LFSR repeats 64 times in 2^22 samples, and where
    its period advances the ring by nearly whole phase periods the repeats fall on the same
    instants and the spacing noise grows 3 to 4 times.

    Sampler j reads phase m through input m of selector j. It reads the phase high from the path's
    rising instant after the phase's rising edge until its falling instant after the falling edge.
    A path's instant is rise_delay_ps plus selector_rise_ps on the rising edge (fall_delay_ps plus
    selector_fall_ps on the falling one). The delays may be scalars, one a sampler or one a path,
    and the selector terms scalars or one a path. One a path is an 8 x 8 array indexed by selector
    j and input m. Paths listed in dead_paths as (selector, input) pairs read low.

    Without the rotation sampler k reads phase k through path (k, k) for the whole window. With it,
    rotation gives the rotation value r of each of the window's eight parts in order. Each part
    counts n/8 samples after settle_cycles uncounted ring cycles, so the ring runs
    n + 8 settle_cycles cycles a window.
    """

    ring_hz: float = RING_HZ
    dither_step: float = 0.031
    rise_delay_ps: object = 37.5
    fall_delay_ps: object = 44.0
    phase_hz: float = PHASE_HZ
    lfsr_length: int = 31
    lfsr_tap: int = 28
    lfsr_shifts: int = 1
    selector_rise_ps: object = 0.0
    selector_fall_ps: object = 0.0
    rotation: object = None
    settle_cycles: int = SETTLE_CYCLES
    dead_paths: tuple = ()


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


def path_delays_ps(sampler_ps, selector_ps):
    """Instant of every path in ps, indexed by selector j and input m: sampler j's term plus
    selector j's input m term."""
    paths = []
    for name, values, sizes in (("sampler term", sampler_ps, (0, 1, 2)),
                                ("selector term", selector_ps, (0, 2))):
        try:
            data = np.asarray(values, dtype=float)
            if data.ndim not in sizes:
                raise ValueError
            if data.ndim < 2:
                data = _lanes(data, name)[:, None]
            paths.append(np.broadcast_to(data, (PHASES, PHASES)))
        except (TypeError, ValueError):
            raise CountError(f"{name} needs one number, {'8 numbers, ' if 1 in sizes else ''}"
                             f"or 8 x 8 numbers, got {values!r}") from None
        if not np.all(np.isfinite(paths[-1])):
            raise CountError(f"{name} contains NaN or inf")
    return paths[0] + paths[1]


def dead_path_mask(dead_paths):
    """8 x 8 mask of the paths (selector j, input m) that read low."""
    dead = np.zeros((PHASES, PHASES), dtype=bool)
    for path in dead_paths:
        try:
            selector, phase = (int(index) for index in path)
        except (TypeError, ValueError):
            raise CountError(f"a dead path is a (selector, input) pair, got {path!r}") from None
        if not (0 <= selector < PHASES and 0 <= phase < PHASES):
            raise CountError(f"dead path {path!r} lies outside 0 to {PHASES - 1}")
        dead[selector, phase] = True
    return dead


def window_rotation(monitor):
    """Rotation value of each part of the window, or a single part at 0 without the rotation."""
    if monitor.rotation is None:
        return (0,)
    rotation = tuple(monitor.rotation)
    if len(rotation) != PHASES or not all(
            isinstance(r, numbers.Integral) and 0 <= r < PHASES for r in rotation):
        raise CountError(f"the rotation needs {PHASES} values from 0 to {PHASES - 1}, got "
                         f"{monitor.rotation!r}")
    return tuple(int(r) for r in rotation)


def ring_cycles(n, monitor):
    """Ring cycles of a window of n counted samples, the uncounted settling cycles included."""
    if monitor.rotation is None:
        return n
    return n + PHASES * monitor.settle_cycles


def sampler_edges(rise_deg, fall_deg, rise_path_deg, fall_path_deg, rotation):
    """Edges that sampler j reads at rotation r, those of phase m = (j + r) mod 8 through path
    (j, m), and the phase m of each sampler."""
    sampler = np.arange(PHASES)
    phase = (sampler + rotation) % PHASES
    return (rise_deg[phase] + rise_path_deg[sampler, phase],
            fall_deg[phase] + fall_path_deg[sampler, phase], phase)


def sample_counts(rise_deg, fall_deg, n, seed, monitor=Monitor(), check=True, chunk=1 << 16):
    """Draw the ring's sampling instants over a window of n counted samples and count H(k), D(k)
    and the invalid words on them.

    rise_deg and fall_deg are each phase's edges in degrees of the phase period. The seed sets the
    ring's starting phase and the LFSR's starting state. With check set, a set-up whose counted
    instants do not cover the period evenly raises CoherenceError, and a rotated window that fails
    the monitor's checks (check_window) raises MonitorError.
    """
    if not isinstance(n, numbers.Integral) or n <= 0 or n >= 1 << COUNT_BITS:
        raise CountError(f"n must be a positive integer below 2^{COUNT_BITS}, got {n!r}")
    if monitor.ring_hz <= 0 or monitor.phase_hz <= 0 or not 0 <= monitor.dither_step < 0.5:
        raise CountError(f"bad monitor set-up {monitor}")
    rotation = window_rotation(monitor)
    rotated = monitor.rotation is not None
    settle = monitor.settle_cycles if rotated else 0
    if rotated and (n % PHASES or not isinstance(settle, numbers.Integral) or settle < 0):
        raise CountError(f"a rotated window needs n a multiple of {PHASES} and settle_cycles at "
                         f"least 0, got {n!r} and {settle!r}")
    part = n // len(rotation)
    cycles = ring_cycles(n, monitor)

    # Shift each path's edges by its instants
    degrees_per_ps = monitor.phase_hz * 360e-12
    rise_path = path_delays_ps(monitor.rise_delay_ps, monitor.selector_rise_ps) * degrees_per_ps
    fall_path = path_delays_ps(monitor.fall_delay_ps, monitor.selector_fall_ps) * degrees_per_ps
    dead = dead_path_mask(monitor.dead_paths)
    rise_deg = _lanes(rise_deg, "rise_deg")
    fall_deg = _lanes(fall_deg, "fall_deg")

    # Hold phases in units of 2^-40 of the phase period, so sums wrap exactly and the counts do
    # not depend on the chunk size.
    unit = float(1 << PHASE_BITS) / 360.0
    mask = np.uint64((1 << PHASE_BITS) - 1)
    edges = []
    for r in rotation:
        rise, fall, selected = sampler_edges(rise_deg, fall_deg, rise_path, fall_path, r)
        width = np.mod(fall - rise, 360.0)
        if np.any(width <= 0):
            raise CountError(f"a phase has no high time: rise {rise}, fall {fall}")
        width[dead[np.arange(PHASES), selected]] = 0.0
        edges.append(((np.round(np.mod(rise, 360.0) * unit).astype(np.uint64) & mask)[:, None],
                      np.round(width * unit).astype(np.uint64)[:, None]))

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
    bits = lfsr_bits(state, shifts * (cycles - 1) + 2, monitor.lfsr_tap)
    dither = 2 * bits[0::shifts][:cycles] + bits[1::shifts][:cycles]

    high = np.zeros(PHASES, dtype=np.int64)
    diff = np.zeros(PHASES, dtype=np.int64)
    invalid = 0
    bins = coverage_bins(n)
    histogram = np.zeros(bins, dtype=np.int64)
    cycle = 0
    for r, (rise, width) in zip(rotation, edges):

        # Run the selectors' settling cycles uncounted
        if settle:
            phase = (phase + np.sum(steps[dither[cycle:cycle + settle]], dtype=np.uint64)) & mask
            cycle += settle

        done = 0
        while done < part:
            size = min(chunk, part - done)

            # Place this chunk's instants
            ring = np.cumsum(steps[dither[cycle:cycle + size]], dtype=np.uint64)
            instants = (phase + ring) & mask
            phase = instants[-1]
            histogram += np.bincount((instants >> np.uint64(PHASE_BITS - 16)).astype(np.int64)
                                     * bins >> 16, minlength=bins)

            # Sample at every instant and rotate each word back by r
            sampled = ((instants[None, :] - rise) & mask) < width
            word = np.roll(sampled, r, axis=0)

            # Count H, D and the words with other than two disagreements
            changes = word != np.roll(word, -1, axis=0)
            high += np.count_nonzero(word, axis=1)
            diff += np.count_nonzero(changes, axis=1)
            invalid += int(np.count_nonzero(np.count_nonzero(changes, axis=0) != 2))
            done += size
            cycle += size

    parts = np.bincount(rotation, minlength=PHASES) * part if rotated else None
    result = Counts(high=high, diff=diff, n=n, invalid=invalid, parts=parts)
    if check:
        coverage_check(histogram, n)
        if rotated:
            check_window(result)
    return result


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


def check_counts(high, diff, n, invalid=None, parts=None):
    """Return H and D as int64 arrays, or raise CountError for a missing or garbled count.

    Given the window's invalid words, or its parts, the monitor's checks run too (check_window).
    """
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n <= 0:
        raise CountError(f"n must be a positive integer, got {n!r}")
    arrays = []
    for name, values in (("high", high), ("diff", diff)):
        if values is None:
            raise CountError(f"{name} counts are missing")
        values = list(values) if not isinstance(values, np.ndarray) else list(values.ravel())
        if len(values) != PHASES:
            raise CountError(f"{name} needs {PHASES} counts, got {len(values)}")
        arrays.append(np.array([_count(f"{name}[{k}]", value, n) for k, value in enumerate(values)],
                               dtype=np.int64))
    if invalid is not None or parts is not None:
        _monitor_check(arrays[1], n, invalid, parts)
    return arrays[0], arrays[1]


def _count(name, value, n):
    if value is None:
        raise CountError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise CountError(f"{name} is not an integer: {value!r}")
    if not 0 <= value <= n:
        raise CountError(f"{name} = {value} lies outside 0 to {n}")
    return int(value)


def check_window(counts):
    """Return the window's counts, or raise MonitorError where the monitor flags the window.

    Every valid word has exactly two disagreements, so a window fails where its invalid words, or
    the miss of the sum of D(k) from 2n, exceed 0.5% of its n samples. A rotated window also fails
    unless its parts are eight equal ones that add to n.
    """
    check_counts(counts.high, counts.diff, counts.n, counts.invalid, counts.parts)
    return counts


def _monitor_check(diff, n, invalid, parts):
    # Check the words, then the disagreements, then the rotation parts
    if invalid is not None:
        invalid = _count("invalid", invalid, n)
        if FLAG_SHARE * invalid > n:
            raise MonitorError(f"monitor flagged: {invalid} of {n} words "
                               f"({100 * invalid / n:.2f}%) have other than two disagreements, "
                               f"over 0.5%, so a selector, input or sampler is dead")
    miss = int(diff.sum()) - 2 * n
    if FLAG_SHARE * abs(miss) > n:
        raise MonitorError(f"monitor flagged: the disagreements add to {int(diff.sum())}, "
                           f"{miss:+d} ({100 * miss / n:+.2f}%) from twice the {n} samples, "
                           f"over 0.5%")
    if parts is not None:
        if isinstance(parts, np.ndarray):
            parts = list(parts.ravel())
        parts = [_count(f"parts[{r}]", value, n) for r, value in enumerate(parts)]
        if len(parts) != PHASES or n % PHASES or any(value != n // PHASES for value in parts):
            raise MonitorError(f"monitor flagged: the window's rotation parts {parts} are not "
                               f"{PHASES} equal parts of its {n} samples")


def spacings_deg(high, diff, n, invalid=None, parts=None):
    """Rising-edge spacing S(k) from phase k to phase k+1, in degrees."""
    high, diff = check_counts(high, diff, n, invalid, parts)
    return 180.0 * (diff + high - np.roll(high, -1)) / n


def positions_deg(high, diff, n, invalid=None, parts=None):
    """Rising-edge position error of each phase, referred to the mean of all eight, in degrees."""
    spacing = spacings_deg(high, diff, n, invalid, parts)
    position = np.concatenate(([0.0], np.cumsum(spacing[:-1]))) - 45.0 * np.arange(PHASES)
    return position - position.mean()


def duties(high, n):
    """Duty of each phase as read by its sampler (0 to 1)."""
    high, _ = check_counts(high, [0] * PHASES, n)
    return high / n
