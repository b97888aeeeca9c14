yosys -import

set liberty $::env(ESTIMATE_LIBERTY)
set dont_use {}
foreach pattern $::env(ESTIMATE_DONT_USE) {
    lappend dont_use -dont_use $pattern
}

# The cells' ports and directions, for the checks after mapping
read_liberty -lib $liberty
read_rtlil $::env(ESTIMATE_OUT)/coarse.il

# The hierarchy stays, so that a flop's name after OpenROAD flattens the netlist is its module
# instance's path and the register it holds, which the constraints find by pattern.
script $::env(ESTIMATE_OUT)/flop_names.ys

# MAPPING
# The enable must stay the last gate ahead of the flop: an enabled flop with a reset becomes an
# inverting multiplexer cell, which ABC leaves in place and which is faster than a plain one, a flop
# that holds the inverse and an inverter after it. One without a reset maps to a flop with an enable
# pin.
techmap -map [file dirname [info script]]/enable_flops.v
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
# ABC maps for delay and sizes its own cells, its inputs driven as by a small buffer
abc -D $::env(ESTIMATE_ABC_DELAY_PS) -constr [file dirname [info script]]/abc.constr -liberty $liberty {*}$dont_use
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X

# CHECKS AND NETLIST
check -assert -mapped
tee -o $::env(ESTIMATE_OUT)/synthesis_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(ESTIMATE_OUT)/lane_logic.v
