"""The behavioural model's cocotb bench on Icarus, against the Python model and the sequencer's RTL.

Run as `python3 -m taffeta.behave` (in $SIGNOFF_DIR) or with --dir FOLDER.
"""

import argparse
import importlib.util
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from taffeta.behavecheck import INSTANCES, TraceError, check_trace, coverage_failures, read_results

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "taffeta_model.sv"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
TOP = ROOT / "taffeta" / "behave_top.sv"
SOURCES = [MODEL, SEQUENCER, TOP]
TIMEOUT_S = 60

# test names, as in taffeta.behavetests (which imports cocotb)
TESTS = ["codes", "walk", "test_falls", "pd_in_walk", "pd_normal", "reset"]


class BenchError(Exception):
    pass


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for module in ("cocotb", "cocotb_tools.runner"):
        if importlib.util.find_spec(module.split(".")[0]) is None or importlib.util.find_spec(module) is None:
            raise BenchError(f"python module {module} not found for {sys.executable}")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} missing")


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
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel="behave_top",
        build_dir=folder,
        parameters=write_currents(folder),
        timescale=("1ns", "1ps"),
        always=True,
        log_file=folder / "build.log",
    )
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(
        test_module="taffeta.behavetests",
        hdl_toplevel="behave_top",
        build_dir=folder,
        test_dir=folder,
        results_xml="cocotb.xml",
        log_file=folder / "sim.log",
        extra_env={"PYTHONPATH": path, "BEHAVE_RESULTS": str(folder / "results.json")},
    )


def run_simulation(folder, timeout=TIMEOUT_S):
    """The simulation in a child process group, so that a hung vvp can be ended with it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").unlink(missing_ok=True)
    command = [sys.executable, "-m", "taffeta.behave", "--dir", str(folder), "--simulate"]
    with open(folder / "run.log", "w") as log:
        child = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = child.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(child.pid, signal.SIGKILL)
            child.wait()
            raise BenchError(f"simulation timed out after {timeout} s ({folder / 'run.log'})")
    if code != 0:
        raise BenchError(f"simulation failed with exit code {code} ({folder / 'run.log'})")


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
