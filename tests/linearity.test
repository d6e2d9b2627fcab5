#!/usr/bin/env tclsh
# Tests of benches/linearity.tcl

package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches linearity.tcl]
source $script
set run_folder [file join $root build tests linearity]
file mkdir $run_folder
puts "linearity.test: running"

set sweep {0.1 0.11 0.12 0.13 0.15 0.2 0.3 0.5 0.7 0.8 0.9}

# One line of signoff sim's output, four clocks that all read the average
proc run_line {corner duty average vin} {
    set figures [list "linearity_average=$average"]
    foreach clock {37 38 39 40} {
        lappend figures "sw_clock_${clock}_v=$average"
    }
    lappend figures "vin_v=$vin"
    return "linearity $corner duty=$duty: [join $figures {, }]"
}

# Output of a sweep: vin times duty, plus a deviation in V at some duties
proc sweep_text {corner vin duties {deviations {}}} {
    set lines {}
    foreach duty $duties {
        set average [expr {$vin * $duty}]
        if {[dict exists $deviations $duty]} {
            set average [expr {$average + [dict get $deviations $duty]}]
        }
        lappend lines [run_line $corner $duty $average $vin]
    }
    return [join $lines \n]
}

# A bow of the given height in V at 50% duty, zero at 10% and 90%
proc bow {height duties} {
    set deviations {}
    foreach duty $duties {
        dict set deviations $duty [expr {$height * ($duty - 0.1) * (0.9 - $duty) / 0.16}]
    }
    return $deviations
}

# Endpoint or best-fit figures of one sweep, rounded for comparison
proc figures {which text duties} {
    set runs [linearity::read_runs $text linearity]
    lassign [linearity::transfer $runs typical $duties] vin points
    lassign [linearity::$which $points $vin] worst signed where
    return [format "%.4f %+.4f %.2f" $worst $signed $where]
}

# Average over the last clocks
test average-mean "the average is the mean of the clocks" -body {
    format %.6f [linearity::average {sw_clock_37_v 0.1000 sw_clock_38_v 0.1002
        sw_clock_39_v 0.1004 sw_clock_40_v 0.1006 vin_v 3.0}]
} -result 0.100300
test average-order "clocks printed out of order are averaged" -body {
    format %.6f [linearity::average {sw_clock_39_v 0.1004 sw_clock_37_v 0.1000
        vin_v 3.0 sw_clock_38_v 0.1002}]
} -result 0.100200
test average-unsteady "a run still settling is refused" -body {
    linearity::average {sw_clock_37_v 0.100 sw_clock_38_v 0.102 sw_clock_39_v 0.104 vin_v 3.0}
} -returnCodes error -match glob -result "sw is not steady*"
test average-gap "clocks that do not follow each other are refused" -body {
    linearity::average {sw_clock_37_v 0.1 sw_clock_39_v 0.1 vin_v 3.0}
} -returnCodes error -match glob -result "*not of consecutive clocks"
test average-one "a single clock is refused" -body {
    linearity::average {sw_clock_40_v 0.1 vin_v 3.0}
} -returnCodes error -match glob -result "fewer than two*"
test average-garbled "a garbled clock average is refused" -body {
    linearity::average {sw_clock_37_v 0.1 sw_clock_38_v 0.1.2 vin_v 3.0}
} -returnCodes error -match glob -result "*clock 38 is not a number*"
test average-nan "a clock average of nan is refused" -body {
    linearity::average {sw_clock_37_v 0.1 sw_clock_38_v nan vin_v 3.0}
} -returnCodes error -match glob -result "*clock 38 is not a number*"
test average-no-vin "a run without vin is refused" -body {
    linearity::average {sw_clock_37_v 0.1 sw_clock_38_v 0.1}
} -returnCodes error -result "no vin_v figure"

# Endpoint line
test endpoint-straight "a straight transfer has no deviation" -body {
    lindex [figures endpoint [sweep_text typical 3.3 $sweep] $sweep] 0
} -result 0.0000
test endpoint-bow-up "a bow of 30 mV up at 50% on 3.0 V reads +1%" -body {
    figures endpoint [sweep_text typical 3.0 $sweep [bow 0.03 $sweep]] $sweep
} -result "1.0000 +1.0000 0.50"
test endpoint-bow-down "a bow of 30 mV down at 50% on 3.0 V reads -1%" -body {
    figures endpoint [sweep_text typical 3.0 $sweep [bow -0.03 $sweep]] $sweep
} -result "1.0000 -1.0000 0.50"
test endpoint-offset "an offset and gain error alone read no deviation" -body {
    set text [join [lmap duty $sweep {run_line typical $duty [expr {0.05 + 2.9 * $duty}] 3.3}] \n]
    lindex [figures endpoint $text $sweep] 0
} -result 0.0000
test endpoint-worst-second "-0.8% after +0.5%: the later, negative one is kept" -body {
    figures endpoint [sweep_text typical 3.0 $sweep {0.2 0.015 0.7 -0.024}] $sweep
} -result "0.8000 -0.8000 0.70"
test endpoint-worst-first "-0.8% before +0.5%: the earlier, negative one is kept" -body {
    figures endpoint [sweep_text typical 3.0 $sweep {0.2 -0.024 0.7 0.015}] $sweep
} -result "0.8000 -0.8000 0.20"
test endpoint-positive-first "+0.8% before -0.5%: the positive one is kept" -body {
    figures endpoint [sweep_text typical 3.0 $sweep {0.2 0.024 0.7 -0.015}] $sweep
} -result "0.8000 +0.8000 0.20"

# Least-squares line
test best-fit-three "30 mV up at the middle of three points reads two thirds of 1%" -body {
    figures best_fit [sweep_text typical 3.0 {0.1 0.5 0.9} {0.5 0.03}] {0.1 0.5 0.9}
} -result "0.6667 +0.6667 0.50"
test best-fit-three-down "30 mV down at the middle of three points" -body {
    figures best_fit [sweep_text typical 3.0 {0.1 0.5 0.9} {0.5 -0.03}] {0.1 0.5 0.9}
} -result "0.6667 -0.6667 0.50"
test best-fit-straight "a straight transfer has no deviation" -body {
    lindex [figures best_fit [sweep_text typical 3.6 $sweep] $sweep] 0
} -result 0.0000
test best-fit-below-endpoint "the best fit reads less than the endpoint line on a bow" -body {
    set text [sweep_text typical 3.0 $sweep [bow 0.03 $sweep]]
    expr {[lindex [figures best_fit $text $sweep] 0] < [lindex [figures endpoint $text $sweep] 0]}
} -result 1

# Missing and garbled runs
test transfer-missing-duty "a duty with no run fails" -body {
    figures endpoint [sweep_text typical 3.3 [lsearch -all -inline -not $sweep 0.3]] $sweep
} -returnCodes error -result "no run at typical and duty 0.3"
test transfer-missing-corner "a corner with no run fails" -body {
    linearity::transfer [linearity::read_runs [sweep_text typical 3.3 $sweep] linearity] slow_hot $sweep
} -returnCodes error -result "no runs at slow_hot"
test transfer-two-duties "two duties are too few" -body {
    figures endpoint [sweep_text typical 3.3 {0.1 0.9}] {0.1 0.9}
} -returnCodes error -result "fewer than three duties at typical"
test transfer-vin "runs of one corner at two vin fail" -body {
    set text "[run_line typical 0.1 0.33 3.3]\n[run_line typical 0.5 1.65 3.3]\n[run_line typical 0.9 2.7 3.0]"
    figures endpoint $text {0.1 0.5 0.9}
} -returnCodes error -result "the runs at typical differ in vin"
test read-garbled "a figure without a value fails" -body {
    linearity::read_runs "linearity typical duty=0.1: sw_clock_37_v=0.3, vin_v" linearity
} -returnCodes error -match glob -result "*cannot be read: vin_v"
test read-other-bench "lines of other benches are passed over" -body {
    dict keys [linearity::read_runs "steady typical duty=0.1: valley_change_ma=1.2\n[run_line slow_hot 0.1 0.3 3.0]" linearity]
} -result slow_hot

# Command line
proc command {text} {
    global script run_folder
    set log [file join $run_folder typical.log]
    set handle [open $log w]
    puts $handle $text
    close $handle
    set code 0
    if {[catch {exec tclsh $script 0.1,0.5,0.9 linearity $log 2>@1} output]} {
        set code 1
    }
    return [list $code $output]
}
test command-report "the command prints the table and both figures" -body {
    lassign [command [sweep_text typical 3.0 {0.1 0.5 0.9} {0.5 0.03}]] code output
    list $code [regexp -line {^endpoint_nonlinearity_pct typical = 1\.000 } $output] \
        [regexp -line {^best_fit_nonlinearity_pct typical = 0\.667 } $output]
} -result {0 1 1}
test command-missing "the command fails on a missing run" -body {
    lassign [command [sweep_text typical 3.0 {0.1 0.9}]] code output
    list $code [string match "Error: linearity: no run at typical and duty 0.5*" $output]
} -result {1 1}

# Report and set the exit code, which cleanupTests leaves at 0
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
cleanupTests
puts "linearity.test: $failed of $total tests failed"
exit [expr {$failed > 0}]
