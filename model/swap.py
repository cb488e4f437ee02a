#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# swap.py    behavioural loop with transistor blocks swapped in
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from daystar import measure, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Blocks and run conditions
# ------------------------------------------------------------------------------

GROUPS = {
    "core": ("pfd", "charge_pump", "loop_filter"),
    "cmos": ("cml_to_cmos", "div2_cmos"),
    "hbt":  ("div2_first", "div2_hbt"),
    "vco":  ("vco", "coil", "out_buffer"),
}
ORDER = ("core", "cmos", "hbt", "vco")

FREF            = 500e6
DIVIDE          = 32
STEP_PS         = 30.0
PRESET_MV       = 20.0
TRIM            = 8
EDGE            = 30e-12
REF_OHMS        = 50
HYSTERESIS      = 0.2
RAMP            = 0.5e-9
ZERO_RAMP       = 1e-9
TUNE_POINTS     = (1.0, 1.2, 1.4)
TUNE_TIME       = 8e-9
VARACTORS       = 111e-15
OSDI            = ROOT / "build" / "models" / "vco_behav.osdi"
OSDI_SOURCE     = ROOT / "model" / "vco_behav.va"
KIT_OSDI        = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

BIAS_CURRENTS = {
    "vco":         (("ib_vco", 100e-6),),
    "out_buffer":  (("ib_buf", 100e-6),),
    "charge_pump": (("ib_cp", 100e-6),),
    "div2_first":  (("ib_div1", 100e-6),),
    "div2_hbt":    (("ib_div2", 143e-6), ("ib_div3", 100e-6), ("ib_div4", 100e-6)),
    "cml_to_cmos": (("ib_cvt", 100e-6),),
}

RECEIVERS = {
    "ib_vco":  "npn13G2 Nx=1",
    "ib_buf":  "npn13G2 Nx=1",
    "ib_cp":   "sg13_hv_nmos w=10u l=1u",
    "ib_div1": "npn13G2 Nx=1",
    "ib_div2": "npn13G2 Nx=1",
    "ib_div3": "npn13G2 Nx=1",
    "ib_div4": "npn13G2 Nx=1",
    "ib_cvt":  "sg13_lv_nmos w=10u l=0.5u",
}


def arguments():
    parser = argparse.ArgumentParser(description="Run the loop with groups of blocks as transistors.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, .temp and the supply parameters (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="one file holding every cell (default $SIGNOFF_NETLIST, else circuits/NAME.spice)")
    parser.add_argument("--swap", default="", help=f"comma-separated groups from {', '.join(ORDER)}")
    parser.add_argument("--folder", type=Path, help="run folder (default build/swap/GROUPS)")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--last", type=int, default=10)
    parser.add_argument("--steps-per-cycle", type=int, default=50, help="time steps a 16 GHz cycle")
    parser.add_argument("--f0", type=float, default=16e9, help="model oscillator frequency at v0")
    parser.add_argument("--kvco", type=float, default=330e6)
    parser.add_argument("--v0", type=float, default=1.2)
    parser.add_argument("--vlock", type=float, help="lock voltage (default from the model oscillator)")
    parser.add_argument("--band", type=int, default=8, help="band code of a transistor oscillator")
    parser.add_argument("--tune", action="store_true",
                        help="find the lock voltage of the transistor oscillator in --band first")
    parser.add_argument("--settle", type=float, default=15e-9,
                        help="time in hold before the first reference edge, for the dividers' start-up")
    parser.add_argument("--pump-off", action="store_true", help="model pump held off")
    parser.add_argument("--from-zero", action="store_true",
                        help="ramp every supply from zero with no operating point, and bias from the bench")
    args = parser.parse_args()

    if not args.header:
        parser.error("no header: give --header or set SIGNOFF_HEADER")
    args.header = Path(args.header).resolve()
    if args.netlist:
        args.netlist = Path(args.netlist).resolve()
    args.groups = [name for name in args.swap.split(",") if name]
    if unknown := [name for name in args.groups if name not in GROUPS]:
        parser.error(f"unknown groups {unknown}")
    if "vco" in args.groups and "hbt" not in args.groups:
        parser.error("a transistor oscillator needs the hbt group to divide its tank")
    if "core" in args.groups and args.pump_off:
        parser.error("--pump-off applies to the model pump only")
    if args.tune and "vco" not in args.groups:
        parser.error("--tune applies to a transistor oscillator only")
    if args.vlock is None and not args.tune:
        if "vco" in args.groups:
            parser.error("a transistor oscillator needs --vlock or --tune")
        args.vlock = args.v0 + (FREF * DIVIDE - args.f0) / args.kvco
    if args.folder is None:
        args.folder = ROOT / "build" / "swap" / ("_".join(args.groups) or "model")
    return args


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def cell_files(args, cells):
    if args.netlist:
        return [args.netlist]
    files = [ROOT / "circuits" / f"{cell}.spice" for cell in cells]
    if missing := [str(path) for path in files if not path.exists()]:
        sys.exit(f"swap: missing cells {', '.join(missing)}")
    return files


def ramp(volts):
    return f"pwl(0 {{0.75*{volts}}} {RAMP:g} {{{volts}}})"


def bias_section(cells, vstart, from_zero):
    # the pump's hold presets vctrl from vmid, so vmid comes from the bench at the preset
    level = f"pwl(0 0 {ZERO_RAMP:g} {vstart:.5f})" if from_zero else f"{vstart:.5f}"
    preset = f"vmid_drive vmid_drive 0 {level}\nxrmid vmid_drive vmid vss rppd w=1u l=4u\n"
    if "charge_pump" not in cells:
        preset = ""
    if "bias" in cells:
        received = {name for cell in cells for name, _ in BIAS_CURRENTS.get(cell, ())}
        receivers = "".join(f"xload_{name} {name} {name} vss vss {device}\n"
                            for name, device in RECEIVERS.items() if name not in received)
        return preset + f"""
xls_en en_in en vdd12 vdd25 vss level_shift
ven en_drive 0 {{vdd12}}
xren en_drive en_in vss rppd w=1u l=4u
xbias en ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid_bias vdd25 vss bias
* receivers of the unused bias outputs
{receivers}"""
    # an unreceived current source leaves a floating node, which crashed ngspice
    lines = ["* bias currents from the bench until the bias block exists"]
    for cell in cells:
        for name, amps in BIAS_CURRENTS.get(cell, ()):
            lines.append(f"i{name} vdd25 {name} {amps:g}")
    return preset + "\n".join(lines) + "\n"


def control_bits(band, trim, release, from_zero):
    """Logic levels through the logic's output resistance and a shifter each."""
    def level(bit):
        return f"pwl(0 0 {ZERO_RAMP:g} {{{bit}*vdd12}})" if from_zero else f"{{{bit}*vdd12}}"

    start = f"pwl(0 0 {ZERO_RAMP:g}" if from_zero else "pwl(0"
    levels = {f"band{k}": level((band >> k) & 1) for k in range(4)}
    levels |= {f"trim{k}": level((trim >> k) & 1) for k in range(4)}
    levels["hold"] = f"{start} {{vdd12}} {release:.6e} {{vdd12}} {release + EDGE:.6e} 0)"
    lines = []
    for name, value in levels.items():
        lines.append(f"v{name} {name}_drive 0 {value}")
        lines.append(f"xr{name} {name}_drive {name}_in vss rppd w=1u l=4u")
        lines.append(f"xls_{name} {name}_in {name} vdd12 vdd25 vss level_shift")
    return "\n".join(lines) + "\n"


def oscillator_section(args, swapped):
    if "vco" in swapped:
        return """
xvco  tank_p tank_n vctrl band0 band1 band2 band3 ib_vco vdd25 vss vco
xcoil tank_p tank_n vdd25 vss coil
xbuf  tank_p tank_n clk_p clk_n ib_buf vdd25 vss out_buffer
xser_p clk_p vss cap_cmim w=8.16u l=8.16u
xser_n clk_n vss cap_cmim w=8.16u l=8.16u
xw_tank_p tank_p vss cparasitic c=4f
xw_tank_n tank_n vss cparasitic c=4f
* start-up kick standing in for the noise that starts a real oscillator
ikick tank_p tank_n pulse(0 1m 10p 5p 5p 10p 1)
"""
    model = f"f0={args.f0:g} kvco={args.kvco:g} v0={args.v0:g}"
    if "hbt" in swapped:
        return f"""
xosc vctrl tank_p tank_n osc_behav {model} divide=1 vcm={{vdd}} amplitude=1.2 rout=100 phase0=0.25
xw_tank_p tank_p vss cparasitic c=4f
xw_tank_n tank_n vss cparasitic c=4f
"""
    return f"""
* stands for the fourth divider's output
xosc vctrl div4_p div4_n osc_behav {model} divide=16 vcm=1.8 amplitude=0.6 rout=100 phase0=-0.75
"""


def divider_section(swapped):
    lines = []
    if "hbt" in swapped:
        lines.append("""
xdiv1 tank_p tank_n div1_p div1_n ib_div1 vdd33 vss div2_first
xdiv2 div1_p div1_n div2_p div2_n ib_div2 vdd33 vss div2_hbt
xdiv3 div2_p div2_n div3_p div3_n ib_div3 vdd33 vss div2_hbt
xdiv4 div3_p div3_n div4_p div4_n ib_div4 vdd33 vss div2_hbt
xw_div1_p div1_p vss cparasitic c=3f
xw_div1_n div1_n vss cparasitic c=3f
xw_div2_p div2_p vss cparasitic c=3f
xw_div2_n div2_n vss cparasitic c=3f
xw_div3_p div3_p vss cparasitic c=3f
xw_div3_n div3_n vss cparasitic c=3f
""")
    if "cmos" in swapped:
        lines.append("""
xw_div4_p div4_p vss cparasitic c=5f
xw_div4_n div4_n vss cparasitic c=5f
xcvt  div4_p div4_n cmos1 ib_cvt vdd12 vss cml_to_cmos
xdivc cmos1 fb vdd12 vss div2_cmos
xw_cmos1 cmos1 vss cparasitic c=3f
""")
    else:
        lines.append("xfbdiv div4_p div4_n fb div_behav ratio=2 vhigh={vdd12}")
    return "\n".join(lines) + "\n"


def core_section(args, swapped, release):
    if "core" in swapped:
        varactors = "" if "vco" in swapped else (
            "* the oscillator's varactors, 111 fF at vctrl 1.2 V (typ, small signal)\n"
            "xvaractors vctrl vss cap_cmim w=8.6u l=8.6u\n")
        return varactors + """
xpfd ref fb up up_b dn dn_b vdd12 vss pfd
xcp  up up_b dn dn_b vctrl trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss charge_pump
xlf  vctrl vss loop_filter
xw_fb    fb    vss cparasitic c=5f
xw_vctrl vctrl vss cparasitic c=8f
"""
    icp = 0 if args.pump_off else 500e-6

    # C2 counts the varactors, so a transistor oscillator takes its share
    c2 = 0.32e-12 - (VARACTORS if "vco" in swapped else 0)
    return (f"xcore ref fb vctrl core_behav icp={icp:g} c2={c2:.4g} vthreshold={{vdd12/2}} "
            f"trelease={release:.6e}\n")


def deck(args, swapped, cells, ref_delay, release, stop, save, vstart=None):
    reference = "vref ref_drive 0 0" if ref_delay is None else (
        f"vref ref_drive 0 pulse(0 {{vdd12}} {ref_delay:.6e} {EDGE:g} {EDGE:g} "
        f"{0.5 / FREF - EDGE:.6e} {1 / FREF:.6e})")
    step = 1 / (FREF * DIVIDE) / args.steps_per_cycle
    includes = "\n".join(f".include {path}" for path in cell_files(args, cells))
    bits = control_bits(args.band, TRIM, release, args.from_zero) if {"core", "vco"} & set(swapped) else ""
    if vstart is None:
        vstart = args.vlock + PRESET_MV / 1000

    # The transistor pump's hold presets vctrl from vmid. An .ic on vctrl as
    # well made the bias core's operating point fail, so only the model gets it.
    # From zero there is no operating point, and both filter nodes start preset.
    preset = "" if "core" in swapped else f".ic v(vctrl)={vstart:.5f}"
    supplies = ("* vdd33 ramps up from 75%, which gives the HBT dividers an operating point. The\n"
                "* other supplies do not ramp, because the bias block stays off when powered up.\n"
                f"vdd25 vdd25 0 {{vdd}}\nvdd33 vdd33 0 {ramp('vdd33')}\nvdd12 vdd12 0 {{vdd12}}")
    # the bias core's operating point needs more gmin steps once the pump is in the
    # deck, and fails with them in the divider chain alone
    steps, gmin_steps = "", ""
    if "core" in swapped:
        steps, gmin_steps = "* more gmin steps for the bias core's operating point with the pump\n", " gminsteps=200"
    options = ""
    if args.from_zero:
        zero = "xlf.zero" if "core" in swapped else "xcore.zero"
        preset = f".ic v(vctrl)={vstart:.5f} v({zero})={vstart:.5f}"
        supplies = "\n".join(f"{name} {name} 0 pwl(0 0 {ZERO_RAMP:g} {{{param}}})" for name, param in
                              (("vdd25", "vdd"), ("vdd33", "vdd33"), ("vdd12", "vdd12")))
        options = " uic"
    return f"""* loop with {', '.join(swapped) or 'no'} groups as transistors
.include {args.header}
{includes}
.include {ROOT / 'model' / 'loop_cells.spice'}

* ------------------------------------------------------------------------------
* Supplies, reference and control bits
* ------------------------------------------------------------------------------

{supplies}
vss   vss   0 0
.csparam half = {{vdd12/2}}

{reference}
rref ref_drive ref {REF_OHMS}
{bits}
{bias_section(cells, vstart, args.from_zero) if cells else ''}

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
{oscillator_section(args, swapped)}
{divider_section(swapped)}
{core_section(args, swapped, release)}
{preset}
{steps}.options method=trap{gmin_steps}

.control
set num_threads=1
pre_osdi {OSDI}
tran {step:.4e} {stop:.6e} 0 {step:.4e}{options}
echo "half_vdd12 = $&half"
set wr_singlescale
set wr_vecnames
wrdata {save} v(ref) v(fb) v(vctrl)
.endc
.end
"""


def tuning_deck(args, swapped, cells):
    """The loop's oscillator and dividers with vctrl driven, swept in one session."""
    text = deck(args, swapped, cells, None, TUNE_TIME, TUNE_TIME, "unused.txt", vstart=TUNE_POINTS[0])
    text = text.replace(core_section(args, swapped, TUNE_TIME),
                        f"vctrl vctrl_drive 0 {TUNE_POINTS[0]}\nxr_vctrl vctrl_drive vctrl vss rppd w=1u l=4u\n")
    text = "\n".join(line for line in text.splitlines() if not line.startswith(".ic "))
    head, _ = text.split(".control", 1)
    step = 1 / (FREF * DIVIDE) / args.steps_per_cycle
    control = [".control", "set num_threads=1", f"pre_osdi {OSDI}"]

    # a failed meas keeps its old value, so each point starts from sentinels
    for index, volts in enumerate(TUNE_POINTS):
        control += [f"alter vctrl dc={volts:g}",
                    f"tran {step:.4e} {TUNE_TIME:g} 0 {step:.4e}",
                    "let t_first = -1",
                    "let t_last = -1",
                    "meas tran t_first when v(tank_p)=v(tank_n) rise=40",
                    "meas tran t_last when v(tank_p)=v(tank_n) rise=100",
                    "if t_first > 0 & t_last > t_first",
                    f"  let f_{index} = 60 / (t_last - t_first)",
                    f"  echo \"tune_{index} = $&f_{index}\"",
                    "end",
                    "destroy all"]
    return head + "\n".join(control) + "\n.endc\n.end\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.exists() or OSDI.stat().st_mtime < OSDI_SOURCE.stat().st_mtime:
        OSDI.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["openvaf", str(OSDI_SOURCE), "-o", str(OSDI)], check=True)

    # signoff leaves its own start-up file in its run folder; hand runs get the kit's models here
    init = folder / ".spiceinit"
    if not init.exists():
        libraries = sorted(KIT_OSDI.glob("*.osdi"))
        if not libraries:
            sys.exit(f"swap: no kit OSDI libraries in {KIT_OSDI}")
        init.write_text("set num_threads=1\nset ng_nomodcheck\n"
                        + "".join(f"osdi {path}\n" for path in libraries))


def ngspice(folder, name, text):
    log, code, seconds, failed = spice.run(folder, name, text)
    if code or failed:
        sys.exit(f"swap: ngspice failed on {name}: {(failed or ['exit ' + str(code)])[0]}; "
                 f"see {folder / (name + '.log')}")
    return log, seconds


def figure(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    sys.exit(f"swap: the log gives no {name}")


def edges(folder, save, level):
    wave = measure.read_wrdata(folder / save)
    return (measure.crossings(wave["time"], wave["v(ref)"], level, "rise", HYSTERESIS),
            measure.crossings(wave["time"], wave["v(fb)"], level, "rise", HYSTERESIS))


def tune(args, swapped, cells):
    """Lock voltage in the chosen band, from three points of the tuning curve."""
    target = FREF * DIVIDE
    log, seconds = ngspice(args.folder, "tune", tuning_deck(args, swapped, cells))
    curve = [(volts, figure(log, f"tune_{index}")) for index, volts in enumerate(TUNE_POINTS)]
    for (v_low, f_low), (v_high, f_high) in zip(curve, curve[1:]):
        if min(f_low, f_high) <= target <= max(f_low, f_high):
            print("tuning = " + " ".join(f"{volts:g}V:{hertz / 1e9:.4f}GHz" for volts, hertz in curve))
            print(f"cpu_tune_s = {seconds:.1f}")
            return v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low)
    sys.exit(f"swap: band {args.band} does not reach {target / 1e9:g} GHz over "
             f"{TUNE_POINTS[0]} to {TUNE_POINTS[-1]} V: {curve}")


def main():
    args = arguments()
    swapped = [name for name in ORDER if name in args.groups]
    cells = [cell for name in swapped for cell in GROUPS[name]]
    # the bias block does not start on a supply ramp, so a run from zero biases from the bench
    if cells and not args.from_zero and (args.netlist or (ROOT / "circuits" / "bias.spice").exists()):
        cells.append("bias")
    if args.from_zero and "core" in swapped and " zero " not in (ROOT / "circuits" / "loop_filter.spice").read_text():
        sys.exit("swap: --from-zero presets the loop filter's node zero, which circuits/loop_filter.spice lacks")
    if "core" in swapped or "vco" in swapped or "bias" in cells:
        cells.append("level_shift")
    prepare(args.folder)
    if args.tune:
        args.vlock = tune(args, swapped, cells)

    # The pump stays in hold while the dividers and converter settle, because
    # the converter's start-up moves the fb phase by about 115 ps in 12 ns.
    # Hold is released after the first reference edge has reset the PFD.
    pre_stop = args.settle + 2.5 / FREF
    log, pre_seconds = ngspice(args.folder, "first_edge",
                               deck(args, swapped, cells, None, pre_stop, pre_stop, "first_edge.txt"))
    level = figure(log, "half_vdd12")
    _, fb_edges = edges(args.folder, "first_edge.txt", level)
    fb_edges = fb_edges[fb_edges > args.settle]
    if len(fb_edges) < 1:
        sys.exit("swap: no feedback edge after the settling time in the first-edge run")

    # fb leads by the step, so the step adds to the drift of the high preset
    ref_delay = fb_edges[0] + STEP_PS * 1e-12 - EDGE / 2
    release = ref_delay + 0.25 / FREF
    stop = ref_delay + (args.cycles + 0.5) / FREF

    log, seconds = ngspice(args.folder, "loop", deck(args, swapped, cells, ref_delay, release, stop, "loop.txt"))
    ref_edges, fb_edges = edges(args.folder, "loop.txt", level)
    fb_edges = fb_edges[fb_edges > ref_delay - 0.5 / FREF]
    errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < args.cycles:
        sys.exit(f"swap: {len(errors)} reference cycles compared, {args.cycles} wanted")
    errors = errors[:args.cycles] * 1e12

    for cycle, error in enumerate(errors, 1):
        print(f"cycle {cycle:2d}  phase error {error:8.2f} ps")
    print(f"transistors = {' '.join(cells) or 'none'}")
    print(f"vctrl_lock = {args.vlock:.4f}")
    print(f"vctrl_start = {args.vlock + PRESET_MV / 1000:.4f}")
    print(f"reference_start_ns = {ref_delay * 1e9:.3f}")
    print(f"cpu_first_edge_s = {pre_seconds:.1f}")
    print(f"cpu_loop_s = {seconds:.1f}")
    print(f"step_error_ps = {errors[0]:.2f}")
    print(f"lock_error_ps = {measure.worst(errors[-args.last:]):.2f}")


if __name__ == "__main__":
    main()
