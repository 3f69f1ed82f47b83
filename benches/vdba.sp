karbiquad VDBA transconductance, follower gain and lag at 1 MHz, code 8
.include benches/fixture.spice
.include benches/core.spice

* BIAS AND DAC AT CODE 8
.include benches/code8.spice
.include benches/loop.spice
xbias vdd 0 en pbias nbias vref vrz vcas well kbq_bias
xdac vdd 0 pbias code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 ib1 ib2 kbq_dac

* VDBA1, p driven, n at vref, z held
vp1 p1 vref dc 0 ac 1
vz1 z1 0 dc 0.8 ac 0
xvdba1 vdd 0 p1 vref z1 w1 ib1 nbias en well kbq_vdba1
* w1 drives the p gates of VDBA2 (29 fF measured) and its wire, with margin
cw1 w1 0 80f

* VDBA2, p driven, n at vref, z held
vp2 p2 vref dc 0 ac 1
vz2 z2 0 dc 0.8 ac 0
xvdba2 vdd 0 p2 vref z2 w2 ib2 nbias en vcas well vref 0 kbq_vdba2
* w2 drives the n gates of both VDBAs (105 fF measured) and its wire, with margin
cw2 w2 0 155f

.control
set num_threads=1
op
let vcore = v(xbias.ncore)
if vcore < vcore_design/2
  echo "error: bias did not start"
  quit 1
end
let vrefv = v(vref)
set vrefs = "$&vrefv"

* z levels that put each w at vref
set target = $vrefs
set zsource = vz1
set wnode = w1
source $ROOT/benches/zlevel.ctl
alter @vz1[dc] = $level
set zsource = vz2
set wnode = w2
source $ROOT/benches/zlevel.ctl
alter @vz2[dc] = $level

* transconductance, current out of z into the holding source
ac dec 40 10k 200meg
let gm1 = i(vz1)
let gm2 = i(vz2)
let mag1 = mag(gm1)
let mag2 = mag(gm2)
let phase1 = 180/pi*cph(gm1)
let phase2 = 180/pi*cph(gm2)
meas ac gm1_1meg find mag1 at=1meg
meas ac gm2_1meg find mag2 at=1meg
meas ac gm1_max max mag1 from=10k to=200meg
meas ac gm2_max max mag2 from=10k to=200meg
meas ac gm1_phase find phase1 at=1meg
meas ac gm2_phase find phase2 at=1meg
let peak1 = 20*log10(gm1_max/gm1_1meg)
let peak2 = 20*log10(gm2_max/gm2_1meg)
let gm1_us = 1e6*gm1_1meg
let gm2_us = 1e6*gm2_1meg
echo "gm_peak_db = $&peak1"
echo "gm_peak_db = $&peak2"
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
set gmphase1 = "$&gm1_phase"
set gmphase2 = "$&gm2_phase"

* follower gain and phase, z conductance
alter @vp1[acmag] = 0
alter @vp2[acmag] = 0
alter @vz1[acmag] = 1
alter @vz2[acmag] = 1
ac dec 40 10k 200meg
let fphase1 = 180/pi*cph(v(w1))
let fphase2 = 180/pi*cph(v(w2))
let yz1 = -real(i(vz1))
let yz2 = -real(i(vz2))
meas ac b1 find vm(w1) at=10k
meas ac b2 find vm(w2) at=10k
meas ac f1_phase find fphase1 at=1meg
meas ac f2_phase find fphase2 at=1meg
meas ac y1 find yz1 at=10k
meas ac y2 find yz2 at=10k
let lag1 = -($gmphase1 + f1_phase)
let lag2 = -($gmphase2 + f2_phase)
let rz1_mohm = 1e-6/y1
let rz2_mohm = 1e-6/y2
echo "b1 = $&b1"
echo "b2 = $&b2"
echo "lag1_deg = $&lag1"
echo "lag2_deg = $&lag2"
echo "rz1_mohm = $&rz1_mohm"
echo "rz2_mohm = $&rz2_mohm"
.endc
.end
