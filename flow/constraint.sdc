current_design csdac_logic

# interface figures
# CLKI leads CLKL at every corner. The worst skew is 0.083 ns, at the falling edge
# in the ss_cold run of the clock_skew bench (skew_fall_ns = -0.083, 0.049 at tt and
# 0.034 at ff_hot), and the budgets take it in either direction.
set clock_skew 0.083
# a switch latch closes 0.134 ns after CLKI falls (latch_close_ns, ss_cold)
set latch_close 0.134
# delay of the kit buffer ahead of each latch input, slow corner, 15 fF
set latch_buffer 0.30
# 20-80% edge of CLKL, ss_cold
set clock_slew 0.14
# input of that buffer (sg13g2_buf_4, pin A, fast corner)
set buffer_input 0.0043

# clock
# CLK is CLKL from the clock buffer, whose edge is the time reference of every budget
create_clock -name CLK -period 5.0 [get_ports CLK]
set_input_transition $clock_slew [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# code input
# D leaves the chip's rising-edge registers and is sampled here on the falling edge
set code_inputs [get_ports {D[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $code_inputs
set_input_delay -clock CLK -max 1.0 $code_inputs
set_input_delay -clock CLK -min 0.2 $code_inputs

# RST_N is asynchronous and released through the two-stage synchroniser, so no CLK edge bounds it
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# switch latch data
# T and B change on the falling edge once the latches have closed on it, and must
# reach them before CLKI rises and opens them again
set latch_data [get_ports {T[*] B[*]}]
set_load [expr {$buffer_input + 0.010}] $latch_data
set_output_delay -clock CLK -max [expr {$latch_buffer + $clock_skew}] $latch_data
set_output_delay -clock CLK -clock_fall -min [expr {-($clock_skew + $latch_close)}] -add_delay $latch_data

# slot selection to the level shifters of cell_control
# SEL and HOLD leave on the rising edge, settle before the next rising edge of CLKI
# and change only after the edge that launched them
set slot_controls [get_ports {SEL[*] HOLD[*]}]
set_load [expr {$buffer_input + 0.020}] $slot_controls
set_output_delay -clock CLK -max $clock_skew $slot_controls
set_output_delay -clock CLK -min [expr {-$clock_skew}] $slot_controls
