"""Common-mode loops of the chain: loop gain by Tian's probe at each vcmfb net, and the
late ripple of every sensed node after a common-mode kick."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kohdelay import cli, runner, trim
from kohdelay.runner import environment
from kohdelay.wrdata import MeasureError, read_table, read_transient, resolve

ROOT = Path(__file__).resolve().parent.parent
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


# the loops

class Loop:
    """One CM loop: the kd_cmfb instance of block `instance` whose output is net `vcmfb`,
    and the pair of nets that it senses, named in the block and from the chain's top."""

    def __init__(self, instance, cell, vcmfb, sensed, ports):
        self.instance, self.cell, self.vcmfb, self.sensed = instance, cell, vcmfb, sensed
        self.node = vcmfb[len("vcmfb_"):] if vcmfb.startswith("vcmfb_") else vcmfb
        where = re.fullmatch(r"kd_allpass(\d+)", cell)
        self.block = f"section {where[1]}" if where else "gain stage" if cell == "kd_gain" else cell
        self.key = (where[1] if where else "g" if cell == "kd_gain" else cell) + self.node
        # a port is named by the net that it meets at the top, as ngspice flattens it
        self.top = tuple(f"xdut.{ports[net]}" if net in ports else f"xdut.{instance}.{net}"
                         for net in sensed)

    def __repr__(self):
        return f"{self.block} node {self.node}"

    def common_mode(self):
        return f"(v({self.top[0]}) + v({self.top[1]}))/2"


def cmfb_nets(text, cell):
    """(vcmfb net, sensed pair) of every kd_cmfb instance of a block, in netlist order."""
    _, body = runner.take(text, cell)
    found = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "kd_cmfb":
            if len(fields) < 6:
                raise MeasureError(f"{cell}: {fields[0]} has too few pins for kd_cmfb")
            found.append((fields[4], (fields[1], fields[2])))
    nets = [vcmfb for vcmfb, _ in found]
    if len(set(nets)) != len(nets):
        raise MeasureError(f"{cell}: two kd_cmfb drive one net")
    return found


def loops(root=ROOT):
    """Every CM loop of the chain, found from the kd_cmfb instances of its SPICE blocks."""
    found = []
    for instance, cell, ports in runner.blocks(root):
        text = (root / "spice" / f"{cell}.spice").read_text()
        for vcmfb, sensed in cmfb_nets(text, cell):
            found.append(Loop(instance, cell, vcmfb, sensed, ports))
    if not found:
        raise MeasureError("no kd_cmfb in any block of the chain")
    return found


# probe copies of the blocks

def probe_lines(vcmfbs):
    """Tian probes between each kd_cmfb output and the gates it drives, silent until a run
    alters them."""
    lines = ["* loop-gain probes"]
    for net in vcmfbs:
        lines += [f"vprobe_{net} {net}_units {net} dc 0 ac 0", f"iprobe_{net} 0 {net}_units dc 0 ac 0"]
    return lines


def probe_copy(text, cell):
    """A block netlist with a Tian probe between each kd_cmfb and the units it drives.

    On each vcmfb net the units' gates move to NET_units, and the probe goes from NET (the
    kd_cmfb output) to NET_units. Returns the copy and the units moved on each net.
    """
    lines = text.splitlines()
    if not any(re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE) for line in lines):
        raise MeasureError(f"no subcircuit {cell} in its netlist")
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise MeasureError(f"{cell}: expected one .ends")
    nets = [vcmfb for vcmfb, _ in cmfb_nets(text, cell)]
    if not nets:
        raise MeasureError(f"{cell}: no kd_cmfb to break")

    units = dict.fromkeys(nets, 0)
    copy = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "kd_ota":
            # kd_ota's sixth pin is its vcmfb
            if len(fields) < 7 or fields[5] not in units:
                raise MeasureError(f"{cell}: {fields[0]} is driven by no kd_cmfb")
            units[fields[5]] += 1
            fields[5] = f"{fields[5]}_units"
            line = " ".join(fields)
        copy.append(line)
    for net, count in units.items():
        if count == 0:
            raise MeasureError(f"{cell}: no unit on {net}, so its loop cannot be broken")

    end = ends[0]
    copy[end:end] = ["", *probe_lines(nets)]
    return "\n".join(copy) + "\n", units


MOS = re.compile(r"sky130_fd_pr__[np]fet_", re.IGNORECASE)


def flat_probe_copy(text, cell, sensing):
    """An extracted (flat) block with a Tian probe between each kd_cmfb and the units.

    `sensing` maps each vcmfb net to the pair of nets that its kd_cmfb senses, from the
    block's source netlist. A unit's CM control device is the transistor whose gate is on
    the vcmfb net and whose drain or source is on that pair. Those gates move to NET_units,
    and every other device and the wiring of the net stay on the kd_cmfb side.
    """
    lines = text.splitlines()
    if not lines or not re.match(rf"\.subckt\s+{cell}\s", lines[0] + " ", re.IGNORECASE):
        raise MeasureError(f"no subcircuit {cell} in its netlist")
    if not lines[-1].strip().lower().startswith(".ends"):
        raise MeasureError(f"{cell}: expected its .ends last")

    moved = dict.fromkeys(sensing, 0)
    kept = dict.fromkeys(sensing, 0)

    def rewired(line):
        fields = line.split()
        if not (fields and fields[0].upper().startswith("X") and MOS.search(line)):
            return line
        drain, gate, source = fields[1:4]
        if gate not in sensing:
            return line
        if drain not in sensing[gate] and source not in sensing[gate]:
            kept[gate] += 1
            return line
        moved[gate] += 1
        return " ".join([*fields[:2], f"{gate}_units", *fields[3:]])

    copy = [rewired(line) for line in lines]
    for net in sensing:
        if moved[net] == 0 or kept[net] == 0:
            raise MeasureError(f"{cell}: {moved[net]} unit gates and {kept[net]} kd_cmfb "
                               f"gates on {net}, expected both")

    copy[-1:-1] = probe_lines(sensing)
    return "\n".join(copy) + "\n", moved


DECK = """* kohdelay common-mode loop gain at {corner}, code {code}
.include "{header}"
.include "{netlist}"
.param trim_code = {code}
{chain}
vsourcep srcp 0 1.05
vsourcen srcn 0 1.05
.option klu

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

RUN = """alter {kind}.xdut.{instance}.{kind}probe_{net} acmag = 1
ac {sweep}
wrdata {result} v(xdut.{instance}.{net}) v(xdut.{instance}.{net}_units) i(v.xdut.{instance}.vprobe_{net})
destroy all
alter {kind}.xdut.{instance}.{kind}probe_{net} acmag = 0
"""


def deck(corner, code, header, netlist, chain, found):
    operating_point = "".join(
        f"let cm_{loop.key} = 1000*{loop.common_mode()}\n"
        f"echo \"cm_mv {loop.key} $&cm_{loop.key}\"\n" for loop in found)
    runs = "".join(
        RUN.format(kind=kind, sweep=SWEEP, instance=loop.instance, net=loop.vcmfb,
                   result=result_name(code, loop, kind))
        for loop in found for kind in ("v", "i"))
    return DECK.format(corner=corner, code=code, header=header, netlist=netlist,
                       chain=chain, operating_point=operating_point, runs=runs)


def result_name(code, loop, kind):
    return f"loop_code{code:02d}_{loop.instance}_{loop.vcmfb}_{kind}.txt"


def operating_point(log, keys):
    """vcm_core and the CM of each loop's node (mV) from the echo lines of a run."""
    core = re.findall(r"^vcm_core_mv (\S+)", log, re.MULTILINE)
    nodes = dict(re.findall(r"^cm_mv (\S+) (\S+)", log, re.MULTILINE))
    if len(core) != 1 or sorted(nodes) != sorted(keys):
        raise MeasureError("the operating point lines are missing from the log")
    try:
        return float(core[0]), {key: float(value) for key, value in nodes.items()}
    except ValueError:
        raise MeasureError("garbled operating point line in the log") from None


def probe_copies(folder, netlist, found, root=ROOT):
    """Probe copies of every block that holds a loop, in the run folder, and the cell
    netlist without the blocks that it defines, which the copies replace."""
    cells = netlist.read_text()
    defined = runner.subcircuits(cells)
    copies = {}
    for cell in dict.fromkeys(loop.cell for loop in found):
        source = (root / "spice" / f"{cell}.spice").read_text()
        if cell in defined:
            cells, text = runner.take(cells, cell)
            sensing = {loop.vcmfb: loop.sensed for loop in found if loop.cell == cell}
            text, _ = flat_probe_copy(text, cell, sensing)
        else:
            text, _ = probe_copy(source, cell)
        copies[cell] = folder / f"{cell}_probe.spice"
        copies[cell].write_text(text)
    (folder / "cells_without_blocks.spice").write_text(cells)
    return folder / "cells_without_blocks.spice", copies


def simulate(folder, corner, code, header, netlist, chain, found):
    for loop in found:
        for kind in ("v", "i"):
            (folder / result_name(code, loop, kind)).unlink(missing_ok=True)
    stem = f"loop_code{code:02d}"
    (folder / f"{stem}.sp").write_text(deck(corner, code, header, netlist, chain, found))
    return operating_point(runner.ngspice(folder, stem, f"code {code}: "),
                           [loop.key for loop in found])


# kick

KICK_DECK = ROOT / "benches" / "kick.sp"
KICK_LINE = "i{name} 0 {net} pulse(0 {{kick}} 0.5u 1n 1n 19n 10u)"
TONE_HZ = 20e6
# the last 0.5 us of the run, ten tone periods from 0.5 us after the kick
LATE_WINDOW = (1.0e-6, 1.5e-6)
POINTS_A_PERIOD = 250
# nodes kicked side by side by kick --each, which keeps nine runs within the bench's time-out
EACH_AT_ONCE = 3
# a settled node reads its ripple as 1 uV, the voltage tolerance below which ngspice
# resolves nothing, so that no figure reads exactly 0
RIPPLE_FLOOR_V = 1e-6


def kick_deck(header, netlist, chain, code, kicked, found, result, template=KICK_DECK):
    """The kick deck: its template with the kick sources of the loops in `kicked` and the
    common mode of every loop in `found` written to `result`."""
    text = Path(template).read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{template}: no title line")
    for marker in ("@kicks", "@saves", "@vectors"):
        if [line.strip() for line in lines].count(marker) != 1:
            raise MeasureError(f"{template}: expected one {marker} line")
    sources = [KICK_LINE.format(name=f"kick_{loop.key}_{side}", net=net)
               for loop in kicked for side, net in zip("pn", loop.top)]
    saves = " ".join(net for loop in found for net in loop.top)
    vectors = [f"let cm_{loop.key} = {loop.common_mode()}" for loop in found]
    vectors.append(f"wrdata {result} " + " ".join(f"cm_{loop.key}" for loop in found))
    filled = {"@kicks": "\n".join(sources), "@saves": f"save {saves}",
              "@vectors": "\n".join(vectors)}
    head = [lines[0], f'.include "{header}"', f'.include "{netlist}"',
            f".param trim_code = {code}", chain]
    body = [filled.get(line.strip(), line) for line in lines[1:]]
    return "\n".join(head + body) + "\n"


def late_ripple(time, common_mode, period=1 / TONE_HZ, window=LATE_WINDOW):
    """Peak-to-peak CM in the late window, less what repeats every tone period.

    The tone's even-order products put a steady CM ripple at its harmonics on every node,
    so the mean of the window's periods is taken off before the peak-to-peak is read.
    What is left is what the kick left, or a loop that rings by itself.
    """
    time = np.asarray(time, dtype=float)
    common_mode = np.asarray(common_mode, dtype=float)
    if len(time) < 2 or len(time) != len(common_mode) or np.any(np.diff(time) <= 0):
        raise MeasureError("the transient is not one rising time scale with its values")
    if not np.all(np.isfinite(common_mode)):
        raise MeasureError("the common mode is not finite")
    start, stop = window
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the transient does not reach over {start * 1e6:g} to "
                           f"{stop * 1e6:g} us")
    periods = int(round((stop - start) / period))
    if periods < 2 or abs(periods * period - (stop - start)) > 1e-3 * period:
        raise MeasureError("the late window is not a whole number of tone periods")
    grid = start + np.arange(periods * POINTS_A_PERIOD) * (period / POINTS_A_PERIOD)
    folded = np.interp(grid, time, common_mode).reshape(periods, POINTS_A_PERIOD)
    residual = folded - folded.mean(axis=0)
    return max(float(np.ptp(residual)), RIPPLE_FLOOR_V)


def side_by_side(work, items, at_once=None):
    """work(item) for every item, up to at_once ngspice runs side by side (all of them by
    default) to shorten the bench's wall time, in the order of items."""
    with ThreadPoolExecutor(at_once or len(items)) as pool:
        return list(pool.map(work, items))


def kick_run(folder, stem, header, netlist, chain, code, kicked, found):
    """One kick run; the late ripple of every loop's node, in volts, by loop key."""
    result = f"{stem}.txt"
    (folder / result).unlink(missing_ok=True)
    (folder / f"{stem}.sp").write_text(
        kick_deck(header, netlist, chain, code, kicked, found, result))
    runner.ngspice(folder, stem, f"{stem}: ")
    time, vectors = read_transient(folder / result, len(found))
    return {loop.key: late_ripple(time, vector) for loop, vector in zip(found, vectors)}


def run_kick(args):
    corner = environment("SIGNOFF_CORNER")
    if corner not in CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    folder, header, netlist = runner.bench(ROOT)
    found = loops(ROOT)
    chain = runner.chain(runner.subcircuits(Path(netlist).read_text()), root=ROOT)

    figures = []
    if args.each:
        code = trim.read_table()[corner]
        ripples = side_by_side(lambda loop: kick_run(folder, f"kick_{loop.key}", header,
                                                     netlist, chain, code, [loop], found),
                               found, EACH_AT_ONCE)
        for loop, ripple in zip(found, ripples):
            worst = max(ripple, key=ripple.get)
            print(f"kick into {loop} alone at code {code}: {ripple[loop.key] * 1e3:.4f} mV "
                  f"there, {ripple[worst] * 1e3:.4f} mV worst ({worst})", file=sys.stderr)
            figures.append(("cm_ripple_mv", ripple[loop.key] * 1e3, 4))
    else:
        ripples = side_by_side(lambda code: kick_run(folder, f"kick_code{code:02d}", header,
                                                     netlist, chain, code, found, found),
                               CODES)
        for code, ripple in zip(CODES, ripples):
            for loop in found:
                print(f"code {code:2d} {loop}: {ripple[loop.key] * 1e3:.4f} mV",
                      file=sys.stderr)
                figures.append(("cm_ripple_mv", ripple[loop.key] * 1e3, 4))
    cli.emit(figures)


# command

def run_bench(args):
    corner = environment("SIGNOFF_CORNER")
    if corner not in CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    folder, header, netlist = runner.bench(ROOT)
    found = loops(ROOT)
    cells, copies = probe_copies(folder, netlist, found)
    chain = runner.chain(runner.subcircuits(cells.read_text()), copies, ROOT)

    points = side_by_side(
        lambda code: simulate(folder, corner, code, header, cells, chain, found), CODES)

    figures = []
    for code, (core, nodes) in zip(CODES, points):
        for loop in found:
            error = nodes[loop.key] - core
            print(f"code {code:2d} {loop}: CM {nodes[loop.key]:.1f} mV, {error:+.1f} mV "
                  "from vcm_core", file=sys.stderr)
            if abs(error) > OPERATING_POINT_MV:
                raise MeasureError(f"code {code}, {loop}: CM {error:+.1f} mV from vcm_core, "
                                   "the operating point has not settled")
        for loop in found:
            _, _, crossed = measure(folder / result_name(code, loop, "v"),
                                    folder / result_name(code, loop, "i"))
            listed = ", ".join(f"{f / 1e6:.3g} MHz at {pm:.1f} deg" for f, pm in crossed)
            print(f"code {code:2d} {loop}: {listed}", file=sys.stderr)
            figures.append(("pm_deg", margin(crossed), 2))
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
    bench = commands.add_parser("bench", help="every CM loop at codes 0 and 31 (signoff bench)")
    bench.set_defaults(action=run_bench)
    kicking = commands.add_parser("kick", help="late CM ripple of every node after a kick "
                                  "into all at codes 0 and 31 (signoff bench)")
    kicking.add_argument("--each", action="store_true",
                         help="one node at a time, one run each, at the table code")
    kicking.set_defaults(action=run_kick)
    measuring = commands.add_parser("measure", help="phase margin from two probe runs")
    measuring.add_argument("voltage", help="wrdata file of the voltage run")
    measuring.add_argument("current", help="wrdata file of the current run")
    measuring.set_defaults(action=run_measure)
    args = parser.parse_args(argv)
    args.action(args)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
