# ------------------------------------------------------------------------------
# test_drift.py    temperature moves, lock points and restarts of the drift bench
# ------------------------------------------------------------------------------

import pytest

from model import blocks, drift

HEADER = """.lib models.lib mos_ff
.option seed=1 method=trap
.temp {temp}
.param vdd=2.625
"""


@pytest.mark.parametrize("temp, moved", [("-40", 125), ("125", -40)])
def test_header_moves_to_the_other_end(temp, moved):
    text, found = drift.other_end(HEADER.format(temp=temp))
    assert found == moved
    assert f".temp {moved}\n" in text
    assert text.replace(f".temp {moved}", f".temp {temp}") == HEADER.format(temp=temp)


@pytest.mark.parametrize("text", [HEADER.format(temp="27"), HEADER.format(temp="hot"),
                                  HEADER.replace(".temp {temp}\n", ""),
                                  HEADER.format(temp="-40") + ".temp 125\n"])
def test_header_off_the_ends_is_refused(text):
    with pytest.raises(drift.DriftError):
        drift.other_end(text)


def test_moved_environment_writes_its_own_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(temp="125"))
    env = {"HEADER": str(header), "CORNER": "hot_fast", "DIR": str(tmp_path)}
    moved_env, moved = drift.moved_environment(env, tmp_path)
    assert moved == -40
    assert moved_env["HEADER"] != env["HEADER"] and ".temp -40\n" in open(moved_env["HEADER"]).read()
    assert header.read_text() == HEADER.format(temp="125")


class Runner:
    """Fails every deck that asks for KLU and holds a hint, or every deck."""

    def __init__(self, always=False):
        self.always, self.names = always, []

    def __call__(self, folder, name, text, marks):
        self.names.append(name)
        if self.always or (" klu\n" in text and ".nodeset" in text):
            return "Timestep too small", 1, 0.0, ["Timestep too small"]
        return "frequency = 1.6e10\n", 0, 0.0, []


DECK = "* deck\n.nodeset v(xbias.s)=0.011\n.options method=trap klu\ntran 1p 1n\n"


def test_failed_deck_runs_again_on_the_sparse_solver(tmp_path):
    runner = Runner()
    log = blocks.run(tmp_path, "tune", DECK, runner)
    assert log.startswith("frequency")
    assert runner.names == ["tune", "tune_sparse"]


def test_other_starts_leave_the_equations_alone():
    starts = blocks.spice.restarts(DECK)
    assert list(starts) == ["sparse", "bare", "bare_sparse"]
    assert starts["sparse"] == DECK.replace(" klu", "")
    assert starts["bare"] == DECK.replace(".nodeset v(xbias.s)=0.011\n", "")
    assert blocks.spice.restarts("* deck\n.options method=trap\n") == {}


@pytest.mark.parametrize("text, names", [(DECK, ["tune", "tune_sparse", "tune_bare", "tune_bare_sparse"]),
                                         (".options method=trap\n", ["tune"])])
def test_failure_on_every_start_is_raised(tmp_path, text, names):
    runner = Runner(always=True)
    with pytest.raises(blocks.SimulationError, match="on tune:"):
        blocks.run(tmp_path, "tune", text, runner)
    assert runner.names == names


class BentBand:
    """One band that tunes 340 MHz/V at vmid and flattens towards the top, like band 11 at ss and -40 C."""

    def __init__(self, monkeypatch):
        self.made = []
        monkeypatch.setattr(blocks.loop_decks, "tuning_deck", lambda env, band, volts: f"{band} {volts:.4f}")
        monkeypatch.setattr(blocks, "run", self.run)

    @staticmethod
    def frequency(volts):
        return 15.913e9 + 340e6 * (volts - 1.2) - 300e6 * max(volts - 1.2, 0) ** 2

    def run(self, folder, name, text):
        volts = float(text.split()[1])
        self.made.append(volts)
        return f"frequency = {self.frequency(volts):.9e}\n"


def test_lock_here_follows_a_bent_band(monkeypatch, tmp_path):
    band = BentBand(monkeypatch)
    vlock, kvco = drift.lock_here(blocks.Tuner({}, tmp_path), 11, 16.0e9)
    assert band.frequency(vlock) == pytest.approx(16.0e9, abs=1e6)
    assert kvco == pytest.approx(340e6 - 600e6 * (vlock - 1.2), rel=0.05)
    assert len(band.made) <= 2 + drift.LOCK_STEPS + 2


def test_lock_here_refuses_a_target_past_the_window(monkeypatch, tmp_path):
    BentBand(monkeypatch)
    with pytest.raises(blocks.SimulationError, match="outside the tuning window"):
        drift.lock_here(blocks.Tuner({}, tmp_path), 11, 16.1e9)
