"""Receiver front-end bench"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import lane
from model import blocks, compare, eye, measure, prbs
from benchlib import UI, BenchError, figure, say

# Bench transmitter
SOURCE_OHM = 50.0
EDGE_SEGMENTS = 8
BIT_START = 1.0e-9
ROUTE_F = blocks.DRIVER_ROUTE_F
RX_PAD_F = 250e-15

# Receiver settings: peak[1:0] of rx_ctle and trim[4:0] of rx_samp
PEAK = {"long": 0b00, "short": 0b01}
TRIM_MIDDLE = 16
# q and qb each carry 10 fF of route and the gates of a clocked inverter, as the sampler's own bench loads them
SAMPLER_LOAD_F = 12e-15
CTLE_ROUTE_F = 20e-15

# Termination search
TERM_CODES = 64
TERM_STEP = 25e-3
TERM_TARGET = 50.0

# Time line: bits from BIT_START, the window SETTLING later, PRBS7 periods in the window
SETTLING = 16e-9
HISTORY_BITS = 16
DELAY_RANGE = (0.0, 15e-9)
CENTRE_PERIODS = 1
COMPARED_PERIODS = 2

# Each sampler's q is read this long after its decision, inside the period that its SR latch holds
READ_DELAY = 3 * UI
CLOCK_EDGE = 50e-12

WAVES = ["v(rxp)", "v(rxn)", "v(outp)", "v(outn)"]
SAMPLER_WAVES = ([f"v(q{index})" for index in range(4)] + [f"v(qb{index})" for index in range(4)]
                 + ["i(vdd_ctle)", "i(vdd_samp)"])


# Bench transmitter

def transmitter(settings, profile, folder):
    """Codes, DC levels, common mode and EMF edge of the lane's driver at the corner for one profile."""
    folder = pathlib.Path(folder)
    swing = benchlib.PROFILES[profile]["swing"]
    k = compare.profile_k(profile)

    say(f"rx_front: {profile} profile, calibration against the model at swing code {swing}")
    codes, status = lane.model_codes(settings, profile, folder)

    say(f"rx_front: regulator, driver levels and pad edge at codes {codes}, k = {k}")
    load = blocks.REGULATOR_LOADS[0]
    vs_levels, _ = blocks.regulator_levels(settings, [swing], folder / "regulator", None, (load,))
    vs = vs_levels[swing][load]
    levels, _ = blocks.driver_levels(settings, {swing: tuple(codes)}, {swing: vs}, folder / "levels",
                                     ks={swing: [k]}, noise=False)
    level = levels[swing][k]
    edges = blocks.pad_edges(settings, swing, tuple(codes), SOURCE_OHM, folder / "edge")
    main, post = eye.driver_taps(level.transition, level.repeated, SOURCE_OHM)
    return {"codes": tuple(codes), "status": status, "k": k, "vs": vs, "level": level,
            "common": pad_common_mode(level), "main": main, "post": post, "edges": edges,
            "emf_edge": edges["emf_edge"]}


def pad_common_mode(level):
    """Common mode at the pads on a transition bit, where only the difference is terminated."""
    current = level.transition / blocks.TERMINATION
    return 0.5 * (level.vs - current * (level.pullup_ohm - level.pulldown_ohm))


def emf_levels(bits, main, post):
    """Differential EMF of each bit, the first taken as a repeated bit."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    if symbols.ndim != 1 or len(symbols) == 0 or not np.all(np.abs(symbols) == 1):
        raise BenchError("the bits must be a list of 0 and 1")
    previous = np.concatenate((symbols[:1], symbols[:-1]))
    return main * symbols + post * previous


def emf_points(bits, main, post, edge, start=BIT_START, segments=EDGE_SEGMENTS):
    """Time and differential EMF of the bench transmitter, each change a raised-cosine edge from its bit boundary."""
    if not 0 < edge < UI:
        raise BenchError(f"EMF edge {edge * 1e12:.1f} ps is not between 0 and 1 UI")
    levels = emf_levels(bits, main, post)
    fractions = np.arange(segments + 1) / segments
    shape = eye.raised_cosine(fractions * edge, edge)
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        boundary = start + index * UI
        points += [(boundary + fraction * edge, levels[index - 1] + step * (levels[index] - levels[index - 1]))
                   for fraction, step in zip(fractions, shape)]
    return points


def pwl_source(name, node, points, common, sign):
    """PWL lines of one side's EMF, common plus or minus half the difference."""
    values = [f"{time:.6e} {common + 0.5 * sign * level:.6f}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[index:index + 6]))
    lines.append("+ )")
    return lines


def ties(prefix, value, width, high="vdd"):
    """Hold the bits of a code from the bench rails through 1 kohm."""
    return [benchlib.tie(f"{prefix}{bit}", high if value >> bit & 1 else "0") for bit in range(width)]


# Termination code

def term_deck(settings, common):
    """rx_term swept over codes 1 to 63 with rxp and rxn held a step either side of the common mode."""
    count = TERM_CODES - 1
    deck = [f"Tahven receiver termination codes, {settings['corner']}"]
    deck += benchlib.includes(settings)
    deck += ["", "* bench supply", "vdd vdd 0 {vdd}", "ven en vdd 0",
             "", "* code index, code = index + 1", "vstate state 0 0"]
    for bit in range(6):
        level = f"(v(state) + 1.5) / {1 << bit}"
        deck.append(f"b_code{bit} code{bit} 0 v = {{vdd}} * (floor({level}) - 2 * floor({level} / 2))")
    deck += ["", "* pads held either side of the common mode",
             f"vrxp rxp 0 {common + TERM_STEP:.6f}", f"vrxn rxn 0 {common - TERM_STEP:.6f}",
             "xterm vdd 0 rxp rxn vtc code0 code1 code2 code3 code4 code5 en rx_term",
             "", ".control", "set wr_singlescale", f"dc vstate 0 {count - 1} 1",
             "wrdata term.txt i(vrxp) i(vrxn) v(vtc)", ".endc", ".end"]
    return deck


def nearest_code(currents_p, currents_n, vtc, common):
    """Code whose mean resistance a side is nearest TERM_TARGET, with that resistance.

    The currents are ngspice's source currents on rxp and rxn for codes 1 to
    63, in order, and vtc the common node at each.
    """
    currents_p, currents_n, vtc = (np.asarray(values, dtype=float) for values in (currents_p, currents_n, vtc))
    if not (len(currents_p) == len(currents_n) == len(vtc) == TERM_CODES - 1):
        raise BenchError(f"the termination sweep holds {len(currents_p)} codes, not {TERM_CODES - 1}")
    with np.errstate(divide="ignore", invalid="ignore"):
        side_p = (common + TERM_STEP - vtc) / -currents_p
        side_n = (vtc - common + TERM_STEP) / currents_n
        ohms = 0.5 * (side_p + side_n)
    usable = np.isfinite(ohms) & (side_p > 0) & (side_n > 0)
    if not np.any(usable):
        raise BenchError("no termination code draws current from both pads")
    error = np.where(usable, np.abs(np.log(np.where(usable, ohms, 1.0) / TERM_TARGET)), np.inf)
    index = int(np.argmin(error))
    return index + 1, float(ohms[index])


def term_code(settings, common, folder):
    """rx_term's code nearest 50 ohm a side at the pads' common mode."""
    folder = pathlib.Path(folder)
    benchlib.run_ngspice(term_deck(settings, common), folder, "term")
    return read_term(folder / "term.txt", common)


def read_term(path, common):
    """Code nearest 50 ohm a side from a termination sweep file."""
    columns = blocks.read_sweep(path, ["i(vrxp)", "i(vrxn)", "v(vtc)"], TERM_CODES - 1)
    return nearest_code(columns["i(vrxp)"], columns["i(vrxn)"], columns["v(vtc)"], common)


# Front-end deck

def window(periods):
    """Start and stop of a window of whole PRBS7 periods after the settling time."""
    start = BIT_START + SETTLING
    return start, start + periods * prbs.PRBS7_PERIOD * UI


def clock_start(first):
    """Start of benchlib's phases that puts a 50 % rising edge of ck0 at first, a whole period early."""
    start = first - CLOCK_EDGE / 2
    return start - math.floor((start - 0.5e-9) / benchlib.PHASE_PERIOD) * benchlib.PHASE_PERIOD


def front_deck(settings, profile, tx, code, bits, stop, first=None):
    """Bench transmitter, channel, rx_term, rx_ctle and four samplers, clocked only with a first decision time."""
    setup = benchlib.PROFILES[profile]
    deck = [f"Tahven receiver front end, {profile} channel, {settings['corner']}"]
    deck += benchlib.includes(settings, "bench/pads.sp", f"bench/{setup['channel']}.sp")
    deck += ["", "* bench levels, and a supply a block for its energy", "vdd vdd 0 {vdd}",
             "vdd_ctle vdd_ctle 0 {vdd}", "vdd_samp vdd_samp 0 {vdd}"]

    # Drive the lane's EMF behind 50 ohm a side
    points = emf_points(bits, tx["main"], tx["post"], tx["emf_edge"])
    deck += ["", f"* bench transmitter, codes {tx['codes']}, k = {tx['k']}"]
    deck += pwl_source("vtxp", "txp_emf", points, tx["common"], 1)
    deck += pwl_source("vtxn", "txn_emf", points, tx["common"], -1)
    deck += [f"rtxp txp_emf outp_tx {SOURCE_OHM:g}", f"rtxn txn_emf outn_tx {SOURCE_OHM:g}",
             "xpadp outp_tx tx_pad", "xpadn outn_tx tx_pad",
             f"c_route_padp outp_tx 0 {ROUTE_F:g}", f"c_route_padn outn_tx 0 {ROUTE_F:g}"]

    # Receive through the channel
    deck += ["", "* channel and receiver pads", f"xchannel outp_tx outn_tx rxp rxn {setup['channel']}",
             f"c_rx_padp rxp 0 {RX_PAD_F:g}", f"c_rx_padn rxn 0 {RX_PAD_F:g}"]
    deck += ["", f"* rx_term at code {code}", benchlib.tie("en", "vdd")] + ties("code", code, 6)
    deck += ["xterm vdd 0 rxp rxn vtc code0 code1 code2 code3 code4 code5 en rx_term"]
    deck += ["", f"* rx_ctle in the {profile} setting"] + ties("peak", PEAK[profile], 2)
    deck += ["xctle vdd_ctle 0 rxp rxn peak0 peak1 en outp outn rx_ctle",
             f"c_route_outp outp 0 {CTLE_ROUTE_F:g}", f"c_route_outn outn 0 {CTLE_ROUTE_F:g}"]

    # Load rx_ctle with the samplers in both runs, held in reset while the centre is found
    deck += ["", f"* four samplers, trim code {TRIM_MIDDLE}"] + ties("trim", TRIM_MIDDLE, 5)
    if first is None:
        deck += [f"rck{phase} ck{phase}_in 0 50" for phase in (0, 90, 180, 270)]
    else:
        deck += benchlib.phase_sources(start=clock_start(first), edge=CLOCK_EDGE)
    for index, phase in enumerate((0, 90, 180, 270)):
        deck += [f"xsamp{index} vdd_samp 0 outp outn ck{phase}_in trim0 trim1 trim2 trim3 trim4 "
                 f"q{index} qb{index} rx_samp",
                 f"c_q{index} q{index} 0 {SAMPLER_LOAD_F:g}", f"c_qb{index} qb{index} 0 {SAMPLER_LOAD_F:g}"]
    waves = list(WAVES) + (SAMPLER_WAVES if first is not None else [])
    deck += ["", ".control", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(waves),
             f"tran 2p {stop:.6e} 0 10p", "wrdata front.txt " + " ".join(waves), ".endc", ".end"]
    return deck, waves


def sent_bits(count):
    """PRBS7 bits for the bench transmitter and the time each starts at its EMF."""
    bits = np.array(prbs.prbs7(count), dtype=np.uint8)
    return bits, BIT_START + UI * np.arange(count)


def bits_to_send(stop):
    """Bits that reach past stop at the source."""
    return int(math.ceil((stop - BIT_START) / UI)) + 2


# Decisions

def decisions(t, columns, vdd, first, count):
    """Bits the four samplers decided at first + k UI, sampler k mod 4 taking bit k.

    Each q is read READ_DELAY after its decision and must sit near a rail
    opposite its qb.
    """
    times = first + UI * np.arange(count)
    reads = times + READ_DELAY
    if reads[-1] > t[-1]:
        raise BenchError(f"the run ends at {t[-1]:.4e} s, before the last read at {reads[-1]:.4e} s")
    bits = np.zeros(count, dtype=np.uint8)
    for index in range(4):
        chosen = np.arange(index, count, 4)
        q = np.interp(reads[chosen], t, columns[f"v(q{index})"])
        qb = np.interp(reads[chosen], t, columns[f"v(qb{index})"])
        high, high_b = q > vdd / 2, qb > vdd / 2
        unsettled = (np.abs(q - vdd / 2) < 0.3 * vdd) | (np.abs(qb - vdd / 2) < 0.3 * vdd) | (high == high_b)
        if np.any(unsettled):
            where = chosen[np.argmax(unsettled)]
            raise BenchError(f"sampler {index} holds q {q[np.argmax(unsettled)]:.3f} V and qb "
                             f"{qb[np.argmax(unsettled)]:.3f} V at bit {where}")
        bits[chosen] = high
    return bits, times


def compare_sent(received, received_times, stream, stream_times):
    """Errors of the received bits against the PRBS7 sent, aligned as the lane bench aligns."""
    offset, errors = lane.align(received, received_times, stream, stream_times, DELAY_RANGE)
    if offset < HISTORY_BITS:
        raise BenchError(f"only {offset} sent bits precede the window")
    if not lane.is_prbs7(stream[offset - 7:offset + len(received)]):
        raise BenchError("the window holds bits that are not PRBS7")
    return offset, errors


# Runs

def centre(settings, profile, tx, code, folder):
    """Eye centre at the rx_ctle outputs, in seconds after the window start, from a run with the samplers in reset."""
    start, stop = window(CENTRE_PERIODS)
    bits, _ = sent_bits(bits_to_send(stop + 2 * UI))
    deck, waves = front_deck(settings, profile, tx, code, bits, stop + 2 * UI)
    benchlib.run_ngspice(deck, folder, "front")
    t, columns = measure.read_wrdata(folder / "front.txt", waves)
    found = measure.eye(t, columns["v(outp)"] - columns["v(outn)"], UI, start, stop)
    if found.width_ui <= 0:
        raise BenchError(f"{profile}: the eye at the rx_ctle outputs is closed, no centre to place the phases on")
    say(f"rx_front: {profile} eye at the rx_ctle outputs {found.height_mv:.1f} mV, {found.width_ui:.3f} UI, "
        f"centre {found.phase * 1e12:.1f} ps into the UI")
    return found.phase


def sample(settings, profile, tx, code, phase, folder):
    """Run with the samplers at the eye centre and measure bits, eyes and energy."""
    vdd = settings["vdd"]
    start, stop = window(COMPARED_PERIODS)
    first = start + phase
    count = COMPARED_PERIODS * prbs.PRBS7_PERIOD
    end = first + (count - 1) * UI + READ_DELAY + UI
    stream, stream_times = sent_bits(bits_to_send(end))
    deck, waves = front_deck(settings, profile, tx, code, stream, end, first)
    benchlib.run_ngspice(deck, folder, "front")
    t, columns = measure.read_wrdata(folder / "front.txt", waves)

    received, received_times = decisions(t, columns, vdd, first, count)
    offset, errors = compare_sent(received, received_times, stream, stream_times)
    say(f"rx_front: {profile} bits sent {(received_times[0] - stream_times[offset]) * 1e9:.2f} ns "
        f"before the samplers take them, {errors} errors in {count}")

    inputs = measure.eye(t, columns["v(outp)"] - columns["v(outn)"], UI, start, stop)
    pads = measure.eye(t, columns["v(rxp)"] - columns["v(rxn)"], UI, start, stop)
    ctle = measure.energy_pj_per_bit(t, columns["i(vdd_ctle)"], vdd, start, stop, 1 / UI)
    samplers = measure.energy_pj_per_bit(t, columns["i(vdd_samp)"], vdd, start, stop, 1 / UI)
    common = 0.5 * (columns["v(outp)"] + columns["v(outn)"])
    inside = (t >= start) & (t <= stop)
    return {"errors": errors, "bits": count, "inputs": inputs, "pads": pads, "energy_ctle": ctle,
            "energy_samp": samplers, "output_common_mv": 1e3 * float(np.mean(common[inside]))}


def run_profile(settings, profile, folder):
    """Every figure of one channel."""
    folder = pathlib.Path(folder)
    tx = transmitter(settings, profile, folder / "tx")
    say(f"rx_front: {profile} EMF taps {tx['main'] * 1e3:.1f} and {tx['post'] * 1e3:.1f} mV, common mode "
        f"{tx['common'] * 1e3:.1f} mV, edge {tx['emf_edge'] * 1e12:.1f} ps")
    code, ohms = term_code(settings, tx["common"], folder / "term")
    say(f"rx_front: {profile} rx_term code {code}, {ohms:.2f} ohm a side")
    phase = centre(settings, profile, tx, code, folder / "centre")
    result = sample(settings, profile, tx, code, phase, folder / "sample")
    result.update({"tx": tx, "code": code, "ohms": ohms, "phase": phase})
    return result


def report(profile, result):
    tx = result["tx"]
    figure(f"cal_status_{profile}", tx["status"])
    figure(f"pu_code_{profile}", tx["codes"][0])
    figure(f"pd_code_{profile}", tx["codes"][1])
    figure(f"pad_common_mode_{profile}_mv", 1e3 * tx["common"])
    figure(f"term_code_{profile}", result["code"])
    figure(f"term_ohm_{profile}", result["ohms"])
    figure(f"phase_{profile}_ps", 1e12 * result["phase"])
    figure(f"pad_eye_height_{profile}_mv", result["pads"].height_mv)
    figure(f"pad_eye_width_{profile}_ui", result["pads"].width_ui)
    figure(f"eye_height_{profile}_mv", result["inputs"].height_mv)
    figure(f"eye_width_{profile}_ui", result["inputs"].width_ui)
    figure(f"output_common_mode_{profile}_mv", result["output_common_mv"])
    figure(f"energy_ctle_{profile}_pj", result["energy_ctle"])
    figure(f"energy_samp_{profile}_pj", result["energy_samp"])
    figure(f"energy_{profile}_pj", result["energy_ctle"] + result["energy_samp"])
    figure(f"bit_errors_{profile}", result["errors"])
    figure(f"compared_bits_{profile}", result["bits"])


def main():
    try:
        settings = benchlib.environment()
        for profile in ("long", "short"):
            spent = benchlib.cpu_minutes()
            result = run_profile(settings, profile, settings["dir"] / profile)
            report(profile, result)
            say(f"rx_front: {profile} channel took {benchlib.cpu_minutes() - spent:.2f} CPU minutes")
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, measure.LockError, eye.ModelError, RuntimeError, OSError,
            ValueError) as error:
        print(f"rx_front: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
