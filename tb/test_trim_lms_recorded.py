"""trim_lms on the counts of a spacing run."""

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from noatak.calibration import TrimLms
from noatak.spacing import read_record
from words import bits, pack, unpack

RECORD = Path(__file__).resolve().parent.parent / "tests" / "cases" / "spacing_counts_tt_seed1.json"
# A coarse pass takes 22 cycles from the counts to the next request, since the lanes are
# worked one a cycle.
PASS_CYCLES = 24
IDLE_CYCLES = 50


async def next_request(dut):
    """Wait for a window request or the end of the run; return True on a request."""
    for _ in range(PASS_CYCLES):
        if int(dut.window_req.value) or not int(dut.busy.value):
            return bool(int(dut.window_req.value))
        await FallingEdge(dut.clk)
    raise AssertionError(f"no window request or end within {PASS_CYCLES} cycles")


@cocotb.test()
async def spacing_run_counts(dut):
    """The windows of the spacing bench at tt, sample 1, pick the recorded codes pass by pass."""
    record = read_record(RECORD)
    windows = record["windows"]
    model = TrimLms()
    dut._log.info("%d windows from %s", len(windows), RECORD.name)

    # Reset and start
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.window_ready.value = 0
    dut.high_counts.value = 0
    dut.diff_counts.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.start.value = 1
    model.start()
    await FallingEdge(dut.clk)
    dut.start.value = 0

    # Serve each recorded window and compare the codes after its pass
    for index, window in enumerate(windows, 1):
        assert await next_request(dut), f"the RTL ended before window {index}"
        assert int(dut.window_long.value) == int(window["long"]) == int(model.window_long), (
            f"window {index}: length differs")
        dut.high_counts.value = pack(window["high"], 23)
        dut.diff_counts.value = pack(window["diff"], 23)
        dut.window_ready.value = 1
        await FallingEdge(dut.clk)
        dut.window_ready.value = 0
        model.update(window["high"], window["diff"])
        await FallingEdge(dut.clk)
        await next_request(dut)

        cap = unpack(dut.cap_codes.value, 4)
        delay = unpack(dut.delay_codes.value, 6)
        assert cap == window["cap"] == model.cap, (
            f"window {index}: capacitor codes {cap} in the RTL, {window['cap']} recorded, "
            f"{model.cap} in the model")
        assert delay == window["delay"] == model.delay, (
            f"window {index}: delay codes {delay} in the RTL, {window['delay']} recorded, "
            f"{model.delay} in the model")
        dut._log.info("window %d (%s): cap %s, delay %s", index,
                      "fine" if window["long"] else "coarse", cap, delay)

    # End as the recorded run ended
    assert not await next_request(dut), "the RTL asks for more windows than were recorded"
    assert int(dut.done.value) == int(record["done"]) == int(model.done)
    assert int(dut.failed.value) == int(record["failed"]) == int(model.failed)
    assert bits(dut.pair_saturated.value, 4) == record["pair_saturated"]
    assert bits(dut.delay_saturated.value, 8) == record["delay_saturated"]
    for _ in range(IDLE_CYCLES):
        await FallingEdge(dut.clk)
        assert not int(dut.window_req.value) and not int(dut.busy.value)
