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

def chain(defined, copies=None, root=ROOT):
    """benches/chain.spice with absolute includes. A section that the cell netlist defines
    (its lower-case name in `defined`) is not included again, and one in `copies` comes
    from that file instead."""
    copies = copies or {}
    text = (root / "benches" / "chain.spice").read_text()
    for section in SECTIONS:
        line = f".include spice/kd_allpass{section}.spice"
        if text.count(line) != 1:
            raise MeasureError(f"the chain bench does not include spice/kd_allpass{section}.spice "
                               "once")
        if section in copies:
            text = text.replace(line, f'.include "{copies[section]}"')
        elif f"kd_allpass{section}" in defined:
            text = text.replace(line, f"* kd_allpass{section} comes from the cell netlist")
        else:
            text = text.replace(line, f'.include "{root / "spice" / f"kd_allpass{section}.spice"}"')
    line = ".include spice/kohdelay.spice"
    if text.count(line) != 1:
        raise MeasureError("the chain bench does not include spice/kohdelay.spice once")
    return text.replace(line, f'.include "{root / "spice" / "kohdelay.spice"}"')
