"""Tests of the CPU time table"""

import os
import shutil
from pathlib import Path

import pytest

from noatak import cputime

CASES = Path(__file__).parent / "cases"


def run_folder(root, bench, point, logs, own=None, start=1000.0, end=1600.0, deck=False):
    """A run folder as signoff lays it out, with its start and end marks."""
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    for place, case in logs.items():
        target = folder / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    name = "run.log" if deck else "command.log"
    if own:
        shutil.copy(CASES / own, folder / name)
    elif not (folder / name).exists():
        (folder / name).write_text("")
    (folder / f"{name}.cmd").write_text("cd . && bash -c true\n")
    os.utime(folder / f"{name}.cmd", (start, start))
    os.utime(folder / name, (end, end))
    return folder


@pytest.fixture
def signoff_run(tmp_path):
    root = tmp_path / "noatak"
    run_folder(root, "loop", "tt", {"check/loop.log": "cputime_ngspice_timed.log",
                                    "static_error/static_error.log": "cputime_ngspice_silent.log"},
               own="cputime_loop_command.log", end=1000.0 + 960.0)
    run_folder(root, "spacing", "ss_hot_sample_2", {}, own="cputime_spacing_command.log")
    run_folder(root, "buffer_mismatch", "tt_sample_1", {}, own="cputime_ngspice_silent.log",
               deck=True)
    run_folder(root, "vctrl_window", "ff_cold", {}, own="cputime_ngspice_timed.log", deck=True)
    run_folder(root, "flow", "tt", {"logs/2_1_floorplan.log": "cputime_flow_step.log",
                                    "logs/3_3_place_gp.log": "cputime_flow_step.log"})
    run_folder(root / "faults" / "slow_pump" / "run", "loop", "ff_cold",
               {"check/loop.log": "cputime_ngspice_timed.log"})
    return root


@pytest.fixture
def blocks_run(signoff_run):
    run_folder(signoff_run, "blocks", "ss_hot", {"pfd/pfd.log": "cputime_ngspice_silent.log"})
    return signoff_run


def by_name(runs):
    return {(run.scope, run.bench, run.point): run for run in runs}


def test_point_names_keep_the_corner_and_the_sample():
    print("cputime: folder names to signoff's points")
    assert cputime.point_name("ss_hot_sample_12") == "ss_hot sample 12"
    assert cputime.point_name("ff_cold") == "ff_cold"


SOURCES = [
    (("", "loop", "tt"), 31.5 * 60, "bench's cpu_minutes"),
    (("", "spacing", "ss_hot sample 2"), 1020.0, "bench's CPU line"),
    (("", "buffer_mismatch", "tt sample 1"), 600.0, "signoff's marks, one ngspice thread"),
    (("", "vctrl_window", "ff_cold"), 846.0, "ngspice's elapsed time, one thread"),
    (("", "flow", "tt"), 2 * (71.2 + 3.8), "flow's CPU lines (2)"),
    (("faults/slow_pump/run", "loop", "ff_cold"), 846.0, "ngspice's elapsed time (1 logs)"),
]


@pytest.mark.parametrize("key, seconds, source", SOURCES, ids=["/".join(s[0]) for s in SOURCES])
def test_each_run_takes_its_first_source(signoff_run, key, seconds, source):
    print(f"cputime: {' '.join(key)} from {source}")
    run = by_name(cputime.find_runs(signoff_run))[key]
    assert run.cpu_s == pytest.approx(seconds)
    assert run.source == source


def test_loop_run_counts_its_ngspice_logs_and_marks(signoff_run):
    print("cputime: loop run with its own figure, one timed and one silent ngspice log")
    run = by_name(cputime.find_runs(signoff_run))[("", "loop", "tt")]
    assert run.ngspice_s == pytest.approx(846.0)
    assert (run.ngspice_logs, run.silent_logs) == (1, 1)
    assert run.wall_s == pytest.approx(960.0)
    assert run.corner == "tt"


def test_deck_run_is_its_own_ngspice_log(signoff_run):
    print("cputime: a deck run's log is its one ngspice log")
    run = by_name(cputime.find_runs(signoff_run))[("", "buffer_mismatch", "tt sample 1")]
    assert run.deck and run.corner == "tt"
    assert (run.ngspice_logs, run.silent_logs) == (0, 1)


def test_table_sums_each_corner_and_bench(signoff_run, capsys):
    print("cputime: the printed table")
    assert cputime.main([str(signoff_run)]) == 0
    out = capsys.readouterr().out
    corner = next(line for line in out.splitlines() if line.startswith("spacing at ss_hot "))
    assert corner.split()[3:6] == ["1", "17.0", "0"]
    total = next(line for line in out.splitlines() if line.startswith("all "))
    seconds = 31.5 * 60 + 1020 + 600 + 846 + 150 + 846
    assert total.split()[1:4] == ["6", f"{seconds / 60:.1f}", "0"]


def test_run_without_a_time_fails(blocks_run, capsys):
    print("cputime: command run with a silent ngspice log and no CPU line")
    run = by_name(cputime.find_runs(blocks_run))[("", "blocks", "ss_hot")]
    assert run.cpu_s is None
    assert run.source == "missing"
    assert cputime.main([str(blocks_run)]) == 1
    captured = capsys.readouterr()
    assert "no CPU time for blocks at ss_hot" in captured.err
    assert "1 without a CPU time" in captured.out


def test_no_run_folder_is_an_error(tmp_path):
    print("cputime: a folder with no runs")
    assert cputime.main([str(tmp_path)]) == 2
