#!/usr/bin/env python3
"""Miller core division range bench"""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from miller import MeasureError, Prober, code_edges, cpu_seconds, progress, report, tank  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CML_NETLIST = ROOT / "build" / "netlist" / "cml_div2.spice"
CONVERTER_NETLIST = ROOT / "build" / "netlist" / "cml2cmos.spice"
BIAS_NETLIST = ROOT / "build" / "netlist" / "bias.spice"
CODES = 8
RESOLUTION = 0.01

# The lowest code's edges lie 10 to 20 % below and 8 to 15 % above twice its tank's peak at the
# three corners, so its search starts just inside those. Each later code starts from the edges just
# found, scaled by the ratio of the two tanks and pulled 1.5 % inside.
FIRST_GUESS = (0.90, 1.08)
INSIDE = 0.015

# Every corner is driven with the least differential LO peak that the loaded oscillator gives over
# its bands at ss_hot (612 mV), because a code must divide at the weakest drive it can get.
LO_SWING_V = 0.612


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, lower case, in order."""
    return [name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)]


def load_netlist(core_text, path, name="cml_div2"):
    """The core's netlist with a load cell's schematic after it, unless the netlist already holds
    that cell."""
    names = subcircuits(core_text)
    if "miller_core" not in names:
        raise MeasureError("the netlist defines no miller_core subcircuit")
    if name in names:
        return core_text
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run make netlist to build the netlist of {name}")
    if name not in subcircuits(path.read_text()):
        raise MeasureError(f"{path} defines no {name} subcircuit")
    return f"{core_text}\n.include {path}\n"


def edge_guesses(peak_hz, previous=None):
    """Input frequencies a little inside both edges: from the loaded tank's peak at the output, or
    from the previous code's peak and edges (peak_hz, low_hz, high_hz) scaled to this peak."""
    if not (math.isfinite(peak_hz) and peak_hz > 0):
        raise MeasureError(f"tank peak {peak_hz} Hz is not a frequency")
    if previous is None:
        return 2 * peak_hz * FIRST_GUESS[0], 2 * peak_hz * FIRST_GUESS[1]
    last_peak, last_low, last_high = previous
    if not (0 < last_peak and 0 < last_low < last_high):
        raise MeasureError(f"previous code's peak and edges {previous} are not frequencies")
    scale = peak_hz / last_peak
    return last_low * scale * (1 + INSIDE), last_high * scale * (1 - INSIDE)


def range_pct(low_hz, high_hz):
    """Division range in % of its mean frequency."""
    if not (math.isfinite(low_hz) and math.isfinite(high_hz) and 0 < low_hz < high_hz):
        raise MeasureError(f"no division range from {low_hz} to {high_hz} Hz")
    return 200 * (high_hz - low_hz) / (high_hz + low_hz)


def narrowest(ranges):
    """Code and range of the narrowest division range, from a mapping of code to range in %."""
    if not ranges:
        raise MeasureError("no division ranges")
    for code, value in ranges.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"trim code {code} has no finite range")
    code = min(ranges, key=lambda key: (ranges[key], key))
    return code, float(ranges[code])


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = ngspice.header()
    core = ngspice.netlist()
    netlist = load_netlist(load_netlist(load_netlist(core, CML_NETLIST), CONVERTER_NETLIST, "cml2cmos"),
                           BIAS_NETLIST, "bias")
    progress(f"milcore bench: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')},"
             f" netlist defines {', '.join(subcircuits(core))}, LO {1e3 * LO_SWING_V:.0f} mV")

    # Search each code's edges from its loaded tank
    prober = Prober(header, netlist, workdir)
    ranges = {}
    previous = None
    for code in range(CODES):
        peak, rp, q, _ = tank(header, netlist, workdir, code, gm=False)
        guess_low, guess_high = edge_guesses(peak, previous)
        progress(f"code {code}: tank at {peak / 1e9:.4f} GHz, Rp {rp:.0f} ohm, loaded Q {q:.2f}")
        low, high = code_edges(header, netlist, workdir, code, guess_low, guess_high, RESOLUTION,
                               LO_SWING_V, prober=prober)
        ranges[code] = range_pct(low, high)
        previous = (peak, low, high)
        progress(f"code {code}: divides from {low / 1e9:.4f} to {high / 1e9:.4f} GHz,"
                 f" range {ranges[code]:.2f} %, {prober.runs} probes, {cpu_seconds():.0f} s")

    # Report the narrowest range
    worst, least = narrowest(ranges)
    report("range_min_pct", least)
    report("worst_code", worst)
    report("probes", prober.runs)
    report("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"milcore bench failed: {error}", file=sys.stderr)
        sys.exit(1)
