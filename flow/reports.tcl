# Readers of the flow's final reports

namespace eval flow_reports {}

# Slacks of flow/corners.tcl's report, as a dict corner -> kind -> ns
# Every line must read "corner setup|hold number", and each corner must have
# both kinds exactly once. OpenSTA gives a huge slack where no path is
# constrained, so such a value is refused.
proc flow_reports::corner_slacks {text corners} {
    set slacks [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) (setup|hold) (\S+)$} [string trim $line] -> corner kind value]
            || ![string is double -strict $value]} {
            error "unreadable slack line '$line'"
        }
        if {$corner ni $corners} {
            error "slack of an unknown corner '$corner'"
        }
        if {[dict exists $slacks $corner $kind]} {
            error "$kind slack of $corner given twice"
        }
        if {abs($value) >= 1e6} {
            error "$kind slack of $corner is $value ns, so no path is constrained"
        }
        dict set slacks $corner $kind $value
    }
    foreach corner $corners {
        foreach kind {setup hold} {
            if {![dict exists $slacks $corner $kind]} {
                error "no $kind slack for corner $corner"
            }
        }
    }
    return $slacks
}

# Worst slack of one kind over the corners, and the corner where it is
proc flow_reports::worst {slacks kind} {
    set worst {}
    dict for {corner values} $slacks {
        set value [dict get $values $kind]
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    if {$worst eq ""} {
        error "no $kind slack"
    }
    return $worst
}

# One number of an ORFS metrics file, "name": number
proc flow_reports::metric {text name} {
    set pattern "\"[string map {: \\:} $name]\"\\s*:\\s*(\[^,\}\\s\]+)"
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] != 2} {
        error "metric $name found [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "metric $name is '$value', not a number"
    }
    return $value
}

# Violations left by the detailed router
# The report lists each violation under a "violation type:" line, and is
# empty when there is none, so the router's log must confirm the count with
# its last "Number of violations" line.
proc flow_reports::violations {report log} {
    set listed [regexp -all -line {^\s*violation type:} $report]
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $log]
    if {$counts eq ""} {
        error "the router's log has no violation count"
    }
    set last [lindex $counts end]
    if {![string is digit -strict $last]} {
        error "the router's log gives '$last' violations"
    }
    if {$listed != $last} {
        error "the router's report lists $listed violations and its log counts $last"
    }
    return $listed
}
