# Runs a command under bash's time, passes its output through and prints its
# user and system cpu as cpu_s, for benches whose time is Icarus's or
# OpenROAD's and so is counted apart from the whole-circuit cycles.
if {[llength $argv] == 0} {
    puts stderr "usage: tclsh timed.tcl COMMAND ARGUMENT..."
    exit 1
}

set env(TIMED_FILE) [file join [pwd] .timed.[pid]]
set status 0
if {[catch {
    exec bash -c {TIMEFORMAT='%3U %3S'; { time "$@" 2>&3; } 3>&2 2>"$TIMED_FILE"} \
        timed {*}$argv >@ stdout 2>@ stderr
} message options]} {
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] ne "CHILDSTATUS"} {
        file delete $env(TIMED_FILE)
        puts stderr "timed: $message"
        exit 1
    }
    set status [lindex $error_code 2]
}

# bash's time line, user then system seconds
set channel [open $env(TIMED_FILE)]
set times [string trim [read $channel]]
close $channel
file delete $env(TIMED_FILE)
if {![regexp {^([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)$} $times -> user system]} {
    puts stderr "timed: no time read from bash ($times)"
    exit 1
}
puts [format "cpu_s = %.3f" [expr {$user + $system}]]
exit $status
