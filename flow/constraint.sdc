# Controller constraints (ps, fF)

current_design dll_ctrl

# Clock periods
# ck_div is ref / 8, 1667 ps at 4.8 GHz. The clock is constrained 10% short of that, so the
# registers keep slack for ck_div's duty and jitter, which div8 takes from vdd.
set ck_div_period 1667
set ref_period [expr {$ck_div_period / 8.0}]
set clk_period 1500

create_clock -name ck_div -period $clk_period [get_ports clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks ck_div]
}

# Derate cells and wires by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# The neighbours drive with two-fin inverters, and each code bit loads one latch and 1 fF of wire.
set_driving_cell -lib_cell INVx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Window of late and hold around ck_div at the clk port
# Both are launched on the rising edge of ref (bbpd's second saff and stop_sync's second saff)
# and may change every ref cycle, while ck_div rises one divider delay after a falling edge
# of ref. They are therefore still for less than one ref cycle around each ck_div edge, not
# for a whole ck_div period. Schematic runs of bbpd, stop_sync and div8 at 4.8 GHz
# (flow/port_timing.sp) put the latest change before the edge and the earliest after it at
# 145 and 9 ps at ss and 125 and 60 ps at ff, rounded down. A session with one corner loaded
# takes that corner's window (::controller_corner), and the flow's own session, which repairs
# at both corners, takes the slow corner's.
if {![info exists ::controller_corner]} {
  set ::controller_corner both
}
switch $::controller_corner {
  fast    { set ref_settled_before 125; set ref_changes_after 60 }
  default { set ref_settled_before 145; set ref_changes_after 9 }
}
set_input_delay -clock ck_div -max [expr {$clk_period - $ref_settled_before}] [get_ports {late hold}]
set_input_delay -clock ck_div -min $ref_changes_after [get_ports {late hold}]

# Time a register takes to reach an output
# At the slow corner a register's output reaches its port about 270 ps after the clock edge:
# 100 ps of clock tree, 108 ps of the reset flop and the port buffer. The codes and meas_arm
# are therefore given two ref cycles.
set output_budget [expr {2 * $ref_period}]

# Measure count
# It changes only after the controller's own meas_arm rises after an edge, so the earliest
# change is the edge itself. meas_q settles within three ref cycles of meas_arm: one to the
# start edge, one to the stop edge and one for the flops.
set_input_delay -clock ck_div -max [expr {$output_budget + 3 * $ref_period}] [get_ports {meas_q[*]}]
set_input_delay -clock ck_div -min 0 [get_ports {meas_q[*]}]

# Register bit and reset
# mode_fallback is written while rst_n holds the controller. rst_n rises while ck_div is
# stopped low, so it is timed from the falling edge. stop_sync releases hold no sooner than
# one ref cycle later, so the release leads the first ck_div edge by a ref cycle more than
# hold does.
set_input_delay -clock ck_div -max [expr {$clk_period / 2.0}] [get_ports mode_fallback]
set_input_delay -clock ck_div -min 0 [get_ports mode_fallback]
set_input_delay -clock ck_div -clock_fall -max [expr {$clk_period / 2.0 - $ref_settled_before - $ref_period}] [get_ports rst_n]
set_input_delay -clock ck_div -clock_fall -min 0 [get_ports rst_n]

# Drop the removal check of rst_n
# No ck_div edge comes near the release, since ck_div stays stopped until hold falls.
set_false_path -hold -from [get_ports rst_n]

# Codes into the line cells
# sel, fine_th and trim are retimed inside the line cells, so they have no hold window. The
# line takes a new code by the second ref edge after the update, six ref cycles before the
# next update reads its effect.
set line_codes [get_ports {sel[*] fine_th[*] trim[*]}]
set_output_delay -clock ck_div -max [expr {$clk_period - $output_budget}] $line_codes
set_output_delay -clock ck_div -min 0 $line_codes

# Drop the paths from hold to the codes
# hold sets the restore flag with no clock and the codes follow it to the kept lock point
# while ck_div is stopped. The line cells take the change on their own input's low phase.
set_false_path -from [get_ports hold] -to $line_codes

# Arm
# meas_ctrl takes its arm on its own edges, so the arm has no hold window either.
set_output_delay -clock ck_div -max [expr {$clk_period - $output_budget}] [get_ports meas_arm]
set_output_delay -clock ck_div -min 0 [get_ports meas_arm]

# Status
# lock, lock_lost, cal_done, cal_fail and ready are read by slower logic, so they get half a
# period.
set status_ports [get_ports {lock lock_lost cal_done cal_fail ready}]
set_output_delay -clock ck_div -max [expr {$clk_period / 2.0}] $status_ports
set_output_delay -clock ck_div -min 0 $status_ports
