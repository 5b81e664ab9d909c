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
    """Run on and report whether high speed stayed on with no restart and no park."""
    dut = lane.dut
    up = True
    for _ in range(clocks):
        await RisingEdge(dut.wclk)
        await ReadOnly()
        if not int(dut.hs_en.value) or int(dut.bleed.value) or int(dut.rep_en.value) or int(dut.park.value) or \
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


# Power states and rates

IDLE_WORD = 0x3333
DATA_WORD = 0xA5C3
WATCHED = ("hs_en", "park", "vreg_en", "bleed", "rep_en", "cmp_en", "mup", "pup", "mdn", "pdn", "status")


async def record(lane, clocks):
    """One row a word clock: the outputs after the rising edge and the word that ser8 carries from it."""
    dut = lane.dut
    rows = []
    for _ in range(clocks):
        await RisingEdge(dut.wclk)
        await ReadOnly()
        row = {name: int(getattr(dut, name).value) for name in WATCHED}
        row["power"] = int(dut.regs.power.value)
        row["rate"] = int(dut.regs.rate.value)
        row["k"] = int(dut.regs.k.value)
        row["codes"] = (int(dut.regs.code_pu.value), int(dut.regs.code_pd.value))
        low = int(dut.ser8.value)
        await RisingEdge(dut.sclk)
        await ReadOnly()
        row["word"] = int(dut.ser8.value) << 8 | low
        rows.append(row)
    return rows


async def traced_write(lane, name, value, clocks):
    """Write one register while recording, and return the rows with the index of the write edge."""
    dut = lane.dut
    trace = cocotb.start_soon(record(lane, clocks))
    await FallingEdge(dut.wclk)
    await FallingEdge(dut.wclk)
    await lane.write(name, value)
    rows = await trace
    # The write edge is the first row that shows the register's new value
    key = name.lower()
    write_edge = next((index for index in range(1, len(rows))
                       if rows[index][key] == value and rows[index - 1][key] != value), None)
    if write_edge is None:
        raise ctrl_harness.HarnessError(f"{name} = {value} never showed in the trace")
    return rows, write_edge


def first(rows, start, condition):
    """Index of the first row from start that meets the condition, or None."""
    return next((index for index in range(start, len(rows)) if condition(rows[index])), None)


def legs_hold_codes(rows):
    """Every row drives exactly the held codes' legs, split or not."""
    return all(row["mup"] + row["pup"] == row["codes"][0] and row["mdn"] + row["pdn"] == row["codes"][1]
               for row in rows)


async def high_speed(dut, settle=0, hs_settle=5, profile=1):
    """Bring the lane up on the model with data_in holding a known word."""
    lane = await start(dut)
    await lane.write("SETTLE", settle)
    await lane.write("HS_SETTLE", hs_settle)
    await lane.write("PROFILE", profile)
    record_up = await lane.bring_up()
    await FallingEdge(dut.wclk)
    dut.data_in.value = DATA_WORD
    await lane.clocks(4)
    return lane, record_up


def check_entry(check, rows, write_edge, sleep, codes):
    """Last data word, two idle words, then park at a word boundary, and STATUS[5] a word clock later."""
    state = "sleep" if sleep else "standby"
    w = write_edge
    parked = first(rows, w, lambda row: row["park"])
    check(f"{state}: park rises four word clocks after the write edge", parked == w + 4,
          f"{None if parked is None else parked - w}")
    if parked != w + 4:
        return
    check(f"{state}: data words until the idle word", rows[w]["word"] == rows[w + 1]["word"] == DATA_WORD,
          f"{rows[w]['word']:#06x} {rows[w + 1]['word']:#06x}")
    check(f"{state}: idle words before park", rows[w + 2]["word"] == rows[w + 3]["word"] == IDLE_WORD,
          f"{rows[w + 2]['word']:#06x} {rows[w + 3]['word']:#06x}")
    check(f"{state}: hs_en high up to park", all(row["hs_en"] and not row["park"] for row in rows[:parked]))
    check(f"{state}: hs_en low and park high from park on", all(not row["hs_en"] and row["park"] for row in rows[parked:]))
    check(f"{state}: STATUS 0x11 at the write edge", rows[w]["status"] == replica.DONE | replica.HIGH_SPEED,
          f"{rows[w]['status']:#04x}")
    check(f"{state}: STATUS[4] clears on entry, STATUS[5] one word clock after park",
          all(row["status"] == replica.DONE for row in rows[w + 1:parked + 1])
          and all(row["status"] == replica.DONE | ctrl_harness.PARKED for row in rows[parked + 1:]),
          str([hex(row["status"]) for row in rows[w:parked + 3]]))
    if sleep:
        check("sleep: regulator off and bleed on with park",
              all(row["vreg_en"] and not row["bleed"] for row in rows[:parked])
              and all(not row["vreg_en"] and row["bleed"] for row in rows[parked:]))
    else:
        check("standby: regulator on, bleed off", all(row["vreg_en"] and not row["bleed"] for row in rows))
    check(f"{state}: no search", not any(row["rep_en"] or row["cmp_en"] for row in rows))
    check(f"{state}: codes held", all(row["codes"] == codes for row in rows) and legs_hold_codes(rows),
          f"{rows[-1]['codes']} against {codes}")


def check_exit(check, rows, write_edge, settle_clocks, hs_settle, codes):
    """Regulator settle from sleep, then hs_en with the idle word for HS_SETTLE before STATUS[4]."""
    state = "sleep" if settle_clocks else "standby"
    w = write_edge
    on = first(rows, w, lambda row: row["hs_en"])
    check(f"{state} exit: hs_en rises {settle_clocks + 1} word clocks after the write edge",
          on == w + 1 + settle_clocks, f"{None if on is None else on - w}")
    if on != w + 1 + settle_clocks:
        return
    live = first(rows, on, lambda row: row["status"] & replica.HIGH_SPEED)
    check(f"{state} exit: STATUS[4] HS_SETTLE = {hs_settle} word clocks after hs_en", live == on + hs_settle,
          f"{None if live is None else live - on}")
    if live is None:
        return
    check(f"{state} exit: park drops as hs_en rises", all(row["park"] for row in rows[:on])
          and not any(row["park"] for row in rows[on:]))
    check(f"{state} exit: STATUS[5] clears at the first edge",
          rows[w]["status"] & ctrl_harness.PARKED and not any(row["status"] & ctrl_harness.PARKED for row in rows[w + 1:]))
    check(f"{state} exit: idle word from hs_en to STATUS[4]", all(row["word"] == IDLE_WORD for row in rows[on:live + 1]),
          str([hex(row["word"]) for row in rows[on:live + 1]]))
    check(f"{state} exit: data after STATUS[4]", all(row["word"] == DATA_WORD for row in rows[live + 1:]))
    check(f"{state} exit: STATUS 0x11", rows[live]["status"] == replica.DONE | replica.HIGH_SPEED
          and rows[-1]["status"] == replica.DONE | replica.HIGH_SPEED, f"{rows[live]['status']:#04x}")
    settle_rows = [row for row in rows[w + 1:on] if row["vreg_en"] and row["bleed"]]
    if settle_clocks:
        check(f"sleep exit: regulator on with the bleed for SETTLE x 4 = {settle_clocks} word clocks",
              len(settle_rows) == settle_clocks and not rows[w]["vreg_en"], f"{len(settle_rows)}")
    else:
        check("standby exit: regulator stays on, bleed off", all(row["vreg_en"] and not row["bleed"] for row in rows))
    check(f"{state} exit: regulator on and bleed off in high speed",
          all(row["vreg_en"] and not row["bleed"] for row in rows[on:]))
    check(f"{state} exit: no search", not any(row["rep_en"] or row["cmp_en"] for row in rows))
    check(f"{state} exit: codes held", all(row["codes"] == codes for row in rows) and legs_hold_codes(rows))


async def park_and_wake(dut, power, settle):
    check = Checks(dut)
    hs_settle = 5
    lane, record_up = await high_speed(dut, settle=settle, hs_settle=hs_settle)
    codes = (record_up["pu"], record_up["pd"])
    check("high speed reached", record_up["status"] == replica.DONE | replica.HIGH_SPEED, f"{record_up['status']:#04x}")

    # Park
    rows, write_edge = await traced_write(lane, "POWER", power, 16)
    check_entry(check, rows, write_edge, power == 2, codes)
    check("POWER reads back", await lane.read("POWER") == power)
    status = await lane.read("STATUS")
    check("STATUS reads 0x21", status == replica.DONE | ctrl_harness.PARKED, f"{status:#04x}")

    # Stay parked through writes that must be ignored
    other = 1 if power == 2 else 2
    await lane.write("POWER", other)
    await lane.write("POWER", 3)
    rows = await record(lane, 10)
    check(f"POWER = {other} and 3 ignored while parked", await lane.read("POWER") == power
          and all(row["park"] and not row["hs_en"] and row["vreg_en"] == (power == 1) for row in rows))

    # Wake
    settle_clocks = 4 * settle if power == 2 else 0
    rows, write_edge = await traced_write(lane, "POWER", 0, settle_clocks + hs_settle + 12)
    check_exit(check, rows, write_edge, settle_clocks, hs_settle, codes)
    check("POWER reads 0 after the wake", await lane.read("POWER") == 0)
    check("CODES kept", await lane.read("CODES") == (codes[1] << 6 | codes[0]))
    check.finish(lane)


@cocotb.test()
async def standby_entry_and_exit(dut):
    """POWER = 1 parks the lane after one idle word, POWER = 0 returns after HS_SETTLE."""
    await park_and_wake(dut, 1, settle=3)


@cocotb.test()
async def sleep_entry_and_exit(dut):
    """POWER = 2 parks the lane with the regulator off, POWER = 0 settles it for SETTLE x 4 first."""
    await park_and_wake(dut, 2, settle=3)


async def restart_parked(dut, power, restart, value, swing):
    check = Checks(dut)
    lane, record_up = await high_speed(dut)
    await lane.write("POWER", power)
    await lane.clocks(6)
    check("parked", lane.status() == replica.DONE | ctrl_harness.PARKED, f"{lane.status():#04x}")
    parked_trace = len(lane.strobes)
    await lane.write(restart, value)
    check("park drops at the restart", not int(dut.park.value))
    record = await lane.bring_up()
    check_against_model(check, record, replica.reference(lane.replicas[swing].parameters), f"{restart} from parked")
    check("new searches run", record["start_edge"] is not None and len(lane.strobes) > parked_trace)
    check("POWER cleared", await lane.read("POWER") == 0)
    check("high speed stays on", await stays_up(lane, 10))
    check.finish(lane)


@cocotb.test()
async def restart_from_standby(dut):
    """A PROFILE write in standby clears POWER and runs a whole bring-up with new searches."""
    await restart_parked(dut, 1, "PROFILE", 0, 11)


@cocotb.test()
async def restart_from_sleep(dut):
    """A CTRL start in sleep clears POWER and runs a whole bring-up with new searches."""
    await restart_parked(dut, 2, "CTRL", 1, 27)


@cocotb.test()
async def power_write_in_bring_up(dut):
    """POWER = 1 or 2 written during a bring-up is ignored and reads 0."""
    check = Checks(dut)
    lane = await start(dut)
    await lane.write("SETTLE", 2)
    await lane.write("HS_SETTLE", 20)
    await lane.write("PROFILE", 1)
    await lane.write("POWER", 2)
    check("POWER = 2 in the settle step reads 0", await lane.read("POWER") == 0)
    bring = await lane.bring_up(wait_high_speed=False)
    await lane.write("POWER", 1)
    check("POWER = 1 in the high-speed settle reads 0", await lane.read("POWER") == 0)
    rows = await record(lane, 30)
    check("high speed reached without park", any(row["status"] & replica.HIGH_SPEED for row in rows)
          and not any(row["park"] for row in rows), str([hex(row["status"]) for row in rows[::5]]))
    check("searches ran", bring["start_edge"] is not None)
    check("stays in high speed", await stays_up(lane, 10))
    check.finish(lane)


@cocotb.test()
async def failed_bring_up_never_wakes(dut):
    """With rext open the PU search times out, and PROFILE = 1, POWER = 1, POWER = 0 never raise hs_en."""
    check = Checks(dut)
    open_ohms = 1.0e9
    lane = await start(dut, rext=open_ohms)
    watch = {"hs_en": 0, "status": 0, "park": 0}

    async def monitor():
        while True:
            await RisingEdge(dut.wclk)
            await ReadOnly()
            watch["hs_en"] |= int(dut.hs_en.value)
            watch["park"] |= int(dut.park.value)
            watch["status"] |= lane.status()

    cocotb.start_soon(monitor())
    await lane.write("SETTLE", 8)
    await lane.write("PROFILE", 0)
    first_record = await lane.bring_up()
    expected = replica.reference(lane.replicas[27].parameters, open_ohms)
    check("model expects a PU time-out", expected["status"] == replica.DONE | replica.PU_TIMEOUT,
          f"{expected['status']:#04x}")
    check("first bring-up ends in the PU time-out", first_record["status"] == replica.DONE | replica.PU_TIMEOUT,
          f"{first_record['status']:#04x}")

    # PROFILE = 1, then POWER = 1 during its bring-up and after it
    await lane.write("PROFILE", 1)
    await lane.write("POWER", 1)
    check("POWER = 1 during the bring-up reads 0", await lane.read("POWER") == 0)
    failed = await lane.bring_up()
    check_against_model(check, failed, expected, "rext open, PROFILE 1")
    await lane.write("POWER", 1)
    check("POWER = 1 after the failure reads 0", await lane.read("POWER") == 0)
    await lane.write("POWER", 0)
    check("high speed stays off", await stays_down(lane, 60))
    check("hs_en never rose, STATUS[4] never set, park never rose",
          not watch["hs_en"] and not watch["status"] & replica.HIGH_SPEED and not watch["park"],
          f"{watch}")
    status = await lane.read("STATUS")
    check("STATUS reads 0x03, never 0x13", status == replica.DONE | replica.PU_TIMEOUT, f"{status:#04x}")
    check("default codes held", await lane.read("CODES") == (replica.DEFAULT_CODE << 6 | replica.DEFAULT_CODE))
    check.finish(lane)


def rate_codes(dut):
    """The long profile's k at each rate, as tx_regs declares them."""
    regs = dut.regs
    return {0: int(regs.LONG_K.value), 1: int(regs.LONG_K_1G2.value), 2: int(regs.LONG_K_0G6.value)}


async def rate_write(check, lane, rate, codes, label):
    """Write RATE and check the legs at the write edge and at the next word boundary."""
    long_codes = rate_codes(lane.dut)
    before = (await record(lane, 1))[0]
    rows, write_edge = await traced_write(lane, "RATE", rate, 8)
    pu, pd = codes
    for index, k in ((write_edge, before["k"]), (write_edge + 1, long_codes[rate])):
        row = rows[index]
        legs = (row["mup"], row["pup"], row["mdn"], row["pdn"])
        split = (pu - post_legs(pu, k), post_legs(pu, k), pd - post_legs(pd, k), post_legs(pd, k))
        when = "at the write edge" if index == write_edge else "at the next word boundary"
        check(f"{label}: split at k = {k} {when}", legs == split, f"{legs}, expected {split}")
    check(f"{label}: k follows RATE {rate}", rows[-1]["k"] == long_codes[rate], f"{rows[-1]['k']}")
    check(f"{label}: no search, STATUS and codes kept",
          not any(row["rep_en"] or row["cmp_en"] for row in rows)
          and all(row["status"] == before["status"] and row["codes"] == codes for row in rows))


@cocotb.test()
async def rate_change_parked(dut):
    """RATE written in standby and sleep moves the long profile's k at the next word boundary, with no search."""
    check = Checks(dut)
    lane, record_up = await high_speed(dut)
    codes = (record_up["pu"], record_up["pd"])
    dut._log.info("long profile codes by rate: %s", rate_codes(dut))

    await lane.write("POWER", 1)
    await lane.clocks(6)
    await rate_write(check, lane, 1, codes, "standby, 1.2 Gb/s")
    await lane.write("POWER", 0)
    await lane.clocks(12)
    check("back in high speed at 1.2 Gb/s", lane.status() == replica.DONE | replica.HIGH_SPEED
          and int(dut.regs.k.value) == rate_codes(dut)[1])

    await lane.write("POWER", 2)
    await lane.clocks(6)
    await rate_write(check, lane, 2, codes, "sleep, 0.6 Gb/s")
    await lane.write("POWER", 0)
    await lane.clocks(12)
    check("back in high speed at 0.6 Gb/s", lane.status() == replica.DONE | replica.HIGH_SPEED)
    await rate_write(check, lane, 0, codes, "high speed, 2.4 Gb/s")

    # The short profile keeps k = 0 at every rate
    await lane.write("PROFILE", 0)
    await lane.bring_up()
    await lane.write("RATE", 2)
    await lane.clocks(2)
    check("short profile keeps k = 0 at 0.6 Gb/s", int(dut.regs.k.value) == 0 and int(dut.pup.value) == 0)
    check.finish(lane)


@cocotb.test()
async def power_and_rate_write_3(dut):
    """Writes of 3 to POWER and RATE are ignored in high speed."""
    check = Checks(dut)
    lane, record_up = await high_speed(dut)
    await lane.write("RATE", 1)
    await lane.write("RATE", 3)
    check("RATE = 3 ignored", await lane.read("RATE") == 1)
    await lane.write("POWER", 3)
    check("POWER = 3 ignored", await lane.read("POWER") == 0)
    check("high speed stays on, no park", await stays_up(lane, 20) and not int(dut.park.value))
    check("STATUS kept", await lane.read("STATUS") == record_up["status"])
    check.finish(lane)
