# ----------------------------------------------------------------------
# astep_logic.sdc  5 MHz clock, port budgets and derate
# ----------------------------------------------------------------------

set period 200.0

# Clock
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
# The comparator latches end in small inverters, so inv_1 stands in for
# them. Every logic output drives one small buffer at the core's edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {CLK RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {COARSE[*] FINE[*]}]
set_load 0.010 [get_ports {CAL TRIM[*]}]
set_load 0.020 [get_ports {D[*] VALID CAL_DONE}]

# Coarse flash
# Decides 1 ns after CLK falls and holds until the next fall.
set_input_delay -clock CLK -clock_fall -min 1.0 [get_ports {COARSE[*]}]
set_input_delay -clock CLK -clock_fall -max 5.0 [get_ports {COARSE[*]}]

# Fine flash
# Fired 0.6 ns after CLK rises, decided within 3.1 ns at ss_cold.
set_input_delay -clock CLK -min 0.6 [get_ports {FINE[*]}]
set_input_delay -clock CLK -max 5.0 [get_ports {FINE[*]}]

# Reset
# The bench releases RST_N while CLK is high, from 2 % to 45 % of the
# period after the rising edge, so the synchroniser's recovery is timed.
set_input_delay -clock CLK -min [expr {0.02 * $period}] [get_ports RST_N]
set_input_delay -clock CLK -max [expr {0.45 * $period}] [get_ports RST_N]

# Core controls
# CAL is taken by the core's own flop at the falling edge. TRIM moves
# the fine ladder, which must settle before the fine comparators fire at
# the next rising edge; 50 ns is left to it.
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports CAL]
set_output_delay -clock CLK -clock_fall -max 2.0 [get_ports CAL]
set_output_delay -clock CLK -min 0.0  [get_ports {TRIM[*]}]
set_output_delay -clock CLK -max 50.0 [get_ports {TRIM[*]}]

# Converter outputs
# Taken by the host on the rising edge after D changes.
set_output_delay -clock CLK -min 0.0  [get_ports {D[*] VALID CAL_DONE}]
set_output_delay -clock CLK -max 40.0 [get_ports {D[*] VALID CAL_DONE}]
