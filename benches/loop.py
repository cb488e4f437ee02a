#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    transistor loop, phase step from near lock
# ------------------------------------------------------------------------------
"""Closed transistor loop at one corner, whole.

The reference is stepped 30 ps late with vctrl preset 20 mV above lock, so
the feedback leads and the preset adds to the step. A loop that does not act
ends near -60 ps. The two-run method needs the model's settling run, so it
is run by the model's loop bench (model/pll_model.py loop) at the corners of
TWO_RUN_CORNERS.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from daystar import loop_decks, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--fref", type=float, default=loop_decks.FREF, help="reference frequency in Hz, 487.5e6 to 512.5e6")
    parser.add_argument("--pump-off", action="store_true", help="hold the pump's inputs idle, to show a loop that does not act")
    args = parser.parse_args()
    low, high = loop_decks.FREF_RANGE
    if not low <= args.fref <= high:
        sys.exit(f"loop: --fref {args.fref:g} is outside {low:g} to {high:g} Hz")
    env = loop_decks.environment()
    try:
        result = loop_decks.run(env, Path(env["DIR"]), args.fref, args.pump_off)
    except measure.WaveformError as error:
        sys.exit(f"loop: {error}")
    loop_decks.report(result)


if __name__ == "__main__":
    main()
