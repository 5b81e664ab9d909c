"""tx_mux41 bench stream tests"""

import re

import pytest

import mux41_stream as stream
from model.prbs import prbs7


def q_levels(lines, vdd=1.0):
    # Rebuild each q source's level in every period from its PWL points
    sources = {}
    current = None
    for line in lines:
        match = re.match(r"vq(\d) s\d 0 pwl\(", line)
        if match:
            current = sources.setdefault(int(match.group(1)), [])
            continue
        current += line.lstrip("+ ").replace(")", "").split()
    levels = {}
    for lane, words in sources.items():
        points = [(float(words[i].rstrip("n")) * 1e-9 if words[i] != "0" else 0.0,
                   vdd if words[i + 1] == "{vdd}" else 0.0) for i in range(0, len(words), 2)]
        levels[lane] = points
    return levels


def level_at(points, time):
    value = points[0][1]
    for when, level in points:
        if when <= time:
            value = level
    return value


def test_word_bits_first_bit_is_bit_zero():
    print("checking the bit order of 0x0086")
    assert stream.word_bits(0x0086) == [0, 1, 1, 0, 0, 0, 0, 1] + [0] * 8


def test_transitions_of_repeated_patterns():
    print("checking the crossings per pattern period")
    assert stream.transitions(stream.word_bits(0x0086)) == 4
    assert stream.transitions(stream.word_bits(0x0F0F)) == 4
    assert stream.transitions(prbs7(127)) == 64
    with pytest.raises(stream.StreamError):
        stream.transitions([])


def test_windows_hold_whole_pattern_periods():
    print("checking the windows of the three sections")
    bits, windows = stream.build()
    assert [window["name"] for window in windows] == ["word", "prbs", "toggle"]
    assert [(window["ui"], window["crossings"]) for window in windows] == [(48, 12), (127, 64), (32, 8)]
    assert windows[0]["period"] == stream.SETTLE
    assert len(bits) % 4 == 0
    for before, after in zip(windows, windows[1:]):
        assert after["period"] >= before["period"] + before["ui"] // 4 + 1 + stream.GUARD


def rotation_of(window, period):
    doubled = period * (len(window) // len(period) + 2)
    return any(doubled[shift:shift + len(window)] == window for shift in range(len(period)))


def test_sections_carry_their_patterns():
    print("checking the bits of every window against its pattern")
    bits, windows = stream.build()
    word = windows[0]["period"] * 4
    assert rotation_of(bits[word:word + 48], stream.word_bits(0x0086))
    assert not rotation_of(bits[word:word + 48], stream.word_bits(0x0F0F))
    prbs = windows[1]["period"] * 4
    assert rotation_of(bits[prbs:prbs + 127], prbs7(127))
    assert sum(bits[prbs:prbs + 127]) == 64
    toggle = windows[2]["period"] * 4
    assert rotation_of(bits[toggle:toggle + 32], stream.word_bits(0x0F0F))


def test_q_sources_follow_the_bits():
    print("checking that q k carries bit 4j + k in period j")
    bits, _ = stream.build()
    levels = q_levels(stream.q_sources(bits))
    assert sorted(levels) == [0, 1, 2, 3]
    for period in range(len(bits) // 4):
        # sample each period half way through, after its 40 ps edge
        time = stream.Q_DELAY + (period + 0.5) * stream.PERIOD
        for lane in range(4):
            assert level_at(levels[lane], time) == bits[4 * period + lane], (period, lane)


def test_window_lets_give_stop_after_last_window():
    print("checking the control lines")
    bits, windows = stream.build()
    lines = stream.window_lets(windows, bits)
    stop = float(lines[0].split("=")[1])
    last = float(lines[1].split()[-2])
    assert last == pytest.approx(stream.START + windows[-1]["period"] * stream.PERIOD, abs=1e-13)
    assert stop == pytest.approx(stream.START + len(bits) // 4 * stream.PERIOD + 0.2e-9, abs=1e-13)
    assert stop > last + 32 * stream.UI + 2 * stream.PERIOD
    assert lines[3] == "compose win_cross values 12 64 8 0"


def test_replace_block_needs_exactly_one_block():
    print("checking that a missing or doubled marker fails")
    text = f"a\n{stream.NETLIST_BEGIN}\nold\n{stream.NETLIST_END}\nb\n"
    assert "new" in stream.replace_block(text, stream.NETLIST_BEGIN, stream.NETLIST_END, ["new"])
    with pytest.raises(stream.StreamError):
        stream.replace_block("a\nb\n", stream.NETLIST_BEGIN, stream.NETLIST_END, ["new"])
    with pytest.raises(stream.StreamError):
        stream.replace_block(text + text, stream.NETLIST_BEGIN, stream.NETLIST_END, ["new"])


def test_bad_sections_fail():
    print("checking that a bad section fails")
    with pytest.raises(stream.StreamError):
        stream.build([dict(name="prbs", pattern=None, bits=100)])
    with pytest.raises(stream.StreamError):
        stream.build([dict(name="word", pattern=0x10000, words=1)])
    with pytest.raises(stream.StreamError):
        stream.build([dict(name="word", pattern=0x0086, words=0)])


def test_decks_are_up_to_date(tmp_path):
    print("checking that the committed decks hold the generated streams")
    copy = tmp_path / stream.DECK.name
    copy.write_text(stream.DECK.read_text())
    written = stream.write_deck(copy)
    assert sorted(path.name for path in written) == sorted(stream.DECKS)
    for name in stream.DECKS:
        assert (tmp_path / name).read_text() == (stream.DECK.parent / name).read_text(), name


def control_value(text, name):
    for line in text.splitlines():
        if line.startswith(f"compose {name} values ") or line.startswith(f"set {name} = "):
            return line.split("values ")[-1] if "values" in line else line.split("= ")[1]
    raise AssertionError(f"no {name} in the deck")


def test_split_decks_hold_their_sections():
    print("checking the sections and titles of the words and stream decks")
    template = stream.DECK.read_text()
    words, _, word_windows = stream.deck_text(template, "tb_mux41_words.sp")
    prbs, _, prbs_windows = stream.deck_text(template, "tb_mux41_prbs.sp")
    assert words.splitlines()[0] == "tx_mux41 with the words 0x0086 and 0x0F0F repeated"
    assert prbs.splitlines()[0] == "tx_mux41 with a PRBS7 stream"
    assert [(window["name"], window["ui"], window["crossings"]) for window in word_windows] == [
        ("word", 48, 12), ("toggle", 32, 8)]
    assert [(window["name"], window["ui"], window["crossings"]) for window in prbs_windows] == [("prbs", 127, 64)]
    assert control_value(words, "sections") == "( word toggle )"
    assert control_value(words, "win_word") == "1 0 0"
    assert control_value(prbs, "sections") == "( prbs )"
    assert control_value(prbs, "win_word") == "0 0"
    # Both start after the same settling as the whole deck
    assert word_windows[0]["period"] == prbs_windows[0]["period"] == stream.SETTLE


def test_split_decks_share_the_circuit_and_measures():
    print("checking that the split decks differ from the template only in their generated blocks")
    template = stream.DECK.read_text()

    def outside_blocks(text):
        for begin, end in ((stream.NETLIST_BEGIN, stream.NETLIST_END), (stream.CONTROL_BEGIN, stream.CONTROL_END),
                           (stream.WORST_BEGIN, stream.WORST_END)):
            text = stream.replace_block(text, begin, end, [])
        return text.splitlines()[1:]

    for name in ("tb_mux41_words.sp", "tb_mux41_prbs.sp"):
        text, _, _ = stream.deck_text(template, name)
        assert outside_blocks(text)[1:] == outside_blocks(template), name


def test_worst_lines_of_each_deck():
    print("checking the worst-of figures of each deck")
    full = "\n".join(stream.worst_lines(("word", "prbs", "toggle"), ("word", "prbs"), ""))
    assert 'echo "edge_pp_{$sig}_ui = $&worst"' in full
    assert 'echo "skew_d{$pair}_ps = $&worst"' in full
    assert "  foreach name prbs toggle" in full
    assert 'echo "energy_mux41_pj = $&worst"' in full
    assert "if emux_prbs > worst" in full
    words = "\n".join(stream.worst_lines(("word", "toggle"), ("word",), "words_"))
    assert 'echo "edge_pp_words_{$sig}_ui = $&worst"' in words
    assert "  foreach name toggle" in words
    assert "energy" not in words
    assert "echo" not in "\n".join(stream.worst_lines(("prbs",), ("prbs",), "prbs_"))
