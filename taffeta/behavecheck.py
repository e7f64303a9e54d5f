"""The macro's expected behaviour, half a clock at a time, and the checks of the behavioural
model's traces against it."""

import json
import math
from dataclasses import dataclass

import numpy as np

from taffeta.model import WEIGHTS, Converter, Side, elements_on, output, output_voltage, walk_codes

UNIT_CURRENT = 50e-9
LOAD = 20e3
VDDA = 1.2
ELEMENT_COUNT = len(WEIGHTS)

# volts; the model sums the same 19 doubles as we do, in another order
TOLERANCE = 1e-9

INPUTS = ("pd", "test", "rst_n", "d")


class TraceError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    """One model in the bench's top: its element currents in amps and its two loads in ohms."""

    currents: tuple
    load_p: float
    load_n: float

    def converter(self):
        currents = np.array(self.currents, dtype=float)
        resistance = np.full(ELEMENT_COUNT, np.inf)
        return Converter(VDDA, 0.0, Side(currents, resistance, self.load_p), Side(currents, resistance, self.load_n))


def nominal_currents():
    return tuple(weight * UNIT_CURRENT for weight in WEIGHTS)


def tagged_currents():
    """Element k draws 2^k nA, so every set of elements gives an output of its own."""
    return tuple(2.0 ** k * 1e-9 for k in range(ELEMENT_COUNT))


def mismatch_currents(seed=7, unit_sigma=0.01):
    rng = np.random.default_rng(seed)
    return tuple(float(weight * UNIT_CURRENT * (1 + unit_sigma / math.sqrt(weight) * rng.standard_normal()))
                 for weight in WEIGHTS)


INSTANCES = {
    "nominal": Instance(nominal_currents(), LOAD, LOAD),
    "tagged": Instance(tagged_currents(), LOAD, LOAD),
    "mismatch": Instance(mismatch_currents(), 1.004 * LOAD, 0.997 * LOAD),
}


def tagged_elements(volts):
    """The elements on, read from the tagged model's output, or None if it shows no element set."""
    if volts is None or not math.isfinite(volts):
        return None
    total = (2 ** ELEMENT_COUNT - 1) * 1e-9
    sunk = (volts / LOAD + total) / 2 / 1e-9
    mask = round(sunk)
    if abs(sunk - mask) > 1e-3 or not 0 <= mask < 2 ** ELEMENT_COUNT:
        return None
    return [bool(mask >> k & 1) for k in range(ELEMENT_COUNT)]


def element_names(states):
    names = [f"B{bit}" for bit in range(4)] + [f"U{k}" for k in range(1, 16)]
    chosen = [name for name, state in zip(names, states) if state]
    return " ".join(chosen) if chosen else "none"


class Reference:
    """The macro as the datasheet describes it, stepped by CLK's edges and by its inputs.

    HOLD is set by PD and cleared on CLK's second rising edge after PD falls. The register takes
    D, or the walk's code while TSEL is high, on the rising edge; the latches take the register on
    the falling edge. PD clears the register and the latches. The walk itself comes from the
    sequencer's RTL, which the bench runs beside the model with RST_N and HOLD as its reset.
    """

    def __init__(self, inputs):
        self.inputs = dict(inputs)
        self.pd = True
        self.hold_flops = (0, 0)
        self.code = None
        self.latched = None
        if not self.inputs.get("pd"):
            raise TraceError("a trace must start in power-down")

    @property
    def hold(self):
        return self.pd or not self.hold_flops[1]

    @property
    def walk_reset_n(self):
        return int(bool(self.inputs["rst_n"]) and not self.hold)

    def edge(self, level, walk):
        """CLK's edge to level (None: no edge), with the sequencer's (T, TSEL, ONEHOT) before it."""
        if level is None or self.pd:
            return
        if level == 1:
            code, select, onehot = walk
            if select is None:
                self.code = None
            elif select:
                self.code = None if code is None or onehot is None else (code, bool(onehot))
            else:
                self.code = None if self.inputs["d"] is None else (self.inputs["d"], False)
            self.hold_flops = (1, self.hold_flops[0])
        else:
            self.latched = self.code

    def apply(self, changes):
        for name, value in changes.items():
            if name not in INPUTS:
                raise TraceError(f"unknown input {name}")
            self.inputs[name] = value
        if self.inputs["pd"] and not self.pd:
            self.pd = True
            self.hold_flops = (0, 0)
            self.code = self.latched = None
        elif not self.inputs["pd"]:
            self.pd = False

    def vout(self, instance):
        converter = instance.converter()
        if self.pd:
            return 0.0
        if self.hold:
            half = [0.5] * ELEMENT_COUNT
            return output_voltage(converter.n, half, VDDA, 0.0) - output_voltage(converter.p, half, VDDA, 0.0)
        if self.latched is None:
            return math.nan
        code, onehot = self.latched
        if not onehot:
            return output(converter, code)
        states = np.array(elements_on(code, True), dtype=float)
        return (output_voltage(converter.n, 1 - states, VDDA, 0.0)
                - output_voltage(converter.p, states, VDDA, 0.0))

    def busy(self, walk_busy):
        if self.hold:
            return 0
        return walk_busy


def same_volts(observed, expected):
    if observed is None:
        return False
    if math.isnan(expected):
        return math.isnan(observed)
    return math.isfinite(observed) and abs(observed - expected) <= TOLERANCE


def check_trace(trace, instances=INSTANCES):
    """Failed checks of one trace, one message each, the number of checks and the latched states.

    A trace is {"start": inputs, "records": [...]}, one record a half clock: the edge ("clk": 1, 0
    or null for none), the sequencer's outputs before it ("walk": [T, TSEL, ONEHOT]), what each
    model showed a quarter period after it ("vout", "busy"), the sequencer's BUSY then
    ("walk_busy"), and the inputs changed after the sample ("then").
    """
    reference = Reference(trace["start"])
    failures = []
    checks = 0
    shown = set()
    for index, record in enumerate(trace["records"]):
        reference.edge(record["clk"], record["walk"])
        if not reference.hold and reference.latched is not None:
            shown.add(reference.latched)
        for name, instance in instances.items():
            expected = reference.vout(instance)
            observed = record["vout"][name]
            checks += 1
            if not same_volts(observed, expected):
                message = f"half clock {index}: {name} shows {observed!r} V, expected {expected!r} V"
                if name == "tagged":
                    seen = tagged_elements(observed)
                    wanted = tagged_elements(expected)
                    if seen is not None and wanted is not None:
                        message += f" (elements {element_names(seen)}, expected {element_names(wanted)})"
                failures.append(message)
            expected_busy = reference.busy(record["walk_busy"])
            checks += 1
            if expected_busy not in (0, 1) or record["busy"][name] != expected_busy:
                failures.append(f"half clock {index}: {name} BUSY {record['busy'][name]}, expected {expected_busy}")
        reference.apply(record["then"])
    return failures, checks, shown


def coverage_failures(shown):
    """Walk steps and codes that no trace ever showed at the output."""
    wanted = set(walk_codes()) | {(code, False) for code in range(256)}
    missing = sorted(wanted - shown)
    return [f"never shown: T=0x{code:02x}" + (" one-hot" if onehot else "") for code, onehot in missing]


# results file written by the cocotb tests
def write_results(path, traces):
    with open(path, "w") as file:
        json.dump({"tests": traces}, file)


def read_results(path, expected):
    try:
        with open(path) as file:
            data = json.load(file)
    except (OSError, ValueError) as error:
        raise TraceError(f"{path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("tests"), dict):
        raise TraceError(f"{path}: no tests")
    missing = [name for name in expected if name not in data["tests"]]
    if missing:
        raise TraceError(f"{path}: no results for {', '.join(missing)}")
    traces = {}
    for name in expected:
        trace = data["tests"][name]
        if not isinstance(trace, dict) or not isinstance(trace.get("records"), list) or not trace["records"]:
            raise TraceError(f"{path}: {name} has no records")
        if not isinstance(trace.get("start"), dict) or set(trace["start"]) != set(INPUTS):
            raise TraceError(f"{path}: {name} has no start inputs")
        for record in trace["records"]:
            valid_record(path, name, record)
        traces[name] = trace
    return traces


def valid_record(path, name, record):
    keys = {"clk", "walk", "vout", "busy", "walk_busy", "then"}
    if not isinstance(record, dict) or set(record) != keys:
        raise TraceError(f"{path}: {name}: bad record {record!r}")
    if record["clk"] not in (0, 1, None) or not isinstance(record["walk"], list) or len(record["walk"]) != 3:
        raise TraceError(f"{path}: {name}: bad record {record!r}")
    for group in ("vout", "busy"):
        if not isinstance(record[group], dict) or set(record[group]) != set(INSTANCES):
            raise TraceError(f"{path}: {name}: bad {group} in {record!r}")
    for value in record["vout"].values():
        if value is not None and not isinstance(value, float):
            raise TraceError(f"{path}: {name}: bad output {value!r}")
    if not isinstance(record["then"], dict):
        raise TraceError(f"{path}: {name}: bad inputs in {record!r}")
