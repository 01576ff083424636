# ------------------------------------------------------------------------------
# timing_latch.sdc : constraints of the latch timing cases
# ------------------------------------------------------------------------------

create_clock -name CLK -period 10.0 [get_ports CLK]
set_input_delay -clock CLK -max 2.0 [get_ports D]
set_input_delay -clock CLK -min 0.5 [get_ports D]
set_input_delay -clock CLK -clock_fall -max 2.0 [get_ports RET]
set_input_delay -clock CLK -clock_fall -min 0.5 [get_ports RET]
set_case_analysis 0 [get_ports FENCE]
set_input_transition 0.1 [all_inputs]
set_output_delay -clock CLK -max 2.0 [get_ports Q]
set_output_delay -clock CLK -min 0.0 [get_ports Q]
set_load 0.01 [all_outputs]
