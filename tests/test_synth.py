import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import allpass, figures, run_module
from kohdelay import synth
from kohdelay.wrdata import MeasureError


ESTIMATE = Path(__file__).parent / "cases" / "unit_estimate.toml"
SECOND_CUT_UNIT = Path(__file__).parent / "cases" / "summing" / "unit.toml"


# fit

def test_fit_is_flat_in_band():
    sections = synth.fit()
    gd, pd = synth.worst_error(sections)
    assert gd < 5e-4 and pd < 5e-4
    assert max(synth.worst_error(sections, synth.FIT_HZ)) < 5e-4


def test_bounded_fit_keeps_its_ceiling():
    # above the free fit's largest wr/Q (5.7e8) the ceiling costs nothing
    loose = synth.bounded_fit(6.0e8)
    assert max(synth.worst_error(loose)) < 5e-4
    tight = synth.bounded_fit(3.0e8)
    assert max(2 * math.pi * fr / q for fr, q in tight) <= 3.0e8 * 1.0001
    assert all(q <= synth.Q_MOST * 1.0001 for _, q in tight)
    row = synth.bounded_row(tight)
    assert 0.05 < row["gd_pct"] < 5 and row["gd_pct"] == pytest.approx(row["pd_pct"], rel=0.05)
    assert row["bandwidth"] <= 3.0e8 * 1.0001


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
    section = synth.section_for(counts, fr, q, unit, 0.0, wire=0.0)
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
    fixed = unit.cmfb_c + synth.WIRE_NODE
    assert capacitance["a"] == pytest.approx(3 * unit.cin + unit.cout + fixed)
    assert capacitance["b"] == pytest.approx((1 + 2 + 4) * unit.cin + (3 + 2 + 5) * unit.cout
                                             + fixed)
    assert capacitance["o"] == pytest.approx(3 * unit.cin + (5 + 4 + 3) * unit.cout
                                             + fixed + 1e-13)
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
    section = synth.section_for(counts, *synth.HAND_FIT[0], unit, 0.0, wire=0.0)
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
    path.write_text(ESTIMATE.read_text().replace("gm_us = 330", 'gm_us = "fast"', 1))
    with pytest.raises(MeasureError, match="gm_us is not a number"):
        synth.load_unit("tt", path)
    path.write_text(ESTIMATE.read_text().replace("current_ua = 110", "current_ua = -110", 1))
    with pytest.raises(MeasureError, match="current_ua must be positive"):
        synth.load_unit("tt", path)
    path.write_text(ESTIMATE.read_text().replace("[ff_hot]", "[ff_warm]"))
    with pytest.raises(MeasureError, match="no table"):
        synth.load_unit("ff_hot", path)


def test_unit_file_says_how_it_was_taken(tmp_path):
    # a file without bias and code keys is the second cut's: code 14 on the fixed tail
    old = synth.load_unit("ff_hot", ESTIMATE)
    assert old.bias == "fixed_tail" and old.code == synth.CODE
    raw = synth.load_unit("ff_hot", ESTIMATE, calibrated=False)
    scale = synth.IN_SITU["ff_hot"][2]
    assert old.gm == pytest.approx(raw.gm * scale)

    # under kd_bias the in-situ gm scale is not applied again
    path = tmp_path / "unit.toml"
    path.write_text('bias = "kd_bias"\ncode = 14\n' + ESTIMATE.read_text())
    new = synth.load_unit("ff_hot", path)
    assert new.bias == "kd_bias" and new.gm == pytest.approx(raw.gm)
    assert new.current == pytest.approx(raw.current)
    assert new.cmfb_c == pytest.approx(old.cmfb_c)
    # nor the output conductance shift, which kd_bias already holds
    assert new.gout == pytest.approx(raw.gout)

    # a corner's own code wins over the file's, and at_code starts from it
    path.write_text('bias = "kd_bias"\ncode = 14\n'
                    + ESTIMATE.read_text().replace("[tt]\n", "[tt]\ncode = 12\n", 1))
    at_twelve = synth.load_unit("tt", path)
    assert at_twelve.code == 12
    assert synth.at_code(at_twelve, 12).gm == pytest.approx(at_twelve.gm)

    for text, match in (('bias = "bench"\n', "bias"), ("code = 40\n", "code"),
                        ('code = "14"\n', "code"), ("code = 14.5\n", "code")):
        path.write_text(text + ESTIMATE.read_text())
        with pytest.raises(MeasureError, match=match):
            synth.load_unit("tt", path)


# code table and followers

def test_unit_at_its_own_code_is_unchanged():
    unit = synth.load_unit()
    same = synth.at_code(unit, synth.CODE)
    for name in ("gm", "current", "gout", "cin", "cout", "noise_factor"):
        assert getattr(same, name) == pytest.approx(getattr(unit, name))


def test_unit_at_code_0():
    unit = synth.load_unit("tt", SECOND_CUT_UNIT)
    low = synth.at_code(unit, 0)
    # bench ota at tt: 85.742 uS, 119.14 fF, gout -3.4378 % a side at code 0
    assert low.gm == pytest.approx(unit.gm * 85.742 / 127.0)
    assert low.cin == pytest.approx(unit.cin * 119.14 / 134.09)
    assert low.gout / low.gm * 100 == pytest.approx(unit.gout / unit.gm * 100
                                                    + (-3.4378 + 0.8124) / 2)
    assert low.code == 0
    # between table codes the figures are interpolated
    assert synth.at_code(unit, 2).gm == pytest.approx((low.gm + synth.at_code(unit, 4).gm) / 2)
    with pytest.raises(MeasureError, match="outside"):
        synth.at_code(unit, 32)


def test_input_follower_pole_follows_its_load():
    unit = synth.load_unit(calibrated=False)
    pole = unit.follower_in_pole
    at_bench = unit.follower_in(synth.SF_IN_BENCH_LOAD, [pole])[0]
    assert at_bench == pytest.approx(unit.follower_in_gain / (1 + 1j))
    calibrated = synth.load_unit()
    ohms, own = synth.IN_SITU["tt"][3:5]
    corner = 1 / (2 * math.pi * ohms * (own + 500e-15))
    assert np.angle(calibrated.follower_in(500e-15, [corner])[0]) == pytest.approx(-math.pi / 4)


def test_unit_file_code_table():
    # the third-cut unit carries its own bench ota rows, 121.4 uS at 14 and 76.7 uS at 0
    unit = synth.load_unit("tt")
    assert unit.code_table is not None
    low = synth.at_code(unit, 0)
    assert low.gm == pytest.approx(unit.gm * 76.7 / 121.4)
    assert low.gout / low.gm * 100 == pytest.approx(unit.gout / unit.gm * 100
                                                    + (-2.6 + 1.81) / 2)


def test_unit_file_code_table_must_hold_its_code(tmp_path):
    path = tmp_path / "unit.toml"
    text = synth.UNIT_FILE.read_text()
    path.write_text(text.replace("14 = [121.4", "15 = [121.4", 1))
    with pytest.raises(MeasureError, match="code 14"):
        synth.load_unit("tt", path)
    path.write_text(text.replace("0 = [76.7, 63.1", "0 = [76.7, 63.1, 1", 1))
    with pytest.raises(MeasureError, match="six figures"):
        synth.load_unit("tt", path)


def test_in_situ_corrections():
    raw = synth.load_unit("ff_hot", SECOND_CUT_UNIT, calibrated=False)
    unit = synth.load_unit("ff_hot", SECOND_CUT_UNIT)
    node, shift, scale, *_ = synth.IN_SITU["ff_hot"]
    assert unit.calibrated and not raw.calibrated
    assert unit.gm == pytest.approx(raw.gm * scale)
    assert unit.gout == pytest.approx(raw.gout * scale + shift)
    assert unit.cmfb_c == pytest.approx(raw.cmfb_c + node)
    assert unit.cin == raw.cin and unit.noise_factor == raw.noise_factor


# screening

def test_screened_sets_agree_with_the_section_model():
    unit = synth.load_unit()
    counts = synth.Counts(3, 2, 2, 4, 2, 3, 2)
    sets = synth.Sets(np.array([list(counts.__dict__.values())]), unit, 400e-15)
    total_a, total_b = np.array([1.2e-12]), np.array([2.5e-12])
    section = synth.Section(counts, total_a[0] - sets.parasitic_a[0],
                            total_b[0] - sets.parasitic_b[0], 400e-15)
    frequency = synth.BAND_HZ
    *_, va, vb, vo = sets.solve(total_a, total_b, frequency)
    nodes = section.nodes(unit, frequency)
    assert np.allclose(va[0], nodes[:, 0]) and np.allclose(vb[0], nodes[:, 1])
    assert np.allclose(vo[0], section.response(unit, frequency))
    phase = np.unwrap(np.angle(section.response(unit, frequency)))
    assert np.allclose(sets.phase(total_a, total_b, frequency)[0], phase)


def test_set_fit_finds_the_ideal_capacitance():
    unit = synth.ideal_unit(synth.load_unit())
    fr, q = synth.HAND_FIT[1]
    counts = np.array([[2, 1, 3, 6, 1, 1, 1]])
    sets = synth.Sets(counts, unit, 0.0)
    # lossless, with only the wire loads: the allpass itself
    sets.parasitic_o[:] = 0.0
    total_a, total_b, error = synth.fit_sets(sets, fr, q)
    ideal_a, ideal_b = synth.ideal_capacitance(synth.Counts(*counts[0]), fr, q, unit)
    assert total_a[0] == pytest.approx(ideal_a, rel=1e-4)
    assert total_b[0] == pytest.approx(ideal_b, rel=1e-4)
    assert error[0] < 1e-5


# sizing

@pytest.fixture(scope="module")
def sizing():
    return synth.size(synth.load_unit("tt", ESTIMATE))


def test_sizing_counts(sizing):
    assert len(sizing.counts) == 3
    for counts in sizing.counts:
        assert all(isinstance(value, int) and value >= 1 for value in counts.__dict__.values())
        assert 2 * counts.gd * counts.gq <= counts.ge * counts.gin <= 4 * counts.gd * counts.gq
        assert 1 <= counts.m <= 3
    assert sizing.units == sum(counts.total for counts in sizing.counts)
    assert sizing.current_ma == pytest.approx(sizing.units * sizing.unit.current * 1e3)
    assert sizing.power_mw == pytest.approx((sizing.current_ma + 1.1) * 1.8)


def test_sizing_swing_and_delay(sizing):
    assert sizing.swing <= synth.SWING_LIMIT
    assert sizing.gd_error_pct < 0.5
    assert sizing.pd_error_pct < 1.0
    assert sizing.ripple_db == pytest.approx(sizing.gain_max_db - sizing.gain_min_db)
    assert max(sizing.swings.values()) == sizing.swing
    for figures in sizing.corners.values():
        assert figures.code in synth.CODES
        assert figures.delay_pct < synth.DELAY_PCT


def test_sizing_capacitors(sizing):
    mim = sizing.unit.mim
    least = synth.least_mim(mim)
    for section, (ca, cb) in zip(sizing.chain.sections, sizing.capacitors):
        for array, value in ((ca, section.mim_a), (cb, section.mim_b)):
            assert array.width_um == array.length_um == synth.MIM_UNIT_UM
            assert array.capacitance(mim) == pytest.approx(value)
            assert value >= least * (1 - 1e-3)


def test_sizing_noise_by_corner(sizing):
    assert set(sizing.noise_nv) == set(synth.CORNERS)
    assert sizing.noise_nv["ff_hot"] > sizing.noise_nv["tt"] > sizing.noise_nv["ss_cold"]
    parts = sizing.noise_parts
    assert math.sqrt(sum(value**2 for value in parts.values())) == pytest.approx(
        sizing.noise_nv["tt"], rel=1e-6)


def test_command():
    run = run_module("kohdelay.synth")
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["fit_gd_error_pct"][0] < 0.05
    assert found["fit_band_mean_ns"] == [pytest.approx(25.0, abs=1e-3)]
    for name in ("gd_error_pct", "pd_error_pct", "gain_db", "ripple_db", "noise_nv_tt",
                 "noise_nv_ff_hot", "hd3_dbc", "unit_current_ma", "power_mw", "mim_share_2b",
                 "code_ff_hot"):
        assert len(found[name]) == 1
    for line in run.stdout.splitlines():
        assert " = " not in line or re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line), line


# calibration against the section bench

def test_generated_section_reads_back(sizing, tmp_path):
    from kohdelay import sections
    for index in (1, 2, 3):
        path = tmp_path / f"kd_allpass{index}.spice"
        path.write_text(sections.section_text(index, sizing))
        drawn = synth.read_section(path)
        assert drawn.counts == sizing.counts[index - 1]
        assert drawn.wire == pytest.approx(synth.WIRE_NODE)
        built = drawn.section(sizing.unit.mim, 0.0)
        section = sizing.chain.sections[index - 1]
        assert built.mim_a == pytest.approx(section.mim_a, rel=1e-9)
        assert built.mim_b == pytest.approx(section.mim_b, rel=1e-9)


def test_garbled_section_fails(sizing, tmp_path):
    from kohdelay import sections
    text = sections.section_text(1, sizing)
    path = tmp_path / "kd_allpass1.spice"
    for broken, reason in ((re.sub(r"(?m)^xgq\d+ .*\n", "", text), "missing"),
                           (re.sub(r"(?m)^xcan\d+ .*\n", "", text), "unequal"),
                           (text.replace("cwbn bn vss 10f", "cwbn bn vss 12f"), "wire"),
                           (text.replace(".ends", "xstray bp vss rfoo\n.ends"), "unread")):
        path.write_text(broken)
        with pytest.raises(MeasureError, match=reason):
            synth.read_section(path)
    with pytest.raises(MeasureError, match="no such file"):
        synth.read_section(tmp_path / "none.spice")


def test_own_noise_of_one_section():
    values = {"onoise_spectrum": 5.0, "onoise.m.xsection2.xgq0.xmlp.msky130_fd_pr__nfet_01v8": 3.0,
              "onoise_r.xsection2.xcmfb_b.xrsp.rmain": 0.0,
              "onoise_r.xsection2.xcmfb_b.xrsp.rmain_thermal": 0.0,
              "onoise.m.xfollower2.xmfp.msky130_fd_pr__nfet_01v8_lvt": 4.0,
              "onoise.m.xfollower2.xmfp.msky130_fd_pr__nfet_01v8_lvt.id": 4.0}
    assert synth.own_noise(values, "xsection2") == pytest.approx(9.0)
    values["onoise_spectrum"] = 6.0
    with pytest.raises(MeasureError, match="add to"):
        synth.own_noise(values, "xsection2")
    values["onoise_spectrum"] = 5.0
    with pytest.raises(MeasureError, match="no noise term"):
        synth.own_noise(values, "xsection3")


def test_calibration_against_its_own_model(tmp_path, monkeypatch):
    """Bench files written from the model itself must give a gm scale of 1 and equal
    figures."""
    from test_noisebreak import write_raw
    # the second cut's generated summing-node sections
    netlists = Path(__file__).parent / "cases" / "summing"
    unit = synth.at_code(synth.load_unit(), synth.CODE)
    drawn = [synth.read_section(netlists / f"kd_allpass{k}.spice") for k in (1, 2, 3)]
    frequency = np.linspace(20e6, 30e6, 21)
    for k in (1, 2, 3):
        section = synth.section_model(k, drawn, unit)
        gain = section.response(unit, frequency)
        nodes = section.nodes(unit, frequency)
        load = (drawn[k - 1].counts.gin + drawn[k - 1].counts.gd) * unit.cin + synth.WIRE_CHAIN
        follower = unit.follower_in(load, frequency)
        rows = [" ".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for v in (g, fo, a, b))
                for f, g, fo, a, b in zip(frequency, gain, follower, nodes[:, 0], nodes[:, 1])]
        (tmp_path / f"section{k}_ac.txt").write_text("\n".join(rows) + "\n")
        own = math.sqrt(synth.section_noise(section, unit))
        write_raw(tmp_path / f"section{k}_noise.raw",
                  {"onoise_spectrum": math.hypot(own, 1e-8),
                   f"onoise.m.xsection{k}.xgq0.xmlp.msky130_fd_pr__nfet_01v8": own,
                   f"onoise.m.xfollower{k}.xmfp.msky130_fd_pr__nfet_01v8_lvt": 1e-8})
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    run = run_module("kohdelay.synth", "--calibrate", tmp_path, "--netlists", netlists)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    for k in (1, 2, 3):
        assert found[f"section{k}_gm_scale"] == [pytest.approx(1.0, abs=2e-4)]
        for f in (20, 25, 30):
            assert found[f"section{k}_bench_gain_db_{f}"] == [
                pytest.approx(found[f"section{k}_calibrated_gain_db_{f}"][0], abs=2e-3)]
        assert found[f"section{k}_bench_noise_nv"] == [
            pytest.approx(found[f"section{k}_calibrated_noise_nv"][0], rel=1e-3)]
        assert found[f"section{k}_bench_swing_b"] == [
            pytest.approx(found[f"section{k}_calibrated_swing_b"][0], rel=1e-3)]
        assert found[f"section{k}_bench_follower_deg"] == [
            pytest.approx(found[f"section{k}_calibrated_follower_deg"][0], abs=0.01)]


# capacitively fed form

FED_CASE = Path(__file__).parent / "cases" / "fed_section.spice"


def quiet_followers(unit):
    """A unit with ideal followers: unity gain, no pole, no loss."""
    return synth.Unit(**{**unit.__dict__, "follower_in_gain": 1.0, "follower_in_ohms": 1e-6,
                         "follower_in_own": 0.0, "follower_out_gain": 1.0,
                         "follower_out_pole": 1e15, "follower_out_loss": 0.0})


def ideal_fed(counts, fr, q, unit):
    ca, cb = synth.ideal_fed_totals(counts, fr, q, unit)
    section = synth.FedSection(counts, ca, cb * (1 - counts.k), cb * counts.k, wire=0.0)
    return synth.FedChain([section], wire=0.0, load=0.0)


def test_ideal_fed_section_is_k_times_the_allpass():
    unit = quiet_followers(synth.ideal_unit(synth.load_unit()))
    counts = synth.FedCounts(gab=2, gba=3, gq=3, gqin=2, gbain=2)
    assert counts.matched and counts.k == pytest.approx(2 / 3)
    fr, q = synth.HAND_FIT[0]
    chain = ideal_fed(counts, fr, q, unit)
    frequency = np.arange(1, 81) * 0.5e6
    # the bottom plate sits on the ideal source, so the section sees none of it
    gain = chain.stage_gains(unit, frequency)[0]
    assert np.allclose(gain, 2 / 3 * allpass(frequency, [(fr, q)]), rtol=1e-6, atol=1e-9)
    assert np.allclose(np.abs(gain), 2 / 3, rtol=1e-6)


def test_ideal_fed_section_group_delay():
    unit = quiet_followers(synth.ideal_unit(synth.load_unit()))
    counts = synth.FedCounts(gab=1, gba=4, gq=4, gqin=3, gbain=3)
    fr, q = synth.HAND_FIT[1]
    chain = ideal_fed(counts, fr, q, unit)
    step = 1e3
    phase = np.angle(chain.response(unit, [fr + step])[0] / chain.response(unit, [fr - step])[0])
    # 4 Q / wr at resonance
    assert -phase / (4 * np.pi * step) == pytest.approx(4 * q / (2 * np.pi * fr), rel=1e-6)
    gd, _ = chain.delays(unit, synth.BAND_HZ)
    assert np.allclose(gd, synth.ideal_group_delay(synth.BAND_HZ, [(fr, q)]), rtol=1e-4)


def test_fed_k_must_match_in_both_input_groups():
    assert not synth.FedCounts(2, 3, 3, 2, 1).matched
    assert not synth.FedCounts(2, 3, 3, 3, 3).matched
    assert synth.FedCounts(2, 2, 4, 2, 1).matched


def test_fed_network_noise_agrees_with_the_screen():
    unit = quiet_followers(synth.load_unit("tt", ESTIMATE))
    unit = synth.Unit(**{**unit.__dict__, "cin": 0.0, "cout": 0.0, "cmfb_g": 0.0, "cmfb_c": 0.0})
    counts = synth.FedCounts(gab=2, gba=4, gq=4, gqin=3, gbain=3)
    fr, q = synth.HAND_FIT[2]
    chain = ideal_fed(counts, fr, q, unit)
    for section in chain.sections:
        section.wire = -synth.WIRE_NODE
    *_, psd = synth.fed_section_screen(counts, fr, q, unit, 0.0)
    own = chain.own_noise(unit, 1) / abs(chain.stage_gains(unit, [synth.NOISE_HZ])[0][0])**2
    assert own == pytest.approx(psd, rel=1e-3)


def test_fed_netlist_reads_back():
    mim = synth.read_mim("nom")
    section = synth.read_fed_section(FED_CASE, mim)
    assert section.counts == synth.FedCounts(1, 3, 3, 2, 2)
    assert section.mim_a == pytest.approx(mim.capacitance(6, 6) + mim.capacitance(3.5, 6))
    assert section.mim_b == pytest.approx(mim.capacitance(2, 6))
    assert section.cx == pytest.approx(2 * mim.capacitance(6, 6))
    assert section.wire == pytest.approx(10e-15)


def test_garbled_fed_netlist_fails(tmp_path):
    mim = synth.read_mim("nom")
    text = FED_CASE.read_text()
    path = tmp_path / "kd_allpass2.spice"
    for broken, reason in ((re.sub(r"(?m)^xgbain1 .*\n", "", text), "differ"),
                           (re.sub(r"(?m)^xgq\d+ .*\n", "", text), "missing"),
                           (re.sub(r"(?m)^xcxn1 .*\n", "", text), "unequal"),
                           (text.replace("cwbn outn vss 10f", "cwbn outn vss 12f"), "wire"),
                           (text.replace("w=6 l=6", "w=six l=6", 1), "unread"),
                           (text.replace(".ends", "xstray outp vss rfoo\n.ends"), "unread")):
        path.write_text(broken)
        with pytest.raises(MeasureError, match=reason):
            synth.read_fed_section(path, mim)
    with pytest.raises(MeasureError, match="no such file"):
        synth.read_fed_section(tmp_path / "none.spice", mim)


@pytest.fixture(scope="module")
def fed_sizing():
    # the estimate at code 8 of the second cut's code table, a fixed input with a fed sizing
    unit = synth.at_code(synth.load_unit("tt", ESTIMATE), 8)
    return synth.fed_size(unit, synth.fit(), ESTIMATE)


def test_fed_sizing_keeps_the_mim_rule(fed_sizing):
    assert fed_sizing is not None
    for mim_a, mim_b in fed_sizing.figures["shares"]:
        assert min(mim_a, mim_b) >= synth.MIM_SHARE
    for section in fed_sizing.chain.sections:
        assert section.mim_a > 0 and section.mim_b > 0
    device = fed_sizing.unit.mim.capacitance(synth.FED_MIM_UM, synth.FED_MIM_UM)
    for counts, (_, _, cx) in zip(fed_sizing.counts, fed_sizing.arrays):
        assert counts.matched and cx.odd_width_um == 0 and cx.count >= 1
    whole = fed_sizing.chain.capacitance(fed_sizing.unit)
    for k, section in enumerate(fed_sizing.chain.sections, 1):
        # Cx is K of node b, both floating capacitors on it counted
        assert section.cx == pytest.approx(section.counts.k * whole[f"b{k}"], rel=1e-6)
        assert section.cx / device == pytest.approx(round(section.cx / device))


def test_fed_sizing_refuses_when_node_b_has_no_room():
    unit = synth.at_code(synth.load_unit("tt"), synth.SIZING_CODE)
    # the present unit brings more capacitance to node b than any K leaves room for
    for order in itertools.permutations(synth.fit()):
        assert synth.fed_combinations(order, unit) == []
    assert synth.fed_size(unit, synth.fit(), synth.UNIT_FILE) is None


def test_generated_fed_sections_read_back(fed_sizing, tmp_path):
    from kohdelay import sections
    unit = fed_sizing.unit
    for index in (1, 2, 3):
        path = tmp_path / f"kd_allpass{index}.spice"
        path.write_text(sections.fed_section_text(index, fed_sizing, ESTIMATE, False))
        section = synth.read_fed_section(path, unit.mim)
        built = fed_sizing.chain.sections[index - 1]
        assert section.counts == built.counts
        for name in ("mim_a", "mim_b", "cx"):
            assert getattr(section, name) == pytest.approx(getattr(built, name), rel=1e-9)
    (tmp_path / "kd_gain.spice").write_text(sections.gain_text(fed_sizing, ESTIMATE, False))
    assert synth.read_gain(tmp_path / "kd_gain.spice") == fed_sizing.gain


def test_fed_calibration_against_its_own_model(fed_sizing, tmp_path, monkeypatch):
    """Bench files written from the fed model itself must give equal figures."""
    from kohdelay import sections
    from test_noisebreak import write_raw
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for index in (1, 2, 3):
        (netlists / f"kd_allpass{index}.spice").write_text(
            sections.fed_section_text(index, fed_sizing, ESTIMATE, False))
    (netlists / "kd_gain.spice").write_text(sections.gain_text(fed_sizing, ESTIMATE, False))
    unit = synth.at_code(synth.load_unit(), synth.CODE)
    drawn, stage = synth.drawn_fed(unit, netlists)
    frequency = np.linspace(20e6, 30e6, 21)
    for k in (1, 2, 3):
        chain = (synth.FedChain(drawn[k - 1:k + 1], None, load=0.0) if k < 3
                 else synth.FedChain(drawn[2:], stage))
        voltages = chain.nodes(unit, frequency)
        gain = voltages[:, 2] / voltages[:, 0]
        rows = [" ".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for v in (g, f0, a / f0, b / f0))
                for f, g, f0, a, b in zip(frequency, gain, voltages[:, 0], voltages[:, 1],
                                          voltages[:, 2])]
        (tmp_path / f"section{k}_ac.txt").write_text("\n".join(rows) + "\n")
        own = math.sqrt(chain.own_noise(unit, 1))
        write_raw(tmp_path / f"section{k}_noise.raw",
                  {"onoise_spectrum": math.hypot(own, 1e-8),
                   f"onoise.m.xsection{k}.xgq0.xmlp.msky130_fd_pr__nfet_01v8": own,
                   f"onoise.m.xfollower{k}.xmfp.msky130_fd_pr__nfet_01v8_lvt": 1e-8})
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    run = run_module("kohdelay.synth", "--calibrate", tmp_path, "--netlists", netlists)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    for k in (1, 2, 3):
        for f in (20, 25, 30):
            assert found[f"section{k}_bench_gain_db_{f}"] == [
                pytest.approx(found[f"section{k}_calibrated_gain_db_{f}"][0], abs=2e-3)]
        assert found[f"section{k}_bench_gd_ns"] == [
            pytest.approx(found[f"section{k}_calibrated_gd_ns"][0], rel=1e-3)]
        assert found[f"section{k}_bench_noise_nv"] == [
            pytest.approx(found[f"section{k}_calibrated_noise_nv"][0], rel=1e-3)]
        # the raw model lacks the in-situ corrections, so it must read otherwise
        assert found[f"section{k}_raw_gain_db_25"] != found[f"section{k}_bench_gain_db_25"]


def test_calibration_needs_its_netlists(tmp_path):
    run = run_module("kohdelay.synth", "--calibrate", tmp_path, "--netlists", tmp_path / "none")
    assert run.returncode == 1 and "no such file" in run.stderr
