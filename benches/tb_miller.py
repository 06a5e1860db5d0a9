#!/usr/bin/env python3
"""Miller divider bench"""
import argparse
import math
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRIM_OF_BAND = (0, 0, 0, 1, 1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 7)
BAND_BASE_HZ = 4.30e9
BAND_STEP = 1.0147
BAND_HALF_SPAN = 0.0235
MARGIN_PCT = 3.0
LO_COMMON_V = 0.9
LO_PEAK_V = 0.5
SOURCE_OHM = 50
CML_LOAD = "20f"
STEPS_PER_CYCLE = 50
POINT_S = 100e-9
WINDOW_S = 40e-9
SILENT_S = 500e-9
MIN_AMPLITUDE_V = 0.05
MAX_PHASE_SPREAD = 0.03
RESOLUTION = 0.0025
SAVED = "v(outp) v(outn) v(dp) v(dn) i(vsupply)"


class MeasureError(ValueError):
    pass


def band_mid_hz(band):
    return BAND_BASE_HZ * BAND_STEP ** band


def code_span_hz(code):
    """Lowest and highest band edge that a trim code must serve."""
    bands = [b for b, c in enumerate(TRIM_OF_BAND) if c == code]
    return (band_mid_hz(bands[0]) * (1 - BAND_HALF_SPAN), band_mid_hz(bands[-1]) * (1 + BAND_HALF_SPAN))


# ---------------------------------------------------------------- measurements

def division_check(time_s, miller, cml, f_in, window):
    """Whether both dividers run at exactly f_in/2 and f_in/4, phase-locked to the input, in the last window."""
    time_s = np.asarray(time_s, dtype=float)
    miller = np.asarray(miller, dtype=float)
    cml = np.asarray(cml, dtype=float)
    if time_s.ndim != 1 or time_s.shape != miller.shape or time_s.shape != cml.shape or time_s.size < 2:
        raise MeasureError("time and outputs must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(miller)) and np.all(np.isfinite(cml))) or np.any(np.diff(time_s) <= 0):
        raise MeasureError("waveform is not finite or time is not increasing")
    if f_in <= 0 or window <= 0 or window > time_s[-1] - time_s[0]:
        raise MeasureError("frequency or window out of range")
    start = time_s[-1] - window
    inside = time_s >= start
    amplitude = 0.5 * (miller[inside].max() - miller[inside].min())
    result = {"amplitude": amplitude, "ok": False}
    for name, wave, ratio in (("miller", miller, 2), ("cml", cml, 4)):
        edges = measure.crossings(time_s, wave, 0.0, "rise")
        edges = edges[edges >= start]
        expected = window * f_in / ratio
        if edges.size < 0.8 * expected or edges.size < 3:
            return result
        phase = 2 * np.pi * f_in * edges / ratio
        centre = np.angle(np.mean(np.exp(1j * phase)))
        spread = np.abs(np.angle(np.exp(1j * (phase - centre)))).max() / (2 * np.pi)
        period = (edges[-1] - edges[0]) / (edges.size - 1)
        result[f"{name}_spread"] = spread
        if spread > MAX_PHASE_SPREAD or abs(period * f_in - ratio) > 1e-3 * ratio:
            return result
    result["ok"] = bool(amplitude > MIN_AMPLITUDE_V)
    return result


def count_edges(time_s, wave, start):
    edges = measure.crossings(time_s, wave, 0.0, "rise")
    return int(np.count_nonzero(edges >= start))


def band_margins(ranges):
    """Margin in % of each band's edges inside its code's division range, as (band, low, high)."""
    rows = []
    for band, code in enumerate(TRIM_OF_BAND):
        if code not in ranges:
            raise MeasureError(f"no division range for trim code {code}")
        low, high = ranges[code]
        if not (0 < low < high):
            raise MeasureError(f"trim code {code} has no division range")
        band_low = band_mid_hz(band) * (1 - BAND_HALF_SPAN)
        band_high = band_mid_hz(band) * (1 + BAND_HALF_SPAN)
        rows.append((band, 100 * (band_low - low) / band_low, 100 * (high - band_high) / band_high))
    return rows


# ---------------------------------------------------------------- decks

def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(3))


def chain(header, cells):
    return f"""* Miller divider and CML divider
.include {header}
.include {cells}
.include {ROOT / 'spice' / 'ind_mil.spice'}
vsupply vdd 0 {{vdd}}
vss vss 0 0
iibm vdd ibm 20u
iibc vdd ibc 20u
xmiller vdd vss lop lon outp outn trim2 trim1 trim0 ibm miller_core
xcoil outp outn vdd ind_mil
xcml vdd vss outp outn dp dn ibc cml_div2
cloadp dp 0 {CML_LOAD}
cloadn dn 0 {CML_LOAD}
"""


def transient_deck(header, cells, code, f_in, stop, raw, lo_on=True):
    step = 1 / (STEPS_PER_CYCLE * f_in)
    if lo_on:
        lo_p = f"sin({LO_COMMON_V} {LO_PEAK_V} {f_in})"
        lo_n = f"sin({LO_COMMON_V} {-LO_PEAK_V} {f_in})"
    else:
        lo_p = lo_n = f"dc {LO_COMMON_V}"
    return chain(header, cells) + f"""{trim_sources(code)}
vlop slop 0 {lo_p}
vlon slon 0 {lo_n}
rlop slop lop {SOURCE_OHM}
rlon slon lon {SOURCE_OHM}
* Start the divider from a short differential kick, because a symmetric deck holds no noise
ikick 0 outp pulse(0 200u 0.2n 50p 50p 0.3n 1)
.options method=trap
.save {SAVED}
.tran {step:.4e} {stop:.4e} 0 {step:.4e}
.control
run
write {raw} {SAVED}
.endc
.end
"""


def ac_deck(header, cells, code):
    return chain(header, cells) + f"""{trim_sources(code)}
vlop lop 0 {LO_COMMON_V}
vlon lon 0 {LO_COMMON_V}
iacp 0 outp dc 0 ac 0.5
iacn 0 outn dc 0 ac -0.5
.control
op
print @m.xmiller.xmr1.msky130_fd_pr__nfet_01v8[gm] i(vsupply)
ac lin 1401 1.6g 3.4g
let rside = abs(v(outp) - v(outn))
wrdata ac_{code}.txt rside
.endc
.end
"""


# ---------------------------------------------------------------- runs

class Bench:
    def __init__(self, header, cells, workdir):
        self.header, self.cells, self.workdir = header, cells, Path(workdir)
        self.runs = 0

    def point(self, code, f_in, stop=POINT_S, lo_on=True):
        name = f"tr_{code}_{f_in / 1e6:.1f}" + ("" if lo_on else "_dc")
        raw = f"{name}.raw"
        ngspice.run(transient_deck(self.header, self.cells, code, f_in, stop, raw, lo_on), self.workdir, name)
        self.runs += 1
        return ngspice.read_raw(self.workdir / raw)

    def divides(self, code, f_in):
        data = self.point(code, f_in)
        result = division_check(data["time"], data["v(outp)"] - data["v(outn)"],
                                data["v(dp)"] - data["v(dn)"], f_in, WINDOW_S)
        print(f"  code {code} {f_in / 1e9:.4f} GHz: {'divides' if result['ok'] else 'fails'}"
              f" ({result['amplitude']:.3f} V)", flush=True)
        return result["ok"], -float(np.mean(data["i(vsupply)"][data["time"] >= POINT_S - WINDOW_S]))

    def edge(self, code, inside, outside):
        """Bisect, on a log scale, the divider's edge between a working and a failing frequency."""
        while abs(math.log(outside / inside)) > RESOLUTION:
            middle = math.sqrt(inside * outside)
            if self.divides(code, middle)[0]:
                inside = middle
            else:
                outside = middle
        return inside

    def code_range(self, code):
        low, high = code_span_hz(code)
        centre = math.sqrt(low * high)
        ok, supply = self.divides(code, centre)
        if not ok:
            raise MeasureError(f"trim code {code} does not divide at its centre {centre / 1e9:.3f} GHz")
        edges = []
        for factor in (0.8, 1.25):
            outside = centre * factor
            while self.divides(code, outside)[0]:
                outside *= factor
            edges.append(self.edge(code, centre, outside))
        return edges[0], edges[1], supply

    def tank(self, code):
        name = f"ac_{code}"
        log = ngspice.run(ac_deck(self.header, self.cells, code), self.workdir, name)
        gm = float(log.split("[gm] = ")[1].split()[0])
        frequency, rp = np.loadtxt(self.workdir / f"ac_{code}.txt", usecols=(0, 1), unpack=True)
        peak = int(np.argmax(rp))
        if peak in (0, rp.size - 1):
            raise MeasureError(f"trim code {code}: tank peak outside the sweep")
        half = rp >= rp[peak] / math.sqrt(2)
        lower = frequency[np.nonzero(~half[:peak])[0][-1] + 1]
        upper = frequency[peak + np.nonzero(~half[peak:])[0][0] - 1]
        q_loaded = frequency[peak] / (upper - lower)
        return dict(f0=frequency[peak], rp=rp[peak], q=q_loaded, gm=gm,
                    gm_r=gm * rp[peak], loop=2 / math.pi * gm * rp[peak])


def netlist_cells(workdir):
    """Netlist miller_core and cml_div2 from their schematics into one file."""
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    text = []
    for cell in ("miller_core", "cml_div2"):
        subprocess.run(["xschem", "--rcfile", str(rc), "-n", "-s", "-q", "-x",
                        "--tcl", "set undo_type memory; set top_is_subckt 1",
                        "-o", str(workdir), "-N", f"{cell}.spice", str(ROOT / "cells" / f"{cell}.sch")],
                       check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        text.append((Path(workdir) / f"{cell}.spice").read_text())
    path = Path(workdir) / "cells.spice"
    path.write_text("\n".join(text))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--codes", default="0,1,2,3,4,5,6,7")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--skip-ranges", action="store_true")
    parser.add_argument("--skip-silent", action="store_true")
    args = parser.parse_args()
    if not args.header:
        parser.error("give --header or set SIGNOFF_HEADER")
    started = time.time()
    workdir = Path(args.workdir or tempfile.mkdtemp(prefix="tb_miller_")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells = Path(args.netlist).resolve() if args.netlist else netlist_cells(workdir)
    bench = Bench(Path(args.header).resolve(), cells, workdir)
    codes = [int(c) for c in args.codes.split(",")]

    # measure the loaded tank of every code
    print("tank at the balanced bias point", flush=True)
    print("code  f0 GHz  Rp ohm  Q loaded  gm mS  gm Rp  (2/pi) gm Rp")
    for code in codes:
        t = bench.tank(code)
        print(f"{code:4d}  {t['f0'] / 1e9:6.3f}  {t['rp']:6.0f}  {t['q']:8.2f}  {t['gm'] * 1e3:5.2f}"
              f"  {t['gm_r']:5.2f}  {t['loop']:12.2f}", flush=True)

    # search each code's division range
    if not args.skip_ranges:
        print("division range of every code", flush=True)
        with ThreadPoolExecutor(args.jobs) as pool:
            found = dict(zip(codes, pool.map(bench.code_range, codes)))
        print("code  low GHz  high GHz  needs GHz      supply mA")
        for code in codes:
            low, high, supply = found[code]
            need = code_span_hz(code)
            print(f"{code:4d}  {low / 1e9:7.3f}  {high / 1e9:8.3f}  {need[0] / 1e9:.3f}-{need[1] / 1e9:.3f}"
                  f"  {supply * 1e3:9.2f}")
        if len(codes) == 8:
            rows = band_margins({code: found[code][:2] for code in codes})
            print("band  code  low margin %  high margin %")
            for band, low, high in rows:
                print(f"{band:4d}  {TRIM_OF_BAND[band]:4d}  {low:12.2f}  {high:13.2f}")
            worst = min(min(low, high) for _, low, high in rows)
            print(f"miller.margin_pct = {worst:.2f} (needs {MARGIN_PCT})")

    # check that the chain stays silent without a divided input
    if not args.skip_silent:
        print("silent checks over 500 ns", flush=True)
        cases = [("lo at dc, code 0", 0, band_mid_hz(0), False),
                 ("band 0 at code 7", 7, band_mid_hz(0), True),
                 ("band 15 at code 0", 0, band_mid_hz(15), True)]
        worst = 0
        for label, code, f_in, lo_on in cases:
            data = bench.point(code, f_in, SILENT_S, lo_on)
            late = data["time"] >= 5e-9
            miller = data["v(outp)"] - data["v(outn)"]
            cml_edges = count_edges(data["time"], data["v(dp)"] - data["v(dn)"], 5e-9)
            worst = max(worst, cml_edges)
            print(f"  {label}: Miller peak {1e3 * np.abs(miller[late]).max():.1f} mV,"
                  f" CML edges {cml_edges} after 5 ns", flush=True)
        print(f"miller.silent_edges = {worst}")
    print(f"{bench.runs} transient runs, wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
