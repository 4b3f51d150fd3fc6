"""CPU time of a signoff run"""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# signoff writes LOG.cmd as it starts a run and LOG until the run ends
COMMAND_LOG = "command.log"
DECK_LOG = "run.log"

# a bench's own CPU time, from getrusage of its children
OWN_MINUTES = re.compile(r"(?m)^\w*cpu_minutes\s*=\s*([-+0-9.eE]+)\s*$")
OWN_SECONDS = re.compile(r"\bCPU (\d+(?:\.\d*)?) s in ngspice and (\d+(?:\.\d*)?) s in Python")
# OpenROAD flow scripts end each step's log with this line
FLOW_SECONDS = re.compile(r"CPU time: user (\d+(?:\.\d*)?) sys (\d+(?:\.\d*)?)")
# This ngspice is built with OpenMP, so it gives the process's wall time even where it says CPU.
NGSPICE_SECONDS = re.compile(r"(?m)^Total elapsed time \(seconds\) = ([0-9.eE+-]+)")


@dataclass
class Run:
    scope: str
    bench: str
    point: str
    deck: bool = False
    cpu_s: float = None
    source: str = "missing"
    ngspice_s: float = 0.0
    ngspice_logs: int = 0
    silent_logs: int = 0
    wall_s: float = None

    @property
    def name(self):
        return f"{self.scope}/{self.bench}" if self.scope else self.bench

    @property
    def corner(self):
        return self.point.split(" sample ")[0]


def point_name(folder_name):
    """signoff's point 'tt sample 3' is the folder tt_sample_3."""
    return re.sub(r"_sample_(\d+)$", r" sample \1", folder_name)


def is_ngspice_log(text):
    return "ngspice" in text[:2000].lower() or "Circuit:" in text[:4000]


def flow_seconds(text):
    lines = FLOW_SECONDS.findall(text)
    return sum(float(user) + float(system) for user, system in lines), len(lines)


def read_run(folder, scope):
    """The CPU seconds of one run folder and where they come from."""
    deck = (folder / f"{DECK_LOG}.cmd").is_file()
    log = folder / (DECK_LOG if deck else COMMAND_LOG)
    run = Run(scope, folder.parent.name, point_name(folder.name), deck)

    # take signoff's start and end marks
    mark = log.with_name(log.name + ".cmd")
    if mark.is_file() and log.is_file():
        run.wall_s = log.stat().st_mtime - mark.stat().st_mtime
    own = log.read_text(errors="replace") if log.is_file() else ""

    # sum the flow's CPU lines and ngspice's own seconds over the logs below the run
    flow, steps = 0.0, 0
    for path in sorted(folder.rglob("*.log")):
        if path == log and not deck:
            continue
        body = own if path == log else path.read_text(errors="replace")
        seconds, count = flow_seconds(body)
        flow, steps = flow + seconds, steps + count
        if not is_ngspice_log(body):
            continue
        elapsed = NGSPICE_SECONDS.findall(body)
        if elapsed:
            # A log that prints it more than once holds running totals, so the last counts.
            run.ngspice_s += float(elapsed[-1])
            run.ngspice_logs += 1
        else:
            run.silent_logs += 1
    if not steps:
        flow, steps = flow_seconds(own)

    # take the first source that gives the whole run
    minutes = OWN_MINUTES.findall(own)
    seconds = OWN_SECONDS.findall(own)
    if minutes:
        run.cpu_s, run.source = 60 * sum(map(float, minutes)), "bench's cpu_minutes"
    elif seconds:
        run.cpu_s, run.source = sum(float(a) + float(b) for a, b in seconds), "bench's CPU line"
    elif steps:
        run.cpu_s, run.source = flow, f"flow's CPU lines ({steps})"
    elif deck and run.ngspice_logs:
        run.cpu_s, run.source = run.ngspice_s, "ngspice's elapsed time, one thread"
    elif deck and run.wall_s is not None:
        run.cpu_s, run.source = run.wall_s, "signoff's marks, one ngspice thread"
    elif run.ngspice_logs and not run.silent_logs:
        run.cpu_s, run.source = run.ngspice_s, f"ngspice's elapsed time ({run.ngspice_logs} logs)"
    return run


def find_runs(root):
    """Every run folder under root: root/spec/BENCH/POINT, and the same under each fault's run."""
    marks = [mark for name in (COMMAND_LOG, DECK_LOG) for mark in root.rglob(f"{name}.cmd")]
    runs = []
    for folder in sorted({mark.parent for mark in marks}):
        relative = folder.relative_to(root)
        if len(relative.parts) < 3 or relative.parts[-3] != "spec":
            continue
        scope = str(Path(*relative.parts[:-3])) if len(relative.parts) > 3 else ""
        runs.append(read_run(folder, scope))
    return runs


def check_seconds(root):
    """Each check's wall time from signoff's report.json, where there is one."""
    report = root / "report.json"
    if not report.is_file():
        return {}
    checks = json.loads(report.read_text()).get("checks", {})
    return {name: result.get("seconds") for name, result in checks.items()}


def minutes(seconds):
    return "missing" if seconds is None else f"{seconds / 60:.1f}"


def table(runs):
    width = max(len(run.name) for run in runs)
    lines = [f"{'bench':<{width}} {'point':<18} {'CPU min':>8}  {'ngspice min':>11} {'logs':>4} "
             f"{'silent':>6}  {'wall min':>8}  CPU from"]
    for run in runs:
        ngspice = f"{run.ngspice_s / 60:.1f}" if run.ngspice_logs else "none"
        lines.append(f"{run.name:<{width}} {run.point:<18} {minutes(run.cpu_s):>8}  {ngspice:>11} "
                     f"{run.ngspice_logs:>4} {run.silent_logs:>6}  {minutes(run.wall_s):>8}  "
                     f"{run.source}")
    return lines


def total_line(label, group, width):
    known = [run.cpu_s for run in group if run.cpu_s is not None]
    missing = len(group) - len(known)
    cpu = f"{sum(known) / 60:.1f}" if known else "missing"
    walls = [run.wall_s for run in group if run.wall_s is not None]
    wall = f"{sum(walls) / 60:.1f}" if walls else "missing"
    return f"{label:<{width}} {len(group):>4} {cpu:>8} {missing:>7}  {wall:>8}"


def totals(runs):
    """Sums for each bench at each corner, each bench, and the whole run."""
    corners, benches = {}, {}
    for run in runs:
        corners.setdefault((run.name, run.corner), []).append(run)
        benches.setdefault(run.name, []).append(run)
    width = max(len(f"{name} at {corner}") for name, corner in corners)
    header = f"{'bench':<{width}} {'runs':>4} {'CPU min':>8} {'missing':>7}  {'wall min':>8}"
    lines = [header]
    lines += [total_line(f"{name} at {corner}", group, width)
              for (name, corner), group in corners.items()]
    lines += ["", header]
    lines += [total_line(name, group, width) for name, group in benches.items()]
    lines.append(total_line("all", runs, width))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench run of a signoff run folder")
    parser.add_argument("folder", nargs="?", default="build/signoff/noatak")
    args = parser.parse_args(argv)
    root = Path(args.folder)
    if not root.is_dir():
        print(f"cputime: no folder {root}", file=sys.stderr)
        return 2

    print(f"cputime: reading the run folders under {root}", flush=True)
    runs = find_runs(root)
    if not runs:
        print(f"cputime: no bench run under {root}/spec", file=sys.stderr)
        return 2
    for name, seconds in check_seconds(root).items():
        if seconds is not None:
            print(f"check {name}: {seconds / 60:.1f} min of wall time (report.json)")
    print("\n".join(table(runs)))
    print()
    print("\n".join(totals(runs)))

    print("cputime: ngspice's elapsed time and signoff's marks are wall time; for a deck run on "
          "one thread they bound its CPU from above")
    missing = [run for run in runs if run.cpu_s is None]
    for run in missing:
        print(f"cputime: no CPU time for {run.name} at {run.point}: no CPU line of its own, no "
              f"flow log, and {run.silent_logs} ngspice logs without a time", file=sys.stderr)
    print(f"cputime: {len(runs)} runs, {len(missing)} without a CPU time", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
