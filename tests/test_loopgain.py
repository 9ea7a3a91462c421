import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(3, 11, 321)


def injections(gm, driver_impedance, gate_impedance):
    """What the two runs read on a transconductor gm that drives driver_impedance, broken ahead of gate_impedance."""
    driver_ratio = gm * driver_impedance + driver_impedance / gate_impedance
    gate_voltage = -1 / (1 + driver_ratio)
    driver_voltage = gate_voltage + 1
    gate_ratio = gm * gate_impedance + gate_impedance / driver_impedance
    source_current = -gate_ratio / (1 + gate_ratio)
    return driver_voltage, gate_voltage, source_current


def test_tian_gives_the_closed_node_loop_gain():
    s = 2j * np.pi * FREQUENCY
    driver = 1 / (1 / 10e3 + s * 1e-12)
    gate = 1 / (1 / 20e3 + s * 0.5e-12)
    gain = loopgain.tian(*injections(2e-3, driver, gate))
    expected = 2e-3 * driver * gate / (driver + gate)
    assert np.allclose(gain, expected, rtol=1e-9)


def two_poles(gain, first, second, sign=1.0):
    s = 2j * np.pi * FREQUENCY
    return sign * gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_poles():
    # The second pole sits on the crossover, so the margin is 45 degrees less the first pole's residue
    ratio = 1000.0
    gain = math.sqrt(2) * math.sqrt(1 + ratio ** 2)
    crossover, margin = loopgain.phase_margin(FREQUENCY, two_poles(gain, 1e5, 1e8))
    assert crossover == pytest.approx(1e8, rel=0.01)
    assert margin == pytest.approx(180 - 45 - math.degrees(math.atan(ratio)), abs=0.3)


def test_more_margin_with_the_second_pole_further_out():
    near = loopgain.phase_margin(FREQUENCY, two_poles(1000, 1e5, 1e8))[1]
    far = loopgain.phase_margin(FREQUENCY, two_poles(1000, 1e5, 1e9))[1]
    assert far > near + 20


def test_positive_feedback_is_refused():
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(FREQUENCY, two_poles(1000, 1e5, 1e8, sign=-1.0))


def test_no_crossing_gives_none():
    assert loopgain.phase_margin(FREQUENCY, two_poles(0.5, 1e5, 1e8)) is None


NETLIST = """* cells
.subckt bbgm vdd vss a b c
XM1 out cmfb_i vss vss sg13_lv_nmos w=4u l=1u
XM2 out2 cmfb_q vss vss sg13_lv_nmos w=4u l=1u
XM3 cmfb_i x vss vss sg13_lv_nmos w=1u l=1u
XC1 cmfb_i vss cap_cmim w=10u l=10u
.ends bbgm
"""


def test_break_moves_only_the_controlled_gates():
    broken = loopgain.break_loop(NETLIST, "bbgm", "cmfb_i")
    assert "XM1 out cmfb_i_tian vss vss sg13_lv_nmos w=4u l=1u" in broken
    assert "XM3 cmfb_i x vss vss" in broken
    assert "XC1 cmfb_i vss" in broken
    assert "vtian_cmfb_i cmfb_i cmfb_i_tian dc 0 ac 0" in broken
    assert broken.index("vtian_cmfb_i") < broken.index(".ends bbgm")


def test_missing_net_or_cell_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.break_loop(NETLIST, "bbgm", "cmfb_x")
    with pytest.raises(loopgain.LoopError):
        loopgain.break_loop(NETLIST, "mix1", "cmfb_i")


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("1e3 1 0 2 0\n1e4 1 zero 2 0\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read_complex(path, 2)
    with pytest.raises(loopgain.LoopError):
        loopgain.read_complex(tmp_path / "absent.dat", 2)
    path.write_text("1e3 1 0\n1e4 1 0\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read_complex(path, 2)


def test_margins_from_the_log():
    log = ("@n.xdut.xbbgm.xm1.nsg13_lv_nmos[vds] = 2.500000e-01\n@n.xdut.xbbgm.xm1.nsg13_lv_nmos[vdss] = 1.000000e-01\n"
           "@n.xdut.xbbgm.xm2.nsg13_lv_nmos[vds] = 3.000000e-01\n@n.xdut.xbbgm.xm2.nsg13_lv_nmos[vdss] = 2.200000e-01\n")
    sinks = [("xm1", "sg13_lv_nmos"), ("xm2", "sg13_lv_nmos")]
    assert loopgain.operating_margins(log, sinks) == pytest.approx((0.25, 0.08))
    assert loopgain.operating_margins(log.replace("xm1", "xm9").replace("xm2", "xm1").replace("xm9", "xm2"), sinks) == pytest.approx((0.25, 0.08))
    with pytest.raises(loopgain.LoopError):
        loopgain.operating_margins(log.split("\n", 2)[2], sinks)


def test_headroom_devices_are_tails_and_inputs():
    netlist = NETLIST.replace("XM3 cmfb_i x", "XM4 d1 bb_ip s1 vss sg13_lv_nmos w=4u l=1u\nXM5 d2 bb_in s2 vss sg13_lv_nmos w=4u l=1u\nXM3 cmfb_i x")
    assert [name for name, _ in loopgain.headroom_devices(netlist)] == ["xm1", "xm2", "xm4", "xm5"]
    with pytest.raises(loopgain.LoopError):
        loopgain.headroom_devices(NETLIST)


def test_bench_offset_sets_dbb(tmp_path):
    bench = tmp_path / "cmfb.sp"
    bench.write_text("title\n.include x.spice\n.param vdd=1.2 vbb=0.8 dbb=0\nvbbp bb_sp 0 {vbb+dbb}\n.end\n")
    assert ".param vdd=1.2 vbb=0.8 dbb=-0.1" in loopgain.bench_circuit(bench, -0.1)
    assert ".param vdd=1.2 vbb=0.8 dbb=0.1" in loopgain.bench_circuit(bench, 0.1)
    assert ".include" not in loopgain.bench_circuit(bench, 0.1)


def test_bench_without_dbb_fails(tmp_path):
    bench = tmp_path / "cmfb.sp"
    bench.write_text("title\n.param vdd=1.2 vbb=0.8\n.end\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.bench_circuit(bench, 0.1)


def test_committed_bench_has_its_offset():
    assert "dbb=0.1" in loopgain.bench_circuit(offset=0.1)
    assert [name for name, _ in loopgain.CONDITIONS] == ["rest", "crest", "trough"]
