"""Tests of the crossings table."""

import math

from noatak import crossings
from noatak.spice import leaf_cells

RISE = dict(name="buffer_rise", figure="blocks.buffer_rise_ps", max=60, unit="ps")
WINDOW = dict(name="window_low_threshold", figure="blocks.window_low_trip_v", min=0.22, max=0.28, unit="V")


def test_figure_past_its_limit_is_a_miss():
    result, reasons = crossings.judge({"buffer_rise_ps": 71.0}, [RISE])
    assert result == "miss"
    assert reasons == ["buffer_rise: buffer_rise_ps = 71, at most 60 ps"]


def test_figure_within_its_limits_passes():
    assert crossings.judge({"buffer_rise_ps": 38.9, "window_low_trip_v": 0.24}, [RISE, WINDOW]) == ("pass", [])


def test_missing_or_nan_figure_is_no_result():
    result, reasons = crossings.judge({"window_low_trip_v": 0.3}, [RISE, WINDOW])
    assert result == "no result"
    assert reasons[0] == "buffer_rise: buffer_rise_ps not printed"
    assert "window_low_threshold" in reasons[1]
    assert crossings.judge({"buffer_rise_ps": math.nan}, [RISE])[0] == "no result"


def test_run_that_failed_is_no_result_never_a_pass():
    assert crossings.judge({}, [], error="ngspice failed") == ("no result", ["ngspice failed"])
    assert crossings.judge({}, [])[0] == "ran, no row"


def test_rows_of_a_deck_hold_every_corner_and_its_own_figures():
    rows = crossings.load_rows()
    names = {row["name"] for row in crossings.deck_rows("buffer", rows)}
    assert {"buffer_rise", "buffer_swing_low", "buffer_trim_duty"} <= names
    assert "buffer_power" not in names
    vco = {row["name"] for row in crossings.deck_rows("vco", rows)}
    assert {"vco_range_low", "vco_range_high", "band_overlap", "device_voltage_pair"} <= vco


def test_rows_of_a_deck_include_its_own_bench():
    rows = [dict(WINDOW, figure="vctrl_window.window_low_trip_v"),
            dict(RISE, figure="buffer_mismatch.buffer_rise_ps")]
    names = {row["name"] for row in crossings.deck_rows("vctrl_window", rows)}
    assert names == {"window_low_threshold"}
    assert crossings.deck_rows("buffer", rows) == []


def test_every_leaf_block_has_a_deck():
    print(f"leaf blocks: {leaf_cells()}")
    assert set(leaf_cells()) <= set(crossings.DECKS)
    assert set(crossings.ORDER) == set(crossings.DECKS)


def test_unrun_pair_reads_as_not_run():
    line = crossings.table_row("pfd", "ss_cold", None, [])
    assert line["result"] == "not run"
