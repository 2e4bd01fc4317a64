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

# Port delays count from the registers' mean clock arrival, so the
# flip-flop outside that drives beat is taken as clocked with this block's
# registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
