#!/usr/bin/env tclsh
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set variant ihp-sg13g2/bustac_ctrl/base

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc metric {stage key} {
    set path [file join $::work logs $::variant $stage.json]
    set data [json::json2dict [read_text $path]]
    if {![dict exists $data $key]} { fail "$key is missing from $path" }
    set value [dict get $data $key]
    if {![string is double -strict $value] || abs($value) >= 1e20} { fail "$key in $path is $value" }
    return $value
}

# The corner of the worst path in one report_checks section of the final report.
proc worst_corner {section} {
    set path [file join $::work reports $::variant 6_finish.rpt]
    set lines [split [read_text $path] "\n"]
    set start [lsearch -exact $lines "finish report_checks -path_delay $section"]
    if {$start < 0} { fail "no $section paths in $path" }
    set worst ""
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {[string match "=====*" $line]} break
        if {[regexp {^Corner: (\S+)} $line -> corner]} continue
        if {[regexp {^\s*(-?[0-9.]+)\s+slack \(} $line -> slack]} {
            if {$worst eq "" || $slack < [lindex $worst 1]} { set worst [list $corner $slack] }
        }
    }
    if {$worst eq ""} { fail "no slack found under the $section paths of $path" }
    return [lindex $worst 0]
}

# run
foreach folder {logs objects reports results} { file delete -force [file join $work $folder] }
file mkdir $work
if {![info exists env(FLOW_HOME)]} { set env(FLOW_HOME) /opt/orfs/flow }
set env(BUSTAC_ROOT) $root

# Yosys's abc can hang where TMPDIR is long and no terminal is set.
set env(TMPDIR) /tmp

set log [file join $work flow.log]
set command [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command >& $log}]} {
    puts stderr [join [lrange [split [read_text $log] "\n"] end-30 end] "\n"]
    fail "the flow stopped, see $log"
}

# figures
set violations [metric 5_2_route detailedroute__route__drc_errors]
set setup [metric 6_report finish__timing__setup__ws]
set hold [metric 6_report finish__timing__hold__ws]

puts "worst setup path at the [worst_corner max] corner, worst hold path at the [worst_corner min] corner"
puts "route_violations = [expr {int($violations)}]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
