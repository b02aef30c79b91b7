import pytest

from kohdelay import biasmismatch
from kohdelay.wrdata import MeasureError

CELLS = """* cells
.subckt kd_bias trim0 vdd vss
XMP3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=14 W=112
.ends
.subckt kd_ota inp inn outp outn
XMINP0 outn inp tailp0 tailp0 sky130_fd_pr__pfet_01v8_lvt L=1 W=18
.ends
"""


def test_every_cell_but_the_bias_is_silenced():
    lines = biasmismatch.silence(CELLS).splitlines()
    bias = lines.index(".subckt kd_bias trim0 vdd vss")
    unit = lines.index(".subckt kd_ota inp inn outp outn")
    assert lines[bias + 1].startswith("XMP3")
    assert lines[unit + 1] == biasmismatch.SILENCE
    assert lines.count(biasmismatch.SILENCE) == 1


def test_sections_are_silenced_and_the_top_is_not():
    chain = biasmismatch.chain_text()
    assert ".include spice/kohdelay.spice" in chain
    for index in (1, 2, 3):
        assert f".include spice/kd_allpass{index}.spice" not in chain
        block = chain.split(f".subckt kd_allpass{index} ")[1]
        assert block.splitlines()[1] == biasmismatch.SILENCE


def test_netlist_without_subcircuits_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        biasmismatch.silence("* nothing\nr1 a b 1k\n")
