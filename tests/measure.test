#!/usr/bin/env tclsh
# Tests of benches/measure.inc

package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
if {[info exists ::env(MEASURE_RUN_DIR)]} {
    set run_folder [file normalize $::env(MEASURE_RUN_DIR)]
} else {
    set run_folder [file join $root build tests measure]
}
file mkdir $run_folder
set handle [open [file join $run_folder .spiceinit] w]
puts $handle "set ng_nomodcheck\nset num_threads=1"
close $handle

# Run one case deck once and keep its output, exit code and figures
proc outcome {name} {
    global cases run_folder results
    if {![info exists results($name)]} {
        puts "measure.test: running $name.sp"
        set deck [file join $cases $name.sp]
        set code 0
        set here [pwd]
        cd $run_folder
        if {[catch {exec ngspice -b $deck 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 0]
            if {$status eq "CHILDSTATUS"} {
                set code [lindex [dict get $options -errorcode] 2]
            } else {
                set code -1
                set output "could not run ngspice: $output"
            }
        }
        cd $here
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp {^([a-z_]+) = (\S+)$} [string trim $line] -> figure value]
                    && [string is double -strict $value]} {
                dict set figures $figure $value
            }
        }
        set errors [regexp -all -line {^(Error|ERROR|Warning)} $output]
        set results($name) [dict create code $code output $output figures $figures errors $errors]
    }
    return $results($name)
}

# Compare one printed figure with its known value
proc figure {name figure expected tolerance} {
    set figures [dict get [outcome $name] figures]
    if {![dict exists $figures $figure]} {
        return "$figure not printed"
    }
    set value [dict get $figures $figure]
    if {abs($value - $expected) > $tolerance} {
        return "$figure = $value, expected $expected"
    }
    return ok
}

# Known figures of each case, with the tolerance of each figure
set tolerance {
    duty_error_pct 0.01 duty_error_signed_pct 0.01 crossings 0
    delay_rise_ns 0.002 delay_fall_ns 0.002
    dead_time_rise_ns 0.002 dead_time_fall_ns 0.002 valley_ma 0.01
    drive_current_ma 0.01 peak_a 0.0001
}
set known {
    nominal {
        duty_error_pct 2.5 duty_error_signed_pct 2.5 crossings 2
        delay_rise_ns 1.5 delay_fall_ns 2.0
        dead_time_rise_ns 0.3 dead_time_fall_ns 0.5 valley_ma -70
        drive_current_ma 6.0 peak_a 0.6
    }
    worst_first {
        duty_error_pct 4.5 duty_error_signed_pct 4.5 crossings 2
        delay_rise_ns 1.5 delay_fall_ns 2.4
        dead_time_rise_ns 0.25 dead_time_fall_ns 1.4 valley_ma -30
        drive_current_ma 6.0 peak_a 0.7
    }
    worst_second {
        duty_error_pct 4.5 duty_error_signed_pct 4.5 crossings 2
        delay_rise_ns 1.5 delay_fall_ns 2.4
        dead_time_rise_ns 0.25 dead_time_fall_ns 1.4 valley_ma -30
        drive_current_ma 6.0 peak_a 0.7
    }
    ringing {
        duty_error_pct 1.0 crossings 4 delay_rise_ns 2.6 delay_fall_ns 2.0
    }
    ringing_first {duty_error_pct 2.5 crossings 4}
    ringing_second {duty_error_pct 2.5 crossings 4}
    ringing_fall {
        duty_error_pct 4.0 duty_error_signed_pct 4.0 crossings 4
        delay_rise_ns 1.5 delay_fall_ns 2.6
    }
    ring_back {
        duty_error_pct 2.35 duty_error_signed_pct -2.35 crossings 4
        delay_rise_ns 2.75 delay_fall_ns 2.1
    }
    crossings_tie {crossings 3}
    crossings_tie_second {crossings 3}
    short_pulse {
        duty_error_pct 5.0 duty_error_signed_pct -5.0
        delay_rise_ns 2.0 delay_fall_ns 2.4 valley_ma -70
        drive_current_ma 9.0 peak_a 0.9
    }
    signed_negative_second {duty_error_pct 3.5 duty_error_signed_pct -3.5}
    signed_positive_second {duty_error_pct 3.0 duty_error_signed_pct 3.0}
    overlap {dead_time_rise_ns -0.2 dead_time_fall_ns 0.5}
}

dict for {name figures} $known {
    test measure-$name-runs "$name runs without an error" -body {
        set result [outcome $name]
        list [dict get $result code] [dict get $result errors]
    } -result {0 0}
    dict for {figure expected} $figures {
        test measure-$name-$figure "$name gives $figure = $expected" -body {
            figure $name $figure $expected [dict get $tolerance $figure]
        } -result ok
    }
}

# Cases that must fail, with the figures that must not be printed
set failing {
    missing_gh {duty_error_pct crossings dead_time_rise_ns peak_a}
    missing_coil {valley_ma peak_a duty_error_pct}
    flat_sw {duty_error_pct crossings delay_rise_ns delay_fall_ns}
    window_outside {duty_error_pct drive_current_ma peak_a}
    missing_period {duty_error_pct crossings peak_a}
}

dict for {name absent} $failing {
    test measure-$name-fails "$name exits non-zero with an error line" -body {
        set result [outcome $name]
        list [expr {[dict get $result code] != 0}] [expr {[dict get $result errors] > 0}]
    } -result {1 1}
    test measure-$name-silent "$name prints none of its figures" -body {
        set figures [dict get [outcome $name] figures]
        lmap figure $absent {expr {[dict exists $figures $figure] ? $figure : [continue]}}
    } -result {}
}

# Report and set the exit code, which cleanupTests leaves at 0
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
cleanupTests
puts "measure.test: $failed of $total tests failed"
exit [expr {$failed > 0}]
