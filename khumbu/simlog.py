import re

from khumbu.errors import FigureError

RESULT = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def sim_results(text, bench):
    """Runs and row lines of one `signoff sim` output.

    Returns (runs, rows): runs maps each corner of bench to its figures as
    strings, or to the failure text where the run printed no figures; rows
    are signoff's own lines on the locked rows, kept as printed.
    """
    runs, rows = {}, []
    for line in text.splitlines():
        if line.startswith("row "):
            rows.append(line)
            continue
        match = RESULT.match(line)
        if not match or match.group(1) != bench:
            continue
        corner, rest = match.group(2), match.group(3)
        if corner in runs:
            raise FigureError(f"{bench} at {corner} is reported twice")
        pairs = [FIGURE.match(item.strip()) for item in rest.split(", ")]
        runs[corner] = {pair.group(1): pair.group(2) for pair in pairs} if all(pairs) else rest
    return runs, rows
