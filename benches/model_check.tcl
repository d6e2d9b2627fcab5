#!/usr/bin/env tclsh
# Model against the transistors' record

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval check {
    # Section of doc/linearity.md that holds the transistors' record
    variable section "Results on the extracted core of the final design"

    # Largest difference at 10% and 90%, in % of vin: the nonlinearity row's limit
    variable margin 1.0
}

# Averaged sw in % of vin from a markdown table
# Returns a dict of corner, then duty (as a fraction), then value.
proc check::record {text section} {
    set start [string first "## $section\n" $text]
    if {$start < 0} {
        error "no section \"$section\""
    }
    set rest [string range $text [expr {$start + [string length $section] + 4}] end]
    set end [string first "\n## " $rest]
    if {$end >= 0} {
        set rest [string range $rest 0 $end]
    }
    set corners {}
    set table [dict create]
    foreach line [split $rest \n] {
        set cells [lmap cell [lrange [split [string trim $line] |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "Duty"} {
            set corners [lrange $cells 1 end]
            continue
        }
        if {$corners eq "" || ![regexp {^(\d+)%$} [lindex $cells 0] -> percent]} {
            if {$corners ne "" && [dict size $table] > 0 && ![string match -* [lindex $cells 0]]} {
                break
            }
            continue
        }
        if {[llength $cells] != [llength $corners] + 1} {
            error "the row of $percent% has [expr {[llength $cells] - 1}] values for [llength $corners] corners"
        }
        foreach corner $corners value [lrange $cells 1 end] {
            if {![linearity::finite $value]} {
                error "$corner at $percent%: not a number: $value"
            }
            dict set table $corner [expr {$percent / 100.0}] $value
        }
    }
    if {[dict size $table] == 0} {
        error "no table of duties in \"$section\""
    }
    return $table
}

# The model's transfer of one corner from its bench log, in % of vin
proc check::model {log vin} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^Error.*$} $text line]} {
        error "$log: $line"
    }
    set points [dict create]
    foreach line [split $text \n] {
        if {[regexp {model_sweep duty=(\d+) average_v=(\S+)} $line -> percent average]} {
            if {![linearity::finite $average]} {
                error "$log: not a number at $percent%: $average"
            }
            dict set points [expr {$percent / 100.0}] [expr {$average / $vin * 100}]
        }
    }
    if {[dict size $points] != 81} {
        error "$log holds [dict size $points] of the 81 duties from 10% to 90%"
    }
    return $points
}

# Differences at the record's duties, and the endpoint figures of both
# Returns the largest difference at the ends of the range.
proc check::compare {corner model record} {
    variable margin
    set ends 0.0
    set pairs {}
    puts "check: $corner"
    puts [format "  %6s  %12s  %12s  %10s" "duty %" "transistors" "model" "difference"]
    foreach duty [lsort -real [dict keys $record]] {
        set found ""
        foreach printed [dict keys $model] {
            if {abs($printed - $duty) < 1e-9} {
                set found $printed
            }
        }
        if {$found eq ""} {
            error "the model has no point at $corner and [expr {$duty * 100}]%"
        }
        set difference [expr {[dict get $model $found] - [dict get $record $duty]}]
        puts [format "  %6.0f  %12.3f  %12.3f  %+10.3f" [expr {$duty * 100}] [dict get $record $duty] \
            [dict get $model $found] $difference]
        if {$duty == [lindex [lsort -real [dict keys $record]] 0] || $duty == [lindex [lsort -real [dict keys $record]] end]} {
            set ends [expr {max($ends, abs($difference))}]
        }
    }
    set transistors {}
    foreach duty [lsort -real [dict keys $record]] {
        lappend transistors $duty [dict get $record $duty]
    }
    set points {}
    foreach duty [lsort -real [dict keys $model]] {
        lappend points $duty [dict get $model $duty]
    }
    lassign [linearity::endpoint $transistors 100] worst signed where
    puts [format "  endpoint, transistors at the record's duties: %.3f (%+.3f at %.0f%%)" $worst $signed [expr {$where * 100}]]
    lassign [linearity::endpoint $points 100] worst signed where
    puts [format "  endpoint, model in 1%% steps: %.3f (%+.3f at %.0f%%)" $worst $signed [expr {$where * 100}]]
    puts [format "  largest difference at the ends: %.3f (at most %.1f)" $ends $margin]
    return $ends
}

# Command line: the record, then one folder of model runs per corner
# Each folder is signoff sim's spec/model/CORNER, with the bench's
# command.log and edges.log; the corner's vin is read from edges.log.
proc check::main {arguments} {
    variable section
    variable margin
    if {[llength $arguments] < 2} {
        error "usage: model_check.tcl doc/linearity.md RUN_FOLDER ..."
    }
    set handle [open [lindex $arguments 0]]
    set record [record [read $handle] $section]
    close $handle
    set wrong {}
    foreach folder [lrange $arguments 1 end] {
        set corner [file tail $folder]
        set log [file join $folder command.log]
        if {![file isfile $log]} {
            error "no $log"
        }
        set handle [open [file join $folder edges.log]]
        set vin [model::figure [model::figures [read $handle]] vin]
        close $handle
        if {![dict exists $record $corner]} {
            error "the record has no column $corner"
        }
        if {[compare $corner [model $log $vin] [dict get $record $corner]] > $margin} {
            lappend wrong $corner
        }
    }
    if {$wrong ne ""} {
        error "the model misses the transistors' 10% or 90% point by more than $margin% of vin at [join $wrong {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check::main $argv} message]} {
        puts "Error: check: $message"
        exit 1
    }
}
