"""Figures of the calibration comparator from benches/comp.sp: supply current with osc high
and off, delay at 20 mV peak and 1 MHz, rising edges of out in each input cycle over the
segments of 0.5, 1 and 2 MHz and 10, 20 and 40 mV peak, and the trip points on the slow
triangle."""

import re
from pathlib import Path

import numpy as np

from harness import BenchError, ROOT, VCORE_DESIGN, corner, main
from karbiquad import read_raw

DECK = ROOT / "benches" / "comp.sp"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
# osc rises at 20 us, falls at 164 us; en falls at 174 us (the deck's pin sources)
OSC_FALL, EN_FALL = 164e-6, 174e-6
SETTLE = 4e-6
# the deck's source resistance and wire load on in
R_SOURCE, C_WIRE = 100e3, 30e-15


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise BenchError(f"cannot read '{text}' in {DECK.name}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck_params():
    params = {}
    for line in DECK.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = value
    return params


def segments():
    """(start, frequency, peak, cycles) of each sine segment, checked to follow each other."""
    params, found = deck_params(), []
    index = 1
    while f"s{index}_start" in params:
        found.append(tuple(number(params[f"s{index}_{key}"]) for key in ("start", "freq", "amp", "cycles")))
        index += 1
    for (start, freq, _, cycles), (following, *_) in zip(found[:8], found[1:9]):
        if abs(start + cycles / freq - following) > 1e-12:
            raise BenchError(f"segment at {start * 1e6:g} us does not end where the next starts")
    return found


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level upward (rising) or downward."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1]) if rising is None else (
        np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1]))
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_over(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise BenchError(f"too few points between {start * 1e6:g} and {stop * 1e6:g} us")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def figures():
    setup = corner()
    plot = read_raw(setup["dir"] / "comp.raw")[0]
    time = plot.axis.real
    vin, vref, out = plot["v(in)"].real, plot["v(vref)"].real, plot["v(out)"].real
    supply = -plot["i(vddc)"].real
    half = 0.5 * setup["vdd"]
    diff = vin - vref
    parts = segments()
    first = parts[0]

    vcore = mean_over(time, plot["v(xbias.ncore)"].real, first[0] - 2e-6, first[0])
    if not vcore > 0.5 * VCORE_DESIGN:
        raise BenchError(f"bias did not start (v(ncore) = {vcore:.4g} V)")
    yield "bias_started", 1
    yield "vref_v", mean_over(time, vref, first[0] - 2e-6, first[0])

    rises, falls = crossings(time, out, half, True), crossings(time, out, half, False)

    # EDGES: rising edges of out in each cycle, windows a quarter period after each cycle's start
    counts, table = [], []
    for start, freq, amp, cycles in parts[:9]:
        period = 1.0 / freq
        here = []
        for k in range(int(cycles) - 1):
            low = start + (k + 0.25) * period
            here.append(int(np.count_nonzero((rises >= low) & (rises < low + period))))
        counts += here
        table.append(f"{freq / 1e6:g} MHz {amp * 1e3:g} mV: {here}")
    (setup["dir"] / "comp_edges.txt").write_text("\n".join(table) + "\n")

    # DELAY: 20 mV peak, 1 MHz, from in crossing vref to out crossing half the supply
    start, freq, amp, cycles = first
    stop = start + cycles / freq
    delays = {}
    for name, rising in (("rise", True), ("fall", False)):
        edges = rises if rising else falls
        found = []
        for cross in crossings(time, diff, 0.0, rising):
            if not start + 1.0 / freq <= cross < stop:
                continue
            later = edges[(edges > cross) & (edges < cross + 0.25 / freq)]
            if not len(later):
                raise BenchError(f"no {name} of out within a quarter period of in crossing vref at {cross * 1e6:.3f} us")
            found.append(later[0] - cross)
        if not found:
            raise BenchError(f"no input crossings in the 1 MHz, 20 mV segment")
        delays[name] = max(found)
    yield "delay_rise_ns", delays["rise"] * 1e9
    yield "delay_fall_ns", delays["fall"] * 1e9
    yield "delay_ns", max(delays.values()) * 1e9

    # HYSTERESIS: trip points on the slow triangle
    params = deck_params()
    tri_start, tri_amp, tri_slope = (number(params[key]) for key in ("tri_start", "tri_amp", "tri_slope"))
    quarter = tri_amp / tri_slope
    down = (tri_start + quarter, tri_start + 3 * quarter)
    up = (tri_start + 3 * quarter, tri_start + 5 * quarter)
    trips = {}
    for name, (a, b), edges in (("down", down, falls), ("up", up, rises)):
        inside = edges[(edges > a) & (edges < b)]
        if len(inside) != 1:
            raise BenchError(f"{len(inside)} edges of out on the triangle's {name} ramp, not one")
        trips[name] = float(np.interp(inside[0], time, diff))
    yield "trip_up_mv", trips["up"] * 1e3
    yield "trip_down_mv", trips["down"] * 1e3
    yield "hysteresis_mv", (trips["up"] - trips["down"]) * 1e3
    yield "offset_mv", 0.5 * (trips["up"] + trips["down"]) * 1e3

    # LOAD ON IN: capacitance that fits the current into in over the 1 MHz, 20 mV cycles,
    # on a uniform grid; the comparator's switching kicks are part of the residual
    grid = np.linspace(start + 1.0 / freq, stop, 200001)
    v_in = np.interp(grid, time, vin)
    current = (np.interp(grid, time, plot["v(source)"].real) - v_in) / R_SOURCE
    slope = np.gradient(v_in, grid)
    yield "in_load_ff", (np.sum(current * slope) / np.sum(slope * slope) - C_WIRE) * 1e15

    # CURRENT WITH OSC HIGH: mean over the 1 MHz, 20 mV cycles, and still at the triangle's peaks
    average = mean_over(time, supply, start + 1.0 / freq, stop)
    still = [mean_over(time, supply, peak - 0.5e-6, peak + 0.5e-6)
             for peak in (tri_start + quarter, tri_start + 3 * quarter)]
    yield "current_mean_ua", average * 1e6
    yield "current_still_ua", max(still) * 1e6
    yield "current_ua", max([average] + still) * 1e6

    # OFF: osc low, then en low, with the input still swinging by 40 mV
    off = [mean_over(time, supply, OSC_FALL + SETTLE, EN_FALL), mean_over(time, supply, EN_FALL + SETTLE, time[-1])]
    yield "off_current_osc_na", off[0] * 1e9
    yield "off_current_en_na", off[1] * 1e9
    yield "off_current_na", max(off) * 1e9
    after = time > OSC_FALL + 0.2e-6
    yield "off_out_mv", float(np.max(out[after])) * 1e3
    yield "off_edges", int(np.count_nonzero(rises > OSC_FALL + 0.2e-6))

    yield "edges_per_cycle_min", min(counts)
    yield "edges_per_cycle_max", max(counts)


if __name__ == "__main__":
    main(figures)
