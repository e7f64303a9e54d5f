"""The behavioural model's cocotb bench on Icarus, against the Python model and the sequencer's RTL.

Run as `python3 -m taffeta.behave` (in $SIGNOFF_DIR) or with --dir FOLDER.
"""

import argparse
import os
import sys
import time
from pathlib import Path

from taffeta import cocotbrun
from taffeta.behavecheck import INSTANCES, TraceError, check_trace, coverage_failures, read_results
from taffeta.cocotbrun import ROOT, BenchError

MODEL = ROOT / "rtl" / "taffeta_model.sv"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
TOP = ROOT / "taffeta" / "behave_top.sv"
SOURCES = [MODEL, SEQUENCER, TOP]
TIMEOUT_S = 60

# test names, as in taffeta.behavetests (which imports cocotb)
TESTS = ["codes", "walk", "test_falls", "pd_in_walk", "pd_normal", "reset"]


def check_tools():
    cocotbrun.check_tools(SOURCES)


def write_currents(folder):
    """One current file a model that is not nominal; the top's parameters name them and set the loads."""
    parameters = {}
    for name, instance in INSTANCES.items():
        if name == "nominal":
            continue
        path = folder / f"{name}_currents.txt"
        path.write_text("".join(f"{current!r}\n" for current in instance.currents))
        parameters[f"{name.upper()}_FILE"] = f'"{path}"'
        parameters[f"{name.upper()}_LOAD_P"] = repr(instance.load_p)
        parameters[f"{name.upper()}_LOAD_N"] = repr(instance.load_n)
    return parameters


def simulate(folder):
    cocotbrun.build_and_test(SOURCES, "behave_top", folder, "taffeta.behavetests", parameters=write_currents(folder),
                             extra_env={"BEHAVE_RESULTS": str(folder / "results.json")})


def run_simulation(folder, timeout=TIMEOUT_S):
    command = [sys.executable, "-m", "taffeta.behave", "--dir", str(folder), "--simulate"]
    cocotbrun.run_child(command, folder, timeout)


def judge(path):
    """Failure messages and the number of checks of one results file."""
    traces = read_results(path, TESTS)
    failures = []
    checks = 0
    shown = set()
    for name, trace in traces.items():
        messages, count, states = check_trace(trace)
        failures += [f"{name}: {message}" for message in messages]
        checks += count
        shown |= states
    failures += coverage_failures(shown)
    if checks == 0:
        raise TraceError(f"{path}: no checks")
    return failures, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--simulate", action="store_true")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S)
    args = parser.parse_args(argv)
    if args.dir is None:
        parser.error("no --dir and no SIGNOFF_DIR")
    folder = Path(args.dir).resolve()

    if args.simulate:
        simulate(folder)
        return 0

    try:
        check_tools()
        started = time.monotonic()
        run_simulation(folder / "behave", args.timeout)
        failures, checks = judge(folder / "behave" / "results.json")
    except (BenchError, TraceError, ValueError, OSError) as error:
        print(f"behave: {error}", file=sys.stderr)
        return 1

    for message in failures[:20]:
        print(message, file=sys.stderr)
    if len(failures) > 20:
        print(f"{len(failures) - 20} more failures", file=sys.stderr)
    print(f"{len(failures)} failures in {checks} checks, {time.monotonic() - started:.1f} s", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
