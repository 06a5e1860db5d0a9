#!/usr/bin/env python3
"""CPU time of a deck run"""
import os
import re
import sys
from pathlib import Path

# ngspice 45 reports only wall-clock time through rusage, so the decks print the kernel's
# user and system ticks of their own ngspice process from /proc in this form.
TICKS = re.compile(r"^ngspice_cpu_ticks\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.MULTILINE)


class MissingReport(ValueError):
    pass


def cpu_seconds(log_text):
    """ngspice CPU seconds from the last tick report in a run log."""
    reports = TICKS.findall(log_text)
    if not reports:
        raise MissingReport("run.log has no ngspice_cpu_ticks line")
    user, system, per_second = (int(field) for field in reports[-1])
    if per_second <= 0:
        raise MissingReport(f"clock rate {per_second} in the tick report is not positive")
    return (user + system) / per_second


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("deck_cpu: SIGNOFF_DIR is not set, run it as a post script of signoff", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        seconds = cpu_seconds(log.read_text(errors="replace"))
    except (OSError, MissingReport) as error:
        print(f"deck_cpu: {log}: {error}", file=sys.stderr)
        return 1
    print(f"deck_cpu: {log.parent.name}, ngspice used {seconds:.2f} s", file=sys.stderr, flush=True)
    print(f"cpu_s = {seconds:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
