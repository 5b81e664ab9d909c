"""Impedance drift bench"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import zcal
from model import blocks, measure
from benchlib import BenchError, figure, say

SWINGS = (11, 27)

# One and zero at k = 0, the zcal bench's two measurement steps
STEPS = 2
BITS = (1, 0)

TEMPERATURES = (-40.0, 85.0)
BAND = (42.5, 57.5)

# Gate levels reach tx_drv through the logic's own source resistance in the calibration deck
GATE_OHMS = 200

# Resistances that zcal.resistances takes from the one and zero steps
KINDS = ("pullup_p", "pulldown_p", "pullup_n", "pulldown_n")


def temperature_name(celsius):
    """Label of a temperature in figure names, such as m40c or 85c."""
    try:
        value = float(celsius)
    except (TypeError, ValueError) as error:
        raise BenchError(f"temperature {celsius!r} is not a number") from error
    if not math.isfinite(value) or value != round(value):
        raise BenchError(f"no whole-degree label for temperature {celsius!r}")
    return f"{'m' if value < 0 else ''}{abs(int(round(value)))}c"


def held_gates(pu, pd, bit):
    """Gate levels of both sides, in zcal.GATES order, for one data bit at k = 0 with the held codes."""
    split = blocks.deemph_split(pu, pd, 0)
    levels = blocks.code_bits(split)
    pull_up = [name for name in blocks.GROUPS if name.startswith(("mup", "pup"))]
    gates = []
    for side_bit in (bit, 1 - bit):
        for name in blocks.GROUPS:
            wanted = side_bit if name in pull_up else 1 - side_bit
            gates.append(bool(levels[name]) and bool(wanted))
    return tuple(gates)


def check_gates(result):
    """Fail unless the gates that the logic drove in the calibration deck match its held codes."""
    who = f"swing code {result['swing']}"
    for step, bit in enumerate(BITS):
        seen = result["gates"].get(step)
        if seen is None:
            raise BenchError(f"{who}: no driver gates recorded at step {step}")
        expected = held_gates(result["pu"], result["pd"], bit)
        if tuple(seen) != expected:
            differ = [zcal.GATES[i] for i, (a, b) in enumerate(zip(seen, expected)) if a != b]
            raise BenchError(f"{who}: the logic drove gates that differ from codes "
                             f"{result['pu']}/{result['pd']} at {', '.join(differ)}")


def gate_node(vector):
    return vector[2:-1]


def hold_deck(settings, code, pu, pd, temperatures):
    """Regulator and both driver sides at held codes into the termination, an operating point at each temperature and bit."""
    vdd = settings["vdd"]
    deck = [f"Tahven impedance drift, {settings['corner']}, swing code {code}, codes {pu}/{pd}"]
    deck += benchlib.includes(settings, "bench/pads.sp")
    deck += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    deck += benchlib.vref_source()
    deck += benchlib.regulator_levels(code)
    deck += ["v_bleed bleed_src 0 0", "r_bleed bleed_src bleed 200",
             f"xvreg vdd 0 vref {benchlib.REGULATOR_NODES} bleed vs tx_vreg"]

    # Hold the gates of the first bit from bench levels
    deck += ["", "* driver gates at the held codes"]
    for vector, level in zip(zcal.GATES, held_gates(pu, pd, BITS[0])):
        node = gate_node(vector)
        deck += [f"v_{node} {node}_src 0 {vdd if level else 0:g}", f"r_{node} {node}_src {node} {GATE_OHMS}"]
    deck += zcal.side("p") + zcal.side("n")
    deck += ["", "* pads and termination", "xpadp outp tx_pad", "xpadn outn tx_pad", "xrx outp outn rx_bench"]

    # KLU finds the extracted driver's operating point faster, and its first Newton step
    # meets a singular matrix, so gmin stepping starts at once
    deck += ["", ".option klu noopiter", ".control"]
    for index, celsius in enumerate(temperatures):
        deck.append(f"option temp={celsius:g}")
        for bit in BITS:
            for vector, level in zip(zcal.GATES, held_gates(pu, pd, bit)):
                deck.append(f"alter v_{gate_node(vector)} dc = {vdd if level else 0:g}")
            deck.append("op")
            for name in ("vs", "outp", "outn"):
                deck.append(f"echo \"{name}_t{index}_b{bit} = $&v({name})\"")
    deck += [".endc", ".end"]
    return deck


def read_levels(log, temperatures):
    """Vs and pad levels of each temperature, by step as zcal.resistances takes them."""
    names = [f"{name}_t{index}_b{bit}" for index in range(len(temperatures))
             for bit in BITS for name in ("vs", "outp", "outn")]
    try:
        found = benchlib.measures(log, names)
    except ValueError as error:
        raise BenchError(f"garbled level in the drift log: {error}") from error
    levels = {}
    for index, celsius in enumerate(temperatures):
        steps = {}
        for step, bit in enumerate(BITS):
            values = tuple(found[f"{name}_t{index}_b{bit}"] for name in ("vs", "outp", "outn"))
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{celsius:g} C, bit {bit}: levels {values} are not finite")
            steps[step] = values
        levels[celsius] = steps
    return levels


def extremes(cases):
    """Name and value of the lowest and the highest case."""
    if not cases:
        raise BenchError("no drift case was measured")
    for name, value in cases.items():
        if value is None or not math.isfinite(value):
            raise BenchError(f"drift case {name} has no finite value")
    low = min(cases, key=cases.get)
    high = max(cases, key=cases.get)
    return low, cases[low], high, cases[high]


def band_exit(calibrated, end, change, band=BAND):
    """Temperature change from calibration at which the impedance leaves the band.

    The impedance is taken as a straight line from its value at the
    calibration temperature to its value after a change of the given size.
    The result is None while the end stays inside the band, and 0 when the
    calibration point itself is outside.
    """
    low, high = band
    for value in (calibrated, end, change):
        if value is None or not math.isfinite(value):
            raise BenchError(f"band exit from non-finite figures {calibrated}, {end}, {change}")
    if not low <= calibrated <= high:
        return 0.0
    if low <= end <= high:
        return None
    bound = high if end > high else low
    return abs(change) * (bound - calibrated) / (end - calibrated)


def restart_change(pairs, band=BAND):
    """Smallest temperature change over every case after which its impedance leaves the band, or None."""
    exits = [band_exit(calibrated, end, change, band) for calibrated, end, change in pairs]
    exits = [value for value in exits if value is not None]
    return min(exits) if exits else None


def measure_code(settings, result, calibration, folder):
    """Resistances and Vs at the calibration temperature and at both ends with one swing code's held codes."""
    code, pu, pd = result["swing"], result["pu"], result["pd"]
    temperatures = (calibration,) + TEMPERATURES
    log = benchlib.run_ngspice(hold_deck(settings, code, pu, pd, temperatures), folder, "drift")
    levels = read_levels(log, temperatures)
    values = {celsius: zcal.resistances(steps) for celsius, steps in levels.items()}
    vs = {celsius: steps[0][0] for celsius, steps in levels.items()}
    return values, vs


def main():
    try:
        settings = benchlib.environment()
        folder = settings["dir"]

        # Calibrate each swing code from its own DC point, as the dc bench does
        results = zcal.run_calibration(settings, list(SWINGS), STEPS, folder / "calibration", separate=True)
        for result in results:
            zcal.report_codes(result)
            check_gates(result)
        figure("calibration_errors", zcal.calibration_errors(results))

        # Hold the codes and move the temperature
        calibration = float(settings["temp"])
        figure("cal_temp_c", calibration)
        cases, pairs, deviation = {}, [], 0.0
        for result in results:
            code = result["swing"]
            values, vs = measure_code(settings, result, calibration, folder / f"hold{code}")

            # The hold deck at the calibration temperature against the calibration's own steps
            own = zcal.resistances(result["levels"])
            for kind in KINDS:
                deviation = max(deviation, abs(values[calibration][kind] / own[kind] - 1))

            figure(f"vs_mv_code{code}_cal", 1e3 * vs[calibration])
            for celsius in TEMPERATURES:
                figure(f"vs_mv_code{code}_{temperature_name(celsius)}", 1e3 * vs[celsius])
            for kind in KINDS:
                figure(f"{kind}_code{code}_cal_ohm", values[calibration][kind])
                for celsius in TEMPERATURES:
                    name = f"{kind}_code{code}_{temperature_name(celsius)}"
                    cases[name] = values[celsius][kind]
                    figure(f"{name}_ohm", cases[name])
                    pairs.append((values[calibration][kind], cases[name], celsius - calibration))
        figure("cal_point_dev_pct", 100 * deviation)

        # Spread over every case, and the change that leaves the band
        low, lowest, high, highest = extremes(cases)
        say(f"drift: lowest {lowest:.2f} ohm ({low}), highest {highest:.2f} ohm ({high})")
        figure("drift_min_ohm", lowest)
        figure("drift_max_ohm", highest)
        restart = restart_change(pairs)
        if restart is not None:
            say(f"drift: the impedance leaves {BAND[0]:g} to {BAND[1]:g} ohm after {restart:.1f} C of change")
            figure("drift_restart_c", restart)
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, RuntimeError, OSError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
