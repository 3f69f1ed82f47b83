"""Measurement code for the karbiquad bandpass biquad."""

from karbiquad.rawfile import RawFileError, read_raw
from karbiquad.measure import (
    best_code,
    fit_bandpass,
    integrate_noise,
    thd_dbc,
    tone_amplitude,
    worst_case,
)

__all__ = [
    "RawFileError",
    "best_code",
    "fit_bandpass",
    "integrate_noise",
    "read_raw",
    "thd_dbc",
    "tone_amplitude",
    "worst_case",
]
