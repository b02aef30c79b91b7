import math
import re

import numpy as np
import pytest

from conftest import CASES, figures, ngspice, run_module
from kohdelay import loopgain, runner
from kohdelay.wrdata import MeasureError, read_transient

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

FED = (CASES / "kd_allpass_fed.spice").read_text()
GAIN = (CASES / "kd_gain.spice").read_text()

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
    text, units = loopgain.probe_copy(SECTION, "kd_allpass9")
    assert units == {"vcmfb_a": 1, "vcmfb_b": 1, "vcmfb_o": 2}
    lines = text.splitlines()
    assert "xgd1 inp inn outp outn vcmfb_o_units vbl_o" in " ".join(lines)
    assert [line for line in lines if line.startswith("xcmfb_o")][0].split()[4] == "vcmfb_o"
    probes = [line.split()[:3] for line in lines if line.startswith(("vprobe", "iprobe"))]
    assert ["vprobe_vcmfb_a", "vcmfb_a_units", "vcmfb_a"] in probes
    assert ["iprobe_vcmfb_a", "0", "vcmfb_a_units"] in probes
    assert lines.index([line for line in lines if line.startswith("vprobe_vcmfb_o")][0]) \
        < len(lines) - 1
    assert lines[-1].startswith(".ends")


def test_probe_copy_of_the_fed_form_and_the_gain_stage():
    text, units = loopgain.probe_copy(FED, "kd_allpass9")
    assert units == {"vcmfb_a": 3, "vcmfb_b": 5}
    assert "xgqin0 inp inn outn outp vcmfb_b_units vbl_b" in text
    text, units = loopgain.probe_copy(GAIN, "kd_gain")
    assert units == {"vcmfb_o": 5}


@pytest.mark.parametrize("damage", ["xcmfb_b", "xgab0", ".ends", ".subckt"])
def test_probe_copy_refuses_a_section_it_cannot_break(damage):
    text = "\n".join(line for line in SECTION.splitlines() if not line.startswith(damage))
    with pytest.raises(MeasureError):
        loopgain.probe_copy(text, "kd_allpass9")


# the chain and its loops

PRESENT_TOP = """* chain
.subckt kohdelay inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 vdd vss
xbias trim0 trim1 trim2 trim3 trim4 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd vss kd_bias
xinput inp inn s0p s0n vbn vdd vss kd_sf_in
xsection1 s0p s0n s1p s1n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss kd_allpass1
xsection2 s1p s1n s2p s2n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss kd_allpass2
xsection3 s2p s2n s3p s3n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss kd_allpass3
xoutput s3p s3n outp outn vbp vdd vss kd_sf_out
cw0p s0p vss 15f
.ends kohdelay
"""
GAIN_TOP = PRESENT_TOP.replace(
    "xoutput s3p s3n", "xgain s3p s3n s4p s4n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss "
    "kd_gain\nxoutput s4p s4n")


def chain_root(tmp_path, top=PRESENT_TOP, section=SECTION):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "chain.spice").write_text(
        ".include spice/kd_allpass1.spice\n.include spice/kd_allpass2.spice\n"
        ".include spice/kd_allpass3.spice\n.include spice/kohdelay.spice\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "kohdelay.spice").write_text(top)
    for k in (1, 2, 3):
        (tmp_path / "spice" / f"kd_allpass{k}.spice").write_text(
            section.replace("kd_allpass9", f"kd_allpass{k}"))
    (tmp_path / "spice" / "kd_gain.spice").write_text(GAIN)
    return tmp_path


def test_chain_includes_the_copies(tmp_path):
    root = chain_root(tmp_path)
    copies = {f"kd_allpass{s}": tmp_path / f"kd_allpass{s}_probe.spice" for s in (1, 2, 3)}
    text = runner.chain(set(), copies, root)
    for s in (1, 2, 3):
        assert f'.include "{copies[f"kd_allpass{s}"]}"' in text
    assert f'.include "{root / "spice" / "kohdelay.spice"}"' in text
    assert "kd_gain" not in text
    (root / "benches" / "chain.spice").write_text(
        (root / "benches" / "chain.spice").read_text().replace("kd_allpass2", "kd_allpass4"))
    with pytest.raises(MeasureError):
        runner.chain(set(), copies, root)


def test_chain_adds_the_gain_stage(tmp_path):
    root = chain_root(tmp_path, GAIN_TOP)
    text = runner.chain(set(), {}, root)
    lines = text.splitlines()
    gain = lines.index(f'.include "{root / "spice" / "kd_gain.spice"}"')
    assert gain < lines.index(f'.include "{root / "spice" / "kohdelay.spice"}"')


def test_chain_takes_the_gain_stage_out_of_the_top(tmp_path):
    root = chain_root(tmp_path, ".include kd_gain.spice\n" + GAIN_TOP)
    copy = tmp_path / "kd_gain_probe.spice"
    text = runner.chain(set(), {"kd_gain": copy}, root)
    assert f'.include "{copy}"' in text
    assert "kd_gain.spice" not in text.replace(str(copy), "")
    assert "xgain s3p s3n s4p s4n" in text
    (root / "spice" / "kohdelay.spice").write_text(".include other.spice\n" + GAIN_TOP)
    with pytest.raises(MeasureError, match="other.spice"):
        runner.chain(set(), {}, root)


def test_chain_leaves_out_a_section_that_the_cells_define(tmp_path):
    root = chain_root(tmp_path)
    text = runner.chain({"kd_allpass1"}, {}, root)
    assert "kd_allpass1.spice" not in text
    assert f'.include "{root / "spice" / "kd_allpass2.spice"}"' in text


def test_loops_of_the_present_chain(tmp_path):
    found = loopgain.loops(chain_root(tmp_path))
    assert [loop.key for loop in found] == [f"{s}{n}" for s in (1, 2, 3) for n in "abo"]
    one_b, two_o = found[1], found[5]
    assert one_b.top == ("xdut.xsection1.bp", "xdut.xsection1.bn")
    assert two_o.top == ("xdut.s2p", "xdut.s2n") and two_o.vcmfb == "vcmfb_o"


def test_loops_of_the_fed_chain_with_a_gain_stage(tmp_path):
    found = loopgain.loops(chain_root(tmp_path, GAIN_TOP, FED))
    assert [loop.key for loop in found] == ["1a", "1b", "2a", "2b", "3a", "3b", "go"]
    assert found[1].top == ("xdut.s1p", "xdut.s1n")
    assert found[2].top == ("xdut.xsection2.ap", "xdut.xsection2.an")
    assert found[-1].top == ("xdut.s4p", "xdut.s4n") and found[-1].instance == "xgain"


def test_a_block_without_cmfb_has_no_loop(tmp_path):
    root = chain_root(tmp_path, PRESENT_TOP, SECTION.replace("kd_cmfb", "kd_other"))
    with pytest.raises(MeasureError, match="no kd_cmfb"):
        loopgain.loops(root)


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
SENSING = {"vcmfb_a": ("ap", "an"), "vcmfb_b": ("bp", "bn"), "vcmfb_o": ("outp", "outn")}


def test_flat_probe_copy_moves_the_unit_gates_only():
    text, moved = loopgain.flat_probe_copy(FLAT, "kd_allpass9", SENSING)
    assert moved == {"vcmfb_a": 2, "vcmfb_b": 1, "vcmfb_o": 1}
    lines = text.splitlines()
    assert "X0 ap vcmfb_a_units net1 vss" in text and "X1 net2 vcmfb_a_units an vss" in text
    assert "X2 vcmfb_a vcmfb_a ddeg vss" in text and "C0 vcmfb_a vss 3f" in lines
    assert "vprobe_vcmfb_o vcmfb_o_units vcmfb_o dc 0 ac 0" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("damage", ["X3 ", "X6 ", ".ends"])
def test_flat_probe_copy_refuses_a_loop_it_cannot_break(damage):
    text = "\n".join(line for line in FLAT.splitlines() if not line.startswith(damage))
    with pytest.raises(MeasureError):
        loopgain.flat_probe_copy(text, "kd_allpass9", SENSING)


def test_operating_point_lines():
    keys = [f"{s}{n}" for s in (1, 2, 3) for n in "abo"]
    log = "vcm_core_mv 572.9\n" + "".join(f"cm_mv {key} 571.{k}\n" for k, key in enumerate(keys))
    core, nodes = loopgain.operating_point(log, keys)
    assert core == 572.9
    assert nodes["2b"] == 571.4
    with pytest.raises(MeasureError, match="missing"):
        loopgain.operating_point(log.replace("cm_mv 3o", "cm_mv 3x"), keys)
    with pytest.raises(MeasureError, match="garbled"):
        loopgain.operating_point(log.replace("571.4", "nan?"), keys)


# late ripple after a kick

PERIOD = 50e-9


def kick_trace(ring_v=0.0, ring_hz=110e6, decay_s=1e-6, drift_v=0.0, step=0.2e-9):
    """A CM trace with the tone's steady 40 MHz ripple, and ringing or drift from 0.5 us."""
    time = np.arange(0, 1.5e-6 + step / 2, step)
    forced = 1.5e-3 * np.sin(2 * np.pi * 40e6 * time + 0.3) + 0.2e-3 * np.cos(2 * np.pi * 80e6 * time)
    after = np.clip(time - 0.5e-6, 0, None)
    kicked = np.where(time > 0.5e-6, np.exp(-after / decay_s), 0)
    ring = ring_v * kicked * np.sin(2 * np.pi * ring_hz * after)
    return time, 0.57 + forced + ring + drift_v * kicked


def test_steady_tone_ripple_is_not_counted():
    time, trace = kick_trace()
    assert np.ptp(trace[time > 1.0e-6]) > 3e-3
    assert loopgain.late_ripple(time, trace) == loopgain.RIPPLE_FLOOR_V


def test_a_ringing_node_reads_its_ringing():
    # 40 mV of ringing at 110 MHz decaying over 1 us is 2 x 24.3 mV 0.5 us after the kick
    time, trace = kick_trace(ring_v=40e-3)
    ripple = loopgain.late_ripple(time, trace)
    assert 1e-3 < ripple
    assert ripple == pytest.approx(2 * 40e-3 * math.exp(-0.5), rel=0.05)


def test_a_drifting_node_reads_its_drift():
    # 10 mV settling with 1 us: 6.07 mV 0.5 us after the kick, 3.68 mV 1 us after, less the period mean
    time, trace = kick_trace(drift_v=10e-3)
    ripple = loopgain.late_ripple(time, trace)
    assert ripple == pytest.approx(10e-3 * (math.exp(-0.5) - math.exp(-1)), rel=0.1)


def test_twice_the_ringing_reads_twice():
    time, once = kick_trace(ring_v=5e-3)
    _, twice = kick_trace(ring_v=10e-3)
    assert loopgain.late_ripple(time, twice) == pytest.approx(
        2 * loopgain.late_ripple(time, once), rel=0.02)


@pytest.mark.parametrize("damage", ["short", "nan", "backwards", "length"])
def test_late_ripple_refuses_bad_traces(damage):
    time, trace = kick_trace()
    if damage == "short":
        time, trace = time[time < 1.3e-6], trace[time < 1.3e-6]
    elif damage == "nan":
        trace[-3] = np.nan
    elif damage == "backwards":
        time = time[::-1]
    else:
        trace = trace[:-1]
    with pytest.raises(MeasureError):
        loopgain.late_ripple(time, trace)


def test_kick_deck_holds_every_node(tmp_path):
    found = loopgain.loops(chain_root(tmp_path))
    deck = loopgain.kick_deck("header.spice", "cells.spice", "* chain", 31, found[:1], found,
                              "kick.txt")
    lines = deck.splitlines()
    assert lines[0].startswith("* kohdelay kick")
    assert ".param trim_code = 31" in lines
    kicks = [line for line in lines if line.startswith("ikick")]
    assert [line.split()[2] for line in kicks] == ["xdut.xsection1.ap", "xdut.xsection1.an"]
    assert "let cm_3o = (v(xdut.s3p) + v(xdut.s3n))/2" in lines
    assert [line for line in lines if line.startswith("wrdata")][0].split()[2:] == [
        f"cm_{loop.key}" for loop in found]
    assert lines.index([line for line in lines if line.startswith("save")][0]) \
        < lines.index([line for line in lines if line.startswith("tran")][0])
    template = tmp_path / "kick.sp"
    template.write_text(loopgain.KICK_DECK.read_text().replace("@saves", ""))
    with pytest.raises(MeasureError, match="@saves"):
        loopgain.kick_deck("h", "n", "c", 0, found, found, "k.txt", template)


def test_a_ringing_node_reads_over_1_mv_in_ngspice(tmp_path):
    # a tank kicked as the bench kicks, at the bench's time step, and an RC node beside it
    run = ngspice(CASES / "kick_ring.sp", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    time, (ringing, settled) = read_transient(tmp_path / "kick_ring.txt", 2)
    assert loopgain.late_ripple(time, ringing) > 1e-3
    assert loopgain.late_ripple(time, settled) < 1e-5
