# ------------------------------------------------------------------------------
# test_loop_step.py    phase step extraction of the loop bench
# ------------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from daystar import loop_decks
from daystar.measure import WaveformError, crossings

ENV      = {"VDD": "2.5", "VDD33": "3.3", "VDD12": "1.2"}
PERIOD   = 2e-9
RAMP     = 30e-12
STEP_AT  = 12e-9
CURRENTS = {"i(vdd25)": -10e-3, "i(vdd33)": -20e-3, "i(vdd12)": -5e-3}
POWER    = 2.5 * 10e-3 + 3.3 * 20e-3 + 1.2 * 5e-3


def decay(cycle):
    """Feedback error after the step: -30 ps settling on -4 ps."""
    return -4e-12 - 26e-12 * math.exp(-(cycle - 1) / 6)


def clock(rises, high=1.2):
    """Corner points of a 50% clock whose rising edges cross half swing at rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, high), (fall - RAMP / 2, high), (fall + RAMP / 2, 0.0)]
    return points


def write_case(path, errors_before=(0.0,) * 6, after=decay, cycles=loop_decks.CYCLES + 1, stop_extra=0.5):
    """ref and fb with known edges, and steady supply currents, as ngspice writes them."""
    ref = [STEP_AT - (len(errors_before) - k) * PERIOD for k in range(len(errors_before))]
    ref += [STEP_AT + k * PERIOD for k in range(cycles)]
    fb = [edge + error for edge, error in zip(ref, errors_before)]
    fb += [edge + after(k + 1) for k, edge in enumerate(ref[len(errors_before):])]
    stop = ref[-1] + stop_extra * PERIOD

    ref_points, fb_points = clock(ref), clock(fb)
    time = sorted({t for t, _ in ref_points + fb_points if t < stop} | {stop})
    columns = {"v(ref)": np.interp(time, *zip(*ref_points)), "v(fb)": np.interp(time, *zip(*fb_points)),
               "v(vctrl)": np.full(len(time), 1.2)}
    columns |= {name: np.full(len(time), value) for name, value in CURRENTS.items()}

    lines = [" time            " + " ".join(f"{name:<15}" for name in columns)]
    for row, t in enumerate(time):
        lines.append(" " + " ".join(f"{value:.8e}" for value in [t] + [column[row] for column in columns.values()]))
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_errors_before_and_after_the_step(tmp_path):
    before = (1e-12, -2e-12, 3e-12, 0.5e-12, -1.5e-12, 2.5e-12)
    errors = loop_decks.step_response(write_case(tmp_path / "loop.txt", before), STEP_AT, ENV)["errors"]
    assert len(errors) == loop_decks.BEFORE + loop_decks.CYCLES
    assert errors[:loop_decks.BEFORE] == pytest.approx(before[-loop_decks.BEFORE:], abs=0.05e-12)
    expected = [decay(cycle) for cycle in range(1, loop_decks.CYCLES + 1)]
    assert errors[loop_decks.BEFORE:] == pytest.approx(expected, abs=0.05e-12)


def test_leading_feedback_is_negative(tmp_path):
    errors = loop_decks.step_response(write_case(tmp_path / "loop.txt"), STEP_AT, ENV)["errors"]
    assert errors[loop_decks.BEFORE] == pytest.approx(-30e-12, abs=0.05e-12)


def test_lagging_feedback_is_positive(tmp_path):
    path = write_case(tmp_path / "loop.txt", after=lambda cycle: -decay(cycle))
    response = loop_decks.step_response(path, STEP_AT, ENV)
    assert response["errors"][loop_decks.BEFORE] == pytest.approx(30e-12, abs=0.05e-12)
    assert response["lock_error"] == pytest.approx(-decay(loop_decks.CYCLES - loop_decks.LAST + 1), abs=0.05e-12)


def test_lock_error_is_the_largest_of_the_last_cycles(tmp_path):
    """Cycle 31 holds -9 ps and cycle 40 +6 ps, in either order of size."""
    def after(cycle):
        return {31: -9e-12, 40: 6e-12, 20: -25e-12}.get(cycle, 1e-12)
    lock_error = loop_decks.step_response(write_case(tmp_path / "a.txt", after=after), STEP_AT, ENV)["lock_error"]
    assert lock_error == pytest.approx(9e-12, abs=0.05e-12)

    def swapped(cycle):
        return {31: -6e-12, 40: 9e-12, 20: -25e-12}.get(cycle, 1e-12)
    lock_error = loop_decks.step_response(write_case(tmp_path / "b.txt", after=swapped), STEP_AT, ENV)["lock_error"]
    assert lock_error == pytest.approx(9e-12, abs=0.05e-12)


def test_cycle_30_is_outside_the_lock_window(tmp_path):
    def after(cycle):
        return -20e-12 if cycle == loop_decks.CYCLES - loop_decks.LAST else 2e-12
    lock_error = loop_decks.step_response(write_case(tmp_path / "loop.txt", after=after), STEP_AT, ENV)["lock_error"]
    assert lock_error == pytest.approx(2e-12, abs=0.05e-12)


def test_power_of_steady_supplies(tmp_path):
    assert loop_decks.step_response(write_case(tmp_path / "loop.txt"), STEP_AT, ENV)["power"] == pytest.approx(POWER, rel=1e-6)


def test_feedback_period_before_the_step(tmp_path):
    """Feedback edges 1 ps later each cycle before the step run 1 ps slow."""
    before = tuple(k * 1e-12 for k in range(6))
    period = loop_decks.step_response(write_case(tmp_path / "loop.txt", before), STEP_AT, ENV)["period"]
    assert period == pytest.approx(PERIOD + 1e-12, abs=0.01e-12)


# ------------------------------------------------------------------------------
# Damaged or short records
# ------------------------------------------------------------------------------

def test_too_few_cycles_after_the_step_fail(tmp_path):
    path = write_case(tmp_path / "loop.txt", cycles=loop_decks.CYCLES - 1)
    with pytest.raises(WaveformError, match="wanted"):
        loop_decks.step_response(path, STEP_AT, ENV)


def test_too_few_cycles_before_the_step_fail(tmp_path):
    path = write_case(tmp_path / "loop.txt", errors_before=(0.0,) * (loop_decks.BEFORE - 1))
    with pytest.raises(WaveformError, match="wanted"):
        loop_decks.step_response(path, STEP_AT, ENV)


def test_truncated_file_fails(tmp_path):
    path = write_case(tmp_path / "loop.txt")
    text = path.read_text()
    path.write_text(text[:len(text) - 20])
    with pytest.raises(WaveformError, match="truncated"):
        loop_decks.step_response(path, STEP_AT, ENV)


def test_garbled_file_fails(tmp_path):
    path = write_case(tmp_path / "loop.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="non-numeric"):
        loop_decks.step_response(path, STEP_AT, ENV)


def test_missing_feedback_vector_fails(tmp_path):
    path = write_case(tmp_path / "loop.txt")
    path.write_text(path.read_text().replace("v(fb)", "v(xx)", 1))
    with pytest.raises(WaveformError, match="no vector v\\(fb\\)"):
        loop_decks.step_response(path, STEP_AT, ENV)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot be read"):
        loop_decks.step_response(tmp_path / "loop.txt", STEP_AT, ENV)


# ------------------------------------------------------------------------------
# Stepped reference
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fref", [487.5e6, 512.5e6])
def test_reference_clock_rises_a_step_after_the_phase_starts(fref):
    text = loop_decks.stepped_reference(ENV, fref)
    body = text[text.index("pwl(") + 4:text.index(")\nbref")]
    numbers = [float(item) for item in re.sub(r"(?m)^\+ ", "", body).split(",")[1:]]
    times, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    dense = np.linspace(-2e-9, times[-1], 400001)
    wave = np.interp(dense, times, volts)
    rises = crossings(dense, wave, 0.6, "rise")
    assert len(rises) == loop_decks.CYCLES + 2
    assert rises[0] == pytest.approx(0.0, abs=0.05e-12)
    assert np.diff(rises) == pytest.approx(np.full(loop_decks.CYCLES + 1, 1 / fref), abs=0.05e-12)
    assert f"pwl(v(phase) * 1e-9 - {loop_decks.STEP:.6e}," in text


def test_stopped_at_reads_the_abort_time():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 1.61506e-08, timestep = 1.5625e-24: "
           "trouble with xtop.xbias.xqs\nsimulation aborted\n")
    assert loop_decks.stopped_at(log) == pytest.approx(16.1506e-9)
    assert loop_decks.stopped_at("simulation aborted\n") is None


def test_end_time_is_half_a_step_past_the_grid():
    assert loop_decks.end_time(16.15e-9, 1.25e-12) == pytest.approx(16.150625e-9, abs=1e-18)
    assert loop_decks.end_time(4e-9, 1.25e-12) == pytest.approx(4.000625e-9, abs=1e-18)


# ------------------------------------------------------------------------------
# End of the main run
# ------------------------------------------------------------------------------

def breakpoint_time(fref):
    """Time from the latch's start at which phase_end stops the run."""
    found = re.fullmatch(r"stop when v\(phase\) > (\S+)\n", loop_decks.phase_end(fref))
    assert found, loop_decks.phase_end(fref)
    return float(found[1]) * 1e-9


@pytest.mark.parametrize("fref", [487.5e6, 500e6, 512.5e6])
def test_main_run_ends_about_a_period_after_the_last_counted_edge(fref):
    last = loop_decks.STEP + (loop_decks.CYCLES - 1) / fref
    assert last + 0.9 / fref < breakpoint_time(fref) < last + 1 / fref


@pytest.mark.parametrize("fref", [487.5e6, 500e6, 512.5e6])
def test_stop_time_leaves_room_for_the_latest_start(fref):
    stop = loop_decks.SETTLE + (loop_decks.CYCLES + 3) / fref
    assert loop_decks.SETTLE + 2 / fref + breakpoint_time(fref) < stop


def test_record_cut_at_the_breakpoint_holds_every_cycle(tmp_path):
    """A record that ends where the breakpoint stops the run still gives all
    40 cycles after the step, and the 41st edge is not needed."""
    stop = STEP_AT - loop_decks.STEP + breakpoint_time(1 / PERIOD)
    last = STEP_AT + (loop_decks.CYCLES - 1) * PERIOD
    path = write_case(tmp_path / "loop.txt", cycles=loop_decks.CYCLES, stop_extra=(stop - last) / PERIOD)
    response = loop_decks.step_response(path, STEP_AT, ENV)
    assert len(response["errors"]) == loop_decks.BEFORE + loop_decks.CYCLES
    assert response["errors"][-1] == pytest.approx(decay(loop_decks.CYCLES), abs=0.05e-12)


def test_main_deck_sets_the_breakpoint_before_its_tran_line(tmp_path):
    env = ENV | {"CORNER": "typ", "HEADER": "header.spice", "NETLIST": "cells.spice"}
    text = loop_decks.loop_deck(env, 8, 1.2, loop_decks.stepped_reference(env, 500e6), 100e-9, "loop.txt", 500e6,
                          tmp_path / "pll_top.spice", control=(loop_decks.phase_end(500e6), ""))
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert text.index("stop when v(phase)") < text.index(tran)


# ------------------------------------------------------------------------------
# Start of the phase count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("crossing", [18.5e-9 + k * 0.83e-12 for k in range(6)])
@pytest.mark.parametrize("edge", [4.5e-12, 9e-12])
def test_phase_counts_from_the_crossing_at_a_5_ps_step(tmp_path, crossing, edge):
    """ngspice at the settling run's 5 ps maximum step, fb with smooth edges
    of 20 and 40 ps (10 to 90%): the count starts within 0.5 ps of fb's
    crossing wherever it falls between time points. The hard start of the
    first latch was off by up to 2.2 ps here."""
    import subprocess

    text, _ = loop_decks.latched_clock(ENV, 500e6, -1.0, range(2))
    rises = " + ".join(f"{sign}1 / (1 + exp(-(time - {middle:.6e}) / {edge:g}))"
                       for sign, middle in (("", 16.5e-9), ("-", 17.5e-9), ("", crossing)))
    deck = f"""* phase count start
bfb fb 0 v = 1.2 * ({rises.replace("+ -", "- ")})
{text}
.control
set num_threads=1
tran 5p 19n 0 5p
meas tran count find v(phase) at=19n
.endc
.end
"""
    (tmp_path / "phase.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "phase.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^count\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert found, done.stdout + done.stderr
    assert float(found[1]) * 1e-9 == pytest.approx(19e-9 - crossing, abs=0.5e-12)
