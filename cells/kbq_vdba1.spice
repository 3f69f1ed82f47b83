.subckt kbq_vdba1 vdd vss p n z w ib nbias en well

* BIAS
* ib diode, two units, long L for match
xdiode1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DFVF sinks at ib/2
xsink1 control1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 control2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT QUAD
* All four groups are the same unit in one n-well, for a common-centroid quad. The well
* is the bias's filtered copy of vdd, so the body effect carries no supply ripple.
* 3 input units, 5 output units
* l=1 for output resistance at z
* cell 1 input, gate n
xinput1_1 control1 n common1 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinput1_2 control1 n common1 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinput1_3 control1 n common1 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cell 1 output, gate p
xoutput1_1 mirror p common1 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoutput1_2 mirror p common1 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoutput1_3 mirror p common1 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoutput1_4 mirror p common1 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoutput1_5 mirror p common1 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cell 2 input, gate p
xinput2_1 control2 p common2 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinput2_2 control2 p common2 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinput2_3 control2 p common2 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cell 2 output, gate n
xoutput2_1 z n common2 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoutput2_2 z n common2 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoutput2_3 z n common2 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoutput2_4 z n common2 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoutput2_5 z n common2 well sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* FLIPPED DEVICES
* Narrow and in strong inversion on purpose: the high Vsg keeps the input devices
* saturated at ff_hot, and the small gate load on control keeps the DFVF loop fast.
* A wider device here adds about 0.2 degree of lag at 1 MHz.
* These, the supply switches and the enable pfet sit in a well at vdd, so that no p+ at vdd
* lies in the quiet well; their sources are within a switch drop of vdd.
xflipped1 common1 control1 supply1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflipped2 common2 control2 supply2 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENABLE
* Series switches feed the flipped devices. With en low the sinks stop and the
* control nodes float low, so the flipped devices would otherwise feed the output
* devices into the mirror.
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupply1 supply1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsupply2 supply2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT MIRROR
* Self-cascode pairs. The lower device sits at the edge of saturation (Vds about
* 0.1 V) by design; the pair gives more output resistance at z than one long
* device of the same gate area.
* input side
xmirror_input_lower mirror_input mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_input_upper mirror mirror mirror_input vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output side
xmirror_output_lower mirror_output mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_output_upper z mirror mirror_output vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FOLLOWER
* same in both VDBAs, replica must match
xfollower vdd z w vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink, 15 nbias units
xfollower_sink1 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink2 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink3 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink4 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink5 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink6 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink7 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink8 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink9 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink10 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink11 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink12 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink13 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink14 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower_sink15 w nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kbq_vdba1
