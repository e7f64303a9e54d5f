"""Stimuli of the benches, and the walk's top level.

The decks include the files that `python3 -m taffeta.benches BUILD` writes into BUILD/stim, and
taffeta.figures reads back the same timing from here, so a code sequence is defined once.
"""

import math
import re
import sys
from pathlib import Path

from taffeta.measure import ELEMENTS

EDGE = 2e-9          # input rise and fall
CODE_PERIOD = 1e-6   # 1 MS/s
AVERAGE = 100e-9     # end of each code averaged by the codes bench
BAND = 1e-3          # 0.5 LSB of the differential output
LSB_NOMINAL = 50e-9
LSB_VOLTS = 2e-3     # nominal LSB of V(OUTN) - V(OUTP), 50 nA on 20 kOhm a side

# ramp bench: a slow transient through the latch-drivers that holds each code RAMP_HOLD, in an order
# that changes one element at a time; the end of each hold is read
RAMP_HOLD = 1e-6
RAMP_READ = 50e-9    # window averaged at the end of each hold, before the next edge starts
# ngspice restarts the step at a tenth of an edge, so 20 ns edges save a sixth of the iterations;
# 100 ns edges stopped two mismatch samples on a NaN at the reference node (design notes).
RAMP_EDGE = 20e-9

# codes bench: every major carry, the binary carries and both ends
CODES = sorted({0, 1, 2, 3, 4, 7, 8, 255} | {16 * k - 1 for k in range(1, 16)} | {16 * k for k in range(1, 16)})
# The run starts with HOLD set by its operating point, so every switch pair conducts. Clearing HOLD
# drops the element lines by about 40 mV, which pulls VBC down 2 mV through the cascodes' gate
# overlap, and VBC comes back with a time constant of about 1.5 us, moving full scale by up to
# 0.1 LSB. The code sequence therefore starts once VBC has settled, with CLK held low until then.
CODES_START = 8e-6

# step bench: 0x7F to 0x80 released by CLK's falling edge, the same step with D moving on CLK's
# rising edge, and a step with D moving just after that edge, which the register must not take
# until the next edge. D otherwise moves on CLK's falling edge, one clock before it is released.
STEP_AT = 1 * CODE_PERIOD
RACE_AT = 3.5 * CODE_PERIOD
HOLD_AT = 6.5 * CODE_PERIOD + 0.3e-9
STEP_EVENTS = [(0, 0x7F), (STEP_AT, 0x80), (2 * CODE_PERIOD, 0x7F), (RACE_AT, 0x80), (5 * CODE_PERIOD, 0x7F),
               (HOLD_AT, 0x80)]
STEP_END = 7.5 * CODE_PERIOD
# The step is judged up to the next clock edge, whose own feedthrough is no part of it, and the
# time step is held below BREAK_SPACING there by breakpoints, so the band's last exit is resolved.
SETTLE_WINDOW = 0.45 * CODE_PERIOD
BREAK_SPACING = 8e-9

# power bench: 0x00 and 0xFF alternating; the supply is averaged over the two whole periods after
# the first, and the element lines are watched over the whole toggling
POWER_CODES = [0x00, 0xFF] * 3
POWER_AVERAGE_FROM = 2 * CODE_PERIOD
POWER_END = len(POWER_CODES) * CODE_PERIOD + 50e-9
THERMAL_VOLTS_PER_KELVIN = 1.380649e-23 / 1.602176634e-19

# walk bench: the tester runs the clock at 8 MHz and raises TEST after reset. CLK falls at every
# whole period, where the sequencer's two synchroniser flops and then its first step act.
WALK_CLOCK = 125e-9
WALK_RESET = 0.3e-6
WALK_TEST = 0.6e-6
WALK_HOLD = 4
WALK_STEPS = ["off"] + ELEMENTS
WALK_FIRST = (math.ceil(WALK_TEST / WALK_CLOCK) + 2) * WALK_CLOCK

# walk exit, in the same run: firmware moves D to 0xC3 while the walk holds U15 (D is not used while
# TSEL is high), and TEST falls in the middle of U15's step just after CLK falls, which is the
# slowest phase for the synchroniser. The walk then ends.
EXIT_CODE = 0xC3
EXIT_STEP = "U15"
# The sequencer drops TSEL and ONEHOT by the third falling CLK edge after TEST falls, and the converter
# adds its own clock (register on CLK's rise, latches open on its fall), as it does for every firmware
# code. The gates are judged EXIT_ALLOWANCE after the fourth falling edge, the time from that edge
# through the clock buffer, latch and driver.
EXIT_CLOCKS = 3 + 1
EXIT_ALLOWANCE = 10e-9
EXIT_CODE_AT = WALK_FIRST + WALK_STEPS.index(EXIT_STEP) * WALK_HOLD * WALK_CLOCK + WALK_CLOCK / 4
EXIT_AT = WALK_FIRST + (WALK_STEPS.index(EXIT_STEP) * WALK_HOLD + 2) * WALK_CLOCK + 3e-9
WALK_END = EXIT_AT + (EXIT_CLOCKS + 1) * WALK_CLOCK


# refstep bench: IREF steps up 10 % with a 10 ns edge; the loop settles over tens of us
IREF = 1.6e-6
REF_STEP = 0.10
REF_EDGE = 10e-9
REF_STEP_AT = 5e-6
REF_END = 45e-6
REF_BAND = 0.01      # settling band, a fraction of the step

# pd bench: the run starts from the operating point with PD high, so VDDL has already collapsed to
# where the header's off current meets the logic's leakage. CLK runs at 1 MHz with D at 0xFF, and
# the supplies are averaged over the last two whole periods (falling edge to falling edge).
PD_CODE = 0xFF
PD_PERIODS = 3
PD_AVERAGE = ((PD_PERIODS - 2) * CODE_PERIOD, PD_PERIODS * CODE_PERIOD)
PD_END = PD_AVERAGE[1] + 50e-9

# wake bench: from the operating point with PD high and D at 0xFF throughout, PD falls at WAKE_UP.
# CLK gives three rising edges and stops low: the register takes D on the first and HOLD clears on
# the second. The output is judged against its level at the end of the run.
WAKE_UP = 1e-6
WAKE_RISES = [WAKE_UP + CODE_PERIOD / 2 + index * CODE_PERIOD for index in range(3)]
# The run goes on past the wake row's 100 us, so a slower wake-up shows as an unsettled end.
WAKE_END = WAKE_UP + 110e-6
WAKE_TAIL = 1e-6                # averaged as the settled level
WAKE_DRIFT = 5e-6               # the level this much earlier must already agree with it
# VDDL's rise and VDDD's inrush last a few ns after PD falls; the step is held fine there
WAKE_SUPPLY_SPAN = 40e-9
WAKE_SUPPLY_STEP = 0.2e-9
# VDDL counts as up at this fraction of VDDD
VDDL_UP = 0.9
WAKE_CORE = "xdut.xconverter.xcore"


def wake_saves():
    gates = [f"v({WAKE_CORE}.{side}{index})" for side in ("gp", "gn") for index in range(len(ELEMENTS))]
    return (".save v(outp) v(outn) v(clk) v(pd) vddd#branch v(vddd) v(xdut.vddl) v(xdut.xconverter.hold) "
            f"v({WAKE_CORE}.vswh)\n.save {' '.join(gates)}\n")


WALK_CORE = "xdut.xconverter.xcore"
WALK_ANALOG = WALK_CORE + ".xanalog"


def sense_current(element):
    """Vector of the element's current at the array's port in the walk top."""
    return f"v.{WALK_ANALOG}.vsense_{element.lower()}#branch"


def walk_saves():
    core = WALK_CORE
    names = ["xdut.tsel", "xdut.onehot"] + [f"xdut.t{bit}" for bit in range(8)]
    names += [f"{core}.gp{index}" for index in range(len(ELEMENTS))]
    names += [f"{core}.gn{index}" for index in range(len(ELEMENTS))]
    names += ["test", "clk"]
    lines = [".save vforce#branch " + " ".join(f"v({name})" for name in names)]
    lines.append(".save " + " ".join(sense_current(element) for element in ELEMENTS))
    return "\n".join(lines) + "\n"


# walk top: the converter with a 0 V source in each element line between the array and the
# switches, which keeps its name when those blocks are extracted, and the sequencer in Icarus

def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return words[2:]
    raise ValueError(f"no subcircuit {name} in the netlist")


def copy_subckt(text, name, models):
    """The netlist of subcircuit `name` renamed NAME_walk, with the instances of each cell in
    `models` pointed at that cell's walk copy. Returns the lines and the instances by cell."""
    lines, instances, found = [], {}, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == name:
            words[1] = f"{name}_walk"
            found = True
        elif keyword == ".ends":
            words = [".ends", f"{name}_walk"]
        elif keyword.startswith("x") and words[-1].lower() in models:
            instances[words[-1].lower()] = len(lines)
            words[-1] = models[words[-1].lower()]
        else:
            lines.append(line)
            continue
        lines.append(" ".join(words))
    missing = [model for model in models if model not in instances]
    if not found or missing:
        raise ValueError(f"{name}: subcircuit or instances of {' '.join(missing)} not found")
    return lines, instances


def sensed_analog(analog, array, switches):
    """analog_walk: each element line split at the switches, with a 0 V source across the cut."""
    lines, instances = copy_subckt(analog, "analog", {"array": "array", "switches": "switches"})
    array_ports, switch_ports = subckt_ports(array, "array"), subckt_ports(switches, "switches")
    array_nets = lines[instances["array"]].split()[1:-1]
    switch_words = lines[instances["switches"]].split()
    sources = ["* element currents at the array's port"]
    for element in ELEMENTS:
        net = array_nets[array_ports.index(element)]
        position = 1 + switch_ports.index(element)
        if switch_words[position] != net:
            raise ValueError(f"element {element}: the array drives {net}, the switch takes {switch_words[position]}")
        switch_words[position] = f"{net}_switch"
        sources.append(f"vsense_{element.lower()} {net}_switch {net} 0")
    lines[instances["switches"]] = " ".join(switch_words)
    ends = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[:ends] + sources + lines[ends:]


def verilog_ports(verilog, module):
    """Inputs and outputs of a Verilog module in declaration order, vector bits MSB first, as
    d_cosim maps them."""
    body = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", verilog, re.S)
    if not body:
        raise ValueError(f"no module {module} in the Verilog")
    ports = {"input": [], "output": []}
    for direction, msb, lsb, name in re.findall(r"^\s*(input|output)\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*;",
                                                body.group(1), re.M):
        if msb:
            step = -1 if int(msb) >= int(lsb) else 1
            ports[direction] += [f"{name}{bit}" for bit in range(int(msb), int(lsb) + step, step)]
        else:
            ports[direction].append(name)
    if not ports["input"] or not ports["output"]:
        raise ValueError(f"module {module} has no inputs or no outputs")
    return ports["input"], ports["output"]


def cosim_sequencer(instance, spice_ports, verilog):
    """The sequencer as d_cosim with bridges, on the nets of its transistor instance."""
    words = instance.split()
    nets = dict(zip(spice_ports, words[1:-1]))
    inputs, outputs = verilog_ports(verilog, "sequencer")
    unknown = [port for port in inputs + outputs if port not in nets]
    if unknown or len(nets) != len(words) - 2:
        raise ValueError(f"sequencer ports do not match its SPICE instance: {' '.join(unknown)}")

    def bits(ports):
        return " ".join(f"sequencer_{port.lower()}" for port in ports)

    lines = ["* sequencer in Icarus, inputs read at VDDD/2 and outputs through 1 kOhm",
             f"asequencer_in [{' '.join(nets[port] for port in inputs)}] [{bits(inputs)}] walk_sampler",
             f"asequencer [{bits(inputs)}] [{bits(outputs)}] walk_sequencer",
             f"asequencer_out [{bits(outputs)}] [{' '.join(f'sequencer_{port.lower()}_drive' for port in outputs)}]"
             " walk_driver"]
    lines += [f"rsequencer_{port.lower()} sequencer_{port.lower()}_drive {nets[port]} 1k" for port in outputs]
    return lines


def walk_top(spice, built, verilog):
    """Netlist of taffeta_walk and the walk copies below it. spice holds the hand-written levels
    and built the block netlists, each as {name: text}."""
    analog = sensed_analog(spice["analog"], built["array"], built["switches"])
    core, _ = copy_subckt(spice["core"], "core", {"analog": "analog_walk"})
    converter, _ = copy_subckt(spice["converter"], "converter", {"core": "core_walk"})
    top, instances = copy_subckt(spice["taffeta"], "taffeta", {"converter": "converter_walk", "sequencer": ""})
    at = instances["sequencer"]
    sequencer = cosim_sequencer(logical_lines(spice["taffeta"])[at], subckt_ports(built["sequencer"], "sequencer"),
                                verilog)
    top = top[:at] + sequencer + top[at + 1:]
    return "\n".join(analog + [""] + core + [""] + converter + [""] + top) + "\n"


# stimulus files

def pwl(name, node, points):
    pairs = " ".join(f"{time:.6g} {value}" for time, value in points)
    return f"{name} {node} 0 PWL({pairs})\n"


def bit_points(levels, times, vddd, edge=EDGE):
    """PWL points of one input that takes levels[i] from times[i] on, with ramps of the given length."""
    points = [(0.0, f"{{{vddd}*{levels[0]}}}")]
    for level, previous, time in zip(levels[1:], levels, times[1:]):
        if level != previous:
            points.append((time - edge / 2, f"{{{vddd}*{previous}}}"))
            points.append((time + edge / 2, f"{{{vddd}*{level}}}"))
    return points


def code_sources(codes, times):
    """D0..D7 sources (nodes d0_drive..d7_drive) that present codes[i] from times[i]."""
    text = ""
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        text += pwl(f"VD{bit}", f"d{bit}_drive", bit_points(levels, times, "vddd"))
    return text


def clock_source(period, node="clk_drive", start=0.0):
    """CLK low until start plus half a period, then rising at start + period/2 + n period."""
    return (f"VCLK {node} 0 PULSE(0 {{vddd}} {start + period / 2 - EDGE / 2:.6g} {EDGE} {EDGE} "
            f"{period / 2 - EDGE:.6g} {period:.6g})\n")


# The clocked converter benches start from an operating point with PD low, where HOLD's two flops
# have no defined state. Two short CLK pulses ahead of the first code period clear HOLD, so every
# bench starts awake with the first code in the register and latches.
PREROLL = (0.1e-6, 0.2e-6)
PREROLL_WIDTH = 50e-9


def preroll_edges():
    return [edge + offset for edge in PREROLL for offset in (0.0, PREROLL_WIDTH)]


def converter_clock(start=0.0):
    """CLK at 1 MS/s from `start` on node clk_drive, after the two pulses that clear HOLD."""
    points = [(0.0, 0)]
    for rise in PREROLL:
        fall = rise + PREROLL_WIDTH
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, "{vddd}"), (fall - EDGE / 2, "{vddd}"), (fall + EDGE / 2, 0)]
    pairs = " ".join(f"{time:.6g} {value}" for time, value in points)
    return clock_source(CODE_PERIOD, "clk_pulse", start) + f"VPREROLL clk_drive clk_pulse PWL({pairs})\n"


def clock_edges(stop, start=0.0):
    """Start of every CLK edge of converter_clock(start) before `stop`."""
    edges = [edge - EDGE / 2 for edge in preroll_edges()]
    edge = start + CODE_PERIOD / 2 - EDGE / 2
    while edge < stop:
        edges.append(edge)
        edge += CODE_PERIOD / 2
    return edges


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
        text += pwl(f"VD{index}", f"d{index}_drive", bit_points(levels, times, "vddd", RAMP_EDGE))
    return text


def ramp_stop():
    return len(ramp_order()) * RAMP_HOLD


def codes_stimulus():
    times = [0.0] + [CODES_START + index * CODE_PERIOD for index in range(1, len(CODES))]
    return (code_sources(CODES, times) + converter_clock(CODES_START)
            + edge_breaks(clock_edges(codes_stop() + 50e-9, CODES_START))
            + f".csparam codes_stop = {codes_stop() + 50e-9:.6g}\n")


def codes_end(index):
    """End of the code period in which CODES[index] is on the switches."""
    return CODES_START + (index + 2) * CODE_PERIOD


def codes_stop():
    return codes_end(len(CODES) - 1)


def step_stimulus():
    codes = [code for _, code in STEP_EVENTS]
    times = [time for time, _ in STEP_EVENTS]
    return (code_sources(codes, times) + converter_clock() + settle_breaks([STEP_AT + CODE_PERIOD])
            + edge_breaks(clock_edges(STEP_END)) + f".csparam step_stop = {STEP_END:.6g}\n")


# macro step bench: the 0x7F to 0x80 step alone on the extracted macro, ending with its settling
# window, since the whole macro costs several times the converter's CPU a clock edge
MACRO_STEP_EVENTS = STEP_EVENTS[:2]
MACRO_STEP_END = STEP_AT + CODE_PERIOD + SETTLE_WINDOW + 20e-9


def macrostep_stimulus():
    codes = [code for _, code in MACRO_STEP_EVENTS]
    times = [time for time, _ in MACRO_STEP_EVENTS]
    return (code_sources(codes, times) + converter_clock() + settle_breaks([STEP_AT + CODE_PERIOD])
            + edge_breaks(clock_edges(MACRO_STEP_END)) + f".csparam macrostep_stop = {MACRO_STEP_END:.6g}\n")


def unit_drains(array):
    """Unit drain nets under each element line, from the array's netlist: every device with its gate
    on VBC is a cascode, its drain an element port and its source the drain of the unit below."""
    ports = subckt_ports(array, "array")
    drains = {element: [] for element in ELEMENTS}
    for line in logical_lines(array):
        words = line.split()
        if len(words) > 4 and words[0][0].lower() in "xm" and words[2].upper() == "VBC" and words[1] in ELEMENTS:
            drains[words[1]].append(words[3].lower())
    empty = [element for element, nets in drains.items() if not nets]
    if empty or ports[3:] != ELEMENTS:
        raise ValueError(f"array netlist: no cascodes found under {' '.join(empty) or 'its element ports'}")
    return drains


POWER_ANALOG = "xdut.xconverter.xcore.xanalog"


def power_stimulus(array):
    times = [index * CODE_PERIOD for index in range(len(POWER_CODES))]
    lines = [f"v({POWER_ANALOG}.line_{element.lower()})" for element in ELEMENTS]
    drains = [f"v({POWER_ANALOG}.xarray.{net})" for nets in unit_drains(array).values() for net in nets]
    return (code_sources(POWER_CODES, times) + converter_clock() + edge_breaks(clock_edges(POWER_END))
            + f".csparam power_stop = {POWER_END:.6g}\n"
            + ".save vdda#branch vddd#branch viref#branch v(vddd) v(xdut.vddl)\n"
            + ".save " + " ".join(lines) + "\n"
            + "".join(f".save {' '.join(drains[index:index + 16])}\n" for index in range(0, len(drains), 16)))


def thermometer(code):
    """Elements on at a code in normal operation: B_j = code[j], U_k = (code[7:4] >= k)."""
    return {element for element in ELEMENTS
            if (element.startswith("B") and (code >> int(element[1:])) & 1)
            or (element.startswith("U") and code >> 4 >= int(element[1:]))}


def refstep_stimulus():
    """IREF (from node iref_supply into iref) at its nominal value, stepping up at REF_STEP_AT."""
    high = IREF * (1 + REF_STEP)
    return (f"Iref iref_supply iref PWL(0 {IREF:.6g} {REF_STEP_AT:.6g} {IREF:.6g} "
            f"{REF_STEP_AT + REF_EDGE:.6g} {high:.6g})\n")


def clock_until(period, stop):
    """CLK (node clk_drive) as clock_source, held low after its falling edge at `stop`."""
    points = [(0.0, 0)]
    rise = period / 2
    while rise + period / 2 <= stop + 1e-15:
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, "{vddd}"), (fall - EDGE / 2, "{vddd}"), (fall + EDGE / 2, 0)]
        rise += period
    return pwl("VCLK", "clk_drive", points)


def pd_stimulus():
    clock = clock_until(CODE_PERIOD, PD_END)
    edges = [CODE_PERIOD / 2 * index - EDGE / 2 for index in range(1, 2 * PD_PERIODS + 1)]
    return (code_sources([PD_CODE], [0]) + clock + pwl("VPD", "pd_drive", [(0, "{vddd}")]) + edge_breaks(edges)
            + f".csparam pd_stop = {PD_END:.6g}\n")


def wake_stimulus():
    points = [(0.0, 0)]
    for rise in WAKE_RISES:
        fall = rise + CODE_PERIOD / 2
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, "{vddd}"), (fall - EDGE / 2, "{vddd}"), (fall + EDGE / 2, 0)]
    down = pwl("VPD", "pd_drive", [(0, "{vddd}"), (WAKE_UP - EDGE / 2, "{vddd}"), (WAKE_UP + EDGE / 2, 0)])
    edges = [rise + offset - EDGE / 2 for rise in WAKE_RISES for offset in (0.0, CODE_PERIOD / 2)]
    supply = [(WAKE_UP - EDGE + index * WAKE_SUPPLY_STEP, 0)
              for index in range(round(WAKE_SUPPLY_SPAN / WAKE_SUPPLY_STEP) + 1)]
    return (code_sources([PD_CODE], [0]) + pwl("VCLK", "clk_drive", points) + down + edge_breaks(edges)
            + "* time-step limit while VDDL comes up\n" + pwl("VBREAK", "breaks", [(0, 0)] + supply)
            + "RBREAK breaks 0 1k\n" + f".csparam wake_stop = {WAKE_END:.6g}\n" + wake_saves())


def walk_stimulus():
    clock = clock_source(WALK_CLOCK)
    reset = pwl("VRST", "rst_drive", [(0, 0), (WALK_RESET, 0), (WALK_RESET + EDGE, "{vddd}")])
    test = pwl("VTEST", "test_drive", [(0, 0), (WALK_TEST, 0), (WALK_TEST + EDGE, "{vddd}"),
                                       (EXIT_AT - EDGE / 2, "{vddd}"), (EXIT_AT + EDGE / 2, 0)])
    firmware = code_sources([0x00, EXIT_CODE], [0, EXIT_CODE_AT])
    edges = [WALK_CLOCK / 2 * index - EDGE / 2 for index in range(1, int(2 * WALK_END / WALK_CLOCK) + 1)]
    return (clock + reset + test + firmware + edge_breaks(edges) + f".csparam walk_stop = {WALK_END:.6g}\n"
            + walk_saves())


# fsstep bench: 0x00 to 0xFF and back. D moves a quarter period after CLK falls, the register takes
# it on the next rising edge and the falling edge after that releases it to the switches.
FS_EVENTS = [(0, 0x00), (1.25 * CODE_PERIOD, 0xFF), (3.25 * CODE_PERIOD, 0x00)]
FS_END = 4 * CODE_PERIOD + SETTLE_WINDOW + 20e-9
FS_LEAST = 0.4        # differential volts; full scale is 510 mV at nominal sheet resistance
# At some points of the robustness sweep a Newton iterate at a CLK edge drove a decoder output far
# past VDDD and PSP103's junction model returned NaN; steps of 0.1 ns or less across each edge keep
# the iterates near the solution. ngspice starts the step after a breakpoint at a tenth of the
# interval and at most doubles it, so breakpoints 0.25 ns apart hold it to 0.1 ns (0.025, 0.05,
# 0.1 ns, then the rest), where breakpoints 0.1 ns apart cost four time points each.
EDGE_SPACING = 0.25e-9
EDGE_WINDOW = (0.5e-9, 2.5e-9)   # before and after the start of each 2 ns edge


def fs_releases():
    """Nominal releasing edge of each full-scale step (CLK falls on every whole period)."""
    return [math.ceil(time / CODE_PERIOD + 0.5) * CODE_PERIOD for time, _ in FS_EVENTS[1:]]


def settle_breaks(releases, spacing=BREAK_SPACING):
    """A PWL source whose corners hold the time step below `spacing` over each settling window."""
    points = [(0, 0)]
    for release in releases:
        points += [(release + index * spacing, 0) for index in range(int(SETTLE_WINDOW / spacing) + 2)]
    return ("* time-step limit while the steps settle, on a node of its own\n"
            + pwl("VBREAK", "breaks", points) + "RBREAK breaks 0 1k\n")


def edge_breaks(edges, spacing=EDGE_SPACING):
    """A PWL source with corners `spacing` apart across every edge, from EDGE_WINDOW[0] before each
    edge starts to EDGE_WINDOW[1] after."""
    before, after = EDGE_WINDOW
    points = [(0, 0)]
    for edge in sorted(edges):
        points += [(edge - before + index * spacing, 0) for index in range(round((before + after) / spacing) + 1)]
    points = sorted(set(point for point in points if point[0] >= 0))
    return ("* time-step limit across the clock edges, on a node of its own\n"
            + pwl("VEDGE", "edges", points) + "REDGE edges 0 1k\n")


def fsstep_stimulus():
    codes = [code for _, code in FS_EVENTS]
    times = [time for time, _ in FS_EVENTS]
    # D moves between clock edges here, and all eight bits at once stopped the run on the junction
    # NaN at four points of the robustness sweep, so its edges are held like the clock's
    data_edges = [time - EDGE / 2 for time in times[1:]]
    return (code_sources(codes, times) + converter_clock() + settle_breaks(fs_releases())
            + edge_breaks(clock_edges(FS_END) + data_edges) + f".csparam fsstep_stop = {FS_END:.6g}\n")


STIMULI = {"ramp": ramp_stimulus, "codes": codes_stimulus, "step": step_stimulus, "walk": walk_stimulus,
           "refstep": refstep_stimulus, "pd": pd_stimulus, "wake": wake_stimulus, "fsstep": fsstep_stimulus,
           "macrostep": macrostep_stimulus}


def write_stimuli(folder, array):
    """Every bench's stimulus file; the power bench's probes follow the array's netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {name: make() for name, make in STIMULI.items()}
    texts["power"] = power_stimulus(array)
    for name, text in texts.items():
        (folder / f"{name}.spice").write_text(f"* {name} bench stimulus, written by taffeta/benches.py\n" + text)


def write_walk_top(build):
    """build/stim/walk_top.spice from the levels in spice/ and the block and sequencer netlists in build/."""
    build = Path(build)
    root = Path(__file__).resolve().parent.parent
    spice = {name: (root / "spice" / f"{name}.spice").read_text() for name in ("analog", "core", "converter", "taffeta")}
    built = {name: (build / "spice" / f"{name}.spice").read_text() for name in ("array", "switches", "sequencer")}
    verilog = (build / "flow" / "sequencer" / "6_final.v").read_text()
    text = "* walk top, written by taffeta/benches.py\n" + walk_top(spice, built, verilog)
    (build / "stim" / "walk_top.spice").write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m taffeta.benches BUILD_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        write_stimuli(Path(sys.argv[1]) / "stim", (Path(sys.argv[1]) / "extracted" / "array.spice").read_text())
        write_walk_top(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"benches: {error}", file=sys.stderr)
        sys.exit(1)
