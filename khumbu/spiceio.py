import re
from pathlib import Path

import numpy as np

from khumbu.errors import FigureError, SpiceDataError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NUMBER_CHARACTERS = frozenset("0123456789.eE+- \t\r\n")
NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")


def _token_fault(token):
    if NOT_FINITE.fullmatch(token):
        return f"value {token!r} is not finite"
    if not NUMBER.fullmatch(token):
        return f"token {token!r} is not a number"
    return None


def _group_columns(names, path):
    """Return (name, first column, column count) for every vector in the header."""
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        groups.append((name, index, width))
        index += width

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise SpiceDataError(f"{path}: vector {name!r} appears more than once in the header")
        seen.add(name)
    if groups[0][2] != 1:
        raise SpiceDataError(f"{path}: scale {names[0]!r} is written as a complex pair")
    if len(groups) < 2:
        raise SpiceDataError(f"{path}: header names only the scale {names[0]!r}")
    return groups


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the scale first.
    A name written in two consecutive columns is a complex vector.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceDataError(f"{path}: file not found") from None
    except OSError as error:
        raise SpiceDataError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SpiceDataError(f"{path}: file is empty")

    # ngspice ends every row with a line end, so a missing one means the
    # writer stopped inside the row even if the columns look complete
    if not text.endswith("\n"):
        raise SpiceDataError(f"{path}: line {len(lines)} has no line end (truncated row)")

    # HEADER
    names = lines[0].split()
    if not names:
        raise SpiceDataError(f"{path}: first line is blank, no header")
    if any(NUMBER.fullmatch(name) or NOT_FINITE.fullmatch(name) for name in names):
        raise SpiceDataError(f"{path}: no header of vector names on the first line "
                             "(set wr_vecnames before wrdata)")
    groups = _group_columns(names, path)
    columns = len(names)

    # ROWS
    rows = lines[1:]
    if not rows:
        raise SpiceDataError(f"{path}: header but no data rows")
    tokens = []
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if not fields:
            raise SpiceDataError(f"{path}: line {number} is blank inside the data")
        if len(fields) != columns:
            raise SpiceDataError(f"{path}: line {number} has {len(fields)} columns, "
                                 f"the header names {columns} (truncated or garbled row)")
        tokens.extend(fields)

    # Underscores and words such as nan are accepted by float(), so the
    # characters are screened before the fast conversion.
    body = "\n".join(rows)
    values = None
    if NUMBER_CHARACTERS.issuperset(body):
        try:
            values = np.array(tokens, dtype=float)
        except ValueError:
            values = None
    if values is None:
        for position, token in enumerate(tokens):
            fault = _token_fault(token)
            if fault:
                raise SpiceDataError(f"{path}: line {position // columns + 2}: {fault}")
        raise SpiceDataError(f"{path}: data cannot be read as numbers")
    table = values.reshape(len(rows), columns)
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise SpiceDataError(f"{path}: line {row + 2}: value is not finite")

    # VECTORS
    data = {}
    for name, first, width in groups:
        if width == 1:
            data[name] = table[:, first].copy()
        else:
            data[name] = table[:, first] + 1j * table[:, first + 1]

    scale_name = names[0]
    if np.any(np.diff(data[scale_name]) < 0):
        row = int(np.argmax(np.diff(data[scale_name]) < 0))
        raise SpiceDataError(f"{path}: scale {scale_name!r} decreases at line {row + 3}")

    missing = [name for name in required if name not in data]
    if missing:
        raise SpiceDataError(f"{path}: missing vectors {', '.join(missing)}")
    return data


def scale_name(data):
    """Name of the scale of a dict returned by read_wrdata."""
    if not data:
        raise SpiceDataError("no vectors")
    return next(iter(data))


def read_sparams(path, ports):
    """Frequency and S of shape (N, ports, ports) from a wrdata file of S_row_column vectors."""
    vectors = [f"S_{row}_{column}" for row in range(1, ports + 1)
               for column in range(1, ports + 1)]
    data = read_wrdata(path, required=vectors)
    if scale_name(data) != "frequency":
        raise SpiceDataError(f"{path}: scale is {scale_name(data)!r}, an sp analysis is needed")
    real = [vector for vector in vectors if not np.iscomplexobj(data[vector])]
    if real:
        raise SpiceDataError(f"{path}: {', '.join(real)} written as real, complex S is needed")

    frequency = data["frequency"]
    s = np.stack([data[vector] for vector in vectors], axis=-1)
    return frequency, s.reshape(frequency.size, ports, ports)


def read_figures(text, required=()):
    """Parse the lines `name = number` of a log into a dict of floats.

    Lines of any other shape are skipped. A figure line whose value is not
    one finite number, a repeated name or a missing required name is an error.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        if not NUMBER.fullmatch(token):
            raise FigureError(f"line {number}: figure {name!r} has no number ({token!r})")
        value = float(token)
        if not np.isfinite(value):
            raise FigureError(f"line {number}: figure {name!r} is not finite")
        if name in figures:
            raise FigureError(f"line {number}: figure {name!r} is given twice")
        figures[name] = value

    if not figures:
        raise FigureError("no figure lines found")
    missing = [name for name in required if name not in figures]
    if missing:
        raise FigureError(f"missing figures {', '.join(missing)}")
    return figures
