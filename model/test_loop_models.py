# ------------------------------------------------------------------------------
# test_loop_models.py    checks of the loop model and its measurement
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

MODELS = Path(__file__).resolve().parent
ROOT = MODELS.parent
OSDI = ROOT / "build" / "models" / "vco_behav.osdi"


@pytest.fixture(scope="module")
def osdi():
    OSDI.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["openvaf", str(MODELS / "vco_behav.va"), "-o", str(OSDI)], check=True,
                   capture_output=True)
    return OSDI


def run(folder, text):
    deck = folder / "check.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in (done.stdout + done.stderr).splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
    return done.returncode, figures


# ------------------------------------------------------------------------------
# Per-cycle phase error
# ------------------------------------------------------------------------------

def edge_deck(offset_ps, drift_ps, fb_pulses=0):
    """fb trails ref by offset_ps in cycle 1 and by drift_ps more each cycle."""
    count = f" {fb_pulses}" if fb_pulses else ""
    return f"""* phase error check
.csparam cycles      = 40
.csparam last_cycles = 10
.csparam level       = 0.6
.csparam period      = 2n
vref ref 0 pulse(0 1.2 {{1n - 15p}} 30p 30p {{1n - 30p}} 2n)
vfb  fb  0 pulse(0 1.2 {{1n - 15p + {offset_ps}p}} 30p 30p {{1n - 30p}} {{2n + {drift_ps}p}}{count})
rref ref 0 1k
rfb  fb  0 1k
.control
tran 1p 82n 0 1p
set errors_file = errors.txt
source {MODELS / 'phase_error.ctl'}
.endc
.end
"""


def test_phase_error_late_then_early(tmp_path):
    code, figures = run(tmp_path, edge_deck(12, -1))
    assert code == 0
    assert figures["step_error_ps"] == pytest.approx(12, abs=0.05)
    assert figures["lock_error_ps"] == pytest.approx(-27, abs=0.05)


def test_phase_error_early_then_late(tmp_path):
    code, figures = run(tmp_path, edge_deck(-12, 1))
    assert code == 0
    assert figures["step_error_ps"] == pytest.approx(-12, abs=0.05)
    assert figures["lock_error_ps"] == pytest.approx(27, abs=0.05)


def test_phase_error_missing_edges_fail(tmp_path):
    code, figures = run(tmp_path, edge_deck(5, 0, fb_pulses=30))
    assert code != 0
    assert "lock_error_ps" not in figures


# ------------------------------------------------------------------------------
# Oscillator model
# ------------------------------------------------------------------------------

def test_oscillator_frequency_and_phase(tmp_path, osdi):
    code, figures = run(tmp_path, f"""* oscillator check
.model osc vco_behav f0=16e9 kvco=330e6 v0=1.2 divide=16 vcm=1 amplitude=0.8 phase0=0.25
vctrl vctrl 0 1.5
Nosc vctrl out_p out_n osc
.control
pre_osdi {osdi}
tran 2p 22n 0 2p
meas tran t_first when v(out_p)=1 rise=2
meas tran t_last  when v(out_p)=1 rise=22
let frequency = 20 / (t_last - t_first)
let start = v(out_p)[0] - v(out_n)[0]
echo "frequency = $&frequency"
echo "start = $&start"
.endc
.end
""")
    assert code == 0
    assert figures["frequency"] == pytest.approx((16e9 + 330e6 * 0.3) / 16, rel=1e-5)
    assert figures["start"] == pytest.approx(0.4, abs=1e-6)


# ------------------------------------------------------------------------------
# Step decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck, low, high", [
    ("loop_behav.sp", -5.0, 5.0),
    ("loop_behav_hold.sp", -70.0, -55.0),
])
def test_step_decks(tmp_path, osdi, deck, low, high):
    done = subprocess.run(["ngspice", "-b", str(MODELS / deck)], cwd=tmp_path,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].endswith("_ps"):
            figures[words[0]] = float(words[2])
    assert done.returncode == 0
    assert figures["step_error_ps"] == pytest.approx(-30, abs=1)
    assert low < figures["lock_error_ps"] < high
