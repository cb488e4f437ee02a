# ------------------------------------------------------------------------------
# test_logic_bench.py    summary parsing of the logic bench and VCO table
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tb import logic_bench, make_vco_table
from tb.logic_bench import BenchError
from tb.make_vco_table import TableError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Logic bench summaries
# ------------------------------------------------------------------------------

def test_known_summary_is_read():
    assert logic_bench.testbench_figures(read("logic_bench.log")) == {"failures": 1, "cases": 3}


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="missing summary line: cases"):
        logic_bench.testbench_figures(read("logic_bench_missing.log"))


def test_garbled_summary_fails():
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.testbench_figures(read("logic_bench_garbled.log"))


def test_summary_that_disagrees_with_its_cases_fails():
    with pytest.raises(BenchError, match="does not match"):
        logic_bench.testbench_figures(read("logic_bench_mismatch.log"))


def test_empty_output_fails():
    with pytest.raises(BenchError, match="missing"):
        logic_bench.testbench_figures(read("empty.txt"))


def test_reset_summary_is_read():
    assert logic_bench.reset_figures(read("logic_reset.log")) == {"unknown_outputs": 2}


def test_garbled_reset_summary_fails():
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.reset_figures(read("logic_reset_garbled.log"))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; wire a = ; endmodule\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        logic_bench.simulate(tmp_path, "broken", [source])


def test_bench_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["logic_bench.py"])
    assert logic_bench.main() != 0


# ------------------------------------------------------------------------------
# Planted trim fault
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("patch") is None,
                    reason="needs Icarus and patch")
def test_bench_catches_one_wrong_trim_code(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "trim_band8_flipped.patch")],
                             cwd=tree, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    run = subprocess.run([sys.executable, str(tree / "tb" / "logic_bench.py"), str(tmp_path / "run")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert logic_bench.summary(run.stdout, ("failures",))["failures"] > 0
    assert [line for line in run.stdout.splitlines() if re.match(r"case \S+ FAIL: trim \d+", line)]


# ------------------------------------------------------------------------------
# Oscillator table
# ------------------------------------------------------------------------------

def test_vco_log_is_read():
    table = make_vco_table.parse(read("vco_bands_typ.log"))
    assert len(table) == 32
    assert table[(0, 0.6)] == pytest.approx(14.5781e9)
    assert table[(15, 1.8)] == pytest.approx(17.4469e9)
    assert table[(8, 1.8)] > table[(8, 0.6)]


def test_vco_log_missing_a_line_fails():
    with pytest.raises(TableError, match="missing: 9 at 1.8 V"):
        make_vco_table.parse(read("vco_bands_missing.log"))


def test_vco_log_garbled_line_fails():
    with pytest.raises(TableError, match="garbled"):
        make_vco_table.parse(read("vco_bands_garbled.log"))


def test_vco_log_with_ends_swapped_fails():
    text = read("vco_bands_typ.log")
    low = "band 3 vctrl 0.6: 1.49819E+10 Hz"
    high = "band 3 vctrl 1.8: 1.5352E+10 Hz"
    assert low in text and high in text
    swapped = text.replace(low, "LOW").replace(high, low.replace("0.6", "1.8")).replace(
        "LOW", high.replace("1.8", "0.6"))
    with pytest.raises(TableError, match="band 3 does not rise"):
        make_vco_table.parse(swapped)


def test_vco_table_renders_both_ends():
    table = make_vco_table.parse(read("vco_bands_typ.log"))
    text = make_vco_table.render(table, "test")
    assert text.splitlines()[3].startswith("// Generated by tb/make_vco_table.py (make vco-table)")
    assert " 0: vco_low_hz = 1.457810e+10;" in text
    assert "15: vco_high_hz = 1.744690e+10;" in text
