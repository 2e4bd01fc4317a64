# ------------------------------------------------------------------------------
# frisk_cal.sdc    timing constraints of the calibration logic
# ------------------------------------------------------------------------------

current_design frisk_cal

# reference clock
set clk_period 50
create_clock -name ref_clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]
set_clock_transition 0.15 [get_clocks ref_clk]

# drivers and loads
set inputs  [get_ports {reset beat}]
set outputs [get_ports {trim[*] boost lock no_lock}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.02 $outputs

# Reset and the outputs count from the registers' mean clock arrival, so
# the logic outside that drives reset and reads lock is taken as clocked
# with this block's registers. trim and boost reach no register outside.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay  {*}$outside -max 2.0 [get_ports reset]
set_input_delay  {*}$outside -min 0.2 [get_ports reset]
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ------------------------------------------------------------------------------
# Mixer interface
# ------------------------------------------------------------------------------

# The mixer flip-flops in frisk_ring are clocked through their own buffer,
# so beat counts from the edge at the clk port, and the flow times the tree
# of this block on top. Their clock may be up to mixer_skew before or after
# that edge. Clock-to-Q of the dfxtp_1 from the kit's Liberty is at most
# 0.84 ns (slow, 20 fF on beat) and at least 0.16 ns (fast, no load), and
# the driving cell adds only the port's own load to it.
set mixer_skew             10.0
set mixer_clock_to_q_max   0.85
set mixer_clock_to_q_min   0.15
set beats [get_ports {beat}]
set_input_delay -clock ref_clk -max [expr {$mixer_skew + $mixer_clock_to_q_max}] $beats
set_input_delay -clock ref_clk -min [expr {$mixer_clock_to_q_min - $mixer_skew}] $beats

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
