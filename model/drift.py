#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drift.py    loop bandwidth with the band and trim held from the other end
#             of the temperature range
# ------------------------------------------------------------------------------

# The logic searches the band and sets the trim once, at start-up, and again
# only after a loss of lock. The chip may then warm or cool anywhere in -40
# to 125 C. This bench calibrates the loop model in place at its corner
# (the logic's own cold start on the behavioural loop), reads bandwidth and
# phase margin there, and reads them again with the same band and trim at
# the other end of the temperature range, the process, passives and supplies
# unchanged.

import re
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from daystar import loop_decks, measure, spice  # noqa: E402
from model import behavioural, blocks, linear, pll_model  # noqa: E402

ENDS = (-40, 125)           # the specification's temperature range, C
REFERENCES = (487.5e6, 500e6, 512.5e6)   # the ends and middle of the reference range
LOCK_STEPS = 6
LOCK_TOLERANCE = 5e-3       # V, about 1.5 MHz
REACH = 0.3                 # V past the window that a secant step may try
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class DriftError(ValueError):
    """A header whose temperature is not one end of the range."""


def other_end(header_text):
    """The header's text at the other end of the temperature range, and that temperature."""
    found = TEMPERATURE.findall(header_text)
    if len(found) != 1:
        raise DriftError(f"the header holds {len(found)} .temp lines, not one")
    try:
        temp = float(found[0])
    except ValueError:
        raise DriftError(f"the header's temperature {found[0]!r} is not a number") from None
    if temp not in ENDS:
        raise DriftError(f"the header's temperature {temp:g} C is not an end of {ENDS[0]} to {ENDS[1]} C")
    moved = ENDS[1] if temp == ENDS[0] else ENDS[0]
    return TEMPERATURE.sub(f".temp {moved}", header_text), moved


def moved_environment(env, folder):
    """The bench's environment with its header at the other end of the temperature range."""
    text, moved = other_end(Path(env["HEADER"]).read_text())
    path = Path(folder) / f"header_{moved}C.spice"
    path.write_text(f"* {env['CORNER']} moved to {moved} C, written by model/drift.py\n{text}")
    return env | {"HEADER": str(path), "CORNER": f"{env['CORNER']} at {moved} C"}, moved


def lock_here(tuner, band, target):
    """Lock voltage of a band at the target, and Kvco over SPAN_FLOOR either side of it.

    Away from vmid the bands bend, and the model's secant about vmid did not
    settle (band 11 at ss and -40 C), so the lock voltage is found by secant
    steps along the band's own curve, and Kvco is the local slope.
    """
    middle = tuner.middle(band)
    sign = 1 if target > middle else -1
    points = [(blocks.VMID, middle), tuner.point(band, blocks.VMID + sign * blocks.SIDE)]
    for _ in range(LOCK_STEPS):
        (v0, f0), (v1, f1) = points[-2:]
        slope = (f1 - f0) / (v1 - v0)
        if not slope > 0:
            raise blocks.SimulationError(f"band {band} does not tune up with vctrl ({f0 / 1e9:.4f} GHz at "
                                         f"{v0:.3f} V, {f1 / 1e9:.4f} GHz at {v1:.3f} V)")
        vlock = v1 + (target - f1) / slope
        if not blocks.WINDOW[0] - REACH <= vlock <= blocks.WINDOW[1] + REACH:
            raise blocks.SimulationError(f"band {band} needs vctrl {vlock:.3f} V for {target / 1e9:.3f} GHz, "
                                         f"outside the tuning window")
        if abs(vlock - v1) <= LOCK_TOLERANCE:
            break
        points.append(tuner.point(band, vlock))
    else:
        raise blocks.SimulationError(f"the lock voltage of band {band} at {target / 1e9:.3f} GHz did not settle "
                                     f"in {LOCK_STEPS} steps")
    kvco, low, f_low = tuner.slope(band, vlock)
    vlock = low + (target - f_low) / kvco
    if not blocks.WINDOW[0] <= vlock <= blocks.WINDOW[1]:
        raise blocks.SimulationError(f"band {band} needs vctrl {vlock:.3f} V for {target / 1e9:.3f} GHz, outside "
                                     f"the tuning window")
    return vlock, kvco


def read_point(env, folder, band, target, trim, runs=None):
    """Loop parameters of a band and trim, at the corner of env."""
    folder = Path(folder)
    parts, found = blocks.filter_and_wires(env, folder)
    vlock, kvco = lock_here(blocks.Tuner(env, folder, runs), band, target)
    point = blocks.measure_point(env, folder, parts, found, band, vlock, kvco, target, trim)
    chain = blocks.divider_delay(env, folder, band, vlock)
    return blocks.add_delay([point], chain)[0]


def searched_point(env, folder, target, runs):
    """The loop parameters at the band that the model's search keeps, with its trim."""
    band = blocks.Tuner(env, folder / "search", runs).band(target)
    point = read_point(env, pll_model.place(folder, f"in_place_{target / 1e9:.1f}_b{band}"), band, target,
                       blocks.trim_table()[band], runs)
    return point | {"tuning": runs.at_vmid()}


def calibrate(env, folder, params, fref):
    """The band that the logic's cold start locks in, and its trim from the table."""
    details = {}
    try:
        behavioural.cold_start(env, pll_model.place(folder, f"cold_{fref / 1e6:.1f}"), params, fref, details=details)
    except behavioural.NoLock as error:
        raise blocks.SimulationError(f"the behavioural loop does not lock at {fref / 1e6:.1f} MHz ({error})") from None
    band = details.get("band")
    if band is None:
        raise blocks.SimulationError(f"the cold start at {fref / 1e6:.1f} MHz gave no band")
    return band, blocks.trim_table()[band]


def figures(label, params):
    pll_model.describe(params)
    bandwidth, margin = linear.figures(params)
    print(f"bandwidth_{label}_mhz = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_{label}_deg = {margin:.2f}")


def bench(env, folder):
    clock = blocks.Clock()
    moved_env, moved = moved_environment(env, folder)
    targets = [fref * blocks.DIVIDE for fref in REFERENCES]

    # lock points of the model's own search, for the cold starts' oscillator fit
    runs = blocks.TuningRuns()
    pll_model.place(folder, "search")
    points = spice.side_by_side([partial(searched_point, env, folder, target, runs) for target in targets])
    clock.mark("lock points of the search")
    calibrated = spice.side_by_side([partial(calibrate, env, folder, params, fref)
                                     for params, fref in zip(points, REFERENCES)])
    clock.mark("oscillator fit and cold starts")

    # the cold start's band in place, where the search kept another, and moved
    calls = []
    for params, (band, trim), target in zip(points, calibrated, targets):
        if band != params["band"]:
            calls.append(partial(read_point, env, pll_model.place(folder, f"in_place_{target / 1e9:.1f}_b{band}"),
                                 band, target, trim))
        calls.append(partial(read_point, moved_env, pll_model.place(folder, f"moved_{target / 1e9:.1f}"),
                             band, target, trim))
    read = iter(spice.side_by_side(calls))
    clock.mark(f"lock points at {moved} C")

    for params, (band, trim), fref in zip(points, calibrated, REFERENCES):
        print(f"cold start at {fref / 1e6:.1f} MHz, {env['CORNER']}: band {band}, trim {trim}")
        figures("in_place", params if band == params["band"] else next(read))
        print(f"held band {band} and trim {trim}, read at {moved} C:")
        figures("moved", next(read))
    pll_model.print_cpu(clock, "drift")


def main():
    env = loop_decks.environment()
    folder = Path(env["DIR"]).resolve()
    try:
        bench(env, folder)
    except (DriftError, blocks.SimulationError, behavioural.ModelError, measure.WaveformError,
            linear.LoopError) as error:
        sys.exit(f"drift: {error}")


if __name__ == "__main__":
    main()
