"""PROFILE write to high speed"""

import json
import os
import pathlib

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import ctrl_harness
from ctrl_harness import Lane
from model import replica

LIMIT_CLOCKS = 2000


def step_of(lane):
    """Bring-up step that the logic is in after an edge."""
    if int(lane.dut.bleed.value):
        return "settle"
    if lane.status() & replica.DONE:
        return "high_speed_settle"
    return "calibration"


async def count_to_high_speed(dut, name, profile, swing):
    """Write PROFILE after reset and count word clocks until STATUS[4] is set."""
    parameters = replica.load_parameters(os.environ["LOGIC_PARAMETERS"])
    lane = Lane(dut, parameters)
    await lane.start()

    # Write PROFILE with every other register at its reset value
    await FallingEdge(dut.wclk)
    dut.addr.value = ctrl_harness.ADDRESS["PROFILE"]
    dut.wdata.value = profile
    dut.we.value = 1
    await RisingEdge(dut.wclk)
    await ReadOnly()
    step = step_of(lane)
    await FallingEdge(dut.wclk)
    dut.we.value = 0
    dut.addr.value = ctrl_harness.ADDRESS["STATUS"]

    # Count word clocks from the write edge, each in the step that it starts in
    steps = {"settle": 0, "calibration": 0, "high_speed_settle": 0}
    status = lane.status()
    clocks = 0
    while not status & replica.HIGH_SPEED:
        if clocks == LIMIT_CLOCKS:
            raise AssertionError(f"STATUS[4] not set within {LIMIT_CLOCKS} word clocks")
        steps[step] += 1
        clocks += 1
        await RisingEdge(dut.wclk)
        await ReadOnly()
        status = lane.status()
        step = step_of(lane)

    # Record the count
    record = {"profile": profile, "word_clocks": clocks, "status": status, "swing": int(dut.vs_code.value),
              "steps": steps}
    folder = pathlib.Path(os.environ["HS_TIMING_FOLDER"])
    (folder / f"profile_to_hs_{name}.json").write_text(json.dumps(record) + "\n")
    dut._log.info("PROFILE %d: STATUS[4] %d word clocks after the write (%s)", profile, clocks, steps)

    # Check the count against the default settles and the model's search
    expected = replica.reference(parameters[swing])["cal_word_clocks"]
    assert status == replica.DONE | replica.HIGH_SPEED, f"STATUS {status:#07b}"
    assert record["swing"] == swing, f"swing code {record['swing']}"
    assert not lane.unknown, f"unknown outputs: {lane.unknown[:3]}"
    assert steps["calibration"] == expected, f"{steps['calibration']} word clocks of calibration, model {expected}"
    assert steps["high_speed_settle"] == 32, f"{steps['high_speed_settle']} word clocks of high-speed settle"
    assert steps["settle"] == 256, f"{steps['settle']} word clocks of settle"
    assert clocks == 256 + expected + 32, f"{clocks} word clocks"


@cocotb.test()
async def profile_long(dut):
    """PROFILE 1 from reset with the default SETTLE and HS_SETTLE."""
    await count_to_high_speed(dut, "long", 1, 27)


@cocotb.test()
async def profile_short(dut):
    """PROFILE 0 from reset with the default SETTLE and HS_SETTLE."""
    await count_to_high_speed(dut, "short", 0, 11)
