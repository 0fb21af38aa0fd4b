package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench common measure.tcl]
set scratch [makeDirectory measure_scratch]

proc write_table {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# tables
test table-missing {a missing table fails} -body {
    measure::table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no such table}
test table-garbled {a field that is no number fails} -body {
    measure::table [write_table garbled.txt " time vd\n 0 1\n 1e-9 nan?\n"]
} -returnCodes error -match glob -result {*is not a number}
test table-ragged {a short line fails} -body {
    measure::table [write_table ragged.txt " time vd\n 0 1\n 1e-9\n"]
} -returnCodes error -match glob -result {*fields*}
test table-headless {a table without names fails} -body {
    measure::table [write_table headless.txt " 0 1\n 1e-9 2\n"]
} -returnCodes error -match glob -result {*no header*}
test table-read {columns come back by name} -body {
    measure::column [measure::table [write_table good.txt " time vd\n 0 1\n 1e-9 2\n"]] vd
} -result {1 2}

# clock windows
set times {}
set clock {}
for {set index 0} {$index < 400} {incr index} {
    set time [expr {$index * 1e-8}]
    lappend times $time
    lappend clock [expr {fmod($time, 1e-6) < 0.5e-6 ? 0.0 : 1.2}]
}
test window-last {the last high window is found, not the first} -body {
    lassign [measure::last_high $times $clock] start end
    list [format %.2e $start] [format %.2e $end]
} -result {3.50e-06 3.99e-06}
test window-inverted {the complement gives the other phase} -body {
    set inverted [lmap value $clock {expr {1.2 - $value}}]
    format %.2e [lindex [measure::last_high $times $inverted] 0]
} -result {3.00e-06}
test window-slow-fall {a slow falling edge ends the window where the fall begins} -body {
    set slow_times {0 1 2 3 4 5 6 7 8 9}
    set slow_clock {0 0 1.2 1.2 1.2 1.2 1.0 0.7 0.2 0}
    measure::last_high $slow_times $slow_clock
} -result {2 5}
test window-flat {a clock that never switches fails} -body {
    measure::last_high $times [lrepeat [llength $times] 0.6]
} -returnCodes error -match glob -result {*never switches}

# settling of a known exponential: tau 20 ns from 100 ns, window to 600 ns
proc exponential {sign} {
    set times {}
    set values {}
    for {set index 0} {$index <= 6000} {incr index} {
        set time [expr {$index * 1e-10}]
        lappend times $time
        lappend values [expr {$time < 100e-9 ? 0.0 : $sign * 0.3 * (1 - exp(-($time - 100e-9) / 20e-9))}]
    }
    return [list $times $values]
}
set expected [expr {-20e-9 * log(0.001 * (1 - exp(-25.0)) + exp(-25.0))}]
test settle-rise {a rising exponential settles at tau ln(1000)} -body {
    lassign [exponential 1] times values
    lassign [measure::settle $times $values 100e-9 600e-9 0.001] settle change
    expr {abs($settle / $expected - 1) < 0.002 && abs($change - 0.3) < 1e-6}
} -result 1
test settle-fall {a falling step settles the same and keeps its sign} -body {
    lassign [exponential -1] times values
    lassign [measure::settle $times $values 100e-9 600e-9 0.001] settle change
    expr {abs($settle / $expected - 1) < 0.002 && $change < 0}
} -result 1
test settle-band {a band ten times wider settles about 46 ns sooner} -body {
    lassign [exponential 1] times values
    set tight [lindex [measure::settle $times $values 100e-9 600e-9 0.001] 0]
    set loose [lindex [measure::settle $times $values 100e-9 600e-9 0.01] 0]
    expr {abs(($tight - $loose) - 20e-9 * log(10)) < 1e-9}
} -result 1
test settle-zero {a zero final value fails} -body {
    measure::settle {0 1 2} {0 0 0} 1 2 0.001
} -returnCodes error -match glob -result {*zero*}
test settle-no-before {a window with no sample before it fails} -body {
    measure::settle {0 1 2} {0 1 1} 0 2 0.001
} -returnCodes error -match glob -result {*no sample before*}

# double injection: any loop gain and impedance ratio give the loop gain back
test injection-identity {Tv and Ti built from T and Zo/Zi recombine to T} -body {
    set loop {3.0 -4.0}
    set ratio {0.2 0.7}
    set one_plus [list [expr {1 + [lindex $ratio 0]}] [lindex $ratio 1]]
    set inverse [measure::complex_divide {1 0} $ratio]
    set tv [measure::complex_multiply $loop $one_plus]
    set tv [list [expr {[lindex $tv 0] + [lindex $ratio 0]}] [expr {[lindex $tv 1] + [lindex $ratio 1]}]]
    set ti [measure::complex_multiply $loop [list [expr {1 + [lindex $inverse 0]}] [lindex $inverse 1]]]
    set ti [list [expr {[lindex $ti 0] + [lindex $inverse 0]}] [expr {[lindex $ti 1] + [lindex $inverse 1]}]]
    lmap value [measure::loop_gain $tv $ti] {format %.9f $value}
} -result {3.000000000 -4.000000000}

# phase margin of T = 1000 / ((1 + jf/1k) (1 + jf/10M)), computed here by bisection
proc two_pole {frequency} {
    set first [list 1.0 [expr {$frequency / 1e3}]]
    set second [list 1.0 [expr {$frequency / 1e7}]]
    return [measure::complex_divide {1000.0 0.0} [measure::complex_multiply $first $second]]
}
test margin-two-pole {the margin of a two-pole loop matches its closed form} -body {
    set frequencies {}
    set gains {}
    for {set index 0} {$index <= 300} {incr index} {
        set frequency [expr {10 ** (2 + $index * 0.02)}]
        lappend frequencies $frequency
        lappend gains [two_pole $frequency]
    }
    lassign [measure::phase_margin $frequencies $gains] crossing margin
    set low 1e5
    set high 1e8
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [two_pole $middle] re im
        if {hypot($re, $im) > 1} {set low $middle} else {set high $middle}
    }
    set exact [expr {180 - atan($low / 1e3) * 180 / acos(-1) - atan($low / 1e7) * 180 / acos(-1)}]
    expr {abs($margin - $exact) < 0.2 && abs($crossing / $low - 1) < 0.01}
} -result 1
test margin-positive {a loop gain near 180 degrees at low frequency fails} -body {
    measure::phase_margin {1 10 100} {{-10 0} {-1 0.1} {-0.1 0.01}}
} -returnCodes error -match glob -result {*not negative feedback*}
test margin-no-crossing {a loop gain that stays above unity fails} -body {
    measure::phase_margin {1 10 100} {{10 0} {9 -1} {8 -2}}
} -returnCodes error -match glob -result {*never falls*}

# the same figures from ngspice on a loop whose gain is known in closed form
proc known_loop {frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set output [measure::complex_divide {1e7 0} [list 1 [expr {$omega * 1e7 * 1e-12}]]]
    set input [list 1e5 [expr {-1 / ($omega * 2e-12)}]]
    set parallel [measure::complex_divide [measure::complex_multiply $output $input] [list [expr {[lindex $output 0] + [lindex $input 0]}] [expr {[lindex $output 1] + [lindex $input 1]}]]]
    set beta [measure::complex_divide [list 0 [expr {-1 / ($omega * 2e-12)}]] $input]
    return [measure::complex_multiply [list 1e-3 0] [measure::complex_multiply $parallel $beta]]
}
test margin-ngspice {double injection in ngspice recovers a known loading loop} -body {
    set folder [makeDirectory known_loop]
    file copy -force [file join $here cases loop_known.spice] $folder
    exec sh -c "cd $folder && ngspice -b loop_known.spice" >& [file join $folder log.txt]
    source [file join $here .. bench common post.tcl]
    lassign [loop_figures $folder] crossing margin
    set frequencies {}
    set gains {}
    for {set index 0} {$index <= 600} {incr index} {
        set frequency [expr {10 ** (3 + $index * 0.01)}]
        lappend frequencies $frequency
        lappend gains [known_loop $frequency]
    }
    lassign [measure::phase_margin $frequencies $gains] exact_crossing exact_margin
    expr {abs($margin - $exact_margin) < 0.5 && abs($crossing / $exact_crossing - 1) < 0.01}
} -result 1

# analysis time from an ngspice log
test cpu-log {the last analysis time of a log is printed} -body {
    set folder [makeDirectory cpu_log]
    set channel [open [file join $folder run.log] w]
    puts $channel "Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 406.688\nTotal elapsed time (seconds) = 410.0"
    close $channel
    cpu_time $folder
} -output "cpu_s = 406.7\n"
test cpu-missing {a log without accounting fails} -body {
    set folder [makeDirectory cpu_bare]
    set channel [open [file join $folder run.log] w]
    puts $channel "No. of Data Rows : 100"
    close $channel
    cpu_time $folder
} -returnCodes error -match glob -result {*no analysis time*}

# second harmonic from three static points
test harmonic-known {y = x - 0.045 x^2 at x = 1 gives 20 log10(0.0225)} -body {
    format %.3f [measure::second_harmonic -1.045 0 0.955]
} -result [format %.3f [expr {20 * log10(0.0225)}]]
test harmonic-order {the points in the other order give the same level} -body {
    expr {[measure::second_harmonic 0.955 0 -1.045] == [measure::second_harmonic -1.045 0 0.955]}
} -result 1
test harmonic-scale {a tenfold curvature raises the level by 20 dB} -body {
    set small [measure::second_harmonic -1.0045 0 0.9955]
    set large [measure::second_harmonic -1.045 0 0.955]
    format %.3f [expr {$large - $small}]
} -result 20.000
test harmonic-flat {a transfer with no slope fails} -body {
    measure::second_harmonic 0.2 0.1 0.2
} -returnCodes error -match glob -result {*no slope*}
test logged-values {values come back from a log by name} -body {
    set folder [makeDirectory logged]
    set channel [open [file join $folder run.log] w]
    puts $channel "out_minus           =  -2.5e-01\nvcm_minus           =  5.9e-01 from=  4.5e-06 to=  5.5e-06"
    close $channel
    measure::logged [file join $folder run.log] {vcm_minus out_minus}
} -result {5.9e-01 -2.5e-01}
test logged-missing {a value that the log lacks fails} -body {
    measure::logged [file join $scratch .. logged run.log] {out_plus}
} -returnCodes error -match glob -result {*no value of out_plus}

# coarse-lock figures
test edges-count {a lock just after the 64th edge counts 64} -body {
    measure::edges_to 4.5e-6 1e-6 67.5031e-6
} -result 64
test edges-first {a lock just after the first edge counts 1} -body {
    measure::edges_to 4.5e-6 1e-6 4.5004e-6
} -result 1
test edges-early {a lock before the first edge fails} -body {
    measure::edges_to 4.5e-6 1e-6 4.0e-6
} -returnCodes error -match glob -result {*before the first edge*}
test code-bits {bits 0101 at a 1.2 V logic level give 5} -body {
    measure::code_of {8.7e-08 1.2 8.7e-08 1.2} 1.2
} -result 5
test code-order {the MSB comes first} -body {
    measure::code_of {1.2 0 0 0} 1.2
} -result 8
test code-level {a low logic level fails} -body {
    measure::code_of {0 0 0 0} 0
} -returnCodes error -match glob -result {*no logic level*}
test ideal-corners {ideal codes are 5, 4 and 6 at MIM scales 1.0, 1.1 and 0.9} -body {
    list [measure::ideal_coarse 1.0] [measure::ideal_coarse 1.1] [measure::ideal_coarse 0.9]
} -result {5 4 6}

# values at a time
test value-between {a value halfway between samples is interpolated} -body {
    format %.6f [measure::value_at {0 1e-9 2e-9} {0.0 0.2 0.6} 1.5e-9]
} -result 0.400000
test value-sample {a value on a sample is that sample} -body {
    measure::value_at {0 1e-9 2e-9} {0.0 0.2 0.6} 1e-9
} -result 0.2
test value-outside {a time after the run fails} -body {
    measure::value_at {0 1e-9} {0.0 0.2} 3e-9
} -returnCodes error -match glob -result {*outside the run}
test before-cut {samples before a time are kept, the rest dropped} -body {
    measure::before {0 1 2 3} {5 6 7 8} 2
} -result {{0 1} {5 6}}
test before-empty {a time before the second sample fails} -body {
    measure::before {0 1 2} {5 6 7} 0.5
} -returnCodes error -match glob -result {no samples before*}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
