"""The Verilog-A model of kohdelay: block runs for its parameters, its chain, and the
transistor chain beside it."""

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from kohdelay import acdelay, cli, runner, trim
from kohdelay.synth import CORNERS as CAP_CORNERS, read_mim
from kohdelay.wrdata import MeasureError, read_transient

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "kohdelay.osdi"
PARAMETERS = "model_parameters.toml"
SECTIONS = (1, 2, 3)
OMEGA = 2 * math.pi * 25e6
BOLTZMANN = 1.380649e-23
# DM amplitude of the unit's cubic run (benches/model/unit.sp) and its frequency
CUBIC_AMPLITUDE = 0.17
CUBIC_HZ = 20e6

# section nodes, by pin or internal name, as (node, side)
NODES = {"inp": ("in", "p"), "inn": ("in", "n"), "ap": ("a", "p"), "an": ("a", "n"),
         "bp": ("b", "p"), "bn": ("b", "n"), "outp": ("out", "p"), "outn": ("out", "n")}
ORDER = ("in", "a", "b", "out")

# unit paths: the node pair that a group reads, the pair that it writes, and its sign
PATHS = {
    ("inp", "inn", "bp", "bn"): "nin",
    ("inp", "inn", "outp", "outn"): "nd",
    ("ap", "an", "bp", "bn"): "nab",
    ("bp", "bn", "an", "ap"): "nba",
    ("bp", "bn", "bn", "bp"): "nq",
    ("bp", "bn", "outn", "outp"): "ne",
    ("outp", "outn", "outn", "outp"): "nl",
}
COUNTS = ("nab", "nba", "nq", "nin", "nd", "ne", "nl")
UNIT_KEYS = ("gm", "cx", "k3", "gin", "cin", "greverse", "creverse", "gout", "cout",
             "noise_factor", "gsense", "csense", "sense_noise")
CAP_KEYS = (["c_in", "c_a", "c_b", "c_out"] + [f"c_pair_{node}" for node in ORDER]
            + [f"c_{first}_{second}{cross}" for k, first in enumerate(ORDER)
               for second in ORDER[k + 1:] for cross in ("", "_cross")])
FOLLOWER_KEYS = ("gain", "gout", "cout", "cforward", "gin", "cin", "greverse", "creverse",
                 "noise")

UNIT_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
               "meg": 1e6, "g": 1e9}


# netlist reading

def number(text):
    """A SPICE number such as 15f, 1.2meg or 4.9e-14."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match[1]) * UNIT_SUFFIX.get(match[2], 1.0)


def parameters_of(fields):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if equals:
            values[name.lower()] = value
    return values


def subcircuit(text, name):
    _, body = runner.take(text, name)
    return body


def unit_paths(body):
    """Unit counts of a section from its kd_ota instances."""
    counts = dict.fromkeys(COUNTS, 0)
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or "kd_ota" not in fields:
            continue
        pins = tuple(fields[1:5])
        if pins not in PATHS:
            raise MeasureError(f"{fields[0]}: unit on {' '.join(pins)} is no path of the model")
        counts[PATHS[pins]] += 1
    if not any(counts.values()):
        raise MeasureError("no kd_ota units in the section")
    return counts


def capacitance(body, mim):
    """Per-side capacitance of a section from its capacitors and its MIM arrays to ground.

    Returns {(node, node, same): farads} with the two sides averaged. A capacitor to any
    net that is not a section node counts as one to ground; a MIM device between a node
    and another net belongs to a block (the CMFB bypass) whose own run carries it.
    """
    sums = {}

    def add(first, second, farads):
        if first in NODES and second in NODES:
            (one, side_one), (two, side_two) = sorted((NODES[first], NODES[second]))
            key = (one, two, side_one == side_two)
        elif first in NODES or second in NODES:
            node = NODES[first if first in NODES else second][0]
            key = (node, "ground", True)
        else:
            return
        sums[key] = sums.get(key, 0.0) + farads / 2

    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        kind = fields[0][0].lower()
        if kind == "c":
            values = parameters_of(fields[4:])
            add(fields[1], fields[2], number(fields[3]) * number(values.get("m", "1")))
        elif kind == "x" and "sky130_fd_pr__cap_mim_m3_1" in fields:
            ends = fields[1:3]
            if not all(end in NODES or end.lower() in ("vss", "0") for end in ends):
                continue
            values = parameters_of(fields[4:])
            each = mim.capacitance(number(values["w"]), number(values["l"]))
            add(ends[0], ends[1], each * number(values.get("m", "1")))
    return sums


def section_caps(sums):
    """Model parameters c_* from capacitance sums. A capacitor across a pair is half in
    each side's sum, so it is added back whole."""
    caps = dict.fromkeys(CAP_KEYS, 0.0)
    for (one, two, same), farads in sums.items():
        if two == "ground":
            caps[f"c_{one}"] += farads
        elif one == two:
            # p to p cannot happen; p to n is across the pair
            caps[f"c_pair_{one}"] += 2 * farads
        else:
            first, second = sorted((one, two), key=ORDER.index)
            caps[f"c_{first}_{second}" + ("" if same else "_cross")] += farads
    return caps


def pin_caps(text):
    """kd_ota's estimated wire load on its input and output pins, per pin."""
    body = subcircuit(text, "kd_ota")
    pins = {"in": 0.0, "out": 0.0}
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() != "c" or fields[2].lower() != "vss":
            continue
        if fields[1] in ("inp", "inn"):
            pins["in"] += number(fields[3]) / 2
        elif fields[1] in ("outp", "outn"):
            pins["out"] += number(fields[3]) / 2
    return pins


def chain_wires(text):
    """Per-side wire capacitance of the nets between blocks, s0 to s3."""
    body = subcircuit(text, "kohdelay")
    wires = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "c" and fields[2].lower() == "vss":
            match = re.fullmatch(r"s([0-3])[pn]", fields[1])
            if match:
                wires.setdefault(int(match[1]), []).append(number(fields[3]))
    if sorted(wires) != [0, 1, 2, 3] or any(len(pair) != 2 for pair in wires.values()):
        raise MeasureError("kohdelay's wire loads are not one per side on s0 to s3")
    return {net: sum(pair) / 2 for net, pair in wires.items()}


# block runs

FIGURE = re.compile(r"^([a-z0-9_]+) = ([-+0-9.eE]+)\s*$")


def figures(log, names, what):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{what}: no {', '.join(missing)} in its log")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{what}: {', '.join(bad)} not finite")
    return found


def block_run(folder, stem, header, netlist, code, decks):
    text = [f"* kohdelay model block run {stem}, code {code}",
            f'.include "{header}"', f'.include "{netlist}"', f".param trim_code = {code}",
            (BLOCKS / "bias.spice").read_text()]
    for deck in decks:
        lines = (BLOCKS / deck).read_text().splitlines()
        text.append("\n".join(lines[1:]))
    (folder / f"{stem}.sp").write_text("\n".join(text) + "\n")
    return runner.ngspice(folder, stem, f"block run {stem}: ")


Y_NAMES = ("y11_re", "y11_im", "y12_re", "y12_im", "y21_re", "y21_im", "y22_re", "y22_im",
           "noise_a2")


def cubic_term(path):
    """k3 of i = gm (v + k3 v^3) from two periods of a unit's DM output current."""
    time, (drive, current) = read_transient(path, 2)
    omega = 2 * math.pi * CUBIC_HZ
    if (time[-1] - time[0]) * CUBIC_HZ < 1.9:
        raise MeasureError(f"{path}: under two periods")

    def phasor(signal, harmonic):
        return np.mean(signal[:-1] * np.exp(-1j * harmonic * omega * time[:-1]))

    drive1 = phasor(drive, 1)
    current1, current3 = phasor(current, 1), phasor(current, 3)
    # A delay of the current turns its third harmonic three times as far as its fundamental,
    # so the ratio is turned back by twice the fundamental's lag. For v = A sin, v^3 holds
    # -A^3/4 of sin 3wt.
    turn = current1 / drive1
    ratio = current3 / current1 * (abs(turn) / turn)**2
    quarter = -ratio.real
    amplitude = 2 * abs(drive1)
    return 4 * quarter / (1 - 3 * quarter) / amplitude**2


def measure(folder, header, netlist, code, corner, temperature):
    """Run the block runs and return the model parameters."""
    text = Path(netlist).read_text()
    kelvin = temperature + 273.15

    unit = figures(block_run(folder, "unit", header, netlist, code, ["unit.sp"]),
                   Y_NAMES, "unit")
    k3 = cubic_term(folder / "unit_tran.txt")
    sense = figures(block_run(folder, "cmfb", header, netlist, code, ["cmfb.sp"]),
                    ("y_re", "y_im", "noise_a2"), "cmfb")
    gm = -unit["y21_re"]
    if gm <= 0:
        raise MeasureError(f"unit: gm of {gm:g} S")
    unit_values = {
        "gm": gm, "cx": -unit["y21_im"] / OMEGA, "k3": k3,
        "gin": unit["y11_re"], "cin": unit["y11_im"] / OMEGA,
        "greverse": unit["y12_re"], "creverse": unit["y12_im"] / OMEGA,
        "gout": unit["y22_re"], "cout": unit["y22_im"] / OMEGA,
        "noise_factor": unit["noise_a2"] / (4 * BOLTZMANN * kelvin * gm),
        "gsense": sense["y_re"], "csense": sense["y_im"] / OMEGA,
        "sense_noise": sense["noise_a2"]}

    followers = {}
    for name, deck in (("follower_in", "sf_in.sp"), ("follower_out", "sf_out.sp")):
        y = figures(block_run(folder, name, header, netlist, code, [deck, "follower.spice"]),
                    Y_NAMES, name)
        gout = y["y22_re"]
        if gout <= 0:
            raise MeasureError(f"{name}: output conductance of {gout:g} S")
        followers[name] = {
            "gain": -y["y21_re"] / gout, "gout": gout, "cout": y["y22_im"] / OMEGA,
            "cforward": y["y21_im"] / OMEGA, "gin": y["y11_re"], "cin": y["y11_im"] / OMEGA,
            "greverse": y["y12_re"], "creverse": y["y12_im"] / OMEGA,
            "noise": y["noise_a2"]}

    # sections: counts from the project's source, capacitors from the simulated netlist
    mim = read_mim(CAP_CORNERS[corner][1])
    pins = pin_caps(text)
    defined = runner.subcircuits(text)
    sections = {}
    for section in SECTIONS:
        name = f"kd_allpass{section}"
        source = (ROOT / "spice" / f"{name}.spice").read_text()
        counts = unit_paths(subcircuit(source, name))
        body = subcircuit(text if name in defined else source, name)
        values = {**unit_values}
        # an extracted section holds its drawn wiring in place of the units' estimates
        if "kd_ota" not in body:
            values["cin"] -= pins["in"]
            values["cout"] -= pins["out"]
        sections[f"section{section}"] = {**counts, **values,
                                         **section_caps(capacitance(body, mim))}

    chain_text = (ROOT / "spice" / "kohdelay.spice").read_text()
    wires = {f"c_s{net}": farads for net, farads in chain_wires(chain_text).items()}
    return {"run": {"corner": corner, "code": code, "temperature": temperature},
            "chain": wires, **followers, **sections}


# parameter file

def write_parameters(path, values, command):
    lines = [f"# Generated by `{command}` from the block runs in this folder."]
    for table, entries in values.items():
        lines.append(f"\n[{table}]")
        for key, value in entries.items():
            if isinstance(value, str):
                lines.append(f'{key} = "{value}"')
            elif isinstance(value, int):
                lines.append(f"{key} = {value}")
            else:
                lines.append(f"{key} = {float(value):.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no model parameter file")
    try:
        values = tomllib.loads(path.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: garbled parameter file ({error})") from None

    expected = {"chain": [f"c_s{net}" for net in range(4)],
                "follower_in": FOLLOWER_KEYS, "follower_out": FOLLOWER_KEYS}
    for section in SECTIONS:
        expected[f"section{section}"] = COUNTS + UNIT_KEYS + tuple(CAP_KEYS)
    run = values.get("run")
    if not isinstance(run, dict) or not isinstance(run.get("corner"), str) \
            or not isinstance(run.get("code"), int):
        raise MeasureError(f"{path}: no [run] table with corner and code")
    for table, keys in expected.items():
        entries = values.get(table)
        if not isinstance(entries, dict):
            raise MeasureError(f"{path}: no [{table}] table")
        for key in keys:
            value = entries.get(key)
            if key in COUNTS:
                if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                    raise MeasureError(f"{path}: [{table}] {key} is not a unit count")
            elif not isinstance(value, (int, float)) or isinstance(value, bool) \
                    or not math.isfinite(value):
                raise MeasureError(f"{path}: [{table}] {key} is not a finite number")
        extra = sorted(set(entries) - set(keys))
        if extra:
            raise MeasureError(f"{path}: [{table}] has unknown keys {', '.join(extra)}")
    return values


# chains

def model_cards(values):
    cards = []
    for name, kind in (("follower_in", "kd_follower_model"),
                       ("follower_out", "kd_follower_model")):
        cards.append(card(name, kind, values[name]))
    for section in SECTIONS:
        cards.append(card(f"section{section}", "kd_allpass_model", values[f"section{section}"]))
    return "\n".join(cards)


def card(name, kind, entries):
    items = [f"{key}={value}" if isinstance(value, int) else f"{key}={value:.9e}"
             for key, value in entries.items()]
    lines = [f".model {name} {kind}"]
    for start in range(0, len(items), 4):
        lines.append("+ " + " ".join(items[start:start + 4]))
    return "\n".join(lines)


def bench_lines():
    """The chain bench's source resistors and output load, as the transistor chain has them."""
    text = (ROOT / "benches" / "chain.spice").read_text()
    lines = [line for line in text.splitlines()
             if re.match(r"(rsource[pn]|cload[pn]|rload)\s", line)]
    if len(lines) != 5:
        raise MeasureError("the chain bench has not one source resistor a side and one load")
    return "\n".join(lines)


SOURCE = "vsourcep srcp mid dc 0 ac 1"

MODEL_NETLIST = """* {title}
.temp {temperature}
{cards}

* balanced drive as in bench noise
{source}
esourcen srcn mid srcp mid -1
vcommon mid 0 0
{bench}

ninput inp inn s0p s0n follower_in
nsection1 s0p s0n s1p s1n section1
nsection2 s1p s1n s2p s2n section2
nsection3 s2p s2n s3p s3n section3
noutput s3p s3n outp outn follower_out
{wires}
"""

MODEL_CONTROL = """.control
pre_osdi {osdi}
set num_threads=1
ac lin 80 0.5meg 40meg
let vout = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata {stem}_ac.txt vout
noise v(outp,outn) vsourcep lin 3 24.5meg 25.5meg
setplot noise1
let vn_nv = 2*inoise_spectrum[1]*1e9
echo "vn_nv = $&vn_nv"
.endc
.end
"""


def model_netlist(values, title=None, source=SOURCE):
    """The model chain without a control block; source holds the line or lines that drive
    srcp from mid."""
    run = values["run"]
    wires = "\n".join(f"cw{net}{side} s{net}{side} 0 {values['chain'][f'c_s{net}']:.6e}"
                      for net in range(4) for side in "pn")
    title = title or f"kohdelay model chain at {run['corner']}, code {run['code']}"
    return MODEL_NETLIST.format(title=title, temperature=run["temperature"],
                                cards=model_cards(values), source=source, bench=bench_lines(),
                                wires=wires)


def model_deck(values, stem="model", osdi=OSDI):
    return model_netlist(values) + "\n" + MODEL_CONTROL.format(osdi=osdi, stem=stem)


def gd_at(sweep, mhz):
    return float(sweep.gd_ns[sweep.index([mhz])][0])


def simulate(folder, header, netlist, parameters):
    """Model chain from the parameter file, then the transistor chain at the same code."""
    values = read_parameters(parameters)
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: no compiled model (make model)")
    code = values["run"]["code"]

    (folder / "model.sp").write_text(model_deck(values))
    log = runner.ngspice(folder, "model", "model chain: ")
    noise = figures(log, ("vn_nv",), "model chain")["vn_nv"]
    model = acdelay.Sweep(folder / "model_ac.txt")

    chain = folder / "chain.spice"
    chain.write_text(runner.chain(runner.subcircuits(Path(netlist).read_text()), root=ROOT))
    (folder / "transistor.sp").write_text(trim.DECK.format(
        corner=values["run"]["corner"], code=code, header=header, netlist=netlist,
        chain=chain, result="transistor_ac.txt"))
    runner.ngspice(folder, "transistor", "transistor chain: ")
    transistors = acdelay.Sweep(folder / "transistor_ac.txt")

    model_gd, transistor_gd = gd_at(model, 25.0), gd_at(transistors, 25.0)
    band = model.index(acdelay.BAND_MHZ)
    result = [("gd_error_pct", abs(model_gd - transistor_gd) / transistor_gd * 100, 3),
              ("gd_25_ns", model_gd, 4), ("transistor_gd_25_ns", transistor_gd, 4)]
    result += [("gd_ns", value, 4) for value in model.gd_ns[band]]
    result += [("pd_error_pct", value, 4) for value in model.pd_error_pct(band)]
    result += [("gain_db", value, 4) for value in model.gain_db[band]]
    result += [("ripple_db", acdelay.ripple(model.gain_db[band]), 4), ("vn_nv", noise, 2)]
    return result


# commands

def corner_code(corner):
    codes = trim.read_table()
    if corner not in codes:
        raise MeasureError(f"no trim code for corner {corner}")
    return codes[corner]


def run_bench(args):
    corner = runner.environment("SIGNOFF_CORNER")
    if corner not in CAP_CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    temperature = float(runner.environment("SIGNOFF_TEMP"))
    folder, header, netlist = runner.bench(ROOT)
    code = corner_code(corner)
    values = measure(folder, header, netlist, code, corner, temperature)
    write_parameters(folder / PARAMETERS, values, "python3 -m kohdelay.model bench")
    print(f"model parameters in {folder / PARAMETERS}", file=sys.stderr)
    cli.emit(simulate(folder, header, netlist, folder / PARAMETERS))


def run_unit(args):
    """One unit's figures at this corner's code, a sample at a time under mismatch."""
    corner = runner.environment("SIGNOFF_CORNER")
    if corner not in CAP_CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    folder, header, netlist = runner.bench(ROOT)
    unit = figures(block_run(folder, "unit", header, netlist, corner_code(corner), ["unit.sp"]),
                   Y_NAMES, "unit")
    cli.emit([("gm_us", -unit["y21_re"] * 1e6, 4), ("cin_ff", unit["y11_im"] / OMEGA * 1e15, 3),
              ("cout_ff", unit["y22_im"] / OMEGA * 1e15, 3),
              ("gout_us", unit["y22_re"] * 1e6, 4),
              ("k3", cubic_term(folder / "unit_tran.txt"), 4)])


def run_simulate(args):
    folder, header, netlist = runner.bench(ROOT)
    cli.emit(simulate(folder, header, netlist, Path(args.parameters)))


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True, parser_class=cli.Parser)
    commands.add_parser("bench", help="block runs, parameters and both chains "
                        "(signoff command bench)").set_defaults(action=run_bench)
    commands.add_parser("unit", help="one unit's figures (signoff command bench, for "
                        "mismatch samples)").set_defaults(action=run_unit)
    simulating = commands.add_parser("simulate", help="both chains from a parameter file")
    simulating.add_argument("parameters")
    simulating.set_defaults(action=run_simulate)
    args = parser.parse_args(argv)
    args.action(args)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
