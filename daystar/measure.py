# ------------------------------------------------------------------------------
# measure.py    waveform measurements for benches and scripts
# ------------------------------------------------------------------------------

import math
from collections.abc import Mapping
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform is missing, empty, truncated, garbled or cannot give the figure."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise WaveformError(f"{name} is not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise WaveformError(f"{name} holds NaN or infinite values")
    return array


def _trace(time, *signals):
    time = _vector(time, "time")
    if time.size < 2:
        raise WaveformError(f"time has {time.size} points, need two or more")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError("time does not increase")

    checked = []
    for index, signal in enumerate(signals):
        signal = _vector(signal, f"signal {index}")
        if signal.size != time.size:
            raise WaveformError(f"signal {index} has {signal.size} points, time has {time.size}")
        checked.append(signal)
    return time, checked


def _edges(edges, name):
    edges = _vector(edges, name)
    if np.any(np.diff(edges) < 0):
        raise WaveformError(f"{name} are not in time order")
    return edges


def _window(time, start, stop):
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s is not inside the "
                            f"record, which runs {time[0]:.6g} to {time[-1]:.6g} s")
    return start, stop


def _clip(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_signal = np.concatenate((ends[:1], signal[inside], ends[1:]))
    return clipped_time, clipped_signal


def _integral_to(time, signal, points):
    # Exact for the piecewise-linear waveform, so uneven time steps need no resampling.
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    segment = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    value = np.interp(points, time, signal)
    return running[segment] + (points - time[segment]) * (signal[segment] + value) / 2


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed "time" and by vector name. With names,
    only those vectors are returned (matched without regard to case) and each
    must be present.
    """
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path}: not a text file") from error
    if not text.strip():
        raise WaveformError(f"{path}: empty")

    # A row cut short can still parse with a shortened last number, so an
    # unfinished last line is refused outright.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: truncated, the last line is unfinished")

    # Header
    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
                if line.strip()]
    header_line, header = numbered[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}: no header of vector names (write with wr_vecnames)")
    if header[0].lower() != "time":
        raise WaveformError(f"{path}: first column is {header[0]}, not time")
    folded = [name.lower() for name in header]
    if len(set(folded)) != len(folded):
        raise WaveformError(f"{path}: repeated column names (write with wr_singlescale)")

    # Rows
    body = numbered[1:]
    if len(body) < 2:
        raise WaveformError(f"{path}: {len(body)} data rows, need two or more")
    for number, fields in body:
        if len(fields) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, "
                                f"the header names {len(header)}")
    try:
        data = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        for number, fields in body:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(f"{path}: line {number} holds the non-numeric "
                                        f"field {field!r}") from None
        raise
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise WaveformError(f"{path}: line {body[row][0]} holds NaN or infinite values")
    if np.any(np.diff(data[:, 0]) < 0):
        row = int(np.flatnonzero(np.diff(data[:, 0]) < 0)[0]) + 1
        raise WaveformError(f"{path}: time goes back at line {body[row][0]}")
    if data[-1, 0] <= data[0, 0]:
        raise WaveformError(f"{path}: time does not advance")

    # Selection
    columns = {name: np.ascontiguousarray(data[:, index]) for index, name in enumerate(header)}
    if names is None:
        result = {"time": columns[header[0]]}
        result.update((name, columns[name]) for name in header[1:])
        return result

    if isinstance(names, str):
        names = [names]
    by_folded = dict(zip(folded, header))
    result = {"time": columns[header[0]]}
    missing = [name for name in names if name.lower() not in by_folded]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} "
                            f"(found {', '.join(header[1:]) or 'none'})")
    for name in names:
        result[name] = columns[by_folded[name.lower()]]
    return result


# ------------------------------------------------------------------------------
# Edges and timing
# ------------------------------------------------------------------------------

def crossings(time, signal, level=0.0, edge="rise", hysteresis=0.0):
    """Times at which signal crosses level, linearly interpolated.

    With hysteresis h a rising edge counts only once the signal has been at or
    below level - h/2 and goes on to level + h/2, and a falling edge the other
    way round, so rising and falling edges alternate. The edge is timed at its
    last pass through level.
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    if not hysteresis >= 0:
        raise ValueError(f"hysteresis must not be negative, got {hysteresis}")
    time, (signal,) = _trace(time, signal)

    # Settled states on either side of the band
    below = signal < level
    above = signal > level
    state = np.zeros(signal.size, dtype=np.int8)
    state[below & (signal <= level - hysteresis / 2)] = -1
    state[above & (signal >= level + hysteresis / 2)] = 1
    settled = np.flatnonzero(state)
    if settled.size < 2:
        return np.empty(0)
    states = state[settled]
    change = np.flatnonzero(states[1:] != states[:-1]) + 1
    arrival = settled[change]
    rising = states[change] > 0

    # Last pass through level before each arrival
    index = np.arange(signal.size)
    last_below = np.maximum.accumulate(np.where(below, index, -1))
    last_above = np.maximum.accumulate(np.where(above, index, -1))
    first = np.where(rising, last_below[arrival - 1], last_above[arrival - 1])
    fraction = (level - signal[first]) / (signal[first + 1] - signal[first])
    times = time[first] + fraction * (time[first + 1] - time[first])

    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def periods(edges):
    """Intervals between consecutive edges."""
    edges = _vector(edges, "edges")
    if edges.size < 2:
        raise WaveformError(f"{edges.size} edges, need two or more for a period")
    intervals = np.diff(edges)
    if np.any(intervals <= 0):
        raise WaveformError("edges are not in increasing time order")
    return intervals


def frequency(time, signal, level=0.0, skip=0):
    """Mean frequency in Hz over whole cycles between rising crossings, after
    dropping the first skip of them."""
    if skip < 0 or int(skip) != skip:
        raise ValueError(f"skip must be a count of edges, got {skip}")
    edges = crossings(time, signal, level, "rise")[int(skip):]
    if edges.size < 2:
        raise WaveformError(f"{edges.size} rising crossings of {level:g} after skipping "
                            f"{skip}, need two or more")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """For every reference edge, t_fb - t_ref of the nearest feedback edge.

    Positive when feedback is late. Every reference edge needs a feedback edge
    within half the median reference period.
    """
    reference = _edges(ref_edges, "reference edges")
    feedback = _edges(fb_edges, "feedback edges")
    if reference.size < 2:
        raise WaveformError(f"{reference.size} reference edges, need two or more")
    if feedback.size == 0:
        raise WaveformError("no feedback edges")
    half_period = np.median(np.diff(reference)) / 2
    if half_period <= 0:
        raise WaveformError("reference edges do not advance")

    # Nearest neighbour on each side
    after = np.searchsorted(feedback, reference)
    late = np.full(reference.size, np.inf)
    early = np.full(reference.size, -np.inf)
    has_after = after < feedback.size
    has_before = after > 0
    late[has_after] = feedback[after[has_after]] - reference[has_after]
    early[has_before] = feedback[after[has_before] - 1] - reference[has_before]
    errors = np.where(late <= -early, late, early)

    unpaired = np.flatnonzero(np.abs(errors) >= half_period)
    if unpaired.size:
        index = int(unpaired[0])
        raise WaveformError(f"reference edge {index} at {reference[index]:.6g} s has no "
                            f"feedback edge within half a period ({half_period:.6g} s)")
    return errors


def ratio(time, signal_in, signal_out, hysteresis=0.1, level_in=0.0, level_out=0.0):
    """Rising input edges per rising output edge, counted between the first and
    last output edge. Infinite when the output is stuck while the input toggles."""
    inputs = crossings(time, signal_in, level_in, "rise", hysteresis)
    outputs = crossings(time, signal_out, level_out, "rise", hysteresis)
    if outputs.size < 2:
        if inputs.size >= 2:
            return math.inf
        raise WaveformError("neither input nor output toggles, so there is no ratio to count")
    counted = np.count_nonzero((inputs >= outputs[0]) & (inputs < outputs[-1]))
    return counted / (outputs.size - 1)


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not isinstance(values, np.ndarray):
        try:
            values = list(values)
        except TypeError as error:
            raise WaveformError("values are not a sequence") from error
    try:
        array = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise WaveformError("values are not numeric") from error
    if array.size == 0:
        raise WaveformError("no values")
    if np.any(np.isnan(array)):
        raise WaveformError("NaN among the values")
    return float(array[np.argmax(np.abs(array))])


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def supply_power(time, currents, volts, start=None, stop=None):
    """Mean power in W delivered by ideal supplies between start and stop.

    currents holds one ngspice source current per supply (or a single array),
    volts the matching supply voltages. Both may instead be dicts keyed by the
    same supply names. A supply that delivers power reads a negative current in
    ngspice, so it adds positive power here.
    """
    if isinstance(currents, Mapping) or isinstance(volts, Mapping):
        if not (isinstance(currents, Mapping) and isinstance(volts, Mapping)):
            raise ValueError("currents and volts must both be dicts or both be sequences")
        if set(currents) != set(volts):
            raise WaveformError(f"supplies {sorted(map(str, currents))} do not match "
                                f"voltages {sorted(map(str, volts))}")
        names = list(volts)
        currents = [currents[name] for name in names]
        volts = [volts[name] for name in names]

    volts = _vector(np.atleast_1d(volts), "volts")
    try:
        stack = np.asarray(currents, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError("currents are not numeric or not of one length") from error
    if stack.ndim == 1:
        stack = stack[np.newaxis, :]
    if stack.ndim != 2:
        raise WaveformError("currents must be one waveform or a list of them")
    if stack.shape[0] != volts.size:
        raise WaveformError(f"{stack.shape[0]} current waveforms for {volts.size} supply voltages")

    time, stack = _trace(time, *stack)
    start, stop = _window(time, start, stop)

    power = 0.0
    for current, voltage in zip(stack, volts):
        charge = np.diff(_integral_to(time, current, np.array([start, stop])))[0]
        power -= voltage * charge / (stop - start)
    return float(power)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def _segment_weights(theta):
    # Integrals of (1 - u) and u against exp(-j theta u) over 0..1. Short segments
    # take the series, because the closed form cancels badly there.
    c = 1j * theta
    whole = np.empty(theta.shape, dtype=complex)
    ramp = np.empty(theta.shape, dtype=complex)
    short = np.abs(theta) < 1e-2
    cs = c[short]
    whole[short] = 1 - cs / 2 + cs**2 / 6 - cs**3 / 24 + cs**4 / 120
    ramp[short] = 1 / 2 - cs / 3 + cs**2 / 8 - cs**3 / 30 + cs**4 / 144
    cl = c[~short]
    decay = np.exp(-cl)
    whole[~short] = (1 - decay) / cl
    ramp[~short] = (1 - (1 + cl) * decay) / cl**2
    return whole - ramp, ramp


def spur_dbc(time, vctrl, fref, kvco, start=None):
    """Reference sideband in dBc from the fref ripple on vctrl, as narrowband FM.

    The fref component A1 (peak volts) is taken over whole reference periods
    from start, after removing the linear trend, and the sideband is
    20 log10(kvco A1 / (2 fref)) with kvco in Hz/V.
    """
    if not fref > 0 or not math.isfinite(fref):
        raise ValueError(f"fref must be a positive frequency, got {fref}")
    if not kvco > 0 or not math.isfinite(kvco):
        raise ValueError(f"kvco must be a positive gain in Hz/V, got {kvco}")
    time, (vctrl,) = _trace(time, vctrl)
    start, _ = _window(time, start, None)

    # Whole periods
    period = 1 / fref
    count = math.floor((time[-1] - start) / period * (1 + 1e-9))
    if count < 2:
        raise WaveformError(f"{count} whole reference periods after {start:.6g} s, need two or more")
    bounds = start + period * np.arange(count + 1)
    bounds[-1] = min(bounds[-1], time[-1])
    stop = bounds[-1]

    # Trend from the period means, which a periodic ripple leaves untouched
    means = np.diff(_integral_to(time, vctrl, bounds)) / period
    centres = bounds[:-1] + period / 2 - start
    offsets = centres - centres.mean()
    slope = np.sum(offsets * (means - means.mean())) / np.sum(offsets**2)

    # Fundamental of the piecewise-linear waveform, integrated exactly
    window_time, window_vctrl = _clip(time, vctrl, start, stop)
    if np.ptp(window_vctrl) == 0:
        raise WaveformError("vctrl is flat, so it carries no ripple to measure")
    x = window_time - start
    w = window_vctrl - slope * x
    omega = 2 * math.pi * fref
    step = np.diff(x)
    lead, trail = _segment_weights(omega * step)
    phase = np.exp(-1j * omega * x[:-1])
    component = 2 / (stop - start) * np.sum(step * phase * (w[:-1] * lead + w[1:] * trail))
    amplitude = abs(component)
    if amplitude == 0:
        raise WaveformError("vctrl has no component at fref")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


# ------------------------------------------------------------------------------
# Admittance at a driven node
# ------------------------------------------------------------------------------

def _phasor(samples, values, omega, order):
    # Least squares on a polynomial and one sine, so a drift of the operating
    # point does not leak into the sine.
    span = samples[-1] - samples[0]
    x = (samples - samples[0]) / span
    columns = [x**power for power in range(order + 1)]
    columns += [np.cos(omega * samples), np.sin(omega * samples)]
    basis = np.column_stack(columns)
    fitted, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise WaveformError("the samples cannot separate the sine from the drift")
    residual = values - basis @ fitted
    return complex(fitted[-2], -fitted[-1]), float(np.sqrt(np.mean(residual**2)))


def admittance(time, voltage, current, frequency, samples, order=2):
    """Admittance (S, complex) of what a driven node presents at frequency.

    current is the current delivered into the node, voltage the node's
    voltage, and the node is driven with a sine at frequency. The current is
    integrated to charge, and charge and voltage are read at the sample
    times, which are placed where the node's own switching is idle (one a
    reference cycle), so the ripple of a switching load reads as a constant
    and drops out. Each is fitted with a polynomial and the sine, and the
    admittance is j omega Q / V. Its imaginary part over omega is the
    capacitance and its real part the conductance.
    """
    if not frequency > 0 or not math.isfinite(frequency):
        raise ValueError(f"frequency must be positive, got {frequency}")
    if order < 0 or int(order) != order:
        raise ValueError(f"order must be a count, got {order}")
    time, (voltage, current) = _trace(time, voltage, current)
    samples = _edges(samples, "sample times")
    if samples.size < 2 or samples[0] < time[0] or samples[-1] > time[-1]:
        raise WaveformError(f"{samples.size} sample times, not all inside the record of "
                            f"{time[0]:.6g} to {time[-1]:.6g} s")
    omega = 2 * math.pi * frequency
    span = samples[-1] - samples[0]
    if span * frequency < 1 - 1e-6:
        raise WaveformError(f"the samples span {span * frequency:.3f} periods of "
                            f"{frequency:.6g} Hz, one or more needed")
    if samples.size < 8 * span * frequency + order + 1:
        raise WaveformError(f"{samples.size} samples over {span * frequency:.2f} periods, "
                            "eight a period or more needed")

    charge = _integral_to(time, current, samples)
    volts = np.interp(samples, time, voltage)
    v_phasor, v_residual = _phasor(samples, volts, omega, int(order))
    q_phasor, _ = _phasor(samples, charge, omega, int(order))
    if abs(v_phasor) <= 10 * v_residual or abs(v_phasor) == 0:
        raise WaveformError(f"the node's sine ({abs(v_phasor):.3g} V) does not stand above "
                            f"what the fit leaves ({v_residual:.3g} V)")
    return 1j * omega * q_phasor / v_phasor
