"""Return loss bench"""

import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import benchlib
import lane
from model import blocks, compare, measure, return_loss
from benchlib import BenchError, figure, say

LANE_FILE = benchlib.ROOT / "spice" / "tx_lane.sp"

# Blocks of tx_lane that play no part in a static data state
LEFT_OUT = ("xclkbuf", "xclkdiv", "xser84", "xmux41")

# Deck nodes of tx_lane's ports where they differ from the port's own name
PORT_NODES = {"vss": "0", "c0": "reg_c0", "c1": "reg_c1", "c2": "reg_c2", "c3": "reg_c3",
              "c4": "reg_c4", "vreg_en": "reg_en"}

# Ports of tx_lane that the bench drives or measures
DRIVEN = {"vdd", "0", "vref", "hs_en", "park", "bleed", "outp", "outn", "vs",
          "reg_c0", "reg_c1", "reg_c2", "reg_c3", "reg_c4", "reg_en"} | set(blocks.GROUPS)

DATA_NODES = ("dm", "dmb", "dp", "dpb")
STATES = (1, 0)

# 10 MHz steps from 10 MHz to 2.4 GHz, so that 1.2 GHz is a point of the sweep
SWEEP = "ac lin 240 10meg 2.4g"
PORT_VECTOR = "v(outp,outn)"


def connected(elements, left_out=LEFT_OUT, driven=DRIVEN):
    """tx_lane's elements without the left-out blocks and the routes that only they reach.

    A route load left on a node of a left-out block alone would float, and the
    operating point would then fail its gmin and source stepping first.
    """
    kept = [element for element in elements if element[0][0] == "x" and element[0] not in left_out]
    reached = {node for _, nodes, _ in kept for node in nodes} | driven
    passives = [element for element in elements if element[0][0] != "x"]
    for _ in range(len(passives)):
        grown = [element for element in passives if element not in kept
                 and any(node in reached and node != "0" for node in element[1])]
        if not grown:
            break
        kept += grown
        reached |= {node for _, nodes, _ in grown for node in nodes}
    return [element for element in elements if element in kept]


def driver_sides(path=LANE_FILE):
    """Element lines of tx_lane's driver sides, regulator and route loads, as tx_lane holds them now,
    and the ports that they reach."""
    ports, _ = lane.read_subckt(path, "tx_lane")
    outside = [PORT_NODES.get(port, port) for port in ports]
    elements = connected(lane.lane_elements(path, " ".join(outside)))

    # Fail on a port that reaches these blocks and that the bench leaves open
    inside = f"{lane.LANE_INSTANCE}."
    nodes = {node for _, element_nodes, _ in elements for node in element_nodes}
    open_ports = sorted(node for node in nodes if not node.startswith(inside) and node not in DRIVEN)
    if open_ports:
        raise BenchError("tx_lane's driver sides reach ports that the bench does not drive: "
                         + ", ".join(open_ports))
    missing = [name for name in DATA_NODES if inside + name not in nodes]
    if missing:
        raise BenchError("tx_lane's pre-drivers no longer take " + ", ".join(missing))
    names = [name for name, _, _ in elements]
    for name in ("xpredrvp", "xpredrvn", "xdrvp", "xdrvn", "xvreg"):
        if name not in names:
            raise BenchError(f"tx_lane has no {name}")
    return lane.lane_lines(elements), {node for node in nodes if not node.startswith(inside)}


def data_levels(bit, vdd):
    """Pre-driver inputs for a data bit held over many UI, the post bit equal to it."""
    levels = {"dm": bit, "dmb": 1 - bit, "dp": bit, "dpb": 1 - bit}
    return {name: vdd if level else 0.0 for name, level in levels.items()}


def deck(settings, profile, codes, k):
    """Both driver sides at one profile's held codes, with a 100 ohm port between the pads."""
    vdd = settings["vdd"]
    swing = benchlib.PROFILES[profile]["swing"]
    split = blocks.deemph_split(*codes, k)
    say(f"return_loss: {profile} profile, swing code {swing}, codes {codes}, k {k}, legs {split}")

    lines = [f"Tahven return loss, {profile} profile, {settings['corner']}"]
    lines += benchlib.includes(settings, "bench/pads.sp")
    lines += ["", "* lane supply", "vdd vdd 0 {vdd}"]
    lines += benchlib.vref_source()
    lines += benchlib.regulator_levels(swing)
    lines += ["v_bleed bleed_src 0 0", "r_bleed bleed_src bleed 200"]
    lines += blocks._code_inputs(split, vdd)

    # Hold the data at a 1 for the first run
    lines += ["* data inputs of both pre-drivers as DC levels"]
    for name, level in data_levels(STATES[0], vdd).items():
        lines += [f"v_{name} {name}_src 0 {level:.6g}", f"r_{name} {name}_src {lane.LANE_INSTANCE}.{name} 200"]
    sides, ports = driver_sides()
    if "park" in ports:
        lines += ["* park low in high speed", "v_park park_src 0 0", "r_park park_src park 200"]
    lines += ["", "* driver sides, regulator and route loads of tx_lane"] + sides
    lines += ["", "* pads", "xpadp outp tx_pad", "xpadn outn tx_pad"]

    # The port's 100 ohm also sets the DC point, as the receiver's termination does
    lines += ["* differential port, 1 V AC behind 100 ohm from outn to outp",
              "v_port port_src outn dc 0 ac 1",
              f"r_port port_src outp {return_loss.REFERENCE_OHMS:g}"]

    # Sweep each data state from its own operating point
    # KLU finds the operating point of the extracted tx_drv about 6 times faster than Sparse.
    # Its first Newton step always meets a singular matrix, so the run goes straight to gmin stepping.
    lines += ["", ".option klu noopiter"]
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    for index, bit in enumerate(STATES):
        if index:
            control += [f"alter v_{name} dc = {level:.6g}" for name, level in data_levels(bit, vdd).items()]
        control += ["op", f"echo \"vs_{bit} = $&v(vs)\"", SWEEP, f"wrdata {table_name(bit)} {PORT_VECTOR}"]
    lines += [""] + control + [".endc", ".end"]
    return lines


def table_name(bit):
    """File of the .ac sweep of one data state."""
    return f"port_data{bit}.txt"


def measure_profile(settings, profile, folder):
    """Held codes, the .ac run and the reflection of each data state at one profile."""
    codes, status = lane.model_codes(settings, profile, folder / "calibration")
    figure(f"cal_status_{profile}", status)
    figure(f"pu_code_{profile}", codes[0])
    figure(f"pd_code_{profile}", codes[1])
    k = compare.profile_k(profile)

    log = benchlib.run_ngspice(deck(settings, profile, codes, k), folder, "return_loss")
    vs = benchlib.measures(log, [f"vs_{bit}" for bit in STATES])
    results = {}
    for bit in STATES:
        frequency, vdiff = return_loss.read_ac(folder / table_name(bit), PORT_VECTOR)
        zdiff = return_loss.port_impedance(vdiff)
        results[bit] = {"frequency": frequency, "zdiff": zdiff, "sdd22": return_loss.sdd22(zdiff),
                        "vs": vs[f"vs_{bit}"]}
    return results


def main():
    try:
        settings = benchlib.environment()
        folder = settings["dir"]
        source = benchlib.source_label(settings["netlist"])
        driver = "extracted" if "tx_drv" in benchlib.extracted_cells(settings["netlist"]) else "schematic"
        say(f"return_loss: {settings['corner']}, tx_drv from its {driver} ({source})")
        figure("tx_drv_extracted", int(driver == "extracted"))

        # Measure each profile's data states at its held codes
        worst, tables = {}, {}
        for profile in ("long", "short"):
            results = measure_profile(settings, profile, folder / profile)
            for bit, result in results.items():
                case = f"{profile}_{bit}"
                loss, hertz = return_loss.worst(result["frequency"], result["sdd22"])
                worst[case] = (loss, hertz)
                low = result["zdiff"][0]
                figure(f"return_loss_db_{case}", loss)
                figure(f"worst_mhz_{case}", hertz / 1e6)
                figure(f"zdiff_ohm_{case}", abs(low))
                figure(f"side_ff_{case}", 1e15 * return_loss.side_capacitance(result["frequency"], result["zdiff"]))
                figure(f"vs_mv_{case}", 1e3 * result["vs"])
                tables[case] = f"sdd22_{case}.csv"
                return_loss.write_csv(folder / tables[case], result["frequency"], result["sdd22"])
                say(f"return_loss: {case}: {loss:.2f} dB at {hertz / 1e6:.0f} MHz, "
                    f"Zdiff {low.real:.2f}{low.imag:+.2f}j ohm at {result['frequency'][0] / 1e6:.0f} MHz")

        # Take the worst over both profiles and data states
        case = return_loss.worst_case(worst)
        figure("return_loss_db", worst[case][0])
        figure("worst_mhz", worst[case][1] / 1e6)
        say(f"return_loss: worst case {case}")
        summary = {"corner": settings["corner"], "source": source, "worst_case": case,
                   "return_loss_db": {name: value[0] for name, value in worst.items()}, "tables": tables}
        (folder / return_loss.SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")
        figure("cpu_minutes", benchlib.cpu_minutes())
    except (BenchError, measure.WaveformError, RuntimeError, OSError, ValueError) as error:
        print(f"return_loss: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
