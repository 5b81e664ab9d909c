"""Logic bench: tx_ctrl around the model, and the Icarus testbenches."""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

from benchlib import BenchError, figure, say  # noqa: E402
from model import calibration, replica  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "calibration_tt.json"


def icarus_benches(folder):
    """Run tb/run_benches.sh and return its failures and unknown outputs."""
    say("logic: Icarus testbenches")
    result = subprocess.run(["bash", str(ROOT / "tb" / "run_benches.sh")], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "BUILD": str(folder)})
    for line in result.stdout.splitlines():
        say(f"  {line}")
    broken = [line for line in result.stdout.splitlines()
              if "does not compile" in line or "without a summary" in line]
    if broken:
        raise BenchError("; ".join(broken))
    found = dict(re.findall(r"^(failures|unknown_outputs) = (-?\d+)$", result.stdout, re.M))
    if set(found) != {"failures", "unknown_outputs"}:
        raise BenchError(f"tb/run_benches.sh ended without its figures (exit {result.returncode})")
    failures, unknown = int(found["failures"]), int(found["unknown_outputs"])
    if unknown < 0:
        raise BenchError("the reset testbench gave no unknown_outputs figure")
    return failures, unknown


def cocotb_bench(folder, parameters):
    """Run tb/test_ctrl.py on tx_ctrl and return its failed cases."""
    say(f"logic: cocotb bench on tx_ctrl against the model ({parameters.name})")
    replica.load_parameters(parameters)
    names, failed = calibration.simulate(folder, "test_ctrl", extra_env={"LOGIC_PARAMETERS": str(parameters)})
    for name in names:
        say(f"  {'MISS' if name in failed else 'pass'}  {name}")
    return len(names), failed


def profile_to_high_speed(folder, parameters):
    """Word clocks from a PROFILE write to STATUS[4] in each profile, from tb/hs_timing.py.

    Returns the failed cases and the counts of the profiles that reached STATUS[4]: a lane that never
    reaches high speed is a logic failure, counted with the others, not a bench that cannot run."""
    say("logic: word clocks from a PROFILE write to STATUS[4], default SETTLE and HS_SETTLE")
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.glob("profile_to_hs_*.json"):
        path.unlink()
    replica.load_parameters(parameters)
    names, failed = calibration.simulate(folder, "hs_timing", extra_env={"LOGIC_PARAMETERS": str(parameters),
                                                                         "HS_TIMING_FOLDER": str(folder)})
    for name in names:
        say(f"  {'MISS' if name in failed else 'pass'}  {name}")
    counts = {profile: read_count(folder / f"profile_to_hs_{profile}.json") for profile in ("long", "short")
              if f"profile_{profile}" not in failed}
    return failed, counts


def read_count(path):
    """Word clocks of one count file, failing on a missing or garbled count."""
    try:
        record = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no word clock count in {path}: {error}") from None
    count = record.get("word_clocks") if isinstance(record, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count <= 0:
        raise BenchError(f"no word clock count in {path}")
    say(f"  PROFILE {record.get('profile')}: {count} word clocks ({record.get('steps')})")
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--parameters", default=str(PARAMETERS))
    parser.add_argument("--check", action="store_true", help="exit 1 on any failure, as make test needs")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder).resolve()

    try:
        count, failed = cocotb_bench(folder / "cocotb", pathlib.Path(args.parameters))
        icarus_failures, unknown = icarus_benches(folder / "icarus")
        hs_failed, to_high_speed = profile_to_high_speed(folder / "hs_timing", pathlib.Path(args.parameters))
    except (BenchError, calibration.CalibrationError, replica.ParameterError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    say(f"logic: {count - len(failed)} of {count} cocotb cases pass, {icarus_failures} Icarus checks fail, "
        f"{len(hs_failed)} PROFILE-to-STATUS[4] cases fail")
    figure("failures", len(failed) + icarus_failures + len(hs_failed))
    figure("unknown_outputs", unknown)
    figure("cocotb_cases", count)
    figure("cocotb_failures", len(failed))
    figure("icarus_failures", icarus_failures)
    for profile, clocks in to_high_speed.items():
        figure(f"profile_to_hs_word_clocks_{profile}", clocks)
    if args.check and (failed or icarus_failures or hs_failed or unknown):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
