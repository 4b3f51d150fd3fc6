"""Sampled loop model and start-up sequencer"""

import argparse
import json
import math
import multiprocessing
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

from .corners import CORNERS
from .spice import ROOT, run_deck

N = 32
REF_NOMINAL = 100e6
REF_LOW = 97.5e6
REF_HIGH = 102.5e6
BANDS = 16
CODES = 4

# netlist values used while the filter bench prints no element figures
FILTER_NETLIST = {"filter_r1_kohm": 13.7, "filter_c1_pf": 60.0, "filter_c2_pf": 0.9}
PUMP_BENCH_BIAS_UA = 50.0
STATIC_CODE = 2          # the static-error bench's pump code and settled vctrl
STATIC_VSET = 0.6
WINDOW_DEFAULT = {"window_low_trip_v": 0.25, "window_high_trip_v": 0.90}

# sequencer counts, in reference cycles
BIAS_WAIT = 100
SETTLE = 8
SEARCH_WINDOWS = (64, 64, 128, 256)
FINAL_WINDOW = 256
DIV16_RESET_CYCLES = 2
LOCK_CYCLES = 128
WINDOW_INSIDE_CYCLES = 8
LOSS_CYCLES = 4
LOCK_TIMEOUT = 1200
OUTSIDE_LIMIT = 16
EARLY_LOSS = 256
RETRY_HOLD = 32
RETRY_COUNT = 256
MAX_RETRIES = 4
WAIT_LIMIT = 4000

# The PFD's lock-window flops sample about 1 ns after each edge.
PHASE_WINDOW_S = 1e-9

START_PHASES_S = (0.0, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9)

# Processes of the reference sweep. A loop that never locks runs every attempt to its limit, and
# the sweep of the planted loop filter fault took 251 s of CPU on one core in CI at d4622ce, the
# last run of that CI, while the other cores stood idle.
SWEEP_WORKERS = 8
BANDWIDTH_CENTRE_MHZ = 2.0

# table step for the interpolated curves
GRID_STEP_V = 0.5e-3

# largest vctrl move in one piece of a pump pulse
PULSE_STEP_V = 0.025

# longest piece of one quadrature
QUAD_SPAN_S = 10.5e-9

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)
GAUSS = [(0.5 * (float(x) + 1.0), 0.5 * float(w)) for x, w in zip(GAUSS_NODES, GAUSS_WEIGHTS)]

TUNING = re.compile(r"^f_b(\d+)_v(\d+)$")
PUMP_CODED = re.compile(r"^cp_i(up|dn)_ua_c(\d+)_v(\d+)$")
PUMP_PLAIN = re.compile(r"^cp_i(up|dn)_ua_v(\d+)$")


class FitError(ValueError):
    """Bench figures that cannot give a loop fit."""


def pump_code(band):
    """Pump scale for a band: higher bands have more Kvco and take less current."""
    return 3 - band // 4


def _note(text):
    print(f"model note: {text}", flush=True)


@dataclass
class Fit:
    corner: str
    curves: dict
    icp_up: dict
    icp_dn: dict
    reset_s: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    div16_delay_s: float
    preset_v: float
    window_low_v: float
    window_high_v: float
    leak: list = field(default_factory=list)
    release_to_fb_s: float = None
    notes: list = field(default_factory=list)

    def __post_init__(self):
        self.curves = _table(self.curves, "curves")
        self.icp_up = _table(self.icp_up, "icp_up")
        self.icp_dn = _table(self.icp_dn, "icp_dn")
        for name in ("reset_s", "r1_ohm", "c1_f", "c2_f", "div16_delay_s", "preset_v",
                     "window_low_v", "window_high_v"):
            setattr(self, name, _finite(getattr(self, name), name))
        for name in ("r1_ohm", "c1_f", "c2_f"):
            if getattr(self, name) <= 0:
                raise FitError(f"{name} must be positive, got {getattr(self, name)}")
        if self.reset_s < 0 or self.div16_delay_s < 0:
            raise FitError("the reset pulse and the divider delay cannot be negative")
        if self.release_to_fb_s is not None:
            self.release_to_fb_s = _finite(self.release_to_fb_s, "release_to_fb_s")
        if self.window_high_v <= self.window_low_v:
            raise FitError("the window's high trip must lie above its low trip")
        if set(self.icp_up) != set(self.icp_dn):
            raise FitError("the up and down pump tables have different codes")
        if self.leak:
            try:
                vctrl, amps = (np.asarray(x, dtype=float) for x in self.leak)
            except (TypeError, ValueError):
                raise FitError("leak is not a (vctrl, current) pair") from None
            if vctrl.ndim != 1 or vctrl.shape != amps.shape or vctrl.size < 1 or not (
                    np.all(np.isfinite(vctrl)) and np.all(np.isfinite(amps))):
                raise FitError("leak needs matching finite vctrl and current points")
            if np.any(np.diff(vctrl) <= 0):
                raise FitError("leak: vctrl does not strictly increase")
            self.leak = [vctrl.tolist(), amps.tolist()]
        self._cache = {}

    @property
    def vdd(self):
        return CORNERS[self.corner]["vdd"] if self.corner in CORNERS else 1.2

    def curve(self, band):
        """Frequency against vctrl for a band, as a monotone cubic through the bench points."""
        key = ("curve", band)
        if key not in self._cache:
            if band not in self.curves:
                raise FitError(f"band {band} has no tuning curve")
            vctrl, freq = self.curves[band]
            self._cache[key] = PchipInterpolator(vctrl, freq, extrapolate=False)
        return self._cache[key]

    def frequency(self, band, vctrl):
        """Band frequency at vctrl, with the end slopes held beyond the bench range."""
        vctrl_points, freq_points = self.curves[band]
        v = np.asarray(vctrl, dtype=float)
        inside = np.clip(v, vctrl_points[0], vctrl_points[-1])
        result = self.curve(band)(inside)
        low_slope = (freq_points[1] - freq_points[0]) / (vctrl_points[1] - vctrl_points[0])
        high_slope = (freq_points[-1] - freq_points[-2]) / (vctrl_points[-1] - vctrl_points[-2])
        result = result + np.where(v < vctrl_points[0], (v - vctrl_points[0]) * low_slope, 0.0)
        result = result + np.where(v > vctrl_points[-1], (v - vctrl_points[-1]) * high_slope, 0.0)
        return result

    def gain(self, band, vctrl):
        """Local tuning gain in Hz/V."""
        vctrl_points, _ = self.curves[band]
        v = float(np.clip(vctrl, vctrl_points[0], vctrl_points[-1]))
        return float(self.curve(band).derivative()(v))

    def pump(self, code, vctrl):
        """Up and down currents at vctrl. Beyond the bench range each source keeps its end
        value on its own side and falls linearly to zero at the rail it drives towards."""
        if code not in self.icp_up:
            raise FitError(f"pump code {code} has no current table")
        v = np.asarray(vctrl, dtype=float)
        result = []
        for table, rail in ((self.icp_up[code], self.vdd), (self.icp_dn[code], 0.0)):
            points, amps = table
            value = np.interp(v, points, amps)
            if rail > 0:
                fade = np.clip((rail - v) / (rail - points[-1]), 0.0, 1.0)
                value = np.where(v > points[-1], amps[-1] * fade, value)
            else:
                fade = np.clip(v / points[0], 0.0, 1.0)
                value = np.where(v < points[0], amps[0] * fade, value)
            result.append(value)
        return result[0], result[1]

    def leakage(self, vctrl):
        """Pump current into vctrl with both sources idle, end values held."""
        if not self.leak:
            return np.zeros_like(np.asarray(vctrl, dtype=float))
        return np.interp(vctrl, self.leak[0], self.leak[1])

    def settled_vctrl(self, band, target_hz):
        """vctrl at which the band runs at target_hz, or None outside its measured range."""
        vctrl, freq = self.curves[band]
        if not freq[0] <= target_hz <= freq[-1]:
            return None
        return brentq(lambda v: float(self.curve(band)(v)) - target_hz, vctrl[0], vctrl[-1],
                      xtol=1e-9)

    def to_dict(self):
        pairs = lambda table: {str(k): [list(map(float, a)), list(map(float, b))]
                               for k, (a, b) in sorted(table.items())}
        return {
            "corner": self.corner,
            "curves": pairs(self.curves),
            "icp_up": pairs(self.icp_up),
            "icp_dn": pairs(self.icp_dn),
            "reset_s": self.reset_s,
            "r1_ohm": self.r1_ohm,
            "c1_f": self.c1_f,
            "c2_f": self.c2_f,
            "div16_delay_s": self.div16_delay_s,
            "preset_v": self.preset_v,
            "window_low_v": self.window_low_v,
            "window_high_v": self.window_high_v,
            "leak": [list(map(float, x)) for x in self.leak],
            "release_to_fb_s": self.release_to_fb_s,
            "notes": list(self.notes),
        }

    def save(self, path, generated=None):
        data = {"generated": generated or "generated by noatak.model; do not edit by hand"}
        data.update(self.to_dict())
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise FitError(f"cannot read a fit from {path}: {error}") from None
        if not isinstance(data, dict):
            raise FitError(f"{path} is not a loop fit")
        data.pop("generated", None)
        try:
            return cls(**data)
        except TypeError as error:
            raise FitError(f"{path} is not a loop fit: {error}") from None


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise FitError(f"{name} is not finite")
    return number


def _table(table, name):
    """Check a {key: (vctrl, values)} table and turn its keys into integers."""
    if not isinstance(table, dict) or not table:
        raise FitError(f"{name} must be a non-empty mapping")
    result = {}
    for key, pair in table.items():
        try:
            index = int(key)
            vctrl, values = pair
            vctrl = np.asarray(vctrl, dtype=float)
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise FitError(f"{name}[{key!r}] is not a (vctrl, values) pair") from None
        if vctrl.ndim != 1 or vctrl.shape != values.shape or vctrl.size < 2:
            raise FitError(f"{name}[{key}] needs two or more matching points")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(values))):
            raise FitError(f"{name}[{key}] contains NaN or inf")
        if np.any(np.diff(vctrl) <= 0):
            raise FitError(f"{name}[{key}]: vctrl does not strictly increase")
        if np.any(values <= 0):
            raise FitError(f"{name}[{key}] has a value at or below zero")
        result[index] = (vctrl, values)
    return result


def _figure(figures, name, fallback=None):
    if name not in figures:
        if fallback is None:
            raise FitError(f"the bench figure {name} is missing")
        return fallback
    return _finite(figures[name], name)


def _sweep(rows, name):
    rows = sorted(rows)
    vctrl = [v for v, _ in rows]
    if len(set(vctrl)) != len(vctrl):
        raise FitError(f"{name} repeats a vctrl point")
    return vctrl, [x for _, x in rows]


def _scale_pump(tables, factor):
    """Every current of the pump's tables times factor, in place."""
    for table in tables:
        for code, (vctrl, amps) in table.items():
            table[code] = (vctrl, [a * factor for a in amps])


def fit_from_figures(figures, corner, bands=None):
    """Build a Fit from bench figures (oscillator, pump, PFD, filter, DIV16, window).

    bands names the bands whose curves must be there (default: all sixteen); the loop bench
    measures only the band it runs on.
    """
    notes = []

    # oscillator tuning curves
    points = {}
    for name, value in figures.items():
        match = TUNING.match(name)
        if match:
            band, millivolts = int(match.group(1)), int(match.group(2))
            points.setdefault(band, []).append((millivolts / 1000, _finite(value, name) * 1e9))
    wanted = list(range(BANDS)) if bands is None else sorted(bands)
    if sorted(points) != wanted:
        raise FitError(f"the oscillator figures cover bands {sorted(points)}, not {wanted}")
    curves = {}
    for band, rows in points.items():
        vctrl, freq = _sweep(rows, f"band {band}")
        if np.any(np.diff(freq) <= 0):
            raise FitError(f"band {band}: frequency does not rise with vctrl: {freq}")
        curves[band] = (vctrl, freq)
    sweeps = {tuple(vctrl) for vctrl, _ in curves.values()}
    if len(sweeps) != 1:
        raise FitError(f"the bands' tuning sweeps have different vctrl points: {sorted(sweeps)}")

    # pump current against vctrl for each code
    coded = {}
    for name, value in figures.items():
        match = PUMP_CODED.match(name)
        if match:
            side, code, millivolts = match.group(1), int(match.group(2)), int(match.group(3))
            coded.setdefault((side, code), []).append((millivolts / 1000,
                                                       _finite(value, name) * 1e-6))
    icp_up, icp_dn = {}, {}
    if coded:
        for side, table in (("up", icp_up), ("dn", icp_dn)):
            for code in range(CODES):
                if (side, code) not in coded:
                    raise FitError(f"the pump figures have no {side} sweep for code {code}")
                table[code] = _sweep(coded[(side, code)], f"pump {side} code {code}")
    else:
        plain = {}
        for name, value in figures.items():
            match = PUMP_PLAIN.match(name)
            if match:
                plain.setdefault(match.group(1), []).append(
                    (int(match.group(2)) / 1000, _finite(value, name) * 1e-6))
        if set(plain) != {"up", "dn"}:
            raise FitError("the pump figures have neither coded nor code 2 current sweeps")
        scale = {code: _figure(figures, f"cp_icp_code{code}_ua") for code in range(CODES)}
        if any(value <= 0 for value in scale.values()):
            raise FitError(f"a pump code current is not positive: {scale}")
        for code in range(CODES):
            ratio = scale[code] / scale[2]
            for side, table in (("up", icp_up), ("dn", icp_dn)):
                vctrl, amps = _sweep(plain[side], f"pump {side}")
                table[code] = (vctrl, [a * ratio for a in amps])
        notes.append("pump codes 0, 1, 3 scaled from the code 2 sweep by cp_icp_code<k>_ua")

    # filter elements
    present = [name for name in FILTER_NETLIST if name in figures]
    if present and len(present) < len(FILTER_NETLIST):
        raise FitError(f"the filter figures are incomplete: only {present}")
    if present:
        r1 = _figure(figures, "filter_r1_kohm") * 1e3
        c1 = _figure(figures, "filter_c1_pf") * 1e-12
        c2 = _figure(figures, "filter_c2_pf") * 1e-12
    else:
        r1 = FILTER_NETLIST["filter_r1_kohm"] * 1e3
        c1 = FILTER_NETLIST["filter_c1_pf"] * 1e-12
        c2 = FILTER_NETLIST["filter_c2_pf"] * 1e-12
        notes.append("filter R1, C1, C2 are the netlist's 13.7 kOhm, 60 pF, 0.9 pF")

    # Short pulses deliver less than the DC current times their width. The static-error
    # bench (code 2, vctrl 0.6 V, the same ideal 50 uA bias) gives the filter's drift per
    # cycle for each second of error; times C1 + C2 that is the current a unit of error
    # really delivers, and its ratio to the DC table scales every pump current.
    if "static_slope_uv_per_ps" in figures:
        slope = _figure(figures, "static_slope_uv_per_ps") * 1e6
        dc = 0.5 * (np.interp(STATIC_VSET, *icp_up[STATIC_CODE])
                    + np.interp(STATIC_VSET, *icp_dn[STATIC_CODE]))
        efficiency = slope * (c1 + c2) / dc
        if not 0.5 < efficiency < 1.2:
            raise FitError(f"the pump's short-pulse efficiency is {efficiency:.2f} of its DC table")
        _scale_pump((icp_up, icp_dn), efficiency)
    else:
        notes.append("no static_slope_uv_per_ps figure, so pulses deliver the pump's DC current")

    # The pump bench feeds an ideal 50 uA, so the bias block's own output at the corner
    # scales every pump current.
    if "bias_i_cp_ua" in figures:
        ratio = _figure(figures, "bias_i_cp_ua") / PUMP_BENCH_BIAS_UA
        if not 0.5 < ratio < 2:
            raise FitError(f"the bias block's pump current is {ratio:.2f} of the bench's 50 uA")
        _scale_pump((icp_up, icp_dn), ratio)
    else:
        notes.append("no bias_i_cp_ua figure, so the pump keeps the bench's ideal 50 uA bias")

    # idle pump current, positive into vctrl
    idle = [(int(match.group(1)) / 1000, _finite(value, name) * 1e-9)
            for name, value in figures.items()
            if (match := re.match(r"^cp_idle_na_v(\d+)$", name))]
    if idle:
        leak = [list(x) for x in _sweep(idle, "pump idle current")]
    else:
        leak = []
        notes.append("no pump idle current figures, so leakage is left out")

    # window trips
    window = {}
    for name, default in WINDOW_DEFAULT.items():
        if name in figures:
            window[name] = _figure(figures, name)
        else:
            window[name] = default
            notes.append(f"{name} taken as {default} V")

    for text in notes:
        _note(f"{corner}: {text}")
    return Fit(
        corner=corner,
        curves=curves,
        icp_up=icp_up,
        icp_dn=icp_dn,
        reset_s=_figure(figures, "pfd_reset_pulse_ps") * 1e-12,
        r1_ohm=r1,
        c1_f=c1,
        c2_f=c2,
        div16_delay_s=_figure(figures, "div16_delay_ps") * 1e-12,
        preset_v=_figure(figures, "cp_preset_v"),
        window_low_v=window["window_low_trip_v"],
        window_high_v=window["window_high_trip_v"],
        leak=leak,
        release_to_fb_s=(_figure(figures, "div16_release_to_fb_ps") * 1e-12
                         if "div16_release_to_fb_ps" in figures else None),
        notes=notes,
    )


FIT_BENCHES = ("vco", "charge_pump", "pfd", "loop_filter", "div16", "vctrl_window",
               "static_error")


def fit_from_benches(corner, folder):
    """Run the block benches the fit needs at a corner, one at a time, and fit them."""
    folder = Path(folder).resolve()
    figures = {}
    timings = {}
    for bench in FIT_BENCHES:
        if not (ROOT / "benches" / f"{bench}.sp").is_file():
            if bench == "vctrl_window":
                _note(f"{corner}: no vctrl_window bench in benches/")
                continue
            raise FitError(f"the {bench} bench is missing")
        print(f"model fit: {bench} at {corner}", flush=True)
        start = time.monotonic()
        result, _ = run_deck(bench, corner, folder=folder / bench)
        timings[bench] = time.monotonic() - start
        print(f"  {len(result)} figures in {timings[bench]:.0f} s", flush=True)
        figures.update(result)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    fit = fit_from_figures(figures, corner)
    fit.bench_seconds = timings
    return fit


class LoopModel:
    """The loop between reference edges: tri-state PFD with its reset pulse, the pump's
    currents against vctrl, R1, C1 and C2 solved in closed form, and the oscillator phase
    integrated over the band's measured tuning curve."""

    def __init__(self, fit, band, icp_code):
        self.fit = fit
        self.band = band
        self.icp_code = icp_code
        self.tau = fit.r1_ohm * fit.c1_f * fit.c2_f / (fit.c1_f + fit.c2_f)
        self.c_total = fit.c1_f + fit.c2_f
        self._build_tables()
        self.preset(fit.preset_v)

    def _build_tables(self):
        key = ("tables", self.band, self.icp_code)
        if key not in self.fit._cache:
            grid = np.arange(0.0, self.fit.vdd + GRID_STEP_V / 2, GRID_STEP_V)
            up, down = self.fit.pump(self.icp_code, grid)
            freq = self.fit.frequency(self.band, grid)
            leak = self.fit.leakage(grid)
            self.fit._cache[key] = (freq.tolist(), up.tolist(), down.tolist(), leak.tolist(),
                                    len(grid) - 1)
        self._freq, self._up, self._down, self._leak, self._last = self.fit._cache[key]

    def _look(self, table, v):
        x = v / GRID_STEP_V
        if x <= 0:
            return table[0] + (table[1] - table[0]) * x
        k = int(x)
        if k >= self._last:
            k = self._last - 1
        return table[k] + (table[k + 1] - table[k]) * (x - k)

    def frequency_hz(self, vctrl):
        return self._look(self._freq, vctrl)

    def pump_current(self, vctrl, up, down):
        current = self._look(self._leak, vctrl)
        if up:
            current += self._look(self._up, vctrl)
        if down:
            current -= self._look(self._down, vctrl)
        return current

    # filter state as total charge and the voltage across R1
    def _nodes(self, charge, across):
        mean = charge / self.c_total
        return (mean + self.fit.c1_f / self.c_total * across,
                mean - self.fit.c2_f / self.c_total * across)

    def _evolve(self, charge, across, current, span):
        decay = math.exp(-span / self.tau)
        target = current * self.tau / self.fit.c2_f
        return charge + current * span, target + (across - target) * decay

    def _cycles(self, charge, across, current, span):
        """Oscillator cycles in span at a constant pump current (Gauss-Legendre)."""
        pieces = max(1, int(math.ceil(span / QUAD_SPAN_S)))
        width = span / pieces
        target = current * self.tau / self.fit.c2_f
        share = self.fit.c1_f / self.c_total
        table, last = self._freq, self._last
        total = 0.0
        for piece in range(pieces):
            for node, weight in GAUSS:
                t = (piece + node) * width
                v = ((charge + current * t) / self.c_total
                     + share * (target + (across - target) * math.exp(-t / self.tau)))
                x = v / GRID_STEP_V
                k = min(max(int(x), 0), last - 1)
                total += weight * (table[k] + (table[k + 1] - table[k]) * (x - k))
        return total * width

    def preset(self, vctrl):
        """Hold vctrl and mid at vctrl, with the PFD idle and DIV16 in reset."""
        self.held = True
        self.time = 0.0
        self.charge = self.c_total * float(vctrl)
        self.across = 0.0
        self.up = self.down = False
        self.reset_at = None
        self.pending = []
        self.skip_crossing = False
        self.remaining = N
        self.oscillator_cycles = 0.0
        self.fb_edges = []
        self.next_ref = 0.0

    def release(self, phase_s):
        """Release the preset so that the next reference edge meets a feedback edge phase_s
        later (negative: earlier). The oscillator phase is set so that the divider's delay
        lies between the crossing and that edge."""
        self.held = False
        self.time = 0.0
        phase_s = float(phase_s)
        self.next_ref = max(0.0, -phase_s)
        edge = self.next_ref + phase_s
        vctrl, _ = self._nodes(self.charge, self.across)
        frequency = self.frequency_hz(vctrl)
        self.remaining = frequency * (edge - self.fit.div16_delay_s)
        if self.remaining < 0:
            self.remaining += N
            self.skip_crossing = False
        else:
            self.skip_crossing = True
        self.pending = [edge]
        self.fb_edges = []
        self.up = self.down = False
        self.reset_at = None

    def _advance(self, stop, ref_edge=None):
        """Run events before stop; a reference edge at ref_edge sets UP."""
        while True:
            events = [stop]
            if ref_edge is not None:
                events.append(ref_edge)
            if self.pending:
                events.append(self.pending[0])
            if self.reset_at is not None:
                events.append(self.reset_at)
            until = min(events)
            self._segment(until)
            if self.time >= stop:
                return

            # handle the events at this instant, the reset first
            if self.reset_at is not None and self.time >= self.reset_at:
                self.up = self.down = False
                self.reset_at = None
            if ref_edge is not None and self.time >= ref_edge:
                ref_edge = None
                if self.reset_at is None:
                    self.up = True
            while self.pending and self.pending[0] <= self.time:
                self.fb_edges.append(self.pending.pop(0))
                if self.reset_at is None:
                    self.down = True
            if self.up and self.down and self.reset_at is None:
                self.reset_at = self.time + self.fit.reset_s

    def _segment(self, until):
        """Integrate to until at the present pump state, scheduling feedback edges."""
        while self.time < until:
            span = until - self.time
            vctrl, _ = self._nodes(self.charge, self.across)
            current = self.pump_current(vctrl, self.up, self.down)
            if current != 0.0:
                # re-read the current at the piece's middle, since it follows vctrl
                span = min(span, PULSE_STEP_V * self.fit.c2_f / abs(current))
                q, d = self._evolve(self.charge, self.across, current, span / 2)
                current = self.pump_current(self._nodes(q, d)[0], self.up, self.down)
            cycles = self._cycles(self.charge, self.across, current, span)
            if cycles >= self.remaining:
                span = self._crossing(current, span)
                cycles = self.remaining
                crossed = True
            else:
                crossed = False
            self.charge, self.across = self._evolve(self.charge, self.across, current, span)
            self.time += span
            self.remaining -= cycles
            self.oscillator_cycles += cycles
            if crossed:
                self.remaining += N
                if self.skip_crossing:
                    self.skip_crossing = False
                else:
                    self.pending.append(self.time + self.fit.div16_delay_s)
                # the edge may fall inside this segment, so return to the event loop
                if self.pending and self.pending[0] < until:
                    return

    def _crossing(self, current, span):
        """Time into the segment at which the oscillator completes its remaining cycles."""
        low, high = 0.0, span
        guess = min(span, self.remaining / max(self.frequency_hz(
            self._nodes(self.charge, self.across)[0]), 1.0))
        for _ in range(40):
            cycles = self._cycles(self.charge, self.across, current, guess)
            error = cycles - self.remaining
            if error > 0:
                high = guess
            else:
                low = guess
            if abs(error) < 1e-9:
                break
            q, d = self._evolve(self.charge, self.across, current, guess)
            step = guess - error / self.frequency_hz(self._nodes(q, d)[0])
            guess = step if low < step < high else 0.5 * (low + high)
        return guess

    def cycle(self, ref_period_s):
        """Take the next reference edge and run to the one after it (ref_period_s later)."""
        start = self.next_ref
        stop = start + ref_period_s
        if self.held:
            self.time = stop
            self.next_ref = stop
            vctrl, mid = self._nodes(self.charge, self.across)
            return {"phase_error_s": math.nan, "vctrl_v": vctrl, "mid_v": mid}
        self._advance(start)
        self._advance(stop, ref_edge=start)
        self.next_ref = stop

        # pair the reference edge with the nearest feedback edge
        error = math.nan
        for edge in reversed(self.fb_edges):
            if math.isnan(error) or abs(edge - start) < abs(error):
                error = edge - start
            if edge < start - ref_period_s:
                break
        del self.fb_edges[:-4]
        vctrl, mid = self._nodes(self.charge, self.across)
        return {"phase_error_s": error, "vctrl_v": vctrl, "mid_v": mid}


def reference_periods(ref_edges):
    edges = np.asarray(ref_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise FitError("need two or more finite reference edge times")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise FitError("reference edges do not strictly increase")
    return np.append(periods, periods[-1])


def step_run(fit, band, icp_code, vstart, phase0_s, ref_edges):
    """Phase error at each reference edge, from vctrl and mid at vstart and a feedback edge
    phase0_s after the first reference edge."""
    model = LoopModel(fit, band, icp_code)
    model.preset(vstart)
    model.release(phase0_s)
    return np.array([model.cycle(period)["phase_error_s"]
                     for period in reference_periods(ref_edges)])


def agreement_pct(model_errors, run_errors):
    """Largest |model - transistor| over the run as a share of the run's peak |error|."""
    model = np.asarray(model_errors, dtype=float)
    run = np.asarray(run_errors, dtype=float)
    if model.ndim != 1 or model.shape != run.shape or model.size == 0:
        raise FitError(f"model and run errors must be equal non-empty series, got "
                       f"{model.shape} and {run.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(run))):
        raise FitError("a phase error series contains NaN or inf")
    peak = np.max(np.abs(run))
    if peak == 0:
        raise FitError("the transistor run has no phase error to compare against")
    return float(100.0 * np.max(np.abs(model - run)) / peak)


def tap_count(frequency_hz, fref_hz, window):
    """tap200 rising edges in a window of reference cycles, from a zero tap phase."""
    return int(math.floor(frequency_hz / 16 * window / fref_hz + 1e-9))


def band_search(fit, fref_hz):
    """Binary search and the final choice at the preset. Returns (band, count, cycles)."""
    at_preset = lambda band: float(fit.frequency(band, fit.preset_v))
    band = 0
    cycles = 0
    for bit, window in zip((3, 2, 1, 0), SEARCH_WINDOWS):
        trial = band | (1 << bit)
        cycles += SETTLE + window
        if tap_count(at_preset(trial), fref_hz, window) < 2 * window:
            band = trial

    # keep the nearer of the band and its upper neighbour, the lower one on a tie
    target = 2 * FINAL_WINDOW
    cycles += SETTLE + FINAL_WINDOW
    count = tap_count(at_preset(band), fref_hz, FINAL_WINDOW)
    if band < BANDS - 1:
        cycles += SETTLE + FINAL_WINDOW
        upper = tap_count(at_preset(band + 1), fref_hz, FINAL_WINDOW)
        if abs(upper - target) < abs(count - target):
            band, count = band + 1, upper
    return band, count, cycles


@dataclass
class LockResult:
    status: str
    lock_us: float
    band: int
    vctrl_v: float
    attempts: list


def _attempt(fit, band, fref_hz, start_phase_s, patient):
    """One release on a band, until lock has held EARLY_LOSS cycles or the band fails.
    Returns (outcome, cycles used, direction, failed inside the window, final vctrl)."""
    period = 1.0 / fref_hz
    model = LoopModel(fit, band, pump_code(band))
    model.preset(fit.preset_v)
    model.release(start_phase_s)
    clean = inside = bad = outside = 0
    locked_at = None
    counting_from = None
    limit = WAIT_LIMIT if patient else LOCK_TIMEOUT
    cycle = 0
    while True:
        state = model.cycle(period)
        cycle += 1
        error_high = not abs(state["phase_error_s"]) <= PHASE_WINDOW_S
        low = state["mid_v"] < fit.window_low_v
        high = state["mid_v"] > fit.window_high_v
        clean = 0 if error_high else clean + 1
        inside = 0 if (low or high) else inside + 1
        bad = bad + 1 if error_high else 0
        waiting = locked_at is None and counting_from is None
        outside = outside + 1 if (waiting and (low or high)) else 0
        flag = 1 if high else (-1 if low else None)

        if locked_at is None and clean >= LOCK_CYCLES and inside >= WINDOW_INSIDE_CYCLES:
            locked_at, counting_from = cycle, None
        elif outside >= OUTSIDE_LIMIT:
            return "outside", cycle, flag, False, state["vctrl_v"]
        elif locked_at is not None:
            if cycle - locked_at >= EARLY_LOSS:
                return "lock", locked_at, None, False, state["vctrl_v"]
            if bad >= LOSS_CYCLES:
                if flag is not None:
                    return "lost", cycle, flag, False, state["vctrl_v"]
                locked_at, counting_from = None, cycle
                counted = model.oscillator_cycles
        elif counting_from is not None:
            # a fresh count with the loop still running; lock may still come during it
            if cycle - counting_from >= RETRY_COUNT:
                count = int((model.oscillator_cycles - counted) // 16)
                direction = 1 if count < 2 * RETRY_COUNT else -1
                return "counted", cycle, direction, True, state["vctrl_v"]
        elif cycle >= limit:
            if flag is not None:
                return "timeout", cycle, flag, False, state["vctrl_v"]
            counting_from = cycle
            counted = model.oscillator_cycles


def sequencer_lock_time(fit, fref_hz, start_phase_s):
    """Enable to lock through the band search, release and retries, in us (inf: no lock)."""
    period = 1.0 / fref_hz
    band, count, cycles = band_search(fit, fref_hz)
    cycles += BIAS_WAIT
    attempts = []
    if (band == 0 and count > 2 * FINAL_WINDOW) or (band == BANDS - 1
                                                    and count < 2 * FINAL_WINDOW):
        return LockResult("out_of_range", math.inf, band, math.nan, attempts)

    failed = {}
    retries = 0
    patient = False
    cycles += DIV16_RESET_CYCLES
    while True:
        outcome, used, direction, inside, vctrl = _attempt(fit, band, fref_hz, start_phase_s,
                                                           patient)
        attempts.append((band, outcome))
        if outcome == "lock":
            return LockResult("lock", (cycles + used) * period * 1e6, band, vctrl, attempts)
        cycles += used
        neighbour = band + direction
        if patient or retries == MAX_RETRIES or not 0 <= neighbour < BANDS:
            return LockResult("search_failed", math.inf, band, vctrl, attempts)
        retries += 1

        # neighbours that failed towards each other: wait on the one that failed inside
        if neighbour in failed and failed[neighbour][0] == -direction:
            if inside:
                neighbour = band
            elif not failed[neighbour][1]:
                return LockResult("search_failed", math.inf, band, vctrl, attempts)
            patient = True
        failed[band] = (direction, inside)
        band = neighbour
        cycles += RETRY_HOLD


def sweep_references(fit):
    """References across 97.5 to 102.5 MHz, with points just inside and outside every
    band crossing of the search and every band's reach to the window trips."""
    points = {round(float(x), 3) for x in np.linspace(REF_LOW, REF_HIGH, 21)}
    critical = []
    for band in range(BANDS):
        at_preset = float(fit.frequency(band, fit.preset_v))
        critical.append(at_preset / N)
        if band < BANDS - 1:
            critical.append(0.5 * (at_preset + float(fit.frequency(band + 1, fit.preset_v))) / N)
        for vctrl in (fit.window_low_v, fit.window_high_v):
            critical.append(float(fit.frequency(band, vctrl)) / N)
    for centre in critical:
        for offset in (-1e-3, -1e-4, 1e-4, 1e-3):
            ref = centre * (1 + offset)
            if REF_LOW <= ref <= REF_HIGH:
                points.add(round(float(ref), 3))
    return sorted(points)


def start_phases(fit):
    """Starting phases to sweep: 0 to 2 ns, and DIV16's own worst release where measured."""
    phases = set(START_PHASES_S)
    if fit.release_to_fb_s is not None:
        phases.add(round(fit.release_to_fb_s, 15))
    return sorted(phases)


# CPU seconds that the sweep's worker processes have spent, imports included, so that a bench can
# tell them from ngspice's among its child processes
WORKER_CPU_S = 0.0


def _reference_lock(task):
    fit, fref, phases = task
    rows = [(fref, phase, sequencer_lock_time(fit, fref, phase)) for phase in phases]
    spent = os.times()
    return rows, os.getpid(), spent.user + spent.system


def reference_sweep(fit, phases=None, progress=True, workers=SWEEP_WORKERS):
    """Sequencer results for every swept reference and starting phase. The references are
    independent, so up to workers processes take one each; the results keep the sweep's order."""
    phases = start_phases(fit) if phases is None else phases
    results = []
    refs = sweep_references(fit)
    tasks = [(fit, fref, phases) for fref in refs]
    pool = None
    if workers > 1:
        pool = ProcessPoolExecutor(max_workers=workers,
                                   mp_context=multiprocessing.get_context("spawn"))
    spent = {}
    try:
        found = pool.map(_reference_lock, tasks) if pool else map(_reference_lock, tasks)
        for index, (each, pid, cpu) in enumerate(found):
            results.extend(each)
            if pid != os.getpid():
                spent[pid] = max(spent.get(pid, 0.0), cpu)
            if progress and (index % 10 == 0 or index == len(refs) - 1):
                worst = max(r.lock_us for _, _, r in results)
                print(f"  lock sweep: {index + 1} of {len(refs)} references, worst so far "
                      f"{worst:.2f} us", flush=True)
    finally:
        if pool:
            pool.shutdown(cancel_futures=True)
    global WORKER_CPU_S
    WORKER_CPU_S += sum(spent.values())
    return results


def worst_lock(results):
    """Largest lock time and the reference and phase that gave it."""
    if not results:
        raise FitError("no lock results to judge")
    fref, phase, result = max(results, key=lambda item: item[2].lock_us)
    return result.lock_us, fref, phase


def lock_time_us(fit, results=None):
    results = results if results is not None else reference_sweep(fit)
    return worst_lock(results)[0]


def sampled_loop_gain(icp_a, kvco_hz_per_v, r1_ohm, c1_f, c2_f, ref_period_s, omega):
    """Open-loop gain of the linearised sampled loop at angular frequencies omega. Each
    edge puts a charge Icp times the error on C2; the filter relaxes and the oscillator
    moves the feedback edge until the next one."""
    tau = r1_ohm * c1_f * c2_f / (c1_f + c2_f)
    c_total = c1_f + c2_f
    rate = kvco_hz_per_v * ref_period_s / N
    system = np.array([
        [0.0, 0.0, 0.0],
        [0.0, -1.0 / tau, 0.0],
        [rate / c_total, rate * c1_f / c_total, 0.0],
    ])
    step = expm(system * ref_period_s)
    kick = step @ np.array([1.0, 1.0 / c2_f, 0.0]) * icp_a
    z = np.exp(1j * np.asarray(omega, dtype=float) * ref_period_s)
    gains = []
    for value in z:
        gains.append(np.linalg.solve(value * np.eye(3) - step, kick)[2])
    return np.array(gains)


def loop_response(icp_a, kvco_hz_per_v, r1_ohm, c1_f, c2_f, ref_period_s):
    """Unity-gain frequency (Hz) and closed-loop peaking (dB) of the sampled loop."""
    nyquist = 0.5 / ref_period_s
    freq = np.geomspace(1e3, 0.999 * nyquist, 800)
    gain = np.abs(sampled_loop_gain(icp_a, kvco_hz_per_v, r1_ohm, c1_f, c2_f, ref_period_s,
                                    2 * np.pi * freq))
    above = np.flatnonzero(gain < 1.0)
    if above.size == 0 or above[0] == 0:
        raise FitError("the open loop has no unity-gain crossing below Nyquist")
    low, high = freq[above[0] - 1], freq[above[0]]
    unity = brentq(lambda f: abs(sampled_loop_gain(icp_a, kvco_hz_per_v, r1_ohm, c1_f, c2_f,
                                                   ref_period_s, [2 * np.pi * f])[0]) - 1.0,
                   low, high, xtol=1.0)

    # closed loop, dense about the unity-gain frequency where the peak lies
    freq = np.unique(np.concatenate([freq, np.linspace(0.05 * unity, 3 * unity, 1500)]))
    loop = sampled_loop_gain(icp_a, kvco_hz_per_v, r1_ohm, c1_f, c2_f, ref_period_s,
                             2 * np.pi * freq)
    peaking = float(np.max(20 * np.log10(np.abs(loop / (1 + loop)))))
    return float(unity), peaking


def farthest_from(values, centre):
    """The value farthest from centre (the first on a tie)."""
    values = [float(v) for v in values]
    if not values:
        raise FitError("no values to judge")
    return max(values, key=lambda v: abs(v - centre))


def loop_figures(fit, results=None):
    """Peaking and bandwidth at the settled vctrl of every swept reference's kept band."""
    results = results if results is not None else reference_sweep(fit, phases=(0.0,))
    rows = []
    for fref, _, result in results:
        if result.status != "lock":
            continue
        vctrl = fit.settled_vctrl(result.band, N * fref)
        if vctrl is None:
            raise FitError(f"band {result.band} locked at {fref / 1e6:.3f} MHz outside its "
                           "measured curve")
        up, down = fit.pump(pump_code(result.band), vctrl)
        icp = 0.5 * float(up + down)
        unity, peaking = loop_response(icp, fit.gain(result.band, vctrl), fit.r1_ohm,
                                       fit.c1_f, fit.c2_f, 1.0 / fref)
        rows.append((fref, result.band, vctrl, unity / 1e6, peaking))
    if not rows:
        raise FitError("no swept reference locked, so the loop has no settled point")
    bandwidths = [row[3] for row in rows]
    peakings = [row[4] for row in rows]
    bandwidth = farthest_from(bandwidths, BANDWIDTH_CENTRE_MHZ)
    return {
        "peaking_db": max(peakings),
        "peaking_at": rows[int(np.argmax(peakings))],
        "bandwidth_at": rows[bandwidths.index(bandwidth)],
        "peaking_min_db": min(peakings),
        "bandwidth_mhz": bandwidth,
        "bandwidth_min_mhz": min(bandwidths),
        "bandwidth_max_mhz": max(bandwidths),
        "rows": rows,
    }


def step_case(fit, kind, stop=3e-6, step_time=1e-6, step_fraction=0.0025, phase_s=0.2e-9):
    """The loop bench's start: the band the search keeps at 100 MHz, vctrl settled."""
    band, _, _ = band_search(fit, REF_NOMINAL)
    vstart = fit.settled_vctrl(band, N * REF_NOMINAL)
    if vstart is None:
        raise FitError(f"band {band} does not reach {N * REF_NOMINAL / 1e9} GHz")
    period = 1.0 / REF_NOMINAL
    edges = [0.0]
    while edges[-1] < stop:
        shortened = kind == "frequency" and edges[-1] >= step_time
        edges.append(edges[-1] + (period / (1 + step_fraction) if shortened else period))
    phase = phase_s if kind == "phase" else 0.0
    errors = step_run(fit, band, pump_code(band), vstart, phase, edges)
    return band, vstart, np.array(edges), errors


def settling_time(times, errors, fraction=0.05):
    """Time after which |error - final| stays within fraction of the peak |error|."""
    final = np.mean(errors[-20:])
    limit = fraction * np.max(np.abs(errors))
    outside = np.flatnonzero(np.abs(errors - final) > limit)
    return float(times[outside[-1] + 1]) if outside.size and outside[-1] + 1 < len(times) \
        else float(times[0])


def _plot(path, times, errors, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(times * 1e6, errors * 1e12, lw=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--step", choices=("phase", "frequency"))
    parser.add_argument("--write-fit", help="write the fit as JSON to this path")
    parser.add_argument("--fit", help="use a saved fit instead of running the benches")
    parser.add_argument("--figures", help="fit from a saved JSON of bench figures")
    parser.add_argument("--lock", action="store_true", help="lock time, peaking and bandwidth")
    parser.add_argument("--folder", help="run folder for the benches")
    args = parser.parse_args(argv)
    corner = args.corner
    folder = Path(args.folder or ROOT / "build" / "model" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    if args.fit:
        print(f"model: fit from {args.fit}", flush=True)
        fit = Fit.load(args.fit)
    elif args.figures:
        print(f"model: fit from the figures in {args.figures}", flush=True)
        fit = fit_from_figures(json.loads(Path(args.figures).read_text()), corner)
    else:
        print(f"model: running the fit's benches at {corner} in {folder}", flush=True)
        fit = fit_from_benches(corner, folder / "benches")
    print(f"fit_seconds = {time.monotonic() - start:.1f}")

    if args.write_fit:
        source = (f" --figures {args.figures}" if args.figures else
                  f" --fit {args.fit}" if args.fit else "")
        fit.save(args.write_fit, generated=(
            f"generated by python -m noatak.model --write-fit {args.write_fit} --corner "
            f"{corner}{source} from the {corner} block benches (schematic); "
            "do not edit by hand"))
        print(f"model: fit written to {args.write_fit}", flush=True)

    if args.step:
        print(f"model: {args.step} step at {corner}", flush=True)
        band, vstart, edges, errors = step_case(fit, args.step)
        peak = errors[np.argmax(np.abs(errors))]
        print(f"model_step_band = {band}")
        print(f"model_step_vstart_v = {vstart:.4f}")
        print(f"model_step_peak_ps = {peak * 1e12:.2f}")
        print(f"model_step_final_ps = {np.mean(errors[-20:]) * 1e12:.2f}")
        print(f"model_step_settling_us = {settling_time(edges, errors) * 1e6:.3f}")
        picture = folder / f"step_{args.step}_{corner}.png"
        _plot(picture, edges, errors, f"{args.step} step, {corner}, band {band}, "
              f"vctrl {vstart:.3f} V")
        print(f"model: plot in {picture}", flush=True)

    if args.lock:
        print(f"model: lock sweep at {corner}", flush=True)
        begin = time.monotonic()
        results = reference_sweep(fit)
        worst, fref, phase = worst_lock(results)
        print(f"  worst at {fref / 1e6:.3f} MHz, start phase {phase * 1e9:.2f} ns", flush=True)
        figures = loop_figures(fit, [r for r in results if r[1] == START_PHASES_S[0]])
        print(f"  sweep took {time.monotonic() - begin:.0f} s", flush=True)
        for name in ("peaking_at", "bandwidth_at"):
            fref, band, vctrl, bandwidth, peaking = figures[name]
            print(f"  {name.split('_')[0]} worst at {fref / 1e6:.3f} MHz: band {band}, vctrl "
                  f"{vctrl:.3f} V, Kvco {fit.gain(band, vctrl) / 1e6:.0f} MHz/V, "
                  f"{bandwidth:.3f} MHz, {peaking:.3f} dB", flush=True)
        print(f"lock_time_us = {worst:.3f}")
        for name in ("peaking_db", "peaking_min_db", "bandwidth_mhz", "bandwidth_min_mhz",
                     "bandwidth_max_mhz"):
            print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
