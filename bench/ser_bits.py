"""tb_ser bit and timing check"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

UI = 1 / 2.4e9
WORD_PERIOD = 8 * UI
COMPARE_FROM = 17.3e-9
LEAST_BITS = 128

DATA = [f"d{index}" for index in range(8)]
COLUMNS = (["dm", "dmb", "dp", "dpb", "q0", "q1", "q2", "q3",
            "ck0", "ck90", "ck180", "ck270", "ck300", "sclk", "wclk"] + DATA)
RETIMING = {"q0": "ck270", "q1": "ck270", "q2": "ck90", "q3": "ck90"}


class CheckError(RuntimeError):
    """A waveform that the check cannot measure."""


def say(text):
    print(text, file=sys.stderr, flush=True)


def crossings(t, v, level, direction=0):
    """Interpolated times where v crosses level (+1 rising, -1 falling, 0 both)."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def grid_phase(times, period):
    """Circular mean of event times modulo period, in [0, period)."""
    if len(times) == 0:
        raise CheckError("no events to take a phase from")
    angle = 2 * np.pi * np.asarray(times) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean / (2 * np.pi) % 1.0) * period


def nearest_offsets(events, edges):
    """Signed time from each event to its nearest edge (event minus edge)."""
    events = np.asarray(events, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    if len(edges) == 0:
        raise CheckError("no clock edges")
    position = np.searchsorted(edges, events)
    before = edges[np.clip(position - 1, 0, len(edges) - 1)]
    after = edges[np.clip(position, 0, len(edges) - 1)]
    early, late = events - before, events - after
    return np.where(np.abs(early) <= np.abs(late), early, late)


def sent_bits(t, data, level, period=WORD_PERIOD):
    """Sample the ser8 inputs midway between their transitions, bit 0 first in each word."""
    transitions = np.concatenate([crossings(t, values, level) for values in data])
    if len(transitions) == 0:
        raise CheckError("ser8 inputs never change")

    # Sample every word slot that lies inside the run
    first = grid_phase(transitions, period) + period / 2
    first += period * np.ceil((t[0] - first) / period)
    samples = np.arange(first, t[-1], period)
    words = np.array([np.interp(samples, t, values) > level for values in data])
    return words.T.reshape(-1).astype(int)


def received_bits(t, positive, negative, t_start, ui=UI):
    """Slice a complementary pair at its eye centres from t_start, with the sample times."""
    difference = positive - negative
    edges = crossings(t, difference, 0.0)
    edges = edges[edges >= t_start]
    if len(edges) < 2:
        raise CheckError("output pair never switches after the start of the comparison")

    # Sample half a UI after the mean crossing phase
    first = grid_phase(edges, ui) + ui / 2
    first += ui * np.ceil((t_start - first) / ui)
    times = np.arange(first, t[-1], ui)
    return (np.interp(times, t, difference) > 0).astype(int), times


def align(received, sent):
    """Errors, bits and delay d of the best match of received[i] with sent[i + d]."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if len(received) < LEAST_BITS:
        raise CheckError(f"{len(received)} bits received, at least {LEAST_BITS} are needed")
    if len(sent) < len(received):
        raise CheckError(f"{len(sent)} bits sent, fewer than the {len(received)} received")

    # Count errors at every delay that covers every received bit
    delays = np.arange(len(sent) - len(received) + 1)
    errors = np.array([np.count_nonzero(received != sent[d:d + len(received)]) for d in delays])
    best = int(np.argmin(errors))
    return int(errors[best]), len(received), int(delays[best])


def q_timing(t, waves, level):
    """q switching against ck180 and against its retiming edge, in UI."""
    after_ck180, margins = [], []
    ck180 = crossings(t, waves["ck180"], level, +1)
    for name, clock in RETIMING.items():
        switching = crossings(t, waves[name], level)
        switching = switching[switching >= COMPARE_FROM]
        if len(switching) == 0:
            raise CheckError(f"{name} never switches after {COMPARE_FROM * 1e9:g} ns")
        after_ck180.append(nearest_offsets(switching, ck180))
        margins.append(np.abs(nearest_offsets(switching, crossings(t, waves[clock], level, +1))))
    after_ck180 = np.concatenate(after_ck180) / UI
    return after_ck180.min(), after_ck180.max(), np.concatenate(margins).min() / UI


def delays_to_next(starts, ends):
    """Time from each start to the first end after it, for every start that one follows."""
    ends = np.sort(np.asarray(ends, dtype=float))
    delays = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            delays.append(later[0] - start)
    return np.array(delays)


def capture_delays(t, sclk, ck300, level):
    """Time from each sclk rising edge to the next ck300 rising edge."""
    delays = delays_to_next(crossings(t, sclk, level, +1), crossings(t, ck300, level, +1))
    if not len(delays):
        raise CheckError("no ck300 rising edge follows an sclk rising edge")
    return delays


def measure_run(path, vdd):
    """Every figure of one tb_ser run, as (name, value) pairs."""
    t, waves = measure.read_wrdata(path, COLUMNS)
    level = vdd / 2

    # Compare dm with the words sent, and dp on the same sample times
    say("slicing dm and dp")
    sent = sent_bits(t, [waves[name] for name in DATA], level)
    main, times = received_bits(t, waves["dm"], waves["dmb"], COMPARE_FROM)
    post = (np.interp(times, t, waves["dp"] - waves["dpb"]) > 0).astype(int)
    main_errors, bits, main_delay = align(main, sent)
    post_errors, _, post_delay = align(post, sent)

    # Time q and the capture edge
    say("timing q and ck300")
    earliest, latest, margin = q_timing(t, waves, level)
    capture = capture_delays(t, waves["sclk"], waves["ck300"], level)
    return [
        ("bits_dm", bits),
        ("bit_errors_dm", main_errors),
        ("bit_errors_dp", post_errors),
        ("post_lag_bits", main_delay - post_delay),
        ("q_after_ck180_min_ui", earliest),
        ("q_after_ck180_max_ui", latest),
        ("retime_margin_ui", margin),
        ("capture_after_sclk_min_ns", capture.min() * 1e9),
        ("capture_after_sclk_max_ns", capture.max() * 1e9),
    ]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        say("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        return 2
    path = Path(folder) / "tb_ser.txt"
    say(f"reading {path}")
    try:
        figures = measure_run(path, float(vdd))
    except (OSError, ValueError, CheckError) as error:
        say(f"tb_ser check failed: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
