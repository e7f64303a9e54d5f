"""Draws bias.sch, array.sch and switches.sch; edit the sizes here, not in xschem."""
import sys
from pathlib import Path

OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).parent)

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NAMES = ["B0", "B1", "B2", "B3"] + [f"U{i}" for i in range(1, 16)]
WEIGHTS = [1, 2, 4, 8] + [16] * 15


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, x, y, s, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right=True):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def nmos(self, x, y, name, d, g, s, b, w, l, ng=1):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X}}")
        self.label(x + 20, y - 30, d)
        self.label(x - 20, y, g, right=False)
        self.label(x + 20, y + 30, s)
        self.label(x + 20, y, b)

    def pmos(self, x, y, name, d, g, s, b, w, l, ng=1):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X}}")
        self.label(x + 20, y - 30, s)
        self.label(x - 20, y, g, right=False)
        self.label(x + 20, y + 30, d)
        self.label(x + 20, y, b)

    def rppd(self, x, y, name, p, m, body, w, l):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
                          f"{{name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)

    def cmim(self, x, y, name, top, bottom, w, l):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def ports(self, x, y, nets):
        for i, net in enumerate(nets):
            self.lines.append(f"C {{iopin.sym}} {x} {y + 20 * i} 0 0 {{name=p{i + 1} lab={net}}}")

    def write(self, path):
        self.text(-400, -440, "written by xschem/draw_blocks.py", 0.2)
        with open(path, "w") as f:
            f.write(HEAD + "\n".join(self.lines) + "\n")


# unit and cascode sizes shared by bias and array
UNIT_W, UNIT_L = "1u", "40u"
CASC_W, CASC_L = "1u", "4u"

# bias
sh = Sheet()
sh.ports(-400, -300, ["VDDA", "VSS", "IREF", "VBN", "VBC"])
sh.text(-400, -400, "taffeta bias: wide-swing cascode reference for the unit array", 0.3)

sh.text(-100, -300, "reference: 32 units, each its own instance so each draws its own mismatch")
sh.nmos(0, -180, "MRC[0:31]", "IREF", "VBC", "REFTAIL[0:31]", "VSS", CASC_W, CASC_L)
sh.nmos(0, -80, "MRS[0:31]", "REFTAIL[0:31]", "VBN", "VSS", "VSS", UNIT_W, UNIT_L)
sh.text(60, -190, "same cascode as the array unit")
sh.text(60, -90, "same sink as the array unit")
sh.nmos(-120, -140, "MLINK", "IREF", "VDDA", "VBN", "VSS", "0.5u", "1u")
sh.text(-330, -120, "always-on link from the diode connection to VBN, carrying only gate current")
sh.text(-330, -100, "a poly resistor here stalled transients at clock edges (timestep too small on IREF)")

sh.text(300, -300, "cascode gate branch, 0.55 to 0.7 uA per leg")
sh.nmos(320, -80, "MMIRROR", "MIRROR", "VBN", "VSS", "VSS", "8u", UNIT_L)
sh.text(380, -90, "w 8u l 40u: 8 units nominal, about 0.6 uA because the wide device runs at a much higher VDS than the reference")
sh.pmos(320, -200, "MPDIODE", "MIRROR", "MIRROR", "VDDA", "VDDA", "2u", "10u")
sh.pmos(520, -200, "MPOUT", "VBC", "MIRROR", "VDDA", "VDDA", "2u", "10u")
sh.text(380, -240, "w 2u l 10u: 1:1, long for matching")
sh.nmos(520, -80, "MVBC", "VBC", "VBC", "VSS", "VSS", "1u", "18u")
sh.text(580, -90, "l 18u: sets the array unit VDS near VDSAT + 80 mV at all corners")

sh.text(300, 40, "decoupling, 1.35 pF each")
sh.cmim(320, 120, "CVBN", "VBN", "VSS", "30e-6", "30e-6")
sh.cmim(480, 120, "CVBC", "VBC", "VSS", "30e-6", "30e-6")
sh.write(f"{OUT}/bias.sch")

# array
sh = Sheet()
sh.ports(-400, -300, ["VSS", "VBN", "VBC"] + NAMES)
sh.text(-400, -400, "taffeta array: 255 cascoded unit sinks plus one dummy, placed as a 16 x 16 grid", 0.3)
lines = ",".join(n if w == 1 else f"{w}*{n}" for n, w in zip(NAMES, WEIGHTS))
sh.nmos(0, -180, "MC[0:254]", lines, "VBC", "TAIL[0:254]", "VSS", CASC_W, CASC_L)
sh.nmos(0, -80, "MS[0:254]", "TAIL[0:254]", "VBN", "VSS", "VSS", UNIT_W, UNIT_L)
sh.text(60, -200, "cascode w 1u l 4u: short for headroom, unit output resistance stays above 1 GOhm")
sh.text(60, -90, "sink w 1u l 40u: sigma(I)/I about 1.0 % at 50 nA")
sh.text(-100, 0, "instance k feeds element line k of the drain list (B0 gets 1 unit, B1 2, B2 4, B3 8, U1 to U15 16 each)")
sh.text(-100, 20, "every unit is its own instance, never m, so each draws its own mismatch")
sh.nmos(0, 120, "MCDUMMY", "VSS", "VSS", "VSS", "VSS", CASC_W, CASC_L)
sh.nmos(0, 220, "MSDUMMY", "VSS", "VSS", "VSS", "VSS", UNIT_W, UNIT_L)
sh.text(60, 160, "dummy unit fills the 256th grid site")
sh.write(f"{OUT}/array.sch")

# switches
# element: w, l
SWITCH_SIZES = {"B0": ("0.3u", "85u"), "B1": ("0.3u", "80u"), "B2": ("0.45u", "50u"), "B3": ("0.6u", "40u")}
SWITCH_SIZES.update({name: ("0.9u", "40u") for name in NAMES[4:]})

sh = Sheet()
gp = [f"GP{i}" for i in range(19)]
gn = [f"GN{i}" for i in range(19)]
sh.ports(-400, -300, ["VSS", "OUTP", "OUTN"] + NAMES + gp + gn)
sh.text(-400, -400, "taffeta switches: one NMOS pair per element", 0.3)
sh.text(-100, -320, "U w 0.9u l 40u: high overdrive lifts VGS - VDSAT, ON switch VDS - vdss +34 mV at fast, +61 at tt, +68 at slow")
sh.text(-100, -300, "a longer l or narrower w drops the slow corner element line below the 50 mV cascode margin (now +65 mV)")
sh.text(-100, -280, "binary bits never go below 0.3u, because narrow devices lose VT and the B0 switch at 0.15u sat at -90 mV at fast")
sh.text(-100, -260, "B0 0.3u/85u, B1 0.3u/80u, B2 0.45u/50u, B3 0.6u/40u: gate area held near 25 um2 per bit")
sh.text(-100, -240, "gate tunnelling current moves with VDS, so a larger gate takes the B0 and B1 output resistance below 1 GOhm at fast")
for i, name in enumerate(NAMES):
    width, length = SWITCH_SIZES[name]
    x = 160 * i
    sh.nmos(x, -160, f"MP{i}", "OUTP", f"GP{i}", name, "VSS", width, length)
    sh.nmos(x, -40, f"MN{i}", "OUTN", f"GN{i}", name, "VSS", width, length)
sh.write(f"{OUT}/switches.sch")
