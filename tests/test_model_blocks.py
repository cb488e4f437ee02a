# ------------------------------------------------------------------------------
# test_model_blocks.py    netlist reading and figures of the block measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from daystar.measure import WaveformError
from model import blocks

FILTER = """* filter
.subckt loop_filter vctrl vss
Xr1  vctrl zero vss rppd w=1u l=49.9u    $ R1
Xc1  zero  vss  cap_cmim w=58.3u l=58.3u
Xc2  vctrl vss  cap_cmim w=5u l=5u
Xw1  vctrl vss  cparasitic c=10f
Xw2  zero  vss  cparasitic c=5f
.ends loop_filter
"""

PUMP = """.subckt charge_pump up up_b dn dn_b out trim0 trim1 trim2 trim3 hold vmid ib vdd25 vss
Xpsrc  pu     pg     vdd25  vdd25  sg13_hv_pmos w=100u l=1u ng=10
Xsuo   out    gu     pu     vdd25  sg13_hv_pmos w=20u  l=0.4u ng=2
Xsud   rep    gu_d   pu     vdd25  sg13_hv_pmos w=20u  l=0.4u ng=2
Xncas  nd     ncg    nc     vss    sg13_hv_nmos w=40u  l=0.45u ng=4
Xnsnk  nc     nref   vss    vss    sg13_hv_nmos w=100u l=1u ng=10
Xsdo   out    gd     nd     vss    sg13_hv_nmos w=8u   l=0.45u ng=2
Xsdd   rep    gd_d   nd     vss    sg13_hv_nmos w=8u   l=0.45u ng=2
Xhpu   pu     hold_b rep    vdd25  sg13_hv_pmos w=40u  l=0.4u ng=4
Xhnd   nd     hold_i rep    vss    sg13_hv_nmos w=10u  l=0.45u ng=2
Xcgu   up_b   gu     cap_cmim w=22.7u l=22.7u
Xcgud  up     gu_d   cap_cmim w=22.7u l=22.7u
Xcgd   dn     gd     cap_cmim w=22.7u l=22.7u
Xcgdd  dn_b   gd_d   cap_cmim w=22.7u l=22.7u
Xdmu   out    gx     out    vdd25  sg13_hv_pmos w=4u   l=0.4u
Xhn    out    hold_i vmid   vss    sg13_hv_nmos w=14u  l=0.45u ng=2
Xan1   an_d   out    an_t   vss    sg13_hv_nmos w=10u  l=1u
.ends charge_pump
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return {"NETLIST": str(path)}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_filter_roles_follow_the_nodes(tmp_path):
    parts = blocks.filter_parts(netlist(tmp_path, FILTER))
    assert [item.name for item in parts["r1"]] == ["Xr1"]
    assert [item.name for item in parts["c1"]] == ["Xc1", "Xw2"]
    assert [item.name for item in parts["c2"]] == ["Xc2"]
    assert [item.name for item in parts["wire"]] == ["Xw1"]
    assert parts["zero"] == "zero"


@pytest.mark.parametrize("change", [("Xc2  vctrl vss", "Xc2  vctrl mid"),
                                    ("Xr1  vctrl zero", "Xr1  zero vctrl2"),
                                    ("Xw1  vctrl vss  cparasitic c=10f", "Xr2  vctrl vss rppd w=1u l=2u"),
                                    (".ends loop_filter", "")])
def test_filter_of_another_shape_fails(tmp_path, change):
    with pytest.raises(blocks.SimulationError):
        blocks.filter_parts(netlist(tmp_path, FILTER.replace(*change)))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.filter_parts({"NETLIST": str(tmp_path / "none.spice")})


def test_pump_out_switches_are_found(tmp_path):
    assert blocks.pump_switches(netlist(tmp_path, PUMP)) == (("gu", "gu_d"), ("gd", "gd_d"))


def test_pump_dump_switch_needs_a_driven_gate(tmp_path):
    undriven = PUMP.replace("Xcgud  up     gu_d", "Xcgud  vss    gu_d")
    with pytest.raises(blocks.SimulationError):
        blocks.pump_switches(netlist(tmp_path, undriven))


def test_pump_without_a_shared_replica_node_fails(tmp_path):
    split = PUMP.replace("Xsdd   rep ", "Xsdd   rep2 ")
    with pytest.raises(blocks.SimulationError):
        blocks.pump_switches(netlist(tmp_path, split))


def test_switch_drives_are_positive_while_the_out_switch_leads():
    wave = {"v(xcp.gu)": np.array([1.9, 1.5]), "v(xcp.gu_d)": np.array([1.5, 1.9]),
            "v(xcp.gd)": np.array([0.6, 1.0]), "v(xcp.gd_d)": np.array([1.0, 0.6])}
    up, down = blocks.switch_drives(wave, (("gu", "gu_d"), ("gd", "gd_d")))
    assert list(up) == pytest.approx([-0.4, 0.4])
    assert list(down) == pytest.approx([-0.4, 0.4])


def test_code_scale_follows_the_trim_ladder():
    assert blocks.code_scale(8, 8) == 1
    assert blocks.code_scale(0, 8) == pytest.approx(0.75)
    assert blocks.code_scale(15, 8) == pytest.approx(39 / 32)


def test_pump_with_two_up_switches_fails(tmp_path):
    extra = PUMP.replace(".ends", "Xsu2   out    gx     px     vdd25  sg13_hv_pmos w=40u  l=0.4u\n.ends")
    with pytest.raises(blocks.SimulationError):
        blocks.pump_switches(netlist(tmp_path, extra))


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_printed_value_is_read():
    assert blocks.printed("load_f = 1.125e-13\n", "load_f") == pytest.approx(1.125e-13)


@pytest.mark.parametrize("log", ["", "load_f = nan\n", "load_f = 1e-13\nload_f = 2e-13\n", "load_f = 1e-13x\n"])
def test_missing_or_garbled_value_fails(log):
    with pytest.raises(blocks.SimulationError):
        blocks.printed(log, "load_f")


# ------------------------------------------------------------------------------
# Gain and delay
# ------------------------------------------------------------------------------

def block(charge, phase=-20e-12, step_charge=0.0, step_phase=0.0):
    return {"charge": charge, "overlaps": [250e-12], "delays": [300e-12], "phase": phase,
            "step_charge": step_charge, "step_phase": step_phase}


def centre_block(icp, offset, phase=0.0):
    return block(icp * (phase - offset), phase, icp * (phase - offset), phase)


def linear_block(icp, offset, phase, step_phase=0.0, lag=0.0):
    """A block of a pump whose charge is icp (phase - offset), and whose
    charge after the step onto ref carries lag against the step's sign."""
    return block(icp * (phase - offset), phase, icp * (step_phase - offset) - lag * (step_phase - phase), step_phase)


def test_gain_and_offset_from_two_blocks():
    icp, offset = 500e-6, 3e-12
    found = blocks.gain_figures(linear_block(icp, offset, -20e-12), linear_block(icp, offset, 20e-12),
                                centre_block(icp, offset))
    assert found["icp"] == pytest.approx(icp)
    assert found["icp_settled"] == pytest.approx(icp)
    assert found["offset"] == pytest.approx(offset)


def test_gain_and_offset_from_the_phases_read():
    icp, offset = 500e-6, -17e-12
    found = blocks.gain_figures(linear_block(icp, offset, -31e-12, 1e-12), linear_block(icp, offset, 12e-12, -2e-12),
                                centre_block(icp, offset, 1.5e-12))
    assert found["icp"] == pytest.approx(icp)
    assert found["offset"] == pytest.approx(offset)


def test_a_step_moves_more_than_the_settled_gain_and_keeps_the_offset():
    """The gates' lag adds 200 uA to one step's gain and 100 uA to the
    other's, and the offset comes from the centre block alone."""
    icp, offset = 500e-6, 4e-12
    early = block(icp * (-30e-12 - offset), -30e-12, icp * (0 - offset) + 200e-6 * 30e-12, 0.0)
    late = block(icp * (30e-12 - offset), 30e-12, icp * (0 - offset) - 100e-6 * 30e-12, 0.0)
    found = blocks.gain_figures(early, late, centre_block(icp, offset))
    assert found["icp_settled"] == pytest.approx(icp)
    assert found["icp"] == pytest.approx(650e-6)
    assert found["offset"] == pytest.approx(offset)


def sampled_block(phase, step_phase, zero_at, vctrl_at):
    cycles = blocks.SETTLE_CYCLES + blocks.MEASURED_CYCLES + blocks.STEP_CYCLES + 1
    assert len(zero_at) == len(vctrl_at) == cycles
    figures = {"overlaps": [250e-12], "delays": [300e-12], "phase": phase, "step_phase": step_phase,
               "zero_at": zero_at, "vctrl_at": vctrl_at}
    return figures | blocks.block_charges(figures, 10e-12, 0.2e-12)


def test_the_whole_node_adds_the_charge_that_vctrl_takes_over_the_steps():
    """C1 takes 10 fC a cycle while settled and 5 fC a cycle after the steps,
    and vctrl moves 30 mV over the steps. With 0.1 pF more at vctrl each step
    moves 1 fC a cycle more."""
    settled = blocks.SETTLE_CYCLES + blocks.MEASURED_CYCLES
    ramp = [k * 1e-3 for k in range(settled + 1)]
    ramp += [ramp[-1] + k * 0.5e-3 for k in range(1, blocks.STEP_CYCLES + 1)]
    early = sampled_block(-30e-12, 0.0, [-value for value in ramp],
                          [1.0] * (settled + 1) + [1.0 + 0.01 * k for k in range(1, blocks.STEP_CYCLES + 1)])
    late = sampled_block(30e-12, 0.0, ramp,
                         [1.0] * (settled + 1) + [1.0 - 0.01 * k for k in range(1, blocks.STEP_CYCLES + 1)])
    centre = sampled_block(0.0, 0.0, [0.0] * len(ramp), [1.0] * len(ramp))
    gain = blocks.gain_figures(early, late, centre) | {"blocks": (early, late, centre)}
    whole = blocks.whole_node_gain(gain, 10e-12, 0.3e-12)
    assert whole["icp_settled"] == pytest.approx(gain["icp_settled"])
    assert whole["icp"] - gain["icp"] == pytest.approx(1e-15 / 30e-12)


def test_blocks_at_one_phase_fail():
    with pytest.raises(WaveformError):
        blocks.gain_figures(block(-5e-15, 4e-12), block(5e-15, 4e-12), block(0.0, 0.0))


def test_pump_that_does_not_act_fails():
    with pytest.raises(WaveformError):
        blocks.gain_figures(block(1e-15), block(1e-15, 20e-12), block(0.0, 0.0))


def test_swapped_blocks_fail():
    with pytest.raises(WaveformError):
        blocks.gain_figures(block(10e-15), block(-10e-15, 20e-12), block(0.0, 0.0))


@pytest.mark.parametrize("early_step, late_step", [(-11e-15, 0.0), (0.0, 11e-15)])
def test_a_step_that_moves_charge_the_wrong_way_fails(early_step, late_step):
    with pytest.raises(WaveformError, match="wrong way"):
        blocks.gain_figures(block(-10e-15, -20e-12, early_step), block(10e-15, 20e-12, late_step), block(0.0, 0.0))


def test_a_step_away_from_ref_fails():
    with pytest.raises(WaveformError, match="not towards it"):
        blocks.gain_figures(block(-10e-15, -20e-12, 0.0, -25e-12), block(10e-15, 20e-12, 0.0, 0.0), block(0.0, 0.0))


def test_stage_delay_is_taken_from_the_latest_input_edge():
    inputs = np.arange(0, 2e-9, 50e-12)
    outputs = inputs[1::2] + 17e-12
    assert blocks.stage_delays(0, inputs, outputs, 0.5e-9) == pytest.approx(17e-12)


def test_stage_without_edges_fails():
    with pytest.raises(WaveformError):
        blocks.stage_delays(0, np.arange(0, 1e-9, 50e-12), np.array([0.2e-9]), 0.5e-9)


# ------------------------------------------------------------------------------
# Switching share of C2
# ------------------------------------------------------------------------------

FREF = 500e6


def driven_deck(extra, ripple):
    """vctrl driven through 12 kohm as in the pump's switching runs, with plain elements."""
    _, _, samples = blocks.switching_timing(FREF)
    pulses = ("iup vctrl 0 pulse(0 500u 0.9n 30p 30p 270p 2n)\n"
              "idn 0 vctrl pulse(0 500u 0.91n 30p 30p 270p 2n)\n") if ripple else ""
    return f"""* known capacitance read as the pump's share
vdrive drive 0 dc 1.2 sin(1.2 12m {FREF / blocks.SWITCH_CYCLES:.6e} 0 0 0)
rdrive drive vctrl 12k
cnode vctrl 0 400f
{extra}
{pulses}.ic v(vctrl)=1.2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {samples[-1] + 50e-12:.6e} 0 10p
wrdata run.txt v(vctrl) i(vdrive)
.endc
.end
"""


def driven_run(folder, extra="", ripple=False):
    folder.mkdir()
    log, code, _, failed = blocks.spice.run(folder, "run", driven_deck(extra, ripple))
    assert code == 0 and not failed, log
    return blocks.measure.read_wrdata(folder / "run.txt")


@pytest.fixture(scope="module")
def driven(tmp_path_factory):
    root = tmp_path_factory.mktemp("driven")
    return {"idle": driven_run(root / "idle"),
            "single": driven_run(root / "single", "cshare vctrl 0 200f", ripple=True),
            "double": driven_run(root / "double", "cshare vctrl 0 400f", ripple=True),
            "lagging": driven_run(root / "lagging", "cshare vctrl lag 400f\nrlag lag 0 10k", ripple=True)}


def test_node_capacitance_of_a_known_capacitor(driven):
    idle = blocks.node_capacitance(driven["idle"], FREF)
    single = blocks.node_capacitance(driven["single"], FREF)
    double = blocks.node_capacitance(driven["double"], FREF)
    assert idle["c"] * 1e15 == pytest.approx(400, rel=0.02)
    assert (single["c"] - idle["c"]) * 1e15 == pytest.approx(200, rel=0.02)
    assert (double["c"] - idle["c"]) * 1e15 == pytest.approx(400, rel=0.02)
    assert abs(single["g"]) < 0.2e-6


def test_node_capacitance_of_a_lagging_capacitor_has_its_conductance(driven):
    # 400 fF behind 10 kohm: tau 4 ns, so 400 fF / (1 + (omega tau)^2) and an in-phase part
    omega = 2 * np.pi * FREF / blocks.SWITCH_CYCLES
    tau = 10e3 * 400e-15
    idle = blocks.node_capacitance(driven["idle"], FREF)
    found = blocks.node_capacitance(driven["lagging"], FREF)
    assert (found["c"] - idle["c"]) * 1e15 == pytest.approx(400 / (1 + (omega * tau) ** 2), rel=0.02)
    assert (found["g"] - idle["g"]) * 1e6 == pytest.approx(1e2 * (omega * tau) ** 2 / (1 + (omega * tau) ** 2),
                                                           rel=0.05)


@pytest.mark.parametrize("damage, message", [
    (lambda wave: {key: value[: value.size // 2] for key, value in wave.items()}, "before its last sample"),
    (lambda wave: {key: value for key, value in wave.items() if key != "i(vdrive)"}, "lacks"),
    (lambda wave: wave | {"v(vctrl)": np.where(wave["time"] > 60e-9, np.nan, wave["v(vctrl)"])}, "NaN"),
])
def test_damaged_switching_run_fails(driven, damage, message):
    with pytest.raises(WaveformError, match=message):
        blocks.node_capacitance(damage(driven["single"]), FREF)


def test_filter_without_c1_drives_r1(tmp_path):
    parts = blocks.filter_parts(netlist(tmp_path, FILTER))
    lines = blocks.filter_driven(parts).splitlines()
    assert lines == ["xlf_Xr1 vctrl drive vss rppd w=1u l=49.9u", "xlf_Xc2 vctrl vss cap_cmim w=5u l=5u",
                     "xlf_Xw1 vctrl vss cparasitic c=10f"]


# ------------------------------------------------------------------------------
# Tuning runs side by side
# ------------------------------------------------------------------------------

class FakeTuning:
    """Tuning runs with bands 165 MHz apart and 400 MHz/V, counted by point."""

    def __init__(self, monkeypatch, fails=()):
        self.made, self.fails = [], set(fails)
        monkeypatch.setattr(blocks.loop_decks, "tuning_deck", lambda env, band, volts: f"{band} {volts:.4f}")
        monkeypatch.setattr(blocks, "run", self.run)

    def run(self, folder, name, text):
        band, volts = int(text.split()[0]), float(text.split()[1])
        self.made.append((band, round(volts, 4)))
        if (band, round(volts, 4)) in self.fails:
            raise blocks.SimulationError(f"{name} failed")
        return f"frequency = {15.2e9 + 165e6 * band + 400e6 * (volts - blocks.VMID):.6e}\n"


def test_searches_side_by_side_share_each_run(monkeypatch, tmp_path):
    fake = FakeTuning(monkeypatch)
    runs = blocks.TuningRuns()
    alone = blocks.Tuner({}, tmp_path).band(16.0e9)
    made_alone = len(fake.made)

    def search(target):
        return blocks.Tuner({}, tmp_path, runs).band(target)

    bands = blocks.spice.side_by_side([lambda target=target: search(target) for target in (16.0e9, 16.0e9, 15.6e9)])
    assert bands[0] == bands[1] == alone == 5
    assert bands[2] == 2
    assert len(set(fake.made[made_alone:])) == len(fake.made[made_alone:])
    assert set(runs.at_vmid()) >= {5, 2, 8}


def test_failed_run_reaches_every_search_and_is_left_out(monkeypatch, tmp_path):
    FakeTuning(monkeypatch, fails=[(8, blocks.VMID)])
    runs = blocks.TuningRuns()
    with pytest.raises(blocks.SimulationError):
        blocks.Tuner({}, tmp_path, runs).middle(8)
    with pytest.raises(blocks.SimulationError):
        blocks.Tuner({}, tmp_path, runs).middle(8)
    assert runs.at_vmid() == {}


def test_lock_voltage_and_kvco_of_a_straight_band(monkeypatch, tmp_path):
    FakeTuning(monkeypatch)
    vlock, kvco = blocks.Tuner({}, tmp_path).lock(5, 16.1e9)
    assert vlock == pytest.approx(blocks.VMID + (16.1e9 - 15.2e9 - 5 * 165e6) / 400e6)
    assert kvco == pytest.approx(400e6)


def test_runs_alongside_the_lock_points_get_each_point(monkeypatch, tmp_path):
    FakeTuning(monkeypatch)
    monkeypatch.setattr(blocks, "filter_and_wires", lambda env, folder: ({}, {}))
    monkeypatch.setattr(blocks, "measure_point", lambda env, folder, parts, found, band, vlock, kvco, target, trim:
                        {"band": band, "vlock": vlock, "target": target, "pfd_delay": 0.0})
    monkeypatch.setattr(blocks, "divider_delay", lambda env, folder, band, volts:
                        {"hbt": 0.0, "converter": 0.0, "cmos": 0.0})
    seen = []

    def alongside(point):
        seen.append(point)
        return point["band"]

    table = list(range(16))
    points = blocks.measure_targets({}, tmp_path, (15.6e9, 16.4e9), table, alongside=alongside)
    assert [item["alongside"] for item in points] == [item["band"] for item in points]
    for item, point in zip(points, sorted(seen, key=lambda point: point["target"])):
        assert (point["band"], point["vlock"], point["target"]) == (item["band"], item["vlock"], item["target"])
        assert point["trim"] == table[item["band"]] and point["fref"] == item["target"] / blocks.DIVIDE
    assert all(item["alongside_cpu"] == 0 for item in points)
