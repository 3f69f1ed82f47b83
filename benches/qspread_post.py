"""f0 and Q of one mismatch sample, from the AC run at code 8."""

import numpy as np

from harness import corner, filter_fit, main
from karbiquad import read_raw


def figures():
    plot = read_raw(corner()["dir"] / "qspread.raw")[0]
    fit = filter_fit(plot, "mismatch sample")
    yield "q", fit.q
    yield "f0_khz", fit.f0 / 1e3
    yield "gain_db", 20 * np.log10(abs(fit.gain))


if __name__ == "__main__":
    main(figures)
