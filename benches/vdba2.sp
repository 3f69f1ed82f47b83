karbiquad VDBA2 alone: transconductance peaking and lag at 1 MHz, code 8, and its calibration switches
.include benches/fixture.spice
.include benches/core.spice

* BIAS AND DAC AT CODE 8
.include benches/code8.spice
.include benches/loop.spice
xbias vdd 0 en pbias nbias vref vrz vcas well kbq_bias
xdac vdd 0 pbias code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 ib1 ib2 kbq_dac
* ib1 into two diode units, as VDBA1 takes it
xib1_1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib1_2 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDBA2, p driven, n at vref, osc low from its pin driver, z held
vp p vref dc 0 ac 1
vn n vref dc 0 ac 0
vz z 0 dc 0.8 ac 0
xdut vdd 0 p n z w ib2 nbias en vcas well vref osc kbq_vdba2
* w drives the n gates of both VDBAs (105 fF measured) and its wire, with margin
cw w 0 155f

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
let vddv = v(vdd)
set vdds = "$&vddv"

* z level that puts w at vref
set target = $vrefs
set zsource = vz
set wnode = w
source $ROOT/benches/zlevel.ctl
alter @vz[dc] = $level

* transconductance, current out of z into the holding source
ac dec 40 10k 200meg
let gm = i(vz)
let magnitude = mag(gm)
let phase = 180/pi*cph(gm)
meas ac gm_1meg find magnitude at=1meg
meas ac gm_max max magnitude from=10k to=200meg
meas ac gm_phase find phase at=1meg
let peak = 20*log10(gm_max/gm_1meg)
let gm_us = 1e6*gm_1meg
echo "gm_peak_db = $&peak"
echo "gm_us = $&gm_us"
set gmphase = "$&gm_phase"

* follower phase and z conductance
alter @vp[acmag] = 0
alter @vz[acmag] = 1
ac dec 40 10k 200meg
let fphase = 180/pi*cph(v(w))
let yz = -real(i(vz))
meas ac b find vm(w) at=10k
meas ac f_phase find fphase at=1meg
meas ac y find yz at=10k
let lag = -($gmphase + f_phase)
let rz_mohm = 1e-6/y
echo "b = $&b"
echo "lag_deg = $&lag"
echo "rz_mohm = $&rz_mohm"

* CALIBRATION SWITCHES
* n-input transconductance at 1 MHz with osc low, then high, where n is cut off from
* the gates and vref takes its place
alter @vz[acmag] = 0
alter @vn[acmag] = 1
ac lin 1 1meg 1meg
let gm_low = mag(i(vz))
if gm_low <= 0
  echo "error: no n-input transconductance with osc low"
  quit 1
end
set gmlow = "$&gm_low"
alter @vosc[dc] = $vdds
ac lin 1 1meg 1meg
let gm_high = mag(i(vz))
let osc_gm_db = 20*log10(gm_high/$gmlow)
echo "osc_gm_db = $&osc_gm_db"
.endc
.end
