# ============================================================================
# tank.py      Oscillator frequency against band, fine code and vtune
# ============================================================================

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from quelldrift.model import LoopParameters, ModelError, NoiseSources, Spectrum, TuningCurve
from quelldrift.model.sampled import GRID_START, GRID_STEP, GRID_STOP

BANDS         = 32
FINE_CODES    = 16
FINE_MID      = 8
FINE_SHARE    = 1 / 3           # fine cell against a coarse cell
WINDOW_POINTS = 11              # vtune points of the band step fit


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------

@dataclass
class Tank:
    """Frequency of the oscillator from the tuning curves of the loop parameters.

    Bands with a curve of their own follow it. The others follow the tank's
    law, f = 1 / (2 pi sqrt(L (C0 + n Cstep + Cvar(vtune)))) with n the band
    cells switched in (31 - band), so 1/f^2 moves by the same amount at each
    band step. Between two fitted bands it is interpolated, and beyond them it
    is carried from the nearest one by the step fitted to every curve, so the
    frequency rises with the band code and with vtune across the whole bank.
    """

    parameters: LoopParameters
    offset: float = 0.0                 # Hz, whole tank
    drift: float = 0.0                  # Hz per degree
    temperature: float = 27.0           # degree C
    curve_temperature: float = 27.0     # degree C of the tuning curves

    def __post_init__(self):
        self.curves = {curve.band: curve for curve in self.parameters.tuning}
        if len(self.curves) < 2:
            raise ModelError("the tank needs tuning curves of two bands or more for its band step")
        if any(not 0 <= band < BANDS for band in self.curves):
            raise ModelError(f"tuning curve bands must lie within 0 to {BANDS - 1}")
        for name in ("offset", "drift", "temperature", "curve_temperature"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"tank {name} must be a finite number, not {value!r}")
        self.grid = np.arange(GRID_START, GRID_STOP + 0.5 * GRID_STEP, GRID_STEP)
        self._grids = {}
        self._fine_steps = {}
        self.cell_step = self._fit_cell_step()

    def _inverse_square(self, band, vtune):
        return 1.0 / np.square(np.asarray(self.curves[band].frequency_at(vtune), dtype=float))

    def _fit_cell_step(self):
        """Fall of 1/f^2 (s^2) a band code, least squares over every curve across the window."""
        points = np.linspace(*self.parameters.window, WINDOW_POINTS)
        codes = np.array(sorted(self.curves), dtype=float)
        inverse = np.array([self._inverse_square(int(band), points) for band in codes])
        if np.any(np.diff(inverse, axis=0) >= 0):
            raise ModelError("the fitted bands must rise in frequency with the band code across the window")
        centred = codes - codes.mean()
        rise = np.sum(centred[:, None] * (inverse - inverse.mean(axis=0))) / (points.size * np.sum(centred ** 2))
        return float(-rise)

    def _check_codes(self, band, fine=FINE_MID):
        if not 0 <= band < BANDS:
            raise ModelError(f"band code {band} outside 0 to {BANDS - 1}")
        if not 0 <= fine < FINE_CODES:
            raise ModelError(f"fine code {fine} outside 0 to {FINE_CODES - 1}")

    def band_frequency(self, band, vtune):
        """Frequency of one band at fine code 8, before offset and drift."""
        self._check_codes(band)
        if band in self.curves:
            return self.curves[band].frequency_at(vtune)
        known = sorted(self.curves)
        if band < known[0] or band > known[-1]:
            nearest = known[0] if band < known[0] else known[-1]
            inverse = self._inverse_square(nearest, vtune) - self.cell_step * (band - nearest)
        else:
            low = max(code for code in known if code < band)
            high = min(code for code in known if code > band)
            share = (band - low) / (high - low)
            inverse = (1 - share) * self._inverse_square(low, vtune) + share * self._inverse_square(high, vtune)
        if np.any(inverse <= 0):
            raise ModelError(f"band {band}: the tank law gives no frequency at this vtune")
        return 1.0 / np.sqrt(inverse)

    def fine_step(self, band):
        """Frequency of one fine cell in a band, a third of its coarse step at vmid."""
        self._check_codes(band)
        if band not in self._fine_steps:
            vmid = self.vmid
            below, above = max(band - 1, 0), min(band + 1, BANDS - 1)
            coarse = (float(self.band_frequency(above, vmid)) - float(self.band_frequency(below, vmid))) \
                / (above - below)
            self._fine_steps[band] = FINE_SHARE * coarse
        return self._fine_steps[band]

    @property
    def vmid(self):
        return 0.5 * (self.parameters.window[0] + self.parameters.window[1])

    def extra(self, band, fine):
        """Frequency added to the band's curve by fine code, offset and temperature."""
        self._check_codes(band, fine)
        return self.offset + self.drift * (self.temperature - self.curve_temperature) \
            + (fine - FINE_MID) * self.fine_step(band)

    def frequency(self, band, fine, vtune):
        """Oscillator output frequency (Hz)."""
        return float(self.band_frequency(band, vtune)) + self.extra(band, fine)

    def band_grid(self, band):
        """Frequency and slope of one band on the kernel's uniform vtune grid."""
        if band not in self._grids:
            frequency = np.asarray(self.band_frequency(band, self.grid), dtype=float)
            slope = np.gradient(frequency, GRID_STEP)
            if np.any(slope <= 0):
                raise ModelError(f"band {band}: frequency must rise with vtune")
            self._grids[band] = (frequency, slope)
        return self._grids[band]


# ----------------------------------------------------------------------------
# Parameters as JSON
# ----------------------------------------------------------------------------

def _spectrum(data, name):
    try:
        return Spectrum(np.asarray(data["frequency"]), np.asarray(data["density"]))
    except (KeyError, TypeError) as error:
        raise ModelError(f"noise source {name}: {error}") from None


def parameters_to_dict(parameters):
    data = {}
    for item in fields(LoopParameters):
        value = getattr(parameters, item.name)
        if item.name == "tuning":
            value = [{"band": curve.band, "vtune": curve.vtune.tolist(),
                      "frequency": curve.frequency.tolist()} for curve in value]
        elif item.name == "noise" and value is not None:
            value = {name: ({"frequency": getattr(value, name).frequency.tolist(),
                             "density": getattr(value, name).density.tolist()}
                            if name != "temperature" else value.temperature)
                     for name in ("pump_current", "detector_timing", "divider_timing",
                                  "oscillator_phase", "temperature")}
        elif item.name == "window":
            value = list(value)
        data[item.name] = value
    return data


def parameters_from_dict(data):
    if not isinstance(data, dict):
        raise ModelError("loop parameters must be a JSON object")
    known = {item.name for item in fields(LoopParameters)}
    unknown = set(data) - known
    if unknown:
        raise ModelError(f"unknown loop parameter(s): {', '.join(sorted(unknown))}")
    values = dict(data)
    if "tuning" in values:
        try:
            values["tuning"] = tuple(TuningCurve(int(curve["band"]), np.asarray(curve["vtune"], dtype=float),
                                                 np.asarray(curve["frequency"], dtype=float))
                                     for curve in values["tuning"])
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"tuning curve: {error}") from None
    if values.get("noise") is not None:
        noise = values["noise"]
        values["noise"] = NoiseSources(
            *(_spectrum(noise.get(name), name) for name in
              ("pump_current", "detector_timing", "divider_timing", "oscillator_phase")),
            temperature=noise.get("temperature", 300.15))
    if "window" in values:
        values["window"] = tuple(values["window"])
    return LoopParameters(**values)


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return parameters_from_dict(data)


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(parameters_to_dict(parameters), indent=1) + "\n")


# ----------------------------------------------------------------------------
# Typed-in typical parameters
# ----------------------------------------------------------------------------
# Band 16 runs at 4.988 GHz at vmid (vco bench, tt, schematic), and the coarse
# step there is 30 MHz (tuning bench, tt, 28 to 36 MHz a step). Each band adds
# the same capacitance, so f falls as 1/sqrt(C). The slope falls from 190 to
# 115 MHz/V across the window, the 0.6 ratio that the quelldrift architecture,
# section 4, gives the accumulation varactor, and it scales as f^3 with the band.

TYPICAL_BAND16     = 4.988e9    # Hz at vmid
TYPICAL_STEP       = 30e6       # Hz, coarse step at band 16
TYPICAL_SLOPE_LOW  = 190e6      # Hz/V at the window bottom
TYPICAL_SLOPE_HIGH = 115e6      # Hz/V at the window top
TYPICAL_DRIFT      = 0.35e6     # Hz per degree, tuning bench at tt, -40 and 125 C


def typical_parameters():
    """LoopParameters with a bank typed in from the tt block benches, the rest at design values."""
    window = (0.35, 0.85)
    vmid = 0.5 * sum(window)
    vtune = np.linspace(0.25, 0.95, 8)
    falling = (TYPICAL_SLOPE_LOW - TYPICAL_SLOPE_HIGH) / (window[1] - window[0])
    shape = lambda v: (TYPICAL_SLOPE_LOW + falling * window[0]) * (v - vmid) \
        - 0.5 * falling * (v * v - vmid * vmid)
    share = 2 * TYPICAL_STEP / TYPICAL_BAND16
    curves = []
    for band in range(BANDS):
        f_mid = TYPICAL_BAND16 / math.sqrt(1 + (16 - band) * share)
        curves.append(TuningCurve(band, vtune, f_mid + (f_mid / TYPICAL_BAND16) ** 3 * shape(vtune)))
    return LoopParameters(tuning=tuple(curves), band=16, window=window,
                          vtune_capacitance=0.397e-12, divider_delay=0.0)
