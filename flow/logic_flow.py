#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_flow.py    stock OpenROAD flow and final timing of the logic
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
FLOW   = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC    = FLOW / "pll_logic.sdc"

SLACK      = re.compile(r"^worst slack (max|min) (\S+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ENTRY      = re.compile(r"^\s*violation type:")
NUMBER     = re.compile(r"[-+]?\d+(\.\d+)?")

# the flow's final metrics, by unique key
METRICS = {
    "cells":       "finish__design__instance__count__stdcell",
    "flip_flops":  "finish__design__instance__count__class:sequential_cell",
    "cell_area":   "finish__design__instance__area__stdcell",
    "die_area":    "finish__design__die__area",
    "core_area":   "finish__design__core__area",
    "utilisation": "finish__design__instance__utilization__stdcell",
}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def section(text, name):
    """Lines between '---- NAME' and the next '---- ' marker, found exactly once."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"---- {name}"]
    if len(starts) != 1:
        raise FlowError(f"section '{name}' found {len(starts)} times")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("---- "):
            break
        body.append(line)
    return body


def worst_slacks(text):
    """Setup and hold slack in ns from the slack section of a timing log."""
    found = {}
    for line in section(text, "slack"):
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowError(f"unparsed slack line: {line.strip()!r}")
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"worst slack {kind} printed twice")
        if not NUMBER.fullmatch(value):
            raise FlowError(f"slack is not a number: {line.strip()!r}")
        found[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"missing worst slack {kind}")
    return {"setup": found["max"], "hold": found["min"]}


def quiet(text, name):
    """A section that must print nothing, such as check_setup or read_sdc."""
    lines = [line.strip() for line in section(text, name) if line.strip()]
    if lines:
        raise FlowError(f"{name}: " + "; ".join(lines[:6]))


def route_violations(log_text, report_text):
    """The detailed router's final count, held against the entries of its report."""
    counts = [match.group(1) for match in
              (VIOLATIONS.search(line.strip()) for line in log_text.splitlines()) if match]
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"garbled violation count: {counts[-1]!r}")
    count = int(counts[-1])
    entries = sum(1 for line in report_text.splitlines() if ENTRY.match(line))
    if entries != count:
        raise FlowError(f"the router's log counts {count} violations and its report holds {entries}")
    return count


def worst_of(corners):
    """Worst setup and hold slack over the corners."""
    if not corners:
        raise FlowError("no corner timed")
    return {kind: min(slacks[kind] for slacks in corners.values()) for kind in ("setup", "hold")}


def design_metrics(text):
    """Cells, areas and utilisation from the final metrics, each key found exactly once."""
    pairs = json.loads(text, object_pairs_hook=lambda items: items)
    found = {}
    for key, value in pairs:
        for name, wanted in METRICS.items():
            if key == wanted:
                if name in found:
                    raise FlowError(f"metric {key} found twice")
                if not isinstance(value, (int, float)):
                    raise FlowError(f"metric {key} is not a number")
                found[name] = value
    missing = [METRICS[name] for name in METRICS if name not in found]
    if missing:
        raise FlowError("missing metric: " + ", ".join(missing))
    return found


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def flow_environment():
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    if "FLOW_HOME" not in environment:
        raise FlowError("FLOW_HOME is not set")
    return environment


def make_command(work):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def flow_variables(work, environment, names):
    """Values of the flow's own variables, as its Makefile resolves them."""
    ran = subprocess.run(make_command(work) + ["-s"] + [f"print-{name}" for name in names],
                         cwd=work, env=environment, capture_output=True, text=True)
    if ran.returncode != 0:
        raise FlowError(f"the flow's Makefile did not resolve its variables: {ran.stderr.strip()}")
    values = {}
    for line in ran.stdout.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            values[name.strip()] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow's Makefile gave no " + ", ".join(missing))
    return values


def run_flow(work, environment, log):
    """The stock flow through to the final layout, with its wall and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as output:
        ran = subprocess.run(make_command(work) + ["finish"], cwd=work, env=environment,
                             stdout=output, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if ran.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"the flow stopped with exit {ran.returncode}, see {log}:\n" + "\n".join(tail))
    return wall, cpu


def time_corner(corner, liberty, results, environment, log):
    """The routed block at one corner, with its own Liberty alone."""
    environment = dict(environment, LIBERTY=liberty, ODB=str(results / "6_final.odb"),
                       SPEF=str(results / "6_final.spef"), SDC=str(SDC))
    for name in ("ODB", "SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"missing {environment[name]}")
    with open(log, "w") as output:
        ran = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1",
                              str(FLOW / "final_timing.tcl")],
                             env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = read(log)
    if ran.returncode != 0:
        raise FlowError(f"timing at {corner} stopped with exit {ran.returncode}, see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\[?ERROR|Error:", line.strip())]
    if errors:
        raise FlowError(f"timing at {corner}: {errors[0].strip()}")
    for name in ("constraints", "parasitics", "check_setup"):
        quiet(text, name)
    return worst_slacks(text), text


def print_paths(corner, text):
    """The worst paths of one corner, indented so that no line reads as a figure."""
    for name in ("setup paths", "fb4 count into clk", "hold paths", "design rules"):
        print(f"# {corner}: {name}")
        lines = [line for line in section(text, name) if line.strip()]
        for line in lines or ["none"]:
            print("    " + line.replace("=", ":"))


def render(gds, image, environment):
    ran = subprocess.run(["klayout", "-zz", "-r", str(FLOW / "routed_image.py"),
                          "-rd", f"gds={gds}", "-rd", f"png={image}"],
                         env=environment, capture_output=True, text=True)
    if ran.returncode != 0 or not image.is_file():
        raise FlowError(f"klayout wrote no image: {ran.stderr.strip()}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--image", help="also write a PNG of the routed block here")
    options = parser.parse_args()

    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    work = folder / "orfs"

    try:
        environment = flow_environment()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        names = ["CORNERS", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"]
        variables = flow_variables(work, environment, names)
        corners = variables["CORNERS"].split()
        libraries = flow_variables(work, environment,
                                   [f"{corner.upper()}_LIB_FILES" for corner in corners])

        wall, cpu = run_flow(work, environment, folder / "flow.log")
        results = Path(variables["RESULTS_DIR"])
        logs = Path(variables["LOG_DIR"])
        reports = Path(variables["REPORTS_DIR"])

        violations = route_violations(read(logs / "5_2_route.log"),
                                      read(reports / "5_route_drc.rpt"))
        metrics = design_metrics(read(logs / "6_report.json"))

        slacks = {}
        for corner in corners:
            liberty = libraries[f"{corner.upper()}_LIB_FILES"]
            if len(liberty.split()) != 1:
                raise FlowError(f"{corner} has {len(liberty.split())} Liberty files, not one")
            slacks[corner], text = time_corner(corner, liberty, results, environment,
                                               folder / f"timing_{corner}.log")
            print_paths(corner, text)
        worst = worst_of(slacks)

        if options.image:
            render(results / "6_final.gds", Path(options.image).resolve(), environment)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# flow: {wall:.0f} s wall, {cpu:.0f} s CPU on one core")
    print(f"# cells: {metrics['cells']} ({metrics['flip_flops']} flip-flops), "
          f"{metrics['cell_area']:.0f} um2 of cells")
    print(f"# die: {metrics['die_area']:.0f} um2, core {metrics['core_area']:.0f} um2, "
          f"utilisation {100 * metrics['utilisation']:.1f}%")
    for corner in corners:
        print(f"# {corner}: setup slack {slacks[corner]['setup']:.3f} ns, "
              f"hold slack {slacks[corner]['hold']:.3f} ns")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
