# coarse_lock simulates 70 clock cycles of the whole readout (70 us)
set lock_cycles 70
set lock_corners 4

proc number_in {path name} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "$path: no $name"
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "$path: $name = $value is no positive number"
    }
    return $value
}

# mean cpu of one whole-circuit cycle over the corners of a run's coarse_lock
proc cycle_seconds {folder} {
    set runs [lsort [glob -nocomplain -type d [file join $folder spec coarse_lock *]]]
    if {[llength $runs] < $::lock_corners} {
        error "$folder: coarse_lock runs found at [llength $runs] of $::lock_corners corners"
    }
    set total 0.0
    foreach run $runs {
        set total [expr {$total + [number_in [file join $run post.log] cpu_s]}]
    }
    return [expr {$total / [llength $runs] / $::lock_cycles}]
}

# user and system seconds from bash's time, against the cycle of a run's folder
proc budget {name folder user system wall} {
    foreach {label value} [list user $user system $system wall $wall] {
        if {![string is double -strict $value] || $value < 0} {
            error "$label time '$value' is no number of seconds"
        }
    }
    set cycle [cycle_seconds $folder]
    set cpu [expr {$user + $system}]
    set minutes [expr {int($wall) / 60}]
    set seconds [expr {int($wall) % 60}]
    return [format "cpu of signoff run %s: %.1f core-minutes, %.0f whole-circuit cycles of %.2f s, %d min %02d s wall" \
        $name [expr {$cpu / 60.0}] [expr {$cpu / $cycle}] $cycle $minutes $seconds]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh budget.tcl CONFIG FOLDER USER SYSTEM WALL"
        exit 1
    }
    if {[catch {puts [budget {*}$argv]} message]} {
        puts stderr "budget: $message"
        exit 1
    }
}
