"""Post script of the trap filter's own bench: python -m lnameas.hpf_cell rejection."""

import sys

import numpy as np

from . import post, rf

# rejection: the filter between REJECTION_R source and load, EMF at node src
REJECTION_FILE = "hpf.raw"
REJECTION_FREQ = "frequency"
REJECTION_SOURCE = "v(src)"
REJECTION_OUT = "v(out)"
REJECTION_R = 50.0            # ohm, the deck's RSRC and RLOAD
REJECTION_STOP = 5.8e9        # Hz, the trap's blocker


def rejection_db(freq, v_source, v_out, f_pass, f_stop):
    """Transmission at f_pass less that at f_stop, in dB."""
    transmission = rf.gain_db(v_out, v_source)
    return rf.at(freq, transmission, f_pass) - rf.at(freq, transmission, f_stop)


def bench_rejection():
    freq, v_source, v_out = post.load(REJECTION_FILE, REJECTION_FREQ, REJECTION_SOURCE, REJECTION_OUT)
    if not np.iscomplexobj(v_out):
        raise post.PostError(f"{REJECTION_FILE}: {REJECTION_OUT} is not complex; not an AC run")
    return [("rej_5g8_db", rejection_db(freq, v_source, v_out, post.F0, REJECTION_STOP))]


BENCHES = {"rejection": bench_rejection}


if __name__ == "__main__":
    sys.exit(post.main(sys.argv[1:], BENCHES, "lnameas.hpf_cell"))
