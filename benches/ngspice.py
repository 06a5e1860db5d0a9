"""ngspice runs"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_PATTERNS = (
    re.compile(r"^\s*Error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"doAnalyses: TRAN:  Timestep too small", re.MULTILINE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    pass


def header():
    """Model header of the corner that signoff set, or a local one for design work."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise SimulationError("SIGNOFF_HEADER is not set: run the bench through signoff sim")
    return Path(path).read_text()


def netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SimulationError("SIGNOFF_NETLIST is not set: run the bench through signoff sim")
    return Path(path).read_text()


def run(deck, workdir, name, timeout=None):
    """Write deck to workdir/name.sp, run ngspice in batch mode and return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=workdir, stdout=log, stderr=subprocess.STDOUT, timeout=timeout,
        )
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}")
    for pattern in ERROR_PATTERNS:
        match = pattern.search(text)
        if match:
            line = text[match.start():text.find("\n", match.start())]
            raise SimulationError(f"{deck_path}: {line.strip()}")
    return text


def read_raw(path):
    """Read a binary ngspice raw file of real data into a dict of arrays."""
    data = Path(path).read_bytes()
    names = []
    npoints = nvars = None
    flags = ""
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SimulationError(f"{path}: raw header ends early")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            nvars = int(value)
        elif key == "no. points":
            npoints = int(value)
        elif key == "variables":
            for _ in range(nvars or 0):
                end = data.find(b"\n", position)
                if end < 0:
                    raise SimulationError(f"{path}: raw variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                names.append(fields[1])
        elif key in ("binary", "values"):
            break
    if nvars is None or npoints is None or len(names) != nvars:
        raise SimulationError(f"{path}: raw header not understood")
    if "complex" in flags:
        raise SimulationError(f"{path}: complex raw data is not read here")
    if key != "binary":
        raise SimulationError(f"{path}: only binary raw files are read here")
    available = (len(data) - position) // 8
    if available < npoints * nvars:
        raise SimulationError(f"{path}: expected {npoints * nvars} values, found {available}")
    values = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=position)
    table = values.reshape(npoints, nvars)
    return {name.lower(): table[:, index].copy() for index, name in enumerate(names)}
