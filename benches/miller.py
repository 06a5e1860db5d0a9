#!/usr/bin/env python3
"""Miller divider margin bench"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
from benchutil import MeasureError, Progress, cpu_seconds, vdd_of  # noqa: E402
from biascell import bias_cell  # noqa: E402
from loopdeck import TRIM_MAP  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WIRES = ROOT / "spice" / "wire_loads.spice"
BANDS = 16
WINDOW_MARGIN_V = 0.40
OUTBUF_LOAD = "100f"

# oscillator plateaus
VCO_STEP_S = 4e-12
FIRST_SETTLE_S = 20e-9
PLATEAU_SETTLE_S = 3e-9
PLATEAU_MEASURE_S = 3e-9
CODE_EDGE_S = 300e-12
MIN_CYCLES = 8

# division probes
TANK_POINTS = 801
TANK_START_HZ = 1.5e9
TANK_STOP_HZ = 3.5e9
LO_COMMON_V = 0.9

# The oscillator drives the LO port through its tank's parallel loss, 230 ohm a side for the Q 10
# coil at 4.8 GHz. The source amplitude is trimmed until the pins see the oscillator's own swing.
SOURCE_OHM = 230
PROBE_STEPS = 30
PROBE_S = 36e-9
PROBE_WINDOW_S = 15e-9
MIN_AMPLITUDE_V = 0.05
MAX_PHASE_SPREAD = 0.03
LO_TOLERANCE = 0.03

# margin search
# Every edge is probed first at the cap, so an edge with margin to spare costs one probe. One that
# fails there is searched downwards in SEARCH_STEP_PCT steps and then bisected.
SEARCH_START_PCT = 9.0
SEARCH_STEP_PCT = 6.0
RESOLUTION_PCT = 0.25
SEARCH_FLOOR_PCT = -15.0
SEARCH_CAP_PCT = 9.0
MAX_PROBES = 160

# silent cases
SILENT_S = 500e-9
SILENT_START_S = 20e-9
SILENT_STEPS = 12
QUIET_STEPS = 4
SILENT_TRIES = 3

progress = Progress()


# ---------------------------------------------------------------- measurements

def plateau_frequencies(time_s, diff, windows):
    """Mean frequency of diff over each (start, stop) window, from its whole cycles."""
    time_s = np.asarray(time_s, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time_s.ndim != 1 or time_s.shape != diff.shape or time_s.size < 2:
        raise MeasureError("time and output must be equal one-dimensional arrays")
    if not np.all(np.isfinite(diff)) or np.any(np.diff(time_s) <= 0):
        raise MeasureError("waveform is not finite or time is not increasing")
    edges = measure.crossings(time_s, diff, 0.0, "rise")
    frequencies = []
    for start, stop in windows:
        if start < time_s[0] or stop > time_s[-1] + 1e-12 or stop <= start:
            raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < MIN_CYCLES + 1:
            raise MeasureError(f"only {max(inside.size - 1, 0)} cycles from {start:g} to {stop:g} s")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def division_check(time_s, miller, cml, f_in, window):
    """Whether the Miller output runs at f_in/2 and the CML output at f_in/4, both phase-locked
    to the input, over the last window of the run."""
    time_s = np.asarray(time_s, dtype=float)
    miller = np.asarray(miller, dtype=float)
    cml = np.asarray(cml, dtype=float)
    if time_s.ndim != 1 or time_s.shape != miller.shape or time_s.shape != cml.shape or time_s.size < 2:
        raise MeasureError("time and outputs must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(miller)) and np.all(np.isfinite(cml))) or np.any(np.diff(time_s) <= 0):
        raise MeasureError("waveform is not finite or time is not increasing")
    if not f_in > 0 or not 0 < window <= time_s[-1] - time_s[0]:
        raise MeasureError("frequency or window out of range")
    start = time_s[-1] - window
    inside = time_s >= start
    amplitude = 0.5 * float(miller[inside].max() - miller[inside].min())
    result = {"amplitude": amplitude, "ok": False}
    for name, wave, ratio in (("miller", miller, 2), ("cml", cml, 4)):
        edges = measure.crossings(time_s, wave, 0.0, "rise")
        edges = edges[edges >= start]
        expected = window * f_in / ratio
        if edges.size < max(0.8 * expected, 3):
            return result
        phase = 2 * np.pi * f_in * edges / ratio
        centre = np.angle(np.mean(np.exp(1j * phase)))
        spread = float(np.abs(np.angle(np.exp(1j * (phase - centre)))).max() / (2 * np.pi))
        period = (edges[-1] - edges[0]) / (edges.size - 1)
        result[f"{name}_spread"] = spread
        if spread > MAX_PHASE_SPREAD or abs(period * f_in - ratio) > 1e-3 * ratio:
            return result
    result["ok"] = amplitude > MIN_AMPLITUDE_V
    return result


def count_edges(time_s, wave, start, stop):
    """Rising zero crossings of wave from start to stop."""
    time_s = np.asarray(time_s, dtype=float)
    if time_s.size < 2 or start < time_s[0] or stop > time_s[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"count window {start:g} to {stop:g} s lies outside the waveform")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("waveform is not finite")
    edges = measure.crossings(time_s, wave, 0.0, "rise")
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def code_spans(band_edges, trim_map):
    """Lowest and highest band edge that each trim code serves."""
    spans = {}
    for band, code in enumerate(trim_map):
        if band not in band_edges:
            raise MeasureError(f"no edges for band {band}")
        low, high = band_edges[band]
        if not 0 < low < high:
            raise MeasureError(f"band {band} has no span ({low:g} to {high:g} Hz)")
        old = spans.get(code, (math.inf, 0.0))
        spans[code] = (min(old[0], low), max(old[1], high))
    return spans


def band_margins(band_edges, trim_map, code_ranges):
    """Margin in % of each band's low and high edge inside its code's division range."""
    rows = []
    for band, code in enumerate(trim_map):
        if code not in code_ranges:
            raise MeasureError(f"no division range for trim code {code}")
        low, high = code_ranges[code]
        if not 0 < low < high:
            raise MeasureError(f"trim code {code} has no division range")
        band_low, band_high = band_edges[band]
        rows.append((band, code, 100 * (band_low - low) / band_low, 100 * (high - band_high) / band_high))
    return rows


def least_margin(rows):
    """Least of every band's low and high margin."""
    values = [value for row in rows for value in row[2:]]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite margins")
    return float(min(values))


# ---------------------------------------------------------------- oscillator plateaus

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def plateau_plan(vdd):
    """Band and vtune of every plateau, snaking so that vtune moves only every other step."""
    plan = []
    for band in range(BANDS):
        ends = (WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V)
        plan += [(band, v) for v in (ends if band % 2 == 0 else ends[::-1])]
    return plan


def plateau_deck(header, netlist, vdd):
    plan = plateau_plan(vdd)
    signals = {"vtune": [], **{f"band{bit}": [] for bit in range(4)}, **{f"trim{bit}": [] for bit in range(3)}}
    windows, now = [], 0.0
    for index, (band, vtune) in enumerate(plan):
        levels = {"vtune": vtune}
        levels.update({f"band{bit}": vdd * ((band >> bit) & 1) for bit in range(4)})
        levels.update({f"trim{bit}": vdd * ((TRIM_MAP[band] >> bit) & 1) for bit in range(3)})
        for name, level in levels.items():
            if index == 0:
                signals[name].append((0.0, level))
            elif level != signals[name][-1][1]:
                signals[name] += [(now, signals[name][-1][1]), (now + CODE_EDGE_S, level)]
        now += (FIRST_SETTLE_S if index == 0 else PLATEAU_SETTLE_S) + PLATEAU_MEASURE_S
        windows.append((now - PLATEAU_MEASURE_S, now))
    lines = ["* Miller bench: band edges of the loaded oscillator", header, netlist,
             f".include {ROOT / 'spice' / 'ind_vco.spice'}",
             f".include {ROOT / 'spice' / 'ind_mil.spice'}",
             f".include {WIRES}",
             "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for name, points in signals.items():
        lines.append(f"v{name} {name} 0 {pwl(points)}")

    # bias cell, pd low from the start
    lines += bias_cell({"ib_vco": "ib_vco", "ib_mil": "ib_mil", "ib_ob": "ib_ob"}, pchg="pchg")

    # oscillator, kicked because a transient holds no noise
    lines += ["ikick 0 outp pulse(0 200u 0.1n 20p 20p 200p)",
              "xvco vdd vss vtune band3 band2 band1 band0 outp outn ib_vco pchg vco",
              "xcoil outp outn ind_vco",
              "xwtank outp outn wire_tank"]

    # Miller core and output buffer as its loads
    lines += ["xmiller vdd vss outp outn milp miln trim2 trim1 trim0 ib_mil pchg miller_core",
              "xmilcoil milp miln vdd ind_mil",
              "xwmil milp miln wire_mil",
              "xoutbuf vdd vss outp outn obp obn ib_ob outbuf",
              f"cobp obp 0 {OUTBUF_LOAD}", f"cobn obn 0 {OUTBUF_LOAD}",
              ".options method=trap",
              f".tran {VCO_STEP_S:g} {now:.6e} 0 {VCO_STEP_S:g}",
              ".control", "set filetype=binary", "run",
              "write plateaus.raw v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan, windows


def band_edges(header, netlist, workdir, vdd):
    """Each band's frequency at both ends of the control window, and the least swing over them.
    The vco bench proves every band monotonic over the rail, so the window's ends are its edges."""
    text, plan, windows = plateau_deck(header, netlist, vdd)
    ngspice.run(text, workdir, "plateaus")
    raw = ngspice.read_raw(Path(workdir) / "plateaus.raw")
    diff = raw["v(outp)"] - raw["v(outn)"]
    frequencies = plateau_frequencies(raw["time"], diff, windows)
    edges, swings = {}, {}
    for (band, _), frequency, (start, stop) in zip(plan, frequencies, windows):
        inside = (raw["time"] >= start) & (raw["time"] <= stop)
        swing = 0.5 * float(diff[inside].max() - diff[inside].min())
        edges.setdefault(band, []).append(frequency)
        swings[band] = min(swings.get(band, math.inf), swing)
    result = {}
    for band, values in edges.items():
        low, high = sorted(values)
        if not high > low:
            raise MeasureError(f"band {band} does not rise over the control window")
        result[band] = (low, high)
    return result, swings


# ---------------------------------------------------------------- division probes

def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(3))


def probe_deck(header, netlist, code, f_in, lo_peak, stop, steps, raw):
    step = 1 / (steps * f_in)
    bias = "\n".join(bias_cell({"ib_mil": "ibm", "ib_cml": "ibc", "ib_c2c": "ibc2"}, pchg="pchg"))
    if lo_peak > 0:
        lop = f"sin({LO_COMMON_V} {lo_peak:.5g} {f_in:.6e})"
        lon = f"sin({LO_COMMON_V} {-lo_peak:.5g} {f_in:.6e})"
    else:
        lop = lon = f"dc {LO_COMMON_V}"
    return f"""* Miller bench: code {code} at {f_in / 1e9:.4f} GHz
{header}
{netlist}
.include {ROOT / 'spice' / 'ind_mil.spice'}
.include {WIRES}
vdd vdd 0 {{vdd}}
vmil vdd vdd_mil 0
vss vss 0 0
{trim_sources(code)}

* bias cell, pd low from the start
{bias}

* Miller core and its coil
xmiller vdd_mil vss lop lon outp outn trim2 trim1 trim0 ibm pchg miller_core
xcoil outp outn vdd_mil ind_mil
xwmil outp outn wire_mil

* CML divider as its load, and the converter as the divider's
xcml vdd vss outp outn dp dn ibc cml_div2
xwcml dp dn wire_cml
xc2c vdd vss dp dn clk_hs ibc2 cml2cmos
xwclk clk_hs wire_clk

* LO through the oscillator's source impedance
vlop slop 0 {lop}
vlon slon 0 {lon}
rlop slop lop {SOURCE_OHM}
rlon slon lon {SOURCE_OHM}
xwtank lop lon wire_tank

* Start the divider with a short kick, since a balanced deck holds no noise
ikick 0 outp pulse(0 200u 0.2n 50p 50p 0.3n 1)
.options method=trap
.tran {step:.4e} {stop:.4e} 0 {step:.4e}
.control
set filetype=binary
run
write {raw} v(outp) v(outn) v(dp) v(dn) v(lop) v(lon) i(vmil)
.endc
.end
"""


def inline_includes(netlist, depth=3):
    """The netlist with each .include line replaced by the file that it names, to depth levels,
    since signoff includes a schematic netlist by path instead of copying it."""
    lines = []
    for line in netlist.splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group(1))
        if not path.is_file():
            raise MeasureError(f"the netlist includes {path}, which is missing")
        text = path.read_text()
        lines.append(inline_includes(text, depth - 1) if depth > 1 else text)
    return "\n".join(lines)


def rf_devices(netlist):
    """Names of the transistors in the core whose gate is rfp: MR1 in the schematic, its finger
    pieces in an extraction, which numbers devices afresh."""
    names, inside = [], False
    for line in inline_includes(netlist).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "miller_core"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX" and len(words) > 5 and words[2] == "rfp" \
                and words[5].startswith("sky130_fd_pr__nfet"):
            names.append(words[0].lower())
    if not names:
        raise MeasureError("no transistor of the Miller core has its gate on rfp")
    return names


def tank_deck(header, netlist, code, table, gm=True):
    gm_line = "\n".join(f"print @m.xmiller.{name}.msky130_fd_pr__nfet_01v8[gm]"
                        for name in rf_devices(netlist)) if gm else ""
    bias = "\n".join(bias_cell({"ib_mil": "ibm", "ib_cml": "ibc"}, pchg="pchg"))
    return f"""* Miller bench: loaded tank of code {code}
{header}
{netlist}
.include {ROOT / 'spice' / 'ind_mil.spice'}
.include {WIRES}
vdd vdd 0 {{vdd}}
vss vss 0 0
{trim_sources(code)}
{bias}
xmiller vdd vss lop lon outp outn trim2 trim1 trim0 ibm pchg miller_core
xcoil outp outn vdd ind_mil
xwmil outp outn wire_mil
xcml vdd vss outp outn dp dn ibc cml_div2
xwcml dp dn wire_cml
vlop lop 0 {LO_COMMON_V}
vlon lon 0 {LO_COMMON_V}
iacp 0 outp dc 0 ac 0.5
iacn 0 outn dc 0 ac -0.5
.control
op
{gm_line}
ac lin {TANK_POINTS} {TANK_START_HZ:g} {TANK_STOP_HZ:g}
let impedance = abs(v(outp) - v(outn))
wrdata {table} impedance
.endc
.end
"""


def tank_figures(frequency, impedance):
    """Peak frequency, peak impedance and loaded Q (peak over the -3 dB width) of a tank's response."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 5:
        raise MeasureError("frequency and impedance must be equal arrays of five points or more")
    if not np.all(np.isfinite(impedance)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("response is not finite or frequency is not increasing")
    peak = int(np.argmax(impedance))
    half = impedance >= impedance[peak] / math.sqrt(2)
    if peak in (0, impedance.size - 1) or half[0] or half[-1]:
        raise MeasureError("the tank's -3 dB band is not inside the sweep")
    lower = frequency[np.nonzero(~half[:peak])[0][-1] + 1]
    upper = frequency[peak + np.nonzero(~half[peak:])[0][0] - 1]
    return float(frequency[peak]), float(impedance[peak]), float(frequency[peak] / (upper - lower))


def tank(header, netlist, workdir, code, gm=True):
    """Loaded tank of a code at the balanced bias point, with the gm of one side of the RF pair,
    summed over its pieces (None when gm is false)."""
    name = f"tank_{code}"
    log = ngspice.run(tank_deck(header, netlist, code, f"{name}.txt", gm), workdir, name)
    frequency, impedance = np.loadtxt(Path(workdir) / f"{name}.txt", usecols=(0, 1), unpack=True)
    peak, rp, q = tank_figures(frequency, impedance)
    if not gm:
        return peak, rp, q, None
    values = re.findall(r"\[gm\]\s*=\s*([0-9.eE+-]+)", log)
    if len(values) != len(rf_devices(netlist)):
        raise MeasureError(f"{len(values)} gm values in the operating point of code {code}, "
                           f"for {len(rf_devices(netlist))} RF devices")
    return peak, rp, q, sum(float(value) for value in values)


class Prober:
    """Runs division probes of one corner, holding each code's LO drive at the pins."""

    def __init__(self, header, netlist, workdir):
        self.header, self.netlist = header, netlist
        self.workdir = Path(workdir)
        self.runs = 0
        self.gain = 0.9
        self.targets = {}
        self.sources = {}

    def set_swing(self, code, swing):
        """Drive code with swing (differential peak at the LO pins)."""
        self.targets[code] = swing
        self.sources.pop(code, None)

    def run(self, code, f_in, stop, steps, quiet=False):
        if code not in self.targets:
            raise MeasureError(f"no LO swing set for trim code {code}")
        target = 0.5 * self.targets[code]
        name = f"c{code}_{f_in / 1e6:.1f}" + ("_quiet" if quiet else "")
        for _ in range(3):
            source = 0.0 if quiet else self.sources.get(code, target / self.gain)
            ngspice.run(probe_deck(self.header, self.netlist, code, f_in, source, stop, steps, f"{name}.raw"),
                        self.workdir, name)
            self.runs += 1
            data = ngspice.read_raw(self.workdir / f"{name}.raw")
            if quiet:
                return data
            late = data["time"] >= stop - PROBE_WINDOW_S
            lo = data["v(lop)"][late] - data["v(lon)"][late]
            pins = 0.25 * float(lo.max() - lo.min())
            if not pins > 0:
                raise MeasureError(f"no LO at the pins of code {code}")
            self.gain = pins / source
            if abs(pins - target) <= LO_TOLERANCE * target:
                self.sources[code] = source
                return data
            self.sources[code] = target / self.gain
        raise MeasureError(f"LO drive of code {code} does not settle at {target:.3f} V peak")

    def divides(self, code, f_in):
        data = self.run(code, f_in, PROBE_S, PROBE_STEPS)
        result = division_check(data["time"], data["v(outp)"] - data["v(outn)"],
                                data["v(dp)"] - data["v(dn)"], f_in, PROBE_WINDOW_S)
        late = data["time"] >= PROBE_S - PROBE_WINDOW_S
        result["supply"] = float(np.mean(data["i(vmil)"][late]))
        progress(f"  code {code} at {f_in / 1e9:.4f} GHz: {'divides' if result['ok'] else 'fails'}"
                 f" ({result['amplitude']:.3f} V)")
        return result


def code_edges(header_text, netlist_text, workdir, code, guess_low_hz, guess_high_hz, resolution,
               lo_swing_v=0.9, prober=None):
    """Lowest and highest input frequency at which trim code divides, by bisection on a log scale
    to within resolution (a fraction), with the CML divider as load and the LO (lo_swing_v,
    differential peak at the pins) through the oscillator's source impedance. The search starts
    from the two guesses and steps outward or inward by 3 % until it brackets each edge. A prober
    passed in is used instead of a new one, so that its runs are counted over several codes."""
    if not 0 < guess_low_hz < guess_high_hz or not 0 < resolution < 0.1:
        raise MeasureError("guesses or resolution out of range")
    if prober is None:
        prober = Prober(header_text, netlist_text, workdir)
    prober.set_swing(code, lo_swing_v)
    edges = []
    for guess, outward in ((guess_low_hz, 1 / 1.03), (guess_high_hz, 1.03)):
        inside = outside = None
        frequency = guess
        for _ in range(40):
            if prober.divides(code, frequency)["ok"]:
                inside = frequency
                if outside is not None:
                    break
                frequency *= outward
            else:
                outside = frequency
                if inside is not None:
                    break
                frequency /= outward
                if not guess_low_hz / 1.5 < frequency < guess_high_hz * 1.5:
                    raise MeasureError(f"trim code {code} divides nowhere near {guess / 1e9:.3f} GHz")
        if inside is None or outside is None:
            raise MeasureError(f"no edge of trim code {code} bracketed near {guess / 1e9:.3f} GHz")
        while abs(math.log(outside / inside)) > resolution:
            middle = math.sqrt(inside * outside)
            if prober.divides(code, middle)["ok"]:
                inside = middle
            else:
                outside = middle
        edges.append(inside)
    return edges[0], edges[1]


# ---------------------------------------------------------------- margin search

class Edge:
    """One side of one code's division range, bracketed in margin % beyond the band edge."""

    def __init__(self, code, side, target):
        self.code, self.side, self.target = code, side, target
        self.inside = None
        self.outside = None

    def frequency(self, margin):
        return self.target * (1 - margin / 100) if self.side == "low" else self.target * (1 + margin / 100)

    def lower(self):
        return -math.inf if self.inside is None else self.inside

    def upper(self):
        if self.outside is None:
            return self.inside if self.inside is not None and self.inside >= SEARCH_CAP_PCT else math.inf
        return self.outside

    def next_margin(self):
        if self.inside is None:
            return self.outside - SEARCH_STEP_PCT
        if self.outside is None:
            return self.inside + SEARCH_STEP_PCT
        return 0.5 * (self.inside + self.outside)

    def record(self, margin, ok):
        if ok:
            self.inside = margin if self.inside is None else max(self.inside, margin)
        else:
            self.outside = margin if self.outside is None else min(self.outside, margin)


def search_margins(prober, spans):
    """Bracket every code edge just well enough to give the least margin within RESOLUTION_PCT.
    Margins beyond SEARCH_CAP_PCT are not resolved, so the least margin then reads as the cap."""
    edges = [Edge(code, side, span[index]) for code, span in sorted(spans.items())
             for index, side in enumerate(("low", "high"))]

    def probe(edge, margin):
        edge.record(margin, prober.divides(edge.code, edge.frequency(margin))["ok"])

    for edge in edges:
        probe(edge, SEARCH_START_PCT)
    for _ in range(MAX_PROBES):
        low = min(edge.lower() for edge in edges)
        high = min(edge.upper() for edge in edges)
        if high - low <= RESOLUTION_PCT:
            return edges, low
        weakest = min(edges, key=Edge.lower)
        margin = weakest.next_margin()
        if margin < SEARCH_FLOOR_PCT:
            raise MeasureError(f"trim code {weakest.code} does not divide within {-SEARCH_FLOOR_PCT} %"
                               f" inside its {weakest.side} band edge")
        probe(weakest, margin)
    raise MeasureError(f"margin search did not converge in {MAX_PROBES} probes")


# ---------------------------------------------------------------- silent cases

def silent_cases(band_edges_hz, edges):
    """For each code and side, the bands beyond the code's known division range, nearest first,
    each at its edge nearest to the range, and how many of them lie beyond a frequency that
    already failed to divide."""
    cases = []
    for edge in edges:
        bound = edge.frequency(edge.lower())
        failed = math.inf if edge.outside is None else edge.frequency(edge.outside)
        if edge.side == "low":
            beyond = sorted(((high, band) for band, (_, high) in band_edges_hz.items() if high < bound), reverse=True)
            known = [frequency <= failed for frequency, _ in beyond] if edge.outside is not None else [False] * len(beyond)
        else:
            beyond = sorted((low, band) for band, (low, _) in band_edges_hz.items() if low > bound)
            known = [frequency >= failed for frequency, _ in beyond]
        if beyond:
            cases.append((edge.code, edge.side, [(band, frequency) for frequency, band in beyond], known))
    return cases


def nearest_failing(candidates, known, fails):
    """Index of the nearest candidate that fails to divide, by bisection over candidates sorted
    nearest first, or None when even the farthest divides. fails(index) runs a probe."""
    if not candidates or len(known) != len(candidates):
        raise MeasureError("no candidates, or known flags that do not match them")
    low, high = 0, len(candidates) - 1
    first_known = next((index for index, flag in enumerate(known) if flag), None)
    if first_known is not None:
        high = first_known
    elif not fails(high):
        return None
    while low < high:
        middle = (low + high) // 2
        if fails(middle):
            high = middle
        else:
            low = middle + 1
    return high


def silent_run(prober, code, f_in, quiet=False):
    """CML edges over SILENT_S, and whether the Miller divider divides at the end of the run."""
    stop = SILENT_START_S + SILENT_S
    data = prober.run(code, f_in, stop, QUIET_STEPS if quiet else SILENT_STEPS, quiet=quiet)
    cml = data["v(dp)"] - data["v(dn)"]
    count = count_edges(data["time"], cml, SILENT_START_S, stop)
    divides = division_check(data["time"], data["v(outp)"] - data["v(outn)"], cml, f_in, PROBE_WINDOW_S)["ok"]
    return count, divides


# ---------------------------------------------------------------- main

def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = ngspice.header()
    netlist = ngspice.netlist()
    vdd = vdd_of(header)
    progress(f"miller bench: vdd {vdd} V, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}")

    # Find every band's edges over the control window
    bands, swings = band_edges(header, netlist, workdir, vdd)
    for band in range(BANDS):
        low, high = bands[band]
        progress(f"band {band:2d}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz, swing {swings[band]:.3f} V,"
                 f" code {TRIM_MAP[band]}, {cpu_seconds():.0f} s")

    # Drive each code with the least swing of its bands
    spans = code_spans(bands, TRIM_MAP)
    prober = Prober(header, netlist, workdir)
    for code in spans:
        prober.set_swing(code, min(swings[band] for band, mapped in enumerate(TRIM_MAP) if mapped == code))

    # Measure each code's loaded tank
    for code in sorted(spans):
        peak, rp, q, gm = tank(header, netlist, workdir, code)
        progress(f"code {code}: tank at {peak / 1e9:.4f} GHz, Rp {rp:.0f} ohm, loaded Q {q:.2f},"
                 f" (2/pi) gm Rp {2 / math.pi * gm * rp:.2f}")
        if code == 0:
            report("gm_rp_code0", 2 / math.pi * gm * rp)
            report("loaded_q_code0", q)

    # Bracket each code's division edges
    progress(f"division edges, starting {SEARCH_START_PCT:g} % beyond each code's bands")
    edges, margin = search_margins(prober, spans)
    for code in sorted(spans):
        low_edge, high_edge = (edge for edge in edges if edge.code == code)
        text = []
        for edge in (low_edge, high_edge):
            inside = "?" if edge.inside is None else f"{edge.frequency(edge.inside) / 1e9:.4f}"
            outside = "beyond" if edge.outside is None else f"{edge.frequency(edge.outside) / 1e9:.4f}"
            text.append(f"{edge.side} divides at {inside}, fails at {outside} GHz ({edge.lower():.2f} % margin or more)")
        progress(f"code {code}: bands {spans[code][0] / 1e9:.4f} to {spans[code][1] / 1e9:.4f} GHz, " + "; ".join(text))
    if margin >= SEARCH_CAP_PCT:
        progress(f"every edge divides {SEARCH_CAP_PCT} % beyond its bands, which the search does not resolve further")
    report("margin_pct", margin)
    worst = min(edges, key=Edge.lower)
    report("worst_code", worst.code)
    report("lo_swing_min_mv", 1e3 * min(swings.values()))

    # Measure the core's supply at the middle code
    middle = sorted(spans)[len(spans) // 2]
    centre = math.sqrt(spans[middle][0] * spans[middle][1])
    result = prober.divides(middle, centre)
    if not result["ok"]:
        raise MeasureError(f"trim code {middle} does not divide at its centre {centre / 1e9:.3f} GHz")
    report("core_power_mw", 1e3 * vdd * result["supply"])

    # Count feedback edges where the divider cannot divide, and with its LO quiet
    progress("silent cases over 500 ns")
    worst_edges, _ = silent_run(prober, middle, centre, quiet=True)
    progress(f"  LO quiet, code {middle}: {worst_edges} CML edges")
    for code, side, candidates, known in silent_cases(bands, edges):
        index = nearest_failing(candidates, known,
                                lambda index: not prober.divides(code, candidates[index][1])["ok"])
        if index is None:
            progress(f"  code {code}, {side} side: every band beyond its range still divides")
            continue

        # A divider just past its edge can take longer to start than a probe lasts, so a run
        # that ends dividing is a working case and the next band out is tried instead.
        for band, frequency in candidates[index:index + SILENT_TRIES]:
            count, divides = silent_run(prober, code, frequency)
            if divides:
                progress(f"  band {band} at code {code} ({frequency / 1e9:.4f} GHz) divides after a slow start")
                continue
            worst_edges = max(worst_edges, count)
            progress(f"  band {band} at code {code}, {side} side ({frequency / 1e9:.4f} GHz): {count} CML edges,"
                     f" {cpu_seconds():.0f} s")
            break
        else:
            progress(f"  code {code}, {side} side: the {SILENT_TRIES} nearest bands beyond its probed range divide")
    report("silent_edges", worst_edges)
    report("probes", prober.runs)
    report("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"miller bench failed: {error}", file=sys.stderr)
        sys.exit(1)
