"""Receiver termination calibration bench"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import cosim
from benchlib import BenchError, figure, say
from model import measure

# Bench transmitter, each side behind the channel's 50 ohm
SOURCE_OHMS = 50.0

# Vs at swing codes 0 and 31, so the common modes are 31 and 225 mV
SWING_LOW = 0.0625
SWING_HIGH = 0.450
COMMON_MODES = {0: "31", 1: "225"}

# Measurement steps, each held this many word clocks
STEPS = 4
HOLD = 3

# Word clocks from the start to the end of a calibration that runs into its time-out,
# with the measurement steps after it
CLOCKS = 4 + 1 + 8 + 2 * 48 + 4 + STEPS * HOLD + 4

EDGE = 200e-12
MAX_STEP = 1e-9
CAREFUL_STEP = 100e-12

# STATUS bits: done, time-out, code outside the window
ERROR_BITS = 0b110
WINDOW = (36, 60)

VECTORS = (["v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "v(vtc)", "v(zq)", "v(vcal)", "v(vhalf)",
            "v(xrep.top)", "v(cmp_clk)", "v(cmp_out)", "v(rep_en)", "v(measuring)", "v(finished)", "i(vdd)"]
           + [f"v(status_{bit})" for bit in range(3)] + [f"v(step_{bit})" for bit in range(2)]
           + [f"v(code_{bit})" for bit in range(6)] + [f"v(rep_code_{bit})" for bit in range(6)])


def transmitter(vdd):
    """Bench sources on rxp and rxn, set by the logic's measurement step.

    step_1 picks Vs at swing code 0 or 31 and step_0 the side that is high,
    so each step is the DC state of a transmitter sending a repeated bit.
    """
    level = f"min(max(v(step_1)/{vdd:g}, 0), 1)"
    polarity = f"min(max(v(step_0)/{vdd:g}, 0), 1)"
    swing = f"({SWING_LOW:g} + {SWING_HIGH - SWING_LOW:g}*{level})"
    return ["* bench transmitter",
            f"btxp txp 0 v = {swing}*(1 - {polarity})",
            f"btxn txn 0 v = {swing}*{polarity}",
            f"rtxp txp rxp {SOURCE_OHMS:g}",
            f"rtxn txn rxn {SOURCE_OHMS:g}"]


def control(vdd, stop, careful):
    lines = [".control", "set wr_vecnames", "set wr_singlescale"]

    # Keep ngspice's default truncation tolerance, as the transmitter's calibration bench does
    if not careful:
        lines.append("set xtrtol=7")
    lines += ["save " + " ".join(VECTORS), f"stop when v(finished) gt {vdd / 2:g}",
              f"tran 20p {stop:.4e} 0 {CAREFUL_STEP if careful else MAX_STEP:g}",
              "wrdata rx_zcal.txt " + " ".join(VECTORS), ".endc"]
    return lines


def deck(settings, folder, careful=False):
    """Replica, comparator, both termination arrays and the logic in one deck."""
    vdd = settings["vdd"]
    logic = cosim.setup(folder, "cosim_rx_zcal", {"STEPS": STEPS, "HOLD": HOLD}, source_ohms=200, edge=EDGE)
    period = benchlib.WORD_CLOCK
    rep = " ".join(f"rep_code_{bit}" for bit in range(6))
    code = " ".join(f"code_{bit}" for bit in range(6))

    lines = [f"Tahven receiver calibration, {settings['corner']}", ".option noopiter"]
    lines += benchlib.includes(settings, "bench/pads.sp")
    lines += ["", "* supply", "vdd vdd 0 {vdd}"]
    lines += benchlib.vref_source()
    lines += ["* word clock, 150 MHz",
              f"vwclk wclk_src 0 pulse(0 {{vdd}} 1n {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6e} {period:.6e})",
              "rwclk wclk_src wclk 50", ""]
    lines += [f"xrep vdd 0 vref zq {rep} rep_en vcal vhalf rx_zcal_rep",
              "xcmp vdd 0 vcal vhalf cmp_clk cmp_en cmp_out tx_zcal_cmp",
              "* external resistor", "xpadzq zq tx_pad", "rzq zq 0 {rext}", "",
              "* termination, on from the start", "vterm_en term_en_src 0 {vdd}", "rterm_en term_en_src term_en 1k",
              f"xterm vdd 0 rxp rxn vtc {code} term_en rx_term",
              "xpadp rxp tx_pad", "xpadn rxn tx_pad", ""]
    lines += transmitter(vdd) + [""] + logic
    lines += [""] + control(vdd, CLOCKS * period, careful) + [".end"]
    return lines


def bits(columns, name, width, index, vdd):
    value = 0
    for bit in range(width):
        if columns[f"v({name}_{bit})"][index] > vdd / 2:
            value |= 1 << bit
    return value


def step_ends(t, columns, vdd):
    """Sample index 0.5 ns before the end of each measurement step."""
    if not np.any(columns["v(finished)"] > vdd / 2):
        raise BenchError("the logic never finished its measurement steps")
    measuring = columns["v(measuring)"] > vdd / 2
    state = np.where(measuring, (columns["v(step_0)"] > vdd / 2).astype(int)
                     + 2 * (columns["v(step_1)"] > vdd / 2).astype(int), -1)
    ends = {}
    for step in range(STEPS):
        found = np.nonzero(state == step)[0]
        if len(found) == 0:
            raise BenchError(f"measurement step {step} never came")
        last = found[-1]
        if t[last] - t[found[0]] < 0.5 * HOLD * benchlib.WORD_CLOCK:
            raise BenchError(f"measurement step {step} lasted only {1e9 * (t[last] - t[found[0]]):.2f} ns")
        ends[step] = int(np.searchsorted(t, t[last] - 0.5e-9))
    return ends


def termination(columns, index):
    """Each side's resistance to vtc from the bench sources' currents."""
    values = {}
    for side in "pn":
        current = (columns[f"v(tx{side})"][index] - columns[f"v(rx{side})"][index]) / SOURCE_OHMS
        if abs(current) < 1e-6:
            raise BenchError(f"no current into rx{side}")
        values[side] = (columns[f"v(rx{side})"][index] - columns["v(vtc)"][index]) / current
        if values[side] <= 0:
            raise BenchError(f"rx{side} reads {values[side]:.2f} ohm")
    return values


def last_strobe(t, columns, vdd, before):
    """Sample just before the last comparator strobe ahead of the measurement."""
    clock = columns["v(cmp_clk)"][:before] > vdd / 2
    rises = np.nonzero(~clock[:-1] & clock[1:])[0]
    if len(rises) == 0:
        raise BenchError("the comparator was never strobed")
    return int(rises[-1])


def analyse(t, columns, settings):
    """Held code, STATUS, replica levels and the terminations of every step."""
    vdd = settings["vdd"]
    ends = step_ends(t, columns, vdd)
    first = ends[0]
    status = bits(columns, "status", 3, first, vdd)
    if not status & 1:
        raise BenchError(f"measuring started without done, STATUS {status:#05b}")
    result = {"code": bits(columns, "code", 6, first, vdd), "status": status,
              "error": bool(status & ERROR_BITS), "steps": {}}
    for step, index in ends.items():
        if bits(columns, "code", 6, index, vdd) != result["code"]:
            raise BenchError(f"the held code moved during measurement step {step}")
        if bits(columns, "status", 3, index, vdd) != status:
            raise BenchError(f"STATUS moved during measurement step {step}")
        result["steps"][step] = termination(columns, index)
        result["steps"][step]["vtc"] = columns["v(vtc)"][index]

    # Supply current with the replica and comparator off, the termination held
    result["supply_off"] = max(-columns["i(vdd)"][index] for index in ends.values())

    strobe = last_strobe(t, columns, vdd, first)
    zq, vhalf, top = (columns[name][strobe] for name in ("v(zq)", "v(vhalf)", "v(xrep.top)"))
    if zq <= 0:
        raise BenchError(f"zq sits at {1e3 * zq:.2f} mV at the last strobe")
    result.update(zq=zq, vhalf=vhalf, top=top, replica=(top - zq) * settings["rext"] / zq,
                  replica_code=bits(columns, "rep_code", 6, strobe, vdd))
    return result


def read_run(path, settings):
    t, columns = measure.read_wrdata(path, VECTORS)
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise measure.WaveformError(f"{path}: time does not run forward")
    return analyse(t, columns, settings)


def calibrate(settings, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    say(f"rx_zcal: calibration and measurement in {folder}")
    try:
        benchlib.run_ngspice(deck(settings, folder), folder, "rx_zcal")
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise

        # Rerun once with ngspice's XSPICE tolerance and a 100 ps step limit
        say("rx_zcal: time step collapsed, rerunning with the careful settings")
        (folder / "rx_zcal.txt").unlink(missing_ok=True)
        benchlib.run_ngspice(deck(settings, folder, careful=True), folder, "rx_zcal_careful")
    return read_run(folder / "rx_zcal.txt", settings)


def window_margin(code):
    return min(code - WINDOW[0], WINDOW[1] - code)


def report(result):
    if result["error"]:
        say(f"rx_zcal: calibration ended in error, STATUS {result['status']:#05b}, "
            f"measuring at the held code {result['code']}")
    figure("status", result["status"])
    figure("code", result["code"])
    figure("calibration_errors", int(result["error"]))
    figure("code_window_margin", window_margin(result["code"]))
    figure("zq_mv", 1e3 * result["zq"])
    figure("vhalf_mv", 1e3 * result["vhalf"])
    figure("replica_top_mv", 1e3 * result["top"])
    figure("replica_ohm", result["replica"])
    figure("supply_off_ua", 1e6 * result["supply_off"])

    # Each side is printed twice at each common mode, high and low
    for step, values in sorted(result["steps"].items()):
        common = COMMON_MODES[step >> 1]
        high = "n" if step & 1 else "p"
        say(f"rx_zcal: common mode {common} mV, rx{high} high, vtc {1e3 * values['vtc']:.1f} mV")
        figure(f"term_p_{common}_ohm", values["p"])
        figure(f"term_n_{common}_ohm", values["n"])


def main():
    argparse.ArgumentParser().parse_args()
    try:
        settings = benchlib.environment()
        result = calibrate(settings, settings["dir"])
        report(result)
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, RuntimeError, OSError, ValueError) as error:
        print(f"rx_zcal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
