"""Phase spacing bench."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, sampler, spice
from .calibration import CAP_MAX, CAP_RESET, DELAY_MAX, DELAY_RESET, TrimLms
from .corners import CORNERS
from .counts import PHASES, Monitor, sample_counts
from .spice import ROOT

CELLS = ["vco", "div2", "div16", "interpolator", "buffer", "ring", "sampler"]
BENCHES = ROOT / "benches"
PHASE_HZ = 1.6e9
TANK_HZ = 2 * PHASE_HZ
PERIOD = 1 / PHASE_HZ

# Transistor runs. The buffer's coupled inverter takes its bias from the
# output's mean, and the edges settle from 2 to 3 degrees with a time constant near 20 cycles at
# ss_hot and longer at tt, so a run holds its first codes for SETTLE_CYCLES before the cycles
# it reads. A capacitor code changed within a run steps the interpolator's outputs, and the
# buffers take as long again to settle, so capacitor codes change only at the start of a run.
# Delay codes leave the output's mean alone: a run changes them within itself and reads them
# GUARD_CYCLES after they change. The calibration rounds run on from the last point of the run
# before, as the plant runs on in silicon, and read after SETTLE_CYCLES where a capacitor code
# moved and after RESUME_CYCLES where only delay codes did. Each reading covers CYCLES, an
# even number because DIV16's first stage loads I differently on alternate cycles, and one more
# cycle passes before the next codes so that the last high time read is whole. A rising edge that
# moves more than DRIFT_LIMIT from the first half of the cycles read to the second fails the run.
# Steps are 50 a phase cycle at tt and ss. At ff the buffers' 21 ps edges span fewer than two
# such steps, and single edges jumped by 0.1 to 0.14 degree from one cycle to the next, which
# stopped runs on the drift check; at 75 steps a cycle the same run moves smoothly, by under
# 0.01 degree a cycle (doc/failures/spacing-ff-cold-drift.md).
STEPS = {"tt": PERIOD / 50, "ss": PERIOD / 50, "ff": PERIOD / 75}
SETTLE_CYCLES = {"tt": 64, "ss": 64, "ff": 64}
RESUME_CYCLES = 12
GUARD_CYCLES = 4
CYCLES = 4
SEGMENTS = 2
DRIFT_LIMIT = 0.1

# Code moves of the run that linearises the plant about a set of codes
CAP_MOVE = 2
DELAY_MOVE = 16

# Calibrations on the transistor plant, and the largest miss of the model's positions that ends them
ROUNDS = 3
MISS_LIMIT = 0.2

# The coil's loss as a parallel resistance on each side, (w L)^2 / R of a 0.6 nH, 1.18 Ohm
# half of models/coil.sp at 3.2 GHz
TANK_OHM = round((2 * math.pi * TANK_HZ * 0.6e-9) ** 2 / 1.18)
TANK_BAND = 8
TANK_VCTRL = 0.6

# Ring deck: its bias settles for 100 ns after enable, then one window at dither 0 and one at
# dither 3, with periods read after the first 15 ns of each. Steps of up to 50 ps read the period
# within about 0.2%, which is all the count generator needs of it.
RING_START = 100e-9
RING_WINDOW = 80e-9
RING_SKIP = 15e-9

PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|\S+)")


class SpacingError(RuntimeError):
    """A run or a waveform that cannot give a figure."""


def say(text):
    print(f"spacing: {text}", flush=True)


# ---------------------------------------------------------------- decks

def fill(name, params):
    """Deck benches/NAME.sp without its own defaults for the given parameters.

    compose() puts the parameters under the title line, and ngspice takes the last value given,
    so the deck's defaults for them must go.
    """
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise SpacingError(f"no deck {path}")
    unknown = set(params)
    lines = []
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param "):
            lines.append(line)
            continue
        kept = []
        for match in PARAMETER.finditer(line[len(".param "):]):
            if match.group(1) in params:
                unknown.discard(match.group(1))
            else:
                kept.append(match.group(0))
        if kept:
            lines.append(".param " + " ".join(kept))
    if unknown:
        raise SpacingError(f"{path.name} has no default for {', '.join(sorted(unknown))}")
    return "\n".join(lines) + "\n"


def number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise SpacingError(f"a deck parameter is {value}")
    return f"{value:.9g}"


def check_codes(cap_codes, delay_codes):
    cap = np.asarray(cap_codes)
    delay = np.asarray(delay_codes)
    if cap.shape != (PHASES,) or delay.shape != (PHASES,):
        raise SpacingError("eight capacitor codes and eight delay codes are needed")
    if (not np.all(cap == np.round(cap)) or not np.all(delay == np.round(delay))
            or cap.min() < 0 or cap.max() > CAP_MAX or delay.min() < 0 or delay.max() > DELAY_MAX):
        raise SpacingError(f"codes out of range: cap {cap.tolist()}, delay {delay.tolist()}")
    return cap.astype(int), delay.astype(int)


def schedule(settles, cycles=CYCLES):
    """Cycles at which each segment's reading starts, its codes take over, and the run stops,
    for the cycles each segment waits before its reading and the cycles each reading covers."""
    if not 1 <= len(settles) <= SEGMENTS:
        raise SpacingError(f"a phase path run holds one to {SEGMENTS} segments, not {len(settles)}")
    reads = [settles[0]]
    switches = []
    for settle in settles[1:]:
        switches.append(reads[-1] + cycles + 1)
        reads.append(switches[-1] + settle)
    return reads, switches, reads[-1] + cycles + 1.5


def settles_for(segments, first):
    """Cycles each segment waits: first for the first, GUARD_CYCLES for the later ones."""
    return [first] + [GUARD_CYCLES] * (len(segments) - 1)


def phase_params(tank, segments, settles, resume_at=0.0, cycles=CYCLES, step=STEPS["tt"]):
    """Parameters of benches/phase_path.sp for a list of (capacitor codes, delay codes), one a
    segment, at a largest time step; the run saves from one cycle before the first reading."""
    if len(settles) != len(segments):
        raise SpacingError("each segment needs its settling cycles")
    reads, switches, stop = schedule(settles, cycles)
    params = {"tank_pp": tank["tank_pp_v"], "tank_cm": tank["tank_cm_v"], "tank_ohm": TANK_OHM,
              "toff": resume_at}
    for index, (cap_codes, delay_codes) in enumerate(segments):
        cap, delay = check_codes(cap_codes, delay_codes)
        suffix = f"_{index + 1}" if index else ""
        if index and list(cap) != list(segments[0][0]):
            raise SpacingError("capacitor codes change only between runs")
        if not index:
            params.update({f"cap{k}": int(code) for k, code in enumerate(cap)})
        params.update({f"delay{k}{suffix}": int(code) for k, code in enumerate(delay)})
    params.update({f"t{index + 2}": cycle * PERIOD for index, cycle in enumerate(switches)})
    params.update(tstep=step, tstart=(reads[0] - 1) * PERIOD, tstop=stop * PERIOD)
    return params


# ---------------------------------------------------------------- running

@dataclass
class Setup:
    corner: str
    process: str
    vdd: float
    seed: int
    folder: Path
    header: Path
    netlist: Path


def run_text(setup, name, text, params=None):
    """Run one deck in its own folder under the run; return its printed figures, folder and CPU."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(spice.compose(text, setup.header, setup.netlist,
                                  {key: number(value) for key, value in (params or {}).items()}))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.pdk_root().parent))
    log_path = folder / f"{name}.log"

    # Wait on the process directly to read its own CPU time
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    say(f"{name}: {cpu:.0f} s of CPU")
    text = log_path.read_text()
    if process.returncode != 0:
        raise SpacingError(f"ngspice failed on {name}; see {folder}")
    error = spice.first_error(text)
    if error:
        raise SpacingError(f"ngspice error in {name}: {error}")
    return spice.parse_figures(text), folder


def run_deck(setup, name, deck, params, state=None, seeds=None):
    """Run deck benches/DECK.sp with the given parameters as run NAME, from the saved state of
    an earlier run's last point or with .nodeset seeds where one is given."""
    text = fill(deck, params)
    if state is not None:
        text = resumed(text, state)
    elif seeds is not None:
        text = with_lines(text, seeds)
    return run_text(setup, name, text, params)


# Nodes a resumed run takes from its sources, not from the saved state
DRIVEN = re.compile(r"^v\((vdd|vdda|tp|tn|c\db\d|d\db\d)\)$")


def saved_state(folder):
    """Every node of a phase path run at its last point, as .ic lines, kept in state.ic in place
    of the run's state.raw."""
    folder = Path(folder)
    try:
        point = measure.last_point(folder / "state.raw")
    except measure.MeasureError as error:
        raise SpacingError(str(error)) from None
    text = measure.node_lines(".ic", point, ".6g", DRIVEN)
    if text.count("=") < 100:
        raise SpacingError(f"the saved state of {folder} holds only {text.count('=')} nodes")
    (folder / "state.ic").write_text(text + "\n")
    (folder / "state.raw").unlink()
    return text


def corner_seeds(setup, params):
    """Every node of the phase path at the corner, as .nodeset lines for its runs from the
    operating point.

    The operating point at some capacitor codes failed with no guess (tt sample 1 at the codes of
    its first round, ff_cold sample 1 with every capacitor code at 6), so every run from the
    operating point starts from the nodes found at mid codes. Below 27 C no stepping method finds
    even that point for some samples, and the transient operating point that ngspice falls back on
    ran past 30 minutes, so there the deck is solved at 27 C and carried to the corner's
    temperature by a DC sweep, as the loop bench does.
    """
    temp = CORNERS[setup.corner]["temp"]
    text = fill("phase_path", params)
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".control"))
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(".endc"))
    if temp < 27:
        analysis = f"dc temp 27 {temp} {(temp - 27) / 10:.4g}"
    else:
        analysis = "op"
    control = [".control", "set filetype=binary", analysis, "write dc.raw all"]
    _, folder = run_text(setup, "seeds", "\n".join(lines[:start] + control + lines[end:]) + "\n",
                         params)
    try:
        point = measure.last_point(folder / "dc.raw")
    except measure.MeasureError as error:
        raise SpacingError(str(error)) from None
    if temp < 27 and abs(point.get("temp-sweep", 27) - temp) > 1e-6:
        raise SpacingError(f"the temperature sweep stopped short of {temp} C")
    text = measure.node_lines(".nodeset", point, ".5f", DRIVEN)
    if text.count("=") < 100:
        raise SpacingError(f"the operating point of {folder} holds only {text.count('=')} nodes")
    return text


def resumed(text, state):
    """A deck that starts from a saved state: its own start-up guesses go, the state's nodes are
    held for the operating point."""
    lines = [line for line in text.splitlines()
             if not line.lower().startswith((".ic ", ".nodeset "))]
    return with_lines(lines, state)


def with_lines(lines, extra):
    """Deck lines with more lines put ahead of the control section."""
    if isinstance(lines, str):
        lines = lines.splitlines()
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(".control"))
    return "\n".join(lines[:end] + [extra] + lines[end:]) + "\n"


def read_vectors(path, names):
    try:
        return measure.read_raw(path, names)
    except measure.MeasureError as error:
        raise SpacingError(str(error)) from None


def supply(data):
    level = float(np.median(data["v(vdd)"]))
    if not 0.9 < level < 1.5:
        raise SpacingError(f"supply reads {level} V")
    return level


# ---------------------------------------------------------------- edges

@dataclass
class Edges:
    """Rising and falling edge of each phase, in degrees of the phase period."""

    rise: np.ndarray
    fall: np.ndarray
    drift: float

    @property
    def spacing(self):
        return np.mod(np.roll(self.rise, -1) - self.rise, 360.0)

    @property
    def spacing_error(self):
        return float(np.max(np.abs(self.spacing - 45.0)))

    @property
    def fall_spacing_error(self):
        spacing = np.mod(np.roll(self.fall, -1) - self.fall, 360.0)
        return float(np.max(np.abs(spacing - 45.0)))

    @property
    def duty_pct(self):
        return 100.0 * (self.fall - self.rise) / 360.0


def positions(rise):
    """Rising-edge positions less 45 k, referred to the mean of all eight."""
    offsets = np.asarray(rise, dtype=float) - 45.0 * np.arange(PHASES)
    offsets = wrap(offsets - offsets[0])
    return offsets - offsets.mean()


def wrap(degrees):
    return np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0


def phase_edges(time, waves, level, start, cycles, period=PERIOD):
    """Mean edges of eight phases over whole cycles from start.

    Positions are taken from start, then set within 180 degrees of 45 k plus their common
    offset, so phase k+1 follows phase k. Edge spacing must stay within 5% of the period. The
    drift is the largest move of a rising edge from the first half of the cycles to the second.
    DIV16's first stage loads I differently on alternate cycles and moves the edges by about 0.06
    degree every other cycle at ss_hot, so the halves hold an even number of cycles where they can.
    """
    if len(waves) != PHASES:
        raise SpacingError(f"{PHASES} phase waveforms are needed, got {len(waves)}")
    rise = np.empty(PHASES)
    high = np.empty(PHASES)
    spread = np.empty(PHASES)
    for k, wave in enumerate(waves):
        try:
            rises = measure.crossings(time, wave, level, "rise")
            falls = measure.crossings(time, wave, level, "fall")
        except measure.MeasureError as error:
            raise SpacingError(f"phase {k}: {error}") from None
        rises = rises[rises >= start][:cycles]
        if rises.size < cycles:
            raise SpacingError(f"phase {k} has {rises.size} rising edges after {start:.3g} s, "
                               f"needs {cycles}")
        gaps = np.diff(rises)
        if np.any(np.abs(gaps - period) > 0.05 * period):
            raise SpacingError(f"phase {k} is not at the phase frequency: periods {gaps}")
        after = np.searchsorted(falls, rises, "right")
        if np.any(after >= falls.size):
            raise SpacingError(f"phase {k} lacks a falling edge after its last rising edge")
        widths = falls[after] - rises
        if np.any(widths >= period) or np.any(widths <= 0):
            raise SpacingError(f"phase {k} has no clean high time: {widths}")
        offsets = rises - start - period * np.arange(cycles)
        rise[k] = 360.0 * np.mean(offsets) / period
        high[k] = 360.0 * np.mean(widths) / period
        half = cycles // 2
        spread[k] = 360.0 * abs(np.mean(offsets[half:2 * half]) - np.mean(offsets[:half])) / period

    # Order the phases around the circle
    offset = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(rise - 45.0 * np.arange(PHASES))))))
    wrapped = np.mod(rise - 45.0 * np.arange(PHASES) - offset + 180.0, 360.0) - 180.0
    rise = 45.0 * np.arange(PHASES) + offset + wrapped
    return Edges(rise=rise, fall=rise + high, drift=float(np.max(spread)))


def read_phases(folder, starts, cycles=CYCLES):
    """Edges of every segment of a phase path run, read from the given starts in seconds."""
    names = [f"v(o{k})" for k in range(PHASES)]
    data = read_vectors(folder / "phases.raw", names + ["v(vdd)"])
    level = supply(data)
    waves = [data[name] for name in names]
    return [phase_edges(data["time"], waves, level / 2, start, cycles) for start in starts]


# ---------------------------------------------------------------- plant

def mid_codes():
    return [CAP_RESET] * PHASES, [DELAY_RESET] * PHASES


@dataclass
class LinearPlant:
    """Edges at the base codes plus each code's effect a code, in degrees.

    cap_rise[k, c] moves phase k's rising edge for each capacitor code of cell c above its base
    code, and cap_fall its falling edge. delay_rise[k] and delay_fall[k] do the same for buffer
    k's delay code. disagreement is the largest difference between two readings of one crossing.
    """

    rise: np.ndarray
    fall: np.ndarray
    cap_rise: np.ndarray
    cap_fall: np.ndarray
    delay_rise: np.ndarray
    delay_fall: np.ndarray
    cap_codes: np.ndarray = field(default_factory=lambda: np.full(PHASES, CAP_RESET))
    delay_codes: np.ndarray = field(default_factory=lambda: np.full(PHASES, DELAY_RESET))
    disagreement: float = 0.0

    def edges(self, cap_codes, delay_codes):
        cap = np.asarray(cap_codes, dtype=float)
        delay = np.asarray(delay_codes, dtype=float)
        if cap.shape != (PHASES,) or delay.shape != (PHASES,):
            raise SpacingError("eight capacitor codes and eight delay codes are needed")
        cap = cap - self.cap_codes
        delay = delay - self.delay_codes
        rise = self.rise + self.cap_rise @ cap + self.delay_rise * delay
        fall = self.fall + self.cap_fall @ cap + self.delay_fall * delay
        return rise, fall

    def rebased(self, cap_codes, delay_codes, edges):
        """The plant about other codes, taking the transistors' edges there and keeping these
        steps."""
        cap, delay = check_codes(cap_codes, delay_codes)
        return LinearPlant(rise=np.asarray(edges.rise, dtype=float).copy(),
                           fall=np.asarray(edges.fall, dtype=float).copy(),
                           cap_rise=self.cap_rise, cap_fall=self.cap_fall,
                           delay_rise=self.delay_rise, delay_fall=self.delay_fall,
                           cap_codes=cap.astype(float), delay_codes=delay.astype(float),
                           disagreement=self.disagreement)

    def spacing_error_deg(self, cap_codes, delay_codes):
        rise, _ = self.edges(cap_codes, delay_codes)
        return float(np.max(np.abs(np.mod(np.roll(rise, -1) - rise, 360.0) - 45.0)))


def code_moves(cap_codes, delay_codes):
    """Code moves of the linearising run about a set of codes.

    Both cells of a pair move the same way, toward the side where the pair has more room, by
    CAP_MOVE or as far as the rail lets each. Each delay code moves DELAY_MOVE toward the middle.
    """
    cap, delay = check_codes(cap_codes, delay_codes)
    cap_move = np.zeros(PHASES, dtype=int)
    for pair in range(4):
        cells = (pair, pair + 4)
        up = sum(CAP_MAX - cap[cell] for cell in cells)
        down = sum(cap[cell] for cell in cells)
        sign = 1 if up >= down else -1
        for cell in cells:
            room = CAP_MAX - cap[cell] if sign > 0 else cap[cell]
            cap_move[cell] = sign * min(CAP_MOVE, room)
    delay_move = np.where(delay <= DELAY_MAX // 2, DELAY_MOVE, -DELAY_MOVE)
    return cap_move, delay_move


def linearising_codes(cap_codes, delay_codes):
    """The codes that linearise the plant about a set of codes: every capacitor code moved (a run
    of its own, held as long as the run at the codes), and every delay code moved (a segment after
    the reading at the codes). A buffer's delay code moves only its own edges, so every delay code
    moves at once."""
    cap, delay = check_codes(cap_codes, delay_codes)
    cap_move, delay_move = code_moves(cap, delay)
    return [((cap + cap_move).tolist(), delay.tolist()),
            (cap.tolist(), (delay + delay_move).tolist())]


def linear_plant(base, moved, cap_codes=None, delay_codes=None):
    """Linearise the transistor plant from a reading at a set of codes (mid codes unless given)
    and the readings at the two code sets of linearising_codes() about them.

    Every capacitor code moves, and each pair's two cells move together, so the quadrature lines
    stay balanced and a pair's crossings move by the cells' own effect alone, shared between the
    cells by their moves. A single code moved on its own also unbalances a quadrature line through
    DIV2's output resistance and moves the other pairs a little. The coarse step moves a pair's two
    codes in turn, so that effect stays within one code and is left out. Each edge keeps its own
    shift: buffer k rises on the rising crossing of op[k] - op[k+4] and buffer k+4 falls on it,
    but a code also moves the crossing's amplitude, and the two buffers' offsets turn that into
    different moves. disagreement is the largest difference between two edges on one crossing.
    """
    if cap_codes is None or delay_codes is None:
        cap_codes, delay_codes = mid_codes()
    cap, delay = check_codes(cap_codes, delay_codes)
    cap_move, delay_move = code_moves(cap, delay)
    if not isinstance(moved, (list, tuple)) or len(moved) != 2:
        raise SpacingError("the plant needs the readings at both moved code sets")
    for name, run in (("reading at the codes", base), ("capacitor run", moved[0]),
                      ("delay segment", moved[1])):
        if not isinstance(run, Edges):
            raise SpacingError(f"the {name} gave no edges")
        for values in (run.rise, run.fall):
            if np.shape(values) != (PHASES,) or not np.all(np.isfinite(values)):
                raise SpacingError(f"the {name}'s edges are garbled: {values}")
    capped, delayed = moved

    # Compare the two readings of each pair's crossings
    rise = wrap(capped.rise - base.rise)
    fall = wrap(capped.fall - base.fall)
    disagreement = [np.max(np.abs(rise[:4] - fall[4:])), np.max(np.abs(rise[4:] - fall[:4]))]

    # Share each edge's shift between its pair's two cells' codes
    cap_rise = np.zeros((PHASES, PHASES))
    cap_fall = np.zeros((PHASES, PHASES))
    for pair in range(4):
        total = cap_move[pair] + cap_move[pair + 4]
        for phase in (pair, pair + 4):
            for cell in (pair, pair + 4):
                cap_rise[phase, cell] = rise[phase] / total
                cap_fall[phase, cell] = fall[phase] / total

    # Each buffer's own delay step
    delay_rise = wrap(delayed.rise - base.rise) / delay_move
    delay_fall = wrap(delayed.fall - base.fall) / delay_move
    return LinearPlant(rise=base.rise.copy(), fall=base.fall.copy(), cap_rise=cap_rise,
                       cap_fall=cap_fall, delay_rise=delay_rise, delay_fall=delay_fall,
                       cap_codes=cap.astype(float), delay_codes=delay.astype(float),
                       disagreement=float(max(disagreement)))


# ---------------------------------------------------------------- monitor

def ring_monitor(time, clock, level, start=RING_START, window=RING_WINDOW, skip=RING_SKIP):
    """Ring frequency at dither 0 and the dither step per code, from one clk record.

    The count generator takes the period as growing by the same step for each dither code, so
    the step is a third of the stretch at dither 3.
    """
    try:
        rises = measure.crossings(time, clock, level, "rise")
    except measure.MeasureError as error:
        raise SpacingError(f"ring: {error}") from None
    periods = []
    for code, begin in ((0, start), (3, start + window)):
        inside = rises[(rises >= begin + skip) & (rises < begin + window)]
        if inside.size < 4:
            raise SpacingError(f"ring: {inside.size} rising edges at dither {code}, needs 4")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    periods = np.array(periods)
    step = float((periods[1] / periods[0] - 1.0) / 3)
    if step <= 0:
        raise SpacingError(f"ring: dither does not lengthen the period: {periods}")
    return 1.0 / periods[0], step, periods


# ---------------------------------------------------------------- calibration

def calibrate(plant, monitor, seed, cap_codes=None, delay_codes=None, log=say):
    """Run trim_lms's model from the given codes (reset codes unless given) on counts drawn from
    the plant; return it and every window."""
    trim = TrimLms(cap_codes=cap_codes, delay_codes=delay_codes)
    rng = np.random.default_rng(seed)
    windows = []
    trim.start()
    while trim.busy:
        rise, fall = plant.edges(trim.cap, trim.delay)
        long = trim.window_long
        drawn = sample_counts(rise, fall, trim.window, int(rng.integers(1 << 62)), monitor)
        moved = trim.update(drawn.high, drawn.diff)
        windows.append({
            "long": bool(long),
            "high": [int(v) for v in drawn.high],
            "diff": [int(v) for v in drawn.diff],
            "cap": [int(v) for v in trim.cap],
            "delay": [int(v) for v in trim.delay],
        })
        log(f"{'long' if long else 'short'} window {len(windows)}: {len(moved)} moves, "
            f"cap {trim.cap}, delay {trim.delay}, model spacing error "
            f"{plant.spacing_error_deg(trim.cap, trim.delay):.2f} degree")
    return trim, windows


def prediction_miss(plant, cap_codes, delay_codes, edges):
    """Largest difference between the transistors' positions and the plant's, in degrees."""
    rise, _ = plant.edges(cap_codes, delay_codes)
    return float(np.max(np.abs(wrap(positions(edges.rise) - positions(rise)))))


@dataclass
class Round:
    trim: TrimLms
    plant: LinearPlant
    edges: Edges
    miss: float


def calibrate_rounds(plant, monitor, seed, transistors, linearise, rounds=ROUNDS,
                     limit=MISS_LIMIT, log=say):
    """Calibrate as the silicon loop does, on the transistors at every set of chosen codes.

    After each calibration transistors(name, cap, delay, last) gives the edges at its codes, last
    being set in the final round. Where a position misses the plant's by more than limit,
    linearise(name, cap, delay, edges) gives the plant about those codes and the calibration
    resumes from them, for at most rounds calibrations. A calibration that fails ends the rounds.
    Returns the rounds and the first calibration's windows, which start from reset.
    """
    done = []
    first_windows = None
    cap = delay = None
    for number in range(1, rounds + 1):
        trim, windows = calibrate(plant, monitor, [seed, number], cap, delay, log)
        if first_windows is None:
            first_windows = windows
        log(f"round {number}: calibration {'done' if trim.done else 'failed'} after "
            + ", ".join(f"{count} {kind}" for kind, count in trim.passes.items())
            + f" passes; transistors at cap {trim.cap}, delay {trim.delay}")
        if done and [trim.cap, trim.delay] == [cap, delay]:
            log(f"round {number}: the codes did not move, so the last run stands")
            edges = done[-1].edges
        else:
            edges = transistors(f"round{number}", list(trim.cap), list(trim.delay),
                                number == rounds)
        miss = prediction_miss(plant, trim.cap, trim.delay, edges)
        done.append(Round(trim=trim, plant=plant, edges=edges, miss=miss))
        log(f"round {number}: transistors {edges.spacing_error:.2f} degree, model "
            f"{plant.spacing_error_deg(trim.cap, trim.delay):.2f} degree, positions miss the "
            f"model's by up to {miss:.3f} degree")
        if miss <= limit or not trim.done or number == rounds:
            break
        cap, delay = list(trim.cap), list(trim.delay)
        plant = linearise(f"round{number}", cap, delay, edges)
    return done, first_windows


def write_record(path, corner, seed, trim, windows):
    path = Path(path).resolve()
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    record = {
        "generated": (f"by python -m noatak.spacing --corner {corner} --seed {seed} --record "
                      f"{shown} (the first calibration, from reset); rerun that command to renew "
                      "it, do not edit it by hand"),
        "corner": corner,
        "seed": seed,
        "windows": windows,
        "done": bool(trim.done),
        "failed": bool(trim.failed),
        "pair_saturated": [bool(v) for v in trim.pair_saturated],
        "delay_saturated": [bool(v) for v in trim.delay_saturated],
    }
    path.write_text(json.dumps(record, indent=1) + "\n")


def read_record(path):
    """Read a recorded counts sequence, refusing a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"no recorded counts at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SpacingError(f"{path}: {error}") from None
    windows = record.get("windows") if isinstance(record, dict) else None
    if not windows or not isinstance(windows, list):
        raise SpacingError(f"{path} holds no windows")
    for index, window in enumerate(windows):
        if not isinstance(window, dict):
            raise SpacingError(f"{path}: window {index} is not a record")
        for key, top in (("high", 1 << 23), ("diff", 1 << 23), ("cap", CAP_MAX + 1),
                         ("delay", DELAY_MAX + 1)):
            values = window.get(key)
            if (not isinstance(values, list) or len(values) != PHASES
                    or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v < top
                               for v in values)):
                raise SpacingError(f"{path}: window {index} has a garbled {key}: {values!r}")
        if not isinstance(window.get("long"), bool):
            raise SpacingError(f"{path}: window {index} lacks its window length")
    for key in ("done", "failed"):
        if not isinstance(record.get(key), bool):
            raise SpacingError(f"{path} does not say whether the calibration {key}")
    for key, length in (("pair_saturated", 4), ("delay_saturated", PHASES)):
        flags = record.get(key)
        if (not isinstance(flags, list) or len(flags) != length
                or not all(isinstance(v, bool) for v in flags)):
            raise SpacingError(f"{path} has a garbled {key}: {flags!r}")
    return record


# ---------------------------------------------------------------- bench

def setup_from(args):
    corner = args.corner
    header = os.environ.get("SIGNOFF_HEADER")
    seed = args.seed
    if seed is None and os.environ.get("SIGNOFF_SEED"):
        seed = int(os.environ["SIGNOFF_SEED"])
    if seed is None:
        if not header:
            raise SpacingError("a hand run needs --seed, the mismatch sample to build")
        seed = 0
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or ROOT / "build" / "spacing" / f"{corner}_seed{seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Write the header signoff would write for this sample when run by hand
    if header:
        header = Path(header)
    else:
        header = folder / "header.spice"
        spice.write_header(header, corner, mismatch=True)
        with header.open("a") as stream:
            stream.write(f".option seed={seed}\n")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        netlist = Path(netlist)
    else:
        netlist = folder / "cells.spice"
        spice.write_netlist(netlist, CELLS)
    for path in (header, netlist):
        if not path.is_file():
            raise SpacingError(f"missing {path}")
    vdd = float(os.environ.get("SIGNOFF_VDD") or CORNERS[corner]["vdd"])
    process = os.environ.get("SIGNOFF_PROCESS") or CORNERS[corner]["process"]
    if process not in SETTLE_CYCLES:
        raise SpacingError(f"no settling time for process {process!r}")
    return Setup(corner=corner, process=process, vdd=vdd, seed=seed, folder=folder, header=header,
                 netlist=netlist)


def run_bench(setup, jobs=2, record=None):
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        return bench_runs(setup, pool, record)
    finally:
        # Drop the queued runs when one fails, so a broken sample stops early
        pool.shutdown(cancel_futures=True)


def bench_runs(setup, pool, record):
    settle = SETTLE_CYCLES[setup.process]
    step = STEPS[setup.process]
    cycles = CYCLES
    say(f"phase path runs hold their first codes for {settle} cycles ({settle * PERIOD * 1e9:.2f} "
        f"ns) while the buffers' coupled stages settle, or {RESUME_CYCLES} cycles in a round that "
        f"runs on from the run before with its capacitor codes kept; delay codes changed within a "
        f"run are read {GUARD_CYCLES} cycles after, {cycles} cycles a reading, "
        f"{PERIOD / step:.0f} steps a cycle")

    # Oscillator at the corner, then the ring and the samplers beside the phase path runs
    say(f"tank, ring and sampler decks at {setup.corner}, sample seed {setup.seed}")
    tank, _ = run_deck(setup, "tank", "spacing_tank", {"band": TANK_BAND, "vtune": TANK_VCTRL})
    for name in ("tank_pp_v", "tank_cm_v", "tank_ghz"):
        if name not in tank or not math.isfinite(tank[name]):
            raise SpacingError(f"the tank deck printed no {name}")
    say(f"tank {tank['tank_pp_v']:.3f} V peak to peak around {tank['tank_cm_v']:.3f} V at "
        f"{tank['tank_ghz']:.3f} GHz, {TANK_OHM} Ohm a side")
    ring_job = pool.submit(run_deck, setup, "ring", "spacing_ring",
                           {"ring_start": RING_START, "ring_window": RING_WINDOW})
    sampler_job = pool.submit(sampler_delays, setup)

    # Every node at mid codes, the guess for each run from the operating point
    seeds = corner_seeds(setup, phase_params(tank, [mid_codes()], [settle], cycles=cycles))

    runs = []
    last = {}

    def phases(name, segments, resume=False, first=None):
        """Run a list of (capacitor codes, delay codes), from the operating point or on from the
        last run's end; return each segment's edges and the run's end state."""
        first = first or (RESUME_CYCLES if resume else settle)
        say(f"transistor run {name}" + (" (resumed)" if resume else "") + ": "
            + "; ".join(f"cap {list(cap)}, delay {list(delay)}" for cap, delay in segments))
        settles = settles_for(segments, first)
        at = last["at"] if resume else 0.0
        params = phase_params(tank, segments, settles, at, cycles, step)
        reads, _, stop = schedule(settles, cycles)
        _, folder = run_deck(setup, name, "phase_path", params,
                             last["state"] if resume else None, None if resume else seeds)
        found = read_phases(folder, [cycle * PERIOD for cycle in reads], cycles)
        end = {"state": saved_state(folder), "at": at + stop * PERIOD,
               "cap": list(segments[-1][0])}
        for index, edges in enumerate(found):
            say(f"run {name} segment {index + 1}: spacing error {edges.spacing_error:.2f} degree, "
                f"duty {edges.duty_pct.min():.2f} to {edges.duty_pct.max():.2f}%, drift "
                f"{edges.drift:.3f} degree")
            if edges.drift > DRIFT_LIMIT:
                raise SpacingError(f"run {name} segment {index + 1} has not settled: a phase "
                                   f"moves {edges.drift:.2f} degree over the cycles read")
        runs.append(name)
        return found, end

    def transistors(name, cap, delay, last_round):
        # A capacitor code moved on the running plant needs the whole settling time again
        first = RESUME_CYCLES if last["cap"] == list(cap) else settle
        (edges,), end = phases(name, [(cap, delay)], True, first)
        last.update(end)
        return edges

    def linearise(name, cap, delay, edges):
        say(f"{name}: the plant about these codes takes the transistors' edges there and keeps "
            "the steps read about mid codes")
        return plant.rebased(cap, delay, edges)

    # Mid codes with every delay code moved after, and every capacitor code moved in a run beside
    mid = mid_codes()
    capped_codes, delayed_codes = linearising_codes(*mid)
    capped_job = pool.submit(phases, "mid_capacitors", [capped_codes])
    (base, delayed), end = phases("mid", [mid, delayed_codes])
    last.update(end)
    (capped,), _ = capped_job.result()
    _, ring_folder = ring_job.result()
    ring = read_vectors(ring_folder / "ring.raw", ["v(clk)", "v(vdd)"])
    ring_hz, dither_step, periods = ring_monitor(ring["time"], ring["v(clk)"], supply(ring) / 2)
    say(f"ring {ring_hz / 1e6:.3f} MHz, dither step {100 * dither_step:.3f}% a code "
        f"(periods {periods[0] * 1e9:.4f} and {periods[1] * 1e9:.4f} ns at dither 0 and 3)")
    plant = linear_plant(base, [capped, delayed], *mid)
    report_plant(plant)
    rise_delay, fall_delay = sampler_job.result()

    # Calibrate on counts from the monitor's model, then on the transistors at the chosen codes.
    # A sampler that takes data up to 40 ps after the clock sees the edge 40 ps early, so the
    # Monitor's delays are the sampler's offsets as they are.
    monitor = Monitor(ring_hz=ring_hz, dither_step=dither_step, rise_delay_ps=rise_delay,
                      fall_delay_ps=fall_delay)
    rounds, windows = calibrate_rounds(plant, monitor, setup.seed, transistors, linearise)
    if record:
        write_record(record, setup.corner, setup.seed, rounds[0].trim, windows)
        say(f"recorded the first calibration's {len(windows)} windows in {record}")
    last = rounds[-1]
    trimmed = last.edges
    passes = {}
    for each in rounds:
        for kind, count in each.trim.passes.items():
            passes[kind] = passes.get(kind, 0) + count
    say(f"{len(rounds)} calibration rounds, {len(runs)} phase path runs: {', '.join(runs)}")

    figures = {
        "untrimmed_error_deg": base.spacing_error,
        "duty_min_pct": float(base.duty_pct.min()),
        "duty_max_pct": float(base.duty_pct.max()),
        "trimmed_error_deg": trimmed.spacing_error,
        "trimmed_fall_error_deg": trimmed.fall_spacing_error,
        "trimmed_duty_min_pct": float(trimmed.duty_pct.min()),
        "trimmed_duty_max_pct": float(trimmed.duty_pct.max()),
        "model_trimmed_error_deg": last.plant.spacing_error_deg(last.trim.cap, last.trim.delay),
        "prediction_miss_deg": last.miss,
        "calibration_rounds": len(rounds),
        "calibration_done": int(last.trim.done),
    }
    figures.update({f"calibration_{kind}_passes": count for kind, count in passes.items()})
    figures["phase_path_runs"] = len(runs)
    return figures


def report_plant(plant):
    say("capacitor steps on the rising edges of phases 0 to 3 (degree a code of either cell of "
        "the pair): " + ", ".join(f"{plant.cap_rise[p, p]:.3f}" for p in range(4))
        + f"; readings that must agree differ by up to {plant.disagreement:.2f} degree")
    say("delay steps on the rising edges (degree a code): "
        + ", ".join(f"{v:.3f}" for v in plant.delay_rise))
    say("delay steps on the falling edges (degree a code): "
        + ", ".join(f"{v:.3f}" for v in plant.delay_fall))
    early = [k for k in range(PHASES) if plant.delay_rise[k] <= 0]
    if early:
        say(f"buffers {early} move their rising edge earlier for a higher delay code, so the "
            "calibration will drive their codes to a rail")


def sampler_delays(setup):
    """Decision offsets of the sample's eight samplers, in ps, each sampler its own draw on its
    own buffer, each in a deck of its own."""
    rise, fall = sampler.lane_offsets(setup.header, setup.netlist, setup.folder / "samplers",
                                      setup.vdd)
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.shape != (PHASES,) or fall.shape != (PHASES,) or not (
            np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise SpacingError(f"the samplers gave no offsets: {rise}, {fall}")
    say("sampler offsets on rising data " + ", ".join(f"{v:.2f}" for v in rise)
        + " ps, on falling data " + ", ".join(f"{v:.2f}" for v in fall) + " ps")
    return rise, fall


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="phase spacing under mismatch, calibrated by the model's trim_lms")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, help="mismatch sample of a hand run, as signoff's")
    parser.add_argument("--folder", help="run folder of a hand run")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--record", help="write the first calibration's windows to this JSON file "
                        "(tests/cases/spacing_counts_tt_seed1.json is made this way)")
    args = parser.parse_args(argv)

    clock = time.process_time()
    try:
        setup = setup_from(args)
        say(f"run folder {setup.folder}")
        figures = run_bench(setup, args.jobs, args.record)
    except (SpacingError, measure.MeasureError, ValueError, RuntimeError) as error:
        print(f"spacing: cannot finish: {error}", file=sys.stderr, flush=True)
        return 2
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"CPU {children.ru_utime + children.ru_stime:.0f} s in ngspice and "
        f"{time.process_time() - clock:.0f} s in Python")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    if not figures["calibration_done"]:
        print("spacing: calibration did not report done", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
