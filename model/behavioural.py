# ------------------------------------------------------------------------------
# behavioural.py    behavioural loop: phase step and cold start
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from daystar import loop_decks, measure, spice  # noqa: E402
from daystar.measure import WaveformError, phase_errors  # noqa: E402

# ------------------------------------------------------------------------------
# Model settings
# ------------------------------------------------------------------------------

MODELS = ROOT / "model"
CELLS = MODELS / "loop_cells.spice"
RTL = ROOT / "rtl"

DIVIDE = 16                 # the oscillator model emits the fourth divider's phase
BRIDGE = 1e-12              # every XSPICE delay in the cells, the least allowed
EDGE_STEP = 10e-15          # time point within this of each oscillator crossing
REF_RAMP = 10e-15           # reference edges, so the bridge sees them on the next point
PUMP_RAMP = 10e-12          # pump current edges
LOGIC_DELAY = 50e-12        # logic outputs after their clock
STEP_MAX = 2e-12            # phase-step runs
COLD_STEP_MAX = 20e-12      # cold-start runs, about a million points in 20 us
BEFORE_STEP = 2             # cycles before the step in the phase_step() record

VMID = 1.2
FIT_SPAN = 0.3              # tuning curve carried on with its end slope past vmid +- 0.3 V
FIT_BANDS = (15, 14, 13, 11, 7, 0)
BEND_SPAN = 0.1             # a lock point nearer vmid than this gives no curvature

RESET_FALL = 1e-9           # reset asserted in the cold start
RELEASE = 40e-9             # reset release in the cold start
LOCK_ERROR = 25e-12         # phase error limit for lock
LOCK_HOLD = 5e-6            # the run goes on this long past lock
COLD_RUNS = (26e-6, 60e-6)  # run lengths after release, tried in turn
MONITOR = 200e-12           # phase monitor threshold

# logic ports in declaration order, with the deck node of every bit, MSB first
LOGIC_INPUTS = {"clk": ["ref4"], "rst_n": ["rst_n"], "fb4": ["fb4"],
                "reg_addr": ["zero"] * 4, "reg_wdata": ["zero"] * 8, "reg_we": ["zero"],
                "wide": ["wide"]}
LOGIC_OUTPUTS = {"reg_rdata": [f"rdata{k}" for k in range(7, -1, -1)],
                 "en_bias": ["en_bias"], "en_vco": ["en_vco"], "en_div": ["en_div"],
                 "band": [f"band{k}_d" for k in range(3, -1, -1)],
                 "trim": [f"trim{k}" for k in range(3, -1, -1)],
                 "hold": ["hold"], "locked": ["locked"], "cal_fail": ["cal_fail"]}


class ModelError(RuntimeError):
    """A behavioural or block simulation failed or gave no figure."""


class NoLock(ModelError):
    """The cold start did not lock and stay locked long enough to be judged."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def cpu_seconds():
    return spice.cpu_seconds()


def ngspice(folder, name, text):
    """Run a deck in folder; the log and the CPU time it took."""
    log, code, seconds, failed = spice.run(folder, name, text, ("Timestep too small", "timestep too small"))
    if code or failed:
        reason = (failed or [f"exit {code}"])[0]
        raise ModelError(f"ngspice failed on {name}: {reason}; see {folder / (name + '.log')}")
    return log, seconds


def printed(log, name):
    """The value printed as 'name = number', exactly once."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise ModelError(f"the log gives {len(values)} values of {name}, not one")
    try:
        return float(values[0])
    except ValueError:
        raise ModelError(f"{name} reads {values[0]!r}, not a number") from None


def compile_model(folder, name):
    """Build one of model/*.va into the run folder."""
    target = folder / f"{name}.osdi"
    done = subprocess.run(["openvaf", str(MODELS / f"{name}.va"), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode or not target.exists():
        raise ModelError(f"openvaf failed on {name}.va: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


# ------------------------------------------------------------------------------
# Event records
# ------------------------------------------------------------------------------

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """Transitions of every one-bit signal in an eprvcd file, as (times, levels),
    and the last time stamp. Levels are 0, 1 or -1 for x and z.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from error
    if not text.strip():
        raise WaveformError(f"{path}: empty")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: truncated, the last line is unfinished")
    head, separator, body = text.partition("$enddefinitions $end")
    if not separator:
        raise WaveformError(f"{path}: no $enddefinitions, so not a VCD record")

    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", head)
    if not scale:
        raise WaveformError(f"{path}: no timescale")
    tick = int(scale.group(1)) * UNITS[scale.group(2)]
    names = {}
    for width, code, name in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)\s+\$end", head):
        if width != "1":
            raise WaveformError(f"{path}: {name} is {width} bits wide, only single bits are read")
        names[code] = name
    if not names:
        raise WaveformError(f"{path}: no signals")

    events = {code: ([], []) for code in names}
    now = None
    levels = {"0": 0, "1": 1, "x": -1, "z": -1, "X": -1, "Z": -1}
    for number, line in enumerate(body.splitlines(), head.count("\n") + 1):
        line = line.strip()
        if not line or line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                stamp = int(line[1:])
            except ValueError:
                raise WaveformError(f"{path}: line {number} has the time {line!r}") from None
            if now is not None and stamp < now:
                raise WaveformError(f"{path}: time goes back at line {number}")
            now = stamp
            continue
        if line[0] in levels and line[1:] in events:
            times, values = events[line[1:]]
            times.append(0 if now is None else now)
            values.append(levels[line[0]])
            continue
        raise WaveformError(f"{path}: line {number} reads {line!r}")
    if now is None:
        raise WaveformError(f"{path}: no time stamps")
    signals = {names[code]: (np.array(times, dtype=float) * tick, np.array(values, dtype=int))
               for code, (times, values) in events.items()}
    return signals, now * tick


def reaches(signals, name, stop, period):
    """Fail unless the signal has a rising edge within one period of stop,
    which a record cut short at a line end lacks."""
    edges = rising(signals, name)
    if edges.size == 0 or edges[-1] < stop - period:
        last = f"{edges[-1]:.6g} s" if edges.size else "never"
        raise WaveformError(f"{name} last rises {last}, short of the run's end at {stop:.6g} s")


def rising(record, name):
    """Times at which a recorded signal goes from 0 to 1."""
    if name not in record:
        raise WaveformError(f"the record holds no signal {name}")
    times, levels = record[name]
    previous = np.concatenate(([levels[0]], levels[:-1])) if levels.size else levels
    return times[(levels == 1) & (previous == 0)]


def edge_errors(ref_edges, fb_edges):
    """For every reference edge, t_fb - t_ref of the nearest feedback edge, or
    NaN where none lies within half the median reference period."""
    reference = np.asarray(ref_edges, dtype=float)
    feedback = np.asarray(fb_edges, dtype=float)
    if reference.size < 2:
        raise WaveformError(f"{reference.size} reference edges, need two or more")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) < 0):
        raise WaveformError("edges are not in time order")
    half_period = np.median(np.diff(reference)) / 2
    errors = np.full(reference.size, np.nan)
    if feedback.size == 0:
        return errors
    after = np.clip(np.searchsorted(feedback, reference), 1, feedback.size) - 1
    for candidate in (after, np.minimum(after + 1, feedback.size - 1)):
        offset = feedback[candidate] - reference
        closer = np.isnan(errors) | (np.abs(offset) < np.abs(errors))
        errors = np.where(closer, offset, errors)
    errors[np.abs(errors) >= half_period] = np.nan
    return errors


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def lock_time(ref_edges, errors, locked, stop, limit=LOCK_ERROR, hold=LOCK_HOLD):
    """First time from which locked stays high and every phase error stays
    within limit to stop, which must lie at least hold later.

    locked is (times, levels) of the lock flag. A missing phase error (NaN)
    counts as outside the limit.
    """
    reference = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if reference.size == 0 or reference.size != errors.size:
        raise WaveformError(f"{reference.size} reference edges for {errors.size} phase errors")
    times, levels = (np.asarray(part) for part in locked)
    if times.size == 0:
        raise WaveformError("the lock flag was not recorded")
    if stop < reference[-1]:
        raise WaveformError(f"the run stops at {stop:.6g} s, before its last reference edge")

    if levels[-1] != 1:
        raise NoLock(f"locked is {'low' if levels[-1] == 0 else 'unknown'} at the end of the run")
    not_high = np.flatnonzero(levels != 1)
    flag = times[not_high[-1] + 1] if not_high.size else times[0]

    outside = np.flatnonzero(~(np.abs(errors) <= limit))
    if outside.size and outside[-1] == reference.size - 1:
        raise NoLock(f"the phase error is {errors[-1] * 1e12:.1f} ps at the last reference edge")
    phase = reference[outside[-1] + 1] if outside.size else reference[0]

    found = max(flag, phase)
    if stop - found < hold:
        raise NoLock(f"lock at {found * 1e6:.3f} us is followed by only "
                     f"{(stop - found) * 1e6:.3f} us of run, {hold * 1e6:g} us needed")
    return found


def slowest(times):
    """The reference frequency with the longest lock time, and that time."""
    if not times:
        raise ValueError("no lock times")
    for fref, seconds in times.items():
        if not (isinstance(seconds, float) or isinstance(seconds, int)) or not math.isfinite(seconds):
            raise ValueError(f"the lock time at {fref:g} Hz is {seconds!r}")
    fref = max(times, key=lambda key: times[key])
    return fref, float(times[fref])


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def loop_timing(params):
    """Delays of the PFD cell that give the params' static offset and loop delay.

    The phase error is t_fb - t_ref with the reference edge 1 ps before its
    bridge output, so the PFD inputs line up when the error is the offset.
    """
    difference = params["offset"] - BRIDGE
    ref_delay, fb_delay = (BRIDGE + difference, BRIDGE) if difference >= 0 else (BRIDGE, BRIDGE - difference)

    # oscillator bridge, enable gate, divider, fb delay, flip-flop and half the pump ramp
    fixed = 3 * BRIDGE + fb_delay + BRIDGE + PUMP_RAMP / 2
    out_delay = params["delay"] - fixed
    if out_delay < BRIDGE:
        raise ModelError(f"a loop delay of {params['delay'] * 1e12:.1f} ps is shorter than the "
                         f"model's fixed {(fixed + BRIDGE) * 1e12:.1f} ps")
    if params["reset"] < 2 * BRIDGE:
        raise ModelError(f"a reset pulse of {params['reset'] * 1e12:.2f} ps is under 2 ps")
    return ref_delay, fb_delay, out_delay


def core_section(env, params, hold_ohm, trim_nodes):
    ref_delay, fb_delay, out_delay = loop_timing(params)
    return f"""
Xpfd  ref fb up dn pfd_model reset={params['reset']:.6g} ref_delay={ref_delay:.6g}
+     fb_delay={fb_delay:.6g} out_delay={out_delay:.6g}
Xpump up dn hold {' '.join(trim_nodes)} vctrl vmid pump_model
{pump_gains(params)}
+     hold_ohm={hold_ohm:.6g} vdd={env['VDD']} r1={params['r1']:.6g}
+     c1={params['c1']:.6g} c2={params['c2']:.6g} ramp={PUMP_RAMP:g}
"""


def pump_gains(params):
    """The pump's gain at every trim code as pump_model parameters."""
    gains = list(params["icp_per_code"])
    if len(gains) != 16 or not all(gain > 0 for gain in gains):
        raise ModelError(f"icp_per_code holds {gains}, not 16 positive gains")
    words = [f"icp{code}={gain:.6g}" for code, gain in enumerate(gains)]
    return "\n".join("+     " + " ".join(words[row:row + 4]) for row in range(0, 16, 4))


def constant_bits(names, value):
    lines = []
    for bit, name in enumerate(names):
        model = "one_model" if (value >> bit) & 1 else "zero_model"
        lines.append(f"A{name} {name} {model}")
    return "\n".join(lines) + "\n"


CONSTANTS = """.model one_model  d_pullup(load=1f)
.model zero_model d_pulldown(load=1f)
"""


def dividers(names):
    """XSPICE dividers by 2 and by 4 as (input, output, ratio) triples."""
    lines = []
    for source, target, ratio in names:
        lines.append(f"A{target} {source} {target} div{ratio}")
    lines += [f".model div{ratio} d_fdiv(div_factor={ratio} high_cycles={ratio // 2} i_count=0 "
              f"rise_delay=1p fall_delay=1p)" for ratio in sorted({ratio for _, _, ratio in names})]
    return "\n".join(lines) + "\n"


def reference_pwl(env, edges, fref):
    """A clock whose rising edges cross half swing at the given times."""
    high, points, half = float(env["VDD12"]), ["0 0"], REF_RAMP / 2
    for edge in edges:
        fall = edge + 0.5 / fref
        points += [f"{edge - half:.9e} 0", f"{edge + half:.9e} {high:g}",
                   f"{fall - half:.9e} {high:g}", f"{fall + half:.9e} 0"]
    return ("vref ref_in 0 pwl(" + "\n+ ".join(" ".join(points[k:k + 8]) for k in range(0, len(points), 8))
            + f")\nXref ref_in ref reference_sense level={high / 2:g}\n")


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def step_deck(env, params, vstart, reference, stop, record, osdi, vctrl_record=None):
    """The loop on one band, f = fref n + kvco (v - vlock), from vctrl = vstart."""
    vctrl_line = f"set wr_singlescale\nset wr_vecnames\nwrdata {vctrl_record} v(vctrl)\n" if vctrl_record else ""
    f0 = params["fref"] * params["n"]
    return f"""* behavioural loop, phase step, corner {env['CORNER']}
.include {CELLS}

.model osc vco_behav f0={f0:.9e} kvco={params['kvco']:.6e} v0={params['vlock']:.6f} divide={DIVIDE}
+ amplitude=1 vcm=0.6 rout=100 phase0=-0.25 edge_step={EDGE_STEP:g}
Nosc vctrl osc_p osc_n osc
Xclock osc_p osc_n enable clock clock_sense
Aenable enable one_model
{dividers([('clock', 'fb', 2)])}
{reference}
{core_section(env, dict(params, icp_per_code=[params['icp']] * 16), 1e3, ['trim0', 'trim1', 'trim2', 'trim3'])}
{constant_bits(['trim0', 'trim1', 'trim2', 'trim3'], params['trim'])}Ahold hold zero_model
vmid vmid 0 {VMID}
{CONSTANTS}
.ic v(vctrl)={vstart:.6f} v(xpump.zero)={vstart:.6f}
.options method=trap
.save v(vctrl)

.control
set num_threads=1
pre_osdi {osdi}
tran {STEP_MAX:g} {stop:.9e} 0 {STEP_MAX:g}
eprvcd ref fb > {record}
{vctrl_line}.endc
.end
"""


def copied_vctrl(path, settle, fref):
    """vctrl's mean over the BEFORE_STEP reference periods that end at settle."""
    try:
        wave = measure.read_wrdata(path, ["v(vctrl)"])
        return loop_decks.window_mean(wave["time"], wave["v(vctrl)"], settle - BEFORE_STEP / fref, settle)
    except WaveformError as error:
        raise ModelError(f"{Path(path).name}: no vctrl over the {BEFORE_STEP} periods before {settle:g} s "
                         f"({error})") from None


def phase_step(env, folder, params, preset, step, cycles):
    """Phase errors (s) at the reference edges of the behavioural loop's step run.

    The loop starts with the reference copied from its feedback clock, as the
    loop bench settles, and the reference is then stepped late by step and
    runs at fref. preset is vctrl's mean over the last copied cycles, less
    the lock voltage. With the reference copied, the PFD's offset makes the
    pump move a net charge every cycle, whose mean current holds vctrl off
    C1 by its drop across R1, in the model as in the transistor loop, so a
    first settling run finds that drop, and the loop then starts with C1 that
    far from vlock + preset. The first BEFORE_STEP errors are those of the
    cycles before the step, and cycles errors follow it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(folder, "vco_behav")
    fref = params["fref"]
    wanted = params["vlock"] + preset
    settle = loop_decks.SETTLE

    # settling runs, ref one bridge delay after fb, so the error reads zero
    copied = "Aref fb ref copy\n.model copy d_buffer(rise_delay=1p fall_delay=1p input_load=1f)\n"
    ngspice(folder, "step_probe", step_deck(env, params, wanted, copied, settle + 2 / fref, "step_probe.vcd", osdi,
                                            "step_probe.txt"))
    vstart = wanted - (copied_vctrl(folder / "step_probe.txt", settle, fref) - wanted)
    ngspice(folder, "step_settle", step_deck(env, params, vstart, copied, settle + 2 / fref, "step_settle.vcd", osdi))
    signals, _ = read_vcd(folder / "step_settle.vcd")
    reaches(signals, "fb", settle + 2 / fref, 1 / fref)
    fb_edges = rising(signals, "fb")
    before = fb_edges[fb_edges < settle]
    after = fb_edges[fb_edges >= settle]
    if before.size < BEFORE_STEP + 1 or after.size == 0:
        raise ModelError(f"the settling run gave {fb_edges.size} feedback edges")

    # main run, the same edges up to the step
    step_edge = after[0] + step
    edges = list(before) + [step_edge + cycle / fref for cycle in range(cycles + 1)]
    stop = step_edge + (cycles + 0.5) / fref
    ngspice(folder, "step", step_deck(env, params, vstart, reference_pwl(env, edges, fref), stop, "step.vcd", osdi))
    signals, _ = read_vcd(folder / "step.vcd")
    reaches(signals, "ref", stop, 1 / fref)
    ref_edges = rising(signals, "ref") - BRIDGE
    errors = phase_errors(ref_edges, rising(signals, "fb"))
    first = int(np.searchsorted(ref_edges, step_edge - 0.5 / fref))
    if first < BEFORE_STEP or errors.size < first + cycles:
        raise ModelError(f"the step run gave {errors.size} cycles, {BEFORE_STEP} before the step "
                         f"and {cycles} after it wanted")
    return [float(value) for value in errors[first - BEFORE_STEP:first + cycles]]


# ------------------------------------------------------------------------------
# Settling run of the two-run method
# ------------------------------------------------------------------------------

def edge_gain(edge, frequency):
    """Gain g of the shaped divider output tanh(g sin(2 pi f t)) / tanh(g)
    whose crossings of -0.3 and +0.3 of full swing lie 0.6 edge apart, as
    model/blocks.py times the edge of div4."""
    if not (edge > 0 and frequency > 0):
        raise ModelError(f"an edge of {edge!r} s at {frequency!r} Hz gives no shape")
    span = 0.6 * edge * frequency * math.pi

    def width(gain):
        return math.asin(min(1.0, math.atanh(0.6 * math.tanh(gain)) / gain))

    if width(1e-3) <= span:
        raise ModelError(f"an edge of {edge * 1e12:.1f} ps is slower than a sine at {frequency / 1e9:g} GHz")
    low, high = 1e-3, 1e3
    if width(high) > span:
        raise ModelError(f"an edge of {edge * 1e15:.1f} fs is too fast to shape")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if width(middle) > span else (low, middle)
    return math.sqrt(low * high)


def settling_deck(env, band, vstart, reference, stop, save, step, top, source, osdi):
    """The loop from the CML-to-CMOS converter on as transistors, behind the
    behavioural oscillator and HBT divider chain of source, run with a
    maximum time step of step.

    source holds f0, kvco and v0 of the oscillator, and the swing, common
    mode, edge and delay of the divider chain's output."""
    gain = edge_gain(source["edge"], source["f0"] / DIVIDE)
    shape = f"{source['swing'] / 4:.6g} * tanh({gain:.6g} * (v(osc_p) - v(osc_n))) / {math.tanh(gain):.9g}"
    saved = " v(phase)" if "bphase" in reference else ""
    return f"""* loop settling run, behavioural oscillator and HBT dividers, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
.include {top}
{loop_decks.supplies(env)}
{loop_decks.control_bits(env, band, loop_decks.TRIM)}
{reference}
xtop ref div4_p div4_n fb fb4 ref4 vctrl band_in0 band_in1 band_in2 band_in3
+ trim_in0 trim_in1 trim_in2 trim_in3 hold_in en_in vdd25 vdd33 vdd12 vss pll_settle

* ------------------------------------------------------------------------------
* Oscillator and HBT dividers, behavioural
* ------------------------------------------------------------------------------

* The chain's delay is placed on the oscillator's control input through a
* matched line, which delays the divided phase by the same time.
bcontrol control_drive 0 v = 2 * v(vctrl)
rcontrol control_drive control_line 50
tcontrol control_line 0 control 0 z0=50 td={source['delay']:.6g}
rterminate control 0 50

.model osc vco_behav f0={source['f0']:.9e} kvco={source['kvco']:.6e} v0={source['v0']:.6f} divide={DIVIDE}
+ amplitude=2 vcm=0 rout=100 phase0=0
Nosc control osc_p osc_n osc

* div4 output, source impedance as in the converter's block deck
bdiv4_p div4_drive_p 0 v = {source['common']:.6g} + {shape}
bdiv4_n div4_drive_n 0 v = {source['common']:.6g} - {shape}
xr_div4_p div4_drive_p div4_p vss rppd w=1u l=2u
xr_div4_n div4_drive_n div4_n vss rppd w=1u l=2u

.ic v(vctrl)={vstart:.5f} v({loop_decks.FILTER_ZERO})={vstart:.5f}
{loop_decks.initial_states(env, band, loop_decks.TRIM)}.options method=trap klu
.save v(ref) v(fb) v(vctrl) i(vdd25) i(vdd33) i(vdd12){saved}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi {osdi}
tran {step:.4e} {loop_decks.end_time(stop, step):.9e} 0 {step:.4e}
wrdata {save} v(ref) v(fb) v(vctrl) i(vdd25) i(vdd33) i(vdd12){saved}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------

def fit_points(params):
    """Tuning points of the fit at vmid: the bank's bands, and the lock band
    and its neighbours, where the search will end."""
    bands = list(FIT_BANDS)
    if "band" in params:
        bands += [band for band in range(params["band"] - 1, params["band"] + 2) if 0 <= band < 16]
    return [(band, VMID) for band in dict.fromkeys(bands)]


def lock_point(params):
    """The lock band's tuning at its lock point, as params give it."""
    try:
        return int(params["band"]), (float(params["vlock"]), float(params["target"]), float(params["kvco"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"params give no lock point ({error})") from None


def measure_oscillator(env, folder, points, measured):
    """Frequencies of the transistor oscillator with its loop loads, by the
    loop bench's tuning deck, at every point not yet in measured."""
    for band, volts in points:
        if (band, volts) not in measured:
            measured[(band, volts)] = loop_decks.frequency(env, folder, band, volts)
    return measured


def fit_oscillator(measured, locks):
    """Coefficients a, b, c of 1/f^2 = a + b u + c u^2 (u = vctrl - vmid) for every band.

    At vmid, 1/f^2 = a15 + C + g C^2, where C sums a weight for each closed
    switch of the bank. The four weights and g come from the bands with one
    switch closed and from band 0, so the six measured bands are met exactly,
    and every band measured at vmid keeps its own value. locks maps a band to
    its lock point (vlock, f, kvco there), which gives that band's b and c:
    the curve meets f at vlock with the slope of kvco. The varactor's b and c
    are taken in between lock bands in proportion to the closed capacitance,
    and held beyond them.
    """
    def square(band, volts):
        key = (band, round(volts, 6))
        if key not in measured or not measured[key] > 0:
            raise ModelError(f"no oscillator frequency at band {band}, vctrl {volts:g} V")
        return measured[key] ** -2

    top = square(15, VMID)
    steps = [square(15 - (1 << bit), VMID) - top for bit in range(4)]
    whole = square(0, VMID) - top
    if min(steps) <= 0 or whole <= 0:
        raise ModelError(f"a closed bank switch does not lower the frequency: {measured}")

    # g in units of 1/whole, by bisection on the band-0 mismatch
    scaled = [step / whole for step in steps]

    def weights(g):
        return [2 * step / (1 + math.sqrt(1 + 4 * g * step)) for step in scaled]

    def mismatch(g):
        total = sum(weights(g))
        return total + g * total ** 2 - 1

    low, high = -0.999 / (4 * max(scaled)), 10.0
    if mismatch(low) * mismatch(high) > 0:
        raise ModelError(f"the bank steps {scaled} do not add up to band 0 for any curvature")
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if mismatch(low) * mismatch(middle) > 0 else (low, middle)
    g = (low + high) / 2
    unit = [weight * whole for weight in weights(g)]
    centre = {}
    for band in range(16):
        closed = sum(unit[bit] for bit in range(4) if not (band >> bit) & 1)
        centre[band] = square(band, VMID) if (band, VMID) in measured else top + closed + g / whole * closed ** 2

    # varactor curve at each lock band
    if not locks:
        raise ModelError("no lock point to fit the tuning curve to")
    curve = {}
    for band, (vlock, frequency, kvco) in locks.items():
        if not (frequency > 0 and kvco > 0):
            raise ModelError(f"band {band} locks at {frequency:g} Hz with kvco {kvco:g} Hz/V")
        u, slope = vlock - VMID, -2 * kvco / frequency ** 3
        bend = (slope - (frequency ** -2 - centre[band]) / u) / u if abs(u) >= BEND_SPAN else 0.0
        curve[(centre[band] - top) / whole] = (slope - 2 * bend * u, bend)

    known = sorted(curve)
    coefficients = {}
    for band in range(16):
        weight = (centre[band] - top) / whole
        right = min(max(int(np.searchsorted(known, weight)), 1), len(known) - 1)
        if len(known) == 1 or weight <= known[0]:
            b, c = curve[known[0]]
        elif weight >= known[-1]:
            b, c = curve[known[-1]]
        else:
            share = (weight - known[right - 1]) / (known[right] - known[right - 1])
            b, c = (first + share * (second - first) for first, second in zip(curve[known[right - 1]], curve[known[right]]))
        coefficients[band] = (centre[band], b, c)
    return coefficients


def fitted_frequency(coefficients, band, volts):
    """The fit as the oscillator model evaluates it, in Hz."""
    a, b, c = coefficients[band]
    u = volts - VMID
    edge = min(max(u, -FIT_SPAN), FIT_SPAN)
    square = a + b * edge + c * edge ** 2 + (b + 2 * c * edge) * (u - edge)
    return 1 / math.sqrt(max(square, 0.25 * a))


# ------------------------------------------------------------------------------
# Hold switch and vmid
# ------------------------------------------------------------------------------

def hold_deck(env):
    """The hold bench's netlist and its own AC measurement, with vmid at the
    operating point in front of it."""
    text = (ROOT / "benches" / "hold.sp").read_text()
    title, _, rest = text.partition("\n")
    netlist, separator, control = rest.partition("\n.control")
    lines = control.splitlines()
    start = [index for index, line in enumerate(lines) if line.strip().startswith("ac ")]
    end = [index for index, line in enumerate(lines) if line.strip().startswith("print hold_ron_ohm")]
    if not separator or len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise ModelError("benches/hold.sp no longer holds one 'ac' run ending in 'print hold_ron_ohm'")
    measurement = "\n".join(lines[start[0]:end[0] + 1])
    return f"""{title}
.include {env['HEADER']}
.include {env['NETLIST']}
{netlist}
.control
set num_threads=1
op
let vmid_volts = v(vmid)
print vmid_volts
{measurement}
.endc
.end
"""


def measure_hold(env, folder):
    log, seconds = ngspice(folder, "hold", hold_deck(env))
    result = {name: printed(log, name) for name in ("vmid_volts", "hold_ron_ohm", "vmid_source_ohm")}
    if not 0.5 < result["vmid_volts"] < 2.0 or result["hold_ron_ohm"] <= 0 or result["vmid_source_ohm"] <= 0:
        raise ModelError(f"the hold deck gave {result}")
    result["cpu"] = seconds
    return result


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

def compile_logic(folder, sources=None):
    """The logic as an Icarus image, and its ports in order from the image."""
    sources = sorted(RTL.glob("*.sv")) if sources is None else [Path(path) for path in sources]
    if not sources:
        raise ModelError(f"no logic sources in {RTL}")
    image = folder / "pll_logic.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "pll_logic", "-o", str(image)] + [str(path) for path in sources],
                          capture_output=True, text=True)
    if done.returncode or not image.exists():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-600:]}")

    # the port list of the top scope, in the order that d_cosim maps them
    text = image.read_text(errors="replace")
    scope = re.search(r'\.scope module, "pll_logic" "pll_logic".*?\n(.*?)(?=\nS_|\Z)', text, re.DOTALL)
    ports = re.findall(r'\.port_info \d+ /(INPUT|OUTPUT|INOUT) (\d+) "(\w+)"', scope.group(1) if scope else "")
    expected = {name: len(nodes) for name, nodes in (LOGIC_INPUTS | LOGIC_OUTPUTS).items()}
    found = {name: int(width) for _, width, name in ports}
    if found != expected:
        raise ModelError(f"pll_logic has ports {found}, the deck expects {expected}")
    for direction, _, name in ports:
        if (direction == "INPUT") != (name in LOGIC_INPUTS) or direction == "INOUT":
            raise ModelError(f"pll_logic port {name} is {direction.lower()}")
    inputs = [node for direction, _, name in ports if direction == "INPUT" for node in LOGIC_INPUTS[name]]
    outputs = [node for direction, _, name in ports if direction == "OUTPUT" for node in LOGIC_OUTPUTS[name]]
    return image, inputs, outputs


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

def oscillator_model(coefficients):
    lines = [f"+ vref={VMID:g} ulow={-FIT_SPAN:g} uhigh={FIT_SPAN:g}"]
    for band in range(16):
        a, b, c = coefficients[band]
        lines.append(f"+ a{band}={a:.9e} b{band}={b:.9e} c{band}={c:.9e}")
    return "\n".join(lines)


def cold_deck(env, params, fref, fit, hold, stop, record, osdi, image, inputs, outputs):
    high = float(env["VDD12"])
    period = 1 / fref
    hold_ohm = hold["hold_ron_ohm"] + hold["vmid_source_ohm"]
    bits = ["band3", "band2", "band1", "band0"]
    return f"""* behavioural loop, cold start at {fref / 1e6:g} MHz, corner {env['CORNER']}
.include {CELLS}

* ------------------------------------------------------------------------------
* Oscillator, fitted to the transistor oscillator at this corner
* ------------------------------------------------------------------------------

.model osc vco_banded divide={DIVIDE} amplitude=1 vcm=0.6 rout=100 phase0=-0.25 edge_step={EDGE_STEP:g}
{oscillator_model(fit)}
Nosc vctrl band0 band1 band2 band3 osc_p osc_n osc
Abands [{' '.join(bit + '_d' for bit in bits)}] [{' '.join(bits)}] band_dac
.model band_dac dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=10p t_fall=10p)
Aenable [en_vco en_div] enable enable_and
.model enable_and d_and(rise_delay=1p fall_delay=1p input_load=1f)
Xclock osc_p osc_n enable clock clock_sense

* ------------------------------------------------------------------------------
* Dividers and reference
* ------------------------------------------------------------------------------

{dividers([('clock', 'fb', 2), ('fb', 'fb4', 4), ('ref', 'ref4', 4)])}
vref ref_in 0 pulse(0 {high:g} {period / 2:.9e} {REF_RAMP:g} {REF_RAMP:g} {period / 2 - REF_RAMP:.9e} {period:.9e})
Xref ref_in ref reference_sense level={high / 2:g}
* rst_n starts high and falls, because Icarus sees no edge in an input that
* starts low, and the fb4 flip-flops, unclocked during reset, would stay unknown.
vreset reset_in 0 pwl(0 {high:g} {RESET_FALL:.6e} {high:g} {RESET_FALL + REF_RAMP:.6e} 0
+ {RELEASE:.6e} 0 {RELEASE + REF_RAMP:.6e} {high:g})
Xreset reset_in rst_n reference_sense level={high / 2:g}

* ------------------------------------------------------------------------------
* Logic, phase monitor, PFD, pump and filter
* ------------------------------------------------------------------------------

Alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={LOGIC_DELAY:g}
Azero zero zero_model
Xmonitor ref fb wide monitor_model threshold={MONITOR:g}
{core_section(env, params, hold_ohm, ['trim0', 'trim1', 'trim2', 'trim3'])}
vmid vmid 0 {hold['vmid_volts']:.6f}
{CONSTANTS}
* powered up from zero
.ic v(vctrl)=0 v(xpump.zero)=0
.options method=trap
.save v(vctrl)

.control
set num_threads=1
pre_osdi {osdi}
tran {COLD_STEP_MAX:g} {stop:.9e} 0 {COLD_STEP_MAX:g}
eprvcd ref fb locked hold cal_fail {' '.join(bit + '_d' for bit in bits)} > {record}
.endc
.end
"""


MEASURED = {}


def corner_blocks(env, folder, params):
    """Oscillator fit and hold resistances at the corner. Tuning points and
    lock points are kept for the process, and the band frequencies at vmid
    that params carry from the block measurement are taken as measured."""
    key = (env["CORNER"], env["HEADER"], env["NETLIST"])
    known = MEASURED.setdefault(key, {"points": {}, "locks": {}, "hold": None, "cpu_tuning": 0.0})
    for band, value in params.get("tuning", {}).items():
        known["points"].setdefault((int(band), VMID), float(value))
    band, point = lock_point(params)
    known["locks"][band] = point

    started = cpu_seconds()
    measure_oscillator(env, folder, fit_points(params), known["points"])
    known["cpu_tuning"] += cpu_seconds() - started
    if known["hold"] is None:
        known["hold"] = measure_hold(env, folder)
    return {"measured": dict(known["points"]), "locks": dict(known["locks"]),
            "fit": fit_oscillator(known["points"], known["locks"]), "hold": known["hold"],
            "cpu_tuning": known["cpu_tuning"]}


def band_at(record, time):
    value = 0
    for bit in range(4):
        times, levels = record[f"band{bit}_d"]
        index = np.searchsorted(times, time, side="right") - 1
        value |= (int(levels[index]) if index >= 0 else 0) << bit
    return value


def cold_start(env, folder, params, fref, sources=None, details=None):
    """Time (s) from reset release to lock of the behavioural loop at fref.

    The oscillator fit and the hold resistances are measured at the corner
    first. details, a dict, receives the band, the fit and the CPU times.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = corner_blocks(env, folder, params)
    osdi = compile_model(folder, "vco_banded")
    image, inputs, outputs = compile_logic(folder, sources)

    name = f"cold_{fref / 1e6:g}".replace(".", "p")
    runs = []
    for length in COLD_RUNS:
        stop = RELEASE + length
        _, seconds = ngspice(folder, name, cold_deck(env, params, fref, blocks["fit"], blocks["hold"], stop,
                                                     f"{name}.vcd", osdi, image, inputs, outputs))
        runs.append((length, seconds))
        signals, _ = read_vcd(folder / f"{name}.vcd")
        reaches(signals, "ref", stop, 1 / fref)
        ref_edges = rising(signals, "ref") - BRIDGE
        errors = edge_errors(ref_edges, rising(signals, "fb"))
        if "locked" not in signals:
            raise WaveformError(f"{name}.vcd holds no lock flag")
        try:
            found = lock_time(ref_edges, errors, signals["locked"], stop)
        except NoLock as error:
            failure = error
            continue
        if details is not None:
            details.update(band=band_at(signals, found), blocks=blocks, runs=runs,
                           final_error=float(errors[-1]))
        return found - RELEASE
    raise NoLock(f"no lock at {fref / 1e6:g} MHz within {COLD_RUNS[-1] * 1e6:g} us: {failure}")
