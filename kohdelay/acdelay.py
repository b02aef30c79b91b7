"""Group delay, phase delay and gain of an ac sweep written by wrdata."""

import math

import numpy as np

from kohdelay import cli
from kohdelay.wrdata import MeasureError, read_ac, resolve

TARGET_NS = 25.0
WINDOW_NS = (23.75, 26.25)
BAND_MHZ = np.arange(20.0, 30.01, 0.5)
WIDE_MHZ = np.arange(20.0, 40.01, 0.5)
HIGHEST_START_MHZ = 1.0


class Sweep:
    def __init__(self, path):
        frequency, response = read_ac(path)
        self.path = resolve(path)
        if frequency[0] > HIGHEST_START_MHZ * 1e6:
            raise MeasureError(
                f"{self.path}: sweep starts at {frequency[0] / 1e6:g} MHz, above "
                f"{HIGHEST_START_MHZ:g} MHz, so the phase cannot be unwrapped from near DC")
        if np.any(np.abs(response) == 0):
            raise MeasureError(f"{self.path}: zero response, no phase")

        # unwrap from the lowest point so the phase line passes through the origin
        phase = np.unwrap(np.angle(response))
        if np.max(np.abs(np.diff(phase))) > math.pi / 2:
            raise MeasureError(f"{self.path}: phase moves over 90 deg between points, "
                               "grid too coarse to unwrap")

        omega = 2 * math.pi * frequency
        self.frequency = frequency
        self.phase = phase
        # central differences inside, second-order one-sided at the last point (40 MHz)
        self.gd_ns = -np.gradient(phase, omega, edge_order=2) * 1e9
        self.pd_ns = -phase / omega * 1e9
        self.gain_db = 20 * np.log10(np.abs(response))

    def index(self, points_mhz):
        step = self.frequency[1] - self.frequency[0]
        indices = []
        for point in points_mhz:
            k = int(np.argmin(np.abs(self.frequency - point * 1e6)))
            if abs(self.frequency[k] - point * 1e6) > 1e-3 * step:
                raise MeasureError(f"{self.path}: no grid point at {point:g} MHz")
            indices.append(k)
        return np.array(indices)

    def pd_error_pct(self, indices):
        return (self.pd_ns[indices] - self.gd_ns[indices]) / self.gd_ns[indices] * 100


def band_mean_gd(path):
    """Mean group delay (ns) of the 21 points from 20 to 30 MHz."""
    sweep = Sweep(path)
    return float(np.mean(sweep.gd_ns[sweep.index(BAND_MHZ)]))


def in_window(gd_ns):
    return int(np.all((gd_ns >= WINDOW_NS[0]) & (gd_ns <= WINDOW_NS[1])))


def ripple(gain_db):
    return float(np.max(gain_db) - np.min(gain_db))


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.acdelay",
                        description="Delay figures of an ac sweep written by wrdata.")
    parser.add_argument("file")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--band", action="store_true", help="20 to 30 MHz figures only")
    mode.add_argument("--mismatch", action="store_true",
                      help="gd_in_window and gd_mean_ns of one sample")
    args = parser.parse_args(argv)

    sweep = Sweep(args.file)
    band = sweep.index(BAND_MHZ)
    gd_band = sweep.gd_ns[band]

    if args.mismatch:
        cli.emit([("gd_in_window", in_window(gd_band), 0),
                  ("gd_mean_ns", np.mean(gd_band), 4)])
        return

    figures = [("gd_ns", value, 4) for value in gd_band]
    figures += [("pd_error_pct", value, 4) for value in sweep.pd_error_pct(band)]
    figures += [("gain_db", value, 4) for value in sweep.gain_db[band]]
    figures.append(("ripple_db", ripple(sweep.gain_db[band]), 4))
    if not args.band:
        wide = sweep.index(WIDE_MHZ)
        figures += [("gd_wide_ns", value, 4) for value in sweep.gd_ns[wide]]
        figures += [("pd_wide_error_pct", value, 4) for value in sweep.pd_error_pct(wide)]
    cli.emit(figures)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
