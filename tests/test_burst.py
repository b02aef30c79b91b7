import math

import numpy as np
import pytest

from conftest import figures, run_module, write_transient
from kohdelay import burst
from kohdelay.wrdata import MeasureError


def gated_tone(time, start, cycles=10, edge=1e-9, frequency=25e6):
    length = cycles / frequency
    gate = np.clip((time - start) / edge, 0, 1) * np.clip((start + length + edge - time) / edge, 0, 1)
    return gate * np.sin(2 * math.pi * frequency * (time - start))


def burst_file(tmp_path, delay, sign=1.0, step=0.1e-9, time=None, cycles=10):
    time = np.arange(0, 560e-9, step) if time is None else time
    vin = 0.1 * gated_tone(time, 60e-9, cycles)
    vout = sign * 0.09 * gated_tone(time, 60e-9 + delay, cycles)
    return write_transient(tmp_path / "burst.txt", time, vin, vout)


@pytest.mark.parametrize("delay_ns, step_ns", [(25.0, 0.1), (24.3, 0.1), (24.3, 0.25), (25.07, 0.4)])
def test_known_delay(tmp_path, delay_ns, step_ns):
    measured = burst.measure(burst_file(tmp_path, delay_ns * 1e-9, step=step_ns * 1e-9))
    assert measured == pytest.approx(delay_ns, abs=0.01)


def test_uneven_steps_are_resampled(tmp_path):
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.05e-9, 0.15e-9, 5600))
    measured = burst.measure(burst_file(tmp_path, 24.3e-9, time=time))
    assert measured == pytest.approx(24.3, abs=0.05)


def test_inverted_output_fails(tmp_path):
    # an inverted output lines up half a period early and late equally well
    with pytest.raises(MeasureError, match="clear"):
        burst.measure(burst_file(tmp_path, 25e-9, sign=-1.0))


def test_continuous_tone_fails(tmp_path):
    time = np.arange(0, 560e-9, 0.1e-9)
    vin = 0.1 * np.sin(2 * math.pi * 25e6 * time)
    vout = 0.09 * np.sin(2 * math.pi * 25e6 * (time - 25e-9))
    with pytest.raises(MeasureError, match="clear"):
        burst.measure(write_transient(tmp_path / "burst.txt", time, vin, vout))


def test_flat_output_fails(tmp_path):
    time = np.arange(0, 560e-9, 0.1e-9)
    vin = 0.1 * gated_tone(time, 60e-9)
    with pytest.raises(MeasureError, match="flat output"):
        burst.measure(write_transient(tmp_path / "burst.txt", time, vin, 1e-6 * vin))


def test_one_vector_or_missing_fails(tmp_path):
    time = np.arange(0, 560e-9, 0.1e-9)
    with pytest.raises(MeasureError, match="columns"):
        burst.measure(write_transient(tmp_path / "burst.txt", time, gated_tone(time, 60e-9)))
    with pytest.raises(MeasureError, match="no such file"):
        burst.measure(tmp_path / "none.txt")


def test_command(tmp_path):
    burst_file(tmp_path, 24.3e-9)
    run = run_module("kohdelay.burst", "burst.txt", env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"delay_ns": [pytest.approx(24.3, abs=0.01)]}
    burst_file(tmp_path, 25e-9, sign=-1.0)
    failed = run_module("kohdelay.burst", "burst.txt", env={"SIGNOFF_DIR": str(tmp_path)})
    assert failed.returncode != 0 and failed.stdout == ""
    assert len(failed.stderr.strip().splitlines()) == 1


def test_burst_reads_phase_delay(tmp_path):
    # group delay 24 ns with 9 deg of extra phase lag: phase delay 25.0 ns at 25 MHz
    step = 0.1e-9
    time = np.arange(0, 560e-9, step)
    vin = 0.1 * gated_tone(time, 60e-9)
    frequency = np.fft.rfftfreq(4 * len(time), step)
    lag = 2 * math.pi * frequency * 24e-9 + np.sign(frequency) * math.radians(9.0)
    vout = np.fft.irfft(np.fft.rfft(vin, 4 * len(time)) * np.exp(-1j * lag))[:len(time)]
    measured = burst.measure(write_transient(tmp_path / "burst.txt", time, vin, vout))
    assert measured == pytest.approx(25.0, abs=0.15)
