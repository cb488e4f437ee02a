# ------------------------------------------------------------------------------
# test_model_trim.py    trim choice, the generated table and its reader
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from model import blocks, trim_table

CASES = Path(__file__).resolve().parent / "cases"


def point(band, bandwidths, corner="typ", target=16e9, margin=60.0):
    """A lock point whose bandwidth at code k is bandwidths[k] MHz."""
    return {"corner": corner, "target": target, "band": band,
            "responses": [(value * 1e6, margin) for value in bandwidths]}


def ramp(at_nominal, step=0.3):
    return [at_nominal + step * (code - 8) for code in range(16)]


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def test_single_point_takes_the_code_nearest_ten_megahertz():
    table, unused, inferred = trim_table.choose([point(5, ramp(11.2))])
    assert table[5] == 4 and table == [4] * 16
    assert 5 not in unused and len(unused) == 15 and not inferred


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_shared_band_balances_its_worst_point_in_either_order(order):
    points = [point(7, ramp(12.4), corner="fast"), point(7, ramp(9.4), corner="slow")]
    table, _, _ = trim_table.choose([points[k] for k in order])
    # at code 5 the two points sit 1.5 MHz either side of 10 MHz
    assert table[7] == 5


def test_bands_between_two_points_of_a_corner_are_inferred():
    points = [point(2, ramp(10.0), target=15.6e9), point(6, ramp(12.4), target=16.0e9)]
    table, unused, inferred = trim_table.choose(points)
    assert [item["band"] for item in inferred] == [3, 4, 5]
    assert inferred[1]["target"] == pytest.approx(15.8e9)
    assert inferred[1]["responses"][8][0] == pytest.approx(11.2e6)
    assert table[2:7] == [8, 6, 4, 2, 0]
    assert unused == [0, 1] + list(range(7, 16))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unused_bands_take_the_nearest_band_in_either_order(order):
    points = [point(3, ramp(10.0), corner="slow"), point(9, ramp(12.1), corner="fast")]
    table, unused, _ = trim_table.choose([points[k] for k in order])
    assert table[3] == 8 and table[9] == 1
    assert table[:7] == [8] * 7 and table[7:] == [1] * 9
    assert unused == [band for band in range(16) if band not in (3, 9)]


def test_tie_goes_to_the_better_margin():
    flat = point(3, [10.0] * 16)
    flat["responses"] = [(10e6, 50.0 + (code == 11)) for code in range(16)]
    table, _, _ = trim_table.choose([flat])
    assert table[3] == 11


def test_no_points_fail():
    with pytest.raises(trim_table.TableError):
        trim_table.choose([])


def test_point_without_every_code_fails():
    short = point(3, ramp(10.0))
    short["responses"] = short["responses"][:15]
    with pytest.raises(trim_table.TableError):
        trim_table.choose([short])


# ------------------------------------------------------------------------------
# Model log
# ------------------------------------------------------------------------------

def test_model_log_gives_three_points():
    points = trim_table.read_points((CASES / "model_slow.log").read_text(), "slow")
    assert [item["target"] for item in points] == pytest.approx([15.6e9, 16.0e9, 16.4e9])
    for item in points:
        assert len(item["icp_per_code"]) == 16
        assert 300e-6 < item["icp_per_code"][8] < 800e-6
        assert 1e3 < item["r1"] < 1e5 and 1e-12 < item["c1"] < 1e-11 and 1e-13 < item["c2"] < 1e-12
        assert 0 < item["delay"] < 5e-9 and 1e8 < item["kvco"] < 1e9


def test_responses_rise_with_the_code():
    item = trim_table.read_points((CASES / "model_slow.log").read_text(), "slow")[1]
    bandwidths = [value for value, _ in trim_table.responses(item)]
    assert all(b > a for a, b in zip(bandwidths, bandwidths[1:]))


def test_switched_c2_is_the_one_read():
    points = trim_table.read_points((CASES / "model_switched.log").read_text(), "slow")
    assert [item["c2"] * 1e15 for item in points] == pytest.approx([719, 738, 757])

    # the bench printed these figures at the table's codes (2, 0, 0) with the same C2
    printed = [(9.265, 48.71), (9.317, 48.04), (9.038, 48.40)]
    for item, code, (bandwidth, margin) in zip(points, (2, 0, 0), printed):
        found = trim_table.responses(item)[code]
        assert found[0] / 1e6 == pytest.approx(bandwidth, abs=0.02)
        assert found[1] == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("name", ["model_garbled.log", "empty.txt"])
def test_garbled_model_log_fails(name):
    with pytest.raises(trim_table.TableError):
        trim_table.read_points((CASES / name).read_text(), "slow")


# ------------------------------------------------------------------------------
# Generated table
# ------------------------------------------------------------------------------

def test_generated_table_reads_back(tmp_path):
    table = [3, 3, 4, 4, 5, 5, 5, 6, 6, 6, 7, 7, 7, 8, 8, 8]
    path = tmp_path / "trim_table.sv"
    points = [point(4, ramp(10.5))]
    path.write_text(trim_table.render(table, [0, 1], points, ["signoff sim -j 1 signoff/pll.toml model --corner typ"]))
    assert blocks.trim_table(path) == table
    assert path.read_text().startswith("// Generated by model/trim_table.py")


def expected_codes(text):
    return [int(code) for code in re.findall(r"^\s+\d+: trim_expected = (\d+);$", text, re.M)]


def test_testbench_table_holds_every_code():
    table = [3, 3, 4, 4, 5, 5, 5, 6, 6, 6, 7, 7, 7, 8, 8, 8]
    text = trim_table.render_expected(table, ["signoff sim -j 1 signoff/pll.toml model --corner typ"])
    assert text.startswith("// Generated by model/trim_table.py")
    assert expected_codes(text) == table
    assert "default: trim_expected = -1;" in text


def test_both_tables_are_written_from_the_same_logs(tmp_path, monkeypatch):
    log = CASES / "model_slow.log"
    rtl, expected = tmp_path / "trim_table.sv", tmp_path / "trim_expected.svh"
    monkeypatch.setattr("sys.argv", ["trim_table.py", "--logs", str(log), str(log), str(log),
                                     "--output", str(rtl), "--expected", str(expected)])
    trim_table.main()
    assert expected_codes(expected.read_text()) == blocks.trim_table(rtl)


def test_default_fills_the_last_band(tmp_path):
    path = tmp_path / "trim_table.sv"
    items = "".join(f"4'd{band}: trim = 4'd{band % 4};\n" for band in range(15))
    path.write_text(f"module trim_table;\ncase (band)\n{items}default: trim = 4'd9;\nendcase\nendmodule\n")
    assert blocks.trim_table(path)[15] == 9


@pytest.mark.parametrize("body", [
    "".join(f"4'd{band}: trim = 4'd8;\n" for band in range(15)),
    "".join(f"4'd{band}: trim = 4'd8;\n" for band in range(16)).replace("4'd6: trim = 4'd8", "4'd6: trim = 4'dX"),
    "".join(f"4'd{band}: trim = 4'd8;\n" for band in range(16)) + "4'd3: trim = 4'd2;\n",
    "".join(f"4'd{band}: trim = 4'd8;\n" for band in range(16)).replace("4'd9: trim = 4'd8", "4'd9: trim = 5'd17"),
])
def test_garbled_table_fails(tmp_path, body):
    path = tmp_path / "trim_table.sv"
    path.write_text(f"module trim_table;\ncase (band)\n{body}endcase\nendmodule\n")
    with pytest.raises(blocks.SimulationError):
        blocks.trim_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.trim_table(tmp_path / "none.sv")
