.subckt kbq_bias vdd vss en pbias nbias vref vrz vcas well
* Wire load rule: 2 fF on each internal net; ports get theirs at the top level.
* Junctions: as=ad=w*0.29, ps=pd=2*(w+0.29).

* ENABLE INVERTER
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_enb enb vss 2f

* CONSTANT-GM CORE
* Design point at tt: v(ncore) = 87.6 mV across Rb (87 kOhm), 1.0 uA per branch,
* 100 nA in each w=1 l=4 contract device on pbias and nbias.
* Ten units on each side rather than five cut by 1.4 the Vt mismatch that the pbias diode
* carries into every DAC source and so into f0.
* nmos diode, ten units of the nbias contract device
xdiode1 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode2 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode3 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode4 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode5 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode6 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode7 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode8 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode9 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode10 nbiascore nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* K = 8 device, 80 um against 10 um
xwide1 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide2 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide3 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide4 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide5 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide6 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide7 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide8 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide9 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide10 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide11 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide12 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide13 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide14 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide15 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide16 pbias nbiascore ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* Rb, trimmed for 100 nA in the contract devices, two halves in parallel
xrb1 ncore vss vss sky130_fd_pr__res_high_po w=0.35 l=174
xrb2 ncore vss vss sky130_fd_pr__res_high_po w=0.35 l=174
cw_ncore ncore vss 2f
* pmos diode, ten units of the pbias contract device
xpdiode1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode9 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode10 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pmos mirror into the nmos diode
xpmirror1 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror2 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror3 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror4 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror5 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror6 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror7 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror8 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror9 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror10 nbiascore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* NBIAS FILTER
* The core's nbias carries the supply ripple that its pbias takes on at 1 MHz. The filter
* (pole near 80 kHz with the sinks' gates) keeps it out of the follower and driver sinks.
xnbias_filter nbiascore nbias vss sky130_fd_pr__res_high_po w=0.35 l=1000
xnbias_cap nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_nbiascore nbiascore vss 2f

* ENABLE GATING
* long L against hot leakage
xpbias_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnbias_off nbiascore enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* START-UP
* The start node is dynamic: it is set high while en is low, or coupled up
* with vdd at power-up, and the running core discharges it. No static current.
xstart_set start en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 50 fF against about 8 fF on the start node
xstart_cap start vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* long L limits the kick into the core
xstart_pull pbias start startsource vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstart_enable startsource en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* core running detector
xstart_detect start nbiascore vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_start start vss 2f
cw_startsource startsource vss 2f

* VREF LEVEL
* Twelve pbias units through Rref (180 kOhm): 0.22 V at tt from the bias, so that vref does
* not follow vdd. Twelve rather than five units shorten Rref, which keeps vref within 1 % of
* its level 11 to 18 us after a 10 us supply ramp, and average the units' mismatch.
xref_source1 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source2 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source3 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source4 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source5 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source6 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source7 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source8 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source9 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source10 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source11 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_source12 reflevel pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Rref stays connected with en low, so vref sleeps at vss and not at the units' leakage level.
xref_resistor reflevel vss vss sky130_fd_pr__res_high_po w=0.35 l=180
xref_levelcap1 reflevel vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xref_levelcap2 reflevel vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
* Second pole: pbias carries about 2 % of the supply at 1 MHz, and the units pass it on
* as current. The 9.2 pF at vref also takes the p gates of VDBA1, which couple supply
* ripple back into it.
xref_filter reflevel vref vss sky130_fd_pr__res_high_po w=0.35 l=100
xref_cap1 vref vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xref_cap2 vref vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xref_cap3 vref vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xref_cap4 vref vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
cw_reflevel reflevel vss 2f

* TURN-ON BOOST
* For a fixed time after the running detector fires, sixty more units feed reflevel beside
* five more Rref units and the 100 kOhm is bypassed. The level stays 12 units times Rref, so
* the reference heads for its own level from any start with a sixth of its time constant.
* timer, one unit into its capacitor, held empty while start is high
xboost_timer_source timer pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_timer_reset timer start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_timer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
cw_timer timer vss 2f
* boost high while start and timer are both low
xboost_nor_start_p norup start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_nor_timer_p nor timer norup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_nor_start_n nor start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_nor_timer_n nor timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Four inverters square the slow timer edge to about a ns. The units and the extra resistors
* must switch together: either alone moves reflevel by about 0.5 mV a ns. Long L, because a
* short pfet that is off leaks 3.7 nA at ff_hot.
xboost_inverter1_p square1 nor vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_inverter1_n square1 nor vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_inverter2_p square2 square1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_inverter2_n square2 square1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_inverter3_p boostb square2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_inverter3_n boostb square2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_inverter4_p boost boostb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xboost_inverter4_n boost boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_norup norup vss 2f
cw_nor nor vss 2f
cw_square1 square1 vss 2f
cw_square2 square2 vss 2f
cw_boostb boostb vss 2f
cw_boost boost vss 2f
* sixty units, the same device as the twelve
xboost_source1 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source2 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source3 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source4 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source5 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source6 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source7 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source8 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source9 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source10 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source11 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source12 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source13 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source14 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source15 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source16 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source17 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source18 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source19 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source20 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source21 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source22 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source23 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source24 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source25 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source26 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source27 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source28 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source29 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source30 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source31 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source32 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source33 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source34 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source35 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source36 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source37 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source38 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source39 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source40 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source41 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source42 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source43 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source44 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source45 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source46 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source47 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source48 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source49 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source50 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source51 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source52 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source53 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source54 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source55 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source56 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source57 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source58 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source59 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboost_source60 boostsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The units' drains swing by about 1.6 V as the switch opens and pump their gate charge into
* pbias, which lowers every bias current for a microsecond. The capacitor from boost returns
* the same charge.
xboost_balance pbias boost sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
* An nfet, so that the units' drains sit at reflevel like the twelve and give the same
* current; a pfet switch held them about 0.6 V higher and the boost's level 2 % low.
xboost_switch boostsource boost reflevel vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_boostsource boostsource vss 2f
* five Rref units switched at their vss end, where the switch has full drive
xboost_resistor1 reflevel boostbottom vss sky130_fd_pr__res_high_po w=0.35 l=180
xboost_resistor2 reflevel boostbottom vss sky130_fd_pr__res_high_po w=0.35 l=180
xboost_resistor3 reflevel boostbottom vss sky130_fd_pr__res_high_po w=0.35 l=180
xboost_resistor4 reflevel boostbottom vss sky130_fd_pr__res_high_po w=0.35 l=180
xboost_resistor5 reflevel boostbottom vss sky130_fd_pr__res_high_po w=0.35 l=180
xboost_ground boostbottom boost vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
cw_boostbottom boostbottom vss 2f
* bypass of the second stage
xboost_bypass reflevel boost vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* bypass of the nbias filter, so that the sinks' gates charge while the core is still held
xboost_nbias nbiascore boost nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CASCODE LEVEL
* Two nmos diodes on one pbias unit, 1.0 to 1.3 V over the corners. The VDBA2 follower and
* the driver drain through cascodes on this level, which keeps their drains, and with them
* w2 and out, off the supply.
xcas_source vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcas_upper vcas vcas casmid vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcas_lower casmid casmid vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 0.5 pF: one unit charges it within a few us of the core
xcas_cap vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cw_casmid casmid vss 2f

* VRZ STACK
* pmos source, six units of the pbias contract device
xrz_source1 vrz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrz_source2 vrz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrz_source3 vrz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrz_source4 vrz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrz_source5 vrz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrz_source6 vrz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* follower replica, half width at half current
xrz_replica vrz vrz replicasource vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* base drop about vref
xrz_base replicasource vss vss sky130_fd_pr__res_high_po w=0.35 l=361
* bypass for the filter R current
xrz_cap vrz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
cw_replicasource replicasource vss 2f

* QUIET WELL
* The VDBA quads' n-wells, a copy of vdd through 200 kOhm and 5 pF (pole near 160 kHz)
* that carries no DC current, so that the quads' body effect does not pass the supply on.
xwell_filter vdd well vss sky130_fd_pr__res_high_po w=0.35 l=200
xwell_cap well vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* The clamp conducts when a fast supply edge leaves well more than a Vt below vdd. At ss,
* -20 C its Vt is about 0.9 V, and there the well's own p+ junctions take the step first.
xwell_clamp well well vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends kbq_bias
