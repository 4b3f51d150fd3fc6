"""Loop model and sequencer"""

import json
import math

import numpy as np
import pytest

from noatak import model
from noatak.model import Fit, FitError, LoopModel

VDD = 1.2
N = 32
REF_PERIOD = 10e-9


def straight_fit(icp=100e-6, kvco=80e6, r1=10e3, c1=100e-12, c2=0.2e-12, f_centre=3.2e9):
    """A linear loop: straight tuning line, constant pump current."""
    vctrl = [0.0, 0.6, VDD]
    freq = [f_centre + kvco * (v - 0.6) for v in vctrl]
    pump = ([0.01, VDD - 0.01], [icp, icp])
    return Fit(corner="tt", curves={0: (vctrl, freq)}, icp_up={0: pump}, icp_dn={0: pump},
               reset_s=0.0, r1_ohm=r1, c1_f=c1, c2_f=c2, div16_delay_s=300e-12,
               preset_v=0.6, window_low_v=0.25, window_high_v=0.9)


def second_order(icp, kvco, r1, c1):
    """Natural frequency and damping of the type-II loop with C2 left out."""
    omega_n = math.sqrt(kvco * icp / (N * c1))
    zeta = kvco * icp * r1 / (2 * N * omega_n)
    return omega_n, zeta


def bench_figures():
    """Figures shaped like the benches' output, with an S-shaped tuning curve."""
    figures = {}
    for band in range(16):
        base = 2.88 + 0.0405 * band
        for millivolts in (300, 450, 600, 750, 840, 900):
            v = millivolts / 1000
            figures[f"f_b{band}_v{millivolts}"] = base + 0.055 * (1 + math.tanh((v - 0.55) / 0.15))
    for millivolts in (300, 450, 600, 750, 900):
        figures[f"cp_iup_ua_v{millivolts}"] = 301.0 - 2 * (millivolts - 600) / 300
        figures[f"cp_idn_ua_v{millivolts}"] = 299.0 + 2 * (millivolts - 600) / 300
    for code, current in enumerate((200.0, 250.0, 300.0, 350.0)):
        figures[f"cp_icp_code{code}_ua"] = current
    figures.update(pfd_reset_pulse_ps=232.0, div16_delay_ps=350.0, cp_preset_v=0.55,
                   cp_idle_na_v300=147.0, cp_idle_na_v900=78.0)
    return figures


def test_phase_step_matches_second_order():
    print("phase step of a linear loop against the closed form")
    icp, r1, c1 = 100e-6, 10.19e3, 100e-12
    omega_n = 2 * math.pi * 0.25e6
    kvco = omega_n ** 2 * N * c1 / icp
    fit = straight_fit(icp=icp, kvco=kvco, r1=r1, c1=c1)
    omega_n, zeta = second_order(icp, kvco, r1, c1)
    assert 0.75 < zeta < 0.85

    step = 0.5e-9
    edges = np.arange(1500) * REF_PERIOD
    errors = model.step_run(fit, 0, 0, 0.6, step, edges)
    omega_d = omega_n * math.sqrt(1 - zeta ** 2)
    expected = step * np.exp(-zeta * omega_n * edges) * (
        np.cos(omega_d * edges) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(omega_d * edges))
    worst = np.max(np.abs(errors - expected)) / step
    print(f"  largest difference {100 * worst:.2f} % of the step")
    assert worst < 0.03
    assert errors[0] == pytest.approx(step, abs=1e-15)


def test_frequency_step_matches_second_order():
    print("reference frequency step of a linear loop against the closed form")
    icp, r1, c1 = 100e-6, 10.19e3, 100e-12
    kvco = (2 * math.pi * 0.25e6) ** 2 * N * c1 / icp
    fit = straight_fit(icp=icp, kvco=kvco, r1=r1, c1=c1)
    omega_n, zeta = second_order(icp, kvco, r1, c1)

    # a shorter reference period makes the feedback fall behind at the rate below
    fraction = 0.0005
    period = REF_PERIOD / (1 + fraction)
    edges = np.arange(1500) * period
    errors = model.step_run(fit, 0, 0, 0.6, 0.0, edges)
    rate = (REF_PERIOD - period) / period
    omega_d = omega_n * math.sqrt(1 - zeta ** 2)
    expected = rate / omega_d * np.exp(-zeta * omega_n * edges) * np.sin(omega_d * edges)
    peak = np.max(np.abs(expected))
    worst = np.max(np.abs(errors - expected)) / peak
    print(f"  peak {peak * 1e12:.1f} ps, largest difference {100 * worst:.2f} % of it")
    assert worst < 0.03
    assert abs(errors[-1]) < 0.02 * peak


def test_bandwidth_and_peaking_closed_form():
    print("unity-gain frequency and peaking against the type-II closed form")
    icp, kvco, r1, c1 = 100e-6, 50e6, 20e3, 200e-12
    gain = kvco * icp / (N * c1)
    zero = r1 * c1
    product = gain ** 2 * zero ** 2
    unity = math.sqrt((product + math.sqrt(product ** 2 + 4 * gain ** 2)) / 2)
    omega_n, zeta = second_order(icp, kvco, r1, c1)
    omega_p = omega_n * math.sqrt(math.sqrt(1 + 8 * zeta ** 2) - 1) / (2 * zeta)
    w2, wn2, damping = omega_p ** 2, omega_n ** 2, 4 * zeta ** 2 * omega_n ** 2
    peaking = 10 * math.log10((wn2 ** 2 + damping * w2) / ((wn2 - w2) ** 2 + damping * w2))

    # a fast reference and a tiny C2 leave the continuous loop
    bandwidth, model_peaking = model.loop_response(icp, kvco, r1, c1, 1e-17, 1e-9)
    print(f"  {bandwidth / 1e6:.4f} MHz against {unity / 2 / math.pi / 1e6:.4f} MHz, "
          f"{model_peaking:.3f} dB against {peaking:.3f} dB")
    assert bandwidth == pytest.approx(unity / (2 * math.pi), rel=0.01)
    assert model_peaking == pytest.approx(peaking, abs=0.03)


def test_bandwidth_of_the_planned_filter():
    print("planned filter with 300 uA and 100 MHz/V")
    bandwidth, peaking = model.loop_response(300e-6, 100e6, 13.7e3, 60e-12, 0.9e-12, 10e-9)
    print(f"  {bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB")
    assert bandwidth == pytest.approx(2.0e6, rel=0.04)
    assert 0.3 < peaking < 1.0

    # a doubled pump current moves the crossing well past 2.4 MHz
    doubled, _ = model.loop_response(600e-6, 100e6, 13.7e3, 60e-12, 0.9e-12, 10e-9)
    assert doubled > 1.5 * bandwidth


@pytest.mark.parametrize("values", [[1.7, 2.5], [2.5, 1.7]])
def test_farthest_bandwidth_in_both_orders(values):
    assert model.farthest_from(values, 2.0) == 2.5


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lock_in_both_orders(order):
    results = [(98e6, 0.0, model.LockResult("lock", 12.5, 5, 0.5, [])),
               (101e6, 1e-9, model.LockResult("lock", 14.25, 9, 0.6, []))][::order]
    assert model.worst_lock(results) == (14.25, 101e6, 1e-9)


def test_release_places_the_first_edge():
    print("feedback edge at release")
    fit = straight_fit()
    for phase in (0.5e-9, -0.3e-9, 1.8e-9):
        loop = LoopModel(fit, 0, 0)
        loop.preset(0.6)
        loop.release(phase)
        assert loop.cycle(REF_PERIOD)["phase_error_s"] == pytest.approx(phase, abs=1e-15)


def test_late_feedback_raises_vctrl():
    print("sign of the first correction")
    fit = straight_fit()
    for phase, sign in ((0.4e-9, 1), (-0.4e-9, -1)):
        loop = LoopModel(fit, 0, 0)
        loop.preset(0.6)
        loop.release(phase)
        state = loop.cycle(REF_PERIOD)
        assert np.sign(state["mid_v"] - 0.6) == sign
        # the charge Icp times the error lands on C1 and C2 together
        charge = (fit.c1_f + fit.c2_f) * (state["mid_v"] - 0.6) + fit.c2_f * (
            state["vctrl_v"] - state["mid_v"])
        assert charge == pytest.approx(100e-6 * phase, rel=0.01)


def test_leakage_sets_the_static_error():
    print("static phase error from the pump's idle current")
    fit = straight_fit(icp=100e-6)
    fit.leak = [[0.0, VDD], [50e-9, 50e-9]]
    errors = model.step_run(fit, 0, 0, 0.6, 0.0, np.arange(3000) * REF_PERIOD)
    expected = -50e-9 * REF_PERIOD / 100e-6
    print(f"  {errors[-1] * 1e12:.3f} ps against {expected * 1e12:.3f} ps")
    assert errors[-1] == pytest.approx(expected, rel=0.05)


def test_fit_from_figures_with_fallbacks():
    print("fit from bench-shaped figures")
    fit = model.fit_from_figures(bench_figures(), "tt")
    assert sorted(fit.curves) == list(range(16))
    assert fit.r1_ohm == pytest.approx(13.7e3)
    assert fit.c1_f == pytest.approx(60e-12)
    assert fit.window_low_v == 0.25 and fit.window_high_v == 0.90
    assert any("netlist" in note for note in fit.notes)
    up, down = fit.pump(0, 0.6)
    assert float(up) == pytest.approx(200e-6 * 301 / 300, rel=1e-3)
    assert float(down) == pytest.approx(200e-6 * 299 / 300, rel=1e-3)
    assert fit.reset_s == pytest.approx(232e-12)
    assert float(fit.leakage(0.3)) == pytest.approx(147e-9)


def coded_pump_figures():
    """Bench figures with a coded pump table: 100 + 10 * code uA on both sides at every vctrl."""
    figures = bench_figures()
    for side in ("up", "dn"):
        for code in range(4):
            for millivolts in (300, 600, 900):
                figures[f"cp_i{side}_ua_c{code}_v{millivolts}"] = 100.0 + 10 * code
    return figures


def test_fit_prefers_coded_pump_and_filter_figures():
    figures = coded_pump_figures()
    figures.update(filter_r1_kohm=14.0, filter_c1_pf=58.0, filter_c2_pf=1.0)
    fit = model.fit_from_figures(figures, "tt")
    assert float(fit.pump(3, 0.6)[0]) == pytest.approx(130e-6)
    assert fit.c1_f == pytest.approx(58e-12)
    assert not fit.notes or all("window" in note or "bias_i_cp_ua" in note
                                or "static_slope" in note for note in fit.notes)


def test_short_pulse_efficiency_scales_the_pump():
    # Code 2 gives 120 uA at 0.6 V; a drift of 1.5 uV a cycle per ps on C1 + C2 = 60 pF is
    # 90 uA, so every pump current is scaled by 0.75.
    figures = coded_pump_figures()
    figures.update(filter_r1_kohm=14.0, filter_c1_pf=59.0, filter_c2_pf=1.0,
                   static_slope_uv_per_ps=1.5)
    fit = model.fit_from_figures(figures, "tt")
    print(f"  code 3 at 0.6 V: {float(fit.pump(3, 0.6)[0]) * 1e6:.2f} uA")
    assert float(fit.pump(3, 0.6)[0]) == pytest.approx(130e-6 * 0.75)
    assert float(fit.pump(0, 0.3)[1]) == pytest.approx(100e-6 * 0.75)


@pytest.mark.parametrize("slope", [0.5, 6.0, float("nan"), "garbled"])
def test_implausible_short_pulse_slope_fails(slope):
    figures = bench_figures()
    figures["static_slope_uv_per_ps"] = slope
    with pytest.raises(FitError):
        model.fit_from_figures(figures, "tt")


@pytest.mark.parametrize("change", [
    {"pfd_reset_pulse_ps": None},
    {"div16_delay_ps": None},
    {"cp_preset_v": "garbled"},
    {"f_b3_v600": float("nan")},
    {"f_b7_v900": None},
    {"f_b5_v750": 2.5},
    {"cp_icp_code1_ua": None},
    {"cp_iup_ua_v600": -300.0},
    {"filter_r1_kohm": 13.5},
    {"cp_idle_na_v900": float("inf")},
])
def test_missing_or_garbled_figures_fail(change):
    figures = bench_figures()
    for name, value in change.items():
        if value is None:
            figures.pop(name)
        else:
            figures[name] = value
    with pytest.raises(FitError):
        model.fit_from_figures(figures, "tt")


def test_partial_coded_pump_table_fails():
    figures = bench_figures()
    figures["cp_iup_ua_c0_v600"] = 200.0
    with pytest.raises(FitError):
        model.fit_from_figures(figures, "tt")


def test_fit_round_trip(tmp_path):
    fit = model.fit_from_figures(bench_figures(), "tt")
    path = tmp_path / "fit.json"
    fit.save(path, generated="generated by a test")
    data = json.loads(path.read_text())
    assert list(data)[0] == "generated"
    again = Fit.load(path)
    assert again.curves[4][1].tolist() == fit.curves[4][1].tolist()
    assert again.reset_s == fit.reset_s


def test_garbled_fit_file_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"corner": "tt", "curves": ')
    with pytest.raises(FitError):
        Fit.load(path)
    path.write_text('{"corner": "tt"}')
    with pytest.raises(FitError):
        Fit.load(path)
    path.write_text('[1, 2]')
    with pytest.raises(FitError):
        Fit.load(path)


def test_agreement():
    assert model.agreement_pct([0.0, 1.0, 2.0], [0.0, 2.0, 2.0]) == pytest.approx(50.0)
    assert model.agreement_pct([0.0, 2.0, 2.0], [0.0, 1.0, 2.0]) == pytest.approx(50.0)
    with pytest.raises(FitError):
        model.agreement_pct([0.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(FitError):
        model.agreement_pct([0.0, 1.0], [0.0, 0.0])
    with pytest.raises(FitError):
        model.agreement_pct([0.0, float("nan")], [0.0, 1.0])


def test_band_search_keeps_the_nearer_band():
    print("band search at the preset")
    fit = model.fit_from_figures(bench_figures(), "tt")
    for fref in (97.6e6, 100e6, 102.4e6):
        band, count, cycles = model.band_search(fit, fref)
        assert cycles == 4 * 8 + 64 + 64 + 128 + 256 + 2 * (8 + 256)
        errors = [abs(float(fit.frequency(b, fit.preset_v)) - 32 * fref) for b in range(16)]
        assert band == int(np.argmin(errors))
        assert count == model.tap_count(float(fit.frequency(band, fit.preset_v)), fref, 256)


def test_sequencer_locks_and_refuses_out_of_range():
    print("sequencer lock at 100 MHz and a reference far out of range")
    fit = model.fit_from_figures(bench_figures(), "tt")
    result = model.sequencer_lock_time(fit, 100e6, 1e-9)
    print(f"  {result.status} in {result.lock_us:.2f} us on band {result.band}")
    assert result.status == "lock"
    # bias wait, search and release come first, then at least 128 clean cycles
    assert result.lock_us >= (100 + 1072 + 2 + 128) * 0.01
    assert result.lock_us < 25
    assert model.sequencer_lock_time(fit, 85e6, 0.0).status == "out_of_range"
    assert model.sequencer_lock_time(fit, 115e6, 0.0).status == "out_of_range"


def test_sequencer_steps_up_from_a_band_that_rails_high():
    print("retry from a band that falls short of the target")
    figures = bench_figures()
    for millivolts in (600, 750, 840, 900):
        figures[f"f_b7_v{millivolts}"] = 3.199 - (900 - millivolts) * 1e-6
    figures["f_b8_v300"] = 3.185
    fit = model.fit_from_figures(figures, "tt")
    assert model.band_search(fit, 100e6)[0] == 7
    result = model.sequencer_lock_time(fit, 100e6, 0.0)
    print(f"  {result.attempts}, lock in {result.lock_us:.2f} us")
    assert result.attempts[0][0] == 7 and result.attempts[0][1] in ("outside", "lost")
    assert result.attempts[1:] == [(8, "lock")]
    assert result.lock_us > (100 + 1072 + 2 + 16 + 32 + 128) * 0.01


def test_fit_from_one_band_only_when_asked():
    figures = {k: v for k, v in bench_figures().items()
               if not k.startswith("f_b") or k.startswith("f_b8_")}
    with pytest.raises(FitError, match="cover bands"):
        model.fit_from_figures(figures, "tt")
    fit = model.fit_from_figures(figures, "tt", bands=[8])
    assert sorted(fit.curves) == [8]
    with pytest.raises(FitError, match="cover bands"):
        model.fit_from_figures(figures, "tt", bands=[7, 8])


def test_bias_current_scales_the_pump():
    plain = model.fit_from_figures(bench_figures(), "tt")
    figures = bench_figures()
    figures["bias_i_cp_ua"] = 40.0
    scaled = model.fit_from_figures(figures, "tt")
    up_plain, _ = plain.pump(2, 0.6)
    up_scaled, _ = scaled.pump(2, 0.6)
    assert float(up_scaled) == pytest.approx(0.8 * float(up_plain), rel=1e-9)
    figures["bias_i_cp_ua"] = "x"
    with pytest.raises(FitError):
        model.fit_from_figures(figures, "tt")
