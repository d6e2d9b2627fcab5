#!/usr/bin/env tclsh
# Synthetic waveform decks for measure.inc

# Every deck runs four 20 ns periods and measures the middle two (20 ns to
# 60 ns). A period is given by its crossing times in ns from its start:
#   pwm {rise fall}        crossings of vdd/2
#   sw {rise fall ...}     crossings of vin/2, alternating from low
#   gl {fall rise}         crossings of 1.0 V
#   gh {fall rise}         crossings of vin - 1.0 V
#   coil {valley peak}     coil current in A at the gl fall and the gh rise
# Given two periods, the first and last repeat the measured ones next to
# them.

set folder [file dirname [file normalize [info script]]]

# Ramp of each signal around its level, ns before and after the crossing
set ramp {
    pwm {0.05 0.05 0.05 0.05}
    sw  {0.05 0.05 0.05 0.05}
    gl  {0.1 0.23 0.23 0.1}
    gh  {0.23 0.1 0.1 0.23}
}
set swing {pwm {0 1.8} sw {0 3.3} gl {0 3.3} gh {0 3.3}}
set starts_high {pwm 0 sw 0 gl 1 gh 1}

set nominal {
    pwm {2.0 12.0}
    sw {3.5 14.0}
    gl {2.8 13.0}
    gh {3.1 12.5}
    coil {-0.07 0.6}
}

# Return a period with some crossings changed
proc vary {base args} {
    foreach {key value} $args {
        dict set base $key $value
    }
    return $base
}

# Format a PWL list, four points a line
proc pwl_lines {points} {
    set lines {}
    set line ""
    set count 0
    foreach {time value} $points {
        append line [format " %.4fn %.6g" $time $value]
        if {[incr count] % 4 == 0} {
            lappend lines "+$line"
            set line ""
        }
    }
    if {$line ne ""} {
        lappend lines "+$line"
    }
    return [join $lines \n]
}

# Turn the crossings of one signal into PWL points
proc signal_points {name periods} {
    global ramp swing starts_high
    lassign [dict get $swing $name] low high
    lassign [dict get $ramp $name] rise_before rise_after fall_before fall_after
    set state [dict get $starts_high $name]
    set points [list 0 [expr {$state ? $high : $low}]]
    for {set index 0} {$index < 4} {incr index} {
        set start [expr {20.0 * $index}]
        foreach crossing [dict get [lindex $periods $index] $name] {
            set time [expr {$start + $crossing}]
            if {$state} {
                lappend points [expr {$time - $fall_before}] $high [expr {$time + $fall_after}] $low
            } else {
                lappend points [expr {$time - $rise_before}] $low [expr {$time + $rise_after}] $high
            }
            set state [expr {!$state}]
        }
    }
    return $points
}

# Coil current, a valley at each gl fall and a peak at each gh rise
proc coil_points {periods} {
    set points {}
    for {set index 0} {$index < 4} {incr index} {
        set period [lindex $periods $index]
        set start [expr {20.0 * $index}]
        lassign [dict get $period coil] valley peak
        lappend points [expr {$start + [lindex [dict get $period gl] 0]}] $valley
        lappend points [expr {$start + [lindex [dict get $period gh] 1]}] $peak
    }
    return [linsert $points 0 0 [lindex $points 1]]
}

# Write one deck
# Options: -omit SIGNAL leaves a vector out, -flat SIGNAL holds it low,
# -params replaces the .param line, -drive and -logic set the supply
# currents in A.
proc write_case {name about periods args} {
    global folder
    set options [dict merge {-omit {} -flat {} -drive 0.004 -logic 0.002
        -params ".param tstart=20n tstop=60n period=20n vin=3.3 vdd=1.8"} $args]
    if {[llength $periods] == 2} {
        set periods [list [lindex $periods 0] [lindex $periods 0] [lindex $periods 1] [lindex $periods 1]]
    }

    set lines [list "* measure.inc test: $name" "* $about" \
        "* Written by tests/cases/make_cases.tcl" "" [dict get $options -params] ""]
    lappend lines "* Node voltages"
    foreach signal {pwm sw gh gl} {
        if {$signal in [dict get $options -omit]} continue
        if {$signal in [dict get $options -flat]} {
            lappend lines "v$signal $signal 0 0"
            continue
        }
        lappend lines "v$signal $signal 0 pwl(" [pwl_lines [signal_points $signal $periods]] "+ )"
    }

    # Drive the coil current through the 0 V source vcoil
    lappend lines "" "* Coil current, positive into vcoil's + node"
    if {"coil" ni [dict get $options -omit]} {
        lappend lines "vcoil coil_feed coil_return 0" "rcoil coil_feed 0 1"
        lappend lines "icoil coil_return coil_feed pwl(" [pwl_lines [coil_points $periods]] "+ )"
    }

    # Load the supplies, with 100 mA outside the window to catch a wrong window
    set drive [dict get $options -drive]
    lappend lines "" "* Supply currents"
    lappend lines "vdrv drive 0 {vin}"
    lappend lines "idrv drive 0 pwl(0 0.1 18.99n 0.1 19n $drive 61n $drive 61.01n 0.1)"
    lappend lines "vdd logic 0 {vdd}"
    lappend lines "ilogic logic 0 [dict get $options -logic]"

    lappend lines "" ".control" "set num_threads=1" "tran 10p 80n" ".endc" ""
    lappend lines ".include ../../benches/measure.inc" "" ".end" ""
    set handle [open [file join $folder $name.sp] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    puts "make_cases: wrote $name.sp"
}

# Cases with known figures
write_case nominal "50% pwm, sw 1.5 ns late rising and 2.0 ns late falling" \
    [list $nominal $nominal]

set worse [vary $nominal sw {3.5 14.4} gl {2.8 13.9} gh {3.05 12.5} coil {-0.03 0.7}]
set better [vary $nominal sw {3.2 13.7} gl {2.8 13.0} gh {3.4 12.5} coil {-0.08 0.5}]
write_case worst_first "the first period holds every worst figure" [list $worse $better]
write_case worst_second "the second period holds every worst figure" [list $better $worse]

set ringing [vary $nominal sw {3.5 4.3 4.6 14.0}]
write_case ringing "sw rings back below vin/2 in both periods" [list $ringing $ringing]
write_case ringing_first "sw rings back in the first period only" [list $ringing $nominal]
write_case ringing_second "sw rings back in the second period only" [list $nominal $ringing]

set ringing_fall [vary $nominal sw {3.5 14.0 14.3 14.6}]
write_case ringing_fall "sw rings back above vin/2 after it falls" [list $ringing_fall $ringing_fall]

# At 10% duty sw rises after pwm has fallen and dips back through vin/2 at
# once, so the pwm fall is followed first by the dip and only then by the
# settled fall, 2.1 ns after it.
set ring_back {
    pwm {2.0 4.0}
    sw {4.3 4.48 4.75 6.1}
    gl {3.9 6.4}
    gh {4.2 5.7}
    coil {-0.03 0.25}
}
write_case ring_back "10% duty, a ring-back dip after the sw rise, before the pwm fall's own edge" \
    [list $ring_back $ring_back]

set three [vary $nominal sw {3.5 4.3 4.6}]
set one [vary $nominal sw {14.0}]
write_case crossings_tie "three crossings, then one, both 1 from 2" \
    [list $nominal $three $one $nominal]
write_case crossings_tie_second "one crossing, then three, both 1 from 2" \
    [list $nominal $one $three $nominal]

set short [vary $nominal sw {4.0 13.0} coil {-0.9 0.6}]
set long [vary $nominal sw {3.5 14.4}]
write_case short_pulse "sw 1.0 ns short in the first period, 0.9 ns long in the second" \
    [list $short $long] -drive 0.008 -logic 0.001

set plus_one [vary $nominal sw {3.5 13.7}]
set minus_one [vary $nominal sw {3.7 13.5}]
set plus_three [vary $nominal sw {3.4 14.0}]
set minus_three [vary $nominal sw {4.2 13.5}]
write_case signed_negative_second "sw 1.0% long in the first period, 3.5% short in the second" \
    [list $plus_one $minus_three]
write_case signed_positive_second "sw 1.0% short in the first period, 3.0% long in the second" \
    [list $minus_one $plus_three]

set overlap [vary $nominal gh {2.6 12.5}]
write_case overlap "gh falls 0.2 ns before gl" [list $overlap $overlap]

# Cases that must fail
write_case missing_gh "no gh vector" [list $nominal $nominal] -omit gh
write_case missing_coil "no vcoil source" [list $nominal $nominal] -omit coil
write_case flat_sw "sw never switches" [list $nominal $nominal] -flat sw
write_case window_outside "tstop after the end of the run" [list $nominal $nominal] \
    -params ".param tstart=40n tstop=100n period=20n vin=3.3 vdd=1.8"
write_case missing_period "no period parameter" [list $nominal $nominal] \
    -params ".param tstart=20n tstop=60n vin=3.3 vdd=1.8"
