"""Closed-loop decks shared by the transistor loop bench and the behavioural loop"""
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "vco", "miller_core", "cml_div2", "cml2cmos", "tspc_div8", "tspc_div4",
         "pfd", "cp", "loop_filter", "outbuf"]
RATIO = 32
TRIM_MAP = [0, 0, 0, 1, 1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 7]
PD_RELEASE = 60e-9
# 35 points a 4.8 GHz cycle: the loop's CPU time scales with it, and trap's frequency warping of
# 0.3 % at this step is common to the band pick and the loop, which use the same step.
MAX_STEP = 6e-12
REFERENCE_RANGE = (146.9e6, 153.1e6)
COIL_OF = {"ind_vco": "vco", "ind_mil": "miller_core"}


def core_variant(behavioural, name="pll_core_mix"):
    """pll_core with the named cells replaced by their behavioural views."""
    text = (ROOT / "spice" / "pll_core.spice").read_text()
    unknown = set(behavioural) - set(CELLS)
    if unknown:
        raise ValueError(f"no such cells: {sorted(unknown)}")
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in behavioural:
            fields[-1] += "_behav"
            line = " ".join(fields)
        elif fields and fields[0].lower().startswith("x") and COIL_OF.get(fields[-1]) in behavioural:
            # a behavioural block drives its own outputs, so its coil goes too
            line = "* " + line
        line = re.sub(r"\bpll_core\b", name, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def reference_source(fref, first_edge, step_time, step, sharpness=20):
    """A square reference with smooth edges (about 120 ps from 10 to 90 %) whose edges from
    step_time on come step later. step_time must fall in a flat part of the wave. A behavioural
    source sets no breakpoints, and PWL corners had stalled the time step at reference edges."""
    return (f"bref refsrc 0 v = {{vdd}} * 0.5 * (1 + tanh({sharpness} * sin(2 * pi * "
            f"({fref:.9e} * (time - {first_edge:.9e}) - (time > {step_time:.9e} ? {step * fref:.9e} : 0)))))")


def code_sources(band, trim, ramp):
    """Band and trim bits as sources that follow the supply ramp."""
    lines = []
    for bit in range(4):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines.append(f"vband{bit} band{bit} 0 pwl(0 0 {ramp:.3e} {level})")
    for bit in range(3):
        level = "{vdd}" if (trim >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} 0 pwl(0 0 {ramp:.3e} {level})")
    return "\n".join(lines)


def loop_deck(*, title, includes, core, band, trim, vtune, fref, first_edge, enable_time,
              step_time, step, stop, ramp=50e-9, pd_release=PD_RELEASE, max_step=MAX_STEP, raw="loop.raw",
              filter_node="zero"):
    """A closed-loop deck: supply ramp, preset codes and vtune, reference with a phase step."""
    include_lines = "\n".join(f".include {path}" for path in includes)
    return f"""{title}
{include_lines}

* supply, codes and controls
vdd vdd 0 pwl(0 0 {ramp:.3e} {{vdd}})
{code_sources(band, trim, ramp)}
vpd pd 0 pwl(0 0 {ramp:.3e} {{vdd}} {pd_release:.4e} {{vdd}} {pd_release + 100e-12:.6e} 0)
vpreset preset 0 0
vcpen cp_en 0 pwl(0 0 {enable_time:.9e} 0 {enable_time + 50e-12:.9e} {{vdd}})

* reference through its source impedance
{reference_source(fref, first_edge, step_time, step)}
rref refsrc ref 50

xcore vdd 0 ref pd band3 band2 band1 band0 trim2 trim1 trim0 cp_en preset outp outn
+ clk_logic clk_cnt wide_pulse {core}
cloadp outp 0 100f
cloadn outn 0 100f
cwide wide_pulse 0 5f
clogic clk_logic 0 5f
ccnt clk_cnt 0 5f

.ic v(xcore.vtune)={vtune:.4f} v(xcore.vcp)={vtune:.4f} v(xcore.xlf.{filter_node})={vtune:.4f}
.options method=trap klu vntol=1e-5 abstol=1e-10

.control
tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}
write {raw} v(ref) v(xcore.fb) v(xcore.vtune) v(outp) v(outn) v(vdd) i(vdd) v(wide_pulse)
.endc
.end
"""


def run_closed_loop(run, workdir, *, includes, core, band, trim, vtune, fref, step=100e-12,
                    enable_time=250e-9, step_delay=0.0, settle_budget=0.4e-6, judged=1.0e-6,
                    tolerance=10e-12, filter_node="zero", max_step=MAX_STEP, report=print):
    """Align the reference to the free-running feedback, close the loop, step the reference and
    judge the last microsecond. run(deck, workdir, name) runs ngspice."""
    from ngspice import read_raw
    from measure import crossings
    from loopmeasure import (lock_verdict, mean_power, phase_error, reference_edges, settle_time,
                             startup_time)

    common = dict(title="* WISKA closed loop", includes=includes, core=core, band=band,
                  trim=trim, vtune=vtune, filter_node=filter_node, max_step=max_step)
    period = 1.0 / fref

    # Find the feedback phase with the pump off
    report(f"loop: free run to {enable_time * 1e9:.0f} ns, band {band}, trim {trim}, vtune {vtune:.3f} V")
    deck = loop_deck(**common, fref=fref, first_edge=period, enable_time=1.0, step_time=1.0, step=0.0,
                     stop=enable_time, raw="align.raw")
    run(deck, workdir, "align")
    wave = read_raw(Path(workdir) / "align.raw")
    fb = crossings(wave["time"], wave["v(xcore.fb)"], 0.9, "rise")
    startup = startup_time(fb, PD_RELEASE)
    report(f"loop: steady feedback {startup * 1e9:.1f} ns after pd falls")
    fb = fb[fb >= enable_time - 100e-9]
    if fb.size < 7:
        raise RuntimeError(f"only {fb.size} feedback edges before the pump starts")
    fb_period = (fb[-1] - fb[-7]) / 6
    report(f"loop: free-running feedback {1e-6 / fb_period:.3f} MHz against {fref * 1e-6:.3f} MHz")

    # Take the reference at the free-running frequency where the range allows, so that the
    # preset vtune is the lock value and the loop starts from a pure phase error
    fref = float(np.clip(1.0 / fb_period, *REFERENCE_RANGE))
    period = 1.0 / fref
    align = fb[-1]
    first_edge = align - np.floor((align - 20e-9) / period) * period
    report(f"loop: reference {fref * 1e-6:.3f} MHz")

    # Close the loop, step the reference, settle, judge
    step_time = align + step_delay
    stop = step_time + settle_budget + judged + period
    report(f"loop: closed from {align * 1e9:.1f} ns, step at {step_time * 1e9:.1f} ns, stop {stop * 1e9:.0f} ns")
    deck = loop_deck(**common, fref=fref, first_edge=first_edge, enable_time=align - period / 4,
                     step_time=step_time - period / 4, step=step, stop=stop, raw="loop.raw")
    run(deck, workdir, "loop")
    wave = read_raw(Path(workdir) / "loop.raw")
    time = wave["time"]
    ref_all = reference_edges(fref, first_edge, stop, step_time - period / 4, step)
    fb = crossings(time, wave["v(xcore.fb)"], 0.9, "rise")
    fb = fb[fb > align - period / 2]
    ref = ref_all[(ref_all > align - period / 2) & (ref_all < stop - period)]
    errors = phase_error(ref, fb)
    window = (stop - period - judged, stop - period)
    final = np.mean(errors[ref >= window[0]]) if np.any(ref >= window[0]) else np.nan
    after = ref >= step_time - period / 2
    settled_at = settle_time(ref[after], errors[after], final, tolerance)
    locked, worst, ppm = lock_verdict(ref_all, fb, time, wave["v(outp)"] - wave["v(outn)"], fref,
                                      RATIO, window)
    locked = locked and settled_at <= window[0]
    power = mean_power(time, wave["v(vdd)"], wave["i(vdd)"], window)
    np.savez(Path(workdir) / "phase_error.npz", ref=ref, error=errors, step_time=step_time,
             window=np.array(window))
    return {
        "locked": int(locked),
        "fref_mhz": fref * 1e-6,
        "startup_ns": startup * 1e9,
        "settle_ns": (settled_at - step_time) * 1e9,
        "static_error_ps": final * 1e12,
        "worst_edge_ps": worst * 1e12,
        "freq_error_ppm": ppm,
        "power_mw": power * 1e3,
        "stop_us": stop * 1e6,
    }
