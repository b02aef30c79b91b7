import math

import pytest

from conftest import CASES, figures, ngspice, run_module
from kohdelay import noisebreak
from kohdelay.wrdata import MeasureError

BOLTZMANN = 1.380649e-23


def write_raw(path, values):
    names = list(values)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{k + 1}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t2.500000000000000e+07"]
    lines += [f"\t{values[name]:.15e}" for name in names]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_divider_against_hand_figures(tmp_path):
    deck = tmp_path / "noise_divider.sp"
    deck.write_text((CASES / "noise_divider.sp").read_text())
    run = ngspice(deck, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    groups, total = noisebreak.breakdown(noisebreak.read_raw(tmp_path / "breakdown.raw"))

    # gain 1/3: each series resistor refers 4kTR to the input, the shunt one four times that
    unit = 2e9 * math.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    assert groups["source"] == pytest.approx(unit, rel=1e-3)
    assert groups["input_followers"] == pytest.approx(unit, rel=1e-3)
    assert groups["output_followers"] == pytest.approx(2 * unit, rel=1e-3)
    assert total == pytest.approx(math.sqrt(6) * unit, rel=1e-3)


def section_values(gain=0.5):
    # output densities in V/rtHz of units on each node type, and their total
    values = {
        "onoise.m.xdut.xsection1.xgba0.xmlp.msky130_fd_pr__nfet_01v8": 3e-9,
        "onoise.m.xdut.xsection1.xgba0.xmlp.msky130_fd_pr__nfet_01v8.id": 3e-9,
        "onoise_r.xdut.xsection2.xgq1.xrd0.rbody": 4e-9,
        "onoise_r.xdut.xsection2.xgq1.xrd0.rbody_thermal": 4e-9,
        "onoise.m.xdut.xsection2.xcmfb_b.xmas.msky130_fd_pr__pfet_01v8_lvt": 3e-9,
        "onoise.m.xdut.xsection3.xge0.xminp0.msky130_fd_pr__pfet_01v8_lvt": 12e-9,
        "onoise_rload": 5e-9,
    }
    output = math.sqrt(3e-9**2 + 4e-9**2 + 3e-9**2 + 12e-9**2 + 5e-9**2)
    values["onoise_spectrum"] = output
    values["inoise_spectrum"] = output / gain
    return values


def test_groups_follow_the_driven_node(tmp_path):
    raw = write_raw(tmp_path / "breakdown.raw", section_values())
    run = run_module("kohdelay.noisebreak", raw)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    # input-referred: twice the output density over the gain of 0.5
    assert found["vn_section1_node_a_nv"] == [pytest.approx(12.0)]
    assert found["vn_section2_node_b_nv"] == [pytest.approx(20.0)]
    assert found["vn_section3_output_nv"] == [pytest.approx(48.0)]
    assert found["vn_load_nv"] == [pytest.approx(20.0)]


def test_terms_that_miss_the_total_fail(tmp_path):
    values = section_values()
    values["onoise_spectrum"] *= 1.1
    with pytest.raises(MeasureError, match="add to"):
        noisebreak.breakdown(noisebreak.read_raw(write_raw(tmp_path / "b.raw", values)))


def test_unknown_instance_fails(tmp_path):
    values = section_values()
    values["onoise.m.xdut.xsection1.xspare0.xm1.msky130_fd_pr__nfet_01v8"] = 0.0
    with pytest.raises(MeasureError, match="neither a unit"):
        noisebreak.breakdown(noisebreak.read_raw(write_raw(tmp_path / "b.raw", values)))


def test_missing_file_fails(tmp_path):
    run = run_module("kohdelay.noisebreak", tmp_path / "absent.raw")
    assert run.returncode == 1
    assert "no such file" in run.stderr


def test_cut_file_fails(tmp_path):
    raw = write_raw(tmp_path / "breakdown.raw", section_values())
    text = raw.read_text().splitlines()
    raw.write_text("\n".join(text[:-2]) + "\n")
    run = run_module("kohdelay.noisebreak", raw)
    assert run.returncode == 1
    assert "values for" in run.stderr
    assert run.stdout == ""
