"""Closed loop from a preset band and control voltage."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure
from .corners import CORNERS
from .spice import ROOT, run_deck

N = 32
REF_PERIOD = 10e-9
PHASE_ERROR = 0.2e-9
STEP_TIME = 1e-6
STEP_FRACTION = 0.0025
STOP = 3e-6
CHECK_CYCLES = 10
CHECK_ERROR = 100e-12
EDGE = 50e-12
PRERUN = 20e-9
STARTUP = 4e-9
TRIM_MID = 8
PUMP_CODE = 2
VSTART_LOW = 0.35
VSTART_HIGH = 0.85
BAND_STEP_ESTIMATE = 40e6
SWAPPABLE = ("pfd", "charge_pump", "vco", "div2", "div16", "bias")
SETTLING_SWAP = ("vco", "div2", "div16")
SETTLING_STEP = 50e-12
VECTORS = ["ref", "fb", "lock", "vctrl", "phase_err", "outp", "outn"]


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def controls(vdd, band):
    """Source lines for the band, pump scale and mid trim codes."""
    lines = [f"vband{k} band{k} 0 {vdd * b}" for k, b in enumerate(bits(band, 4))]
    lines += [f"vicp{k} icp{k} 0 {vdd * b}" for k, b in enumerate(bits(PUMP_CODE, 2))]
    for cell in range(8):
        for k, b in enumerate(bits(TRIM_MID, 4)):
            lines.append(f"vtrim{4 * cell + k} trim{4 * cell + k} 0 {vdd * b}")
    return lines


def reference_edges(first, stop, step_time=STEP_TIME):
    """Rising edge times, with the period shortened by the frequency step at step_time."""
    edges = [first]
    while edges[-1] < stop:
        period = REF_PERIOD if edges[-1] < step_time else REF_PERIOD / (1 + STEP_FRACTION)
        edges.append(edges[-1] + period)
    return edges


def reference_source(vdd, edges):
    """A PWL clock with 50 ps edges and 50% duty from the given rising edges."""
    points = [(0.0, 0.0)]
    for k, rise in enumerate(edges):
        period = (edges[k + 1] - rise) if k + 1 < len(edges) else REF_PERIOD
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"vref refsrc 0 pwl({body})"


def oscillator_fit(corner, band, folder):
    """Fit the band's frequency against vctrl from two oscillator runs."""
    vdd = CORNERS[corner]["vdd"]
    points = []
    for vtune in (0.45, 0.75):
        params = {"vtune": vtune}
        params.update({f"b{k}": vdd * b for k, b in enumerate(bits(band, 4))})
        figures, _ = run_deck("vco_point", corner, folder=folder / f"vco_b{band}_{vtune}",
                              params=params)
        if "vco_point_ghz" not in figures:
            raise RuntimeError("the oscillator bench printed no frequency")
        points.append((vtune, figures["vco_point_ghz"] * 1e9))
        print(f"  band {band}, vctrl {vtune} V: {points[-1][1] / 1e9:.4f} GHz", flush=True)
    (v1, f1), (v2, f2) = points
    gain = (f2 - f1) / (v2 - v1)
    if gain <= 0:
        raise RuntimeError(f"oscillator gain is not positive: {gain:.3g} Hz/V")
    return v1, f1, gain


def preset_band(corner, band, folder, tries=4):
    """Step from the given band until one reaches N times the reference near mid-range."""
    for _ in range(tries):
        v1, f1, gain = oscillator_fit(corner, band, folder)
        vstart = v1 + (N / REF_PERIOD - f1) / gain
        if VSTART_LOW <= vstart <= VSTART_HIGH:
            return band, vstart, f1 + gain * (0.3 - v1), gain
        step = int(round((vstart - 0.6) * gain / BAND_STEP_ESTIMATE)) or (1 if vstart > 0.6 else -1)
        band = min(15, max(0, band + step))
        print(f"  out of range, trying band {band}", flush=True)
    raise RuntimeError(f"no band reaches {N / REF_PERIOD / 1e9} GHz within "
                       f"{VSTART_LOW} to {VSTART_HIGH} V")


def core_include(folder, swapped, fit=None):
    """Point the deck at the core, with the swapped blocks as behavioural models."""
    core = ROOT / "cells" / "pll_core.sp"
    if not swapped:
        return [f".include {core}"]
    text = core.read_text()
    if swapped == SETTLING_SWAP:
        text = re.sub(r"(?m)^xvco .* vco$",
                      "xvco outp outn vctrl fb tap200 ibias_vco ibias_div2 ibias_div16 vdd vss "
                      f"feedback_model f0={fit[0]:.6e} kvco={fit[1]:.6e}", text)
        text = re.sub(r"(?m)^xdiv2 (.*) div2$", r"xdiv2 \1 div2_idle_model", text)
        text = re.sub(r"(?m)^xdiv16 .* div16$", "", text)
        text = re.sub(r"(?m)^\+ vdd vss interpolator$", "+ vdd vss interpolator_idle_model", text)
        swapped = ()
    for block in swapped:
        if block not in SWAPPABLE:
            raise ValueError(f"no behavioural model for {block}")
        model = f"{block}_model"
        if block == "vco" and fit is not None:
            # the fitted oscillator ignores the band inputs
            model += f" f0={fit[0]:.6e} fstep=0 kvco={fit[1]:.6e}"
        text = re.sub(rf"(?m)^(x\S+ .*) {block}$", rf"\1 {model}", text)
    copy = folder / "pll_core_swapped.sp"
    copy.write_text(text)
    return [f".include {ROOT / 'benches' / 'swap' / 'behavioural.sp'}", f".include {copy}"]


def write_run(folder, vdd, band, vstart, first, stop, swapped=(), fit=None, step=6.25e-12,
              step_time=STEP_TIME):
    """Write the run's own lines: core, sources, start values and the transient."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = core_include(folder, swapped, fit) + controls(vdd, band)
    if first is None:
        lines.append("vref refsrc 0 0")
    else:
        lines.append(reference_source(vdd, reference_edges(first, stop, step_time)))
    lines += [
        # A kick on one side of the tank starts the oscillator. Forcing both sides left the
        # bandgap without an operating point.
        f".ic v(xpll.vctrl)={vstart:.5f} v(xpll.xfilter.mid)={vstart:.5f} v(xpll.outp)=1.005",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
    ]
    (folder / "loop_run.inc").write_text("\n".join(lines) + "\n")


def simulate(corner, folder, band, vstart, stop, swapped=(), fit=None, step_time=STEP_TIME):
    step = SETTLING_STEP if swapped == SETTLING_SWAP else 6.25e-12
    """Pre-run for the feedback phase, then the run with the reference placed against it."""
    vdd = CORNERS[corner]["vdd"]
    pre = folder / "prerun"
    write_run(pre, vdd, band, vstart, None, PRERUN, swapped, fit, step)
    run_deck("loop", corner, folder=pre)
    data = measure.read_wrdata(pre / "loop.dat", VECTORS)
    fb_edges = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > STARTUP]
    if len(fb_edges) == 0:
        raise RuntimeError("the feedback divider gave no edge in the pre-run")

    # lead the first settled feedback edge by the phase error
    first = fb_edges[0] - PHASE_ERROR
    print(f"  feedback edge at {fb_edges[0] * 1e9:.3f} ns, first reference edge at "
          f"{first * 1e9:.3f} ns", flush=True)
    main = folder / "run"
    write_run(main, vdd, band, vstart, first, stop, swapped, fit, step, step_time)
    run_deck("loop", corner, folder=main)
    return measure.read_wrdata(main / "loop.dat", VECTORS)


def settling_figures(data, vdd, stop):
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["fb"], vdd / 2, "rise")
    held = measure.lock_held_cycles(ref_edges, fb_edges, t, data["lock"] / vdd)
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges)
    tail = errors[ref_times > stop - 300e-9]
    if len(tail) == 0:
        raise RuntimeError("no paired reference and feedback edges in the last 300 ns")
    return {
        "lock_held_cycles": held,
        "final_vctrl_v": float(np.mean(data["vctrl"][t > stop - 100e-9])),
        "final_phase_error_ps": float(np.mean(tail)) * 1e12,
        "peak_phase_error_ps": float(np.max(np.abs(errors))) * 1e12,
    }


def check_figures(data, vdd):
    """Divide ratio and the sign of the corrections, from a short run started in lock."""
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["fb"], vdd / 2, "rise")
    tank = measure.crossings(t, data["outp"] - data["outn"], 0.0, "rise")
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < CHECK_CYCLES - 1:
        raise RuntimeError(f"only {len(errors)} paired edges in the transistor check")
    counts = [np.count_nonzero((tank >= a) & (tank < b)) for a, b in zip(fb_edges, fb_edges[1:])]
    if not counts:
        raise RuntimeError("fewer than two feedback edges in the transistor check")

    # Each pump pulse must move vctrl the way that shrinks the error. Cycles with less than
    # CHECK_ERROR of error are left out, because the pump's own offset and ripple decide there.
    # measure from before the earlier of the two edges, where the first pulse starts
    before = np.interp(np.minimum(ref_times, ref_times + errors) - 0.1e-9, t, data["vctrl"])
    after = np.interp(ref_times + 1e-9, t, data["vctrl"])
    judged = np.abs(errors) >= CHECK_ERROR
    if not judged.any():
        raise RuntimeError("no cycle of the transistor check has a phase error to correct")
    right = np.sign(after - before)[judged] == np.sign(errors)[judged]
    return {
        "check_divide_min": int(min(counts)),
        "check_divide_max": int(max(counts)),
        "check_error_first_ps": errors[0] * 1e12,
        "check_error_last_ps": errors[-1] * 1e12,
        "check_first_step_mv": (after[0] - before[0]) * 1e3,
        "check_cycles_judged": int(judged.sum()),
        "check_correction_ok": int(right.all()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed loop from a preset band and vctrl")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--full", action="store_true",
                        help="settle with every block on transistors (long)")
    parser.add_argument("--stop", type=float, default=STOP,
                        help="length of the settling run in seconds")
    parser.add_argument("--step-time", type=float, default=STEP_TIME,
                        help="time of the reference frequency step in seconds")
    parser.add_argument("--swap", default="",
                        help="blocks to run as behavioural models, comma-separated")
    args = parser.parse_args(argv)
    corner = args.corner
    vdd = CORNERS[corner]["vdd"]
    swap = tuple(b for b in args.swap.split(",") if b)
    name = "full" if args.full else ("swap-" + "-".join(swap) if swap else "substitute")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / name / corner)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    figures = {}

    print(f"loop at {corner}: oscillator fit and preset band", flush=True)
    band, vstart, f0, gain = preset_band(corner, args.band, folder / "fit")
    print(f"  band {band}, start vctrl {vstart:.4f} V, gain {gain / 1e6:.1f} MHz/V", flush=True)
    figures.update(preset_band=band, start_vctrl_v=vstart, fit_kvco_mhz_per_v=gain / 1e6)

    if args.full or swap:
        label = "every block on transistors" if args.full else "swapped: " + ", ".join(swap)
        print(f"loop: settling run of {args.stop * 1e6:.1f} us, {label}", flush=True)
        data = simulate(corner, folder / "settle", band, vstart, args.stop, swap, (f0, gain),
                        args.step_time)
        figures.update(settling_figures(data, vdd, args.stop))
    else:
        # The whole loop on transistors runs far past 30 minutes, so the settling run puts the
        # oscillator and dividers as behavioural models fitted at this corner, and a short run
        # on transistors alone shows the count and the sign of the correction.
        print(f"loop: settling run of {STOP * 1e6:.1f} us with the oscillator and dividers "
              "behavioural, fitted at this corner", flush=True)
        data = simulate(corner, folder / "settle", band, vstart, STOP, SETTLING_SWAP, (f0, gain))
        figures.update(settling_figures(data, vdd, STOP))
        cycles = PRERUN + (CHECK_CYCLES + 1) * REF_PERIOD
        print(f"loop: {CHECK_CYCLES} reference cycles with every block on transistors", flush=True)
        data = simulate(corner, folder / "check", band, vstart, cycles)
        figures.update(check_figures(data, vdd))

    figures["loop_cpu_minutes"] = (cpu_seconds() - start) / 60
    print(f"figures from the {name} runs at {corner} (schematic)")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
