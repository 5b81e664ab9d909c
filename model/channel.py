"""Channel models"""

import argparse
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from skrf.media import DefinedGammaZ0

ROOT = Path(__file__).resolve().parent.parent

Z0_ODD = 50.0
UI = 1.0 / 2.4e9
LOSS_FREQUENCY = 1.2e9

# Pulse test conditions, shared by bench/channel.sp and the inverse FFT.
# The source is 1 V differential EMF behind 50 ohm per side, with linear
# edges of PULSE_EDGE from 0 to 100 %, so the 50 % width is one UI.
SOURCE_OHM = 50.0
PULSE_START = 100e-12
PULSE_EDGE = 40e-12
PULSE_VOLTS = 1.0
TX_PAD_F = 200e-15
RX_TERM_OHM = 100.0
RX_PAD_F = 250e-15

# Foster corners of the skin and dielectric branches
SKIN_CORNERS = 10e6 * 4.0 ** np.arange(7)
DIELECTRIC_CORNERS = 50e6 * 4.0 ** np.arange(6)


@dataclass(frozen=True)
class Line:
    """One coupled pair: a lossy RLGC ladder followed by a lossless T line.

    Resistances and delays are totals for the whole line. The ladder holds
    ladder_delay of the delay and all the loss, and the T line the rest.
    """

    name: str
    length_m: float
    delay_s: float
    ladder_delay_s: float
    cells: int
    r_dc_ohm: float
    r_skin_ohm: float
    tan_delta: float
    coupling_k: float = 0.12
    coupling_c_ratio: float = 0.08


@dataclass(frozen=True)
class Connector:
    """Lumped discontinuity: half C, series L, half C on each line."""

    name: str
    inductance_h: float
    capacitance_f: float


@dataclass(frozen=True)
class LadderValues:
    """Element values of one ladder, totals over all cells, for one line."""

    r_dc: float
    l_self: float
    coupling_k: float
    skin: tuple
    c_ground: float
    c_couple: float
    dielectric: tuple
    cells: int
    bulk_delay: float


# Channel parameters
SHORT_CHANNEL = (
    Line("pair", length_m=0.03, delay_s=201e-12, ladder_delay_s=150e-12,
         cells=30, r_dc_ohm=13.77, r_skin_ohm=33.66, tan_delta=0.02),
)

# The long ladder uses 10 ps cells, half the unknowns of 5 ps cells in every lane run, and
# still keeps its pulse error under 0.5 %. The short pair is the worse channel for that
# error and keeps 5 ps cells.
LONG_CHANNEL = (
    Line("board", length_m=0.20, delay_s=1340e-12, ladder_delay_s=500e-12,
         cells=50, r_dc_ohm=7.307, r_skin_ohm=54.81, tan_delta=0.02),
    Connector("connector", inductance_h=0.6e-9, capacitance_f=0.2e-12),
    Line("flex", length_m=0.10, delay_s=600e-12, ladder_delay_s=250e-12,
         cells=25, r_dc_ohm=18.27, r_skin_ohm=109.6, tan_delta=0.02),
)

CHANNELS = {"channel_short": SHORT_CHANNEL, "channel_long": LONG_CHANNEL}


def _round(value):
    return float(f"{value:.6g}")


def ladder_values(line):
    """Fit the Foster branches and return the ladder's element values."""
    # Fit the rise over r_dc of hypot(r_dc, r_skin * sqrt(f / 1 GHz))
    skin = ()
    if line.r_skin_ohm > 0:
        corners = SKIN_CORNERS
        f = np.logspace(6, np.log10(20e9), 200)
        x = (f[:, None] / corners[None, :]) ** 2
        basis = x / (1 + x)
        total = np.hypot(line.r_dc_ohm, line.r_skin_ohm * np.sqrt(f / 1e9))
        target = total - line.r_dc_ohm
        resistances, _ = nnls(basis / total[:, None],
                              target / total)
        skin = tuple(
            (_round(r), _round(r / (2 * np.pi * fc)))
            for r, fc in zip(resistances, corners) if r > 0
        )

    # Fit dielectric conductance to w * C * tan(delta) of the whole line
    dielectric = ()
    if line.tan_delta > 0:
        corners = DIELECTRIC_CORNERS
        c_full = line.delay_s / Z0_ODD
        f = np.logspace(8, np.log10(20e9), 200)
        omega = 2 * np.pi * f
        tau = 1 / (2 * np.pi * corners)
        wt = omega[:, None] * tau[None, :]
        basis = omega[:, None] * wt / (1 + wt ** 2)
        target = omega * c_full * line.tan_delta
        capacitances, _ = nnls(basis / target[:, None], np.ones_like(f))
        dielectric = tuple(
            (_round(t / c), _round(c))
            for c, t in zip(capacitances, tau) if c > 0
        )

    # Set the high-frequency odd mode to 50 ohm
    l_odd = Z0_ODD * line.ladder_delay_s
    c_odd = line.ladder_delay_s / Z0_ODD
    c_couple = line.coupling_c_ratio * c_odd
    return LadderValues(
        r_dc=_round(line.r_dc_ohm),
        l_self=_round(l_odd / (1 - line.coupling_k)),
        coupling_k=line.coupling_k,
        skin=skin,
        c_ground=_round(c_odd - 2 * c_couple),
        c_couple=_round(c_couple),
        dielectric=dielectric,
        cells=line.cells,
        bulk_delay=_round(line.delay_s - line.ladder_delay_s),
    )


def series_impedance(values, f):
    """Odd-mode series impedance of the whole ladder."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    z = values.r_dc + jw * values.l_self * (1 - values.coupling_k)
    for r, l in values.skin:
        z = z + r * jw * l / (r + jw * l)
    return z


def shunt_admittance(values, f):
    """Odd-mode shunt admittance of the whole ladder."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    y = jw * (values.c_ground + 2 * values.c_couple)
    for r, c in values.dielectric:
        y = y + jw * c / (1 + jw * r * c)
    return y


def _frequency(f):
    # Move a DC point up to 1 kHz, where the line is still a plain resistor
    f = np.maximum(np.asarray(f, dtype=float), 1e3)
    return skrf.Frequency.from_f(f, unit="Hz")


def line_network(line, f):
    """Odd-mode two-port of one line, 50 ohm reference."""
    frequency = _frequency(f)
    values = ladder_values(line)
    z = series_impedance(values, frequency.f)
    y = shunt_admittance(values, frequency.f)

    # Build the ladder as a distributed line of unit length
    lossy = DefinedGammaZ0(frequency, z0_port=Z0_ODD, z0=np.sqrt(z / y),
                           gamma=np.sqrt(z * y)).line(1.0, unit="m")
    bulk = DefinedGammaZ0(frequency, z0_port=Z0_ODD, z0=Z0_ODD,
                          gamma=2j * np.pi * frequency.f)
    return lossy ** bulk.line(values.bulk_delay, unit="m")


def connector_network(connector, f):
    media = DefinedGammaZ0(_frequency(f), z0=Z0_ODD)
    half = media.shunt_capacitor(connector.capacitance_f / 2)
    return half ** media.inductor(connector.inductance_h) ** half


def channel_network(parts, f):
    """Odd-mode two-port of a channel. Its S21 is SDD21 at 100 ohm."""
    network = None
    for part in parts:
        if isinstance(part, Line):
            piece = line_network(part, f)
        else:
            piece = connector_network(part, f)
        network = piece if network is None else network ** piece
    return network


def flat_low_frequency(parts, dc_scale=0.1, skin_scale=0.2, target_db=None):
    """Variant of a channel with the same loss at 1.2 GHz and little loss at low frequency.

    Every line keeps dc_scale of its DC resistance and skin_scale of its skin
    resistance, and one loss tangent for all lines makes up the loss at
    LOSS_FREQUENCY. The tangent comes out far above a board's, so the variant
    serves as a sensitivity case, not as a board.
    """
    if target_db is None:
        target_db = loss_db(parts)

    def variant(tan_delta):
        return tuple(replace(part, r_dc_ohm=part.r_dc_ohm * dc_scale,
                             r_skin_ohm=part.r_skin_ohm * skin_scale, tan_delta=tan_delta)
                     if isinstance(part, Line) else part for part in parts)

    tan_delta = brentq(lambda value: loss_db(variant(value)) - target_db, 1e-4, 1.0, xtol=1e-7)
    return variant(tan_delta)


def with_pads(parts, f, tx_pad_f=TX_PAD_F, rx_pad_f=RX_PAD_F):
    """Odd-mode two-port of a channel with a shunt capacitor at each end."""
    media = DefinedGammaZ0(_frequency(f), z0=Z0_ODD)
    network = channel_network(parts, f)
    if tx_pad_f > 0:
        network = media.shunt_capacitor(tx_pad_f) ** network
    if rx_pad_f > 0:
        network = network ** media.shunt_capacitor(rx_pad_f)
    return network


def source_transfer(network, source_ohm):
    """Differential receiver voltage over differential EMF, source_ohm a side, load at the reference.

    With the load equal to the reference, V2 = S21 a1 / (1 - S11 gs), and the
    incident wave of an EMF behind source_ohm is EMF (1 - gs) / 2.
    """
    gamma = (source_ohm - Z0_ODD) / (source_ohm + Z0_ODD)
    s11 = network.s[:, 0, 0]
    s21 = network.s[:, 1, 0]
    return s21 * (1 - gamma) / (2 * (1 - s11 * gamma))


def sdd21(parts, f):
    return channel_network(parts, f).s[:, 1, 0]


def loss_db(parts, f=LOSS_FREQUENCY):
    """Differential insertion loss in dB, positive for a lossy channel."""
    return float(-20 * np.log10(np.abs(sdd21(parts, [f])[0])))


def pulse_source(t, start=PULSE_START, edge=PULSE_EDGE, width=UI,
                 volts=PULSE_VOLTS):
    """Trapezoid with linear edges, width taken at 50 %."""
    points_t = [start, start + edge, start + width, start + width + edge]
    return np.interp(t, points_t, [0.0, volts, volts, 0.0], left=0.0,
                     right=0.0)


def pulse_response(parts, tx_pad_f=TX_PAD_F, rx_pad_f=RX_PAD_F,
                   step=1e-12, points=32768):
    """Differential receiver voltage for the pulse source, by inverse FFT.

    The source is 50 ohm per side with tx_pad_f per side to ground, and
    the receiver is 100 ohm differential with rx_pad_f per side.
    """
    t = np.arange(points) * step
    source = pulse_source(t)
    f = np.fft.rfftfreq(points, step)
    network = with_pads(parts, f, tx_pad_f, rx_pad_f)

    # Source and load equal the reference, so Vout / Vemf = S21 / 2
    transfer = network.s[:, 1, 0] / 2
    return t, np.fft.irfft(np.fft.rfft(source) * transfer, n=points)


def pulse_error_pct(reference_t, reference_v, test_t, test_v):
    """Largest absolute difference over the test span, in % of the peak."""
    reference_t = np.asarray(reference_t, dtype=float)
    reference_v = np.asarray(reference_v, dtype=float)
    test_t = np.asarray(test_t, dtype=float)
    test_v = np.asarray(test_v, dtype=float)
    inside = (reference_t >= test_t[0]) & (reference_t <= test_t[-1])
    test_on_grid = np.interp(reference_t[inside], test_t, test_v)
    peak = np.max(np.abs(reference_v[inside]))
    return float(100 * np.max(np.abs(test_on_grid - reference_v[inside]))
                 / peak)


def _ladder_lines(prefix, line, values, node_in, node_out):
    out = []
    cells = values.cells
    skin = [(r / cells, l / cells) for r, l in values.skin]
    out.append(f"* {line.name}: {line.length_m * 100:g} cm, "
               f"{cells} cells, T line {values.bulk_delay * 1e12:.4g} ps")

    def node(side, j):
        if j == 0:
            return node_in[side]
        return f"{prefix}{side}{j}"

    # Write series branches with the mutual inductance
    for i in range(cells):
        for side in "pn":
            a = node(side, i)
            b = f"{prefix}{side}{i}"
            n = f"{prefix}{side}{i + 1}"
            out.append(f"r{prefix}{side}{i} {a} {b}r {values.r_dc / cells:.6g}")
            previous = f"{b}r"
            for k, (r, l) in enumerate(skin):
                following = f"{b}s{k}"
                out.append(f"r{prefix}{side}{i}s{k} {previous} {following} {r:.6g}")
                out.append(f"l{prefix}{side}{i}s{k} {previous} {following} {l:.6g}")
                previous = following
            out.append(f"l{prefix}{side}{i} {previous} {n} "
                       f"{values.l_self / cells:.6g}")
        out.append(f"k{prefix}{i} l{prefix}p{i} l{prefix}n{i} {values.coupling_k:.6g}")

    # Write shunt branches, half weight at both ends
    for j in range(cells + 1):
        weight = 0.5 if j in (0, cells) else 1.0
        for side in "pn":
            a = node(side, j)
            out.append(f"c{prefix}{side}g{j} {a} 0 "
                       f"{values.c_ground * weight / cells:.6g}")
            for k, (r, c) in enumerate(values.dielectric):
                d = f"{prefix}{side}{j}d{k}"
                out.append(f"r{prefix}{side}{j}d{k} {a} {d} "
                           f"{r * cells / weight:.6g}")
                out.append(f"c{prefix}{side}{j}d{k} {d} 0 "
                           f"{c * weight / cells:.6g}")
        out.append(f"c{prefix}m{j} {node('p', j)} {node('n', j)} "
                   f"{values.c_couple * weight / cells:.6g}")

    # Carry the bulk delay in one lossless line per side
    for side in "pn":
        out.append(f"t{prefix}{side} {node(side, cells)} 0 {node_out[side]} 0 "
                   f"z0={Z0_ODD:g} td={values.bulk_delay:.6g} rel=10")
    return out


def subckt_text(name, parts):
    """ngspice subcircuit text of one channel."""
    lines = [f"* {name}: generated by python -m model.channel, do not edit",
             f".subckt {name} inp inn outp outn"]
    node_in = {"p": "inp", "n": "inn"}
    for index, part in enumerate(parts):
        last = index == len(parts) - 1
        node_out = ({"p": "outp", "n": "outn"} if last
                    else {"p": f"j{index}p", "n": f"j{index}n"})
        prefix = part.name[0]
        if isinstance(part, Line):
            lines += _ladder_lines(prefix, part, ladder_values(part), node_in,
                                   node_out)
        else:
            lines.append(f"* {part.name}")
            for side in "pn":
                a, b = node_in[side], node_out[side]
                half = part.capacitance_f / 2
                lines.append(f"c{prefix}{side}a {a} 0 {half:.6g}")
                lines.append(f"l{prefix}{side} {a} {b} {part.inductance_h:.6g}")
                lines.append(f"c{prefix}{side}b {b} 0 {half:.6g}")
        node_in = node_out
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_subckts(folder=ROOT / "bench"):
    for name, parts in CHANNELS.items():
        path = Path(folder) / f"{name}.sp"
        path.write_text(subckt_text(name, parts))
        print(f"wrote {path} ({loss_db(parts):.3f} dB at 1.2 GHz)")


def main():
    parser = argparse.ArgumentParser(description="Write the channel ladders.")
    parser.add_argument("--folder", default=str(ROOT / "bench"))
    args = parser.parse_args()
    write_subckts(args.folder)


if __name__ == "__main__":
    main()
