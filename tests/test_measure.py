import math

import numpy as np
import pytest

from llano import measure


def bandpass_response(f0, q, gain, points=400):
    freq = np.logspace(2, 6, points)
    x = freq / f0
    h = gain * (1j * x / q) / (1 - x**2 + 1j * x / q)
    return freq, np.abs(h)


@pytest.mark.parametrize("f0,q", [(19.4e3, 2.0), (10e3, 0.5), (30e3, 4.0)])
def test_bandpass_known(f0, q):
    freq, mag = bandpass_response(f0, q, 5e6)
    result = measure.bandpass(freq, mag)
    assert result["f0"] == pytest.approx(f0, rel=2e-3)
    assert result["q"] == pytest.approx(q, rel=5e-3)
    assert result["peak"] == pytest.approx(5e6, rel=2e-3)


def test_bandpass_tells_q_apart():
    freq, mag = bandpass_response(20e3, 2.0, 1.0)
    assert measure.bandpass(freq, mag)["q"] < 2.2
    freq, mag = bandpass_response(20e3, 4.0, 1.0)
    assert measure.bandpass(freq, mag)["q"] > 3.6


def test_bandpass_edge_outside_sweep_fails():
    freq, mag = bandpass_response(20e3, 2.0, 1.0)
    keep = freq > 17e3
    with pytest.raises(measure.MeasureError):
        measure.bandpass(freq[keep], mag[keep])


def test_bandpass_garbled_input_fails():
    freq, mag = bandpass_response(20e3, 2.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.bandpass(freq[::-1], mag)
    with pytest.raises(measure.MeasureError):
        measure.bandpass(freq, mag[:-1])
    mag = mag.copy()
    mag[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.bandpass(freq, mag)


def uneven_time(stop, points, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_thd_known_second_and_third():
    f = 10e3
    t = uneven_time(6 / f, 20000)
    y = 0.9 + 0.3 * np.sin(2 * math.pi * f * t) + 0.003 * np.sin(4 * math.pi * f * t + 0.4) \
        + 0.0015 * np.cos(6 * math.pi * f * t)
    expected = 20 * math.log10(math.hypot(0.003, 0.0015) / 0.3)
    assert measure.thd_dbc(t, y, f) == pytest.approx(expected, abs=0.05)


def test_thd_reads_only_the_last_periods():
    f = 10e3
    t = uneven_time(8 / f, 30000)
    settling = np.where(t < 4 / f, 0.1 * np.sin(2 * math.pi * 3 * f * t), 0.0)
    y = 0.2 * np.sin(2 * math.pi * f * t) + settling
    assert measure.thd_dbc(t, y, f, periods=4) < -80


def test_harmonics_amplitude_and_dc():
    f = 20e3
    t = uneven_time(5 / f, 10000)
    y = 0.9 - 0.25 * np.cos(2 * math.pi * f * t)
    result = measure.harmonics(t, y, f)
    assert result["dc"] == pytest.approx(0.9, abs=1e-4)
    assert result["amplitudes"][0] == pytest.approx(0.25, rel=1e-3)


def test_thd_short_record_fails():
    t = np.linspace(0, 50e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(t, np.sin(2 * math.pi * 10e3 * t), 10e3)


def test_integrated_white_noise():
    freq = np.logspace(2, 6, 300)
    density = np.full_like(freq, 1e-12)
    expected = 1e-12 * math.sqrt(99e3)
    assert measure.integrated_noise(freq, density) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_slope():
    freq = np.logspace(2, 6, 300)
    density = 1e-9 / np.sqrt(freq)
    expected = 1e-9 * math.sqrt(math.log(100.0))
    assert measure.integrated_noise(freq, density) == pytest.approx(expected, rel=2e-3)


def test_input_noise_divides_by_peak_not_by_edge():
    freq, zt = bandpass_response(20e3, 2.0, 5e6)
    density = np.full_like(freq, 5e6 * 1e-13)
    rms, _ = measure.input_noise(freq, density, freq, zt)
    assert rms == pytest.approx(1e-13 * math.sqrt(99e3), rel=3e-3)


def test_noise_band_not_covered_fails():
    freq = np.logspace(3.5, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.ones_like(freq))


def test_dynamic_range():
    assert measure.dynamic_range_db(150e-12) == pytest.approx(49.03, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.dynamic_range_db(0.0)


def test_phasors_known_amplitude_and_sign():
    f = 10e3
    t = uneven_time(5 / f, 20000)
    y = 0.5 + 0.2 * np.cos(2 * math.pi * f * t + 0.3) - 0.01 * np.sin(4 * math.pi * f * t)
    dc, lines = measure.phasors(t, y, f, 3)
    assert dc == pytest.approx(0.5, abs=1e-5)
    assert lines[0] == pytest.approx(0.2 * np.exp(0.3j), abs=1e-5)
    assert lines[1] == pytest.approx(0.01j, abs=1e-5)
    assert abs(lines[2]) < 1e-5


def multitone(levels, base=10e3, periods=4, points=40000):
    t = uneven_time(periods / base, points)
    y = 0.9 + sum(level * np.sin(2 * math.pi * k * base * t + 0.1 * k) for k, level in levels.items())
    return t, y


def test_intermodulation_known_product():
    levels = {1: 0.05, 2: 0.1, 4: 0.04, 8: 0.01, 3: 1e-4, 6: 3e-5}
    t, y = multitone(levels)
    result = measure.intermodulation_dbc(t, y, 10e3, (1, 2, 4, 8))
    assert result == pytest.approx(20 * math.log10(1e-4 / 0.1), abs=0.01)


def test_intermodulation_largest_product_in_either_order():
    first = multitone({1: 0.1, 2: 0.1, 4: 0.1, 8: 0.1, 3: 1e-3, 5: 1e-4})
    second = multitone({1: 0.1, 2: 0.1, 4: 0.1, 8: 0.1, 3: 1e-4, 5: 1e-3})
    for t, y in (first, second):
        assert measure.intermodulation_dbc(t, y, 10e3, (1, 2, 4, 8)) == pytest.approx(-40, abs=0.01)


def test_intermodulation_bad_input_fails():
    t, y = multitone({1: 0.1, 2: 0.1})
    with pytest.raises(measure.MeasureError):
        measure.intermodulation_dbc(t, y, 10e3, (1, 2, 40))
    with pytest.raises(measure.MeasureError):
        measure.intermodulation_dbc(t, y, 10e3, ())
    with pytest.raises(measure.MeasureError):
        measure.intermodulation_dbc(t[:100], y[:100], 10e3, (1, 2))
