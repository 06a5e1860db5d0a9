"""Closed-loop decks shared by the transistor loop bench and the behavioural loop"""
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "vco", "miller_core", "cml_div2", "cml2cmos", "tspc_div8", "tspc_div4",
         "pfd", "cp", "loop_filter", "outbuf"]
RATIO = 32
TRIM_MAP = [0, 1, 1, 2, 2, 3, 3, 3, 4, 5, 5, 5, 6, 6, 7, 7]
PD_RELEASE = 60e-9
# 30 points a 4.8 GHz cycle: the loop's CPU time scales with it, and trap's frequency warping of
# 0.4 % at this step is common to the band pick and the loop, which use the same step.
MAX_STEP = 7e-12
REFERENCE_RANGE = (146.9e6, 153.1e6)
COIL_OF = {"ind_vco": "vco", "ind_mil": "miller_core"}
# A sine of 48 PWL points a period carries 99.9 % of its amplitude in the fundamental, and its
# peaks fall on points
RIPPLE_POINTS = 48


def core_variant(behavioural, name="pll_core_mix"):
    """pll_core with the named cells replaced by their behavioural views."""
    text = (ROOT / "spice" / "pll_core.spice").read_text()
    unknown = set(behavioural) - set(CELLS)
    if unknown:
        raise ValueError(f"no such cells: {sorted(unknown)}")
    lines = []
    for line in text.splitlines():
        fields = line.split()

        # Point a relative include at the spice folder, since the variant is written elsewhere
        if len(fields) == 2 and fields[0].lower() == ".include" and not Path(fields[1]).is_absolute():
            line = f".include {ROOT / 'spice' / fields[1]}"
        elif fields and fields[0].lower().startswith("x") and fields[-1] in behavioural:
            fields[-1] += "_behav"
            line = " ".join(fields)
        elif fields and fields[0].lower().startswith("x") and COIL_OF.get(fields[-1]) in behavioural:
            # a behavioural block drives its own outputs, so its coil goes too
            line = "* " + line
        line = re.sub(r"\bpll_core\b", name, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def reference_source(fref, first_edge, step_time, step, start=0.0, sharpness=20):
    """A square reference with smooth edges (about 120 ps from 10 to 90 %) whose edges from
    step_time on come step later, held at exactly 0 V until about 0.4 ns before start. step_time
    and start must fall in low or flat parts of the wave. A behavioural source sets no
    breakpoints, and PWL corners had stalled the time step at reference edges."""
    return (f"bref refsrc 0 v = {{vdd}} * 0.25 * (1 + tanh((time - {start:.9e}) / 20e-12)) * "
            f"(1 + tanh({sharpness} * sin(2 * pi * "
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


def supply_source(ramp, ripple=None, points=RIPPLE_POINTS):
    """The supply: a ramp to vdd, and from ripple = (start, frequency, peak-to-peak) on a sine
    about vdd, one period of PWL points that repeats to the end of the run."""
    if ripple is None:
        return f"vdd vdd 0 pwl(0 0 {ramp:.3e} {{vdd}})"
    start, frequency, swing = ripple
    if not (start > ramp and frequency > 0 and swing > 0):
        raise ValueError("the ripple must start after the ramp, with a positive frequency and swing")
    corners = [f"0 0 {ramp:.3e} {{vdd}} {start:.9e} {{vdd}}"]
    for index in range(1, points + 1):
        offset = 0.5 * swing * np.sin(2 * np.pi * index / points)
        level = f"{{vdd{offset:+.6e}}}" if index % (points // 2) else "{vdd}"
        corners.append(f"{start + index / (points * frequency):.9e} {level}")
    return f"vdd vdd 0 pwl({' '.join(corners)} r={start:.9e})"


def loop_deck(*, title, includes, core, band, trim, vtune, fref, first_edge, enable_time,
              step_time, step, stop, start=0.0, ramp=50e-9, pd_release=PD_RELEASE, max_step=MAX_STEP,
              raw="loop.raw", filter_node="zero", ripple=None, extra_saved=()):
    """A closed-loop deck: supply ramp, preset codes and vtune, reference with a phase step, and
    supply ripple where asked for. extra_saved names more node voltages to write."""
    include_lines = "\n".join(f".include {path}" for path in includes)
    saved = " ".join(["v(ref)", "v(xcore.fb)", "v(xcore.vtune)", "v(outp)", "v(outn)", "v(vdd)", "i(vdd)",
                      "v(wide_pulse)", "v(xcore.up)", "v(xcore.dn)", "v(xcore.vcp)",
                      f"v(xcore.xlf.{filter_node})"] + [f"v({node})" for node in extra_saved])
    return f"""{title}
{include_lines}

* supply, codes and controls
{supply_source(ramp, ripple)}
{code_sources(band, trim, ramp)}
vpd pd 0 pwl(0 0 {ramp:.3e} {{vdd}} {pd_release:.4e} {{vdd}} {pd_release + 100e-12:.6e} 0)
vpreset preset 0 0
vcpen cp_en 0 pwl(0 0 {enable_time:.9e} 0 {enable_time + 50e-12:.9e} {{vdd}})

* reference through its source impedance
{reference_source(fref, first_edge, step_time, step, start)}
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
.save {saved}

.control
tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}
write {raw} {saved}
.endc
.end
"""


def filtered_figures(time, wave, nodes, window):
    """Each filtered node at the end of the window (V) and its change over the window (mV),
    named after the node without the core's instance."""
    from startmeasure import end_change

    figures = {}
    for node in nodes:
        final, change = end_change(time, wave[f"v({node})"], window[1] - window[0], end=window[1])
        name = node.split(".", 1)[1].replace(".", "_") if node.startswith("xcore.") else node.replace(".", "_")
        figures[f"{name}_v"] = final
        figures[f"{name}_change_mv"] = change * 1e3
    return figures


def run_closed_loop(run, workdir, *, includes, core, band, trim, vtune, fref, step=100e-12,
                    enable_time=300e-9, lead=200e-9, settle_budget=0.25e-6, judged=1.0e-6,
                    tolerance=10e-12, filter_node="zero", max_step=MAX_STEP, ripple=None, report=print,
                    filtered=(), start_error=0.0):
    """Align the reference to the free-running feedback, close the loop, let it settle for lead,
    step the reference and judge the microsecond after the settling budget. With ripple =
    (frequency, peak-to-peak, settle, read) the supply then carries the ripple, and the output's
    time deviation is read once it has run for settle. The first reference edge leads the
    feedback edge by start_error, the pump's own lock offset, so that the loop closes at its
    equilibrium. run(deck, workdir, name) runs ngspice.
    Returns the figures and the trace that the step comparison needs."""
    from ngspice import read_raw
    from measure import crossings
    from loopmeasure import (lock_verdict, mean_power, phase_error, pulse_widths, reference_edges,
                             settle_time, startup_time, time_deviation, tone_amplitude, tuning_gain)

    common = dict(title="* WISKA closed loop", includes=includes, core=core, band=band,
                  trim=trim, vtune=vtune, filter_node=filter_node, max_step=max_step)
    period = 1.0 / fref

    # Find the feedback phase with the pump off. The reference stays at 0 V until the loop
    # closes, in this run and the next, so that both runs are the same up to that point: a
    # reference running from the start changes how the dividers come up, and the feedback phase
    # then differs between the runs by several oscillator cycles.
    report(f"free run to {enable_time * 1e9:.0f} ns, band {band}, trim {trim}, vtune {vtune:.3f} V")
    deck = loop_deck(**common, fref=fref, first_edge=period, enable_time=1.0, step_time=1.0, step=0.0,
                     stop=enable_time, start=1.0, raw="align.raw")
    run(deck, workdir, "align")
    wave = read_raw(Path(workdir) / "align.raw")
    fb = crossings(wave["time"], wave["v(xcore.fb)"], 0.9, "rise")
    startup = startup_time(fb, PD_RELEASE)
    report(f"steady feedback {startup * 1e9:.1f} ns after pd falls")
    fb = fb[fb >= enable_time - 100e-9]
    if fb.size < 7:
        raise RuntimeError(f"only {fb.size} feedback edges before the pump starts")
    fb_period = (fb[-1] - fb[-7]) / 6
    report(f"free-running feedback {1e-6 / fb_period:.3f} MHz against {fref * 1e-6:.3f} MHz")

    # Take the reference at the free-running frequency where the range allows, so that the
    # preset vtune is near the lock value and the loop closes on a small phase error
    fref = float(np.clip(1.0 / fb_period, *REFERENCE_RANGE))
    period = 1.0 / fref
    align = fb[-1]
    first_edge = align - start_error - np.floor((align - start_error - 20e-9) / period) * period
    report(f"reference {fref * 1e-6:.3f} MHz, its first edge {start_error * 1e12:+.1f} ps before the feedback's")

    # Start the reference with its first edge on the last feedback edge, enable the pump once
    # that edge has reset the PFD, let the loop settle, step the reference, settle again and
    # judge. The bias cell and the pump's leakage still move the free-running frequency when
    # the pump starts, so the step must come after the loop has taken them up.
    step_time = align + lead
    stop = step_time + settle_budget + judged + period
    run_stop, supply = stop, None
    if ripple is not None:
        ripple_hz, ripple_pp, ripple_settle, ripple_read = ripple
        read = (stop + ripple_settle, stop + ripple_settle + ripple_read)
        run_stop, supply = read[1] + period, (stop, ripple_hz, ripple_pp)
        report(f"ripple of {ripple_pp * 1e3:.0f} mV pk-pk at {ripple_hz * 1e-6:.0f} MHz from "
               f"{stop * 1e9:.0f} ns, read from {read[0] * 1e9:.0f} to {read[1] * 1e9:.0f} ns")
    report(f"closed from {align * 1e9:.1f} ns, step at {step_time * 1e9:.1f} ns, judged to {stop * 1e9:.0f} ns, "
           f"stop {run_stop * 1e9:.0f} ns")
    deck = loop_deck(**common, fref=fref, first_edge=first_edge, enable_time=align + period / 4,
                     step_time=step_time - period / 4, step=step, stop=run_stop, start=align - period / 4,
                     raw="loop.raw", ripple=supply, extra_saved=filtered)
    run(deck, workdir, "loop")
    wave = read_raw(Path(workdir) / "loop.raw")
    time = wave["time"]
    ref_all = reference_edges(fref, first_edge, run_stop, step_time - period / 4, step)
    fb = crossings(time, wave["v(xcore.fb)"], 0.9, "rise")
    fb = fb[fb > align - period / 2]
    ref = ref_all[(ref_all > align - period / 2) & (ref_all < stop - period)]
    errors = phase_error(ref, fb)
    window = (stop - period - judged, stop - period)
    final = np.mean(errors[ref >= window[0]]) if np.any(ref >= window[0]) else np.nan

    # Settling after the step, from the error just before it
    after = ref >= step_time - period / 4
    before = (ref < step_time - period / 4) & (ref >= step_time - period / 4 - 6 * period)
    if before.sum() < 6 or after.sum() < 2:
        raise RuntimeError("too few reference edges around the step")
    baseline = float(np.mean(errors[before]))
    settled_at = settle_time(ref[after], errors[after], final, tolerance)
    locked, worst, ppm = lock_verdict(ref_all, fb, time, wave["v(outp)"] - wave["v(outn)"], fref,
                                      RATIO, window)
    locked = locked and settled_at <= window[0]
    power = mean_power(time, wave["v(vdd)"], wave["i(vdd)"], window)

    figures = {
        "locked": int(locked),
        "fref_mhz": fref * 1e-6,
        "startup_ns": startup * 1e9,
        "settle_ns": (settled_at - step_time) * 1e9,
        "static_error_ps": final * 1e12,
        "pre_step_error_ps": baseline * 1e12,
        "worst_edge_ps": worst * 1e12,
        "freq_error_ppm": ppm,
        "power_mw": power * 1e3,
        "stop_us": run_stop * 1e6,
    }
    figures.update(filtered_figures(time, wave, filtered, window))
    trace = dict(ref=ref, error=errors, step_time=step_time, baseline=baseline,
                 window=np.array(window), fref=fref, step=step, time=time, vcp=wave["v(xcore.vcp)"],
                 zero=wave[f"v(xcore.xlf.{filter_node})"], vtune=wave["v(xcore.vtune)"], failure=None)

    # Keep the lock figures when a lock-point measurement fails, so that the caller can still
    # print them before it stops
    try:
        # Kvco from the step's own vtune excursion. A slow drift of the oscillator that the loop
        # follows with vtune enters this fit as tuning
        kvco = tuning_gain(time, wave["v(xcore.vtune)"], wave["v(outp)"] - wave["v(outn)"],
                           (step_time - 100e-9, step_time + 300e-9))

        # Ripple at the reference rate, lock voltage and PFD overlap in the judged window
        inside = (time >= window[0]) & (time <= window[1])
        reference_tone = tone_amplitude(time, wave["v(xcore.vtune)"], fref, window)
        vtune_lock = np.trapezoid(wave["v(xcore.vtune)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
        widths = []
        for name in ("v(xcore.up)", "v(xcore.dn)"):
            pulses = pulse_widths(time[inside], wave[name][inside], 0.9)
            if pulses.size < 10:
                raise RuntimeError(f"only {pulses.size} {name} pulses in the judged window")
            widths.append(float(np.median(pulses)))
    except (RuntimeError, ValueError) as failure:
        trace["failure"] = str(failure)
        return figures, trace

    trace.update(vtune_lock=float(vtune_lock), reset=min(widths), kvco=kvco, vtune_ref=reference_tone)
    figures.update(vtune_lock_v=vtune_lock, kvco_step_mhz_per_v=kvco * 1e-6, vtune_ref_mv=reference_tone * 1e3,
                   reset_ps=min(widths) * 1e12)

    # Read the output's time deviation under the ripple, each edge against an ideal clock
    if ripple is not None:
        try:
            edges = crossings(time, wave["v(outp)"] - wave["v(outn)"], 0.0, "rise")
            _, deviation, amplitude, _ = time_deviation(edges, *read, ripple_hz)
            held, held_worst, _ = lock_verdict(ref_all, fb, time, wave["v(outp)"] - wave["v(outn)"], fref,
                                               RATIO, read)
            figures.update(ripple_dj_pp_ps=2 * amplitude * 1e12,
                           ripple_tie_pp_ps=float(np.ptp(deviation)) * 1e12,
                           ripple_locked=int(held), ripple_worst_edge_ps=held_worst * 1e12,
                           ripple_vtune_mv=tone_amplitude(time, wave["v(xcore.vtune)"], ripple_hz, read) * 1e3)
            report(f"under ripple: {figures['ripple_dj_pp_ps']:.2f} ps pk-pk at {ripple_hz * 1e-6:.0f} MHz, "
                   f"{figures['ripple_tie_pp_ps']:.2f} ps raw pk-pk, locked {int(held)}")
        except ValueError as failure:
            trace["failure"] = f"ripple window: {failure}"

    return figures, trace


def filter_elements(netlist, cell="loop_filter"):
    """The filter's kit devices by role (r1, c1, c2, r3), each a list of (line, nodes), read from
    the subcircuit's topology: R3 from vcp to vtune, C2 from vcp to vss, R1 from vcp to the zero
    node and C1 from there to vss."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no {cell} subcircuit in the netlist")
    pins = match.group(1).split()
    if len(pins) != 3:
        raise ValueError(f"{cell} has pins {pins}, expected vcp vtune vss")
    vcp, vtune, vss = pins
    body = re.sub(r"\n\+", " ", match.group(2))
    roles = {"r1": [], "c1": [], "c2": [], "r3": []}
    zero = None
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        if not fields[0].lower().startswith("x") or model is None:
            raise ValueError(f"{cell}: not a kit device: {line.strip()}")
        nodes = fields[1:fields.index(model)]
        if "__res" in model:
            devices.append(("r", set(nodes[:2]), line.strip(), nodes))
        elif "__cap" in model:
            devices.append(("c", set(nodes[:2]), line.strip(), nodes))
        else:
            raise ValueError(f"{cell}: unexpected device {model}")
    for kind, ends, line, nodes in devices:
        if kind == "r" and ends == {vcp, vtune}:
            roles["r3"].append((line, nodes))
        elif kind == "r" and vcp in ends:
            other = (ends - {vcp}).pop()
            if zero not in (None, other):
                raise ValueError(f"{cell}: two zero nodes, {zero} and {other}")
            zero = other
            roles["r1"].append((line, nodes))
        elif kind == "c" and ends == {vcp, vss}:
            roles["c2"].append((line, nodes))
    for kind, ends, line, nodes in devices:
        if kind == "c" and ends == {zero, vss}:
            roles["c1"].append((line, nodes))
    placed = sum(len(items) for items in roles.values())
    if placed != len(devices) or not all(roles.values()):
        raise ValueError(f"{cell}: topology not understood ({placed} of {len(devices)} devices placed)")
    return roles, dict(vcp=vcp, vtune=vtune, vss=vss, zero=zero)


def filter_deck(header, cells, roles, pins, bias, frequency=1e3):
    """An AC deck that places each filter role alone between two sources at the lock voltage
    (vss side at 0) and echoes its resistance or capacitance."""
    lines = ["* WISKA loop filter elements", f".include {header}", f".include {cells}"]
    control = []
    for role, items in roles.items():
        far = "0" if role.startswith("c") else f"{role}_b"
        lines.append(f"v{role}a {role}_a 0 dc {bias:.4f} ac 1")
        if far != "0":
            lines.append(f"v{role}b {role}_b 0 dc {bias:.4f}")
        for index, (line, nodes) in enumerate(items):
            fields = line.split()
            first = {pins["vcp"]: f"{role}_a"}
            if role == "c1":
                first = {pins["zero"]: f"{role}_a"}
            mapped = [first.get(node, "0" if node == pins["vss"] else far) for node in nodes]
            fields = [f"{fields[0]}_{role}{index}"] + mapped + fields[1 + len(nodes):]
            lines.append(" ".join(fields))
        current = f"v{role}a#branch"
        if role.startswith("r"):
            control.append(f"let {role}_value = 1 / abs(real({current}))")
        else:
            control.append(f"let {role}_value = abs(imag({current})) / (2 * pi * {frequency:g})")
        control.append(f'echo "element {role} $&{role}_value"')
    return "\n".join(lines + [".control", f"ac lin 1 {frequency:g} {frequency:g}"] + control
                     + [".endc", ".end"]) + "\n"


def pump_deck(header, cells, vtune, stop=700e-9, ramp=50e-9, raw="pump.raw"):
    """Two pumps, one held up and one held down, into vcp at vtune, each fed by its own bias cell."""
    return f"""* WISKA pump current at the lock voltage
.include {header}
.include {cells}
vdd vdd 0 pwl(0 0 {ramp:.3e} {{vdd}})
vpd pd 0 pwl(0 0 {ramp:.3e} {{vdd}} {PD_RELEASE:.4e} {{vdd}} {PD_RELEASE + 100e-12:.6e} 0)
vhigh high 0 pwl(0 0 {ramp:.3e} {{vdd}})
xbiasup vdd 0 pd up_vco up_mil up_cml up_c2c ib_up up_ob up_pchg bias
xbiasdn vdd 0 pd dn_vco dn_mil dn_cml dn_c2c ib_dn dn_ob dn_pchg bias
vsinkup0 up_vco 0 0.65
vsinkup1 up_mil 0 0.65
vsinkup2 up_cml 0 0.65
vsinkup3 up_c2c 0 0.65
vsinkup4 up_ob 0 0.65
vsinkdn0 dn_vco 0 0.65
vsinkdn1 dn_mil 0 0.65
vsinkdn2 dn_cml 0 0.65
vsinkdn3 dn_c2c 0 0.65
vsinkdn4 dn_ob 0 0.65
xup vdd 0 high 0 0 high vcpup ib_up high 0 cp
xdn vdd 0 0 high high 0 vcpdn ib_dn high 0 cp
vcpup vcpup 0 {vtune:.4f}
vcpdn vcpdn 0 {vtune:.4f}
.options method=trap
.control
tran 1n {stop:.3e} 0 1n
write {raw} i(vcpup) i(vcpdn)
.endc
.end
"""
