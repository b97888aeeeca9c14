yosys -import

set liberty $::env(ESTIMATE_LIBERTY)
set dont_use {}
foreach pattern $::env(ESTIMATE_DONT_USE) {
    lappend dont_use -dont_use $pattern
}

# ELABORATION
# The cells' ports and directions, for the checks after mapping
read_liberty -lib $liberty
read_slang {*}$::env(ESTIMATE_RTL) --top lane_logic
hierarchy -check -top lane_logic
synth -top lane_logic -flatten

# Registers are named after the signal they hold, so that the constraints can find them by pattern
yosys rename -wire
opt -purge

# MAPPING
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -D $::env(ESTIMATE_PERIOD_PS) -liberty $liberty {*}$dont_use
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X

# CHECKS AND NETLIST
check -assert -mapped
tee -o $::env(ESTIMATE_OUT)/synthesis_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(ESTIMATE_OUT)/lane_logic.v
