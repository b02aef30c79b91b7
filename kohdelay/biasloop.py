"""Loop gain of kd_bias's Vgs/R follower-bias loop, by Tian's probe at the MV2 gate."""

import re
import sys
from pathlib import Path

from kohdelay import cli, loopgain
from kohdelay.runner import bench, environment, ngspice
from kohdelay.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# Every path of the loop (vy to vx through MV2's source, and vy to vz through its drain)
# starts at MV2's gate, so the probe sits between vy and that gate alone.
BREAK_DEVICE = "xmv2"
BREAK_NET = "vy"

DECK = """* kd_bias follower-bias loop gain at {corner}
.include "{header}"
.include "{netlist}"
{probe}
vsupply vdd 0 {{vdd}}
vreference vcm 0 1.05
xbias 0 0 0 0 0 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd 0 kd_bias_probe

* the followers that vbn and vbp bias, as in the chain
rinp vcm inp 50
rinn vcm inn 50
xinput inp inn s0p s0n vbn vdd 0 kd_sf_in
xoutput vcm_core vcm_core outp outn vbp vdd 0 kd_sf_out
rload outp outn 20k
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
op
let loop_vx = v(xbias.vx)
echo "loop_vx_v $&loop_vx"
alter v.xbias.vprobe acmag = 1
ac {sweep}
wrdata loop_v.txt v(xbias.{net}) v(xbias.{net}_gate) i(v.xbias.vprobe)
alter v.xbias.vprobe acmag = 0
alter i.xbias.iprobe acmag = 1
ac {sweep}
wrdata loop_i.txt v(xbias.{net}) v(xbias.{net}_gate) i(v.xbias.vprobe)
.endc
.end
"""


def probe_copy(netlist_text):
    """kd_bias from the cell netlist as kd_bias_probe, with the probe at MV2's gate."""
    lines = netlist_text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+kd_bias\s", line, re.I)]
    if len(starts) != 1:
        raise MeasureError("the cell netlist holds no single kd_bias")
    end = next((k for k in range(starts[0], len(lines))
                if lines[k].strip().lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError("kd_bias has no .ends")

    body = lines[starts[0]:end + 1]
    body[0] = re.sub(r"kd_bias", "kd_bias_probe", body[0], count=1, flags=re.I)
    device = [k for k, line in enumerate(body) if line.split()[:1] == [BREAK_DEVICE.upper()]
              or line.split()[:1] == [BREAK_DEVICE]]
    if len(device) != 1:
        raise MeasureError(f"kd_bias has no single {BREAK_DEVICE}")
    fields = body[device[0]].split()
    if fields[2] != BREAK_NET:
        raise MeasureError(f"{BREAK_DEVICE}'s gate is {fields[2]}, not {BREAK_NET}")
    fields[2] = f"{BREAK_NET}_gate"
    body[device[0]] = " ".join(fields)
    body[-1:-1] = [f"vprobe {BREAK_NET}_gate {BREAK_NET} dc 0 ac 0",
                   f"iprobe 0 {BREAK_NET}_gate dc 0 ac 0"]
    return "\n".join(body) + "\n"


def run_bench(args):
    corner = environment("SIGNOFF_CORNER")
    folder, header, netlist = bench(ROOT)
    for name in ("loop_v.txt", "loop_i.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "biasloop.sp").write_text(DECK.format(
        corner=corner, header=header, netlist=netlist, sweep=loopgain.SWEEP, net=BREAK_NET,
        probe=probe_copy(netlist.read_text())))
    ngspice(folder, "biasloop")

    _, _, found = loopgain.measure(folder / "loop_v.txt", folder / "loop_i.txt")
    listed = ", ".join(f"{f / 1e6:.3g} MHz at {pm:.1f} deg" for f, pm in found)
    print(f"follower-bias loop: {listed}", file=sys.stderr)
    cli.emit([("pm_deg", loopgain.margin(found), 2)])


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.biasloop", description=__doc__)
    parser.parse_args(argv)
    run_bench(None)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
