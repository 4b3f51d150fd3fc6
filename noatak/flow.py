"""Flow bench: the control logic through OpenROAD"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .spice import ROOT

DESIGN = "noatak_ctrl"
PLATFORM = "ihp-sg13g2"
STAGE = re.compile(r"^Running (\S+), stage (\S+)")
SLACK_LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+([-+0-9.eE]+)$")

# beyond this the timer has no constrained path and gives its infinity
LARGEST_SLACK_NS = 1e3


class FlowError(RuntimeError):
    """The flow did not finish, or one of its reports is missing or unreadable."""


def say(text):
    print(f"flow: {text}", flush=True)


def stage_folders(work):
    """The flow's reports and logs folders under its work folder."""
    work = Path(work)
    return (work / "reports" / PLATFORM / DESIGN / "base",
            work / "logs" / PLATFORM / DESIGN / "base")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def read_corner_slack(path):
    """{(corner, check): slack in ns} from the report that flow/corner_slack.tcl writes."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unreadable line {line.strip()!r}")
        corner, check, text = match.groups()
        value = float(text)
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{path}:{number}: no constrained {check} path at {corner} ({text})")
        slacks[corner, check] = value
    if not slacks:
        raise FlowError(f"{path} holds no slack")
    return slacks


def corner_figures(slacks):
    """Setup slack at the slow corner and hold slack at the fast one."""
    figures = {}
    for name, key in (("setup_slack_ns", ("slow", "setup")), ("hold_slack_ns", ("fast", "hold"))):
        if key not in slacks:
            raise FlowError(f"no {key[1]} slack at the {key[0]} corner")
        figures[name] = slacks[key]
    return figures


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"unreadable metrics {path}: not a table")
    return metrics


def metric(metrics, key, path, kind=float):
    """One number from a metrics table; absent or not a number is an error."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path} has no number under {key}")
    if kind is int and value != int(value):
        raise FlowError(f"{path} gives {key} = {value}, not a count")
    return kind(value)


def read_route_violations(path):
    """Violations left by the detailed router, from its metrics."""
    metrics = read_metrics(path)
    count = metric(metrics, "detailedroute__route__drc_errors", path, int)
    if count < 0:
        raise FlowError(f"{path} gives a negative violation count")
    return count


def read_design(path):
    """Standard cells and their area in um2, from the final report's metrics."""
    metrics = read_metrics(path)
    return (metric(metrics, "finish__design__instance__count__stdcell", path, int),
            metric(metrics, "finish__design__instance__area__stdcell", path))


def read_results(work):
    """Every figure of a finished flow in WORK."""
    reports, logs = stage_folders(work)
    figures = {"route_violations": read_route_violations(logs / "5_2_route.json")}
    figures.update(corner_figures(read_corner_slack(reports / "6_corner_slack.rpt")))
    cells, area = read_design(logs / "6_report.json")
    figures["cells"] = cells
    figures["area_um2"] = area
    return figures


def run_flow(work, cores):
    """Run flow/run.sh to the end in WORK, its output in flow.log; return wall and CPU seconds."""
    log = Path(work) / "flow.log"
    environment = dict(os.environ, FLOW_CORES=str(cores))
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as record:
        process = subprocess.Popen(["bash", str(ROOT / "flow" / "run.sh"), str(work), "finish"],
                                   cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            record.write(line)
            match = STAGE.match(line)
            if match:
                say(f"stage {match.group(2)} ({time.monotonic() - start:.0f} s)")
        code = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if code != 0:
        raise FlowError(f"flow/run.sh stopped with exit code {code}; see {log}")
    return time.monotonic() - start, cpu


def clear(work):
    """Remove an earlier run's stages, so that every report comes from this run."""
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(Path(work) / name, ignore_errors=True)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="flow bench")
    parser.add_argument("--read-only", action="store_true",
                        help="read the reports of a finished run without running the flow")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    # Four threads: the locked limits list the flow's rows first, so sign-off starts it at once,
    # beside seven other runs, and more threads would only wait for cores.
    cores = int(os.environ.get("FLOW_CORES", "4"))
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        if args.read_only:
            wall = cpu = None
        else:
            clear(work)
            say(f"{DESIGN} on {PLATFORM} in {work}, {cores} cores")
            wall, cpu = run_flow(work, cores)
            say(f"finished in {wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU")
        figures = read_results(work)
    except FlowError as error:
        print(f"flow: cannot judge: {error}", file=sys.stderr, flush=True)
        return 2

    print(f"route_violations = {figures['route_violations']}", flush=True)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}", flush=True)
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}", flush=True)
    print(f"cells = {figures['cells']}", flush=True)
    print(f"area_um2 = {figures['area_um2']:.1f}", flush=True)
    if wall is not None:
        print(f"flow_wall_minutes = {wall / 60:.2f}", flush=True)
        print(f"flow_cpu_minutes = {cpu / 60:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
