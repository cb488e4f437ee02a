#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spur.py    reference spur from PFD, pump and filter ripple
# ------------------------------------------------------------------------------
"""Reference spur at one corner, run by signoff as the bench spur.

The oscillator is tuned as in the loop bench, with the loads it has in the
loop, to find the band that puts 16 GHz nearest vmid, its gain there and its
capacitance at vctrl. PFD, pump and filter then run at the static offset,
found as in the pfd_cp bench, with that capacitance as their load.
The fref ripple on vctrl and that gain give the sideband as narrowband FM.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from daystar import loop_decks, measure, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Run conditions
# ------------------------------------------------------------------------------

FREF = 500e6
TARGET = 32 * FREF
OFFSETS = (-20e-12, 20e-12)
SETTLED_CYCLE = 6
LOCK_CYCLES = 8


def environment():
    names = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VDD33", "VDD12")
    found = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    if missing := [name for name, value in found.items() if not value]:
        sys.exit(f"spur: SIGNOFF_{', SIGNOFF_'.join(missing)} not set; run it through signoff sim or signoff run")
    return found


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def control_levels(band, hold):
    levels = {f"band{k}": (band >> k) & 1 for k in range(4)}
    return levels | {"trim0": 0, "trim1": 0, "trim2": 0, "trim3": 1, "en": 1, "hold": hold}


def common(env, band, hold):
    """Supplies, control bits behind 1 kohm of logic output, and the bias block."""
    high = float(env["VDD12"])
    lines = [f".include {env['HEADER']}", f".include {env['NETLIST']}",
             f"vdd25 vdd25 0 {env['VDD']}", f"vdd12 vdd12 0 {env['VDD12']}", "vss vss 0 0"]
    for name, level in control_levels(band, hold).items():
        lines.append(f"v{name} {name}_drive 0 {high * level:g}")
        lines.append(f"xr_{name} {name}_drive {name}_in vss rppd w=1u l=3.85u")
        lines.append(f"xls_{name} {name}_in {name} vdd12 vdd25 vss level_shift")
    lines.append("xbias en ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss bias")
    for name in ("ib_buf", "ib_div1", "ib_div2", "ib_div3", "ib_div4"):
        lines.append(f"xload_{name} {name} {name} vss vss npn13G2 Nx=1 selft=0")
    lines.append("xload_ib_cvt ib_cvt ib_cvt vss vss sg13_lv_nmos w=4u l=1u")
    return "\n".join(lines) + "\n" + loop_decks.bias_hints("xbias")


def load_deck(env, band, volts):
    """Small-signal capacitance of the oscillator at vctrl, in the loop bench's tuning deck."""
    text = loop_decks.tuning_deck(env, band, volts)
    source = f"vtune tune_drive 0 {volts:g}\nxr_tune tune_drive vctrl vss rppd w=1u l=3.85u\n"
    control = text[text.index(".control"):text.index(".endc")]
    if source not in text:
        sys.exit("spur: the loop bench's tuning deck no longer drives vctrl through xr_tune")
    text = text.replace(source, f"vtune vctrl 0 dc {volts:g} ac 1\n").replace(".save v(tank_p) v(tank_n)", ".save i(vtune)")
    return text.replace(control, """.control
set num_threads=1
ac lin 1 10e6 10e6
let load_ff = 1e15 * imag(-i(vtune)) / (2 * pi * 10e6)
print load_ff
""")


def pump_deck(env, band, vstart, offset, stop, save, load_side):
    """PFD, pump and filter from a preset vctrl, fb offset from ref.

    The oscillator's small-signal capacitance at vctrl is carried by a square
    of cap_cmim, because a stopped oscillator in the deck upsets the first time
    steps at the slow corner and a running one would set a 1 ps step.
    """
    high = float(env["VDD12"])
    return f"""* PFD, pump and filter at fb offset {offset * 1e12:.2f} ps, corner {env['CORNER']}
{common(env, band, 0)}
vref ref_drive 0 pulse(0 {high:g} 1n 30p 30p 970p 2n)
vfb fb_drive 0 pulse(0 {high:g} {1e-9 + offset:.6e} 30p 30p 970p 2n)
xr_ref ref_drive ref vss rppd w=2u l=1.4u
xr_fb fb_drive fb vss rppd w=2u l=1.4u
xpfd ref fb up up_b dn dn_b vdd12 vss pfd
xcp up up_b dn dn_b vctrl trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss charge_pump
xlf vctrl vss loop_filter
xload_ib_vco ib_vco ib_vco vss vss npn13G2 Nx=1 selft=0
xc_vco vctrl vss cap_cmim w={load_side:.2f}u l={load_side:.2f}u
xw_vctrl vctrl vss cparasitic c=8f
{initial_states(env, band, vstart)}.options method=trap klu
.save v(vctrl) v(xlf.zero)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6e}
wrdata {save} v(vctrl) v(xlf.zero)
.endc
.end
"""


# The initial solution with the hold switch presetting the filter failed at
# typ (NaN in the bias core). The filter, the PFD's flip-flops and latches and
# the level shifters start from .ic instead, as in the loop bench.
def initial_states(env, band, vstart):
    rail = {0: 0.0, "core": float(env["VDD12"]), "io": float(env["VDD"])}
    states = [(f"xpfd.{node}", rail[level]) for node, level in loop_decks.PFD_IDLE]
    for name, bit in control_levels(band, hold=0).items():
        states += [(f"xls_{name}.hi", rail["io"] if bit else 0.0), (f"xls_{name}.hi_b", 0.0 if bit else rail["io"])]
    items = [f"v(vctrl)={vstart:.5f}", f"v(xlf.zero)={vstart:.5f}"]
    items += [f"v({node})={volts:g}" for node, volts in states]
    items += loop_decks.pump_idle(rail["io"])
    return loop_decks.directives(".ic", items)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(folder, name, text):
    log, code, _, failed = spice.run(folder, name, text, ("failed -",))
    if code or failed:
        sys.exit(f"spur: ngspice failed on {name}: {(failed or ['exit ' + str(code)])[0]}; "
                 f"see {folder / (name + '.log')}")
    return log


def charge_per_cycle(folder, name):
    """Net charge per reference cycle into the filter, from its drift over the settled cycles."""
    wave = measure.read_wrdata(folder / name)
    first = 1e-9 + SETTLED_CYCLE / FREF - 0.1e-9
    last = first + LOCK_CYCLES / FREF
    if wave["time"][-1] < last:
        raise measure.WaveformError(f"{name} ends at {wave['time'][-1]:.4g} s, before {last:.4g} s")

    def charge(at):
        zero = float(np.interp(at, wave["time"], wave["v(xlf.zero)"]))
        vctrl = float(np.interp(at, wave["time"], wave["v(vctrl)"]))
        return 15.3e-12 * zero + 0.45e-12 * vctrl

    return (charge(last) - charge(first)) / LOCK_CYCLES


def main():
    env = environment()
    folder = Path(env["DIR"])
    band, vlock, kvco = loop_decks.tune(env, folder)
    if not 0.6 <= vlock <= 1.8:
        sys.exit(f"spur: band {band} needs vctrl {vlock:.3f} V for 16 GHz, outside 0.6 to 1.8 V")
    vstart = vlock

    log = ngspice(folder, "load", load_deck(env, band, vlock))
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("load_ff")]
    if len(values) != 1 or not float(values[0]) > 0:
        sys.exit("spur: no capacitance of the oscillator at vctrl")
    load = float(values[0]) * 1e-15
    load_side = (load / 1.5e-15) ** 0.5
    stop = 1e-9 + (SETTLED_CYCLE + LOCK_CYCLES) / FREF + 0.5e-9

    # static offset from two offsets, as in the pfd_cp bench
    charges = []
    for offset in OFFSETS:
        name = f"offset_{offset * 1e12:+.0f}ps"
        ngspice(folder, name, pump_deck(env, band, vstart, offset, stop, f"{name}.txt", load_side))
        charges.append(charge_per_cycle(folder, f"{name}.txt"))
    if not charges[1] > charges[0]:
        sys.exit("spur: the net charge does not rise with the fb delay, so the pump does not act")
    static = OFFSETS[0] - charges[0] * (OFFSETS[1] - OFFSETS[0]) / (charges[1] - charges[0])

    # lock at the static offset
    ngspice(folder, "lock", pump_deck(env, band, vstart, static, stop, "lock.txt", load_side))
    wave = measure.read_wrdata(folder / "lock.txt")
    start = 1e-9 + SETTLED_CYCLE / FREF - 0.1e-9
    spur = measure.spur_dbc(wave["time"], wave["v(vctrl)"], FREF, kvco, start=start)

    print(f"band {band}, lock voltage {vlock:.4f} V, oscillator load {load * 1e15:.1f} fF at vctrl")
    print(f"static offset {static * 1e12:.2f} ps")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"spur_dbc = {spur:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.WaveformError as error:
        sys.exit(f"spur: {error}")
