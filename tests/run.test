package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench common run_deck.tcl]
source $script
set scratch [makeDirectory run_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set env(SIGNOFF_DIR) $scratch
set env(SIGNOFF_HEADER) [write_file header.spice ".param vdd=1.2\n"]
set env(SIGNOFF_NETLIST) [write_file cells.spice "* no cells\n"]
write_file opened.spice "* opened cell\n"

# the assembled deck
test deck-order {title, cells, extra includes, the deck, and the corner last} -body {
    set lines [split [deck_text [file join $here cases run_divider.spice] opened.spice] "\n"]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end-1] [lindex $lines end]
} -result [list {divider: a deck for run_deck.tcl} ".include $scratch/cells.spice" ".include $scratch/opened.spice" \
    ".include $scratch/header.spice" .end]
test deck-models {the deck's own .lib and .end lines are left out} -body {
    set text [deck_text [file join $here cases run_divider.spice] {}]
    list [regexp -line {^\.lib} $text] [llength [regexp -all -inline -line {^\.end$} $text]]
} -result {0 1}
test deck-include {a relative include is found beside the deck} -body {
    lsearch -inline [split [deck_text [file join $here cases run_divider.spice] {}] "\n"] {.include *load*}
} -result ".include [file join $here cases run_divider_load.spice]"
test deck-variable {an environment variable in an include is expanded} -body {
    set env(RUN_TEST_CASES) [file join $here cases]
    set deck [write_file variable.spice "title\n.include \$RUN_TEST_CASES/run_divider_load.spice\n.end\n"]
    lindex [split [deck_text $deck {}] "\n"] 2
} -result ".include [file join $here cases run_divider_load.spice]"
test deck-include-missing {an include that is not there fails} -body {
    deck_text [write_file absent.spice "title\n.include nothing_here.spice\n.end\n"] {}
} -returnCodes error -match glob -result {*no file*nothing_here.spice}

# runs
test run-corner {the deck runs in the run's folder on the corner's parameters} -body {
    run_deck [file join $here cases run_divider.spice] {}
    set channel [open [file join $scratch run.log]]
    set text [read $channel]
    close $channel
    regexp -line {^half\s*=\s*(\S+)} $text -> half
    expr {abs($half - 0.6) < 1e-6}
} -result 1
test run-error {an error in the control block fails, though ngspice leaves with 0} -body {
    run_deck [file join $here cases run_broken.spice] {}
} -returnCodes error -match glob -result {ngspice: *absent*}
test run-unset {a missing SIGNOFF_ variable fails} -body {
    set header $env(SIGNOFF_HEADER)
    unset env(SIGNOFF_HEADER)
    set code [catch {run_deck [file join $here cases run_divider.spice] {}} message]
    set env(SIGNOFF_HEADER) $header
    list $code $message
} -result {1 {SIGNOFF_HEADER is not set}}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "run: $passed passed, $failed failed"
exit [expr {$failed > 0}]
