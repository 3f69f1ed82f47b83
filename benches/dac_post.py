"""DAC currents of the loop codes against the pin codes, from the rows that benches/dac.sp wrote."""

import numpy as np

from harness import BenchError, corner, main

LOOP_CODES = 128
PIN_CODES = 16
BASE_LSB = 12


def rows():
    path = corner()["dir"] / "dac.txt"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    currents = {"pin": {}, "loop": {}}
    for line in path.read_text().splitlines()[1:]:
        kind, code, ib1, ib2, *_ = line.split()
        # the sense sources carry the current from ib into the diode, so it reads positive
        currents[kind][int(float(code))] = (float(ib1), float(ib2))
    for kind, count in (("pin", PIN_CODES), ("loop", LOOP_CODES)):
        if sorted(currents[kind]) != list(range(count)):
            raise BenchError(f"dac.txt has {len(currents[kind])} of {count} {kind} codes")
    pin = np.array([currents["pin"][c] for c in range(PIN_CODES)])
    loop = np.array([currents["loop"][c] for c in range(LOOP_CODES)])
    if not (pin > 0).all() or not (loop > 0).all():
        raise BenchError("a DAC current is not positive")
    return pin, loop


def figures():
    pin, loop = rows()
    for output, name in enumerate(("ib1", "ib2")):
        lsb = pin[0, output] / BASE_LSB
        steps = np.diff(loop[:, output])
        yield f"{name}_loop0_na", loop[0, output] * 1e9
        yield f"{name}_loop127_na", loop[-1, output] * 1e9
        yield f"{name}_loop0_lsb", loop[0, output] / lsb
        yield f"{name}_loop127_lsb", loop[-1, output] / lsb
        # the loop's step against the current it starts from
        yield f"{name}_step_worst_pct", 100 * np.max(steps / loop[:-1, output])
        # negative is a non-monotonic step
        yield f"{name}_step_min_lsb", np.min(steps) / lsb
        yield f"{name}_step_max_lsb", np.max(steps) / lsb
        # pin code c and loop code 4c switch the same sources
        yield f"{name}_pin_loop_ppm", 1e6 * np.max(np.abs(loop[:4 * PIN_CODES:4, output] / pin[:, output] - 1))
    ratio = loop[:, 0] / loop[:, 1]
    yield "ratio_min", np.min(ratio)
    yield "ratio_max", np.max(ratio)
    pin_ratio = pin[:, 0] / pin[:, 1]
    yield "ratio_pin_min", np.min(pin_ratio)
    yield "ratio_pin_max", np.max(pin_ratio)


if __name__ == "__main__":
    main(figures)
