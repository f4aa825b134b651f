current_design ulumap_health

# STB at 10 MHz
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# ideal until the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads outside the block
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5 % derate at every corner
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# hd window
# HD settles while the latch is transparent in phase 2 and holds through phase 1, so in the worst
# case it settles as phase 1 starts and is stable for one phase 1 (43 ns at 10 MHz and 45 % duty)
# before STB rises. The map bench's smallest hd_setup at 10 MHz moves with the orbit (71.38 ns in
# the clean-clone CI run of commit 5c3c91d, 44.52 ns in that of commit d491445), so the bound is
# used. Its smallest hd_hold is 4.31 ns (5c3c91d, at 5 MHz). Both are measured against STB at the
# monitor's pins, so the delays refer to the clock at the port.
set phase1 43
set_input_delay -clock clk -max [expr {$clk_period - $phase1}] [get_ports bit_in]
set_input_delay -clock clk -min 4.31 [get_ports bit_in]

# rst_n and en release
# RUND follows the falling CLK edge, as STB does, and END can change at any time, so both can
# arrive right at an STB edge. The first of the two release flip-flops takes the metastability
# of such a change. These delays time the release flip-flops' recovery and removal for a change
# at least 5 ns (5 % of the period) away from a rising STB edge, which must then be taken
# cleanly at that edge or the next. The release is timed only through recovery and removal,
# so those checks are switched on here rather than left to the timer's default.
set ::sta_recovery_removal_checks_enabled 1
set_input_delay -clock clk -max [expr {$clk_period - 5}] [get_ports {rst_n en}]
set_input_delay -clock clk -min 5 [get_ports {rst_n en}]

# alarm and ready
# The host reads both as status levels through its own synchroniser, so they must settle
# within half an STB period and carry no hold requirement.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {alarm ready}]
set_output_delay -clock clk -min 0 [get_ports {alarm ready}]
