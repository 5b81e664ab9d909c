"""Channel bench figures"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import benchlib  # noqa: E402
from model import channel  # noqa: E402

LOSS_FILE = "channel_loss.txt"
SWEEP_FILE = "channel_sdd21.txt"
PULSE_FILE = "channel_pulse.txt"


class BenchError(Exception):
    pass


def read_table(path, columns):
    """Read a wrdata table with a header row and check its shape."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise BenchError(f"{path}: expected {columns} columns, "
                         f"got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: value not finite")
    return data


def loss_from_table(data):
    """Short and long loss in dB from frequency, re, im, re, im rows."""
    short = data[:, 1] + 1j * data[:, 2]
    long = data[:, 3] + 1j * data[:, 4]
    return -20 * np.log10(np.abs(short)), -20 * np.log10(np.abs(long))


def worst(values):
    return max(values)


def figures(folder):
    folder = Path(folder)

    # Read the loss at 1.2 GHz
    loss = read_table(folder / LOSS_FILE, 5)
    if not np.isclose(loss[0, 0], channel.LOSS_FREQUENCY, rtol=1e-6):
        raise BenchError(f"{LOSS_FILE}: first row is at {loss[0, 0]:g} Hz")
    short_loss, long_loss = (float(x[0]) for x in loss_from_table(loss))

    # Compare both pulses with the inverse FFT
    pulse = read_table(folder / PULSE_FILE, 3)
    errors = []
    for column, parts in ((1, channel.SHORT_CHANNEL),
                          (2, channel.LONG_CHANNEL)):
        t, reference = channel.pulse_response(parts)
        errors.append(channel.pulse_error_pct(t, reference, pulse[:, 0],
                                              pulse[:, column]))
        print(f"# column {column}: pulse error {errors[-1]:.3f} %",
              file=sys.stderr)

    result = {"short_loss_db": short_loss, "long_loss_db": long_loss,
              "pulse_error_pct": worst(errors)}
    for name, value in result.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return result


def plot_loss(folder, output):
    """Write doc/plots/channel_loss.png from the bench sweep."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweep = read_table(Path(folder) / SWEEP_FILE, 5)
    f = sweep[:, 0]
    spice_short, spice_long = loss_from_table(sweep)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for label, parts, spice, color in (
            ("short", channel.SHORT_CHANNEL, spice_short, "C0"),
            ("long", channel.LONG_CHANNEL, spice_long, "C1")):
        model = -20 * np.log10(np.abs(channel.sdd21(parts, f)))
        axes.plot(f / 1e9, -model, color=color, label=f"{label}, scikit-rf")
        axes.plot(f[::4] / 1e9, -spice[::4], "o", color=color, markersize=3,
                  label=f"{label}, ngspice")
    axes.axvline(channel.LOSS_FREQUENCY / 1e9, color="grey", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"# wrote {output}", file=sys.stderr)


def run_deck(folder):
    """Run the channel deck in the folder, with its includes made absolute."""
    deck = (ROOT / "bench" / "channel.sp").read_text()
    deck = deck.replace(".include bench/", f".include {ROOT}/bench/")
    try:
        benchlib.run_ngspice(deck.splitlines(), folder, "channel")
    except benchlib.BenchError as error:
        raise BenchError(str(error)) from error


def main():
    parser = argparse.ArgumentParser(description="Channel bench figures.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR",
                                                           "."))
    parser.add_argument("--run", action="store_true",
                        help="run the channel deck in the folder first")
    parser.add_argument("--plot", help="also write the SDD21 plot here")
    args = parser.parse_args()
    try:
        if args.run:
            run_deck(args.folder)
        result = figures(args.folder)
        if args.plot:
            plot_loss(args.folder, args.plot)
    except BenchError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
