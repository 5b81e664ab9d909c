"""Latency bench on transistors"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import lane
from model import compare, measure
from benchlib import UI, WORD_CLOCK, BenchError, figure, say

# Routed sclk-to-ser8 delay of the logic, the d_cosim output delay at each corner.
# ss_hot takes the slow corner's maximum, ff_cold the fast corner's minimum and tt
# the typical maximum, as the flow bench printed them for the routed logic of
# commit bb56954 (sclk_to_ser8_max_slow_ns 0.736, sclk_to_ser8_min_fast_ns 0.284,
# sclk_to_ser8_max_typ_ns 0.470, signoff sim of 2026-12-21).
LOGIC_DELAY = {
    "tt": 0.47e-9,
    "ss_hot": 0.74e-9,
    "ff_cold": 0.28e-9,
}

# Solver of the latency deck
SOLVER = "klu"

# The marked word is presented this many wclk edges after the edge that sets
# STATUS[4], so one word of zeros follows the idle word ahead of it. The idle
# word ends in two zeros, so the bits from the taking edge to the crossing are
# all zeros for a latency of up to 18 UI (7.5 ns), and a longer one fails the
# checks.
MARK_WORDS = 1

# The run stops this long after the taking edge, which covers a crossing at
# 18 UI, the bit and the two UI after it.
SPAN = 9e-9

# Lone bit checks: bits of zeros ahead of the mark, the width tolerance in UI, the
# least time in UI that must stay low after the bit, and the least level of every
# settled bit in V
ZERO_BITS = 16
WIDTH_TOLERANCE = 0.25
LOW_AFTER = 2.0
SETTLED = 0.5
LEAST_LEVEL = 0.02

# The marked bit and the idle word's first bit take the same path from their
# wclk edges to the pads, so their latencies agree within this many UI
ORDER_TOLERANCE = 0.25

WAVES = (["v(wclk)", "v(sclk)", "v(mark)", "v(status_4)", "v(hs_en)", "v(bleed)", "v(outp)", "v(outn)",
          "v(ser8_0)", "v(xlane.q0)", "v(xlane.dm)", "v(xlane.dmb)"]
         + [f"v(leg_{node})" for node in lane.LEG_NODES]
         + benchlib.LOGIC_REGULATOR)


# Edges and crossings

def _waveform(t, v, what):
    """Time and values as arrays, failing on a waveform that cannot be measured."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or len(t) != len(v) or len(t) < 2:
        raise BenchError(f"{what}: no usable waveform")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError(f"{what}: the waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError(f"{what}: time does not increase")
    return t, v


def crossings(t, v, level, rising, what):
    """Times at which v crosses level in one direction."""
    t, v = _waveform(t, v, what)
    if rising:
        hits = np.nonzero((v[:-1] <= level) & (v[1:] > level))[0]
    else:
        hits = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[hits] + (level - v[hits]) * (t[hits + 1] - t[hits]) / (v[hits + 1] - v[hits])


def first_crossing(t, v, level, after, rising, what):
    """First crossing of level after a time, or fail."""
    times = crossings(t, v, level, rising, what)
    later = times[times > after]
    if len(later) == 0:
        direction = "rises" if rising else "falls"
        raise BenchError(f"{what} never {direction} through {level:g} after {after * 1e9:.3f} ns")
    return float(later[0])


def last_crossing(t, v, level, before, rising, what):
    """Last crossing of level before a time, or fail."""
    times = crossings(t, v, level, rising, what)
    earlier = times[times < before]
    if len(earlier) == 0:
        direction = "rises" if rising else "falls"
        raise BenchError(f"{what} never {direction} through {level:g} before {before * 1e9:.3f} ns")
    return float(earlier[-1])


def taking_edge(t, wclk, mark, vdd):
    """The one rising wclk edge at which mark is high, where the logic takes the marked word."""
    t, wclk = _waveform(t, wclk, "wclk")
    _, mark = _waveform(t, mark, "mark")
    edges = crossings(t, wclk, vdd / 2, True, "wclk")
    if len(edges) == 0:
        raise BenchError("wclk never rises")
    marked = edges[np.interp(edges, t, mark) > vdd / 2]
    if len(marked) == 0:
        raise BenchError("mark is high at no rising wclk edge")
    if len(marked) > 1:
        raise BenchError(f"mark is high at {len(marked)} rising wclk edges, not one")
    return float(marked[0])


def check_pulse(t, vdiff, low_from, rise, bits, low_after=None, tolerance=WIDTH_TOLERANCE,
                level=LEAST_LEVEL):
    """Fail unless vdiff is low from low_from, high for bits UI from rise, then low again.

    Low means below zero, and below -level from SETTLED UI past a crossing.
    The pulse must reach level. vdiff stays low for low_after UI
    after the fall, or to the end of the run and at least LOW_AFTER UI when
    low_after is None. Returns the high time in UI.
    """
    t, vdiff = _waveform(t, vdiff, "differential")
    if low_from < t[0] or low_from >= rise:
        raise BenchError(f"the low span from {low_from * 1e9:.3f} ns does not lie in the run before "
                         f"the crossing at {rise * 1e9:.3f} ns")

    # Check the zeros ahead of the rise
    before = (t >= low_from) & (t < rise)
    if np.any(vdiff[before] >= 0):
        first = t[before][np.argmax(vdiff[before] >= 0)]
        raise BenchError(f"the differential crosses zero at {first * 1e9:.3f} ns, between "
                         f"{low_from * 1e9:.3f} ns and the crossing at {rise * 1e9:.3f} ns")
    settled = (t >= low_from) & (t <= rise - SETTLED * UI)
    if np.any(vdiff[settled] > -level):
        raise BenchError(f"the differential rises above {-level * 1e3:.0f} mV before the crossing at "
                         f"{rise * 1e9:.3f} ns")

    # Check the width and level of the pulse
    fall = first_crossing(t, vdiff, 0.0, rise, False, "the differential")
    width = (fall - rise) / UI
    if abs(width - bits) > tolerance:
        raise BenchError(f"the pulse from {rise * 1e9:.3f} ns is {width:.3f} UI wide, not {bits} "
                         f"within {tolerance} UI")
    high = (t > rise) & (t < fall)
    if not np.any(high) or vdiff[high].max() < level:
        raise BenchError(f"the pulse from {rise * 1e9:.3f} ns does not reach {level * 1e3:.0f} mV")

    # Check the zeros after the fall
    needed = fall + (LOW_AFTER if low_after is None else low_after) * UI
    if t[-1] < needed:
        raise BenchError(f"the run ends at {t[-1] * 1e9:.3f} ns, before {needed * 1e9:.3f} ns")
    end = t[-1] if low_after is None else needed
    after = (t > fall) & (t <= end)
    if np.any(vdiff[after] >= 0):
        first = t[after][np.argmax(vdiff[after] >= 0)]
        raise BenchError(f"the differential crosses zero again at {first * 1e9:.3f} ns, after the fall at "
                         f"{fall * 1e9:.3f} ns")
    settled = (t >= fall + SETTLED * UI) & (t <= end)
    if np.any(vdiff[settled] > -level):
        raise BenchError(f"the differential rises above {-level * 1e3:.0f} mV after the fall at "
                         f"{fall * 1e9:.3f} ns")
    return width


def worst(values):
    """Largest of the profiles' latencies."""
    if not values:
        raise BenchError("no latency to compare")
    return max(values.values())


# Run and figures

def stage_times(t, columns, vdd, edge):
    """When the marked bit leaves ser8, tx_mux21 and tx_mux41, after the taking edge."""
    ser8 = first_crossing(t, columns["v(ser8_0)"], vdd / 2, edge, True, "ser8_0")
    q0 = first_crossing(t, columns["v(xlane.q0)"], vdd / 2, ser8, True, "q0")
    data = columns["v(xlane.dm)"] - columns["v(xlane.dmb)"]
    dm = first_crossing(t, data, 0.0, q0, True, "dm - dmb")
    return {"ser8": ser8 - edge, "q0": q0 - edge, "dm": dm - edge}


def measure_run(t, columns, vdd):
    """Taking edge, crossing, latency and the checks around them."""
    vdiff = columns["v(outp)"] - columns["v(outn)"]

    # Check the idle word after STATUS[4]
    live = lane.rising_edge(t, columns["v(status_4)"], vdd / 2, "STATUS[4]")
    live_edge = last_crossing(t, columns["v(wclk)"], vdd / 2, live, True, "wclk")
    idle = first_crossing(t, vdiff, 0.0, live, True, "the differential")
    check_pulse(t, vdiff, live, idle, 2, low_after=1.5)

    # Find the marked word and check the bits around it
    edge = taking_edge(t, columns["v(wclk)"], columns["v(mark)"], vdd)
    crossing = first_crossing(t, vdiff, 0.0, edge, True, "the differential")
    width = check_pulse(t, vdiff, min(edge, crossing - ZERO_BITS * UI), crossing, 1)

    # Check the bit order against the idle word
    # 0x3333 stays the same with its nibbles or its bytes swapped, so its first bit
    # comes one latency after its edge whatever the order. A marked bit that tx_mux21
    # took as d1, or a byte late, comes 4 or 8 UI later than that.
    order = (crossing - edge) - (idle - live_edge)
    if abs(order) > ORDER_TOLERANCE * UI:
        raise BenchError(f"the marked bit comes {order / UI:+.2f} UI away from the idle word's first bit, "
                         "so a bit was taken out of order")

    return {"live": live, "live_edge": live_edge, "idle": idle, "edge": edge, "crossing": crossing, "width": width,
            "stages": stage_times(t, columns, vdd, edge)}


def check_profile(t, columns, vdd, profile, when):
    """Fail unless the logic drives the profile's regulator code, k and high speed at a time."""
    index = int(np.searchsorted(t, when))
    if index >= len(t):
        raise BenchError(f"the run ends before {when * 1e9:.3f} ns")
    benchlib.check_regulator(columns, index, benchlib.PROFILES[profile]["swing"], vdd, "latency")
    high = {name: columns[f"v({name})"][index] > vdd / 2 for name in ("hs_en", "bleed")}
    if not high["hs_en"] or high["bleed"]:
        raise BenchError(f"latency: the logic drives hs_en {int(high['hs_en'])} and bleed {int(high['bleed'])}, "
                         "the bench holds 1 and 0")
    k = lane.deemph_k(lane.read_legs(columns, index, vdd))
    if k != compare.profile_k(profile):
        raise BenchError(f"latency: the legs give k = {k}, the {profile} profile sets {compare.profile_k(profile)}")
    return k


def measure_file(path, vdd, profile):
    """Read a lane run's waveforms, check the logic's profile at the crossing and measure them."""
    t, columns = measure.read_wrdata(path, WAVES)
    result = measure_run(t, columns, vdd)
    result["k"] = check_profile(t, columns, vdd, profile, result["crossing"])
    result["simulated"] = float(t[-1])
    return result


def run(settings, profile, folder, delay):
    """Run the lane from its DC point with the marked word and measure its latency."""
    folder = pathlib.Path(folder)
    codes, status = lane.model_codes(settings, profile, folder)
    say(f"latency: {profile} profile, codes PU {codes[0]}, PD {codes[1]}, STATUS {status:05b}")

    # Start from the DC split of the logic's own legs
    legs = lane.dry_run(folder / "dry", codes, profile)
    dc_legs = lane.dc_split(legs)
    say(f"latency: data legs {legs}, DC split {dc_legs}")

    # Run the lane until the marked bit has crossed
    # This deck has no supply probes, and KLU finds its operating point at
    # every corner. Its slower operating point and faster transient cost
    # about as much as Sparse over the whole deck.
    stop_after = (MARK_WORDS + 1) * WORD_CLOCK + SPAN
    spent = benchlib.cpu_minutes()
    deck = lane.lane_deck(settings, profile, codes, dc_legs, folder, stop_after, defines={"MARK_WORDS": MARK_WORDS},
                          logic_delay=delay, waves=WAVES, probes=False, solver=SOLVER)
    benchlib.run_ngspice(deck, folder, "lane")
    minutes = benchlib.cpu_minutes() - spent

    result = measure_file(folder / "lane.txt", settings["vdd"], profile)
    result["minutes"] = minutes
    say(f"latency: {profile}: taking edge {result['edge'] * 1e9:.3f} ns, crossing {result['crossing'] * 1e9:.3f} ns, "
        f"bit {result['width']:.3f} UI wide, k {result['k']}, run to {result['simulated'] * 1e9:.2f} ns in {minutes:.1f} CPU minutes")
    return result


def main():
    try:
        settings = benchlib.environment()
        corner = settings["corner"]
        if corner not in LOGIC_DELAY:
            raise BenchError(f"no logic delay for corner {corner}")
        delay = LOGIC_DELAY[corner]
        say(f"latency: logic delay {delay * 1e9:.2f} ns at {corner}")

        latencies = {}
        for profile in ("long", "short"):
            result = run(settings, profile, settings["dir"] / profile, delay)
            latencies[profile] = result["crossing"] - result["edge"]
            figure(f"edge_ns_{profile}", 1e9 * result["edge"])
            figure(f"crossing_ns_{profile}", 1e9 * result["crossing"])
            figure(f"latency_ns_{profile}", 1e9 * latencies[profile])
            figure(f"bit_width_ui_{profile}", result["width"])
            for stage, time in result["stages"].items():
                figure(f"{stage}_ns_{profile}", 1e9 * time)
            figure(f"status_edge_to_idle_ns_{profile}", 1e9 * (result["idle"] - result["live_edge"]))
            figure(f"status_to_idle_ns_{profile}", 1e9 * (result["idle"] - result["live"]))
            figure(f"simulated_ns_{profile}", 1e9 * result["simulated"])
            figure(f"deck_cpu_minutes_{profile}", result["minutes"])

        figure("latency_ns", 1e9 * worst(latencies))
        figure("latency_cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, RuntimeError, OSError, ValueError) as error:
        print(f"latency: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
