"""Loop trim: f0 of the loop code nearest 1.0 MHz, with kbq_dac on the loop's code."""

import numpy as np

from harness import (BenchError, alter_loop_code, check_bias, corner, echoed, filter_deck,
                     filter_fit, main, run_ngspice)
from karbiquad import best_code, read_raw
from trim import TARGET_HZ

# Every eighth loop code first, then the codes within two of where f0 crosses 1.0 MHz between
# them. Each code costs about 2.5 s, most of it the operating point, so not all 128 are run.
COARSE = range(0, 128, 8)
SPAN = 2


def responses(setup, codes, name):
    steps = []
    for code in codes:
        steps += [alter_loop_code(code), "op", 'echo "ncore = $&v(xdut.xbias.ncore)"',
                  "ac dec 40 100k 10meg", f"write {name}.raw v(out) v(srcp) v(srcn)"]
    deck = filter_deck(f"karbiquad loop trim, {name}", setup, 0, "set appendwrite\n" + "\n".join(steps),
                       loop_code=codes[0], loop_select=1)
    (setup["dir"] / f"{name}.raw").unlink(missing_ok=True)
    log = run_ngspice(setup, name, deck)
    for code, vcore in zip(codes, echoed(log, "ncore")):
        check_bias(vcore, f"loop code {code}")
    plots = read_raw(setup["dir"] / f"{name}.raw")
    if len(plots) != len(codes):
        raise BenchError(f"{name} wrote {len(plots)} of {len(codes)} AC plots")
    return {code: filter_fit(plot, f"loop code {code}") for code, plot in zip(codes, plots)}


def figures():
    setup = corner()
    fits = responses(setup, list(COARSE), "coarse")
    f0 = np.array([fits[code].f0 for code in COARSE])
    if np.all(np.diff(f0) > 0):
        centre, span = round(float(np.interp(TARGET_HZ, f0, COARSE))), SPAN
    else:
        # not monotonic over the coarse codes: every code around the nearest one
        centre, span = best_code(dict(zip(COARSE, f0)), TARGET_HZ)[0], COARSE.step - 1
    fine = [code for code in range(centre - span, centre + span + 1) if 0 <= code < 128 and code not in fits]
    if fine:
        fits.update(responses(setup, fine, "fine"))
    code, f0 = best_code({code: fit.f0 for code, fit in fits.items()}, TARGET_HZ)
    yield "loop_code", code
    yield "f0_khz", f0 / 1e3
    yield "q", fits[code].q
    yield "f0_low_khz", fits[0].f0 / 1e3
    yield "f0_top_khz", fits[COARSE[-1]].f0 / 1e3  # loop code 120, the top coarse code


if __name__ == "__main__":
    main(figures)
