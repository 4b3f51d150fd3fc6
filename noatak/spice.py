"""Run one ngspice deck at one corner in its own folder."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from .corners import CORNERS

ROOT = Path(__file__).resolve().parent.parent
PARENTS = {"pll_core", "monitor"}
DRAWN = {"interpolator"}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CPU_SECONDS = {}
_CPU_LOCK = threading.Lock()
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"PDK not found at {kit}")
    return kit


def leaf_cells():
    return sorted(p.stem for p in (ROOT / "cells").glob("*.sp") if p.stem not in PARENTS)


def write_header(path, corner, mismatch=False):
    """Write the model header that signoff writes for a corner."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if mismatch else ""
    dio = {"typ": "dio_tt", "bcs": "dio_ff", "wcs": "dio_ss"}.get(c["res"], "dio_tt")
    lines = [
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{c['process']}{suffix}",
        f".lib {models}/cornerRES.lib res_{c['res']}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {models}/cornerDIO.lib {dio}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def cell_netlist(name):
    """A drawn cell's extracted netlist, else its schematic."""
    if name not in DRAWN:
        return ROOT / "cells" / f"{name}.sp"
    extracted = ROOT / "build" / "extracted" / f"{name}.spice"
    if not extracted.is_file():
        raise RuntimeError(f"{name} is drawn but {extracted} is missing: run make layout first")
    return extracted


def write_netlist(path, cells=None):
    """Concatenate the leaf cells, as signoff does for a bench."""
    names = cells or leaf_cells()
    parts = [f"* cells: {' '.join(names)}"]
    for name in names:
        parts.append(cell_netlist(name).read_text())
    Path(path).write_text("\n".join(parts) + "\n")


def write_spiceinit(folder):
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI]
    lines.append("set num_threads=1")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(bench_text, header, netlist, params=None):
    """Put the header, cells, coil and parameters under the deck's title line."""
    lines = bench_text.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith("."):
        raise ValueError("a deck must begin with its title line")
    includes = [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'models' / 'coil.sp'}",
    ]
    includes += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0]] + includes + lines[1:]) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def first_error(log):
    """The first error line of an ngspice log, or None.

    ngspice starts its error lines with the word or puts it before a colon, so a title or a
    comment that merely holds the word is not taken for one.
    """
    for line in log.splitlines():
        if re.search(r"^\s*error\b|\berror\s*:", line, re.I):
            return line.strip()
    return None


def run_deck(deck, corner="tt", folder=None, header=None, netlist=None, params=None, raw=None):
    """Run benches/DECK.sp (or a path) at a corner; return its printed figures and log.

    With raw set, ngspice streams every saved vector to that rawfile as it runs.
    """
    deck = Path(deck)
    if not deck.suffix:
        deck = ROOT / "benches" / f"{deck}.sp"
    folder = Path(folder or ROOT / "build" / "bench" / deck.stem / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = folder / "header.spice"
        write_header(header, corner)
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = folder / "cells.spice"
        write_netlist(netlist)
    write_spiceinit(folder)
    run = folder / f"{deck.stem}.sp"
    run.write_text(compose(deck.read_text(), header, netlist, params))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root().parent))
    command = ["ngspice", "-b"] + (["-r", str(raw)] if raw else []) + [run.name]
    stdout, stderr, code, seconds = _run_timed(command, folder, env, deck.stem)
    log = stdout + stderr + f"\nngspice CPU {seconds:.1f} s\n"
    (folder / f"{deck.stem}.log").write_text(log)
    with _CPU_LOCK:
        CPU_SECONDS[str(folder / deck.stem)] = seconds
    if code != 0:
        raise RuntimeError(f"ngspice failed on {deck.name} at {corner}; see {folder}")
    error = first_error(log)
    if error:
        raise RuntimeError(f"ngspice error in {deck.name} at {corner}: {error}")
    return parse_figures(stdout), folder


def _run_timed(command, folder, env, stem):
    """Run a command with its output in files; return its stdout, stderr, exit code and CPU seconds.

    The child is reaped with wait4, which gives its own CPU time even while other threads run decks.
    """
    out_path, err_path = folder / f"{stem}.stdout", folder / f"{stem}.stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    stdout, stderr = out_path.read_text(errors="replace"), err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    return stdout, stderr, process.returncode, usage.ru_utime + usage.ru_stime


def deck_cpu(folder, deck):
    """CPU seconds of the last run of DECK in FOLDER, or None."""
    with _CPU_LOCK:
        return CPU_SECONDS.get(str(Path(folder).resolve() / Path(deck).stem))


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    print(f"running {args.deck} at {args.corner}", flush=True)
    figures, folder = run_deck(args.deck, args.corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {folder}")


if __name__ == "__main__":
    sys.exit(main())
