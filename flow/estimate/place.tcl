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
source $::env(ESTIMATE_RC)

# FLOORPLAN AND PLACEMENT
initialize_floorplan -utilization $::env(ESTIMATE_UTILIZATION) -aspect_ratio 1 -core_space 2 -site unithd
source $::env(ESTIMATE_TRACKS)
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $::env(ESTIMATE_DENSITY)
estimate_parasitics -placement

# REPAIR
repair_design
estimate_parasitics -placement
repair_timing -setup
repair_timing -hold
detailed_placement
estimate_parasitics -placement

write_db $::env(ESTIMATE_OUT)/lane_logic.odb
