"""Return loss measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from model.measure import WaveformError
from model.return_loss import (port_impedance, read_ac, read_csv, return_loss_db, sdd22, side_capacitance,
                               worst, worst_case, write_csv)

CASES = Path(__file__).resolve().parent / "cases"
PORT = "v(outp,outn)"


def case(name):
    """Frequency, Zdiff and SDD22 of one .ac result in tests/cases."""
    frequency, vdiff = read_ac(CASES / f"return_loss_{name}.txt", PORT)
    zdiff = port_impedance(vdiff)
    return frequency, zdiff, sdd22(zdiff)


def test_matched_source():
    # 50 ohm a side is the 100 ohm reference
    frequency, zdiff, reflection = case("50_ohm")
    assert np.allclose(zdiff, 100.0)
    loss, _ = worst(frequency, reflection)
    assert loss > 40


def test_low_source_reflects_negative():
    # 25 ohm a side: SDD22 = (50 - 100) / (50 + 100) = -1/3, 9.54 dB
    frequency, zdiff, reflection = case("25_ohm")
    assert np.allclose(zdiff, 50.0)
    assert np.allclose(reflection, -1 / 3)
    loss, _ = worst(frequency, reflection)
    assert loss == pytest.approx(20 * math.log10(3), abs=1e-3)


def test_high_source_reflects_positive():
    # 100 ohm a side: the same 9.54 dB with the sign reversed
    frequency, zdiff, reflection = case("100_ohm")
    assert np.allclose(zdiff, 200.0)
    assert np.allclose(reflection, 1 / 3)
    loss, _ = worst(frequency, reflection)
    assert loss == pytest.approx(20 * math.log10(3), abs=1e-3)


def test_pads_worst_inside_the_band():
    # 50 ohm and 200 fF a side: the 1.21 GHz point is worse but outside the band
    frequency, zdiff, reflection = case("pads")
    loss, hertz = worst(frequency, reflection)
    x = 2 * math.pi * 1.11e9 * 100 * 100e-15
    assert hertz == pytest.approx(1.11e9)
    assert loss == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), abs=0.01)
    assert return_loss_db(reflection[frequency > 1.2e9]).min() < loss
    assert side_capacitance(frequency, zdiff, at=1.11e9) == pytest.approx(200e-15, rel=1e-3)


def test_worst_point_in_either_order():
    # The lowest return loss is found at the start or at the end of the sweep
    frequency = np.linspace(10e6, 1.2e9, 5)
    falling = np.array([0.3, 0.1, 0.05, 0.02, 0.01])
    assert worst(frequency, falling) == pytest.approx((-20 * math.log10(0.3), 10e6))
    assert worst(frequency, -falling[::-1]) == pytest.approx((-20 * math.log10(0.3), 1.2e9))


def test_worst_case_in_either_order():
    # The case with the lower return loss is picked whichever comes first
    assert worst_case({"long_1": (9.54, 1.2e9), "short_0": (12.0, 1.2e9)}) == "long_1"
    assert worst_case({"short_0": (12.0, 1.2e9), "long_1": (9.54, 1.2e9)}) == "long_1"
    assert worst_case({"long_1": (12.0, 1.2e9), "short_0": (9.54, 1.2e9)}) == "short_0"


def test_worst_case_fails_on_nan():
    with pytest.raises(WaveformError):
        worst_case({"long_1": (float("nan"), 1.2e9), "short_0": (12.0, 1.2e9)})
    with pytest.raises(WaveformError):
        worst_case({})


def test_short_sweep_fails():
    # A sweep that stops short of 1.2 GHz leaves part of the band unseen
    frequency = np.linspace(10e6, 1.0e9, 5)
    with pytest.raises(WaveformError):
        worst(frequency, np.full(5, 0.1))


@pytest.mark.parametrize("name", ["missing", "empty", "header_only", "garbled", "nan"])
def test_bad_file_fails(name):
    with pytest.raises(WaveformError):
        read_ac(CASES / f"return_loss_{name}.txt", PORT)


def test_wrong_vector_fails():
    with pytest.raises(WaveformError):
        read_ac(CASES / "return_loss_25_ohm.txt", "v(outp)")


def test_table_round_trip(tmp_path):
    # The datasheet table holds |SDD22| in dB
    frequency, _, reflection = case("25_ohm")
    write_csv(tmp_path / "table.csv", frequency, reflection)
    read_frequency, db = read_csv(tmp_path / "table.csv")
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(db, -20 * math.log10(3), atol=1e-3)
    (tmp_path / "bad.csv").write_text("frequency_hz,sdd22_db\n1e7,-9.5\n1.2e9,nan\n")
    with pytest.raises(WaveformError):
        read_csv(tmp_path / "bad.csv")


def test_driver_sides_mirror_the_lane():
    # The routes around tx_drv come along, the clock and serialiser blocks and their routes stay out
    import return_loss as bench

    lines, ports = bench.driver_sides(CASES / "return_loss_lane_routes.sp")
    assert ports == {"vdd", "0", "vref", "hs_en", "mup0", "reg_c0", "reg_en", "bleed", "outp", "outn", "vs"}
    names = [line.split()[0] for line in lines]
    assert {"r.xlane.rw_vsp", "r.xlane.rw_vsm", "c.xlane.cw_padn", "c.xlane.cw_dm"} <= set(names)
    assert "c.xlane.cw_ck0" not in names
    assert "xlane.xdrvp" in names and "xlane.xvreg" in names
    assert not any(name.endswith(("xclkbuf", "xclkdiv", "xser84", "xmux41")) for name in names)
    assert "xlane.xdrvp xlane.vsp 0 xlane.gp xlane.padp tx_drv" in lines
    assert "xlane.xvreg vdd 0 vref reg_c0 reg_en bleed vs tx_vreg" in lines


def test_driver_sides_take_park():
    # The pre-drivers' park input is a port that the bench holds low
    import return_loss as bench

    _, ports = bench.driver_sides(CASES / "return_loss_lane_park.sp")
    assert "park" in ports


def test_driver_sides_fail_on_an_open_port():
    # A port that reaches the pre-drivers and that the bench leaves open fails
    import return_loss as bench

    with pytest.raises(RuntimeError, match="spare"):
        bench.driver_sides(CASES / "return_loss_lane_open.sp")


def test_plot_of_three_corners(tmp_path):
    # Each run folder holds its summary and tables somewhere below it
    import json

    from model.return_loss import SUMMARY, plot

    frequency, _, reflection = case("pads")
    folders = []
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = tmp_path / corner / "spec" / "return_loss" / corner
        folder.mkdir(parents=True)
        write_csv(folder / "sdd22_long_1.csv", frequency, reflection)
        summary = {"corner": corner, "source": "schematic", "worst_case": "long_1",
                   "tables": {"long_1": "sdd22_long_1.csv"}}
        (folder / SUMMARY).write_text(json.dumps(summary))
        folders.append(tmp_path / corner)
    plot(folders, tmp_path / "return_loss.png")
    assert (tmp_path / "return_loss.png").stat().st_size > 1000
    with pytest.raises(WaveformError):
        plot([tmp_path / "nothing"], tmp_path / "none.png")
