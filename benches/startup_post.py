"""Settling of the core current after the supply ramp and after en rises again, and of the
output level after en rises."""

import numpy as np

from harness import BenchError, VCORE_DESIGN, corner, main
from karbiquad import read_raw

RAMP_END = 10e-6
BAND = 0.05
VREF_BAND = 0.01
OUT_BAND = 2e-3
FINAL = 5e-6


def final_level(time, value, stop):
    return float(np.mean(value[(time >= stop - FINAL) & (time <= stop)]))


def last_outside(time, value, start, stop, band):
    """Time after `start` from which `value` stays within `band` (in its own unit) of its mean
    over the last 5 us before `stop`."""
    final = final_level(time, value, stop)
    span = (time >= start) & (time <= stop)
    outside = np.abs(value[span] - final) > band
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    times = time[span]
    if last + 1 >= len(times):
        raise BenchError(f"still outside {band:g} at {stop * 1e6:.0f} us")
    return float(times[last + 1] - start)


def settling(time, value, start, stop, band=BAND):
    """Time after `start` from which `value` stays within 5 % of its mean over the last 5 us.

    A core that ends below half its design value has not started, so it has not settled
    within the window either: it is reported as settling at the window's end, which fails the
    row, and the started figure drops to 0.
    """
    final = final_level(time, value, stop)
    if not final > 0.5 * VCORE_DESIGN:
        return stop - start, final, False
    return last_outside(time, value, start, stop, band * final), final, True


def enable_windows(time, enable):
    """(low time, rise, end of the window) for each rise of en after the supply ramp; a window
    ends where en falls again, or at the end of the run."""
    high = enable > 0.5 * np.max(enable)
    after = time > RAMP_END
    rises = np.flatnonzero(after[1:] & high[1:] & ~high[:-1]) + 1
    falls = np.flatnonzero(after[1:] & ~high[1:] & high[:-1]) + 1
    if not len(rises) or len(falls) != len(rises):
        raise BenchError("en has no clean low pulses after the supply ramp")
    windows = []
    for fall, rise in zip(falls, rises):
        later = falls[falls > rise]
        end = time[later[0] - 1] if len(later) else time[-1]
        windows.append((float(time[rise] - time[fall]), float(time[rise]), float(end)))
    return windows


def low_name(seconds):
    return f"{seconds * 1e6:.0f}us" if seconds < 1e-4 else f"{seconds * 1e3:.0f}ms"


def figures():
    plot = read_raw(corner()["dir"] / "startup.raw")[0]
    time, vcore = plot.axis, plot["v(xdut.xbias.ncore)"]
    vref, out = plot["v(xdut.vref)"], plot["v(out)"]
    windows = enable_windows(time, plot["v(enin)"])
    settle, final, started = settling(time, vcore, RAMP_END, windows[0][1] - windows[0][0])
    yield "settle_us", settle * 1e6
    # vref within 1 %, printed: it is not the bias current that the rows judge
    yield "vref_settle_us", settling(time, vref, RAMP_END, windows[0][1] - windows[0][0], VREF_BAND)[0] * 1e6

    enable, vref_enable, out_enable, restarted = [], [], [], True
    for low, rise, end in windows:
        core, _, running = settling(time, vcore, rise, end)
        restarted &= running
        enable.append(core)
        vref_enable.append(settling(time, vref, rise, end, VREF_BAND)[0])
        out_enable.append(last_outside(time, out, rise, end, OUT_BAND))
        yield f"turnon_{low_name(low)}_us", out_enable[-1] * 1e6
    yield "enable_us", max(enable) * 1e6
    yield "vref_enable_us", max(vref_enable) * 1e6
    # out within 2 mV of its final level, the worst of the three en low times
    yield "turnon_us", max(out_enable) * 1e6
    yield "started", int(started)
    yield "restarted", int(restarted)
    yield "vcore_mv", final * 1e3
    yield "vcore_design_mv", VCORE_DESIGN * 1e3


if __name__ == "__main__":
    main(figures)
