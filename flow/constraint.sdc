# ---------------------------------------------------------------------------
# constraint.sdc : sequencer on the 50 MHz bench clock
# ---------------------------------------------------------------------------

# ---- clock -----------------------------------------------------------------
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---- drivers and loads -----------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# ---- derate ----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- port budgets ----------------------------------------------------------
# Budgets count from the mean clock arrival at the registers once the tree is
# built, and from the clock port before it. The bench drives en and rst_n just
# after a clock edge, and the outputs go to the amplifier's bias switches.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs  [get_ports {en rst_n}]
set_input_delay  {*}$outside -max 4.0 $inputs
set_input_delay  {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
