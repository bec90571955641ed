#!/usr/bin/env python3
# ----------------------------------------------------------------------
# edges.py
# Edge, gap and settling figures from ngspice waveforms
# ----------------------------------------------------------------------
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_wrdata(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and several rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: columns do not share one time axis")
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


# ---------------------------------------------------------------- edges

def crossings(time, signal, level, direction):
    above = signal > level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    step = signal[index + 1] - signal[index]
    return time[index] + (level - signal[index]) / step * (time[index + 1] - time[index])


def first_crossing(time, signal, level, direction, start):
    found = crossings(time, signal, level, direction)
    found = found[found >= start]
    if not len(found):
        raise MeasureError(f"no {direction} through {level:g} after {start:g} s")
    return found[0]


def is_high(time, signal, level, at):
    return np.interp(at, time, signal) > level


def phase_gaps(time, first, second, level):
    """Time from each fall of first to the next rise of second, negative on overlap."""
    falls = crossings(time, first, level, "fall")
    rises = crossings(time, second, level, "rise")
    gaps = []
    for fall in falls:
        if is_high(time, second, level, fall):
            earlier = rises[rises < fall]
            if not len(earlier):
                raise MeasureError("second phase high from the start of the record")
            gaps.append(earlier[-1] - fall)
        else:
            later = rises[rises > fall]
            if len(later):
                gaps.append(later[0] - fall)
    if not gaps:
        raise MeasureError("no phase transition found")
    return np.array(gaps)


def early_leads(time, early, late, level, early_level=None):
    """Lead of each fall of early before the matching fall of late, negative if it falls after.

    early_level, if given, is where the fall of early is taken instead of level.
    """
    late_rises = crossings(time, late, level, "rise")
    late_falls = crossings(time, late, level, "fall")
    early_falls = crossings(time, early, level if early_level is None else early_level, "fall")
    leads = []
    for fall in late_falls:
        opened = late_rises[late_rises < fall]
        since = opened[-1] if len(opened) else -np.inf
        inside = early_falls[(early_falls > since) & (early_falls <= fall)]
        if len(inside):
            leads.append(fall - inside[-1])
            continue
        after = early_falls[early_falls > fall]
        if not len(after):
            raise MeasureError("early phase never falls")
        leads.append(fall - after[0])
    if not leads:
        raise MeasureError("no falling edge of the late phase")
    return np.array(leads)


def break_before_make(time, lines, level):
    """Smallest time from the fall of one line to the rise of another, negative on overlap."""
    rises = {name: crossings(time, signal, level, "rise") for name, signal in lines.items()}
    falls = {name: crossings(time, signal, level, "fall") for name, signal in lines.items()}
    gaps = []
    for name, starts in rises.items():
        for start in starts:
            for other, signal in lines.items():
                if other == name:
                    continue
                if is_high(time, signal, level, start):
                    later = falls[other][falls[other] > start]
                    end = later[0] if len(later) else time[-1]
                    gaps.append(start - end)
                else:
                    earlier = falls[other][falls[other] < start]
                    if len(earlier):
                        gaps.append(start - earlier[-1])
    if not gaps:
        raise MeasureError("no handover between lines")
    return min(gaps)


def pulse_widths(time, signal, level):
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if (falls > rise).any()]
    if not widths:
        raise MeasureError("no complete pulse")
    return np.array(widths)


def bank_errors(time, lines, phases, level, order):
    """Phase pulses without exactly one active line, plus lines that rise out of order."""
    errors = 0
    for name, phase in phases.items():
        rises = crossings(time, phase, level, "rise")
        falls = crossings(time, phase, level, "fall")
        for rise in rises:
            later = falls[falls > rise]
            if not len(later) or (name == "p1" and rise == rises[0]):
                continue
            middle = 0.5 * (rise + later[0])
            active = sum(is_high(time, signal, level, middle) for signal in lines.values())
            errors += active != 1
    starts = sorted((at, name) for name in order for at in crossings(time, lines[name], level, "rise"))
    if not starts:
        raise MeasureError("no bank line rises")
    errors += sum(name != order[k % len(order)] for k, (_, name) in enumerate(starts))
    return errors


def edges_inside(time, lines, phases, level):
    """Number of line edges that occur while any phase is high."""
    count = 0
    for signal in lines.values():
        for direction in ("rise", "fall"):
            for edge in crossings(time, signal, level, direction):
                if any(is_high(time, phase, level, edge) for phase in phases.values()):
                    count += 1
    return count


# ---------------------------------------------------------------- levels

def settle_time(time, signal, start, tolerance=0.05, tail=0.1):
    """Time after start beyond which signal stays within tolerance of its last value."""
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:g} s outside the record")
    final = signal[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    band = tolerance * abs(final)
    window = time >= time[-1] - tail * (time[-1] - start)
    if np.any(np.abs(signal[window] - final) > band / 2):
        raise MeasureError("still moving at the end of the record")
    excess = np.abs(signal - final) - band
    outside = np.flatnonzero((excess > 0) & (time >= start))
    if not len(outside):
        return 0.0
    last = outside[-1]
    entered = time[last] + excess[last] / (excess[last] - excess[last + 1]) * (time[last + 1] - time[last])
    return max(0.0, entered - start)


def mean_between(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record")
    inside = (time > start) & (time < stop)
    x = np.concatenate(([start], time[inside], [stop]))
    y = np.interp(x, time, signal)
    return np.trapezoid(y, x) / (stop - start)


# ---------------------------------------------------------------- benches

STARTUP = ["ib_ramp10", "ib_ramp100", "ib_toggle", "vdd_ramp10", "vdd_ramp100",
           "en_toggle", "ok_ramp10", "ok_ramp100", "ok_toggle", "i_toggle",
           "vcmi_toggle", "vocm_toggle"]

PHASES = ["vdd", "en", "gclk", "p1", "p1b", "p2", "p2b", "p1e", "p2e", "a0", "a0b",
          "a1", "a1b", "b0", "b0b", "b1", "b1b", "a0e", "a1e", "b0e", "b1e", "ckc", "i_dut"]

# lines high in power-down: p1 and the straight bank lines hold every plate
POWER_DOWN_HIGH = {"p1", "p1e", "a0", "b0", "p2b", "a1b", "b1b", "a0e", "b0e"}


# startup limits
ENABLED_BEFORE_US = 1.0
MIN_CURRENT_UA    = 1.0
FINAL_TOLERANCE   = 0.10
OK_LEVEL          = 0.8


def ramp_end(time, supply):
    final = supply[-1]
    reached = np.flatnonzero(supply >= 0.999 * final)
    if not len(reached) or final <= 0:
        raise MeasureError("supply never reaches its final value")
    return time[reached[0]]


def startup(path):
    time, wave = read_wrdata(path, STARTUP)
    figures = []
    cases = [("ramp10", ramp_end(time, wave["vdd_ramp10"])),
             ("ramp100", ramp_end(time, wave["vdd_ramp100"]))]
    level = 0.5 * wave["en_toggle"].max()
    enable = crossings(time, wave["en_toggle"], level, "rise")
    disable = crossings(time, wave["en_toggle"], level, "fall")
    if not len(enable) or not len(disable) or disable[-1] > enable[-1]:
        raise MeasureError("enable toggle not found")
    cases.append(("toggle", enable[-1]))

    # A dead bias settles at once on its own final value, so every case must
    # end at the current the bias carried while enabled before the toggle.
    enabled = np.interp(disable[-1] - ENABLED_BEFORE_US * 1e-6, time, wave["ib_toggle"])
    if enabled < MIN_CURRENT_UA * 1e-6:
        raise MeasureError(f"enabled bias current {enabled * 1e6:.3g} uA is below {MIN_CURRENT_UA} uA")
    for name, _ in cases:
        final = wave[f"ib_{name}"][-1]
        if abs(final - enabled) > FINAL_TOLERANCE * enabled:
            raise MeasureError(f"final current of {name} is {final * 1e6:.3g} uA against {enabled * 1e6:.3g} uA enabled")
        supply = wave["en_toggle"].max() if name == "toggle" else wave[f"vdd_{name}"][-1]
        ok = wave[f"ok_{name}"][-1]
        if ok < OK_LEVEL * supply:
            raise MeasureError(f"bias_ok of {name} ends at {ok:.3g} V, below {OK_LEVEL:g} VDD")

    for name, start in cases:
        current = wave[f"ib_{name}"]
        figures.append(("settle_us", settle_time(time, current, start) * 1e6))
    for name, _ in cases[:2]:
        figures.append(("settle_from_zero_us", settle_time(time, wave[f"ib_{name}"], time[0]) * 1e6))
    for name, start in cases:
        ok = wave[f"ok_{name}"]
        half = 0.5 * ok[-1]
        if half <= 0:
            raise MeasureError(f"bias_ok low at the end of {name}")
        rise = crossings(time, ok, half, "rise")
        rise = rise[rise >= (start if name == "toggle" else time[0])]
        if not len(rise):
            raise MeasureError(f"bias_ok never rises in {name}")
        figures.append(("bias_ok_us", (rise[-1] - start) * 1e6))
        current = wave[f"ib_{name}"]
        figures.append(("ok_fraction", np.interp(rise[-1], time, current) / current[-1]))

    for name in ("vcmi", "vocm"):
        settle = settle_time(time, wave[f"{name}_toggle"], enable[-1], tolerance=0.01)
        figures.append((f"{name}_settle_us", settle * 1e6))
    figures.append(("ib_ua", wave["ib_toggle"][-1] * 1e6))
    figures.append(("ib_enabled_ua", enabled * 1e6))
    figures.append(("vcmi_v", wave["vcmi_toggle"][-1]))
    figures.append(("vocm_v", wave["vocm_toggle"][-1]))
    span = enable[-1] - disable[-1]
    quiet = (disable[-1] + 0.5 * span, enable[-1] - 0.1 * span)
    figures.append(("i_off_na", -mean_between(time, wave["i_toggle"], *quiet) * 1e9))
    figures.append(("i_on_ua", -mean_between(time, wave["i_toggle"], 0.5 * (enable[-1] + time[-1]), time[-1]) * 1e6))
    return figures


def phases(path, cycles=4):
    time, wave = read_wrdata(path, PHASES)
    return phase_figures(time, wave, cycles)


def phase_figures(time, wave, cycles=4):
    """Gap, lead, bank-line and strobe figures of the phase generator's lines.

    wave holds every line of PHASES. The supply figures need vdd and i_dut,
    and a record without i_dut gives the line figures alone.
    """
    level = 0.5 * np.median(wave["vdd"])
    start = first_crossing(time, wave["en"], level, "rise", time[0])
    first = first_crossing(time, wave["p1"], level, "rise", start)
    supply = "i_dut" in wave
    if supply:
        idle = -mean_between(time, wave["i_dut"], time[0] + 0.1 * (start - time[0]), start - 0.05 * (start - time[0]))
        before = start - 0.05 * (start - time[0])
        wrong = [name for name in PHASES[3:-1]
                 if is_high(time, wave[name], level, before) != (name in POWER_DOWN_HIGH)]

    # The held lines fall together at enable, while cal still resets the
    # banks, so the running checks start at the first gated clock.
    keep = time >= first_crossing(time, wave["gclk"], level, "rise", start)
    time = time[keep]
    wave = {name: signal[keep] for name, signal in wave.items()}

    gaps = np.concatenate([phase_gaps(time, wave["p1"], wave["p2"], level),
                           phase_gaps(time, wave["p2"], wave["p1"], level)])
    leads = np.concatenate([early_leads(time, wave["p1e"], wave["p1"], level),
                            early_leads(time, wave["p2e"], wave["p2"], level)])
    lines = {name: wave[name] for name in ("a0", "b0", "a1", "b1")}
    gates = {name: wave[name] for name in ("p1", "p2")}
    closed = crossings(time, wave["p1"], level, "fall")
    strobe = [first_crossing(time, wave["ckc"], level, "rise", rise) - rise
              for rise in crossings(time, wave["p1"], level, "rise") if rise < closed[-1]]
    strobe_end = early_leads(time, wave["ckc"], wave["p1"], level)
    p2_rises = crossings(time, wave["p2"], level, "rise")
    lead = [p2_rises[p2_rises > rise][0] - rise
            for signal in lines.values() for rise in crossings(time, signal, level, "rise")
            if (p2_rises > rise).any()]
    if not lead:
        raise MeasureError("no bank line rises before a p2")

    # early virtual-ground lines
    # The lead is taken from the early line below 0.3 V, where its nMOS is
    # off, to the bank line below VDD - 0.1 V, where the gates start to open.
    early = {name: wave[name + "e"] for name in lines}
    vdd = 2 * level
    released = [name for name in lines if len(crossings(time, lines[name], level, "fall"))]
    if not released:
        raise MeasureError("no bank line falls")
    vg_lead = np.concatenate([early_leads(time, early[name], lines[name], vdd - 0.1, early_level=0.3)
                              for name in released])
    vg_after = np.concatenate([early_leads(time, wave["p1e"], early[name], level) for name in released])
    # The early line that serves a p2 must have risen before it, so the lead
    # is taken from the latest early rise before the middle of each p2.
    early_rises = np.sort(np.concatenate([crossings(time, signal, level, "rise")
                                          for signal in early.values()]))
    p2_falls = crossings(time, wave["p2"], level, "fall")
    vg_rise = []
    for rise in p2_rises:
        later = p2_falls[p2_falls > rise]
        before = early_rises[early_rises < (0.5 * (rise + later[0]) if len(later) else time[-1])]
        if len(before):
            vg_rise.append(rise - before[-1])
    if not vg_rise:
        raise MeasureError("no early line rises before a p2")
    figures = [("gap_min_ns", gaps.min() * 1e9),
               ("gap_max_ns", gaps.max() * 1e9),
               ("early_ns", leads.min() * 1e9),
               ("bank_gap_ns", break_before_make(time, lines, level) * 1e9),
               ("bank_lead_ns", min(lead) * 1e9),
               ("bank_edges_in_phase", edges_inside(time, lines, gates, level)),
               ("bank_state_errors", bank_errors(time, lines, gates, level, BANK_LINES)),
               ("vg_lead_ns", vg_lead.min() * 1e9),
               ("vg_after_p1e_ns", vg_after.min() * 1e9),
               ("vg_rise_lead_ns", min(vg_rise) * 1e9),
               ("vg_state_errors", bank_errors(time, early, gates, level, BANK_LINES)),
               ("ckc_delay_ns", min(strobe) * 1e9),
               ("ckc_lead_ns", strobe_end.min() * 1e9),
               ("min_pulse_ns", min(pulse_widths(time, wave["p1"], level).min(),
                                    pulse_widths(time, wave["p2"], level).min()) * 1e9)]
    if supply:
        period = np.median(np.diff(crossings(time, wave["gclk"], level, "rise")))
        stop = first + cycles * period
        figures += [("idle_state_errors", len(wrong)),
                    ("i_phase_ua", -mean_between(time, wave["i_dut"], first, stop) * 1e6),
                    ("i_idle_na", idle * 1e9)]
    return figures


# ---------------------------------------------------------------- two views

BANK_LINES  = ["a0", "b0", "a1", "b1"]
EARLY_LINES = ["a0e", "b0e", "a1e", "b1e"]

# paired edges that set the charge transfer: each edge of the second group
# against the nearest edge of the first (paired_spacings)
PAIRS = [
    ("p1e_p1_rise",     ["p1e"], "rise", ["p1"], "rise"),
    ("p1e_p1_fall",     ["p1e"], "fall", ["p1"], "fall"),
    ("p2e_p2_rise",     ["p2e"], "rise", ["p2"], "rise"),
    ("p2e_p2_fall",     ["p2e"], "fall", ["p2"], "fall"),
    ("p1b_p1_rise",     ["p1b"], "fall", ["p1"], "rise"),
    ("p1b_p1_fall",     ["p1b"], "rise", ["p1"], "fall"),
    ("p2b_p2_rise",     ["p2b"], "fall", ["p2"], "rise"),
    ("p2b_p2_fall",     ["p2b"], "rise", ["p2"], "fall"),
    ("p1_p2_gap",       ["p1"], "fall", ["p2"], "rise"),
    ("p2_p1_gap",       ["p2"], "fall", ["p1"], "rise"),
    ("p1_bank_fall",    ["p1"], "fall", BANK_LINES, "fall"),
    ("bank_rise_p2",    BANK_LINES, "rise", ["p2"], "rise"),
    ("early_bank_fall", EARLY_LINES, "fall", BANK_LINES, "fall"),
    ("p1e_early_fall",  ["p1e"], "fall", EARLY_LINES, "fall"),
    ("bank_early_rise", BANK_LINES, "rise", EARLY_LINES, "rise"),
    ("early_rise_p2",   EARLY_LINES, "rise", ["p2"], "rise"),
    ("p1_ckc_rise",     ["p1"], "rise", ["ckc"], "rise"),
    ("ckc_p1_fall",     ["ckc"], "fall", ["p1"], "fall"),
]


def paired_spacings(time, wave, level, start, span=0.5e-6):
    """Signed spacing of every paired edge after start, by pair name.

    Each edge of the second line is paired with the nearest edge of the
    first within span either side. Complementary lines such as p1b and p1
    cross within picoseconds of each other, and their order can differ
    between two views, so pairing with the last earlier edge alone would
    reach back a whole clock.
    """
    spacings = {}
    for name, first, first_edge, second, second_edge in PAIRS:
        references = np.sort(np.concatenate([crossings(time, wave[n], level, first_edge) for n in first]))
        targets = np.sort(np.concatenate([crossings(time, wave[n], level, second_edge) for n in second]))
        values = []
        for at in targets[targets > start]:
            near = references[np.abs(references - at) < span]
            if len(near):
                values.append(at - near[np.argmin(np.abs(near - at))])
        spacings[name] = np.array(values)
    return spacings


def line_order(time, wave, level, start):
    """Names of the bank lines in the order that they rise after start."""
    rises = [(at, name) for name in BANK_LINES for at in crossings(time, wave[name], level, "rise") if at > start]
    return [name for _, name in sorted(rises)]


def switching_instants(time, wave, level, start, stop, lines, merge=0.5e-9, clock=1e-6):
    """Distinct switching instants of the lines per clock, edges within merge counted once."""
    found = np.sort(np.concatenate([crossings(time, wave[n], level, d) for n in lines for d in ("rise", "fall")]))
    found = found[(found > start) & (found < stop)]
    if not len(found):
        raise MeasureError("no line switches in the window")
    instants = 1 + np.count_nonzero(np.diff(found) > merge)
    return instants / ((stop - start) / clock)


def compare_views(reference, view, level, start):
    """Worst spacing difference, sequence differences and the worst pair of two runs.

    reference and view are (time, wave) pairs of the same deck and stimulus.
    """
    ours = paired_spacings(*reference, level, start)
    theirs = paired_spacings(*view, level, start)
    worst, worst_name, missing = 0.0, "", 0
    for name in ours:
        count = min(len(ours[name]), len(theirs[name]))
        missing += abs(len(ours[name]) - len(theirs[name]))
        if count == 0:
            raise MeasureError(f"no {name} pair in one of the runs")
        difference = np.abs(ours[name][:count] - theirs[name][:count]).max()
        if difference > worst:
            worst, worst_name = difference, name
    order_a, order_b = line_order(*reference, level, start), line_order(*view, level, start)
    sequence = abs(len(order_a) - len(order_b)) + sum(a != b for a, b in zip(order_a, order_b))
    return worst, worst_name, missing, sequence


def main(argv):
    benches = {"startup": startup, "phases": phases}
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: {argv[0]} startup|phases [wrdata file]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{argv[1]}.txt")
    try:
        figures = benches[argv[1]](path)
    except MeasureError as error:
        print(f"edges.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
