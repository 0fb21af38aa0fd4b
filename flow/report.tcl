# figures of a run of flow/run.tcl: tclsh flow/report.tcl WORKDIR

set flow_corners {slow fast}
set flow_logs [file join logs ihp-sg13g2 canceller base]

proc read_text {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The last line that holds key is parsed by pattern, whose one group must be
# a plain decimal number. A key that is missing or a line that does not parse
# is an error.
proc last_value {path text key pattern} {
    set line {}
    foreach candidate [split $text "\n"] {
        if {[string first $key $candidate] >= 0} {
            set line [string trim $candidate]
        }
    }
    if {$line eq {}} {
        error "$path: no line with '$key'"
    }
    if {![regexp -- $pattern $line -> value] ||
        ![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        error "$path: cannot read '$line'"
    }
    return $value
}

# slack and unrouted nets of one corner's report from flow/sta.tcl
proc corner_figures {corner path} {
    set text [read_text $path]
    if {![regexp -line {^corner (\S+)$} $text -> named] || $named ne $corner} {
        error "$path: not the report of corner $corner"
    }
    dict create \
        setup [last_value $path $text "worst slack max" {^worst slack max (\S+)$}] \
        hold [last_value $path $text "worst slack min" {^worst slack min (\S+)$}] \
        unrouted [last_value $path $text "unrouted nets" {^unrouted nets ([0-9]+)$}]
}

# reports: a dictionary of corner and report, every corner of the flow present
proc flow_figures {reports route_log time_file} {
    foreach corner $::flow_corners {
        if {![dict exists $reports $corner]} {
            error "no report for corner $corner"
        }
    }
    set setup {}
    set hold {}
    # every session counts the same nets, so the largest count is kept
    set unrouted 0
    dict for {corner path} $reports {
        set figures [corner_figures $corner $path]
        lappend setup [dict get $figures setup]
        lappend hold [dict get $figures hold]
        set unrouted [expr {max($unrouted, [dict get $figures unrouted])}]
    }

    # the detailed router's last iteration and the antenna check after it
    set text [read_text $route_log]
    set drc [last_value $route_log $text DRT-0199 {Number of violations = ([0-9]+)\.$}]
    set antenna [last_value $route_log $text ANT-0002 {Found ([0-9]+) net violations\.$}]

    # user and system seconds from bash's time
    set times [string trim [read_text $time_file]]
    if {![regexp {^([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)$} $times -> user system]} {
        error "$time_file: cannot read '$times' as user and system seconds"
    }

    return [list \
        setup_slack_ns [format %.4f [tcl::mathfunc::min {*}$setup]] \
        hold_slack_ns [format %.4f [tcl::mathfunc::min {*}$hold]] \
        route_violations [expr {$drc + $antenna + $unrouted}] \
        cpu_s [format %.1f [expr {$user + $system}]]]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/report.tcl WORKDIR"
        exit 1
    }
    set work [lindex $argv 0]
    set reports [dict create]
    foreach corner $flow_corners {
        dict set reports $corner [file join $work sta $corner.rpt]
    }
    if {[catch {flow_figures $reports [file join $work $flow_logs 5_2_route.log] \
            [file join $work cpu_time.txt]} figures]} {
        puts stderr "report: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
