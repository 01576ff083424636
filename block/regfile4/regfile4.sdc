# ------------------------------------------------------------------------------
# regfile4.sdc : regfile4 clock and port timing in active mode
# ------------------------------------------------------------------------------

set period 10.0
create_clock -name CLK -period $period [get_ports CLK]

# The clock is ideal, so its pins see this transition and not the input one.
set_clock_transition 0.1 [get_clocks CLK]

# ---- inputs -------------------------------------------------------------------------

# Data comes from a register on the same clock. The least input delay is the
# clock-to-Q of such a register, about 0.5 ns for RDFF_1 at tt.
set_input_delay -clock CLK -max [expr {0.20 * $period}] [get_ports {D[*]}]
set_input_delay -clock CLK -min [expr {0.05 * $period}] [get_ports {D[*]}]

# RDFF_1 times RET against the CLK fall that launches it (hold_falling).
set_input_delay -clock CLK -clock_fall -max [expr {0.20 * $period}] [get_ports RET]
set_input_delay -clock CLK -clock_fall -min [expr {0.05 * $period}] [get_ports RET]

# FENCE, SLEEP_B and PULSE_B change only in the power-down and power-up
# orders, with CLK stopped, so they are held at their active-mode values.
set_case_analysis 0 [get_ports FENCE]
set_case_analysis 1 [get_ports SLEEP_B]
set_case_analysis 1 [get_ports PULSE_B]

set_input_transition 0.1 [all_inputs]

# ---- outputs ------------------------------------------------------------------------

set_output_delay -clock CLK -max [expr {0.20 * $period}] [get_ports {Q*}]
set_output_delay -clock CLK -min 0.0 [get_ports {Q*}]
set_load 0.01 [all_outputs]
