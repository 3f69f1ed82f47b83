* CMOS PIN DRIVER
* Two kit inverters, so that en and the code pins see a real driver with real edges.
.subckt kbq_pin_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends kbq_pin_driver

* MIXER SOURCE
* The mixer's 10 kOhm differential source impedance, as two 5 kOhm halves.
.subckt kbq_mixer srcp srcn inp inn
rp srcp inp 5k
rn srcn inn 5k
.ends kbq_mixer
