"""Calibration chain tests"""

import json
import sys

import pytest

from conftest import ROOT

# Put the project root ahead of bench/, whose model.py would hide the model package
sys.path.remove(str(ROOT))
sys.path.insert(0, str(ROOT))

from model import calibration, replica  # noqa: E402

CASES = ROOT / "tests" / "cases"

# Hand table: PU 2410/N, PD 2200/N ohm, Vs 400 mV, vhalf 200 mV, rext 50 ohm.
# The PU search holds 49 (49.18 ohm) after 18 decisions from 32, the PD search
# 45 (48.89 ohm, under the PU's 49.18) after 14 decisions, two word clocks
# each: 8 + 36 + 1 and 8 + 28 + 1 word clocks.
KNOWN = {"pu": 49, "pd": 45, "status": replica.DONE | replica.HIGH_SPEED, "cal_word_clocks": 82}


@pytest.fixture
def known():
    return replica.load_parameters(CASES / "calibration_known.json")


def test_reference_known_table(known):
    result = replica.reference(known)
    assert {key: result[key] for key in KNOWN} == KNOWN
    assert [code for code, _ in result["pu_search"]] == list(range(32, 50))
    assert [code for code, _ in result["pd_search"]] == list(range(32, 46))


@pytest.mark.parametrize("offset, pu, pd, clocks", [(0.01, 54, 45, 92), (-0.01, 44, 45, 72)])
def test_reference_offset_sign(known, offset, pu, pd, clocks):
    # A positive offset raises the trip point, so the PU needs more legs, and the PD follows the PU
    result = replica.reference({**known, "offset": offset})
    assert (result["pu"], result["pd"], result["cal_word_clocks"]) == (pu, pd, clocks)


@pytest.mark.parametrize("rext, stuck, status, clocks", [
    (5.0, None, replica.DONE | replica.PU_TIMEOUT, 105),
    (499.0, None, replica.DONE | replica.WINDOW_ERROR, 8 + 2 * 29 + 1),
    (50.0, "high", replica.DONE | replica.PU_TIMEOUT, 105),
    (50.0, "low", replica.DONE | replica.PU_TIMEOUT, 105),
])
def test_reference_failures(known, rext, stuck, status, clocks):
    # 499 ohm: 2410/N stays under 499 down to N = 5, so the search holds 4 after 29 decisions
    result = replica.reference(known, rext, stuck)
    assert (result["status"], result["cal_word_clocks"]) == (status, clocks)
    assert (result["pu"], result["pd"]) == (replica.DEFAULT_CODE, replica.DEFAULT_CODE)


def test_rext_and_pd_scale_place_the_codes(known):
    for code in (35, 36, 60, 61):
        assert replica.reference(known, replica.rext_for_pu(known, code))["searched_pu"] == code
    for code in (35, 36, 60, 61):
        scaled = replica.with_pd_scale(known, replica.pd_scale_for(known, code))
        assert replica.reference(scaled)["searched_pd"] == code


def test_replica_nodes(known):
    model = replica.Replica(known)
    assert model.zq(49) == pytest.approx(0.4 * 50 / (50 + 2410 / 49))
    assert model.junction(49, 45) == pytest.approx(0.4 * (2200 / 45) / (2410 / 49 + 2200 / 45))
    assert model.decide(0.2001) and not model.decide(0.1999)


def test_run_known_table(known, tmp_path):
    print("test: tx_ctrl in Icarus against the hand table")
    result = calibration.run(known, 50.0, tmp_path)
    assert {key: result[key] for key in KNOWN} == KNOWN
    pu = [entry["code"] for entry in result["trace"] if entry["search"] == "pu"]
    pd = [entry["code"] for entry in result["trace"] if entry["search"] == "pd"]
    # Eight arming strobes, two strobes on each code, and one strobe while the state changes
    assert pu == [32] * 8 + [code for code in range(32, 50) for _ in range(2)] + [49]
    assert pd == [32] * 8 + [code for code in range(32, 46) for _ in range(2)] + [45]


def test_run_stuck_low(known, tmp_path):
    print("test: tx_ctrl in Icarus with the comparator stuck low")
    result = calibration.run(known, 50.0, tmp_path, case="stuck_low")
    assert result["status"] == replica.DONE | replica.PU_TIMEOUT
    assert result["cal_word_clocks"] == 105
    assert (result["pu"], result["pd"]) == (replica.DEFAULT_CODE, replica.DEFAULT_CODE)


def test_committed_tt_parameters():
    text = (CASES / "calibration_tt.json").read_text()
    assert next(iter(json.loads(text))) == "generated_by"
    sets = replica.load_parameters(CASES / "calibration_tt.json")
    assert sorted(sets) == [11, 27]
    for swing, values in sets.items():
        assert values["vs"] == pytest.approx(0.0125 * (swing + 5), rel=0.02)
        assert values["vhalf"] == pytest.approx(values["vs"] / 2, rel=0.01)


@pytest.mark.parametrize("name", ["calibration_missing.json", "calibration_truncated.json",
                                  "calibration_short_table.json", "calibration_nan.json",
                                  "calibration_no_vhalf.json"])
def test_bad_parameter_file_fails(name, tmp_path):
    with pytest.raises(replica.ParameterError):
        replica.load_parameters(CASES / name)
    with pytest.raises(replica.ParameterError):
        calibration.run(CASES / name, 50.0, tmp_path)


def test_wrong_swing_fails():
    with pytest.raises(replica.ParameterError):
        replica.load_parameters(CASES / "calibration_tt.json", 31)
    with pytest.raises(replica.ParameterError):
        replica.load_parameters(CASES / "calibration_known.json", 11)


def test_divider_resistance():
    # 50 ohm below, 100 mV of 300 mV across it: 100 ohm above
    assert calibration._resistance(0.3, 0.1, 50.0) == pytest.approx(100.0)
    assert calibration._resistance(0.3, 0.0, 50.0) == calibration.OPEN_OHMS
