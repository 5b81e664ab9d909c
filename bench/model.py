"""Model and compare benches

Usage: model.py model|compare
"""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

# This script shares its name with the model package, so its own folder goes
# after the project root, where Python would otherwise find it first.
BENCH = pathlib.Path(__file__).resolve().parent
sys.path[:] = [path for path in sys.path if pathlib.Path(path or ".").resolve() != BENCH]
sys.path.insert(0, str(BENCH.parent))
sys.path.append(str(BENCH))

import benchlib
from benchlib import UI, BenchError, figure, say
from model import blocks, calibration, channel, eye, measure, replica

ROOT = BENCH.parent
REGISTERS = ROOT / "rtl" / "tx_regs.sv"
LONG_SWING = 27
SHORT_SWING = 11
SWINGS = (SHORT_SWING, LONG_SWING)
PRINTED_SWINGS = (0, SHORT_SWING, LONG_SWING, 31)

# Random jitter of the bench phases, which stand in for the SoC's clock. The
# transistors are silent in transient, so this figure is assumed, not simulated.
ASSUMED_RJ = 1.0e-12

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


def best_code(heights):
    """Code with the largest eye height, the lowest code on a tie."""
    if not heights:
        raise BenchError("the k sweep is empty")
    top = max(heights.values())
    return min(code for code, height in heights.items() if height == top)


def calibrate(settings, folder):
    """Codes the logic holds against the model at both swing codes, and the block parameters used."""
    results = {}
    for swing in SWINGS:
        parameters = calibration.block_parameters(settings, swing, folder / f"replica_{swing}")
        result = calibration.run(parameters, settings["rext"], folder / f"cocotb_{swing}")
        if result["status"] & 0b01110:
            say(f"model: calibration at swing code {swing} ended in error, going on at the held codes")
        results[swing] = {**result, "offset": parameters["offset"], "vhalf": parameters["vhalf"]}
    return results


def block_simulations(settings, folder, calibrated):
    """Every block parameter the model uses, simulated at the corner, from the held codes."""
    codes = {swing: (calibrated[swing]["pu"], calibrated[swing]["pd"]) for swing in SWINGS}
    split = blocks.deemph_split(*codes[LONG_SWING], long_k())

    # Start the run-length deck first
    # It is the longest block deck and needs only the held codes, so it runs
    # beside the others and the bench waits for it last.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        say("model: serialiser delay against run length, started")
        runs = pool.submit(blocks.run_length_offsets, settings, split, folder / "runs")
        found = _other_blocks(settings, folder, codes, split)
        found["jitter"]["runs"] = runs.result()
        say("model: serialiser delay against run length, done")
    return {"calibration": calibrated, "codes": codes, **found}


def _other_blocks(settings, folder, codes, split):
    """Every block parameter but the run-length delays."""
    say("model: regulator levels")
    vs_levels, vs_noise = blocks.regulator_levels(settings, list(PRINTED_SWINGS), folder / "regulator")
    vs = {swing: vs_levels[swing][blocks.REGULATOR_LOADS[0]] for swing in SWINGS}

    say("model: driver levels at every k")
    levels, pad_noise = blocks.driver_levels(settings, codes, vs, folder / "levels")

    say("model: leg resistance against pad voltage")
    legs = blocks.leg_resistance(settings, vs, folder / "legs")

    say("model: pad edges")
    source_ohm = {swing: 0.5 * (levels[swing][0].pullup_ohm + levels[swing][0].pulldown_ohm) for swing in SWINGS}
    edges = blocks.pad_edges(settings, LONG_SWING, codes[LONG_SWING], source_ohm[LONG_SWING], folder / "edge")

    say("model: serialiser timing")
    jitter = blocks.serialiser_jitter(settings, split, folder / "mux")

    # Vs noise reaches the pads in proportion to the differential level
    coupling = levels[LONG_SWING][0].transition / levels[LONG_SWING][0].vs
    noise = float(np.hypot(pad_noise, coupling * vs_noise))
    return {"vs_levels": vs_levels, "levels": levels, "legs": legs,
            "source_ohm": source_ohm, "edges": edges, "jitter": jitter, "pad_noise": pad_noise,
            "vs_noise": vs_noise, "noise": noise}


def print_parameters(blocks_found):
    """Print the block parameters the model used."""
    for swing in SWINGS:
        result = blocks_found["calibration"][swing]
        pu, pd = blocks_found["codes"][swing]
        figure(f"pu_code_{swing}", pu)
        figure(f"pd_code_{swing}", pd)
        figure(f"cal_status_{swing}", result["status"])
        figure(f"cal_word_clocks_{swing}", result["cal_word_clocks"])
        figure(f"cmp_offset_mv_{swing}", 1e3 * result["offset"])

        # Resistance at Vs/2 and at the driving point of the transition state
        curves = blocks_found["legs"][swing]
        level = blocks_found["levels"][swing][0]
        vs = curves.vs
        pad_high = vs - level.pullup_ohm * level.transition / blocks.TERMINATION
        pad_low = level.pulldown_ohm * level.transition / blocks.TERMINATION
        figure(f"pullup_half_ohm_{swing}", curves.pullup_ohm(pu, vs / 2))
        figure(f"pulldown_half_ohm_{swing}", curves.pulldown_ohm(pd, vs / 2))
        figure(f"pullup_drive_ohm_{swing}", curves.pullup_ohm(pu, pad_high))
        figure(f"pulldown_drive_ohm_{swing}", curves.pulldown_ohm(pd, pad_low))
        table = " ".join(f"{code}:{curves.pullup_ohm(code, vs / 2):.1f}/{curves.pulldown_ohm(code, vs / 2):.1f}"
                         for code in range(36, 61, 4))
        say(f"model: swing code {swing}, PU/PD ohm at Vs/2 against code: {table}")
    for code in PRINTED_SWINGS:
        figure(f"vs_mv_{code}", 1e3 * blocks_found["vs_levels"][code][blocks.REGULATOR_LOADS[0]])
    figure("vs_load_step_mv_27", 1e3 * (blocks_found["vs_levels"][LONG_SWING][blocks.REGULATOR_LOADS[0]]
                                        - blocks_found["vs_levels"][LONG_SWING][blocks.REGULATOR_LOADS[1]]))
    for k, level in blocks_found["levels"][LONG_SWING].items():
        figure(f"deemph_db_k{k}", 20 * np.log10(level.transition / level.repeated))
    edges = blocks_found["edges"]
    figure("pad_rise_ps", 1e12 * edges["rise"])
    figure("pad_fall_ps", 1e12 * edges["fall"])
    figure("emf_edge_ps", 1e12 * edges["emf_edge"])
    offsets = list(blocks_found["jitter"]["offsets"].values())
    figure("mux41_dj_pp_ui", float(np.ptp(offsets)) / UI)
    figure("mux41_dm_edge_pp_ui", blocks_found["jitter"]["dm_pp_ui"])
    for length, delay in enumerate(blocks_found["jitter"]["runs"], start=1):
        figure(f"run_delay_ps_{length}", 1e12 * delay)
    figure("run_delay_pp_ui", float(np.ptp(blocks_found["jitter"]["runs"])) / UI)
    figure("pad_noise_uv", 1e6 * blocks_found["pad_noise"])
    figure("vs_noise_uv", 1e6 * blocks_found["vs_noise"])


def edge_jitter(jitter):
    """Every window offset plus every run-length delay, with the odds of each pair in random data."""
    odds = blocks.run_weights(len(jitter["runs"]))
    pairs = [(window + run, odd / len(jitter["offsets"]))
             for window in jitter["offsets"].values() for run, odd in zip(jitter["runs"], odds)]
    return tuple(offset for offset, _ in pairs), tuple(odd for _, odd in pairs)


def driver(level, source_ohm, edge):
    main, post = eye.driver_taps(level.transition, level.repeated, source_ohm)
    return eye.Driver(main, post, source_ohm, edge)


def model_eyes(settings, found, folder):
    """The k sweep, the eyes at LONG_K and on the short channel, and the flat-loss variant."""
    impairments = eye.Impairments(ASSUMED_RJ, found["noise"], *edge_jitter(found["jitter"]))
    edge = found["edges"]["emf_edge"]
    figure("assumed_rj_ps", 1e12 * impairments.rj)
    figure("assumed_noise_uv", 1e6 * impairments.noise)
    figure("assumed_dj_pp_ps", 1e12 * float(np.ptp(impairments.dj)))

    # Sweep k on the long channel
    say("model: k sweep on the long channel")
    long_link = eye.Link(channel.LONG_CHANNEL, TX_PAD_F)
    heights, eyes = {}, {}
    for k, level in found["levels"][LONG_SWING].items():
        t, pulse = long_link.pulse_response(driver(level, found["source_ohm"][LONG_SWING], edge))
        eyes[k] = eye.statistical_eye(t, pulse, impairments)
        heights[k] = eyes[k].height_mv
        figure(f"sweep_k{k}_mv", heights[k])
        figure(f"sweep_k{k}_width_ui", eyes[k].width_ui)
    best = best_code(heights)
    chosen = long_k()
    figure("sweep_best_k", best)
    figure("long_k", chosen)
    figure("long_k_shortfall_mv", heights[best] - heights[chosen])

    # Long channel at LONG_K
    result = eyes[chosen]
    figure("long_eye_height_mv", result.height_mv)
    figure("long_eye_width_ui", result.width_ui)
    figure("timing_margin_ui", result.width_ui)
    title = f"long channel, code {LONG_SWING}, k {chosen}, {settings['corner']}, model"
    eye.plot_statistical_eye(result, folder / "stat_eye_long.png", title)
    eye.plot_bathtub(result, folder / "bathtub_long.png", title)

    # Short channel at k = 0
    say("model: short channel")
    short_link = eye.Link(channel.SHORT_CHANNEL, TX_PAD_F)
    t, pulse = short_link.pulse_response(driver(found["levels"][SHORT_SWING][0], found["source_ohm"][SHORT_SWING], edge))
    figure("short_eye_height_mv", eye.statistical_eye(t, pulse, impairments).height_mv)

    # Long channel with little loss at low frequency
    say("model: long channel with flat low-frequency loss")
    flat = channel.flat_low_frequency(channel.LONG_CHANNEL)
    figure("flat_lf_loss_db_10mhz", channel.loss_db(flat, 10e6))
    flat_link = eye.Link(flat, TX_PAD_F)
    t, pulse = flat_link.pulse_response(driver(found["levels"][LONG_SWING][chosen], found["source_ohm"][LONG_SWING], edge))
    figure("long_eye_flat_lf_mv", eye.statistical_eye(t, pulse, impairments).height_mv)
    return {"long": long_link, "short": short_link}


def extend_prbs7(bits, count):
    """Continue a PRBS7 stream by count bits."""
    bits = [int(bit) for bit in bits]
    if len(bits) < 7:
        raise BenchError("a PRBS7 stream needs 7 bits to continue")
    for _ in range(count):
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits, dtype=np.uint8)


def serialiser_offsets(offsets, bits, alignment, runs=None):
    """Edge offset of each bit, bit 0 taking window alignment, and the delay after the run before it.

    Bit 0 counts as an edge after a run of one.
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
        result.append(offset)
    return np.array(result)


def start_lanes(settings, codes, folder, pool):
    """Start one transistor lane per profile at the codes the logic held on the model."""
    import lane

    runs = {}
    for profile, setup in benchlib.PROFILES.items():
        say(f"compare: transistor lane, {profile} profile")
        lane_folder = folder / f"lane_{profile}"
        lane_folder.mkdir(parents=True, exist_ok=True)
        # The lane bench's own deck, so that a run of it in the same sign-off
        # run serves both, measured over its first period only
        runs[profile] = pool.submit(lane.run, settings, profile, lane_folder, lane.PERIODS, None,
                                    codes[setup["swing"]], window_periods=1)
    return runs


def compare(found, links, runs):
    """Model eye against one transistor lane per channel, over the lane's own bits and window."""
    errors = {}
    for profile, link in links.items():
        swing = benchlib.PROFILES[profile]["swing"]
        result = runs[profile].result()
        k = result["k"]
        if tuple(result["codes"]) != found["codes"][swing]:
            raise BenchError(f"the {profile} lane held codes {result['codes']}, the model used {found['codes'][swing]}")
        if k not in found["levels"][swing]:
            raise BenchError(f"the {profile} lane ran at k = {k}, which the model did not simulate")
        t, pulse = link.pulse_response(driver(found["levels"][swing][k], found["source_ohm"][swing],
                                              found["edges"]["emf_edge"]))

        # Take the model over the lane's bits and window, two UI past its last bit
        sent = result["sent"]
        span = int(round((result["t_stop"] - result["t_start"]) / UI)) + 2
        bits = extend_prbs7(sent.bits, span + 8)
        transistor = result["eye"].height_mv
        if transistor <= 0:
            raise BenchError(f"the {profile} lane's eye is closed ({transistor:.2f} mV)")

        # Move each edge by the serialiser's offset for its window and by the
        # delay after its run. tx_ser84 sends ser8 bit b on q(b mod 4), so the
        # lane's first sent bit took the window that its place in the stream gives.
        offsets = serialiser_offsets(found["jitter"]["offsets"], bits, result["first_window"],
                                     found["jitter"]["runs"])
        model = eye.deterministic_eye(t, pulse, bits, sent.first, span, result["phase"], offsets)
        errors[profile] = 100 * abs(model.height_mv - transistor) / transistor
        figure(f"model_eye_{profile}_mv", model.height_mv)
        figure(f"first_window_{profile}", result["first_window"])
        figure(f"lane_eye_{profile}_mv", transistor)
        figure(f"lane_k_{profile}", k)
        figure(f"eye_error_{profile}_pct", errors[profile])
    figure("eye_error_pct", max(errors.values()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "compare"])
    args = parser.parse_args()

    try:
        settings = benchlib.environment()
        folder = settings["dir"]
        calibrated = calibrate(settings, folder / "calibration")
        codes = {swing: (calibrated[swing]["pu"], calibrated[swing]["pd"]) for swing in SWINGS}

        # Start the transistor lanes first
        # The two lanes are the compare bench's whole cost, so they run side by
        # side from the codes on, while the block decks and the model run here.
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(benchlib.PROFILES)) as pool:
            runs = start_lanes(settings, codes, folder, pool) if args.bench == "compare" else {}
            found = block_simulations(settings, folder, calibrated)
            figure("cal_word_clocks", max(found["calibration"][swing]["cal_word_clocks"] for swing in SWINGS))
            print_parameters(found)
            links = model_eyes(settings, found, folder)
            if runs:
                compare(found, links, runs)
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, calibration.CalibrationError, replica.ParameterError, eye.ModelError,
            measure.WaveformError, measure.LockError, RuntimeError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
