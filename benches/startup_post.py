"""Settling of the core current after the supply ramp and after en rises again."""

import numpy as np

from harness import BenchError, VCORE_DESIGN, corner, main
from karbiquad import read_raw

RAMP_END = 10e-6
EN_LOW = 60e-6
EN_HIGH = 80e-6
STOP = 120e-6
BAND = 0.05
VREF_BAND = 0.01


def settling(time, value, start, stop, band=BAND):
    """Time after `start` from which `value` stays within 5 % of its mean over the last 5 us.

    A core that ends below half its design value has not started, so it has not settled
    within the window either: it is reported as settling at the window's end, which fails the
    row, and the started figure drops to 0.
    """
    final_window = (time >= stop - 5e-6) & (time <= stop)
    final = float(np.mean(value[final_window]))
    if not final > 0.5 * VCORE_DESIGN:
        return stop - start, final, False
    span = (time >= start) & (time <= stop)
    outside = np.abs(value[span] - final) > band * final
    if not outside.any():
        return 0.0, final, True
    last = np.flatnonzero(outside)[-1]
    times = time[span]
    if last + 1 >= len(times):
        raise BenchError(f"still outside {band:.0%} at {stop * 1e6:.0f} us")
    return float(times[last + 1] - start), final, True


def figures():
    plot = read_raw(corner()["dir"] / "startup.raw")[0]
    time, vcore = plot.axis, plot["v(xdut.xbias.ncore)"]
    settle, final, started = settling(time, vcore, RAMP_END, EN_LOW)
    enable, _, restarted = settling(time, vcore, EN_HIGH, STOP)
    yield "settle_us", settle * 1e6
    yield "enable_us", enable * 1e6
    # vref within 1 %, printed: it is not the bias current that the rows judge
    vref = plot["v(xdut.vref)"]
    yield "vref_settle_us", settling(time, vref, RAMP_END, EN_LOW, VREF_BAND)[0] * 1e6
    yield "vref_enable_us", settling(time, vref, EN_HIGH, STOP, VREF_BAND)[0] * 1e6
    yield "started", int(started)
    yield "restarted", int(restarted)
    yield "vcore_mv", final * 1e3
    yield "vcore_design_mv", VCORE_DESIGN * 1e3


if __name__ == "__main__":
    main(figures)
