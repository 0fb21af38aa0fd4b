# copy of the ota subcircuit with chosen transistor terminals on new ports:
# tclsh open_ota.tcl NETLIST COPY OUTPUT RULE...
#
# A rule {TERMINAL NET PORT ?TERMINAL NETS ...?} moves TERMINAL from NET to
# PORT on every transistor that also has each further TERMINAL on one of its
# NETS. channel stands for drain or source, which an extraction may swap.

namespace eval open {
    variable terminals {drain 0 gate 1 source 2 bulk 3}
}

# cards with their continuation lines joined
proc open::cards {text} {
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

proc open::is_mos {words} {
    set type [string tolower [string index [lindex $words 0] 0]]
    if {$type eq "m"} {
        return [expr {[llength $words] >= 6}]
    }
    return [expr {$type eq "x" && [llength $words] >= 6 && [regexp -nocase {[np]mos} [lindex $words 5]]}]
}

# positions of a terminal's nodes in a transistor card
proc open::positions {terminal} {
    variable terminals
    if {$terminal eq "channel"} {
        return {1 3}
    }
    if {![dict exists $terminals $terminal]} {
        error "no terminal '$terminal' (drain, gate, source, bulk or channel)"
    }
    return [expr {[dict get $terminals $terminal] + 1}]
}

proc open::on {words terminal nets} {
    foreach position [positions $terminal] {
        if {[lsearch -exact -nocase $nets [lindex $words $position]] >= 0} {
            return 1
        }
    }
    return 0
}

proc open::check_rule {rule} {
    if {[llength $rule] < 3 || [llength $rule] % 2 == 0} {
        error "rule '$rule' is not TERMINAL NET PORT followed by TERMINAL NETS pairs"
    }
    foreach {terminal nets} [lrange $rule 3 end] {
        positions $terminal
    }
    positions [lindex $rule 0]
}

# the subcircuit CELL of a netlist's text, copied as COPY with the rules applied
proc open::cell {text cell copy rules} {
    foreach rule $rules {
        check_rule $rule
    }
    set body {}
    set header {}
    set inside 0
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set header $words
        } elseif {$inside && $first eq ".ends"} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $card
        }
    }
    if {$inside == 0} {
        error "no subcircuit $cell"
    }
    if {$inside == 1} {
        error "subcircuit $cell has no .ends"
    }

    # ports stop at the first parameter
    set ports {}
    foreach word [lrange $header 2 end] {
        if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    set added {}
    foreach rule $rules {
        set port [lindex $rule 2]
        if {[lsearch -exact -nocase $ports $port] >= 0} {
            error "port $port is already a port of $cell"
        }
        foreach card $body {
            if {[lsearch -exact -nocase [regexp -all -inline {\S+} $card] $port] >= 0} {
                error "port $port is already a net inside $cell"
            }
        }
        if {[lsearch -exact $added $port] < 0} {
            lappend added $port
        }
    }

    set lines {}
    set matched [lrepeat [llength $rules] 0]
    foreach card $body {
        set words [regexp -all -inline {\S+} $card]
        if {$words eq {} || [string match {[*$]*} [lindex $words 0]] || ![is_mos $words]} {
            lappend lines $card
            continue
        }
        set moved $words
        set index 0
        foreach rule $rules {
            lassign $rule terminal net port
            set chosen [expr {[on $words $terminal [list $net]]}]
            foreach {other nets} [lrange $rule 3 end] {
                if {![on $words $other $nets]} {
                    set chosen 0
                }
            }
            if {$chosen} {
                foreach position [positions $terminal] {
                    if {[string equal -nocase [lindex $words $position] $net]} {
                        lset moved $position $port
                    }
                }
                lset matched $index [expr {[lindex $matched $index] + 1}]
            }
            incr index
        }
        lappend lines [join $moved { }]
    }
    foreach rule $rules count $matched {
        if {$count == 0} {
            error "rule '$rule' matches no device of $cell"
        }
    }
    set ports [concat $ports $added]
    return ".subckt $copy [join $ports { }]\n[join $lines \n]\n.ends $copy\n"
}

proc open::netlist {path copy output rules} {
    if {![file readable $path]} {
        error "$path: no such netlist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set opened [cell $text ota $copy $rules]
    set channel [open $output w]
    puts -nonewline $channel $opened
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh open_ota.tcl NETLIST COPY OUTPUT RULE..."
        exit 2
    }
    lassign $argv netlist copy output
    if {[catch {open::netlist $netlist $copy $output [lrange $argv 3 end]} message]} {
        puts stderr "open_ota: $message"
        file delete -force $output
        exit 1
    }
}
