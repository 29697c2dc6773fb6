"""Figures of the shaper from simulator output: f0, Q, THD, integrated noise."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 5:
        raise MeasureError(f"{name}: need two equal 1-d arrays of at least 5 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: abscissa not increasing")
    return x, y


def bandpass(freq, mag):
    """Centre frequency, peak magnitude and Q of a bandpass magnitude response.

    f0 is the geometric mean of the -3 dB edges, Q is f0 over their distance.
    """
    freq, mag = _checked(freq, mag, "bandpass")
    mag = np.abs(mag)
    top = int(np.argmax(mag))
    if top == 0 or top == mag.size - 1:
        raise MeasureError("bandpass: peak at the edge of the sweep")

    # parabola through the three points around the peak, in log frequency
    x = np.log(freq[top - 1:top + 2])
    coeff = np.polyfit(x, mag[top - 1:top + 2], 2)
    peak = float(np.polyval(coeff, -coeff[1] / (2 * coeff[0])))
    peak = max(peak, float(mag[top]))

    level = peak / math.sqrt(2)
    below = np.nonzero(mag[:top] < level)[0]
    above = np.nonzero(mag[top:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("bandpass: a -3 dB edge lies outside the sweep")
    i = below[-1]
    j = top + above[0]
    low = _crossing(freq[i], freq[i + 1], mag[i], mag[i + 1], level)
    high = _crossing(freq[j - 1], freq[j], mag[j - 1], mag[j], level)
    f0 = math.sqrt(low * high)
    return {"f0": f0, "peak": peak, "q": f0 / (high - low), "low": low, "high": high}


def _crossing(f1, f2, m1, m2, level):
    t = (level - m1) / (m2 - m1)
    return math.exp(math.log(f1) + t * (math.log(f2) - math.log(f1)))


def magnitude_at(freq, mag, f):
    freq, mag = _checked(freq, mag, "magnitude_at")
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"magnitude_at: {f} Hz outside the sweep")
    return float(np.exp(np.interp(np.log(f), np.log(freq), np.log(np.abs(mag)))))


def phasors(time, value, f, count=5, periods=None):
    """DC and the complex amplitudes of a fundamental and its harmonics over whole periods at the
    end of a record, each as c with value = dc + sum of Re(c_k exp(j k 2 pi f t)).

    Fits by least squares on an even resampling, so an uneven simulator time step does not bias
    the result.
    """
    time, value = _checked(time, value, "harmonics")
    span = time[-1] - time[0]
    whole = int(math.floor(span * f + 1e-9))
    if periods is not None:
        whole = min(whole, periods)
    if whole < 1:
        raise MeasureError("harmonics: record shorter than one period")
    start = time[-1] - whole / f
    samples = max(64 * count * whole, 2048)
    grid = np.linspace(start, time[-1], samples, endpoint=False)
    sampled = np.interp(grid, time, value)
    phase = 2 * math.pi * f * grid
    columns = [np.ones_like(grid)]
    for k in range(1, count + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    fit, *_ = np.linalg.lstsq(np.stack(columns, axis=1), sampled, rcond=None)
    return float(fit[0]), fit[1::2] - 1j * fit[2::2]


def harmonics(time, value, f, count=5, periods=None):
    """Amplitudes of the fundamental and its harmonics over whole periods at the end of a record."""
    dc, complex_amplitudes = phasors(time, value, f, count, periods)
    return {"dc": dc, "amplitudes": np.abs(complex_amplitudes)}


def thd_dbc(time, value, f, count=5, periods=None):
    result = harmonics(time, value, f, count, periods)
    amps = result["amplitudes"]
    if amps[0] <= 0:
        raise MeasureError("thd: no fundamental")
    return 20 * math.log10(math.sqrt(float(np.sum(amps[1:] ** 2))) / amps[0])


def intermodulation_dbc(time, value, base, tones, count=20, periods=None):
    """Largest line of a multitone record that is not a tone, over the largest tone, in dB.

    Every tone is a multiple of base, so every product falls on a multiple of base too; lines up
    to count times base are read, and products that coincide with a tone are not separable.
    """
    tones = sorted(set(tones))
    if not tones or tones[0] < 1 or tones[-1] > count:
        raise MeasureError("intermodulation: tones must be harmonics 1 to count of the base")
    if len(tones) == count:
        raise MeasureError("intermodulation: no line left between the tones")
    _, lines = phasors(time, value, base, count, periods)
    level = np.abs(lines)
    carrier = max(level[k - 1] for k in tones)
    if carrier <= 0:
        raise MeasureError("intermodulation: no tone")
    product = max(level[k - 1] for k in range(1, count + 1) if k not in tones)
    return 20 * math.log10(max(product, 1e-300) / carrier)


def integrated_noise(freq, density, low=1e3, high=100e3):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    freq, density = _checked(freq, density, "integrated_noise")
    if freq[0] > low or freq[-1] < high:
        raise MeasureError("integrated_noise: the band is not covered")
    grid = np.unique(np.concatenate([[low, high], freq[(freq > low) & (freq < high)]]))
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    return math.sqrt(float(np.trapezoid(power, grid)))


def input_noise(freq, out_density, freq_ac, zt, low=1e3, high=100e3):
    """Output noise over the band divided by the passband transimpedance at f0 (A rms)."""
    f0 = bandpass(freq_ac, zt)
    return integrated_noise(freq, out_density, low, high) / f0["peak"], f0


def dynamic_range_db(noise_rms, tone_pp=120e-9):
    if noise_rms <= 0:
        raise MeasureError("dynamic range: noise must be positive")
    return 20 * math.log10(tone_pp / (2 * math.sqrt(2)) / noise_rms)
