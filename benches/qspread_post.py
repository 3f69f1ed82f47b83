"""f0 and Q of one mismatch sample, from the AC run at code 8."""

import numpy as np

from harness import BenchError, corner, main
from karbiquad import fit_bandpass, read_raw
from karbiquad.measure import MeasureError


def figures():
    plot = read_raw(corner()["dir"] / "qspread.raw")[0]
    response = plot["v(out)"] / (plot["v(srcp)"] - plot["v(srcn)"])
    try:
        fit = fit_bandpass(plot.axis.real, response)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    yield "q", fit.q
    yield "f0_khz", fit.f0 / 1e3
    yield "gain_db", 20 * np.log10(abs(fit.gain))


if __name__ == "__main__":
    main(figures)
