# the routed canceller at one corner, with only that corner's Liberty loaded:
# openroad -exit sta.tcl, with STA_CORNER, STA_LIBS, STA_ODB, STA_SPEF, STA_SDC
# and STA_REPORT set

foreach name {STA_CORNER STA_LIBS STA_ODB STA_SPEF STA_SDC STA_REPORT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}

foreach lib $env(STA_LIBS) {
    read_liberty $lib
}
read_db $env(STA_ODB)
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $env(STA_SPEF)

# nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}

set report $env(STA_REPORT)
set channel [open $report w]
puts $channel "corner $env(STA_CORNER)"
puts $channel "unrouted nets $unrouted"
close $channel

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
check_setup -verbose >> $report
report_parasitic_annotation -report_unannotated >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
