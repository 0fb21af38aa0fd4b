# the canceller through the stock flow to 6_final.odb, then timed one corner
# at a time: tclsh flow/run.tcl WORKDIR

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
set config [file join $flow_dir config.mk]

proc fail {message} {
    puts stderr "run: $message"
    exit 1
}

proc tail_of {path lines} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path]
    set text [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    return [join [lrange $text end-[expr {$lines - 1}] end] "\n"]
}

proc inside {path folder} {
    set path [file split $path]
    set folder [file split $folder]
    expr {[lrange $path 0 [llength $folder]-1] eq $folder}
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl WORKDIR"
    exit 1
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the flow's folder"
}
set flow_home [file normalize $env(FLOW_HOME)]
set work [file normalize [lindex $argv 0]]

# the work folder stays out of the flow's own tree and out of tracked folders
if {[inside $work $flow_home]} {
    fail "$work lies inside FLOW_HOME"
}
if {[inside $work $root] && ![inside $work [file join $root build]]} {
    fail "$work lies in the project outside build/"
}

# Earlier results are removed, so that make starts again from the RTL. A
# folder that holds other files and no flow.log is left alone.
if {[glob -nocomplain -directory $work *] ne {} && ![file exists [file join $work flow.log]]} {
    fail "$work holds other files and no flow.log of an earlier run"
}
file mkdir $work
foreach name {logs objects reports results sta flow.log cpu_time.txt} {
    file delete -force [file join $work $name]
}
file mkdir [file join $work sta]

set make [list make -f [file join $flow_home Makefile] DESIGN_CONFIG=$config WORK_HOME=$work]

# settings as the flow resolves them
set settings [dict create]
set names {LOG_DIR RESULTS_DIR CORNERS SLOW_LIB_FILES FAST_LIB_FILES}
if {[catch {exec {*}$make -s {*}[lmap name $names {string cat print- $name}] 2>@1} text]} {
    fail "make cannot read $config: $text"
}
foreach line [split $text "\n"] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name {LOG_DIR RESULTS_DIR CORNERS} {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        fail "make gives no $name for $config"
    }
}
set results [dict get $settings RESULTS_DIR]

# the final report's log is the make target that writes 6_final.odb and 6_final.spef
set target [file join [dict get $settings LOG_DIR] 6_report.log]
set steps [list "[join $make] $target > flow.log 2>&1"]

# then one openroad session for each corner, with only its Liberty loaded
foreach corner [dict get $settings CORNERS] {
    set name [string toupper $corner]_LIB_FILES
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        fail "make gives no $name for corner $corner"
    }
    lappend steps [join [list env \
        STA_CORNER=$corner \
        "STA_LIBS='[dict get $settings $name]'" \
        STA_ODB=[file join $results 6_final.odb] \
        STA_SPEF=[file join $results 6_final.spef] \
        STA_SDC=[file join $flow_dir canceller.sdc] \
        STA_REPORT=[file join $work sta $corner.rpt] \
        openroad -no_init -threads 2 -exit [file join $flow_dir sta.tcl] \
        "> [file join sta $corner.log] 2>&1"]]
}

# bash's time counts the user and system time of every child that make and
# openroad wait for
set script "cd '$work' && TIMEFORMAT='%U %S' && { time { [join $steps { && }]; }; } 2> cpu_time.txt"
if {[catch {exec bash -c $script} message]} {
    set log [file join $work flow.log]
    foreach corner [dict get $settings CORNERS] {
        set sta_log [file join $work sta $corner.log]
        if {[file exists $sta_log]} {
            set log $sta_log
        }
    }
    fail "the flow stopped ($message), last lines of $log:\n[tail_of $log 20]"
}
