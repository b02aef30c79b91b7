"""Input-referred noise of the chain, split by block and by section node."""

import math
import re

from kohdelay import cli
from kohdelay.wrdata import MeasureError, resolve

# a unit's noise current lands on the node it drives
NODE_OF_GROUP = {"gab": "b", "gq": "b", "gin": "b", "gba": "a", "gd": "o", "ge": "o", "gl": "o"}
NODE_NAMES = {"a": "node_a", "b": "node_b", "o": "output"}
SECTIONS = (1, 2, 3)

DEVICE = re.compile(r"^onoise\.m\.(?P<path>.+)\.m[a-z0-9_]+$")
RESISTOR = re.compile(r"^onoise_r\.(?P<path>.+)\.r[a-z]+$")
TOP_RESISTOR = re.compile(r"^onoise_(?P<path>r[a-z0-9]+)$")
UNIT = re.compile(r"^x(?P<group>gab|gba|gq|gin|gd|ge|gl)\d+$")
CMFB = re.compile(r"^xcmfb_(?P<node>[abo])$")


def read_raw(path):
    """Names and values of a one-point ASCII raw file, as ngspice's `write` makes it."""
    path = resolve(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, separator, value = lines[index].partition(":")
        if separator:
            header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header")
    if points != 1:
        raise MeasureError(f"{path}: {points} points where the breakdown takes one frequency")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: unreadable variable line '{line}'")
        names.append(fields[1])
    values_at = index + 1 + count
    if values_at >= len(lines) or lines[values_at] != "Values:":
        raise MeasureError(f"{path}: no Values block after {count} variables")

    fields = " ".join(lines[values_at + 1:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise MeasureError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def group_of(path):
    """Breakdown group of an instance path such as xdut.xsection2.xgq1.xmlp."""
    parts = path.split(".")
    if parts[0] != "xdut":
        return "source" if parts[0].startswith("rsource") else "load"
    if len(parts) < 2:
        raise MeasureError(f"device {path} sits at the top of the chain")
    block = parts[1]
    if block in ("xinput", "xoutput", "xbias"):
        return {"xinput": "input_followers", "xoutput": "output_followers", "xbias": "bias"}[block]
    section = re.fullmatch(r"xsection(\d)", block)
    if not section or len(parts) < 3:
        raise MeasureError(f"device {path} belongs to no known block")
    unit = UNIT.match(parts[2])
    cmfb = CMFB.match(parts[2])
    if unit:
        node = NODE_OF_GROUP[unit["group"]]
    elif cmfb:
        node = cmfb["node"]
    else:
        raise MeasureError(f"device {path} is neither a unit nor a common-mode amplifier")
    return f"section{section[1]}_{NODE_NAMES[node]}"


def breakdown(values):
    """Input-referred density of each group, in nV/rtHz, and the total.

    The bench drives one side of the input with the other mirrored, so the differential
    density is twice the one that ngspice refers to that source.
    """
    try:
        output = values["onoise_spectrum"]
        referred = values["inoise_spectrum"]
    except KeyError as missing:
        raise MeasureError(f"no {missing} in the breakdown")
    if output <= 0 or referred <= 0:
        raise MeasureError("the total output or input noise is not positive")
    gain = output / referred

    powers = {}
    for name, value in values.items():
        match = DEVICE.match(name) or RESISTOR.match(name) or TOP_RESISTOR.match(name)
        if not match:
            continue
        group = group_of(match["path"])
        powers[group] = powers.get(group, 0.0) + value**2

    # device terms are densities in V/rtHz, which add in power to the total
    summed = sum(powers.values())
    if not math.isclose(summed, output**2, rel_tol=0.01):
        raise MeasureError(f"device terms add to {math.sqrt(summed):.4g} V/rtHz where the "
                           f"total is {output:.4g}")
    scale = 2e9 / gain
    return {group: scale * math.sqrt(power) for group, power in powers.items()}, 2e9 * referred


def order(groups):
    fixed = ["source", "input_followers"]
    fixed += [f"section{k}_{node}" for k in SECTIONS for node in NODE_NAMES.values()]
    fixed += ["output_followers", "bias", "load"]
    return [group for group in fixed if group in groups]


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.noisebreak", description=__doc__)
    parser.add_argument("raw", help="ASCII raw file of one-frequency .noise with device terms")
    args = parser.parse_args(argv)

    groups, total = breakdown(read_raw(args.raw))
    figures = [(f"vn_{group}_nv", groups[group], 2) for group in order(groups)]
    figures.append(("vn_nv", total, 2))
    cli.emit(figures)

    for group in order(groups):
        print(f"{group:24s} {groups[group]:7.2f} nV/rtHz  {100 * (groups[group] / total)**2:5.1f} %")


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
