# ------------------------------------------------------------------------------
# noise.py    random-jitter estimate from device noise
# ------------------------------------------------------------------------------
"""Random-jitter estimate of the loop from .noise and the oscillator's impulse sensitivity.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate and is printed as one. The
reference is left out.
"""

import argparse
import math
import sys
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from daystar import loop_decks, measure, spice  # noqa: E402
from model import blocks, linear  # noqa: E402

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

OFFSET_LOW = 10e3
OFFSET_HIGH = 100e6
OFFSETS_PER_DECADE = 20

KICKS = 20
KICK_SPACING = 4            # oscillator cycles from one kick to the next
KICK_SETTLE = 1.0           # cycles left out after each kick while the amplitude recovers
KICK_CHARGE = 4e-15         # C, about 1% of the charge swing of one tank node
KICK_HALF_WIDTH = 1e-12     # s, triangle of 2 ps at its base
ISF_START = 1.8e-9          # s, first kick, once the start-up kick has grown the swing
ISF_ORDER = 6               # harmonics kept in the fitted ISF
STEPS_PER_CYCLE = 50

PHASE_POINTS = 12           # frozen bias points through one oscillator cycle
HOLD_OPEN = 1e3             # H, a hold that passes DC only
HOLD_SHORT = 1e-12          # H, a hold that grounds the node for noise as well
BASEBAND_SWEEP = (2, 1e4, 3.2e10)   # points a decade, first and last frequency
EDGE_SWEEP = (2, 1e4, 1e11)

FRONT_STEP = 2e-12          # s, transient step of the pump and PFD deck
FRONT_CYCLES = 6            # reference cycles before the edge that is frozen
EDGE = 30e-12               # s, reference and feedback edges

SOURCES = ("oscillator", "pump", "filter", "bias", "dividers")
LABEL = "estimate"


class NoiseError(RuntimeError):
    """A simulation failed, or its output is missing, garbled or unusable."""


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def ngspice(folder, name, text, runner=spice.run):
    """Run one deck in folder; returns the log and the CPU seconds it took."""
    log, code, seconds, failed = runner(folder, name, text)
    if code or failed:
        reason = (failed or [f"exit {code}"])[0]
        raise NoiseError(f"ngspice failed on {name}: {reason}; see {Path(folder) / (name + '.log')}")
    return log, seconds


def read_raw(path):
    """Vectors of an ngspice raw file of one real plot, binary or ASCII.

    Returns (plot name, dict of numpy arrays in file order)."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NoiseError(f"{path}: cannot be read ({error.strerror})") from error
    binary = data.find(b"Binary:\n")
    ascii_ = data.find(b"Values:\n")
    start = min(index for index in (binary, ascii_, len(data)) if index >= 0)
    if start == len(data):
        raise NoiseError(f"{path}: no Binary or Values section")
    try:
        header = data[:start].decode("ascii")
    except UnicodeDecodeError as error:
        raise NoiseError(f"{path}: header is not text") from error

    fields, names, in_variables = {}, [], False
    for line in header.splitlines():
        if in_variables:
            parts = line.split("\t")
            if len(parts) < 4 or not parts[1].strip().isdigit():
                raise NoiseError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[2])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: no variable or point count") from error
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise NoiseError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    if len(names) != count or count < 2:
        raise NoiseError(f"{path}: {len(names)} variables listed, header says {count}")
    if points < 1:
        raise NoiseError(f"{path}: no points")

    if start == binary:
        body = data[start + len(b"Binary:\n"):]
        if len(body) != 8 * count * points:
            raise NoiseError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = data[start + len(b"Values:\n"):].decode("ascii", "replace").split()
        if len(words) != (count + 1) * points:
            raise NoiseError(f"{path}: {len(words)} values, {(count + 1) * points} expected")
        try:
            table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError as error:
            raise NoiseError(f"{path}: non-numeric value") from error
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: NaN or infinite values")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, np.array(table[:, index]))
    return fields.get("Plotname", ""), vectors


def log_grid(low, high, per_decade):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def log_interp(x, xp, fp):
    """Interpolation on log axes, held flat beyond the ends."""
    fp = np.maximum(np.asarray(fp, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kick_schedule(period, kicks=KICKS, spacing=KICK_SPACING, start=ISF_START):
    """Kick centres and charges. Each kick comes a fixed gap after the last,
    a little over spacing cycles, so the phases step through the cycle in a
    stride that is not in order of phase. The charge alternates in sign, which
    separates the kick's own phase shift from any step that the simulator's
    breakpoints leave at every kick."""
    stride = next(step for step in (7, 9, 11, 13, 3) if math.gcd(step, kicks) == 1)
    gap = (spacing + stride / kicks) * period
    times = start + gap * np.arange(kicks)
    charges = KICK_CHARGE * np.where(np.arange(kicks) % 2, -1.0, 1.0)
    return times, charges


def kick_source(node, times, charges, half_width=KICK_HALF_WIDTH):
    """A current source from vss into node, a triangle of the given charge at each time."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        points += [f"{time - half_width:.6e} 0", f"{time:.6e} {charge / half_width:.6g}", f"{time + half_width:.6e} 0"]
    return f"iisf vss {node} pwl(" + " ".join(points) + ")\n"


def phase_steps(time, vdiff, kicks, period, settle=KICK_SETTLE):
    """Phase of each kick in the cycle (rad) and the time shift it left (s).

    Each kick's shift is the jump in the zero crossings of vdiff between the
    settled crossings before it and those after it, fitted with one quadratic
    in the crossing count and an offset of falling against rising edges. The
    quadratic takes the slow settling of the bias and coupling nodes, which
    bends the crossing times by a few femtoseconds over a window. A positive
    shift is a delay."""
    edges = measure.crossings(time, vdiff, 0.0, "both")
    rising = measure.crossings(time, vdiff, 0.0, "rise")
    if edges.size < 8 or rising.size < 4:
        raise NoiseError(f"{edges.size} zero crossings of the tank, the oscillator did not run")
    falling = ~np.isin(edges, rising)
    count = np.arange(edges.size)

    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 3 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be three or more, in time order")
    gap = np.median(np.diff(kicks))
    starts = np.concatenate(([kicks[0] - gap], kicks[:-1])) + settle * period
    stops = np.concatenate((kicks[1:], [kicks[-1] + gap])) - KICK_HALF_WIDTH
    if edges[-1] < stops[-1] - period:
        raise NoiseError(f"the tank record ends at {edges[-1]:.4g} s, before the last kick settled")

    phases, shifts = [], []
    for k, kick in enumerate(kicks):
        before = (edges > starts[k]) & (edges < kick - KICK_HALF_WIDTH)
        after = (edges > kick + settle * period) & (edges < stops[k])
        if before.sum() < 4 or after.sum() < 4:
            raise NoiseError(f"kick {k} at {kick:.4g} s has {before.sum()} settled crossings before it "
                             f"and {after.sum()} after it, four of each are needed")
        used = before | after
        centred = count[used] - count[used].mean()
        basis = np.column_stack((np.ones(used.sum()), centred, centred ** 2, falling[used], after[used]))
        solution, *_ = np.linalg.lstsq(basis, edges[used], rcond=None)
        shifts.append(solution[4])

        last = rising[rising < kick - KICK_HALF_WIDTH]
        if last.size == 0:
            raise NoiseError(f"no rising crossing before kick {k}")
        local_period = 2 * (solution[1] - 2 * solution[2] * (count[used].mean() - count[edges < kick][-1]))
        phases.append(2 * math.pi * ((kick - last[-1]) / local_period % 1.0))
    return np.array(phases), np.array(shifts)


def isf_fit(phases, shifts, charges, period, order=ISF_ORDER):
    """Fourier coefficients of the ISF in rad/C, h(phi) = dphi/dq, and the
    step common to every kick (s), fitted together.

    shift = -(period / 2 pi) q h(phi) + common."""
    phases, shifts, charges = (np.asarray(value, dtype=float) for value in (phases, shifts, charges))
    if not phases.size == shifts.size == charges.size:
        raise NoiseError("phases, shifts and charges differ in length")
    order = min(order, (phases.size - 2) // 2)
    if order < 1 or np.ptp(np.sign(charges)) == 0:
        raise NoiseError("too few kicks, or kicks of one sign only")
    # columns in units of one kick and one period, so that lstsq sees them on one scale
    unit = np.max(np.abs(charges))
    scale = -charges / unit / (2 * math.pi)
    columns = [scale]
    for n in range(1, order + 1):
        columns += [scale * np.cos(n * phases), scale * np.sin(n * phases)]
    columns.append(np.ones_like(phases))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), shifts / period, rcond=None)
    residual = (shifts / period - np.column_stack(columns) @ solution) * period
    solution = solution * period
    solution[:-1] /= unit * period
    coefficients = (solution[0], solution[1:-1:2], solution[2:-1:2])
    return coefficients, float(solution[-1]), float(np.sqrt(np.mean(residual ** 2)))


def fourier_value(coefficients, phases):
    c0, a, b = coefficients
    phases = np.asarray(phases, dtype=float)
    total = np.full(phases.shape, c0, dtype=float)
    for n, (an, bn) in enumerate(zip(a, b), 1):
        total += an * np.cos(n * phases) + bn * np.sin(n * phases)
    return total


def isf_moments(coefficients):
    """(rms, dc) of a Fourier series."""
    c0, a, b = coefficients
    return math.sqrt(c0 ** 2 + float(np.sum(np.square(a) + np.square(b))) / 2), float(c0)


# ------------------------------------------------------------------------------
# Spectra and jitter
# ------------------------------------------------------------------------------

def integrate(frequencies, density, low=OFFSET_LOW, high=OFFSET_HIGH):
    """Integral of a one-sided density from low to high, on log axes between points."""
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    if frequencies.size < 2 or frequencies.shape != density.shape:
        raise NoiseError("a spectrum needs two or more points, with one density for each frequency")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] > low or frequencies[-1] < high:
        raise NoiseError(f"the spectrum spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz in increasing order")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("the spectrum has a negative or non-finite density")

    # power law between points, integrated exactly
    grid = np.concatenate(([low], frequencies[(frequencies > low) & (frequencies < high)], [high]))
    values = np.maximum(log_interp(grid, frequencies, density), 1e-300)
    ratio = grid[1:] / grid[:-1]
    slope = np.log(values[1:] / values[:-1]) / np.log(ratio)
    near = np.abs(slope + 1) < 1e-9
    exponent = np.where(near, 0.0, slope + 1)
    pieces = np.where(near, values[:-1] * grid[:-1] * np.log(ratio),
                      values[:-1] * grid[:-1] * (ratio ** exponent - 1) / np.where(near, 1.0, exponent))
    return float(np.sum(pieces))


def gated(frequencies, density, duty, fref, offsets):
    """Density at each offset of a noise current that flows for the duty
    of every reference cycle, from its own one-sided density.

    The gate's harmonic k carries d^2 sinc^2(k d) of the power, and the
    harmonics sum to d. The current's noise at the offset itself enters with
    d^2, and its sidebands at every harmonic with that harmonic's weight.
    Harmonics beyond the sweep take the density at its top."""
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    duty, fref = float(duty), float(fref)
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty!r} is not within 0 to 1")
    if not math.isfinite(fref) or fref <= 0:
        raise NoiseError(f"reference frequency {fref!r} is not positive")
    if frequencies.size < 2 or frequencies.shape != density.shape:
        raise NoiseError("a spectrum needs two or more points, with one density for each frequency")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise NoiseError("the spectrum's frequencies are not positive and increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("the spectrum has a negative or non-finite density")
    if offsets.size == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise NoiseError("the offsets are not positive")
    if offsets.min() < frequencies[0] or offsets.max() >= fref / 2:
        raise NoiseError(f"offsets of {offsets.min():.3g} to {offsets.max():.3g} Hz are not within the sweep "
                         f"and under half of {fref:.3g} Hz")
    harmonics = int((frequencies[-1] - offsets.max()) // fref)
    if harmonics < 1:
        raise NoiseError(f"the spectrum ends at {frequencies[-1]:.3g} Hz, short of the first harmonic's sidebands")

    orders = np.arange(1, harmonics + 1)
    weights = duty ** 2 * np.sinc(orders * duty) ** 2
    beyond = max(duty - duty ** 2 - 2 * float(np.sum(weights)), 0.0)
    sidebands = (log_interp(orders * fref - offsets[:, None], frequencies, density)
                 + log_interp(orders * fref + offsets[:, None], frequencies, density))
    return (duty ** 2 * log_interp(offsets, frequencies, density) + sidebands @ weights
            + beyond * density[-1])


def jitter_from_dbc(offsets, dbc, carrier):
    """rms jitter (s) of a single-sideband phase noise L(f) in dBc/Hz."""
    phase = integrate(offsets, 2 * 10 ** (np.asarray(dbc, dtype=float) / 10))
    return math.sqrt(phase) / (2 * math.pi * carrier)


def dbc(timing, carrier):
    """L(f) in dBc/Hz of a one-sided timing-jitter density (s^2/Hz)."""
    return 10 * np.log10(np.maximum((2 * math.pi * carrier) ** 2 * np.asarray(timing) / 2, 1e-300))


def dominant(sources):
    """Name and share of the largest source, by rms."""
    if not sources:
        raise NoiseError("no sources")
    values = {name: float(value) for name, value in sources.items()}
    if any(not math.isfinite(value) or value < 0 for value in values.values()):
        raise NoiseError(f"a source is negative or not finite: {values}")
    name = max(values, key=values.get)
    return name, values[name]


def worst_by_source(results):
    """Largest share of each source over the lock points, as (value, carrier)."""
    if not results:
        raise NoiseError("no estimates")
    worst = {}
    for result in results:
        for name, value in result["sources"].items():
            value = float(value)
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"source {name} is {value!r} at {result['carrier']:.4g} Hz")
            if name not in worst or value > worst[name][0]:
                worst[name] = (value, float(result["carrier"]))
    return worst


def oscillator_spectrum(offsets, isf, white, baseband, frequencies):
    """One-sided phase density (rad^2/Hz) of the free-running oscillator.

    isf holds h (rad/C) at each frozen point, white the current density
    (A^2/Hz) at the carrier and baseband the density at each of frequencies,
    both (points,) and (points, frequencies) for one device. Noise near the
    carrier and its harmonics enters as the mean of h^2 S. Baseband noise is
    taken as one source modulated through the cycle, so it enters through the
    mean of h sqrt(S), squared."""
    isf = np.asarray(isf, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    carrier = float(np.mean(isf ** 2 * np.asarray(white, dtype=float)))
    weighted = np.mean(isf[:, None] * np.sqrt(np.asarray(baseband, dtype=float)), axis=0) ** 2
    return (carrier + log_interp(offsets, frequencies, weighted)) / (2 * math.pi * offsets) ** 2


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

LOOP_KEYS = ("n", "fref", "target", "kvco", "icp", "r1", "c1", "c2", "delay")


def loop_values(params):
    missing = [key for key in LOOP_KEYS if key not in params]
    if missing:
        raise NoiseError(f"lock point lacks {', '.join(missing)}")
    values = {key: float(params[key]) for key in LOOP_KEYS}
    if any(values[key] <= 0 for key in LOOP_KEYS if key != "delay") or values["delay"] < 0:
        raise NoiseError(f"lock point has a value out of range: {values}")
    return values


def open_loop_gain(params, offsets):
    """Loop gain at each offset, from the open loop, C2 and delay of the
    phase margin: the measured delay plus the sampling delay."""
    loop = loop_values(params)
    delay = loop["delay"] + linear.sampling_delay(loop["fref"])
    terms = [loop[key] for key in ("icp", "kvco", "n", "r1", "c1", "c2")]
    return np.array([linear.open_loop(frequency, *terms, delay) for frequency in np.asarray(offsets, dtype=float)])


def transfers(params, offsets):
    """Squared magnitudes at each offset of the closed loop's transfers to the
    output phase: from the oscillator's own phase, from a timing error at
    the PFD input (s to s at the output) and from a current at vctrl (A to s)."""
    loop = loop_values(params)
    offsets = np.asarray(offsets, dtype=float)
    gain = open_loop_gain(params, offsets)
    impedance = np.array([linear.filter_impedance(frequency, loop["r1"], loop["c1"], loop["c2"]) for frequency in offsets])
    forward = impedance * loop["kvco"] / (1j * offsets)
    return {
        "oscillator": np.abs(1 / (1 + gain)) ** 2,
        "timing": np.abs(gain / (1 + gain)) ** 2,
        "current": np.abs(forward / (1 + gain) / (2 * math.pi * loop["target"])) ** 2,
    }


# ------------------------------------------------------------------------------
# Frozen bias points
# ------------------------------------------------------------------------------

# Device-internal and thermal nodes of resistors follow their terminals at DC.
FREE_SUFFIXES = (".dt", ".1", ".s1")

# The coil's inner nodes sit on ideal inductors, which a hold would short to
# another held node at DC, so they are left free.
FREE_PREFIXES = ("xcoil.",)


def driven_nodes(body):
    """Nodes tied to an ideal voltage source in the deck, which must not be held again."""
    nodes = {"0", "vss"}
    for line in body.lower().splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].startswith(("v", "b")):
            nodes.update(fields[1:3])
    return nodes


def hold_list(names, body):
    """Node voltages of the transient that the frozen decks hold, as node names."""
    driven = driven_nodes(body)
    holds = []
    for name in names:
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if node in driven or node.endswith(FREE_SUFFIXES) or node.startswith(FREE_PREFIXES):
            continue
        holds.append(node)
    return holds


def frozen_deck(body, holds, shorted, senses, env):
    """The transient's deck with every held node tied through an inductor to a
    source at its instantaneous value (set later by alter).

    An inductor of 1 kH passes DC only, so the operating point is the
    transient's state at that instant while the noise sees the circuit as it
    is. Nodes in shorted are held through 1 pH, which grounds them for noise
    as well, and senses maps an output node to the shorted nodes whose
    currents it reads (node, sign)."""
    lines, dropped = [], False
    for line in body.splitlines():
        if line.startswith("+") and dropped:
            continue
        dropped = line.startswith(("ikick", "iisf", ".ic ", ".nodeset", ".options", ".save"))
        if dropped:
            continue
        # the 3.3 V supply ramps in the transient and must be at its value here
        if line.startswith("vdd33 "):
            line = f"vdd33 vdd33 0 {env['VDD33']}"
        lines.append(line)
    if lines and lines[0].startswith("*"):
        lines[0] = "* frozen bias points of:" + lines[0][1:]
    text = "\n".join(lines) + "\n"

    # holds
    text += "\n".join(f"vhold{k} hold{k} 0 dc 0\nlhold{k} hold{k} {node} "
                      f"{HOLD_SHORT if node in shorted else HOLD_OPEN:g}" for k, node in enumerate(holds)) + "\n"

    # current senses, noiseless
    for output, parts in senses.items():
        previous = "0"
        for k, (node, sign) in enumerate(parts):
            following = output if k == len(parts) - 1 else f"{output}_{k}"
            text += f"h{output}_{k} {following} {previous} vhold{holds.index(node)} {sign:g}\n"
            previous = following

    # .noise refers its output to an input source with an AC value
    text += "vnoise_input noise_input 0 dc 0 ac 1\n"
    return text + ".options sparse\n"


def frozen_control(holds, points, name):
    """.control lines: at each point, alter the holds, run .noise and write
    the spectrum. points is a list of (values, output, sweep)."""
    text = ".control\nset num_threads=1\nset filetype=binary\n"
    for index, (values, output, sweep) in enumerate(points):
        text += "".join(f"alter vhold{k} = {values[node]:.7g}\n" for k, node in enumerate(holds))
        points_per_decade, low, high = sweep
        text += (f"noise {output} vnoise_input dec {points_per_decade} {low:.6g} {high:.6g} 1\n"
                 f"setplot previous\nwrite {name}{index}.raw\ndestroy all\n")
    return text + ".endc\n.end\n"


def device_densities(path, output="onoise_"):
    """Squared noise density (unit^2/Hz) of every device at each frequency of
    a written .noise plot, and the frequencies. Sub-sources of a device are
    folded into its total."""
    plotname, vectors = read_raw(path)
    if "Noise Spectral Density" not in plotname:
        raise NoiseError(f"{path}: plot {plotname!r} is not a noise spectrum")
    if "frequency" not in vectors or f"{output}spectrum" not in vectors:
        raise NoiseError(f"{path}: no frequency or {output}spectrum vector")
    names = sorted(name for name in vectors if name.startswith(output) and name != f"{output}spectrum")
    devices, last = {}, None
    for name in names:
        # sorted, so a device's sub-sources follow it
        if last is not None and name.startswith(last) and name[len(last)] in "_ ":
            continue
        devices[name] = np.square(vectors[name])
        last = name
    total = np.square(vectors[f"{output}spectrum"])
    folded = sum(devices.values()) if devices else np.zeros_like(total)
    if not np.allclose(folded, total, rtol=1e-3, atol=1e-40):
        raise NoiseError(f"{path}: device contributions add to {folded} against a total of {total}")
    return vectors["frequency"], {name[len(output):]: value for name, value in devices.items()}


def values_at(time, vectors, holds, instant):
    return {node: float(np.interp(instant, time, vectors[f"v({node})"])) for node in holds}


def block_of(device):
    """Top-level instance of a noise device name such as q.xvco.xcore_p.qnpn13g2."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else device


def group_densities(devices, groups):
    """Device densities grouped by source. groups maps an instance prefix to a
    source, and devices of other instances are bench parts, left out."""
    sums = {}
    for device, density in devices.items():
        block = block_of(device)
        source = next((name for prefix, name in groups.items() if block.startswith(prefix)), None)
        if source is not None:
            sums.setdefault(source, {})[device] = density
    return sums


def crossing(time, signal, level, edge, after, before=None):
    """Time and slope (unit/s) of the first crossing of level after a time."""
    times = measure.crossings(time, signal, level, edge)
    times = times[(times > after) & (times < (before if before is not None else time[-1]))]
    if times.size == 0:
        raise NoiseError(f"no {edge} crossing of {level:g} after {after:.4g} s")
    instant = float(times[0])
    index = int(np.searchsorted(time, instant))
    index = min(max(index, 1), time.size - 1)
    slope = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
    if slope == 0:
        raise NoiseError(f"flat crossing at {instant:.4g} s")
    return instant, abs(float(slope))


def edge_jitter(frequencies, densities, slope, floor):
    """Variance (s^2) of one edge from the output noise of its own devices.

    Only noise above floor, the rate of the stage's own edges, is taken. A
    frozen latch or mirror has a DC gain that does not hold over one of its
    cycles, so slower noise read there would be an artefact."""
    if not densities:
        raise NoiseError("no device of the stage is in the noise output")
    if floor <= frequencies[0] or floor >= frequencies[-1]:
        raise NoiseError(f"edge noise floor {floor:.3g} Hz is outside the sweep")
    return integrate(frequencies, sum(densities.values()), floor, frequencies[-1]) / slope ** 2


# ------------------------------------------------------------------------------
# Oscillator and dividers
# ------------------------------------------------------------------------------

CHAIN = "* rest of the divider chain, as in the loop up to the CMOS divider\n" + blocks.CHAIN_STAGES

# loads in the tuning deck that stand in for the stages above
STAND_INS = ("xload_div3 ", "xload_div4 ", "xload_cvt ")

OSCILLATOR_GROUPS = {"xvco": "oscillator", "xcoil": "oscillator", "xbuf": "oscillator", "xdiv1": "oscillator",
                     "xw_": "oscillator", "xbias": "bias", "xls_": "bias", "xdiv2": "dividers",
                     "xdiv3": "dividers", "xdiv4": "dividers", "xcvt": "dividers"}

# Each stage's output, its crossing level (a fraction of vdd12, or 0 for a
# differential output), its ratio to the carrier and the instance whose own
# noise times that edge.
STAGES = (("div1", "div1_p", "div1_n", None, 2, "xdiv1"), ("div2", "div2_p", "div2_n", None, 4, "xdiv2"),
          ("div3", "div3_p", "div3_n", None, 8, "xdiv3"), ("div4", "div4_p", "div4_n", None, 16, "xdiv4"),
          ("cvt", "cmos1", None, 0.5, 16, "xcvt"))


def oscillator_body(env, params):
    """The loop bench's tuning deck at the lock point with the divider chain up to the converter, up to .control."""
    text = loop_decks.tuning_deck(env, int(params["band"]), float(params["vlock"]))
    if text.count(".control") != 1 or "\nikick " not in text:
        raise NoiseError("the loop bench's tuning deck no longer has one .control block and the start kick")
    body = text.split(".control")[0]
    lines = body.splitlines()
    kept = [line for line in lines if not line.startswith(STAND_INS) and not line.startswith(".save")]
    if len(lines) - len(kept) != len(STAND_INS) + 1:
        raise NoiseError("the tuning deck's stand-in loads or .save line are not as expected")
    return "\n".join(kept) + "\n" + CHAIN


def oscillator(env, folder, params):
    """Free-running phase density of the oscillator by source, the dividers'
    timing variance per feedback edge, and figures of the cycle."""
    folder = Path(folder)
    body = oscillator_body(env, params)
    period = 1 / float(params["target"])
    kicks, charges = kick_schedule(period)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    step = period / STEPS_PER_CYCLE
    deck = (body + kick_source("tank_p", kicks, charges) + ".control\nset num_threads=1\nset filetype=binary\n"
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrite isf.raw\n.endc\n.end\n")
    _, cpu_isf = ngspice(folder, "isf", deck, spice.run_or_ramp)
    _, vectors = read_raw(folder / "isf.raw")
    time = vectors["time"]
    vdiff = vectors["v(tank_p)"] - vectors["v(tank_n)"]

    # impulse sensitivity
    rising = measure.crossings(time, vdiff, 0.0, "rise")
    running = np.median(np.diff(rising[rising > ISF_START]))
    phases, shifts = phase_steps(time, vdiff, kicks, running)
    coefficients, common, residual = isf_fit(phases, shifts, charges, running)
    rms, mean = isf_moments(coefficients)

    # Frozen points: the first whole cycle two cycles after the last kick,
    # because the amplitude is still growing by about 7% before the first.
    cycle = rising[rising > kicks[-1] + 2 * running]
    if cycle.size < 2:
        raise NoiseError("no whole oscillator cycle after the last kick")
    start = cycle[0]
    instants = start + (cycle[1] - start) * np.arange(PHASE_POINTS) / PHASE_POINTS
    isf = fourier_value(coefficients, 2 * math.pi * np.arange(PHASE_POINTS) / PHASE_POINTS)
    swing = float(np.ptp(vdiff[(time >= start) & (time <= cycle[1])]))

    holds = hold_list(list(vectors), body)
    for node in ("tank_p", "tank_n"):
        if node not in holds:
            raise NoiseError(f"{node} is not among the held nodes")
    points = [(values_at(time, vectors, holds, instant), "v(tank_sense)", BASEBAND_SWEEP) for instant in instants]
    edges = {}
    for name, positive, negative, level, *_ in STAGES:
        signal = vectors[f"v({positive})"] - (vectors[f"v({negative})"] if negative else 0)
        threshold = level * float(env["VDD12"]) if level else 0.0
        instant, slope = crossing(time, signal, threshold, "rise", ISF_START, stop - 2 * step)
        output = f"v({positive},{negative})" if negative else f"v({positive})"
        edges[name] = (instant, slope)
        points.append((values_at(time, vectors, holds, instant), output, EDGE_SWEEP))

    senses = {"tank_sense": (("tank_p", 1), ("tank_n", -1))}
    text = frozen_deck(body, holds, {"tank_p", "tank_n"}, senses, env) + frozen_control(holds, points, "oscillator")
    _, cpu_frozen = ngspice(folder, "oscillator_noise", text)

    # oscillator phase noise, device by device
    offsets = log_grid(OFFSET_LOW, OFFSET_HIGH, OFFSETS_PER_DECADE)
    spectra = [device_densities(folder / f"oscillator{k}.raw") for k in range(PHASE_POINTS)]
    frequencies = spectra[0][0]
    carrier = float(params["target"])
    phase = {}
    for source, devices in group_densities(spectra[0][1], OSCILLATOR_GROUPS).items():
        total = np.zeros_like(offsets)
        for device in devices:
            stack = np.array([densities[device] for _, densities in spectra])
            white = [log_interp(carrier, frequencies, row) for row in stack]
            total += oscillator_spectrum(offsets, isf, white, stack, frequencies)
        phase[source] = total

    # divider edges, each from its own devices
    variance = {}
    for k, (name, *_, ratio, prefix) in enumerate(STAGES):
        frequencies, devices = device_densities(folder / f"oscillator{PHASE_POINTS + k}.raw")
        own = {device: value for device, value in devices.items() if block_of(device) == prefix}
        variance[name] = edge_jitter(frequencies, own, edges[name][1], carrier / ratio)

    return {"phase": phase, "offsets": offsets, "divider_variance": variance,
            "isf_rms": rms, "isf_mean": mean, "isf_residual": residual, "isf_common": common,
            "swing": swing, "frequency": 1 / running, "cpu": {"isf": cpu_isf, "oscillator_noise": cpu_frozen}}


# ------------------------------------------------------------------------------
# Pump, PFD, filter and bias
# ------------------------------------------------------------------------------

FRONT_GROUPS = {"xcp": "pump", "xpfd": "pump", "xlf": "filter", "xbias": "bias", "xls_": "bias"}
GATED = ("pump", "bias")
WINDOW_OFFSETS = (1e6, 10e6, 100e6)   # Hz, offsets at which each gated source's window is printed


def front_deck(env, params):
    """PFD, pump, filter and bias at the lock point, ref and fb in phase."""
    fref, vdd12, vdd = float(params["fref"]), float(env["VDD12"]), float(env["VDD"])
    trim = int(params["trim"])
    first = 1e-9
    stop = first + (FRONT_CYCLES + 0.9) / fref
    clock = f"pulse(0 {vdd12:g} {first:.4e} {EDGE:.4e} {EDGE:.4e} {1 / fref / 2 - EDGE:.4e} {1 / fref:.4e})"
    bits = [(trim >> k) & 1 for k in range(4)]
    levels = " ".join(f"v(xls_t{k}.hi)={vdd * bit:g} v(xls_t{k}.hi_b)={vdd * (1 - bit):g}" for k, bit in enumerate(bits))
    vlock = float(params["vlock"])
    return f"""* pump and PFD at the lock point, vctrl {vlock:.4f} V, trim {trim}, corner {env['CORNER']}
.include {env['HEADER']}
.include {env['NETLIST']}
vdd25 vdd25 0 {vdd:g}
vdd12 vdd12 0 {vdd12:g}
vss vss 0 0
vref_source ref_source 0 {clock}
vfb_source fb_source 0 {clock}
xr_ref ref_source ref vss rppd w=2u l=1.4u
xr_fb fb_source fb vss rppd w=2u l=1.4u
xw_ref ref vss cparasitic c=5f
xw_fb fb vss cparasitic c=5f
vlogic_low logic_low 0 0
vlogic_high logic_high 0 {vdd12:g}
""" + "".join(f"xls_t{k} logic_{'high' if bit else 'low'} trim{k} vdd12 vdd25 vss level_shift\n" for k, bit in enumerate(bits)) + f"""xls_hold logic_low hold vdd12 vdd25 vss level_shift
xls_en logic_high en vdd12 vdd25 vss level_shift
xbias en ib_vco ib_buf ib_cp ib_div1 ib_div2 ib_div3 ib_div4 ib_cvt vmid vdd25 vss bias
xload_vco ib_vco ib_vco vss vss npn13G2 Nx=1 selft=0
xload_buf ib_buf ib_buf vss vss npn13G2 Nx=1 selft=0
xload_div1 ib_div1 ib_div1 vss vss npn13G2 Nx=1 selft=0
xload_div2 ib_div2 ib_div2 vss vss npn13G2 Nx=1 selft=0
xload_div3 ib_div3 ib_div3 vss vss npn13G2 Nx=1 selft=0
xload_div4 ib_div4 ib_div4 vss vss npn13G2 Nx=1 selft=0
xload_cvt ib_cvt ib_cvt vss vss sg13_lv_nmos w=10u l=0.5u
xpfd ref fb up up_b dn dn_b vdd12 vss pfd
xcp up up_b dn dn_b vctrl trim0 trim1 trim2 trim3 hold vmid ib_cp vdd25 vss charge_pump
xlf vctrl vss loop_filter
xload_varactor vss vctrl vss vss sg13_hv_nmos w=10u l=2u
xw_vctrl vctrl vss cparasitic c=8f
.ic v(vctrl)={vlock:.5f} v(xlf.zero)={vlock:.5f}
.ic v(xpfd.mu_b)=0 v(xpfd.mu)={vdd12:g} v(xpfd.qu_b)={vdd12:g} v(xpfd.qu)=0
.ic v(xpfd.md_b)=0 v(xpfd.md)={vdd12:g} v(xpfd.qd_b)={vdd12:g} v(xpfd.qd)=0
.ic v(xpfd.ua)=0 v(xpfd.ut)={vdd12:g} v(xpfd.da)=0 v(xpfd.dt)={vdd12:g}
.ic {" ".join(loop_decks.pump_idle(vdd))}
.ic {levels}
.ic v(xls_hold.hi)=0 v(xls_hold.hi_b)={vdd:g} v(xls_en.hi)={vdd:g} v(xls_en.hi_b)=0
.options method=trap klu
""", stop


def front(env, folder, params):
    """Current density into vctrl by source while the pump is on, the duty
    for which the out switches conduct, and the PFD's timing variance per
    reference cycle."""
    folder = Path(folder)
    body, stop = front_deck(env, params)
    fref = float(params["fref"])
    _, cpu_tran = ngspice(folder, "front", body + ".control\nset num_threads=1\nset filetype=binary\n"
                          f"tran {FRONT_STEP:.4e} {stop:.4e} 0 {FRONT_STEP:.4e}\nwrite front.raw\n.endc\n.end\n")
    _, vectors = read_raw(folder / "front.raw")
    time = vectors["time"]

    # switch gates around the last reference edge
    edge = 1e-9 + FRONT_CYCLES / fref
    window = (edge - 0.1 / fref, edge + 0.75 / fref)
    gates = blocks.pump_switches(env)
    up, down = blocks.switch_drives(vectors, gates)
    up_on, up_slope_on = crossing(time, up, 0.0, "rise", *window)
    up_off, up_slope_off = crossing(time, up, 0.0, "fall", up_on, window[1])
    down_on, down_slope_on = crossing(time, down, 0.0, "rise", *window)
    down_off, down_slope_off = crossing(time, down, 0.0, "fall", down_on, window[1])
    both = (max(up_on, down_on) + min(up_off, down_off)) / 2
    if min(up_off, down_off) <= max(up_on, down_on):
        raise NoiseError("the UP and DN pulses do not overlap at the lock point")
    width = ((up_off - up_on) + (down_off - down_on)) / 2

    holds = hold_list(list(vectors), body)
    if "vctrl" not in holds:
        raise NoiseError("vctrl is not among the held nodes")
    points = [(values_at(time, vectors, holds, both), "v(vctrl_sense)", BASEBAND_SWEEP)]
    (up_out, up_dump), (down_out, down_dump) = gates
    up_drive, down_drive = f"v(xcp.{up_dump},xcp.{up_out})", f"v(xcp.{down_out},xcp.{down_dump})"
    edges = ((up_drive, up_on, up_slope_on), (up_drive, up_off, up_slope_off),
             (down_drive, down_on, down_slope_on), (down_drive, down_off, down_slope_off))
    points += [(values_at(time, vectors, holds, instant), drive, EDGE_SWEEP) for drive, instant, _ in edges]
    text = frozen_deck(body, holds, {"vctrl"}, {"vctrl_sense": (("vctrl", 1),)}, env)
    _, cpu_frozen = ngspice(folder, "front_noise", text + frozen_control(holds, points, "front"))

    # vctrl current, each source's sum over its devices
    frequencies, devices = device_densities(folder / "front0.raw")
    duty = width * fref
    current = {source: (frequencies, sum(parts.values()))
               for source, parts in group_densities(devices, FRONT_GROUPS).items()}

    # PFD and driver edges; each edge taken alone, so a common reset path counts twice
    variance = 0.0
    for k, (_, _, slope) in enumerate(edges, 1):
        frequencies_edge, devices = device_densities(folder / f"front{k}.raw")
        own = {device: value for device, value in devices.items() if block_of(device) in ("xpfd", "xcp")}
        variance += edge_jitter(frequencies_edge, own, slope, fref)
    return {"current": current, "duty": duty, "pfd_variance": variance, "width": width,
            "cpu": {"front": cpu_tran, "front_noise": cpu_frozen}}


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def simulate(env, folder, params):
    """The oscillator's and the front end's runs at one lock point.

    They need only its target, band, lock voltage and trim, so they can run
    before the pump and filter are measured."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for key in ("target", "fref", "band", "vlock", "trim"):
        if key not in params:
            raise NoiseError(f"lock point lacks {key}")
    return spice.side_by_side([partial(oscillator, env, folder, params), partial(front, env, folder, params)])


def estimate(env, folder, params, runs=None):
    """Random-jitter estimate at one lock point, 10 kHz to 100 MHz, reference
    left out, from the runs of simulate() where they were made beforehand."""
    loop_values(params)
    tank, pump = runs if runs is not None else simulate(env, folder, params)
    carrier, fref = float(params["target"]), float(params["fref"])
    offsets = tank["offsets"]
    shape = transfers(params, offsets)

    timing = {name: np.zeros_like(offsets) for name in SOURCES}
    for source, phase in tank["phase"].items():
        timing[source] += shape["oscillator"] * phase / (2 * math.pi * carrier) ** 2

    # Pump and bias noise reaches vctrl only while the out switches conduct,
    # so each is gated by its own spectrum. The filter's reaches it always.
    windows = {}
    for source, (frequencies, density) in pump["current"].items():
        if source in GATED:
            current = gated(frequencies, density, pump["duty"], fref, offsets)
            windows[source] = current / log_interp(offsets, frequencies, density)
        else:
            current = log_interp(offsets, frequencies, density)
        timing[source] += shape["current"] * current
    divider_variance = sum(tank["divider_variance"].values())
    timing["dividers"] += shape["timing"] * 2 * divider_variance / fref
    timing["pump"] += shape["timing"] * 2 * pump["pfd_variance"] / fref

    sources = {name: math.sqrt(integrate(offsets, density)) * 1e12 for name, density in timing.items()}
    total = math.sqrt(integrate(offsets, sum(timing.values()))) * 1e12
    spectra = {name: dbc(density, carrier) for name, density in timing.items()}
    spectra["total"] = dbc(sum(timing.values()), carrier)
    return {
        "label": LABEL,
        "jitter_ps": total,
        "sources": sources,
        "offsets": offsets,
        "spectra": spectra,
        "band": (OFFSET_LOW, OFFSET_HIGH),
        "reference": "left out",
        "carrier": carrier,
        "swing": tank["swing"],
        "oscillator_frequency": tank["frequency"],
        "isf_rms": tank["isf_rms"],
        "isf_mean": tank["isf_mean"],
        "isf_residual": tank["isf_residual"],
        "divider_jitter_fs": {name: math.sqrt(value) * 1e15 for name, value in tank["divider_variance"].items()},
        "pfd_jitter_fs": math.sqrt(pump["pfd_variance"]) * 1e15,
        "pump_width": pump["width"],
        "duty": pump["duty"],
        "windows": windows,
        "loop": {"c2": float(params["c2"]), "delay": float(params["delay"]),
                 "sampling": linear.sampling_delay(fref)},
        "cpu": tank["cpu"] | pump["cpu"],
    }


def report(result):
    """Printed lines of an estimate, each saying what it is."""
    low, high = result["band"]
    lines = [f"random-jitter estimate from .noise and the oscillator's impulse sensitivity, "
             f"{low / 1e3:g} kHz to {high / 1e6:g} MHz, reference left out"]
    for name, value in result["sources"].items():
        lines.append(f"jitter_{name}_ps = {value:.4f}  (estimate)")
    name, value = dominant(result["sources"])
    lines.append(f"largest source {name}, {value:.4f} ps (estimate)")
    lines.append(f"tank swing {result['swing']:.3f} V differential, oscillator at {result['oscillator_frequency'] / 1e9:.4f} GHz, "
                 f"ISF rms {result['isf_rms']:.4g} rad/C, mean {result['isf_mean']:.4g} rad/C, "
                 f"fit residual {result['isf_residual'] * 1e15:.2f} fs")
    edges = ", ".join(f"{name} {value:.0f} fs" for name, value in result["divider_jitter_fs"].items())
    lines.append(f"pump out switches on {result['pump_width'] * 1e12:.0f} ps a reference cycle, "
                 f"PFD and driver edges {result['pfd_jitter_fs']:.0f} fs a cycle, divider edges {edges} (estimate)")
    duty = result["duty"]
    for name, window in result["windows"].items():
        values = ", ".join(f"{value:.4f} at {offset / 1e6:g} MHz" for offset, value in
                           zip(WINDOW_OFFSETS, np.interp(np.log(WINDOW_OFFSETS), np.log(result["offsets"]), window)))
        lines.append(f"{name} current noise gated by duty {duty:.4f} (d squared {duty ** 2:.4f}): window {values}")
    loop = result["loop"]
    lines.append(f"noise transfers from the loop of the phase margin: c2 {loop['c2'] * 1e15:.0f} fF, "
                 f"delay {loop['delay'] * 1e12:.0f} ps plus sampling {loop['sampling'] * 1e12:.0f} ps")
    parts = ", ".join(f"{name} {seconds:.1f} s" for name, seconds in result["cpu"].items())
    lines.append(f"noise runs took {sum(result['cpu'].values()):.1f} s of CPU ({parts})")
    lines.append(f"jitter_estimate_ps = {result['jitter_ps']:.4f}  (estimate)")
    return lines


def plot(result, path):
    """Phase noise at the output by source, in dBc/Hz, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=80)
    for name, values in result["spectra"].items():
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        value = result["jitter_ps"] if name == "total" else result["sources"][name]
        label = f"{name} ({value:.3f} ps)"
        axes.semilogx(result["offsets"], values, label=label, **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate at {result['carrier'] / 1e9:g} GHz, reference left out", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={
        "Title": "Phase noise estimate by source",
        "Description": "Generated by make phase-noise-plot (model/noise.py). An estimate from .noise and "
                       "the oscillator's impulse sensitivity, not a measurement; the reference is left out."})
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Stand-alone run
# ------------------------------------------------------------------------------

TARGET = 16e9


def lock_point(env, folder):
    return blocks.measure_targets(env, folder, [TARGET])[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--plot", type=Path, help="write the phase noise by source to this PNG")
    args = parser.parse_args()
    env = loop_decks.environment()
    folder = Path(env["DIR"])
    try:
        params = lock_point(env, folder)
        print(f"lock point measured by model/blocks.py: band {params['band']}, vlock {params['vlock']:.4f} V, "
              f"kvco {params['kvco'] / 1e6:.1f} MHz/V, icp {params['icp'] * 1e6:.0f} uA, "
              f"c2 {params['c2'] * 1e12:.3f} pF, delay {params['delay'] * 1e9:.3f} ns")
        result = estimate(env, folder, params)
    except NoiseError as error:
        sys.exit(f"noise: {error}")
    print("\n".join(report(result)))
    if args.plot:
        args.plot.parent.mkdir(parents=True, exist_ok=True)
        plot(result, args.plot)


if __name__ == "__main__":
    main()
