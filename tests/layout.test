package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set layout [file join $here .. layout]
source [file join $layout centroid.tcl]

# the device table and the centroid pair of the layout script, read as it sets them
proc script_setting {path name} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set command {}
    foreach line $lines {
        if {$command eq {} && ![string match "set $name *" $line]} {
            continue
        }
        append command $line "\n"
        if {[info complete $command]} {
            return [apply [list {} $command]]
        }
    }
    error "$path: no setting of $name"
}
set devices [script_setting [file join $layout ota.tcl] devices]
set centroid [script_setting [file join $layout ota.tcl] centroid]
foreach {name type d g s w l ng} $devices {
    set dev($name) [list $type $d $g $s $w $l $ng]
}

# finger centres of a mirrored row: each side counted from the left, the left
# side ending and the right side starting a gap away from the spine at x = 0
proc finger_centres {sides pitch y {gap 5.0}} {
    set centres {}
    foreach entry $sides {
        lassign $entry side gates
        set count [llength $gates]
        set finger 0
        foreach gate $gates {
            if {$side eq "L"} {
                set x [expr {-$gap - ($count - $finger - 0.5) * $pitch}]
            } else {
                set x [expr {$gap + ($finger + 0.5) * $pitch}]
            }
            lappend centres [list $gate $x $y]
            incr finger
        }
    }
    return $centres
}

# centroid of the fingers on one gate net, {count x y}
proc centroid_of {centres net} {
    set count 0
    set x 0.0
    set y 0.0
    foreach centre $centres {
        lassign $centre gate cx cy
        if {$gate eq $net} {
            incr count
            set x [expr {$x + $cx}]
            set y [expr {$y + $cy}]
        }
    }
    if {$count == 0} {
        error "no finger on $net"
    }
    return [list $count [expr {$x / $count}] [expr {$y / $count}]]
}

# distance between the two gate nets' centroids along x and y, in um
proc centroid_offset {sides pitch {y 12.0}} {
    set centres [finger_centres $sides $pitch $y]
    set nets [lsort -unique [lmap centre $centres {lindex $centre 0}]]
    if {[llength $nets] != 2} {
        error "the row holds [llength $nets] gate nets, not two"
    }
    lassign [centroid_of $centres [lindex $nets 0]] count_a xa ya
    lassign [centroid_of $centres [lindex $nets 1]] count_b xb yb
    if {$count_a != $count_b} {
        error "[lindex $nets 0] has $count_a fingers and [lindex $nets 1] has $count_b"
    }
    return [list [expr {$xb - $xa}] [expr {$yb - $ya}]]
}

proc input_pair_sides {} {
    lassign $::centroid first second
    lassign $::dev($first) type d1 g1 s1 w l ng
    lassign $::dev($second) type d2 g2 s2 w l ng
    return [centroid_sides $d1 $g1 $d2 $g2 $s1 $ng]
}
proc input_pair_pitch {} {
    return [expr {[lindex $::dev([lindex $::centroid 0]) 5] + 2 * 0.19}]
}

test pair-nets {the centroid row is the input pair, inp against inn} -body {
    lassign $centroid first second
    list [lindex $dev($first) 2] [lindex $dev($second) 2]
} -result {inp inn}
test pair-fingers {every finger of both devices is drawn, half on each side} -body {
    lassign $centroid first
    set ng [lindex $dev($first) 6]
    set counts {}
    foreach entry [input_pair_sides] {
        lassign $entry side gates
        lappend counts $side [llength [lsearch -all $gates inp]] [llength [lsearch -all $gates inn]]
    }
    list [expr {$ng}] $counts
} -result {30 {L 15 15 R 15 15}}
test pair-centroid {the inp and inn centroids coincide along both axes} -body {
    lassign [centroid_offset [input_pair_sides] [input_pair_pitch]] dx dy
    list [expr {abs($dx) < 1e-9}] [expr {abs($dy) < 1e-9}]
} -result {1 1}
test pair-contacts {every finger lies between its own drain and the shared source} -body {
    lassign $centroid first second
    foreach name $centroid {
        lassign $dev($name) type drain gate source
        set drains($gate) $drain
    }
    set wrong 0
    foreach entry [input_pair_sides] {
        lassign $entry side gates contacts
        foreach gate $gates left [lrange $contacts 0 end-1] right [lrange $contacts 1 end] {
            if {[lsort [list $left $right]] ne [lsort [list $drains($gate) $source]]} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0
test swapped-fingers {two neighbouring fingers of different nets swapped move the centroids apart} -body {
    set sides [input_pair_sides]
    set gates [lindex $sides 0 1]
    if {[lindex $gates 0] eq [lindex $gates 1]} {
        error "the first two fingers share a net"
    }
    lset sides 0 1 [lreplace $gates 0 1 [lindex $gates 1] [lindex $gates 0]]
    lassign [centroid_offset $sides [input_pair_pitch]] dx dy
    expr {abs($dx) > 1e-3}
} -result 1
test unmirrored-side {a right side drawn in the left side's order moves the centroids apart} -body {
    set sides [input_pair_sides]
    lset sides 1 1 [lindex $sides 0 1]
    lassign [centroid_offset $sides [input_pair_pitch]] dx dy
    expr {abs($dx) > 1e-3}
} -result 1
test uneven-fingers {a row with more fingers of one net fails} -body {
    centroid_offset {{L {inp inn inn}} {R {inn inp}}} 0.78
} -returnCodes error -match glob -result {*has 3 fingers and*has 2}
test missing-setting {a script without the device table fails} -body {
    set path [makeFile "set other {}\n" bare.tcl]
    script_setting $path devices
} -returnCodes error -match glob -result {*no setting of devices}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "layout: $passed passed, $failed failed"
exit [expr {$failed > 0}]
