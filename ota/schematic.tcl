# OTA schematic from the sizes

source [file join [file dirname [file dirname [file normalize [info script]]]] common devices.tcl]

namespace eval schematic {}

proc schematic::netlist {sizes {cell hp_ota}} {
    foreach k {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 RB RZ CC} {
        if {![dict exists $sizes $k]} { error "schematic: the sizes have no $k" }
    }
    set s $sizes
    set l [list "* $cell: two-stage Miller OTA, written by ota/schematic.tcl from ota/sizes.tcl" \
               ".subckt $cell VDD VSS INP INN OUT IBIAS"]
    lappend l [devices::mos M8 IBIAS IBIAS VDD VDD [dict get $s M8]]
    lappend l [devices::mos M5 TAIL IBIAS VDD VDD [dict get $s M5]]
    lappend l [devices::mos M7 OUT IBIAS VDD VDD [dict get $s M7]]
    lappend l [devices::mos M9 VB IBIAS VDD VDD [dict get $s M9]]
    # Pair body on TAIL: no body effect, so the input range's top is about 0.27 V higher.
    set pb TAIL
    if {[dict exists $s pair_body]} { set pb [dict get $s pair_body] }
    if {$pb ni {TAIL VDD}} { error "schematic: pair_body '$pb' is not TAIL or VDD" }
    lappend l [devices::mos M1 D1 INN TAIL $pb [dict get $s M1]]
    lappend l [devices::mos M2 O1 INP TAIL $pb [dict get $s M2]]
    lappend l [devices::mos M11 D1 VB S3 VSS [dict get $s M11]]
    lappend l [devices::mos M3 S3 D1 VSS VSS [dict get $s M3]]
    lappend l [devices::mos M12 O1 VB S4 VSS [dict get $s M12]]
    lappend l [devices::mos M4 S4 D1 VSS VSS [dict get $s M4]]
    # VB = VGS10 + Ibias Rb, so VDS3 = VDS4 = Ibias Rb
    lappend l {*}[devices::res RB VB VB1 [dict get $s RB]]
    lappend l [devices::mos M10 VB1 VB1 VSS VSS [dict get $s M10]]
    lappend l [devices::mos M6 OUT O1 VSS VSS [dict get $s M6]]
    lappend l {*}[devices::res RZ O1 NZ [dict get $s RZ]]
    set cc [dict get $s CC]
    # Cc's top plate on the Rz side: the bottom plate's substrate capacitance loads the driven OUT.
    lappend l [devices::mim CC NZ OUT [dict get $cc w] [dict get $cc l] [dict get $cc units]]
    lappend l ".ends $cell"
    return "[join $l \n]\n"
}

proc schematic::main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh ota/schematic.tcl SIZES OUT" }
    lassign $argv sizes_file out
    if {![file readable $sizes_file]} { error "cannot read $sizes_file (run make sizing)" }
    devices::write $out [netlist [devices::sizes $sizes_file hp_ota_sizes]]
    puts "schematic: wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {schematic::main $::argv} err]} {
        puts stderr "schematic: $err"
        exit 1
    }
}
