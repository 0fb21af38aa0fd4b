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
    if {$row < 2} {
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

# worst of a list of values: sense min or max
proc measure::worst {values sense} {
    if {$sense ni {min max}} {
        error "no such sense '$sense' (min or max)"
    }
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    return [tcl::mathfunc::$sense {*}$values]
}

# smallest rise between adjacent values, negative where the list falls
proc measure::smallest_step {values} {
    if {[llength $values] < 2} {
        error "fewer than two values, so no step"
    }
    set steps {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend steps [expr {$high - $low}]
    }
    return [worst $steps min]
}

# incremental gain in dB of each interval between adjacent points of a transfer,
# placed at the interval's output midpoint; a flat or inverted interval counts as -100 dB
proc measure::incremental_gain {inputs outputs} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 3} {
        error "a transfer needs at least three points, inputs and outputs alike"
    }
    set result {}
    foreach in0 [lrange $inputs 0 end-1] in1 [lrange $inputs 1 end] \
            out0 [lrange $outputs 0 end-1] out1 [lrange $outputs 1 end] {
        set rise_in [expr {$in1 - $in0}]
        set rise_out [expr {$out1 - $out0}]
        if {$rise_in * $rise_out > 0} {
            set gain [expr {20 * log10($rise_out / $rise_in)}]
        } else {
            set gain -100.0
        }
        lappend result [list [expr {($out0 + $out1) / 2.0}] $gain]
    }
    return $result
}

# index of the interval whose midpoint pair brackets zero output (the last one)
proc measure::zero_interval {intervals} {
    set found -1
    for {set index 0} {$index < [llength $intervals] - 1} {incr index} {
        set here [lindex $intervals $index 0]
        set next [lindex $intervals [expr {$index + 1}] 0]
        if {$here <= 0 && $next > 0} {
            set found $index
        }
    }
    if {$found < 0} {
        error "the output never passes through zero"
    }
    return $found
}

# incremental gain in dB at zero output
proc measure::gain_at_zero {inputs outputs} {
    set intervals [incremental_gain $inputs $outputs]
    set index [zero_interval $intervals]
    lassign [lindex $intervals $index] mid0 gain0
    lassign [lindex $intervals [expr {$index + 1}]] mid1 gain1
    return [expr {$gain0 + (0.0 - $mid0) / ($mid1 - $mid0) * ($gain1 - $gain0)}]
}

# output levels below and above zero at which the incremental gain first falls
# under limit_db walking outward from zero; the sweep's ends where it never does
proc measure::held_range {inputs outputs limit_db} {
    set intervals [incremental_gain $inputs $outputs]
    set index [zero_interval $intervals]
    set zero [list 0.0 [gain_at_zero $inputs $outputs]]
    if {[lindex $zero 1] < $limit_db} {
        return {0.0 0.0}
    }
    set range {}
    foreach side {below above} {
        if {$side eq "below"} {
            set walk [lreverse [lrange $intervals 0 $index]]
            set end [lindex $outputs 0]
        } else {
            set walk [lrange $intervals [expr {$index + 1}] end]
            set end [lindex $outputs end]
        }
        set level $end
        set previous $zero
        foreach point $walk {
            lassign $point mid gain
            if {$gain < $limit_db} {
                lassign $previous mid0 gain0
                set level [expr {$mid0 + ($gain0 - $limit_db) / ($gain0 - $gain) * ($mid - $mid0)}]
                break
            }
            set previous $point
        }
        lappend range $level
    }
    return $range
}

# value of a sampled quantity where a rising list of levels reaches level
proc measure::at_level {levels values level} {
    if {[llength $levels] != [llength $values] || [llength $levels] < 2} {
        error "levels and values must pair up, two at least"
    }
    set last [expr {[llength $levels] - 2}]
    set index 0
    while {$index < $last && [lindex $levels [expr {$index + 1}]] < $level} {
        incr index
    }
    set level0 [lindex $levels $index]
    set level1 [lindex $levels [expr {$index + 1}]]
    if {$level1 == $level0} {
        error "two equal levels at point $index"
    }
    set value0 [lindex $values $index]
    set value1 [lindex $values [expr {$index + 1}]]
    return [expr {$value0 + ($level - $level0) / ($level1 - $level0) * ($value1 - $value0)}]
}

# smaller per-side excursion from the reference over which a differential
# amplifier holds limit_db of incremental gain
proc measure::held_swing {inputs positive negative reference limit_db} {
    set outputs [lmap plus $positive minus $negative {expr {$plus - $minus}}]
    lassign [held_range $inputs $outputs $limit_db] low high
    set spans {}
    foreach level [list $low $high] sign {-1 1} {
        set plus [at_level $outputs $positive $level]
        set minus [at_level $outputs $negative $level]
        set middle [at_level $outputs $reference $level]
        lappend spans [expr {$sign * ($plus - $middle)}] [expr {$sign * ($middle - $minus)}]
    }
    return [worst $spans min]
}

# an operating point of the fine DAC counts only with both string ends within
# half a segment of their taps (0.15 to 0.45 of the supply in 16 segments), the
# output between them and the buffer within 5 mV of it, because a failed op
# falls back silently to a transient one
proc measure::dac_point_settled {code vctrl vdac low high supply} {
    if {$supply <= 0} {
        error "no supply at code $code"
    }
    set lower [expr {0.15 + 0.3 * ($code / 16) / 16.0}]
    set half [expr {0.3 / 32}]
    return [expr {abs($low / $supply - $lower) < $half
        && abs($high / $supply - $lower - 0.3 / 16) < $half
        && $vdac >= $low && $vdac <= $high
        && abs($vctrl - $vdac) < 5e-3}]
}

# time from the last of the old phase's gates turning off to the first of the new
# phase's gates turning on
proc measure::strict_gap {off_times on_times} {
    return [expr {[worst $on_times min] - [worst $off_times max]}]
}

# input at which a monotonic sweep flips the decisions (each judged against half
# the supply), midway between the two samples around the one change
proc measure::trip {inputs decisions supplies} {
    if {[llength $inputs] != [llength $decisions] || [llength $inputs] != [llength $supplies]} {
        error "inputs, decisions and supplies differ in length"
    }
    set changes {}
    set previous {}
    foreach input $inputs decision $decisions supply $supplies {
        if {$supply <= 0} {
            error "no supply"
        }
        set bit [expr {$decision > $supply / 2.0}]
        if {$previous ne {} && $bit != [lindex $previous 1]} {
            lappend changes [expr {([lindex $previous 0] + $input) / 2.0}]
        }
        set previous [list $input $bit]
    }
    if {[llength $changes] != 1} {
        error "the decisions change [llength $changes] times over the sweep, not once"
    }
    return [lindex $changes 0]
}

# times at which a clock falls through half its swing, by linear interpolation
proc measure::falls {times clock} {
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low <= 0} {
        error "the clock never switches"
    }
    set level [expr {($low + $high) / 2.0}]
    set falls {}
    set previous {}
    foreach time $times value $clock {
        if {$previous ne {}} {
            lassign $previous time0 value0
            if {$value0 >= $level && $value < $level} {
                lappend falls [expr {$time0 + ($time - $time0) * ($value0 - $level) / ($value0 - $value)}]
            }
        }
        set previous [list $time $value]
    }
    return $falls
}

# time average of a sampled value from start to end, trapezoidal
proc measure::mean_over {times values start end} {
    if {$end <= $start} {
        error "an empty window from [format %g $start] s to [format %g $end] s"
    }
    set points [list [list $start [measure::value_at $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $end} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $end [measure::value_at $times $values $end]]
    set area 0.0
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] time0 value0
        lassign [lindex $points $index] time1 value1
        set area [expr {$area + ($time1 - $time0) * ($value0 + $value1) / 2.0}]
    }
    return [expr {$area / ($end - $start)}]
}
