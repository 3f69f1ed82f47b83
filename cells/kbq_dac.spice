* Written by cells/kbq_dac.py from its unit arrays; edit the script, not this file.

.subckt kbq_dac vdd vss pbias code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 ib1 ib2

* CODE SELECT
* switch gates, active low
* static CMOS, long L for low leakage
* loop_select low: bits 0 to 3 follow the pins, the loop only bits are off
* loop_select high: bits 0 to 3 follow loop2 to loop5

* pin select, inverted loop_select
xpin_select_pull_up pin_select loop_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpin_select_pull_down pin_select loop_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 0, code0 or loop2, and-or-invert
xswitch0_code_pull_down switch0 code0 switch0_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch0_pin_select_pull_down switch0_code pin_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch0_loop_pull_down switch0 loop2 switch0_loop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch0_loop_select_pull_down switch0_loop loop_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch0_code_pull_up switch0_up code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch0_pin_select_pull_up switch0_up pin_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch0_loop_pull_up switch0 loop2 switch0_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch0_loop_select_pull_up switch0 loop_select switch0_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 1, code1 or loop3, and-or-invert
xswitch1_code_pull_down switch1 code1 switch1_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch1_pin_select_pull_down switch1_code pin_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch1_loop_pull_down switch1 loop3 switch1_loop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch1_loop_select_pull_down switch1_loop loop_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch1_code_pull_up switch1_up code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch1_pin_select_pull_up switch1_up pin_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch1_loop_pull_up switch1 loop3 switch1_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch1_loop_select_pull_up switch1 loop_select switch1_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 2, code2 or loop4, and-or-invert
xswitch2_code_pull_down switch2 code2 switch2_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch2_pin_select_pull_down switch2_code pin_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch2_loop_pull_down switch2 loop4 switch2_loop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch2_loop_select_pull_down switch2_loop loop_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch2_code_pull_up switch2_up code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch2_pin_select_pull_up switch2_up pin_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch2_loop_pull_up switch2 loop4 switch2_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch2_loop_select_pull_up switch2 loop_select switch2_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 3, code3 or loop5, and-or-invert
xswitch3_code_pull_down switch3 code3 switch3_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch3_pin_select_pull_down switch3_code pin_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch3_loop_pull_down switch3 loop5 switch3_loop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch3_loop_select_pull_down switch3_loop loop_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch3_code_pull_up switch3_up code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch3_pin_select_pull_up switch3_up pin_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch3_loop_pull_up switch3 loop5 switch3_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch3_loop_select_pull_up switch3 loop_select switch3_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* quarter bit, loop0 with loop_select, nand
xswitch_quarter_loop_pull_up switch_quarter loop0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch_quarter_loop_select_pull_up switch_quarter loop_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch_quarter_loop_pull_down switch_quarter loop0 switch_quarter_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch_quarter_loop_select_pull_down switch_quarter_low loop_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* half bit, loop1 with loop_select, nand
xswitch_half_loop_pull_up switch_half loop1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch_half_loop_select_pull_up switch_half loop_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch_half_loop_pull_down switch_half loop1 switch_half_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch_half_loop_select_pull_down switch_half_low loop_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* coarse bit, loop6 with loop_select, nand
xswitch_coarse_loop_pull_up switch_coarse loop6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch_coarse_loop_select_pull_up switch_coarse loop_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch_coarse_loop_pull_down switch_coarse loop6 switch_coarse_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswitch_coarse_loop_select_pull_down switch_coarse_low loop_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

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

* loop only bits, off unless loop_select is high
* Their gates hang 130 more units on pbias whether on or off. The pin codes keep their
* currents, but the load on pbias moves the filter's Q by 0.14 % and f0 by 0.05 % at tt.

* quarter LSB, 8 high
xib1_quarter_level1 ib1_quarter_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_quarter_level2 ib1_quarter_level2 pbias ib1_quarter_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_quarter_level3 ib1_quarter_level3 pbias ib1_quarter_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_quarter_level4 ib1_quarter_level4 pbias ib1_quarter_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_quarter_level5 ib1_quarter_level5 pbias ib1_quarter_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_quarter_level6 ib1_quarter_level6 pbias ib1_quarter_level5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_quarter_level7 ib1_quarter_level7 pbias ib1_quarter_level6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_quarter_level8 ib1_quarter pbias ib1_quarter_level7 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib1_quarter_switch ib1 switch_quarter ib1_quarter vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* half LSB, 4 high
xib1_half_level1 ib1_half_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_half_level2 ib1_half_level2 pbias ib1_half_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_half_level3 ib1_half_level3 pbias ib1_half_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_half_level4 ib1_half pbias ib1_half_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib1_half_switch ib1 switch_half ib1_half vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* coarse bit, 16 LSB as eight units
xib1_coarse_1 ib1_coarse pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_coarse_2 ib1_coarse pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_coarse_3 ib1_coarse pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_coarse_4 ib1_coarse pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_coarse_5 ib1_coarse pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_coarse_6 ib1_coarse pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_coarse_7 ib1_coarse pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib1_coarse_8 ib1_coarse pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib1_coarse_switch ib1 switch_coarse ib1_coarse vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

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

* loop only bits, off unless loop_select is high
* The fine bits are taller stacks; their error is a small part of a small step.

* quarter LSB, 20 high
xib2_quarter_level1 ib2_quarter_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level2 ib2_quarter_level2 pbias ib2_quarter_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level3 ib2_quarter_level3 pbias ib2_quarter_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level4 ib2_quarter_level4 pbias ib2_quarter_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level5 ib2_quarter_level5 pbias ib2_quarter_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level6 ib2_quarter_level6 pbias ib2_quarter_level5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level7 ib2_quarter_level7 pbias ib2_quarter_level6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level8 ib2_quarter_level8 pbias ib2_quarter_level7 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level9 ib2_quarter_level9 pbias ib2_quarter_level8 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level10 ib2_quarter_level10 pbias ib2_quarter_level9 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level11 ib2_quarter_level11 pbias ib2_quarter_level10 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level12 ib2_quarter_level12 pbias ib2_quarter_level11 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level13 ib2_quarter_level13 pbias ib2_quarter_level12 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level14 ib2_quarter_level14 pbias ib2_quarter_level13 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level15 ib2_quarter_level15 pbias ib2_quarter_level14 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level16 ib2_quarter_level16 pbias ib2_quarter_level15 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level17 ib2_quarter_level17 pbias ib2_quarter_level16 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level18 ib2_quarter_level18 pbias ib2_quarter_level17 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level19 ib2_quarter_level19 pbias ib2_quarter_level18 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_quarter_level20 ib2_quarter pbias ib2_quarter_level19 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib2_quarter_switch ib2 switch_quarter ib2_quarter vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* half LSB, 10 high
xib2_half_level1 ib2_half_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_half_level2 ib2_half_level2 pbias ib2_half_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_half_level3 ib2_half_level3 pbias ib2_half_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_half_level4 ib2_half_level4 pbias ib2_half_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_half_level5 ib2_half_level5 pbias ib2_half_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_half_level6 ib2_half_level6 pbias ib2_half_level5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_half_level7 ib2_half_level7 pbias ib2_half_level6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_half_level8 ib2_half_level8 pbias ib2_half_level7 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_half_level9 ib2_half_level9 pbias ib2_half_level8 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_half_level10 ib2_half pbias ib2_half_level9 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib2_half_switch ib2 switch_half ib2_half vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* coarse bit, five high, sixteen wide like bits 0 to 3
xib2_coarse_level1_1 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_2 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_3 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_4 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_5 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_6 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_7 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_8 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_9 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_10 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_11 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_12 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_13 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_14 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_15 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level1_16 ib2_coarse_level1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_1 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_2 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_3 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_4 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_5 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_6 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_7 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_8 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_9 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_10 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_11 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_12 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_13 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_14 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_15 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level2_16 ib2_coarse_level2 pbias ib2_coarse_level1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_1 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_2 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_3 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_4 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_5 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_6 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_7 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_8 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_9 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_10 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_11 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_12 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_13 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_14 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_15 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level3_16 ib2_coarse_level3 pbias ib2_coarse_level2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_1 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_2 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_3 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_4 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_5 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_6 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_7 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_8 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_9 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_10 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_11 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_12 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_13 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_14 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_15 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level4_16 ib2_coarse_level4 pbias ib2_coarse_level3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_1 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_2 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_3 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_4 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_5 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_6 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_7 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_8 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_9 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_10 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_11 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_12 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_13 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_14 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_15 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2_coarse_level5_16 ib2_coarse pbias ib2_coarse_level4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* switch, long L for low leakage
xib2_coarse_switch ib2 switch_coarse ib2_coarse vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends kbq_dac
