"""Calibration bench"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
from model import blocks, measure
import cosim
from benchlib import BenchError, figure, say

TERMINATION = 100.0
SETTLE = 0
SETTLE_NEXT = 2
HOLD = 3
ARM = 8
SEARCH = 64

# Word clocks that the logic holds each search code
CODE_CLOCKS = 2

# High-speed settle at its reset value, so that steps are measured on a settled Vs
HS_SETTLE = 32

# Slow control edges keep the time step long between decisions
EDGE = 200e-12

# Longest time step, only reached between comparator strobes
MAX_STEP = 1e-9

# Step limit of the careful rerun after a time step collapse
CAREFUL_STEP = 100e-12

# Swing-change stops are armed this long after the previous one
ARMING = 10 * benchlib.WORD_CLOCK

# Swing codes named by their differential swing
NAMES = {11: "200", 27: "400", 0: "low", 31: "high"}

# STATUS bits that flag a calibration error
ERROR_BITS = 0b01110

# Window of held codes
WINDOW = (36, 60)

# Gate nodes of both driver sides, which set the driver state of each step
GATES = [f"v(gate_{prefix}_{i})" for prefix in "pn" for i in range(22)]

# Regulator code inputs as the bench drives them
REGULATOR_INPUTS = [f"v(reg_c{bit})" for bit in range(5)]


def side(prefix):
    """One driver side's arrays, gates driven by the logic at logic level."""
    gates = [f"gate_{prefix}_{i}" for i in range(22)]
    return blocks.driver(prefix, gates, f"out{prefix}")


def swing_trigger(previous, code, vdd):
    """Stop condition on the logic's vs_code that marks a change from one swing code to the next."""
    if not (0 <= previous < 32 and 0 <= code < 32) or previous == code:
        raise BenchError(f"no swing change from code {previous} to code {code}")
    bit = next(bit for bit in range(5) if (previous ^ code) >> bit & 1)
    direction = "gt" if code >> bit & 1 else "lt"
    return f"v(vs_code_{bit}) {direction} {vdd / 2:g}"


def control(vectors, swings, vdd, stop, careful=False):
    """Control block that runs the whole schedule, moving the regulator levels at each swing change.

    Stops are numbered by ngspice in the order they are set, after one entry
    for every saved vector, and each swing-change stop is deleted once met so
    that the run can go on.
    """
    lines = [".control", "set wr_vecnames", "set wr_singlescale"]

    # Keep ngspice's default truncation tolerance, which it drops to 1 when
    # XSPICE devices are present. At tt the waveforms moved by under 0.05 mV
    # and the run took 40 % less CPU.
    if not careful:
        lines.append("set xtrtol=7")
    lines += ["save " + " ".join(vectors), f"stop when v(finished) gt {vdd / 2:g}"]
    number = len(vectors) + 1
    if len(swings) > 1:
        lines.append(f"stop when {swing_trigger(swings[0], swings[1], vdd)} when time gt {ARMING:.4e}")
        number += 1
    lines.append(f"tran 20p {stop:.4e} 0 {CAREFUL_STEP if careful else MAX_STEP:g}")

    for index in range(1, len(swings)):
        code = swings[index]
        lines += [f"* swing code {code}",
                  f"let armed = time[length(time) - 1] + {ARMING:.4e}",
                  f"delete {number}"]
        for bit in range(5):
            level = vdd if code >> bit & 1 else 0
            lines.append(f"alter v_reg_c{bit} dc = {level:g}")
        if index + 1 < len(swings):
            lines.append(f"stop when {swing_trigger(code, swings[index + 1], vdd)} when time gt $&armed")
            number = len(vectors) + 1 + index + 1
        lines.append("resume")

    lines += ["wrdata calibration.txt " + " ".join(vectors), ".endc"]
    return lines


def saved_vectors(drivers):
    """Nodes that the calibration run writes, in file order."""
    vectors = (["v(vs)", "v(zq)", "v(vcal)", "v(vhalf)", "v(outp)", "v(outn)", "v(hs_en)",
                "v(cmp_clk)", "v(cmp_out)", "v(sel_pd)"] + benchlib.LOGIC_REGULATOR + REGULATOR_INPUTS
               + ["v(measuring)", "v(finished)"] + [f"v(status_{i})" for i in range(5)]
               + [f"v(step_{i})" for i in range(6)]
               + [f"v(code_pu_{i})" for i in range(6)] + [f"v(code_pd_{i})" for i in range(6)])
    if drivers:
        vectors += GATES
    return vectors


def calibration_deck(settings, swings, steps, folder, drivers=True, hs_settle=HS_SETTLE, careful=False):
    """Deck of the regulator, replica, comparator and both driver sides with the logic."""
    defines = {"SWINGS": len(swings), "SETTLE": SETTLE, "SETTLE_NEXT": SETTLE_NEXT,
               "HS_SETTLE": hs_settle, "STEPS": steps, "HOLD": HOLD}
    for index, code in enumerate(swings):
        defines[f"SWING{index}"] = code
    logic = cosim.setup(folder, "cosim_cal", defines, source_ohms=200, edge=EDGE)

    clocks = 6 + len(swings) * (4 + 4 * SETTLE_NEXT + 2 * (ARM + CODE_CLOCKS * SEARCH + 2) + hs_settle + steps * HOLD)
    stop = clocks * benchlib.WORD_CLOCK
    period = benchlib.WORD_CLOCK
    rpu = " ".join(f"rpu_{i}" for i in range(6))
    rpd = " ".join(f"rpd_{i}" for i in range(6))

    # Go straight to gmin stepping for the operating point. With some mismatch samples the
    # first Newton step meets a singular matrix at an rppd's internal node, which ngspice
    # reports before gmin stepping finds the same solution.
    deck = [f"Tahven calibration, {settings['corner']}, swing codes {swings}", ".option noopiter"]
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
                 "xrx outp outn rx_bench"]
    else:
        deck += ["* no driver sides", "rpadp outp 0 1k", "rpadn outn 0 1k"]
    deck += ["* external resistor", "xpadzq zq tx_pad", "rzq zq 0 {rext}", ""]
    deck += logic
    vectors = saved_vectors(drivers)
    deck += [""] + control(vectors, swings, settings["vdd"], stop, careful) + [".end"]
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


def check_inputs(columns, index, code, vdd, who):
    """Fail unless the bench held the regulator at this swing code."""
    held = sum((columns[f"v(reg_c{bit})"][index] > vdd / 2) << bit for bit in range(5))
    if held != code:
        raise BenchError(f"{who}: the bench holds the regulator at code {held}, not {code}")


def swing_result(t, columns, seen, begin, code, steps, settings, drivers):
    """Codes, STATUS, replica and DC levels of one calibration and its measurement steps."""
    vdd = settings["vdd"]
    who = f"swing code {code}"
    first = seen["steps"].get(0)
    if first is None or len(seen["steps"]) != steps:
        raise BenchError(f"{who}: {len(seen['steps'])} of {steps} steps measured")
    status = bits(columns, "status", 5, first, vdd)
    result = {
        "swing": code,
        "pu": bits(columns, "code_pu", 6, first, vdd),
        "pd": bits(columns, "code_pd", 6, first, vdd),
        "status": status,
        "error": bool(status & ERROR_BITS),
        "replica_ohm": None,
        "offset_bracket_mv": None,
        "levels": {},
        "gates": {},
    }
    benchlib.check_regulator(columns, first, code, vdd, who)
    check_inputs(columns, first, code, vdd, who)

    # Replica and comparator figures only exist after a whole search pair
    if result["error"]:
        say(f"zcal: {who}: calibration ended in error, STATUS {status:#07b}, "
            f"measuring at the held codes {result['pu']} and {result['pd']}")
    else:
        # Replica at its calibration point, just before high speed comes on
        high = columns["v(hs_en)"] > vdd / 2
        low_before = np.nonzero(~high[begin:first + 1])[0]
        if len(low_before) == 0:
            raise BenchError(f"{who}: high speed was on from the start")
        before = int(np.searchsorted(t, t[begin + low_before[-1]] - 1.0e-9))
        vs, vzq = columns["v(vs)"][before], columns["v(zq)"][before]
        result["replica_ohm"] = (vs - vzq) * settings["rext"] / vzq
        result["offset_bracket_mv"] = offset_bracket(t, columns, vdd, begin, first)

    for step, index in seen["steps"].items():
        result["levels"][step] = (columns["v(vs)"][index], columns["v(outp)"][index],
                                  columns["v(outn)"][index])
        if drivers:
            result["gates"][step] = tuple(bool(columns[name][index] > vdd / 2) for name in GATES)
    say(f"zcal: {who}: PU {result['pu']}, PD {result['pd']}, STATUS {status:#07b}")
    return result


def calibrate_deck(settings, swings, steps, folder, drivers, hs_settle):
    """Calibrate at every swing code in one deck, in order, and measure after each."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    say(f"zcal: one run for swing codes {swings} in {folder}")
    deck, vectors = calibration_deck(settings, swings, steps, folder, drivers, hs_settle)
    try:
        benchlib.run_ngspice(deck, folder, "calibration")
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise

        # Rerun once with ngspice's XSPICE tolerance and a 100 ps step limit. One mismatch
        # sample at ss_hot collapsed its time step in a PU search with the faster settings
        # and ran through with either of these.
        say(f"zcal: time step collapsed, rerunning swing codes {swings} with the careful settings")
        (folder / "calibration.txt").unlink(missing_ok=True)
        deck, vectors = calibration_deck(settings, swings, steps, folder, drivers, hs_settle, careful=True)
        benchlib.run_ngspice(deck, folder, "calibration_careful")
    return read_calibration(folder / "calibration.txt", vectors, swings, steps, settings, drivers)


def read_calibration(path, vectors, swings, steps, settings, drivers):
    """Results of every swing code from the waveforms of one calibration run."""
    t, columns = measure.read_wrdata(path, vectors)
    found = segments(t, columns, settings["vdd"])
    if len(found) != len(swings):
        raise BenchError(f"swing codes {swings}: {len(found)} calibrations reached their measurement")

    results = []
    begin = 0
    for code, seen in zip(swings, found):
        results.append(swing_result(t, columns, seen, begin, code, steps, settings, drivers))
        begin = max(seen["steps"].values())
    return results


def run_calibration(settings, swings, steps, folder, drivers=True, separate=False, hs_settle=HS_SETTLE):
    """Calibrate at each swing code and return what the logic held and the DC levels.

    By default every swing code runs in one deck, so that one mismatch sample
    covers them all. With separate set, each swing code is its own run from
    the DC point with the regulator settled at that code.
    """
    folder = pathlib.Path(folder)
    if not separate:
        return calibrate_deck(settings, swings, steps, folder, drivers, hs_settle)
    results = []
    for code in swings:
        results += calibrate_deck(settings, [code], steps, folder / f"swing{code}", drivers, hs_settle)
    return results


def resistances(levels):
    """Pull-up and pull-down of each side from the one and zero steps."""
    if 0 not in levels or 1 not in levels:
        raise BenchError("the one and zero steps were not both measured")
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


def calibration_errors(results):
    """Count the calibrations whose STATUS has an error bit set."""
    return sum(1 for result in results if result["status"] & ERROR_BITS)


def window_margin(results):
    """Distance in legs from the held code nearest an edge of the window to that edge."""
    if not results:
        raise BenchError("no calibration to take a code window margin from")
    held = [code for result in results for code in (result["pu"], result["pd"])]
    return min(min(code - WINDOW[0], WINDOW[1] - code) for code in held)


def report_codes(result):
    """Print STATUS and the held codes of one swing code."""
    name = NAMES.get(result["swing"], str(result["swing"]))
    figure(f"status_{name}", result["status"])
    figure(f"pu_code_{name}", result["pu"])
    figure(f"pd_code_{name}", result["pd"])


def report(result):
    """Print the figures of one swing code, at the held codes whatever STATUS says."""
    name = NAMES.get(result["swing"], str(result["swing"]))
    report_codes(result)

    values = resistances(result["levels"])
    figure(f"pullup_{name}_ohm", values["pullup_p"])
    figure(f"pullup_{name}_ohm", values["pullup_n"])
    figure(f"pulldown_{name}_ohm", values["pulldown_p"])
    figure(f"pulldown_{name}_ohm", values["pulldown_n"])

    if result["replica_ohm"] is not None:
        figure(f"replica_pu_half_ohm_{name}", result["replica_ohm"])
        figure(f"pu_3q_over_half_{name}", values["pullup_p"] / result["replica_ohm"])
    if result["offset_bracket_mv"] is not None:
        low, high = result["offset_bracket_mv"]
        figure(f"cmp_offset_above_mv_{name}", low)
        figure(f"cmp_offset_below_mv_{name}", high)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--swings", default="11,27")
    parser.add_argument("--codes-only", action="store_true",
                        help="leave the driver sides out and print STATUS and the held codes only")
    parser.add_argument("--separate", action="store_true",
                        help="calibrate each swing code in its own run from its own DC point")
    args = parser.parse_args()
    swings = [int(code) for code in args.swings.split(",")]

    try:
        settings = benchlib.environment()
        if args.codes_only:
            # Skip the high-speed settle, because nothing is measured on the driver
            results = run_calibration(settings, swings, 1, settings["dir"], drivers=False,
                                      separate=args.separate, hs_settle=1)
            for result in results:
                report_codes(result)
        else:
            results = run_calibration(settings, swings, 2, settings["dir"], separate=args.separate)
            for result in results:
                report(result)
        figure("calibration_errors", calibration_errors(results))
        figure("code_window_margin", window_margin(results))
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, RuntimeError, OSError) as error:
        print(f"zcal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
