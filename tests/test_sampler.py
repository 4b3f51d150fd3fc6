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


def read_decisions(reads, count):
    """Rising and falling decisions (ps) of one sampler's reads from read_tests, as a run's
    search takes them: resolved tests only."""
    found = []
    for polarity, label in ((1, "ideal, rising data"), (0, "ideal, falling data")):
        x, taken, resolved, _, _ = sampler.polarity_reads(reads, polarity, count, label)
        found.append(sampler.decision(x[resolved], taken[resolved], label))
    return found


def test_decision_on_clean_and_flipped_reads():
    print("sampler: decision finder on made-up reads")
    x = np.array([-20.0, -12.0, -4.0, 4.0, 12.0])
    assert sampler.decision(x, [0, 0, 1, 1, 1]) == pytest.approx(-8.0)
    assert sampler.bracket(x, [0, 0, 1, 1, 1]) == (-12.0, -4.0)

    # order of the reads does not matter
    assert sampler.decision(x[::-1], [1, 1, 1, 0, 0]) == pytest.approx(-8.0)

    # a flip near the decision lands between the count of old reads and the next
    assert sampler.decision(x, [0, 1, 0, 1, 1]) == pytest.approx(-8.0)
    assert sampler.decision(x, [0, 0, 0, 1, 1]) == pytest.approx(0.0)


def test_decision_refuses_reads_that_miss():
    x = [-3.0, -2.0, -1.0, 0.0]

    # the side of the reads where the decision lies sends the next run there
    with pytest.raises(sampler.MissedDecision, match="do not cover") as missed:
        sampler.decision(x, [1, 1, 1, 1])
    assert missed.value.below is True
    with pytest.raises(sampler.MissedDecision, match="do not cover") as missed:
        sampler.decision(x, [0, 0, 0, 0])
    assert missed.value.below is False
    with pytest.raises(sampler.MissedDecision, match="do not cover") as missed:
        sampler.decision(x, [1, 0, 1, 0])
    assert missed.value.below is None
    with pytest.raises(SamplerError):
        sampler.decision([1.0], [1])
    with pytest.raises(SamplerError):
        sampler.decision([0.0, np.nan], [0, 1])


def test_reads_of_an_ideal_sampler():
    print("sampler: coarse and fine reads of an ideal sampler, decisions -12.3 and -47.9 ps")
    decision = (-12.3, -47.9)
    time, clock, data, output = ideal_run(decision)
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, 20)
    rise, fall = read_decisions(reads, 20)
    assert rise == pytest.approx(decision[0], abs=4.01)
    assert fall == pytest.approx(decision[1], abs=4.01)
    x, _, resolved, crossing, edge = sampler.polarity_reads(reads, 1, 20, "ideal")
    assert resolved.all()
    assert np.allclose(x, 40.0 - 8.0 * np.arange(20), atol=0.01)
    assert np.allclose((edge - crossing) * 1e12, x)

    # a fine run about each, its data edges drifting as the buffer's do
    top = (rise + 5.0, fall + 5.0)
    time, clock, data, output = ideal_run(decision, top=top, step=0.5, tests=21, kick=0.05)
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, 21)
    assert np.allclose(read_decisions(reads, 21), decision, atol=0.25 + 0.06)


def test_reads_swap_and_count():
    print("sampler: unequal decisions in both orders, and a short run")
    for decision in ((-30.0, -10.0), (-10.0, -30.0)):
        time, clock, data, output = ideal_run(decision)
        reads = sampler.read_tests(time, clock, data, output, VDD / 2, 20)
        rise, fall = read_decisions(reads, 20)
        assert rise == pytest.approx(decision[0], abs=4.01)
        assert fall == pytest.approx(decision[1], abs=4.01)
        assert (rise < fall) == (decision[0] < decision[1])

    # more tests asked for than the run holds
    with pytest.raises(SamplerError, match="clock edges"):
        sampler.read_tests(time, clock, data, output, VDD / 2, 25)


def test_reads_that_miss_the_decision_fail():
    time, clock, data, output = ideal_run((-300.0, -45.0))
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, 20)
    with pytest.raises(sampler.MissedDecision, match="rising data") as missed:
        read_decisions(reads, 20)
    assert missed.value.below is True


def test_unresolved_reads_fail():
    time, clock, data, output = ideal_run((-12.0, -48.0))
    stuck = np.where(time > 3e-9 + 10 * sampler.PAIR, VDD / 2, output)
    reads = sampler.read_tests(time, clock, data, stuck, VDD / 2, 20)
    with pytest.raises(SamplerError, match="unresolved"):
        read_decisions(reads, 20)


def test_late_decisions_are_left_out():
    print("sampler: tests that leave q alone near the decision are left out, and too many fail")
    decision = (-12.3, -47.9)
    top = (decision[0] + 2.0, decision[1] + 2.0)

    # rising tests 3 and 4 (6 and 8 in time) lie either side of -12.3 ps and decide late
    time, clock, data, output, latch = ideal_run(decision, top=top, step=0.5, tests=9,
                                                 silent=(6, 8), latch=True)
    reads = sampler.read_tests(time, clock, data, output, VDD / 2, 9, latch)
    assert [t[5] for t in reads].count(False) == 2
    rise, fall = read_decisions(reads, 9)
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
        read_decisions(reads, 9)


def test_clock_sources_of_one_and_eight_samplers():
    print("sampler: clock pulses written for one and for eight samplers")
    clocks = np.array([[[3e-9, 3e-9 + sampler.PAIR], [4e-9, 4e-9 + sampler.PAIR]]])
    text = sampler.clock_sources(clocks)
    assert text.startswith("vcr cs cm2 pwl(")
    assert "vcf cm2 0 pwl(" in text
    assert "+ 2.960000e-09 0" in text and "+ 3.040000e-09 {vdd}" in text
    high = 3e-9 + sampler.EDGE / 2 + sampler.HIGH
    assert f"+ {high:.6e} {{vdd}}" in text
    assert f"+ {high + sampler.EDGE:.6e} 0" in text

    eight = sampler.clock_sources(np.repeat(clocks, sampler.PHASES, axis=0))
    assert "vcr7 cs7 cm7x pwl(" in eight and "vcf0 cm0x 0 pwl(" in eight

    # a pilot run keeps the clock low
    idle = sampler.clock_sources(np.zeros((8, 2, 0)))
    assert "vcr3 cs3 cm3x 0" in idle

    for bad in (np.zeros((2, 2, 1)) + 3e-9, np.zeros((1, 3, 1)) + 3e-9,
                np.array([[[3e-9, 3.5e-9], [4e-9, 5e-9]]]), np.array([[[1e-11], [4e-9]]])):
        with pytest.raises(SamplerError):
            sampler.clock_sources(bad)


def test_stop_time_and_operating_point():
    clocks = np.array([[[3e-9], [4e-9]]])
    assert sampler.stop_time(clocks) == pytest.approx(4e-9 + sampler.READ * sampler.PAIR / 2
                                                      + 0.1e-9)
    assert sampler.stop_time(np.zeros((1, 2, 0))) > sampler.FIRST

    log = "\n".join([
        "Initial Transient Solution", "--------------------------", "",
        "Node                                   Voltage",
        "----                                   -------",
        "vdd                                        1.2",
        "xbuf3.x                               0.605846",
        "vsup#branch                        -0.00112445",
        "q                                          0.7",
    ])
    point = sampler.operating_point(log)
    assert point == {"vdd": 1.2, "xbuf3.x": 0.605846}
    assert sampler.nodeset_lines(point) == ".nodeset v(vdd)=1.2 v(xbuf3.x)=0.605846\n"
    assert sampler.nodeset_lines({}) == ""


def test_track_places_clocks_on_measured_edges():
    print("sampler: clocks from measured edges, the pin's lag and a lone sampler's edges")
    edges = np.array([[[2e-9, 2e-9 + sampler.PAIR], [3e-9, 3e-9 + sampler.PAIR]]])
    track = sampler.Track(edges, [[2e-12, 3e-12]])
    plan = np.full((1, 2, 3), -70.0)
    clocks = track.clocks(plan)
    assert clocks[0, 0, 0] == pytest.approx(2e-9 - 70e-12 - 2e-12)
    assert clocks[0, 1, 1] == pytest.approx(3e-9 + sampler.PAIR - 73e-12)

    # a third slot continues one test pair on
    assert clocks[0, 0, 2] - clocks[0, 0, 1] == pytest.approx(sampler.PAIR)

    # the nominal sampler's edges serve all eight, and a run's edges replace the first slots
    assert track.clocks(np.zeros((8, 2, 2))).shape == (8, 2, 2)
    measured = edges[:, :, :1] + 1e-12 * np.arange(8)[:, None, None]
    merged = track.merge(np.broadcast_to(measured, (8, 2, 1)), np.zeros((8, 2)))
    assert merged.edges.shape == (8, 2, 2)
    assert merged.edges[5, 0, 0] == pytest.approx(2e-9 + 5e-12)
    assert merged.edges[5, 0, 1] == pytest.approx(2e-9 + sampler.PAIR)
    with pytest.raises(SamplerError):
        sampler.Track(np.zeros((2, 2, 1))).clocks(np.zeros((8, 2, 1)))


def test_search_narrows_and_reaches():
    print("sampler: the next run's tests inside each bracket, or past reads that all miss")
    search = sampler.Search(2, sampler.Track(np.zeros((2, 2, 1))), "made-up")
    search.reads[0][0] = ([-70.0, -71.0, -72.0], [True, True, False])
    search.reads[0][1] = ([-54.0, -55.0], [True, False])
    search.reads[1][0] = ([-70.0, -71.0], [True, True])
    search.reads[1][1] = ([-54.0, -55.0], [False, False])
    assert not search.done()
    assert search.tests_needed(4) == 4
    plan = search.refine(3, 1.0)
    assert np.allclose(plan[0, 0], [-71.25, -71.5, -71.75])
    assert np.allclose(plan[0, 1], [-54.25, -54.5, -54.75])
    assert np.allclose(plan[1, 0], [-72.0, -73.0, -74.0])
    assert np.allclose(plan[1, 1], [-51.0, -52.0, -53.0])

    # reads that took new data below old data widen the span both ways
    search.reads[1][0] = ([-70.0, -71.0, -72.0], [False, True, True])
    assert np.allclose(search.refine(3, 1.0)[1, 0], [-69.0, -73.0, -74.0])
    search.reads[1][0] = ([-70.0], [False])
    with pytest.raises(SamplerError):
        search.refine(3, 1.0)

    # brackets within the resolution end the search
    search.reads[1][0] = ([-70.0, -70.2], [True, False])
    search.reads[1][1] = ([-54.0, -54.1], [True, False])
    search.reads[0][0] = ([-71.0, -71.2], [True, False])
    search.reads[0][1] = ([-54.0, -54.9], [True, False])
    assert search.tests_needed(7) == int(np.ceil(0.9 / sampler.TARGET)) - 1
    assert not search.done()
    search.reads[0][1] = ([-54.0, -54.2], [True, False])
    assert search.done()
    assert np.allclose(search.decisions(), [[-71.1, -70.1], [-54.1, -54.05]])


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


def test_lane_headers_draw_apart():
    print("sampler: each of the eight lanes takes a seed of its own from the sample's")
    sample = "\n".join([
        ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch",
        ".option seed=3 ",
        ".param vdd=1.2",
    ])
    seeds = set()
    for lane in range(sampler.PHASES):
        text = sampler.lane_header(sample, lane)
        assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in text
        assert ".param vdd=1.2" in text
        lines = [line for line in text.splitlines() if "seed" in line]
        assert lines == [f".option seed={3 * sampler.PHASES + lane}"]
        seeds.add(lines[0])
    assert len(seeds) == sampler.PHASES

    # other samples' lanes never take these seeds
    other = sampler.lane_header(sample.replace("seed=3", "seed=4"), 0)
    assert ".option seed=32" in other and ".option seed=32" not in seeds

    # a header without a seed has nothing to draw from
    with pytest.raises(SamplerError):
        sampler.lane_header(sampler.nominal_header(sample), 0)


def test_decks_take_the_stop_and_the_tests_file():
    print("sampler: both decks take stop under the title line and their clocks from tests.spice")
    for deck, count in ((sampler.ONE_DECK, 1), (sampler.EIGHT_DECK, sampler.PHASES)):
        text = sampler.spice.compose(deck.read_text(), "header.spice", "cells.spice",
                                     {"stop": "1.0e-08"})
        lines = text.splitlines()
        assert not lines[0].startswith(".")
        assert ".param stop=1.0e-08" in lines[:5]
        assert ".include tests.spice" in lines
        assert not any(line.startswith(".param") and " stop=" in f" {line[7:]}"
                       for line in lines[5:])

        # the runner writes every clock source, and the deck only its series resistors
        assert not any(line.lower().startswith("vc") for line in lines)
        assert sum(line.startswith("rclock") for line in lines) == count
