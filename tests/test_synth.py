import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import allpass, figures, run_module
from kohdelay import synth
from kohdelay.wrdata import MeasureError


ESTIMATE = Path(__file__).parent / "cases" / "unit_estimate.toml"


@pytest.fixture(scope="module")
def sizing():
    return synth.size(synth.load_unit("tt", ESTIMATE))


# fit

def test_fit_is_flat_in_band():
    sections = synth.fit()
    gd, pd = synth.worst_error(sections)
    assert gd < 5e-4 and pd < 5e-4
    assert max(synth.worst_error(sections, synth.FIT_HZ)) < 5e-4


def test_hand_fit_start():
    gd, pd = synth.worst_error(synth.HAND_FIT)
    assert gd < 5e-4 and pd < 5e-4
    assert synth.band_mean(synth.HAND_FIT) == pytest.approx(25.0, abs=0.01)


def test_formulas_agree_with_the_transfer_function():
    frequency = np.arange(1, 81) * 0.5e6
    phase = np.unwrap(np.angle(allpass(frequency, synth.HAND_FIT)))
    assert np.allclose(synth.ideal_phase(frequency, synth.HAND_FIT), phase, atol=1e-9)
    # 25 ns is -180 deg at 20 MHz
    assert synth.ideal_phase([20e6], synth.HAND_FIT)[0] == pytest.approx(-math.pi, abs=2e-3)
    step = 1.0
    slope = (synth.ideal_phase(frequency + step, synth.HAND_FIT)
             - synth.ideal_phase(frequency - step, synth.HAND_FIT)) / (2 * step)
    assert np.allclose(-slope / (2 * np.pi), synth.ideal_group_delay(frequency, synth.HAND_FIT),
                       rtol=1e-6)


# unit model

def test_ideal_section_is_the_allpass():
    unit = synth.ideal_unit(synth.load_unit())
    counts = synth.Counts(gab=2, gba=1, gq=1, gin=2, gd=5, ge=5, gl=4)
    fr, q = synth.HAND_FIT[0]
    section = synth.section_for(counts, fr, q, unit, 0.0)
    frequency = np.arange(1, 81) * 0.5e6
    expected = 1.25 * allpass(frequency, [(fr, q)])
    assert np.allclose(section.response(unit, frequency), expected, rtol=1e-9)
    assert np.allclose(section.nodes(unit, frequency)[:, 2], expected, rtol=1e-9)
    # node b peaks at M times the input at fr
    assert abs(section.nodes(unit, [fr])[0, 1]) == pytest.approx(2.0, rel=1e-9)


def test_losses_and_parasitics_of_a_section():
    unit = synth.load_unit("tt", ESTIMATE)
    counts = synth.Counts(gab=3, gba=1, gq=2, gin=5, gd=5, ge=4, gl=3)
    capacitance, loss = synth.Section(counts, 0.0, 0.0, 1e-13).parasitic(unit)
    assert capacitance["a"] == pytest.approx(3 * unit.cin + unit.cout + unit.cmfb_c)
    assert capacitance["b"] == pytest.approx((1 + 2 + 4) * unit.cin + (3 + 2 + 5) * unit.cout
                                             + unit.cmfb_c)
    assert capacitance["o"] == pytest.approx(3 * unit.cin + (5 + 4 + 3) * unit.cout
                                             + unit.cmfb_c + 1e-13)
    assert loss["b"] == pytest.approx(10 * unit.gout + unit.cmfb_g)
    assert unit.cmfb_g == pytest.approx(1 / 400e3)


def test_source_alone_gives_its_noise():
    unit = synth.load_unit()
    quiet = synth.Unit(**{**unit.__dict__, "noise_factor": 0.0, "cmfb_g": 0.0,
                          "follower_in_noise": 0.0, "follower_out_noise": 0.0})
    counts = [synth.Counts(1, 1, 1, 2, 1, 1, 1)] * 3
    chain = synth.chain_for(counts, synth.HAND_FIT, quiet)
    # 2 x 50 ohm at 300.15 K
    assert synth.input_noise(chain, quiet) == pytest.approx(1.2876e-9, rel=1e-3)


def test_output_node_noise():
    unit = synth.ideal_unit(synth.load_unit())
    counts = synth.Counts(1, 1, 1, 2, 2, 2, 2)
    section = synth.section_for(counts, *synth.HAND_FIT[0], unit, 0.0)
    impedance = section.transimpedance(unit, [25e6])[0]
    assert abs(impedance[2]) == pytest.approx(1 / (2 * unit.gm), rel=1e-9)


def test_third_harmonic_grows_with_the_square_of_the_swing():
    unit = synth.load_unit()
    chain = synth.chain_for([synth.Counts(2, 1, 1, 2, 1, 1, 1)] * 3, synth.HAND_FIT, unit)
    full = synth.hd3_estimate(chain, unit)
    half = synth.hd3_estimate(chain, unit, output_vppd=synth.OUTPUT_VPPD / 2)
    assert full - half == pytest.approx(20 * math.log10(4), abs=1e-6)


# kit and unit data

def test_mim_parameters_from_the_kit():
    nominal, high, low = (synth.read_mim(name) for name in ("nom", "high", "low"))
    assert nominal.area_f_per_um2 == pytest.approx(2.0e-15)
    assert nominal.edge_um == pytest.approx(0.15)
    assert high.area_f_per_um2 == pytest.approx(2.23e-15)
    assert low.edge_um == pytest.approx(0.055)
    assert nominal.capacitance(10, 10) == pytest.approx(2e-15 * 10.15**2)


@pytest.mark.parametrize("picofarads", [0.3, 1.0, 2.0415, 4.1, 0.211])
def test_mim_array(picofarads):
    mim = synth.read_mim("nom")
    array = synth.mim_array(picofarads * 1e-12, mim)
    assert array.width_um == array.length_um == synth.MIM_UNIT_UM
    assert array.odd_width_um == 0 or array.odd_width_um >= synth.MIM_LEAST_UM
    assert array.capacitance(mim) == pytest.approx(picofarads * 1e-12, rel=2e-3)


def test_unit_file_corners(tmp_path):
    for corner in synth.CORNERS:
        unit = synth.load_unit(corner)
        assert unit.gm > 0 and unit.noise_factor > 0
    path = tmp_path / "unit.toml"
    path.write_text(ESTIMATE.read_text().replace("gm_us = 330\n", "", 1))
    with pytest.raises(MeasureError, match="gm_us"):
        synth.load_unit("tt", path)
    path.write_text("[tt]\ngm_us = \n")
    with pytest.raises(MeasureError):
        synth.load_unit("tt", path)
    with pytest.raises(MeasureError, match="no such file"):
        synth.load_unit("tt", tmp_path / "none.toml")


# sizing

def test_sizing_counts(sizing):
    assert len(sizing.counts) == 3
    for counts in sizing.counts:
        assert all(isinstance(value, int) and value >= 1 for value in counts.__dict__.values())
        assert counts.allpass
        assert 1.5 <= counts.m <= 2.5
    assert sizing.units == sum(counts.total for counts in sizing.counts)
    assert sizing.current_ma == pytest.approx(sizing.units * 0.110)
    assert sizing.power_mw == pytest.approx(sizing.current_ma * 1.8)


def test_sizing_swing_and_delay(sizing):
    assert sizing.swing <= synth.SWING_LIMIT
    assert sizing.gd_error_pct < 0.05
    assert sizing.pd_error_pct < 0.05
    assert abs(sizing.gain_db) < 1.0
    assert sizing.ripple_db == pytest.approx(sizing.gain_max_db - sizing.gain_min_db)


def test_sizing_capacitors(sizing):
    mim = sizing.unit.mim
    for section, (ca, cb) in zip(sizing.chain.sections, sizing.capacitors):
        for array, value in ((ca, section.mim_a), (cb, section.mim_b)):
            assert array.width_um == array.length_um == synth.MIM_UNIT_UM
            assert array.capacitance(mim) == pytest.approx(value)


def test_sizing_noise_by_corner(sizing):
    assert set(sizing.noise_nv) == set(synth.CORNERS)
    # the trim lowers gm with the MIM at ff_hot, and it is hot
    assert sizing.noise_nv["ff_hot"] > sizing.noise_nv["tt"] > sizing.noise_nv["ss_cold"]


def test_command():
    run = run_module("kohdelay.synth")
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["fit_gd_error_pct"][0] < 0.05
    assert found["fit_band_mean_ns"] == [pytest.approx(25.0, abs=1e-3)]
    for name in ("gd_error_pct", "pd_error_pct", "gain_db", "ripple_db", "noise_nv_tt",
                 "noise_nv_ff_hot", "hd3_dbc", "unit_current_ma", "unit_power_mw"):
        assert len(found[name]) == 1
    for line in run.stdout.splitlines():
        assert " = " not in line or re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line), line
