"""Calibration bench: the logic's search on the transistor replica and comparator.

Usage: zcal.py [--swings 11,27]
"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
from model import measure
import cosim
from benchlib import BenchError, figure, say

TERMINATION = 100.0
SETTLE = 0
HOLD = 3
ARM = 8
SEARCH = 64

# Slow control edges keep the time step long between decisions
EDGE = 200e-12

# Swing codes named by their differential swing
NAMES = {11: "200", 27: "400", 0: "low", 31: "high"}


# Gate nodes of both driver sides, which set the driver state of each step
GATES = [f"v(gate_{prefix}_{i})" for prefix in "pn" for i in range(22)]


def side(prefix):
    """One driver side's arrays, gates driven by the logic at logic level."""
    gates = " ".join(f"gate_{prefix}_{i}" for i in range(22))
    return [f"xdrv{prefix} vs 0 {gates} out{prefix} tx_drv"]


def calibration_deck(settings, swings, steps, folder, drivers=True):
    """Deck of the regulator, replica, comparator and both driver sides with the logic."""
    defines = {"SWINGS": len(swings), "SETTLE": SETTLE, "STEPS": steps, "HOLD": HOLD}
    for index, code in enumerate(swings):
        defines[f"SWING{index}"] = code
    logic = cosim.setup(folder, "cosim_cal", defines, source_ohms=200, edge=EDGE)

    clocks = 6 + len(swings) * (4 + 4 * SETTLE + 2 * (ARM + SEARCH + 2) + steps * HOLD)
    stop = clocks * benchlib.WORD_CLOCK
    period = benchlib.WORD_CLOCK
    rpu = " ".join(f"rpu_{i}" for i in range(6))
    rpd = " ".join(f"rpd_{i}" for i in range(6))

    deck = [f"Tahven calibration, {settings['corner']}, swing codes {swings}"]
    deck += benchlib.includes(settings, "bench/pads.sp")
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    deck += benchlib.vref_source()
    deck += ["* word clock, 150 MHz",
             f"vwclk wclk_src 0 pulse(0 {{vdd}} 1n {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6e} {period:.6e})",
             "rwclk wclk_src wclk 50"]
    deck += benchlib.regulator_levels(swings[0])
    deck += ["", f"xvreg vdd 0 vref {benchlib.REGULATOR_NODES} bleed vs tx_vreg",
             f"xrep vdd 0 vs zq {rpu} {rpd} sel_pd rep_en vcal vhalf tx_zcal_rep",
             "xcmp vdd 0 vcal vhalf cmp_clk cmp_en cmp_out tx_zcal_cmp"]
    if drivers:
        deck += side("p") + side("n")
        deck += ["", "* pads and termination", "xpadp outp tx_pad", "xpadn outn tx_pad",
                 "xrx outp outn rx_term"]
    else:
        deck += ["* no driver sides", "rpadp outp 0 1k", "rpadn outn 0 1k"]
    deck += ["* external resistor", "xpadzq zq tx_pad", "rzq zq 0 {rext}", ""]
    deck += logic
    vectors = (["v(vs)", "v(zq)", "v(vcal)", "v(vhalf)", "v(outp)", "v(outn)", "v(hs_en)",
                "v(cmp_clk)", "v(cmp_out)", "v(sel_pd)"] + benchlib.LOGIC_REGULATOR + [
                "v(measuring)", "v(finished)", "v(status_0)", "v(status_1)", "v(status_2)", "v(status_3)"]
               + [f"v(step_{i})" for i in range(6)]
               + [f"v(code_pu_{i})" for i in range(6)] + [f"v(code_pd_{i})" for i in range(6)])
    if drivers:
        vectors += GATES
    deck += ["", ".control", "set wr_vecnames", "set wr_singlescale",
             "save " + " ".join(vectors),
             "stop when v(finished) gt 0.6",
             f"tran 20p {stop:.4e} 0 100p",
             "wrdata calibration.txt " + " ".join(vectors),
             ".endc", ".end"]
    return deck, vectors


def bits(columns, name, width, index, vdd):
    """Decode a bus from its analog nodes at one sample."""
    value = 0
    for bit in range(width):
        if columns[f"v({name}_{bit})"][index] > vdd / 2:
            value |= 1 << bit
    return value


def segments(t, columns, vdd):
    """Sample index at the end of every measurement step, grouped by swing."""
    measuring = columns["v(measuring)"] > vdd / 2
    state = np.zeros(len(t), dtype=int)
    for bit in range(6):
        state |= (columns[f"v(step_{bit})"] > vdd / 2).astype(int) << bit
    state = np.where(measuring, state, -1)

    swings = []
    change = np.nonzero(np.diff(state) != 0)[0]
    boundaries = list(change) + [len(t) - 1]
    start = 0
    for end in boundaries:
        if state[start] >= 0 and state[end] == state[start]:
            # Sample 0.5 ns before the step ends
            index = int(np.searchsorted(t, t[end] - 0.5e-9))
            if state[start] == 0:
                swings.append({"start": start, "steps": {}})
            if not swings:
                raise BenchError("a measurement step came before its calibration")
            swings[-1]["steps"][int(state[start])] = index
        start = end + 1
    return swings


def offset_bracket(t, columns, vdd, begin, end):
    """Bound the comparator offset from the decisions that ended each search.

    Each search ends on two strobes whose decisions differ. The comparator saw
    node minus vhalf at each, so its offset lies above the difference it called
    low and below the one it called high. Where the two searches disagree, the
    bounds cross, and their gap is the comparator's memory of earlier strobes.
    """
    clock = columns["v(cmp_clk)"] > vdd / 2
    rises = np.nonzero(~clock[begin:end - 1] & clock[begin + 1:end])[0] + begin + 1
    searches = {False: [], True: []}
    for index in rises:
        after = int(np.searchsorted(t, t[index] + 2.0e-9))
        if after >= len(t):
            continue
        seen = columns["v(vcal)"][index] - columns["v(vhalf)"][index]
        high = bool(columns["v(cmp_out)"][after] > vdd / 2)
        searches[bool(columns["v(sel_pd)"][index] > vdd / 2)].append((seen, high))
    called_low, called_high = [], []
    for strobes in searches.values():
        changes = [i for i in range(1, len(strobes)) if strobes[i][1] != strobes[i - 1][1]]
        if not changes:
            raise BenchError("a search never saw its decision change")
        for seen, high in strobes[changes[-1] - 1:changes[-1] + 1]:
            (called_high if high else called_low).append(seen)
    return 1e3 * max(called_low), 1e3 * min(called_high)


def run_calibration(settings, swings, steps, folder, drivers=True):
    """Calibrate at each swing code and return what the logic held and the DC levels.

    Each swing code is its own run from the DC point with the regulator settled
    at that code. The netlist and seed are the same, so every run sees the same
    mismatch sample.
    """
    results = []
    for code in swings:
        results.append(calibrate_one(settings, code, steps, pathlib.Path(folder) / f"swing{code}", drivers))
    return results


def calibrate_one(settings, code, steps, folder, drivers):
    """One calibration and its measurement steps at one swing code."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, vectors = calibration_deck(settings, [code], steps, folder, drivers)
    benchlib.run_ngspice(deck, folder, "calibration")
    t, columns = measure.read_wrdata(folder / "calibration.txt", vectors)
    vdd = settings["vdd"]
    found = segments(t, columns, vdd)
    if len(found) != 1:
        raise BenchError(f"swing code {code}: {len(found)} calibrations reached their measurement")
    seen = found[0]
    first = seen["steps"].get(0)
    if first is None or len(seen["steps"]) != steps:
        raise BenchError(f"swing code {code}: {len(seen['steps'])} of {steps} steps measured")
    status = bits(columns, "status", 4, first, vdd)
    result = {
        "swing": code,
        "pu": bits(columns, "code_pu", 6, first, vdd),
        "pd": bits(columns, "code_pd", 6, first, vdd),
        "status": status,
        "levels": {},
        "gates": {},
    }
    if status & 0b1110:
        raise BenchError(f"swing code {code}: calibration ended in error, STATUS {status:#06b}")
    benchlib.check_regulator(columns, first, code, vdd, f"swing code {code}")

    # Replica at its calibration point, just before high speed comes on
    high = columns["v(hs_en)"] > vdd / 2
    low_before = np.nonzero(~high[:first + 1])[0]
    if len(low_before) == 0:
        raise BenchError(f"swing code {code}: high speed was on from the start")
    before = int(np.searchsorted(t, t[low_before[-1]] - 1.0e-9))
    vs, vzq = columns["v(vs)"][before], columns["v(zq)"][before]
    result["replica_ohm"] = (vs - vzq) * settings["rext"] / vzq
    result["offset_bracket_mv"] = offset_bracket(t, columns, vdd, 0, first)

    for step, index in seen["steps"].items():
        result["levels"][step] = (columns["v(vs)"][index], columns["v(outp)"][index],
                                  columns["v(outn)"][index])
        if drivers:
            result["gates"][step] = tuple(bool(columns[name][index] > vdd / 2) for name in GATES)
    say(f"zcal: swing code {code}: PU {result['pu']}, PD {result['pd']}, STATUS {status:#06b}")
    return result


def resistances(levels):
    """Pull-up and pull-down of each side from the one and zero steps."""
    vs, vp, vn = levels[0]
    current = (vp - vn) / TERMINATION
    if current <= 0:
        raise BenchError("no current flows with a one driven")
    one = {"pullup_p": (vs - vp) / current, "pulldown_n": vn / current}
    vs, vp, vn = levels[1]
    current = (vn - vp) / TERMINATION
    if current <= 0:
        raise BenchError("no current flows with a zero driven")
    zero = {"pullup_n": (vs - vn) / current, "pulldown_p": vp / current}
    return {**one, **zero}


def calibrate(settings, swing, folder):
    """Held PU and PD codes at one swing code, from the transistor calibration."""
    result = run_calibration(settings, [swing], 2, folder, drivers=False)[0]
    return result["pu"], result["pd"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--swings", default="11,27")
    args = parser.parse_args()
    swings = [int(code) for code in args.swings.split(",")]

    try:
        settings = benchlib.environment()
        results = run_calibration(settings, swings, 2, settings["dir"])
        for result in results:
            name = NAMES.get(result["swing"], str(result["swing"]))
            values = resistances(result["levels"])
            figure(f"pullup_{name}_ohm", values["pullup_p"])
            figure(f"pullup_{name}_ohm", values["pullup_n"])
            figure(f"pulldown_{name}_ohm", values["pulldown_p"])
            figure(f"pulldown_{name}_ohm", values["pulldown_n"])
            figure(f"pu_code_{name}", result["pu"])
            figure(f"pd_code_{name}", result["pd"])
            figure(f"replica_pu_half_ohm_{name}", result["replica_ohm"])
            figure(f"pu_3q_over_half_{name}", values["pullup_p"] / result["replica_ohm"])
            low, high = result["offset_bracket_mv"]
            figure(f"cmp_offset_above_mv_{name}", low)
            figure(f"cmp_offset_below_mv_{name}", high)
    except (BenchError, measure.WaveformError, RuntimeError, OSError) as error:
        print(f"zcal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
