# Routed kabrbl_ctrl at one Liberty corner

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Stop if the enable gates, and so their checks, are gone
set gates [llength [get_cells -hierarchical *_gate]]
if {$gates != 18} {
    error "found $gates enable gates, 18 expected"
}

# Report the worst paths of each kind
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count signal nets that carry no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "flow: unrouted net [$net getName]"
    }
}

puts "flow result: setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "flow result: hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "flow result: unrouted_nets $unrouted"
puts "flow result: antenna_violations [check_antennas]"
