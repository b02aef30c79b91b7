import math

import numpy as np
import pytest

from conftest import (AC_GRID, CASES, allpass, delay_line, figures, ngspice, run_module,
                      write_ac)
from kohdelay import acdelay, synth
from kohdelay.wrdata import MeasureError

FITTED = ((69.6928e6, 1.21721), (47.1890e6, 0.520015), (56.1165e6, 0.685458))


def sweep_of(tmp_path, response, frequency=AC_GRID, name="ac.txt"):
    return acdelay.Sweep(write_ac(tmp_path / name, frequency, response))


# known answers

def test_allpass_gives_its_group_delay(tmp_path):
    sweep = sweep_of(tmp_path, allpass(AC_GRID, FITTED))
    wide = sweep.index(acdelay.WIDE_MHZ)
    expected = synth.ideal_group_delay(acdelay.WIDE_MHZ * 1e6, FITTED) * 1e9
    assert np.max(np.abs(sweep.gd_ns[wide] / expected - 1)) < 1e-5
    assert np.max(np.abs(sweep.pd_error_pct(wide))) < 0.01


@pytest.mark.parametrize("delay_ns", [24.8, 25.2])
def test_pure_delay(tmp_path, delay_ns):
    sweep = sweep_of(tmp_path, delay_line(AC_GRID, delay_ns * 1e-9))
    band = sweep.index(acdelay.BAND_MHZ)
    assert np.all(np.abs(sweep.gd_ns[band] / delay_ns - 1) < 1e-3)
    assert np.all(np.abs(sweep.pd_ns[band] / delay_ns - 1) < 1e-3)
    assert np.all(np.abs(sweep.pd_error_pct(band)) < 0.1)


def test_ngspice_rc_file(tmp_path):
    # a real wrdata file: RC of 1 us, group delay tau / (1 + (w tau)^2)
    deck = tmp_path / "rc_ac.sp"
    deck.write_text((CASES / "rc_ac.sp").read_text())
    run = ngspice(deck, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    sweep = acdelay.Sweep(tmp_path / "rc_ac.txt")
    band = sweep.index(acdelay.BAND_MHZ)
    omega = 2 * math.pi * acdelay.BAND_MHZ * 1e6
    expected = 1e-6 / (1 + (omega * 1e-6)**2) * 1e9
    assert np.allclose(sweep.gd_ns[band], expected, rtol=1e-3)
    assert np.allclose(sweep.gain_db[band], -10 * np.log10(1 + (omega * 1e-6)**2), atol=1e-3)


# inputs that are wrong in a way a deck or a script could make them

def test_twice_the_delay_reads_twice(tmp_path):
    sweep = sweep_of(tmp_path, delay_line(AC_GRID, 50e-9))
    assert acdelay.in_window(sweep.gd_ns[sweep.index(acdelay.BAND_MHZ)]) == 0
    assert np.allclose(sweep.gd_ns, 50, rtol=1e-4)


def test_frequency_in_rad_per_s_is_rejected(tmp_path):
    path = write_ac(tmp_path / "ac.txt", 2 * math.pi * AC_GRID, delay_line(AC_GRID, 25e-9))
    with pytest.raises(MeasureError, match="above 1 MHz"):
        acdelay.band_mean_gd(path)


def test_phase_without_two_pi_is_wrong(tmp_path):
    # a response built with w = f reads 25 ns / 2 pi, far out of the window
    sweep = sweep_of(tmp_path, np.exp(-1j * AC_GRID * 25e-9))
    assert acdelay.in_window(sweep.gd_ns[sweep.index(acdelay.BAND_MHZ)]) == 0
    assert np.allclose(sweep.gd_ns, 25 / (2 * math.pi), rtol=1e-4)


def test_conjugate_response_gives_negative_delay(tmp_path):
    sweep = sweep_of(tmp_path, np.conj(allpass(AC_GRID, FITTED)))
    band = sweep.index(acdelay.BAND_MHZ)
    assert np.all(sweep.gd_ns[band] < -24)
    assert acdelay.in_window(sweep.gd_ns[band]) == 0


def test_sweep_starting_in_band_is_rejected(tmp_path):
    frequency = np.arange(20e6, 40.01e6, 0.5e6)
    path = write_ac(tmp_path / "ac.txt", frequency, delay_line(frequency, 25e-9))
    with pytest.raises(MeasureError, match="unwrapped"):
        acdelay.band_mean_gd(path)


def test_log_sweep_is_rejected(tmp_path):
    frequency = np.geomspace(0.5e6, 40e6, 80)
    path = write_ac(tmp_path / "ac.txt", frequency, delay_line(frequency, 25e-9))
    with pytest.raises(MeasureError, match="not uniform"):
        acdelay.band_mean_gd(path)


def test_coarse_grid_is_rejected(tmp_path):
    frequency = np.arange(1, 41) * 1e6
    path = write_ac(tmp_path / "ac.txt", frequency, delay_line(frequency, 300e-9))
    with pytest.raises(MeasureError, match="coarse"):
        acdelay.band_mean_gd(path)


def test_sweep_without_band_points_is_rejected(tmp_path):
    frequency = np.arange(1, 81) * 0.4e6 + 0.1e6
    path = write_ac(tmp_path / "ac.txt", frequency, delay_line(frequency, 25e-9))
    with pytest.raises(MeasureError, match="no grid point"):
        acdelay.band_mean_gd(path)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5], "rows"),
    (lambda lines: lines[:40] + [" 2.05e7 0.5\n"] + lines[41:], "columns"),
    (lambda lines: lines[:40] + [" 2.05e7 0.5 oops\n"] + lines[41:], "not a number"),
    (lambda lines: lines[:40] + [" 2.05e7 nan 0.1\n"] + lines[41:], "NaN"),
    (lambda lines: lines[:40] + ["\n"] + lines[40:], "columns"),
    (lambda lines: lines[:40] + lines[41:], "not uniform"),
    (lambda lines: ["frequency vout\n"] + lines, "columns"),
    (lambda lines: [], "rows"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    path = write_ac(tmp_path / "ac.txt", AC_GRID, delay_line(AC_GRID, 25e-9))
    path.write_text("".join(damage(path.read_text().splitlines(keepends=True))))
    with pytest.raises(MeasureError, match=message):
        acdelay.band_mean_gd(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        acdelay.band_mean_gd(tmp_path / "none.txt")


# worst-case picks, in both orders

@pytest.mark.parametrize("slope_db", [1.0, -1.0])
def test_ripple_either_way(tmp_path, slope_db):
    # gain ramps by slope_db across the band, with a 1.5 dB dip at 22 MHz that neither end shows
    gain_db = slope_db * np.clip((AC_GRID - 20e6) / 10e6, 0, 1)
    gain_db -= 1.5 * np.exp(-((AC_GRID - 22e6) / 0.6e6)**2)
    response = 10**(gain_db / 20) * delay_line(AC_GRID, 25e-9)
    sweep = sweep_of(tmp_path, response)
    band = sweep.gain_db[sweep.index(acdelay.BAND_MHZ)]
    expected = np.ptp(gain_db[(AC_GRID >= 20e6) & (AC_GRID <= 30e6)])
    assert expected > abs(slope_db) + 0.5
    assert acdelay.ripple(band) == pytest.approx(expected, abs=1e-6)
    assert acdelay.ripple(band[::-1]) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("outlier", [23.7, 26.3])
@pytest.mark.parametrize("where", [0, 10, 20])
def test_window_catches_one_point(outlier, where):
    delays = np.full(21, 25.0)
    delays[where] = outlier
    assert acdelay.in_window(delays) == 0
    assert acdelay.in_window(delays[::-1]) == 0
    assert acdelay.in_window(np.full(21, 23.76)) == 1
    assert acdelay.in_window(np.full(21, 26.24)) == 1


# command line

def test_ac_bench_lines(tmp_path):
    path = write_ac(tmp_path / "ac.txt", AC_GRID, 1.1 * allpass(AC_GRID, FITTED))
    run = run_module("kohdelay.acdelay", path)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert {name: len(values) for name, values in found.items()} == {
        "gd_ns": 21, "pd_error_pct": 21, "gain_db": 21, "ripple_db": 1,
        "gd_wide_ns": 41, "pd_wide_error_pct": 41}
    assert len(run.stdout.splitlines()) == 146
    assert np.allclose(found["gd_ns"], synth.ideal_group_delay(acdelay.BAND_MHZ * 1e6, FITTED) * 1e9,
                       atol=1e-4)
    assert np.allclose(found["gain_db"], 20 * math.log10(1.1), atol=1e-4)


def test_mismatch_lines_with_signoff_dir(tmp_path):
    write_ac(tmp_path / "inside.txt", AC_GRID, delay_line(AC_GRID, 25.3e-9))
    write_ac(tmp_path / "outside.txt", AC_GRID, delay_line(AC_GRID, 26.4e-9))
    inside = run_module("kohdelay.acdelay", "inside.txt", "--mismatch",
                        env={"SIGNOFF_DIR": str(tmp_path)})
    outside = run_module("kohdelay.acdelay", "outside.txt", "--mismatch",
                         env={"SIGNOFF_DIR": str(tmp_path)})
    assert figures(inside.stdout) == {"gd_in_window": [1.0], "gd_mean_ns": [25.3]}
    assert figures(outside.stdout) == {"gd_in_window": [0.0], "gd_mean_ns": [26.4]}


def test_command_fails_on_one_line(tmp_path):
    run = run_module("kohdelay.acdelay", tmp_path / "none.txt")
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1
