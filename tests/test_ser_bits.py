"""tb_ser check tests"""

import tempfile
from pathlib import Path

import numpy as np
import pytest

import ser_bits
from model.prbs import prbs7

UI = ser_bits.UI
VDD = 1.2
STEP = 10e-12
EDGE = 30e-12
STOP = 90e-9
SLOT0 = 0.9e-9
LATENCY = 3.7e-9


def levels(bits, starts):
    """Piecewise-linear logic levels holding bits[k] from starts[k], with EDGE ramps."""
    times, values = [0.0], [VDD * bits[0]]
    for k in range(1, len(bits)):
        times += [starts[k], starts[k] + EDGE]
        values += [VDD * bits[k - 1], VDD * bits[k]]
    times.append(STOP + 1e-9)
    values.append(VDD * bits[-1])
    return np.array(times), np.array(values)


def clock(first_rise, period, stop=STOP):
    """A square clock rising at first_rise + k * period."""
    count = 2 * int((stop - first_rise) / period) + 4
    starts = np.concatenate(([0.0], first_rise + period * np.arange(count) / 2))
    bits = [0] + [1 - k % 2 for k in range(count)]
    return levels(bits, starts)


def lane_waves(flip=None, q_offsets=(0.1, -0.2, 0.3, 0.0), capture=None):
    """Ideal tb_ser waveforms: words on d0..d7, dm delayed by LATENCY, dp 1 UI later."""
    t = np.arange(0.0, STOP, STEP)
    slots = int(STOP / ser_bits.WORD_PERIOD) + 1
    bits = np.array(prbs7(8 * slots), dtype=int)
    waves = {}

    # Send the words, one slot of 8 UI each
    slot_starts = SLOT0 + ser_bits.WORD_PERIOD * np.arange(slots)
    for index in range(8):
        waves[f"d{index}"] = np.interp(t, *levels(bits[index::8], slot_starts))

    # Serialise onto dm and dp
    main = bits.copy()
    if flip is not None:
        main[flip] ^= 1
    starts = SLOT0 + LATENCY + UI * np.arange(len(bits))
    waves["dm"] = np.interp(t, *levels(main, starts))
    waves["dmb"] = VDD - waves["dm"]
    waves["dp"] = np.interp(t, *levels(bits, starts + UI))
    waves["dpb"] = VDD - waves["dp"]

    # Run the phases, with sclk rising 0.2 ns before each slot
    for index, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        waves[name] = np.interp(t, *clock(0.5e-9 + index * UI, 4 * UI))
    waves["sclk"] = np.interp(t, *clock(SLOT0 - 0.2e-9, ser_bits.WORD_PERIOD))
    waves["wclk"] = np.interp(t, *clock(SLOT0 - 0.2e-9, 2 * ser_bits.WORD_PERIOD))

    # Raise ck300 a set delay after each sclk rising edge
    delays = capture if capture is not None else [2.4e-9] * (slots + 1)
    rises = SLOT0 - 0.2e-9 + ser_bits.WORD_PERIOD * np.arange(len(delays)) + np.array(delays)
    starts = np.sort(np.concatenate(([0.0], rises, rises + ser_bits.WORD_PERIOD / 2)))
    waves["ck300"] = np.interp(t, *levels([0] + [1, 0] * len(rises), starts))

    # Toggle each q once a phase period, at its own offset from ck180
    for index, offset in enumerate(q_offsets):
        count = int(STOP / (4 * UI)) + 1
        starts = np.concatenate(([0.0], 0.5e-9 + 2 * UI + (np.arange(count) * 4 + offset) * UI))
        waves[f"q{index}"] = np.interp(t, *levels([k % 2 for k in range(count + 1)], starts))
    return t, waves


def write_run(folder, t, waves):
    """Write the waves in ngspice's default wrdata layout."""
    columns = []
    for name in ser_bits.COLUMNS:
        columns += [t, waves[name]]
    path = folder / "tb_ser.txt"
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def test_clean_lane():
    t, waves = lane_waves()
    figures = dict(measure_arrays(t, waves))
    assert figures["bit_errors_dm"] == 0
    assert figures["bit_errors_dp"] == 0
    assert figures["post_lag_bits"] == 1
    assert figures["bits_dm"] >= ser_bits.LEAST_BITS
    assert figures["q_after_ck180_min_ui"] == pytest.approx(-0.2, abs=0.02)
    assert figures["q_after_ck180_max_ui"] == pytest.approx(0.3, abs=0.02)
    assert figures["retime_margin_ui"] == pytest.approx(0.9, abs=0.02)
    assert figures["capture_after_sclk_min_ns"] == pytest.approx(2.4, abs=0.01)


def test_one_flipped_bit():
    t, waves = lane_waves(flip=120)
    figures = dict(measure_arrays(t, waves))
    assert figures["bit_errors_dm"] == 1
    assert figures["bit_errors_dp"] == 0


def test_swapped_pair():
    t, waves = lane_waves()
    waves["dm"], waves["dmb"] = waves["dmb"], waves["dm"]
    figures = dict(measure_arrays(t, waves))
    assert figures["bit_errors_dm"] > figures["bits_dm"] / 4


@pytest.mark.parametrize("offsets", [(0.1, -0.2, 0.3, 0.0), (0.3, 0.0, 0.1, -0.2)])
def test_q_extremes_in_either_order(offsets):
    t, waves = lane_waves(q_offsets=offsets)
    figures = dict(measure_arrays(t, waves))
    assert figures["q_after_ck180_min_ui"] == pytest.approx(-0.2, abs=0.02)
    assert figures["q_after_ck180_max_ui"] == pytest.approx(0.3, abs=0.02)


def test_late_q_shrinks_margin():
    t, waves = lane_waves(q_offsets=(0.1, 0.6, 0.3, 0.0))
    figures = dict(measure_arrays(t, waves))
    assert figures["retime_margin_ui"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("first, second", [(2.3e-9, 2.5e-9), (2.5e-9, 2.3e-9)])
def test_capture_extremes_in_either_order(first, second):
    slots = int(STOP / ser_bits.WORD_PERIOD) + 2
    delays = [first] * (slots // 2) + [second] * (slots - slots // 2)
    t, waves = lane_waves(capture=delays)
    figures = dict(measure_arrays(t, waves))
    assert figures["capture_after_sclk_min_ns"] == pytest.approx(2.3, abs=0.01)
    assert figures["capture_after_sclk_max_ns"] == pytest.approx(2.5, abs=0.01)


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    t, waves = lane_waves()
    write_run(tmp_path, t, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert ser_bits.main() == 0
    printed = capsys.readouterr().out
    assert "bit_errors_dm = 0" in printed
    assert "post_lag_bits = 1" in printed


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert ser_bits.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "tb_ser.txt").write_text("0 1 2\n1e-12 x 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert ser_bits.main() == 1


def test_stuck_output_fails():
    t, waves = lane_waves()
    waves["dm"] = np.zeros_like(t)
    waves["dmb"] = np.full_like(t, VDD)
    with pytest.raises(ser_bits.CheckError):
        measure_arrays(t, waves)


def measure_arrays(t, waves):
    """Run the check on arrays by way of a temporary wrdata file."""
    with tempfile.TemporaryDirectory() as folder:
        path = write_run(Path(folder), t, waves)
        return ser_bits.measure_run(path, VDD)
