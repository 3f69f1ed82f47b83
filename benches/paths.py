"""Supply paths: the share of each path in the supply's signal at out, at the trimmed code.

The method is in the design notes, section "Supply rejection". The shares add up to the whole,
which the bench checks.
"""

import re

import numpy as np

from harness import (ROOT, BenchError, check_bias, corner, echoed, filter_deck, main,
                     run_ngspice)
from karbiquad import best_code, read_raw
from trim import LOW_HZ, TARGET_HZ, search

NODES = ("vref", "vrz", "nbias", "vcas", "ib1", "ib2")
DRIVERS = ("xbias", "xdac")

# supply groups of the direct paths; wire capacitance to vdd stays on vdd ("parasitics")
GROUPS = ("well", "flipped", "follower1", "follower2", "driver", "bias", "rest")
ALL = NODES + GROUPS + ("parasitics",)
# the well pins of the VDBA instances, for the split of the well share
WELLS = {"wells1": "xvdba1", "wells2": "xvdba2"}

DEVICE = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\b(.*)$",
                    re.I)
RESISTOR = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_high_po)\b(.*)$", re.I)


def group_of(cell, model, gate, nodes):
    pfet = "pfet" in model
    if cell == "kbq_bias" and "well" in nodes:
        return "well"
    if cell in ("kbq_vdba1", "kbq_vdba2"):
        if pfet and gate in ("p", "n", "ninput"):
            return "well"
        if pfet and (gate == "enb" or gate.startswith("control")):
            return "flipped"
        if not pfet and gate in ("z", "cascode"):
            return f"follower{cell[-1]}"
    if cell == "kbq_outbuf" and not pfet:
        return "driver"
    if cell in ("kbq_bias", "kbq_dac"):
        return "bias"
    return "rest"


def split_supply(text):
    """The cells with every MOS terminal on vdd moved to its group's global net."""
    cell = None
    moved = dict.fromkeys(GROUPS, 0)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        match = DEVICE.match(line)
        resistor = RESISTOR.match(line)
        if cell and match and "vdd" in match.group(2, 3, 4, 5):
            name, drain, gate, source, body, model, rest = match.groups()
            group = group_of(cell, model, gate, (drain, gate, source, body))
            nodes = [f"vdd_{group}" if node == "vdd" else node for node in (drain, gate, source, body)]
            moved[group] += 1
            line = " ".join([name, *nodes, model]) + rest
        elif cell and resistor and "vdd" in resistor.group(2, 3, 4):
            name, *ends, model, rest = resistor.groups()
            group = group_of(cell, model, None, ends)
            moved[group] += 1
            line = " ".join([name, *(f"vdd_{group}" if node == "vdd" else node for node in ends), model]) + rest
        lines.append(line)
    missing = [group for group in GROUPS if not moved[group]]
    if missing:
        raise BenchError(f"no supply connection found for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def cut_nodes(text, levels, wells=False):
    """The top level with each node of NODES cut: its loads move to NODE_load, held at `levels`.
    With wells, each VDBA's well pin is also held on a source of its own, at levels["well"]."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[0] not in DRIVERS:
            words = [f"{word}_load" if word in NODES and index > 0 else word
                     for index, word in enumerate(words)]
            for path, instance in WELLS.items():
                if wells and words[0] == instance:
                    words = [f"well_{path}" if word == "well" and index > 0 else word
                             for index, word in enumerate(words)]
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            lines += [f"vhold_{node} {node}_load vss dc {levels[node]:.9g} ac 0" for node in NODES]
            if wells:
                lines += [f"vhold_{path} well_{path} vss dc {levels['well']:.9g} ac 0" for path in WELLS]
        lines.append(line)
    loads = "\n".join(lines)
    for node in NODES:
        if f"{node}_load" not in loads:
            raise BenchError(f"cells/karbiquad.spice has no load on {node}")
    for path, instance in WELLS.items():
        if wells and f"well_{path}" not in loads.replace(f"vhold_{path} well_{path}", ""):
            raise BenchError(f"cells/karbiquad.spice has no well pin on {instance}")
    return loads + "\n"


def ac_steps(frequencies, name, probes="v(out)"):
    return [step for f in frequencies for step in (f"ac lin 1 {f:.6g} {f:.6g}", f"write {name}.raw {probes}")]


def figures():
    setup = corner()
    fits = search(setup)
    code, f0 = best_code({c: fit.f0 for c, fit in fits.items()}, TARGET_HZ)
    frequencies = (f0, LOW_HZ)
    folder = setup["dir"]

    # whole filter: each node's level and its movement with the supply
    probes = " ".join(f"v(xdut.{node})" for node in NODES)
    steps = ["op", 'echo "ncore = $&v(xdut.xbias.ncore)"']
    steps += [f'echo "{node} = $&v(xdut.{node})"' for node in NODES + ("well",)]
    steps += ["alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0", "alter @vdd[acmag] = 1"]
    steps += ac_steps(frequencies, "whole", f"v(out) {probes}")
    steps += ["alter @vdd[acmag] = 0", "alter @vsp[acmag] = 0.5", "alter @vsn[acmag] = -0.5",
              f"ac lin 1 {f0:.6g} {f0:.6g}", "write whole.raw v(out)"]
    (folder / "whole.raw").unlink(missing_ok=True)
    log = run_ngspice(setup, "whole", filter_deck("karbiquad supply paths, whole filter", setup,
                                                   code, "set appendwrite\n" + "\n".join(steps)))
    check_bias(echoed(log, "ncore")[0], "whole filter")
    levels = {node: echoed(log, node)[0] for node in NODES + ("well",)}
    whole = read_raw(folder / "whole.raw")
    if len(whole) != 3:
        raise BenchError(f"the whole filter wrote {len(whole)} of 3 AC plots")
    total = {at: whole[k]["v(out)"][0] for k, at in enumerate(("f0", "low"))}
    moves = {(node, at): whole[k][f"v(xdut.{node})"][0]
             for node in NODES for k, at in enumerate(("f0", "low"))}
    signal = whole[2]["v(out)"][0]

    # cut copy: transfer of each node, then each group alone
    (folder / "cells_split.spice").write_text(split_supply(open(setup["netlist"]).read()))
    (folder / "top_cut.spice").write_text(cut_nodes((ROOT / "cells" / "karbiquad.spice").read_text(), levels))
    supplies = "\n".join(f"vsupply_{group} vdd_{group} 0 dc {{vdd}} ac 0" for group in GROUPS)
    extra = f".global {' '.join(f'vdd_{group}' for group in GROUPS)}\n{supplies}"
    steps = ["op", 'echo "ncore = $&v(xdut.xbias.ncore)"', "alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0"]
    for source in [f"v.xdut.vhold_{node}" for node in NODES] + [f"vsupply_{group}" for group in GROUPS] + ["vdd"]:
        steps += [f"alter @{source}[acmag] = 1", *ac_steps(frequencies, "cut", "v(out) v(xdut.well)"),
                  f"alter @{source}[acmag] = 0"]

    def cut_deck(title, name, steps):
        deck = filter_deck(title, {**setup, "netlist": folder / "cells_split.spice"},
                           code, "set appendwrite\n" + "\n".join(steps), extra)
        deck = deck.replace(f"{ROOT}/cells/karbiquad.spice", str(folder / f"top_{name}.spice"))
        if f"top_{name}.spice" not in deck:
            raise BenchError("the filter deck does not include cells/karbiquad.spice")
        (folder / f"{name}.raw").unlink(missing_ok=True)
        log = run_ngspice(setup, name, deck)
        check_bias(echoed(log, "ncore")[0], f"{name} filter")
        return read_raw(folder / f"{name}.raw")

    cut = cut_deck("karbiquad supply paths, bias outputs cut", "cut", steps)
    if len(cut) != 2 * len(ALL):
        raise BenchError(f"the cut filter wrote {len(cut)} of {2 * len(ALL)} AC plots")
    share = {}
    for index, path in enumerate(ALL):
        for k, at in enumerate(("f0", "low")):
            out = cut[2 * index + k]["v(out)"][0]
            share[path, at] = out * moves[path, at] if path in NODES else out
    well_run = 2 * ALL.index("well")
    well_moves = {at: cut[well_run + k]["v(xdut.well)"][0] for k, at in enumerate(("f0", "low"))}

    # third copy: each VDBA's well pin held, for its transfer
    (folder / "top_wells.spice").write_text(
        cut_nodes((ROOT / "cells" / "karbiquad.spice").read_text(), levels, wells=True))
    steps = ["op", 'echo "ncore = $&v(xdut.xbias.ncore)"', "alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0"]
    for path in WELLS:
        source = f"v.xdut.vhold_{path}"
        steps += [f"alter @{source}[acmag] = 1", *ac_steps(frequencies, "wells"), f"alter @{source}[acmag] = 0"]
    held = cut_deck("karbiquad supply paths, well pins held", "wells", steps)
    if len(held) != 2 * len(WELLS):
        raise BenchError(f"the held wells wrote {len(held)} of {2 * len(WELLS)} AC plots")
    for index, path in enumerate(WELLS):
        for k, at in enumerate(("f0", "low")):
            share[path, at] = held[2 * index + k]["v(out)"][0] * well_moves[at]
    for at in ("f0", "low"):
        split = sum(share[path, at] for path in WELLS)
        if abs(split - share["well", at]) > 0.01 * abs(share["well", at]):
            raise BenchError(f"the wells add to {abs(split):.4g}, not to the well share {abs(share['well', at]):.4g}")

    yield "code", code
    yield "f0_khz", f0 / 1e3
    yield "psrr_db", 20 * np.log10(abs(signal) / abs(total["f0"]))
    for at, suffix in (("f0", ""), ("low", "_100k")):
        parts = sum(share[path, at] for path in ALL)
        if abs(parts - total[at]) > 0.01 * abs(total[at]):
            raise BenchError(f"the paths add to {abs(parts):.4g}, not to the whole {abs(total[at]):.4g}")
        yield f"supply{suffix}_db", 20 * np.log10(abs(total[at]))
        for path in ALL + tuple(WELLS):
            yield f"{path}{suffix}_db", 20 * np.log10(abs(share[path, at]))
            yield f"{path}{suffix}_pct", 100 * (share[path, at] * np.conj(total[at])).real / abs(total[at]) ** 2
            yield f"{path}{suffix}_deg", np.degrees(np.angle(share[path, at] / total[at]))
        yield f"without_vref{suffix}_db", 20 * np.log10(abs(total[at] - share["vref", at]))
        for node in NODES:
            yield f"{node}_move{suffix}_db", 20 * np.log10(abs(moves[node, at]))


if __name__ == "__main__":
    main(figures)
