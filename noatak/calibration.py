"""Phase trim calibration model."""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from .counts import PHASES, Monitor, MonitorError, check_counts, sample_counts

PASS_LIMIT = 40
SHORT_WINDOW = 1 << 18
LONG_WINDOW = 1 << 22
CAP_RESET = 8
CAP_MAX = 15
DELAY_RESET = 32
DELAY_MAX = 63

# Dead zones in units of 8N/45 per degree, rounded down as in trim_lms
PAIR_LIMIT = 32 * SHORT_WINDOW // 225
PHASE_LIMIT = 8 * LONG_WINDOW // 225
HOLD_DEG = 0.2


def position_units(high, diff, n):
    """Position errors E(k) as trim_lms holds them: 8N/45 times the error in degrees."""
    high, diff = check_counts(high, diff, n)
    high = [int(value) for value in high]
    diff = [int(value) for value in diff]
    lanes = [4 * (diff[k] + high[k] - high[(k + 1) % PHASES]) - n for k in range(PHASES)]
    prefix = [sum(lanes[:k]) for k in range(PHASES)]
    total = sum(prefix)
    return [8 * value - total for value in prefix]


def units_to_degrees(units, n):
    return np.asarray(units, dtype=float) * 45.0 / (8.0 * n)


class TrimLms:
    """Pass-by-pass copy of rtl/trim_lms.sv.

    Call start(), then update() with the counts of every window the step asks for
    (window_long tells which length) while busy is set. The codes carry over from one start to
    the next, as in the RTL, so a calibration resumes from the codes it was given or left.
    passes counts the short windows ("coarse"), the long ones ("fine") and, among the long ones,
    the confirming windows ("confirm"). A window that the monitor's checks fail ends the run
    failed with monitor_flagged set, and moves no code.
    """

    def __init__(self, cap_codes=None, delay_codes=None, pass_limit=PASS_LIMIT):
        self.cap = list(cap_codes) if cap_codes is not None else [CAP_RESET] * PHASES
        self.delay = list(delay_codes) if delay_codes is not None else [DELAY_RESET] * PHASES
        if len(self.cap) != PHASES or len(self.delay) != PHASES:
            raise ValueError("eight capacitor codes and eight delay codes are needed")
        if not all(0 <= code <= CAP_MAX for code in self.cap) or not all(
                0 <= code <= DELAY_MAX for code in self.delay):
            raise ValueError(f"codes out of range: {self.cap}, {self.delay}")
        self.cap = [int(code) for code in self.cap]
        self.delay = [int(code) for code in self.delay]
        self.pass_limit = pass_limit
        self.busy = False
        self.done = False
        self.failed = False
        self.monitor_flagged = False
        self.fine = False
        self.confirming = False
        self.pass_count = 0
        self.quiet = 0
        self.turn = [0] * 4
        self.moves = [[0] * 4 for _ in range(PHASES)]
        self.pair_saturated = [False] * 4
        self.delay_saturated = [False] * PHASES
        self.passes = {"coarse": 0, "fine": 0, "confirm": 0}

    @property
    def window_long(self):
        return self.fine

    @property
    def window(self):
        return LONG_WINDOW if self.fine else SHORT_WINDOW

    def start(self):
        if self.busy:
            return
        self.busy = True
        self.done = False
        self.failed = False
        self.monitor_flagged = False
        self.fine = False
        self.confirming = False
        self.pass_count = 0
        self.quiet = 0
        self.turn = [0] * 4
        self.pair_saturated = [False] * 4
        self.delay_saturated = [False] * PHASES
        self.passes = {"coarse": 0, "fine": 0, "confirm": 0}

    def abort(self):
        self.busy = False
        self.done = False

    def flag_monitor(self):
        """End the run failed on a window that the monitor flags."""
        if not self.busy:
            raise RuntimeError("a pass needs a running calibration")
        self.busy = False
        self.failed = True
        self.monitor_flagged = True

    def update(self, high, diff, invalid=None):
        """Apply one window's counts; return the codes moved as (kind, index, step).

        Given the window's invalid words, the monitor's checks run first, on them and on the sum
        of the disagreements, as in the RTL, and a flagged window ends the run without a move.
        """
        if invalid is not None:
            try:
                check_counts(high, diff, self.window, invalid=invalid)
            except MonitorError:
                self.flag_monitor()
                return []
        return self.apply(position_units(high, diff, self.window))

    def apply(self, error):
        """Apply one pass to position errors E(k) in the units of position_units()."""
        if not self.busy:
            raise RuntimeError("a pass needs a running calibration")
        if len(error) != PHASES:
            raise ValueError(f"{PHASES} position errors are needed, got {len(error)}")
        moved = []
        pair_stuck = [False] * 4
        move_next = [0] * PHASES
        held = all(abs(value) <= PHASE_LIMIT for value in error)

        # Step one code of each pair against the pair's error
        if not self.fine:
            for pair in range(4):
                total = error[pair] + error[pair + 4]
                if abs(total) <= PAIR_LIMIT:
                    continue
                step = 1 if total < 0 else -1
                chosen, other = (pair + 4, pair) if self.turn[pair] else (pair, pair + 4)
                for cell in (chosen, other):
                    if 0 <= self.cap[cell] + step <= CAP_MAX:
                        self.cap[cell] += step
                        self.turn[pair] ^= 1
                        moved.append(("cap", cell, step))
                        break
                else:
                    pair_stuck[pair] = True

        # Step each buffer's delay code against its phase's error
        else:
            for k in range(PHASES):
                if abs(error[k]) <= PHASE_LIMIT:
                    continue
                step = 1 if error[k] < 0 else -1
                if 0 <= self.delay[k] + step <= DELAY_MAX:
                    self.delay[k] += step
                    move_next[k] = step
                    moved.append(("delay", k, step))
                else:
                    self.delay_saturated[k] = True

        # Codes that only step back and forth over the last four passes
        settled = self.pass_count >= 3
        for k in range(PHASES):
            last = 0
            for step in self.moves[k][1:] + [move_next[k]]:
                if step:
                    if step == last:
                        settled = False
                    last = step
        for k in range(PHASES):
            self.moves[k] = self.moves[k][1:] + [move_next[k]]

        # Close the pass
        self.passes["fine" if self.fine else "coarse"] += 1
        confirming = self.confirming
        if confirming:
            self.passes["confirm"] += 1
        was_quiet = self.quiet
        self.quiet = 0 if moved else min(self.quiet + 1, 2)
        last_pass = self.pass_count == self.pass_limit - 1
        self.pass_count += 1
        for pair in range(4):
            self.pair_saturated[pair] |= pair_stuck[pair]
        ended = (not moved and was_quiet) or (self.fine and settled)
        self.confirming = False

        # The fine step's end is only a candidate: the next long window, at the final codes,
        # must read every position inside the hold before done is asserted.
        if any(pair_stuck):
            self.busy = False
            self.failed = True
        elif confirming and held:
            self.busy = False
            self.done = True
        elif ended and not self.fine:
            self.fine = True
            self.pass_count = 0
            self.quiet = 0
            self.moves = [[0] * 4 for _ in range(PHASES)]
        elif last_pass:
            self.busy = False
            self.failed = True
        elif ended:
            self.confirming = True
        return moved


@dataclass
class Plant:
    """Eight phases as the trim codes place them, in degrees of the 1.6 GHz period.

    Pair p (phases p and p+4) sits pair_error_deg[p] late, and both of its phases move by
    cap_step_deg for each capacitor code of cells p and p+4 above 8. Buffer k delays both edges of
    phase k by delay_error_deg[k], and its delay code moves both by delay_step_deg (a scalar or one
    a buffer) for each code above 32. offset_error_deg[k] moves buffer k's rising edge late and its
    falling edge early, which no code corrects.
    """

    pair_error_deg: np.ndarray
    delay_error_deg: np.ndarray
    offset_error_deg: np.ndarray = field(default_factory=lambda: np.zeros(PHASES))
    cap_step_deg: float = 0.65
    delay_step_deg: object = 0.2

    def edges(self, cap_codes, delay_codes):
        """Rising and falling edges of the eight phases in degrees."""
        cap = np.asarray(cap_codes, dtype=float) - CAP_RESET
        delay = np.asarray(delay_codes, dtype=float) - DELAY_RESET
        pair = np.asarray(self.pair_error_deg, dtype=float) + self.cap_step_deg * (cap[:4] + cap[4:])
        common = (np.tile(pair, 2) + np.asarray(self.delay_error_deg, dtype=float)
                  + np.asarray(self.delay_step_deg, dtype=float) * delay)
        offset = np.asarray(self.offset_error_deg, dtype=float)
        rise = 45.0 * np.arange(PHASES) + common + offset
        return rise, rise + 180.0 - 2.0 * offset

    def positions_deg(self, cap_codes, delay_codes):
        """Rising-edge position errors referred to the mean of all eight."""
        rise, _ = self.edges(cap_codes, delay_codes)
        error = rise - 45.0 * np.arange(PHASES)
        return error - error.mean()

    def held(self, cap_codes, delay_codes, limit=HOLD_DEG):
        """True where every position lies within limit of its place."""
        return bool(np.max(np.abs(self.positions_deg(cap_codes, delay_codes))) <= limit)

    def spacing_error_deg(self, cap_codes, delay_codes):
        """Rising-edge spacing from phase k to k+1, less 45 degrees."""
        rise, _ = self.edges(cap_codes, delay_codes)
        return np.mod(np.roll(rise, -1) - rise, 360.0) - 45.0

    def duty(self, cap_codes, delay_codes):
        rise, fall = self.edges(cap_codes, delay_codes)
        return (fall - rise) / 360.0


@dataclass
class Run:
    done: bool
    failed: bool
    coarse_passes: int
    fine_passes: int
    confirm_passes: int
    monitor_flagged: bool
    cap_codes: list
    delay_codes: list
    pair_saturated: list
    delay_saturated: list
    untrimmed_deg: float
    trimmed_deg: float
    position_deg: float


def calibrate(plant, seed, monitor=Monitor(), pass_limit=PASS_LIMIT, trim=None, log=None,
              drift=None):
    """Run the whole calibration on the plant with fresh counts for every window.

    drift(trim, plant), where given, returns the plant that the next window reads, so a case can
    change the plant between passes. The trimmed figures come from the last plant read. A window
    that the monitor flags ends the trim failed with monitor_flagged set, and its MonitorError is
    passed on to the caller.
    """
    trim = trim or TrimLms(pass_limit=pass_limit)
    rng = np.random.default_rng(seed)
    untrimmed = np.max(np.abs(plant.spacing_error_deg(trim.cap, trim.delay)))
    trim.start()
    while trim.busy:
        if drift:
            plant = drift(trim, plant)
        rise, fall = plant.edges(trim.cap, trim.delay)
        confirming = trim.confirming
        try:
            counts = sample_counts(rise, fall, trim.window, int(rng.integers(1 << 62)), monitor)
        except MonitorError:
            trim.flag_monitor()
            raise
        moved = trim.update(counts.high, counts.diff, counts.invalid)
        if log:
            step = "confirm" if confirming else "fine" if trim.passes["fine"] else "coarse"
            log(f"{step} pass: {len(moved)} moves, cap {trim.cap}, delay {trim.delay}")
    return Run(done=trim.done, failed=trim.failed, coarse_passes=trim.passes["coarse"],
               fine_passes=trim.passes["fine"], confirm_passes=trim.passes["confirm"],
               monitor_flagged=trim.monitor_flagged, cap_codes=list(trim.cap),
               delay_codes=list(trim.delay), pair_saturated=list(trim.pair_saturated),
               delay_saturated=list(trim.delay_saturated), untrimmed_deg=float(untrimmed),
               trimmed_deg=float(np.max(np.abs(plant.spacing_error_deg(trim.cap, trim.delay)))),
               position_deg=float(np.max(np.abs(plant.positions_deg(trim.cap, trim.delay)))))


def random_plant(rng, pair_deg=3.0, delay_deg=(1.0, 2.0), offset_deg=0.0, delay_step_deg=0.2):
    """Pair errors uniform within plus or minus pair_deg, buffer delays of 1 to 2 degrees with
    random signs, and buffer offsets of offset_deg rms."""
    return Plant(pair_error_deg=rng.uniform(-pair_deg, pair_deg, 4),
                 delay_error_deg=rng.uniform(*delay_deg, PHASES) * rng.choice((-1.0, 1.0), PHASES),
                 offset_error_deg=rng.normal(0.0, offset_deg, PHASES) if offset_deg else np.zeros(PHASES),
                 delay_step_deg=delay_step_deg)


def random_monitor(rng, sampler_sigma_ps=0.0):
    """The tt ring and samplers, with the ring frequency moved off 89.7 MHz by up to 1%, since a
    round frequency puts the instants on a lattice."""
    skew = rng.normal(0.0, sampler_sigma_ps, PHASES) if sampler_sigma_ps else np.zeros(PHASES)
    return Monitor(ring_hz=89.7e6 * (1.0 + rng.uniform(-0.01, 0.01)), dither_step=0.031,
                   rise_delay_ps=37.5 + skew, fall_delay_ps=44.0 + skew)


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration model runs")
    parser.add_argument("--seeds", type=int, default=50)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--sampler-sigma-ps", type=float, default=0.0)
    parser.add_argument("--delay-deg", type=float, nargs=2, default=(1.0, 2.0),
                        help="range of the buffers' delay errors, degrees")
    parser.add_argument("--delay-step-deg", type=float, default=0.2)
    parser.add_argument("--offset-deg", type=float, default=0.0)
    args = parser.parse_args(argv)

    runs = []
    for seed in range(args.first_seed, args.first_seed + args.seeds):
        rng = np.random.default_rng(seed)
        plant = random_plant(rng, delay_deg=args.delay_deg, offset_deg=args.offset_deg,
                             delay_step_deg=args.delay_step_deg)
        monitor = random_monitor(rng, args.sampler_sigma_ps)
        run = calibrate(plant, seed, monitor)
        runs.append(run)
        print(f"seed {seed}: {'done' if run.done else 'FAILED'}, {run.coarse_passes} coarse and "
              f"{run.fine_passes} fine passes ({run.confirm_passes} confirming), spacing error "
              f"{run.untrimmed_deg:.2f} -> {run.trimmed_deg:.3f} degree, worst position "
              f"{run.position_deg:.3f} degree", flush=True)

    done = sum(run.done for run in runs)
    print(f"done = {done} of {len(runs)}")
    print(f"coarse_passes_max = {max(run.coarse_passes for run in runs)}")
    print(f"fine_passes_max = {max(run.fine_passes for run in runs)}")
    print(f"confirm_passes_max = {max(run.confirm_passes for run in runs)}")
    print(f"trimmed_error_max_deg = {max(run.trimmed_deg for run in runs):.3f}")
    print(f"position_max_deg = {max(run.position_deg for run in runs):.3f}")
    return 0 if done == len(runs) else 1


if __name__ == "__main__":
    sys.exit(main())
