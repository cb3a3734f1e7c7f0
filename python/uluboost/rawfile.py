# ============================================================================
# rawfile.py  ngspice raw file reader and writer
# ============================================================================

import os

import numpy as np

REQUIRED_FIELDS = ("Title", "Date", "Plotname", "Flags", "No. Variables",
                   "No. Points", "Variables")
OPTIONAL_FIELDS = ("Command", "Option", "Options")
ACCEPTED_FLAGS  = {"real", "padded"}


class RawFileError(Exception):
    pass


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def _split_header(blob, path):
    found = []
    for marker, kind in ((b"Binary:\n", "binary"), (b"Values:\n", "ascii")):
        position = blob.find(marker)
        if position >= 0:
            found.append((position, marker, kind))
    if not found:
        raise RawFileError(f"{path}: no Binary: or Values: section")

    position, marker, kind = min(found)
    return kind, blob[:position].decode("latin-1"), blob[position + len(marker):]


def _parse_header(text, path):
    fields = {}
    names = []
    in_variables = False

    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue

        if in_variables and line[0] in " \t":
            names.append(_parse_variable(line, len(names), path, number))
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        key = key.strip()
        if not colon or key not in REQUIRED_FIELDS + OPTIONAL_FIELDS:
            raise RawFileError(f"{path}:{number}: unknown header line {line!r}")
        if key in fields:
            raise RawFileError(f"{path}:{number}: repeated field {key!r}")
        fields[key] = value.strip()

        if key == "Variables":
            in_variables = True
            if value.strip():
                names.append(_parse_variable(value, 0, path, number))

    missing = [key for key in REQUIRED_FIELDS if key not in fields]
    if missing:
        raise RawFileError(f"{path}: missing header fields {', '.join(missing)}")

    flags = set(fields["Flags"].lower().split())
    if "real" not in flags or not flags <= ACCEPTED_FLAGS:
        raise RawFileError(f"{path}: unsupported flags {fields['Flags']!r}")

    count = _parse_count(fields, "No. Variables", path)
    points = _parse_count(fields, "No. Points", path)
    if count < 1 or len(names) != count:
        raise RawFileError(f"{path}: header gives {count} variables, "
                           f"lists {len(names)}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated variable names")
    if names[0] != "time":
        raise RawFileError(f"{path}: first variable is {names[0]!r}, not time")
    if points < 1:
        raise RawFileError(f"{path}: no points")
    return names, points


def _parse_variable(line, expected, path, number):
    words = line.split()
    if len(words) < 3 or words[0] != str(expected):
        raise RawFileError(f"{path}:{number}: bad variable line {line.strip()!r}")
    return words[1].lower()


def _parse_count(fields, key, path):
    try:
        return int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: {key} is {fields[key]!r}") from None


# ----------------------------------------------------------------------------
# Data sections
# ----------------------------------------------------------------------------

def _check_size(have, row, points, unit, count, path):
    if have < row * points:
        raise RawFileError(f"{path}: truncated, {have} {unit} "
                           f"for {points} points of {count} variables")
    if have % row:
        raise RawFileError(f"{path}: data is not a whole number of rows")
    if have > row * points:
        raise RawFileError(f"{path}: data continues past {points} points")


def _binary_rows(data, count, points, path):
    row = 8 * count
    _check_size(len(data), row, points, "data bytes", count, path)
    return np.frombuffer(data, dtype="<f8").reshape(points, count)


def _ascii_rows(data, count, points, path):
    words = data.decode("latin-1").split()
    width = count + 1
    _check_size(len(words), width, points, "words", count, path)

    table = np.array(words, dtype=object).reshape(points, width)
    indices = table[:, 0]
    if not np.array_equal(indices, np.array([str(i) for i in range(points)],
                                            dtype=object)):
        raise RawFileError(f"{path}: point indices out of sequence")
    try:
        return table[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable value ({error})") from None


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read(path):
    """Read a real transient raw file into a dict of lowercased vectors."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    if not blob.strip():
        raise RawFileError(f"{path}: empty file")

    kind, header, data = _split_header(blob, path)
    names, points = _parse_header(header, path)
    if kind == "binary":
        rows = _binary_rows(data, len(names), points, path)
    else:
        rows = _ascii_rows(data, len(names), points, path)

    bad = ~np.isfinite(rows)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise RawFileError(f"{path}: non-finite {names[column]} at point {point}")

    # Equal neighbours are breakpoints, so only a step back is refused.
    time = rows[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        point = backwards[0] + 1
        raise RawFileError(f"{path}: time steps back at point {point} "
                           f"({time[point]:.6g} s)")

    return {name: rows[:, column].copy() for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def write(path, vectors, binary=True, title="uluboost"):
    """Write a dict of equal-length vectors (time first) as a raw file."""
    names = list(vectors)
    if not names or names[0] != "time":
        raise ValueError("the first vector must be time")
    table = np.column_stack([np.asarray(vectors[name], dtype=float)
                             for name in names])

    lines = [f"Title: {title}",
             "Date: unknown",
             "Plotname: Transient Analysis",
             "Flags: real",
             f"No. Variables: {len(names)}",
             f"No. Points: {len(table)}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")

    with open(path, "wb") as handle:
        if binary:
            lines.append("Binary:")
            handle.write(("\n".join(lines) + "\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            lines.append("Values:")
            for index, row in enumerate(table):
                lines.append(f" {index}\t{row[0]:.15e}")
                lines.extend(f"\t{value:.15e}" for value in row[1:])
                lines.append("")
            handle.write(("\n".join(lines) + "\n").encode())
