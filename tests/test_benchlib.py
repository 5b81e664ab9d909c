import benchlib


OP_RECOVERED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xlane.xvreg.ez

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed

Initial Transient Solution
48: condition met: stop  when v(finished) > 0.6
"""

OP_FAILED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xlane.xvreg.ez
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
doAnalyses: iteration limit reached
"""


OP_TRANSIENT = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xlane.xmux41.bm13
Note: Starting true gmin stepping
Warning: singular matrix:  check node xlane.xmux41.bm13
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

Initial Transient Solution
48: condition met: stop  when v(finished) > 0.6
"""


def test_singular_matrix_before_a_transient_operating_point_is_no_error():
    assert benchlib.log_errors(OP_TRANSIENT) == []


def test_singular_matrix_before_an_unfinished_transient_operating_point_is_an_error():
    log = OP_TRANSIENT.replace("Note: Transient op finished successfully\n", "")
    assert benchlib.log_errors(log) == ["Warning: singular matrix:  check node xlane.xmux41.bm13"] * 2


def test_singular_matrix_in_a_recovered_operating_point_is_no_error():
    assert benchlib.log_errors(OP_RECOVERED) == []


def test_singular_matrix_without_recovery_is_an_error():
    assert benchlib.log_errors(OP_FAILED) == ["Warning: singular matrix:  check node xlane.xvreg.ez"]


def test_singular_matrix_in_the_transient_is_an_error():
    log = "Initial Transient Solution\nWarning: singular matrix:  check node a\nNote: Source stepping completed\n"
    assert benchlib.log_errors(log) == ["Warning: singular matrix:  check node a"]


def test_errors_after_recovery_still_count():
    log = OP_RECOVERED + "Error: timestep too small\n"
    assert benchlib.log_errors(log) == ["Error: timestep too small"]


def test_no_error_lines_pass():
    assert benchlib.log_errors("No errors found\nfinished\n") == []


def test_cosim_file_not_found_is_fatal():
    log = ("/work/a/cosim_lane.vvp: Unable to open input file.\n"
           "Instance: a_cosim_lane   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n")
    assert len(benchlib.log_errors(log)) == 2


def pulse_level(line, time, vdd=1.2):
    """Level of one written pulse source at a time, edges taken as steps at their midpoint."""
    fields = line.split("pulse(")[1].rstrip(")").split()
    first, second = (vdd if value == "{vdd}" else float(value) for value in fields[:2])
    delay, rise, fall, width, period = (float(value) for value in fields[2:])
    if time < delay + rise / 2:
        return first
    phase = (time - delay) % period
    return second if rise / 2 <= phase < rise + width + fall / 2 else first


def test_phases_start_in_quadrature():
    sources = {line.split()[0]: line for line in benchlib.phase_sources() if line.startswith("vck")}
    start = {name: pulse_level(line, 0.0) for name, line in sources.items()}
    assert start == {"vck0": 0, "vck90": 0, "vck180": 1.2, "vck270": 1.2}


def test_phases_rise_one_ui_apart():
    sources = [line for line in benchlib.phase_sources() if line.startswith("vck")]
    step = 1e-12
    for index, line in enumerate(sources):
        rises = [n * step for n in range(1, 4000)
                 if pulse_level(line, (n - 1) * step) == 0 and pulse_level(line, n * step) > 0]
        expected = 0.5e-9 + 25e-12 + index * benchlib.UI
        assert abs(rises[0] - expected) < 2 * step, (line, rises)
        assert all(abs(b - a - benchlib.PHASE_PERIOD) < 2 * step for a, b in zip(rises, rises[1:]))
