"""Driver common-mode bench"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import lane
from model import blocks, compare, measure, prbs
from benchlib import UI, BenchError, figure, say

LANE_FILE = benchlib.ROOT / "spice" / "tx_lane.sp"
SIDES = ("xpredrvp", "xpredrvn", "xdrvp", "xdrvn")
DATA_NODES = ("dm", "dmb", "dp", "dpb")

# Controls that a redrawn pre-driver may take, held at their high-speed level
HELD_LOW = ("park",)

# Long profile's Vs at swing code 27, 12.5 mV x (27 + 5)
VS = 0.4
CODE = 48

# Bench data timing and the transmitter test load
DATA_START = 0.5e-9
INPUT_EDGE = 40e-12
DATA_OHMS = 200
PAD_LOAD_OHMS = 50
COMMON_DECAP = 500e-12

# Settle the common node before the window. It starts at the DC state's common mode,
# about 9 mV above the data's mean at tt, and moves through 50 ohm (the load beside
# the drivers' own common-mode resistance) against its decap, about 25 ns, so 264 UI
# leave about 0.1 mV of that move. A 200 pF decap settled faster but read 1.5 mV more
# peak to peak than 1 nF, because it did not hold the common node at the pattern's
# lowest frequencies.
SETTLE_BITS = 264
PERIOD_BITS = prbs.PRBS7_PERIOD
WINDOW_START = DATA_START + SETTLE_BITS * UI
WINDOW_STOP = WINDOW_START + PERIOD_BITS * UI
RUN_STOP = WINDOW_STOP + 2 * UI
SAVED_FROM = WINDOW_START - 2 * UI

WAVES = ("v(outp)", "v(outn)", "v(vs)", "v(cm)")
TABLE = "pads.txt"
PLOT = "drv_cm.png"
PLOT_UI = 8


def splits():
    """Both cases at code 48, k = 0 and the logic's LONG_K, by label."""
    return {"k0": 0, "long": compare.long_k()}


def driver_sides(path=LANE_FILE):
    """tx_lane's pre-drivers, drivers and their routes and wiring, and the outside nodes that they reach.

    The clocks, serialiser, tx_mux41 and tx_vreg are left out, and so is every
    route that reaches only them.
    """
    ports, _ = lane.read_subckt(path, "tx_lane")
    elements = lane.lane_elements(path, " ".join("0" if port == "vss" else port for port in ports))
    names = [name for name, _, _ in elements]
    for name in SIDES:
        if name not in names:
            raise BenchError(f"tx_lane has no {name}")

    # Grow the sides by the passives that hang on their nodes
    kept = [element for element in elements if element[0] in SIDES]
    reached = {node for _, nodes, _ in kept for node in nodes} - {"0", "vdd"}
    passives = [element for element in elements if element[0][0] != "x"]
    for _ in range(len(passives)):
        grown = [element for element in passives if element not in kept
                 and any(node in reached for node in element[1])]
        if not grown:
            break
        kept += grown
        reached |= {node for _, nodes, _ in grown for node in nodes} - {"0", "vdd"}

    # Fail on an outside node that the bench would leave open
    inside = f"{lane.LANE_INSTANCE}."
    nodes = {node for _, element_nodes, _ in kept for node in element_nodes}
    outside = {node for node in nodes if not node.startswith(inside)}
    driven = {"0", "vdd", "vs", "hs_en", "outp", "outn"} | set(blocks.GROUPS) | set(HELD_LOW)
    open_nodes = sorted(outside - driven)
    if open_nodes:
        raise BenchError("tx_lane's driver sides reach nodes that the bench does not drive: " + ", ".join(open_nodes))
    missing = [name for name in DATA_NODES if inside + name not in nodes]
    if missing:
        raise BenchError("tx_lane's pre-drivers no longer take " + ", ".join(missing))
    kept = [element for element in elements if element in kept]
    return lane.lane_lines(kept), outside


def data_bits(count=SETTLE_BITS + PERIOD_BITS + 2):
    """PRBS7 main bits from the first data bit on, and the post bits a UI behind them."""
    period = prbs.prbs7(PERIOD_BITS)
    main = [period[index % PERIOD_BITS] for index in range(count)]
    post = [period[(index - 1) % PERIOD_BITS] for index in range(count)]
    return main, post


def pwl(bits, before, vdd, start=DATA_START, edge=INPUT_EDGE):
    """PWL text of a bit stream that holds before until start, each edge beginning at its bit boundary."""
    level = before
    points = [(0.0, level)]
    for index, bit in enumerate(bits):
        if bit != level:
            boundary = start + index * UI
            points += [(boundary, level), (boundary + edge, bit)]
            level = bit
    return "pwl(" + " ".join(f"{time:.6e} {vdd * value:.6g}" for time, value in points) + ")"


def data_sources(vdd):
    """dm, dmb, dp and dpb from bench sources behind 200 ohm.

    Before the data start, the inputs hold the last bit of the period and its
    post bit, as if the pattern had run before.
    """
    main, post = data_bits()
    period = prbs.prbs7(PERIOD_BITS)
    last, before_last = period[-1], period[-2]
    streams = {"dm": (main, last), "dmb": ([1 - bit for bit in main], 1 - last),
               "dp": (post, before_last), "dpb": ([1 - bit for bit in post], 1 - before_last)}
    lines = ["* PRBS7 data with 40 ps edges behind 200 ohm, the post inputs a UI behind"]
    for name, (bits, before) in streams.items():
        lines += [f"v_{name} {name}_src 0 {pwl(bits, before, vdd)}",
                  f"r_{name} {name}_src {lane.LANE_INSTANCE}.{name} {DATA_OHMS}"]
    return lines


def deck(settings, k, solver="klu"):
    """Both driver sides at code 48 and one k into the transmitter test load."""
    vdd = settings["vdd"]
    split = blocks.deemph_split(CODE, CODE, k)
    sides, outside = driver_sides()

    lines = [f"Tahven driver common mode, code {CODE}, k {k}, {settings['corner']}"]
    lines += benchlib.includes(settings, "bench/pads.sp")
    lines += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    lines += ["* Vs from a stand-in for tx_vreg at code 27 behind 1 ohm, with the regulator's decap",
              f"v_vs vs_src 0 {VS:g}", "r_vs vs_src vs 1", "xdec vs 0 cap_cmim w=91u l=91u m=16"]
    lines += blocks._code_inputs(split, vdd)
    lines += data_sources(vdd)
    for name in HELD_LOW:
        if name in outside:
            lines += [f"* {name} low in high speed", f"v_{name} {name}_src 0 0", f"r_{name} {name}_src {name} 200"]
    lines += ["", "* driver sides and their routes and wiring in tx_lane"] + sides

    # Load each pad with 50 ohm to a common node, so that both modes are terminated
    lines += ["", "* pads and the transmitter test load", "xpadp outp tx_pad", "xpadn outn tx_pad",
              f"r_loadp outp cm {PAD_LOAD_OHMS}", f"r_loadn outn cm {PAD_LOAD_OHMS}",
              f"c_common cm 0 {COMMON_DECAP:g}"]

    lines += ["", f".options {solver}"]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(WAVES),
              f"tran 1p {RUN_STOP:.6e} {SAVED_FROM:.6e} 5p", f"wrdata {TABLE} " + " ".join(WAVES),
              ".endc", ".end"]
    return lines


def operating_point_failure(message):
    """Whether ngspice stopped because it found no operating point, before any transient step."""
    return "operating point could not be simulated" in message


def run_split(settings, k, folder):
    """Run one split, with Sparse where KLU finds no operating point."""
    say(f"drv_cm: code {CODE}, k {k}, legs {blocks.deemph_split(CODE, CODE, k)}")
    try:
        benchlib.run_ngspice(deck(settings, k), folder, "drv_cm")
    except BenchError as error:
        if not operating_point_failure(str(error)):
            raise
        say("drv_cm: no operating point with KLU, running the deck again with Sparse")
        benchlib.run_ngspice(deck(settings, k, "sparse"), folder, "drv_cm")
    return read_pads(folder / TABLE)


def read_pads(path):
    """Time and the saved waves of one run, failing on a missing or garbled column."""
    t, columns = measure.read_wrdata(path, WAVES)
    if t[0] > WINDOW_START or t[-1] < WINDOW_STOP:
        raise BenchError(f"{path}: the run covers {t[0]:.4e} to {t[-1]:.4e} s, "
                         f"not the window {WINDOW_START:.4e} to {WINDOW_STOP:.4e} s")
    return t, columns


def common_mode(t, columns, t_start=WINDOW_START, t_stop=WINDOW_STOP):
    """Common mode at the pads over the window, and the figures of model.measure."""
    return measure.common_mode(t, columns["v(outp)"], columns["v(outn)"], t_start, t_stop)


def plot(runs, path, title):
    """Both pads and their common mode over a few UI around each split's largest excursion."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    canvas = Figure(figsize=(6, 5), dpi=100)
    FigureCanvasAgg(canvas)
    axes_list = canvas.subplots(len(runs), 1, sharex=False)
    for axes, (_, (k, t, columns, result)) in zip(np.atleast_1d(axes_list), runs.items()):
        inside = (t >= WINDOW_START) & (t <= WINDOW_STOP)
        common = 0.5 * (columns["v(outp)"] + columns["v(outn)"])
        mean = common[inside].mean()
        worst = t[inside][np.argmax(np.abs(common[inside] - mean))]
        start = max(WINDOW_START, min(worst - PLOT_UI / 2 * UI, WINDOW_STOP - PLOT_UI * UI))
        shown = (t >= start) & (t <= start + PLOT_UI * UI)
        x = (t[shown] - start) / UI
        axes.plot(x, 1e3 * columns["v(outp)"][shown], linewidth=0.8, label="outp")
        axes.plot(x, 1e3 * columns["v(outn)"][shown], linewidth=0.8, label="outn")
        axes.plot(x, 1e3 * common[shown], linewidth=1.0, color="black", label="common mode")
        axes.set_title(f"k = {k}: {result.pp_mv:.1f} mV peak to peak, {result.hf_mv:.2f} mV rms "
                       f"above 450 MHz, from {start * 1e9:.2f} ns", fontsize=9)
        axes.set_ylabel("mV")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="right")
    axes.set_xlabel("time (UI)")
    canvas.suptitle(title, fontsize=9)
    canvas.tight_layout()
    canvas.savefig(path, dpi=100)


def main():
    try:
        settings = benchlib.environment()
        folder = settings["dir"]
        source = benchlib.source_label(settings["netlist"])
        extracted = "tx_drv" in benchlib.extracted_cells(settings["netlist"])
        say(f"drv_cm: {settings['corner']}, {source}")
        figure("tx_drv_extracted", int(extracted))

        # Run both splits and measure each over one PRBS7 period
        runs = {}
        cases = splits()
        figure("long_k", cases["long"])
        for label, k in cases.items():
            t, columns = run_split(settings, k, folder / label)
            result = common_mode(t, columns)
            inside = (t >= WINDOW_START) & (t <= WINDOW_STOP)
            runs[label] = (k, t, columns, result)
            figure(f"tx_cm_pp_mv_{label}", result.pp_mv)
            figure(f"tx_cm_hf_mv_{label}", result.hf_mv)
            figure(f"vs_min_mv_{label}", 1e3 * columns["v(vs)"][inside].min())
            say(f"drv_cm: k {k}: {result.pp_mv:.2f} mV peak to peak, {result.hf_mv:.2f} mV rms above 450 MHz")

        # Take the worse split of each figure
        figure("tx_cm_pp_mv", max(result.pp_mv for _, _, _, result in runs.values()))
        figure("tx_cm_hf_mv", max(result.hf_mv for _, _, _, result in runs.values()))
        plot(runs, folder / PLOT, f"drv_cm, code {CODE}, {settings['corner']}, {source}")
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, RuntimeError, OSError, ValueError) as error:
        print(f"drv_cm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
