* Written by cells/kbq_dac.py from its unit arrays; edit the script, not this file.

.subckt kbq_dac vdd vss pbias code0 code1 code2 code3 ib1 ib2

* CODE INVERTERS
* switch gates, active low
* long L for low leakage
xcode0_pull_up switch0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode0_pull_down switch0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode1_pull_up switch1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode1_pull_down switch1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode2_pull_up switch2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode2_pull_down switch2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode3_pull_up switch3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcode3_pull_down switch3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* IB1 SOURCES
* Every source is a copy of the pbias reference (w=1 l=4), a 100 nA unit. Other widths
* and lengths fall in other model bins and drift 10 to 30 % against pbias over corners,
* so fractions of a unit are series stacks of units.
* The switch gates swing to vss. With |Vth| near 1 V the on switch stays saturated and
* cascodes its source, which holds the outputs flat from 0.3 to 1.0 V.

* base, 12 LSB as six units
xib1_base_1 ib1_base pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_base_2 ib1_base pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_base_3 ib1_base pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_base_4 ib1_base pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_base_5 ib1_base pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_base_6 ib1_base pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* always on, cascodes the base like the bits
xib1_base_switch ib1 vss ib1_base vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bit 0, half unit
xib1_bit0_level1 ib1_bit0_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_bit0_level2 ib1_bit0 pbias ib1_bit0_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib1_bit0_switch ib1 switch0 ib1_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bit 1, one unit
xib1_bit1 ib1_bit1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib1_bit1_switch ib1 switch1 ib1_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bit 2, two units
xib1_bit2_1 ib1_bit2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_bit2_2 ib1_bit2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib1_bit2_switch ib1 switch2 ib1_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bit 3, four units
xib1_bit3_1 ib1_bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_bit3_2 ib1_bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_bit3_3 ib1_bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_bit3_4 ib1_bit3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib1_bit3_switch ib1 switch3 ib1_bit3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* IB2 SOURCES
* The LSB is a five high stack of units. Such a stack runs 1 to 7 % above a fifth of a
* unit, so all four bits use it for a clean DNL and the base keeps plain units where it can.

* base, 12 LSB as two units plus two fifths
xib2_base_1 ib2_base pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_2 ib2_base pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level1_1 ib2_base_fifths_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level1_2 ib2_base_fifths_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level2_1 ib2_base_fifths_level2 pbias ib2_base_fifths_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level2_2 ib2_base_fifths_level2 pbias ib2_base_fifths_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level3_1 ib2_base_fifths_level3 pbias ib2_base_fifths_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level3_2 ib2_base_fifths_level3 pbias ib2_base_fifths_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level4_1 ib2_base_fifths_level4 pbias ib2_base_fifths_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level4_2 ib2_base_fifths_level4 pbias ib2_base_fifths_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level5_1 ib2_base pbias ib2_base_fifths_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_base_fifths_level5_2 ib2_base pbias ib2_base_fifths_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* always on, cascodes the base like the bits
xib2_base_switch ib2 vss ib2_base vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bit 0, five high, one wide
xib2_bit0_level1 ib2_bit0_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit0_level2 ib2_bit0_level2 pbias ib2_bit0_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit0_level3 ib2_bit0_level3 pbias ib2_bit0_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit0_level4 ib2_bit0_level4 pbias ib2_bit0_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit0_level5 ib2_bit0 pbias ib2_bit0_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib2_bit0_switch ib2 switch0 ib2_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bit 1, five high, two wide
xib2_bit1_level1_1 ib2_bit1_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit1_level1_2 ib2_bit1_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit1_level2_1 ib2_bit1_level2 pbias ib2_bit1_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit1_level2_2 ib2_bit1_level2 pbias ib2_bit1_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit1_level3_1 ib2_bit1_level3 pbias ib2_bit1_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit1_level3_2 ib2_bit1_level3 pbias ib2_bit1_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit1_level4_1 ib2_bit1_level4 pbias ib2_bit1_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit1_level4_2 ib2_bit1_level4 pbias ib2_bit1_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit1_level5_1 ib2_bit1 pbias ib2_bit1_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit1_level5_2 ib2_bit1 pbias ib2_bit1_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib2_bit1_switch ib2 switch1 ib2_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bit 2, five high, four wide
xib2_bit2_level1_1 ib2_bit2_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level1_2 ib2_bit2_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level1_3 ib2_bit2_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level1_4 ib2_bit2_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level2_1 ib2_bit2_level2 pbias ib2_bit2_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level2_2 ib2_bit2_level2 pbias ib2_bit2_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level2_3 ib2_bit2_level2 pbias ib2_bit2_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level2_4 ib2_bit2_level2 pbias ib2_bit2_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level3_1 ib2_bit2_level3 pbias ib2_bit2_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level3_2 ib2_bit2_level3 pbias ib2_bit2_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level3_3 ib2_bit2_level3 pbias ib2_bit2_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level3_4 ib2_bit2_level3 pbias ib2_bit2_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level4_1 ib2_bit2_level4 pbias ib2_bit2_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level4_2 ib2_bit2_level4 pbias ib2_bit2_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level4_3 ib2_bit2_level4 pbias ib2_bit2_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level4_4 ib2_bit2_level4 pbias ib2_bit2_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level5_1 ib2_bit2 pbias ib2_bit2_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level5_2 ib2_bit2 pbias ib2_bit2_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level5_3 ib2_bit2 pbias ib2_bit2_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit2_level5_4 ib2_bit2 pbias ib2_bit2_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib2_bit2_switch ib2 switch2 ib2_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bit 3, five high, eight wide
xib2_bit3_level1_1 ib2_bit3_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level1_2 ib2_bit3_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level1_3 ib2_bit3_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level1_4 ib2_bit3_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level1_5 ib2_bit3_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level1_6 ib2_bit3_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level1_7 ib2_bit3_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level1_8 ib2_bit3_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level2_1 ib2_bit3_level2 pbias ib2_bit3_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level2_2 ib2_bit3_level2 pbias ib2_bit3_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level2_3 ib2_bit3_level2 pbias ib2_bit3_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level2_4 ib2_bit3_level2 pbias ib2_bit3_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level2_5 ib2_bit3_level2 pbias ib2_bit3_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level2_6 ib2_bit3_level2 pbias ib2_bit3_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level2_7 ib2_bit3_level2 pbias ib2_bit3_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level2_8 ib2_bit3_level2 pbias ib2_bit3_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level3_1 ib2_bit3_level3 pbias ib2_bit3_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level3_2 ib2_bit3_level3 pbias ib2_bit3_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level3_3 ib2_bit3_level3 pbias ib2_bit3_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level3_4 ib2_bit3_level3 pbias ib2_bit3_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level3_5 ib2_bit3_level3 pbias ib2_bit3_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level3_6 ib2_bit3_level3 pbias ib2_bit3_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level3_7 ib2_bit3_level3 pbias ib2_bit3_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level3_8 ib2_bit3_level3 pbias ib2_bit3_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level4_1 ib2_bit3_level4 pbias ib2_bit3_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level4_2 ib2_bit3_level4 pbias ib2_bit3_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level4_3 ib2_bit3_level4 pbias ib2_bit3_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level4_4 ib2_bit3_level4 pbias ib2_bit3_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level4_5 ib2_bit3_level4 pbias ib2_bit3_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level4_6 ib2_bit3_level4 pbias ib2_bit3_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level4_7 ib2_bit3_level4 pbias ib2_bit3_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level4_8 ib2_bit3_level4 pbias ib2_bit3_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level5_1 ib2_bit3 pbias ib2_bit3_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level5_2 ib2_bit3 pbias ib2_bit3_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level5_3 ib2_bit3 pbias ib2_bit3_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level5_4 ib2_bit3 pbias ib2_bit3_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level5_5 ib2_bit3 pbias ib2_bit3_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level5_6 ib2_bit3 pbias ib2_bit3_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level5_7 ib2_bit3 pbias ib2_bit3_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_bit3_level5_8 ib2_bit3 pbias ib2_bit3_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib2_bit3_switch ib2 switch3 ib2_bit3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* WIRE LOAD
* 2 fF on each internal net, ports are loaded at the top level
cw_switch0 switch0 vss 2f
cw_switch1 switch1 vss 2f
cw_switch2 switch2 vss 2f
cw_switch3 switch3 vss 2f
cw_ib1_base ib1_base vss 2f
cw_ib1_bit0_level1 ib1_bit0_level1 vss 2f
cw_ib1_bit0 ib1_bit0 vss 2f
cw_ib1_bit1 ib1_bit1 vss 2f
cw_ib1_bit2 ib1_bit2 vss 2f
cw_ib1_bit3 ib1_bit3 vss 2f
cw_ib2_base_fifths_level1 ib2_base_fifths_level1 vss 2f
cw_ib2_base_fifths_level2 ib2_base_fifths_level2 vss 2f
cw_ib2_base_fifths_level3 ib2_base_fifths_level3 vss 2f
cw_ib2_base_fifths_level4 ib2_base_fifths_level4 vss 2f
cw_ib2_base ib2_base vss 2f
cw_ib2_bit0_level1 ib2_bit0_level1 vss 2f
cw_ib2_bit0_level2 ib2_bit0_level2 vss 2f
cw_ib2_bit0_level3 ib2_bit0_level3 vss 2f
cw_ib2_bit0_level4 ib2_bit0_level4 vss 2f
cw_ib2_bit0 ib2_bit0 vss 2f
cw_ib2_bit1_level1 ib2_bit1_level1 vss 2f
cw_ib2_bit1_level2 ib2_bit1_level2 vss 2f
cw_ib2_bit1_level3 ib2_bit1_level3 vss 2f
cw_ib2_bit1_level4 ib2_bit1_level4 vss 2f
cw_ib2_bit1 ib2_bit1 vss 2f
cw_ib2_bit2_level1 ib2_bit2_level1 vss 2f
cw_ib2_bit2_level2 ib2_bit2_level2 vss 2f
cw_ib2_bit2_level3 ib2_bit2_level3 vss 2f
cw_ib2_bit2_level4 ib2_bit2_level4 vss 2f
cw_ib2_bit2 ib2_bit2 vss 2f
cw_ib2_bit3_level1 ib2_bit3_level1 vss 2f
cw_ib2_bit3_level2 ib2_bit3_level2 vss 2f
cw_ib2_bit3_level3 ib2_bit3_level3 vss 2f
cw_ib2_bit3_level4 ib2_bit3_level4 vss 2f
cw_ib2_bit3 ib2_bit3 vss 2f

.ends kbq_dac
