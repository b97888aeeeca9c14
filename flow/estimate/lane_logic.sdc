# CLOCKS
# clk250 is t8 / 2 from the demux and clocks every flop but the watchdog's, which run on the die
# phase ph_ref. Neither clock is divided inside the lane.
create_clock -name clk250 -period 4.0 [get_ports clk250]
create_clock -name ph_ref -period 2.0 [get_ports ph_ref]
set_clock_groups -asynchronous -group clk250 -group ph_ref

# ENABLED REGISTERS
# A flop is named by its module instance's path and its register, joined by dots, with a suffix of
# the flop type.
# The word registers load only on the clk250 edges where word_enable is true, every second edge,
# and the tick registers only on the ph_ref edges where the watchdog's tick and its copy are true,
# every eighth.
# A test proves that each register named here holds while its enable is false.
set vote_registers {u_deser2.newer_early* u_deser2.newer_late* u_deser2.older_early* u_deser2.older_late*
    u_deser2.older_halves*}
set word_registers {u_deser2.newer_tail* u_deser2.word* u_deser2.early* u_deser2.late* u_cdr_filter.*
    u_rotator_map.* u_dl_cal.* u_prbs.* u_sequencer.* u_regs.* u_force.* heartbeat_count*}
set tick_registers {u_watchdog.u_beat.* u_watchdog.u_ack.* u_watchdog.beat_before* u_watchdog.ack_before*
    u_watchdog.armed* u_watchdog.quiet* u_watchdog.force_code*}

proc registers {patterns} {
    set cells {}
    foreach pattern $patterns {
        set matched [get_cells -quiet "${pattern}\$_DFF*"]
        if {[llength $matched] == 0} {
            error "no register matches $pattern"
        }
        lappend cells {*}$matched
    }
    return $cells
}

set vote [registers $vote_registers]
set word [registers $word_registers]
set tick [registers $tick_registers]

# MULTICYCLE PATHS
# A path from a word register to a word register has two clk250 cycles, and one between tick
# registers has eight ph_ref cycles. Every other path, into or out of the single-cycle registers
# (the word phase, the older demux word, the strobe and the reset synchronisers), has one cycle.
set_multicycle_path -setup 2 -from [concat $vote $word] -to [concat $vote $word]
set_multicycle_path -hold 1 -from [concat $vote $word] -to [concat $vote $word]
set_multicycle_path -setup 8 -from $tick -to $tick
set_multicycle_path -hold 7 -from $tick -to $tick

group_path -name vote -from $vote
group_path -name word -from $word
group_path -name tick -from $tick

# DEMUX WORDS
# The demux launches d250 after the falling clk250 edge. Its launch delays come from the demux
# bench (clean-clone CI run of commit 4242826). The estimate sets them for each library before
# reading this file, and the defaults span both ends.
if {![info exists d250_launch_min]} { set d250_launch_min 0.0756 }
if {![info exists d250_launch_max]} { set d250_launch_max 0.1509 }
set_input_delay -clock clk250 -clock_fall -min $d250_launch_min [get_ports {d250[*]}]
set_input_delay -clock clk250 -clock_fall -max $d250_launch_max [get_ports {d250[*]}]
group_path -name d250 -from [get_ports {d250[*]}]

# REGISTER PORT
# The host writes on the rising clk125 strobe. The strobe leaves a flop on a clk250 edge between
# two word edges, so the port has one clk250 cycle to the word register that takes it.
set_input_delay -clock clk250 0.0 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]

# ASYNCHRONOUS INPUTS
# The detectors and t9_div change at any time and enter through two-flop synchronisers. rst_n is
# asserted asynchronously and released through reset synchronisers.
set_false_path -from [get_ports {pd_fine pd_coarse t9_div rst_n}]

# OUTPUTS
# Every output leaves a flop, except dl_code, which adds the watchdog's gate, and goes to the
# rotator, the delay line, the CTLE or the word's consumer. None is constrained here.

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
