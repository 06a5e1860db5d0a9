#!/usr/bin/env python3
"""PFD and charge pump bench"""
import os
import sys
from pathlib import Path

import numpy as np

# Leave the path alone when a bench that imports this one has set it, because the project's
# model package must stay ahead of the model bench
if str(Path(__file__).resolve().parent) not in sys.path:
    sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
from benchutil import MeasureError, Progress, cpu_seconds, vdd_of  # noqa: E402
from loopdeck import ROOT, TRIM_MAP  # noqa: E402
from measure import crossings  # noqa: E402

FREF = 150e6
PERIOD = 1 / FREF
RATIO = 32
SETTLED_ENDS_V = (0.60, 1.20)
FIRST_EDGE = 1e-9
SHARPNESS = 20
SOURCE_OHMS = 200
LOOP_CYCLES = 8
JUDGED_CYCLES = 3
RIPPLE_CYCLES = 2
PUMP_STEP = 20e-12
# The closed loop takes a finer step, because at 20 ps the divide-by-8's edges scatter by about
# 1 ps from cycle to cycle, where 10 ps holds them within 0.2 ps
LOOP_STEP = 10e-12
# Inside the settled range the pump's lock offset lies between these two skews (+4 to +6 ps), so
# the slope between them is the charge per unit phase error within 10 ps of the lock point. At the
# window's ends the offset reaches -34 and +25 ps, and the slope there is taken nearer zero error.
NEAR_LOCK_SKEWS = (0.0, 10e-12)
# The charge a cycle moves by 2.4 fC for 10 ps, and a 20 ps step leaves about 0.5 fC of noise in it
NEAR_LOCK_STEP = 2e-12
PUMP_SLOPE = 550e-6
SERVO_GAIN = 1.0
SERVO_CYCLES = 4
SPREAD_LIMIT = 2e-12

# The core's drive: the reference through a kit buffer, the feedback from the divide-by-8 on a
# clk_hs of eight times the reference. The first reference edge comes later than in the decks
# with equal edges, so that the clk_hs edge that launches the first feedback edge lies after zero.
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
             / "spice" / "sky130_fd_sc_hd.spice")
REF_BUFFER = "sky130_fd_sc_hd__buf_4"
CORE_FIRST_EDGE = 2e-9
CLOCK_RATIO = 8
CLOCK_SHARPNESS = 5
DRIVE_DELAYS = (80e-12, 800e-12)
PLACEMENT_TOLERANCE = 5e-12
EDGE_LEVELS = (0.1, 0.9)

VCO_STEP = 6e-12
VCO_SETTLE = 6e-9
VCO_PLATEAU = 2e-9
VCO_RAMP = 2e-9
VCO_SPAN_V = 0.10
PROBE_BANDS = (4, 12)


log = Progress("pfdcp")


# ---------------------------------------------------------------- measurements

def checked_wave(time, *signals):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 3 or any(array.shape != time.shape for array in arrays):
        raise MeasureError("waveforms must be equal one-dimensional arrays of three points or more")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, arrays


def cycle_charge(time, current, start, stop):
    """Charge of current from start to stop, trapezoidal on the simulator's own steps."""
    time, (current,) = checked_wave(time, current)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def edge_offsets(time, ref, fb, start, level):
    """Feedback minus reference rising-edge times for every reference edge after start."""
    time, (ref, fb) = checked_wave(time, ref, fb)
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size < 2:
        raise MeasureError(f"only {ref_edges.size} reference edges after {start:g} s")
    offsets = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))] if fb_edges.size else np.inf
        if abs(nearest - edge) > 0.25 * np.median(np.diff(ref_edges)):
            raise MeasureError(f"no feedback edge near the reference edge at {edge:g} s")
        offsets.append(nearest - edge)
    return ref_edges, np.array(offsets)


def rise_time(time, signal, vdd, start):
    """Mean 10 to 90 % rise time of the edges of signal after start."""
    time, (signal,) = checked_wave(time, signal)
    low, high = (fraction * vdd for fraction in EDGE_LEVELS)
    lows = crossings(time, signal, low, "rise")
    highs = crossings(time, signal, high, "rise")
    rises = []
    for first in lows[lows >= start]:
        later = highs[highs > first]
        if later.size == 0 or np.any((lows > first) & (lows < later[0])):
            continue
        rises.append(later[0] - first)
    if not rises:
        raise MeasureError(f"no whole rising edge after {start:g} s")
    return float(np.mean(rises))


def tone_amplitude(time, signal, frequency, start, cycles, harmonics=8):
    """Peak amplitude at frequency over whole cycles from start. A straight line and the
    harmonics are fitted together with the tone, because a drift alone correlates with it."""
    time, (signal,) = checked_wave(time, signal)
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(f"{cycles} cycles from {start:g} s do not fit the waveform")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), grid - start]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    weights = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return float(np.hypot(weights[2], weights[3]))


def spur_dbc(kvco_hz_per_v, amplitude_v, fref):
    """Narrow-band FM sideband of a tone of amplitude_v on vtune at fref."""
    beta = kvco_hz_per_v * amplitude_v / fref
    if not np.isfinite(beta) or beta <= 0:
        raise MeasureError(f"no spur from Kvco {kvco_hz_per_v:g} Hz/V and ripple {amplitude_v:g} V")
    return float(20 * np.log10(beta / 2))


def vco_schedule():
    """Corner times of the vtune wave: low, ramp up, high, ramp down, low."""
    times = [0.0, VCO_SETTLE]
    for length in (VCO_PLATEAU, VCO_RAMP, VCO_PLATEAU, VCO_RAMP, VCO_PLATEAU):
        times.append(times[-1] + length)
    return times


def plateau_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 6:
        raise MeasureError(f"only {inside.size} oscillator edges from {start:g} to {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def vco_gain(time, diff, current, schedule, span_v):
    """Frequency at the centre, Kvco and vtune capacitance from a low, high, low vtune wave.

    The two low plateaus bracket the high one, so a steady drift of the oscillator cancels in
    Kvco, and the ramp up and the ramp down cancel a steady vtune current in the capacitance.
    Charge is taken over whole oscillator cycles, from plateau centre to plateau centre, because
    the varactors draw a large current at the oscillator's harmonics."""
    time, (diff, current) = checked_wave(time, diff, current)
    _, settle, up_start, up_stop, down_start, down_stop, stop = schedule
    edges = crossings(time, diff, 0.0, "rise")
    low_first = plateau_frequency(edges, settle, up_start)
    high = plateau_frequency(edges, up_stop, down_start)
    low_last = plateau_frequency(edges, down_stop, stop)
    low = 0.5 * (low_first + low_last)
    kvco = (high - low) / span_v
    centres = [edges[np.argmin(np.abs(edges - 0.5 * (a + b)))]
               for a, b in ((settle, up_start), (up_stop, down_start), (down_stop, stop))]
    rising = -cycle_charge(time, current, centres[0], centres[1])
    falling = -cycle_charge(time, current, centres[1], centres[2])
    capacitance = (rising - falling) / (2 * span_v)
    return float(0.5 * (low + high)), float(kvco), float(capacitance)


def band_between(bands, frequencies, target):
    """Band code whose frequency is nearest target, from 1/f^2 straight in the code."""
    (band_a, band_b), (f_a, f_b) = bands, frequencies
    if f_a <= 0 or f_b <= 0 or band_a == band_b or f_a == f_b:
        raise MeasureError("probe frequencies do not fix a band")
    slope = (f_b ** -2 - f_a ** -2) / (band_b - band_a)
    code = band_a + (target ** -2 - f_a ** -2) / slope
    return int(np.clip(np.rint(code), 0, 15))


# ---------------------------------------------------------------- decks

def clock_source(name, node, skew):
    """A square clock with smooth edges (about 120 ps from 10 to 90 %), rising edges at
    FIRST_EDGE + k PERIOD + skew. skew is an expression in seconds."""
    return (f"b{name} {node} 0 v = {{vdd}} * 0.5 * (1 + tanh({SHARPNESS} * sin(2 * pi * {FREF:.9e} * "
            f"(time - {FIRST_EDGE:.4e} - ({skew})))))")


def core_sources(placement, skew):
    """The reference source, first edge at CORE_FIRST_EDGE, and the divide-by-8's clk_hs source,
    placed by the measured (reference, feedback) drive delays so that the feedback reaches the PFD
    skew seconds after the reference. clk_hs stays low until a quarter cycle before its first
    rising edge, which must find the divider in its start state."""
    ref_delay, fb_delay = placement
    clock = CLOCK_RATIO * FREF
    launch = f"({CORE_FIRST_EDGE + ref_delay - fb_delay:.6e} + ({skew}))"
    return [
        f"bref refsrc 0 v = {{vdd}} * 0.5 * (1 + tanh({SHARPNESS} * sin(2 * pi * {FREF:.9e} * "
        f"(time - {CORE_FIRST_EDGE:.4e}))))",
        f"bclk clksrc 0 v = {{vdd}} * 0.25 * (1 + tanh((time - {launch} + {0.25 / clock:.4e}) / 20e-12)) * "
        f"(1 + tanh({CLOCK_SHARPNESS} * sin(2 * pi * {clock:.9e} * (time - {launch}))))",
    ]


def kit_cell(name, path=KIT_CELLS):
    """One subcircuit of the kit's standard cells, copied into the deck."""
    text = Path(path).read_text()
    start = text.find(f".subckt {name} ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise MeasureError(f"no subcircuit {name} in {path}")
    return text[start:end + len(".ends")]


def pump_core(lines, drive="equal"):
    """PFD, pump and filter, with equal edges on both inputs through SOURCE_OHMS or with the
    core's drive. The instance order is the same in every deck, so the kit's mismatch draws for
    one seed are the same in each. The pump is enabled from the start, because its dump node
    takes ten cycles to recover from an enable."""
    lines += [
        "xpfd vdd 0 ref fb up upb dn dnb wide_pulse pfd",
        "xcp vdd 0 up upb dn dnb vcp_out ib en preset cp",
        "vsense vcp_out vcp 0",
        "xlf vcp vtune 0 loop_filter",
        "cwide wide_pulse 0 5f",
        "xbias vdd 0 0 bias_vco bias_mil bias_cml bias_c2c ib bias_ob bias_pchg bias",
        "vpreset preset 0 0",
        "ven en 0 {vdd}",
    ]
    if drive == "equal":
        lines += [f"rref refsrc ref {SOURCE_OHMS}", f"rfb fbsrc fb {SOURCE_OHMS}"]
        return

    # Reference through the kit buffer, loaded by the logic clock's divide-by-4
    lines += [
        f"rref refsrc refin {SOURCE_OHMS}",
        f"xrefbuf refin 0 0 vdd vdd ref {REF_BUFFER}",
        "xdivref vdd 0 ref clk_logic tspc_div4",
    ]

    # Feedback from the divide-by-8 with its wire and the counter's divide-by-4
    lines += [
        f"rclk clksrc clk_hs {SOURCE_OHMS}",
        "xwclk clk_hs wire_clk",
        "xdiv8 vdd 0 clk_hs fb tspc_div8",
        "xwfb fb wire_fb",
        "xdivfb vdd 0 fb clk_cnt tspc_div4",
    ]


def core_includes():
    return [f".include {ROOT / 'spice' / 'wire_loads.spice'}", kit_cell(REF_BUFFER)]


def start_state(vtune, drive="equal"):
    """Filter at vtune and every PFD latch idle. Without the latches the operating point can
    leave dn set until the first reference edge, which pulls vcp down by up to 0.4 V. With the
    core's drive the divide-by-8 starts one clk_hs edge before its output rises (q1 and q2 low,
    q3 high) and both divide-by-4 stages low, so that no flop rests between its states."""
    low = ["up", "dn", "xpfd.u1", "xpfd.u3", "xpfd.d1", "xpfd.d3", "xpfd.rst1"]
    high = ["upb", "dnb", "xpfd.u2", "xpfd.u4", "xpfd.d2", "xpfd.d4", "xpfd.rst", "xpfd.rstd"]
    if drive != "equal":
        low += ["xdiv8.q1", "xdiv8.q2", "xdiv8.a3", "fb"]
        high += ["xdiv8.q3", "xdiv8.a1", "xdiv8.a2", "xdiv8.b1", "xdiv8.b2", "xdiv8.b3"]
        for divider, output in (("xdivref", "clk_logic"), ("xdivfb", "clk_cnt")):
            low += [f"{divider}.q1", output]
            high += [f"{divider}.a1", f"{divider}.b1", f"{divider}.a2", f"{divider}.b2"]
    return " ".join([f"v(vcp)={vtune:.4f} v(vtune)={vtune:.4f} v(xlf.zero)={vtune:.4f}"]
                    + [f"v({node})=0" for node in low] + [f"v({node})={{vdd}}" for node in high])


def balance_deck(header, netlist, vtune, raw, skew=0.0, step=PUMP_STEP, placement=None, cycles=1.75):
    """PFD, pump and filter with the feedback skew seconds late, for the net charge of the
    second cycle. With a placement (the reference and feedback drive delays) the inputs have the
    core's drive, and skew is that at the PFD's pins if the placement holds."""
    drive = "equal" if placement is None else "core"
    first_edge = FIRST_EDGE if placement is None else CORE_FIRST_EDGE
    lines = ["* WISKA pfdcp pump balance", header, netlist, "vdd vdd 0 {vdd}"]
    pump_core(lines, drive)
    if placement is None:
        lines += [clock_source("ref", "refsrc", "0"), clock_source("fb", "fbsrc", f"{skew:.4e}")]
        saved = "i(vsense)"
    else:
        lines += core_includes() + core_sources(placement, f"{skew:.4e}")
        saved = "i(vsense) v(ref) v(fb)"
    lines += [
        f".ic {start_state(vtune, drive)}",
        ".options method=trap trtol=1",
        ".control",
        f"tran 2p {first_edge + cycles * PERIOD + 0.1e-9:.4e} 0 {step:.3e}",
        "set filetype=binary",
        f"write {raw} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, vtune, kvco, capacitance, offset, placement, raw):
    """The pump loop with the core's drive, closed through a phase integrator. v(advance) is the
    feedback's lead in ps. For SERVO_CYCLES after the first cycle it integrates the pump's own
    current, which pulls the feedback to the pump's charge balance within a few cycles, where the
    filter alone would take microseconds. From then on it integrates the measured Kvco. Its
    frequency is 32 fref at v(hold), which follows the filter's zero until the servo stops and
    then holds, so that the first cycle's charge on C1 does not set the loop drifting."""
    gain_ps = 1e12 * kvco / (RATIO * FREF)
    servo_ps = 1e12 * SERVO_GAIN / PUMP_SLOPE
    servo_start = CORE_FIRST_EDGE + 0.75 * PERIOD
    servo_stop = servo_start + SERVO_CYCLES * PERIOD
    lines = ["* WISKA pfdcp closed loop", header, netlist, "vdd vdd 0 {vdd}"]
    pump_core(lines, "core")
    lines += core_includes() + core_sources(placement, "-v(advance) * 1e-12")
    lines += [
        f"badvance 0 advance i = time < {servo_start:.4e} ? 0 : (time < {servo_stop:.4e} ? "
        f"{servo_ps:.6e} * i(vsense) : {gain_ps:.6e} * (v(vtune) - v(hold)))",
        "cadvance advance 0 1",
        f"bhold 0 hold i = time < {servo_stop:.4e} ? 1e9 * (v(xlf.zero) - v(hold)) : 0",
        "chold hold 0 1",
        f"cvaractor vtune 0 {capacitance:.4e}",
        f".ic {start_state(vtune, 'core')} v(hold)={vtune:.4f} v(advance)={-offset * 1e12:.4f}",
        ".options method=trap trtol=1",
        ".control",
        f"tran 2p {CORE_FIRST_EDGE + (LOOP_CYCLES + 0.75) * PERIOD + 0.1e-9:.4e} 0 {LOOP_STEP:.3e}",
        "set filetype=binary",
        f"write {raw} v(ref) v(fb) v(vtune) v(advance)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vco_deck(header, netlist, band, vtune, raw, probe=False):
    """The oscillator with its Miller and buffer loads, vtune stepped about vtune. A probe
    stops after the first plateau."""
    trim = TRIM_MAP[band]
    low, high = vtune - VCO_SPAN_V / 2, vtune + VCO_SPAN_V / 2
    schedule = vco_schedule()[:3] if probe else vco_schedule()
    if probe:
        low = vtune
    corners = zip(schedule[1:], (low, low, high, high, low, low))
    lines = ["* WISKA pfdcp oscillator gain", header, netlist,
             f".include {ROOT / 'spice' / 'ind_vco.spice'}",
             f".include {ROOT / 'spice' / 'ind_mil.spice'}",
             f".include {ROOT / 'spice' / 'wire_loads.spice'}",
             "vdd vdd 0 {vdd}",
             f"vtune vtune 0 pwl(0 {low:.4f} {' '.join(f'{t:.4e} {v:.4f}' for t, v in corners)})"]
    lines += [f"vband{bit} band{bit} 0 {{{'vdd' if (band >> bit) & 1 else 0}}}" for bit in range(4)]
    lines += [f"vtrim{bit} trim{bit} 0 {{{'vdd' if (trim >> bit) & 1 else 0}}}" for bit in range(3)]
    lines += [
        "xbias vdd 0 0 ibv ibm ibc ibd ibp ibo pchg bias",
        "xloadc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1",
        "xloadd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1",
        "xloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1",
        "xvco vdd 0 vtune band3 band2 band1 band0 vp vn ibv pchg vco",
        "xlvco vp vn ind_vco",
        "xwtank vp vn wire_tank",
        "xmil vdd 0 vp vn mp mn trim2 trim1 trim0 ibm pchg miller_core",
        "xlmil mp mn vdd ind_mil",
        "xwmil mp mn wire_mil",
        "xob vdd 0 vp vn op on ibo outbuf",
        "cop op 0 100f",
        "con on 0 100f",
        "ikick 0 vp pulse(0 200u 0.1n 20p 20p 200p)",
        ".options method=trap klu vntol=1e-5 abstol=1e-10",
        ".control",
        f"tran {VCO_STEP:.3e} {schedule[-1] + 0.1e-9:.4e} 0 {VCO_STEP:.3e}",
        "set filetype=binary",
        f"write {raw} v(vp) v(vn) v(vtune) i(vtune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs

def run_balance(workdir, header, netlist, vtune, skew=0.0, step=PUMP_STEP):
    name = f"balance_{int(round(vtune * 1000)):04d}"
    if step != PUMP_STEP:
        name += f"_{skew * 1e12:+.0f}ps"
    ngspice.run(balance_deck(header, netlist, vtune, f"{name}.raw", skew, step), workdir, name)
    wave = ngspice.read_raw(Path(workdir) / f"{name}.raw")
    charge = cycle_charge(wave["time"], wave["i(vsense)"],
                          FIRST_EDGE + 0.75 * PERIOD, FIRST_EDGE + 1.75 * PERIOD)
    log(f"vtune {vtune:.2f} V, feedback {skew * 1e12:+.0f} ps: {charge * 1e15:+.2f} fC a cycle")
    return charge


def near_lock_gain(workdir, header, netlist, vtune):
    """Charge per second of phase error and the lock offset, from a line through the net
    charge a cycle at feedback skews that span the lock point."""
    charges = [run_balance(workdir, header, netlist, vtune, skew, NEAR_LOCK_STEP) for skew in NEAR_LOCK_SKEWS]
    slope, intercept = np.polyfit(NEAR_LOCK_SKEWS, charges, 1)
    if not slope > 0:
        raise MeasureError(f"the pump's charge does not rise with the feedback's lag at {vtune:.2f} V")
    return float(slope), float(-intercept / slope)


def run_core_balance(workdir, header, netlist, vtune, placement, vdd, name):
    """Net charge of the second cycle with the core's drive, the feedback's lag at the PFD's
    pins, and the (reference, feedback) drive delays that the run shows."""
    ngspice.run(balance_deck(header, netlist, vtune, f"{name}.raw", placement=placement), workdir, name)
    wave = ngspice.read_raw(Path(workdir) / f"{name}.raw")
    judged = CORE_FIRST_EDGE + PERIOD
    charge = cycle_charge(wave["time"], wave["i(vsense)"], judged - 0.25 * PERIOD, judged + 0.75 * PERIOD)
    edges, offsets = edge_offsets(wave["time"], wave["v(ref)"], wave["v(fb)"], CORE_FIRST_EDGE - 0.25 * PERIOD,
                                  vdd / 2)
    ref_pin, skew = edges[1], offsets[1]
    ref_delay, fb_delay = placement
    launch = judged + ref_delay - fb_delay
    measured = (ref_pin - judged, ref_pin + skew - launch)
    log(f"vtune {vtune:.2f} V, core drive: feedback {skew * 1e12:+.1f} ps at the pins, "
        f"{charge * 1e15:+.2f} fC a cycle, drive delays {measured[0] * 1e12:.0f} and {measured[1] * 1e12:.0f} ps")
    return charge, skew, measured


def drive_delays(workdir, header, netlist, vtune, vdd):
    """Delays from the reference source to the ref pin and from the launching clk_hs edge to the
    fb pin, from the second edges of a run that stops soon after them. The first feedback edge
    comes from the divider's start state and lands about 15 ps later than the next."""
    name = "drive"
    ngspice.run(balance_deck(header, netlist, vtune, f"{name}.raw", placement=DRIVE_DELAYS, cycles=1.1),
                workdir, name)
    wave = ngspice.read_raw(Path(workdir) / f"{name}.raw")
    time, (ref, fb) = checked_wave(wave["time"], wave["v(ref)"], wave["v(fb)"])
    ref_edges, fb_edges = crossings(time, ref, vdd / 2, "rise"), crossings(time, fb, vdd / 2, "rise")
    if ref_edges.size != 2 or fb_edges.size != 2:
        raise MeasureError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges in the run, not two each")
    ref_delay, fb_delay = DRIVE_DELAYS
    launch = CORE_FIRST_EDGE + PERIOD + ref_delay - fb_delay
    delays = (ref_edges[1] - CORE_FIRST_EDGE - PERIOD, fb_edges[1] - launch)
    log(f"drive delays {delays[0] * 1e12:.0f} ps (ref) and {delays[1] * 1e12:.0f} ps (fb)")
    return delays


def lock_estimate(workdir, header, netlist, vtune, placement, vdd):
    """The feedback's lag at the pins where the pump's charge balances, from one run with the
    edges aligned, and the drive delays. A run whose edges land apart is placed again from its
    own delays, because the estimate takes the pump's slope from PUMP_SLOPE and the worse end is
    picked by its size."""
    stem = f"core_{int(round(vtune * 1000)):04d}"
    charge, skew, measured = run_core_balance(workdir, header, netlist, vtune, placement, vdd, stem)
    if abs(skew) > PLACEMENT_TOLERANCE:
        charge, skew, measured = run_core_balance(workdir, header, netlist, vtune, measured, vdd, stem + "_placed")
        if abs(skew) > PLACEMENT_TOLERANCE:
            raise MeasureError(f"the feedback lands {skew * 1e12:+.0f} ps from the reference after placing it")
    return skew - charge / PUMP_SLOPE, measured


def probe_vco(workdir, header, netlist, band, vtune):
    name = f"probe_b{band:02d}_{int(round(vtune * 1000)):04d}"
    ngspice.run(vco_deck(header, netlist, band, vtune, f"{name}.raw", probe=True), workdir, name)
    wave = ngspice.read_raw(workdir / f"{name}.raw")
    time, (diff,) = checked_wave(wave["time"], wave["v(vp)"] - wave["v(vn)"])
    schedule = vco_schedule()
    frequency = plateau_frequency(crossings(time, diff, 0.0, "rise"), schedule[1], schedule[2])
    log(f"band {band} at {vtune:.2f} V: {frequency * 1e-9:.4f} GHz")
    return frequency


def run_vco(workdir, header, netlist, band, vtune):
    name = f"vco_b{band:02d}_{int(round(vtune * 1000)):04d}"
    ngspice.run(vco_deck(header, netlist, band, vtune, f"{name}.raw"), workdir, name)
    wave = ngspice.read_raw(workdir / f"{name}.raw")
    frequency, kvco, capacitance = vco_gain(wave["time"], wave["v(vp)"] - wave["v(vn)"], wave["i(vtune)"],
                                            vco_schedule(), VCO_SPAN_V)
    log(f"band {band} at {vtune:.2f} V: {frequency * 1e-9:.4f} GHz, Kvco {kvco * 1e-6:.0f} MHz/V, "
        f"vtune load {capacitance * 1e15:.0f} fF")
    return frequency, kvco, capacitance


def run_loop(workdir, header, netlist, vtune, kvco, capacitance, offset, placement, vdd):
    name = f"loop_{int(round(vtune * 1000)):04d}"
    deck = loop_deck(header, netlist, vtune, kvco, capacitance, offset, placement, f"{name}.raw")
    ngspice.run(deck, workdir, name)
    wave = ngspice.read_raw(workdir / f"{name}.raw")
    time = wave["time"]
    start = CORE_FIRST_EDGE + (LOOP_CYCLES - JUDGED_CYCLES + 0.5) * PERIOD
    edges, offsets = edge_offsets(time, wave["v(ref)"], wave["v(fb)"], start, vdd / 2)
    rises = (rise_time(time, wave["v(ref)"], vdd, start), rise_time(time, wave["v(fb)"], vdd, start))
    ripple_start = CORE_FIRST_EDGE + (LOOP_CYCLES - RIPPLE_CYCLES + 0.5) * PERIOD
    ripple = tone_amplitude(time, wave["v(vtune)"], FREF, ripple_start, RIPPLE_CYCLES)
    log(f"loop at {vtune:.2f} V: edge offsets {', '.join(f'{o * 1e12:+.2f}' for o in offsets)} ps, "
        f"ripple {ripple * 1e3:.3f} mV at fref, rise times {rises[0] * 1e12:.0f} ps (ref) and "
        f"{rises[1] * 1e12:.0f} ps (fb)")
    return offsets, ripple, rises


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/pfdcp")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = ngspice.header()
    netlist = ngspice.netlist()
    vdd = vdd_of(header)
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}")

    # Find the end of the settled range where the lock offset is larger
    placement = drive_delays(workdir, header, netlist, SETTLED_ENDS_V[0], vdd)
    estimates = {}
    for end in SETTLED_ENDS_V:
        estimates[end], placement = lock_estimate(workdir, header, netlist, end, placement, vdd)
    vtune = max(SETTLED_ENDS_V, key=lambda end: abs(estimates[end]))
    offset = estimates[vtune]
    log(f"judged at vtune {vtune:.2f} V, from an estimated lock offset of {offset * 1e12:+.1f} ps")

    # Pick the band that reaches 32 fref there, and measure its gain and load
    target = RATIO * FREF
    probes = [probe_vco(workdir, header, netlist, band, vtune) for band in PROBE_BANDS]
    band = band_between(PROBE_BANDS, probes, target)
    frequency, kvco, capacitance = run_vco(workdir, header, netlist, band, vtune)
    if kvco <= 0 or capacitance <= 0:
        raise MeasureError(f"Kvco {kvco:g} Hz/V and vtune load {capacitance:g} F must be positive")

    # Close the loop from the estimated lock state
    offsets, ripple, rises = run_loop(workdir, header, netlist, vtune, kvco, capacitance, offset, placement, vdd)
    error = float(np.mean(offsets))
    spread = float(np.ptp(offsets))
    if spread > SPREAD_LIMIT:
        raise MeasureError(f"the judged edges spread over {spread * 1e12:.1f} ps, so the loop is not locked")

    print(f"vtune_judged_v = {vtune:.2f}")
    print(f"offset_low_end_ps = {estimates[SETTLED_ENDS_V[0]] * 1e12:.2f}")
    print(f"offset_high_end_ps = {estimates[SETTLED_ENDS_V[1]] * 1e12:.2f}")
    print(f"ref_drive_ps = {placement[0] * 1e12:.1f}")
    print(f"fb_drive_ps = {placement[1] * 1e12:.1f}")
    print(f"band = {band}")
    print(f"vco_ghz = {frequency * 1e-9:.4f}")
    print(f"kvco_mhz_per_v = {kvco * 1e-6:.1f}")
    print(f"cvtune_ff = {capacitance * 1e15:.0f}")
    print(f"ref_rise_ps = {rises[0] * 1e12:.1f}")
    print(f"fb_rise_ps = {rises[1] * 1e12:.1f}")
    print(f"lock_offset_ps = {error * 1e12:.3f}")
    print(f"edge_spread_ps = {spread * 1e12:.3f}")
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    print(f"static_phase_error_ps = {abs(error) * 1e12:.3f}")
    print(f"ref_spur_dbc = {spur_dbc(kvco, ripple, FREF):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ngspice.SimulationError, ValueError) as failure:
        log(f"failed: {failure}")
        sys.exit(1)
