# ------------------------------------------------------------------------------
# test_spice.py    batch ngspice runner
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pytest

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


LONG = """* RC charging, long enough to take some CPU
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 400n
.endc
.end
"""


def test_side_by_side_keeps_order_and_each_cpu(tmp_path):
    alone = spice.run(tmp_path, "alone", LONG)[2]
    calls = [lambda name=name: spice.run(tmp_path, name, LONG if name != "short" else GOOD)
             for name in ("first", "short", "second")]
    results = spice.side_by_side(calls)
    assert [(tmp_path / f"{name}.log").exists() for name in ("first", "short", "second")] == [True] * 3
    assert "v(b) = 7.500000e-01" in results[1][0]
    assert results[1][2] < alone / 3
    for log, code, seconds, failed in (results[0], results[2]):
        assert code == 0 and failed == []
        assert alone / 3 < seconds < alone * 3


def test_side_by_side_raises_first_failure_after_all_ran(tmp_path):
    finished = []

    def fails(message):
        raise ValueError(message)

    def slow():
        spice.run(tmp_path, "slow", LONG)
        finished.append("slow")

    try:
        spice.side_by_side([lambda: fails("first"), slow, lambda: fails("second")])
    except ValueError as error:
        assert str(error) == "first"
    else:
        raise AssertionError("no failure raised")
    assert finished == ["slow"]
    assert spice.side_by_side([]) == []


NOISY = """* many printed lines beside warnings
v1 a 0 1
r1 a 0 1k
.control
let k = 0
while k < 2000
  print k
  print nosuchvector
  let k = k + 1
end
.endc
.end
"""


def test_printed_lines_stay_whole_beside_stderr(tmp_path):
    log = spice.run(tmp_path, "noisy", NOISY)[0]
    printed = [float(line.split(" = ")[1]) for line in log.splitlines() if line.startswith("k = ")]
    assert printed == [float(k) for k in range(2000)]
    assert sum(line.startswith("Warning from checkvalid") for line in log.splitlines()) == 2000


def test_worker_cap_runs_calls_one_at_a_time(monkeypatch):
    import threading
    import time

    lock, running, most = threading.Lock(), [0], [0]

    def call(value):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return value

    monkeypatch.setenv("DAYSTAR_WORKERS", "1")
    assert spice.side_by_side([lambda value=value: call(value) for value in range(3)]) == [0, 1, 2]
    assert most[0] == 1
    monkeypatch.setenv("DAYSTAR_WORKERS", "-1")
    try:
        spice.side_by_side([lambda: 0])
    except ValueError as error:
        assert "DAYSTAR_WORKERS" in str(error)
    else:
        raise AssertionError("no failure raised")


TINY = """* tiny
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
.end
"""


def test_each_branch_counts_its_own_runs(tmp_path):
    def branch(name):
        before = spice.cpu_seconds()
        seconds = spice.run(tmp_path, name, TINY)[2]
        return before, spice.cpu_seconds(), seconds

    outside = spice.cpu_seconds()
    results = spice.side_by_side([lambda name=name: branch(name) for name in ("first", "second")])
    for before, after, seconds in results:
        assert before == 0.0
        assert after == pytest.approx(seconds)
    assert spice.cpu_seconds() - outside == pytest.approx(sum(item[2] for item in results), abs=0.05)


def test_a_nested_branch_counts_in_its_caller(tmp_path):
    def inner():
        return spice.run(tmp_path, "inner", TINY)[2]

    def outer():
        seconds = spice.side_by_side([inner])[0]
        return seconds, spice.cpu_seconds()

    seconds, counted = spice.side_by_side([outer])[0]
    assert counted == pytest.approx(seconds)


RAMPED = """* RC at DC
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.options method=trap klu
.control
tran 1p 10p
.endc
.end
"""


def test_op_by_transient_adds_the_shunt_and_the_ramped_transient():
    text = spice.op_by_transient(RAMPED)
    assert ".options rshunt=1e12 method=trap klu\n" in text
    assert "\noptran 0 0 0 1p 4n 1n\ntran 1p 10p\n" in text


def test_op_by_transient_refuses_a_deck_with_two_runs():
    with pytest.raises(ValueError, match="one tran line"):
        spice.op_by_transient(RAMPED.replace("tran 1p 10p", "tran 1p 10p\ntran 1p 20p"))


def test_run_or_ramp_runs_once_where_the_operating_point_converges(tmp_path):
    log, code, _, failed = spice.run_or_ramp(tmp_path, "rc", RAMPED)
    assert code == 0 and failed == []
    assert not (tmp_path / "rc_ramped.sp").exists()


def test_run_or_ramp_runs_the_ramped_deck_after_a_failed_operating_point(monkeypatch, tmp_path):
    runs = []

    def stand_in(folder, name, text, marks=()):
        runs.append((name, text))
        log = spice.NO_OPERATING_POINT if len(runs) == 1 else "done"
        return log, 0, 2.0, []

    monkeypatch.setattr(spice, "run", stand_in)
    log, _, seconds, _ = spice.run_or_ramp(tmp_path, "rc", RAMPED)
    assert [name for name, _ in runs] == ["rc", "rc_ramped"]
    assert "optran" in runs[1][1] and log == "done" and seconds == 4.0
