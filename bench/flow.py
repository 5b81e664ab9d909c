"""Flow bench: tx_ctrl through the stock OpenROAD flow."""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from benchlib import BenchError, cpu_minutes, figure, say  # noqa: E402

DESIGN = pathlib.PurePath("ihp-sg13g2", "tx_ctrl", "base")
CORNERS = ("slow", "fast", "typ")
SER8_BITS = 8


def read(path):
    """Text of a report that the flow must have written."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"report {path} is missing")
    return path.read_text(errors="replace")


def number(text, where):
    """A finite float, or a failure that names its source."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not finite")
    return value


def sta_results(text, where="sta"):
    """The 'result NAME VALUE' lines of one corner's timing log."""
    found = {}
    for line in text.splitlines():
        if line.startswith("result "):
            parts = line.split()
            if len(parts) != 3:
                raise BenchError(f"{where}: garbled line '{line}'")
            found[parts[1]] = number(parts[2], where)
    wanted = ["setup_slack_ns", "hold_slack_ns"]
    wanted += [f"sclk_to_ser8[{bit}]_{delay}" for delay in ("max", "min") for bit in range(SER8_BITS)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{where}: no result for " + ", ".join(missing))
    return found


def corner_figures(results):
    """Worst slacks over slow and fast, and the ser8 delays, from each corner's results."""
    for corner in ("slow", "fast", "typ"):
        if corner not in results:
            raise BenchError(f"no timing results at the {corner} corner")
    bits = range(SER8_BITS)

    def latest(corner):
        return max(results[corner][f"sclk_to_ser8[{bit}]_max"] for bit in bits)

    def earliest(corner):
        return min(results[corner][f"sclk_to_ser8[{bit}]_min"] for bit in bits)

    return {
        "setup_slack_ns": min(results[corner]["setup_slack_ns"] for corner in ("slow", "fast")),
        "hold_slack_ns": min(results[corner]["hold_slack_ns"] for corner in ("slow", "fast")),
        "sclk_to_ser8_max_slow_ns": latest("slow"),
        "sclk_to_ser8_min_fast_ns": earliest("fast"),
        "sclk_to_ser8_max_typ_ns": latest("typ"),
        "sclk_to_ser8_min_typ_ns": earliest("typ"),
    }


def route_violations(text, where="route log"):
    """Violations left after the detailed router's last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)", text)
    if not counts:
        raise BenchError(f"{where}: no violation count from the detailed router")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise BenchError(f"{where}: the detailed router did not complete")
    value = number(counts[-1].rstrip("."), where)
    if value != int(value) or value < 0:
        raise BenchError(f"{where}: violation count {counts[-1]} is no count")
    return int(value)


def drc_violations(paths):
    """Items in the kit's KLayout report databases, with every database read whole."""
    if not paths:
        raise BenchError("the DRC run left no report database")
    total = 0
    for path in paths:
        try:
            root = ElementTree.fromstring(read(path))
        except ElementTree.ParseError as error:
            raise BenchError(f"{path}: unreadable report database ({error})") from None
        if root.tag != "report-database" or root.find("items") is None:
            raise BenchError(f"{path}: no report database with items")
        if root.findtext("top-cell") != "tx_ctrl" or not root.findall("categories/category"):
            raise BenchError(f"{path}: no rules were checked on tx_ctrl")
        total += len(root.findall("items/item"))
    return total


def design_size(text, where="final metrics"):
    """Standard cells and core area from the flow's final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{where}: unreadable JSON ({error})") from None
    keys = {"cells": "finish__design__instance__count__stdcell", "core_area_um2": "finish__design__core__area"}
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise BenchError(f"{where}: no " + ", ".join(missing))
    return {name: number(str(metrics[key]), where) for name, key in keys.items()}


def run_flow(folder):
    """Run flow/run.sh in folder, failing on any failed step."""
    say(f"flow: running flow/run.sh in {folder}")
    with subprocess.Popen(["bash", str(ROOT / "flow" / "run.sh"), str(folder)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            say(f"  {line.rstrip()}")
    if process.returncode != 0:
        raise BenchError(f"flow/run.sh failed (exit {process.returncode})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    args = parser.parse_args()
    folder = pathlib.Path(args.folder).resolve()

    try:
        start = time.monotonic()
        run_flow(folder)
        wall = (time.monotonic() - start) / 60
        results = {corner: sta_results(read(folder / "sta" / f"{corner}.log"), f"sta/{corner}.log")
                   for corner in CORNERS}
        timing = corner_figures(results)
        route = route_violations(read(folder / "logs" / DESIGN / "5_2_route.log"))
        drc = drc_violations(sorted((folder / "drc").glob("*.lyrdb")))
        size = design_size(read(folder / "logs" / DESIGN / "6_report.json"))
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_ns", "hold_slack_ns"):
        figure(name, timing[name])
    figure("route_violations", route)
    figure("drc_violations", drc)
    for name in ("sclk_to_ser8_max_slow_ns", "sclk_to_ser8_min_fast_ns",
                 "sclk_to_ser8_max_typ_ns", "sclk_to_ser8_min_typ_ns"):
        figure(name, timing[name])
    figure("cells", size["cells"])
    figure("core_area_um2", size["core_area_um2"])
    figure("flow_cpu_minutes", cpu_minutes())
    figure("flow_wall_minutes", wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
