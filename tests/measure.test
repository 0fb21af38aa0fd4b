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
test table-empty {a header without rows fails} -body {
    measure::table [write_table empty.txt " time vd\n"]
} -returnCodes error -match glob -result {*no data}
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

# worst picks
test worst-min {the smallest value is found in either order} -body {
    list [measure::worst {3.0 -1.5 2.0} min] [measure::worst {2.0 -1.5 3.0} min]
} -result {-1.5 -1.5}
test worst-max {the largest value is found in either order} -body {
    list [measure::worst {1e-9 4e-9 2e-9} max] [measure::worst {4e-9 2e-9 1e-9} max]
} -result {4e-9 4e-9}
test worst-empty {an empty list fails} -body {
    measure::worst {} min
} -returnCodes error -match glob -result {*no values*}
test worst-garbled {a value that is no number fails} -body {
    measure::worst {1.0 n/a} max
} -returnCodes error -match glob -result {*is not a number}
test worst-sense {an unknown sense fails} -body {
    measure::worst {1.0 2.0} mean
} -returnCodes error -match glob -result {*no such sense*}
test step-smallest {the smallest rise is found wherever it lies} -body {
    list [measure::smallest_step {0 2 3 6}] [measure::smallest_step {0 1 3 6}]
} -result {1 1}
test step-falling {a falling step comes back negative} -body {
    measure::smallest_step {0.10 0.12 0.11 0.13}
} -result [expr {0.11 - 0.12}]
test step-single {a single value fails} -body {
    measure::smallest_step {0.1}
} -returnCodes error -match glob -result {*fewer than two*}

# a differential transfer vod = a tanh(1000 vid / a): 60 dB at zero, and an
# incremental gain of 1000 (1 - (vod/a)^2) that reaches 55 dB at
# vod = a sqrt(1 - 10^(-5/20)); a differs below and above zero
proc tanh_transfer {below above {reference 0.6}} {
    set inputs {}
    set positive {}
    set negative {}
    set references {}
    for {set index -20} {$index <= 20} {incr index} {
        set a [expr {$index < 0 ? $below : $above}]
        set output [expr {0.95 * $a * $index / 20.0}]
        lappend inputs [expr {$a / 2000.0 * log((1 + $output / $a) / (1 - $output / $a))}]
        lappend positive [expr {$reference + $output / 2}]
        lappend negative [expr {$reference - $output / 2}]
        lappend references $reference
    }
    return [list $inputs $positive $negative $references]
}
set held [expr {sqrt(1 - pow(10, -5 / 20.0))}]
test transfer-gain {the gain at zero output is 60 dB} -body {
    lassign [tanh_transfer 0.6 0.6] inputs positive negative
    set outputs [lmap plus $positive minus $negative {expr {$plus - $minus}}]
    expr {abs([measure::gain_at_zero $inputs $outputs] - 60) < 0.05}
} -result 1
test transfer-range {the 55 dB levels lie at -a sqrt(1 - 10^(-1/4)) and +a sqrt(...)} -body {
    lassign [tanh_transfer 0.5 0.6] inputs positive negative
    set outputs [lmap plus $positive minus $negative {expr {$plus - $minus}}]
    lassign [measure::held_range $inputs $outputs 55] low high
    expr {abs($low / (-0.5 * $held) - 1) < 0.01 && abs($high / (0.6 * $held) - 1) < 0.01}
} -result 1
test transfer-swing {the swing is the narrower side's half, in either order} -body {
    set swings {}
    foreach {below above} {0.5 0.6 0.6 0.5} {
        lassign [tanh_transfer $below $above] inputs positive negative references
        lappend swings [measure::held_swing $inputs $positive $negative $references 55]
    }
    lmap swing $swings {expr {abs($swing / (0.25 * $held) - 1) < 0.01}}
} -result {1 1}
test transfer-reference {a reference off the output midpoint narrows the swing by its offset} -body {
    lassign [tanh_transfer 0.6 0.6] inputs positive negative references
    set shifted [lmap value $references {expr {$value + 0.02}}]
    set centred [measure::held_swing $inputs $positive $negative $references 55]
    set off [measure::held_swing $inputs $positive $negative $shifted 55]
    format %.4f [expr {$centred - $off}]
} -result 0.0200
test transfer-inverted {an inverted transfer gives no gain} -body {
    lassign [tanh_transfer 0.6 0.6] inputs positive negative
    set outputs [lmap plus $positive minus $negative {expr {$minus - $plus}}]
    measure::gain_at_zero $inputs $outputs
} -returnCodes error -match glob -result {*never passes through zero}
test transfer-low-gain {a transfer under the limit at zero holds no swing} -body {
    lassign [tanh_transfer 0.6 0.6] inputs positive negative references
    expr {[measure::held_swing $inputs $positive $negative $references 61] == 0}
} -result 1
test transfer-short {a transfer of two points fails} -body {
    measure::gain_at_zero {0 1} {0 1}
} -returnCodes error -match glob -result {*at least three*}

# figures of the post script from tables that a deck would write
source [file join $here .. bench common post.tcl]
proc write_folder {name file text} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder $file] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}
test ota-figures {the post script prints gain and swing of a known transfer} -body {
    lassign [tanh_transfer 0.5 0.6] inputs positive negative references
    set text " step vid vop von vref\n"
    set step 0
    foreach vid $inputs vop $positive von $negative vref $references {
        append text " [incr step] $vid $vop $von $vref\n"
    }
    ota_dc [write_folder ota_known ota_steps.txt $text]
} -output "gain_db = 59.9*\nswing_v = 0.16*\n" -match glob
test ota-missing {a missing table fails} -body {
    ota_dc [makeDirectory ota_empty]
} -returnCodes error -match glob -result {*no such table}
test ota-garbled {a garbled table fails} -body {
    ota_dc [write_folder ota_garbled ota_steps.txt " step vid vop von vref\n 0 -1e-3 0.4 0.8 0.6\n 1 0 ** 0.6 0.6\n"]
} -returnCodes error -match glob -result {*is not a number}

set edges " row t2f t2bf t1er t1ebf t2ef t1ef t1f t1bf t2er t2ebf p1_rise p1_fall iavg supply"
set clock_row " 0 2.514e-6 2.515e-6 2.523e-6 2.522e-6 2.510e-6 3.010e-6 3.014e-6 3.016e-6 3.022e-6 3.026e-6 1.7e-9 1.5e-9 -1e-5 1.2"
foreach edge {rise fall} old {2 1} new {1 2} at {2.5e-6 3.0e-6} {
    foreach gate {p. p.b p.e p.eb} offset {1.0 1.5 0.5 0.8} {
        append edges " ${edge}_[string map [list . $old] ${gate}]_off"
        append clock_row " [expr {$at + $offset * 1e-8}]"
    }
    foreach gate {p. p.b p.e p.eb} offset {2.8 3.0 2.2 2.4} {
        append edges " ${edge}_[string map [list . $new] ${gate}]_on"
        append clock_row " [expr {$at + $offset * 1e-8 + ($edge eq "fall" ? 1e-9 : 0)}]"
    }
}
append edges "\n"
append clock_row "\n"
test clock-figures {the gaps are the smallest and largest of the four pairs} -body {
    clkgen_gap [write_folder clock_known clkgen_edges.txt $edges$clock_row]
} -output "gap_ns = 7.0000\ngap_max_ns = 10.0000\ngap_strict_ns = 7.0000\nlead_ns = 4.0000\nedge_ns = 1.7000\npower_uw = 12.000\n"
test strict-gap {the strict gap runs from the last gate off to the first gate on} -body {
    list [format %.1f [measure::strict_gap {1 3 2} {9 7 8}]] [format %.1f [measure::strict_gap {3 2 1} {7 8 9}]]
} -result {4.0 4.0}
test clock-missing {a table without a needed column fails} -body {
    clkgen_gap [write_folder clock_short clkgen_edges.txt " row t2f\n 0 2.5e-6\n"]
} -returnCodes error -match glob -result {*no vector*}
test clock-rows {a table of two rows fails} -body {
    clkgen_gap [write_folder clock_rows clkgen_edges.txt $edges$clock_row$clock_row]
} -returnCodes error -match glob -result {*not one}

set decisions " row tc1 tq1 tb1 tc2 tq2 tb2 tc3 tq3 tb3 tc4 tq4 tb4 tl1 tl2 tl3 tl4 q_held_high q_held_low iavg supply\n"
test comparator-figures {the slowest decision of each input level is printed} -body {
    cmp_decision [write_folder comparator_known cmp_edges.txt "$decisions 0 1.5e-6 1.502e-6 1.503e-6 2.5e-6 2.504e-6 2.501e-6 3.5e-6 3.501e-6 3.5015e-6 4.5e-6 4.5012e-6 4.5011e-6 1.5007e-6 2.5009e-6 3.5005e-6 4.5006e-6 1.2 1e-7 -2e-7 1.2\n"]
} -output "decision_1mv_ns = 4.0000\ndecision_100mv_ns = 1.5000\nlatch_1mv_ns = 0.9000\nlatch_100mv_ns = 0.6000\nhold_ok = 1\ncurrent_ua = 0.20000\n"
test comparator-order {the slowest decision is found in the other order too} -body {
    cmp_decision [write_folder comparator_order cmp_edges.txt "$decisions 0 1.5e-6 1.504e-6 1.501e-6 2.5e-6 2.502e-6 2.503e-6 3.5e-6 3.5015e-6 3.501e-6 4.5e-6 4.5011e-6 4.5012e-6 1.5009e-6 2.5007e-6 3.5006e-6 4.5005e-6 1.2 1e-7 -2e-7 1.2\n"]
} -output "decision_1mv_ns = 4.0000\ndecision_100mv_ns = 1.5000\nlatch_1mv_ns = 0.9000\nlatch_100mv_ns = 0.6000\nhold_ok = 1\ncurrent_ua = 0.20000\n"
test comparator-wrong {an edge found a cycle late (a wrong decision) leaves the q figures out} -body {
    cmp_decision [write_folder comparator_wrong cmp_edges.txt "$decisions 0 1.5e-6 1.502e-6 1.503e-6 2.5e-6 4.502e-6 2.501e-6 3.5e-6 3.501e-6 3.5015e-6 4.5e-6 4.5012e-6 4.5011e-6 1.5007e-6 2.5009e-6 3.5005e-6 4.5006e-6 1.2 1e-7 -2e-7 1.2\n"]
} -output "q_edges_missing = 1\nlatch_1mv_ns = 0.9000\nlatch_100mv_ns = 0.6000\nhold_ok = 1\ncurrent_ua = 0.20000\n"
test comparator-no-edge {a failed edge meas (left at -1) leaves the q figures out} -body {
    cmp_decision [write_folder comparator_failed cmp_edges.txt "$decisions 0 1.5e-6 1.502e-6 1.503e-6 2.5e-6 2.502e-6 2.501e-6 3.5e-6 -1 -1 4.5e-6 4.5012e-6 4.5011e-6 1.5007e-6 2.5009e-6 3.5005e-6 4.5006e-6 1.2 1e-7 -2e-7 1.2\n"]
} -output "q_edges_missing = 2\n*" -match glob
test comparator-latch {a latch input that never moves fails} -body {
    cmp_decision [write_folder comparator_latch cmp_edges.txt "$decisions 0 1.5e-6 1.502e-6 1.503e-6 2.5e-6 2.502e-6 2.501e-6 3.5e-6 3.501e-6 3.5015e-6 4.5e-6 4.5012e-6 4.5011e-6 1.5007e-6 -1 3.5005e-6 4.5006e-6 1.2 1e-7 -2e-7 1.2\n"]
} -returnCodes error -match glob -result {*latch inputs did not move*}

# fine DAC codes: an ideal string of 256 equal steps between 0.15 and 0.45 of 1.2 V
proc dac_table {{change {}}} {
    set text " code vctrl vdac low_end high_end supply tail_vsd\n"
    for {set code 0} {$code < 256} {incr code} {
        set low [expr {1.2 * (0.15 + 0.3 * ($code / 16) / 16.0)}]
        set high [expr {$low + 1.2 * 0.3 / 16}]
        set vdac [expr {$low + ($high - $low) * ($code % 16 + 0.5) / 16.0}]
        set vctrl $vdac
        if {$change ne {}} {
            lassign $change at name value
            if {$code == $at} {
                set $name $value
            }
        }
        append text " $code $vctrl $vdac $low $high 1.2 [expr {0.3 - $code * 1e-4}]\n"
    }
    return $text
}
test dac-figures {an ideal string steps by 1.40625 mV} -body {
    fine_dac [write_folder dac_ideal fine_dac_codes.txt [dac_table]]
} -output "step_min_mv = 1.40625\ntail_vsd = 0.2745\n"
test dac-backstep {a code 2 mV low gives a negative step} -body {
    set low [expr {1.2 * (0.15 + 0.3 * 7 / 16.0)}]
    set vdac [expr {$low + 1.2 * 0.3 / 16 * 1.5 / 16}]
    fine_dac [write_folder dac_back fine_dac_codes.txt [dac_table [list 113 vctrl [expr {$vdac - 0.002}]]]]
} -output "step_min_mv = -0.59375\ntail_vsd = 0.2745\n"
test dac-unsettled {a point whose string end is off its tap fails} -body {
    fine_dac [write_folder dac_off fine_dac_codes.txt [dac_table {40 low 0.1}]]
} -returnCodes error -match glob -result {*codes 40*}
test dac-short {a table short of 256 codes fails} -body {
    fine_dac [write_folder dac_short fine_dac_codes.txt " code vctrl vdac low_end high_end supply tail_vsd\n 0 0.2 0.2 0.18 0.2025 1.2 0.3\n"]
} -returnCodes error -match glob -result {*not 256}
test dac-point-order {a point is judged against its own segment} -body {
    list [measure::dac_point_settled 17 0.2039 0.2039 0.2025 0.2250 1.2] [measure::dac_point_settled 1 0.2039 0.2039 0.2025 0.2250 1.2]
} -result {1 0}

# comparator trip points: decisions of a ramp that flips at +3 mV
proc ramp {from to offset} {
    for {set index 0} {$index < 60} {incr index} {
        set input [expr {$from + ($to - $from) * $index / 59.0}]
        lappend inputs $input
        lappend decisions [expr {$input > $offset ? 1.08 : 0.0}]
    }
    return [list $inputs $decisions [lrepeat 60 1.08]]
}
test trip-rising {a rising ramp trips within half a step of +3 mV} -body {
    lassign [ramp -0.015 0.015 0.003] inputs decisions supplies
    expr {abs([measure::trip $inputs $decisions $supplies] - 0.003) < 0.26e-3}
} -result 1
test trip-falling {a falling ramp trips there too, not at -3 mV} -body {
    lassign [ramp 0.015 -0.015 0.003] inputs decisions supplies
    expr {abs([measure::trip $inputs $decisions $supplies] - 0.003) < 0.26e-3}
} -result 1
test trip-none {a ramp that never flips fails} -body {
    lassign [ramp -0.015 0.015 0.02] inputs decisions supplies
    measure::trip $inputs $decisions $supplies
} -returnCodes error -match glob -result {*change 0 times*}
test trip-chatter {decisions that flip back and forth fail} -body {
    measure::trip {-2e-3 -1e-3 0 1e-3} {0 1.08 0 1.08} {1.08 1.08 1.08 1.08}
} -returnCodes error -match glob -result {*change 3 times*}
test offset-figures {the offset is the mean of both trip points and keeps its sign} -body {
    set text " cycle input decision supply\n"
    set cycle 0
    foreach {from to} {-0.015 0.015 0.015 -0.015} {
        lassign [ramp $from $to -0.004] inputs decisions
        foreach input $inputs decision $decisions {
            append text " [incr cycle] $input $decision 1.08\n"
        }
    }
    cmp_offset [write_folder offset_known cmp_offset_cycles.txt $text]
} -output "offset_mv = -4.*\noffset_abs_mv = 4.*\n" -match glob
test offset-missing {a missing table fails} -body {
    cmp_offset [makeDirectory offset_empty]
} -returnCodes error -match glob -result {*no such table}

# switch groups: every switch 100 ohm except the ones named, over five levels of 1.2 V
set switch_names {sense sum_p_reset sum_n_reset cf_reset_p cf_reset_n cf_out_p cf_out_n cc_1 cc_2 cc_4 cc_8 cds_p cds_n cmfb_out_p cmfb_out_n cmfb_vcm_p cmfb_vcm_n cmfb_vctl_p cmfb_vctl_n cmfb_pbias_p cmfb_pbias_n}
proc switch_table {changes} {
    set text " sweep swept vdda_level $::switch_names\n"
    foreach level {0 0.3 0.6 0.9 1.2} {
        append text " $level $level 1.2"
        foreach name $::switch_names {
            set value 100
            if {[dict exists $changes $name $level]} {
                set value [dict get $changes $name $level]
            }
            append text " $value"
        }
        append text "\n"
    }
    return $text
}
test switch-groups {each group prints its worst switch, in either order of the pair} -body {
    set first [switch_table {sense {0.6 900} sum_p_reset {0.3 450} cf_out_n {0.9 700}}]
    set second [switch_table {sense {0.6 900} sum_n_reset {0.3 450} cf_out_p {0.9 700}}]
    set outputs {}
    foreach text [list $first $second] name {switch_first switch_second} {
        lappend outputs [exec tclsh [file join $here .. bench common post.tcl] switch_ron [write_folder $name switch_ron.txt $text]]
    }
    lmap output $outputs {regexp -all -inline {ron_(?:sense|sum_reset|cf_out|cf_reset)_max_ohm = \S+} $output}
} -result [lrepeat 2 {{ron_sense_max_ohm = 900.0} {ron_sum_reset_max_ohm = 450.0} {ron_cf_reset_max_ohm = 100.0} {ron_cf_out_max_ohm = 700.0}}]
test switch-pmos-half {a PMOS-only switch is judged over the upper half of the sweep alone} -body {
    set output [exec tclsh [file join $here .. bench common post.tcl] switch_ron \
        [write_folder switch_pmos switch_ron.txt [switch_table {cmfb_vctl_p {0 1e6 0.6 300} cmfb_pbias_n {0.3 1e5 1.2 250}}]]]
    regexp -inline {ron_cmfb_pmos_max_ohm = \S+} $output
} -result {{ron_cmfb_pmos_max_ohm = 300.0}}
test switch-missing {a table without a switch's column fails} -body {
    switch_ron [write_folder switch_short switch_ron.txt " sweep swept vdda_level sense\n 0 0 1.2 100\n 1.2 1.2 1.2 100\n"]
} -returnCodes error -match glob -result {*no vector sum_p_reset*}
# output of a script, captured
proc with_output {script} {
    set saved [info commands ::puts_original]
    rename ::puts ::puts_original
    set ::captured {}
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] "\n"
        } else {
            ::puts_original {*}$args
        }
    }
    set code [catch {uplevel 1 $script} message options]
    rename ::puts {}
    rename ::puts_original ::puts
    if {$code} {
        return -options $options $message
    }
    return $::captured
}

# clock windows, supply ramp and settling for start-up and the Vctrl kick
source [file join $here .. bench common post.tcl]
proc write_columns {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names { }]"
    foreach row [lmap index [lsearch -all [lindex $columns 0] *] {lmap column $columns {lindex $column $index}}] {
        puts $channel " [join $row { }]"
    }
    close $channel
}
test windows-all {every completed high window is found, in order} -body {
    set square_times {}
    set square {}
    for {set index 0} {$index < 400} {incr index} {
        lappend square_times [expr {$index * 1e-8}]
        lappend square [expr {fmod($index * 1e-8, 1e-6) < 0.5e-6 ? 0.0 : 1.2}]
    }
    set ends [lmap window [high_windows $square_times $square] {format %.2e [lindex $window 1]}]
    list [llength $ends] [lindex $ends 0] [lindex $ends end]
} -result {3 9.90e-07 2.99e-06}
test windows-low {a window that never reaches the top is skipped} -body {
    high_windows {0 1 2 3 4 5 6 7 8} {0 0.7 0 0 1.2 1.2 1.2 0 0}
} -result {{4 6}}
test windows-open {a clock that never falls fails} -body {
    high_windows {0 1 2 3} {0 0 1.2 1.2}
} -returnCodes error -match glob -result {*never completes*}
test windows-flat {a clock that never switches fails} -body {
    high_windows {0 1 2} {0.6 0.6 0.6}
} -returnCodes error -match glob -result {*never switches}
test supply-ninety {a 0.5 us ramp to 1.2 V reaches 90 % at 0.45 us} -body {
    format %.3e [supply_reaches {0 0.25e-6 0.5e-6 1e-6} {0 0.6 1.2 1.2} 0.9]
} -result 4.500e-07
test supply-none {a supply that stays at zero fails} -body {
    supply_reaches {0 1 2} {0 0 0} 0.9
} -returnCodes error -match glob -result {*no supply*}
test settled-last-out {the first sample after the last one outside the band counts} -body {
    settled_from {1 2 3 4 5 6} {0.05 0.01 -0.03 0.01 0.019 -0.019} 0.02
} -result 4
test settled-inside {samples all inside settle at the first} -body {
    settled_from {1 2 3} {0.01 -0.01 0.0} 0.02
} -result 1
test settled-end-out {a last sample outside the band fails} -body {
    settled_from {1 2 3} {0.0 0.0 -0.021} 0.02
} -returnCodes error -match glob -result {*outside the band}
test settled-empty {no samples fail} -body {
    settled_from {} {} 0.02
} -returnCodes error -match glob -result {no samples*}

# start-up: common modes that leave the band for the last time at known phase ends
proc startup_case {folder fe int1 int2} {
    set names {time supply fe int1 int2 phase1 phase2}
    set columns [lrepeat 7 {}]
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 1e-8}]
        set supply [expr {min(1.2, 1.2 * $time / 0.5e-6)}]
        set phase [expr {fmod($time, 1e-6) >= 0.5e-6}]
        set row [list $time $supply]
        foreach last [list $fe $int1 $int2] {
            lappend row [expr {$time < $last ? 0.05 : 0.01}]
        }
        lappend row [expr {1.2 * $phase}] [expr {1.2 * !$phase}]
        set column 0
        foreach value $row {
            lset columns $column [linsert [lindex $columns $column] end $value]
            incr column
        }
    }
    write_columns [file join $folder startup.txt] $names $columns
    set channel [open [file join $folder run.log] w]
    puts $channel "Total analysis time (seconds) = 10.0"
    close $channel
}
test startup-worst-last {the OTA that settles last sets the figure} -body {
    set folder [makeDirectory startup_a]
    startup_case $folder 5.2e-6 12.3e-6 8.1e-6
    startup $folder
} -output "settle_fe_us = 5.040\nsettle_int1_us = 12.040\nsettle_int2_us = 8.040\nsettle_us = 12.040\ncpu_s = 10.0\n"
test startup-worst-first {the same with the order of the OTAs swapped} -body {
    set folder [makeDirectory startup_b]
    startup_case $folder 12.3e-6 5.2e-6 8.1e-6
    startup $folder
} -output "settle_fe_us = 12.040\nsettle_int1_us = 5.040\nsettle_int2_us = 8.040\nsettle_us = 12.040\ncpu_s = 10.0\n"
test startup-never {a common mode outside the band at the end fails} -body {
    set folder [makeDirectory startup_c]
    startup_case $folder 5.2e-6 40e-6 8.1e-6
    startup $folder
} -output * -returnCodes error -match glob -result {*outside the band}
test startup-missing {a run without its table fails} -body {
    startup [makeDirectory startup_d]
} -returnCodes error -match glob -result {*no such table}

# Vctrl kick: a settled level, then phase-1 ends at known distances from it,
# and 0.4 mV more in the last 10 ns before p1 falls, after p1e has fallen
proc kick_case {path offsets {drift 0}} {
    set columns [lrepeat 4 {}]
    for {set index 0} {$index <= 1100} {incr index} {
        set time [expr {$index * 1e-8}]
        set vctrl [expr {0.3 + $drift * $time / 6e-6}]
        set phase 0.0
        set early 0.0
        if {$time >= 6e-6} {
            set cycle [expr {int(($time - 6e-6) / 1e-6)}]
            set inside [expr {fmod($time - 6e-6, 1e-6)}]
            if {$inside < 0.495e-6} {
                set phase 1.2
                set early [expr {$inside < 0.485e-6 ? 1.2 : 0.0}]
                set offset [expr {[lindex $offsets $cycle] + ($inside < 0.485e-6 ? 0 : 4e-4)}]
                set vctrl [expr {0.3 + $drift + ($inside < 0.1e-6 ? -0.05 : $offset)}]
            }
        }
        foreach column {0 1 2 3} value [list $time $vctrl $phase $early] {
            lset columns $column [linsert [lindex $columns $column] end $value]
        }
    }
    write_columns $path {time vctrl phase1 early1} $columns
}
proc kick_log {folder} {
    set channel [open [file join $folder run.log] w]
    puts $channel "Total analysis time (seconds) = 51.8"
    close $channel
}
test kick-worst-255 {the worst phase-1 end of the worse code is the figure} -body {
    set folder [makeDirectory kick_a]
    kick_case [file join $folder code0.txt] {2e-4 -3e-4 1e-4 1e-4 1e-4}
    kick_case [file join $folder code255.txt] {1e-4 -6e-4 2e-4 1e-4 1e-4}
    kick_log $folder
    vctrl_kick $folder
} -output "vctrl_code0_v = 0.30000\nkick_code0_mv = 0.3000\nrelease_code0_mv = 0.6000\nvctrl_code255_v = 0.30000\nkick_code255_mv = 0.6000\nrelease_code255_mv = 0.6000\nkick_mv = 0.6000\ncpu_s = 51.8\n"
test kick-worst-0 {the same with the codes swapped} -body {
    set folder [makeDirectory kick_b]
    kick_case [file join $folder code0.txt] {1e-4 -6e-4 2e-4 1e-4 1e-4}
    kick_case [file join $folder code255.txt] {2e-4 -3e-4 1e-4 1e-4 1e-4}
    kick_log $folder
    vctrl_kick $folder
} -output "vctrl_code0_v = 0.30000\nkick_code0_mv = 0.6000\nrelease_code0_mv = 0.6000\nvctrl_code255_v = 0.30000\nkick_code255_mv = 0.3000\nrelease_code255_mv = 0.6000\nkick_mv = 0.6000\ncpu_s = 51.8\n"
test kick-drift {Vctrl still moving before the clock fails} -body {
    set folder [makeDirectory kick_c]
    kick_case [file join $folder code0.txt] {1e-4 1e-4 1e-4 1e-4 1e-4} 1e-3
    kick_case [file join $folder code255.txt] {1e-4 1e-4 1e-4 1e-4 1e-4}
    kick_log $folder
    vctrl_kick $folder
} -output * -returnCodes error -match glob -result {*still moves*}
test kick-missing {a missing code table fails} -body {
    set folder [makeDirectory kick_d]
    kick_case [file join $folder code0.txt] {1e-4 1e-4 1e-4 1e-4 1e-4}
    vctrl_kick $folder
} -output * -returnCodes error -match glob -result {*code255.txt: no such table}

# loop tables of a known two-pole loop: with Zo/Zi = 1, Tv = Ti = 2T + 1
proc loop_case {folder name second} {
    set voltage [lrepeat 7 {}]
    set current [lrepeat 5 {}]
    for {set index 0} {$index <= 120} {incr index} {
        set frequency [expr {10 ** (3 + $index * 0.05)}]
        set first [list 1.0 [expr {$frequency / 1e3}]]
        set pole [list 1.0 [expr {$frequency / $second}]]
        lassign [measure::complex_divide {1000.0 0.0} [measure::complex_multiply $first $pole]] re im
        set tv_re [expr {2 * $re + 1}]
        set tv_im [expr {2 * $im}]
        foreach column {0 1 2 3 4 5 6} value [list $frequency [expr {-$tv_re}] [expr {-$tv_im}] 1.0 0.0 0.5 0.0] {
            lset voltage $column [linsert [lindex $voltage $column] end $value]
        }
        foreach column {0 1 2 3 4} value [list $frequency $tv_re $tv_im 1.0 0.0] {
            lset current $column [linsert [lindex $current $column] end $value]
        }
    }
    write_columns [file join $folder ${name}_voltage.txt] {frequency vo_re vo_im vf_re vf_im va_re va_im} $voltage
    write_columns [file join $folder ${name}_current.txt] {frequency is_re is_im if_re if_im} $current
}
proc ties_case {folder name {offset 0.002}} {
    write_columns [file join $folder ${name}.txt] {held held tied} \
        [list {0.6 0.45} {0.6 0.45} [list [expr {0.6 + $offset}] 0.449]]
}
proc margin_of {second} {
    set low 1e5
    set high 1e9
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {1000.0 / hypot(1.0, $middle / 1e3) / hypot(1.0, $middle / $second)}]
        if {$magnitude > 1} {set low $middle} else {set high $middle}
    }
    return [expr {180 - atan($low / 1e3) * 180 / acos(-1) - atan($low / $second) * 180 / acos(-1)}]
}
proc printed {output name} {
    regexp -line "^$name = (\\S+)" $output -> value
    return $value
}
test int-worst-second {the integrator with the lower margin sets pm_deg} -body {
    set folder [makeDirectory int_a]
    loop_case $folder int1 30e6
    loop_case $folder int2 1e6
    ties_case $folder ties_phase1
    ties_case $folder ties_phase2
    kick_log $folder
    set output [with_output {int_loop $folder}]
    list [expr {abs([printed $output pm_int1_deg] - [margin_of 30e6]) < 0.5}] \
        [expr {abs([printed $output pm_int2_deg] - [margin_of 1e6]) < 0.5}] \
        [expr {[printed $output pm_deg] == [printed $output pm_int2_deg]}]
} -result {1 1 1}
test int-worst-first {the same with the integrators swapped} -body {
    set folder [makeDirectory int_b]
    loop_case $folder int1 1e6
    loop_case $folder int2 30e6
    ties_case $folder ties_phase1
    ties_case $folder ties_phase2
    kick_log $folder
    set output [with_output {int_loop $folder}]
    expr {[printed $output pm_deg] == [printed $output pm_int1_deg] && [printed $output pm_deg] < 60}
} -result 1
test int-fixture {a fixture 20 mV off its transient value fails} -body {
    set folder [makeDirectory int_c]
    loop_case $folder int1 30e6
    loop_case $folder int2 30e6
    ties_case $folder ties_phase1
    ties_case $folder ties_phase2 0.02
    kick_log $folder
    with_output {int_loop $folder}
} -returnCodes error -match glob -result {*from its transient value}
test cmfb-worst {the common-mode loop with the lowest margin sets pm_deg, wherever it stands} -body {
    set results {}
    foreach order {{1e6 30e6 30e6} {30e6 1e6 30e6} {30e6 30e6 1e6}} {
        set folder [makeDirectory cmfb_[llength $results]]
        foreach name {cm_fe cm_int1 cm_int2} second $order {
            loop_case $folder $name $second
        }
        ties_case $folder ties_phase1
        ties_case $folder ties_phase2
        kick_log $folder
        set output [with_output {cmfb_loop $folder}]
        lappend results [expr {abs([printed $output pm_deg] - [margin_of 1e6]) < 0.5}]
    }
    set results
} -result {1 1 1}
test cmfb-missing {a missing loop table fails} -body {
    set folder [makeDirectory cmfb_missing]
    loop_case $folder cm_fe 30e6
    loop_case $folder cm_int1 30e6
    ties_case $folder ties_phase1
    ties_case $folder ties_phase2
    with_output {cmfb_loop $folder}
} -returnCodes error -match glob -result {*cm_int2_voltage.txt: no such table}

# front-end settling helpers
test phase-two-last {the last phase 2 runs from p2's rise to p2e's last top sample} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10 11}
    set phase2 {0 0 1.2 1.2 1.2 0 0 0 1.2 1.2 1.2 0}
    set early2 {0 0 1.2 1.2 0 0 0 0 1.2 1.2 0 0}
    phase_two_end $times $phase2 $early2 11
} -result {8 9}
test phase-two-before {a limit before the last window gives the one before it} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10 11}
    set phase2 {0 0 1.2 1.2 1.2 0 0 0 1.2 1.2 1.2 0}
    set early2 {0 0 1.2 1.2 0 0 0 0 1.2 1.2 0 0}
    phase_two_end $times $phase2 $early2 7.5
} -result {2 3}
test phase-two-open {a phase 2 whose early copy has not fallen fails} -body {
    phase_two_end {0 1 2 3 4} {0 0 1.2 1.2 1.2} {0 1.2 1.2 0 0} 4.5
} -returnCodes error -match glob -result {*has no end*}
test fixtures-close {ties within 10 mV pass and print the worst} -body {
    set folder [makeDirectory ties_close]
    set channel [open [file join $folder ties.txt] w]
    puts $channel " node held tied\n 0 0.60 0.603\n 1 0.45 0.449\n"
    close $channel
    fixtures $folder ties 0.01
} -output "ties_worst_mv = 3.000\n"
test fixtures-far {a tie 20 mV off fails, whichever row holds it} -body {
    set folder [makeDirectory ties_far]
    set channel [open [file join $folder ties.txt] w]
    puts $channel " node held tied\n 0 0.60 0.601\n 1 0.45 0.47\n"
    close $channel
    fixtures $folder ties 0.01
} -returnCodes error -match glob -output * -result {*20.0 mV from its transient value}
test fixtures-missing {a missing table of ties fails} -body {
    fixtures [makeDirectory ties_none] ties 0.01
} -returnCodes error -match glob -result {*no such table}

# operating points held by ties
proc tie_rows {folder rows} {
    set channel [open [file join $folder ties.txt] w]
    puts $channel " node held operating current kind scale"
    set index 0
    foreach row $rows {
        puts $channel " $index [join $row { }]"
        incr index
    }
    close $channel
}
test ties-known {each kind is judged its own way: current times resistance, drift over a phase, distance from the transient} -body {
    set folder [makeDirectory ties_known]
    tie_rows $folder {{0.6 0.6 2e-6 1 1000} {0.8 0.8 1e-9 2 1e-12} {0.6 0.603 0 3 0}}
    ties $folder ties
} -output "ties_output_mv = 2.0000\nties_drift_mv = 0.5000\nties_untied_mv = 3.0000\n"
test ties-worst-last {the worst row of a kind is printed when it comes last} -body {
    set folder [makeDirectory ties_last]
    tie_rows $folder {{0.6 0.6 2e-6 1 1000} {0.6 0.6 -4e-6 1 1000} {0.8 0.8 1e-10 2 1e-12} {0.6 0.601 0 3 0} {0.6 0.595 0 3 0}}
    ties $folder ties
} -output "ties_output_mv = 4.0000\nties_drift_mv = 0.0500\nties_untied_mv = 5.0000\n"
test ties-worst-first {and when it comes first} -body {
    set folder [makeDirectory ties_first]
    tie_rows $folder {{0.6 0.6 -4e-6 1 1000} {0.6 0.6 2e-6 1 1000} {0.8 0.8 1e-10 2 1e-12} {0.6 0.595 0 3 0} {0.6 0.601 0 3 0}}
    ties $folder ties
} -output "ties_output_mv = 4.0000\nties_drift_mv = 0.0500\nties_untied_mv = 5.0000\n"
test ties-output-far {an output tie whose current would move it 12 mV fails} -body {
    set folder [makeDirectory ties_output]
    tie_rows $folder {{0.6 0.6 1.2e-5 1 1000}}
    ties $folder ties
} -output * -returnCodes error -match glob -result {*output tie's current gives 12.000 mV}
test ties-drift-far {a floating node drifting 2 mV a phase fails} -body {
    set folder [makeDirectory ties_drift]
    tie_rows $folder {{0.8 0.8 4e-9 2 1e-12}}
    ties $folder ties
} -output * -returnCodes error -match glob -result {*drifts it by 2.000 mV}
test ties-untied-far {an untied node 20 mV from the transient fails} -body {
    set folder [makeDirectory ties_untied]
    tie_rows $folder {{0.6 0.58 0 3 0}}
    ties $folder ties
} -output * -returnCodes error -match glob -result {*untied node moves by 20.000 mV}
test ties-no-resistance {an output row without its resistance fails} -body {
    set folder [makeDirectory ties_scale]
    tie_rows $folder {{0.6 0.6 1e-9 1 0}}
    ties $folder ties
} -returnCodes error -match glob -result {*output row 1 has no output resistance}
test ties-kind {a row of no known kind fails} -body {
    set folder [makeDirectory ties_kind]
    tie_rows $folder {{0.6 0.6 0 4 0}}
    ties $folder ties
} -returnCodes error -match glob -result {*of no known kind*}
test ties-missing {a missing table fails} -body {
    ties [makeDirectory ties_absent] ties
} -returnCodes error -match glob -result {*no such table}

# phase-1 autozero loop
proc autozero_case {folder seconds} {
    foreach case {0 1 2} second $seconds {
        loop_case $folder az$case $second
        tie_rows $folder {{0.6 0.6 1e-9 1 1000} {0.8 0.8 1e-12 2 5e-13} {0.6 0.6001 0 3 0}}
        file rename -force [file join $folder ties.txt] [file join $folder ties$case.txt]
    }
    kick_log $folder
}
test autozero-worst {the case with the lowest margin sets pm_deg and ugf_mhz, wherever it stands} -body {
    set results {}
    foreach order {{1e6 30e6 30e6} {30e6 1e6 30e6} {30e6 30e6 1e6}} {
        set folder [makeDirectory autozero_[llength $results]]
        autozero_case $folder $order
        set output [with_output {fe_autozero $folder}]
        set worst [lsearch $order 1e6]
        set label [lindex {lock least most} $worst]
        lappend results [expr {abs([printed $output pm_deg] - [margin_of 1e6]) < 0.5
            && [printed $output pm_deg] == [printed $output pm_${label}_deg]
            && [printed $output ugf_mhz] == [printed $output ugf_${label}_mhz]}]
    }
    set results
} -result {1 1 1}
test autozero-cpu {the analysis time is printed} -body {
    set folder [makeDirectory autozero_cpu]
    autozero_case $folder {30e6 30e6 30e6}
    printed [with_output {fe_autozero $folder}] cpu_s
} -result 51.8
test autozero-ties {a case whose ties fail fails the bench} -body {
    set folder [makeDirectory autozero_ties]
    autozero_case $folder {30e6 30e6 30e6}
    tie_rows $folder {{0.6 0.6 1e-9 1 1000} {0.6 0.58 0 3 0}}
    file rename -force [file join $folder ties.txt] [file join $folder ties1.txt]
    with_output {fe_autozero $folder}
} -returnCodes error -match glob -result {*untied node moves by 20.000 mV}
test autozero-missing {a missing case fails} -body {
    set folder [makeDirectory autozero_missing]
    autozero_case $folder {30e6 30e6 30e6}
    file delete [file join $folder az2_current.txt]
    with_output {fe_autozero $folder}
} -returnCodes error -match glob -result {*az2_current.txt: no such table}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
