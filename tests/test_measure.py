"""Tests of the measurement functions."""

from pathlib import Path

import numpy as np
import pytest

from noatak.measure import (
    node_lines,
    MeasureError,
    band_figures,
    crossings,
    duty_cycle_pct,
    frequency,
    lock_held_cycles,
    phase_deg,
    phase_errors,
    read_wrdata,
    transition_times,
    worst_abs_deviation,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def trapezoid(t, period, duty, rise, fall, low=0.0, high=1.2, delay=0.0):
    """Periodic trapezoid whose 50 % points are duty * period apart."""
    corners, levels = [], []
    for start in np.arange(delay - period, t[-1] + period, period):
        corners += [start, start + rise, start + duty * period + (rise - fall) / 2,
                    start + duty * period + (rise + fall) / 2]
        levels += [low, high, high, low]
    return np.interp(t, corners, levels)


def sine(t, freq, lag_deg=0.0, offset=0.6, amplitude=0.4):
    return offset + amplitude * np.sin(2 * np.pi * freq * t - np.radians(lag_deg))


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# read_wrdata

def test_read_wrdata_paired_ngspice_file():
    data = read_wrdata(CASES / "rc_paired.txt", ["in", "out"])
    assert sorted(data) == ["in", "out", "time"]
    assert data["time"].size == 109
    assert data["time"][-1] == pytest.approx(3e-9)
    assert data["in"].max() == 1.0
    assert 0.9 < data["out"].max() < 1.0


def test_read_wrdata_single_scale_matches_paired():
    paired = read_wrdata(CASES / "rc_paired.txt", ["in", "out"])
    single = read_wrdata(CASES / "rc_single.txt", ["in", "out"])
    for name in ("time", "in", "out"):
        np.testing.assert_array_equal(single[name], paired[name])


def test_read_wrdata_ngspice_pulse_figures():
    data = read_wrdata(CASES / "rc_paired.txt", ["in", "out"])
    t = data["time"]
    assert frequency(t, data["in"], 0.5) == pytest.approx(1e9, rel=1e-9)
    assert duty_cycle_pct(t, data["in"], 0.5) == pytest.approx(50.0, abs=1e-6)
    np.testing.assert_allclose(transition_times(t, data["in"], 0.0, 1.0), 40 * PS, atol=1e-16)
    assert crossings(t, data["out"], 0.5)[0] > crossings(t, data["in"], 0.5)[0]


def test_read_wrdata_keeps_column_order(tmp_path):
    single = write(tmp_path, "0 1 2 3\n1e-9 1 2 3\n")
    paired = tmp_path / "paired.txt"
    paired.write_text("0 1 0 2 0 3\n1e-9 1 1e-9 2 1e-9 3\n")
    for path in (single, paired):
        data = read_wrdata(path, ["a", "b", "c"])
        assert (data["a"][0], data["b"][0], data["c"][0]) == (1.0, 2.0, 3.0)
        np.testing.assert_array_equal(data["time"], [0.0, 1e-9])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0 1 2 3 4\n1 1 2 3 4\n",
    "0 1 2\n1 1\n",
    "0 1 2\n1 high 2\n",
    "0 1 2\n1 nan 2\n",
    "0 1 2\n1 inf 2\n",
    "0 1 2\n0 1 2\n",
    "0 1 2\n2 1 2\n1 1 2\n",
    "0 1 0 2\n1 1 2 2\n",
], ids=["empty", "blank", "columns", "ragged", "text", "nan", "inf", "repeated_time",
        "falling_time", "paired_times_differ"])
def test_read_wrdata_rejects_garbled_file(tmp_path, text):
    names = ["a", "b"]
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text), names)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_rejects_repeated_names():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "rc_paired.txt", ["in", "in"])


# crossings

def test_crossings_of_sine_rise_and_fall():
    t = np.arange(0, 3e-9, 0.5 * PS)
    v = np.sin(2 * np.pi * 1e9 * t)
    np.testing.assert_allclose(crossings(t, v, 0.5, "rise"), np.array([1, 13, 25]) / 12e9,
                               atol=1e-15)
    np.testing.assert_allclose(crossings(t, v, 0.5, "fall"), np.array([5, 17, 29]) / 12e9,
                               atol=1e-15)


def test_crossings_count_a_sample_at_level_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_array_equal(crossings(t, v, 0.5, "rise"), [1.0])
    np.testing.assert_array_equal(crossings(t, v, 0.5, "fall"), [3.0])


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 0], "up"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
], ids=["unknown_edge", "lengths", "one_sample", "nan", "time_order"])
def test_crossings_rejects_bad_input(t, v, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, edge)


# transition_times

def test_transition_times_rise_and_fall_not_swapped():
    t = np.arange(0, 5e-9, 0.5 * PS)
    v = trapezoid(t, 1e-9, 0.5, 40 * PS, 60 * PS, delay=0.1e-9)
    rises = transition_times(t, v, 0.0, 1.2, "rise")
    falls = transition_times(t, v, 0.0, 1.2, "fall")
    assert rises.size == 5 and falls.size == 5
    np.testing.assert_allclose(rises, 32 * PS, atol=1e-16)
    np.testing.assert_allclose(falls, 48 * PS, atol=1e-16)


def test_transition_times_use_settled_levels():
    tau = 10 * PS
    t = np.arange(0, 200 * PS, 0.01 * PS)
    v = 1.0 - 0.8 * np.exp(-np.maximum(t - 20 * PS, 0) / tau)
    np.testing.assert_allclose(transition_times(t, v, 0.2, 1.0), tau * np.log(9), rtol=1e-4)


def test_transition_times_skip_runt_ringing_and_cut_edges():
    corners = np.array([0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110]) * PS
    levels = [0.6, 1.0, 1.0, 0.0, 0.6, 0.0, 1.0, 0.8, 1.0, 0.0, 0.0, 0.5]
    t = np.arange(0, 110 * PS, 0.1 * PS)
    v = np.interp(t, corners, levels)
    np.testing.assert_allclose(transition_times(t, v, 0.0, 1.0, "rise"), [8 * PS], atol=1e-16)


def test_transition_times_reject_missing_edge_and_levels():
    t = np.arange(0, 100 * PS, PS)
    v = np.interp(t, [0, 50 * PS], [0.0, 0.5])
    with pytest.raises(MeasureError):
        transition_times(t, v, 0.0, 1.0)
    with pytest.raises(MeasureError):
        transition_times(t, v, 1.0, 0.0)


# frequency and duty cycle

def test_frequency_of_sine():
    t = np.arange(0, 10e-9, 0.5 * PS)
    assert frequency(t, sine(t, 1.6e9, 30.0), 0.6) == pytest.approx(1.6e9, rel=1e-8)


def test_frequency_needs_three_crossings():
    t = np.arange(0, 1.5e-9, PS)
    with pytest.raises(MeasureError):
        frequency(t, sine(t, 1e9), 0.6)


def test_duty_cycle_thirty_not_seventy():
    t = np.arange(0, 10e-9, 0.5 * PS)
    for delay in (0.1e-9, 0.5e-9):
        v = trapezoid(t, 625 * PS, 0.3, 30 * PS, 30 * PS, delay=delay)
        assert duty_cycle_pct(t, v, 0.6) == pytest.approx(30.0, abs=1e-6)


def test_duty_cycle_needs_a_whole_period():
    t = np.arange(0, 1.5e-9, PS)
    with pytest.raises(MeasureError):
        duty_cycle_pct(t, sine(t, 1e9), 0.6)


# phase

def test_phase_of_lagging_and_leading_sines():
    t = np.arange(0, 10e-9, 0.25 * PS)
    period = 1 / 1.6e9
    edges_a = crossings(t, sine(t, 1.6e9), 0.6)
    for lag in (45.0, 90.0, 315.0):
        edges_b = crossings(t, sine(t, 1.6e9, lag), 0.6)
        assert phase_deg(edges_a, edges_b, period) == pytest.approx(lag, abs=0.01)


def test_phase_circular_mean_across_zero():
    edges_a = np.arange(10) * 1e-9
    offsets = np.where(np.arange(10) % 2, 350.0, 30.0) / 360 * 1e-9
    assert phase_deg(edges_a, edges_a + offsets, 1e-9) == pytest.approx(10.0, abs=1e-9)
    offsets = np.where(np.arange(10) % 2, 359.0, 1.0) / 360 * 1e-9
    result = phase_deg(edges_a, edges_a + offsets, 1e-9)
    assert 0.0 <= result < 360.0
    assert min(result, 360.0 - result) < 1e-6


def test_phase_rejects_bad_input():
    edges = np.arange(10) * 1e-9
    with pytest.raises(MeasureError):
        phase_deg(edges, edges + 0.1e-9, 0.0)
    with pytest.raises(MeasureError):
        phase_deg(edges, [], 1e-9)
    with pytest.raises(MeasureError):
        phase_deg(edges + 20e-9, edges, 1e-9)
    with pytest.raises(MeasureError):
        phase_deg(edges, 0.5e-9 + np.arange(10) * 1.37e-9, 1e-9)


# phase errors and lock

def test_phase_errors_sign():
    ref = np.arange(20) * 10e-9
    times, errors = phase_errors(ref, ref + 20 * PS)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, 20 * PS, atol=1e-18)
    _, errors = phase_errors(ref, ref - 30 * PS)
    np.testing.assert_allclose(errors, -30 * PS, atol=1e-18)


def test_phase_errors_skip_unpaired_reference_edges():
    ref = np.arange(20) * 10e-9
    fb = np.delete(ref, [5, 6]) + 1e-9
    times, errors = phase_errors(ref, fb)
    assert times.size == 18 and 5 * 10e-9 not in times
    np.testing.assert_allclose(errors, 1e-9, atol=1e-18)


def test_phase_errors_reject_unpairable_edges():
    with pytest.raises(MeasureError):
        phase_errors([0.0], [0.0])
    with pytest.raises(MeasureError):
        phase_errors(np.arange(5) * 10e-9, [200e-9])
    with pytest.raises(MeasureError):
        phase_errors(np.arange(5) * 10e-9, [np.nan])


def lock_record(cycles=100, good_from=60, error=10 * PS, bad_error=200 * PS):
    ref = np.arange(cycles) * 10e-9 + 5e-9
    fb = ref + np.where(np.arange(cycles) >= good_from, error, bad_error)
    lock_t = np.array([0.0, ref[-1] + 10e-9])
    return ref, fb, lock_t, np.array([1.2, 1.2])


def test_lock_held_last_forty_cycles():
    ref, fb, lock_t, lock_v = lock_record()
    assert lock_held_cycles(ref, fb, lock_t, lock_v) == 40


def test_lock_held_counts_lock_signal():
    ref, fb, _, _ = lock_record(good_from=0)
    rise = ref[59] + 5e-9
    lock_t = np.array([0.0, rise, rise + 10 * PS, 2e-6])
    assert lock_held_cycles(ref, fb, lock_t, [0.0, 0.0, 1.2, 1.2]) == 40


def test_lock_held_zero_when_last_cycle_off():
    ref, fb, lock_t, lock_v = lock_record()
    fb[-1] = ref[-1] + 100 * PS
    assert lock_held_cycles(ref, fb, lock_t, lock_v) == 0


def test_lock_held_ignores_trailing_reference_edge():
    ref, fb, lock_t, lock_v = lock_record()
    assert lock_held_cycles(ref, fb[:-1], lock_t, lock_v) == 39


def test_lock_held_stops_at_missing_feedback_edge():
    ref, fb, lock_t, lock_v = lock_record()
    assert lock_held_cycles(ref, np.delete(fb, 90), lock_t, lock_v) == 9


def test_lock_held_window_applies_to_early_feedback():
    ref, fb, lock_t, lock_v = lock_record(error=-50 * PS)
    assert lock_held_cycles(ref, fb, lock_t, lock_v, window=50.001 * PS) == 40
    assert lock_held_cycles(ref, fb, lock_t, lock_v, window=49.999 * PS) == 0


def test_lock_held_rejects_bad_lock_record():
    ref, fb, lock_t, lock_v = lock_record()
    with pytest.raises(MeasureError):
        lock_held_cycles(ref, fb, lock_t, [1.2])
    with pytest.raises(MeasureError):
        lock_held_cycles(ref, fb, lock_t + 100e-9, lock_v)


# band figures

def linear_bands(ends, vctrl=None):
    """Bands that are straight lines through (0.3 V, f_low) and (0.9 V, f_high)."""
    if vctrl is None:
        vctrl = np.linspace(0.2, 1.0, 9)
    curves = {}
    for band, (low, high) in enumerate(ends):
        curves[band] = (vctrl, low + (high - low) * (vctrl - 0.3) / 0.6)
    return curves


def test_band_figures_worst_pair_first():
    curves = linear_bands([(2.90e9, 3.08e9), (3.06e9, 3.26e9), (3.20e9, 3.40e9),
                           (3.34e9, 3.50e9)])
    figures = band_figures(curves, 0.3, 0.9)
    assert figures["fmin_hz"] == pytest.approx(2.90e9)
    assert figures["fmax_hz"] == pytest.approx(3.50e9)
    assert figures["overlap_pct"] == pytest.approx(100 / 9)
    assert figures["worst_pair"] == 0
    assert figures["kvco_min_hz_per_v"] == pytest.approx(0.16e9 / 0.6)
    assert figures["kvco_max_hz_per_v"] == pytest.approx(0.20e9 / 0.6)


def test_band_figures_worst_pair_last():
    curves = linear_bands([(2.90e9, 3.10e9), (3.04e9, 3.24e9), (3.18e9, 3.38e9),
                           (3.36e9, 3.56e9)])
    figures = band_figures(curves, 0.3, 0.9)
    assert figures["overlap_pct"] == pytest.approx(10.0)
    assert figures["worst_pair"] == 2


def test_band_figures_gap_is_negative():
    curves = linear_bands([(2.90e9, 3.10e9), (3.12e9, 3.30e9)])
    assert band_figures(curves, 0.3, 0.9)["overlap_pct"] == pytest.approx(-10.0)


def test_band_figures_interpolate_between_samples():
    vctrl = np.array([0.25, 0.35, 0.85, 0.95])
    curves = linear_bands([(2.90e9, 3.10e9), (3.04e9, 3.24e9)], vctrl)
    figures = band_figures(curves, 0.3, 0.9)
    assert figures["fmin_hz"] == pytest.approx(2.90e9)
    assert figures["overlap_pct"] == pytest.approx(30.0)


@pytest.mark.parametrize("change", ["narrow", "missing", "swapped", "single", "nan", "falling"])
def test_band_figures_reject_bad_curves(change):
    curves = linear_bands([(2.90e9, 3.10e9), (3.04e9, 3.24e9), (3.18e9, 3.38e9)])
    if change == "narrow":
        curves[1] = (np.linspace(0.35, 1.0, 5), curves[1][1][:5])
    elif change == "missing":
        del curves[1]
    elif change == "swapped":
        curves[0], curves[1] = curves[1], curves[0]
    elif change == "single":
        curves = {0: curves[0]}
    elif change == "nan":
        curves[2][1][3] = np.nan
    else:
        curves[1] = (curves[1][0], curves[1][1][::-1])
    with pytest.raises(MeasureError):
        band_figures(curves, 0.3, 0.9)


# worst deviation

@pytest.mark.parametrize("values, expected", [
    ([47.0, 45.5, 44.2], (2.0, 0)),
    ([45.5, 44.2, 42.0], (3.0, 2)),
    ([46.0, 43.5, 45.0], (1.5, 1)),
])
def test_worst_abs_deviation_at_either_end(values, expected):
    deviation, index = worst_abs_deviation(np.array(values), 45.0)
    assert deviation == pytest.approx(expected[0])
    assert index == expected[1]


@pytest.mark.parametrize("values", [[], [45.0, np.nan], [[45.0]]])
def test_worst_abs_deviation_rejects_bad_values(values):
    with pytest.raises(MeasureError):
        worst_abs_deviation(np.array(values), 45.0)


def test_node_lines_leave_out_internal_and_skipped_nodes():
    print("measure: .nodeset lines of eight nodes, internal and skipped nodes left out")
    import re
    point = {"time": 1.0, "i(vsup)": 0.1, "v(n.x1.m1#si)": 0.3, "v(vdd)": 1.2}
    point.update({f"v(n{k})": k / 10 for k in range(9)})
    text = node_lines(".nodeset", point, ".2f", re.compile(r"^v\(vdd\)$"))
    lines = text.splitlines()
    assert len(lines) == 2 and lines[0].startswith(".nodeset v(n0)=0.00 ")
    assert lines[1] == ".nodeset v(n8)=0.80"
    assert "#" not in text and "vdd" not in text and "vsup" not in text
