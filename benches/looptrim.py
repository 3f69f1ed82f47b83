"""Loop trim: f0 of the loop code nearest 1.0 MHz, with kbq_dac on the loop's code.

Not all 128 codes are run. The first run takes codes 0, 64 and 127, each operating point
from a cold start (about 6 s with gmin stepping at the range-end crossings, and an AC run of
about 1 s). f0 rises with the code and bends a little, so a quadratic through those three
places the target within a code or two. Later runs take the codes around that place, three
at a time and each started from the levels at code 64, until two neighbouring codes straddle
1.0 MHz; the nearest of all measured codes is the answer.
"""

import numpy as np

from harness import (BenchError, alter_loop_code, check_bias, corner, echoed, filter_deck,
                     filter_fit, main, nodeset_lines, run_ngspice)
from karbiquad import best_code, read_raw
from trim import TARGET_HZ

FIRST = (0, 64, 127)
RUNS = 4  # runs of three codes after the first, before the search gives up


def responses(setup, codes, name, start="", keep=None):
    """Fits of the filter at each loop code; start holds .nodeset lines for every operating
    point, and the operating point at loop code keep is written to start.raw for later runs."""
    steps = []
    for code in codes:
        steps += [alter_loop_code(code), "op", 'echo "ncore = $&v(xdut.xbias.ncore)"']
        steps += ["write start.raw all"] if code == keep else []
        steps += ["ac dec 40 100k 10meg", f"write {name}.raw v(out) v(srcp) v(srcn)"]
    deck = filter_deck(f"karbiquad loop trim, {name}", setup, 0, "set appendwrite\n" + "\n".join(steps),
                       extra=start, loop_code=codes[0], loop_select=1)
    (setup["dir"] / f"{name}.raw").unlink(missing_ok=True)
    log = run_ngspice(setup, name, deck)
    for code, vcore in zip(codes, echoed(log, "ncore")):
        check_bias(vcore, f"loop code {code}")
    plots = read_raw(setup["dir"] / f"{name}.raw")
    if len(plots) != len(codes):
        raise BenchError(f"{name} wrote {len(plots)} of {len(codes)} AC plots")
    return {code: filter_fit(plot, f"loop code {code}") for code, plot in zip(codes, plots)}


def straddled(f0):
    """The lower of two neighbouring measured codes whose f0 lie either side of the target."""
    for code in sorted(f0):
        if code + 1 in f0 and (f0[code] - TARGET_HZ) * (f0[code + 1] - TARGET_HZ) <= 0:
            return code
    return None


def placed(f0):
    """The code where the quadratic through codes 0, 64 and 127 reaches the target."""
    codes = np.array(FIRST, dtype=float)
    levels = np.array([f0[code] for code in FIRST])
    if not np.all(np.diff(levels) > 0):
        raise BenchError("f0 does not rise over loop codes 0, 64 and 127")
    if TARGET_HZ <= levels[0]:
        return 0
    if TARGET_HZ >= levels[-1]:
        return 127
    code = np.polyval(np.polyfit(levels, codes, 2), TARGET_HZ)
    return int(np.clip(round(float(code)), 0, 127))


def figures():
    setup = corner()
    # the later runs start every operating point from the levels at loop code 64
    # (harness.nodesets), written by the first
    (setup["dir"] / "start.raw").unlink(missing_ok=True)
    fits = responses(setup, list(FIRST), "first", keep=64)
    start = nodeset_lines(setup["dir"] / "start.raw")
    f0 = {code: fit.f0 for code, fit in fits.items()}
    centre = placed(f0)
    batch = [code for code in (centre - 1, centre, centre + 1) if 0 <= code < 128]
    for run in range(1, RUNS + 1):
        new = [code for code in batch if code not in fits]
        if new:
            fits.update(responses(setup, new, f"near{run}", start))
            f0.update({code: fits[code].f0 for code in new})
        if straddled(f0) is not None or not f0[0] <= TARGET_HZ <= f0[127]:
            break
        # not straddled yet: three more codes on the side where the target lies
        nearest = min(batch, key=lambda code: abs(f0[code] - TARGET_HZ))
        step = 1 if f0[nearest] < TARGET_HZ else -1
        edge = max(batch) if step > 0 else min(batch)
        batch = [code for code in (edge + step, edge + 2 * step, edge + 3 * step) if 0 <= code < 128]
    else:
        raise BenchError(f"no two neighbouring loop codes straddle 1.0 MHz after {RUNS} runs")
    code, value = best_code(f0, TARGET_HZ)
    yield "loop_code", code
    yield "f0_khz", value / 1e3
    yield "q", fits[code].q
    yield "codes_run", len(fits)
    yield "f0_low_khz", f0[0] / 1e3
    yield "f0_top_khz", f0[127] / 1e3


if __name__ == "__main__":
    main(figures)
