#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_table.py    pump trim table from the model at three corners
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from daystar import loop_decks  # noqa: E402
from model import blocks, linear  # noqa: E402

CORNERS = ("typ", "slow", "fast")
TARGET = 10e6
BANDS = 16
CODES = 16
NOMINAL = 8
CONFIG = "signoff/pll.toml"
OUTPUT = ROOT / "rtl" / "trim_table.sv"
EXPECTED = ROOT / "tb" / "trim_expected.svh"
FOLDER = ROOT / "build" / "trim_table"


class TableError(ValueError):
    """A model log that cannot be read, or points that give no table."""


# ------------------------------------------------------------------------------
# Reading the model bench
# ------------------------------------------------------------------------------

POINT = re.compile(r"lock point (?P<target>[\d.]+) GHz \(fref (?P<fref>[\d.]+) MHz\): band (?P<band>\d+) at "
                   r"(?P<vlock>[\d.]+) V, kvco (?P<kvco>[\d.]+) MHz/V, trim (?P<trim>\d+), icp (?P<icp>[\d.]+) uA")
FILTER = re.compile(r"\s+filter: r1 (?P<r1>[\d.]+) kohm, c1 (?P<c1>[\d.]+) pF, c2 (?P<c2>[\d.]+) fF ")
DELAY = re.compile(r"\s+delay (?P<delay>[\d.]+) ps ")
PER_CODE = re.compile(r"\s+icp by trim code: (?P<values>[\d. ]+) uA\s*$")


def read_points(text, corner):
    """Lock points printed by the model bench, each with its filter, delay and gain at every code."""
    points, current = [], None
    for line in text.splitlines():
        if match := POINT.match(line):
            current = {"corner": corner, "target": float(match["target"]) * 1e9, "fref": float(match["fref"]) * 1e6,
                       "band": int(match["band"]), "kvco": float(match["kvco"]) * 1e6, "n": blocks.DIVIDE}
            points.append(current)
        elif current is not None and (match := FILTER.match(line)):
            current |= {"r1": float(match["r1"]) * 1e3, "c1": float(match["c1"]) * 1e-12, "c2": float(match["c2"]) * 1e-15}
        elif current is not None and (match := DELAY.match(line)):
            current["delay"] = float(match["delay"]) * 1e-12
        elif current is not None and (match := PER_CODE.match(line)):
            values = [float(word) * 1e-6 for word in match["values"].split()]
            if len(values) != CODES:
                raise TableError(f"{corner}: {len(values)} gains by trim code, {CODES} expected")
            current["icp_per_code"] = values
    if not points:
        raise TableError(f"{corner}: the model log holds no lock point")
    for point in points:
        missing = {"r1", "c1", "c2", "delay", "icp_per_code"} - set(point)
        if missing:
            raise TableError(f"{corner}: the lock point at {point['target'] / 1e9:.1f} GHz lacks {', '.join(sorted(missing))}")
        if not 0 <= point["band"] < BANDS:
            raise TableError(f"{corner}: band {point['band']} is not a code of 0 to 15")
    return points


def responses(point):
    """Bandwidth (Hz) and phase margin (degrees) of a lock point at every trim code."""
    found = []
    for icp in point["icp_per_code"]:
        found.append(linear.figures(point | {"icp": icp}))
    return found


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def worst_error(points, code):
    return max(abs(point["responses"][code][0] / TARGET - 1) for point in points)


def best_code(points):
    """The code with the least worst bandwidth error, then the best worst margin, then nearest nominal."""
    def rank(code):
        margin = min(point["responses"][code][1] for point in points)
        return round(worst_error(points, code), 9), -round(margin, 6), abs(code - NOMINAL)
    return min(range(CODES), key=rank)


def between(points):
    """Points inferred for the bands that a corner passes between its measured points.

    The band code and every response are taken as linear in the output
    frequency between two neighbouring lock points of one corner, so a band
    that the search keeps only for frequencies between them still gets a
    point at that corner.
    """
    found = []
    for corner in dict.fromkeys(point["corner"] for point in points):
        own = sorted((point for point in points if point["corner"] == corner), key=lambda point: point["target"])
        for low, high in zip(own, own[1:]):
            span = high["band"] - low["band"]
            for band in range(min(low["band"], high["band"]) + 1, max(low["band"], high["band"])):
                share = (band - low["band"]) / span
                responses = [(bandwidth + share * (other - bandwidth), margin + share * (next_margin - margin))
                             for (bandwidth, margin), (other, next_margin) in zip(low["responses"], high["responses"])]
                found.append({"corner": corner, "target": low["target"] + share * (high["target"] - low["target"]),
                              "band": band, "responses": responses, "inferred": True})
    return found


def choose(points):
    """Trim of every band, the inferred points, and the bands that no point lands on.

    A band takes the code with the least worst bandwidth error over the
    measured and inferred points that land on it. A band that none lands on
    takes the code of the nearest band that one does, the lower on a tie.
    """
    if not points:
        raise TableError("no lock points to choose from")
    for point in points:
        if len(point.get("responses", ())) != CODES:
            raise TableError("a lock point lacks its response at every code")
        if not 0 <= point.get("band", -1) < BANDS:
            raise TableError(f"a lock point has band {point.get('band')!r}, not a code of 0 to 15")
    inferred = between(points)
    everything = points + inferred
    chosen = {}
    for band in range(BANDS):
        own = [point for point in everything if point["band"] == band]
        if own:
            chosen[band] = best_code(own)
    unused = [band for band in range(BANDS) if band not in chosen]
    table = [chosen[band] if band in chosen else chosen[min(chosen, key=lambda used: (abs(used - band), used))]
             for band in range(BANDS)]
    return table, unused, inferred


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def render(table, unused, points, commands):
    rows = []
    for point in sorted(points, key=lambda item: (CORNERS.index(item["corner"]) if item["corner"] in CORNERS else 9,
                                                   item["target"])):
        code = table[point["band"]]
        bandwidth, margin = point["responses"][code]
        origin = "inferred" if point.get("inferred") else "measured"
        rows.append(f"//   {point['corner']:<5} {point['target'] / 1e9:7.2f}   {point['band']:4d}  {code:4d}"
                    f"   {bandwidth / 1e6:8.2f}   {margin:7.2f}   {origin}")
    cases = [f"            4'd{band}:{' ' * (6 - len(str(band)))}trim = 4'd{code};" for band, code in enumerate(table)]
    note = ", ".join(str(band) for band in unused) if unused else "none"
    return f"""// Generated by model/trim_table.py from the loop model's lock points at typ, slow and fast.
// Regenerate with make trim-table; do not edit by hand.
`timescale 1ns / 1ps
// ------------------------------------------------------------------------------
// trim_table.sv    pump trim by band, from the loop model
// ------------------------------------------------------------------------------

// Each band takes the code with the least worst bandwidth error, against
// {TARGET / 1e6:g} MHz, over the lock points that land on it. Points between two
// measured ones of a corner are inferred for the bands passed between them.
// Bands that no point lands on ({note}) take the code of the nearest band.
//
//   corner  GHz       band  trim   bw (MHz)  pm (deg)
{chr(10).join(rows)}
//
// Runs: {(chr(10) + '//       ').join(commands)}
module trim_table (
    input  logic [3:0] band,
    output logic [3:0] trim
);

    always_comb
        case (band)
{chr(10).join(cases)}
            default: trim = 4'd{table[-1]};
        endcase

endmodule
"""


def render_expected(table, commands):
    """The testbench's own copy of the codes, written beside the RTL table and never read from it."""
    cases = [f"        {band:2d}: trim_expected = {code};" for band, code in enumerate(table)]
    return f"""// Generated by model/trim_table.py from the loop model's lock points at typ, slow and fast.
// Regenerate with make trim-table; do not edit by hand.
// ------------------------------------------------------------------------------
// trim_expected.svh    expected pump trim by band, for the logic testbench
// ------------------------------------------------------------------------------

// The same lock points and choice as the RTL table, written separately so
// that the testbench holds the design to codes of its own.
//
// Runs: {(chr(10) + '//       ').join(commands)}
function automatic integer trim_expected(input integer band);
    case (band)
{chr(10).join(cases)}
        default: trim_expected = -1;
    endcase
endfunction
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

BENCH = "trim_points"
CELLS = ["bias", "vco", "coil", "out_buffer", "div2_first", "div2_hbt", "cml_to_cmos",
         "div2_cmos", "div4_cmos", "pfd", "charge_pump", "loop_filter", "level_shift"]


def measure_points():
    """Lock points at the corner that signoff sets, printed as the model bench prints them."""
    from model import pll_model

    env = loop_decks.environment()
    try:
        points = blocks.measure_targets(env, Path(env["DIR"]), pll_model.TARGETS)
    except blocks.SimulationError as error:
        sys.exit(f"trim_table: {error}")
    for params in points:
        pll_model.describe(params)


def corner_log(corner, folder):
    """Lock points at one corner, measured through signoff in a configuration of their own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "trim_points.toml"
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    config.write_text(f'include = "{CONFIG}"\n\n[[bench]]\nname    = "{BENCH}"\n'
                      f'command = "python3 model/trim_table.py --points"\ncell    = [{cells}]\nminutes = 30\n')
    out = folder / corner
    command = ["signoff", "sim", "-j", "1", os.path.relpath(config, ROOT), BENCH, "--corner", corner, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = out / "spec" / BENCH / corner / "command.log"
    if done.returncode or not log.is_file():
        raise TableError(f"{corner}: {' '.join(command)} exited {done.returncode}: {done.stdout.strip()[-400:]}")
    return log.read_text(), " ".join(command[:-2])


def main():
    parser = argparse.ArgumentParser(description="Pump trim table from the loop model at typ, slow and fast.")
    parser.add_argument("--points", action="store_true", help="measure the lock points at signoff's corner and print them")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="where the corner runs go")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--expected", type=Path, default=EXPECTED, help="the testbench's table of expected codes")
    parser.add_argument("--logs", nargs=3, type=Path, metavar=CORNERS,
                        help="read the lock points from these logs of the model bench instead of measuring them")
    args = parser.parse_args()
    if args.points:
        measure_points()
        return

    points, commands = [], []
    try:
        if args.logs:
            logs = [(path.read_text(), f"signoff sim -j 1 {CONFIG} model --corner {corner}")
                    for path, corner in zip(args.logs, CORNERS)]
        else:
            # one single-threaded signoff run a corner, side by side
            with ThreadPoolExecutor(len(CORNERS)) as pool:
                logs = list(pool.map(lambda corner: corner_log(corner, args.folder.resolve()), CORNERS))
        for corner, (text, command) in zip(CORNERS, logs):
            commands.append(command)
            found = read_points(text, corner)
            for point in found:
                point["responses"] = responses(point)
            points += found
        table, unused, inferred = choose(points)
    except (TableError, linear.LoopError) as error:
        sys.exit(f"trim_table: {error}")

    for point in points + inferred:
        bandwidth, margin = point["responses"][table[point["band"]]]
        print(f"{point['corner']:<5} {point['target'] / 1e9:.2f} GHz  band {point['band']:2d}  trim {table[point['band']]:2d}  "
              f"{bandwidth / 1e6:6.2f} MHz  {margin:6.2f} deg")
    args.output.write_text(render(table, unused, points + inferred, commands))
    args.expected.write_text(render_expected(table, commands))
    print(f"wrote {args.output} and {args.expected}")


if __name__ == "__main__":
    main()
