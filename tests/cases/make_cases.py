#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py    generated the waveform cases in this folder
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

CLOCK_PERIOD    = 250e-12
DIVIDER_EDGES   = 16
REF_PERIOD      = 2e-9
FB_OFFSETS      = (12e-12, -8e-12, 3e-12, -20e-12, 25e-12, -5e-12)
RIPPLE_FREF     = 500e6
RIPPLE_PEAK     = 1e-3
RIPPLE_START    = 2e-9
RIPPLE_STOP     = 10e-9


# ------------------------------------------------------------------------------
# wrdata text
# ------------------------------------------------------------------------------

def wrdata_text(names, columns):
    # Same layout as ngspice 45 with wr_singlescale, wr_vecnames and the default numdgt.
    header = " " + "".join(name.ljust(16) for name in names[:-1]) + names[-1].ljust(15)
    rows = ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    return "\n".join([header] + rows) + "\n"


def corners(points):
    times, values = zip(*points)
    return np.array(times), np.array(values)


def trapezoid_wave(rise_crossings, fall_crossings, low, high, edge, stop):
    points = [(0.0, low)]
    for rise, fall in zip(rise_crossings, fall_crossings):
        points += [(rise - edge / 2, low), (rise + edge / 2, high),
                   (fall - edge / 2, high), (fall + edge / 2, low)]
    points.append((stop, low))
    return corners(points)


def on_grid(grid, *waves):
    return [np.interp(grid, times, values) for times, values in waves]


# ------------------------------------------------------------------------------
# Clean cases
# ------------------------------------------------------------------------------

def divider_case():
    edge = 20e-12
    stop = (DIVIDER_EDGES + 0.5) * CLOCK_PERIOD
    clock_rise = 50e-12 + CLOCK_PERIOD * np.arange(DIVIDER_EDGES)
    clock = trapezoid_wave(clock_rise, clock_rise + CLOCK_PERIOD / 2, -0.3, 0.3, edge, stop)

    # Output toggles 15 ps after every rising clock edge
    out_rise = clock_rise[0::2] + 15e-12
    out_fall = clock_rise[1::2] + 15e-12
    out = trapezoid_wave(out_rise, out_fall, -0.3, 0.3, edge, stop)

    # Runt dip to -40 mV in every high phase
    glitch_points = [(0.0, -0.3)]
    for rise, fall in zip(out_rise, out_fall):
        middle = (rise + fall) / 2
        glitch_points += [(rise - edge / 2, -0.3), (rise + edge / 2, 0.3),
                          (middle - 20e-12, 0.3), (middle - 5e-12, -0.04),
                          (middle + 5e-12, -0.04), (middle + 20e-12, 0.3),
                          (fall - edge / 2, 0.3), (fall + edge / 2, -0.3)]
    glitch_points.append((stop, -0.3))
    glitchy = corners(glitch_points)

    # Dead latch at mid-swing with 30 mV of clock feedthrough
    stuck = (clock[0], 0.1 * clock[1])

    grid = np.unique(np.concatenate([clock[0], out[0], glitchy[0]]))
    columns = [grid] + on_grid(grid, clock, out, glitchy, stuck)
    return wrdata_text(["time", "v(clk)", "v(out)", "v(out_glitch)", "v(out_stuck)"], columns)


def phase_case():
    count = len(FB_OFFSETS)
    stop = count * REF_PERIOD
    edge = 50e-12
    ref_rise = 0.5e-9 + REF_PERIOD * np.arange(count)
    ref_fall = ref_rise + REF_PERIOD / 2
    offsets = np.array(FB_OFFSETS)
    reference = trapezoid_wave(ref_rise, ref_fall, 0.0, 1.2, edge, stop)
    feedback = trapezoid_wave(ref_rise + offsets, ref_fall + offsets, 0.0, 1.2, edge, stop)
    grid = np.unique(np.concatenate([reference[0], feedback[0]]))
    columns = [grid] + on_grid(grid, reference, feedback)
    return wrdata_text(["time", "v(ref)", "v(fb)"], columns)


def ripple_case():
    # Uneven steps, as ngspice takes them, with the start of the window on a step
    steps = 25e-12 + 10e-12 * np.sin(1.7 * np.arange(600))
    grid = np.cumsum(np.concatenate(([0.0], steps)))
    grid = np.unique(np.concatenate([grid[grid < RIPPLE_STOP], [RIPPLE_START, RIPPLE_STOP]]))

    omega = 2 * math.pi * RIPPLE_FREF
    settled = (1.2 + 0.5e6 * (grid - RIPPLE_START)
               + RIPPLE_PEAK * np.sin(omega * grid + 0.4)
               + 0.3e-3 * np.sin(2 * omega * grid + 1.0))

    # Settling before the window, which must not reach the figure
    remaining = np.clip((RIPPLE_START - grid) / RIPPLE_START, 0.0, None)
    vctrl = settled + remaining * (-0.2 + 20e-3 * np.sin(omega * grid))
    return wrdata_text(["time", "v(vctrl)"], [grid, vctrl])


# ------------------------------------------------------------------------------
# Damaged cases
# ------------------------------------------------------------------------------

def damaged_cases(clean):
    lines = clean.splitlines()[:12]

    # Cut inside the last number, which still parses as a shorter one
    truncated = "\n".join(lines[:-1]) + "\n" + lines[-1][:-6]

    # Letter O in place of a zero, and a row one field short
    garbled = lines[:6] + [lines[6].replace("e+00", "e+0O", 1)] + lines[7:]
    ragged = lines[:8] + [lines[8][:-16]] + lines[9:]

    return {"truncated.txt": truncated, "garbled.txt": "\n".join(garbled) + "\n",
            "empty.txt": "", "ragged.txt": "\n".join(ragged) + "\n"}


def cases():
    clean = {"divider.txt": divider_case(), "phase.txt": phase_case(),
             "ripple.txt": ripple_case()}
    return {**clean, **damaged_cases(clean["phase.txt"])}


# ------------------------------------------------------------------------------
# Case made by ngspice
# ------------------------------------------------------------------------------

SUPPLY_DECK = """\
supply current sign case
vdd    vdd   0  dc 2.5
i_core vdd   0  pwl(0 1m 1n 1m 2n 3m 4n 3m)
vdd33  vdd33 0  dc 3.3
i_div  vdd33 0  dc 0.5m
vret   vret  0  dc 1.2
i_back 0     vret dc 1m
.tran 100p 4n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt i(vdd) i(vdd33) i(vret)
.endc
.end
"""


def supply_case():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        sys.exit("make_cases.py: ngspice is not on PATH, so supply.txt cannot be made")
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "supply.sp").write_text(SUPPLY_DECK)
        run = subprocess.run([ngspice, "-b", "supply.sp"], cwd=folder,
                             capture_output=True, text=True, check=False)
        result = Path(folder, "supply.txt")
        if run.returncode != 0 or not result.exists():
            sys.exit(f"make_cases.py: ngspice failed\n{run.stdout}{run.stderr}")
        return result.read_text()


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
    (HERE / "supply.txt").write_text(supply_case())


if __name__ == "__main__":
    main()
