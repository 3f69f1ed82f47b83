.subckt kbq_comp vdd vss in ref pbias en osc out
* Calibration comparator: squares w1 (in) against vref (ref) for the tuning logic, which counts
* the rising edges of out; out rises when in rises through ref. A preamp of gain about 2 with
* nodes near one diode level, a pmos latch fed by copies of the preamp's currents, whose cross
* devices set the hysteresis, and a mirror stage that takes the latch to full CMOS. With osc or
* en low every branch is cut and out is held low. Comparator bench, 2026-12-25
* (signoff sim signoff/karbiquad.toml comp): 0.59 to 0.87 uA, hysteresis 1.0 to 3.0 mV, one
* rising edge a cycle; the delay is 180 to 186 ns, over its 50 ns budget (design notes).
* Wire load rule: 2 fF on each internal net; ports get theirs at the top level.
* Junctions: as=ad=w*0.29, ps=pd=2*(w+0.29).

* RUN GATE
* runb is low only while osc and en are both high. Long L against hot leakage.
xrun_osc_p runb osc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_en_p runb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_osc_n runb osc runmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_en_n runmid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_p run runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_n run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_runb runb vss 2f
cw_runmid runmid vss 2f
cw_run run vss 2f

* TAIL
* three pbias units, 300 nA at tt, cut at their drains by runb
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail_switch common runb tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_tail tail vss 2f
cw_common common vss 2f

* INPUT PAIR
* pmos for the 0.2 V input level, in an n-well of its own on common: with the well at vdd the
* body effect put common at 1.29 V at tt. 1 um2 of gate keeps the load on in at 1.5 to 2.1 fF
* (the comparator bench above).
xinput_in nodea in common common sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinput_ref nodeb ref common common sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PREAMP LOADS
* Two diode units and one cross-coupled unit a side: a positive feedback of 1/2 lifts the gain
* to about 2 while the nodes stay near one diode level, so that the preamp follows the input
* within about 10 ns. All of one width, so that the ratio does not move with narrow-width Vt.
xdiode_a1 nodea nodea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode_a2 nodea nodea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode_b1 nodeb nodeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiode_b2 nodeb nodeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcross_a nodea nodeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcross_b nodeb nodea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_nodea nodea vss 2f
cw_nodeb nodeb vss 2f

* LATCH
* The sense devices copy the two diode currents (both diode units' width) into a pmos latch.
* Cross device over diode 0.6/0.5 sets the hysteresis at in. Standard pmos: lvt latches were
* faster at tt, but at ff_hot their nodes sat within 50 mV of vdd and the latch lost its gain.
xsense_a latchc nodea vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsense_b latchd nodeb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlatch_diode_c latchc latchc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlatch_diode_d latchd latchd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlatch_cross_c latchc latchd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xlatch_cross_d latchd latchc vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
* With the comparator off, run pulls the latch nodes to vdd, so that the copies below are off.
xlatch_off_c latchc run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch_off_d latchd run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_latchc latchc vss 2f
cw_latchd latchd vss 2f

* OUTPUT STAGE
* Copies of the latch currents: latchd's pulls decide up, latchc's through the fold mirror
* pulls it down, so only one of them draws current at rest.
* The copies' sources are cut while the comparator is off (an lvt version leaked 5 nA here).
xout_d decide latchd outsource vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xout_c fold latchc outsource vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xout_switch outsource runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfold_diode fold fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfold_mirror decide fold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* holds decide low while the comparator is off, so that no gate input floats
xdecide_off decide runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_fold fold vss 2f
cw_outsource outsource vss 2f
cw_decide decide vss 2f

* OUTPUT GATE AND BUFFER
* out = decide and not runb, through an inverter, a nor and two inverters. Long L against hot
* leakage; the last inverter drives the logic's input and its wire.
xinvert_p decideb decide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvert_n decideb decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgate_decideb_p gateup decideb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgate_run_p gate runb gateup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgate_decideb_n gate decideb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgate_run_n gate runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuffer1_p gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuffer1_n gateb gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuffer2_p out gateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xbuffer2_n out gateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_decideb decideb vss 2f
cw_gateup gateup vss 2f
cw_gate gate vss 2f
cw_gateb gateb vss 2f
.ends kbq_comp
