"""Block simulations of the model bench, and the model against the ramp for the agree bench."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from taffeta.benches import ramp_order
from taffeta.figures import check_solver, ramp_transfer, ramp_window
from taffeta.measure import ELEMENTS, MeasureError, linearity, pick, read_lines, read_named, window_mean
from taffeta.model import (
    Converter, Side, elements_on, linear_gradient_inl, positions, quadratic_gradient_inl, read_placement,
    sfdr_dbc, static_figures, transfer,
)
from taffeta.operating import read_subcircuits, report, signoff_paths, simulate

RAMP_DECK = Path("benches/ramp.sp")
PLACEMENT = Path("layout/placement.txt")

# Each output is held VDDA - HOLD_DROPS[i] for the currents and loads. The drops span the output's
# swing, and V0 of the model is their middle.
HOLD_DROPS = (0.0, 0.26)

# The hold resistors drop some tens of uV, so a point further than this from its hold level is
# refused. Element currents at one hold level agree to some ppm in a converged sweep.
HOLD_MATCH = 1e-3
SWEEP_AGREEMENT = 1e-3

NOISE_CODES = {"00": 0x00, "80": 0x80, "ff": 0xFF}
NOISE_BAND = (1.0, 500e3)
IREF = 1.6e-6

# gradients for the placement's INL: 1 % edge to edge, and 1 % centre to corner
LINEAR_GRADIENT = 0.01
QUADRATIC_GRADIENT = 0.01

# An open tie is 100 TOhm, far above any gate's leakage.
TIE_ON = 1.0
TIE_OFF = 1e14


# block deck

def nets(prefix):
    return [f"{prefix}_{element.lower()}" for element in ELEMENTS]


def instances():
    """The analog core's blocks, in the core's order. The kit draws each device's mismatch as the
    netlist is expanded, so this deck draws the same values as one that places the core first."""
    gates = [f"gp{index}" for index in range(len(ELEMENTS))] + [f"gn{index}" for index in range(len(ELEMENTS))]
    return (f"xbias vdda 0 iref vbn vbc vswh vdda pd bias\n"
            f"xarray 0 vbn vbc {' '.join(nets('array'))} array\n"
            f"xswitches 0 outp outn {' '.join(nets('line'))} {' '.join(gates)} switches\n"
            f"xrload vdda 0 load_p load_n vswh rload\n")


def gate_alters(code):
    """Alter lines that tie each element's switch gates for a code: the side it steers to goes to
    VSWH and the other side to VSS, the levels the latch-drivers give."""
    text = ""
    for index, on in enumerate(elements_on(code)):
        high, low = (f"gp{index}", f"gn{index}") if on else (f"gn{index}", f"gp{index}")
        text += (f"alter r{high}_vswh {TIE_ON}\nalter r{high}_vss {TIE_OFF}\n"
                 f"alter r{low}_vswh {TIE_OFF}\nalter r{low}_vss {TIE_ON}\n")
    return text


def sensed():
    return (["v(vdda)", "v(outp)", "v(outn)"] + [f"i(v{line})" for line in nets("line")]
            + ["i(vload_p)", "i(vload_n)"])


def block_deck(header, netlist):
    text = (f"* taffeta model: element currents, loads and output noise of the analog blocks\n"
            f".include {header}\n.include {netlist}\n\n"
            "Vdda vdda 0 {vdd}\n"
            f"* the reference as in the benches; its AC value only names the noise input\n"
            f"Iref vdda iref {IREF:g} ac 1\nRiref vdda iref 1G\n\n"
            + instances() + "* powered up\nRpd pd 0 1k\n\n* element lines and loads sensed\n")
    text += "".join(f"V{line} {line} {array} 0\n" for line, array in zip(nets("line"), nets("array")))
    text += "Vload_p load_p outp 0\nVload_n load_n outn 0\n"

    text += "\n* outputs held below VDDA, opened for the noise runs\n"
    for side in "pn":
        text += f"Vdrop_{side} vdda held_{side} 0\nRhold_{side} held_{side} out{side} {TIE_ON}\n"

    text += "\n* switch gates tied to VSWH or VSS, every element on OUTP to start\n"
    for index in range(len(ELEMENTS)):
        text += (f"Rgp{index}_vswh gp{index} vswh {TIE_ON}\nRgp{index}_vss gp{index} 0 {TIE_OFF}\n"
                 f"Rgn{index}_vswh gn{index} vswh {TIE_OFF}\nRgn{index}_vss gn{index} 0 {TIE_ON}\n")

    low, high = HOLD_DROPS
    sweep = f"dc vdrop_p {low} {high} {high - low} vdrop_n {low} {high} {high - low}"
    start, stop = NOISE_BAND
    # ngspice solves the first point of each outer step afresh. When Newton, gmin and source
    # stepping all fail there, it takes the point from a transient, 10 us long by default, which
    # ends before VBC and VSWH have settled. A 1 ms transient in 10 us steps settles them.
    text += ("\n.control\nset wr_vecnames\nset wr_singlescale\noptran 1 1 1 10u 1m 0\n"
             f"{sweep}\nwrdata blocks_ff.txt {' '.join(sensed())}\n"
             f"{gate_alters(0x00)}{sweep}\nwrdata blocks_00.txt {' '.join(sensed())}\n"
             f"alter rhold_p {TIE_OFF}\nalter rhold_n {TIE_OFF}\n")
    # .noise gives the output noise of the linearised circuit at the code's operating point; the
    # transient has no device noise in ngspice, and it has no periodic noise analysis
    for name, code in NOISE_CODES.items():
        text += (f"{gate_alters(code)}noise v(outn,outp) iref dec 20 {start:g} {stop:g}\n"
                 f"print onoise_total > noise_{name}.txt\n")
    return text + ".endc\n.end\n"


# reading the block runs

def fit_line(x, y):
    """Slope and intercept of a straight line through the points, least squares."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("a line needs two or more distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def check_sweep(path, vectors, side):
    """Every element line must sink the same current at the points that hold its output at one
    level. A point that settled elsewhere would otherwise pass for a low output resistance."""
    drops = pick(vectors, "v(vdda)") - pick(vectors, f"v(out{side})")
    levels = np.array(HOLD_DROPS)
    nearest = np.argmin(np.abs(drops[:, None] - levels), axis=1)
    if not np.all(np.abs(drops - levels[nearest]) <= HOLD_MATCH):
        raise MeasureError(f"{path}: out{side} is not held at the sweep's levels")
    lines = [name for name in vectors if name.startswith("i(vline_")]
    if not lines:
        raise MeasureError(f"{path}: no element lines")
    for level in range(len(levels)):
        points = nearest == level
        if points.sum() < 2:
            raise MeasureError(f"{path}: out{side} is held at VDDA - {levels[level]:g} V at fewer than two points")
        for name in lines:
            currents = vectors[name][points]
            spread = float(np.ptp(currents)) / abs(float(np.mean(currents)))
            if not spread <= SWEEP_AGREEMENT:
                raise MeasureError(f"{path}: {name} differs by {100 * spread:.2g} % "
                                   f"at out{side} = VDDA - {levels[level]:g} V")


def read_side(path, side, v0):
    """Element currents and load of one output, from the sweep with every element steered to it."""
    vectors = read_named(path)
    check_sweep(path, vectors, side)
    volts = pick(vectors, f"v(out{side})")
    currents, resistances = [], []
    for line in nets("line"):
        slope, intercept = fit_line(volts, pick(vectors, f"i(v{line})"))
        current = intercept + slope * v0
        if current <= 0:
            raise MeasureError(f"{path}: {line} sinks no current")
        currents.append(current)
        resistances.append(1 / slope if slope > 0 else math.inf)
    slope, _ = fit_line(pick(vectors, f"i(vload_{side})"), volts)
    if slope >= 0:
        raise MeasureError(f"{path}: the load on out{side} does not drop with its current")
    return Side(current=np.array(currents), resistance=np.array(resistances), load=-slope)


def read_noise(path):
    """onoise_total from the line that the deck printed, in V rms."""
    found = [line for _, line in read_lines(path) if line.split()[0] == "onoise_total"]
    if len(found) != 1:
        raise MeasureError(f"{path}: onoise_total printed {len(found)} times")
    words = found[0].split()
    try:
        value = float(words[2]) if len(words) == 3 and words[1] == "=" else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: not a noise figure: {found[0].strip()}")
    return value


def read_blocks(folder):
    vectors = read_named(folder / "blocks_ff.txt")
    vdda = float(np.mean(pick(vectors, "v(vdda)")))
    v0 = vdda - sum(HOLD_DROPS) / 2
    converter = Converter(vdda=vdda, v0=v0, p=read_side(folder / "blocks_ff.txt", "p", v0),
                          n=read_side(folder / "blocks_00.txt", "n", v0))
    converter.noise = {name: read_noise(folder / f"noise_{name}.txt") for name in NOISE_CODES}
    return converter


def simulate_blocks(folder, header, netlist):
    deck = folder / "blocks.sp"
    deck.write_text(block_deck(header, netlist))
    simulate(deck)
    return read_blocks(folder)


# figures

def model_figures(converter, seed, placement=PLACEMENT):
    static = static_figures(transfer(converter))
    lsb = static["lsb"]
    figures = {"dnl_lsb": abs(static["dnl"]), "dnl_signed_lsb": static["dnl"], "dnl_code": static["dnl_code"],
               "inl_lsb": abs(static["inl"]), "inl_signed_lsb": static["inl"], "inl_code": static["inl_code"],
               "lsb_mv": lsb * 1e3, "sfdr_dbc": sfdr_dbc(converter, seed)}
    for name in NOISE_CODES:
        figures[f"noise_{name}_lsb"] = converter.noise[name] / abs(lsb)
    cells = positions(read_placement(placement))
    figures["inl_linear_gradient_lsb"] = linear_gradient_inl(cells, LINEAR_GRADIENT)
    figures["inl_quadratic_gradient_lsb"] = quadratic_gradient_inl(cells, QUADRATIC_GRADIENT)
    return figures


# the ramp's run with element probes

def analog_instance(deck_text):
    found = re.findall(r"^(x\S+)\s.*\sanalog\s*$", deck_text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the ramp deck instantiates the analog core {len(found)} times")
    return found[0].lower()


def cascodes(subcircuits):
    """The cascode devices under each element line of the array, found by their connections."""
    if "array" not in subcircuits:
        raise MeasureError("the netlist has no subcircuit array")
    found = {element: [] for element in ELEMENTS}
    for words in subcircuits["array"]:
        instance, first, gate, second = words[:4]
        for element in ELEMENTS:
            if gate == "vbc" and element.lower() in (first, second):
                found[element].append(instance)
    empty = [element for element, devices in found.items() if not devices]
    if empty:
        raise MeasureError(f"no cascodes under {' '.join(empty)}")
    return found


def probe_name(element):
    return f"probe_{element.lower()}"


def ramp_deck(root, header, netlist):
    """The ramp bench's deck as it stands, with the cascode currents of every element summed."""
    body = (root / RAMP_DECK).read_text().replace("$ROOT", str(root))
    core = analog_instance(body)
    devices = cascodes(read_subcircuits(netlist))
    if body.count(".control") != 1 or body.count(".endc") != 1:
        raise MeasureError(f"{RAMP_DECK} needs exactly one control block")
    saves, sums = "", ""
    for element, names in devices.items():
        currents = [f"@n.{core}.xarray.{name}.nsg13_lv_nmos[ids]" for name in names]
        saves += f"save {' '.join(currents)}\n"
        sums += f"let {probe_name(element)} = {' + '.join(currents)}\n"
    probes = " ".join(probe_name(element) for element in ELEMENTS)
    body = body.split("\n", 1)[1].replace(".control\n", ".control\n" + saves, 1)
    body = body.replace(".endc", f"{sums}set wr_vecnames\nset wr_singlescale\n"
                        f"wrdata ramp_probe.txt v(outp) {probes}\n.endc", 1)
    return f"* taffeta ramp with element probes, written by taffeta/blocks.py\n.include {header}\n.include {netlist}\n" + body


def probe_errors(folder, converter):
    """Each element's current in the ramp's run against the block simulations, in LSB, at the end of
    the hold of code 0xFF, where every element sinks from OUTP."""
    vectors = read_named(folder / "ramp_probe.txt")
    time = vectors["scale"]
    window = ramp_window(ramp_order().index(0xFF))
    v_p = window_mean(time, pick(vectors, "v(outp)"), *window)
    errors = {}
    for index, element in enumerate(ELEMENTS):
        ramp = window_mean(time, pick(vectors, probe_name(element)), *window)
        block = converter.p.current[index] + (v_p - converter.v0) / converter.p.resistance[index]
        errors[element] = (ramp - block) / converter.lsb_current
    return errors


def agree_figures(folder, converter):
    model = static_figures(transfer(converter))["inl_all"]
    _, transistors, _ = linearity(range(256), ramp_transfer(folder))
    errors = probe_errors(folder, converter)
    return {"inl_err_lsb": max(abs(model[code] - transistors[code]) for code in range(256)),
            "inl_model_lsb": max(abs(value) for value in model.values()),
            "inl_ramp_lsb": max(abs(value) for value in transistors.values()),
            "probe_err_lsb": max(abs(value) for value in errors.values())}


# benches

def seed():
    """The run's mismatch seed, which also seeds the noise; a run without mismatch has it empty."""
    text = os.environ.get("SIGNOFF_SEED", "")
    if text == "":
        return 0
    try:
        return int(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_SEED is not a whole number: {text}") from None


def main(argv):
    if argv not in (["model"], ["agree"]):
        print("usage: python3 -m taffeta.blocks {model,agree}", file=sys.stderr)
        return 2
    def compute():
        folder, header, netlist = signoff_paths()
        converter = simulate_blocks(folder, header, netlist)
        if argv == ["model"]:
            return model_figures(converter, seed())
        deck = folder / "ramp_run.sp"
        deck.write_text(ramp_deck(Path.cwd(), header, netlist))
        simulate(deck)
        check_solver(deck.with_suffix(".log"))
        return agree_figures(folder, converter)

    return report("blocks", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
