"""Parallel devices of an extracted netlist merged into one instance each."""

import re
import sys
from pathlib import Path

from kohdelay import cli
from kohdelay.wrdata import MeasureError

# terminals of each kit device that the merge knows, and which two of them may swap
DEVICES = {
    "sky130_fd_pr__nfet_01v8": (4, (0, 2)),
    "sky130_fd_pr__nfet_01v8_lvt": (4, (0, 2)),
    "sky130_fd_pr__pfet_01v8": (4, (0, 2)),
    "sky130_fd_pr__pfet_01v8_lvt": (4, (0, 2)),
    "sky130_fd_pr__res_high_po_0p35": (3, (0, 1)),
    "sky130_fd_pr__res_high_po_2p85": (3, (0, 1)),
    "sky130_fd_pr__cap_mim_m3_1": (2, None),
}
# diffusion figures are summed over the merged fingers and written per finger
SUMMED = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PARAMETER = re.compile(r"^([a-z]+)=(\S+)$", re.IGNORECASE)


def parse(line):
    """Name, terminals, model and parameters of one X line, or None for other lines."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return None
    for position, field in enumerate(fields[1:], 1):
        if field in DEVICES:
            break
    else:
        raise MeasureError(f"device of unknown kind: {line.strip()}")
    count, _ = DEVICES[field]
    if position - 1 != count:
        raise MeasureError(f"{fields[0]}: {position - 1} terminals, {field} has {count}")
    parameters = {}
    for item in fields[position + 1:]:
        match = PARAMETER.match(item)
        if not match:
            raise MeasureError(f"{fields[0]}: parameter {item} is not name=value")
        parameters[match[1].lower()] = match[2]
    return fields[0], fields[1:position], field, parameters


def number(name, parameters, key):
    try:
        return float(parameters[key])
    except ValueError:
        raise MeasureError(f"{name}: {key}={parameters[key]} is not a number") from None


def merge(text):
    """The netlist with every set of same-size devices on the same nets as one device of
    multiplicity m (and the kit's mult, which scales the mismatch), and the count before
    and after."""
    lines = text.splitlines()
    groups = {}
    order = []
    before = 0
    for index, line in enumerate(lines):
        device = parse(line)
        if device is None:
            continue
        before += 1
        name, terminals, model, parameters = device
        multiplicity = number(name, parameters, "m") if "m" in parameters else 1.0
        if multiplicity != int(multiplicity) or multiplicity < 1:
            raise MeasureError(f"{name}: m={parameters['m']} is not a whole count")
        if parameters.get("mult", "1") != parameters.get("m", "1"):
            raise MeasureError(f"{name}: mult and m differ")
        _, swap = DEVICES[model]
        swapped = False
        if swap is not None:
            first, second = swap
            if terminals[second] < terminals[first]:
                terminals = list(terminals)
                terminals[first], terminals[second] = terminals[second], terminals[first]
                swapped = True
        size = tuple(sorted((k, v) for k, v in parameters.items()
                            if k not in SUMMED and k not in ("m", "mult")))
        key = (model, tuple(terminals), size)
        if key not in groups:
            groups[key] = {"index": index, "name": name, "count": 0,
                           "sums": dict.fromkeys(k for k in SUMMED if k in parameters)}
            for k in groups[key]["sums"]:
                groups[key]["sums"][k] = 0.0
            order.append(key)
        group = groups[key]
        if set(group["sums"]) != {k for k in SUMMED if k in parameters}:
            raise MeasureError(f"{name}: diffusion figures differ from {group['name']}")
        group["count"] += int(multiplicity)
        for k in group["sums"]:
            group["sums"][k] += multiplicity * number(name, parameters,
                                                      SWAPPED[k] if swapped else k)

    merged = {}
    for key in order:
        model, terminals, size = key
        group = groups[key]
        count = group["count"]
        items = [f"{k}={v:.6g}" for k, v in
                 ((k, s / count) for k, s in group["sums"].items())]
        items += [f"{k}={v}" for k, v in size] + [f"mult={count}", f"m={count}"]
        merged[group["index"]] = " ".join([group["name"], *terminals, model, *items])

    out = []
    for index, line in enumerate(lines):
        if parse(line) is None:
            out.append(line)
        elif index in merged:
            out.append(merged[index])
    return "\n".join(out) + "\n", before, len(merged)


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.merge",
                        description="Merge parallel devices of an extracted netlist.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    if not args.extracted.is_file():
        raise MeasureError(f"{args.extracted}: no such file")
    text, before, after = merge(args.extracted.read_text())
    header = (f"* Generated by `python3 -m kohdelay.merge {args.extracted} {args.merged}` "
              f"from the extracted netlist: {before} devices merged into {after}\n")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(header + text)
    print(f"{args.merged}: {before} devices merged into {after}", file=sys.stderr)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
