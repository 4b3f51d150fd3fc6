"""Calibration model: fixed-point positions, step rules and whole runs."""

import dataclasses

import numpy as np
import pytest

from noatak import calibration, counts
from noatak.calibration import PAIR_LIMIT, PHASE_LIMIT, Plant, TrimLms
from noatak.counts import CountError, Monitor

MONITOR = Monitor(ring_hz=90.1234567e6, dither_step=0.031, rise_delay_ps=37.5, fall_delay_ps=44.0)
UNIT_SHORT = 8 * calibration.SHORT_WINDOW / 45.0
UNIT_LONG = 8 * calibration.LONG_WINDOW / 45.0
TRUE_HOLD_DEG = calibration.HOLD_DEG + 0.15


def errors(values):
    """Integer position errors E(k) from a list of eight values."""
    return [int(value) for value in values]


def coarse(errors_deg):
    return errors(np.asarray(errors_deg) * UNIT_SHORT)


def fine(errors_deg):
    return errors(np.asarray(errors_deg) * UNIT_LONG)


def in_fine_step(cap=None, delay=None, pass_limit=calibration.PASS_LIMIT):
    """A calibration that has just finished its coarse step."""
    trim = TrimLms(cap, delay, pass_limit)
    trim.start()
    trim.apply([0] * 8)
    trim.apply([0] * 8)
    assert trim.fine and trim.busy
    return trim


def test_dead_zones_in_fixed_point():
    assert PAIR_LIMIT == 37282
    assert PHASE_LIMIT == 149130
    assert PAIR_LIMIT / UNIT_SHORT == pytest.approx(0.8, abs=1e-4)
    assert PHASE_LIMIT / UNIT_LONG == pytest.approx(0.2, abs=1e-5)


def test_position_units_follow_positions_deg():
    print("calibration: fixed-point positions against the float conversion")
    positions = np.array([0.0, 1.5, -2.0, 0.25, 3.0, -1.0, 0.0, 0.7])
    rise, fall = counts.edges_from_positions(positions, [0.5, 0.52, 0.49, 0.5, 0.47, 0.5, 0.53, 0.5])
    drawn = counts.sample_counts(rise, fall, calibration.SHORT_WINDOW, 4, MONITOR)
    units = calibration.units_to_degrees(
        calibration.position_units(drawn.high, drawn.diff, drawn.n), drawn.n)
    assert np.allclose(units, counts.positions_deg(drawn.high, drawn.diff, drawn.n), atol=1e-9)
    assert np.all(np.abs(units - (positions - positions.mean())) < 1.0)
    with pytest.raises(CountError):
        calibration.position_units(drawn.high[:7], drawn.diff, drawn.n)


def test_plant_moves_the_right_edges():
    plant = Plant(pair_error_deg=np.zeros(4), delay_error_deg=np.zeros(8))
    base_rise, base_fall = plant.edges([8] * 8, [32] * 8)
    assert np.allclose(base_rise, 45.0 * np.arange(8)) and np.allclose(base_fall - base_rise, 180.0)

    # Cell 6 one code up moves phases 2 and 6 later together
    rise, fall = plant.edges([8, 8, 8, 8, 8, 8, 9, 8], [32] * 8)
    assert np.allclose(rise - base_rise, [0, 0, 0.65, 0, 0, 0, 0.65, 0])
    assert np.allclose(fall - base_fall, [0, 0, 0.65, 0, 0, 0, 0.65, 0])

    # Buffer 3 one code up moves both its edges later and keeps its duty
    delay = [32, 32, 32, 33, 32, 32, 32, 32]
    rise, fall = plant.edges([8] * 8, delay)
    assert np.allclose(rise - base_rise, [0, 0, 0, 0.2, 0, 0, 0, 0])
    assert np.allclose(fall - base_fall, [0, 0, 0, 0.2, 0, 0, 0, 0])
    assert np.allclose(plant.duty([8] * 8, delay), 0.5)
    assert np.allclose(plant.spacing_error_deg([8] * 8, delay), [0, 0, 0.2, -0.2, 0, 0, 0, 0])
    assert np.allclose(plant.positions_deg([8] * 8, delay), [-0.025] * 3 + [0.175] + [-0.025] * 4)

    # A buffer offset moves the edges apart, and no code takes it out of the duty
    skewed = Plant(pair_error_deg=np.zeros(4), delay_error_deg=np.zeros(8),
                   offset_error_deg=np.array([0.9, 0, 0, 0, 0, 0, 0, 0]))
    rise, fall = skewed.edges([8] * 8, [20] + [32] * 7)
    assert rise[0] == pytest.approx(0.9 - 2.4) and fall[0] - rise[0] == pytest.approx(178.2)


def test_late_pair_steps_down_in_turn():
    print("calibration: a late pair alternates between its two cells")
    trim = TrimLms()
    trim.start()
    late = coarse([1.0, 0, 0, 0, 1.0, 0, 0, 0])
    moves = [trim.apply(late) for _ in range(4)]
    assert moves == [[("cap", 0, -1)], [("cap", 4, -1)], [("cap", 0, -1)], [("cap", 4, -1)]]
    assert trim.cap == [6, 8, 8, 8, 6, 8, 8, 8]

    # An early pair steps up
    trim.apply(coarse([0, -1.0, 0, 0, 0, -1.0, 0, 0]))
    assert trim.cap[1] == 9


def test_pair_dead_zone_boundary():
    trim = TrimLms()
    trim.start()
    half = PAIR_LIMIT // 2
    assert trim.apply([half, 0, 0, 0, PAIR_LIMIT - half, 0, 0, 0]) == []
    assert trim.apply([half + 1, 0, 0, 0, PAIR_LIMIT - half, 0, 0, 0]) == [("cap", 0, -1)]


def test_opposite_phases_of_a_pair_do_not_move_it():
    # Phase 2 late and phase 6 early by the same amount is a buffer matter, not a pair matter
    trim = TrimLms()
    trim.start()
    assert trim.apply(coarse([0, 0, 3.0, 0, 0, 0, -3.0, 0])) == []


def test_capacitor_rail_hands_over_and_then_saturates():
    print("calibration: capacitor rails")
    trim = TrimLms(cap_codes=[0, 8, 8, 8, 2, 8, 8, 8])
    trim.start()
    late = coarse([2.0, 0, 0, 0, 2.0, 0, 0, 0])
    assert trim.apply(late) == [("cap", 4, -1)]
    assert trim.apply(late) == [("cap", 4, -1)]
    assert trim.busy and not trim.pair_saturated[0]
    assert trim.apply(late) == []
    assert trim.pair_saturated == [True, False, False, False]
    assert trim.failed and not trim.busy and not trim.done
    assert trim.cap[:5] == [0, 8, 8, 8, 0]

    # The other rail
    trim = TrimLms(cap_codes=[8, 8, 8, 15, 8, 8, 8, 15])
    trim.start()
    trim.apply(coarse([0, 0, 0, -2.0, 0, 0, 0, -2.0]))
    assert trim.pair_saturated == [False, False, False, True] and trim.failed


def test_coarse_done_after_two_quiet_passes_then_fine():
    trim = TrimLms()
    trim.start()
    trim.apply(coarse([1.0, 0, 0, 0, 1.0, 0, 0, 0]))
    trim.apply([0] * 8)
    assert not trim.fine
    trim.apply([0] * 8)
    assert trim.fine and trim.window == calibration.LONG_WINDOW and trim.window_long
    assert trim.passes == {"coarse": 3, "fine": 0, "confirm": 0}


def test_fine_step_signs_and_dead_zone():
    trim = in_fine_step()
    assert trim.apply([PHASE_LIMIT, -PHASE_LIMIT, 0, 0, 0, 0, 0, 0]) == []
    moved = trim.apply([PHASE_LIMIT + 1, -PHASE_LIMIT - 1, 0, 0, 0, 0, 0, 0])
    assert moved == [("delay", 0, -1), ("delay", 1, 1)]
    assert trim.delay[:2] == [31, 33]
    assert trim.cap == [8] * 8


def test_back_and_forth_asks_for_a_confirming_window():
    print("calibration: codes that only step back and forth end the fine step, then a window confirms")
    trim = in_fine_step()
    late = fine([0.3, 0, 0, 0, 0, 0, 0, 0])
    early = fine([-0.3, 0, 0, 0, 0, 0, 0, 0])
    for error in (late, early, late, early):
        assert trim.apply(error)
        assert trim.busy and not trim.done
    assert trim.confirming and trim.window_long
    assert trim.apply([0] * 8) == []
    assert trim.done and not trim.failed and trim.passes == {"coarse": 2, "fine": 5, "confirm": 1}


def test_quiet_passes_ask_for_a_confirming_window():
    trim = in_fine_step()
    trim.apply([0] * 8)
    assert not trim.confirming
    trim.apply([0] * 8)
    assert trim.confirming and trim.busy and not trim.done
    trim.apply(fine([0.15, -0.15, 0, 0, 0, 0, 0.1, -0.1]))
    assert trim.done and trim.passes["confirm"] == 1


def test_confirming_window_outside_hold_goes_on():
    print("calibration: a confirming window outside the hold continues the fine step")
    trim = in_fine_step()
    trim.apply([0] * 8)
    trim.apply([0] * 8)
    assert trim.confirming
    assert trim.apply(fine([0, 0, 0.3, 0, 0, 0, 0, 0])) == [("delay", 2, -1)]
    assert trim.busy and not trim.done and not trim.confirming

    # The single move and a quiet pass end the step again, and the next window confirms
    trim.apply([0] * 8)
    assert trim.confirming
    trim.apply([0] * 8)
    assert trim.done and trim.passes == {"coarse": 2, "fine": 5, "confirm": 2}


def test_done_never_in_a_pass_that_moves():
    # Every window confirms after a back-and-forth end, and each one reads outside
    trim = in_fine_step()
    late = fine([0.3, 0, 0, 0, 0, 0, 0, 0])
    early = fine([-0.3, 0, 0, 0, 0, 0, 0, 0])
    while trim.busy:
        moved = trim.apply(late if trim.delay[0] == 32 else early)
        assert moved and not trim.done
    assert trim.failed and trim.passes["fine"] == calibration.PASS_LIMIT
    assert trim.passes["confirm"] > 1


def test_fine_drift_is_not_done():
    trim = in_fine_step()
    late = fine([0.3, 0, 0, 0, 0, 0, 0, 0])
    for _ in range(4):
        trim.apply(late)
    assert trim.busy and not trim.confirming and trim.delay[0] == 28


def test_fine_end_on_the_last_pass_fails():
    trim = in_fine_step(pass_limit=2)
    trim.apply([0] * 8)
    trim.apply([0] * 8)
    assert trim.failed and not trim.done and not trim.confirming


def test_delay_rail_holds_flags_and_fails():
    print("calibration: a delay code at a rail holds, and its phase keeps the run from done")
    trim = in_fine_step(delay=[32, 1, 32, 32, 32, 32, 32, 62])
    error = fine([0, 1.0, 0, 0, 0, 0, 0, -1.0])
    assert trim.apply(error) == [("delay", 1, -1), ("delay", 7, 1)]
    assert trim.apply(error) == []
    assert trim.delay[1] == 0 and trim.delay[7] == 63
    assert trim.delay_saturated == [False, True] + [False] * 5 + [True]
    while trim.busy:
        assert trim.apply(error) == []
    assert trim.failed and not trim.done
    assert trim.delay_saturated[1] and trim.delay_saturated[7]
    assert trim.passes["confirm"] > 0


def test_codes_checked():
    with pytest.raises(ValueError):
        TrimLms(delay_codes=[64] + [32] * 7)
    with pytest.raises(ValueError):
        TrimLms(cap_codes=[8] * 7)


def test_pass_limit():
    trim = TrimLms()
    trim.start()
    for index in range(calibration.PASS_LIMIT):
        assert trim.busy
        sign = 1 if index % 2 else -1
        trim.apply(coarse([sign, 0, 0, 0, sign, 0, 0, 0]))
    assert trim.failed and not trim.busy and trim.passes["coarse"] == calibration.PASS_LIMIT


def test_abort_keeps_codes():
    trim = TrimLms()
    trim.start()
    trim.apply(coarse([1.0, 0, 0, 0, 1.0, 0, 0, 0]))
    trim.abort()
    assert trim.cap[0] == 7 and not trim.busy and not trim.done
    with pytest.raises(RuntimeError):
        trim.apply([0] * 8)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_whole_calibration_on_the_plant(seed):
    print(f"calibration: whole run, seed {seed}")
    rng = np.random.default_rng(seed)
    plant = calibration.random_plant(rng)
    run = calibration.calibrate(plant, seed, calibration.random_monitor(rng), log=print)
    print(f"calibration: {run.coarse_passes} coarse and {run.fine_passes} fine passes, "
          f"{run.untrimmed_deg:.2f} -> {run.trimmed_deg:.3f} degree")
    assert run.done and not run.failed
    assert run.untrimmed_deg > 2.0
    assert run.trimmed_deg < 0.5
    assert run.position_deg <= TRUE_HOLD_DEG
    assert run.fine_passes > 0 and run.confirm_passes > 0


def test_whole_calibration_with_a_pair_out_of_reach():
    plant = Plant(pair_error_deg=np.array([0.5, -0.8, 25.0, 0.3]), delay_error_deg=np.zeros(8))
    run = calibration.calibrate(plant, 5, MONITOR)
    assert run.failed and not run.done and any(run.pair_saturated)
    assert run.coarse_passes <= calibration.PASS_LIMIT


def shift_at_confirm(phase, degrees):
    """Drift that moves one phase's delay as the first confirming window is drawn."""
    shifted = []

    def drift(trim, plant):
        if trim.confirming and not shifted:
            shifted.append(trim.passes["fine"])
            delay = np.array(plant.delay_error_deg, dtype=float)
            delay[phase] += degrees
            return dataclasses.replace(plant, delay_error_deg=delay)
        return plant

    return drift, shifted


@pytest.mark.parametrize("seed", [3, 12])
def test_plant_shifts_as_fine_step_ends(seed):
    print(f"calibration: buffer 3 moves 0.8 degree at the first confirming window, seed {seed}")
    plant = calibration.random_plant(np.random.default_rng(seed))
    drift, shifted = shift_at_confirm(3, 0.8)
    run = calibration.calibrate(plant, seed, MONITOR, drift=drift, log=print)
    print(f"calibration: moved at fine pass {shifted}, {run.fine_passes} fine passes "
          f"({run.confirm_passes} confirming), worst true position {run.position_deg:.3f} degree")
    assert shifted and run.confirm_passes >= 2
    assert (run.done and run.position_deg <= TRUE_HOLD_DEG) or (run.failed and not run.done)


def test_delay_step_coarser_than_hold_fails():
    print("calibration: a 0.9-degree step that no code brings inside the hold")
    steps = np.full(8, 0.2)
    steps[2] = 0.9
    delays = np.zeros(8)
    delays[2] = 0.45
    plant = Plant(pair_error_deg=np.zeros(4), delay_error_deg=delays, delay_step_deg=steps)
    run = calibration.calibrate(plant, 5, MONITOR)
    print(f"calibration: {'done' if run.done else 'failed'} after {run.fine_passes} fine passes "
          f"({run.confirm_passes} confirming), worst true position {run.position_deg:.3f} degree")
    assert run.failed and not run.done
    assert run.position_deg > TRUE_HOLD_DEG and run.confirm_passes > 1


def test_resumed_calibration_from_given_codes():
    print("calibration: a resumed calibration from the codes of a finished one")
    plant = calibration.random_plant(np.random.default_rng(8))
    first = calibration.calibrate(plant, 71, MONITOR)
    assert first.done

    moved = np.array([0.5, -0.4, 0.0, 0.3, -0.5, 0.2, 0.45, -0.1])
    plant = dataclasses.replace(plant, delay_error_deg=plant.delay_error_deg + moved)
    trim = TrimLms(first.cap_codes, first.delay_codes)
    run = calibration.calibrate(plant, 72, MONITOR, trim=trim)
    print(f"calibration: resumed run {run.coarse_passes} coarse and {run.fine_passes} fine passes, "
          f"worst true position {run.position_deg:.3f} degree")
    assert run.done and run.coarse_passes == 2
    assert run.cap_codes == first.cap_codes
    assert run.position_deg <= TRUE_HOLD_DEG


def test_flagged_window_ends_failed_without_a_move():
    print("calibration: windows the monitor flags, at the 0.5% limits")
    n = calibration.SHORT_WINDOW
    high, diff = [n // 2] * 8, [n // 4] * 8
    for invalid, miss, flagged in ((n // 200, 0, False), (n // 200 + 1, 0, True),
                                   (0, n // 200, False), (0, -(n // 200) - 1, True)):
        trim = TrimLms()
        trim.start()
        moved = trim.update(high, diff[:7] + [diff[7] + miss], invalid)
        assert trim.monitor_flagged == flagged and trim.failed == flagged
        assert trim.busy != flagged and not moved and trim.cap == [calibration.CAP_RESET] * 8
    with pytest.raises(CountError):
        TrimLms().update(high, diff, n + 1)


def test_dead_selector_flags_the_calibration():
    print("calibration: a dead selector behind the rotation")
    plant = calibration.random_plant(np.random.default_rng(4))
    monitor = dataclasses.replace(MONITOR, rotation=counts.ROTATION,
                                  dead_paths=tuple((6, m) for m in range(8)))
    trim = TrimLms()
    with pytest.raises(counts.MonitorError, match="monitor flagged"):
        calibration.calibrate(plant, 4, monitor, trim=trim)
    assert trim.failed and trim.monitor_flagged and not trim.busy and not trim.done
    assert trim.cap == [calibration.CAP_RESET] * 8

    # Unchecked counts of the same monitor are flagged by the trim itself
    trim = TrimLms()
    trim.start()
    rise, fall = plant.edges(trim.cap, trim.delay)
    drawn = counts.sample_counts(rise, fall, trim.window, 4, monitor, check=False)
    assert not trim.update(drawn.high, drawn.diff, drawn.invalid)
    assert trim.failed and trim.monitor_flagged and trim.passes["coarse"] == 0
