"""tx_mux41 bench stream"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.prbs import PRBS7_PERIOD, prbs7  # noqa: E402

DECK = ROOT / "bench" / "tb_mux41.sp"

# Bench timing, as in the deck's phase sources
PERIOD = 1.6666667e-9
UI = PERIOD / 4
START = 0.5e-9
EDGE = 50e-12
Q_DELAY = START + 2 * UI + EDGE / 2 + 100e-12
Q_EDGE = 40e-12

# Periods of settling before the first window, and of flushing before
# every later one, because a bit reaches dm one to two periods after its q
SETTLE = 6
GUARD = 2

WORD_BITS = 16
SECTIONS = [
    dict(name="word", pattern=0x0086, words=3),
    dict(name="prbs", pattern=None, bits=PRBS7_PERIOD),
    dict(name="toggle", pattern=0x0F0F, words=2),
]

NETLIST_BEGIN = "* begin stream sources, written by bench/mux41_stream.py"
NETLIST_END = "* end stream sources"
CONTROL_BEGIN = "* begin stream windows, written by bench/mux41_stream.py"
CONTROL_END = "* end stream windows"


class StreamError(Exception):
    pass


def word_bits(word):
    if not 0 <= word < 1 << WORD_BITS:
        raise StreamError(f"word {word!r} is not a 16-bit word")
    return [(word >> index) & 1 for index in range(WORD_BITS)]


def transitions(period):
    """Count the bit changes of a repeated pattern over one of its periods."""
    if not period:
        raise StreamError("empty pattern")
    return sum(1 for index in range(len(period)) if period[index] != period[index - 1])


def build(sections=SECTIONS, settle=SETTLE, guard=GUARD):
    """Lay out the sections back to back on dm's bit stream.

    Returns the bits (bit 4j + k goes on q k in period j) and one window
    per section: the period in which its measurement starts, its length in
    UI and the crossings that every output must show in it.
    """
    bits = []
    windows = []
    for index, section in enumerate(sections):
        if section["pattern"] is None:
            length = section["bits"]
            if length != PRBS7_PERIOD:
                raise StreamError("the PRBS7 window must be exactly one period")
            period = prbs7(PRBS7_PERIOD)
        else:
            period = word_bits(section["pattern"])
            length = section["words"] * WORD_BITS
            if section["words"] < 1:
                raise StreamError(f"section {section['name']} has no word to measure")

        # Start the window after the settling periods and carry the pattern one period
        # past it, two after the last window, so that every output crosses
        # once more after each window and no measure runs off the end.
        first = len(bits) // 4 + (settle if index == 0 else guard)
        end = 4 * (first + -(-length // 4) + (2 if index == len(sections) - 1 else 1))
        offset = len(bits)
        bits += [period[(position - offset) % len(period)] for position in range(offset, end)]
        windows.append(dict(name=section["name"], period=first, ui=length,
                            crossings=transitions(period) * length // len(period)))
    return bits, windows


def q_sources(bits):
    """Write one PWL source for each of q0 to q3, switching 40 ps edges at the q delay."""
    if len(bits) % 4:
        raise StreamError(f"{len(bits)} bits is not a whole number of periods")
    lines = []
    for lane in range(4):
        level = bits[lane]
        points = [f"0 {'{vdd}' if level else 0}"]
        for period in range(1, len(bits) // 4):
            bit = bits[4 * period + lane]
            if bit == level:
                continue
            time = Q_DELAY + period * PERIOD
            points.append(f"{time * 1e9:.5f}n {'{vdd}' if level else 0}")
            points.append(f"{(time + Q_EDGE) * 1e9:.5f}n {'{vdd}' if bit else 0}")
            level = bit
        lines.append(f"vq{lane} s{lane} 0 pwl(")
        for chunk in range(0, len(points), 6):
            lines.append("+ " + " ".join(points[chunk:chunk + 6]))
        lines.append("+ )")
    return lines


def window_lets(windows, bits):
    """Write the control lines that give the deck its windows and stop time."""
    starts = [START + window["period"] * PERIOD for window in windows]
    stop = START + len(bits) // 4 * PERIOD + 0.2e-9
    if stop < starts[-1] + windows[-1]["ui"] * UI + 2 * PERIOD:
        raise StreamError("the stream ends before the last window")
    return [
        f"let tstop = {stop * 1e9:.4f}e-9",
        "compose win_from values " + " ".join(f"{start * 1e9:.4f}e-9" for start in starts),
        "compose win_ui values " + " ".join(str(window["ui"]) for window in windows),
        "compose win_cross values " + " ".join(str(window["crossings"]) for window in windows),
    ]


def replace_block(text, begin, end, lines):
    pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise StreamError(f"the deck must hold exactly one block from '{begin}' to '{end}'")
    return pattern.sub(lambda _: "\n".join([begin] + lines + [end]), text)


def write_deck(path=DECK):
    bits, windows = build()
    text = Path(path).read_text()
    text = replace_block(text, NETLIST_BEGIN, NETLIST_END, q_sources(bits))
    text = replace_block(text, CONTROL_BEGIN, CONTROL_END, window_lets(windows, bits))
    Path(path).write_text(text)
    return bits, windows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the q streams and windows of the tx_mux41 testbench.")
    parser.add_argument("deck", nargs="?", default=str(DECK))
    args = parser.parse_args(argv)
    bits, windows = write_deck(args.deck)
    for window in windows:
        print(f"mux41_stream: {window['name']}, from period {window['period']}, "
              f"{window['ui']} UI, {window['crossings']} crossings")
    print(f"mux41_stream: {len(bits)} bits written to {args.deck}")


if __name__ == "__main__":
    main()
