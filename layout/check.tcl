# checks run on the saved layout in a fresh session, as sign-off reads it
cd $::env(LAYOUT_BUILD)
set cell $::env(LAYOUT_CELL)
load $cell

# netlists for LVS and for simulation, capacitance only
extract all
ext2spice lvs
ext2spice -o ${cell}_lvs.spice
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ${cell}_merged.spice

# design rules
drc style drc(full)
drc euclidean on
select top cell
drc check
drc catchup
set errors [drc listall why]
set count 0
set report [open ${cell}_drc.txt w]
foreach {why boxes} $errors {
    incr count [llength $boxes]
    puts $report "[llength $boxes] $why"
    foreach b [lrange $boxes 0 4] {
        puts $report "    [lmap v $b {expr {$v * 0.005}}]"
    }
}
puts $report "total $count"
close $report
puts "DRC errors: $count"

quit -noprompt
