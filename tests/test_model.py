import math

import numpy as np
import pytest

from llano import measure, model

TRUE = {"f0": 19.8e3, "q": 2.1, "zt": 4.7e6, "fp": 80e3}


def test_fit_recovers_bandpass_and_pole():
    freq = np.logspace(np.log10(200), 6, 161)
    mag = np.abs(model.response(freq, **TRUE))
    fit = model.fit_response(freq, mag)
    for key, value in TRUE.items():
        assert fit[key] == pytest.approx(value, rel=1e-4)
    assert fit["residual_db"] < 1e-3


def test_fit_tells_the_pole_from_q():
    freq = np.logspace(np.log10(200), 6, 161)
    slow = model.fit_response(freq, np.abs(model.response(freq, **{**TRUE, "fp": 40e3})))
    fast = model.fit_response(freq, np.abs(model.response(freq, **{**TRUE, "q": 4.2})))
    assert slow["fp"] == pytest.approx(40e3, rel=1e-3) and slow["q"] == pytest.approx(2.1, rel=1e-3)
    assert fast["q"] == pytest.approx(4.2, rel=1e-3) and fast["fp"] == pytest.approx(80e3, rel=1e-3)


def lines_for(terms, amplitude, f, sign):
    h = lambda frequency: model.response(frequency, **TRUE, polarity=sign)
    w = 2 * math.pi * f
    k2 = terms["a2"] + 2j * w * terms["b2"]
    k3 = terms["a3"] + 3j * w * terms["b3"]
    return np.array([-1j * amplitude * h(f), k2 * -amplitude ** 2 / 2 * h(2 * f),
                     k3 * 1j * amplitude ** 3 / 4 * h(3 * f)])


@pytest.mark.parametrize("sign", [1, -1])
def test_distortion_terms_known(sign):
    terms = {"a2": -8e4, "b2": 0.9, "a3": -1.2e11, "b3": -7e6}
    lines = lines_for(terms, 60e-9, 10e3, sign)
    assert model.polarity(lines[0], 60e-9, 10e3, TRUE) == sign
    found = model.distortion_terms(lines, 60e-9, 10e3, TRUE, sign)
    for key, value in terms.items():
        assert found[key] == pytest.approx(value, rel=1e-9)


def test_distortion_terms_from_a_record():
    f, amplitude = 10e3, 60e-9
    t = np.linspace(0, 4 / f, 20001)
    # second harmonic of a2 u^2 alone, a2 = 5e4 per ampere, through the response at 2f
    line = -amplitude ** 2 / 2 * 5e4
    y = np.real(model.response(f, **TRUE) * -1j * amplitude * np.exp(2j * math.pi * f * t)) \
        + np.real(line * model.response(2 * f, **TRUE) * np.exp(4j * math.pi * f * t))
    _, lines = measure.phasors(t, y, f, 3)
    found = model.distortion_terms(lines, amplitude, f, TRUE, model.polarity(lines[0], amplitude, f, TRUE))
    assert found["a2"] == pytest.approx(5e4, rel=1e-4)
    assert abs(found["b2"]) < 1e-4


def test_polarity_off_by_a_quarter_period_fails():
    lines = lines_for({"a2": 0, "b2": 0, "a3": 0, "b3": 0}, 60e-9, 10e3, 1)
    with pytest.raises(measure.MeasureError):
        model.polarity(1j * lines[0], 60e-9, 10e3, TRUE)


def test_errors_in_db_with_sign():
    freq = np.logspace(3, 5, 50)
    transistor = np.ones_like(freq)
    assert model.errors_db(freq, 1.1 * transistor, transistor) == pytest.approx([0.828, 0.828], abs=1e-3)
    assert model.errors_db(freq, transistor, 1.1 * transistor) == pytest.approx([-0.828, -0.828], abs=1e-3)


def test_spread_known_and_too_few():
    assert model.spread_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        model.spread_pct([10.0, 11.0])


def test_mismatch_header_sets_switch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = model.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and "MC_PR_SWITCH=0" in text
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(measure.MeasureError):
        model.mismatch_header(header, 7)
