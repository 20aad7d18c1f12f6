"""Post script of the benches: python -m lnameas.post BENCH."""

import math
import os
import sys

import numpy as np

from . import rf, sparams
from .raw import RawFileError, read_vectors

F0 = 7.875e9                  # Hz, centre of the high range
BAND = (7.375e9, 8.375e9)     # Hz, band of the gain and match figures

# ac: two AC runs; the input is driven by an EMF of AC_EMF through AC_Z0.
AC_FILE_HI = "ac_hi.raw"
AC_FILE_LO = "ac_lo.raw"
AC_FILE_AGAIN = "ac_hi_again.raw"   # high range once more, same sample
AC_FREQ = "frequency"
AC_IN = "v(rfin)"
AC_OUT = "v(rfout)"
AC_EMF = 1.0                  # V, AC magnitude of the source EMF
AC_Z0 = 50.0                  # ohm, source resistance and reference
AC_F_REJECT = 5.8e9           # Hz, the rejection figure's frequency
# rejection from the source's EMF: the high range on the stop bands, whose
# gain is taken against the EMF's gain at F0 from the first run
AC_FILE_STOP = "ac_stop.raw"
AC_WLAN = (5.15e9, 5.5e9)     # Hz, lower 5 GHz WLAN channels
AC_ISM = (2.4e9, 2.5e9)       # Hz, 2.4 GHz ISM band

# noise: .noise with the EMF source as input, noiseless source resistor.
NOISE_FILE = "noise.raw"
NOISE_FREQ = "frequency"
NOISE_INOISE = "inoise_spectrum"
NOISE_R_SOURCE = 50.0         # ohm
NOISE_T0 = 290.0              # K
# The bench's source resistor has noisy=0, so its 290 K noise is added here
# and the figure holds at every corner temperature.
NOISE_SOURCE_IN_DECK = False

# sp: bands of the figures (sparams names the raw files)
SP_BAND = (0.5e9, 20e9)       # Hz, band of the mu figures
SP_BAND_WIDE = (0.5e9, 100e9)  # Hz, where the devices still have gain
SP_BAND_LOW = (1e6, 0.5e9)     # Hz, below the band down to the bias loop
SP_BAND_HF = (15e9, 45e9)      # Hz, where Q1's base network nears resonance

# tran: one run, high range until TRAN_T_SWITCH, low range after it.
TRAN_FILE = "tran.raw"
TRAN_TIME = "time"
TRAN_IN = "v(rfin)"
TRAN_OUT = "v(rfout)"
TRAN_T_SWITCH = 20e-9         # s, when the bench switches the range
TRAN_WINDOW_HI = (TRAN_T_SWITCH - 6e-9, TRAN_T_SWITCH - 1e-9)   # s
TRAN_WINDOW_LO = (TRAN_T_SWITCH + 4e-9, TRAN_T_SWITCH + 9e-9)   # s

# startup: supply ramp; i(vdd) < 0 while the supply delivers current.
STARTUP_FILE = "startup.raw"
STARTUP_TIME = "time"
STARTUP_IDD = "i(vdd)"
STARTUP_IC = "i(l.xlna.xcoils.l1)"
# +1 if 'VL1 a b 0' has a on the side the emitter current comes from.
STARTUP_IC_SIGN = 1.0
STARTUP_MEAN_WINDOW = 1e-6    # s, last part of the run for the means
STARTUP_PP_WINDOW = 10e-6     # s, last part of the run for ic_pp_ua

# kick: three runs, 0.5, 1 and 2 nH of bond wire; kick at KICK_T.
KICK_FILES = (("05", "kick_05.raw"), ("1", "kick_1.raw"), ("2", "kick_2.raw"))
KICK_TIME = "time"
KICK_OUT = "v(rfout)"
KICK_T = 1e-9                 # s
KICK_EARLY = (KICK_T + 0.1e-9, KICK_T + 1.1e-9)   # s, first ringing
KICK_LATE = (KICK_T + 9e-9, KICK_T + 10e-9)       # s, 10 ns after the kick

# loop: Tian's two runs, probe 'Vprobe x y' and 'Iinj 0 x'.
LOOP_FILE_V = "loop_v.raw"    # voltage injection: Vprobe AC 1, Iinj AC 0
LOOP_FILE_I = "loop_i.raw"    # current injection: Vprobe AC 0, Iinj AC 1
LOOP_FREQ = "frequency"
LOOP_V = "v(vx)"            # v(x) at the probe
LOOP_I = "i(ix)"            # i(vprobe)

# range_edges: RANGE falls from a charged shunt node, then rises again.
EDGES_FILE = "range_edges.raw"
EDGES_TIME = "time"
EDGES_OUT = "v(rfout)"
EDGES = (("settle_fall_ns", 2e-9, (35e-9, 40e-9)),
         ("settle_rise_ns", 40e-9, (75e-9, 80e-9)))
EDGES_SETTLE_V = 2e-3         # V, band around the settled RFOUT

# tones: high range idle, a -25 dBm tone in the high range, then RANGE low
# and a -15 dBm tone; the shifts are taken against the idle window.
TONES_FILE = "tones.raw"
TONES_TIME = "time"
TONES_RANGE = "v(range_tag)"   # 1 in the high range, 0 in the low
TONES_VB1 = "v(xlna.vb1)"
TONES_IC = STARTUP_IC
TONES_Q1 = ("v(xlna.c1)", "v(xlna.b1)", "v(rfin)")   # Q1 collector, base, emitter
TONES_IDLE = (10e-9, 20e-9)    # s, before the tone
TONES_LOADED = (90e-9, 120e-9)  # s, 70 to 100 ns into the tone


class PostError(Exception):
    """A figure cannot be printed."""


def run_dir():
    """The run folder from $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise PostError(f"SIGNOFF_DIR={folder} is not a folder")
    return folder


def load(file_name, *names):
    """The named vectors of a raw file in the run folder, in that order."""
    return read_vectors(os.path.join(run_dir(), file_name), *names)


def bench_ac():
    figures = {}
    gains = {}
    for tag, file_name in (("hi", AC_FILE_HI), ("lo", AC_FILE_LO)):
        freq, v_in, v_out = load(file_name, AC_FREQ, AC_IN, AC_OUT)
        gain = rf.gain_db(v_out, v_in)
        gains[tag] = (freq, gain)
        figures[f"gain_{tag}_db"] = rf.at(freq, gain, F0)
        _, s11_band = rf.band(freq, rf.s11_db(v_in, AC_EMF, AC_Z0), *BAND)
        figures[f"s11_{tag}_max_db"] = rf.worst(s11_band, "max")
    freq, v_in, v_out = load(AC_FILE_AGAIN, AC_FREQ, AC_IN, AC_OUT)
    repeat = rf.at(freq, rf.gain_db(v_out, v_in), F0) - figures["gain_hi_db"]
    freq, gain = gains["hi"]
    _, gain_band = rf.band(freq, gain, *BAND)
    gain_hi_min = rf.worst(gain_band, "min")
    return [
        ("gain_hi_db", figures["gain_hi_db"]),
        ("gain_hi_min_db", gain_hi_min),
        ("gain_lo_db", figures["gain_lo_db"]),
        ("step_db", figures["gain_hi_db"] - figures["gain_lo_db"]),
        ("s11_hi_max_db", figures["s11_hi_max_db"]),
        ("s11_lo_max_db", figures["s11_lo_max_db"]),
        ("rej_5g8_db", gain_hi_min - rf.at(freq, gain, AC_F_REJECT)),
        ("repeat_db", repeat),
    ] + emf_rejection()


def emf_rejection():
    """Gain from the EMF at F0 less its greatest value on each stop band."""
    freq, v_out = load(AC_FILE_HI, AC_FREQ, AC_OUT)
    reference = rf.at(freq, rf.gain_db(v_out, AC_EMF), F0)
    freq, v_out = load(AC_FILE_STOP, AC_FREQ, AC_OUT)
    gain = rf.gain_db(v_out, AC_EMF)
    figures = [("rejemf_5g8_db", reference - rf.at(freq, gain, AC_F_REJECT))]
    for name, band in (("wlan", AC_WLAN), ("ism", AC_ISM)):
        _, gain_band = rf.band(freq, gain, *band)
        figures.append((f"rejemf_{name}_db", reference - rf.worst(gain_band, "max")))
    return figures


def bench_noise():
    freq, inoise = load(NOISE_FILE, NOISE_FREQ, NOISE_INOISE)
    if np.iscomplexobj(inoise):
        raise PostError(f"{NOISE_FILE}: {NOISE_INOISE} is complex")
    nf = rf.nf_db(inoise, NOISE_R_SOURCE, NOISE_T0, NOISE_SOURCE_IN_DECK)
    return [("nf_db", rf.at(freq, nf, F0))]


def bench_sp():
    figures = []
    for tag, file_name in (("hi", sparams.SP_FILE_HI),
                           ("lo", sparams.SP_FILE_LO)):
        network = sparams.network_from_raw(os.path.join(run_dir(), file_name))
        freq = network.f
        s11, s21 = network.s[:, 0, 0], network.s[:, 1, 0]
        mu = sparams.network_mu(network)
        for suffix, limits in (("", SP_BAND), ("_wide", SP_BAND_WIDE),
                               ("_low", SP_BAND_LOW)):
            _, mu_band = rf.band(freq, mu, *limits)
            figures.append((f"mu_{tag}{suffix}_min",
                            rf.worst(mu_band, "min")))
        _, s11_hf = rf.band(freq, np.abs(s11), *SP_BAND_HF)
        figures.append((f"s11_{tag}_hf_max", rf.worst(s11_hf, "max")))
        figures.append((f"s21_{tag}_db",
                        float(rf.gain_db(rf.at(freq, s21, F0), 1.0))))
    return figures


def bench_tran():
    hi_end, lo_start = TRAN_WINDOW_HI[1], TRAN_WINDOW_LO[0]
    if not hi_end <= TRAN_T_SWITCH <= lo_start:
        raise PostError("tran: the windows straddle TRAN_T_SWITCH")
    t, v_in, v_out = load(TRAN_FILE, TRAN_TIME, TRAN_IN, TRAN_OUT)
    gains = []
    for window in (TRAN_WINDOW_HI, TRAN_WINDOW_LO):
        a_in = rf.tone_amplitude(t, v_in, F0, *window)
        a_out = rf.tone_amplitude(t, v_out, F0, *window)
        gains.append(float(rf.gain_db(a_out, a_in)))
    return [("gain_hi_db", gains[0]), ("gain_lo_db", gains[1]),
            ("step_db", gains[0] - gains[1])]


def bench_startup():
    t, idd, ic = load(STARTUP_FILE, STARTUP_TIME, STARTUP_IDD, STARTUP_IC)
    t_end = t[-1]
    ic_in = rf.mean(t, ic, t_end - STARTUP_MEAN_WINDOW, t_end)
    idd_mean = rf.mean(t, idd, t_end - STARTUP_MEAN_WINDOW, t_end)
    ic_pp = rf.peak_to_peak(t, ic, t_end - STARTUP_PP_WINDOW, t_end)
    return [("ic_in_ua", STARTUP_IC_SIGN * ic_in * 1e6),
            ("idd_ma", -idd_mean * 1e3),
            ("ic_pp_ua", ic_pp * 1e6)]


def bench_range_edges():
    t, out = load(EDGES_FILE, EDGES_TIME, EDGES_OUT)
    figures = []
    for name, t_edge, (t_start, t_stop) in EDGES:
        final = rf.mean(t, out, t_start, t_stop)
        after = (t > t_edge) & (t < t_stop)
        outside = np.nonzero(np.abs(out[after] - final) > EDGES_SETTLE_V)[0]
        last = t[after][outside[-1]] if outside.size else t_edge
        if last >= t_start:
            raise PostError(f"{name}: RFOUT has not settled by {t_start} s")
        figures.append((name, (last - t_edge) * 1e9))
    return figures


def bench_tones():
    t, tag, vb1, ic, collector, base, emitter = load(
        TONES_FILE, TONES_TIME, TONES_RANGE, TONES_VB1, TONES_IC, *TONES_Q1)
    levels = set(np.round(tag, 6))
    if levels not in ({0.0}, {1.0}):
        raise PostError(f"tones: the range tag reads {sorted(levels)}, not 0 or 1 throughout")
    name = "hi" if levels == {1.0} else "lo"
    figures = []
    means = {}
    for window, (t_start, t_stop) in (("idle", TONES_IDLE), (name, TONES_LOADED)):
        figures.append((f"ic_{window}_ua",
                        STARTUP_IC_SIGN * rf.mean(t, ic, t_start, t_stop) * 1e6))
        means[window] = rf.mean(t, vb1, t_start, t_stop) * 1e3
        figures.append((f"vb1_{window}_mv", means[window]))
    t_start, t_stop = TONES_LOADED
    figures += [
        (f"vb1_shift_{name}_mv", means[name] - means["idle"]),
        (f"vce_peak_{name}_v", rf.peak(t, collector - emitter, t_start, t_stop)),
        (f"vcb_peak_{name}_v", rf.peak(t, collector - base, t_start, t_stop)),
    ]
    return figures


def bench_kick():
    figures = []
    for tag, file_name in KICK_FILES:
        t, out = load(file_name, KICK_TIME, KICK_OUT)
        early = rf.peak_to_peak(t, out, *KICK_EARLY)
        late = rf.peak_to_peak(t, out, *KICK_LATE)
        figures.append((f"ring_{tag}_mv", early * 1e3))
        figures.append((f"decay_{tag}_db", float(rf.gain_db(early, late))))
    return figures


def bench_loop():
    freq, vx1, ix1 = load(LOOP_FILE_V, LOOP_FREQ, LOOP_V, LOOP_I)
    freq2, vx2, ix2 = load(LOOP_FILE_I, LOOP_FREQ, LOOP_V, LOOP_I)
    if freq.shape != freq2.shape or not np.allclose(freq, freq2,
                                                    rtol=1e-12, atol=0):
        raise PostError(f"{LOOP_FILE_V} and {LOOP_FILE_I} differ in "
                        f"frequencies")
    margin = rf.loop_margin(freq, rf.tian_loop_gain(vx1, ix1, vx2, ix2))
    return [("pm_deg", margin.pm_deg), ("loop_first_db", margin.dc_db),
            ("f_cross_hz", margin.f_cross_hz)]


BENCHES = {
    "ac": bench_ac,
    "noise": bench_noise,
    "sp": bench_sp,
    "tran": bench_tran,
    "startup": bench_startup,
    "loop": bench_loop,
    "range_edges": bench_range_edges,
    "tones": bench_tones,
    "kick": bench_kick,
}


def figure_lines(bench, benches=None):
    """The lines 'name = number' of a bench; raises on any failure."""
    benches = BENCHES if benches is None else benches
    lines = []
    for name, value in benches[bench]():
        value = complex(value)
        if value.imag != 0 or not math.isfinite(value.real):
            raise PostError(f"{name} is {value}, not a real number")
        lines.append(f"{name} = {value.real:.12g}")
    return lines


def main(argv=None, benches=None, module="lnameas.post"):
    """Print one bench's figures; other post modules pass their own table."""
    argv = sys.argv[1:] if argv is None else argv
    benches = BENCHES if benches is None else benches
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python -m {module} {{{','.join(benches)}}}",
              file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        lines = figure_lines(bench, benches)
    except (PostError, RawFileError, rf.MeasurementError) as err:
        print(f"{module} {bench}: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
