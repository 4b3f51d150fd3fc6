"""noatak_ctrl closed around the loop model."""

import cocotb
from cocotb.triggers import RisingEdge, Timer

from harness import (BAND, CAP_OVERRIDE, CONTROL, DELAY_HIGH, DELAY_OVERRIDE, DIFF_COUNT,
                     DTRIM, DTRIM_HIGH, FAILED, HIGH_COUNT, IDLE, INVALID_COUNT, OUT_HIGH, OUT_LOW,
                     RETRY, SATURATION, SEARCH, STATUS, TRIM, Bench, CountSource, railed, selected)
from noatak import counts, model
from plant import RailedLoop, bench_fit, gap_reference, search_margin
from words import pack, unpack

LOCK_LIMIT = 2500
RETRY_LIMIT = 4000
CAP_RESET = 0x8888_8888
DELAY_RESET = 0x8208_2082_0820
DELAY_HALF_RESET = 0x82_0820
DITHER_ON = 0x10
CAL_START = 0x01 | DITHER_ON


async def started(dut, fref_hz, start_phase_s=0.5e-9):
    bench = Bench(dut, bench_fit(), fref_hz, start_phase_s)
    await bench.start()
    return bench


async def locked(dut, fref_hz, start_phase_s=0.5e-9):
    bench = await started(dut, fref_hz, start_phase_s)
    taken = await bench.wait_for(lambda: int(dut.lock.value) == 1, LOCK_LIMIT)
    assert taken is not None, f"no lock within {LOCK_LIMIT} cycles at {fref_hz / 1e6:.3f} MHz"
    dut._log.info("lock after %d cycles on band %d", taken, int(dut.band.value))
    return bench


def searched_band(bench):
    return bench.history[bench.release_cycles[0] - 2]["band"]


def released_bands(bench):
    return [bench.history[cycle - 1]["band"] for cycle in bench.release_cycles]


def locked_bands(bench):
    return sorted({r["band"] for r in bench.history if r["lock"]})


def assert_clean(bench):
    assert not bench.problems, "; ".join(bench.problems)


async def hold_lock(bench, cycles=300):
    dropped = await bench.wait_for(lambda: int(bench.dut.lock.value) == 0, cycles)
    assert dropped is None, f"lock dropped {dropped} cycles after it was reported"


async def reset_state(bench):
    """Check the outputs and status that enable low must leave."""
    dut = bench.dut
    assert int(dut.preset.value) == 1, "preset released"
    assert int(dut.div16_rst.value) == 1, "DIV16 out of reset"
    assert int(dut.bias_en.value) == 0, "bias enabled"
    assert int(dut.lock.value) == 0, "lock reported"
    status = await bench.read(STATUS)
    assert status & 0x0F0F == 0, f"status {status:#x} not cleared"


# band search and lock


async def search_case(dut, fref_hz):
    bench = await locked(dut, fref_hz)
    fit = bench.fit
    expected, _, _ = model.band_search(fit, fref_hz)
    band = searched_band(bench)
    dut._log.info("reference %.4f MHz: band %d, model band %d", fref_hz / 1e6, band, expected)
    if search_margin(fit, fref_hz) > 1.0:
        assert band == expected, f"search chose band {band}, the model band {expected}"
    await hold_lock(bench)
    assert_clean(bench)
    value = await bench.read(BAND)
    assert value & 0x3F == int(dut.band.value) | int(dut.icp.value) << 4


@cocotb.test()
async def lock_at_97p5mhz(dut):
    await search_case(dut, 97.5e6)


@cocotb.test()
async def lock_at_100mhz(dut):
    await search_case(dut, 100e6)


@cocotb.test()
async def lock_at_102p5mhz(dut):
    await search_case(dut, 102.5e6)


@cocotb.test()
async def lock_in_band_edge_gap(dut):
    fref, band = gap_reference(bench_fit())
    dut._log.info("band %d settles at 0.85 V for %.4f MHz", band, fref / 1e6)
    bench = await started(dut, fref)
    taken = await bench.wait_for(lambda: int(dut.lock.value) == 1, RETRY_LIMIT)
    assert taken is not None, f"no lock at {fref / 1e6:.4f} MHz; released on {released_bands(bench)}"
    await hold_lock(bench)
    assert_clean(bench)


# railed loops and slips


async def railed_case(dut, offset, window_inside=False, fref_hz=100e6):
    """Rail the loop on whichever band the search picks, and expect the band to step."""
    fit = bench_fit()
    bench = Bench(dut, fit, fref_hz)
    bench.first_fault = railed(fit, offset, window_inside)
    await bench.start()
    step = 1 if offset < 0 else -1
    await bench.wait_for(lambda: len(bench.release_cycles) >= 2, RETRY_LIMIT)
    bands = released_bands(bench)
    dut._log.info("offset %+.2f%%: released on %s, locked on %s",
                  offset * 100, bands, locked_bands(bench))
    assert len(bands) >= 2, f"the band never stepped from {bands}"
    assert bands[0] not in locked_bands(bench), f"lock reported on the railed band {bands[0]}"
    assert bands[1] == bands[0] + step, f"stepped from {bands[0]} to {bands[1]}"
    assert_clean(bench)


@cocotb.test()
async def railed_short_0p03pct(dut):
    await railed_case(dut, -0.0003)


@cocotb.test()
async def slip_slow_0p05pct(dut):
    await railed_case(dut, -0.0005)


@cocotb.test()
async def slip_fast_0p05pct(dut):
    await railed_case(dut, 0.0005)


@cocotb.test()
async def slip_slow_0p5pct(dut):
    await railed_case(dut, -0.005)


@cocotb.test()
async def slip_fast_0p5pct(dut):
    await railed_case(dut, 0.005)


@cocotb.test()
async def slip_phase_window_alone_slow(dut):
    await railed_case(dut, -0.005, window_inside=True)


@cocotb.test()
async def slip_phase_window_alone_fast(dut):
    await railed_case(dut, 0.005, window_inside=True)


# start and loss of lock


@cocotb.test()
async def aligned_start(dut):
    bench = await locked(dut, 100e6, start_phase_s=1.8e-9)
    release = bench.release_cycles[0]
    before = bench.history[release - 4:release - 1]
    assert [r["div16_rst"] for r in before[-2:]] == [1, 1], "DIV16 not held 2 cycles"
    first = bench.history[release - 1]
    assert first["preset"] == 0 and first["div16_rst"] == 0
    assert abs(first["error"]) <= 2e-9, f"first phase error {first['error'] * 1e9:.2f} ns"
    assert len(bench.release_cycles) == 1, f"retries on {released_bands(bench)}"
    assert_clean(bench)


async def loss_case(dut, after):
    bench = await locked(dut, 100e6)
    band = int(dut.band.value)
    await bench.cycles(after)
    bench.inject(RailedLoop(bench.fit, band, 0.005))
    lost = await bench.wait_for(lambda: int(dut.lock.value) == 0, 60)
    assert lost is not None, "lock held through a 0.5% slip"
    start = bench.cycle
    await bench.wait_for(lambda: int(dut.preset.value) == 0 and bench.cycle > start + 2, 2000)
    return bench, band, start


@cocotb.test()
async def early_loss_steps_band(dut):
    bench, band, start = await loss_case(dut, 50)
    after = bench.history[start:]
    assert SEARCH not in [r["status"] for r in after], "searched again after an early loss"
    assert RETRY in [r["status"] for r in after], "no retry after an early loss"
    assert int(dut.band.value) == band - 1, f"band {int(dut.band.value)}, expected {band - 1}"
    status = await bench.read(STATUS)
    assert (status >> 12) & 7 == 1, f"retries {(status >> 12) & 7}"
    assert_clean(bench)


@cocotb.test()
async def late_loss_searches_again(dut):
    bench, band, start = await loss_case(dut, 300)
    after = bench.history[start:]
    assert SEARCH in [r["status"] for r in after], "no new search after a late loss"
    searching = [r for r in after if r["status"] == SEARCH]
    assert all(r["preset"] == 1 for r in searching), "preset released during the search"
    assert any(r["band"] == 8 and not r["div16_rst"] for r in searching), "band 8 never counted"
    status = await bench.read(STATUS)
    assert (status >> 12) & 7 == 0, f"retries {(status >> 12) & 7} after a new search"
    assert_clean(bench)


# references out of range and stopped


async def out_of_range_case(dut, fref_hz, expected):
    bench = await started(dut, fref_hz)
    await bench.wait_for(lambda: bench.status() in (OUT_LOW, OUT_HIGH, FAILED), 8000)
    await bench.cycles(2)
    status = bench.status()
    dut._log.info("reference %.3f MHz: status %d, released on %s, locked on %s",
                  fref_hz / 1e6, status, released_bands(bench), locked_bands(bench))
    if locked_bands(bench):
        result = model.sequencer_lock_time(bench.fit, fref_hz, bench.start_phase_s)
        raise AssertionError(f"lock reported on band {locked_bands(bench)}; the loop model "
                             f"gives {result.status} on band {result.band} at this reference")
    assert status == expected, f"status {status}, expected {expected}"
    assert int(dut.preset.value) == 1 and int(dut.div16_rst.value) == 1
    assert_clean(bench)


@cocotb.test()
async def reference_95mhz_out_of_range(dut):
    await out_of_range_case(dut, 95e6, OUT_LOW)


@cocotb.test()
async def reference_105mhz_out_of_range(dut):
    await out_of_range_case(dut, 105e6, OUT_HIGH)


@cocotb.test()
async def reference_below_bank(dut):
    fit = bench_fit()
    await out_of_range_case(dut, 0.99 * float(fit.frequency(0, fit.window_low_v)) / model.N, OUT_LOW)


@cocotb.test()
async def reference_above_bank(dut):
    fit = bench_fit()
    top = model.BANDS - 1
    await out_of_range_case(dut, 1.01 * float(fit.frequency(top, fit.window_high_v)) / model.N,
                            OUT_HIGH)


@cocotb.test()
async def reference_stops_while_locked(dut):
    bench = await locked(dut, 100e6)
    await hold_lock(bench, 50)
    bench.reference_on = False
    cleared = None
    for step in range(200):
        await Timer(10, unit="ns")
        if int(dut.lock.value) == 0:
            cleared = 10 * (step + 1)
            break
    dut._log.info("lock cleared %s ns after the reference stopped", cleared)
    assert cleared is not None and cleared <= 2000, "lock held 2 us after the reference stopped"

    # the loop must start again from reset when the reference returns
    bench.reference_on = True
    taken = await bench.wait_for(lambda: int(dut.lock.value) == 1, LOCK_LIMIT)
    assert taken is not None, "no lock after the reference returned"
    assert_clean(bench)


# enable


@cocotb.test()
async def enable_dropped_mid_search(dut):
    bench = await started(dut, 100e6)
    await bench.wait_for(lambda: bench.status() == SEARCH, 200)
    await bench.cycles(300)
    dut.enable.value = 0
    await bench.cycles(6)
    await reset_state(bench)
    assert bench.status() == IDLE
    dut.enable.value = 1
    taken = await bench.wait_for(lambda: int(dut.lock.value) == 1, LOCK_LIMIT)
    assert taken is not None, "no lock after enable returned"
    assert_clean(bench)


@cocotb.test()
async def enable_dropped_mid_calibration(dut):
    bench = await locked(dut, 100e6)
    cocotb.start_soon(CountSource(dut).run())
    await bench.write(CONTROL, CAL_START)
    busy = await bench.wait_for(lambda: int(dut.calibration.busy.value) == 1, 10)
    assert busy is not None, "calibration did not start"
    await bench.wait_for(lambda: int(dut.trim.value) != CAP_RESET, 3000)
    await bench.cycles(20)
    trim, dtrim = int(dut.trim.value), int(dut.dtrim.value)
    dut.enable.value = 0
    await bench.cycles(6)
    await reset_state(bench)
    await bench.cycles(200)
    assert int(dut.calibration.busy.value) == 0, "calibration still busy"
    assert int(dut.calibration.done.value) == 0, "calibration done"
    assert (int(dut.trim.value), int(dut.dtrim.value)) == (trim, dtrim), "codes changed"
    assert_clean(bench)


# calibration


@cocotb.test()
async def calibration_completes(dut):
    bench = await locked(dut, 100e6)
    source = CountSource(dut)
    untrimmed = source.spacing_error_deg()
    cocotb.start_soon(source.run())
    await bench.write(CONTROL, CAL_START)
    finished = await bench.wait_for(
        lambda: int(dut.calibration.done.value) or int(dut.calibration.failed.value), 60000)
    status = await bench.read(STATUS)
    dut._log.info("calibration: %d windows (%d long), status %#x, worst spacing error %.2f degree",
                  len(source.windows), sum(source.windows), status, source.spacing_error_deg())
    assert finished is not None, "calibration never finished"
    assert status & 0x0E == 0x04, f"status {status:#x}: done must be set alone"
    assert source.spacing_error_deg() < untrimmed, f"untrimmed error was {untrimmed:.2f} degree"
    assert int(dut.lock.value) == 1

    # the calibration's delay codes, as the two DTRIM registers show them
    low, high = await bench.read(DTRIM), await bench.read(DTRIM_HIGH)
    assert high << 24 | low == int(dut.dtrim.value), f"DTRIM {high:#x} {low:#x}"
    assert_clean(bench)


@cocotb.test()
async def calibration_flags_dead_path(dut):
    """Input 3 of selector 7 dead behind the rotation: calibration ends failed with the monitor
    flagged, and INVALID_COUNT shows the window's invalid words."""
    bench = await locked(dut, 100e6)
    monitor = counts.Monitor(rotation=counts.ROTATION, dead_paths=((7, 3),))
    source = CountSource(dut, monitor=monitor)
    cocotb.start_soon(source.run())
    await bench.write(CONTROL, CAL_START)
    finished = await bench.wait_for(
        lambda: int(dut.calibration.done.value) or int(dut.calibration.failed.value), 6000)
    status = await bench.read(STATUS)
    invalid = await bench.read(INVALID_COUNT)
    dut._log.info("dead path: %d windows, status %#x, %d invalid words of the last window",
                  len(source.windows), status, invalid)
    assert finished is not None, "calibration never finished"
    assert status & 0x4E == 0x48, f"status {status:#x}: failed and monitor flagged must be set"
    assert invalid == source.invalid[-1] and invalid * 200 > 1 << 18
    assert len(source.windows) == 1
    assert (int(dut.trim.value), int(dut.dtrim.value)) == (CAP_RESET, DELAY_RESET), "codes moved"
    assert_clean(bench)


@cocotb.test()
async def rot_idle_and_window(dut):
    """rot is zero from reset and while idle, and one-hot only while a window counts."""
    bench = await started(dut, 100e6)
    seen = []

    async def watch():
        while True:
            await RisingEdge(dut.ring_clk)
            await Timer(1, unit="ns")
            seen.append(int(dut.rot.value) if dut.rot.value.is_resolvable else -1)

    assert int(dut.rot.value) == 0, "rot after reset"
    cocotb.start_soon(watch())
    await bench.cycles(300)
    assert seen and set(seen) == {0}, f"rot {sorted(set(seen))} while idle"
    await bench.write(CONTROL, 0x12)
    taken = await bench.wait_for(lambda: int(dut.counts_valid.value) == 1
                                 and int(dut.bist_busy.value) == 0, 3000)
    assert taken is not None, "window never finished"
    await bench.cycles(50)
    steps = [value for value in seen if value]
    assert steps == sorted(steps) and set(steps) == {1 << r for r in range(8)}, (
        f"rot took {sorted(set(seen))}")
    assert len(steps) == 64 + 8 * 4, f"rot one-hot for {len(steps)} ring cycles"
    assert seen[-1] == 0, "rot after the window"


@cocotb.test()
async def calibration_interrupted_by_loss(dut):
    bench = await locked(dut, 100e6)
    band = int(dut.band.value)
    cocotb.start_soon(CountSource(dut).run())
    await bench.write(CONTROL, CAL_START)
    await bench.wait_for(lambda: int(dut.trim.value) != CAP_RESET, 3000)
    assert int(dut.calibration.busy.value) == 1, "calibration not running"
    trim, dtrim = int(dut.trim.value), int(dut.dtrim.value)
    bench.inject(RailedLoop(bench.fit, band, 0.005))
    lost = await bench.wait_for(lambda: int(dut.lock.value) == 0, 60)
    assert lost is not None, "lock held through a 0.5% slip"
    await bench.cycles(4)
    assert int(dut.calibration.busy.value) == 0, "calibration not aborted"
    await bench.cycles(300)
    status = await bench.read(STATUS)
    assert status & 0x06 == 0, f"status {status:#x}: busy or done set"
    assert (int(dut.trim.value), int(dut.dtrim.value)) == (trim, dtrim), "codes changed"
    assert_clean(bench)


# registers and counts


@cocotb.test()
async def register_reset_values(dut):
    bench = await started(dut, 100e6)
    dut.enable.value = 0
    await bench.cycles(4)
    expected = {CONTROL: 0x10, STATUS: 0, SATURATION: 0, BAND: 0x30, CAP_OVERRIDE: CAP_RESET,
                DELAY_OVERRIDE: DELAY_HALF_RESET, DELAY_HIGH: DELAY_HALF_RESET,
                TRIM: CAP_RESET, DTRIM: DELAY_HALF_RESET, DTRIM_HIGH: DELAY_HALF_RESET,
                INVALID_COUNT: 0}
    for k in range(8):
        expected[HIGH_COUNT + k] = 0
        expected[DIFF_COUNT + k] = 0
    for address in (0x0B, 0x0F, 0x20, 0x3F):
        expected[address] = 0
    wrong = []
    for address, value in sorted(expected.items()):
        read = await bench.read(address)
        if read != value:
            wrong.append(f"{address:#04x}: {read:#x}, expected {value:#x}")
    assert not wrong, "; ".join(wrong)


@cocotb.test()
async def register_writes_and_override(dut):
    bench = await started(dut, 100e6)
    dut.enable.value = 0
    delay = [1, 2, 62, 33, 0, 63, 17, 40]
    low, high = pack(delay[:4], 6), pack(delay[4:], 6)
    await bench.write(CAP_OVERRIDE, 0x1234_5678)
    await bench.write(DELAY_OVERRIDE, 0xAB00_0000 | low)
    await bench.write(DELAY_HIGH, 0xCD00_0000 | high)
    assert await bench.read(CAP_OVERRIDE) == 0x1234_5678
    assert await bench.read(DELAY_OVERRIDE) == low, "bits above 23 must read as 0"
    assert await bench.read(DELAY_HIGH) == high
    assert int(dut.trim.value) == CAP_RESET, "override applied before it was enabled"
    assert int(dut.dtrim.value) == DELAY_RESET, "override applied before it was enabled"

    # buffer k's code on dtrim bits 6k+5:6k
    await bench.write(CONTROL, 0x08)
    await bench.cycles(2)
    assert await bench.read(CONTROL) == 0x08, "control readback"
    assert int(dut.trim.value) == 0x1234_5678
    assert unpack(int(dut.dtrim.value), 6) == delay
    assert await bench.read(TRIM) == 0x1234_5678
    assert await bench.read(DTRIM) == low
    assert await bench.read(DTRIM_HIGH) == high

    # read-only registers ignore writes
    await bench.write(STATUS, 0xFFFF_FFFF)
    await bench.write(TRIM, 0)
    assert await bench.read(STATUS) == 0
    assert await bench.read(TRIM) == 0x1234_5678

    await bench.write(CONTROL, 0x00)
    await bench.cycles(2)
    assert int(dut.trim.value) == CAP_RESET
    assert int(dut.dtrim.value) == DELAY_RESET


@cocotb.test()
async def register_counts_window(dut):
    """Phases 0 to 3 high behind the rotated selectors: the counts are the phases' own."""
    bench = await started(dut, 100e6)
    await bench.cycles(150)
    bench.sampler = selected(0x0F)
    for control, n in ((0x12, 64), (0x16, 128)):
        await bench.write(CONTROL, control)
        started_window = await bench.wait_for(lambda: int(dut.counts_valid.value) == 0, 10)
        assert started_window is not None, "no window started"
        taken = await bench.wait_for(lambda: int(dut.counts_valid.value) == 1
                                     and int(dut.bist_busy.value) == 0, 3000)
        assert taken is not None, "window never finished"
        high = [await bench.read(HIGH_COUNT + k) for k in range(8)]
        diff = [await bench.read(DIFF_COUNT + k) for k in range(8)]
        dut._log.info("window of %d: H %s, D %s", n, high, diff)
        assert high == [n] * 4 + [0] * 4
        assert diff == [0, 0, 0, n, 0, 0, 0, n]
        assert await bench.read(INVALID_COUNT) == 0, "valid words counted invalid"
        assert (await bench.read(STATUS)) & 0x10, "counts_valid not set"


@cocotb.test()
async def dither_follows_control(dut):
    bench = await started(dut, 100e6)
    await bench.cycles(150)
    seen = set()
    for _ in range(64):
        await RisingEdge(dut.ring_clk)
        seen.add(int(dut.dither.value))
    assert seen == {0, 1, 2, 3}, f"dither took only {sorted(seen)}"
    await bench.write(CONTROL, 0)
    await bench.cycles(4)
    for _ in range(32):
        await RisingEdge(dut.ring_clk)
        assert int(dut.dither.value) == 0, "dither with dither_en clear"
