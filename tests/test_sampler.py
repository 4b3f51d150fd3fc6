"""Sampler decision instants: the finder, the reads, the parameters and the header."""

import numpy as np
import pytest

from noatak import sampler
from noatak.sampler import SamplerError

VDD = 1.2


def ramps(time, edges, width, start=0.0):
    """A 0 to VDD waveform with linear edges of the given width centred on (time, rising)."""
    wave = np.full_like(time, start)
    for t, rising in sorted(edges):
        ramp = np.clip((time - t) / width + 0.5, 0.0, 1.0)
        wave = np.where(time >= t - width / 2, VDD * (ramp if rising else 1.0 - ramp), wave)
    return wave


def ideal_run(decision, top=(40.0, 40.0), step=8.0, tests=20, first=3e-9, kick=0.0,
              silent=(), latch=False):
    """Clock, data and q of an ideal sampler on the sweep decks' schedule, each polarity's sweep
    from its own top offset (rising, falling) down. It takes new data when clock less data
    exceeds decision = (rising, falling) in ps, and otherwise keeps q. kick moves each tested
    data edge by that many ps times the test's index, as a drifting source would. Tests whose
    index (in time order) is in silent leave q alone, as a latch that decides too late does. With
    latch set, the set and reset pulses are returned too."""
    pair = sampler.PAIR
    time = np.arange(0.0, first + (tests + 1) * pair, 0.5e-12)
    clock_edges, data_edges, q_edges, pulses = [], [], [], ([], [])
    q = 0
    data_edges.append((first - pair / 2, False))
    for j in range(tests):
        for polarity, offset in ((1, 0.0), (0, pair / 2)):
            crossing = first + j * pair + offset + j * kick * 1e-12
            x = top[1 - polarity] - j * step
            clock = crossing + x * 1e-12
            clock_edges += [(clock, True), (clock + sampler.HIGH, False)]
            data_edges.append((crossing, bool(polarity)))
            if 2 * j + 1 - polarity in silent:
                continue
            new = polarity if x > decision[1 - polarity] else 1 - polarity
            pulses[1 - new].extend([(clock + 100e-12, True), (clock + sampler.HIGH, False)])
            if new != q:
                q_edges.append((clock + 150e-12, bool(new)))
                q = new
    clock = ramps(time, clock_edges, 80e-12)
    data = ramps(time, data_edges, 60e-12)
    output = ramps(time, q_edges, 30e-12) if q_edges else np.zeros_like(time)
    if latch:
        return time, clock, data, output, tuple(ramps(time, p, 20e-12) for p in pulses)
    return time, clock, data, output


def test_decision_on_clean_and_flipped_reads():
    print("sampler: decision finder on made-up reads")
    x = np.array([-20.0, -12.0, -4.0, 4.0, 12.0])
    assert sampler.decision(x, [0, 0, 1, 1, 1]) == pytest.approx(-8.0)

    # order of the reads does not matter
    assert sampler.decision(x[::-1], [1, 1, 1, 0, 0]) == pytest.approx(-8.0)

    # a flip near the decision lands between the count of old reads and the next
    assert sampler.decision(x, [0, 1, 0, 1, 1]) == pytest.approx(-8.0)
    assert sampler.decision(x, [0, 0, 0, 1, 1]) == pytest.approx(0.0)


def test_decision_refuses_a_sweep_that_misses():
    x = [-3.0, -2.0, -1.0, 0.0]

    # the side of the sweep where the decision lies moves a guided sweep
    with pytest.raises(sampler.MissedDecision, match="does not cover") as missed:
        sampler.decision(x, [1, 1, 1, 1])
    assert missed.value.below is True
    with pytest.raises(sampler.MissedDecision, match="does not cover") as missed:
        sampler.decision(x, [0, 0, 0, 0])
    assert missed.value.below is False
    with pytest.raises(sampler.MissedDecision, match="does not cover") as missed:
        sampler.decision(x, [1, 0, 1, 0])
    assert missed.value.below is None
    with pytest.raises(SamplerError):
        sampler.decision([1.0], [1])
    with pytest.raises(SamplerError):
        sampler.decision([0.0, np.nan], [0, 1])


def test_sweep_reads_of_an_ideal_sampler():
    print("sampler: coarse and fine reads of an ideal sampler, decisions -12.3 and -47.9 ps")
    decision = (-12.3, -47.9)
    time, clock, data, output = ideal_run(decision)
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, 20)
    rise, fall, (rise_index, rise_x), (fall_index, fall_x) = \
        sampler.sweep_result(reads, 20, "ideal")
    assert rise == pytest.approx(decision[0], abs=4.01)
    assert fall == pytest.approx(decision[1], abs=4.01)
    assert rise_x == pytest.approx(40.0 - 8.0 * rise_index, abs=0.01)
    assert abs(rise_x - rise) <= 4.01 and abs(fall_x - fall) <= 4.01

    # a fine sweep about each, with the tests placed as measure_decisions places them
    top = (rise + sampler.FINE_HALF, fall + sampler.FINE_HALF)
    tests = int(round(2 * sampler.FINE_HALF / sampler.FINE_STEP)) + 1
    time, clock, data, output = ideal_run(decision, top=top, step=sampler.FINE_STEP, tests=tests,
                                          kick=0.05)
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, tests)
    found = sampler.sweep_result(reads, tests, "ideal")[:2]
    assert np.allclose(found, decision, atol=sampler.FINE_STEP / 2 + 0.06)


def test_sweep_reads_swap_and_count():
    print("sampler: unequal decisions in both orders, and a short run")
    for decision in ((-30.0, -10.0), (-10.0, -30.0)):
        time, clock, data, output = ideal_run(decision)
        reads = sampler.read_tests(time, clock, data, output, VDD / 2, 20)
        rise, fall, _, _ = sampler.sweep_result(reads, 20, "ideal")
        assert rise == pytest.approx(decision[0], abs=4.01)
        assert fall == pytest.approx(decision[1], abs=4.01)
        assert (rise < fall) == (decision[0] < decision[1])

    # more tests asked for than the run holds
    with pytest.raises(SamplerError, match="clock edges"):
        sampler.read_tests(time, clock, data, output, VDD / 2, 25)


def test_sweep_that_misses_the_decision_fails():
    time, clock, data, output = ideal_run((-300.0, -45.0))
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, 20)
    with pytest.raises(SamplerError, match="rising data"):
        sampler.sweep_result(reads, 20, "ideal")


def test_unresolved_reads_fail():
    time, clock, data, output = ideal_run((-12.0, -48.0))
    stuck = np.where(time > 20e-9, VDD / 2, output)
    reads = sampler.read_tests(time, clock, data, stuck, VDD / 2, 20)
    with pytest.raises(SamplerError, match="unresolved"):
        sampler.sweep_result(reads, 20, "ideal")


def test_parameters_of_one_and_eight_samplers():
    params = sampler.sweep_params([3.4e-9], [4.9e-9], 0.5, 21)
    assert params["rise0"] == "3.400000e-09"
    assert params["fall0"] == "4.900000e-09"
    assert float(params["step"]) == pytest.approx(0.5e-12)
    assert params["tests"] == "21"
    assert int(params["periods"]) == sampler.PERIODS

    starts = 3e-9 + 1e-12 * np.arange(8)
    params = sampler.sweep_params(starts, starts + 1e-9, 8.0, 20)
    assert float(params["rise0_7"]) == pytest.approx(3.007e-9)
    assert float(params["fall0_0"]) == pytest.approx(4e-9)
    assert "rise0" not in params

    for bad in (([3e-9, 3e-9], [4e-9, 4e-9], 8.0, 20), ([3e-9], [4e-9, 5e-9], 8.0, 20),
                ([3e-9], [4e-9], 0.0, 20), ([3e-9], [4e-9], 8.0, 0), ([-1e-9], [4e-9], 8.0, 20),
                ([3e-9], [4e-9], 8.0, 2.5)):
        with pytest.raises(SamplerError):
            sampler.sweep_params(*bad)


def test_parameters_reach_the_deck():
    print("sampler: sweep parameters filled into both decks under the title line")
    for deck, params in ((sampler.ONE_DECK, sampler.sweep_params([3e-9], [4.5e-9], 8.0, 20)),
                         (sampler.EIGHT_DECK, sampler.sweep_params(np.full(8, 3e-9),
                                                                   np.full(8, 4.5e-9), 8.0, 20))):
        text = sampler.spice.compose(deck.read_text(), "header.spice", "cells.spice", params)
        lines = text.splitlines()
        head = len(params) + 4
        assert not lines[0].startswith(".")
        for name, value in params.items():
            assert f".param {name}={value}" in lines[:head]

            # the deck must not set a swept parameter again, which would override it
            assert not any(line.startswith(".param") and f" {name}=" in f" {line[7:]}"
                           for line in lines[head:])


def test_nominal_header_from_a_sample():
    sample = "\n".join([
        "* run at tt, 1.2 V, 27 C",
        ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch",
        ".lib /kit/models/cornerRES.lib res_typ_mismatch",
        ".lib /kit/models/cornerDIO.lib dio_tt",
        ".option seed=3 ",
        ".temp 27",
        ".param vdd=1.2",
    ])
    nominal = sampler.nominal_header(sample)
    assert "mismatch" not in nominal
    assert "seed" not in nominal
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt\n" in nominal
    assert ".param vdd=1.2" in nominal and ".temp 27" in nominal
    with pytest.raises(SamplerError):
        sampler.nominal_header(nominal)


def test_late_decisions_are_left_out():
    print("sampler: tests that leave q alone near the decision are left out, and too many fail")
    decision = (-12.3, -47.9)
    top = (decision[0] + 2.0, decision[1] + 2.0)

    # rising tests 3 and 4 (6 and 8 in time) lie either side of -12.3 ps and decide late
    time, clock, data, output, latch = ideal_run(decision, top=top, step=0.5, tests=9,
                                                 silent=(6, 8), latch=True)
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, 9, latch)
    assert [t[5] for t in reads].count(False) == 2
    rise, fall, _, _ = sampler.sweep_result(reads, 9, "ideal")
    assert rise == pytest.approx(decision[0], abs=0.51)
    assert fall == pytest.approx(decision[1], abs=0.26)

    # without the latch nodes the same reads keep the last level and look resolved
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, 9)
    assert all(t[5] for t in reads)

    # more unresolved tests than the limit stop the measurement
    silent = tuple(range(0, 2 * (sampler.UNRESOLVED_LIMIT + 1), 2))
    time, clock, data, output, latch = ideal_run(decision, top=top, step=0.5, tests=9,
                                                 silent=silent, latch=True)
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, 9, latch)
    with pytest.raises(SamplerError, match="unresolved"):
        sampler.sweep_result(reads, 9, "ideal")
