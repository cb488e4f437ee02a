# ------------------------------------------------------------------------------
# test_spice.py    batch ngspice runner
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from daystar import spice  # noqa: E402

GOOD = """* divider at DC
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_good_deck_runs_clean(tmp_path):
    log, code, seconds, failed = spice.run(tmp_path, "good", GOOD)
    assert code == 0 and failed == []
    assert "v(b) = 7.500000e-01" in log
    assert (tmp_path / "good.log").read_text() == log
    assert seconds >= 0


def test_device_without_model_fails(tmp_path):
    _, _, _, failed = spice.run(tmp_path, "bad", GOOD.replace("r2 b 0 3k", "r2 b 0 3k\nq1 a b 0 nomodel"))
    assert any(line.lower().startswith("error") for line in failed)


def test_marks_are_failed_lines(tmp_path):
    _, _, _, failed = spice.run(tmp_path, "marked", GOOD.replace("print v(b)", "echo plainly failed - here"),
                                ("failed -",))
    assert failed == ["plainly failed - here"]
