"""Shared pieces of the lane's command benches."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 1.0 / 2.4e9
WORD_CLOCK = 16 * UI
PHASE_PERIOD = 4 * UI

# Swing and profile codes
PROFILES = {
    "long": {"profile": 1, "swing": 27, "channel": "channel_long"},
    "short": {"profile": 0, "swing": 11, "channel": "channel_short"},
}

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    """A simulation or a measurement that must fail the bench."""


def say(text):
    """Report progress on stderr, away from the figures on stdout."""
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    """Print one figure in the form the sign-off tool reads."""
    if value is None or not math.isfinite(float(value)):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {float(value):.6g}", flush=True)


def environment():
    """Read the corner, files and folder that the sign-off tool sets."""
    names = ["HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "REXT"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("missing environment: " + ", ".join(f"SIGNOFF_{n}" for n in missing))
    settings = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["rext"] = float(settings["rext"])
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "")
    settings["dir"] = pathlib.Path(settings["dir"]).resolve()
    for key in ("header", "netlist"):
        path = pathlib.Path(settings[key])
        if not path.is_file():
            raise BenchError(f"{key} file {path} is missing")
        settings[key] = path.resolve()
    return settings


def write_spiceinit(folder):
    """Write the .spiceinit that loads the kit's compact models."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi_dir = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = osdi_dir / name
        if not path.is_file():
            raise BenchError(f"compact model {path} is missing")
        lines.append(f"osdi {path}")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def includes(settings, *extra):
    """Return the include lines for the corner, the cells and bench files."""
    lines = [f".include {settings['header']}", f".include {settings['netlist']}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return lines


# Lines of an ngspice log that name a failure. ngspice lowers the case of
# a deck's text, so a co-simulation file under a folder with capitals is not
# found, and d_cosim then runs with no ports: both lines void the run.
FAILURE = re.compile(r"\berror\b|timestep too small|aborted|singular matrix"
                     r"|unable to open|mismatched xspice", re.I)


def _failure(line):
    return bool(FAILURE.search(line)) and "no error" not in line.lower()


def log_errors(log):
    """Lines of an ngspice log that void its run.

    A singular matrix met while ngspice steps gmin or the sources towards the
    operating point is only a failed aid, when a later stepping method
    completes before any analysis runs, so such lines are left out.
    """
    lines = log.splitlines()
    bad = []
    running = False
    for index, line in enumerate(lines):
        running = running or "initial transient solution" in line.lower()
        if not _failure(line):
            continue
        if "singular matrix" in line.lower() and not running and _stepping_recovers(lines[index + 1:]):
            continue
        bad.append(line)
    return bad


def _stepping_recovers(after):
    """True when the operating point search goes on to a completed stepping method.

    ngspice's last method after gmin and source stepping is a transient
    operating point, which counts when it reports success.
    """
    for line in after:
        lowered = line.lower()
        if _failure(line) and "singular matrix" not in lowered:
            return False
        if re.search(r"stepping completed|transient op finished successfully", lowered):
            return True
        if "initial transient solution" in lowered or "condition met" in lowered:
            return False
    return False


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode and return its log, failing on any error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text("\n".join(deck) + "\n")
    say(f"bench: running ngspice on {deck_path.name} in {folder}")
    result = subprocess.run(["ngspice", "-b", deck_path.name, "-o", log_path.name],
                            cwd=folder, capture_output=True, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    bad = log_errors(log)
    if result.returncode != 0 or bad:
        tail = "\n".join((bad or log.splitlines())[-15:])
        raise BenchError(f"ngspice failed on {deck_path} (exit {result.returncode}):\n{tail}")
    return log


def measures(log, names):
    """Pick .meas and echo results out of a log; every name must be there."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", line, re.I)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError("measures missing from the log: " + ", ".join(missing))
    return {name: found[name.lower()] for name in names}


def phase_sources(vdd_node="{vdd}", start=0.5e-9, edge=50e-12, ohms=50, ui=UI):
    """Four bench phases behind a source resistance, at 600 MHz or at the slower rate of ui."""
    period = 4 * ui
    lines = [f"* bench phases, {1e-6 / period:.0f} MHz, in quadrature from the start"]
    high = period / 2 - edge
    for index, phase in enumerate((0, 90, 180, 270)):

        # Start ck180 and ck270 high, as the phases stand just before ck0 rises. With all
        # four low, every buffered phase is high, every window of tx_mux41 opens at once and
        # its stored nodes float, and at slow devices and -40 C the operating point fails.
        # Each starts as the inverse of its opposite phase, so every edge from the first
        # rise of ck0 on is where the periodic source puts it.
        if phase < 180:
            levels, delay = f"0 {vdd_node}", start + index * ui
        else:
            levels, delay = f"{vdd_node} 0", start + (index - 2) * ui

        # Write the times in full, so that one phase's fall starts exactly where the opposite
        # phase's rise does. Rounded to seven digits, the two breakpoints were 0.7 fs apart,
        # and ngspice took about 36 extra steps of under 0.5 ps at every such pair.
        lines.append(f"vck{phase} ck{phase}_src 0 pulse({levels} {delay!r} {edge!r} {edge!r} "
                     f"{high!r} {period!r})")
        lines.append(f"rck{phase} ck{phase}_src ck{phase}_in {ohms}")
    return lines


def vref_source():
    """The 0.6 V reference as a bandgap output would supply it."""
    return ["* reference", "vref vref_src 0 0.6", "rref vref_src vref 1k", "cref vref 0 10p"]


def tie(node, level, ohms=1000):
    """Hold a control input through a resistor from a bench level."""
    return f"r_tie_{node} {node} {level} {ohms}"


def regulator_levels(code, prefix=""):
    """Hold the regulator on at one swing code from bench levels.

    The run starts from this DC point, as after a long settle step. The
    logic's own vreg_en and vs_code outputs are checked against these levels
    once it has brought the lane up.
    """
    lines = ["* regulator controls at the DC point",
             f"v_{prefix}reg_en {prefix}reg_en_src 0 {{vdd}}", f"r_{prefix}reg_en {prefix}reg_en_src {prefix}reg_en 200"]
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"v_{prefix}reg_c{bit} {prefix}reg_c{bit}_src 0 {level}")
        lines.append(f"r_{prefix}reg_c{bit} {prefix}reg_c{bit}_src {prefix}reg_c{bit} 200")
    return lines


REGULATOR_NODES = "reg_c0 reg_c1 reg_c2 reg_c3 reg_c4 reg_en"
LOGIC_REGULATOR = ["v(vs_code_0)", "v(vs_code_1)", "v(vs_code_2)", "v(vs_code_3)", "v(vs_code_4)", "v(vreg_en)"]


def check_regulator(columns, index, code, vdd, who):
    """Fail unless the logic drives the regulator as the bench holds it."""
    seen = sum((columns[f"v(vs_code_{bit})"][index] > vdd / 2) << bit for bit in range(5))
    enabled = columns["v(vreg_en)"][index] > vdd / 2
    if seen != code or not enabled:
        raise BenchError(f"{who}: the logic drives vs_code {seen} and vreg_en {int(enabled)}, "
                         f"the bench holds code {code} on")


def extracted_cells(netlist):
    """Cells of the sign-off netlist whose title line says that they were extracted."""
    found = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        match = re.match(r"\*\s*(\w+), extracted\b", line)
        if match and match.group(1) not in found:
            found.append(match.group(1))
    return found


def source_label(netlist):
    """Words for a plot: schematic, or the cells that are extracted."""
    cells = extracted_cells(netlist)
    return "schematic" + "".join(f", {cell} extracted" for cell in cells)


def cpu_minutes():
    """CPU time of this bench and every simulation it ran, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
