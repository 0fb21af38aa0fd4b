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

# An operating point held by 1 GH ties, one row a node (kind 1 an OTA output
# or another driven node, 2 a floating node, 3 an untied node). A tie is a
# short at dc, so a tied node's voltage proves nothing and its current is
# judged: at a driven node through its own resistance in scale (ohm), at a
# floating node as the drift over one 0.5 us phase on the capacitance in scale
# (F). Untied nodes are compared with the transient. Every kind must have a row.
proc ties {folder name} {
    set table [measure::table [file join $folder ${name}.txt]]
    set worst [dict create 1 {} 2 {} 3 {}]
    set row 0
    foreach held [measure::column $table held] operating [measure::column $table operating] \
            current [measure::column $table current] kind [measure::column $table kind] \
            scale [measure::column $table scale] {
        incr row
        if {$kind != round($kind) || $kind < 1 || $kind > 3} {
            error "$name: row $row is of no known kind ($kind)"
        }
        set kind [expr {int($kind)}]
        switch -- $kind {
            1 {
                if {$scale <= 0} { error "$name: output row $row has no output resistance" }
                set error [expr {abs($current) * $scale}]
            }
            2 {
                if {$scale <= 0} { error "$name: floating row $row has no capacitance" }
                set error [expr {abs($current) * 0.5e-6 / $scale}]
            }
            3 {
                set error [expr {abs($operating - $held)}]
            }
        }
        dict lappend worst $kind $error
    }
    # a kind without rows prints nothing, but a table without a tie held nothing
    if {[dict get $worst 1] eq {} && [dict get $worst 2] eq {}} {
        error "$name: no tied node"
    }
    foreach kind {1 2 3} figure {output drift untied} {
        if {[dict get $worst $kind] ne {}} {
            dict set worst $kind [tcl::mathfunc::max {*}[dict get $worst $kind]]
            puts [format "${name}_${figure}_mv = %.4f" [expr {[dict get $worst $kind] * 1e3}]]
        }
    }
    foreach kind {1 2 3} limit {0.01 0.001 0.01} what {
        "an output tie's current gives" "a floating node's tie current drifts it by" "an untied node moves by"
    } {
        if {[dict get $worst $kind] ne {} && [dict get $worst $kind] > $limit} {
            error "$name: $what [format %.3f [expr {[dict get $worst $kind] * 1e3}]] mV"
        }
    }
}

proc fe_settle {folder} {
    set step [measure::table [file join $folder fe_step.txt]]
    set times [measure::column $step time]
    set values [measure::column $step vd]
    set common [measure::column $step cm]
    set phase2 [measure::column $step phase2]
    set early2 [measure::column $step early2]
    set early1 [measure::column $step early1]
    set cases [measure::table [file join $folder fe_cases.txt]]

    # each case's figure is its last phase 2 before the case ends: phase 2
    # starts as p2 rises, and integrator 1 takes its sample as p2e falls; the
    # step is taken from the autozeroed output, as p1e falls
    set worst [dict create]
    set splits [dict create rise 0 fall 0]
    foreach case_end [measure::column $cases case_end] target [measure::column $cases case_target] \
            coarse [measure::column $cases case_coarse] fine [measure::column $cases case_fine] \
            high [measure::column $cases case_high] {
        if {$case_end == 0} {
            continue
        }
        set sign [expr {$target > 0 ? "rise" : "fall"}]
        set name ${sign}_[expr {$high ? "high" : "low"}]
        dict incr splits $sign
        lassign [phase_two_end $times $phase2 $early2 $case_end] start end
        lassign [measure::before $times $early1 $start] head_times head_early1
        set zero [measure::value_at $times $values [lindex [measure::last_high $head_times $head_early1] 1]]
        lassign [measure::settle $times $values $start $end 0.001] settle change final
        set step_v [expr {$final - $zero}]
        lassign [phase_two_end $times $phase2 $early2 [expr {$start - 1e-8}]] start_before end_before
        set drift [expr {$final - [measure::value_at $times $values $end_before]}]
        set common_final [measure::value_at $times $common $end]
        set common_late [measure::value_at $times $common [expr {$start + 350e-9}]]
        set cm_error [expr {abs($common_late - $common_final)}]
        puts [format "coarse_${name} = %d" [expr {round($coarse)}]]
        puts [format "fine_${name} = %d" [expr {round($fine)}]]
        puts [format "settle_${name}_ns = %.2f" [expr {$settle * 1e9}]]
        puts [format "step_${name}_v = %.4f" $step_v]
        puts [format "drift_${name}_mv = %.3f" [expr {$drift * 1e3}]]
        if {abs($step_v - $target) > 0.015} {
            error "$name: the step is [format %.4f $step_v] V, outside [format %.1f $target] V +- 5 %"
        }
        if {abs($drift) > 0.001 * abs($step_v)} {
            error "$name: the output still drifts [format %.3f [expr {$drift * 1e3}]] mV a cycle"
        }
        foreach {figure value} [list settle $settle settle_$sign $settle cm $cm_error] {
            if {![dict exists $worst $figure] || $value > [dict get $worst $figure]} {
                dict set worst $figure $value
            }
        }
    }
    if {[dict get $splits rise] == 0} {
        error "no rising step was run"
    }
    puts "rise_splits = [dict get $splits rise]"
    puts "fall_splits = [dict get $splits fall]"
    puts [format "settle_rise_ns = %.2f" [expr {[dict get $worst settle_rise] * 1e9}]]
    if {[dict get $splits fall] > 0} {
        puts [format "settle_fall_ns = %.2f" [expr {[dict get $worst settle_fall] * 1e9}]]
    }
    puts [format "settle_ns = %.2f" [expr {[dict get $worst settle] * 1e9}]]
    puts [format "cm_350_mv = %.4f" [expr {[dict get $worst cm] * 1e3}]]

    ties $folder ties_6pf
    lassign [loop_figures $folder loop6] crossing margin beta gbw
    puts [format "pm_6pf_deg = %.2f" $margin]
    puts [format "ugf_mhz = %.3f" [expr {$crossing / 1e6}]]
    puts [format "beta = %.4f" $beta]
    puts [format "gbw_mhz = %.2f" [expr {$gbw / 1e6}]]
    ties $folder ties_1p5pf
    lassign [loop_figures $folder loop1p5] crossing margin_small beta_small
    puts [format "pm_1p5pf_deg = %.2f" $margin_small]
    puts [format "beta_1p5pf = %.4f" $beta_small]
    puts [format "pm_deg = %.2f" [expr {min($margin, $margin_small)}]]
    cpu_time $folder
}

# response to a small charge late in a settled phase 2: its peak and its value
# 200 ns on, for each sensor
proc fe_small_step {folder} {
    foreach {name label} {small_step 6pf small_step_1p5pf 1p5pf} {
        set table [measure::table [file join $folder ${name}.txt]]
        set times [measure::column $table time]
        set values [measure::column $table vd]
        set base [measure::value_at $times $values 6.249e-6]
        set peak 0
        set peak_time 0
        foreach time $times value $values {
            if {$time < 6.25e-6 || $time > 6.45e-6} {
                continue
            }
            if {abs($value - $base) > abs($peak)} {
                set peak [expr {$value - $base}]
                set peak_time [expr {$time - 6.25e-6}]
            }
        }
        set late [expr {[measure::value_at $times $values 6.45e-6] - $base}]
        puts [format "peak_${label}_mv = %.4f" [expr {$peak * 1e3}]]
        puts [format "peak_${label}_ns = %.1f" [expr {$peak_time * 1e9}]]
        puts [format "late_${label}_mv = %.4f" [expr {$late * 1e3}]]
    }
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

# mean vdda power over four whole clock cycles, from falling edge to falling
# edge, starting with the first fall after the references and common-mode
# loops have settled at 6 us
proc power {folder} {
    set table [measure::table [file join $folder power.txt]]
    set times [measure::column $table time]
    set falls {}
    foreach fall [measure::falls $times [measure::column $table clock]] {
        if {$fall >= 6e-6} {
            lappend falls $fall
        }
    }
    if {[llength $falls] < 5} {
        error "[expr {max(0, [llength $falls] - 1)}] whole clock cycles after 6 us, not four"
    }
    set power [lmap supply [measure::column $table supply] drawn [measure::column $table drawn] {
        expr {$supply * $drawn}
    }]
    set mean [measure::mean_over $times $power [lindex $falls 0] [lindex $falls 4]]
    puts [format "analog_mw = %.5f" [expr {$mean * 1e3}]]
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

# settled points of the ota's transfer, 55 dB held
proc ota_dc {folder} {
    set steps [measure::table [file join $folder ota_steps.txt]]
    set inputs [measure::column $steps vid]
    set positive [measure::column $steps vop]
    set negative [measure::column $steps von]
    set outputs [lmap plus $positive minus $negative {expr {$plus - $minus}}]
    puts [format "gain_db = %.4f" [measure::gain_at_zero $inputs $outputs]]
    puts [format "swing_v = %.5f" [measure::held_swing $inputs $positive $negative [measure::column $steps vref] 55]]
}

# values of a one-row table by name
proc row_values {path names} {
    set table [measure::table $path]
    set values {}
    foreach name $names {
        set column [measure::column $table $name]
        if {[llength $column] != 1} {
            error "$path: $name has [llength $column] values, not one"
        }
        lappend values [lindex $column 0]
    }
    return $values
}

# non-overlap gaps at both clock edges: at half the swing for each phase against
# its complement, and strict (10 % of the swing) over all gates of both phases
proc clkgen_gap {folder} {
    set names {t2f t2bf t1er t1ebf t2ef t1ef t1f t1bf t2er t2ebf p1_rise p1_fall iavg supply}
    foreach edge {rise fall} old {2 1} new {1 2} {
        foreach gate {p. p.b p.e p.eb} {
            lappend names ${edge}_[string map [list . $old] $gate]_off ${edge}_[string map [list . $new] $gate]_on
        }
    }
    set values [row_values [file join $folder clkgen_edges.txt] $names]
    foreach name $names value $values {
        set time($name) $value
    }
    set gaps [list [expr {$time(t1er) - $time(t2f)}] [expr {$time(t1ebf) - $time(t2bf)}] \
        [expr {$time(t2er) - $time(t1f)}] [expr {$time(t2ebf) - $time(t1bf)}]]
    set leads [list [expr {$time(t1f) - $time(t1ef)}] [expr {$time(t2f) - $time(t2ef)}]]
    set strict {}
    foreach edge {rise fall} {
        set off [lmap name [array names time ${edge}_*_off] {set time($name)}]
        set on [lmap name [array names time ${edge}_*_on] {set time($name)}]
        lappend strict [measure::strict_gap $off $on]
    }
    puts [format "gap_ns = %.4f" [expr {[measure::worst $gaps min] * 1e9}]]
    puts [format "gap_max_ns = %.4f" [expr {[measure::worst $gaps max] * 1e9}]]
    puts [format "gap_strict_ns = %.4f" [expr {[measure::worst $strict min] * 1e9}]]
    puts [format "lead_ns = %.4f" [expr {[measure::worst $leads min] * 1e9}]]
    puts [format "edge_ns = %.4f" [expr {[measure::worst [list $time(p1_rise) $time(p1_fall)] max] * 1e9}]]
    puts [format "power_uw = %.3f" [expr {-$time(iavg) * $time(supply) * 1e6}]]
}

# decision times after each rising clock edge (1 mV in the first two cycles,
# 100 mV in the last two): to the edge of q or qb, which exists only where the
# decision toggles the latch, and to the latch's set or reset input, which exists
# in every decision
proc cmp_decision {folder} {
    set names {tc1 tq1 tb1 tc2 tq2 tb2 tc3 tq3 tb3 tc4 tq4 tb4 tl1 tl2 tl3 tl4 q_held_high q_held_low iavg supply}
    lassign [row_values [file join $folder cmp_edges.txt] $names] \
        tc1 tq1 tb1 tc2 tq2 tb2 tc3 tq3 tb3 tc4 tq4 tb4 tl1 tl2 tl3 tl4 high low iavg supply
    set delays {}
    set missing 0
    foreach clock [list $tc1 $tc1 $tc2 $tc2 $tc3 $tc3 $tc4 $tc4] edge [list $tq1 $tb1 $tq2 $tb2 $tq3 $tb3 $tq4 $tb4] {
        set delay [expr {$edge - $clock}]
        if {$delay <= 0 || $delay >= 0.5e-6} {
            incr missing
        }
        lappend delays $delay
    }
    set latch {}
    foreach clock [list $tc1 $tc2 $tc3 $tc4] edge [list $tl1 $tl2 $tl3 $tl4] {
        set delay [expr {$edge - $clock}]
        if {$delay <= 0 || $delay >= 0.5e-6} {
            error "the latch inputs did not move within the clock's high half after the edge at $clock s"
        }
        lappend latch $delay
    }
    if {$missing == 0} {
        puts [format "decision_1mv_ns = %.4f" [expr {[measure::worst [lrange $delays 0 3] max] * 1e9}]]
        puts [format "decision_100mv_ns = %.4f" [expr {[measure::worst [lrange $delays 4 7] max] * 1e9}]]
    } else {
        puts "q_edges_missing = $missing"
    }
    puts [format "latch_1mv_ns = %.4f" [expr {[measure::worst [lrange $latch 0 1] max] * 1e9}]]
    puts [format "latch_100mv_ns = %.4f" [expr {[measure::worst [lrange $latch 2 3] max] * 1e9}]]
    puts "hold_ok = [expr {$high > 0.9 * $supply && $low < 0.1 * $supply}]"
    puts [format "current_ua = %.5f" [expr {-$iavg * 1e6}]]
}

# settled Vctrl over all 256 codes
proc fine_dac {folder} {
    set table [measure::table [file join $folder fine_dac_codes.txt]]
    set codes [measure::column $table code]
    set vctrl [measure::column $table vctrl]
    if {[llength $codes] != 256} {
        error "[llength $codes] codes in the table, not 256"
    }
    set unsettled {}
    foreach code $codes output $vctrl vdac [measure::column $table vdac] \
            low [measure::column $table low_end] high [measure::column $table high_end] \
            supply [measure::column $table supply] {
        if {![measure::dac_point_settled [expr {int($code)}] $output $vdac $low $high $supply]} {
            lappend unsettled [expr {int($code)}]
        }
    }
    if {$unsettled ne {}} {
        error "[llength $unsettled] of 256 operating points failed the DC check (codes [lrange $unsettled 0 9])"
    }
    puts [format "step_min_mv = %.5f" [expr {1000 * [measure::smallest_step $vctrl]}]]
    puts [format "tail_vsd = %.4f" [lindex [measure::column $table tail_vsd] 255]]
}

# offset as the mean of the trip points of the rising and falling ramps, 0.5 mV apart
proc cmp_offset {folder} {
    set table [measure::table [file join $folder cmp_offset_cycles.txt]]
    set inputs [measure::column $table input]
    set decisions [measure::column $table decision]
    set supplies [measure::column $table supply]
    set half [expr {[llength $inputs] / 2}]
    set rising [measure::trip [lrange $inputs 0 [expr {$half - 1}]] [lrange $decisions 0 [expr {$half - 1}]] [lrange $supplies 0 [expr {$half - 1}]]]
    set falling [measure::trip [lrange $inputs $half end] [lrange $decisions $half end] [lrange $supplies $half end]]
    puts [format "offset_mv = %.3f" [expr {1e3 * ($rising + $falling) / 2.0}]]
    puts [format "offset_abs_mv = %.3f" [expr {1e3 * abs($rising + $falling) / 2.0}]]
}

# worst on-resistance of each switch group over the sweep from vssa to vdda; the
# PMOS-only CMFB switches pass vctl and pbias, so they are judged over the upper half
proc switch_ron {folder} {
    set table [measure::table [file join $folder switch_ron.txt]]
    set levels [measure::column $table swept]
    set supply [lindex [measure::column $table vdda_level] 0]
    set groups {
        sense {sense}
        sum_reset {sum_p_reset sum_n_reset}
        cf_reset {cf_reset_p cf_reset_n}
        cf_out {cf_out_p cf_out_n}
        cc_1 {cc_1}
        cc_2 {cc_2}
        cc_4 {cc_4}
        cc_8 {cc_8}
        cds {cds_p cds_n}
        cmfb_out {cmfb_out_p cmfb_out_n}
        cmfb_vcm {cmfb_vcm_p cmfb_vcm_n}
    }
    foreach {group names} $groups {
        set values {}
        foreach name $names {
            lappend values {*}[measure::column $table $name]
        }
        puts [format "ron_%s_max_ohm = %.1f" $group [measure::worst $values max]]
    }
    set values {}
    foreach name {cmfb_vctl_p cmfb_vctl_n cmfb_pbias_p cmfb_pbias_n} {
        foreach level $levels value [measure::column $table $name] {
            if {$level >= $supply / 2} {
                lappend values $value
            }
        }
    }
    puts [format "ron_cmfb_pmos_max_ohm = %.1f" [measure::worst $values max]]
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

    # a start-up just inside the limit must be seen to hold at later phase ends
    if {[lindex $ends end] - $ready <= 20e-6} {
        error [format "the last phase ends %.2f us after the supply's 90 %% point, not past 20 us" \
            [expr {([lindex $ends end] - $ready) * 1e6}]]
    }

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

# rows of a table in which a column holds a value, as a table
proc rows_where {table name value} {
    set keep [lmap entry [measure::column $table $name] {expr {$entry == $value}}]
    if {[lsearch $keep 1] < 0} {
        error "no rows with $name $value"
    }
    set result {}
    dict for {key column} $table {
        dict set result $key [lmap entry $column flag $keep {
            if {!$flag} continue
            set entry
        }]
    }
    return $result
}

# both codes come from one run, each with its own settled level and clock burst
proc vctrl_kick {folder} {
    set table [measure::table [file join $folder vctrl_kick.txt]]
    set worst 0
    foreach code {0 255} {
        lassign [kick_of [rows_where $table code $code]] kick settled release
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
        ties $folder ties_$phase
        lassign [loop_figures $folder $name] crossing margin beta
        puts [format "pm_${name}_deg = %.2f" $margin]
        puts [format "ugf_${name}_mhz = %.3f" [expr {$crossing / 1e6}]]
        puts [format "beta_${name} = %.4f" $beta]
        lappend margins $margin
    }
    puts [format "pm_deg = %.2f" [tcl::mathfunc::min {*}$margins]]
    cpu_time $folder
}

# phase-1 autozero loop of the front end at the lock code and with the whole
# C_C bank off and on
proc fe_autozero {folder} {
    set worst {}
    foreach case {0 1 2} label {lock least most} {
        ties $folder ties$case
        lassign [loop_figures $folder az$case] crossing margin
        puts [format "pm_${label}_deg = %.2f" $margin]
        puts [format "ugf_${label}_mhz = %.3f" [expr {$crossing / 1e6}]]
        if {$worst eq {} || $margin < [lindex $worst 1]} {
            set worst [list $crossing $margin]
        }
    }
    lassign $worst crossing margin
    puts [format "pm_deg = %.2f" $margin]
    puts [format "ugf_mhz = %.3f" [expr {$crossing / 1e6}]]
    cpu_time $folder
}

# common-mode loops: integrator 1 in phase 1, the front end and integrator 2 in phase 2
proc cmfb_loop {folder} {
    ties $folder ties_phase1
    ties $folder ties_phase2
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
