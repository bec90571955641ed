#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro.py   whole-macro transients: tone and quiet
# ----------------------------------------------------------------------------
"""Run the whole macro from enable for 260 us and print its figures.

    python3 benches/macro.py tone      tone at the worst sampling phase
    python3 benches/macro.py quiet     no tone, banks set to +-0.3 V at the start
    python3 benches/macro.py slowbias  bias start-up slowed to its limit, run to READY
    python3 benches/macro.py views     timed view of the phases against the transistors
    python3 benches/macro.py capture   EN against the CLK edge, bisected to the capture boundary

NAKTONE_PHASES=transistor or view chooses the phase generator of the tone
and quiet runs. By default typ keeps every cell at transistor level and
the other corners take the timed view, whose delays come from a short
transistor run of the same deck made first.
"""

import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import detect, edges, ngspice, phase_view  # noqa: E402

# ---------------------------------------------------------------- timing
# Enable falls in the middle of CLK low, a quarter clock before the rising
# edge that captures it, far from the clock gate's capture boundary.
T_ENABLE  = 2.75e-6
T_WINDOW  = (200e-6, 260e-6)
CLOCK     = 1e-6
F_TONE    = 250e3
T_STOP    = T_ENABLE + T_WINDOW[1] + 0.5e-6
DUTY      = 0.01

# slowed bias start-up: 3.5 pF on the start-up node holds bias_ok back to
# about 10.5 us after enable at slow_cold, the budget's limit
SLOW_KICK_F    = 3.5e-12
SLOW_STOP      = T_ENABLE + 27e-6
SLOW_BIAS_MIN  = 9.5e-6

MAX_STEP  = 20e-9

# The ideal-op-amp run of the ladder puts the V3 samples on the peaks of a
# tone of phase 45 degrees, so a phase of 0 puts them at +-45 degrees, the
# worst case for a detector that samples four times per period.
TONE_PHASE_DEG = 0.0

PHASE_LEVEL = "spice/phase_gen.spice"
LEVELS = [PHASE_LEVEL, "spice/branch.spice", "spice/bank.spice",
          "spice/integrator1.spice", "spice/integrator2.spice",
          "spice/integrator3.spice", "spice/filter.spice", "spice/search.spice",
          "spice/naktone.spice"]
SEARCH_VIEW = "spice/search_cosim.spice"

BANK_NODES = ["vap", "van", "vbp", "vbn", "oap", "oan", "obp", "obn"]

# saved vectors and the names they are read back under
SIGNALS = [
    ("det", "v(det)"), ("ready", "v(ready)"), ("en", "v(en)"), ("clk", "v(clk)"),
    ("supply", "i(vsup)"), ("v3p", "v(xdut.v3p)"), ("v3n", "v(xdut.v3n)"),
    ("p1", "v(xdut.p1)"), ("p2", "v(xdut.p2)"),
    ("a0", "v(xdut.a0)"), ("b0", "v(xdut.b0)"), ("a1", "v(xdut.a1)"), ("b1", "v(xdut.b1)"),
    ("comp", "v(xdut.comp)"), ("cal", "v(xdut.cal)"),
    ("t0", "v(xdut.t0)"), ("t1", "v(xdut.t1)"), ("t2", "v(xdut.t2)"), ("t3", "v(xdut.t3)"),
    ("t4", "v(xdut.t4)"), ("bias_ok", "v(xdut.bias_ok)"),
    ("plate_p", "v(xdut.xfilter.xint3.xbank.oap)"), ("plate_n", "v(xdut.xfilter.xint3.xbank.oan)"),
    ("gclk", "v(xdut.gclk)"), ("p1b", "v(xdut.p1b)"), ("p2b", "v(xdut.p2b)"),
    ("p1e", "v(xdut.p1e)"), ("p2e", "v(xdut.p2e)"),
    ("a0b", "v(xdut.a0b)"), ("b0b", "v(xdut.b0b)"), ("a1b", "v(xdut.a1b)"), ("b1b", "v(xdut.b1b)"),
    ("a0e", "v(xdut.a0e)"), ("b0e", "v(xdut.b0e)"), ("a1e", "v(xdut.a1e)"), ("b1e", "v(xdut.b1e)"),
    ("ckc", "v(xdut.ckc)"),
]
SAVED = [vector for _, vector in SIGNALS]

# worst threshold of the comparator's own window, against which V3 must win
THRESHOLD_MAX_MV = 19.0

# quiet run: a burst of the tone while cal is high, which the reset must
# clear before READY, and the V3 left at READY
BURST_START    = 1e-6
BURST_PERIODS  = 2
RESET_LEFT_MAX = 5e-3

# transistor run that sets the view's delays: enable and ten clocks
VIEW_CLOCKS = 10
XDUT_PINS   = ["vdd", "0", "clk", "en", "inp", "inn", "det", "ready"]

# EN swept across this CLK rising edge, with the phases bench's lumped loads
CAPTURE_EDGE = 1.5e-6
PHASES_DECK  = "benches/phases.sp"

# phase figures that every long run prints and its own rows hold
LINE_FIGURES = ("gap_min_ns", "early_ns", "bank_edges_in_phase", "bank_state_errors",
                "vg_lead_ns", "vg_after_p1e_ns", "vg_rise_lead_ns", "vg_state_errors",
                "ckc_delay_ns", "min_pulse_ns")


def precharge_lines():
    """.ic lines that put +-0.3 V across every bank half before enable."""
    lines = []
    for integrator in (1, 2, 3):
        prefix = "xdut.xfilter.xint%d.xbank" % integrator
        for bank in ("a", "b"):
            for side, sign in (("p", 1), ("n", -1)):
                # output plate above the virtual-ground plate on one half,
                # below it on the other: a differential 0.6 V per bank
                lines.append(".ic v(%s.v%s%s)=0.3 v(%s.o%s%s)=%.2f"
                             % (prefix, bank, side, prefix, bank, side, 0.3 + 0.3 * sign))
    return lines


def burst_lines(kind, vin_pp):
    """Input sources in series with the tone: a burst while cal is high in the quiet run.

    The power-down holds clear every bank before enable, so only a charge
    that arrives while cal is high tests the cal-time reset. The second
    source starts a whole number of tone periods later and cancels the first.
    """
    if kind != "quiet":
        return ["vburstp tp inp 0", "vburstn tn inn 0"]
    amplitude, start = vin_pp / 4, T_ENABLE + BURST_START
    stop = start + BURST_PERIODS / F_TONE
    return ["", "* tone burst during calibration",
            "vburstp tp bp sin(0 %g %g %g)" % (amplitude, F_TONE, start),
            "vburstq bp inp sin(0 %g %g %g)" % (-amplitude, F_TONE, stop),
            "vburstn tn bn sin(0 %g %g %g)" % (-amplitude, F_TONE, start),
            "vburstm bn inn sin(0 %g %g %g)" % (amplitude, F_TONE, stop)]


def deck(kind, vdd, vin_pp, root, view=None, stop=None, saved=None, output="macro.txt"):
    """The whole-macro deck; view, if given, replaces the phase generator."""
    stop = stop_time(kind) if stop is None else stop
    saved = SAVED if saved is None else saved
    header = ngspice.environment("SIGNOFF_HEADER")
    netlist = ngspice.environment("SIGNOFF_NETLIST")
    amplitude = vin_pp / 4 if kind == "tone" else 0.0
    lines = [
        "naktone whole macro, %s" % kind,
        ".include %s" % header,
        ".include %s" % netlist,
    ]
    # the co-simulation view names its compiled RTL under $ROOT
    with open(os.path.join(root, SEARCH_VIEW)) as handle:
        lines += [handle.read().replace("$ROOT", root)]
    levels = [view if view and level == PHASE_LEVEL else os.path.join(root, level) for level in LEVELS]
    lines += [".include %s" % level for level in levels]
    lines += [
        "* The co-simulated logic cuts trtol to 1 for the whole deck. Runs with",
        "* the default of 7 stopped with a time step too small after 50 to 75 us.",
        ".options method=gear",
        "* Stack nodes inside the standard cells sit between two off transistors",
        "* in power-down, and at -40 C their leakage is too small for the operating",
        "* point. The OSDI models carry no gmin, so rshunt stands in for it.",
        ".options rshunt=1e12",
        "",
        "* supplies: the macro alone on vsup",
        "vsup  vdd   0 %g" % vdd,
        "vbench vddb 0 %g" % vdd,
        "",
        "* clock and enable through real buffers",
        "vclk  clks  0 pulse(0 %g 0 1n 1n 499n 1u)" % vdd,
        "xbclk clk   clks vddb 0 sg13g2_buf_4",
        "ven   ens   0 pwl(0 0 %g 0 %g %g)" % (T_ENABLE, T_ENABLE + 100e-12, vdd),
        "xben  en    ens  vddb 0 sg13g2_buf_1",
        "",
        "* differential tone at 0.6 V common mode through 1 kOhm",
        "vinp  sp    0 sin(0.6 %g %g 0 0 %g)" % (amplitude, F_TONE, TONE_PHASE_DEG),
        "vinn  sn    0 sin(0.6 %g %g 0 0 %g)" % (-amplitude, F_TONE, TONE_PHASE_DEG),
        "rinp  sp    tp  1k",
        "rinn  sn    tn  1k",
        "",
        "xdut vdd 0 clk en inp inn det ready naktone",
        "cdet  det   0 10f",
        "cready ready 0 10f",
        "",
    ]
    # The view holds no transistor flip-flop, so it needs no breakpoints.
    if not view:
        lines.append(ngspice.clock_ticks(stop))
    lines += burst_lines(kind, vin_pp)
    if kind == "quiet":
        lines += ["", "* banks pre-charged before enable"] + precharge_lines()
    if kind == "slowbias":
        lines += ["", "* bias start-up slowed to its limit",
                  "cslow xdut.xbias.kick 0 %g" % SLOW_KICK_F,
                  "* At the default reltol this run stopped at 18 us during calibration,",
                  "* likely as the offset bench did in the comparator's regeneration.",
                  "* This short run can afford the tighter tolerance.",
                  ".options reltol=1e-4"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save " + " ".join(saved),
        "tran %g %g" % (MAX_STEP, stop),
        "wrdata %s " % output + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stop_time(kind):
    return {"slowbias": SLOW_STOP, "views": T_ENABLE + VIEW_CLOCKS * CLOCK}.get(kind, T_STOP)


def phase_mode(corner):
    mode = os.environ.get("NAKTONE_PHASES") or ("transistor" if corner == "typ" else "view")
    if mode not in ("transistor", "view"):
        raise ngspice.SimulationError("NAKTONE_PHASES is %r, not transistor or view" % mode)
    return mode


def phase_vectors(root):
    """ngspice vector of every phase generator net in the whole-macro deck."""
    netlist = phase_view.Netlist(os.path.join(root, PHASE_LEVEL))
    ports, instances = phase_view.read_subckt(os.path.join(root, "spice/naktone.spice"), "naktone")
    placed = [instance for instance in instances if instance.kind == netlist.name]
    if len(placed) != 1:
        raise ngspice.SimulationError("naktone places %d phase generators" % len(placed))
    outer = dict(zip(netlist.ports, placed[0].pins))
    top = dict(zip(ports, XDUT_PINS))
    vectors = {}
    for net in netlist.nets():
        if net not in outer:
            vectors[net] = "v(xdut.%s.%s)" % (placed[0].name.lower(), net)
        elif outer[net] in top:
            vectors[net] = "v(%s)" % top[outer[net]]
        else:
            vectors[net] = "v(xdut.%s)" % outer[net]
    return netlist, vectors


def build_view(work, kind, vdd, vin_pp, root):
    """Transistor run of the first clocks, then the view with its delays."""
    netlist, vectors = phase_vectors(root)
    names = sorted(vectors)
    stop = T_ENABLE + VIEW_CLOCKS * CLOCK
    ngspice.run(work, "view_delays", deck(kind, vdd, vin_pp, root, stop=stop,
                                          saved=[vectors[n] for n in names], output="view_delays.txt"))
    time, waves = edges.read_wrdata(os.path.join(work, "view_delays.txt"), names)
    delays, ramp = phase_view.measure(netlist, time, waves, vdd, T_ENABLE)
    path = os.path.join(work, "phase_view.spice")
    header = ("* phase_view.spice  timed view of the phase generator, written by benches/phase_view.py\n"
              "* from %s and the transistor run view_delays.sp at this corner" % PHASE_LEVEL)
    with open(path, "w") as handle:
        handle.write(phase_view.write(netlist, delays, ramp, header))
    with open(os.path.join(work, "phase_view.txt"), "w") as handle:
        handle.write(phase_view.report(netlist, delays, ramp))
    return path


def views():
    """The view against the transistor netlist in the whole macro, first clocks."""
    root = os.getcwd()
    work = ngspice.environment("SIGNOFF_DIR")
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    view = build_view(work, "views", vdd, 0.0, root)
    netlist, vectors = phase_vectors(root)
    names = sorted(vectors)
    ports = [name for name in netlist.ports if name not in phase_view.SUPPLIES]
    ngspice.run(work, "view_lines", deck("views", vdd, 0.0, root, view=view,
                                         saved=[vectors[n] for n in ports], output="view_lines.txt"))
    reference = edges.read_wrdata(os.path.join(work, "view_delays.txt"), names)
    timed = edges.read_wrdata(os.path.join(work, "view_lines.txt"), ports)
    level = 0.5 * vdd
    start = edges.first_crossing(*timed[:1], timed[1]["gclk"], level, "rise", T_ENABLE)
    worst, pair, missing, sequence = edges.compare_views(reference, timed, level, start)
    print("worst pair: %s" % pair, file=sys.stderr)
    keep = timed[0] > start
    lines = {name: timed[1][name][keep] for name in edges.BANK_LINES}
    gates = {name: timed[1][name][keep] for name in ("p1", "p2")}
    stop = stop_time("views")
    print("view_spacing_error_ns = %.4f" % (worst * 1e9))
    print("view_missing_pairs = %d" % missing)
    print("view_sequence_errors = %d" % sequence)
    print("view_edges_in_phase = %d" % edges.edges_inside(timed[0][keep], lines, gates, level))
    for label, (time, wave) in (("view", timed), ("transistor", reference)):
        print("instants_per_clock_%s = %.2f"
              % (label, edges.switching_instants(time, wave, level, start, stop, ports)))


def capture():
    """Where the clock gate's latch, which the view leaves out, captures EN."""
    root = os.getcwd()
    work = ngspice.environment("SIGNOFF_DIR")
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    boundary = capture_boundary(work, vdd, root)
    print("en_capture_ns = %.3f" % (boundary * 1e9))
    print("enable_margin_ns = %.1f" % ((CLOCK - T_ENABLE % CLOCK - boundary) * 1e9))


def phase_loads(root):
    """The lumped line loads of the phases bench, as its deck gives them."""
    with open(os.path.join(root, PHASES_DECK)) as handle:
        loads = [line.split() for line in handle if line[:1] in "cC"]
    if not loads or any(len(words) != 4 or words[2] != "0" for words in loads):
        raise ngspice.SimulationError("%s: no lumped loads to ground in the form C name net 0 value"
                                      % PHASES_DECK)
    return loads


def capture_deck(vdd, root, lead):
    """The phase generator alone, EN rising `lead` before a CLK rising edge."""
    header = ngspice.environment("SIGNOFF_HEADER")
    netlist = ngspice.environment("SIGNOFF_NETLIST")
    edge = CAPTURE_EDGE
    loads = [" ".join(words) for words in phase_loads(root)]
    return "\n".join([
        "naktone phase generator, EN against the CLK edge",
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % os.path.join(root, PHASE_LEVEL),
        ".options method=gear rshunt=1e12",
        "vdut  vdd  0 %g" % vdd,
        "vbench vddb 0 %g" % vdd,
        "vclk  clks 0 pulse(0 %g %g 1n 1n 499n 1u)" % (vdd, edge % CLOCK),
        "xbclk clk  clks vddb 0 sg13g2_buf_4",
        "ven   ens  0 pwl(0 0 %.6e 0 %.6e %g)" % (edge - lead, edge - lead + 100e-12, vdd),
        "xben  en   ens vddb 0 sg13g2_buf_1",
        "xdut clk en gclk p1 p1b p2 p2b p1e p2e a0 a0b a1 a1b b0 b0b b1 b1b",
        "+ a0e a1e b0e b1e ckc vdd 0 phase_gen",
    ] + loads + [
        ngspice.clock_ticks(edge + 1.2 * CLOCK),
        ".control",
        "set num_threads=1",
        "save v(clk) v(en) v(xdut.started)",
        "tran 1n %g" % (edge + 1.2 * CLOCK),
        "wrdata capture.txt v(clk) v(en) v(xdut.started)",
        ".endc",
        ".end",
    ]) + "\n"


def captured(work, vdd, root, lead):
    """Whether the CLK edge after EN starts the generator, and EN's real lead at the pins."""
    ngspice.run(work, "capture", capture_deck(vdd, root, lead))
    time, wave = edges.read_wrdata(os.path.join(work, "capture.txt"), ["clk", "en", "started"])
    level = 0.5 * vdd
    en = edges.first_crossing(time, wave["en"], level, "rise", time[0])
    clock = edges.crossings(time, wave["clk"], level, "rise")
    clock = clock[clock > CAPTURE_EDGE - 0.5 * CLOCK]
    started = edges.first_crossing(time, wave["started"], level, "rise", en)
    return started < clock[0] + 0.5 * CLOCK, clock[0] - en


def capture_boundary(work, vdd, root, steps=8, span=2e-9):
    """Lead of EN over the CLK edge at the pins below which that edge misses it."""
    early, late = span, -span
    hit, _ = captured(work, vdd, root, early)
    miss, _ = captured(work, vdd, root, late)
    if not hit or miss:
        raise detect.MeasureError("EN %g ns before the CLK edge was %s and %g ns after it was %s"
                                  % (span * 1e9, "caught" if hit else "missed",
                                     span * 1e9, "caught" if miss else "missed"))
    for _ in range(steps):
        middle = 0.5 * (early + late)
        hit, lead = captured(work, vdd, root, middle)
        if hit:
            early, at_pins = middle, lead
        else:
            late = middle
    return at_pins if early != span else captured(work, vdd, root, early)[1]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(kind):
    root = os.getcwd()
    work = ngspice.environment("SIGNOFF_DIR")
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    vin_pp = float(os.environ.get("SIGNOFF_VIN_PP", "0.1"))
    corner = ngspice.environment("SIGNOFF_CORNER")

    # The slowed-bias run ends at READY and keeps every cell at transistor level.
    view = None
    if kind != "slowbias" and phase_mode(corner) == "view":
        used = cpu_seconds()
        view = build_view(work, kind, vdd, vin_pp, root)
        print("view_cpu_s = %.1f" % (cpu_seconds() - used))
    print("phase_view = %d" % bool(view))

    stop = stop_time(kind)
    used = cpu_seconds()
    failure = None
    try:
        ngspice.run(work, "macro", deck(kind, vdd, vin_pp, root, view=view))
    except ngspice.SimulationError as error:
        failure = error
    try:
        t, wave = load(work)
    except (OSError, ValueError, detect.MeasureError) as error:
        sys.exit("macro.py: %s; no waveform to read (%s)" % (failure or "run failed", error))
    print("stop_us = %.3f" % (t[-1] * 1e6))
    print("cpu_s_per_us = %.2f" % ((cpu_seconds() - used) / (t[-1] * 1e6)))
    if failure or t[-1] < stop * 0.999:
        sys.exit("macro.py: the transient stopped at %.3f us of %.3f us (%s)"
                 % (t[-1] * 1e6, stop * 1e6, failure or "short record"))
    return t, wave, vdd, vin_pp


def load(work):
    """Saved waveforms of a run, by name, with the supply current positive."""
    data = np.loadtxt(os.path.join(work, "macro.txt"), ndmin=2)
    if data.shape[1] != 2 * len(SIGNALS):
        raise detect.MeasureError("macro.txt holds %d columns, not %d" % (data.shape[1], 2 * len(SIGNALS)))
    wave = {name: data[:, 2 * k + 1] for k, (name, _) in enumerate(SIGNALS)}
    wave["supply"] = -wave["supply"]
    wave["v3"] = wave["v3p"] - wave["v3n"]
    return data[:, 0], wave


def reset_check(t, wave, level, t_en, t_ready):
    """V3 left at READY by the burst during cal, and a search that moved its bits."""
    burst_end = t_en + BURST_START + BURST_PERIODS / F_TONE
    if burst_end > t_ready - CLOCK:
        raise detect.MeasureError("READY came %.2f us after enable, before the burst ended"
                                  % ((t_ready - t_en) * 1e6))
    # first held V3 after the reset is released, in the middle of p1
    held = detect.first_rise(t, wave["clk"], level, after=t_ready) + 0.25 * CLOCK
    left = abs(detect.sample(t, wave["v3"], [held])[0])
    print("v3_at_ready_mv = %.2f" % (left * 1e3))
    if left > RESET_LEFT_MAX:
        raise detect.MeasureError("the cal-time reset left %.1f mV on V3" % (left * 1e3))
    bits = [detect.sample(t, wave["t%d" % bit], [held])[0] > level for bit in range(5)]
    print("trim_code = %d" % sum(bit << k for k, bit in enumerate(bits)))
    if len(set(bits)) == 1:
        raise detect.MeasureError("all five search bits ended %s" % ("high" if bits[0] else "low"))


def line_figures(t, wave, vdd):
    """The phases bench's figures on the run's own lines."""
    record = {name: wave[name] for name in edges.PHASES if name in wave}
    record["vdd"] = np.full_like(t, vdd)
    return dict(edges.phase_figures(t, record))


def slow_start(t, wave, vdd):
    """bias_ok and READY after enable, for a run whose bias start was slowed."""
    level = 0.5 * vdd
    t_en = detect.first_rise(t, wave["en"], level)
    t_ok = detect.first_rise(t, wave["bias_ok"], level, after=t_en)
    if t_ok - t_en < SLOW_BIAS_MIN:
        raise detect.MeasureError("bias_ok rose %.2f us after enable, so the start-up was not "
                                  "slowed to its limit" % ((t_ok - t_en) * 1e6))
    t_ready = detect.first_rise(t, wave["ready"], level, after=t_ok)
    return [("bias_ok_us", (t_ok - t_en) * 1e6), ("cal_done_us", (t_ready - t_en) * 1e6)]


def figures(kind, t, wave, vdd, vin_pp):
    level = 0.5 * vdd
    t_en = detect.first_rise(t, wave["en"], level)
    if kind == "slowbias":
        search = detect.search_errors(t, wave["clk"], wave["cal"], wave["comp"],
                                      [wave["t%d" % bit] for bit in range(5)], level, t_en)
        print("search_bit_errors = %d" % search)
        if search:
            raise detect.MeasureError("the run's search bits are wrong")
        for name, value in slow_start(t, wave, vdd):
            print("%s = %.3f" % (name, value))
        return
    start, stop = t_en + T_WINDOW[0], t_en + T_WINDOW[1]

    # the run's own logic: bank lines in order, search bits as decided
    lines = {name: wave[name] for name in ("a0", "b0", "a1", "b1")}
    sequence = detect.line_sequence_errors(t, lines, wave["p2"], level, t_en + 5 * CLOCK, stop)
    search = detect.search_errors(t, wave["clk"], wave["cal"], wave["comp"],
                                  [wave["t%d" % bit] for bit in range(5)], level, t_en)
    print("bank_sequence_errors = %d" % sequence)
    print("search_bit_errors = %d" % search)
    if sequence or search:
        raise detect.MeasureError("the run's bank lines or search bits are wrong")

    # the run's own line spacings, as the phases bench takes them
    lines = line_figures(t, wave, vdd)
    for name in LINE_FIGURES:
        print("%s = %.4g" % (name, lines[name]))
    if lines["bank_edges_in_phase"]:
        raise detect.MeasureError("%d bank-line edges fall inside a phase" % lines["bank_edges_in_phase"])

    # DET changes on falling clock edges and is read on the rising edge after
    read = detect.first_rise(t, wave["clk"], level, after=start)
    trips = detect.trips_per_period(t, wave["det"], vdd, start, stop, CLOCK, 1 / F_TONE, read=read)
    t_ready = detect.first_rise(t, wave["ready"], level, after=t_en)
    if kind == "quiet":
        plate = wave["plate_p"] - wave["plate_n"]
        print("precharge_mv = %.1f" % (detect.sample(t, plate, [t[0] + 1e-9])[0] * 1e3))
        print("plate_at_enable_mv = %.2f" % (detect.sample(t, plate, [t_en])[0] * 1e3))
        print("cal_done_us = %.3f" % ((t_ready - t_en) * 1e6))
        reset_check(t, wave, level, t_en, t_ready)
        print("trips = %d" % trips.sum())
        return
    print("min_trips_per_period = %d" % trips.min())
    print("cal_done_us = %.3f" % ((t_ready - t_en) * 1e6))
    active = detect.mean(t, wave["supply"], start, stop)
    print("i_active_ua = %.3f" % (active * 1e6))

    # one burst of this run in every 1/DUTY bursts, power-down in between
    burst = detect.mean(t, wave["supply"], t_en, stop)
    asleep = detect.mean(t, wave["supply"], 0.2e-6, t_en - 0.1e-6)
    print("i_duty_ua = %.4f" % ((DUTY * burst + (1 - DUTY) * asleep) * 1e6))

    # V3 is held through p1, so read it once per clock in the middle of p1
    times = read + 0.25e-6 + np.arange(int(round((stop - start) / CLOCK))) * CLOCK
    samples = detect.sample(t, wave["v3"], times)
    amplitude = detect.tone_amplitude(samples, CLOCK, F_TONE)
    worst = amplitude * np.cos(np.pi / 4)
    print("v3_amplitude_mv = %.2f" % (amplitude * 1e3))
    print("v3_worst_mv = %.2f" % (worst * 1e3))
    print("v3_worst_margin_mv = %.2f" % (worst * 1e3 - THRESHOLD_MAX_MV))
    print("gain_tran_db = %.3f" % (20 * np.log10(amplitude / (vin_pp / 2))))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("tone", "quiet", "slowbias", "views", "capture"):
        sys.exit(__doc__)
    kind = sys.argv[1]
    try:
        if kind == "views":
            views()
        elif kind == "capture":
            capture()
        else:
            figures(kind, *run(kind))
    except (detect.MeasureError, edges.MeasureError, phase_view.ViewError, ngspice.SimulationError) as error:
        sys.exit("macro.py: %s" % error)


if __name__ == "__main__":
    main()
