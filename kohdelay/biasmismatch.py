"""Delay of the chain with mismatch in kd_bias alone, one signoff sample a run."""

import re
from pathlib import Path

from kohdelay import acdelay, cli
from kohdelay.runner import bench, ngspice, subcircuits
from kohdelay.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KEEP = "kd_bias"
SECTIONS = ["spice/kd_allpass1.spice", "spice/kd_allpass2.spice", "spice/kd_allpass3.spice"]

# The kit scales every mismatch draw by mismatch_factor, and a .param inside a
# subcircuit holds for everything instantiated below it. Zero goes into every leaf
# cell but kd_bias and into the sections, and never into kohdelay, which holds kd_bias.
SILENCE = ".param mismatch_factor = 0"

DECK = """* kohdelay ac with mismatch in kd_bias alone
.include "{header}"
.include "{netlist}"
.include trim/codes.spice
{chain}
vsourcep srcp 0 dc 1.05 ac 0.5
vsourcen srcn 0 dc 1.05 ac 0.5 180

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac lin 80 0.5meg 40meg
let vout = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata ac.txt vout
.endc
.end
"""


def silence(text, keep=KEEP):
    """The netlist with mismatch off inside every subcircuit but keep."""
    lines = []
    found = 0
    for line in text.splitlines():
        lines.append(line)
        match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            found += 1
            if match[1].lower() != keep:
                lines.append(SILENCE)
    if not found:
        raise MeasureError("no subcircuit in the netlist")
    return "\n".join(lines) + "\n"


def chain_text(defined=frozenset()):
    """The chain bench with its section includes replaced by silenced copies, and dropped
    for a section that the cell netlist defines."""
    text = (ROOT / "benches" / "chain.spice").read_text()
    for level in SECTIONS:
        line = f".include {level}"
        if text.count(line) != 1:
            raise MeasureError(f"the chain bench does not include {level} once")
        if Path(level).stem in defined:
            text = text.replace(line, f"* {Path(level).stem} comes from the cell netlist")
        else:
            text = text.replace(line, silence((ROOT / level).read_text()))
    return text


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.biasmismatch", description=__doc__)
    parser.parse_args(argv)
    folder, header, netlist = bench(ROOT)
    text = netlist.read_text()
    if not re.search(rf"^\.subckt\s+{KEEP}\s", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"no {KEEP} in the cell netlist")
    (folder / "cells_silenced.spice").write_text(silence(text))
    (folder / "ac.txt").unlink(missing_ok=True)
    (folder / "bias_mismatch.sp").write_text(DECK.format(
        header=header, netlist=folder / "cells_silenced.spice",
        chain=chain_text(subcircuits(text))))
    ngspice(folder, "bias_mismatch")
    acdelay.main(["--mismatch", str(folder / "ac.txt")])


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
