#!/usr/bin/env tclsh
# Tests of flow/reports.tcl

package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
puts "reports.test: running"

set corners {slow fast}

# Slacks
test slacks-read "each corner's slacks are read with their sign" -body {
    set slacks [flow_reports::corner_slacks "slow setup 14.3969\nslow hold -0.0500\nfast setup 15.4595\nfast hold 0.2669\n" $corners]
    list [dict get $slacks slow setup] [dict get $slacks slow hold] [dict get $slacks fast hold]
} -result {14.3969 -0.0500 0.2669}

test slacks-worst-setup "the worst setup slack is the least, in either order" -body {
    set first [flow_reports::worst [flow_reports::corner_slacks "slow setup 7.2\nslow hold 0.5\nfast setup 14.4\nfast hold 0.3" $corners] setup]
    set second [flow_reports::worst [flow_reports::corner_slacks "fast setup 14.4\nfast hold 0.3\nslow setup 7.2\nslow hold 0.5" $corners] setup]
    list $first $second
} -result {{7.2 slow} {7.2 slow}}

test slacks-worst-hold "the worst hold slack is the least, in either order" -body {
    set first [flow_reports::worst [flow_reports::corner_slacks "slow setup 7.2\nslow hold 0.5\nfast setup 14.4\nfast hold 0.25" $corners] hold]
    set second [flow_reports::worst [flow_reports::corner_slacks "slow setup 14.4\nslow hold 0.25\nfast setup 7.2\nfast hold 0.5" $corners] hold]
    list $first $second
} -result {{0.25 fast} {0.25 slow}}

test slacks-negative-worst "a negative slack is worse than a positive one" -body {
    flow_reports::worst [flow_reports::corner_slacks "slow setup -0.3\nslow hold 0.1\nfast setup 0.3\nfast hold 0.1" $corners] setup
} -result {-0.3 slow}

test slacks-missing-corner "a corner without slacks fails" -body {
    flow_reports::corner_slacks "slow setup 14.4\nslow hold 0.8" $corners
} -returnCodes error -match glob -result "no setup slack for corner fast"

test slacks-missing-kind "a corner without its hold slack fails" -body {
    flow_reports::corner_slacks "slow setup 14.4\nslow hold 0.8\nfast setup 15.4" $corners
} -returnCodes error -match glob -result "no hold slack for corner fast"

test slacks-garbled "a garbled number fails" -body {
    flow_reports::corner_slacks "slow setup 14.4\nslow hold 0.8x\nfast setup 15.4\nfast hold 0.3" $corners
} -returnCodes error -match glob -result "unreadable slack line*"

test slacks-unconstrained "an infinite slack fails" -body {
    flow_reports::corner_slacks "slow setup 1e+30\nslow hold 0.8\nfast setup 15.4\nfast hold 0.3" $corners
} -returnCodes error -match glob -result "*no path is constrained"

test slacks-twice "a slack given twice fails" -body {
    flow_reports::corner_slacks "slow setup 14.4\nslow setup 12.0\nslow hold 0.8\nfast setup 15.4\nfast hold 0.3" $corners
} -returnCodes error -match glob -result "setup slack of slow given twice"

test slacks-empty "an empty report fails" -body {
    flow_reports::corner_slacks "" $corners
} -returnCodes error -result "no setup slack for corner slow"

# Metrics
set metrics {{
    "finish__timing__setup__ws": 14.3969,
    "finish__timing__hold__ws": 0.266946,
    "finish__timing__drv__hold_violation_count": 0
}}

test metric-read "a metric is read by its whole name" -body {
    list [flow_reports::metric $metrics finish__timing__setup__ws] [flow_reports::metric $metrics finish__timing__hold__ws]
} -result {14.3969 0.266946}

test metric-missing "a missing metric fails" -body {
    flow_reports::metric $metrics finish__timing__setup__tns
} -returnCodes error -result "metric finish__timing__setup__tns found 0 times, not once"

test metric-garbled "a metric that is no number fails" -body {
    flow_reports::metric {"finish__timing__setup__ws": "N/A"} finish__timing__setup__ws
} -returnCodes error -match glob -result "*not a number"

# Router violations, in the detailed router's own format
set two_violations "violation type: Metal Spacing
\tsrcs: net:_01_
\tbbox = (96.5150, 53.4800) - (96.5300, 53.6650) on Layer met1
violation type: Short
\tsrcs: net:net1 net:clknet_1_1__leaf_clk
\tbbox = (96.3950, 60.8050) - (96.4400, 60.9000) on Layer met1
"
set log_first "\[INFO DRT-0199\]   Number of violations = 23."
set log_last "\[INFO DRT-0199\]   Number of violations = 2."

test violations-count "each listed violation counts, and the last count of the log agrees" -body {
    flow_reports::violations $two_violations "$log_first\n$log_last\n"
} -result 2

test violations-none "an empty report counts none when the log agrees" -body {
    flow_reports::violations "" "$log_first\n\[INFO DRT-0199\]   Number of violations = 0.\n"
} -result 0

test violations-disagree "a report that disagrees with the log fails" -body {
    flow_reports::violations "" "$log_first\n$log_last\n"
} -returnCodes error -result "the router's report lists 0 violations and its log counts 2"

test violations-no-log "a log without a count fails" -body {
    flow_reports::violations "" "\[INFO DRT-0195\] Start 0th optimization iteration."
} -returnCodes error -result "the router's log has no violation count"

test violations-garbled "a garbled count fails" -body {
    flow_reports::violations "" "\[INFO DRT-0199\]   Number of violations = two."
} -returnCodes error -match glob -result "the router's log gives*"

set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
if {$failed > 0 || $total == 0} {
    exit 1
}
