"""Waveform and tuning-curve measurements."""

import math
import numbers
import warnings
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or curve that cannot give a figure."""


def _array(x, name, count=1, increasing=False):
    try:
        data = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None
    if data.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {data.shape}")
    if data.size < count:
        raise MeasureError(f"{name} needs at least {count} samples, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name} contains NaN or inf")
    if increasing and np.any(np.diff(data) <= 0):
        raise MeasureError(f"{name} does not strictly increase")
    return data


def _scalar(x, name):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def read_wrdata(path, names):
    """Read an ngspice wrdata file, paired or single-scale, into name -> array plus "time"."""
    names = [names] if isinstance(names, str) else list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"names must be unique, not empty and not 'time': {names}")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file at {path}")

    # Parse every token as a number
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, dtype=float, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] == 0:
        raise MeasureError(f"{path} has no rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} contains NaN or inf")

    # Split by layout
    columns = table.shape[1]
    if columns == len(names) + 1:
        time, values = table[:, 0], table[:, 1:]
    elif columns == 2 * len(names):
        time, values = table[:, 0], table[:, 1::2]
        if np.any(table[:, 0::2] != time[:, None]):
            raise MeasureError(f"{path}: the time columns differ between vectors")
    else:
        raise MeasureError(
            f"{path} has {columns} columns, expected {len(names) + 1} or {2 * len(names)}"
            f" for {len(names)} vectors")

    # Check the time order
    stuck = np.flatnonzero(np.diff(time) <= 0)
    if stuck.size:
        raise MeasureError(
            f"{path}: time does not increase at row {stuck[0] + 1}"
            " (if the steps are finer than the printed digits, set numdgt in the deck)")

    result = {name: values[:, index].copy() for index, name in enumerate(names)}
    result["time"] = time
    return result


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}, use 'rise' or 'fall'")
    t = _array(t, "time", 2, increasing=True)
    v = _array(v, "signal", 2)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} samples but the signal has {v.size}")
    level = _scalar(level, "level")

    # Count a sample exactly at the level as high, so rises and falls always alternate
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return t[index] + (level - v[index]) / slope


def transition_times(t, v, low, high, edge="rise"):
    """10-90 % rise (or 90-10 % fall) time of every complete transition."""
    low, high = _scalar(low, "low"), _scalar(high, "high")
    if high <= low:
        raise MeasureError(f"high level {high} must lie above low level {low}")
    other = "fall" if edge == "rise" else "rise"
    near = low + 0.1 * (high - low)
    far = low + 0.9 * (high - low)
    if edge == "fall":
        near, far = far, near

    # Pair each start with the next end, unless the signal turns back first
    starts = crossings(t, v, near, edge)
    ends = np.append(crossings(t, v, far, edge), np.inf)
    returns = np.append(crossings(t, v, near, other), np.inf)
    end = ends[np.searchsorted(ends, starts, "right")]
    back = returns[np.searchsorted(returns, starts, "right")]
    complete = np.isfinite(end) & (back > end)
    if not np.any(complete):
        raise MeasureError(f"no complete {edge} between {low} and {high}")
    return (end - starts)[complete]


def _rises(t, v, level, count):
    rises = crossings(t, v, level, "rise")
    if rises.size < count:
        raise MeasureError(f"{rises.size} rising crossings of {level}, need at least {count}")
    return rises


def frequency(t, v, level):
    """Mean frequency over the whole periods between rising crossings."""
    rises = _rises(t, v, level, 3)
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def duty_cycle_pct(t, v, level):
    """Mean high time over the whole periods, in percent."""
    rises = _rises(t, v, level, 2)
    falls = crossings(t, v, level, "fall")
    first = np.searchsorted(falls, rises[0])
    falls = falls[first:first + rises.size - 1]
    high = np.sum(falls - rises[:-1])
    return float(100.0 * high / (rises[-1] - rises[0]))


def phase_deg(edges_a, edges_b, period):
    """Circular mean phase of b's edges after a's edges, in [0, 360) degrees."""
    edges_a = _array(edges_a, "edges_a", 1, increasing=True)
    edges_b = _array(edges_b, "edges_b", 1, increasing=True)
    period = _scalar(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period}")

    # Measure every b edge from the last a edge at or before it
    previous = np.searchsorted(edges_a, edges_b, "right") - 1
    keep = previous >= 0
    if not np.any(keep):
        raise MeasureError("no b edge follows an a edge")
    angle = 2 * np.pi * (edges_b[keep] - edges_a[previous[keep]]) / period

    # Refuse phases spread around the circle, as from clocks at different frequencies
    resultant = np.hypot(np.mean(np.cos(angle)), np.mean(np.sin(angle)))
    if resultant < 0.5:
        raise MeasureError(f"phases spread around the circle (resultant {resultant:.2f})")
    degrees = math.degrees(math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))))
    degrees %= 360.0
    return 0.0 if degrees >= 360.0 else degrees


def _pair(ref_edges, fb_edges):
    ref = _array(ref_edges, "ref_edges", 2, increasing=True)
    fb = _array(fb_edges, "fb_edges", 1, increasing=True)
    half = 0.5 * np.median(np.diff(ref))

    # Take the nearest feedback edge on either side of each reference edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), fb[before], fb[after])
    errors = nearest - ref
    paired = np.abs(errors) < half
    if not np.any(paired):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return ref, errors, paired


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time for each paired edge (positive: feedback late)."""
    ref, errors, paired = _pair(ref_edges, fb_edges)
    return ref[paired], errors[paired]


def lock_held_cycles(ref_edges, fb_edges, lock_t, lock_v, window=50e-12, threshold=0.6):
    """Reference cycles at the end of the run with lock asserted and |error| within window."""
    ref, errors, paired = _pair(ref_edges, fb_edges)
    window, threshold = _scalar(window, "window"), _scalar(threshold, "threshold")
    lock_t = _array(lock_t, "lock_t", 2, increasing=True)
    lock_v = _array(lock_v, "lock_v", 2)
    if lock_t.size != lock_v.size:
        raise MeasureError(f"lock_t has {lock_t.size} samples but lock_v has {lock_v.size}")

    # Drop the reference edges after the last paired one, whose feedback edge is not due yet
    last = np.flatnonzero(paired)[-1]
    ref, errors, paired = ref[:last + 1], errors[:last + 1], paired[:last + 1]
    if ref[0] < lock_t[0] or ref[-1] > lock_t[-1]:
        raise MeasureError("reference edges lie outside the lock record")

    # Count good cycles back from the end
    lock = np.interp(ref, lock_t, lock_v)
    good = paired & (lock > threshold) & (np.abs(errors) <= window)
    bad = np.flatnonzero(~good)
    return int(good.size if bad.size == 0 else good.size - 1 - bad[-1])


def band_figures(curves, vmin, vmax):
    """Range, worst adjacent-band overlap and Kvco spread of a set of tuning curves."""
    vmin, vmax = _scalar(vmin, "vmin"), _scalar(vmax, "vmax")
    if vmax <= vmin:
        raise MeasureError(f"vmax {vmax} must lie above vmin {vmin}")
    bands = list(curves)
    if len(bands) < 2 or not all(isinstance(b, numbers.Integral) for b in bands):
        raise MeasureError(f"need two or more integer bands, got {bands}")
    bands.sort()
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasureError(f"bands missing from the sequence {bands}")

    # Read each band at both ends of the control range
    low, high = [], []
    for band in bands:
        try:
            vctrl, freq = curves[band]
        except (TypeError, ValueError):
            raise MeasureError(f"band {band} is not a (vctrl, frequency) pair") from None
        vctrl = _array(vctrl, f"band {band} vctrl", 2, increasing=True)
        freq = _array(freq, f"band {band} frequency", 2)
        if freq.size != vctrl.size:
            raise MeasureError(f"band {band}: {vctrl.size} vctrl but {freq.size} frequency points")
        # Accept sweep ends within 1 nV of the range, because printed sweep points can round
        if vmin < vctrl[0] - 1e-9 or vmax > vctrl[-1] + 1e-9:
            raise MeasureError(
                f"band {band} covers {vctrl[0]} to {vctrl[-1]} V, not {vmin} to {vmax} V")
        low.append(np.interp(vmin, vctrl, freq))
        high.append(np.interp(vmax, vctrl, freq))
    low, high = np.array(low), np.array(high)

    # Check the ordering before any figure is formed from it
    flat = np.flatnonzero(high <= low)
    if flat.size:
        raise MeasureError(f"frequency does not rise with vctrl in band {bands[flat[0]]}")
    if np.any(np.diff(low) <= 0):
        raise MeasureError(f"frequency at vmin does not rise with band index: {low.tolist()}")

    # Form the figures
    overlap = 100.0 * (high[:-1] - low[1:]) / (high[:-1] - low[:-1])
    kvco = (high - low) / (vmax - vmin)
    worst = int(np.argmin(overlap))
    return {
        "fmin_hz": float(low[0]),
        "fmax_hz": float(high[-1]),
        "overlap_pct": float(overlap[worst]),
        "worst_pair": int(bands[worst]),
        "kvco_min_hz_per_v": float(kvco.min()),
        "kvco_max_hz_per_v": float(kvco.max()),
    }


def worst_abs_deviation(values, target):
    """Largest |value - target| and the index of its first occurrence."""
    values = _array(values, "values")
    deviation = np.abs(values - _scalar(target, "target"))
    index = int(np.argmax(deviation))
    return float(deviation[index]), index


def _raw_table(path):
    """Header variables and the whole points of a finished binary rawfile."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no rawfile at {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary rawfile")
    return path, blob, marker


def node_lines(keyword, point, fmt=".5f", skip=None):
    """.nodeset or .ic lines, eight nodes a line, for the node voltages of a point; device-internal
    nodes (with a #) and the nodes that skip matches are left out."""
    nodes = [f"{name}={value:{fmt}}" for name, value in point.items()
             if name.startswith("v(") and "#" not in name and not (skip and skip.match(name))]
    return "\n".join(f"{keyword} " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8))


def last_point(path):
    """Every vector of a finished binary rawfile at its last point (a DC sweep's end, say)."""
    path, blob, marker = _raw_table(path)
    variables = [line.split()[1].lower() for line in
                 blob[:marker].decode("ascii", "replace").splitlines()
                 if line.startswith("\t") and len(line.split()) >= 3]
    if not variables:
        raise MeasureError(f"{path}: no variable list in the header")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + 8,
                         count=(len(blob) - marker - 8) // 8)
    if data.size < len(variables) or data.size % len(variables):
        raise MeasureError(f"{path}: {data.size} values do not fill whole points of "
                           f"{len(variables)} vectors")
    last = data[-len(variables):]
    if not np.all(np.isfinite(last)):
        raise MeasureError(f"{path}: the last point holds NaN or inf")
    return dict(zip(variables, (float(v) for v in last)))


def read_raw(path, names, partial=False):
    """Read a binary ngspice rawfile into name -> array plus "time".

    ngspice in batch mode streams the rawfile as it runs and fills in the point count at the
    end, so partial=True reads the whole points of a run that was stopped and drops a cut one.
    """
    names = [names] if isinstance(names, str) else list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"names must be unique, not empty and not 'time': {names}")
    path, blob, marker = _raw_table(path)

    # Read the header
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields, variables, in_list = {}, [], False
    for line in header:
        if in_list and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        in_list = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_list = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")
    if len(variables) != count or not variables or variables[0] != "time":
        raise MeasureError(f"{path}: variable list does not match its count or lacks time")

    # Take whole points only
    data = np.frombuffer(blob, dtype="<f8", offset=marker + 8,
                         count=(len(blob) - marker - 8) // 8)
    whole = data.size // count
    if points and whole < points:
        raise MeasureError(f"{path}: {whole} points where the header gives {points}")
    if not points and not partial:
        raise MeasureError(f"{path}: the run did not finish (no point count)")
    if points:
        whole = points
    if whole < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    table = data[:whole * count].reshape(whole, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} contains NaN or inf")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")

    # Pick the vectors
    result = {"time": table[:, 0].copy()}
    for name in names:
        key = name.lower()
        if key not in variables:
            raise MeasureError(f"{path} has no vector {name}; it has {variables[1:]}")
        result[name] = table[:, variables.index(key)].copy()
    return result
