"""tx_ctrl self-checking bench around the model."""

import os

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import ctrl_harness
from ctrl_harness import Lane, post_legs
from model import replica

ERROR_BITS = replica.PU_TIMEOUT | replica.PD_TIMEOUT | replica.WINDOW_ERROR
MOST_WORD_CLOCKS = 2 * (replica.ARM_CLOCKS + replica.DECISIONS)


def parameter_sets():
    return replica.load_parameters(os.environ["LOGIC_PARAMETERS"])


async def start(dut, rext=None, stuck=None):
    lane = Lane(dut, parameter_sets(), rext, stuck)
    await lane.start()
    return lane


def long_k(dut):
    """LONG_K as tx_regs holds it."""
    return int(dut.regs.LONG_K.value)


class Checks:
    """Named conditions of one case, all reported before the case fails."""

    def __init__(self, dut):
        self.dut = dut
        self.missed = []

    def __call__(self, name, condition, detail=""):
        text = f"{name}: {detail}" if detail else name
        if condition:
            self.dut._log.info("pass  %s", text)
        else:
            self.dut._log.error("MISS  %s", text)
            self.missed.append(text)

    def finish(self, lane=None):
        if lane is not None:
            self("no unknown output", not lane.unknown, str(lane.unknown[:3]))
        assert not self.missed, "; ".join(self.missed)


def check_against_model(check, record, expected, label):
    """Held codes, STATUS and word clocks against the architecture's search on the model."""
    check(f"{label} STATUS", record["status"] == expected["status"],
          f"{record['status']:#07b}, model {expected['status']:#07b}")
    check(f"{label} held codes", (record["pu"], record["pd"]) == (expected["pu"], expected["pd"]),
          f"{record['pu']}/{record['pd']}, model {expected['pu']}/{expected['pd']}")
    check(f"{label} calibration word clocks", record["cal_word_clocks"] == expected["cal_word_clocks"],
          f"{record['cal_word_clocks']}, model {expected['cal_word_clocks']}")


async def stays_down(lane, clocks=40):
    """Run on and report whether high speed stayed off with the replica idle."""
    dut = lane.dut
    quiet = True
    for _ in range(clocks):
        await RisingEdge(dut.wclk)
        await ReadOnly()
        if int(dut.hs_en.value) or int(dut.rep_en.value) or int(dut.cmp_en.value) or \
                lane.status() & replica.HIGH_SPEED:
            quiet = False
    return quiet


async def stays_up(lane, clocks):
    """Run on and report whether high speed stayed on with no restart."""
    dut = lane.dut
    up = True
    for _ in range(clocks):
        await RisingEdge(dut.wclk)
        await ReadOnly()
        if not int(dut.hs_en.value) or int(dut.bleed.value) or int(dut.rep_en.value) or \
                not lane.status() & replica.HIGH_SPEED:
            up = False
    return up


async def bring_up_profile(dut, profile, swing):
    check = Checks(dut)
    lane = await start(dut)
    parameters = lane.replicas[swing].parameters
    await lane.write("SETTLE", 0)
    await lane.write("PROFILE", profile)
    record = await lane.bring_up()
    check_against_model(check, record, replica.reference(parameters), f"profile {profile}")
    check("swing code", int(dut.vs_code.value) == swing, f"{int(dut.vs_code.value)}")
    check("idle word during the high-speed settle", record["idle_sent"])
    codes = await lane.read("CODES")
    check("CODES register", codes == (record["pd"] << 6 | record["pu"]), f"{codes:#06x}")
    await lane.clocks(2)
    await ReadOnly()
    k = 0 if profile == 0 else long_k(dut)
    legs = (int(dut.mup.value), int(dut.pup.value), int(dut.mdn.value), int(dut.pdn.value))
    pu, pd = record["pu"], record["pd"]
    split = (pu - post_legs(pu, k), post_legs(pu, k), pd - post_legs(pd, k), post_legs(pd, k))
    check(f"leg split at k = {k}", legs == split, f"{legs}, expected {split}")
    check("high speed on, replica and comparator off",
          int(dut.hs_en.value) and not int(dut.rep_en.value) and not int(dut.cmp_en.value)
          and not int(dut.cmp_clk.value))
    dut._log.info("profile %d: PU %d, PD %d, %d word clocks", profile, pu, pd, record["cal_word_clocks"])
    check.finish(lane)


@cocotb.test()
async def bring_up_short_profile(dut):
    """PROFILE 0 calibrates at swing code 11 as the model's search predicts."""
    await bring_up_profile(dut, 0, 11)


@cocotb.test()
async def bring_up_long_profile(dut):
    """PROFILE 1 calibrates at swing code 27 and splits the legs at LONG_K."""
    await bring_up_profile(dut, 1, 27)


async def failing_calibration(dut, rext=None, stuck=None, expected_error=0):
    check = Checks(dut)
    lane = await start(dut, rext, stuck)
    parameters = lane.replicas[11].parameters
    await lane.write("SETTLE", 0)
    await lane.write("PROFILE", 0)
    record = await lane.bring_up()
    expected = replica.reference(parameters, rext, stuck)
    check("model expects this error", expected["status"] & ERROR_BITS == expected_error,
          f"{expected['status']:#07b}")
    check_against_model(check, record, expected, "failed calibration")
    check("error bit", record["status"] & ERROR_BITS == expected_error, f"{record['status']:#07b}")
    check("default codes held", (record["pu"], record["pd"]) == (replica.DEFAULT_CODE,) * 2)
    check("within the search bound", record["cal_word_clocks"] <= MOST_WORD_CLOCKS,
          f"{record['cal_word_clocks']} word clocks")
    check("high speed stays off, replica and comparator off", await stays_down(lane))
    check("driver legs at the default codes", int(dut.mup.value) == replica.DEFAULT_CODE
          and int(dut.mdn.value) == replica.DEFAULT_CODE)
    check.finish(lane)


@cocotb.test()
async def rext_5_ohm(dut):
    """A 5 ohm rext drives the PU search to 63 and its time-out."""
    await failing_calibration(dut, rext=5.0, expected_error=replica.PU_TIMEOUT)


@cocotb.test()
async def rext_499_ohm(dut):
    """A 499 ohm rext holds a PU code far under the window."""
    await failing_calibration(dut, rext=499.0, expected_error=replica.WINDOW_ERROR)


@cocotb.test()
async def rext_5000_ohm(dut):
    """A 5,000 ohm rext drives the PU search to 0 and its time-out."""
    await failing_calibration(dut, rext=5000.0, expected_error=replica.PU_TIMEOUT)


@cocotb.test()
async def comparator_stuck_high(dut):
    """A comparator stuck high walks the PU search to 0."""
    await failing_calibration(dut, stuck="high", expected_error=replica.PU_TIMEOUT)


@cocotb.test()
async def comparator_stuck_low(dut):
    """A comparator stuck low walks the PU search to 63."""
    await failing_calibration(dut, stuck="low", expected_error=replica.PU_TIMEOUT)


async def window_edges(dut, search, codes):
    check = Checks(dut)
    lane = await start(dut)
    parameters = lane.replicas[11].parameters
    await lane.write("SETTLE", 0)
    for code in codes:
        # Move the PU with rext, the PD with a skewed PD replica
        if search == "pu":
            rext, model = replica.rext_for_pu(parameters, code), parameters
            label = f"PU at {code}, rext {rext:.3f} ohm"
        else:
            scale = replica.pd_scale_for(parameters, code)
            rext, model = parameters["rext"], replica.with_pd_scale(parameters, scale)
            label = f"PD at {code}, PD replica scaled by {scale:.4f}"
        expected = replica.reference(model, rext)
        check(f"model ends the {search.upper()} search at {code}", expected.get(f"searched_{search}") == code,
              label)
        lane.replicas[11] = replica.Replica(model, rext)
        await lane.write("PROFILE", 0)
        record = await lane.bring_up()
        check_against_model(check, record, expected, label)
        trace = lane.trace(record["start_edge"], record["done_edge"] + 1)
        pd_ran = any(entry["search"] == "pd" for entry in trace)
        if not replica.WINDOW[0] <= code <= replica.WINDOW[1]:
            check(f"{label}: outside the window", record["status"] & ERROR_BITS == replica.WINDOW_ERROR
                  and (search == "pd" or not pd_ran), f"{record['status']:#07b}")
        elif search == "pu":
            check(f"{label}: inside the window, PD search follows", pd_ran, f"{record['status']:#07b}")
        else:
            check(f"{label}: inside the window", record["status"] & ERROR_BITS == 0, f"{record['status']:#07b}")
    check.finish(lane)


@cocotb.test()
async def window_pu_edges(dut):
    """PU codes 35 and 61 are outside the window, 36 and 60 inside."""
    await window_edges(dut, "pu", [35, 36, 60, 61])


@cocotb.test()
async def window_pd_edges(dut):
    """PD codes 35 and 61 are outside the window, 36 and 60 inside."""
    await window_edges(dut, "pd", [35, 36, 60, 61])


@cocotb.test()
async def profile_long_then_short(dut):
    """PROFILE 1 then 0 holds the codes of a cold start in PROFILE 0 (R5)."""
    check = Checks(dut)
    lane = await start(dut)
    await lane.write("PROFILE", 0)
    cold = await lane.bring_up()
    await lane.write("PROFILE", 1)
    await lane.bring_up()
    await lane.write("PROFILE", 0)
    again = await lane.bring_up()
    check("cold start calibrates", cold["status"] == replica.DONE | replica.HIGH_SPEED, f"{cold['status']:#07b}")
    check("codes after PROFILE 1 then 0 equal a cold start", (again["pu"], again["pd"]) == (cold["pu"], cold["pd"]),
          f"{again['pu']}/{again['pd']} against {cold['pu']}/{cold['pd']}")
    check("STATUS after PROFILE 1 then 0 equals a cold start", again["status"] == cold["status"],
          f"{again['status']:#07b}")
    check("bleed on for the whole default settle", again["settle_clocks"] == 256, f"{again['settle_clocks']}")
    check("bleed off during the searches", not again["bleed_in_search"])
    check.finish(lane)


def prbs7_stream(bits):
    """Check that a bit stream follows x^7 + x^6 + 1 and is not all zero."""
    return any(bits) and all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))


async def capture_ser8(dut, count):
    """Bits sent on ser8 over count sclk cycles, bit 0 of each byte first."""
    bits = []
    for _ in range(count):
        await FallingEdge(dut.sclk)
        value = int(dut.ser8.value)
        bits += [value >> bit & 1 for bit in range(8)]
    return bits


@cocotb.test()
async def test_and_profile_3_in_traffic(dut):
    """TEST and PROFILE = 3 writes with high speed on keep STATUS and codes (R7)."""
    check = Checks(dut)
    lane = await start(dut)
    await lane.write("SETTLE", 0)
    await lane.write("PROFILE", 1)
    record = await lane.bring_up()
    codes = await lane.read("CODES")
    status = await lane.read("STATUS")
    await lane.write("TEST", 1)
    await lane.write("PROFILE", 3)
    check("high speed stays on with no restart", await stays_up(lane, 20))
    check("STATUS kept", await lane.read("STATUS") == status == record["status"], f"{status:#07b}")
    check("CODES kept", await lane.read("CODES") == codes, f"{codes:#06x}")
    check("PROFILE 3 ignored", await lane.read("PROFILE") == 1)
    check("TEST reads back", await lane.read("TEST") == 1)
    bits = await capture_ser8(dut, 32)
    check("ser8 carries PRBS7", prbs7_stream(bits))
    check.finish(lane)


@cocotb.test()
async def settle_reset_value(dut):
    """SETTLE resets to 64, a settle of 256 word clocks with the bleed on (R4)."""
    check = Checks(dut)
    lane = await start(dut)
    value = await lane.read("SETTLE")
    check("SETTLE after reset", value == 64, f"{value}")
    check("regulator and high speed off after reset", not int(dut.vreg_en.value) and not int(dut.hs_en.value))
    await lane.write("CTRL", 1)
    record = await lane.bring_up()
    check("default settle", record["settle_clocks"] == 256, f"{record['settle_clocks']} word clocks")
    await lane.write("SETTLE", 1)
    await lane.write("CTRL", 1)
    record = await lane.bring_up()
    check("settle of SETTLE = 1", record["settle_clocks"] == 4, f"{record['settle_clocks']} word clocks")
    check("CTRL reads 0", await lane.read("CTRL") == 0)
    check.finish(lane)


@cocotb.test()
async def hs_settle_reset_value(dut):
    """HS_SETTLE resets to 32, and STATUS[4] rises only after it with the idle word sent."""
    check = Checks(dut)
    lane = await start(dut)
    value = await lane.read("HS_SETTLE")
    check("HS_SETTLE after reset", value == 32, f"{value}")
    await lane.write("SETTLE", 0)
    await lane.write("PROFILE", 0)
    record = await lane.bring_up()
    check("STATUS[4] low at done", not record["done_status"] & replica.HIGH_SPEED, f"{record['done_status']:#07b}")
    check("high speed on at done", record["hs_at_done"])
    check("STATUS[4] after 32 word clocks", record["hs_clocks"] == 32, f"{record['hs_clocks']}")
    check("idle word 0x3333 until STATUS[4]", record["idle_sent"])
    await lane.write("HS_SETTLE", 0)
    value = await lane.read("HS_SETTLE")
    check("a write of 0 stores 1", value == 1, f"{value}")
    await lane.write("CTRL", 1)
    record = await lane.bring_up()
    check("STATUS[4] after 1 word clock", record["hs_clocks"] == 1, f"{record['hs_clocks']}")
    check.finish(lane)


def step_directions(trace, search):
    """Steps taken after each decision while the node was above its threshold."""
    strobes = [entry for entry in trace if entry["search"] == search]
    steps = []
    for before, after in zip(strobes, strobes[1:]):
        if after["clock"] != before["clock"] + 1:
            continue
        steps.append((before["node"] > before["threshold"], after["code"] - before["code"]))
    return steps


@cocotb.test()
async def pd_search_direction(dut):
    """The PD search steps up (more PD legs) while the node is above Vs/2 (R8)."""
    check = Checks(dut)
    lane = await start(dut)
    await lane.write("SETTLE", 0)
    for profile, swing in ((0, 11), (1, 27)):
        await lane.write("PROFILE", profile)
        record = await lane.bring_up()
        trace = lane.trace(record["start_edge"], record["done_edge"] + 1)
        pd_steps = step_directions(trace, "pd")
        above = [step for high, step in pd_steps if high]
        below = [step for high, step in pd_steps if not high]
        check(f"swing code {swing}: PD steps up while the node is above Vs/2",
              len(above) >= 3 and all(step in (0, 1) for step in above) and above.count(1) >= 3,
              f"steps {above}")
        check(f"swing code {swing}: PD holds where the node falls below Vs/2",
              below and all(step == 0 for step in below) and record["status"] & ERROR_BITS == 0,
              f"STATUS {record['status']:#07b}, steps below {below}")
        pu_steps = step_directions(trace, "pu")
        check(f"swing code {swing}: PU steps up while zq is below Vs/2",
              all(step in (0, 1) for high, step in pu_steps if not high))
    check.finish(lane)


@cocotb.test()
async def deemph_write_in_traffic(dut):
    """A DEEMPH write during traffic reaches the legs at the next word boundary with no restart."""
    check = Checks(dut)
    lane = await start(dut)
    await lane.write("SETTLE", 0)
    await lane.write("SWING", 27)
    await lane.write("PROFILE", 2)
    record = await lane.bring_up()
    pu, pd = record["pu"], record["pd"]
    await lane.clocks(2)

    # Write DEEMPH and watch the two edges that follow
    await FallingEdge(dut.wclk)
    dut.addr.value = ctrl_harness.ADDRESS["DEEMPH"]
    dut.wdata.value = 15
    dut.we.value = 1
    await RisingEdge(dut.wclk)
    await ReadOnly()
    check("legs unchanged at the write edge", int(dut.pup.value) == 0 and int(dut.mup.value) == pu)
    await FallingEdge(dut.wclk)
    dut.we.value = 0
    dut.addr.value = ctrl_harness.ADDRESS["STATUS"]
    await RisingEdge(dut.wclk)
    await ReadOnly()
    legs = (int(dut.mup.value), int(dut.pup.value), int(dut.mdn.value), int(dut.pdn.value))
    split = (pu - post_legs(pu, 15), post_legs(pu, 15), pd - post_legs(pd, 15), post_legs(pd, 15))
    check("split at k = 15 on the next word boundary", legs == split, f"{legs}, expected {split}")
    check("no restart", await stays_up(lane, 10) and lane.status() == record["status"], f"{lane.status():#07b}")
    check("codes kept", await lane.read("CODES") == (pd << 6 | pu))
    check.finish(lane)


class Source:
    """A far-end PRBS7 source on data_in, with bit flips and a stuck-at-one mode."""

    def __init__(self, dut, seed=0x5A):
        self.dut = dut
        self.history = [seed >> bit & 1 for bit in range(7)]
        self.ones = False
        self.flips = []
        self.sent = 0

    def word(self):
        bits = []
        for _ in range(16):
            bit = self.history[-7] ^ self.history[-6]
            self.history = self.history[1:] + [bit]
            bits.append(bit)
        value = sum(bit << index for index, bit in enumerate(bits))
        self.sent += 1
        if self.ones:
            return 0xFFFF
        if self.flips and self.sent % 20 == 0:
            value ^= 1 << self.flips.pop(0)
        return value

    async def run(self):
        while True:
            await FallingEdge(self.dut.wclk)
            self.dut.data_in.value = self.word()


@cocotb.test()
async def prbs_checker_errors(dut):
    """The PRBS checker counts injected bit errors, saturates and clears."""
    check = Checks(dut)
    lane = await start(dut)
    source = Source(dut)
    cocotb.start_soon(source.run())

    # Lock on clean words, then clear
    await lane.clocks(8)
    await lane.write("ERRORS", 0)
    await lane.clocks(30)
    value = await lane.read("ERRORS")
    check("clean PRBS7 counts no error", value == 0, f"{value}")

    # Flip one bit in each of five words, 20 words apart
    source.flips = [0, 5, 9, 15, 3]
    await lane.clocks(120)
    value = await lane.read("ERRORS")
    check("five flipped bits count three errors each", value == 15 and not source.flips, f"{value}")

    # Saturate with a stream of ones, 16 errors a word
    source.ones = True
    await lane.clocks(4200)
    value = await lane.read("ERRORS")
    check("count saturates at 0xFFFF", value == 0xFFFF, f"{value:#06x}")
    await lane.clocks(20)
    value = await lane.read("ERRORS")
    check("count stays saturated", value == 0xFFFF, f"{value:#06x}")

    # Return to clean words and clear
    source.ones = False
    await lane.clocks(4)
    await lane.write("ERRORS", 0)
    await lane.clocks(30)
    value = await lane.read("ERRORS")
    check("a write clears the count", value == 0, f"{value:#06x}")
    check.finish(lane)


@cocotb.test()
async def override_codes_fast_start(dut):
    """ZOVR codes with the least SETTLE and HS_SETTLE start the lane as the lane benches do."""
    check = Checks(dut)
    lane = await start(dut)
    await lane.write("ZOVR", 52 << 7 | 45 << 1 | 1)
    await lane.write("SETTLE", 0)
    await lane.write("HS_SETTLE", 1)
    await lane.write("TEST", 1)
    await lane.write("PROFILE", 1)
    record = await lane.bring_up()
    check("searches skipped", record["start_edge"] is None)
    check("STATUS[4] one word clock after done", record["hs_clocks"] == 1, f"{record['hs_clocks']}")
    await lane.clocks(2)
    await ReadOnly()
    k = long_k(dut)
    legs = (int(dut.mup.value), int(dut.pup.value), int(dut.mdn.value), int(dut.pdn.value))
    split = (45 - post_legs(45, k), post_legs(45, k), 52 - post_legs(52, k), post_legs(52, k))
    check(f"override codes split at k = {k}", legs == split, f"{legs}, expected {split}")
    check("swing code 27", int(dut.vs_code.value) == 27)
    check.finish(lane)
