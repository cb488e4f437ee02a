# ------------------------------------------------------------------------------
# test_loop_two_run.py    count and sign checks of the two-run method
# ------------------------------------------------------------------------------

import re
import sys

import numpy as np
import pytest

from daystar import loop_decks
from daystar.measure import WaveformError, crossings
from model import behavioural

ENV    = {"VDD": "2.5", "VDD33": "3.3", "VDD12": "1.2"}
FREF   = 500e6
PERIOD = 1 / FREF
FIRST  = 20e-9
LOCKED = -5e-12


def reference_edges(count=loop_decks.COUNTED):
    return FIRST + PERIOD * np.arange(count)


def feedback_edges(deviations, extra_before=2, extra_after=2):
    """fb edges at the locked offset plus the given deviation at each reference
    edge, with steady edges before and after the cycles."""
    ref = reference_edges(len(deviations))
    fb = list(ref + LOCKED + np.asarray(deviations))
    early = [FIRST - k * PERIOD + LOCKED for k in range(extra_before, 0, -1)]
    late = [ref[-1] + k * PERIOD + LOCKED + deviations[-1] for k in range(1, extra_after + 1)]
    return np.array(early + fb + late)


def shrinking(first=-10e-12, ratio=0.85):
    return [first * ratio ** k for k in range(loop_decks.COUNTED)]


def vctrl_trace(moved, start=1.1, points=4001):
    """vctrl flat before the first reference edge, then ramping so that its mean
    over the cycles lies moved from its start."""
    time = np.linspace(FIRST - 2 * PERIOD, FIRST + (loop_decks.COUNTED + 1) * PERIOD, points)
    span = loop_decks.COUNTED * PERIOD
    ramp = np.clip((time - FIRST) / span, 0, None)
    return time, start + 2 * moved * ramp


# ------------------------------------------------------------------------------
# Count check
# ------------------------------------------------------------------------------

def test_ten_edges_at_the_reference_period_pass():
    result = loop_decks.count_check(reference_edges(), feedback_edges(shrinking()), FREF)
    assert result["passed"]
    assert result["fb_edges"] == loop_decks.COUNTED
    assert result["deviation"] == pytest.approx(1.5e-12 * FREF, rel=0.01)


def test_a_missing_feedback_edge_fails():
    fb = np.delete(feedback_edges(shrinking()), 6)
    result = loop_decks.count_check(reference_edges(), fb, FREF)
    assert not result["passed"]
    assert result["fb_edges"] == loop_decks.COUNTED - 1
    assert result["worst_period"] == pytest.approx(2 * PERIOD, rel=0.01)


def test_an_extra_feedback_edge_fails():
    fb = np.sort(np.append(feedback_edges(shrinking()), FIRST + 4.5 * PERIOD))
    result = loop_decks.count_check(reference_edges(), fb, FREF)
    assert not result["passed"]
    assert result["fb_edges"] == loop_decks.COUNTED + 1


@pytest.mark.parametrize("ratio", [31, 33])
def test_a_wrong_division_ratio_fails(ratio):
    """fb from a divide-by-31 or 33 keeps ten edges but misses the period."""
    ref = reference_edges()
    fb = FIRST + LOCKED + 32 / ratio * PERIOD * np.arange(-2, loop_decks.COUNTED + 2)
    result = loop_decks.count_check(ref, fb, FREF)
    assert not result["passed"]
    assert result["deviation"] == pytest.approx(abs(32 / ratio - 1), rel=0.01)


def test_the_worst_period_is_found_in_either_order():
    """A 12 ps long period and an 8 ps short one, placed both ways round."""
    deviations = np.zeros(loop_decks.COUNTED)
    deviations[3:] += 12e-12
    deviations[7:] -= 20e-12
    forward = loop_decks.count_check(reference_edges(), feedback_edges(list(deviations)), FREF)
    backward = loop_decks.count_check(reference_edges(), feedback_edges(list(-deviations)), FREF)
    assert forward["worst_period"] == pytest.approx(PERIOD - 20e-12, abs=0.01e-12)
    assert backward["worst_period"] == pytest.approx(PERIOD + 20e-12, abs=0.01e-12)
    assert not forward["passed"] and not backward["passed"]


def test_too_few_reference_edges_fail():
    with pytest.raises(WaveformError, match="wanted"):
        loop_decks.count_check(reference_edges(loop_decks.COUNTED - 1), feedback_edges(shrinking()), FREF)


def test_unordered_edges_fail():
    fb = feedback_edges(shrinking())[::-1]
    with pytest.raises(WaveformError, match="order"):
        loop_decks.count_check(reference_edges(), fb, FREF)


# ------------------------------------------------------------------------------
# Sign check
# ------------------------------------------------------------------------------

def test_early_feedback_corrected_by_a_falling_vctrl_passes():
    time, vctrl = vctrl_trace(-20e-3)
    errors = LOCKED + np.array(shrinking())
    result = loop_decks.sign_check(errors, LOCKED, time, vctrl, reference_edges(), FREF)
    assert result["passed"]
    assert result["first"] == pytest.approx(-10e-12, abs=1e-18)
    assert result["moved"] == pytest.approx(-20e-3, rel=0.01)
    assert result["trend"] > 0


def test_late_feedback_corrected_by_a_rising_vctrl_passes():
    time, vctrl = vctrl_trace(15e-3)
    errors = LOCKED + np.array(shrinking(first=8e-12))
    result = loop_decks.sign_check(errors, LOCKED, time, vctrl, reference_edges(), FREF)
    assert result["passed"]
    assert result["trend"] < 0


def test_vctrl_moving_the_wrong_way_fails():
    time, vctrl = vctrl_trace(20e-3)
    errors = LOCKED + np.array(shrinking())
    result = loop_decks.sign_check(errors, LOCKED, time, vctrl, reference_edges(), FREF)
    assert not result["passed"]
    assert result["moved"] == pytest.approx(20e-3, rel=0.01)


def test_a_growing_error_fails():
    time, vctrl = vctrl_trace(-20e-3)
    errors = LOCKED + np.array(shrinking(ratio=1.1))
    assert not loop_decks.sign_check(errors, LOCKED, time, vctrl, reference_edges(), FREF)["passed"]


@pytest.mark.parametrize("moved", [0.0, -0.12e-3, -2.5e-3])
def test_a_still_vctrl_fails(moved):
    time, vctrl = vctrl_trace(moved)
    errors = LOCKED + np.array(shrinking())
    assert not loop_decks.sign_check(errors, LOCKED, time, vctrl, reference_edges(), FREF)["passed"]


def test_a_missing_phase_error_fails():
    time, vctrl = vctrl_trace(-20e-3)
    errors = LOCKED + np.array(shrinking())
    errors[4] = np.nan
    assert not loop_decks.sign_check(errors, LOCKED, time, vctrl, reference_edges(), FREF)["passed"]


def test_a_vctrl_record_short_of_the_cycles_fails():
    time, vctrl = vctrl_trace(-20e-3)
    keep = time < FIRST + 5 * PERIOD
    with pytest.raises(WaveformError, match="outside the record"):
        loop_decks.sign_check(LOCKED + np.array(shrinking()), LOCKED, time[keep], vctrl[keep], reference_edges(), FREF)


def test_nearest_errors_mark_a_missing_edge():
    fb = np.delete(feedback_edges(shrinking()), 5)
    errors = loop_decks.nearest_errors(reference_edges(), fb)
    assert np.isnan(errors[3])
    assert errors[0] == pytest.approx(LOCKED - 10e-12, abs=1e-18)


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def copied_edges(last, count=loop_decks.BEFORE):
    return last - PERIOD * np.arange(count - 1, -1, -1)


def test_copied_step_reads_the_edge_before_the_placed_cycles():
    copied = copied_edges(FIRST - PERIOD - 14e-12)
    ref = np.concatenate([copied, reference_edges()])
    fb = np.concatenate([copied + [0.3e-12, 0.4e-12, 0.5e-12, 0.6e-12], reference_edges() + LOCKED])
    found = loop_decks.copied_step(ref, fb, reference_edges(), FREF)
    assert found["copied_error"] == pytest.approx(0.6e-12, abs=1e-16)
    assert found["displacement"] == pytest.approx(14e-12, abs=1e-16)
    assert found["copied_feedback"] == pytest.approx(fb[:loop_decks.BEFORE], abs=1e-16)


def test_copied_step_sees_a_late_copy_and_an_early_placed_edge():
    copied = copied_edges(FIRST - PERIOD + 3e-12)
    ref = np.concatenate([copied, reference_edges()])
    fb = np.concatenate([copied - 2e-12, reference_edges() + LOCKED])
    found = loop_decks.copied_step(ref, fb, reference_edges(), FREF)
    assert found["copied_error"] == pytest.approx(-2e-12, abs=1e-16)
    assert found["displacement"] == pytest.approx(-3e-12, abs=1e-16)


@pytest.mark.parametrize("count", [0, loop_decks.BEFORE - 1])
def test_copied_step_with_too_few_copied_edges_fails(count):
    ref = np.concatenate([copied_edges(FIRST - PERIOD, count), reference_edges()])
    with pytest.raises(WaveformError, match="copied reference edges before the placed cycles"):
        loop_decks.copied_step(ref, ref + LOCKED, reference_edges(), FREF)


def test_copied_step_without_a_feedback_edge_near_the_copy_fails():
    copied = copied_edges(FIRST - PERIOD)
    ref = np.concatenate([copied, reference_edges()])
    fb = np.concatenate([copied[:-1], reference_edges() + LOCKED])
    with pytest.raises(WaveformError, match="no feedback edge"):
        loop_decks.copied_step(ref, fb, reference_edges(), FREF)


# ------------------------------------------------------------------------------
# Lock voltage at the step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("period, volts", [(PERIOD * 0.999, 1.15996), (PERIOD / 0.999, 1.24)])
def test_a_fast_oscillator_puts_the_lock_voltage_below_vctrl(period, volts):
    """32 / (0.999 T) lies 16.016 MHz above 16 GHz, 40.04 mV at 400 MHz/V,
    and 32 / (T / 0.999) lies 16 MHz below it."""
    assert loop_decks.step_lock_voltage(1.2, period, 400e6, 16e9) == pytest.approx(volts, abs=1e-6)


def test_the_lock_voltage_at_the_target_is_vctrl():
    assert loop_decks.step_lock_voltage(1.1, PERIOD, 350e6, 16e9) == pytest.approx(1.1, abs=1e-12)


@pytest.mark.parametrize("period, kvco", [(0.0, 400e6), (PERIOD, 0.0), (float("nan"), 400e6)])
def test_a_lock_voltage_without_a_period_or_gain_fails(period, kvco):
    with pytest.raises(WaveformError, match="no lock voltage"):
        loop_decks.step_lock_voltage(1.2, period, kvco, 16e9)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-9, 11)
    assert loop_decks.window_mean(time, time * 1e9, 0.25e-9, 0.75e-9) == pytest.approx(0.5)
    assert loop_decks.window_mean(time, np.where(time < 0.5e-9, 1.0, 3.0), 0.0, 1e-9) == pytest.approx(2.0, abs=0.11)


@pytest.mark.parametrize("delay", [-30e-12, 25e-12])
def test_placed_reference_rises_a_period_and_the_delay_after_the_phase_starts(delay):
    text = loop_decks.placed_reference(ENV, FREF, delay)
    body = text[text.index("pwl(") + 4:text.index(")\nbref")]
    numbers = [float(item) for item in re.sub(r"(?m)^\+ ", "", body).split(",")[1:]]
    times, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    shift = float(re.search(r"pwl\(v\(phase\) \* 1e-9 - (\S+),", text).group(1))
    assert shift == pytest.approx(PERIOD + delay)

    # clock against the time since the latch, and high through the hand-over
    since = np.linspace(0, 12 * PERIOD, 480001)
    wave = np.interp(since - shift, times, volts)
    rises = crossings(since, wave, 0.6, "rise")
    placed = rises[rises > PERIOD / 2]
    assert placed[0] == pytest.approx(PERIOD + delay, abs=0.05e-12)
    assert np.diff(placed[:loop_decks.COUNTED]) == pytest.approx(np.full(loop_decks.COUNTED - 1, PERIOD), abs=0.05e-12)
    handover = (since >= PERIOD / 4) & (since <= PERIOD / 4 + 0.1e-9)
    assert np.all(wave[handover] == pytest.approx(1.2))


def test_placed_reference_refuses_a_delay_past_the_hand_over():
    with pytest.raises(SystemExit):
        loop_decks.placed_reference(ENV, FREF, 0.45e-9)


def test_settling_top_drops_the_oscillator_and_hbt_dividers(tmp_path):
    text = loop_decks.settling_top(tmp_path).read_text()
    names = {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith(("*", "+"))}
    assert not names & set(loop_decks.BEHAVIOURAL_BLOCKS)
    for kept in ("xcvt", "xdivc", "xpfd", "xcp", "xlf", "xbias", "xref4", "xfb4", "xw_fb", "xw_vctrl",
                 "xw_div4_p", "xw_div4_n", "xls_trim0"):
        assert kept in names
    assert ".subckt pll_settle ref div4_p div4_n fb fb4 ref4 vctrl" in text
    assert text.count("xload_ib_") == len(loop_decks.FREED_BIAS)
    assert "clk_p" not in text


@pytest.mark.parametrize("edge", [40e-12, 125e-12])
def test_edge_gain_gives_the_measured_edge(edge):
    frequency = 1e9
    gain = behavioural.edge_gain(edge, frequency)
    time = np.linspace(-0.25e-9, 0.25e-9, 200001)
    shape = np.tanh(gain * np.sin(2 * np.pi * frequency * time)) / np.tanh(gain)
    low = crossings(time, shape, -0.6, "rise")[0]
    high = crossings(time, shape, 0.6, "rise")[0]
    assert (high - low) / 0.6 == pytest.approx(edge, rel=1e-3)


def test_edge_gain_refuses_an_edge_slower_than_a_sine():
    with pytest.raises(behavioural.ModelError, match="slower than a sine"):
        behavioural.edge_gain(400e-12, 1e9)


# ------------------------------------------------------------------------------
# Corner choice of the loop bench
# ------------------------------------------------------------------------------

def bench_with_stand_ins(monkeypatch, tmp_path, corner, passed, model=None):
    """bench_loop at one corner with every simulation replaced, and the
    transistor function that it called, then the model's preset, step and
    cycles."""
    from model import blocks, pll_model

    called = []
    result = {"band": 4, "vlock": 1.07, "vstart": 1.09, "fref": FREF, "trim": loop_decks.TRIM,
              "errors": [0.0] * behavioural.BEFORE_STEP + [-30e-12] * pll_model.CYCLES,
              "step_index": behavioural.BEFORE_STEP, "passed": passed,
              "vctrl_before": 1.085, "vlock_loop": 1.075, "vstart_cycles": 1.08, "vlock_step": 1.073,
              "cycles": {"errors": [-14e-12] * loop_decks.COUNTED, "copied_error": -0.5e-12,
                         "displacement": 13.5e-12, "vctrl_before": 1.078}}

    # The two-run method measures the model's lock point at the ten-cycle
    # loop's own lock voltage, the whole loop at the lock-voltage run's.
    def transistor(name):
        def stand_in(env, folder, *settling, alongside):
            assert settling == ((pll_model.settling_run,) if name == "two_run" else ())
            called.append(name)
            volts = result["vlock_loop"] if name == "two_run" else result["vlock"]
            return result | {"alongside": alongside(result["band"], volts, result["fref"], result["trim"])}
        return stand_in

    monkeypatch.setattr(loop_decks, "run", transistor("run"))
    monkeypatch.setattr(loop_decks, "two_run", transistor("two_run"))
    monkeypatch.setattr(loop_decks, "report", lambda result: None)
    monkeypatch.setattr(loop_decks, "report_two_run", lambda result: None)
    monkeypatch.setattr(blocks, "measure_lock", lambda *args, **kwargs: called.append(("lock", args[3])) or {})
    monkeypatch.setattr(pll_model, "describe", lambda params: None)
    model = model or [0.0] * behavioural.BEFORE_STEP + [-30e-12] * pll_model.CYCLES
    monkeypatch.setattr(behavioural, "phase_step", lambda *args: called.append(args[3:]) or model)
    pll_model.bench_loop({"CORNER": corner}, tmp_path)
    return called


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_the_whole_loop_runs_at_typ_and_slow(monkeypatch, tmp_path, corner):
    """The model's preset is vctrl over the cycles before the step, not its
    start, less the lock voltage at the step."""
    from model import pll_model

    called = bench_with_stand_ins(monkeypatch, tmp_path, corner, passed=False)
    assert called[0] == "run"
    assert called[2] == pytest.approx((0.012, pll_model.STEP, pll_model.CYCLES), abs=1e-15)


def test_fast_takes_the_two_run_method(monkeypatch, tmp_path):
    called = bench_with_stand_ins(monkeypatch, tmp_path, "fast", passed=True)
    assert called[0] == "two_run"


def test_fast_compares_the_model_with_the_ten_cycles_from_the_copied_edge(monkeypatch, tmp_path, capsys):
    """Both loops are taken relative to their last copied cycle. The stand-in
    transistor errors lie 13.5 ps below the copied edge's, so a model that
    ends 1.35 ps apart from them reads 10% of the 13.5 ps step."""
    model = [0.0] * behavioural.BEFORE_STEP + [-13.5e-12] * (loop_decks.COUNTED - 1) + [-12.15e-12]
    called = bench_with_stand_ins(monkeypatch, tmp_path, "fast", passed=True, model=model)
    assert called[0] == "two_run"
    printed = capsys.readouterr().out
    assert "model_error_pct = 10.00" in printed
    assert "ten-cycle run (whole transistor loop)" in printed


def test_fast_model_takes_the_ten_cycle_preset_and_displacement(monkeypatch, tmp_path):
    called = bench_with_stand_ins(monkeypatch, tmp_path, "fast", passed=True)
    assert called[2] == pytest.approx((0.005, 13.5e-12, loop_decks.COUNTED), abs=1e-15)


@pytest.mark.parametrize("corner, volts", [("fast", 1.075), ("slow", 1.07), ("typ", 1.07)])
def test_the_model_is_measured_at_the_compared_loop_lock_voltage(monkeypatch, tmp_path, corner, volts):
    called = bench_with_stand_ins(monkeypatch, tmp_path, corner, passed=True)
    assert called[1] == ("lock", volts)


def test_a_failed_check_at_fast_ends_the_bench(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="count or sign check"):
        bench_with_stand_ins(monkeypatch, tmp_path, "fast", passed=False)


def two_run_with_stand_ins(monkeypatch, tmp_path, copied=0.0):
    """two_run with every run replaced, the copied edge's error copied, and
    the settling run locked at -1 ps; the order of the runs, what alongside
    returned and the delays that placed the reference."""
    order = []
    target = FREF * loop_decks.DIVIDE
    tuned = {"bands": [], "curves": {}, "locks": {}, "runs": 0}
    monkeypatch.setattr(loop_decks, "tune", lambda env, folder, fref, record: record.update(tuned) or (4, 1.07, 330e6))
    monkeypatch.setattr(loop_decks, "locking_run", lambda *args: order.append("locking") or (
        {"vctrl": 1.10, "running": target + 3.3e6, "initial": 0.0}, 1.09, 0.75, 1.0))
    monkeypatch.setattr(loop_decks, "copy_error", lambda path, env: copied)
    monkeypatch.setattr(loop_decks, "hints_from", lambda *args: "")
    monkeypatch.setattr(loop_decks, "loop_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(loop_decks, "ngspice", lambda *args: order.append("cycles") or ("", 5.0))
    monkeypatch.setattr(loop_decks, "step_start", lambda path: 0.0)
    monkeypatch.setattr(loop_decks, "locked_cycles", lambda *args: {
        "vctrl_before": 1.09, "period_before": loop_decks.DIVIDE / target, "power": 0.1,
        "count": {"passed": True}, "sign": {"passed": True}})

    def alongside(band, volts, fref, trim):
        order.append("alongside")
        return band, volts, fref, trim

    def settling_run(*args):
        order.append("settling")
        return {"chain": {}, "source": {}, "vstart": 1.09, "step": 30e-12, "step_time": 1e-9, "locked": -1e-12,
                "seconds": 1.0, "response": {"period": 2e-9, "errors": [], "lock_error": 1e-12}}

    placed = []
    monkeypatch.setattr(loop_decks, "placed_reference", lambda env, fref, delay: placed.append(delay) or "")
    result = loop_decks.two_run({}, tmp_path, settling_run, FREF, alongside=alongside)
    return order, result, placed


def test_two_run_measures_beside_the_ten_cycles_at_the_loops_lock_voltage(monkeypatch, tmp_path):
    """alongside gets the lock-voltage run's lock voltage, 3.3 MHz at
    330 MHz/V below the 1.10 V it ran at, and runs after that run."""
    order, result, _ = two_run_with_stand_ins(monkeypatch, tmp_path)
    assert result["alongside"] == pytest.approx((4, 1.09, FREF, loop_decks.TRIM))
    assert order.index("alongside") > order.index("locking")
    assert sorted(order[-2:]) == ["alongside", "cycles"]


def test_the_ten_cycle_reference_is_placed_30_ps_late_on_the_copied_edge(monkeypatch, tmp_path):
    """The settling run's locked offset of -1 ps does not move the placed
    reference, which comes 30 ps after the copied edge's own error."""
    _, _, placed = two_run_with_stand_ins(monkeypatch, tmp_path, copied=-0.6e-12)
    assert placed == [pytest.approx(29.4e-12)]


def test_the_lock_voltage_run_tries_each_vdd33_start_before_the_next_offset(monkeypatch, tmp_path):
    """The first try that finds an initial solution is kept, with its start
    voltage and vdd33 share."""
    tried = []

    def settle(env, folder, band, vstart, name, fref, top, stop, hints="", start=0.75):
        tried.append((round(vstart, 5), start))
        if len(tried) < 4:
            sys.exit(f"loop: ngspice failed on {name}: Error: Transient op failed, timestep too small")
        return {"vctrl": vstart}

    monkeypatch.setattr(loop_decks, "settle", settle)
    first, vstart, share = loop_decks.lock_voltage_run({}, tmp_path, 4, 1.1, FREF, None)
    assert tried == [(1.1, 0.75), (1.1, 0.9), (1.1, 0.6), (1.101, 0.75)]
    assert (vstart, share) == (pytest.approx(1.101), 0.75) and first == {"vctrl": vstart}


# ------------------------------------------------------------------------------
# vctrl over the model's copied cycles
# ------------------------------------------------------------------------------

def test_copied_vctrl_is_the_mean_over_the_periods_before_the_step(tmp_path):
    """A ramp from 1.0 V, 1 mV a ns, has its mean over the two periods
    (4 ns) before 16 ns at 14 ns."""
    time = np.linspace(0, 20e-9, 2001)
    path = tmp_path / "probe.txt"
    np.savetxt(path, np.column_stack([time, 1.0 + 1e6 * time]), header="time v(vctrl)", comments="")
    assert behavioural.copied_vctrl(path, 16e-9, 500e6) == pytest.approx(1.014)


@pytest.mark.parametrize("text", ["", "time v(vctrl)\n0 1\n1e-9 nan\n", "not numbers\n", "time v(vctrl)\n0\n1e-9\n",
                                  "0 1\n2e-8 1\n"])
def test_copied_vctrl_that_cannot_be_read_fails(tmp_path, text):
    path = tmp_path / "probe.txt"
    path.write_text(text)
    with pytest.raises(behavioural.ModelError):
        behavioural.copied_vctrl(path, 16e-9, 500e6)


def test_copied_vctrl_needs_the_periods_before_the_step(tmp_path):
    time = np.linspace(0, 10e-9, 1001)
    path = tmp_path / "probe.txt"
    np.savetxt(path, np.column_stack([time, np.ones_like(time)]), header="time v(vctrl)", comments="")
    with pytest.raises(behavioural.ModelError, match="no vctrl"):
        behavioural.copied_vctrl(path, 16e-9, 500e6)
