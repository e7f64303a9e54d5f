"""Stimuli of the benches.

The decks include the stimulus files that `python3 -m taffeta.benches DIR`
writes, and taffeta.figures reads back the same timing from here, so a code
sequence is defined once.
"""

import sys
from pathlib import Path

from taffeta.measure import ELEMENTS

EDGE = 2e-9          # input rise and fall
CODE_PERIOD = 1e-6   # 1 MS/s
AVERAGE = 100e-9     # end of each code averaged by the codes bench
BAND = 1e-3          # 0.5 LSB of the differential output
LSB_NOMINAL = 50e-9

# ramp bench: a slow transient through the latch-drivers that holds each code RAMP_HOLD, in an order
# that changes one element at a time; the end of each hold is read
RAMP_HOLD = 1e-6
RAMP_READ = 50e-9    # window averaged at the end of each hold

# codes bench: every major carry, the binary carries and both ends
CODES = sorted({0, 1, 2, 3, 4, 7, 8, 255} | {16 * k - 1 for k in range(1, 16)} | {16 * k for k in range(1, 16)})

# step bench: settle 0x7F to 0x80, the same step with D moving on CLK's rising edge, and a step
# with D moving just after that edge, which the register must not take until the next edge
STEP_CODES = [0x7F, 0x7F, 0x7F, 0x80, 0x80, 0x7F, 0x7F, 0x7F]
STEP_INDEX = 3
RACE_CODE = 0x80
RACE_AT = 8.5 * CODE_PERIOD
HOLD_AT = 12.5 * CODE_PERIOD + 0.3e-9
STEP_END = 14 * CODE_PERIOD

# walk bench: the tester runs the clock at 8 MHz and raises TEST after reset
WALK_CLOCK = 125e-9
WALK_RESET = 0.3e-6
WALK_TEST = 0.6e-6
WALK_HOLD = 4
WALK_END = WALK_TEST + (20 * WALK_HOLD + 8) * WALK_CLOCK


# refstep bench: IREF steps up 10 % with a 10 ns edge; the loop settles over tens of us
IREF = 1.6e-6
REF_STEP = 0.10
REF_EDGE = 10e-9
REF_STEP_AT = 5e-6
REF_END = 45e-6
REF_BAND = 0.01      # settling band, a fraction of the step


# devices probed in the core (instance names as xschem writes them)
UNITS = 256
PSP = "nsg13_lv_nmos"


def device(path, name, parameter):
    return f"@n.{path}.{name}.{PSP}[{parameter}]"


OP_ANALOG = "xdut.xanalog"


def op_devices():
    """(kind, side, path, leaf) of every switch, cascode and unit sink that the op bench probes.

    A switch has side "P" or "N", and it counts only at the point where it conducts (P at 0xFF,
    N at 0x00); cascodes and units have side None. The benches and figures take the names from
    here alone, so a netlist with other device names needs a change here only.
    """
    devices = []
    for index in range(len(ELEMENTS)):
        devices.append(("switch", "P", f"{OP_ANALOG}.xswitches", f"xmp{index}"))
        devices.append(("switch", "N", f"{OP_ANALOG}.xswitches", f"xmn{index}"))
    for unit in range(UNITS - 1):
        devices.append(("cascode", None, f"{OP_ANALOG}.xarray", f"xmc_{unit}_"))
        devices.append(("unit", None, f"{OP_ANALOG}.xarray", f"xms_{unit}_"))
    return devices


def op_saves():
    """.save lines for VDS and VDSAT of every probed device of the core under test."""
    lines = [f".save {device(path, leaf, 'vds')} {device(path, leaf, 'vdss')}"
             for kind, side, path, leaf in op_devices()]
    return "\n".join(lines) + "\n"


WALK_CORE = "xdut.xconverter.xcore"
WALK_SWITCHES = WALK_CORE + ".xanalog.xswitches"


def walk_saves():
    core = WALK_CORE
    names = ["xdut.tsel", "xdut.onehot"] + [f"xdut.t{bit}" for bit in range(8)]
    names += [f"{core}.gp{index}" for index in range(len(ELEMENTS))]
    names += [f"{core}.gn{index}" for index in range(len(ELEMENTS))]
    lines = [".save vforce#branch " + " ".join(f"v({name})" for name in names)]
    for index in range(len(ELEMENTS)):
        lines.append(f".save {device(WALK_SWITCHES, f'xmp{index}', 'ids')} "
                     f"{device(WALK_SWITCHES, f'xmn{index}', 'ids')}")
    return "\n".join(lines) + "\n"


# stimulus files

def pwl(name, node, points):
    pairs = " ".join(f"{time:.6g} {value}" for time, value in points)
    return f"{name} {node} 0 PWL({pairs})\n"


def bit_points(levels, times, vddd):
    """PWL points of one input that takes levels[i] from times[i] on, with EDGE-long ramps."""
    points = [(0.0, f"{{{vddd}*{levels[0]}}}")]
    for level, previous, time in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points.append((time - EDGE / 2, f"{{{vddd}*{previous}}}"))
            points.append((time + EDGE / 2, f"{{{vddd}*{level}}}"))
    return points


def code_sources(codes, times):
    """D0..D7 sources (nodes d0_drive..d7_drive) that present codes[i] from times[i]."""
    text = ""
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        text += pwl(f"VD{bit}", f"d{bit}_drive", bit_points(levels, times, "vddd"))
    return text


def clock_source(period):
    """CLK (node clk_drive) low for the first half period, rising at period/2 + n period."""
    return (f"VCLK clk_drive 0 PULSE(0 {{vddd}} {period / 2 - EDGE / 2:.6g} {EDGE} {EDGE} "
            f"{period / 2 - EDGE:.6g} {period:.6g})\n")


def ramp_order():
    """All 256 codes, reflected Gray order in the low nibble and the nibble run backwards on odd
    segments, so each step turns exactly one element on or off (no major carry)."""
    order = []
    for segment in range(16):
        nibbles = [step ^ (step >> 1) for step in range(16)]
        order += [16 * segment + nibble for nibble in (nibbles if segment % 2 == 0 else nibbles[::-1])]
    return order


def element_levels(codes):
    """Input level (0 or 1) of each element, B0..B3 U1..U15, at each of the codes."""
    levels = []
    for index, element in enumerate(ELEMENTS):
        if element.startswith("B"):
            levels.append([(code >> index) & 1 for code in codes])
        else:
            levels.append([int(code >= 16 * int(element[1:])) for code in codes])
    return levels


def ramp_stimulus():
    """Latch-driver inputs (nodes d0_drive..d18_drive) stepping through ramp_order(), one code a hold."""
    order = ramp_order()
    times = [index * RAMP_HOLD for index in range(len(order))]
    text = ""
    for index, levels in enumerate(element_levels(order)):
        text += pwl(f"VD{index}", f"d{index}_drive", bit_points(levels, times, "vddd"))
    return text


def ramp_stop():
    return len(ramp_order()) * RAMP_HOLD


def codes_stimulus():
    times = [index * CODE_PERIOD for index in range(len(CODES))]
    return code_sources(CODES, times) + clock_source(CODE_PERIOD)


def codes_stop():
    return (len(CODES) + 1) * CODE_PERIOD


def step_stimulus():
    codes = STEP_CODES + [RACE_CODE, 0x7F, 0x80]
    times = [index * CODE_PERIOD for index in range(len(STEP_CODES))] + [RACE_AT, 10 * CODE_PERIOD, HOLD_AT]
    return code_sources(codes, times) + clock_source(CODE_PERIOD)


def power_stimulus():
    codes = [0x00, 0xFF] * 11
    times = [index * CODE_PERIOD for index in range(len(codes))]
    return code_sources(codes, times) + clock_source(CODE_PERIOD)


def refstep_stimulus():
    """IREF (from node iref_supply into iref) at its nominal value, stepping up at REF_STEP_AT."""
    high = IREF * (1 + REF_STEP)
    return (f"Iref iref_supply iref PWL(0 {IREF:.6g} {REF_STEP_AT:.6g} {IREF:.6g} "
            f"{REF_STEP_AT + REF_EDGE:.6g} {high:.6g})\n")


def walk_stimulus():
    clock = clock_source(WALK_CLOCK)
    reset = pwl("VRST", "rst_drive", [(0, 0), (WALK_RESET, 0), (WALK_RESET + EDGE, "{vddd}")])
    test = pwl("VTEST", "test_drive", [(0, 0), (WALK_TEST, 0), (WALK_TEST + EDGE, "{vddd}")])
    return clock + reset + test + walk_saves()


STIMULI = {"ramp": ramp_stimulus, "codes": codes_stimulus, "step": step_stimulus, "power": power_stimulus, "walk": walk_stimulus,
           "op": op_saves, "refstep": refstep_stimulus}


def write_stimuli(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in STIMULI.items():
        text = f"* {name} bench stimulus, written by taffeta/benches.py\n" + make()
        (folder / f"{name}.spice").write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m taffeta.benches STIMULUS_FOLDER", file=sys.stderr)
        sys.exit(2)
    write_stimuli(sys.argv[1])
