# Counter constraints

current_design swallow_counters

# PO from the prescaler, 1 GHz divided by 4
set clk_period 4.0
create_clock -name po -period $clk_period [get_ports clk]

# Port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {ch[*] resetn pd hold refclk updn}]
set_load 0.005 [get_ports {div5 fb arm lock}]

# DIV5 must settle within 1.5 ns of the clock pin, so that it reaches the
# prescaler before the next decision half period. An early DIV5 acts on the
# next prescaler period too, so the same value as a hold bound is harmless.
set_output_delay 2.5 -clock po [get_ports div5]

# The loop absorbs FB's fixed delay as phase, so FB only has to stay well
# inside one PO period. ARM and LOCK are held to the same bound.
set_output_delay 2.0 -clock po [get_ports {fb arm lock}]

# The channel word, REF and the PFD's UP or DN are asynchronous to PO and are
# taken in by synchronisers. The input delay only keeps the ports from being
# reported as unconstrained.
set_input_delay 0 -clock po [get_ports {ch[*] resetn pd hold refclk updn}]
set_false_path -from [get_ports {ch[*] refclk updn}]

# RESETN, PD and HOLD assert asynchronously, and their release is
# synchronised inside the counters, so only paths after the synchronisers
# are timed
set_false_path -from [get_ports {resetn pd hold}]
