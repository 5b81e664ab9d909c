import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_parallel  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def merged_devices():
    lines, count = merge_parallel.merge(CASE.read_text().splitlines())
    devices = {}
    for line in lines:
        device = merge_parallel.parse_device(line)
        if device:
            devices[device[0]] = device
    return lines, count, devices


def test_fingers_written_the_other_way_round_merge_with_their_sizes_swapped():
    _, _, devices = merged_devices()
    _, model, terminals, parameters = devices["X0"]
    assert terminals == ["out", "in", "vss", "vss"]
    assert parameters["m"] == "2"
    assert merge_parallel.value(parameters["ad"]) == pytest.approx(0.95e-12)
    assert merge_parallel.value(parameters["as"]) == pytest.approx(1.7e-12)
    assert merge_parallel.value(parameters["ps"]) == pytest.approx(10.68e-6)


def test_devices_of_other_width_or_nets_stay_apart():
    _, count, devices = merged_devices()
    assert count == 5
    assert "X3" in devices and "X6" in devices
    assert "m" not in devices["X2"][3] and "m" not in devices["X3"][3]


def test_resistor_multipliers_add_up():
    _, _, devices = merged_devices()
    assert devices["X4"][3]["m"] == "3"


def test_capacitors_and_header_are_kept():
    lines, _, _ = merged_devices()
    assert "Cw0 out vss 1.5e-15" in lines
    assert lines[1].startswith(".subckt cell")


def test_wrong_terminal_count_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["X0 a b c sg13_lv_nmos w=1u l=0.13u"])


def test_garbled_size_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(["X0 a b c c sg13_lv_nmos ad=lots w=1u l=0.13u"])


def test_missing_or_empty_netlist_fails(tmp_path):
    script = str(ROOT / "layout" / "merge_parallel.py")
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out")],
                             capture_output=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    result = subprocess.run([sys.executable, script, str(empty), str(tmp_path / "out")], capture_output=True)
    assert result.returncode != 0


BODY = """* a resistor body as the extraction gives it
.subckt cell a b
X0 a b 0 rppd l=7.9u w=1u b=0
C0 a body 2f
C1 body b 3f
C2 body 0 1f
C3 a b 0.5f
Rfloat0 body 0 1e15
.ends
""".splitlines()


def capacitors(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] == "C":
            found[tuple(sorted(fields[1:3]))] = merge_parallel.value(fields[3])
    return found


def test_capacitor_only_net_becomes_its_star_mesh():
    lines, count = merge_parallel.eliminate(BODY)
    assert count == 1
    found = capacitors(lines)
    assert set(found) == {("a", "b"), ("0", "a"), ("0", "b")}
    assert found["a", "b"] == pytest.approx(0.5e-15 + 2 * 3 / 6 * 1e-15)
    assert found["0", "a"] == pytest.approx(2 * 1 / 6 * 1e-15)
    assert found["0", "b"] == pytest.approx(3 * 1 / 6 * 1e-15)
    assert not any("body" in line.split() for line in lines if not line.startswith("*"))
    assert lines[-1] == ".ends"


def test_nets_of_devices_and_ports_stay():
    lines = BODY[:2] + ["X0 a body 0 rppd l=7.9u w=1u b=0"] + BODY[3:]
    kept, count = merge_parallel.eliminate(lines)
    assert count == 0
    assert any("body" in line.split() for line in kept)
