"""The sequencer's cocotb bench on Icarus, on the RTL and on the routed netlist.

Run as `python3 -m taffeta.seqbench` (in $SIGNOFF_DIR) or with --dir FOLDER.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

from taffeta import cocotbrun
from taffeta.cocotbrun import ROOT, BenchError
from taffeta.seqcheck import ResultsError, check_trace, count_unknown, read_results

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
    cocotbrun.check_tools([source for sources in netlists().values() for source in sources], " (make all)")


def simulate(sources, folder, hold):
    """Build and run one simulation in folder, in a process of its own."""
    cocotbrun.build_and_test(sources, "sequencer", folder, "taffeta.seqtests",
                             extra_env={"SEQBENCH_HOLD": str(hold), "SEQBENCH_RESULTS": str(folder / "results.json")})


def run_simulation(sources, folder, hold, timeout=TIMEOUT_S):
    command = [sys.executable, "-m", "taffeta.seqbench", "--dir", str(folder), "--hold", str(hold)]
    command += ["--simulate", *map(str, sources)]
    cocotbrun.run_child(command, folder, timeout, label=folder.name)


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
