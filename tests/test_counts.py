"""Monitor count generator and count conversion."""

import numpy as np
import pytest

from noatak import counts
from noatak.counts import CoherenceError, CountError, Monitor

N = 1 << 18
MONITOR = Monitor(ring_hz=90.1234567e6, dither_step=0.031, rise_delay_ps=37.5, fall_delay_ps=37.5)
BIASED = Monitor(ring_hz=90.1234567e6, dither_step=0.031, rise_delay_ps=37.5, fall_delay_ps=44.0)


def spacing_sigma(spacing_deg, n):
    """Sampling sigma of one spacing for independent instants."""
    share = spacing_deg / 360.0
    return 360.0 * np.sqrt(share * (1.0 - share) / n)


def arc_share(start, width, points):
    """Share of the period that lies in [start, start + width) for each of points (in degrees)."""
    return np.mod(points - start, 360.0) < width


def expected_counts(rise, fall, n, grid=1 << 20):
    """H and D from the edges on a fine uniform grid, as the counts should average."""
    points = (np.arange(grid) + 0.5) * 360.0 / grid
    levels = np.array([arc_share(r, np.mod(f - r, 360.0), points) for r, f in zip(rise, fall)])
    high = levels.mean(axis=1) * n
    diff = (levels != np.roll(levels, -1, axis=0)).mean(axis=1) * n
    return high, diff


def test_known_phases_give_known_counts():
    print("count: ideal phases with unequal duties")
    rise, fall = counts.edges_from_positions(np.zeros(8), [0.5, 0.52, 0.48, 0.5, 0.55, 0.45, 0.5, 0.5])
    result = counts.sample_counts(rise, fall, N, seed=1, monitor=MONITOR)
    high, diff = expected_counts(rise, fall, N)
    for k in range(8):
        share_high = high[k] / N
        share_diff = diff[k] / N
        assert abs(result.high[k] - high[k]) < 5 * np.sqrt(N * share_high * (1 - share_high))
        assert abs(result.diff[k] - diff[k]) < 5 * np.sqrt(N * share_diff * (1 - share_diff))
    assert result.high.dtype.kind == "i" and result.diff.dtype.kind == "i"
    assert result.n == N


def test_counts_do_not_depend_on_chunk_size():
    rise, fall = counts.edges_from_positions(np.zeros(8), np.full(8, 0.5))
    first = counts.sample_counts(rise, fall, N, seed=3, monitor=MONITOR, chunk=1 << 12)
    second = counts.sample_counts(rise, fall, N, seed=3, monitor=MONITOR, chunk=1 << 16)
    assert np.array_equal(first.high, second.high) and np.array_equal(first.diff, second.diff)


@pytest.mark.parametrize("order", [(50.0, 40.0), (40.0, 50.0)])
def test_unequal_lanes_in_both_orders(order):
    print(f"count: spacings {order[0]} and {order[1]} degrees from phase 2")
    positions = np.zeros(8)
    positions[3] = order[0] - 45.0
    rise, fall = counts.edges_from_positions(positions, np.full(8, 0.5))
    result = counts.sample_counts(rise, fall, 1 << 20, seed=5, monitor=MONITOR)
    spacing = counts.spacings_deg(result.high, result.diff, result.n)
    expected = np.full(8, 45.0)
    expected[2], expected[3] = order
    tolerance = 5 * spacing_sigma(50.0, 1 << 20)
    assert np.all(np.abs(spacing - expected) < tolerance), spacing

    position = counts.positions_deg(result.high, result.diff, result.n)
    want = np.full(8, -(order[0] - 45.0) / 8)
    want[3] += order[0] - 45.0
    assert np.all(np.abs(position - want) < tolerance), position


@pytest.mark.parametrize("duties", [(0.515, 0.485), (0.485, 0.515)])
def test_rising_spacing_ignores_duty_in_both_orders(duties):
    # Rising edges exactly 45 degrees apart with alternate duties of 51.5 and 48.5%: the mean of
    # the rising and falling spacings reads 39.6 or 50.4 degrees, the rising spacing 45.
    print(f"count: alternate duties {duties}")
    duty = np.tile(duties, 4)
    rise, fall = counts.edges_from_positions(np.zeros(8), duty)
    result = counts.sample_counts(rise, fall, 1 << 20, seed=7, monitor=MONITOR)
    spacing = counts.spacings_deg(result.high, result.diff, result.n)
    mean = 180.0 * result.diff / result.n
    assert np.all(np.abs(spacing - 45.0) < 5 * spacing_sigma(45.0, 1 << 20)), spacing
    assert abs(mean[0] - (45.0 - 360.0 * (duties[0] - duties[1]) / 2)) < 0.5
    assert abs(mean[1] - (45.0 + 360.0 * (duties[0] - duties[1]) / 2)) < 0.5
    assert np.all(np.abs(counts.duties(result.high, result.n) - duty) < 0.005)


def test_irregular_duties_and_positions():
    print("count: irregular duties and positions")
    positions = np.array([0.0, 2.0, -1.5, 0.5, 3.0, -2.0, 1.0, 0.0])
    duty = np.array([0.50, 0.53, 0.47, 0.51, 0.545, 0.46, 0.50, 0.52])
    rise, fall = counts.edges_from_positions(positions, duty)
    result = counts.sample_counts(rise, fall, 1 << 20, seed=11, monitor=MONITOR)
    truth = np.mod(np.roll(rise, -1) - rise, 360.0)
    spacing = counts.spacings_deg(result.high, result.diff, result.n)
    assert np.all(np.abs(spacing - truth) < 5 * spacing_sigma(50.0, 1 << 20)), spacing - truth
    position = counts.positions_deg(result.high, result.diff, result.n)
    assert np.all(np.abs(position - (positions - positions.mean())) < 0.3), position


def test_sampler_bias_leaves_spacings_unbiased():
    print("count: samplers 6.5 ps slower on falling data, 8 seeds")
    positions = np.array([0.0, 1.0, -0.5, 0.0, 2.0, 0.0, -1.0, 0.5])
    rise, fall = counts.edges_from_positions(positions, np.full(8, 0.5))
    truth = np.mod(np.roll(rise, -1) - rise, 360.0)
    errors, duties = [], []
    for seed in range(8):
        result = counts.sample_counts(rise, fall, N, seed=seed, monitor=BIASED)
        errors.append(counts.spacings_deg(result.high, result.diff, N) - truth)
        duties.append(counts.duties(result.high, N))

    # 6.5 ps is 1.04% of the period, which every duty shows
    assert abs(np.mean(duties) - 0.5104) < 0.001
    assert np.all(np.abs(np.mean(errors, axis=0)) < 5 * spacing_sigma(46.0, 8 * N))


def test_round_ring_frequency_is_refused():
    print("count: 80 MHz ring with a 2.5% dither step")
    rise, fall = counts.edges_from_positions(np.zeros(8), np.full(8, 0.5))
    coherent = Monitor(ring_hz=80e6, dither_step=0.025)
    with pytest.raises(CoherenceError):
        counts.sample_counts(rise, fall, N, seed=1, monitor=coherent)
    result = counts.sample_counts(rise, fall, N, seed=1, monitor=coherent, check=False)
    assert np.max(np.abs(counts.spacings_deg(result.high, result.diff, N) - 45.0)) > 5.5

    # 89.7 MHz puts the instants on 897 points of the period
    with pytest.raises(CoherenceError):
        counts.sample_counts(rise, fall, 1 << 22, seed=1, monitor=Monitor(ring_hz=89.7e6))


def test_lfsr_is_maximal_and_matches_its_recurrence():
    state = np.array([1, 0, 0, 1, 0, 1, 1], dtype=np.uint8)
    bits = counts.lfsr_bits(state, 127 + 7, 6)
    assert np.array_equal(bits[127:134], bits[:7])
    assert all(not np.array_equal(bits[shift:shift + 7], bits[:7]) for shift in range(1, 127))

    state = np.random.default_rng(2).integers(0, 2, 31, dtype=np.uint8)
    bits = list(state)
    for m in range(31, 5000):
        bits.append(bits[m - 31] ^ bits[m - 28])
    assert np.array_equal(counts.lfsr_bits(state, 5000, 28), np.array(bits, dtype=np.uint8))


GOOD_HIGH = [131072] * 8
GOOD_DIFF = [65536] * 8


@pytest.mark.parametrize("high, diff, n", [
    (GOOD_HIGH[:7], GOOD_DIFF, N),
    (GOOD_HIGH, GOOD_DIFF + [1], N),
    (None, GOOD_DIFF, N),
    (GOOD_HIGH[:3] + [None] + GOOD_HIGH[4:], GOOD_DIFF, N),
    (GOOD_HIGH[:3] + [-1] + GOOD_HIGH[4:], GOOD_DIFF, N),
    (GOOD_HIGH, GOOD_DIFF[:5] + [N + 1] + GOOD_DIFF[6:], N),
    (GOOD_HIGH[:2] + [131072.5] + GOOD_HIGH[3:], GOOD_DIFF, N),
    (GOOD_HIGH, GOOD_DIFF[:1] + [float("nan")] + GOOD_DIFF[2:], N),
    (GOOD_HIGH, GOOD_DIFF[:1] + ["65536"] + GOOD_DIFF[2:], N),
    (GOOD_HIGH, GOOD_DIFF, 0),
    (GOOD_HIGH, GOOD_DIFF, 262144.0),
])
def test_garbled_or_missing_counts_raise(high, diff, n):
    with pytest.raises(CountError):
        counts.spacings_deg(high, diff, n)
    with pytest.raises(CountError):
        counts.positions_deg(high, diff, n)


def test_good_counts_convert():
    spacing = counts.spacings_deg(np.array(GOOD_HIGH), np.array(GOOD_DIFF), N)
    assert np.allclose(spacing, 45.0)
    assert np.allclose(counts.positions_deg(GOOD_HIGH, GOOD_DIFF, N), 0.0)


def test_bad_set_up_raises():
    rise, fall = counts.edges_from_positions(np.zeros(8), np.full(8, 0.5))
    with pytest.raises(CountError):
        counts.sample_counts(rise, fall, 1 << 23, seed=1, monitor=MONITOR)
    with pytest.raises(CountError):
        counts.sample_counts(rise[:7], fall, N, seed=1, monitor=MONITOR)
    with pytest.raises(CountError):
        counts.edges_from_positions(np.zeros(8), np.full(8, 1.2))
