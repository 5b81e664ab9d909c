"""Hand-off bench measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

import handoff
from benchlib import BenchError
from handoff import Point
from model import measure

CASES = Path(__file__).resolve().parent / "cases"


# Crossings

def test_crossing_of_a_ramp():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.2, 1.2])
    assert handoff.crossings(t, v, 0.6) == pytest.approx([0.5e-9], abs=1e-15)
    assert handoff.crossings(t, v, 0.3) == pytest.approx([0.25e-9], abs=1e-15)


def test_crossings_keep_their_direction():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.2, 0.0, 1.2])
    assert handoff.crossings(t, v, 0.6, +1) == pytest.approx([0.5e-9, 2.5e-9], abs=1e-15)
    assert handoff.crossings(t, v, 0.6, -1) == pytest.approx([1.5e-9], abs=1e-15)
    assert len(handoff.crossings(t, v, 0.6)) == 3


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 1.2]),
    ([0.0, 1e-9, 1e-9], [0.0, 0.6, 1.2]),
    ([0.0, 1e-9], [0.0, 0.6, 1.2]),
    ([0.0], [0.0]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(BenchError):
        handoff.crossings(t, v, 0.6)


def test_nearest_event_must_lie_close():
    assert handoff.nearest([1e-9, 2e-9, 3e-9], 2.1e-9, 0.2e-9, "ck300") == 2e-9
    with pytest.raises(BenchError, match="no event within"):
        handoff.nearest([1e-9, 3e-9], 2e-9, 0.2e-9, "ck300")
    with pytest.raises(BenchError, match="no event at all"):
        handoff.nearest([], 2e-9, 0.2e-9, "ck300")


# Clock delays

def test_delays_take_the_latest_start_before_each_end():
    starts = [1.0e-9, 2.0e-9, 3.0e-9]
    ends = [1.3e-9, 2.4e-9, 3.2e-9]
    assert handoff.delays_after(starts, ends) == pytest.approx([0.3e-9, 0.4e-9, 0.2e-9], abs=1e-15)


def test_delays_with_swapped_edges_differ():
    # sclk 0.36 ns after the falling ckdiv edge, ck300 0.25 ns after the rising one
    rising, falling = [1.0e-9, 2.6667e-9], [1.8333e-9, 3.5e-9]
    sclk = [f + 0.36e-9 for f in falling]
    assert handoff.delays_after(falling, sclk) == pytest.approx([0.36e-9] * 2, abs=1e-15)
    assert handoff.delays_after(rising, sclk) == pytest.approx([1.1933e-9] * 2, abs=1e-15)


def test_capture_delay_takes_the_first_ck300_edge_after_sclk():
    sclk = [3.93e-9, 7.26e-9]
    ck300 = [2.98e-9, 6.30e-9, 9.65e-9]
    assert handoff.capture_delays(sclk, ck300) == pytest.approx([2.37e-9, 2.39e-9], abs=1e-15)


def test_capture_delay_with_no_later_edge_fails():
    with pytest.raises(BenchError):
        handoff.capture_delays([10e-9], [2.98e-9, 6.30e-9])


# One capture

def read_case(name):
    return measure.read_wrdata(CASES / name, ["v(ck300)", "v(q0)"])


def test_capture_from_a_waveform_file():
    t, waves = read_case("handoff_capture.txt")
    edge = handoff.crossings(t, waves["v(ck300)"], 0.6, +1)[0]
    assert edge == pytest.approx(1.0e-9, abs=1e-15)
    delay, failed = handoff.capture(t, waves["v(q0)"], edge, 1.5e-9, True, 0.6)
    assert delay == pytest.approx(80e-12, abs=1e-15)
    assert not failed


def test_capture_at_the_wrong_level_fails():
    t, waves = read_case("handoff_capture.txt")
    delay, failed = handoff.capture(t, waves["v(q0)"], 1.0e-9, 1.5e-9, False, 0.6)
    assert delay is None and failed


def test_capture_with_nothing_to_switch_has_no_delay():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([1.2, 1.2, 1.2])
    assert handoff.capture(t, v, 0.5e-9, 1.5e-9, True, 0.6) == (None, False)


def test_capture_takes_the_last_crossing_of_a_glitch():
    t = np.array([0.0, 1.0, 1.05, 1.1, 1.15, 1.2, 1.6]) * 1e-9
    v = np.array([0.0, 0.0, 1.2, 0.0, 1.2, 1.2, 1.2])
    delay, failed = handoff.capture(t, v, 1.0e-9, 1.5e-9, True, 0.6)
    assert delay == pytest.approx(125e-12, abs=1e-15)
    assert not failed


def test_capture_window_outside_the_run_fails():
    t, waves = read_case("handoff_capture.txt")
    with pytest.raises(BenchError, match="outside the run"):
        handoff.capture(t, waves["v(q0)"], 1.0e-9, 2.0e-9, True, 0.6)


@pytest.mark.parametrize("name", ["handoff_capture_nan.txt", "handoff_capture_truncated.txt"])
def test_garbled_waveform_files_fail(name):
    with pytest.raises(measure.WaveformError):
        read_case(name)


# Thresholds

def test_threshold_interpolates_in_the_log_of_the_push_out():
    # 5 % at 300 ps and 20 % at 250 ps: 10 % lies half way in the logarithm
    points = [Point(300e-12, 0.05, False), Point(250e-12, 0.20, False), Point(400e-12, 0.01, False)]
    assert handoff.threshold(points) == pytest.approx(275e-12, abs=1e-16)


def test_threshold_ignores_the_order_of_the_points():
    points = [Point(250e-12, 0.20, False), Point(400e-12, 0.01, False), Point(300e-12, 0.05, False)]
    assert handoff.threshold(points) == pytest.approx(275e-12, abs=1e-16)


def test_threshold_of_negative_hold_offsets():
    points = [Point(-60e-12, 0.02, False), Point(-100e-12, 0.05, False), Point(-140e-12, 0.20, False)]
    assert handoff.threshold(points) == pytest.approx(-120e-12, abs=1e-16)


def test_threshold_next_to_a_failed_capture_is_the_passing_offset():
    points = [Point(160e-12, 0.01, False), Point(90e-12, math.inf, True)]
    assert handoff.threshold(points) == pytest.approx(160e-12)


def test_threshold_below_the_sweep_fails():
    with pytest.raises(BenchError, match="below the sweep"):
        handoff.threshold([Point(300e-12, 0.02, False), Point(200e-12, 0.05, False)])


def test_threshold_above_the_sweep_fails():
    with pytest.raises(BenchError, match="above the sweep"):
        handoff.threshold([Point(300e-12, 0.12, False), Point(200e-12, 0.5, False)])


def test_worst_direction_in_both_orders():
    first = {("latch", "setup", True): 316e-12, ("latch", "setup", False): 352e-12,
             ("latch", "hold", True): -125e-12, ("latch", "hold", False): -110e-12}
    second = {("latch", "setup", True): 352e-12, ("latch", "setup", False): 316e-12,
              ("latch", "hold", True): -110e-12, ("latch", "hold", False): -125e-12}
    for thresholds in (first, second):
        found = handoff.worst(thresholds)
        assert found["latch", "setup"] == pytest.approx(352e-12)
        assert found["latch", "hold"] == pytest.approx(-110e-12)


# Output delays

def test_output_delays_of_known_figures():
    period = 10e-9 / 3
    out_max, out_min = handoff.output_delays(2.4e-9, 2.4e-9, 0.35e-9, -0.1e-9)
    # latest arrival 2.4 - 0.35 - 1.0 = 1.05 ns, earliest 2.4 - 0.1 + 1.0 - 3.333 = -0.033 ns
    assert out_max == pytest.approx(period - 1.05e-9, abs=1e-15)
    assert out_min == pytest.approx(0.0333333e-9, abs=1e-15)


def test_output_delays_take_each_capture_edge_its_own_way():
    early, late = 2.37e-9, 2.39e-9
    out_max, out_min = handoff.output_delays(early, late, 0.3e-9, 0.0)
    swapped_max, swapped_min = handoff.output_delays(late, early, 0.3e-9, 0.0)
    assert out_max - swapped_max == pytest.approx(0.02e-9, abs=1e-15)
    assert out_min - swapped_min == pytest.approx(-0.02e-9, abs=1e-15)


def test_larger_setup_and_hold_tighten_both_delays():
    out_max, out_min = handoff.output_delays(2.4e-9, 2.4e-9, 0.3e-9, -0.1e-9)
    more_max, more_min = handoff.output_delays(2.4e-9, 2.4e-9, 0.4e-9, 0.0)
    assert more_max - out_max == pytest.approx(0.1e-9, abs=1e-15)
    assert more_min - out_min == pytest.approx(-0.1e-9, abs=1e-15)


# Data schedule

def test_sweep_offsets_lie_inside_their_windows():
    scale = 0.37e-9
    for test in handoff.schedule(scale):
        if test.use != "sweep":
            continue
        if test.kind == "latch":
            high, low = handoff.LATCH_WINDOWS[test.role]
        else:
            high, _, low = handoff.FLOP_WINDOWS[test.role]
        assert low * scale <= test.offset <= high * scale


def test_every_direction_has_four_latch_offsets_from_two_instances():
    tests = [test for test in handoff.schedule(0.37e-9) if test.use == "sweep" and test.kind == "latch"]
    for role in ("setup", "hold"):
        for rising in (0, 1):
            chosen = [test for test in tests if test.role == role and handoff.level(test.edge) == rising]
            assert len({test.offset for test in chosen}) == 4
            assert len({test.instance for test in chosen}) == 2


def test_flops_fail_only_where_no_latch_follows():
    tests = handoff.schedule(0.37e-9)
    for role in ("setup", "hold"):
        failing = handoff.FLOP_WINDOWS[role][2] * 0.37e-9
        edges = sorted((test.edge, test.instance) for test in tests
                       if test.kind == "flop" and test.use and test.offset == pytest.approx(failing))
        assert [edge for edge, _ in edges] == [handoff.LAST_LATCH_EDGE, handoff.EDGES - 1]
        assert edges[0][1] != edges[1][1]
    latch_edges = {test.edge for test in tests if test.kind == "latch" and test.use}
    assert max(latch_edges) == handoff.LAST_LATCH_EDGE


def test_every_input_changes_once_a_period_and_captures_the_common_bit():
    tests = handoff.schedule(0.37e-9)
    changes = handoff.transitions(tests, 3e-9)
    for test in tests:
        found = changes[handoff.data_input(test)]
        levels = [level for _, level in found]
        assert all(a != b for a, b in zip(levels[1:], levels[2:]))
        # the change that sets the bit of an edge comes before a setup edge and after a hold edge
        index = test.edge if test.role == "setup" else test.edge - 1
        if index >= 0:
            assert levels[index] == handoff.level(test.edge)


def test_setup_change_comes_before_its_edge_and_hold_change_after():
    first = 3e-9
    tests = [handoff.Test(0, "latch", "setup", 3, 300e-12, "sweep"),
             handoff.Test(2, "latch", "hold", 3, -100e-12, "sweep")]
    changes = handoff.transitions(tests, first)
    edge = first + 3 * handoff.SCLK_PERIOD - handoff.PIN_DELAY
    assert changes["ser8_0"] == [(pytest.approx(edge - 300e-12), 1)]
    assert changes["ser8_2"] == [(pytest.approx(edge - 100e-12), 0)]


def test_pwl_centres_each_edge_on_its_change():
    text = handoff.pwl([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.2)
    values = [float(field) for field in text.split()]
    assert values == pytest.approx([0, 0, 0.975e-9, 0, 1.025e-9, 1.2, 2.975e-9, 1.2, 3.025e-9, 0])


def test_pwl_with_overlapping_changes_fails():
    with pytest.raises(BenchError, match="overlap"):
        handoff.pwl([(1e-9, 1), (1.02e-9, 0)], 1.2)


def test_ck90_source_edge_before_a_capture_edge():
    edge = handoff.ck90_source_edge(2.98e-9)
    assert edge == pytest.approx(0.5e-9 + handoff.UI + 25e-12 + handoff.benchlib.PHASE_PERIOD, abs=1e-15)
    with pytest.raises(BenchError):
        handoff.ck90_source_edge(0.5e-9)
