"""Monitor counts with the rotation through the selectors."""

import numpy as np
import pytest

from noatak import calibration, counts
from noatak.counts import ROTATION, CountError, Monitor, MonitorError

N = 1 << 18
RING_HZ = 90.1234567e6
DEGREES_PER_PS = counts.PHASE_HZ * 360e-12
POSITIONS = np.array([0.0, 0.8, -0.6, 0.3, 1.1, -0.9, 0.4, -0.2])
DUTIES = np.array([0.50, 0.51, 0.49, 0.50, 0.52, 0.48, 0.50, 0.51])
SELECTOR_PS = np.random.default_rng(44).normal(0.0, 0.8, (8, 8))


def rotated(sampler_ps=0.0, selector_ps=0.0, rotation=ROTATION, **extra):
    """The monitor with the rotation, each path at 37.5 ps plus its sampler and selector terms."""
    return Monitor(ring_hz=RING_HZ, rise_delay_ps=37.5 + np.asarray(sampler_ps),
                   fall_delay_ps=37.5 + np.asarray(sampler_ps), selector_rise_ps=selector_ps,
                   selector_fall_ps=selector_ps, rotation=rotation, **extra)


def spacing_sigma(spacing_deg, n):
    """Sampling sigma of one spacing for independent instants."""
    share = spacing_deg / 360.0
    return 360.0 * np.sqrt(share * (1.0 - share) / n)


def true_spacings(rise):
    return np.mod(np.roll(rise, -1) - rise, 360.0)


def residual_deg(selector_ps):
    """Spacing error that the rotation leaves, (S(k+1) - S(k))/8 where S(m) is the sum of input
    m's terms over the selectors."""
    total = np.asarray(selector_ps).sum(axis=0)
    return (np.roll(total, -1) - total) / 8 * DEGREES_PER_PS


@pytest.mark.parametrize("order", [(1.7, -1.7), (-1.7, 1.7)])
def test_rotation_removes_sampler_offsets_in_both_orders(order):
    print(f"rotation: samplers 2 and 3 at {order[0]:+} and {order[1]:+} ps, selector inputs "
          "0.8 ps rms")
    n = 1 << 22
    sampler = np.zeros(8)
    sampler[2:4] = order
    rise, fall = counts.edges_from_positions(POSITIONS, DUTIES)
    truth = true_spacings(rise)

    # Unrotated, sampler k reads phase k through path (k, k)
    fixed = counts.sample_counts(rise, fall, n, seed=21,
                                 monitor=rotated(sampler, SELECTOR_PS, rotation=None))
    error = counts.spacings_deg(fixed.high, fixed.diff, n) - truth
    paths = (sampler + np.diag(SELECTOR_PS)) * DEGREES_PER_PS
    tolerance = 5 * spacing_sigma(46.0, n)
    print(f"rotation: unrotated spacing 2 reads {error[2]:+.3f} degree")
    assert abs(error[2]) > 1.5 and np.sign(error[2]) == np.sign(order[1] - order[0])
    assert np.all(np.abs(error - (np.roll(paths, -1) - paths)) < tolerance), error

    # Rotated, what remains is the selector inputs' residual
    drawn = counts.sample_counts(rise, fall, n, seed=21, monitor=rotated(sampler, SELECTOR_PS))
    error = counts.spacings_deg(drawn.high, drawn.diff, n, drawn.invalid, drawn.parts) - truth
    residual = residual_deg(SELECTOR_PS)
    print(f"rotation: rotated errors {np.round(error, 3)}, residual {np.round(residual, 3)}")
    assert drawn.invalid == 0 and np.array_equal(drawn.parts, np.full(8, n // 8))
    assert np.all(np.abs(error - residual) < tolerance), error - residual
    assert np.max(np.abs(error)) < np.max(np.abs(residual)) + tolerance


def test_sampler_offsets_cancel_exactly():
    print("rotation: the same paths with and without sampler offsets, 8 seeds")
    n = 1 << 20
    sampler = np.array([1.2, -0.8, 2.0, -2.0, 0.5, -1.4, 0.9, -0.4])
    rise, fall = counts.edges_from_positions(POSITIONS, DUTIES)

    # Each sampler's edges move by its offset in every part, so every D(k) gains or loses the
    # instants in strips as wide as the offsets, n/8 instants a part, and those counts scatter.
    strip = np.abs(sampler).max() * DEGREES_PER_PS / 360.0
    count_sigma = np.sqrt(4 * 8 * (n / 8) * strip)
    moved = []
    for seed in range(8):
        offset = counts.sample_counts(rise, fall, n, seed, rotated(sampler, SELECTOR_PS))
        zero = counts.sample_counts(rise, fall, n, seed, rotated(0.0, SELECTOR_PS))
        assert np.all(np.abs(offset.diff - zero.diff) < 5 * count_sigma), offset.diff - zero.diff
        assert np.all(np.abs(offset.high - zero.high) < 5 * count_sigma), offset.high - zero.high
        moved.append(counts.spacings_deg(offset.high, offset.diff, n)
                     - counts.spacings_deg(zero.high, zero.diff, n))
    moved = np.array(moved)
    print(f"rotation: spacings move {np.round(moved.mean(axis=0), 4)} degree on average, at most "
          f"{np.abs(moved).max():.4f}")

    # Unrotated the same offsets move spacing 2 by 2.3 degrees
    assert np.all(np.abs(moved.mean(axis=0)) < 5 * 180.0 * np.sqrt(3 * 8) * count_sigma / n / 8)
    unrotated = (np.roll(sampler, -1) - sampler) * DEGREES_PER_PS
    assert np.abs(moved).max() < 0.1 * np.abs(unrotated).max()


def test_rotated_counts_do_not_depend_on_chunk_size():
    rise, fall = counts.edges_from_positions(POSITIONS, DUTIES)
    monitor = rotated([0.5, -1.0, 0.0, 1.5, 0.0, -0.5, 0.0, 1.0], SELECTOR_PS)
    first = counts.sample_counts(rise, fall, N, seed=3, monitor=monitor, chunk=1 << 11)
    second = counts.sample_counts(rise, fall, N, seed=3, monitor=monitor, chunk=1 << 16)
    assert np.array_equal(first.high, second.high) and np.array_equal(first.diff, second.diff)
    assert first.invalid == second.invalid == 0


def test_settling_cycles_are_not_counted():
    print("rotation: settling cycles ahead of each part")
    rise, fall = counts.edges_from_positions(np.zeros(8), np.full(8, 0.5))

    # The ring runs n + 8 settle_cycles cycles and the counters count n of them
    for settle in (0, 4, 100):
        drawn = counts.sample_counts(rise, fall, N, seed=9, monitor=rotated(settle_cycles=settle))
        assert drawn.n == N and drawn.parts.sum() == N and drawn.invalid == 0
        assert drawn.diff.sum() == 2 * N
    default = counts.sample_counts(rise, fall, N, seed=9, monitor=rotated())
    four = counts.sample_counts(rise, fall, N, seed=9, monitor=rotated(settle_cycles=4))
    none = counts.sample_counts(rise, fall, N, seed=9, monitor=rotated(settle_cycles=0))
    assert np.array_equal(default.diff, four.diff) and not np.array_equal(four.diff, none.diff)


def test_unrotated_window_counts_invalid_words_without_parts():
    rise, fall = counts.edges_from_positions(np.zeros(8), np.full(8, 0.5))
    drawn = counts.sample_counts(rise, fall, N, seed=1, monitor=Monitor(ring_hz=RING_HZ))
    assert drawn.invalid == 0 and drawn.parts is None
    assert counts.check_window(drawn) is drawn


@pytest.mark.parametrize("name, dead", [
    ("selector 3", tuple((3, m) for m in range(8))),
    ("input 2 of selector 5", ((5, 2),)),
])
def test_dead_path_fails_the_window(name, dead):
    print(f"rotation: dead {name}")
    rise, fall = counts.edges_from_positions(POSITIONS, DUTIES)
    monitor = rotated(selector_ps=SELECTOR_PS, dead_paths=dead)
    with pytest.raises(MonitorError, match="other than two disagreements"):
        counts.sample_counts(rise, fall, N, seed=13, monitor=monitor)

    # Unchecked, a dead selector reads every spacing near 56 degrees, which positions hide
    drawn = counts.sample_counts(rise, fall, N, seed=13, monitor=monitor, check=False)
    spacing = counts.spacings_deg(drawn.high, drawn.diff, N)
    share = drawn.invalid / N
    print(f"rotation: {100 * share:.2f}% invalid words, spacings {np.round(spacing, 2)}")
    if len(dead) == counts.PHASES:
        assert np.all(np.abs(spacing - 56.25) < 1.5) and share > 0.2
    else:
        assert 0.02 < share < 0.05
    with pytest.raises(MonitorError):
        counts.spacings_deg(drawn.high, drawn.diff, N, drawn.invalid, drawn.parts)
    with pytest.raises(MonitorError):
        counts.positions_deg(drawn.high, drawn.diff, N, drawn.invalid, drawn.parts)
    with pytest.raises(MonitorError):
        counts.check_window(drawn)



def test_calibration_passes_the_monitor_failure_on():
    print("rotation: calibration on a monitor with a dead selector")
    plant = calibration.random_plant(np.random.default_rng(4))
    monitor = rotated(dead_paths=tuple((6, m) for m in range(8)))
    with pytest.raises(MonitorError, match="monitor flagged"):
        calibration.calibrate(plant, 4, monitor)


def test_disagreements_that_miss_twice_the_samples_fail():
    print("rotation: disagreements that do not add to twice the samples")
    rise, fall = counts.edges_from_positions(POSITIONS, DUTIES)
    good = counts.sample_counts(rise, fall, N, seed=17, monitor=rotated(selector_ps=SELECTOR_PS))
    assert good.diff.sum() == 2 * N and good.invalid == 0

    # D(5) 4096 high, 1.6% of the samples
    diff = good.diff.copy()
    diff[5] += 1 << 12
    with pytest.raises(MonitorError, match="disagreements add to"):
        counts.spacings_deg(good.high, diff, N, good.invalid, good.parts)

    # A dead selector behind an invalid-word counter that reads zero
    dead = rotated(dead_paths=tuple((1, m) for m in range(8)))
    drawn = counts.sample_counts(rise, fall, N, seed=17, monitor=dead, check=False)
    with pytest.raises(MonitorError, match="disagreements add to"):
        counts.spacings_deg(drawn.high, drawn.diff, N, 0, drawn.parts)
    with pytest.raises(MonitorError, match="disagreements add to"):
        counts.spacings_deg(drawn.high, drawn.diff, N, parts=drawn.parts)

    # The limit is 0.5% of the samples, N/200 = 1310.72
    for miss, fails in ((1310, False), (1311, True), (-1310, False), (-1311, True)):
        diff = good.diff.copy()
        diff[0] += miss
        if fails:
            with pytest.raises(MonitorError):
                counts.check_counts(good.high, diff, N, 0, good.parts)
        else:
            counts.check_counts(good.high, diff, N, 0, good.parts)
    counts.check_counts(good.high, good.diff, N, N // 200, good.parts)
    with pytest.raises(MonitorError):
        counts.check_counts(good.high, good.diff, N, N // 200 + 1, good.parts)


def test_missing_rotation_part_fails():
    print("rotation: bit 2 of the rotation stuck low")
    rise, fall = counts.edges_from_positions(POSITIONS, DUTIES)
    stuck = rotated(rotation=tuple(r & 3 for r in ROTATION))
    with pytest.raises(MonitorError, match="rotation parts"):
        counts.sample_counts(rise, fall, N, seed=19, monitor=stuck)
    drawn = counts.sample_counts(rise, fall, N, seed=19, monitor=stuck, check=False)
    assert list(drawn.parts) == [N // 4] * 4 + [0] * 4

    # Parts missing, short or unequal
    good = counts.sample_counts(rise, fall, N, seed=19, monitor=rotated())
    for parts in ([N // 8] * 7, [N // 8] * 7 + [0], [N // 8 - 1] * 8,
                  [N // 8 + 1000] + [N // 8] * 6 + [N // 8 - 1000], [N // 8] * 9):
        with pytest.raises(MonitorError):
            counts.spacings_deg(good.high, good.diff, N, good.invalid, parts)
    with pytest.raises(CountError):
        counts.spacings_deg(good.high, good.diff, N, good.invalid, [N // 8] * 7 + [None])
    assert np.allclose(counts.spacings_deg(good.high, good.diff, N, good.invalid, good.parts),
                       counts.spacings_deg(good.high, good.diff, N))


def test_paths_as_one_array_or_two_terms():
    print("rotation: paths as an 8 x 8 array against sampler plus selector terms")
    rise, fall = counts.edges_from_positions(POSITIONS, DUTIES)
    sampler = np.array([0.3, -1.1, 0.7, 1.9, -0.6, 0.0, -1.5, 0.8])
    paths = 37.5 + sampler[:, None] + SELECTOR_PS
    whole = Monitor(ring_hz=RING_HZ, rise_delay_ps=paths, fall_delay_ps=paths + 6.5,
                    rotation=ROTATION)
    terms = Monitor(ring_hz=RING_HZ, rise_delay_ps=37.5 + sampler, fall_delay_ps=44.0 + sampler,
                    selector_rise_ps=SELECTOR_PS, selector_fall_ps=SELECTOR_PS, rotation=ROTATION)
    first = counts.sample_counts(rise, fall, N, seed=23, monitor=whole)
    second = counts.sample_counts(rise, fall, N, seed=23, monitor=terms)
    assert np.abs(first.high - second.high).max() <= 1
    assert np.abs(first.diff - second.diff).max() <= 1


@pytest.mark.parametrize("extra, n", [
    ({"rotation": (0, 1, 2, 3, 4, 5, 6)}, N),
    ({"rotation": (0, 1, 2, 3, 4, 5, 6, 8)}, N),
    ({"rotation": ROTATION}, N + 4),
    ({"rotation": ROTATION, "settle_cycles": -1}, N),
    ({"selector_rise_ps": np.zeros(8)}, N),
    ({"selector_rise_ps": np.zeros((8, 7))}, N),
    ({"rise_delay_ps": np.full((8, 8), np.nan)}, N),
    ({"dead_paths": ((8, 0),)}, N),
    ({"dead_paths": (3,)}, N),
])
def test_bad_rotated_set_up_raises(extra, n):
    rise, fall = counts.edges_from_positions(np.zeros(8), np.full(8, 0.5))
    with pytest.raises(CountError):
        counts.sample_counts(rise, fall, n, seed=1, monitor=Monitor(ring_hz=RING_HZ, **extra))
