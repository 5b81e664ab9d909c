"""Pad edge bench measurement tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "tb_drv_edge.sp"
UI = 416.667e-12

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

# A known pad in place of the driver: a current step into 50 ohm to 0.2 V
# with 720 fF on the pad, 500 fF of it behind the probe as the driver's own
KNOWN = """pad edge bench measurement check
vc_mup4 c1 0 1
vc_mup5 c2 0 1
vc_mdn4 c3 0 1
vc_mdn5 c4 0 1
rc1 c1 0 1k
rc2 c2 0 1k
rc3 c3 0 1k
rc4 c4 0 1k
ipad 0 pad pwl(0 0 1000p 0 1001p {step} 2666.7p {step} 2667.7p 0)
vmid mid 0 dc 0.2 ac 1
rterm pad mid 50
cpad pad 0 200f
cw_pad pad 0 20f
rw_pad pad_wire pad 0.24
vprobe pad_wire pad_drv 0
cdrv pad_drv 0 500f
"""


def control_block():
    text = DECK.read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def run(tmp_path, step):
    print(f"test_drv_edge_bench: running the bench's measurements on a {step} A step")
    deck = tmp_path / "check.sp"
    deck.write_text(KNOWN.format(step=step) + control_block() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))


def test_edges_and_capacitance_of_a_known_pad(tmp_path):
    found = run(tmp_path, 4e-3)

    # 20 to 80 % of a single pole is tau ln 4, tau = 50 ohm x 720 fF
    edge = 50 * 720e-15 * math.log(4)
    assert found["rise_ps"] == pytest.approx(edge * 1e12, rel=0.03)
    assert found["fall_ps"] == pytest.approx(edge * 1e12, rel=0.03)
    assert found["rise_ui"] == pytest.approx(edge / UI, rel=0.03)
    assert found["edge_ui"] == pytest.approx(max(found["rise_ui"], found["fall_ui"]))
    assert found["edge_ratio"] == pytest.approx(1.0, abs=0.03)
    assert found["pad_swing_mv"] == pytest.approx(200, rel=0.01)
    assert found["pad_cap_ff"] == pytest.approx(500, rel=0.01)


def test_pad_that_never_moves_gives_no_edge(tmp_path):
    found = run(tmp_path, 0)
    assert "edge_ui" not in found
    assert "rise_ps" not in found
    assert "edge_ratio" not in found
