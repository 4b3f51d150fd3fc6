"""Loop plants for the logic testbench."""

import math
import os
from pathlib import Path

from noatak import model
from noatak.model import Fit, LoopModel

ROOT = Path(__file__).resolve().parent.parent
FIT_PATH = ROOT / "tests" / "cases" / "fit_tt.json"


def bench_fit():
    """The tt loop fit that the model writes, or the file named by LOGIC_FIT for a hand run."""
    path = Path(os.environ.get("LOGIC_FIT") or FIT_PATH)
    if not path.is_file():
        raise FileNotFoundError(f"no loop fit at {path}; the logic bench needs it")
    return Fit.load(path)


class RailedLoop:
    """A loop stuck at a rail in one band: its oscillator runs at 32 times the reference
    times (1 + offset), whatever the pump does, and the window flag shows the rail.

    It takes the LoopModel calls the bench makes, so a case can swap it in for one band.
    """

    def __init__(self, fit, band, offset, window_inside=False):
        self.fit = fit
        self.band = band
        self.offset = offset
        self.window_inside = window_inside
        self.held = True
        self.error = 0.0
        self.rail_v = fit.window_high_v + 0.15 if offset < 0 else fit.window_low_v - 0.15
        self.frequency = None

    def preset(self, vctrl):
        self.held = True
        self.vctrl = vctrl

    def release(self, phase_s):
        self.held = False
        self.error = phase_s

    def frequency_hz(self, vctrl):
        if self.frequency is None:
            return float(self.fit.frequency(self.band, vctrl))
        return self.frequency

    def cycle(self, ref_period_s):
        if self.held:
            self.frequency = None
            return {"phase_error_s": math.nan, "vctrl_v": self.vctrl, "mid_v": self.vctrl}
        self.frequency = model.N / ref_period_s * (1.0 + self.offset)

        # slip by the frequency error, keeping the nearest feedback edge
        error = self.error
        self.error -= ref_period_s * self.offset / (1.0 + self.offset)
        self.error = (self.error + ref_period_s / 2) % ref_period_s - ref_period_s / 2
        node = self.fit.preset_v if self.window_inside else self.rail_v
        return {"phase_error_s": error, "vctrl_v": node, "mid_v": node}


def gap_reference(fit, vctrl=0.85):
    """A reference inside 97.5 to 102.5 MHz at which some band settles near the window's
    high trip, so only the wide window lets it lock. Returns (reference in Hz, band)."""
    best = None
    for band in range(model.BANDS):
        fref = float(fit.frequency(band, vctrl)) / model.N
        if model.REF_LOW < fref < model.REF_HIGH:
            margin = min(fref - model.REF_LOW, model.REF_HIGH - fref)
            if best is None or margin > best[2]:
                best = (fref, band, margin)
    if best is None:
        raise ValueError("no band reaches the window edge inside the reference range")
    return best[0], best[1]


def search_margin(fit, fref_hz):
    """Smallest distance, in tap counts, of any count of the model's band search from its
    decision threshold. Below one count the RTL may choose the other way."""
    at_preset = lambda band: float(fit.frequency(band, fit.preset_v))
    exact = lambda band, window: at_preset(band) / 16 * window / fref_hz
    band = 0
    margin = math.inf
    for bit, window in zip((3, 2, 1, 0), model.SEARCH_WINDOWS):
        trial = band | (1 << bit)
        value = exact(trial, window)
        margin = min(margin, abs(value - 2 * window))
        if value < 2 * window:
            band = trial
    if band < model.BANDS - 1:
        target = 2 * model.FINAL_WINDOW
        lower = exact(band, model.FINAL_WINDOW) - target
        upper = exact(band + 1, model.FINAL_WINDOW) - target
        margin = min(margin, abs(abs(lower) - abs(upper)))
    return margin

