# Level shifter core layout

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/level_shifter.gds}
set root [pwd]
set work [file join $root [file dirname $out] mag]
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
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    set layer ""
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
        if {$layer eq "viali" && $d - $b > 0.3} {
            lappend columns [list [expr {($a + $c) / 2.0}] $b $d]
        }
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
    return [dict create columns $merged gates $gates box [list $x0 $y0 $x1 $y1]]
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

        # Contact columns down, gate contacts joined by a bar and led up
        foreach column [dict get $shapes $cell columns] net $nets {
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

# Spines on metal3, one per net and side of the axis
set spine_left {hs_p hs_n xhp xhn hs_rq hs_rqb vss vdd vdrv hold pwm run pwm_b run_b n2a n2c n3a n3c}
set spine_right {ls_p ls_n xlp xln ls_rq ls_rqb vss vdd vdrv hold}
set crossings {}
proc spine_x {net side} {
    global spine_left spine_right
    set list [expr {$side eq "left" ? $spine_left : $spine_right}]
    set k [lsearch -exact $list $net]
    if {$k < 0} {return ""}
    set x [expr {1.0 + 1.2 * $k}]
    return [expr {$side eq "left" ? -$x : $x}]
}

# Tracks on metal2 above and below a row, with stubs and vias to its terminals
proc field {nets direction} {
    return [expr {[llength $nets] * 0.8 + 0.5}]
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
                set y [expr {$ry1 + 0.5 + 0.8 * $k}]
            } else {
                set y [expr {$ry0 - 0.5 - 0.8 * $k}]
            }
            set xs {}
            foreach t $own {
                lassign $t n x ty d
                if {$n ne $net || $d ne $direction} continue
                rect metal1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
                via1 $x $y
                lappend xs $x
            }
            foreach s [expr {$side eq "centre" ? {left right} : [list $side]}] {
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
    set nets {}
    foreach unit $units {
        lassign $unit cell columns gate
        if {$direction eq "up"} {lappend nets $gate} else {lappend nets {*}$columns}
    }
    return [lsort -unique $nets]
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
load cap_6x6 -force
edit
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 6 l 6}]
save cap_6x6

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

# Top cell
load level_shifter -force
edit
set xaxis [expr {[llength $spine_right] * 1.2 + 1.5}]
set gap 0.6
set cursor 0

# Channels, mirrored about the axis
foreach left [channel h] right [channel l] {
    lassign $left kind well units_left
    lassign $right kind well units_right
    set up [expr {max([field [nets_of $units_left up] up], [field [nets_of $units_right up] up])}]
    set first [llength $terminals]
    set box [row [expr {$cursor - $up}] $units_left $gap $kind $well 0 [expr {-$xaxis}]]
    route $first left $box
    set first [llength $terminals]
    set box [row [expr {$cursor - $up}] $units_right $gap $kind $well 1 $xaxis]
    route $first right $box
    set down [expr {max([field [concat [nets_of $units_left down] $well] down], [field [concat [nets_of $units_right down] $well] down])}]
    set cursor [expr {[lindex $box 1] - $down - 1.0}]
}

# Input logic and detector, centred on the axis
foreach group [list $logic_p $logic_n $detector_p $detector_n] {
    lassign $group kind well units
    set up [field [nets_of $units up] up]
    set first [llength $terminals]
    set box [row [expr {$cursor - $up}] $units $gap $kind $well 0 [expr {[row_width $units $gap] / 2.0}]]
    route $first centre $box
    set down [field [concat [nets_of $units down] $well] down]
    set cursor [expr {[lindex $box 1] - $down - 1.0}]
}

# Capacitors on the thin drains, and the hold capacitor beside them
set caps {}
set pitch 11.0
set x [expr {-$xaxis - 2.0 - $pitch / 2.0}]
foreach net {xhp xhn hold} bottom {vss vss vdrv} {
    lappend caps [list $x $net $bottom]
    set x [expr {$x - $pitch}]
}
set x [expr {$xaxis + 2.0 + $pitch / 2.0}]
foreach net {xlp xln} {
    lappend caps [list $x $net vss]
    set x [expr {$x + $pitch}]
}
set nets [lsort -unique [concat [lmap cap $caps {lindex $cap 1}] [lmap cap $caps {lindex $cap 2}]]]
set ylow [expr {$cursor - 0.5 - 0.8 * ([llength $nets] - 1)}]
set yc [expr {$ylow - 6.0}]
set first [llength $terminals]
foreach cap $caps {
    lassign $cap xc top bottom
    box [format %.3fum $xc] [format %.3fum $yc] [format %.3fum $xc] [format %.3fum $yc]
    getcell cap_6x6 child 0 0

    # Top plate up on metal4, clear of the plate before it drops to metal3
    rect metal4 [expr {$xc - 1.0}] [expr {$yc + 2.5}] [expr {$xc - 0.4}] [expr {$yc + 5.1}]
    via3 [expr {$xc - 0.7}] [expr {$yc + 4.8}]
    lappend terminals [list $top [expr {$xc - 0.7}] [expr {$yc + 4.8}] capital]

    # Bottom plate out of its right side, then up on metal3
    rect metal3 [expr {$xc + 3.9}] [expr {$yc - 0.5}] [expr {$xc + 4.85}] [expr {$yc + 0.5}]
    lappend terminals [list $bottom [expr {$xc + 4.6}] [expr {$yc}] capital]
}
set k 0
set own [lrange $terminals $first end]
foreach net $nets {
    set y [expr {$cursor - 0.5 - 0.8 * $k}]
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
set cursor [expr {$yc - 5.0}]

# Spines with a via at every track they serve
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

# Ports labelled on their spines
foreach {net side} {pwm left run left hs_p left hs_n left ls_p right ls_n right vdd left vdrv left vss left} {
    set key [list $net $side [spine_x $net $side]]
    lassign [dict get $ends $key] y0 y1
    set x [spine_x $net $side]
    box [format %.3fum [expr {$x - 0.2}]] [format %.3fum $y1] [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y1 + 0.25}]]
    label $net c metal3
}

# Write the layout
select top cell
save level_shifter
cd $root
gds write $out
puts "wrote $out"
quit -noprompt
