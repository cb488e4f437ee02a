#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_loop.py    lock transient of the transistor loop
# ------------------------------------------------------------------------------
# usage: python3 benches/plot_loop.py LOOP.TXT OUTPUT.PNG
# LOOP.TXT is the waveform file that benches/loop.py leaves in its run folder.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from daystar import measure  # noqa: E402

FREF = 500e6
CYCLES = 40


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loop.py LOOP.TXT OUTPUT.PNG")
    wave = measure.read_wrdata(sys.argv[1])
    time = wave["time"]
    half = 0.5 * float(wave["v(ref)"].max())
    ref_edges = measure.crossings(time, wave["v(ref)"], half, "rise")
    fb_edges = measure.crossings(time, wave["v(fb)"], half, "rise")

    # the step is where the reference edges turn periodic at 500 MHz; the
    # run ends a period after its last counted edge, so 40 edges span 39 periods
    regular = [k for k in range(len(ref_edges) - CYCLES + 1)
               if abs(ref_edges[k + CYCLES - 1] - ref_edges[k] - (CYCLES - 1) / FREF) < 1e-12]
    if not regular:
        sys.exit("plot_loop: no 40 regular reference cycles in the file")
    start = regular[0]
    steps = ref_edges[start:start + CYCLES]
    errors = measure.phase_errors(steps, fb_edges)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(time * 1e9, wave["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(steps[:len(errors)] * 1e9, errors * 1e12, "o-", ms=3)
    bottom.axhline(25, color="grey", ls="--", lw=0.8)
    bottom.axhline(-25, color="grey", ls="--", lw=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title("Transistor loop, 30 ps reference step, typical corner")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
