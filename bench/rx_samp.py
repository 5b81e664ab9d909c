"""Receiver sampler bench"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchlib
from benchlib import BenchError, figure, say

PERIOD = benchlib.PHASE_PERIOD

# First rising ck edge
FIRST_EDGE = 0.2e-9

# Clock edge and source resistance, as a clock buffer would drive the pin
CLOCK_EDGE = 40e-12
CLOCK_OHMS = 100

# Front end output resistance, each side
SOURCE_OHMS = 500

# Input common mode of the trim and of the window ends
TRIM_CM = 0.30
WINDOW = (0.20, 0.30, 0.40)
TAGS = ("20", "30", "40")

# Differential input of the timing runs
TIMING_INPUT = 5e-3

# Bisection span and steps, 40 uV at the end, and 160 uV for the trip points at the window ends
SPAN = 40e-3
BISECTIONS = 11
WINDOW_BISECTIONS = 9

CODES = 32
MIDDLE = 16

# Time after the rising edge at which a decision is read, before ck falls
READ_AFTER = 0.75e-9

# Retiming latch input on each output: a clocked inverter's gates as in tx_mux21, and its route
LOAD = """\
XMlqn lq q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlqp lq q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlbn lqb qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlbp lqb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwq q 0 10f
cwqb qb 0 10f"""

RESULT = re.compile(r"^result (\w+) = ([-+0-9.eE]+)\s*$")


def circuit(vdd):
    """Sources, the sampler and its load."""
    high = PERIOD / 2 - CLOCK_EDGE

    # Flip the difference at the middle of each low half, so rising edges see -swing, +swing, ...
    flip_delay = FIRST_EDGE + 0.75 * PERIOD
    bits = "\n".join(f"vt{bit} trim{bit} 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}"
                     for bit in range(5))
    return f"""\
.param cm={TRIM_CM} vd=0 code={MIDDLE} swing=0

* supply
vdd vdd 0 {vdd}

* phase at 600 MHz, high for half a period
vck cksrc 0 pulse(0 {vdd} {FIRST_EDGE!r} {CLOCK_EDGE!r} {CLOCK_EDGE!r} {high!r} {PERIOD!r})
rck cksrc ck {CLOCK_OHMS}

* inputs about the common mode behind the front end's resistance
vcm cmx 0 {{cm}}
vflip flip 0 pulse({{-swing}} {{swing}} {flip_delay!r} {CLOCK_EDGE!r} {CLOCK_EDGE!r} {PERIOD - CLOCK_EDGE!r} {2 * PERIOD!r})
bp srcp 0 v = v(cmx) + (v(flip) + {{vd}})/2
bn srcn 0 v = v(cmx) - (v(flip) + {{vd}})/2
rp srcp inp {SOURCE_OHMS}
rn srcn inn {SOURCE_OHMS}

* trim code
{bits}

xsamp vdd 0 inp inn ck trim0 trim1 trim2 trim3 trim4 q qb rx_samp

* retiming latch load
{LOAD}
"""


def decide(vdd, target):
    """Control lines for one decision into the variable target, 1 for q high.

    A decision whose outputs are not half the supply apart counts as undecided and reads low.
    """
    stop = FIRST_EDGE + READ_AFTER
    return [
        "reset",
        f"tran 5p {stop!r}",
        "let qend = v(q)[length(v(q)) - 1]",
        "let qbend = v(qb)[length(v(qb)) - 1]",
        f"if abs(qend - qbend) < {vdd / 2!r}",
        "  let undecided = undecided + 1",
        "end",
        "if qend - qbend > 0",
        f"  set {target} = 1",
        "else",
        f"  set {target} = 0",
        "end",
        "destroy all",
    ]


def bisect(vdd, code, name, cm=TRIM_CM, steps=BISECTIONS):
    """Control lines that bisect the trip point at one code and common mode into result name, in mV."""
    lines = [f"echo \"bench: bisecting the trip point at code {code} and {cm:.2f} V\"",
             f"alterparam code = {code}", "alterparam swing = 0", f"alterparam cm = {cm}",
             f"let low = {-SPAN!r}", f"let high = {SPAN!r}", f"repeat {steps}",
             "  let mid = (low + high)/2", "  alterparam vd = $&mid"]
    lines += ["  " + line for line in decide(vdd, "high_side")]
    lines += ["  if $high_side = 1", "    let high = mid", "  else", "    let low = mid", "  end", "end",
              f"if (high > {0.99 * SPAN!r}) | (low < {-0.99 * SPAN!r})",
              f"  echo \"bench: trip point at code {code} outside the span\"",
              "  let outside = outside + 1",
              "end",
              "let trip = 500*(low + high)",
              f"echo \"result {name} = $&trip\""]
    return lines


def search(vdd, cm, held, tag):
    """Control lines of the logic's linear search with the inputs shorted at one common mode.

    The search starts at the middle code and steps towards the side that
    moves the trip point through zero, once a decision, and holds the code
    at which the decision changes, or the end code, in the vector held.
    """
    lines = [f"echo \"bench: linear trim search at {cm:.2f} V\"",
             f"alterparam cm = {cm}", "alterparam vd = 0", "alterparam swing = 0",
             f"let code = {MIDDLE}", f"alterparam code = {MIDDLE}"]
    lines += decide(vdd, "first")

    # A high decision means the trip point is below zero, and a higher code raises it
    lines += ["if $first = 1", "  let step = 1", "else", "  let step = -1", "end",
              f"let {held} = -1", f"repeat {CODES}",
              f"  if {held} < 0",
              "    let next = code + step",
              f"    if (next < 0) | (next > {CODES - 1})",
              f"      let {held} = code",
              "      let limit = limit + 1",
              "    else",
              "      let code = next",
              "      alterparam code = $&code"]
    lines += ["      " + line for line in decide(vdd, "later")]
    lines += ["      if $later ne $first", f"        let {held} = code", "      end",
              "    end",
              "  end",
              "end",
              f"echo \"result trim_code{tag} = $&{held}\""]
    return lines


def timing(vdd, cm, tag, held):
    """Control lines for clock to output of 5 mV each way at one common mode and code, and the energy."""
    half = vdd / 2
    rise_edge = FIRST_EDGE + 3 * PERIOD
    fall_edge = FIRST_EDGE + 4 * PERIOD
    stop = FIRST_EDGE + 5 * PERIOD
    before = 0.1e-9
    lines = [f"echo \"bench: clock to output at {cm:.2f} V\"",
             f"alterparam cm = {cm}", "alterparam vd = 0", f"alterparam swing = {TIMING_INPUT!r}",
             f"alterparam code = $&{held}", "reset", f"tran 5p {stop!r}"]

    # Check edges 2 to 4 decide -5, +5 and -5 mV, so that edges 3 and 4 each flip the outputs
    lines += [f"meas tran q_edge2 find v(q) at={rise_edge - PERIOD + READ_AFTER!r}",
              f"meas tran q_edge3 find v(q) at={rise_edge + READ_AFTER!r}",
              f"meas tran q_edge4 find v(q) at={fall_edge + READ_AFTER!r}",
              f"if (q_edge2 > {half!r}) | (q_edge3 < {half!r}) | (q_edge4 > {half!r})",
              f"  echo \"bench: wrong decision at {cm:.2f} V\"",
              "  let wrong = wrong + 1"]

    # Report a wrong decision as a delay of a whole period
    for output in ("q", "qb"):
        for way in ("rise", "fall"):
            lines.append(f"  echo \"result clk_to_{output}_{way}_ps_cm{tag} = {1e12 * PERIOD:.1f}\"")
    lines.append("else")
    for output, first, second in (("q", "rise", "fall"), ("qb", "fall", "rise")):
        for edge, way in ((rise_edge, first), (fall_edge, second)):
            label = f"t_{output}_{way}"
            lines += [f"  meas tran {label} trig v(ck) val={half!r} td={edge - before!r} rise=1 "
                      f"targ v({output}) val={half!r} td={edge - before!r} {way}=1",
                      f"  let ps = 1e12*{label}",
                      f"  echo \"result clk_to_{output}_{way}_ps_cm{tag} = $&ps\""]
    lines.append("end")
    if cm == TRIM_CM:
        start = FIRST_EDGE + PERIOD - before
        end = start + 4 * PERIOD
        clock_start = FIRST_EDGE + 3 * PERIOD - before
        lines += [f"meas tran supply_charge integ i(vdd) from={start!r} to={end!r}",
                  f"meas tran clock_charge integ i(vck) from={clock_start!r} to={clock_start + PERIOD / 2!r}",
                  f"let energy = {vdd!r}*(-supply_charge/4 - clock_charge)",
                  "let pj = 1e12*energy",
                  "echo \"result energy_pj_bit = $&pj\""]
    lines.append("destroy all")
    return lines


def control(vdd):
    """The whole search as one control block, so that the run keeps one mismatch sample.

    The trim is searched at 0.30 V, where the front end holds its output.
    The trip points at the window ends with that code show how the offset
    moves with the common mode. Each window end's timing runs at the code
    that the search finds there, because the logic trims at the common
    mode in use.
    """
    lines = [".control", "set num_threads=1", "option reltol=1e-4",
             "let undecided = 0", "let outside = 0", "let limit = 0", "let wrong = 0"]
    lines += search(vdd, TRIM_CM, "held", "")
    lines += bisect(vdd, MIDDLE, "trip_middle_mv")
    lines += bisect(vdd, "$&held", "trip_held_mv")
    lines += bisect(vdd, 0, "trip_code0_mv")
    lines += bisect(vdd, CODES - 1, "trip_code31_mv")
    for cm, tag in zip(WINDOW, TAGS):
        if cm == TRIM_CM:
            lines += timing(vdd, cm, tag, "held")
            continue
        lines += bisect(vdd, "$&held", f"trip_held_cm{tag}_mv", cm, WINDOW_BISECTIONS)
        lines += search(vdd, cm, f"held{tag}", f"_cm{tag}")
        lines += timing(vdd, cm, tag, f"held{tag}")
    lines += ["echo \"result undecided = $&undecided\"", "echo \"result outside = $&outside\"",
              "echo \"result wrong = $&wrong\"", "echo \"result trim_at_limit = $&limit\"", ".endc"]
    return lines


def results(log):
    """The bench's result lines out of the ngspice log."""
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figures(found):
    """Sampler figures from the results of one run."""
    delays = {tag: [f"clk_to_{output}_{way}_ps_cm{tag}" for output in ("q", "qb") for way in ("rise", "fall")]
              for tag in TAGS}
    names = ["trim_code", "trim_code_cm20", "trim_code_cm40", "trim_at_limit", "trip_middle_mv",
             "trip_held_mv", "trip_held_cm20_mv", "trip_held_cm40_mv", "trip_code0_mv", "trip_code31_mv",
             "energy_pj_bit", "undecided", "outside", "wrong"]
    names += [name for tag in TAGS for name in delays[tag]]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("results missing from the log: " + ", ".join(missing))
    middle = found["trip_middle_mv"]
    low, high = found["trip_code0_mv"], found["trip_code31_mv"]
    return {
        "offset_before_mv": middle,
        "offset_after_mv": abs(found["trip_held_mv"]),
        "trim_code": found["trim_code"],
        "trim_code_cm20": found["trim_code_cm20"],
        "trim_code_cm40": found["trim_code_cm40"],
        "offset_window_mv": max(abs(found["trip_held_cm20_mv"]), abs(found["trip_held_cm40_mv"])),
        "trim_at_limit": found["trim_at_limit"],
        "trim_range_mv": min(middle - low, high - middle),
        "trim_step_mv": (high - low) / (CODES - 1),
        "clk_to_q_ps": max(found[name] for tag in ("20", "40") for name in delays[tag]),
        "clk_to_q_ps_cm20": max(found[name] for name in delays["20"]),
        "clk_to_q_ps_cm30": max(found[name] for name in delays["30"]),
        "clk_to_q_ps_cm40": max(found[name] for name in delays["40"]),
        "energy_pj_bit": found["energy_pj_bit"],
        "undecided": found["undecided"] + found["outside"],
        "wrong_decisions": found["wrong"],
    }


def main():
    settings = benchlib.environment()
    say(f"bench: rx_samp at {settings['corner']}, seed {settings['seed'] or 'none'}")
    deck = ["Receiver sampler offset, trim, clock to output and energy"]
    deck += benchlib.includes(settings)
    deck += circuit(settings["vdd"]).splitlines()
    deck += control(settings["vdd"])
    deck.append(".end")
    log = benchlib.run_ngspice(deck, settings["dir"], "rx_samp")
    for name, value in figures(results(log)).items():
        figure(name, value)
    figure("cpu_minutes", benchlib.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        say(f"bench: {error}")
        sys.exit(1)
