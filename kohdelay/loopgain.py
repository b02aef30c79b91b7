"""Common-mode loop gain of every section node, by Tian's probe at the node's vcmfb net."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from kohdelay import cli
from kohdelay import runner
from kohdelay.runner import environment
from kohdelay.wrdata import MeasureError, read_table, resolve

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = (1, 2, 3)
NODES = ("a", "b", "o")
CODES = (0, 31)
CORNERS = ("tt", "ss_cold", "ff_hot")

# the low end lies below every loop's integrator pole, the high end far above any crossing
SWEEP = "dec 20 100 2g"
# a negative-feedback loop starts near 0 deg, or near -90 deg on an integrator
START_PHASE_DEG = (-135.0, 45.0)
# the CM of a node whose loop works sits within a few mV of vcm_core
OPERATING_POINT_MV = 50.0


# loop gain

def tian(voltage_run, current_run):
    """Loop gain T from the two runs of a probe at a break, 1 + T = 0 at a closed-loop pole.

    The probe is a voltage source from the driving side (a) to the driven side (b) and a
    current source into b. Each run is (v_a, v_b, i) with i the current that ngspice
    reports through the voltage source, which flows from b to a. The voltage run injects
    1 V and the current run 1 A, so T_v = -v_a/v_b and T_i = i/(1 - i) are Middlebrook's
    voltage and current loop gains, and T = (T_v T_i - 1)/(T_v + T_i + 2).
    """
    v_a, v_b, _ = (np.asarray(x, dtype=complex) for x in voltage_run)
    _, _, i = (np.asarray(x, dtype=complex) for x in current_run)
    if np.any(v_b == 0) or np.any(i == 1):
        raise MeasureError("the probe reads no signal on the driven side")
    t_v = -v_a / v_b
    t_i = i / (1 - i)
    denominator = t_v + t_i + 2
    if np.any(denominator == 0):
        raise MeasureError("the probe runs give no loop gain")
    return (t_v * t_i - 1) / denominator


def crossings(frequency, gain):
    """Every unity crossing of |T| as (frequency, phase margin in deg), lowest first.

    The phase is unwrapped from the lowest frequency, which must show negative feedback,
    and each margin is 180 deg plus the phase at the crossing, interpolated in log f.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 8 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs at least 8 rising frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the loop gain is not finite and non-zero at every point")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    low, high = START_PHASE_DEG
    if not low < phase[0] < high:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} deg, not negative "
                           f"feedback (sign flipped or the loop open)")

    level = np.log(np.abs(gain))
    # a point exactly at |T| = 1 closes the step that reaches it and opens none
    steps = np.flatnonzero(((level[:-1] > 0) & (level[1:] <= 0)) |
                           ((level[:-1] < 0) & (level[1:] >= 0)))

    # far above the last crossing |T| can pass a notch, where the phase may jump freely
    last = steps[-1] + 2 if len(steps) else len(phase)
    if np.max(np.abs(np.diff(phase[:last]))) > 90:
        raise MeasureError("the phase moves over 90 deg between points below the last "
                           "crossing, grid too coarse")

    found = []
    for k in steps:
        share = level[k] / (level[k] - level[k + 1])
        at = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
        found.append((at, 180.0 + phase[k] + share * (phase[k + 1] - phase[k])))
    if not found:
        where = "above" if level[0] > 0 else "below"
        raise MeasureError(f"|T| stays {where} 1 over the sweep, no crossing to judge")
    if level[0] < 0:
        raise MeasureError("|T| is below 1 at the lowest frequency, the loop has no gain")
    return found


def margin(found):
    """Worst phase margin over the crossings."""
    return min(pm for _, pm in found)


# probe runs

def read_run(path):
    """Frequency and the complex v_a, v_b and i of `wrdata FILE va vb i` of an ac sweep."""
    data = read_table(path, 9, 8)
    frequency = data[:, 0]
    if np.any(data[:, 3] != frequency) or np.any(data[:, 6] != frequency):
        raise MeasureError(f"{resolve(path)}: the vectors do not share one frequency scale")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{resolve(path)}: frequency does not rise strictly")
    vectors = [data[:, column] + 1j * data[:, column + 1] for column in (1, 4, 7)]
    return frequency, vectors


def measure(voltage_path, current_path):
    """Frequency, loop gain and crossings of one loop from its two probe runs."""
    frequency, voltage_run = read_run(voltage_path)
    other, current_run = read_run(current_path)
    if len(other) != len(frequency) or np.any(other != frequency):
        raise MeasureError(f"{resolve(voltage_path)} and {resolve(current_path)} "
                           "have different sweeps")
    gain = tian(voltage_run, current_run)
    return frequency, gain, crossings(frequency, gain)


# probe copies of the sections

# silent until a run alters them
PROBES = ["* loop-gain probes"] + [
    line for node in NODES for line in (f"vprobe_{node} vcmfb_{node}_units vcmfb_{node} dc 0 ac 0",
                                        f"iprobe_{node} 0 vcmfb_{node}_units dc 0 ac 0")]


def probe_copy(text, section):
    """A section netlist with a Tian probe between each kd_cmfb and the units it drives.

    On node X the units' gates move to vcmfb_X_units, and the probe goes from vcmfb_X
    (the kd_cmfb output) to vcmfb_X_units. Its sources are silent until a run alters them.
    """
    name = f"kd_allpass{section}"
    lines = text.splitlines()
    if not any(re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE) for line in lines):
        raise MeasureError(f"no subcircuit {name} in its netlist")
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise MeasureError(f"{name}: expected one .ends")

    units = dict.fromkeys(NODES, 0)
    loops = dict.fromkeys(NODES, 0)
    copy = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "kd_ota":
            for node in NODES:
                if f"vcmfb_{node}" in fields:
                    units[node] += 1
                    fields = [f"vcmfb_{node}_units" if f == f"vcmfb_{node}" else f
                              for f in fields]
            line = " ".join(fields)
        elif fields and fields[0].lower().startswith("x") and fields[-1] == "kd_cmfb":
            for node in NODES:
                if f"vcmfb_{node}" in fields:
                    loops[node] += 1
        copy.append(line)
    for node in NODES:
        if units[node] == 0 or loops[node] != 1:
            raise MeasureError(f"{name}: node {node} has {units[node]} units and "
                               f"{loops[node]} kd_cmfb, expected units and one kd_cmfb")

    end = ends[0] + len(copy) - len(lines)
    copy[end:end] = ["", *PROBES]
    return "\n".join(copy) + "\n", units


NODE_NETS = {"a": ("ap", "an"), "b": ("bp", "bn"), "o": ("outp", "outn")}
MOS = re.compile(r"sky130_fd_pr__[np]fet_", re.IGNORECASE)


def flat_probe_copy(text, section):
    """An extracted (flat) section with a Tian probe between each kd_cmfb and the units.

    A unit's CM control device is the transistor whose gate is on vcmfb_X and whose drain
    or source is on node X. Those gates move to vcmfb_X_units, and every other device and
    the wiring of vcmfb_X stay on the kd_cmfb side.
    """
    name = f"kd_allpass{section}"
    lines = text.splitlines()
    if not lines or not re.match(rf"\.subckt\s+{name}\s", lines[0] + " ", re.IGNORECASE):
        raise MeasureError(f"no subcircuit {name} in its netlist")
    if not lines[-1].strip().lower().startswith(".ends"):
        raise MeasureError(f"{name}: expected its .ends last")

    moved = dict.fromkeys(NODES, 0)
    kept = dict.fromkeys(NODES, 0)

    def rewired(line):
        fields = line.split()
        if not (fields and fields[0].upper().startswith("X") and MOS.search(line)):
            return line
        drain, gate, source = fields[1:4]
        node = next((n for n in NODES if gate == f"vcmfb_{n}"), None)
        if node is None:
            return line
        if drain not in NODE_NETS[node] and source not in NODE_NETS[node]:
            kept[node] += 1
            return line
        moved[node] += 1
        return " ".join([*fields[:2], f"vcmfb_{node}_units", *fields[3:]])

    copy = [rewired(line) for line in lines]
    for node in NODES:
        if moved[node] == 0 or kept[node] == 0:
            raise MeasureError(f"{name}: node {node} has {moved[node]} unit gates and "
                               f"{kept[node]} kd_cmfb gates on vcmfb_{node}, expected both")

    copy[-1:-1] = PROBES
    return "\n".join(copy) + "\n", moved


DECK = """* kohdelay common-mode loop gain at {corner}, code {code}
.include "{header}"
.include "{netlist}"
.param trim_code = {code}
{chain}
vsourcep srcp 0 1.05
vsourcen srcn 0 1.05

.control
set num_threads=1
op
let core = 1000*v(xdut.vcm_core)
echo "vcm_core_mv $&core"
{operating_point}
{runs}
.endc
.end
"""

RUN = """alter {kind}.xdut.xsection{section}.{kind}probe_{node} acmag = 1
ac {sweep}
wrdata {result} v(xdut.xsection{section}.vcmfb_{node}) v(xdut.xsection{section}.vcmfb_{node}_units) i(v.xdut.xsection{section}.vprobe_{node})
destroy all
alter {kind}.xdut.xsection{section}.{kind}probe_{node} acmag = 0
"""

def node_voltage(section, node):
    """CM voltage of a node, named from the chain's top: a section's output is s1p/s1n."""
    if node == "o":
        return f"(v(xdut.s{section}p) + v(xdut.s{section}n))/2"
    positive, negative = NODE_NETS[node]
    return f"(v(xdut.xsection{section}.{positive}) + v(xdut.xsection{section}.{negative}))/2"


def deck(corner, code, header, netlist, chain):
    keys = [(section, node) for section in SECTIONS for node in NODES]
    operating_point = "".join(
        f"let cm_{s}{n} = 1000*{node_voltage(s, n)}\necho \"cm_mv {s}{n} $&cm_{s}{n}\"\n"
        for s, n in keys)
    runs = "".join(
        RUN.format(kind=kind, sweep=SWEEP, section=s, node=n,
                   result=result_name(code, s, n, kind))
        for s, n in keys for kind in ("v", "i"))
    return DECK.format(corner=corner, code=code, header=header, netlist=netlist,
                       chain=chain,
                       operating_point=operating_point, runs=runs)


def result_name(code, section, node, kind):
    return f"loop_code{code:02d}_s{section}{node}_{kind}.txt"


def operating_point(log):
    """vcm_core and the CM of each node (mV) from the echo lines of a run."""
    core = re.findall(r"^vcm_core_mv (\S+)", log, re.MULTILINE)
    nodes = dict(re.findall(r"^cm_mv (\d[abo]) (\S+)", log, re.MULTILINE))
    if len(core) != 1 or len(nodes) != len(SECTIONS) * len(NODES):
        raise MeasureError("the operating point lines are missing from the log")
    try:
        return float(core[0]), {key: float(value) for key, value in nodes.items()}
    except ValueError:
        raise MeasureError("garbled operating point line in the log") from None


def probe_copies(folder, netlist):
    """Probe copies of the three sections in the run folder, and the cell netlist without
    the sections that it defines, which the copies replace."""
    cells = netlist.read_text()
    defined = runner.subcircuits(cells)
    copies = {}
    for section in SECTIONS:
        name = f"kd_allpass{section}"
        if name in defined:
            cells, text = runner.take(cells, name)
            text, _ = flat_probe_copy(text, section)
        else:
            text, _ = probe_copy((ROOT / "spice" / f"{name}.spice").read_text(), section)
        copies[section] = folder / f"{name}_probe.spice"
        copies[section].write_text(text)
    (folder / "cells_without_sections.spice").write_text(cells)
    return folder / "cells_without_sections.spice", copies


def simulate(folder, corner, code, header, netlist, chain):
    for section in SECTIONS:
        for node in NODES:
            for kind in ("v", "i"):
                (folder / result_name(code, section, node, kind)).unlink(missing_ok=True)
    stem = f"loop_code{code:02d}"
    (folder / f"{stem}.sp").write_text(deck(corner, code, header, netlist, chain))
    return operating_point(runner.ngspice(folder, stem, f"code {code}: "))


# command

def run_bench(args):
    corner = environment("SIGNOFF_CORNER")
    if corner not in CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    folder, header, netlist = runner.bench(ROOT)
    cells, copies = probe_copies(folder, netlist)
    chain = runner.chain(runner.subcircuits(cells.read_text()), copies, ROOT)

    figures = []
    for code in CODES:
        core, nodes = simulate(folder, corner, code, header, cells, chain)
        for key, value in nodes.items():
            error = value - core
            print(f"code {code:2d} section {key[0]} node {key[1]}: CM {value:.1f} mV, "
                  f"{error:+.1f} mV from vcm_core", file=sys.stderr)
            if abs(error) > OPERATING_POINT_MV:
                raise MeasureError(f"code {code}, section {key[0]} node {key[1]}: CM "
                                   f"{error:+.1f} mV from vcm_core, the operating point "
                                   "has not settled")
        for section in SECTIONS:
            for node in NODES:
                _, _, found = measure(folder / result_name(code, section, node, "v"),
                                      folder / result_name(code, section, node, "i"))
                listed = ", ".join(f"{f / 1e6:.3g} MHz at {pm:.1f} deg" for f, pm in found)
                print(f"code {code:2d} section {section} node {node}: {listed}",
                      file=sys.stderr)
                figures.append(("pm_deg", margin(found), 2))
    cli.emit(figures)


def run_measure(args):
    _, _, found = measure(args.voltage, args.current)
    for frequency, pm in found:
        print(f"crossing at {frequency / 1e6:.4g} MHz, {pm:.2f} deg", file=sys.stderr)
    cli.emit([("pm_deg", margin(found), 2)])


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.loopgain",
                        description="Common-mode loop gain by Tian's probe.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=cli.Parser)
    bench = commands.add_parser("bench", help="all nine loops at codes 0 and 31 (signoff bench)")
    bench.set_defaults(action=run_bench)
    measuring = commands.add_parser("measure", help="phase margin from two probe runs")
    measuring.add_argument("voltage", help="wrdata file of the voltage run")
    measuring.add_argument("current", help="wrdata file of the current run")
    measuring.set_defaults(action=run_measure)
    args = parser.parse_args(argv)
    args.action(args)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
