"""Power-state bench on the lane deck"""

import pathlib
import sys
import time
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import cosim
import lane
import ser_bits
from model import eye, measure
from benchlib import UI, WORD_CLOCK, BenchError, figure, say

PROFILE = "long"
SWING = benchlib.PROFILES[PROFILE]["swing"]
TEMPERATURES = (25, 85)

# Parked states: regulator enable and bleed, with hs_en low and park high in both
STATES = {"standby": {"reg_en": 1, "bleed": 0}, "sleep": {"reg_en": 0, "bleed": 1}}

# Phases run for a few periods and then stop between the rising edges of ck90
# and ck180 (ck0 and ck90 high). Stopped from the DC point alone, the solver
# left a retiming pair of tx_mux41 at mid-rail against its window, which drew
# 1.4 mA at tt, so every flop is first clocked into a state that it reaches in
# operation. The currents are read 20 ns after the stop, because tx_mux41 and
# tx_clkdiv still settle by about 1 uA 2 ns after it.
PHASE_START = 0.5e-9
PHASE_EDGE = 50e-12
RUN_PERIODS = 2
STOP_AT = PHASE_START + RUN_PERIODS * benchlib.PHASE_PERIOD + UI + PHASE_EDGE
PARK_AVERAGE = 1e-9
PARK_RUN = STOP_AT + 20e-9 + PARK_AVERAGE
PARK_MAX_STEP = 200e-12

# Supply pins of the split, as lane.py probes them
SPLIT = {group: [lane.supply_wave(instance, "vdd") for instance in instances]
         for group, instances in lane.ENERGY_GROUPS.items()}
SPLIT["driver_vs"] = [lane.supply_wave(instance, "vs") for instance in lane.DRIVERS]
PARK_WAVES = ["i(vdd)", "i(vref)", "v(outp)", "v(outn)", "v(vs)"] + [name for names in SPLIT.values() for name in names]

# Entry: data words after STATUS[4], then the idle word, then park
DATA_WORDS = 3
IDLE_BYTE = 0x33
IDLE_BITS = [IDLE_BYTE >> bit & 1 for bit in range(8)] * 2

# hs_en and park change one word clock after the edge that ends the idle word,
# as tx_seq changes them: ser8 takes a second idle word meanwhile, and bit 0 of
# a word reaches dm 3.77 to 3.81 ns after the edge that takes it in (PIPELINE),
# so the pads carry the whole idle word and about 7 bits of the second before
# the cut.
PIPELINE = 3.79e-9
LOGIC_DELAY = 0.2e-9
CONTROL_OHMS = 200

# Pads count as parked below this level, and must stay there this long before the run ends
PARK_LEVEL = 5e-3
PARK_HOLD = 3e-9
TAIL = 15e-9

SER8_NODES = [f"ser8_{bit}" for bit in range(8)]
LANE_SER8 = [f"lane_s{bit}" for bit in range(8)]
ENTRY_WAVES = (["v(rxp)", "v(rxn)", "v(outp)", "v(outn)", "v(sclk)", "v(wclk)", "v(status_4)", "v(hs_en)",
                "v(bleed)", "v(hs_en_hold)", "v(park_hold)", "v(xlane.dm)", "v(xlane.dmb)", "v(vs)"]
               + [f"v({node})" for node in LANE_SER8]
               + [f"v(leg_{node})" for node in lane.LEG_NODES]
               + benchlib.LOGIC_REGULATOR)


class ParkLevels(NamedTuple):
    supply_ua: float
    vref_ua: float
    padp_mv: float
    padn_mv: float
    vs_mv: float
    split_ua: dict


def read_table(path, names):
    """Time and columns of one wrdata file, failing on a missing or garbled file."""
    try:
        return measure.read_wrdata(path, names)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error


# Parked states

def source(name, node, level, ohms=CONTROL_OHMS):
    """A DC bench level behind a source resistance."""
    return [f"v_{name} {name}_src 0 {level}", f"r_{name} {name}_src {node} {ohms}"]


def stopped_phases(vdd, stop=STOP_AT, start=PHASE_START, edge=PHASE_EDGE, ohms=50):
    """The four bench phases in quadrature from the start, held from stop on as they stand.

    Each phase keeps the timing of benchlib.phase_sources, and every edge that
    would begin after stop is left out.
    """
    lines = ["* bench phases, 600 MHz, stopped with ck0 and ck90 high"]
    half = benchlib.PHASE_PERIOD / 2
    for index, phase in enumerate((0, 90, 180, 270)):
        low_first = phase < 180
        delay = start + (index if low_first else index - 2) * UI
        level = 0 if low_first else 1
        points = [(0.0, level)]
        count = 0
        while delay + count * half < stop:
            moment = delay + count * half
            points += [(moment, level), (moment + edge, 1 - level)]
            level = 1 - level
            count += 1
        text = " ".join(f"{moment!r} {vdd * value:g}" for moment, value in points)
        lines += [f"vck{phase} ck{phase}_src 0 pwl({text})", f"rck{phase} ck{phase}_src ck{phase}_in {ohms}"]
    return lines


def park_deck(settings, legs, tables):
    """The lane deck's DC state with the phases stopped, run once for each parked state and temperature.

    tables maps (state, temperature) to the wrdata file of that run.
    """
    vdd = settings["vdd"]
    deck = [f"Tahven lane parked, {PROFILE} profile, {settings['corner']}"]
    deck += benchlib.includes(settings, "spice/tx_ser84.sp", "bench/pads.sp",
                              f"bench/{benchlib.PROFILES[PROFILE]['channel']}.sp")
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    deck += benchlib.vref_source()
    deck += benchlib.regulator_levels(SWING)
    deck += ["* high speed off, park on, bleed off"]
    deck += source("hs_hold", "hs_en_hold", 0) + source("park_hold", "park_hold", "{vdd}")
    deck += source("bleed_hold", "bleed_hold", 0)

    deck += stopped_phases(vdd)
    deck += ["* divider reset, released in the first ck90 pulse",
             "vrst rst_src 0 pwl(0 {vdd} 1.333n {vdd} 1.383n 0)", "rrst rst_src rst 200"]
    deck += ["* serialiser inputs at 0"] + [line for node in SER8_NODES for line in source(node, node, 0)]

    deck += ["* leg codes of the held calibration at LONG_K"]
    for name, width in lane.LEG_FIELDS:
        for bit in range(width):
            level = "{vdd}" if legs[name] >> bit & 1 else 0
            deck += source(f"leg_{name}_{bit}", f"leg_{name}_{bit}", level)

    elements = lane.lane_elements(benchlib.ROOT / "spice/tx_lane.sp", lane.LANE_PORTS)
    deck += ["", "* tx_lane, its blocks at the top level for .probe"] + lane.lane_lines(elements)
    deck += ["* probes on every block's supply pin", ".probe " + " ".join(lane.supply_probes(elements))]
    deck += ["", "* pads, channel and receiver", "xpadp outp tx_pad", "xpadn outn tx_pad",
             f"xchannel outp outn rxp rxn {benchlib.PROFILES[PROFILE]['channel']}", "xrx rxp rxn rx_bench"]
    deck += ["", "* DC data state of the serialiser", *lane.DC_DATA_STATE]

    # Integrate with Gear, because the trapezoidal rule left the supply current
    # alternating by about 10 uA from step to step once the phases had stopped.
    deck += ["", ".options method=gear"]

    control = ["", ".control", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(PARK_WAVES)]
    for (state, temperature), table in tables.items():
        controls = STATES[state]
        control += [f"option temp={temperature}",
                    f"alter v_reg_en dc={vdd * controls['reg_en']:g}",
                    f"alter v_bleed_hold dc={vdd * controls['bleed']:g}",
                    f"tran 10p {PARK_RUN:g} 0 {PARK_MAX_STEP:g}",
                    f"wrdata {table} " + " ".join(PARK_WAVES)]
    return deck + control + [".endc", ".end"]


def park_levels(t, columns, average=PARK_AVERAGE):
    """Supply and reference current, pads, Vs and the block split, averaged over the end of a parked run."""
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or not np.all(np.diff(t) > 0):
        raise BenchError("the parked run holds no usable time axis")
    if t[-1] - t[0] < average:
        raise BenchError(f"the parked run covers {t[-1] - t[0]:.3g} s, less than the {average:.3g} s averaged")
    t_from = t[-1] - average
    inside = t > t_from
    times = np.concatenate(([t_from], t[inside]))

    # Average over time, because the steps of a transient are not even
    def mean(name):
        if name not in columns:
            raise BenchError(f"no waveform {name}")
        values = np.asarray(columns[name], dtype=float)
        if len(values) != len(t) or not np.all(np.isfinite(values)):
            raise BenchError(f"{name} holds values that are not finite")
        samples = np.concatenate(([np.interp(t_from, t, values)], values[inside]))
        return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)) / average)

    supply = -mean("i(vdd)")
    if not supply > 0:
        raise BenchError(f"the lane supply delivers {supply:.4g} A in a parked state")
    split = {group: 1e6 * sum(mean(name) for name in names) for group, names in SPLIT.items()}
    return ParkLevels(1e6 * supply, -1e6 * mean("i(vref)"), 1e3 * mean("v(outp)"), 1e3 * mean("v(outn)"),
                      1e3 * mean("v(vs)"), split)


def worst_pads(levels):
    """Worst |pad| and worst |padp - padn| in mV over every parked run."""
    if not levels:
        raise BenchError("no parked run to judge")
    pad = max(max(abs(level.padp_mv), abs(level.padn_mv)) for level in levels)
    diff = max(abs(level.padp_mv - level.padn_mv) for level in levels)
    return pad, diff


def run_parked(settings, legs, folder):
    """Run the parked states at both temperatures and return their levels by (state, temperature)."""
    tables = {(state, temperature): f"park_{state}_{temperature}c.txt"
              for temperature in TEMPERATURES for state in STATES}
    benchlib.run_ngspice(park_deck(settings, legs, tables), folder, "park")
    found = {}
    for key, table in tables.items():
        t, columns = read_table(folder / table, PARK_WAVES)
        found[key] = park_levels(t, columns)
    return found


# Entry from data

def entry_stage(vdd):
    """Bench control of the entry: the idle word on ser8, then hs_en low and park high.

    Flops on the deck's own wclk count words from STATUS[4]. The idle word
    replaces the logic's ser8 from the edge that takes it in, with the logic's
    own output delay, and hs_en and park change with the same delay one word
    clock after the edge that ends it. Every output reaches the lane through 200 ohm with 50 ps edges.
    """
    lines = ["", "* entry control on the deck's wclk",
             f"a_entry_in [wclk status_4 {' '.join(SER8_NODES)}] "
             f"[d_entry_wclk d_entry_live {' '.join('d_logic_' + node for node in SER8_NODES)}] entry_adc"]

    # Count words from STATUS[4]
    previous = "d_entry_live"
    for word in range(1, DATA_WORDS + 3):
        lines.append(f"a_entry_word{word} {previous} d_entry_wclk null null d_entry_word{word} null entry_count")
        previous = f"d_entry_word{word}"
    lines += [f"a_entry_idle d_entry_word{DATA_WORDS} d_entry_wclk null null d_entry_idle d_entry_idleb entry_ser8",
              f"a_entry_park d_entry_word{DATA_WORDS + 2} d_entry_wclk null null d_entry_park d_entry_hs entry_cut"]

    # Force the idle word onto ser8
    for bit, node in enumerate(SER8_NODES):
        if IDLE_BYTE >> bit & 1:
            lines.append(f"a_entry_s{bit} [d_logic_{node} d_entry_idle] d_entry_s{bit} entry_or")
        else:
            lines.append(f"a_entry_s{bit} [d_logic_{node} d_entry_idleb] d_entry_s{bit} entry_and")

    outputs = [f"d_entry_s{bit}" for bit in range(8)] + ["d_entry_hs", "d_entry_park"]
    analog = [f"{node}_src" for node in LANE_SER8] + ["hs_en_hold_src", "park_hold_src"]
    lines.append(f"a_entry_out [{' '.join(outputs)}] [{' '.join(analog)}] entry_dac")
    lines += [f"r_{node} {node}_src {node} {CONTROL_OHMS}" for node in LANE_SER8 + ["hs_en_hold", "park_hold"]]
    lines += [
        ".model entry_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model entry_count d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)",
        f".model entry_ser8 d_dff(clk_delay={LOGIC_DELAY:g} rise_delay=1e-12 fall_delay=1e-12 ic=0)",
        f".model entry_cut d_dff(clk_delay={LOGIC_DELAY:g} rise_delay=1e-12 fall_delay=1e-12 ic=0)",
        ".model entry_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
        ".model entry_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
        ".model entry_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)",
    ]
    return lines


def entry_ports():
    """tx_lane's ports in the entry deck, where ser8 reaches the lane through the entry stage."""
    ports = lane.LANE_PORTS.split()
    for node in SER8_NODES + ["hs_en_hold", "park_hold"]:
        if ports.count(node) != 1:
            raise BenchError(f"the lane deck connects {ports.count(node)} ports to {node}")
    renamed = dict(zip(SER8_NODES, LANE_SER8))
    return " ".join(renamed.get(port, port) for port in ports)


def entry_deck(settings, codes, dc_legs, folder, stop_after):
    """The lane deck from its high-speed DC point, parked after the idle word."""
    setup = benchlib.PROFILES[PROFILE]
    wrapper = {
        "ZOVR_EN": 1, "ZOVR_PU": codes[0], "ZOVR_PD": codes[1], "PROFILE": setup["profile"],
        "HS_SETTLE": 1, "DC_MUP": dc_legs["mup"], "DC_PUP": dc_legs["pup"],
        "DC_MDN": dc_legs["mdn"], "DC_PDN": dc_legs["pdn"],
        "HANDOVER_PS": round(lane.HANDOVER * 1e12), "STOP_PS": round(stop_after * 1e12),
    }
    logic = cosim.setup(folder, "cosim_lane", wrapper, source_ohms=200, delay=LOGIC_DELAY)

    deck = [f"Tahven lane entry to park, {PROFILE} profile, {settings['corner']}"]
    deck += benchlib.includes(settings, "spice/tx_ser84.sp", "spice/tx_lane.sp", "bench/pads.sp",
                              f"bench/{setup['channel']}.sp")
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    deck += benchlib.vref_source()
    deck += benchlib.regulator_levels(setup["swing"])
    deck += ["* bleed off"] + source("bleed_hold", "bleed_hold", 0)
    deck += benchlib.phase_sources()
    deck += ["* divider reset, released in the first ck90 pulse",
             "vrst rst_src 0 pwl(0 {vdd} 1.333n {vdd} 1.383n 0)", "rrst rst_src rst 200"]
    deck += ["", f"xlane {entry_ports()} tx_lane"]
    deck += ["* comparator output of the calibration, idle while data runs", benchlib.tie("cmp_out", 0)]
    deck += ["", "* pads, channel and receiver", "xpadp outp tx_pad", "xpadn outn tx_pad",
             f"xchannel outp outn rxp rxn {setup['channel']}", "xrx rxp rxn rx_bench", ""]
    deck += logic
    deck += lane.leg_mask(dc_legs)
    deck += entry_stage(settings["vdd"])
    deck += ["", "* DC data state of the serialiser", *lane.DC_DATA_STATE]
    deck += ["", ".control", "set wr_vecnames", "set wr_singlescale",
             "save " + " ".join(ENTRY_WAVES) + " v(finished)",
             "stop when v(finished) gt 0.6",
             f"tran 2p {stop_after + 20e-9:.4e} 0 10p",
             "wrdata entry.txt " + " ".join(ENTRY_WAVES),
             ".endc", ".end"]
    return deck


def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 2 or not np.all(np.isfinite(v)):
        raise BenchError("no usable waveform to find crossings on")
    return ser_bits.crossings(t, v, level, 1 if rising else -1)


def park_settle(t, pads, t_from, level=PARK_LEVEL, hold=PARK_HOLD):
    """Time after t_from from which every pad stays below level, failing unless it holds for hold before the end."""
    t = np.asarray(t, dtype=float)
    if not pads:
        raise BenchError("no pad waveform to judge")
    if not t[0] <= t_from < t[-1]:
        raise BenchError(f"the boundary at {t_from:.4e} s lies outside the run [{t[0]:.4e}, {t[-1]:.4e}] s")
    last = t_from
    for v in pads:
        v = np.asarray(v, dtype=float)
        if len(v) != len(t) or not np.all(np.isfinite(v)):
            raise BenchError("a pad waveform holds values that are not finite")
        above = np.nonzero((np.abs(v) >= level) & (t >= t_from))[0]
        if len(above) == 0:
            continue
        k = above[-1]
        if k == len(t) - 1:
            raise BenchError(f"a pad is still at {1e3 * v[k]:.2f} mV at the end of the run")
        magnitude = np.abs(v)
        crossing = t[k] + (magnitude[k] - level) * (t[k + 1] - t[k]) / (magnitude[k] - magnitude[k + 1])
        last = max(last, crossing)
    if t[-1] - last < hold:
        raise BenchError(f"the pads settle {1e9 * (t[-1] - last):.2f} ns before the end of the run, "
                         f"less than the {1e9 * hold:.1f} ns that show them staying there")
    return last - t_from


def receiver_wave(t, v, t_from):
    """Time and receiver waveform as arrays, failing on values that are not finite or a start outside the run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(v) != len(t) or not np.all(np.isfinite(v)):
        raise BenchError("the receiver waveform holds values that are not finite")
    if not t[0] <= t_from < t[-1]:
        raise BenchError(f"{t_from:.4e} s lies outside the run [{t[0]:.4e}, {t[-1]:.4e}] s")
    return t, v


def pulse_after(t, v, t_from):
    """Largest |v| from t_from to the end of the run."""
    t, v = receiver_wave(t, v, t_from)
    inside = t > t_from
    return float(max(abs(np.interp(t_from, t, v)), np.abs(v[inside]).max()))


def pulse_above_decay(t, v, t_from):
    """Largest rise of |v| above the lowest |v| reached since t_from.

    A tail that decays towards 0 V gives 0, and a pulse of either sign gives
    its height over the level that the tail had reached before it.
    """
    t, v = receiver_wave(t, v, t_from)
    inside = t > t_from
    magnitude = np.abs(np.concatenate(([np.interp(t_from, t, v)], v[inside])))
    return float(np.max(magnitude - np.minimum.accumulate(magnitude)))


class Entry(NamedTuple):
    bit_errors: int
    bits: int
    park_ns: float
    pulse_mv: float
    tail_mv: float
    next_decision_mv: float
    vs_max_mv: float
    cut_offset_ps: float
    legs: dict
    k: int


def word_edges(t, columns, vdd):
    """STATUS[4], the wclk edge that sets it, the first data word's edge, the edge that ends the idle word and the park edge."""
    t_live = lane.rising_edge(t, columns["v(status_4)"], vdd / 2, "STATUS[4]")
    edges = crossings(t, columns["v(wclk)"], vdd / 2)
    before = np.nonzero(edges < t_live)[0]
    if len(before) == 0 or t_live - edges[before[-1]] > 1e-9:
        raise BenchError(f"no wclk edge in the nanosecond before STATUS[4] at {t_live:.4e} s")
    setting = before[-1]
    if setting + DATA_WORDS + 3 >= len(edges):
        raise BenchError("the run ends before the park edge")
    return t_live, edges[setting], edges[setting + 1], edges[setting + DATA_WORDS + 2], edges[setting + DATA_WORDS + 3]


def compared_bits(stream, stream_times, first_edge, end_edge):
    """Indices of the stream bits from the first data word through the idle word, checked for their content.

    A word's bits are the ser8 samples at the falling sclk edges between the
    wclk edge that takes it in and the next.
    """
    stream = np.asarray(stream)
    falls = np.asarray(stream_times, dtype=float) - UI * (np.arange(len(stream)) % 8)
    index = np.nonzero((falls > first_edge) & (falls < end_edge))[0]
    expected = 16 * (DATA_WORDS + 1)
    if len(index) != expected or np.any(np.diff(index) != 1):
        raise BenchError(f"{len(index)} bits were sent between the first data word and the park, not {expected}")
    bits = stream[index]
    if not lane.is_prbs7(bits[:16 * DATA_WORDS]):
        raise BenchError("the data words are not PRBS7")
    if list(bits[-16:]) != IDLE_BITS:
        raise BenchError(f"the last word sent is {''.join(map(str, bits[-16:]))}, not the idle word")
    return int(index[0]), int(index[-1])


def analyse_entry(settings, folder):
    """Bits, park time and pulse of the entry run."""
    vdd = settings["vdd"]
    t, columns = read_table(folder / "entry.txt", ENTRY_WAVES)
    vdiff = columns["v(rxp)"] - columns["v(rxn)"]
    t_live, _, first_edge, end_edge, park_edge = word_edges(t, columns, vdd)
    say(f"power: STATUS[4] at {t_live * 1e9:.2f} ns, idle word ends at the wclk edge at {end_edge * 1e9:.3f} ns, "
        f"park at the edge at {park_edge * 1e9:.3f} ns")

    # Check the logic and the legs at the first data word
    start = int(np.searchsorted(t, first_edge + lane.HANDOVER))
    benchlib.check_regulator(columns, start, SWING, vdd, "power")
    if columns["v(hs_en)"][start] < vdd / 2 or columns["v(bleed)"][start] > vdd / 2:
        raise BenchError("power: the logic does not hold high speed on with the bleed off at the first data word")
    legs = lane.read_legs(columns, start, vdd)
    k = lane.deemph_k(legs)

    # Find the cut at the lane's hs_en and the idle word's end on dm
    cuts = crossings(t, columns["v(hs_en_hold)"], vdd / 2, rising=False)
    parks = crossings(t, columns["v(park_hold)"], vdd / 2, rising=True)
    if len(cuts) != 1 or len(parks) != 1:
        raise BenchError(f"hs_en falls {len(cuts)} times and park rises {len(parks)} times, not once each")
    t_cut = float(cuts[0])
    if abs(t_cut - park_edge - LOGIC_DELAY) > 0.2e-9:
        raise BenchError(f"hs_en falls {1e9 * (t_cut - park_edge):.3f} ns after the park edge, "
                         f"not {1e9 * LOGIC_DELAY:.2f} ns")
    bounds = crossings(t, columns["v(xlane.dm)"] - columns["v(xlane.dmb)"], 0.0)
    if len(bounds) == 0:
        raise BenchError("dm never rises")
    cut_offset = t_cut - bounds[np.argmin(np.abs(bounds - t_cut))]

    # Find the idle word's end on dm, where its last 0 meets the next word's first 1
    idle_end = float(bounds[np.argmin(np.abs(bounds - end_edge - PIPELINE))])
    if abs(idle_end - end_edge - PIPELINE) > 0.5 * UI:
        raise BenchError(f"no dm edge within half a UI of the idle word's end at {1e9 * (end_edge + PIPELINE):.3f} ns")
    extra = int((t_cut - idle_end) // UI)

    # Align the receiver on the bits sent before the cut
    stream, stream_times = lane.sent_stream(t, columns["v(sclk)"], [columns[f"v({node})"] for node in LANE_SER8], vdd)
    first, last = compared_bits(stream, stream_times, first_edge, end_edge)
    t_a = first_edge
    count = int((t_cut - t_a) / UI) - 1
    found = measure.eye(t, vdiff, UI, t_a, t_a + count * UI)
    received = measure.slice_bits(t, vdiff, UI, found.phase, t_a, count)
    received_times = t_a + found.phase + UI * np.arange(count)
    offset, _ = lane.align(received, received_times, stream, stream_times)

    # Slice every bit from the first data word through the idle word, and the
    # whole bits of the second idle word that leave dm before the cut
    if last + extra >= len(stream) or list(stream[last + 1:last + 1 + extra]) != IDLE_BITS[:extra]:
        raise BenchError(f"the {extra} bits after the idle word are not the idle pattern")
    t_first = t_a + (first - offset) * UI
    bits = last - first + 1 + extra
    sliced = measure.slice_bits(t, vdiff, UI, found.phase, t_first, bits)
    errors = int(np.count_nonzero(sliced != stream[first:last + 1 + extra]))
    t_gone = t_first + found.phase + (bits - extra - 1) * UI + 0.5 * UI + (t_cut - idle_end)
    say(f"power: {bits} bits compared with {errors} errors, the cut reaches the receiver at {t_gone * 1e9:.3f} ns")

    # Judge the pulse against the tail of the last bit before the cut
    # Through the long channel the last bit decays from about 50 mV and still
    # reads 30 to 40 mV at the end of its UI (the model's channel gives 31 mV
    # there), so a pulse is taken as a rise of |rxp - rxn| above the lowest level
    # it has reached since. The largest |rxp - rxn| is printed beside it.
    park_time = park_settle(t, [columns["v(outp)"], columns["v(outn)"]], park_edge)
    pulse = pulse_above_decay(t, vdiff, t_gone)
    tail = pulse_after(t, vdiff, t_gone)
    next_decision = pulse_after(t, vdiff, t_gone + 0.5 * UI)
    vs_max = float(np.max(columns["v(vs)"][t >= t_cut]))
    return Entry(errors, bits, 1e9 * park_time, 1e3 * pulse, 1e3 * tail, 1e3 * next_decision, 1e3 * vs_max,
                 1e12 * cut_offset, legs, k)


def run_entry(settings, codes, folder):
    """Run the entry transient from the high-speed DC point and measure it."""
    legs = lane.dry_run(folder / "dry", codes, PROFILE)
    dc_legs = lane.dc_split(legs)
    say(f"power: data legs {legs}, DC split {dc_legs}")
    stop_after = (DATA_WORDS + 3) * WORD_CLOCK + LOGIC_DELAY + TAIL
    benchlib.run_ngspice(entry_deck(settings, codes, dc_legs, folder, stop_after), folder, "entry")
    return analyse_entry(settings, folder)


def main():
    try:
        settings = benchlib.environment()
        folder = settings["dir"]
        say(f"power: {settings['corner']}, {benchlib.source_label(settings['netlist'])}")

        # Take the codes from the logic on the model
        codes, status = lane.model_codes(settings, PROFILE, folder)
        figure("cal_status", status)
        figure("pu_code", codes[0])
        figure("pd_code", codes[1])
        legs = lane.dry_run(folder / "dry_park", codes, PROFILE)
        say(f"power: parked legs {legs}")

        # Parked currents and pads
        spent, started = benchlib.cpu_minutes(), time.monotonic()
        parked = run_parked(settings, legs, folder / "park")
        for (state, temperature), level in parked.items():
            name = f"{state}_{temperature}c"
            figure(f"{name}_ua", level.supply_ua)
            figure(f"{name}_vref_ua", level.vref_ua)
            figure(f"{name}_vs_mv", level.vs_mv)
            for group, current in level.split_ua.items():
                figure(f"{name}_{group}_ua", current)
            say(f"power: {name}: {level.supply_ua:.2f} uA from vdd, pads {level.padp_mv:.3f} and "
                f"{level.padn_mv:.3f} mV, Vs {level.vs_mv:.1f} mV")
        pad, diff = worst_pads(list(parked.values()))
        figure("park_mv", pad)
        figure("park_diff_mv", diff)
        figure("park_cpu_minutes", benchlib.cpu_minutes() - spent)
        figure("park_wall_minutes", (time.monotonic() - started) / 60)

        # Entry from data
        spent, started = benchlib.cpu_minutes(), time.monotonic()
        entry = run_entry(settings, codes, folder / "entry")
        figure("entry_k", entry.k)
        figure("entry_bit_errors", entry.bit_errors)
        figure("entry_bits", entry.bits)
        figure("entry_park_ns", entry.park_ns)
        figure("entry_pulse_mv", entry.pulse_mv)
        figure("entry_tail_mv", entry.tail_mv)
        figure("entry_next_decision_mv", entry.next_decision_mv)
        figure("entry_vs_max_mv", entry.vs_max_mv)
        figure("entry_cut_offset_ps", entry.cut_offset_ps)
        figure("entry_cpu_minutes", benchlib.cpu_minutes() - spent)
        figure("entry_wall_minutes", (time.monotonic() - started) / 60)
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, measure.LockError, eye.ModelError, RuntimeError, OSError,
            ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
