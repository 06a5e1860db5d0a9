"""Phase noise and integrated jitter of the loop"""
import json
import math
from pathlib import Path

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 40e6)
PLOT_HZ = (1e3, 1e8)
POINTS_PER_DECADE = 200

# The reference falls 10 dB a decade from -140 dBc/Hz at 10 kHz onto a -155 dBc/Hz floor
REFERENCE_AT_10K_DBC = -140.0
REFERENCE_FLOOR_DBC = -155.0

SOURCES = ("vco", "reference", "dividers", "pfd", "pump", "r1", "r3")
PFD_BLOCKS = ("pfd",)


class NoiseModelError(ValueError):
    pass


# ---------------------------------------------------------------- checks

def finite_array(values, name, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseModelError(f"{name} is not numeric") from error
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise NoiseModelError(f"{name} is empty or not finite")
    if positive and np.any(array <= 0):
        raise NoiseModelError(f"{name} must be positive")
    if not positive and np.any(array < 0):
        raise NoiseModelError(f"{name} must not be negative")
    return array


def field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise NoiseModelError(f"{where} has no {key}")
    return table[key]


def log_interp(f, f_points, values):
    """Interpolation on log-log axes, extended along the end slopes."""
    f_points = finite_array(f_points, "frequency", positive=True)
    values = np.clip(finite_array(values, "spectrum"), 1e-300, None)
    if f_points.size < 2 or np.any(np.diff(f_points) <= 0):
        raise NoiseModelError("a spectrum needs two or more increasing frequencies")
    x, y = np.log(f_points), np.log(values)
    lx = np.log(np.asarray(f, dtype=float))
    inside = np.interp(lx, x, y)
    low = y[0] + (lx - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    high = y[-1] + (lx - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.exp(np.where(lx < x[0], low, np.where(lx > x[-1], high, inside)))


# ---------------------------------------------------------------- sources

def oscillator_phase_noise(gamma, white, flicker, f_points, f):
    """L(f) of the oscillator, as a ratio, from the ISF and the tank's noise current.

    gamma are the ISF values (rad/C) at bias points spread evenly over a cycle, white the white
    noise current into the tank at each (A^2/Hz), and flicker {device: [points][f_points]} each
    device's flicker part. White noise upconverts through the mean of gamma^2 S (Hajimiri's
    Gamma_rms, with the noise cyclostationary); each device's flicker through its own dc
    product mean(gamma sqrt(S)), which is Gamma_dc weighted by that device's conduction.
    """
    gamma = np.asarray(gamma, dtype=float)
    if gamma.size == 0 or not np.all(np.isfinite(gamma)):
        raise NoiseModelError("ISF is empty or not finite")
    white = finite_array(white, "white noise")
    if white.shape != gamma.shape:
        raise NoiseModelError("white noise and ISF differ in bias points")
    omega = 2 * np.pi * np.asarray(f, dtype=float)

    upconverted = np.mean(gamma ** 2 * white) * np.ones_like(omega)
    for device, spectra in flicker.items():
        spectra = finite_array(spectra, f"flicker of {device}")
        if spectra.ndim != 2 or spectra.shape[0] != gamma.size:
            raise NoiseModelError(f"flicker of {device} does not match the bias points")
        at_f = np.array([log_interp(f, f_points, row) for row in spectra])
        upconverted = upconverted + np.mean(gamma[:, None] * np.sqrt(at_f), axis=0) ** 2
    return upconverted / (2 * omega ** 2)


def oscillator_corner(vco, low=1e2, high=1e9):
    """Free-running L(1 MHz) in dBc/Hz and the offset below which upconverted flicker noise
    exceeds the white part (the 1/f^3 corner), or low if it never does."""
    f = log_grid(low, high, per_decade=50)
    arguments = [field(vco, key, "vco") for key in ("bias_gamma_rad_per_c", "white_a2_per_hz")]
    white = oscillator_phase_noise(*arguments, {}, [low, high], f)
    flicker = [field(vco, "flicker_a2_per_hz", "vco"), field(vco, "frequency_hz", "vco")]
    total = oscillator_phase_noise(*arguments, *flicker, f)
    above = np.nonzero(total > 2 * white)[0]
    corner = float(f[above[-1]]) if above.size else low
    at_1mhz = oscillator_phase_noise(*arguments, *flicker, np.array([1e6]))[0]
    return 10 * math.log10(at_1mhz), corner


def reference_phase_noise(f):
    f = np.asarray(f, dtype=float)
    return 10 ** (REFERENCE_AT_10K_DBC / 10) * (10e3 / f) + 10 ** (REFERENCE_FLOOR_DBC / 10)


def edge_timing_noise(edges, fref, f, blocks=None, exclude=()):
    """Timing noise of the edges that make one feedback or pump edge (s^2/Hz, single-sided).

    Each switching node adds white jitter sigma, independent from one reference cycle to the next,
    so 2 sigma^2 / fref, and a flicker timing spectrum."""
    total = np.zeros_like(np.asarray(f, dtype=float))
    for edge in edges:
        name = field(edge, "name", "an edge")
        if (blocks is not None and name not in blocks) or name in exclude:
            continue
        sigma = float(finite_array(field(edge, "sigma_s", name), f"{name} jitter"))
        total = total + 2 * sigma ** 2 / fref
        flicker = finite_array(field(edge, "flicker_s2_per_hz", name), f"{name} flicker")
        if np.any(flicker > 0):
            total = total + log_interp(f, field(edge, "frequency_hz", name), flicker)
    return total


def pump_current_noise(pump, duty, f):
    """Pump noise current into the filter (A^2/Hz) when both outputs are on for duty of each
    cycle: white noise scales with the duty, slow noise with its square."""
    white = float(finite_array(field(pump, "white_a2_per_hz", "pump"), "pump white noise"))
    flicker = finite_array(field(pump, "flicker_a2_per_hz", "pump"), "pump flicker")
    slow = log_interp(f, field(pump, "frequency_hz", "pump"), flicker) if np.any(flicker > 0) else 0.0
    return duty * white + duty ** 2 * slow


def resistor_to_vtune(p, f, which):
    """Transfer from a noise voltage in series with R1 or R3 to vtune, the pump output open."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    branch_1 = p.r1_ohm + 1 / (s * p.c1_f)
    branch_3 = p.r3_ohm + 1 / (s * p.c3_f)
    c2 = 1 / (s * p.c2_f)
    if which == "r1":
        rest = 1 / (1 / c2 + 1 / branch_3)
        return rest / (branch_1 + rest) / (s * p.c3_f * branch_3)
    if which == "r3":
        pump_node = 1 / (1 / c2 + 1 / branch_1)
        return 1 / (s * p.c3_f * (branch_3 + pump_node))
    raise NoiseModelError(f"no resistor {which}")


# ---------------------------------------------------------------- loop shaping

def output_spectra(p, sources, f, open_loop=None):
    """Each source's phase noise at the output, S_phi (rad^2/Hz, single-sided)."""
    open_loop = open_loop or loop.open_loop
    f = finite_array(f, "frequency", positive=True)
    kelvin = float(finite_array(field(sources, "temperature_k", "sources"), "temperature", positive=True))
    duty = p.reset_s * p.fref_hz
    if not 0 < duty < 1:
        raise NoiseModelError(f"pump on-time {p.reset_s:g} s gives a duty of {duty:g}")

    # Sources at the PFD see N G / (1 + G), those at the oscillator 1 / (1 + G)
    g = open_loop(p, f)
    input_gain = np.abs(p.ratio * g / (1 + g)) ** 2
    vco_gain = np.abs(1 / (1 + g)) ** 2
    edge_to_phase = (2 * np.pi * p.fref_hz) ** 2
    pump_to_phase = (2 * np.pi / p.icp_a) ** 2

    vco = field(sources, "vco", "sources")
    l_vco = oscillator_phase_noise(field(vco, "bias_gamma_rad_per_c", "vco"), field(vco, "white_a2_per_hz", "vco"),
                                   field(vco, "flicker_a2_per_hz", "vco"), field(vco, "frequency_hz", "vco"), f)
    edges = field(sources, "edges", "sources")
    dividers = edge_timing_noise(edges, p.fref_hz, f, exclude=PFD_BLOCKS)
    pfd = edge_timing_noise(edges, p.fref_hz, f, blocks=PFD_BLOCKS)
    pump = pump_current_noise(field(sources, "pump", "sources"), duty, f)

    spectra = {
        "vco": 2 * l_vco * vco_gain,
        "reference": 2 * reference_phase_noise(f) * input_gain,
        "dividers": edge_to_phase * dividers * input_gain,
        "pfd": edge_to_phase * pfd * input_gain,
        "pump": pump_to_phase * pump * input_gain,
    }
    for resistor, ohms in (("r1", p.r1_ohm), ("r3", p.r3_ohm)):
        vtune = 4 * BOLTZMANN * kelvin * ohms * np.abs(resistor_to_vtune(p, f, resistor)) ** 2
        spectra[resistor] = (p.kvco_hz_per_v / f) ** 2 * vtune * vco_gain
    return spectra, 2 * l_vco


def integrate(f, spectrum):
    """Integral of a spectrum over f, trapezoidal on a log axis."""
    f = finite_array(f, "frequency", positive=True)
    spectrum = finite_array(spectrum, "spectrum")
    if f.shape != spectrum.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseModelError("frequency and spectrum must be equal, increasing arrays")
    y = spectrum * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(np.log(f))))


def log_grid(low, high, per_decade=POINTS_PER_DECADE):
    return np.geomspace(low, high, int(math.ceil(per_decade * math.log10(high / low))) + 1)


def rms_jitter(f, s_phi, f_out):
    """rms jitter (s) of a carrier at f_out from its phase spectrum over f."""
    return math.sqrt(integrate(f, s_phi)) / (2 * math.pi * f_out)


def integrated_jitter(p, sources, band=BAND_HZ, open_loop=None):
    """Total rms jitter over band, each source's share, and the curves for a plot."""
    f_out = p.ratio * p.fref_hz
    grid = log_grid(*band)
    spectra, _ = output_spectra(p, sources, grid, open_loop)
    shares = {name: rms_jitter(grid, spectra[name], f_out) for name in SOURCES}
    total = math.sqrt(sum(share ** 2 for share in shares.values()))

    plot_grid = log_grid(*PLOT_HZ, per_decade=40)
    curves, free_running = output_spectra(p, sources, plot_grid, open_loop)
    curves["total"] = sum(curves[name] for name in SOURCES)
    vco_1mhz_dbc, vco_corner_hz = oscillator_corner(field(sources, "vco", "sources"))
    return dict(total_s=total, shares_s=shares, band_hz=list(band), f_out_hz=f_out,
                vco_1mhz_dbc=vco_1mhz_dbc, vco_flicker_corner_hz=vco_corner_hz,
                frequency_hz=plot_grid.tolist(),
                curves_dbc={name: (10 * np.log10(curve / 2)).tolist() for name, curve in curves.items()},
                vco_free_dbc=(10 * np.log10(free_running / 2)).tolist())


# ---------------------------------------------------------------- file for the plot

def save(result, sources, path):
    vco = sources["vco"]
    summary = dict(
        origin="estimate from .noise and the ISF of the schematic, shaped by the loop model",
        band=sources.get("band"), trim=sources.get("trim"), vtune=sources.get("vtune"),
        vco=dict(f0_hz=vco["f0_hz"], gamma_rms=vco["gamma_rms"], gamma_dc=vco["gamma_dc"],
                 isf_phase=vco["isf_phase"], isf_rad_per_c=vco["isf_rad_per_c"], q_max_c=vco["q_max_c"]),
        edges=[dict(name=e["name"], node=e.get("node", ""), sigma_s=e["sigma_s"]) for e in sources["edges"]],
    )
    Path(path).write_text(json.dumps(dict(result=result, sources=summary), indent=1))


def load(path):
    """The saved result, checked for the fields a plot needs."""
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise NoiseModelError(f"{path} is not JSON: {error}") from error
    result = field(data, "result", str(path))
    frequency = finite_array(field(result, "frequency_hz", "result"), "frequency", positive=True)
    curves = field(result, "curves_dbc", "result")
    named = {name: field(curves, name, "curves") for name in SOURCES + ("total",)}
    named["free-running VCO"] = field(result, "vco_free_dbc", "result")
    for name, curve in named.items():
        curve = np.asarray(curve, dtype=float)
        if curve.shape != frequency.shape or not np.all(np.isfinite(curve)):
            raise NoiseModelError(f"curve {name} is garbled")
    finite_array(field(result, "total_s", "result"), "total jitter", positive=True)
    shares = field(result, "shares_s", "result")
    finite_array([field(shares, name, "shares") for name in SOURCES], "shares")
    return data
