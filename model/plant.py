"""Cycle-level PLL plant for the controller"""
import bisect
import math
from dataclasses import dataclass, field

import numpy as np

RATIO = 32
COUNT_DIVIDE = 4
REFS_PER_LOGIC = 4
WIDE_THRESHOLD_S = 150e-12
PUMP_HEADROOM_V = 0.20
PUMP_STEP_S = 0.2e-9
SETTLED_V = 1e-7
WINDOW_MARGIN_V = 0.40
BANDS = 16
CODES = 8


class PlantError(ValueError):
    pass


@dataclass
class Cycle:
    """What the analog side shows the controller over one clk_logic period."""
    wide: bool
    fb_hz: float
    errors_s: list = field(default_factory=list)


def _number(plant, key):
    try:
        value = float(plant[key])
    except KeyError:
        raise PlantError(f"plant has no {key}") from None
    except (TypeError, ValueError):
        raise PlantError(f"plant {key} is not a number") from None
    if not math.isfinite(value):
        raise PlantError(f"plant {key} is not finite")
    return value


def _positive(plant, key):
    value = _number(plant, key)
    if value <= 0:
        raise PlantError(f"plant {key} must be positive")
    return value


class Filter:
    """Third-order passive filter in modal form, exact for a constant pump current.

    C2 sits on the pump node (vcp), R1 and C1 in series from vcp to ground, and R3 from vcp to
    vtune, which carries C3. With x = (v1, v2, v3) the capacitor voltages,

        dx/dt = A x + b i,    v3 = vtune.
    """

    def __init__(self, r1, c1, c2, r3, c3):
        a = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
            [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
            [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ])
        b = np.array([0.0, 1 / c2, 0.0])
        self.tau1 = r1 * c1
        self.tau3 = r3 * c3
        eigenvalues, vectors = np.linalg.eig(a)
        order = np.argsort(-eigenvalues.real)
        self.poles = [float(value) for value in eigenvalues.real[order]]
        self.vectors = vectors.real[:, order]
        self.inverse = np.linalg.inv(self.vectors)
        self.input = [float(value) for value in self.inverse @ b]
        self.vtune_row = [float(value) for value in self.vectors[2]]
        self.vcp_row = [float(value) for value in self.vectors[1]]
        # Set the first pole, the charge on all three capacitors, to exactly zero
        self.poles[0] = 0.0

    def voltages(self, modes):
        return [float(value) for value in self.vectors @ np.asarray(modes, dtype=float)]

    def c1_decay(self, duration):
        return math.exp(-duration / self.tau1)

    def c3_decay(self, duration):
        return math.exp(-duration / self.tau3)

    def modes(self, voltages):
        return [float(value) for value in self.inverse @ np.asarray(voltages, dtype=float)]

    def vtune(self, modes):
        row = self.vtune_row
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def vcp(self, modes):
        row = self.vcp_row
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def advance(self, modes, current, duration):
        """Modes after `duration` at a constant `current`, and the integral of vtune over it."""
        new_modes = []
        area = 0.0
        for pole, mode, gain, weight in zip(self.poles, modes, self.input, self.vtune_row):
            drive = gain * current
            if pole == 0.0:
                new_modes.append(mode + drive * duration)
                area += weight * (mode * duration + drive * duration * duration / 2)
            else:
                growth = math.exp(pole * duration)
                ramp = (growth - 1) / pole
                new_modes.append(growth * mode + drive * ramp)
                area += weight * (mode * ramp + drive * (ramp - duration) / pole)
        return new_modes, area

    def vtune_area(self, modes, current, duration):
        area = 0.0
        for pole, mode, gain, weight in zip(self.poles, modes, self.input, self.vtune_row):
            drive = gain * current
            if pole == 0.0:
                area += weight * (mode * duration + drive * duration * duration / 2)
            else:
                ramp = (math.exp(pole * duration) - 1) / pole
                area += weight * (mode * ramp + drive * (ramp - duration) / pole)
        return area


class Plant:
    """Oscillator, dividers, PFD, pump and filter, advanced one reference period at a time.

    Times inside a period are measured from its reference edge. The feedback phase `phi` counts
    feedback cycles, so a feedback edge falls where phi crosses an integer and

        d(phi)/dt = f_osc(band, vtune) / 32.

    The Miller divider is judged at each reference edge. Outside its code's range the feedback
    stops for that period, and with it clk_cnt.
    """

    def __init__(self, plant, count_phase=0.0, vtune=None):
        self.vdd = _positive(plant, "vdd")
        self.fref_hz = _positive(plant, "fref_hz")
        self.kvco = _positive(plant, "kvco_hz_per_v")
        self.icp_up = _positive(plant, "icp_up_a")
        self.icp_dn = _positive(plant, "icp_dn_a")
        self.reset_s = _number(plant, "reset_s")
        self.startup_s = _number(plant, "startup_s")
        if self.reset_s < 0 or self.startup_s < 0:
            raise PlantError("plant reset_s and startup_s must not be negative")
        self.filter = Filter(*(_positive(plant, key) for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")))
        self.band_mid = self._band_mid(plant)
        self.curves = self._curves(plant)
        self.trim_map = self._trim_map(plant)
        self.ranges = self._ranges(plant)

        self.vpreset = _positive(plant, "preset_v")
        if self.vpreset >= self.vdd:
            raise PlantError("plant preset_v must lie below vdd")
        self.modes_preset = self.filter.modes([self.vpreset] * 3)
        self.modes = self.modes_preset if vtune is None else self.filter.modes([float(vtune)] * 3)
        self.phi = float(count_phase) % 1.0
        self.time_s = 0.0
        self.powered_s = 0.0
        self.pd = False

        # Start the PFD with both flops clear. reset_at is the end of a pending reset in this period.
        self.up = False
        self.dn = False
        self.dn_since = 0.0
        self.reset_at = None
        self.errors_s = []

    # ------------------------------------------------------------ parameters

    @staticmethod
    def _band_mid(plant):
        values = plant.get("band_mid_hz")
        if not isinstance(values, (list, tuple)) or len(values) != BANDS:
            raise PlantError("plant band_mid_hz must hold 16 frequencies")
        try:
            values = [float(value) for value in values]
        except (TypeError, ValueError):
            raise PlantError("plant band_mid_hz holds a value that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise PlantError("plant band_mid_hz must be positive")
        return values

    @staticmethod
    def _curves(plant):
        curves = {}
        for key, curve in (plant.get("band_curves") or {}).items():
            try:
                band = int(key)
                vtune = [float(value) for value in curve["vtune"]]
                freq = [float(value) for value in curve["freq_hz"]]
            except (TypeError, ValueError, KeyError):
                raise PlantError(f"plant band_curves[{key!r}] is not a vtune and freq_hz curve") from None
            if not 0 <= band < BANDS or len(vtune) < 2 or len(vtune) != len(freq):
                raise PlantError(f"plant band_curves[{key!r}] is not a curve of band 0 to 15")
            if any(later <= earlier for earlier, later in zip(vtune, vtune[1:])):
                raise PlantError(f"plant band_curves[{key!r}] vtune is not increasing")
            curves[band] = (vtune, freq)
        return curves

    @staticmethod
    def _trim_map(plant):
        values = plant.get("trim_map")
        if not isinstance(values, (list, tuple)) or len(values) != BANDS:
            raise PlantError("plant trim_map must hold 16 codes")
        if not all(isinstance(value, int) and 0 <= value < CODES for value in values):
            raise PlantError("plant trim_map codes must be 0 to 7")
        return list(values)

    def _ranges(self, plant):
        # A code that was not measured divides its own bands from the low to the high window edge
        ranges = {}
        low_v, high_v = WINDOW_MARGIN_V, self.vdd - WINDOW_MARGIN_V
        for code in range(CODES):
            bands = [band for band in range(BANDS) if self.trim_map[band] == code]
            if bands:
                ranges[code] = (min(self.oscillator_hz(band, low_v) for band in bands),
                                max(self.oscillator_hz(band, high_v) for band in bands))
            else:
                ranges[code] = (0.0, 0.0)
        for key, edges in (plant.get("miller_ranges") or {}).items():
            try:
                code = int(key)
                low, high = (float(value) for value in edges)
            except (TypeError, ValueError):
                raise PlantError(f"plant miller_ranges[{key!r}] is not a low and high frequency") from None
            if not 0 <= code < CODES:
                raise PlantError(f"plant miller_ranges[{key!r}] is not a code 0 to 7")
            ranges[code] = (low, high)
        return ranges

    # ------------------------------------------------------------ blocks

    def oscillator_hz(self, band, vtune):
        curve = self.curves.get(band)
        if curve is None:
            return self.band_mid[band] + self.kvco * (vtune - self.vdd / 2)
        volts, freq = curve
        if vtune <= volts[0]:
            return freq[0]
        if vtune >= volts[-1]:
            return freq[-1]
        k = bisect.bisect_right(volts, vtune)
        share = (vtune - volts[k - 1]) / (volts[k] - volts[k - 1])
        return freq[k - 1] + share * (freq[k] - freq[k - 1])

    def slope_hz_per_v(self, band, vtune):
        curve = self.curves.get(band)
        if curve is None:
            return self.kvco
        volts, freq = curve
        if vtune <= volts[0] or vtune >= volts[-1]:
            return 0.0
        k = bisect.bisect_right(volts, vtune)
        return (freq[k] - freq[k - 1]) / (volts[k] - volts[k - 1])

    def divides(self, trim, f_osc):
        low, high = self.ranges[trim]
        return low <= f_osc <= high

    @property
    def vtune(self):
        return self.filter.vtune(self.modes)

    def set_reference(self, fref_hz):
        self.fref_hz = float(fref_hz)

    # ------------------------------------------------------------ one clk_logic period

    def step(self, band, trim, cp_en, preset, pd):
        """Advance four reference periods with these controls."""
        if pd:
            self.powered_s = 0.0
        self.pd = bool(pd)
        phi_start = self.phi
        errors = []
        for _ in range(REFS_PER_LOGIC):
            errors.append(self._reference_period(band, trim, cp_en, preset))
        self.errors_s = errors
        duration = REFS_PER_LOGIC / self.fref_hz
        fb_hz = (self.phi - phi_start) / duration
        # The wide_pulse flop holds the second period's sample at the controller's clock edge
        return Cycle(wide=abs(errors[1]) > WIDE_THRESHOLD_S, fb_hz=fb_hz, errors_s=errors)

    def _reference_period(self, band, trim, cp_en, preset):
        """One reference period from its edge. Returns that edge's phase error (fb minus ref)."""
        period = 1.0 / self.fref_hz
        running = not self.pd and self.powered_s >= self.startup_s
        if not self.pd:
            self.powered_s += period
        if preset:
            self._hold_vcp(period)
        vtune = self.vtune
        f_osc = self.oscillator_hz(band, vtune)
        dividing = running and self.divides(trim, f_osc)
        fb0 = f_osc / RATIO if dividing else 0.0
        slope = self.slope_hz_per_v(band, vtune) / RATIO if dividing else 0.0
        frozen = bool(preset)
        pumping = bool(cp_en) and not frozen

        error = self._reference_edge()
        t = 0.0
        while t < period:
            current = self._pump_current(pumping)
            limit = period if self.reset_at is None else min(period, self.reset_at)
            if current != 0.0:
                limit = min(limit, t + PUMP_STEP_S)
            edge = self._next_fb_edge(fb0, slope, vtune, current, limit - t, frozen) if dividing else None
            phi_before = self.phi
            self._advance(fb0, slope, vtune, current, limit - t if edge is None else edge, frozen)
            # Rounding can carry phi over an integer that the edge search just missed
            if edge is not None or math.floor(self.phi) > math.floor(phi_before):
                t = t + edge if edge is not None else limit
                self.phi = float(round(self.phi))
                paired = self._fb_edge(t)
                if paired is not None:
                    error = paired
                if t < limit:
                    continue
            t = limit
            if self.reset_at is not None and t >= self.reset_at:
                self.up = self.dn = False
                self.reset_at = None

        if self.reset_at is not None:
            self.reset_at -= period
        if self.dn:
            self.dn_since -= period
        self.time_s += period
        return float("inf") if error is None else error

    # ------------------------------------------------------------ PFD

    def _reference_edge(self):
        """Reference edge at t = 0. Returns the phase error if this edge completes a pair."""
        if self.reset_at is not None:
            # The edge is lost in the reset
            return float("inf")
        self.up = True
        if self.dn:
            self.reset_at = self.reset_s
            return self.dn_since
        return None

    def _fb_edge(self, t):
        """Feedback edge at t. Returns the phase error if this edge completes a pair."""
        if self.reset_at is not None:
            return None
        if self.up:
            self.dn = True
            self.reset_at = t + self.reset_s
            return t
        if not self.dn:
            self.dn = True
            self.dn_since = t
        return None

    def _hold_vcp(self, period):
        """Preset holds vcp at preset_v, and C1 and C3 relax towards it through R1 and R3."""
        # Once settled the modes are the shared preset list, which skips two matrix products a period
        if self.modes is self.modes_preset:
            return
        v1, _, v3 = self.filter.voltages(self.modes)
        v1 = self.vpreset + (v1 - self.vpreset) * self.filter.c1_decay(period)
        v3 = self.vpreset + (v3 - self.vpreset) * self.filter.c3_decay(period)
        if abs(v1 - self.vpreset) < SETTLED_V and abs(v3 - self.vpreset) < SETTLED_V:
            self.modes = self.modes_preset
        else:
            self.modes = self.filter.modes([v1, self.vpreset, v3])

    def _pump_current(self, enabled):
        if not enabled or not (self.up or self.dn):
            return 0.0
        vcp = self.filter.vcp(self.modes)
        current = 0.0
        if self.up:
            current += self.icp_up * min(1.0, max(0.0, (self.vdd - vcp) / PUMP_HEADROOM_V))
        if self.dn:
            current -= self.icp_dn * min(1.0, max(0.0, vcp / PUMP_HEADROOM_V))
        return current

    # ------------------------------------------------------------ oscillator phase

    def _phase_gain(self, fb0, slope, vtune, current, duration, frozen):
        """Feedback cycles gained in `duration`, with the oscillator linear about vtune."""
        if frozen or slope == 0.0:
            return fb0 * duration
        area = self.filter.vtune_area(self.modes, current, duration)
        return fb0 * duration + slope * (area - vtune * duration)

    def _next_fb_edge(self, fb0, slope, vtune, current, span, frozen):
        """Time to the next feedback edge if it falls within `span`, else None."""
        if fb0 <= 0:
            return None
        remaining = math.floor(self.phi) + 1.0 - self.phi
        guess = remaining / fb0
        if frozen:
            return guess if guess <= span else None
        if self._phase_gain(fb0, slope, vtune, current, span, frozen) < remaining:
            return None
        # Solve phi(t) = next integer by Newton, inside the segment
        t = min(guess, span)
        for _ in range(6):
            gained = self._phase_gain(fb0, slope, vtune, current, t, frozen)
            rate = fb0 + slope * (self.filter.vtune(self.filter.advance(self.modes, current, t)[0]) - vtune)
            if rate <= 0:
                break
            step = (remaining - gained) / rate
            t = min(max(t + step, 0.0), span)
            if abs(step) < 1e-17:
                break
        return t

    def _advance(self, fb0, slope, vtune, current, duration, frozen):
        if duration <= 0:
            return
        if frozen:
            self.phi += fb0 * duration
            return
        new_modes, area = self.filter.advance(self.modes, current, duration)
        self.phi += fb0 * duration + slope * (area - vtune * duration)
        self.modes = new_modes
