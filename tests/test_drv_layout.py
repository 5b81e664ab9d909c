"""tx_drv layout script tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "tx_drv.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

pytestmark = pytest.mark.skipif(not Path(PYTHON_EXE).exists() or not KLAYOUT_PATH.exists(),
                                reason="needs KLayout's Python and the IHP kit")


def run(code, environment=None):
    print("test_drv_layout: running the layout script")
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH)) if environment is None else environment
    return subprocess.run([PYTHON_EXE, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def load(body):
    return (f"import sys; sys.argv = ['tx_drv.py']; sys.path.insert(0, 'layout')\n"
            f"import importlib.util\n"
            f"spec = importlib.util.spec_from_file_location('tx_drv', {str(SCRIPT)!r})\n"
            f"drv = importlib.util.module_from_spec(spec); spec.loader.exec_module(drv)\n" + body)


def figures(text):
    found = {}
    for net, value in re.findall(r"farthest leg to the (\w+) pin ([\d.]+) ohm", text):
        found[net] = float(value)
    paths = re.search(r"pull-up path vs to pad ([\d.]+) ohm, pull-down path pad to vss ([\d.]+) ohm", text)
    if paths:
        found["pull_up"], found["pull_down"] = map(float, paths.groups())
    return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("drv") / "tx_drv.gds"
    result = run(load(f"drv.Block({str(gds)!r}).build()"))
    return result, gds


def test_script_draws_and_prints_its_wiring(drawn):
    result, gds = drawn
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0
    found = figures(result.stdout)
    assert set(found) == {"pad", "vs", "vss", "pull_up", "pull_down"}

    # each path is the sum of two printed figures, and the arrays mirror each other
    assert found["pull_up"] == pytest.approx(found["vs"] + found["pad"], abs=2e-3)
    assert found["pull_down"] == pytest.approx(found["vss"] + found["pad"], abs=2e-3)
    assert found["vs"] == pytest.approx(found["vss"])
    for name in ("pull_up", "pull_down"):
        assert 0.2 < found[name] <= 0.5


def test_area_is_the_printed_size(drawn):
    result, _ = drawn
    width, height, area = map(float, re.search(r"cell ([\d.]+) x ([\d.]+) um, area (\d+) um2", result.stdout).groups())
    assert area == pytest.approx(width * height, abs=1)


def test_groups_share_the_array_centre():
    # every group of two or more legs has its centroid on the centre column, one half in each row
    code = load("rows = drv.arrangement()\n"
                "for group in sorted({g for row in rows for g in row}):\n"
                "    cols = [(r, c) for r, row in enumerate(rows) for c, g in enumerate(row) if g == group]\n"
                "    print(group[0], group[1], len(cols), sum(c for _, c in cols) / len(cols), sum(r for r, _ in cols))\n")
    result = run(code)
    assert result.returncode == 0, result.stderr
    centre = (47 - 1) / 2
    counts = {}
    for line in result.stdout.splitlines():
        kind, bit, legs, mean, upper = line.split()
        counts[kind + bit] = int(legs)
        if int(legs) > 1:
            assert float(mean) == pytest.approx(centre)
            assert int(upper) == int(legs) // 2
    assert counts == {f"m{bit}": 2 ** bit for bit in range(6)} | {f"p{bit}": 2 ** bit for bit in range(5)}


def test_path_over_the_limit_fails(tmp_path):
    result = run(load(f"drv.LIMIT_OHM = 0.2\ndrv.Block({str(tmp_path / 'x.gds')!r}).build()"))
    assert result.returncode != 0
    assert "exceeds 0.2 ohm" in result.stderr


def test_without_the_kit_path_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = run(load(f"drv.Block({str(tmp_path / 'x.gds')!r}).build()"), environment)
    assert result.returncode != 0
    assert "KLAYOUT_PATH" in result.stderr


def test_switch_widths_follow_the_schematic():
    # the drawn switches must be the schematic's, kind by kind
    schematic = (ROOT / "spice" / "tx_drv.sp").read_text()
    widths = {}
    for kind, width in re.findall(r"^xn_[mp](up|dn)\d \S+ \S+ \S+ \S+ sg13_lv_nmos w=([\d.]+)u", schematic, re.M):
        widths.setdefault(kind, set()).add(float(width))
    result = run(load("print(drv.SWITCH_W['up'], drv.SWITCH_W['dn'])"))
    assert result.returncode == 0, result.stderr
    drawn_up, drawn_dn = map(float, result.stdout.split()[-2:])
    assert widths == {"up": {drawn_up}, "dn": {drawn_dn}}
