* MODEL PARAMETER CIRCUIT
* The filter's blocks as cells/karbiquad.spice wires them, with the loop opened at z1 and
* z2: each z is held by a source at its level in the whole filter, so that every block sits at
* the filter's operating point and the current into vz1 and vz2 is the VDBA's z current. Every other net keeps its load in the filter:
* w1 drives VDBA2's p, w2 drives both n inputs, z2 drives the output driver into 1 pF.
* The model bench (benches/model.py) includes this after the corner's models and cells.

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* EN AND CODE PINS
.param b0=0 b1=0 b2=0 b3=0
ven enin 0 {vdd}
xen enin en vdrv 0 kbq_pin_driver
vc0 c0in 0 {b0*vdd}
vc1 c1in 0 {b1*vdd}
vc2 c2in 0 {b2*vdd}
vc3 c3in 0 {b3*vdd}
xc0 c0in code0 vdrv 0 kbq_pin_driver
xc1 c1in code1 vdrv 0 kbq_pin_driver
xc2 c2in code2 vdrv 0 kbq_pin_driver
xc3 c3in code3 vdrv 0 kbq_pin_driver

.include loop.spice

* BIAS AND TUNING
xbias vdd 0 en pbias nbias vref vrz vcas well kbq_bias
xdac vdd 0 pbias code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 ib1 ib2 kbq_dac

* VDBA1: p on vref, n on w2 through the test source vn1, z held by vz1
vn1 n1 w2 dc 0 ac 0
xvdba1 vdd 0 vref n1 z1 w1 ib1 nbias en well kbq_vdba1
vz1 z1 0 dc 0.9 ac 0

* VDBA2: p on w1 through vp2, n on w2 through vn2, z held by vz2
vp2 p2 w1 dc 0 ac 0
vn2 n2 w2 dc 0 ac 0
xvdba2 vdd 0 p2 n2 z2 w2 ib2 nbias en vcas well vref osc kbq_vdba2
vz2 z2 0 dc 0.9 ac 0

* CALIBRATION CELLS, idle with osc low (loop.spice), for their loads on z2, w1, w2 and vref
xosc vdd 0 en osc pbias w1 w2 vref z2 kbq_osc
xcomp vdd 0 w1 vref pbias en osc cmp kbq_comp

* OUTPUT DRIVER on z2, with the filter's 1 pF load
xout vdd 0 z2 out nbias vcas kbq_outbuf
cload out 0 1p

* TEST CURRENTS into w1 and w2, for their conductance and capacitance
iw1 0 w1 dc 0 ac 0
iw2 0 w2 dc 0 ac 0

* CURRENT SENSES for .noise, 1 V per A of the current into each holding source
hz1 hz1 0 vz1 1
hz2 hz2 0 vz2 1
hzr hzr 0 vzr 1

* C1, C2, R and the wire loads of the top level are copied in by benches/model.py.
