"""Coherent spectrum of a sampled tone: SFDR, harmonics and a fitted tone amplitude."""

import math

import numpy as np

from .linearity import MeasurementError

MIN_SAMPLES = 64

# ideal 30 kHz Bessel of the filter, H(s) = B0 / (s^2 + B1 s + B0)
BESSEL_B0 = 1.065917e11
BESSEL_B1 = 5.65487e5


def coherent_cycles(frequency, rate, samples):
    """Whole cycles of a tone in a record; they must be a whole number prime to the record length."""
    cycles = frequency * samples / rate
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6 * max(1.0, cycles):
        raise MeasurementError(f"{frequency:g} Hz gives {cycles:.6f} cycles in {samples} samples: not coherent")
    if math.gcd(whole, samples) != 1:
        raise MeasurementError(f"{whole} cycles share a factor with {samples} samples")
    return whole


def _record(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasurementError(f"a record must be 1-D, got shape {samples.shape}")
    if samples.size < MIN_SAMPLES:
        raise MeasurementError(f"{samples.size} samples, at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds NaN or infinity")
    if np.ptp(samples) == 0:
        raise MeasurementError("the record is constant")
    return samples


def power_spectrum(samples):
    """Power of each bin from 0 to Nyquist, of a coherent record (no window); the mean is removed."""
    samples = _record(samples)
    spectrum = np.fft.rfft(samples - samples.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    return power


def sfdr(samples, fundamental=None):
    """(SFDR in dB, fundamental bin, largest spur's bin) of a coherent record.

    The fundamental is the given bin, or the largest bin when none is given. The spur is the largest
    other bin above DC, harmonic or not.
    """
    power = power_spectrum(samples)
    if fundamental is None:
        fundamental = int(np.argmax(power))
    if not 0 < fundamental < power.size:
        raise MeasurementError(f"fundamental bin {fundamental} lies outside 1 to {power.size - 1}")
    if power[fundamental] == 0:
        raise MeasurementError(f"no power in the fundamental bin {fundamental}")
    others = power.copy()
    others[fundamental] = 0.0
    spur = int(np.argmax(others))
    if others[spur] == 0:
        return math.inf, fundamental, spur
    return 10 * math.log10(power[fundamental] / others[spur]), fundamental, spur


def harmonic_bin(fundamental, order, samples):
    """Bin of a harmonic after aliasing into 0 to Nyquist."""
    folded = (fundamental * order) % samples
    return min(folded, samples - folded)


def harmonics_dbc(samples, fundamental, orders=(2, 3, 4, 5)):
    """Level of each harmonic against the fundamental (dBc)."""
    power = power_spectrum(samples)
    size = np.asarray(samples).size
    levels = {}
    for order in orders:
        index = harmonic_bin(fundamental, order, size)
        levels[order] = -math.inf if power[index] == 0 else 10 * math.log10(power[index] / power[fundamental])
    return levels


def tone_amplitude(samples, frequency, rate):
    """Amplitude of a tone of known frequency, fitted by least squares with an offset."""
    samples = _record(samples)
    phase = 2 * math.pi * frequency / rate * np.arange(samples.size)
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones(samples.size)))
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasurementError(f"{frequency:g} Hz at {rate:g} Hz can't be told from an offset")
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(sine, cosine))


def bessel_db(frequency):
    """Magnitude of the ideal Bessel at a frequency (dB)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return 20 * np.log10(np.abs(BESSEL_B0 / (s * s + BESSEL_B1 * s + BESSEL_B0)))
