# ctrl timing constraints

current_design ctrl

# Define the 80 MHz clock
set clk_period 12.5
create_clock -name CLK -period $clk_period [get_ports CLK]

# Derate every cell and net by 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive CLK, EN and MODE13 from 50 ohm (0.05 kohm) with 100 ps edges, as the converter benches do
set_drive 0.05 [get_ports {CLK EN MODE13}]
set_input_transition 0.1 [get_ports {CLK EN MODE13}]

# Drive DEC and PG from a small gate (the comparator's latch, the good detector)
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {DEC PG}]

# Load every output with about 10 fF of switch gates and wire
set_load 0.010 [all_outputs]

# Take DEC as valid 3 ns after the rising edge and held until the next one.
# The fire gate and the trim registers both capture it at the falling edge.
set_input_delay -clock CLK -max 3.0 [get_ports DEC]
set_input_delay -clock CLK -min 0.0 [get_ports DEC]

# Bound the reset release instead of timing it against CLK, because EN and PG
# are asynchronous. The counter tolerates a release anywhere in the cycle as
# long as every register sees it within 5 ns, well inside one period, so there
# is no removal check either.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {EN PG}] -to [get_pins */RESET_B]
set_false_path -hold -from [get_ports {EN PG}]

# Leave MODE13 without a delay, because it is static and has no load in this netlist

# Settle S0 to S3 within 2 ns of the falling edge for the non-overlap generators.
# Nothing downstream is clocked, so the outputs need no hold margin.
set_output_delay -clock CLK -clock_fall -max [expr {$clk_period - 2.0}] [get_ports {S[*]}]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports {S[*]}]

# Settle the trim, CAL, PRE and READY within 5 ns of the falling edge
set_output_delay -clock CLK -clock_fall -max [expr {$clk_period - 5.0}] [get_ports {T[*] CAL PRE READY}]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports {T[*] CAL PRE READY}]
