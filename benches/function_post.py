"""Rejection of the 0.125 and 8 MHz tones against the 1 MHz tone at the output."""

import numpy as np

from harness import BenchError, check_bias, corner, main
from karbiquad import read_raw, tone_amplitude

WINDOW = (24e-6, 40e-6)
TONE_INPUT = 20e-3  # differential amplitude of each tone


def figures():
    plot = read_raw(corner()["dir"] / "function.raw")[0]
    check_bias(plot["v(xdut.xbias.ncore)"][-1], "function")
    amplitude = {f: tone_amplitude(plot.axis, plot["v(out)"], f, *WINDOW) for f in (125e3, 1e6, 8e6)}
    if amplitude[1e6] <= 0:
        raise BenchError("no 1 MHz tone at the output")
    yield "reject_db", 20 * np.log10(amplitude[1e6] / max(amplitude[125e3], amplitude[8e6]))
    yield "gain_db", 20 * np.log10(amplitude[1e6] / TONE_INPUT)
    yield "low_db", 20 * np.log10(amplitude[125e3] / TONE_INPUT)
    yield "high_db", 20 * np.log10(amplitude[8e6] / TONE_INPUT)


if __name__ == "__main__":
    main(figures)
