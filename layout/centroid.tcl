# finger pattern of the input pair on one side: A BB AA ... with a dummy at each end
proc centroid_pattern {a b n} {
    set gates [list $a]
    set next $b
    for {set i 1} {$i < $n} {incr i} {
        lappend gates $next $next
        set next [expr {$next eq $a ? $b : $a}]
    }
    lappend gates $next
    return $gates
}

# gates and contacts of the common-centroid row, one {side gates contacts}
# entry a side, each side ordered from left to right; the right side is the
# left one mirrored about the spine
proc centroid_sides {d1 g1 d2 g2 s1 ng} {
    set nl [expr {($ng + 1) / 2}]
    set sides {}
    foreach side {L R} n [list $nl [expr {$ng - $nl}]] {
        set gates [centroid_pattern $g1 $g2 $n]
        set contacts {}
        for {set k 0} {$k <= [llength $gates]} {incr k} {
            if {$k % 2} {
                lappend contacts $s1
            } else {
                set f [expr {$k == 0 ? 0 : $k - 1}]
                lappend contacts [expr {[lindex $gates $f] eq $g1 ? $d1 : $d2}]
            }
        }
        if {$side eq "R"} {
            set gates [lreverse $gates]
            set contacts [lreverse $contacts]
        }
        lappend sides [list $side $gates $contacts]
    }
    return $sides
}
