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
PERIODS = 5
HIGH = 1e-9
PAIR = PERIODS / DATA_HZ
CELLS = ["buffer", "sampler"]
ONE_DECK = ROOT / "benches" / "sampler_timing.sp"
EIGHT_DECK = ROOT / "benches" / "sampler_eight.sp"

# A pilot run finds the data edges after the buffers' input ramp (1 ns), then a coarse
# sweep and a fine one about each decision. The buffer's output keeps moving for about 20 ns
# while its coupled stage settles (4.5 ps over the first 10 ns, 1.4 ps after 13 ns), which moved
# early decisions, so the sweeps' tests start at 20 ns. Offsets are clock less data in ps, so a
# negative one takes data after the clock. Each sweep runs from its top offset down, and the
# coarse one covers 0 to -104 ps (decisions lie near -73 ps at tt and -90 ps at ss_hot).
PILOT = 3e-9
FIRST = 20e-9
COARSE_TOP = 0.0
COARSE_STEP = 8.0
COARSE_TESTS = 14
FINE_HALF = 5.0
FINE_STEP = 0.5
GUIDED_STEP = 0.25
GUIDED_HALF = 2.0
GUIDED_RUNS = 3

# q is read 90% of the way to the next clock edge, and a read more than 10% of the supply away
# from a rail, or a test that neither set nor reset the output latch, is unresolved
READ = 0.9
UNRESOLVED_MARGIN = 0.8
UNRESOLVED_LIMIT = 4


class SamplerError(RuntimeError):
    """A run or a waveform that cannot give a decision instant."""


class MissedDecision(SamplerError):
    """A sweep whose reads do not change from old to new data. below is True where every read
    took new data, so the decision lies below the sweep, False where none did, and None where
    the reads are garbled."""

    def __init__(self, message, below=None):
        super().__init__(message)
        self.below = below


@dataclass
class Guide:
    """A nominal sampler's decisions (ps) and where its sweep placed the data edges near them,
    as the shift (s) from the pilot run's early edges (after PILOT, whole test pairs on)."""

    rise: float
    fall: float
    rise_shift: float
    fall_shift: float


def say(text):
    print(f"sampler: {text}", flush=True)


# ---------------------------------------------------------------- decks

def sweep_params(rise_clocks, fall_clocks, step_ps, tests):
    """The .param values of a sweep deck: each sampler's first rising and falling test clock (s),
    the step (ps) and the number of tests of each polarity."""
    rise = np.atleast_1d(np.asarray(rise_clocks, dtype=float))
    fall = np.atleast_1d(np.asarray(fall_clocks, dtype=float))
    if rise.ndim != 1 or rise.shape != fall.shape or rise.size not in (1, PHASES):
        raise SamplerError(f"one or {PHASES} clock starts of each polarity are needed, got "
                           f"{rise.size} and {fall.size}")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))
            and np.all(rise > 0) and np.all(fall > 0)):
        raise SamplerError(f"clock starts must be positive times: {rise}, {fall}")
    if not np.isfinite(step_ps) or not 0 < step_ps < 100:
        raise SamplerError(f"a sweep step of {step_ps} ps is out of range")
    if int(tests) != tests or tests < 1:
        raise SamplerError(f"a sweep needs a whole number of tests, got {tests}")
    params = {"step": f"{step_ps * 1e-12:.6e}", "tests": str(int(tests)), "periods": str(PERIODS),
              "high": f"{HIGH:.6e}"}
    if rise.size == 1:
        params.update(rise0=f"{rise[0]:.6e}", fall0=f"{fall[0]:.6e}")
    else:
        for k in range(PHASES):
            params[f"rise0_{k}"] = f"{rise[k]:.6e}"
            params[f"fall0_{k}"] = f"{fall[k]:.6e}"
    return params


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

def decision(x, taken, name="data"):
    """Offset (ps) at which the reads change from old to new data.

    Sorted by offset, the reads must start old and end new. The decision lies between the read
    that closes the count of old reads and the next one, which is the midpoint for clean reads and
    the mean crossing where reads flip near the decision.
    """
    x = np.asarray(x, dtype=float)
    taken = np.asarray(taken, dtype=bool)
    if x.ndim != 1 or x.shape != taken.shape or x.size < 2 or not np.all(np.isfinite(x)):
        raise SamplerError(f"{name}: two or more finite reads are needed")
    order = np.argsort(x)
    x, taken = x[order], taken[order]
    if taken[0] or not taken[-1]:
        below = True if taken.all() else False if not taken.any() else None
        raise MissedDecision(f"{name}: the sweep of {x[0]:.2f} to {x[-1]:.2f} ps does not "
                             "cover the decision", below)
    old = int(np.count_nonzero(~taken))
    return float((x[old - 1] + x[old]) / 2)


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


def polarity_result(tests, polarity, count, name):
    """Decision (ps) on one polarity of one sampler's sweep from read_tests (1 rising data), with
    the index and offset of the test nearest it. count is the number of tests of each
    polarity."""
    own = [t for t in tests if t[0] == polarity]
    label = f"{name}, {'rising' if polarity else 'falling'} data"
    if len(own) != count:
        raise SamplerError(f"{label}: {len(own)} tests where {count} were run")
    unresolved = sum(not t[5] for t in own)
    if unresolved > UNRESOLVED_LIMIT:
        raise SamplerError(f"{label}: {unresolved} tests unresolved at the next clock")

    # Leave out unresolved tests, which lie at the decision and read the last test's level
    own = [t for t in own if t[5]]
    x = np.array([t[1] for t in own])
    found = decision(x, [t[4] for t in own], label)
    nearest = int(np.argmin(np.abs(x - found)))
    return found, nearest, float(x[nearest])


def sweep_result(tests, count, name):
    """Decisions (rising, falling, ps) of one sampler's sweep from read_tests, each followed by
    the index and offset of the test nearest it."""
    rise, rise_index, rise_x = polarity_result(tests, 1, count, name)
    fall, fall_index, fall_x = polarity_result(tests, 0, count, name)
    return rise, fall, (rise_index, rise_x), (fall_index, fall_x)


# ---------------------------------------------------------------- running

def run(deck, folder, header, netlist, params):
    """Run one sweep deck in folder; return its rawfile's vectors and its CPU time."""
    folder = Path(folder).resolve()
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    path = folder / Path(deck).name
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
    count = 1 if "rise0" in params else PHASES
    names = (["v(clk)", "v(d)", "v(q)", "v(xdut.sd)", "v(xdut.sr)"] if count == 1
             else [f"v({kind}{k})" for k in range(PHASES) for kind in ("clk", "d", "q")]
             + [f"v(xsampler{k}.{node})" for k in range(PHASES) for node in ("sd", "sr")])
    try:
        waves = measure.read_raw(folder / "sampler.raw", names + ["v(vdd)"])
    except measure.MeasureError as error:
        raise SamplerError(str(error)) from None
    return waves, cpu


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


def first_edges(time_s, data, level, after=PILOT):
    """The first rising data edge after a time and the falling one half a test pair later."""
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


def sweep(deck, folder, header, netlist, edges, tops, step, tests, label, vdd=None, log=say,
          misses=False):
    """One sweep run: every sampler's decisions (rising and falling rows, ps), the data edges
    that place a later sweep's tests about them (s), and the CPU time. edges and tops are
    (rising, falling) pairs of arrays: the first test's data edge and offset.

    With misses set, a decision the sweep does not cover is NaN, and a fourth result marks it -1
    where it lies below the sweep, +1 above and 0 where the reads are garbled.
    """
    clocks = (edges[0] + tops[0] * 1e-12, edges[1] + tops[1] * 1e-12)
    params = sweep_params(clocks[0], clocks[1], step, tests)
    waves, seconds = run(deck, folder, header, netlist, params)
    level = supply_level(waves, vdd)
    samplers = split(waves)
    decisions = np.full((2, len(samplers)), np.nan)
    placed = np.full((2, len(samplers)), np.nan)
    missed = np.zeros((2, len(samplers)), dtype=int)
    for k, (clock, data, output, set_node, reset_node) in enumerate(samplers):
        name = f"{label} sampler {k}" if len(samplers) > 1 else label
        reads = read_tests(waves["time"], clock, data, output, level, tests,
                           (set_node, reset_node))
        for row, polarity in ((0, 1), (1, 0)):
            try:
                found, index, x = polarity_result(reads, polarity, tests, name)
            except MissedDecision as error:
                if not misses or error.below is None:
                    raise
                missed[row, k] = -1 if error.below else 1
                continue
            decisions[row, k] = found

            # Place from the source's clock edge, since the pin's edge lags it through 100 Ohm
            source = clocks[row][k] + index * (PAIR - step * 1e-12)
            placed[row, k] = source - x * 1e-12 - index * PAIR
    log(f"{label}: {Path(folder).name} sweep, {tests} tests of {step:g} ps on each edge, rising "
        + ", ".join(f"{v:.2f}" for v in decisions[0]) + " ps, falling "
        + ", ".join(f"{v:.2f}" for v in decisions[1]) + f" ps, {seconds:.0f} s of CPU")
    if misses:
        return decisions, placed, seconds, missed
    return decisions, placed, seconds


def measure_decisions(deck, folder, header, netlist, label, vdd=None, guide=None, log=say):
    """Rising and falling decision offsets (ps) of every sampler in a sweep deck, the CPU time,
    and a Guide from the first sampler.

    A pilot run finds the data edges. With a guide, a short sweep of the finest step about the
    guide's decisions follows, moved by its own width for a sampler whose decision it misses, up
    to GUIDED_RUNS runs. Without a guide, or where those runs leave a decision unfound, a coarse
    sweep and a fine one about each decision follow, and then the short sweep about those.
    """
    folder = Path(folder)

    # Find the data edges, then take them whole test pairs on, from FIRST. A guide carries the
    # buffer's drift from early edges, and without one the pilot runs until the edges settle,
    # since at ss_hot they move by about 20 ps between 3 and 20 ns.
    count = 1 if Path(deck) == ONE_DECK else PHASES
    after = PILOT if guide is not None else FIRST - PAIR
    starts = np.full(count, after)
    params = sweep_params(starts, starts + PAIR / 2, COARSE_STEP, 1)
    waves, cpu = run(deck, folder / "pilot", header, netlist, params)
    level = supply_level(waves, vdd)

    def edges_from(start):
        found = np.array([first_edges(waves["time"], data, level, start)
                          for _, data, *_ in split(waves)]).T
        return found + np.ceil((FIRST - found[0].min()) / PAIR) * PAIR

    early = edges_from(PILOT)
    pilot = edges_from(after)
    period = 1 / DATA_HZ
    drift = (pilot[0].min() - early[0].min() + period / 2) % period - period / 2
    log(f"{label}: pilot run, settled data edges {drift * 1e12:+.2f} ps from the early ones, "
        f"{cpu:.0f} s of CPU")

    # Sweep about the guide's decisions
    if guide is not None:
        decisions, seconds = guided(deck, folder, header, netlist, label, vdd, guide, early, log)
        cpu += seconds
        if not np.isnan(decisions).any():
            return decisions[0], decisions[1], cpu, None
        log(f"{label}: {int(np.isnan(decisions).sum())} decisions outside {GUIDED_RUNS} guided "
            "sweeps; sweeping coarse and fine")

    # Sweep coarse, then fine about each decision, placed from the coarse test nearest it
    decisions, placed, seconds = sweep(deck, folder / "coarse", header, netlist, pilot,
                                       (np.full(count, COARSE_TOP), np.full(count, COARSE_TOP)),
                                       COARSE_STEP, COARSE_TESTS, label, vdd, log)
    cpu += seconds
    tests = int(round(2 * FINE_HALF / FINE_STEP)) + 1
    decisions, placed, seconds = sweep(deck, folder / "fine", header, netlist, placed,
                                       decisions + FINE_HALF, FINE_STEP, tests, label, vdd, log)
    cpu += seconds

    # Refine with the finest step, guided by the first sampler's fine sweep
    shift = placed[:, 0] - early[:, 0]
    own = Guide(decisions[0, 0], decisions[1, 0], *shift)
    refined, seconds = guided(deck, folder, header, netlist, label, vdd, own, early, log)
    cpu += seconds
    if np.isnan(refined).any():
        raise MissedDecision(f"{label}: the finest sweeps do not cover every decision")
    return refined[0], refined[1], cpu, Guide(refined[0, 0], refined[1, 0], *shift)


def guided(deck, folder, header, netlist, label, vdd, guide, pilot, log=say):
    """Decisions (rising and falling rows, ps, NaN where not found) from sweeps of the finest
    step about a guide's decisions, each moved by its own width where it misses, and their CPU
    time."""
    count = pilot.shape[1]
    edges = (pilot[0] + guide.rise_shift, pilot[1] + guide.fall_shift)
    tops = np.array([np.full(count, guide.rise + GUIDED_HALF),
                     np.full(count, guide.fall + GUIDED_HALF)])
    tests = int(round(2 * GUIDED_HALF / GUIDED_STEP)) + 1
    decisions = np.full((2, count), np.nan)
    cpu = 0.0
    for attempt in range(GUIDED_RUNS):
        found, _, seconds, missed = sweep(deck, Path(folder) / f"guided{attempt}", header,
                                          netlist, edges, tops, GUIDED_STEP, tests, label, vdd,
                                          log, misses=True)
        cpu += seconds
        fresh = np.isnan(decisions)
        decisions[fresh] = found[fresh]
        if not np.isnan(decisions).any():
            break
        tops = tops + missed * (tests * GUIDED_STEP)
    return decisions, cpu


def eight_offsets(header, netlist, folder, vdd):
    """Rising and falling decision offsets (ps) of eight samplers, each with its own draw under a
    mismatch header, each on its own buffer at mid code.

    The corner's nominal sampler is measured first on its own, and its decisions guide the eight
    samplers' sweep.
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
                                         "nominal sampler", vdd)
    rise, fall, seconds, _ = measure_decisions(EIGHT_DECK, folder / "eight", header, netlist,
                                               "eight samplers", vdd, guide)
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
    args = parser.parse_args(argv)

    clock = time.process_time()
    try:
        corner, seed, folder, header, nominal, netlist, vdd = setup_from(args)
        say(f"{corner}, sample seed {seed}, run folder {folder}")
        if args.eight:
            rise, fall = eight_offsets(header, netlist, folder / "eight", vdd)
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
