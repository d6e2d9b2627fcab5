#!/usr/bin/env tclsh
# Crossings table

# Read the figures that one run printed, as "name = number"
proc read_run {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Keep only the figures that a reader compares across corners
proc wanted {bench name} {
    set keep {
        duty {duty_error_pct delay_rise_ns delay_fall_ns dead_time_rise_ns dead_time_fall_ns crossings valley_ma}
        buffer {hs_off_ns hs_on_ns ls_off_ns ls_on_ns off_skew_ns short_gl_ns}
        switch {ron_hs ron_ls leak_hs_ua leak_ls_ua csw_pf}
        bias {sink_ua source_ua bias_supply_ua settle_ns off_after_ua}
        sequencer {clk_to_run_ns en_to_run_ns failures}
        hold {vdd_release vdd_off vdd_assert idrv_absent idrv_peak idrv_up}
    }
    if {[dict exists $keep $bench]} {
        return [expr {$name in [dict get $keep $bench]}]
    }
    return [regexp {_(ns|ps|ua|ma|pf|ff|pct|v)$} $name]
}

if {$argc != 1} {
    puts stderr "usage: crossings.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set logs [lsort [glob -nocomplain -directory $folder *.log]]
if {[llength $logs] == 0} {
    puts stderr "crossings: no logs in $folder"
    exit 1
}

# Collect one table per bench
set failed 0
set tables {}
foreach path $logs {
    if {![regexp {^(\w+)@(.+)\.log$} [file tail $path] -> bench corner]} {
        puts stderr "crossings: skipping [file tail $path], not BENCH@CORNER.log"
        continue
    }
    set runs [glob -nocomplain [file join [file rootname $path] spec * * run.log]]
    if {[llength $runs] != 1} {
        incr failed
        dict lappend tables $bench [list $corner "" {} "no run (see [file tail $path])"]
        continue
    }
    set values [read_run [lindex $runs 0]]
    if {[dict size $values] == 0} {
        incr failed
        dict lappend tables $bench [list $corner "" {} "no figures (the run failed)"]
        continue
    }
    dict lappend tables $bench [list $corner "" $values ""]
}

# Print the tables in Markdown
dict for {bench rows} $tables {
    set names {}
    foreach row $rows {
        foreach {name value} [lindex $row 2] {
            if {[wanted $bench $name] && $name ni $names} {
                lappend names $name
            }
        }
    }
    puts "### $bench\n"
    puts "| Corner | [join $names { | }] |"
    puts "|---|[string repeat ---| [llength $names]]"
    foreach row $rows {
        lassign $row corner at values note
        set label [string trim "$corner $at"]
        if {$note ne ""} {
            puts "| $label | $note |"
            continue
        }
        set cells {}
        foreach name $names {
            if {[dict exists $values $name]} {
                set value [dict get $values $name]
                lappend cells [format %.4g $value]
            } else {
                lappend cells -
            }
        }
        puts "| $label | [join $cells { | }] |"
    }
    puts ""
}
puts stderr "crossings: [llength $logs] runs read, $failed without figures"
