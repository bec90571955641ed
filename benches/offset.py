#!/usr/bin/env python3
# ============================================================================
# offset.py  comparator trim search and offset figures
# ============================================================================
#   python3 benches/offset.py residual   the search, then the trip point at its code
#   python3 benches/offset.py trim       the same, the codes either side of it,
#                                        codes 12 and 20, and the threshold

import math
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import trim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- settings
SEARCH_END_US  = 12.9     # ready is expected on the falling edge at 11.98 us
TRIAL_US       = 1.0      # trials on the search's own 1 MHz clock
READ_US        = 0.6      # read point in the clock period, 100 ns after the strobe rises
TOLERANCE_MV   = 0.05
LIMIT_MV       = 60.0
LSB_GUESS_MV   = 1.4
STEP_MV        = 1.0      # first step away from a guess, doubled until the decision flips
THRESHOLD_STEP_MV = 2.0
COMMON_V       = 0.6      # VOCM, the input common mode at every supply
LOW_CODE       = 12
HIGH_CODE      = 20
MAX_CODE       = 31

HEAD = """\
* offset bench, {mode}: trim search, then trip points by bisection
.include {header}
.include {netlist}
.include {search}
.include {wrapper}
* XSPICE tightens trtol to 1, which stalls the step at slow_cold clock edges,
* while 7 moves slow_cold trip points by several mV. 3 is stable at all three.
* At reltol 1e-4 the step grew past 1 ns through the latch's regeneration and
* then collapsed in about one sample in twenty.
.option method=gear reltol=1e-5 xtrtol=3

* supply, references and inputs at the 0.6 V common mode
vdd  vdd  0 {{vdd}}
vcm  cmr  0 {common}
rcm  cmr  vocm 1k
ccm  vocm 0 2p
vinp sinp 0 dc {common}
vinn sinn 0 dc {common}
rinp sinp inp 1k
rinn sinn inn 1k
* filter output loads (estimate)
cinp inp 0 150f
cinn inn 0 150f

* clock, enable and bias_ok
vck   ckr  0 pulse(0 {{vdd}} 0.5u 0.2n 0.2n 0.48u 1u)
xbck  cks  ckr  vdd 0 sg13g2_buf_1
ven  enr 0 pwl(0 0 0.3u 0 0.302u {{vdd}})
xben en enr vdd 0 sg13g2_buf_1

* search logic
xsearch cks en en out cal_s calb_s thr_s t0_s t1_s t2_s t3_s t4_s ready det vdd 0 search
* bank switch loads on cal and calb, estimated
ccal  cal_s  0 300f
ccalb calb_s 0 300f
cready ready 0 10f
cdet   det   0 10f

* bench control: sel=0 gives the search, sel=1 the fixed levels
* Each level is altered between trials, so it reaches its cell through
* 10 kOhm and 2 fF as an edge. A level stepped straight onto a cell's
* gate stopped one slow_cold sample with a time step too small.
{levels}xbsel sel selr vdd 0 sg13g2_buf_1
"""

# The residual is taken at the search's own code, which its outputs hold
# after READY. Only the threshold, which the search turns on at READY, is
# held off by the bench.
RESIDUAL = """\
xmthr thr thr_s bthr sel vdd 0 sg13g2_mux2_1
xdut inp inn vocm cks cal_s thr t0_s t1_s t2_s t3_s t4_s vdd out vdd 0 comparator
.end
"""

# The trim's trials hold any code.
TRIM = """\
xmcal cal cal_s bcal sel vdd 0 sg13g2_mux2_1
xmthr thr thr_s bthr sel vdd 0 sg13g2_mux2_1
xmt0  t0  t0_s  bt0  sel vdd 0 sg13g2_mux2_1
xmt1  t1  t1_s  bt1  sel vdd 0 sg13g2_mux2_1
xmt2  t2  t2_s  bt2  sel vdd 0 sg13g2_mux2_1
xmt3  t3  t3_s  bt3  sel vdd 0 sg13g2_mux2_1
xmt4  t4  t4_s  bt4  sel vdd 0 sg13g2_mux2_1
xdut inp inn vocm cks cal thr t0 t1 t2 t3 t4 vdd out vdd 0 comparator
.end
"""


# each mode's end of the deck, and the bench level sources that it alters
# with the nodes that they drive
MODES = {"residual": (RESIDUAL, [("vsel", "selr"), ("vbthr", "bthr")]),
         "trim": (TRIM, [("vsel", "selr"), ("vbcal", "bcal"), ("vbthr", "bthr")] +
                  [(f"vbt{bit}", f"bt{bit}") for bit in range(5)])}


def level_lines(levels):
    """Level sources, each through 10 kOhm and 2 fF to the node it drives."""
    sources = [f"{name:<5} {name[1:] + 'v':<5} 0 dc 0" for name, _ in levels]
    resistors = [f"r{name[1:]:<4} {name[1:] + 'v':<5} {node:<4} 10k" for name, node in levels]
    capacitors = [f"c{name[1:]:<4} {node:<5} 0 2f" for name, node in levels]
    return "\n".join(sources + resistors + capacitors) + "\n"


def deck_text(mode, header, netlist, search, wrapper):
    end, levels = MODES[mode]
    head = HEAD.format(mode=mode, header=header, netlist=netlist, search=search,
                       wrapper=wrapper, levels=level_lines(levels), common=COMMON_V)
    return head + end


# ---------------------------------------------------------------- ngspice session
class Session:
    def __init__(self, deck, workdir):
        self.counter = 0
        self.log = open(workdir / "ngspice.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)],
            cwd=workdir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, commands):
        self.counter += 1
        marker = f"@@end{self.counter}"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise trim.MeasureError("ngspice stopped unexpectedly")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        for line in lines:
            lowered = line.lower()
            if "error" in lowered or "timestep too small" in lowered:
                raise trim.MeasureError(f"ngspice: {line.strip()}")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        finally:
            self.log.close()


# ---------------------------------------------------------------- bench
class Bench:
    def __init__(self, session, vdd, trace, mode):
        self.session = session
        self.trace = trace
        self.vdd = vdd
        self.mode = mode
        self.now_us = 0.0

    def advance_to(self, stop_us, first=False):
        if stop_us <= self.now_us + 1e-3:
            raise trim.MeasureError(f"stop time {stop_us} us is not ahead of {self.now_us} us")
        commands = ["delete all", f"stop when time >= {stop_us:.4f}u"]
        if first:
            # A 10 ns step limit avoids step collapse at the decision edges,
            # seen at typ in 2 of 20 samples with 20 ns.
            commands += ["save v(out) v(ready) v(cal_s) v(thr_s) v(t0_s) v(t1_s) "
                         "v(t2_s) v(t3_s) v(t4_s)",
                         "tran 10n 200u"]
        else:
            commands += ["resume"]
        names = ["out", "ready", "cal_s", "thr_s", "t0_s", "t1_s", "t2_s", "t3_s", "t4_s"]
        for name in names:
            commands += [f"let probe = v({name})[length(time)-1]",
                         f"echo @@ {name} $&probe"]
        commands += ["let probe = time[length(time)-1]", "echo @@ time $&probe"]
        values = trim.parse_values(self.session.run(commands))
        stopped_us = trim.take(values, "time") * 1e6
        if not -1e-6 <= stopped_us - stop_us < 0.03:
            raise trim.MeasureError(f"transient stopped at {stopped_us} us, not {stop_us} us")
        self.now_us = stop_us
        return values

    def set_source(self, name, volts):
        self.session.run([f"alter {name} dc={volts:.9g}"])

    def hold(self, code, threshold):
        """Levels for a trial; in residual mode the search's outputs hold the code."""
        self.set_source("vbthr", self.vdd if threshold else 0.0)
        if self.mode == "trim":
            self.set_source("vbcal", 0.0)
            for bit in range(5):
                self.set_source(f"vbt{bit}", self.vdd if (code >> bit) & 1 else 0.0)
        self.set_source("vsel", self.vdd)

    def decide(self, offset_mv):
        half = 0.5 * offset_mv * 1e-3
        self.set_source("vinp", COMMON_V + half)
        self.set_source("vinn", COMMON_V - half)
        trial = math.floor((self.now_us - READ_US) / TRIAL_US + 1e-6) + 1
        values = self.advance_to(READ_US + trial * TRIAL_US)
        tripped = trim.logic_level(trim.take(values, "out"), self.vdd) == 1
        self.trace.write(f"{self.now_us:8.2f} {offset_mv:+10.4f} {int(tripped)}\n")
        return tripped

    def trip(self, code, threshold, guess_mv, step_mv=STEP_MV):
        self.trace.write(f"# code {code} threshold {int(threshold)}\n")
        self.hold(code, threshold)
        return trim.find_trip(self.decide, guess_mv, step_mv, TOLERANCE_MV, LIMIT_MV)


def search_code(bench):
    values = bench.advance_to(SEARCH_END_US, first=True)
    vdd = bench.vdd
    if trim.logic_level(trim.take(values, "ready"), vdd) != 1:
        raise trim.MeasureError("the search did not assert ready")
    if trim.logic_level(trim.take(values, "cal_s"), vdd) != 0:
        raise trim.MeasureError("cal still high after the search")
    bits = [trim.take(values, f"t{bit}_s") for bit in range(5)]
    return trim.decode_code(bits, vdd)


def trim_figures(bench, code):
    """Trip points next to the final code and over codes 12 to 20, and the threshold."""
    # trip points in mV of v(inp) - v(inn), out=1 above the trip point,
    # each code measured once
    trips = {}

    def trip_at(trial_code, guess):
        if trial_code not in trips:
            trips[trial_code] = bench.trip(trial_code, False, guess)
        return trips[trial_code]

    residual = trip_at(code, 0.0)
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour <= MAX_CODE:
            trip_at(neighbour, residual + (neighbour - code) * LSB_GUESS_MV)
    at_low = trip_at(LOW_CODE, residual + (LOW_CODE - code) * LSB_GUESS_MV)
    at_high = trip_at(HIGH_CODE, at_low + (HIGH_CODE - LOW_CODE) * LSB_GUESS_MV)
    with_threshold = bench.trip(code, True, residual + 10 * LSB_GUESS_MV, THRESHOLD_STEP_MV)

    lsb = trim.lsb_step(at_low, at_high, LOW_CODE, HIGH_CODE)
    # The trim is balanced half way between codes 15 and 16, which the
    # straight line through codes 12 and 20 gives as the untrimmed offset.
    return [("residual_mv", trim.residual_magnitude(residual)),
            ("raw_offset_mv", 0.5 * (at_low + at_high) - 0.5 * lsb),
            ("lsb_mv", lsb),
            ("step_max_mv", trim.largest_step(trips, code)),
            ("threshold_mv", trim.threshold_step(with_threshold, residual))]


def main(mode):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # models and the wrapper with the project root filled in
    ngspice.write_spiceinit(workdir)
    wrapper = (ROOT / "spice" / "search_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (workdir / "search_cosim.spice").write_text(wrapper)
    deck = workdir / "offset.sp"
    deck.write_text(deck_text(mode, header, netlist, workdir / "search_cosim.spice",
                              ROOT / "spice" / "search.spice"))

    session = Session(deck, workdir)
    try:
        session.run(["set num_threads=1"])
        with open(workdir / "trials.txt", "w") as trace:
            bench = Bench(session, vdd, trace, mode)
            code = search_code(bench)
            if mode == "residual":
                figures = [("residual_mv", trim.residual_magnitude(bench.trip(code, False, 0.0)))]
            else:
                figures = trim_figures(bench, code)
    finally:
        session.close()

    print(f"code = {code}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        print("usage: offset.py residual|trim", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (trim.MeasureError, KeyError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
