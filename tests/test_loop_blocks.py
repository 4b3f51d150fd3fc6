"""Tests of the loop and block scripts' own figures."""

import numpy as np
import pytest

from noatak import loop
from noatak import blocks
from noatak.blocks import BENCHES, power_mw, printable, start_order, tuning_curves
from noatak.measure import MeasureError

VDD = 1.2


def square(t, edges, width, high=VDD):
    """A clock that is high for `width` after each rising edge."""
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = high
    return v


def check_record(fb_late, step_sign=1.0, ratio=32, wrong_cycle=None):
    """Synthetic check run: ten cycles, the error shrinking, vctrl stepping at each pump pulse."""
    t = np.arange(0, 120e-9, 2e-12)
    ref = 5e-9 + 10e-9 * np.arange(11)
    errors = np.linspace(fb_late, -fb_late, len(ref))
    fb = ref + errors
    vctrl = np.full_like(t, 0.6)
    for k, edge in enumerate(ref):
        sign = np.sign(errors[k]) * step_sign * (-1 if k == wrong_cycle else 1)
        # the pulse starts at the earlier of the two edges
        vctrl += sign * 0.01 * (t > min(edge, fb[k]) + 0.05e-9)
    tank_period = (10e-9 + errors[1] - errors[0]) / ratio
    return {
        "time": t,
        "ref": square(t, ref, 5e-9),
        "fb": square(t, fb, 5e-9),
        "outp": 1.0 + 0.3 * np.sin(2 * np.pi * t / tank_period),
        "outn": 1.0 - 0.3 * np.sin(2 * np.pi * t / tank_period),
        "vctrl": vctrl,
    }


def test_check_late_feedback_raising_vctrl_is_right():
    figures = loop.check_figures(check_record(200e-12), VDD)
    assert figures["check_correction_ok"] == 1
    assert figures["check_error_first_ps"] == pytest.approx(200, abs=3)
    assert figures["check_first_step_mv"] == pytest.approx(10, abs=0.5)
    assert figures["check_divide_min"] == 32 and figures["check_divide_max"] == 32


def test_check_pump_of_the_wrong_sign_is_wrong():
    assert loop.check_figures(check_record(200e-12, step_sign=-1), VDD)["check_correction_ok"] == 0


def test_check_early_feedback_needs_vctrl_to_fall():
    figures = loop.check_figures(check_record(-200e-12), VDD)
    assert figures["check_correction_ok"] == 1
    assert figures["check_first_step_mv"] == pytest.approx(-10, abs=0.5)


def test_check_one_wrong_cycle_is_caught_at_either_end():
    assert loop.check_figures(check_record(200e-12, wrong_cycle=0), VDD)["check_correction_ok"] == 0
    assert loop.check_figures(check_record(200e-12, wrong_cycle=10), VDD)["check_correction_ok"] == 0


def test_check_small_errors_are_not_judged():
    figures = loop.check_figures(check_record(200e-12, wrong_cycle=5), VDD)
    assert figures["check_correction_ok"] == 1
    assert figures["check_cycles_judged"] == 6


def test_check_counts_a_wrong_ratio():
    figures = loop.check_figures(check_record(150e-12, ratio=16), VDD)
    assert figures["check_divide_max"] == 16


def test_check_without_feedback_fails():
    record = check_record(200e-12)
    record["fb"] = np.zeros_like(record["time"])
    with pytest.raises((RuntimeError, MeasureError)):
        loop.check_figures(record, VDD)


def test_reference_step_shortens_the_period_after_the_step():
    edges = np.array(loop.reference_edges(5e-9, 2e-6))
    before = np.diff(edges[edges < loop.STEP_TIME])
    after = np.diff(edges[edges > loop.STEP_TIME + 20e-9])
    assert before == pytest.approx(10e-9, rel=1e-9)
    assert after == pytest.approx(10e-9 / 1.0025, rel=1e-9)


def test_controls_set_band_pump_and_mid_trim():
    lines = loop.controls(VDD, 9)
    assert "vband0 band0 0 1.2" in lines and "vband3 band3 0 1.2" in lines
    assert "vband1 band1 0 0.0" in lines
    # bands 8 to 11 take pump code 1
    assert "vicp0 icp0 0 1.2" in lines and "vicp1 icp1 0 0.0" in lines
    assert "vtrim3 trim3 0 1.2" in lines and "vtrim0 trim0 0 0.0" in lines
    assert len([line for line in lines if line.startswith("vtrim")]) == 32


def test_pump_code_falls_with_the_band():
    assert [loop.pump_code(b) for b in (0, 3, 4, 7, 8, 11, 12, 15)] == [3, 3, 2, 2, 1, 1, 0, 0]


def test_preset_and_divider_release_on_a_reference_edge():
    lines = loop.controls(VDD, 8)
    release = loop.release_time()
    assert release == pytest.approx(loop.FIRST_EDGE + loop.RELEASE_EDGE * loop.REF_PERIOD
                                    + loop.RELEASE_DELAY)
    for name in ("vpresetsrc", "vdivrstsrc"):
        line = next(line for line in lines if line.startswith(name))
        values = [float(x) for x in line[line.index("(") + 1:-1].split()]
        times, levels = values[0::2], values[1::2]
        assert levels[0] == VDD and levels[-1] == 0.0
        assert times[1] == pytest.approx(release) and times[2] > release


def test_tuning_table_becomes_curves():
    figures = {"f_b0_v300": 3.0, "f_b0_v840": 3.05, "f_b1_v840": 3.09, "f_b1_v300": 3.04,
               "vco_power_mw": 5.0}
    curves = tuning_curves(figures)
    assert sorted(curves) == [0, 1]
    assert curves[1][0] == [0.3, 0.84]
    assert curves[1][1] == pytest.approx([3.04e9, 3.09e9])


def test_missing_tuning_table_fails():
    with pytest.raises(MeasureError):
        tuning_curves({"vco_power_mw": 5.0})


def test_power_sums_blocks_with_their_units():
    figures = {"vco_power_mw": 5.0, "div2_power_mw": 9.0, "div16_power_mw": 1.0,
               "pfd_power_uw": 100.0, "cp_power_mw": 0.5, "bias_power_mw": 0.3,
               "buffer_power_uw": 300.0, "ring_power_uw": 200.0, "sampler_power_uw": 25.0,
               "window_power_uw": 30.0}
    total, parts = power_mw(figures)
    assert parts["buffers"] == pytest.approx(2.4)
    assert parts["samplers"] == pytest.approx(0.2)
    assert parts["vctrl_window"] == pytest.approx(0.03)
    assert total == pytest.approx(5 + 9 + 1 + 0.1 + 0.5 + 0.3 + 2.4 + 0.2 + 0.2 + 0.03 + 1.0)


def test_only_prefixed_figures_are_printed():
    assert printable("vco_power_mw") and printable("window_low_trip_v")
    assert not printable("tfb1") and not printable("t20") and not printable("f_b3_v300")


def test_start_order_runs_every_bench_once():
    print("blocks: the start order holds every bench exactly once, the fit's benches first")
    order = start_order()
    assert sorted(order) == sorted(BENCHES)
    assert set(order[:len(blocks.FIT_SOURCES)]) == set(blocks.FIT_SOURCES)


def test_noise_decks_start_after_the_fit_benches_within_the_job_limit(monkeypatch, tmp_path):
    print("blocks: decks and noise decks share three jobs, the noise decks after the fit's benches")
    import threading
    import time
    lock = threading.Lock()
    state = {"active": 0, "most": 0, "ran": [], "done": set()}

    def enter(name, seconds):
        with lock:
            state["active"] += 1
            state["most"] = max(state["most"], state["active"])
            state["ran"].append(name)
        time.sleep(seconds)
        with lock:
            state["active"] -= 1
            state["done"].add(name)

    def fake_deck(bench, corner, folder):
        enter(bench, 0.05 if bench in blocks.FIT_SOURCES else 0.2)
        return {f"{bench}_figure": 1.0, "shared": BENCHES.index(bench)}, folder

    def fake_estimate(fit, corner, folder):
        assert set(blocks.FIT_SOURCES) <= state["done"]
        enter("noise", 0.1)
        return {"loop": fit}

    monkeypatch.setattr(blocks, "run_deck", fake_deck)
    monkeypatch.setattr(blocks, "deck_cpu", lambda folder, deck: 0.0)
    monkeypatch.setattr(blocks.model, "fit_from_figures", lambda figures, corner: dict(figures))
    monkeypatch.setattr(blocks.jitter, "estimate", fake_estimate)
    figures, fit, result = blocks.run_decks("tt", tmp_path, jobs=3)
    assert state["most"] <= 3
    assert sorted(state["ran"]) == sorted(BENCHES + ["noise"])
    assert state["ran"].index("noise") < len(state["ran"]) - 1
    assert figures["shared"] == len(BENCHES) - 1
    assert fit["shared"] == max(BENCHES.index(b) for b in blocks.FIT_SOURCES)
    assert result["loop"] is fit


def test_model_bench_runs_only_the_fit_decks(monkeypatch, tmp_path):
    print("blocks: the model bench runs the fit's decks and the noise decks, and no other deck")
    ran = []
    monkeypatch.setattr(blocks, "run_deck", lambda bench, corner, folder: (ran.append(bench) or {}, folder))
    monkeypatch.setattr(blocks, "deck_cpu", lambda folder, deck: 0.0)
    monkeypatch.setattr(blocks.model, "fit_from_figures", lambda figures, corner: dict(figures))
    monkeypatch.setattr(blocks.jitter, "estimate", lambda fit, corner, folder: {"loop": fit})
    blocks.run_decks("tt", tmp_path, jobs=2, benches=blocks.FIT_SOURCES)
    assert sorted(ran) == sorted(blocks.FIT_SOURCES)


def test_power_without_a_block_fails():
    with pytest.raises(KeyError):
        power_mw({"vco_power_mw": 5.0})


def test_ngspice_error_lines_are_found_and_titles_are_not():
    from noatak.spice import first_error
    assert first_error("Circuit: static error bench\nno error here") is None
    assert first_error("ok\nError: unknown subckt: x1\n") == "Error: unknown subckt: x1"
    assert first_error("ERROR: fatal error in ngspice, exit(1)") is not None
    assert first_error("doAnalyses: TRAN:  Timestep too small; error: aborted") is not None
