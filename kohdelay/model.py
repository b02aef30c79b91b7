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

# section nodes of the summing-node form, by pin or internal name, as (node, side)
NODES = {"inp": ("in", "p"), "inn": ("in", "n"), "ap": ("a", "p"), "an": ("a", "n"),
         "bp": ("b", "p"), "bn": ("b", "n"), "outp": ("out", "p"), "outn": ("out", "n")}
ORDER = ("in", "a", "b", "out")

# Unit paths of each form: the node that a group reads, the node that it writes, and its
# sign, as the section equations have them. In the capacitively fed form node b is the
# output, and in the gain stage the output is the only node.
FORM_PATHS = {
    "summing": {("in", "b", 1): "nin", ("in", "out", 1): "nd", ("a", "b", 1): "nab",
                ("b", "a", -1): "nba", ("b", "b", -1): "nq", ("b", "out", -1): "ne",
                ("out", "out", -1): "nl"},
    "fed": {("a", "b", 1): "nab", ("b", "a", -1): "nba", ("b", "b", -1): "nq",
            ("in", "b", -1): "nqin", ("in", "a", 1): "nbain"},
    "gain": {("in", "out", 1): "ngg", ("out", "out", -1): "ngl"},
}
FORM_ORDER = {"summing": ORDER, "fed": ("in", "a", "b"), "gain": ("in", "out")}
MODULES = {"summing": "kd_allpass_model", "fed": "kd_allpass_fed_model",
           "gain": "kd_gain_model"}
# each kd_cmfb's output net names the node that it senses
SENSED = {"vcmfb_a": "a", "vcmfb_b": "b", "vcmfb_o": "out"}

PATHS = {("inp", "inn", "bp", "bn"): "nin", ("inp", "inn", "outp", "outn"): "nd",
         ("ap", "an", "bp", "bn"): "nab", ("bp", "bn", "an", "ap"): "nba",
         ("bp", "bn", "bn", "bp"): "nq", ("bp", "bn", "outn", "outp"): "ne",
         ("outp", "outn", "outn", "outp"): "nl"}
COUNTS = tuple(FORM_PATHS["summing"].values())
COUNT_KEYS = {count for paths in FORM_PATHS.values() for count in paths.values()}
UNIT_KEYS = ("gm", "cx", "k3", "gin", "cin", "greverse", "creverse", "gout", "cout",
             "noise_factor", "gsense", "csense", "sense_noise")


def cap_keys(order):
    return ([f"c_{node}" for node in order] + [f"c_pair_{node}" for node in order]
            + [f"c_{first}_{second}{cross}" for k, first in enumerate(order)
               for second in order[k + 1:] for cross in ("", "_cross")])


CAP_KEYS = cap_keys(ORDER)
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


def block_form(text, cell):
    """Form of a block and its nodes by pin or internal name, as (node, side).

    The input and output are the block's first two port pairs, and nodes a and b are the
    pairs that their kd_cmfb instances sense. Node b on the output pins is the capacitively
    fed form, and kd_gain is the gain stage.
    """
    ports = runner.ports(text, cell)
    if len(ports) < 4:
        raise MeasureError(f"{cell}: fewer than four ports")
    pairs = {"in": tuple(ports[0:2]), "out": tuple(ports[2:4])}
    for line in subcircuit(text, cell).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "kd_cmfb":
            node = SENSED.get(fields[4])
            if node is None:
                raise MeasureError(f"{cell}: {fields[0]} drives {fields[4]}, no model node")
            if node in ("a", "b") and node in pairs:
                raise MeasureError(f"{cell}: two kd_cmfb on node {node}")
            if node == "out" and tuple(fields[1:3]) != pairs["out"]:
                raise MeasureError(f"{cell}: {fields[0]} does not sense the output pins")
            if node != "out":
                pairs[node] = tuple(fields[1:3])
    if cell == "kd_gain":
        form = "gain"
    elif "a" not in pairs or "b" not in pairs:
        raise MeasureError(f"{cell}: no kd_cmfb on node a or node b")
    elif pairs["b"] == pairs["out"]:
        form = "fed"
        del pairs["out"]
    else:
        form = "summing"
    if form == "gain" and ("a" in pairs or "b" in pairs):
        raise MeasureError(f"{cell}: a gain stage with an inner node")
    nodes = {}
    for node, (positive, negative) in pairs.items():
        if positive in nodes or negative in nodes:
            raise MeasureError(f"{cell}: net {positive} or {negative} on two nodes")
        nodes[positive], nodes[negative] = (node, "p"), (node, "n")
    return form, nodes


def unit_paths(body, form="summing", nodes=NODES):
    """Unit counts of a block from its kd_ota instances."""
    paths = FORM_PATHS[form]
    counts = dict.fromkeys(paths.values(), 0)
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or "kd_ota" not in fields:
            continue
        pins = [nodes.get(pin) for pin in fields[1:5]]
        path = None
        if all(pins) and pins[0][0] == pins[1][0] and pins[2][0] == pins[3][0] \
                and pins[0][1] + pins[1][1] == "pn" and pins[2][1] != pins[3][1]:
            sign = 1 if pins[2][1] == "p" else -1
            path = paths.get((pins[0][0], pins[2][0], sign))
        if path is None:
            raise MeasureError(f"{fields[0]}: unit on {' '.join(fields[1:5])} is no path of "
                               "the model")
        counts[path] += 1
    if not any(counts.values()):
        raise MeasureError("no kd_ota units in the block")
    return counts


def capacitance(body, mim, nodes=NODES):
    """Per-side capacitance of a block from its capacitors and its MIM arrays.

    Returns {(node, node, same): farads} with the two sides averaged. A capacitor to any
    net that is not a block node counts as one to ground; a MIM device between a node
    and another net belongs to a block (the CMFB bypass) whose own run carries it.
    """
    sums = {}

    def add(first, second, farads):
        if first in nodes and second in nodes:
            (one, side_one), (two, side_two) = sorted((nodes[first], nodes[second]))
            key = (one, two, side_one == side_two)
        elif first in nodes or second in nodes:
            node = nodes[first if first in nodes else second][0]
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
            if not all(end in nodes or end.lower() in ("vss", "0") for end in ends):
                continue
            values = parameters_of(fields[4:])
            each = mim.capacitance(number(values["w"]), number(values["l"]))
            add(ends[0], ends[1], each * number(values.get("m", "1")))
    return sums


def section_caps(sums, order=ORDER):
    """Model parameters c_* from capacitance sums. A capacitor across a pair is half in
    each side's sum, so it is added back whole."""
    caps = dict.fromkeys(cap_keys(order), 0.0)
    for (one, two, same), farads in sums.items():
        if two == "ground":
            caps[f"c_{one}"] += farads
        elif one == two:
            # p to p cannot happen; p to n is across the pair
            caps[f"c_pair_{one}"] += 2 * farads
        else:
            first, second = sorted((one, two), key=order.index)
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
    """Per-side wire capacitance of the pairs between blocks (s0 for s0p and s0n)."""
    body = subcircuit(text, "kohdelay")
    wires = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "c" and fields[2].lower() == "vss":
            match = re.fullmatch(r"(\w+)[pn]", fields[1])
            if match:
                wires.setdefault(match[1], []).append(number(fields[3]))
    if not wires or any(len(pair) != 2 for pair in wires.values()):
        raise MeasureError("kohdelay's wire loads are not one per side of each pair")
    return {net: sum(pair) / 2 for net, pair in wires.items()}


# the model chain follows spice/kohdelay.spice
CHAIN_CELLS = {"kd_sf_in": "follower_in", "kd_sf_out": "follower_out", "kd_gain": "gain"}


def chain_blocks(root=ROOT):
    """(parameter table, cell, its four signal nets) of every block of the chain, in order."""
    found = []
    for _, cell, nets in runner.instances(root):
        section = re.fullmatch(r"kd_allpass(\d+)", cell)
        table = f"section{section[1]}" if section else CHAIN_CELLS.get(cell)
        if table:
            found.append((table, cell, nets[:4]))
    tables = [table for table, _, _ in found]
    if tables[:1] != ["follower_in"] or tables[-1:] != ["follower_out"] \
            or not all(f"section{k}" in tables for k in SECTIONS):
        raise MeasureError("spice/kohdelay.spice is not input follower, sections and output "
                           "follower")
    return found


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
    for table, cell, _ in chain_blocks():
        if table.startswith("follower"):
            continue
        source = (ROOT / "spice" / f"{cell}.spice").read_text()
        form, nodes = block_form(source, cell)
        counts = unit_paths(subcircuit(source, cell), form, nodes)
        body = subcircuit(text if cell in defined else source, cell)
        values = {**unit_values}
        # an extracted section holds its drawn wiring in place of the units' estimates
        if "kd_ota" not in body:
            values["cin"] -= pins["in"]
            values["cout"] -= pins["out"]
        caps = section_caps(capacitance(body, mim, nodes), FORM_ORDER[form])
        sections[table] = {**({} if form == "summing" else {"form": form}), **counts,
                           **values, **caps}

    chain_text = (ROOT / "spice" / "kohdelay.spice").read_text()
    wires = {f"c_{net}": farads for net, farads in chain_wires(chain_text).items()}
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

    expected = {"follower_in": FOLLOWER_KEYS, "follower_out": FOLLOWER_KEYS}
    run = values.get("run")
    if not isinstance(run, dict) or not isinstance(run.get("corner"), str) \
            or not isinstance(run.get("code"), int):
        raise MeasureError(f"{path}: no [run] table with corner and code")
    # the tables and wires of the chain that spice/kohdelay.spice holds now
    top = (ROOT / "spice" / "kohdelay.spice").read_text()
    expected["chain"] = [f"c_{net}" for net in chain_wires(top)]
    tables = [table for table, _, _ in chain_blocks() if not table.startswith("follower")]
    for table in tables:
        entries = values.get(table)
        form = entries.get("form", "summing") if isinstance(entries, dict) else "summing"
        if form not in FORM_PATHS or (table == "gain") != (form == "gain"):
            raise MeasureError(f"{path}: [{table}] has no model form '{form}'")
        keys = tuple(FORM_PATHS[form].values()) + UNIT_KEYS + tuple(cap_keys(FORM_ORDER[form]))
        expected[table] = keys + (("form",) if form != "summing" else ())
    for table, keys in expected.items():
        entries = values.get(table)
        if not isinstance(entries, dict):
            raise MeasureError(f"{path}: no [{table}] table")
        for key in keys:
            value = entries.get(key)
            if key == "form":
                continue
            if key in COUNT_KEYS:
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
    for table, _, _ in chain_blocks():
        entries = dict(values[table])
        if table.startswith("follower"):
            kind = "kd_follower_model"
        else:
            kind = MODULES[entries.pop("form", "summing")]
        cards.append(card(table, kind, entries))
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

{blocks}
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
    wires = "\n".join(f"cw{net[2:]}{side} {net[2:]}{side} 0 {farads:.6e}"
                      for net, farads in values["chain"].items() for side in "pn")
    instances = {"follower_in": "ninput", "follower_out": "noutput"}
    blocks = "\n".join(f"{instances.get(table, 'n' + table)} {' '.join(nets)} {table}"
                       for table, _, nets in chain_blocks())
    title = title or f"kohdelay model chain at {run['corner']}, code {run['code']}"
    return MODEL_NETLIST.format(title=title, temperature=run["temperature"],
                                cards=model_cards(values), source=source, bench=bench_lines(),
                                blocks=blocks, wires=wires)


def model_deck(values, stem="model", osdi=OSDI):
    return model_netlist(values) + "\n" + MODEL_CONTROL.format(osdi=osdi, stem=stem)


def gd_at(sweep, mhz):
    return float(sweep.gd_ns[sweep.index([mhz])][0])


def model_chain(folder, values):
    """The Verilog-A chain's sweep and its input noise at 25 MHz."""
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: no compiled model (make model)")
    (folder / "model.sp").write_text(model_deck(values))
    log = runner.ngspice(folder, "model", "model chain: ")
    noise = figures(log, ("vn_nv",), "model chain")["vn_nv"]
    return acdelay.Sweep(folder / "model_ac.txt"), noise


def simulate(folder, header, netlist, parameters):
    """Model chain from the parameter file, then the transistor chain at the same code."""
    values = read_parameters(parameters)
    model, noise = model_chain(folder, values)
    code = values["run"]["code"]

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


def parameters_here(command):
    """Block runs at this corner's table code, and the parameter file in the run folder."""
    corner = runner.environment("SIGNOFF_CORNER")
    if corner not in CAP_CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    temperature = float(runner.environment("SIGNOFF_TEMP"))
    folder, header, netlist = runner.bench(ROOT)
    values = measure(folder, header, netlist, corner_code(corner), corner, temperature)
    write_parameters(folder / PARAMETERS, values, command)
    print(f"model parameters in {folder / PARAMETERS}", file=sys.stderr)
    return folder, header, netlist


def run_bench(args):
    folder, header, netlist = parameters_here("python3 -m kohdelay.model bench")
    cli.emit(simulate(folder, header, netlist, folder / PARAMETERS))


def run_delay(args):
    folder, _, _ = parameters_here("python3 -m kohdelay.model delay")
    sweep, _ = model_chain(folder, read_parameters(folder / PARAMETERS))
    band = sweep.index(acdelay.BAND_MHZ)
    cli.emit([("gd_25_ns", gd_at(sweep, 25.0), 4)]
             + [("gd_ns", value, 4) for value in sweep.gd_ns[band]])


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
    commands.add_parser("delay", help="block runs, parameters and the model chain alone, for "
                        "its band group delay (signoff command bench)").set_defaults(action=run_delay)
    commands.add_parser("unit", help="one unit's figures (signoff command bench, for "
                        "mismatch samples)").set_defaults(action=run_unit)
    simulating = commands.add_parser("simulate", help="both chains from a parameter file")
    simulating.add_argument("parameters")
    simulating.set_defaults(action=run_simulate)
    args = parser.parse_args(argv)
    args.action(args)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
