# ------------------------------------------------------------------------------
# loop_decks.py    transistor loop decks, runs and checks
# ------------------------------------------------------------------------------

import os
import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

from daystar import measure, spice

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Run conditions
# ------------------------------------------------------------------------------

FREF            = 500e6
FREF_RANGE      = (487.5e6, 512.5e6)
DIVIDE          = 32
CYCLES          = 40
LAST            = 10
BEFORE          = 4
STEP            = 30e-12
PRESET          = 0.020
TRIM            = 8
VMID            = 1.2
WINDOW          = (0.6, 1.8)
TUNE_STEP       = 0.15
BAND_START      = 8
BAND_STEP       = 165e6
EDGE            = 30e-12
COPY_SPAN       = 0.15
PHASE_SPAN      = 0.15
PHASE_LATCH     = 0.1
STEPS_PER_CYCLE = 50
SETTLE          = 16e-9
END_SLACK       = 1e-12
TUNE_STOP       = 4e-9
TUNE_FROM       = 2e-9
STEP_TOLERANCE  = 2e-12
START_OFFSETS   = (0.0, 1e-3, -1e-3, 2e-3, -2e-3, 3e-3, -3e-3)
VDD33_STARTS    = (0.75, 0.9, 0.6)
FILTER_ZERO     = "xtop.xlf.zero"

# two-run method
TWO_RUN_CORNERS = ("fast",)   # whole loop over 30 min there (1971 s of CPU in CI)
SETTLING_STEP   = 5e-12
COUNTED         = 10
# The reference is placed this late on the last copied edge, the step of the
# whole-loop runs at typ and slow. Placed 10 ps late on the settling run's
# locked offset, it made a step of about 5.5 ps, on which 1 ps of the model's
# offset read as 18% (Design failures, section 34, item 9).
PLACED          = 30e-12
PERIOD_LIMIT    = 0.005

# With the pump held off, ten cycles placed 10 ps late at fast moved vctrl by
# 0.12 mV and still closed the error, from the oscillator's own offset, so
# the sign check asks for 5 mV. Acting loops moved it 17.8 to 35.9 mV.
MOVE_FLOOR      = 5e-3


def environment():
    names = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VDD33", "VDD12")
    found = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    if missing := [name for name, value in found.items() if not value]:
        sys.exit(f"loop: SIGNOFF_{', SIGNOFF_'.join(missing)} not set; run it through signoff sim or signoff run")
    return found


def bits(value):
    return [(value >> bit) & 1 for bit in range(4)]


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def supplies(env, start=VDD33_STARTS[0]):
    """vdd33 starts at a share of its value (3/4 unless the loop's initial
    solution needs another), since the divider chain has no DC solution at
    full supply, and it reaches its value in 0.5 ns."""
    return f"""vdd25 vdd25 0 {env['VDD']}
vdd33 vdd33 0 pwl(0 {start * float(env['VDD33']):g} 0.5n {env['VDD33']})
vdd12 vdd12 0 {env['VDD12']}
vss vss 0 0
"""


def control_bits(env, band, trim):
    """Static logic levels behind the logic's 1 kohm output resistance."""
    high = float(env["VDD12"])
    levels = {f"band_in{k}": level for k, level in enumerate(bits(band))}
    levels |= {f"trim_in{k}": level for k, level in enumerate(bits(trim))}
    levels |= {"hold_in": 0, "en_in": 1}
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_drive 0 {high * level:g}")
        lines.append(f"xr_{name} {name}_drive {name} vss rppd w=1u l=3.85u")
    return "\n".join(lines) + "\n"


SERIALIZER = """* serializer clock input, 100 fF a side
xser_p clk_p vss cap_cmim w=8.16u l=8.16u
xser_n clk_n vss cap_cmim w=8.16u l=8.16u
"""

KICK = """* The operating point is balanced, so a 20 ps kick starts the oscillator.
ikick {p} {n} pulse(0 1m 10p 5p 5p 20p 1)
"""


def end_time(stop, step):
    """Stop time moved to half a step past a whole number of steps.

    A stop time on a whole number of steps left a last step of about 10 fs,
    which failed in the bias block's VBIC transistor xqs (tuning deck, band
    11, 1.05 V, typ), so the last step is kept near half a step."""
    return (int(stop / step) + 0.5) * step


def tuning_deck(env, band, volts):
    """The oscillator with the loads it has in the loop, at one band and vctrl."""
    step = 1 / (FREF * DIVIDE) / STEPS_PER_CYCLE
    return f"""* oscillator tuning, band {band}, vctrl {volts:g} V, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
{supplies(env)}
{control_bits(env, band, TRIM)}
xls_band0 band_in0 band0 vdd12 vdd25 vss level_shift
xls_band1 band_in1 band1 vdd12 vdd25 vss level_shift
xls_band2 band_in2 band2 vdd12 vdd25 vss level_shift
xls_band3 band_in3 band3 vdd12 vdd25 vss level_shift
xls_en    en_in    en    vdd12 vdd25 vss level_shift
xbias en ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss bias
xload_cp   ib_cp   ib_cp   vss vss sg13_hv_nmos w=4u l=1u
xload_div3 ib_div3 ib_div3 vss vss npn13G2 Nx=1
xload_div4 ib_div4 ib_div4 vss vss npn13G2 Nx=1
xload_cvt  ib_cvt  ib_cvt  vss vss sg13_lv_nmos w=4u l=1u
vtune tune_drive 0 {volts:g}
xr_tune tune_drive vctrl vss rppd w=1u l=3.85u
xvco  tank_p tank_n vctrl band0 band1 band2 band3 ib_vco vdd25 vss vco
xcoil tank_p tank_n vdd25 vss coil
xbuf  tank_p tank_n clk_p clk_n ib_buf vdd25 vss out_buffer
xdiv1 tank_p tank_n div1_p div1_n ib_div1 vdd33 vss div2_first
xdiv2 div1_p div1_n div2_p div2_n ib_div2 vdd33 vss div2_hbt
xw_tank_p tank_p vss cparasitic c=4f
xw_tank_n tank_n vss cparasitic c=4f
xw_div1_p div1_p vss cparasitic c=3f
xw_div1_n div1_n vss cparasitic c=3f
xw_div2_p div2_p vss cparasitic c=3f
xw_div2_n div2_n vss cparasitic c=3f
{SERIALIZER}
{KICK.format(p="tank_p", n="tank_n")}
{bias_hints("xbias")}.options method=trap klu
.save v(tank_p) v(tank_n)
.control
set num_threads=1
tran {step:.4e} {end_time(TUNE_STOP, step):.9e} 0 {step:.4e}
let vtank = v(tank_p) - v(tank_n)
meas tran t_first when vtank=0 rise=1 from={TUNE_FROM:g}
meas tran t_last when vtank=0 rise=25 from={TUNE_FROM:g}
let frequency = 24 / (t_last - t_first)
print frequency
.endc
.end
"""


def copy_of_fb(env):
    """fb's crossings with the reference's own edge.

    fb leaves the CMOS divider with edges three times slower than the
    reference's, and the PFD answers a slow edge later than a fast one. A
    plain copy of fb would hold the PFD at its offset for equal edges, not at
    the loop's own offset, so the copy squares fb about half swing.
    """
    half = float(env["VDD12"]) / 2
    return f"{half:g} * (1 + tanh((v(fb) - {half:g}) / {COPY_SPAN:g}))"


def latched_clock(env, fref, start, cycles):
    """The three latches that start the reference clock, and the clock's PWL
    lines at fref over the cycles, low from start.

    Each latch is a capacitor charged at 1 V/ns once its condition has been
    met: risen after fb has risen past SETTLE, armed when it has then fallen,
    and phase from the next rising feedback crossing."""
    high, period = float(env["VDD12"]), 1 / fref
    half, low = high / 2, 0.05 * high
    points = [(start, 0.0)]
    for cycle in cycles:
        rise, fall = cycle * period, (cycle + 0.5) * period
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, 0.0)]
    pairs = [f"{time:.6e}, {volts:g}" for time, volts in points]
    lines = "\n".join("+ " + ", ".join(pairs[k:k + 6]) + ("," if k + 6 < len(pairs) else ")") for k in range(0, len(pairs), 6))
    latches = {"risen": f"time > {SETTLE:.6e} && v(fb) > {half:g}",
               "armed": f"v(risen) > 0.1 && v(fb) < {low:g}"}
    text = "".join(f"c{name} {name} 0 1p\nr{name} {name} 0 1e12\nb{name} 0 {name} i = ({condition}) || v({name}) > 1e-6 ? 1e-3 : 0\n"
                   for name, condition in latches.items())

    # A hard start counts from the first time point past fb's crossing, and
    # at the settling run's 5 ps step that moved the step by up to 2.2 ps.
    # phase starts on a tanh of fb instead, symmetric about the crossing.
    start = f"1e-3 * 0.5 * (1 + tanh((v(fb) - {half:g}) / {PHASE_SPAN:g}))"
    text += (f"cphase phase 0 1p\nrphase phase 0 1e12\n"
             f"bphase 0 phase i = v(phase) > {PHASE_LATCH:g} ? 1e-3 : (v(armed) > 0.1 ? {start} : 0)\n")
    return text, lines


def stepped_reference(env, fref, step=STEP, cycles=CYCLES):
    """Reference input of the main run, through the reference's own resistor.

    It copies the feedback clock until fb has risen and fallen after SETTLE.
    It then holds low until the next rising feedback crossing, and from there
    it is a clock at fref whose first rising edge comes step later. Three
    latches (latched_clock) hold these events, and node phase counts
    nanoseconds from that edge."""
    text, lines = latched_clock(env, fref, -1.0, range(cycles + 2))
    return text + f"""bclock clock 0 v = pwl(v(phase) * 1e-9 - {step:.6e},
{lines}
bref ref_drive 0 v = v(clock) + ({copy_of_fb(env)} - v(clock)) * max(0, 1 - 10 * v(armed))
xr_ref ref_drive ref vss rppd w=4u l=0.51u
"""


def placed_reference(env, fref, delay, cycles=COUNTED):
    """Reference input of the ten-cycle run, through the reference's own resistor.

    It copies the feedback clock through the first rising feedback crossing
    after fb has risen and fallen after SETTLE, and a quarter period later,
    with both high, it hands over to a clock at fref. That clock's first
    rising edge comes one period plus delay after the crossing, so delay can
    place the reference either side of fb. The latches are those of
    stepped_reference."""
    period = 1 / fref
    if not abs(delay) < period / 4 - 0.1e-9 - EDGE:
        sys.exit(f"loop: a reference placed {delay * 1e12:.1f} ps from fb leaves no room for the hand-over")
    text, lines = latched_clock(env, fref, -2 * period, range(-1, cycles + 2))
    handover = period / 4 * 1e9
    return text + f"""bclock clock 0 v = pwl(v(phase) * 1e-9 - {period + delay:.6e},
{lines}
bref ref_drive 0 v = v(clock) + ({copy_of_fb(env)} - v(clock)) * min(1, max(0, 1 - 10 * (v(phase) - {handover:g})))
xr_ref ref_drive ref vss rppd w=4u l=0.51u
"""


# PFD flip-flops and the drivers' aligning pairs in their idle state, ref and fb low
PFD_IDLE = (("mu_b", 0), ("mu", "core"), ("qu_b", "core"), ("qu", 0), ("md_b", 0), ("md", "core"),
            ("qd_b", "core"), ("qd", 0), ("ua", 0), ("ut", "core"), ("da", 0), ("dt", "core"))

# The pump's AC-coupled switch gates near their levels between pulses in lock,
# as (node, supply, offset): at rest they sit at their restored on levels and
# take about 2 reference cycles a time constant to reach these.
PUMP_IDLE = (("gu", "io", -0.85), ("gu_d", "io", -1.85), ("gd", 0, 0.7), ("gd_d", 0, 1.65))
OUT_GATES = ("gu", "gd")


def pump_idle(vdd, prefix="xcp.", nodes=None):
    """.ic items of the pump's switch gates near their idle levels in lock,
    of every gate or of the named ones."""
    return [f"v({prefix}{node})={(vdd if supply == 'io' else 0.0) + offset:g}" for node, supply, offset in PUMP_IDLE
            if nodes is None or node in nodes]


# Flip-flops and latches start in a set state: with every storage node free the
# whole loop's operating point has many solutions and Newton finds none of them.
# Entries are (node, level): 0 for ground, "core" for vdd12, "io" for vdd25.
STORAGE = [(f"xtop.{flop}.{node}{k}", level) for flop in ("xref4", "xfb4") for k in (1, 2)
           for node, level in (("m", 0), ("m_b", "core"), ("s", 0), ("s_b", "core"))]
STORAGE += [(f"xtop.xdivc.{node}", level) for node, level in (("m", 0), ("m_b", "core"), ("s", 0), ("s_b", "core"))]
STORAGE += [(f"xtop.xpfd.{node}", level) for node, level in PFD_IDLE]


# The bias block's start-up loop leaves the initial solution of the tuning
# decks to chance (NaN at xbias.xq1a at fast, after gmin and source
# stepping), so its nodes get their typ operating point as hints.
BIAS_HINTS = {"nbase": 0.731, "pg1": 1.548, "pg2": 1.526, "pc": 0.909, "np": 1.396, "nt": 0.747,
              "qe": 0.089, "s": 0.011, "sb": 2.47, "kick": 0, "vf": 1.042, "vf2": 0.731,
              "o1": 1.555, "ng": 1.833, "vg": 1.043, "d2": 1.423, "t2": 0.262, "sp": 2.42,
              "boost": 0, "vddi": 2.47, "o3": 1.43, "vmo": 1.2}


def directives(keyword, items):
    """Items six to a line, each line opened by the keyword (.ic or .nodeset)."""
    return "".join(f"{keyword} " + " ".join(items[k:k + 6]) + "\n" for k in range(0, len(items), 6))


def bias_hints(instance):
    return directives(".nodeset", [f"v({instance}.{node})={volts:g}" for node, volts in BIAS_HINTS.items()])


def initial_states(env, band, trim):
    """.ic lines for the storage nodes and for the level shifters at their static inputs."""
    rail = {0: 0.0, "core": float(env["VDD12"]), "io": float(env["VDD"])}
    inputs = {f"band{k}": bit for k, bit in enumerate(bits(band))}
    inputs |= {f"trim{k}": bit for k, bit in enumerate(bits(trim))}
    inputs |= {"hold": 0, "en": 1}
    states = list(STORAGE)
    for name, bit in inputs.items():
        states += [(f"xtop.xls_{name}.hi", "io" if bit else 0), (f"xtop.xls_{name}.hi_b", 0 if bit else "io")]
    items = [f"v({node})={rail[level]:g}" for node, level in states]
    # Left to the operating point, the pump's out gates start at their
    # restored on levels, where both out switches pass current, and vctrl
    # moved 70 to 170 mV in the first 10 ns while they settled. The dump
    # gates sit at their restored levels in lock as at rest, and held past
    # their clamps they stopped the operating point at fast (Design failures,
    # section 34, item 7), so only the out gates are set.
    items += pump_idle(rail["io"], "xtop.xcp.", OUT_GATES)
    return ".ic " + "\n+ ".join(" ".join(items[k:k + 6]) for k in range(0, len(items), 6)) + "\n"


def loop_deck(env, band, vstart, reference, stop, save, fref, top, hints="", control=("", ""),
              start=VDD33_STARTS[0]):
    """Whole loop deck, with control lines before and after its tran line and
    vdd33 starting at the share start of its value."""
    step = 1 / (fref * DIVIDE) / STEPS_PER_CYCLE
    title = ", pump held off" if top.name != "pll_top.spice" else ""
    saved = " v(phase)" if "bphase" in reference else ""
    return f"""* transistor loop, corner {env['CORNER']}, fref {fref / 1e6:g} MHz{title}
.include {env['HEADER']}
.include {env['NETLIST']}
.include {top}
{supplies(env, start)}
{control_bits(env, band, TRIM)}
{reference}
xtop ref clk_p clk_n fb fb4 ref4 vctrl band_in0 band_in1 band_in2 band_in3
+ trim_in0 trim_in1 trim_in2 trim_in3 hold_in en_in vdd25 vdd33 vdd12 vss pll_top
{SERIALIZER}
{KICK.format(p="xtop.tank_p", n="xtop.tank_n")}
.ic v(vctrl)={vstart:.5f} v({FILTER_ZERO})={vstart:.5f}
{initial_states(env, band, TRIM)}{hints}.options method=trap klu
.save v(ref) v(fb) v(vctrl) i(vdd25) i(vdd33) i(vdd12){saved}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control[0]}tran {step:.4e} {end_time(stop, step):.9e} 0 {step:.4e}
{control[1]}wrdata {save} v(ref) v(fb) v(vctrl) i(vdd25) i(vdd33) i(vdd12){saved}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(folder, name, text, stop=None):
    log, code, seconds, failed = spice.run(folder, name, text)

    # A transient that has reached its stop time can still fail on one more
    # step of about 1e-24 s in a VBIC transistor, after every point has been
    # written, and batch mode then adds its complaint that nothing ran. Such a
    # run is taken as complete, and is said to be.
    ended = stopped_at(log)
    complete = stop is not None and ended is not None and ended >= stop - END_SLACK
    after_abort = ("aborted", "Error: incomplete or empty netlist")
    if complete and failed and all(any(text in line for text in after_abort) for line in failed):
        print(f"loop: {name} stopped with a time step too small at {ended:.6e} s, "
              f"within {END_SLACK * 1e12:g} ps of its stop time, and is taken as complete")
        return log, seconds
    if code or failed:
        sys.exit(f"loop: ngspice failed on {name}: {(failed or ['exit ' + str(code)])[0]}; see {folder / (name + '.log')}")
    return log, seconds


def stopped_at(log):
    """Time of a 'Timestep too small' abort in an ngspice log, or None."""
    found = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log)
    return float(found.group(1)) if found else None


def frequency(env, folder, band, volts):
    name, text = f"tune_b{band}_v{volts:.3f}", tuning_deck(env, band, volts)
    log, code, _, failed = spice.run(folder, name, text)
    for start, deck in spice.restarts(text).items():
        if not (code or failed):
            break
        print(f"{name}: failed, run again as {name}_{start}")
        log, code, _, failed = spice.run(folder, f"{name}_{start}", deck)
    if code or failed:
        sys.exit(f"loop: ngspice failed on {name} and on every other start; see {folder / (name + '.log')}")
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("frequency")]
    if len(values) != 1:
        sys.exit(f"loop: no frequency at band {band}, vctrl {volts:g} V")
    return float(values[0])


def bracket(env, folder, target):
    """Neighbouring band codes below and above the target at vmid, and every
    band frequency measured on the way.

    Codes are tried from a prediction with the measured step per code, inside
    the bracket of codes already seen, so 16 runs always end the search. A
    target beyond the whole set leaves -1 or 16 on that side."""
    seen = {}
    below, above, code = -1, 16, BAND_START
    for _ in range(16):
        seen[code] = frequency(env, folder, code, VMID)
        if seen[code] < target:
            below = max(below, code)
        else:
            above = min(above, code)
        if above - below == 1:
            break
        known = sorted(seen)
        step = BAND_STEP
        if len(known) > 1:
            step = max((seen[known[-1]] - seen[known[0]]) / (known[-1] - known[0]), BAND_STEP / 4)
        nearest = min(seen, key=lambda k: abs(seen[k] - target))
        guess = nearest + round((target - seen[nearest]) / step)
        code = min(max(guess, below + 1), above - 1)
    return below, above, seen


def lock_voltage(env, folder, band, target, curve, reach=WINDOW[1] - VMID):
    """Lock voltage of one band, or None where it misses the target.

    The curve holds the band's frequency at vmid on entry and gains a point
    every TUNE_STEP towards the target. The walk stops at the crossing, at
    the window's end, or once it is reach from vmid."""
    direction = 1 if curve[VMID] <= target else -1
    volts = VMID
    while abs(volts - VMID) < reach - 1e-9:
        point = round(volts + direction * TUNE_STEP, 3)
        if not WINDOW[0] - 1e-9 <= point <= WINDOW[1] + 1e-9:
            return None
        curve[point] = frequency(env, folder, band, point)
        if (curve[point] - target) * direction >= 0:
            return volts + (target - curve[volts]) * (point - volts) / (curve[point] - curve[volts])
        volts = point
    return None


def choose_band(locks):
    """The band whose lock voltage is nearest vmid."""
    reached = {band: volts for band, volts in locks.items() if volts is not None}
    if not reached:
        return None
    return min(reached, key=lambda band: abs(reached[band] - VMID))


def tune(env, folder, fref=FREF, record=None):
    """Band, lock voltage and oscillator gain there, from the tuning deck.

    Either neighbour of the target at vmid can hold the lock voltage nearest
    vmid, so both are walked towards the target across the tuning window.
    The second walk stops at the first one's distance from vmid. The gain is
    the slope of the 0.15 V segment that holds the lock voltage. A record
    dict, if given, gets the band frequencies at vmid and the curves."""
    target = fref * DIVIDE
    below, above, bands = bracket(env, folder, target)
    neighbours = sorted((code for code in (below, above) if 0 <= code <= 15),
                        key=lambda code: abs(bands[code] - target))

    curves, locks = {}, {}
    reach = WINDOW[1] - VMID
    for band in neighbours:
        curves[band] = {VMID: bands[band]}
        locks[band] = lock_voltage(env, folder, band, target, curves[band], reach)
        if locks[band] is not None:
            reach = min(reach, abs(locks[band] - VMID))
    if record is not None:
        record |= {"bands": bands, "curves": curves, "locks": locks,
                   "runs": len(bands) + sum(len(curve) - 1 for curve in curves.values())}

    band = choose_band(locks)
    if band is None:
        spans = ", ".join(f"band {code} {min(curve.values()) / 1e9:.3f} to {max(curve.values()) / 1e9:.3f} GHz"
                          for code, curve in curves.items())
        sys.exit(f"loop: no band reaches {target / 1e9:.4f} GHz inside {WINDOW[0]:g} to {WINDOW[1]:g} V ({spans})")
    vlock = locks[band]
    points = sorted(curves[band].items())
    (v0, f0), (v1, f1) = next((a, b) for a, b in zip(points, points[1:]) if a[0] <= vlock <= b[0])
    print(f"band {band} at {VMID} V: {bands[band] / 1e9:.4f} GHz, lock voltage {vlock:.4f} V")
    return band, vlock, (f1 - f0) / (v1 - v0)


def pump_off_top(folder):
    """A copy of the top level whose pump inputs rest at their idle levels.

    The pump stays on vctrl with both out switches off, as between pulses in
    lock. An open output would float between those switches, and the
    settling run would find no operating point."""
    text = (ROOT / "circuits" / "pll_top.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xcp "))
    idle = line.replace(" up up_b dn dn_b vctrl ", " vss vdd25 vss vdd25 vctrl ")
    if idle == line:
        sys.exit("loop: the pump instance in pll_top.spice no longer reads up up_b dn dn_b vctrl")
    top = folder / "pll_top_pump_off.spice"
    top.write_text(text.replace(line, idle))
    return top


# Blocks of pll_top that the settling run replaces by the behavioural
# oscillator and divider chain, and the bias outputs that they took
BEHAVIOURAL_BLOCKS = ("xvco", "xcoil", "xbuf", "xdiv1", "xdiv2", "xdiv3", "xdiv4", "xw_tank_p", "xw_tank_n",
                      "xw_div1_p", "xw_div1_n", "xw_div2_p", "xw_div2_n", "xw_div3_p", "xw_div3_n")
FREED_BIAS = ("ib_vco", "ib_buf", "ib_div1", "ib_div2", "ib_div3", "ib_div4")


def settling_top(folder):
    """A copy of the top level from the CML-to-CMOS converter on.

    The converter's inputs div4_p and div4_n take the place of the ports
    clk_p and clk_n, and the freed bias outputs end in diode receivers."""
    text = (ROOT / "circuits" / "pll_top.spice").read_text()
    header = ".subckt pll_top ref clk_p clk_n fb fb4 ref4 vctrl"
    if header not in text or ".ends pll_top" not in text:
        sys.exit("loop: pll_top.spice no longer opens with the ports ref clk_p clk_n fb fb4 ref4 vctrl")
    lines, removed = [], set()
    for line in text.replace(header, ".subckt pll_settle ref div4_p div4_n fb fb4 ref4 vctrl").splitlines():
        name = line.split()[0] if line.split() else ""
        if name in BEHAVIOURAL_BLOCKS:
            removed.add(name)
            continue
        lines.append(line)
    if missing := sorted(set(BEHAVIOURAL_BLOCKS) - removed):
        sys.exit(f"loop: pll_top.spice no longer holds {', '.join(missing)}")
    loads = "".join(f"xload_{name} {name} {name} vss vss npn13G2 Nx=1 selft=0\n" for name in FREED_BIAS)
    body = "\n".join(lines).replace(".ends pll_top", f"* freed bias outputs\n{loads}\n.ends pll_settle")
    top = folder / "pll_settle.spice"
    top.write_text(body + "\n")
    return top


def copied(env):
    """Reference copied from the feedback clock, with the edge of a reference source."""
    return f"bref ref_drive 0 v={copy_of_fb(env)}\nxr_ref ref_drive ref vss rppd w=4u l=0.51u\n"


def hints_from(env, folder, band, name):
    """Node voltages at the first time step of a run, as .nodeset lines.

    The whole loop's initial solution converged at every corner from the
    tuned lock voltage, but failed at fast from 45 mV higher, with every
    other line the same. The next run takes these values as hints, so
    Newton starts next to a solution."""
    path = folder / name
    if not path.is_file():
        sys.exit(f"loop: no node voltages in {path}")
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(".ic v("):
            node, value = line[len(".ic v("):].split(") = ")
            values[node] = float(value)
    if not values:
        sys.exit(f"loop: no node voltages in {path}")
    preset = {"vctrl", FILTER_ZERO} | {item.split("(")[1].split(")")[0] for item in initial_states(env, band, TRIM).split() if item.startswith("v(")}
    # KLU takes a nodeset only where the matrix has a diagonal entry, which
    # the junctions' unused thermal nodes, bench nodes and the two nodes that
    # join only rppd terminals lack, so those are left out
    preset |= {"xtop.xdiv1.input_top", "xtop.xdiv1.buffer_top"}
    nodes = [node for node in values if node.startswith("xtop.") and "#" not in node
             and not node.endswith(".t") and node not in preset]
    if len(nodes) < 100:
        sys.exit(f"loop: {path.name} holds {len(nodes)} node voltages")
    return directives(".nodeset", [f"v({node})={values[node]:.5g}" for node in nodes])


def initial_seconds(log, name):
    """Analysis time up to the pause after the first time step."""
    values = [line.split("=")[1] for line in log.splitlines() if line.startswith("Total analysis time")]
    if len(values) != 1:
        sys.exit(f"loop: {name} printed {len(values)} analysis times at its pause, one wanted")
    return float(values[0])


def settle(env, folder, band, vstart, name, fref, top, stop, hints="", start=VDD33_STARTS[0]):
    """Settling run with the reference copied from the feedback clock, so the pump sees no step."""
    snapshot = ("stop after 2\n", f"wrnodev {name}.ic\nrusage time\ndelete all\nresume\n")
    text = loop_deck(env, band, vstart, copied(env), stop, f"{name}.txt", fref, top, hints, snapshot, start)
    log, seconds = ngspice(folder, name, text, end_time(stop, 1 / (fref * DIVIDE) / STEPS_PER_CYCLE))
    wave = measure.read_wrdata(folder / f"{name}.txt")
    edges = measure.crossings(wave["time"], wave["v(fb)"], float(env["VDD12"]) / 2, "rise")
    before = edges[edges < SETTLE]
    if len(before) < 5:
        sys.exit(f"loop: the settling run {name} gave {len(before)} feedback edges before {SETTLE:g} s")

    # oscillator frequency and mean vctrl over the last four feedback cycles
    window = (wave["time"] >= before[-5]) & (wave["time"] <= before[-1])
    running = DIVIDE / measure.periods(before[-5:]).mean()
    return {"edges": edges, "before": before, "running": running, "vctrl": float(wave["v(vctrl)"][window].mean()),
            "seconds": seconds, "initial": initial_seconds(log, name)}


def step_response(path, step_edge, env):
    """Phase errors of BEFORE cycles before the step and CYCLES after it, the
    lock error over the last LAST of those, the supply power over them, and
    the mean feedback period and vctrl's mean before the step."""
    half = float(env["VDD12"]) / 2
    volts = {"i(vdd25)": float(env["VDD"]), "i(vdd33)": float(env["VDD33"]), "i(vdd12)": float(env["VDD12"])}
    wave = measure.read_wrdata(path, ["v(ref)", "v(fb)", "v(vctrl)", *volts])
    ref_edges = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    early = ref_edges[ref_edges < step_edge - EDGE][-BEFORE:]
    late = ref_edges[ref_edges > step_edge - EDGE][:CYCLES]
    if len(early) < BEFORE or len(late) < CYCLES:
        raise measure.WaveformError(f"{path.name}: {len(early)} reference cycles before the step and "
                                    f"{len(late)} after, {BEFORE} and {CYCLES} wanted")
    errors = measure.phase_errors(np.concatenate([early, late]), fb_edges)

    power = measure.supply_power(wave["time"], {name: wave[name] for name in volts}, volts,
                                 late[CYCLES - LAST], late[-1])
    feedback = early + errors[:BEFORE]
    period = measure.periods(feedback).mean()
    vctrl = window_mean(wave["time"], wave["v(vctrl)"], feedback[0], feedback[-1])
    return {"errors": errors, "lock_error": float(np.max(np.abs(errors[-LAST:]))), "power": power,
            "period": float(period), "vctrl": vctrl}


def step_lock_voltage(vctrl, period, kvco, target):
    """vctrl at which the oscillator would run at the target, from a mean
    feedback period and the mean vctrl over it."""
    if not (period > 0 and kvco > 0):
        raise measure.WaveformError(f"a feedback period of {period!r} s with kvco {kvco!r} Hz/V gives no lock voltage")
    return vctrl - (DIVIDE / period - target) / kvco


def running_lock_voltage(first, kvco, target):
    """vctrl at which the oscillator would run at the target, from the
    running frequency of a lock-voltage run."""
    return first["vctrl"] - (first["running"] - target) / kvco


def beside_main(main, alongside, band, vlock, fref):
    """The main run with alongside(band, vlock, fref, trim) beside it, where
    given: the main run's CPU seconds and what alongside returned, or None."""
    (_, seconds), *beside = spice.side_by_side([main] + ([partial(alongside, band, vlock, fref, TRIM)]
                                                         if alongside else []))
    return seconds, beside[0] if beside else None


def phase_end(fref):
    """Breakpoint that ends the main run one period after its last counted edge.

    The latches start the clock up to two periods after SETTLE, so the
    stop time is kept for the latest start and bounds the run, while the
    breakpoint ends it once node phase has counted the cycles."""
    return f"stop when v(phase) > {CYCLES / fref * 1e9:.6g}\n"


def step_start(path):
    """Time of the feedback edge that the step follows, from node phase."""
    wave = measure.read_wrdata(path, ["v(phase)"])
    if not wave["v(phase)"][-1] > 1:
        raise measure.WaveformError(f"{path.name}: the step never started")
    return float(wave["time"][-1] - wave["v(phase)"][-1] * 1e-9)


def run(env, folder, fref=FREF, pump_off=False, alongside=None):
    """Tuning, the settling run and the main run at one reference frequency.

    alongside(band, vlock, fref, trim), where given, runs side by side with
    the main run, and what it returns is kept under "alongside".
    """
    folder = Path(folder)
    target = fref * DIVIDE
    top = pump_off_top(folder) if pump_off else ROOT / "circuits" / "pll_top.spice"

    started, tuned = spice.cpu_seconds(), {}
    band, vtuned, kvco = tune(env, folder, fref, tuned)
    tuning = spice.cpu_seconds() - started

    # The loop runs a few MHz off the tuning deck's frequency, so a settling
    # run finds the lock voltage in the loop itself. Only its edges before
    # SETTLE are used, so it stops just after.
    first, _, share = lock_voltage_run(env, folder, band, vtuned + PRESET, fref, top)
    vlock = running_lock_voltage(first, kvco, target)
    vstart = vlock + PRESET

    # The main run copies the feedback clock onto the reference up to the
    # step, so that no second settling run has to be retraced, and its
    # initial solution starts from the settling run's node voltages.
    hints = hints_from(env, folder, band, "settle.ic")
    stop = SETTLE + (CYCLES + 3) / fref
    text = loop_deck(env, band, vstart, stepped_reference(env, fref), stop, "loop.txt", fref, top, hints,
                     (phase_end(fref), ""), share)
    main = partial(ngspice, folder, "loop", text, end_time(stop, 1 / (fref * DIVIDE) / STEPS_PER_CYCLE))
    seconds, beside = beside_main(main, alongside, band, vlock, fref)
    step_time = step_start(folder / "loop.txt") + STEP
    response = step_response(folder / "loop.txt", step_time, env)
    errors = response["errors"]

    # The latch starts within one time step of the feedback crossing.
    step = errors[BEFORE - 1] - errors[BEFORE]
    if abs(step - STEP) > STEP_TOLERANCE:
        sys.exit(f"loop: the step came out {step * 1e12:.2f} ps, not {STEP * 1e12:g} ps")

    return {
        "fref": fref, "band": band, "trim": TRIM, "vtuned": vtuned, "kvco": kvco,
        "bands": tuned["bands"], "curves": tuned["curves"], "locks": tuned["locks"],
        "running": first["running"], "vrunning": first["vctrl"], "vlock": vlock, "vstart": vstart,
        "vctrl_before": response["vctrl"], "vlock_step": step_lock_voltage(response["vctrl"], response["period"], kvco, target),
        "settled_period": response["period"], "step": step, "step_time": step_time,
        "errors": errors, "step_index": BEFORE, "lock_error": response["lock_error"], "power": response["power"],
        "tuning_runs": tuned["runs"], "cpu_tune": tuning,
        "cpu_settle": first["seconds"], "cpu_initial": first["initial"],
        "cpu_loop": seconds, "cpu_total": tuning + first["seconds"] + seconds,
        "alongside": beside,
    }


# ------------------------------------------------------------------------------
# Two-run method
# ------------------------------------------------------------------------------

def window_mean(time, signal, start, stop):
    """Time average of a sampled signal between start and stop."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size or not np.all(np.isfinite(signal)):
        raise measure.WaveformError(f"{time.size} time points for {signal.size} samples")
    if not (time[0] <= start < stop <= time[-1]):
        raise measure.WaveformError(f"the window {start:.6g} to {stop:.6g} s lies outside the record "
                                    f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def count_check(ref_edges, fb_edges, fref, count=COUNTED, tolerance=PERIOD_LIMIT):
    """Feedback edges and periods over count reference cycles.

    fb must rise exactly count times from half a period before the first
    reference edge to half a period after the last, and every feedback period
    in between must lie within tolerance of 1/fref."""
    reference = np.asarray(ref_edges, dtype=float)
    feedback = np.asarray(fb_edges, dtype=float)
    if reference.size != count:
        raise measure.WaveformError(f"{reference.size} reference edges, {count} wanted")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise measure.WaveformError("edges are not in increasing time order")
    period = 1 / fref
    inside = feedback[(feedback > reference[0] - period / 2) & (feedback < reference[-1] + period / 2)]
    spans = np.diff(inside)
    worst = float(spans[np.argmax(np.abs(spans - period))]) if spans.size else float("nan")
    deviation = abs(worst - period) * fref if spans.size else float("inf")
    return {"ref_edges": int(reference.size), "fb_edges": int(inside.size), "worst_period": worst,
            "deviation": deviation, "passed": bool(inside.size == count and deviation <= tolerance)}


def sign_check(errors, locked, time, vctrl, ref_edges, fref):
    """Whether the pump's charge over the cycles moves vctrl and the phase
    error towards the locked offset.

    A feedback edge early on the locked offset (negative deviation) must
    lower vctrl, since the oscillator's gain is positive, and the deviation
    must shrink: the slope of a line through it is of the other sign, and the
    last deviation is smaller than the first. vctrl's mean over the cycles is
    compared with its mean over the reference period before them, and must
    move by MOVE_FLOOR at least."""
    deviation = np.asarray(errors, dtype=float) - locked
    reference = np.asarray(ref_edges, dtype=float)
    if deviation.size < 3 or deviation.size != reference.size:
        raise measure.WaveformError(f"{deviation.size} phase errors for {reference.size} reference edges")
    period = 1 / fref
    start = window_mean(time, vctrl, reference[0] - period, reference[0])
    mean = window_mean(time, vctrl, reference[0], reference[-1] + period)
    moved = mean - start
    finite = bool(np.all(np.isfinite(deviation)))
    trend = float(np.polyfit(np.arange(deviation.size), deviation, 1)[0]) if finite else float("nan")
    first, last = float(deviation[0]), float(deviation[-1])
    passed = (finite and first != 0 and moved * first > 0 and abs(moved) >= MOVE_FLOOR
              and trend * first < 0 and abs(last) < abs(first))
    return {"first": first, "last": last, "trend": trend, "vctrl_start": start, "vctrl_mean": mean,
            "moved": moved, "passed": bool(passed)}


def copy_error(path, env):
    """Mean phase error of the copied reference over the last four cycles before SETTLE."""
    half = float(env["VDD12"]) / 2
    wave = measure.read_wrdata(path, ["v(ref)", "v(fb)"])
    ref_edges = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    early = ref_edges[ref_edges < SETTLE][-4:]
    if early.size < 4:
        raise measure.WaveformError(f"{path.name}: {early.size} reference edges before {SETTLE:g} s")
    return float(measure.phase_errors(early, fb_edges).mean())


def locked_cycles(path, env, fref, start, locked):
    """The count and sign checks and the power over the reference cycles that
    follow start, and the phase errors at their edges."""
    half = float(env["VDD12"]) / 2
    volts = {"i(vdd25)": float(env["VDD"]), "i(vdd33)": float(env["VDD33"]), "i(vdd12)": float(env["VDD12"])}
    wave = measure.read_wrdata(path, ["v(ref)", "v(fb)", "v(vctrl)", *volts])
    ref_edges = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    placed = ref_edges[ref_edges > start + 1 / (2 * fref)][:COUNTED]
    if placed.size < COUNTED or placed[-1] + 1 / fref > wave["time"][-1]:
        raise measure.WaveformError(f"{path.name}: {placed.size} whole reference cycles after the hand-over, "
                                    f"{COUNTED} wanted")
    count = count_check(placed, fb_edges, fref)
    errors = nearest_errors(placed, fb_edges)
    copied = copied_step(ref_edges, fb_edges, placed, fref)
    feedback = copied["copied_feedback"]
    copied |= {"period_before": float(measure.periods(feedback).mean()),
               "vctrl_before": window_mean(wave["time"], wave["v(vctrl)"], feedback[0], feedback[-1])}
    sign = sign_check(errors, locked, wave["time"], wave["v(vctrl)"], placed, fref)
    power = measure.supply_power(wave["time"], {name: wave[name] for name in volts}, volts,
                                 placed[0], placed[-1] + 1 / fref)
    return {"edges": placed, "errors": errors, "count": count, "sign": sign, "power": power} | copied


def copied_step(ref_edges, fb_edges, placed, fref):
    """Phase error of the last copied reference edge before the placed
    cycles, the step that the first placed edge makes from it (its distance
    from that edge less one period), and the feedback edges of the last
    BEFORE copied cycles."""
    reference = np.asarray(ref_edges, dtype=float)
    first = float(np.asarray(placed, dtype=float)[0])
    before = reference[reference < first - 1 / (2 * fref)][-BEFORE:]
    if before.size < BEFORE:
        raise measure.WaveformError(f"{before.size} copied reference edges before the placed cycles, {BEFORE} wanted")
    errors = nearest_errors(np.append(before, first), fb_edges)[:-1]
    if not np.all(np.isfinite(errors)):
        raise measure.WaveformError("no feedback edge within half a period of a copied reference edge")
    return {"copied_error": float(errors[-1]), "displacement": first - before[-1] - 1 / fref,
            "copied_feedback": before + errors}


def nearest_errors(ref_edges, fb_edges):
    """t_fb - t_ref of the nearest feedback edge, NaN where none lies within half a period."""
    reference, feedback = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    half_period = np.median(np.diff(reference)) / 2
    errors = np.full(reference.size, np.nan)
    for index, edge in enumerate(reference):
        if feedback.size:
            nearest = feedback[np.argmin(np.abs(feedback - edge))] - edge
            if abs(nearest) < half_period:
                errors[index] = nearest
    return errors


def lock_voltage_run(env, folder, band, vstart, fref, top):
    """The settling run from vstart, or from up to 3 mV to either side, with
    vdd33 starting at each share of VDD33_STARTS; returns the run, its start
    voltage and its vdd33 share.

    The whole loop's initial solution failed at fast from 1.09232 V with the
    10.2 pF filter, after gmin and source stepping, and with the 0.25 pF
    replica reservoir it failed there from 1.09232, 1.09332 and 1.09132 V
    but converged from 1.09032 V, so the run is tried again a millivolt or
    more away. With the drawn first divider it failed at fast from every
    start within 3 mV of 1.09541 V, and converged from 1.09541 V with vdd33
    starting at 0.9 of its value (Design failures, section 32). Neither the
    start nor the share enters the lock voltage that the run finds, as vdd33
    is at its value after 0.5 ns and the run settles for 16 ns."""
    for offset in START_OFFSETS:
        for share in VDD33_STARTS:
            try:
                first = settle(env, folder, band, vstart + offset, "settle", fref, top, SETTLE + 0.1e-9, start=share)
                return first, vstart + offset, share
            except SystemExit as error:
                if "Transient op failed" not in str(error):
                    raise
                print(f"loop: the lock-voltage run found no initial solution from {vstart + offset:.5f} V "
                      f"with vdd33 starting at {share:g} of its value")
    sys.exit(f"loop: the lock-voltage run found no initial solution within "
             f"{max(START_OFFSETS) * 1e3:g} mV of {vstart:.5f} V")


def two_run(env, folder, settling_run, fref=FREF, alongside=None):
    """The specification's two-run method: a settling run with behavioural
    oscillator and HBT dividers, then ten reference cycles on the whole
    transistor loop, started in lock.

    settling_run(env, folder, band, vtuned, kvco, fref) is the model's
    settling run. It and the lock-voltage run go side by side after the
    tuning, and alongside(band, vlock, fref, trim), where given, beside the
    ten-cycle run at the lock voltage that the lock-voltage run found. What
    it returns is kept under "alongside".
    """
    folder = Path(folder)
    target = fref * DIVIDE
    top = ROOT / "circuits" / "pll_top.spice"
    time_step = 1 / (fref * DIVIDE) / STEPS_PER_CYCLE

    started, tuned = spice.cpu_seconds(), {}
    band, vtuned, kvco = tune(env, folder, fref, tuned)
    tuning = spice.cpu_seconds() - started

    settling, (first, vfirst, share, locking) = spice.side_by_side([
        partial(settling_run, env, folder, band, vtuned, kvco, fref),
        partial(locking_run, env, folder, band, vtuned + PRESET, fref, top)])
    vlock = running_lock_voltage(first, kvco, target)
    vcycles = vfirst + vlock - first["vctrl"]

    # Ten cycles, the reference placed PLACED past the last copied edge
    locked = settling["locked"]
    delay = copy_error(folder / "settle.txt", env) + PLACED
    hints = hints_from(env, folder, band, "settle.ic")
    stop = SETTLE + (COUNTED + 3) / fref
    text = loop_deck(env, band, vcycles, placed_reference(env, fref, delay), stop, "cycles.txt", fref, top, hints,
                     start=share)
    main = partial(ngspice, folder, "cycles", text, end_time(stop, time_step))
    seconds, beside = beside_main(main, alongside, band, vlock, fref)
    cycles = locked_cycles(folder / "cycles.txt", env, fref, step_start(folder / "cycles.txt"), locked)

    response = settling["response"]
    return {
        "fref": fref, "band": band, "trim": TRIM, "vtuned": vtuned, "kvco": kvco,
        "bands": tuned["bands"], "curves": tuned["curves"], "locks": tuned["locks"],
        "vlock": vtuned, "vstart": settling["vstart"], "source": settling["source"], "chain": settling["chain"],
        "settled_period": response["period"], "step": settling["step"], "step_time": settling["step_time"],
        "errors": response["errors"], "step_index": BEFORE, "lock_error": response["lock_error"], "locked": locked,
        "running": first["running"], "vrunning": first["vctrl"], "vlock_loop": vlock, "vstart_cycles": vcycles,
        "vlock_step": step_lock_voltage(cycles["vctrl_before"], cycles["period_before"], kvco, target),
        "delay": delay, "cycles": cycles, "power": cycles["power"],
        "passed": cycles["count"]["passed"] and cycles["sign"]["passed"],
        "tuning_runs": tuned["runs"], "cpu_tune": tuning, "cpu_settling": settling["seconds"],
        "cpu_settle": locking, "cpu_initial": first["initial"], "cpu_loop": seconds,
        "cpu_cycles": locking + seconds, "cpu_total": tuning + settling["seconds"] + locking + seconds,
        "alongside": beside,
    }


def locking_run(env, folder, band, vstart, fref, top):
    """The lock-voltage run in the transistor loop, its start, its vdd33 share and its CPU seconds.

    The ten-cycle run starts as far from this run's start as the lock
    voltage lies from where this run measured it, so that vctrl passes the
    lock voltage there.
    """
    started = spice.cpu_seconds()
    first, vfirst, share = lock_voltage_run(env, folder, band, vstart, fref, top)
    return first, vfirst, share, spice.cpu_seconds() - started


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(result):
    target = result["fref"] * DIVIDE
    settled = result["settled_period"]
    print(f"reference {result['fref'] / 1e6:g} MHz, target {target / 1e9:.4f} GHz")
    for band, volts in result["locks"].items():
        reached = f"lock voltage {volts:.4f} V" if volts is not None else "no lock voltage inside the window walked"
        print(f"band {band}: {result['bands'][band] / 1e9:.4f} GHz at {VMID} V, {reached}")
    print(f"band {result['band']}, trim {result['trim']}, kvco {result['kvco'] / 1e6:.1f} MHz/V, "
          f"lock voltage {result['vtuned']:.4f} V in the tuning deck")
    print(f"oscillator at {result['running'] / 1e9:.5f} GHz with vctrl {result['vrunning']:.4f} V in the loop, "
          f"so lock voltage {result['vlock']:.4f} V, vctrl start {result['vstart']:.4f} V")
    print(f"feedback period before the step {settled * 1e12:.2f} ps, so the oscillator ran "
          f"{(DIVIDE / settled - target) / 1e6:+.2f} MHz from the target with vctrl {result['vctrl_before']:.4f} V, "
          f"lock voltage {result['vlock_step']:.4f} V at the step")
    for index, error in enumerate(result["errors"]):
        cycle = index - result["step_index"] + (index >= result["step_index"])
        print(f"cycle {cycle:3d}  phase error {error * 1e12:8.2f} ps")
    print(f"step {result['step'] * 1e12:.2f} ps at {result['step_time'] * 1e9:.4f} ns")
    print(f"tuning took {result['tuning_runs']} runs, and the settling run "
          f"{result['cpu_initial']:.1f} s of analysis to its first time step")
    print(f"cpu_tune_s = {result['cpu_tune']:.1f}")
    print(f"cpu_settle_s = {result['cpu_settle']:.1f}")
    print(f"cpu_loop_s = {result['cpu_loop']:.1f}")
    print(f"cpu_total_s = {result['cpu_total']:.1f}")
    print(f"lock_error_ps = {result['lock_error'] * 1e12:.3f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")


def report_two_run(result):
    """Figures of the two runs, each line naming the run that made it."""
    target = result["fref"] * DIVIDE
    source, chain = result["source"], result["chain"]
    print(f"reference {result['fref'] / 1e6:g} MHz, target {target / 1e9:.4f} GHz, two-run method")
    print(f"band {result['band']}, trim {result['trim']}, kvco {result['kvco'] / 1e6:.1f} MHz/V, "
          f"lock voltage {result['vtuned']:.4f} V in the tuning deck")
    print(f"settling run: behavioural oscillator at {source['f0'] / 1e9:.4f} GHz at {source['v0']:.4f} V, "
          f"HBT dividers behavioural, {chain['hbt'] * 1e12:.1f} ps delay, div4 swing {source['swing'] * 1e3:.0f} mV "
          f"about {source['common']:.3f} V, edge {source['edge'] * 1e12:.1f} ps")
    print(f"settling run: vctrl start {result['vstart']:.4f} V, step {result['step'] * 1e12:.2f} ps "
          f"at {result['step_time'] * 1e9:.4f} ns")
    for index, error in enumerate(result["errors"]):
        cycle = index - result["step_index"] + (index >= result["step_index"])
        print(f"settling run cycle {cycle:3d}  phase error {error * 1e12:8.2f} ps")
    print(f"settling run: locked offset {result['locked'] * 1e12:.2f} ps at cycle {CYCLES}")

    cycles, count, sign = result["cycles"], result["cycles"]["count"], result["cycles"]["sign"]
    print(f"ten-cycle run: oscillator at {result['running'] / 1e9:.5f} GHz with vctrl {result['vrunning']:.4f} V "
          f"in the lock-voltage run, so lock voltage {result['vlock_loop']:.4f} V, vctrl start {result['vstart_cycles']:.4f} V")
    print(f"ten-cycle run: reference placed {result['delay'] * 1e12:.2f} ps after the copied edge, "
          f"{PLACED * 1e12:g} ps late on the copied edge")
    print(f"ten-cycle run: last copied edge phase error {cycles['copied_error'] * 1e12:8.2f} ps, "
          f"first placed edge {cycles['displacement'] * 1e12:.2f} ps later than a period after it")
    print(f"ten-cycle run: feedback period {cycles['period_before'] * 1e12:.2f} ps with vctrl "
          f"{cycles['vctrl_before']:.4f} V over the last {BEFORE} copied cycles, "
          f"so lock voltage {result['vlock_step']:.4f} V at the step")
    for index, error in enumerate(cycles["errors"]):
        print(f"ten-cycle run cycle {index + 1:3d}  phase error {error * 1e12:8.2f} ps  "
              f"from the locked offset {(error - result['locked']) * 1e12:8.2f} ps")
    print(f"count check {'passed' if count['passed'] else 'FAILED'}: {count['fb_edges']} fb rising edges for "
          f"{count['ref_edges']} reference edges, worst fb period {count['worst_period'] * 1e12:.2f} ps, "
          f"{count['deviation'] * 100:.3f} % from 1/fref (limit {PERIOD_LIMIT * 100:g} %)")
    print(f"sign check {'passed' if sign['passed'] else 'FAILED'}: error from the locked offset "
          f"{sign['first'] * 1e12:+.2f} ps to {sign['last'] * 1e12:+.2f} ps, trend {sign['trend'] * 1e12:+.3f} ps a cycle, "
          f"vctrl mean {sign['vctrl_mean']:.5f} V against {sign['vctrl_start']:.5f} V before, "
          f"moved {sign['moved'] * 1e3:+.3f} mV")
    print(f"tuning took {result['tuning_runs']} runs, the ten-cycle run {result['cpu_settle']:.1f} s of CPU "
          f"in its lock-voltage run and {result['cpu_loop']:.1f} s in its cycles")
    print(f"cpu_tune_s = {result['cpu_tune']:.1f}")
    print(f"cpu_settling_run_s = {result['cpu_settling']:.1f}")
    print(f"cpu_ten_cycle_run_s = {result['cpu_cycles']:.1f}")
    print(f"cpu_two_run_s = {result['cpu_total']:.1f}")
    print("lock_error_ps is from the settling run (behavioural oscillator and HBT dividers)")
    print(f"lock_error_ps = {result['lock_error'] * 1e12:.3f}")
    print("power_mw is from the ten-cycle run (whole transistor loop)")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
