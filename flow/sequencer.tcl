#!/usr/bin/env tclsh
# Sequencer through the OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source flow/reports.tcl

set corners {slow fast}
set work build/flow
set base sky130hd/sequencer/base
set log $work/flow.log

proc stop {message} {
    puts "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        stop "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Check the tools and the kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        stop "$name is not set"
    }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        stop "missing tool $tool"
    }
}

# Start from an empty work folder, so that no report of an earlier run is read
file delete -force $work
file mkdir $work

# Run the stock flow up to the final report
# The stock `make lvs` is left out because it fails as installed on sky130hd.
puts "flow: rtl/sequencer.sv on sky130hd at 20 ns, corners $corners, log in $log"
set output [open $log w]
set command [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk NUM_CORES=1 \
    synth floorplan place cts route finish]
set pipe [open |[concat $command [list 2>@1]] r]
while {[gets $pipe line] >= 0} {
    puts $output $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "flow: $stage"
    }
}
set failed [catch {close $pipe} message]
close $output
if {$failed} {
    set lines [split [string trimright [read_text $log] \n] \n]
    foreach line [lrange $lines end-30 end] {
        puts "flow: | $line"
    }
    stop "the flow failed: $message"
}

# Read the slacks of both corners and check them against the metrics
if {[catch {
    set slacks [flow_reports::corner_slacks [read_text $work/reports/$base/6_corners.rpt] $corners]
    lassign [flow_reports::worst $slacks setup] setup setup_corner
    lassign [flow_reports::worst $slacks hold] hold hold_corner
    set metrics [read_text $work/logs/$base/6_report.json]
    foreach {kind worst} [list setup $setup hold $hold] {
        set metric [flow_reports::metric $metrics finish__timing__${kind}__ws]
        if {abs($metric - $worst) > 1e-3} {
            error "the final metrics give a worst $kind slack of $metric ns, the corners $worst ns"
        }
    }
} message]} {
    stop $message
}
dict for {corner values} $slacks {
    puts "flow: $corner corner, setup slack [dict get $values setup] ns, hold slack [dict get $values hold] ns"
}

# Count the violations left by the detailed router
if {[catch {
    set violations [flow_reports::violations [read_text $work/reports/$base/5_route_drc.rpt] \
        [read_text $work/logs/$base/5_2_route.log]]
} message]} {
    stop $message
}

# Figures
puts "flow: worst setup at $setup_corner, worst hold at $hold_corner"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = $violations"
