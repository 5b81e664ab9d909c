"""Power state exit bench tests"""

from pathlib import Path

import numpy as np
import pytest

import power_exit as bench
from benchlib import UI, WORD_CLOCK, BenchError
from model import prbs

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def ramp_wave(t, bits, start, delay, edge=100e-12):
    """Differential wave of 1 and -1 from bits sent from start, each edge delay later and edge long."""
    times, levels = [0.0], [-1.0]
    for index, bit in enumerate(bits):
        level = 2.0 * bit - 1
        if level != levels[-1]:
            boundary = start + delay + index * UI
            times += [boundary, boundary + edge]
            levels += [levels[-1], level]
    times.append(t[-1] + 1e-9)
    levels.append(levels[-1])
    return 0.05 * np.interp(t, times, levels)


def exit_waves(name, delay=2.1e-9, vs=None, flip=None, invert=False, compared=bench.COMPARED_BITS):
    """Waves of a clean exit with the receiver delay, Vs and any flipped PRBS7 bit given."""
    times = bench.timing(bench.EXITS[name], compared)
    t = np.arange(0.0, times.stop + 2e-9, 5e-12)
    main, data = bench.sent_bits(times)
    bits = list(main)
    if flip is not None:
        index = len(main) - len(data) + flip
        bits[index] = 1 - bits[index]
    vdiff = ramp_wave(t, bits, times.data_start, delay)
    if invert:
        vdiff = -vdiff

    def step(moment, before, after):
        return np.where(t < moment, before, after)

    woken = times.wake if name == "sleep" else times.hs_on
    columns = {
        "v(vs)": np.full_like(t, bench.VS_TARGET) if vs is None else vs(t, times),
        "v(rxp)": 0.2 + vdiff / 2, "v(rxn)": 0.2 - vdiff / 2,
        "v(outp)": np.zeros_like(t), "v(outn)": np.zeros_like(t),
        f"v({bench.MARKER})": step(times.live, 0.0, VDD),
        "v(reg_en)": step(woken, 0.0, VDD) if name == "sleep" else np.full_like(t, VDD),
        "v(hs_en)": step(times.hs_on, 0.0, VDD),
        "v(park)": step(times.hs_on, VDD, 0.0),
        "v(bleed)": step(times.hs_on, VDD, 0.0),
    }
    return t, columns, times


# Sequence

def test_standby_wakes_at_hs_en():
    times = bench.timing(bench.EXITS["standby"])
    assert times.hs_on == times.wake
    assert times.live - times.hs_on == pytest.approx(32 * WORD_CLOCK)
    assert times.hs_on - times.data_start == pytest.approx(WORD_CLOCK)


def test_sleep_waits_settle_first():
    # SETTLE counts 4 word clocks a unit, 1706.7 ns at 64
    times = bench.timing(bench.EXITS["sleep"])
    assert times.hs_on - times.wake == pytest.approx(1706.667e-9, rel=1e-6)
    assert times.live - times.wake == pytest.approx(1920e-9, rel=1e-6)


def test_idle_word_goes_bit_0_first():
    # 0x3333 sends 1100 repeated, 0xCCCC would send 0011
    assert bench.idle_bits(1) == [1, 1, 0, 0] * 4


def test_sent_bits_switch_to_prbs7_at_status():
    times = bench.timing(bench.EXITS["standby"])
    main, data = bench.sent_bits(times)
    idle = (bench.LEAD_WORDS + bench.HS_SETTLE) * 16
    assert main[:idle] == bench.idle_bits(bench.LEAD_WORDS + bench.HS_SETTLE)
    assert main[idle:] == data == prbs.prbs7(len(data))
    assert times.data_start + idle * UI == pytest.approx(times.live)
    assert len(data) * UI >= times.stop - times.live


# Bench sources

def test_step_pwl_holds_then_moves():
    text = bench.step_pwl(1, [(1e-9, 0)], VDD)
    values = [float(field) for field in text[4:-1].split()]
    assert values == pytest.approx([0.0, 1.2, 1e-9, 1.2, 1.04e-9, 0.0], rel=1e-12)
    assert bench.step_pwl(0, [(1e-9, 0)], VDD) == "0"


def test_step_pwl_fails_out_of_order():
    with pytest.raises(BenchError, match="out of order"):
        bench.step_pwl(0, [(2e-9, 1), (1e-9, 0)], VDD)


def test_controls_follow_the_sleep_order():
    # vreg_en rises at the wake, and the bleed, park and hs_en change SETTLE later
    times = bench.timing(bench.EXITS["sleep"])
    lines = {line.split()[0]: line for line in bench.control_sources("sleep", times, VDD)}
    assert f"pwl(0.0 0 {times.wake!r} 0" in lines["v_reg_en"]
    assert f"pwl(0.0 1.2 {times.hs_on!r} 1.2" in lines["v_bleed"]
    assert f"pwl(0.0 1.2 {times.hs_on!r} 1.2" in lines["v_park"]
    assert f"pwl(0.0 0 {times.hs_on!r} 0" in lines["v_hs_en"]


def test_controls_of_standby_keep_the_regulator_on():
    times = bench.timing(bench.EXITS["standby"])
    lines = {line.split()[0]: line for line in bench.control_sources("standby", times, VDD)}
    assert lines["v_reg_en"].split()[-1] == "1.2"
    assert lines["v_bleed"].split()[-1] == "0"


def test_bits_pwl_edges_start_at_boundaries():
    text = bench.bits_pwl([1, 1, 0], 0, 1e-9, VDD)
    values = [float(field) for field in text[4:-1].split()]
    pairs = list(zip(values[::2], values[1::2]))
    assert pairs[1] == (1e-9, 0.0)
    assert pairs[2] == pytest.approx((1e-9 + 40e-12, 1.2))
    assert pairs[3] == pytest.approx((1e-9 + 2 * UI, 1.2))


# Deck wiring

def test_park_is_brought_out_of_a_tied_lane():
    lines = bench.driver_deck_lines(CASES / "power_exit_lane.sp", CASES / "power_exit_predrv.sp")
    predrivers = [line.split() for line in lines if line.startswith("xlane.xpredrv")]
    assert len(predrivers) == 2
    assert all(fields[8] == "park" for fields in predrivers)
    assert not any(line.startswith(("xlane.xmux41", "xlane.xclkbuf", "c.xlane.cw_ck0")) for line in lines)
    assert any(line.startswith("r.xlane.rw_vsp vs ") for line in lines)


def test_park_port_of_the_lane_is_kept():
    lines = bench.driver_deck_lines(CASES / "return_loss_lane_park.sp", CASES / "power_exit_predrv.sp")
    predrivers = [line.split() for line in lines if line.startswith("xlane.xpredrv")]
    assert all(fields[8] == "park" for fields in predrivers)


def test_pre_driver_without_park_fails():
    with pytest.raises(BenchError, match="no park"):
        bench.driver_deck_lines(CASES / "power_exit_lane.sp", CASES / "power_exit_predrv_no_park.sp")


def test_lane_with_an_open_port_fails():
    with pytest.raises(BenchError, match="spare"):
        bench.driver_deck_lines(CASES / "power_exit_lane_open.sp", CASES / "power_exit_predrv.sp")


# Vs

def test_vs_error_takes_the_larger_side_in_both_orders():
    t = np.linspace(0, 10e-9, 101)
    dip = np.full_like(t, 0.4)
    dip[30], dip[60] = 0.39, 0.402
    assert bench.vs_error_pct(t, dip, 1e-9, 9e-9) == pytest.approx(-2.5)
    peak = np.full_like(t, 0.4)
    peak[30], peak[60] = 0.398, 0.41
    assert bench.vs_error_pct(t, peak, 1e-9, 9e-9) == pytest.approx(2.5)


def test_vs_band_in_percent_of_the_code():
    t = np.linspace(0, 10e-9, 101)
    vs = 0.4 + 0.008 * np.sin(2 * np.pi * t / 4e-9)
    low, high = bench.vs_band_pct(t, vs, 0.0, 10e-9)
    assert low == pytest.approx(-2.0, abs=1e-3)
    assert high == pytest.approx(2.0, abs=1e-3)


def test_vs_window_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(RuntimeError):
        bench.vs_error_pct(t, np.full_like(t, 0.4), 5e-9, 12e-9)


def test_start_time_to_the_last_entry_into_the_band():
    # Vs overshoots to 410 mV at 40 ns and falls 0.5 mV/ns, into the 1 % band at 52 ns
    t = np.linspace(0, 100e-9, 1001)
    vs = np.interp(t, [0, 10e-9, 40e-9, 60e-9, 100e-9], [0, 0, 0.41, 0.4, 0.4])
    assert bench.settle_time(t, vs, 10e-9, 100e-9) == pytest.approx(42e-9, abs=0.2e-9)


def test_settle_time_from_below_in_both_orders():
    # A dip to 350 mV that recovers by 1 mV/ns enters the band at 46 ns; the rise from 0 V enters it at 396 mV
    t = np.linspace(0, 100e-9, 1001)
    dip = np.interp(t, [0, 10e-9, 60e-9, 100e-9], [0.4, 0.35, 0.4, 0.4])
    assert bench.settle_time(t, dip, 0.0, 100e-9) == pytest.approx(56e-9, abs=0.2e-9)
    rise = np.interp(t, [0, 40e-9, 100e-9], [0.0, 0.4, 0.4])
    assert bench.settle_time(t, rise, 0.0, 100e-9) == pytest.approx(39.6e-9, abs=0.2e-9)


def test_settle_time_still_outside_gives_the_span():
    t = np.linspace(0, 100e-9, 1001)
    vs = np.interp(t, [0, 10e-9, 100e-9], [0, 0, 0.39])
    assert bench.settle_time(t, vs, 10e-9, 100e-9) == pytest.approx(90e-9)
    with pytest.raises(BenchError, match="no Vs"):
        bench.settle_time(t, vs, 200e-9, 300e-9)


# Bits

def test_align_finds_the_offset_and_counts_errors():
    sent = np.array(prbs.prbs7(127))
    received = np.concatenate(([0, 1, 1, 0, 0], sent, [1, 0]))
    assert bench.align_bits(received, sent, range(8)) == (5, 0)
    received[5 + 40] ^= 1
    received[5 + 90] ^= 1
    assert bench.align_bits(received, sent, range(8)) == (5, 2)


def test_align_fails_on_inverted_bits():
    sent = np.array(prbs.prbs7(127))
    received = np.concatenate(([0, 0, 0], 1 - sent, [0, 0, 0]))
    with pytest.raises(BenchError):
        bench.align_bits(received, sent, range(7))


def test_align_fails_on_a_tie_and_on_garbled_bits():
    with pytest.raises(BenchError, match="equally"):
        bench.align_bits([1, 0] * 12, [1, 0] * 8, [0, 2])
    with pytest.raises(BenchError, match="0 and 1"):
        bench.align_bits([0, 2, 1, 0, 1, 1, 0, 0, 1], [0, 1, 1, 0, 1, 1, 0, 0], [0, 1])
    with pytest.raises(BenchError, match="no offset"):
        bench.align_bits([1, 0, 1] * 4, prbs.prbs7(20), range(3))


def test_received_bits_at_a_known_delay():
    t, columns, times = exit_waves("standby", delay=2.1e-9)
    _, data = bench.sent_bits(times)
    vdiff = columns["v(rxp)"] - columns["v(rxn)"]
    errors, delay, eye_mv = bench.received_bits(t, vdiff, times, data[:127])
    assert errors == 0
    assert delay == pytest.approx(2.1e-9 + 50e-12 + UI / 2, abs=0.1 * UI)
    assert eye_mv == pytest.approx(100.0, abs=1.0)


def test_received_bits_count_a_flipped_bit():
    t, columns, times = exit_waves("standby", flip=17)
    _, data = bench.sent_bits(times)
    vdiff = columns["v(rxp)"] - columns["v(rxn)"]
    errors, _, _ = bench.received_bits(t, vdiff, times, data[:127])
    assert errors == 1


def test_received_bits_outside_the_delay_range_fail():
    # A receiver 6 ns behind the pre-driver inputs lies past the 4 ns searched
    t, columns, times = exit_waves("standby", delay=6e-9)
    _, data = bench.sent_bits(times)
    vdiff = columns["v(rxp)"] - columns["v(rxn)"]
    with pytest.raises(BenchError):
        bench.received_bits(t, vdiff, times, data[:127])


# Whole exits

def test_standby_exit_figures():
    def vs(t, times):
        # 3 % low for 50 ns after hs_en, 0.5 % high on the last idle word, 2 % low on data
        wave = np.full_like(t, bench.VS_TARGET)
        wave[(t > times.hs_on) & (t < times.hs_on + 50e-9)] *= 0.97
        wave[(t > times.live - WORD_CLOCK / 2) & (t < times.live)] *= 1.005
        wave[(t > times.live + 20e-9) & (t < times.live + 30e-9)] *= 0.98
        return wave

    t, columns, times = exit_waves("standby", vs=vs)
    result = bench.measure_exit(t, columns, "standby", VDD)
    assert result.vs_error_pct == pytest.approx(0.5, abs=1e-6)
    assert result.vs_low_pct == pytest.approx(-2.0, abs=1e-6)
    assert result.vs_high_pct == pytest.approx(0.5, abs=1e-6)
    assert (result.bit_errors, result.bits) == (0, 127)
    assert result.time_ns == pytest.approx(32 * WORD_CLOCK * 1e9, abs=0.01)
    assert result.recover_ns == pytest.approx(50.0, abs=0.01)


def test_sleep_exit_times_from_vreg_en():
    t, columns, times = exit_waves("sleep")
    result = bench.measure_exit(t, columns, "sleep", VDD)
    assert result.time_ns == pytest.approx(1920.0, abs=0.01)
    assert result.start_ns == 0.0
    assert result.bit_errors == 0


def test_exit_with_the_receiver_inverted_fails():
    t, columns, _ = exit_waves("standby", invert=True)
    with pytest.raises(BenchError):
        bench.measure_exit(t, columns, "standby", VDD)


def test_exit_with_a_missing_wave_fails():
    t, columns, _ = exit_waves("standby")
    del columns["v(park)"]
    with pytest.raises(BenchError, match="park"):
        bench.measure_exit(t, columns, "standby", VDD)


def test_exit_cut_short_fails():
    t, columns, times = exit_waves("standby")
    inside = t < times.live + 10e-9
    with pytest.raises(BenchError, match="ends"):
        bench.measure_exit(t[inside], {name: wave[inside] for name, wave in columns.items()}, "standby", VDD)


def test_status_marker_out_of_place_fails():
    t, columns, times = exit_waves("standby")
    columns[f"v({bench.MARKER})"] = np.where(t < times.live + WORD_CLOCK, 0.0, VDD)
    with pytest.raises(BenchError, match="STATUS"):
        bench.measure_exit(t, columns, "standby", VDD)


# Files

def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(BenchError, match="non-numeric"):
        bench.read_waves(CASES / "power_exit_garbled.txt")
    with pytest.raises(BenchError, match="header"):
        bench.read_waves(CASES / "power_exit_no_park.txt")
    with pytest.raises(BenchError, match="not found"):
        bench.read_waves(tmp_path / "exit.txt")


def test_analysis_times_of_both_parts():
    assert bench.analysis_seconds((CASES / "power_exit_two_times.log").read_text()) == (12.5, 312.5)
    with pytest.raises(BenchError, match="1 analysis"):
        bench.analysis_seconds((CASES / "power_exit_one_time.log").read_text())


def test_exits_without_the_sign_off_environment_fail(monkeypatch, tmp_path):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "REXT"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        bench.measure_exits(tmp_path)


def test_solver_failures_are_told_from_others():
    assert bench.solver_failure("Warning: source stepping failed")
    assert bench.solver_failure("Note: Transient op failed")
    assert bench.solver_failure("Error: timestep too small; time = 1.2e-07")
    assert not bench.solver_failure("Error: unable to open file exit.cir")
    assert not bench.solver_failure("Initial Transient Solution")
