"""Data rates of the lane"""

import pathlib
import re
from typing import NamedTuple

from model.blocks import UI, BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
REGISTERS = ROOT / "rtl" / "tx_regs.sv"


class Rate(NamedTuple):
    """One phase rate: its name in figures, bit rate and the localparam of its LONG_K."""

    name: str
    bitrate: float
    localparam: str

    @property
    def ui(self):
        return 1.0 / self.bitrate

    @property
    def scale(self):
        """UI of this rate over the UI at 2.4 Gb/s, exactly 1, 2 or 4."""
        return round(self.ui / UI)

    @property
    def suffix(self):
        """Suffix of the rate's figure names, empty at 2.4 Gb/s."""
        return "" if self.scale == 1 else f"_{self.name}"


RATES = {
    "2g4": Rate("2g4", 2.4e9, "LONG_K"),
    "1g2": Rate("1g2", 1.2e9, "LONG_K_1G2"),
    "0g6": Rate("0g6", 0.6e9, "LONG_K_0G6"),
}
SLOWER = ("1g2", "0g6")


def rate(name):
    """The rate of a name such as 1g2, or fail."""
    if name not in RATES:
        raise BenchError(f"unknown rate {name!r}, expected one of {', '.join(RATES)}")
    return RATES[name]


def long_k_codes(path=REGISTERS):
    """LONG_K of every rate as tx_regs declares them, {rate name: code}.

    Each localparam must be declared exactly once as a 4-bit decimal code.
    """
    text = pathlib.Path(path).read_text()
    codes = {}
    for name, entry in RATES.items():
        pattern = rf"localparam\s+logic\s*\[3:0\]\s*{entry.localparam}\s*=\s*([^;]*);"
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise BenchError(f"{path}: expected one {entry.localparam} declaration, found {len(found)}")
        match = re.fullmatch(r"\s*4'd(\d+)\s*", found[0])
        if not match:
            raise BenchError(f"{path}: {entry.localparam} = {found[0].strip()} is not a 4'd code")
        value = int(match.group(1))
        if not 0 <= value <= 15:
            raise BenchError(f"{path}: {entry.localparam} = {value} is not a 4-bit code")
        codes[name] = value
    return codes


def long_k(name, path=REGISTERS):
    """LONG_K of one rate."""
    return long_k_codes(path)[rate(name).name]
