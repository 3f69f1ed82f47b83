"""Trim bench: f0 and Q of every code, then noise, supply rejection, THD and idle current at the
best code."""

import numpy as np

from harness import (BenchError, alter_code, check_bias, corner, echoed, filter_deck, filter_fit,
                     main, nodesets, run_ngspice)
from karbiquad import best_code, integrate_noise, read_raw, thd_dbc
from karbiquad.measure import MeasureError

TARGET_HZ = 1.0e6
THD_AMPLITUDE = 7.5e-3  # per side, so 30 mVpp differential
LOW_HZ = 100e3  # supply to out is also read here, below the band
SETTLE_PERIODS = 20
THD_PERIODS = 10


def search(setup):
    # every code's operating point starts from code 8's levels (harness.nodesets)
    start = nodesets(setup, "start", filter_deck("karbiquad trim search, code 8", setup, 8,
                                                 "op\nwrite start.raw all"))
    steps = []
    for code in range(16):
        steps += [alter_code(code), "op", 'echo "ncore = $&v(xdut.xbias.ncore)"',
                  'echo "z1dc = $&v(xdut.z1)"', 'echo "z2dc = $&v(xdut.z2)"',
                  "ac dec 40 100k 10meg", "write search.raw v(out) v(srcp) v(srcn)"]
    deck = filter_deck("karbiquad trim search", setup, 0, "set appendwrite\n" + "\n".join(steps),
                       extra=start)
    (setup["dir"] / "search.raw").unlink(missing_ok=True)
    log = run_ngspice(setup, "search", deck)
    for code, vcore in enumerate(echoed(log, "ncore")):
        check_bias(vcore, f"code {code}")
    plots = read_raw(setup["dir"] / "search.raw")
    if len(plots) != 16:
        raise BenchError(f"search wrote {len(plots)} of 16 AC plots")
    fits = {}
    for code, plot in enumerate(plots):
        fits[code] = filter_fit(plot, f"code {code}")
    return fits


def trimmed(setup, code, f0):
    period = 1 / f0
    stop = (SETTLE_PERIODS + THD_PERIODS) * period
    steps = [
        "op", 'echo "ncore = $&v(xdut.xbias.ncore)"',
        "noise v(out) vsp dec 50 100k 10meg", "setplot noise1", "write noise.raw onoise_spectrum",
        "tran 10n 15u 0 20n", "write idle.raw i(vdd) v(xdut.xbias.ncore)",
        # supply rejection: the supply alone carries AC, at f0
        "alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0", "alter @vdd[acmag] = 1",
        f"ac lin 1 {f0:.6g} {f0:.6g}", "write supply.raw v(out)",
        f"ac lin 1 {LOW_HZ:.6g} {LOW_HZ:.6g}", "write supply_low.raw v(out)",
        f"alterparam amp={THD_AMPLITUDE}", f"alterparam ftone={f0:.6g}", "reset",
        f"tran {period / 400:.4g} {stop:.4g} 0 {period / 200:.4g}", "write tone.raw v(out)",
    ]
    deck = filter_deck("karbiquad trim at the best code", setup, code, "\n".join(steps))
    log = run_ngspice(setup, "trimmed", deck)
    check_bias(echoed(log, "ncore")[0], "operating point")

    noise = read_raw(setup["dir"] / "noise.raw")[0]
    supply = abs(read_raw(setup["dir"] / "supply.raw")[0]["v(out)"][0])
    supply_low = abs(read_raw(setup["dir"] / "supply_low.raw")[0]["v(out)"][0])
    idle = read_raw(setup["dir"] / "idle.raw")[0]
    tone = read_raw(setup["dir"] / "tone.raw")[0]
    check_bias(idle["v(xdut.xbias.ncore)"][-1], "idle transient")
    late = idle.axis >= 10e-6
    idd = -np.trapezoid(idle["i(vdd)"][late], idle.axis[late]) / (idle.axis[-1] - 10e-6)
    try:
        rms = integrate_noise(noise.axis.real, noise["onoise_spectrum"].real, 0.5e6, 2e6)
        thd = thd_dbc(tone.axis, tone["v(out)"], f0, THD_PERIODS)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return idd, rms, thd, supply, supply_low


def figures():
    setup = corner()
    fits = search(setup)
    code, f0 = best_code({c: fit.f0 for c, fit in fits.items()}, TARGET_HZ)
    idd, rms, thd, supply, supply_low = trimmed(setup, code, f0)
    yield "code", code
    yield "f0_khz", f0 / 1e3
    yield "q", fits[code].q
    yield "gain_db", 20 * np.log10(abs(fits[code].gain))
    yield "idd_ua", idd * 1e6
    yield "noise_uvrms", rms * 1e6
    yield "thd_dbc", thd
    # from the supply to out against from the differential input to out, at f0
    yield "psrr_db", 20 * np.log10(abs(fits[code].gain) / supply)
    yield "supply_100k_db", 20 * np.log10(supply_low)
    for c, fit in fits.items():
        yield f"f0_code{c}_khz", fit.f0 / 1e3
        yield f"q_code{c}", fit.q


if __name__ == "__main__":
    main(figures)
