import pytest

from kohdelay import biasloop
from kohdelay.wrdata import MeasureError

NETLIST = """* cells
.subckt kd_bias trim0 vcm tl0 vdd vss
XMV1 vy vx vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=20
XMV2 vz vy vx vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20
.ends
.subckt kd_ota inp inn
.ends
"""


def test_probe_sits_at_the_mv2_gate_alone():
    copy = biasloop.probe_copy(NETLIST)
    lines = copy.splitlines()
    assert lines[0].startswith(".subckt kd_bias_probe ")
    assert "XMV2 vz vy_gate vx vss" in copy
    assert "XMV1 vy vx vss vss" in copy
    assert "vprobe vy_gate vy dc 0 ac 0" in lines
    assert "iprobe 0 vy_gate dc 0 ac 0" in lines
    assert lines[-1] == ".ends"
    assert "kd_ota" not in copy


def test_missing_device_fails():
    with pytest.raises(MeasureError, match="no single xmv2"):
        biasloop.probe_copy(NETLIST.replace("XMV2", "XMV9"))


def test_moved_gate_fails():
    with pytest.raises(MeasureError, match="not vy"):
        biasloop.probe_copy(NETLIST.replace("XMV2 vz vy vx", "XMV2 vz vq vx"))


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no single kd_bias"):
        biasloop.probe_copy(NETLIST.replace("kd_bias", "kd_core"))
