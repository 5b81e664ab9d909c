"""Channel model and bench post tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

CASES = ROOT / "tests" / "cases"
POST = ROOT / "bench" / "channel_post.py"
NEPER_DB = 20 / np.log(10)


def plain_line(**changes):
    values = dict(name="test", length_m=0.1, delay_s=300e-12,
                  ladder_delay_s=100e-12, cells=25, r_dc_ohm=0.0,
                  r_skin_ohm=0.0, tan_delta=0.0)
    values.update(changes)
    return (channel.Line(**values),)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment,
                          capture_output=True, text=True, timeout=300)


# Loss

def test_lossless_line_has_no_loss():
    for f in (1e6, 1.2e9, 5e9):
        assert abs(channel.loss_db(plain_line(), f)) < 1e-6


def test_series_resistance_loss_at_dc_and_high_frequency():
    parts = plain_line(r_dc_ohm=10.0, delay_s=1e-9, ladder_delay_s=1e-9)
    assert channel.loss_db(parts, 1e3) == pytest.approx(
        20 * np.log10(110 / 100), rel=1e-3)
    assert channel.loss_db(parts, 10e9) == pytest.approx(
        NEPER_DB * 10 / 100, rel=0.01)


def test_skin_loss_rises_as_root_frequency():
    parts = plain_line(r_skin_ohm=10.0, delay_s=1e-9, ladder_delay_s=1e-9)
    assert channel.loss_db(parts, 4e9) == pytest.approx(
        NEPER_DB * 20 / 100, rel=0.03)
    assert channel.loss_db(parts, 1e9) == pytest.approx(
        NEPER_DB * 10 / 100, rel=0.03)


def test_dielectric_loss_rises_with_frequency():
    parts = plain_line(tan_delta=0.02, delay_s=1e-9, ladder_delay_s=1e-9)
    expected = NEPER_DB * np.pi * 1.2e9 * 1e-9 * 0.02
    assert channel.loss_db(parts, 1.2e9) == pytest.approx(expected, rel=0.03)


def test_channels_meet_their_loss():
    assert channel.loss_db(channel.SHORT_CHANNEL) == pytest.approx(3.0,
                                                                   abs=0.02)
    assert channel.loss_db(channel.LONG_CHANNEL) == pytest.approx(14.0,
                                                                  abs=0.02)


# Pulse

def test_lossless_pulse_is_half_the_source_delayed():
    t, v = channel.pulse_response(plain_line(), tx_pad_f=0, rx_pad_f=0)
    expected = channel.pulse_source(t - 300e-12) / 2
    assert np.max(np.abs(v - expected)) < 0.005 * 0.5
    assert t[np.argmax(v)] > channel.PULSE_START + 300e-12


def test_pulse_source_width_and_edges():
    t = np.arange(0, 1e-9, 1e-13)
    source = channel.pulse_source(t)
    above = t[source >= 0.5 * channel.PULSE_VOLTS]
    assert above[-1] - above[0] == pytest.approx(channel.UI, abs=2e-13)
    rising = t[(source > 0.1) & (source < 0.9) & (t < 300e-12)]
    assert rising[-1] - rising[0] == pytest.approx(0.8 * channel.PULSE_EDGE,
                                                   abs=2e-13)


def test_short_pulse_is_positive_and_attenuated():
    t, v = channel.pulse_response(channel.SHORT_CHANNEL)
    assert 0.2 < np.max(v) < 0.5
    assert np.max(v) > 10 * abs(np.min(v))


def test_pulse_error_known_answers():
    t = np.linspace(0, 1e-9, 1001)
    reference = 2 * np.interp(t, [0, 5e-10, 1e-9], [0, 1, 0])
    bumped = reference.copy()
    bumped[300] += 0.1
    assert channel.pulse_error_pct(t, reference, t, bumped) == pytest.approx(5)
    assert channel.pulse_error_pct(t, reference, t, -reference) == (
        pytest.approx(200))
    assert channel.pulse_error_pct(t, reference, t, reference) == 0


# Post script

def test_worst_picks_larger_in_both_orders():
    sys.path.insert(0, str(ROOT / "bench"))
    import channel_post
    assert channel_post.worst([1.0, 3.0]) == 3.0
    assert channel_post.worst([3.0, 1.0]) == 3.0


def test_post_reads_model_data(tmp_path):
    print("writing model data as bench output")
    f = np.array([channel.LOSS_FREQUENCY])
    rows = [f]
    for parts in (channel.SHORT_CHANNEL, channel.LONG_CHANNEL):
        s21 = channel.sdd21(parts, f)
        rows += [s21.real, s21.imag]
    np.savetxt(tmp_path / "channel_loss.txt", np.column_stack(rows),
               header="frequency short short long long", comments="")
    t, short = channel.pulse_response(channel.SHORT_CHANNEL)
    _, long = channel.pulse_response(channel.LONG_CHANNEL)
    keep = t <= 8e-9
    np.savetxt(tmp_path / "channel_pulse.txt",
               np.column_stack([t[keep], short[keep], long[keep]]),
               header="time short long", comments="")

    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["short_loss_db"]) == pytest.approx(3.0, abs=0.02)
    assert float(values["long_loss_db"]) == pytest.approx(14.0, abs=0.02)
    assert float(values["pulse_error_pct"]) < 1e-3


@pytest.mark.parametrize("case", ["channel_garbled", "channel_missing",
                                  "channel_nan"])
def test_post_fails_on_bad_input(case):
    print(f"running the post script on {case}")
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert "channel_post:" in result.stderr
    assert " = " not in result.stdout


# Netlists

@pytest.mark.parametrize("name", sorted(channel.CHANNELS))
def test_netlist_matches_model(name):
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    assert text == channel.subckt_text(name, channel.CHANNELS[name])
