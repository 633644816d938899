"""Reader for ngspice wrdata files."""

import pathlib
import re

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = {"nan", "+nan", "-nan", "inf", "+inf", "-inf", "infinity", "+infinity", "-infinity"}


def _fail(path, reason):
    raise ValueError(f"{path}: {reason}")


def _parse(path, line_number, token):
    if NUMBER.fullmatch(token):
        return float(token)
    if token.lower() in NOT_FINITE:
        _fail(path, f"line {line_number} holds {token}, not a finite number")
    _fail(path, f"line {line_number} holds {token!r}, which is not a number")


def _layout(path, names):
    """First column and complex flag per vector name, scale first."""
    # A complex vector is written as two columns (real, imaginary) under the
    # same name twice, so a real vector listed twice in a row would read as
    # one complex vector. Benches must not repeat a name.
    columns = {names[0]: (0, False)}
    index = 1
    while index < len(names):
        name = names[index]
        if name in columns:
            _fail(path, f"vector {name} is written more than once")
        pair = index + 1 < len(names) and names[index + 1] == name
        columns[name] = (index, pair)
        index += 2 if pair else 1
    return columns


def read_wrdata(path, required):
    """Vectors of a file written by wrdata with wr_vecnames and wr_singlescale set."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        _fail(path, f"cannot be read ({getattr(error, 'strerror', None) or error})")
    lines = [line.split() for line in text.splitlines()]
    numbered = [(number, tokens) for number, tokens in enumerate(lines, start=1) if tokens]
    if not numbered:
        _fail(path, "file is empty")

    names = numbered[0][1]
    if all(NUMBER.fullmatch(token) or token.lower() in NOT_FINITE for token in names):
        _fail(path, "no header line of vector names (set wr_vecnames before wrdata)")

    rows = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(names):
            # A vector name with spaces (an unnamed expression) also lands here.
            _fail(path, f"line {number} has {len(tokens)} columns, the header names {len(names)}")
        rows.append([_parse(path, number, token) for token in tokens])
    if len(rows) < 2:
        _fail(path, f"{len(rows)} data rows, at least 2 are needed")

    columns = _layout(path, names)
    missing = [name for name in required if name not in columns]
    if missing:
        _fail(path, f"required vectors missing: {', '.join(missing)} (present: {', '.join(columns)})")

    table = np.array(rows)
    vectors = {}
    for name, (index, pair) in columns.items():
        if pair:
            vectors[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            vectors[name] = table[:, index].copy()
    return vectors


def read_raw(path, required=()):
    """Vectors of one plot of an ASCII rawfile (ngspice: set filetype=ascii, then write), by name."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        _fail(path, f"cannot be read ({getattr(error, 'strerror', None) or error})")
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        _fail(path, "no variable or point count in the header (not an ASCII rawfile)")
    if count < 1 or points < 1:
        _fail(path, f"{count} variables and {points} points")
    complex_data = "complex" in header.get("Flags", "")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            _fail(path, f"variable line {line!r} is not 'index name type'")
        names.append(fields[1])
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        _fail(path, "the variables are not followed by Values:")

    tokens = []
    for number, line in enumerate(lines[values_at + 1:], start=values_at + 2):
        fields = line.split()
        if not fields:
            continue
        # a point's first line carries its index before the value
        if len(fields) == 2 and len(tokens) % count == 0:
            fields = fields[1:]
        if len(fields) != 1:
            _fail(path, f"line {number} holds {len(fields)} fields")
        tokens.append((number, fields[0]))
    if len(tokens) != count * points:
        _fail(path, f"{len(tokens)} values for {count} variables of {points} points")
    data = []
    for number, token in tokens:
        if complex_data:
            real, comma, imaginary = token.partition(",")
            if not comma:
                _fail(path, f"line {number} holds {token!r}, not a complex pair")
            data.append(complex(_parse(path, number, real), _parse(path, number, imaginary)))
        else:
            data.append(_parse(path, number, token))
    table = np.array(data).reshape(points, count)
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    missing = [name for name in required if name not in vectors]
    if missing:
        _fail(path, f"required vectors missing: {', '.join(missing)}")
    return vectors
