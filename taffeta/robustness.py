"""How each bench's run ended at each point of a sweep, read from the run folders.

Run as `python3 -m taffeta.robustness SPEC_FOLDER BENCHES POINTS`, with the benches and points
comma-separated; SPEC_FOLDER holds BENCH/POINT/run.log. Exits 1 unless every run ended normally.
"""

import re
import sys
from pathlib import Path

STOP_TIME = re.compile(r"Timestep too small;\s*(?:time\s*=\s*([-+0-9.eE]+)|initial timepoint)", re.I)
STOP_NODE = re.compile(r'trouble with node "([^"]+)"')
ABORTED = re.compile(r"simulation\(s\) aborted|could not be simulated|Transient op failed", re.I)
DATA_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


def run_state(log):
    """('ended', '') or ('stopped' | 'failed' | 'missing', detail) for one run's ngspice log."""
    log = Path(log)
    if not log.is_file():
        return "missing", f"no {log}"
    text = log.read_text(errors="replace")
    stop = STOP_TIME.search(text)
    if stop:
        node = STOP_NODE.search(text[stop.start():])
        when = f"at {float(stop.group(1)) * 1e6:.4f} us" if stop.group(1) else "at the initial time point"
        return "stopped", when + (f", node {node.group(1)}" if node else "")
    if ABORTED.search(text):
        return "failed", ABORTED.search(text).group(0)
    rows = [int(count) for count in DATA_ROWS.findall(text)]
    if not rows or min(rows) == 0:
        return "failed", "the log shows no finished analysis"
    return "ended", ""


def summary(folder, benches, points):
    """Lines of the table and the number of runs that did not end normally."""
    width = max(len(bench) for bench in benches)
    lines, bad, counts = [], 0, {}
    for bench in benches:
        for point in points:
            state, detail = run_state(Path(folder) / bench / point / "run.log")
            counts[state] = counts.get(state, 0) + 1
            bad += state != "ended"
            lines.append(f"{bench:<{width}}  {point:<4} {state}" + (f" ({detail})" if detail else ""))
    lines.append(", ".join(f"{state} {count}" for state, count in sorted(counts.items())))
    return lines, bad


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m taffeta.robustness SPEC_FOLDER BENCH,... POINT,...", file=sys.stderr)
        return 2
    benches = [name for name in argv[1].split(",") if name]
    points = [name for name in argv[2].split(",") if name]
    if not benches or not points:
        print("robustness: no benches or no points", file=sys.stderr)
        return 2
    lines, bad = summary(argv[0], benches, points)
    print("\n".join(lines))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
