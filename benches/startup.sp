karbiquad start-up: 10 us supply ramp, then en low for 1 us, 5 us and 1 ms with the supply held
.include cells/karbiquad.spice
.include benches/fixture.spice

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})
vdrv vdrv 0 pwl(0 0 10u {vdd})

* EN LOW FOR 1 US, 5 US AND 1 MS, CODE 8
* The post script reads the edges off v(enin); each rise is followed by 40 us with en high.
ven enin 0 pwl(0 0 10u {vdd} 60u {vdd} 60.005u 0 61u 0 61.005u {vdd}
+ 101u {vdd} 101.005u 0 106u 0 106.005u {vdd} 146u {vdd} 146.005u 0 1146u 0 1146.005u {vdd})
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
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p

* The bias's boost switches within a few ns between long steps, where trapezoidal
* integration rings by tens of mV on reflevel; gear follows a 5 ns fixed-step run.
.option method=gear

.control
set num_threads=1
save v(enin) v(xdut.xbias.ncore) v(xdut.vref) v(out)
tran 10n 1186u 0 100n
write startup.raw
.endc
.end
