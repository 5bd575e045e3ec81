set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# worst slack over both corners, recovery and removal included
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [worst_slack -max -corner $corner]
    lappend hold [worst_slack -min -corner $corner]
}
foreach slack [concat $setup $hold] {
    if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
        puts stderr "flow: no constrained path ($slack)"
        exit 1
    }
}
puts [format "setup slack %.3f ns at slow, %.3f ns at fast" {*}$setup]
puts [format "hold slack %.3f ns at slow, %.3f ns at fast" {*}$hold]

# violations left by the detailed router, the antenna check and KLayout's DRC
set route 0
set report [open $reports/5_route_drc.rpt]
foreach line [split [read $report] "\n"] {
    if { [string match "violation type:*" [string trim $line]] } { incr route }
}
close $report
set antenna [check_antennas]
if { ![file exists $reports/6_drc.lyrdb] } {
    puts stderr "flow: no DRC report"
    exit 1
}
set count [open $reports/6_drc_count.rpt]
set drc [string trim [read $count]]
close $count
if { ![string is integer -strict $drc] } {
    puts stderr "flow: unreadable DRC count ($drc)"
    exit 1
}
puts "violations: $route routing, $antenna antenna, $drc DRC"

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "violations = [expr { $route + $antenna + $drc }]"
