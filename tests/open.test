package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench common open_ota.tcl]
source $script
set scratch [makeDirectory open_scratch]
set case [file join $here cases open_cell.spice]

proc opened {args} {
    set output [file join $::scratch opened.spice]
    open::netlist $::case ota_open $output $args
    set channel [open $output]
    set cards [split [string trim [read $channel]] "\n"]
    close $channel
    return $cards
}

proc card {cards name} {
    lsearch -inline -all $cards "$name *"
}

# moved terminals
test gates-moved {the gates on each input move to their own port} -body {
    set cards [opened {gate inp gate_p} {gate inn gate_n}]
    list [card $cards X1] [card $cards X2]
} -result {{{X1 d1p gate_p tail vssa sg13_lv_nmos w=10u l=0.4u ng=2}} {{X2 tail gate_n d1n vssa sg13_lv_nmos w=10u l=0.4u ng=2}}}
test gates-ports {the new ports follow the cell's own, under the copy's name} -body {
    set cards [opened {gate inp gate_p} {gate inn gate_n}]
    list [lindex $cards 0] [lindex $cards end]
} -result {{.subckt ota_open inp inn outp outn vdda vssa gate_p gate_n} {.ends ota_open}}
test channel-either-side {a drain or source on the net moves where the gate matches, however the extraction ordered them} -body {
    set cards [opened {channel outp drivep gate {pcas ncas}}]
    list [card $cards X5] [card $cards X6]
} -result {{{X5 drivep pcas fn vdda sg13_lv_pmos w=20u l=0.5u}} {{X6 sn ncas drivep vssa sg13_lv_nmos w=9u l=2u}}}

# untouched devices
test gates-rest {switches on the inputs, other devices, capacitors and comments are kept in order} -body {
    lrange [opened {gate inp gate_p} {gate inn gate_n}] 3 end-1
} -result {{X3 outp az inn vssa sg13_lv_nmos w=8u l=0.5u} {X4 inp vssa outp vssa sg13_lv_nmos w=8u l=0.5u} {X5 outp pcas fn vdda sg13_lv_pmos w=20u l=0.5u} {X6 sn ncas outp vssa sg13_lv_nmos w=9u l=2u} {X7 outn pcas fp vdda sg13_lv_pmos w=20u l=0.5u} {X8 vctl outp cap_cmim l=14u w=14u} {* wire loads} {Cw0 inp outp 1e-16} {Cw1 inn vssa 2e-15}}
test channel-condition {devices on the net whose gate is elsewhere keep it} -body {
    set cards [opened {channel outp drivep gate {pcas ncas}}]
    list [card $cards X3] [card $cards X4] [card $cards X7] [card $cards X8]
} -result {{{X3 outp az inn vssa sg13_lv_nmos w=8u l=0.5u}} {{X4 inp vssa outp vssa sg13_lv_nmos w=8u l=0.5u}} {{X7 outn pcas fp vdda sg13_lv_pmos w=20u l=0.5u}} {{X8 vctl outp cap_cmim l=14u w=14u}}}
test other-cell {a cell of another name is neither copied nor changed} -body {
    lsearch -all -inline [opened {gate inp gate_p}] *other*
} -result {}

# bad input
test missing-cell {a netlist without the cell fails} -body {
    open::cell ".subckt amp a b\nX0 a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends amp\n" ota ota_open {{gate a gate_a}}
} -returnCodes error -result {no subcircuit ota}
test unended-cell {a cell without .ends fails} -body {
    open::cell ".subckt ota a b\nX0 a b 0 0 sg13_lv_nmos w=1u l=1u\n" ota ota_open {{gate b gate_b}}
} -returnCodes error -result {subcircuit ota has no .ends}
test rule-unmatched {a rule that matches no device fails} -body {
    opened {gate inp gate_p} {gate outp gate_x}
} -returnCodes error -result {rule 'gate outp gate_x' matches no device of ota}
test rule-condition-unmatched {a rule whose condition excludes every device fails} -body {
    opened {channel outp drivep gate vbic}
} -returnCodes error -match glob -result {*matches no device of ota}
test rule-terminal {an unknown terminal fails} -body {
    opened {base inp gate_p}
} -returnCodes error -match glob -result {no terminal 'base'*}
test rule-shape {a rule without its port fails} -body {
    opened {gate inp}
} -returnCodes error -match glob -result {*is not TERMINAL NET PORT*}
test port-taken {a new port that is already a net of the cell fails} -body {
    opened {gate inp tail}
} -returnCodes error -result {port tail is already a net inside ota}
test netlist-missing {a missing netlist fails} -body {
    open::netlist [file join $scratch absent.spice] ota_open [file join $scratch out.spice] {{gate inp gate_p}}
} -returnCodes error -match glob -result {*no such netlist}
test command-fails {the command exits non-zero and leaves no copy on a rule that matches nothing} -body {
    set output [file join $scratch never.spice]
    set code [catch {exec tclsh $script $case ota_open $output {gate outp gate_x} 2>@1} message]
    list $code [file exists $output] [string match {*matches no device*} $message]
} -result {1 0 1}
test command-writes {the command writes the copy} -body {
    set output [file join $scratch written.spice]
    exec tclsh $script $case ota_open $output {gate inp gate_p}
    set channel [open $output]
    set text [read $channel]
    close $channel
    string match "*X1 d1p gate_p tail vssa*" $text
} -result 1

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "open: $passed passed, $failed failed"
exit [expr {$failed > 0}]
