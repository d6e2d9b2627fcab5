#!/usr/bin/env tclsh
# Tests of the datasheet benches' measurements

package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
if {[info exists ::env(DATASHEET_RUN_DIR)]} {
    set run_folder [file normalize $::env(DATASHEET_RUN_DIR)]
} else {
    set run_folder [file join $root build tests datasheet]
}
file mkdir $run_folder
set handle [open [file join $run_folder .spiceinit] w]
puts $handle "set ng_nomodcheck\nset num_threads=1"
close $handle

# Run one deck once and keep its output, exit code and figures
proc simulate {name deck} {
    global run_folder results
    if {![info exists results($name)]} {
        puts "datasheet.test: running ngspice on $name"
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
        set errors [regexp -all -line {^\s*(Error|ERROR)} $output]
        set results($name) [dict create code $code output $output figures $figures errors $errors]
    }
    return $results($name)
}

# Compare one printed figure with its known value
proc figure {result figure expected tolerance} {
    set figures [dict get $result figures]
    if {![dict exists $figures $figure]} {
        return "$figure not printed"
    }
    set value [dict get $figures $figure]
    if {abs($value - $expected) > $tolerance} {
        return "$figure = $value, expected $expected"
    }
    return ok
}

# Figures of a result that should not have been printed
proc printed {result names} {
    set figures [dict get $result figures]
    lmap name $names {expr {[dict exists $figures $name] ? $name : [continue]}}
}

# ron.sp on stand-in switches
# The deck is ron.sp's title and body with a case's stand-ins included
# between them, as benches/model.tcl builds its decks. The case also sets
# vin, which signoff sets for each corner.
proc ron {stand_ins} {
    global root cases run_folder
    set handle [open [file join $root benches ron.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set body [lrange $lines 1 end]
    while {[llength $body] > 0 && [string trim [lindex $body end]] in {"" .end}} {
        set body [lrange $body 0 end-1]
    }
    set deck [file join $run_folder $stand_ins.cir]
    set handle [open $deck w]
    puts $handle "[lindex $lines 0], on the stand-ins of tests/cases/$stand_ins.sp"
    puts $handle ".include \"[file join $cases $stand_ins.sp]\""
    puts $handle [join $body \n]
    puts $handle ".end"
    close $handle
    return [simulate $stand_ins $deck]
}

set ron_known {
    ron_resistors {hs_ohm 0.5 ls_ohm 1.25}
    ron_swapped {hs_ohm 1.25 ls_ohm 0.5}
    ron_gated {hs_ohm 0.8 ls_ohm 0.3}
}
dict for {name figures} $ron_known {
    test $name-runs "ron.sp runs on $name" -body {
        set result [ron $name]
        list [dict get $result code] [dict get $result errors]
    } -result {0 0}
    dict for {figure expected} $figures {
        test $name-$figure "ron.sp gives $figure = $expected on $name" -body {
            figure [ron $name] $figure $expected 1e-4
        } -result ok
    }
}

# Stand-ins that ron.sp must refuse
foreach name {ron_leak_hs ron_leak_ls ron_missing_ls} {
    test $name-fails "ron.sp exits non-zero with an error line on $name" -body {
        set result [ron $name]
        list [expr {[dict get $result code] != 0}] [expr {[dict get $result errors] > 0}]
    } -result {1 1}
    test $name-silent "ron.sp prints no resistance on $name" -body {
        printed [ron $name] {hs_ohm ls_ohm}
    } -result {}
}

# efficiency.inc on known waveforms
# Each figure is worked out by hand from the steps in
# tests/cases/efficiency_waves.inc. It must match within 0.2%, or within
# 0.005 in its own unit where that is wider.
proc efficiency {name} {
    global cases
    return [simulate $name [file join $cases $name.sp]]
}

set efficiency_known {
    efficiency_known {
        vin_mw 239.25 vdrv_mw 16.5 vdd_mw 0.18 input_mw 255.93
        sw_mw 177.25 output_mw 81.0 storage_mw 40.5
        conduction_hs_mw 11.25 conduction_ls_mw 32.5
        diode_ls_mw 7.0 diode_hs_mw 3.0 drive_mw 16.68
        coil_rs_mw 10.2 substrate_mw 45.55 remainder_mw 8.25
        efficiency_pct 31.6492 stage_pct 69.2572 out_v 0.81
        ripple_a 0.4 coil_max_a 0.3 coil_min_a -0.1
    }
    efficiency_swapped {
        input_mw 255.93 sw_mw 177.25
        conduction_hs_mw 28.125 conduction_ls_mw 13.0
        diode_ls_mw 7.0 diode_hs_mw 3.0 remainder_mw 10.875
    }
}
dict for {name figures} $efficiency_known {
    test $name-runs "efficiency.inc runs on $name" -body {
        set result [efficiency $name]
        list [dict get $result code] [dict get $result errors]
    } -result {0 0}
    dict for {figure expected} $figures {
        test $name-$figure "efficiency.inc gives $figure = $expected on $name" -body {
            figure [efficiency $name] $figure $expected [expr {max(0.002 * abs($expected), 0.005)}]
        } -result ok
    }
}

# Missing or garbled inputs to efficiency.inc
set efficiency_figures {vin_mw input_mw sw_mw output_mw conduction_ls_mw remainder_mw efficiency_pct out_v}
foreach name {efficiency_missing_ron efficiency_window} {
    test $name-fails "efficiency.inc exits non-zero with an error line on $name" -body {
        set result [efficiency $name]
        list [expr {[dict get $result code] != 0}] [expr {[dict get $result errors] > 0}]
    } -result {1 1}
    test $name-silent "efficiency.inc prints no figure on $name" -body {
        printed [efficiency $name] $efficiency_figures
    } -result {}
}
test efficiency_window-message "efficiency.inc names the window that leaves the transient" -body {
    regexp -line {^Error: efficiency: the window is not inside the transient$} [dict get [efficiency efficiency_window] output]
} -result 1
test efficiency_load_sign-fails "efficiency.inc refuses a negative output power" -body {
    set result [efficiency efficiency_load_sign]
    list [expr {[dict get $result code] != 0}] \
        [regexp -line {^Error: efficiency: input .* output -0\.081 W$} [dict get $result output]]
} -result {1 1}

# doc/plots.py's readers, through tests/cases/plots_read.py
# plots_run returns the exit code and the output, plots_read the exit code
# and the last line.
proc plots_run {args} {
    global cases
    puts "datasheet.test: reading with doc/plots.py: [lindex $args 0] [file tail [lindex $args 1]]"
    set code 0
    if {[catch {exec python3 -B [file join $cases plots_read.py] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code [string trim $output]]
}

proc plots_read {args} {
    lassign [plots_run {*}$args] code output
    return [list $code [lindex [split $output \n] end]]
}

set tables [file join $cases plots_tables.md]
set final "Results on the extracted core of the final design"
set model "Model against the transistors"

test plots-table "the table of the final design is read whole, cell by cell" -body {
    plots_run table $tables $final
} -result [list 0 "Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot
10% | 7.155 | 7.635 | 8.918 | 7.335 | 7.078
50% | 49.5 | -0.25 | 51.25 | 48.125 | +50
90% | 89.875 | 90.5 | 91 | 88.5 | 90.0625"]
test plots-duty "duties are read without their % sign" -body {
    plots_read column $tables $final Duty
} -result {0 {10 50 90}}
test plots-signs "signed cells keep their sign" -body {
    list [plots_read column $tables $final slow_cold] [plots_read column $tables $final fast_hot]
} -result {{0 {7.635 -0.25 90.5}} {0 {7.078 50 90.0625}}}
test plots-dead-time-rise "the rise column is found by name, after the fall column" -body {
    plots_read column $tables Results "Dead time rise"
} -result {0 {0.63 0.56 0.35 0.81 0.72 0.44 0.77 0.69 0.42 0.5 0.47 0.29 0.53 0.49 0.31}}
test plots-dead-time-fall "the fall column" -body {
    plots_read column $tables Results "Dead time fall"
} -result {0 {0.41 0.76 0.77 0.52 0.88 0.91 0.45 0.83 0.86 0.33 0.61 0.64 0.36 0.66 0.69}}
test plots-model "a model cell gives its value, not its difference" -body {
    list [plots_read model $tables $model slow_hot] [plots_read model $tables $model slow_cold]
} -result {{0 {9.273 -1.5}} {0 {6.802 48}}}
test plots-linearity-reads "the linearity plot reads its section up to the drawing" -body {
    plots_read linearity $tables
} -result {0 read}
test plots-dead-times-reads "the dead-time plot reads all fifteen rows up to the drawing" -body {
    plots_read dead_times $tables
} -result {0 read}

test plots-missing-heading "an absent heading reads as no table" -body {
    plots_read table $tables "Results at 2 A"
} -result {0 none}
test plots-missing-linearity "the linearity plot fails without its section" -body {
    plots_read linearity [file join $cases plots_missing_section.md]
} -match glob -result {1 {error: *, Results on the extracted core of the final design: section missing}}
test plots-missing-dead-times "the dead-time plot fails without its section" -body {
    plots_read dead_times [file join $cases plots_missing_section.md]
} -match glob -result {1 {error: *, Results: section missing}}
test plots-short-row "a row one cell short fails" -body {
    plots_read table [file join $cases plots_short_row.md] $final
} -match glob -result {1 {error: *row '50% | 49.5 | 51.25 | 48.125 | 50' * has 5 cells, not 6}}
test plots-short-row-linearity "the linearity plot fails on a short row" -body {
    plots_read linearity [file join $cases plots_short_row.md]
} -match glob -result {1 {error: *has 5 cells, not 6}}
test plots-not-number "a cell that is not a number fails" -body {
    plots_read column [file join $cases plots_not_number.md] $final slow_cold
} -result {1 {error: Results on the extracted core of the final design: '51,25' is not a number}}
test plots-not-number-model "a model cell without parentheses fails" -body {
    plots_read model [file join $cases plots_not_number.md] $model slow_cold
} -match glob -result {1 {error: *'6.802 -0.833' is not a value with an optional difference*}}
test plots-not-number-dead-times "the dead-time plot fails on a letter O for a zero" -body {
    plots_read dead_times [file join $cases plots_not_number.md]
} -match glob -result {1 {error: *, Results: 'O.66' is not a number}}

# Waveform files as ngspice's wrdata writes them, 12 points of 1 ns
proc waves_file {name {short_line 0}} {
    global run_folder
    set path [file join $run_folder $name]
    set handle [open $path w]
    puts $handle " time              v(sw)             gh                coil"
    for {set i 0} {$i < 12} {incr i} {
        set fields [list [expr {$i * 1e-9}] [expr {$i % 4 < 2 ? 3.3 : -0.7}] \
            [expr {$i % 4 < 2 ? 0.0 : 3.3}] [expr {0.1 * $i - 0.4}]]
        if {$i == $short_line} {
            set fields [lrange $fields 0 end-1]
        }
        puts $handle " [join [lmap field $fields {format %.10e $field}] {  }]"
    }
    close $handle
    return $path
}

test plots-waves "a waveform file is read by vector name" -body {
    plots_run waves [waves_file plots_waves.txt -1] time coil v(sw)
} -result [list 0 "12
time 0 1.1e-08
coil -0.4 0.7
v(sw) 3.3 -0.7"]
test plots-waves-short "a short line in a waveform file fails" -body {
    plots_read waves [waves_file plots_waves_short.txt 6] time v(sw)
} -match glob -result {1 {error: *:8: 3 fields, not 4}}
test plots-waves-column "a vector missing from a waveform file fails" -body {
    plots_read waves [waves_file plots_waves.txt -1] time gl
} -match glob -result {1 {error: *: no column gl in *}}
test plots-waves-missing "a missing waveform file fails" -body {
    plots_read waves [file join $run_folder plots_absent.txt] time v(sw)
} -match glob -result {1 {error: *plots_absent.txt is missing; run its bench first}}

# Report and set the exit code, which cleanupTests leaves at 0
set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
cleanupTests
puts "datasheet.test: $failed of $total tests failed"
exit [expr {$failed > 0}]
