"""Driver common-mode bench tests"""

import math
from pathlib import Path

import numpy as np
import pytest

import drv_cm
from benchlib import UI, BenchError
from model import prbs
from model.measure import WaveformError

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1e-12

# 50 ns holds exactly 60 cycles of 1.2 GHz and 5 of 100 MHz, so neither leaks across the cut
WINDOW = (5e-9, 55e-9)
AMPLITUDE = 0.01


def pads(tones, swap=False):
    """Two pads that swing 200 mV apart on PRBS7, with common-mode tones of (hertz, volts)."""
    t = np.arange(0, 60e-9, STEP)
    bits = np.array(prbs.prbs7(prbs.PRBS7_PERIOD))
    data = bits[(t / UI).astype(int) % prbs.PRBS7_PERIOD] - 0.5
    common = 0.2 + sum(volts * np.sin(2 * math.pi * hertz * t) for hertz, volts in tones)
    outp, outn = common + 0.2 * data, common - 0.2 * data
    if swap:
        outp, outn = outn, outp
    return t, {"v(outp)": outp, "v(outn)": outn, "v(vs)": np.full_like(t, 0.4), "v(cm)": np.full_like(t, 0.2)}


def test_tone_above_the_cut():
    # 10 mV at 1.2 GHz: 20 mV peak to peak, all of its 7.07 mV rms above 450 MHz
    result = drv_cm.common_mode(*pads([(1.2e9, AMPLITUDE)]), *WINDOW)
    assert result.pp_mv == pytest.approx(20.0, rel=1e-3)
    assert result.hf_mv == pytest.approx(10 / math.sqrt(2), rel=1e-3)


def test_tone_below_the_cut():
    # 10 mV at 100 MHz: the same peak to peak and nothing above 450 MHz
    result = drv_cm.common_mode(*pads([(100e6, AMPLITUDE)]), *WINDOW)
    assert result.pp_mv == pytest.approx(20.0, rel=1e-3)
    assert result.hf_mv < 0.01


def test_swapped_pads():
    # Swapping outp and outn leaves the common mode as it was
    tones = [(1.2e9, AMPLITUDE), (100e6, AMPLITUDE / 2)]
    straight = drv_cm.common_mode(*pads(tones), *WINDOW)
    swapped = drv_cm.common_mode(*pads(tones, swap=True), *WINDOW)
    assert swapped.pp_mv == pytest.approx(straight.pp_mv, abs=1e-9)
    assert swapped.hf_mv == pytest.approx(straight.hf_mv, abs=1e-9)


def test_window_is_one_period():
    assert drv_cm.WINDOW_STOP - drv_cm.WINDOW_START == pytest.approx(prbs.PRBS7_PERIOD * UI)


def test_post_bits_follow_one_ui_behind():
    main, post = drv_cm.data_bits(300)
    assert post[1:] == main[:-1]
    assert main[:prbs.PRBS7_PERIOD] == main[prbs.PRBS7_PERIOD:2 * prbs.PRBS7_PERIOD]


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="does not match"):
        drv_cm.read_pads(CASES / "drv_cm_missing.txt")


def test_garbled_column_fails():
    with pytest.raises(WaveformError, match="non-numeric"):
        drv_cm.read_pads(CASES / "drv_cm_garbled.txt")


def test_run_short_of_the_window_fails():
    with pytest.raises(BenchError, match="not the window"):
        drv_cm.read_pads(CASES / "drv_cm_short.txt")


def test_deck_holds_both_sides_and_the_test_load():
    settings = {"vdd": 1.2, "corner": "tt", "header": Path("header.spice"), "netlist": Path("cells.spice")}
    lines = drv_cm.deck(settings, 13)
    names = {line.split()[0] for line in lines if line and line[0] not in "*.+"}
    assert {"xlane.xpredrvp", "xlane.xpredrvn", "xlane.xdrvp", "xlane.xdrvn", "xdec"} <= names
    assert "xlane.xvreg" not in names
    assert {"r_loadp outp cm 50", "r_loadn outn cm 50", "r_vs vs_src vs 1"} <= set(lines)


def test_sides_leave_out_the_regulator_and_clocks():
    lines, outside = drv_cm.driver_sides(CASES / "return_loss_lane_park.sp")
    names = {line.split()[0] for line in lines}
    assert {"xlane.xpredrvp", "xlane.xdrvn", "r.xlane.rw_vsm", "c.xlane.cw_padn"} <= names
    assert not names & {"xlane.xvreg", "xlane.xmux41", "c.xlane.cw_ck0"}
    assert "park" in outside


def test_undriven_input_fails():
    with pytest.raises(BenchError, match="spare"):
        drv_cm.driver_sides(CASES / "return_loss_lane_open.sp")


def test_operating_point_failure_only_on_the_operating_point_message():
    assert drv_cm.operating_point_failure("ngspice: operating point could not be simulated, giving up")
    assert not drv_cm.operating_point_failure("Timestep too small; time = 1.2e-09")
    assert not drv_cm.operating_point_failure("")
