# Sequencer synthesis to sky130_fd_sc_hd

yosys -import
package require json

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell_spice $kit/spice/sky130_fd_sc_hd.spice
set top sequencer
set out build/synth
file mkdir $out

# Read and elaborate
puts "synth: reading rtl/$top.sv"
read_verilog -sv rtl/$top.sv
hierarchy -check -top $top
synth -flatten -top $top

# Map flops and logic
# The low-power cells need their own supply pins, so they are kept out.
puts "synth: mapping to sky130_fd_sc_hd"
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
tee -q -o $out/$top.stat stat -liberty $liberty
write_verilog -noattr $out/$top.v
write_json $out/$top.json

# Read the pin order of every kit cell
set pin_order [dict create]
set handle [open $cell_spice]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [regexp -all -inline {\S+} $pins]
    }
}
close $handle

# Name the nets
set design [json::json2dict [read [set handle [open $out/$top.json]]][close $handle]]
set module [dict get $design modules $top]
set net_name [dict create]
dict for {name port} [dict get $module ports] {
    dict set net_name [lindex [dict get $port bits] 0] $name
}
dict for {name net} [dict get $module netnames] {
    if {[dict get $net hide_name]} continue
    set bits [dict get $net bits]
    for {set index 0} {$index < [llength $bits]} {incr index} {
        set bit [lindex $bits $index]
        if {[dict exists $net_name $bit]} continue
        if {[llength $bits] == 1} {
            dict set net_name $bit $name
        } else {
            dict set net_name $bit ${name}_$index
        }
    }
}

# Write one instance per cell, with its supply pins tied to vdd and vss
set supply {VPWR vdd VPB vdd VGND vss VNB vss}
set lines [list "* $top, synthesised to sky130_fd_sc_hd" "" ".subckt $top clk en run vdd vss"]
set count 0
dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $pin_order $type]} {
        error "synth: $type is not in the kit's SPICE"
    }
    set nodes {}
    foreach pin [dict get $pin_order $type] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
            continue
        }
        set bit [lindex [dict get $cell connections $pin] 0]
        if {$bit in {0 1 x z}} {
            error "synth: $type pin $pin is tied to the constant $bit"
        }
        if {![dict exists $net_name $bit]} {
            dict set net_name $bit net$bit
        }
        lappend nodes [dict get $net_name $bit]
    }
    lappend lines "x$count $nodes $type"
    incr count
}
lappend lines ".ends $top" ""

# Check the ports and write the netlist
dict for {name port} [dict get $module ports] {
    if {[llength [dict get $port bits]] != 1} {
        error "synth: port $name is a bus"
    }
}
set handle [open $out/$top.spice w]
puts -nonewline $handle [join $lines \n]
close $handle
puts "synth: wrote $out/$top.spice with $count cells"
