"""Lane bench on transistors"""

import argparse
import math
import pathlib
import subprocess
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import cosim
from model import blocks, channel, compare, eye, measure, prbs, rates
from benchlib import UI, BenchError, figure, say

# Bits and transition bits of a PRBS7 period, and the periods a lane bench compares
PATTERN = prbs.PRBS7_PERIOD
TRANSITIONS = 64
PERIODS = 2

# Window timing after STATUS[4]: one idle word, the pipeline to the pads, the
# channel and at least 16 bits of PRBS7 history at the receiver.
SETTLING = 21e-9

# The logic's first idle bit reaches the driver this long after STATUS[4] at
# ss_hot. The handover is not timed to the corner, because legs that switch a
# nanosecond away from the data move Vs by only about 2 mV.
HANDOVER = 3.9e-9

# Divider reset, released 2 UI after the phases start, in the first ck90 pulse
RESET_START = 0.5e-9
RESET_FALL = 50e-12

# Plausible delay from ser8 to the receiver, for the bit alignment
DELAY_RANGE = (0.0, 30e-9)
HISTORY_BITS = 16

CHANNELS = {"long": channel.LONG_CHANNEL, "short": channel.SHORT_CHANNEL}

LEG_FIELDS = (("mup", 6), ("pup", 5), ("mdn", 6), ("pdn", 5))
LEG_NODES = [f"{name}_{bit}" for name, width in LEG_FIELDS for bit in range(width)]

LANE_PORTS = (
    "vdd 0 vref ck0_in ck90_in ck180_in ck270_in rst "
    "ser8_0 ser8_1 ser8_2 ser8_3 ser8_4 ser8_5 ser8_6 ser8_7 hs_en_hold park_hold "
    + " ".join(f"leg_{node}" for node in LEG_NODES) + " "
    "reg_c0 reg_c1 reg_c2 reg_c3 reg_c4 reg_en bleed_hold sclk wclk outp outn vs"
)

# tx_lane's blocks are placed at the top of the deck under the names that
# ngspice gives them inside xlane, because ngspice's .probe reaches only
# top-level instances. Nodes and devices keep their names.
LANE_INSTANCE = "xlane"

# Block groups of the energy split, by their instances in tx_lane, and the
# drivers, which draw from Vs
ENERGY_GROUPS = {
    "clocks": ("xclkbuf", "xclkdiv"),
    "serialiser": ("xser84", "xmux41"),
    "predriver": ("xpredrvp", "xpredrvn"),
    "regulator": ("xvreg",),
}
DRIVERS = ("xdrvp", "xdrvn")
ENERGY_TOLERANCE = 0.01


def supply_wave(instance, net):
    """Name of the probe current into one block's supply pin."""
    return f"i({LANE_INSTANCE}.{instance}:{net})"


SUPPLY_WAVES = ([supply_wave(instance, "vdd") for group in ENERGY_GROUPS.values() for instance in group]
                + [supply_wave(instance, "vs") for instance in DRIVERS])

PAD_WAVES = ("v(outp)", "v(outn)")

PLAIN_WAVES = (["v(rxp)", "v(rxn)", *PAD_WAVES, "i(vdd)", "v(vs)", "v(sclk)",
                "v(status_4)", "v(hs_en)", "v(bleed)"]
               + [f"v(ser8_{bit})" for bit in range(8)]
               + [f"v(leg_{node})" for node in LEG_NODES]
               + benchlib.LOGIC_REGULATOR)
WAVES = PLAIN_WAVES + SUPPLY_WAVES

# The slower rates also keep wclk, for the latency of the idle word
LATENCY_WAVES = WAVES + ["v(wclk)"]

# The idle word 0x3333 starts with two ones, which must reach the pads as one
# pulse of this many UI within the tolerance
IDLE_PULSE_UI = 2
IDLE_TOLERANCE_UI = 0.25

# The serialiser's state while the DC point is solved: every tx_mux21 storing 0 (the
# latch on d0 in xa and ya, the flop on d1 in xm, ym, xs and ys), and tx_mux41's
# outputs at a repeated 0
DC_DATA_STATE = [
    *(f".ic v(xlane.xser84.x{k}.xa)={{vdd}} v(xlane.xser84.x{k}.ya)=0 v(xlane.xser84.x{k}.xm)={{vdd}} "
      f"v(xlane.xser84.x{k}.ym)=0 v(xlane.xser84.x{k}.xs)={{vdd}} v(xlane.xser84.x{k}.ys)=0 v(xlane.q{k})=0"
      for k in range(4)),
    ".ic v(xlane.dm)=0 v(xlane.dp)=0 v(xlane.dmb)={vdd} v(xlane.dpb)={vdd}",
]

class SentBits(NamedTuple):
    bits: np.ndarray
    first: int


# Leg codes and de-emphasis

def post_legs(legs, k):
    """Post legs of tx_deemph: round(k N / 45), halves rounded up."""
    return (2 * k * legs + 45) // 90


def deemph_k(legs):
    """The one k from 0 to 15 whose split gives both arrays' post legs, or fail."""
    pu_total, pd_total = legs["mup"] + legs["pup"], legs["mdn"] + legs["pdn"]
    if min(legs.values()) < 0 or min(pu_total, pd_total) == 0:
        raise BenchError(f"leg codes {legs} hold an empty or negative array")
    fits = [k for k in range(16)
            if post_legs(pu_total, k) == legs["pup"] and post_legs(pd_total, k) == legs["pdn"]]
    if not fits:
        raise BenchError(f"no de-emphasis code gives the leg codes {legs}")
    if len(fits) > 1:
        raise BenchError(f"de-emphasis codes {fits} all give the leg codes {legs}")
    return fits[0]


def dc_split(legs):
    """Post legs for a repeated bit that loads Vs as PRBS7 does on average.

    An array split into main m and post p draws from Vs in proportion to
    1/2 - x^2/4 on a repeated bit, with x = (m - p)/N, and as at x = 1 on a
    transition bit, so the DC split takes the PRBS7 mean of x^2.
    """
    split = {}
    for main, post in (("mup", "pup"), ("mdn", "pdn")):
        total = legs[main] + legs[post]
        if total <= 0:
            raise BenchError(f"leg codes {legs} hold an empty array")
        drive = (legs[main] - legs[post]) / total
        mean_square = (TRANSITIONS + (PATTERN - TRANSITIONS) * drive ** 2) / PATTERN
        dc_post = int(math.floor(total * (1 - math.sqrt(mean_square)) / 2 + 0.5))
        split[main], split[post] = total - dc_post, dc_post
    return split


def read_legs(columns, index, vdd):
    """Leg codes on the lane's code inputs at one sample, failing on a level between rails."""
    legs = {}
    for name, width in LEG_FIELDS:
        code = 0
        for bit in range(width):
            level = columns[f"v(leg_{name}_{bit})"][index]
            if 0.2 * vdd < level < 0.8 * vdd:
                raise BenchError(f"leg_{name}_{bit} sits at {level:.3f} V, between the rails")
            code |= int(level > vdd / 2) << bit
        legs[name] = code
    return legs


# Window and waveform figures

def rising_edge(t, v, level, what):
    """Time of the first rising crossing of level, or fail."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 2 or not np.all(np.isfinite(v)):
        raise BenchError(f"{what}: no usable waveform")
    above = np.nonzero(v > level)[0]
    if len(above) == 0:
        raise BenchError(f"{what} never rises")
    k = above[0]
    if k == 0:
        raise BenchError(f"{what} is already high at the start")
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def vs_range_mv(t, vs, t_start, t_stop):
    """Lowest and highest Vs over the window, in mV."""
    t = np.asarray(t, dtype=float)
    vs = np.asarray(vs, dtype=float)
    if t_stop <= t_start or t_start < t[0] or t_stop > t[-1]:
        raise BenchError(f"window [{t_start:g}, {t_stop:g}] s is outside the run [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t_start) & (t < t_stop)
    values = np.concatenate(([np.interp(t_start, t, vs)], vs[inside], [np.interp(t_stop, t, vs)]))
    if not np.all(np.isfinite(values)):
        raise BenchError("Vs holds values that are not finite")
    return 1e3 * float(values.min()), 1e3 * float(values.max())


def pad_common_mode(t, columns, t_start, t_stop):
    """Common mode at the transmitter pads over the window, before the channel."""
    missing = [name for name in PAD_WAVES if name not in columns]
    if missing:
        raise BenchError("no waveform " + ", ".join(missing))
    return measure.common_mode(t, columns[PAD_WAVES[0]], columns[PAD_WAVES[1]], t_start, t_stop)


def energy_split(t, columns, vdd, t_start, t_stop, ui=UI):
    """Energy per bit in pJ of each block group over the window, from the probe currents.

    The drivers' share is what they take from Vs, and the regulator keeps
    the rest of its own draw from vdd.
    """
    def drawn(instances, net):
        names = [supply_wave(instance, net) for instance in instances]
        missing = [name for name in names if name not in columns]
        if missing:
            raise BenchError("no waveform " + ", ".join(missing))
        return sum(np.asarray(columns[name], dtype=float) for name in names)

    split = {}
    for group, instances in ENERGY_GROUPS.items():
        split[group] = measure.energy_pj_per_bit(t, drawn(instances, "vdd"), vdd, t_start, t_stop, 1 / ui,
                                                 delivered_negative=False)
    if "v(vs)" not in columns:
        raise BenchError("no waveform v(vs)")
    split["driver"] = measure.load_energy_pj_per_bit(t, columns["v(vs)"], drawn(DRIVERS, "vs"),
                                                     t_start, t_stop, 1 / ui)
    split["regulator"] -= split["driver"]
    if split["regulator"] <= 0:
        raise BenchError(f"the drivers take {split['driver']:.4g} pJ/bit from Vs, more than "
                         f"the regulator draws from vdd")
    return split


def check_energy_sum(split, total, tolerance=ENERGY_TOLERANCE):
    """Fail unless the groups' energies add up to the lane's within tolerance."""
    parts = sum(split.values())
    if not total > 0 or abs(parts - total) > tolerance * total:
        raise BenchError(f"the block groups add up to {parts:.4g} pJ/bit, the lane's supply gives "
                         f"{total:.4g} pJ/bit")
    return parts


def idle_latency(t, columns, vdd, ui=UI):
    """Time from the wclk edge that sets STATUS[4] to the pad crossing that starts the idle word.

    That edge takes in the idle word, and the pads sit at a repeated zero until
    its first bit arrives, so the first rising crossing of the pads'
    differential after STATUS[4] must open a pulse of IDLE_PULSE_UI.
    """
    missing = [name for name in ("v(wclk)", "v(status_4)", *PAD_WAVES) if name not in columns]
    if missing:
        raise BenchError("no waveform " + ", ".join(missing))
    t = np.asarray(t, dtype=float)
    live = rising_edge(t, columns["v(status_4)"], vdd / 2, "STATUS[4]")

    # Take the last wclk edge at or before STATUS[4]
    wclk = np.asarray(columns["v(wclk)"], dtype=float)
    high = wclk > vdd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    rises = rises[t[rises + 1] <= live]
    if len(rises) == 0:
        raise BenchError("wclk never rises before STATUS[4]")
    index = rises[-1]
    edge = t[index] + (vdd / 2 - wclk[index]) * (t[index + 1] - t[index]) / (wclk[index + 1] - wclk[index])

    # Find the idle word's first pulse at the pads
    vdiff = np.asarray(columns[PAD_WAVES[0]], dtype=float) - np.asarray(columns[PAD_WAVES[1]], dtype=float)
    if not np.all(np.isfinite(vdiff)):
        raise BenchError("the pad waveforms hold values that are not finite")
    if np.interp(live, t, vdiff) >= 0:
        raise BenchError(f"the pads are not at a zero when STATUS[4] rises at {live * 1e9:.3f} ns")
    positive = vdiff > 0
    after = np.nonzero((t[:-1] >= live) & ~positive[:-1] & positive[1:])[0]
    if len(after) == 0:
        raise BenchError("the pads never rise after STATUS[4]")
    start = after[0]
    falls = np.nonzero((t[:-1] > t[start]) & positive[:-1] & ~positive[1:])[0]
    if len(falls) == 0:
        raise BenchError("the idle word's first pulse never ends")
    cross = lambda k: t[k] - vdiff[k] * (t[k + 1] - t[k]) / (vdiff[k + 1] - vdiff[k])
    rise, fall = cross(start), cross(falls[0])
    width = (fall - rise) / ui
    if abs(width - IDLE_PULSE_UI) > IDLE_TOLERANCE_UI:
        raise BenchError(f"the idle word's first pulse is {width:.3f} UI wide, not {IDLE_PULSE_UI} "
                         f"within {IDLE_TOLERANCE_UI} UI")
    return rise - edge


# Sent bits

def sent_stream(t, sclk, ser8, vdd, ui=UI):
    """Bits the logic sent, from ser8 at each falling sclk edge, with each one's time."""
    t = np.asarray(t, dtype=float)
    sclk = np.asarray(sclk, dtype=float)
    high = sclk > vdd / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    if len(falls) < 2:
        raise BenchError("sclk shows fewer than 2 falling edges")
    bits, times = [], []
    for index in falls:
        for bit in range(8):
            level = ser8[bit][index]
            if 0.2 * vdd < level < 0.8 * vdd:
                raise BenchError(f"ser8_{bit} sits at {level:.3f} V at {t[index]:.4e} s")
            bits.append(int(level > vdd / 2))
            times.append(t[index] + bit * ui)
    return np.array(bits, dtype=np.uint8), np.array(times)


def align(received, received_times, stream, stream_times, delay_range=DELAY_RANGE, max_error_rate=0.25):
    """Offset o with received bit j sent as stream bit j + o, and the errors at it.

    Only offsets whose delay from ser8 to the receiver lies in delay_range
    are tried, and the best must be unique.
    """
    received = np.asarray(received, dtype=int)
    stream = np.asarray(stream, dtype=int)
    count = len(received)
    if count < 1 or len(stream) < count:
        raise measure.LockError(f"{count} received bits against {len(stream)} sent")
    results = []
    for offset in range(len(stream) - count + 1):
        delay = received_times[0] - stream_times[offset]
        if delay_range[0] <= delay <= delay_range[1]:
            results.append((int(np.count_nonzero(stream[offset:offset + count] != received)), offset))
    if not results:
        raise measure.LockError("no sent bits lie within the delay range of the received ones")
    results.sort()
    errors, offset = results[0]
    if len(results) > 1 and results[1][0] == errors:
        raise measure.LockError(f"offsets {offset} and {results[1][1]} match equally well")
    if errors > max_error_rate * count:
        raise measure.LockError(f"best offset {offset} has {errors} errors in {count} bits")
    return offset, errors


def is_prbs7(bits):
    """True when every bit from the eighth on follows x^7 + x^6 + 1 and some bit is 1."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) < 8 or not bits.any():
        return False
    return bool(np.all(bits[7:] == bits[:-7] ^ bits[1:-6]))


# Lane level at the top of the deck

def read_subckt(path, name):
    """Ports and element lines of one subcircuit in a SPICE file, continuations joined."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise BenchError(f"{path}: continuation before any line")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    ports, body = None, []
    for text in lines:
        fields = text.lower().split()
        if fields[0] == ".subckt" and fields[1] == name:
            ports, body = fields[2:], []
        elif fields[0] == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(fields)
    raise BenchError(f"{path}: no complete subcircuit {name}")


def lane_elements(path, ports):
    """tx_lane's elements as (name, nodes, tail), with its nodes renamed as ngspice names them inside xlane.

    ports are the deck's nodes on tx_lane's ports, in order. Only subcircuit
    instances and plain capacitors and resistors are expected.
    """
    names, body = read_subckt(path, "tx_lane")
    nodes_outside = ports.split()
    if len(nodes_outside) != len(names):
        raise BenchError(f"tx_lane has {len(names)} ports, the deck connects {len(nodes_outside)}")
    outside = dict(zip(names, nodes_outside))

    elements = []
    for fields in body:
        name = fields[0]
        if name[0] == "x" and not any("=" in field for field in fields):
            nodes, tail = fields[1:-1], fields[-1:]
        elif name[0] in "cr" and len(fields) == 4:
            nodes, tail = fields[1:3], fields[3:]
        else:
            raise BenchError(f"tx_lane element {' '.join(fields)!r} can't be placed at the top of the deck")
        renamed = [outside.get(node, node if node == "0" else f"{LANE_INSTANCE}.{node}") for node in nodes]
        elements.append((name, renamed, tail))
    return elements


def lane_lines(elements):
    """Element lines of the lane at the top of the deck, each named as ngspice names it inside xlane."""
    lines = []
    for name, nodes, tail in elements:
        top = f"{LANE_INSTANCE}.{name}" if name[0] == "x" else f"{name[0]}.{LANE_INSTANCE}.{name}"
        lines.append(" ".join([top] + nodes + tail))
    return lines


def supply_probes(elements, vdd_node="vdd", vs_node="vs"):
    """.probe terms for every block's supply pin, failing unless the groups hold every block on vdd.

    Only the regulator and the drivers may sit on Vs, so that what the
    drivers take is the regulator's whole output. A block pin that reaches
    Vs through a resistor of the level (a drawn driver's wiring) is on Vs.
    """
    vs_nets = {vs_node} | {node for name, nodes, _ in elements if name[0] == "r" and vs_node in nodes
                           for node in nodes}
    pins = {}
    for name, nodes, _ in elements:
        if name[0] != "x":
            continue
        for net, wanted_nodes in (("vdd", {vdd_node}), ("vs", vs_nets)):
            found = [index for index, pin in enumerate(nodes, start=1) if pin in wanted_nodes]
            if len(found) > 1:
                raise BenchError(f"{name} has {len(found)} pins on {net}, one probe can't take them")
            if found:
                pins[name, net] = found[0]

    wanted = [(instance, "vdd") for group in ENERGY_GROUPS.values() for instance in group]
    wanted += [(instance, "vs") for instance in DRIVERS]
    missing = [f"{name} on {net}" for name, net in wanted if (name, net) not in pins]
    if missing:
        raise BenchError("tx_lane has no " + ", ".join(missing))
    left = [f"{name} on {net}" for name, net in pins
            if (name, net) not in wanted and (name, net) != (ENERGY_GROUPS["regulator"][0], "vs")]
    if left:
        raise BenchError("no energy group holds " + ", ".join(left))
    return [f"i({LANE_INSTANCE}.{name},{pins[name, net]})" for name, net in wanted]


# Deck

def lane_deck(settings, profile, codes, dc_legs, folder, stop_after, defines=None, logic_delay=0.2e-9,
              waves=WAVES, probes=True, solver="sparse", ui=UI):
    """Write the whole-lane deck for one profile and held codes.

    defines adds wrapper macros to the lane's own, logic_delay is the d_cosim
    output delay and waves the vectors written to lane.txt. Without probes the
    lane is one tx_lane instance and no supply current but i(vdd) is written.
    solver is sparse or klu. The phases run at the rate of ui, and the
    handover, the reset and the step limit follow the UI.
    """
    scale = ui / UI
    if solver not in ("sparse", "klu"):
        raise BenchError(f"unknown solver {solver}")
    setup = benchlib.PROFILES[profile]
    wrapper = {
        "ZOVR_EN": 1, "ZOVR_PU": codes[0], "ZOVR_PD": codes[1], "PROFILE": setup["profile"],
        "HS_SETTLE": 1, "DC_MUP": dc_legs["mup"], "DC_PUP": dc_legs["pup"],
        "DC_MDN": dc_legs["mdn"], "DC_PDN": dc_legs["pdn"],
        "HANDOVER_PS": round(HANDOVER * scale * 1e12), "STOP_PS": round(stop_after * 1e12),
    }
    wrapper.update(defines or {})
    logic = cosim.setup(folder, "cosim_lane", wrapper, source_ohms=200, delay=logic_delay)

    deck = [f"Tahven lane, {profile} profile, {settings['corner']}"]
    lane_files = [] if probes else ["spice/tx_lane.sp"]
    deck += benchlib.includes(settings, "spice/tx_ser84.sp", *lane_files, "bench/pads.sp",
                              f"bench/{setup['channel']}.sp")
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    deck += benchlib.vref_source()
    deck += benchlib.regulator_levels(setup["swing"])
    deck += ["* high speed on and bleed off at the DC point",
             "v_hs_hold hs_hold_src 0 {vdd}", "r_hs_hold hs_hold_src hs_en_hold 200",
             "v_bleed_hold bleed_hold_src 0 0", "r_bleed_hold bleed_hold_src bleed_hold 200",
             "* park low in high speed", "v_park_hold park_hold_src 0 0", "r_park_hold park_hold_src park_hold 200"]
    deck += benchlib.phase_sources(ui=ui)

    # The reset falls at the same point of the ck90 cycle as it did in the second pulse,
    # so tx_clkdiv starts one ck period earlier with unchanged timing.
    release = RESET_START + 2 * ui
    deck += ["* divider reset, released in the first ck90 pulse",
             f"vrst rst_src 0 pwl(0 {{vdd}} {release * 1e9:.3f}n {{vdd}} {(release + RESET_FALL) * 1e9:.3f}n 0)",
             "rrst rst_src rst 200"]
    if probes:
        elements = lane_elements(benchlib.ROOT / "spice/tx_lane.sp", LANE_PORTS)
        deck += ["", "* tx_lane, its blocks at the top level for .probe"] + lane_lines(elements)
        deck += ["* probes on every block's supply pin", ".probe " + " ".join(supply_probes(elements))]
    else:
        deck += ["", f"xlane {LANE_PORTS} tx_lane"]
    deck += ["* comparator output of the calibration, idle while data runs", benchlib.tie("cmp_out", 0)]
    deck += ["", "* pads, channel and receiver",
             "xpadp outp tx_pad", "xpadn outn tx_pad",
             f"xchannel outp outn rxp rxn {setup['channel']}",
             "xrx rxp rxn rx_bench", ""]
    deck += logic
    deck += leg_mask(dc_legs)

    # Hold the serialiser at a stored 0 while the DC point is solved. With the phases stopped
    # in quadrature the solver lands on metastable flop nodes in tx_mux41, with dp and dpb
    # both high, which turns on the post pull-ups and pull-downs of both sides at once, and
    # Vs then rises 75 mV over its level when they let go. The 1s that it leaves in
    # tx_mux21, which tx_clkdiv does not clock until its reset falls, reach the pads after
    # STATUS[4].
    deck += ["", "* DC data state of the serialiser", *DC_DATA_STATE]
    deck += [
        "", ".control",
        "set wr_vecnames", "set wr_singlescale",
        "save " + " ".join(waves) + " v(finished)",
        "stop when v(finished) gt 0.6",
        *(["option klu"] if solver == "klu" else []),
        f"tran 2p {stop_after + 60e-9 * scale:.4e} 0 {blocks.step_limit(ui) * 1e12:.4g}p",
        "wrdata lane.txt " + " ".join(waves),
        ".endc", ".end",
    ]
    return deck


def leg_mask(dc_legs):
    """Digital stage that gives the lane the DC split at the DC point.

    d_cosim outputs are 0 at the DC point, and the wrapper sends the legs XORed
    with the DC split, so every bit that is 1 in the split is inverted here.
    """
    lines = ["", "* leg codes through the DC split's mask"]
    digital_in = [f"d_lm_{node}" for node in LEG_NODES]
    digital_out = [f"d_lo_{node}" for node in LEG_NODES]
    lines += cosim.wrap("a_legmask_in", [LEG_NODES, digital_in], "lane_mask_adc")
    for name, width in LEG_FIELDS:
        for bit in range(width):
            gate = "lane_mask_inv" if dc_legs[name] >> bit & 1 else "lane_mask_buf"
            lines.append(f"a_legmask_{name}_{bit} d_lm_{name}_{bit} d_lo_{name}_{bit} {gate}")
    lines += cosim.wrap("a_legmask_out", [digital_out, [f"leg_{node}_src" for node in LEG_NODES]],
                        "lane_mask_dac")
    lines += [f"r_leg_{node} leg_{node}_src leg_{node} 200" for node in LEG_NODES]
    lines += [
        ".model lane_mask_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model lane_mask_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        ".model lane_mask_buf d_buffer(rise_delay=1e-12 fall_delay=1e-12)",
        ".model lane_mask_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)",
    ]
    return lines


def dry_run(folder, codes, profile, extra=None):
    """Run the wrapper alone in Icarus and return the legs the logic drives with data."""
    folder = pathlib.Path(folder)
    defines = {"DRY_RUN": 1, "ZOVR_EN": 1, "ZOVR_PU": codes[0], "ZOVR_PD": codes[1],
               "PROFILE": benchlib.PROFILES[profile]["profile"], "HS_SETTLE": 1, **(extra or {})}
    cosim.write_defines(folder, defines)
    vvp = cosim.compile_top(folder, "cosim_lane")
    result = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[0] == "legs" and fields[5] == "status":
            if fields[6] != "10001":
                raise BenchError(f"the logic alone ends with STATUS {fields[6]}")
            return dict(zip(("mup", "pup", "mdn", "pdn"), (int(value) for value in fields[1:5])))
    raise BenchError(f"the logic alone never reached data:\n{result.stdout}{result.stderr}")


# Run and figures

def model_codes(settings, profile, folder):
    """PU and PD codes and STATUS that the logic holds after its calibration against the model."""
    from model import calibration

    swing = benchlib.PROFILES[profile]["swing"]
    parameters = calibration.block_parameters(settings, swing, folder / "model")
    result = calibration.run(parameters, settings["rext"], folder / "cocotb")
    if result["status"] & 0b01110:
        say(f"lane: calibration ended in error (STATUS {result['status']:05b}), going on at the held codes")
    return (result["pu"], result["pd"]), result["status"]


def analyse(settings, profile, folder, periods, codes, plot, ui=UI, waves=WAVES):
    """Turn the lane waveforms into the bench's result, with the window and slicing at the rate of ui."""
    vdd = settings["vdd"]
    scale = ui / UI
    t, columns = measure.read_wrdata(folder / "lane.txt", waves)
    vdiff = columns["v(rxp)"] - columns["v(rxn)"]

    # Key the window on STATUS[4]
    t_live = rising_edge(t, columns["v(status_4)"], vdd / 2, "STATUS[4]")
    t_start = t_live + SETTLING * scale
    count = periods * PATTERN
    span = count * ui
    t_stop = t_start + span
    if t[-1] < t_stop + 2 * ui:
        raise BenchError(f"the run ends at {t[-1]:.4e} s, before the window closes at {t_stop:.4e} s")
    say(f"lane: STATUS[4] at {t_live * 1e9:.2f} ns, comparing from {t_start * 1e9:.2f} ns")

    # Check the logic against the bench levels
    start = int(np.searchsorted(t, t_start))
    benchlib.check_regulator(columns, start, benchlib.PROFILES[profile]["swing"], vdd, "lane")
    high = {name: columns[f"v({name})"][start] > vdd / 2 for name in ("hs_en", "bleed", "status_4")}
    if not high["hs_en"] or high["bleed"] or not high["status_4"]:
        raise BenchError(f"lane: at the window the logic drives hs_en {int(high['hs_en'])}, bleed "
                         f"{int(high['bleed'])} and STATUS[4] {int(high['status_4'])}, the bench holds 1, 0 and 1")
    legs = read_legs(columns, start, vdd)
    k = deemph_k(legs)
    say(f"lane: legs {legs}, k {k}")

    # Measure the eye and the bits
    eye = measure.eye(t, vdiff, ui, t_start, t_stop + 2 * ui)
    received = measure.slice_bits(t, vdiff, ui, eye.phase, t_start, count)
    stream, stream_times = sent_stream(t, columns["v(sclk)"], [columns[f"v(ser8_{bit})"] for bit in range(8)], vdd,
                                       ui)
    received_times = t_start + eye.phase + ui * np.arange(count)
    offset, errors = align(received, received_times, stream, stream_times,
                           (DELAY_RANGE[0] * scale, DELAY_RANGE[1] * scale))
    if offset < HISTORY_BITS:
        raise BenchError(f"only {offset} sent bits precede the window")
    if not is_prbs7(stream[offset - 7:offset + count]):
        raise BenchError("the window holds bits that are not PRBS7")
    say(f"lane: window bits sent {(received_times[0] - stream_times[offset]) * 1e9:.2f} ns before they arrive")

    energy = measure.energy_pj_per_bit(t, columns["i(vdd)"], vdd, t_start, t_stop, 1 / ui)
    split = energy_split(t, columns, vdd, t_start, t_stop, ui)
    parts = check_energy_sum(split, energy)
    say(f"lane: block groups add up to {parts:.4f} of {energy:.4f} pJ/bit")
    vs_min, vs_max = vs_range_mv(t, columns["v(vs)"], t_start, t_stop)
    tx_cm = pad_common_mode(t, columns, t_start, t_stop)
    if plot:
        rate = f", {1e-9 / ui:.1f} Gb/s" if scale != 1 else ""
        measure.eye_plot(t, vdiff, ui, t_start, t_stop + 2 * ui, plot,
                         f"{profile} channel{rate}, {settings['corner']}, {benchlib.source_label(settings['netlist'])}")

    return {
        "t": t, "vdiff": vdiff, "t_start": t_start, "t_stop": t_stop, "phase": eye.phase,
        "sent": SentBits(stream[offset - HISTORY_BITS:offset + count], HISTORY_BITS),
        "first_window": int((offset - HISTORY_BITS) % 4),
        "received": received, "codes": codes, "k": k, "bit_errors": errors, "bits": count,
        "eye": eye, "energy_pj": energy, "energy_split": split, "vs_min_mv": vs_min, "vs_max_mv": vs_max,
        "tx_cm": tx_cm, "ui": ui,
    }


def run(settings, profile, folder, periods, codes, plot=None, rate="2g4"):
    """Run the lane at the corner over periods PRBS7 periods from the held codes (PU, PD) and measure it."""
    folder = pathlib.Path(folder)
    ui = rates.rate(rate).ui
    extra = rate_defines(profile, rate)
    say(f"lane: codes PU {codes[0]}, PD {codes[1]}, {1e-9 / ui:.1f} Gb/s")

    # Start from the DC split of the logic's own legs
    legs = dry_run(folder / "dry", codes, profile, extra)
    dc_legs = dc_split(legs)
    say(f"lane: data legs {legs}, DC split {dc_legs}")

    # Run the lane with its supply probes under Sparse
    # KLU finds no operating point for this deck at tt and ff_cold and stalls
    # in its first nanoseconds at ss_hot, while Sparse runs it at every corner.
    stop_after = SETTLING * ui / UI + (periods * PATTERN + 3) * ui
    waves = WAVES if rate == "2g4" else LATENCY_WAVES
    deck = lane_deck(settings, profile, codes, dc_legs, folder, stop_after, defines=extra, waves=waves,
                     solver="sparse", ui=ui)
    benchlib.run_ngspice(deck, folder, "lane")
    return analyse(settings, profile, folder, periods, codes, plot, ui, waves)


def rate_defines(profile, rate):
    """Wrapper macros that give the long profile's legs at a slower rate.

    cosim_lane's boot writes the registers within 160 ps before wclk starts
    and has no slot for RATE, so the long profile at a slower rate is written
    as the custom profile at its swing code with DEEMPH at that rate's LONG_K,
    which drives the same legs. The logic bench proves that RATE selects it.
    """
    if rate == "2g4":
        return {}
    if profile != "long":
        raise BenchError(f"only the long profile runs at the slower rates, not the {profile} profile")
    return {"PROFILE": 2, "SWING": benchlib.PROFILES[profile]["swing"], "DEEMPH": compare.profile_k(profile, rate)}


def print_comparison(profile, found, result):
    """Print the model's eye over the lane's bits and window against the lane's own."""
    model = compare.lane_model_eye(eye.Link(CHANNELS[profile], compare.TX_PAD_F), found, result)
    timing = found["timing"]
    figure("model_eye_mv", model.height_mv)
    figure("model_eye_width_ui", model.width_ui)
    figure("first_window", result["first_window"])
    figure("memory_delay_ps", 1e12 * timing["memory"])
    for length, delay in enumerate(timing["runs"], start=1):
        figure(f"run_delay_ps_{length}", 1e12 * delay)
    figure("window_offset_pp_ui", float(np.ptp(list(timing["offsets"].values()))) / found.get("ui", UI))
    figure("runs_fit_rms_ps", 1e12 * timing["rms"])
    figure("model_error_pct", compare.error_pct(model.height_mv, result["eye"].height_mv))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("profile", choices=sorted(benchlib.PROFILES))
    parser.add_argument("--plot", help="write the eye plot to this PNG")
    parser.add_argument("--codes", help="PU,PD codes for a design run, in place of the calibration")
    parser.add_argument("--rate", choices=list(rates.RATES), default="2g4",
                        help="phase rate: 2g4, 1g2 or 0g6 for 2.4, 1.2 or 0.6 Gb/s")
    args = parser.parse_args()

    try:
        settings = benchlib.environment()
        folder = settings["dir"]
        plot = args.plot or folder / f"eye_{args.profile}.png"

        # Take the codes from the logic on the model
        if args.codes:
            codes = tuple(int(code) for code in args.codes.split(","))
            say("lane: design run with given codes, no calibration")
        else:
            codes, status = model_codes(settings, args.profile, folder)
            figure("cal_status", status)
        figure("pu_code", codes[0])
        figure("pd_code", codes[1])

        # Simulate the blocks that the model's eye needs, one deck at a time
        spent = benchlib.cpu_minutes()
        rate = rates.rate(args.rate)
        found = compare.lane_blocks(settings, args.profile, codes, compare.profile_k(args.profile, args.rate),
                                    folder / "blocks", rate.ui)
        block_minutes = benchlib.cpu_minutes() - spent

        # Run the lane
        spent = benchlib.cpu_minutes()
        result = run(settings, args.profile, folder, PERIODS, codes, plot, args.rate)
        lane_minutes = benchlib.cpu_minutes() - spent
        figure("deemph_k", result["k"])
        figure("eye_height_mv", result["eye"].height_mv)
        figure("eye_width_ui", result["eye"].width_ui)
        figure("bit_errors", result["bit_errors"])
        figure("bits", result["bits"])
        figure("energy_pj", result["energy_pj"])
        for group in ("clocks", "serialiser", "predriver", "driver", "regulator"):
            figure(f"energy_{group}_pj", result["energy_split"][group])
        figure("vs_min_mv", result["vs_min_mv"])
        figure("vs_max_mv", result["vs_max_mv"])
        figure("tx_cm_pp_mv", result["tx_cm"].pp_mv)
        figure("tx_cm_hf_mv", result["tx_cm"].hf_mv)
        figure("rate_gbps", 1e-9 * rate.bitrate)
        figure("lane_cpu_minutes", lane_minutes)
        figure("block_cpu_minutes", block_minutes)

        # Compare the model over the lane's own bits
        print_comparison(args.profile, found, result)

        # Time the idle word from its wclk edge to the pads, last, so a failure keeps the figures above
        if args.rate != "2g4":
            t, columns = measure.read_wrdata(folder / "lane.txt", LATENCY_WAVES)
            figure("latency_ns", 1e9 * idle_latency(t, columns, settings["vdd"], rate.ui))
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, measure.LockError, eye.ModelError, RuntimeError, OSError,
            ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
