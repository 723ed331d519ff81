current_design tayra_logic

set reference_period 2500
# fb: the ring's clamp at ff (7.77 GHz, range bench) divided by the least N of 6, about 1.3 GHz
set feedback_period 770

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name fb -period $feedback_period [get_ports fb]

# the two clocks are asynchronous, and the Gray copy of the count is their only crossing.
# bound its bits to one feedback period so that a sample is off by one edge at most, with no hold check.
set_max_delay -from [get_clocks fb] -to [get_clocks clk] -ignore_clock_latency $feedback_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]

# the reset is released on clk, and the feedback-domain flops may leave it at any phase of fb
set_false_path -from [get_clocks clk] -to [get_clocks fb]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

set bus_inputs [get_ports {bus_write bus_address* bus_write_data* rst_n}]
set_input_delay -clock clk -max 1000 $bus_inputs
set_input_delay -clock clk -min 50 $bus_inputs

# early leaves the reference-clocked sampler one clock-to-output after the edge
set_input_delay -clock clk -max 150 [get_ports early]
set_input_delay -clock clk -min 20 [get_ports early]

set analog_outputs [get_ports {bias_enable pump_enable band* code* divide*}]
set host_outputs [get_ports {bus_read_data* locked tracking lock_lost cal_failed gain_step*}]
set_output_delay -clock clk -max 500 $analog_outputs
set_output_delay -clock clk -min 0 $analog_outputs
set_output_delay -clock clk -max 1000 $host_outputs
set_output_delay -clock clk -min 0 $host_outputs
