#!/usr/bin/env python3
import argparse
import re
import sys
from collections import Counter, defaultdict

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
GEOMETRY = ("w", "l", "nf", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def cards(text):
    """Logical lines, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MergeError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def device(line):
    """(name, nodes, model, parameters) of a four-terminal MOS line, or None."""
    words = line.split()
    model_at = next((i for i, word in enumerate(words) if MOS.fullmatch(word)), None)
    if model_at is None or words[0][0] not in "Xx":
        return None
    if model_at != 5:
        raise MergeError(f"MOS line without four terminals: {line[:80]}")
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"parameter without a value in: {line[:80]}")
        key, value = word.split("=", 1)
        values[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"MOS line without {key}: {line[:80]}")
    return words[0], words[1:5], words[5], values


def merge(text):
    """The netlist text with parallel fingers merged and shorted dummies dropped.

    Each group of parallel fingers becomes one finger repeated by m (with mult,
    which sets the kit's mismatch area), not one device of nf fingers: the kit's
    body resistances are set per instance and do not scale with nf, so an nf
    device would keep a single finger's substrate network for all of them.
    """
    lines = cards(text)
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError("the extraction must hold exactly one .subckt")
    body = lines[starts[0] + 1:ends[0]]

    groups, kept, dummies = defaultdict(list), [], 0
    for line in body:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, values = found
        if drain == gate == source == bulk:
            dummies += 1
            continue
        if "m" in values or "mult" in values:
            raise MergeError(f"finger already multiplied: {line[:80]}")
        key = (model, gate, bulk, frozenset((drain, source)), round(values["l"], 6),
               round(values["w"], 6), int(round(values.get("nf", 1))),
               tuple(sorted((k, v) for k, v in values.items() if k not in GEOMETRY)))
        groups[key].append((drain, source, values))

    merged = []
    for index, ((model, gate, bulk, _, length, width, fingers_each, others), fingers) in \
            enumerate(groups.items()):
        orders = Counter((drain, source) for drain, source, _ in fingers)
        drain, source = orders.most_common(1)[0][0]
        if drain == bulk and source != bulk:
            drain, source = source, drain
        area, perimeter = defaultdict(float), defaultdict(float)
        for finger_drain, finger_source, values in fingers:
            area[finger_drain] += values.get("ad", 0.0)
            area[finger_source] += values.get("as", 0.0)
            perimeter[finger_drain] += values.get("pd", 0.0)
            perimeter[finger_source] += values.get("ps", 0.0)
        count = len(fingers)
        words = [f"Xm{index}", drain, gate, source, bulk, model, f"w={width:.6g}", f"l={length:.6g}"]
        if fingers_each != 1:
            words.append(f"nf={fingers_each}")
        words += [f"ad={area[drain] / count:.6g}", f"as={area[source] / count:.6g}",
                  f"pd={perimeter[drain] / count:.6g}", f"ps={perimeter[source] / count:.6g}",
                  f"mult={count}", f"m={count}"]
        words += [f"{key}={value:.6g}" for key, value in others]
        merged.append(" ".join(words))

    header = [line for line in lines[:starts[0]] if line.lower().startswith(".")]
    out = header + [lines[starts[0]]] + merged + kept + [lines[ends[0]]]
    return "\n".join(out) + "\n", len(merged), sum(len(f) for f in groups.values()), dummies


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of a flat extraction.")
    parser.add_argument("source", help="flat extraction, one .subckt")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = handle.read()
        merged, devices, fingers, dummies = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge_fingers: no MOS device in {args.source}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {args.source}: "
                     f"{fingers} fingers merged into {devices} devices, {dummies} shorted dummies dropped\n")
        handle.write(merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {dummies} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
