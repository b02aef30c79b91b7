"""Delay of a tone burst from vin and vout written by wrdata."""

import numpy as np

from kohdelay import cli
from kohdelay.wrdata import MeasureError, read_transient, resolve

TONE_HZ = 25e6
# the neighbouring period of a ten-cycle burst correlates to 0.9 of the true peak
CLEAR_PEAK = 0.98


def uniform(time, *vectors):
    """Put the vectors on a uniform grid at the median step, by linear interpolation."""
    steps = np.diff(time)
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) <= 1e-4 * step:
        return step, vectors
    grid = np.arange(time[0], time[-1] + 0.5 * step, step)
    grid = grid[grid <= time[-1]]
    return step, tuple(np.interp(grid, time, vector) for vector in vectors)


def cross_correlation(later, earlier):
    """sum(later[n] * earlier[n - lag]) for every lag, through the FFT."""
    count = len(later)
    size = 2 * count
    product = np.fft.rfft(later, size) * np.conj(np.fft.rfft(earlier, size))
    circular = np.fft.irfft(product, size)
    lags = np.arange(-(count - 1), count)
    return np.concatenate([circular[size - count + 1:], circular[:count]]), lags


def measure(path, tone_hz=TONE_HZ):
    """Shift (ns) of vout against vin at the largest cross-correlation, refined between samples."""
    time, (vin, vout) = read_transient(path, 2)
    path = resolve(path)
    step, (vin, vout) = uniform(time, vin, vout)

    vin = vin - np.mean(vin)
    vout = vout - np.mean(vout)
    if np.ptp(vin) < 1e-6:
        raise MeasureError(f"{path}: flat input")
    if np.ptp(vout) < 1e-6 or np.std(vout) < 1e-3 * np.std(vin):
        raise MeasureError(f"{path}: flat output")

    correlation, lags = cross_correlation(vout, vin)
    k = int(np.argmax(correlation))
    if k == 0 or k == len(correlation) - 1 or correlation[k] <= 0:
        raise MeasureError(f"{path}: no correlation peak")

    # the envelope must single out one period of the tone
    half_period = max(1, int(0.5 / tone_hz / step))
    inner = correlation[1:-1]
    peaks = np.flatnonzero((inner > correlation[:-2]) & (inner >= correlation[2:])) + 1
    others = [correlation[p] for p in peaks if abs(p - k) > half_period]
    if others and max(others) > CLEAR_PEAK * correlation[k]:
        raise MeasureError(f"{path}: no clear correlation peak, the neighbouring period "
                           f"reaches {max(others) / correlation[k]:.3f} of it")

    before, peak, after = correlation[k - 1:k + 2]
    offset = 0.5 * (before - after) / (before - 2 * peak + after)
    return (lags[k] + offset) * step * 1e9


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.burst",
                        description="Delay of a 25 MHz tone burst in a wrdata transient.")
    parser.add_argument("file")
    args = parser.parse_args(argv)
    cli.emit([("delay_ns", measure(args.file), 4)])


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
