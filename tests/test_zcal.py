"""Calibration bench measurement tests"""

import pathlib

import numpy as np
import pytest

import zcal
from benchlib import BenchError
from model import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2
SETTINGS = {"vdd": VDD, "rext": 50.0}


class Waveform:
    """Synthetic calibration run on a 1 ns grid, built piece by piece."""

    def __init__(self, drivers=False):
        self.vectors = zcal.saved_vectors(drivers)
        self.rows = []
        self.state = {name: 0.0 for name in self.vectors}

    def set_bus(self, name, width, value):
        for bit in range(width):
            self.state[f"v({name}_{bit})"] = VDD if value >> bit & 1 else 0.0

    def set_code(self, code):
        self.set_bus("vs_code", 5, code)
        for bit in range(5):
            self.state[f"v(reg_c{bit})"] = VDD if code >> bit & 1 else 0.0
        self.state["v(vreg_en)"] = VDD

    def hold(self, points, **values):
        for name, value in values.items():
            self.state[f"v({name})"] = value
        for _ in range(points):
            self.rows.append(dict(self.state))

    def strobe(self, seen, high):
        """One comparator strobe with vcal - vhalf at seen and its decision."""
        self.hold(1, cmp_clk=0.0)
        self.hold(1, cmp_clk=VDD, vcal=0.1 + seen, vhalf=0.1)
        self.hold(3, cmp_clk=VDD, cmp_out=VDD if high else 0.0)

    def measure(self, levels):
        """Measurement steps, four points each, with (vs, outp, outn) per step."""
        for step, (vs, outp, outn) in enumerate(levels):
            self.set_bus("step", 6, step)
            self.hold(4, measuring=VDD, vs=vs, outp=outp, outn=outn)
        self.set_bus("step", 6, 0)
        self.hold(2, measuring=0.0)

    def columns(self):
        t = np.arange(len(self.rows)) * 1e-9
        return t, {name: np.array([row[name] for row in self.rows]) for name in self.vectors}

    def write(self, path):
        t, columns = self.columns()
        lines = [" ".join(["time"] + self.vectors)]
        for index, time in enumerate(t):
            lines.append(" ".join([f"{time:.4e}"] + [f"{columns[name][index]:.6g}" for name in self.vectors]))
        pathlib.Path(path).write_text("\n".join(lines) + "\n")


def good_swing(wave, code, pu, pd, levels):
    """A calibration whose searches end on changed decisions, then its steps."""
    wave.set_code(code)
    wave.hold(2, vs=0.2, zq=0.09, sel_pd=0.0, hs_en=0.0, cmp_out=0.0)

    # PU search ends between -1 and +0.5 mV, PD search between +1 and -0.2 mV
    for seen, high in ((-3e-3, False), (-2e-3, False), (-1e-3, False), (0.5e-3, True)):
        wave.strobe(seen, high)
    wave.hold(1, sel_pd=VDD)
    for seen, high in ((2e-3, True), (1e-3, True), (-0.2e-3, False)):
        wave.strobe(seen, high)

    # Replica at 0.2 V over 50 ohm, just before high speed
    wave.hold(3, sel_pd=0.0, vs=0.2, zq=0.2 * 50 / 101)
    wave.set_bus("code_pu", 6, pu)
    wave.set_bus("code_pd", 6, pd)
    wave.set_bus("status", 5, 0b10001)
    wave.hold(2, hs_en=VDD)
    wave.measure(levels)


def failed_swing(wave, code, status):
    """A calibration that ends in error with the default codes held."""
    wave.set_code(code)
    wave.set_bus("status", 5, 0)
    wave.hold(2, hs_en=0.0, sel_pd=0.0)
    for _ in range(4):
        wave.strobe(-5e-3, False)
    wave.set_bus("code_pu", 6, 48)
    wave.set_bus("code_pd", 6, 48)
    wave.set_bus("status", 5, status)
    wave.hold(2)
    wave.measure([(0.4, 0.3, 0.1), (0.4, 0.1, 0.3)])


ONE_ZERO = [(0.4, 0.29, 0.09), (0.4, 0.11, 0.31)]


def two_swings(first_status=None, second_status=None):
    wave = Waveform()
    if first_status is None:
        good_swing(wave, 11, 46, 47, ONE_ZERO)
    else:
        failed_swing(wave, 11, first_status)
    if second_status is None:
        good_swing(wave, 27, 49, 47, ONE_ZERO)
    else:
        failed_swing(wave, 27, second_status)
    wave.hold(2, finished=VDD)
    return wave


def parse(wave, swings=(11, 27), steps=2):
    t, columns = wave.columns()
    found = zcal.segments(t, columns, VDD)
    results, begin = [], 0
    for code, seen in zip(swings, found):
        results.append(zcal.swing_result(t, columns, seen, begin, code, steps, SETTINGS, False))
        begin = max(seen["steps"].values())
    return found, results


def test_segments_sample_before_each_step_ends():
    wave = two_swings()
    t, columns = wave.columns()
    found = zcal.segments(t, columns, VDD)
    assert len(found) == 2
    for seen in found:
        assert sorted(seen["steps"]) == [0, 1]
        # Each step lasts 4 points; its sample is 0.5 ns before the last one
        one, zero = seen["steps"][0], seen["steps"][1]
        assert zero - one == 4
        assert columns["v(measuring)"][one] > VDD / 2
        assert columns["v(measuring)"][one + 1] > VDD / 2


def test_codes_status_and_replica_known():
    _, results = parse(two_swings())
    first, second = results
    assert (first["pu"], first["pd"], first["status"]) == (46, 47, 0b10001)
    assert (second["pu"], second["pd"]) == (49, 47)
    assert not first["error"] and not second["error"]
    assert first["replica_ohm"] == pytest.approx(51.0, rel=1e-6)


def test_offset_bracket_known():
    _, results = parse(two_swings())
    low, high = results[0]["offset_bracket_mv"]
    assert low == pytest.approx(-0.2, abs=1e-6)
    assert high == pytest.approx(0.5, abs=1e-6)
    assert results[1]["offset_bracket_mv"] == pytest.approx((-0.2, 0.5), abs=1e-6)


@pytest.mark.parametrize("order", ["error_first", "error_second"])
def test_error_is_measured_at_held_codes(order):
    # A PU time-out in either swing keeps its STATUS and still gives levels
    if order == "error_first":
        wave, failed, good = two_swings(first_status=0b00011), 0, 1
    else:
        wave, failed, good = two_swings(second_status=0b00011), 1, 0
    _, results = parse(wave)
    assert results[failed]["error"]
    assert results[failed]["status"] == 0b00011
    assert (results[failed]["pu"], results[failed]["pd"]) == (48, 48)
    assert results[failed]["replica_ohm"] is None
    assert results[failed]["offset_bracket_mv"] is None
    values = zcal.resistances(results[failed]["levels"])
    assert values["pullup_p"] == pytest.approx(50.0)
    assert not results[good]["error"]
    assert results[good]["offset_bracket_mv"] == pytest.approx((-0.2, 0.5), abs=1e-6)


def test_report_prints_status_and_skips_replica_on_error(capsys):
    _, results = parse(two_swings(second_status=0b01001))
    for result in results:
        zcal.report(result)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["status_200"]) == 17
    assert float(printed["status_400"]) == 9
    assert float(printed["pu_code_400"]) == 48
    assert "replica_pu_half_ohm_200" in printed
    assert "replica_pu_half_ohm_400" not in printed
    assert "cmp_offset_above_mv_400" not in printed


def test_resistances_known_and_not_swapped():
    # Pull-up of p is 55 ohm with a one, pull-down of p 55 ohm with a zero
    values = zcal.resistances({0: ONE_ZERO[0], 1: ONE_ZERO[1]})
    assert values["pullup_p"] == pytest.approx(55.0)
    assert values["pulldown_n"] == pytest.approx(45.0)
    assert values["pullup_n"] == pytest.approx(45.0)
    assert values["pulldown_p"] == pytest.approx(55.0)


def test_resistances_fail_without_current_or_steps():
    with pytest.raises(BenchError):
        zcal.resistances({0: (0.4, 0.1, 0.3), 1: ONE_ZERO[1]})
    with pytest.raises(BenchError):
        zcal.resistances({0: ONE_ZERO[0]})


def test_missing_step_fails():
    wave = Waveform()
    good_swing(wave, 11, 46, 47, ONE_ZERO[:1])
    t, columns = wave.columns()
    found = zcal.segments(t, columns, VDD)
    with pytest.raises(BenchError):
        zcal.swing_result(t, columns, found[0], 0, 11, 2, SETTINGS, False)


def test_wrong_regulator_code_fails():
    # The logic drives code 27 while the bench still holds 11
    wave = Waveform()
    good_swing(wave, 11, 46, 47, ONE_ZERO)
    for index in range(len(wave.rows) - 12, len(wave.rows)):
        wave.rows[index]["v(reg_c4)"] = 0.0
        wave.rows[index]["v(vs_code_4)"] = VDD
    t, columns = wave.columns()
    found = zcal.segments(t, columns, VDD)
    with pytest.raises(BenchError):
        zcal.swing_result(t, columns, found[0], 0, 27, 2, SETTINGS, False)


def test_read_calibration_file(tmp_path):
    path = tmp_path / "calibration.txt"
    two_swings(second_status=0b00101).write(path)
    results = zcal.read_calibration(path, zcal.saved_vectors(False), [11, 27], 2, SETTINGS, False)
    assert [result["status"] for result in results] == [0b10001, 0b00101]


def test_read_calibration_counts_swings(tmp_path):
    path = tmp_path / "calibration.txt"
    two_swings().write(path)
    with pytest.raises(BenchError):
        zcal.read_calibration(path, zcal.saved_vectors(False), [11, 27, 0], 2, SETTINGS, False)


def test_read_calibration_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        zcal.read_calibration(tmp_path / "none.txt", zcal.saved_vectors(False), [11], 2, SETTINGS, False)


@pytest.mark.parametrize("case", ["zcal_garbled.txt", "zcal_truncated.txt"])
def test_read_calibration_garbled(case):
    with pytest.raises(measure.WaveformError):
        zcal.read_calibration(CASES / case, zcal.saved_vectors(False), [11], 2, SETTINGS, False)


@pytest.mark.parametrize("previous, code, expected", [
    (11, 27, "v(vs_code_4) gt 0.6"),
    (27, 11, "v(vs_code_4) lt 0.6"),
    (31, 11, "v(vs_code_2) lt 0.6"),
    (0, 31, "v(vs_code_0) gt 0.6"),
])
def test_swing_trigger(previous, code, expected):
    assert zcal.swing_trigger(previous, code, VDD) == expected


def test_swing_trigger_needs_a_change():
    with pytest.raises(BenchError):
        zcal.swing_trigger(11, 11, VDD)
    with pytest.raises(BenchError):
        zcal.swing_trigger(11, 32, VDD)


def test_control_deletes_each_swing_stop():
    vectors = ["v(a)", "v(b)", "v(c)"]
    lines = zcal.control(vectors, [0, 31, 11, 27], VDD, 1e-6)
    # Saves take 1 to 3, the end stop 4, then one stop per swing change
    assert [line for line in lines if line.startswith("delete")] == ["delete 5", "delete 6", "delete 7"]
    assert lines.count("resume") == 3
    last = lines.index("* swing code 27")
    assert "alter v_reg_c4 dc = 1.2" in lines[last:]
    assert "alter v_reg_c2 dc = 0" in lines[last:]


def test_control_single_swing_has_no_resume():
    lines = zcal.control(["v(a)"], [11], VDD, 1e-6)
    assert "resume" not in lines
    assert not any(line.startswith("delete") for line in lines)


def held(pu, pd, status=0b10001):
    return {"pu": pu, "pd": pd, "status": status}


def test_calibration_errors_count():
    # Done, PU time-out, window error with done, high speed on
    results = [held(48, 48, 0b00001), held(48, 48, 0b00011), held(48, 48, 0b01001), held(49, 47)]
    assert zcal.calibration_errors(results) == 2
    assert zcal.calibration_errors([held(49, 47), held(46, 47)]) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_window_margin_takes_the_nearest_edge(order):
    # 58 is 2 legs from 60, 37 is 1 leg from 36
    results = [held(40, 58), held(37, 50)][::order]
    assert zcal.window_margin(results) == 1
    assert zcal.window_margin([held(40, 58)]) == 2


def test_window_margin_outside_is_negative():
    assert zcal.window_margin([held(34, 48)]) == -2
    assert zcal.window_margin([held(48, 63)]) == -3


def test_window_margin_needs_results():
    with pytest.raises(BenchError):
        zcal.window_margin([])


def test_control_careful_settings():
    fast = zcal.control(["v(a)"], [11, 27], VDD, 1e-6)
    careful = zcal.control(["v(a)"], [11, 27], VDD, 1e-6, careful=True)
    assert "set xtrtol=7" in fast and "set xtrtol=7" not in careful
    assert [line for line in fast if line.startswith("tran")] == ["tran 20p 1.0000e-06 0 1e-09"]
    assert [line for line in careful if line.startswith("tran")] == ["tran 20p 1.0000e-06 0 1e-10"]
    # Both keep the same stop numbering
    assert [line for line in fast if line.startswith("delete")] == ["delete 3"]
    assert [line for line in careful if line.startswith("delete")] == ["delete 3"]
