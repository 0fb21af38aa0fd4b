# figures of a bench from the tables its deck wrote: tclsh post.tcl BENCH [FOLDER]
source [file join [file dirname [info script]] measure.tcl]

proc interpolate {frequencies values at} {
    set previous {}
    foreach frequency $frequencies value $values {
        if {$frequency >= $at && $previous ne {}} {
            lassign $previous frequency0 value0
            set share [expr {log($at / $frequency0) / log($frequency / $frequency0)}]
            return [expr {$value0 + $share * ($value - $value0)}]
        }
        set previous [list $frequency $value]
    }
    error "[format %g $at] Hz lies outside the sweep"
}

# double injection at a differential break: a voltage run, and a current run
# that writes the current returning from the driven side through the probe (is)
# and the current into the driven side (if)
proc loop_figures {folder {name loop}} {
    set voltage [measure::table [file join $folder ${name}_voltage.txt]]
    set current [measure::table [file join $folder ${name}_current.txt]]
    set frequencies [measure::column $voltage frequency]
    if {$frequencies ne [measure::column $current frequency]} {
        error "the voltage and current runs have different frequencies"
    }
    set gains {}
    set forward {}
    foreach vo_re [measure::column $voltage vo_re] vo_im [measure::column $voltage vo_im] \
            vf_re [measure::column $voltage vf_re] vf_im [measure::column $voltage vf_im] \
            va_re [measure::column $voltage va_re] va_im [measure::column $voltage va_im] \
            is_re [measure::column $current is_re] is_im [measure::column $current is_im] \
            if_re [measure::column $current if_re] if_im [measure::column $current if_im] {
        set tv [measure::complex_divide [list [expr {-$vo_re}] [expr {-$vo_im}]] [list $vf_re $vf_im]]
        set ti [measure::complex_divide [list $is_re $is_im] [list $if_re $if_im]]
        lappend gains [measure::loop_gain $tv $ti]
        lassign [measure::complex_divide [list $va_re $va_im] [list $vf_re $vf_im]] re im
        lappend forward [expr {hypot($re, $im)}]
    }
    lassign [measure::phase_margin $frequencies $gains] crossing margin
    set beta [interpolate $frequencies $forward $crossing]
    return [list $crossing $margin $beta [expr {$crossing / $beta}]]
}

# the phase-2 ends of the last window and of the one before it
proc phase_two_end {times phase2 early2 before} {
    lassign [measure::before $times $phase2 $before] head_times head_phase2
    set start [lindex [measure::last_high $head_times $head_phase2] 0]
    lassign [measure::before $times $early2 $before] head_times head_early2
    set end [lindex [measure::last_high $head_times $head_early2] 1]
    if {$end <= $start} {
        error "phase 2 from [format %g $start] s has no end before [format %g $before] s"
    }
    return [list $start $end]
}

# each fixture's operating-point value against its transient value
proc fixtures {folder name limit} {
    set table [measure::table [file join $folder ${name}.txt]]
    set worst 0
    foreach held [measure::column $table held] tied [measure::column $table tied] {
        set worst [expr {max($worst, abs($tied - $held))}]
    }
    puts [format "${name}_worst_mv = %.3f" [expr {$worst * 1e3}]]
    if {$worst > $limit} {
        error "a fixture sits [format %.1f [expr {$worst * 1e3}]] mV from its transient value"
    }
}

proc fe_settle {folder} {
    set step [measure::table [file join $folder fe_step.txt]]
    set times [measure::column $step time]
    set values [measure::column $step vd]
    set common [measure::column $step cm]
    set phase2 [measure::column $step phase2]
    set early2 [measure::column $step early2]

    # phase 2 starts as p2 rises, and integrator 1 takes its sample as p2e falls;
    # the step is taken from the autozeroed output, as p1e falls
    lassign [phase_two_end $times $phase2 $early2 [lindex $times end]] start end
    lassign [measure::before $times [measure::column $step early1] $start] head_times head_early1
    set zero [measure::value_at $times $values [lindex [measure::last_high $head_times $head_early1] 1]]
    lassign [measure::settle $times $values $start $end 0.001] settle change final
    set step_v [expr {$final - $zero}]
    lassign [phase_two_end $times $phase2 $early2 [expr {$start - 1e-8}]] start_before end_before
    set drift [expr {$final - [measure::value_at $times $values $end_before]}]
    set common_final [measure::value_at $times $common $end]
    set common_late [measure::value_at $times $common [expr {$start + 350e-9}]]
    puts [format "settle_ns = %.2f" [expr {$settle * 1e9}]]
    puts [format "step_v = %.4f" $step_v]
    puts [format "drift_mv = %.3f" [expr {$drift * 1e3}]]
    puts [format "cm_350_mv = %.4f" [expr {abs($common_late - $common_final) * 1e3}]]
    if {abs($step_v - 0.3) > 0.015} {
        error "the step is [format %.4f $step_v] V, outside 0.3 V +- 5 %"
    }
    if {abs($drift) > 0.001 * abs($step_v)} {
        error "the output still drifts [format %.3f [expr {$drift * 1e3}]] mV a cycle"
    }

    fixtures $folder ties_6pf 0.01
    lassign [loop_figures $folder loop6] crossing margin beta gbw
    puts [format "pm_6pf_deg = %.2f" $margin]
    puts [format "ugf_mhz = %.3f" [expr {$crossing / 1e6}]]
    puts [format "beta = %.4f" $beta]
    puts [format "gbw_mhz = %.2f" [expr {$gbw / 1e6}]]
    fixtures $folder ties_1p5pf 0.01
    lassign [loop_figures $folder loop1p5] crossing margin_small beta_small
    puts [format "pm_1p5pf_deg = %.2f" $margin_small]
    puts [format "beta_1p5pf = %.4f" $beta_small]
    puts [format "pm_deg = %.2f" [expr {min($margin, $margin_small)}]]
    cpu_time $folder
}

proc dac_buf_loop {folder} {
    set figures {}
    foreach code {0 255} {
        lappend figures [loop_figures $folder code$code]
    }
    foreach figure $figures {
        lassign $figure crossing margin
        puts [format "pm_deg = %.2f" $margin]
        puts [format "ugf_mhz = %.3f" [expr {$crossing / 1e6}]]
    }
}

# CPU time of the deck's own analysis, from ngspice's accounting in run.log
proc cpu_time {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "$path: no log"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times [regexp -all -inline -line {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
    if {$times eq {}} {
        error "$path: no analysis time (the deck needs .option acct)"
    }
    puts [format "cpu_s = %.1f" [lindex $times end]]
}

# test mode: first rising edge after reset release at 4.5 us, 1 us period,
# 3.0 pF with its 0.5 pF pad against the 1.2 pF held by fine code 213
proc coarse_lock {folder} {
    set log [file join $folder run.log]
    lassign [measure::logged $log {lock_time logic_high mim_scale_value bit3 bit2 bit1 bit0}] \
        lock high scale bit3 bit2 bit1 bit0
    set code [measure::code_of [list $bit3 $bit2 $bit1 $bit0] $high]
    set ideal [measure::ideal_coarse $scale]
    puts "cycles = [measure::edges_to 4.5e-6 1e-6 $lock]"
    puts "code = $code"
    puts "ideal_code = $ideal"
    puts "code_error = [expr {abs($code - $ideal)}]"
    cpu_time $folder
}

# static +-1 pF points of the front end at the 3.0 pF lock codes
proc fe_signal {folder} {
    set log [file join $folder run.log]
    lassign [measure::logged $log {out_minus out_zero out_plus}] minus zero plus
    lassign [measure::logged $log {cm_minus cm_zero cm_plus vcm_minus vcm_plus}] \
        cm_minus cm_zero cm_plus vcm_minus vcm_plus
    puts [format "hd2_db = %.2f" [measure::second_harmonic $minus $zero $plus]]
    puts [format "gain_v_per_pf = %.4f" [expr {($plus - $minus) / 2.0}]]
    puts [format "cm_even_mv = %.4f" [expr {1e3 * abs(($cm_plus + $cm_minus) / 2.0 - $cm_zero)}]]
    puts [format "vcm_fe_signal_mv = %.3f" [expr {1e3 * abs($vcm_plus - $vcm_minus) / 2.0}]]
}

# every window in which a clock is high and then falls, as {start end} pairs,
# with the edges placed as in measure::last_high
proc high_windows {times clock} {
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low <= 0} {
        error "the clock never switches"
    }
    set level [expr {($low + $high) / 2.0}]
    set top [expr {$low + 0.98 * ($high - $low)}]
    set windows {}
    set start {}
    set last_top {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set before [lindex $clock [expr {$index - 1}]]
        set after [lindex $clock $index]
        if {$after >= $top} {
            set last_top [lindex $times $index]
        }
        if {$before < $level && $after >= $level} {
            set start [lindex $times $index]
        } elseif {$before >= $level && $after < $level && $start ne {}} {
            # a window that never reached the top, as during a supply ramp, is skipped
            if {$last_top ne {} && $last_top >= $start} {
                lappend windows [list $start $last_top]
            }
            set start {}
        }
    }
    if {$windows eq {}} {
        error "the clock never completes a high window"
    }
    return $windows
}

# first time a rising supply reaches a share of its final value
proc supply_reaches {times supply share} {
    if {[lindex $supply end] <= 0} {
        error "no supply"
    }
    set level [expr {$share * [lindex $supply end]}]
    set previous {}
    foreach time $times value $supply {
        if {$value >= $level} {
            if {$previous eq {}} {
                return $time
            }
            lassign $previous time0 value0
            return [expr {$time0 + ($time - $time0) * ($level - $value0) / ($value - $value0)}]
        }
        set previous [list $time $value]
    }
    error "the supply never reaches [format %.0f [expr {$share * 100}]] % of its final value"
}

# first sample time from which every later sample lies within +-band
proc settled_from {times values band} {
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        error "no samples to judge"
    }
    if {abs([lindex $values end]) > $band} {
        error "the last sample lies [format %.1f [expr {[lindex $values end] * 1e3}]] mV out, outside the band"
    }
    set from [lindex $times 0]
    set outside 0
    foreach time $times value $values {
        if {abs($value) > $band} {
            set outside 1
        } elseif {$outside} {
            set from $time
            set outside 0
        }
    }
    return $from
}

# output common mode of each OTA against its reference, taken at the end of
# every phase: the switching edges kick it by tens of millivolts every cycle,
# and the next stage samples it only as a phase ends
proc startup {folder} {
    set table [measure::table [file join $folder startup.txt]]
    set times [measure::column $table time]
    set ready [supply_reaches $times [measure::column $table supply] 0.9]
    set ends {}
    foreach phase {phase1 phase2} {
        foreach window [high_windows $times [measure::column $table $phase]] {
            lappend ends [lindex $window 1]
        }
    }
    set ends [lsort -real $ends]
    set worst 0
    foreach name {fe int1 int2} {
        set values [measure::column $table $name]
        set samples [lmap end $ends {measure::value_at $times $values $end}]
        set from [settled_from $ends $samples 0.02]
        set settle [expr {max(0.0, $from - $ready)}]
        puts [format "settle_${name}_us = %.3f" [expr {$settle * 1e6}]]
        set worst [expr {max($worst, $settle)}]
    }
    puts [format "settle_us = %.3f" [expr {$worst * 1e6}]]
    cpu_time $folder
}

# Vctrl at each end of phase 1 against its value before the clock starts. The
# kick is read as p1e falls, the first edge that ends phase 1; as p1 itself
# falls, a few nanoseconds later, Vctrl also carries the charge that the
# summing-node reset injects through C_A, which is printed on its own
proc kick_of {table} {
    set times [measure::column $table time]
    set vctrl [measure::column $table vctrl]
    set early [high_windows $times [measure::column $table early1]]
    set late [high_windows $times [measure::column $table phase1]]
    set first [lindex $early 0 0]
    set settled [measure::value_at $times $vctrl [expr {$first - 20e-9}]]
    set earlier [measure::value_at $times $vctrl [expr {$first - 1.02e-6}]]
    if {abs($settled - $earlier) > 1e-4} {
        error "Vctrl still moves [format %.3f [expr {($settled - $earlier) * 1e3}]] mV in the microsecond before the clock"
    }
    set kick 0
    foreach window $early {
        set kick [expr {max($kick, abs([measure::value_at $times $vctrl [lindex $window 1]] - $settled))}]
    }
    set release 0
    foreach window $late {
        set release [expr {max($release, abs([measure::value_at $times $vctrl [lindex $window 1]] - $settled))}]
    }
    return [list $kick $settled $release]
}

proc vctrl_kick {folder} {
    set worst 0
    foreach code {0 255} {
        lassign [kick_of [measure::table [file join $folder code$code.txt]]] kick settled release
        puts [format "vctrl_code${code}_v = %.5f" $settled]
        puts [format "kick_code${code}_mv = %.4f" [expr {$kick * 1e3}]]
        puts [format "release_code${code}_mv = %.4f" [expr {$release * 1e3}]]
        set worst [expr {max($worst, $kick)}]
    }
    puts [format "kick_mv = %.4f" [expr {$worst * 1e3}]]
    cpu_time $folder
}

# integrator 1 in phase 1 and integrator 2 in phase 2
proc int_loop {folder} {
    set margins {}
    foreach name {int1 int2} phase {phase1 phase2} {
        fixtures $folder ties_$phase 0.01
        lassign [loop_figures $folder $name] crossing margin beta
        puts [format "pm_${name}_deg = %.2f" $margin]
        puts [format "ugf_${name}_mhz = %.3f" [expr {$crossing / 1e6}]]
        puts [format "beta_${name} = %.4f" $beta]
        lappend margins $margin
    }
    puts [format "pm_deg = %.2f" [tcl::mathfunc::min {*}$margins]]
    cpu_time $folder
}

# device lines of a subcircuit, lower case, one space apart, comments and
# continuations resolved
proc subckt_devices {path name} {
    if {![file readable $path]} {
        error "$path: no netlist"
    }
    set channel [open $path]
    set text [string tolower [read $channel]]
    close $channel
    set text [regsub -all {\n\+} $text { }]
    set devices {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            return [lsort $devices]
        } elseif {$inside && $words ne {} && ![string match {[*$]*} [lindex $words 0]]} {
            lappend devices [join $words { }]
        }
    }
    error "$path: no subcircuit $name"
}

# the bench's ota_open against the run's ota cell, with its split drains joined
proc split_matches {deck cells} {
    set split [lmap line [subckt_devices $deck ota_open] {
        regsub -all {(^| )drive([pn])( |$)} $line {\1out\2\3}
    }]
    set cell [subckt_devices $cells ota]
    if {[lsort $split] ne $cell} {
        error "ota_open differs from the ota cell"
    }
}

# common-mode loops: integrator 1 in phase 1, the front end and integrator 2 in phase 2
proc cmfb_loop {folder {cell build/xschem/ota.spice}} {
    split_matches [file join $folder run.sp] $cell
    fixtures $folder ties_phase1 0.01
    fixtures $folder ties_phase2 0.01
    set margins {}
    foreach name {fe int1 int2} {
        lassign [loop_figures $folder cm_$name] crossing margin
        puts [format "pm_${name}_deg = %.2f" $margin]
        puts [format "ugf_${name}_mhz = %.3f" [expr {$crossing / 1e6}]]
        lappend margins $margin
    }
    puts [format "pm_deg = %.2f" [tcl::mathfunc::min {*}$margins]]
    cpu_time $folder
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench folder
    if {$folder eq {}} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    }
    if {[catch {$bench $folder} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}
