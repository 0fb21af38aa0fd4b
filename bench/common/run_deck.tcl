# a bench deck run by a command bench: tclsh run_deck.tcl DECK ?INCLUDE...?
#
# The run's cells ($SIGNOFF_NETLIST) and the extra includes (in $SIGNOFF_DIR)
# are added, and the run's corner ($SIGNOFF_HEADER) takes the place of the
# deck's .lib lines. The deck runs in $SIGNOFF_DIR as run.sp, its log in run.log.

proc deck_text {deck includes} {
    global env
    set channel [open $deck]
    set lines [split [read $channel] "\n"]
    close $channel
    set folder [file dirname [file normalize $deck]]
    set text [list [lindex $lines 0] ".include $env(SIGNOFF_NETLIST)"]
    foreach include $includes {
        lappend text ".include [file join $env(SIGNOFF_DIR) $include]"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.(lib\s|end\s*$)} $line]} {
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            while {[regexp {\$\{?(\w+)\}?} $path variable name]} {
                if {![info exists env($name)]} {
                    error "$deck: $name is not set"
                }
                set path [string map [list $variable $env($name)] $path]
            }
            if {[file pathtype $path] eq "relative"} {
                set path [file join $folder $path]
            }
            if {![file readable $path]} {
                error "$deck: no file $path"
            }
            set line ".include $path"
        }
        lappend text $line
    }

    # the corner's parameters come last, since the last .param wins
    lappend text ".include $env(SIGNOFF_HEADER)" .end
    return [join $text "\n"]
}

proc run_deck {deck includes} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set run [file join $env(SIGNOFF_DIR) run.sp]
    set log [file join $env(SIGNOFF_DIR) run.log]
    set channel [open $run w]
    puts $channel [deck_text $deck $includes]
    close $channel

    # ngspice leaves with 0 after many failures in .control, so its log is read too
    set here [pwd]
    cd $env(SIGNOFF_DIR)
    set failed [catch {exec ngspice -b $run > $log 2>@1} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    set errors [regexp -all -inline -line -nocase {^.*(?:^\s*error\y|^\s*fatal\y|simulation\(s\) aborted|timestep too small|no such vector|unable to open|undefined parameter|can't evaluate).*$} $text]
    if {$errors ne {}} {
        error "ngspice: [lindex $errors 0] (see $log)"
    }
    if {$failed} {
        error "ngspice failed: $message (see $log)"
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {run_deck [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "run_deck: $message"
        exit 1
    }
}
