import math
import re

import numpy as np
import pytest

from conftest import CASES, figures, ngspice, run_module
from kohdelay import loopgain, runner
from kohdelay.wrdata import MeasureError

# the values of tests/cases/loop_probe.sp
DECK = dict(gm1=1e-3, r1=100e3, c1=1.59e-12, gm2=1e-3, r2=1e3, c2=0.8e-12, g0=0.1e-3,
            r0=10e3, c0=1e-15, rl=1e6, cl=1e-15, cm=1e-21, rf=1e3, cf=1e-15)
THREE_POLES = dict(c0=53e-15)
INNER_LOOP = dict(cm=0.4e-12, cf=1 / (2 * math.pi * 1e3 * 50e6))


def admittances(frequency, values):
    """y11, y12 and y22 of the deck's loop at the break, from its elements."""
    s = 2j * math.pi * np.asarray(frequency)
    p = {**DECK, **values}
    z1 = p["r1"] / (1 + s * p["r1"] * p["c1"])
    z2 = p["r2"] / (1 + s * p["r2"] * p["c2"])
    filtered = 1 / (1 + s * p["rf"] * p["cf"])
    y11 = 1 / p["r0"] + s * (p["c0"] + p["cm"])
    y22 = 1 / p["rl"] + s * p["cl"]
    outer = p["g0"] * p["gm1"] * p["gm2"] * z1 * z2
    inner = s * p["cm"] * p["gm1"] * z1 * filtered
    return y11, outer, inner, y22


def analytic(frequency, values):
    """The loop gain of the deck, both paths through the break."""
    y11, outer, inner, y22 = admittances(frequency, values)
    return (outer + inner) / (y11 + y22)


def hidden(frequency, values):
    """What a break at the g0 input gives: the outer loop with the inner loop closed."""
    y11, outer, inner, y22 = admittances(frequency, values)
    return outer / (y11 + y22 + inner)


def analytic_margin(gain, low=1e3, high=1e10):
    """Crossing and margin of an analytic loop gain, by bisection on a fine grid."""
    frequency = np.logspace(math.log10(low), math.log10(high), 20001)
    level = np.log(np.abs(gain(frequency)))
    k = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    assert len(k) == 1
    a, b = frequency[k[0]], frequency[k[0] + 1]
    for _ in range(60):
        middle = math.sqrt(a * b)
        if abs(gain(middle)) > 1:
            a = middle
        else:
            b = middle
    phase = np.degrees(np.unwrap(np.angle(gain(np.append(frequency[:k[0] + 1], a)))))
    return a, 180 + phase[-1]


def run_deck(tmp_path, **values):
    text = (CASES / "loop_probe.sp").read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name} = \S+", f"{name} = {value!r}", text)
        assert count == 1
    deck = tmp_path / "loop_probe.sp"
    deck.write_text(text)
    run = ngspice(deck, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return tmp_path / "loop_v.txt", tmp_path / "loop_i.txt"


def probe_runs(frequency, y11, y12, y21, y22):
    """What the probe reads on a two-port, 1 V injected and then 1 A, as wrdata rows."""
    total = y11 + y12 + y21 + y22
    v_a = -(y12 + y22) / total
    v_b = (y11 + y21) / total
    current = -(y11 * y22 - y12 * y21) / total
    voltage_run = (v_a, v_b, current)
    current_run = (1 / total, 1 / total, (y11 + y12) / total)
    return voltage_run, current_run


def write_run(path, frequency, vectors):
    with open(path, "w") as file:
        for k, f in enumerate(frequency):
            file.write("".join(f" {f:.10e}  {v[k].real:.10e}  {v[k].imag:.10e} "
                               for v in vectors) + "\n")
    return path


def single_pole(frequency, dc=100.0, pole=1e6, extra=1e12):
    s = 2j * math.pi * frequency
    return dc / ((1 + s / (2 * math.pi * pole)) * (1 + s / (2 * math.pi * extra)))


GRID = np.logspace(2, 10, 321)


# known answers from ngspice

@pytest.mark.parametrize("values", [{}, THREE_POLES, INNER_LOOP],
                         ids=["two poles", "three poles", "inner loop"])
def test_ideal_loop(tmp_path, values):
    voltage, current = run_deck(tmp_path, **values)
    frequency, gain, found = loopgain.measure(voltage, current)
    expected = analytic(frequency, values)
    assert np.allclose(gain, expected, rtol=1e-3)
    at, margin = analytic_margin(lambda f: analytic(f, values))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(at, rel=0.01)
    assert loopgain.margin(found) == pytest.approx(margin, abs=1.0)


def test_inner_loop_is_not_hidden(tmp_path):
    # broken where only the outer loop crosses, this loop reads 86 deg; it has 35
    _, margin = analytic_margin(lambda f: analytic(f, INNER_LOOP))
    _, outer_only = analytic_margin(lambda f: hidden(f, INNER_LOOP))
    assert margin < 40 < 80 < outer_only
    _, _, found = loopgain.measure(*run_deck(tmp_path, **INNER_LOOP))
    assert loopgain.margin(found) == pytest.approx(margin, abs=1.0)


def test_flipped_sign_fails(tmp_path):
    voltage, current = run_deck(tmp_path, g0=-0.1e-3)
    with pytest.raises(MeasureError, match="not negative feedback"):
        loopgain.measure(voltage, current)


def test_command_prints_the_margin(tmp_path):
    voltage, current = run_deck(tmp_path)
    run = run_module("kohdelay.loopgain", "measure", voltage, current)
    assert run.returncode == 0, run.stderr
    _, margin = analytic_margin(lambda f: analytic(f, {}))
    assert figures(run.stdout)["pm_deg"] == [pytest.approx(margin, abs=1.0)]


# the probe combination on two-ports with a known return ratio

def test_tian_gives_the_return_ratio_of_a_bilateral_break():
    s = 2j * math.pi * GRID
    y11 = 1e-4 + s * 1e-13
    y22 = 2e-5 + s * 3e-13
    y12 = 5e-3 / (1 + s / 6e6)
    y21 = -1e-5 - s * 2e-14
    voltage_run, current_run = probe_runs(GRID, y11, y12, y21, y22)
    gain = loopgain.tian(voltage_run, current_run)
    assert np.allclose(gain, (y12 - y21) / (y11 + y22 + 2 * y21), rtol=1e-9)


def test_twice_the_gain_reads_twice(tmp_path):
    s = 2j * math.pi * GRID
    y11, y22 = 1e-4 + s * 1e-13, 1e-5 + s * 1e-13
    for scale in (1, 2):
        voltage_run, current_run = probe_runs(GRID, y11, scale * 1e-2 / (1 + s / 1e5), 0, y22)
        voltage = write_run(tmp_path / f"v{scale}.txt", GRID, voltage_run)
        current = write_run(tmp_path / f"i{scale}.txt", GRID, current_run)
        _, gain, _ = loopgain.measure(voltage, current)
        if scale == 1:
            first = gain
    assert np.allclose(gain, 2 * first, rtol=1e-6)


# crossings

def test_single_pole():
    found = loopgain.crossings(GRID, single_pole(GRID))
    at = 1e6 * math.sqrt(100**2 - 1)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(at, rel=1e-4)
    assert found[0][1] == pytest.approx(180 - math.degrees(math.atan(at / 1e6)), abs=0.01)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_of_several_crossings(order):
    # |T| crosses 1 at 1 kHz, 100 kHz and 10 MHz, with the phase falling or rising in log f
    decades = np.log10(GRID)
    level = -0.5 * (decades - 3) * (decades - 5) * (decades - 7)
    if order == "worst last":
        phase = -20 - 20 * (decades - 2)
        expected = [140, 100, 60]
    else:
        phase = -120 + 10 * (decades - 2)
        expected = [70, 90, 110]
    found = loopgain.crossings(GRID, np.exp(level) * np.exp(1j * np.radians(phase)))
    assert [f for f, _ in found] == pytest.approx([1e3, 1e5, 1e7], rel=1e-3)
    assert [pm for _, pm in found] == pytest.approx(expected, abs=0.01)
    assert loopgain.margin(found) == pytest.approx(min(expected), abs=0.01)


def test_negative_margin_is_kept():
    s = 2j * math.pi * GRID
    gain = 1e4 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e6))**2)
    assert loopgain.margin(loopgain.crossings(GRID, gain)) < 0


@pytest.mark.parametrize("scale, reason", [(1e-3, "below 1"), (1e12, "above 1")])
def test_no_crossing_fails(scale, reason):
    with pytest.raises(MeasureError, match=reason):
        loopgain.crossings(GRID[:200], scale * single_pole(GRID[:200]))


def test_flipped_sign_in_data_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        loopgain.crossings(GRID, -single_pole(GRID))


def test_coarse_grid_fails():
    coarse = np.logspace(2, 10, 9)
    s = 2j * math.pi * coarse
    gain = 1e4 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e6))**3)
    with pytest.raises(MeasureError, match="too coarse"):
        loopgain.crossings(coarse, gain)


# files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        loopgain.measure(tmp_path / "loop_v.txt", tmp_path / "loop_i.txt")
    run = run_module("kohdelay.loopgain", "measure", tmp_path / "loop_v.txt",
                     tmp_path / "loop_i.txt")
    assert run.returncode == 1
    assert "pm_deg" not in run.stdout


@pytest.mark.parametrize("damage", ["nan", "columns", "word", "short", "frequency"])
def test_garbled_file_fails(tmp_path, damage):
    voltage, current = run_deck(tmp_path)
    lines = voltage.read_text().splitlines()
    if damage == "nan":
        lines[40] = lines[40].replace(lines[40].split()[1], "nan", 1)
    elif damage == "columns":
        lines[40] = " ".join(lines[40].split()[:6])
    elif damage == "word":
        lines[40] = lines[40].replace(lines[40].split()[4], "oops", 1)
    elif damage == "short":
        lines = lines[:5]
    elif damage == "frequency":
        fields = lines[40].split()
        fields[3] = "1.0e+00"
        lines[40] = " ".join(fields)
    voltage.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        loopgain.measure(voltage, current)


# probe copies

SECTION = """* a section
.subckt kd_allpass9 inp inn outp outn tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss
xgab0 ap an bp bn vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgba0 bp bn an ap vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgd0 inp inn outp outn vcmfb_o vbl_o tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgd1 inp inn outp outn vcmfb_o vbl_o tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xcmfb_a ap an vcm_core vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_cmfb
xcmfb_b bp bn vcm_core vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_cmfb
xcmfb_o outp outn vcm_core vcmfb_o vbl_o tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_cmfb
.ends kd_allpass9
"""


def test_probe_copy_moves_the_unit_gates():
    text, units = loopgain.probe_copy(SECTION, 9)
    assert units == {"a": 1, "b": 1, "o": 2}
    lines = text.splitlines()
    assert "xgd1 inp inn outp outn vcmfb_o_units vbl_o" in " ".join(lines)
    assert [line for line in lines if line.startswith("xcmfb_o")][0].split()[4] == "vcmfb_o"
    probes = [line.split()[:3] for line in lines if line.startswith(("vprobe", "iprobe"))]
    assert ["vprobe_a", "vcmfb_a_units", "vcmfb_a"] in probes
    assert ["iprobe_a", "0", "vcmfb_a_units"] in probes
    assert lines.index([line for line in lines if line.startswith("vprobe_o")][0]) < len(lines) - 1
    assert lines[-1].startswith(".ends")


@pytest.mark.parametrize("damage", ["xcmfb_b", "xgab0", ".ends", ".subckt"])
def test_probe_copy_refuses_a_section_it_cannot_break(damage):
    text = "\n".join(line for line in SECTION.splitlines() if not line.startswith(damage))
    with pytest.raises(MeasureError):
        loopgain.probe_copy(text, 9)


def chain_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "chain.spice").write_text(
        ".include spice/kd_allpass1.spice\n.include spice/kd_allpass2.spice\n"
        ".include spice/kd_allpass3.spice\n.include spice/kohdelay.spice\n")
    return tmp_path


def test_chain_includes_the_copies(tmp_path):
    root = chain_root(tmp_path)
    copies = {s: tmp_path / f"kd_allpass{s}_probe.spice" for s in (1, 2, 3)}
    text = runner.chain(set(), copies, root)
    for s in (1, 2, 3):
        assert f'.include "{copies[s]}"' in text
    assert f'.include "{root / "spice" / "kohdelay.spice"}"' in text
    (root / "benches" / "chain.spice").write_text(
        (root / "benches" / "chain.spice").read_text().replace("kd_allpass2", "kd_allpass4"))
    with pytest.raises(MeasureError):
        runner.chain(set(), copies, root)


def test_chain_leaves_out_a_section_that_the_cells_define(tmp_path):
    root = chain_root(tmp_path)
    text = runner.chain({"kd_allpass1"}, {}, root)
    assert "kd_allpass1.spice" not in text
    assert f'.include "{root / "spice" / "kd_allpass2.spice"}"' in text


FLAT = """.subckt kd_allpass9 inp inn outp outn vdd vss
X0 ap vcmfb_a net1 vss sky130_fd_pr__nfet_01v8 w=5 l=2 mult=2 m=2
X1 net2 vcmfb_a an vss sky130_fd_pr__nfet_01v8 w=5 l=2
X2 vcmfb_a vcmfb_a ddeg vss sky130_fd_pr__nfet_01v8 w=5 l=2
X3 bp vcmfb_b net3 vss sky130_fd_pr__nfet_01v8 w=5 l=2
X4 vcmfb_b vcmfb_b ddeg2 vss sky130_fd_pr__nfet_01v8 w=5 l=2
X5 outn vcmfb_o net4 vss sky130_fd_pr__nfet_01v8 w=5 l=2
X6 vcmfb_o vcmfb_o ddeg3 vss sky130_fd_pr__nfet_01v8 w=5 l=2
C0 vcmfb_a vss 3f
.ends
"""


def test_flat_probe_copy_moves_the_unit_gates_only():
    text, moved = loopgain.flat_probe_copy(FLAT, 9)
    assert moved == {"a": 2, "b": 1, "o": 1}
    lines = text.splitlines()
    assert "X0 ap vcmfb_a_units net1 vss" in text and "X1 net2 vcmfb_a_units an vss" in text
    assert "X2 vcmfb_a vcmfb_a ddeg vss" in text and "C0 vcmfb_a vss 3f" in lines
    assert "vprobe_o vcmfb_o_units vcmfb_o dc 0 ac 0" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("damage", ["X3 ", "X6 ", ".ends"])
def test_flat_probe_copy_refuses_a_loop_it_cannot_break(damage):
    text = "\n".join(line for line in FLAT.splitlines() if not line.startswith(damage))
    with pytest.raises(MeasureError):
        loopgain.flat_probe_copy(text, 9)


def test_operating_point_lines():
    keys = [f"{s}{n}" for s in (1, 2, 3) for n in "abo"]
    log = "vcm_core_mv 572.9\n" + "".join(f"cm_mv {key} 571.{k}\n" for k, key in enumerate(keys))
    core, nodes = loopgain.operating_point(log)
    assert core == 572.9
    assert nodes["2b"] == 571.4
    with pytest.raises(MeasureError, match="missing"):
        loopgain.operating_point(log.replace("cm_mv 3o", "cm_mv 3x"))
    with pytest.raises(MeasureError, match="garbled"):
        loopgain.operating_point(log.replace("571.4", "nan?"))
