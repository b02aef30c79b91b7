"""Datasheet plots from the run folders of signoff sim."""

import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

from kohdelay import acdelay, cli, trim  # noqa: E402
from kohdelay.wrdata import MeasureError, read_table  # noqa: E402

DPI = 80
BAND_MHZ = (20.0, 30.0)
DELAY_MHZ = (10.0, 40.0)
NOISE_MHZ = (1.0, 40.0)
NOISE_TICKS_MHZ = (1, 2, 5, 10, 20, 40)
NOISE_LIMIT_NV = 40.0
NOISE_POINT_MHZ = 25.0
NOISE_STEP = 10 ** (1 / 20)  # the deck's sweep, 20 points a decade
# the sweep misses 25 MHz; log-log between its neighbours must agree with the printed point
NOISE_AGREEMENT = 0.02
GAIN_LIMIT_DB = 1.5
PD_LIMIT_PCT = 5.0
SIGMA_LIMIT_NS = 0.25
YIELD_LIMIT = 0.95
SAMPLE_FOLDER = re.compile(r"([a-z0-9_]+)_sample_(\d+)")
CORNER_ID = re.compile(r"\.param corner_id\s*=\s*(\d+)", re.IGNORECASE)
EXTRACTED = re.compile(r"^\* kd_allpass1, extracted\b", re.MULTILINE)


# readers

def run_source(folder):
    """Bench, corner, trim code and section 1 netlist of one signoff run folder."""
    folder = Path(folder)
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file; not a signoff run folder")
    text = deck.read_text(errors="replace")

    corner_ids = CORNER_ID.findall(text)
    if len(set(corner_ids)) != 1:
        raise MeasureError(f"{deck}: {len(set(corner_ids))} corner_id values where one is set")
    tables = [trim.PARAM_PATTERN.fullmatch(line.strip()) for line in text.splitlines()
              if line.strip().startswith(".param trim_code")]
    if len(tables) != 1 or not tables[0]:
        raise MeasureError(f"{deck}: no single trim table line of the form "
                           f"{trim.PARAM_LINE.format('N', 'N', 'N')}")
    corner_id = int(corner_ids[0])
    codes = [int(code) for code in tables[0].groups()]
    if corner_id >= len(codes):
        raise MeasureError(f"{deck}: corner_id {corner_id} has no trim code")

    # signoff heads its cells file with what it took for each cell
    extracted = bool(EXTRACTED.search(cells.read_text(errors="replace")))
    sample = SAMPLE_FOLDER.fullmatch(folder.name)
    return SimpleNamespace(
        bench=folder.parent.name,
        corner=sample.group(1) if sample else folder.name,
        code=codes[corner_id],
        section1="extracted section 1" if extracted else "schematic section 1")


def read_density(path):
    """Frequency (Hz) and density (V/rtHz) from `wrdata FILE vn` of a noise sweep."""
    data = read_table(path, 2, 8)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise strictly")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: a density that is not positive")
    if np.any(density > 1e-3):
        raise MeasureError(f"{path}: a density over 1 mV/rtHz; is it in V/rtHz?")
    return frequency, density


def density_at(frequency, density, hz):
    """Density at hz, straight between the neighbouring points on log-log axes."""
    if not frequency[0] <= hz <= frequency[-1]:
        raise MeasureError(f"{hz / 1e6:g} MHz is outside the sweep")
    return float(np.exp(np.interp(np.log(hz), np.log(frequency), np.log(density))))


def printed_figures(path):
    """`name = number` lines of a log, each name's values in order."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        name, separator, value = line.partition(" = ")
        if separator and re.fullmatch(r"[a-z0-9_]+", name.strip()):
            try:
                found.setdefault(name.strip(), []).append(float(value))
            except ValueError:
                continue
    return found


def one_figure(path, name):
    values = printed_figures(path) if Path(path).is_file() else {}
    if len(values.get(name, [])) != 1:
        raise MeasureError(f"{path}: {len(values.get(name, []))} lines of {name}, one expected")
    value = values[name][0]
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not a finite number")
    return value


def read_samples(folder):
    """Per-sample gd_in_window and gd_mean_ns of a mismatch bench folder, samples 1 to N."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    samples = {}
    for run in folder.iterdir():
        match = SAMPLE_FOLDER.fullmatch(run.name)
        if run.is_dir() and match:
            samples[int(match.group(2))] = run
    if not samples:
        raise MeasureError(f"{folder}: no CORNER_sample_N folders")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        missing = sorted(set(range(1, max(samples) + 1)) - set(samples))
        raise MeasureError(f"{folder}: samples {', '.join(map(str, missing))} are missing")

    sources, in_window, mean_ns = [], [], []
    for number in sorted(samples):
        run = samples[number]
        sources.append(run_source(run))
        in_window.append(one_figure(run / "post.log", "gd_in_window"))
        mean_ns.append(one_figure(run / "post.log", "gd_mean_ns"))
    described = {(source.bench, source.corner, source.code, source.section1) for source in sources}
    if len(described) != 1:
        raise MeasureError(f"{folder}: the samples differ in bench, corner, code or netlist")
    if any(value not in (0, 1) for value in in_window):
        raise MeasureError(f"{folder}: gd_in_window other than 0 or 1")
    return sources[0], np.array(in_window), np.array(mean_ns)


# plots

def describe(sources):
    """'extracted section 1, trim codes tt 12, ss_cold 17' for the runs of one plot."""
    netlists = " and ".join(sorted({source.section1 for source in sources}))
    if len(sources) == 1:
        return f"{netlists}, trim code {sources[0].code} at {sources[0].corner}"
    codes = ", ".join(f"{source.corner} {source.code}" for source in sources)
    return f"{netlists}, trim codes {codes}"


def save(figure, png, argv):
    figure.savefig(png, dpi=DPI, metadata={
        "Description": "Generated by python3 -m kohdelay.figures " + " ".join(argv)})
    plt.close(figure)


def shade(axes, low, high):
    # the limit band over the band column, so that both show where the rows judge
    axes.axvspan(*BAND_MHZ, color="0.95", zorder=0)
    axes.axhspan(low, high, color="0.85", zorder=0.5)


def plot_delay(png, folders, argv):
    sources = [run_source(folder) for folder in folders]
    figure, (delay, error, gain) = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    for folder, source in zip(folders, sources):
        sweep = acdelay.Sweep(Path(folder) / "ac.txt")
        sweep.index(DELAY_MHZ)  # a short sweep has no point at 40 MHz
        shown = (sweep.frequency >= DELAY_MHZ[0] * 1e6) & (sweep.frequency <= DELAY_MHZ[1] * 1e6)
        mhz = sweep.frequency[shown] / 1e6
        label = f"{source.corner}, code {source.code}"
        delay.plot(mhz, sweep.gd_ns[shown], label=label)
        error.plot(mhz, sweep.pd_error_pct(np.flatnonzero(shown)), label=label)
        gain.plot(mhz, sweep.gain_db[shown], label=label)
    shade(delay, *acdelay.WINDOW_NS)
    shade(error, -PD_LIMIT_PCT, PD_LIMIT_PCT)
    shade(gain, -GAIN_LIMIT_DB, GAIN_LIMIT_DB)
    delay.set_ylabel("group delay (ns)")
    error.set_ylabel("phase delay error (%)")
    gain.set_ylabel("gain (dB)")
    gain.set_xlabel("frequency (MHz)")
    gain.set_xlim(*DELAY_MHZ)
    delay.legend(fontsize="small")
    delay.set_title(f"bench {sources[0].bench}, {describe(sources)}", fontsize="small")
    figure.tight_layout()
    save(figure, png, argv)


def plot_noise(png, folders, argv):
    sources = [run_source(folder) for folder in folders]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for folder, source in zip(folders, sources):
        frequency, density = read_density(Path(folder) / "noise_density.txt")
        if frequency[0] > NOISE_MHZ[0] * 1.001e6 or frequency[-1] < NOISE_MHZ[1] * 1e6 / NOISE_STEP:
            raise MeasureError(f"{folder}: the sweep does not reach from {NOISE_MHZ[0]:g} to "
                               f"{NOISE_MHZ[1]:g} MHz")
        point_nv = one_figure(Path(folder) / "run.log", "vn_25_nv")
        swept_nv = density_at(frequency, density, NOISE_POINT_MHZ * 1e6) * 1e9
        if abs(swept_nv - point_nv) > NOISE_AGREEMENT * point_nv:
            raise MeasureError(f"{folder}: the sweep gives {swept_nv:.1f} nV/rtHz at "
                               f"{NOISE_POINT_MHZ:g} MHz, the printed point {point_nv:.1f}")
        shown = (frequency >= NOISE_MHZ[0] * 1e6) & (frequency <= NOISE_MHZ[1] * 1e6)
        axes.semilogx(frequency[shown] / 1e6, density[shown] * 1e9,
                      label=f"{source.corner}, code {source.code}: {point_nv:.1f} at 25 MHz")
    axes.axvspan(*BAND_MHZ, color="0.95", zorder=0)
    axes.axhline(NOISE_LIMIT_NV, color="k", linestyle="--",
                 label=f"limit {NOISE_LIMIT_NV:g} nV/rtHz at 25 MHz")
    axes.set_xlim(*NOISE_MHZ)
    axes.set_xticks(NOISE_TICKS_MHZ, [f"{tick:g}" for tick in NOISE_TICKS_MHZ])
    axes.minorticks_off()
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(fontsize="small", loc="lower right")
    axes.set_title(f"bench {sources[0].bench}, differential, {describe(sources)}",
                   fontsize="small")
    figure.tight_layout()
    save(figure, png, argv)


def plot_histogram(png, folder, argv):
    source, in_window, mean_ns = read_samples(folder)
    count = len(mean_ns)
    sigma = float(np.std(mean_ns, ddof=1)) if count > 1 else 0.0
    figure, axes = plt.subplots(figsize=(6, 3.6))
    low, high = np.floor(mean_ns.min() * 20) / 20, np.ceil(mean_ns.max() * 20) / 20
    high = max(high, low + 0.05)
    axes.hist(mean_ns, bins=np.arange(low, high + 0.025, 0.025), color="0.5", edgecolor="k")
    axes.axvline(float(np.mean(mean_ns)), ymax=0.75, color="k", linestyle="--", label="mean")
    axes.set_xlabel("group delay, mean of 20 to 30 MHz (ns)")
    axes.set_ylabel("samples")
    # headroom over the bars for the figures
    axes.set_ylim(0, axes.get_ylim()[1] * 1.3)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.legend(fontsize="small", loc="upper right")
    axes.text(0.02, 0.97,
              f"mean {np.mean(mean_ns):.3f} ns, sigma {sigma:.3f} ns (limit {SIGMA_LIMIT_NS:g})\n"
              f"{int(in_window.sum())} of {count} within {acdelay.WINDOW_NS[0]:g} to "
              f"{acdelay.WINDOW_NS[1]:g} ns at every point (limit {YIELD_LIMIT:.0%})",
              transform=axes.transAxes, va="top", fontsize="small")
    axes.set_title(f"bench {source.bench}, {count} samples, {describe([source])}",
                   fontsize="small")
    figure.tight_layout()
    save(figure, png, argv)


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.figures", description=__doc__.split("\n")[0])
    plots = parser.add_subparsers(dest="plot", required=True)
    delay = plots.add_parser("delay", help="group delay, phase delay error and gain of bench ac")
    delay.add_argument("png")
    delay.add_argument("runs", nargs="+", help="run folders spec/ac/CORNER, one a corner")
    noise = plots.add_parser("noise", help="input noise density of bench noise_density")
    noise.add_argument("png")
    noise.add_argument("runs", nargs="+", help="run folders spec/noise_density/CORNER")
    histogram = plots.add_parser("histogram", help="band group delay of the mismatch samples")
    histogram.add_argument("png")
    histogram.add_argument("bench", help="bench folder spec/mismatch with CORNER_sample_N")
    args = parser.parse_args(argv)

    if args.plot == "histogram":
        plot_histogram(args.png, args.bench, argv)
    else:
        corners = [run_source(folder).corner for folder in args.runs]
        if len(set(corners)) != len(corners):
            raise MeasureError(f"a corner is given twice: {' '.join(corners)}")
        (plot_delay if args.plot == "delay" else plot_noise)(args.png, args.runs, argv)


if __name__ == "__main__":
    raise SystemExit(cli.run(main, sys.argv[1:]))
