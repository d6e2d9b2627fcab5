#!/usr/bin/env tclsh
# Spiral coil and strap sizing

# Sources:
#   "Criterion of design for small value integrated self-inductors"
#   (G. Petit, R. Kielbasa, V. Petit). Section 2 gives the modified Wheeler
#   expression and its square-shape coefficients (Table 1). Section 3 gives
#   the coplanar line impedance, Equations (3) to (8). Section 4 gives the
#   turn and path-length relations and the 200 pH strap of 256 um.
#   "Design and modeling of miniature on-chip spiral inductor for DC-DC
#   converter" (A. Namoune, R. Taleb, A. Belboula, F. Chabni). Section 2
#   gives the fill ratio, the pi model of Figure 2, the skin-effect series
#   resistance of Equations (3) and (4) and the substrate elements of
#   Equations (6) to (8).
#
# The inner diameter is d_out - 2 n w - 2 (n - 1) s. Equation (10) of the
# first paper counts the turn pitch only and gives a larger coil than the
# product coil's 14.8 nH.
#
# The series capacitance is taken from the overlap of the underpass with the
# turns (n crossings of w by w). Equation (5) of the second paper is not
# dimensionally consistent, so it is not used.

namespace eval spiral {
    variable pi 3.14159265358979
    variable mu0 [expr {4e-7 * 3.14159265358979}]
    variable eps0 8.8541878128e-12
    variable light 299792458.0

    # Copper, sigma = 5.8e7 S/m
    variable sigma 5.8e7

    # Defaults for the package build-up. The spiral sits tox above a silicon
    # die of thickness tsub and conductivity sigsub; the underpass runs tunder
    # below the turns in a dielectric of permittivity erunder.
    variable defaults {
        -tox 20 -erox 3.9
        -tsub 250 -sigsub 10 -ersub 11.7
        -tunder 20 -erunder 3.9
    }
}

# Stop with a message and a non-zero exit
proc spiral::fail {message} {
    puts stderr "spiral.tcl: $message"
    exit 2
}

# Parse -name value pairs against the allowed names
proc spiral::parse {arguments required optional} {
    if {[llength $arguments] % 2 != 0} {
        fail "options must come in -name value pairs"
    }
    set values $optional
    set seen {}
    foreach {name value} $arguments {
        if {$name ni $required && ![dict exists $optional $name]} {
            fail "unknown option $name"
        }
        if {$name in $seen} {
            fail "option $name given twice"
        }
        lappend seen $name
        if {![string is double -strict $value] || $value != $value
                || abs($value) > 1e30} {
            fail "option $name needs a number, got \"$value\""
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            fail "missing option $name"
        }
    }
    return $values
}

# Require a value above a bound
proc spiral::above {values name bound} {
    set value [dict get $values $name]
    if {$value <= $bound} {
        fail "option $name must be greater than $bound, got $value"
    }
    return $value
}

# Complete elliptic integral of the first kind by the AGM
proc spiral::ellipk {k} {
    variable pi
    set a 1.0
    set b [expr {sqrt(1.0 - $k * $k)}]
    for {set step 0} {$step < 40} {incr step} {
        if {abs($a - $b) < 1e-15 * $a} {
            break
        }
        lassign [list [expr {($a + $b) / 2.0}] [expr {sqrt($a * $b)}]] a b
    }
    return [expr {$pi / (2.0 * $a)}]
}

# Square spiral: geometry, inductance, loss and pi model
proc spiral::spiral {arguments} {
    variable pi
    variable mu0
    variable eps0
    variable sigma
    variable defaults

    set values [parse $arguments {-turns -outer -width -space -thick -freq} $defaults]

    # Check the values
    set turns [above $values -turns 0]
    if {$turns < 1} {
        fail "option -turns must be at least 1, got $turns"
    }
    set outer [expr {[above $values -outer 0] * 1e-6}]
    set width [expr {[above $values -width 0] * 1e-6}]
    set space [expr {[above $values -space 0] * 1e-6}]
    set thick [expr {[above $values -thick 0] * 1e-6}]
    set freq [above $values -freq 0]
    set tox [expr {[above $values -tox 0] * 1e-6}]
    set erox [above $values -erox 0]
    set tsub [expr {[above $values -tsub 0] * 1e-6}]
    set sigsub [above $values -sigsub 0]
    set ersub [above $values -ersub 0]
    set tunder [expr {[above $values -tunder 0] * 1e-6}]
    set erunder [above $values -erunder 0]

    # Derive inner diameter and path length
    set inner [expr {$outer - 2.0 * $turns * $width - 2.0 * ($turns - 1) * $space}]
    if {$inner <= 0} {
        fail [format "inner diameter is %.1f um, the turns do not fit" [expr {$inner * 1e6}]]
    }
    set length [expr {4.0 * $turns * ($outer - $width)
                      - 4.0 * $turns * ($turns - 1) * ($width + $space)}]

    # Apply the modified Wheeler expression (square, K1 2.34, K2 2.75)
    set average [expr {($outer + $inner) / 2.0}]
    set fill [expr {($outer - $inner) / ($outer + $inner)}]
    set inductance [expr {2.34 * $mu0 * $turns * $turns * $average / (1.0 + 2.75 * $fill)}]

    # Compute the skin-effect series resistance and Q
    set rho [expr {1.0 / $sigma}]
    set delta [expr {sqrt($rho / ($pi * $freq * $mu0))}]
    set teff [expr {$delta * (1.0 - exp(-$thick / $delta))}]
    set rseries [expr {$length / ($sigma * $width * $teff)}]
    set rdc [expr {$length / ($sigma * $width * $thick)}]
    set quality [expr {2.0 * $pi * $freq * $inductance / $rseries}]

    # Compute the shunt and substrate elements, half at each end
    set cseries [expr {$turns * $width * $width * $erunder * $eps0 / $tunder}]
    set area [expr {$length * $width}]
    set cox [expr {0.5 * $area * $erox * $eps0 / $tox}]
    set rsi [expr {2.0 / ($area * $sigsub / $tsub)}]
    set csi [expr {0.5 * $area * $ersub * $eps0 / $tsub}]

    # Write the subcircuit
    puts [format "* L = %.2f nH, Rs = %.3f ohm, Q = %.1f at %g MHz" \
              [expr {$inductance * 1e9}] $rseries $quality [expr {$freq / 1e6}]]
    puts [format "* R_dc = %.3f ohm, d_in = %.1f um, path length = %.1f um, skin depth = %.2f um" \
              $rdc [expr {$inner * 1e6}] [expr {$length * 1e6}] [expr {$delta * 1e6}]]
    puts [format "* Cs = %.4g fF from the underpass, Cox = %.4g pF and Rsi = %.4g ohm at each end" \
              [expr {$cseries * 1e15}] [expr {$cox * 1e12}] $rsi]
    puts [format "* tox %g um, erox %g, tsub %g um, sigsub %g S/m, ersub %g, tunder %g um, erunder %g" \
              [expr {$tox * 1e6}] $erox [expr {$tsub * 1e6}] $sigsub $ersub \
              [expr {$tunder * 1e6}] $erunder]
    puts ".subckt coil a b gnd"
    puts [format "Lseries a middle %.6g" $inductance]
    puts [format "Rseries middle b %.6g" $rseries]
    puts [format "Cseries a b %.6g" $cseries]
    puts [format "Coxa a substrate_a %.6g" $cox]
    puts [format "Rsia substrate_a gnd %.6g" $rsi]
    puts [format "Csia substrate_a gnd %.6g" $csi]
    puts [format "Coxb b substrate_b %.6g" $cox]
    puts [format "Rsib substrate_b gnd %.6g" $rsi]
    puts [format "Csib substrate_b gnd %.6g" $csi]
    puts ".ends coil"
}

# Coplanar strap length for a given inductance
proc spiral::strap {arguments} {
    variable pi
    variable light

    set values [parse $arguments {-inductance -width -space -er} {}]
    set inductance [above $values -inductance 0]
    set width [above $values -width 0]
    set space [above $values -space 0]
    set er [above $values -er 0]
    if {$er < 1} {
        fail "option -er must be at least 1, got $er"
    }

    # Take the impedance from the conformal mapping with exact K
    set k [expr {$width / ($width + 2.0 * $space)}]
    set kprime [expr {sqrt(1.0 - $k * $k)}]
    set ereff [expr {($er + 1.0) / 2.0}]
    set impedance [expr {30.0 * $pi / sqrt($ereff) * [ellipk $kprime] / [ellipk $k]}]

    # Use the short-line limit, Z = Zc beta l
    set length [expr {$light * $inductance / ($impedance * sqrt($ereff))}]
    puts [format "length = %.0f um" [expr {$length * 1e6}]]
}

# Dispatch on the mode
proc spiral::main {argv} {
    if {[llength $argv] < 1} {
        fail "usage: spiral.tcl spiral|strap -name value ..."
    }
    set arguments [lrange $argv 1 end]
    switch -- [lindex $argv 0] {
        spiral { spiral $arguments }
        strap { strap $arguments }
        default { fail "unknown mode \"[lindex $argv 0]\", use spiral or strap" }
    }
}

spiral::main $argv
