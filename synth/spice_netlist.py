#!/usr/bin/env python3
"""Yosys cell stubs with supply pins, and the final subcircuit from write_spice output."""

import argparse
import re
import sys


def read_cells(path):
    """Port lists and device counts of every .subckt in a cell netlist."""
    cells = {}
    devices = {}
    current = None
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = words[2:]
                devices[current] = 0
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] in "xm":
                devices[current] += 1
    return cells, devices


def write_stubs(cells, path):
    with open(path, "w") as out:
        out.write("// Generated from the kit cell netlist, ports in SPICE order\n")
        for name, ports in cells.items():
            out.write(f"(* blackbox *)\nmodule {name} ({', '.join(ports)});\n")
            for port in ports:
                out.write(f"  inout {port};\n")
            out.write("endmodule\n\n")


def wrap(cells, devices, raw_path, out_path, top, ports, supply, ground):
    port_set = set(ports)

    # Yosys writes bus bits as NAME.INDEX
    def net_name(word):
        bus = re.fullmatch(r"(.+)\.(\d+)", word)
        if bus and bus.group(1) + bus.group(2) in port_set:
            return bus.group(1) + bus.group(2)
        return word

    instances = []
    used = {}
    with open(raw_path) as raw:
        for line in raw:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if not words[0].upper().startswith("X"):
                sys.exit(f"unexpected line in {raw_path}: {line.strip()}")
            cell = words[-1]
            if cell not in cells:
                sys.exit(f"{cell} is not a kit cell")
            pins = cells[cell]
            nets = [net_name(word) for word in words[1:-1]]
            if len(nets) != len(pins):
                sys.exit(f"{words[0]}: {len(nets)} nets for {len(pins)} pins of {cell}")

            # Supply pins are left unconnected by Yosys
            nets[pins.index("VDD")] = supply
            nets[pins.index("VSS")] = ground
            instances.append(f"{words[0]} {' '.join(nets)} {cell}")
            used[cell] = used.get(cell, 0) + 1

    seen = {net for line in instances for net in line.split()[1:-1]}
    missing = [port for port in ports if port not in seen]
    if missing:
        sys.exit(f"ports not connected to any cell: {' '.join(missing)}")

    transistors = sum(devices[cell] * count for cell, count in used.items())
    with open(out_path, "w") as out:
        out.write(f"* {top} synthesised to sg13g2 standard cells, "
                  f"{len(instances)} cells, {transistors} transistors\n")
        out.write(f".subckt {top} {' '.join(ports)}\n")
        out.write("\n".join(instances) + "\n")
        out.write(f".ends {top}\n")
    print(f"{top}: {len(instances)} cells, {transistors} transistors")
    for cell in sorted(used):
        print(f"  {cell:24s} {used[cell]:4d}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    stubs = commands.add_parser("stubs")
    stubs.add_argument("cells")
    stubs.add_argument("output")

    subckt = commands.add_parser("wrap")
    subckt.add_argument("cells")
    subckt.add_argument("raw")
    subckt.add_argument("output")
    subckt.add_argument("--top", required=True)
    subckt.add_argument("--ports", required=True, help="subcircuit ports, supplies first")
    args = parser.parse_args()

    cells, devices = read_cells(args.cells)
    if args.command == "stubs":
        write_stubs(cells, args.output)
    else:
        ports = args.ports.split()
        wrap(cells, devices, args.raw, args.output, args.top, ports, ports[0], ports[1])


if __name__ == "__main__":
    main()
