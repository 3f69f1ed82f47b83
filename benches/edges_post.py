"""Settling of the core current after the slow supply ramp and after each supply dip, and the
forward bias of the quiet well's p+ diffusions over the run."""

import numpy as np

from harness import BenchError, corner, main
from karbiquad import read_raw
from startup_post import settling

START_PULL = "i(@m.xdut.xbias.xstart_pull.msky130_fd_pr__nfet_01v8[id])"
# nets with p+ diffusion in the quiet well, by the name printed
QUIET_WELL_NETS = {f"vdba{vdba}_{net}": f"v(xdut.xvdba{vdba}.{net})" for vdba in (1, 2)
                   for net in ("common1", "common2", "control1", "control2", "mirror")}
QUIET_WELL_NETS.update({"vdba1_z": "v(xdut.z1)", "vdba2_z": "v(xdut.z2)"})


def supply_edges(time, supply):
    """End of the ramp, and the start and return of each dip after it, read off the supply itself.

    The deck's ramp time, dip level and edges can then be changed by hand without touching this
    script.
    """
    full = supply[-1]
    high = supply >= full - 1e-6
    ramp_end = int(np.argmax(high))
    changes = np.flatnonzero(np.diff(high[ramp_end:].astype(int))) + ramp_end + 1
    if len(changes) == 0 or len(changes) % 2:
        raise BenchError(f"the supply has {len(changes)} edges after its ramp; whole dips were expected")
    # each dip's window starts on the last sample before the supply falls
    dips = [(float(time[fall - 1]), float(time[back])) for fall, back in zip(changes[::2], changes[1::2])]
    return float(time[ramp_end]), dips


def mean_before(time, value, stop):
    window = (time >= stop - 5e-6) & (time <= stop)
    return float(np.mean(value[window]))


def figures():
    plot = read_raw(corner()["dir"] / "edges.raw")[0]
    time, vcore = plot.axis, plot["v(xdut.xbias.ncore)"]
    ramp_end, dips = supply_edges(time, plot["v(vdd)"])
    if len(dips) != 2:
        raise BenchError(f"the supply has {len(dips)} dips; one with 1 us and one with 100 ns edges were expected")
    stop = float(time[-1])
    ramp, ramp_vcore, ramp_started = settling(time, vcore, ramp_end, dips[0][0])
    (_, slow_back), (fast_start, fast_back) = dips
    slow, slow_vcore, slow_started = settling(time, vcore, slow_back, fast_start)
    fast, fast_vcore, fast_started = settling(time, vcore, fast_back, stop)
    yield "ramp_us", ramp * 1e6
    # the row takes the later of the two dips' settling
    yield "dip_us", max(slow, fast) * 1e6
    yield "dip_slow_us", slow * 1e6
    yield "dip_fast_us", fast * 1e6
    yield "ramp_started", int(ramp_started)
    yield "dip_started", int(slow_started and fast_started)
    yield "ramp_vcore_mv", ramp_vcore * 1e3
    yield "dip_vcore_mv", min(slow_vcore, fast_vcore) * 1e3
    yield "start_fa", abs(mean_before(time, plot[START_PULL], stop)) * 1e15

    # forward bias of the quiet well's p+ diffusions against the well, over the whole run
    well = plot["v(xdut.well)"]
    forward = {name: float(np.max(plot[vector] - well)) for name, vector in QUIET_WELL_NETS.items()}
    for name, value in forward.items():
        yield f"well_forward_{name}_mv", value * 1e3
    yield "well_forward_mv", max(forward.values()) * 1e3


if __name__ == "__main__":
    main(figures)
