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
