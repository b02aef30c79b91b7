import math

import numpy as np
import pytest

from conftest import CASES, figures, ngspice, run_module, write_transient
from kohdelay import hd3
from kohdelay.wrdata import MeasureError


def tone(tmp_path, hd3_dbc=-40.0, periods=12, step=0.05e-9, frequency=20e6, phase=0.7,
         vppd=0.2, second_dbc=-50.0):
    time = 300e-9 + np.arange(int(round(periods / frequency / step)) + 1) * step
    omega = 2 * math.pi * frequency
    amplitude = vppd / 2
    vout = (amplitude * np.sin(omega * time)
            + amplitude * 10**(second_dbc / 20) * np.sin(2 * omega * time + 0.3)
            + amplitude * 10**(hd3_dbc / 20) * np.sin(3 * omega * time + phase))
    return write_transient(tmp_path / "hd3.txt", time, vout)


@pytest.mark.parametrize("phase", [0.0, 0.7, math.pi])
def test_known_third_harmonic(tmp_path, phase):
    value, vppd = hd3.measure(tone(tmp_path, phase=phase))
    assert value == pytest.approx(-40.0, abs=0.01)
    assert 0.19 < vppd < 0.215


def test_third_harmonic_is_not_the_second(tmp_path):
    value, _ = hd3.measure(tone(tmp_path, hd3_dbc=-60.0, second_dbc=-30.0))
    assert value == pytest.approx(-60.0, abs=0.01)


def test_peak_to_peak_is_differential(tmp_path):
    _, vppd = hd3.measure(tone(tmp_path, hd3_dbc=-80.0, second_dbc=-80.0, vppd=0.4))
    assert vppd == pytest.approx(0.4, rel=1e-3)


def test_ngspice_cubic(tmp_path):
    deck = tmp_path / "cubic_tran.sp"
    deck.write_text((CASES / "cubic_tran.sp").read_text())
    run = ngspice(deck, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    value, vppd = hd3.measure(tmp_path / "cubic_tran.txt")
    # v - k v^3 at amplitude a: H3 / H1 = (k a^3 / 4) / (a - 3 k a^3 / 4)
    a, k = 0.1, 0.2
    assert value == pytest.approx(20 * math.log10(k * a**3 / 4 / (a - 3 * k * a**3 / 4)), abs=0.02)
    assert vppd == pytest.approx(4 * (a - k * a**3), rel=1e-3)


def test_too_few_periods(tmp_path):
    with pytest.raises(MeasureError, match="whole periods"):
        hd3.measure(tone(tmp_path, periods=3))


def test_step_that_does_not_divide_the_period(tmp_path):
    with pytest.raises(MeasureError, match="does not divide"):
        hd3.measure(tone(tmp_path, step=0.07e-9))


def test_non_uniform_grid(tmp_path):
    path = tone(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:5000] + lines[5001:]))
    with pytest.raises(MeasureError, match="not uniform"):
        hd3.measure(path)


def test_wrong_tone(tmp_path):
    with pytest.raises(MeasureError, match="no tone"):
        hd3.measure(tone(tmp_path, frequency=25e6, periods=15))


def test_flat_output(tmp_path):
    time = np.arange(12001) * 0.05e-9
    with pytest.raises(MeasureError, match="no tone"):
        hd3.measure(write_transient(tmp_path / "hd3.txt", time, np.zeros_like(time)))


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        hd3.measure(tmp_path / "none.txt")
    path = tone(tmp_path)
    path.write_text(path.read_text().replace("e-07", "e-07 x", 1))
    with pytest.raises(MeasureError, match="columns"):
        hd3.measure(path)


def test_command(tmp_path):
    tone(tmp_path)
    run = run_module("kohdelay.hd3", "hd3.txt", env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["hd3_dbc"] == [pytest.approx(-40.0, abs=0.01)]
    assert len(found["vout_vppd"]) == 1
    failed = run_module("kohdelay.hd3", tmp_path / "none.txt")
    assert failed.returncode != 0 and failed.stdout == ""
    assert len(failed.stderr.strip().splitlines()) == 1


def test_swing_away_from_the_specified_one_fails(tmp_path):
    time = np.arange(0, 400e-9, 0.1e-9)
    tone = np.sin(2 * np.pi * 20e6 * time)
    small = write_transient(tmp_path / "small.txt", time, 0.024 * tone)
    run = run_module("kohdelay.hd3", str(small), "--vppd", "0.2")
    assert run.returncode != 0 and "output swing" in run.stderr
    right = write_transient(tmp_path / "right.txt", time, 0.1 * tone)
    run = run_module("kohdelay.hd3", str(right), "--vppd", "0.2")
    assert run.returncode == 0, run.stderr
