"""Settling of the core current after the slow supply ramp and after the supply dip."""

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
    """End of the ramp, start of the dip and return from it, read off the supply itself.

    The deck's ramp time and dip level can then be changed by hand without touching this script.
    """
    full = supply[-1]
    high = supply >= full - 1e-6
    ramp_end = int(np.argmax(high))
    falls = np.flatnonzero(~high[ramp_end:])
    if not len(falls):
        raise BenchError("the supply has no dip after its ramp")
    fall = ramp_end + int(falls[0])
    returns = np.flatnonzero(high[fall:])
    if not len(returns):
        raise BenchError("the supply does not return from its dip")
    # the ramp window ends on the last sample before the supply falls
    return float(time[ramp_end]), float(time[fall - 1]), float(time[fall + int(returns[0])])


def mean_before(time, value, stop):
    window = (time >= stop - 5e-6) & (time <= stop)
    return float(np.mean(value[window]))


def figures():
    plot = read_raw(corner()["dir"] / "edges.raw")[0]
    time, vcore = plot.axis, plot["v(xdut.xbias.ncore)"]
    ramp_end, dip_start, dip_end = supply_edges(time, plot["v(vdd)"])
    stop = float(time[-1])
    ramp, ramp_vcore, ramp_started = settling(time, vcore, ramp_end, dip_start)
    dip, dip_vcore, dip_started = settling(time, vcore, dip_end, stop)
    yield "ramp_us", ramp * 1e6
    yield "dip_us", dip * 1e6
    yield "ramp_started", int(ramp_started)
    yield "dip_started", int(dip_started)
    yield "ramp_vcore_mv", ramp_vcore * 1e3
    yield "dip_vcore_mv", dip_vcore * 1e3
    yield "start_fa", abs(mean_before(time, plot[START_PULL], stop)) * 1e15

    # forward bias of the quiet well's p+ diffusions against the well, over the whole run
    well = plot["v(xdut.well)"]
    forward = {name: float(np.max(plot[vector] - well)) for name, vector in QUIET_WELL_NETS.items()}
    for name, value in forward.items():
        yield f"well_forward_{name}_mv", value * 1e3
    yield "well_forward_mv", max(forward.values()) * 1e3


if __name__ == "__main__":
    main(figures)
