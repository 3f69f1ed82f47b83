"""Calibration oscillator: with osc rising, its start, frequency, amplitudes and current; with osc
low, the bandpass f0 by an AC fit at the same loop code. Loop codes 0, 64 and 127 for 60 us
each unless the options choose other codes and lengths."""

import argparse
import re

import numpy as np

from harness import (CORE_LEVEL, BenchError, alter_loop_code, check_bias, corner, echoed,
                     filter_deck, filter_fit, main, run_ngspice)
from karbiquad import read_raw

CODES = (0, 64, 127)  # lowest, middle and top loop codes, loop_select high
RISE = 2e-6  # osc rises here, after the operating point with osc low
RUN = 60e-6  # after the rise: the start and the settled cycles
SETTLED = 15e-6  # the last part of the run: frequency, amplitude and current
STEP = 5e-9
START = 0.9  # the start ends once every later cycle of w1 has 90 % of the settled amplitude
BAND = 0.1  # settling ends once every later cycle's amplitude is within 10 % of the settled one


def design_ratio():
    """Oscillation over AC f0 at tt, as benches/core.spice keeps it."""
    match = re.search(r"^\.csparam osc_ratio=(\S+)$", CORE_LEVEL.read_text(), re.M)
    if not match:
        raise BenchError(f"{CORE_LEVEL} has no osc_ratio")
    return float(match.group(1))


def run(setup, codes, length):
    steps = []
    for code in codes:
        steps += [alter_loop_code(code), "op", 'echo "ncore = $&v(xdut.xbias.ncore)"',
                  "ac dec 40 100k 10meg", "write ac.raw v(out) v(srcp) v(srcn)",
                  f"alterparam osc_rise={RISE}", "reset",
                  f"tran {STEP} {RISE + length} 0 {STEP}",
                  "write tran.raw v(xdut.w1) v(xdut.w2) v(cmp) v(xdut.xosc.ctl) i(vdd)",
                  "alterparam osc_rise=1", "reset"]
    deck = filter_deck("karbiquad calibration oscillator", setup, 0, "set appendwrite\n" + "\n".join(steps),
                       loop_code=codes[0], loop_select=1)
    for name in ("ac", "tran"):
        (setup["dir"] / f"{name}.raw").unlink(missing_ok=True)
    # six minutes a 20 us of transient, several times what a run takes beside others
    log = run_ngspice(setup, "osc", deck, minutes=max(30, len(codes) * length / 20e-6 * 6))
    for code, vcore in zip(codes, echoed(log, "ncore")):
        check_bias(vcore, f"loop code {code}")
    acs = read_raw(setup["dir"] / "ac.raw")
    trans = read_raw(setup["dir"] / "tran.raw")
    if len(acs) != len(codes) or len(trans) != len(codes):
        raise BenchError(f"wrote {len(acs)} AC and {len(trans)} transient plots of {len(codes)}")
    return acs, trans


def cycles(t, v, mean):
    """Times of the rising crossings of v through mean, and each cycle's half peak-to-peak."""
    above = v > mean
    k = np.nonzero(~above[:-1] & above[1:])[0]
    times = t[k] + (mean - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    amplitudes = np.array([np.ptp(v[a:b + 1]) / 2 for a, b in zip(k[:-1], k[1:])])
    return times, amplitudes


def oscillation(plot, code, settled_for):
    t = plot.axis.real
    w1, w2 = plot["v(xdut.w1)"].real, plot["v(xdut.w2)"].real
    idd = -plot["i(vdd)"].real
    end = t[-1]
    late = t >= end - settled_for
    # w1's cycles, from its rising crossings of its own mean, give the amplitude and the start;
    # the frequency comes from the comparator's rising edges over the settled part, as the
    # tuning logic counts them.
    mean1 = w1[late].mean()
    times, amp1 = cycles(t[t >= RISE], w1[t >= RISE], mean1)
    settled = times[:-1] >= end - settled_for
    if settled.sum() < 5:
        raise BenchError(f"loop code {code}: w1 does not oscillate in the last {settled_for * 1e6:.0f} us")
    cmp = plot["v(cmp)"].real
    half_supply = 0.5 * (cmp.max() + cmp.min())
    edges, _ = cycles(t, cmp, half_supply)
    last = edges[edges >= end - settled_for]
    if len(last) < 5:
        raise BenchError(f"loop code {code}: cmp gave {len(last)} edges in the last {settled_for * 1e6:.0f} us")
    freq = (len(last) - 1) / (last[-1] - last[0])
    # frequency of the second half of the settled cycles over the first half's
    half = len(last) // 2
    first = (half - 1) / (last[half - 1] - last[0])
    second = (len(last) - 1 - half) / (last[-1] - last[half])
    drift = (second / first - 1) * 100
    amplitude1 = amp1[settled].mean()
    # the start: the end of the last cycle below 90 % of the settled amplitude, so that the kick
    # of the switches when osc rises does not count as a start
    below = np.nonzero(amp1 < START * amplitude1)[0]
    start = (times[below[-1] + 1] - RISE) if below.size else times[0] - RISE
    # settling: the end of the last cycle whose amplitude lies outside the band
    outside = np.nonzero(np.abs(amp1 / amplitude1 - 1) > BAND)[0]
    settle = (times[outside[-1] + 1] - RISE) if outside.size else times[0] - RISE
    # Edges a cycle after the start, from the intervals between cmp's rising edges against the
    # settled period: an interval under half a period means a second edge in a cycle, one over
    # one and a half periods a cycle without an edge. (Counting edges between w1's own
    # crossings would split cycles wrongly while the comparator's delay moves.)
    intervals = np.diff(edges[edges >= RISE + start]) * freq
    if len(intervals) < 5:
        raise BenchError(f"loop code {code}: fewer than five cmp edges after the start")
    counts = [0 if intervals.max() > 1.5 else 1, 2 if intervals.min() < 0.5 else 1]
    _, amp2 = cycles(t[late], w2[late], w2[late].mean())
    before = (t > 0.2 * RISE) & (t < RISE)
    current = np.trapezoid(idd[late], t[late]) / (t[late][-1] - t[late][0]) - idd[before].mean()
    return {"freq": freq, "drift": drift, "start": start, "settle": settle, "w1": amplitude1, "w2": amp2.mean(),
            "peak": amp1.max(),  # the largest cycle of w1 after osc rises
            "current": current, "edges_min": min(counts), "edges_max": max(counts),
            "interval_min": intervals.min(), "interval_max": intervals.max()}


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=lambda text: [int(code) for code in text.split(",")],
                        default=list(CODES), help="loop codes, with commas between them")
    parser.add_argument("--run-us", type=float, default=RUN * 1e6, help="transient after osc rises")
    parser.add_argument("--settled-us", type=float, default=SETTLED * 1e6,
                        help="the end of the run that is read as settled")
    return parser.parse_args()


def figures():
    args = options()
    setup = corner()
    ratio_design = design_ratio()
    acs, trans = run(setup, args.codes, args.run_us * 1e-6)
    result = {}
    for code, ac, tran in zip(args.codes, acs, trans):
        f0 = filter_fit(ac, f"loop code {code}").f0
        osc = oscillation(tran, code, args.settled_us * 1e-6)
        osc["f0"] = f0
        osc["ratio"] = osc["freq"] / f0
        osc["error"] = (osc["freq"] / ratio_design / f0 - 1) * 100
        result[code] = osc
    worst_error = max((r["error"] for r in result.values()), key=abs)
    yield "start_us", max(r["start"] for r in result.values()) * 1e6
    yield "settle_us", max(r["settle"] for r in result.values()) * 1e6
    yield "freq_error_pct", worst_error
    yield "ratio", np.mean([r["ratio"] for r in result.values()])
    yield "amplitude_w1_mv", max(r["w1"] for r in result.values()) * 1e3
    yield "amplitude_w2_mv", max(r["w2"] for r in result.values()) * 1e3
    yield "peak_w1_mv", max(r["peak"] for r in result.values()) * 1e3
    yield "current_ua", max(r["current"] for r in result.values()) * 1e6
    yield "edges_min", min(r["edges_min"] for r in result.values())
    yield "edges_max", max(r["edges_max"] for r in result.values())
    for code, r in result.items():
        yield f"start_us_code{code}", r["start"] * 1e6
        yield f"settle_us_code{code}", r["settle"] * 1e6
        yield f"freq_khz_code{code}", r["freq"] / 1e3
        yield f"f0_khz_code{code}", r["f0"] / 1e3
        yield f"ratio_code{code}", r["ratio"]
        yield f"freq_error_pct_code{code}", r["error"]
        yield f"drift_pct_code{code}", r["drift"]
        yield f"amplitude_w1_mv_code{code}", r["w1"] * 1e3
        yield f"amplitude_w2_mv_code{code}", r["w2"] * 1e3
        yield f"peak_w1_mv_code{code}", r["peak"] * 1e3
        yield f"current_ua_code{code}", r["current"] * 1e6
        yield f"interval_min_periods_code{code}", r["interval_min"]
        yield f"interval_max_periods_code{code}", r["interval_max"]


if __name__ == "__main__":
    main(figures)
