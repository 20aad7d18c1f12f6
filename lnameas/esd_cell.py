"""Post script of the ESD cell's own bench: python -m lnameas.esd_cell cap."""

import math
import sys

import numpy as np

from . import post, rf

# cap: RFIN driven through CAP_R from an ideal AC source at node src
CAP_FILE = "esd_cap.raw"
CAP_FREQ = "frequency"
CAP_SOURCE = "v(src)"
CAP_NODE = "v(rfin)"
CAP_R = 50.0                  # ohm, the deck's RSRC


def admittance(v_source, v_node, r_source):
    """Admittance seen at the node, from the current through the source resistor."""
    v_node = np.asarray(v_node)
    if np.any(v_node == 0):
        raise rf.MeasurementError("admittance: the node voltage is zero")
    return (np.asarray(v_source) - v_node) / (r_source * v_node)


def bench_cap():
    freq, v_source, v_node = post.load(CAP_FILE, CAP_FREQ, CAP_SOURCE, CAP_NODE)
    if not np.iscomplexobj(v_node):
        raise post.PostError(f"{CAP_FILE}: {CAP_NODE} is not complex; not an AC run")
    y = rf.at(freq, admittance(v_source, v_node, CAP_R), post.F0)
    return [("rfin_cap_ff", y.imag / (2 * math.pi * post.F0) * 1e15),
            ("rfin_g_us", y.real * 1e6)]


BENCHES = {"cap": bench_cap}


if __name__ == "__main__":
    sys.exit(post.main(sys.argv[1:], BENCHES, "lnameas.esd_cell"))
