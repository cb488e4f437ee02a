# ------------------------------------------------------------------------------
# test_behavioural.py    known-answer tests of the behavioural loop's measures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from daystar.measure import WaveformError
from model import behavioural
from model.behavioural import NoLock, edge_errors, lock_time, read_vcd, rising, slowest

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 2e-9


def load_generator():
    spec = importlib.util.spec_from_file_location("make_lock_cases", CASES / "make_lock_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock(count, first=1e-9, period=PERIOD):
    return first + period * np.arange(count)


# ------------------------------------------------------------------------------
# Event records
# ------------------------------------------------------------------------------

def test_cases_match_their_generator():
    for name, text in load_generator().cases().items():
        assert (CASES / name).read_text() == text, name


def test_record_reads_edges_in_seconds():
    generator = load_generator()
    signals, end = read_vcd(CASES / "lock.vcd")
    assert sorted(signals) == ["fb", "locked", "ref"]
    assert end == pytest.approx(generator.STOP * 1e-15)
    reference = rising(signals, "ref")
    assert reference[0] == pytest.approx(1e-9)
    assert np.diff(reference[:generator.REF_EDGES]) == pytest.approx(np.full(generator.REF_EDGES - 1, PERIOD))
    times, levels = signals["locked"]
    assert list(levels) == [0, 1, 0, 1]
    assert times[-1] == pytest.approx(15.7e-9)


def test_record_errors_keep_their_sign():
    generator = load_generator()
    signals, _ = read_vcd(CASES / "lock.vcd")
    reference = rising(signals, "ref")[:generator.REF_EDGES]
    errors = edge_errors(reference, rising(signals, "fb"))
    assert np.isnan(errors[0])
    expected = np.array(generator.FB_OFFSETS[1:], dtype=float) * 1e-15
    assert errors[1:] == pytest.approx(expected, abs=1e-18)
    assert errors[1] > 0 and errors[2] < 0


def test_record_gives_its_lock_time():
    generator = load_generator()
    signals, end = read_vcd(CASES / "lock.vcd")
    reference = rising(signals, "ref")[:generator.REF_EDGES]
    errors = edge_errors(reference, rising(signals, "fb"))
    found = lock_time(reference, errors, signals["locked"], end, hold=20e-9)
    assert found == pytest.approx(generator.LOCK_TIME)
    assert lock_time(reference, errors, signals["locked"], end, limit=12.5e-12, hold=10e-9) == pytest.approx(31e-9)


@pytest.mark.parametrize("name", ["lock_garbled.vcd", "lock_truncated.vcd", "missing.vcd"])
def test_bad_record_fails(name):
    with pytest.raises(WaveformError):
        read_vcd(CASES / name)


def test_record_without_definitions_fails(tmp_path):
    path = tmp_path / "plain.vcd"
    path.write_text("#0\n1!\n#100\n0!\n")
    with pytest.raises(WaveformError):
        read_vcd(path)


def test_record_cut_at_a_line_end_fails():
    signals, end = read_vcd(CASES / "lock.vcd")
    with pytest.raises(WaveformError):
        behavioural.reaches(signals, "ref", end + 5e-9, PERIOD)
    behavioural.reaches(signals, "ref", end, PERIOD)


# ------------------------------------------------------------------------------
# Edge errors
# ------------------------------------------------------------------------------

def test_late_feedback_is_positive():
    reference = clock(6)
    errors = edge_errors(reference, reference + 12e-12)
    assert errors == pytest.approx(np.full(6, 12e-12), abs=1e-18)


def test_early_feedback_is_negative():
    reference = clock(6)
    errors = edge_errors(reference, reference - 7e-12)
    assert errors == pytest.approx(np.full(6, -7e-12), abs=1e-18)


def test_nearest_edge_is_taken_either_side():
    reference = clock(4)
    feedback = np.sort(np.concatenate((reference - 0.3e-9, reference + 0.6e-9)))
    assert edge_errors(reference, feedback) == pytest.approx(np.full(4, -0.3e-9), abs=1e-18)
    feedback = np.sort(np.concatenate((reference - 0.6e-9, reference + 0.3e-9)))
    assert edge_errors(reference, feedback) == pytest.approx(np.full(4, 0.3e-9), abs=1e-18)


def test_edge_beyond_half_a_period_is_missing():
    reference = clock(5)
    errors = edge_errors(reference, np.array([1.01e-9, 4.05e-9, 9.005e-9]))
    assert errors[0] == pytest.approx(10e-12, abs=1e-18) and errors[2] == pytest.approx(-0.95e-9, abs=1e-18)
    assert errors[4] == pytest.approx(5e-12, abs=1e-18)
    assert np.isnan(errors[1]) and np.isnan(errors[3])


def test_edges_out_of_order_fail():
    with pytest.raises(WaveformError):
        edge_errors(clock(4)[::-1], clock(4))
    with pytest.raises(WaveformError):
        edge_errors(clock(1), clock(4))


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def flag(*changes):
    times, levels = zip(*((0.0, 0),) + changes)
    return np.array(times), np.array(levels)


def test_lock_waits_for_the_phase():
    reference = clock(20)
    errors = np.full(20, 3e-12)
    errors[:8] = 40e-12
    found = lock_time(reference, errors, flag((4e-9, 1)), 60e-9, hold=20e-9)
    assert found == pytest.approx(reference[8])


def test_lock_waits_for_the_flag():
    reference = clock(20)
    errors = np.full(20, 3e-12)
    errors[:2] = 40e-12
    found = lock_time(reference, errors, flag((4e-9, 1), (9e-9, 0), (22e-9, 1)), 60e-9, hold=20e-9)
    assert found == pytest.approx(22e-9)


def test_lock_limit_is_25_ps_either_sign():
    reference = clock(20)
    errors = np.full(20, 1e-12)
    errors[5], errors[9] = -26e-12, 24e-12
    assert lock_time(reference, errors, flag((1e-9, 1)), 60e-9, hold=20e-9) == pytest.approx(reference[6])
    errors[9] = 26e-12
    assert lock_time(reference, errors, flag((1e-9, 1)), 60e-9, hold=20e-9) == pytest.approx(reference[10])


def test_missing_error_is_not_locked():
    reference = clock(20)
    errors = np.full(20, 1e-12)
    errors[7] = np.nan
    assert lock_time(reference, errors, flag((1e-9, 1)), 60e-9, hold=20e-9) == pytest.approx(reference[8])


def test_flag_low_at_the_end_never_locks():
    reference = clock(20)
    with pytest.raises(NoLock):
        lock_time(reference, np.zeros(20), flag((4e-9, 1), (30e-9, 0)), 60e-9, hold=20e-9)


def test_flag_unknown_at_the_end_never_locks():
    reference = clock(20)
    with pytest.raises(NoLock):
        lock_time(reference, np.zeros(20), flag((4e-9, 1), (30e-9, -1)), 60e-9, hold=20e-9)


def test_phase_out_at_the_end_never_locks():
    reference = clock(20)
    errors = np.zeros(20)
    errors[-1] = 30e-12
    with pytest.raises(NoLock):
        lock_time(reference, errors, flag((4e-9, 1)), 60e-9, hold=20e-9)


def test_lock_too_near_the_end_never_locks():
    reference = clock(20)
    errors = np.zeros(20)
    errors[:12] = 30e-12
    with pytest.raises(NoLock):
        lock_time(reference, errors, flag((4e-9, 1)), 40e-9, hold=20e-9)
    assert lock_time(reference, errors, flag((4e-9, 1)), 46e-9, hold=20e-9) == pytest.approx(reference[12])


def test_unrecorded_flag_fails():
    with pytest.raises(WaveformError):
        lock_time(clock(4), np.zeros(4), (np.array([]), np.array([])), 20e-9, hold=1e-9)


def test_errors_must_match_the_edges():
    with pytest.raises(WaveformError):
        lock_time(clock(4), np.zeros(3), flag((1e-9, 1)), 20e-9, hold=1e-9)


# ------------------------------------------------------------------------------
# Worst of the two reference frequencies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("times, expected", [({487.5e6: 14.2e-6, 512.5e6: 13.1e-6}, (487.5e6, 14.2e-6)),
                                             ({487.5e6: 13.1e-6, 512.5e6: 14.2e-6}, (512.5e6, 14.2e-6)),
                                             ({512.5e6: 13.1e-6, 487.5e6: 14.2e-6}, (487.5e6, 14.2e-6))])
def test_slowest_takes_the_longer_lock(times, expected):
    assert slowest(times) == expected


@pytest.mark.parametrize("times", [{}, {487.5e6: 14e-6, 512.5e6: float("nan")}, {487.5e6: None}])
def test_slowest_needs_every_time(times):
    with pytest.raises(ValueError):
        slowest(times)


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------

UNITS = (0.9e-23, 1.8e-23, 3.7e-23, 7.2e-23)    # 1/f^2 of each bank switch
CURVATURE = 0.04 / UNITS[3]
SLOPE = (-1.8e-22, -1.9e-22)                       # d(1/f^2)/dV in bands 15 and 0
BEND = (2.6e-23, -2.1e-23)


def bank(band, volts):
    """A bank with unequal switches and a bent tuning curve, as 1/f^2 in Hz."""
    closed = sum(unit for bit, unit in enumerate(UNITS) if not (band >> bit) & 1)
    centre = 3.37e-21 + closed + CURVATURE * closed ** 2
    whole = sum(UNITS) + CURVATURE * sum(UNITS) ** 2
    weight = (centre - 3.37e-21) / whole
    u = volts - 1.2
    b = SLOPE[0] + weight * (SLOPE[1] - SLOPE[0])
    c = BEND[0] + weight * (BEND[1] - BEND[0])
    return (centre + b * u + c * u * u) ** -0.5


def lock(band, vlock):
    """A lock point of the bank, with kvco from a central difference."""
    kvco = (bank(band, vlock + 1e-4) - bank(band, vlock - 1e-4)) / 2e-4
    return vlock, bank(band, vlock), kvco


def fitted(points, locks):
    return behavioural.fit_oscillator({point: bank(*point) for point in points}, locks)


def test_fit_meets_the_bank_between_its_lock_bands():
    fit = fitted(behavioural.fit_points({}), {15: lock(15, 1.45), 0: lock(0, 0.95)})
    for band in range(16):
        for volts in (0.9, 1.05, 1.2, 1.35, 1.5):
            assert behavioural.fitted_frequency(fit, band, volts) == pytest.approx(bank(band, volts), rel=2e-5)


def test_fit_meets_the_lock_point_near_vmid():
    vlock, frequency, kvco = lock(9, 1.16)
    fit = fitted(behavioural.fit_points({"band": 9}), {9: (vlock, frequency, kvco)})
    assert behavioural.fitted_frequency(fit, 9, 1.2) == pytest.approx(bank(9, 1.2), rel=1e-12)
    slope = (behavioural.fitted_frequency(fit, 9, vlock + 1e-4) - behavioural.fitted_frequency(fit, 9, vlock - 1e-4)) / 2e-4
    assert slope == pytest.approx(kvco, rel=0.02)
    assert behavioural.fitted_frequency(fit, 9, vlock) == pytest.approx(frequency, rel=2e-5)


def test_fit_keeps_a_measured_band():
    points = behavioural.fit_points({"band": 9})
    assert (8, 1.2) in points and (10, 1.2) in points
    measured = {point: bank(*point) for point in points}
    measured[(9, 1.2)] *= 1.01
    fit = behavioural.fit_oscillator(measured, {15: lock(15, 1.45)})
    assert behavioural.fitted_frequency(fit, 9, 1.2) == pytest.approx(1.01 * bank(9, 1.2), rel=1e-9)


def test_fit_without_a_band_fails():
    measured = {point: bank(*point) for point in behavioural.fit_points({})}
    del measured[(13, 1.2)]
    with pytest.raises(behavioural.ModelError):
        behavioural.fit_oscillator(measured, {15: lock(15, 1.45)})


def test_fit_without_a_lock_point_fails():
    with pytest.raises(behavioural.ModelError):
        fitted(behavioural.fit_points({}), {})
    with pytest.raises(behavioural.ModelError):
        behavioural.lock_point({"band": 9, "vlock": 1.1})


def test_fit_of_a_bank_that_does_not_tune_fails():
    measured = {point: bank(*point) for point in behavioural.fit_points({})}
    measured[(14, 1.2)] = measured[(15, 1.2)] * 1.001
    with pytest.raises(behavioural.ModelError):
        behavioural.fit_oscillator(measured, {15: lock(15, 1.45)})


# ------------------------------------------------------------------------------
# Cold start that never locks
# ------------------------------------------------------------------------------

def test_cold_start_without_lock_raises(tmp_path, monkeypatch):
    """Every run gives the recorded case, whose flag is never high at the end."""
    text = (CASES / "lock.vcd").read_text().replace("#15700000\n1#\n", "#15700000\n0#\n")
    runs = []

    def fake_run(folder, name, deck):
        runs.append(name)
        (folder / f"{name}.vcd").write_text(text)
        return "", 1.0

    monkeypatch.setattr(behavioural, "corner_blocks", lambda env, folder, params: {"fit": None, "hold": None})
    monkeypatch.setattr(behavioural, "compile_model", lambda folder, name: folder / "model.osdi")
    monkeypatch.setattr(behavioural, "compile_logic", lambda folder, sources=None: (folder / "logic.vvp", [], []))
    monkeypatch.setattr(behavioural, "cold_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(behavioural, "ngspice", fake_run)
    monkeypatch.setattr(behavioural, "RELEASE", 0.0)
    monkeypatch.setattr(behavioural, "COLD_RUNS", (47.5e-9, 48e-9))
    with pytest.raises(NoLock):
        behavioural.cold_start({"CORNER": "typ"}, tmp_path, {}, 500e6)
    assert len(runs) == 2
