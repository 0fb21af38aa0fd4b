package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout merge_fingers.tcl]
source $script
set scratch [makeDirectory merge_scratch]

proc write_netlist {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc merged_cards {} {
    set output [file join $::scratch fingers.spice]
    merge::file [file join $::here cases fingers.spice] $output
    set channel [open $output]
    set cards [split [string trim [read $channel]] "\n"]
    close $channel
    return $cards
}

proc card {name} {
    lsearch -inline -all [merged_cards] "$name *"
}

# merging
test merge-parallel {three fingers, one the other way round, give one device with summed sizes} -body {
    card X0
} -result {{X0 out in tail vss sg13_lv_nmos ad=1.8p pd=11u as=1.7p ps=10u w=6u ng=3 l=0.5u pre_layout=0}}
test merge-fingers-gone {the other fingers are dropped} -body {
    list [card X1] [card X2] [card X5] [card X9]
} -result {{} {} {} {}}
test merge-dummy {the dummy is kept as it was} -body {
    card X3
} -result {{X3 vss vss vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=0.5u pre_layout=0}}
test merge-swapped {a finger with drain and source swapped brings its drain area to the source} -body {
    card X4
} -result {{X4 tail bias vss vss sg13_lv_nmos ad=5p pd=25u as=5p ps=25u w=8u ng=2 l=1u pre_layout=0}}
test merge-ng {fingers with ng of their own add it up} -body {
    card X8
} -result {{X8 out bias vdd vdd sg13_lv_pmos ad=2p pd=10u as=2p ps=10u w=8u ng=4 l=0.5u pre_layout=0}}
test merge-length {a device of another length stays apart} -body {
    card X6
} -result {{X6 tail bias vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u pre_layout=0}}
test merge-net {a device with another gate net stays apart} -body {
    card X7
} -result {{X7 tail in vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0}}
test merge-width {a finger of another width stays apart} -body {
    merge::netlist ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=1u l=1u\nX1 d g s b sg13_lv_nmos w=2u l=1u\n.ends a\n"
} -result ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=1u l=1u\nX1 d g s b sg13_lv_nmos w=2u l=1u\n.ends a\n"
test merge-continuation {continuation lines belong to their card} -body {
    merge::netlist ".subckt a d g s b\nX0 d g s b sg13_lv_nmos\n+ w=1u l=1u\nX1 s g d b sg13_lv_nmos w=1u\n+ l=1u\n.ends a\n"
} -result ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=2u ng=2 l=1u\n.ends a\n"

# what is kept
test keep-rest {ports, capacitors and other devices are kept in order} -body {
    lsearch -all -inline -not -regexp [merged_cards] {sg13_lv_[np]mos}
} -result {{* amp, extracted by Magic} {* parallel fingers merged by merge_fingers.tcl} {.subckt amp in out bias vdd vss} {X10 vdd out vss cap_cmim l=10u w=10u} {Cw0 bias vss 2.5e-15} {Cw1 in out 4e-16} {Cw2 out vss 1.2e-15} {.ends amp}}

# bad input
test input-missing {a missing netlist fails} -body {
    merge::file [file join $scratch absent.spice] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*no such netlist}
test input-unended {a netlist without .ends fails} -body {
    merge::file [write_netlist unended.spice ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=1u l=1u\n"] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*no .subckt with its .ends}
test input-width {a width that is no number fails} -body {
    merge::netlist ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=1x l=1u\n.ends a\n"
} -returnCodes error -match glob -result {*'1x' is not a number}
test input-nodes {a transistor with three nodes fails} -body {
    merge::netlist ".subckt a d g s b\nX0 d g s sg13_lv_nmos w=1u l=1u\n.ends a\n"
} -returnCodes error -match glob -result {*has 3 nodes*}
test input-length {a transistor without l fails} -body {
    merge::netlist ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=1u\n.ends a\n"
} -returnCodes error -match glob -result {*has no l}
test command-fails {the command exits non-zero and writes nothing on bad input} -body {
    set output [file join $scratch never.spice]
    list [catch {exec tclsh $script [file join $scratch absent.spice] $output}] [file exists $output]
} -result {1 0}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "merge: $passed passed, $failed failed"
exit [expr {$failed > 0}]
