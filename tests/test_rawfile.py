"""Binary rawfile reader."""

import numpy as np
import pytest

from noatak import measure


def write_raw(path, columns, names, points=None, cut=0):
    """Write a real binary rawfile as ngspice does, cut by some bytes at the end."""
    table = np.column_stack(columns).astype("<f8")
    count = table.shape[0] if points is None else points
    lines = ["Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    blob = ("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes()
    path.write_bytes(blob[:len(blob) - cut] if cut else blob)
    return path


def test_reads_known_vectors(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    raw = write_raw(tmp_path / "a.raw", [t, 2 * t, -t], ["time", "v(a)", "v(b)"])
    data = measure.read_raw(raw, ["v(b)", "v(a)"])
    assert np.allclose(data["time"], t)
    assert np.allclose(data["v(a)"], 2 * t)
    assert np.allclose(data["v(b)"], -t)


def test_stopped_run_keeps_whole_points(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    raw = write_raw(tmp_path / "b.raw", [t, t], ["time", "v(a)"], points=0, cut=12)
    with pytest.raises(measure.MeasureError, match="did not finish"):
        measure.read_raw(raw, ["v(a)"])
    data = measure.read_raw(raw, ["v(a)"], partial=True)
    assert len(data["time"]) == 10
    assert data["time"][-1] == pytest.approx(0.9e-9)


def test_short_file_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    raw = write_raw(tmp_path / "c.raw", [t, t], ["time", "v(a)"], cut=40)
    with pytest.raises(measure.MeasureError, match="points where the header"):
        measure.read_raw(raw, ["v(a)"])


def test_missing_vector_and_garbled_header_fail(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    raw = write_raw(tmp_path / "d.raw", [t, t], ["time", "v(a)"])
    with pytest.raises(measure.MeasureError, match="no vector"):
        measure.read_raw(raw, ["v(z)"])
    text = tmp_path / "e.raw"
    text.write_bytes(b"Title: case\nNo. Variables: x\nBinary:\n" + bytes(16))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(text, ["v(a)"])
    with pytest.raises(measure.MeasureError, match="no rawfile"):
        measure.read_raw(tmp_path / "none.raw", ["v(a)"])


def test_last_point_of_a_sweep(tmp_path):
    sweep = np.array([27.0, 0.0, -40.0])
    raw = write_raw(tmp_path / "f.raw", [sweep, 0.67 + 0 * sweep, [0.1, 0.2, 0.3]],
                    ["temp-sweep", "v(xpll.xbias.vbg)", "v(a)"])
    point = measure.last_point(raw)
    assert point["temp-sweep"] == -40.0
    assert point["v(a)"] == pytest.approx(0.3)
    assert point["v(xpll.xbias.vbg)"] == pytest.approx(0.67)


def test_last_point_of_a_cut_file_fails(tmp_path):
    sweep = np.array([27.0, 0.0, -40.0])
    raw = write_raw(tmp_path / "g.raw", [sweep, sweep], ["temp-sweep", "v(a)"], cut=8)
    with pytest.raises(measure.MeasureError, match="whole points"):
        measure.last_point(raw)
