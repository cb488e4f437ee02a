# ------------------------------------------------------------------------------
# test_measure.py    known-answer tests of daystar.measure
# ------------------------------------------------------------------------------

import importlib.util
import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from daystar.measure import (WaveformError, admittance, crossings, frequency, periods, phase_errors,
                             ratio, read_wrdata, spur_dbc, supply_power, worst)

CASES = Path(__file__).resolve().parent / "cases"

KVCO = 330e6
FREF = 500e6


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sine(frequency_hz, delay=0.1e-9, stop=5e-9, step=1e-12, amplitude=1.0):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * frequency_hz * (time - delay))


def expected_spur(peak, kvco=KVCO, fref=FREF):
    return 20 * math.log10(kvco * peak / (2 * fref))


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

def test_cases_match_their_generator():
    generated = load_generator().cases()
    for name, text in generated.items():
        assert (CASES / name).read_text() == text, name


def test_ngspice_file_reads_with_its_own_sign():
    waves = read_wrdata(CASES / "supply.txt")
    assert list(waves) == ["time", "i(vdd)", "i(vdd33)", "i(vret)"]
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(4e-9, rel=1e-12)
    assert waves["i(vdd)"][0] == pytest.approx(-1e-3)
    assert waves["i(vret)"][0] == pytest.approx(1e-3)


def test_names_select_vectors_regardless_of_case():
    waves = read_wrdata(CASES / "phase.txt", names=["V(FB)"])
    assert list(waves) == ["time", "V(FB)"]
    assert waves["V(FB)"].max() == pytest.approx(1.2)

    single = read_wrdata(CASES / "phase.txt", names="v(ref)")
    assert list(single) == ["time", "v(ref)"]


def test_missing_vector_raises():
    with pytest.raises(WaveformError, match="no vector v\\(vctrl\\)"):
        read_wrdata(CASES / "phase.txt", names=["v(ref)", "v(vctrl)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="cannot be read"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "truncated"),
    ("garbled.txt", "non-numeric field '1.20000000e\\+0O'"),
    ("empty.txt", "empty"),
    ("ragged.txt", "line 9 has 2 fields"),
])
def test_damaged_case_raises(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_truncated_row_parses_to_a_wrong_value():
    cut = (CASES / "truncated.txt").read_text().splitlines()[-1].split()
    whole = (CASES / "phase.txt").read_text().splitlines()[11].split()
    assert len(cut) == len(whole)
    assert float(cut[-1]) != float(whole[-1])


def damage(text, kind):
    lines = text.splitlines()
    if kind == "header only":
        lines = lines[:1]
    elif kind == "one row":
        lines = lines[:2]
    elif kind == "no header":
        lines = lines[1:]
    elif kind == "multiple scales":
        lines[0] = " time            v(ref)          time            v(fb)"
        lines[1:] = [line + line.split()[0] for line in lines[1:]]
    elif kind == "nan":
        lines[5] = lines[5].replace("1.20000000e+00", "nan", 1)
    elif kind == "time going back":
        lines[4], lines[5] = lines[5], lines[4]
    elif kind == "scale not time":
        lines[0] = lines[0].replace("time", "freq")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind, message", [
    ("header only", "0 data rows"),
    ("one row", "1 data rows"),
    ("no header", "wr_vecnames"),
    ("multiple scales", "wr_singlescale"),
    ("nan", "NaN"),
    ("time going back", "time goes back at line 6"),
    ("scale not time", "not time"),
])
def test_malformed_file_raises(tmp_path, kind, message):
    path = tmp_path / "case.txt"
    path.write_text(damage((CASES / "phase.txt").read_text(), kind))
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "case.raw"
    path.write_bytes(b"Title: x\n\xff\xfe\x00\x01\n")
    with pytest.raises(WaveformError, match="not a text file"):
        read_wrdata(path)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_sine_edges_by_direction():
    time, signal = sine(1e9)
    cycles = np.arange(5) * 1e-9
    np.testing.assert_allclose(crossings(time, signal), 0.1e-9 + cycles, rtol=0, atol=1e-16)
    np.testing.assert_allclose(crossings(time, signal, edge="fall"), 0.6e-9 + cycles,
                               rtol=0, atol=1e-16)


def test_both_edges_alternate_from_the_first_rise():
    time, signal = sine(1e9)
    both = crossings(time, signal, edge="both")
    np.testing.assert_allclose(both, 0.1e-9 + 0.5e-9 * np.arange(10), rtol=0, atol=1e-16)


def test_level_moves_the_edges():
    time, signal = sine(1e9)
    offset = math.asin(0.5) / (2 * math.pi) * 1e-9
    assert crossings(time, signal, level=0.5)[0] == pytest.approx(0.1e-9 + offset, abs=1e-15)
    assert crossings(time, signal, level=0.5, edge="fall")[0] == pytest.approx(
        0.6e-9 - offset, abs=1e-15)


def glitchy_square():
    # Edges cross zero at 1, 3, 5 and 7 ns, with a 40 mV runt above zero in the
    # low phase and a dip to -40 mV in the high phase.
    points = [(0.0, -1.0), (0.9e-9, -1.0), (1.1e-9, 1.0),
              (1.9e-9, 1.0), (2.0e-9, -0.04), (2.1e-9, 1.0),
              (2.9e-9, 1.0), (3.1e-9, -1.0),
              (3.9e-9, -1.0), (4.0e-9, 0.04), (4.1e-9, -1.0),
              (4.9e-9, -1.0), (5.1e-9, 1.0), (6.9e-9, 1.0), (7.1e-9, -1.0), (8.0e-9, -1.0)]
    corners_time, corners_value = np.array(points).T
    time = np.linspace(0.0, 8e-9, 8001)
    return time, np.interp(time, corners_time, corners_value)


def test_hysteresis_rejects_a_smaller_glitch():
    time, signal = glitchy_square()
    assert crossings(time, signal, edge="both").size == 8

    np.testing.assert_allclose(crossings(time, signal, hysteresis=0.1), [1e-9, 5e-9],
                               rtol=0, atol=1e-16)
    np.testing.assert_allclose(crossings(time, signal, edge="fall", hysteresis=0.1),
                               [3e-9, 7e-9], rtol=0, atol=1e-16)


def test_hysteresis_larger_than_the_swing_sees_nothing():
    time, signal = sine(1e9, amplitude=0.04)
    assert crossings(time, signal).size == 5
    assert crossings(time, signal, hysteresis=0.1).size == 0


def test_ringing_edge_counts_once_at_its_last_pass():
    points = [(0.0, -1.0), (1.0e-9, 0.02), (1.1e-9, -0.02), (1.2e-9, 1.0), (2.0e-9, 1.0)]
    time, signal = np.array(points).T
    edges = crossings(time, signal, hysteresis=0.1)
    assert edges.size == 1
    assert edges[0] == pytest.approx(1.1e-9 + 0.1e-9 * 0.02 / 1.02, abs=1e-18)
    assert crossings(time, signal).size == 2


def test_flat_signal_has_no_edges():
    time = np.linspace(0.0, 1e-9, 101)
    assert crossings(time, np.full(time.size, 0.3)).size == 0
    with pytest.raises(WaveformError, match="0 rising crossings"):
        frequency(time, np.full(time.size, 0.3))


@pytest.mark.parametrize("time, signal", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0], ["low", "high"]),
])
def test_bad_trace_raises(time, signal):
    with pytest.raises(WaveformError):
        crossings(time, signal)


def test_unknown_edge_name_raises():
    time, signal = sine(1e9)
    with pytest.raises(ValueError, match="rise, fall or both"):
        crossings(time, signal, edge="up")


# ------------------------------------------------------------------------------
# Periods and frequency
# ------------------------------------------------------------------------------

def test_periods_of_known_edges():
    np.testing.assert_allclose(periods([0.0, 1e-9, 3e-9, 6e-9]), [1e-9, 2e-9, 3e-9])
    with pytest.raises(WaveformError, match="increasing"):
        periods([0.0, 3e-9, 1e-9])
    with pytest.raises(WaveformError, match="1 edges"):
        periods([1e-9])


def test_frequency_of_sines():
    assert frequency(*sine(1e9)) == pytest.approx(1e9, rel=1e-9)
    assert frequency(*sine(2e9)) == pytest.approx(2e9, rel=1e-9)


def test_frequency_of_square():
    period = 4e-9
    points = []
    for cycle in range(6):
        start = cycle * period
        points += [(start + 0.5e-9, 0.0), (start + 0.53e-9, 1.2),
                   (start + 2.5e-9, 1.2), (start + 2.53e-9, 0.0)]
    time, signal = np.array([(0.0, 0.0)] + points + [(24e-9, 0.0)]).T
    assert frequency(time, signal, level=0.6) == pytest.approx(250e6, rel=1e-12)
    np.testing.assert_allclose(periods(crossings(time, signal, level=0.6, edge="fall")),
                               np.full(5, period), rtol=1e-12)


def test_skip_drops_start_up_cycles():
    slow_time, slow = sine(500e6, delay=0.0, stop=4e-9)
    fast_time, fast = sine(1e9, delay=0.0, stop=5e-9)
    time = np.concatenate((slow_time, 4e-9 + fast_time))
    signal = np.concatenate((slow, fast))
    signal[0] = -1e-3
    assert frequency(time, signal, skip=2) == pytest.approx(1e9, rel=1e-9)
    assert frequency(time, signal) < 0.95e9


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_phase_errors_of_known_offsets(edge):
    offsets = load_generator().FB_OFFSETS
    waves = read_wrdata(CASES / "phase.txt")
    reference = crossings(waves["time"], waves["v(ref)"], 0.6, edge)
    feedback = crossings(waves["time"], waves["v(fb)"], 0.6, edge)
    errors = phase_errors(reference, feedback)
    np.testing.assert_allclose(errors, offsets, rtol=0, atol=1e-16)
    assert worst(errors) == pytest.approx(25e-12, abs=1e-18)


def test_late_feedback_is_positive():
    reference = np.array([0.0, 2e-9, 4e-9])
    np.testing.assert_allclose(phase_errors(reference, reference + 10e-12), 10e-12)
    np.testing.assert_allclose(phase_errors(reference, reference - 10e-12), -10e-12)


def test_nearest_feedback_edge_from_either_side():
    reference = np.array([0.0, 2e-9, 4e-9])
    late_nearer = np.sort(np.concatenate((reference + 5e-12, reference - 30e-12)))
    early_nearer = np.sort(np.concatenate((reference + 30e-12, reference - 5e-12)))
    np.testing.assert_allclose(phase_errors(reference, late_nearer), 5e-12)
    np.testing.assert_allclose(phase_errors(reference, early_nearer), -5e-12)


def test_reference_edge_without_partner_raises():
    waves = read_wrdata(CASES / "phase.txt")
    reference = crossings(waves["time"], waves["v(ref)"], 0.6)
    feedback = np.delete(crossings(waves["time"], waves["v(fb)"], 0.6), 3)
    with pytest.raises(WaveformError, match="reference edge 3 "):
        phase_errors(reference, feedback)


def test_phase_errors_need_edges():
    with pytest.raises(WaveformError, match="1 reference edges"):
        phase_errors([1e-9], [1e-9])
    with pytest.raises(WaveformError, match="no feedback edges"):
        phase_errors([0.0, 2e-9], [])


# ------------------------------------------------------------------------------
# Division ratio
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def divider():
    return read_wrdata(CASES / "divider.txt")


def test_clean_divider_counts_two(divider):
    assert ratio(divider["time"], divider["v(clk)"], divider["v(out)"]) == 2.0


def test_glitchy_output_is_not_miscounted(divider):
    time, clock, output = divider["time"], divider["v(clk)"], divider["v(out_glitch)"]
    assert ratio(time, clock, output) == 2.0
    assert ratio(time, clock, output, hysteresis=0.0) != pytest.approx(2.0)


def test_stuck_output_is_infinite(divider):
    time, clock, output = divider["time"], divider["v(clk)"], divider["v(out_stuck)"]
    assert ratio(time, clock, output) == math.inf
    assert ratio(time, clock, output, hysteresis=0.0) == 1.0


def test_divide_by_four_and_swapped_signals():
    time, clock = sine(4e9, delay=0.02e-9, stop=8e-9)
    _, quarter = sine(1e9, delay=0.05e-9, stop=8e-9)
    assert ratio(time, clock, quarter) == 4.0
    assert ratio(time, quarter, clock) == pytest.approx(0.25, abs=0.01)


def test_levels_are_applied_per_signal():
    time, clock = sine(4e9, delay=0.02e-9, stop=8e-9)
    _, half = sine(2e9, delay=0.05e-9, stop=8e-9)
    assert ratio(time, clock + 1.2, half + 2.4, level_in=1.2, level_out=2.4) == 2.0


def test_nothing_toggling_raises():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(WaveformError, match="neither"):
        ratio(time, np.zeros(11), np.ones(11))


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def supplies():
    waves = read_wrdata(CASES / "supply.txt")
    currents = [waves["i(vdd)"], waves["i(vdd33)"], waves["i(vret)"]]
    return waves["time"], currents, [2.5, 3.3, 1.2]


def test_supply_power_with_ngspice_signs(supplies):
    time, currents, volts = supplies
    assert supply_power(time, currents, volts) == pytest.approx(6.075e-3, rel=1e-9)
    assert supply_power(time, currents, volts, start=2e-9) == pytest.approx(7.95e-3, rel=1e-9)
    assert supply_power(time, currents, volts, stop=1e-9) == pytest.approx(2.95e-3, rel=1e-9)


def test_single_supply_as_array(supplies):
    time, currents, _ = supplies
    assert supply_power(time, currents[0], 2.5) == pytest.approx(5.625e-3, rel=1e-9)
    assert supply_power(time, currents[2], 1.2) == pytest.approx(-1.2e-3, rel=1e-9)


def test_supplies_by_name(supplies):
    time, currents, volts = supplies
    names = ["i(vdd)", "i(vdd33)", "i(vret)"]
    by_name = dict(zip(names, currents))
    volts_by_name = dict(zip(reversed(names), reversed(volts)))
    assert supply_power(time, by_name, volts_by_name) == pytest.approx(6.075e-3, rel=1e-9)
    with pytest.raises(WaveformError, match="do not match"):
        supply_power(time, by_name, {"i(vdd)": 2.5, "i(vdd33)": 3.3})


def test_uneven_steps_are_weighted_by_time():
    dense = np.linspace(0.0, 1e-9, 1001)
    time = np.concatenate((dense, [1e-9 + 1e-15, 2e-9]))
    current = np.concatenate((np.full(1001, -1e-3), [-3e-3, -3e-3]))
    assert supply_power(time, current, 2.5) == pytest.approx(5e-3, rel=1e-5)


@pytest.mark.parametrize("start, stop, message", [
    (None, 5e-9, "not inside the record"),
    (3e-9, 2e-9, "not inside the record"),
    (-1e-9, None, "not inside the record"),
])
def test_window_outside_the_record_raises(supplies, start, stop, message):
    time, currents, volts = supplies
    with pytest.raises(WaveformError, match=message):
        supply_power(time, currents, volts, start=start, stop=stop)


def test_supply_count_mismatch_raises(supplies):
    time, currents, _ = supplies
    with pytest.raises(WaveformError, match="3 current waveforms for 2 supply voltages"):
        supply_power(time, currents, [2.5, 3.3])


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def ripple(peak, periods_count=20, drift=0.5e6, step=4e-12, harmonic=0.3e-3):
    time = np.arange(0.0, periods_count / FREF + step / 2, step)
    omega = 2 * math.pi * FREF
    vctrl = (1.2 + drift * time + peak * np.sin(omega * time + 0.4)
             + harmonic * np.sin(2 * omega * time + 1.0))
    return time, vctrl


def test_spur_of_known_ripple():
    assert spur_dbc(*ripple(1e-3), FREF, KVCO) == pytest.approx(expected_spur(1e-3), abs=2e-3)
    assert expected_spur(1e-3) == pytest.approx(-69.63, abs=5e-3)


def test_spur_scales_with_ripple_and_gain():
    assert spur_dbc(*ripple(2e-3), FREF, KVCO) == pytest.approx(expected_spur(2e-3), abs=2e-3)
    assert spur_dbc(*ripple(1e-3), FREF, 2 * KVCO) == pytest.approx(
        expected_spur(1e-3) + 20 * math.log10(2), abs=2e-3)


def test_spur_ignores_a_steep_trend():
    time, vctrl = ripple(1e-3, drift=10e6)
    assert spur_dbc(time, vctrl, FREF, KVCO) == pytest.approx(expected_spur(1e-3), abs=2e-3)


def test_spur_ignores_other_harmonics():
    time, vctrl = ripple(0.0, harmonic=5e-3)
    assert spur_dbc(time, vctrl, FREF, KVCO) < -150


def test_spur_from_file_after_settling():
    waves = read_wrdata(CASES / "ripple.txt")
    time, vctrl = waves["time"], waves["v(vctrl)"]
    assert spur_dbc(time, vctrl, FREF, KVCO, start=2e-9) == pytest.approx(
        expected_spur(1e-3), abs=0.02)
    assert spur_dbc(time, vctrl, FREF, KVCO) > expected_spur(1e-3) + 6


def test_spur_partial_last_period_is_dropped():
    time, vctrl = ripple(1e-3, periods_count=20)
    partial = time <= 20.4 / FREF
    longer_time, longer = ripple(1e-3, periods_count=21)
    keep = longer_time <= 20.4 / FREF
    assert np.count_nonzero(keep) > time.size
    assert spur_dbc(longer_time[keep], longer[keep], FREF, KVCO) == pytest.approx(
        spur_dbc(time[partial], vctrl[partial], FREF, KVCO), abs=1e-9)


def test_spur_needs_two_whole_periods():
    time, vctrl = ripple(1e-3, periods_count=3)
    with pytest.raises(WaveformError, match="1 whole reference periods"):
        spur_dbc(time, vctrl, FREF, KVCO, start=1.5 / FREF)
    with pytest.raises(WaveformError, match="not inside the record"):
        spur_dbc(time, vctrl, FREF, KVCO, start=4 / FREF)


def test_flat_vctrl_raises():
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(WaveformError, match="flat"):
        spur_dbc(time, np.full(time.size, 1.2), FREF, KVCO)


# ------------------------------------------------------------------------------
# Worst value
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([3.0, -5.0], -5.0),
    ([-5.0, 3.0], -5.0),
    ([5.0, -3.0], 5.0),
    ([-3.0, 5.0], 5.0),
])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert worst(values) == expected


def test_worst_over_every_order():
    for order in itertools.permutations([1e-12, -2e-12, 1.5e-12]):
        assert worst(order) == -2e-12
        assert worst(np.array(order)) == -2e-12
    assert worst(value for value in (0.5, -0.25)) == 0.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], ["bad"]])
def test_worst_refuses_nothing_or_garbage(values):
    with pytest.raises(WaveformError):
        worst(values)


# ------------------------------------------------------------------------------
# Admittance at a driven node
# ------------------------------------------------------------------------------

DRIVE = 10e6


def bump(time, centre, width):
    """Raised-cosine pulse of unit height, once a reference period."""
    phase = (time * FREF - centre + 0.5) % 1 - 0.5
    x = phase / (width * FREF)
    return np.where(np.abs(x) < 0.5, 0.5 * (1 + np.cos(2 * math.pi * x)), 0.0)


def driven_node(capacitance, conductance=0.0, ripple=True, drift=2e-3, stop=150e-9, step=2e-12):
    """A node at 1.2 V with a 10 mV sine and a drift, its current, and one sample a reference cycle.

    The ripple is a pump's UP and DN pulses of 500 uA, 20 ps apart, with no
    net charge, so a measurement that does not remove it reads it as a large
    error.
    """
    time = np.arange(0.0, stop, step)
    omega = 2 * math.pi * DRIVE
    voltage = 1.2 + 10e-3 * np.sin(omega * time) + drift * time / 100e-9
    current = capacitance * (10e-3 * omega * np.cos(omega * time) + drift / 100e-9) + conductance * (voltage - 1.2)
    if ripple:
        current = current + 500e-6 * (bump(time, 0.35, 300e-12) - bump(time, 0.36, 300e-12))
    samples = np.arange(20, 71) / FREF - 100e-12
    return time, voltage, current, samples


def read(time, voltage, current, samples, frequency=DRIVE):
    return admittance(time, voltage, current, frequency, samples)


@pytest.mark.parametrize("capacitance, conductance", [(300e-15, 0.0), (600e-15, 0.0), (300e-15, 5e-6)])
def test_admittance_reads_a_capacitor_and_a_conductance(capacitance, conductance):
    value = read(*driven_node(capacitance, conductance))
    assert value.imag / (2 * math.pi * DRIVE) * 1e15 == pytest.approx(capacitance * 1e15, rel=0.01)
    assert value.real * 1e6 == pytest.approx(conductance * 1e6, abs=0.2)


def test_admittance_of_twice_the_capacitor_is_twice():
    single = read(*driven_node(250e-15))
    double = read(*driven_node(500e-15))
    assert (double / single).real == pytest.approx(2.0, rel=0.01)


def test_ripple_does_not_reach_the_admittance():
    time, voltage, current, samples = driven_node(300e-15)
    clean = read(*driven_node(300e-15, ripple=False))
    assert abs(read(time, voltage, current, samples) - clean) < 1e-3 * abs(clean)

    # samples that walk through the cycle read the ripple as a large error
    walking = samples[0] + np.arange(samples.size) * 1.03 / FREF
    assert abs(read(time, voltage, current, walking) - clean) > 0.1 * abs(clean)


def test_current_of_the_wrong_sign_reads_a_negative_capacitor():
    time, voltage, current, samples = driven_node(300e-15)
    value = read(time, voltage, -current, samples)
    assert value.imag / (2 * math.pi * DRIVE) * 1e15 == pytest.approx(-300, rel=0.01)


def test_admittance_at_the_wrong_frequency_fails_or_misreads():
    time, voltage, current, samples = driven_node(300e-15)
    with pytest.raises(WaveformError, match="does not stand above"):
        read(time, voltage, current, samples, 2 * DRIVE)


@pytest.mark.parametrize("change, message", [
    (lambda t, v, i, s: (t, v, i, s[:30]), "0.580 periods"),
    (lambda t, v, i, s: (t, v, i, s[::10]), "eight a period"),
    (lambda t, v, i, s: (t, v, i, s + 20e-9), "not all inside"),
    (lambda t, v, i, s: (t, v, i, s[::-1]), "not in time order"),
    (lambda t, v, i, s: (t, np.where(t > 60e-9, np.nan, v), i, s), "NaN"),
    (lambda t, v, i, s: (t, v, i[:-5], s), "points, time has"),
    (lambda t, v, i, s: (t, np.full(t.size, 1.2), i, s), "does not stand above"),
])
def test_admittance_refuses_damaged_input(change, message):
    with pytest.raises(WaveformError, match=message):
        read(*change(*driven_node(300e-15)))
