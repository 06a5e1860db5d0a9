"""ngspice runs"""
import math
import os
import re
import select
import subprocess
import time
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

# ngspice prints the analysis's reference value (the simulated time in a transient) to stdout
# every 0.25 s of CPU time, ended by a carriage return, unless norefvalue is set
REFERENCE = re.compile(rb" Reference value :\s*(\S+)\r")
TRANSIENT = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TIME_SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TIME_UNITS = ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns"), (1e-12, "ps"), (1e-15, "fs"))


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


def transient_stop(deck):
    """Stop time of the deck's transient in seconds, or None where it has none."""
    match = TRANSIENT.search(deck)
    if not match:
        return None
    number = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([munpf]?)s?", match.group(1).lower())
    if not number:
        return None
    stop = float(number.group(1)) * TIME_SCALES[number.group(2)]
    return stop if stop > 0 else None


def simulated_text(simulated, stop):
    """The simulated time against the stop time, both in the stop time's unit."""
    scale, unit = next(((scale, unit) for scale, unit in TIME_UNITS if stop >= scale), TIME_UNITS[-1])
    digits = max(0, 2 - math.floor(math.log10(stop / scale)))
    return f"simulated {simulated / scale:.{digits}f} of {stop / scale:.{digits}f} {unit}"


def watched_run(command, workdir, log, stop, progress, timeout=None):
    """Run ngspice with its output written to log, all but its reference values, which give a
    progress line each time the transient passes another tenth of stop. Returns the exit code."""
    deadline = None if timeout is None else time.monotonic() + timeout
    tenths, pending = 0, b""
    with subprocess.Popen(command, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        stream = process.stdout.fileno()
        while True:
            if deadline is not None:
                ready, _, _ = select.select([stream], [], [], max(0.0, deadline - time.monotonic()))
                if not ready:
                    process.kill()
                    raise subprocess.TimeoutExpired(command, timeout)
            chunk = os.read(stream, 65536)
            if not chunk:
                break

            # Pass on whole lines only, so that no reference value is split between two reads
            pending += chunk
            end = max(pending.rfind(b"\n"), pending.rfind(b"\r")) + 1
            text, pending = pending[:end], pending[end:]
            values = REFERENCE.findall(text)
            log.write(REFERENCE.sub(b"", text))
            if values:
                simulated = float(values[-1])
                reached = min(9, math.floor(10 * simulated / stop))
                if reached > tenths:
                    tenths = reached
                    progress(simulated_text(simulated, stop))
        log.write(pending)
        return process.wait()


def run(deck, workdir, name, timeout=None, progress=None):
    """Write deck to workdir/name.sp, run ngspice in batch mode and return its log. With progress,
    a function that takes a line of text, a transient reports its simulated time as it runs."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    stop = transient_stop(deck) if progress else None
    if progress and stop is None:
        progress(f"{name}: no transient stop time in the deck, so no simulated time is shown")

    # Let ngspice print its reference values for a watched run only. They are kept out of the
    # log, which then reads as it would without them.
    (workdir / ".spiceinit").write_text(SPICEINIT if stop is None else SPICEINIT.replace("set norefvalue\n", ""))
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    command = ["ngspice", "-b", deck_path.name]
    with open(log_path, "wb") as log:
        if stop is None:
            returncode = subprocess.run(command, cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                                        timeout=timeout).returncode
        else:
            returncode = watched_run(command, workdir, log, stop, progress, timeout)
    text = log_path.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode} on {deck_path}")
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
