"""Impedance calibration against the model."""

import argparse
import json
import math
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tb"

# Put the project root ahead of bench/, whose model.py would hide this package
for _path in (ROOT / "bench", ROOT):
    if str(_path) in sys.path:
        sys.path.remove(str(_path))
    sys.path.insert(0, str(_path))

import benchlib  # noqa: E402
from model import measure, replica  # noqa: E402
from model.replica import ParameterError, load_parameters, validate  # noqa: E402

# Profile written for each swing code, others run the custom profile
PROFILES = {11: 0, 27: 1}

# Comparator offset search range and steps
OFFSET_SPAN = 4e-3
OFFSET_STEPS = 9
OFFSET_CLOCKS = 5.5

# Thevenin resistance of the rppd divider on vhalf, and the replica on vcal
DIVIDER_OHMS = 9.8e3
REPLICA_OHMS = 25.0

SWEEP_VECTORS = ["v(vs)", "v(vcal)", "v(vhalf)"]

# Resistance given to a code with no leg on
OPEN_OHMS = 1e9


class CalibrationError(RuntimeError):
    """A calibration run that did not finish or gave an unknown output."""


def _static_bits(name, code):
    return [f"v{name}{bit} {name}{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(6)]


def _swept_bits(name):
    """Code bits that follow the swept level of node code."""
    lines = []
    for bit in range(6):
        level = f"(v(code) + 0.5) / {1 << bit}"
        lines.append(f"b{name}{bit} {name}{bit} 0 v = {{vdd}} * (floor({level}) - 2 * floor({level} / 2))")
    return lines


def replica_deck(settings, swing, pd_pu_code=None):
    """DC sweep of tx_zcal_rep over one array's codes, on tx_vreg at one swing code."""
    search = "pu" if pd_pu_code is None else "pd"
    deck = [f"Tahven calibration replica, {settings['corner']}, swing code {swing}, {search} codes"]
    deck += benchlib.includes(settings)
    deck += ["", "vdd vdd 0 {vdd}"]
    deck += benchlib.vref_source()
    deck += benchlib.regulator_levels(swing)
    deck += ["v_bleed bleed 0 0",
             f"xvreg vdd 0 vref {benchlib.REGULATOR_NODES} bleed vs tx_vreg",
             "v_rep_en rep_en 0 {vdd}",
             f"v_sel sel_pd 0 {'{vdd}' if search == 'pd' else 0}",
             "vcode code 0 0"]
    if search == "pu":
        deck += _swept_bits("rpu") + _static_bits("rpd", 0)
    else:
        deck += _static_bits("rpu", pd_pu_code) + _swept_bits("rpd")
    rpu = " ".join(f"rpu{bit}" for bit in range(6))
    rpd = " ".join(f"rpd{bit}" for bit in range(6))
    deck += [f"xrep vdd 0 vs zq {rpu} {rpd} sel_pd rep_en vcal vhalf tx_zcal_rep",
             "rzq zq 0 {rext}", ""]

    # Sweep the code, each point starting from the one before
    deck += [".control", "set num_threads=1", "set wr_singlescale",
             f"dc vcode 0 {replica.CODES - 1} 1",
             "wrdata sweep.txt " + " ".join(SWEEP_VECTORS),
             ".endc", ".end"]
    return deck


def offset_deck(settings, common):
    """Deck of tx_zcal_cmp alone that bisects its trip point at one common mode."""
    period = benchlib.WORD_CLOCK
    stop = OFFSET_CLOCKS * period
    deck = [f"Tahven calibration comparator offset, {settings['corner']}, {1e3 * common:.1f} mV"]
    deck += benchlib.includes(settings)
    deck += ["", ".param trip=0", "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
             f"vclk clk_src 0 pulse(0 {{vdd}} {period / 2:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})",
             "rclk clk_src clk 100",
             f"vinn inn_src 0 {common:.6e}", f"rinn inn_src inn {DIVIDER_OHMS:g}",
             f"vinp inp_src 0 {{{common:.6e} + trip}}", f"rinp inp_src inp {REPLICA_OHMS:g}",
             "xcmp vdd 0 inp inn clk en out tx_zcal_cmp",
             "cout out 0 5f", ""]

    # Bisect on the last decision, once the kickback on vhalf has reached its steady level
    deck += [".control", "set num_threads=1",
             f"set low = {-OFFSET_SPAN:g}", f"set high = {OFFSET_SPAN:g}",
             f"repeat {OFFSET_STEPS}",
             "  let mid = ($low + $high)/2",
             "  set midval = \"$&mid\"",
             "  alterparam trip = $midval",
             "  reset",
             f"  tran 20p {stop:.6e}",
             "  let half = v(vdd)[0]/2",
             f"  meas tran out_last find v(out) at={stop - 0.1 * period:.6e}",
             "  if out_last > half",
             "    set high = \"$midval\"",
             "  else",
             "    set low = \"$midval\"",
             "  end",
             "  destroy all",
             "end",
             "let offset_v = ($low + $high)/2",
             "let offset_low = $low",
             "let offset_high = $high",
             "print offset_v offset_low offset_high",
             ".endc", ".end"]
    return deck


def _sweep(folder):
    """Read one replica sweep, one point per code."""
    codes, columns = measure.read_wrdata(pathlib.Path(folder) / "sweep.txt", SWEEP_VECTORS)
    if len(codes) != replica.CODES or any(abs(code - index) > 1e-6 for index, code in enumerate(codes)):
        raise benchlib.BenchError(f"replica sweep in {folder} does not hold codes 0 to {replica.CODES - 1}")
    return {name[2:-1]: [float(value) for value in columns[name]] for name in SWEEP_VECTORS}


def _resistance(upper, lower, ohms):
    """Resistance of the upper leg of a divider whose lower leg is known."""
    if lower <= 0:
        return OPEN_OHMS
    return min(OPEN_OHMS, ohms * (upper - lower) / lower)


def block_parameters(settings, swing, folder):
    """Replica tables, Vs, vhalf and comparator offset at the corner, written as JSON."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rext = float(settings["rext"])

    # Sweep the PU replica into rext
    benchlib.say(f"calibration: PU replica sweep at swing code {swing}")
    benchlib.run_ngspice(replica_deck(settings, swing), folder / f"pu_{swing}", "replica_pu")
    pu = _sweep(folder / f"pu_{swing}")
    pu_ohms = [_resistance(vs, node, rext) for vs, node in zip(pu["vs"], pu["vcal"])]
    pu_ohms[0] = OPEN_OHMS

    # Sweep the PD replica under the PU code nearest rext
    pd_pu_code = min(range(1, replica.CODES), key=lambda code: abs(math.log(pu_ohms[code] / rext)))
    benchlib.say(f"calibration: PD replica sweep under PU code {pd_pu_code}")
    benchlib.run_ngspice(replica_deck(settings, swing, pd_pu_code), folder / f"pd_{swing}", "replica_pd")
    pd = _sweep(folder / f"pd_{swing}")
    r_pu = pu_ohms[pd_pu_code]
    pd_ohms = [OPEN_OHMS if vs - node <= 0 else min(OPEN_OHMS, r_pu * node / (vs - node))
               for vs, node in zip(pd["vs"], pd["vcal"])]
    pd_ohms[0] = OPEN_OHMS

    # Take Vs and vhalf where the PU is near rext
    vs = pu["vs"][pd_pu_code]
    vhalf = pu["vhalf"][pd_pu_code]

    # Bisect the comparator trip point at vhalf
    benchlib.say(f"calibration: comparator offset at {1e3 * vhalf:.1f} mV")
    log = benchlib.run_ngspice(offset_deck(settings, vhalf), folder / f"offset_{swing}", "offset")
    found = benchlib.measures(log, ["offset_v", "offset_low", "offset_high"])
    if found["offset_high"] >= OFFSET_SPAN * 0.99 or found["offset_low"] <= -OFFSET_SPAN * 0.99:
        raise benchlib.BenchError(f"comparator trip point outside {1e3 * OFFSET_SPAN:g} mV")

    parameters = {
        "corner": settings["corner"],
        "swing": int(swing),
        "rext": rext,
        "vs": vs,
        "vhalf": vhalf,
        "offset": found["offset_v"],
        "pd_pu_code": pd_pu_code,
        "pu_ohms": pu_ohms,
        "pd_ohms": pd_ohms,
        "vs_pu": pu["vs"],
        "vs_pd": pd["vs"],
    }
    validate(parameters)
    (folder / f"calibration_{swing}.json").write_text(json.dumps(parameters, indent=1) + "\n")
    benchlib.say(f"calibration: swing code {swing}: Vs {1e3 * vs:.2f} mV, vhalf {1e3 * vhalf:.2f} mV, "
                 f"offset {1e3 * found['offset_v']:.3f} mV, PU {r_pu:.2f} ohm at code {pd_pu_code}")
    return parameters


def _build(folder):
    """Compile tx_ctrl for cocotb into the run folder."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="tx_ctrl",
                 build_dir=folder / "sim_build", build_args=["-g2012"], timescale=("1ps", "1ps"),
                 always=True, log_file=folder / "build.log")
    return runner


def simulate(folder, module, testcase=None, extra_env=None):
    """Run one cocotb module on tx_ctrl and return (tests, failed) from its results."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (TB, ROOT):
        if str(path) in sys.path:
            sys.path.remove(str(path))
        sys.path.insert(0, str(path))
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CalibrationError("Icarus (iverilog, vvp) is not on the path")
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner = _build(folder)
        runner.test(test_module=module, hdl_toplevel="tx_ctrl", testcase=testcase, test_dir=folder,
                    build_dir=folder / "sim_build", results_xml=str(results), seed=1,
                    extra_env=dict(extra_env or {}), log_file=folder / f"{module}.log")
    except SystemExit as error:
        if not results.is_file():
            raise CalibrationError(f"the simulation of {module} stopped (exit {error.code})") from None
    except Exception as error:
        raise CalibrationError(f"the simulation of {module} could not run: {error}") from None
    return read_results(results)


def read_results(path):
    """Tests and failures from a cocotb results file, with the names of those that failed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CalibrationError(f"results file {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CalibrationError(f"results file {path} is garbled: {error}") from None
    cases = tree.getroot().iter("testcase")
    names, failed = [], []
    for case in cases:
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if not names:
        raise CalibrationError(f"results file {path} holds no test")
    return names, failed


def run(parameters, rext, folder, case=None):
    """Run tx_ctrl's bring-up in Icarus against the model and return what it held.

    parameters is one swing code's set from block_parameters (or a path to
    its JSON file). case is None for the replica and comparator as simulated,
    or "stuck_high" or "stuck_low" for a comparator output stuck at one level.
    The result holds pu, pd, status (STATUS[4:0]), cal_word_clocks and the
    trace, one entry per comparator strobe from the start of the PU search.
    """
    if not isinstance(parameters, dict):
        parameters = load_parameters(parameters)
    parameters = validate(parameters)
    stuck = {None: None, "stuck_high": "high", "stuck_low": "low"}
    if case not in stuck:
        raise ValueError(f"unknown calibration case {case!r}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup = folder / "calibration_input.json"
    output = folder / "calibration_result.json"
    output.unlink(missing_ok=True)
    setup.write_text(json.dumps({"parameters": parameters, "rext": float(rext), "stuck": stuck[case]}) + "\n")

    benchlib.say(f"calibration: tx_ctrl against the model at swing code {parameters['swing']}, "
                 f"rext {float(rext):g} ohm" + (f", {case}" if case else ""))
    names, failed = simulate(folder, "cal_run", extra_env={"CALIBRATION_INPUT": str(setup),
                                                           "CALIBRATION_RESULT": str(output)})
    if failed or not output.is_file():
        raise CalibrationError(f"the calibration run in {folder} did not finish; see {folder / 'cal_run.log'}")
    record = json.loads(output.read_text())
    if record.get("unknown"):
        raise CalibrationError(f"unknown outputs during calibration: {record['unknown'][:4]}")
    for key in ("pu", "pd", "status"):
        if not isinstance(record.get(key), int):
            raise CalibrationError(f"the calibration run gave no {key}")
    if record["cal_word_clocks"] is None:
        raise CalibrationError("the PU search never started")
    result = {key: record[key] for key in ("pu", "pd", "status", "cal_word_clocks", "trace", "swing")}
    result["hs_clocks"] = record["hs_clocks"]
    benchlib.say(f"calibration: swing code {result['swing']}: PU {result['pu']}, PD {result['pd']}, "
                 f"STATUS {result['status']:#07b}, {result['cal_word_clocks']} word clocks")
    return result


def plot_trace(parameter_file, output, folder):
    """Plot code and decision against word clock at both profiles' swing codes."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sets = load_parameters(parameter_file)
    swings = [swing for swing in (11, 27) if swing in sets]
    if not swings:
        raise ParameterError(f"{parameter_file} holds neither swing code 11 nor 27")
    figure, axes = plt.subplots(2, len(swings), figsize=(4.2 * len(swings), 4.4), sharex="col",
                                squeeze=False, gridspec_kw={"height_ratios": [3, 1]})
    for column, swing in enumerate(swings):
        parameters = sets[swing]
        result = run(parameters, parameters["rext"], pathlib.Path(folder) / f"swing{swing}")
        for search, colour in (("pu", "tab:blue"), ("pd", "tab:orange")):
            points = [entry for entry in result["trace"] if entry["search"] == search]
            clocks = [entry["clock"] for entry in points]
            axes[0][column].step(clocks, [entry["code"] for entry in points], where="post",
                                 color=colour, label=search.upper())
            axes[1][column].step(clocks, [entry["decision"] for entry in points], where="post", color=colour)
        axes[0][column].axhspan(*replica.WINDOW, color="0.92", zorder=0, label="Window")
        axes[0][column].set_title(f"Swing code {swing}: PU {result['pu']}, PD {result['pd']}, "
                                  f"{result['cal_word_clocks']} word clocks", fontsize=9)
        axes[0][column].set_ylabel("Code")
        axes[1][column].set_ylabel("Decision")
        axes[1][column].set_yticks([0, 1])
        axes[1][column].set_xlabel("Word clock from the start of the PU search")
        axes[0][column].legend(fontsize=8, loc="upper left")
    corner = sets[swings[0]]["corner"]
    figure.suptitle(f"Calibration against the model at {corner} (replica and comparator from the schematic)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)
    benchlib.say(f"calibration: wrote {output}")


def write_parameter_file(sets, path, command):
    """Write parameter sets keyed by swing code, with the command that made them first."""
    data = {"generated_by": command, "corner": next(iter(sets.values()))["corner"],
            "swings": {str(swing): values for swing, values in sets.items()}}
    pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.calibration")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("parameters", help="block parameters at the sign-off corner")
    making.add_argument("swings", help="swing codes, such as 11,27")
    making.add_argument("output", help="JSON file of the parameter sets")
    plotting = commands.add_parser("plot", help="training trace plot from a parameter file")
    plotting.add_argument("parameters", help="JSON parameter file")
    plotting.add_argument("output", help="PNG file")
    plotting.add_argument("--folder", default="build/logic/trace")
    args = parser.parse_args(argv)

    try:
        if args.command == "parameters":
            settings = benchlib.environment()
            sets = {}
            for swing in (int(code) for code in args.swings.split(",")):
                sets[swing] = block_parameters(settings, swing, settings["dir"] / "calibration")
                benchlib.figure(f"vs_mv_{swing}", 1e3 * sets[swing]["vs"])
                benchlib.figure(f"vhalf_mv_{swing}", 1e3 * sets[swing]["vhalf"])
                benchlib.figure(f"cmp_offset_mv_{swing}", 1e3 * sets[swing]["offset"])
            command = (f"signoff sim at {settings['corner']} of a command bench running "
                       f"'.venv/bin/python -m model.calibration parameters {args.swings} {args.output}' "
                       "on the schematic of tx_vreg, tx_zcal_rep and tx_zcal_cmp")
            write_parameter_file(sets, args.output, command)
        else:
            plot_trace(args.parameters, args.output, args.folder)
    except (benchlib.BenchError, measure.WaveformError, ParameterError, CalibrationError, OSError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
