package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench common budget.tcl]
source $script
set scratch [makeDirectory budget_scratch]
set lock [file join $here cases budget]
set plain [makeDirectory budget_plain]

# a copy of the four-corner case, each corner's post log passed through a map
proc copy_case {name map} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::lock spec] [file join $folder spec]
    foreach path [glob [file join $folder spec coarse_lock * post.log]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [string map $map $text]
        close $channel
    }
    return $folder
}

# known answer: cpu_s of 745, 755, 780 and 800 s make a cycle of 11 s
test budget-known {9020 s of user and system cpu are 820 cycles} -body {
    budget signoff/readout.toml $lock $plain 8870.5 149.5 1157.3
} -result {cpu of signoff run signoff/readout.toml: 150.3 core-minutes, 820 whole-circuit cycles of 11.00 s and 0 s of logic apart, 19 min 17 s wall}
test budget-system {system time counts with user time} -body {
    budget signoff/readout.toml $lock $plain 8870.5 0 1157.3
} -result {cpu of signoff run signoff/readout.toml: 147.8 core-minutes, 806 whole-circuit cycles of 11.00 s and 0 s of logic apart, 19 min 17 s wall}
test budget-doubled {twice the coarse_lock cpu halves the cycles} -body {
    budget signoff/readout.toml [copy_case doubled {745.0 1490.0 755.0 1510.0 780.0 1560.0 800.0 1600.0}] $plain 8870.5 149.5 1157.3
} -result {cpu of signoff run signoff/readout.toml: 150.3 core-minutes, 410 whole-circuit cycles of 22.00 s and 0 s of logic apart, 19 min 17 s wall}

# logic benches counted apart: 41.5, 1.5 and 150 s, and 37 s under a fault
test budget-apart {230 s of logic leave 8790 s, 799 cycles} -body {
    budget signoff/readout.toml $lock $lock 8870.5 149.5 1157.3
} -result {cpu of signoff run signoff/readout.toml: 150.3 core-minutes, 799 whole-circuit cycles of 11.00 s and 230 s of logic apart, 19 min 17 s wall}
test budget-apart-missing {a logic log without cpu_s fails} -body {
    set folder [makeDirectory budget_uncounted_logic]
    file delete -force [file join $folder spec]
    file copy [file join $lock spec] [file join $folder spec]
    set channel [open [file join $folder spec logic_reset tt command.log] w]
    puts $channel "unknown_outputs = 0"
    close $channel
    budget signoff/readout.toml $lock $folder 8870.5 149.5 1157.3
} -returnCodes error -match glob -result {*logic_reset/tt/command.log: no cpu_s}
test budget-apart-excess {logic cpu above the run's fails} -body {
    budget signoff/readout.toml $lock $lock 200.0 10.0 1157.3
} -returnCodes error -match glob -result {logic cpu of 230.0 s exceeds the run's 210.0 s}

# missing and garbled inputs
test budget-corner-missing {three corners fail} -body {
    set folder [copy_case three {}]
    file delete -force [file join $folder spec coarse_lock ff_cold]
    budget signoff/readout.toml $folder $plain 8870.5 149.5 1157.3
} -returnCodes error -match glob -result {*coarse_lock runs found at 3 of 4 corners}
test budget-no-lock {a folder without coarse_lock fails} -body {
    budget signoff/readout.toml [makeDirectory budget_empty] $plain 8870.5 149.5 1157.3
} -returnCodes error -match glob -result {*coarse_lock runs found at 0 of 4 corners}
test budget-log-missing {a corner without its post log fails} -body {
    set folder [copy_case unlogged {}]
    file delete [file join $folder spec coarse_lock ss_cold post.log]
    budget signoff/readout.toml $folder $plain 8870.5 149.5 1157.3
} -returnCodes error -match glob -result {*post.log: no such file}
test budget-cpu-missing {a post log without cpu_s fails} -body {
    budget signoff/readout.toml [copy_case uncounted {"cpu_s = 780.0" "code_error = 0"}] $plain 8870.5 149.5 1157.3
} -returnCodes error -match glob -result {*ss_cold/post.log: no cpu_s}
test budget-cpu-garbled {a cpu_s that is no number fails} -body {
    budget signoff/readout.toml [copy_case garbled {"cpu_s = 755.0" "cpu_s = 7.55e+"}] $plain 8870.5 149.5 1157.3
} -returnCodes error -match glob -result {*ss_hot/post.log: cpu_s = 7.55e+ is no positive number}
test budget-time-garbled {a time that is no number fails} -body {
    budget signoff/readout.toml $lock $plain 8870.5s 149.5 1157.3
} -returnCodes error -match glob -result {user time '8870.5s' is no number of seconds}
test budget-command {the command fails without its times} -body {
    exec tclsh $script signoff/readout.toml $lock 8870.5
} -returnCodes error -match glob -result {usage:*}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "budget: $passed passed, $failed failed"
exit [expr {$failed > 0}]
