"""Long spectra and array delay spread of the Verilog-A model chain."""

import copy
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kohdelay import acdelay, cli, model, runner
from kohdelay.synth import CORNERS as CAP_CORNERS, read_mim
from kohdelay.wrdata import MeasureError, read_ac, read_transient, uniform_step

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
PARAMETER_FILE = "spec/model/{corner}/model_parameters.toml"
JOBS = 2
DPI = 80

# spectra
SWINGS_MVPPD = (100, 150, 200, 300, 400)
TONE_HZ = 20e6
PAIR_HZ = (19.5e6, 20.5e6)
STEP_S = 0.1e-9
SETTLE_S = 1e-6
RECORD_S = 4e-6
FLOOR_MARGIN_DB = 20.0
COMPARED_MVPPD = 200
# bench hd3 at 200 mVppd with section 1 extracted, codes 12, 17 and 7
TRANSISTOR_HD3_DBC = {"tt": -35.2, "ss_cold": -30.8, "ff_hot": -31.4}

# array
ARRAY_CORNER = "ss_cold"
SCALES = {"nab": "scale_ab", "nba": "scale_ba", "nq": "scale_q", "nin": "scale_in",
          "nd": "scale_d", "ne": "scale_e", "nl": "scale_l"}
UNIT_FIGURES = ("gm_us", "cin_ff", "cout_ff", "gout_us", "k3")
SAMPLE_FOLDER = re.compile(r"([a-z0-9_]+)_sample_(\d+)")
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIGMA_FORM = "sw_mm_cmim/sqrt(wc*lc*mult)"
KIT_MODELS = "sky130A/libs.tech/combined/continuous"
CASES = ("units", "shared")

GAIN_CONTROL = """.control
pre_osdi {osdi}
set num_threads=1
ac lin 9 19.5meg 20.5meg
let gain = (v(outp)-v(outn))/(v(srcp)-v(srcn))
wrdata {stem}.txt gain
.endc
.end
"""

TRANSIENT_CONTROL = """.control
pre_osdi {osdi}
set num_threads=1
tran {step:g} {stop:g} {settle:g} {step:g}
let vout = v(outp)-v(outn)
linearize vout
wrdata {stem}.txt vout
.endc
.end
"""


def db(ratio):
    return 20 * math.log10(ratio)


# spectra of coherent records

def line_spectrum(time, signal):
    """Bin spacing (Hz) and peak amplitude of every bin of a record on a uniform grid.

    The record must span whole periods of every tone, so its last point, which closes the
    last period, is left out and the window needs no taper.
    """
    step = uniform_step(time, "time", "the record")
    samples = len(signal) - 1
    if samples < 16:
        raise MeasureError(f"{samples} samples in the record, too few for a spectrum")
    amplitudes = 2 * np.abs(np.fft.rfft(signal[:-1])) / samples
    return 1 / (samples * step), amplitudes


def bin_of(resolution, amplitudes, hz):
    cycles = hz / resolution
    if abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise MeasureError(f"{hz / 1e6:g} MHz is not a whole number of periods of the record")
    index = int(round(cycles))
    if not 0 < index < len(amplitudes) - 1:
        raise MeasureError(f"{hz / 1e6:g} MHz is outside the record's spectrum")
    return index


def levels(time, signal, tones, products):
    """Amplitudes of the tones and of the products. The tones must be the largest lines."""
    resolution, amplitudes = line_spectrum(time, signal)
    tone_bins = [bin_of(resolution, amplitudes, hz) for hz in tones]
    strongest = int(np.argmax(amplitudes[1:])) + 1
    if strongest not in tone_bins:
        raise MeasureError(f"the largest line is at {strongest * resolution / 1e6:g} MHz, "
                           "not at a tone")
    product_bins = [bin_of(resolution, amplitudes, hz) for hz in products]
    return amplitudes[tone_bins], amplitudes[product_bins]


def swing(signal):
    return float(np.max(signal) - np.min(signal))


def hd3(time, vout, hz=TONE_HZ):
    """Third harmonic against the tone (dBc), and the peak-to-peak swing."""
    (fundamental,), (third,) = levels(time, vout, [hz], [3 * hz])
    if third == 0:
        raise MeasureError("third harmonic exactly zero")
    return db(third / fundamental), swing(vout)


def im3(time, vout, pair=PAIR_HZ):
    """Products at 2 f1 - f2 and 2 f2 - f1, each against its neighbouring tone (dBc), and the
    peak-to-peak swing."""
    low, high = pair
    (tone_low, tone_high), (product_low, product_high) = levels(
        time, vout, [low, high], [2 * low - high, 2 * high - low])
    if product_low == 0 or product_high == 0:
        raise MeasureError("intermodulation product exactly zero")
    return db(product_low / tone_low), db(product_high / tone_high), swing(vout)


# model chain decks

def chain_netlist(values, tones, title):
    """The model chain's netlist, its source carrying sine tones (amplitude a side, Hz)."""
    if not tones:
        return model.model_netlist(values, title) + "\n"

    # tones in series from srcp down to mid, so esourcen mirrors every one
    lines, node = [], "srcp"
    for k, (amplitude, hz) in enumerate(tones):
        name, ac = ("vsourcep", " ac 1") if k == 0 else (f"vtone{k}", "")
        after = "mid" if k == len(tones) - 1 else f"tone{k + 1}"
        lines.append(f"{name} {node} {after} dc 0{ac} sin(0 {amplitude:.6e} {hz:.6e})")
        node = after
    return model.model_netlist(values, title, "\n".join(lines)) + "\n"


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(runner.SPICEINIT.format(root=ROOT))


def run_all(folder, stems, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = pool.map(lambda stem: runner.ngspice(folder, stem, f"{stem}: "), stems)
        return list(logs)


def corner_parameters(runs, corner):
    path = Path(runs) / corner / PARAMETER_FILE.format(corner=corner)
    values = model.read_parameters(path)
    if values["run"]["corner"] != corner:
        raise MeasureError(f"{path}: parameters of {values['run']['corner']}, not {corner}")
    return values


def without_cubic(values):
    linear = copy.deepcopy(values)
    for section in model.SECTIONS:
        linear[f"section{section}"]["k3"] = 0.0
    return linear


def spectra_runs(values, corner, gains):
    """(stem, kind, named swing, deck text) of each transient at one corner.

    One tone gets half the named swing as its peak. Each of the two tones gets a quarter, so
    their sum peaks at the named swing. The drive a side is half the differential source.
    """
    code = values["run"]["code"]
    stop = SETTLE_S + RECORD_S
    runs = []
    floor_values = without_cubic(values)
    for vppd in [*SWINGS_MVPPD, None]:
        named = (SWINGS_MVPPD[0] if vppd is None else vppd) / 1e3
        parameters = floor_values if vppd is None else values
        suffix = "floor" if vppd is None else f"{vppd}"
        what = "k3 = 0, " if vppd is None else ""
        single = [(named / 4 / gains[TONE_HZ], TONE_HZ)]
        pair = [(named / 8 / gains[hz], hz) for hz in PAIR_HZ]
        for kind, tones in (("tone", single), ("pair", pair)):
            stem = f"{corner}_{kind}_{suffix}"
            title = (f"kohdelay model chain at {corner}, code {code}: {what}"
                     f"{'one tone' if kind == 'tone' else 'two tones'}, {named * 1e3:g} mVppd")
            text = chain_netlist(parameters, tones, title) + TRANSIENT_CONTROL.format(
                osdi=model.OSDI, step=STEP_S, stop=stop, settle=SETTLE_S, stem=stem)
            runs.append((stem, kind, vppd, text))
    return runs


def gain_deck(folder, corner, values):
    stem = f"{corner}_gain"
    title = f"kohdelay model chain at {corner}, code {values['run']['code']}: source to output gain"
    (folder / f"{stem}.sp").write_text(chain_netlist(values, [], title)
                                       + GAIN_CONTROL.format(osdi=model.OSDI, stem=stem))
    return stem


def read_gains(path):
    frequency, response = read_ac(path)
    gains = {}
    for hz in (TONE_HZ, *PAIR_HZ):
        k = int(np.argmin(np.abs(frequency - hz)))
        if abs(frequency[k] - hz) > 1.0:
            raise MeasureError(f"{path}: no point at {hz / 1e6:g} MHz")
        gains[hz] = float(abs(response[k]))
    return gains


def spectra(runs, out, jobs):
    out = Path(out)
    prepare(out)
    if not model.OSDI.is_file():
        raise MeasureError(f"{model.OSDI}: no compiled model (make model)")
    values = {corner: corner_parameters(runs, corner) for corner in CORNERS}

    # small-signal gain from the source, then every record
    stems = [gain_deck(out, corner, values[corner]) for corner in CORNERS]
    run_all(out, stems, jobs)
    gains = {corner: read_gains(out / f"{stem}.txt") for corner, stem in zip(CORNERS, stems)}
    plans = {corner: spectra_runs(values[corner], corner, gains[corner]) for corner in CORNERS}
    for plan in plans.values():
        for stem, _, _, text in plan:
            (out / f"{stem}.sp").write_text(text)
    run_all(out, [stem for plan in plans.values() for stem, *_ in plan], jobs)

    results = {}
    for corner in CORNERS:
        rows, floor = {}, {}
        for stem, kind, vppd, _ in plans[corner]:
            time, (vout,) = read_transient(out / f"{stem}.txt", 1)
            figures = hd3(time, vout) if kind == "tone" else im3(time, vout)
            (floor if vppd is None else rows.setdefault(vppd, {}))[kind] = figures
        check_floor(corner, rows, floor)
        results[corner] = (rows, floor)
    return values, gains, results


def check_floor(corner, rows, floor):
    """Every figure must stand clear of the same record with k3 = 0 at the least swing."""
    hd3_floor = floor["tone"][0]
    im3_floor = max(floor["pair"][:2])
    for vppd, row in rows.items():
        if row["tone"][0] < hd3_floor + FLOOR_MARGIN_DB:
            raise MeasureError(f"{corner}, {vppd} mVppd: HD3 {row['tone'][0]:.1f} dBc is within "
                               f"{FLOOR_MARGIN_DB:g} dB of the numerical floor {hd3_floor:.1f} dBc")
        if min(row["pair"][:2]) < im3_floor + FLOOR_MARGIN_DB:
            raise MeasureError(f"{corner}, {vppd} mVppd: IM3 is within {FLOOR_MARGIN_DB:g} dB of "
                               f"the numerical floor {im3_floor:.1f} dBc")


def spectra_report(values, gains, results):
    lines = []
    for corner in CORNERS:
        rows, floor = results[corner]
        run = values[corner]["run"]
        lines += [f"### {corner}, code {run['code']}", "",
                  f"Source to output gain {gains[corner][TONE_HZ]:.4f} at 20 MHz, "
                  f"{gains[corner][PAIR_HZ[0]]:.4f} and {gains[corner][PAIR_HZ[1]]:.4f} "
                  "at 19.5 and 20.5 MHz.", "",
                  "| Swing (mVppd) | One tone, measured (mVppd) | HD3 (dBc) "
                  "| Two tones, measured (mVppd) | IM3 at 18.5 MHz (dBc) | IM3 at 21.5 MHz (dBc) |",
                  "|---|---|---|---|---|---|"]
        for vppd in SWINGS_MVPPD:
            hd3_dbc, tone_vppd = rows[vppd]["tone"]
            low, high, pair_vppd = rows[vppd]["pair"]
            lines.append(f"| {vppd} | {tone_vppd * 1e3:.1f} | {hd3_dbc:.1f} | "
                         f"{pair_vppd * 1e3:.1f} | {low:.1f} | {high:.1f} |")
        lines += ["", f"Numerical floor (k3 = 0, {SWINGS_MVPPD[0]} mVppd): HD3 "
                  f"{floor['tone'][0]:.1f} dBc, IM3 {floor['pair'][0]:.1f} and "
                  f"{floor['pair'][1]:.1f} dBc.", ""]

    lines += ["### HD3 at 200 mVppd, model against transistors", "",
              "| Corner | Code | Model (dBc) | Transistors, bench hd3 (dBc) "
              "| Model less transistors (dB) |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        model_dbc = results[corner][0][COMPARED_MVPPD]["tone"][0]
        transistor = TRANSISTOR_HD3_DBC[corner]
        lines.append(f"| {corner} | {values[corner]['run']['code']} | {model_dbc:.1f} | "
                     f"{transistor:.1f} | {model_dbc - transistor:+.1f} |")
    return "\n".join(lines) + "\n"


# array

def unit_samples(folder):
    """Corner and per-sample unit figures of a `signoff sim ... model_unit --samples N` folder."""
    runs = {}
    for run in Path(folder).glob("spec/model_unit/*"):
        match = SAMPLE_FOLDER.fullmatch(run.name)
        if run.is_dir() and match:
            runs[int(match[2])] = (match[1], run)
    if not runs:
        raise MeasureError(f"{folder}: no spec/model_unit/CORNER_sample_N folders")
    if sorted(runs) != list(range(1, len(runs) + 1)):
        raise MeasureError(f"{folder}: samples are missing between 1 and {max(runs)}")
    corners = {corner for corner, _ in runs.values()}
    if len(corners) != 1:
        raise MeasureError(f"{folder}: samples of {', '.join(sorted(corners))}")
    samples = {name: [] for name in UNIT_FIGURES}
    for number in sorted(runs):
        log = runs[number][1] / "command.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such file")
        found = model.figures(log.read_text(errors="replace"), UNIT_FIGURES, f"sample {number}")
        for name in UNIT_FIGURES:
            samples[name].append(found[name])
    if len(runs) < 2:
        raise MeasureError(f"{folder}: one sample gives no spread")
    return corners.pop(), {name: np.array(value) for name, value in samples.items()}


def mim_mismatch(pdk_root=None):
    """sw_mm_cmim from the kit, once its MIM model is seen to divide it by sqrt(wc lc mult)."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the MIM mismatch cannot be read")
    folder = Path(root, KIT_MODELS)
    capacitors = (folder / "models_capacitors.spice").read_text()
    match = re.search(rf"^\.subckt\s+{MIM_CELL}\s.*?^\.ends", capacitors, re.MULTILINE | re.DOTALL)
    body = match[0] if match else ""
    if MIM_SIGMA_FORM not in body.replace(" ", ""):
        raise MeasureError(f"{folder}: {MIM_CELL} does not scale its mismatch by {MIM_SIGMA_FORM}")
    found = re.findall(r"\bsw_mm_cmim\s*=\s*([-+0-9.eE]+)",
                       (folder / "models_global.spice").read_text())
    if len(found) != 1:
        raise MeasureError(f"{folder}/models_global.spice: {len(found)} values of sw_mm_cmim")
    return float(found[0])


def mim_devices(section, mim, mismatch):
    """(node, farads, relative sigma, side) of every MIM device from a section node to ground.

    A device between a node and another block's net (the CMFB sense) is left out, as the
    model's own capacitance reading leaves it.
    """
    name = f"kd_allpass{section}"
    body = model.subcircuit((ROOT / "spice" / f"{name}.spice").read_text(), name)
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() != "x" or MIM_CELL not in fields:
            continue
        ends = fields[1:3]
        nodes = [end for end in ends if end in model.NODES]
        grounds = [end for end in ends if end.lower() in ("vss", "0")]
        if len(nodes) != 1 or len(grounds) != 1:
            continue
        values = model.parameters_of(fields[4:])
        width, length = model.number(values["w"]), model.number(values["l"])
        multiple = model.number(values.get("mult", "1"))
        farads = mim.capacitance(width, length) * model.number(values.get("m", "1"))
        area = (width + mim.edge_um) * (length + mim.edge_um) * multiple
        node, side = model.NODES[nodes[0]]
        devices.append((node, farads, mismatch / math.sqrt(area), side))
    return devices


def draw_channel(values, sigma, devices, rng):
    """Parameter sets of one channel for both ways of reading the unit spread.

    units: every unit's gm drawn on its own, a path of n units scaled by the mean of n draws.
    shared: one draw for every unit of the channel, as a bias shift would give.
    Both carry the same MIM draws, each node's per-side capacitance moved by the mean of its
    two sides.
    """
    units, shared = copy.deepcopy(values), copy.deepcopy(values)
    common = 1 + sigma * rng.standard_normal()
    for section in model.SECTIONS:
        entries = units[f"section{section}"]
        for count, scale in SCALES.items():
            draws = rng.standard_normal(entries[count])
            entries[scale] = 1 + sigma * float(np.mean(draws)) if len(draws) else 1.0
            shared[f"section{section}"][scale] = common
        for node, farads, relative, side in devices[section]:
            delta = farads * relative * rng.standard_normal() / 2
            for variant in (units, shared):
                variant[f"section{section}"][f"c_{node}"] += delta
    return {"units": units, "shared": shared}


def band_delays(path):
    sweep = acdelay.Sweep(path)
    return sweep.gd_ns[sweep.index(acdelay.BAND_MHZ)]


def array(parameters, unit_folder, channels, seed, out, plot, jobs, argv):
    out = Path(out)
    prepare(out)
    if not model.OSDI.is_file():
        raise MeasureError(f"{model.OSDI}: no compiled model (make model)")
    values = model.read_parameters(parameters)
    corner, code = values["run"]["corner"], values["run"]["code"]
    if corner != ARRAY_CORNER:
        raise MeasureError(f"{parameters}: parameters of {corner}, not {ARRAY_CORNER}")
    sample_corner, samples = unit_samples(unit_folder)
    if sample_corner != corner:
        raise MeasureError(f"{unit_folder}: unit samples of {sample_corner}, not {corner}")
    gm = samples["gm_us"]
    sigma = float(np.std(gm, ddof=1) / np.mean(gm))

    mim = read_mim(CAP_CORNERS[corner][1])
    mismatch = mim_mismatch()
    devices = {section: mim_devices(section, mim, mismatch) for section in model.SECTIONS}

    # nominal chain, then every channel in both readings
    rng = np.random.default_rng(seed)
    decks = {"nominal": values}
    for channel in range(1, channels + 1):
        for case, drawn in draw_channel(values, sigma, devices, rng).items():
            decks[f"{case}_{channel:02d}"] = drawn
    for stem, drawn in decks.items():
        (out / f"{stem}.sp").write_text(model.model_deck(drawn, stem))
    run_all(out, list(decks), jobs)

    nominal = band_delays(out / "nominal_ac.txt")
    delays = {case: np.array([band_delays(out / f"{case}_{channel:02d}_ac.txt")
                              for channel in range(1, channels + 1)]) for case in CASES}
    summary = {"corner": corner, "code": code, "channels": channels, "seed": seed,
               "samples": len(gm), "gm_sigma_pct": sigma * 100, "nominal": nominal,
               "delays": delays, "unit_samples": samples,
               "mim": [(section, *device) for section in model.SECTIONS
                       for device in devices[section]]}
    draw_histogram(plot, summary, argv)
    return summary


def array_report(summary):
    nominal_mean = float(np.mean(summary["nominal"]))
    samples = summary["unit_samples"]
    lines = [f"### {summary['corner']}, code {summary['code']}, {summary['channels']} channels, "
             f"seed {summary['seed']}", "",
             f"Unit spread from {summary['samples']} samples of bench model_unit: gm "
             f"{np.mean(samples['gm_us']):.2f} uS, sigma {summary['gm_sigma_pct']:.3f} %; cin "
             f"sigma {np.std(samples['cin_ff'], ddof=1):.3f} fF, cout sigma "
             f"{np.std(samples['cout_ff'], ddof=1):.3f} fF, k3 sigma "
             f"{np.std(samples['k3'], ddof=1):.4f} /V2.", "",
             "| Section | Node | MIM devices a side | Each (fF) | Sigma of each (%) |",
             "|---|---|---|---|---|"]
    groups = {}
    for section, node, farads, relative, side in summary["mim"]:
        key = (section, node, round(farads * 1e18), round(relative * 1e9))
        groups.setdefault(key, [farads, relative, {"p": 0, "n": 0}])[2][side] += 1
    for (section, node, _, _), (farads, relative, sides) in groups.items():
        if sides["p"] != sides["n"]:
            raise MeasureError(f"section {section}, node {node}: "
                               "the sides hold different MIM devices")
        lines.append(f"| {section} | {node} | {sides['p']} | {farads * 1e15:.1f} | "
                     f"{relative * 100:.3f} |")
    lines += ["", f"Nominal band-mean group delay {nominal_mean:.4f} ns.", "",
              "| Reading | Band-mean sigma (ps) | Band-mean max - min (ps) "
              "| Largest sigma at one point (ps) | Largest max - min at one point (ps) |",
              "|---|---|---|---|---|"]
    names = {"units": "per unit", "shared": "shared"}
    for case in CASES:
        delays = summary["delays"][case]
        means = np.mean(delays, axis=1)
        points_sigma = np.std(delays, axis=0, ddof=1)
        points_spread = np.max(delays, axis=0) - np.min(delays, axis=0)
        lines.append(f"| {names[case]} | {np.std(means, ddof=1) * 1e3:.2f} | "
                     f"{(np.max(means) - np.min(means)) * 1e3:.2f} | "
                     f"{np.max(points_sigma) * 1e3:.2f} | {np.max(points_spread) * 1e3:.2f} |")
    return "\n".join(lines) + "\n"


def draw_histogram(png, summary, argv):
    # matplotlib is loaded here so that the analysis and its tests run without it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    nominal_mean = float(np.mean(summary["nominal"]))
    figure, axes = plt.subplots(figsize=(6, 3.4))
    labels = {"units": "per unit", "shared": "shared, one draw a channel"}
    errors = {case: (np.mean(summary["delays"][case], axis=1) - nominal_mean) * 1e3
              for case in CASES}
    everything = np.concatenate(list(errors.values()))
    edges = np.linspace(np.min(everything), np.max(everything), 25)
    for case, color in zip(CASES, ("tab:blue", "tab:orange")):
        axes.hist(errors[case], bins=edges, alpha=0.6, color=color,
                  label=f"{labels[case]}, sigma {np.std(errors[case], ddof=1):.1f} ps")
    axes.set_xlabel("band-mean group delay, 20 to 30 MHz, less nominal (ps)")
    axes.set_ylabel("channels")
    axes.legend(fontsize="small")
    axes.set_title(f"model chain at {summary['corner']}, code {summary['code']}: "
                   f"{summary['channels']} channels, seed {summary['seed']}, "
                   f"{summary['samples']} unit samples", fontsize="small")
    figure.tight_layout()
    figure.savefig(png, dpi=DPI, metadata={
        "Description": "Generated by python3 -m kohdelay.studies " + " ".join(argv)})
    plt.close(figure)


# commands

def run_spectra(args):
    values, gains, results = spectra(args.runs, args.out, args.jobs)
    report = spectra_report(values, gains, results)
    (Path(args.out) / "spectra.md").write_text(report)
    print(report, end="")


def run_array(args):
    summary = array(args.parameters, args.units, args.channels, args.seed, args.out, args.plot,
                    args.jobs, args.argv)
    report = array_report(summary)
    (Path(args.out) / "array.md").write_text(report)
    print(report, end="")


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.studies", description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=cli.Parser)

    spectral = commands.add_parser("spectra", help="HD3 and IM3 against swing at every corner")
    spectral.add_argument("runs", help="folder holding CORNER/, the --out of signoff sim "
                          "... model --corner CORNER")
    spectral.add_argument("--out", required=True)
    spectral.set_defaults(action=run_spectra)

    arrayed = commands.add_parser("array", help="delay spread of channels with drawn units")
    arrayed.add_argument("parameters", help="model_parameters.toml of the model bench at ss_cold")
    arrayed.add_argument("units", help="the --out of signoff sim ... model_unit --samples N")
    arrayed.add_argument("--channels", type=int, default=64)
    arrayed.add_argument("--seed", type=int, default=1)
    arrayed.add_argument("--out", required=True)
    arrayed.add_argument("--plot", required=True)
    arrayed.set_defaults(action=run_array)

    args = parser.parse_args(argv)
    if args.jobs < 1 or args.jobs > JOBS:
        raise MeasureError(f"--jobs {args.jobs}: from 1 to {JOBS}")
    if args.command == "array" and args.channels < 2:
        raise MeasureError(f"--channels {args.channels}: two at least for a spread")
    args.argv = list(argv)
    args.action(args)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
