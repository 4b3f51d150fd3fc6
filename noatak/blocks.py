"""Block benches at one corner, and the figures drawn from them."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure
from .spice import ROOT, run_deck

BENCHES = ["interpolator", "ring", "pfd", "vco", "charge_pump", "div2", "sampler", "div16",
           "bias", "buffer", "loop_filter", "lock_detect"]
VMIN = 0.3
VMAX = 0.84
LOGIC_MW = 1.0
TUNING = re.compile(r"^f_b(\d+)_v(\d+)$")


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
        "bias": figures["bias_power_mw"],
        "buffers": 8 * figures["buffer_power_uw"] / 1000,
        "ring": figures["ring_power_uw"] / 1000,
        "samplers": 8 * figures["sampler_power_uw"] / 1000,
        "logic": LOGIC_MW,
    }
    return sum(parts.values()), parts


def run(corner, folder, jobs=2):
    figures = {}

    def one(bench):
        print(f"blocks: {bench} at {corner}", flush=True)
        result, _ = run_deck(bench, corner, folder=folder / bench)
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(one, BENCHES):
            figures.update(result)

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
    return figures, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="every block bench at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks" / args.corner)
    figures, summary = run(args.corner, folder, args.jobs)
    # the summary's own figures replace any a bench printed under the same name
    for name, value in sorted(figures.items()):
        if not TUNING.match(name) and name not in summary:
            print(f"{name} = {value:.6g}")
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
