"""Writes kbq_dac.spice beside this script: a regular array of pbias unit copies."""

from pathlib import Path

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
BIT_WIDTH_WORDS = {1: "one", 2: "two", 4: "four", 8: "eight", 16: "sixteen"}
# loop bits that only the loop drives: name, loop pin, fraction of the LSB
LOOP_ONLY_BITS = (("quarter", "loop0", 0.25), ("half", "loop1", 0.5), ("coarse", "loop6", 16))
# the loop counts quarter LSBs, so bit k of the pins' code is bit k + 2 of the loop's
SHARED_LOOP_OFFSET = 2


def junctions(width):
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"as={area:g} ad={area:g} ps={perimeter:g} pd={perimeter:g}"


UNIT = f"w=1 l=4 {junctions(1)}"
SWITCH = f"w=0.5 l=0.5 {junctions(0.5)}"
INVERTER = f"w=0.42 l=0.5 {junctions(0.42)}"


class Netlist:
    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines.append(f"* {text}")

    def blank(self):
        self.lines.append("")

    def device(self, name, drain, gate, source, body, model, size):
        self.lines.append(f"x{name} {drain} {gate} {source} {body} {model} {size}")

    def units(self, prefix, drain, count):
        """`count` unit sources in parallel from vdd into `drain`."""
        for copy in range(1, count + 1):
            name = f"{prefix}_{copy}" if count > 1 else prefix
            self.device(name, drain, "pbias", "vdd", "vdd", PFET, UNIT)

    def stack(self, prefix, bottom, levels, copies):
        """A stack `levels` high from vdd to `bottom`, each level `copies` units in parallel."""
        nodes = ["vdd"] + [f"{prefix}_level{level}" for level in range(1, levels)] + [bottom]
        for level in range(levels):
            for copy in range(1, copies + 1):
                name = f"{prefix}_level{level + 1}"
                if copies > 1:
                    name += f"_{copy}"
                self.device(name, nodes[level + 1], "pbias", nodes[level], "vdd", PFET, UNIT)

    def switch(self, name, source, gate, output, label="switch, long L for low leakage"):
        self.comment(label)
        self.device(name, output, gate, source, "vdd", PFET, SWITCH)


def write():
    netlist = Netlist()
    netlist.comment("Written by cells/kbq_dac.py from its unit arrays; edit the script, not this file.")
    netlist.blank()
    netlist.lines.append(".subckt kbq_dac vdd vss pbias code0 code1 code2 code3 loop_select "
                         + " ".join(f"loop{bit}" for bit in range(7)) + " ib1 ib2")
    netlist.blank()

    netlist.comment("CODE SELECT")
    netlist.comment("switch gates, active low")
    netlist.comment("static CMOS, long L for low leakage")
    netlist.comment("loop_select low: bits 0 to 3 follow the pins, the loop only bits are off")
    netlist.comment("loop_select high: bits 0 to 3 follow loop2 to loop5")
    netlist.blank()
    netlist.comment("pin select, inverted loop_select")
    netlist.device("pin_select_pull_up", "pin_select", "loop_select", "vdd", "vdd", PFET, INVERTER)
    netlist.device("pin_select_pull_down", "pin_select", "loop_select", "vss", "vss", NFET, INVERTER)

    for bit in range(4):
        loop = f"loop{bit + SHARED_LOOP_OFFSET}"
        gate = f"switch{bit}"
        netlist.blank()
        netlist.comment(f"bit {bit}, code{bit} or {loop}, and-or-invert")
        # pull-down: code and pin_select in series, beside loop and loop_select in series
        netlist.device(f"{gate}_code_pull_down", gate, f"code{bit}", f"{gate}_code", "vss", NFET, INVERTER)
        netlist.device(f"{gate}_pin_select_pull_down", f"{gate}_code", "pin_select", "vss", "vss", NFET,
                       INVERTER)
        netlist.device(f"{gate}_loop_pull_down", gate, loop, f"{gate}_loop", "vss", NFET, INVERTER)
        netlist.device(f"{gate}_loop_select_pull_down", f"{gate}_loop", "loop_select", "vss", "vss", NFET,
                       INVERTER)
        # pull-up: code beside pin_select, in series with loop beside loop_select
        netlist.device(f"{gate}_code_pull_up", f"{gate}_up", f"code{bit}", "vdd", "vdd", PFET, INVERTER)
        netlist.device(f"{gate}_pin_select_pull_up", f"{gate}_up", "pin_select", "vdd", "vdd", PFET,
                       INVERTER)
        netlist.device(f"{gate}_loop_pull_up", gate, loop, f"{gate}_up", "vdd", PFET, INVERTER)
        netlist.device(f"{gate}_loop_select_pull_up", gate, "loop_select", f"{gate}_up", "vdd", PFET,
                       INVERTER)

    for name, loop, _ in LOOP_ONLY_BITS:
        gate = f"switch_{name}"
        netlist.blank()
        netlist.comment(f"{name} bit, {loop} with loop_select, nand")
        netlist.device(f"{gate}_loop_pull_up", gate, loop, "vdd", "vdd", PFET, INVERTER)
        netlist.device(f"{gate}_loop_select_pull_up", gate, "loop_select", "vdd", "vdd", PFET, INVERTER)
        netlist.device(f"{gate}_loop_pull_down", gate, loop, f"{gate}_low", "vss", NFET, INVERTER)
        netlist.device(f"{gate}_loop_select_pull_down", f"{gate}_low", "loop_select", "vss", "vss", NFET,
                       INVERTER)
    netlist.blank()

    netlist.comment("IB1 SOURCES")
    netlist.comment("Every source is a copy of the pbias reference (w=1 l=4), a 100 nA unit. Other widths")
    netlist.comment("and lengths fall in other model bins and drift 10 to 30 % against pbias over corners,")
    netlist.comment("so fractions of a unit are series stacks of units.")
    netlist.comment("The switch gates swing to vss. With |Vth| near 1 V the on switch stays saturated and")
    netlist.comment("cascodes its source, which holds the outputs flat from 0.3 to 1.0 V.")
    netlist.blank()

    netlist.comment("base, 12 LSB as six units")
    netlist.units("ib1_base", "ib1_base", 6)
    netlist.switch("ib1_base_switch", "ib1_base", "vss", "ib1", "always on, cascodes the base like the bits")
    netlist.blank()

    netlist.comment("bit 0, half unit")
    netlist.stack("ib1_bit0", "ib1_bit0", 2, 1)
    netlist.switch("ib1_bit0_switch", "ib1_bit0", "switch0", "ib1")

    for bit, units in ((1, 1), (2, 2), (3, 4)):
        netlist.blank()
        netlist.comment(f"bit {bit}, " + ("one unit" if units == 1 else f"{BIT_WIDTH_WORDS[units]} units"))
        netlist.units(f"ib1_bit{bit}", f"ib1_bit{bit}", units)
        netlist.switch(f"ib1_bit{bit}_switch", f"ib1_bit{bit}", f"switch{bit}", "ib1")
    netlist.blank()

    netlist.comment("loop only bits, off unless loop_select is high")
    netlist.comment("Their gates hang 130 more units on pbias whether on or off. The pin codes keep their")
    netlist.comment("currents, but the load on pbias moves the filter's Q by 0.14 % and f0 by 0.05 % at tt.")
    for name, loop, lsb in LOOP_ONLY_BITS:
        netlist.blank()
        if lsb < 1:
            levels = round(2 / lsb)
            netlist.comment(f"{name} LSB, {levels} high")
            netlist.stack(f"ib1_{name}", f"ib1_{name}", levels, 1)
        else:
            units = round(lsb / 2)
            netlist.comment(f"{name} bit, {lsb} LSB as {BIT_WIDTH_WORDS[units]} units")
            netlist.units(f"ib1_{name}", f"ib1_{name}", units)
        netlist.switch(f"ib1_{name}_switch", f"ib1_{name}", f"switch_{name}", "ib1")
    netlist.blank()

    netlist.comment("IB2 SOURCES")
    netlist.comment("The LSB is a five high stack of units. Such a stack runs 1 to 7 % above a fifth of a")
    netlist.comment("unit, so all four bits use it for a clean DNL and the base keeps plain units where it can.")
    netlist.blank()

    netlist.comment("base, 12 LSB as two units plus two fifths")
    netlist.units("ib2_base", "ib2_base", 2)
    netlist.stack("ib2_base_fifths", "ib2_base", 5, 2)
    netlist.switch("ib2_base_switch", "ib2_base", "vss", "ib2", "always on, cascodes the base like the bits")

    for bit in range(4):
        width = 2**bit
        netlist.blank()
        netlist.comment(f"bit {bit}, five high, {BIT_WIDTH_WORDS[width]} wide")
        netlist.stack(f"ib2_bit{bit}", f"ib2_bit{bit}", 5, width)
        netlist.switch(f"ib2_bit{bit}_switch", f"ib2_bit{bit}", f"switch{bit}", "ib2")
    netlist.blank()

    netlist.comment("loop only bits, off unless loop_select is high")
    netlist.comment("The fine bits are taller stacks; their error is a small part of a small step.")
    for name, loop, lsb in LOOP_ONLY_BITS:
        netlist.blank()
        if lsb < 1:
            levels = round(5 / lsb)
            netlist.comment(f"{name} LSB, {levels} high")
            netlist.stack(f"ib2_{name}", f"ib2_{name}", levels, 1)
        else:
            netlist.comment(f"{name} bit, five high, {BIT_WIDTH_WORDS[lsb]} wide like bits 0 to 3")
            netlist.stack(f"ib2_{name}", f"ib2_{name}", 5, lsb)
        netlist.switch(f"ib2_{name}_switch", f"ib2_{name}", f"switch_{name}", "ib2")
    netlist.blank()

    netlist.lines.append(".ends kbq_dac")

    Path(__file__).with_name("kbq_dac.spice").write_text("\n".join(netlist.lines) + "\n")


if __name__ == "__main__":
    write()
