"""S-parameters of the sp and sp_grid benches as scikit-rf networks and
Touchstone files."""

import os
import re
import sys

import numpy as np
import skrf

from . import rf
from .raw import RawFileError, read_raw

__all__ = ["SparamError", "Z0", "TOUCHSTONE_BAND", "BAND", "BAND_POINTS",
           "SP_FILE_HI", "SP_FILE_LO", "SP_FREQ", "SP_NAMES", "GRID_FILE_HI",
           "GRID_FILE_LO", "network_from_raw", "network_mu", "cut",
           "check_grid", "write_s2p", "read_s2p", "touchstone", "main"]

Z0 = 50.0                        # ohm, both ports
TOUCHSTONE_BAND = (0.1e9, 40e9)  # Hz, ends of the written files
BAND = (7.375e9, 8.375e9)        # Hz, the LNA's band
BAND_POINTS = 20                 # least points of a written file in BAND
F0 = 7.875e9                     # Hz, where touchstone prints S21

# sp bench: two runs, port 1 at RFIN and port 2 at RFOUT; the vectors as
# read_raw names them, in skrf's port order
SP_FILE_HI = "sp_hi.raw"
SP_FILE_LO = "sp_lo.raw"
SP_FREQ = "frequency"
SP_S11, SP_S12, SP_S21, SP_S22 = "s_1_1", "s_1_2", "s_2_1", "s_2_2"
SP_NAMES = ((SP_S11, SP_S12), (SP_S21, SP_S22))

# sp_grid bench: the same ports and vectors on the Touchstone files' linear
# grid
GRID_FILE_HI = "sp_grid_hi.raw"
GRID_FILE_LO = "sp_grid_lo.raw"

_EDGE_RTOL = 1e-9
_STEP_RTOL = 1e-6
_NUMBER_OF_FREQUENCIES = re.compile(
    r"^\[number of frequencies\]\s+(\S+)\s*$")


class SparamError(rf.MeasurementError):
    """S-parameters cannot be read, cut or written."""


def _network(freq, s, name=None, comments=None):
    """A two-port on Z0 ports from freq in Hz and s of shape (points, 2, 2)."""
    label = name or "network"
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s, dtype=complex)
    if freq.ndim != 1 or freq.size == 0 or s.shape != (freq.size, 2, 2):
        raise SparamError(
            f"{label}: {freq.shape} frequencies do not fit S of shape "
            f"{s.shape}")
    if not np.all(np.isfinite(freq)):
        raise SparamError(f"{label}: NaN or infinite frequency")
    if not np.all(np.isfinite(s)):
        raise SparamError(f"{label}: NaN or infinite S-parameters")
    if not np.all(np.diff(freq) > 0):
        raise SparamError(f"{label}: frequency is not strictly increasing")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"),
                        s=s, z0=Z0, name=name, comments=comments)


def network_from_raw(path, freq_name=SP_FREQ, names=SP_NAMES):
    """The two-port in an ngspice ASCII raw file of an sp analysis.

    names gives the vector of each S-parameter as rows and columns of the
    matrix. A file that read_raw refuses raises its RawFileError.
    """
    path = os.fspath(path)
    vectors = read_raw(path)

    wanted = [freq_name] + [name for row in names for name in row]
    missing = [name for name in wanted if name not in vectors]
    if missing:
        raise SparamError(
            f"{path}: no vector {', '.join(repr(n) for n in missing)} "
            f"(it has {', '.join(sorted(vectors))})")

    s = np.stack([np.stack([vectors[name] for name in row], axis=-1)
                  for row in names], axis=-2)
    return _network(vectors[freq_name], s, name=path)


def network_mu(network):
    """Edwards-Sinsky mu of a two-port over its frequencies, seen from
    port 1."""
    if network.nports != 2:
        raise SparamError(f"{network.name or 'network'}: mu needs a "
                          f"two-port, not {network.nports} ports")
    s = network.s
    return rf.mu(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])


def cut(network, f_lo, f_hi):
    """The points of a network from f_lo to f_hi, without interpolation.
    The sweep must reach both edges."""
    freq = network.f
    label = network.name or "network"
    if not f_lo < f_hi:
        raise SparamError(f"cut: edges out of order ({f_lo}, {f_hi})")
    slack_lo, slack_hi = _EDGE_RTOL * f_lo, _EDGE_RTOL * f_hi
    if freq[0] > f_lo + slack_lo or freq[-1] < f_hi - slack_hi:
        raise SparamError(
            f"{label}: sweep {freq[0]:.6g}..{freq[-1]:.6g} Hz does "
            f"not cover {f_lo:.6g}..{f_hi:.6g} Hz")
    keep = (freq >= f_lo - slack_lo) & (freq <= f_hi + slack_hi)
    if np.count_nonzero(keep) < 2:
        raise SparamError(
            f"{label}: fewer than 2 points from {f_lo:.6g} to "
            f"{f_hi:.6g} Hz")
    return _network(freq[keep], network.s[keep], name=network.name,
                    comments=network.comments)


def check_grid(network, ends=TOUCHSTONE_BAND, band=BAND, least=BAND_POINTS):
    """The number of points in band of a linear grid from ends[0] to
    ends[1]. Other ends, uneven steps or fewer than least points in band
    are refused."""
    freq = network.f
    label = network.name or "network"
    if freq.size < 2:
        raise SparamError(f"{label}: {freq.size} points are no grid")
    if (abs(freq[0] - ends[0]) > _EDGE_RTOL * ends[0]
            or abs(freq[-1] - ends[1]) > _EDGE_RTOL * ends[1]):
        raise SparamError(
            f"{label}: grid {freq[0]:.6g}..{freq[-1]:.6g} Hz does not end "
            f"at {ends[0]:.6g} and {ends[1]:.6g} Hz")

    steps = np.diff(freq)
    step = (freq[-1] - freq[0]) / (freq.size - 1)
    if np.max(np.abs(steps - step)) > _STEP_RTOL * step:
        raise SparamError(f"{label}: grid is not linear")

    slack_lo, slack_hi = _EDGE_RTOL * band[0], _EDGE_RTOL * band[1]
    count = int(np.count_nonzero((freq >= band[0] - slack_lo)
                                 & (freq <= band[1] + slack_hi)))
    if count < least:
        raise SparamError(
            f"{label}: {count} points from {band[0]:.6g} to {band[1]:.6g} "
            f"Hz, fewer than {least}")
    return count


def write_s2p(network, path, band=TOUCHSTONE_BAND, comment=None):
    """Write the band of a two-port as a Touchstone 2.0 file named .s2p.

    Version 2.0 is written because its header gives the number of points,
    which read_s2p needs to tell a complete file from a truncated one.
    """
    path = os.fspath(path)
    if not path.endswith(".s2p"):
        raise SparamError(f"{path}: a two-port's file must end in .s2p")
    part = cut(network, *band)
    if comment is not None:
        part.comments = comment
    text = part.write_touchstone(return_string=True, version="2.0",
                                 form="ri")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return part


def _data_count(text, path):
    """The number of points the header promises, and the number of values
    in the [Network Data] section."""
    promised = None
    values = None
    section = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if section == "[end]":
            raise SparamError(f"{path}: line {number} follows [End]")

        if line.startswith("["):
            section = line.split("]", 1)[0].lower() + "]"
            match = _NUMBER_OF_FREQUENCIES.match(line.lower())
            if match:
                try:
                    promised = int(match.group(1))
                except ValueError:
                    raise SparamError(f"{path}: line {number}: {line!r} "
                                      f"is not a count") from None
            elif section == "[network data]":
                values = 0
            continue
        if section != "[network data]":
            continue

        tokens = line.split()
        for token in tokens:
            try:
                float(token)
            except ValueError:
                raise SparamError(f"{path}: line {number}: {token!r} is "
                                  f"not a number") from None
        values += len(tokens)

    if promised is None:
        raise SparamError(
            f"{path}: no [Number of Frequencies] line, so a truncated file "
            f"cannot be told from a whole one (Touchstone 1.0?)")
    if values is None:
        raise SparamError(f"{path}: no [Network Data] line")
    if section != "[end]":
        raise SparamError(f"{path}: no [End] line (truncated)")
    return promised, values


def read_s2p(path):
    """A two-port written by write_s2p, refused unless it holds exactly the
    points its header promises, on 50 ohm ports."""
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise SparamError(f"{path}: no such Touchstone file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise SparamError(f"{path}: cannot read: {err}") from None

    # Count the values here, because skrf reads a file that lost its last
    # lines without complaint.
    promised, values = _data_count(text, path)
    per_point = 1 + 2 * 2 * 2
    if values != promised * per_point:
        raise SparamError(
            f"{path}: header promises {promised} points of {per_point} "
            f"values, the data hold {values} values (truncated?)")

    try:
        network = skrf.Network(path)
    except Exception as err:
        raise SparamError(f"{path}: scikit-rf refuses it: {err}") from None
    if network.nports != 2 or network.s.shape != (promised, 2, 2):
        raise SparamError(
            f"{path}: read as S of shape {network.s.shape}, header promises "
            f"({promised}, 2, 2)")
    if not np.allclose(network.z0, Z0, rtol=0, atol=1e-9):
        raise SparamError(f"{path}: ports are not {Z0:g} ohm")
    return _network(network.f, network.s, name=path,
                    comments=network.comments)


def touchstone(out_dir, run_dirs, stream=None):
    """Write lna_<run>_<range>.s2p for each run folder of the sp_grid bench,
    where <run> is the folder's name, and read each file back."""
    stream = sys.stdout if stream is None else stream

    os.makedirs(out_dir, exist_ok=True)
    written = []
    for run_dir in run_dirs:
        run = os.path.basename(os.path.normpath(run_dir))
        for range_name, file_name in (("high", GRID_FILE_HI),
                                      ("low", GRID_FILE_LO)):
            network = network_from_raw(os.path.join(run_dir, file_name))
            check_grid(network)
            path = os.path.join(out_dir, f"lna_{run}_{range_name}.s2p")
            write_s2p(network, path,
                      comment=f"LNA {range_name} range at {run}, extracted "
                              f"core, from {file_name} of the sp_grid bench")

            back = read_s2p(path)
            in_band = check_grid(back)
            s21 = rf.at(back.f, back.s[:, 1, 0], F0)
            s21_db = float(rf.gain_db(s21, 1.0))
            print(f"{path}: {len(back.f)} points, {in_band} in the band, "
                  f"S21 = {s21_db:.3f} dB at {F0 / 1e9:g} GHz", file=stream)
            written.append(path)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] != "touchstone":
        print("usage: python -m lnameas.sparams touchstone OUT_DIR "
              "RUN_DIR...", file=sys.stderr)
        return 2
    try:
        touchstone(argv[1], argv[2:])
    except (RawFileError, rf.MeasurementError, OSError) as err:
        print(f"lnameas.sparams: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
