"""Sampler decision instants."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice
from .corners import CORNERS
from .spice import ROOT

PHASES = 8
DATA_HZ = 1.6e9

# A rising and a falling data test share five data periods, 1.56 ns a test with the clock high
# 1 ns. Three periods are too few at ss_hot, where q settles up to 0.94 ns after a clock edge near
# the decision and the latch needs about 0.45 ns of precharge: its reads there turned garbled.
PERIODS = 5
PAIR = PERIODS / DATA_HZ
HIGH = 1e-9
EDGE = 80e-12
CELLS = ["buffer", "sampler"]
ONE_DECK = ROOT / "benches" / "sampler_timing.sp"
EIGHT_DECK = ROOT / "benches" / "sampler_eight.sp"

# Every run puts test j on the same data edges, the first rising one after FIRST plus j test
# pairs, and the falling one half a pair later. The buffer's duty loop still moves those edges
# by about 1 ps a test early on, so each run places its clocks on the edges that the previous
# run of the same deck measured. A sample's first run takes the nominal sampler's edges, moved
# by each buffer's own delay from a pilot run that stops after the first test's edges.
# Offsets are clock less data in ps, so a negative one takes data after the clock.
FIRST = 2e-9
COARSE_TOP = 0.0
COARSE_STEP = 8.0
COARSE_TESTS = 14
REFINE_TESTS = 7
GUIDED_SPAN = 2.5
GUIDED_TESTS = 6
GUIDED_REFINE_TESTS = 4
RESOLUTION = 0.25
TARGET = 0.21
GUIDE_RESOLUTION = 1.1
RUNS = 6

# q is read 90% of the way to the next clock edge, and a read more than 10% of the supply away
# from a rail, or a test that neither set nor reset the output latch, is unresolved
READ = 0.9
UNRESOLVED_MARGIN = 0.8
UNRESOLVED_LIMIT = 4


class SamplerError(RuntimeError):
    """A run or a waveform that cannot give a decision instant."""


class MissedDecision(SamplerError):
    """Reads that do not change from old to new data. below is True where every read took new
    data, so the decision lies below them, False where none did, and None where the reads are
    garbled."""

    def __init__(self, message, below=None):
        super().__init__(message)
        self.below = below


@dataclass
class Track:
    """Data edges (s) of every test slot, shape (samplers, 2, slots), rising data edges in row 0
    and falling ones in row 1, and the clock pin's lag (s) behind its source through 100 Ohm,
    shape (samplers, 2)."""

    edges: np.ndarray
    lag: np.ndarray = None

    def __post_init__(self):
        self.edges = np.array(self.edges, dtype=float)
        if self.edges.ndim != 3 or self.edges.shape[1] != 2:
            raise SamplerError(f"a track needs edges of shape (samplers, 2, slots), got "
                               f"{self.edges.shape}")
        if self.lag is None:
            self.lag = np.zeros(self.edges.shape[:2])
        self.lag = np.array(self.lag, dtype=float).reshape(self.edges.shape[:2])

    def clocks(self, plan):
        """Clock sources' mid-rise times (s) that put each sampler's clock pin at the planned
        offsets (ps, shape (samplers, 2, tests)) from its data edges. A lone sampler's edges
        serve all, and slots past the measured ones continue one test pair apart."""
        plan = np.asarray(plan, dtype=float)
        samplers, _, tests = plan.shape
        edges, lag = self.edges, self.lag
        if edges.shape[0] == 1 and samplers > 1:
            edges = np.repeat(edges, samplers, axis=0)
            lag = np.repeat(lag, samplers, axis=0)
        if edges.shape[0] != samplers:
            raise SamplerError(f"edges of {edges.shape[0]} samplers for {samplers}")
        slots = edges.shape[2]
        if tests > slots:
            extra = edges[:, :, -1:] + PAIR * np.arange(1, tests - slots + 1)
            edges = np.concatenate([edges, extra], axis=2)
        return edges[:, :, :tests] + plan * 1e-12 - lag[:, :, None]

    def merge(self, measured, lag):
        """This track with its first slots and its lag replaced by a later run's."""
        edges = self.edges
        measured = np.asarray(measured, dtype=float)
        if edges.shape[0] == 1 and measured.shape[0] > 1:
            edges = np.repeat(edges, measured.shape[0], axis=0)
        count = measured.shape[2]
        if count >= edges.shape[2]:
            return Track(measured, lag)
        edges = edges.copy()
        edges[:, :, :count] = measured
        return Track(edges, lag)


@dataclass
class Guide:
    """A nominal sampler's decisions (ps) and the data edges of its last run, which place a
    sample's first run."""

    rise: float
    fall: float
    track: Track


def say(text):
    print(f"sampler: {text}", flush=True)


# ---------------------------------------------------------------- decks

def clock_sources(clocks, high=HIGH):
    """Each sampler's rising and falling data tests' clock sources, as deck lines.

    clocks has shape (samplers, 2, tests), the clock's mid-rise (s) of each test, row 0 on rising
    data and row 1 on falling data; with no tests the clock stays low.
    """
    clocks = np.asarray(clocks, dtype=float)
    if clocks.ndim != 3 or clocks.shape[0] not in (1, PHASES) or clocks.shape[1] != 2:
        raise SamplerError(f"clock times of one or {PHASES} samplers are needed, got "
                           f"shape {clocks.shape}")
    if not np.all(np.isfinite(clocks)) or (clocks.size and clocks.min() <= EDGE):
        raise SamplerError("clock edges must be finite times after the first clock ramp")
    lines = []
    for k, own in enumerate(clocks):
        names = (("vcr", "cs", "cm2"), ("vcf", "cm2", "0")) if clocks.shape[0] == 1 else \
            ((f"vcr{k}", f"cs{k}", f"cm{k}x"), (f"vcf{k}", f"cm{k}x", "0"))
        for (name, plus, minus), times in zip(names, own):
            if times.size == 0:
                lines.append(f"{name} {plus} {minus} 0")
                continue
            times = np.sort(times)
            if np.any(np.diff(times) < high + 3 * EDGE):
                raise SamplerError(f"{name}: clock pulses overlap")
            points = ["0 0"]
            for t in times:
                points += [f"{t - EDGE / 2:.6e} 0", f"{t + EDGE / 2:.6e} {{vdd}}",
                           f"{t + EDGE / 2 + high:.6e} {{vdd}}",
                           f"{t + 1.5 * EDGE + high:.6e} 0"]
            lines.append(f"{name} {plus} {minus} pwl(")
            lines += [f"+ {point}" for point in points]
            lines.append("+ )")
    return "\n".join(lines) + "\n"


def nodeset_lines(point):
    """A nodeset of an operating point (node name to volts), through measure.node_lines, the one
    writer of .nodeset lines. It spares the next run of the same deck and header its gmin
    stepping, about 16 s on the eight samplers' deck."""
    text = measure.node_lines(".nodeset", {f"v({node})": volts for node, volts in point.items()},
                              ".9g")
    return text + "\n" if text else ""


def operating_point(log):
    """Node voltages of the operating point that ngspice prints before a transient."""
    point = {}
    inside = False
    for line in log.splitlines():
        if re.match(r"\s*Node\s+Voltage\s*$", line):
            inside = True
            continue
        if not inside:
            continue
        if "#branch" in line or re.match(r"\s*Source\s", line):
            break
        fields = line.split()
        if len(fields) != 2 or fields[0].startswith("-"):
            continue
        try:
            point[fields[0]] = float(fields[1])
        except ValueError:
            continue
    return point


def stop_time(clocks):
    """End of a run: the last test's read and a margin, or one test pair after the start of the
    first slot for a run without tests."""
    clocks = np.asarray(clocks, dtype=float)
    if clocks.size == 0:
        return FIRST + 1.25 * PAIR
    return float(clocks.max() + READ * PAIR / 2 + 0.1e-9)


def nominal_header(text):
    """A mismatch sample's model header turned into the nominal one of the same corner."""
    lines = []
    changed = False
    for line in text.splitlines():
        if re.match(r"\s*\.options?\s+seed\s*=", line, re.I):
            changed = True
            continue
        if re.match(r"\s*\.lib\s", line, re.I) and re.search(r"_mismatch\s*$", line):
            line = re.sub(r"_mismatch\s*$", "", line)
            changed = True
        lines.append(line)
    if not changed:
        raise SamplerError("the model header holds no mismatch sections to remove")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- reading

def bracket(x, taken, name="data"):
    """Offsets (ps) of the two reads either side of the decision.

    Sorted by offset, the reads must start old and end new. The decision lies between the read
    that closes the count of old reads and the next one, so a read flipped near the decision
    moves the pair to the mean crossing.
    """
    x = np.asarray(x, dtype=float)
    taken = np.asarray(taken, dtype=bool)
    if x.ndim != 1 or x.shape != taken.shape or x.size < 2 or not np.all(np.isfinite(x)):
        raise SamplerError(f"{name}: two or more finite reads are needed")
    order = np.argsort(x)
    x, taken = x[order], taken[order]
    if taken[0] or not taken[-1]:
        below = True if taken.all() else False if not taken.any() else None
        raise MissedDecision(f"{name}: the reads of {x[0]:.2f} to {x[-1]:.2f} ps do not "
                             "cover the decision", below)
    old = int(np.count_nonzero(~taken))
    return float(x[old - 1]), float(x[old])


def decision(x, taken, name="data"):
    """Offset (ps) at which the reads change from old to new data, mid-way between the reads
    either side of it."""
    low, high = bracket(x, taken, name)
    return (low + high) / 2


def read_tests(time_s, clock, data, output, level, count, latch=None):
    """The first 2 count clock edges' tests: polarity (1 rising data), offset (ps), data
    crossing (s), clock edge (s), whether q took the new level, and whether the test resolved.

    A test's data edge is the one nearest its clock edge. q is read READ of the way to the next
    clock edge, after the set-reset latch has taken the decision and before the next one. A test
    resolves where q is then near a rail and, given latch (the set and reset nodes), where one of
    them rose past mid-supply before the read: a latch that decides too late sets neither and
    leaves q at the last test's level.
    """
    try:
        clocks = measure.crossings(time_s, clock, level, "rise")
        rises = measure.crossings(time_s, data, level, "rise")
        falls = measure.crossings(time_s, data, level, "fall")
    except measure.MeasureError as error:
        raise SamplerError(str(error)) from None
    if clocks.size < 2 * count or rises.size < 1 or falls.size < 1:
        raise SamplerError(f"{clocks.size} clock edges for {count} tests of each polarity, "
                           f"{rises.size} rising and {falls.size} falling data edges")
    gaps = np.diff(clocks)
    reads = np.append(clocks[:-1] + READ * gaps, clocks[-1] + READ * np.median(gaps))
    clocks = clocks[:2 * count]
    reads = reads[:2 * count]
    if reads[-1] > time_s[-1]:
        raise SamplerError("the run ends before the last test's read")
    tests = []
    for edge, read in zip(clocks, reads):
        near_rise = rises[np.argmin(np.abs(rises - edge))]
        near_fall = falls[np.argmin(np.abs(falls - edge))]
        polarity = int(abs(near_rise - edge) < abs(near_fall - edge))
        crossing = near_rise if polarity else near_fall
        q = float(np.interp(read, time_s, output))
        resolved = abs(q - level) >= UNRESOLVED_MARGIN * level
        if latch is not None:
            inside = (time_s >= edge) & (time_s <= read)
            resolved = resolved and any(np.max(node[inside]) > level for node in latch)
        tests.append((polarity, (edge - crossing) * 1e12, crossing, edge,
                      (q > level) == bool(polarity), bool(resolved)))
    return tests


def polarity_reads(tests, polarity, count, name):
    """Offsets (ps), reads, resolution, data edges (s) and clock edges (s) of one polarity's
    tests in time order, resolved or not, from read_tests (polarity 1 for rising data). name
    labels the sampler and polarity in errors."""
    own = [t for t in tests if t[0] == polarity]
    if len(own) != count:
        raise SamplerError(f"{name}: {len(own)} tests where {count} were run")
    unresolved = sum(not t[5] for t in own)
    if unresolved > UNRESOLVED_LIMIT:
        raise SamplerError(f"{name}: {unresolved} tests unresolved at the next clock")
    return (np.array([t[1] for t in own]), np.array([t[4] for t in own]),
            np.array([t[5] for t in own]), np.array([t[2] for t in own]),
            np.array([t[3] for t in own]))


# ---------------------------------------------------------------- running

def run(deck, folder, header, netlist, clocks, stop=None, nodeset=None):
    """Run one deck in folder with a sampler's clock pulses at each row of clocks (s), to stop
    or past the last test's read, from a nodeset of an earlier run's operating point; return
    its rawfile's vectors, its CPU time and its own operating point."""
    folder = Path(folder).resolve()
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    (folder / "tests.spice").write_text(clock_sources(clocks) + nodeset_lines(nodeset or {}))
    path = folder / Path(deck).name
    params = {"stop": f"{stop or stop_time(clocks):.6e}"}
    path.write_text(spice.compose(Path(deck).read_text(), header, netlist, params))
    (folder / "sampler.raw").unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.pdk_root().parent))
    log_path = folder / f"{path.stem}.log"

    # Wait on the process directly to read its own CPU time
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text()
    if os.waitstatus_to_exitcode(status) != 0:
        raise SamplerError(f"ngspice failed; see {log_path}")
    error = spice.first_error(text)
    if error:
        raise SamplerError(f"ngspice error in {log_path}: {error}")
    count = np.asarray(clocks).shape[0]
    names = (["v(clk)", "v(d)", "v(q)", "v(xdut.sd)", "v(xdut.sr)"] if count == 1
             else [f"v({kind}{k})" for k in range(PHASES) for kind in ("clk", "d", "q")]
             + [f"v(xsampler{k}.{node})" for k in range(PHASES) for node in ("sd", "sr")])
    try:
        waves = measure.read_raw(folder / "sampler.raw", names + ["v(vdd)"])
    except measure.MeasureError as error:
        raise SamplerError(str(error)) from None
    return waves, cpu, operating_point(text)


def split(waves):
    """(clock, data, output, set, reset) of each sampler in a run's vectors."""
    if "v(clk)" in waves:
        return [(waves["v(clk)"], waves["v(d)"], waves["v(q)"], waves["v(xdut.sd)"],
                 waves["v(xdut.sr)"])]
    return [(waves[f"v(clk{k})"], waves[f"v(d{k})"], waves[f"v(q{k})"],
             waves[f"v(xsampler{k}.sd)"], waves[f"v(xsampler{k}.sr)"]) for k in range(PHASES)]


def supply_level(waves, vdd=None):
    level = float(np.median(waves["v(vdd)"]))
    if not 0.9 < level < 1.5 or (vdd is not None and abs(level - vdd) > 0.02 * vdd):
        raise SamplerError(f"the supply reads {level} V")
    return level / 2


def first_edges(time_s, data, level, after=None):
    """The first rising data edge after a time (FIRST unless given) and the falling one half a
    test pair later."""
    after = FIRST if after is None else after
    try:
        rises = measure.crossings(time_s, data, level, "rise")
        falls = measure.crossings(time_s, data, level, "fall")
    except measure.MeasureError as error:
        raise SamplerError(str(error)) from None
    rises = rises[rises >= after]
    if rises.size == 0:
        raise SamplerError("no rising data edge after the input ramp")
    fall = falls[np.argmin(np.abs(falls - rises[0] - PAIR / 2))]
    if abs(fall - rises[0] - PAIR / 2) > 0.25 / DATA_HZ:
        raise SamplerError(f"no falling data edge near {rises[0] + PAIR / 2:.4e} s")
    return float(rises[0]), float(fall)


def pilot(deck, folder, header, netlist, label, vdd=None, log=say):
    """A run without tests: the first test slot's data edges of every sampler as a Track of one
    slot, and the CPU time."""
    count = 1 if Path(deck) == ONE_DECK else PHASES
    waves, cpu, point = run(deck, folder, header, netlist, np.zeros((count, 2, 0)))
    level = supply_level(waves, vdd)
    edges = np.array([first_edges(waves["time"], data, level) for _, data, *_ in split(waves)])
    log(f"{label}: pilot run, first test's data edges at {edges[0, 0] * 1e9:.4f} and "
        f"{edges[0, 1] * 1e9:.4f} ns, {cpu:.0f} s of CPU")
    return Track(edges[:, :, None]), cpu, point


def moved(guide, deck, folder, header, netlist, label, vdd=None, log=say):
    """The guide's edges moved by each buffer's own delay, from a pilot run that stops after the
    first test's data edges, the CPU time and the run's operating point."""
    count = 1 if Path(deck) == ONE_DECK else PHASES
    track = guide.track
    first = track.edges[:, :, 0]
    stop = float(first.max()) + 0.1e-9
    waves, cpu, point = run(deck, folder, header, netlist, np.zeros((count, 2, 0)), stop)
    level = supply_level(waves, vdd)
    shift = np.zeros((count, 2))
    for k, (_, data, *_) in enumerate(split(waves)):
        for row, edge in ((0, "rise"), (1, "fall")):
            try:
                found = measure.crossings(waves["time"], data, level, edge)
            except measure.MeasureError as error:
                raise SamplerError(str(error)) from None
            target = first[0, row]
            if found.size == 0 or np.min(np.abs(found - target)) > 0.25 / DATA_HZ:
                raise SamplerError(f"{label}: no {edge} data edge near {target:.4e} s")
            shift[k, row] = found[np.argmin(np.abs(found - target))] - target
    log(f"{label}: pilot run, buffers' edges " + ", ".join(
        f"{r * 1e12:+.2f}/{f * 1e12:+.2f}" for r, f in shift) + f" ps from the guide's, "
        f"{cpu:.0f} s of CPU")
    edges = np.repeat(track.edges, count, axis=0) if track.edges.shape[0] == 1 else track.edges
    lag = np.repeat(track.lag, count, axis=0) if track.lag.shape[0] == 1 else track.lag
    return Track(edges + shift[:, :, None], lag), cpu, point


class Search:
    """Every test so far of each sampler on one deck and header, rising data in row 0 and falling
    data in row 1, and the data edges the last run measured."""

    def __init__(self, count, track, label, point=None):
        self.count = count
        self.track = track
        self.label = label
        self.point = point
        self.reads = [[([], []) for _ in range(2)] for _ in range(count)]
        self.runs = 0
        self.cpu = 0.0

    def name(self, k, row):
        own = f"{self.label} sampler {k}" if self.count > 1 else self.label
        return f"{own}, {'rising' if row == 0 else 'falling'} data"

    def state(self, k, row):
        """(low, high) about the decision, or a MissedDecision."""
        x, taken = self.reads[k][row]
        try:
            return bracket(x, taken, self.name(k, row))
        except MissedDecision as error:
            return error

    def widths(self):
        """Bracket widths (ps), shape (samplers, 2), NaN where a decision lies outside."""
        widths = np.full((self.count, 2), np.nan)
        for k in range(self.count):
            for row in range(2):
                found = self.state(k, row)
                if not isinstance(found, SamplerError):
                    widths[k, row] = found[1] - found[0]
        return widths

    def done(self, resolution=RESOLUTION):
        widths = self.widths()
        return not np.isnan(widths).any() and widths.max() <= resolution

    def tests_needed(self, most):
        """Fewest tests a run that bring every bracket within TARGET, at most most."""
        widths = self.widths()
        if np.isnan(widths).any():
            return most
        return int(np.clip(np.ceil(widths.max() / TARGET) - 1, 1, most))

    def decisions(self):
        result = np.full((2, self.count), np.nan)
        for k in range(self.count):
            for row in range(2):
                found = self.state(k, row)
                if isinstance(found, SamplerError):
                    raise found
                result[row, k] = (found[0] + found[1]) / 2
        return result

    def refine(self, tests, reach):
        """Offsets (ps) of a next run's tests, shape (samplers, 2, tests), top first: evenly
        inside each decision's bracket, or on from the reads at steps of reach where they all
        lie on one side of it."""
        plan = np.zeros((self.count, 2, tests))
        for k in range(self.count):
            for row in range(2):
                found = self.state(k, row)
                x = self.reads[k][row][0]
                if not isinstance(found, SamplerError):
                    low, high = found
                    plan[k, row] = low + (high - low) * np.arange(tests, 0, -1) / (tests + 1)
                elif found.below is True:
                    plan[k, row] = min(x) - reach * np.arange(1, tests + 1)
                elif found.below is False:
                    plan[k, row] = max(x) + reach * np.arange(tests, 0, -1)
                elif len(x) >= 2:
                    # Reads that take new data below old data, or too few resolved reads,
                    # widen the span on both sides
                    half = (tests + 1) // 2
                    above = max(x) + reach * np.arange(tests - half, 0, -1)
                    below = min(x) - reach * np.arange(1, half + 1)
                    plan[k, row] = np.concatenate([above, below])
                else:
                    raise found
        return plan

    def sweep(self, deck, folder, header, netlist, plan, vdd=None, log=say):
        """One run of the planned offsets (ps) on the track's edges; its reads join the earlier
        ones and its measured edges replace the track's."""
        plan = np.asarray(plan, dtype=float)
        tests = plan.shape[2]
        clocks = self.track.clocks(plan)
        waves, cpu, self.point = run(deck, folder, header, netlist, clocks,
                                     nodeset=self.point)
        self.runs += 1
        self.cpu += cpu
        level = supply_level(waves, vdd)
        measured = np.zeros((self.count, 2, tests))
        lag = np.zeros((self.count, 2))
        for k, (clock, data, output, set_node, reset_node) in enumerate(split(waves)):
            tests_read = read_tests(waves["time"], clock, data, output, level, tests,
                                    (set_node, reset_node))
            for row, polarity in ((0, 1), (1, 0)):
                x, taken, resolved, crossing, pin = polarity_reads(tests_read, polarity, tests,
                                                                   self.name(k, row))
                self.reads[k][row][0].extend(x[resolved])
                self.reads[k][row][1].extend(taken[resolved])
                measured[k, row] = crossing
                lag[k, row] = np.median(pin - clocks[k, row])
        self.track = self.track.merge(measured, lag)
        steps = np.abs(np.diff(plan, axis=2))
        step = float(np.median(steps)) if steps.size > 0 else 0.0
        widths = self.widths()
        widest = float(np.nanmax(widths)) if not np.isnan(widths).all() else np.nan
        log(f"{self.label}: {Path(folder).name} run, {tests} tests of about {step:.3g} ps on "
            f"each edge, brackets {widest:.3g} ps wide at most, "
            f"{int(np.isnan(widths).sum())} decisions outside, {cpu:.0f} s of CPU")


def measure_decisions(deck, folder, header, netlist, label, vdd=None, guide=None, log=say,
                      resolution=RESOLUTION):
    """Rising and falling decision offsets (ps) of every sampler in a deck, the CPU time, and a
    Guide from the first sampler.

    Without a guide a pilot run finds the first test's data edges, a coarse run covers 0 to
    -104 ps, and runs of up to REFINE_TESTS narrow each bracket. With a guide a pilot run moves
    the guide's edges to each buffer's own, a first run puts GUIDED_TESTS tests within
    GUIDED_SPAN of the guide's decisions, and runs of up to GUIDED_REFINE_TESTS narrow each
    bracket or reach past a decision outside. Runs stop once every bracket is resolution wide
    or less, RUNS runs in all after the pilot.
    """
    folder = Path(folder)
    count = 1 if Path(deck) == ONE_DECK else PHASES
    if guide is None:
        track, cpu, point = pilot(deck, folder / "pilot", header, netlist, label, vdd, log)
        search = Search(count, track, label, point)
        plan = np.full((count, 2, COARSE_TESTS),
                       COARSE_TOP - COARSE_STEP * np.arange(COARSE_TESTS))
        search.sweep(deck, folder / "coarse", header, netlist, plan, vdd, log)
        most, reach = REFINE_TESTS, COARSE_STEP
    else:
        track, cpu, point = moved(guide, deck, folder / "pilot", header, netlist, label, vdd,
                                  log)
        search = Search(count, track, label, point)
        spread = np.linspace(GUIDED_SPAN, -GUIDED_SPAN, GUIDED_TESTS)
        plan = np.zeros((count, 2, GUIDED_TESTS))
        plan[:, 0] = guide.rise + spread
        plan[:, 1] = guide.fall + spread
        search.sweep(deck, folder / "guided", header, netlist, plan, vdd, log)
        most, reach = GUIDED_REFINE_TESTS, 2 * GUIDED_SPAN / (GUIDED_TESTS - 1)
    search.cpu += cpu
    while not search.done(resolution):
        if search.runs >= RUNS:
            raise SamplerError(f"{label}: decisions not within {resolution} ps after "
                               f"{RUNS} runs")
        search.sweep(deck, folder / f"refine{search.runs}", header, netlist,
                     search.refine(search.tests_needed(most), reach), vdd, log)
    found = search.decisions()
    track = Track(search.track.edges[:1], search.track.lag[:1])
    return found[0], found[1], search.cpu, Guide(found[0, 0], found[1, 0], track)


def eight_offsets(header, netlist, folder, vdd):
    """Rising and falling decision offsets (ps) of eight samplers, each with its own draw under a
    mismatch header, each on its own buffer at mid code.

    The corner's nominal sampler is measured first on its own, and its decisions and data edges
    guide the eight samplers' runs.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(header).read_text()
    nominal = folder / "nominal.spice"
    try:
        nominal.write_text(nominal_header(text))
    except SamplerError:
        nominal.write_text(text)
    _, _, cpu, guide = measure_decisions(ONE_DECK, folder / "nominal", nominal, netlist,
                                         "nominal sampler", vdd,
                                         resolution=GUIDE_RESOLUTION)
    rise, fall, seconds, _ = measure_decisions(EIGHT_DECK, folder / "eight", header, netlist,
                                               "eight samplers", vdd, guide)
    say(f"eight samplers: {cpu + seconds:.0f} s of CPU in ngspice, {cpu:.0f} s of it on the "
        "nominal sampler")
    return rise, fall


def lane_header(text, lane):
    """A mismatch sample's model header with its seed turned into one of its own for a lane, so
    that each of the eight samplers, with its buffer, takes its own draw in a deck of its own."""
    lines = []
    found = False
    for line in text.splitlines():
        match = re.match(r"\s*\.options?\s+seed\s*=\s*(\d+)\s*$", line, re.I)
        if match:
            line = f".option seed={int(match.group(1)) * PHASES + lane}"
            found = True
        lines.append(line)
    if not found:
        raise SamplerError("the model header holds no seed to draw the samplers from")
    return "\n".join(lines) + "\n"


def lane_offsets(header, netlist, folder, vdd):
    """Rising and falling decision offsets (ps) of eight samplers, each with its buffer at mid
    code alone in the one-sampler deck, under a seed of its own drawn from the sample's.

    The corner's nominal sampler is measured first, and its decisions and data edges guide each
    lane's runs. Apart, each lane runs only the tests that its own bracket needs, at the time step
    that it alone needs, where the eight-sampler deck runs every lane through the tests of the
    widest bracket at the step that all eight need (README, Phase spacing).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(header).read_text()
    nominal = folder / "nominal.spice"
    nominal.write_text(nominal_header(text))
    _, _, cpu, guide = measure_decisions(ONE_DECK, folder / "nominal", nominal, netlist,
                                         "nominal sampler", vdd,
                                         resolution=GUIDE_RESOLUTION)
    rise, fall = np.zeros(PHASES), np.zeros(PHASES)
    seconds = 0.0
    for lane in range(PHASES):
        own = folder / f"lane{lane}.spice"
        own.write_text(lane_header(text, lane))
        lane_rise, lane_fall, lane_cpu, _ = measure_decisions(
            ONE_DECK, folder / f"lane{lane}", own, netlist, f"sampler {lane}", vdd, guide)
        rise[lane], fall[lane] = lane_rise[0], lane_fall[0]
        seconds += lane_cpu
    say(f"eight samplers: {cpu + seconds:.0f} s of CPU in ngspice, {cpu:.0f} s of it on the "
        "nominal sampler")
    return rise, fall


# ---------------------------------------------------------------- bench

def setup_from(args):
    """Corner, seed, run folder, sample header, nominal header and cells of one run."""
    corner = args.corner
    header = os.environ.get("SIGNOFF_HEADER")
    seed = args.seed
    if seed is None and os.environ.get("SIGNOFF_SEED"):
        seed = int(os.environ["SIGNOFF_SEED"])
    if seed is None:
        raise SamplerError("a hand run needs --seed, the mismatch sample to build")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or ROOT / "build" / "sampler" / f"{corner}_seed{seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Write the header signoff would write for this sample when run by hand
    if header:
        header = Path(header)
    else:
        header = folder / "header.spice"
        spice.write_header(header, corner, mismatch=True)
        with header.open("a") as stream:
            stream.write(f".option seed={seed}\n")
    if not header.is_file():
        raise SamplerError(f"missing {header}")
    nominal = folder / "nominal.spice"
    nominal.write_text(nominal_header(header.read_text()))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        netlist = Path(netlist)
    else:
        netlist = folder / "cells.spice"
        spice.write_netlist(netlist, CELLS)
    if not netlist.is_file():
        raise SamplerError(f"missing {netlist}")
    vdd = float(os.environ.get("SIGNOFF_VDD") or CORNERS[corner]["vdd"])
    return corner, seed, folder, header, nominal, netlist, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="one sampler's decision instants under mismatch against the nominal sampler")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, help="mismatch sample of a hand run, as signoff's")
    parser.add_argument("--folder", help="run folder of a hand run")
    parser.add_argument("--eight", action="store_true",
                        help="measure the eight-sampler deck on the sample instead")
    parser.add_argument("--lanes", action="store_true",
                        help="measure eight samplers as the spacing bench does, a deck each")
    args = parser.parse_args(argv)

    clock = time.process_time()
    try:
        corner, seed, folder, header, nominal, netlist, vdd = setup_from(args)
        say(f"{corner}, sample seed {seed}, run folder {folder}")
        if args.eight or args.lanes:
            rise, fall = (eight_offsets(header, netlist, folder / "eight", vdd) if args.eight
                          else lane_offsets(header, netlist, folder / "lanes", vdd))
            for k in range(PHASES):
                print(f"sampler{k}_rise_ps = {rise[k]:.6g}")
                print(f"sampler{k}_fall_ps = {fall[k]:.6g}")
            return 0
        nominal_rise, nominal_fall, _, guide = measure_decisions(
            ONE_DECK, folder / "nominal", nominal, netlist, "nominal", vdd)
        rise, fall, _, _ = measure_decisions(ONE_DECK, folder / "sample", header, netlist,
                                             "sample", vdd, guide)
    except (SamplerError, measure.MeasureError, ValueError, RuntimeError) as error:
        print(f"sampler: cannot finish: {error}", file=sys.stderr, flush=True)
        return 2
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"CPU {children.ru_utime + children.ru_stime:.0f} s in ngspice and "
        f"{time.process_time() - clock:.0f} s in Python")

    offset_rise = rise[0] - nominal_rise[0]
    offset_fall = fall[0] - nominal_fall[0]
    figures = {
        "sampler_rise_ps": rise[0],
        "sampler_fall_ps": fall[0],
        "sampler_nominal_rise_ps": nominal_rise[0],
        "sampler_nominal_fall_ps": nominal_fall[0],
        "sampler_offset_rise_ps": offset_rise,
        "sampler_offset_fall_ps": offset_fall,
        "sampler_offset_ps": max(abs(offset_rise), abs(offset_fall)),
    }
    print(f"figures at {corner}, sample seed {seed} (schematic; clock less data at the decision)",
          flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
