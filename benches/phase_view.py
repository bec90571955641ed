# ----------------------------------------------------------------------------
# phase_view.py   timed logic view of the phase generator
# ----------------------------------------------------------------------------
"""Writes an event-driven view of spice/phase_gen.spice for long runs.

Every cell whose output is a port of phase_gen stays at transistor level
and drives its real load. Every other cell becomes an XSPICE primitive of
the same function, with its delays read from a transistor run of the same
macro at the same corner. The capacitors that set the slow delays are
inside those delays.
"""

import collections
import re

import numpy as np

from benches.edges import crossings

Instance = collections.namedtuple("Instance", "name kind pins line")

# pin order of each kit cell, output first, and how each input drives the
# output: "same" or "inverse" direction, "any", or "rise" for a clock
CELLS = {
    "inv":   (["Y", "A"], {"A": "inverse"}),
    "buf":   (["X", "A"], {"A": "same"}),
    "and2":  (["X", "A", "B"], {"A": "same", "B": "same"}),
    "or2":   (["X", "A", "B"], {"A": "same", "B": "same"}),
    "nand2": (["Y", "A", "B"], {"A": "inverse", "B": "inverse"}),
    "nand3": (["Y", "A", "B", "C"], {"A": "inverse", "B": "inverse", "C": "inverse"}),
    "nor2":  (["Y", "A", "B"], {"A": "inverse", "B": "inverse"}),
    "nor3":  (["Y", "A", "B", "C"], {"A": "inverse", "B": "inverse", "C": "inverse"}),
    "nor4":  (["Y", "A", "B", "C", "D"], {p: "inverse" for p in "ABCD"}),
    "nor2b": (["Y", "A", "B_N"], {"A": "inverse", "B_N": "same"}),
    "mux2":  (["X", "A0", "A1", "S"], {"A0": "same", "A1": "same", "S": "any"}),
    "dfrbp": (["Q", "Q_N", "CLK", "D", "RESET_B"], {"CLK": "rise"}),
    "lgcp":  (["GCLK", "CLK", "GATE"], {"CLK": "same"}),
}
OUTPUTS = {"dfrbp": ["Q", "Q_N"]}
SUPPLIES = ("vdd", "vss")

# least delay of a primitive, and the delay of an edge the transistor run never showed
MIN_DELAY     = 1e-12
UNSEEN_DELAY  = 10e-12
CAUSE_WINDOW  = 500e-9
RAMP_DEFAULT  = 100e-12
RAMP_FLOOR    = 10e-12


class ViewError(RuntimeError):
    """The netlist or the transistor run does not support the view."""


# ---------------------------------------------------------------- netlist

def read_subckt(path, name):
    """Ports and instances of one subcircuit of a SPICE file."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";")[0].rstrip()
            if not text or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            else:
                lines.append(text.strip())
    ports, instances, inside = None, [], False
    for text in lines:
        words = text.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "xX":
            cell = [w for w in words[1:] if "=" not in w][-1]
            pins = words[1:words.index(cell)]
            instances.append(Instance(words[0], cell, pins, text))
    if ports is None:
        raise ViewError("%s: no subcircuit %s" % (path, name))
    return ports, instances


def cell_kind(cell):
    match = re.fullmatch(r"sg13g2_([a-z0-9]+?)_\d+", cell)
    return match.group(1) if match else None


def pin_map(instance):
    kind = cell_kind(instance.kind)
    if kind not in CELLS:
        raise ViewError("%s: cell %s has no logic view" % (instance.name, instance.kind))
    names = CELLS[kind][0] + ["VDD", "VSS"]
    if len(names) != len(instance.pins):
        raise ViewError("%s: %d pins, expected %d" % (instance.name, len(instance.pins), len(names)))
    return kind, dict(zip(names, instance.pins))


class Netlist:
    """The phase generator split into kept drivers and event-driven cells."""

    def __init__(self, path, name="phase_gen"):
        self.ports, instances = read_subckt(path, name)
        self.kept, self.logic, self.dropped = [], [], []
        outer = set(self.ports)
        for instance in instances:
            kind = cell_kind(instance.kind)
            if kind is None:
                self.dropped.append(instance)
                continue
            kind, pins = pin_map(instance)
            outputs = [pins[p] for p in OUTPUTS.get(kind, CELLS[kind][0][:1])]
            if any(net in outer for net in outputs):
                self.kept.append(instance)
            else:
                self.logic.append((instance, kind, pins))
        driven = {pins[p] for _, kind, pins in self.logic for p in OUTPUTS.get(kind, CELLS[kind][0][:1])}
        # a device left out of the view may only load event-driven nets
        for instance in self.dropped:
            analog = [net for net in instance.pins if net not in driven and net not in SUPPLIES]
            if analog:
                raise ViewError("%s touches %s, which the view keeps analog" % (instance.name, analog))
        self.digital = driven
        self.bridged = sorted({net for instance in self.kept for net in instance.pins if net in driven})
        read = {net for _, kind, pins in self.logic for p, net in pins.items()
                if p in CELLS[kind][1] or p in ("D", "RESET_B", "GATE")}
        sensed = sorted(net for net in read if net not in driven and net not in SUPPLIES)

        # A driven line that the logic reads is copied in the logic from the
        # driver's input, with the driver's own delay, because an adc_bridge
        # sees a crossing only at the next time point.
        self.copies = []
        for instance in self.kept:
            kind, pins = pin_map(instance)
            if kind in ("inv", "buf") and pins[CELLS[kind][0][0]] in sensed and pins["A"] in driven:
                self.copies.append((instance, kind, pins))
        copied = {pins[CELLS[kind][0][0]] for _, kind, pins in self.copies}
        self.sensed = [net for net in sensed if net not in copied]
        self.read = sensed
        self.name = name

    def nets(self):
        """Every net of the subcircuit but the supplies."""
        found = set(self.ports)
        for instance, _, pins in self.logic:
            found |= set(pins.values())
        for instance in self.kept:
            found |= set(instance.pins)
        return sorted(found - set(SUPPLIES))


# ---------------------------------------------------------------- edges

def opposite(direction):
    return "fall" if direction == "rise" else "rise"


def ramps(time, signal, vdd, start):
    """Full-swing ramp times of a net's rising and falling edges (20 to 80 %, over 0.6)."""
    found = {}
    for direction in ("rise", "fall"):
        middle = crossings(time, signal, 0.5 * vdd, direction)
        low = crossings(time, signal, (0.2 if direction == "rise" else 0.8) * vdd, direction)
        high = crossings(time, signal, (0.8 if direction == "rise" else 0.2) * vdd, direction)
        values = []
        for at in middle[middle > start]:
            before, after = low[low <= at], high[high >= at]
            if len(before) and len(after) and after[0] - before[-1] < 5e-9:
                values.append((after[0] - before[-1]) / 0.6)
        found[direction] = float(np.median(values)) if values else RAMP_DEFAULT
    return found


def causes(netlist, edges, start):
    """Every output edge of the event-driven cells with the input edge that caused it."""
    found = []
    for instance, kind, pins in netlist.logic + netlist.copies:
        rules = CELLS[kind][1]
        for pin in OUTPUTS.get(kind, CELLS[kind][0][:1]):
            out = pins[pin]
            for direction in ("rise", "fall"):
                for at in edges[out][direction][edges[out][direction] > start]:
                    cause, cause_dir, cause_at = None, None, -np.inf
                    for input_pin, rule in rules.items():
                        net = pins[input_pin]
                        if net in SUPPLIES:
                            continue
                        allowed = {"same": [direction], "inverse": [opposite(direction)],
                                   "any": ["rise", "fall"], "rise": ["rise"]}[rule]
                        for d in allowed:
                            times = edges[net][d]
                            times = times[(times < at) & (times > at - CAUSE_WINDOW)]
                            if len(times) and times[-1] > cause_at:
                                cause, cause_dir, cause_at = net, d, times[-1]
                    if cause is not None:
                        found.append(((instance.name, pin, direction), out, at - cause_at, cause, cause_dir))
    return found


def medians(found, ramp):
    """Median delay of each cell edge, with the bridges' half ramps taken out."""
    values = collections.defaultdict(list)
    for key, out, delay, cause, cause_dir in found:
        # a bridged net's digital event leads its analog crossing by half a ramp
        if cause in ramp:
            delay += 0.5 * ramp[cause][cause_dir]
        if out in ramp:
            delay -= 0.5 * ramp[out][key[2]]
        values[(key, out)].append(delay)
    return {key: float(np.median(found)) for key, found in values.items()}


def measure(netlist, time, waves, vdd, start):
    """Delays of every event-driven cell and ramps of every bridged net."""
    level = 0.5 * vdd
    missing = sorted(set(netlist.nets()) - set(waves))
    if missing:
        raise ViewError("the transistor run holds no waveform of %s" % ", ".join(missing))
    edges = {net: {d: crossings(time, waves[net], level, d) for d in ("rise", "fall")}
             for net in waves}
    ramp = {net: ramps(time, waves[net], vdd, start) for net in netlist.bridged}
    found = causes(netlist, edges, start)

    # A slow net can cross VDD/2 sooner after its cause than half its own
    # ramp. Its bridge then ramps faster, so that no event precedes its cause.
    for _ in range(4 * len(netlist.bridged)):
        delays = medians(found, ramp)
        changed = False
        for (key, out), delay in delays.items():
            if out in ramp and delay < 0.5 * MIN_DELAY and ramp[out][key[2]] > RAMP_FLOOR:
                ramp[out][key[2]] = max(ramp[out][key[2]] + 2 * (delay - MIN_DELAY), RAMP_FLOOR)
                changed = True
        if not changed:
            break
    else:
        raise ViewError("no bridge ramps fit the measured delays")
    return {key: max(delay, MIN_DELAY) for (key, _), delay in delays.items()}, ramp


def delay_of(delays, instance, pin, direction):
    for key in ((instance.name, pin, direction), (instance.name, pin, opposite(direction))):
        if key in delays:
            return delays[key]
    return UNSEEN_DELAY


# ---------------------------------------------------------------- view

def write(netlist, delays, ramp, header=""):
    """Text of the view: a subcircuit of the same name and ports."""
    digital = {net: net + "_d" for net in netlist.digital}
    digital.update({net: net + "_d" for net in netlist.read})
    digital["vdd"] = "logic_one"

    def node(net, invert=False):
        return ("~" if invert else "") + digital[net]

    lines = [header.rstrip(), ".subckt %s %s" % (netlist.name, " ".join(netlist.ports)), ""]
    lines += ["* kept line drivers"] + [instance.line for instance in netlist.kept] + [""]

    lines.append("* analog to logic")
    lines.append("asense [%s] [%s] view_sense" % (" ".join(netlist.sensed),
                                                 " ".join(node(n) for n in netlist.sensed)))
    lines += ["aone logic_one view_one", "azero logic_zero view_zero", ""]

    lines.append("* logic to the drivers")
    for net in netlist.bridged:
        lines.append("adrive_%s [%s] [%s] view_drive_%s" % (net, node(net), net, net))
    lines.append("")

    lines.append("* event-driven cells")
    models = []

    def model(name, primitive, rise, fall, extra=""):
        models.append(".model %s %s(inertial_delay=true rise_delay=%.4e fall_delay=%.4e%s)"
                      % (name, primitive, rise, fall, extra))

    copies = [(instance, kind, pins, instance.name.lower() + "_copy") for instance, kind, pins in netlist.copies]
    for instance, kind, pins, tag in [(i, k, p, i.name.lower()) for i, k, p in netlist.logic] + copies:
        rise = delay_of(delays, instance, CELLS[kind][0][0], "rise")
        fall = delay_of(delays, instance, CELLS[kind][0][0], "fall")
        out = node(pins[CELLS[kind][0][0]]) if kind != "dfrbp" else None
        simple = {"inv": "d_inverter", "buf": "d_buffer", "and2": "d_and", "or2": "d_or",
                  "nand2": "d_nand", "nand3": "d_nand", "nor2": "d_nor", "nor3": "d_nor",
                  "nor4": "d_nor"}
        if kind in ("inv", "buf"):
            lines.append("a%s %s %s m_%s" % (tag, node(pins["A"]), out, tag))
            model("m_" + tag, simple[kind], rise, fall)
        elif kind in simple:
            ins = [node(pins[p]) for p in CELLS[kind][0][1:]]
            lines.append("a%s [%s] %s m_%s" % (tag, " ".join(ins), out, tag))
            model("m_" + tag, simple[kind], rise, fall)
        elif kind == "nor2b":
            lines.append("a%s [%s %s] %s m_%s" % (tag, node(pins["A"]), node(pins["B_N"], True), out, tag))
            model("m_" + tag, "d_nor", rise, fall)
        elif kind == "mux2":
            lines.append("a%s_0 [%s %s] %s_0 m_fast_and" % (tag, node(pins["A0"]), node(pins["S"], True), tag))
            lines.append("a%s_1 [%s %s] %s_1 m_fast_and" % (tag, node(pins["A1"]), node(pins["S"]), tag))
            lines.append("a%s [%s_0 %s_1] %s m_%s" % (tag, tag, tag, out, tag))
            model("m_" + tag, "d_or", rise, fall)
        elif kind == "lgcp":
            lines.append("a%s_latch %s %s logic_zero logic_zero %s_q %s_qn m_fast_latch"
                         % (tag, node(pins["GATE"]), node(pins["CLK"], True), tag, tag))
            lines.append("a%s [%s %s_q] %s m_%s" % (tag, node(pins["CLK"]), tag, out, tag))
            model("m_" + tag, "d_and", rise, fall)
        elif kind == "dfrbp":
            # Q and Q_N get a flop each, so that each keeps its own delays
            for pin, data, set_pin, reset_pin in (("Q", node(pins["D"]), "logic_zero", node(pins["RESET_B"], True)),
                                                  ("Q_N", node(pins["D"], True), node(pins["RESET_B"], True), "logic_zero")):
                if pins[pin] not in netlist.digital:
                    continue
                rise_q = delay_of(delays, instance, pin, "rise")
                fall_q = delay_of(delays, instance, pin, "fall")
                name = "%s_%s" % (tag, pin.lower())
                lines.append("a%s %s %s %s %s %s %s_unused m_%s"
                             % (name, data, node(pins["CLK"]), set_pin, reset_pin, node(pins[pin]), name, name))
                models.append(".model m_%s d_dff(clk_delay=1e-12 set_delay=1e-11 reset_delay=1e-11 "
                              "rise_delay=%.4e fall_delay=%.4e)"
                              % (name, max(rise_q - 1e-12, MIN_DELAY), max(fall_q - 1e-12, MIN_DELAY)))
        else:
            raise ViewError("%s: no view for %s" % (instance.name, kind))
    lines.append("")

    lines.append("* models")
    lines.append(".model view_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12")
    lines.append(".model view_one d_pullup")
    lines.append(".model view_zero d_pulldown")
    lines.append(".model m_fast_and d_and(inertial_delay=true rise_delay=1e-12 fall_delay=1e-12)")
    lines.append(".model m_fast_latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 "
                 "reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)")
    for net in netlist.bridged:
        lines.append(".model view_drive_%s dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} "
                     "input_load=1e-15 t_rise=%.4e t_fall=%.4e)" % (net, ramp[net]["rise"], ramp[net]["fall"]))
    lines += models
    lines += [".ends %s" % netlist.name, ""]
    return "\n".join(lines)


def report(netlist, delays, ramp):
    """Delays of the view, one line each, for the run's log."""
    rows = []
    for instance, kind, pins in netlist.logic + netlist.copies:
        for pin in OUTPUTS.get(kind, CELLS[kind][0][:1]):
            rows.append("%-10s %-6s %-12s rise %8.3f ns  fall %8.3f ns"
                        % (instance.name, kind, pins[pin],
                           delay_of(delays, instance, pin, "rise") * 1e9,
                           delay_of(delays, instance, pin, "fall") * 1e9))
    for net in netlist.bridged:
        rows.append("ramp %-12s rise %6.3f ns  fall %6.3f ns" % (net, ramp[net]["rise"] * 1e9, ramp[net]["fall"] * 1e9))
    return "\n".join(rows) + "\n"
