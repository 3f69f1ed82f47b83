karbiquad start-up: 10 us supply ramp, then en low and high again with the supply held
.include cells/karbiquad.spice
.include benches/fixture.spice

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})
vdrv vdrv 0 pwl(0 0 10u {vdd})

* EN LOW FROM 60 TO 80 US, CODE 8
ven enin 0 pwl(0 0 10u {vdd} 60u {vdd} 60.005u 0 80u 0 80.005u {vdd})
vramp ramp 0 pwl(0 0 10u {vdd})
vlow low 0 0
xen enin en vdrv 0 kbq_pin_driver
xc0 low code0 vdrv 0 kbq_pin_driver
xc1 low code1 vdrv 0 kbq_pin_driver
xc2 low code2 vdrv 0 kbq_pin_driver
xc3 ramp code3 vdrv 0 kbq_pin_driver

.include benches/loop.spice

* QUIET MIXER
vcm cm 0 0.9
xmix cm cm inp inn kbq_mixer

* FILTER AND LOAD
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc inp inn out karbiquad
cload out 0 1p

.control
set num_threads=1
tran 10n 120u 0 20n
write startup.raw v(xdut.xbias.ncore) v(xdut.vref)
.endc
.end
