# parallel fingers of a flat extracted netlist as one device each:
# tclsh merge_fingers.tcl EXTRACTED MERGED

namespace eval merge {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable summed {w ng ad as pd ps}
}

proc merge::number {text} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa scale]} {
        error "'$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

proc merge::engineering {value scale suffix} {
    return [format %.6g [expr {$value / $scale}]]$suffix
}

# cards with their continuation lines joined
proc merge::cards {text} {
    set cards {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

proc merge::is_mos {model} {
    return [regexp -nocase {^sg13_(lv|hv)_[np]mos$} $model]
}

# {name nodes model parameters} of a transistor card, or {} for any other card
proc merge::transistor {card} {
    if {![string match -nocase x* $card]} {
        return {}
    }
    set words [regexp -all -inline {\S+} $card]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set model [lindex $words [expr {$first - 1}]]
    if {![is_mos $model]} {
        return {}
    }
    set nodes [lrange $words 1 end-[expr {[llength $words] - $first + 1}]]
    if {[llength $nodes] != 4} {
        error "'$card' has [llength $nodes] nodes, not drain, gate, source and bulk"
    }
    set parameters {}
    foreach word [lrange $words $first end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            error "'$card': '$word' is no parameter"
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "'$card' has no $key"
        }
        number [dict get $parameters $key]
    }
    return [list [lindex $words 0] $nodes $model $parameters]
}

# fingers of another width stay apart, because the model takes w/ng as the
# width of each finger
proc merge::key {model nodes parameters} {
    variable summed
    lassign $nodes drain gate source bulk
    set ends [lsort [list $drain $source]]
    set fingers [expr {[dict exists $parameters ng] ? [number [dict get $parameters ng]] : 1.0}]
    set width [format %.6g [expr {[number [dict get $parameters w]] / $fingers}]]
    set others {}
    foreach key [lsort [dict keys $parameters]] {
        if {$key ni $summed} {
            set value [dict get $parameters $key]
            catch {set value [number $value]}
            lappend others $key=$value
        } elseif {$key ne "w" && $key ne "ng"} {
            lappend others $key
        }
    }
    return [list [string tolower $model] $ends $gate $bulk $width $others]
}

proc merge::netlist {text} {
    set cards [cards $text]
    if {[lsearch -regexp -nocase $cards {^\.subckt\s}] < 0 || [lsearch -regexp -nocase $cards {^\.ends}] < 0} {
        error "no .subckt with its .ends"
    }

    # fingers by key
    set groups {}
    foreach card $cards {
        set device [transistor $card]
        if {$device ne ""} {
            lassign $device name nodes model parameters
            dict lappend groups [key $model $nodes $parameters] $device
        }
    }

    # one card for each group, where its first finger stood
    set merged {}
    foreach key [dict keys $groups] {
        set fingers [dict get $groups $key]
        lassign [lindex $fingers 0] name nodes model parameters
        if {[llength $fingers] == 1} {
            dict set merged $name {}
            continue
        }
        set drain [lindex $nodes 0]
        set totals [dict create w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach finger $fingers {
            lassign $finger finger_name finger_nodes finger_model values
            dict set totals w [expr {[dict get $totals w] + [number [dict get $values w]]}]
            set count [expr {[dict exists $values ng] ? [dict get $values ng] : 1}]
            if {![string is integer -strict $count]} {
                error "$finger_name: ng=$count is not a whole number"
            }
            dict incr totals ng $count

            # a finger drawn the other way round brings its drain to the source
            set swapped [expr {[lindex $finger_nodes 0] ne $drain}]
            foreach {key twin} {ad as as ad pd ps ps pd} {
                if {[dict exists $values $key]} {
                    set target [expr {$swapped ? $twin : $key}]
                    dict set totals $target [expr {[dict get $totals $target] + [number [dict get $values $key]]}]
                }
            }
        }
        set words [list $name {*}$nodes $model]
        foreach {key value} $parameters {
            switch -- $key {
                w {
                    lappend words w=[engineering [dict get $totals w] 1e-6 u] ng=[dict get $totals ng]
                }
                ng {}
                ad - as {
                    lappend words $key=[engineering [dict get $totals $key] 1e-12 p]
                }
                pd - ps {
                    lappend words $key=[engineering [dict get $totals $key] 1e-6 u]
                }
                default {
                    lappend words $key=$value
                }
            }
        }
        dict set merged $name [join $words]
    }

    set output {}
    foreach card $cards {
        set device [transistor $card]
        if {$device eq ""} {
            lappend output $card
        } elseif {[dict exists $merged [lindex $device 0]]} {
            set replacement [dict get $merged [lindex $device 0]]
            lappend output [expr {$replacement eq "" ? $card : $replacement}]
        }
    }
    if {[string match {\**} [lindex $output 0]]} {
        set output [linsert $output 1 "* parallel fingers merged by merge_fingers.tcl"]
    }
    return [join $output "\n"]
}

proc merge::file {input output} {
    if {![::file readable $input]} {
        error "$input: no such netlist"
    }
    set channel [open $input]
    set text [read $channel]
    close $channel
    if {[catch {netlist $text} merged]} {
        error "$input: $merged"
    }
    set partial $output.part
    set channel [open $partial w]
    puts -nonewline $channel $merged
    close $channel
    ::file rename -force $partial $output
}

if {[info exists argv0] && [::file normalize $argv0] eq [::file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    if {[catch {merge::file {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
