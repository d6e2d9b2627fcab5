# Coil script tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set script [file join [file dirname [file normalize [info script]]] .. coil spiral.tcl]

# Run the script and return its exit code and output
proc run_script {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    return [list $code $output]
}

# Read a figure from the header line
proc header_value {text name} {
    if {![regexp "$name = (\[0-9.eE+-\]+)" $text -> value]} {
        return -1
    }
    return $value
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set product {-turns 2 -outer 2000 -width 100 -space 50 -thick 20 -freq 50e6}

test strap-200ph {200 pH strap, 5 um on 30 um, er 10.5, is 256 um within 3%} -body {
    lassign [run_script strap -inductance 200e-12 -width 5 -space 30 -er 10.5] code text
    list $code [regexp {^length = ([0-9]+) um$} [string trim $text] -> length] \
        [within $length 256 0.03]
} -result {0 1 1}

test strap-scaling {strap length doubles with the inductance} -body {
    lassign [run_script strap -inductance 200e-12 -width 5 -space 30 -er 10.5] code1 text1
    lassign [run_script strap -inductance 400e-12 -width 5 -space 30 -er 10.5] code2 text2
    regexp {([0-9]+)} $text1 -> short
    regexp {([0-9]+)} $text2 -> long
    list $code1 $code2 [within $long [expr {2 * $short}] 0.01]
} -result {0 0 1}

test spiral-inductance {product coil is 14.8 nH within 3%} -body {
    lassign [run_script spiral {*}$product] code text
    list $code [within [header_value $text L] 14.8 0.03]
} -result {0 1}

test spiral-q {product coil has Q 16 within 3% at 50 MHz} -body {
    lassign [run_script spiral {*}$product] code text
    list $code [within [header_value $text Q] 16.0 0.03]
} -result {0 1}

test spiral-resistance {product coil is 0.29 ohm at 50 MHz and 0.12 ohm at DC} -body {
    lassign [run_script spiral {*}$product] code text
    list $code [within [header_value $text Rs] 0.293 0.03] \
        [within [header_value $text R_dc] 0.121 0.03]
} -result {0 1 1}

test spiral-thickness {thin copper below the skin depth raises Rs} -body {
    lassign [run_script spiral -turns 2 -outer 2000 -width 100 -space 50 -thick 2 -freq 50e6] code text
    list $code [expr {[header_value $text Rs] > 3 * 0.293}]
} -result {0 1}

test spiral-subckt {output is a coil subcircuit with ports a b gnd} -body {
    lassign [run_script spiral {*}$product] code text
    set lines [split [string trim $text] \n]
    list $code [string match "\\* L = *" [lindex $lines 0]] \
        [expr {[lsearch -exact $lines ".subckt coil a b gnd"] > 0}] \
        [lindex $lines end] [regexp -line {^Lseries a \S+ 1\.47} $text]
} -result {0 1 1 {.ends coil} 1}

# Refuse garbled geometry
set refused {
    missing-option {spiral -turns 2 -outer 2000 -width 100 -space 50 -thick 20}
    non-numeric {spiral -turns 2 -outer 2000 -width wide -space 50 -thick 20 -freq 50e6}
    negative-width {spiral -turns 2 -outer 2000 -width -100 -space 50 -thick 20 -freq 50e6}
    zero-turns {spiral -turns 0 -outer 2000 -width 100 -space 50 -thick 20 -freq 50e6}
    inner-diameter {spiral -turns 10 -outer 1000 -width 100 -space 50 -thick 20 -freq 50e6}
    unknown-option {spiral -turns 2 -outer 2000 -width 100 -space 50 -thick 20 -freq 50e6 -color red}
    odd-arguments {spiral -turns 2 -outer}
    unknown-mode {solenoid -turns 2 -outer 2000 -width 100 -space 50 -thick 20 -freq 50e6}
    no-mode {}
    strap-missing {strap -inductance 200e-12 -width 5 -space 30}
    strap-low-er {strap -inductance 200e-12 -width 5 -space 30 -er 0.5}
    strap-zero-space {strap -inductance 200e-12 -width 5 -space 0 -er 10.5}
}
foreach {name arguments} $refused {
    test refuse-$name "refuses $name" -body {
        lassign [run_script {*}$arguments] code text
        list [expr {$code != 0}] [string match "spiral.tcl: *" $text]
    } -result {1 1}
}

# cleanupTests clears the counters, so read them first
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
