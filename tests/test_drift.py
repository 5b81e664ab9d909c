"""Drift bench tests"""

import math
import pathlib

import pytest

import drift
import zcal
from benchlib import BenchError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TEMPERATURES = (25.0, -40.0, 85.0)


def log(name):
    return (CASES / name).read_text()


def result(pu, pd, swing=11, gates=None):
    """A calibration result as zcal gives it, with the gates of its held codes."""
    if gates is None:
        gates = {step: drift.held_gates(pu, pd, bit) for step, bit in enumerate(drift.BITS)}
    return {"swing": swing, "pu": pu, "pd": pd, "gates": gates}


def on(gates):
    return sorted(zcal.GATES[i] for i, level in enumerate(gates) if level)


def test_temperature_names():
    assert drift.temperature_name(-40) == "m40c"
    assert drift.temperature_name(85.0) == "85c"
    assert drift.temperature_name("25") == "25c"


@pytest.mark.parametrize("value", [float("nan"), 12.5, "hot"])
def test_temperature_name_needs_whole_degrees(value):
    with pytest.raises(BenchError):
        drift.temperature_name(value)


def test_held_gates_one_pulls_p_up_and_n_down():
    # PU 42 (groups 1, 3, 5) on side p's main pull-up, PD 37 (groups 0, 2, 5) on side n's main pull-down
    gates = drift.held_gates(42, 37, 1)
    assert on(gates) == sorted(["v(gate_p_1)", "v(gate_p_3)", "v(gate_p_5)",
                                "v(gate_n_11)", "v(gate_n_13)", "v(gate_n_16)"])


def test_held_gates_zero_swaps_the_sides():
    gates = drift.held_gates(42, 37, 0)
    assert on(gates) == sorted(["v(gate_n_1)", "v(gate_n_3)", "v(gate_n_5)",
                                "v(gate_p_11)", "v(gate_p_13)", "v(gate_p_16)"])


def test_held_gates_code_out_of_range_fails():
    with pytest.raises(BenchError):
        drift.held_gates(64, 40, 1)


def test_check_gates_accepts_the_held_codes():
    drift.check_gates(result(46, 44))


def test_check_gates_fails_on_swapped_steps():
    gates = {0: drift.held_gates(46, 44, 0), 1: drift.held_gates(46, 44, 1)}
    with pytest.raises(BenchError, match="differ"):
        drift.check_gates(result(46, 44, gates=gates))


def test_check_gates_fails_on_other_codes():
    gates = {step: drift.held_gates(47, 44, bit) for step, bit in enumerate(drift.BITS)}
    with pytest.raises(BenchError, match="gate_p_0"):
        drift.check_gates(result(46, 44, gates=gates))


def test_check_gates_fails_without_a_step():
    with pytest.raises(BenchError, match="step 1"):
        drift.check_gates(result(46, 44, gates={0: drift.held_gates(46, 44, 1)}))


def test_deck_sets_each_temperature_before_its_operating_points():
    settings = {"corner": "tt", "vdd": 1.2, "header": "h.lib", "netlist": "n.sp"}
    deck = drift.hold_deck(settings, 27, 46, 44, TEMPERATURES)
    assert deck[0].startswith("Tahven impedance drift, tt, swing code 27")
    temps = [line for line in deck if line.startswith("option temp=")]
    assert temps == ["option temp=25", "option temp=-40", "option temp=85"]
    assert sum(line == "op" for line in deck) == 6
    assert deck.index("option temp=-40") < deck.index('echo "vs_t1_b1 = $&v(vs)"') < deck.index("option temp=85")

    # Regulator held at code 27 (bits 0, 1, 3, 4)
    levels = [line for line in deck if line.startswith("v_reg_c")]
    assert [line.split()[-1] for line in levels] == ["{vdd}", "{vdd}", "0", "{vdd}", "{vdd}"]


def test_read_levels_known_resistances():
    levels = drift.read_levels(log("drift_levels.log"), TEMPERATURES)
    values = {celsius: zcal.resistances(steps) for celsius, steps in levels.items()}
    assert values[25.0] == pytest.approx({"pullup_p": 55, "pulldown_n": 45, "pullup_n": 48, "pulldown_p": 52})
    assert values[-40.0] == pytest.approx({"pullup_p": 50, "pulldown_n": 49, "pullup_n": 50, "pulldown_p": 49})
    assert values[85.0] == pytest.approx({"pullup_p": 60, "pulldown_n": 41, "pullup_n": 40, "pulldown_p": 61})
    assert levels[85.0][0][0] == pytest.approx(0.402)


@pytest.mark.parametrize("name", ["drift_levels_truncated.log", "drift_levels_garbled.log",
                                  "drift_levels_nan.log"])
def test_read_levels_bad_log_fails(name):
    with pytest.raises(BenchError):
        drift.read_levels(log(name), TEMPERATURES)


def test_read_levels_empty_log_fails():
    with pytest.raises(BenchError):
        drift.read_levels("", TEMPERATURES)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    cases = dict(list({"pullup_p_code11_m40c": 49.0, "pulldown_n_code27_85c": 56.5,
                       "pullup_n_code11_85c": 44.0, "pulldown_p_code27_m40c": 51.0}.items())[::order])
    assert drift.extremes(cases) == ("pullup_n_code11_85c", 44.0, "pulldown_n_code27_85c", 56.5)


def test_extremes_fail_empty_or_nan():
    with pytest.raises(BenchError):
        drift.extremes({})
    with pytest.raises(BenchError):
        drift.extremes({"a": 50.0, "b": float("nan")})


def test_band_exit_known_answers():
    # 50 to 60 ohm over 60 C reaches 57.5 ohm after 45 C, 50 to 40 ohm over -65 C reaches 42.5 after 48.75 C
    assert drift.band_exit(50.0, 60.0, 60.0) == pytest.approx(45.0)
    assert drift.band_exit(50.0, 40.0, -65.0) == pytest.approx(48.75)
    assert drift.band_exit(56.0, 58.0, -125.0) == pytest.approx(93.75)


def test_band_exit_inside_and_outside():
    assert drift.band_exit(50.0, 57.5, 60.0) is None
    assert drift.band_exit(50.0, 42.5, -65.0) is None
    assert drift.band_exit(58.0, 59.0, 60.0) == 0.0
    assert drift.band_exit(42.0, 50.0, 60.0) == 0.0


def test_band_exit_fails_on_nan():
    with pytest.raises(BenchError):
        drift.band_exit(50.0, math.nan, 60.0)
    with pytest.raises(BenchError):
        drift.band_exit(50.0, 60.0, None)


@pytest.mark.parametrize("order", [1, -1])
def test_restart_takes_the_smallest_change(order):
    pairs = [(50.0, 60.0, 60.0), (50.0, 55.0, 60.0), (50.0, 40.0, -65.0)][::order]
    assert drift.restart_change(pairs) == pytest.approx(45.0)


def test_restart_none_inside_the_band():
    assert drift.restart_change([(50.0, 55.0, 60.0), (50.0, 45.0, -65.0)]) is None


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "REXT"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert drift.main() == 1
    assert "missing environment" in capsys.readouterr().err
