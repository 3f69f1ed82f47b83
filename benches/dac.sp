karbiquad DAC currents of the 128 loop codes and the 16 pin codes
.include benches/fixture.spice
.include benches/core.spice

* SUPPLY AND EN
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven enin 0 {vdd}
xen enin en vdrv 0 kbq_pin_driver

* CODE PINS
.param b0=0 b1=0 b2=0 b3=0
vc0 c0in 0 {b0*vdd}
vc1 c1in 0 {b1*vdd}
vc2 c2in 0 {b2*vdd}
vc3 c3in 0 {b3*vdd}
xc0 c0in code0 vdrv 0 kbq_pin_driver
xc1 c1in code1 vdrv 0 kbq_pin_driver
xc2 c2in code2 vdrv 0 kbq_pin_driver
xc3 c3in code3 vdrv 0 kbq_pin_driver

.include benches/loop.spice

* BIAS AND DAC
xbias vdd 0 en pbias nbias vref vrz vcas well kbq_bias
xdac vdd 0 pbias code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 ib1 ib2 kbq_dac

* VDBA IB DIODES
* copies of each VDBA's two diode units, behind a sense source
vib1 ib1 diode1 0
xdiode1_1 diode1 diode1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdiode1_2 diode1 diode1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vib2 ib2 diode2 0
xdiode2_1 diode2 diode2 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 as=0.232 ad=0.232 ps=2.18 pd=2.18
xdiode2_2 diode2 diode2 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 as=0.232 ad=0.232 ps=2.18 pd=2.18
* wire loads as at the top level
cw_ib1 ib1 0 5f
cw_ib2 ib2 0 5f

* The rows go to dac.txt for benches/dac_post.py. The pin codes run with every loop pin high
* and the loop codes with every code pin high, so that a select that lets the other side
* through shows as a difference between pin code c and loop code 4c.
.control
set num_threads=1
set numdgt=10
echo "kind code ib1 ib2 vib1 vib2" > dac.txt

* PIN CODES, LOOP_SELECT LOW
alterparam loop_select=0
alterparam loop0=1
alterparam loop1=1
alterparam loop2=1
alterparam loop3=1
alterparam loop4=1
alterparam loop5=1
alterparam loop6=1
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  reset
  op
  let vcore = v(xbias.ncore)
  if vcore < vcore_design/2
    echo "error: bias did not start at pin code $&code"
    quit 1
  end
  echo "pin $&code $&i(vib1) $&i(vib2) $&v(ib1) $&v(ib2)" >> dac.txt
  let code = code + 1
end

* LOOP CODES, LOOP_SELECT HIGH
alterparam loop_select=1
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
let code = 0
while code < 128
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32) - 2*floor(code/64)
  let bit6 = floor(code/64) - 2*floor(code/128)
  alterparam loop0=$&bit0
  alterparam loop1=$&bit1
  alterparam loop2=$&bit2
  alterparam loop3=$&bit3
  alterparam loop4=$&bit4
  alterparam loop5=$&bit5
  alterparam loop6=$&bit6
  reset
  op
  let vcore = v(xbias.ncore)
  if vcore < vcore_design/2
    echo "error: bias did not start at loop code $&code"
    quit 1
  end
  echo "loop $&code $&i(vib1) $&i(vib2) $&v(ib1) $&v(ib2)" >> dac.txt
  let code = code + 1
end
.endc
.end
