"""Route loads of the drawn tx_clkbuf in the decks above it"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put the root ahead of bench/, whose model.py would shadow the package
sys.path.insert(0, str(ROOT))

import handoff  # noqa: E402
from model import blocks  # noqa: E402

PHASES = ["ck0", "ck90", "ck180", "ck270", "ckb0", "ckb90", "ckb180", "ckb270"]
SETTINGS = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}


def route_loads(lines):
    loads = {}
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[1] in PHASES and words[2] in ("0", "vss"):
            loads[words[1]] = words[3]
    return loads


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12}
    match = re.fullmatch(r"([0-9.eE+-]+)([fp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def check_routes(lines):
    loads = route_loads(lines)
    assert sorted(loads) == sorted(PHASES)
    for net, value in loads.items():
        assert abs(farads(value) - 20e-15) < 1e-18, net


def test_clock_buffer_routes_every_phase():
    print("clock_buffer: checking one 20 fF route on each of the eight phases")
    lines = blocks.clock_buffer()
    assert sum(line.startswith("xclkbuf ") for line in lines) == 1
    check_routes(lines)


def test_serialiser_deck_carries_the_routes():
    print("serialiser_deck: checking the phase routes")
    check_routes(blocks.jitter_deck(SETTINGS, blocks.deemph_split(48, 48, 0)))


def test_handoff_deck_carries_the_routes():
    print("handoff deck: checking the phase routes")
    check_routes(handoff.deck(SETTINGS, "title", handoff.held_sources(), ["tran 1p 1n"]))


def test_lane_and_benches_carry_the_routes():
    for name in ("spice/tx_lane.sp", "bench/tb_ser.sp", "bench/tb_mux41.sp", "bench/tb_clkbuf.sp"):
        print("checking the phase routes in", name)
        check_routes((ROOT / name).read_text().splitlines())


def test_drawn_block_has_no_ideal_loads():
    print("checking that spice/tx_clkbuf.sp holds kit transistors only")
    inside = False
    for line in (ROOT / "spice" / "tx_clkbuf.sp").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            assert words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"), line
