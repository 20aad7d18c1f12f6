"""Post script of the blocker bench: python -m lnameas.blocker blocker."""

import sys

import numpy as np

from . import post, rf, robust
from .post import PostError

# blocker: the -50 dBm wanted tone alone, then under the blocker; both runs
# are read over the same window of whole grid periods after the settling.
BLOCKER_FILE_FREE = "blocker_free.raw"
BLOCKER_FILE_ON = "blocker_on.raw"
BLOCKER_TIME = "time"
BLOCKER_IN = "v(rfin)"
BLOCKER_OUT = "v(rfout)"
BLOCKER_IC = post.STARTUP_IC
BLOCKER_F = 5.8e9             # Hz
# s, whole periods of both tones: they lie on a 25 MHz grid
BLOCKER_WINDOW = (20e-9, 60e-9)
BLOCKER_WANTED_EMF = 2e-3     # V peak, -50 dBm available
# the free run's blocker at RFIN, against its wanted tone there
BLOCKER_ABSENT = 1e-3
Q1_LEAST = 1e-6               # A, a mean current that counts as carried

WHOLE_RTOL = 1e-6             # of a period, slack on a whole count


def whole_periods(duration, frequency, what):
    """The number of periods of frequency in duration, which must be whole."""
    count = duration * frequency
    whole = round(count)
    if whole < 1 or abs(count - whole) > WHOLE_RTOL * max(whole, 1):
        raise PostError(f"{what}: {duration:.6g} s holds {count:.6g} periods of "
                        f"{frequency:.6g} Hz, not a whole number")
    return whole


def tone_amplitudes(t, v, window):
    """Amplitudes of the wanted tone and the blocker by single-bin DFTs over
    the window, which must hold whole periods of both, so that neither leaks
    into the other's bin."""
    t_start, t_stop = window
    return [robust.tone_dft(t, v, frequency, t_start,
                            whole_periods(t_stop - t_start, frequency, "tone_amplitudes"))
            for frequency in (post.F0, BLOCKER_F)]


def blocker_run(file_name, window):
    """RFIN's tones, RFOUT's wanted tone and Q1's mean current of one run."""
    t, v_in, v_out, ic = post.load(file_name, BLOCKER_TIME, BLOCKER_IN, BLOCKER_OUT,
                                   BLOCKER_IC)
    wanted_in, blocker_in = tone_amplitudes(t, v_in, window)
    wanted_out, _ = tone_amplitudes(t, v_out, window)
    return {
        "wanted_in": wanted_in,
        "blocker_in": blocker_in,
        "wanted_out": wanted_out,
        "q1": post.STARTUP_IC_SIGN * rf.mean(t, ic, *window),
    }


def bench_blocker():
    free = blocker_run(BLOCKER_FILE_FREE, BLOCKER_WINDOW)
    loaded = blocker_run(BLOCKER_FILE_ON, BLOCKER_WINDOW)

    # A lost EMF gives no error in ngspice, only a quiet run.
    for name, run in (("blocker_free", free), ("blocker_on", loaded)):
        if not run["wanted_in"] > 0.1 * BLOCKER_WANTED_EMF:
            raise PostError(f"{name}: no wanted tone at RFIN ({run['wanted_in']:.3g} V "
                            f"from a {BLOCKER_WANTED_EMF:.3g} V EMF)")
    if free["blocker_in"] > BLOCKER_ABSENT * free["wanted_in"]:
        raise PostError(f"blocker_free: a {free['blocker_in']:.3g} V blocker at RFIN "
                        f"in the run without it")
    if not loaded["blocker_in"] > BLOCKER_ABSENT * loaded["wanted_in"]:
        raise PostError("blocker_on: no blocker at RFIN")
    if not (free["q1"] > Q1_LEAST and loaded["q1"] > Q1_LEAST):
        raise PostError(f"blocker: Q1 carries no current ({free['q1']:.3g} A without the "
                        f"blocker, {loaded['q1']:.3g} A with it)")

    return [
        ("wanted_change_db", float(rf.gain_db(loaded["wanted_out"], free["wanted_out"]))),
        ("q1_mean_ua", loaded["q1"] * 1e6),
        ("q1_mean_free_ua", free["q1"] * 1e6),
        ("q1_change_pct", 100.0 * (loaded["q1"] / free["q1"] - 1.0)),
    ]


BENCHES = {"blocker": bench_blocker}


if __name__ == "__main__":
    sys.exit(post.main(None, BENCHES, "lnameas.blocker"))
