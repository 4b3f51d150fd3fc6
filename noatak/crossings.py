"""Block benches at the crossings."""

import argparse
import json
import math
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from . import blocks, measure
from .spice import ROOT, leaf_cells, run_deck

CROSSINGS = ["ss_cold", "ff_hot_low", "ss_passives_bcs", "ff_passives_wcs"]
FOLDER = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "noatak.toml"

# shortest deck of each leaf block that still prints the figures its rows judge
DECKS = {
    "bias": "bias",
    "buffer": "buffer",
    "charge_pump": "charge_pump",
    "div16": "div16",
    "div2": "div2",
    "interpolator": "interpolator",
    "loop_filter": "loop_filter",
    "pfd": "pfd",
    "ring": "ring",
    "sampler": "sampler",
    "selector": "selector_mismatch",
    "vco": "vco",
    "vctrl_window": "vctrl_window",
}

# Longest first by the CPU of a tt run, so that the two slots end close together.
ORDER = ["selector", "buffer", "vco", "ring", "vctrl_window", "bias", "charge_pump", "pfd", "div16", "sampler",
         "interpolator", "div2", "loop_filter"]

# the figures the blocks bench forms from a deck's own figures
DERIVED = {"vco": ("vco_fmin_ghz", "vco_fmax_ghz", "band_overlap_pct")}

# Flags a deck prints to say that its block works; no row holds them, but a miss is a broken block.
FLAGS = {
    "bias": {"bias_startup_ok": dict(min=1)},
    "div2": {"div2_fmax_ok": dict(min=1)},
    "ring": {"ring_stops_when_disabled": dict(min=1)},
    "sampler": {"sampler_resolves": dict(min=1), "sampler_holds": dict(min=1)},
    "vco": {"vco_dead_points_count": dict(max=0)},
}

KEY_FIGURES = {
    "bias": ("bias_vbg_v", "bias_i_cp_ua", "bias_startup_us", "bias_power_mw"),
    "buffer": ("buffer_duty_pct", "buffer_rise_ps", "buffer_delay_ps", "buffer_trim_early_ps",
               "buffer_trim_late_ps", "buffer_trim_step_max_deg", "buffer_power_uw"),
    "charge_pump": ("cp_mismatch_max_pct", "cp_preset_v", "cp_net_charge_fc", "cp_power_mw"),
    "div16": ("div16_fb_mhz", "div16_release_to_fb_ps", "div16_fb_rise_ps", "div16_power_mw"),
    "div2": ("div2_quadrature_error_deg", "div2_swing_v", "div2_edge_10_90_ps", "div2_power_mw"),
    "interpolator": ("interp_spacing_error_deg", "interp_amp_ratio", "interp_cin_ff", "interp_power_uw"),
    "loop_filter": ("filter_r1_kohm", "filter_c1_pf", "filter_c2_pf"),
    "pfd": ("pfd_reset_pulse_ps", "pfd_deadzone_ps", "pfd_power_uw"),
    "ring": ("ring_freq_mhz", "ring_dither_step_pct", "ring_clk_rise_ps", "ring_power_uw"),
    "sampler": ("sampler_clk_to_q_ps", "sampler_data_rise_ps", "sampler_power_uw"),
    "vco": ("vco_fmin_ghz", "vco_fmax_ghz", "band_overlap_pct", "amplitude_min_v", "vmax_pair_v",
            "vco_dead_points_count"),
    "vctrl_window": ("window_low_trip_v", "window_high_trip_v", "window_mid_leak_na", "window_power_uw"),
}


def load_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += load_rows(ROOT / name)
    return rows + data.get("spec", [])


def deck_rows(block, rows):
    """The rows that hold a figure of the block's deck at every corner, so at a crossing too.

    A row takes its figure from the blocks bench or from a bench of the deck's own name.
    """
    text = (ROOT / "benches" / f"{DECKS[block]}.sp").read_text()
    derived = DERIVED.get(block, ())
    chosen = []
    for row in rows:
        source, _, figure = row["figure"].partition(".")
        if source not in ("blocks", DECKS[block]) or "corners" in row:
            continue
        if figure in derived or f'"{figure} = ' in text:
            chosen.append(row)
    for flag, limit in FLAGS.get(block, {}).items():
        chosen.append(dict(name=f"deck flag {flag}", figure=f"blocks.{flag}", **limit))
    return chosen


def judge(figures, rows, error=None):
    """Result and reasons of one run: pass, miss, no result, or ran where no row applies."""
    if error:
        return "no result", [error]
    misses, absent = [], []
    for row in rows:
        figure = row["figure"].partition(".")[2]
        value = figures.get(figure)
        if value is None or math.isnan(value):
            absent.append(f"{row['name']}: {figure} {'not printed' if value is None else 'is nan'}")
            continue
        low, high = row.get("min"), row.get("max")
        if (low is not None and value < low) or (high is not None and value > high):
            limit = " to ".join(f"{x:g}" for x in (low, high) if x is not None)
            bound = limit if low is not None and high is not None else (
                f"at least {low:g}" if low is not None else f"at most {high:g}")
            stretch = " (stretch)" if row.get("stretch") else ""
            misses.append(f"{row['name']}{stretch}: {figure} = {value:.4g}, {bound} {row.get('unit', '')}".rstrip())
    if absent:
        return "no result", absent + misses
    if misses:
        return "miss", misses
    return ("pass" if rows else "ran, no row"), []


def derive(block, figures):
    """Add the figures the blocks bench forms from the deck's own."""
    if block != "vco":
        return figures
    figures = dict(figures)
    for name in DERIVED["vco"]:
        figures.pop(name, None)
    try:
        bands = measure.band_figures(blocks.tuning_curves(figures), blocks.VMIN, blocks.VMAX)
    except measure.MeasureError as exc:
        figures["derive_error"] = str(exc)
        return figures
    figures.update(vco_fmin_ghz=bands["fmin_hz"] / 1e9, vco_fmax_ghz=bands["fmax_hz"] / 1e9,
                   band_overlap_pct=bands["overlap_pct"])
    return figures


def cells_commit():
    """The commit the cells ran at, marked when cells/ differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "cells"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head + ("+changes" if changed else "")


def run_one(block, crossing):
    """Run the block's deck at one crossing in a process of its own, so its CPU is ngspice's alone."""
    folder = FOLDER / block / crossing
    record = dict(block=block, crossing=crossing, deck=DECKS[block], folder=str(folder.relative_to(ROOT)),
                  commit=cells_commit(), figures={}, error=None)
    print(f"crossings: start {block} ({DECKS[block]}.sp) at {crossing}, {record['folder']}", flush=True)
    start = time.time()
    try:
        figures, _ = run_deck(DECKS[block], crossing, folder=folder)
        record["figures"] = derive(block, figures)
    except Exception as exc:
        record["error"] = str(exc).splitlines()[0] if str(exc) else type(exc).__name__
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    record["wall_s"] = round(time.time() - start, 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_record(block, crossing):
    path = FOLDER / block / crossing / "result.json"
    return json.loads(path.read_text()) if path.is_file() else None


def table_row(block, crossing, record, rows):
    """One line of the table from a run's record."""
    if record is None:
        return dict(block=block, crossing=crossing, result="not run", reasons=[], figures="", commit="", cpu="")
    figures = record["figures"]
    error = record["error"] or figures.get("derive_error")
    result, reasons = judge(figures, deck_rows(block, rows), error)
    shown = ", ".join(f"{name} {figures[name]:.4g}" for name in KEY_FIGURES[block]
                      if isinstance(figures.get(name), float))
    return dict(block=block, crossing=crossing, result=result, reasons=reasons, figures=shown,
                commit=record["commit"], cpu=f"{record['cpu_s']:.0f} s")


def markdown(lines):
    """The table in Markdown."""
    out = ["| block | crossing | result | figures | cells at | CPU |", "|---|---|---|---|---|---|"]
    for line in lines:
        result = line["result"] + (": " + "; ".join(line["reasons"]) if line["reasons"] else "")
        result = result.replace("|", "/")
        out.append(f"| {line['block']} | {line['crossing']} | {result} | {line['figures']} "
                   f"| {line['commit']} | {line['cpu']} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="each leaf block's shortest deck at the crossings")
    parser.add_argument("--blocks", nargs="*", help="blocks to run (default every leaf block)")
    parser.add_argument("--crossings", nargs="*", choices=CROSSINGS, help="crossings to run (default all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", action="store_true", help="print the table of the recorded runs, run nothing")
    args = parser.parse_args(argv)

    cells = [c for c in leaf_cells()]
    missing = [c for c in cells if c not in DECKS]
    if missing:
        print(f"crossings: no deck chosen for {', '.join(missing)}", flush=True)
        return 1
    chosen = args.blocks or cells
    crossings = args.crossings or CROSSINGS
    rows = load_rows()

    # Run the longest decks first, two at a time, each in a fresh process.
    if not args.table:
        runs = [(b, c) for b in sorted(chosen, key=ORDER.index) for c in crossings]
        print(f"crossings: {len(runs)} runs, {args.jobs} at a time", flush=True)
        with ProcessPoolExecutor(max_workers=args.jobs, max_tasks_per_child=1) as pool:
            pending = {pool.submit(run_one, b, c) for b, c in runs}
            done_count = 0
            while pending:
                done, pending = wait(pending, return_when=FIRST_COMPLETED)
                for job in done:
                    record = job.result()
                    done_count += 1
                    line = table_row(record["block"], record["crossing"], record, rows)
                    reasons = f" ({'; '.join(line['reasons'])})" if line["reasons"] else ""
                    print(f"crossings: [{done_count}/{len(runs)}] {record['block']} at {record['crossing']}: "
                          f"{line['result']}{reasons}, {record['cpu_s']:.0f} s CPU", flush=True)

    # Tabulate every block at every crossing, from the latest run of each.
    lines = [table_row(b, c, read_record(b, c), rows) for b in cells for c in CROSSINGS]
    text = markdown(lines)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "table.md").write_text(text)
    print(text, end="")
    counts = {}
    for line in lines:
        counts[line["result"]] = counts.get(line["result"], 0) + 1
    print("crossings: " + ", ".join(f"{n} {result}" for result, n in sorted(counts.items())), flush=True)
    failed = sum(n for result, n in counts.items() if result not in ("pass", "ran, no row"))
    if failed:
        print(f"crossings: FAILED, {failed} of {len(lines)} runs missed a row, gave no result or were not run",
              flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
