"""Power-state bench tests"""

import math
from pathlib import Path

import numpy as np
import pytest

import lane
import power
from benchlib import UI, WORD_CLOCK, BenchError
from model import prbs

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def parked(padp_mv, padn_mv):
    return power.ParkLevels(100.0, 1.0, padp_mv, padn_mv, 400.0, {})


def decay(t, start, volts, tau):
    """A pad that holds volts until start and then decays with time constant tau."""
    return np.where(t < start, volts, volts * np.exp(-(t - start) / tau))


# Parked currents

def test_park_table_known_answer():
    # 250 uA over the last nanosecond after 1 mA before it, 1.25 uA from vref
    t, columns = power.read_table(CASES / "power_park.txt", power.PARK_WAVES)
    level = power.park_levels(t, columns)
    assert level.supply_ua == pytest.approx(250.0, rel=1e-6)
    assert level.vref_ua == pytest.approx(1.25, rel=1e-6)
    assert level.padp_mv == pytest.approx(1.5, rel=1e-6)
    assert level.padn_mv == pytest.approx(-0.5, rel=1e-6)
    assert level.vs_mv == pytest.approx(400.0, rel=1e-6)
    assert level.split_ua["regulator"] == pytest.approx(240.0, rel=1e-6)
    assert level.split_ua["driver_vs"] == pytest.approx(1.0, rel=1e-6)


def test_average_is_weighted_by_time():
    # One long step at 100 uA and many short ones at 300 uA average to 200 uA, not near 300
    t = np.concatenate(([0.0, 0.5e-9], np.linspace(0.5e-9 + 1e-12, 1e-9, 50)))
    current = np.where(t <= 0.5e-9, -100e-6, -300e-6)
    columns = {name: np.zeros_like(t) for name in power.PARK_WAVES}
    columns["i(vdd)"] = current
    level = power.park_levels(t, columns, average=1e-9)
    assert level.supply_ua == pytest.approx(200.0, rel=0.01)


def test_supply_that_takes_current_fails():
    t, columns = power.read_table(CASES / "power_park.txt", power.PARK_WAVES)
    columns["i(vdd)"] = -columns["i(vdd)"]
    with pytest.raises(BenchError, match="delivers"):
        power.park_levels(t, columns)


def test_missing_park_column_fails():
    t, columns = power.read_table(CASES / "power_park.txt", power.PARK_WAVES)
    del columns["i(vref)"]
    with pytest.raises(BenchError, match="i\\(vref\\)"):
        power.park_levels(t, columns)


def test_nan_park_column_fails():
    t, columns = power.read_table(CASES / "power_park.txt", power.PARK_WAVES)
    columns["v(outp)"][-1] = math.nan
    with pytest.raises(BenchError, match="not finite"):
        power.park_levels(t, columns)


def test_run_shorter_than_the_average_fails():
    t, columns = power.read_table(CASES / "power_park.txt", power.PARK_WAVES)
    with pytest.raises(BenchError, match="less than"):
        power.park_levels(t, columns, average=5e-9)


@pytest.mark.parametrize("name", ["power_park_garbled.txt", "power_park_header_only.txt", "no_such_table.txt"])
def test_bad_park_table_fails(name):
    with pytest.raises(BenchError):
        power.read_table(CASES / name, power.PARK_WAVES)


def test_worst_pads_in_both_orders():
    first, second = parked(3.0, -4.0), parked(1.0, 2.0)
    for levels in ([first, second], [second, first]):
        pad, diff = power.worst_pads(levels)
        assert pad == pytest.approx(4.0)
        assert diff == pytest.approx(7.0)


def test_worst_pads_needs_a_run():
    with pytest.raises(BenchError):
        power.worst_pads([])


# Stopped phases

def test_phases_stop_with_ck0_and_ck90_high():
    levels = {}
    for line in power.stopped_phases(1.2):
        if line.startswith("vck"):
            values = line[line.index("pwl(") + 4:-1].split()
            times, volts = [float(x) for x in values[0::2]], [float(x) for x in values[1::2]]
            assert max(times) <= power.STOP_AT
            assert times == sorted(times)
            levels[line.split()[0]] = volts[-1]
    assert levels == {"vck0": 1.2, "vck90": 1.2, "vck180": 0.0, "vck270": 0.0}


def test_phases_start_in_quadrature():
    first = {}
    for line in power.stopped_phases(1.2):
        if line.startswith("vck"):
            values = line[line.index("pwl(") + 4:-1].split()
            first[line.split()[0]] = float(values[1])
    assert first == {"vck0": 0.0, "vck90": 0.0, "vck180": 1.2, "vck270": 1.2}


# Lane port

def test_lane_takes_park_on_both_pre_drivers():
    ports, body = lane.read_subckt(ROOT / "spice" / "tx_lane.sp", "tx_lane")
    assert "park" in ports
    pre_drivers = [fields for fields in body if fields[-1] == "tx_predrv"]
    assert len(pre_drivers) == 2
    for fields in pre_drivers:
        assert fields[8] == "park"


def test_entry_ports_feed_ser8_through_the_stage():
    ports = power.entry_ports().split()
    assert ports[8:16] == power.LANE_SER8
    assert "park_hold" in ports and "hs_en_hold" in ports
    assert len(ports) == len(lane.LANE_PORTS.split())


# Entry figures

def test_crossings_known_times():
    t = np.linspace(0, 10e-9, 10001)
    v = np.sin(2 * math.pi * 1e8 * t)
    rising = power.crossings(t, v, 0.5)
    falling = power.crossings(t, v, 0.5, rising=False)
    assert rising[0] == pytest.approx(1e-8 / 12, abs=2e-12)
    assert falling[0] == pytest.approx(1e-8 * 5 / 12, abs=2e-12)


def test_park_settle_known_answer():
    # 100 mV decaying with 1 ns reaches 5 mV ln(20) ns after the cut, 1 ns after the boundary
    t = np.arange(0, 20e-9, 1e-12)
    pad = decay(t, 3e-9, 0.1, 1e-9)
    settle = power.park_settle(t, [pad, np.zeros_like(t)], 2e-9)
    assert settle == pytest.approx(1e-9 + math.log(20) * 1e-9, rel=1e-3)


def test_park_settle_takes_the_later_pad_in_both_orders():
    t = np.arange(0, 20e-9, 1e-12)
    early = decay(t, 3e-9, 0.1, 0.5e-9)
    late = decay(t, 3e-9, -0.1, 2e-9)
    expected = 1e-9 + math.log(20) * 2e-9
    assert power.park_settle(t, [early, late], 2e-9) == pytest.approx(expected, rel=1e-3)
    assert power.park_settle(t, [late, early], 2e-9) == pytest.approx(expected, rel=1e-3)


def test_park_settle_fails_on_a_pad_that_stays_up():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(BenchError, match="still"):
        power.park_settle(t, [np.full_like(t, 0.02)], 2e-9)


def test_park_settle_fails_without_a_hold():
    t = np.arange(0, 10e-9, 1e-12)
    pad = decay(t, 3e-9, 0.1, 1.5e-9)
    with pytest.raises(BenchError, match="before the end"):
        power.park_settle(t, [pad], 2e-9, hold=3e-9)


def test_park_settle_fails_outside_the_run():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(BenchError, match="outside"):
        power.park_settle(t, [np.zeros_like(t)], 12e-9)


def test_pulse_after_takes_either_sign():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.zeros_like(t)
    v[(t > 1e-9) & (t < 2e-9)] = 0.08
    v[(t > 6e-9) & (t < 6.3e-9)] = -0.03
    assert power.pulse_after(t, v, 3e-9) == pytest.approx(0.03)
    assert power.pulse_after(t, -v, 3e-9) == pytest.approx(0.03)
    assert power.pulse_after(t, v, 0.5e-9) == pytest.approx(0.08)


def test_pulse_after_fails_on_nan():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.zeros_like(t)
    v[-5] = math.nan
    with pytest.raises(BenchError, match="not finite"):
        power.pulse_after(t, v, 3e-9)


def sent_words(words):
    """Bits and times as lane.sent_stream gives them, one word per word clock from 1 ns."""
    bits, times = [], []
    for index, word in enumerate(words):
        for half in range(2):
            fall = 1e-9 + index * WORD_CLOCK + (half + 0.5) * WORD_CLOCK / 2
            for bit in range(8):
                bits.append(word[8 * half + bit])
                times.append(fall + bit * UI)
    return np.array(bits, dtype=np.uint8), np.array(times)


def test_compared_bits_finds_data_and_idle():
    data = prbs.prbs7(16 * power.DATA_WORDS)
    words = [power.IDLE_BITS] + [data[16 * k:16 * k + 16] for k in range(power.DATA_WORDS)]
    words += [power.IDLE_BITS, power.IDLE_BITS]
    stream, times = sent_words(words)
    first_edge = 1e-9 + WORD_CLOCK
    end_edge = 1e-9 + (power.DATA_WORDS + 2) * WORD_CLOCK
    first, last = power.compared_bits(stream, times, first_edge, end_edge)
    assert (first, last) == (16, 16 * (power.DATA_WORDS + 2) - 1)


def test_compared_bits_fails_without_the_idle_word():
    data = prbs.prbs7(16 * (power.DATA_WORDS + 1))
    words = [power.IDLE_BITS] + [data[16 * k:16 * k + 16] for k in range(power.DATA_WORDS + 1)]
    stream, times = sent_words(words + [power.IDLE_BITS])
    with pytest.raises(BenchError, match="not the idle word"):
        power.compared_bits(stream, times, 1e-9 + WORD_CLOCK, 1e-9 + (power.DATA_WORDS + 2) * WORD_CLOCK)


def test_compared_bits_fails_on_a_short_stream():
    data = prbs.prbs7(16 * power.DATA_WORDS)
    words = [power.IDLE_BITS] + [data[16 * k:16 * k + 16] for k in range(power.DATA_WORDS)]
    stream, times = sent_words(words)
    with pytest.raises(BenchError, match="bits were sent"):
        power.compared_bits(stream, times, 1e-9 + WORD_CLOCK, 1e-9 + (power.DATA_WORDS + 2) * WORD_CLOCK)


def test_park_deck_runs_every_state_and_temperature():
    settings = {"vdd": 1.2, "corner": "tt", "header": Path("header.spice"), "netlist": Path("cells.spice")}
    legs = {"mup": 33, "pup": 13, "mdn": 31, "pdn": 13}
    tables = {("standby", 25): "a.txt", ("sleep", 85): "b.txt"}
    deck = power.park_deck(settings, legs, tables)
    control = deck[deck.index(".control"):]
    assert control.count("option temp=25") == 1 and control.count("option temp=85") == 1
    standby = control.index("option temp=25")
    assert control[standby + 1:standby + 3] == ["alter v_reg_en dc=1.2", "alter v_bleed_hold dc=0"]
    sleep = control.index("option temp=85")
    assert control[sleep + 1:sleep + 3] == ["alter v_reg_en dc=0", "alter v_bleed_hold dc=1.2"]
    assert "v_hs_hold hs_hold_src 0 0" in deck and "v_park_hold park_hold_src 0 {vdd}" in deck
    assert "v_leg_mup_0 leg_mup_0_src 0 {vdd}" in deck and "v_leg_mup_1 leg_mup_1_src 0 0" in deck
    assert ".options method=gear" in deck


def test_pulse_above_decay_ignores_a_falling_tail():
    t = np.arange(0, 10e-9, 1e-12)
    tail = decay(t, 1e-9, -0.05, 0.5e-9)
    assert power.pulse_above_decay(t, tail, 1e-9) == pytest.approx(0.0, abs=1e-12)


def test_pulse_above_decay_measures_a_bump_of_either_sign():
    t = np.arange(0, 10e-9, 1e-12)
    tail = decay(t, 1e-9, -0.05, 0.2e-9)
    bump = np.where((t > 5e-9) & (t < 5.4e-9), 0.025, 0.0)
    assert power.pulse_above_decay(t, tail + bump, 1e-9) == pytest.approx(0.025, rel=1e-3)
    assert power.pulse_above_decay(t, tail - bump, 1e-9) == pytest.approx(0.025, rel=1e-3)
    assert power.pulse_above_decay(t, -(tail + bump), 1e-9) == pytest.approx(0.025, rel=1e-3)
