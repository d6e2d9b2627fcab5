# Drawn core layout

set folder [lindex $argv end]
if {[string match *.gds $folder]} {set folder [file dirname $folder]}
if {$folder eq "" || [string match *.tcl $folder]} {set folder build/layout}
set root [pwd]
set netlist [file join $root build/xschem/dead_time.spice]
set work [file join $root $folder mag]
file delete -force $work
file mkdir $work
cd $work
snap internal
tech unlock *

# Drawing helpers, coordinates in um
proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Read back a drawn cell: contact columns, gate contacts and extent
proc shape {cell} {
    set columns {}
    set gates {}
    set heads {}
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    set layer ""
    set resistor 0
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        if {$layer eq "checkpaint"} continue
        set a [expr {$a * 0.005}]; set b [expr {$b * 0.005}]
        set c [expr {$c * 0.005}]; set d [expr {$d * 0.005}]
        if {$a < $x0} {set x0 $a}
        if {$b < $y0} {set y0 $b}
        if {$c > $x1} {set x1 $c}
        if {$d > $y1} {set y1 $d}
        if {$layer eq "viali" && $d - $b > 0.25} {
            lappend columns [list [expr {($a + $c) / 2.0}] $b $d]
            lappend heads [list [expr {($a + $c) / 2.0}] $b $d]
        }
        if {$layer eq "xpolycontact"} {set resistor 1}
        if {$layer eq "polycont"} {
            lappend gates [list $a $b $c $d]
        }
    }
    close $file
    set merged {}
    foreach column [lsort -real -index 0 $columns] {
        lassign $column x b d
        if {[llength $merged] && abs([lindex $merged end 0] - $x) < 0.01} {
            lassign [lindex $merged end] mx mb md
            lset merged end [list $mx [expr {min($mb, $b)}] [expr {max($md, $d)}]]
        } else {
            lappend merged $column
        }
    }
    # Resistor heads are terminals of their own, top first
    if {$resistor} {
        set merged {}
        set heads [lsort -real -decreasing -index 2 $heads]
    } else {
        set heads {}
    }
    return [dict create columns $merged gates $gates heads $heads box [list $x0 $y0 $x1 $y1]]
}

# Draw one device into a cell of its own
set shapes [dict create]
proc device {cell generator params} {
    global shapes
    if {[dict exists $shapes $cell]} return
    load $cell -force
    edit
    box 0 0 0 0
    set all [dict merge [sky130::${generator}_defaults] {guard 0 topc 1 botc 0} $params]
    sky130::${generator}_draw $all
    save $cell
    dict set shapes $cell [shape $cell]
}

proc nfet_hv {w l nf} {set cell nhv_[string map {. p} ${w}_${l}_$nf]; device $cell sky130_fd_pr__nfet_g5v0d10v5 [list w $w l $l nf $nf]; return $cell}
proc pfet_hv {w l nf} {set cell phv_[string map {. p} ${w}_${l}_$nf]; device $cell sky130_fd_pr__pfet_g5v0d10v5 [list w $w l $l nf $nf]; return $cell}
proc nfet_lv {w l nf} {set cell nlv_[string map {. p} ${w}_${l}_$nf]; device $cell sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf]; return $cell}
proc pfet_lv {w l nf} {set cell plv_[string map {. p} ${w}_${l}_$nf]; device $cell sky130_fd_pr__pfet_01v8 [list w $w l $l nf $nf]; return $cell}

# Terminal lists, gates go up, sources and drains down
set terminals {}
proc terminal {net x y direction} {
    global terminals
    lappend terminals [list $net $x $y $direction]
}

# Guard ring around a row
proc ring {kind x0 y0 x1 y1} {
    set params $sky130::ruleset
    switch $kind {
        mvp {dict set params plus_diff_type mvpsd; dict set params plus_contact_type mvpsc; dict set params sub_type psub}
        p {dict set params plus_diff_type psd; dict set params plus_contact_type psc; dict set params sub_type psub}
        mvn {dict set params plus_diff_type mvnsd; dict set params plus_contact_type mvnsc; dict set params sub_type nwell
             dict set params guard_sub_surround 0.33; dict set params diff_surround 0.06}
        n {dict set params plus_diff_type nsd; dict set params plus_contact_type nsc; dict set params sub_type nwell
           dict set params guard_sub_surround 0.18}
    }
    if {$kind in {mvn n}} {
        set grow [expr {$kind eq "mvn" ? 0.33 : 0.18}]
        rect nwell [expr {$x0 - 0.2 - $grow}] [expr {$y0 - 0.2 - $grow}] [expr {$x1 + 0.2 + $grow}] [expr {$y1 + 0.2 + $grow}]
    }
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    box [format %.3fum $xc] [format %.3fum $yc] [format %.3fum $xc] [format %.3fum $yc]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $params
}

# Ring tap onto metal1 at the left and right sides, led down to the row's tracks
proc ring_tap {net x y0 y1 bottom} {
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect metal1 [expr {$x - 0.115}] [expr {$y0 + 0.24}] [expr {$x + 0.115}] [expr {$y1 - 0.24}]
    rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$y0 + 0.3}]
    terminal $net $x $bottom down
}

# Place a row of devices, units {cell nets gate} with one net per contact
# column, from xedge outwards (leftwards, or rightwards when mirrored)
proc row {ytop units gap kind well mirror xedge} {
    global shapes
    set top 0; set bottom 0
    foreach unit $units {
        lassign [dict get $shapes [lindex $unit 0] box] bx0 by0 bx1 by1
        if {$by1 > $top} {set top $by1}
        if {$by0 < $bottom} {set bottom $by0}
    }
    set yc [expr {$ytop - 1.3 - $top}]
    set x $xedge
    set xmin 1e9; set xmax -1e9
    foreach unit $units {
        lassign $unit cell nets gate
        lassign [dict get $shapes $cell box] bx0 by0 bx1 by1
        if {$mirror} {
            set xc [expr {$x + $gap / 2.0 - $bx0}]
            set x [expr {$x + $bx1 - $bx0 + $gap}]
        } else {
            set xc [expr {$x - $gap / 2.0 - $bx1}]
            set x [expr {$x - $bx1 + $bx0 - $gap}]
        }
        set xmin [expr {min($xmin, $xc + $bx0)}]
        set xmax [expr {max($xmax, $xc + $bx1)}]
        box [format %.3fum $xc] [format %.3fum $yc] [format %.3fum $xc] [format %.3fum $yc]
        getcell $cell child 0 0

        # Resistor heads, the first net up and the second down
        if {[llength [dict get $shapes $cell heads]]} {
            foreach head [dict get $shapes $cell heads] net $nets direction {up down} {
                lassign $head hx hb hd
                terminal $net [expr {$xc + $hx}] [expr {$yc + ($direction eq "up" ? $hd : $hb)}] $direction
            }
            continue
        }

        # Contact columns down, gate contacts joined by a bar and led up
        foreach column [dict get $shapes $cell columns] net $nets {
            if {$column eq ""} {error "$cell has fewer contact columns than nets"}
            lassign $column cx cb cd
            terminal $net [expr {$xc + $cx}] [expr {$yc + $cb}] down
        }
        set gx0 1e9; set gx1 -1e9
        foreach g [dict get $shapes $cell gates] {
            lassign $g a b c d
            if {$b < 0} continue
            set gx0 [expr {min($gx0, $a)}]
            set gx1 [expr {max($gx1, $c)}]
            set gy0 $b; set gy1 $d
        }
        rect metal1 [expr {$xc + $gx0 - 0.03}] [expr {$yc + $gy0 - 0.03}] [expr {$xc + $gx1 + 0.03}] [expr {$yc + $gy1 + 0.03}]
        terminal $gate [expr {$xc + ($gx0 + $gx1) / 2.0}] [expr {$yc + $gy1}] up
    }

    # Guard ring clear of the devices, tapped at both sides
    set margin 0.9
    set rx0 [expr {$xmin - $margin}]; set rx1 [expr {$xmax + $margin}]
    set ry0 [expr {$yc + $bottom - $margin}]; set ry1 [expr {$yc + $top + $margin}]
    ring $kind $rx0 $ry0 $rx1 $ry1
    ring_tap $well $rx0 $ry0 $ry1 [expr {$ry0 - 0.6}]
    ring_tap $well $rx1 $ry0 $ry1 [expr {$ry0 - 0.6}]
    return [list $rx0 [expr {$ry0 - 0.6}] $rx1 [expr {$ry1 + 0.6}]]
}

# Width of a row, for centring
proc row_width {units gap} {
    global shapes
    set width 0
    foreach unit $units {
        lassign [dict get $shapes [lindex $unit 0] box] bx0 by0 bx1 by1
        set width [expr {$width + $bx1 - $bx0 + $gap}]
    }
    return $width
}

# Spines on metal3, one per net and side of the axis, in slots from the
# axis outwards; nets that share a slot never share a height
proc spine_x {net side} {
    global spine_left spine_right
    set slots [expr {$side eq "left" ? $spine_left : $spine_right}]
    set k 0
    while {$k < [llength $slots] && $net ni [lindex $slots $k]} {incr k}
    if {$k == [llength $slots]} {return ""}
    set x [expr {1.0 + $::spine_pitch * $k}]
    return [expr {$side eq "left" ? -$x : $x}]
}

# Spines that a row's track joins. With one_side set, a centre row joins
# only one spine of a net that has two, so that the other stays short.
proc sides {net side} {
    global one_side
    if {$side ne "centre"} {return [list $side]}
    if {$one_side && [spine_x $net left] ne ""} {return left}
    return {left right}
}

# Tracks on metal2 above and below a row, with stubs and vias to its terminals
proc field {nets direction} {
    return [expr {[llength $nets] * $::track_pitch + 0.5}]
}
proc route {first side box} {
    global terminals crossings
    lassign $box rx0 ry0 rx1 ry1
    set own [lrange $terminals $first end]
    foreach direction {up down} {
        set nets {}
        foreach t $own {
            if {[lindex $t 3] eq $direction} {lappend nets [lindex $t 0]}
        }
        set k 0
        foreach net [lsort -unique $nets] {
            if {$direction eq "up"} {
                set y [expr {$ry1 + 0.5 + $::track_pitch * $k}]
            } else {
                set y [expr {$ry0 - 0.5 - $::track_pitch * $k}]
            }
            set xs {}
            foreach t $own {
                lassign $t n x ty d
                if {$n ne $net || $d ne $direction} continue
                rect metal1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
                via1 $x $y
                lappend xs $x
            }
            foreach s [sides $net $side] {
                set sx [spine_x $net $s]
                if {$sx ne ""} {
                    lappend xs $sx
                    lappend crossings [list $net $s $sx $y]
                }
            }
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
            incr k
        }
    }
}

proc nets_of {units direction} {
    global shapes
    set nets {}
    foreach unit $units {
        lassign $unit cell columns gate
        if {[llength [dict get $shapes $cell heads]]} {
            lappend nets [lindex $columns [expr {$direction eq "up" ? 0 : 1}]]
        } elseif {$direction eq "up"} {
            lappend nets $gate
        } else {
            lappend nets {*}$columns
        }
    }
    return [lsort -unique $nets]
}


# Start a top cell with empty terminal and crossing lists
proc begin {cell left right {single 0}} {
    global terminals crossings spine_left spine_right cursor one_side
    set one_side $single
    set terminals {}
    set crossings {}
    set spine_left $left
    set spine_right $right
    set cursor 0
    load $cell -force
    edit
}

# Two rows mirrored about the axis, side by side
proc row_pair {kind well left right gap xaxis {shift {0 0}}} {
    global terminals cursor
    set up [expr {max([field [nets_of $left up] up], [field [nets_of $right up] up])}]
    set first [llength $terminals]
    set box [row [expr {$cursor - $up}] $left $gap $kind $well 0 [expr {-$xaxis - [lindex $shift 0]}]]
    route $first left $box
    set first [llength $terminals]
    set box [row [expr {$cursor - $up}] $right $gap $kind $well 1 [expr {$xaxis + [lindex $shift 1]}]]
    route $first right $box
    set down [expr {max([field [concat [nets_of $left down] $well] down], [field [concat [nets_of $right down] $well] down])}]
    set cursor [expr {[lindex $box 1] - $down - 1.0}]
}

# One row centred on the axis
proc row_centre {kind well units gap} {
    global terminals cursor
    set up [field [nets_of $units up] up]
    set first [llength $terminals]
    set box [row [expr {$cursor - $up}] $units $gap $kind $well 0 [expr {[row_width $units $gap] / 2.0}]]
    route $first centre $box
    set down [field [concat [nets_of $units down] $well] down]
    set cursor [expr {[lindex $box 1] - $down - 1.0}]
}

# MIM row under the device rows, caps {x top bottom size} with their tops
# aligned, and a metal2 track per net joined to the spines
proc mim_row {caps extra} {
    global terminals crossings cursor
    set nets [lsort -unique [concat [lmap cap $caps {lindex $cap 1}] [lmap cap $caps {lindex $cap 2}] $extra]]
    set ylow [expr {$cursor - 0.5 - $::track_pitch * ([llength $nets] - 1)}]
    set first [llength $terminals]
    set lowest $ylow
    foreach cap $caps {
        lassign $cap xc top bottom size
        set half [expr {$size / 2.0}]
        set yc [expr {$ylow - 3.0 - $half}]
        set lowest [expr {min($lowest, $yc - $half)}]
        box [format %.3fum $xc] [format %.3fum $yc] [format %.3fum $xc] [format %.3fum $yc]
        getcell [mim $size] child 0 0

        # Top plate up on metal4, clear of the plate before it drops to metal3
        rect metal4 [expr {$xc - 1.0}] [expr {$yc + $half - 0.5}] [expr {$xc - 0.4}] [expr {$yc + $half + 2.1}]
        via3 [expr {$xc - 0.7}] [expr {$yc + $half + 1.8}]
        lappend terminals [list $top [expr {$xc - 0.7}] [expr {$yc + $half + 1.8}] capital]

        # Bottom plate out of its right side, then up on metal3
        rect metal3 [expr {$xc + $half + 0.9}] [expr {$yc - 0.5}] [expr {$xc + $half + 1.85}] [expr {$yc + 0.5}]
        lappend terminals [list $bottom [expr {$xc + $half + 1.6}] $yc capital]
    }
    set k 0
    set own [lrange $terminals $first end]
    foreach net $nets {
        set y [expr {$cursor - 0.5 - $::track_pitch * $k}]
        set xs {}
        foreach t $own {
            lassign $t n x ty
            if {$n ne $net} continue
            rect metal3 [expr {$x - 0.25}] $ty [expr {$x + 0.25}] $y
            via2 $x $y
            lappend xs $x
        }
        foreach s {left right} {
            set sx [spine_x $net $s]
            if {$sx ne ""} {lappend xs $sx; lappend crossings [list $net $s $sx $y]}
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
        incr k
    }
    set cursor [expr {$lowest - 2.0}]
}

# Square MIM of a given side
proc mim {size} {
    global shapes
    set cell cap_[string map {. p} ${size}x$size]
    if {[dict exists $shapes $cell]} {return $cell}
    load $cell -force
    edit
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    save $cell
    dict set shapes $cell {}
    return $cell
}

# Spines with a via at every track they serve, ports labelled on their
# spines, and the cell written out
proc finish {cell ports} {
    global crossings root folder
    set ends [dict create]
    foreach crossing $crossings {
        lassign $crossing net side x y
        via2 $x $y
        set key [list $net $side $x]
        if {[dict exists $ends $key]} {
            lassign [dict get $ends $key] y0 y1
            dict set ends $key [list [expr {min($y0, $y)}] [expr {max($y1, $y)}]]
        } else {
            dict set ends $key [list $y $y]
        }
    }
    dict for {key span} $ends {
        lassign $key net side x
        lassign $span y0 y1
        rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.25}] [expr {$x + 0.2}] [expr {$y1 + 0.25}]
    }
    foreach {net side} $ports {
        set x [spine_x $net $side]
        if {$x eq ""} {error "port $net has no spine on the $side"}
        lassign [dict get $ends [list $net $side $x]] y0 y1
        box [format %.3fum [expr {$x - 0.2}]] [format %.3fum $y1] [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y1 + 0.25}]]
        label $net c metal3
    }
    select top cell
    save $cell
    set out [file join $root $folder $cell.gds]
    gds write $out
    select clear
    puts "wrote $out"
}
# Devices
set cascode [nfet_hv 5 0.5 2]
set input [nfet_lv 5 0.5 2]
set latch [pfet_hv 4 0.7 2]
set hold [nfet_hv 2 0.5 2]
set sense [nfet_hv 1 1 2]
set pull [pfet_hv 0.42 20 1]
set pull_end [pfet_hv 0.42 2 1]
foreach w {8 1 16 7 14} {set thin_p($w) [pfet_lv $w 0.15 1]}
foreach w {8 1 5 6} {set thin_n($w) [nfet_lv $w 0.15 1]}
mim 6
mim 8

# Rows of one channel, listed from the axis outwards
proc channel {c} {
    global cascode input latch hold
    set p ${c}s_p; set n ${c}s_n; set xp x${c}p; set xn x${c}n
    set a [list $cascode [list $xp $p $xp] vdd]
    set b [list $cascode [list $xn $n $xn] vdd]
    set ia [list $input [list vss $xp vss] ${c}s_rqb]
    set ib [list $input [list vss $xn vss] ${c}s_rq]
    return [list \
        [list mvn vdrv [list [list $latch {vdrv vdrv vdrv} vdrv] [list $latch [list vdrv $p vdrv] $n] \
             [list $latch [list vdrv $n vdrv] $p] [list $latch {vdrv vdrv vdrv} vdrv]]] \
        [list mvp vss [list [list $cascode {vss vss vss} vss] [list $hold [list vss $p vss] hold] \
             $a $b $b $a $a $b $b $a [list $hold [list vss $n vss] vss] [list $cascode {vss vss vss} vss]]] \
        [list p vss [list [list $input {vss vss vss} vss] $ia $ib $ib $ia $ia $ib $ib $ia [list $input {vss vss vss} vss]]]]
}

set detector_p [list mvn vdrv [list [list $pull_end {vdrv vdrv} vdrv] [list $pull {vdrv hold} vdd] [list $pull_end {vdrv vdrv} vdrv]]]
set detector_n [list mvp vss [list [list $sense {vss vss vss} vss] [list $sense {vss hold vss} vdd] [list $sense {vss vss vss} vss]]]
set logic_p [list n vdd [list \
    [list $thin_p(1) {vdd vdd} vdd] [list $thin_p(14) {vdd n3c} run_b] [list $thin_p(14) {n3c ls_rq} pwm] \
    [list $thin_p(8) {vdd ls_rqb} pwm_b] [list $thin_p(8) {vdd ls_rqb} run] [list $thin_p(8) {vdd pwm_b} pwm] \
    [list $thin_p(1) {vdd run_b} run] [list $thin_p(16) {vdd n2a} run_b] [list $thin_p(16) {n2a hs_rq} pwm_b] \
    [list $thin_p(7) {vdd hs_rqb} pwm] [list $thin_p(7) {vdd hs_rqb} run] [list $thin_p(1) {vdd vdd} vdd]]]
set logic_n [list p vss [list \
    [list $thin_n(1) {vss vss} vss] [list $thin_n(5) {vss ls_rq} pwm] [list $thin_n(5) {vss ls_rq} run_b] \
    [list $thin_n(6) {n2c ls_rqb} pwm_b] [list $thin_n(6) {vss n2c} run] [list $thin_n(8) {vss pwm_b} pwm] \
    [list $thin_n(1) {vss run_b} run] [list $thin_n(5) {vss hs_rq} pwm_b] [list $thin_n(5) {vss hs_rq} run_b] \
    [list $thin_n(6) {n3a hs_rqb} pwm] [list $thin_n(6) {vss n3a} run] [list $thin_n(1) {vss vss} vss]]]

# Top cell, on the first pitches of metal2 tracks and metal3 spines
set track_pitch 0.8
set spine_pitch 1.2
begin level_shifter {hs_p hs_n xhp xhn hs_rq hs_rqb vss vdd vdrv hold pwm run pwm_b run_b n2a n2c n3a n3c} \
    {ls_p ls_n xlp xln ls_rq ls_rqb vss vdd vdrv hold}
set xaxis [expr {[llength $spine_right] * $spine_pitch + 1.5}]
set gap 0.6

# Channels, mirrored about the axis
foreach left [channel h] right [channel l] {
    lassign $left kind well units_left
    lassign $right kind well units_right
    row_pair $kind $well $units_left $units_right $gap $xaxis
}

# Input logic and detector, centred on the axis
foreach group [list $logic_p $logic_n $detector_p $detector_n] {
    lassign $group kind well units
    row_centre $kind $well $units $gap
}

# Capacitors on the thin drains, and a hold capacitor at each end
# The hold MIMs are larger and sit 1 um further out to keep the row's spacing.
set caps {}
set pitch 11.0
foreach side {-1 1} drains {{xhp xhn} {xlp xln}} {
    set x [expr {$side * ($xaxis + 2.0 + $pitch / 2.0)}]
    foreach net $drains {
        lappend caps [list $x $net vss 6]
        set x [expr {$x + $side * $pitch}]
    }
    lappend caps [list [expr {$x + $side * 1.0}] hold vdrv 8]
}
mim_row $caps {}
finish level_shifter {pwm left run left hs_p left hs_n left ls_p right ls_n right vdd left vdrv left vss left}

# Dead-time generator

# Read the schematic's devices: model, nets, W and L
proc read_netlist {path cell} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $cell " $line]} {set inside 1; continue}
        if {[string match .ends* $line]} {set inside 0}
        if {!$inside || ![string match X* $line]} continue
        set nets {}
        set params [dict create w 0 l 0 m 1 mult 1 nf 1 mf 1]
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[string match sky130_* $word]} {
                set model $word
            } else {
                lappend nets $word
            }
        }
        foreach key {m mult nf mf} {
            if {[dict get $params $key] != 1} {error "[lindex $line 0]: $key is not 1"}
        }
        dict set devices [string range [lindex $line 0] 1 end] \
            [dict create model $model nets $nets w [dict get $params w] l [dict get $params l]]
    }
    return $devices
}

# Row unit of one device, split into fingers of at most 6 um on a 10 nm grid
proc unit {name} {
    global devices placed
    if {![dict exists $devices $name]} {error "no device $name in the schematic"}
    if {[dict exists $placed $name]} {error "$name is placed twice"}
    dict set placed $name 1
    set device [dict get $devices $name]
    set w [dict get $device w]
    set l [dict get $device l]
    switch -glob [dict get $device model] {
        *res_high_po* {
            lassign [dict get $device nets] a b
            return [list [resistor $w $l] [list $a $b] {}]
        }
        *nfet_g5v0d10v5 {set draw nfet_hv}
        *pfet_g5v0d10v5 {set draw pfet_hv}
        default {error "$name: no drawing for [dict get $device model]"}
    }
    lassign [dict get $device nets] d g s
    set nf [expr {int(ceil($w / 6.0 - 1e-9))}]
    while {abs($w * 100.0 / $nf - round($w * 100.0 / $nf)) > 1e-6} {incr nf}
    set cell [$draw [format %g [expr {$w / double($nf)}]] $l $nf]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {lappend columns [expr {$k % 2 ? $d : $s}]}
    return [list $cell $columns $g]
}

# Resistor cell, 0.35 um wide only
proc resistor {w l} {
    if {$w != 0.35} {error "only 0.35 um res_high_po is drawn"}
    set cell rhp_[string map {. p} ${w}_$l]
    device $cell sky130_fd_pr__res_high_po_0p35 [list l $l guard 0]
    return $cell
}

# Units of a row plan, with a dummy of the row's own kind at each end
proc units {plan dummy} {
    set units [list $dummy]
    foreach name $plan {lappend units [unit $name]}
    lappend units $dummy
    return $units
}

# Devices of a kind that no plan has placed, in schematic order, cut into
# rows of about equal width
proc leftover {pattern dummy gap limit} {
    global devices placed
    set names {}
    dict for {name device} $devices {
        if {![dict exists $placed $name] && [string match $pattern [dict get $device model]]} {lappend names $name}
    }
    set units [lmap name $names {unit $name}]
    set count [expr {int(ceil([row_width $units $gap] / $limit))}]
    set share [expr {[row_width $units $gap] / max($count, 1)}]
    set rows {}
    set current {}
    foreach unit $units {
        if {[llength $current] && [row_width [concat $current [list $unit]] $gap] > $share + 2.0} {
            lappend rows [concat [list $dummy] $current [list $dummy]]
            set current {}
        }
        lappend current $unit
    }
    if {[llength $current]} {lappend rows [concat [list $dummy] $current [list $dummy]]}
    return $rows
}

# Tighter tracks and spines than the level shifter's, because the timer's
# weak nodes (t_clearb, l_rq1) lose their timing to wiring
set track_pitch 0.6
set spine_pitch 0.9
set devices [read_netlist $netlist dead_time]
set placed [dict create]

# Side rows from the axis outwards, @ standing for the side (h or l). The
# two sides are mirror images. What only one side has sits next to the
# axis, to keep the weak lag inverters' nets short, and the side with the
# narrower group moves out so that the shared devices still mirror.
set side_plan {
    {mvn vdrv {MO2@ MO1@ MO5@ MST@ MPen@ MPoe@}}
    {mvn vdrv {MP@dn MD@ ME@ MF@ MP@nb MP@pb MP@lsa MP@lsb MP@lra MP@lrb}}
    {mvp vss {MO3@ MO4@ MO7@ MO6@ MN@dn MNen@ MA@ MB@ MC@ MN@nb MN@pb MN@lsa MN@lsb MN@lra MN@lrb}}
    {p vss {R@}}
}
set side_only {
    h {{MK1h MK2h MPhon} {} {MO9h MK3h MNhon} {}}
    l {{MPlx1 MPlx2} {} {MNlx1 MNlx2} {}}
}

# Matched mirrors of the correction timer, one row each, units around
# their diode
set mirror_plan {
    {mvn vdrv {MCU0 MPD MCU1 MBP MCU2} {4 2}}
    {mvp vss {MDU0 MDU1 MDU2 MDU3 MND MBN MDU4 MDU5 MDU6} {2 2}}
}

# Devices on the timer capacitor and the sw divider, in the last rows
# right above their MIMs, so that both nodes stay short
set sense_plan {
    {mvn vdrv {MPclra MPclrb MPclr MPzra MPzrb MPswb MPct MCS MPcmp MPovb MPswp MPswg}}
    {mvp vss {MNclra MNclrb MNclr MNzra MNzrb MNswb MNswr MDS MNcmp MNovb}}
}

# MIMs from the axis outwards: the delay capacitors under the sides, the
# timer's under the last rows. CBP sits beside Ch, next to the MST devices,
# so that vbp has no spine down to the timer rows, where it ran beside
# t_holdb and ls_on.
set mim_sides {{Ch CBP} {Cl}}
set mim_timer {{CSG CSW} {CT}}

# Device cells, all drawn before the top cell
set dummy_p [list [pfet_hv 2 0.5 1] {vdrv vdrv} vdrv]
set dummy_n [list [nfet_hv 2 0.5 1] {vss vss} vss]
set dummy_r [list [resistor 0.35 1] {vss vss} {}]
set dummies [dict create mvn $dummy_p mvp $dummy_n p $dummy_r]
set gap 0.6
set pairs {}
foreach plan $side_plan k {0 1 2 3} {
    lassign $plan kind well names
    set both {}
    set widths {}
    foreach side {h l} {
        set own [lmap name [lindex [dict get $side_only $side] $k] {unit $name}]
        lappend widths [row_width $own $gap]
        set shared [lmap name [string map [list @ $side] $names] {unit $name}]
        lappend both [concat [list [dict get $dummies $kind]] $own $shared [list [dict get $dummies $kind]]]
    }
    set widest [tcl::mathfunc::max {*}$widths]
    lappend pairs [list $kind $well {*}$both [lmap width $widths {expr {$widest - $width}}]]
}
set centre {}
foreach plan $mirror_plan {
    lassign $plan kind well names size
    set model [expr {$kind eq "mvn" ? [pfet_hv {*}$size 1] : [nfet_hv {*}$size 1]}]
    lappend centre [list $kind $well [units $names [list $model [list $well $well] $well]]]
}
set sense {}
foreach plan $sense_plan {
    lassign $plan kind well names
    lappend sense [list $kind $well [units $names [dict get $dummies $kind]]]
}
foreach row [leftover *pfet* $dummy_p $gap 50.0] {lappend centre [list mvn vdrv $row]}
foreach row [leftover *nfet* $dummy_n $gap 50.0] {lappend centre [list mvp vss $row]}
lappend centre {*}$sense
dict for {name device} $devices {
    if {[string match *cap_mim* [dict get $device model]]} {
        if {[dict get $device w] != [dict get $device l]} {error "$name is not square"}
        if {$name ni [concat {*}$mim_sides {*}$mim_timer]} {error "$name has no place in the MIM rows"}
        mim [dict get $device w]
    }
}
dict for {name device} $devices {
    if {![dict exists $placed $name] && ![string match *cap_mim* [dict get $device model]]} {error "$name is not placed"}
}

# Tracks each net takes: (row, direction) pairs, and the sides it reaches
set ports {hs_p hs_n ls_p ls_n vbp vbn hs_on ls_on sw gl gh vdrv vss}
set tracks [dict create]
set reach [dict create]
proc uses {row side units well} {
    global tracks reach
    foreach direction {up down} {
        set nets [nets_of $units $direction]
        if {$direction eq "down"} {lappend nets $well}
        foreach net $nets {
            dict lappend tracks $net $row.$direction
            dict lappend reach $net $side
        }
    }
}
set k 0
foreach pair $pairs {
    lassign $pair kind well left right shift
    uses [incr k] left $left $well
    uses [incr k] right $right $well
}
foreach row $centre {
    lassign $row kind well units
    uses [incr k] centre $units $well
}
foreach plan [list $mim_sides $mim_timer] reaches {{left right} {centre centre}} {
    incr k
    foreach list $plan side $reaches {
        foreach name $list {
            foreach net [dict get $devices $name nets] {
                dict lappend tracks $net $k.mim
                dict lappend reach $net $side
            }
        }
    }
}
dict lappend reach vss left right

# Spines for nets with more than one track and for ports. Spines of the
# centre rows alone reuse the slots of spines that end above those rows,
# alternating between the sides.
set left {}
set right {}
set bridges {}
set middle {}
dict for {net list} $tracks {
    if {[llength [lsort -unique $list]] < 2 && $net ni $ports} continue
    set sides [lsort -unique [dict get $reach $net]]
    if {"left" in $sides} {lappend left [list $net]}
    if {"right" in $sides} {lappend right [list $net]}
    if {"left" in $sides && "right" in $sides} {lappend bridges $net}
    if {"left" ni $sides && "right" ni $sides} {lappend middle $net}
}
# Put vbp between the supplies, nearest the axis, so that no switching
# spine runs beside it. Its wiring otherwise picked up 20 fF from t_holdb
# and kicked the bias at every edge.
foreach side {left right} {
    set quiet {}
    foreach net {vdrv vbp vss} {
        set k [lsearch -exact [set $side] [list $net]]
        if {$k >= 0} {
            lappend quiet [list $net]
            set $side [lreplace [set $side] $k $k]
        }
    }
    set $side [concat $quiet [set $side]]
}
set xaxis [expr {max([llength $left], [llength $right]) * $spine_pitch + 1.5}]
set free [dict create left {} right {}]
foreach side {left right} {
    set k 0
    foreach slot [set $side] {
        if {"centre" ni [dict get $reach [lindex $slot 0]]} {dict lappend free $side $k}
        incr k
    }
}
# The timer capacitor's node takes vbp's slot below the side rows, between
# the supply spines, because the sw edge coupled into it lifted C_T by about
# 0.2 V and lengthened every hold.
foreach side {left right} {
    set k [lsearch -exact [set $side] [list vbp]]
    if {"t_ct" in $middle && $k >= 0 && $k in [dict get $free $side]} {
        lset $side $k [concat [lindex [set $side] $k] t_ct]
        dict set free $side [lsearch -all -inline -not -exact [dict get $free $side] $k]
        set middle [lsearch -all -inline -not -exact $middle t_ct]
    }
}
set side left
foreach net $middle {
    set slots [dict get $free $side]
    if {[llength $slots]} {
        set k [lindex $slots 0]
        dict set free $side [lrange $slots 1 end]
        lset $side $k [concat [lindex [set $side] $k] $net]
    } else {
        lappend $side [list $net]
    }
    set side [expr {$side eq "left" ? "right" : "left"}]
}
set xouter [expr {max([llength $left], [llength $right]) * $spine_pitch + 1.5}]

# MIM positions, packed outwards from xstart, a dummy at each end
proc places {plan xstart} {
    global devices
    set caps {}
    foreach names $plan direction {-1 1} {
        set x [expr {$direction * ($xstart + 2.0)}]
        foreach name [concat $names dummy] {
            if {$name eq "dummy"} {
                set size [dict get $devices [lindex $names end] w]
                set nets {vss vss}
            } else {
                set size [dict get $devices $name w]
                set nets [dict get $devices $name nets]
            }
            if {$direction < 0} {
                set xc [expr {$x - $size / 2.0 - 1.85}]
                set x [expr {$xc - $size / 2.0 - 0.93 - 1.5}]
            } else {
                set xc [expr {$x + $size / 2.0 + 0.93}]
                set x [expr {$xc + $size / 2.0 + 1.85 + 1.5}]
            }
            lappend caps [list $xc {*}$nets $size]
        }
    }
    return $caps
}

# Top cell
begin dead_time $left $right 1
foreach pair $pairs {
    lassign $pair kind well units_left units_right shift
    row_pair $kind $well $units_left $units_right $gap $xaxis $shift
}

# Delay MIMs, and the bridges between the two spines of a net
mim_row [places $mim_sides $xaxis] $bridges

# Correction timer centred on the axis
foreach row $centre {
    lassign $row kind well units
    row_centre $kind $well $units $gap
}
mim_row [places $mim_timer $xouter] {}

# Label the probed inner nets on a spine via each, so that the extracted
# netlist keeps the names that the edge bench reads even where LVS fails
foreach net {h_reqb t_holdb l_reqb l_reqbd t_swx t_done t_doneb t_rel t_relb t_ct} {
    set crossing [lsearch -inline -index 0 $crossings $net]
    if {$crossing eq ""} {error "probe $net has no spine"}
    lassign $crossing net side x y
    box [format %.3fum [expr {$x - 0.2}]] [format %.3fum [expr {$y - 0.15}]] [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.15}]]
    label $net c metal3
}
finish dead_time [concat {*}[lmap net $ports {list $net [expr {[spine_x $net left] ne "" ? "left" : "right"}]}]]

quit -noprompt
