"""The logic blocks through the stock OpenROAD flow, and the routed sequencer's timing.

Run from the project's root:
    python3 -m taffeta.seqflow flow BLOCK FOLDER   the flow of BLOCK from an empty FOLDER/orfs
    python3 -m taffeta.seqflow pins FILE           edge pins of both routed blocks into FILE
    python3 -m taffeta.seqflow [WORK]              the build's routed sequencer judged, reports in WORK
WORK is $SIGNOFF_DIR/seqflow under the sign-off and build/flow/sequencer/timing otherwise.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILT = ROOT / "build" / "flow"
BLOCKS = ("sequencer", "register_decoder")
FINAL_VIEWS = ("6_final.v", "6_final.gds", "6_final.def", "6_final.odb", "6_final.spef")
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


def flow_env() -> dict:
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    return env


def block_paths(folder: Path, block: str) -> tuple[Path, Path]:
    """The flow's results and logs of block under folder."""
    orfs = folder / "orfs"
    return (orfs / "results/ihp-sg13g2" / block / "base", orfs / "logs/ihp-sg13g2" / block / "base")


def run_flow(block: str, folder: Path) -> None:
    """The flow of block from an empty folder, its final views copied up into folder."""
    if block not in BLOCKS:
        raise ReportError(f"no flow for block {block}")
    env = flow_env()

    # The flow tracks files, not its settings, so every run starts from an empty folder.
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "orfs").mkdir(parents=True)
    run(["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={FLOW / f'{block}.mk'}",
         f"WORK_HOME={folder / 'orfs'}", f"NUM_CORES={THREADS}", "finish"], folder / "flow.log", folder, env)

    results, logs = block_paths(folder, block)
    violations = route_violations(read(logs / "5_2_route.log"))
    if violations:
        raise ReportError(f"{block}: {violations} violations left after detailed routing")
    for view in FINAL_VIEWS:
        shutil.copyfile(results / view, folder / view)


def write_pins(output: Path) -> None:
    """Edge pins of both routed blocks, in die coordinates, from their final databases."""
    env = flow_env()
    output.write_text("block pin layer x y width height\n")
    for block in BLOCKS:
        pins_env = dict(env, PINS_BLOCK=block, PINS_ODB=str(read_path(BUILT / block / "6_final.odb")),
                        PINS_REPORT=str(output))
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "pins_report.tcl")],
            output.parent / f"pins_{block}.log", output.parent, pins_env)
    rows = pin_rows(read(output))
    for block in BLOCKS:
        if not any(row[0] == block for row in rows):
            raise ReportError(f"{output} has no pins of {block}")


def pin_rows(text: str) -> list[tuple[str, str, str, float, float, float, float]]:
    """Rows (block, pin, layer, x, y, width, height) of a pin table, whose other lines are the
    heading and comments."""
    rows = []
    for line in text.splitlines()[1:]:
        if line.startswith("#"):
            continue
        words = line.split()
        try:
            block, pin, layer, *numbers = words
            x, y, width, height = (float(number) for number in numbers)
            rows.append((block, pin, layer, x, y, width, height))
        except ValueError:
            raise ReportError(f"unreadable pin row: {line}") from None
    if not rows:
        raise ReportError("the pin table is empty")
    return rows


def judge(work: Path) -> int:
    """The build's routed sequencer: route violations, slack at slow and fast, kit cells kept."""
    env = flow_env()
    kit_lib = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    folder = BUILT / "sequencer"
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    _, logs = block_paths(folder, "sequencer")
    violations = route_violations(read(logs / "5_2_route.log"))
    cells, area = cell_usage(read(logs / "6_report.log"))
    missing = missing_kit_cells(read(folder / "6_final.v"))
    if missing:
        raise ReportError("kit cells lost in the flow: " + ", ".join(missing))

    slacks = {}
    for corner, liberty in CORNER_LIBS.items():
        report = work / f"{corner}.rpt"
        report.unlink(missing_ok=True)
        sta_env = dict(env, SEQFLOW_LIB=str(kit_lib / liberty), SEQFLOW_ODB=str(read_path(folder / "6_final.odb")),
                       SEQFLOW_SDC=str(FLOW / "sequencer.sdc"), SEQFLOW_SPEF=str(read_path(folder / "6_final.spef")),
                       SEQFLOW_REPORT=str(report))
        run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(FLOW / "sta.tcl")],
            work / f"{corner}.log", work, sta_env)
        slacks[corner] = worst_slacks(read(report))

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"seqflow: timed in {time.monotonic() - start:.0f} s, reports in {work}", file=sys.stderr)
    return 0


def read_path(path: Path) -> Path:
    if not path.is_file():
        raise ReportError(f"missing {path} (make the flow first)")
    return path


def main(argv: list[str]) -> int:
    try:
        if len(argv) > 1 and argv[1] == "flow":
            if len(argv) != 4:
                raise ReportError("usage: seqflow flow BLOCK FOLDER")
            run_flow(argv[2], Path(argv[3]).resolve())
            return 0
        if len(argv) > 1 and argv[1] == "pins":
            if len(argv) != 3:
                raise ReportError("usage: seqflow pins FILE")
            write_pins(Path(argv[2]).resolve())
            return 0
        if len(argv) > 1:
            work = Path(argv[1]).resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "seqflow"
        else:
            work = BUILT / "sequencer" / "timing"
        return judge(work)
    except ReportError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
