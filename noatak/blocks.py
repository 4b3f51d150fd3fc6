"""Block benches at one corner, and the figures drawn from them."""

import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from . import jitter, measure, model, spur
from .spice import ROOT, deck_cpu, run_deck

BENCHES = ["vco", "charge_pump", "interpolator", "interpolator_trim", "static_error", "spur", "ring", "pfd", "div2",
           "sampler", "div16", "bias", "buffer", "loop_filter", "vctrl_window", "lock_detect"]

# The benches whose figures the model fit reads start first, so that the noise decks can run
# beside the rest; then the longest first, by the CPU of a tt run.
FIT_SOURCES = ("vco", "charge_pump", "pfd", "loop_filter", "div16", "vctrl_window", "static_error", "bias")
START_ORDER = ["vco", "div16", "pfd", "static_error", "charge_pump", "vctrl_window", "bias", "loop_filter",
               "buffer", "ring", "interpolator_trim", "interpolator", "spur", "sampler", "div2", "lock_detect"]
VMIN = 0.3
VMAX = 0.84
LOGIC_MW = 1.0
TUNING = re.compile(r"^f_b(\d+)_v(\d+)$")

# Only figures under a block's own prefix are printed: the decks' internal measures are not.
PREFIXES = ("pfd_", "cp_", "vco_", "amplitude_", "tank_", "kvco_", "vmax_", "band_", "div2_",
            "div16_", "bias_", "buffer_", "interp_", "ring_", "sampler_", "filter_",
            "lock_detect_", "window_", "static_", "spur_")


def tuning_curves(figures):
    """Collect the f_b<band>_v<mV> table into band -> (vctrl, frequency)."""
    points = {}
    for name, value in figures.items():
        match = TUNING.match(name)
        if match:
            band, millivolts = int(match.group(1)), int(match.group(2))
            points.setdefault(band, []).append((millivolts / 1000, value * 1e9))
    if not points:
        raise measure.MeasureError("the oscillator bench printed no tuning table")
    curves = {}
    for band, rows in points.items():
        rows.sort()
        curves[band] = ([v for v, _ in rows], [f for _, f in rows])
    return curves


def power_mw(figures):
    """Sum the blocks' supply power, with the logic's budgeted share."""
    parts = {
        "vco": figures["vco_power_mw"],
        "div2": figures["div2_power_mw"],
        "div16": figures["div16_power_mw"],
        "pfd": figures["pfd_power_uw"] / 1000,
        "charge_pump": figures["cp_power_mw"],
        "vctrl_window": figures["window_power_uw"] / 1000,
        "bias": figures["bias_power_mw"],
        "buffers": 8 * figures["buffer_power_uw"] / 1000,
        "ring": figures["ring_power_uw"] / 1000,
        "samplers": 8 * figures["sampler_power_uw"] / 1000,
        "logic": LOGIC_MW,
    }
    return sum(parts.values()), parts


def start_order(benches=BENCHES):
    """Every bench once, the known long ones first."""
    return [b for b in START_ORDER if b in benches] + [b for b in benches if b not in START_ORDER]


def printable(name):
    return name.startswith(PREFIXES) and not TUNING.match(name)


def loop_summary(fit):
    """Lock time, peaking and bandwidth from the model, and the sweep's settled points."""
    results = model.reference_sweep(fit)
    summary = {"lock_time_us": model.lock_time_us(fit, results)}
    loop = model.loop_figures(fit, [r for r in results if r[1] == results[0][1]])
    rows = loop.pop("rows")
    for name in ("peaking", "bandwidth"):
        fref, band, vctrl, _, _ = loop.pop(f"{name}_at")
        summary.update({f"{name}_at_ref_mhz": fref / 1e6, f"{name}_at_band": band,
                        f"{name}_at_vctrl_v": vctrl})
    summary.update(loop)
    return summary, rows


def loop_and_spur(figures, corner):
    """The model's loop figures, and the spur at the steepest settled point of its sweep."""
    fit = model.fit_from_figures(figures, corner)
    summary, rows = loop_summary(fit)

    # The steepest settled point of the sweep gives the largest spur.
    gain = max(float(fit.gain(band, vctrl)) for _, band, vctrl, _, _ in rows)
    summary["ref_spur_kvco_mhz_per_v"] = gain / 1e6
    summary["ref_spur_dbc"] = spur.ref_spur_dbc(figures, gain)
    return summary


def run_decks(corner, folder, jobs=2, benches=BENCHES):
    """The block decks and the noise decks; the figures, the noise decks' fit and their result."""
    def one(bench):
        print(f"blocks: {bench} at {corner}", flush=True)
        result, run_folder = run_deck(bench, corner, folder=folder / bench)
        print(f"blocks: {bench} at {corner}: {deck_cpu(run_folder, bench):.0f} s of CPU", flush=True)
        return result

    def noise(sources):
        print(f"blocks: jitter estimate at {corner}, beside the remaining decks", flush=True)
        fit = model.fit_from_figures(sources, corner)
        return fit, jitter.estimate(fit, corner, folder / "jitter")

    # Keep at most jobs runs going, and start the noise decks once the fit's benches are done.
    waiting = start_order(benches)
    running = {}
    estimate = None
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while waiting or estimate is None:
            busy = [job for job in running.values() if not job.done()]
            if estimate is not None and not estimate.done():
                busy.append(estimate)
            if estimate is None and all(running.get(b) and running[b].done() for b in FIT_SOURCES):
                sources = {}
                for bench in BENCHES:
                    if bench in FIT_SOURCES:
                        sources.update(running[bench].result())
                estimate = pool.submit(noise, sources)
            elif waiting and len(busy) < jobs:
                bench = waiting.pop(0)
                running[bench] = pool.submit(one, bench)
            else:
                wait(busy, return_when=FIRST_COMPLETED)
        figures = {}
        for bench in benches:
            figures.update(running[bench].result())
        early_fit, noise_result = estimate.result()
    return figures, early_fit, noise_result


def run(corner, folder, jobs=2):
    figures, early_fit, noise_result = run_decks(corner, folder, jobs)

    curves = tuning_curves(figures)
    bands = measure.band_figures(curves, VMIN, VMAX)
    total, parts = power_mw(figures)
    summary = {
        "vco_fmin_ghz": bands["fmin_hz"] / 1e9,
        "vco_fmax_ghz": bands["fmax_hz"] / 1e9,
        "band_overlap_pct": bands["overlap_pct"],
        "band_overlap_worst_pair": bands["worst_pair"],
        "kvco_min_mhz_per_v": bands["kvco_min_hz_per_v"] / 1e6,
        "kvco_max_mhz_per_v": bands["kvco_max_hz_per_v"] / 1e6,
        "power_mw": total,
    }
    summary.update({f"power_{name}_mw": value for name, value in parts.items()})
    print(f"blocks: model fit, lock sweep and spur at {corner}", flush=True)
    summary.update(loop_and_spur(figures, corner))
    # Run the noise decks again in the unlikely case that the whole figure set moves the fit.
    fit = model.fit_from_figures(figures, corner)
    loop = jitter.settled_loop(fit)
    if loop != noise_result["loop"] or (fit.frequency(loop.band, loop.vctrl_v)
                                        != early_fit.frequency(loop.band, loop.vctrl_v)):
        print(f"blocks: the fit moved with the last decks, jitter estimate again at {corner}", flush=True)
        noise_result = jitter.estimate(fit, corner, folder / "jitter")
    summary.update(jitter.summary(noise_result))
    return figures, summary


def run_model(corner, folder, jobs=2):
    """The decks the model's fit takes, then its loop figures and the noise estimate."""
    figures, fit, noise_result = run_decks(corner, folder, jobs, FIT_SOURCES)
    bands = measure.band_figures(tuning_curves(figures), VMIN, VMAX)
    summary = {"vco_fmin_ghz": bands["fmin_hz"] / 1e9, "vco_fmax_ghz": bands["fmax_hz"] / 1e9}
    print(f"blocks: model fit and lock sweep at {corner}", flush=True)
    summary.update(loop_summary(fit)[0])
    summary.update(jitter.summary(noise_result))
    return figures, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="every block bench at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--model", action="store_true",
                        help="run only the decks the model takes, and print the model's figures")
    # Eight decks at once, so that the chain from the fit's decks through the noise decks
    # starts early.
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / ("model" if args.model else "blocks")
                  / args.corner)
    clock = time.process_time()
    if args.model:
        figures, summary = run_model(args.corner, folder, args.jobs)
    else:
        figures, summary = run(args.corner, folder, args.jobs)
    # the lock sweep's worker processes are children too, and their time is Python's
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    workers = model.WORKER_CPU_S
    print(f"blocks: CPU {children.ru_utime + children.ru_stime - workers:.0f} s in ngspice and "
          f"{time.process_time() - clock + workers:.0f} s in Python", flush=True)
    if args.model:
        print(f"figures of the model on the decks it takes at {args.corner} (schematic; jitter "
              "a noise estimate in the model)")
        for name, value in summary.items():
            print(f"{name} = {value:.6g}")
        return 0
    print(f"figures of the block benches and the model at {args.corner} "
          "(schematic; lock time, peaking and bandwidth from the model; jitter a noise "
          "estimate in the model)")
    # the summary's own figures replace any a bench printed under the same name
    for name, value in sorted(figures.items()):
        if printable(name) and name not in summary:
            print(f"{name} = {value:.6g}")
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
