"""Model against the transistor lane"""

import math
import pathlib
import re

import numpy as np

from model import blocks, eye, rates
from model.blocks import UI, BenchError, benchlib, say

ROOT = pathlib.Path(__file__).resolve().parent.parent
REGISTERS = ROOT / "rtl" / "tx_regs.sv"
TX_PAD_F = blocks.TX_PAD_F + blocks.DRIVER_ROUTE_F


def long_k(path=REGISTERS):
    """LONG_K as tx_regs declares it."""
    text = pathlib.Path(path).read_text()
    found = re.findall(r"localparam\s+logic\s*\[3:0\]\s*LONG_K\s*=\s*4'd(\d+)\s*;", text)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one LONG_K declaration, found {len(found)}")
    value = int(found[0])
    if not 0 <= value <= 15:
        raise BenchError(f"{path}: LONG_K = {value} is not a 4-bit code")
    return value


def profile_k(profile, rate="2g4"):
    """The de-emphasis code that the logic sets in a profile at a rate."""
    if profile != "long":
        return 0
    return long_k() if rate == "2g4" else rates.long_k(rate)


def driver(level, source_ohm, edge):
    """EMF taps of the driver from its DC levels."""
    main, post = eye.driver_taps(level.transition, level.repeated, source_ohm)
    return eye.Driver(main, post, source_ohm, edge)


def extend_prbs7(bits, count):
    """Continue a PRBS7 stream by count bits."""
    bits = [int(bit) for bit in bits]
    if len(bits) < 7:
        raise BenchError("a PRBS7 stream needs 7 bits to continue")
    for _ in range(count):
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits, dtype=np.uint8)


def serialiser_offsets(offsets, bits, alignment, runs=None, memory=0.0):
    """Edge offset of each bit from its window, the run before it and the bit one word earlier.

    Bit 0 takes window alignment and counts as an edge after a run of one.
    The word term is added where a bit differs from the bit 4 UI earlier,
    and the first four bits, with no such bit, go without it.
    """
    bits = np.asarray(bits)
    previous = np.concatenate(([1 - bits[0]], bits[:-1]))
    result = []
    for index, (bit, before) in enumerate(zip(bits, previous)):
        if bit == before:
            result.append(0.0)
            continue
        offset = offsets[((index + alignment) % 4, bool(bit))]
        if runs is not None:
            length = 1
            while index - 1 - length >= 0 and bits[index - 1 - length] == before:
                length += 1
            offset += runs[min(length, len(runs)) - 1]
        if index >= blocks.WORD_UI and bit != bits[index - blocks.WORD_UI]:
            offset += memory
        result.append(offset)
    return np.array(result)


def edge_jitter(timing):
    """Every window offset with every run delay and word term, with the odds of each in random data.

    An edge differs from the bit one word earlier with odds of one half, but
    not independently of its run, so each run class takes its own odds.
    """
    windows = list(timing["offsets"].values())
    runs = timing["runs"]
    offsets, odds = [], []
    for window in windows:
        for length, changed, odd in blocks.timing_odds(len(runs)):
            offsets.append(window + runs[length - 1] + timing.get("memory", 0.0) * changed)
            odds.append(odd / len(windows))
    return tuple(offsets), tuple(odds)


def error_pct(model_mv, lane_mv):
    """Model eye height against the lane's, in percent of the lane's."""
    model_mv, lane_mv = float(model_mv), float(lane_mv)
    if not (math.isfinite(model_mv) and math.isfinite(lane_mv)):
        raise BenchError(f"eye heights {model_mv} and {lane_mv} mV are not both finite")
    if lane_mv <= 0:
        raise BenchError(f"the lane's eye is closed ({lane_mv:.2f} mV)")
    return 100 * abs(model_mv - lane_mv) / lane_mv


def lane_blocks(settings, profile, codes, k, folder, ui=UI):
    """Block simulations that the model's eye over a lane's bits needs, one deck at a time.

    The driver levels are taken at the profile's swing code and k only, and
    the regulator at that code under the transition load only. The runs deck
    gives the window offsets with the run and word terms, with the phases at
    the rate of ui.
    """
    folder = pathlib.Path(folder)
    swing = benchlib.PROFILES[profile]["swing"]
    load = blocks.REGULATOR_LOADS[0]

    say(f"compare: regulator level at swing code {swing}")
    vs_levels, _ = blocks.regulator_levels(settings, [swing], folder / "regulator", None, (load,))
    vs = vs_levels[swing][load]

    say(f"compare: driver levels at swing code {swing}, k = {k}")
    levels, _ = blocks.driver_levels(settings, {swing: tuple(codes)}, {swing: vs}, folder / "levels",
                                     ks={swing: [k]}, noise=False)
    level = levels[swing][k]
    source_ohm = 0.5 * (level.pullup_ohm + level.pulldown_ohm)

    say("compare: pad edge")
    edges = blocks.pad_edges(settings, swing, tuple(codes), source_ohm, folder / "edge")

    say("compare: serialiser timing over one PRBS7 period")
    timing = blocks.serialiser_runs(settings, blocks.deemph_split(*codes, k), folder / "runs", ui)
    return {"codes": tuple(codes), "k": k, "vs": vs, "level": level, "source_ohm": source_ohm,
            "edges": edges, "timing": timing, "ui": ui}


def lane_model_eye(link, found, result):
    """The model's eye over a lane's own bits and window, without noise or random jitter.

    The window runs two UI past the lane's last bit, as the lane's eye does,
    and each edge moves by its serialiser terms. tx_ser84 sends ser8 bit b on
    q(b mod 4), so the lane's first sent bit takes the window that its place
    in the stream gives.
    """
    if result["k"] != found["k"]:
        raise BenchError(f"the lane ran at k = {result['k']}, the block decks at k = {found['k']}")
    if tuple(result["codes"]) != tuple(found["codes"]):
        raise BenchError(f"the lane held codes {tuple(result['codes'])}, the block decks used {found['codes']}")
    ui = found.get("ui", UI)
    if not math.isclose(result.get("ui", UI), ui, rel_tol=1e-9):
        raise BenchError(f"the lane ran at a UI of {result.get('ui', UI):.4e} s, the block decks at {ui:.4e} s")
    sent = result["sent"]
    span = int(round((result["t_stop"] - result["t_start"]) / ui)) + 2
    bits = extend_prbs7(sent.bits, span + 8)
    timing = found["timing"]
    offsets = serialiser_offsets(timing["offsets"], bits, result["first_window"], timing["runs"],
                                 timing["memory"])
    t, pulse = link.pulse_response(driver(found["level"], found["source_ohm"], found["edges"]["emf_edge"]), ui)
    return eye.deterministic_eye(t, pulse, bits, sent.first, span, result["phase"], offsets, ui=ui)
