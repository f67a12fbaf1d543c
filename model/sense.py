# ==============================================================================
# sense.py -- VSNS against load current, fit, trim and noise
# ==============================================================================

import dataclasses
import math

import numpy as np

from mudsense import trim

FULL_SCALE_A = 20e-3
FULL_SCALE_V = trim.FULL_SCALE_V
IDEAL_GAIN_V_PER_A = trim.IDEAL_GAIN_V_PER_A


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Transfer:
    """VSNS(I) = V_FS * [(1 + g) x + o + b x (1 - x)], with x = I / 20 mA."""

    gain_error: float
    offset: float
    bend: float

    def vsns(self, current):
        x = np.asarray(current, dtype=float) / FULL_SCALE_A
        g, o, b = self.gain_error, self.offset, self.bend
        return FULL_SCALE_V * ((1 + g) * x + o + b * x * (1 - x))


def sense_error_pct_fs(current, vsns):
    """Error of VSNS against the ideal 25 V/A line, in percent of full scale."""
    current = np.asarray(current, dtype=float)
    return (np.asarray(vsns, dtype=float) - IDEAL_GAIN_V_PER_A * current) / FULL_SCALE_V * 100


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"no {name}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def fit_transfer(current, vsns):
    """Least-squares gain error, offset and bend through the readings."""
    current = _finite("load currents", current)
    vsns = _finite("VSNS readings", vsns)
    if current.shape != vsns.shape:
        raise ValueError(f"{current.size} loads against {vsns.size} VSNS readings")
    if np.unique(current).size < 3:
        raise ValueError("the fit needs readings at three different loads at least")

    x = current / FULL_SCALE_A
    basis = np.column_stack([x, np.ones_like(x), x * (1 - x)])
    (g, o, b), *_ = np.linalg.lstsq(basis, vsns / FULL_SCALE_V - x, rcond=None)
    return Transfer(float(g), float(o), float(b))


# ------------------------------------------------------------------------------
# Temperature
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TemperatureModel:
    """g, o and b each a polynomial in temperature (C), highest power first."""

    gain_error: tuple
    offset: tuple
    bend: tuple

    def at(self, temperature):
        return Transfer(*(float(np.polyval(coefficients, temperature))
                          for coefficients in (self.gain_error, self.offset, self.bend)))


def fit_temperature(transfers):
    """Quadratic in temperature through {temperature: Transfer}, three temperatures or more."""
    if len(transfers) < 3:
        raise ValueError(f"the temperature fit needs three temperatures, got {len(transfers)}")
    temperatures = _finite("temperatures", sorted(transfers))
    fitted = []
    for field in ("gain_error", "offset", "bend"):
        values = _finite(field, [getattr(transfers[t], field) for t in sorted(transfers)])
        fitted.append(tuple(float(c) for c in np.polyfit(temperatures, values, 2)))
    return TemperatureModel(*fitted)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim_at(transfer):
    """Gain (V/A) and offset (V) of the two-point trim on the model's own readings."""
    loads = (trim.LOW_LOAD_A, trim.HIGH_LOAD_A)
    readings = list(zip(loads, (float(v) for v in transfer.vsns(loads))))
    return trim.fit_two_point(readings)


def trimmed_errors_pct_fs(transfer, currents, gain, offset):
    """Signed error after the trim of each model reading, in percent of full scale."""
    currents = np.asarray(currents, dtype=float)
    readings = list(zip(currents.tolist(), transfer.vsns(currents).tolist()))
    return np.asarray(trim.trimmed_errors_pct_fs(readings, gain, offset))


def temperature_error_pct_fs(model, currents, temperatures, trim_temperature=27.0):
    """Worst error over currents and temperatures after a trim taken at one temperature."""
    gain, offset = trim_at(model.at(trim_temperature))
    errors = [trimmed_errors_pct_fs(model.at(t), currents, gain, offset) for t in temperatures]
    return worst_magnitude(np.concatenate(errors))


def worst_magnitude(values):
    """Largest magnitude of the values."""
    return float(np.max(np.abs(_finite("errors", values))))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def integrated_noise(frequency, density):
    """RMS of a noise density (unit/sqrt(Hz)) over its frequency span.

    Each interval is integrated as a power law between its two points, which
    is exact for white and 1/f noise on a logarithmic grid.
    """
    frequency = _finite("noise frequencies", frequency)
    density = _finite("noise densities", density)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("the noise spectrum needs two points or more, one density a frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")

    power = density ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if p1 == 0 or p2 == 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        ratio = f2 / f1
        slope = math.log(p2 / p1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return math.sqrt(total)


def dynamic_range_db(noise_rms):
    """Full scale over the largest of the noise values, in dB."""
    noise_rms = _finite("noise values", noise_rms)
    if np.any(noise_rms <= 0):
        raise ValueError("a noise value is zero or negative")
    return 20 * math.log10(FULL_SCALE_V / float(np.max(noise_rms)))


@dataclasses.dataclass(frozen=True)
class Noise:
    """Sense noise rms (V) at two loads, linear in load between and beyond them."""

    low_load: float
    low_rms: float
    high_load: float
    high_rms: float

    def rms(self, current):
        share = (np.asarray(current, dtype=float) - self.low_load) / (self.high_load - self.low_load)
        return np.maximum(self.low_rms + share * (self.high_rms - self.low_rms), 0.0)

    def sample(self, current, rng):
        rms = self.rms(current)
        return rms * rng.standard_normal(np.shape(rms))


def sensed(transfer, current, noise=None, rng=None):
    """VSNS of the model for the load currents, with sense noise when given."""
    vsns = transfer.vsns(current)
    if noise is not None:
        vsns = vsns + noise.sample(current, rng)
    return vsns
