# gp_fll constraints

current_design gp_fll

# Create the clocks
create_clock -name refclk -period 1000 [get_ports REFCLK]

# CK is PH0, 4 MHz at the best code. The search also tries codes up to 31,
# where PH0 runs near 5.6 MHz at the fast corner, so CK is timed at 8 MHz.
create_clock -name ck -period 125 [get_ports CK]

# The domains meet only through two-flop synchronisers, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks ck]

# Apply the 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports RESETN]
set_load 0.02 [all_outputs]

# Set port delays, a fifth of the clock period
set_input_delay -clock refclk -max 200 [get_ports RESETN]
set_input_delay -clock refclk -min 0 [get_ports RESETN]
set_output_delay -clock refclk -max 200 [get_ports {TRIM[*] LOCKED}]
set_output_delay -clock refclk -min 0 [get_ports {TRIM[*] LOCKED}]

# RESETN clears both domains, so its delay is also given against CK.
set_input_delay -clock ck -max 25 -add_delay [get_ports RESETN]
set_input_delay -clock ck -min 0 -add_delay [get_ports RESETN]
