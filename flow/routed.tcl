# Routing DRC, antenna violations and unrouted nets of the finished scan logic
foreach name {FLOW_ODB FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "routed.tcl: $name is not set"
        exit 1
    }
}

read_db $::env(FLOW_ODB)
set report [open $::env(FLOW_REPORT) w]

# routing DRC
# The router's own checker runs again on the final layout, fill cells and all. Its report lists
# one "violation type" entry for each violation and is empty when the layout is clean.
file delete $::env(FLOW_REPORT).drc
drt::check_drc -output_file $::env(FLOW_REPORT).drc

# antennas
set antenna_nets [check_antennas -report_file $::env(FLOW_REPORT).antenna]
puts $report "antenna_nets = $antenna_nets"

# unrouted nets
# A signal net with two or more pins and no wire is unrouted. Single-pin nets are the unused
# outputs of multi-output cells and need no wire.
set unrouted 0
set routed 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts $report "unrouted [$net getName]"
        incr unrouted
    } else {
        incr routed
    }
}
puts $report "routed_nets = $routed"
puts $report "unrouted_nets = $unrouted"
close $report
