karbiquad DC supply current with en held low
.include cells/karbiquad.spice
.include benches/fixture.spice

* SUPPLY, EN LOW, CODE 15, LOOP CODE 127 SELECTED
* Code 15 and loop code 127 with loop_select high turn every DAC bit on, so that no source
* is hidden by its switch.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
xen low en vdrv 0 kbq_pin_driver
xc0 high code0 vdrv 0 kbq_pin_driver
xc1 high code1 vdrv 0 kbq_pin_driver
xc2 high code2 vdrv 0 kbq_pin_driver
xc3 high code3 vdrv 0 kbq_pin_driver
.include benches/loop.spice
.param loop_select=1 loop0=1 loop1=1 loop2=1 loop3=1 loop4=1 loop5=1 loop6=1

* QUIET MIXER
vcm cm 0 0.9
xmix cm cm inp inn kbq_mixer

* FILTER AND LOAD
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p

* VDBAS ALONE, INPUTS SWEPT
* An operating point of the whole filter settles the floating nodes at one set of levels
* only, so both VDBAs are also swept over every input level up to the lowest supply,
* on a supply of their own.
vddv vddv 0 {vdd}
vp p 0 0
vn n 0 0
xvdba1 vddv 0 p n z1 w1 ib1 0 en vddv kbq_vdba1
xvdba2 vddv 0 p n z2 w2 ib2 0 en vddv vddv 0 0 kbq_vdba2

.control
set num_threads=1
op
let idd_na = -1e9 * i(vdd)
echo "idd_na = $&idd_na"
dc vp 0 1.62 0.09 vn 0 1.62 0.09
let worst_na = vecmax(-1e9 * i(vddv))
echo "idd_na = $&worst_na"
* osc high with en low: the calibration oscillator must stay off too
alterparam osc=1
reset
op
let idd_osc_na = -1e9 * i(vdd)
echo "idd_na = $&idd_osc_na"
.endc
.end
