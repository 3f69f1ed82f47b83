"""Abort bench: a 1 us en pulse inside the first calibration window, with kbq_tune in d_cosim.

The whole filter is transistors and the logic runs in d_cosim (benches/cosim.py). The run:

    0 to 10 us      supply ramp; en rises with it
    20 us           rst_n rises (released on the second clk edge after it, 76.3 us)
    110 us          cal rises; osc rises at 198.4 us, the first window opens one clk period
                    later (228.9 us) and would close at 351.0 us
    275 to 276 us   en low for 1 us, between the clk edges at 259.4 and 289.9 us

The plan's abort: the pulse sets the abort flag at once, the flag reaches clk through its
synchroniser, and osc falls with done low and the loop code back at the code that was valid
before the calibration (pin code 8, loop code 32, after reset). The bench prints the edges
that cmp gave before the pulse (the filter oscillated), the time from the pulse to osc low,
done, the loop code and loop_select at the end, and the number of failed checks.
"""

import numpy as np

from cosim import CAL_S, RESET_CODE, crossings, level, loop_code, simulate
from harness import check_bias, corner, main

PULSE_S = (275e-6, 276e-6)
STOP_S = 420e-6


def body():
    setup = corner()
    vdd = setup["vdd"]
    plot = simulate(setup, "abort", STOP_S, en_pulse=PULSE_S)
    time = plot.axis.real
    check_bias(float(np.interp(PULSE_S[0], time, plot["v(xdut.xbias.ncore)"].real)), "before the pulse")

    failures = 0
    osc_rises = crossings(plot, "osc", vdd / 2, CAL_S, STOP_S)
    failures += int(len(osc_rises) != 1)
    started = osc_rises[0] if len(osc_rises) else CAL_S
    cmp_edges = crossings(plot, "cmp", vdd / 2, started, PULSE_S[0])
    failures += int(len(cmp_edges) < 10)  # the filter did not oscillate before the pulse
    osc_falls = crossings(plot, "osc", vdd / 2, PULSE_S[0], STOP_S, rising=False)
    failures += int(len(osc_falls) != 1)
    end = time[-1]
    done = level(plot, "done_d", end, vdd)
    select = level(plot, "loop_select", end, vdd)
    code = loop_code(plot, end, vdd)
    failures += int(done != 0) + int(select != 0) + int(code != RESET_CODE)
    failures += int(level(plot, "osc", end, vdd) != 0)

    if len(osc_rises):
        yield "osc_rise_us", started * 1e6
    yield "cmp_edges_before_pulse", len(cmp_edges)
    if len(osc_falls) == 1:
        yield "osc_fall_after_pulse_us", (osc_falls[0] - PULSE_S[0]) * 1e6
    yield "done", done
    yield "loop_select", select
    yield "loop_code", code
    yield "failures", failures


if __name__ == "__main__":
    main(body)
