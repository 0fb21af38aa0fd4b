package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. flow report.tcl]
source $script
set cases [file join $here cases]
set scratch [makeDirectory flow_scratch]

proc case {name} {
    file join $::cases $name
}

proc figures {slow fast {route flow_route.log} {times flow_cpu_time.txt}} {
    flow_figures [dict create slow [case $slow] fast [case $fast]] [case $route] [case $times]
}

# known answers
test flow-known {setup from slow, hold from fast, violations summed} -body {
    figures flow_slow.rpt flow_fast.rpt
} -result {setup_slack_ns 12.5000 hold_slack_ns 0.1448 route_violations 4 cpu_s 65.2}
test flow-order {the corners given in the other order give the same worst} -body {
    flow_figures [dict create fast [case flow_fast.rpt] slow [case flow_slow.rpt]] \
        [case flow_route.log] [case flow_cpu_time.txt]
} -result {setup_slack_ns 12.5000 hold_slack_ns 0.1448 route_violations 4 cpu_s 65.2}
test flow-negative {a negative hold slack stays negative} -body {
    dict get [figures flow_slow.rpt flow_fast_negative.rpt] hold_slack_ns
} -result -0.0213
test flow-routed {without unrouted nets, router and antenna violations alone} -body {
    dict get [figures flow_slow.rpt flow_fast_negative.rpt] route_violations
} -result 3

# missing and garbled inputs
test flow-report-missing {a corner's report that is not there fails} -body {
    figures flow_slow.rpt flow_absent.rpt
} -returnCodes error -match glob -result {*flow_absent.rpt: no such file}
test flow-corner-missing {a corner left out fails} -body {
    flow_figures [dict create slow [case flow_slow.rpt]] [case flow_route.log] [case flow_cpu_time.txt]
} -returnCodes error -result {no report for corner fast}
test flow-corner-swapped {a report of the other corner fails} -body {
    figures flow_fast.rpt flow_slow.rpt
} -returnCodes error -match glob -result {*flow_fast.rpt: not the report of corner slow}
test flow-garbled {a slack that is no number fails} -body {
    figures flow_garbled.rpt flow_fast.rpt
} -returnCodes error -match glob -result {*flow_garbled.rpt: cannot read 'worst slack max 39#.9202'}
test flow-route-missing {a route log that is not there fails} -body {
    figures flow_slow.rpt flow_fast.rpt flow_absent.log
} -returnCodes error -match glob -result {*flow_absent.log: no such file}
test flow-router-missing {a route log without the router's count fails} -body {
    figures flow_slow.rpt flow_fast.rpt flow_slow.rpt
} -returnCodes error -match glob -result {*flow_slow.rpt: no line with 'DRT-0199'}
test flow-time-garbled {a time file that is not two numbers fails} -body {
    figures flow_slow.rpt flow_fast.rpt flow_route.log flow_slow.rpt
} -returnCodes error -match glob -result {*flow_slow.rpt: cannot read 'corner slow*' as user and system seconds}

# the command
test flow-command {an empty work folder fails with a message} -body {
    exec tclsh $script $scratch
} -returnCodes error -match glob -result {report: *slow.rpt: no such file}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
