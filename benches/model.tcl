#!/usr/bin/env tclsh
# Samdriv model bench

source [file join [file dirname [file normalize [info script]]] linearity.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Bench constants, as in benches/duty.inc
    variable iload 0.1
    variable period 20e-9

    # Currents that benches/model_edges.sp forces through the coil, A
    variable valley1 -0.4
    variable peak1 0.6
    variable peak2 0.2
    variable valley3 -0.15
    variable weak -0.05

    # Low time before the last rise of pulse 6, s
    variable gap 2e-9

    # Sweep of the nonlinearity, % duty
    variable from 10
    variable to 90
}

# Read the "name = value" lines of a run
# A line that starts with Error, and a value that is not a number, stop
# the bench.
proc model::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\M} $line]} {
            error "the run printed: $line"
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            continue
        }
        if {![linearity::finite $value]} {
            error "$name is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# Model parameters from the edge deck's figures
# Times are in s, as the deck prints them. A missing edge (printed -1) or
# an implausible value stops the bench.
proc model::parameters {figures} {
    variable valley1
    variable peak1
    variable peak2
    variable valley3
    variable weak
    variable gap
    foreach pulse {1 2 3 4 5} {
        foreach edge {pwm_rise pwm_fall gl_fall gh_fall gh_rise gl_rise sw_trip sw_low sw_high sw_full} {
            set value [figure $figures pulse_${pulse}_$edge]
            if {$value < 0} {
                error "pulse $pulse has no $edge edge"
            }
            set $edge$pulse $value
        }
    }
    set vin [figure $figures vin]
    if {$vin <= 0} {
        error "vin is not positive: $vin"
    }

    # Edge timing at the strong and the weak valley current
    set p [dict create vin $vin valley_strong $valley1 valley_weak $weak]
    dict set p ls_off_delay [expr {$gl_fall1 - $pwm_rise1}]
    dict set p ls_off_weak [expr {$gl_fall4 - $pwm_rise4}]
    dict set p dead_rise [expr {$gh_fall1 - $gl_fall1}]
    dict set p dead_rise_weak [expr {$gh_fall4 - $gl_fall4}]
    dict set p dead_fall [expr {$gl_rise1 - $gh_rise1}]
    dict set p dead_fall_held [expr {$gl_rise4 - $gh_rise4}]

    # Rising dead time after a short low time, and that time
    set gap_gl [figure $figures gap_gl_fall]
    set gap_gh [figure $figures gap_gh_fall]
    if {$gap_gl < 0 || $gap_gh < 0} {
        error "pulse 6 has no edge after its low time"
    }
    dict set p dead_rise_short [expr {$gap_gh - $gap_gl}]
    dict set p short_low $gap

    # Correction share from a full swing and a hard-switched rise
    set charge1 [expr {$sw_trip1 - $gl_fall1}]
    set charge2 [expr {$sw_trip2 - $gl_fall2}]
    set off1 [expr {$gh_rise1 - $pwm_fall1}]
    set off2 [expr {$gh_rise2 - $pwm_fall2}]
    if {$charge2 - $charge1 < 0.1e-9} {
        error [format "the hard-switched rise is not later than the full swing (%.3f against %.3f ns)" \
            [expr {$charge2 * 1e9}] [expr {$charge1 * 1e9}]]
    }
    set share [expr {($off2 - $off1) / ($charge2 - $charge1)}]
    dict set p stretch_share $share
    dict set p hs_off_delay [expr {$off1 - $share * $charge1}]

    # Shortest high-side on-time, from requests that end before the high
    # side conducts, after a full swing and after a hard-switched rise
    dict set p min_on [expr {$gh_rise4 - $gh_fall4}]
    dict set p min_on_hard [expr {$gh_rise5 - $gh_fall5}]

    # Node capacitance, as the charge that takes sw from its low-side drop
    # to 60% of vin after the low side lets go at the weak current of 10%
    # duty; it holds the charge of the low side's gate-drain capacitance.
    set before [figure $figures sw_at_weak]
    dict set p c_sw [expr {-$weak * ($sw_high4 - $gl_fall4) / (0.6 * $vin - $before)}]

    # Hard-switched rise, scaled to a full swing from 0 V
    dict set p slew [expr {($sw_full2 - $gh_fall2) / 0.9}]

    # Body diodes as a drop and a resistance, from two currents each
    set top1 [expr {[figure $figures pulse_1_sw_top] - $vin}]
    set top3 [expr {[figure $figures pulse_3_sw_top] - $vin}]
    set ohms [expr {($top1 - $top3) / ($valley3 - $valley1)}]
    dict set p diode_hs_ohm $ohms
    dict set p diode_hs [expr {$top1 + $ohms * $valley1}]
    set bottom1 [expr {-[figure $figures pulse_1_sw_bottom]}]
    set bottom2 [expr {-[figure $figures pulse_2_sw_bottom]}]
    set ohms [expr {($bottom1 - $bottom2) / ($peak1 - $peak2)}]
    dict set p diode_ls_ohm $ohms
    dict set p diode_ls [expr {$bottom1 - $ohms * $peak1}]

    # On-resistances at the steady currents of pulse 1
    dict set p ron_ls [expr {[figure $figures sw_at_valley_1] / -$valley1}]
    dict set p ron_hs [expr {($vin - [figure $figures sw_at_peak_1]) / $peak1}]

    # Plausible ranges, to catch a misread edge
    foreach {name low high} {
        ls_off_delay 0.3e-9 10e-9  ls_off_weak 0.3e-9 10e-9  dead_rise 0.05e-9 3e-9
        dead_rise_weak 0.05e-9 3e-9  dead_rise_short 0.05e-9 3e-9  dead_fall 0.05e-9 3e-9  dead_fall_held 0.05e-9 3e-9
        hs_off_delay 0.3e-9 10e-9
        stretch_share 0 2  min_on 0.2e-9 10e-9  min_on_hard 0.2e-9 10e-9
        c_sw 1e-12 50e-12  slew 0.01e-9 5e-9  diode_hs 0.2 3  diode_hs_ohm 0 20
        diode_ls 0.2 3  diode_ls_ohm 0 20  ron_hs 0.1 5  ron_ls 0.1 5
    } {
        set value [dict get $p $name]
        if {$value < $low || $value > $high} {
            error "$name = $value is outside $low to $high"
        }
    }
    return $p
}

# Coil inductance and resistance from the coil model
proc model::coil {} {
    variable root
    set handle [open [file join $root build coil coil.spice]]
    set text [read $handle]
    close $handle
    set coil [dict create]
    foreach name {coil_l coil_rs} {
        if {![regexp -line "^\\.param $name=(\\S+)\$" $text -> value] || ![linearity::finite $value] || $value <= 0} {
            error "build/coil/coil.spice has no positive $name"
        }
        dict set coil $name $value
    }
    return $coil
}

# Run a deck of benches/ at this corner
# The deck's title line is followed by the corner's header and the cells,
# so that it simulates the same circuit as signoff's own decks. Extra lines
# go after the deck's own, where a .param overrides the deck's value.
proc model::spice {deck name {extra {}}} {
    variable root
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set"
        }
    }
    set handle [open [file join $root $deck]]
    set lines [split [read $handle] \n]
    close $handle
    set path [file join $::env(SIGNOFF_DIR) $name.cir]
    set handle [open $path w]
    puts $handle "[lindex $lines 0], run by the model bench"
    puts $handle ".include \"$::env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$::env(SIGNOFF_NETLIST)\""
    set body [lrange $lines 1 end]
    while {[llength $body] > 0 && [string trim [lindex $body end]] in {"" .end}} {
        set body [lrange $body 0 end-1]
    }
    puts $handle [join $body \n]
    foreach line $extra {
        puts $handle $line
    }
    puts $handle ".end"
    close $handle

    puts "model: simulating $deck"
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    if {[catch {exec ngspice -b $path >$log 2>@1}]} {
        error "ngspice failed on $deck, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\M|Timestep too small|simulation\(s\) aborted|no such vector} $line]} {
            error "ngspice: [string trim $line] in $deck, see $log"
        }
    }
    return $text
}

# Run the model in Icarus from start to stop % duty
# Returns a list of duty and average pairs, and prints each period.
proc model::sweep {parameters start stop} {
    variable root
    variable iload
    variable period
    set folder $::env(SIGNOFF_DIR)
    set settings [list "    .iload($iload)" "    .period($period)"]
    dict for {name value} $parameters {
        lappend settings "    .$name\($value\)"
    }
    set handle [open [file join $folder model_instance.svh] w]
    puts $handle "// Written by benches/model.tcl for one corner"
    puts $handle "samdriv_model #(\n[join $settings ",\n"]\n) model (.pwm(pwm), .run(run), .high_on(high_on), .low_on(low_on), .sw(sw));"
    close $handle

    puts "model: compiling the model"
    set program [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -I $folder -o $program [file join $root model samdriv.sv] \
            [file join $root benches model_sweep.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    puts "model: sweeping $start% to $stop% duty"
    if {[catch {exec vvp -n $program +from=$start +to=$stop 2>@1} text]} {
        error "the model failed: $text"
    }
    set points {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^error} $line]} {
            error "the model printed: $line"
        }
        if {[regexp {^model_sweep duty=(\d+) average_v=(\S+)} $line -> percent average]} {
            if {![linearity::finite $average]} {
                error "the model's average at $percent% is not a number: $average"
            }
            puts "model: $line"
            lappend points [expr {$percent / 100.0}] $average
        }
    }
    if {[llength $points] != 2 * ($stop - $start + 1)} {
        error "the model printed [expr {[llength $points] / 2}] of [expr {$stop - $start + 1}] duties"
    }
    return $points
}

# Difference of the model's and the transistors' averages, in % of vin
proc model::agreement {model transistors vin} {
    foreach {name value} [list model $model transistors $transistors vin $vin] {
        if {![linearity::finite $value]} {
            error "$name is not a number: $value"
        }
    }
    if {$vin <= 0} {
        error "vin is not positive: $vin"
    }
    return [expr {abs($model - $transistors) / $vin * 100}]
}

# Print the parameters in the units of the datasheet
proc model::report {parameters} {
    foreach {name printed scale} {
        ls_off_delay ls_off_delay_ns 1e9  ls_off_weak ls_off_weak_ns 1e9  dead_rise dead_rise_ns 1e9
        dead_rise_weak dead_rise_weak_ns 1e9  hs_off_delay hs_off_delay_ns 1e9  dead_fall dead_fall_ns 1e9
        dead_fall_held dead_fall_held_ns 1e9  dead_rise_short dead_rise_short_ns 1e9  short_low short_low_ns 1e9
        min_on min_on_ns 1e9  min_on_hard min_on_hard_ns 1e9  stretch_share stretch_share 1  c_sw c_sw_pf 1e12
        slew slew_ns 1e9  ron_hs ron_hs_ohm 1  ron_ls ron_ls_ohm 1  diode_hs diode_hs_v 1
        diode_hs_ohm diode_hs_ohm 1  diode_ls diode_ls_v 1  diode_ls_ohm diode_ls_ohm 1
        coil_l coil_l_nh 1e9  coil_rs coil_rs_ohm 1
    } {
        puts [format "%s = %.4f" $printed [expr {[dict get $parameters $name] * $scale}]]
    }
}

proc model::main {arguments} {
    variable from
    variable to
    set mode [lindex $arguments 0]
    if {$mode ni {nonlinearity agreement}} {
        error "usage: model.tcl nonlinearity|agreement"
    }
    set parameters [dict merge [parameters [figures [spice benches/model_edges.sp edges]]] [coil]]
    report $parameters
    set vin [dict get $parameters vin]

    if {$mode eq "nonlinearity"} {
        set points [sweep $parameters $from $to]
        lassign [linearity::endpoint $points $vin] worst signed where
        puts [format "model: endpoint deviation %+.3f%% of vin at %.0f%% duty" $signed [expr {$where * 100}]]
        puts [format "nonlinearity_pct = %.4f" $worst]
        return
    }

    # Transistors and model at 50% duty
    # The duty bench's start is steady by clock 11, so sixteen clocks do;
    # linearity::average refuses a run whose last four clocks still move.
    set transistors [linearity::average [figures [spice benches/linearity.sp steady {".param duty=0.5 clocks=16"}]]]
    set model [lindex [sweep $parameters 50 50] 1]
    puts [format "model: transistors %.5f V, model %.5f V at 50%% duty" $transistors $model]
    puts [format "error_pct = %.4f" [agreement $model $transistors $vin]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts "Error: model: $message"
        exit 1
    }
}
