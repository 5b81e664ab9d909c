"""Channel variant tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Put the root ahead of bench/, whose model.py would shadow the package
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402


def test_flat_variant_keeps_the_loss_at_1g2():
    flat = channel.flat_low_frequency(channel.LONG_CHANNEL)
    assert channel.loss_db(flat) == pytest.approx(channel.loss_db(channel.LONG_CHANNEL), abs=0.01)


def test_flat_variant_loses_little_below_10mhz():
    flat = channel.flat_low_frequency(channel.LONG_CHANNEL)
    for f in (1e5, 1e6, 10e6):
        assert channel.loss_db(flat, f) < 0.5
    assert channel.loss_db(channel.LONG_CHANNEL, 10e6) > 2.0


def test_flat_variant_leaves_the_connector_alone():
    flat = channel.flat_low_frequency(channel.LONG_CHANNEL)
    assert flat[1] == channel.LONG_CHANNEL[1]
    assert flat[0].r_dc_ohm == pytest.approx(0.1 * channel.LONG_CHANNEL[0].r_dc_ohm)
    assert flat[2].r_skin_ohm == pytest.approx(0.2 * channel.LONG_CHANNEL[2].r_skin_ohm)
