#!/usr/bin/env tclsh
# Averaged output against duty

namespace eval linearity {
    # Largest spread of the clock averages, in % of vin, that counts as steady
    variable steady_pct 0.05
}

# Check for an ordinary number, not nan or inf
proc linearity::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Read the runs of one bench from signoff sim's output
# Each run prints a line such as
#   linearity typical duty=0.1: sw_clock_37_v=0.25331, ..., vin_v=3.3
# and the result is a dict of corner, then duty, then figure name and value.
proc linearity::read_runs {text bench} {
    set runs [dict create]
    foreach line [split $text \n] {
        if {![regexp "^[string map {. \\.} $bench] (\\S+) duty=(\\S+): (.*)\$" [string trim $line] -> corner duty figures]} {
            continue
        }
        if {![finite $duty]} {
            error "the run at $corner has no number for its duty: $duty"
        }
        foreach pair [split $figures ,] {
            set pair [string trim $pair]
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
                error "the run at $corner, duty $duty, prints a figure that cannot be read: $pair"
            }
            dict set runs $corner $duty $name $value
        }
    }
    return $runs
}

# Average sw over the clocks that one run printed
# The clocks must follow each other, and their averages may spread by no more
# than steady_pct of vin, so that a run still settling is refused.
proc linearity::average {figures} {
    variable steady_pct
    if {![dict exists $figures vin_v]} {
        error "no vin_v figure"
    }
    set vin [dict get $figures vin_v]
    if {![finite $vin] || $vin <= 0} {
        error "vin_v is not a positive number: $vin"
    }
    set clocks {}
    dict for {name value} $figures {
        if {[regexp {^sw_clock_(\d+)_v$} $name -> clock]} {
            if {![finite $value]} {
                error "the average of clock $clock is not a number: $value"
            }
            lappend clocks [list [scan $clock %d] $value]
        }
    }
    if {[llength $clocks] < 2} {
        error "fewer than two clock averages"
    }
    set clocks [lsort -integer -index 0 $clocks]
    set first [lindex $clocks 0 0]
    set values {}
    foreach entry $clocks {
        lassign $entry clock value
        if {$clock != $first + [llength $values]} {
            error "the clock averages are not of consecutive clocks"
        }
        lappend values $value
    }
    set spread [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $vin * 100}]
    if {$spread > $steady_pct} {
        error [format "sw is not steady, its clock averages spread by %.3f%% of vin" $spread]
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# Averaged sw of one corner at every duty that is asked for
# Returns vin and a list of duty and average pairs, sorted by duty.
proc linearity::transfer {runs corner duties} {
    if {![dict exists $runs $corner]} {
        error "no runs at $corner"
    }
    set vin ""
    set points {}
    foreach duty $duties {
        set found ""
        dict for {printed figures} [dict get $runs $corner] {
            if {abs($printed - $duty) < 1e-9} {
                set found $printed
            }
        }
        if {$found eq ""} {
            error "no run at $corner and duty $duty"
        }
        set figures [dict get $runs $corner $found]
        if {[catch {average $figures} average]} {
            error "$corner, duty $duty: $average"
        }
        set run_vin [dict get $figures vin_v]
        if {$vin eq ""} {
            set vin $run_vin
        } elseif {abs($run_vin - $vin) > 1e-6} {
            error "the runs at $corner differ in vin"
        }
        lappend points $duty $average
    }
    if {[llength $points] < 6} {
        error "fewer than three duties at $corner"
    }
    set sorted {}
    foreach pair [lsort -real -index 0 [lmap {duty average} $points {list $duty $average}]] {
        lappend sorted {*}$pair
    }
    return [list $vin $sorted]
}

# Largest deviation from a line, in % of vin
# Returns the magnitude, its signed value and the duty where it occurs. Of
# equal magnitudes the one at the lower duty is kept.
proc linearity::worst {points vin slope offset} {
    set worst -1
    foreach {duty average} $points {
        set deviation [expr {($average - ($offset + $slope * $duty)) / $vin * 100}]
        if {abs($deviation) > $worst} {
            set worst [expr {abs($deviation)}]
            set signed $deviation
            set where $duty
        }
    }
    return [list $worst $signed $where]
}

# Deviation from the line through the lowest and highest duty
proc linearity::endpoint {points vin} {
    set low_duty [lindex $points 0]
    set low [lindex $points 1]
    set high_duty [lindex $points end-1]
    set high [lindex $points end]
    if {$high_duty <= $low_duty} {
        error "the duties do not span a range"
    }
    set slope [expr {($high - $low) / ($high_duty - $low_duty)}]
    return [worst $points $vin $slope [expr {$low - $slope * $low_duty}]]
}

# Deviation from the least-squares line
proc linearity::best_fit {points vin} {
    set count [expr {[llength $points] / 2}]
    set sum_duty 0.0
    set sum_average 0.0
    foreach {duty average} $points {
        set sum_duty [expr {$sum_duty + $duty}]
        set sum_average [expr {$sum_average + $average}]
    }
    set mean_duty [expr {$sum_duty / $count}]
    set mean_average [expr {$sum_average / $count}]
    set product 0.0
    set square 0.0
    foreach {duty average} $points {
        set product [expr {$product + ($duty - $mean_duty) * ($average - $mean_average)}]
        set square [expr {$square + ($duty - $mean_duty) ** 2}]
    }
    if {$square <= 0} {
        error "the duties do not span a range"
    }
    set slope [expr {$product / $square}]
    return [worst $points $vin $slope [expr {$mean_average - $slope * $mean_duty}]]
}

# Print the table and figures of each corner
proc linearity::report {runs corners duties} {
    foreach corner $corners {
        lassign [transfer $runs $corner $duties] vin points
        lassign [endpoint $points $vin] endpoint endpoint_signed endpoint_duty
        lassign [best_fit $points $vin] best best_signed best_duty
        puts "linearity: $corner, vin $vin V"
        puts [format "  %6s  %12s  %10s" "duty %" "sw average V" "% of vin"]
        foreach {duty average} $points {
            puts [format "  %6.0f  %12.5f  %10.3f" [expr {$duty * 100}] $average [expr {$average / $vin * 100}]]
        }
        puts [format "endpoint_nonlinearity_pct %s = %.3f (%+.3f at %.0f%%)" \
            $corner $endpoint $endpoint_signed [expr {$endpoint_duty * 100}]]
        puts [format "best_fit_nonlinearity_pct %s = %.3f (%+.3f at %.0f%%)" \
            $corner $best $best_signed [expr {$best_duty * 100}]]
    }
}

# Command line: the duties with commas, the bench name, then one log per corner
# Each log is signoff sim's output for one corner, named CORNER.log.
proc linearity::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: linearity.tcl DUTIES BENCH CORNER.log ..."
        exit 2
    }
    set duties [split [lindex $arguments 0] ,]
    set bench [lindex $arguments 1]
    set corners {}
    set text ""
    foreach log [lrange $arguments 2 end] {
        lappend corners [file rootname [file tail $log]]
        if {[catch {open $log} handle]} {
            puts "Error: linearity: cannot read $log"
            exit 1
        }
        append text [read $handle] \n
        close $handle
    }
    if {[catch {report [read_runs $text $bench] $corners $duties} message]} {
        puts "Error: linearity: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    linearity::main $argv
}
