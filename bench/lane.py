"""Lane bench: PRBS7 through pads and channel on transistors.

Usage: lane.py long|short [--plot PATH]
"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
from model import measure, prbs
import cosim
import zcal
from benchlib import UI, BenchError, figure, say

# Time line: the logic needs its power-on count, seven register writes and the
# start before high speed comes on, and the long channel delays the far end by
# about 2.5 ns. Bits are compared over two whole PRBS7 periods after that.
BRING_UP = 16 * benchlib.WORD_CLOCK
SETTLING = 12e-9
PERIODS = 2
PATTERN = 127

# The logic raises finished this many word clocks after high speed comes on,
# which covers the settling and the comparison window, and the run stops there.
RUN_CLOCKS = 20

LANE_PORTS = (
    "vdd 0 vref ck0_in ck90_in ck180_in ck270_in rst "
    "ser8_0 ser8_1 ser8_2 ser8_3 ser8_4 ser8_5 ser8_6 ser8_7 hs_en "
    "mup_0 mup_1 mup_2 mup_3 mup_4 mup_5 pup_0 pup_1 pup_2 pup_3 pup_4 "
    "mdn_0 mdn_1 mdn_2 mdn_3 mdn_4 mdn_5 pdn_0 pdn_1 pdn_2 pdn_3 pdn_4 "
    "reg_c0 reg_c1 reg_c2 reg_c3 reg_c4 reg_en bleed sclk wclk outp outn vs"
)


WAVES = ["v(rxp)", "v(rxn)", "i(vdd)", "v(hs_en)", "v(outp)", "v(outn)", "v(vs)"] + benchlib.LOGIC_REGULATOR


def lane_deck(settings, profile, codes, folder, stop):
    """Write the whole-lane deck for one profile and held codes."""
    setup = benchlib.PROFILES[profile]
    defines = {
        "POR_CLOCKS": 1, "ZOVR_EN": 1, "ZOVR_PU": codes[0], "ZOVR_PD": codes[1],
        "PROFILE": setup["profile"], "LONG_K": benchlib.PROFILES["long"]["deemph"],
        "SETTLE": 0, "TEST": 1, "RUN_CLOCKS": RUN_CLOCKS
    }
    logic = cosim.setup(folder, "cosim_lane", defines, source_ohms=200)

    deck = [f"Tahven lane, {profile} profile, {settings['corner']}"]
    deck += benchlib.includes(settings, "spice/tx_ser84.sp", "spice/tx_lane.sp",
                              "bench/pads.sp", f"bench/{setup['channel']}.sp")
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    deck += benchlib.vref_source()
    deck += benchlib.regulator_levels(setup["swing"])
    deck += benchlib.phase_sources()
    deck += ["* divider reset, released after the phases run",
             "vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)", "rrst rst_src rst 200"]
    deck += ["", f"xlane {LANE_PORTS} tx_lane"]
    deck += ["* comparator output of the calibration, idle while data runs", benchlib.tie("cmp_out", 0)]
    deck += ["", "* pads, channel and receiver",
             "xpadp outp tx_pad", "xpadn outn tx_pad",
             f"xchannel outp outn rxp rxn {setup['channel']}",
             "xrx rxp rxn rx_term", ""]
    deck += logic
    deck += [
        "", ".control",
        "set wr_vecnames", "set wr_singlescale",
        "save v(rxp) v(rxn) i(vdd) v(hs_en) v(outp) v(outn) v(vs) v(finished) " + " ".join(benchlib.LOGIC_REGULATOR),
        "stop when v(finished) gt 0.6",
        f"tran 2p {stop:.4e} 0 10p",
        "wrdata lane.txt " + " ".join(WAVES),
        ".endc", ".end",
    ]
    return deck


def rising_edge(t, v, level):
    """Time of the first rising crossing of level, or fail."""
    above = np.nonzero(v > level)[0]
    if len(above) == 0 or above[0] == 0:
        raise BenchError("high speed never came on")
    k = above[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def analyse(settings, profile, folder, plot):
    """Turn the lane waveforms into the bench's figures."""
    t, columns = measure.read_wrdata(folder / "lane.txt", WAVES)
    vdiff = columns["v(rxp)"] - columns["v(rxn)"]
    t_high_speed = rising_edge(t, columns["v(hs_en)"], settings["vdd"] / 2)
    t_start = t_high_speed + SETTLING
    span = PERIODS * PATTERN * UI
    if t[-1] < t_start + span + 2 * UI:
        raise BenchError(f"the run ends at {t[-1]:.3e} s, before the comparison window closes")

    benchlib.check_regulator(columns, int(np.searchsorted(t, t_start)),
                             benchlib.PROFILES[profile]["swing"], settings["vdd"], "lane")
    say(f"lane: high speed on at {t_high_speed * 1e9:.2f} ns, comparing from {t_start * 1e9:.2f} ns")
    eye = measure.eye(t, vdiff, UI, t_start, t_start + span + 2 * UI)
    received = measure.slice_bits(t, vdiff, UI, eye.phase, t_start, PERIODS * PATTERN)
    result = measure.compare_bits(received, prbs.prbs7(PATTERN))
    energy = measure.energy_pj_per_bit(t, columns["i(vdd)"], settings["vdd"],
                                       t_start, t_start + span, 1 / UI)
    if plot:
        measure.eye_plot(t, vdiff, UI, t_start, t_start + span + 2 * UI, plot,
                         f"{profile} channel, {settings['corner']}, schematic")

    figure("eye_height_mv", eye.height_mv)
    figure("eye_width_ui", eye.width_ui)
    figure("bit_errors", result.errors)
    figure("bits", result.bits)
    figure("energy_pj", energy)
    vs = columns["v(vs)"][(t >= t_start) & (t <= t_start + span)]
    figure("vs_mean_mv", 1e3 * float(np.mean(vs)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("profile", choices=sorted(benchlib.PROFILES))
    parser.add_argument("--plot", help="write the eye plot to this PNG")
    parser.add_argument("--codes", help="PU,PD codes for a design run, in place of the calibration")
    args = parser.parse_args()

    try:
        settings = benchlib.environment()
        folder = settings["dir"]
        setup = benchlib.PROFILES[args.profile]

        # Calibrate on transistors at this corner
        if args.codes:
            codes = tuple(int(code) for code in args.codes.split(","))
            say("lane: design run with given codes, no calibration")
        else:
            codes = zcal.calibrate(settings, setup["swing"], folder / "calibration")
        say(f"lane: codes PU {codes[0]}, PD {codes[1]}")
        figure("pu_code", codes[0])
        figure("pd_code", codes[1])

        # Run the lane
        stop = BRING_UP + (RUN_CLOCKS + 2) * benchlib.WORD_CLOCK
        deck = lane_deck(settings, args.profile, codes, folder, stop)
        benchlib.run_ngspice(deck, folder, "lane")
        plot = args.plot or folder / f"eye_{args.profile}.png"
        analyse(settings, args.profile, folder, plot)
    except (BenchError, measure.WaveformError, measure.LockError, RuntimeError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
