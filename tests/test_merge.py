import pytest

from kohdelay import merge
from kohdelay.wrdata import MeasureError

EXTRACTED = """* a cell, extracted
.subckt cell a b vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=2
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=4 l=2
X3 a b vss sky130_fd_pr__res_high_po_0p35 l=87
X4 b a vss sky130_fd_pr__res_high_po_0p35 l=87
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 vss a sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 a b 1.5f
.ends
"""


def test_parallel_devices_become_one():
    text, before, after = merge.merge(EXTRACTED)
    assert (before, after) == (7, 5)
    lines = text.splitlines()
    fingers = [line for line in lines if line.startswith("X0 ")][0].split()
    assert fingers[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    # a holds 0.725 + 0.725 of diffusion, b holds 1.45 + 0.725, over two fingers
    assert "ad=0.725" in fingers and "as=1.0875" in fingers
    assert "mult=2" in fingers and "m=2" in fingers
    assert [line for line in lines if line.startswith("X2 ")][0].endswith("mult=1 m=1")
    assert "sky130_fd_pr__res_high_po_0p35 l=87 mult=2 m=2" in text
    # a MIM keeps its plates in order, so the two are not merged
    assert sum("cap_mim" in line for line in lines) == 2
    assert "C0 a b 1.5f" in lines and lines[-1] == ".ends"


@pytest.mark.parametrize("line, reason", [
    ("X9 a b sky130_fd_pr__res_xhigh_po_0p35 l=8", "unknown kind"),
    ("X9 a g b sky130_fd_pr__nfet_01v8 w=1 l=1", "terminals"),
    ("X9 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1.5", "whole count"),
    ("X9 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2", "mult and m"),
    ("X9 a g b vss sky130_fd_pr__nfet_01v8 w=1 l", "name=value"),
])
def test_a_line_it_cannot_read_fails(line, reason):
    with pytest.raises(MeasureError, match=reason):
        merge.merge(EXTRACTED.replace(".ends", line + "\n.ends"))
