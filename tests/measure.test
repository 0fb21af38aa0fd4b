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

# the split OTA of the common-mode bench against the ota cell
set cell_text ".subckt ota inp inn outp outn vdda vssa\nXM1 d1p inp tail vssa sg13_lv_nmos w=150u l=0.4u ng=30 m=1\nXM6 outp pcas fn vdda sg13_lv_pmos\n+ w=210u l=0.5u ng=40 m=1\nXCCP vctl outp cap_cmim w=14e-6 l=14e-6 m=1\n.ends\n"
set split_text "title\n* split\n.subckt ota_open inp inn outp outn drivep driven vdda vssa\nXCCP vctl outp cap_cmim w=14e-6 l=14e-6 m=1\nXM6 drivep pcas fn vdda sg13_lv_pmos w=210u l=0.5u ng=40 m=1\nXM1 d1p inp tail vssa sg13_lv_nmos w=150u l=0.4u ng=30 m=1\n.ends ota_open\n"
test split-same {a split copy with its drains joined matches the cell} -body {
    split_matches [write_table split.sp $split_text] [write_table cell.spice $cell_text]
} -result {}
test split-resized {a resized device in the cell fails} -body {
    split_matches [write_table split.sp $split_text] [write_table cell_wide.spice [string map {w=210u w=240u} $cell_text]]
} -returnCodes error -match glob -result {*differs*}
test split-drain {a drain left on the network side fails} -body {
    split_matches [write_table split_drain.sp [string map {"XM6 drivep" "XM6 outn"} $split_text]] [write_table cell.spice $cell_text]
} -returnCodes error -match glob -result {*differs*}
test split-absent {a deck without the split copy fails} -body {
    split_matches [write_table bare.sp "title\n.end\n"] [write_table cell.spice $cell_text]
} -returnCodes error -match glob -result {*no subcircuit ota_open}

proc split_files {folder} {
    foreach name {run.sp cells.spice} text [list $::split_text $::cell_text] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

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
        split_files $folder
        set output [with_output {cmfb_loop $folder [file join $folder cells.spice]}]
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
    split_files $folder
    with_output {cmfb_loop $folder [file join $folder cells.spice]}
} -returnCodes error -match glob -result {*cm_int2_voltage.txt: no such table}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
