"""Model bench"""

import argparse
import concurrent.futures
import pathlib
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
from model import blocks, calibration, channel, eye, measure, rates, replica
from model.compare import TX_PAD_F, driver, edge_jitter, long_k

LONG_SWING = 27
SHORT_SWING = 11
SWINGS = (SHORT_SWING, LONG_SWING)
PRINTED_SWINGS = (0, SHORT_SWING, LONG_SWING, 31)

# Random jitter of the bench phases, which stand in for the SoC's clock. The
# transistors are silent in transient, so this figure is assumed, not simulated.
ASSUMED_RJ = 1.0e-12


def best_code(heights):
    """Code with the largest eye height, the lowest code on a tie."""
    if not heights:
        raise BenchError("the k sweep is empty")
    top = max(heights.values())
    return min(code for code, height in heights.items() if height == top)


def calibrate(settings, folder):
    """Codes the logic holds against the model at both swing codes, and the block parameters used."""
    def one_swing(swing):
        parameters = calibration.block_parameters(settings, swing, folder / f"replica_{swing}")
        result = calibration.run(parameters, settings["rext"], folder / f"cocotb_{swing}")
        if result["status"] & 0b01110:
            say(f"model: calibration at swing code {swing} ended in error, going on at the held codes")
        return {**result, "offset": parameters["offset"], "vhalf": parameters["vhalf"]}

    # Calibrate both swing codes at once, each in its own folders
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SWINGS)) as pool:
        return dict(zip(SWINGS, pool.map(one_swing, SWINGS)))


def block_simulations(settings, folder, calibrated):
    """Every block parameter the model uses, simulated at the corner, from the held codes."""
    codes = {swing: (calibrated[swing]["pu"], calibrated[swing]["pd"]) for swing in SWINGS}
    split = blocks.deemph_split(*codes[LONG_SWING], long_k())

    # Start the runs deck, the longest, beside the others, then the slower rates' mux decks
    # The slower rates take only a mux deck's window offsets, without the runs deck's run
    # and word terms, to keep this bench within half of its time-out. Their lane benches
    # print those terms.
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    say("model: serialiser timing against run length and the word before, runs deck (in the background)")
    runs = pool.submit(blocks.serialiser_runs, settings, split, folder / "runs")
    slower = {}
    for name in rates.SLOWER:
        rate = rates.rate(name)
        rate_split = blocks.deemph_split(*codes[LONG_SWING], rates.long_k(name))
        slower[name] = pool.submit(blocks.serialiser_jitter, settings, rate_split, folder / f"mux_{name}", rate.ui)
    try:
        found = other_blocks(settings, folder, codes, split)

        # Take the window offsets from the runs deck, which separates them from
        # the word term. The mux deck's 0x55AA changes the word bit in half the
        # edges of windows 1 to 3 and in none of window 0, so its offsets hold
        # part of that term.
        mux = found.pop("mux")
        found["jitter"] = {**runs.result(), "mux_offsets": mux["offsets"], "dm_pp_ui": mux["dm_pp_ui"]}
        found["rate_jitter"] = {name: window_timing(future.result()) for name, future in slower.items()}
    finally:
        for future in slower.values():
            future.cancel()
        pool.shutdown(wait=True)
    return {"calibration": calibrated, "codes": codes, **found}


def window_timing(mux):
    """Serialiser timing of a mux deck: its window offsets, with no run or word term."""
    return {"offsets": mux["offsets"], "runs": np.zeros(blocks.RUN_CLASSES), "memory": 0.0, "rms": 0.0,
            "dm_pp_ui": mux["dm_pp_ui"]}


def other_blocks(settings, folder, codes, split):
    """Every block parameter but the runs deck's."""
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

    say("model: serialiser timing, mux deck")
    mux = blocks.serialiser_jitter(settings, split, folder / "mux")

    # Vs noise reaches the pads in proportion to the differential level
    coupling = levels[LONG_SWING][0].transition / levels[LONG_SWING][0].vs
    noise = float(np.hypot(pad_noise, coupling * vs_noise))
    return {"vs_levels": vs_levels, "levels": levels, "legs": legs, "source_ohm": source_ohm, "edges": edges,
            "mux": mux, "pad_noise": pad_noise, "vs_noise": vs_noise, "noise": noise}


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
    print_timing(blocks_found["jitter"])
    figure("pad_noise_uv", 1e6 * blocks_found["pad_noise"])
    figure("vs_noise_uv", 1e6 * blocks_found["vs_noise"])


def print_timing(jitter):
    """Print the serialiser terms of the runs deck, and how well they give the mux deck's offsets."""
    for (window, rising), offset in jitter["offsets"].items():
        figure(f"window_offset_ps_{window}_{'rise' if rising else 'fall'}", 1e12 * offset)
    figure("window_offset_pp_ui", float(np.ptp(list(jitter["offsets"].values()))) / UI)
    for length, delay in enumerate(jitter["runs"], start=1):
        figure(f"run_delay_ps_{length}", 1e12 * delay)
    figure("run_delay_pp_ui", float(np.ptp(jitter["runs"])) / UI)
    figure("memory_delay_ps", 1e12 * jitter["memory"])
    figure("runs_fit_rms_ps", 1e12 * jitter["rms"])
    if "mux_offsets" in jitter:
        figure("mux41_dj_pp_ui", float(np.ptp(list(jitter["mux_offsets"].values()))) / UI)
        figure("mux41_dm_edge_pp_ui", jitter["dm_pp_ui"])
        predicted = blocks.word_offsets(jitter)
        figure("mux_offset_mismatch_ps", 1e12 * blocks.worst_difference(predicted, jitter["mux_offsets"]))


def long_sweep(found, impairments, ui=UI):
    """Statistical eye of every k on the long channel at code 27, {k: eye}."""
    long_link = eye.Link(channel.LONG_CHANNEL, TX_PAD_F)
    edge = found["edges"]["emf_edge"]
    eyes = {}
    for k, level in found["levels"][LONG_SWING].items():
        t, pulse = long_link.pulse_response(driver(level, found["source_ohm"][LONG_SWING], edge), ui)
        eyes[k] = eye.statistical_eye(t, pulse, impairments, ui=ui)
    return eyes


def print_sweep(eyes, chosen, suffix=""):
    """Print the sweep, its best code, LONG_K and the eye at LONG_K; suffix names the rate."""
    heights = {k: result.height_mv for k, result in eyes.items()}
    if chosen not in heights:
        raise BenchError(f"LONG_K{suffix.upper()} = {chosen} is not in the k sweep")
    for k, result in eyes.items():
        figure(f"sweep_k{k}{suffix}_mv", result.height_mv)
        figure(f"sweep_k{k}{suffix}_width_ui", result.width_ui)
    best = best_code(heights)
    figure(f"sweep_best_k{suffix}", best)
    figure(f"long_k{suffix}", chosen)
    figure(f"long_k_shortfall{suffix}_mv", heights[best] - heights[chosen])
    figure(f"long_eye_height{suffix}_mv", eyes[chosen].height_mv)
    figure(f"long_eye_width{suffix}_ui", eyes[chosen].width_ui)
    figure(f"timing_margin{suffix}_ui", eyes[chosen].width_ui)


def rate_eyes(found):
    """The k sweep and the eye at each slower rate's LONG_K, with that rate's serialiser timing."""
    for name in rates.SLOWER:
        rate = rates.rate(name)
        timing = found["rate_jitter"][name]
        say(f"model: k sweep on the long channel at {1e-9 * rate.bitrate:.1f} Gb/s")
        figure(f"mux41_dj_pp{rate.suffix}_ui", float(np.ptp(list(timing["offsets"].values()))) / rate.ui)
        figure(f"mux41_dm_edge_pp{rate.suffix}_ui", timing["dm_pp_ui"])
        impairments = eye.Impairments(ASSUMED_RJ, found["noise"], *edge_jitter(timing))
        figure(f"assumed_dj_pp{rate.suffix}_ps", 1e12 * float(np.ptp(impairments.dj)))
        print_sweep(long_sweep(found, impairments, rate.ui), rates.long_k(name), rate.suffix)


def model_eyes(settings, found, folder):
    """The k sweep, the eyes at LONG_K and on the short channel, and the flat-loss variant."""
    impairments = eye.Impairments(ASSUMED_RJ, found["noise"], *edge_jitter(found["jitter"]))
    edge = found["edges"]["emf_edge"]
    figure("assumed_rj_ps", 1e12 * impairments.rj)
    figure("assumed_noise_uv", 1e6 * impairments.noise)
    figure("assumed_dj_pp_ps", 1e12 * float(np.ptp(impairments.dj)))

    # Sweep k on the long channel
    say("model: k sweep on the long channel")
    eyes = long_sweep(found, impairments)
    chosen = long_k()
    print_sweep(eyes, chosen)

    # Long channel at LONG_K
    result = eyes[chosen]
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model"])
    args = parser.parse_args()

    try:
        settings = benchlib.environment()
        folder = settings["dir"]
        calibrated = calibrate(settings, folder / "calibration")
        found = block_simulations(settings, folder, calibrated)
        figure("cal_word_clocks", max(found["calibration"][swing]["cal_word_clocks"] for swing in SWINGS))
        print_parameters(found)
        model_eyes(settings, found, folder)
        rate_eyes(found)
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, calibration.CalibrationError, replica.ParameterError, eye.ModelError,
            measure.WaveformError, measure.LockError, RuntimeError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
