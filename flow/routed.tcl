# unrouted signal nets (two or more pins and no wire) and the core area, from the final database
read_db $::env(RESULTS_DIR)/6_final.odb
set block [ord::get_db_block]

set unrouted 0
set report [open $::env(REPORTS_DIR)/6_routed.rpt w]
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts $report "unrouted net [$net getName]"
    }
}
puts $report "unrouted nets = $unrouted"

set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]
puts $report [format "core area = %.2f um2" $area]
close $report
