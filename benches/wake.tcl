#!/usr/bin/env tclsh
# Wake-up edges

namespace eval wake {
    # an edge of sw follows pwm's within the delay limit
    variable delay_limit 5e-9
    # dips of sw shorter than this are ring-back inside one pulse
    variable merge_gap 1e-9
}

# Read the named columns of a wrdata file written with wr_singlescale and
# wr_vecnames
proc wake::read_waves {path names} {
    if {![file readable $path]} {error "wake: no waveform file $path"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set k [lsearch -exact $header $name]
        if {$k < 0} {error "wake: $path has no column $name"}
        lappend columns $k
    }
    set waves [dict create]
    foreach name $names {dict set waves $name {}}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {error "wake: $path line $number has [llength $words] values, not [llength $header]"}
        foreach word $words {
            if {![string is double -strict $word]} {error "wake: $path line $number is not numbers: $line"}
        }
        foreach name $names k $columns {dict lappend waves $name [lindex $words $k]}
    }
    if {[llength [dict get $waves [lindex $names 0]]] < 3} {error "wake: $path has fewer than three points"}
    return $waves
}

# Crossings of a level, each {time rising}, interpolated between points
proc wake::crossings {times values level} {
    set found {}
    set was [expr {[lindex $values 0] >= $level}]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set v [lindex $values $k]
        set now [expr {$v >= $level}]
        if {$now != $was} {
            set t0 [lindex $times [expr {$k - 1}]]
            set v0 [lindex $values [expr {$k - 1}]]
            set t [expr {$t0 + ($level - $v0) / ($v - $v0) * ([lindex $times $k] - $t0)}]
            lappend found [list $t $now]
            set was $now
        }
    }
    return $found
}

# Intervals above (or below) a level, each {start end}, with end empty when
# the signal is still there at the run's end; an interval already open at
# the first point is left out, because it follows no edge
proc wake::intervals {times values level {side above}} {
    set open ""
    set found {}
    foreach crossing [crossings $times $values $level] {
        lassign $crossing t rising
        set entering [expr {$side eq "above" ? $rising : !$rising}]
        if {$entering} {
            set open $t
        } elseif {$open ne ""} {
            lappend found [list $open $t]
            set open ""
        }
    }
    if {$open ne ""} {lappend found [list $open {}]}
    return $found
}

# sw pulses, with a dip shorter than merge_gap joined into its pulse
proc wake::pulses {times values level} {
    variable merge_gap
    set merged {}
    foreach interval [intervals $times $values $level above] {
        lassign $interval start end
        if {[llength $merged]} {
            set last [lindex $merged end 1]
            if {$last ne "" && $start - $last < $merge_gap} {
                lset merged end 1 $end
                continue
            }
        }
        lappend merged $interval
    }
    return $merged
}

# The pwm pulse that a sw pulse starting at t follows: the last one that
# rose before t, as {rise fall}, or empty
proc wake::leading {inputs t} {
    set found {}
    foreach input $inputs {
        if {[lindex $input 0] > $t} break
        set found $input
    }
    return $found
}

# Whether a sw pulse follows its pwm pulse: it rises within the delay
# limit of pwm's rise, and falls after pwm's fall and within the limit
proc wake::correct {input pulse} {
    variable delay_limit
    if {$input eq ""} {return 0}
    lassign $input rise fall
    lassign $pulse start end
    if {$fall eq "" || $end eq ""} {return 0}
    return [expr {$start - $rise <= $delay_limit && $end >= $fall && $end - $fall <= $delay_limit}]
}

# Figures of one run: wake_ns from en to the first sw pulse that follows
# pwm, hs_on_max_ns the longest high-side on-time after run rises. A
# figure that the run ends before is its bound, with a note.
proc wake::figures {waves vdd vin} {
    set times [dict get $waves time]
    set end [lindex $times end]
    set en [lsearch -inline -index 1 [crossings $times [dict get $waves v(en)] [expr {$vdd / 2.0}]] 1]
    if {$en eq ""} {error "wake: en never rises"}
    set en [lindex $en 0]
    set run [lsearch -inline -index 1 [crossings $times [dict get $waves run] [expr {$vdd / 2.0}]] 1]
    if {$run eq ""} {error "wake: run never rises"}
    set run [lindex $run 0]
    set inputs [intervals $times [dict get $waves v(pwm)] [expr {$vdd / 2.0}] above]
    set pulses [pulses $times [dict get $waves v(sw)] [expr {$vin / 2.0}]]
    if {![llength $pulses]} {error "wake: sw never rises through vin/2"}
    set notes {}

    # first sw pulse that follows pwm
    set first ""
    set count 0
    foreach pulse $pulses {
        incr count
        if {[correct [leading $inputs [lindex $pulse 0]] $pulse]} {
            set first [lindex $pulse 0]
            break
        }
    }
    if {$first eq ""} {
        lappend notes "wake: no sw pulse follows pwm before the run ends at [format %.1f [expr {$end * 1e9}]] ns, so wake_ns is that bound"
        set wake [expr {($end - $en) * 1e9}]
    } else {
        lappend notes "wake: sw pulse $count of [llength $pulses] is the first to follow pwm"
        set wake [expr {($first - $en) * 1e9}]
    }

    # longest high-side on-time, gh more than 1.0 V below vin
    set longest 0.0
    foreach interval [intervals $times [dict get $waves gh] [expr {$vin - 1.0}] below] {
        lassign $interval start stop
        if {$start < $run} continue
        if {$stop eq ""} {
            lappend notes "wake: the high side is still on when the run ends"
            set stop $end
        }
        set longest [expr {max($longest, $stop - $start)}]
    }
    return [list $wake [expr {$longest * 1e9}] $notes]
}

proc wake::main {argv} {
    global env
    foreach name {SIGNOFF_VDD SIGNOFF_VIN} {
        if {![info exists env($name)] || ![string is double -strict $env($name)]} {
            error "wake: $name is not set to a number"
        }
    }
    if {[llength $argv]} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) wake.txt]
    } else {
        error "wake: no waveform file given and SIGNOFF_DIR is not set"
    }
    puts "wake: reading $path"
    set waves [read_waves $path {time v(en) run v(pwm) v(sw) gh}]
    lassign [figures $waves $env(SIGNOFF_VDD) $env(SIGNOFF_VIN)] wake on notes
    foreach note $notes {puts $note}
    puts [format "wake_ns = %.3f" $wake]
    puts [format "hs_on_max_ns = %.3f" $on]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wake::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
