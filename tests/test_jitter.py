"""Tests of the jitter estimate."""

import math

import numpy as np
import pytest

from noatak import jitter
from noatak.jitter import JitterError

PERIOD = 1 / 3.2e9
PHASES = np.arange(16) / 16
FREQUENCY = np.geomspace(1e3, 1e10, 29)


def flat_isf(tank, tail):
    grid = np.arange(64) / 64
    return jitter.Sensitivity(PERIOD, grid, tank(grid), grid, tail(grid), 0.0, {}, 0.0)


def runs_of(name, density):
    """One noise run a phase, a single generator with the given density at each phase."""
    return [(FREQUENCY, {name: density(phase)}) for phase in PHASES]


def test_sinusoidal_sensitivity_with_white_noise_gives_the_closed_form():
    # Gamma = A cos(2 pi x) in rad/C, white current S: S_phi = A^2/2 S / (2 pi f)^2
    amplitude, white = 4e11, 1e-22
    isf = flat_isf(lambda x: amplitude * np.cos(2 * np.pi * x), lambda x: 0 * x)
    weight = lambda x: amplitude * np.cos(2 * np.pi * x) * 1e-12
    runs = runs_of("onoise_r.xcoil.ra_thermal",
                   lambda x: np.full(FREQUENCY.size, (weight(x)) ** 2 * white))
    offsets = np.array([1e5, 1e6, 1e7])
    noise = jitter.oscillator_noise(isf, PHASES, runs, offsets)
    expected = amplitude ** 2 / 2 * white / (2 * np.pi * offsets) ** 2
    assert noise["coil"] == pytest.approx(expected, rel=1e-9)
    assert np.all(noise["pair"] == 0)


def test_tail_flicker_rises_by_the_mean_of_its_sensitivity():
    # Gamma_tail = c0 + A cos(4 pi x) > 0 everywhere: flicker K/f gives c0^2 K/f / (2 pi f)^2
    mean, ripple, corner = 2e11, 1e11, 1e-20
    tail = lambda x: mean + ripple * np.cos(4 * np.pi * x)
    isf = flat_isf(lambda x: 0 * x, tail)
    runs = runs_of("onoise_n.xvco.xmt.nsg13_lv_nmos_flicker",
                   lambda x: (tail(x) * 1e-12) ** 2 * corner / FREQUENCY)
    offsets = np.array([1e4, 1e5, 1e6])
    noise = jitter.oscillator_noise(isf, PHASES, runs, offsets)
    expected = mean ** 2 * corner / offsets / (2 * np.pi * offsets) ** 2
    assert noise["tail"] == pytest.approx(expected, rel=1e-6)


def test_pair_flicker_cancels_when_its_sensitivity_averages_to_zero():
    amplitude = 4e11
    isf = flat_isf(lambda x: amplitude * np.cos(2 * np.pi * x), lambda x: 0 * x)
    runs = runs_of("onoise_n.xvco.xm1.nsg13_lv_nmos_flicker",
                   lambda x: (amplitude * np.cos(2 * np.pi * x) * 1e-12) ** 2 * 1e-20 / FREQUENCY)
    noise = jitter.oscillator_noise(isf, PHASES, runs, np.array([1e4]))
    # only the density at the carrier is left, counted with the rms of the sensitivity
    carrier = amplitude ** 2 / 2 * 1e-20 * PERIOD / (2 * np.pi * 1e4) ** 2
    assert noise["pair"][0] == pytest.approx(carrier, rel=1e-3)


def test_flat_spectrum_integrates_to_its_jitter():
    frequency = np.geomspace(1e3, 1e8, 51)
    density = np.full(frequency.size, 1e-30)
    expected = math.sqrt(1e-30 * (40e6 - 10e3))
    assert jitter.jitter_s(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_falling_spectrum_integrates_to_its_jitter():
    frequency = np.geomspace(1e3, 1e8, 51)
    density = 1e-20 / frequency ** 2
    expected = math.sqrt(1e-20 * (1 / 10e3 - 1 / 40e6))
    assert jitter.jitter_s(frequency, density) == pytest.approx(expected, rel=1e-4)


def test_phase_noise_at_one_offset_converts_to_jitter():
    # L = -120 dBc/Hz flat at 1.6 GHz over the band
    frequency = np.geomspace(1e3, 1e8, 11)
    phase = np.full(frequency.size, 2 * 10 ** -12)
    time = phase / (2 * np.pi * 1.6e9) ** 2
    expected = math.sqrt(2e-12 * (40e6 - 10e3)) / (2 * np.pi * 1.6e9)
    assert jitter.jitter_s(frequency, time) == pytest.approx(expected, rel=1e-6)


def waves(kicks, steps, charge, period=PERIOD, stop=None):
    """Differential sine whose phase steps by steps(x) * charge at each kick."""
    stop = stop or kicks[-1] + 4 * period
    time = np.arange(0, stop, period / 200)
    phase = np.zeros_like(time)
    for moment in kicks:
        x = (moment / period) % 1.0
        phase += np.where(time >= moment, steps(x) * charge, 0.0)
    signal = 0.3 * np.sin(2 * np.pi * time / period + phase)
    return {"time": time, "outp": 0.9 + signal, "outn": 0.9 - signal}


def schedule(charge=5e-15):
    return jitter.Schedule(tank_first_s=8e-9 + PERIOD * 0.01, tank_every_s=(8 + 1 / 32) * PERIOD,
                           tail_first_s=8e-9 + PERIOD * 0.01 + 32 * (8 + 1 / 32) * PERIOD,
                           tail_every_s=(8 + 1 / 16) * PERIOD, charge_c=charge, tank_kicks=32,
                           tail_kicks=16, check_kicks=8)


def test_sensitivity_reads_known_kicks():
    plan = schedule()
    tank = lambda x: 5e11 * np.cos(2 * np.pi * x)
    tail = lambda x: -1e11 + 2e11 * np.cos(4 * np.pi * x)
    tank_kicks, tail_kicks = plan.tank()[:-1], plan.tail()[:-1]
    stop = plan.tail()[-1] + 3 * PERIOD
    steps = lambda x, moment: tank(x) if moment < plan.tail_first_s - PERIOD else tail(x)

    def run(charge, kicks):
        time = np.arange(0, stop, PERIOD / 200)
        phase = np.zeros_like(time)
        for moment in kicks:
            phase += np.where(time >= moment, steps((moment / PERIOD) % 1.0, moment) * charge, 0)
        signal = 0.3 * np.sin(2 * np.pi * time / PERIOD + phase)
        return {"time": time, "outp": 0.9 + signal, "outn": 0.9 - signal}

    reference = run(0, [])
    kicked = run(plan.charge_c, np.concatenate([tank_kicks, tail_kicks]))
    check = run(2 * plan.charge_c, tank_kicks[:8])
    isf = jitter.sensitivity(reference, kicked, check, plan)
    assert isf.tank == pytest.approx(tank(isf.tank_phase), abs=1e-3 * 5e11)
    assert isf.tail == pytest.approx(tail(isf.tail_phase), abs=1e-3 * 5e11)
    assert isf.linearity < 1e-3


def test_sensitivity_rejects_a_nonlinear_check():
    plan = schedule()
    tank = lambda x: 5e11 * np.cos(2 * np.pi * x)
    kicks = plan.tank()[:-1]
    stop = plan.tail()[-1] + 3 * PERIOD
    reference = waves([], tank, 0, stop=stop)
    kicked = waves(np.concatenate([kicks, plan.tail()[:-1]]), tank, plan.charge_c, stop=stop)
    check = waves(kicks[:8], lambda x: tank(x) + 1e11, 2 * plan.charge_c, stop=stop)
    with pytest.raises(JitterError, match="twice the kick"):
        jitter.sensitivity(reference, kicked, check, plan)


def test_still_reference_raises():
    plan = schedule()
    time = np.arange(0, 200e-9, PERIOD / 200)
    still = {"time": time, "outp": 0.9 + 0 * time, "outn": 0.9 + 0 * time}
    with pytest.raises(JitterError):
        jitter.sensitivity(still, still, still, plan)


def test_missing_schedule_figure_raises():
    figures = {"isf_tank_first_s": 8e-9, "isf_tank_every_s": 2.5e-9}
    with pytest.raises(JitterError, match="isf_tail_first_s"):
        jitter.Schedule.from_figures(figures)


@pytest.mark.parametrize("garbled", ["abc", None, float("nan"), -1.0, 0.0, True])
def test_garbled_schedule_figure_raises(garbled):
    figures = {name: 1.0 for name in ("isf_tank_first_s", "isf_tank_every_s", "isf_tail_first_s",
                                      "isf_tail_every_s", "isf_charge_c", "isf_tank_kicks",
                                      "isf_tail_kicks", "isf_check_kicks")}
    figures["isf_charge_c"] = garbled
    with pytest.raises(JitterError):
        jitter.Schedule.from_figures(figures)


def test_missing_noise_file_raises(tmp_path):
    with pytest.raises(JitterError, match="no noise rawfile"):
        jitter.read_noise(tmp_path / "absent.raw")


def test_garbled_noise_file_raises(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nPlotname: Noise Spectral Density Curves\nNo. Variables: 2\n"
                     b"No. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n"
                     b"\t1\tonoise_r1\tvoltage-density\nBinary:\n" + b"\0" * 20)
    with pytest.raises(JitterError):
        jitter.read_noise(path)


def test_noise_file_keeps_components_and_drops_totals(tmp_path):
    names = ["frequency", "onoise_r.r1", "onoise_r.r1_thermal", "onoise_r.r1_1overf",
             "onoise_spectrum"]
    table = np.array([[1e3, 5.0, 3.0, 4.0, 5.0], [1e6, 3.0, 3.0, 0.0, 3.0]])
    header = "".join(f"\t{i}\t{n}\tvoltage-density\n" for i, n in enumerate(names))
    path = tmp_path / "noise.raw"
    path.write_bytes((f"Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                      f"No. Variables: {len(names)}\nNo. Points: 2\nVariables:\n{header}"
                      "Binary:\n").encode() + table.astype("<f8").tobytes())
    frequency, powers = jitter.read_noise(path)
    assert list(frequency) == [1e3, 1e6]
    assert set(powers) == {"onoise_r.r1_thermal", "onoise_r.r1_1overf"}
    assert powers["onoise_r.r1_thermal"] == pytest.approx([9.0, 9.0])


def test_density_with_nan_raises():
    density = np.full(FREQUENCY.size, 1e-30)
    density[3] = np.nan
    with pytest.raises(JitterError):
        jitter.jitter_s(FREQUENCY, density)


def test_negative_density_raises():
    density = np.full(FREQUENCY.size, 1e-30)
    density[3] = -1e-30
    with pytest.raises(JitterError):
        jitter.jitter_s(FREQUENCY, density)


def test_spectrum_short_of_the_band_raises():
    frequency = np.geomspace(1e5, 1e8, 10)
    with pytest.raises(JitterError, match="outside"):
        jitter.jitter_s(frequency, np.full(10, 1e-30))


def test_runs_with_different_generators_raise():
    isf = flat_isf(lambda x: np.cos(2 * np.pi * x), lambda x: 0 * x)
    runs = runs_of("onoise_r.xcoil.ra_thermal", lambda x: np.full(FREQUENCY.size, 1e-30))
    runs[5] = (FREQUENCY, {"onoise_r.xcoil.rb_thermal": np.full(FREQUENCY.size, 1e-30)})
    with pytest.raises(JitterError, match="different generators"):
        jitter.oscillator_noise(isf, PHASES, runs, np.array([1e6]))


def test_filter_run_without_r1_raises():
    pump = (FREQUENCY, {"onoise_n.xcp.xdn4.nsg13_lv_nmos_idid": np.full(FREQUENCY.size, 1e-22)})
    other = (FREQUENCY, {"onoise_r.rfset_thermal": np.full(FREQUENCY.size, 1e-22)})
    with pytest.raises(JitterError, match="R1"):
        jitter.loop_noise(pump, other, 0.02, np.array([1e6]))


def test_loop_passes_the_pump_in_band_and_stops_the_oscillator():
    loop = jitter.Loop(band=9, vctrl_v=0.45, kvco_hz_per_v=130e6, icp_a=236e-6, r1_ohm=13.5e3,
                       c1_f=60e-12, c2_f=0.95e-12, reset_s=230e-12)
    offsets = np.array([1e3, 40e6])
    ones = np.ones(2)
    shaped = jitter.time_noise(loop, offsets, {"pair": ones}, ones * 1e-22, ones * 0.0)
    in_band = 1e-22 * (1e-8 / 236e-6) ** 2
    assert shaped["pump"][0] == pytest.approx(in_band, rel=1e-2)
    assert shaped["pump"][1] < 0.1 * shaped["pump"][0]
    free = 1 / (2 * np.pi * 3.2e9) ** 2
    assert shaped["oscillator_pair"][0] < 1e-6 * free
    assert shaped["oscillator_pair"][1] == pytest.approx(free, rel=0.3)


def test_white_noise_at_a_crossing_spreads_over_half_the_edge_rate():
    # flat 1e-16 V^2/Hz to 1 GHz, 1e10 V/s, edges at 1.6 GHz: sigma^2 = 1e-7/1e20 = 1e-27 s^2
    frequency = np.linspace(1e3, 1e9, 2001)
    output = np.full(frequency.size, 1e-16)
    runs = {"div2": (frequency, output, output, 1e10, 1.6e9, 1.6e9, "output")}
    offsets = np.array([1e4, 1e6])
    density = jitter.edge_noise(runs, offsets)["div2"]
    variance = 1e-16 * (1e9 - 1e3) / 1e20
    assert density == pytest.approx(2 * variance / 1.6e9, rel=1e-6)


def test_input_referred_stage_divides_by_its_gain():
    frequency = np.linspace(1e3, 1e9, 2001)
    inputs = np.full(frequency.size, 1e-16)
    runs = {"buffer": (frequency, 100 * inputs, inputs, 1e10, 1.6e9, 5e8, "input")}
    density = jitter.edge_noise(runs, np.array([1e6]))["buffer"]
    assert density == pytest.approx(2 * 1e-16 * (1e9 - 1e3) / 1e20 / 1.6e9, rel=1e-6)


@pytest.mark.parametrize("slope", [0.0, -1e10, float("nan"), "steep", None])
def test_garbled_slope_raises(slope):
    frequency = np.linspace(1e3, 1e9, 11)
    output = np.full(frequency.size, 1e-16)
    runs = {"div2": (frequency, output, output, slope, 1.6e9, 1.6e9, "output")}
    with pytest.raises(JitterError):
        jitter.edge_noise(runs, np.array([1e6]))
