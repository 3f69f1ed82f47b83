.subckt kbq_bias vdd vss en pbias nbias vref vrz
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
xdiode1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode7 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode9 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode10 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* K = 8 device, 80 um against 10 um
xwide1 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide2 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide3 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide4 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide5 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide6 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide7 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide8 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide9 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide10 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide11 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide12 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide13 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide14 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide15 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xwide16 pbias nbias ncore vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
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
xpmirror1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror5 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror6 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror7 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror8 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror9 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmirror10 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ENABLE GATING
* long L against hot leakage
xpbias_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnbias_off nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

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
xstart_detect start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_start start vss 2f
cw_startsource startsource vss 2f

* VREF DIVIDER
* 0.12 vdd at 0.5 uA
* Lengths include the 964 ohm head and end terms of each resistor; with both
* switches open the bypass capacitor holds vref while en is low.
xref_switch dividertop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_top dividertop vref vss sky130_fd_pr__res_high_po w=0.35 l=3188.8
xref_bottom vref dividerbottom vss sky130_fd_pr__res_high_po w=0.35 l=434
* wide switch, its on-resistance adds to the bottom leg
xref_return dividerbottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4.6 pF rather than 10 pF: the noise corner stays near 90 kHz, and vref still
* settles to 1 % within about 7 us of the end of the supply ramp at ss_cold.
xref_cap1 vref vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xref_cap2 vref vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
cw_dividertop dividertop vss 2f
cw_dividerbottom dividerbottom vss 2f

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
.ends kbq_bias
