#!/usr/bin/env python3
"""Draws latchdrv.sch; every device terminal ends on a short stub with a net label. Edit sizes here."""
import sys
from pathlib import Path

# name, type, drain, gate, source, w, l, x, y
DEVICES = [
    ("MCKP", "p", "clkb", "CLKL", "VDDD", "0.6u", "0.13u", 0, -200),
    ("MCKN", "n", "clkb", "CLKL", "VSS", "0.3u", "0.13u", 0, 0),
    ("MTP", "p", "lat", "CLKL", "D", "0.3u", "0.13u", 300, -200),
    ("MTN", "n", "lat", "clkb", "D", "0.3u", "0.13u", 300, 0),
    ("MFP", "p", "latb", "lat", "VDDD", "0.6u", "0.13u", 600, -200),
    ("MFN", "n", "latb", "lat", "VSS", "0.3u", "0.13u", 600, 0),
    ("MKP1", "p", "keepp", "latb", "VDDD", "0.15u", "0.13u", 900, -300),
    ("MKP2", "p", "lat", "clkb", "keepp", "0.15u", "0.13u", 900, -150),
    ("MKN2", "n", "lat", "CLKL", "keepn", "0.15u", "0.13u", 900, 0),
    ("MKN1", "n", "keepn", "latb", "VSS", "0.15u", "0.13u", 900, 150),
    ("MPA", "p", "GP", "latb", "VDDD", "1u", "0.13u", 1200, -300),
    ("MPB", "p", "GP", "GN", "VDDD", "0.5u", "0.13u", 1500, -300),
    ("MNA", "n", "GP", "latb", "stackp", "1u", "0.13u", 1200, 0),
    ("MNB", "n", "stackp", "GN", "VSS", "1u", "0.13u", 1200, 150),
    ("MQA", "p", "GN", "lat", "VDDD", "1u", "0.13u", 1800, -300),
    ("MQB", "p", "GN", "GP", "VDDD", "0.5u", "0.13u", 2100, -300),
    ("MRA", "n", "GN", "lat", "stackn", "1u", "0.13u", 1800, 0),
    ("MRB", "n", "stackn", "GP", "VSS", "1u", "0.13u", 1800, 150),
]

# sizing notes under their groups
NOTES = [
    (-80, 90, ["Clock inverter 0.3/0.6u drives", "only two small gates"]),
    (220, 90, ["Pass gate 0.3u. The decoder cell charges", "the latch node in well under 100 ps",
               "and CLKL sees little load"]),
    (520, 90, ["Latch inverter 0.3/0.6u drives the", "keeper and both driver gates"]),
    (820, 240, ["Keeper at minimum width. It holds the", "node while CLKL is high and gives way",
                "in the short pass-gate overlap"]),
    (1120, 240, ["Cross-coupled NAND pair. An output can", "only fall once the other is up,",
                 "so GP and GN cross high"]),
    (1120, 330, ["Pull-up from the latch node 1u gives", "a 0.25 ns rise into 50 fF, slow enough",
                 "that the other side starts falling first"]),
    (1120, 420, ["Stack 2 x 1u. The fall starts once the", "other output passes Vtn, and this width puts",
                 "the crossing at 0.80 to 0.85 VDDD"]),
    (1470, 420, ["Cross pull-up 0.5u only holds the", "output high, kept small to let go early"]),
]

PINS = [("iopin", "VDDD"), ("iopin", "VSS"), ("ipin", "CLKL"), ("ipin", "D"),
        ("opin", "GP"), ("opin", "GN")]


def label(lines, x, y, net, rot):
    lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{len(lines)} sig_type=std_logic lab={net}}}")


def main(path):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {written by xschem/draw_latchdrv.py} -300 -440 0 0 0.2 0.2 {}"]
    for x, y, text in NOTES:
        body = "\n".join(text)
        out.append(f"T {{{body}}} {x} {y} 0 0 0.2 0.2 {{}}")
    for i, (kind, net) in enumerate(PINS):
        out.append(f"C {{{kind}.sym}} {-300 if kind != 'opin' else -200} {-300 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}")
    for name, typ, drain, gate, source, w, l, x, y in DEVICES:
        body = "VSS" if typ == "n" else "VDDD"
        top, bottom = (drain, source) if typ == "n" else (source, drain)
        out.append(f"N {x + 20} {y - 30} {x + 20} {y - 50} {{lab={top}}}")
        out.append(f"N {x + 20} {y + 30} {x + 20} {y + 50} {{lab={bottom}}}")
        out.append(f"N {x - 20} {y} {x - 40} {y} {{lab={gate}}}")
        out.append(f"N {x + 20} {y} {x + 40} {y} {{lab={body}}}")
        label(out, x + 20, y - 50, top, 1)
        label(out, x + 20, y + 50, bottom, 3)
        label(out, x - 40, y, gate, 0)
        label(out, x + 40, y, body, 2)
        model = f"sg13_lv_{'nmos' if typ == 'n' else 'pmos'}"
        out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).parent / "latchdrv.sch"))
