"""Lane bench measurements"""

import numpy as np
import pytest

import lane
from benchlib import UI, BenchError
from model import measure, prbs


# De-emphasis code from the legs

def test_post_legs_rounds_half_up():
    assert lane.post_legs(49, 15) == 16
    assert lane.post_legs(45, 1) == 1
    assert lane.post_legs(45, 0) == 0
    # 3 x 15 / 45 = 1, 15 x 15 / 45 = 5, 27 x 5 / 45 = 3
    assert lane.post_legs(27, 5) == 3
    # 9 x 5 / 45 = 1, and 9 x 7 / 45 = 1.4 rounds down
    assert lane.post_legs(9, 7) == 1


def test_k_long_profile_codes():
    assert lane.deemph_k({"mup": 33, "pup": 16, "mdn": 31, "pdn": 16}) == 15


def test_k_short_profile_codes():
    assert lane.deemph_k({"mup": 46, "pup": 0, "mdn": 47, "pdn": 0}) == 0


def test_k_middle_code_with_unequal_arrays():
    # 55 x 6 / 45 = 7.33 and 51 x 6 / 45 = 6.8
    assert lane.deemph_k({"mup": 48, "pup": 7, "mdn": 44, "pdn": 7}) == 6


def test_k_pd_alone_separates_codes():
    # With 43 PU legs, k = 11 and k = 12 both give 11 post legs, and 48 PD legs tell them apart
    assert lane.post_legs(43, 11) == lane.post_legs(43, 12) == 11
    assert lane.deemph_k({"mup": 32, "pup": 11, "mdn": 35, "pdn": 13}) == 12
    assert lane.deemph_k({"mup": 32, "pup": 11, "mdn": 36, "pdn": 12}) == 11


def test_k_ambiguous_legs_fail():
    with pytest.raises(BenchError, match="all give"):
        lane.deemph_k({"mup": 32, "pup": 11, "mdn": 32, "pdn": 11})


def test_k_legs_of_no_code_fail():
    with pytest.raises(BenchError, match="no de-emphasis code"):
        lane.deemph_k({"mup": 19, "pup": 30, "mdn": 31, "pdn": 16})


def test_k_pu_and_pd_of_different_codes_fail():
    # PU at k = 15 and PD at k = 0
    with pytest.raises(BenchError, match="no de-emphasis code"):
        lane.deemph_k({"mup": 33, "pup": 16, "mdn": 47, "pdn": 0})


def test_k_empty_array_fails():
    with pytest.raises(BenchError, match="empty"):
        lane.deemph_k({"mup": 0, "pup": 0, "mdn": 47, "pdn": 0})


# DC split

def load(main, post):
    """Supply current of one repeated bit, in units of Vs over 50 ohm."""
    drive = (main - post) / (main + post)
    return 0.5 - drive ** 2 / 4


def test_dc_split_known_answer():
    split = lane.dc_split({"mup": 33, "pup": 16, "mdn": 31, "pdn": 16})
    assert split == {"mup": 43, "pup": 6, "mdn": 41, "pdn": 6}


def test_dc_split_matches_prbs7_mean_load():
    legs = {"mup": 37, "pup": 18, "mdn": 34, "pdn": 17}
    split = lane.dc_split(legs)
    bits = np.array(prbs.prbs7(127))
    repeated = np.count_nonzero(bits == np.roll(bits, 1))
    assert repeated == 63
    mean = (64 * 0.25 + repeated * load(37, 18)) / 127
    assert load(split["mup"], split["pup"]) == pytest.approx(mean, rel=0.02)
    # Every bit repeated at k = 15 would load Vs 30 % more
    assert load(37, 18) / mean > 1.25


def test_dc_split_at_k0_keeps_legs():
    legs = {"mup": 46, "pup": 0, "mdn": 47, "pdn": 0}
    assert lane.dc_split(legs) == legs


def test_dc_split_empty_array_fails():
    with pytest.raises(BenchError):
        lane.dc_split({"mup": 0, "pup": 0, "mdn": 47, "pdn": 0})


def test_leg_mask_inverts_the_split_ones():
    split = {"mup": 43, "pup": 6, "mdn": 41, "pdn": 6}
    lines = lane.leg_mask(split)
    inverted = [line.split()[0] for line in lines if line.endswith(" lane_mask_inv")]
    buffered = [line for line in lines if line.endswith(" lane_mask_buf")]
    ones = sum(bin(value).count("1") for value in split.values())
    assert len(inverted) == ones
    assert len(inverted) + len(buffered) == 22
    # 43 is 101011
    assert {"a_legmask_mup_0", "a_legmask_mup_1", "a_legmask_mup_3", "a_legmask_mup_5"} <= set(inverted)
    assert "a_legmask_mup_2" not in inverted


# Reading the legs from the waveforms

def leg_columns(legs, vdd, bad=None):
    columns = {}
    for name, width in lane.LEG_FIELDS:
        for bit in range(width):
            columns[f"v(leg_{name}_{bit})"] = np.array([vdd if legs[name] >> bit & 1 else 0.0])
    if bad:
        columns[bad] = np.array([vdd / 2])
    return columns


def test_read_legs_known_codes():
    legs = {"mup": 33, "pup": 16, "mdn": 31, "pdn": 16}
    assert lane.read_legs(leg_columns(legs, 1.2), 0, 1.2) == legs


def test_read_legs_level_between_rails_fails():
    legs = {"mup": 33, "pup": 16, "mdn": 31, "pdn": 16}
    with pytest.raises(BenchError, match="between the rails"):
        lane.read_legs(leg_columns(legs, 1.2, bad="v(leg_pdn_4)"), 0, 1.2)


def test_read_legs_missing_bit_fails():
    columns = leg_columns({"mup": 33, "pup": 16, "mdn": 31, "pdn": 16}, 1.2)
    del columns["v(leg_mdn_2)"]
    with pytest.raises(KeyError):
        lane.read_legs(columns, 0, 1.2)


# Window keying

def test_rising_edge_interpolates():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.0, 1.2, 1.2])
    assert lane.rising_edge(t, v, 0.6, "STATUS[4]") == pytest.approx(1.5e-9)


def test_rising_edge_takes_the_first_of_two():
    t = np.arange(6) * 1e-9
    v = np.array([0.0, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert lane.rising_edge(t, v, 0.6, "STATUS[4]") == pytest.approx(0.5e-9)


def test_rising_edge_never_high_fails():
    t = np.arange(4) * 1e-9
    with pytest.raises(BenchError, match="never rises"):
        lane.rising_edge(t, np.zeros(4), 0.6, "STATUS[4]")


def test_rising_edge_high_from_start_fails():
    t = np.arange(4) * 1e-9
    with pytest.raises(BenchError, match="already high"):
        lane.rising_edge(t, np.full(4, 1.2), 0.6, "STATUS[4]")


def test_rising_edge_nan_fails():
    t = np.arange(4) * 1e-9
    with pytest.raises(BenchError):
        lane.rising_edge(t, np.array([0.0, np.nan, 1.2, 1.2]), 0.6, "STATUS[4]")


# Vs over the window

def test_vs_range_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    vs = 0.4 + 0.01 * np.sin(2 * np.pi * t / 20e-9)
    low, high = lane.vs_range_mv(t, vs, 10e-9, 90e-9)
    assert low == pytest.approx(390.0, abs=0.05)
    assert high == pytest.approx(410.0, abs=0.05)


def test_vs_range_dip_then_peak_and_peak_then_dip():
    t = np.linspace(0, 100e-9, 101)
    dip_first = np.full(101, 0.400)
    dip_first[30], dip_first[70] = 0.380, 0.415
    peak_first = np.full(101, 0.400)
    peak_first[30], peak_first[70] = 0.415, 0.380
    for vs in (dip_first, peak_first):
        low, high = lane.vs_range_mv(t, vs, 10e-9, 90e-9)
        assert low == pytest.approx(380.0)
        assert high == pytest.approx(415.0)


def test_vs_range_ignores_outside_the_window():
    t = np.linspace(0, 100e-9, 101)
    vs = np.full(101, 0.4)
    vs[5], vs[95] = 0.285, 0.5
    low, high = lane.vs_range_mv(t, vs, 10e-9, 90e-9)
    assert (low, high) == (pytest.approx(400.0), pytest.approx(400.0))


def test_vs_range_window_outside_run_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(BenchError, match="outside"):
        lane.vs_range_mv(t, np.full(101, 0.4), 50e-9, 120e-9)


def test_vs_range_nan_fails():
    t = np.linspace(0, 100e-9, 101)
    vs = np.full(101, 0.4)
    vs[50] = np.nan
    with pytest.raises(BenchError, match="finite"):
        lane.vs_range_mv(t, vs, 10e-9, 90e-9)


# Sent bits and their alignment

def ser8_waveforms(bits, vdd=1.2, start=2e-9, points=40):
    """sclk and ser8 as the wrapper drives them, 8 bits per sclk period."""
    period = 8 * UI
    cycles = len(bits) // 8
    t = np.linspace(0, start + (cycles + 1) * period, (cycles + 2) * points)
    phase = (t - start) / period
    sclk = np.where((phase >= 0) & (phase % 1 < 0.5), vdd, 0.0)
    ser8 = []
    cycle = np.clip(np.floor(phase).astype(int), 0, cycles - 1)
    for bit in range(8):
        levels = np.array([bits[8 * c + bit] for c in cycle]) * vdd
        levels[phase < 0] = 0.0
        ser8.append(levels)
    return t, sclk, ser8


def test_sent_stream_known_bits():
    bits = prbs.prbs7(64)
    t, sclk, ser8 = ser8_waveforms(bits)
    stream, times = lane.sent_stream(t, sclk, ser8, 1.2)
    assert list(stream[:64]) == bits
    assert times[1] - times[0] == pytest.approx(UI)
    assert times[8] - times[0] == pytest.approx(8 * UI, rel=0.05)


def test_sent_stream_level_between_rails_fails():
    t, sclk, ser8 = ser8_waveforms(prbs.prbs7(64))
    ser8[3][:] = 0.6
    with pytest.raises(BenchError, match="ser8_3"):
        lane.sent_stream(t, sclk, ser8, 1.2)


def test_sent_stream_without_sclk_fails():
    t, _, ser8 = ser8_waveforms(prbs.prbs7(64))
    with pytest.raises(BenchError, match="sclk"):
        lane.sent_stream(t, np.zeros_like(t), ser8, 1.2)


def stream_and_times(count=400, history=37):
    stream = np.array([0] * history + [1, 1, 0, 0] * 4 + prbs.prbs7(count), dtype=np.uint8)
    times = np.arange(len(stream)) * UI
    return stream, times


def test_align_finds_offset_and_errors():
    stream, times = stream_and_times()
    offset = 90
    received = stream[offset:offset + 127].copy()
    received[[5, 60]] ^= 1
    received_times = times[offset] + 10e-9 + np.arange(127) * UI
    assert lane.align(received, received_times, stream, times) == (offset, 2)


def test_align_ignores_offsets_outside_the_delay_range():
    stream, times = stream_and_times()
    # The same bits one PRBS7 period earlier match as well, but 55 ns is too long a delay
    offset = 300
    received = stream[offset:offset + 127]
    received_times = times[offset] + 2e-9 + np.arange(127) * UI
    assert lane.align(received, received_times, stream, times)[0] == offset
    with pytest.raises(measure.LockError, match="equally"):
        lane.align(received, received_times, stream, times, delay_range=(1e-9, 80e-9))


def test_align_noise_fails():
    stream, times = stream_and_times()
    received = np.random.default_rng(7).integers(0, 2, 127)
    with pytest.raises(measure.LockError):
        lane.align(received, times[90] + 10e-9 + np.arange(127) * UI, stream, times)


def test_align_no_plausible_delay_fails():
    stream, times = stream_and_times()
    with pytest.raises(measure.LockError, match="delay range"):
        lane.align(stream[90:217], times[0] - 5e-9 + np.arange(127) * UI, stream, times)


def test_is_prbs7():
    bits = np.array(prbs.prbs7(300))
    assert lane.is_prbs7(bits[40:300])
    flipped = bits.copy()
    flipped[100] ^= 1
    assert not lane.is_prbs7(flipped)
    assert not lane.is_prbs7(np.zeros(100, dtype=int))
    assert not lane.is_prbs7(np.array([1, 1, 0, 0] * 20))


# Whole analysis on a made-up lane run

# Block supplies of a made-up run: 5 mA from vdd, 4 mA of it through the drivers from Vs
RUN_SUPPLIES = {"i(xlane.xclkbuf:vdd)": 0.6e-3, "i(xlane.xclkdiv:vdd)": 0.4e-3, "i(xlane.xser84:vdd)": 0.3e-3,
                "i(xlane.xmux41:vdd)": 0.7e-3, "i(xlane.xpredrvp:vdd)": 0.5e-3, "i(xlane.xpredrvn:vdd)": 0.5e-3,
                "i(xlane.xvreg:vdd)": 2e-3, "i(xlane.xdrvp:vs)": 2e-3, "i(xlane.xdrvn:vs)": 2e-3}


def write_lane_run(folder, t_live=21.5e-9, flip=None, status_rises=True, hs_en=True, stray_ma=0.0,
                   pad_cm=None, drop=None, ui=UI):
    """lane.txt with known bits, legs, supply and Vs, in the layout the deck writes, at the rate of ui."""
    vdd, step, t0, delay = 1.2, ui / 8, 0.5e-9, 5e-9 * ui / UI
    t = np.arange(0, 160e-9 * ui / UI, step)
    stream = np.array([0] * 60 + [1, 1, 0, 0] * 4 + prbs.prbs7(400))

    # Sent bits, 8 to a sclk period, sclk high in the first half
    cycle = np.floor((t - t0) / (8 * ui)).astype(int)
    inside = (cycle >= 0) & (cycle < len(stream) // 8)
    sclk = np.where(inside & (((t - t0) / (8 * ui)) % 1 < 0.5), vdd, 0.0)
    columns = {"v(sclk)": sclk}
    for bit in range(8):
        columns[f"v(ser8_{bit})"] = np.where(inside, stream[np.clip(cycle, 0, None) * 8 + bit] * vdd, 0.0)

    # Received bits
    index = np.floor((t - t0 - delay) / ui).astype(int)
    received = np.where(index >= 0, stream[np.clip(index, 0, None)], 0)
    if flip is not None:
        received = np.where(index == flip, 1 - received, received)
    vdiff = 0.05 * (2 * received - 1)
    columns["v(rxp)"], columns["v(rxn)"] = 0.2 + vdiff / 2, 0.2 - vdiff / 2
    columns["v(outp)"], columns["v(outn)"] = np.full_like(t, 0.3), np.full_like(t, 0.1)
    if pad_cm is not None:
        columns["v(outp)"] += pad_cm(t)
        columns["v(outn)"] += pad_cm(t)

    # Supply, Vs and the logic's levels
    columns["i(vdd)"] = np.full_like(t, -5e-3 - stray_ma * 1e-3)
    for name, current in RUN_SUPPLIES.items():
        columns[name] = np.full_like(t, current)
    vs = 0.4 + 0.006 * np.sin(2 * np.pi * t / 50e-9)
    vs[np.abs(t - 20e-9) < 1e-9] = 0.3
    columns["v(vs)"] = vs
    columns["v(status_4)"] = np.where((t > t_live) & status_rises, vdd, 0.0)
    columns["v(hs_en)"], columns["v(bleed)"] = np.full_like(t, vdd * hs_en), np.zeros_like(t)
    for name, value in {"mup": 33, "pup": 16, "mdn": 31, "pdn": 16}.items():
        for bit in range(dict(lane.LEG_FIELDS)[name]):
            columns[f"v(leg_{name}_{bit})"] = np.full_like(t, vdd * (value >> bit & 1))
    for bit in range(5):
        columns[f"v(vs_code_{bit})"] = np.full_like(t, vdd * (27 >> bit & 1))
    columns["v(vreg_en)"] = np.full_like(t, vdd)

    written = [name for name in lane.WAVES if name != drop]
    data = np.column_stack([t] + [columns[name] for name in written])
    header = " ".join(["time"] + written)
    np.savetxt(folder / "lane.txt", data, header=header, comments="")
    return stream


SETTINGS = {"vdd": 1.2, "corner": "tt"}


def test_analyse_known_run(tmp_path):
    stream = write_lane_run(tmp_path)
    result = lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)
    assert result["k"] == 15
    assert (result["bit_errors"], result["bits"]) == (0, 254)
    assert result["t_start"] == pytest.approx(21.5e-9 + lane.SETTLING, abs=UI / 8)
    assert result["t_stop"] - result["t_start"] == pytest.approx(254 * UI)
    # 5 mA from 1.2 V at 2.4 Gb/s
    assert result["energy_pj"] == pytest.approx(2.5, rel=1e-3)
    split = result["energy_split"]
    assert split["clocks"] == pytest.approx(0.5, rel=1e-3)
    assert split["serialiser"] == pytest.approx(0.5, rel=1e-3)
    assert split["predriver"] == pytest.approx(0.5, rel=1e-3)
    # 4 mA at about 0.4 V
    assert split["driver"] == pytest.approx(0.667, rel=0.01)
    assert split["driver"] + split["regulator"] == pytest.approx(1.0, rel=1e-3)
    assert result["vs_min_mv"] == pytest.approx(394.0, abs=0.1)
    assert result["vs_max_mv"] == pytest.approx(406.0, abs=0.1)
    assert result["eye"].height_mv == pytest.approx(100.0, abs=1.0)
    sent = result["sent"]
    assert sent.first == lane.HISTORY_BITS
    assert list(sent.bits[sent.first:]) == list(result["received"])
    assert lane.is_prbs7(sent.bits[sent.first - 7:])
    # The history holds the 16 bits sent just before the window
    offset = int(np.flatnonzero([list(stream[i:i + 254]) == list(result["received"])
                                 for i in range(len(stream) - 254)])[0])
    assert list(sent.bits[:sent.first]) == list(stream[offset - 16:offset])


# Common mode at the transmitter pads

def test_analyse_pad_common_mode_known_answer(tmp_path):
    # 10 mV at 1.2 GHz on both pads (127 whole cycles in the 254-bit window) and 20 mV
    # at a tenth of that under the cut. The run's 16 points a cycle lose about 1 % of
    # the fast tone to the linear interpolation.
    slow = 1.2e9 / 12.7
    write_lane_run(tmp_path, pad_cm=lambda t: 0.01 * np.sin(2 * np.pi * 1.2e9 * t)
                   + 0.02 * np.sin(2 * np.pi * slow * t))
    result = lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)
    assert 40.0 < result["tx_cm"].pp_mv < 60.0
    assert result["tx_cm"].hf_mv == pytest.approx(10.0 / np.sqrt(2), rel=0.02)


def test_analyse_steady_pads_have_no_common_mode(tmp_path):
    write_lane_run(tmp_path)
    result = lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)
    assert result["tx_cm"].pp_mv == pytest.approx(0.0, abs=1e-9)
    assert result["tx_cm"].hf_mv == pytest.approx(0.0, abs=1e-9)


def test_analyse_without_a_pad_column_fails(tmp_path):
    write_lane_run(tmp_path, drop="v(outn)")
    with pytest.raises(measure.WaveformError, match="does not match"):
        lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)


def test_pad_common_mode_missing_column_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(BenchError, match=r"no waveform v\(outp\)"):
        lane.pad_common_mode(t, {"v(outn)": np.zeros_like(t)}, 1e-9, 9e-9)


def test_pad_common_mode_window_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 1001)
    columns = {"v(outp)": np.zeros_like(t), "v(outn)": np.zeros_like(t)}
    with pytest.raises(measure.WaveformError):
        lane.pad_common_mode(t, columns, 1e-9, 12e-9)


def test_analyse_counts_a_flipped_bit(tmp_path):
    write_lane_run(tmp_path, flip=200)
    result = lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)
    assert (result["bit_errors"], result["bits"]) == (1, 254)


def test_analyse_one_period(tmp_path):
    write_lane_run(tmp_path)
    result = lane.analyse(SETTINGS, "long", tmp_path, 1, (49, 47), None)
    assert (result["bit_errors"], result["bits"]) == (0, 127)
    assert result["t_stop"] - result["t_start"] == pytest.approx(127 * UI)


def test_analyse_window_on_idle_bits_fails(tmp_path):
    write_lane_run(tmp_path, t_live=9e-9)
    with pytest.raises(BenchError, match="not PRBS7"):
        lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)


def test_analyse_without_status_fails(tmp_path):
    write_lane_run(tmp_path, status_rises=False)
    with pytest.raises(BenchError, match="STATUS"):
        lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)


def test_analyse_wrong_swing_code_fails(tmp_path):
    write_lane_run(tmp_path)
    with pytest.raises(BenchError, match="vs_code 27"):
        lane.analyse(SETTINGS, "short", tmp_path, 2, (46, 47), None)


def test_analyse_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)


def test_analyse_logic_hs_en_low_fails(tmp_path):
    write_lane_run(tmp_path, hs_en=False)
    with pytest.raises(BenchError, match="hs_en 0"):
        lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)


# Plot labels from the sign-off netlist

def test_label_names_the_extracted_cell(tmp_path):
    import benchlib
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane_long\n* tx_mux41, extracted by Magic\n.subckt tx_mux41 a b\n"
                       "C0 a b 1f\n.ends\n* tx_clkbuf\n.subckt tx_clkbuf a b\ncw_a a b 20f\n.ends\n")
    assert benchlib.extracted_cells(netlist) == ["tx_mux41"]
    assert benchlib.source_label(netlist) == "schematic, tx_mux41 extracted"


def test_label_of_a_schematic_netlist(tmp_path):
    import benchlib
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* tx_clkbuf\n.subckt tx_clkbuf a b\ncw_a a b 20f\n.ends\n")
    assert benchlib.source_label(netlist) == "schematic"



def test_analyse_supply_outside_the_probes_fails(tmp_path):
    # 0.1 mA more from vdd than the blocks draw is 2 % of the lane's energy
    write_lane_run(tmp_path, stray_ma=0.1)
    with pytest.raises(BenchError, match="add up"):
        lane.analyse(SETTINGS, "long", tmp_path, 2, (49, 47), None)


# Lane level at the top of the deck

CASES = lane.benchlib.ROOT / "tests" / "cases"
LANE = lane.benchlib.ROOT / "spice" / "tx_lane.sp"
SMALL_PORTS = "vdd 0 vs ck_in outp"


def test_lane_elements_keep_ngspice_names():
    lines = lane.lane_lines(lane.lane_elements(LANE, lane.LANE_PORTS))
    assert "c.xlane.cw_dm xlane.dm 0 20f" in lines
    assert ("xlane.xvreg vdd 0 vref reg_c0 reg_c1 reg_c2 reg_c3 reg_c4 reg_en bleed_hold vs tx_vreg"
            in lines)
    clkdiv = next(line for line in lines if line.startswith("xlane.xclkdiv "))
    assert clkdiv.split() == ["xlane.xclkdiv", "vdd", "0", "xlane.ckdiv", "rst", "xlane.ck300",
                              "xlane.ck300b", "sclk", "wclk", "tx_clkdiv"]
    assert len([line for line in lines if line.startswith("xlane.x")]) == 9

    # Each drawn driver sits behind its wiring, with its gate and pad routes beside it
    for side in "pn":
        assert f"r.xlane.rw_vs{side} vs xlane.vs{side} 0.137" in lines
        assert f"r.xlane.rw_vss{side} xlane.vss{side} 0 0.137" in lines
        assert f"r.xlane.rw_pad{side} xlane.pad{side} out{side} 0.273" in lines
        assert f"c.xlane.cw_pad{side} out{side} 0 20f" in lines
        assert f"c.xlane.cw_gmup5{side} xlane.gmup5{side} 0 29.6f" in lines
        assert len([line for line in lines if line.startswith(f"c.xlane.cw_g") and line.split()[1].endswith(side)]) == 22


def test_lane_elements_join_continuations():
    elements = lane.lane_elements(CASES / "lane_small.sp", SMALL_PORTS)
    mux = next(element for element in elements if element[0] == "xmux41")
    assert mux == ("xmux41", ["vdd", "0", "xlane.q", "xlane.ck", "xlane.d"], ["tx_mux41"])


def test_lane_elements_port_count_fails():
    with pytest.raises(BenchError, match="5 ports"):
        lane.lane_elements(CASES / "lane_small.sp", "vdd 0 vs ck_in")


def test_lane_elements_unknown_element_fails():
    with pytest.raises(BenchError, match="vsense"):
        lane.lane_elements(CASES / "lane_source.sp", SMALL_PORTS)


def test_lane_elements_missing_subckt_fails():
    with pytest.raises(BenchError, match="no complete subcircuit"):
        lane.lane_elements(CASES / "wr_plain.txt", SMALL_PORTS)


def test_supply_probes_of_the_lane():
    probes = lane.supply_probes(lane.lane_elements(LANE, lane.LANE_PORTS))
    assert probes == ["i(xlane.xclkbuf,1)", "i(xlane.xclkdiv,1)", "i(xlane.xser84,1)", "i(xlane.xmux41,1)",
                      "i(xlane.xpredrvp,1)", "i(xlane.xpredrvn,1)", "i(xlane.xvreg,1)",
                      "i(xlane.xdrvp,1)", "i(xlane.xdrvn,1)"]
    assert len(probes) == len(lane.SUPPLY_WAVES)


def test_supply_probes_find_the_pin():
    elements = [("xvreg", ["0", "vdd", "vs"], ["tx_vreg"]) if name == "xvreg" else (name, nodes, tail)
                for name, nodes, tail in lane.lane_elements(CASES / "lane_small.sp", SMALL_PORTS)]
    assert "i(xlane.xvreg,2)" in lane.supply_probes(elements)


def test_supply_probes_block_outside_the_groups_fails():
    elements = lane.lane_elements(CASES / "lane_stray_block.sp", SMALL_PORTS)
    with pytest.raises(BenchError, match="xbias on vdd"):
        lane.supply_probes(elements)


def test_supply_probes_replica_on_vs_fails():
    elements = lane.lane_elements(CASES / "lane_replica_on_vs.sp", SMALL_PORTS)
    with pytest.raises(BenchError, match="xrep on vs"):
        lane.supply_probes(elements)


def test_supply_probes_missing_block_fails():
    elements = lane.lane_elements(CASES / "lane_no_clkdiv.sp", SMALL_PORTS)
    with pytest.raises(BenchError, match="xclkdiv on vdd"):
        lane.supply_probes(elements)


# Energy per block

ENERGY_WAVES = ["i(vdd)", "v(vs)"] + lane.SUPPLY_WAVES


def energy_case(name="lane_energy.txt"):
    return measure.read_wrdata(CASES / name, ENERGY_WAVES)


def test_energy_split_known_answer():
    # 24 bits from 1.1 ns, off the 0.25 ns grid, with tx_clkbuf and Vs on ramps
    t, columns = energy_case()
    start, stop = 1.1e-9, 1.1e-9 + 24 * UI
    split = lane.energy_split(t, columns, 1.2, start, stop)
    assert split["clocks"] == pytest.approx(0.75, rel=1e-6)
    assert split["serialiser"] == pytest.approx(1.2, rel=1e-6)
    assert split["predriver"] == pytest.approx(1.0, rel=1e-6)
    # 4 mA at a mean Vs of 0.2 V, and the regulator's 5 mA from 1.2 V less that
    assert split["driver"] == pytest.approx(1 / 3, rel=1e-6)
    assert split["regulator"] == pytest.approx(2.5 - 1 / 3, rel=1e-6)
    total = measure.energy_pj_per_bit(t, columns["i(vdd)"], 1.2, start, stop, 1 / UI)
    assert total == pytest.approx(5.45, rel=1e-6)
    assert lane.check_energy_sum(split, total) == pytest.approx(5.45, rel=1e-6)


def test_energy_split_missing_driver_column_fails():
    with pytest.raises(measure.WaveformError):
        energy_case("lane_energy_no_drvn.txt")
    t, columns = measure.read_wrdata(CASES / "lane_energy_no_drvn.txt", ENERGY_WAVES[:-1])
    with pytest.raises(BenchError, match="xdrvn"):
        lane.energy_split(t, columns, 1.2, 1.1e-9, 1.1e-9 + 24 * UI)


def test_energy_split_reversed_driver_current_fails():
    t, columns = energy_case()
    for name in ("i(xlane.xdrvp:vs)", "i(xlane.xdrvn:vs)"):
        columns[name] = -columns[name]
    with pytest.raises(measure.WaveformError, match="sign"):
        lane.energy_split(t, columns, 1.2, 1.1e-9, 1.1e-9 + 24 * UI)


def test_energy_split_drivers_above_the_regulator_fail():
    t, columns = energy_case()
    for name in ("i(xlane.xdrvp:vs)", "i(xlane.xdrvn:vs)"):
        columns[name] = 20 * columns[name]
    with pytest.raises(BenchError, match="more than"):
        lane.energy_split(t, columns, 1.2, 1.1e-9, 1.1e-9 + 24 * UI)


@pytest.mark.parametrize("scale", [0.991, 1.009])
def test_energy_sum_within_one_percent_passes(scale):
    split = {"clocks": 1.0, "serialiser": 1.0, "predriver": 0.5, "driver": 0.3, "regulator": 0.2}
    assert lane.check_energy_sum(split, 3.0 * scale) == pytest.approx(3.0)


@pytest.mark.parametrize("scale", [0.988, 1.012])
def test_energy_sum_off_by_more_fails(scale):
    split = {"clocks": 1.0, "serialiser": 1.0, "predriver": 0.5, "driver": 0.3, "regulator": 0.2}
    with pytest.raises(BenchError, match="add up"):
        lane.check_energy_sum(split, 3.0 * scale)


# One deck with supply probes under Sparse

def fake_run(monkeypatch, failure=None):
    decks = []

    def fake_ngspice(deck, folder, name):
        decks.append(deck)
        if failure:
            raise lane.BenchError(failure)
        return ""

    monkeypatch.setattr(lane.benchlib, "run_ngspice", fake_ngspice)
    monkeypatch.setattr(lane, "dry_run", lambda folder, codes, profile, extra=None: {"mup": 33, "pup": 13, "mdn": 31, "pdn": 13})
    monkeypatch.setattr(lane.cosim, "setup", lambda *args, **kwargs: ["* logic"])
    monkeypatch.setattr(lane.benchlib, "includes", lambda settings, *files: [f".include {name}" for name in files])
    monkeypatch.setattr(lane, "analyse", lambda *args: "analysed")
    return decks


def test_run_simulates_one_probed_deck_under_sparse(monkeypatch, tmp_path):
    decks = fake_run(monkeypatch)
    assert lane.run({"corner": "tt", "vdd": 1.2}, "long", tmp_path, 2, (46, 44)) == "analysed"
    assert len(decks) == 1
    assert any(line.startswith(".probe") for line in decks[0])
    assert "option klu" not in decks[0]


@pytest.mark.parametrize("message", [
    "ngspice failed:\nTimestep too small; time = 1.33333e-09, timestep = 1e-23",
    "ngspice failed on lane.cir (exit 1):\nError: The operating point could not be simulated successfully.",
])
def test_run_failure_is_raised_without_a_second_deck(monkeypatch, tmp_path, message):
    decks = fake_run(monkeypatch, message)
    with pytest.raises(lane.BenchError, match="ngspice failed"):
        lane.run({"corner": "tt", "vdd": 1.2}, "long", tmp_path, 2, (46, 44))
    assert len(decks) == 1


def test_lane_deck_solver(monkeypatch, tmp_path):
    monkeypatch.setattr(lane.cosim, "setup", lambda *args, **kwargs: ["* logic"])
    monkeypatch.setattr(lane.benchlib, "includes", lambda settings, *files: [f".include {name}" for name in files])
    legs = {"mup": 33, "pup": 13, "mdn": 31, "pdn": 13}
    sparse = lane.lane_deck({"corner": "tt", "vdd": 1.2}, "long", (46, 44), legs, tmp_path, 1e-7)
    klu = lane.lane_deck({"corner": "tt", "vdd": 1.2}, "long", (46, 44), legs, tmp_path, 1e-7, solver="klu")
    assert "option klu" in klu and "option klu" not in sparse
    assert [line for line in klu if line != "option klu"] == sparse
    with pytest.raises(BenchError, match="solver"):
        lane.lane_deck({"corner": "tt", "vdd": 1.2}, "long", (46, 44), legs, tmp_path, 1e-7, solver="gmres")


def test_lane_deck_holds_the_serialiser_outputs_at_a_zero(monkeypatch, tmp_path):
    monkeypatch.setattr(lane.cosim, "setup", lambda *args, **kwargs: ["* logic"])
    monkeypatch.setattr(lane.benchlib, "includes", lambda settings, *files: [f".include {name}" for name in files])
    legs = {"mup": 33, "pup": 13, "mdn": 31, "pdn": 13}
    for probes in (True, False):
        deck = lane.lane_deck({"corner": "tt", "vdd": 1.2}, "long", (46, 44), legs, tmp_path, 1e-7, probes=probes)
        held = [line for line in deck if line.startswith(".ic ")]
        assert held[-1] == ".ic v(xlane.dm)=0 v(xlane.dp)=0 v(xlane.dmb)={vdd} v(xlane.dpb)={vdd}"
        assert len(held) == 5 and all(deck.index(line) < deck.index(".control") for line in held)
        for k in range(4):
            assert (f"v(xlane.xser84.x{k}.xa)={{vdd}} v(xlane.xser84.x{k}.ya)=0" in held[k]
                    and f"v(xlane.q{k})=0" in held[k])
