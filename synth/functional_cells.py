#!/usr/bin/env python3
"""Functional copy of the kit's cell Verilog for Icarus, as the walk's d_cosim runs it."""

import re
import sys


def functional(text):
    """The cell library without its specify blocks, each delayed_NAME driven from NAME.

    Icarus rejects the kit's specify blocks, and the flops read their inputs as the delayed_NAME
    nets that $setuphold drives there, so without the blocks every flop output would stay X.
    """
    text, blocks = re.subn(r"^[ \t]*specify\b.*?^[ \t]*endspecify[ \t]*\n", "", text, flags=re.S | re.M)
    if blocks == 0:
        raise ValueError("no specify block found: is this the kit's cell Verilog?")

    def drive(match):
        names = [name.strip() for name in match.group(2).split(",")]
        assigns = "".join(f"\tassign {name} = {name[len('delayed_'):]};\n" for name in names)
        return match.group(0) + assigns

    text, wires = re.subn(r"^([ \t]*)wire[ \t]+(delayed_\w+(?:[ \t]*,[ \t]*delayed_\w+)*)[ \t]*;[ \t]*\n",
                          drive, text, flags=re.M)
    if wires == 0:
        raise ValueError("no delayed_ wires found: the flops would stay unknown")
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: functional_cells.py KIT_CELLS.v OUT.v", file=sys.stderr)
        return 2
    with open(argv[1]) as source:
        text = source.read()
    try:
        text = functional(text)
    except ValueError as error:
        print(f"functional_cells: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as out:
        out.write("// Generated from the kit's cell Verilog: specify blocks removed, delayed inputs assigned\n")
        out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
