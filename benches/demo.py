"""The whole filter at typical: f0, Q and gain of every code, and a plot of the responses."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from harness import ROOT, BenchError, filter_response
from karbiquad import best_code, read_raw
from trim import TARGET_HZ, search

CELLS = ["kbq_bias", "kbq_dac", "kbq_vdba1", "kbq_vdba2", "kbq_outbuf"]
# drawn cells, simulated from their extraction
DRAWN = ["kbq_vdba1", "kbq_vdba2", "kbq_outbuf", "kbq_dac"]
EXTRACTED = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in DRAWN}


def cell_netlist(cell):
    path = EXTRACTED.get(cell, ROOT / "cells" / f"{cell}.spice")
    if not path.exists():
        raise BenchError(f"{path} is missing; make demo extracts it")
    return path.read_text()


def typical_setup():
    folder = ROOT / "build" / "demo"
    folder.mkdir(parents=True, exist_ok=True)
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = f"{kit}/sky130A/libs.tech/combined/sky130.lib.spice"
    if not os.path.exists(library):
        raise BenchError(f"no SKY130 model library at {library}; set PDK_ROOT")
    header = folder / "header.spice"
    header.write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(cell_netlist(cell) for cell in CELLS))
    return {"header": str(header), "netlist": str(netlist), "dir": folder, "vdd": 1.8, "name": "tt"}


def main():
    setup = typical_setup()
    fits = search(setup)
    code, _ = best_code({c: fit.f0 for c, fit in fits.items()}, TARGET_HZ)
    print(f"{'code':>4} {'f0 (kHz)':>9} {'Q':>6} {'gain (dB)':>10}")
    for c, fit in fits.items():
        mark = "  best" if c == code else ""
        print(f"{c:>4} {fit.f0 / 1e3:9.1f} {fit.q:6.3f} {20 * np.log10(abs(fit.gain)):10.2f}{mark}")

    plots = read_raw(setup["dir"] / "search.raw")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for c, plot in enumerate(plots):
        response = filter_response(plot)
        style = {"color": "C3", "linewidth": 2} if c == code else {"color": "0.6", "linewidth": 0.7}
        axes.semilogx(plot.axis.real, 20 * np.log10(np.abs(response)), **style)
    axes.set_xlim(1e5, 1e7)
    axes.set_ylim(-40, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("out / differential input (dB)")
    axes.set_title(f"karbiquad at tt, drawn blocks extracted, codes 0 to 15 (code {code} bold)",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.99, 0.01, "made by make demo (benches/demo.py)", ha="right", fontsize=6, color="0.5")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response.png")
    print("wrote doc/response.png")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
