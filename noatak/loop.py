"""Closed loop started as the product starts."""

import argparse
import os
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import measure, model
from .corners import CORNERS
from .model import pump_code
from .spice import ROOT, run_deck

N = 32
REF_PERIOD = 10e-9
FIRST_EDGE = 5e-9
RELEASE_EDGE = 2
RELEASE_DELAY = 80e-12
FIRST_FB_DELAY = 1.0e-9
EDGE = 50e-12
STEP_TIME = 1e-6
STEP_FRACTION = 0.0025
STOP = 4e-6
PHASE_STOP = 1.6e-6
CHECK_CYCLES = 10
CHECK_ERROR = 100e-12
PROFILE_STOP = 30e-9
TRIM_MID = 8
# buffer input, 16.9 fF from the buffer bench at tt, as a cap_cmim of this side
BUFFER_LOAD_SIDE = "3.3u"
CURVE_VCTRL = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
SETTLING_STEP = 50e-12
TRANSISTOR_STEP = 6.25e-12
BIAS_NODES = ("a", "b", "e2", "vg", "vbg", "dl", "tail", "nb")
SAVED = {"ref": "v(ref)", "fb": "v(fb)", "lock": "v(lock)", "vctrl": "v(xpll.vctrl)",
         "mid": "v(xpll.mid)", "phase_err": "v(phase_err)", "low": "v(low)", "high": "v(high)",
         "outp": "v(xpll.outp)", "outn": "v(xpll.outn)"}
# The window's trips enter only the sequencer, never the settling run's model, so the loop runs
# no window bench.
FIT_BENCHES = ("pfd_reset", "loop_filter", "div16", "static_error")
SWAPPABLE = ("pfd", "charge_pump", "vco", "div2", "div16", "bias", "interpolator",
             "vctrl_window")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def release_time():
    return FIRST_EDGE + RELEASE_EDGE * REF_PERIOD + RELEASE_DELAY


def reference_edges(stop, step_time=STEP_TIME):
    """Rising edge times, with the period shortened by the frequency step at step_time."""
    edges = [FIRST_EDGE]
    while edges[-1] < stop:
        period = REF_PERIOD if edges[-1] < step_time else REF_PERIOD / (1 + STEP_FRACTION)
        edges.append(edges[-1] + period)
    return np.array(edges)


def released():
    """Half a period before the release edge: reference edges before it are not judged."""
    return release_time() - REF_PERIOD / 2


def pwl(name, node, points):
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def reference_source(vdd, edges):
    """A clock with 50 ps edges and 50% duty from the given rising edges."""
    points = [(0.0, 0.0)]
    for k, rise in enumerate(edges):
        period = edges[k + 1] - rise if k + 1 < len(edges) else REF_PERIOD
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return pwl("vref", "refsrc", points)


def controls(vdd, band):
    """Band, pump scale, mid trim codes, and the release of preset and DIV16."""
    lines = [f"vband{k} band{k} 0 {vdd * b}" for k, b in enumerate(bits(band, 4))]
    lines += [f"vicp{k} icp{k} 0 {vdd * b}" for k, b in enumerate(bits(pump_code(band), 2))]
    for cell in range(8):
        for k, b in enumerate(bits(TRIM_MID, 4)):
            lines.append(f"vtrim{4 * cell + k} trim{4 * cell + k} 0 {vdd * b}")
    release = release_time()
    held = [(0.0, vdd), (release, vdd), (release + EDGE, 0.0)]
    lines += [pwl("vpresetsrc", "presetsrc", held), pwl("vdivrstsrc", "divrstsrc", held)]
    return lines


def bias_seeds(corner, folder):
    """Seed the bandgap with its own operating point at this corner."""
    figures, _ = run_deck("bias_point", corner, folder=folder)
    missing = [n for n in BIAS_NODES if f"v_{n}" not in figures]
    if missing:
        raise RuntimeError(f"the bias point run printed no voltage for {missing}")
    seeds = " ".join(f"v(xpll.xbias.{n})={figures['v_' + n]:.4f}" for n in BIAS_NODES)
    if "bias_i_cp_ua" not in figures:
        raise RuntimeError("the bias point run printed no pump bias current")
    return f".nodeset {seeds}", figures["bias_i_cp_ua"]


def band_point(corner, band, vctrl, folder):
    """Oscillator frequency with DIV2 as its load, at one band and control voltage."""
    vdd = CORNERS[corner]["vdd"]
    params = {"vtune": vctrl}
    params.update({f"b{k}": vdd * b for k, b in enumerate(bits(band, 4))})
    figures, _ = run_deck("vco_point", corner, folder=folder / f"b{band}_{int(vctrl * 1000)}",
                          params=params)
    if "vco_point_ghz" not in figures:
        raise RuntimeError(f"the oscillator bench printed no frequency at band {band}")
    return figures["vco_point_ghz"] * 1e9


def choose_band(corner, preset_v, folder, band=8, target=N / REF_PERIOD):
    """Keep the nearer of the two bands around the target at the preset, as the sequencer does."""
    point = {}

    def at(b):
        if b not in point:
            point[b] = band_point(corner, b, preset_v, folder)
            print(f"  band {b} at the preset {preset_v:.3f} V: {point[b] / 1e9:.4f} GHz",
                  flush=True)
        return point[b]

    for _ in range(16):
        if at(band) > target and band > 0:
            band -= 1
        elif band < 15 and at(band + 1) <= target:
            band += 1
        else:
            break
    if band < 15 and abs(at(band + 1) - target) < abs(at(band) - target):
        band += 1
    return band


def band_curve(corner, band, folder, pool):
    """The band's measured frequency against vctrl."""
    freqs = [run.result() for run in [pool.submit(band_point, corner, band, v, folder)
                                      for v in CURVE_VCTRL]]
    for v, f in zip(CURVE_VCTRL, freqs):
        print(f"  band {band}, vctrl {v:.1f} V: {f / 1e9:.4f} GHz", flush=True)
    return np.array(CURVE_VCTRL), np.array(freqs)


def deck_figures(corner, bench, folder):
    print(f"  {bench} bench at {corner}", flush=True)
    return run_deck(bench, corner, folder=folder / bench)[0]


def fit_benches(corner, folder, pool):
    """Start the block benches the model takes besides the pump and the oscillator."""
    return [pool.submit(deck_figures, corner, bench, folder) for bench in FIT_BENCHES]


def feedback_model(curve):
    """The oscillator and both dividers as one phase model on the band's measured curve.

    The phase integrates only while DIV16 is out of reset, and the first feedback edge comes
    FIRST_FB_DELAY after the release, as the transistor divider's does.
    """
    # the model's own monotone cubic through the measured points, on a 10 mV grid
    vctrl, freq = curve
    grid = np.arange(vctrl[0], vctrl[-1] + 1e-6, 0.01)
    table = ", ".join(f"{v:.4f}, {f:.6e}"
                      for v, f in zip(grid, PchipInterpolator(vctrl, freq)(grid)))
    offset = 2 * np.pi * FIRST_FB_DELAY / REF_PERIOD
    return f"""* oscillator and dividers as one phase model, on the measured curve
.subckt feedback_model outp outn vctrl rst fb tap200 ibias_vco ibias_div2 ibias_div16 vdd vss
Bfreq freq vss v = pwl(v(vctrl), {table})
Bphase vss phase i = 2*pi*v(freq)*1e-9*(v(rst) < v(vdd)/2 ? 1 : 0)
Cphase phase vss 1e-9
Rphase phase vss 1e12
Bfb fb vss v = v(vdd)*0.5*(1 + tanh(50*sin(v(phase)/32 - {offset:.5f})))
Btap tap200 vss v = v(vdd)*0.5*(1 + tanh(50*sin(v(phase)/16 - {2 * offset:.5f})))
Rp outp vdd 1k
Rn outn vdd 1k
Rb1 ibias_vco vss 10k
Rb2 ibias_div2 vss 10k
Rb3 ibias_div16 vss 10k
.ends feedback_model
"""


def core_include(folder, swapped, curve=None):
    """Point the deck at the core, with the swapped blocks as behavioural models."""
    core = ROOT / "cells" / "pll_core.sp"
    if not swapped:
        return [f".include {core}"]
    text = core.read_text()
    models = [f".include {ROOT / 'benches' / 'swap' / 'behavioural.sp'}"]
    if swapped == "settling":
        text = re.sub(r"(?m)^xvco .* vco$",
                      "xvco outp outn vctrl div16_rst fb tap200 ibias_vco ibias_div2 "
                      "ibias_div16 vdd vss feedback_model", text)
        text = re.sub(r"(?m)^xcoil .*$", "", text)
        text = re.sub(r"(?m)^xdiv2 (.*) div2$", r"xdiv2 \1 div2_idle_model", text)
        text = re.sub(r"(?m)^xdiv16 .* div16$", "", text)
        text = re.sub(r"(?m)^\+ vdd vss interpolator$", "+ vdd vss interpolator_model", text)
        model = folder / "feedback_model.sp"
        model.write_text(feedback_model(curve))
        models.append(f".include {model}")
        swapped = ()
    for block in swapped:
        if block not in SWAPPABLE:
            raise ValueError(f"no behavioural model for {block}")
        text = re.sub(rf"(?m)^(x\S+ .*) {block}$", rf"\1 {block}_model", text)
        text = re.sub(rf"(?m)^\+ (.*) {block}$", rf"+ \1 {block}_model", text)
    copy = folder / "pll_core_swapped.sp"
    copy.write_text(text)
    return models + [f".include {copy}"]


def write_run(folder, corner, band, preset_v, seeds, stop, step_time, swapped=(), curve=None,
              step=TRANSISTOR_STEP, wload=BUFFER_LOAD_SIDE):
    """Write the run's own lines: core, sources, start values, saved vectors and transient."""
    vdd = CORNERS[corner]["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    lines = core_include(folder, swapped, curve) + controls(vdd, band)
    lines.append(reference_source(vdd, reference_edges(stop, step_time)))
    lines += [
        f".param wload={wload} trelease={release_time():.6e}",
        seeds,
        # The preset holds vctrl while the oscillator starts; a kick on one side of the tank
        # starts it.
        f".ic v(xpll.vctrl)={preset_v:.4f} v(xpll.mid)={preset_v:.4f} v(xpll.outp)=1.005",
        ".save " + " ".join(SAVED.values()),
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
    ]
    (folder / "loop_run.inc").write_text("\n".join(lines) + "\n")


def corner_seeds(folder, corner, band, preset_v, seeds, swapped=(), curve=None):
    """Every node at the corner, reached by a DC sweep of temperature from 27 C.

    At -40 C no stepping method finds the loop's operating point from the bandgap's seeds
    alone, so the deck is first solved at 27 C and carried to the corner's temperature, and
    the transient starts from every node of that solution.
    """
    temp = CORNERS[corner]["temp"]
    write_run(folder, corner, band, preset_v, seeds, 1e-9, STEP_TIME, swapped, curve)
    run = folder / "loop_run.inc"
    lines = [line for line in run.read_text().splitlines()
             if not line.startswith((".tran", ".ic", ".save"))]
    step = (temp - 27) / 10 or 1
    lines.append(f".dc temp 27 {temp} {step:.4g}")
    run.write_text("\n".join(lines) + "\n")
    run_deck("loop", corner, folder=folder, raw=folder / "dc.raw")
    point = measure.last_point(folder / "dc.raw")
    if abs(point.get("temp-sweep", 27) - temp) > 1e-6:
        raise RuntimeError(f"the temperature sweep stopped short of {temp} C")
    return measure.node_lines(".nodeset", point)


def simulate(folder, corner, band, preset_v, seeds, stop, step_time=STEP_TIME, swapped=(),
             curve=None, partial=False):
    step = SETTLING_STEP if swapped == "settling" else TRANSISTOR_STEP
    print(f"  {folder.name}: operating point carried from 27 C to the corner", flush=True)
    seeds = corner_seeds(folder / "point", corner, band, preset_v, seeds, swapped, curve)
    write_run(folder, corner, band, preset_v, seeds, stop, step_time, swapped, curve, step)
    raw = folder / "loop.raw"
    try:
        run_deck("loop", corner, folder=folder, raw=raw)
    except RuntimeError:
        if not partial:
            raise
        print(f"  the run at {folder} stopped early; reading what it wrote", flush=True)
    return measure.read_raw(raw, list(SAVED.values()), partial=partial)


def renamed(data):
    result = {"time": data["time"]}
    result.update({key: data[name] for key, name in SAVED.items() if name in data})
    return result


def settling_figures(data, vdd, stop, start=0.0):
    """Lock held at the end, final phase error and control voltage, from start on."""
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["fb"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > start]
    held = measure.lock_held_cycles(ref_edges, fb_edges, t, data["lock"] / vdd)
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges)
    tail = errors[ref_times > stop - 300e-9]
    if len(tail) == 0:
        raise RuntimeError("no paired reference and feedback edges in the last 300 ns")
    return {
        "lock_held_cycles": held,
        "final_vctrl_v": float(np.mean(data["vctrl"][t > stop - 100e-9])),
        "final_phase_error_ps": float(np.mean(tail)) * 1e12,
        "start_phase_error_ps": float(errors[0]) * 1e12,
        "peak_phase_error_ps": float(np.max(np.abs(errors))) * 1e12,
    }


def check_figures(data, vdd, start=0.0):
    """Divide ratio and the sign of the corrections, from the short run on transistors."""
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > start]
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
    before = np.interp(np.minimum(ref_times, ref_times + errors) - 0.1e-9, t, data["vctrl"])
    after = np.interp(np.maximum(ref_times, ref_times + errors) + 1e-9, t, data["vctrl"])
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


def preset_state(corner, folder):
    """Bias seeds, the pump bench with its preset, and the band the sequencer keeps at the preset."""
    vdd = CORNERS[corner]["vdd"]
    seeds, pump_bias = bias_seeds(corner, folder / "bias_point")
    figures = deck_figures(corner, "charge_pump", folder)
    if "cp_preset_v" not in figures:
        raise RuntimeError("the pump bench printed no preset voltage")
    figures["bias_i_cp_ua"] = pump_bias
    preset_v = figures["cp_preset_v"]
    print(f"  preset {preset_v:.4f} V at {corner} ({vdd} V)", flush=True)
    return seeds, figures, choose_band(corner, preset_v, folder / "vco_point")


def with_curve(figures, band, curve):
    figures.update({f"f_b{band}_v{round(v * 1000)}": f / 1e9 for v, f in zip(*curve)})


def start_state(corner, folder, jobs=1):
    """Bias seeds, the block figures, the band the sequencer keeps at the preset, its curve."""
    seeds, figures, band = preset_state(corner, folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        benches = fit_benches(corner, folder, pool)
        curve = band_curve(corner, band, folder / "vco_point", pool)
        for run in benches:
            figures.update(run.result())
    with_curve(figures, band, curve)
    return seeds, figures, band, curve


def model_agreement(figures, corner, band, preset_v, data, vdd, step_time=STEP_TIME,
                    prefix="model", need_step=True):
    """The model from the run's start, against the run, before and after the reference step.

    A whole-loop run that stopped before the step (or never had one) is judged on the phase
    step alone, with need_step False.
    """
    fit = model.fit_from_figures(figures, corner, bands=[band])
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["fb"], vdd / 2, "rise")
    ref_times, errors = measure.phase_errors(ref_edges[ref_edges > released()], fb_edges)
    predicted = model.step_run(fit, band, pump_code(band), preset_v, errors[0], ref_times)
    before = ref_times < step_time
    after = ~before
    if before.sum() < 10:
        raise RuntimeError("the run has too few edges before the reference step")
    result = {f"{prefix}_phase_error_pct": model.agreement_pct(predicted[before], errors[before])}
    if after.sum() >= 10:
        # The frequency step is judged on the error's move from its value at the step.
        base_run = errors[before][-1]
        base_model = predicted[before][-1]
        result[f"{prefix}_frequency_error_pct"] = model.agreement_pct(
            predicted[after] - base_model, errors[after] - base_run)
    elif need_step:
        raise RuntimeError("the settling run has too few edges after the reference step")
    result[f"{prefix}_final_phase_error_ps"] = float(predicted[-1]) * 1e12
    return result


def print_figures(label, figures):
    print(label)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def whole_loop(args, corner, folder):
    """Every block on transistors, for as long as asked; a stopped run is read as far as it got."""
    vdd = CORNERS[corner]["vdd"]
    seeds, bench_figures, band, curve = start_state(corner, folder, args.jobs)
    preset_v = bench_figures["cp_preset_v"]
    stop = args.stop or (PHASE_STOP if args.phase_only else STOP)
    step_time = 2 * stop if args.phase_only else STEP_TIME
    label = "phase step alone" if args.phase_only else "phase step, then the reference step at 1 us"
    length = "as far as the run in the folder got" if args.reread else f"{stop * 1e6:.2f} us"
    print(f"loop at {corner}: whole loop on transistors, {label}, {length}, band {band}",
          flush=True)
    start = cpu_seconds()
    wall = clock.time()
    if args.reread:
        # a run already made (or still running) in this folder, read as far as it got
        print("  reading the run already in the folder", flush=True)
        data = renamed(measure.read_raw(folder / "whole" / "loop.raw", list(SAVED.values()),
                                        partial=True))
    else:
        data = renamed(simulate(folder / "whole", corner, band, preset_v, seeds, stop,
                                step_time, partial=True))
    reached = float(data["time"][-1])
    figures = {"band": band, "preset_v": preset_v, "reached_us": reached * 1e6}
    try:
        figures.update(settling_figures(data, vdd, reached, released()))
    except (RuntimeError, measure.MeasureError) as error:
        print(f"  no settling figures: {error}", flush=True)
    # the loop model from the same start, over the span the run reached
    try:
        figures.update(model_agreement(bench_figures, corner, band, preset_v, data, vdd,
                                       step_time, prefix="model_whole", need_step=False))
    except (RuntimeError, measure.MeasureError, model.FitError) as error:
        print(f"  no model comparison: {error}", flush=True)
    if not args.reread:
        figures["cpu_minutes"] = (cpu_seconds() - start) / 60
        figures["wall_minutes"] = (clock.time() - wall) / 60
    print_figures(f"figures of the whole loop at {corner} (schematic)", figures)
    return 0


def profile(corner, folder):
    """CPU time of a short run with every block on transistors, then with each block swapped."""
    seeds, bench_figures, band, _ = start_state(corner, folder)
    preset_v = bench_figures["cp_preset_v"]
    times = {}
    for swapped in [()] + [(b,) for b in SWAPPABLE]:
        name = swapped[0] if swapped else "none"
        start = cpu_seconds()
        simulate(folder / f"swap_{name}", corner, band, preset_v, seeds, PROFILE_STOP,
                 2 * PROFILE_STOP, swapped)
        times[name] = cpu_seconds() - start
        print(f"  {PROFILE_STOP * 1e9:.0f} ns with {name} behavioural: {times[name]:.1f} s CPU",
              flush=True)
    for name, seconds in times.items():
        if name != "none":
            share = 100 * (times["none"] - seconds) / times["none"]
            print(f"profile_share_{name}_pct = {share:.3g}")
    print(f"profile_whole_s = {times['none']:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed loop started as the product starts")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--whole", action="store_true",
                        help="every block on transistors for the whole run (hours)")
    parser.add_argument("--phase-only", action="store_true",
                        help="with --whole: the phase step alone, no reference step")
    parser.add_argument("--stop", type=float, default=None, help="run length in seconds")
    parser.add_argument("--reread", action="store_true",
                        help="with --whole: read the run already in the folder, simulate nothing")
    parser.add_argument("--profile", action="store_true",
                        help="CPU share of each block in a 30 ns run")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corner = args.corner
    vdd = CORNERS[corner]["vdd"]
    name = ("profile" if args.profile else
            ("whole-phase" if args.phase_only else "whole") if args.whole else "substitute")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / name / corner)
    folder.mkdir(parents=True, exist_ok=True)
    if args.profile:
        return profile(corner, folder)
    if args.whole:
        return whole_loop(args, corner, folder)

    # The whole loop on transistors runs far past 30 minutes, so the settling run puts the
    # oscillator and dividers as a phase model on the band's measured curve, and a short run
    # on transistors alone shows the count and the sign of the correction.
    start = cpu_seconds()
    print(f"loop at {corner}: bias point, preset and band", flush=True)
    seeds, bench_figures, band = preset_state(corner, folder)
    preset_v = bench_figures["cp_preset_v"]
    figures = {"preset_band": band, "preset_v": preset_v}

    # Start the two long runs first, the check run before the curve that the settling run
    # needs, and the model's other benches after them.
    stop = args.stop or STOP
    check_stop = release_time() + (CHECK_CYCLES + 1.5) * REF_PERIOD
    print(f"loop: settling run of {stop * 1e6:.1f} us, oscillator and dividers as a phase model, "
          f"and {CHECK_CYCLES} reference cycles with every block on transistors", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        check = pool.submit(simulate, folder / "check", corner, band, preset_v, seeds, check_stop)
        curve = band_curve(corner, band, folder / "vco_point", pool)
        settle = pool.submit(simulate, folder / "settle", corner, band, preset_v, seeds, stop,
                             swapped="settling", curve=curve)
        benches = fit_benches(corner, folder, pool)
        settle_data, check_data = renamed(settle.result()), renamed(check.result())
        for run in benches:
            bench_figures.update(run.result())
    with_curve(bench_figures, band, curve)
    figures.update(settling_figures(settle_data, vdd, stop, released()))
    figures.update(check_figures(check_data, vdd, released()))
    print("loop: the model from the settling run's start", flush=True)
    figures.update(model_agreement(bench_figures, corner, band, preset_v, settle_data, vdd))

    figures["loop_cpu_minutes"] = (cpu_seconds() - start) / 60
    print_figures(f"figures from the settling and check runs at {corner} (schematic)", figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
