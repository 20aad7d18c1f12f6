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

PROBE_NET = "loop_x"

# Where the helper PMOS's gate is broken: in the schematic it is XMP inside
# bias_mirror; in the extracted core, a flat lna_core, it is every finger of
# sg13_hv_pmos whose gate is the mirror's helper_drain net and whose drain
# and source are not. The diode load XMPD shares that gate and stays whole.
SCHEMATIC = ("bias_mirror", "helper_drain", "xlna.xcore.xmir")
EXTRACTED = ("lna_core", "xmir_helper_drain", "xlna.xcore")
HELPER_DEVICE = "xmp"
HELPER_MODEL = "sg13_hv_pmos"

# ngspice's AC self-heating term of the npn13G2 has the wrong sign; below
# about 10 kHz it turns the reference HBT's output conductance negative, so
# the sweep starts at 100 kHz and the DC gain comes from the DC sweep.
F_START = 1e5
F_STOP = 1e10

DECK = """* loop: helper loop gain by Tian's double injection
.include {header}
.include {netlist}
{core}
.include {root}/circuit/coils.spice
{lna}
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
option reltol=1e-7 abstol=1e-15 vntol=1e-10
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


def _is_helper(words, extracted, gate_net):
    if extracted:
        return (len(words) >= 6 and words[5].lower() == HELPER_MODEL
                and words[2].lower() == gate_net
                and gate_net not in (words[1].lower(), words[3].lower()))
    return words[0].lower() == HELPER_DEVICE


def probe_netlist(text):
    """Insert the probe at the helper PMOS's gate; returns (text, path)."""
    extracted = not re.search(rf"^\.subckt\s+{SCHEMATIC[0]}\b", text,
                              re.M | re.I)
    subckt, gate_net, path = EXTRACTED if extracted else SCHEMATIC
    inside = False
    done = 0
    out = []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
        elif head == ".ends" and inside:
            if not done:
                raise LoopBenchError(f"no helper PMOS in subcircuit {subckt}")
            out.append(f"Vprobe {PROBE_NET} {gate_net} dc 0 ac 1")
            out.append(f"Iinj 0 {PROBE_NET} dc 0 ac 0")
            inside = False
        elif inside and _is_helper(words, extracted, gate_net):
            if len(words) < 5 or words[2].lower() != gate_net:
                raise LoopBenchError(f"helper PMOS gate is not {gate_net}: {line}")
            words[2] = PROBE_NET
            line = " ".join(words)
            done += 1
        out.append(line)
    if not done:
        raise LoopBenchError(f"no subcircuit {subckt} in the netlist")
    return "\n".join(out) + "\n", path


def holds_cell(netlist_text, cell):
    """Whether the netlist defines the subcircuit cell."""
    return re.search(rf"^\.subckt\s+{re.escape(cell)}\b", netlist_text, re.M | re.I) is not None


def core_text(netlist_text, root):
    """lna_core's subcircuit for the deck, unless the netlist holds it (drawn).

    circuit/lna_core.spice includes the four blocks, which the netlist
    already holds, so its .include lines are left out.
    """
    if holds_cell(netlist_text, "lna_core"):
        return ""
    text = (root / "circuit" / "lna_core.spice").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def lna_text(netlist_text, root, top="lna"):
    """A top cell's subcircuit for the deck, without the cells that the netlist holds.

    circuit/lna.spice includes esd.spice by a path relative to itself, and
    circuit/lna_hpf.spice includes hpf.spice. When the netlist holds that cell
    (drawn), the line is left out, since ngspice would keep the first
    definition and only warn. Otherwise the path is made whole.
    """
    lines = []
    for line in (root / "circuit" / f"{top}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if holds_cell(netlist_text, Path(words[1]).stem):
                continue
            line = f".include {root / 'circuit' / words[1]}"
        lines.append(line)
    return "\n".join(lines)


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
        text = netlist.read_text()
        probed = folder / "cells_probed.spice"
        probed_text, path = probe_netlist(text)
        probed.write_text(probed_text)
        deck = folder / "loop.sp"
        deck.write_text(DECK.format(
            header=header, netlist=probed, root=root, path=path,
            core=core_text(text, root), lna=lna_text(text, root),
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
