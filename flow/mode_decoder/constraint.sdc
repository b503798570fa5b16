current_design mode_decoder

# the pins are static, so a virtual clock only bounds the settling time; 10 ns from a pin to an
# output is a tenth of the 100 ns that code 10 must last before the disable is asserted
create_clock -name static_pins -period 20
set_input_delay 0 -clock static_pins [all_inputs]
set_output_delay -max 10 -clock static_pins [all_outputs]
set_output_delay -min 0 -clock static_pins [all_outputs]

set_input_transition 1 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
