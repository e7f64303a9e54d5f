"""Headroom of every conducting switch, cascode and unit sink, from the netlist that is simulated.

Extracted netlists number their devices afresh, so the devices are found by their connections in the
array and switches subcircuits of $SIGNOFF_NETLIST, and the operating-point deck is written around them.
Run by the sign-off as a command bench: `python3 -m taffeta.operating`.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from taffeta.measure import ELEMENTS, MeasureError, pick, read_named

DECK = Path("benches/op.sp")
CORE = "xdut.xanalog"
PSP = "nsg13_lv_nmos"
LINES = {element.lower() for element in ELEMENTS}


# netlist

def read_subcircuits(path):
    """Device lines of every .subckt in a SPICE file, as {name: [words of each instance]}, lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    statements = []
    for line in path.read_text().lower().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)

    subcircuits, current = {}, None
    for statement in statements:
        words = statement.split()
        if words[0] == ".subckt":
            current = subcircuits.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xm":
            current.append([word for word in words if "=" not in word])
    return subcircuits


def steering_devices(subcircuits):
    """The devices whose headroom counts, as {kind: [(path, when)]}.

    A cascode connects an element line to a unit tail, and the unit sink under it connects that tail
    to VSS; the dummy's pair sits on VSS and is left out. A switch conducts at 0xFF when it connects to
    OUTP and at 0x00 when it connects to OUTN. `when` is "always", "full" or "zero".
    """
    for name in ("array", "switches"):
        if name not in subcircuits:
            raise MeasureError(f"the netlist has no subcircuit {name}")
    devices = {"switch": [], "cascode": [], "unit": []}

    # An extractor may list a device's drain and source either way round, so both orders are taken.
    tails = set()
    for words in subcircuits["array"]:
        instance, first, gate, second = words[:4]
        if gate == "vbc" and (first in LINES or second in LINES):
            devices["cascode"].append((f"{CORE}.xarray.{instance}", "always"))
            tails.add(second if first in LINES else first)
    for words in subcircuits["array"]:
        instance, first, gate, second = words[:4]
        if gate == "vbn" and (first in tails or second in tails):
            devices["unit"].append((f"{CORE}.xarray.{instance}", "always"))

    for words in subcircuits["switches"]:
        instance, first, gate, second = words[:4]
        output = {first, second} & {"outp", "outn"}
        if output:
            devices["switch"].append((f"{CORE}.xswitches.{instance}", "full" if output == {"outp"} else "zero"))

    expected = {"cascode": 255, "unit": 255, "switch": 2 * len(ELEMENTS)}
    for kind, count in expected.items():
        if len(devices[kind]) != count:
            raise MeasureError(f"found {len(devices[kind])} {kind} devices, expected {count}")
    return devices


def parameter(path, name):
    return f"@n.{path}.{PSP}[{name}]"


def saves(devices):
    return "".join(f".save {parameter(path, 'vds')} {parameter(path, 'vdss')}\n"
                   for group in devices.values() for path, _ in group)


# figures

def margins(vectors, devices):
    """Smallest VDS - VDSAT of each kind, in mV, over the points of the 0x00/0xFF sweep where it conducts."""
    sweep = np.rint(vectors["scale"])
    if sorted(sweep.tolist()) != [0.0, 1.0]:
        raise MeasureError("the operating points must be exactly 0x00 and 0xFF")
    figures = {}
    for kind, group in devices.items():
        values = []
        for path, when in group:
            margin = pick(vectors, parameter(path, "vds")) - pick(vectors, parameter(path, "vdss"))
            for point, code in enumerate(sweep):
                if when == "always" or (when == "full") == (code == 1):
                    values.append(margin[point])
        if not values:
            raise MeasureError(f"no {kind} device conducts in the sweep")
        figures[f"{kind}_margin_mv"] = min(values) * 1e3
    figures["margin_mv"] = min(figures.values())
    return figures


# bench

def run(root, folder, header, netlist):
    devices = steering_devices(read_subcircuits(netlist))
    body = (root / DECK).read_text().replace("$ROOT", str(root))
    deck = folder / "op_run.sp"
    deck.write_text(f"* taffeta op, written by taffeta/operating.py\n.include {header}\n.include {netlist}\n"
                    + body.split("\n", 1)[1].replace(".control", saves(devices) + ".control", 1))
    simulate(deck)
    return margins(read_named(folder / "op.txt"), devices)


def simulate(deck):
    """Run one deck in its own folder, its log beside it."""
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise MeasureError(f"ngspice stopped with status {status.returncode} ({log_path.name})")


def signoff_paths():
    """Run folder, header and netlist that the sign-off hands a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None


def report(label, compute):
    """Print a command bench's figures as `name = value`, or its error with a non-zero status."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return report("operating", lambda: run(Path.cwd(), *signoff_paths()))


if __name__ == "__main__":
    sys.exit(main())
