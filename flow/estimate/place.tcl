# PLATFORM
read_lef $::env(ESTIMATE_TECH_LEF)
read_lef $::env(ESTIMATE_CELL_LEF)
define_corners {*}[dict keys $::env(ESTIMATE_LIBERTIES)]
dict for {corner liberty} $::env(ESTIMATE_LIBERTIES) {
    read_liberty -corner $corner $liberty
}
read_verilog $::env(ESTIMATE_OUT)/lane_logic.v
link_design lane_logic
read_sdc $::env(ESTIMATE_SDC)
set_dont_use $::env(ESTIMATE_DONT_USE)
# The word enable reaches every word register, and without a fanout limit repair_design buffers it
# as a chain
set_max_fanout 16 [current_design]
source $::env(ESTIMATE_RC)

# FLOORPLAN AND PLACEMENT
initialize_floorplan -utilization $::env(ESTIMATE_UTILIZATION) -aspect_ratio 1 -core_space 2 -site unithd
source $::env(ESTIMATE_TRACKS)
# As the platform's timing-driven placement does, the buffers from synthesis go, and repair buffers
# the nets again where the cells are.
remove_buffers
# The pins go where a first placement without them puts the cells that they reach
global_placement -density $::env(ESTIMATE_DENSITY) -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $::env(ESTIMATE_DENSITY) -timing_driven
estimate_parasitics -placement

# REPAIR
# Timing is repaired on the legal placement, as the platform's flow does after clock tree
# synthesis, since legalising the global placement moves cells far enough to undo the repair. The
# setup repair aims at a margin, which the legalisation after it partly takes back.
repair_design
detailed_placement
estimate_parasitics -placement
repair_timing -setup -setup_margin 0.15 -repair_tns 100
repair_timing -hold
detailed_placement
estimate_parasitics -placement

write_db $::env(ESTIMATE_OUT)/lane_logic.odb

# FLOPS
# Their names, which the estimate checks against the registers of the RTL
set flops [open $::env(ESTIMATE_OUT)/flops.txt w]
foreach cell [get_cells *] {
    if {[string match "sky130_fd_sc_hd__*df*" [get_property $cell ref_name]]} {
        puts $flops [get_full_name $cell]
    }
}
close $flops
