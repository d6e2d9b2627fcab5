#!/usr/bin/env tclsh
# Synthetic waveforms for benches/wake.tcl

# Each case is written as benches/wake_run.inc writes wake.txt, with
# vdd = 1.8 V and vin = 3.3 V. A signal is given by its crossing times in
# ns, alternating from its start level: en, run and pwm cross vdd/2, sw
# crosses vin/2 and gh crosses vin - 1.0 V. Every edge is a 0.1 ns ramp
# through its full swing, placed so that it passes its level exactly at the
# given time.

set folder [file dirname [file normalize [info script]]]
set vdd 1.8
set vin 3.3
set end 240.0

# Levels, swings and start levels of each column
set columns {v(en) run v(pwm) v(sw) gh}
set swing [dict create v(en) [list 0 $vdd] run [list 0 $vdd] v(pwm) [list 0 $vdd] v(sw) [list 0 $vin] gh [list 0 $vin]]
set level [dict create v(en) [expr {$vdd / 2}] run [expr {$vdd / 2}] v(pwm) [expr {$vdd / 2}] \
    v(sw) [expr {$vin / 2}] gh [expr {$vin - 1.0}]]
set high [dict create v(en) 0 run 0 v(pwm) 0 v(sw) 0 gh 1]

# Corner points of one signal from its crossings
proc corners {name crossings} {
    global swing level high end
    lassign [dict get $swing $name] low top
    set at [dict get $level $name]
    set state [dict get $high $name]
    set points [list [list 0.0 [expr {$state ? $top : $low}]]]
    foreach t $crossings {
        set from [expr {$state ? $top : $low}]
        set to [expr {$state ? $low : $top}]
        set lead [expr {0.1 * ($at - $from) / ($to - $from)}]
        lappend points [list [expr {$t - $lead}] $from] [list [expr {$t - $lead + 0.1}] $to]
        set state [expr {!$state}]
    }
    lappend points [list $end [expr {$state ? $top : $low}]]
    return $points
}

# Value of a signal at time t, from its corner points
proc value {points t} {
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$t <= $t1} {
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1; set v0 $v1
    }
    return $v0
}

# Write one case on the union of every signal's corner points
proc write_case {name signals} {
    global folder columns
    set times {}
    set points [dict create]
    foreach column $columns {
        dict set points $column [corners $column [dict get $signals $column]]
        foreach point [dict get $points $column] {lappend times [lindex $point 0]}
    }
    set handle [open [file join $folder $name.txt] w]
    puts $handle [join [concat time $columns] "  "]
    foreach t [lsort -real -unique $times] {
        set line [list [format %.6e [expr {$t * 1e-9}]]]
        foreach column $columns {
            lappend line [format %.6e [value [dict get $points $column] $t]]
        }
        puts $handle [join $line "  "]
    }
    close $handle
    puts "make_wake_cases: wrote $name.txt"
}

# en at 21 ns, run at 160.5 ns, pwm at 50% from 160 ns
set base {
    v(en) {21.0}
    run {160.5}
    v(pwm) {160.0 170.0 180.0 190.0 200.0 210.0 220.0 230.0}
    v(sw) {162.5 172.6 182.5 192.6 202.5 212.6 222.5 232.6}
    gh {162.0 172.0 182.0 192.0 202.0 212.0 222.0 232.0}
}
proc vary {args} {
    global base
    set signals $base
    foreach {key value} $args {dict set signals $key $value}
    return $signals
}

# every pulse follows pwm
write_case wake_follows $base

# the high side stays on from the first pulse to the end
write_case wake_stuck [vary v(sw) {162.5} gh {162.0}]

# the first fall 5.5 ns after pwm's, with the longest on-time first
write_case wake_late_fall [vary v(sw) {162.5 175.5 182.5 192.6 202.5 212.6 222.5 232.6} \
    gh {162.0 175.0 182.0 192.0 202.0 212.0 222.0 232.0}]

# the first rise 5.5 ns after pwm's, with the longest on-time second
write_case wake_late_rise [vary v(sw) {165.5 172.6 182.5 192.6 202.5 212.6 222.5 232.6} \
    gh {165.0 172.0 182.0 194.5 202.0 212.0 222.0 232.0}]

# a 0.4 ns ring-back dip inside the first pulse
write_case wake_ring [vary v(sw) {162.5 163.0 163.4 172.6 182.5 192.6 202.5 212.6 222.5 232.6}]

# a 1.5 ns dip, which splits the first pulse into two that both miss
write_case wake_split [vary v(sw) {162.5 164.0 165.5 172.6 182.5 192.6 202.5 212.6 222.5 232.6}]

# a first pulse that ends before pwm falls
write_case wake_early_fall [vary v(sw) {162.5 168.0 182.5 192.6 202.5 212.6 222.5 232.6}]

# Broken files, each from wake_follows.txt
proc broken {name change} {
    global folder
    set handle [open [file join $folder wake_follows.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set lines [apply [list lines $change] $lines]
    set handle [open [file join $folder $name.txt] w]
    puts $handle [join $lines \n]
    close $handle
    puts "make_wake_cases: wrote $name.txt"
}

# a value that is not a number, a line cut short, no gh column, no en edge
broken wake_garbled {lset lines 10 [lreplace [lindex $lines 10] 2 2 1.8O]}
broken wake_short_line {lset lines 10 [lrange [lindex $lines 10] 0 end-1]}
broken wake_no_gh {lmap line $lines {lrange $line 0 end-1}}
broken wake_no_en {lmap line $lines {lreplace $line 1 1 [expr {[string is double [lindex $line 1]] ? 0.0 : [lindex $line 1]}]}}
