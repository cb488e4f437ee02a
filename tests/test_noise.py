# ------------------------------------------------------------------------------
# test_noise.py    tests of the random-jitter estimate
# ------------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from model import linear, noise

CARRIER = 16e9
PERIOD = 1 / CARRIER


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kicked_sine(isf_mean, isf_sine):
    """A tank waveform whose phase steps by h(phi) q at each kick, with
    h(phi) = isf_mean + isf_sine sin(phi) in rad/C."""
    kicks, charges = noise.kick_schedule(PERIOD)
    time = np.arange(0, kicks[-1] + 6 * PERIOD, PERIOD / noise.STEPS_PER_CYCLE)
    phase = 2 * math.pi * CARRIER * time
    lost = 0.0
    for kick, charge in zip(kicks, charges):
        step = (isf_mean + isf_sine * math.sin((2 * math.pi * CARRIER * kick + lost) % (2 * math.pi))) * charge
        phase = phase + np.where(time > kick, step, 0.0)
        lost += step
    return time, np.sin(phase), kicks, charges


@pytest.mark.parametrize("isf_mean, isf_sine", [(2e11, 1.5e12), (-1e11, -8e11)])
def test_isf_recovers_known_steps(isf_mean, isf_sine):
    time, vdiff, kicks, charges = kicked_sine(isf_mean, isf_sine)
    phases, shifts = noise.phase_steps(time, vdiff, kicks, PERIOD)
    (mean, cosines, sines), _, residual = noise.isf_fit(phases, shifts, charges, PERIOD)
    assert mean == pytest.approx(isf_mean, rel=0.03, abs=0.02 * abs(isf_sine))
    assert sines[0] == pytest.approx(isf_sine, rel=0.03)
    assert abs(cosines[0]) < 0.03 * abs(isf_sine)
    assert residual < 1e-15


def test_isf_shift_is_a_delay_for_a_phase_loss():
    time, vdiff, kicks, charges = kicked_sine(1e12, 0.0)
    _, shifts = noise.phase_steps(time, vdiff, kicks, PERIOD)
    expected = -PERIOD / (2 * math.pi) * 1e12 * charges
    assert shifts == pytest.approx(expected, rel=0.03, abs=0)


def test_isf_needs_kicks_of_both_signs():
    with pytest.raises(noise.NoiseError):
        noise.isf_fit(np.linspace(0, 6, 20), np.zeros(20), np.full(20, 4e-15), PERIOD)


def test_isf_fails_without_oscillation():
    time = np.linspace(0, 8e-9, 4000)
    kicks, _ = noise.kick_schedule(PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(time, np.full(time.size, 0.3), kicks, PERIOD)


# ------------------------------------------------------------------------------
# Spectra and jitter
# ------------------------------------------------------------------------------

def test_flat_phase_noise_integrates_to_closed_form():
    offsets = np.logspace(3, 9, 61)
    expected = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.jitter_from_dbc(offsets, np.full(offsets.size, -100.0), CARRIER) == pytest.approx(expected, rel=1e-6, abs=0)
    assert expected == pytest.approx(1.4067e-12, rel=1e-4, abs=0)


def test_six_db_doubles_the_jitter():
    offsets = np.logspace(3, 9, 61)
    low = noise.jitter_from_dbc(offsets, np.full(offsets.size, -100.0), CARRIER)
    high = noise.jitter_from_dbc(offsets, np.full(offsets.size, -100.0 + 20 * math.log10(2)), CARRIER)
    assert high == pytest.approx(2 * low, rel=1e-6, abs=0)


def test_power_law_integrates_exactly():
    offsets = np.logspace(3, 9, 7)
    assert noise.integrate(offsets, 1 / offsets ** 2) == pytest.approx(1 / 10e3 - 1 / 100e6, rel=1e-6)


def test_spectrum_must_span_the_band():
    offsets = np.logspace(5, 9, 41)
    with pytest.raises(noise.NoiseError):
        noise.integrate(offsets, np.ones(offsets.size))


def test_dbc_and_timing_density_agree():
    timing = 1e-34
    level = noise.dbc(np.array([timing]), CARRIER)[0]
    assert 2 * 10 ** (level / 10) / (2 * math.pi * CARRIER) ** 2 == pytest.approx(timing, rel=1e-9, abs=0)


def test_white_current_gives_the_isf_formula():
    offsets = np.array([1e6, 1e7])
    isf, density = 1.5e12, 4e-23
    phase = noise.oscillator_spectrum(offsets, np.full(16, isf), np.full(16, density),
                                      np.zeros((16, 2)), offsets)
    # single sideband L = h^2 S / (8 pi^2 f^2), and the phase density is 2 L
    assert phase == pytest.approx(2 * isf ** 2 * density / (8 * math.pi ** 2 * offsets ** 2), rel=1e-9, abs=0)


def test_baseband_noise_enters_through_the_isf_mean():
    offsets = np.array([1e6])
    isf = 1e12 * np.sin(2 * math.pi * np.arange(16) / 16) + 1e11
    phase = noise.oscillator_spectrum(offsets, isf, np.zeros(16), np.full((16, 1), 1e-22), offsets)
    assert phase[0] == pytest.approx(1e22 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-9, abs=0)


def test_largest_source_in_both_orders():
    assert noise.dominant({"pump": 0.2, "dividers": 0.3}) == ("dividers", 0.3)
    assert noise.dominant({"dividers": 0.3, "pump": 0.2}) == ("dividers", 0.3)
    with pytest.raises(noise.NoiseError):
        noise.dominant({"pump": float("nan")})


# ------------------------------------------------------------------------------
# Gated pump and bias noise
# ------------------------------------------------------------------------------

FREF = 500e6
SWEEP = np.logspace(4, math.log10(3.2e10), 131)
OFFSETS = noise.log_grid(noise.OFFSET_LOW, noise.OFFSET_HIGH, noise.OFFSETS_PER_DECADE)


def stepped(low, high, level=1e-22):
    """A density flat at level from low to high and nil elsewhere, with sharp steps."""
    frequencies = np.unique(np.concatenate((SWEEP, [low * (1 - 1e-6), low, high, high * (1 + 1e-6)])))
    frequencies = frequencies[(frequencies >= SWEEP[0]) & (frequencies <= SWEEP[-1])]
    density = np.where((frequencies >= low) & (frequencies <= high), level, 0.0)
    return frequencies, density


@pytest.mark.parametrize("duty", [0.176, 0.5])
def test_flat_source_below_the_reference_takes_the_duty_squared(duty):
    frequencies, density = stepped(SWEEP[0], 200e6)
    current = noise.gated(frequencies, density, duty, FREF, OFFSETS)
    assert current == pytest.approx(duty ** 2 * 1e-22, rel=1e-9, abs=0)


@pytest.mark.parametrize("duty", [0.176, 0.5, 1.0])
def test_white_source_takes_the_duty(duty):
    current = noise.gated(SWEEP, np.full(SWEEP.size, 1e-22), duty, FREF, OFFSETS)
    assert current == pytest.approx(duty * 1e-22, rel=1e-9, abs=0)


def test_noise_below_the_first_harmonic_folds_with_its_weight():
    # only the lower sideband holds noise, so each sideband must be read at its own frequency
    duty = 0.176
    frequencies, density = stepped(300e6, 499.995e6)
    offsets = OFFSETS[OFFSETS < 150e6]
    current = noise.gated(frequencies, density, duty, FREF, offsets)
    weight = (math.sin(math.pi * duty) / math.pi) ** 2
    assert current == pytest.approx(weight * 1e-22, rel=1e-9, abs=0)


@pytest.mark.parametrize("change", [
    {"duty": 0.0}, {"duty": 1.2}, {"duty": float("nan")}, {"fref": float("nan")},
    {"density": np.where(SWEEP > 1e8, np.nan, 1e-22)},
    {"density": np.full(SWEEP.size, -1e-22)},
    {"density": np.full(SWEEP.size - 1, 1e-22)},
    {"frequencies": np.where(np.arange(SWEEP.size) == 60, SWEEP[59], SWEEP)},
    {"frequencies": SWEEP[SWEEP < 5e8], "density": np.full(int(np.sum(SWEEP < 5e8)), 1e-22)},
    {"offsets": np.array([1e6, 300e6])},
])
def test_garbled_gate_input_fails(change):
    values = {"frequencies": SWEEP, "density": np.full(SWEEP.size, 1e-22), "duty": 0.176, "fref": FREF,
              "offsets": OFFSETS} | change
    with pytest.raises(noise.NoiseError):
        noise.gated(**values)


def test_largest_share_of_each_source_in_both_orders():
    low = {"carrier": 15.6e9, "sources": {"pump": 0.2, "dividers": 0.1}}
    high = {"carrier": 16.4e9, "sources": {"pump": 0.1, "dividers": 0.3}}
    expected = {"pump": (0.2, 15.6e9), "dividers": (0.3, 16.4e9)}
    assert noise.worst_by_source([low, high]) == expected
    assert noise.worst_by_source([high, low]) == expected
    with pytest.raises(noise.NoiseError):
        noise.worst_by_source([low, {"carrier": 16e9, "sources": {"pump": float("nan")}}])
    with pytest.raises(noise.NoiseError):
        noise.worst_by_source([])


def test_edge_jitter_takes_noise_above_the_edge_rate():
    frequencies = np.logspace(4, 11, 15)
    density = np.full(frequencies.size, 1e-17)
    density[frequencies < 1e9] = 1e-9
    variance = noise.edge_jitter(frequencies, {"q.xdiv1.xq": density}, 1e10, 2e9)
    assert variance == pytest.approx(1e-17 * (1e11 - 2e9) / 1e10 ** 2, rel=1e-6, abs=0)


def test_hold_list_leaves_sources_coil_and_internal_nodes_free():
    body = "vdd25 vdd25 0 2.5\nvtune tune_drive 0 1.2\n"
    names = ["time", "v(tank_p)", "v(vdd25)", "v(tune_drive)", "v(xcoil.mid_p)", "v(n.xvco.m1#bi)",
             "v(xvco.xr.dt)", "i(vdd25)", "v(xvco.tail)"]
    assert noise.hold_list(names, body) == ["tank_p", "xvco.tail"]


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

PARAMS = {"n": 32, "fref": 500e6, "target": 16e9, "kvco": 330e6, "icp": 500e-6,
          "r1": 12.9e3, "c1": 5.1e-12, "c2": 0.32e-12, "delay": 1e-9}


def test_loop_tracks_slow_and_passes_fast():
    shape = noise.transfers(PARAMS, np.array([1e3, 10e9]))
    assert shape["timing"][0] == pytest.approx(1, rel=1e-3)
    assert shape["oscillator"][0] < 1e-6
    assert shape["oscillator"][1] == pytest.approx(1, rel=1e-3)


def test_vctrl_current_refers_to_pump_gain():
    shape = noise.transfers(PARAMS, np.array([100.0]))
    # in lock, a current i at vctrl is balanced by a timing error i / (icp fref)
    expected = 1 / (PARAMS["icp"] * PARAMS["fref"])
    assert math.sqrt(shape["current"][0]) == pytest.approx(expected, rel=1e-3, abs=0)


def test_noise_loop_is_the_phase_margin_loop():
    # a C2 other than the default, so a loop that ignores it shows
    params = PARAMS | {"c2": 0.45e-12}
    bandwidth, margin = linear.figures(params)
    gain = noise.open_loop_gain(params, np.array([bandwidth]))[0]
    assert abs(gain) == pytest.approx(1, rel=1e-6)
    assert cmath.phase(gain / cmath.rect(1, math.radians(margin - 180))) == pytest.approx(0, abs=1e-6)


def test_missing_loop_value_fails():
    with pytest.raises(noise.NoiseError):
        noise.transfers({key: value for key, value in PARAMS.items() if key != "icp"}, np.array([1e6]))


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

RAW = """Title: test
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage
\t2\tonoise_r.r1\tvoltage
Values:
0\t1e4\t2e-9\t2e-9
1\t1e5\t3e-9\t3e-9
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    frequencies, devices = noise.device_densities(path)
    assert list(frequencies) == [1e4, 1e5]
    assert devices["r.r1"] == pytest.approx([4e-18, 9e-18], abs=0)


@pytest.mark.parametrize("text", [
    RAW.replace("1\t1e5\t3e-9\t3e-9\n", "1\t1e5\t3e-9\n"),
    RAW.replace("3e-9\t3e-9", "3e-9\tabc"),
    RAW.replace("No. Points: 2", "No. Points: two"),
    RAW.replace("Values:\n", ""),
    RAW.replace("3e-9\t3e-9", "3e-9\tnan"),
    RAW.replace("\t2\tonoise_r.r1\tvoltage", "\t2\tonoise_r.r1\tvoltage\n\t3\tonoise_r.r2\tvoltage"),
])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.device_densities(path)


def test_device_sum_must_match_total(tmp_path):
    path = tmp_path / "sum.raw"
    path.write_text(RAW.replace("1\t1e5\t3e-9\t3e-9", "1\t1e5\t3e-9\t1e-9"))
    with pytest.raises(noise.NoiseError):
        noise.device_densities(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")


def test_an_estimate_simulates_only_without_earlier_runs(monkeypatch):
    called = []

    def simulate(env, folder, params):
        called.append(params)
        raise noise.NoiseError("simulated")

    monkeypatch.setattr(noise, "simulate", simulate)
    with pytest.raises(noise.NoiseError, match="simulated"):
        noise.estimate({}, None, PARAMS)
    with pytest.raises(KeyError, match="offsets"):
        noise.estimate({}, None, PARAMS, ({}, {}))
    assert called == [PARAMS]
