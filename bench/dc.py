"""DC bench: swing range and de-emphasis with the codes the logic found."""

import concurrent.futures
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
from model import measure
import zcal
from benchlib import BenchError, figure, say

# Swing codes and the measurement steps each one needs
SWING_STEPS = {0: 2, 31: 2, 11: 34, 27: 34}


def differential(levels, step):
    """Differential level at the pads and Vs at the end of one step."""
    if step not in levels:
        raise BenchError(f"step {step} was not measured")
    vs, vp, vn = levels[step]
    return vp - vn, vs


def first_of_state(gates, step):
    """The earliest step that held the same driver gates as this one."""
    if step not in gates:
        raise BenchError(f"step {step} has no recorded driver gates")
    return min(earlier for earlier in gates if gates[earlier] == gates[step])


def deemphasis(levels, gates):
    """De-emphasis in dB at k = 0 to 15.

    Each level is taken relative to Vs at its own sample, because the
    regulator is still recovering from the load change of the step before.
    Where the logic gives two codes the same post leg count, the gates are
    the same, so the level of the first step with those gates is used. A
    second sample of the same state would differ only by the regulator's
    recovery, by a few 1e-4 dB of either sign.
    """
    values = []
    for k in range(16):
        transition, vs_t = differential(levels, first_of_state(gates, 2 * k + 2))
        repeated, vs_r = differential(levels, first_of_state(gates, 2 * k + 3))
        if transition <= 0 or repeated <= 0:
            raise BenchError(f"de-emphasis code {k}: levels {transition:.4f} and {repeated:.4f} V")
        values.append(20 * math.log10((transition / vs_t) / (repeated / vs_r)))
    return values


def main():
    try:
        settings = benchlib.environment()

        # Calibrate each swing code from its own DC point
        # The four calibrations are independent, so they run at once.
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(SWING_STEPS)) as pool:
            runs = [pool.submit(zcal.run_calibration, settings, [code], steps, settings["dir"], separate=True)
                    for code, steps in SWING_STEPS.items()]
            results = [result for run in runs for result in run.result()]
        by_code = {result["swing"]: result for result in results}

        # Swing at the lowest and highest codes
        for code, name in ((0, "swing_low_mvppd"), (31, "swing_high_mvppd")):
            levels = by_code[code]["levels"]
            one, _ = differential(levels, 0)
            zero, _ = differential(levels, 1)
            figure(name, 1e3 * (one - zero))

        # De-emphasis at the 200 and 400 mVppd codes
        for code in (11, 27):
            values = deemphasis(by_code[code]["levels"], by_code[code]["gates"])
            say(f"dc: swing code {code}, de-emphasis " + " ".join(f"{v:.2f}" for v in values))
            figure("deemph_code0_db", values[0])
            figure("deemph_max_db", values[15])
            figure("deemph_min_step_db", min(b - a for a, b in zip(values, values[1:])))

        # STATUS and held codes of every calibration
        for result in results:
            zcal.report_codes(result)
        figure("calibration_errors", zcal.calibration_errors(results))
        figure("code_window_margin", zcal.window_margin(results))
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, RuntimeError, OSError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
