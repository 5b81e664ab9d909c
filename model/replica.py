"""Calibration replica and comparator model."""

import json
import math
import pathlib

CODES = 64
START_CODE = 32
ARM_CLOCKS = 8
CODE_CLOCKS = 2
DECISIONS = 48
WINDOW = (36, 60)
DEFAULT_CODE = 48

# STATUS bits
DONE = 1 << 0
PU_TIMEOUT = 1 << 1
PD_TIMEOUT = 1 << 2
WINDOW_ERROR = 1 << 3
HIGH_SPEED = 1 << 4

FLOAT_KEYS = ("vs", "vhalf", "offset", "rext")
TABLE_KEYS = ("pu_ohms", "pd_ohms")
STUCK = (None, "high", "low")


class ParameterError(ValueError):
    """A parameter set that is missing, garbled or out of range."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {value!r}")
    return float(value)


def validate(parameters):
    """Check one swing code's parameter set and return a clean copy."""
    if not isinstance(parameters, dict):
        raise ParameterError("a parameter set must be a JSON object")
    missing = [key for key in FLOAT_KEYS + TABLE_KEYS + ("swing", "pd_pu_code") if key not in parameters]
    if missing:
        raise ParameterError("parameters missing: " + ", ".join(missing))
    clean = dict(parameters)
    for key in FLOAT_KEYS:
        clean[key] = _number(parameters[key], key)
    for key in ("swing", "pd_pu_code"):
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParameterError(f"{key} is not an integer: {value!r}")
    if not 0 <= parameters["swing"] <= 31:
        raise ParameterError(f"swing code {parameters['swing']} is outside 0 to 31")
    if not 0 < clean["vhalf"] < clean["vs"]:
        raise ParameterError(f"vhalf {clean['vhalf']} does not lie between 0 and Vs {clean['vs']}")
    if clean["rext"] <= 0:
        raise ParameterError(f"rext {clean['rext']} is not positive")
    for key in TABLE_KEYS:
        table = parameters[key]
        if not isinstance(table, list) or len(table) != CODES:
            raise ParameterError(f"{key} must list {CODES} resistances")
        clean[key] = [_number(value, f"{key}[{code}]") for code, value in enumerate(table)]
        if min(clean[key]) <= 0:
            raise ParameterError(f"{key} holds a resistance that is not positive")
    return clean


def load_parameters(path, swing=None):
    """Read a parameter file, either one swing code's set or sets keyed by swing code."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"parameter file {path} is not JSON: {error}") from None
    if isinstance(data, dict) and "swings" in data:
        sets = data["swings"]
        if not isinstance(sets, dict) or not sets:
            raise ParameterError(f"parameter file {path} has no swing codes")
        if swing is None:
            return {int(code): validate(values) for code, values in sets.items()}
        if str(swing) not in sets:
            raise ParameterError(f"parameter file {path} has no set for swing code {swing}")
        return validate(sets[str(swing)])
    parameters = validate(data)
    if swing is not None and parameters["swing"] != swing:
        raise ParameterError(f"parameter file {path} is for swing code {parameters['swing']}, not {swing}")
    return parameters


class Replica:
    """Replica nodes and the comparator decision at one swing code."""

    def __init__(self, parameters, rext=None, stuck=None):
        self.parameters = validate(parameters)
        self.rext = self.parameters["rext"] if rext is None else float(rext)
        if stuck not in STUCK:
            raise ValueError(f"stuck must be one of {STUCK}")
        self.stuck = stuck
        self.vs = self.parameters["vs"]
        self.threshold = self.parameters["vhalf"] + self.parameters["offset"]

    def zq(self, pu):
        return self.vs * self.rext / (self.rext + self.parameters["pu_ohms"][pu])

    def junction(self, pu, pd):
        r_pu = self.parameters["pu_ohms"][pu]
        r_pd = self.parameters["pd_ohms"][pd]
        return self.vs * r_pd / (r_pu + r_pd)

    def node(self, pu, pd, sel_pd):
        return self.junction(pu, pd) if sel_pd else self.zq(pu)

    def decide(self, node):
        if self.stuck == "high":
            return True
        if self.stuck == "low":
            return False
        return node > self.threshold


def _search(decide):
    """One linear search as tx_zcal_fsm makes it: held code, time-out, decisions made."""
    code = START_CODE
    last = None
    railed = False
    trace = []
    for count in range(DECISIONS):
        decision = decide(code)
        trace.append((code, decision))
        if last is not None and decision != last and not railed:
            return code, False, count + 1, trace
        if count == DECISIONS - 1:
            return code, True, count + 1, trace
        last = decision
        if not railed:
            step_down = decision
            if step_down and code > 0:
                code -= 1
            elif not step_down and code < CODES - 1:
                code += 1
            railed = code in (0, CODES - 1)
    raise AssertionError("search ran past its decisions")


def reference(parameters, rext=None, stuck=None):
    """Held codes, STATUS and word clocks that the architecture gives for this model.

    Word clocks run from the edge that enables the replica for the PU search to
    the edge that holds the PD code (or ends bring-up in error). Each search
    costs its arming clocks, two clocks for each decision and one clock to
    change state.
    """
    replica = Replica(parameters, rext, stuck)
    low, high = WINDOW

    # Search the PU against rext
    pu, timeout, decisions, pu_trace = _search(lambda code: replica.decide(replica.zq(code)))
    clocks = ARM_CLOCKS + CODE_CLOCKS * decisions + 1
    result = {"pu_search": pu_trace, "pd_search": []}
    if timeout or not low <= pu <= high:
        status = DONE | (PU_TIMEOUT if timeout else WINDOW_ERROR)
        return {**result, "pu": DEFAULT_CODE, "pd": DEFAULT_CODE, "status": status,
                "cal_word_clocks": clocks, "searched_pu": pu}

    # Search the PD against the held PU, stepping the other way
    pd, timeout, decisions, pd_trace = _search(lambda code: not replica.decide(replica.junction(pu, code)))
    clocks += ARM_CLOCKS + CODE_CLOCKS * decisions + 1
    result["pd_search"] = [(code, not decision) for code, decision in pd_trace]
    if timeout or not low <= pd <= high:
        status = DONE | (PD_TIMEOUT if timeout else WINDOW_ERROR)
        return {**result, "pu": DEFAULT_CODE, "pd": DEFAULT_CODE, "status": status,
                "cal_word_clocks": clocks, "searched_pu": pu, "searched_pd": pd}
    return {**result, "pu": pu, "pd": pd, "status": DONE | HIGH_SPEED, "cal_word_clocks": clocks,
            "searched_pu": pu, "searched_pd": pd}


def rext_for_pu(parameters, code):
    """An rext that makes the PU search hold exactly this code (searching up from 32)."""
    values = validate(parameters)
    ratio = values["vs"] / (values["vhalf"] + values["offset"]) - 1.0
    middle = math.sqrt(values["pu_ohms"][code] * values["pu_ohms"][code - 1])
    return middle / ratio


def with_pd_scale(parameters, scale):
    """The same set with every PD resistance scaled, as a skewed PD replica would give."""
    values = validate(parameters)
    return {**values, "pd_ohms": [scale * ohms for ohms in values["pd_ohms"]]}


def pd_scale_for(parameters, code, rext=None):
    """A PD scale that makes the PD search hold exactly this code (searching up from 32)."""
    values = validate(parameters)
    pu = reference(values, rext)["searched_pu"]
    threshold = values["vhalf"] + values["offset"]
    target = values["pu_ohms"][pu] * threshold / (values["vs"] - threshold)
    return target / math.sqrt(values["pd_ohms"][code] * values["pd_ohms"][code - 1])
