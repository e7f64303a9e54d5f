"""The sequencer through the stock OpenROAD flow, timed alone at the slow and the fast corner.

Run from the project's root as python3 -m taffeta.seqflow [WORK]. The flow works in WORK, by
default $SIGNOFF_DIR/seqflow under the sign-off and build/seqflow otherwise.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
KIT_CELLS = {"u_clock_gate": "sg13g2_lgcp_1", "u_hold_delay": "sg13g2_dlygate4sd3_1"}
THREADS = 2


class ReportError(Exception):
    pass


# report parsing

def route_violations(log: str) -> int:
    """Detailed-route DRC violations and antenna nets left at the end of the route log."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not drc:
        raise ReportError("route log has no final violation count (DRT-0199)")
    if not antenna:
        raise ReportError("route log has no antenna check (ANT-0002)")
    return int(drc[-1]) + int(antenna[-1])


def worst_slacks(report: str) -> tuple[float, float]:
    """Worst setup (max) and hold (min) slack in ns of one corner's timing report."""
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"worst slack {kind} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise ReportError(f"worst slack {kind} is {found[0]}: no constrained path")
        slacks.append(value)
    return slacks[0], slacks[1]


def cell_usage(log: str) -> tuple[int, float]:
    """Cells other than fill, and their area in um2, from the final report."""
    total = re.findall(r"^\s*Total\s+(\d+)\s+[\d.]+\s*$", log, re.MULTILINE)
    fill = re.findall(r"^\s*Fill cell\s+(\d+)\s+[\d.]+\s*$", log, re.MULTILINE)
    area = re.findall(r"^Design area ([\d.]+) um\^2", log, re.MULTILINE)
    if len(total) != 1 or len(area) != 1:
        raise ReportError("final report has no single cell usage table and design area")
    cells = int(total[0]) - (int(fill[0]) if fill else 0)
    return cells, float(area[-1])


def missing_kit_cells(netlist: str) -> list[str]:
    """Hand-placed kit cells that the final netlist lost or replaced."""
    missing = []
    for instance, master in KIT_CELLS.items():
        if not re.search(rf"^\s*{master}\s+{instance}\s*\(", netlist, re.MULTILINE):
            missing.append(f"{instance} ({master})")
    return missing


def read(path: Path) -> str:
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


# flow steps

def run(command: list[str], log: Path, work: Path, env: dict) -> None:
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise ReportError(f"{command[0]} failed with {result.returncode} (log {log}):\n" + "\n".join(tail))


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        work = Path(argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "seqflow"
    else:
        work = ROOT / "build" / "seqflow"

    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    flow_home = Path(env.setdefault("FLOW_HOME", "/opt/orfs/flow"))
    kit_lib = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

    # The flow tracks files, not its settings, so every run starts from an empty folder.
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    reports = work / "timing"
    reports.mkdir(exist_ok=True)

    try:
        start = time.monotonic()
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={orfs}", f"NUM_CORES={THREADS}", "finish"], work / "flow.log", work, env)
        results = orfs / "results/ihp-sg13g2/sequencer/base"
        logs = orfs / "logs/ihp-sg13g2/sequencer/base"

        slacks = {}
        for corner, liberty in CORNER_LIBS.items():
            report = reports / f"{corner}.rpt"
            report.unlink(missing_ok=True)
            sta_env = dict(env, SEQFLOW_LIB=str(kit_lib / liberty), SEQFLOW_ODB=str(results / "6_final.odb"),
                           SEQFLOW_SDC=str(FLOW / "sequencer.sdc"), SEQFLOW_SPEF=str(results / "6_final.spef"),
                           SEQFLOW_REPORT=str(report))
            run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(FLOW / "sta.tcl")],
                reports / f"{corner}.log", work, sta_env)
            slacks[corner] = worst_slacks(read(report))
        wall = time.monotonic() - start
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)

        violations = route_violations(read(logs / "5_2_route.log"))
        cells, area = cell_usage(read(logs / "6_report.log"))
        missing = missing_kit_cells(read(results / "6_final.v"))
        if missing:
            raise ReportError("kit cells lost in the flow: " + ", ".join(missing))
    except ReportError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"seqflow: wall {wall:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s, reports in {work}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
