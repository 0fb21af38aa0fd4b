# coarse_lock simulates 70 clock cycles of the whole readout (70 us)
set lock_cycles 70
set lock_corners 4

proc number_in {path name {zero_allowed 0}} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "$path: no $name"
    }
    if {![string is double -strict $value] || $value < 0 || ($value == 0 && !$zero_allowed)} {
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

# Icarus and OpenROAD time does not scale with ngspice's between machines, so
# the logic benches print their own cpu_s and are counted apart in seconds,
# their reruns under planted faults too
proc apart_seconds {folder} {
    set logs [concat \
        [glob -nocomplain [file join $folder spec logic_* * command.log]] \
        [glob -nocomplain [file join $folder faults * run spec logic_* * command.log]]]
    set total 0.0
    foreach log [lsort $logs] {
        set total [expr {$total + [number_in $log cpu_s 1]}]
    }
    return $total
}

# user and system seconds from bash's time, against the cycle of the folder
# that holds coarse_lock, with the logic of the run's own folder apart
proc budget {name folder run_folder user system wall} {
    foreach {label value} [list user $user system $system wall $wall] {
        if {![string is double -strict $value] || $value < 0} {
            error "$label time '$value' is no number of seconds"
        }
    }
    set cycle [cycle_seconds $folder]
    set apart [apart_seconds $run_folder]
    set cpu [expr {$user + $system}]
    if {$apart > $cpu} {
        error "logic cpu of $apart s exceeds the run's $cpu s"
    }
    set minutes [expr {int($wall) / 60}]
    set seconds [expr {int($wall) % 60}]
    return [format "cpu of signoff run %s: %.1f core-minutes, %.0f whole-circuit cycles of %.2f s and %.0f s of logic apart, %d min %02d s wall" \
        $name [expr {$cpu / 60.0}] [expr {($cpu - $apart) / $cycle}] $cycle $apart $minutes $seconds]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh budget.tcl CONFIG LOCK_FOLDER RUN_FOLDER USER SYSTEM WALL"
        exit 1
    }
    if {[catch {puts [budget {*}$argv]} message]} {
        puts stderr "budget: $message"
        exit 1
    }
}
