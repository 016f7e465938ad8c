current_design digital

# master clock, 6.4 MHz
create_clock -name clk -period 156.25 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# comparator latch
# bs moves 2 to 10 ns after clk rises: ph1 rises one non-overlap gap (2.2 to 4.3 ns) after clk,
# then the StrongARM and its SR latch resolve
set_input_delay -clock clk -max 10.0 [get_ports bs]
set_input_delay -clock clk -min 2.0 [get_ports bs]

# tester pins, driven up to a quarter period after clk rises
set_input_delay -clock clk -max 40.0 [get_ports {rst_n test}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n test}]
set_input_transition 1.0 [get_ports {bs rst_n test}]

# chop_d to clkgen's retiming flop
# the flop clocks three kit gates after clk falls (78.1 ns after clk rises, plus up to 1 ns):
# the maximum is its setup time (0.84 ns at most, slow) and leaves the gates' delay as margin,
# the minimum takes the gates' 1 ns and its hold time (0.31 ns at most) against it
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports chop_d]
set_output_delay -clock clk -clock_fall -min -1.5 [get_ports chop_d]

# test switch drives and the test port, to kit buffers and the tester
set_output_delay -clock clk -max 10.0 [get_ports {ser_on short_on step_on tdone count[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {ser_on short_on step_on tdone count[*]}]
set_load 0.02 [all_outputs]
