"""Tests of the reference spur estimate."""

import math

import pytest

from noatak.spur import SpurError, ref_spur_dbc, spur_dbc


def test_known_ripple_gives_known_spur():
    # 1 mV at 100 MHz/V and 100 MHz: beta = 1e-3, sideband 5e-4
    assert spur_dbc(1e-3, 100e6, 100e6) == pytest.approx(-66.0206, abs=1e-3)


def test_gain_and_reference_are_not_swapped():
    # 2 mV at 50 MHz/V and 100 MHz gives 5e-4; swapped it would give 2e-3
    assert spur_dbc(2e-3, 50e6, 100e6) == pytest.approx(-66.0206, abs=1e-3)


def test_double_ripple_adds_6_db():
    low = spur_dbc(0.5e-3, 100e6, 100e6)
    high = spur_dbc(1e-3, 100e6, 100e6)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert high - low == pytest.approx(6.0206, abs=1e-4)


def test_figure_in_microvolts():
    assert ref_spur_dbc({"spur_vctrl_h1_uv": 1000.0}, 100e6) == pytest.approx(-66.0206, abs=1e-3)
    assert ref_spur_dbc({"spur_vctrl_h1_uv": 1000.0}, 100e6, fref_hz=50e6) == pytest.approx(
        -60.0, abs=1e-2)


def test_missing_figure_raises():
    with pytest.raises(SpurError, match="spur_vctrl_h1_uv"):
        ref_spur_dbc({"spur_vctrl_h2_uv": 10.0}, 100e6)


@pytest.mark.parametrize("garbled", ["abc", "", None, float("nan"), float("inf"), -5.0, 0.0, True])
def test_garbled_figure_raises(garbled):
    with pytest.raises(SpurError):
        ref_spur_dbc({"spur_vctrl_h1_uv": garbled}, 100e6)


@pytest.mark.parametrize("kvco, fref", [(0.0, 100e6), (-100e6, 100e6), (100e6, 0.0),
                                        (float("nan"), 100e6), ("fast", 100e6)])
def test_bad_loop_values_raise(kvco, fref):
    with pytest.raises(SpurError):
        spur_dbc(1e-3, kvco, fref)
