# ------------------------------------------------------------------------------
# spice.py    batch ngspice runs and their failed lines
# ------------------------------------------------------------------------------

import contextvars
import os
import re
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


# ------------------------------------------------------------------------------
# CPU time by branch
# ------------------------------------------------------------------------------

class Ledger:
    """CPU seconds of the runs made in one branch of side_by_side and in its own branches."""

    def __init__(self, parent=None):
        self.parent, self.seconds, self.lock = parent, 0.0, threading.Lock()

    def add(self, seconds):
        ledger = self
        while ledger is not None:
            with ledger.lock:
                ledger.seconds += seconds
            ledger = ledger.parent


LEDGER = contextvars.ContextVar("ledger", default=None)


def cpu_seconds():
    """CPU seconds, user and system, of the runs of this branch of side_by_side.

    Outside any branch it is every finished child process of the program.
    """
    ledger = LEDGER.get()
    if ledger is not None:
        return ledger.seconds
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def run(folder, name, text, marks=()):
    """Write name.sp in folder, run it in batch there and keep name.log.

    Returns the log, the exit code, the CPU seconds and the failed lines,
    which start with error or fatal or hold 'aborted' or one of marks.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    streams = [folder / f"{name}.stdout", folder / f"{name}.stderr"]

    # The run's own usage comes from wait4, so runs side by side keep their
    # own CPU time. The two streams go to separate files, because stderr
    # written into one file would land inside buffered stdout lines.
    with open(streams[0], "w") as out, open(streams[1], "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    if (ledger := LEDGER.get()) is not None:
        ledger.add(seconds)
    log = "".join(stream.read_text(errors="replace") for stream in streams)
    for stream in streams:
        stream.unlink()
    (folder / f"{name}.log").write_text(log)
    failed = [line.strip() for line in log.splitlines()
              if line.strip().lower().startswith(("error", "fatal")) or "aborted" in line
              or any(mark in line for mark in marks)]
    return log, code, seconds, failed


# KLU stopped the operating point of tuning decks at ff and 125 C, and the
# bias block's typical node hints stopped their first steps at ss and -40 C,
# in the start-up sense transistor. Each deck ran on one of the other starts
# below, and where two starts both ran they gave the same frequency to six
# digits, so a failed deck is run again on them in turn.
NODESETS = re.compile(r"^\.nodeset .*\n", re.MULTILINE)


def restarts(text):
    """The deck on other numerical starts, in the order tried: ngspice's own
    sparse solver in place of KLU, no .nodeset hints, and both."""
    sparse = text.replace(" klu\n", "\n")
    found = {}
    for name, deck in (("sparse", sparse), ("bare", NODESETS.sub("", text)), ("bare_sparse", NODESETS.sub("", sparse))):
        if deck != text and deck not in found.values():
            found[name] = deck
    return found


# Where Newton, gmin and source stepping find no operating point of the
# oscillator with its static dividers (the divider chain's decks at fast,
# Design failures, section 32), the deck is run again with its operating
# point found by ngspice's transient of 4 ns from zero, with the supplies
# ramped over the first 1 ns (optran). That transient's first step needs a
# conductance at every node, which a 1 Tohm rshunt gives (1 pA a volt). The
# rshunt stays out of the first try, because with it gmin stepping failed on
# tuning decks at fast that converge without it.
NO_OPERATING_POINT = "The operating point could not be simulated successfully"


def op_by_transient(text):
    """The deck with its operating point taken from ngspice's ramped transient."""
    if text.count(".options method=") != 1 or text.count("\ntran ") != 1:
        raise ValueError("op_by_transient: the deck has not one .options line and one tran line")
    text = text.replace(".options method=", ".options rshunt=1e12 method=")
    return text.replace("\ntran ", "\noptran 0 0 0 1p 4n 1n\ntran ")


def run_or_ramp(folder, name, text, marks=()):
    """run(), and where ngspice found no operating point, the deck again as
    name_ramped with op_by_transient; the CPU seconds count both runs."""
    log, code, seconds, failed = run(folder, name, text, marks)
    if NO_OPERATING_POINT not in log:
        return log, code, seconds, failed
    log, code, more, failed = run(folder, f"{name}_ramped", op_by_transient(text), marks)
    return log, code, seconds + more, failed


def side_by_side(calls, workers=None):
    """Results of the calls, in their order, each run in its own thread.

    Every call runs to its end before the first exception, in the calls'
    order, is raised, so no simulation is left running behind a failure.
    DAYSTAR_WORKERS caps the threads where a run must share the machine.
    Each call keeps its own Ledger, so that cpu_seconds inside it counts
    its own runs, and its runs count in the caller's ledger too.
    """
    calls = list(calls)
    if not calls:
        return []
    cap = os.environ.get("DAYSTAR_WORKERS", "")
    if cap and (not cap.isdigit() or int(cap) < 1):
        raise ValueError(f"DAYSTAR_WORKERS is {cap!r}, not a positive whole number")
    workers = workers or len(calls)
    parent = LEDGER.get()

    def branch(call):
        token = LEDGER.set(Ledger(parent))
        try:
            return call()
        finally:
            LEDGER.reset(token)

    with ThreadPoolExecutor(max_workers=min(workers, int(cap)) if cap else workers) as pool:
        futures = [pool.submit(branch, call) for call in calls]
    errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]
