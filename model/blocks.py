"""Block simulations for the model"""

import concurrent.futures
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.signal import lsim

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT / "bench") not in sys.path:
    sys.path.insert(0, str(ROOT / "bench"))

import benchlib  # noqa: E402
from benchlib import UI, BenchError, say  # noqa: E402
from model import measure, prbs  # noqa: E402
from model.channel import RX_PAD_F, TX_PAD_F  # noqa: E402
from model.eye import raised_cosine  # noqa: E402

MAIN_BITS = 6
POST_BITS = 5
GROUPS = ([f"mup{i}" for i in range(MAIN_BITS)] + [f"pup{i}" for i in range(POST_BITS)]
          + [f"mdn{i}" for i in range(MAIN_BITS)] + [f"pdn{i}" for i in range(POST_BITS)])
TERMINATION = 100.0
DRIVER_ROUTE_F = 20e-15

# Edge bench time line
EDGE_RISE = 1.0e-9
EDGE_FALL = 2.5e-9
EDGE_STOP = 4.0e-9
INPUT_EDGE = 40e-12

# Serialiser bench: 0x55AA has a rising and a falling edge in each of the four windows
JITTER_WORD = 0x55AA
JITTER_SETTLE = 5e-9
JITTER_WORDS = 1
# A word of 0x55AA has 14 edges, so the deck runs 6 UI past it to hold at
# least 16 edges after the settle at any path delay.
JITTER_TAIL = 6

# Run-length bench: one PRBS7 period holds runs of 1 to 7 equal bits
RUN_SETTLE = 5e-9
RUN_TAIL = 10
RUN_SPLIT = 64
RUN_HISTORY = 16
RUN_CLASSES = 7

# A window's select sees the bit it carried one word (4 UI) earlier
WORD_UI = 4

# Transient step limit at 2.4 Gb/s, widened in proportion at the slower rates
STEP_LIMIT = 10e-12


def step_limit(ui=UI):
    """Largest transient step at the rate of ui."""
    if not ui >= UI * (1 - 1e-9):
        raise BenchError(f"unit interval {ui!r} s is shorter than the lane's {UI:.4e} s")
    return STEP_LIMIT * ui / UI


@dataclass
class Levels:
    """Differential DC levels of one code pair and k at the termination."""

    k: int
    transition: float
    repeated: float
    vs: float
    pullup_ohm: float
    pulldown_ohm: float


def deemph_split(pu, pd, k):
    """Main and post legs as tx_deemph splits them."""
    post_pu = (2 * k * pu + 45) // 90
    post_pd = (2 * k * pd + 45) // 90
    return {"mup": pu - post_pu, "pup": post_pu, "mdn": pd - post_pd, "pdn": post_pd}


def code_bits(split):
    """Logic level of each code input for one split."""
    levels = {}
    for name, width in (("mup", MAIN_BITS), ("pup", POST_BITS), ("mdn", MAIN_BITS), ("pdn", POST_BITS)):
        value = split[name]
        if not 0 <= value < 1 << width:
            raise BenchError(f"{name} = {value} does not fit in {width} bits")
        for bit in range(width):
            levels[f"{name}{bit}"] = value >> bit & 1
    return levels


def _rail(level, vdd):
    return f"{vdd:.6g}" if level else "0"


def _deck_head(settings, title):
    deck = [f"{title}, {settings['corner']}"]
    deck += benchlib.includes(settings, "bench/pads.sp")
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    return deck


def _regulator(code):
    deck = benchlib.vref_source()
    deck += benchlib.regulator_levels(code)
    deck += ["v_bleed bleed_src 0 0", "r_bleed bleed_src bleed 200",
             f"xvreg vdd 0 vref {benchlib.REGULATOR_NODES} bleed vs tx_vreg"]
    return deck


def _code_inputs(codes, vdd):
    """Leg codes and hs_en through their source resistances."""
    deck = ["* leg codes through 1 kohm, hs_en through 200 ohm"]
    for name, level in code_bits(codes).items():
        deck += [f"v_code_{name} code_{name}_src 0 {_rail(level, vdd)}",
                 f"r_code_{name} code_{name}_src {name} 1k"]
    deck += ["v_hs_en hs_en_src 0 {vdd}", "r_hs_en hs_en_src hs_en 200"]
    return deck


PHASES = ("ck0", "ck90", "ck180", "ck270", "ckb0", "ckb90", "ckb180", "ckb270")
PHASE_ROUTE_F = 20e-15


def clock_buffer():
    """The drawn tx_clkbuf with its 100 um routes to tx_mux41 on every phase."""
    deck = [f"xclkbuf vdd 0 ck0_in ck90_in ck180_in ck270_in {' '.join(PHASES)} ckdiv tx_clkbuf",
            "* routes from tx_clkbuf to tx_mux41"]
    deck += [f"c_route_{net} {net} 0 {PHASE_ROUTE_F:g}" for net in PHASES]
    return deck


# Lane loads around each tx_drv: the gate routes from the pre-driver (20 um
# plus 4 um per leg, 0.2 fF/um), the pad route, and the wiring resistances
# that the drawn driver's layout script prints
GATE_ROUTE_F = {name: (20 + 4 * 2 ** int(name[-1])) * 0.2e-15 for name in GROUPS}
WIRING_OHM = {"vs": 0.137, "vss": 0.137, "pad": 0.273}


def driver(prefix, gates, pad, vs="vs", vss="0", routes=True):
    """One tx_drv as tx_lane places it, gates in GROUPS order; routes=False for static gate nodes."""
    if len(gates) != len(GROUPS):
        raise BenchError(f"tx_drv takes {len(GROUPS)} gates, not {len(gates)}")
    inner = {net: f"{net}_drv{prefix}" for net in ("vs", "vss", "pad")}
    deck = [f"xdrv{prefix} {inner['vs']} {inner['vss']} {' '.join(gates)} {inner['pad']} tx_drv",
            f"r_wire_vs{prefix} {vs} {inner['vs']} {WIRING_OHM['vs']:g}",
            f"r_wire_vss{prefix} {inner['vss']} {vss} {WIRING_OHM['vss']:g}",
            f"r_wire_pad{prefix} {inner['pad']} {pad} {WIRING_OHM['pad']:g}",
            f"c_route_pad{prefix} {pad} 0 {DRIVER_ROUTE_F:g}"]
    if routes:
        deck += [f"c_route_{gate} {gate} 0 {GATE_ROUTE_F[name]:g}" for name, gate in zip(GROUPS, gates)]
    return deck


def _side(prefix, data):
    """One side's pre-driver and driver, data inputs in the order dm dmb dp dpb."""
    gates = [f"g{name}{prefix}" for name in GROUPS]
    return [f"xpredrv{prefix} vdd 0 {data} hs_en 0 {' '.join(GROUPS)} {' '.join(gates)} tx_predrv"] + driver(
        prefix, gates, f"out{prefix}")


def sweep_stop(count):
    """Last state index of a .dc sweep over count states, at least 1 so that the sweep has two points."""
    return max(count - 1, 1)


def read_sweep(path, names, count):
    """Read a .dc sweep over the state index from 0 to sweep_stop(count), failing on any other sweep.

    The columns hold the first count states.
    """
    sweep, columns = measure.read_wrdata(path, names)
    points = sweep_stop(count) + 1
    if len(sweep) != points or not np.allclose(sweep, np.arange(points)):
        raise BenchError(f"{path}: the sweep holds {len(sweep)} points, not the {points} of {count} states")
    return {name: values[:count] for name, values in columns.items()}


# DC levels

def _stepped(levels, vdd):
    """B-source text that holds each level over one integer value of v(state)."""
    points = []
    for index, level in enumerate(levels):
        value = f"{vdd * level:.6g}"
        points += [f"{index - 0.45:g}", value, f"{index + 0.45:g}", value]
    return "pwl(v(state), " + ", ".join(points) + ")"


def levels_deck(settings, states, vs_by_swing, noise_index=None):
    """Both sides with their pre-drivers and the termination, swept over states.

    Each state is (swing, split, previous bit), with a one as the current bit.
    The inputs follow a stepped state source, so that one .dc sweep visits
    every state and starts each from the last, where an .op a state costs
    gmin stepping every time. The .noise run holds state noise_index, and
    without it the deck runs no .noise.
    """
    vdd = settings["vdd"]
    inputs = {"dm": [1] * len(states), "dmb": [0] * len(states),
              "dp": [previous for _, _, previous in states],
              "dpb": [1 - previous for _, _, previous in states]}
    for name in GROUPS:
        inputs[name] = [code_bits(split)[name] for _, split, _ in states]

    deck = [f"Tahven driver levels, {settings['corner']}"]
    deck += benchlib.includes(settings, "bench/pads.sp")
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    deck += benchlib.vref_source()
    deck += ["", "* state index and the bench levels it selects", "vstate state 0 0"]
    for name, levels in inputs.items():
        ohms = "1k" if name in GROUPS else "200"
        deck += [f"b_{name} {name}_src 0 v = {_stepped(levels, vdd)}", f"r_{name} {name}_src {name} {ohms}"]
    deck += ["v_hs_en hs_en_src 0 {vdd}", "r_hs_en hs_en_src hs_en 200"]

    # Hold Vs at the regulator's loaded level, which the decap holds over many bits
    vs_levels = [vs_by_swing[swing] for swing, _, _ in states]
    deck += ["* Vs at the regulator's level for each state's swing code, through 1 ohm",
             f"b_vs vs_src 0 v = {_stepped(vs_levels, 1.0)}", "r_vs vs_src vs 1"]
    deck += ["", "* both sides, side n with its data swapped"]
    deck += _side("p", "dm dmb dp dpb") + _side("n", "dmb dm dpb dp")
    deck += ["", "* pads and termination", "xpadp outp tx_pad", "xpadn outn tx_pad",
             "xrx outp outn rx_bench"]
    control = [f"dc vstate 0 {sweep_stop(len(states))} 1", "wrdata levels.txt v(vs) v(outp) v(outn)"]
    if noise_index is not None:
        deck += ["", "* noise input, no part of the circuit", "vnoise_in noise_in 0 dc 0 ac 1",
                 "rnoise_in noise_in 0 1k"]
        control += [f"alter vstate = {noise_index}", "noise v(outp,outn) vnoise_in dec 20 1e6 2e10",
                    "echo \"noise_total = $&onoise_total\""]
    deck += ["", "* KLU gives wrong .noise results, so the sparse solver is used", ".options sparse",
             ".control", "set wr_singlescale"] + control + [".endc", ".end"]
    return deck


def driver_levels(settings, codes_by_swing, vs_by_swing, folder, ks=None, noise=True):
    """Differential levels of each swing code at its k values, and the pad noise at code 27 and k = 0.

    By default code 27 takes every k and any other code k = 0. Without noise
    the deck runs no .noise and the noise returned is None.
    """
    folder = pathlib.Path(folder)
    ks = ks or {swing: range(16) if swing == 27 else [0] for swing in codes_by_swing}
    states, keys = [], []
    for swing, (pu, pd) in codes_by_swing.items():
        for k in ks[swing]:
            split = deemph_split(pu, pd, k)
            for previous in (0, 1):
                state = (swing, split, previous)
                if state not in states:
                    states.append(state)
                keys.append(((swing, k, previous), states.index(state)))
    noise_index = states.index((27, deemph_split(*codes_by_swing[27], 0), 0)) if noise else None
    log = benchlib.run_ngspice(levels_deck(settings, states, vs_by_swing, noise_index), folder, "levels")
    found = None
    if noise:
        found = benchlib.measures(log, ["noise_total"])["noise_total"]
        if not 0 < found < 0.01:
            raise BenchError(f"pad noise {found:g} V rms is not credible")
    columns = read_sweep(folder / "levels.txt", ["v(vs)", "v(outp)", "v(outn)"], len(states))

    # Pair the transition (previous zero) and repeated (previous one) states
    raw = {key: tuple(columns[name][index] for name in ("v(vs)", "v(outp)", "v(outn)")) for key, index in keys}
    result = {}
    for (swing, k, previous), _ in keys:
        if previous:
            continue
        vs, vp, vn = raw[(swing, k, 0)]
        _, rp, rn = raw[(swing, k, 1)]
        current = (vp - vn) / TERMINATION
        if current <= 0 or rp - rn <= 0:
            raise BenchError(f"swing code {swing}, k = {k}: levels {vp - vn:.4f} and {rp - rn:.4f} V")
        result.setdefault(swing, {})[k] = Levels(k, vp - vn, rp - rn, vs, (vs - vp) / current, vn / current)
    return result, found


# Regulator

REGULATOR_LOADS = (200.0, 106.0)


def regulator_deck(settings, codes, noise_code, loads=REGULATOR_LOADS):
    """tx_vreg at each code under each load, by default as the driver loads it on a transition bit and on a repeated bit at k = 15.

    Without noise_code the deck runs no .noise.
    """
    vdd = settings["vdd"]
    deck = [f"Tahven regulator levels, {settings['corner']}"]
    deck += benchlib.includes(settings)
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    deck += benchlib.vref_source()
    deck += ["", "* code index and the code it selects", "vstate state 0 0"]
    for bit in range(5):
        levels = [code >> bit & 1 for code in codes]
        deck += [f"b_reg_c{bit} reg_c{bit}_src 0 v = {_stepped(levels, vdd)}",
                 f"r_reg_c{bit} reg_c{bit}_src reg_c{bit} 200"]
    deck += ["v_reg_en reg_en_src 0 {vdd}", "r_reg_en reg_en_src reg_en 200",
             "v_bleed bleed_src 0 0", "r_bleed bleed_src bleed 200",
             f"xvreg vdd 0 vref {benchlib.REGULATOR_NODES} bleed vs tx_vreg",
             f"r_load vs 0 {loads[0]:g}"]
    if noise_code is not None:
        deck += ["* noise input, no part of the circuit", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
    deck += ["", "* KLU gives wrong .noise results, so the sparse solver is used", ".options sparse",
             ".control", "set wr_singlescale"]
    for index, load in enumerate(loads):
        deck += [f"alter r_load = {load:g}", f"dc vstate 0 {sweep_stop(len(codes))} 1",
                 f"wrdata regulator{index}.txt v(vs)"]
    if noise_code is not None:
        deck += [f"alter r_load = {loads[0]:g}", f"alter vstate = {codes.index(noise_code)}",
                 "noise v(vs) vnoise_in dec 20 1e6 2e10", "echo \"vs_noise = $&onoise_total\""]
    deck += [".endc", ".end"]
    return deck


def regulator_levels(settings, codes, folder, noise_code=27, loads=REGULATOR_LOADS):
    """Vs at each code under each load, {code: {load: Vs}}, and the rms noise on Vs at noise_code.

    Without noise_code the noise returned is None.
    """
    folder = pathlib.Path(folder)
    log = benchlib.run_ngspice(regulator_deck(settings, codes, noise_code, loads), folder, "regulator")
    noise = None
    if noise_code is not None:
        noise = benchlib.measures(log, ["vs_noise"])["vs_noise"]
        if not 0 < noise < 0.01:
            raise BenchError(f"Vs noise {noise:g} V rms is not credible")
    result = {code: {} for code in codes}
    for index, load in enumerate(loads):
        columns = read_sweep(folder / f"regulator{index}.txt", ["v(vs)"], len(codes))
        for code, vs in zip(codes, columns["v(vs)"]):
            result[code][load] = float(vs)
    return result, noise


# Leg resistance against code

def resistance_deck(settings, vs_values):
    """One tx_drv with every main PU leg on and one with every main PD leg on, pad swept."""
    vdd = settings["vdd"]
    deck = _deck_head(settings, "Tahven leg resistance")
    on = {name: name.startswith(("mup", "mdn")) for name in GROUPS}
    pullup = " ".join(("gon" if on[name] and name.startswith("mup") else "0") for name in GROUPS)
    pulldown = " ".join(("gon" if on[name] and name.startswith("mdn") else "0") for name in GROUPS)
    deck += [f"vgon gon 0 {vdd:.6g}", f"vsupply vs 0 {vs_values[0]:.6g}", "vpad pad 0 0",
             "vmpu pad padu 0", "vmpd pad padd 0",
             f"xpu vs 0 {pullup} padu tx_drv", f"xpd vs 0 {pulldown} padd tx_drv", "",
             "* write no header, because ngspice names the sweep column v-sweep",
             ".control", "set wr_singlescale"]
    for index, vs in enumerate(vs_values):
        deck += [f"alter vsupply = {vs:.6g}", f"dc vpad 0 {vs:.6g} {vs / 200:.6g}",
                 f"wrdata legs{index}.txt i(vmpu) i(vmpd)"]
    deck += [".endc", ".end"]
    return deck


def leg_resistance(settings, vs_by_swing, folder):
    """Per-leg current against pad voltage at each swing code's Vs."""
    swings = sorted(vs_by_swing)
    folder = pathlib.Path(folder)
    benchlib.run_ngspice(resistance_deck(settings, [vs_by_swing[s] for s in swings]), folder, "legs")
    legs = (1 << MAIN_BITS) - 1
    curves = {}
    for index, swing in enumerate(swings):
        pad, columns = measure.read_wrdata(folder / f"legs{index}.txt", ["i(vmpu)", "i(vmpd)"])
        curves[swing] = LegCurves(vs_by_swing[swing], pad, -columns["i(vmpu)"] / legs,
                                  columns["i(vmpd)"] / legs)
    return curves


@dataclass
class LegCurves:
    """Current of one leg against pad voltage, into the pad for a PU and out of it for a PD."""

    vs: float
    pad: np.ndarray
    pullup: np.ndarray
    pulldown: np.ndarray

    def pullup_ohm(self, legs, pad):
        current = np.interp(pad, self.pad, self.pullup) * legs
        if current <= 0:
            raise BenchError(f"PU carries no current at {pad:.4f} V")
        return (self.vs - pad) / current

    def pulldown_ohm(self, legs, pad):
        current = np.interp(pad, self.pad, self.pulldown) * legs
        if current <= 0:
            raise BenchError(f"PD carries no current at {pad:.4f} V")
        return pad / current


# Pad edge

def edge_deck(settings, swing, codes):
    """Side p steps up and down into the pads and termination, side n holds a zero."""
    vdd = settings["vdd"]
    deck = _deck_head(settings, "Tahven pad edge")
    deck += _regulator(swing)
    deck += _code_inputs(codes, vdd)

    # Send one long one, post input a UI behind
    deck += ["* data with 40 ps edges behind 200 ohm"]
    for name, delay, high in (("dm", 0.0, 1), ("dmb", 0.0, 0), ("dp", UI, 1), ("dpb", UI, 0)):
        low_level, high_level = ("0", f"{vdd:.6g}") if high else (f"{vdd:.6g}", "0")
        rise, fall = EDGE_RISE + delay, EDGE_FALL + delay
        deck += [f"v_{name} {name}_src 0 pwl(0 {low_level} {rise:.6e} {low_level} "
                 f"{rise + INPUT_EDGE:.6e} {high_level} {fall:.6e} {high_level} "
                 f"{fall + INPUT_EDGE:.6e} {low_level})",
                 f"r_{name} {name}_src {name} 200"]
    deck += _side("p", "dm dmb dp dpb")

    # Hold side n at a zero from static gates
    levels = code_bits(codes)
    gates = [("gon" if name.startswith("mdn") and levels[name] else "0") for name in GROUPS]
    deck += ["* side n holds a zero", f"vgon gon 0 {vdd:.6g}"] + driver("n", gates, "outn", routes=False)
    deck += ["", "* pads and termination", "xpadp outp tx_pad", "xpadn outn tx_pad",
             "xrx outp outn rx_bench", "",
             ".control", "set wr_vecnames", "set wr_singlescale", "save v(outp) v(outn) v(vs)",
             f"tran 1p {EDGE_STOP:.4e} 0 5p", "wrdata edge.txt v(outp) v(outn) v(vs)", ".endc", ".end"]
    return deck


def _crossing(t, v, level, start, rising):
    """First crossing of level after start, interpolated."""
    index = np.searchsorted(t, start)
    above = v[index:] > level
    found = np.nonzero(above if rising else ~above)[0]
    if len(found) == 0 or found[0] == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4f} V after {start:.3e} s")
    k = index + found[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def edge_times(t, v, start, stop, rising):
    """20 to 80 % and 50 % times of one step of v between start and stop."""
    before = v[max(np.searchsorted(t, start) - 1, 0)]
    after = v[max(np.searchsorted(t, stop) - 1, 0)]
    swing = after - before
    if (swing > 0) != rising or abs(swing) < 1e-3:
        raise BenchError(f"step from {before:.4f} to {after:.4f} V is not a {'rise' if rising else 'fall'}")
    marks = [_crossing(t, v, before + fraction * swing, start, rising) for fraction in (0.2, 0.5, 0.8)]
    return marks[2] - marks[0], marks[1]


def pad_network(r_source):
    """State space from side p's EMF to v(outp) with side n's EMF held, per side R and lumped loads."""
    c_tx = TX_PAD_F + DRIVER_ROUTE_F
    c = c_tx + RX_PAD_F
    g_s, g_t = 1 / r_source, 1 / TERMINATION
    a = np.array([[-(g_s + g_t) / c, g_t / c], [g_t / c, -(g_s + g_t) / c]])
    b = np.array([[g_s / c], [0.0]])
    return a, b, np.array([[1.0, 0.0]]), np.array([[0.0]])


def fit_emf_edge(rise_20_80, r_source):
    """EMF edge duration whose step through the pad network rises 20 to 80 % in rise_20_80."""
    system = pad_network(r_source)
    t = np.arange(0, 1.5e-9, 0.25e-12)

    def rise_of(duration):
        _, v, _ = lsim(system, raised_cosine(t, duration), t)
        return edge_times(t, v, 0.0, t[-1], True)[0] - rise_20_80

    floor = rise_of(1e-13) + rise_20_80
    if rise_20_80 <= floor:
        raise BenchError(f"pad edge {rise_20_80 * 1e12:.1f} ps is faster than the pads alone ({floor * 1e12:.1f} ps)")
    return brentq(rise_of, 1e-13, 1e-9, xtol=1e-14)


def pad_edges(settings, swing, codes, r_source, folder):
    """Pad edges of one side and the EMF edge that reproduces them."""
    folder = pathlib.Path(folder)
    benchlib.run_ngspice(edge_deck(settings, swing, deemph_split(*codes, 0)), folder, "edge")
    t, columns = measure.read_wrdata(folder / "edge.txt", ["v(outp)", "v(outn)", "v(vs)"])
    rise, _ = edge_times(t, columns["v(outp)"], EDGE_RISE, EDGE_FALL, True)
    fall, _ = edge_times(t, columns["v(outp)"], EDGE_FALL, EDGE_STOP, False)
    emf = fit_emf_edge(0.5 * (rise + fall), r_source)
    return {"rise": rise, "fall": fall, "emf_edge": emf}


# Serialiser timing

def jitter_settle(ui=UI):
    """Settle of the mux deck, as many UI at every rate."""
    return JITTER_SETTLE * (ui / UI)


def jitter_deck(settings, codes, ui=UI):
    """tx_mux41 from tx_clkbuf's phases with 0x55AA repeated, the pre-drivers as its load."""
    bits = [JITTER_WORD >> index & 1 for index in range(16)]
    stop = jitter_settle(ui) + JITTER_WORDS * 16 * ui + JITTER_TAIL * ui
    return serialiser_deck(settings, codes, bits, stop, "mux", ui)


def serialiser_deck(settings, codes, bits, stop, name, ui=UI):
    """tx_mux41 from tx_clkbuf's phases with bits repeated, the pre-drivers as its load.

    The phases run at the rate of ui, and the step limit follows the UI.
    """
    vdd = settings["vdd"]
    deck = [f"Tahven serialiser timing, {settings['corner']}"]
    deck += benchlib.includes(settings)
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    deck += benchlib.phase_sources(ui=ui)
    deck += clock_buffer()
    deck += ["* divider held in reset, as the lane's load on its clock",
             "v_rst rst_src 0 {vdd}", "r_rst rst_src rst 200",
             "xclkdiv vdd 0 ckdiv rst ck300 ck300b sclk wclk tx_clkdiv"]

    # Switch each q a little after the ck180 bench edge, as tx_ser84 does
    period = 4 * ui
    first = 0.5e-9 + 2 * ui + 25e-12 + 100e-12
    cycles = int(math.ceil(stop / period)) + 1
    deck += ["* serialiser inputs, 40 ps edges behind 200 ohm"]
    for lane in range(4):
        points = [(0.0, 0)]
        for cycle in range(cycles):
            bit = bits[(4 * cycle + lane) % len(bits)]
            if bit != points[-1][1]:
                start = first + cycle * period
                points += [(start, points[-1][1]), (start + 40e-12, bit)]
        text = " ".join(f"{time:.6e} {_rail(level, vdd)}" for time, level in points)
        deck += [f"v_q{lane} q{lane}_src 0 pwl({text})", f"r_q{lane} q{lane}_src q{lane} 200",
                 f"c_q{lane} q{lane} 0 20f"]
    deck += ["xmux41 vdd 0 q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckb0 ckb90 ckb180 ckb270 dm dmb dp dpb tx_mux41",
             "* routes to the pre-drivers, 100 um each, as in the lane"]
    deck += [f"c_route_{net} {net} 0 20f" for net in ("dm", "dmb", "dp", "dpb")]

    # Load with both pre-drivers, as in the lane
    deck += _code_inputs(codes, vdd)
    for prefix, data in (("p", "dm dmb dp dpb"), ("n", "dmb dm dpb dp")):
        gates = " ".join(f"g{name}{prefix}" for name in GROUPS)
        deck.append(f"xpredrv{prefix} vdd 0 {data} hs_en 0 {' '.join(GROUPS)} {gates} tx_predrv")
    deck += ["", ".control", "set wr_vecnames", "set wr_singlescale", "save v(dm) v(dmb) v(dp) v(dpb)",
             f"tran 2p {stop:.4e} 0 {step_limit(ui) * 1e12:.4g}p", f"wrdata {name}.txt v(dm) v(dmb) v(dp) v(dpb)",
             ".endc", ".end"]
    return deck


def crossings(t, v, level):
    """Every crossing of level, interpolated, with its direction."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, above[index + 1]


def anchor_window(word=JITTER_WORD):
    """Window of the edge that follows a boundary without an edge in the repeated word."""
    bits = [word >> index & 1 for index in range(16)]
    after_gap = {index % 4 for index in range(16)
                 if bits[index] != bits[index - 1] and bits[index - 1] == bits[index - 2]}
    if len(after_gap) != 1:
        raise BenchError(f"word {word:#06x} does not mark one window after its gaps")
    return after_gap.pop()


def edge_offsets(t, columns, vdd, start, ui=UI):
    """Timing error of the differential edges, by window and direction.

    Each edge of the driver follows dm on side p and dmb on side n, so the
    differential edge sits at the mean of the two crossings. Offsets are taken
    on the UI grid with their mean removed, and the edge after each gap of
    2 UI names its window, as anchor_window finds it in the word.
    """
    dm_times, dm_rising = crossings(t, columns["v(dm)"], vdd / 2)
    dmb_times, _ = crossings(t, columns["v(dmb)"], vdd / 2)
    keep = dm_times > start
    dm_times, dm_rising = dm_times[keep], dm_rising[keep]
    if len(dm_times) < 16:
        raise BenchError(f"dm crossed {len(dm_times)} times after {start:.3e} s, at least 16 are needed")
    pairs = []
    for time, rising in zip(dm_times, dm_rising):
        partner = dmb_times[np.argmin(np.abs(dmb_times - time))]
        if abs(partner - time) > 0.3 * ui:
            raise BenchError(f"dm crosses at {time:.4e} s with no dmb crossing near it")
        pairs.append((0.5 * (time + partner), rising, time))

    # Name the windows from the first edge after a gap
    gaps = [index for index in range(1, len(pairs)) if pairs[index][0] - pairs[index - 1][0] > 1.5 * ui]
    if not gaps:
        raise BenchError("dm shows no gap of 2 UI to name the windows by")
    anchor = pairs[gaps[0]][0]
    window = anchor_window()

    # Place every edge on the UI grid of the anchor
    groups, raw = {}, []
    for centre, rising, time in pairs:
        position = (centre - anchor) / ui
        slot = int(round(position))
        groups.setdefault(((window + slot) % 4, bool(rising)), []).append((position - slot) * ui)
        raw.append(((time - pairs[0][2]) / ui + 0.5) % 1.0 - 0.5)
    if len(groups) != 8:
        raise BenchError(f"edges fell in {len(groups)} of the 8 window and direction groups")
    means = {key: float(np.mean(values)) for key, values in groups.items()}
    centre = np.mean(list(means.values()))
    return {key: value - centre for key, value in sorted(means.items())}, float(np.ptp(raw))


def serialiser_jitter(settings, codes, folder, ui=UI):
    """Deterministic jitter of the serialiser: edge offsets by window and direction, and dm's own peak to peak.

    The phases run at the rate of ui.
    """
    folder = pathlib.Path(folder)
    benchlib.run_ngspice(jitter_deck(settings, codes, ui), folder, "mux")
    names = ["v(dm)", "v(dmb)", "v(dp)", "v(dpb)"]
    t, columns = measure.read_wrdata(folder / "mux.txt", names)
    offsets, dm_pp = edge_offsets(t, columns, settings["vdd"], jitter_settle(ui), ui)
    return {"offsets": offsets, "dm_pp_ui": dm_pp}


# Edge timing against run length and the word before

def run_lengths(bits):
    """Length of the run of equal bits that ends just before each bit, cyclic."""
    count = len(bits)
    lengths = []
    for index in range(count):
        length = 1
        while length < count and bits[(index - 1 - length) % count] == bits[(index - 1) % count]:
            length += 1
        lengths.append(length)
    return np.array(lengths)


def run_weights(classes=RUN_CLASSES):
    """Odds that a random edge follows a run of 1, 2, ... bits, the last class holding every longer run."""
    weights = 0.5 ** np.arange(1, classes + 1)
    weights[-1] *= 2
    return weights


def word_changes(bits):
    """True where a bit differs from the bit one word (4 UI) earlier, cyclic."""
    bits = np.asarray(bits, dtype=int)
    return bits != np.roll(bits, WORD_UI)


def change_odds(length):
    """Odds that an edge after a run of length bits differs from the bit one word earlier, in random data.

    A run of 4 or more holds that bit, which the edge leaves. A run of 3 is
    opened by a copy of the edge's own bit one word earlier. After a run of 1
    or 2 the earlier bit is free.
    """
    if length >= WORD_UI:
        return 1.0
    if length == WORD_UI - 1:
        return 0.0
    return 0.5


def timing_odds(classes=RUN_CLASSES):
    """Run class, change of the word bit and their joint odds for a random edge, the null pairs left out."""
    pairs = []
    for length, weight in enumerate(run_weights(classes), start=1):
        changed = change_odds(length)
        pairs += [(length, True, weight * changed), (length, False, weight * (1 - changed))]
    return [pair for pair in pairs if pair[2] > 0]


def fit_serialiser_timing(times, rising, starts, bits, classes=RUN_CLASSES, ui=UI):
    """Window, run-length and word-change terms of the serialiser's edge delay, fitted together.

    times are differential crossings and starts the index in bits of the bit
    each one begins, the pattern repeating. Every edge is t0 + n UI plus a
    term for its window and direction, one for the run before it and one
    when its bit differs from the bit one word earlier. Runs of 3 or more
    fix that change, so the word term is set by the edges after runs of 1
    and 2, and the least-squares fit holds all terms at once. The run terms
    are weighted to a mean of 0 over random data, and the window terms are
    returned with their mean removed.
    """
    times = np.asarray(times, dtype=float)
    starts = np.asarray(starts, dtype=int)
    rising = np.asarray(rising, dtype=bool)
    if not (len(times) == len(starts) == len(rising)) or len(times) == 0 or not np.all(np.isfinite(times)):
        raise BenchError("edge times, directions and bits must be equal, finite and not empty")
    lengths = np.minimum(run_lengths(bits)[starts % len(bits)], classes)
    changed = word_changes(bits)[starts % len(bits)]
    present = set(lengths.tolist())
    if present != set(range(1, classes + 1)):
        raise BenchError(f"the edges follow runs of {sorted(present)} bits, every run from 1 to {classes} is needed")
    keys = [(window, up) for window in range(WORD_UI) for up in (False, True)]
    found = {(int(start % WORD_UI), bool(up)) for start, up in zip(starts, rising)}
    if found != set(keys):
        raise BenchError(f"edges fell in {len(found)} of the 8 window and direction groups")

    # Solve time - n UI for every term at once
    columns = len(keys) + classes + 1
    matrix = np.zeros((len(times) + 1, columns))
    for row, (start, up, length, change) in enumerate(zip(starts, rising, lengths, changed)):
        matrix[row, keys.index((int(start % WORD_UI), bool(up)))] = 1.0
        matrix[row, len(keys) + length - 1] = 1.0
        matrix[row, -1] = float(change)
    matrix[-1, len(keys):-1] = run_weights(classes)
    if np.linalg.matrix_rank(matrix) < columns:
        raise BenchError("the edges cannot tell the word-change term from the run and window terms")
    target = np.append(times - starts * ui, 0.0)
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target[:-1] - matrix[:-1] @ solution
    windows = solution[:len(keys)]
    return {"offsets": {key: float(value - windows.mean()) for key, value in zip(keys, windows)},
            "runs": solution[len(keys):-1], "memory": float(solution[-1]),
            "rms": float(np.sqrt(np.mean(residual ** 2)))}


def word_offsets(timing, word=JITTER_WORD, classes=RUN_CLASSES):
    """Window offsets that the mux deck would show for word repeated, from the fitted terms.

    Each window and direction is the mean of its edges, and the mean of the
    eight is removed, as edge_offsets takes them.
    """
    bits = [word >> index & 1 for index in range(16)]
    lengths = np.minimum(run_lengths(bits), classes)
    changed = word_changes(bits)
    groups = {}
    for index, bit in enumerate(bits):
        if bit == bits[index - 1]:
            continue
        delay = (timing["offsets"][(index % WORD_UI, bool(bit))] + timing["runs"][lengths[index] - 1]
                 + timing["memory"] * changed[index])
        groups.setdefault((index % WORD_UI, bool(bit)), []).append(delay)
    if len(groups) != 2 * WORD_UI:
        raise BenchError(f"word {word:#06x} has edges in {len(groups)} of the 8 window and direction groups")
    means = {key: float(np.mean(values)) for key, values in groups.items()}
    centre = np.mean(list(means.values()))
    return {key: value - centre for key, value in sorted(means.items())}


def worst_difference(first, second):
    """Largest difference between two offset tables over the same keys."""
    if set(first) != set(second) or not first:
        raise BenchError(f"offset tables hold different keys: {sorted(first)} and {sorted(second)}")
    return max(abs(first[key] - second[key]) for key in first)


def edge_starts(t, vdiff, bits, start, least=None, ui=UI):
    """Differential crossings after start, each with the index in bits of the bit it begins.

    At least least bits (by default the whole pattern) must be received.
    """
    least = len(bits) if least is None else least
    times, rising = crossings(t, vdiff, 0.0)
    keep = times > start
    times, rising = times[keep], rising[keep]
    if len(times) < least // 4:
        raise BenchError(f"the data crossed {len(times)} times after {start:.3e} s")

    # Slice each UI slot and find the pattern's offset
    slots = np.round((times - times[0]) / ui).astype(int)
    centres = times[0] + (np.arange(slots[-1]) + 0.5) * ui
    received = (np.interp(centres, t, vdiff) > 0).astype(int)
    pattern = np.asarray(bits, dtype=int)
    if len(received) < least:
        raise BenchError(f"{len(received)} bits received, {least} are needed")
    matches = [np.count_nonzero(received == np.roll(pattern, -offset)[np.arange(len(received)) % len(pattern)])
               for offset in range(len(pattern))]
    offset = int(np.argmax(matches))
    if matches[offset] != len(received):
        raise BenchError(f"{len(received) - matches[offset]} bits differ from the pattern")
    return times, rising, slots + offset


def merge_runs(early, late, period, shift, ui=UI):
    """Edges of both runs decks with each bit of the period once, on the first deck's time base.

    early and late are (times, rising, starts) from edge_starts, the late deck
    sending the pattern from bit shift on. The first deck gives the bits
    before RUN_SPLIT, the second the rest up to the first deck's first bit one
    period later.
    """
    if shift % WORD_UI or not 0 < shift <= RUN_SPLIT:
        raise BenchError(f"the late runs deck must start a whole number of words before bit {RUN_SPLIT}")
    times, rising, starts = (np.asarray(values) for values in early)
    late_times, late_rising, late_starts = (np.asarray(values) for values in late)
    keep = starts < RUN_SPLIT
    if not np.any(keep):
        raise BenchError(f"the first runs deck kept no edge before bit {RUN_SPLIT}")
    first = int(starts[keep].min())
    late_keep = (late_starts >= RUN_SPLIT) & (late_starts < period + first)
    return (np.concatenate([times[keep], late_times[late_keep] + shift * ui]),
            np.concatenate([rising[keep], late_rising[late_keep]]),
            np.concatenate([starts[keep], late_starts[late_keep]]))


def serialiser_runs(settings, codes, folder, ui=UI):
    """Serialiser edge delay at dm and dmb against window, run length and the bit one word earlier.

    One PRBS7 period runs in two decks at once, each with its own settle, and
    merge_runs keeps each bit once. The second deck starts RUN_HISTORY bits
    before RUN_SPLIT, so that each kept edge follows the bits that the pattern
    puts before it. The phases run at the rate of ui, and the settle lasts
    as many UI as at 2.4 Gb/s.
    """
    folder = pathlib.Path(folder)
    bits = prbs.prbs7(prbs.PRBS7_PERIOD)
    shift = RUN_SPLIT - RUN_HISTORY
    parts = {"runs": (bits, RUN_SPLIT), "runs_late": (bits[shift:] + bits[:shift], len(bits) - shift)}

    # Run both decks at once, one ngspice each
    def simulate(name):
        sent, count = parts[name]
        settle = RUN_SETTLE * ui / UI
        stop = settle + (count + RUN_TAIL) * ui
        benchlib.run_ngspice(serialiser_deck(settings, codes, sent, stop, name, ui), folder / name, name)
        t, columns = measure.read_wrdata(folder / name / f"{name}.txt", ["v(dm)", "v(dmb)", "v(dp)", "v(dpb)"])
        return edge_starts(t, columns["v(dm)"] - columns["v(dmb)"], bits, settle, least=count, ui=ui)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        early, late = pool.map(simulate, list(parts))
    times, rising, starts = merge_runs(early, late, len(bits), shift, ui)
    return fit_serialiser_timing(times, rising, starts, bits, ui=ui)
