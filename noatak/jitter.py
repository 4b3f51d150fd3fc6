"""Random jitter estimate"""

import argparse
import json
import math
import numbers
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model
from .spice import ROOT, run_deck

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 40e6
OUTPUT_DIVIDE = 2
KICK_CHARGE_C = 5e-15
LINEARITY_LIMIT = 0.10
WINDOW_CYCLES = 2.0
NOISE_PHASES = 16
# noise decks of the oscillator's phases at once; in the planted loop filter fault, the last run of
# CI at d4622ce, they ran one after another on an otherwise idle machine
NOISE_JOBS = 8
GRID_POINTS = 600
PLOT_LOW_HZ = 1e3
PLOT_HIGH_HZ = 50e6

SOURCES = ("pair", "tail", "varactor", "coil", "bank", "bias", "other")
EDGES = ("div2", "div16", "buffer")
CHANNEL = re.compile(r"_(idid|ididedge|flicker)$")

# the oscillator's nodes a channel current enters (+1) and leaves (-1)
CHANNELS = {
    ".xvco.xm1.": (("tank", 1), ("tail", -1)),
    ".xvco.xm2.": (("tank_n", 1), ("tail", -1)),
    ".xvco.xv1.": (("tank", 1),),
    ".xvco.xv2.": (("tank_n", 1),),
}

# generators whose every component reaches the tail node through the mirror
MIRRORED = (".xvco.xmt.", ".xvco.xmb.", ".xbias.")


class JitterError(ValueError):
    """A missing or garbled input to the jitter estimate."""


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, str)):
        raise JitterError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except ValueError:
        raise JitterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise JitterError(f"{name} is not finite")
    if positive and number <= 0:
        raise JitterError(f"{name} must be positive, got {number}")
    return number


def _spectrum(values, name, size=None):
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not an array of numbers") from None
    if data.ndim != 1 or data.size < 2:
        raise JitterError(f"{name} needs two or more points")
    if size is not None and data.size != size:
        raise JitterError(f"{name} has {data.size} points, not {size}")
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise JitterError(f"{name} holds NaN, inf or a negative density")
    return data


def loglog(frequency, density, at):
    """Density (a power per Hz) at the frequencies `at`, interpolated on log scales."""
    frequency = _spectrum(frequency, "frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError("the noise frequencies must be positive and increasing")
    density = _spectrum(density, "density", frequency.size)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise JitterError(f"frequencies {at.min():.3g} to {at.max():.3g} Hz lie outside the "
                          f"noise run's {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))


def integrate(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integral of a density over low to high, trapezoids on a log grid."""
    grid = np.geomspace(low, high, GRID_POINTS)
    values = loglog(frequency, density, grid)
    return float(np.trapezoid(values, grid))


def jitter_s(frequency, time_density):
    """Rms jitter in seconds from a single-sided time-error density in s^2/Hz."""
    return math.sqrt(integrate(frequency, time_density))


# impulse sensitivity

@dataclass
class Schedule:
    tank_first_s: float
    tank_every_s: float
    tail_first_s: float
    tail_every_s: float
    charge_c: float
    tank_kicks: int
    tail_kicks: int
    check_kicks: int

    @classmethod
    def from_figures(cls, figures):
        names = {"tank_first_s": "isf_tank_first_s", "tank_every_s": "isf_tank_every_s",
                 "tail_first_s": "isf_tail_first_s", "tail_every_s": "isf_tail_every_s",
                 "charge_c": "isf_charge_c", "tank_kicks": "isf_tank_kicks",
                 "tail_kicks": "isf_tail_kicks", "check_kicks": "isf_check_kicks"}
        values = {}
        for field, figure in names.items():
            if figure not in figures:
                raise JitterError(f"the impulse bench printed no {figure}")
            values[field] = _number(figures[figure], figure, positive=True)
        for field in ("tank_kicks", "tail_kicks", "check_kicks"):
            values[field] = int(round(values[field]))
        return cls(**values)

    def tank(self, count=None):
        """Middle of each tank kick, and the time the next one would come."""
        count = self.tank_kicks if count is None else count
        return self.tank_first_s + self.tank_every_s * np.arange(count + 1)

    def tail(self):
        return self.tail_first_s + self.tail_every_s * np.arange(self.tail_kicks + 1)


def zero_crossings(run):
    """Rising and falling zero crossings of outp - outn."""
    differential = run["outp"] - run["outn"]
    return (measure.crossings(run["time"], differential, 0.0, "rise"),
            measure.crossings(run["time"], differential, 0.0, "fall"))


def edge_offsets(reference, kicked, period):
    """Each crossing of the kicked run less the same crossing of the unkicked run."""
    times, offsets = [], []
    for ref_edges, kick_edges in zip(zero_crossings(reference), zero_crossings(kicked)):
        count = min(ref_edges.size, kick_edges.size)
        if count < 4:
            raise JitterError("a run has fewer than four crossings")
        shift = kick_edges[:count] - ref_edges[:count]
        if np.max(np.abs(shift)) > period / 4:
            raise JitterError("the kicked run's crossings do not pair with the unkicked run's "
                              f"(largest shift {np.max(np.abs(shift)) * 1e12:.1f} ps)")
        times.append(ref_edges[:count])
        offsets.append(shift)
    times, offsets = np.concatenate(times), np.concatenate(offsets)
    order = np.argsort(times)
    return times[order], offsets[order]


def kick_shifts(times, offsets, kicks, period):
    """Time shift that each kick leaves, from the crossings just before it and the next."""
    settled = []
    for moment in kicks:
        inside = (times > moment - WINDOW_CYCLES * period) & (times < moment - 0.1 * period)
        if inside.sum() < 2:
            raise JitterError(f"too few crossings before {moment * 1e9:.3f} ns to read a shift")
        settled.append(offsets[inside].mean())
    return np.diff(settled)


def cycle_phases(rises, moments):
    """Where each moment falls in its cycle, 0 to 1 from the rising crossing."""
    index = np.searchsorted(rises, moments) - 1
    if np.any(index < 0) or np.any(index + 1 >= rises.size):
        raise JitterError("a kick lies outside the run's cycles")
    return (moments - rises[index]) / (rises[index + 1] - rises[index])


@dataclass
class Sensitivity:
    """Phase step per unit charge (rad/C) against the phase of the cycle (0 to 1)."""
    period_s: float
    tank_phase: np.ndarray
    tank: np.ndarray
    tail_phase: np.ndarray
    tail: np.ndarray
    linearity: float
    reference: dict
    first_kick_s: float

    def at(self, node, phase):
        """Periodic interpolation of the tank (outp), tank_n (outn) or tail sensitivity."""
        phase = np.asarray(phase, dtype=float)
        if node == "tank":
            return np.interp(phase % 1.0, self.tank_phase, self.tank, period=1.0)
        if node == "tank_n":
            # outn is outp half a cycle later
            return np.interp((phase + 0.5) % 1.0, self.tank_phase, self.tank, period=1.0)
        if node == "tail":
            return np.interp(phase % 1.0, self.tail_phase, self.tail, period=1.0)
        raise JitterError(f"no sensitivity for node {node!r}")


def sensitivity(reference, kicked, check, schedule):
    """The impulse sensitivity from the unkicked, kicked and double-charge runs."""
    rises, _ = zero_crossings(reference)
    if rises.size < 8:
        raise JitterError("the unkicked run does not oscillate")
    period = float(np.median(np.diff(rises)))
    times, offsets = edge_offsets(reference, kicked, period)

    # read the kicks on outp and on the tail node
    results = {}
    for node, kicks in (("tank", schedule.tank()), ("tail", schedule.tail())):
        shifts = kick_shifts(times, offsets, kicks, period)
        phase = cycle_phases(rises, kicks[:-1])
        order = np.argsort(phase)
        results[node] = (phase[order], -2 * np.pi * shifts[order] / period / schedule.charge_c)

    # compare the first kicks at twice the charge
    check_kicks = schedule.tank(schedule.check_kicks)
    check_times, check_offsets = edge_offsets(reference, check, period)
    single = kick_shifts(times, offsets, check_kicks, period)
    double = kick_shifts(check_times, check_offsets, check_kicks, period)
    largest = np.max(np.abs(results["tank"][1])) * period * schedule.charge_c / (2 * np.pi)
    linearity = float(np.max(np.abs(double / 2 - single)) / largest)
    if linearity > LINEARITY_LIMIT:
        raise JitterError(f"twice the kick moves the phase by {linearity:.1%} of the largest step "
                          f"more than twice as far, beyond {LINEARITY_LIMIT:.0%}")
    return Sensitivity(period, *results["tank"], *results["tail"], linearity, reference,
                       schedule.tank_first_s)


def bias_points(isf, phases):
    """Node voltages at the given phases of the last whole cycle before the first kick."""
    run = isf.reference
    rises, _ = zero_crossings(run)
    start = rises[np.searchsorted(rises, isf.first_kick_s) - 2]
    moments = start + np.asarray(phases) * isf.period_s
    return {name: np.interp(moments, run["time"], run[name]) for name in ("outp", "outn",
                                                                             "src", "ct")}


# noise runs

def _noise_table(path):
    """Vector names and the table of an ngspice noise rawfile."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"no noise rawfile at {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise JitterError(f"{path} is not a binary rawfile")
    fields, names, listing = {}, [], False
    for line in blob[:marker].decode("ascii", "replace").splitlines():
        if listing and line.startswith("\t"):
            parts = line.strip("\t").split("\t")
            if len(parts) < 3 or not parts[0].isdigit():
                raise JitterError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
            continue
        listing = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        listing = key.strip() == "Variables"
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise JitterError(f"{path}: no variable or point count") from None
    if "noise" not in fields.get("Plotname", "").lower() or "complex" in fields.get("Flags", ""):
        raise JitterError(f"{path} is not a noise spectrum")
    if len(names) != count or not names or names[0] != "frequency" or points < 2:
        raise JitterError(f"{path}: the variable list does not match its count")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + 8,
                         count=(len(blob) - marker - 8) // 8)
    if data.size != count * points:
        raise JitterError(f"{path}: {data.size} values for {count} vectors of {points} points")
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path} holds NaN or inf")
    return names, table


def read_noise(path):
    """Generator densities (output units squared per Hz) from an ngspice noise rawfile."""
    names, table = _noise_table(path)

    # Keep generators: a device's total has its components under its own name plus "_".
    powers = {}
    for index, name in enumerate(names[1:], start=1):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(other.startswith(name + "_") for other in names):
            continue
        powers[name] = powers.get(name, 0.0) + table[:, index] ** 2
    if not powers:
        raise JitterError(f"{path} holds no noise generators")
    return table[:, 0].copy(), powers


def read_totals(path):
    """Frequency, output and input-referred noise powers per Hz of a noise rawfile."""
    names, table = _noise_table(path)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in names:
            raise JitterError(f"{path} has no {name}")
    return (table[:, 0].copy(), table[:, names.index("onoise_spectrum")] ** 2,
            table[:, names.index("inoise_spectrum")] ** 2)


def source_of(name):
    if ".xcoil." in name:
        return "coil"
    if ".xvco.xbit" in name:
        return "bank"
    if ".xvco.xm1." in name or ".xvco.xm2." in name:
        return "pair"
    if ".xvco.xmt." in name or ".xvco.xmb." in name:
        return "tail"
    if ".xvco.xv1." in name or ".xvco.xv2." in name:
        return "varactor"
    if ".xbias." in name:
        return "bias"
    return "other"


def entry_nodes(name):
    """Nodes a generator's current enters, with signs, where the circuit fixes them."""
    if any(part in name for part in MIRRORED):
        return (("tail", 1),)
    for part, nodes in CHANNELS.items():
        if part in name and CHANNEL.search(name):
            return nodes
    return None


def oscillator_noise(isf, phases, runs, offsets):
    """Phase noise (rad^2/Hz at the oscillator) of each source at the offsets.

    Each run is the noise of one bias point with the output weighted by the sensitivity of the
    node each current enters, so a generator's density there is |Gamma(x)| times its current.
    White noise around the carrier and its harmonics counts with the rms of that product,
    noise near DC (flicker above all) with its mean, which needs the sign of Gamma.
    """
    if len(runs) != len(phases) or len(runs) < 4:
        raise JitterError("the oscillator needs one noise run for each of four or more phases")
    names = set(runs[0][1])
    for frequency, powers in runs[1:]:
        if set(powers) != names:
            raise JitterError("the noise runs list different generators")
    offsets = np.asarray(offsets, dtype=float)
    carrier = 1.0 / isf.period_s
    result = {source: np.zeros_like(offsets) for source in SOURCES}
    for name in sorted(names):
        # take rad/s per root Hz at each phase, the weights being in rad/pC
        carrier_level = np.array([math.sqrt(loglog(f, p[name], [carrier])[0]) * 1e12
                                  for f, p in runs])
        near = np.array([np.sqrt(loglog(f, p[name], offsets)) * 1e12 for f, p in runs])
        source = source_of(name)
        nodes = entry_nodes(name)
        if source in ("coil", "bank"):
            # The held tank is a short for the coil near DC, which the swinging tank is not,
            # so passive tank parts count at the carrier alone.
            harmonics, baseband = np.mean(carrier_level ** 2), 0.0
        elif nodes is not None:
            sign = np.sign(sum(weight * isf.at(node, phases) for node, weight in nodes))
            mean = np.mean(sign * carrier_level)
            harmonics = np.mean(carrier_level ** 2) - mean ** 2
            baseband = np.mean(sign[:, None] * near, axis=0) ** 2
        else:
            # Without a known sign the mean is taken as if it never changed, an upper bound.
            harmonics = np.mean(carrier_level ** 2) - np.mean(carrier_level) ** 2
            baseband = np.mean(near, axis=0) ** 2
        result[source] += (harmonics + baseband) / (2 * np.pi * offsets) ** 2
    return result


def loop_noise(pump_run, filter_run, duty, offsets):
    """Pump current noise while on, times its duty (A^2/Hz), and R1's noise at vctrl (V^2/Hz)."""
    duty = _number(duty, "pump duty", positive=True)
    frequency, powers = pump_run
    pump = duty * loglog(frequency, sum(powers.values()), offsets)
    frequency, powers = filter_run
    resistor = [p for name, p in powers.items() if ".xlf.xr1." in name]
    if not resistor:
        raise JitterError("the filter noise run has no R1 generators")
    return pump, loglog(frequency, sum(resistor), offsets)


def edge_noise(runs, offsets, white_hz=100e6):
    """Time-error density (s^2/Hz) of a stage from its noise at the crossing and the slope there.

    runs maps a stage to (frequency, output power, input power, slope in V/s, edge rate in Hz,
    signal frequency, referred), with referred "output" where the slope is the output's own and
    "input" where it is the input's. Input noise counts where the stage's gain reaches its gain
    at the signal, and beyond that only as far as the gain carries it. Every edge samples the
    whole noise, which spreads over half the edge rate; noise that rises above the white level
    near DC adds as it is.
    """
    result = {}
    for stage, (frequency, output, inputs, slope, rate, signal, referred) in runs.items():
        slope = _number(slope, f"{stage} slope", positive=True)
        rate = _number(rate, f"{stage} edge rate", positive=True)
        frequency = _spectrum(frequency, f"{stage} frequency")
        output = _spectrum(output, f"{stage} output noise", frequency.size)
        if referred == "output":
            density = output
        elif referred == "input":
            inputs = _spectrum(inputs, f"{stage} input noise", frequency.size)
            if np.any(inputs <= 0):
                raise JitterError(f"{stage} input noise has a zero point")
            gain = float(loglog(frequency, output, [signal])[0]
                         / loglog(frequency, inputs, [signal])[0])
            density = np.minimum(inputs, output / gain)
        else:
            raise JitterError(f"{stage}: referred must be output or input, not {referred!r}")
        variance = float(np.trapezoid(density, frequency)) / slope ** 2
        excess = np.maximum(loglog(frequency, density, offsets)
                            - loglog(frequency, density, [white_hz])[0], 0.0)
        result[stage] = excess / slope ** 2 + 2 * variance / rate
    return result


# loop shaping

@dataclass
class Loop:
    band: int
    vctrl_v: float
    kvco_hz_per_v: float
    icp_a: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    reset_s: float
    ref_hz: float = model.REF_NOMINAL

    @property
    def carrier_hz(self):
        return model.N * self.ref_hz

    def open_gain(self, frequency):
        return model.sampled_loop_gain(self.icp_a, self.kvco_hz_per_v, self.r1_ohm, self.c1_f,
                                       self.c2_f, 1.0 / self.ref_hz, 2 * np.pi * frequency)


def settled_loop(fit):
    """The loop at the band and vctrl it settles to at the nominal reference."""
    band, _, _ = model.band_search(fit, model.REF_NOMINAL)
    vctrl = fit.settled_vctrl(band, model.N * model.REF_NOMINAL)
    if vctrl is None:
        raise JitterError(f"band {band} does not reach {model.N * model.REF_NOMINAL / 1e9} GHz")
    up, down = fit.pump(model.pump_code(band), vctrl)
    return Loop(band, float(vctrl), fit.gain(band, vctrl), 0.5 * float(up + down), fit.r1_ohm,
                fit.c1_f, fit.c2_f, fit.reset_s)


def time_noise(loop, offsets, oscillator, pump, resistor, edges=None):
    """Time-error densities (s^2/Hz) of every source at the output.

    The oscillator's phase is high-passed by 1/(1 + G). The pump adds a timing error of
    i T / Icp at the reference, low-passed by H = G/(1 + G), and so does DIV16 in the feedback.
    R1's voltage at vctrl tunes the oscillator, Kvco v / (j f) in phase, and is high-passed like
    the oscillator. DIV2 and the buffers add at the output as they are. Time errors are kept in
    seconds, which the divide by two leaves unchanged.
    """
    offsets = np.asarray(offsets, dtype=float)
    gain = loop.open_gain(offsets)
    high = np.abs(1.0 / (1.0 + gain)) ** 2
    low = np.abs(gain / (1.0 + gain)) ** 2
    radians = (2 * np.pi * loop.carrier_hz) ** 2
    result = {f"oscillator_{name}": density / radians * high
              for name, density in oscillator.items()}
    result["pump"] = pump * (1.0 / (loop.ref_hz * loop.icp_a)) ** 2 * low
    result["r1"] = resistor * (loop.kvco_hz_per_v / offsets) ** 2 / radians * high
    for name, density in (edges or {}).items():
        result[name] = density * (low if name == "div16" else 1.0)
    return result


# runs

def _bits(band):
    return {f"b{k}": (band >> k) & 1 for k in range(4)}


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_sensitivity(loop, corner, folder, fit):
    expected = float(fit.frequency(loop.band, loop.vctrl_v))
    params = dict(vtune=f"{loop.vctrl_v:.6f}", fosc=f"{expected:.6g}", qkick=f"{KICK_CHARGE_C:g}",
                  **_bits(loop.band))
    figures, folder = run_deck("vco_isf", corner, folder=folder, params=params)
    schedule = Schedule.from_figures(figures)
    names = ["outp", "outn", "src", "ibias", "ct"]
    reference = measure.read_wrdata(folder / "isf_reference.txt", names)
    kicked = measure.read_wrdata(folder / "isf_kick1.txt", names[:2])
    check = measure.read_wrdata(folder / "isf_kick2.txt", names[:2])
    return sensitivity(reference, kicked, check, schedule)


def run_oscillator_noise(isf, loop, corner, folder, jobs=NOISE_JOBS):
    phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    points = bias_points(isf, phases)

    def one(index):
        # hold the bias point and weight each node by its sensitivity there
        phase = phases[index]
        weights = {node: float(isf.at(node, phase)) * 1e-12
                   for node in ("tank", "tank_n", "tail")}
        params = dict(vp=f"{points['outp'][index]:.6f}", vn=f"{points['outn'][index]:.6f}",
                      vs=f"{points['src'][index]:.6f}", vct=f"{points['ct'][index]:.6f}",
                      vtune=f"{loop.vctrl_v:.6f}", wp=f"{weights['tank']:.6g}",
                      wn=f"{weights['tank_n']:.6g}", ws=f"{weights['tail']:.6g}",
                      **_bits(loop.band))
        _, run_folder = run_deck("vco_noise", corner, folder=Path(folder) / f"phase{index:02d}",
                                 params=params)
        return read_noise(run_folder / "vco_noise.raw")

    # The phases' decks are independent, each its own folder and ngspice on one thread
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(one, range(len(phases))))
    return phases, runs


def run_loop_noise(loop, corner, folder):
    code = model.pump_code(loop.band)
    params = dict(vset=f"{loop.vctrl_v:.6f}", c0=code & 1, c1=code >> 1)
    _, folder = run_deck("pump_noise", corner, folder=folder, params=params)
    return read_noise(folder / "pump_noise.raw"), read_noise(folder / "filter_noise.raw")


def run_edge_noise(corner, folder, offsets):
    figures, _ = run_deck("edge_slope", corner, folder=Path(folder) / "slope")
    runs = {}
    for index, (stage, rate, signal, referred) in enumerate(
            (("div2", 1.6e9, 1.6e9, "output"), ("div16", model.REF_NOMINAL, 800e6, "input"),
             ("buffer", 1.6e9, 1.6e9, "input")), start=1):
        name = f"edge_{stage}_slope_v_per_s"
        if name not in figures:
            raise JitterError(f"the edge slope bench printed no {name}")
        _, run_folder = run_deck("edge_noise", corner, folder=Path(folder) / stage,
                                 params={"stage": index})
        frequency, output, inputs = read_totals(run_folder / f"{stage}_noise.raw")
        runs[stage] = (frequency, output, inputs, figures[name], rate, signal, referred)
    return edge_noise(runs, offsets)


def estimate(fit, corner, folder, offsets=None):
    """Run the noise decks at the corner and shape them by the loop: a dict of results."""
    folder = Path(folder).resolve()
    offsets = np.geomspace(PLOT_LOW_HZ, PLOT_HIGH_HZ, GRID_POINTS) if offsets is None else offsets
    loop = settled_loop(fit)

    print(f"jitter: impulse sensitivity at band {loop.band}, vctrl {loop.vctrl_v:.3f} V",
          flush=True)
    isf = run_sensitivity(loop, corner, folder / "isf", fit)
    print(f"jitter: device noise at {NOISE_PHASES} phases of the cycle", flush=True)
    phases, runs = run_oscillator_noise(isf, loop, corner, folder / "oscillator")
    oscillator = oscillator_noise(isf, phases, runs, offsets)
    print("jitter: pump and filter noise", flush=True)
    pump_run, filter_run = run_loop_noise(loop, corner, folder / "pump")
    duty = loop.reset_s * loop.ref_hz
    pump, resistor = loop_noise(pump_run, filter_run, duty, offsets)
    print("jitter: divider and buffer noise at their crossings", flush=True)
    edges = run_edge_noise(corner, folder / "edges", offsets)

    shaped = time_noise(loop, offsets, oscillator, pump, resistor, edges)
    return {"loop": loop, "isf": isf, "offsets": offsets, "oscillator": oscillator,
            "shaped": shaped}


def summary(result):
    """The printed figures: total jitter, each group's share, the oscillator's phase noise."""
    offsets, shaped = result["offsets"], result["shaped"]
    total = sum(shaped.values())
    figures = {"jitter_rms_ps": jitter_s(offsets, total) * 1e12}
    groups = {"oscillator": [n for n in shaped if n.startswith("oscillator_")],
              "pump": ["pump"], "r1": ["r1"], "dividers_buffers": list(EDGES)}
    for group, names in groups.items():
        figures[f"jitter_{group}_ps"] = jitter_s(offsets, sum(shaped[n] for n in names)) * 1e12
    free = sum(result["oscillator"].values())
    for offset, label in ((1e6, "1mhz"), (10e6, "10mhz")):
        figures[f"vco_phase_noise_{label}_dbc"] = 10 * math.log10(
            loglog(offsets, free, [offset])[0] / 2)
    return figures


def plot(result, path, corner, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets, shaped = result["offsets"], result["shaped"]
    output = (2 * np.pi * result["loop"].carrier_hz / OUTPUT_DIVIDE) ** 2
    curves = {"oscillator": sum(v for n, v in shaped.items() if n.startswith("oscillator_")),
              "pump": shaped["pump"], "R1": shaped["r1"],
              "dividers and buffer": sum(shaped[n] for n in EDGES)}
    curves["total"] = sum(shaped.values())
    free = sum(result["oscillator"].values()) / (2 * np.pi * result["loop"].carrier_hz) ** 2
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for name, density in curves.items():
        level = 10 * np.log10(np.maximum(density * output / 2, 1e-30))
        axis.semilogx(offsets, level, lw=1.6 if name == "total" else 1.0,
                      color="k" if name == "total" else None, label=name)
    axis.semilogx(offsets, 10 * np.log10(free * output / 2), "k:", lw=1.0,
                  label="oscillator, free-running")
    axis.axvspan(BAND_LOW_HZ, BAND_HIGH_HZ, color="0.92", zorder=0)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 1.6 GHz (dBc/Hz)")
    axis.set_ylim(-170, -70)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    figures = summary(result)
    axis.set_title(f"phase noise by source, {corner}: {figures['jitter_rms_ps']:.3f} ps rms "
                   "over 10 kHz to 40 MHz (estimate)", fontsize=9)
    figure.text(0.01, 0.01, f"generated by {command}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90, metadata={"Software": f"generated by {command}"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter estimate at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--figures", help="fit from a saved JSON of bench figures")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "jitter" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if args.figures:
        print(f"jitter: fit from the figures in {args.figures}", flush=True)
        fit = model.fit_from_figures(json.loads(Path(args.figures).read_text()), args.corner)
    else:
        print(f"jitter: running the fit's benches at {args.corner}", flush=True)
        fit = model.fit_from_benches(args.corner, folder / "benches")
    # The blocks bench runs the estimate beside other decks, so its CPU is taken here, alone.
    start = _cpu()
    result = estimate(fit, args.corner, folder / "noise")
    print(f"jitter: the noise decks took {_cpu() - start:.0f} s of CPU", flush=True)
    if args.plot:
        arguments = sys.argv[1:] if argv is None else argv
        command = " ".join(["python -m noatak.jitter"] + list(arguments))
        plot(result, args.plot, args.corner, command)
        print(f"jitter: plot in {args.plot}", flush=True)
    print(f"jitter estimate at {args.corner} (model, from .noise and the impulse sensitivity "
          "on the schematic)")
    for name, value in summary(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
