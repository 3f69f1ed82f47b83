import math

import numpy as np
import pytest

from karbiquad import (RawFileError, best_code, fit_bandpass, integrate_noise, read_raw,
                      thd_dbc, tone_amplitude, worst_case)
from karbiquad.measure import Bandpass, MeasureError

from conftest import CASES

BOLTZMANN = 1.380649e-23


# F0 AND Q FIT
def test_fit_rlc_bandpass(simulate):
    plot = read_raw(simulate("rlc_bandpass"))[0]
    r, l, c = 3.2441e3, 238.66e-6, 100e-12
    fit = fit_bandpass(plot.axis.real, plot["v(out)"])
    assert fit.f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(l * c)), rel=1e-3)
    assert fit.q == pytest.approx(r * math.sqrt(c / l), rel=1e-3)
    assert fit.gain == pytest.approx(1.0, rel=1e-3)


def test_fit_keeps_sign_and_ignores_delay():
    frequency = np.logspace(5, 7, 301)
    truth = Bandpass(0.93e6, 1.8, -0.55)
    response = truth.response(frequency) * np.exp(-2j * np.pi * frequency * 8e-9)
    fit = fit_bandpass(frequency, response)
    assert fit.f0 == pytest.approx(0.93e6, rel=1e-6)
    assert fit.q == pytest.approx(1.8, rel=1e-6)
    assert fit.gain == pytest.approx(-0.55, rel=1e-6)


def test_fit_refuses_a_lowpass():
    frequency = np.logspace(5, 7, 101)
    with pytest.raises(MeasureError):
        fit_bandpass(frequency, 1 / (1 + 1j * frequency / 1e6))


# THD AND TONES
def test_thd_of_known_harmonics(simulate):
    plot = read_raw(simulate("tone_h3"))[0]
    time, signal = plot.axis, plot["v(out)"]
    assert thd_dbc(time, signal, 1e6, 10) == pytest.approx(20 * math.log10(math.hypot(0.01, 0.003)), abs=0.05)
    assert tone_amplitude(time, signal, 3e6, 10e-6, 20e-6) == pytest.approx(0.002, rel=2e-3)
    assert tone_amplitude(time, signal, 1e6, 10e-6, 20e-6) == pytest.approx(0.2, rel=1e-4)


def test_tone_window_must_hold_whole_periods():
    time = np.linspace(0, 10e-6, 2001)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 0, 2.5e-6)


# INTEGRATED NOISE
def test_noise_of_rc(simulate):
    plot = read_raw(simulate("rc_noise"))[0]
    r, c, temperature = 100e3, 1.5915e-12, 300.15
    corner = 1 / (2 * math.pi * r * c)
    power = 4 * BOLTZMANN * temperature * r * corner * (math.atan(2e6 / corner) - math.atan(0.5e6 / corner))
    rms = integrate_noise(plot.axis.real, plot["onoise_spectrum"].real, 0.5e6, 2e6)
    assert rms == pytest.approx(math.sqrt(power), rel=2e-3)


def test_noise_of_white_and_flicker():
    frequency = np.logspace(4, 7, 31)
    white = np.full(31, 1e-8)
    flicker = np.sqrt(4e-11 / frequency)
    assert integrate_noise(frequency, white, 0.5e6, 2e6) == pytest.approx(1e-8 * math.sqrt(1.5e6), rel=1e-9)
    assert integrate_noise(frequency, flicker, 0.5e6, 2e6) == pytest.approx(math.sqrt(4e-11 * math.log(4)), rel=1e-9)


def test_noise_band_edges_in_order():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(MeasureError):
        integrate_noise(frequency, np.full(31, 1e-8), 2e6, 0.5e6)
    with pytest.raises(MeasureError):
        integrate_noise(frequency, np.full(31, 1e-8), 0.5e6, 20e6)


# PICKS
@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_both_orders(order):
    values = dict(list({"tt": 151.0, "ss_cold": 174.5, "ff_hot": 160.2}.items())[::order])
    assert worst_case(values, "max") == ("ss_cold", 174.5)
    assert worst_case(values, "min") == ("tt", 151.0)


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_in_both_orders(order):
    f0 = {0: 702e3, 5: 905e3, 6: 948e3, 7: 1013e3, 8: 1071e3}
    values = dict(list(f0.items())[::order])
    assert best_code(values, 1e6) == (7, 1013e3)
    assert best_code(values, 0.96e6) == (6, 948e3)


def test_best_code_tie_goes_low():
    assert best_code({3: 1.02e6, 2: 0.98e6}, 1e6) == (2, 0.98e6)


# RAW FILES
def test_truncated_raw_fails(simulate, tmp_path):
    data = simulate("rlc_bandpass").read_bytes()
    for cut in (1, 16, len(data) // 2):
        short = tmp_path / "short.raw"
        short.write_bytes(data[:-cut])
        with pytest.raises(RawFileError, match="cut short|header"):
            read_raw(short)


def test_garbled_raw_fails():
    with pytest.raises(RawFileError, match="(?i)no. variables"):
        read_raw(CASES / "garbled.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError, match="No such file"):
        read_raw(tmp_path / "none.raw")


def test_text_is_no_raw(tmp_path):
    other = tmp_path / "log.raw"
    other.write_text("Circuit: rc\nDoing analysis at TEMP = 27\n")
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        read_raw(other)
