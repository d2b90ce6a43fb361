"""ngspice wrdata reader"""

import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(
    r"[+-]?((\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|nan|inf|infinity)", re.IGNORECASE
)


def read(path, names):
    """Return {name: array} for the named vectors of a wrdata file.

    The file must have been written with 'set wr_vecnames' and
    'set wr_singlescale'. Names match the header case-insensitively and
    the keys are the names as given. ngspice writes a complex vector as two
    adjacent columns under one name, real part first; such a vector comes
    back as a complex array.
    """
    path = Path(path)
    if isinstance(names, str):
        raise ValueError(f"{path}: names must be a list of vector names, not the string {names!r}")
    names = list(names)
    if not names:
        raise ValueError(f"{path}: no vector names requested")

    lines = _lines(path)
    header = lines[0].split()
    if all(NUMBER.fullmatch(field) for field in header):
        raise ValueError(f"{path}: line 1 is not a header of vector names; write the file with 'set wr_vecnames'")
    columns = _columns(path, header)
    data = _rows(path, lines, len(header))

    # Pick the requested vectors
    vectors = {}
    for name in names:
        where = columns.get(str(name).lower())
        if where is None:
            raise ValueError(f"{path}: no vector {name!r} in the header {' '.join(header)!r}")
        if len(where) == 2:
            values = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            values = data[:, where[0]].copy()

        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise ValueError(f"{path}: vector {name!r} is not finite on line {bad[0] + 2}")
        vectors[name] = values
    return vectors


def _lines(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")
    return lines


def _columns(path, header):
    positions = {}
    for index, name in enumerate(header):
        positions.setdefault(name.lower(), []).append(index)

    # Accept a name twice only as a real and imaginary pair
    for name, where in positions.items():
        if len(where) > 2 or (len(where) == 2 and where[1] != where[0] + 1):
            raise ValueError(
                f"{path}: vector {name!r} appears in columns {[i + 1 for i in where]}; "
                "a repeated scale means the file was written without 'set wr_singlescale'"
            )
    return positions


def _rows(path, lines, width):
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}: blank line {number} inside the data; multi-dimensional sweeps are not supported")
        if len(fields) != width:
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, the header has {width}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise ValueError(f"{path}: line {number}: field {field!r} is not a number")
        rows.append([float(field) for field in fields])

    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows; at least 2 are needed")
    return np.array(rows)
