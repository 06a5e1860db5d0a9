#!/usr/bin/env python3
"""Miller core division range bench"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from benchutil import MeasureError, Progress, cpu_seconds, vdd_of  # noqa: E402
from biascell import bias_cell  # noqa: E402
from miller import Prober, code_edges, report, tank  # noqa: E402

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

# Every corner is driven with 600 mV differential peak, the least swing that the oscillator's own
# limits allow, because a code must divide at the weakest drive it can get.
LO_SWING_V = 0.600

# bias filters
# pd falls 10 ns after the supply ramp, the earliest a cold start releases it, which leaves the
# taps the least time to charge the filters before pchg falls.
RAMP_S = 50e-9
PD_RELEASE_S = 60e-9
FILTER_STOP_S = 700e-9
FILTER_STEP_S = 0.5e-9
RELEASE_READ_S = 20e-9
RIPPLE_HZ = 10e6
FILTERS = (("lo", "flt_lo", "vblo"), ("rf", "flt_rf", "vbrf"))

progress = Progress()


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


def least_step_pct(peaks_hz):
    """Least rise in % of the loaded tank's peak from one code to the next, in code order."""
    peaks = np.asarray(peaks_hz, dtype=float)
    if peaks.ndim != 1 or peaks.size < 2:
        raise MeasureError("two tank peaks or more are needed")
    if not (np.all(np.isfinite(peaks)) and np.all(peaks > 0)):
        raise MeasureError("a tank peak is not a frequency")
    return float(100 * np.min(peaks[1:] / peaks[:-1] - 1))


def corner_hz(frequency, gain):
    """Frequency where gain first falls 3 dB below its value at the lowest frequency, by
    interpolation on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise MeasureError("frequency and gain must be equal arrays of three points or more")
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("gain is not positive and finite or frequency is not increasing")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise MeasureError(f"gain stays within 3 dB up to {frequency[-1]:g} Hz")
    k = int(below[0])
    if k == 0:
        raise MeasureError("gain is already 3 dB down at the first frequency")
    fraction = math.log(gain[k - 1] / level) / math.log(gain[k - 1] / gain[k])
    return float(math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1])))


def release_offsets(time_s, pchg, vdd, pairs, after=RELEASE_READ_S, release=PD_RELEASE_S):
    """Delay from pd to the fall of pchg, and each filtered node's offset from its tap's final value
    (the last sample) at that fall plus after. pairs is a list of (node, tap) waveforms."""
    time_s = np.asarray(time_s, dtype=float)
    pchg = np.asarray(pchg, dtype=float)
    if time_s.ndim != 1 or time_s.shape != pchg.shape or time_s.size < 3 or np.any(np.diff(time_s) <= 0):
        raise MeasureError("time and pchg must be equal arrays with time increasing")
    later = np.nonzero((time_s > release) & (pchg < vdd / 2))[0]
    if not np.any(pchg[time_s <= release] > vdd / 2):
        raise MeasureError("pchg is not high while pd is")
    if later.size == 0:
        raise MeasureError("pchg does not fall after pd")
    fall = time_s[later[0]]
    if fall + after > time_s[-1]:
        raise MeasureError("the run ends before the filtered nodes are read")
    offsets = []
    for node, tap in pairs:
        node = np.asarray(node, dtype=float)
        tap = np.asarray(tap, dtype=float)
        if node.shape != time_s.shape or tap.shape != time_s.shape or not (np.all(np.isfinite(node)) and np.all(np.isfinite(tap))):
            raise MeasureError("a filtered node or tap is garbled")
        offsets.append(float(np.interp(fall + after, time_s, node) - tap[-1]))
    return float(fall - release), offsets


def filter_decks(header, netlist, vdd):
    """An AC deck of the filters with the coil's centre tap on a quiet supply, so that only the
    divider's path from vdd counts, and a start-up deck from a supply ramp and an early pd."""
    bias = "\n".join(bias_cell({"ib_mil": "ibm"}, pd="pd", pchg="pchg"))
    nodes = " ".join(f"v(xmiller.{node}) v(xmiller.{tap})" for _, node, tap in FILTERS)
    core = f"""{header}
{netlist}
.include {ROOT / 'spice' / 'ind_mil.spice'}
vss vss 0 0
vlo lo 0 {{vdd / 2}}
{bias}
xmiller vdd vss lo lo outp outn vss vss vss ibm pchg miller_core
"""
    ac = f"""* milcore bench: bias filters, ripple from vdd
{core}
xcoil outp outn ct ind_mil
vct ct 0 {{vdd}}
vdd vdd 0 dc {{vdd}} ac 1
vpd pd 0 0
.control
ac dec 40 1k 100meg
wrdata filter_ac.txt {" ".join(f"mag(v(xmiller.{node})/v(xmiller.{tap})) mag(v(xmiller.{node}))" for _, node, tap in FILTERS)}
.endc
.end
"""
    tran = f"""* milcore bench: pre-charge of the bias filters
{core}
xcoil outp outn vdd ind_mil
vdd vdd 0 pwl(0 0 {RAMP_S:.3e} {{vdd}})
vpd pd 0 pwl(0 0 {RAMP_S:.3e} {{vdd}} {PD_RELEASE_S:.4e} {{vdd}} {PD_RELEASE_S + 0.1e-9:.4e} 0)
.options method=trap
.control
tran {FILTER_STEP_S:.2e} {FILTER_STOP_S:.3e} 0 {FILTER_STEP_S:.2e}
wrdata filter_tran.txt v(pchg) {nodes}
.endc
.end
"""
    return ac, tran


def filters(header, netlist, workdir):
    """Corner of each filter seen from its tap, its share of vdd ripple, and its offset at release."""
    vdd = vdd_of(header)
    ac, tran = filter_decks(header, netlist, vdd)
    ngspice.run(ac, workdir, "filter_ac")
    data = np.loadtxt(Path(workdir) / "filter_ac.txt")
    figures = {}
    for index, (name, _, _) in enumerate(FILTERS):
        frequency, ratio, node = data[:, 4 * index], data[:, 4 * index + 1], data[:, 4 * index + 3]
        figures[f"filter_{name}_khz"] = 1e-3 * corner_hz(frequency, ratio)
        figures[f"ripple_{name}_pct"] = 100 * float(np.interp(RIPPLE_HZ, frequency, node))
    ngspice.run(tran, workdir, "filter_tran")
    data = np.loadtxt(Path(workdir) / "filter_tran.txt")
    pairs = [(data[:, 4 * index + 3], data[:, 4 * index + 5]) for index in range(len(FILTERS))]
    delay, offsets = release_offsets(data[:, 0], data[:, 1], vdd, pairs)
    figures["pchg_ns"] = 1e9 * delay
    for (name, _, _), offset in zip(FILTERS, offsets):
        figures[f"release_{name}_mv"] = 1e3 * offset
    return figures


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = ngspice.header()
    core = ngspice.netlist()
    netlist = load_netlist(load_netlist(load_netlist(core, CML_NETLIST), CONVERTER_NETLIST, "cml2cmos"),
                           BIAS_NETLIST, "bias")
    progress(f"milcore bench: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')},"
             f" netlist defines {', '.join(subcircuits(core))}, LO {1e3 * LO_SWING_V:.0f} mV")

    # Measure each code's loaded tank and check that the codes step it upwards
    tanks = [tank(header, netlist, workdir, code, gm=False) for code in range(CODES)]
    for code, (peak, rp, q, _) in enumerate(tanks):
        progress(f"code {code}: tank at {peak / 1e9:.4f} GHz, Rp {rp:.0f} ohm, loaded Q {q:.2f}")
    step = least_step_pct([entry[0] for entry in tanks])
    report("tank_step_min_pct", step)

    # Stop on a bank whose codes are out of order, which fails its own row already. Its ranges
    # would cost the fault run most of its time and tell nothing more.
    if step <= 0:
        progress("the codes do not step the tank upwards, so their ranges are not searched")
        report("cpu_s", cpu_seconds())
        return

    # Search each code's edges from its loaded tank
    prober = Prober(header, netlist, workdir)
    ranges = {}
    previous = None
    for code in range(CODES):
        peak = tanks[code][0]
        guess_low, guess_high = edge_guesses(peak, previous)
        low, high = code_edges(header, netlist, workdir, code, guess_low, guess_high, RESOLUTION,
                               LO_SWING_V, prober=prober)
        ranges[code] = range_pct(low, high)
        previous = (peak, low, high)
        progress(f"code {code}: divides from {low / 1e9:.4f} to {high / 1e9:.4f} GHz,"
                 f" range {ranges[code]:.2f} %, {prober.runs} probes, {cpu_seconds():.0f} s")

    # Check the bias filters and their pre-charge
    figures = filters(header, netlist, workdir)
    progress(f"filters: corner {figures['filter_lo_khz']:.0f} and {figures['filter_rf_khz']:.0f} kHz,"
             f" pchg {figures['pchg_ns']:.0f} ns after pd, {figures['release_lo_mv']:.2f} and"
             f" {figures['release_rf_mv']:.2f} mV from the taps at release")
    for name, value in figures.items():
        report(name, value)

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
