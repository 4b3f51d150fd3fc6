"""Phase spacing bench."""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice
from .calibration import CAP_RESET, OFFSET_RESET, TrimLms
from .corners import CORNERS
from .counts import PHASES, Monitor, sample_counts
from .spice import ROOT

CELLS = ["vco", "div2", "div16", "interpolator", "buffer", "ring", "sampler"]
PHASE_HZ = 1.6e9
TANK_HZ = 2 * PHASE_HZ
PERIOD = 1 / PHASE_HZ

# Transistor runs: 50 steps a phase cycle, cycles for the buffers' coupled stages to settle, then
# four cycles measured and one more for the last falling edges. The slow process settles later.
# A phase that moves more than DRIFT_LIMIT over the measured cycles fails the run.
STEP = PERIOD / 50
SETTLE_CYCLES = {"tt": 14, "ss": 20, "ff": 14}
CYCLES = 4
DRIFT_LIMIT = 0.3

# Code moves of the two runs that linearise the plant
CAP_MOVE = 2
OFFSET_MOVE = 4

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

# Sampler deck: two clock edges a test, a coarse sweep over every corner and a fine one.
# Offsets are clock less data at the decision, so a negative one takes data after the clock.
SAMPLER_CLOCK = 1.6e-9
SAMPLER_CLOCK_EDGE = 80e-12
SAMPLER_STEP = 20e-12
COARSE_SWEEP = np.arange(-120.0, 41.0, 8.0)
FINE_SWEEP = np.arange(-4.5, 4.55, 0.5)


class SpacingError(RuntimeError):
    """A run or a waveform that cannot give a figure."""


def say(text):
    print(f"spacing: {text}", flush=True)


# ---------------------------------------------------------------- decks

def tank_deck():
    """The oscillator at the vco bench's point (band 8, 0.6 V, its divider load)."""
    bits = [(TANK_BAND >> k) & 1 for k in range(4)]
    lines = [
        "oscillator swing and common mode at band 8 and 0.6 V",
        ".options method=trap",
        "vsup vdd 0 dc {vdd}",
        "iref vdd ibias dc 50u",
        f"vtune vctrl 0 dc {TANK_VCTRL}",
    ]
    lines += [f"vb{k} band{k} 0 dc {{{'vdd' if bit else 0}}}" for k, bit in enumerate(bits)]
    lines += [
        "xvco outp outn vctrl band0 band1 band2 band3 ibias vdd 0 ct vco",
        "xcoil outp outn ct coil",
        "xloadp outp 0 cap_cmim w=5.77u l=5.77u",
        "xloadn outn 0 cap_cmim w=5.77u l=5.77u",
        ".ic v(outp)=1.01 v(outn)=0.99",
        ".control",
        "tran 6.25p 12n 0 6.25p",
        "let cm = (v(outp) + v(outn))/2",
        "meas tran swing pp v(outp) from=6n to=12n > /dev/null",
        "meas tran level avg cm from=6n to=12n > /dev/null",
        "let vd = v(outp) - v(outn)",
        "meas tran tper trig vd val=0 td=6n rise=1 targ vd val=0 td=6n rise=13 > /dev/null",
        "let f = 12/tper/1e9",
        'echo "tank_pp_v = $&swing"',
        'echo "tank_cm_v = $&level"',
        'echo "tank_ghz = $&f"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phase_deck(tank_pp, tank_cm, cap_codes, offset_codes, stop, start, vdd):
    """DIV2, interpolator and eight buffers into 50 fF, at one set of trim codes."""
    amplitude = tank_pp / 2
    core = 0.816 * vdd
    ramp = "(time < 1n ? 0.5*(1-cos(pi*time/1n)) : 1)"
    trims = " ".join(f"c{k}b{b}" for k in range(PHASES) for b in range(4))
    lines = [
        "div2, interpolator and eight buffers driven from the tank",
        ".options method=trap",
        "",
        "* 1 TOhm from every node to ground lets the operating point converge for every code and",
        "* sample at ff_cold, and draws 1 pA a volt.",
        ".options rshunt=1e12",
        "vsup vdd 0 {vdd}",
        "vaux vdda 0 {vdd}",
        "ibias2 vdda ibias2 dc 50u",
        "ibias16 vdda ibias16 dc 50u",
        "",
        f"* tank at {tank_pp:.4f} V peak to peak around {tank_cm:.4f} V, behind its loss resistance",
        "* The swing ramps in over 1 ns and DIV2 starts balanced, so the quadrature lines keep their",
        "* mean and the interpolator outputs (14 MHz bias corner) start settled.",
        f"btp tp 0 v = {tank_cm:.6f} + {amplitude:.6f}*{ramp}*sin(2*pi*{TANK_HZ:g}*time)",
        f"btn tn 0 v = {tank_cm:.6f} - {amplitude:.6f}*{ramp}*sin(2*pi*{TANK_HZ:g}*time)",
        f"rtp tp inp {TANK_OHM}",
        f"rtn tn inn {TANK_OHM}",
        "xdiv2 inp inn ip in qp qn ibias2 vdd 0 div2",
        "",
        "* Hold DIV2's latches balanced for the operating point, which fails for some codes with",
        "* the latches free or only guessed. Released balanced, DIV2 starts from its mismatch.",
        f".ic v(xdiv2.coreip)={core:.3f} v(xdiv2.corein)={core:.3f} v(xdiv2.coreqp)={core:.3f} "
        f"v(xdiv2.coreqn)={core:.3f}",
        "",
        "* DIV16 loads I as in the loop, against the Q dummy inside DIV2. Its prescaler's balanced",
        "* outputs are guessed, without which the operating point fails for some samples at ff_cold.",
        "xdiv16 ip in 0 fb tap200 ibias16 vdda 0 div16",
        f".nodeset v(xdiv16.p800)={0.816 * vdd:.3f} v(xdiv16.n800)={0.816 * vdd:.3f}",
        "cfb fb 0 10f",
        "ctap tap200 0 10f",
        "",
        "xint ip in qp qn " + trims + " " + " ".join(f"op{k}" for k in range(PHASES)) + " "
        + " ".join(f"on{k}" for k in range(PHASES)) + " vdd 0 interpolator",
        "",
        "* capacitor codes, bit b of cell k on c<k>b<b>",
    ]
    for k, code in enumerate(cap_codes):
        lines += [f"vc{k}b{b} c{k}b{b} 0 {{{'vdd' if (code >> b) & 1 else 0}}}" for b in range(4)]
    lines += ["", "* offset codes and buffers, each into 50 fF"]
    for k, code in enumerate(offset_codes):
        lines += [f"vd{k}b{b} d{k}b{b} 0 {{{'vdd' if (code >> b) & 1 else 0}}}" for b in range(5)]
        lines.append(f"xbuf{k} op{k} on{k} o{k} " + " ".join(f"d{k}b{b}" for b in range(5))
                     + " vdd 0 buffer")
        lines.append(f"xload{k} o{k} 0 cap_cmim w=5.72u l=5.72u")
    lines += [
        "",
        ".control",
        "set filetype=binary",
        f"tran {STEP:.4g} {stop:.6g} {start:.6g} {STEP:.4g}",
        "write phases.raw " + " ".join(f"v(o{k})" for k in range(PHASES)) + " v(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_deck():
    """The ring at dither 0, then at dither 3, clk loaded as in the ring bench."""
    w = RING_WINDOW
    t = RING_START + w
    lines = [
        "ring period at dither 0 and 3",
        ".options method=trap",
        "vsup vdd 0 {vdd}",
        "ven en 0 pwl(0 0 1n 0 1.1n {vdd})",
        f"vd0 dither0 0 pwl(0 0 {t:g} 0 {t + 0.1e-9:g} {{vdd}})",
        f"vd1 dither1 0 pwl(0 0 {t:g} 0 {t + 0.1e-9:g} {{vdd}})",
        "xdut en dither0 dither1 clk vdd 0 ring",
        "xcclk clk 0 cap_cmim w=9.6u l=9.6u",
        ".control",
        "set filetype=binary",
        f"tran 10p {RING_START + 2 * w:g} 0 50p",
        "write ring.raw v(clk) v(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sampler_tests(sweep):
    """Rising and falling tests in turn, one pair for each offset of the sweep (ps)."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 1 or sweep.size < 2 or not np.all(np.isfinite(sweep)):
        raise SpacingError(f"a sampler sweep needs two or more offsets, got {sweep}")
    return [(edge, float(x)) for x in sweep for edge in (1, 0)]


def sampler_deck(tests):
    """The sampler bench's fixture with a clock edge before each test that reads steady data.

    Test m moves the data x ps ahead of clock edge 2m + 1. Edge 2m, with the data still for a
    whole clock period, sets q to the old level, so a decision that does not take the new data
    reads old whatever the test before it read.
    """
    first = 2e-9
    ramp = SAMPLER_CLOCK_EDGE
    clock = ["0 0"]
    for edge in range(2 * len(tests)):
        t = first + edge * SAMPLER_CLOCK
        clock.append(f"{t - ramp / 2:.6e} 0 {t + ramp / 2:.6e} {{vdd}}")
        clock.append(f"{t + SAMPLER_CLOCK / 2 - ramp / 2:.6e} {{vdd}} "
                     f"{t + SAMPLER_CLOCK / 2 + ramp / 2:.6e} 0")
    data = ["0 0"]
    level = 0
    for m, (edge, x) in enumerate(tests):
        if edge == level:
            raise SpacingError(f"sampler test {m} repeats a level")
        centre = test_clock(first, m) - x * 1e-12
        low, high = ("0", "{vdd}") if edge else ("{vdd}", "0")
        data.append(f"{centre - 12.5e-12:.6e} {low} {centre + 12.5e-12:.6e} {high}")
        level = edge
    stop = first + 2 * len(tests) * SAMPLER_CLOCK
    lines = [
        "sampler decision offsets",
        ".options method=trap",
        "vsup vdd 0 {vdd}",
        "",
        "* data with 25 ps edges and the clock with 80 ps edges, each through 100 Ohm",
        "vdata ds 0 pwl(" + " ".join(data) + ")",
        "rdata ds d 100",
        "xcwd d 0 cparasitic c=5f",
        "vclock cs 0 pwl(" + " ".join(clock) + ")",
        "rclock cs clk 100",
        "",
        "* device under test, q loaded by a flop input and its wire",
        "xdut d clk q vdd 0 sampler",
        "xcq q 0 cap_cmim w=3u l=3u",
        ".control",
        "set filetype=binary",
        f"tran 5p {stop:.6e} 0 {SAMPLER_STEP:.3g}",
        "write sampler.raw v(clk) v(d) v(q) v(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", first


def test_clock(first, test):
    return first + (2 * test + 1) * SAMPLER_CLOCK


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


def run_text(setup, name, text):
    """Run one deck in its own folder under the run; return its printed figures and folder."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(spice.compose(text, setup.header, setup.netlist))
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
    def duty_pct(self):
        return 100.0 * (self.fall - self.rise) / 360.0


def phase_edges(time, waves, level, start, cycles, period=PERIOD):
    """Mean edges of eight phases over whole cycles from start.

    Positions are taken from start, then set within 180 degrees of 45 k plus their common
    offset, so phase k+1 follows phase k. Edge spacing must stay within 5% of the period.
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
        spread[k] = 360.0 * np.ptp(offsets) / period

    # Order the phases around the circle
    offset = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(rise - 45.0 * np.arange(PHASES))))))
    wrapped = np.mod(rise - 45.0 * np.arange(PHASES) - offset + 180.0, 360.0) - 180.0
    rise = 45.0 * np.arange(PHASES) + offset + wrapped
    return Edges(rise=rise, fall=rise + high, drift=float(np.max(spread)))


def read_phases(folder, start):
    names = [f"v(o{k})" for k in range(PHASES)]
    data = read_vectors(folder / "phases.raw", names + ["v(vdd)"])
    level = supply(data)
    waves = [data[name] for name in names]
    return phase_edges(data["time"], waves, level / 2, start, CYCLES)


# ---------------------------------------------------------------- plant

@dataclass
class LinearPlant:
    """Edges at mid codes plus each code's effect per code, in degrees.

    cap_rise[k, c] moves phase k's rising edge for each capacitor code of cell c above 8, and
    cap_fall its falling edge. disagreement is the largest difference between the two moved runs'
    readings of one crossing. offset_rise[k] and offset_fall[k] do the same for buffer k's offset
    code above 16.
    """

    rise: np.ndarray
    fall: np.ndarray
    cap_rise: np.ndarray
    cap_fall: np.ndarray
    offset_rise: np.ndarray
    offset_fall: np.ndarray
    disagreement: float = 0.0

    def edges(self, cap_codes, offset_codes):
        cap = np.asarray(cap_codes, dtype=float) - CAP_RESET
        offset = np.asarray(offset_codes, dtype=float) - OFFSET_RESET
        if cap.shape != (PHASES,) or offset.shape != (PHASES,):
            raise SpacingError("eight capacitor codes and eight offset codes are needed")
        rise = self.rise + self.cap_rise @ cap + self.offset_rise * offset
        fall = self.fall + self.cap_fall @ cap + self.offset_fall * offset
        return rise, fall

    def spacing_error_deg(self, cap_codes, offset_codes):
        rise, _ = self.edges(cap_codes, offset_codes)
        return float(np.max(np.abs(np.mod(np.roll(rise, -1) - rise, 360.0) - 45.0)))


def moved_codes(half):
    """Codes of the run that moves every capacitor code and the offset codes of buffers 4 half
    to 4 half + 3."""
    buffers = range(4 * half, 4 * half + 4)
    cap = [CAP_RESET + CAP_MOVE] * PHASES
    offset = [OFFSET_RESET + (OFFSET_MOVE if k in buffers else 0) for k in range(PHASES)]
    return cap, offset


def pair_crossings(base, run, half):
    """Shifts of each pair's rising and falling crossing, read on the phase whose offset code the
    run keeps: buffer k rises on the rising crossing of op[k] - op[k+4] and buffer k+4 falls on it."""
    rise = wrap(run.rise - base.rise)
    fall = wrap(run.fall - base.fall)
    if half == 0:
        return fall[4:], rise[4:]
    return rise[:4], fall[:4]


def linear_plant(base, low, high, cap_move=CAP_MOVE, offset_move=OFFSET_MOVE):
    """Linearise the transistor plant from mid codes and the runs of moved_codes(0) and (1).

    Every capacitor code moves in both runs, and each pair's two cells move together, so the
    quadrature lines stay balanced and a pair's crossings move by the cells' own effect alone.
    Half of that is taken for each cell. A single code moved on its own also unbalances a
    quadrature line through DIV2's output resistance and moves the other pairs a little. The
    coarse step moves a pair's two codes in turn, so that effect stays within one code and is
    left out. The phases whose offset code a run keeps give the crossings, and the rest of a
    moved buffer's edges is its offset code's own effect.
    """
    for name, run in (("mid-code", base), ("first moved", low), ("second moved", high)):
        if not isinstance(run, Edges):
            raise SpacingError(f"the {name} run gave no edges")
        for values in (run.rise, run.fall):
            if np.shape(values) != (PHASES,) or not np.all(np.isfinite(values)):
                raise SpacingError(f"the {name} run's edges are garbled: {values}")
    crossings = [pair_crossings(base, run, half) for half, run in enumerate((low, high))]
    up = (crossings[0][0] + crossings[1][0]) / 2
    down = (crossings[0][1] + crossings[1][1]) / 2

    cap_rise = np.zeros((PHASES, PHASES))
    cap_fall = np.zeros((PHASES, PHASES))
    for pair in range(4):
        for cell in (pair, pair + 4):
            cap_rise[pair, cell] = cap_fall[pair + 4, cell] = up[pair] / (2 * cap_move)
            cap_fall[pair, cell] = cap_rise[pair + 4, cell] = down[pair] / (2 * cap_move)

    offset_rise = np.zeros(PHASES)
    offset_fall = np.zeros(PHASES)
    for half, run in enumerate((low, high)):
        rise = wrap(run.rise - base.rise)
        fall = wrap(run.fall - base.fall)
        run_up, run_down = crossings[half]
        for pair in range(4):
            k = pair + 4 * half
            on_rise, on_fall = (run_up, run_down) if half == 0 else (run_down, run_up)
            offset_rise[k] = (rise[k] - on_rise[pair]) / offset_move
            offset_fall[k] = (fall[k] - on_fall[pair]) / offset_move
    disagreement = np.concatenate([crossings[0][0] - crossings[1][0],
                                   crossings[0][1] - crossings[1][1]])
    return LinearPlant(rise=base.rise.copy(), fall=base.fall.copy(), cap_rise=cap_rise,
                       cap_fall=cap_fall, offset_rise=offset_rise, offset_fall=offset_fall,
                       disagreement=float(np.max(np.abs(disagreement))))


def wrap(degrees):
    return np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0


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


def sampler_offsets(time, clock, data, output, level, tests, first):
    """Decision offsets (rising, falling) in ps: clock less data where the reads change.

    Each test reads q just before the next clock edge, since the SR latch holds it while the
    StrongARM resets. Sorted by offset, the reads must start at the old level and end at the new
    one, and at most two may be unresolved. The decision lies one step per old read above the
    lowest offset, less half a step, which is the midpoint for clean reads and the mean crossing
    where reads flip near the decision.
    """
    try:
        edges = measure.crossings(time, clock, level, "rise")
        data_edges = np.sort(np.concatenate([measure.crossings(time, data, level, "rise"),
                                             measure.crossings(time, data, level, "fall")]))
    except measure.MeasureError as error:
        raise SpacingError(f"sampler: {error}") from None
    if edges.size < 2 * len(tests) or data_edges.size < len(tests):
        raise SpacingError(f"sampler: {edges.size} clock and {data_edges.size} data edges for "
                           f"{len(tests)} tests")
    found = {}
    for kind in (1, 0):
        x, read = [], []
        unresolved = 0
        for m, (edge, _) in enumerate(tests):
            if edge != kind:
                continue
            tick = edges[np.argmin(np.abs(edges - test_clock(first, m)))]
            change = data_edges[np.argmin(np.abs(data_edges - tick))]
            x.append((tick - change) * 1e12)
            q = np.interp(tick + 0.9 * SAMPLER_CLOCK, time, output)
            unresolved += abs(q - level) < 0.8 * level
            read.append(int(q > level) == edge)
        name = "rising" if kind else "falling"
        if unresolved > 2:
            raise SpacingError(f"sampler: {unresolved} reads on {name} data unresolved at the "
                               "next clock")
        order = np.argsort(x)
        x = np.array(x)[order]
        read = np.array(read)[order]
        if read[0] or not read[-1]:
            raise SpacingError(f"sampler: the sweep of {x[0]:.1f} to {x[-1]:.1f} ps does not "
                               f"cover its decision on {name} data")
        step = float(np.median(np.diff(x)))
        found[kind] = float(x[0] + step * np.count_nonzero(~read) - step / 2)
    return found[1], found[0]


def sampler_run(setup, name, sweep):
    tests = sampler_tests(sweep)
    text, first = sampler_deck(tests)
    _, folder = run_text(setup, name, text)
    data = read_vectors(folder / "sampler.raw", ["v(clk)", "v(d)", "v(q)", "v(vdd)"])
    return sampler_offsets(data["time"], data["v(clk)"], data["v(d)"], data["v(q)"],
                           supply(data) / 2, tests, first)


def measure_sampler(setup):
    """Rising and falling offsets, from a coarse sweep and a fine one about each of them.

    The fine sweep runs the rising and falling tests in one deck, so each polarity's tests are
    placed about its own coarse offset.
    """
    rise, fall = sampler_run(setup, "sampler_coarse", COARSE_SWEEP)
    tests = [(edge, float(centre + x)) for x in FINE_SWEEP
             for edge, centre in ((1, rise), (0, fall))]
    text, first = sampler_deck(tests)
    _, folder = run_text(setup, "sampler_fine", text)
    data = read_vectors(folder / "sampler.raw", ["v(clk)", "v(d)", "v(q)", "v(vdd)"])
    return sampler_offsets(data["time"], data["v(clk)"], data["v(d)"], data["v(q)"],
                           supply(data) / 2, tests, first)


# ---------------------------------------------------------------- calibration

def calibrate(plant, monitor, seed, log=say):
    """Run trim_lms's model on counts drawn from the plant; return it and every window."""
    trim = TrimLms()
    rng = np.random.default_rng(seed)
    windows = []
    trim.start()
    while trim.busy:
        rise, fall = plant.edges(trim.cap, trim.offset)
        long = trim.window_long
        drawn = sample_counts(rise, fall, trim.window, int(rng.integers(1 << 62)), monitor)
        moved = trim.update(drawn.high, drawn.diff)
        windows.append({
            "long": bool(long),
            "high": [int(v) for v in drawn.high],
            "diff": [int(v) for v in drawn.diff],
            "cap": list(trim.cap),
            "offset": list(trim.offset),
        })
        log(f"{'fine' if long else 'coarse'} window {len(windows)}: {len(moved)} moves, "
            f"cap {trim.cap}, offset {trim.offset}, model spacing error "
            f"{plant.spacing_error_deg(trim.cap, trim.offset):.2f} degree")
    return trim, windows


def write_record(path, corner, seed, trim, windows):
    record = {
        "generated": (f"by python -m noatak.spacing --corner {corner} --seed {seed} --record; "
                      "rerun that command to renew it, do not edit it by hand"),
        "corner": corner,
        "seed": seed,
        "windows": windows,
        "done": bool(trim.done),
        "failed": bool(trim.failed),
        "pair_saturated": [bool(v) for v in trim.pair_saturated],
        "offset_saturated": [bool(v) for v in trim.offset_saturated],
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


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
        for key, length, top in (("high", PHASES, 1 << 23), ("diff", PHASES, 1 << 23),
                                 ("cap", PHASES, 16), ("offset", PHASES, 32)):
            values = window.get(key)
            if (not isinstance(values, list) or len(values) != length
                    or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v < top
                               for v in values)):
                raise SpacingError(f"{path}: window {index} has a garbled {key}: {values!r}")
        if not isinstance(window.get("long"), bool):
            raise SpacingError(f"{path}: window {index} lacks its window length")
    if not isinstance(record.get("done"), bool):
        raise SpacingError(f"{path} does not say whether the calibration finished")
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
    return Setup(corner=corner, process=process, vdd=vdd, seed=seed, folder=folder, header=header, netlist=netlist)


def run_bench(setup, jobs=2, record=None):
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        return bench_runs(setup, pool, record)
    finally:
        # Drop the queued runs when one fails, so a broken sample stops early
        pool.shutdown(cancel_futures=True)


def bench_runs(setup, pool, record):
    start = SETTLE_CYCLES[setup.process] * PERIOD
    stop = start + (CYCLES + 1.5) * PERIOD

    # Oscillator and ring at the corner
    say(f"tank and ring decks at {setup.corner}, sample seed {setup.seed}")
    tank_job = pool.submit(run_text, setup, "tank", tank_deck())
    ring_job = pool.submit(run_text, setup, "ring", ring_deck())
    tank, _ = tank_job.result()
    for name in ("tank_pp_v", "tank_cm_v", "tank_ghz"):
        if name not in tank or not math.isfinite(tank[name]):
            raise SpacingError(f"the tank deck printed no {name}")
    say(f"tank {tank['tank_pp_v']:.3f} V peak to peak around {tank['tank_cm_v']:.3f} V at "
        f"{tank['tank_ghz']:.3f} GHz, {TANK_OHM} Ohm a side")

    def phases(name, cap, offset):
        say(f"transistor run {name}: cap {cap}, offset {offset}")
        _, folder = run_text(setup, name, phase_deck(tank["tank_pp_v"], tank["tank_cm_v"], cap,
                                                     offset, stop, start - PERIOD, setup.vdd))
        edges = read_phases(folder, start)
        say(f"run {name}: spacing error {edges.spacing_error:.2f} degree, duty "
            f"{edges.duty_pct.min():.2f} to {edges.duty_pct.max():.2f}%, cycle-to-cycle drift "
            f"{edges.drift:.3f} degree")
        if edges.drift > DRIFT_LIMIT:
            raise SpacingError(f"run {name} has not settled: a phase moves {edges.drift:.2f} "
                               f"degree over the measured cycles")
        return edges

    # Mid codes, the two runs that linearise the plant, and the sampler
    mid = ([CAP_RESET] * PHASES, [OFFSET_RESET] * PHASES)
    base_job = pool.submit(phases, "mid", *mid)
    low_job = pool.submit(phases, "moved_low", *moved_codes(0))
    sampler_job = pool.submit(measure_sampler, setup)
    high_job = pool.submit(phases, "moved_high", *moved_codes(1))
    _, ring_folder = ring_job.result()
    ring = read_vectors(ring_folder / "ring.raw", ["v(clk)", "v(vdd)"])
    ring_hz, dither_step, periods = ring_monitor(ring["time"], ring["v(clk)"], supply(ring) / 2)
    say(f"ring {ring_hz / 1e6:.3f} MHz, dither step {100 * dither_step:.3f}% a code "
        f"(periods {periods[0] * 1e9:.4f} and {periods[1] * 1e9:.4f} ns at dither 0 and 3)")
    base = base_job.result()
    low = low_job.result()
    rise_delay, fall_delay = sampler_job.result()
    say(f"sampler decision offsets {rise_delay:.2f} ps on rising and {fall_delay:.2f} ps on "
        "falling data")
    high = high_job.result()

    # Linearised plant
    plant = linear_plant(base, low, high)
    say("capacitor steps of pairs 0 to 3 on their rising crossing (degree a code of either "
        "cell): " + ", ".join(f"{plant.cap_rise[p, p]:.3f}" for p in range(4))
        + f"; the two runs read the crossings within {plant.disagreement:.2f} degree")
    say("offset steps on the rising edges (degree a code): "
        + ", ".join(f"{v:.3f}" for v in plant.offset_rise))

    # Calibrate on counts from the monitor's model.
    # A sampler that takes data up to 40 ps after the clock sees the edge 40 ps early, so the
    # Monitor's delays are the deck's offsets as they are. The eight samplers share this one's,
    # and their mismatch is left to the monitor bench.
    monitor = Monitor(ring_hz=ring_hz, dither_step=dither_step, rise_delay_ps=rise_delay,
                      fall_delay_ps=fall_delay)
    trim, windows = calibrate(plant, monitor, setup.seed)
    if record:
        write_record(record, setup.corner, setup.seed, trim, windows)
        say(f"recorded {len(windows)} windows in {record}")
    say(f"calibration {'done' if trim.done else 'failed'} after {trim.passes['coarse']} coarse "
        f"and {trim.passes['fine']} fine passes")

    # Transistors at the chosen codes
    trimmed = pool.submit(phases, "trimmed", list(trim.cap), list(trim.offset)).result()
    return {
        "untrimmed_error_deg": base.spacing_error,
        "duty_min_pct": float(base.duty_pct.min()),
        "duty_max_pct": float(base.duty_pct.max()),
        "trimmed_error_deg": trimmed.spacing_error,
        "calibration_done": int(trim.done),
        "calibration_coarse_passes": trim.passes["coarse"],
        "calibration_fine_passes": trim.passes["fine"],
        "model_trimmed_error_deg": plant.spacing_error_deg(trim.cap, trim.offset),
        "trimmed_duty_min_pct": float(trimmed.duty_pct.min()),
        "trimmed_duty_max_pct": float(trimmed.duty_pct.max()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="phase spacing under mismatch, calibrated by the model's trim_lms")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, help="mismatch sample of a hand run, as signoff's")
    parser.add_argument("--folder", help="run folder of a hand run")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--record", help="write the calibration's windows to this JSON file "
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
