# =============================================================================
# el_cal.sdc  Timing constraints of the el_cal controller
# =============================================================================

current_design el_cal

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set clock_period      5.0     ;# ns, 200 MHz
set comp_delay_max    3.4     ;# ns, past the slowest decision seen, 3.11 ns at ss_cold
set comp_delay_min    0.7     ;# ns, under the fastest decision seen, 0.76 ns at ff_hot
set input_delay_max   1.0     ;# ns, en and recal from the system logic
set input_delay_min   0.1     ;# ns, same ports, earliest change
set output_delay_max  1.0     ;# ns, setup of the clock-gate latch and trim bank
set output_delay_min  0.0     ;# ns, hold at the macro's pins
set output_load       0.0022  ;# pF, one sky130_fd_sc_hd__buf_1 input
set driver_cell       sky130_fd_sc_hd__buf_1
set derate_early      0.95
set derate_late       1.05

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period $clock_period [get_ports clk]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# The macro's CLK is fed from the same source as clk, so the comparator's
# decision is timed from the clk port edge that launched it.
set_input_delay -clock clk -max $comp_delay_max [get_ports comp]
set_input_delay -clock clk -min $comp_delay_min [get_ports comp]

set system_inputs [get_ports {en recal}]
set_input_delay -clock clk -max $input_delay_max $system_inputs
set_input_delay -clock clk -min $input_delay_min $system_inputs

# rst_n may rise at any time against clk. It reaches only the reset pins of
# the two synchroniser flops, the first with its D tied high, so its release
# is left to the synchroniser and not timed. The synchronised release into
# the state flops is timed as recovery and removal.
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell $driver_cell [all_inputs -no_clocks]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

set_output_delay -clock clk -max $output_delay_max [all_outputs]
set_output_delay -clock clk -min $output_delay_min [all_outputs]
set_load $output_load [all_outputs]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early $derate_early
set_timing_derate -late  $derate_late
