#!/usr/bin/env tclsh
# Tests of benches/wake.tcl

package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches wake.tcl]
set cases [file join $root tests cases]
source $script
puts "wake.test: running"

# Run the script on one case, as signoff's post step runs it
proc run_case {name {environment {SIGNOFF_VDD 1.8 SIGNOFF_VIN 3.3}}} {
    global script cases env
    set saved [array get env SIGNOFF_*]
    foreach name_of [array names env SIGNOFF_*] {unset env($name_of)}
    array set env $environment
    set code [catch {exec tclsh $script [file join $cases $name.txt] 2>@1} output]
    foreach name_of [array names env SIGNOFF_*] {unset env($name_of)}
    array set env $saved
    return [list $code $output]
}

# Figures that the script printed, or its error
proc printed {name} {
    lassign [run_case $name] code output
    if {$code} {return "failed: $output"}
    set figures {}
    foreach figure {wake_ns hs_on_max_ns} {
        if {![regexp -line "^$figure = (\\S+)$" $output -> value]} {return "$figure not printed"}
        lappend figures $value
    }
    return $figures
}

# Known answers, to 1 ps
test follows "every pulse follows pwm: en to the first sw rise, and the 10 ns on-time" -body {
    printed wake_follows
} -result {141.500 10.000}

test stuck "a high side held on: wake_ns is the run's end, the on-time lasts to it" -body {
    printed wake_stuck
} -result {219.000 78.000}

test stuck-note "a high side held on is named, not passed" -body {
    lindex [run_case wake_stuck] 1
} -match glob -result "*no sw pulse follows pwm before the run ends at 240.0 ns*still on when the run ends*"

test late-fall "a fall 5.5 ns after pwm's misses, and the longer first on-time is taken" -body {
    printed wake_late_fall
} -result {161.500 13.000}

test late-rise "a rise 5.5 ns after pwm's misses, and the longer second on-time is taken" -body {
    printed wake_late_rise
} -result {161.500 12.500}

test ring "a 0.4 ns ring-back dip stays inside its pulse" -body {
    printed wake_ring
} -result {141.500 10.000}

test split "a 1.5 ns dip splits the pulse, and neither part follows pwm" -body {
    printed wake_split
} -result {161.500 10.000}

test early-fall "a pulse that ends before pwm falls misses" -body {
    printed wake_early_fall
} -result {161.500 10.000}

# Pieces on their own
test crossings "crossings are interpolated, with their direction" -body {
    wake::crossings {0 1 2 3} {0 2 2 0} 1.0
} -result {{0.5 1} {2.5 0}}

test intervals-open "an interval still open at the end has no end; one open at the start is left out" -body {
    wake::intervals {0 1 2 3 4} {2 0 0 2 2} 1.0 above
} -result {{2.5 {}}}

test correct-limit "5 ns after pwm's edge still follows, 5.1 ns does not" -body {
    list [wake::correct {0 10e-9} {5e-9 15e-9}] [wake::correct {0 10e-9} {5.1e-9 12e-9}] \
        [wake::correct {0 10e-9} {2e-9 15.1e-9}]
} -result {1 0 0}

# Missing and garbled input
test missing-file "no waveform file fails" -body {
    lassign [run_case wake_absent] code output
    list $code [string match "*no waveform file*" $output]
} -result {1 1}

test garbled "a value that is not a number fails" -body {
    lassign [run_case wake_garbled] code output
    list $code [string match "*line 11 is not numbers*" $output]
} -result {1 1}

test short-line "a line cut short fails" -body {
    lassign [run_case wake_short_line] code output
    list $code [string match "*line 11 has 5 values, not 6*" $output]
} -result {1 1}

test no-gh "a file without gh fails" -body {
    lassign [run_case wake_no_gh] code output
    list $code [string match "*has no column gh*" $output]
} -result {1 1}

test no-en "a run in which en never rises fails" -body {
    lassign [run_case wake_no_en] code output
    list $code [string match "*en never rises*" $output]
} -result {1 1}

test no-levels "no supply levels from signoff fails" -body {
    lassign [run_case wake_follows {}] code output
    list $code [string match "*SIGNOFF_VDD is not set*" $output]
} -result {1 1}

set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
cleanupTests
puts "wake.test: $failed of $total tests failed"
exit [expr {$failed > 0}]
