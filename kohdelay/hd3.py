"""Third harmonic of a tone from a transient written by wrdata."""

import math

import numpy as np

from kohdelay import cli
from kohdelay.wrdata import MeasureError, read_transient, resolve, uniform_step

TONE_HZ = 20e6
LEAST_PERIODS = 4


def measure(path, tone_hz=TONE_HZ):
    """hd3_dbc and vout_vppd over the last whole periods of the record.

    The deck must put the vector on a uniform time grid (linearize) whose step divides
    the period, so the window is coherent and needs no taper.
    """
    time, (vout,) = read_transient(path, 1)
    path = resolve(path)
    step = uniform_step(time, "time", path)

    period = 1 / tone_hz
    samples_per_period = period / step
    if abs(samples_per_period - round(samples_per_period)) > 1e-6 * samples_per_period:
        raise MeasureError(f"{path}: time step {step:g} s does not divide the "
                           f"{tone_hz / 1e6:g} MHz period")
    samples_per_period = int(round(samples_per_period))
    if samples_per_period < 8:
        raise MeasureError(f"{path}: {samples_per_period} samples a period, too few for H3")

    periods = (len(vout) - 1) // samples_per_period
    if periods < LEAST_PERIODS:
        raise MeasureError(f"{path}: {periods} whole periods, at least {LEAST_PERIODS} needed")
    window = vout[len(vout) - periods * samples_per_period:]

    spectrum = np.abs(np.fft.rfft(window - np.mean(window)))
    fundamental = spectrum[periods]
    if np.argmax(spectrum) != periods or fundamental < 1e-9 * len(window):
        raise MeasureError(f"{path}: no tone at {tone_hz / 1e6:g} MHz")
    third = spectrum[3 * periods]
    if third == 0:
        raise MeasureError(f"{path}: third harmonic exactly zero")
    return 20 * math.log10(third / fundamental), float(np.max(window) - np.min(window))


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.hd3",
                        description="HD3 of a 20 MHz tone in a wrdata transient.")
    parser.add_argument("file")
    parser.add_argument("--vppd", type=float, default=None,
                        help="output swing the figure belongs to; off by more than 10 %% fails")
    args = parser.parse_args(argv)
    hd3_dbc, vppd = measure(args.file)
    if args.vppd and abs(vppd / args.vppd - 1) > 0.1:
        raise MeasureError(f"output swing {vppd:.4f} Vppd, not the {args.vppd:g} Vppd "
                           "that HD3 is specified at")
    cli.emit([("hd3_dbc", hd3_dbc, 2), ("vout_vppd", vppd, 4)])


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
