# begonia-therm logic constraints

current_design begonia_logic

# host clock, 4 MHz
create_clock -name clk -period 250 [get_ports clk]

# Tap p0 clocks the period counter. 20 ns is below the shortest ring period
# (ten stage delays, about 21 ns at ff and 125 C).
create_clock -name ring -period 20 [get_ports {phase[0]}]

# The counter is read only after the ring has stopped.
set_clock_groups -asynchronous -group {clk} -group {ring}

# host settings, held while a reading runs
set_input_delay 50 -clock clk [get_ports {trim_in[*] cal expected[*]}]

# Asynchronous inputs. en clears the logic at once and its rise passes the wake
# synchronizer, start, tinp and tinn pass two flops each, and sign and the held
# taps are read only once both comparator outputs have been seen risen.
set_false_path -from [get_ports {en start tinp tinn sign phase[1] phase[2] phase[3] phase[4]}]

# outputs to the host and to the analog block
set_output_delay 50 -clock clk [all_outputs]

# derate every path by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
