import math
import re

import numpy as np
import pytest

from kohdelay import studies
from kohdelay.wrdata import MeasureError

STEP = 0.1e-9
RECORD = 4e-6


def grid(record=RECORD, step=STEP):
    return 1e-6 + np.arange(int(round(record / step)) + 1) * step


def cubic(x, k3):
    return x + k3 * x**3


@pytest.mark.parametrize("k3", [-1.5, 0.7])
def test_third_harmonic_of_a_known_cubic(k3):
    time = grid()
    amplitude = 0.1
    vout = cubic(amplitude * np.sin(2 * math.pi * 20e6 * time + 0.4), k3)
    hd3_dbc, vppd = studies.hd3(time, vout)

    # H3 / H1 = (k3 a^2 / 4) / (1 + 3 k3 a^2 / 4)
    expected = abs(k3 * amplitude**2 / 4 / (1 + 3 * k3 * amplitude**2 / 4))
    assert hd3_dbc == pytest.approx(20 * math.log10(expected), abs=1e-3)
    assert vppd == pytest.approx(2 * abs(cubic(amplitude, k3)), rel=1e-3)


def test_intermodulation_of_a_known_cubic():
    time = grid()
    k3, each = -1.5, 0.05
    x = each * (np.sin(2 * math.pi * 19.5e6 * time) + np.sin(2 * math.pi * 20.5e6 * time + 1.1))
    low, high, vppd = studies.im3(time, cubic(x, k3))

    # IM3 / tone = (3 k3 a^2 / 4) / (1 + 9 k3 a^2 / 4)
    expected = 20 * math.log10(abs(0.75 * k3 * each**2 / (1 + 2.25 * k3 * each**2)))
    assert low == pytest.approx(expected, abs=1e-3)
    assert high == pytest.approx(expected, abs=1e-3)
    assert vppd == pytest.approx(4 * each, rel=0.02)

    # a memoryless cubic puts IM3 at the same peak swing 2.5 dB under HD3
    hd3_dbc, _ = studies.hd3(time, cubic(2 * each * np.sin(2 * math.pi * 20e6 * time), k3))
    assert low - hd3_dbc == pytest.approx(20 * math.log10(0.75), abs=0.05)


def test_each_product_against_its_own_tone():
    time = grid()
    k3, first, second = -1.0, 0.08, 0.04
    x = first * np.sin(2 * math.pi * 19.5e6 * time) + second * np.sin(2 * math.pi * 20.5e6 * time)
    low, high, _ = studies.im3(time, cubic(x, k3))

    tone_low = first * (1 + 0.75 * k3 * first**2 + 1.5 * k3 * second**2)
    tone_high = second * (1 + 0.75 * k3 * second**2 + 1.5 * k3 * first**2)
    assert low == pytest.approx(20 * math.log10(abs(0.75 * k3 * first**2 * second / tone_low)),
                                abs=1e-3)
    assert high == pytest.approx(20 * math.log10(abs(0.75 * k3 * second**2 * first / tone_high)),
                                 abs=1e-3)


def test_record_that_is_not_whole_periods():
    time = grid(record=4.03e-6)
    with pytest.raises(MeasureError, match="whole number of periods"):
        studies.hd3(time, np.sin(2 * math.pi * 20e6 * time))


def test_record_whose_largest_line_is_no_tone():
    time = grid()
    vout = 0.01 * np.sin(2 * math.pi * 20e6 * time) + 0.1 * np.sin(2 * math.pi * 7e6 * time)
    with pytest.raises(MeasureError, match="largest line"):
        studies.hd3(time, vout)


# decks

def chain_values():
    section = {"nab": 4, "nba": 1, "nq": 0, "nin": 2, "nd": 1, "ne": 3, "nl": 9,
               "gm": 1.2e-4, "k3": -1.5, "c_a": 1e-12, "c_b": 2e-12}
    return {"run": {"corner": "tt", "code": 12, "temperature": 27.0},
            "chain": {f"c_s{net}": 15e-15 for net in range(4)},
            "follower_in": {"gain": 0.98, "gout": 1e-3},
            "follower_out": {"gain": 0.98, "gout": 1e-3},
            **{f"section{number}": dict(section) for number in (1, 2, 3)}}


def test_two_tones_in_series_on_the_mirrored_source():
    text = studies.chain_netlist(chain_values(), [(0.02, 19.5e6), (0.03, 20.5e6)], "two tones")
    assert text.startswith("* two tones\n")
    assert ".control" not in text
    assert "vsourcep srcp tone1 dc 0 ac 1 sin(0 2.000000e-02 1.950000e+07)" in text
    assert "vtone1 tone1 mid dc 0 sin(0 3.000000e-02 2.050000e+07)" in text
    assert "esourcen srcn mid srcp mid -1" in text


def test_drive_gives_the_named_swing():
    gains = {20e6: 0.9, 19.5e6: 0.8, 20.5e6: 1.0}
    runs = {stem: text for stem, _, _, text in studies.spectra_runs(chain_values(), "tt", gains)}

    def amplitudes(text):
        return [float(value) for value in re.findall(r"sin\(0 (\S+) ", text)]

    # each side carries half the differential source, whose peak is half the swing over the gain
    assert amplitudes(runs["tt_tone_200"]) == pytest.approx([0.2 / 4 / 0.9], rel=1e-6)
    assert amplitudes(runs["tt_pair_200"]) == pytest.approx([0.2 / 8 / 0.8, 0.2 / 8 / 1.0],
                                                            rel=1e-6)
    assert "k3=0.000000000e+00" in runs["tt_tone_floor"]
    assert "k3=-1.500000000e+00" in runs["tt_tone_100"]


# array draws

def test_draws_per_unit_and_per_channel():
    values = chain_values()
    devices = {1: [("a", 100e-15, 0.01, "p"), ("a", 100e-15, 0.01, "n")], 2: [], 3: []}
    rng = np.random.default_rng(7)
    sigma = 0.01
    channels = [studies.draw_channel(values, sigma, devices, rng) for _ in range(4000)]

    def column(case, section, key):
        return np.array([channel[case][f"section{section}"][key] for channel in channels])

    # a path of n units varies as the mean of n draws, and an empty path not at all
    assert np.std(column("units", 1, "scale_ab")) == pytest.approx(sigma / 2, rel=0.05)
    assert np.std(column("units", 1, "scale_ba")) == pytest.approx(sigma, rel=0.05)
    assert np.std(column("units", 1, "scale_l")) == pytest.approx(sigma / 3, rel=0.05)
    assert np.all(column("units", 1, "scale_q") == 1.0)
    assert np.mean(column("units", 2, "scale_ab")) == pytest.approx(1.0, abs=3 * sigma / 2 / 63)
    correlation = np.corrcoef(column("units", 1, "scale_ab"), column("units", 2, "scale_ab"))
    assert abs(correlation[0, 1]) < 0.06

    # one draw a channel moves every path of every section alike
    shared = column("shared", 1, "scale_ab")
    assert np.std(shared) == pytest.approx(sigma, rel=0.05)
    assert np.all(column("shared", 3, "scale_q") == shared)

    # a node takes the mean of its two sides' MIM draws, the same in both readings
    delta = column("units", 1, "c_a") - values["section1"]["c_a"]
    assert np.std(delta) == pytest.approx(100e-15 * 0.01 / math.sqrt(2), rel=0.05)
    assert np.all(column("shared", 1, "c_a") == column("units", 1, "c_a"))
    assert np.all(column("units", 2, "c_a") == values["section2"]["c_a"])


def test_draws_repeat_with_the_seed():
    values = chain_values()
    first = studies.draw_channel(values, 0.01, {1: [], 2: [], 3: []}, np.random.default_rng(3))
    second = studies.draw_channel(values, 0.01, {1: [], 2: [], 3: []}, np.random.default_rng(3))
    assert first == second
    assert "scale_ab" not in values["section1"]


# inputs

MIM_MODEL = """.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
+ w=1 l=1
.param  wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*FORM)}
c1 c0  c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
"""


def kit(tmp_path, form="sw_mm_cmim/sqrt(wc*lc*mult)"):
    folder = tmp_path / studies.KIT_MODELS
    folder.mkdir(parents=True)
    (folder / "models_capacitors.spice").write_text(MIM_MODEL.replace("FORM", form))
    (folder / "models_global.spice").write_text(
        ".param\n+ sw_mm_cnwvc = 1e-3\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor Ca CBCM data\n")
    return tmp_path


def test_mim_mismatch_from_the_kit(tmp_path):
    assert studies.mim_mismatch(kit(tmp_path)) == pytest.approx(4.7e-3)


def test_mim_mismatch_of_another_form(tmp_path):
    with pytest.raises(MeasureError, match="does not scale"):
        studies.mim_mismatch(kit(tmp_path, form="sw_mm_cmim/sqrt(wc*lc)"))


def write_sample(folder, corner, number, gm_us):
    run = folder / "spec" / "model_unit" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"gm_us = {gm_us}\ncin_ff = 62.9\ncout_ff = 29.3\n"
                                     "gout_us = -0.40\nk3 = -1.55\n")


def test_unit_samples(tmp_path):
    for number, gm_us in enumerate((120.0, 121.0, 122.0), 1):
        write_sample(tmp_path, "ss_cold", number, gm_us)
    corner, samples = studies.unit_samples(tmp_path)
    assert corner == "ss_cold"
    assert list(samples["gm_us"]) == [120.0, 121.0, 122.0]
    assert list(samples["k3"]) == [-1.55] * 3


def test_unit_samples_with_a_gap(tmp_path):
    write_sample(tmp_path, "ss_cold", 1, 120.0)
    write_sample(tmp_path, "ss_cold", 3, 121.0)
    with pytest.raises(MeasureError, match="missing"):
        studies.unit_samples(tmp_path)


def test_unit_samples_of_two_corners(tmp_path):
    write_sample(tmp_path, "ss_cold", 1, 120.0)
    write_sample(tmp_path, "tt", 2, 121.0)
    with pytest.raises(MeasureError, match="samples of"):
        studies.unit_samples(tmp_path)
