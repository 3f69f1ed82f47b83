# Constraints of kbq_tune, the tuning logic of karbiquad (sky130_fd_sc_hd).
# Ports and leaf pins only. Read by the stock OpenROAD flow at synthesis and floorplan, again
# after clock tree synthesis with ::clock_tree_built set, and by flow/corners.tcl.

# CLOCKS
# clk: the reference, 32.768 kHz.
create_clock -name clk -period 30517.578 [get_ports clk]
# cmp: the comparator's square of the oscillation, one rising edge a cycle. The calibration
# oscillates near 1 MHz; 2.5 MHz (400 ns) is the fastest that it is timed for.
create_clock -name cmp -period 400.0 [get_ports cmp]
# cmp comes from the oscillating filter and has no phase relation to clk. The domains meet only
# at the synchronisers' first flops (the window into cmp, its return into clk on the falling
# edge) and at the count, which clk samples only after the window's close has come back
# through that synchroniser, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks cmp]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
# The pins are driven by the receiver's digital cells or kbq_comp's output stage, and drive
# kbq_dac's mux gates, the oscillator's switches and the receiver: about 10 fF each.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# cal enters through its three-flop synchroniser. en sets the abort flag asynchronously
# through a gate with rst_n (the flop's set pin), and the flag is synchronised into clk; its
# release against clk is harmless (the flag holds 1 unless a calibration starts in that very
# period, and the synchroniser behind it settles the flag). rst_n resets at once and is
# released through the reset synchroniser in the clk domain; in the cmp domain the window is
# low at its release and every flop holds. So none of the three has a hold or removal check,
# and each keeps a bound of 10 ns from the pin to the flops that it sets, resets or feeds
# (rst_n is given against cmp too, so that the bound reaches the cmp domain's resets).
set async_inputs [get_ports {cal en rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_input_delay 0 -clock cmp -add_delay [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# SYNCHRONOUS PORTS
# auto is held by the receiver's logic on clk and reaches loop_select through one gate; the
# outputs come from clk flops and feed analog switches, which need them settled within a
# fifth of the clk period.
set io_budget [expr 0.2 * 30517.578]
set_input_delay -max $io_budget -clock clk [get_ports auto]
set_input_delay -min 0 -clock clk [get_ports auto]
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
