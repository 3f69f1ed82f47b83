"""Writes kbq_dac.spice beside this script: a regular array of pbias unit copies."""

from pathlib import Path

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
def junctions(w):
    a = round(w*0.29, 4); p = round(2*(w+0.29), 4)
    return f"as={a:g} ad={a:g} ps={p:g} pd={p:g}"
unit = f"w=1 l=4 {junctions(1)}"
L = ["* Written by cells/kbq_dac.py from its unit arrays; edit the script, not this file.", ""]
caps = []
def dev(name, d, g, s, b, model, size):
    L.append(f"x{name} {d} {g} {s} {b} {model} {size}")
def stack(prefix, top, bottom, levels, copies):
    # levels high stack, each level 'copies' units in parallel
    nodes = [top] + [f"{prefix}_level{k}" for k in range(1, levels)] + [bottom]
    for k in range(levels):
        for c in range(1, copies+1):
            name = f"{prefix}_level{k+1}" + (f"_{c}" if copies > 1 else "")
            dev(name, nodes[k+1], "pbias", nodes[k], "vdd", PFET, unit)
    caps.extend(nodes[1:-1])
def switch(name, src, gate, out, label="switch, long L for low leakage"):
    L.append("* " + label)
    dev(name, out, gate, src, "vdd", PFET, f"w=0.5 l=0.5 {junctions(0.5)}")

L.append(".subckt kbq_dac vdd vss pbias code0 code1 code2 code3 ib1 ib2")
L.append("")
L.append("* CODE INVERTERS")
L.append("* switch gates, active low")
L.append("* long L for low leakage")
for b in range(4):
    dev(f"code{b}_pull_up", f"switch{b}", f"code{b}", "vdd", "vdd", PFET, f"w=0.42 l=0.5 {junctions(0.42)}")
    dev(f"code{b}_pull_down", f"switch{b}", f"code{b}", "vss", "vss", NFET, f"w=0.42 l=0.5 {junctions(0.42)}")
    caps.append(f"switch{b}")
L.append("")
L.append("* IB1 SOURCES")
L.append("* Every source is a copy of the pbias reference (w=1 l=4), a 100 nA unit. Other widths")
L.append("* and lengths fall in other model bins and drift 10 to 30 % against pbias over corners,")
L.append("* so fractions of a unit are series stacks of units.")
L.append("* The switch gates swing to vss. With |Vth| near 1 V the on switch stays saturated and")
L.append("* cascodes its source, which holds the outputs flat from 0.3 to 1.0 V.")
L.append("")
L.append("* base, 12 LSB as six units")
for c in range(1, 7):
    dev(f"ib1_base_{c}", "ib1_base", "pbias", "vdd", "vdd", PFET, unit)
switch("ib1_base_switch", "ib1_base", "vss", "ib1", "always on, cascodes the base like the bits"); caps.append("ib1_base")
L.append("")
L.append("* bit 0, half unit")
stack("ib1_bit0", "vdd", "ib1_bit0", 2, 1); caps.append("ib1_bit0")
switch("ib1_bit0_switch", "ib1_bit0", "switch0", "ib1")
for b, n in ((1, 1), (2, 2), (3, 4)):
    L.append("")
    L.append(f"* bit {b}, " + {1: "one unit", 2: "two units", 4: "four units"}[n])
    for c in range(1, n+1):
        dev(f"ib1_bit{b}" + (f"_{c}" if n > 1 else ""), f"ib1_bit{b}", "pbias", "vdd", "vdd", PFET, unit)
    switch(f"ib1_bit{b}_switch", f"ib1_bit{b}", f"switch{b}", "ib1"); caps.append(f"ib1_bit{b}")
L.append("")
L.append("* IB2 SOURCES")
L.append("* The LSB is a five high stack of units. Such a stack runs 1 to 7 % above a fifth of a")
L.append("* unit, so all four bits use it for a clean DNL and the base keeps plain units where it can.")
L.append("")
L.append("* base, 12 LSB as two units plus two fifths")
for c in range(1, 3):
    dev(f"ib2_base_{c}", "ib2_base", "pbias", "vdd", "vdd", PFET, unit)
stack("ib2_base_fifths", "vdd", "ib2_base", 5, 2)
switch("ib2_base_switch", "ib2_base", "vss", "ib2", "always on, cascodes the base like the bits"); caps.append("ib2_base")
for b in range(4):
    n = 2**b
    L.append("")
    L.append(f"* bit {b}, five high, " + {1: "one", 2: "two", 4: "four", 8: "eight"}[n] + " wide")
    stack(f"ib2_bit{b}", "vdd", f"ib2_bit{b}", 5, n)
    switch(f"ib2_bit{b}_switch", f"ib2_bit{b}", f"switch{b}", "ib2"); caps.append(f"ib2_bit{b}")
L.append("")
L.append("* WIRE LOAD")
L.append("* 2 fF on each internal net, ports are loaded at the top level")
for n in caps:
    L.append(f"cw_{n} {n} vss 2f")
L.append("")
L.append(".ends kbq_dac")
Path(__file__).with_name("kbq_dac.spice").write_text("\n".join(L) + "\n")
