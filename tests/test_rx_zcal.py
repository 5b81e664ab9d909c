"""Receiver calibration bench measurement tests"""

import pathlib

import numpy as np
import pytest

import rx_zcal
from benchlib import BenchError
from model import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2
SETTINGS = {"vdd": VDD, "rext": 50.0}
GRID = 0.25e-9
STEP_POINTS = 80


class Waveform:
    """Synthetic calibration run on a 0.25 ns grid, built piece by piece."""

    def __init__(self):
        self.rows = []
        self.state = {name: 0.0 for name in rx_zcal.VECTORS}

    def set_bus(self, name, width, value):
        for bit in range(width):
            self.state[f"v({name}_{bit})"] = VDD if value >> bit & 1 else 0.0

    def hold(self, points, **values):
        for name, value in values.items():
            self.state[f"v({name})"] = value
        for _ in range(points):
            self.rows.append(dict(self.state))

    def search(self, codes, top=0.2):
        """One strobe at each replica code, with zq for a 50 ohm rext."""
        self.hold(4, rep_en=VDD)
        for code in codes:
            self.set_bus("rep_code", 6, code)
            ohms = 2400.0 / code
            self.state["v(xrep.top)"] = top
            self.hold(4, cmp_clk=0.0, zq=top * 50 / (50 + ohms), vcal=top * 50 / (50 + ohms), vhalf=top / 2)
            self.hold(4, cmp_clk=VDD, cmp_out=VDD if code >= 48 else 0.0)
        self.hold(4, cmp_clk=0.0, rep_en=0.0)

    def finish(self, code, status, terminations, current_ua=0.05):
        """Held code and STATUS, then one step per entry of (rp, rn) in terminations."""
        self.set_bus("code", 6, code)
        self.set_bus("status", 3, status)
        self.state["i(vdd)"] = -1e-6 * current_ua
        self.hold(4)
        for step, (rp, rn) in enumerate(terminations):
            swing = rx_zcal.SWING_HIGH if step >> 1 else rx_zcal.SWING_LOW
            txp, txn = (0.0, swing) if step & 1 else (swing, 0.0)
            current = (txp - txn) / (2 * rx_zcal.SOURCE_OHMS + rp + rn)
            rxp = txp - rx_zcal.SOURCE_OHMS * current
            vtc = rxp - rp * current
            rxn = vtc - rn * current
            self.set_bus("step", 2, step)
            self.hold(STEP_POINTS, measuring=VDD, txp=txp, txn=txn, rxp=rxp, rxn=rxn, vtc=vtc)
        self.set_bus("step", 2, 0)
        self.hold(4, measuring=0.0, finished=VDD)

    def columns(self):
        t = np.arange(len(self.rows)) * GRID
        return t, {name: np.array([row[name] for row in self.rows]) for name in rx_zcal.VECTORS}

    def write(self, path):
        t, columns = self.columns()
        lines = [" ".join(["time"] + rx_zcal.VECTORS)]
        for index, time in enumerate(t):
            lines.append(" ".join([f"{time:.4e}"] + [f"{columns[name][index]:.9g}" for name in rx_zcal.VECTORS]))
        pathlib.Path(path).write_text("\n".join(lines) + "\n")


TERMINATIONS = [(47.0, 47.5), (47.2, 47.1), (49.0, 49.6), (49.3, 48.8)]


def good_run(status=0b001, code=48, terminations=TERMINATIONS):
    wave = Waveform()
    wave.hold(8)
    wave.search(range(32, 49))
    wave.finish(code, status, terminations)
    return wave


def test_terminations_known_and_not_swapped():
    t, columns = good_run().columns()
    result = rx_zcal.analyse(t, columns, SETTINGS)
    for step, (rp, rn) in enumerate(TERMINATIONS):
        assert result["steps"][step]["p"] == pytest.approx(rp, rel=1e-6)
        assert result["steps"][step]["n"] == pytest.approx(rn, rel=1e-6)
    assert result["code"] == 48
    assert result["status"] == 1
    assert not result["error"]


def test_replica_at_the_last_strobe():
    t, columns = good_run().columns()
    result = rx_zcal.analyse(t, columns, SETTINGS)
    assert result["replica_code"] == 48
    assert result["replica"] == pytest.approx(50.0, rel=1e-6)
    assert result["vhalf"] == pytest.approx(0.1)
    assert result["supply_off"] == pytest.approx(0.05e-6)


def test_report_prints_each_side_at_both_common_modes(capsys):
    t, columns = good_run().columns()
    rx_zcal.report(rx_zcal.analyse(t, columns, SETTINGS))
    printed = capsys.readouterr().out
    for name in ("term_p_31_ohm", "term_n_31_ohm", "term_p_225_ohm", "term_n_225_ohm"):
        assert printed.count(f"{name} = ") == 2
    assert "calibration_errors = 0" in printed
    assert "code_window_margin = 12" in printed


@pytest.mark.parametrize("status", [0b011, 0b101])
def test_error_is_measured_at_the_held_code(status, capsys):
    t, columns = good_run(status=status).columns()
    result = rx_zcal.analyse(t, columns, SETTINGS)
    assert result["error"]
    rx_zcal.report(result)
    printed = capsys.readouterr().out
    assert "calibration_errors = 1" in printed
    assert printed.count("term_p_225_ohm = ") == 2


def test_read_run_file(tmp_path):
    path = tmp_path / "rx_zcal.txt"
    good_run().write(path)
    result = rx_zcal.read_run(path, SETTINGS)
    assert result["steps"][2]["p"] == pytest.approx(49.0, rel=1e-6)


@pytest.mark.parametrize("case", ["rx_zcal_garbled.txt", "rx_zcal_truncated.txt", "rx_zcal_nan.txt",
                                  "rx_zcal_header_only.txt", "rx_zcal_wrong_columns.txt"])
def test_broken_waveform_fails(case):
    with pytest.raises(measure.WaveformError):
        rx_zcal.read_run(CASES / case, SETTINGS)


def test_cut_short_run_fails():
    # The run stopped during the calibration, before any measurement step
    with pytest.raises(BenchError):
        rx_zcal.read_run(CASES / "rx_zcal_unfinished.txt", SETTINGS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rx_zcal.read_run(tmp_path / "rx_zcal.txt", SETTINGS)


def test_time_backwards_fails(tmp_path):
    path = tmp_path / "rx_zcal.txt"
    good_run().write(path)
    lines = path.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.WaveformError):
        rx_zcal.read_run(path, SETTINGS)


def test_unfinished_measurement_fails():
    wave = good_run()
    wave.rows = wave.rows[:-4]
    t, columns = wave.columns()
    with pytest.raises(BenchError):
        rx_zcal.analyse(t, columns, SETTINGS)


def test_missing_step_fails():
    wave = Waveform()
    wave.search(range(32, 49))
    wave.finish(48, 1, TERMINATIONS[:3])
    t, columns = wave.columns()
    with pytest.raises(BenchError):
        rx_zcal.analyse(t, columns, SETTINGS)


def test_measuring_without_done_fails():
    t, columns = good_run(status=0b000).columns()
    with pytest.raises(BenchError):
        rx_zcal.analyse(t, columns, SETTINGS)


def test_no_current_fails():
    t, columns = good_run().columns()
    columns["v(txp)"] = columns["v(rxp)"].copy()
    with pytest.raises(BenchError):
        rx_zcal.analyse(t, columns, SETTINGS)


def test_code_moving_during_measurement_fails():
    t, columns = good_run().columns()
    columns["v(code_0)"][-20:] = VDD
    with pytest.raises(BenchError):
        rx_zcal.analyse(t, columns, SETTINGS)


def test_no_strobe_fails():
    wave = Waveform()
    wave.finish(48, 1, TERMINATIONS)
    t, columns = wave.columns()
    with pytest.raises(BenchError):
        rx_zcal.analyse(t, columns, SETTINGS)


@pytest.mark.parametrize("code, margin", [(36, 0), (48, 12), (58, 2), (60, 0), (35, -1), (62, -2)])
def test_window_margin(code, margin):
    assert rx_zcal.window_margin(code) == margin


def test_transmitter_follows_the_steps():
    lines = rx_zcal.transmitter(VDD)
    assert any(line.startswith("btxp txp 0 v = ") and "(1 - " in line for line in lines)
    assert any(line.startswith("rtxn txn rxn 50") for line in lines)


def test_control_stops_on_finished():
    lines = rx_zcal.control(VDD, 1e-6, careful=False)
    assert "stop when v(finished) gt 0.6" in lines
    assert "set xtrtol=7" in lines
    assert not any("xtrtol" in line for line in rx_zcal.control(VDD, 1e-6, careful=True))
