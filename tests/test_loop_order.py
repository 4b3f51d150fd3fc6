"""Tests of the loop bench's run order."""

import numpy as np

from noatak import loop


def test_long_runs_start_first_and_no_window_bench(monkeypatch, tmp_path, capsys):
    print("loop: check run, curve, settling run, then the model's benches, on one job")
    started = []

    def deck(name, corner, folder=None, **_):
        started.append(name)
        figures = {"cp_preset_v": 0.56} if name == "charge_pump" else {}
        return figures, folder

    def point(corner, band, vctrl, folder):
        started.append(f"vco_point b{band} {vctrl:.3f}")
        return 3.18e9 + (band - 8) * 40e6 + (vctrl - 0.5) * 0.1e9

    def simulate(folder, *args, **options):
        started.append(folder.name)
        return {"time": np.zeros(1)}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(loop, "run_deck", deck)
    monkeypatch.setattr(loop, "bias_seeds", lambda corner, folder: (".nodeset v(x)=0", 50.0))
    monkeypatch.setattr(loop, "band_point", point)
    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "settling_figures", lambda *args: {"lock_held_cycles": 1})
    monkeypatch.setattr(loop, "check_figures", lambda *args: {"check_correction_ok": 1})
    monkeypatch.setattr(loop, "model_agreement", lambda figures, *args: {
        "model_figures": float(len(figures))})
    assert loop.main(["--corner", "tt", "--jobs", "1"]) == 0

    curve = [f"vco_point b8 {v:.3f}" for v in loop.CURVE_VCTRL]
    assert started[:3] == ["charge_pump", "vco_point b8 0.560", "vco_point b9 0.560"]
    after_band = started[started.index("check"):]
    assert after_band == ["check", *curve, "settle", *loop.FIT_BENCHES]
    assert "vctrl_window" not in started
    out = capsys.readouterr().out
    # pump, bias current and the seven curve points reach the model
    assert f"model_figures = {2 + len(loop.CURVE_VCTRL)}" in out
    assert np.isfinite(float(out.split("loop_cpu_minutes = ")[1].split()[0]))
