# ---------------------------------------------------------------------------
# constraint.sdc               Trim logic timing at 4 MHz
# ---------------------------------------------------------------------------

# ------------------------------------------------------------- values

set period           250.0
set setup_margin     0.25
set hold_margin      0.05
set input_max        10.0
set input_min        1.0
set output_max       10.0
set output_min       0.0
set driver           sg13g2_buf_4
set load             0.010

# ------------------------------------------------------------- clock

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup $setup_margin [get_clocks clk]
set_clock_uncertainty -hold  $hold_margin  [get_clocks clk]

# ------------------------------------------------------------- derate

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------- ports

# The inputs come from pads and from the AVDD to DVDD shifter (cmp), and
# every output feeds a DVDD to AVDD shifter. Both sides have a whole tick to
# settle, so the budgets are kept modest at 4 % of the period.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell $driver [get_ports clk]
set_driving_cell -lib_cell $driver $inputs
set_load $load $outputs

set_input_delay  -clock clk -max $input_max  $inputs
set_input_delay  -clock clk -min $input_min  $inputs
set_output_delay -clock clk -max $output_max $outputs
set_output_delay -clock clk -min $output_min $outputs
