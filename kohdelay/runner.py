"""ngspice runs of the command benches, and the chain that their decks include."""

import os
import re
import subprocess
from pathlib import Path

from kohdelay.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = (1, 2, 3)

# signoff's own start-up settings, for runs outside signoff (which sets SPICE_USERINIT_DIR)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# ngspice -b exits 0 after most deck errors, so its log is read as signoff reads its own
FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|timestep too small|no such command|"
                     r"^undefined parameter|unable to open input file", re.IGNORECASE)


class SimulationError(MeasureError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the bench runs as a signoff command bench")
    return value


def bench(root=ROOT):
    """Run folder, header and cell netlist of a signoff command bench, the folder ready."""
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
    return folder, header, netlist


def ngspice(folder, stem, what=""):
    """Run STEM.sp in folder, keep its log as STEM.log, and fail on any error line."""
    run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True,
                         text=True)
    log = run.stdout + run.stderr
    (Path(folder) / f"{stem}.log").write_text(log)
    failed = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if run.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {run.returncode}"
        raise SimulationError(f"{what}ngspice failed ({reason}), see {stem}.log")
    return log


# subcircuits of the cell netlist

def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text,
                                                  re.IGNORECASE | re.MULTILINE)}


def take(text, name):
    """The netlist without subcircuit `name`, and that subcircuit's lines."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{name}\s", line + " ", re.IGNORECASE)]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} definitions of {name}, not one")
    end = next((k for k in range(starts[0], len(lines))
                if lines[k].strip().lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError(f"{name} has no .ends")
    rest = lines[:starts[0]] + lines[end + 1:]
    return "\n".join(rest) + "\n", "\n".join(lines[starts[0]:end + 1]) + "\n"


# the chain

INCLUDE = re.compile(r"^\.include\s+spice/(\S+)\.spice\s*$", re.IGNORECASE | re.MULTILINE)


def ports(text, name):
    """Port names of subcircuit `name` in a netlist."""
    _, body = take(text, name)
    fields = body.splitlines()[0].split()[2:]
    return [field for field in fields if "=" not in field and field.lower() != "params:"]


def instances(root=ROOT):
    """(instance, cell, nets) of every subcircuit instance of spice/kohdelay.spice, in order."""
    _, body = take((root / "spice" / "kohdelay.spice").read_text(), "kohdelay")
    for line in body.splitlines()[1:-1]:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            yield fields[0], fields[-1], fields[1:-1]


def blocks(root=ROOT):
    """The chain's own SPICE blocks as (instance, cell, {port: net}), in the order of
    spice/kohdelay.spice: every instance whose cell has its own file in spice/."""
    found = []
    for instance, cell, nets in instances(root):
        source = root / "spice" / f"{cell}.spice"
        if not source.is_file():
            continue
        names = ports(source.read_text(), cell)
        if len(nets) != len(names):
            raise MeasureError(f"{instance}: {len(nets)} nets on the {len(names)} ports of {cell}")
        found.append((instance, cell, dict(zip(names, nets))))
    if not found:
        raise MeasureError("spice/kohdelay.spice instantiates none of the blocks in spice/")
    return found


def chain(defined, copies=None, root=ROOT):
    """benches/chain.spice with absolute includes. A block that the cell netlist defines
    (its lower-case name in `defined`) is not included again, and one in `copies` (by cell
    name) comes from that file instead. A block of spice/kohdelay.spice that the chain bench
    does not include is added before the top."""
    copies = copies or {}
    text = (root / "benches" / "chain.spice").read_text()
    cells = [cell for _, cell, _ in blocks(root)]
    for section in SECTIONS:
        if f"kd_allpass{section}" not in cells:
            raise MeasureError(f"spice/kohdelay.spice has no kd_allpass{section}")
    top = ".include spice/kohdelay.spice"
    if text.count(top) != 1:
        raise MeasureError("the chain bench does not include spice/kohdelay.spice once")
    for cell in cells:
        line = f".include spice/{cell}.spice"
        if text.count(line) > 1:
            raise MeasureError(f"the chain bench includes spice/{cell}.spice twice")
        if line not in text:
            text = text.replace(top, f"{line}\n{top}")
        if cell in copies:
            text = text.replace(line, f'.include "{copies[cell]}"')
        elif cell in defined:
            text = text.replace(line, f"* {cell} comes from the cell netlist")
        else:
            text = text.replace(line, f'.include "{root / "spice" / f"{cell}.spice"}"')
    for cell in INCLUDE.findall(text):
        if cell != "kohdelay":
            raise MeasureError(f"the chain bench includes spice/{cell}.spice, which "
                               "spice/kohdelay.spice does not use")

    # A block that the top includes itself is taken in by the lines above, so the top is
    # written out without that include, which would bring back a block replaced here.
    own = re.compile(r"^\.include\s+\"?(?:\./)?(\w+)\.spice\"?\s*$", re.IGNORECASE | re.MULTILINE)
    source = (root / "spice" / "kohdelay.spice").read_text()
    included = own.findall(source)
    for cell in included:
        if cell not in cells:
            raise MeasureError(f"spice/kohdelay.spice includes {cell}.spice, no block of it")
    if not included:
        return text.replace(top, f'.include "{root / "spice" / "kohdelay.spice"}"')
    return text.replace(top, own.sub(lambda match: f"* {match[1]} included above", source))
