#!/usr/bin/env python3
# ============================================================================
# stability.py   op-amp loop margins by transient tone injection
# ============================================================================
#
# All three integrators use the same ota in networks no heavier than the
# one below, so this network covers every op-amp of the filter.

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loopgain  # noqa: E402
import ngspice  # noqa: E402

# ---------------------------------------------------------------- settings
TONES_MHZ = [0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5, 5.5, 6, 7, 8, 10, 12, 15, 20]
DM_VOLT   = 2e-3      # per tone, differential
DM_AMP    = 40e-9     # per tone, differential
CM_VOLT   = 2e-3
CM_AMP    = 10e-9

EN_US     = 0.3       # enable rises
RESET_US  = 6.3       # banks released
FREEZE_US = 7.0       # last clock period starts, p2 then stays high
RAMP_US   = 0.2
SETTLE_US = 1.0
WINDOW_US = 2.0
VOLT_US   = 8.0       # voltage injection segment starts
AMP_US    = VOLT_US + SETTLE_US + WINDOW_US
STEP_NS   = 0.5

# The open-loop gain is read at DC after the tones: a charge on the
# virtual grounds sets the differential output near +0.2 V and then near
# -0.2 V, and the gain is the output's step over the input's.
DC_US     = AMP_US + SETTLE_US + WINDOW_US
DC_AMP    = 50e-9
PUSH_US   = 1.4
FIRST_US  = (DC_US + PUSH_US + SETTLE_US, DC_US + PUSH_US + SETTLE_US + WINDOW_US)
SECOND_US = (FIRST_US[1] + 2 * PUSH_US + SETTLE_US, FIRST_US[1] + 2 * PUSH_US + SETTLE_US + WINDOW_US)
STOP_US   = SECOND_US[1]

LEAK_US   = (0.1, 0.3)
SUPPLY_US = (7.85, 7.98)


# ---------------------------------------------------------------- probe copy
def probe_copy(netlist):
    """Copy of ota whose CMFB gate is brought out as an extra port.

    The loop is opened between vcmfb and the gate of the one pMOS it
    drives, which is the only point of the CMFB loop a testbench can
    reach.  Nothing else in the cell changes.
    """
    match = re.search(r"^\.subckt\s+ota\s+(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise RuntimeError("no ota subcircuit in the netlist")
    lines = match.group(0).splitlines()

    found = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 5 and fields[2].lower() == "vcmfb" and fields[5].lower() == "sg13_lv_pmos":
            fields[2] = "vcmg"
            lines[index] = " ".join(fields)
            found += 1
    if found != 1:
        raise RuntimeError(f"expected one pMOS gated by vcmfb in ota, found {found}")

    lines[0] = re.sub(r"^\.subckt\s+ota\b", ".subckt ota_probe", lines[0], flags=re.I) + " vcmfb vcmg"
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- stimulus
def tones(amplitude, start_us):
    """B-source expression of the ramped multitone starting at start_us."""
    start = start_us * 1e-6
    stop = start + (SETTLE_US + WINDOW_US) * 1e-6
    count = len(TONES_MHZ)
    terms = []
    for k, frequency in enumerate(TONES_MHZ):
        phase = -np.pi * k * (k - 1) / count
        terms.append(f"sin({2 * np.pi * frequency * 1e6:.9e}*(time-{start:.9e})+{phase:.6f})")
    envelope = f"u(time-{start:.9e})*u({stop:.9e}-time)*min(1,(time-{start:.9e})/{RAMP_US * 1e-6:.3e})"
    return f"{amplitude:.4e}*{envelope}*(\n+ " + "\n+ +".join(terms) + ")"


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e-6:.6e} {v}" for t, v in points) + ")"


def clock(vdd, phase, invert):
    """1 MHz phase from the enable, then held in the integrating phase."""
    low, high = (vdd, 0) if invert else (0, vdd)
    rise, fall = (0.01, 0.49) if phase == 1 else (0.51, 0.99)
    edge = 1e-4
    last = int(np.ceil(FREEZE_US - EN_US))
    points = [(0, low)]
    for period in range(last + 1):
        begin = EN_US + period
        points += [(begin + rise, low), (begin + rise + edge, high)]
        if period == last and phase == 2:
            break
        points += [(begin + fall, high), (begin + fall + edge, low)]
    return pwl(points)


DECK = """\
* stability bench: ota in the integrating-phase network
.include {header}
.include {netlist}
.include {probe}

*---------------------------------------------------------------- network
* one side: feedback and damping caps, input sampling caps, next stage
.subckt side vg out vocm vcmi vdd vss
cwire_vg vg vss 20f
cwire_out out vss 50f
xswf vfa vdd vg vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcf vfb vfa cap_cmim w=20.6u l=20.6u m=1
xcd vfb vfa cap_cmim w=5.1u l=5.1u m=1
xtfn vfb vdd out vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xtfp vfb vss out vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsws vsa vdd vg vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcs vsb vsa cap_cmim w=11.2u l=11.2u m=1
xtsn vsb vdd vocm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xtsp vsb vss vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xtln vla vdd out vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xtlp vla vss out vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcl vla vlb cap_cmim w=9.95u l=9.95u m=1
xswl vlb vdd vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

*---------------------------------------------------------------- supplies
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
vss vss 0 0

* bias cell: this op-amp's current, both references, and the other two
* op-amp bias diodes as loads; the input at its 0.6 V common mode
* through 1 kOhm sets VOCM
vcmin cms 0 0.6
rcmp cms cmp 1k
rcmn cms cmn 1k
xbias en cmp cmn ib ib_2 ib_3 vcmi vocm bias_ok vdd vss bias
xload_2 ib_2 ib_2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xload_3 ib_3 ib_3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

*---------------------------------------------------------------- clocks and controls
vp1 p1_src 0 {p1}
vp1b p1b_src 0 {p1b}
vp2 p2_src 0 {p2}
vp2b p2b_src 0 {p2b}
ven en_src 0 {en}
vrst rst_src 0 {rst}
vrstb rstb_src 0 {rstb}
xbp1 p1 p1_src vdig vss sg13g2_buf_1
xbp1b p1b p1b_src vdig vss sg13g2_buf_1
xbp2 p2 p2_src vdig vss sg13g2_buf_1
xbp2b p2b p2b_src vdig vss sg13g2_buf_1
xben en en_src vdig vss sg13g2_buf_1
xbrst rst rst_src vdig vss sg13g2_buf_1
xbrstb rstb rstb_src vdig vss sg13g2_buf_1

*---------------------------------------------------------------- bank reset
xrvp vgp rst vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrvn vgn rst vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xron outp rst outn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrop outp rstb outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

*---------------------------------------------------------------- op-amp and loop breaks
xdut xp xn outp outn ib vocm p1 p1b p2 p2b en vdd vss cmy cmx ota_probe
xsidep vgp outn vocm vcmi vdd vss side
xsiden vgn outp vocm vcmi vdd vss side

* differential break at the inputs
vmp xp xpm 0
bvp xpm vgp v={dm_volt_half}
vmn xn xnm 0
bvn xnm vgn v=-{dm_volt_half}
bip 0 xp i={dm_amp_half}
bin xn 0 i={dm_amp_half}

* charge for the DC gain
idcp 0 vgp {dc_amp}
idcn vgn 0 {dc_amp}

* common-mode break at the CMFB gate
vmc cmx cmxm 0
bvc cmxm cmy v={cm_volt}
bic 0 cmx i={cm_amp}

*---------------------------------------------------------------- run
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.save v(xp) v(xn) v(vgp) v(vgn) v(cmx) v(cmy) i(vmp) i(vmn) i(vmc) i(vdd) v(outp) v(outn) v(vocm) v(vcmi)
.control
set num_threads=1
* time steps below 1 fs must stay apart in the written data
set numdgt=12
tran 0.1n {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {data} v(xp) v(xn) v(vgp) v(vgn) v(cmx) v(cmy) i(vmp) i(vmn) i(vmc) i(vdd) v(outp) v(outn) v(vocm) v(vcmi)
quit
.endc
.end
"""


def dc_push():
    """Current into one virtual ground: one push, then two the other way."""
    edge = 1e-3
    first = FIRST_US[1]
    return [(0, 0), (DC_US, 0), (DC_US + edge, DC_AMP),
            (DC_US + PUSH_US, DC_AMP), (DC_US + PUSH_US + edge, 0),
            (first, 0), (first + edge, -DC_AMP),
            (first + 2 * PUSH_US, -DC_AMP), (first + 2 * PUSH_US + edge, 0)]


def dc_gain(wave):
    """Open-loop gain (dB) and differential output step (V) at DC."""
    time = wave["time"]
    out = wave["v(outp)"] - wave["v(outn)"]
    inp = wave["v(xp)"] - wave["v(xn)"]
    swing = window_mean(time, out, SECOND_US) - window_mean(time, out, FIRST_US)
    step = window_mean(time, inp, SECOND_US) - window_mean(time, inp, FIRST_US)
    if step == 0:
        raise RuntimeError("the op-amp input did not move in the DC gain segment")
    return 20 * np.log10(abs(swing / step)), swing


def write_deck(workdir, header, netlist, vdd):
    probe = workdir / "ota_probe.spice"
    probe.write_text(probe_copy(netlist.read_text()))

    enable = [(0, 0), (EN_US, 0), (EN_US + 1e-4, vdd)]
    reset = [(0, vdd), (RESET_US, vdd), (RESET_US + 1e-4, 0)]
    reset_bar = [(0, 0), (RESET_US, 0), (RESET_US + 1e-4, vdd)]
    data = workdir / "stability.dat"
    deck = DECK.format(
        header=header, netlist=netlist, probe=probe,
        p1=clock(vdd, 1, False), p1b=clock(vdd, 1, True),
        p2=clock(vdd, 2, False), p2b=clock(vdd, 2, True),
        en=pwl(enable), rst=pwl(reset), rstb=pwl(reset_bar),
        dm_volt_half=tones(DM_VOLT / 2, VOLT_US),
        dm_amp_half=tones(DM_AMP / 2, AMP_US),
        cm_volt=tones(CM_VOLT, VOLT_US),
        cm_amp=tones(CM_AMP, AMP_US),
        dc_amp=pwl(dc_push()),
        stop=f"{STOP_US}u", step=f"{STEP_NS}n", data=data)
    path = workdir / "stability.sp"
    path.write_text(deck)
    return path, data


# ---------------------------------------------------------------- analysis
def load(data):
    with open(data) as handle:
        names = handle.readline().split()
    table = np.loadtxt(data, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RuntimeError("ngspice data file is garbled")
    return {name: table[:, k] for k, name in enumerate(names)}


def window_mean(time, values, span_us):
    mask = (time >= span_us[0] * 1e-6) & (time <= span_us[1] * 1e-6)
    if mask.sum() < 2:
        raise RuntimeError("averaging window holds no samples")
    return np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0])


def margins(wave):
    time = wave["time"]
    freqs = np.array(TONES_MHZ) * 1e6

    def phasors(signal, segment_us):
        start = (segment_us + SETTLE_US) * 1e-6
        return loopgain.tone_phasors(time, signal, freqs, start, start + WINDOW_US * 1e-6)

    # differential loop
    vx = phasors(wave["v(xp)"] - wave["v(xn)"], VOLT_US)
    vy = phasors(wave["v(vgp)"] - wave["v(vgn)"], VOLT_US)
    iy = phasors(-(wave["i(vmp)"] - wave["i(vmn)"]), AMP_US)
    drive = tone_current(time, DM_AMP, AMP_US)
    ix = iy + phasors(drive, AMP_US)
    dm = loopgain.middlebrook(-vy / vx, -iy / ix)

    # common-mode loop
    vx = phasors(wave["v(cmx)"], VOLT_US)
    vy = phasors(wave["v(cmy)"], VOLT_US)
    iy = phasors(-wave["i(vmc)"], AMP_US)
    ix = iy + phasors(tone_current(time, CM_AMP, AMP_US), AMP_US)
    cm = loopgain.middlebrook(-vy / vx, -iy / ix)

    return freqs, dm, cm


def tone_current(time, amplitude, start_us):
    """The injected current, rebuilt from the same expression as the deck."""
    start = start_us * 1e-6
    stop = start + (SETTLE_US + WINDOW_US) * 1e-6
    count = len(TONES_MHZ)
    total = np.zeros_like(time)
    for k, frequency in enumerate(TONES_MHZ):
        phase = -np.pi * k * (k - 1) / count
        total += np.sin(2 * np.pi * frequency * 1e6 * (time - start) + phase)
    envelope = (time > start) * (time < stop) * np.minimum(1.0, (time - start) / (RAMP_US * 1e-6))
    return amplitude * envelope * total


# ---------------------------------------------------------------- main
def main():
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    ngspice.write_spiceinit(workdir)

    deck, data = write_deck(workdir, header, netlist, vdd)
    if data.exists():
        data.unlink()
    with open(workdir / "stability.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = (workdir / "stability.log").read_text()
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed, see {workdir / 'stability.log'}")
    if re.search(r"^\s*(error|.*timestep too small)", log_text, re.M | re.I):
        raise RuntimeError(f"ngspice reported an error, see {workdir / 'stability.log'}")

    wave = load(data)
    freqs, dm, cm = margins(wave)
    dm_unity, dm_margin = loopgain.crossover(freqs, dm)
    cm_unity, cm_margin = loopgain.crossover(freqs, cm)

    # the source sees vdd as positive into the circuit
    supply = -window_mean(wave["time"], wave["i(vdd)"], SUPPLY_US)
    leak = -window_mean(wave["time"], wave["i(vdd)"], LEAK_US)
    vocm = window_mean(wave["time"], wave["v(vocm)"], SUPPLY_US)
    vcmi = window_mean(wave["time"], wave["v(vcmi)"], SUPPLY_US)
    gain_db, swing = dc_gain(wave)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"pm_deg = {dm_margin:.2f}")
    print(f"pm_deg = {cm_margin:.2f}")
    print(f"dm_ugf_mhz = {dm_unity / 1e6:.3f}")
    print(f"cm_ugf_mhz = {cm_unity / 1e6:.3f}")
    print(f"dm_crossover_mrad_s = {2 * np.pi * dm_unity / 1e6:.2f}")
    print(f"dc_gain_db = {gain_db:.2f}")
    print(f"dc_swing_v = {swing:.4f}")
    print(f"supply_ua = {supply * 1e6:.2f}")
    print(f"leak_na = {leak * 1e9:.3f}")
    print(f"vocm_v = {vocm:.4f}")
    print(f"vcmi_v = {vcmi:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must stop the bench
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
