"""Logic co-simulation helper for ngspice d_cosim benches.

The wrappers in tb/ put tx_ctrl (cosim_lane), the calibration logic with its
measurement schedule (cosim_cal) or the receiver's calibration with its own
schedule (cosim_rx_zcal) behind one input vector and one output vector. ``setup`` writes
the per-run include of `define macros, compiles the wrapper with Icarus into
``<top>.vvp`` in the run folder and returns the ngspice lines that connect it:
an adc_bridge for the inputs, the d_cosim instance and a dac_bridge for the
outputs.

Node names
----------
Every analog node is named after its port. A bus bit is ``<port>_<bit>`` and a
single bit keeps the port name, so ser8 bit 3 is ``ser8_3`` and hs_en is
``hs_en``. An optional prefix goes in front of every node. The digital nodes
between the bridges and d_cosim carry a further ``d_`` in front.

cosim_lane inputs (driven by the bench): wclk, sclk, cmp_out.

cosim_lane outputs: ser8_0 .. ser8_7, mup_0 .. mup_5, pup_0 .. pup_4,
mdn_0 .. mdn_5, pdn_0 .. pdn_4, hs_en, vs_code_0 .. vs_code_4, vreg_en,
bleed, status_0 .. status_4, finished, mark. The leg bits (mup, pup, mdn, pdn)
leave XORed with the DC split of the run (the DC_* defines), because every
d_cosim output is 0 at the DC point, and bench/lane.py inverts those bits back.
mark is high while data_in holds the marked word of the latency bench and
stays low without the MARK_WORDS define.

cosim_cal inputs: wclk, cmp_out.

cosim_cal outputs: vreg_en, bleed, rep_en, cmp_en, cmp_clk, sel_pd,
rpu_0 .. rpu_5, rpd_0 .. rpd_5, vs_code_0 .. vs_code_4, code_pu_0 .. code_pu_5,
code_pd_0 .. code_pd_5, hs_en, status_0 .. status_4, mup_0 .. mup_5,
pup_0 .. pup_4, mdn_0 .. mdn_5, pdn_0 .. pdn_4, dm, dp, dmb, dpb,
step_0 .. step_5, measuring, finished, gate_p_0 .. gate_p_21,
gate_n_0 .. gate_n_21.

cosim_rx_zcal inputs: wclk, cmp_out.

cosim_rx_zcal outputs: rep_en, cmp_en, cmp_clk, rep_code_0 .. rep_code_5,
code_0 .. code_5, status_0 .. status_2 (done, time-out, window error),
step_0, step_1, measuring, finished.

The output vector leaves Icarus as ports of at most 32 bits (dout_low,
dout_high), because the Icarus bridge of d_cosim misplaces the bits of a
wider port. ngspice still sees one input and one output vector.

Levels and timing
-----------------
Inputs are sliced at one explicit threshold (``threshold``, default
``{vdd/2}``) with no extra delay beyond the 1 ps least that adc_bridge accepts.
Outputs swing from 0 to ``{vdd}`` with explicit edges (50 ps by default), and
d_cosim delays them by ``delay`` (0.2 ns by default), which stands in for the
logic's clock-to-output. With ``source_ohms`` set, each output reaches its
node through a resistor of that value from a ``<node>_src`` node, so the
block it drives sees a real source impedance.
"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The wrappers send their output vector as ports of this many bits, lowest first
PORT_BITS = 32

# Vector layouts, least significant bit first, exactly as packed in tb/*.sv
PORTS = {
    "cosim_lane": {
        "inputs": [("wclk", 1), ("sclk", 1), ("cmp_out", 1)],
        "outputs": [
            ("ser8", 8), ("mup", 6), ("pup", 5), ("mdn", 6), ("pdn", 5),
            ("hs_en", 1), ("vs_code", 5), ("vreg_en", 1), ("bleed", 1),
            ("status", 5), ("finished", 1), ("mark", 1),
        ],
    },
    "cosim_cal": {
        "inputs": [("wclk", 1), ("cmp_out", 1)],
        "outputs": [
            ("vreg_en", 1), ("bleed", 1), ("rep_en", 1), ("cmp_en", 1),
            ("cmp_clk", 1), ("sel_pd", 1), ("rpu", 6), ("rpd", 6),
            ("vs_code", 5), ("code_pu", 6), ("code_pd", 6), ("hs_en", 1),
            ("status", 5), ("mup", 6), ("pup", 5), ("mdn", 6), ("pdn", 5),
            ("dm", 1), ("dp", 1), ("dmb", 1), ("dpb", 1), ("step", 6),
            ("measuring", 1), ("finished", 1), ("gate_p", 22), ("gate_n", 22),
        ],
    },
    "cosim_rx_zcal": {
        "inputs": [("wclk", 1), ("cmp_out", 1)],
        "outputs": [
            ("rep_en", 1), ("cmp_en", 1), ("cmp_clk", 1), ("rep_code", 6), ("code", 6),
            ("status", 3), ("step", 2), ("measuring", 1), ("finished", 1),
        ],
    },
}


def node_names(ports, prefix=""):
    """Return the analog node of every vector bit, least significant first."""
    names = []
    for port, width in ports:
        if width == 1:
            names.append(f"{prefix}{port}")
        else:
            names.extend(f"{prefix}{port}_{bit}" for bit in range(width))
    return names


def port_order(names):
    """Order vector bits as d_cosim sees the wrapper's ports of PORT_BITS bits."""
    ordered = []
    for start in range(0, len(names), PORT_BITS):
        ordered.extend(reversed(names[start:start + PORT_BITS]))
    return ordered


def wrap(name, vectors, tail, per_line=12):
    """Return one XSPICE instance as continuation lines of a readable length."""
    lines = [name]
    for vector in vectors:
        lines.append("+ [")
        for start in range(0, len(vector), per_line):
            lines.append("+ " + " ".join(vector[start:start + per_line]))
        lines.append("+ ]")
    lines.append(f"+ {tail}")
    return lines


def write_defines(run_dir, defines):
    """Write the wrapper's include of `define macros into the run folder."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = [f"`define {name} {value}" for name, value in sorted(defines.items())]
    path = run_dir / "cosim_defs.svh"
    path.write_text("\n".join(lines) + "\n")
    return path


def compile_top(run_dir, top):
    """Compile a wrapper and the logic into <run_dir>/<top>.vvp."""
    run_dir = pathlib.Path(run_dir).resolve()
    vvp = run_dir / f"{top}.vvp"
    sources = [str(ROOT / "tb" / f"{top}.sv")]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-I", str(run_dir), "-s", top, "-o", str(vvp)] + sources

    # Compile inside the run folder: Icarus looks for an include in the working folder before
    # the -I path, so a defines file left in the caller's folder would win.
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed for {top}:\n{result.stderr}")
    return vvp


def netlist(vvp, top, prefix="", threshold="{vdd/2}", high="{vdd}",
            edge=50e-12, delay=0.2e-9, source_ohms=None):
    """Return the ngspice lines for the bridges and the d_cosim instance."""
    ports = PORTS[top]
    inputs = node_names(ports["inputs"], prefix)
    outputs = node_names(ports["outputs"], prefix)

    # d_cosim takes the Verilog ports in order, each from its most significant bit
    inputs = port_order(inputs)
    outputs = port_order(outputs)
    digital_in = [f"d_{name}" for name in inputs]
    digital_out = [f"d_{name}" for name in outputs]
    analog_in = list(inputs)
    if source_ohms is None:
        analog_out = list(outputs)
    else:
        analog_out = [f"{name}_src" for name in outputs]

    tag = f"{prefix}{top}"
    lines = [f"* {top} logic in d_cosim"]
    lines += wrap(f"a_{tag}_in", [analog_in, digital_in], f"{tag}_adc")
    lines.append(f".model {tag}_adc adc_bridge(in_low={threshold} in_high={threshold} "
                 f"rise_delay=1e-12 fall_delay=1e-12)")
    lines += wrap(f"a_{tag}", [digital_in, digital_out], f"null {tag}_logic")
    lines.append(f'.model {tag}_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] '
                 f"delay={delay:g}")
    lines += wrap(f"a_{tag}_out", [digital_out, analog_out], f"{tag}_dac")
    lines.append(f".model {tag}_dac dac_bridge(out_low=0 out_high={high} "
                 f"out_undef={{{high.strip('{}')}/2}} t_rise={edge:g} t_fall={edge:g})")
    if source_ohms is not None:
        for name in outputs:
            lines.append(f"r_{name} {name}_src {name} {source_ohms:g}")
    return lines


def setup(run_dir, top, defines, **options):
    """Write the include, compile the wrapper and return its ngspice lines."""
    if top not in PORTS:
        raise ValueError(f"unknown cosim top {top}")
    print(f"cosim: writing defines for {top} in {run_dir}", flush=True)
    write_defines(run_dir, defines)
    print(f"cosim: compiling {top}", flush=True)
    vvp = compile_top(run_dir, top)
    return netlist(vvp, top, **options)


if __name__ == "__main__":
    top = sys.argv[1] if len(sys.argv) > 1 else "cosim_lane"
    folder = sys.argv[2] if len(sys.argv) > 2 else "."
    print("\n".join(setup(folder, top, {})))
