"""The sequencer's cocotb bench on Icarus, on the RTL and on the routed netlist.

Run as `python3 -m taffeta.seqbench` (in $SIGNOFF_DIR) or with --dir FOLDER.
"""

import argparse
import importlib.util
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from taffeta.seqcheck import ResultsError, check_trace, count_unknown, read_results

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
SYNTHESISED = ROOT / "build" / "flow" / "sequencer" / "6_final.v"
FUNCTIONAL_CELLS = ROOT / "build" / "cosim" / "sg13g2_functional.v"
TIMEOUT_S = 60

# test names, as in taffeta.seqtests (which imports cocotb)
TESTS = [
    "reset_clock_stopped",
    "reset_clock_running",
    "reset_mid_walk",
    "walk",
    "drop_all_off",
    "drop_binary",
    "drop_unary",
    "drop_u15",
    "drop_ramp",
    "short_pulse",
]


class BenchError(Exception):
    pass


def kit_udp():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return kit / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_udp.v"


def netlists():
    """Sources of each simulation. The RTL carries its own models of the two kit cells."""
    return {
        "rtl": [RTL],
        "netlist": [FUNCTIONAL_CELLS, kit_udp(), SYNTHESISED],
    }


def rtl_hold(path=RTL):
    match = re.search(r"parameter\s+int\s+HOLD\s*=\s*(\d+)", path.read_text())
    if not match:
        raise BenchError(f"{path}: no HOLD parameter")
    return int(match.group(1))


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for module in ("cocotb", "cocotb_tools.runner"):
        if importlib.util.find_spec(module.split(".")[0]) is None or importlib.util.find_spec(module) is None:
            raise BenchError(f"python module {module} not found for {sys.executable}")
    for sources in netlists().values():
        for source in sources:
            if not source.is_file():
                raise BenchError(f"{source} missing (make all)")


def simulate(sources, folder, hold):
    """Build and run one simulation in folder, in a process of its own."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel="sequencer",
        build_dir=folder,
        timescale=("1ns", "1ps"),
        always=True,
        log_file=folder / "build.log",
    )
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(
        test_module="taffeta.seqtests",
        hdl_toplevel="sequencer",
        build_dir=folder,
        test_dir=folder,
        results_xml="cocotb.xml",
        log_file=folder / "sim.log",
        extra_env={
            "PYTHONPATH": path,
            "SEQBENCH_HOLD": str(hold),
            "SEQBENCH_RESULTS": str(folder / "results.json"),
        },
    )


def run_simulation(sources, folder, hold, timeout=TIMEOUT_S):
    """The simulation in a child process group, so that a hung vvp can be ended with it."""
    name = folder.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").unlink(missing_ok=True)
    command = [sys.executable, "-m", "taffeta.seqbench", "--dir", str(folder), "--hold", str(hold)]
    command += ["--simulate", *map(str, sources)]
    with open(folder / "run.log", "w") as log:
        child = subprocess.Popen(
            command,
            cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, start_new_session=True,
        )
        try:
            code = child.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(child.pid, signal.SIGKILL)
            child.wait()
            raise BenchError(f"{name}: simulation timed out after {timeout} s ({folder / 'run.log'})")
    if code != 0:
        raise BenchError(f"{name}: simulation failed with exit code {code} ({folder / 'run.log'})")


def judge(path, hold):
    """Failure messages and unknown outputs of one results file."""
    results_hold, traces = read_results(path, TESTS)
    if results_hold != hold:
        raise ResultsError(f"{path}: hold {results_hold}, expected {hold}")
    failures = []
    unknown = 0
    for name, trace in traces.items():
        failures += [f"{name}: {message}" for message in check_trace(trace, hold)]
        unknown += count_unknown(trace)
    return failures, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--simulate", nargs="+", type=Path, metavar="SOURCE")
    parser.add_argument("--hold", type=int)
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S)
    args = parser.parse_args(argv)
    if args.dir is None:
        parser.error("no --dir and no SIGNOFF_DIR")
    folder = Path(args.dir).resolve()

    if args.simulate:
        simulate(args.simulate, folder, args.hold)
        return 0

    try:
        check_tools()
        hold = rtl_hold()
        figures = {}
        total_failures = total_unknown = 0
        for name, sources in netlists().items():
            started = time.monotonic()
            run_simulation(sources, folder / name, hold, args.timeout)
            failures, unknown = judge(folder / name / "results.json", hold)
            for message in failures[:20]:
                print(f"{name}: {message}", file=sys.stderr)
            if len(failures) > 20:
                print(f"{name}: {len(failures) - 20} more failures", file=sys.stderr)
            print(f"{name}: {len(failures)} failures, {unknown} unknown outputs, "
                  f"{time.monotonic() - started:.1f} s", file=sys.stderr)
            figures[f"{name}_failures"] = len(failures)
            figures[f"{name}_unknown_outputs"] = unknown
            total_failures += len(failures)
            total_unknown += unknown
    except (BenchError, ResultsError, ValueError, OSError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    print(f"failures = {total_failures}")
    print(f"unknown_outputs = {total_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
