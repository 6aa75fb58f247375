import os
import re
import subprocess
from pathlib import Path

from khumbu.errors import ModelError
from khumbu.post import compress as compress_post

COMPRESS_ARGS = ["--data", "compress.dat", "--t0-ns", "20", "--step-ns", "8", "--steps", "39",
                 "--f0", "2.5e9", "--ofdm-seed", "1", "--average-dbm", "5"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=15
set ngbehavior=hsa
"""
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|simulation interrupted",
                     re.IGNORECASE)


def compress_value(name):
    """Value of one option of the compress post arguments."""
    return COMPRESS_ARGS[COMPRESS_ARGS.index(name) + 1]


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the bench runs under signoff")
    folder, header, netlist = (Path(os.environ[name]).resolve() for name in names)
    if not folder.is_dir():
        raise ModelError(f"run folder {folder} does not exist")
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} not found")
    return folder, header, netlist


def ngspice(folder, deck, log):
    with open(folder / log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ModelError(f"ngspice {deck} exited with {status}, see {log}")
    fault = log_fault((folder / log).read_text())
    if fault:
        raise ModelError(f"ngspice {deck}: {fault} (see {log})")


def log_fault(text):
    """First line of an ngspice log that reports an error or a stopped analysis, or None."""
    for pattern in (ERROR_LINE, STOPPED):
        match = pattern.search(text)
        if match:
            start = text.rfind("\n", 0, match.start()) + 1
            return text[start:].splitlines()[0].strip()
    return None


def transistor_steps(folder, header, netlist, root):
    """Drive and complex gain of every compress step, on the transistors."""
    deck = (f"model: compress stimulus on the transistors\n"
            f".include {header}\n.include {netlist}\n"
            f".include {root / 'spice/khumbu.spice'}\n.include {root / 'bench/compress.inc'}\n.end\n")
    (folder / "compress.spice").write_text(deck)
    ngspice(folder, "compress.spice", "compress.log")

    args = compress_post.arguments(COMPRESS_ARGS)
    data = compress_post.read_record(folder / args.data)
    steps = compress_post.step_table(data, args)
    return steps.drive_v, steps.gain
