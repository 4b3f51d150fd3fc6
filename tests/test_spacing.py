"""Spacing bench: edges, linearised plant, ring and sampler readings, recorded counts."""

import json

import numpy as np
import pytest

from noatak import spacing
from noatak.calibration import TrimLms
from noatak.spacing import Edges, LinearPlant, SpacingError

PERIOD = spacing.PERIOD
VDD = 1.2


def trapezoids(time, edges, ramp):
    """A rail-to-rail wave through (time, level) corners: edges = [(centre, rising)], sorted."""
    level = 0.0 if edges[0][1] else VDD
    points = [(time[0], level)]
    for centre, rising in edges:
        start, end = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(centre - ramp / 2, start), (centre + ramp / 2, end)]
    points.append((time[-1], points[-1][1]))
    corners = np.array(points)
    return np.interp(time, corners[:, 0], corners[:, 1])


def phase_waves(rise_deg, duty, cycles=8, ramp=60e-12, seed=0):
    """Eight phases with rises at rise_deg + 360 m and the given duties, on an uneven time grid."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(1e-12, 4e-12, int(cycles * PERIOD / 2e-12)))
    waves = []
    for rise, share in zip(rise_deg, duty):
        edges = []
        for m in range(-1, cycles + 1):
            start = (m + rise / 360.0) * PERIOD
            edges += [(start, True), (start + share * PERIOD, False)]
        waves.append(trapezoids(time, edges, ramp))
    return time, waves


def test_edges_from_known_waveform():
    print("spacing: eight trapezoid phases with known rises and duties")
    offsets = np.array([0.4, -1.1, 2.0, 0.3, -0.6, 1.2, -2.2, 0.0])
    rise = 45.0 * np.arange(8) + 30.0 + offsets
    duty = np.array([0.50, 0.49, 0.515, 0.50, 0.48, 0.52, 0.505, 0.495])
    time, waves = phase_waves(rise, duty)
    edges = spacing.phase_edges(time, waves, VDD / 2, 2 * PERIOD, 4)

    expected = np.mod(np.roll(rise, -1) - rise, 360.0)
    assert np.allclose(edges.spacing, expected, atol=1e-6)
    assert np.allclose(edges.duty_pct, 100 * duty, atol=1e-6)
    assert edges.spacing_error == pytest.approx(np.max(np.abs(expected - 45.0)), abs=1e-6)
    assert np.allclose(spacing.wrap(edges.rise - rise), 0.0, atol=1e-6)
    assert edges.drift < 1e-6


def test_edges_wrap_past_the_window_start():
    print("spacing: phase 0 rising just before the window start")
    rise = 45.0 * np.arange(8) - 1.0
    time, waves = phase_waves(rise, np.full(8, 0.5))
    edges = spacing.phase_edges(time, waves, VDD / 2, 2 * PERIOD, 4)
    assert np.allclose(edges.spacing, 45.0, atol=1e-6)
    assert np.all(np.diff(edges.rise) > 0)


def test_edges_report_a_phase_still_moving():
    print("spacing: phase 4 stepping 0.8 degree within the measured cycles")
    rise = 45.0 * np.arange(8)
    time, waves = phase_waves(rise, np.full(8, 0.5))
    moving = phase_waves(rise + np.array([0, 0, 0, 0, 0.8, 0, 0, 0]), np.full(8, 0.5))[1][4]
    waves[4] = np.where(time > 4.25 * PERIOD, moving, waves[4])
    edges = spacing.phase_edges(time, waves, VDD / 2, 2 * PERIOD, 4)
    assert edges.drift == pytest.approx(0.8, abs=1e-6)


def test_edges_refuse_missing_or_garbled_waves():
    rise = 45.0 * np.arange(8)
    time, waves = phase_waves(rise, np.full(8, 0.5))

    # a phase that skips a pulse
    broken = list(waves)
    cut = (time > 3.9 * PERIOD) & (time < 5.1 * PERIOD)
    broken[3] = np.where(cut, 0.0, waves[3])
    with pytest.raises(SpacingError, match="phase 3"):
        spacing.phase_edges(time, broken, VDD / 2, 2 * PERIOD, 4)

    # a flat phase, seven phases, and a NaN
    flat = list(waves)
    flat[5] = np.zeros_like(time)
    with pytest.raises(SpacingError, match="phase 5"):
        spacing.phase_edges(time, flat, VDD / 2, 2 * PERIOD, 4)
    with pytest.raises(SpacingError):
        spacing.phase_edges(time, waves[:7], VDD / 2, 2 * PERIOD, 4)
    garbled = list(waves)
    garbled[0] = waves[0].copy()
    garbled[0][100] = np.nan
    with pytest.raises(SpacingError):
        spacing.phase_edges(time, garbled, VDD / 2, 2 * PERIOD, 4)

    # too few cycles after the start
    with pytest.raises(SpacingError, match="rising edges"):
        spacing.phase_edges(time, waves, VDD / 2, 6 * PERIOD, 4)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(SpacingError, match="no rawfile"):
        spacing.read_phases(tmp_path, 0.0)
    (tmp_path / "phases.raw").write_text("Title: cut short\n")
    with pytest.raises(SpacingError):
        spacing.read_phases(tmp_path, 0.0)


def known_plant(seed=4):
    """A plant with the structure that linear_plant assumes: cells p and p+4 move pair p alike,
    and phase k's rising edge moves with phase k+4's falling edge."""
    rng = np.random.default_rng(seed)
    cap_rise = np.zeros((8, 8))
    cap_fall = np.zeros((8, 8))
    for pair in range(4):
        first, second = rng.uniform(0.5, 0.9, 2)
        for cell in (pair, pair + 4):
            cap_rise[pair, cell], cap_fall[pair + 4, cell] = first, first
            cap_fall[pair, cell], cap_rise[pair + 4, cell] = second, second
    rise = 45.0 * np.arange(8) + rng.normal(0, 2, 8)
    return LinearPlant(rise=rise, fall=rise + 180 + rng.normal(0, 2, 8), cap_rise=cap_rise,
                       cap_fall=cap_fall, offset_rise=rng.uniform(0.2, 0.5, 8),
                       offset_fall=-rng.uniform(0.2, 0.5, 8))


def run_of(plant, cap, offset):
    rise, fall = plant.edges(cap, offset)
    return Edges(rise=rise, fall=fall, drift=0.0)


def test_linear_plant_from_known_runs():
    print("spacing: the plant rebuilt from mid codes and the two moved runs")
    truth = known_plant()
    base = run_of(truth, [8] * 8, [16] * 8)
    low = run_of(truth, *spacing.moved_codes(0))
    high = run_of(truth, *spacing.moved_codes(1))
    plant = spacing.linear_plant(base, low, high)
    for name in ("cap_rise", "cap_fall", "offset_rise", "offset_fall"):
        assert np.allclose(getattr(plant, name), getattr(truth, name), atol=1e-9), name
    assert plant.disagreement < 1e-9

    rng = np.random.default_rng(9)
    for _ in range(20):
        cap = rng.integers(0, 16, 8)
        offset = rng.integers(0, 32, 8)
        for got, want in zip(plant.edges(cap, offset), truth.edges(cap, offset)):
            assert np.allclose(got, want, atol=1e-9)
        assert plant.spacing_error_deg(cap, offset) == pytest.approx(
            truth.spacing_error_deg(cap, offset), abs=1e-9)


def test_runs_that_disagree_are_reported():
    print("spacing: a pair whose crossing reads 0.3 degree apart in the two moved runs")
    truth = known_plant()
    base = run_of(truth, [8] * 8, [16] * 8)
    low = run_of(truth, *spacing.moved_codes(0))
    high = run_of(truth, *spacing.moved_codes(1))
    high.rise[2] += 0.3
    plant = spacing.linear_plant(base, low, high)
    assert plant.disagreement == pytest.approx(0.3, abs=1e-9)


def test_linear_plant_refuses_missing_or_garbled_runs():
    truth = known_plant()
    base = run_of(truth, [8] * 8, [16] * 8)
    low = run_of(truth, *spacing.moved_codes(0))
    with pytest.raises(SpacingError, match="second moved"):
        spacing.linear_plant(base, low, None)
    garbled = Edges(rise=low.rise[:7], fall=low.fall, drift=0.0)
    with pytest.raises(SpacingError, match="first moved"):
        spacing.linear_plant(base, garbled, low)
    with pytest.raises(SpacingError):
        spacing.linear_plant(base, low, low).edges([8] * 7, [16] * 8)


def clock_wave(periods, start=0.0, step=5e-12):
    """A clock whose period is periods(t), as a trapezoid wave."""
    edges = []
    t = start
    while t < spacing.RING_START + 2 * spacing.RING_WINDOW:
        period = periods(t)
        edges += [(t, True), (t + period / 2, False)]
        t += period
    time = np.arange(0.0, t + 1e-9, step)
    return time, trapezoids(time, edges, 60e-12)


def test_ring_frequency_and_dither_step():
    print("spacing: ring at 91.3 MHz with a 1.04% dither step")
    base = 1 / 91.3e6

    def periods(t):
        return base * (1 + 0.0104 * (3 if t >= spacing.RING_START + spacing.RING_WINDOW else 0))

    time, clock = clock_wave(periods, start=3e-9)
    ring_hz, step, _ = spacing.ring_monitor(time, clock, VDD / 2)
    assert ring_hz == pytest.approx(91.3e6, rel=2e-4)
    assert step == pytest.approx(0.0104, abs=2e-4)

    # a ring that stops after its first window
    stopped = np.where(time > spacing.RING_START + spacing.RING_WINDOW, 0.0, clock)
    with pytest.raises(SpacingError, match="dither 3"):
        spacing.ring_monitor(time, stopped, VDD / 2)


def ideal_sampler(tests, first, decision, step=1e-12):
    """Clock, data and q of an ideal sampler that takes new data when clock less data exceeds
    decision = (rising, falling) in ps, and otherwise holds q."""
    count = 2 * len(tests)
    time = np.arange(0.0, first + (count + 1) * spacing.SAMPLER_CLOCK, step)
    clock_edges = []
    for m in range(count):
        t = first + m * spacing.SAMPLER_CLOCK
        clock_edges += [(t, True), (t + spacing.SAMPLER_CLOCK / 2, False)]
    data_edges, q_edges = [], []
    q = 0
    for m, (edge, x) in enumerate(tests):
        t = spacing.test_clock(first, m)
        data_edges.append((t - x * 1e-12, bool(edge)))
        # the priming edge reads the old level, the test edge the new one if early enough
        if q == edge:
            q = 1 - edge
            q_edges.append((t - spacing.SAMPLER_CLOCK + 300e-12, bool(q)))
        if x > decision[1 - edge]:
            q = edge
            q_edges.append((t + 300e-12, bool(edge)))
    clock = trapezoids(time, clock_edges, 60e-12)
    data = trapezoids(time, data_edges, 25e-12)
    output = trapezoids(time, q_edges, 30e-12) if q_edges else np.zeros_like(time)
    return time, clock, data, output


def test_sampler_offsets_from_an_ideal_sampler():
    print("spacing: decision offsets of an ideal sampler through the coarse and fine sweeps")
    decision = (-40.3, -46.8)
    tests = spacing.sampler_tests(spacing.COARSE_SWEEP)
    time, clock, data, output = ideal_sampler(tests, 2e-9, decision)
    rise, fall = spacing.sampler_offsets(time, clock, data, output, VDD / 2, tests, 2e-9)
    assert rise == pytest.approx(decision[0], abs=4.1)
    assert fall == pytest.approx(decision[1], abs=4.1)

    tests = [(edge, float(centre + x)) for x in spacing.FINE_SWEEP
             for edge, centre in ((1, rise), (0, fall))]
    time, clock, data, output = ideal_sampler(tests, 2e-9, decision)
    got = spacing.sampler_offsets(time, clock, data, output, VDD / 2, tests, 2e-9)
    assert np.allclose(got, decision, atol=0.26)


def test_sampler_sweep_that_misses_the_decision_fails():
    tests = spacing.sampler_tests(spacing.COARSE_SWEEP)
    time, clock, data, output = ideal_sampler(tests, 2e-9, (-300.0, -45.0))
    with pytest.raises(SpacingError, match="rising"):
        spacing.sampler_offsets(time, clock, data, output, VDD / 2, tests, 2e-9)
    with pytest.raises(SpacingError):
        spacing.sampler_tests([1.0])
    with pytest.raises(SpacingError):
        spacing.sampler_deck([(1, 0.0), (1, 2.0)])


def test_record_round_trip_and_refusals(tmp_path):
    trim = TrimLms()
    trim.start()
    window = {"long": False, "high": [131072] * 8, "diff": [65536] * 8, "cap": [8] * 8,
              "offset": [16] * 8}
    path = tmp_path / "record.json"
    spacing.write_record(path, "tt", 1, trim, [window])
    record = spacing.read_record(path)
    assert record["windows"] == [window] and "generated" in record

    with pytest.raises(SpacingError, match="no recorded counts"):
        spacing.read_record(tmp_path / "none.json")
    path.write_text(path.read_text()[:40])
    with pytest.raises(SpacingError):
        spacing.read_record(path)
    for key, value in (("high", [1] * 7), ("cap", [8] * 7 + [16]), ("diff", [1.5] * 8),
                       ("long", None)):
        broken = dict(window, **{key: value})
        path.write_text(json.dumps({"windows": [broken], "done": True}))
        with pytest.raises(SpacingError):
            spacing.read_record(path)


def test_hand_run_needs_a_seed(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_SEED", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    args = spacing.argparse.Namespace(corner="tt", seed=None, folder=str(tmp_path))
    with pytest.raises(SpacingError, match="--seed"):
        spacing.setup_from(args)


def test_hand_run_header_carries_mismatch_and_seed(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_SEED", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    args = spacing.argparse.Namespace(corner="ss_hot", seed=3, folder=str(tmp_path))
    setup = spacing.setup_from(args)
    header = setup.header.read_text()
    assert "mos_ss_mismatch" in header and ".option seed=3" in header
    assert setup.vdd == pytest.approx(1.14) and setup.seed == 3
