"""Spacing bench: edges, linearised plant, rounds, decks, ring reading, recorded counts."""

import json

import numpy as np
import pytest

from noatak import spacing, spice
from noatak.calibration import TrimLms
from noatak.counts import Monitor
from noatak.spacing import Edges, SpacingError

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
        spacing.read_phases(tmp_path, [0.0])
    (tmp_path / "phases.raw").write_text("Title: cut short\n")
    with pytest.raises(SpacingError):
        spacing.read_phases(tmp_path, [0.0])


class MadePlant:
    """A phase path with the crossing structure that linear_plant assumes.

    Pair p has a rising crossing that buffer p rises on and buffer p+4 falls on, and a falling
    crossing half a period later (plus an asymmetry) for the other two edges. Each buffer's delay
    moves both of its edges, by a step that grows with the code where curve is set.
    """

    def __init__(self, seed=4, curve=0.0, carry=0.0):
        rng = np.random.default_rng(seed)
        self.pair = rng.uniform(-3.0, 3.0, 4)
        self.asymmetry = rng.uniform(-1.0, 1.0, 4)
        self.cap_step = rng.uniform(0.55, 0.8, 4)
        self.buffer = rng.uniform(-2.0, 2.0, 8)
        self.skew = rng.uniform(-0.5, 0.5, 8)
        self.delay_step = rng.uniform(0.15, 0.3, 8)
        self.curve = curve
        self.carry = carry

    def edges(self, cap, delay):
        # a capacitor array's carry from code 7 to 8 steps by carry more than the others
        cap = np.asarray(cap, dtype=float) - 8
        cap = cap + self.carry * (cap >= 0)
        delay = np.asarray(delay, dtype=float) - 32
        up = 45.0 * np.arange(4) + self.pair + self.cap_step * (cap[:4] + cap[4:])
        down = up + 180.0 + self.asymmetry
        shift = self.buffer + self.delay_step * delay + self.curve * delay ** 2
        rise = np.concatenate([up, down]) + shift
        fall = np.concatenate([down, up + 360.0]) + shift + self.skew
        return rise, fall

    def run(self, cap, delay):
        rise, fall = self.edges(cap, delay)
        return Edges(rise=rise, fall=fall, drift=0.0)

    def linearise(self, cap, delay):
        moved = [self.run(*codes) for codes in spacing.linearising_codes(cap, delay)]
        return spacing.linear_plant(self.run(cap, delay), moved, cap, delay)


def test_linear_plant_from_known_runs():
    print("spacing: the plant rebuilt from mid codes and the two moved runs")
    truth = MadePlant()
    plant = truth.linearise([8] * 8, [32] * 8)
    assert plant.disagreement < 1e-9
    for k in range(8):
        assert plant.delay_rise[k] == pytest.approx(truth.delay_step[k], abs=1e-9)
        assert plant.delay_fall[k] == pytest.approx(truth.delay_step[k], abs=1e-9)

    rng = np.random.default_rng(9)
    for _ in range(20):
        cap = rng.integers(0, 16, 8)
        delay = rng.integers(0, 64, 8)
        for got, want in zip(plant.edges(cap, delay), truth.edges(cap, delay)):
            assert np.allclose(got, want, atol=1e-9)


def test_linear_plant_about_codes_near_the_rails():
    print("spacing: the plant rebuilt about codes on and near the rails")
    truth = MadePlant(seed=7)
    cap = [15, 0, 8, 14, 15, 1, 8, 2]
    delay = [0, 63, 32, 31, 5, 60, 40, 20]
    plant = truth.linearise(cap, delay)
    for got, want in zip(plant.edges(cap, delay), truth.edges(cap, delay)):
        assert np.allclose(got, want, atol=1e-9)
    moved = np.array(cap) + [-1, 2, -2, -2, 0, 1, -2, 2]
    for got, want in zip(plant.edges(moved, np.array(delay) + 3), truth.edges(moved, np.array(delay) + 3)):
        assert np.allclose(got, want, atol=1e-9)


def test_code_moves_stay_in_range_and_move_pairs_together():
    print("spacing: moves of the linearising run over random codes")
    rng = np.random.default_rng(3)
    for _ in range(200):
        cap = rng.integers(0, 16, 8)
        delay = rng.integers(0, 64, 8)
        cap_move, delay_move = spacing.code_moves(cap, delay)
        assert np.all(cap_move[:4] * cap_move[4:] >= 0)
        assert np.all(np.abs(cap_move[:4] + cap_move[4:]) >= 1)
        assert np.all(np.abs(delay_move) == spacing.DELAY_MOVE)
        segments = spacing.linearising_codes(cap, delay)
        assert segments[0] == ((cap + cap_move).tolist(), delay.tolist())
        assert segments[1] == (cap.tolist(), (delay + delay_move).tolist())
        assert min(segments[1][1]) >= 0 and max(segments[1][1]) <= 63


def test_runs_that_disagree_are_reported():
    print("spacing: a crossing read 0.3 degree apart on its two phases")
    truth = MadePlant()
    base = truth.run([8] * 8, [32] * 8)
    moved = [truth.run(*codes) for codes in spacing.linearising_codes([8] * 8, [32] * 8)]
    moved[0].rise[2] += 0.3
    assert spacing.linear_plant(base, moved).disagreement == pytest.approx(0.3, abs=1e-9)
    moved = [truth.run(*codes) for codes in spacing.linearising_codes([8] * 8, [32] * 8)]
    moved[0].fall[6] += 0.25
    assert spacing.linear_plant(base, moved).disagreement == pytest.approx(0.25, abs=1e-9)


def test_linear_plant_refuses_missing_or_garbled_runs():
    truth = MadePlant()
    base = truth.run([8] * 8, [32] * 8)
    moved = [truth.run(*codes) for codes in spacing.linearising_codes([8] * 8, [32] * 8)]
    with pytest.raises(SpacingError, match="both moved"):
        spacing.linear_plant(base, moved[:1])
    with pytest.raises(SpacingError, match="delay segment"):
        spacing.linear_plant(base, moved[:1] + [None])
    with pytest.raises(SpacingError, match="reading at the codes"):
        spacing.linear_plant(None, moved)
    garbled = Edges(rise=moved[0].rise[:7], fall=moved[0].fall, drift=0.0)
    with pytest.raises(SpacingError, match="capacitor run"):
        spacing.linear_plant(base, [garbled] + moved[1:])
    with pytest.raises(SpacingError):
        spacing.linear_plant(base, moved).edges([8] * 7, [32] * 8)
    with pytest.raises(SpacingError, match="out of range"):
        spacing.linearising_codes([8] * 8, [32] * 7 + [64])


def test_positions_refer_to_the_mean_of_eight():
    rise = 45.0 * np.arange(8) + 300.0 + np.array([0.5, -0.5, 0, 0, 0, 0, 0.3, -0.3])
    got = spacing.positions(np.mod(rise, 360.0))
    assert np.allclose(got, [0.5, -0.5, 0, 0, 0, 0, 0.3, -0.3], atol=1e-9)


def rounds_on(truth, rounds=3):
    runs = []

    def transistors(name, cap, delay, last):
        runs.append(name)
        assert last == (name == f"round{rounds}")
        return truth.run(cap, delay)

    def linearise(name, cap, delay, base):
        return truth.linearise(cap, delay)

    plant = truth.linearise([8] * 8, [32] * 8)
    done, windows = spacing.calibrate_rounds(plant, Monitor(), 1, transistors, linearise,
                                             rounds=rounds, log=print)
    return done, windows, runs


def test_rounds_end_at_once_on_a_linear_plant():
    print("spacing: calibration rounds on a plant that the model matches")
    done, windows, runs = rounds_on(MadePlant(seed=5))
    assert len(done) == 1 and runs == ["round1"]
    assert done[0].trim.done and done[0].miss < 1e-9
    assert windows and windows[0]["cap"] and not windows[0]["long"]
    assert done[0].edges.spacing_error < 0.5


def test_rounds_follow_a_curved_plant():
    print("spacing: calibration rounds on a plant whose delay step grows with the code")
    truth = MadePlant(seed=5, curve=0.002)
    done, _, runs = rounds_on(truth)
    misses = [each.miss for each in done]
    print(f"misses {misses}")
    assert len(done) >= 2 and misses[0] > spacing.MISS_LIMIT
    assert runs == [f"round{n}" for n in range(1, len(done) + 1)]
    assert done[-1].trim.done and (misses[-1] <= spacing.MISS_LIMIT or len(done) == 3)
    assert done[-1].edges.spacing_error < done[0].edges.spacing_error

    # the trimmed figures are the last transistor run's
    last = done[-1]
    assert np.allclose(last.edges.rise, truth.edges(last.trim.cap, last.trim.delay)[0])

    # one round only where asked
    done, _, runs = rounds_on(truth, rounds=1)
    assert len(done) == 1 and runs == ["round1"]


def test_rounds_rebased_on_a_plant_with_a_carry_step():
    print("spacing: rounds that take the transistors' edges with the steps read about mid codes")
    truth = MadePlant(seed=7, carry=1.0)
    plant = truth.linearise([8] * 8, [32] * 8)
    runs = []

    def transistors(name, cap, delay, last):
        runs.append(name)
        return truth.run(cap, delay)

    def linearise(name, cap, delay, edges):
        return plant.rebased(cap, delay, edges)

    done, _ = spacing.calibrate_rounds(plant, Monitor(), 1, transistors, linearise, log=print)
    misses = [each.miss for each in done]
    print(f"misses {misses}, errors {[each.edges.spacing_error for each in done]}")
    assert len(done) >= 2 and misses[0] > spacing.MISS_LIMIT
    assert done[-1].trim.done and done[-1].edges.spacing_error < 0.5
    assert done[-1].edges.spacing_error < done[0].edges.spacing_error

    # a rebased plant reads the transistors' edges at its codes and keeps the steps
    cap, delay = [9, 7, 8, 8, 10, 6, 8, 8], [30, 32, 40, 32, 32, 20, 32, 33]
    rebased = plant.rebased(cap, delay, truth.run(cap, delay))
    assert np.allclose(rebased.edges(cap, delay)[0], truth.edges(cap, delay)[0])
    assert np.array_equal(rebased.cap_rise, plant.cap_rise)
    assert np.array_equal(rebased.delay_fall, plant.delay_fall)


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


def test_record_round_trip_and_refusals(tmp_path):
    trim = TrimLms()
    trim.start()
    window = {"long": False, "high": [131072] * 8, "diff": [65536] * 8, "cap": [8] * 8,
              "delay": [32] * 8}
    path = tmp_path / "record.json"
    spacing.write_record(path, "tt", 1, trim, [window])
    record = spacing.read_record(path)
    assert record["windows"] == [window] and "generated" in record
    assert record["delay_saturated"] == [False] * 8 and record["pair_saturated"] == [False] * 4

    with pytest.raises(SpacingError, match="no recorded counts"):
        spacing.read_record(tmp_path / "none.json")
    path.write_text(path.read_text()[:40])
    with pytest.raises(SpacingError):
        spacing.read_record(path)
    whole = {"windows": [window], "done": True, "failed": False, "pair_saturated": [False] * 4,
             "delay_saturated": [False] * 8}
    path.write_text(json.dumps(whole))
    assert spacing.read_record(path)["done"]
    for key, value in (("high", [1] * 7), ("cap", [8] * 7 + [16]), ("diff", [1.5] * 8),
                       ("delay", [32] * 7 + [64]), ("long", None)):
        broken = dict(window, **{key: value})
        path.write_text(json.dumps(dict(whole, windows=[broken])))
        with pytest.raises(SpacingError):
            spacing.read_record(path)
    for key, value in (("delay_saturated", [False] * 7), ("failed", None)):
        path.write_text(json.dumps(dict(whole, **{key: value})))
        with pytest.raises(SpacingError):
            spacing.read_record(path)


def test_deck_filling_takes_out_the_given_defaults():
    print("spacing: the phase path deck filled for two segments of codes")
    tank = {"tank_pp_v": 0.57, "tank_cm_v": 1.02}
    cap = [8, 9, 10, 11, 7, 6, 5, 15]
    delay = [32, 0, 63, 17, 40, 31, 33, 1]
    segments = [(cap, delay), (cap, (np.array(delay) // 2).tolist())]
    settles = spacing.settles_for(segments, 60)
    assert settles == [60, spacing.GUARD_CYCLES]
    params = spacing.phase_params(tank, segments, settles, resume_at=2.5e-9, step=PERIOD / 100)
    text = spacing.fill("phase_path", params)
    for line in text.splitlines():
        if line.startswith(".param"):
            assert not set(params) & {match.group(1) for match in spacing.PARAMETER.finditer(line)}
    composed = spice.compose(text, "header.spice", "cells.spice",
                             {key: spacing.number(value) for key, value in params.items()})
    lines = composed.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert ".param cap3=11" in lines and ".param delay2=63" in lines and ".param cap7=15" in lines
    assert ".param delay2_2=31" in lines and ".param delay1_2=0" in lines
    assert ".param tank_pp=0.57" in lines and ".param toff=2.5e-09" in lines
    assert not any(line.startswith(".param cap3_2") for line in lines)

    # the segments follow the schedule, at the step asked for
    reads, switches, stop = spacing.schedule(settles)
    guard = spacing.GUARD_CYCLES
    assert reads == [60, 65 + guard] and switches == [reads[0] + 5] and stop == reads[1] + 5.5
    for name, cycles in (("tstart", 59), ("tstop", stop), ("t2", switches[0]),
                         ("tstep", 0.01)):
        line = next(line for line in lines if line.startswith(f".param {name}="))
        assert float(line.split("=")[1]) == pytest.approx(cycles * PERIOD)
    assert "t2" not in spacing.phase_params(tank, segments[:1], [60])
    assert spacing.phase_params(tank, segments[:1], [60])["tstep"] == spacing.STEPS["tt"]

    # capacitor codes change only between runs
    with pytest.raises(SpacingError, match="between runs"):
        spacing.phase_params(tank, [(cap, delay), spacing.linearising_codes(cap, delay)[0]],
                             [60, spacing.GUARD_CYCLES])

    # a run resumes on a whole number of tank periods
    assert (stop * PERIOD * spacing.TANK_HZ) == pytest.approx(round(stop * PERIOD * spacing.TANK_HZ))

    # the bits come from the codes inside the deck; capacitor codes hold for the run
    assert any(line.startswith("vd2b5 d2b5 0 pwl(0 {vdd*bit(delay2,5)} {t2}") for line in lines)
    assert "vc7b3 c7b3 0 dc {vdd*bit(cap7,3)}" in lines

    # a default that depends on a given one stays
    ring = spacing.fill("spacing_ring", {"ring_start": 50e-9})
    assert "dither_at={ring_start + ring_window}" in ring and "ring_start=100n" not in ring

    with pytest.raises(SpacingError, match="no default for colour"):
        spacing.fill("spacing_tank", {"colour": 1})
    with pytest.raises(SpacingError, match="out of range"):
        spacing.phase_params(tank, [(cap[:7] + [16], delay)], [60])
    with pytest.raises(SpacingError, match="one to 2"):
        spacing.phase_params(tank, segments * 2, spacing.settles_for(segments * 2, 60))
    with pytest.raises(SpacingError, match="settling"):
        spacing.phase_params(tank, segments, [60])


def test_every_deck_holds_its_own_defaults():
    print("spacing: each deck of the bench runs with its written defaults")
    codes = ([f"cap{k}" for k in range(8)]
             + [f"delay{k}{suffix}" for k in range(8) for suffix in ("", "_2")])
    for name, given in (("phase_path", ["tank_pp", "tank_cm", "tank_ohm", "tstep", "tstart",
                                        "tstop", "t2", "toff"] + codes),
                        ("spacing_tank", ["band", "vtune"]),
                        ("spacing_ring", ["ring_start", "ring_window"])):
        text = (spice.ROOT / "benches" / f"{name}.sp").read_text()
        names = {match.group(1) for line in text.splitlines() if line.startswith(".param")
                 for match in spacing.PARAMETER.finditer(line)}
        assert set(given) <= names, name
        assert not text.splitlines()[0].startswith(".")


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
