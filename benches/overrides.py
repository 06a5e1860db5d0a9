#!/usr/bin/env python3
"""Register overrides on transistors"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
from benchutil import MeasureError, Progress, cpu_seconds, vdd_of  # noqa: E402
from loopdeck import filter_elements  # noqa: E402
from vco import included_text  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = Path(__file__).resolve().parent / "overrides_top.sv"
BANDS = 16
CODES = 8
RESET_BAND = 8

# clk_logic runs at 2 GHz instead of the product's 37.5 MHz, because the oscillator needs a
# step of a few ps and the product's 64-cycle window would cost 1.7 us of transistor time a
# case. A window then lasts 32 ns and counts 1 or 2 clk_cnt edges instead of 64. The 8-cycle
# probe of a calibration step always reads zero, so the bench clears STATUS before its cases.
LOGIC_PERIOD = 0.5e-9
RESET_RELEASE = 0.6e-9
SCRIPT_WORDS = 8192
WINDOW_GUARD = 30e-12

# registers
ADDR_CTRL, ADDR_BAND_OVR, ADDR_TRIM_OVR, ADDR_STATUS, ADDR_CODES, ADDR_COUNT = range(6)
BAND_OVERRIDE, TRIM_OVERRIDE, OPEN_LOOP = 0x02, 0x04, 0x10
LOCK, LOSS_OF_LOCK, CAL_DONE, CAL_FAIL, DIVIDER_FAIL = 0x01, 0x02, 0x04, 0x08, 0x10
CLEAR_FLAGS = LOSS_OF_LOCK | CAL_FAIL | DIVIDER_FAIL

# analog set-up
DRIVE_OHM = 200
DRIVE_EDGE = 100e-12
VCO_KICK = "pulse(0 3m 0.1n 20p 20p 200p)"
MILLER_KICK_A = 200e-6
MILLER_KICK_S = 300e-12
SINK_V = 0.65
OUTBUF_LOAD = "100f"
# The logic's clock inputs
LOGIC_LOAD = "5f"

# band sweep, whose 6 ps step reads about 0.3 % low by trap's warping in both sweeps alike
BAND_STEP = 6e-12
# A band bit that falls lets its bank's bottom plates discharge through their bias resistors
# before the switch conducts, which takes up to 5 ns, so each plateau is measured at its end.
BAND_WORDS = 16
BAND_SETTLE = 3.5e-9
BAND_MEASURE = 2.5e-9
BAND_GUARD = 1e-9
# A wrong or missing band bit moves the oscillator by a whole band step, 0.87 % or more at every
# corner, while both sweeps hold the same vtune, so 0.2 % separates the two cleanly.
BAND_TOLERANCE = 0.002
MIN_CYCLES = 8

# trim cases
TRIM_STEP = 10e-12
SILENT_MV = 50.0
RATIO_TOLERANCE = 0.005
FB_TOLERANCE = 0.02


progress = Progress("overrides")


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------- measurements

def window_frequency(time_s, wave, start, stop, level=0.0):
    """Frequency of wave's whole cycles between start and stop, from its rising crossings."""
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time_s.ndim != 1 or time_s.shape != wave.shape or time_s.size < 2:
        raise MeasureError("time and wave must be equal one-dimensional arrays")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(time_s) <= 0):
        raise MeasureError("wave is not finite or time is not increasing")
    if not start < stop or start < time_s[0] or stop > time_s[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the wave")
    edges = measure.crossings(time_s, wave, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CYCLES + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} cycles from {start:g} to {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def order_faults(frequencies):
    """Codes whose frequency is not above that of the code below."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("need two or more finite frequencies")
    return [code for code in range(1, values.size) if not values[code] > values[code - 1]]


def worst_deviation(measured, reference):
    """Largest relative difference of measured from reference, and the code where it lies."""
    measured = np.asarray(measured, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if measured.shape != reference.shape or measured.size == 0:
        raise MeasureError("the two sweeps differ in length or are empty")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(reference)) and np.all(reference > 0)):
        raise MeasureError("frequencies must be finite and positive")
    deviation = np.abs(measured / reference - 1.0)
    code = int(np.argmax(deviation))
    return float(deviation[code]), code


def pin_code(time_s, pins, start, stop, vdd):
    """Code on a group of pins (MSB first) that holds at a logic level from start to stop, or
    None when a pin is between levels or changes inside the window."""
    time_s = np.asarray(time_s, dtype=float)
    inside = (time_s >= start) & (time_s <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    code = 0
    for wave in pins:
        values = np.asarray(wave, dtype=float)[inside]
        if np.all(values > 0.9 * vdd):
            bit = 1
        elif np.all(values < 0.1 * vdd):
            bit = 0
        else:
            return None
        code = 2 * code + bit
    return code


def decode_status(value):
    """STATUS fields by name."""
    if not 0 <= value <= 0xFF:
        raise MeasureError(f"STATUS {value} is not a byte")
    return {"lock": bool(value & LOCK), "loss_of_lock": bool(value & LOSS_OF_LOCK),
            "cal_done": bool(value & CAL_DONE), "cal_fail": bool(value & CAL_FAIL),
            "divider_fail": bool(value & DIVIDER_FAIL), "reserved": value >> 5}


def expected_status(silent):
    """STATUS after a window in open loop under both overrides: the calibration is done, and
    divider_fail is the only flag, set exactly when the window counted zero."""
    return CAL_DONE | (DIVIDER_FAIL if silent else 0)


def count_range(edges, start, stop, guard=WINDOW_GUARD):
    """Least and greatest count of edges in (start, stop], where an edge within guard of either
    end may fall on either side."""
    edges = np.asarray(edges, dtype=float)
    if not stop > start or guard < 0:
        raise MeasureError("window must have a positive length")
    sure = np.count_nonzero((edges > start + guard) & (edges <= stop - guard))
    near = np.count_nonzero(np.abs(edges - start) <= guard)
    near += np.count_nonzero(np.abs(edges - stop) <= guard)
    return int(sure), int(sure + near)


def division_state(time_s, vco, miller, fb, start, stop, vdd):
    """'divides' when the Miller output runs at half the oscillator and fb at a 32nd of it,
    'silent' when no fb edge comes, and 'misdivides' when fb runs at another rate. A window
    with a single fb edge cannot be judged and fails."""
    f_vco = window_frequency(time_s, vco, start, stop)
    time_s = np.asarray(time_s, dtype=float)
    inside = (time_s >= start) & (time_s <= stop)
    miller = np.asarray(miller, dtype=float)
    swing_mv = 500.0 * float(miller[inside].max() - miller[inside].min())
    fb_edges = measure.crossings(time_s, fb, vdd / 2, "rise")
    fb_edges = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    result = {"f_vco": f_vco, "swing_mv": swing_mv, "fb_edges": int(fb_edges.size)}
    if fb_edges.size == 0:
        return "silent", result
    if fb_edges.size == 1:
        raise MeasureError(f"a single fb edge from {start:g} to {stop:g} s gives no rate")
    result["f_fb"] = (fb_edges.size - 1) / (fb_edges[-1] - fb_edges[0])
    if swing_mv < SILENT_MV:
        return "misdivides", result
    result["ratio"] = f_vco / window_frequency(time_s, miller, start, stop)
    if abs(result["ratio"] / 2 - 1) > RATIO_TOLERANCE or abs(f_vco / result["f_fb"] / 32 - 1) > FB_TOLERANCE:
        return "misdivides", result
    return "divides", result


HOST_LINE = re.compile(r"^(read|write) (\d+) (\d) ([0-9a-f]{2}) (\d+)$|^window (\d+) (\d+)$|^script (\d+)$")


def parse_host_log(text):
    """Reads and writes by word index, as (addr, value, time), and window ends as (word, time)."""
    reads, writes, windows, length = {}, {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        match = HOST_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"host log line {number} not understood: {line!r}")
        if match.group(1):
            entry = (int(match.group(3)), int(match.group(4), 16), int(match.group(5)) * 1e-12)
            (reads if match.group(1) == "read" else writes)[int(match.group(2))] = entry
        elif match.group(6):
            windows.append((int(match.group(6)) - 1, int(match.group(7)) * 1e-12))
        else:
            length = int(match.group(8))
    if length is None:
        raise MeasureError("the host log has no script line, so the logic did not start")
    return reads, writes, windows


# ---------------------------------------------------------------- host script

class Script:
    """Register accesses by word index, one word a clk_logic cycle."""

    def __init__(self):
        self.words = {}

    def put(self, word, value):
        if word in self.words:
            raise ValueError(f"word {word} is used twice")
        self.words[word] = value

    def write(self, word, addr, data):
        self.put(word, 0x800 | (addr << 8) | data)

    def read(self, word, addr):
        self.put(word, 0x1000 | (addr << 8))

    def text(self):
        if max(self.words) >= SCRIPT_WORDS:
            raise ValueError("script too long")
        return "\n".join(f"{self.words.get(word, 0):04x}" for word in range(SCRIPT_WORDS)) + "\n"


def rtl_constants():
    """Step lengths and the band-to-trim map from the controller's package."""
    text = (RTL / "wiska_pkg.sv").read_text()
    constants = {name: int(value) for name, value in
                 re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    match = re.search(r"TRIM_MAP\s*=\s*\{([^}]*)\}", text)
    if not match:
        raise MeasureError("no TRIM_MAP in wiska_pkg.sv")
    codes = [int(value) for value in re.findall(r"3'd(\d)", match.group(1))]
    if len(codes) != BANDS:
        raise MeasureError(f"TRIM_MAP has {len(codes)} entries")
    constants["trim_map"] = codes[::-1]
    return constants


def first_window_end(constants):
    """Word whose rising edge ends the first monitor window under both overrides and open_loop:
    reset synchroniser, power-up, step, settle, probe, close, then the window."""
    release = int(np.ceil(RESET_RELEASE / LOGIC_PERIOD))
    return (release + 2 + constants["POWER_UP_CYCLES"] + 1 + constants["SETTLE_CYCLES"]
            + constants["PROBE_CYCLES"] + 1 + constants["MONITOR_CYCLES"] - 1)


# ---------------------------------------------------------------- decks

def compile_logic(workdir):
    package = RTL / "wiska_pkg.sv"
    sources = [package, *sorted(path for path in RTL.glob("*.sv") if path != package), TOP]
    image = workdir / "overrides_top.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "overrides_top", "-o", str(image),
                             *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{result.stderr}")
    return image


def analog_core(header, netlist, vdd, dividers):
    lines = [header, netlist,
             f".include {ROOT / 'spice' / 'ind_vco.spice'}",
             f".include {ROOT / 'spice' / 'ind_mil.spice'}",
             f".include {ROOT / 'spice' / 'wire_loads.spice'}",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "vpd pd 0 0",
             "xbias vdd vss pd ib_vco ib_mil ib_cml ib_c2c ib_cp ib_ob pchg bias",

             "* oscillator, kicked because a transient holds no noise",
             "xvco vdd vss vtune band3 band2 band1 band0 vco_p vco_n ib_vco pchg vco",
             "xlvco vco_p vco_n ind_vco",
             "xwtank vco_p vco_n wire_tank",
             f"ikick 0 vco_p {VCO_KICK}",

             "* Miller divider and output buffer",
             "xmil vdd vss vco_p vco_n mil_p mil_n trim2 trim1 trim0 ib_mil pchg miller_core",
             "xlmil mil_p mil_n vdd ind_mil",
             "xwmil mil_p mil_n wire_mil",
             "xob vdd vss vco_p vco_n outp outn ib_ob outbuf",
             f"cobp outp 0 {OUTBUF_LOAD}", f"cobn outn 0 {OUTBUF_LOAD}",

             "* pump idle as the PFD leaves it, filter",
             "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
             "xcp vdd vss up upb dn dnb vcp ib_cp cp_en preset cp",
             "xlf vcp vtune vss loop_filter"]
    if dividers:
        lines += ["* feedback dividers",
                  "xcml vdd vss mil_p mil_n cml_p cml_n ib_cml cml_div2",
                  "xwcml cml_p cml_n wire_cml",
                  "xc2c vdd vss cml_p cml_n clk_hs ib_c2c cml2cmos",
                  "xwclk clk_hs wire_clk",
                  "xdiv8 vdd vss clk_hs fb tspc_div8",
                  "xwfb fb wire_fb",
                  "xdivfb vdd vss fb clk_cnt tspc_div4",
                  f"ccnt clk_cnt 0 {LOGIC_LOAD}",
                  "* PFD as the fb load, its reference held low through the drive's impedance",
                  "vref ref_src 0 0", f"rref ref_src ref {DRIVE_OHM}",
                  "xpfd vdd vss ref fb pfd_up pfd_upb pfd_dn pfd_dnb pfd_wide pfd"]
    else:
        lines += ["* unused bias outputs", f"vsinkcml ib_cml 0 {SINK_V}", f"vsinkc2c ib_c2c 0 {SINK_V}",
                  "vcnt clk_cnt 0 0"]
    return lines


PINS = ["band3", "band2", "band1", "band0", "trim2", "trim1", "trim0", "cp_en", "preset"]


def logic_lines(vdd, image):
    """The controller in Icarus, clk_logic from the bench's own clock through a source
    impedance, and its outputs driven onto the pins with real edges."""
    high = LOGIC_PERIOD / 2 - 30e-12
    return [
        "* controller and host",
        f'.model host d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p',
        f".model to_logic adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:g} t_rise={DRIVE_EDGE:g} t_fall={DRIVE_EDGE:g}",
        f"vclk clk_src 0 pulse(0 {vdd} {LOGIC_PERIOD / 2:g} 30p 30p {high:g} {LOGIC_PERIOD:g})",
        "rclk clk_src clk_logic 100",
        f"cclk clk_logic 0 {LOGIC_LOAD}",
        f"vrst rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 50e-12:g} {vdd})",
        "ain [clk_logic clk_cnt rst_n] [d_clk d_cnt d_rst] to_logic",
        "ahost [d_clk d_cnt d_rst] [" + " ".join(f"d_{pin}" for pin in PINS) + "] host",
        "aout [" + " ".join(f"d_{pin}" for pin in PINS) + "] [" + " ".join(f"s_{pin}" for pin in PINS)
        + "] from_logic",
    ] + [f"r{pin} s_{pin} {pin} {DRIVE_OHM}" for pin in PINS]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def direct_lines(vdd, segments):
    """Band and trim pins from sources that step at the given (time, band, trim) points, the
    band one clk_logic cycle ahead of the trim code as the register writes land. A segment with a
    fourth item False moves band and trim together, as the reset state does."""
    lines = ["* codes driven directly"]
    for index, pin in enumerate(PINS[:7]):
        points = []
        for start, band, trim, *lead in segments:
            if index < 4 and start > 0 and (not lead or lead[0]):
                start -= LOGIC_PERIOD
            level = vdd * (((band << 3 | trim) >> (6 - index)) & 1)
            if not points:
                points.append((0.0, level))
            elif level != points[-1][1]:
                points += [(start, points[-1][1]), (start + DRIVE_EDGE, level)]
        lines += [f"v{pin} s_{pin} 0 {pwl(points)}", f"r{pin} s_{pin} {pin} {DRIVE_OHM}"]
    lines += ["vcp_en s_cp_en 0 0", f"rcp_en s_cp_en cp_en {DRIVE_OHM}",
              f"vpreset s_preset 0 {vdd}", f"rpreset s_preset preset {DRIVE_OHM}"]
    return lines


def transient_lines(step, stop, raw, saved, preset, zero_node):
    return [f".ic v(vcp)={preset:.5f} v(vtune)={preset:.5f} v(xlf.{zero_node})={preset:.5f}",
            ".options method=trap",
            f".tran {step:g} {stop:.6e} 0 {step:g}",
            ".control", "set filetype=binary", "run",
            f"write {raw} {' '.join(saved)}", ".endc", ".end"]


def preset_voltage(header, netlist, vdd, workdir, zero_node):
    """vcp, vtune and the filter's zero node with the preset on and the pump off."""
    lines = ["* Overrides bench: preset operating point", header, netlist,
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "vpd pd 0 0",
             "xbias vdd vss pd ib_vco ib_mil ib_cml ib_c2c ib_cp ib_ob pchg bias"]
    lines += [f"vsink{name} {name} 0 {SINK_V}" for name in ("ib_vco", "ib_mil", "ib_cml", "ib_c2c", "ib_ob")]
    lines += ["vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
              f"vpreset preset 0 {vdd}", "vcpen cp_en 0 0",
              "xcp vdd vss up upb dn dnb vcp ib_cp cp_en preset cp",
              "xlf vcp vtune vss loop_filter",
              ".control", "op", f"print v(vcp) v(vtune) v(xlf.{zero_node})", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", workdir, "preset")
    values = {}
    for name in ("vcp", "vtune", f"xlf.{zero_node}"):
        match = re.search(rf"^v\({re.escape(name)}\)\s*=\s*([0-9.eE+-]+)", log, re.MULTILINE)
        if not match:
            raise MeasureError(f"the preset run printed no v({name})")
        values[name] = float(match.group(1))
    if max(values.values()) - min(values.values()) > 1e-3:
        raise MeasureError(f"the filter is not settled at the operating point: {values}")
    return values["vcp"]


# ---------------------------------------------------------------- band sweep

def band_script(constants):
    """Both overrides and open_loop before power-up ends, so that band 0 lands as the step
    starts and settles from the reset band through the probe, then every other band in turn with
    its mapped trim code, and a read of BAND, TRIM in each plateau."""
    script = Script()
    release = int(np.ceil(RESET_RELEASE / LOGIC_PERIOD))
    start = release + 4
    trim_map = constants["trim_map"]

    # Hold the reset codes through power-up, because an override now reaches the pins at the next
    # edge, and land band 0 on the step's first edge, two words after its writes
    script.write(start, ADDR_BAND_OVR, RESET_BAND)
    script.write(start + 1, ADDR_TRIM_OVR, trim_map[RESET_BAND])
    script.write(start + 2, ADDR_CTRL, BAND_OVERRIDE | TRIM_OVERRIDE | OPEN_LOOP)
    step = release + 2 + constants["POWER_UP_CYCLES"] + 1
    script.write(step - 3, ADDR_BAND_OVR, 0)
    script.write(step - 2, ADDR_TRIM_OVR, trim_map[0])
    run_entry = first_window_end(constants) - constants["MONITOR_CYCLES"]
    script.read(run_entry + 2, ADDR_CODES)
    plan = [(0, step - 3)]
    for band in range(1, BANDS):
        word = run_entry + 2 + BAND_WORDS * band
        script.write(word, ADDR_BAND_OVR, band)
        script.write(word + 1, ADDR_TRIM_OVR, trim_map[band])
        script.read(word + BAND_WORDS // 2 + 2, ADDR_CODES)
        plan.append((band, word))
    stop_word = plan[-1][1] + BAND_WORDS + 2
    return script, plan, stop_word


def code_segments(time_s, raw, vdd, expected):
    """When each expected (band, trim) pair first holds on the pins, from the pin waveforms.
    The first pair is the reset state, which marks the logic's start and is not returned."""
    pins = [raw[f"v({pin})"] for pin in PINS[:7]]
    step = np.median(np.diff(time_s))
    starts = []
    index = 0
    held = None
    for sample in range(0, time_s.size, max(1, int(50e-12 / step))):
        if index >= len(expected):
            break
        levels = [wave[sample] for wave in pins]
        if all(level > 0.9 * vdd or level < 0.1 * vdd for level in levels):
            code = int("".join("1" if level > 0.5 * vdd else "0" for level in levels), 2)
            band, trim = expected[index]
            if code == (band << 3 | trim) and code != held:
                starts.append(time_s[sample])
                index += 1
                held = code
    if len(starts) != len(expected):
        raise MeasureError(f"only {len(starts)} of {len(expected)} code pairs reached the pins")
    return starts[1:]


def initial_code(raw, vdd):
    """The (band, trim) pair on the pins at the first time point."""
    levels = [raw[f"v({pin})"][0] for pin in PINS[:7]]
    if not all(level > 0.9 * vdd or level < 0.1 * vdd for level in levels):
        raise MeasureError("the band and trim pins start between the rails")
    code = int("".join("1" if level > 0.5 * vdd else "0" for level in levels), 2)
    return code >> 3, code & 7


def band_sweep(header, netlist, vdd, workdir, image, constants, preset, zero_node):
    script, _, stop_word = band_script(constants)
    stop = (stop_word + 1) * LOGIC_PERIOD
    saved = ["v(vco_p)", "v(vco_n)", "v(vtune)"] + [f"v({pin})" for pin in PINS]
    trim_map = constants["trim_map"]

    # Run the sweep through the register port
    folder = workdir / "bands_rtl"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "host_script.hex").write_text(script.text())
    deck = (["* Overrides bench: bands through the register port"]
            + analog_core(header, netlist, vdd, dividers=False) + logic_lines(vdd, image)
            + transient_lines(BAND_STEP, stop, "bands.raw", saved, preset, zero_node))
    ngspice.run("\n".join(deck) + "\n", folder, "bands")
    rtl = ngspice.read_raw(folder / "bands.raw")
    reads, _, _ = parse_host_log((folder / "host.log").read_text())
    reset = (RESET_BAND, trim_map[RESET_BAND])
    plan = [reset] + [(band, trim_map[band]) for band in range(BANDS)]
    starts = code_segments(rtl["time"], rtl, vdd, plan)
    progress(f"band codes reached the pins from {starts[0] * 1e9:.1f} to {starts[-1] * 1e9:.1f} ns,"
             f" {cpu_seconds():.0f} s")

    # Run the same codes driven directly at the same times, from the code that the pins held at
    # the start of the run. A bank bit recharges its nodes for tens of ns and the preset holds vtune
    # through the filter, so both runs need the same history, the reset code's arrival included.
    folder = workdir / "bands_direct"
    folder.mkdir(parents=True, exist_ok=True)
    initial = initial_code(rtl, vdd)
    reset_start = code_segments(rtl["time"], rtl, vdd, [initial, reset])[0]
    segments = [(0.0, *initial), (reset_start - DRIVE_EDGE, *reset, False)]
    segments += [(start - DRIVE_EDGE, band, trim_map[band]) for band, start in enumerate(starts)]
    deck = (["* Overrides bench: bands driven directly"]
            + analog_core(header, netlist, vdd, dividers=False) + direct_lines(vdd, segments)
            + transient_lines(BAND_STEP, stop, "bands.raw", saved, preset, zero_node))
    ngspice.run("\n".join(deck) + "\n", folder, "bands")
    direct = ngspice.read_raw(folder / "bands.raw")
    progress(f"direct sweep done, {cpu_seconds():.0f} s")

    # Measure each plateau in both runs
    rows = []
    read_words = sorted(word for word, entry in reads.items() if entry[0] == ADDR_CODES)
    if len(read_words) != BANDS:
        raise MeasureError(f"{len(read_words)} reads of BAND, TRIM in the log, expected {BANDS}")
    for band, start in enumerate(starts):
        following = starts[band + 1] if band + 1 < BANDS else stop
        window = (following - BAND_GUARD - BAND_MEASURE, following - BAND_GUARD)
        if window[0] < start + BAND_SETTLE:
            raise MeasureError(f"band {band} holds only {(following - start) * 1e9:.1f} ns")
        held = pin_code(rtl["time"], [rtl[f"v({pin})"] for pin in PINS[:7]], *window, vdd)
        f_rtl = window_frequency(rtl["time"], rtl["v(vco_p)"] - rtl["v(vco_n)"], *window)
        f_direct = window_frequency(direct["time"], direct["v(vco_p)"] - direct["v(vco_n)"], *window)
        codes = reads[read_words[band]][1]
        rows.append(dict(band=band, f_rtl=f_rtl, f_direct=f_direct, held=held, codes=codes,
                         expected=(trim_map[band] << 4) | band))
    return rows


def judge_bands(rows):
    """Band codes that the transistors or the register read-back did not follow."""
    faults = set(order_faults([row["f_rtl"] for row in rows]))
    for row in rows:
        if row["held"] != (row["band"] << 3 | (row["expected"] >> 4)) or row["codes"] != row["expected"]:
            faults.add(row["band"])
        if abs(row["f_rtl"] / row["f_direct"] - 1) > BAND_TOLERANCE:
            faults.add(row["band"])
    return sorted(faults)


# ---------------------------------------------------------------- trim cases

def trim_cases(trim_map):
    """Each code at the middle band that it serves, then the farthest bands on either side."""
    cases = []
    for code in range(CODES):
        served = [band for band, mapped in enumerate(trim_map) if mapped == code]
        if not served:
            raise MeasureError(f"trim code {code} serves no band")
        cases.append(dict(trim=code, band=served[len(served) // 2], far=False))
    cases.append(dict(trim=0, band=BANDS - 1, far=True))
    cases.append(dict(trim=CODES - 1, band=0, far=True))
    return cases


def trim_script(constants, cases):
    """Codes written so that they land on a window boundary. The first case waits one window,
    because the Gray counter leaves reset only on the second clk_cnt edge after the controller's
    reset synchroniser releases, and a far case waits one window for the dividers to stop. Every
    case is judged in the window after that."""
    script = Script()
    start = int(np.ceil(RESET_RELEASE / LOGIC_PERIOD)) + 4
    window = constants["MONITOR_CYCLES"]
    end = first_window_end(constants) - window
    script.write(start, ADDR_CTRL, BAND_OVERRIDE | TRIM_OVERRIDE | OPEN_LOOP)
    script.write(start + 1, ADDR_BAND_OVR, cases[0]["band"])
    script.write(start + 2, ADDR_TRIM_OVR, cases[0]["trim"])
    cases[0]["land"] = None

    # Clear the probe's divider_fail, which the fast clock sets
    script.write(end + 4, ADDR_STATUS, CLEAR_FLAGS)
    for index, case in enumerate(cases):
        if index > 0:
            script.write(end - 1, ADDR_BAND_OVR, case["band"])
            script.write(end, ADDR_TRIM_OVR, case["trim"])
            case["land"] = end
        if index == 0 or case["far"]:
            end += window
            script.write(end + 4, ADDR_STATUS, CLEAR_FLAGS)
        end += window
        case["end"] = end
        script.read(end - 4, ADDR_CODES)
        script.read(end + 1, ADDR_COUNT)
        script.read(end + 2, ADDR_STATUS)
        script.write(end + 4, ADDR_STATUS, CLEAR_FLAGS)
    return script, end + 6


def miller_kicks(cases):
    """Current pulses into the Miller tank at the start and as each served case's codes land,
    since a balanced deck holds no noise to start a divider. Far cases get none, so that a
    kick's ring never reads as division there."""
    points = [(0.0, 0.0)]
    times = [0.2e-9] + [(case["land"] + 2) * LOGIC_PERIOD for case in cases[1:] if not case["far"]]
    for time in times:
        points += [(time, 0.0), (time + 50e-12, MILLER_KICK_A), (time + MILLER_KICK_S, MILLER_KICK_A),
                   (time + MILLER_KICK_S + 50e-12, 0.0)]
    return f"ikickmil 0 mil_p {pwl(points)}"


def trim_run(header, netlist, vdd, workdir, image, constants, preset, zero_node):
    cases = trim_cases(constants["trim_map"])
    script, stop_word = trim_script(constants, cases)
    stop = (stop_word + 1) * LOGIC_PERIOD
    saved = ["v(vco_p)", "v(vco_n)", "v(mil_p)", "v(mil_n)", "v(fb)", "v(clk_cnt)", "v(vtune)"] + \
            [f"v({pin})" for pin in PINS]
    folder = workdir / "trims"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "host_script.hex").write_text(script.text())
    deck = (["* Overrides bench: trim codes through the register port"]
            + analog_core(header, netlist, vdd, dividers=True) + [miller_kicks(cases)]
            + logic_lines(vdd, image)
            + transient_lines(TRIM_STEP, stop, "trims.raw", saved, preset, zero_node))
    progress(f"trim run: {len(cases)} cases to {stop * 1e9:.0f} ns")
    ngspice.run("\n".join(deck) + "\n", folder, "trims")
    raw = ngspice.read_raw(folder / "trims.raw")
    reads, _, windows = parse_host_log((folder / "host.log").read_text())
    progress(f"trim run done, {cpu_seconds():.0f} s")
    return judge_trims(raw, reads, windows, cases, constants, vdd)


def counted_edges(edges, release_s, guard_s=50e-12):
    """clk_cnt edges that the Gray counter counts: it leaves reset on the first two after release."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("clk_cnt edges are not a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("clk_cnt edges are not in rising order")
    return edges[edges > release_s + guard_s][2:]


def judge_trims(raw, reads, windows, cases, constants, vdd):
    """Each case's state on transistors against COUNT, STATUS and BAND, TRIM as the host read them."""
    time_s = raw["time"]
    ends = dict(windows)
    length = constants["MONITOR_CYCLES"]
    cnt_edges = counted_edges(measure.crossings(time_s, raw["v(clk_cnt)"], vdd / 2, "rise"), RESET_RELEASE)
    for case in cases:
        if case["end"] not in ends:
            raise MeasureError(f"no window ended at word {case['end']}, so the window timing is not as planned")
        end_time = ends[case["end"]]
        sample_stop = end_time - 2 * LOGIC_PERIOD
        sample_start = sample_stop - length * LOGIC_PERIOD
        # Judge the transistors once both codes are on the pins
        start_time = end_time - (length - 3) * LOGIC_PERIOD
        case["state"], case["figures"] = division_state(
            time_s, raw["v(vco_p)"] - raw["v(vco_n)"], raw["v(mil_p)"] - raw["v(mil_n)"], raw["v(fb)"],
            start_time, sample_stop, vdd)
        case["held"] = pin_code(time_s, [raw[f"v({pin})"] for pin in PINS[:7]], start_time, sample_stop, vdd)
        case["expected"] = count_range(cnt_edges, sample_start, sample_stop)
        try:
            case["count"] = reads[case["end"] + 1][1]
            case["status"] = reads[case["end"] + 2][1]
            case["codes"] = reads[case["end"] - 4][1]
        except KeyError:
            raise MeasureError(f"the host log lacks the reads after word {case['end']}") from None
        low, high = case["expected"]
        faults = []
        if case["held"] != (case["band"] << 3 | case["trim"]):
            faults.append("pins")
        if case["codes"] != (case["trim"] << 4 | case["band"]):
            faults.append("BAND, TRIM")
        if not case["far"] and case["state"] != "divides":
            faults.append("no division")
        if case["state"] == "misdivides":
            faults.append("feedback at a wrong rate")
        if not low <= case["count"] <= high:
            faults.append(f"COUNT {case['count']} against {low} to {high}")
        if case["status"] != expected_status(case["count"] == 0):
            flags = [name for name, value in decode_status(case["status"]).items() if value]
            faults.append(f"STATUS {case['status']:02x} ({', '.join(flags) or 'nothing set'})")
        case["faults"] = faults
    return cases


# ---------------------------------------------------------------- main

def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = ngspice.header()
    netlist = ngspice.netlist()
    vdd = vdd_of(header)
    constants = rtl_constants()
    _, pins = filter_elements(included_text(netlist, ROOT))
    progress(f"vdd {vdd} V, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, clk_logic "
             f"{1e-6 / LOGIC_PERIOD:.0f} MHz, window {constants['MONITOR_CYCLES'] * LOGIC_PERIOD * 1e9:.0f} ns")

    # Build the logic and find the preset
    image = compile_logic(workdir)
    preset = preset_voltage(header, netlist, vdd, workdir, pins["zero"])
    progress(f"preset holds vtune at {preset:.4f} V")

    # Sweep the bands through the register port and directly
    rows = band_sweep(header, netlist, vdd, workdir, image, constants, preset, pins["zero"])
    band_faults = judge_bands(rows)
    for row in rows:
        progress(f"band {row['band']:2d}: {row['f_rtl'] / 1e9:.4f} GHz through the port, "
                 f"{row['f_direct'] / 1e9:.4f} GHz driven, read back {row['codes']:02x}"
                 + (" FAULT" if row["band"] in band_faults else ""))

    # Run the trim cases
    cases = trim_run(header, netlist, vdd, workdir, image, constants, preset, pins["zero"])
    for case in cases:
        figures = case["figures"]
        progress(f"trim {case['trim']} band {case['band']:2d}: {case['state']} at"
                 f" {figures['f_vco'] / 1e9:.4f} GHz, Miller {figures['swing_mv']:.0f} mV,"
                 f" {figures['fb_edges']} fb edges, COUNT {case['count']}"
                 f" ({case['expected'][0]} to {case['expected'][1]}), STATUS {case['status']:02x}"
                 + (f", FAULT {', '.join(case['faults'])}" if case["faults"] else ""))
    silent = [case for case in cases if case["state"] == "silent"]
    if not silent:
        progress("every far case divides at this corner, so no override reads a zero count here")
    served = [case for case in cases if not case["far"]]

    deviation, worst = worst_deviation([row["f_rtl"] for row in rows], [row["f_direct"] for row in rows])
    progress(f"the sweeps differ most at band {worst}, by {100 * deviation:.3f} %")
    report("errors", len(band_faults) + sum(1 for case in cases if case["faults"]))
    report("band_errors", len(band_faults))
    report("trim_errors", sum(1 for case in cases if case["faults"]))
    report("band00_ghz", rows[0]["f_rtl"] / 1e9)
    report("band15_ghz", rows[-1]["f_rtl"] / 1e9)
    report("band_deviation_pct", 100 * deviation)
    report("cases", len(rows) + len(cases))
    report("silent_cases", len(silent))
    report("count_min", min(case["count"] for case in served))
    report("preset_v", preset)
    report("logic_mhz", 1e-6 / LOGIC_PERIOD)
    report("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"overrides bench failed: {error}", file=sys.stderr)
        sys.exit(1)
