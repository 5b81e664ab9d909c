"""ser8 hand-off bench"""

import math
import pathlib
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import ser_bits
from model import measure
from model.blocks import clock_buffer
from benchlib import UI, BenchError, figure, say

SCLK_PERIOD = 2 * benchlib.PHASE_PERIOD
MARGIN = 0.3 * SCLK_PERIOD

# A capture passes when its output (q for the d0 latch, the flop's slave
# node xs for d1) crosses mid-rail for the last time no more than 10 % later
# after the ck300 rising crossing than with the data far from that edge, and
# holds the right level at the end of its window (tx_mux41's retiming edge
# for q, 450 ps after the edge for xs, which q shows from the ck300 falling
# edge on). Setup and hold are the data offsets where a capture first fails.
PUSHOUT = 0.10

# ser8 as the logic drives it through d_cosim. Each change is placed this
# much early, because the pins of tx_mux21 see it about one RC of the source
# resistance and the route later than the source's mid-swing.
SOURCE_OHMS = 200
DATA_EDGE = 50e-12
PIN_DELAY = 9e-12

# Bench phase timing, as benchlib.phase_sources sets it
PHASE_START = 0.5e-9
PHASE_EDGE = 50e-12
RESET = "pwl(0 {vdd} 1.333n {vdd} 1.383n 0)"

# Capture edges: one to settle, two with every data edge far away, four
# with the latches swept and one more for the flops
WARMUP_EDGES = 1
BASELINE_EDGES = 2
LATCH_EDGES = 4
EDGES = WARMUP_EDGES + BASELINE_EDGES + LATCH_EDGES + 1
LAST_LATCH_EDGE = WARMUP_EDGES + BASELINE_EDGES + LATCH_EDGES - 1
FAR = 1.0e-9

# The flop's slave node settles in about 250 ps at ss_hot. The run ends just
# after its window on the last edge, where no latch is measured.
FLOP_WINDOW = 0.45e-9
TAIL = 0.5e-9

# Sweep windows as fractions of the delay from the bench's ck90 edge to the
# first ck300 edge. Each threshold of a wide sweep at tt, ss_hot and ff_cold
# stayed within a few percent of one fraction. The flop fails only where no
# latch is measured on the next edge, because a failed flop leaves q nothing
# to switch there, which moves the ck300 edge that every tx_mux21 sees.
LATCH_WINDOWS = {"setup": (1.06, 0.78), "hold": (-0.16, -0.48)}
FLOP_WINDOWS = {"setup": (0.58, 0.44, 0.24), "hold": (-0.12, -0.24, -0.36)}

# tx_ser84's four tx_mux21, each with its latch input, flop input, q and retiming clock
INSTANCES = [
    {"latch": "ser8_0", "flop": "ser8_4", "q": "q0", "retime": "ck270", "test": "setup"},
    {"latch": "ser8_1", "flop": "ser8_5", "q": "q1", "retime": "ck270", "test": "setup"},
    {"latch": "ser8_2", "flop": "ser8_6", "q": "q2", "retime": "ck90", "test": "hold"},
    {"latch": "ser8_3", "flop": "ser8_7", "q": "q3", "retime": "ck90", "test": "hold"},
]


def slave(index):
    return f"xser84.x{index}.xs"


WAVES = (["v(ckdiv)", "v(ck300)", "v(sclk)", "v(ck90)", "v(ck270)"]
         + [f"v(ser8_{bit})" for bit in range(8)]
         + [f"v(q{index})" for index in range(4)]
         + [f"v({slave(index)})" for index in range(4)])


class Point(NamedTuple):
    offset: float
    pushout: float
    failed: bool


# Waveform measurements

def crossings(t, v, level, direction=0):
    """Interpolated times where v crosses level (+1 rising, -1 falling, 0 both)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise BenchError("a waveform needs equal time and value arrays of at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("a waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError("waveform time does not increase")
    return ser_bits.crossings(t, v, level, direction)


def nearest(times, target, within, what):
    """The event nearest to target, which must lie within the given distance."""
    times = np.asarray(times, dtype=float)
    if len(times) == 0:
        raise BenchError(f"{what}: no event at all")
    found = times[np.argmin(np.abs(times - target))]
    if abs(found - target) > within:
        raise BenchError(f"{what}: no event within {within * 1e12:.0f} ps of {target * 1e9:.4f} ns")
    return float(found)


def delays_after(starts, ends):
    """Time from the latest start before each end to that end."""
    starts = np.sort(np.asarray(starts, dtype=float))
    delays = []
    for end in ends:
        earlier = starts[starts < end]
        if len(earlier):
            delays.append(end - earlier[-1])
    if not delays:
        raise BenchError("no end follows a start")
    return np.array(delays)


def capture_delays(sclk_edges, capture_edges):
    """Time from each sclk rising edge to the first ck300 rising edge after it."""
    delays = ser_bits.delays_to_next(sclk_edges, capture_edges)
    if not len(delays):
        raise BenchError("no ck300 rising edge follows an sclk rising edge")
    return delays


def capture(t, v, edge, window_end, expected_high, level):
    """Clock-to-output delay of one capture, or None when the output had nothing to do.

    Returns (delay, failed). A wrong level at the end of the window is a
    failed capture. A right level with no crossing in the window means the
    output already held it, so there is no delay to measure.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] < edge < window_end <= t[-1]:
        raise BenchError(f"window {edge * 1e9:.4f} to {window_end * 1e9:.4f} ns lies outside the run")
    end_high = np.interp(window_end, t, v) > level
    if end_high != expected_high:
        return None, True
    times = crossings(t, v, level)
    times = times[(times >= edge) & (times <= window_end)]
    if len(times) == 0:
        return None, False
    return float(times[-1] - edge), False


# Thresholds

def threshold(points):
    """Offset where a capture first fails, from points of (offset, push-out, failed).

    Larger offsets are safer. The points are taken from the safest down, and
    the threshold lies between the last passing point and the first failing
    one. When both have a push-out, it is interpolated linearly in the
    logarithm of the push-out (floored at 1 %). When the failing point did
    not capture at all, the passing offset is returned, which errs on the
    safe side.
    """
    ordered = sorted(points, key=lambda point: -point.offset)
    if not ordered:
        raise BenchError("no points to take a threshold from")

    def bad(point):
        return point.failed or point.pushout > PUSHOUT

    first_bad = next((index for index, point in enumerate(ordered) if bad(point)), None)
    if first_bad is None:
        raise BenchError(f"every point passes down to {ordered[-1].offset * 1e12:.1f} ps, "
                         "the threshold lies below the sweep")
    if first_bad == 0:
        raise BenchError(f"the safest point at {ordered[0].offset * 1e12:.1f} ps already fails, "
                         "the threshold lies above the sweep")
    good, worse = ordered[first_bad - 1], ordered[first_bad]
    if worse.failed:
        return good.offset
    low = math.log(max(good.pushout, 0.01))
    high = math.log(worse.pushout)
    fraction = (math.log(PUSHOUT) - low) / (high - low)
    return good.offset + fraction * (worse.offset - good.offset)


def worst(thresholds):
    """The larger of the two directions for each kind and role: a larger setup or hold is the stricter."""
    found = {}
    for (kind, role, _), value in thresholds.items():
        found[kind, role] = max(found.get((kind, role), -math.inf), value)
    return found


def output_delays(capture_min, capture_max, setup, hold, period=SCLK_PERIOD, margin=MARGIN):
    """set_output_delay -max and -min on ser8, relative to the launching sclk edge.

    Data launched on one sclk edge must reach tx_mux21 setup plus the margin
    ahead of its capture edge, which comes capture_min after that sclk edge
    at the earliest, so it must arrive by capture_min - setup - margin, which
    the tool checks as period - max. Data of the next sclk edge, launched one
    period later, must not arrive before hold plus the margin after the
    latest capture edge, so it must arrive after capture_max + hold + margin
    - period, which the tool checks as -min.
    """
    out_max = period - capture_min + setup + margin
    out_min = period - capture_max - hold - margin
    return out_max, out_min


# Data schedule

class Test(NamedTuple):
    instance: int
    kind: str
    role: str
    edge: int
    offset: float
    use: str


def level(edge):
    """Bit that every tx_mux21 captures on a capture edge, so that every q switches the same way."""
    return edge % 2


def spread(high, low, count):
    """count offsets across a window, from its safer end."""
    return [high + (index + 0.5) * (low - high) / count for index in range(count)]


def schedule(scale):
    """Every input's offset at every capture edge, with what the edge measures.

    Setup offsets are taken before the edge and hold offsets after it, and
    on both a larger offset is safer. The two instances of a pair take
    every other offset of a window, from the safer end first. The flop's
    failing offset replaces its third passing one on the last latch edge,
    and comes on the last edge for the other direction.
    """
    tests = []
    first_sweep = WARMUP_EDGES + BASELINE_EDGES
    for role in ("setup", "hold"):
        pair = [index for index, instance in enumerate(INSTANCES) if instance["test"] == role]
        latch = spread(*LATCH_WINDOWS[role], 4)
        high, low, failing = FLOP_WINDOWS[role]
        passing = spread(high, low, 4)
        for place, index in enumerate(pair):
            for edge in range(EDGES):
                if edge < WARMUP_EDGES:
                    tests += [Test(index, "latch", role, edge, FAR, ""), Test(index, "flop", role, edge, FAR, "")]
                    continue
                if edge < first_sweep:
                    tests += [Test(index, "latch", role, edge, FAR, "baseline"),
                              Test(index, "flop", role, edge, FAR, "baseline")]
                    continue
                slot = 2 * ((edge - first_sweep) // 2) + place
                if edge <= LAST_LATCH_EDGE:
                    tests.append(Test(index, "latch", role, edge, latch[slot] * scale, "sweep"))
                else:
                    tests.append(Test(index, "latch", role, edge, FAR, ""))
                if (edge, place) in ((LAST_LATCH_EDGE, 0), (EDGES - 1, 1)):
                    tests.append(Test(index, "flop", role, edge, failing * scale, "sweep"))
                elif edge > LAST_LATCH_EDGE:
                    tests.append(Test(index, "flop", role, edge, FAR, ""))
                else:
                    tests.append(Test(index, "flop", role, edge, passing[slot] * scale, "sweep"))
    return tests


def data_input(test):
    return INSTANCES[test.instance][test.kind]


def transitions(tests, first_edge):
    """Each input's data transitions as (time, level), in time order."""
    found = {}
    for test in tests:
        edge_time = first_edge + test.edge * SCLK_PERIOD - PIN_DELAY
        if test.role == "setup":
            change = (edge_time - test.offset, level(test.edge))
        else:
            change = (edge_time + test.offset, level(test.edge + 1))
        found.setdefault(data_input(test), []).append(change)
    for changes in found.values():
        changes.sort()
    return found


def pwl(changes, vdd, start=0, edge=DATA_EDGE):
    """PWL text for a logic output with linear edges centred on each change."""
    points = [(0.0, start)]
    now = start
    for time, new in changes:
        if new == now:
            continue
        if time - edge / 2 <= points[-1][0]:
            raise BenchError(f"data changes at {time * 1e9:.4f} ns overlap the change before")
        points += [(time - edge / 2, now), (time + edge / 2, new)]
        now = new
    return " ".join(f"{time:.6e} {vdd * value:.6g}" for time, value in points)


# Decks

def deck(settings, title, sources, control, serialiser=True):
    """The lane's clocks and serialiser with ser8 from the given sources."""
    lines = [title]
    lines += benchlib.includes(settings, "spice/tx_ser84.sp")
    lines += ["", "* supply", "vdd vdd 0 {vdd}"]
    lines += benchlib.phase_sources(start=PHASE_START, edge=PHASE_EDGE)
    lines += clock_buffer()
    lines += ["* divider reset, released as in the lane",
              f"vrst rst_src 0 {RESET}", "rrst rst_src rst 200",
              "xclkdiv vdd 0 ckdiv rst ck300 ck300b sclk wclk tx_clkdiv",
              "* clock pins of the logic",
              "c_sclk_pin sclk 0 5f", "c_wclk_pin wclk 0 5f"]
    lines += ["", "* ser8 from the logic"] + sources
    lines += ["", "xser84 vdd 0 " + " ".join(f"ser8_{bit}" for bit in range(8)) + " ck300 ck300b q0 q1 q2 q3 tx_ser84"]
    if serialiser:
        lines += ["xmux41 vdd 0 q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 dm dmb dp dpb tx_mux41",
                  "* two pre-driver inputs and the route on each output"]
        lines += [f"c_load_{net} {net} 0 60f" for net in ("dm", "dmb", "dp", "dpb")]
    else:
        lines += ["* master inputs of tx_mux41's retiming flops in place of the block"]
        lines += [f"c_load_q{index} q{index} 0 20f" for index in range(4)]
    lines += ["", ".control", "option klu"] + control + [".endc", ".end"]
    return lines


def held_sources():
    return [f"r_ser8_{bit} 0 ser8_{bit} {SOURCE_OHMS}" for bit in range(8)]


def driven_sources(changes, vdd):
    lines = []
    for bit in range(8):
        name = f"ser8_{bit}"
        lines += [f"v_{name} {name}_src 0 pwl({pwl(changes.get(name, []), vdd)})",
                  f"r_{name} {name}_src {name} {SOURCE_OHMS}"]
    return lines


def first_capture_edge(settings, folder):
    """Time of the first ck300 rising edge after reset, with ser8 held low.

    The edge only places the sweep, whose offsets are measured on its own
    waveforms, so this deck leaves out tx_mux41, which costs two thirds of
    the run and moves the edge by about 2 ps.
    """
    mid = settings["vdd"] / 2
    control = ["set wr_vecnames", "set wr_singlescale", "save v(ck300)",
               f"stop when v(ck300) > {mid:.6g}", "tran 2p 8n 0 10p", "wrdata first.txt v(ck300)"]
    benchlib.run_ngspice(deck(settings, f"Tahven hand-off, first capture edge, {settings['corner']}",
                              held_sources(), control, serialiser=False), folder, "first")
    t, waves = measure.read_wrdata(folder / "first.txt", ["v(ck300)"])
    rising = crossings(t, waves["v(ck300)"], mid, +1)
    if len(rising) == 0:
        raise BenchError("ck300 never rose in 8 ns after reset")
    return float(rising[0])


def ck90_source_edge(before):
    """Mid-swing of the last bench ck90 rising edge before a time."""
    first = PHASE_START + UI + PHASE_EDGE / 2
    count = math.floor((before - first) / benchlib.PHASE_PERIOD)
    if count < 0:
        raise BenchError(f"no bench ck90 edge precedes {before * 1e9:.4f} ns")
    return first + count * benchlib.PHASE_PERIOD


def sweep_run(settings, folder, tests, first_edge):
    """Run the sweep deck and return its waveforms."""
    stop = first_edge + (EDGES - 1) * SCLK_PERIOD + TAIL
    changes = transitions(tests, first_edge)
    control = ["set wr_vecnames", "set wr_singlescale", "save " + " ".join(WAVES),
               f"tran 2p {stop:.6e} 0 10p", "wrdata handoff.txt " + " ".join(WAVES)]
    benchlib.run_ngspice(deck(settings, f"Tahven hand-off sweep, {settings['corner']}",
                              driven_sources(changes, settings["vdd"]), control), folder, "handoff")
    return measure.read_wrdata(folder / "handoff.txt", WAVES)


# Measurement

def capture_edges(t, waves, first_edge, mid):
    """The ck300 rising crossing of every capture edge of the sweep."""
    rising = crossings(t, waves["v(ck300)"], mid, +1)
    return [nearest(rising, first_edge + edge * SCLK_PERIOD, SCLK_PERIOD / 4, f"ck300 capture edge {edge}")
            for edge in range(EDGES)]


def measure_test(t, waves, test, edge_time, mid):
    """(offset, delay, failed) of one capture, with delay None when the output had nothing to do."""
    instance = INSTANCES[test.instance]
    data = crossings(t, waves[f"v({data_input(test)})"], mid)
    planned = edge_time - test.offset if test.role == "setup" else edge_time + test.offset
    change = nearest(data, planned, 0.2e-9, f"{data_input(test)} near capture edge {test.edge}")
    offset = edge_time - change if test.role == "setup" else change - edge_time
    if test.kind == "latch":
        output = waves[f"v({instance['q']})"]
        retime = crossings(t, waves[f"v({instance['retime']})"], mid, +1)
        later = retime[retime > edge_time]
        if len(later) == 0:
            raise BenchError(f"no {instance['retime']} edge follows capture edge {test.edge}")
        end = float(later[0])
        expected = bool(level(test.edge))
    else:
        output = waves[f"v({slave(test.instance)})"]
        end = edge_time + FLOP_WINDOW
        expected = not level(test.edge)
    delay, failed = capture(t, output, edge_time, end, expected, mid)
    return offset, delay, failed


def label(kind, role, rising):
    return f"{kind} {role} {'rising' if rising else 'falling'}"


def curves(t, waves, tests, edges, mid):
    """Points of every curve, keyed by (kind, role, rising), against each output's own baseline."""
    baselines, results = {}, []
    for test in tests:
        if not test.use:
            continue
        offset, delay, failed = measure_test(t, waves, test, edges[test.edge], mid)
        key = (test.instance, test.kind, bool(level(test.edge)))
        if test.use == "baseline":
            if delay is None or failed:
                raise BenchError(f"{INSTANCES[test.instance][test.kind]} gave no clean capture on "
                                 f"baseline edge {test.edge}")
            baselines.setdefault(key, []).append(delay)
        else:
            results.append((test, key, offset, delay, failed))

    found = {}
    for test, key, offset, delay, failed in results:
        if key not in baselines:
            raise BenchError(f"no baseline for {INSTANCES[test.instance][test.kind]}")
        reference = float(np.mean(baselines[key]))
        curve = (test.kind, test.role, key[2])
        if failed and test.kind == "flop" and test.edge < LAST_LATCH_EDGE:
            raise BenchError(f"{INSTANCES[test.instance]['flop']} failed on edge {test.edge}, before any "
                             f"latch edge that it may spoil, at {offset * 1e12:.1f} ps: the flop window needs moving")
        if failed:
            point = Point(offset, math.inf, True)
        elif delay is None:
            say(f"handoff: {INSTANCES[test.instance][test.kind]} had nothing to switch on edge {test.edge}, left out")
            continue
        else:
            point = Point(offset, delay / reference - 1, False)
        found.setdefault(curve, []).append(point)
        say(f"handoff: {label(*curve)}, {INSTANCES[test.instance][test.kind]}, edge {test.edge}: "
            f"offset {offset * 1e12:.1f} ps, " + ("failed" if failed else f"push-out {100 * point.pushout:.1f} %"))
    return found


def main():
    try:
        settings = benchlib.environment()
        folder = settings["dir"]
        mid = settings["vdd"] / 2

        # Place the sweep on the first capture edge
        say("handoff: finding the first capture edge")
        first_edge = first_capture_edge(settings, folder / "first")
        scale = first_edge - ck90_source_edge(first_edge)
        say(f"handoff: first capture edge at {first_edge * 1e9:.4f} ns, "
            f"{scale * 1e12:.1f} ps after the bench's ck90 edge")

        # Sweep the data offsets
        tests = schedule(scale)
        t, waves = sweep_run(settings, folder / "sweep", tests, first_edge)
        edges = capture_edges(t, waves, first_edge, mid)

        # Time the divider and the capture edge
        ckdiv_rising = crossings(t, waves["v(ckdiv)"], mid, +1)
        ckdiv_falling = crossings(t, waves["v(ckdiv)"], mid, -1)
        sclk_rising = crossings(t, waves["v(sclk)"], mid, +1)
        if len(sclk_rising) < EDGES - 2:
            raise BenchError(f"sclk rose {len(sclk_rising)} times in the run")
        later_edges = edges[WARMUP_EDGES:]
        capture = capture_delays(sclk_rising, later_edges)
        figure("clkdiv_sclk_ns", 1e9 * np.mean(delays_after(ckdiv_falling, sclk_rising)))
        figure("clkdiv_ck300_ns", 1e9 * np.mean(delays_after(ckdiv_rising, later_edges)))
        figure("capture_delay_ns", 1e9 * np.mean(capture))
        figure("capture_delay_min_ns", 1e9 * capture.min())
        figure("capture_delay_max_ns", 1e9 * capture.max())

        # Find setup and hold of each input
        found = curves(t, waves, tests, edges, mid)
        thresholds = {}
        for curve in sorted(found):
            thresholds[curve] = threshold(found[curve])
            say(f"handoff: {label(*curve)} {thresholds[curve] * 1e12:.1f} ps")
        limits = worst(thresholds)
        for role in ("setup", "hold"):
            for kind in ("latch", "flop"):
                if (kind, role) not in limits:
                    raise BenchError(f"no {kind} {role} measured")
                figure(f"{role}_{kind}_ns", 1e9 * limits[kind, role])
            figure(f"{role}_ns", 1e9 * max(limits["latch", role], limits["flop", role]))

        # Turn them into the output delays of ser8
        setup = max(limits["latch", "setup"], limits["flop", "setup"])
        hold = max(limits["latch", "hold"], limits["flop", "hold"])
        out_max, out_min = output_delays(capture.min(), capture.max(), setup, hold)
        figure("out_max_ns", 1e9 * out_max)
        figure("out_min_ns", 1e9 * out_min)
        figure("arrival_latest_ns", 1e9 * (SCLK_PERIOD - out_max))
        figure("arrival_earliest_ns", -1e9 * out_min)
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, RuntimeError, OSError, ValueError) as error:
        print(f"handoff: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
