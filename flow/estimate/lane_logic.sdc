# CLOCKS
# clk250 is t8 / 2 from the demux. The 125 MHz logic runs on a divider flop's output, and the
# watchdog's tick on ph_ref / 8, both register outputs.
create_clock -name clk250 -period 4.0 [get_ports clk250]
create_generated_clock -name clk125 -source [get_ports clk250] -divide_by 2 [get_pins {u_deser2.divider$_DFF_PN0_/Q}]
create_clock -name ph_ref -period 2.0 [get_ports ph_ref]
create_generated_clock -name tick -source [get_ports ph_ref] -divide_by 8 [get_pins {u_watchdog.divider[2]$_DFF_PN0_/Q}]
set_clock_groups -asynchronous -group {clk250 clk125} -group {ph_ref tick}

# DEMUX WORDS
# The demux launches d250 after the falling clk250 edge. Its launch delays come from the demux
# bench (clean-clone CI run of commit 4242826). The estimate sets them for each library before
# reading this file, and the defaults span both ends.
if {![info exists d250_launch_min]} { set d250_launch_min 0.0756 }
if {![info exists d250_launch_max]} { set d250_launch_max 0.1509 }
set_input_delay -clock clk250 -clock_fall -min $d250_launch_min [get_ports {d250[*]}]
set_input_delay -clock clk250 -clock_fall -max $d250_launch_max [get_ports {d250[*]}]

# REGISTER PORT
# The host writes on clk125, from its own registers.
set_input_delay -clock clk125 0.0 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]

# ASYNCHRONOUS INPUTS
# The detectors and t9_div change at any time and enter through two-flop synchronisers. rst_n is
# asserted asynchronously and released through reset synchronisers.
set_false_path -from [get_ports {pd_fine pd_coarse t9_div rst_n}]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
