#!/usr/bin/env tclsh
# Sequencer logic tests in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[info exists ::env(SIGNOFF_DIR)]} {
    set out $::env(SIGNOFF_DIR)
} else {
    set out build/sequencer
}
file mkdir $out

proc stop {message} {
    puts "sequencer: $message"
    exit 1
}

# Print a tool's output with every line under the test's name
# The figures of a test are printed this way too, so that only the
# script's own last lines read as figures.
proc show {name text} {
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "$name: *" $line]} {
            puts $line
        } else {
            puts "$name: $line"
        }
    }
}

# Read one figure, printed exactly once as "name = count"
proc figure {name text figure} {
    set found [regexp -all -line -inline "^$figure = (\\S*)\$" $text]
    if {[llength $found] != 2} {
        stop "$name printed '$figure = count' [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        stop "$name printed '$figure = $value', which is no count"
    }
    return [scan $value %d]
}

# Compile one test with the RTL, and run it
# A test also exits 1 when its checks fail, so the caller compares the exit
# status with the figures that the test printed.
proc simulate {name sources} {
    global out
    puts "$name: compiling [join $sources]"
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $out/$name.vvp {*}$sources 2>@1} text]} {
        show $name $text
        stop "$name did not compile"
    }
    if {$text ne ""} {
        show $name $text
    }
    puts "$name: running"
    set status [catch {exec vvp -n $out/$name.vvp 2>@1} text options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            show $name $text
            stop "$name did not run: $error"
        }
        set code [lindex $error 2]
    }
    show $name $text
    set handle [open $out/$name.log w]
    puts -nonewline $handle $text
    close $handle
    return [list $code $text]
}

# Self-checking bench
lassign [simulate sequencer_tb {tests/sequencer_tb.sv rtl/sequencer.sv model/samdriv.sv}] code text
set checks [figure sequencer_tb $text checks]
set failures [figure sequencer_tb $text failures]
if {$code != 0 && $failures == 0} {
    stop "sequencer_tb exited with $code and no failure"
}
if {$code == 0 && ($failures != 0 || $checks == 0)} {
    stop "sequencer_tb exited with 0 after $checks checks and $failures failures"
}

# Reset test
lassign [simulate sequencer_reset {tests/sequencer_reset.sv rtl/sequencer.sv}] code text
set samples [figure sequencer_reset $text samples]
set unknown_outputs [figure sequencer_reset $text unknown_outputs]
if {$samples == 0} {
    stop "sequencer_reset sampled nothing"
}
if {$code != 0 && $unknown_outputs == 0} {
    stop "sequencer_reset exited with $code and no unknown output"
}
if {$code == 0 && $unknown_outputs != 0} {
    stop "sequencer_reset exited with 0 after $unknown_outputs unknown outputs"
}

# Print the figures
# Failed checks are reported by the figures and an exit status of 0, so that
# signoff fails the row instead of stopping on an error.
puts "sequencer: $checks checks in the bench, $samples samples of run after reset"
puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
