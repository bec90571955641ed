#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tone.py   datasheet plot of one tone-bench run
# ----------------------------------------------------------------------------
"""Write doc/plots/tone_typ.png from the macro.txt of a tone-bench run.

    python3 benches/plot_tone.py RUN_FOLDER LABEL
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import macro  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    t, wave = macro.load(sys.argv[1])
    t, v3, ready, det = t * 1e6, wave["v3"] * 1e3, wave["ready"], wave["det"]

    figure, (start, window) = plt.subplots(2, 1, figsize=(7, 4.6), dpi=90)
    figure.suptitle("Tone bench, 100 mVpp at 250 kHz, typ: " + sys.argv[2], fontsize=9)

    # calibration and filter start
    keep = t < 40
    start.plot(t[keep], v3[keep], lw=0.6, label="V3 (mV)")
    start.plot(t[keep], ready[keep] * 100, lw=0.8, label="READY (x100)")
    start.set_xlabel("time (us)", fontsize=8)
    start.legend(fontsize=7, loc="upper left")

    # detection window
    keep = (t > 200) & (t < 230)
    window.plot(t[keep], v3[keep], lw=0.6, label="V3 (mV)")
    window.plot(t[keep], det[keep] * 100, lw=0.8, label="DET (x100)")
    window.set_xlabel("time (us)", fontsize=8)
    window.legend(fontsize=7, loc="upper left")

    for axes in (start, window):
        axes.tick_params(labelsize=7)
        axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig("doc/plots/tone_typ.png")


if __name__ == "__main__":
    main()
