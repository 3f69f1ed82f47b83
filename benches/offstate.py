"""Offstate bench: DC supply current with en held low.

It prints idd_na three times: the whole filter with en low; the worst of both VDBAs alone,
with p and n swept over every level up to the lowest supply; and the whole filter with osc
high as well, since the calibration oscillator must stay off with en low.

An operating point of the whole filter settles its floating nodes at one set of levels only,
hence the sweep of the VDBAs alone. They run in a deck of their own: in the kit's HSPICE mode
ngspice solves each point of a DC sweep from a cold start, and from a cold start the whole
filter with en low needs gmin stepping, so with it beside them the 361 points took 3 to 16
minutes a corner (design notes, "DC sweeps in the kit's HSPICE mode").
"""

from harness import ROOT, corner, echoed, main, run_ngspice

# Code 15 and loop code 127 with loop_select high turn every DAC bit on, so that no source
# is hidden by its switch.
FILTER = """karbiquad DC supply current with en held low
.include {header}
.include {netlist}
.include {root}/cells/karbiquad.spice
.include {root}/benches/fixture.spice

* SUPPLY, EN LOW, CODE 15, LOOP CODE 127 SELECTED
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0
xen low en vdrv 0 kbq_pin_driver
xc0 high code0 vdrv 0 kbq_pin_driver
xc1 high code1 vdrv 0 kbq_pin_driver
xc2 high code2 vdrv 0 kbq_pin_driver
xc3 high code3 vdrv 0 kbq_pin_driver
.include {root}/benches/loop.spice
.param loop_select=1 loop0=1 loop1=1 loop2=1 loop3=1 loop4=1 loop5=1 loop6=1

* QUIET MIXER
vcm cm 0 0.9
xmix cm cm inp inn kbq_mixer

* FILTER AND LOAD
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p

.control
set num_threads=1
op
let idd_na = -1e9 * i(vdd)
echo "filter_na = $&idd_na"
* osc high with en low: the calibration oscillator must stay off too
alterparam osc=1
reset
op
let idd_na = -1e9 * i(vdd)
echo "osc_na = $&idd_na"
.endc
.end
"""

# Both VDBAs with en low and nbias at vss, on a supply of their own, with p and n swept from
# vss to the lowest supply in 90 mV steps.
VDBAS = """karbiquad VDBAs alone with en held low, inputs swept
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vlow en 0 0
vp p 0 0
vn n 0 0
xvdba1 vdd 0 p n z1 w1 ib1 0 en vdd kbq_vdba1
xvdba2 vdd 0 p n z2 w2 ib2 0 en vdd vdd 0 0 kbq_vdba2

.control
set num_threads=1
dc vp 0 1.62 0.09 vn 0 1.62 0.09
let worst_na = vecmax(-1e9 * i(vdd))
echo "vdbas_na = $&worst_na"
.endc
.end
"""


def figures():
    setup = corner()
    paths = {"header": setup["header"], "netlist": setup["netlist"], "root": ROOT}
    whole = run_ngspice(setup, "filter", FILTER.format(**paths))
    alone = run_ngspice(setup, "vdbas", VDBAS.format(**paths))
    yield "idd_na", echoed(whole, "filter_na")[0]
    yield "idd_na", echoed(alone, "vdbas_na")[0]
    yield "idd_na", echoed(whole, "osc_na")[0]


if __name__ == "__main__":
    main(figures)
