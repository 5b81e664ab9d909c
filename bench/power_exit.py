"""Exits from standby and sleep"""

import math
import pathlib
import re
import sys
import time
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import lane
import return_loss
from model import blocks, compare, measure, prbs
from benchlib import UI, WORD_CLOCK, BenchError, figure, say

LANE_FILE = benchlib.ROOT / "spice" / "tx_lane.sp"
PREDRIVER_FILE = benchlib.ROOT / "spice" / "tx_predrv.sp"

# Long profile
PROFILE = "long"
SWING = benchlib.PROFILES[PROFILE]["swing"]
CHANNEL = benchlib.PROFILES[PROFILE]["channel"]
VS_TARGET = 0.0125 * (SWING + 5)

# Sequence of tx_seq, in word clocks
# SETTLE stays at its reset value. The regulator's slowest start (545 ns at ff_cold, 958 ns at
# fast devices and 85 C) fits in its 1707 ns, and the parked part costs about 3 CPU minutes.
SETTLE = 64
HS_SETTLE = 32
IDLE_WORD = 0x3333

# Blocks of tx_lane that the exits leave out
LEFT_OUT = ("xclkbuf", "xclkdiv", "xser84", "xmux41")

# Deck nodes of tx_lane's ports where they differ from the port's own name
PORT_NODES = {"vss": "0", "c0": "reg_c0", "c1": "reg_c1", "c2": "reg_c2", "c3": "reg_c3",
              "c4": "reg_c4", "vreg_en": "reg_en"}
CONTROLS = ("reg_en", "bleed", "hs_en", "park")
DRIVEN = ({"vdd", "0", "vref", "outp", "outn", "vs"} | set(CONTROLS)
          | {f"reg_c{bit}" for bit in range(5)} | set(blocks.GROUPS))
DATA_NODES = ("dm", "dmb", "dp", "dpb")

# Bench sources
SOURCE_OHMS = 200
EDGE = 40e-12
MARKER = "status_4"

# Run timing
# The bench data start one word before hs_en rises, as tx_mux41 runs before a wake, and the
# received bits are searched for over this range of delays from the pre-driver inputs.
QUIET_START = 2e-9
LEAD_WORDS = 1
DELAY_RANGE = (1e-9, 4e-9)
COMPARED_BITS = prbs.PRBS7_PERIOD

# Time steps
# While data run, the edges set the step (a median of 27 ps at tt). The limit mostly bounds the
# parked part, about 17,000 steps at the default SETTLE.
TIME_STEP = 20e-12
STEP_LIMIT = 100e-12

WAVES = ("v(vs)", "v(rxp)", "v(rxn)", "v(outp)", "v(outn)", f"v({MARKER})",
         "v(reg_en)", "v(hs_en)", "v(park)", "v(bleed)")
TABLE = "exit.txt"


class Timing(NamedTuple):
    wake: float
    hs_on: float
    live: float
    data_start: float
    stop: float


class ExitResult(NamedTuple):
    vs_error_pct: float
    vs_low_pct: float
    vs_high_pct: float
    bit_errors: int
    bits: int
    time_ns: float
    eye_mv: float
    delay_ns: float
    start_ns: float
    recover_ns: float


EXITS = {"standby": 0, "sleep": 4 * SETTLE}


def timing(settle_clocks, compared=COMPARED_BITS):
    """Times of one exit: the wake, hs_en, STATUS[4], the first bench data bit and the stop."""
    wake = QUIET_START + LEAD_WORDS * WORD_CLOCK
    hs_on = wake + settle_clocks * WORD_CLOCK
    live = hs_on + HS_SETTLE * WORD_CLOCK
    stop = live + DELAY_RANGE[1] + (compared + 2) * UI
    return Timing(wake, hs_on, live, hs_on - LEAD_WORDS * WORD_CLOCK, stop)


# Bits

def idle_bits(words):
    """The idle word's bits, bit 0 of each word first."""
    return [IDLE_WORD >> bit & 1 for _ in range(words) for bit in range(prbs.WORD_BITS)]


def sent_bits(times):
    """Main bits at the pre-driver inputs from the first bench data bit on, and the PRBS7 bits among them."""
    idle = idle_bits(LEAD_WORDS + HS_SETTLE)
    count = int(math.ceil((times.stop - times.live) / UI)) + 1
    data = prbs.prbs7(count)
    return idle + data, data


# Deck

def driver_deck_lines(path=LANE_FILE, predriver=PREDRIVER_FILE):
    """tx_lane's pre-drivers, drivers, regulator and their routes and wiring, with park brought out.

    tx_lane may tie park to vss, so the park pin of each pre-driver is placed
    on the deck's own park node here.
    """
    ports, _ = lane.read_subckt(path, "tx_lane")
    outside = [PORT_NODES.get(port, port) for port in ports]
    elements = lane.lane_elements(path, " ".join(outside))

    # Keep the driver blocks and the passives that reach them
    kept = return_loss.connected(elements, LEFT_OUT, DRIVEN)
    names = [name for name, _, _ in kept]
    for name in ("xpredrvp", "xpredrvn", "xdrvp", "xdrvn", "xvreg"):
        if name not in names:
            raise BenchError(f"tx_lane has no {name}")

    # Bring each pre-driver's park pin out
    predriver_ports, _ = lane.read_subckt(predriver, "tx_predrv")
    if "park" not in predriver_ports:
        raise BenchError("tx_predrv has no park input")
    park = predriver_ports.index("park")
    placed = []
    for name, nodes, tail in kept:
        if name in ("xpredrvp", "xpredrvn"):
            if len(nodes) != len(predriver_ports):
                raise BenchError(f"{name} connects {len(nodes)} pins, tx_predrv has {len(predriver_ports)}")
            nodes = nodes[:park] + ["park"] + nodes[park + 1:]
        placed.append((name, nodes, tail))

    # Fail on a node that reaches outside and that the bench leaves open
    inside = f"{lane.LANE_INSTANCE}."
    nodes = {node for _, element_nodes, _ in placed for node in element_nodes}
    open_nodes = sorted(node for node in nodes if not node.startswith(inside) and node not in DRIVEN)
    if open_nodes:
        raise BenchError("tx_lane's driver blocks reach nodes that the bench does not drive: "
                         + ", ".join(open_nodes))
    missing = [name for name in DATA_NODES if inside + name not in nodes]
    if missing:
        raise BenchError("tx_lane's pre-drivers no longer take " + ", ".join(missing))
    return lane.lane_lines(placed)


def step_pwl(start_level, changes, vdd, edge=EDGE):
    """PWL text of a control that holds start_level and moves to each (time, level) over one edge."""
    level = start_level
    points = [(0.0, level)]
    for moment, new in changes:
        if moment <= points[-1][0]:
            raise BenchError(f"control steps at {moment:.4e} s out of order")
        if new != level:
            points += [(moment, level), (moment + edge, new)]
            level = new
    if len(points) == 1:
        return f"{vdd * level:.6g}"
    return "pwl(" + " ".join(f"{moment!r} {vdd * value:.6g}" for moment, value in points) + ")"


def control_sources(name, times, vdd):
    """reg_en, bleed, hs_en, park and the STATUS[4] marker in tx_seq's order for one exit."""
    sleep = name == "sleep"
    steps = {
        "reg_en": (0 if sleep else 1, [(times.wake, 1)]),
        "bleed": (1 if sleep else 0, [(times.hs_on, 0)]),
        "hs_en": (0, [(times.hs_on, 1)]),
        "park": (1, [(times.hs_on, 0)]),
    }
    lines = ["* controls behind 200 ohm in the order of tx_seq's steps"]
    for node, (start, changes) in steps.items():
        lines += [f"v_{node} {node}_src 0 {step_pwl(start, changes, vdd)}",
                  f"r_{node} {node}_src {node} {SOURCE_OHMS}"]
    lines += ["* STATUS[4] as the logic raises it, for the record only",
              f"v_{MARKER} {MARKER} 0 {step_pwl(0, [(times.live, 1)], vdd)}",
              f"r_{MARKER} {MARKER} 0 1meg"]
    lines += ["* swing code, static"]
    for bit in range(5):
        level = "{vdd}" if SWING >> bit & 1 else "0"
        lines += [f"v_reg_c{bit} reg_c{bit}_src 0 {level}", f"r_reg_c{bit} reg_c{bit}_src reg_c{bit} {SOURCE_OHMS}"]
    return lines


def code_sources(split, vdd):
    """Leg codes of the held split, static through the park and the wake."""
    lines = ["* leg codes through 1 kohm"]
    for name, level in blocks.code_bits(split).items():
        lines += [f"v_code_{name} code_{name}_src 0 {vdd if level else 0:.6g}",
                  f"r_code_{name} code_{name}_src {name} 1k"]
    return lines


def bits_pwl(bits, before, start, vdd, edge=EDGE):
    """PWL text of a bit stream that holds before until start, each edge beginning at its bit boundary.

    Times are written in full, so that an edge that starts where a control's
    edge starts gives ngspice one breakpoint and not two a fraction of a
    picosecond apart.
    """
    level = before
    points = [(0.0, level)]
    for index, bit in enumerate(bits):
        if bit != level:
            boundary = start + index * UI
            points += [(boundary, level), (boundary + edge, bit)]
            level = bit
    return "pwl(" + " ".join(f"{moment!r} {vdd * value:.6g}" for moment, value in points) + ")"


def data_sources(times, vdd):
    """dm, dmb, dp and dpb behind 200 ohm: idle words from one word before hs_en, then PRBS7 from STATUS[4]."""
    main, _ = sent_bits(times)
    post = [0] + main[:-1]
    streams = {"dm": (main, 0), "dmb": ([1 - bit for bit in main], 1),
               "dp": (post, 0), "dpb": ([1 - bit for bit in post], 1)}
    lines = ["* bench data with 40 ps edges behind 200 ohm, the post inputs a UI behind"]
    for node, (bits, before) in streams.items():
        lines += [f"v_{node} {node}_src 0 {bits_pwl(bits, before, times.data_start, vdd)}",
                  f"r_{node} {node}_src {lane.LANE_INSTANCE}.{node} {SOURCE_OHMS}"]
    return lines


def deck(settings, name, split, solver="klu"):
    """Driver deck of one exit from its parked operating point."""
    vdd = settings["vdd"]
    times = timing(EXITS[name])
    lines = [f"Tahven {name} exit, long profile, legs {split}, {settings['corner']}"]
    lines += benchlib.includes(settings, "bench/pads.sp", f"bench/{CHANNEL}.sp")
    lines += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    lines += benchlib.vref_source()
    lines += control_sources(name, times, vdd)
    lines += code_sources(split, vdd)
    lines += data_sources(times, vdd)
    lines += ["", "* pre-drivers, drivers, regulator and their routes and wiring in tx_lane"]
    lines += driver_deck_lines()
    lines += ["", "* pads, channel and receiver", "xpadp outp tx_pad", "xpadn outn tx_pad",
              f"xchannel outp outn rxp rxn {CHANNEL}", "xrx rxp rxn rx_bench"]

    # Stop at the end of the parked part to read its analysis time, then go on
    lines += ["", ".control", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(WAVES),
              f"option {solver}", f"stop when time > {times.data_start!r}",
              f"tran {TIME_STEP!r} {times.stop!r} 0 {STEP_LIMIT!r}",
              "rusage everything", "delete all", "resume", "rusage everything",
              f"wrdata {TABLE} " + " ".join(WAVES), ".endc", ".end"]
    return lines


def analysis_seconds(log):
    """ngspice's analysis time after the parked part and at the end of the run.

    ngspice counts wall-clock time here, so on a loaded machine the two
    add up to more than the deck's CPU time.
    """
    found = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = ([-+0-9.eE]+)", log)]
    if len(found) != 2:
        raise BenchError(f"the log holds {len(found)} analysis times, not 2")
    return found[0], found[1]


def solver_failure(text):
    """True when ngspice found no operating point or stalled on its time step.

    KLU has done both on lane decks, where Sparse then ran to the end.
    """
    return bool(re.search(r"gmin stepping failed|source stepping failed|transient op failed"
                          r"|no convergence in dc|timestep too small", text, re.I))


def run_exit(settings, name, split, folder):
    """Run one exit's deck, with Sparse where KLU fails, and read its waves."""
    folder = pathlib.Path(folder)
    say(f"power_exit: {name} exit, legs {split}")
    spent, started = benchlib.cpu_minutes(), time.monotonic()
    try:
        log = benchlib.run_ngspice(deck(settings, name, split), folder, "exit")
    except BenchError as error:
        if not solver_failure(str(error)):
            raise
        say(f"power_exit: {name}: KLU failed, running the deck again with Sparse")
        log = benchlib.run_ngspice(deck(settings, name, split, "sparse"), folder, "exit")
    cost = {"cpu_minutes": benchlib.cpu_minutes() - spent, "wall_minutes": (time.monotonic() - started) / 60}
    parked, total = analysis_seconds(log)
    cost["parked_minutes"] = parked / 60
    cost["data_minutes"] = (total - parked) / 60
    t, columns = read_waves(folder / TABLE)
    return t, columns, cost


def read_waves(path):
    """Time and the saved waves of one run, failing on a missing or garbled file."""
    try:
        return measure.read_wrdata(path, WAVES)
    except (measure.WaveformError, OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error


# Measurements

def vs_error_pct(t, vs, t_start, t_stop, target=VS_TARGET):
    """Signed error of Vs from target, in percent, where it lies farthest off over the window."""
    low, high = lane.vs_range_mv(t, vs, t_start, t_stop)
    low_pct, high_pct = 100 * (low / 1e3 - target) / target, 100 * (high / 1e3 - target) / target
    return low_pct if abs(low_pct) > abs(high_pct) else high_pct


def vs_band_pct(t, vs, t_start, t_stop, target=VS_TARGET):
    """Lowest and highest Vs over the window, in percent from target."""
    low, high = lane.vs_range_mv(t, vs, t_start, t_stop)
    return 100 * (low / 1e3 - target) / target, 100 * (high / 1e3 - target) / target


def settle_time(t, vs, t_from, t_end, target=VS_TARGET, band=0.01):
    """Time from t_from until Vs last enters the band around target before t_end.

    Vs outside the band at t_end gives the whole span, so that a regulator
    still on its way reads as not settled.
    """
    t = np.asarray(t, dtype=float)
    vs = np.asarray(vs, dtype=float)
    inside = (t >= t_from) & (t <= t_end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"the run holds no Vs from {t_from:.4e} to {t_end:.4e} s")
    outside = np.abs(vs[inside] - target) > band * target
    if outside[-1]:
        say(f"power_exit: Vs is {1e3 * vs[inside][-1]:.2f} mV at {t_end * 1e9:.2f} ns, outside "
            f"{100 * band:g} % of {1e3 * target:g} mV")
        return float(t_end - t_from)
    if not outside.any():
        return 0.0
    return float(t[inside][np.nonzero(outside)[0][-1] + 1] - t_from)


def align_bits(received, sent, offsets, max_error_rate=0.25):
    """Offset o with received bit o + i sent as bit i, searched over offsets, and the errors at it.

    The best offset must be unique and below max_error_rate.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    count = len(sent)
    for what, bits in (("received", received), ("sent", sent)):
        if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
            raise BenchError(f"{what} bits must be a sequence of 0 and 1")
    if count < 8:
        raise BenchError(f"{count} sent bits are too few to align")
    results = sorted((int(np.count_nonzero(received[offset:offset + count] != sent)), offset)
                     for offset in offsets if 0 <= offset and offset + count <= len(received))
    if not results:
        raise BenchError(f"no offset in {list(offsets)} fits {count} bits into {len(received)} received")
    errors, offset = results[0]
    if len(results) > 1 and results[1][0] == errors:
        raise BenchError(f"offsets {offset} and {results[1][1]} match equally well")
    if errors > max_error_rate * count:
        raise BenchError(f"best offset {offset} has {errors} errors in {count} bits")
    return offset, errors


def received_bits(t, vdiff, times, sent, delay_range=DELAY_RANGE):
    """Bits at the receiver pads, sliced at the eye centre, against the PRBS7 bits sent from STATUS[4].

    Returns the errors, the delay from the pre-driver inputs to the sampling
    instant and the eye height over the compared bits.
    """
    count = len(sent)
    window_stop = times.live + delay_range[1] + count * UI
    opening = measure.eye(t, vdiff, UI, times.live, window_stop)
    samples = count + int(math.ceil(delay_range[1] / UI))
    received = measure.slice_bits(t, vdiff, UI, opening.phase, times.live, samples)
    offsets = [offset for offset in range(samples)
               if delay_range[0] <= offset * UI + opening.phase <= delay_range[1]]
    offset, errors = align_bits(received, sent, offsets)
    first = times.live + opening.phase + (offset - 0.5) * UI
    compared = measure.eye(t, vdiff, UI, first, first + count * UI)
    return errors, offset * UI + opening.phase, compared.height_mv


def measure_exit(t, columns, name, vdd, compared=COMPARED_BITS):
    """Figures of one exit from its waves."""
    times = timing(EXITS[name], compared)
    missing = [wave for wave in WAVES if wave not in columns]
    if missing:
        raise BenchError("no waveform " + ", ".join(missing))
    if t[-1] < times.stop - UI:
        raise BenchError(f"the {name} run ends at {t[-1]:.4e} s, before {times.stop:.4e} s")

    # Time the wake and STATUS[4] on the bench's own edges
    woken = "v(reg_en)" if name == "sleep" else "v(hs_en)"
    wake = lane.rising_edge(t, columns[woken], vdd / 2, woken)
    live = lane.rising_edge(t, columns[f"v({MARKER})"], vdd / 2, "STATUS[4]")
    if abs(live - times.live) > UI:
        raise BenchError(f"STATUS[4] rises at {live:.4e} s, the sequence puts it at {times.live:.4e} s")

    # Time the regulator's start, where the run has one, and its recovery from the driver's load
    vs = columns["v(vs)"]
    start = settle_time(t, vs, wake, times.hs_on) if name == "sleep" else 0.0
    recover = settle_time(t, vs, times.hs_on, times.live)

    # Vs on the idle word that ends at STATUS[4], then over the data
    error = vs_error_pct(t, vs, times.live - WORD_CLOCK, times.live)
    low, high = vs_band_pct(t, vs, times.live, times.live + compared * UI)

    # Bits at the receiver pads
    _, data = sent_bits(times)
    vdiff = columns["v(rxp)"] - columns["v(rxn)"]
    errors, delay, eye_mv = received_bits(t, vdiff, times, data[:compared])
    return ExitResult(error, low, high, errors, compared, 1e9 * (live - wake), eye_mv, 1e9 * delay, 1e9 * start,
                      1e9 * recover)


# Bench

def held_split(settings, folder):
    """Held codes of the corner's own calibration on the model, split at LONG_K."""
    codes, status = lane.model_codes(settings, PROFILE, folder)
    k = compare.long_k()
    return codes, status, k, blocks.deemph_split(codes[0], codes[1], k)


def measure_exits(folder):
    """Run the standby and sleep exits in folder, print their figures and return them."""
    folder = pathlib.Path(folder)
    found = {}

    def report(name, value):
        figure(name, value)
        found[name] = float(value)

    try:
        settings = benchlib.environment()
        source = benchlib.source_label(settings["netlist"])
        say(f"power_exit: {settings['corner']}, {source}")
        report("exit_tx_drv_extracted", int("tx_drv" in benchlib.extracted_cells(settings["netlist"])))

        # Take the held codes of the corner
        codes, status, k, split = held_split(settings, folder / "calibration")
        report("exit_cal_status", status)
        report("exit_pu_code", codes[0])
        report("exit_pd_code", codes[1])
        report("exit_long_k", k)
        report("exit_settle", SETTLE)
        report("exit_hs_settle", HS_SETTLE)

        # Run each exit and measure it
        for name in EXITS:
            t, columns, cost = run_exit(settings, name, split, folder / name)
            result = measure_exit(t, columns, name, settings["vdd"])
            say(f"power_exit: {name}: Vs {result.vs_error_pct:+.2f} % at STATUS[4], "
                f"{result.vs_low_pct:+.2f} to {result.vs_high_pct:+.2f} % on data, "
                f"{result.bit_errors} errors in {result.bits} bits, {result.delay_ns:.2f} ns to the slicer")
            for field in ("vs_error_pct", "vs_low_pct", "vs_high_pct", "bit_errors", "bits", "time_ns", "eye_mv",
                          "recover_ns"):
                report(f"exit_{name}_{field}", getattr(result, field))
            if name == "sleep":
                report("exit_sleep_start_ns", result.start_ns)
            for field, value in cost.items():
                report(f"exit_{name}_{field}", value)
    except BenchError:
        raise
    except (RuntimeError, ValueError, OSError) as error:
        raise BenchError(f"power_exit: {error}") from error
    return found


def main():
    try:
        settings = benchlib.environment()
        measure_exits(settings["dir"])
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, RuntimeError, OSError, ValueError) as error:
        print(f"power_exit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
