yosys -import

set liberty $::env(ESTIMATE_LIBERTY)
set dont_use {}
foreach pattern $::env(ESTIMATE_DONT_USE) {
    lappend dont_use -dont_use $pattern
}

# The cells' ports and directions, for the checks after mapping
read_liberty -lib $liberty
read_rtlil $::env(ESTIMATE_OUT)/coarse.il

# Each flop is named after the register it holds in its module, and flattening puts its module
# instance's path ahead, which the constraints find by pattern. ABC then maps each path whole from
# register to register, where the module inputs would hide how late a signal comes.
script $::env(ESTIMATE_OUT)/flop_names.ys
flatten

# MAPPING
# The enable must stay the last gate ahead of the flop: an enabled flop becomes an inverting
# multiplexer cell, which ABC leaves in place and which is faster than a plain one, of the inverted
# next value and the flop's own inverted output. ABC folds the inversion into the logic ahead. A
# flop that sets becomes one that resets and holds the inverse, since those that set are slower.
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
