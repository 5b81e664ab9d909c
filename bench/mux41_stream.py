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
SECTIONS = {
    "word": dict(name="word", pattern=0x0086, words=3),
    "prbs": dict(name="prbs", pattern=None, bits=PRBS7_PERIOD),
    "toggle": dict(name="toggle", pattern=0x0F0F, words=2),
}
ABOUT = {
    "word": "The word 0x0086 repeated",
    "prbs": "One PRBS7 period",
    "toggle": "0x0F0F repeated, whose every window toggles from one word to the next",
}
SHORT = {"word": "0x0086", "prbs": "PRBS7", "toggle": "0x0F0F"}

# tb_mux41.sp holds every section and is the deck to edit. The sign-off runs
# the words and the stream as two decks written from it, so that each ends
# well within its time-out on a loaded machine.
DECKS = {
    "tb_mux41.sp": dict(sections=("word", "prbs", "toggle"), tag="", energy=("word", "prbs")),
    "tb_mux41_words.sp": dict(sections=("word", "toggle"), tag="words_", energy=("word",),
                              title="tx_mux41 with the words 0x0086 and 0x0F0F repeated"),
    "tb_mux41_prbs.sp": dict(sections=("prbs",), tag="prbs_", energy=("prbs",),
                             title="tx_mux41 with a PRBS7 stream"),
}

NETLIST_BEGIN = "* begin stream sources, written by bench/mux41_stream.py"
NETLIST_END = "* end stream sources"
CONTROL_BEGIN = "* begin stream windows, written by bench/mux41_stream.py"
CONTROL_END = "* end stream windows"
WORST_BEGIN = "* begin worst figures, written by bench/mux41_stream.py"
WORST_END = "* end worst figures"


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


def deck_sections(name):
    return [SECTIONS[section] for section in DECKS[name]["sections"]]


def build(sections=None, settle=SETTLE, guard=GUARD):
    """Lay out the sections back to back on dm's bit stream.

    Returns the bits (bit 4j + k goes on q k in period j) and one window
    per section: the period in which its measurement starts, its length in
    UI and the crossings that every output must show in it.
    """
    if sections is None:
        sections = deck_sections(DECK.name)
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
    # Close every list with an unused 0, because ngspice keeps a one-value
    # compose as a scalar that cannot be indexed.
    return [
        f"let tstop = {stop * 1e9:.4f}e-9",
        "compose win_from values " + " ".join(f"{start * 1e9:.4f}e-9" for start in starts) + " 0",
        "compose win_ui values " + " ".join(str(window["ui"]) for window in windows) + " 0",
        "compose win_cross values " + " ".join(str(window["crossings"]) for window in windows) + " 0",
        "compose win_word values " + " ".join(str(int(window["name"] == "word")) for window in windows) + " 0",
        "set sections = ( " + " ".join(window["name"] for window in windows) + " )",
    ]


def worst_lines(sections, energy, tag):
    """Write the control lines that print each goal's figure on the worst of the deck's sections."""
    if len(sections) < 2:
        return ["* One section, whose own figures are the worst"]
    about = ", ".join(SHORT[name] for name in sections[:-1]) + " and " + SHORT[sections[-1]]
    first, rest = sections[0], " ".join(sections[1:])
    lines = [f"* Judge each goal on the worst of {about}",
             "* A vector name built from loop variables must go through set, because",
             "* let and if take braces in a name literally."]
    for vector, loop, figure in (("pp", "sig dm dmb dp dpb", f"edge_pp_{tag}{{$sig}}_ui"),
                                 ("skew", "pair m p", f"skew_{tag}d{{$pair}}_ps")):
        variable = loop.split()[0]
        lines += [f"foreach {loop}",
                  f"  set vector = {vector}_{first}_{{${variable}}}",
                  "  let worst = $vector",
                  f"  foreach name {rest}",
                  f"    set vector = {vector}_{{$name}}_{{${variable}}}",
                  "    if $vector > worst",
                  "      let worst = $vector",
                  "    end",
                  "  end",
                  f'  echo "{figure} = $&worst"',
                  "end"]
    if len(energy) > 1:
        for vector, block in (("emux", "mux41"), ("eclk", "clkbuf")):
            lines.append(f"let worst = {vector}_{energy[0]}")
            for name in energy[1:]:
                lines += [f"if {vector}_{name} > worst", f"  let worst = {vector}_{name}", "end"]
            lines.append(f'echo "energy_{tag}{block}_pj = $&worst"')
    return lines


def replace_block(text, begin, end, lines):
    pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise StreamError(f"the deck must hold exactly one block from '{begin}' to '{end}'")
    return pattern.sub(lambda _: "\n".join([begin] + lines + [end]), text)


def deck_text(template, name):
    """One deck's text from the template's: its title, its sections' stream and windows, its worst figures."""
    setup = DECKS[name]
    bits, windows = build(deck_sections(name))
    text = replace_block(template, NETLIST_BEGIN, NETLIST_END,
                         [f"* {ABOUT[section]}" for section in setup["sections"]] + q_sources(bits))
    text = replace_block(text, CONTROL_BEGIN, CONTROL_END, window_lets(windows, bits))
    text = replace_block(text, WORST_BEGIN, WORST_END, worst_lines(setup["sections"], setup["energy"], setup["tag"]))
    if "title" in setup:
        text = "\n".join([setup["title"], f"* Written by bench/mux41_stream.py from {DECK.name}, the deck to edit"]
                         + text.split("\n")[1:])
    return text, bits, windows


def write_deck(path=DECK):
    """Write the stream into the template in place and every deck written from it beside it."""
    path = Path(path)
    written = {}
    template = path.read_text()
    for name in DECKS:
        text, bits, windows = deck_text(template, name)
        target = path if name == DECK.name else path.parent / name
        target.write_text(text)
        written[target] = (bits, windows)
        if name == DECK.name:
            template = text
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the q streams and windows of the tx_mux41 testbenches.")
    parser.add_argument("deck", nargs="?", default=str(DECK))
    args = parser.parse_args(argv)
    for path, (bits, windows) in write_deck(args.deck).items():
        for window in windows:
            print(f"mux41_stream: {path.name}: {window['name']}, from period {window['period']}, "
                  f"{window['ui']} UI, {window['crossings']} crossings")
        print(f"mux41_stream: {len(bits)} bits written to {path}")


if __name__ == "__main__":
    main()
