"""Tune bench: one whole calibration with kbq_tune in d_cosim, then the bandpass f0 at the code
that the loop chose.

The whole filter is transistors and the logic runs in d_cosim (benches/cosim.py), with auto
high. After the supply ramp, reset and cal rising at 110 us, osc rises at 198.4 us, the logic
searches the loop code over seven windows and raises done about 1.31 ms after osc rose. The loop code is read
from the logic's outputs at the end of that run, and an AC run of the filter at that code, with
kbq_dac on the loop's code, fits the bandpass f0 (tune_f0).

It prints f0, the loop code, the calibration time from osc rising to done rising, done and osc
at the end, and the calibration-only supply current: the mean supply current while osc is
high, from one clk period after osc rises to done, less its mean over the 50 us after done
with the filter on the chosen code.
"""

import numpy as np

from cosim import CAL_S, CLK_HZ, crossings, level, loop_code, simulate
from harness import BenchError, check_bias, corner, main
from looptrim import responses

STOP_S = 1.6e-3
AFTER_S = 50e-6


def mean_between(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no points between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def body():
    setup = corner()
    vdd = setup["vdd"]
    plot = simulate(setup, "tune", STOP_S, minutes=60, auto=1, save=["i(vdd)", "v(xdut.w1)"])
    time = plot.axis.real
    osc_rises = crossings(plot, "osc", vdd / 2, CAL_S, STOP_S)
    if len(osc_rises) != 1:
        raise BenchError(f"osc rose {len(osc_rises)} times; one calibration was expected")
    check_bias(float(np.interp(osc_rises[0], time, plot["v(xdut.xbias.ncore)"].real)), "at osc")
    done_rises = crossings(plot, "done_d", vdd / 2, osc_rises[0], STOP_S)
    if len(done_rises) != 1:
        raise BenchError(f"done rose {len(done_rises)} times after osc; the calibration did not end")
    finished = done_rises[0]
    if finished + AFTER_S > time[-1]:
        raise BenchError(f"done rose at {finished * 1e6:.1f} us, too late to read the current after it")
    end = time[-1]
    code = loop_code(plot, end, vdd)
    supply = -plot["i(vdd)"].real
    calibrating = mean_between(time, supply, osc_rises[0] + 1 / CLK_HZ, finished)
    after = mean_between(time, supply, finished + 5e-6, finished + AFTER_S)
    fit = responses(setup, [code], "chosen")[code]

    yield "f0_khz", fit.f0 / 1e3
    yield "q", fit.q
    yield "loop_code", code
    yield "cal_time_us", (finished - osc_rises[0]) * 1e6
    yield "done", level(plot, "done_d", end, vdd)
    yield "osc", level(plot, "osc", end, vdd)
    yield "cmp_edges", len(crossings(plot, "cmp", vdd / 2, osc_rises[0], finished))
    yield "cal_current_ua", (calibrating - after) * 1e6


if __name__ == "__main__":
    main(body)
