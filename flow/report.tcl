# Sign-off figures of the routed block at one Liberty corner, into FLOW_REPORT

set corner $::env(FLOW_CORNER)
switch $corner {
    slow { set liberty $::env(SLOW_LIB_FILES) }
    fast { set liberty $::env(FAST_LIB_FILES) }
    tt { set liberty $::env(TT_LIB_FILES) }
    default { error "unknown corner $corner" }
}
set results $::env(RESULTS_DIR)

# design
# Every corner reads the flow's own extraction, at nominal RC.
foreach file $liberty { read_liberty $file }
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

set report [open $::env(FLOW_REPORT) w]
puts $report "foyfront_logic sign-off report"
puts $report "corner $corner"
foreach file $liberty { puts $report "liberty [file tail $file]" }

if {$corner in {slow fast}} {
    # timing
    sta::redirect_string_begin
    check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops \
        -generated_clocks -no_output_delay
    set warnings [string trim [sta::redirect_string_end]]
    puts $warnings
    puts $report "constraint_warnings [llength [split $warnings \n]]"
    # The fanout count crashes OpenSTA here, and no fanout limit is set.
    set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
    puts $report "electrical_violations $electrical"
    puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
    puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
} else {
    # power at 160 MHz
    # Every net but the clock toggles 0.125 times a cycle, twice in each
    # 16-tick conversion, as the phases and the comparator inputs do.
    set activity 0.125
    set_power_activity -global -activity $activity
    puts $report "activity $activity"
    puts $report "power_mw [format %.4f [expr {1e3 * [lindex [sta::design_power [sta::cmd_scene]] 3]}]]"

    # area
    lassign [ord::get_die_area] x0 y0 x1 y1
    puts $report "die_area_um2 [format %.1f [expr {($x1 - $x0) * ($y1 - $y0)}]]"
    puts $report "cell_area_um2 [format %.1f [expr {1e12 * [rsz::design_area]}]]"

    # layout
    # An empty marker file is a clean check, so a file with text but no
    # marker is refused.
    set markers $::env(REPORTS_DIR)/6_final_drc.rpt
    file delete $markers
    drt::check_drc -output_file $markers
    set text [read [set file [open $markers]]]
    close $file
    set drc [regexp -all -line {^\s*violation type:} $text]
    if {$drc == 0 && [string trim $text] ne ""} { error "$markers holds text but no marker" }
    puts $report "drc_violations $drc"

    puts $report "antenna_violations [check_antennas -report_file $::env(REPORTS_DIR)/6_final_antennas.log]"

    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial]} continue
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
    }
    puts $report "unrouted_nets $unrouted"
}

puts $report "end of report"
close $report
