"""Logic bench: cocotb under Icarus and Verilator, and the Icarus reset test."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .spice import ROOT

SIMULATORS = ("icarus", "verilator")
TIMESCALE = ("1ns", "1ps")
SEED = 20260101

# toplevel parameters of each test module; a module not listed runs its namesake
SUITES = {
    "test_noatak_ctrl": ("noatak_ctrl", {"LOG_SHORT": 6, "LOG_LONG": 7}),
    "test_bist_count": ("bist_count", {"LOG_SHORT": 8, "LOG_LONG": 10}),
    "test_trim_lms_recorded": ("trim_lms", {}),
}


class LogicError(RuntimeError):
    """The bench cannot run: a tool, a source or a result is missing."""


def say(text):
    print(f"logic: {text}", flush=True)


def lint():
    """Verilator lint of the whole RTL; any warning stops the bench."""
    files = [str(path) for path in sources()]
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "noatak_ctrl",
                          *files], capture_output=True, text=True)
    if run.returncode != 0:
        raise LogicError("verilator lint of rtl/ is not clean:\n" + run.stderr.strip())


def find_modules(only=None):
    modules = sorted(p.stem for p in (ROOT / "tb").glob("test_*.py"))
    if only:
        modules = [m for m in modules if m in only]
    if not modules:
        raise LogicError("no test modules in tb/")
    return modules


def suite(module):
    if module in SUITES:
        return SUITES[module]
    return module[len("test_"):], {}


def fit_path():
    """The loop fit the closed-loop cases use: tests/cases/fit_tt.json, or LOGIC_FIT."""
    path = Path(os.environ.get("LOGIC_FIT") or ROOT / "tests" / "cases" / "fit_tt.json")
    if not path.is_file():
        raise LogicError(f"no loop fit at {path}")
    return path


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise LogicError("no RTL in rtl/")
    return files


def read_results(path, keep_skipped=True):
    """(name, passed) for every test case in a cocotb results file. A skipped case counts as
    failed, unless keep_skipped is clear (a hand run of chosen cases), when it is left out."""
    if not path.is_file():
        raise LogicError(f"no result file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LogicError(f"unreadable result file {path}: {error}") from None
    cases = []
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        if skipped and not keep_skipped:
            continue
        cases.append((case.get("name"), not failed and not skipped))
    return cases


def run_cocotb(simulator, module, folder, cases=None):
    """Build one test module's toplevel and run its cases; return [(name, passed)]."""
    from cocotb_tools import runner as cocotb_runner

    # keep the Verilator build on one core, since the machine is shared
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1

    toplevel, parameters = suite(module)
    build = folder / simulator / module
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    runner = cocotb_runner.get_runner(simulator)
    log = build / "build.log"
    build_args = ["-Wno-fatal", "-O2"] if simulator == "verilator" else []
    try:
        runner.build(sources=sources(), hdl_toplevel=toplevel, parameters=parameters,
                     build_dir=build, timescale=TIMESCALE, build_args=build_args,
                     log_file=log)
    except (SystemExit, Exception) as error:
        raise LogicError(f"{simulator} build of {toplevel} failed ({error}); see {log}") from None

    results = build / "results.xml"
    # the runner passes sys.path to the simulator's Python
    for path in (str(ROOT), str(ROOT / "tb")):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build, test_dir=build,
                    results_xml=str(results), seed=SEED, testcase=cases,
                    log_file=build / "test.log")
    except (SystemExit, Exception) as error:
        if not results.is_file():
            raise LogicError(f"{simulator} run of {module} failed ({error}); "
                             f"see {build / 'test.log'}") from None
    return read_results(results, keep_skipped=not cases)


def module_failures(outcomes):
    """Failed cases of each test module over both simulators, keyed by figure name."""
    counts = {}
    for module, results in outcomes:
        name = "failures_" + module.removeprefix("test_")
        counts[name] = counts.get(name, 0) + sum(not passed for _, passed in results)
    return counts


def reset_count(text):
    """The unknown output count that tb/reset_test.sv prints."""
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"expected one reset_unknown_outputs line, found {len(found)}")
    return int(found[0])


def run_reset_test(folder):
    """Compile and run tb/reset_test.sv under Icarus; return the unknown output count."""
    build = folder / "reset"
    build.mkdir(parents=True, exist_ok=True)
    compiled = build / "reset_test.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(compiled), "-s", "reset_test",
         str(ROOT / "tb" / "reset_test.sv"), *map(str, sources())],
        capture_output=True, text=True)
    (build / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test; see {build / 'compile.log'}")
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=build, capture_output=True, text=True)
    (build / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on the reset test; see {build / 'run.log'}")
    return reset_count(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--module", action="append", help="run only this test module")
    parser.add_argument("--simulator", action="append", choices=SIMULATORS)
    parser.add_argument("--case", action="append", help="run only this case (hand runs)")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulators = args.simulator or list(SIMULATORS)
    try:
        for tool in ("iverilog", "vvp", "verilator"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not on PATH")
        say("verilator lint of rtl/")
        lint()
        modules = find_modules(args.module)
        fit = fit_path()
        say(f"loop fit {fit}")

        misses = []
        outcomes = []
        cases = 0
        for simulator in simulators:
            for module in modules:
                say(f"{simulator}: {module}")
                start = time.monotonic()
                results = run_cocotb(simulator, module, folder, args.case)
                if not results:
                    raise LogicError(f"{simulator} ran no case of {module}")
                outcomes.append((module, results))
                for name, passed in results:
                    cases += 1
                    if not passed:
                        misses.append(f"{simulator}:{module}.{name}")
                failed = sum(not passed for _, passed in results)
                say(f"{simulator}: {module}: {len(results)} cases, {failed} failed, "
                    f"{time.monotonic() - start:.0f} s")

        say("icarus: reset test")
        unknown = run_reset_test(folder)
    except LogicError as error:
        print(f"logic: cannot run: {error}", file=sys.stderr, flush=True)
        return 2

    for miss in misses:
        print(f"miss: {miss}", flush=True)
    print(f"failures = {len(misses)}", flush=True)
    for name, count in module_failures(outcomes).items():
        print(f"{name} = {count}", flush=True)
    print(f"cases = {cases}", flush=True)
    print(f"reset_unknown_outputs = {unknown}", flush=True)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    seconds = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"logic_cpu_minutes = {seconds / 60:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
