"""Decks and ngspice runs shared by the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

from karbiquad import fit_bandpass, read_raw
from karbiquad.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

CORE_LEVEL = ROOT / "benches" / "core.spice"


def core_design():
    """Core voltage across Rb at tt, as benches/core.spice gives it to the decks."""
    match = re.search(r"^\.csparam vcore_design=(\S+)$", CORE_LEVEL.read_text(), re.M)
    if not match:
        raise RuntimeError(f"{CORE_LEVEL} has no vcore_design")
    return float(match.group(1))


VCORE_DESIGN = core_design()

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    """A simulation that failed or gave a figure that cannot be trusted."""


def corner():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "name": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def loop_levels(loop_code, loop_select):
    """Parameters of benches/loop.spice for a loop code of 0 to 127."""
    if not 0 <= loop_code < 128 or loop_select not in (0, 1):
        raise BenchError(f"no loop code {loop_code} with loop_select {loop_select}")
    bits = [f"loop{bit}={(loop_code >> bit) & 1}" for bit in range(7)]
    return [f"loop_select={loop_select}"] + bits


def filter_deck(title, setup, code, control, extra="", loop_code=0, loop_select=0):
    """A deck of the whole filter in its bench: supply, pin drivers, mixer source and 1 pF load.

    The loop pins start at loop_code and loop_select; alter_loop_code changes them.
    """
    bits = " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(4))
    loop = " ".join(loop_levels(loop_code, loop_select))
    return f"""{title}
.include {setup['header']}
.include {setup['netlist']}
.include {ROOT}/cells/karbiquad.spice
.include {ROOT}/benches/fixture.spice

* SUPPLIES
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}

* EN AND CODE PINS
.param {bits}
ven enin 0 {{vdd}}
xen enin en vdrv 0 kbq_pin_driver
vc0 c0in 0 {{b0*vdd}}
vc1 c1in 0 {{b1*vdd}}
vc2 c2in 0 {{b2*vdd}}
vc3 c3in 0 {{b3*vdd}}
xc0 c0in code0 vdrv 0 kbq_pin_driver
xc1 c1in code1 vdrv 0 kbq_pin_driver
xc2 c2in code2 vdrv 0 kbq_pin_driver
xc3 c3in code3 vdrv 0 kbq_pin_driver

* LOOP PINS
.include {ROOT}/benches/loop.spice
.param {loop}

* MIXER
.param vcm={{vdd/2}} amp=0 ftone=1meg
vsp srcp 0 dc {{vcm}} ac 0.5 sin({{vcm}} {{amp}} {{ftone}})
vsn srcn 0 dc {{vcm}} ac -0.5 sin({{vcm}} {{-amp}} {{ftone}})
xmix srcp srcn inp inn kbq_mixer

* FILTER AND LOAD
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p
{extra}
.control
set num_threads=1
{control}
.endc
.end
"""


def alter_code(code):
    return "\n".join(f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(4)) + "\nreset"


def alter_loop_code(loop_code, loop_select=1):
    return "\n".join(f"alterparam {level}" for level in loop_levels(loop_code, loop_select)) + "\nreset"


def run_ngspice(setup, name, deck, minutes=10):
    """Run one deck in the corner's folder; return its log, or raise on any failure."""
    folder = setup["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|singular matrix|timestep too small|no convergence", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(errors[:3])}")
    return log


def nodesets(setup, name, deck):
    """.nodeset lines for every node, from the operating point that `deck` writes to name.raw.

    In the kit's HSPICE mode (ngbehavior=hsa) ngspice solves every operating point, and every
    point of a DC sweep, from a cold start, and from a cold start the whole filter or its
    blocks need gmin stepping: about six seconds an operating point at the range-end
    crossings. Set near their levels, the nodes converge by Newton alone in most runs. ngspice
    releases a node set once the solution starts, so the levels found differ only within its
    tolerance.
    """
    (setup["dir"] / f"{name}.raw").unlink(missing_ok=True)
    run_ngspice(setup, name, deck)
    return nodeset_lines(setup["dir"] / f"{name}.raw")


def nodeset_lines(path):
    """.nodeset lines for every net of the first plot of the raw file at path."""
    plot = read_raw(path)[0]
    # every net, less the devices' own internal nodes (m.<instance>#body and the like)
    lines = [f".nodeset {key}={vector.real[0]:.9g}" for key, vector in plot.vectors.items()
             if re.fullmatch(r"v\([\w.#\[\]/]+\)", key) and not key.startswith("v(m.")]
    if not lines:
        raise BenchError(f"{path.name} has no node voltages")
    return "\n".join(lines)


def echoed(log, name):
    """Values that a deck echoed as 'name = value', in order."""
    values = [float(m.group(1)) for m in re.finditer(rf"^{re.escape(name)} = (\S+)$", log, re.M)]
    if not values:
        raise BenchError(f"the log has no '{name}' line")
    return values


def filter_response(plot):
    """out over the differential mixer source, from an AC plot of a filter deck."""
    return plot["v(out)"] / (plot["v(srcp)"] - plot["v(srcn)"])


def filter_fit(plot, where):
    try:
        return fit_bandpass(plot.axis.real, filter_response(plot))
    except MeasureError as error:
        raise BenchError(f"{where}: {error}") from None


def check_bias(vcore, where):
    if not vcore > 0.5 * VCORE_DESIGN:
        raise BenchError(f"{where}: bias did not start (v(ncore) = {vcore:.4g} V)")


def main(body):
    try:
        for name, value in body():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
