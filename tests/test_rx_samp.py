"""Sampler bench tests"""

import pathlib

import pytest

import rx_samp
from benchlib import BenchError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_results_from_a_run():
    found = rx_samp.results((CASES / "rx_samp_tt.log").read_text())
    assert found["trim_code"] == 13
    assert found["trip_middle_mv"] == pytest.approx(4.83398)
    assert "qend" not in found


def test_figures_from_a_run():
    figures = rx_samp.figures(rx_samp.results((CASES / "rx_samp_tt.log").read_text()))
    assert figures["offset_before_mv"] == pytest.approx(4.83398)
    assert figures["offset_after_mv"] == pytest.approx(0.185547)
    assert figures["trim_range_mv"] == pytest.approx(min(4.83398 + 22.2754, 30.8496 - 4.83398))
    assert figures["trim_step_mv"] == pytest.approx((30.8496 + 22.2754) / 31)

    # Worst of both outputs, both ways, at the window ends only
    found = rx_samp.results((CASES / "rx_samp_tt.log").read_text())
    ends = [value for name, value in found.items()
            if name.startswith("clk_to_") and not name.endswith("cm30")]
    assert figures["clk_to_q_ps"] == pytest.approx(max(ends))


def test_missing_result_fails():
    with pytest.raises(BenchError, match="trip_code31_mv"):
        rx_samp.figures(rx_samp.results((CASES / "rx_samp_missing.log").read_text()))


def test_decision_is_read_before_ck_falls():
    high_end = rx_samp.FIRST_EDGE + rx_samp.PERIOD / 2
    assert rx_samp.FIRST_EDGE + rx_samp.READ_AFTER < high_end - rx_samp.CLOCK_EDGE


def test_control_searches_each_common_mode():
    lines = rx_samp.control(1.2)
    searches = [line for line in lines if "linear trim search" in line]
    assert len(searches) == len(rx_samp.WINDOW)
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "set num_threads=1" in lines
