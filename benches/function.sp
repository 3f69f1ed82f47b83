karbiquad function: three tones through the mixer source at code 8
.include cells/karbiquad.spice
.include benches/fixture.spice

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})
vdrv vdrv 0 pwl(0 0 10u {vdd})

* EN WITH THE SUPPLY, CODE 8
ven enin 0 pwl(0 0 10u {vdd})
vlow low 0 0
xen enin en vdrv 0 kbq_pin_driver
xc0 low code0 vdrv 0 kbq_pin_driver
xc1 low code1 vdrv 0 kbq_pin_driver
xc2 low code2 vdrv 0 kbq_pin_driver
xc3 enin code3 vdrv 0 kbq_pin_driver

.include benches/loop.spice

* MIXER, 10 mV A SIDE FOR EACH TONE
vcm cm 0 0.9
vp1 srcp p1 sin(0 10m 125k)
vp2 p1 p2 sin(0 10m 1meg)
vp3 p2 cm sin(0 10m 8meg)
vn1 srcn n1 sin(0 -10m 125k)
vn2 n1 n2 sin(0 -10m 1meg)
vn3 n2 cm sin(0 -10m 8meg)
xmix srcp srcn inp inn kbq_mixer

* FILTER AND LOAD
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p

.control
set num_threads=1
tran 4n 40u 0 4n
write function.raw v(out) v(xdut.xbias.ncore)
.endc
.end
