"""Reader and small writer of ngspice ASCII raw files."""

import os
import re

import numpy as np

__all__ = ["RawFileError", "read_raw", "read_vectors", "write_raw"]


class RawFileError(ValueError):
    """A raw file is missing, truncated or not what its header says."""


# A header line starts at column 0 with a letter; values never do.
_HEADER_LINE = re.compile(r"^[A-Za-z]", re.MULTILINE)
_BRANCH = re.compile(r"^(.+)#branch$")


def read_raw(path, rename_repeats=False):
    """Read the first plot of an ngspice ASCII raw file.

    Returns a dict of 1-D numpy arrays keyed by lower-cased vector name, e.g.
    'frequency', 'v(rfout)', 'i(vdd)', 's_1_1'. Data of a complex plot are
    complex, except the scale ('frequency' or 'time'), which is real. A
    branch current written as 'vdd#branch' is also available as 'i(vdd)'.
    A vector name that appears twice is refused, unless rename_repeats is
    set: then the second is NAME#2, the third NAME#3 (a device model with two
    noise sources of one name gives such a plot).
    """
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except UnicodeDecodeError:
        raise RawFileError(
            f"{path}: not an ASCII raw file (binary? the bench must "
            f"'set filetype=ascii' before 'write')") from None
    except OSError as err:
        raise RawFileError(f"{path}: cannot read: {err}") from None
    return _parse(text, path, rename_repeats)


def read_vectors(path, *names):
    """The named vectors of a raw file, in that order; a missing one fails."""
    return pick_vectors(read_raw(path), path, *names)


def pick_vectors(vectors, path, *names):
    """The named vectors of a raw file already read, in that order; a missing one fails."""
    missing = [name for name in names if name not in vectors]
    if missing:
        raise RawFileError(
            f"{os.fspath(path)}: no vector {', '.join(repr(n) for n in missing)} "
            f"(it has {', '.join(sorted(vectors))})")
    return [vectors[name] for name in names]


def _parse(text, path, rename_repeats=False):
    header, body = _split_header(text, path)

    n_vars = _header_int(header, "No. Variables", path)
    n_points = _header_int(header, "No. Points", path)
    flags = header.get("Flags", "").lower().split()
    is_complex = "complex" in flags
    if n_vars < 1:
        raise RawFileError(f"{path}: header says No. Variables: {n_vars}")

    names, kinds, values_text = _variables(body, n_vars, path)

    # The values end where the next plot's header starts, if there is one.
    end = _HEADER_LINE.search(values_text)
    if end is not None:
        values_text = values_text[:end.start()]
    if not values_text.endswith("\n") and values_text.strip():
        raise RawFileError(
            f"{path}: file ends in the middle of a line (truncated)")

    tokens = values_text.split()
    per_point = n_vars + 1
    found_points, rest = divmod(len(tokens), per_point)
    if len(tokens) != n_points * per_point:
        raise RawFileError(
            f"{path}: header says No. Points: {n_points} with "
            f"{n_vars} variables, but the data hold {found_points} points"
            + (f" and {rest} extra values" if rest else "")
            + (" (truncated)" if len(tokens) < n_points * per_point else ""))
    if n_points == 0:
        raise RawFileError(f"{path}: the plot holds no points")

    table = np.array(tokens, dtype=object).reshape(n_points, per_point)
    _check_index(table[:, 0], path)
    data = table[:, 1:]

    result = {}
    for col, (name, kind) in enumerate(zip(names, kinds)):
        column = _column(data[:, col], is_complex, name, path)
        if is_complex and kind in ("frequency", "time"):
            if np.any(column.imag != 0.0):
                raise RawFileError(
                    f"{path}: scale vector '{name}' has an imaginary part")
            column = column.real.copy()
        if name in result:
            if not rename_repeats:
                raise RawFileError(f"{path}: vector '{name}' appears twice")
            count = 2
            while f"{name}#{count}" in result:
                count += 1
            name = f"{name}#{count}"
        result[name] = column

    for name in list(result):
        match = _BRANCH.match(name)
        if match and f"i({match.group(1)})" not in result:
            result[f"i({match.group(1)})"] = result[name]
    return result


def _split_header(text, path):
    """Return the header fields before 'Variables:' and the text after it."""
    header = {}
    lines = text.split("\n")
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            return header, "\n".join(lines[number + 1:])
        if line.startswith("Binary:"):
            raise RawFileError(
                f"{path}: binary raw file; the bench must "
                f"'set filetype=ascii' before 'write'")
        if ":" in line:
            key, value = line.split(":", 1)
            header.setdefault(key.strip(), value.strip())
        elif line.strip():
            raise RawFileError(
                f"{path}: line {number + 1} of the header is garbled: "
                f"{line[:60]!r}")
    raise RawFileError(f"{path}: no 'Variables:' section (empty or not a "
                       f"raw file)")


def _header_int(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}:' line")
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(
            f"{path}: header '{key}: {header[key]}' is not a count") from None


def _variables(body, n_vars, path):
    """Parse the variable table; return names, kinds and the values text."""
    lines = body.split("\n")
    names, kinds = [], []
    for number, line in enumerate(lines):
        if line.startswith("Values:"):
            if len(names) != n_vars:
                raise RawFileError(
                    f"{path}: header says No. Variables: {n_vars}, the "
                    f"table lists {len(names)}")
            return names, kinds, "\n".join(lines[number + 1:])
        if line.startswith("Binary:"):
            raise RawFileError(
                f"{path}: binary raw file; the bench must "
                f"'set filetype=ascii' before 'write'")
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise RawFileError(
                f"{path}: variable table line garbled: {line[:60]!r}")
        names.append(fields[1].lower())
        kinds.append(fields[2].lower())
    raise RawFileError(f"{path}: no 'Values:' section (truncated, or not an "
                       f"ASCII raw file)")


def _check_index(column, path):
    try:
        index = np.array([int(token) for token in column])
    except ValueError:
        raise RawFileError(
            f"{path}: the point indices are garbled (values out of step "
            f"with the header?)") from None
    bad = np.nonzero(index != np.arange(len(index)))[0]
    if bad.size:
        raise RawFileError(
            f"{path}: point {bad[0]} is numbered {index[bad[0]]}")


def _column(tokens, is_complex, name, path):
    try:
        if not is_complex:
            return np.array(tokens, dtype=float)
        parts = [token.split(",") for token in tokens]
        if any(len(part) != 2 for part in parts):
            raise ValueError
        pairs = np.array(parts, dtype=float)
        return pairs[:, 0] + 1j * pairs[:, 1]
    except ValueError:
        for point, token in enumerate(tokens):
            try:
                if is_complex:
                    re_part, im_part = token.split(",")
                    float(re_part), float(im_part)
                else:
                    float(token)
            except ValueError:
                raise RawFileError(
                    f"{path}: vector '{name}' point {point}: "
                    f"{token!r} is not a {'complex ' if is_complex else ''}"
                    f"number") from None
        raise


def write_raw(path, vectors, title="lnameas", plotname="Unknown"):
    """Write vectors as an ngspice ASCII raw file (one plot).

    vectors: a dict name -> 1-D array, all of one length; the first entry is
    the scale. If any vector is complex, the whole plot is written complex.
    Used by the tests to make inputs of the post script.
    """
    names = list(vectors)
    arrays = [np.asarray(vectors[name]) for name in names]
    if not arrays:
        raise ValueError("write_raw: no vectors")
    n_points = len(arrays[0])
    if any(array.ndim != 1 or len(array) != n_points for array in arrays):
        raise ValueError("write_raw: vectors must be 1-D and of one length")
    is_complex = any(np.iscomplexobj(array) for array in arrays)

    def kind(name):
        if name in ("frequency", "time"):
            return name
        if name.startswith("i(") or name.endswith("#branch"):
            return "current"
        return "voltage"

    lines = [
        f"Title: {title}",
        "Date: -",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {n_points}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\t{kind(name)}" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(n_points):
        for col, array in enumerate(arrays):
            value = array[point]
            if is_complex:
                value = complex(value)
                text = f"{value.real:.15e},{value.imag:.15e}"
            else:
                text = f"{float(value):.15e}"
            lines.append(f" {point}\t{text}" if col == 0 else f"\t{text}")
        lines.append("")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
