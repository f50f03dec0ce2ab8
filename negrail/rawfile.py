# ----------------------------------------------------------------------
# rawfile.py  ngspice raw file reader
# ----------------------------------------------------------------------
import numpy as np


class RawFileError(Exception):
    pass


HEADER_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")


def _parse_header(lines):
    header = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            break
        key, sep, value = line.partition(":")
        if not sep:
            raise RawFileError(f"unreadable header line {line!r}")
        header[key.strip()] = value.strip()
    else:
        raise RawFileError("no Variables section")

    for key in HEADER_KEYS:
        if key not in header:
            raise RawFileError(f"header has no {key!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError as error:
        raise RawFileError(f"bad count in header: {error}") from None
    if count < 2 or points < 2:
        raise RawFileError(f"{count} variables and {points} points are too few")
    if "complex" in header["Flags"]:
        raise RawFileError("complex data is not a transient record")

    for position in range(count):
        if index >= len(lines):
            raise RawFileError("variable list ends early")
        fields = lines[index].split()
        index += 1
        if len(fields) < 3 or fields[0] != str(position):
            raise RawFileError(f"bad variable line {lines[index - 1]!r}")
        names.append(fields[1].lower())
    return names, points, index


def _canonical(name):
    # ngspice names a branch current either i(v1) or v1#branch
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    return name


def read_raw(path):
    """Return {name: array} of a real ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from None
    if not data:
        raise RawFileError(f"{path} is empty")

    binary_mark = data.find(b"Binary:\n")
    ascii_mark = data.find(b"Values:\n")
    if binary_mark < 0 and ascii_mark < 0:
        raise RawFileError(f"{path} has no Binary or Values section")
    if binary_mark >= 0 and (ascii_mark < 0 or binary_mark < ascii_mark):
        head, body, is_binary = data[:binary_mark], data[binary_mark + 8:], True
    else:
        head, body, is_binary = data[:ascii_mark], data[ascii_mark + 8:], False

    try:
        lines = head.decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawFileError(f"{path} header is not text") from None
    names, points, _ = _parse_header(lines)
    count = len(names)

    if is_binary:
        expected = count * points * 8
        if len(body) < expected:
            raise RawFileError(f"{path} is truncated: {len(body)} of {expected} bytes")
        values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    else:
        values = _parse_ascii(body, count, points, path)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path} holds non-finite values")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path} time axis runs backwards")
    return {_canonical(name): values[:, column].copy() for column, name in enumerate(names)}


def _parse_ascii(body, count, points, path):
    try:
        tokens = body.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path} values are not text") from None
    stride = count + 1
    if len(tokens) < stride * points:
        raise RawFileError(f"{path} is truncated: {len(tokens) // stride} of {points} points")
    values = np.empty((points, count))
    for point in range(points):
        row = tokens[point * stride:(point + 1) * stride]
        if row[0] != str(point):
            raise RawFileError(f"{path} point {point} is out of order")
        try:
            values[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise RawFileError(f"{path} point {point} is not numeric") from None
    return values


def signal(record, name):
    if name not in record:
        raise RawFileError(f"signal {name!r} is missing (have {', '.join(sorted(record))})")
    return record[name]
