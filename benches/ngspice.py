# ----------------------------------------------------------------------------
# ngspice.py   run one deck in a signoff work folder
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SimulationError(RuntimeError):
    """ngspice failed, stopped early or reported an error."""


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SimulationError("%s is not set (run the bench from signoff)" % name)
    return value


def write_spiceinit(workdir):
    """Load the kit's OSDI models in every ngspice started in workdir."""
    models = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (pathlib.Path(workdir) / ".spiceinit").write_text("".join("osdi '%s'\n" % (models / lib) for lib in OSDI))


def run(workdir, name, text):
    """Write NAME.sp in workdir, run it in batch mode and keep NAME.log."""
    workdir = pathlib.Path(workdir)
    write_spiceinit(workdir)
    (workdir / (name + ".sp")).write_text(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (workdir / (name + ".log")).write_text(result.stdout)
    # Batch mode with a .control block always warns of an empty netlist.
    bad = [line for line in result.stdout.splitlines()
           if (line.lower().startswith(("error", "fatal"))
               or "timestep too small" in line.lower() or "aborted" in line.lower())
           and "incomplete or empty netlist" not in line]
    if result.returncode != 0 or bad:
        raise SimulationError("%s: ngspice failed (%s), see %s.log"
                              % (name, "; ".join(bad[:3]) or result.returncode, name))


def clock_ticks(stop, period=1e-6, window=50e-9, step=1e-9):
    """A dummy source whose corners hold the time step near every clock edge.

    The kit's transistors give the step control too little to go on, so a
    long step across a flip-flop's transition can land it in its other state.
    Breakpoints every `step` for `window` after both clock edges keep the
    logic exact while the analog settling between edges takes long steps.
    The corners sit half a step off the edges, because a corner that falls
    within rounding of a source's own corner stops ngspice with a time step
    too small.
    """
    points = ["0 0"]
    edges = int(stop / (period / 2)) + 1
    for edge in range(edges):
        for k in range(int(round(window / step))):
            points.append("%.9e %d" % (edge * period / 2 + (k + 0.5) * step, (k + 1) % 2))
    body = "\n".join("+ " + " ".join(points[i:i + 8]) for i in range(0, len(points), 8))
    return "* time-step guard, loaded by 1 MOhm only\nvtick tick 0 pwl(\n%s)\nrtick tick 0 1meg\n" % body
