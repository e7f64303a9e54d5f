import json
import subprocess
import math

import pytest

from taffeta import behave
from taffeta.behavecheck import (
    INSTANCES, LOAD, Instance, Reference, TraceError, check_trace, coverage_failures, nominal_currents,
    read_results, tagged_elements, write_results,
)
from taffeta.model import walk_codes

START = {"pd": 1, "test": 0, "rst_n": 0, "d": 0}
NOMINAL = INSTANCES["nominal"]


def awake(d):
    """A reference that has left power-down and shows d."""
    reference = Reference(START)
    reference.apply({"pd": 0, "d": d})
    for level in (1, 0, 1, 0):
        reference.edge(level, [0, 0, 0])
    return reference


def make_trace(halves, shown=None):
    """A trace as a faultless model would give it. halves: (walk, changes) a half clock, from a
    rising edge on; shown(index, name, volts) may alter what a model showed."""
    reference = Reference(START)
    records = []
    level = 0
    for index, (walk, changes) in enumerate(halves):
        level ^= 1
        reference.edge(level, walk)
        vout = {name: reference.vout(instance) for name, instance in INSTANCES.items()}
        if shown:
            vout = {name: shown(index, name, volts) for name, volts in vout.items()}
        busy = {name: reference.busy(0) for name in INSTANCES}
        records.append({"clk": level, "walk": walk, "vout": vout, "busy": busy, "walk_busy": 0, "then": changes})
        reference.apply(changes)
    return {"start": dict(START), "records": records}


IDLE = [0, 0, 0]


def wake_and_codes(codes):
    halves = [(IDLE, {}), (IDLE, {"pd": 0, "rst_n": 1})]
    halves += [(IDLE, {}), (IDLE, {})] * 2
    for code in codes:
        halves += [(IDLE, {}), (IDLE, {"d": code})]
    return halves + [(IDLE, {}), (IDLE, {})]


def test_nominal_output_at_known_codes():
    assert awake(0x00).vout(NOMINAL) == pytest.approx(-0.255, abs=1e-12)
    assert awake(0xFF).vout(NOMINAL) == pytest.approx(0.255, abs=1e-12)
    assert awake(0x80).vout(NOMINAL) == pytest.approx(0.001, abs=1e-12)


def test_hold_until_the_second_rising_edge():
    reference = Reference(START)
    reference.apply({"pd": 0, "d": 0xFF})
    for level in (1, 0):
        reference.edge(level, IDLE)
        assert reference.hold and reference.vout(NOMINAL) == 0.0
    reference.edge(1, IDLE)
    assert not reference.hold
    assert reference.vout(NOMINAL) == pytest.approx(0.255, abs=1e-12)


def test_hold_splits_the_currents_between_unequal_loads():
    instance = Instance(nominal_currents(), 1.01 * LOAD, LOAD)
    reference = Reference(START)
    reference.apply({"pd": 0})
    assert reference.vout(instance) == pytest.approx(0.01 * LOAD * 12.75e-6 / 2, rel=1e-9)
    reference.apply({"pd": 1})
    assert reference.vout(instance) == 0.0


def test_unknown_code_gives_nan():
    assert math.isnan(awake(None).vout(NOMINAL))


def test_walk_onehot_step_shows_one_element():
    reference = awake(0x00)
    reference.edge(1, [0x30, 1, 1])
    reference.edge(0, [0x30, 1, 1])
    elements = tagged_elements(reference.vout(INSTANCES["tagged"]))
    assert [index for index, state in enumerate(elements) if state] == [4 + 2]
    assert reference.vout(NOMINAL) == pytest.approx((16 - 127.5) * 2e-3, abs=1e-12)


def test_correct_trace_passes():
    failures, checks, shown = check_trace(make_trace(wake_and_codes(range(256))))
    assert failures == []
    assert checks > 256 * 4 * len(INSTANCES)
    assert {(code, False) for code in range(256)} <= shown


@pytest.mark.parametrize("change", [lambda volts: -volts, lambda volts: 2 * volts, lambda volts: volts + 1e-6])
def test_wrong_output_fails(change):
    def shown(index, name, volts):
        return change(volts) if index == 12 and name == "nominal" else volts

    failures, _, _ = check_trace(make_trace(wake_and_codes([0x10, 0x20, 0x30, 0x40, 0xC0]), shown))
    assert len(failures) == 1 and "half clock 12: nominal" in failures[0]


def test_swapped_elements_fail():
    tagged = INSTANCES["tagged"]
    halves = wake_and_codes([0x02])

    def shown(index, name, volts):
        if name == "tagged" and index >= len(halves) - 3:
            return awake(0x04).vout(tagged)
        return volts

    failures, _, _ = check_trace(make_trace(halves, shown))
    assert failures and "(elements B2, expected B1)" in failures[-1]


def test_number_for_unknown_code_fails():
    halves = wake_and_codes([]) + [(IDLE, {"d": None})] * 6
    assert check_trace(make_trace(halves))[0] == []
    failures, _, _ = check_trace(make_trace(halves, lambda index, name, volts: 0.0 if math.isnan(volts) else volts))
    assert failures


def test_trace_must_start_in_power_down():
    with pytest.raises(TraceError):
        check_trace({"start": dict(START, pd=0), "records": []})


def test_coverage_names_missing_steps():
    shown = set(walk_codes()) | {(code, False) for code in range(256)}
    assert coverage_failures(shown) == []
    assert coverage_failures(shown - {(0xF0, True)}) == ["never shown: T=0xf0 one-hot"]


def test_results_round_trip(tmp_path):
    path = tmp_path / "results.json"
    trace = make_trace(wake_and_codes([1, 2]))
    write_results(path, {name: trace for name in behave.TESTS})
    failures, checks = behave.judge(path)
    assert checks > 0
    assert len(failures) == len(coverage_failures({(0, False), (1, False), (2, False)}))


@pytest.mark.parametrize("garble", ["missing", "not json", "no test", "bad record", "bad output"])
def test_garbled_results_fail(tmp_path, garble):
    path = tmp_path / "results.json"
    trace = make_trace(wake_and_codes([1]))
    tests = {name: trace for name in behave.TESTS}
    if garble == "no test":
        del tests["walk"]
    if garble == "bad record":
        del trace["records"][3]["busy"]
    if garble == "bad output":
        trace["records"][3]["vout"]["nominal"] = "0.1"
    if garble != "missing":
        write_results(path, tests)
    if garble == "not json":
        path.write_text(path.read_text()[:-10])
    with pytest.raises(TraceError):
        read_results(path, behave.TESTS)


def test_empty_traces_fail(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"tests": {name: {"start": START, "records": []} for name in behave.TESTS}}))
    with pytest.raises(TraceError):
        behave.judge(path)


# the model itself in Icarus: full scale after wake-up, from nominal and from given currents
CHECK_TOP = """
module model_check #(parameter CURRENT_FILE = "") ();
  logic CLK = 0, RST_N = 0, TEST = 0, PD = 1, BUSY;
  logic [7:0] D = 8'hFF;
  real VOUT;
  taffeta_model #(.CURRENT_FILE(CURRENT_FILE)) model (.CLK, .RST_N, .TEST, .D, .PD, .BUSY, .VOUT);
  initial begin
    #10 PD = 0;
    repeat (3) begin #10 CLK = 1; #10 CLK = 0; end
    $display("VOUT %.9e", VOUT);
    $finish;
  end
endmodule
"""


def run_model(folder, current_file=None):
    top = folder / "model_check.sv"
    top.write_text(CHECK_TOP)
    command = ["iverilog", "-g2012", "-o", str(folder / "check.vvp")]
    if current_file is not None:
        command.append(f'-Pmodel_check.CURRENT_FILE="{current_file}"')
    subprocess.run(command + [str(behave.MODEL), str(top)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(folder / "check.vvp")], capture_output=True, text=True)
    values = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("VOUT ")]
    if result.returncode != 0 or len(values) != 1:
        raise RuntimeError(result.stdout + result.stderr)
    return float(values[0])


def test_model_full_scale_nominal(tmp_path):
    assert run_model(tmp_path) == pytest.approx(0.255, abs=1e-12)


def test_model_full_scale_from_current_file(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("\n".join(repr(2 * current) for current in nominal_currents()))
    assert run_model(tmp_path, path) == pytest.approx(0.510, abs=1e-12)


@pytest.mark.parametrize("garble", ["missing", "short", "text"])
def test_model_refuses_bad_current_file(tmp_path, garble):
    path = tmp_path / "currents.txt"
    if garble == "short":
        path.write_text("\n".join(repr(current) for current in nominal_currents()[:-1]))
    if garble == "text":
        path.write_text("B0 5e-8\n" * 19)
    with pytest.raises(RuntimeError):
        run_model(tmp_path, path)
