"""Differential return loss at the pads"""

import argparse
import csv
import json
import math
import pathlib
import sys

import numpy as np

from model.measure import WaveformError

REFERENCE_OHMS = 100.0
LOW_HZ = 10e6
HIGH_HZ = 1.2e9
GOAL_DB = 10.0

# Smallest |SDD22| taken as measured. The .ac output holds nine digits, so a
# match closer than this is only rounding, and an exact match would give an
# infinite return loss.
FLOOR = 1e-10

CORNERS = ("tt", "ss_hot", "ff_cold")
SUMMARY = "return_loss.json"


def read_ac(path, name):
    """Frequency and complex values of one vector from an ngspice wrdata file of an .ac run.

    The file must come from wrdata with wr_vecnames and wr_singlescale set,
    which writes the header 'frequency NAME NAME' and the real and imaginary
    parts on each line.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: .ac result not found")
    rows = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    rows = [(number, fields) for number, fields in rows if fields]
    if not rows:
        raise WaveformError(f"{path}: file is empty")

    # Check the header
    number, header = rows[0]
    expected = ["frequency", name.lower(), name.lower()]
    if [field.lower() for field in header] != expected:
        raise WaveformError(f"{path}:{number}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")
    rows = rows[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} frequency points")

    # Parse every line
    data = np.empty((len(rows), 3))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != 3:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None
        if not np.all(np.isfinite(data[row])):
            raise WaveformError(f"{path}:{number}: NaN or infinite value")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path}: frequency is not positive and increasing")
    return frequency, data[:, 1] + 1j * data[:, 2]


def port_impedance(vdiff, port_ohms=REFERENCE_OHMS, source=1.0):
    """Differential impedance into the pads from the voltage across them.

    The port is a source of the given AC amplitude in series with port_ohms,
    connected from one pad to the other.
    """
    vdiff = np.asarray(vdiff, dtype=complex)
    if np.any(np.abs(source - vdiff) < 1e-12 * abs(source)):
        raise WaveformError("the pads take the whole port voltage, so no impedance can be read")
    return port_ohms * vdiff / (source - vdiff)


def sdd22(zdiff, reference=REFERENCE_OHMS):
    """Differential reflection coefficient of an impedance against the reference."""
    zdiff = np.asarray(zdiff, dtype=complex)
    return (zdiff - reference) / (zdiff + reference)


def side_capacitance(frequency, zdiff, at=HIGH_HZ):
    """Shunt capacitance of each side from the differential admittance at one sweep point."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise WaveformError(f"the sweep has no point at {at:g} Hz")
    admittance = 1 / np.asarray(zdiff, dtype=complex)[index]
    return 2 * admittance.imag / (2 * math.pi * at)


def return_loss_db(reflection):
    """Return loss in dB, positive for a passive port."""
    magnitude = np.maximum(np.abs(np.asarray(reflection, dtype=complex)), FLOOR)
    return -20 * np.log10(magnitude)


def worst(frequency, reflection, low=LOW_HZ, high=HIGH_HZ):
    """Lowest return loss over low to high and its frequency.

    The sweep must reach both ends, so that no part of the band goes unseen.
    """
    frequency = np.asarray(frequency, dtype=float)
    loss = return_loss_db(reflection)
    if frequency.shape != loss.shape or len(frequency) < 2:
        raise WaveformError("frequency and reflection do not match")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loss))):
        raise WaveformError("the sweep holds values that are not finite")
    tolerance = 1e-6 * high
    if frequency[0] > low + tolerance or frequency[-1] < high - tolerance:
        raise WaveformError(f"the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                            f"not over {low:g} to {high:g} Hz")
    inside = (frequency >= low - tolerance) & (frequency <= high + tolerance)
    index = np.nonzero(inside)[0][np.argmin(loss[inside])]
    return float(loss[index]), float(frequency[index])


def worst_case(results):
    """Name of the case with the lowest return loss, from {name: (loss_db, frequency)}."""
    if not results:
        raise WaveformError("no case to take the worst of")
    for name, (loss, _) in results.items():
        if not math.isfinite(loss):
            raise WaveformError(f"case {name} has no finite return loss")
    return min(results, key=lambda name: results[name][0])


def write_csv(path, frequency, reflection):
    """Write |SDD22| in dB against frequency."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "sdd22_db"])
        for hertz, loss in zip(frequency, return_loss_db(reflection)):
            writer.writerow([f"{hertz:.6e}", f"{-loss:.4f}"])


def read_csv(path):
    """Frequency and |SDD22| in dB from a file of write_csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: not found")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["frequency_hz", "sdd22_db"] or len(rows) < 3:
        raise WaveformError(f"{path}: not a return loss table")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise WaveformError(f"{path}: non-numeric field") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: garbled row")
    return data[:, 0], data[:, 1]


# Datasheet plot

def load_run(folder):
    """Summary and curves of one bench run, found under its run folder."""
    folder = pathlib.Path(folder)
    found = sorted(folder.rglob(SUMMARY))
    if len(found) != 1:
        raise WaveformError(f"{folder}: {len(found)} files {SUMMARY}, expected one")
    summary = json.loads(found[0].read_text())
    curves = {case: read_csv(found[0].parent / name) for case, name in summary["tables"].items()}
    return summary, curves


def plot(folders, output, every_case=False):
    """SDD22 against frequency at each corner, worst case or every case, with the goal line."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    colours = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
    sources = set()
    for folder in folders:
        summary, curves = load_run(folder)
        corner = summary["corner"]
        sources.add(summary["source"])
        cases = sorted(curves) if every_case else [summary["worst_case"]]
        for case in cases:
            frequency, db = curves[case]
            worst_one = case == summary["worst_case"]
            axes.plot(frequency / 1e9, db, color=colours.get(corner, "black"),
                      linewidth=1.6 if worst_one else 0.8, alpha=1.0 if worst_one else 0.6,
                      label=f"{corner}, {case.replace('_', ' data ')}")

    # Mark the goal and the band edge
    axes.axhline(-GOAL_DB, color="black", linestyle="--", linewidth=0.8, label=f"-{GOAL_DB:g} dB")
    axes.axvline(HIGH_HZ / 1e9, color="0.4", linestyle=":", linewidth=0.8)
    axes.text(HIGH_HZ / 1e9, 0.97, " 1.2 GHz", transform=axes.get_xaxis_transform(), va="top", fontsize=8,
              color="0.3")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("SDD22 (dB)")
    axes.set_xlim(0, None)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("Transmitter differential return loss, " + "; ".join(sorted(sources)), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.return_loss",
                                     description="Plot SDD22 of return_loss bench runs for the datasheet.")
    parser.add_argument("folders", nargs="+", help="run folders of the return_loss bench, one a corner")
    parser.add_argument("--output", default="doc/plots/return_loss.png")
    parser.add_argument("--every-case", action="store_true", help="plot every profile and data state")
    args = parser.parse_args(argv)
    try:
        plot(args.folders, args.output, args.every_case)
    except (WaveformError, OSError, KeyError, ValueError) as error:
        print(f"return_loss: {error}", file=sys.stderr)
        return 1
    print(f"return_loss: wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
