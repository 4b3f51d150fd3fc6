"""Calibration model: fixed-point positions, step rules and whole runs."""

import numpy as np
import pytest

from noatak import calibration, counts
from noatak.calibration import PAIR_LIMIT, PHASE_LIMIT, Plant, TrimLms
from noatak.counts import CountError, Monitor

MONITOR = Monitor(ring_hz=90.1234567e6, dither_step=0.031, rise_delay_ps=37.5, fall_delay_ps=44.0)
UNIT_SHORT = 8 * calibration.SHORT_WINDOW / 45.0
UNIT_LONG = 8 * calibration.LONG_WINDOW / 45.0


def errors(values):
    """Integer position errors E(k) from a list of eight values."""
    return [int(value) for value in values]


def coarse(errors_deg):
    return errors(np.asarray(errors_deg) * UNIT_SHORT)


def fine(errors_deg):
    return errors(np.asarray(errors_deg) * UNIT_LONG)


def in_fine_step(cap=None, offset=None):
    """A calibration that has just finished its coarse step."""
    trim = TrimLms(cap, offset)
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
    plant = Plant(pair_error_deg=np.zeros(4), offset_error_deg=np.zeros(8))
    base_rise, base_fall = plant.edges([8] * 8, [16] * 8)
    assert np.allclose(base_rise, 45.0 * np.arange(8)) and np.allclose(base_fall - base_rise, 180.0)

    # Cell 6 one code up moves phases 2 and 6 later together
    rise, fall = plant.edges([8, 8, 8, 8, 8, 8, 9, 8], [16] * 8)
    assert np.allclose(rise - base_rise, [0, 0, 0.65, 0, 0, 0, 0.65, 0])
    assert np.allclose(fall - base_fall, [0, 0, 0.65, 0, 0, 0, 0.65, 0])

    # Buffer 3 one code up moves its rising edge later and its falling edge earlier
    rise, fall = plant.edges([8] * 8, [16, 16, 16, 17, 16, 16, 16, 16])
    assert np.allclose(rise - base_rise, [0, 0, 0, 0.36, 0, 0, 0, 0])
    assert np.allclose(fall - base_fall, [0, 0, 0, -0.36, 0, 0, 0, 0])
    spacing = plant.spacing_error_deg([8] * 8, [16, 16, 16, 17, 16, 16, 16, 16])
    assert np.allclose(spacing, [0, 0, 0.36, -0.36, 0, 0, 0, 0])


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
    assert trim.passes == {"coarse": 3, "fine": 0}


def test_fine_step_signs_and_dead_zone():
    trim = in_fine_step()
    assert trim.apply([PHASE_LIMIT, -PHASE_LIMIT, 0, 0, 0, 0, 0, 0]) == []
    moved = trim.apply([PHASE_LIMIT + 1, -PHASE_LIMIT - 1, 0, 0, 0, 0, 0, 0])
    assert moved == [("offset", 0, -1), ("offset", 1, 1)]
    assert trim.offset[:2] == [15, 17]
    assert trim.cap == [8] * 8


def test_fine_done_on_back_and_forth():
    print("calibration: codes that only step back and forth end the fine step")
    trim = in_fine_step()
    late = fine([0.3, 0, 0, 0, 0, 0, 0, 0])
    early = fine([-0.3, 0, 0, 0, 0, 0, 0, 0])
    for error in (late, early, late):
        trim.apply(error)
        assert trim.busy
    trim.apply(early)
    assert trim.done and not trim.failed and trim.passes["fine"] == 4


def test_fine_drift_is_not_done():
    trim = in_fine_step()
    late = fine([0.3, 0, 0, 0, 0, 0, 0, 0])
    for _ in range(4):
        trim.apply(late)
    assert trim.busy and trim.offset[0] == 12


def test_offset_rail_holds_and_flags():
    print("calibration: an offset code at a rail holds")
    trim = in_fine_step(offset=[16, 1, 16, 16, 16, 16, 16, 30])
    error = fine([0, 1.0, 0, 0, 0, 0, 0, -1.0])
    assert trim.apply(error) == [("offset", 1, -1), ("offset", 7, 1)]
    assert trim.apply(error) == []
    assert trim.offset[1] == 0 and trim.offset[7] == 31
    assert trim.offset_saturated == [False, True] + [False] * 5 + [True]
    trim.apply(error)
    assert trim.done and trim.offset_saturated[1] and trim.offset_saturated[7]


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
    assert run.fine_passes > 0


def test_whole_calibration_with_a_pair_out_of_reach():
    plant = Plant(pair_error_deg=np.array([0.5, -0.8, 25.0, 0.3]), offset_error_deg=np.zeros(8))
    run = calibration.calibrate(plant, 5, MONITOR)
    assert run.failed and not run.done and any(run.pair_saturated)
    assert run.coarse_passes <= calibration.PASS_LIMIT
