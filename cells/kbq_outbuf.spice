.subckt kbq_outbuf vdd vss in out nbias cascode

* FOLLOWER
* copy of the VDBA follower and its sink, so that out sits at the w level
xfollower drain in out vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* cascode against the supply, as in VDBA2
xcascode vdd cascode drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* SINK
* 15 nbias units, 1.45 uA at tt; the pole with 1 pF sits near 6 MHz
xsink1 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink2 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink3 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink4 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink5 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink6 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink8 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink9 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink10 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink11 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink12 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink13 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink14 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink15 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends kbq_outbuf
