#!/usr/bin/env tclsh
# Tests of benches/model.tcl

package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set run_folder [file join $root build tests model]
file mkdir $run_folder
puts "model.test: running"

# Edge times of the four pulses, ns after each pulse's pwm rise
# Pulse 1 swings early, pulse 2 late by 0.7 ns with its turn-off 0.28 ns
# later (a share of 0.4), and the requests of pulses 4 and 5 end before
# the high side is on, after a full swing and after a hard-switched rise.
proc edges {{changes {}}} {
    set text {}
    set times {
        1 {pwm_rise 0 pwm_fall 6 gl_fall 2.4 gh_fall 3.0 gh_rise 8.5 gl_rise 9.2
           sw_trip 2.5 sw_low 2.42 sw_high 2.49 sw_full 2.55}
        2 {pwm_rise 0 pwm_fall 6 gl_fall 2.4 gh_fall 3.0 gh_rise 8.78 gl_rise 9.5
           sw_trip 3.2 sw_low 3.02 sw_high 3.15 sw_full 3.27}
        3 {pwm_rise 0 pwm_fall 6 gl_fall 2.4 gh_fall 3.0 gh_rise 8.55 gl_rise 9.25
           sw_trip 2.6 sw_low 2.45 sw_high 2.56 sw_full 2.62}
        4 {pwm_rise 0 pwm_fall 1 gl_fall 2.3 gh_fall 2.95 gh_rise 4.6 gl_rise 5.3
           sw_trip 2.9 sw_low 2.5 sw_high 2.7 sw_full 3.1}
        5 {pwm_rise 0 pwm_fall 1 gl_fall 2.3 gh_fall 2.95 gh_rise 4.85 gl_rise 5.5
           sw_trip 3.1 sw_low 3.0 sw_high 3.08 sw_full 3.2}
    }
    lappend text "gap_gl_fall = [expr {(6 + 80 + 10 + 2.3) * 1e-9}]"
    lappend text "gap_gh_fall = [expr {(6 + 80 + 10 + 2.7) * 1e-9}]"
    dict for {pulse edges} $times {
        set start [expr {6 + 16 * ($pulse - 1)}]
        dict for {name value} $edges {
            set time [expr {($start + $value) * 1e-9}]
            if {[dict exists $changes pulse_${pulse}_$name]} {
                set time [dict get $changes pulse_${pulse}_$name]
            }
            lappend text "pulse_${pulse}_$name = $time"
        }
    }
    set levels {pulse_1_sw_top 4.5 pulse_3_sw_top 4.3 pulse_1_sw_bottom -1.5 pulse_2_sw_bottom -1.1
        sw_at_valley_1 0.3 sw_at_peak_1 2.88 sw_at_weak 0.04 vin 3.3}
    dict for {name value} $levels {
        if {[dict exists $changes $name]} {
            set value [dict get $changes $name]
        }
        lappend text "$name = $value"
    }
    return [join $text \n]
}

proc parameter {name {changes {}}} {
    return [dict get [model::parameters [model::figures [edges $changes]]] $name]
}

# Edge timing
test edges-ls-off "low side off from pwm rising, strong and weak valley" -body {
    format "%.3f %.3f" [expr {[parameter ls_off_delay] * 1e9}] [expr {[parameter ls_off_weak] * 1e9}]
} -result "2.400 2.300"
test edges-dead "dead times between the gate points" -body {
    format "%.3f %.3f %.3f" [expr {[parameter dead_rise] * 1e9}] [expr {[parameter dead_rise_weak] * 1e9}] \
        [expr {[parameter dead_fall] * 1e9}]
} -result "0.600 0.650 0.700"
test edges-share "correction share from two lateness values" -body {
    format %.3f [parameter stretch_share]
} -result 0.400
test edges-off-delay "turn-off delay less the share of pulse 1's lateness" -body {
    format %.3f [expr {[parameter hs_off_delay] * 1e9}]
} -result 2.460
test edges-min-on "shortest on-time of gh after a full swing and after a hard-switched rise" -body {
    format "%.3f %.3f" [expr {[parameter min_on] * 1e9}] [expr {[parameter min_on_hard] * 1e9}]
} -result "1.650 1.900"
test edges-held "falling dead time of a held pulse, and the rising one after a short low time" -body {
    format "%.3f %.3f %.1f" [expr {[parameter dead_fall_held] * 1e9}] [expr {[parameter dead_rise_short] * 1e9}] \
        [expr {[parameter short_low] * 1e9}]
} -result "0.700 0.400 2.0"
test edges-capacitance "node charge at the weak current" -body {
    # 0.05 A for 0.4 ns over 1.98 V less 0.04 V
    format %.3f [expr {[parameter c_sw] * 1e12}]
} -result 10.309
test edges-slew "hard-switched rise to 90% of vin" -body {
    format %.3f [expr {[parameter slew] * 1e9}]
} -result 0.300
test edges-ron "on-resistances at the forced currents" -body {
    format "%.3f %.3f" [parameter ron_hs] [parameter ron_ls]
} -result "0.700 0.750"
test edges-diodes "body diodes from two currents each" -body {
    format "%.3f %.3f %.3f %.3f" [parameter diode_hs] [parameter diode_hs_ohm] [parameter diode_ls] [parameter diode_ls_ohm]
} -result "0.880 0.800 0.900 1.000"

# The share is taken in both orders of the two pulses' turn-off
test edges-share-sign "a turn-off that comes earlier with more lateness gives a negative share, which is refused" -body {
    parameter stretch_share {pulse_2_gh_rise 29.0e-9}
} -returnCodes error -match glob -result "stretch_share = * is outside 0 to 2"
test edges-late-order "a hard-switched rise earlier than the full swing is refused" -body {
    parameter stretch_share {pulse_2_sw_trip 24.0e-9}
} -returnCodes error -match glob -result "the hard-switched rise is not later*"
test edges-gap-missing "a missing edge after the short low time stops the bench" -body {
    regsub -line {^gap_gh_fall = .*$} [edges] {gap_gh_fall = -1} text
    model::parameters [model::figures $text]
} -returnCodes error -result "pulse 6 has no edge after its low time"

# Missing and garbled input
test edges-missing-edge "an edge printed as -1 stops the bench" -body {
    parameter dead_rise {pulse_3_gl_rise -1}
} -returnCodes error -result "pulse 3 has no gl_rise edge"
test edges-missing-figure "a missing figure stops the bench" -body {
    model::parameters [model::figures [string map {"sw_at_weak = 0.04" ""} [edges]]]
} -returnCodes error -result "no figure sw_at_weak"
test edges-garbled "a value that is not a number stops the bench" -body {
    model::figures "pulse_1_pwm_rise = 6.0e-9x"
} -returnCodes error -result "pulse_1_pwm_rise is not a number: 6.0e-9x"
test edges-error-line "an Error line of the run stops the bench" -body {
    model::figures "vin = 3.3\nError: measure edges_gh_fall failed"
} -returnCodes error -match glob -result "the run printed: Error*"
test edges-range "an implausible capacitance stops the bench" -body {
    parameter c_sw {sw_at_weak 1.97}
} -returnCodes error -match glob -result "c_sw = * is outside *"

# Agreement
test agreement-above "model above the transistors" -body {
    format %.4f [model::agreement 1.60 1.5670 3.3]
} -result 1.0000
test agreement-below "model below the transistors, same magnitude" -body {
    format %.4f [model::agreement 1.5340 1.5670 3.3]
} -result 1.0000
test agreement-garbled "a figure that is not a number fails" -body {
    model::agreement nan 1.5 3.3
} -returnCodes error -result "model is not a number: nan"
test agreement-vin "vin must be positive" -body {
    model::agreement 1.5 1.5 0
} -returnCodes error -result "vin is not positive: 0"

# Endpoint nonlinearity of a sweep in 1% steps
proc sweep_points {vin bow at} {
    set points {}
    for {set percent 10} {$percent <= 90} {incr percent} {
        set duty [expr {$percent / 100.0}]
        set average [expr {$vin * (0.02 + 0.95 * $duty)}]
        if {$percent == $at} {
            set average [expr {$average + $bow}]
        }
        lappend points $duty $average
    }
    return $points
}
test sweep-bow "a bump of 33 mV at 20% is 1% of 3.3 V" -body {
    format "%.4f %+.4f %.2f" {*}[linearity::endpoint [sweep_points 3.3 0.033 20] 3.3]
} -result "1.0000 +1.0000 0.20"
test sweep-dip-high "a dip of 66 mV at 80% is -2% of 3.3 V" -body {
    format "%.4f %+.4f %.2f" {*}[linearity::endpoint [sweep_points 3.3 -0.066 80] 3.3]
} -result "2.0000 -2.0000 0.80"
test sweep-worst-order "the larger of two deviations is kept in either order" -body {
    set low [sweep_points 3.0 0.06 15]
    set high [sweep_points 3.0 -0.03 85]
    set both {}
    foreach {duty a} $low {duty b} $high {
        lappend both $duty [expr {$a + $b - 3.0 * (0.02 + 0.95 * $duty)}]
    }
    set first [format %.4f [lindex [linearity::endpoint $both 3.0] 1]]
    set low [sweep_points 3.0 0.03 15]
    set high [sweep_points 3.0 -0.06 85]
    set both {}
    foreach {duty a} $low {duty b} $high {
        lappend both $duty [expr {$a + $b - 3.0 * (0.02 + 0.95 * $duty)}]
    }
    list $first [format %.4f [lindex [linearity::endpoint $both 3.0] 1]]
} -result {2.0000 -2.0000}

# The model itself in Icarus
# A run with the bench's typical parameters, checked against the
# averaged output that its own drops give at 50% duty.
proc typical_parameters {} {
    return {vin 3.3 valley_strong -0.4 valley_weak -0.05 ls_off_delay 2.4e-9 ls_off_weak 2.3e-9
        dead_rise 0.6e-9 dead_rise_weak 0.6e-9 dead_rise_short 0.4e-9 short_low 2e-9
        hs_off_delay 2.5e-9 dead_fall 0.7e-9 dead_fall_held 0.45e-9
        min_on 1.6e-9 min_on_hard 1.7e-9 stretch_share 0.15 c_sw 8.5e-12 slew 0.15e-9
        ron_hs 0.75 ron_ls 0.75 diode_hs 1.0 diode_hs_ohm 1.8 diode_ls 0.8 diode_ls_ohm 1.5
        coil_l 14.8e-9 coil_rs 0.29}
}
test model-half "50% duty: the switched pulse, the switches' drop and both dead times" -body {
    set ::env(SIGNOFF_DIR) $run_folder
    set average [lindex [model::sweep [typical_parameters] 50 50] 1]
    # sw is high from the low side's turn-off (2.41 ns, the strong valley
    # swings it at once) to the high side's (2.5 ns after pwm falls), 10.1 ns
    # of 20; the switches drop 75 mV at the 100 mA load; the rising dead time
    # holds sw 1.81 V above vin for 0.59 ns and the falling one 1.78 V below
    # 0 V for 0.7 ns.
    set expected [expr {3.3 * 10.1 / 20 - 0.1 * 0.75 + (1.81 * 0.59 - 1.78 * 0.7) / 20}]
    expr {abs($average - $expected) < 0.01 ? "within 10 mV" : "$average against $expected"}
} -result "within 10 mV"
test model-ron "twice the on-resistance moves 50% down by the load's extra drop" -body {
    set ::env(SIGNOFF_DIR) $run_folder
    set base [lindex [model::sweep [typical_parameters] 50 50] 1]
    set doubled [lindex [model::sweep [dict merge [typical_parameters] {ron_hs 1.5 ron_ls 1.5}] 50 50] 1]
    expr {abs($base - $doubled - 0.075) < 0.01 ? "75 mV" : $base - $doubled}
} -result "75 mV"
test model-unsettled "a period too short for the edges never settles, which fails" -body {
    set ::env(SIGNOFF_DIR) $run_folder
    model::sweep [dict merge [typical_parameters] {period 1e-9}] 50 50
} -returnCodes error -match glob -result "the model failed: *did not settle*"

# Model against the record (benches/model_check.tcl)
source [file join $root benches model_check.tcl]
set record_text {# Averaged output against duty

## Results on the extracted core of the final design

| Duty | typical | slow_hot |
|---|---|---|
| 10% | 7.155 | 8.918 |
| 50% | 47.821 | 45.363 |
| 90% | 87.788 | 85.467 |

| Corner | vin |
|---|---|
| typical | 3.3 V |

## Model against the transistors

| Duty | typical | slow_hot |
|---|---|---|
| 10% | 1.0 | 1.0 |
}
proc model_points {low middle high} {
    dict create 0.1 $low 0.5 $middle 0.9 $high
}
test check-record "the record's table of one section, by corner and duty" -body {
    set table [check::record $record_text "Results on the extracted core of the final design"]
    list [dict get $table typical 0.1] [dict get $table slow_hot 0.9] [dict size [dict get $table typical]]
} -result {7.155 85.467 3}
test check-record-missing "a missing section fails" -body {
    check::record $record_text "Results on the schematic"
} -returnCodes error -result {no section "Results on the schematic"}
test check-record-garbled "a cell that is not a number fails" -body {
    check::record [string map {47.821 47,821} $record_text] "Results on the extracted core of the final design"
} -returnCodes error -result "typical at 50%: not a number: 47,821"
test check-ends-low "the larger difference at the ends, 10% above 90%" -body {
    format %.3f [check::compare typical [model_points 8.155 47.821 87.588] [dict create 0.1 7.155 0.5 47.821 0.9 87.788]]
} -result 1.000
test check-ends-high "the larger difference at the ends, 90% above 10%" -body {
    format %.3f [check::compare typical [model_points 7.055 47.821 89.288] [dict create 0.1 7.155 0.5 47.821 0.9 87.788]]
} -result 1.500
test check-ends-middle "a difference in the middle does not count at the ends" -body {
    format %.3f [check::compare typical [model_points 7.155 50.821 87.788] [dict create 0.1 7.155 0.5 47.821 0.9 87.788]]
} -result 0.000
test check-missing-duty "a record duty that the model lacks fails" -body {
    check::compare typical [dict create 0.1 7.0 0.9 87.0] [dict create 0.1 7.155 0.5 47.821 0.9 87.788]
} -returnCodes error -result "the model has no point at typical and 50.0%"

# Report and set the exit code, which cleanupTests leaves at 0
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
cleanupTests
puts "model.test: $failed of $total tests failed"
exit [expr {$failed > 0}]
