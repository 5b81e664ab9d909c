"""Calibration run of tx_ctrl against the model."""

import json
import os
import pathlib

import cocotb

import ctrl_harness
from ctrl_harness import Lane
from model import calibration, replica


@cocotb.test()
async def calibrate(dut):
    """Bring the lane up at one swing code as software would and record the search."""
    setup = json.loads(pathlib.Path(os.environ["CALIBRATION_INPUT"]).read_text())
    parameters = replica.validate(setup["parameters"])
    swing = parameters["swing"]
    lane = Lane(dut, {swing: parameters}, setup["rext"], setup.get("stuck"))
    await lane.start()

    # Write the bring-up registers, the restarting one last
    dut._log.info("calibration: swing code %d, rext %.3f ohm", swing, setup["rext"])
    await lane.write("SETTLE", 0)
    profile = calibration.PROFILES.get(swing, 2)
    if profile == 2:
        await lane.write("SWING", swing)
    await lane.write("PROFILE", profile)
    record = await lane.bring_up()

    record["trace"] = lane.trace(record["start_edge"], record["done_edge"] + 1)
    record["unknown"] = lane.unknown
    record["swing"] = swing
    pathlib.Path(os.environ["CALIBRATION_RESULT"]).write_text(json.dumps(record, indent=1) + "\n")
    dut._log.info("calibration: STATUS %s, PU %d, PD %d, %s word clocks", bin(record["status"]),
                  record["pu"], record["pd"], record["cal_word_clocks"])
    assert not lane.unknown, f"unknown outputs: {lane.unknown[:4]}"
    assert ctrl_harness.known(dut.status)
