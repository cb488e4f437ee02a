#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    transistor loop, phase step from near lock
# ------------------------------------------------------------------------------
"""Closed transistor loop at one corner, run by signoff as the bench loop.

The oscillator is tuned on its own first, to find the band that puts the
target nearest vmid and the lock voltage in it. A settling run of the whole
loop from 20 mV above that voltage, with the reference input copied from the
feedback clock so the pump sees no phase error, gives the oscillator's
frequency in the loop and so the loop's own lock voltage. A second settling
run starts 20 mV above that one while the AC-coupled stages settle. The main
run repeats it with the reference drawn from those feedback edges, and then
steps the reference 30 ps late and holds it at 500 MHz for 40 cycles. The
feedback then leads by 30 ps and the preset keeps it gaining, so a loop that
does not act ends near -60 ps.
"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from daystar import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Run conditions
# ------------------------------------------------------------------------------

FREF = 500e6
DIVIDE = 32
CYCLES = 40
LAST = 10
STEP = 30e-12
PRESET = 0.020
TRIM = 8
VMID = 1.2
EDGE = 30e-12
STEPS_PER_CYCLE = 50
SETTLE = 16e-9
TUNE_STOP = 4e-9
TUNE_FROM = 2e-9
FILTER_ZERO = "xtop.xlf.zero"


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

def supplies(env):
    """vdd33 starts at 3/4 of its value, since the divider chain has no DC
    solution at full supply, and it reaches its value in 0.5 ns."""
    return f"""vdd25 vdd25 0 {env['VDD']}
vdd33 vdd33 0 pwl(0 {0.75 * float(env['VDD33']):g} 0.5n {env['VDD33']})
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
tran {step:.4e} {TUNE_STOP:g} 0 {step:.4e}
let vtank = v(tank_p) - v(tank_n)
meas tran t_first when vtank=0 rise=1 from={TUNE_FROM:g}
meas tran t_last when vtank=0 rise=25 from={TUNE_FROM:g}
let frequency = 24 / (t_last - t_first)
print frequency
.endc
.end
"""


def reference_pwl(env, edges):
    """A 1.2 V clock whose rising edges cross half swing at the given times."""
    high, points = float(env["VDD12"]), ["0 0"]
    for edge in edges:
        fall = edge + 1 / FREF / 2
        points += [f"{edge - EDGE / 2:.6e} 0", f"{edge + EDGE / 2:.6e} {high:g}",
                   f"{fall - EDGE / 2:.6e} {high:g}", f"{fall + EDGE / 2:.6e} 0"]
    return "vref ref_drive 0 pwl(" + " ".join(points) + ")\nxr_ref ref_drive ref vss rppd w=4u l=0.51u\n"


# PFD flip-flops and latches in their idle state, ref and fb low
PFD_IDLE = (("mu_b", 0), ("mu", "core"), ("qu_b", "core"), ("qu", 0), ("md_b", 0), ("md", "core"),
            ("qd_b", "core"), ("qd", 0), ("lun", 0), ("lun_b", "io"), ("ldn", 0), ("ldn_b", "io"))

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
    return ".ic " + "\n+ ".join(" ".join(items[k:k + 6]) for k in range(0, len(items), 6)) + "\n"


def loop_deck(env, band, vstart, reference, stop, save, pump_off=False, hints=""):
    step = 1 / (FREF * DIVIDE) / STEPS_PER_CYCLE
    top, title = ROOT / "circuits" / "pll_top.spice", ""
    if pump_off:
        top, title = Path(env["DIR"]) / "pll_top_pump_off.spice", ", pump held off"
    return f"""* transistor loop, corner {env['CORNER']}{title}
.include {env['HEADER']}
.include {env['NETLIST']}
.include {top}
{supplies(env)}
{control_bits(env, band, TRIM)}
{reference}
xtop ref clk_p clk_n fb fb4 ref4 vctrl band_in0 band_in1 band_in2 band_in3
+ trim_in0 trim_in1 trim_in2 trim_in3 hold_in en_in vdd25 vdd33 vdd12 vss pll_top
{SERIALIZER}
{KICK.format(p="xtop.tank_p", n="xtop.tank_n")}
.ic v(vctrl)={vstart:.5f} v({FILTER_ZERO})={vstart:.5f}
{initial_states(env, band, TRIM)}{hints}.options method=trap klu
.save v(ref) v(fb) v(vctrl) i(vdd25) i(vdd33) i(vdd12)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {save} v(ref) v(fb) v(vctrl) i(vdd25) i(vdd33) i(vdd12)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode or failed:
        sys.exit(f"loop: ngspice failed on {name}: {(failed or ['exit ' + str(done.returncode)])[0]}; see {folder / (name + '.log')}")
    return log, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started


def frequency(env, folder, band, volts):
    log, _ = ngspice(folder, f"tune_b{band}_v{volts:.3f}", tuning_deck(env, band, volts))
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("frequency")]
    if len(values) != 1:
        sys.exit(f"loop: no frequency at band {band}, vctrl {volts:g} V")
    return float(values[0])


def tune(env, folder):
    """Band with the target nearest vmid, by bisection on the monotonic band set, and its lock voltage."""
    target, low, high, seen = FREF * DIVIDE, 0, 15, {}
    while low < high:
        middle = (low + high) // 2
        seen[middle] = frequency(env, folder, middle, VMID)
        low, high = (middle + 1, high) if seen[middle] < target else (low, middle)
    for band in (low - 1, low):
        if 0 <= band <= 15 and band not in seen:
            seen[band] = frequency(env, folder, band, VMID)
    band = min((code for code in (low - 1, low) if code in seen), key=lambda code: abs(seen[code] - target))
    print(f"band {band} at {VMID} V: {seen[band] / 1e9:.4f} GHz")

    curve = [(VMID, seen[band])]
    for offset in (-0.15, 0.15):
        curve.append((VMID + offset, frequency(env, folder, band, VMID + offset)))
    curve.sort()
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if f0 <= target <= f1:
            kvco = (curve[-1][1] - curve[0][1]) / (curve[-1][0] - curve[0][0])
            return band, v0 + (target - f0) * (v1 - v0) / (f1 - f0), kvco
    sys.exit(f"loop: band {band} spans {curve[0][1] / 1e9:.3f} to {curve[-1][1] / 1e9:.3f} GHz near vmid, short of the target")


def pump_off_top(env):
    """A copy of the top level whose pump inputs rest at their idle levels.

    The pump stays on vctrl with both out switches off, as between pulses in
    lock. An open output would float between those switches, and the
    settling run would find no operating point."""
    text = (ROOT / "circuits" / "pll_top.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xcp "))
    idle = line.replace(" up up_b dn dn_b vctrl ", " vss vdd25 vss vdd25 vctrl ")
    if idle == line:
        sys.exit("loop: the pump instance in pll_top.spice no longer reads up up_b dn dn_b vctrl")
    (Path(env["DIR"]) / "pll_top_pump_off.spice").write_text(text.replace(line, idle))


COPIED = "bref ref_drive 0 v=v(fb)\nxr_ref ref_drive ref vss rppd w=4u l=0.51u\n"


def operating_point(env, folder, band, vstart, reference, pump_off):
    """Every node at the initial solution of a loop deck, as .nodeset lines.

    The whole loop's initial solution converged at every corner from the
    tuned lock voltage, but failed at fast from 45 mV higher, with every
    other line the same. Decks that start elsewhere take this solution as
    hints, so Newton starts next to it.
    """
    # 16 steps, because a stop time of two steps failed its first step
    text = loop_deck(env, band, vstart, reference, 16 / (FREF * DIVIDE * STEPS_PER_CYCLE), "probe.txt", pump_off)
    text = "\n".join(line for line in text.splitlines() if not line.startswith(".save"))
    text = text.replace("wrdata probe.txt v(ref) v(fb) v(vctrl) i(vdd25) i(vdd33) i(vdd12)", "wrdata probe.txt all")
    ngspice(folder, "probe", text)
    # "all" repeats some vector names, so the first row is read here
    lines = (folder / "probe.txt").read_text().splitlines()
    names, values = lines[0].split(), lines[1].split() if len(lines) > 1 else []
    if len(names) != len(values):
        sys.exit(f"loop: the probe run wrote {len(names)} names and {len(values)} values")
    first = {}
    for name, value in zip(names, values):
        first.setdefault(name, float(value))
    preset = {"vctrl", FILTER_ZERO} | {item.split("(")[1].split(")")[0] for item in initial_states(env, band, TRIM).split() if item.startswith("v(")}
    # KLU takes a nodeset only where the matrix has a diagonal entry, which
    # the junctions' unused thermal nodes, bench nodes and the two nodes that
    # join only rppd terminals lack, so those are left out
    preset |= {"xtop.xdiv1.input_top", "xtop.xdiv1.buffer_top"}
    nodes = [name for name in first if name.startswith("xtop.") and "#" not in name
             and not name.endswith(".t") and name not in preset]
    if len(nodes) < 100:
        sys.exit(f"loop: the probe run gave {len(nodes)} node voltages")
    return directives(".nodeset", [f"v({name})={first[name]:.5g}" for name in nodes])


def settle(env, folder, band, vstart, name, pump_off, hints=""):
    """Settling run with the reference copied from the feedback clock, so the pump sees no step."""
    _, seconds = ngspice(folder, name, loop_deck(env, band, vstart, COPIED, SETTLE + 2 / FREF, f"{name}.txt", pump_off, hints))
    wave = measure.read_wrdata(folder / f"{name}.txt")
    edges = measure.crossings(wave["time"], wave["v(fb)"], float(env["VDD12"]) / 2, "rise")
    before = [edge for edge in edges if edge < SETTLE]
    after = [edge for edge in edges if edge >= SETTLE]
    if len(before) < 5 or not after:
        sys.exit(f"loop: the settling run {name} gave {len(edges)} feedback edges")

    # oscillator frequency and mean vctrl over the last four feedback cycles
    window = (wave["time"] >= before[-5]) & (wave["time"] <= before[-1])
    running = DIVIDE / measure.periods(before[-5:]).mean()
    return before, after, running, float(wave["v(vctrl)"][window].mean()), seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--pump-off", action="store_true", help="hold the pump's inputs idle, to show a loop that does not act")
    args = parser.parse_args()
    env = environment()
    folder = Path(env["DIR"])
    half = float(env["VDD12"]) / 2
    if args.pump_off:
        pump_off_top(env)

    band, vtuned, kvco = tune(env, folder)

    # The loop runs a few MHz off the tuning deck's frequency, so a first
    # settling run finds the lock voltage in the loop itself.
    _, _, running, vrunning, first_seconds = settle(env, folder, band, vtuned + PRESET, "settle_tuned", args.pump_off)
    vlock = vrunning - (running - FREF * DIVIDE) / kvco
    vstart = vlock + PRESET
    hints = operating_point(env, folder, band, vtuned + PRESET, COPIED, args.pump_off)
    before, after, _, _, second_seconds = settle(env, folder, band, vstart, "settle", args.pump_off, hints)
    settle_seconds = first_seconds + second_seconds
    step_edge = after[0] + STEP
    edges = before + [step_edge + cycle / FREF for cycle in range(CYCLES + 1)]
    stop = step_edge + (CYCLES + 0.5) / FREF

    _, seconds = ngspice(folder, "loop", loop_deck(env, band, vstart, reference_pwl(env, edges), stop, "loop.txt", args.pump_off, hints))
    wave = measure.read_wrdata(folder / "loop.txt")
    ref_edges = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    ref_edges = ref_edges[ref_edges > step_edge - EDGE][:CYCLES]
    errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < CYCLES:
        sys.exit(f"loop: {len(errors)} reference cycles compared, {CYCLES} wanted")
    volts = {"i(vdd25)": float(env["VDD"]), "i(vdd33)": float(env["VDD33"]), "i(vdd12)": float(env["VDD12"])}
    power = measure.supply_power(wave["time"], {name: wave[name] for name in volts}, volts, ref_edges[CYCLES - LAST], ref_edges[-1])

    settled = measure.periods(before[-4:]).mean()
    print(f"band {band}, trim {TRIM}, kvco {kvco / 1e6:.1f} MHz/V, lock voltage {vtuned:.4f} V in the tuning deck")
    print(f"oscillator at {running / 1e9:.5f} GHz with vctrl {vrunning:.4f} V in the loop, so lock voltage {vlock:.4f} V, vctrl start {vstart:.4f} V")
    print(f"feedback period before the step {settled * 1e12:.2f} ps, so the oscillator ran {(DIVIDE / settled - FREF * DIVIDE) / 1e6:+.2f} MHz from the target")
    for cycle, error in enumerate(errors, 1):
        print(f"cycle {cycle:2d}  phase error {error * 1e12:8.2f} ps")
    print(f"cpu_settle_s = {settle_seconds:.1f}")
    print(f"cpu_loop_s = {seconds:.1f}")
    print(f"lock_error_ps = {max(abs(value) for value in errors[-LAST:]) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
