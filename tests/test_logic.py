"""Result parsing of the logic bench."""

import pytest

from noatak.logic import LogicError, module_failures, read_results, reset_count, suite

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="lock_at_100mhz" classname="test_noatak_ctrl" time="1.0"/>
    <testcase name="slip_fast_0p5pct" classname="test_noatak_ctrl" time="1.0">
      <failure message="lock reported"/>
    </testcase>
    <testcase name="register_reset_values" classname="test_noatak_ctrl" time="1.0">
      <error message="crash"/>
    </testcase>
    <testcase name="dither_follows_control" classname="test_noatak_ctrl" time="0.0">
      <skipped/>
    </testcase>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    return path


def test_results_pass_fail_error_skip(tmp_path):
    cases = read_results(write(tmp_path, RESULTS))
    assert cases == [("lock_at_100mhz", True), ("slip_fast_0p5pct", False),
                     ("register_reset_values", False), ("dither_follows_control", False)]


def test_results_hand_run_leaves_skipped_out(tmp_path):
    cases = read_results(write(tmp_path, RESULTS), keep_skipped=False)
    assert [name for name, _ in cases] == ["lock_at_100mhz", "slip_fast_0p5pct",
                                           "register_reset_values"]


def test_results_missing_or_garbled(tmp_path):
    with pytest.raises(LogicError):
        read_results(tmp_path / "none.xml")
    with pytest.raises(LogicError):
        read_results(write(tmp_path, RESULTS[:200]))


def test_reset_count():
    assert reset_count("reset_test: 739 samples\nreset_unknown_outputs = 12\n") == 12
    assert reset_count("reset_unknown_outputs = 0\n") == 0
    with pytest.raises(LogicError):
        reset_count("reset_test: 739 samples\n")
    with pytest.raises(LogicError):
        reset_count("reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n")
    with pytest.raises(LogicError):
        reset_count("reset_unknown_outputs = x\n")


def test_suite_names():
    assert suite("test_trim_lms") == ("trim_lms", {})
    assert suite("test_noatak_ctrl")[0] == "noatak_ctrl"


def test_module_failures_add_both_simulators():
    outcomes = [("test_trim_lms", [("a", True), ("b", False)]),
                ("test_noatak_ctrl", [("c", False), ("d", False)]),
                ("test_trim_lms", [("a", False), ("b", False)]),
                ("test_noatak_ctrl", [("c", True), ("d", True)])]
    assert module_failures(outcomes) == {"failures_trim_lms": 3, "failures_noatak_ctrl": 2}
    assert module_failures([("test_bist_count", [("e", True)])]) == {"failures_bist_count": 0}
