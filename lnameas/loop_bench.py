"""Loop bench of the bias helper: python -m lnameas.loop_bench.

The probe goes into a copy of the netlist that signoff wrote for the corner,
so the cells under test are exactly the ones signoff simulates.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import post, rf
from .raw import RawFileError, read_raw

SUBCKT = "bias_mirror"
DEVICE = "xmp"
GATE_NET = "helper_drain"
PROBE_NET = "loop_x"
PATH = "xlna.xcore.xmir"

# ngspice's AC self-heating term of the npn13G2 has the wrong sign; below
# about 10 kHz it turns the reference HBT's output conductance negative, so
# the sweep starts at 100 kHz and the DC gain comes from the DC sweep.
F_START = 1e5
F_STOP = 1e10

DECK = """* loop: helper loop gain by Tian's double injection
.include {header}
.include {netlist}
.include {root}/circuit/lna_core.spice
.include {root}/circuit/coils.spice
.include {root}/circuit/lna.spice
.include {root}/benches/sampler_load.spice
.include {root}/benches/supply.spice

XSUP vdd_pin 0 supply
XLNA rfin rfout vdd_pin 0 range lna
XLOAD rfout 0 sampler_load
RSRC rfin 0 50
VRANGE range 0 {{vdd}}

.control
set filetype=ascii
op
dc v.{path}.vprobe -1m 1m 1m
let dc_slope = (v({path}.{probe})[2] - v({path}.{probe})[0]) / 2m
let dc_gain = (1 - dc_slope) / dc_slope
echo "loop_dc_gain = $&dc_gain"
ac dec 20 {f_start} {f_stop}
let vx = v({path}.{probe})
let ix = i(v.{path}.vprobe)
write {file_v} frequency vx ix
alter @v.{path}.vprobe[acmag]=0
alter @i.{path}.iinj[acmag]=1
ac dec 20 {f_start} {f_stop}
let vx = v({path}.{probe})
let ix = i(v.{path}.vprobe)
write {file_i} frequency vx ix
.endc
.end
"""


class LoopBenchError(Exception):
    """The probed netlist or the run is not as expected."""


def probe_netlist(text):
    """Insert the probe at XMP's gate inside bias_mirror."""
    lines = text.splitlines()
    inside = False
    done = False
    out = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == SUBCKT:
            inside = True
        elif head == ".ends" and inside:
            if not done:
                raise LoopBenchError(f"no {DEVICE} in subcircuit {SUBCKT}")
            out.append(f"Vprobe {PROBE_NET} {GATE_NET} dc 0 ac 1")
            out.append(f"Iinj 0 {PROBE_NET} dc 0 ac 0")
            inside = False
        elif inside and head == DEVICE:
            if len(words) < 5 or words[2].lower() != GATE_NET:
                raise LoopBenchError(f"{DEVICE} gate is not {GATE_NET}: {line}")
            words[2] = PROBE_NET
            line = " ".join(words)
            done = True
        out.append(line)
    if not done:
        raise LoopBenchError(f"no subcircuit {SUBCKT} in the netlist")
    return "\n".join(out) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as err:
        print(f"loop_bench: {err} is not set", file=sys.stderr)
        return 1
    root = Path.cwd()

    try:
        probed = folder / "cells_probed.spice"
        probed.write_text(probe_netlist(netlist.read_text()))
        deck = folder / "loop.sp"
        deck.write_text(DECK.format(
            header=header, netlist=probed, root=root, path=PATH,
            probe=PROBE_NET, f_start=F_START, f_stop=F_STOP,
            file_v=post.LOOP_FILE_V, file_i=post.LOOP_FILE_I))
    except (OSError, LoopBenchError) as err:
        print(f"loop_bench: {err}", file=sys.stderr)
        return 1

    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         capture_output=True, text=True)
    (folder / "loop.log").write_text(run.stdout + run.stderr)
    match = re.search(r"^loop_dc_gain = (\S+)$", run.stdout, re.M)
    if run.returncode != 0 or not match or re.search(r"^Error", run.stdout + run.stderr, re.M):
        print(f"loop_bench: ngspice failed, see {folder / 'loop.log'}",
              file=sys.stderr)
        return 1

    try:
        dc_gain = float(match.group(1))
        if not dc_gain > 1:
            raise LoopBenchError(f"DC loop gain {dc_gain} is not above 1")
        os.environ["SIGNOFF_DIR"] = str(folder)
        lines = post.figure_lines("loop")
    except (ValueError, LoopBenchError, post.PostError, RawFileError,
            rf.MeasurementError) as err:
        print(f"loop_bench: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"loop_dc_db = {20 * np.log10(dc_gain):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
