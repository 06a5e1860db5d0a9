"""Phase-noise sources of the loop"""
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import ngspice  # noqa: E402
from benchutil import Progress, cpu_seconds, vdd_of  # noqa: E402
from loopdeck import RATIO, ROOT, TRIM_MAP, reference_source  # noqa: E402

KICKS = 20
# The phase that a kick leaves through the amplitude (AM to PM) decays by about 0.6 a cycle, so
# ten cycles bring it below 2 % of the kick's own shift before the next kick.
CYCLES_PER_KICK = 10
KICK_CHARGE_C = 10e-15
KICK_HALF_WIDTH_S = 2e-12
SETTLE_S = 8e-9
STEPS_PER_CYCLE = 200
ISF_HARMONICS = 3
BIAS_POINTS = 24
SETTLED_FRACTION = 0.02
DIVIDER_STEP_S = 3e-12
# Two feedback periods and the dividers' start, so that two feedback edges fall in the run
# whatever state the divide-by-8 starts in.
DIVIDER_STOP_S = 16e-9
DIVIDER_SOURCE_OHM = 100
NOISE_SWEEP = "dec 3 1e3 1e10"
WHITE_HZ = 1e9
MAX_LAG_S = 200e-12
OPEN_OHM = 1e12
SHORT_OHM = 1e-3


class NoiseError(ValueError):
    pass


say = Progress("noise")


# ---------------------------------------------------------------- feedback path

# Each node on the way from the Miller output to the PFD outputs. The Miller output is judged with
# the nodes that drive its devices held. Every other node is judged with the whole circuit held as
# it stands when the node switches, which settles every latch, and only the listed stack, mirror and
# bias nodes left free, so that their devices' noise still reaches the node. Pairs are differential.
MILLER_NODE = ("miller", ("mil_p", "mil_n"),
               ("vco_p", "vco_n", "xmil.lgp", "xmil.lgn", "xmil.rfp", "xmil.rfn"))

DIVIDER_NODES = [
    ("cml_div2", ("cml_p", "cml_n"), ("xcml.str", "xcml.sho", "xcml.ts", "ib_cml")),
    ("cml2cmos", ("xc2c.x",), ("xc2c.d1", "xc2c.d2", "xc2c.y", "xc2c.tail", "ib_c2c")),
    ("cml2cmos", ("xc2c.z",), ()),
    ("cml2cmos", ("clk_hs",), ()),
    ("tspc_div8", ("xdiv8.b1",), ("xdiv8.c1",)),
    ("tspc_div8", ("xdiv8.q1",), ("xdiv8.e1",)),
    ("tspc_div8", ("xdiv8.b2",), ("xdiv8.c2",)),
    ("tspc_div8", ("xdiv8.q2",), ("xdiv8.e2",)),
    ("tspc_div8", ("xdiv8.b3",), ("xdiv8.c3",)),
    ("tspc_div8", ("xdiv8.q3",), ("xdiv8.e3",)),
    ("tspc_div8", ("xdiv8.pre1",), ()),
    ("tspc_div8", ("xdiv8.pre2",), ()),
    ("tspc_div8", ("fb",), ()),
]

FEEDBACK_PFD_NODES = [
    ("pfd", ("xpfd.fb_n",), ()),
    ("pfd", ("xpfd.d1",), ("xpfd.d1_s0",)),
    ("pfd", ("xpfd.d4",), ("xpfd.d4_s0", "xpfd.d4_s1")),
    ("pfd", ("xpfd.d_tg",), ()),
    ("pfd", ("dn",), ()),
]

REFERENCE_PFD_NODES = [
    ("pfd", ("xpfd.ref_n",), ()),
    ("pfd", ("xpfd.u1",), ("xpfd.u1_s0",)),
    ("pfd", ("xpfd.u4",), ("xpfd.u4_s0", "xpfd.u4_s1")),
    ("pfd", ("xpfd.u_pre",), ()),
    ("pfd", ("upb",), ()),
]

# Nodes that a source drives in the feedback path deck
DRIVEN = {"vdd", "pd", "srcp", "srcn", "refsrc", "en", "preset", "vcp", "noisein"}


# ---------------------------------------------------------------- small helpers

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NoiseError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def coil_inductance(path):
    """Total series inductance between the two ends of a pi-model coil."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "l":
            total += spice_number(fields[3])
    if total <= 0:
        raise NoiseError(f"{path} holds no inductor")
    return total


def temperature_of(header):
    match = re.search(r"^\s*\.temp\s+([-0-9.eE+]+)", header, re.IGNORECASE | re.MULTILINE)
    return 273.15 + (float(match.group(1)) if match else 27.0)


def node_label(nodes):
    return ",".join(nodes)


def raw_or_fail(path):
    if not Path(path).is_file():
        raise NoiseError(f"ngspice wrote no {Path(path).name}")
    return ngspice.read_raw(path)


# ---------------------------------------------------------------- ISF from charge kicks

def kick_schedule(period_s, kicks=KICKS, cycles=CYCLES_PER_KICK, start_s=SETTLE_S):
    """Kick times, one every few cycles and each a little later in its cycle, and signs. The signs
    alternate so that the kicked run never strays far from the unkicked one."""
    fractions = (np.arange(kicks) + 0.5) / kicks
    times = start_s + (np.arange(kicks) * cycles + fractions) * period_s
    signs = np.where(np.arange(kicks) % 2 == 0, 1.0, -1.0)
    return times, signs


def kick_source(times, signs, charge=KICK_CHARGE_C, half_width=KICK_HALF_WIDTH_S):
    """PWL current of triangular kicks, each carrying charge into vco_p and out of vco_n."""
    peak = charge / half_width
    points = ["0 0"]
    for time, sign in zip(times, signs):
        points += [f"{time - half_width:.6e} 0", f"{time:.6e} {sign * peak:.6e}", f"{time + half_width:.6e} 0"]
    return "ikick vco_n vco_p pwl(" + " ".join(points) + ")"


def oscillator_lines(band, trim, vtune):
    codes = [f"vband{bit} band{bit} 0 {{{'vdd' if (band >> bit) & 1 else 0}}}" for bit in range(4)]
    codes += [f"vtrim{bit} trim{bit} 0 {{{'vdd' if (trim >> bit) & 1 else 0}}}" for bit in range(3)]
    return "\n".join(codes + [
        "vdd vdd 0 {vdd}",
        "vpd pd 0 0",
        f"vtune vtune 0 {vtune:.4f}",
        "xbias vdd 0 pd ib_vco ib_mil ib_cml ib_c2c ib_cp ib_ob pchg bias",
        "xvco vdd 0 vtune band3 band2 band1 band0 vco_p vco_n ib_vco pchg vco",
        "xlvco vco_p vco_n ind_vco",
        "xwtank vco_p vco_n wire_tank",
        "xmil vdd 0 vco_p vco_n mil_p mil_n trim2 trim1 trim0 ib_mil pchg miller_core",
        "xlmil mil_p mil_n vdd ind_mil",
        "xwmil mil_p mil_n wire_mil",
        "xcml vdd 0 mil_p mil_n cml_p cml_n ib_cml cml_div2",
        "xwcml cml_p cml_n wire_cml",
        "xob vdd 0 vco_p vco_n outp outn ib_ob outbuf",
        "cop outp 0 100f",
        "con outn 0 100f",
    ])


def includes(workdir):
    return "\n".join([f".include {Path(workdir) / 'header.spice'}", f".include {Path(workdir) / 'cells.spice'}",
                      f".include {ROOT / 'spice' / 'ind_vco.spice'}", f".include {ROOT / 'spice' / 'ind_mil.spice'}",
                      f".include {ROOT / 'spice' / 'wire_loads.spice'}"])


def isf_deck(workdir, band, trim, vtune, period_s, kicked=True):
    times, signs = kick_schedule(period_s)
    stop = times[-1] + (CYCLES_PER_KICK + 2) * period_s
    step = period_s / STEPS_PER_CYCLE
    name = "isf" if kicked else "isf_reference"
    saved = " ".join(f"v({node})" for node in ("vco_p", "vco_n", "mil_p", "mil_n") + MILLER_NODE[2][2:])
    deck = f"""* WISKA oscillator {'kicks' if kicked else 'without kicks'}
{includes(workdir)}
{oscillator_lines(band, trim, vtune)}
{kick_source(times, signs) if kicked else ''}
.ic v(vco_p)=1.0 v(vco_n)=0.8
.options method=trap vntol=1e-5 abstol=1e-10
.control
set filetype=binary
tran {step:.4e} {stop:.4e} 0 {step:.4e}
write {name}.raw {saved}
.endc
.end
"""
    return deck, times, signs


def phase_steps(kicked, reference, kick_times, signs):
    """Time shift that each kick leaves on the rising crossings.

    The kicked run's crossings less those of a run without kicks, which shares its time steps up
    to the first kick, hold the settling drift of neither. Each kick's shift is the change of that
    difference over its own stretch, read two crossings before the next kick so that a kick that
    straddles a crossing is counted once. Returns the shifts in seconds per unit sign (positive
    late), the change left over the last cycle of the worst stretch, and each kick's phase in
    radians from the reference's rising crossing."""
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    signs = np.asarray(signs, dtype=float)
    for crossings in (kicked, reference):
        if crossings.ndim != 1 or crossings.size < 4 or not np.all(np.isfinite(crossings)):
            raise NoiseError("too few or non-finite crossings")
        if np.any(np.diff(crossings) <= 0):
            raise NoiseError("crossings are not increasing")
    if kick_times.shape != signs.shape or kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times and signs differ in shape or are out of order")
    count = min(kicked.size, reference.size)
    difference = kicked[:count] - reference[:count]
    period = np.median(np.diff(reference))
    if np.any(np.abs(difference) > period / 4):
        raise NoiseError("the crossings of the two runs do not pair up")

    after = np.searchsorted(reference[:count], kick_times)
    if after[0] < 2 or after[-1] > count - 3:
        raise NoiseError("the crossings do not surround every kick")
    ends = np.concatenate((after[1:] - 2, [count - 1]))
    if np.any(ends < after + 1):
        raise NoiseError("fewer than two crossings between kicks")
    shifts = (difference[ends] - difference[after - 2]) * signs
    settling = float(np.max(np.abs(difference[ends] - difference[ends - 1])))
    phases = 2 * np.pi * (kick_times - reference[after - 1]) / (reference[after] - reference[after - 1])
    return shifts, settling, phases


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    """Coefficients [c0, a1, b1, a2, b2, ...] of values = c0 + sum(a_n cos(n x) + b_n sin(n x))."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2:
        raise NoiseError(f"need more than {2 * harmonics + 1} ISF points")
    if not np.all(np.isfinite(values)):
        raise NoiseError("ISF points are not finite")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return value


def fourier_rms(coefficients):
    """Root mean square over a cycle, dc included."""
    return float(np.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(np.asarray(coefficients[1:]) ** 2)))


def measure_isf(kicked, reference, kick_times, signs, charge=KICK_CHARGE_C):
    """ISF as phase per charge (rad/C) from the kicked and unkicked transients, and the last cycle
    of the kicked run, which is the most settled one."""
    crossings = []
    for raw in (kicked, reference):
        diff = raw["v(vco_p)"] - raw["v(vco_n)"]
        crossings.append(measure.crossings(raw["time"], diff, 0.0, "rise"))
    shifts, settling, phases = phase_steps(crossings[0], crossings[1], kick_times, signs)
    period = crossings[0][-1] - crossings[0][-2]
    sensitivity = -2 * np.pi * shifts / period / charge
    if settling > SETTLED_FRACTION * np.max(np.abs(shifts)):
        raise NoiseError(f"a kick still moves the phase by {settling * 1e15:.2f} fs a cycle at the next kick")
    return dict(phases=phases, sensitivity=sensitivity, settling_s=settling, period_s=period,
                cycle=(crossings[0][-2], crossings[0][-1]))


def cycle_values(raw, cycle, nodes, phases):
    """Node voltages at given phases of one cycle, counted from its rising crossing."""
    start, end = cycle
    times = start + (end - start) * np.asarray(phases) / (2 * np.pi)
    return {node: np.interp(times, raw["time"], raw[f"v({node})"]) for node in nodes}


# ---------------------------------------------------------------- forced-node noise runs

class ForcedDeck:
    """A circuit whose listed nodes can each be held by a DC source through a switchable resistor.

    Every configuration holds some nodes, runs op and .noise, and reads the short-circuit noise
    current of its target node (or the difference of a pair, halved) through current-sensing sources."""

    def __init__(self, nodes, targets):
        self.nodes = list(dict.fromkeys(nodes))
        self.index = {node: k for k, node in enumerate(self.nodes)}
        self.targets = set(targets)
        missing = self.targets - set(self.nodes)
        if missing:
            raise NoiseError(f"targets {sorted(missing)} are not among the held nodes")
        self.runs = []

    def elements(self):
        lines = ["vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1k"]
        for node, k in self.index.items():
            lines += [f"vhold{k} hold{k} 0 dc 0", f"rhold{k} {node} hold{k} {OPEN_OHM:g}"]
            if node in self.targets:
                lines.append(f"hsense{k} sense{k} 0 vhold{k} 1")
        return "\n".join(lines)

    def add(self, name, held, target, summary=False):
        """held: {node: volts}, target: one node or a differential pair, both held. summary keeps
        each device's share, which the flicker of the tank needs."""
        for node in list(held) + list(target):
            if node not in self.index:
                raise NoiseError(f"{node} is not a node of the noise deck")
        if not set(target) <= set(held) or not set(target) <= self.targets:
            raise NoiseError(f"{name}: the target must be held and sensed")
        self.runs.append((name, dict(held), tuple(target), summary))

    def control(self, sweep=NOISE_SWEEP):
        lines = ["set filetype=binary"]
        active = set()
        for number, (name, held, target, summary) in enumerate(self.runs):
            for node in active - set(held):
                lines.append(f"alter rhold{self.index[node]} = {OPEN_OHM:g}")
            for node, volts in held.items():
                k = self.index[node]
                lines.append(f"alter vhold{k} dc = {volts:.6f}")
                if node not in active:
                    lines.append(f"alter rhold{k} = {SHORT_OHM:g}")
            active = set(held)
            currents = " ".join(f"i(vhold{self.index[node]})" for node in target)
            if len(target) == 2:
                output = f"v(sense{self.index[target[0]]},sense{self.index[target[1]]})"
            else:
                output = f"v(sense{self.index[target[0]]})"
            lines += ["op", f"write {name}_op.raw {currents}",
                      f"noise {output} vnoisein {sweep}{' 1' if summary else ''}",
                      f"setplot noise{2 * number + 1}", f"write {name}_noise.raw all"]
        return "\n".join(lines)


def read_forced(workdir, name, target):
    """Charging current and noise spectra of one forced-node run.

    Returns current (A, differential pairs halved), frequency, total noise current density (A^2/Hz)
    and the flicker part of each device."""
    op = raw_or_fail(Path(workdir) / f"{name}_op.raw")
    currents = [-float(op[key][0]) for key in op if key.startswith("i(") or key.endswith("#branch")]
    if len(currents) != len(target):
        raise NoiseError(f"{name}: {len(currents)} currents for {len(target)} nodes")
    current = 0.5 * (currents[0] - currents[1]) if len(target) == 2 else currents[0]
    noise = raw_or_fail(Path(workdir) / f"{name}_noise.raw")
    scale = 0.25 if len(target) == 2 else 1.0
    frequency = noise["frequency"]
    total = noise["onoise_spectrum"] ** 2 * scale
    flicker = {}
    for key, value in noise.items():
        if key.endswith("1overf") and np.any(value > 0):
            device = re.sub(r"^onoise[._]|[._]1overf$", "", key)
            flicker[device] = flicker.get(device, 0.0) + value ** 2 * scale
    if not np.all(np.isfinite(total)) or frequency.size < 3:
        raise NoiseError(f"{name}: noise spectrum is empty or not finite")
    if not flicker:
        white = float(np.exp(np.interp(np.log(WHITE_HZ), np.log(frequency), np.log(np.clip(total, 1e-60, None)))))
        flicker = {"excess": np.where(frequency < WHITE_HZ, np.clip(total - white, 0.0, None), 0.0)}
    return current, frequency, total, flicker


def white_level(frequency, total, flicker, at_hz):
    """Total minus flicker at at_hz, interpolated on log axes."""
    thermal = total - sum(flicker.values(), np.zeros_like(total))
    thermal = np.clip(thermal, 1e-60, None)
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(thermal))))


# ---------------------------------------------------------------- oscillator noise

def oscillator_noise(workdir, band, trim, vtune, period_s, isf, kicked):
    """Noise current into the tank at BIAS_POINTS phases of the last cycle with the ISF there, and
    the Miller output's edge jitter at its crossing."""
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    tank = cycle_values(kicked, isf["cycle"], ("vco_p", "vco_n"), phases)

    # Find the Miller output's last rising crossing
    time_s = kicked["time"]
    miller = kicked["v(mil_p)"] - kicked["v(mil_n)"]
    crossing = measure.crossings(time_s, miller, 0.0, "rise")
    crossing = crossing[crossing < isf["cycle"][1]]
    if crossing.size < 2:
        raise NoiseError("the Miller divider shows no rising crossing")
    at = crossing[-1]
    name, pair, drivers = MILLER_NODE
    held = {node: float(np.interp(at, time_s, kicked[f"v({node})"])) for node in pair + drivers}
    slope = float(np.interp(at, time_s, np.gradient(miller, time_s)))
    window = (time_s > at - 2 * period_s) & (time_s < at + 2 * period_s)
    swing = float(miller[window].max() - miller[window].min())

    forced = ForcedDeck(["vco_p", "vco_n"] + list(pair) + list(drivers), ["vco_p", "vco_n"] + list(pair))
    for point in range(BIAS_POINTS):
        forced.add(f"tank{point:02d}", {"vco_p": tank["vco_p"][point], "vco_n": tank["vco_n"][point]},
                   ("vco_p", "vco_n"), summary=True)
    forced.add("miller", held, pair)
    deck = f"""* WISKA oscillator noise at bias points of its cycle
{includes(workdir)}
{oscillator_lines(band, trim, vtune)}
{forced.elements()}
.options method=trap
.control
{forced.control()}
.endc
.end
"""
    ngspice.run(deck, workdir, "tank_noise")

    # Sensitivity at the bias points from the fitted ISF
    coefficients = fourier_fit(isf["phases"], isf["sensitivity"])
    gamma = fourier_value(coefficients, phases)
    f0 = 1.0 / period_s
    white, flicker_by_device, frequency = [], {}, None
    for point in range(BIAS_POINTS):
        _, frequency, total, flicker = read_forced(workdir, f"tank{point:02d}", ("vco_p", "vco_n"))
        white.append(white_level(frequency, total, flicker, f0))
        for device, spectrum in flicker.items():
            flicker_by_device.setdefault(device, np.zeros((BIAS_POINTS, frequency.size)))[point] = spectrum
    # The Miller output is a tank, so its slope comes from the tank capacitance, not the devices
    tank_c = 1 / ((np.pi * f0) ** 2 * coil_inductance(ROOT / "spice" / "ind_mil.spice"))
    miller_stage = stage_jitter(workdir, "miller", pair, swing, slope, f0 / 2, current=tank_c * abs(slope))
    miller_stage["node"] = node_label(pair)
    return dict(phases=phases, gamma=gamma, coefficients=coefficients, white=np.array(white),
                flicker=flicker_by_device, frequency=frequency), miller_stage


def edge_jitter(white, flicker, current, swing, slope):
    """Jitter of one edge of a switching node: white rms (s) and flicker timing spectrum (s^2/Hz).

    The node integrates its noise current from the start of its edge to the crossing, over
    tau = swing / (2 slope), and converts charge to time through its charging current I:
    sigma^2 = S tau / (2 I^2) for white current noise and S_t(f) = S(f) (tau / I)^2 for flicker."""
    if not abs(current) > 0 or not abs(slope) > 0 or not swing > 0:
        raise NoiseError("no charging current or no edge")
    if not white >= 0 or not np.all(np.asarray(flicker) >= 0):
        raise NoiseError("noise densities must not be negative")
    tau = swing / (2 * abs(slope))
    return float(np.sqrt(white * tau / 2) / abs(current)), np.asarray(flicker) * (tau / current) ** 2, tau


def stage_jitter(workdir, name, target, swing, slope, white_hz, current=None):
    """Edge jitter of a held node from its noise run. current overrides the held current."""
    held_current, frequency, total, flicker = read_forced(workdir, name, target)
    current = held_current if current is None else current
    if abs(current) < 1e-9:
        raise NoiseError(f"{name}: no charging current at the switching point")
    white = white_level(frequency, total, flicker, min(white_hz, frequency[-1]))
    sigma, timing, tau = edge_jitter(white, sum(flicker.values(), np.zeros_like(total)), current, swing, slope)
    return dict(name=name, current_a=abs(current), tau_s=tau, white_a2_per_hz=white, sigma_s=sigma,
                frequency_hz=frequency.tolist(), flicker_s2_per_hz=timing.tolist())


# ---------------------------------------------------------------- dividers, PFD and pump

def divider_lines(miller_amplitude, miller_common, fref, static=False):
    """Feedback path from the CML divider on, driven by a sine of the Miller output's amplitude, with
    the PFD and the pump as loads. static holds the drive at its common mode for the noise runs."""
    f_miller = RATIO * fref / 2
    half = 0.0 if static else miller_amplitude / 2
    first = 1 / fref
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vpd pd 0 0",
        "xbias vdd 0 pd ib_vco ib_mil ib_cml ib_c2c ib_cp ib_ob pchg bias",
        f"vmilp srcp 0 sin({miller_common:.4f} {half:.4f} {f_miller:.6e} 0 0 0)",
        f"vmiln srcn 0 sin({miller_common:.4f} {half:.4f} {f_miller:.6e} 0 0 180)",
        f"rmilp srcp mil_p {DIVIDER_SOURCE_OHM}",
        f"rmiln srcn mil_n {DIVIDER_SOURCE_OHM}",
        "xcml vdd 0 mil_p mil_n cml_p cml_n ib_cml cml_div2",
        "xc2c vdd 0 cml_p cml_n clk_hs ib_c2c cml2cmos",
        "xdiv8 vdd 0 clk_hs fb tspc_div8",
        "xdivfb vdd 0 fb clk_cnt tspc_div4",
        reference_source(fref, first, 1.0, 0.0),
        "rref refsrc ref 50",
        "xpfd vdd 0 ref fb up upb dn dnb wide_pulse pfd",
        "ven en 0 {vdd}",
        "vpreset preset 0 0",
        "xcp vdd 0 up upb dn dnb vcp ib_cp en preset cp",
        "cwide wide_pulse 0 5f",
        "ccnt clk_cnt 0 5f",
    ]), f_miller


def trace_back(crossings, last, nodes, max_lag=MAX_LAG_S):
    """Walk a chain backwards from an edge at time last: each node's latest crossing at most
    max_lag before the next one's. A node without one did not take part in this edge."""
    chosen = {}
    for node in reversed(nodes):
        times = crossings[node]
        times = times[(times <= last) & (times >= last - max_lag)]
        if times.size:
            chosen[node] = float(times[-1])
            last = chosen[node]
    return chosen


def trace_forward(crossings, first, nodes, max_lag=MAX_LAG_S):
    chosen = {}
    for node in nodes:
        times = crossings[node]
        times = times[(times >= first) & (times <= first + max_lag)]
        if times.size:
            chosen[node] = float(times[0])
            first = chosen[node]
    return chosen


def voltage(raw, node):
    for key in (f"v({node})", node):
        if key in raw:
            return raw[key]
    raise NoiseError(f"the transient holds no node {node}")


def node_wave(raw, nodes):
    values = voltage(raw, nodes[0])
    return values - voltage(raw, nodes[1]) if len(nodes) == 2 else values


def edge_of(raw, nodes, at, window):
    """Slope at a crossing and the node's swing within window either side of it."""
    time_s = raw["time"]
    wave = node_wave(raw, nodes)
    slope = float(np.interp(at, time_s, np.gradient(wave, time_s)))
    near = (time_s > at - window) & (time_s < at + window)
    return float(wave[near].max() - wave[near].min()), slope


def holdable(raw):
    """Circuit nodes of the transient that a DC source may hold: no device-internal node and none
    that a source already drives."""
    names = []
    for key in raw:
        name = key[2:-1] if key.startswith("v(") else key
        if name == "time" or "#" in name or "(" in name or name.count(".") > 1 or name in DRIVEN:
            continue
        names.append(name)
    return names


def divider_noise(workdir, vdd, vtune, miller_amplitude, miller_common, fref):
    """Switching points of the feedback path and the PFD from one transient, then each node's
    noise there, and the pump's output noise with both its outputs on."""
    body, _ = divider_lines(miller_amplitude, miller_common, fref)
    chain = DIVIDER_NODES + FEEDBACK_PFD_NODES + REFERENCE_PFD_NODES
    deck = f"""* WISKA feedback path switching points
{includes(workdir)}
{body}
vholdcp vcp 0 {vtune:.4f}
.options method=trap vntol=1e-5 abstol=1e-10
.control
set filetype=binary
tran {DIVIDER_STEP_S:.3e} {DIVIDER_STOP_S:.3e} 0 {DIVIDER_STEP_S:.3e}
write dividers.raw all
.endc
.end
"""
    ngspice.run(deck, workdir, "dividers")
    raw = raw_or_fail(Path(workdir) / "dividers.raw")
    time_s = raw["time"]

    # Find each node's crossings and trace one feedback edge through the chain
    crossings = {}
    for _, target, _ in chain:
        level = 0.0 if len(target) == 2 else vdd / 2
        wave = node_wave(raw, target)
        crossings[target] = np.sort(np.concatenate([measure.crossings(time_s, wave, level, "rise"),
                                                    measure.crossings(time_s, wave, level, "fall")]))
    fb_edges = measure.crossings(time_s, voltage(raw, "fb"), vdd / 2, "rise")
    if fb_edges.size < 2:
        raise NoiseError(f"only {fb_edges.size} feedback edges in {DIVIDER_STOP_S * 1e9:.1f} ns")
    edge = fb_edges[-1]
    path = trace_back(crossings, edge, [target for _, target, _ in DIVIDER_NODES])
    path.update(trace_forward(crossings, edge, [target for _, target, _ in FEEDBACK_PFD_NODES]))
    ref_edges = measure.crossings(time_s, voltage(raw, "ref"), vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > time_s[-1] / 3) & (ref_edges < time_s[-1] - 2e-9)]
    if ref_edges.size == 0:
        raise NoiseError("the reference shows no rising edge to trace")
    path.update(trace_forward(crossings, ref_edges[0], [target for _, target, _ in REFERENCE_PFD_NODES]))
    for name, target, _ in chain:
        if target not in path and target not in (("xdiv8.b1",), ("xdiv8.b2",), ("xdiv8.b3",)):
            raise NoiseError(f"{name} node {node_label(target)} does not switch on the traced edge")

    # Hold the circuit as it stands at each switching point, less the node's free nodes
    nodes = holdable(raw)
    targets = [n for _, target, _ in chain for n in target] + ["vcp"]
    forced = ForcedDeck(nodes + ["vcp"], targets)
    edges = {}
    for number, (name, target, free) in enumerate(chain):
        if target not in path:
            continue
        for node in free:
            if node not in nodes:
                raise NoiseError(f"{name}: free node {node} is not in the circuit")
        at = path[target]
        held = {node: float(np.interp(at, time_s, voltage(raw, node))) for node in nodes if node not in free}
        held["vcp"] = vtune
        label = f"node{number:02d}"
        forced.add(label, held, target)
        edges[label] = (name, target, edge_of(raw, target, at, 1 / (4 * fref)))

    # Hold the pump's switches on and leave the pump itself free
    at = path[("dn",)]
    held = {node: float(np.interp(at, time_s, voltage(raw, node))) for node in nodes
            if not node.startswith("xcp.") and node != "ib_cp"}
    held.update({"up": vdd, "upb": 0.0, "dn": vdd, "dnb": 0.0, "vcp": vtune})
    forced.add("pump", held, ("vcp",))
    deck = f"""* WISKA feedback path noise at switching points
{includes(workdir)}
{divider_lines(miller_amplitude, miller_common, fref, static=True)[0]}
{forced.elements()}
.control
{forced.control()}
.endc
.end
"""
    ngspice.run(deck, workdir, "path_noise")

    stages = []
    for label, (name, target, (swing, slope)) in edges.items():
        stage = stage_jitter(workdir, label, target, swing, slope, WHITE_HZ)
        stage["name"] = name
        stage["node"] = node_label(target)
        stages.append(stage)
    current, frequency, total, flicker = read_forced(workdir, "pump", ("vcp",))
    flicker_total = sum(flicker.values(), np.zeros_like(total))
    pump = dict(frequency_hz=frequency.tolist(), white_a2_per_hz=white_level(frequency, total, flicker, WHITE_HZ),
                flicker_a2_per_hz=flicker_total.tolist(), current_a=current)
    return stages, pump


# ---------------------------------------------------------------- all sources

def measure_sources(workdir, header_text, cells_text, *, band, vtune, fref_hz, trim=None):
    """Every measured noise source at one lock point, as a JSON-able dict for model.noise."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header_text)
    (workdir / "cells.spice").write_text(cells_text)
    started = cpu_seconds()
    vdd = vdd_of(header_text)
    trim = TRIM_MAP[band] if trim is None else trim
    period = 1 / (RATIO * fref_hz)

    # Kick the oscillator through one cycle, and run it once more without kicks
    say(f"{KICKS} kicks of {KICK_CHARGE_C * 1e15:.0f} fC on band {band}, trim {trim}, vtune {vtune:.3f} V")
    runs = {}
    for kicked in (True, False):
        deck, times, signs = isf_deck(workdir, band, trim, vtune, period, kicked)
        name = "isf" if kicked else "isf_reference"
        ngspice.run(deck, workdir, name)
        runs[kicked] = raw_or_fail(workdir / f"{name}.raw")
    kicked = runs[True]
    isf = measure_isf(kicked, runs[False], times, signs)
    period = isf["period_s"]
    coefficients = fourier_fit(isf["phases"], isf["sensitivity"])
    diff = kicked["v(vco_p)"] - kicked["v(vco_n)"]
    clean = (kicked["time"] >= isf["cycle"][0]) & (kicked["time"] <= isf["cycle"][1])
    amplitude = 0.5 * float(diff[clean].max() - diff[clean].min())
    q_max = amplitude / ((2 * np.pi / period) ** 2 * coil_inductance(ROOT / "spice" / "ind_vco.spice"))
    gamma_rms = fourier_rms(coefficients) * q_max
    gamma_dc = coefficients[0] * q_max
    say(f"oscillator {1e-9 / period:.4f} GHz, {amplitude:.3f} V peak, ISF rms {gamma_rms:.3f}, "
        f"dc {gamma_dc:+.4f}, {isf['settling_s'] * 1e15:.2f} fs still settling at the next kick, "
        f"{cpu_seconds() - started:.0f} s")

    # Tank noise at bias points of the cycle, and the Miller output at its crossing
    say(f"noise at {BIAS_POINTS} bias points of the cycle")
    tank, miller = oscillator_noise(workdir, band, trim, vtune, period, isf, kicked)
    say(f"miller: {miller['sigma_s'] * 1e15:.1f} fs a feedback edge, {cpu_seconds() - started:.0f} s")

    # Feedback path, PFD and pump
    miller_wave = kicked["v(mil_p)"] - kicked["v(mil_n)"]
    settled = kicked["time"] >= isf["cycle"][0] - 4 * period
    miller_amplitude = float(miller_wave[settled].max() - miller_wave[settled].min()) / 2
    miller_common = float(np.mean(0.5 * (kicked["v(mil_p)"] + kicked["v(mil_n)"])[settled]))
    say(f"feedback path from a {miller_amplitude:.3f} V peak drive at {miller_common:.3f} V")
    stages, pump = divider_noise(workdir, vdd, vtune, miller_amplitude, miller_common, fref_hz)
    for stage in stages:
        say(f"{stage['name']} {stage['node']}: {stage['sigma_s'] * 1e15:.1f} fs, "
            f"{stage['current_a'] * 1e6:.0f} uA over {stage['tau_s'] * 1e12:.0f} ps")
    say(f"pump: {np.sqrt(pump['white_a2_per_hz']) * 1e12:.2f} pA/rtHz with both outputs on, "
        f"{cpu_seconds() - started:.0f} s")

    return dict(
        temperature_k=temperature_of(header_text),
        band=band, trim=trim, vtune=vtune,
        vco=dict(f0_hz=1 / period, amplitude_v=amplitude, q_max_c=q_max, gamma_rms=gamma_rms, gamma_dc=gamma_dc,
                 isf_phase=isf["phases"].tolist(), isf_rad_per_c=isf["sensitivity"].tolist(),
                 bias_phase=tank["phases"].tolist(), bias_gamma_rad_per_c=tank["gamma"].tolist(),
                 white_a2_per_hz=tank["white"].tolist(), frequency_hz=tank["frequency"].tolist(),
                 flicker_a2_per_hz={device: spectrum.tolist() for device, spectrum in tank["flicker"].items()}),
        edges=[miller] + stages,
        pump=pump,
    )


def jitter_estimate(workdir, header_text, cells_text, params, band=None, vtune=None, trim=None, plot_json=None):
    """Integrated jitter (s rms, 10 kHz to 40 MHz) of the loop params at one lock point, the band
    and vtune in use. The sources and the curves go to plot_json (workdir/noise.json unless given)."""
    from model import noise as phase_noise

    if band is None or vtune is None:
        raise NoiseError("jitter_estimate needs the band and vtune of the lock point")

    sources = measure_sources(Path(workdir) / "noise", header_text, cells_text, band=band, vtune=vtune,
                              fref_hz=params.fref_hz, trim=trim)
    result = phase_noise.integrated_jitter(params, sources)
    say(f"free-running VCO {result['vco_1mhz_dbc']:.1f} dBc/Hz at 1 MHz, flicker corner "
        f"{result['vco_flicker_corner_hz'] / 1e3:.0f} kHz")
    for name, share in result["shares_s"].items():
        say(f"{name}: {share * 1e15:.1f} fs rms")
    say(f"total {result['total_s'] * 1e15:.1f} fs rms, {phase_noise.BAND_HZ[0]:.0f} Hz to "
        f"{phase_noise.BAND_HZ[1]:.0f} Hz (estimate from .noise and the ISF)")
    phase_noise.save(result, sources, Path(plot_json) if plot_json else Path(workdir) / "noise.json")
    return result["total_s"]


def main():
    """Sources and jitter at one lock point, outside signoff: header and cells files, band, vtune."""
    import argparse

    from model.loop import LoopParameters

    parser = argparse.ArgumentParser()
    parser.add_argument("header")
    parser.add_argument("cells")
    parser.add_argument("loop_json", help="LoopParameters as JSON")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--vtune", type=float, default=0.93)
    parser.add_argument("--workdir", default="build/noise")
    args = parser.parse_args()
    params = LoopParameters.from_dict(json.loads(Path(args.loop_json).read_text()))
    jitter = jitter_estimate(args.workdir, Path(args.header).read_text(), Path(args.cells).read_text(), params,
                             band=args.band, vtune=args.vtune)
    print(f"jitter_rms_ps = {jitter * 1e12:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
