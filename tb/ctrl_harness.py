"""tx_ctrl harness around the model's replica and comparator."""

import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import replica  # noqa: E402

SCLK_PS = 3334
WCLK_PS = 2 * SCLK_PS

ADDRESS = {"PROFILE": 0, "SWING": 1, "DEEMPH": 2, "CTRL": 3, "TEST": 4, "SETTLE": 5, "ZOVR": 6,
           "STATUS": 7, "CODES": 8, "ERRORS": 9, "HS_SETTLE": 10, "POWER": 11, "RATE": 12}

OUTPUTS = ["rdata", "ser8", "mup", "pup", "mdn", "pdn", "hs_en", "park", "vs_code", "vreg_en", "bleed",
           "rpu", "rpd", "sel_pd", "rep_en", "cmp_en", "cmp_clk"]

# STATUS[5], set once the lane is parked in standby or sleep
PARKED = 1 << 5

# Bring-up and settle limits in word clocks
BRING_UP_CLOCKS = 2000
HS_SETTLE_CLOCKS = 100


class HarnessError(RuntimeError):
    """A run that did not finish or showed an unknown output."""


def known(signal):
    """True when every bit of the signal is 0 or 1."""
    return set(str(signal.value).lower()) <= {"0", "1"}


def post_legs(legs, k):
    """Post legs of the de-emphasis split, round(k N / 45) with halves up."""
    return (2 * k * legs + 45) // 90


class Lane:
    """One tx_ctrl with its clocks, register port and model comparator."""

    def __init__(self, dut, parameters, rext=None, stuck=None):
        self.dut = dut
        self.replicas = {swing: replica.Replica(values, rext, stuck) for swing, values in parameters.items()}
        self.edges = 0
        self.strobes = []
        self.unknown = []
        self.checking = False

    async def start(self):
        """Start both clocks, reset and start the model comparator."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = ADDRESS["STATUS"]
        dut.wdata.value = 0
        dut.data_in.value = 0
        dut.cmp_out.value = 0
        Clock(dut.sclk, SCLK_PS, unit="ps").start()
        Clock(dut.wclk, WCLK_PS, unit="ps").start()
        cocotb.start_soon(self._count())
        cocotb.start_soon(self._comparator())
        for _ in range(3):
            await RisingEdge(dut.wclk)
        await FallingEdge(dut.wclk)
        dut.rst_n.value = 1
        self.checking = True

    async def _count(self):
        while True:
            await RisingEdge(self.dut.wclk)
            self.edges += 1
            await ReadOnly()
            if self.checking:
                bad = [name for name in OUTPUTS if not known(getattr(self.dut, name))]
                if bad:
                    self.unknown.append((self.edges, bad))

    async def _comparator(self):
        """Strobe the model on each rising cmp_clk, hold low while disabled."""
        dut = self.dut
        while True:
            await First(RisingEdge(dut.cmp_clk), FallingEdge(dut.cmp_en))
            if not (known(dut.cmp_en) and int(dut.cmp_en.value)):
                dut.cmp_out.value = 0
                continue
            swing = int(dut.vs_code.value)
            if swing not in self.replicas:
                raise HarnessError(f"the model has no parameters at swing code {swing}")
            model = self.replicas[swing]
            pu = int(dut.rpu.value)
            pd = int(dut.rpd.value)
            sel_pd = int(dut.sel_pd.value)
            node = model.node(pu, pd, sel_pd) if int(dut.rep_en.value) else 0.0
            decision = model.decide(node)
            dut.cmp_out.value = int(decision)
            self.strobes.append({"edge": self.edges, "search": "pd" if sel_pd else "pu",
                                 "code": pd if sel_pd else pu, "pu": pu, "node": node,
                                 "threshold": model.threshold, "vs": model.vs, "decision": int(decision)})

    async def write(self, name, value):
        """Write one register on the falling edge, as a bus master would."""
        dut = self.dut
        await FallingEdge(dut.wclk)
        dut.addr.value = ADDRESS[name]
        dut.wdata.value = value
        dut.we.value = 1
        await FallingEdge(dut.wclk)
        dut.we.value = 0
        dut.addr.value = ADDRESS["STATUS"]

    async def read(self, name):
        """Read one register, which rdata gives combinationally."""
        dut = self.dut
        await FallingEdge(dut.wclk)
        dut.addr.value = ADDRESS[name]
        await ReadOnly()
        if not known(dut.rdata):
            raise HarnessError(f"{name} reads unknown bits: {dut.rdata.value}")
        value = int(dut.rdata.value)
        await FallingEdge(dut.wclk)
        dut.addr.value = ADDRESS["STATUS"]
        return value

    async def clocks(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.wclk)

    def status(self):
        return int(self.dut.status.value)

    async def bring_up(self, wait_high_speed=True):
        """Follow one bring-up after a restart write, to done and then high speed.

        Returns the word clocks of settle (bleed on), the word clocks from the
        edge that enables the replica to the edge that ends calibration, the
        word clocks from there to STATUS[4], and whether the idle word was sent
        meanwhile.
        """
        dut = self.dut
        record = {"settle_clocks": int(known(dut.bleed) and int(dut.bleed.value)), "start_edge": None, "done_edge": None, "hs_clocks": None,
                  "idle_sent": True, "bleed_in_search": False}
        for _ in range(BRING_UP_CLOCKS):
            await RisingEdge(dut.wclk)
            await ReadOnly()
            if int(dut.bleed.value):
                record["settle_clocks"] += 1
            if int(dut.rep_en.value) and record["start_edge"] is None:
                record["start_edge"] = self.edges
            if record["start_edge"] is not None and int(dut.bleed.value):
                record["bleed_in_search"] = True
            if known(dut.status) and self.status() & replica.DONE:
                record["done_edge"] = self.edges
                break
        else:
            raise HarnessError(f"bring-up did not finish within {BRING_UP_CLOCKS} word clocks")
        if record["start_edge"] is not None:
            record["cal_word_clocks"] = record["done_edge"] - record["start_edge"]
        else:
            record["cal_word_clocks"] = None
        record["done_status"] = self.status()
        record["hs_at_done"] = int(dut.hs_en.value)

        # Wait out the high-speed settle
        if wait_high_speed and not self.status() & 0b01110:
            for clocks in range(1, HS_SETTLE_CLOCKS + 1):
                await RisingEdge(dut.wclk)
                await ReadOnly()
                if self.status() & replica.HIGH_SPEED:
                    record["hs_clocks"] = clocks
                    break
                if clocks > 2 and int(dut.ser8.value) != 0x33:
                    record["idle_sent"] = False
                if not int(dut.hs_en.value):
                    record["idle_sent"] = False
            else:
                raise HarnessError(f"STATUS[4] did not rise within {HS_SETTLE_CLOCKS} word clocks")
        record["status"] = self.status()
        record["pu"] = int(dut.regs.code_pu.value)
        record["pd"] = int(dut.regs.code_pd.value)
        return record

    def trace(self, start_edge, end_edge):
        """Strobes between two edges, numbered by word clock from the first."""
        return [{**strobe, "clock": strobe["edge"] - start_edge}
                for strobe in self.strobes if start_edge <= strobe["edge"] < end_edge]
