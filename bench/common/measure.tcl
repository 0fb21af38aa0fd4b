# figures computed from ngspice wrdata tables (set wr_singlescale, set wr_vecnames)

namespace eval measure {}

proc measure::table {path} {
    if {![file readable $path]} {
        error "$path: no such table"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "$path: no header of vector names"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path: line $row has [llength $line] fields, not [llength $names]"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: line $row: '$value' is not a number"
            }
            lset columns $index [linsert [lindex $columns $index] end $value]
            incr index
        }
    }
    if {$row < 3} {
        error "$path: no data"
    }
    set result {}
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name in the table ([dict keys $table])"
    }
    return [dict get $table $name]
}

# last window in which a clock is high: {start end}, from its rise through
# half its swing to the last sample before its fall begins (98 % of its swing)
proc measure::last_high {times clock} {
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low <= 0} {
        error "the clock never switches"
    }
    set level [expr {($low + $high) / 2.0}]
    set top [expr {$low + 0.98 * ($high - $low)}]
    set start {}
    set end {}
    set last_top {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set before [lindex $clock [expr {$index - 1}]]
        set after [lindex $clock $index]
        if {$after >= $top} {
            set last_top [lindex $times $index]
        }
        if {$before < $level && $after >= $level} {
            set start [lindex $times $index]
            set end {}
        } elseif {$before >= $level && $after < $level && $start ne {}} {
            set end $last_top
        }
    }
    if {$start eq {}} {
        error "the clock never rises"
    }
    if {$end eq {}} {
        set end [lindex $times end]
    }
    return [list $start $end]
}

# value at a time, by linear interpolation between samples
proc measure::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "[format %g $at] s lies outside the run"
    }
    set previous {}
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous eq {} || $time == $at} {
                return $value
            }
            lassign $previous time0 value0
            return [expr {$value0 + ($value - $value0) * ($at - $time0) / ($time - $time0)}]
        }
        set previous [list $time $value]
    }
}

# samples before a time, as {times values}
proc measure::before {times values limit} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $limit} {
            break
        }
        lappend kept_times $time
        lappend kept_values $value
    }
    if {[llength $kept_times] < 2} {
        error "no samples before [format %g $limit] s"
    }
    return [list $kept_times $kept_values]
}

# time from start until value stays within fraction of its value at end, and
# the step from the last value before start
proc measure::settle {times values start end fraction} {
    set final {}
    set initial {}
    foreach time $times value $values {
        if {$time <= $end} {
            set final $value
        }
        if {$time < $start} {
            set initial $value
        }
    }
    if {$initial eq {}} {
        error "no sample before $start to step from"
    }
    if {$final eq {}} {
        error "no samples between $start and $end"
    }
    if {$final == 0} {
        error "the final value is zero, so no relative band exists"
    }
    set band [expr {abs($final) * $fraction}]
    set last $start
    set previous {}
    foreach time $times value $values {
        if {$time < $start || $time > $end} {
            continue
        }
        set error [expr {abs($value - $final)}]
        if {$error > $band} {
            set last $time
        } elseif {$previous ne {} && [lindex $previous 1] > $band} {
            # interpolate the band crossing
            lassign $previous time0 error0
            set last [expr {$time0 + ($time - $time0) * ($error0 - $band) / ($error0 - $error)}]
        }
        set previous [list $time $error]
    }
    return [list [expr {$last - $start}] [expr {$final - $initial}] $final]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "division by a zero complex value"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# loop gain by double injection (Middlebrook): tv = -vo/vf with the voltage
# source in the loop, ti = is/if with the current source, where is flows from
# the driven side back through the probe and if into the driven side
proc measure::loop_gain {tv ti} {
    lassign [complex_multiply $tv $ti] pr pi
    lassign $tv tr tii
    lassign $ti ir iii
    return [complex_divide [list [expr {$pr - 1}] $pi] [list [expr {$tr + $ir + 2}] [expr {$tii + $iii}]]]
}

# unity-gain frequency and phase margin of a loop gain list {re im} over frequency
proc measure::phase_margin {frequencies gains} {
    set previous {}
    set unwrapped {}
    set offset 0.0
    foreach frequency $frequencies gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$unwrapped eq {}} {
            if {abs($phase) > 90} {
                error "the loop gain is not negative feedback at [format %g $frequency] Hz (phase [format %.0f $phase])"
            }
        } else {
            while {$phase + $offset - $unwrapped > 180} {set offset [expr {$offset - 360}]}
            while {$phase + $offset - $unwrapped < -180} {set offset [expr {$offset + 360}]}
        }
        set unwrapped [expr {$phase + $offset}]
        if {$previous ne {}} {
            lassign $previous frequency0 magnitude0 phase0
            if {$magnitude0 >= 1 && $magnitude < 1} {
                set share [expr {log($magnitude0) / (log($magnitude0) - log($magnitude))}]
                set crossing [expr {exp(log($frequency0) + $share * (log($frequency) - log($frequency0)))}]
                set phase_at [expr {$phase0 + $share * ($unwrapped - $phase0)}]
                return [list $crossing [expr {180.0 + $phase_at}]]
            }
        }
        set previous [list $frequency $magnitude $unwrapped]
    }
    error "the loop gain never falls through unity"
}

# the values that ngspice's meas printed in a log, by name
proc measure::logged {path names} {
    if {![file readable $path]} {
        error "$path: no log"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach name $names {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "$path: no value of $name"
        }
        lappend values $value
    }
    return $values
}

# second harmonic of a transfer known at -d, 0 and +d, for a sine of amplitude d
proc measure::second_harmonic {minus zero plus} {
    set linear [expr {($plus - $minus) / 2.0}]
    set square [expr {($plus + $minus - 2.0 * $zero) / 2.0}]
    if {$linear == 0} {
        error "the transfer has no slope"
    }
    if {$square == 0} {
        error "the transfer has no curvature, so no harmonic level exists"
    }
    return [expr {20 * log10(abs($square / $linear) / 2.0)}]
}

# rising clock edges from the first edge after reset release to the lock
proc measure::edges_to {first period lock} {
    if {$lock < $first} {
        error "the lock at $lock s comes before the first edge at $first s"
    }
    return [expr {int(floor(($lock - $first) / $period + 1e-3)) + 1}]
}

# code from its bits (MSB first), each judged against half the logic level
proc measure::code_of {bits high} {
    if {$high <= 0} {
        error "no logic level"
    }
    set code 0
    foreach bit $bits {
        set code [expr {2 * $code + ($bit > $high / 2.0)}]
    }
    return $code
}

# ideal coarse code floor((C_S + C_pad - C_hold) / C_unit) at a MIM scale
proc measure::ideal_coarse {scale} {
    if {$scale <= 0} {
        error "no MIM scale"
    }
    return [expr {int(floor((3.5 - 1.2 * $scale) / (0.4 * $scale) + 1e-9))}]
}
