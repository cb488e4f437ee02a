# ------------------------------------------------------------------------------
# spice.py    batch ngspice runs and their failed lines
# ------------------------------------------------------------------------------

import resource
import subprocess
from pathlib import Path


def cpu_seconds():
    """CPU seconds of every finished child process, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, name, text, marks=()):
    """Write name.sp in folder, run it in batch there and keep name.log.

    Returns the log, the exit code, the CPU seconds and the failed lines,
    which start with error or fatal or hold 'aborted' or one of marks.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = cpu_seconds()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line.strip() for line in log.splitlines()
              if line.strip().lower().startswith(("error", "fatal")) or "aborted" in line
              or any(mark in line for mark in marks)]
    return log, done.returncode, cpu_seconds() - started, failed
