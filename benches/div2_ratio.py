#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# div2_ratio.py    divide ratio from the div2 testbench waveforms
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daystar import measure

# Crossings are counted at the second stage's clock input, where a divider
# that glitches shows extra edges.
HYSTERESIS = 0.1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = measure.read_wrdata(folder / "div2_wave.txt", names=["input", "output"])
    time, signal_in, signal_out = waves["time"], waves["input"], waves["output"]
    ratio = measure.ratio(time, signal_in, signal_out, hysteresis=HYSTERESIS)

    # A stuck output gives an infinite ratio, which is no number to judge.
    # The count of input edges over the record is printed instead, a lower
    # bound on the true ratio that fails the same limit.
    if math.isinf(ratio):
        ratio = len(measure.crossings(time, signal_in, edge="rise", hysteresis=HYSTERESIS))
        print("stuck output: the ratio below is the input edge count, a lower bound")

    print(f"ratio = {ratio:.6g}")


if __name__ == "__main__":
    main()
