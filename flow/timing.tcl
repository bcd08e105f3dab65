# LAYOUT AT ONE CORNER
# One corner a session, because a generated clock's latency mixes corners in one session.
set corner $::env(TIMING_CORNER)
read_liberty $::env(TIMING_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(TIMING_DIR)/wake_sequencer_$corner.spef
write_spef $spef
read_spef $spef

# CONSTRAINT CHECK
# The forwarded clock's port is the only endpoint allowed to stay unconstrained.
with_output_to_variable setup_report {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
        -generated_clocks
}
puts $setup_report
set unconstrained 0
foreach line [split $setup_report "\n"] {
    if {[string match "Warning: There * unconstrained endpoint*" $line]} {
        set unconstrained 1
    } elseif {[string match "Warning:*" $line]} {
        error "constraint check: $line"
    } elseif {$unconstrained && [string trim $line] ne "" && [string trim $line] ne "clk_gated"} {
        error "constraint check: unconstrained endpoint [string trim $line]"
    }
}

# REPORTS
report_clock_properties
report_clock_latency -include_internal_latency
foreach delay {max min} {
    report_checks -path_delay $delay -group_path_count 5 -format full_clock_expanded \
        -fields {slew cap input_pins} -digits 3 > $::env(TIMING_DIR)/paths_${corner}_$delay.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max]]
puts [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -min]]
