# ------------------------------------------------------------------------------
# test_loop_tune.py    band choice and lock voltage of the loop bench
# ------------------------------------------------------------------------------

import pytest

from daystar import loop_decks

CENTRE     = 15.95e9
BAND_STEP  = 168e6
KVCO       = 410e6
TARGET     = 16.0e9


def oscillator(shift=0.0, curvature=-80e6, step=BAND_STEP):
    """Band and vctrl to frequency, with the gain falling towards the window ends."""
    def frequency(band, volts):
        x = volts - loop_decks.VMID
        return CENTRE + shift + step * (band - 8) + KVCO * x + curvature * x**3
    return frequency


def straight(lines):
    """Bands as straight lines, {band: (frequency at vmid, gain)}, others 165 MHz apart at 400 MHz/V."""
    low, high = min(lines), max(lines)

    def frequency(band, volts):
        if band in lines:
            at_vmid, gain = lines[band]
        elif band < low:
            at_vmid, gain = lines[low][0] - 165e6 * (low - band), 400e6
        else:
            at_vmid, gain = lines[high][0] + 165e6 * (band - high), 400e6
        return at_vmid + gain * (volts - loop_decks.VMID)
    return frequency


@pytest.fixture
def tuned(monkeypatch):
    calls = []

    def setup(model):
        def measured(env, folder, band, volts):
            calls.append((band, round(volts, 3)))
            return model(band, volts)
        monkeypatch.setattr(loop_decks, "frequency", measured)
        return calls
    return setup


# ------------------------------------------------------------------------------
# Band search at vmid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, below", [(60e6, 8), (108e6, 8), (-60e6, 7), (-108e6, 7), (200e6, 9)])
def test_neighbours_straddle_the_target(tuned, offset, below):
    model = oscillator()
    tuned(model)
    low, high, seen = loop_decks.bracket({}, None, CENTRE + offset)
    assert (low, high) == (below, below + 1)
    assert seen[low] < CENTRE + offset <= seen[high]
    assert len(seen) <= 3


@pytest.mark.parametrize("shift", [-0.9e9, 0.0, 0.9e9])
def test_neighbours_found_when_the_corner_moves_the_set(tuned, shift):
    model = oscillator(shift)
    tuned(model)
    low, high, _ = loop_decks.bracket({}, None, TARGET)
    assert high == low + 1
    assert model(low, loop_decks.VMID) < TARGET <= model(high, loop_decks.VMID)


def test_target_beyond_the_set_leaves_one_neighbour(tuned):
    tuned(oscillator())
    assert loop_decks.bracket({}, None, 10e9)[:2] == (-1, 0)
    assert loop_decks.bracket({}, None, 20e9)[:2] == (15, 16)


# ------------------------------------------------------------------------------
# Choice by lock voltage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("locks, band", [
    ({8: 1.32, 9: 1.05}, 8),
    ({8: 1.36, 9: 1.08}, 9),
    ({9: 1.05, 8: 1.32}, 8),
    ({9: 1.08, 8: 1.36}, 9),
    ({8: None, 9: 0.75}, 9),
    ({8: 1.7, 9: None}, 8),
])
def test_band_nearest_vmid_in_either_order(locks, band):
    assert loop_decks.choose_band(locks) == band


def test_no_lock_voltage_chooses_nothing():
    assert loop_decks.choose_band({8: None, 9: None}) is None
    assert loop_decks.choose_band({}) is None


@pytest.mark.parametrize("lines, band, vlock, gain", [
    ({8: (TARGET - 70e6, 500e6), 9: (TARGET + 60e6, 300e6)}, 8, 1.34, 500e6),
    ({8: (TARGET - 60e6, 300e6), 9: (TARGET + 70e6, 500e6)}, 9, 1.06, 500e6),
])
def test_lock_voltage_decides_and_not_the_frequency_at_vmid(tuned, lines, band, vlock, gain):
    tuned(straight(lines))
    record = {}
    chosen, volts, kvco = loop_decks.tune({}, None, TARGET / loop_decks.DIVIDE, record)
    assert chosen == band
    assert volts == pytest.approx(vlock, abs=1e-6)
    assert kvco == pytest.approx(gain, rel=1e-9)
    assert set(record["locks"]) == {8, 9}


# ------------------------------------------------------------------------------
# Lock voltage across the window
# ------------------------------------------------------------------------------

def test_lock_near_vmid_takes_four_runs(tuned):
    model = oscillator()
    calls = tuned(model)
    record = {}
    band, vlock, kvco = loop_decks.tune({}, None, (CENTRE + 40e6) / loop_decks.DIVIDE, record)
    assert band == 8
    assert model(8, vlock) == pytest.approx(CENTRE + 40e6, abs=1e6)
    assert kvco == pytest.approx((model(8, 1.35) - model(8, 1.2)) / 0.15)
    assert sorted(calls) == [(8, 1.2), (8, 1.35), (9, 1.05), (9, 1.2)]
    assert record["runs"] == len(calls)


@pytest.mark.parametrize("offset, step", [(-0.19, BAND_STEP), (0.19, BAND_STEP), (-0.26, 230e6), (0.26, 230e6)])
def test_lock_beyond_vmid_plus_minus_015(tuned, offset, step):
    model = oscillator(curvature=0.0, step=step)
    tuned(model)
    target = model(8, loop_decks.VMID + offset)
    band, vlock, kvco = loop_decks.tune({}, None, target / loop_decks.DIVIDE)
    assert band == 8
    assert vlock == pytest.approx(loop_decks.VMID + offset, abs=1e-6)
    assert kvco == pytest.approx(KVCO, rel=1e-6)


def test_gain_taken_on_the_segment_of_the_lock_voltage(tuned):
    model = oscillator(curvature=-400e6, step=230e6)
    tuned(model)
    target = model(8, 0.95)
    band, vlock, kvco = loop_decks.tune({}, None, target / loop_decks.DIVIDE)
    assert band == 8
    assert vlock == pytest.approx(0.95, abs=5e-3)
    assert kvco == pytest.approx((model(8, 1.05) - model(8, 0.9)) / 0.15)
    assert kvco < 0.95 * (model(8, 1.35) - model(8, 1.05)) / 0.3


@pytest.mark.parametrize("volts, band", [(1.75, 15), (0.65, 0)])
def test_walk_reaches_the_window_ends(tuned, volts, band):
    model = oscillator(curvature=0.0)
    calls = tuned(model)
    band_found, vlock, _ = loop_decks.tune({}, None, model(band, volts) / loop_decks.DIVIDE)
    assert band_found == band
    assert vlock == pytest.approx(volts, abs=1e-6)
    assert all(loop_decks.WINDOW[0] - 1e-9 <= point <= loop_decks.WINDOW[1] + 1e-9 for _, point in calls)


@pytest.mark.parametrize("target", [20e9, 10e9])
def test_target_outside_every_band_fails(tuned, target):
    calls = tuned(oscillator(curvature=0.0))
    with pytest.raises(SystemExit, match="no band reaches"):
        loop_decks.tune({}, None, target / loop_decks.DIVIDE)
    assert max(point for _, point in calls) <= loop_decks.WINDOW[1] + 1e-9
    assert min(point for _, point in calls) >= loop_decks.WINDOW[0] - 1e-9


def test_target_between_bands_outside_the_window_fails(tuned):
    tuned(straight({8: (TARGET - 400e6, 300e6), 9: (TARGET + 400e6, 300e6)}))
    with pytest.raises(SystemExit, match="no band reaches"):
        loop_decks.tune({}, None, TARGET / loop_decks.DIVIDE)
